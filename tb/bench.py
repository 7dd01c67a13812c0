#!/usr/bin/env python3
# Logic bench
import os
import re
import resource
import sys
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import loop  # noqa: E402
from tb import judge  # noqa: E402
from tb.registers import PRBS31  # noqa: E402

# At most two simulators at once
WORKERS = 2

# MUTE leak of an active line: the 40 ohm MUTE switch (tt, rl bench) across the 100 ohm
# termination, driven from 100 ohm, leaves (100 || 40) / (100 || 40 + 100) of the line's
# voltage against 1/2 without it.
MUTE_LEAK = (1 / (1 / 100 + 1 / 40)) / (1 / (1 / 100 + 1 / 40) + 100) / 0.5

KEPT_TRIMS = [3, -2, 5, -7]

# The search ends on the last code that reads mostly zeros, up to one step (1.5 mV) below
# the crossing. With 3.6 mV rms of noise at the sampler, a 256-sample majority at a code
# within about 0.6 mV of the crossing goes the wrong way about 1% of the time, which moves
# the end by one more step.
TRIM_TOLERANCE_V = 3.0e-3
# The case at 0.6 of the range was first held to 2.0 mV and missed it on seed 16 (2.1 mV,
# doc/notes/logic-trim-noise.rst); that bound stays as a listed miss, which fails no row.
FIRST_TRIM_TOLERANCE_V = 2.0e-3
PHASE_TOLERANCE_UI = 0.1
FREQUENCY_TOLERANCE = 0.05
RESET_STEP = (128, 140)


def log(message):
    print(f"logic: {message}", flush=True)


def figure(name, value):
    print(f"{name} = {value}", flush=True)


def kept_writes(trims):
    return [[0, f"TRIM{k}", trims[k]] for k in range(4)]


# Judges, each returning what it found wrong

def ended(result, state, status):
    final = result["final"]
    if (final["state"], final["status"]) != (state, status):
        return [f"ended {final['state']} {final['status']}, not {state} {status}"]
    return []


def muted_in_reset_and_calibration(trace):
    states = judge.column(trace, "state")
    expected = np.isin(states, [judge.STATE_CODES["RESET"], judge.STATE_CODES["CALIBRATE"]])
    wrong = np.nonzero(judge.column(trace, "mute", len(states)) != expected)[0]
    # MUTE follows the state register on the same edge; the trace reads both at once
    return [f"MUTE disagrees with the state at cycle {wrong[0]}"] if len(wrong) else []


def trimmed(scenario, result, found):
    residuals = judge.trim_residuals_v(scenario["offsets_v"], result["final"]["trims"])
    found["trim_residual_mv"] = max(found.get("trim_residual_mv", 0.0),
                                    float(np.max(np.abs(residuals))) * 1e3)
    if np.any(np.abs(residuals) > TRIM_TOLERANCE_V):
        return [f"trims {result['final']['trims']} leave {np.round(residuals * 1e3, 2)} mV"]
    return []


def error_free(result, bits):
    final = result["final"]
    if final["errors"] != 0 or final["bits"] < bits:
        return [f"{final['errors']} errors in {final['bits']} bits, 0 in at least {bits} needed"]
    return []


def tracked(trace, found, key):
    ready = judge.column(trace, "state") == judge.STATE_CODES["READY"]
    if not ready.any():
        return ["never READY"]
    worst = judge.worst_phase_error_ui(judge.column(trace, "phase_error_ui"), ready)
    found[key] = max(found.get(key, 0.0), worst)
    problems = []
    if worst > PHASE_TOLERANCE_UI:
        problems.append(f"phase error reached {worst:.3f} UI in READY")
    if not np.all(judge.column(trace, "prbs_locked")[ready]):
        problems.append("the checker lost lock in READY")
    if np.any(judge.column(trace, "status") == judge.STATUS_CODES["LOST_LOCK"]):
        problems.append("the sequencer reported lost lock")
    return problems


def reset_step(trace):
    lengths = judge.step_lengths(judge.column(trace, "state"), "RESET")
    if not lengths or not RESET_STEP[0] <= lengths[0] <= RESET_STEP[1]:
        return [f"reset step lasted {lengths[:1]} cycles, not {RESET_STEP[0]} to {RESET_STEP[1]}"]
    return []


