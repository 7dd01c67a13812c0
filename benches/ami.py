#!/usr/bin/env python3
# IBIS-AMI bench
import argparse
import ctypes
import json
import math
import os
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from benches import lane, measure, spice  # noqa: E402
from benches.corner import Corner, add_corner_arguments, bias_levels, includes, nodesets  # noqa: E402
from benches.prbs import prbs  # noqa: E402
from model import codes  # noqa: E402

UI = codes.UNIT_INTERVAL
STARTED = time.monotonic()

# Front-end eye deck: bits before the judged ones fill the channel's pulse tail, and at
# least JUDGED_BITS follow them.
HISTORY_UI = 16
JUDGED_BITS = 127
SPARE_UI = 4
DEFAULT_DELAY = 2.2e-9

# Files of the bench's folder
MODELS_NAME = "models.json"
IBIS_NAME = "sawrex.ibs"
AMI_NAME = "sawrex_rx.ami"

EYE_PROBES = {
    "pad": "v(rxp) - v(rxn)",
    "samp": "v(dp) - v(dn)",
}


def log(message):
    print(f"ami: {message}", flush=True)


# Transistor front-end eye

def eye_length(delay_s):
    """Bits of the front-end deck for a link delay: history, judged bits and a spare."""
    return HISTORY_UI + JUDGED_BITS + SPARE_UI + int(math.ceil(delay_s / UI))


def held_clocks(corner):
    """Every clock pair of the bank front held at one polarity, so that half the masters track and half hold."""
    from model.blocks import CLOCK_SWING

    lines = [f"Vckh ckh 0 {corner.vcc}", f"Vckl ckl 0 {corner.vcc - CLOCK_SWING}"]
    for pair in range(4):
        lines += [f"Rc{pair}p ckh ck{pair}p 50", f"Rc{pair}n ckl ck{pair}n 50"]
    return "\n".join(lines)


def front_end_eye_deck(corner, boost, bits, start, stop, table, levels, pad_added):
    trims = " ".join(["trim"] * 20)
    circuit = f"""* Sawrex front-end eye, PRBS7 at 16 Gb/s, corner {corner.name}
{includes(corner)}
.include {ROOT}/channel/channel.sp

{lane.supplies_and_reference(corner)}

* operating point and solver, as in the lane
{spice.SOLVER}
{nodesets(levels, '')}
.option trtol={lane.TRUNCATION_TOLERANCE}

{lane.transmitter_lines(bits, start, pad_added)}

* sampler clocks held still through 50 ohm, as in the front-end ac
{held_clocks(corner)}

* controls
Vmute mute 0 0
{chr(10).join(lane.static_bits('b', boost, 3, corner.vdd))}
Vtrim trim 0 0

* front end into the sampler bank front, with the bank's input trunk
Xbias iref vbh vgn vcm vcc 0 bias
Xterm rxp rxn vcm mute vcc vdd 0 rx_term
Xctle1 rxp rxn c1p c1n vbh vgn vcc vdd 0 ctle1
Xctle2 c1p c1n dp dn b0 b1 b2 vbh vgn vcc vdd 0 ctle2
Xfront dp dn ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n {trims}
+ m0p m0n m1p m1n m2p m2n m3p m3n m4p m4n m5p m5n m6p m6n m7p m7n
+ k0p k0n k1p k1n k2p k2n k3p k3n k4p k4n k5p k5n k6p k6n k7p k7n vbh vgn vcc vdd 0 samp_bank_front
XCDP dp 0 cparasitic c=20f
XCDN dn 0 cparasitic c=20f

.tran 0.5p {stop:.5e} 0 10p
"""
    return circuit + lane.transient_control(circuit, corner, EYE_PROBES, table)


