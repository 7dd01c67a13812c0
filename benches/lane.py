#!/usr/bin/env python3
# Lane bench
import argparse
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from benches import measure, spice  # noqa: E402
from benches.corner import Corner, bias_levels, includes, nodesets, pwl  # noqa: E402
from benches.prbs import prbs  # noqa: E402
from model import codes, pulse  # noqa: E402
from model.blocks import front_end_responses, sampler_instant  # noqa: E402

UI = 62.5e-12
CLOCK_PERIOD = 4 * UI
CODE_STEP = 2 * UI / 64
BIT_RATE = 1 / UI
LANE_UI = 224
SETTLE_BITS = 32
LATENCY = 4 * CLOCK_PERIOD
CLOCK_START = 2.0e-9
EDGE = 20e-12
TX_SWING = 0.8
TX_COMMON = 1.0
CLOCK_SWING = 0.3
PAD_CAPACITANCE = 200e-15
ESD_CAPACITANCE = 63e-15

def log(message):
    print(f"lane: {message}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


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


def first_crossing(code):
    """Time of pair 0's first rising crossing at the clock source, after CLOCK_START.

    The clocks stand still until then, while the first bits cross the channel, so the
    simulator can take long steps.
    """
    phase = (CLOCK_PERIOD / 2 + code * CODE_STEP) % CLOCK_PERIOD
    return phase + np.ceil((CLOCK_START + EDGE - phase) / CLOCK_PERIOD) * CLOCK_PERIOD


def static_bits(name, value, width, vdd):
    return [f"V{name}{bit} {name}{bit} 0 {vdd if (value >> bit) & 1 else 0}" for bit in range(width)]


PROBES = {
    "pad": "v(rxp) - v(rxn)",
    "samp": "v(xdut.sp) - v(xdut.sn)",
    "div": "v(xdut.hp) - v(xdut.hn)",
    "call": "v(xdut.callp) - v(xdut.calln)",
    "icc": "-i(vcc)",
    "idd": "-i(vdd)",
}
for _k in range(4):
    PROBES[f"d{_k}"] = f"v(xdut.d{_k}p) - v(xdut.d{_k}n)"
    PROBES[f"e{_k}"] = f"v(xdut.e{_k}p) - v(xdut.e{_k}n)"
for _k in range(5):
    for _j in range(2):
        PROBES[f"y{_k}{_j}"] = f"v(xdut.y{_k}{_j}p) - v(xdut.y{_k}{_j}n)"


def lane_deck(corner, code, boost, bits, start, stop, table, levels):
    times, positive, negative = transmitter_waveforms(bits, start)
    trims = []
    for sampler in range(4):
        trims += [f"t{sampler}{bit}" for bit in range(5)]
    lets = "\n".join(f"let {name} = {expression}" for name, expression in PROBES.items())
    names = " ".join(PROBES)
    return f"""* Sawrex lane, PRBS7 at 16 Gb/s, corner {corner.name}
{includes(corner)}
.include {ROOT}/channel/channel.sp

* supplies
Vcc vcc 0 {corner.vcc}
Vdd vdd 0 {corner.vdd}
Vtxs vtx 0 {corner.vcc}
Iref 0 iref 100u

* operating point and solver
* The bias lines and the pads are set from a run of the bias block alone, without which
* the operating point of the whole lane does not converge. Gmin stepping also needs a
* 10 Mohm shunt on every node, which draws about 0.2 uA a node. KLU, although faster,
* found no operating point once vcm sat at its true level, so the default solver runs.
* The looser vntol and abstol (10 uV, 0.1 nA) cut the run time by a tenth.
.option rshunt=1e7 vntol=1e-5 abstol=1e-10
{nodesets(levels, 'xdut.')}

* transmitter: zero differential at the operating point, pattern from one UI on
Vtxp txsp 0 {pwl(times, positive)}
Vtxn txsn 0 {pwl(times, negative)}
Rtxp txsp txp 50
Rtxn txsn txn 50
Xtxep vtx txp 0 diodevdd_2kv
Xtxsp vtx txp 0 diodevss_2kv
Xtxen vtx txn 0 diodevdd_2kv
Xtxsn vtx txn 0 diodevss_2kv
Xtxcp txp 0 cparasitic c={PAD_CAPACITANCE - ESD_CAPACITANCE:.4g}
Xtxcn txn 0 cparasitic c={PAD_CAPACITANCE - ESD_CAPACITANCE:.4g}

* board coupling at the transmitter, then the channel
* With the capacitors between the channel and the pads, the transient stalls in its first
* picoseconds, so they sit at the transmitter end of the line.
Cacp txp chp 100n
Cacn txn chn 100n
Xchannel chp chn rxp rxn channel

* clocks
{clock_sources(code, corner)}

* controls
Vmute mute 0 0
{chr(10).join(static_bits('b', boost, 3, corner.vdd))}
{chr(10).join(f'V{name} {name} 0 0' for name in trims)}

* receiver and its CMOS loads
Xdut rxp rxn ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n iref mute b0 b1 b2
+ {' '.join(trims)}
+ o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 ckc vcc vdd 0 rx_cml
* The first stages of the 1:8 demuxes draw from their own supply, because the energy
* figure takes the whole 1:8 demuxes from the demux run.
Vddl vddl 0 {corner.vdd}
{chr(10).join(f'Xload{k} o{k} ckc q{k} vddl 0 cmos_dff' for k in range(10))}

.tran 0.5p {stop:.5e} 0 10p
.control
run
{lets}
linearize {names}
set wr_singlescale
set wr_vecnames
wrdata {table} {names}
.endc
.end
"""


def rising_crossings(time, voltage, after=0.0):
    """Times where a differential signal rises through zero."""
    sign = voltage > 0
    index = np.nonzero(~sign[:-1] & sign[1:])[0]
    crossings = time[index] - voltage[index] * (time[index + 1] - time[index]) / (
        voltage[index + 1] - voltage[index]
    )
    return crossings[crossings > after]


def demux_bits(table, settle_time):
    """Data at the CML 1:2 outputs, one 8-bit word a ÷2 cycle, in time order."""
    time = table["time"]
    edges = rising_crossings(time, table["div"], after=settle_time)
    samples = edges + CLOCK_PERIOD
    samples = samples[samples < time[-1]]
    words = []
    for when in samples:
        earlier = [np.interp(when, time, table[f"y{k}0"]) > 0 for k in range(4)]
        later = [np.interp(when, time, table[f"y{k}1"]) > 0 for k in range(4)]
        words.append(earlier + later)
    return np.array(words, dtype=np.int8).reshape(-1), edges


def decide(votes, transitions, previous):
    """The phase rule: up above the window, down below it, toggle with no transition, else hold."""
    if votes > 0:
        return 1
    if votes < 0:
        return 0
    if transitions == 0:
        return 1 - previous
    return previous


def rule_mismatches(table, code, settle_time):
    """Calls of the transistor phase decision against the rule applied to its own samples.

    Groups are checked from the first one whose clock comes after the settling time.
    """
    time = table["time"]
    first = first_crossing(code)
    first += np.ceil(max(0.0, settle_time - first) / CLOCK_PERIOD) * CLOCK_PERIOD
    groups = []
    group = 0
    while True:
        start = first + group * CLOCK_PERIOD
        # each sampler output holds from its clock plus tcq; read it 150 ps after its clock
        reads = {}
        for k in range(4):
            reads[f"d{k}"] = start + k * UI + 150e-12
            reads[f"e{k}"] = start + k * UI + UI / 2 + 150e-12
        reads["next"] = start + CLOCK_PERIOD + 150e-12
        # the comparators clock on pair 3 one cycle later; the call holds for a cycle after it
        call_time = start + 1.5 * UI + CLOCK_PERIOD + 150e-12
        if call_time + CLOCK_PERIOD > time[-1]:
            break
        data = [int(np.interp(reads[f"d{k}"], time, table[f"d{k}"]) > 0) for k in range(4)]
        data.append(int(np.interp(reads["next"], time, table["d0"]) > 0))
        edges = [int(np.interp(reads[f"e{k}"], time, table[f"e{k}"]) > 0) for k in range(4)]
        call = int(np.interp(call_time, time, table["call"]) > 0)
        groups.append((data, edges, call))
        group += 1
    mismatches = 0
    checked = 0
    ups = 0
    downs = 0
    for index in range(1, len(groups)):
        data, edges, call = groups[index]
        previous = groups[index - 1][2]
        votes = 0
        transitions = 0
        for k in range(4):
            if data[k] != data[k + 1]:
                transitions += 1
                votes += 1 if edges[k] == data[k] else -1
        expected = decide(votes, transitions, previous)
        mismatches += int(expected != call)
        checked += 1
        ups += int(votes > 0)
        downs += int(votes < 0)
    return mismatches, checked, ups, downs


def run_lane(corner, code, boost):
    levels = bias_levels(corner)
    log(f"bias block alone: vbh {levels['vbh']:.3f} V, vgn {levels['vgn']:.3f} V, "
        f"vcm {levels['vcm']:.3f} V")
    bits = prbs(7, LANE_UI)
    start = UI
    stop = start + LANE_UI * UI
    table_name = "lane.tsv"
    deck = os.path.join(corner.folder, "lane.sp")
    with open(deck, "w") as handle:
        handle.write(lane_deck(corner, code, boost, bits, start, stop, table_name, levels))
    log(f"running the lane deck at {corner.name}: {LANE_UI} UI, rotator code {code}, boost {boost}")
    output = spice.run(deck, corner.folder, expect=[table_name])
    table = spice.read_table(os.path.join(corner.folder, table_name), ["time"] + list(PROBES))
    return bits, start, stop, table, output


def analyse_lane(corner, bits, start, stop, table, code, settle_time):
    time = table["time"]

    # bits at the CML 1:2 outputs
    received, _ = demux_bits(table, settle_time)
    sent = np.concatenate([bits, bits])
    errors, compared, offset = measure.compare_bits(received, sent, SETTLE_BITS)
    log(f"{len(received)} bits read after {settle_time * 1e9:.2f} ns, alignment "
        f"{'none' if offset is None else offset}, {errors} errors in {compared}")

    # calls against the rule
    mismatches, groups, ups, downs = rule_mismatches(table, code, settle_time)
    log(f"phase calls: {mismatches} differ from the rule in {groups} groups ({ups} up, {downs} down by votes)")

    # eye at the sampler inputs
    window = time >= settle_time
    lag = measure.best_lag(time[window], table["samp"][window], bits, start, UI,
                           np.arange(0, 64) * UI + UI / 2)
    delays = np.arange(lag - UI, lag + UI, 0.25e-12)
    height, width, delay = measure.eye_opening(
        time[window], table["samp"][window], bits, start, UI, delays
    )

    # pads over one PRBS7 period at the end of the run
    end = time[-1]
    pad = measure.mean_over(time, table["pad"], end - 127 * UI, end)

    # supplies over the compared window
    powers = [
        corner.vcc * measure.mean_over(time, table["icc"], settle_time, end),
        corner.vdd * measure.mean_over(time, table["idd"], settle_time, end),
    ]

    return {
        "errors": errors + mismatches,
        "bits": compared,
        "data_errors": errors,
        "rule_errors": mismatches,
        "groups": groups,
        "eye_height_mv": height * 1e3,
        "eye_width_ui": width,
        "eye_delay_ps": delay * 1e12,
        "pad_dc_mv": abs(pad) * 1e3,
        "lane_power_mw": sum(powers) * 1e3,
    }


def choose_codes(corner):
    """First model: boost and rotator codes from the channel and front-end responses."""
    from channel.make_channel import sdd21

    grid = pulse.frequency_grid(25e6, 100e9)
    channel = np.empty(len(grid), dtype=complex)
    channel[1:] = sdd21(grid[1:])
    channel[0] = channel[1].real
    receivers = [pulse.interpolate_response(f, h, grid) for f, h in front_end_responses(corner)]
    chosen, eyes = codes.best_boost(
        grid, channel, receivers, UI, EDGE, TX_SWING / 2, 25.0, PAD_CAPACITANCE
    )
    for eye in eyes:
        log(f"model eye at boost {eye.boost}: {eye.height * 1e3:.1f} mV, {eye.width:.3f} UI")
    instant, _ = sampler_instant(corner)
    code = codes.rotator_code(chosen.delay, UI, instant, CLOCK_PERIOD / 2, CODE_STEP, UI)
    log(f"model picks boost {chosen.boost} and rotator code {code} "
        f"(eye delay {chosen.delay * 1e12:.1f} ps, sampler instant {instant * 1e12:.1f} ps)")
    return chosen, code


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


def main():
    parser = argparse.ArgumentParser(description="Sawrex lane bench")
    parser.add_argument("mode", choices=["model", "lane"])
    parser.add_argument("--code", type=int, help="rotator code for a hand run")
    parser.add_argument("--boost", type=int, help="boost code for a hand run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--folder")
    parser.add_argument("--vcc", default="2.5")
    parser.add_argument("--vdd", default="1.2")
    parser.add_argument("--settle", type=float, default=3.2e-9, help="settling start for a hand run")
    arguments = parser.parse_args()
    corner = Corner(arguments)

    # hand runs may fix both codes and skip the model
    model_eye = None
    if arguments.code is not None and arguments.boost is not None:
        code, boost = arguments.code, arguments.boost
        log("codes given by hand; the model is not run")
    else:
        model_eye, code = choose_codes(corner)
        boost = model_eye.boost
        figure("model_height_mv", model_eye.height * 1e3)
        figure("model_width_ui", model_eye.width)
    figure("boost", boost)
    figure("rotator_code", code)
    if arguments.mode == "model":
        return 0

    bits, start, stop, table, output = run_lane(corner, code, boost)
    cpu = spice.cpu_seconds(output)
    log(f"the lane deck took {cpu:.1f} CPU seconds")

    # settle after the link's delay and the receiver's latency
    # The latency covers the sampler, the realign latch, the 1:2 demux and its output word.
    settle = arguments.settle
    if model_eye is not None:
        settle = start + model_eye.delay + LATENCY
    results = analyse_lane(corner, bits, start, stop, table, code, settle)

    # energy with the ten 1:8 demuxes and the divider chain
    divider, demux = demux_power(corner)
    results["cmos_power_mw"] = (divider + 10 * demux) * 1e3
    results["energy_pj"] = measure.energy_per_bit(
        [results["lane_power_mw"] * 1e-3, divider, 10 * demux], BIT_RATE)
    if model_eye is not None:
        results["model_height_err_pct"] = relative_error(model_eye.height * 1e3, results["eye_height_mv"])
        results["model_width_err_pct"] = relative_error(model_eye.width, results["eye_width_ui"])
    results["deck_cpu_s"] = cpu
    for name, value in results.items():
        figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