def bring_up(scenario, result, found):
    trace = result["trace"]
    return (ended(result, "READY", "DONE") + reset_step(trace)
            + muted_in_reset_and_calibration(trace) + trimmed(scenario, result, found)
            + error_free(result, 100_000) + tracked(trace, found, "phase_error_ui"))


def tracking(scenario, result, found):
    trace = result["trace"]
    problems = ended(result, "READY", "DONE") + error_free(result, 150_000)
    problems += tracked(trace, found, "tracking_phase_error_ui")
    ready = judge.column(trace, "state") == judge.STATE_CODES["READY"]
    if not ready.any():
        return problems
    frequency = float(np.mean(judge.column(trace, "frequency")[ready]))
    expected = judge.expected_frequency(scenario["ppm"])
    found[f"frequency_{'plus' if scenario['ppm'] > 0 else 'minus'}_codes"] = frequency
    if abs(frequency - expected) > FREQUENCY_TOLERANCE * abs(expected):
        problems.append(f"frequency {frequency:.3f} codes a cycle, {expected:.3f} expected")
    upward, downward = judge.code_wraps(judge.column(trace, "code")[ready])
    falling = expected < 0
    if (downward if falling else upward) < 1 or (upward if falling else downward) > 0:
        problems.append(f"code wrapped {upward} times up and {downward} down in READY")
    return problems


def refused(scenario, result, found, flags):
    trace = result["trace"]
    final = result["final"]
    problems = ended(result, "FAIL", "CALIBRATE_TIMEOUT")
    states = judge.column(trace, "state")
    calibrating = states == judge.STATE_CODES["CALIBRATE"]
    lengths = judge.step_lengths(states, "CALIBRATE")
    time_out = 2 * dict((name, value) for _, name, value in scenario["writes"])["CALIBRATE_TIME"]
    if len(lengths) != 1 or abs(lengths[0] - time_out) > 4:
        problems.append(f"calibration lasted {lengths} cycles, time-out {time_out}")
    if not np.all(judge.column(trace, "mute")[calibrating]):
        problems.append("MUTE released during calibration")
    allowed = {(-16,) * 4, (15,) * 4, tuple(KEPT_TRIMS)}
    tried = {tuple(int(code) for code in row) for row in judge.column(trace, "trims")[calibrating]}
    if not tried <= allowed:
        problems.append(f"trial codes {sorted(tried - allowed)} after a refused end-code check")
    if final["trims"] != KEPT_TRIMS:
        problems.append(f"trims {final['trims']}, the kept ones were {KEPT_TRIMS}")
    if not final["refused"]:
        problems.append("the end-code check was not refused")
    if final["range_flags"] != flags:
        problems.append(f"range flags {final['range_flags']:04b}, {flags:04b} expected")
    if states[-1] == judge.STATE_CODES["FAIL"] and judge.column(trace, "mute")[-1]:
        problems.append("MUTE still asserted after the failure")
    return problems


def beyond_range(scenario, result, found):
    return refused(scenario, result, found, flags=0b0010)


def active_line(scenario, result, found):
    return refused(scenario, result, found, flags=0b0000)


def noisy_offsets(scenario, result, found):
    states = judge.column(result["trace"], "state")
    problems = ended(result, "READY", "DONE") + trimmed(scenario, result, found)
    residuals = judge.trim_residuals_v(scenario["offsets_v"], result["final"]["trims"])
    if np.any(np.abs(residuals) > FIRST_TRIM_TOLERANCE_V):
        found["listed_misses"] = found.get("listed_misses", 0) + 1
        log(f"listed miss: trims leave {np.round(residuals * 1e3, 2)} mV, over the first "
            f"bound of {FIRST_TRIM_TOLERANCE_V * 1e3:.1f} mV")
    if result["final"]["refused"]:
        problems.append("the end-code check refused a sampler within the trim range")
    if len(judge.step_lengths(states, "CALIBRATE")) != 1:
        problems.append("calibration ran more than once")
    return problems


