#!/usr/bin/env python3
# Lane bench
import argparse
import os
import resource
import sys
import time
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from benches import measure, spice, stress  # noqa: E402
from benches.corner import Corner, add_corner_arguments, bias_levels, includes, nodesets, pwl  # noqa: E402
from benches.prbs import prbs  # noqa: E402
from model import codes  # noqa: E402

UI = codes.UNIT_INTERVAL
CLOCK_PERIOD = codes.CLOCK_PERIOD
CODE_STEP = codes.CODE_STEP
BIT_RATE = 1 / UI
LANE_UI = 224
SETTLE_BITS = 32
LATENCY = 4 * CLOCK_PERIOD
CLOCK_START = 2.0e-9
EDGE = 20e-12
TX_SWING = 0.8
TX_COMMON = 1.0
CLOCK_SWING = 0.3
PATTERNS = {"prbs7": 7, "prbs31": 31}
LIMITS = os.path.join(ROOT, "signoff", "sawrex.limits.toml")
STARTED = time.monotonic()

# Bench transmitter pad: the added capacitor is sized at the corner so that the pad,
# with its reverse-biased ESD diodes, measures this much at its bias.
PAD_TARGET = 200e-15
PAD_RESOLUTION = 0.1e-15
PAD_FREQUENCY = 8e9

# ngspice's default is 7
TRUNCATION_TOLERANCE = 14

# Sampler outputs are read this long after their clock, inside the 250 ps they hold.
SAMPLE_READ = 150e-12

# CLK250 cycles at the end of the training whose rotator codes are logged
TRAINING_TAIL = 256


