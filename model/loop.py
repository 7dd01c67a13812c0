# Loop driver: the RTL in Icarus around the receiver model
import json
import math
import os
import re
import sys
from collections import deque
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / f"{name}.sv" for name in
       ("widen", "cdr_filter", "offset_cal", "prbs", "sequencer", "regs", "sawrex_logic")]
TOP = "sawrex_logic"
CLK250_NS = 4
PATTERNS = ("prbs7", "prbs31", "idle", "zeros", "ones")
SCENARIO_VARIABLE = "SAWREX_SCENARIO"

# Scenario keys and their defaults; None marks a key that must be given.
# demux_latency counts the CLK250 cycles from the sample of a frame's oldest bit to the
# CLK250 edge that puts the frame on DATA, in whole cycles. The model and jitter benches
# pass the count of the demux latency deck at their own corner (benches.demux.latency).
# The default of 2 is what that deck and the demux bench measured at tt, ss and ff, and
# serves the runs that have no transistor run of their own (the logic bench, training).
DEFAULTS = {
    "name": "loop",
    "link": None,
    "cycles": None,
    "pattern": "prbs7",
    "seed": 1,
    "offsets_v": [0.0, 0.0, 0.0, 0.0],
    "noise": True,
    "sj_amplitude_ui": 0.0,
    "sj_frequency_hz": 0.0,
    "ppm": 0.0,
    "mute_leak": 0.0,
    "writes": [],
    "demux_latency": 2,
    "stop_states": [],
    "stop_after": 0,
}

TRACE_KEYS = ("time_s", "code", "trims", "mute", "state", "status", "errors", "bits",
              "prbs_locked", "cdr_locked", "frequency", "phase_error_ui")


class LoopError(RuntimeError):
    """A scenario that can't run, or a simulation that did not finish."""