def run_front_end_eye(corner, boost, delay_s):
    """Transistor front-end eye deck at the corner; returns bits, start, table, stress and CPU."""
    pad_added, pad_total = lane.size_pad(corner)
    levels = bias_levels(corner)
    count = eye_length(delay_s)
    bits = prbs(7, count)
    start = UI
    stop = start + count * UI
    table_name = "front_end_eye.tsv"
    deck = os.path.join(corner.folder, "front_end_eye.sp")
    text = front_end_eye_deck(corner, boost, bits, start, stop, table_name, levels, pad_added)
    log(f"running the front-end eye deck at {corner.name}: PRBS7, {count} UI, boost {boost}, "
        f"pad {pad_total * 1e15:.1f} fF")
    output, cpu = spice.run_with_nodesets(deck, text, corner.folder, expect=[table_name],
                                          early_stop=lane.EARLY_STOP, log=log)
    table = spice.read_table(os.path.join(corner.folder, table_name), ["time"] + list(EYE_PROBES))
    peaks = lane.worst_peaks({"vce_peak_v": 0.0, "lv_peak_v": 0.0}, spice.figures(output))
    return {"bits": bits, "start": start, "table": table, "peaks": peaks, "cpu_s": cpu,
            "pad_ff": pad_total * 1e15}


def judged_bits(time_s, bits, first_bit, delays):
    """Bits that eye_opening keeps: every sample of theirs lies inside the waveform."""
    launch = first_bit + np.arange(len(bits)) * UI
    return int(np.count_nonzero((launch + delays[0] >= time_s[0]) & (launch + delays[-1] <= time_s[-1])))


