# ngspice runs and their outputs
import concurrent.futures
import multiprocessing
import os
import re
import resource
import subprocess
import sys

import numpy as np

FATAL = re.compile(
    r"(^|\n)\s*(error|fatal)\b|could not find|no such (file|vector)|"
    r"simulation\(s\) aborted|timestep too small|"
    r"measure\s+\S+\s+failed|unknown (subckt|model|parameter)",
    re.IGNORECASE,
)


# Solver of the decks that hold the whole front end and sampler bank (lane, instants,
# offset): KLU, a 10 Mohm shunt on every node and 10 uV and 0.1 nA tolerances.
SOLVER = ".option klu rshunt=1e7 vntol=1e-5 abstol=1e-10"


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


# Retry of a failed deck

FALLBACK_STEP = 2e-12


def read_log(log_path):
    if not os.path.isfile(log_path):
        return ""
    with open(log_path) as handle:
        return handle.read()


def operating_point_failed(log_text):
    """True when a run's log shows gmin and source stepping both failing."""
    return "gmin stepping failed" in log_text and "source stepping failed" in log_text


def step_too_small(log_text):
    return "timestep too small" in log_text.lower()


STOP_TIME = re.compile(r"timestep too small; time = ([-+0-9.eE]+)", re.IGNORECASE)


def stopped_before(log_text, time):
    """True when a transient stopped with "Timestep too small" before the given time."""
    found = STOP_TIME.search(log_text)
    return bool(found) and float(found.group(1)) < time


def without_klu(text):
    """The deck with KLU taken off its option line, or None when it has no KLU."""
    found = re.search(r"^\.option klu\b.*$", text, re.MULTILINE)
    if not found:
        return None
    options = found.group(0).replace(".option klu", ".option", 1)
    if options.strip() == ".option":
        options = "* the default solver"
    return text.replace(found.group(0), options, 1)


def shorter_step(text):
    """The deck with its transient's maximum step cut to FALLBACK_STEP, or None when it is no longer."""
    found = re.search(r"^tran (\S+) (\S+) (\S+) (\S+)$", text, re.MULTILINE)
    if not found or spice_value(found.group(4)) <= FALLBACK_STEP:
        return None
    step, stop, start, _ = found.groups()
    return text.replace(found.group(0), f"tran {step} {stop} {start} {FALLBACK_STEP:.1e}", 1)


def spice_value(word):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    try:
        if word[-1].lower() in scales:
            return float(word[:-1]) * scales[word[-1].lower()]
        return float(word)
    except (IndexError, ValueError):
        raise SimulationError(f"{word!r} is no SPICE number") from None


def run_with_fallback(deck, text, folder, expect=(), log=print):
    """Write and run a deck; returns its log and the CPU time of every attempt.

    A deck whose operating point fails under KLU (gmin and source stepping both failed) is
    run again with the default solver, and one that stops with "Timestep too small" again
    with a FALLBACK_STEP maximum step in its tran line. Each change is made at most once,
    any other failure stops at once, and the logs of the failed attempts are kept as
    DECK.failedN.log.
    """
    stem = os.path.splitext(os.path.basename(deck))[0]
    log_path = os.path.join(folder, f"{stem}.log")
    cpu = 0.0
    for attempt in range(3):
        with open(deck, "w") as handle:
            handle.write(text)
        try:
            output = run(deck, folder, expect=expect)
            return output, cpu + cpu_seconds(output)
        except SimulationError:
            log_text = read_log(log_path)
            if operating_point_failed(log_text):
                changed, change = without_klu(text), "with the default solver"
            elif step_too_small(log_text):
                changed, change = shorter_step(text), f"with a {FALLBACK_STEP * 1e12:.0f} ps maximum step"
            else:
                changed = None
            if changed is None or attempt == 2:
                raise

        # keep the failed attempt and its CPU time
        failed_path = os.path.join(folder, f"{stem}.failed{attempt}.log")
        os.replace(log_path, failed_path)
        failed_cpu = cpu_seconds(log_text)
        cpu += failed_cpu
        log(f"{stem}: failed after {failed_cpu:.1f} CPU s; running it again {change}")
        text = changed


# Operating point from a run of its own, as nodesets

def operating_point_deck(text, raw_name, shunt=None):
    """The deck cut to its operating point, writing every node.

    With a shunt, the deck keeps KLU and takes that shunt resistance on every node;
    without, it runs under the default solver.
    """
    circuit = text.split("\n.control\n", 1)[0]
    circuit = re.sub(r"^\.tran .*$", "", circuit, flags=re.MULTILINE)
    if shunt is None:
        circuit = without_klu(circuit)
        if circuit is None:
            raise SimulationError("the deck has no KLU option line to take off")
    else:
        circuit, count = re.subn(r"^(\.option klu\b.*\brshunt=)\S+", rf"\g<1>{shunt:g}", circuit,
                                 flags=re.MULTILINE)
        if count != 1:
            raise SimulationError("the deck has no KLU option line with a shunt to change")
    return circuit + f""".control
op
set filetype=ascii
write {raw_name}
.endc
.end
"""