def check_scenario(scenario):
    """The scenario with its defaults filled in, or LoopError naming what is wrong."""
    from tb.registers import STATES, RegisterError, encode

    if not isinstance(scenario, dict):
        raise LoopError(f"a scenario is a dict, not {type(scenario).__name__}")
    unknown = sorted(set(scenario) - set(DEFAULTS))
    if unknown:
        raise LoopError(f"unknown scenario keys {unknown}")
    full = {**DEFAULTS, **scenario}
    missing = [key for key, value in full.items() if value is None]
    if missing:
        raise LoopError(f"scenario lacks {missing}")

    if not isinstance(full["name"], str) or not full["name"].isidentifier():
        raise LoopError(f"scenario name {full['name']!r} is not a plain identifier")
    if not Path(full["link"]).is_file():
        raise LoopError(f"no link file at {full['link']}")
    if full["pattern"] not in PATTERNS:
        raise LoopError(f"pattern {full['pattern']!r} is not one of {PATTERNS}")
    for key in ("cycles", "seed", "demux_latency", "stop_after"):
        if isinstance(full[key], bool) or not isinstance(full[key], int) or full[key] < 0:
            raise LoopError(f"{key} must be a whole number, not {full[key]!r}")
    if full["cycles"] == 0:
        raise LoopError("cycles must be at least 1")
    offsets = full["offsets_v"]
    if (not isinstance(offsets, (list, tuple)) or len(offsets) != 4
            or not all(isinstance(value, (int, float)) and math.isfinite(value)
                       for value in offsets)):
        raise LoopError(f"offsets_v must be four volts, not {offsets!r}")
    for key in ("sj_amplitude_ui", "sj_frequency_hz", "ppm", "mute_leak"):
        value = full[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise LoopError(f"{key} must be a number, not {value!r}")
    if not isinstance(full["noise"], bool):
        raise LoopError(f"noise must be true or false, not {full['noise']!r}")
    for state in full["stop_states"]:
        if state not in STATES.values():
            raise LoopError(f"stop state {state!r} is not one of {sorted(STATES.values())}")
    for write in full["writes"]:
        if not isinstance(write, (list, tuple)) or len(write) != 3:
            raise LoopError(f"a write is [cycle, register, value], not {write!r}")
        cycle, name, value = write
        if isinstance(cycle, bool) or not isinstance(cycle, int) or cycle < 0:
            raise LoopError(f"write cycle must be a whole number, not {cycle!r}")
        try:
            encode(name, value)
        except RegisterError as error:
            raise LoopError(f"write {write!r}: {error}") from error
    full["offsets_v"] = [float(value) for value in offsets]
    full["link"] = str(Path(full["link"]).resolve())
    return full


def build(folder):
    """Compile the RTL for Icarus into folder/sim_build; a runner ready for tests."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=RTL, hdl_toplevel=TOP, build_args=["-g2012"],
                     build_dir=folder / "sim_build", timescale=("1ns", "1ps"),
                     log_file=folder / "build.log")
    except (RuntimeError, SystemExit) as error:
        raise LoopError(f"the RTL did not build ({error}); see {folder / 'build.log'}") from error
    return runner


def simulate(folder, test_module, testcase, run_folder, environment=None):
    """Run cocotb tests on the built RTL; (tests, failures) from the results file."""
    from cocotb_tools.runner import get_results

    runner = build(folder)
    run_folder = Path(run_folder).resolve()
    run_folder.mkdir(parents=True, exist_ok=True)
    results = run_folder / "results.xml"
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    log_file = run_folder / "sim.log"

    # Keep the simulator to one thread, and let pytest rewrite the asserts of the unit cases
    # only. By default cocotb loads every module through pytest's hook, numpy and scipy
    # included, which cost about 8 CPU seconds a run.
    settings = {"OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1",
                "COCOTB_REWRITE_ASSERTION_FILES": "cases.py"}
    settings.update(environment or {})
    try:
        runner.test(test_module=test_module, testcase=testcase, hdl_toplevel=TOP,
                    build_dir=Path(folder).resolve() / "sim_build", test_dir=run_folder,
                    results_xml=str(results), extra_env=settings, log_file=log_file)
    except (RuntimeError, SystemExit) as error:
        raise LoopError(f"the simulation stopped ({error}); see {log_file}") from error
    if not results.is_file():
        raise LoopError(f"the simulation wrote no results; see {log_file}")
    try:
        return get_results(results)
    except RuntimeError as error:
        raise LoopError(f"unreadable results in {results}: {error}") from error


def first_error(log_file):
    """The first exception message in a simulator log, with the log's path."""
    try:
        for line in Path(log_file).read_text(errors="replace").splitlines():
            found = re.search(r"\b\w*(Error|Exception): .*", line)
            if found:
                return f"{found.group(0).strip()} (see {log_file})"
    except OSError:
        pass
    return f"see {log_file}"


def run(folder, scenario):
    """Close the loops of the RTL around the receiver model for one scenario.

    Returns a dict: 'trace' holds one array a CLK250 cycle for each of TRACE_KEYS ('trims'
    has four columns, 'frequency' is in codes a 125 MHz cycle), and 'final' the codes, state,
    status and counters at the end.
    """
    full = check_scenario(scenario)
    folder = Path(folder).resolve()
    run_folder = folder / full["name"]
    run_folder.mkdir(parents=True, exist_ok=True)
    for stale in ("trace.npz", "final.json"):
        (run_folder / stale).unlink(missing_ok=True)
    scenario_file = run_folder / "scenario.json"
    scenario_file.write_text(json.dumps(full, indent=1))

    tests, failures = simulate(folder, "model.loop", "closed_loop", run_folder,
                               {SCENARIO_VARIABLE: str(scenario_file)})
    if tests != 1 or failures:
        raise LoopError(f"scenario {full['name']} failed in the simulator: "
                        f"{first_error(run_folder / 'sim.log')}")
    try:
        with np.load(run_folder / "trace.npz") as stored:
            trace = {key: stored[key] for key in TRACE_KEYS}
        final = json.loads((run_folder / "final.json").read_text())
    except (OSError, KeyError, ValueError) as error:
        raise LoopError(f"scenario {full['name']} left no complete trace: {error}") from error
    return {"trace": trace, "final": final}


class Training:
    """Codes that the RTL reached on the model, with the run's trace."""

    def __init__(self, result):
        final = result["final"]
        self.rotator_code = final["code"]
        self.trims = list(final["trims"])
        self.boost = final["boost"]
        self.state = final["state"]
        self.status = final["status"]
        self.trace = result["trace"]
        self.final = final


def train(link, folder, pattern="prbs7", seed=1, cycles=6000, settle=1000):
    """Bring the RTL up on `link` and return the codes it ends with.

    BOOST is written with the link's own boost code, the checker is set for the pattern,
    and the run goes on for `settle` cycles after READY. A run that does not reach READY
    within `cycles` CLK250 cycles raises LoopError.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    link_file = folder / "link.npz"
    link.save(link_file)
    writes = [[0, "BOOST", int(link.boost)]]
    if pattern == "prbs31":
        from tb.registers import PRBS31
        writes.append([0, "CONTROL", PRBS31])
    result = run(folder, {"name": "training", "link": str(link_file), "pattern": pattern,
                          "seed": seed, "cycles": cycles, "stop_states": ["READY", "FAIL"],
                          "stop_after": settle, "writes": writes})
    training = Training(result)
    if training.state != "READY":
        raise LoopError(f"training on the {link.corner} link ended {training.state} "
                        f"{training.status} after {training.final['cycles']} cycles")
    return training


# Simulator side

class Feeder:
    """Runs the receiver one CLK250 cycle at a time and feeds its frames to the RTL."""

    def __init__(self, dut, receiver, latency):
        self.dut = dut
        self.receiver = receiver
        self.pipeline = deque([(0, 0)] * latency)
        self.cycle = 0
        self.trace = {key: [] for key in TRACE_KEYS}

    async def run(self):
        dut = self.dut
        errors = dut.pattern_checker.errors
        bits = dut.pattern_checker.bits
        prbs_locked = dut.pattern_checker.locked
        cdr_locked = dut.filter.locked
        frequency = dut.filter.frequency
        trim_pins = [dut.TRIM0, dut.TRIM1, dut.TRIM2, dut.TRIM3]
        while True:
            await FallingEdge(dut.CLK250)
            code = dut.ROT.value.to_unsigned()
            trims = [pin.value.to_signed() for pin in trim_pins]
            mute = int(dut.MUTE.value)

            # Sample this cycle, then hand the frame on after the demux latency
            data, votes = self.receiver.cycle(code, trims, bool(mute))
            self.pipeline.append((data, votes))
            data, votes = self.pipeline.popleft()
            dut.DATA.value = data
            dut.VOTE.value = votes

            trace = self.trace
            trace["time_s"].append(self.receiver.time_s)
            trace["code"].append(code)
            trace["trims"].append(trims)
            trace["mute"].append(mute)
            trace["state"].append(dut.STATE.value.to_unsigned())
            trace["status"].append(dut.STATUS.value.to_unsigned())
            trace["errors"].append(errors.value.to_unsigned())
            trace["bits"].append(bits.value.to_unsigned())
            trace["prbs_locked"].append(int(prbs_locked.value))
            trace["cdr_locked"].append(int(cdr_locked.value))
            trace["frequency"].append(frequency.value.to_signed() / 65536.0)
            trace["phase_error_ui"].append(self.receiver.phase_error_ui)
            self.cycle += 1


async def reset_and_clock(dut):
    """Hold RESET with every input low, start CLK250 and release RESET five cycles later."""
    dut.RESET.value = 1
    dut.REG_WRITE.value = 0
    dut.REG_ADDR.value = 0
    dut.REG_WDATA.value = 0
    dut.DATA.value = 0
    dut.VOTE.value = 0
    await Timer(10, unit="ns")
    Clock(dut.CLK250, CLK250_NS, unit="ns").start()
    await Timer(5 * CLK250_NS, unit="ns")
    dut.RESET.value = 0


@cocotb.test()
async def closed_loop(dut):
    """One scenario from the file named by SAWREX_SCENARIO."""
    from model.link import Link
    from model.receiver import Receiver
    from tb.registers import STATES, STATUS_CODES, RegisterPort

    scenario = json.loads(Path(os.environ[SCENARIO_VARIABLE]).read_text())
    name = scenario["name"]
    print(f"loop {name}: {scenario['cycles']} cycles of {scenario['pattern']}", flush=True)
    receiver = Receiver(Link.load(scenario["link"]), pattern=scenario["pattern"],
                        seed=scenario["seed"], offsets_v=tuple(scenario["offsets_v"]),
                        noise=scenario["noise"], sj_amplitude_ui=scenario["sj_amplitude_ui"],
                        sj_frequency_hz=scenario["sj_frequency_hz"], ppm=scenario["ppm"],
                        mute_leak=scenario["mute_leak"])

    # Reset, then start the clock and the receiver
    await reset_and_clock(dut)
    feeder = Feeder(dut, receiver, scenario["demux_latency"])
    cocotb.start_soon(feeder.run())
    for _ in range(4):
        await RisingEdge(dut.CLK125)

    # Make the writes on their cycles while the receiver runs
    port = RegisterPort(dut)
    writes = sorted(scenario["writes"], key=lambda write: write[0])
    stop_states = {state for state, label in STATES.items() if label in scenario["stop_states"]}
    stop_at = scenario["cycles"]
    report_every = max(1, scenario["cycles"] // 10)
    while feeder.cycle < stop_at:
        if writes and feeder.cycle >= writes[0][0]:
            _, register, value = writes.pop(0)
            await port.write(register, value)
            continue
        await FallingEdge(dut.CLK250)
        if stop_states and stop_at == scenario["cycles"] \
                and dut.STATE.value.to_unsigned() in stop_states:
            stop_at = min(stop_at, feeder.cycle + scenario["stop_after"])
        if feeder.cycle % report_every == 0:
            print(f"loop {name}: cycle {feeder.cycle}, state "
                  f"{STATES[dut.STATE.value.to_unsigned()]}, code {dut.ROT.value.to_unsigned()}",
                  flush=True)

    # Store the trace and the final codes
    trace = {key: np.asarray(values) for key, values in feeder.trace.items()}
    run_folder = Path(os.environ[SCENARIO_VARIABLE]).parent
    np.savez(run_folder / "trace.npz", **trace)
    final = {
        "code": dut.ROT.value.to_unsigned(),
        "trims": [pin.value.to_signed() for pin in (dut.TRIM0, dut.TRIM1, dut.TRIM2, dut.TRIM3)],
        "boost": dut.BOOST.value.to_unsigned(),
        "state": STATES[dut.STATE.value.to_unsigned()],
        "status": STATUS_CODES[dut.STATUS.value.to_unsigned()],
        "errors": dut.pattern_checker.errors.value.to_unsigned(),
        "bits": dut.pattern_checker.bits.value.to_unsigned(),
        "range_flags": dut.calibration.range_flags.value.to_unsigned(),
        "refused": int(dut.calibration.refused.value),
        "cycles": feeder.cycle,
    }
    (run_folder / "final.json").write_text(json.dumps(final))
    print(f"loop {name}: ended {final}", flush=True)