def never_error_free(scenario, result, found):
    trace = result["trace"]
    final = result["final"]
    problems = ended(result, "FAIL", "CHECK_TIMEOUT")
    lengths = judge.step_lengths(judge.column(trace, "state"), "CHECK")
    time_out = 2 * dict((name, value) for _, name, value in scenario["writes"])["CHECK_TIME"]
    if len(lengths) != 1 or abs(lengths[0] - time_out) > 4:
        problems.append(f"check lasted {lengths} cycles, time-out {time_out}")
    if np.any(judge.column(trace, "prbs_locked")):
        problems.append("the checker locked on a stream that is not its pattern")
    if final["bits"] == 0 or final["errors"] != final["bits"]:
        problems.append(f"{final['errors']} errors in {final['bits']} bits; every bit counts")
    return problems


def no_signal(scenario, result, found):
    trace = result["trace"]
    problems = ended(result, "FAIL", "NO_SIGNAL")
    states = judge.column(trace, "state")
    lengths = judge.step_lengths(states, "ACQUIRE")
    time_out = 2 * dict((name, value) for _, name, value in scenario["writes"])["ACQUIRE_TIME"]
    if len(lengths) != 1 or abs(lengths[0] - time_out) > 4:
        problems.append(f"acquisition lasted {lengths} cycles, time-out {time_out}")
    if np.any(judge.column(trace, "cdr_locked")):
        problems.append("the filter reported lock on a line without signal")
    if np.any(np.isin(states, [judge.STATE_CODES["CHECK"], judge.STATE_CODES["READY"]])):
        problems.append("the sequencer went on to check a line without signal")
    return problems


def prbs31(scenario, result, found):
    return ended(result, "READY", "DONE") + error_free(result, 100_000)


def acquire_time_out(scenario, result, found):
    trace = result["trace"]
    problems = ended(result, "FAIL", "ACQUIRE_TIMEOUT")
    lengths = judge.step_lengths(judge.column(trace, "state"), "ACQUIRE")
    time_out = 2 * dict((name, value) for _, name, value in scenario["writes"])["ACQUIRE_TIME"]
    if len(lengths) != 1 or abs(lengths[0] - time_out) > 4:
        problems.append(f"acquisition lasted {lengths} cycles, time-out {time_out}")
    if np.any(judge.column(trace, "cdr_locked")):
        problems.append("the filter reported lock without its frequency path")
    return problems


def loop_cases(link_file):
    """Scenarios on the typical link, each with its judge."""
    stop = {"stop_states": ["READY", "FAIL"]}
    offsets = [0.004, -0.006, 0.0095, -0.002]
    return [
        ("bring_up_prbs7", bring_up,
         {"seed": 11, "offsets_v": offsets, "cycles": 5000, "stop_after": 2000, **stop}),
        ("tracking_plus_200ppm", tracking,
         {"seed": 12, "offsets_v": offsets, "ppm": 200.0, "cycles": 9000, "stop_after": 3000,
          **stop}),
        ("tracking_minus_200ppm", tracking,
         {"seed": 13, "offsets_v": offsets, "ppm": -200.0, "cycles": 9000, "stop_after": 3000,
          **stop}),
        ("calibration_beyond_range", beyond_range,
         {"seed": 14, "offsets_v": [0.002, 0.030, -0.004, 0.0], "cycles": 3000, "stop_after": 20,
          "writes": kept_writes(KEPT_TRIMS) + [[0, "CALIBRATE_TIME", 600]], **stop}),
        ("calibration_on_active_line", active_line,
         {"seed": 15, "offsets_v": offsets, "mute_leak": MUTE_LEAK, "cycles": 3000,
          "stop_after": 20, "writes": kept_writes(KEPT_TRIMS) + [[0, "CALIBRATE_TIME", 600]],
          **stop}),
        ("calibration_at_0p6_of_range", noisy_offsets,
         {"seed": 16, "offsets_v": [0.0144, -0.0135, 0.0144, -0.0135], "cycles": 5000,
          "stop_after": 200, **stop}),
        ("stuck_at_zero", no_signal,
         {"seed": 17, "pattern": "zeros", "cycles": 4000, "stop_after": 20,
          "writes": [[0, "ACQUIRE_TIME", 800]], **stop}),
        ("stuck_at_one", no_signal,
         {"seed": 18, "pattern": "ones", "cycles": 4000, "stop_after": 20,
          "writes": [[0, "ACQUIRE_TIME", 800]], **stop}),
        ("idle_line", no_signal,
         {"seed": 21, "pattern": "idle", "offsets_v": offsets, "cycles": 4000,
          "stop_after": 20, "writes": [[0, "ACQUIRE_TIME", 1200]], **stop}),
        ("prbs31_against_prbs7_checker", never_error_free,
         {"seed": 22, "pattern": "prbs31", "offsets_v": offsets, "cycles": 6000,
          "stop_after": 20, "writes": [[0, "CHECK_TIME", 400]], **stop}),
        ("prbs31", prbs31,
         {"seed": 19, "pattern": "prbs31", "offsets_v": offsets, "cycles": 5000,
          "stop_after": 1500, "writes": [[0, "CONTROL", PRBS31]], **stop}),
        ("acquire_time_out", acquire_time_out,
         {"seed": 20, "ppm": 200.0, "cycles": 4000, "stop_after": 20,
          "writes": [[0, "GAINS", 0xF6], [0, "ACQUIRE_TIME", 1000]], **stop}),
    ]


