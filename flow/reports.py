# Flow report readers
import re


class ReportError(RuntimeError):
    """A report that is missing, empty or not in the form expected."""


SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")
CORNER = re.compile(r"^corner (\S+)\s*$")
VIOLATION = re.compile(r"^\s*violation type:", re.IGNORECASE)
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def corner_slacks(text, source="timing report"):
    """Corner name and its worst setup (max) and hold (min) slack from one timing report."""
    corner = None
    found = {}
    for line in text.splitlines():
        named = CORNER.match(line)
        if named:
            corner = named.group(1)
            continue
        slack = SLACK.match(line)
        if not slack:
            continue
        side, value = slack.groups()
        if side in found:
            raise ReportError(f"{source}: worst {side} slack given twice")
        try:
            number = float(value)
        except ValueError:
            raise ReportError(f"{source}: worst {side} slack {value!r} is not a number") from None
        # OpenSTA prints INF where nothing is constrained, which is no pass
        if number != number or abs(number) == float("inf"):
            raise ReportError(f"{source}: worst {side} slack is {value}, so no path was timed")
        found[side] = number
    if corner is None:
        raise ReportError(f"{source}: no corner line")
    missing = [side for side in ("max", "min") if side not in found]
    if missing:
        raise ReportError(f"{source}: no worst {' or '.join(missing)} slack")
    return corner, found["max"], found["min"]


def worst_slacks(texts, corners):
    """Worst setup and hold slack over the reports, each of which must name one of corners."""
    seen = {}
    for source, text in texts.items():
        corner, setup, hold = corner_slacks(text, source)
        if corner not in corners:
            raise ReportError(f"{source}: corner {corner} is not one of {sorted(corners)}")
        if corner in seen:
            raise ReportError(f"{source}: corner {corner} reported twice")
        seen[corner] = (setup, hold)
    missing = sorted(set(corners) - set(seen))
    if missing:
        raise ReportError(f"no timing report for corner {', '.join(missing)}")
    setup = min(seen.values(), key=lambda pair: pair[0])[0]
    hold = min(seen.values(), key=lambda pair: pair[1])[1]
    return setup, hold, seen


def route_violations(drc_text, log_text):
    """Violations left by detailed routing, from its DRC report and its log, which must agree."""
    if log_text is None:
        raise ReportError("no detailed routing log")
    counts = ROUTER_COUNT.findall(log_text)
    if not counts:
        raise ReportError("the detailed routing log gives no violation count")
    if drc_text is None:
        raise ReportError("no detailed routing DRC report")
    listed = sum(1 for line in drc_text.splitlines() if VIOLATION.match(line))
    final = int(counts[-1])
    if listed != final:
        raise ReportError(f"the DRC report lists {listed} violations, the router's last count is {final}")
    return final


def design_size(text, source="timing report"):
    """Cell count (fillers aside) and design area in um^2 from a timing report."""
    cells = re.search(r"^cells (\d+)\s*$", text, flags=re.MULTILINE)
    area = re.search(r"^Design area (\S+) um\^2", text, flags=re.MULTILINE)
    if not cells or not area:
        raise ReportError(f"{source}: no cell count or design area")
    try:
        return int(cells.group(1)), float(area.group(1))
    except ValueError:
        raise ReportError(f"{source}: design area {area.group(1)!r} is not a number") from None
