#!/usr/bin/env python3
"""Sawrex datasheet"""

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

SIGNOFF = ROOT / "build" / "signoff"
OUTPUT = ROOT / "doc" / "datasheet.md"
EYE_PLOT = ROOT / "doc" / "eyes.png"
PENDING = ROOT / "signoff" / "pending"
LOGIC_TOP = ROOT / "rtl" / "sawrex_logic.sv"
REGISTER_FILE = ROOT / "rtl" / "regs.sv"

MAIN_CONFIGURATION = "sawrex"
OTHER_CONFIGURATIONS = ("supplies", "bank")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# Benches whose figures come from the statistical model, and the stress probes of their block runs
MODEL_BENCHES = {"model", "jtol"}
BLOCK_RUN_FIGURES = {"vce_peak_v", "lv_peak_v"}
FIGURE_SOURCES = {
    "lane.model_height_err_pct": "model against transistors",
    "lane.model_width_err_pct": "model against transistors",
    "ami.height_err_pct": "AMI model against transistors",
    "ami.width_err_pct": "AMI model against transistors",
}
BENCH_SOURCES = {
    "logic": "RTL in Icarus",
    "flow": "routed logic, OpenROAD",
}

PLOTS = [
    ("channel_loss.png", "Channel loss",
     "SDD21 of the scikit-rf network and of channel/channel.sp in ngspice, drawn by `make channel`."),
    ("bathtub.png", "Bathtub",
     "Model estimate at tt, drawn by `make eye MODEL=stat CORNER=tt` from the model bench."),
    ("jtol.png", "Jitter tolerance",
     "Model with the RTL's loops closed in Icarus at ss, tracking 200 ppm, drawn by `make jtol`."),
    ("training.png", "Training",
     "Calibration and clock-recovery trace of the RTL on the model at ss, drawn by `make jtol`."),
    ("layout.png", "Sampler bank front",
     "Drawn masters and clock buffers, drawn by `make layout`."),
]


class DatasheetError(Exception):
    pass


# Ports and registers

SLICE_PORTS = [
    ("RXP, RXN", "in", "pad", "line input, AC-coupled on the board"),
    # the level of the clock sources in the lane, instants and offset benches (CLOCK_SWING)
    ("CKP[3:0], CKN[3:0]", "in", "CML referenced to VCC, each line between VCC − 0.3 V and VCC, 50 Ω source",
     "four 4 GHz phases 31.25 ps apart"),
    ("IREF", "in", "", "100 µA reference current"),
    ("BOOST[2:0], TRIM0..TRIM3[4:0], MUTE", "in", "1.2 V static", "from the logic"),
    ("DATA[63:0], VOTE[15:0], CLK250", "out", "1.2 V", "change after CLK250 rises"),
    ("VCC, VDD, VSS", "supply", "2.5 V, 1.2 V, 0 V", ""),
]

LOGIC_PORTS = {
    "CLK250": "demux clock, 250 MHz",
    "RESET": "asynchronous reset, released on each clock",
    "DATA": "UI n of the 4 ns frame, oldest first",
    "VOTE": "call of group k (1 means up)",
    "REG_ADDR": "register address",
    "REG_WDATA": "register write data",
    "REG_WRITE": "register write strobe",
    "REG_RDATA": "read data, one CLK125 cycle after the address",
    "REG_ERROR": "the last write was refused",
    "CLK125": "CLK250 divided by 2",
    "ROT": "rotator code, one code is UI/64",
    "TRIM0": "data sampler trim, two's complement, a positive code gives more ones",
    "TRIM1": "as TRIM0",
    "TRIM2": "as TRIM0",
    "TRIM3": "as TRIM0",
    "BOOST": "CTLE boost code",
    "MUTE": "shorts ctle1's inputs during reset and calibration",
    "STATE": "0 reset, 1 calibrate, 2 acquire, 3 check, 4 ready, 5 fail",
    "STATUS": "0 running, 1 done, 2 calibration time-out, 3 acquire time-out, 4 check time-out, "
              "5 no signal, 6 lost lock",
}

