#!/usr/bin/env python3
# Demultiplexer bench
import argparse
import os
import re
import resource
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from benches import measure, spice, stress  # noqa: E402
from benches.corner import Corner, add_corner_arguments, bias_levels, pwl  # noqa: E402
from benches.demux_timing import (TimingError, capture_distances, circular_phase,  # noqa: E402
                                  clock_cycles, crossings, output_delays, requirement, sample,
                                  settled_levels, slot_values, transition_time)
from benches.prbs import prbs  # noqa: E402

CLOCK_PERIOD = 250e-12
DIVIDED_PERIOD = 2 * CLOCK_PERIOD
FIRST_RISE = 15.625e-12
PAIR_SPACING = CLOCK_PERIOD / 8
HARMONICS = ((1, 0.18713), (3, 0.05265), (5, 0.02155), (7, 0.00718))
CLOCK_MIDDLE = 0.15
DATA_EDGE = 20e-12
CALL_SWING = 0.25

SOURCES_STOP = 3.4e-9
SOURCES_FROM = 0.9e-9
LATENCY_STOP = 2.8e-9
LADDER_FROM = 1.0e-9
LADDER_WINDOWS = {"setup": (40e-12, 3e-12, 16), "hold": (25e-12, 3e-12, 16)}
LADDER_RUNS = 3
CMOS_RAMP = (0.05e-9, 0.35e-9)
CMOS_START = 0.5e-9
CMOS_STEP = 20e-12
SEARCH_POINTS = 8
SEARCH_RUNS = 1
SEARCH_LEAD = 2
SEARCH_WINDOW = {"setup": (0.0, 135e-12), "hold": (-100e-12, 35e-12)}
REFERENCE_STREAM = (0, 0)
BITS_STREAMS = ((0, 0), (0, 1))
LAUNCH_STREAMS = set(BITS_STREAMS) | {REFERENCE_STREAM}
BITS_OFFSETS = (0, 64)
BITS_STOP = 42.5e-9
BITS_STEP = 40e-12
WORD_READ = 1e-9
WORD_PERIOD = 8 * DIVIDED_PERIOD
PROBE_CURRENT = 20e-6

# Streams of the 1:2 demuxes, as in rx_cml
STREAMS = {
    0: "r0, realigned D0",
    1: "r1, realigned D1",
    2: "d2, direct from sampler S4",
    3: "d3, direct from sampler S6",
    4: "call",
}
BRANCHES = {1: "q1, captured on the rising divider edge", 0: "q0, captured on the falling divider edge"}
INPUTS = ["r0", "r1", "d2", "d3", "call"]
CMOS_STREAMS = (0, 4)
SOURCE_OHMS = {0: 417.0, 1: 417.0, 2: 208.0, 3: 208.0, 4: 208.0}

# Capture side that each demux searches in the ladder deck, and the ladder whose requirement
# each stream's margin uses: the same side of a source of the same impedance
LADDERS = {0: "setup", 1: "hold", 2: "hold", 3: "setup", 4: "hold"}
REQUIREMENT_FROM = {
    "setup": {0: 0, 1: 0, 2: 3, 3: 3, 4: 3},
    "hold": {0: 1, 1: 1, 2: 2, 3: 2, 4: 4},
}

# Sampling instants of the eight samplers after pair 0 rises, and their outputs' delay
INSTANTS = {"d0": 0.0, "e0": 31.25e-12, "d1": 62.5e-12, "e1": 93.75e-12,
            "d2": 125e-12, "e2": 156.25e-12, "d3": 187.5e-12, "e3": 218.75e-12}
SAMPLER_DELAY = 25e-12
SAMPLER_OHMS = 208.0


