#!/usr/bin/env python3
# Jitter tolerance bench
import argparse
import json
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import cocotb  # noqa: E402
from cocotb.triggers import FallingEdge, RisingEdge  # noqa: E402

from benches import spice  # noqa: E402
from benches.corner import Corner, add_corner_arguments  # noqa: E402
from model import codes, stat  # noqa: E402
from model.link import start_bench  # noqa: E402
from model.receiver import Receiver  # noqa: E402

UI = codes.UNIT_INTERVAL
FRAME = 16 * codes.CLOCK_PERIOD
PPM = 200.0
SIGNS = {"plus": 1, "minus": -1}
LOW_FREQUENCY = 0.3e6
HIGH_FREQUENCIES = (10e6, 20e6, 50e6, 100e6)
REQUIRED_UIPP = {LOW_FREQUENCY: 1.0, **{frequency: 0.1 for frequency in HIGH_FREQUENCIES}}

# Amplitude search: a fixed count of trials a frequency, the first at the required
# amplitude and each later one aimed by the margins before it. The instants move by half
# the peak-to-peak jitter either way, so one UIpp more costs about half a UI of margin.
TRIALS = 4
MARGIN_SLOPE = -0.5
AIM_UI = 0.01

# CLK250 cycles: training from reset with no jitter (calibration, the pull-in to 200 ppm
# and the check) for at least TRAINING_CYCLES and until the sequencer is READY, at most
# TRAINING_LIMIT, then for each trial SETTLE_PERIODS periods of the jitter (at least
# MIN_SETTLE cycles) before a judged window of WINDOW_PERIODS periods (at least
# MIN_WINDOW). A trial that loses track is followed by RECOVERY cycles with no jitter.
TRAINING_CYCLES = 3500
TRAINING_LIMIT = 16000
TRAINING_STEP = 100
SETTLE_PERIODS = 1
MIN_SETTLE = 200
WINDOW_PERIODS = 2
MIN_WINDOW = 400
RECOVERY = 2000
TRACKING = ("ACQUIRE", "CHECK", "READY")
CHECKING = ("CHECK", "READY")

# Thresholds of the data samplers D0 to D3 after trim, referred to their inputs, of mismatch
# sample 1, the worst of the ten (trimmed_mv 1.689 mV), in the offset bench's run at tt on the
# extracted bank front (signoff sim signoff/sawrex.toml offset --corner tt, 2026-12-21). A
# sampler that needs a positive input to turn over carries a negative offset.
RESIDUAL_THRESHOLDS_MV = (1.68895, -1.26722, 0.116766, -1.57101)

PLAN_VARIABLE = "SAWREX_JTOL_PLAN"
PLAN = "jtol_plan.json"
RESULTS = "jtol.json"
TRAINING = "training.npz"
JTOL_PLOT = os.path.join(ROOT, "doc", "jtol.png")
TRAINING_PLOT = os.path.join(ROOT, "doc", "training.png")