REGISTERS = {
    "CONTROL": "0 start (strobe), 1 hold, 2 PRBS31, 3 loopback, 4 take the counters, "
               "5 clear the counters (strobe), 6 clear the sticky error",
    "BOOST": "2:0, reset value 4",
    "TRIM0": "4:0, calibration writes over it",
    "TRIM1": "as TRIM0",
    "TRIM2": "as TRIM0",
    "TRIM3": "as TRIM0",
    "GAINS": "3:0 Kp shift (reset 6), 7:4 Ki shift (reset 13)",
    "ROTATOR": "7:0, a write loads the code",
    "STATUS": "2:0 state, 5:3 status, 6 CDR locked, 7 PRBS locked, 11:8 trim range flags, "
              "12 calibration refused, 13 sticky error, 14 no signal, 15 lock lost since start "
              "(read only)",
    "FREQUENCY": "frequency register, bits 19:4 (read only)",
    "ERRORS_LOW": "error count taken by CONTROL bit 4, low half (read only)",
    "ERRORS_HIGH": "error count, high half (read only)",
    "BITS_LOW": "bits checked, taken with the errors, low half (read only)",
    "BITS_HIGH": "bits checked, high half (read only)",
    "RESET_TIME": "reset step time-out in CLK125 cycles (64)",
    "CALIBRATE_TIME": "calibration time-out (4096)",
    "ACQUIRE_TIME": "acquisition time-out (8192)",
    "CHECK_TIME": "check time-out (2048)",
    "CHECK_WORDS": "error-free words that make the check pass (64)",
}

PORT = re.compile(r"^\s*(input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)\s*,?\s*$")
ADDRESS = re.compile(r"localparam\s+logic\s*\[\d+:0\]\s*(\w+)\s*=\s*\d+'h([0-9a-fA-F]+)\s*;")


def logic_ports(path=LOGIC_TOP):
    """(name, direction, width, meaning) of every port of the logic's top module."""
    if not Path(path).is_file():
        raise DatasheetError(f"no {path}")
    ports = []
    for line in Path(path).read_text().splitlines():
        match = PORT.match(line)
        if match:
            direction, top, name = match.groups()
            ports.append((name, direction, int(top) + 1 if top else 1))
    if not ports:
        raise DatasheetError(f"no ports found in {Path(path).name}")
    names = [name for name, _, _ in ports]
    missing = [name for name in names if name not in LOGIC_PORTS]
    stale = [name for name in LOGIC_PORTS if name not in names]
    if missing or stale:
        raise DatasheetError(f"logic ports without a meaning: {missing}, meanings without a port: {stale}")
    return [(name, direction, width, LOGIC_PORTS[name]) for name, direction, width in ports]


def registers(path=REGISTER_FILE):
    """(address, name, bits) of every register, addresses from the register block."""
    if not Path(path).is_file():
        raise DatasheetError(f"no {path}")
    found = [(int(value, 16), name) for name, value in ADDRESS.findall(Path(path).read_text())]
    if not found:
        raise DatasheetError(f"no register addresses found in {Path(path).name}")
    names = [name for _, name in found]
    missing = [name for name in names if name not in REGISTERS]
    stale = [name for name in REGISTERS if name not in names]
    if missing or stale:
        raise DatasheetError(f"registers without bits: {missing}, bits without a register: {stale}")
    return [(address, name, REGISTERS[name]) for address, name in sorted(found)]


# Sign-off configurations and runs

@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    limit_min: float = None
    limit_max: float = None
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]


@dataclass
class Configuration:
    name: str
    kind: str
    corners: list
    rows: dict
    bench_cells: dict
    drawn_cells: set


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"no {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_configuration(path, root=ROOT):
    """Corners, rows, benches and drawn cells of a configuration and what it includes."""
    path = Path(path)
    merged = {}
    parts = [read_toml(path)]
    include = parts[0].get("include")
    for name in [include] if isinstance(include, str) else include or []:
        parts.append(read_toml(Path(root) / name))
    for part in parts:
        for key, value in part.items():
            if isinstance(value, list) and isinstance(merged.get(key), list):
                merged[key] = merged[key] + value
            elif key not in merged:
                merged[key] = value
    rows = {}
    for spec in merged.get("spec", []):
        unit = spec.get("unit", "")
        rows[spec["name"]] = Row(spec["name"], spec["figure"], spec.get("about", spec["name"]), unit,
                                 spec.get("min"), spec.get("max"), bool(spec.get("stretch", False)))
    corners = [corner["name"] for corner in merged.get("corner", [])]
    details = {corner["name"]: corner for corner in merged.get("corner", [])}
    bench_cells = {bench["name"]: bench.get("cell", []) for bench in merged.get("bench", [])}
    # Take a cell as drawn where its own layout key or the library's pattern names a layout
    library = merged.get("library", {})
    explicit = {cell["name"]: cell["layout"] for cell in merged.get("cell", []) if "layout" in cell}
    drawn = {name for name, layout in explicit.items() if layout}
    if library.get("layout"):
        drawn |= {name for name in library.get("cells", []) if name not in explicit}
    configuration = Configuration(merged.get("name", path.stem), merged.get("kind", ""), corners,
                                  rows, bench_cells, drawn)
    configuration.corner_details = details
    return configuration