def log(message):
    print(f"demux: {message}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def pair_rise(pair):
    return FIRST_RISE + pair * PAIR_SPACING


def clock_pair(tag, pair, vcc):
    """Bench clock pair at 4 GHz through 50 ohm, as the sum of its first four odd harmonics.

    The Lanczos-weighted harmonics give 300 mV a side with 22 ps edges and 3% ripple and set
    no breakpoints. Each sine holds its value at t = 0 for the operating point, so every
    latch starts from a defined clock. The pair rises first at pair_rise(pair).
    """
    lines = []
    rise = pair_rise(pair)
    for side, sign in (("p", 1), ("n", -1)):
        node = f"{tag}{side}s"
        for number, (harmonic, weight) in enumerate(HARMONICS):
            phase = (-360.0 * harmonic * rise / CLOCK_PERIOD) % 360.0
            last = number == len(HARMONICS) - 1
            following = f"{tag}m" if last else f"{tag}{side}{harmonic}"
            lines.append(f"V{tag}{side}{harmonic} {node} {following} "
                         f"sin(0 {sign * weight:.5f} {harmonic * 4}g 0 0 {phase:.4f})")
            node = following
        lines.append(f"R{tag}{side} {tag}{side}s {tag}{side} 50")
    lines.append(f"V{tag}m {tag}m 0 {vcc - CLOCK_MIDDLE:.4f}")
    return "\n".join(lines)


def nrz(bits, edges, ramp, high, low):
    """Single-ended PWL points of a bit stream; bit k starts at edges[k - 1]."""
    if len(edges) != len(bits) - 1:
        raise ValueError("a bit stream needs one edge fewer than bits")
    if len(edges) > 1 and np.min(np.diff(edges)) <= ramp:
        raise ValueError("edges closer than their ramp")
    level = high if bits[0] else low
    times, values = [0.0], [level]
    for bit, edge in zip(bits[1:], edges):
        new = high if bit else low
        if new != level:
            times += [edge - ramp / 2, edge + ramp / 2]
            values += [level, new]
            level = new
    return times, values


def differential_source(name, positive, negative, bits, edges, ramp, high, low, ohms):
    """A differential PWL source pair through `ohms` a side."""
    times, values = nrz(bits, edges, ramp, high, low)
    _, inverse = nrz([1 - bit for bit in bits], edges, ramp, high, low)
    return "\n".join([
        f"V{name}p {name}ps 0 {pwl(times, values)}",
        f"V{name}n {name}ns 0 {pwl(times, inverse)}",
        f"R{name}p {name}ps {positive} {ohms:.4g}",
        f"R{name}n {name}ns {negative} {ohms:.4g}",
    ])


def group_samples(count):
    """D0..D3 and E0..E3 of `count` groups from PRBS7 at 16 Gb/s.

    Each edge sample equals the data bit before it or the one after it, chosen by a second
    PRBS7 stream, so that the decoders vote both ways.
    """
    data = prbs(7, 4 * count + 1)
    choice = prbs(7, 4 * count + 64)[64:]
    samples = {}
    for k in range(4):
        samples[f"d{k}"] = data[k:4 * count:4]
        after = data[k + 1:4 * count + 1:4]
        samples[f"e{k}"] = np.where(choice[k::4][:count] == 1, samples[f"d{k}"], after)
    return samples


def header(corner, levels=None, parents=()):
    lines = [f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT}/analog/{name}.sp" for name in parents]
    if levels:
        lines.append(f".nodeset v(vbh)={levels['vbh']:.4f} v(vgn)={levels['vgn']:.4f}")
    return "\n".join(lines)


def control(circuit, analysis, table, names, lets):
    """Control section: the transient, its stress probes and the table of named signals."""
    let_lines = "\n".join(f"let {name} = {expression}" for name, expression in lets.items())
    probes = stress.control_lines(circuit)

    # name the worst pair of each kind, even under its limit
    worst_lines = []
    for vector in ("vce", "lv"):
        if f"let stress_{vector} = vector(" in "\n".join(probes):
            worst_lines += [f"let stress_top = vecmax(stress_{vector})", "let stress_index = 0",
                            f"while stress_{vector}[stress_index] < stress_top",
                            "  let stress_index = stress_index + 1", "end",
                            f'echo "worst {vector} pair $&stress_index at $&stress_top V"']
    return f""".control
let vce_peak_v = 0
let lv_peak_v = 0
{analysis}
{chr(10).join(probes)}
{chr(10).join(worst_lines)}
echo "vce_peak_v = $&vce_peak_v"
echo "lv_peak_v = $&lv_peak_v"
{let_lines}
set wr_singlescale
set wr_vecnames
wrdata {table} {' '.join(names)}
rusage time
.endc
.end
"""


def run_deck(corner, name, circuit, lets, analysis):
    """Write and run one deck; returns its table, its stress peaks and its CPU time.

    The deck is retried without KLU and with a 2 ps step, because KLU finds no operating
    point of the crossing deck at ss_cold_high and at ff_hot_low the crossing deck stops
    25 ps into its transient with "Timestep too small" at a 5 ps maximum step.
    """
    table_name = f"{name}.tsv"
    names = list(lets)
    deck = os.path.join(corner.folder, f"{name}.sp")
    output, cpu = spice.run_with_fallback(deck, circuit + "\n" + control(circuit, analysis, table_name, names, lets),
                                          corner.folder, expect=[table_name], log=log)
    found = spice.figures(output)
    missing = [key for key in ("vce_peak_v", "lv_peak_v") if key not in found]
    if missing:
        raise spice.SimulationError(f"{name} printed no {', '.join(missing)}")
    table = spice.read_table(os.path.join(corner.folder, table_name), ["time"] + names)
    log(f"{name}: {cpu:.1f} CPU s, VCE peak {found['vce_peak_v']:.3f} V, lv peak {found['lv_peak_v']:.3f} V")
    for vector, index in re.findall(r"worst (vce|lv) pair (\d+) at", output):
        pair = re.search(rf"let stress_{vector}\[{index}\] = vecmax\((.*)\)\s*$", open(deck).read(), re.MULTILINE)
        log(f"{name}: worst {vector} pair {pair.group(1) if pair else index}")
    return table, (found["vce_peak_v"], found["lv_peak_v"]), cpu


def worst(values):
    values = np.asarray(values, dtype=float)
    if len(values) == 0:
        raise TimingError("no value to take the worst of")
    return float(values.min())


def read_delay(sense):
    """When a branch output is read after the divider edge that captured its bit.

    Both outputs change after the rising edge: q1 holds the bit captured on that edge and
    q0 the bit captured on the falling edge before it.
    """
    return 0.6 * DIVIDED_PERIOD if sense > 0 else 1.1 * DIVIDED_PERIOD


# Source deck: the demultiplexers behind the slice's own sources

def sampler_sources(corner, samples, count):
    """The six sampler outputs that only the phase decision reads, from sources of the slave's impedance."""
    lines = []
    for name in ("d0", "d1", "e0", "e1", "e2", "e3"):
        edges = [FIRST_RISE + k * CLOCK_PERIOD + INSTANTS[name] + SAMPLER_DELAY for k in range(1, count)]
        lines.append(differential_source(f"s{name}", f"{name}p", f"{name}n", samples[name], edges, DATA_EDGE,
                                         corner.vcc, corner.vcc - CALL_SWING, SAMPLER_OHMS))
    return "\n".join(lines)


def sampler(corner, name, pair_tag, inverted, samples, count):
    """The slave latch of one sampler with its clock buffer and wires.

    The slave opens on the sampling edge and passes what the master holds, so its output
    edges come from the clock buffer and the slave alone. A source of the master's
    impedance stands in for the master and changes while the slave is opaque, and 8 fF
    stand for the master's clock pair, as rx_cml estimates a clock pair.
    """
    positive, negative = (f"{pair_tag}n", f"{pair_tag}p") if inverted else (f"{pair_tag}p", f"{pair_tag}n")
    edges = [FIRST_RISE + k * CLOCK_PERIOD + INSTANTS[name] - CLOCK_PERIOD / 4 for k in range(1, count)]
    source = differential_source(f"m{name}", f"m{name}p", f"m{name}n", samples[name], edges, DATA_EDGE,
                                 corner.vcc, corner.vcc - CALL_SWING, SAMPLER_OHMS)
    return f"""{source}
Xci{name}p {positive} 0 cparasitic c=10f          ; 50 um to the buffer
Xci{name}n {negative} 0 cparasitic c=10f
Xb{name} {positive} {negative} c{name}p c{name}n vbh vgn vcc vdd 0 clk_buf
Xcc{name}p c{name}p 0 cparasitic c=28f          ; 100 um to master and slave, and the master's clock pair
Xcc{name}n c{name}n 0 cparasitic c=28f
Xcm{name}p m{name}p 0 cparasitic c=4f           ; 20 um
Xcm{name}n m{name}n 0 cparasitic c=4f
Xs{name} m{name}p m{name}n c{name}p c{name}n {name}p {name}n vbh vgn vcc vdd 0 samp_slave"""


def crossing_samples():
    """The sampler values that the crossing deck sends, by sampler name."""
    return group_samples(int(np.ceil(SOURCES_STOP / CLOCK_PERIOD)) + 2)


def crossing_supplies(vcc, vdd):
    """Solver, supplies and bias of the decks that hold the CML and CMOS blocks together."""
    return f"""* solver
* The operating point converges only with vbh and vgn set from a run of the bias block
* alone, a 1 Gohm shunt on every node (nanoamps), more iterations than the default and the
* ramped supply below. Gmin stepping starts at once, because plain Newton iteration never
* converges here. A charge tolerance of 1e-16 C, under the 1e-15 C of every deck, carries
* the runs through the clock edges at every corner.
.option klu itl1=1000 noopiter rshunt=1e9 chgtol=1e-16

* supplies
* The converters and the CMOS blocks draw from a 1.2 V supply that rises after the
* operating point, because with them powered no operating point converges. The dividers
* then start in any state, as they must.
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vddl vddl 0 PWL(0 0 {CMOS_RAMP[0]:.4e} 0 {CMOS_RAMP[1]:.4e} {vdd})
Iref 0 iref 100u
Xbias iref vbh vgn vcm vcc 0 bias"""


def crossing_deck(corner, levels):
    samples = crossing_samples()
    count = len(samples["d0"])
    vcc, vdd = corner.vcc, corner.vdd
    circuit = f"""* Sawrex demultiplexer crossing, corner {corner.name}
{header(corner, levels, ["phase_decision"])}

{crossing_supplies(vcc, vdd)}

* bench clocks, pairs 0, 2 and 3
{clock_pair('ck0', 0, vcc)}
{clock_pair('ck2', 2, vcc)}
{clock_pair('ck3', 3, vcc)}

* slaves of samplers S4 and S6, whose outputs reach the demultiplexers directly
{sampler(corner, 'd2', 'ck0', True, samples, count)}
{sampler(corner, 'd3', 'ck2', True, samples, count)}

* the other six sampler outputs, from sources of the slave's impedance
{sampler_sources(corner, samples, count)}

* second clock buffers with the loads of rx_cml
Xcb0 ck0p ck0n k0p k0n vbh vgn vcc vdd 0 clk_buf
Xcb2 ck2p ck2n k2p k2n vbh vgn vcc vdd 0 clk_buf
Xcb3 ck3p ck3n k3p k3n vbh vgn vcc vdd 0 clk_buf
Xcd0p k0p 0 cparasitic c=78f           ; six clock pairs and 150 um
Xcd0n k0n 0 cparasitic c=78f
Xcd3p k3p 0 cparasitic c=54f           ; five clock pairs and 70 um
Xcd3n k3n 0 cparasitic c=54f

* phase decision, as in rx_cml
Xphase d0p d0n d1p d1n d2p d2n d3p d3n e0p e0n e1p e1n e2p e2n e3p e3n k2p k2n k3p k3n k3p k3n
+ r0p r0n r1p r1n callp calln vbh vgn vcc vdd 0 phase_decision

* divider and 1:2 demultiplexers, as in rx_cml
Xdiv k0p k0n hp hn vbh vgn vcc vdd 0 cml_div2
{chr(10).join(f"Xdm{k} {name}p {name}n hp hn y{k}0p y{k}0n y{k}1p y{k}1n vbh vgn vcc vdd 0 cml_demux2" for k, name in enumerate(INPUTS))}

* converters of the data demux on r0, of the call demux and of the divider
* The crossing is timed on both streams of the data demux on r0 and of the call demux.
* The demuxes on r1, d2 and d3 carry their own captures and load the divider.
{chr(10).join(f"Xcv{2 * k + j} y{k}{j}p y{k}{j}n o{2 * k + j} vbh vgn vcc vddl 0 cml2cmos" for k in CMOS_STREAMS for j in range(2))}
Xcvc hp hn ckc vbh vgn vcc vddl 0 cml2cmos

* CMOS clock path: the divider chain with the clock buffers of all ten 1:8 demultiplexers
Xdiv8 ckc ckd clk250 vddl 0 cmos_div8
Xdmx o0 ckd clk250 w0 w1 w2 w3 w4 w5 w6 w7 vddl 0 cmos_demux8
{chr(10).join(f"Xcw{k} w{k} 0 cparasitic c=10f            ; 50 um to the logic" for k in range(8))}
{chr(10).join(f"Xlb{k} ckd clk250 cks{k} clks{k} vddl 0 cmos_demux8_clocks" for k in range(1, 10))}

* first stages of the other three converted streams
* Their clock buffers carry one flip-flop, not eight, so their captures are not judged. They
* load the converters as a first stage does, and their data pins are timed against the
* clock of Xdmx.
{chr(10).join(f"Xfs{k} o{k} cks{k} f{k} vddl 0 cmos_dff" for k in (1, 8, 9))}
"""
    lets = {"k0": "v(k0p) - v(k0n)", "div": "v(hp) - v(hn)", "ckc": "v(ckc)", "cks": "v(xdmx.cks)",
            "first": "v(xdmx.s0)", "clk250": "v(clk250)"}
    for stream, name in enumerate(INPUTS):
        lets[f"in{stream}"] = f"v({name}p) - v({name}n)"
        lets[f"pin{stream}"] = f"v({name}p)"
        for branch in BRANCHES:
            lets[f"y{stream}{branch}"] = f"v(y{stream}{branch}p) - v(y{stream}{branch}n)"
            if stream in CMOS_STREAMS:
                lets[f"o{stream}{branch}"] = f"v(o{2 * stream + branch})"
    return circuit, lets, f"tran 1p {SOURCES_STOP:.4e} 0 5p"


def divider_timing(table, start):
    """Divider edges at the demux clock pins, and their delay from the pair 0 buffer."""
    time = table["time"]
    buffer_rises, _ = crossings(time, table["k0"], 0.0, 1, after=start, before=time[-1] - CLOCK_PERIOD)
    edges, sense = crossings(time, table["div"], 0.0, 0, after=start - DIVIDED_PERIOD)
    delays = [edges[edges > rise][0] - rise for rise in buffer_rises if np.any(edges > rise)]
    if not delays:
        raise TimingError("no divider edge follows a pair 0 edge")
    return edges, sense, float(np.mean(delays))


def analyse_crossing(table, vdd):
    """Nominal CML and CMOS capture distances, the shape of every stream, and the bits captured."""
    time = table["time"]
    start = SOURCES_FROM
    divider_edges, divider_sense, delay = divider_timing(table, start)
    result = {"tdiv": delay, "distance": {}, "stream": {}, "errors": 0, "captures": 0}
    for stream in STREAMS:
        signal = table[f"in{stream}"]
        edges, _ = crossings(time, signal, 0.0, 0, after=start)
        setup, following, hold, previous = capture_distances(edges, divider_edges)
        for branch, sense in ((1, 1), (0, -1)):
            result["distance"][(stream, "setup", branch)] = worst(setup[divider_sense[following] == sense])
            result["distance"][(stream, "hold", branch)] = worst(hold[divider_sense[previous] == sense])
        low, high = settled_levels(signal[time >= start], 0.0)
        pin = table[f"pin{stream}"][time >= start]
        pin_low, pin_high = settled_levels(pin, 0.5 * (np.percentile(pin, 1) + np.percentile(pin, 99)))
        result["stream"][stream] = {
            "phase": circular_phase(edges, CLOCK_PERIOD, FIRST_RISE),
            "low": pin_low, "high": pin_high,
            "edge": 0.5 * (transition_time(time, signal, low, high, 1, start)
                           + transition_time(time, signal, low, high, -1, start)),
        }

        # each capture against the stream in the middle of the slot that holds it
        wrong = taken = 0
        for branch, sense in ((1, 1), (0, -1)):
            instants = divider_edges[(divider_sense == sense) & (divider_edges >= start)]
            instants = instants[instants + read_delay(sense) <= time[-1]]
            expected, kept = slot_values(time, signal, 0.0, result["stream"][stream]["phase"], CLOCK_PERIOD,
                                         FIRST_RISE, instants)
            seen = sample(time, table[f"y{stream}{branch}"], instants[kept] + read_delay(sense))
            wrong += int(np.count_nonzero(seen != expected))
            taken += int(kept.sum())
        log(f"stream {stream} ({STREAMS[stream]}): {wrong} wrong of {taken} CML captures")
        result["errors"] += wrong
        result["captures"] += taken

    # CMOS clock at the first stage of Xdmx, and the converted clock that launches it
    half = vdd / 2
    clock_rises, _ = crossings(time, table["cks"], half, 1, after=start)
    launch_rises, _ = crossings(time, table["ckc"], half, 1, after=start - DIVIDED_PERIOD)
    launch_falls, _ = crossings(time, table["ckc"], half, -1, after=start - DIVIDED_PERIOD)
    highs = [launch_falls[launch_falls > rise][0] - rise for rise in launch_rises if np.any(launch_falls > rise)]
    paths = [clock - launch_rises[launch_rises < clock][-1] for clock in clock_rises if np.any(launch_rises < clock)]
    if not highs or not paths:
        raise TimingError("the converted clock has no complete period in the window")
    result["clock"] = {
        "high": float(np.median(highs)),
        "rise": transition_time(time, table["ckc"], 0.0, vdd, 1, start),
        "fall": transition_time(time, table["ckc"], 0.0, vdd, -1, start),
        "to_cks": float(np.median(paths)),
    }

    # CMOS captures: the converted streams against that clock
    result["cmos"] = {}
    result["launch"] = {}
    for stream in CMOS_STREAMS:
        for branch in BRANCHES:
            pin = table[f"o{stream}{branch}"]
            edges, sense = crossings(time, pin, half, 0, after=start)
            setup, _, hold, _ = capture_distances(edges, clock_rises)
            result["cmos"][(stream, "setup", branch)] = worst(setup)
            result["cmos"][(stream, "hold", branch)] = worst(hold)

            # each edge against the converted clock edge nearest to it, for the sources of the CMOS decks
            # The call streams carry few edges in the window, and their last edge can convert after the
            # end of the run, so they are timed above but give no launch.
            if (stream, branch) not in LAUNCH_STREAMS:
                continue
            result["launch"][(stream, branch)] = launch_shape(time, pin, launch_rises, vdd, start,
                                                             f"converted stream {stream} q{branch}")

    # the first CMOS stage of Xdmx, on stream 0 q0
    pin_edges, _ = crossings(time, table["o00"], half, 0, after=start - DIVIDED_PERIOD)
    phase = circular_phase(pin_edges, DIVIDED_PERIOD, FIRST_RISE)
    expected, kept = slot_values(time, table["o00"], half, phase, DIVIDED_PERIOD, FIRST_RISE, clock_rises[:-1])
    seen = sample(time, table["first"], clock_rises[1:][kept] - 20e-12, half)
    wrong = int(np.count_nonzero(seen != expected))
    log(f"first CMOS stage on stream 0 q0: {wrong} wrong of {int(kept.sum())} captures")
    result["errors"] += wrong
    result["captures"] += int(kept.sum())

    # D0 samples to the converted bits of the demux on r0
    result["sample_delay"] = sample_delays(table, crossing_samples()["d0"], vdd, result["stream"][0]["phase"],
                                           result["launch"])
    return result


def bit_start(edge, direction, shape):
    """Start of a converted bit at the mean of its stream's rising and falling launch offsets."""
    return edge - shape["rise" if direction > 0 else "fall"] + 0.5 * (shape["rise"] + shape["fall"])


def word_waits(table, vdd, launch):
    """Wait from the start of a converted bit of r0 to the CLK250 rise that sends it as a word's oldest bit.

    The first stage takes the bit on the cks rise inside it, and seven more rises shift it
    to the last stage, whose bit the word register takes on the next CLK250 rise. CLK250
    rises between two shifts, a phase the deck measures on every rise in its window, or
    on the falls when it holds none, because the divider starts in any state.
    """
    time = table["time"]
    half = vdd / 2
    shifts, _ = crossings(time, table["cks"], half, 1, after=SOURCES_FROM - DIVIDED_PERIOD)
    for direction, name in ((1, "rising"), (-1, "falling")):
        words, _ = crossings(time, table["clk250"], half, direction, after=shifts[0] if len(shifts) else None)
        if len(words):
            break
    phases = np.array([word - shifts[shifts < word][-1] for word in words])
    if len(phases) == 0:
        raise TimingError("CLK250 never moves after the first CMOS shift of the deck")
    if np.any(phases < 0.15 * DIVIDED_PERIOD) or np.any(phases > 0.85 * DIVIDED_PERIOD):
        raise TimingError(f"CLK250 moves {phases.min() * 1e12:.0f} to {phases.max() * 1e12:.0f} ps after a shift, "
                          f"too near one to tell which bit the word takes")
    log(f"CLK250 {name} {np.mean(phases) * 1e12:.1f} ps after a shift of the first stages")

    waits = {}
    for branch in BRANCHES:
        shape = launch[(0, branch)]
        edges, sense = crossings(time, table[f"o0{branch}"], half, 0, after=SOURCES_FROM)
        found = []
        for edge, direction in zip(edges, sense):
            start = bit_start(edge, direction, shape)
            inside = shifts[(shifts >= start) & (shifts < start + DIVIDED_PERIOD)]
            if len(inside):
                found.append(inside[0] - start + 7 * DIVIDED_PERIOD + np.mean(phases))
        if not found:
            raise TimingError(f"no first-stage shift falls inside a converted q{branch} bit of r0")
        waits[branch] = float(np.mean(found))
    return waits


def sample_delays(table, samples, vdd, phase, launch):
    """Time from a D0 sample to the start of its bit on each converted branch of the demux on r0.

    Sample k is taken as pair 0 rises at FIRST_RISE + k clock periods, and the realigned
    stream holds it from `phase` later for one clock period. Branch q1 captures the slot
    that holds a rising divider edge and q0 the one that holds a falling edge, and both
    outputs move after the next rising edge. Every converted edge must change to the sample
    that this places in it. An edge counts from the mean of its branch's rising and falling
    launch offsets, as the CMOS decks launch their bits. Returns the mean delay by branch.
    """
    time = table["time"]
    divider_edges, divider_sense, _ = divider_timing(table, SOURCES_FROM)
    divider_rises = divider_edges[divider_sense > 0]
    divider_falls = divider_edges[divider_sense < 0]
    delays = {}
    for branch in BRANCHES:
        shape = launch[(0, branch)]
        edges, sense = crossings(time, table[f"o0{branch}"], vdd / 2, 0, after=SOURCES_FROM)
        found = []
        for edge, direction in zip(edges, sense):
            # the rising divider edge that moved the output, and the capture it passes on
            moved = divider_rises[divider_rises < edge]
            if branch == 0 and len(moved):
                moved = divider_falls[divider_falls < moved[-1]]
            if len(moved) == 0:
                continue
            capture = moved[-1]
            index = int(np.floor((capture - FIRST_RISE - phase) / CLOCK_PERIOD))
            if not 2 <= index < len(samples) or samples[index] != (direction > 0) \
                    or samples[index - 2] == samples[index]:
                raise TimingError(f"the converted q{branch} edge at {edge * 1e12:.1f} ps does not carry "
                                  f"D0 sample {index} as its divider capture places it")
            found.append(bit_start(edge, direction, shape) - (FIRST_RISE + index * CLOCK_PERIOD))
        if not found:
            raise TimingError(f"the converted q{branch} stream of r0 has no edge to time a sample by")
        delays[branch] = float(np.mean(found))
        log(f"D0 sample to its converted q{branch} bit: {delays[branch] * 1e12:.1f} ps over {len(found)} edges")
    return delays


def launch_shape(time, pin, launch_rises, vdd, start, name):
    """Edges of a converted stream against the converted clock rise nearest each, and their ramps."""
    edges, sense = crossings(time, pin, vdd / 2, 0, after=start)
    offsets = {}
    for direction in (1, -1):
        offsets[direction] = [edge - launch_rises[np.argmin(np.abs(launch_rises - edge))]
                              for edge in edges[sense == direction]]
        if not offsets[direction]:
            raise TimingError(f"{name} has no edge in one direction")
    return {
        "rise": float(np.mean(offsets[1])), "fall": float(np.mean(offsets[-1])),
        "rise_time": transition_time(time, pin, 0.0, vdd, 1, start),
        "fall_time": transition_time(time, pin, 0.0, vdd, -1, start),
    }


# Latency deck: the path of D0 alone, from its sampler slave to the word register

def latency_samples(count):
    """D0 samples 0, 0, 1, 1 over and over, so that both branches of its demux change on every bit."""
    return (np.arange(count) // 2 % 2).astype(np.int8)


def latency_deck(corner, levels):
    """D0 through its realign flip-flop, its 1:2 demux and both converters into the CMOS chain.

    The deck is the crossing deck cut to the path of D0. Every realign flip-flop, decoder
    load and 1:2 demux that loads the clocks and r0 stays, with its inputs held, and the
    decoder on r0 steers its currents into the comparator's 200 ohm loads. The vote
    comparators, the other decoders and the second sampler slave are left out.
    """
    count = int(np.ceil(LATENCY_STOP / CLOCK_PERIOD)) + 2
    vcc, vdd = corner.vcc, corner.vdd
    edges = [FIRST_RISE + k * CLOCK_PERIOD + INSTANTS["d0"] + SAMPLER_DELAY for k in range(1, count)]
    source = differential_source("sd0", "d0p", "d0n", latency_samples(count), edges, DATA_EDGE,
                                 vcc, vcc - CALL_SWING, SAMPLER_OHMS)
    circuit = f"""* Sawrex sample-to-DATA latency, corner {corner.name}
{header(corner, levels)}

{crossing_supplies(vcc, vdd)}

* bench clocks, pairs 0 and 2
{clock_pair('ck0', 0, vcc)}
{clock_pair('ck2', 2, vcc)}

* D0 from a source of the slave's impedance, and a held level for the other inputs
{source}
Vholdp holdps 0 {vcc}
Vholdn holdns 0 {vcc - CALL_SWING:.4f}
Rholdp holdps holdp {SAMPLER_OHMS:.4g}
Rholdn holdns holdn {SAMPLER_OHMS:.4g}
Xwd0p d0p 0 cparasitic c=20f          ; 100 um from the sampler bank
Xwd0n d0n 0 cparasitic c=20f

* second clock buffers with the loads of rx_cml
Xcb0 ck0p ck0n k0p k0n vbh vgn vcc vdd 0 clk_buf
Xcb2 ck2p ck2n k2p k2n vbh vgn vcc vdd 0 clk_buf
Xcd0p k0p 0 cparasitic c=78f           ; six clock pairs and 150 um
Xcd0n k0n 0 cparasitic c=78f
Xcd2p k2p 0 cparasitic c=30f           ; 150 um to eight clock pairs
Xcd2n k2n 0 cparasitic c=30f

* realign flip-flops and the decoder on r0, as in phase_decision
XRD0 d0p d0n k2p k2n r0p r0n vbh vgn vcc vdd 0 realign
XRD1 holdp holdn k2p k2n r1p r1n vbh vgn vcc vdd 0 realign
XRE0 holdp holdn k2p k2n s0p s0n vbh vgn vcc vdd 0 realign
XRE1 holdp holdn k2p k2n s1p s1n vbh vgn vcc vdd 0 realign
Xwr0p r0p 0 cparasitic c=12f           ; 60 um to two decoders
Xwr0n r0n 0 cparasitic c=12f
XD0 r0p r0n s0p s0n r1p r1n up down trans vbh vgn vcc vdd 0 ed_decoder
XRup vcc up 0 rsil w=1u l=27.7u        ; the comparator's 200 ohm loads
XRdown vcc down 0 rsil w=1u l=27.7u
XRtrans vcc trans 0 rsil w=1u l=27.7u

* divider and the five 1:2 demultiplexers, four of them holding
Xdiv k0p k0n hp hn vbh vgn vcc vdd 0 cml_div2
Xdm0 r0p r0n hp hn y00p y00n y01p y01n vbh vgn vcc vdd 0 cml_demux2
{chr(10).join(f"Xdm{k} holdp holdn hp hn y{k}0p y{k}0n y{k}1p y{k}1n vbh vgn vcc vdd 0 cml_demux2" for k in range(1, 5))}

* converters of both branches of r0 and of the divider
Xcv0 y00p y00n o0 vbh vgn vcc vddl 0 cml2cmos
Xcv1 y01p y01n o1 vbh vgn vcc vddl 0 cml2cmos
Xcvc hp hn ckc vbh vgn vcc vddl 0 cml2cmos

* CMOS clock path and the 1:8 demultiplexer on q0, as in the crossing deck
Xdiv8 ckc ckd clk250 vddl 0 cmos_div8
Xdmx o0 ckd clk250 w0 w1 w2 w3 w4 w5 w6 w7 vddl 0 cmos_demux8
{chr(10).join(f"Xcw{k} w{k} 0 cparasitic c=10f            ; 50 um to the logic" for k in range(8))}
{chr(10).join(f"Xlb{k} ckd clk250 cks{k} clks{k} vddl 0 cmos_demux8_clocks" for k in range(1, 10))}
Xfs1 o1 cks1 f1 vddl 0 cmos_dff
"""
    lets = {"k0": "v(k0p) - v(k0n)", "div": "v(hp) - v(hn)", "ckc": "v(ckc)", "cks": "v(xdmx.cks)",
            "clk250": "v(clk250)", "in0": "v(r0p) - v(r0n)", "o00": "v(o0)", "o01": "v(o1)"}
    return circuit, lets, f"tran 1p {LATENCY_STOP:.4e} 0 5p", latency_samples(count)


def analyse_latency(table, vdd, samples):
    """Sample-to-DATA time of the latency deck, by the same steps as the crossing deck's."""
    time = table["time"]
    edges, _ = crossings(time, table["in0"], 0.0, 0, after=SOURCES_FROM)
    phase = circular_phase(edges, CLOCK_PERIOD, FIRST_RISE)
    launch_rises, _ = crossings(time, table["ckc"], vdd / 2, 1, after=SOURCES_FROM - DIVIDED_PERIOD)
    launch = {(0, branch): launch_shape(time, table[f"o0{branch}"], launch_rises, vdd, SOURCES_FROM,
                                        f"converted q{branch} of r0") for branch in BRANCHES}
    crossing = {"sample_delay": sample_delays(table, samples, vdd, phase, launch)}
    return sample_to_data(crossing, word_waits(table, vdd, launch))


# Ladder deck: the demultiplexers from sources of CML impedance, edges moved toward their captures

def ladder_edges(phase, side, distance, window):
    """Alternating bits whose edges approach their captures, two edges to each target.

    Bit k starts at FIRST_RISE + k clock periods + phase. From LADDER_FROM on, the edges
    2j and 2j + 1, one captured in each branch, move so that they land `high - j step`
    from their capture edge, given their nominal distance; a setup ladder moves edges
    later, a hold ladder earlier. Returns (bits, edges, {bit index: (target, edge time)}).
    """
    high, step, tests = window
    sign = 1 if side == "setup" else -1
    first = int(np.ceil((LADDER_FROM - FIRST_RISE - phase) / CLOCK_PERIOD))
    count = first + 2 * tests + 4
    bits = np.arange(count) % 2
    edges = []
    targets = {}
    for k in range(1, count):
        nominal = FIRST_RISE + k * CLOCK_PERIOD + phase
        index = (k - first) // 2
        if k >= first and index < tests:
            target = high - index * step
            targets[k] = (target, nominal + sign * (distance - target))
        elif k >= first:
            target = high - (tests - 1) * step
        else:
            target = None
        edges.append(nominal if target is None else nominal + sign * (distance - target))
    return bits, edges, targets


def ladder_deck(corner, levels, crossing, windows):
    vcc = corner.vcc
    plan = {}
    lines = []
    stop = 0.0
    for stream in STREAMS:
        shape = crossing["stream"][stream]
        side = LADDERS[stream]
        distance = min(crossing["distance"][(stream, side, branch)] for branch in BRANCHES)
        bits, edges, targets = ladder_edges(shape["phase"], side, distance, windows[stream])
        stop = max(stop, max(time for _, time in targets.values()) + 2 * DIVIDED_PERIOD)
        plan[stream] = {"bits": bits, "targets": targets, "side": side}
        lines.append(differential_source(f"l{stream}", f"{INPUTS[stream]}p", f"{INPUTS[stream]}n", bits, edges,
                                         shape["edge"] / 0.6, shape["high"], shape["low"], SOURCE_OHMS[stream]))
    circuit = f"""* Sawrex demultiplexer capture margins, corner {corner.name}
{header(corner, levels)}

* solver
* The operating point converges with vbh and vgn set from a run of the bias block alone.
* With the charge tolerance of 1e-15 C that every deck carries, this deck stopped with
* "Timestep too small" at ss_cold; 1e-16 C carries it through.
.option klu itl1=1000 noopiter chgtol=1e-16

* supplies
Vcc vcc 0 {vcc}
Vdd vdd 0 {corner.vdd}
Iref 0 iref 100u
Xbias iref vbh vgn vcm vcc 0 bias

* divider clock: pair 0 through its second buffer, loaded as in rx_cml
{clock_pair('ck0', 0, vcc)}
Xcb0 ck0p ck0n k0p k0n vbh vgn vcc vdd 0 clk_buf
Xcd0p k0p 0 cparasitic c=78f           ; six clock pairs and 150 um
Xcd0n k0n 0 cparasitic c=78f

* streams from sources of the impedance of the realign flip-flop, the sampler slave and
* the call latch, with the levels and edges that the crossing deck measured
{chr(10).join(lines)}

* divider, 1:2 demultiplexers and converters, as in rx_cml
Xdiv k0p k0n hp hn vbh vgn vcc vdd 0 cml_div2
{chr(10).join(f"Xdm{k} {name}p {name}n hp hn y{k}0p y{k}0n y{k}1p y{k}1n vbh vgn vcc vdd 0 cml_demux2" for k, name in enumerate(INPUTS))}
{chr(10).join(f"Xcv{2 * k + j} y{k}{j}p y{k}{j}n o{2 * k + j} vbh vgn vcc vdd 0 cml2cmos" for k in range(5) for j in range(2))}
Xcvc hp hn ckc vbh vgn vcc vdd 0 cml2cmos
"""
    lets = {"div": "v(hp) - v(hn)", "k0": "v(k0p) - v(k0n)"}
    for stream, name in enumerate(INPUTS):
        lets[f"in{stream}"] = f"v({name}p) - v({name}n)"
        for branch in BRANCHES:
            lets[f"y{stream}{branch}"] = f"v(y{stream}{branch}p) - v(y{stream}{branch}n)"
    return circuit, lets, f"tran 1p {stop:.4e} 0 5p", plan


def analyse_ladder(table, plan):
    """Requirement of every ladder: the least distance that passed above every failure."""
    time = table["time"]
    divider_edges, divider_sense, _ = divider_timing(table, LADDER_FROM)
    found = {}
    for stream in STREAMS:
        side = plan[stream]["side"]
        bits = plan[stream]["bits"]
        edges, _ = crossings(time, table[f"in{stream}"], 0.0, 0, after=LADDER_FROM - CLOCK_PERIOD)
        tests = {branch: ([], []) for branch in BRANCHES}
        for k, (target, placed) in plan[stream]["targets"].items():
            if len(edges) == 0 or np.min(np.abs(edges - placed)) > CLOCK_PERIOD / 4:
                raise TimingError(f"stream {stream} has no edge near bit {k}")
            edge = edges[np.argmin(np.abs(edges - placed))]

            # the capture the edge approaches, and the bit it must take
            aim = placed + target if side == "setup" else placed - target
            index = int(np.argmin(np.abs(divider_edges - aim)))
            capture, sense = divider_edges[index], divider_sense[index]
            bit = k if side == "setup" else k - 1
            if capture + read_delay(sense) > time[-1]:
                raise TimingError(f"stream {stream} bit {k} is captured after the run")
            seen = sample(time, table[f"y{stream}{1 if sense > 0 else 0}"], [capture + read_delay(sense)])[0]
            distances, passed = tests[1 if sense > 0 else 0]
            distances.append(capture - edge if side == "setup" else edge - capture)
            passed.append(bool(seen == bits[bit]))
        for branch in BRANCHES:
            distances, passed = tests[branch]
            if not distances:
                raise TimingError(f"stream {stream} tested no capture in branch q{branch}")
            value, highest = requirement(distances, passed)
            found[(stream, side, branch)] = {"requirement": value, "highest_failure": highest,
                                             "tests": len(distances), "top": max(distances)}
            shown = "none" if highest is None else f"{highest * 1e12:.1f} ps"
            log(f"ladder {stream} {side} q{branch}: {len(distances)} tests from {max(distances) * 1e12:.1f} to "
                f"{min(distances) * 1e12:.1f} ps, highest failure {shown}, requirement {value * 1e12:.1f} ps")
    return found


# Converter output impedance

def converter_ohms(corner, levels):
    """Output resistance of cml2cmos in both states, from one converter with and one without a probe current.

    The inputs sit at the demux levels behind the 500 ohm of a demux latch load.
    """
    deck = os.path.join(corner.folder, "converter.sp")
    output, cpu = spice.run_with_fallback(deck, f"""* Sawrex converter output resistance, corner {corner.name}
{header(corner, levels)}
.option klu itl1=1000 noopiter rshunt=1e9 chgtol=1e-16
Vcc vcc 0 {corner.vcc}
Vdd vdd 0 {corner.vdd}
Iref 0 iref 100u
Xbias iref vbh vgn vcm vcc 0 bias
Vhigh highs 0 {corner.vcc}
Vlow lows 0 {corner.vcc - CALL_SWING:.4f}
Rhigh highs high 500
Rlow lows low 500
Xone high low one vbh vgn vcc vdd 0 cml2cmos
Xoneprobe high low oneprobe vbh vgn vcc vdd 0 cml2cmos
Xzero low high zero vbh vgn vcc vdd 0 cml2cmos
Xzeroprobe low high zeroprobe vbh vgn vcc vdd 0 cml2cmos
Ione 0 oneprobe {PROBE_CURRENT}
Izero 0 zeroprobe {PROBE_CURRENT}
.control
op
let one_v = v(one)
let zero_v = v(zero)
let one_ohm = abs(v(oneprobe) - v(one)) / {PROBE_CURRENT}
let zero_ohm = abs(v(zeroprobe) - v(zero)) / {PROBE_CURRENT}
echo "one_v = $&one_v"
echo "zero_v = $&zero_v"
echo "one_ohm = $&one_ohm"
echo "zero_ohm = $&zero_ohm"
.endc
.end
""", corner.folder, log=log)
    found = spice.figures(output)
    missing = [name for name in ("one_v", "zero_v", "one_ohm", "zero_ohm") if name not in found]
    if missing:
        raise spice.SimulationError(f"the converter run printed no {', '.join(missing)}")
    high, low = max(found["one_v"], found["zero_v"]), min(found["one_v"], found["zero_v"])
    if high < 0.9 * corner.vdd or low > 0.1 * corner.vdd:
        raise spice.SimulationError(f"the converter outputs sit at {low:.3f} and {high:.3f} V, not at the rails")
    return 0.5 * (found["one_ohm"] + found["zero_ohm"]), cpu


# CMOS deck: the divider chain and the 1:8 demultiplexers alone

def clock_source(crossing, ohms, vdd):
    """The converted 2 GHz clock from a source of the converter's impedance, first rising at CMOS_START."""
    clock = crossing["clock"]
    rise, fall = clock["rise"] / 0.6, clock["fall"] / 0.6
    width = clock["high"] - (rise + fall) / 2
    return f"""Vckc ckcs 0 PULSE(0 {vdd} {CMOS_START - rise / 2:.5e} {rise:.4e} {fall:.4e} {width:.5e} {DIVIDED_PERIOD:.4e})
Rckc ckcs ckc {ohms:.4g}
Xwckc ckc 0 cparasitic c=10f           ; the converter's own 50 um"""


def data_source(name, node, bits, edges, launch, ohms, vdd):
    """One converted stream; bit k starts at edges[k - 1], its ramps shaped as the crossing deck measured."""
    rise, fall = launch["rise_time"] / 0.6, launch["fall_time"] / 0.6
    times, values = [0.0], [vdd if bits[0] else 0.0]
    level = bits[0]
    for bit, edge in zip(bits[1:], edges):
        if bit != level:
            ramp = rise if bit else fall
            times += [edge - ramp / 2, edge + ramp / 2]
            values += [values[-1], vdd if bit else 0.0]
            level = bit
    return f"""V{name} {name}s 0 {pwl(times, values)}
R{name} {name}s {node} {ohms:.4g}
Xw{name} {node} 0 cparasitic c=10f            ; the converter's own 50 um"""


def cmos_deck(corner, crossing, ohms, streams, stop, title):
    """streams: [(node name, source lines)], each into a full 1:8 demux; the rest of the ten are clock loads."""
    vdd = corner.vdd
    demuxes = []
    for index, (node, source) in enumerate(streams):
        demuxes.append(source)
        demuxes.append(f"Xdm{index} {node} ckd clk250 " + " ".join(f"w{index}{k}" for k in range(8))
                       + " vdd 0 cmos_demux8")
        demuxes += [f"Xcw{index}{k} w{index}{k} 0 cparasitic c=10f          ; 50 um to the logic" for k in range(8)]
    loads = [f"Xlb{k} ckd clk250 cks{k} clks{k} vdd 0 cmos_demux8_clocks" for k in range(len(streams), 10)]
    circuit = f"""* Sawrex CMOS 1:8 demultiplexer, {title}, corner {corner.name}
{header(corner)}
.option klu

* supply
Vdd vdd 0 {vdd}

* converted divider clock
{clock_source(crossing, ohms, vdd)}

* divider chain
Xdiv8 ckc ckd clk250 vdd 0 cmos_div8

* 1:8 demultiplexers on converted streams, and the clock buffers of the others
{chr(10).join(demuxes)}
{chr(10).join(loads)}
"""
    lets = {"clk250": "v(clk250)", "cks": "v(xdm0.cks)", "first": "v(xdm0.s0)"}
    for index, (node, _) in enumerate(streams):
        lets[f"d{index}"] = f"v({node})"
        for k in range(8):
            lets[f"w{index}{k}"] = f"v(w{index}{k})"
    return circuit, lets, f"tran 1p {stop:.4e} 0 {CMOS_STEP:.1e}"


def launch_offset(crossing, reference):
    launch = crossing["launch"][reference]
    return 0.5 * (launch["rise"] + launch["fall"])


def search_plan(crossing, setup_targets, hold_targets):
    """Alternating bits whose edges test the first stage; slots in threes: setup, hold, spare.

    Bit m starts at CMOS_START + m periods + the launch offset, as the crossing deck measured
    it, and is captured the clock path delay after the converted clock edge. A setup test
    moves the start of its slot to `target` before its capture, a hold test moves the end of
    its slot to `target` after it; the spare slot keeps the tests apart. Returns (bits,
    edges, nominal starts by bit, tests).
    """
    count = 3 * len(setup_targets) + SEARCH_LEAD + 2
    offset = launch_offset(crossing, REFERENCE_STREAM)
    into = (crossing["clock"]["to_cks"] - offset) % DIVIDED_PERIOD
    starts = [CMOS_START + m * DIVIDED_PERIOD + offset for m in range(count)]
    edges = list(starts[1:])
    tests = []
    for index, (setup, hold) in enumerate(zip(setup_targets, hold_targets)):
        slot = SEARCH_LEAD + 3 * index
        edges[slot - 1] = starts[slot] + into - setup
        edges[slot + 1] = starts[slot + 1] + into + hold
        tests.append((slot, "setup", setup))
        tests.append((slot + 1, "hold", hold))
    bits = np.arange(count) % 2
    return bits, edges, starts, tests


def analyse_search(table, bits, starts, tests, vdd):
    """Pin distance and result of every test in one search run."""
    time = table["time"]
    half = vdd / 2
    clock_rises, _ = crossings(time, table["cks"], half, 1)
    data_edges, _ = crossings(time, table["d0"], half, 0)
    if len(data_edges) == 0:
        raise TimingError("the search data never moves")
    results = []
    for slot, side, target in tests:
        # the capture of this slot, the first clock edge after its nominal start
        following = clock_rises[clock_rises > starts[slot]]
        if len(following) < 2 or following[0] > starts[slot] + DIVIDED_PERIOD:
            raise TimingError(f"search slot {slot} has no capture inside it")
        capture = following[0]
        placed = capture - target if side == "setup" else capture + target
        edge = data_edges[np.argmin(np.abs(data_edges - placed))]
        if abs(edge - placed) > DIVIDED_PERIOD / 4:
            raise TimingError(f"no data edge near the {side} test of slot {slot}")
        seen = sample(time, table["first"], [following[1] - 20e-12], half)[0]
        distance = capture - edge if side == "setup" else edge - capture
        results.append((side, distance, bool(seen == bits[slot])))
        log(f"  slot {slot} {side}: aimed at {target * 1e12:.1f} ps, edge {edge * 1e12:.1f} ps, capture "
            f"{capture * 1e12:.1f} ps, distance {distance * 1e12:.1f} ps, {'passed' if seen == bits[slot] else 'failed'}")
    return results


def next_targets(passes, fails, count, window):
    """Evenly spaced targets between the highest failure and the least pass above it."""
    low, high = window
    if fails:
        low = max(fails)
    above = [value for value in passes if value > low]
    if above:
        high = min(above)
    return list(np.linspace(high, low, count + 2)[1:-1])


def search_cmos(corner, crossing, ohms):
    """Setup and hold requirement of the first stage, searched on the CMOS blocks alone."""
    found = {side: ([], []) for side in ("setup", "hold")}
    cpu = 0.0
    peaks = []
    setup_targets = next_targets([], [], SEARCH_POINTS, SEARCH_WINDOW["setup"])
    hold_targets = next_targets([], [], SEARCH_POINTS, SEARCH_WINDOW["hold"])
    for run in range(SEARCH_RUNS):
        bits, edges, starts, tests = search_plan(crossing, setup_targets, hold_targets)
        source = data_source("vsearch", "din", bits, edges, crossing["launch"][REFERENCE_STREAM], ohms, corner.vdd)
        stop = starts[-1] + 2 * DIVIDED_PERIOD
        circuit, lets, analysis = cmos_deck(corner, crossing, ohms, [("din", source)], stop, "first-stage search")
        table, deck_peaks, deck_cpu = run_deck(corner, f"search{run}", circuit, lets, analysis)
        cpu += deck_cpu
        peaks.append(deck_peaks)
        for side, distance, passed in analyse_search(table, bits, starts, tests, corner.vdd):
            found[side][0 if passed else 1].append(distance)
        for side in ("setup", "hold"):
            passes, fails = found[side]
            log(f"search {run} {side}: passed at " + " ".join(f"{value * 1e12:.1f}" for value in sorted(passes))
                + " ps, failed at " + " ".join(f"{value * 1e12:.1f}" for value in sorted(fails)) + " ps")
        setup_targets = next_targets(*found["setup"], SEARCH_POINTS, SEARCH_WINDOW["setup"])
        hold_targets = next_targets(*found["hold"], SEARCH_POINTS, SEARCH_WINDOW["hold"])
    result = {}
    for side in ("setup", "hold"):
        passes, fails = found[side]
        if not fails:
            raise TimingError(f"the first-stage {side} search found no failure; widen its window")
        distances = passes + fails
        value, highest = requirement(distances, [True] * len(passes) + [False] * len(fails))
        result[side] = {"requirement": value, "highest_failure": highest}
    return result, cpu, peaks


def bits_run(corner, crossing, ohms):
    """PRBS7 at 2 Gb/s into two 1:8 demuxes, launched as the crossing deck measured.

    Returns the errors, the bits compared, the stress peaks, the CPU time and the word
    timing (word_timing) of the run.
    """
    streams = []
    sent = {}
    count = int((CMOS_START + BITS_STOP) / DIVIDED_PERIOD) + 2
    for index, reference in enumerate(BITS_STREAMS):
        launch = crossing["launch"][reference]
        bits = prbs(7, count + BITS_OFFSETS[index])[BITS_OFFSETS[index]:]
        edges = []
        for k in range(1, count):
            offset = launch["rise"] if bits[k] > bits[k - 1] else launch["fall"]
            edges.append(CMOS_START + k * DIVIDED_PERIOD + offset)
        sent[index] = np.concatenate([prbs(7, 127)] * 8)
        streams.append((f"din{index}", data_source(f"vdata{index}", f"din{index}", bits, edges, launch, ohms,
                                                    corner.vdd)))
    circuit, lets, analysis = cmos_deck(corner, crossing, ohms, streams, CMOS_START + BITS_STOP, "PRBS7")
    analysis = analysis.replace(f"0 {CMOS_STEP:.1e}", f"0 {BITS_STEP:.1e}")
    table, peaks, cpu = run_deck(corner, "bits", circuit, lets, analysis)

    # words a quarter of the way into each CLK250 period, from the first whose shift register held sent bits
    time = table["time"]
    half = corner.vdd / 2
    rises, _ = crossings(time, table["clk250"], half, 1, after=CMOS_START + 8.5 * DIVIDED_PERIOD)
    rises = rises[rises + WORD_READ <= time[-1]]
    errors = compared = 0
    offsets = {}
    for index in range(len(streams)):
        words = np.column_stack([sample(time, table[f"w{index}{k}"], rises + WORD_READ, half) for k in range(8)])
        received = words.reshape(-1)
        wrong, bits_compared, offset = measure.compare_bits(received, sent[index][BITS_OFFSETS[index]:], 8)
        log(f"bits run, stream {index}: {len(words)} words, "
            f"{'no alignment' if offset is None else f'aligned at bit {offset}'}, {wrong} errors in {bits_compared}")
        errors += wrong
        compared += bits_compared
        offsets[index] = offset
    timing = word_timing(table, rises, offsets, crossing, half)
    return errors, compared, peaks, cpu, timing


def word_timing(table, rises, offsets, crossing, half):
    """When the words come out: DATA after CLK250, and CLK250 after the oldest bit of each stream.

    rises are the CLK250 edges whose words were read and offsets the index of the first
    word's oldest bit (q0) in each stream's bits. Bit m of a stream starts at CMOS_START +
    m divided periods + the mean launch offset of its stream.
    """
    time = table["time"]
    outputs = [table[f"w{index}{k}"] for index in offsets for k in range(8)]
    after = output_delays(time, table["clk250"], outputs, half, after=rises[0] - DIVIDED_PERIOD)
    if after.max() >= WORD_READ:
        raise TimingError(f"a word output moves {after.max() * 1e12:.0f} ps after CLK250, after the word is read")
    oldest = {}
    for index, offset in offsets.items():
        if offset is None:
            raise TimingError(f"stream {index} of the bits run never aligned, so its words can't be timed")
        start = CMOS_START + launch_offset(crossing, BITS_STREAMS[index])
        waits = rises - (start + (offset + 8 * np.arange(len(rises))) * DIVIDED_PERIOD)
        if np.ptp(waits) > 5e-12:
            raise TimingError(f"the words of stream {index} leave from {waits.min() * 1e12:.1f} to "
                              f"{waits.max() * 1e12:.1f} ps after their oldest bit, not at one time")
        oldest[BITS_STREAMS[index][1]] = float(np.mean(waits))
    return {"after_clk250": after, "oldest_bit": oldest}


def sample_to_data(crossing, waits):
    """Time from the sample of a frame's oldest bit to the CLK250 edge that puts the frame on DATA.

    Each branch of the demux on r0 adds its sample-to-converted-bit delay (sample_delays) to
    the wait of its oldest word bit, from the bits run or from the latency deck itself
    (word_waits). The frame's oldest bit is the earlier of the two, so the longer time counts.
    """
    found = {branch: crossing["sample_delay"][branch] + waits[branch] for branch in waits}
    if set(found) != set(BRANCHES):
        raise TimingError(f"the latency needs both branches of the demux on r0, not {sorted(found)}")
    for branch, value in sorted(found.items()):
        log(f"oldest q{branch} bit of a word: {value * 1e9:.3f} ns from its sample to CLK250")
    return max(found.values())


def latency(corner):
    """Sample-to-DATA time and CLK250 cycles at the corner from the latency deck.

    Runs the bias block and the latency deck in corner.folder. Returns a dict with
    latency_s, cycles, fraction, vce_peak_v, lv_peak_v and cpu_s.
    """
    levels = bias_levels(corner)
    circuit, lets, analysis, samples = latency_deck(corner, levels)
    table, (vce, lv), cpu = run_deck(corner, "latency", circuit, lets, analysis)
    found = analyse_latency(table, corner.vdd, samples)
    cycles, fraction = clock_cycles(found, WORD_PERIOD)
    log(f"latency deck: a frame's oldest sample reaches DATA {found * 1e9:.3f} ns later, {fraction:.3f} "
        f"CLK250 cycles, so the logic waits {cycles}")
    return {"latency_s": found, "cycles": cycles, "fraction": fraction, "vce_peak_v": vce, "lv_peak_v": lv,
            "cpu_s": cpu}


def worst_side(found, side):
    """Least margin of one side over every stream and branch."""
    return worst([value for (_, kind, _), value in found.items() if kind == side])


def margins(distances, requirements, source):
    """Margin of every capture: its nominal distance less the requirement that applies to it."""
    result = {}
    for (stream, side, branch), distance in distances.items():
        result[(stream, side, branch)] = distance - requirements[source(stream, side, branch)]
    return result


def main():
    parser = argparse.ArgumentParser(description="Sawrex demultiplexer bench")
    add_corner_arguments(parser)
    parser.add_argument("--stop-after", choices=["crossing", "ladder", "search"], help="stop after one part, for hand runs")
    arguments = parser.parse_args()
    corner = Corner(arguments)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = 0.0
    peaks = []

    # crossing: the slice's own sources through the demuxes into the CMOS clock path
    levels = bias_levels(corner)
    log(f"bias block alone: vbh {levels['vbh']:.3f} V, vgn {levels['vgn']:.3f} V")
    circuit, lets, analysis = crossing_deck(corner, levels)
    table, deck_peaks, deck_cpu = run_deck(corner, "crossing", circuit, lets, analysis)
    cpu += deck_cpu
    peaks.append(deck_peaks)
    crossing = analyse_crossing(table, corner.vdd)
    log(f"divider delay {crossing['tdiv'] * 1e12:.1f} ps, converted clock high for "
        f"{crossing['clock']['high'] * 1e12:.1f} ps, {crossing['clock']['to_cks'] * 1e12:.1f} ps to the first stages")
    for stream, shape in crossing["stream"].items():
        log(f"stream {stream} ({STREAMS[stream]}): edges {shape['phase'] * 1e12:.1f} ps after pair 0 rises, "
            f"{shape['edge'] * 1e12:.1f} ps from 20 to 80 %, {shape['low']:.3f} to {shape['high']:.3f} V")
    if arguments.stop_after == "crossing":
        return 0

    # CML captures: ladders toward each capture from sources of CML impedance
    windows = {stream: LADDER_WINDOWS[LADDERS[stream]] for stream in STREAMS}
    for attempt in range(LADDER_RUNS):
        circuit, lets, analysis, plan = ladder_deck(corner, levels, crossing, windows)
        table, deck_peaks, deck_cpu = run_deck(corner, f"ladder{attempt}", circuit, lets, analysis)
        cpu += deck_cpu
        peaks.append(deck_peaks)
        ladder = analyse_ladder(table, plan)
        missed = [stream for stream in STREAMS
                  if any(ladder[(stream, LADDERS[stream], branch)]["highest_failure"] is not None
                         and ladder[(stream, LADDERS[stream], branch)]["highest_failure"]
                         >= ladder[(stream, LADDERS[stream], branch)]["top"] for branch in BRANCHES)]
        if not missed:
            break
        for stream in missed:
            high, step, tests = windows[stream]
            windows[stream] = (high + step * tests, step, tests)
            log(f"ladder {stream} failed at its first step; its window moves up to {windows[stream][0] * 1e12:.0f} ps")
    else:
        raise TimingError(f"the ladders of streams {missed} still fail at their first step")
    requirements = {key: value["requirement"] for key, value in ladder.items()}
    cml = margins(crossing["distance"], requirements,
                  lambda stream, side, branch: (REQUIREMENT_FROM[side][stream], side, branch))
    if arguments.stop_after == "ladder":
        return 0

    # CMOS captures: the first stage searched on the CMOS blocks alone
    ohms, deck_cpu = converter_ohms(corner, levels)
    cpu += deck_cpu
    log(f"converter output resistance {ohms:.0f} ohm")
    search, deck_cpu, deck_peaks = search_cmos(corner, crossing, ohms)
    cpu += deck_cpu
    peaks += deck_peaks
    cmos = margins(crossing["cmos"], {side: value["requirement"] for side, value in search.items()},
                   lambda stream, side, branch: side)
    if arguments.stop_after == "search":
        return 0

    # PRBS7 through the CMOS blocks alone
    errors, bits, deck_peaks, deck_cpu, timing = bits_run(corner, crossing, ohms)
    cpu += deck_cpu
    peaks.append(deck_peaks)
    latency = sample_to_data(crossing, timing["oldest_bit"])
    cycles, fraction = clock_cycles(latency, WORD_PERIOD)
    log(f"a frame's oldest sample reaches DATA {latency * 1e9:.3f} ns later, {fraction:.3f} CLK250 cycles, "
        f"so the logic waits {cycles}")

    # figures
    figure("tdiv_ps", crossing["tdiv"] * 1e12)
    for (stream, side, branch), value in cml.items():
        figure(f"cml_{INPUTS[stream]}_q{branch}_{side}_ps", value * 1e12)
    for (stream, side, branch), value in cmos.items():
        figure(f"cmos_{INPUTS[stream]}_q{branch}_{side}_ps", value * 1e12)
    for kind, found in (("cml", cml), ("cmos", cmos)):
        for side in ("setup", "hold"):
            figure(f"{kind}_{side}_ps", worst_side(found, side) * 1e12)
    figure("crossing_errors", crossing["errors"])
    figure("crossing_captures", crossing["captures"])
    figure("errors", errors)
    figure("bits", bits)
    figure("data_after_clk250_min_ps", timing["after_clk250"].min() * 1e12)
    figure("data_after_clk250_max_ps", timing["after_clk250"].max() * 1e12)
    figure("sample_to_data_ns", latency * 1e9)
    figure("sample_to_data_cycles", cycles)
    figure("vce_peak_v", max(vce for vce, _ in peaks))
    figure("lv_peak_v", max(lv for _, lv in peaks))
    used = resource.getrusage(resource.RUSAGE_SELF)
    figure("cpu_s", cpu + used.ru_utime + used.ru_stime - own.ru_utime - own.ru_stime)
    return 0


if __name__ == "__main__":
    sys.exit(main())