def read_operating_point(path):
    """Node voltages of an ASCII raw file of one operating point, without the devices' inner nodes."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        first = lines.index("Variables:") + 1
        variables = [lines[first + index].split() for index in range(count)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (OSError, StopIteration, ValueError, IndexError) as error:
        raise SimulationError(f"cannot read the operating point {path}: {error}") from None
    if len(values) != count + 1 or any(len(variable) != 3 for variable in variables):
        raise SimulationError(f"the operating point {path} holds {len(values) - 1} values "
                              f"for {count} variables, or a garbled variable line")
    try:
        numbers = [float(value) for value in values[1:]]
    except ValueError as error:
        raise SimulationError(f"the operating point {path} holds a value that is no number: {error}") from None
    voltages = {}
    for (_, name, kind), value in zip(variables, numbers):
        if kind == "voltage" and "#" not in name:
            if not np.isfinite(value):
                raise SimulationError(f"the operating point {path} gives {name} = {value}")
            voltages[name] = value
    if not voltages:
        raise SimulationError(f"the operating point {path} holds no node voltage")
    return voltages


def with_nodesets(text, voltages):
    """The deck with a nodeset on every node, after its own nodeset line."""
    found = re.search(r"^\.nodeset .*$", text, re.MULTILINE)
    if not found:
        raise SimulationError("the deck has no nodeset line to follow")
    lines = [f".nodeset {name}={value:.6g}" for name, value in sorted(voltages.items())]
    return text.replace(found.group(0), found.group(0) + "\n" + "\n".join(lines), 1)


OP_SHUNT = 1e6


class OperatingPointFailed(SimulationError):
    """Neither solver found the operating point alone; cpu holds the CPU time of both runs."""

    def __init__(self, message, cpu):
        super().__init__(message)
        self.cpu = cpu


def operating_point_alone(text, folder, stem, log=print, fallback=True):
    """Node voltages of the deck's operating point from a run of its own, and its CPU time.

    The run goes under KLU with an OP_SHUNT shunt on every node, and if that fails and
    fallback is set, under the default solver, as STEM.sp writing STEM.raw in folder.
    OperatingPointFailed is raised when every attempt fails.
    """
    raw_name = f"{stem}.raw"
    op_deck = os.path.join(folder, f"{stem}.sp")
    cpu = 0.0
    for shunt in (OP_SHUNT, None) if fallback else (OP_SHUNT,):
        with open(op_deck, "w") as handle:
            handle.write(operating_point_deck(text, raw_name, shunt))
        try:
            output = run(op_deck, folder, expect=[raw_name])
        except SimulationError:
            cpu += cpu_seconds(read_log(os.path.join(folder, f"{stem}.log")))
            if shunt is None or not fallback:
                solvers = "both solvers" if fallback else "KLU"
                raise OperatingPointFailed(f"the operating point alone ({stem}) failed under {solvers}",
                                           cpu) from None
            log(f"the operating point alone ({stem}) under KLU with a {OP_SHUNT / 1e6:g} Mohm shunt "
                f"failed; trying the default solver")
            continue
        cpu += cpu_seconds(output)
        voltages = read_operating_point(os.path.join(folder, raw_name))
        log(f"the operating point alone ({stem}) gives {len(voltages)} node voltages "
            f"in {cpu_seconds(output):.1f} CPU s")
        return voltages, cpu


def run_with_nodesets(deck, text, folder, expect=(), early_stop=0.0, log=print):
    """Write and run a deck; if its operating point fails, give it nodesets from a run of its own.

    A deck whose operating point fails (gmin and source stepping both failed), or whose
    transient stops with "Timestep too small" before early_stop, has its operating point
    found alone: under KLU with an OP_SHUNT shunt on every node, and if that fails under
    the default solver. Every node voltage of it then goes into the deck as a nodeset, and
    the deck runs once more as it was. The first log is kept as DECK.failed0.log. Returns
    the last log and the CPU time of every run.
    """
    stem = os.path.splitext(os.path.basename(deck))[0]
    log_path = os.path.join(folder, f"{stem}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    try:
        output = run(deck, folder, expect=expect)
        return output, cpu_seconds(output)
    except SimulationError:
        failed = read_log(log_path)
        if not (operating_point_failed(failed) or stopped_before(failed, early_stop)):
            raise
    os.replace(log_path, os.path.join(folder, f"{stem}.failed0.log"))
    cpu = cpu_seconds(failed)
    log(f"the {stem} deck found no operating point, or stopped before {early_stop * 1e12:.0f} ps, after "
        f"{cpu:.1f} CPU s; taking its operating point from a run of its own as nodesets")

    voltages, op_cpu = operating_point_alone(text, folder, f"{stem}_op", log=log)
    cpu += op_cpu

    with open(deck, "w") as handle:
        handle.write(with_nodesets(text, voltages))
    output = run(deck, folder, expect=expect)
    return output, cpu + cpu_seconds(output)


# Independent runs side by side

def side_by_side(*calls):
    """Results of each (function, argument, ...) call, every call in a process of its own.

    Each process runs its decks one at a time, so run() still measures each deck's own CPU
    time, and the caller's RUSAGE_CHILDREN holds them all once this returns. Every call
    runs to its end before the first failure, in the order given, is raised.
    """
    if not calls or any(not call or not callable(call[0]) for call in calls):
        raise ValueError("side_by_side takes (function, argument, ...) tuples")

    # flush first, so that no forked process prints the parent's buffer again
    sys.stdout.flush()
    sys.stderr.flush()
    context = multiprocessing.get_context("fork")
    with concurrent.futures.ProcessPoolExecutor(max_workers=len(calls), mp_context=context) as pool:
        futures = [pool.submit(call[0], *call[1:]) for call in calls]
        concurrent.futures.wait(futures)
    return [future.result() for future in futures]
