# ngspice runs and their outputs
import os
import re
import resource
import subprocess

import numpy as np

FATAL = re.compile(
    r"(^|\n)\s*(error|fatal)\b|could not find|no such (file|vector)|"
    r"simulation\(s\) aborted|timestep too small|"
    r"measure\s+\S+\s+failed|unknown (subckt|model|parameter)",
    re.IGNORECASE,
)


class SimulationError(RuntimeError):
    pass


def run(deck, folder, log_name=None, expect=()):
    """Run one deck in batch mode and return its log; raise on any failure."""
    log_name = log_name or os.path.splitext(os.path.basename(deck))[0] + ".log"
    log_path = os.path.join(folder, log_name)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(
        ["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True
    )
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    log += f"\nCPU seconds of this run = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.2f}\n"
    with open(log_path, "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck}; see {log_path}")
    found = FATAL.search(log)
    if found:
        line = log[max(0, found.start() - 80): found.end() + 80].strip()
        raise SimulationError(f"ngspice reported a failure in {deck}: ...{line}... (see {log_path})")
    for path in expect:
        if not os.path.isfile(os.path.join(folder, path)):
            raise SimulationError(f"{deck} wrote no {path}; see {log_path}")
    return log


def cpu_seconds(log):
    """CPU time of the ngspice process, as run() recorded it."""
    found = re.findall(r"CPU seconds of this run = ([0-9.]+)", log)
    if not found:
        raise SimulationError("the log records no CPU time")
    return float(found[-1])


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise SimulationError(f"no table {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not rows:
        raise SimulationError(f"table {path} holds no rows")
    width = len(header)
    if any(len(row) != width for row in rows):
        raise SimulationError(f"table {path} has rows of unequal length")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise SimulationError(f"table {path} holds a value that is no number: {error}") from None
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"table {path} holds NaN or infinite values")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise SimulationError(f"table {path} lacks {', '.join(missing)}")
    return {name: columns[name.lower()] for name in names}


def figures(log):
    """Every `name = number` line of a bench log."""
    found = {}
    for name, value in re.findall(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE):
        try:
            found[name] = float(value)
        except ValueError:
            raise SimulationError(f"figure {name} has no number: {value}") from None
    return found