def read_table(path):
    """Rows of a signoff spec/table.md, each a dict under the header's names."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise DatasheetError(f"{path} holds no rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != TABLE_HEADER:
        raise DatasheetError(f"{path}: header {header} is not {TABLE_HEADER}")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if not line.startswith("|") or len(cells) != len(header):
            raise DatasheetError(f"{path} line {number} is not a table row: {line!r}")
        rows.append(dict(zip(header, cells)))
    return rows


def read_values(path):
    """Every figure of a signoff spec/values.csv as (row, where, value, unit, netlist)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}: header {header} is not {VALUES_HEADER}")
        values = []
        for number, cells in enumerate(reader, start=2):
            if len(cells) != len(VALUES_HEADER):
                raise DatasheetError(f"{path} line {number} has {len(cells)} fields")
            try:
                value = float(cells[2])
            except ValueError:
                raise DatasheetError(f"{path} line {number}: {cells[2]!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path} line {number}: {cells[2]} is not finite")
            values.append((cells[0], cells[1], value, cells[3], cells[4]))
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


@dataclass
class Run:
    configuration: Configuration
    table: list
    values: list
    report: dict
    finished: datetime
    commit: str = ""
    by_row: dict = field(default_factory=dict)

    @property
    def description(self):
        name = self.configuration.name
        text = (f"`signoff run signoff/{name}.toml` (signoff {self.report.get('version', '?')}), "
                f"{self.report.get('verdict', '?')}, finished {self.finished:%Y-%m-%d %H:%M} UTC")
        return text + (f", on commit {self.commit}" if self.commit else "")


def run_commit(report, root=ROOT):
    """The checked-out commit, when every input the report hashed is unchanged since."""
    import hashlib

    inputs = report.get("inputs", {})
    if not inputs:
        return ""
    for name, digest in inputs.items():
        path = Path(root) / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            return ""
    try:
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                cwd=root, capture_output=True, text=True, check=True).stdout
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                                capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return ""
    return commit + (" with uncommitted changes" if status.strip() else "")