def log(message):
    print(f"jtol: {message}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def cpu_seconds():
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def cycles_for(periods, frequency, least):
    return max(least, int(math.ceil(periods / (frequency * FRAME))))


def judge(states, errors, low_ui, high_ui, eye, tracking, checking):
    """Margin of one amplitude in UI over a window of cycles, or None where the loop lost track.

    Through the window the sequencer must stay in a tracking step (`tracking`, state
    numbers) and, where its PRBS checker runs (`checking`), count no error. The margin is
    the smaller distance from the span of every data instant (low_ui to high_ui of the eye
    centre each cycle, the loop's tracking error and dither included) to a wall of the
    1e-12 bathtub of the statistical eye at the same corner. That bathtub holds 0.6 ps rms
    RJ and 1 mVrms at the pads, so neither is added again. The amplitude passes when the
    margin is at least 0.
    """
    states = np.asarray(states)
    if len(states) == 0 or not np.all(np.isin(states, tracking)):
        return None, "the sequencer left its tracking steps"
    counted = np.asarray(errors)[np.isin(states, checking)]
    if len(counted) and counted[-1] != counted[0]:
        return None, f"{int(counted[-1] - counted[0])} checker errors"
    if math.isnan(eye.left_s):
        return None, "the bathtub never opens at 1e-12"
    earliest = eye.centre_s + np.min(low_ui) * UI
    latest = eye.centre_s + np.max(high_ui) * UI
    margin = min(earliest - eye.left_s, eye.right_s - latest) / UI
    return margin, (f"instants {(earliest - eye.centre_s) / UI:+.3f} to {(latest - eye.centre_s) / UI:+.3f} UI "
                    f"of the centre, margin {margin:+.3f} UI")


def next_amplitude(tried):
    """Amplitude aimed at AIM_UI of margin from the trials so far, (amplitude, margin) each.

    It follows the secant through the last two trials where the margin falls with the
    amplitude, else MARGIN_SLOPE, and stays between the highest pass and the lowest
    failure, halving where a trial lost track.
    """
    amplitude, margin = tried[-1]
    passes = [value for value, found in tried if found is not None and found >= 0]
    failures = [value for value, found in tried if found is None or found < 0]
    if margin is None:
        aimed = amplitude / 2
    else:
        slope = MARGIN_SLOPE
        if len(tried) > 1 and tried[-2][1] is not None and tried[-2][0] != amplitude:
            secant = (margin - tried[-2][1]) / (amplitude - tried[-2][0])
            if secant < 0:
                slope = secant
        aimed = amplitude + (AIM_UI - margin) / slope
    aimed = min(4 * amplitude, max(amplitude / 4, aimed))
    if passes and failures and not max(passes) < aimed < min(failures):
        aimed = math.sqrt(max(passes) * min(failures))
    return aimed


def tolerance(tried):
    """Highest amplitude tried that passed, 0 when none did."""
    return max((value for value, margin in tried if margin is not None and margin >= 0), default=0.0)


# Simulator side

def residual_offsets(thresholds_mv):
    """Offsets (V) of the data samplers whose thresholds after trim are given in mV."""
    values = np.asarray(thresholds_mv, dtype=float)
    if values.shape != (4,) or not np.all(np.isfinite(values)):
        raise ValueError(f"four finite thresholds are needed, not {thresholds_mv!r}")
    return -values * 1e-3


def worst_over_signs(tolerances):
    """Least tolerance at each frequency over the runs at both signs of the frequency offset."""
    if set(tolerances) != set(SIGNS):
        raise RuntimeError(f"tolerances of {sorted(tolerances)} ppm signs, not of {sorted(SIGNS)}")
    frequencies = set(tolerances["plus"])
    if set(tolerances["minus"]) != frequencies:
        raise RuntimeError("the two signs searched different frequencies")
    return {frequency: min(found[frequency] for found in tolerances.values()) for frequency in frequencies}


class JitterReceiver(Receiver):
    """Receiver that keeps, for each cycle, the lowest and highest phase error of its data instants.

    Once hold_residuals is called, each data sampler's offset and trim add up to its residual,
    whatever trim the logic applies.
    """

    def __init__(self, *arguments, **keywords):
        super().__init__(*arguments, **keywords)
        self.lowest = []
        self.highest = []
        self.residuals_v = None

    def hold_residuals(self, residuals_v):
        self.residuals_v = np.asarray(residuals_v, dtype=float)

    def cycle(self, rotator_code, trims, mute):
        if self.residuals_v is not None:
            self.offsets_v = self.residuals_v - np.array([codes.trim_voltage(trim) for trim in trims])
        result = super().cycle(rotator_code, trims, mute)
        self.lowest.append(float(self.phase_errors_ui.min()))
        self.highest.append(float(self.phase_errors_ui.max()))
        return result


async def clock_cycles(dut, feeder, count):
    target = feeder.cycle + count
    while feeder.cycle < target:
        await FallingEdge(dut.CLK250)


@cocotb.test()
async def jitter_tolerance(dut):
    """Training, then the amplitude search at every frequency, in one run of the RTL."""
    from model import loop
    from model.link import Link
    from tb.registers import STATES

    plan = json.loads(Path(os.environ[PLAN_VARIABLE]).read_text())
    link = Link.load(plan["link"])
    eye = stat.Eye(None, None, 0.0, plan["left_s"], plan["right_s"], plan["centre_s"], UI)
    tracking = [value for value, name in STATES.items() if name in TRACKING]
    checking = [value for value, name in STATES.items() if name in CHECKING]
    receiver = JitterReceiver(link, pattern="prbs7", seed=plan["seed"], ppm=plan["ppm"],
                              offsets_v=plan["residuals_v"])

    # reset, then start the clock and the receiver as the loop driver does
    await loop.reset_and_clock(dut)
    feeder = loop.Feeder(dut, receiver, plan["latency_cycles"])
    cocotb.start_soon(feeder.run())
    for _ in range(4):
        await RisingEdge(dut.CLK125)

    # train with no jitter until READY, so that the checker judges every trial
    await clock_cycles(dut, feeder, TRAINING_CYCLES)
    while STATES[dut.STATE.value.to_unsigned()] != "READY" and feeder.cycle < TRAINING_LIMIT:
        await clock_cycles(dut, feeder, TRAINING_STEP)
    trained = feeder.cycle
    state = STATES[dut.STATE.value.to_unsigned()]
    print(f"jtol: trained, {trained} cycles, code {dut.ROT.value.to_unsigned()}, state {state}", flush=True)
    assert state == "READY", f"the sequencer is in {state}, not READY, after {trained} cycles of training"

    # The model's ideal trims cancel the offsets it trained with, so the residuals of the
    # transistor bank are set at the sampler inputs for the trials.
    receiver.hold_residuals(plan["residuals_v"])

    # search each frequency
    trials = []
    for frequency, required in plan["frequencies"]:
        settle = cycles_for(SETTLE_PERIODS, frequency, MIN_SETTLE)
        window = cycles_for(WINDOW_PERIODS, frequency, MIN_WINDOW)
        tried = []
        amplitude = required
        for _ in range(TRIALS):
            waiting = receiver.set_jitter(amplitude, frequency)
            await clock_cycles(dut, feeder, waiting + settle + window)
            end = len(receiver.lowest)
            span = slice(end - window, end)
            margin, reason = judge(feeder.trace["state"][span], feeder.trace["errors"][span],
                                   receiver.lowest[span], receiver.highest[span], eye, tracking, checking)
            passed = bool(margin is not None and margin >= 0)
            print(f"jtol: {frequency / 1e6:g} MHz, {amplitude:.4g} UIpp: {'pass' if passed else 'fail'} "
                  f"({reason}; cycles {end - window} to {end})", flush=True)
            margin = None if margin is None else float(margin)
            tried.append((amplitude, margin))
            trials.append({"frequency_hz": frequency, "amplitude_uipp": amplitude, "passed": passed,
                           "margin_ui": margin, "reason": reason, "end_cycle": end})
            if margin is None:
                waiting = receiver.set_jitter(0.0, 0.0)
                await clock_cycles(dut, feeder, waiting + RECOVERY)
            amplitude = float(next_amplitude(tried))
        receiver.set_jitter(0.0, 0.0)

    # store the trials and the trace
    folder = Path(os.environ[PLAN_VARIABLE]).parent
    (folder / RESULTS).write_text(json.dumps({"trials": trials, "cycles": feeder.cycle}, indent=1))
    trace = feeder.trace
    np.savez(folder / TRAINING, time_s=np.asarray(trace["time_s"]), code=np.asarray(trace["code"]),
             trims=np.asarray(trace["trims"]), state=np.asarray(trace["state"]),
             training_cycles=trained)


# Host side

def run_folder_of(folder, sign):
    return Path(folder).resolve() / "loop" / sign / "jtol"


def run_search(folder, link_path, eye, sign, latency_cycles, residuals_v, seed=1):
    """The simulation of training and trials at one sign of the frequency offset; its trials and cycle count.

    Each sign builds and runs the RTL in a folder of its own, so that both can run at once.
    """
    from model import loop

    run_folder = run_folder_of(folder, sign)
    run_folder.mkdir(parents=True, exist_ok=True)
    for stale in (RESULTS, TRAINING):
        (run_folder / stale).unlink(missing_ok=True)
    plan = {"link": str(link_path), "seed": seed, "left_s": eye.left_s, "right_s": eye.right_s,
            "centre_s": eye.centre_s, "ppm": SIGNS[sign] * PPM, "latency_cycles": int(latency_cycles),
            "residuals_v": [float(value) for value in residuals_v],
            "frequencies": [[frequency, REQUIRED_UIPP[frequency]] for frequency in (LOW_FREQUENCY,) + HIGH_FREQUENCIES]}
    (run_folder / PLAN).write_text(json.dumps(plan, indent=1))
    tests, failures = loop.simulate(run_folder.parent, "benches.jtol", "jitter_tolerance", run_folder,
                                    {PLAN_VARIABLE: str(run_folder / PLAN)})
    if tests != 1 or failures:
        raise loop.LoopError(f"the jitter run failed in the simulator; see {run_folder / 'sim.log'}")
    results = run_folder / RESULTS
    if not results.is_file() or not (run_folder / TRAINING).is_file():
        raise loop.LoopError(f"the jitter run left no results in {run_folder}")
    return json.loads(results.read_text()), run_folder


def tolerances_of(trials):
    """Tolerance at each frequency from the trial records."""
    found = {}
    for frequency in (LOW_FREQUENCY,) + HIGH_FREQUENCIES:
        tried = [(trial["amplitude_uipp"], trial["margin_ui"]) for trial in trials
                 if trial["frequency_hz"] == frequency]
        if len(tried) != TRIALS:
            raise RuntimeError(f"{len(tried)} trials at {frequency / 1e6:g} MHz, not {TRIALS}")
        found[frequency] = tolerance(tried)
    return found


def draw(folder):
    """doc/jtol.png and doc/training.png from the bench folder's run."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    trials = {}
    for sign in SIGNS:
        path = run_folder_of(folder, sign) / RESULTS
        if not path.is_file():
            raise SystemExit(f"jtol: no results at {path}; run `make jtol` first")
        trials[sign] = json.loads(path.read_text())["trials"]
    run_folder = run_folder_of(folder, "plus")
    corner = Path(folder).name

    # tolerance against frequency at each sign
    figure_, axes = plt.subplots(figsize=(6.4, 4.0))
    for sign, colour in (("plus", "tab:blue"), ("minus", "tab:purple")):
        for passed, marker in ((True, "o"), (False, "x")):
            points = [(trial["frequency_hz"], trial["amplitude_uipp"]) for trial in trials[sign]
                      if trial["passed"] == passed]
            if points:
                axes.loglog(*zip(*points), marker, color=colour, fillstyle="none",
                            label=f"{SIGNS[sign] * PPM:+g} ppm, trial {'passed' if passed else 'failed'}")
        found = sorted(tolerances_of(trials[sign]).items())
        axes.loglog(*zip(*found), "-", color=colour, label=f"tolerance at {SIGNS[sign] * PPM:+g} ppm")
    axes.loglog([LOW_FREQUENCY], [REQUIRED_UIPP[LOW_FREQUENCY]], "s", color="black", fillstyle="none",
                label="specification")
    axes.loglog([HIGH_FREQUENCIES[0], HIGH_FREQUENCIES[-1]], [REQUIRED_UIPP[HIGH_FREQUENCIES[0]]] * 2, "--",
                color="black")
    axes.set_xlabel("jitter frequency (Hz)")
    axes.set_ylabel("sinusoidal jitter (UIpp)")
    axes.set_title(f"Jitter tolerance at 1e-12, model estimate, corner {corner}, \u00b1{PPM:g} ppm", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure_.tight_layout()
    figure_.savefig(JTOL_PLOT, dpi=120)
    plt.close(figure_)

    # training from reset
    with np.load(run_folder / TRAINING) as stored:
        count = int(stored["training_cycles"])
        time_us = stored["time_s"][:count] * 1e6
        code = stored["code"][:count]
        trims = stored["trims"][:count]
    figure_, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.0))
    top.plot(time_us, code, color="tab:blue", linewidth=0.8)
    top.set_ylabel("rotator code")
    for sampler in range(trims.shape[1]):
        bottom.plot(time_us, trims[:, sampler], linewidth=0.8, label=f"TRIM{sampler}")
    bottom.set_ylabel("trim code")
    bottom.set_xlabel("time from reset (us)")
    bottom.legend(fontsize=8)
    top.set_title(f"Training on the model from reset, corner {corner}, PRBS7 at +{PPM:g} ppm", fontsize=8)
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    figure_.tight_layout()
    figure_.savefig(TRAINING_PLOT, dpi=120)
    plt.close(figure_)
    print(f"jtol: drew {os.path.relpath(JTOL_PLOT, ROOT)} and {os.path.relpath(TRAINING_PLOT, ROOT)}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Sawrex jitter tolerance bench")
    parser.add_argument("--plot", metavar="FOLDER", help="draw doc/jtol.png and doc/training.png and stop")
    add_corner_arguments(parser, corner="ss", vcc="2.375", vdd="1.14")
    arguments = parser.parse_args()
    if arguments.plot:
        draw(arguments.plot)
        return 0
    corner = Corner(arguments)

    # block runs and the latency deck, the link and its bathtub
    started = start_bench(corner, "jtol", latency=True)
    if started is None:
        return 1
    link, eye, link_path = started
    residuals = residual_offsets(RESIDUAL_THRESHOLDS_MV)
    log("data sampler offsets after trim: " + ", ".join(f"D{k} {value * 1e3:+.2f} mV"
                                                         for k, value in enumerate(residuals)))

    # training and the amplitude search at both signs of the frequency offset, side by side
    try:
        runs = spice.side_by_side(*[(run_search, corner.folder, link_path, eye, sign, link.latency["cycles"],
                                     residuals) for sign in SIGNS])
        found = {}
        for sign, (results, _) in zip(SIGNS, runs):
            found[sign] = tolerances_of(results["trials"])
            for trial in results["trials"]:
                log(f"{SIGNS[sign] * PPM:+g} ppm, {trial['frequency_hz'] / 1e6:g} MHz, {trial['amplitude_uipp']:.4g} "
                    f"UIpp: {'pass' if trial['passed'] else 'fail'} ({trial['reason']})")
        tolerances = worst_over_signs(found)
    except (RuntimeError, OSError) as error:
        print(f"jtol: {error}", file=sys.stderr, flush=True)
        return 1
    for sign in SIGNS:
        log(f"{SIGNS[sign] * PPM:+g} ppm: " + ", ".join(f"{frequency / 1e6:g} MHz {value:.3g} UIpp"
                                                     for frequency, value in sorted(found[sign].items())))

    figure("sj_300k_uipp", tolerances[LOW_FREQUENCY])
    for frequency in HIGH_FREQUENCIES:
        figure(f"sj_{int(frequency / 1e6)}m_uipp", tolerances[frequency])
    figure("sj_hf_uipp", min(tolerances[frequency] for frequency in HIGH_FREQUENCIES))
    figure("stat_width_ui", eye.width_ui)
    figure("latency_ns", link.latency["latency_s"] * 1e9)
    figure("latency_cycles", link.latency["cycles"])
    figure("loop_cycles", max(results["cycles"] for results, _ in runs))
    figure("vce_peak_v", link.block_figures["vce_peak_v"])
    figure("lv_peak_v", link.block_figures["lv_peak_v"])
    figure("cpu_s", cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