def lane_eye(time_s, voltage, bits, first_bit, settle):
    """Eye as the lane bench reads it: best lag over a UI grid, then the opening +-1 UI around it.

    Returns height (V), width (UI), delay (s) and the count of judged bits.
    """
    time_s = np.asarray(time_s, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time_s.shape != voltage.shape or time_s.ndim != 1:
        raise measure.MeasurementError("time and voltage must be equal one-dimensional arrays")
    window = time_s >= settle
    if window.sum() < 2:
        raise measure.MeasurementError(f"the waveform ends before the settling time {settle:.4g} s")
    lag = measure.best_lag(time_s[window], voltage[window], bits, first_bit, UI,
                           np.arange(0, 64) * UI + UI / 2)
    delays = np.arange(lag - UI, lag + UI, 0.25e-12)
    height, width, delay = measure.eye_opening(time_s[window], voltage[window], bits, first_bit, UI, delays)
    return height, width, delay, judged_bits(time_s[window], bits, first_bit, delays)


# Corner figures

SAMPLER_FIGURES = ("instant_ps", "aperture_ps", "sensitivity_mv")
PIN_FIGURES = ("c_comp_f", "vcm_v", "r_term_ohm", "gnd_clamp", "power_clamp", "vcc_v")
CTLE_FIGURES = ("boost", "gain", "zero_hz", "pole_hz", "peak_hz", "quality", "delay_s")
IBIS_CORNERS = {"tt": "typ", "ss": "min", "ff": "max"}

# Each boost code's fit must stay this close to its run from FIT_LOW to FIT_TOP.
FIT_LOW = 10e6
FIT_TOP = 40e9
FIT_LIMIT_DB = 1.0


class ModelsError(ValueError):
    pass


def fit_misfit(front_end, fits):
    """Largest gap in dB between the fits and the runs they were made from, FIT_LOW to FIT_TOP."""
    from model.link import front_end_form

    keep = (front_end.frequency >= FIT_LOW) & (front_end.frequency <= FIT_TOP)
    worst = 0.0
    for fit, sampler, pads in zip(fits, front_end.sampler, front_end.pads):
        response = (np.asarray(sampler) / np.asarray(pads))[keep]
        shape = {name: fit[name] for name in CTLE_FIGURES if name != "boost"}
        fitted = front_end_form(front_end.frequency[keep], **shape)
        worst = max(worst, float(np.max(np.abs(20 * np.log10(np.abs(fitted) / np.abs(response))))))
    return worst


def corner_figures(corner_name, pin, fits, sampler, latency_cycles):
    """The corner's dict that the IBIS and AMI writers read."""
    figures = {
        "corner": corner_name,
        "pin": {name: pin[name] for name in PIN_FIGURES},
        "ctle": fits,
        "sampler": {name: float(sampler[name]) for name in SAMPLER_FIGURES},
        "latency_cycles": int(latency_cycles),
    }
    check_corner_figures(figures)
    return figures


def check_corner_figures(figures):
    """Raise ModelsError on a corner dict that lacks a field or holds no number where one belongs."""
    if not isinstance(figures, dict):
        raise ModelsError("the corner figures are no dictionary")
    for name in ("corner", "pin", "ctle", "sampler", "latency_cycles"):
        if name not in figures:
            raise ModelsError(f"the corner figures lack {name}")
    if figures["corner"] not in IBIS_CORNERS:
        raise ModelsError(f"corner {figures['corner']!r} is none of {', '.join(IBIS_CORNERS)}")
    for name in PIN_FIGURES:
        if name not in figures["pin"]:
            raise ModelsError(f"the pin figures lack {name}")
    for name in ("gnd_clamp", "power_clamp"):
        table = np.asarray(figures["pin"][name], dtype=float)
        if table.ndim != 2 or table.shape[1] != 2 or len(table) < 2 or not np.all(np.isfinite(table)):
            raise ModelsError(f"the pin's {name} is no table of voltage and current rows")
    for name in ("c_comp_f", "vcm_v", "r_term_ohm", "vcc_v"):
        value = figures["pin"][name]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ModelsError(f"the pin's {name} is {value!r}, not a positive number")
    if len(figures["ctle"]) != 8:
        raise ModelsError(f"the CTLE needs 8 fits, one a boost code, not {len(figures['ctle'])}")
    for boost, fit in enumerate(figures["ctle"]):
        for name in CTLE_FIGURES:
            if name not in fit:
                raise ModelsError(f"the CTLE fit at boost {boost} lacks {name}")
            if not math.isfinite(fit[name]):
                raise ModelsError(f"the CTLE fit at boost {boost} gives {name} = {fit[name]}")
        if fit["boost"] != boost:
            raise ModelsError(f"CTLE fit {boost} is for boost {fit['boost']}")
    for name in SAMPLER_FIGURES:
        if name not in figures["sampler"]:
            raise ModelsError(f"the sampler figures lack {name}")
    if figures["latency_cycles"] < 1:
        raise ModelsError(f"a latency of {figures['latency_cycles']} cycles is no latency")


def read_models(path):
    """Corner figures from a models.json file, checked."""
    try:
        with open(path) as handle:
            figures = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise ModelsError(f"no corner figures can be read from {path}: {error}") from None
    check_corner_figures(figures)
    return figures


# Channel to the receiver's pad

SAMPLES_PER_UI = 32
IMPULSE_POINTS = 1 << 14
IMPULSE_UI = 128
SOURCE_SWING = 0.8


def sample_interval():
    return UI / SAMPLES_PER_UI


def corner_value(value, index, name):
    """One column of an IBIS typ/min/max entry; the typical one where the others are NA."""
    if value is None:
        raise ModelsError(f"the IBIS model has no {name}")
    if isinstance(value, (list, tuple)):
        value = value[index] if index < len(value) and value[index] is not None else value[0]
    if value is None or not math.isfinite(float(value)):
        raise ModelsError(f"the IBIS model's {name} is no number")
    return float(value)


def receiver_pin(ibis_model, corner_name, c_comp_near=None):
    """C_comp (F), bias (V) and input resistance (ohm) of one receiver pin at the corner, from the parsed IBIS model.

    The IBIS file holds the smaller of the ss and ff C_comp in its min column and the larger
    in its max column, so at ss and ff C_comp is read from the one of the two nearer to
    c_comp_near where that is given.
    """
    column = IBIS_CORNERS[corner_name]
    index = ("typ", "min", "max").index(column)
    c_comp = corner_value(ibis_model.c_comp, index, "C_comp")
    if c_comp_near is not None and corner_name != "tt":
        extremes = [corner_value(ibis_model.c_comp, side, "C_comp") for side in (1, 2)]
        c_comp = min(extremes, key=lambda value: abs(value - c_comp_near))

    # input resistance from the clamp curves where they draw no current
    iv_data = ibis_model._iv_data
    if iv_data is None or "gnd_clamp" not in iv_data.curves or "power_clamp" not in iv_data.curves:
        raise ModelsError("the IBIS model has no usable clamp curves")
    # IBIS currents flow into the pin in both tables, and [POWER Clamp] voltages count down from its rail.
    ground = iv_data.curves["gnd_clamp"]
    power = iv_data.curves["power_clamp"]
    rail = iv_data.refs.given.get("power_clamp", corner_value(ibis_model.vrange, index, "[Voltage Range]"))
    tables = [(ground.v + iv_data.reference("gnd_clamp"), ground.current(column)),
              ((rail - power.v)[::-1], power.current(column)[::-1])]
    bias, resistance = pin_bias(tables)
    return c_comp, bias, resistance


BIAS_STEP = 0.05


def pin_bias(tables):
    """Voltage at which the pin's clamp tables (ground-referenced V, A) draw no current in sum,
    and the small-signal resistance there, from +-BIAS_STEP around it."""
    low = max(float(np.min(voltage)) for voltage, _ in tables)
    high = min(float(np.max(voltage)) for voltage, _ in tables)
    if not high - low > 2 * BIAS_STEP:
        raise ModelsError("the clamp tables share no voltage span")
    for voltage, current in tables:
        if len(voltage) < 2 or np.any(np.diff(voltage) < 0) or not np.all(np.isfinite(current)):
            raise ModelsError("a clamp table's voltages go back or its currents are no numbers")
    grid = np.linspace(low, high, 4001)
    total = sum(np.interp(grid, voltage, current) for voltage, current in tables)
    negative = total < 0
    crossings = np.nonzero(negative[:-1] != negative[1:])[0]
    if len(crossings) != 1:
        raise ModelsError(f"the clamp tables draw no current at {len(crossings)} voltages, not at one")
    index = crossings[0]
    bias = grid[index] - total[index] * (grid[index + 1] - grid[index]) / (total[index + 1] - total[index])

    def current_at(voltage_v):
        return sum(np.interp(voltage_v, voltage, current) for voltage, current in tables)

    slope = (current_at(bias + BIAS_STEP) - current_at(bias - BIAS_STEP)) / (2 * BIAS_STEP)
    if not slope > 0:
        raise ModelsError(f"the clamp tables give no positive conductance at {bias:.3f} V")
    return float(bias), float(1.0 / slope)


def channel_with_pins(frequency, c_comp, r_input):
    """Differential V(receiver pad) / V(transmitter, open circuit) of the bench link.

    The transmitter is 50 ohm a side with its pad, the channel is the scikit-rf network
    behind channel/channel.sp, and each receiver pin is r_input and c_comp to its bias.
    """
    import skrf
    from channel.make_channel import channel_network
    from model.link import PAD_CAPACITANCE

    # DC is taken at 1 kHz, the channel's lowest frequency
    frequency = np.asarray(frequency, dtype=float)
    network = channel_network(np.maximum(frequency, 1e3))
    network.se2gmm(p=2)
    abcd = skrf.network.s2a(network.s[:, :2, :2], network.z0[:, :2])
    omega = 2j * np.pi * frequency

    # Thevenin source of the transmitter and its pad, and the two receiver pins, differential
    source = 2 * 50.0 / (1 + omega * 50.0 * PAD_CAPACITANCE)
    launch = 1.0 / (1 + omega * 50.0 * PAD_CAPACITANCE)
    load = 2 * r_input / (1 + omega * r_input * c_comp)
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    return launch * load / (a * load + b + source * (c * load + d))


def channel_impulse(c_comp, r_input):
    """Impulse response at the receiver pad, one sample a sample interval, as AMI_Init takes it."""
    step = sample_interval()
    frequency = np.fft.rfftfreq(IMPULSE_POINTS, step)
    response = channel_with_pins(frequency, c_comp, r_input)
    impulse = np.fft.irfft(response, n=IMPULSE_POINTS)
    return impulse[: IMPULSE_UI * SAMPLES_PER_UI]


def transmitter_wave(bits, first_bit, count):
    """Open-circuit differential PRBS source, 20 ps linear edges centred on the bit boundaries."""
    step = sample_interval()
    time_s = np.arange(count) * step
    edges = [0.0]
    levels = [0.0]
    previous = 0.0
    for index, bit in enumerate(bits):
        level = SOURCE_SWING if bit else -SOURCE_SWING
        edge = first_bit + index * UI
        if level != previous:
            edges += [edge - lane.EDGE / 2, edge + lane.EDGE / 2]
            levels += [previous, level]
        previous = level
    return time_s, np.interp(time_s, edges, levels)


def channel_wave(impulse, bits, first_bit):
    """The transmitter's PRBS waveform at the receiver pad, from the impulse response."""
    from scipy.signal import fftconvolve

    count = int(round((first_bit + len(bits) * UI) / sample_interval()))
    time_s, source = transmitter_wave(bits, first_bit, count)
    return time_s, fftconvolve(source, impulse)[:count]


# AMI model in pyibis-ami

AMI_PERIODS = 3


class AmiError(RuntimeError):
    pass


def load_models(folder):
    """The IBIS file in folder parsed by pyibis-ami, its receiver model and the AMI and library paths."""
    from pyibisami.ibis.file import IBISModel

    path = os.path.join(folder, IBIS_NAME)
    try:
        ibis = IBISModel(path, model_types=["Input"])
    except (OSError, ValueError, LookupError) as error:
        raise AmiError(f"pyibis-ami cannot read {path}: {error}") from None
    model = ibis.model
    library = ibis.dll_path
    parameters = ibis.ami_path
    for kind, file_path in (("executable", library), ("AMI parameter file", parameters)):
        if file_path is None or not file_path.is_file():
            raise AmiError(f"the {kind} that {IBIS_NAME} names ({file_path}) is not in {folder}")
    return ibis, model, str(library), str(parameters)


def configure(parameters_path, corner_name, boost):
    """The AMI file parsed by pyibis-ami at the IBIS corner, with the boost set."""
    from pyibisami.ami.configurator import AMIParamConfigurator

    with open(parameters_path) as handle:
        text = handle.read()
    try:
        configurator = AMIParamConfigurator(text)
    except (RuntimeError, ValueError) as error:
        raise AmiError(f"pyibis-ami cannot read {parameters_path}: {error}") from None
    configurator.sim_corner = IBIS_CORNERS[corner_name]
    configurator.set_param_val(["Model_Specific", "boost"], boost)
    return configurator


def run_getwave(library_path, configurator, impulse, wave):
    """AMI_Init on the impulse response, then AMI_GetWave on the waveform; returns GetWave's output."""
    from pyibisami.ami.model import AMIModel

    try:
        model = AMIModel(library_path)
    except OSError as error:
        raise AmiError(f"the AMI library {library_path} does not load: {error}") from None
    initializer = configurator.get_init(UI, sample_interval(), impulse,
                                        ami_params=configurator.input_ami_params)
    model.initialize(initializer)
    message = model.msg.decode(errors="replace") if isinstance(model.msg, bytes) else str(model.msg or "")
    if message:
        log(f"AMI_Init: {message}")

    # pyibis-ami ignores the return codes, so a failed call shows as a null handle or in the
    # output parameters, and GetWave would otherwise hand the input back unchanged.
    if ctypes.cast(model._ami_mem_handle, ctypes.c_void_p).value is None:
        raise AmiError(f"AMI_Init failed: {message or 'no message'}")
    output, clocks, parameters_out = model.getWave(np.asarray(wave, dtype=float))
    failed = [text for text in parameters_out if "failed" in str(text)]
    if failed:
        raise AmiError(f"AMI_GetWave failed: {failed[0]}")
    if len(output) != len(wave) or not np.all(np.isfinite(output)):
        raise AmiError("AMI_GetWave returned a waveform of another length or with values that are no numbers")
    return output, clocks


def ami_eye(corner_name, boost, ibis_folder, c_comp_near=None):
    """Eye of the AMI model's GetWave output on the channel's PRBS7 waveform at the receiver pad."""
    ibis, model, library, parameters = load_models(ibis_folder)
    c_comp, bias, r_input = receiver_pin(model, corner_name, c_comp_near)
    log(f"receiver pin from {IBIS_NAME} at {IBIS_CORNERS[corner_name]}: C_comp {c_comp * 1e15:.1f} fF, "
        f"{r_input:.2f} ohm at its bias of {bias:.3f} V")
    impulse = channel_impulse(c_comp, r_input)
    bits = prbs(7, AMI_PERIODS * 127)
    first_bit = UI
    time_s, wave = channel_wave(impulse, bits, first_bit)
    configurator = configure(parameters, corner_name, boost)
    output, _ = run_getwave(library, configurator, impulse, wave)
    height, width, delay, count = lane_eye(time_s, output, bits, first_bit, 127 * UI)
    log(f"AMI eye over {count} bits at boost {boost}: {height * 1e3:.1f} mV, {width:.3f} UI at {delay * 1e12:.1f} ps")
    return height, width, delay


# Bench

def front_end_pin_and_latency(corner):
    """The front-end ac, the receiver pin's runs and the demux latency deck, in one process."""
    from ibis.pin import pin_figures
    from model import blocks
    from model.link import latency_run

    return blocks.front_end_ac(corner), pin_figures(corner), latency_run(corner)


def check_committed(figures, ibis_path=None, ami_path=None):
    """Differences of the committed IBIS and AMI files from the corner's figures, as lines."""
    from ami import write_ami
    from ibis import write_ibis

    ibis_path = ibis_path or write_ibis.IBIS_FILE
    ami_path = ami_path or write_ami.AMI_FILE
    problems = []
    try:
        write_ibis.check(figures, figures["corner"], ibis_path)
    except ValueError as error:
        problems.append(f"{os.path.relpath(ibis_path, ROOT)}: {error}")
    try:
        problems += [f"{os.path.relpath(ami_path, ROOT)}: {line}" for line in write_ami.compare(figures, ami_path)]
    except ValueError as error:
        problems.append(f"{os.path.relpath(ami_path, ROOT)}: {error}")
    return problems


def build_models(folder):
    """The AMI library built from source into folder, beside copies of the committed IBIS and AMI files."""
    import shutil

    os.makedirs(folder, exist_ok=True)
    result = subprocess.run(["make", "-C", os.path.join(ROOT, "ami"), f"BUILD={folder}"],
                            capture_output=True, text=True)
    with open(os.path.join(folder, "make.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise AmiError(f"make -C ami failed with status {result.returncode}; see {folder}/make.log")
    shutil.copy(os.path.join(ROOT, "ibis", IBIS_NAME), folder)
    shutil.copy(os.path.join(ROOT, "ami", AMI_NAME), folder)


def transistor_eye(eye, delay_s):
    """Eye of the front-end deck at the sampler inputs after its settling time."""
    table = eye["table"]
    settle = eye["start"] + delay_s + HISTORY_UI * UI
    height, width, delay, count = lane_eye(table["time"], table["samp"], eye["bits"], eye["start"], settle)
    log(f"transistor eye over {count} bits after {settle * 1e9:.2f} ns: {height * 1e3:.1f} mV, "
        f"{width:.3f} UI at {delay * 1e12:.1f} ps")
    if count < JUDGED_BITS:
        raise measure.MeasurementError(f"only {count} bits judged, fewer than {JUDGED_BITS}")
    return height, width, count


def hand_eye(corner, boost):
    """The front-end eye deck alone at a given boost, with the delay taken as DEFAULT_DELAY."""
    log(f"hand run of the front-end eye deck at boost {boost}; no model, pin or AMI run")
    eye = run_front_end_eye(corner, boost, DEFAULT_DELAY)
    height, width, count = transistor_eye(eye, DEFAULT_DELAY)
    lane.figure("eye_height_mv", height * 1e3)
    lane.figure("eye_width_ui", width)
    lane.figure("eye_bits", count)
    lane.figure("deck_cpu_s", eye["cpu_s"])
    lane.figure("vce_peak_v", eye["peaks"]["vce_peak_v"])
    lane.figure("lv_peak_v", eye["peaks"]["lv_peak_v"])
    lane.figure("cpu_s", lane.bench_cpu_seconds())
    return 0


def main():
    parser = argparse.ArgumentParser(description="Sawrex IBIS-AMI bench")
    parser.add_argument("--boost", type=int, help="run the front-end eye deck alone at this boost, by hand")
    add_corner_arguments(parser)
    arguments = parser.parse_args()
    corner = Corner(arguments)
    if arguments.boost is not None:
        return hand_eye(corner, arguments.boost)
    if corner.name not in IBIS_CORNERS:
        raise SystemExit(f"the IBIS file holds tt, ss and ff only, not {corner.name}")
    from model import blocks
    from model.link import at_corner

    # sampler block bench beside the front-end ac, the pin runs and the latency deck
    log(f"block runs, pin runs and the latency deck at {corner.name}")
    sampler, (front_end, pin, latency) = spice.side_by_side((blocks.sampler_figures, corner),
                                                            (front_end_pin_and_latency, corner))
    link = at_corner(corner, (sampler, front_end))
    log(f"model at {corner.name}: boost {link.boost}, noise-free eye {link.eye_height_v * 1e3:.1f} mV, "
        f"{link.eye_width_ui:.3f} UI, delay {link.eye_delay_s * 1e9:.3f} ns, eye centre at code {link.centre_code()}")

    # corner figures for the writers
    from ami.write_ami import ctle_fits

    fits = ctle_fits(front_end, top=FIT_TOP)
    misfit = fit_misfit(front_end, fits)
    log(f"CTLE fits from the pads to the sampler inputs, worst {misfit:.2f} dB off the run "
        f"from {FIT_LOW / 1e6:.0f} MHz to {FIT_TOP / 1e9:.0f} GHz")
    if misfit > FIT_LIMIT_DB:
        raise ModelsError(f"a CTLE fit is {misfit:.2f} dB off its run, over the {FIT_LIMIT_DB} dB allowed")
    log(f"latency deck: {latency['latency_s'] * 1e9:.3f} ns from a frame's oldest sample to CLK250, "
        f"{latency['cycles']} CLK250 cycles, in {latency['cpu_s']:.1f} CPU s")
    figures = corner_figures(corner.name, pin, fits, sampler, latency["cycles"])
    with open(os.path.join(corner.folder, MODELS_NAME), "w") as handle:
        json.dump(figures, handle, indent=1)
    log(f"wrote {MODELS_NAME}")

    # committed files against this corner
    problems = check_committed(figures)
    for line in problems:
        log(f"stale: {line}")
    if problems:
        log("the committed IBIS or AMI file does not match this corner's runs; run `make models`")
        return 1

    # transistor eye deck beside the AMI model
    models_folder = os.path.join(corner.folder, "models")
    build_models(models_folder)
    eye, (ami_height, ami_width, _) = spice.side_by_side(
        (run_front_end_eye, corner, link.boost, link.eye_delay_s),
        (ami_eye, corner.name, link.boost, models_folder, pin["c_comp_f"]))
    height, width, count = transistor_eye(eye, link.eye_delay_s)

    # figures
    lane.figure("boost", link.boost)
    lane.figure("ami_height_mv", ami_height * 1e3)
    lane.figure("ami_width_ui", ami_width)
    lane.figure("eye_height_mv", height * 1e3)
    lane.figure("eye_width_ui", width)
    lane.figure("eye_bits", count)
    lane.figure("height_err_pct", lane.relative_error(ami_height, height))
    lane.figure("width_err_pct", lane.relative_error(ami_width, width))
    lane.figure("latency_cycles", latency["cycles"])
    lane.figure("deck_cpu_s", eye["cpu_s"])
    lane.figure("vce_peak_v", eye["peaks"]["vce_peak_v"])
    lane.figure("lv_peak_v", eye["peaks"]["lv_peak_v"])
    lane.figure("cpu_s", lane.bench_cpu_seconds())
    lane.figure("wall_s", time.monotonic() - STARTED)
    return 0

if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError, ModelsError, AmiError, RuntimeError,
            ValueError, OSError) as error:
        print(f"ami: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