def log(message):
    print(f"lane: {message}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def clock_shift(code):
    """Delay of all eight sampling phases at rotator code c, the model's conversion."""
    return codes.code_delay(code)


def first_crossing(code):
    """Time of pair 0's first rising crossing at the clock source, after CLOCK_START.

    The clocks stand still until then, while the first bits cross the channel, so the
    simulator can take long steps. At code 0 the crossings fall half a clock period after
    a whole number of periods, which is the model's codes.FIRST_CROSSING_AFTER_LAUNCH
    for a transmitter that starts bit 0 at one UI.
    """
    phase = (CLOCK_PERIOD / 2 + clock_shift(code)) % CLOCK_PERIOD
    return phase + np.ceil((CLOCK_START + EDGE - phase) / CLOCK_PERIOD) * CLOCK_PERIOD


def transmitter_waveforms(bits, start):
    """Single-ended open-circuit source voltages of the PRBS transmitter."""
    times = [0.0]
    levels = [0.0]
    previous = 0.0
    for index, bit in enumerate(bits):
        level = 1.0 if bit else -1.0
        edge = start + index * UI
        if level != previous:
            times += [edge - EDGE / 2, edge + EDGE / 2]
            levels += [previous, level]
        previous = level
    times.append(start + len(bits) * UI + UI)
    levels.append(previous)
    # 800 mVppd into 100 ohm from 50 ohm a side needs twice that open circuit
    half = TX_SWING / 2
    positive = [TX_COMMON + half * level for level in levels]
    negative = [TX_COMMON - half * level for level in levels]
    return times, positive, negative


def clock_sources(code, corner):
    """Four 4 GHz pairs, pair k lagging pair 0 by k x 31.25 ps plus the rotator delay."""
    lines = []
    high = corner.vcc
    low = corner.vcc - CLOCK_SWING
    width = CLOCK_PERIOD / 2 - EDGE
    for pair in range(4):
        crossing = first_crossing(code) + pair * UI / 2
        delay = crossing - EDGE / 2
        lines.append(
            f"Vck{pair}p cs{pair}p 0 PULSE({low:.4f} {high:.4f} {delay:.5e} {EDGE:.1e} {EDGE:.1e} {width:.5e} {CLOCK_PERIOD:.5e})"
        )
        lines.append(
            f"Vck{pair}n cs{pair}n 0 PULSE({high:.4f} {low:.4f} {delay:.5e} {EDGE:.1e} {EDGE:.1e} {width:.5e} {CLOCK_PERIOD:.5e})"
        )
        lines.append(f"Rck{pair}p cs{pair}p ck{pair}p 50")
        lines.append(f"Rck{pair}n cs{pair}n ck{pair}n 50")
    return "\n".join(lines)


def static_bits(name, value, width, vdd):
    return [f"V{name}{bit} {name}{bit} 0 {vdd if (value >> bit) & 1 else 0}" for bit in range(width)]


def trim_sources(trims, vdd):
    """Static 5-bit two's-complement trim codes of the four data samplers."""
    if len(trims) != 4:
        raise ValueError(f"four trim codes are needed, not {len(trims)}")
    lines = []
    for sampler, code in enumerate(trims):
        codes.trim_voltage(code)
        lines += static_bits(f"t{sampler}", int(code) & 31, 5, vdd)
    return lines


def pad_deck(corner, added):
    """ac of one bench transmitter pad at its bias, driven through its 50 ohm source."""
    return f"""* Sawrex bench transmitter pad, corner {corner.name}
{includes(corner)}

Vtxs vtx 0 {corner.vcc}
Vsrc src 0 dc {TX_COMMON} ac 1
Rsrc src pad 50
Xesdu vtx pad 0 diodevdd_2kv
Xesdd vtx pad 0 diodevss_2kv
{f'Xadd pad 0 cparasitic c={added:.4g}' if added > 0 else ''}

.control
ac lin 1 {PAD_FREQUENCY:.4g} {PAD_FREQUENCY:.4g}
let admittance = (v(src) - v(pad)) / (50 * v(pad))
let pad_c = imag(admittance) / (2 * pi * frequency)
let pad_ff = real(pad_c) * 1e15
echo "pad_ff = $&pad_ff"
.endc
.end
"""


def pad_capacitance(corner, added, name):
    deck = os.path.join(corner.folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(pad_deck(corner, added))
    found = spice.figures(spice.run(deck, corner.folder))
    if "pad_ff" not in found:
        raise spice.SimulationError(f"the pad run {name} printed no pad_ff")
    return found["pad_ff"] * 1e-15


def size_pad(corner):
    """Added capacitance that brings the pad to PAD_TARGET at its bias, and the pad it gives.

    The kit scales cparasitic with its capacitor corner, so the added value is found from
    one trial at the corner and then checked.
    """
    bare = pad_capacitance(corner, 0.0, "pad_bare")
    if bare >= PAD_TARGET:
        raise spice.SimulationError(f"the ESD diodes alone give {bare * 1e15:.1f} fF, over the pad's {PAD_TARGET * 1e15:.0f} fF")
    trial = PAD_TARGET - bare
    scale = (pad_capacitance(corner, trial, "pad_trial") - bare) / trial
    if not 0.5 < scale < 2:
        raise spice.SimulationError(f"the added capacitor gives {scale:.3f} times its value at {corner.name}")
    added = np.ceil((PAD_TARGET - bare) / scale / PAD_RESOLUTION) * PAD_RESOLUTION
    total = pad_capacitance(corner, added, "pad")
    log(f"pad at {TX_COMMON:.1f} V: ESD diodes {bare * 1e15:.1f} fF, cparasitic c = {added * 1e15:.1f} fF "
        f"added ({scale:.3f} times that at {corner.name}), {total * 1e15:.1f} fF in all at "
        f"{PAD_FREQUENCY / 1e9:.0f} GHz")
    if not PAD_TARGET * (1 - 1e-3) <= total <= PAD_TARGET + 1e-15:
        raise spice.SimulationError(f"the sized pad measures {total * 1e15:.2f} fF, not {PAD_TARGET * 1e15:.0f} fF")
    return added, total


PROBES = {
    "pad": "v(rxp) - v(rxn)",
    "samp": "v(xdut.sp) - v(xdut.sn)",
    "div": "v(xdut.hp) - v(xdut.hn)",
    "icc": "-i(vcc)",
    "idd": "-i(vdd)",
}
for _k in range(4):
    PROBES[f"d{_k}"] = f"v(xdut.d{_k}p) - v(xdut.d{_k}n)"
    PROBES[f"e{_k}"] = f"v(xdut.e{_k}p) - v(xdut.e{_k}n)"
for _k in range(5):
    for _j in range(2):
        PROBES[f"y{_k}{_j}"] = f"v(xdut.y{_k}{_j}p) - v(xdut.y{_k}{_j}n)"


def transmitter_lines(bits, start, pad_added):
    """Bench transmitter with its pads, the board's coupling capacitors and the channel to rxp and rxn."""
    times, positive, negative = transmitter_waveforms(bits, start)
    return f"""* transmitter: zero differential at the operating point, pattern from one UI on
Vtxp txsp 0 {pwl(times, positive)}
Vtxn txsn 0 {pwl(times, negative)}
Rtxp txsp txp 50
Rtxn txsn txn 50
Xtxep vtx txp 0 diodevdd_2kv
Xtxsp vtx txp 0 diodevss_2kv
Xtxen vtx txn 0 diodevdd_2kv
Xtxsn vtx txn 0 diodevss_2kv
Xtxcp txp 0 cparasitic c={pad_added:.4g}
Xtxcn txn 0 cparasitic c={pad_added:.4g}

* board coupling at the transmitter, then the channel
* With the capacitors between the channel and the pads, the transient stalls in its first
* picoseconds, so they sit at the transmitter end of the line.
Cacp txp chp 100n
Cacn txn chn 100n
Xchannel chp chn rxp rxn channel"""


def supplies_and_reference(corner):
    """Supplies and the chip's 100 uA reference, mirrored from VCC."""
    return f"""* supplies
Vcc vcc 0 {corner.vcc}
Vdd vdd 0 {corner.vdd}
Vtxs vtx 0 {corner.vcc}

* chip reference, 100 uA mirrored from VCC
* An ideal current source into IREF lets gmin stepping drive the node far above VCC, and
* the lane then finds no operating point. The mirror's output stays below VCC.
Iref0 refd 0 100u
XMR refd refd vcc vcc sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=21.36u pd=20.76u
XMO iref refd vcc vcc sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=21.36u pd=20.76u   ; 99.7 uA at 1.71 V, tt"""


def lane_deck(corner, code, boost, trims, bits, start, stop, table, levels, pad_added, pattern):
    trim_nodes = " ".join(f"t{sampler}{bit}" for sampler in range(4) for bit in range(5))
    circuit = f"""* Sawrex lane, {pattern.upper()} at 16 Gb/s, corner {corner.name}
{includes(corner)}
.include {ROOT}/channel/channel.sp

{supplies_and_reference(corner)}

* operating point and solver
* The bias lines and the pads are set from a run of the bias block alone, without which
* the operating point of the whole lane does not converge. Gmin stepping also needs a
* 10 Mohm shunt on every node, which draws about 0.2 uA a node. KLU takes 40% less CPU
* than the default solver for the same figures. The looser vntol and abstol (10 uV,
* 0.1 nA) cut the run time by a tenth.
{spice.SOLVER}
{nodesets(levels, 'xdut.')}
* Twice the default truncation error tolerance took a fifth fewer time points at ss, with
* the eye within 1.5 mV and 0.003 UI (lane-cpu-time.rst).
.option trtol={TRUNCATION_TOLERANCE}

{transmitter_lines(bits, start, pad_added)}

* clocks
{clock_sources(code, corner)}

* controls
Vmute mute 0 0
{chr(10).join(static_bits('b', boost, 3, corner.vdd))}
{chr(10).join(trim_sources(trims, corner.vdd))}

* receiver and its CMOS loads
Xdut rxp rxn ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n iref mute b0 b1 b2
+ {trim_nodes}
+ o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 ckc vcc vdd 0 rx_cml
* The first stages of the 1:8 demuxes draw from their own supply, because the energy
* figure takes the whole 1:8 demuxes from the demux run. They are clocked from ckc, not
* through the divider and the demux clock buffers as in rx_slice, because with the divider
* in the deck the tt operating point was not found (lane-load-stress.rst).
Vddl vddl 0 {corner.vdd}
{chr(10).join(f'Xload{k} o{k} ckc q{k} vddl 0 cmos_dff' for k in range(10))}

.tran 0.5p {stop:.5e} 0 10p
"""
    return circuit + transient_control(circuit, corner, PROBES, table)


def transient_control(circuit, corner, probes, table):
    """Control block that runs the transient, prints the stress peaks and writes the probes to table."""
    lets = "\n".join(f"let {name} = {expression}" for name, expression in probes.items())
    names = " ".join(probes)

    # probe the cells as this run's netlist holds them, extracted or not
    return f""".control
let vce_peak_v = 0
let lv_peak_v = 0
run
{chr(10).join(stress.control_lines(circuit, netlist=corner.netlist))}
echo "vce_peak_v = $&vce_peak_v"
echo "lv_peak_v = $&lv_peak_v"
{lets}
linearize {names}
set wr_singlescale
set wr_vecnames
wrdata {table} {names}
.endc
.end
"""


def run_lane(corner, code, boost, trims, pattern, pad_added):
    levels = bias_levels(corner)
    log(f"bias block alone: vbh {levels['vbh']:.3f} V, vgn {levels['vgn']:.3f} V, "
        f"vcm {levels['vcm']:.3f} V")
    bits = prbs(PATTERNS[pattern], LANE_UI)
    start = UI
    stop = start + LANE_UI * UI
    table_name = "lane.tsv"
    deck = os.path.join(corner.folder, "lane.sp")
    text = lane_deck(corner, code, boost, trims, bits, start, stop, table_name, levels, pad_added, pattern)
    log(f"running the lane deck at {corner.name}: {pattern.upper()}, {LANE_UI} UI, rotator code {code}, "
        f"boost {boost}, trims {' '.join(str(t) for t in trims)}")

    # On the extracted bank front KLU found no operating point at ss and ff, and on the merged
    # extraction it found one from which the transient stopped 40 ps in. Both take their
    # operating point from a run of its own as nodesets and stay under KLU, because the
    # whole transient under the default solver took twice the CPU time.
    output, cpu = spice.run_with_nodesets(deck, text, corner.folder, expect=[table_name],
                                          early_stop=EARLY_STOP, log=log)
    table = spice.read_table(os.path.join(corner.folder, table_name), ["time"] + list(PROBES))
    return bits, start, table, output, cpu


# A run that stops this early has started from a poor operating point.
EARLY_STOP = 250e-12


def sampler_groups(table, code, settle_time):
    """Transistor samples of every group whose clock comes after the settling time.

    Returns the index of the first group (counted from pair 0's first crossing) and, for
    each group, D0..D3 with the next group's D0 and E0..E3.
    """
    time = table["time"]
    first = first_crossing(code)
    index = int(np.ceil(max(0.0, settle_time - first) / CLOCK_PERIOD))
    groups = {}
    while True:
        begin = first + index * CLOCK_PERIOD
        if begin + CLOCK_PERIOD + SAMPLE_READ > time[-1]:
            break
        data = [int(np.interp(begin + k * UI + SAMPLE_READ, time, table[f"d{k}"]) > 0) for k in range(4)]
        data.append(int(np.interp(begin + CLOCK_PERIOD + SAMPLE_READ, time, table["d0"]) > 0))
        edges = [int(np.interp(begin + k * UI + UI / 2 + SAMPLE_READ, time, table[f"e{k}"]) > 0)
                 for k in range(4)]
        groups[index] = (data, edges)
        index += 1
    return groups


def demux_words(table, code, settle_time):
    """Words at the CML 1:2 outputs, read midway between rising ÷2 edges after settling.

    The ÷2 edge that follows pair 0's crossing for group h closes a word that holds the
    data of groups h-2 and h-1 and the calls of groups h-3 and h-2, because the calls leave
    the comparators one group slot after their data. Returns the data bits in time order
    and the calls by group.
    """
    time = table["time"]
    first = first_crossing(code)
    edges = measure.rising_crossings(time, table["div"], after=settle_time)
    bits = []
    calls = {}
    for edge in edges:
        when = edge + CLOCK_PERIOD
        if when >= time[-1]:
            break
        group = int(np.floor((edge - first) / CLOCK_PERIOD))
        earlier = [int(np.interp(when, time, table[f"y{k}0"]) > 0) for k in range(4)]
        later = [int(np.interp(when, time, table[f"y{k}1"]) > 0) for k in range(4)]
        bits += earlier + later
        calls[group - 3] = int(np.interp(when, time, table["y40"]) > 0)
        calls[group - 2] = int(np.interp(when, time, table["y41"]) > 0)
    return np.array(bits, dtype=np.int8), calls


def analyse_lane(corner, bits, start, table, code, settle_time, pattern):
    time = table["time"]

    # bits at the CML 1:2 outputs
    received, calls = demux_words(table, code, settle_time)
    sent = prbs(PATTERNS[pattern], 2 * LANE_UI)
    errors, compared, offset = measure.compare_bits(received, sent, SETTLE_BITS)
    log(f"{len(received)} bits read after {settle_time * 1e9:.2f} ns, alignment "
        f"{'none' if offset is None else offset}, {errors} errors in {compared}")

    # calls after their 1:2 demux against the rule on the transistor samples
    groups = sampler_groups(table, code, settle_time)
    mismatches, checked, ups, downs = measure.calls_against_rule(groups, calls)
    log(f"phase calls after the 1:2 demux: {mismatches} differ from the rule in {checked} groups "
        f"({ups} up, {downs} down by votes)")

    # eye at the sampler inputs
    window = time >= settle_time
    lag = measure.best_lag(time[window], table["samp"][window], bits, start, UI,
                           np.arange(0, 64) * UI + UI / 2)
    delays = np.arange(lag - UI, lag + UI, 0.25e-12)
    height, width, delay = measure.eye_opening(
        time[window], table["samp"][window], bits, start, UI, delays
    )

    results = {
        "errors": errors + mismatches,
        "bits": compared,
        "data_errors": errors,
        "rule_errors": mismatches,
        "groups": checked,
        "eye_height_mv": height * 1e3,
        "eye_width_ui": width,
        "eye_delay_ps": delay * 1e12,
    }

    # pads over one PRBS7 period at the end of the run
    end = time[-1]
    if pattern == "prbs7":
        results["pad_dc_mv"] = abs(measure.mean_over(time, table["pad"], end - 127 * UI, end)) * 1e3
    else:
        log("pad_dc_mv is defined over one PRBS7 period, so it is not measured on PRBS31")

    # supplies over the compared window
    powers = [
        corner.vcc * measure.mean_over(time, table["icc"], settle_time, end),
        corner.vdd * measure.mean_over(time, table["idd"], settle_time, end),
    ]
    results["lane_power_mw"] = sum(powers) * 1e3
    return results


def model_codes(corner, pattern, runs):
    """Boost from the model, rotator code and trims from the RTL's loops closed on the model.

    runs holds the results of the model's block runs (model.link.block_runs).
    """
    from model import link as link_model
    from model import loop

    link = link_model.at_corner(corner, runs)
    log(f"model at {corner.name}: boost {link.boost}, noise-free eye {link.eye_height_v * 1e3:.1f} mV, "
        f"{link.eye_width_ui:.3f} UI, eye centre at code {link.centre_code()}")
    training = loop.train(link, os.path.join(corner.folder, "loop"), pattern=pattern)
    codes_seen = np.asarray(training.trace["code"][-TRAINING_TAIL:])
    log(f"the RTL on the model ended {training.state} {training.status} after "
        f"{training.final['cycles']} cycles: rotator code {training.rotator_code} "
        f"({codes_seen.min()} to {codes_seen.max()} over its last {len(codes_seen)} cycles), "
        f"trims {' '.join(str(t) for t in training.trims)}")
    return link, training


def demux_power(corner):
    """Power of cmos_div8 and of one cmos_demux8 at 2 Gb/s, from their own run."""
    period = 2 * CLOCK_PERIOD
    bits = prbs(7, 36)
    times = [0.0]
    levels = [0.0]
    for index, bit in enumerate(bits):
        edge = 1e-9 + index * period
        level = corner.vdd if bit else 0.0
        times += [edge - EDGE / 2, edge + EDGE / 2]
        levels += [levels[-1], level]
    deck = os.path.join(corner.folder, "demux_power.sp")
    with open(deck, "w") as handle:
        handle.write(f"""* Sawrex CMOS demux power, corner {corner.name}
{includes(corner)}

* supplies, one for each block
Vdiv vdiv 0 {corner.vdd}
Vdm vdm 0 {corner.vdd}

* 2 GHz clock and 2 Gb/s data as a converter drives them
Vck cks 0 PULSE(0 {corner.vdd} {0.5e-9 - EDGE / 2:.4e} {EDGE:.1e} {EDGE:.1e} {period / 2 - EDGE:.4e} {period:.4e})
Rck cks ck 200
Vd ds 0 {pwl(times, levels)}
Rd ds d 200

* divider chain and one 1:8 demux
Xdiv8 ck ckd clk250 vdiv 0 cmos_div8
Xdm d ckd clk250 q0 q1 q2 q3 q4 q5 q6 q7 vdm 0 cmos_demux8

.tran 1p 18n 0 10p
.control
run
meas tran idiv avg i(vdiv) from=2n to=18n
meas tran idm avg i(vdm) from=2n to=18n
let pdiv_mw = -1e3 * {corner.vdd} * idiv
let pdemux_mw = -1e3 * {corner.vdd} * idm
echo "pdiv_mw = $&pdiv_mw"
echo "pdemux_mw = $&pdemux_mw"
.endc
.end
""")
    log(f"running the CMOS divider and one 1:8 demux at {corner.name} for their power")
    found = spice.figures(spice.run(deck, corner.folder))
    missing = [name for name in ("pdiv_mw", "pdemux_mw") if name not in found]
    if missing:
        raise spice.SimulationError(f"the demux power run printed no {', '.join(missing)}")
    return found["pdiv_mw"] * 1e-3, found["pdemux_mw"] * 1e-3


def relative_error(model, transistor):
    """Model against transistors in percent of the transistor figure."""
    if transistor <= 0:
        return 100.0
    return 100.0 * abs(model - transistor) / transistor


def worst_peaks(earlier, deck):
    """Higher of each stress peak of the block runs and of the lane deck."""
    peaks = {}
    for name in ("vce_peak_v", "lv_peak_v"):
        for source, figures in (("block runs", earlier), ("lane deck", deck)):
            if name not in figures:
                raise spice.SimulationError(f"the {source} gave no {name}")
        peaks[name] = max(earlier[name], deck[name])
    return peaks


def bench_cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def corner_names(limits=LIMITS):
    """Corner names of the specification."""
    try:
        with open(limits, "rb") as handle:
            corners = tomllib.load(handle)["corner"]
        names = [entry["name"] for entry in corners]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise SystemExit(f"cannot read the corners from {limits}: {error}") from None
    if not names:
        raise SystemExit(f"{limits} names no corner")
    return names


def check_pattern(pattern):
    if pattern not in PATTERNS:
        raise SystemExit(f"pattern {pattern!r} is none of {', '.join(sorted(PATTERNS))}")


def check_request(corner, pattern, limits=LIMITS):
    """Stop on a corner or pattern the lane cannot run, before anything is written."""
    names = corner_names(limits)
    if corner not in names:
        raise SystemExit(f"there is no corner {corner!r}; the lane runs at {', '.join(names)}")
    check_pattern(pattern)


def parse_trims(text):
    try:
        trims = [int(value) for value in text.split(",")]
    except ValueError:
        raise SystemExit(f"--trims takes four integers separated by commas, not {text!r}") from None
    if len(trims) != 4:
        raise SystemExit(f"--trims takes four codes, not {len(trims)}")
    return trims


def main():
    parser = argparse.ArgumentParser(description="Sawrex lane bench")
    parser.add_argument("mode", choices=["lane", "check"],
                        help="check only tests the corner and pattern, as make does before signoff")
    parser.add_argument("--pattern", choices=sorted(PATTERNS),
                        default=os.environ.get("LANE_PATTERN", "prbs7"),
                        help="transmitted pattern (or LANE_PATTERN); PRBS31 is for hand runs")
    parser.add_argument("--code", type=int, help="rotator code for a hand run")
    parser.add_argument("--boost", type=int, help="boost code for a hand run")
    parser.add_argument("--trims", help="four trim codes for a hand run, such as 0,0,-2,1")
    add_corner_arguments(parser)
    parser.add_argument("--settle", type=float, default=3.2e-9, help="settling start for a hand run")
    arguments = parser.parse_args()

    # check the request before any folder is made
    # Under signoff the corner is the configuration's own, which may hold more corners.
    if arguments.mode == "check":
        check_request(arguments.corner, arguments.pattern)
        log(f"corner {arguments.corner} and pattern {arguments.pattern} can run")
        return 0
    if "SIGNOFF_CORNER" in os.environ:
        check_pattern(arguments.pattern)
    else:
        check_request(arguments.corner, arguments.pattern)
    corner = Corner(arguments)

    # block runs for the model beside the pad sizing
    # Each step runs in a process of its own and its decks one at a time, so that the
    # steps that do not need each other's results share the wall time.
    from model import link as link_model

    link = None
    peaks = {"vce_peak_v": 0.0, "lv_peak_v": 0.0}
    hand = arguments.code is not None and arguments.boost is not None
    steps = [(size_pad, corner)] if hand else [(size_pad, corner)] + link_model.block_runs(corner)
    log(f"running the pad sizing{'' if hand else ' beside the block runs for the model'} at {corner.name}")
    (pad_added, pad_total), *block_results = spice.side_by_side(*steps)

    # codes from the logic on the model, or by hand
    if hand:
        code, boost = arguments.code, arguments.boost
        trims = parse_trims(arguments.trims) if arguments.trims else [0, 0, 0, 0]
        log("codes given by hand; the model and the logic are not run")
    else:
        link, trained = model_codes(corner, arguments.pattern, block_results)
        code, boost, trims = trained.rotator_code, link.boost, list(trained.trims)
        peaks = dict(link.block_figures)
        figure("model_height_mv", link.eye_height_v * 1e3)
        figure("model_width_ui", link.eye_width_ui)
    if not 0 <= code < codes.CODE_COUNT or not 0 <= boost < 8:
        raise SystemExit(f"rotator code {code} or boost {boost} is out of range")
    figure("boost", boost)
    figure("rotator_code", code)
    for sampler, trim in enumerate(trims):
        figure(f"trim{sampler}", trim)

    figure("pad_capacitance_ff", pad_total * 1e15)

    # lane deck, with the demux power run of the energy figure beside it at tt
    steps = [(run_lane, corner, code, boost, trims, arguments.pattern, pad_added)]
    if corner.name == "tt":
        steps.append((demux_power, corner))
    (bits, start, table, output, cpu), *demux = spice.side_by_side(*steps)
    log(f"the lane deck took {cpu:.1f} CPU seconds")
    peaks = worst_peaks(peaks, spice.figures(output))
    for line in output.splitlines():
        if line.startswith("stress:"):
            log(line)

    # settle after the link's delay and the receiver's latency
    # The latency covers the sampler, the realign latch, the 1:2 demux and its output word.
    settle = arguments.settle
    if link is not None:
        settle = start + link.eye_delay_s + LATENCY
    results = analyse_lane(corner, bits, start, table, code, settle, arguments.pattern)

    # energy with the ten 1:8 demuxes and the divider chain, at tt only
    if demux:
        divider, one_demux = demux[0]
        results["cmos_power_mw"] = (divider + 10 * one_demux) * 1e3
        results["energy_pj"] = measure.energy_per_bit(
            [results["lane_power_mw"] * 1e-3, divider, 10 * one_demux], BIT_RATE)
    if link is not None:
        results["model_height_err_pct"] = relative_error(link.eye_height_v * 1e3, results["eye_height_mv"])
        results["model_width_err_pct"] = relative_error(link.eye_width_ui, results["eye_width_ui"])
    results.update(peaks)
    results["deck_cpu_s"] = cpu
    results["cpu_s"] = bench_cpu_seconds()
    results["wall_s"] = time.monotonic() - STARTED
    for name, value in results.items():
        figure(name, value)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError, RuntimeError, ValueError) as error:
        print(f"lane: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