def read_run(name, signoff=SIGNOFF, root=ROOT):
    folder = Path(signoff) / name
    configuration = read_configuration(Path(root) / "signoff" / f"{name}.toml", root)
    table = read_table(folder / "spec" / "table.md")
    values = read_values(folder / "spec" / "values.csv")
    report_path = folder / "report.json"
    if not report_path.is_file():
        raise DatasheetError(f"no {report_path}")
    try:
        report = json.loads(report_path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{report_path}: {error}") from None
    finished = datetime.fromtimestamp(report_path.stat().st_mtime, tz=timezone.utc)
    run = Run(configuration, table, values, report, finished, run_commit(report, root))
    join(run)
    return run


def corner_of(where, corners):
    """Corner of a values.csv place: the corner itself or one of its mismatch samples."""
    if where in corners:
        return where
    match = re.fullmatch(r"(.+?)[ _]sample[ _]?\d+", where)
    if match and match.group(1) in corners:
        return match.group(1)
    raise DatasheetError(f"{where!r} is no corner of the configuration ({', '.join(corners)})")


def join(run):
    """Match every table row to its configuration row and its values."""
    configuration = run.configuration
    by_about = {}
    for row in configuration.rows.values():
        by_about.setdefault(row.about, []).append(row)
    for line in run.table:
        matches = by_about.get(line["Row"]) or (
            [configuration.rows[line["Row"]]] if line["Row"] in configuration.rows else [])
        if len(matches) != 1:
            raise DatasheetError(f"table row {line['Row']!r} matches {len(matches)} rows of "
                                 f"signoff/{configuration.name}.toml")
        row = matches[0]
        run.by_row[row.name] = {"row": row, "line": line, "values": {}}
    for name, where, value, unit, netlist in run.values:
        if name not in run.by_row:
            raise DatasheetError(f"values.csv row {name!r} is not in the table")
        corner = corner_of(where, configuration.corners)
        run.by_row[name]["values"].setdefault(corner, []).append((value, netlist))


def source(run, row, netlists):
    """Whether a figure comes from the model, the schematic or the extracted layout."""
    configuration = run.configuration
    if row.figure in FIGURE_SOURCES:
        kind = FIGURE_SOURCES[row.figure]
    elif row.bench in BENCH_SOURCES:
        return BENCH_SOURCES[row.bench]
    elif row.bench in MODEL_BENCHES and row.figure.split(".", 1)[1] not in BLOCK_RUN_FIGURES:
        return "model"
    else:
        kind = "transistors"
    drawn = sorted(set(configuration.bench_cells.get(row.bench, [])) & configuration.drawn_cells)

    # Kind analog names the netlist it simulated for every figure
    if configuration.kind == "analog":
        names = set(netlists)
        unknown = names - {"layout", "schematic"}
        if unknown or not names:
            raise DatasheetError(f"row {row.name}: netlists {sorted(names)} are neither layout nor schematic")
        if names == {"layout"}:
            return f"{kind}, extracted {', '.join(drawn) or 'layout'}"
        if names == {"schematic"}:
            return f"{kind}, schematic"
        return f"{kind}, schematic and extracted layout"
    if drawn:
        return f"{kind}, extracted {', '.join(drawn)}"
    return f"{kind}, schematic"


def number(value):
    if value == 0:
        return "0"
    return f"{value:.4g}"


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    parts = []
    if row.limit_min is not None:
        parts.append(f"at least {number(row.limit_min)}{unit}")
    if row.limit_max is not None:
        parts.append(f"at most {number(row.limit_max)}{unit}")
    return " and ".join(parts) or "none"


def status_text(line):
    # signoff names the netlist it gave the bench, which for a command bench is not what the
    # bench simulated, so the status keeps only its verdict and the source column says more.
    status = line["Status"]
    return re.sub(r"\s+on the (schematic|extracted layout|extracted netlist|layout)\b", "", status)


# Tables

def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in rows:
        lines.append("| " + " | ".join(str(cell) for cell in row) + " |")
    return "\n".join(lines)


def performance_table(run, pending_rows):
    corners = [corner for corner in run.configuration.corners
               if any(corner in entry["values"] for entry in run.by_row.values())]
    header = ["figure", "limit", *corners, "worst at", "source", "status"]
    rows = []
    for name, entry in run.by_row.items():
        row, line = entry["row"], entry["line"]
        cells = []
        for corner in corners:
            values = [value for value, _ in entry["values"].get(corner, [])]
            if not values:
                cells.append("")
            elif len(values) == 1:
                cells.append(number(values[0]))
            else:
                cells.append(f"{number(min(values))} to {number(max(values))} ({len(values)} samples)")
        netlists = [netlist for values in entry["values"].values() for _, netlist in values]
        status = status_text(line)
        key = f"{run.configuration.name}:spec:{name}"
        if key in pending_rows:
            status = f"**unmet**, {status}"
        about = line["Row"] + (" (stretch)" if row.stretch else "")
        worst = worst_text(line)
        rows.append([about, limit_text(row), *cells, worst, source(run, row, netlists), status])
    return markdown_table(header, rows)


def corner_table(runs):
    header = ["corner", "configuration", "devices", "VCC, V", "VDD, V", "temperature, °C",
              "resistors, capacitors, HBTs"]
    rows = []
    for run in runs:
        for name in run.configuration.corners:
            detail = run.configuration.corner_details[name]
            passives = ", ".join(str(detail.get(key, "typical")) for key in ("res", "cap", "hbt"))
            rows.append([name, run.configuration.name, detail.get("process", ""),
                         number(detail.get("vdd", math.nan)),
                         number(detail.get("params", {}).get("vdd_lv", math.nan)),
                         number(detail.get("temp", math.nan)), passives])
    return markdown_table(header, rows)


# Pending list

def read_pending(path=PENDING):
    """Every open item as (key, reason)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    items = []
    for number_, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path.name} line {number_} has no reason: {line!r}")
        items.append((parts[0], parts[1].strip()))
    return items


def worst_text(line):
    try:
        value = number(float(line["Worst"]))
    except ValueError:
        value = line["Worst"]
    text = f"{value} {line['Unit']}".strip()
    return f"{text} at {line['Where']}" if line["Where"] else text


def unmet_rows_table(items, runs):
    """Pending rows of the specification with the run's figure for each."""
    rows = []
    for key, reason in items:
        parts = key.split(":")
        if len(parts) != 3 or parts[1] != "spec":
            continue
        figure = "not in this run's table"
        limit = ""
        for run in runs:
            if parts[0] == run.configuration.name and parts[2] in run.by_row:
                entry = run.by_row[parts[2]]
                figure = worst_text(entry["line"])
                limit = limit_text(entry["row"])
            elif parts[0] == run.configuration.name and parts[2] in run.configuration.rows:
                limit = limit_text(run.configuration.rows[parts[2]])
        rows.append([f"`{parts[2]}` ({parts[0]})", limit, figure, reason])
    return markdown_table(["row", "limit", "figure of the run", "why it is unmet"], rows)


def open_parts_table(items):
    rows = [[f"`{key}`", reason] for key, reason in items if ":spec:" not in key]
    return markdown_table(["item", "state"], rows)


# Model and channel

FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def bench_figures(folder):
    """Figures a bench printed, read from its command.log."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise DatasheetError(f"no {log}")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def model_folders(signoff=SIGNOFF):
    folders = sorted(path for path in (Path(signoff) / MAIN_CONFIGURATION / "spec" / "model").glob("*")
                     if path.is_dir())
    if not folders:
        raise DatasheetError(f"no model bench folders in {Path(signoff) / MAIN_CONFIGURATION}")
    return folders


def statistical_eyes(folders, corners):
    rows = []
    for folder in folders:
        if folder.name not in corners:
            raise DatasheetError(f"model bench folder {folder.name} is no corner of the main run")
        figures = bench_figures(folder)
        needed = ["stat_height_mv", "stat_width_ui", "boost", "noise_mv"]
        missing = [name for name in needed if name not in figures]
        if missing:
            raise DatasheetError(f"the model bench at {folder.name} printed no {', '.join(missing)}")
        margin = figures.get("timing_margin_ui")
        rows.append([folder.name, f"{figures['stat_height_mv']:.1f}", f"{figures['stat_width_ui']:.3f}",
                     "" if margin is None else f"{margin:.3f}", f"{figures['boost']:.0f}",
                     f"{figures['noise_mv']:.2f}"])
    return markdown_table(["corner", "eye height, mV", "eye width, UI", "timing margin, UI",
                           "boost", "noise at the samplers, mVrms"], rows)


def channel_com():
    from channel import com
    from channel.make_channel import channel_network

    print("datasheet: running the channel's COM", flush=True)
    touchstone = com.write_com_touchstone(channel_network(com.com_frequencies()),
                                          com.COM_FOLDER / "channel.s4p")
    rows = []
    for case in com.cases():
        result = com.run_com(touchstone, case)
        impairments = case.impairments
        rows.append([impairments.name, case.dfe_taps, f"{result.com_db:.2f}", f"{result.eye_mv:.1f}",
                     f"{impairments.dual_dirac:g}", f"{impairments.random_jitter_ui:.4g}",
                     f"{impairments.transmitter_snr_db:g}", f"{impairments.noise_density:.3g}",
                     f"{result.ctle_gain_db:g}"])
        print(f"datasheet: {case.figure} = {result.com_db:.2f}", flush=True)
    return markdown_table(["impairments", "DFE taps", "COM, dB", "eye at DER 1e-5, mV", "A_DD, UI",
                           "RJ, UI rms", "SNR_TX, dB", "eta_0, V²/GHz", "CTLE g_DC, dB"], rows)


def draw_eyes(folders, path=EYE_PLOT):
    """Noise-free PRBS7 eye at the sampler inputs from each corner's saved link."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    from benches.prbs import prbs
    from model import pulse
    from model.link import Link, LinkError

    links = []
    for folder in folders:
        saved = folder / "link.npz"
        if not saved.is_file():
            raise DatasheetError(f"no {saved}")
        try:
            links.append(Link.load(saved))
        except (LinkError, OSError, KeyError, ValueError) as error:
            raise DatasheetError(f"{saved}: {error}") from None
    figure, axes = plt.subplots(1, len(links), figsize=(3.2 * len(links), 3.0), dpi=80,
                                sharey=True, squeeze=False)
    for axis, link in zip(axes[0], links):
        unit = link.unit_interval_s
        per_ui = 64
        time = np.arange(len(link.pulse_v)) * link.time_step_s
        bits = prbs(7, 3 * 127)
        wave_time, wave = pulse.nrz_waveform(time, link.pulse_v, bits, unit, 1.0, unit / per_ui)

        # Cut 2 UI traces centred on the eye from the last two pattern periods
        delay = wave_time + link.start_s - link.eye_centre_s
        first = int(np.argmax(delay >= 127 * unit - unit))
        span = np.linspace(-1.0, 1.0, 2 * per_ui + 1)
        for start in range(first, len(wave) - 2 * per_ui - 1, per_ui):
            axis.plot(span, wave[start:start + 2 * per_ui + 1] * 1e3, color="tab:blue",
                      linewidth=0.5, alpha=0.4)
        axis.set_title(f"{link.corner}, boost {link.boost}")
        axis.set_xlabel("UI from the statistical eye centre")
        axis.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("sampler input, mV")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return [link.corner for link in links]


def plot_history(name, root=ROOT):
    try:
        text = subprocess.run(["git", "log", "-1", "--format=%h %cs", "--", f"doc/{name}"], cwd=root,
                              capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        text = ""
    return f"last committed in {text.replace(' ', ' on ')}" if text else "not committed yet"


# Document

DESIGN = (
    "Sawrex is a 16 Gb/s NRZ receiver slice for the line-side ports of a retimer on IHP SG13G2. "
    "The line enters through a 50 Ω rsil termination into two emitter-degenerated CTLE stages, whose "
    "boost is set by a 3-bit code. Eight master-slave samplers take four data and four edge samples in "
    "every 250 ps, on eight 4 GHz phases 31.25 ps apart, and each data sampler carries a 5-bit offset "
    "trim of 1.5 mV steps. Four XOR early/late decoders steer vote currents into a clocked window "
    "comparator, which calls up or down once a four-bit group and holds its last call inside the "
    "window, and a group without a transition gets the opposite of the last call. This front end and "
    "phase decision are npn13G2 current-mode logic on 2.5 V (VCC). A CML 1:2 and ten sg13_lv CMOS 1:8 "
    "demultiplexers on 1.2 V (VDD) deliver 64 data bits and 16 calls at 250 MHz. The logic widens them "
    "to 128 and 32 bits at 125 MHz, calibrates the sampler offsets, and closes the clock-recovery loop "
    "through an 8-bit rotator code in steps of UI/64."
)


def write_datasheet(signoff=SIGNOFF, output=OUTPUT, pending=PENDING, root=ROOT, com_table=None):
    signoff = Path(signoff)
    eye_plot = Path(output).with_name(EYE_PLOT.name)

    # Read the runs, the main one first
    print(f"datasheet: reading {signoff / MAIN_CONFIGURATION}", flush=True)
    runs = [read_run(MAIN_CONFIGURATION, signoff, root)]
    for name in OTHER_CONFIGURATIONS:
        if (signoff / name).is_dir():
            print(f"datasheet: reading {signoff / name}", flush=True)
            runs.append(read_run(name, signoff, root))
    items = read_pending(pending)
    pending_rows = {key for key, _ in items}
    corners = runs[0].configuration.corners
    folders = sorted(model_folders(signoff),
                     key=lambda path: corners.index(path.name) if path.name in corners else len(corners))
    eyes = statistical_eyes(folders, corners)

    # Check the committed plots before drawing anything
    for name, _, _ in PLOTS:
        if not (Path(root) / "doc" / name).is_file():
            raise DatasheetError(f"no doc/{name}")

    # Draw the eyes and run the channel's COM
    print(f"datasheet: drawing {Path(eye_plot).name}", flush=True)
    eye_corners = draw_eyes(folders, eye_plot)
    if com_table is None:
        com_table = channel_com()

    lines = [
        "# Sawrex receiver slice datasheet",
        "",
        "This file is generated by `doc/datasheet.py` from the sign-off runs in build/signoff/. To change "
        "it, edit the generator and run `make datasheet` after `make signoff`.",
        "",
        DESIGN,
        "",
        "## Operating conditions",
        "",
        markdown_table(["parameter", "minimum", "typical", "maximum", "unit"], [
            ["VCC, CML supply", "2.375", "2.5", "2.625", "V"],
            ["VDD, CMOS supply", "1.14", "1.2", "1.26", "V"],
            ["temperature", "0", "", "105", "°C"],
            ["data rate, NRZ", "", "16", "", "Gb/s"],
            ["bench clock phases (four pairs)", "", "4", "", "GHz"],
            ["IREF", "", "100", "", "µA"],
        ]),
        "",
        "You may set each supply anywhere in its range, whatever the other does. The figures below were "
        "simulated at these corners:",
        "",
        corner_table(runs),
        "",
        "## Ports",
        "",
        "### rx_slice",
        "",
        markdown_table(["port", "direction", "level", "meaning"], SLICE_PORTS),
        "",
        "### sawrex_logic",
        "",
        markdown_table(["port", "direction", "width", "meaning"], logic_ports(Path(root) / "rtl" / "sawrex_logic.sv")),
        "",
        "## Registers",
        "",
        "A write to an unmapped or read-only address, or with a reserved bit set, changes nothing and "
        "sets REG_ERROR.",
        "",
        markdown_table(["address", "register", "bits"],
                       [(f"0x{address:02x}", name, bits)
                        for address, name, bits in registers(Path(root) / "rtl" / "regs.sv")]),
        "",
        "## Performance",
        "",
        "Every figure is simulated, and none is measured on silicon. The source column says whether a "
        "figure comes from the statistical model (fed by block runs on transistors at the same corner), "
        "from transistors on the hand-written schematics, or from transistors with the extracted sampler "
        "bank front. Bit counts are those of one short run and say nothing about a low error rate. A "
        "model error rate is an estimate with 0.6 ps rms random jitter and 1 mVrms at the pads. The "
        "worst value of each row is given with its corner, and a stretch row gates nothing.",
        "",
    ]
    for run in runs:
        lines += [f"### {run.configuration.name}", "", f"Run: {run.description}.", "",
                  performance_table(run, pending_rows), ""]
    lines += [
        "## Channel",
        "",
        "The channel is the project's own model of a coupled differential stripline across a line card "
        "with a package at each end, 15 dB of loss at 8 GHz (channel/make_channel.py). No compliance "
        "with a standard is claimed.",
        "",
        "![channel loss](channel_loss.png)",
        "",
        "Its channel operating margin (IEEE 802.3 Annex 93A) comes from pychopmarg 3.4 at 16 GBd NRZ "
        "on its 802.3by configuration, with the CTLE's zero and poles at fb/4, fb/4 and fb, no "
        "transmitter FFE, no receiver FFE, and COM's own package and die model at each end "
        "(doc/notes/channel-com.rst). It was run when this file was written.",
        "",
        com_table,
        "",
        "The receiver's own statistical eye at 1e-12 is a model estimate from the model bench of the "
        "main run:",
        "",
        eyes,
        "",
        "## Plots",
        "",
        f"The eyes below are the model's noise-free PRBS7 eyes at the sampler inputs, drawn by "
        f"`make datasheet` from the link that the model bench saved at {', '.join(eye_corners)} in the "
        f"main run.",
        "",
        f"![eyes]({Path(eye_plot).name})",
        "",
    ]
    for name, title, caption in PLOTS[1:]:
        lines += [f"### {title}", "", f"{caption} The file was {plot_history(name, root)}.", "",
                  f"![{title.lower()}]({name})", ""]
    lines += [
        "## Unmet rows",
        "",
        "The rows below stand in signoff/pending and are not met. The figure is the worst of the run "
        "named above, where the run holds the row.",
        "",
        unmet_rows_table(items, runs),
        "",
        "## Open items",
        "",
        "These parts are not built yet, or a bench or corner outside the specification's rows falls "
        "short, as signoff/pending states.",
        "",
        open_parts_table(items),
        "",
    ]
    # Write the document
    Path(output).write_text("\n".join(lines))
    print(f"datasheet: wrote {output}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md from the sign-off runs.")
    parser.add_argument("--signoff", type=Path, default=SIGNOFF, help="folder of the sign-off runs")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    options = parser.parse_args(argv)
    try:
        write_datasheet(options.signoff, options.output)
    except DatasheetError as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