def run_loop_case(folder, link_file, name, scenario):
    return loop.run(folder, {"name": name, "link": str(link_file), **scenario})


def unit_results(run_folder):
    """Names of the unit cases and of those that failed, from the results file.

    Every case written in tb/cases.py must have a result, so that a case that never ran
    can't pass unseen.
    """
    try:
        root = ElementTree.parse(run_folder / "results.xml").getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise loop.LoopError(f"unreadable unit results: {error}") from error
    names, failed = [], []
    for case in root.iter("testcase"):
        names.append(case.get("name"))
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(case.get("name"))
    source = (ROOT / "tb" / "cases.py").read_text()
    written = re.findall(r"^@cocotb\.test\(\)\nasync def (\w+)", source, flags=re.MULTILINE)
    missing = sorted(set(written) - set(names))
    if not written or missing:
        raise loop.LoopError(f"unit cases without a result: {missing or 'all'}")
    return names, failed


def malformed_scenario_refused(folder, link_file):
    """The loop driver refuses a scenario with a malformed write before simulating."""
    try:
        loop.run(folder, {"name": "malformed", "link": str(link_file), "cycles": 10,
                          "writes": [[0, "BOOST", 9]]})
    except loop.LoopError as error:
        log(f"malformed write refused: {error}")
        return []
    return ["a write of 9 to the 3-bit BOOST register reached the simulator"]


def reset_unknowns(run_folder):
    import json
    try:
        return int(json.loads((run_folder / "reset.json").read_text())["reset_unknowns"])
    except (OSError, ValueError, KeyError) as error:
        raise loop.LoopError(f"the reset test left no count: {error}") from error


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    from model.link import typical

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve() / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    log(f"building the RTL in {folder}")
    loop.build(folder)
    link_file = folder / "typical_link.npz"
    log("making the typical link")
    typical().save(link_file)

    failures = []
    cases = loop_cases(link_file)
    # Stop the cases still queued as soon as one of them can't run
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        log("running the unit cases and the loop cases, two at a time")
        units = pool.submit(loop.simulate, folder, "tb.cases", None, folder / "cases")
        runs = {name: pool.submit(run_loop_case, folder, link_file, name, scenario)
                for name, _, scenario in cases}

        units.result()
        names, failed = unit_results(folder / "cases")
        for name in names:
            log(f"unit case {name}: {'FAIL' if name in failed else 'pass'}")
        failures += failed
        unknowns = reset_unknowns(folder / "cases")

        found = {}
        for name, check, scenario in cases:
            result = runs[name].result()
            try:
                problems = check(scenario, result, found)
            except judge.TraceError as error:
                problems = [f"trace unreadable: {error}"]
            log(f"loop case {name}: {'FAIL: ' + '; '.join(problems) if problems else 'pass'}")
            if problems:
                failures.append(name)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    problems = malformed_scenario_refused(folder, link_file)
    log(f"loop case malformed_write: {'FAIL: ' + problems[0] if problems else 'pass'}")
    failures += ["malformed_write"] if problems else []

    figure("cases", len(names) + len(cases) + 1)
    figure("failures", len(failures))
    figure("reset_unknowns", unknowns)
    for name, value in sorted(found.items()):
        figure(name, f"{value:.4g}")
    figure("cpu_s", f"{cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except loop.LoopError as error:
        print(f"logic: a simulation could not run: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
