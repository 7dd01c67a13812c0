#!/usr/bin/env python3
# Sampling instants bench
import argparse
import os
import resource
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from benches import spice, stress  # noqa: E402
from benches.corner import Corner, add_corner_arguments, bias_levels, includes  # noqa: E402
from model import codes  # noqa: E402

UI = codes.UNIT_INTERVAL
CLOCK_PERIOD = codes.CLOCK_PERIOD
SPACING = UI / 2
SAMPLERS = 8
EDGE = 20e-12
CLOCK_SWING = 0.3

# Each sampler's data edge has a slot of its own, 156.25 ps (five spacings) after the one
# before, so slot i falls on sampler 5i mod 8. Every measured edge rises and the data fall
# again half a slot later, so every edge has the same history and both levels last equally
# long. With the level toggling once a slot instead, the data samplers would all see rising
# edges and the edge samplers falling ones, and the masters' common offset would enter the
# spacing. Three lead pulses give the first edge the same history.
CLOCK_START = 0.2e-9
LEAD_CYCLES = 2
SLOT = 5 * SPACING
LEAD_PULSES = 3

# Bisection: six halvings of a 24 ps window leave a 0.375 ps bracket, an eighth of the limit.
STEPS = 6
HALF_WINDOW = 12e-12

# Slave outputs are read this long after their bench clock crossing, inside their hold.
SAMPLE_READ = 150e-12
DECISION_LEVEL = 0.1

# Data sources, open-circuit amplitude a side: 800 mVppd into the pads' 100 ohm, or 500 mVppd
# at the bank's bases at ctle2's output level
PAD_AMPLITUDE = 0.4
BANK_AMPLITUDE = 0.125
BANK_DROP = 0.15
BOOST = 0

# Centre of the bisection window: the source edge time after sampler k's bench clock
# crossing at which it decides, about 1 to 3 ps in the first slice runs at tt
EXPECTED = {"slice": 2e-12, "bank": 2e-12}

# Centre of the search for the data's crossing at the bank input, after its source edge:
# the front end takes 3 to 10 ps over the corners, the bank's bases alone about 5 ps
PATH_DELAY = 3e-12

# The bank alone is judged in a configuration where only the drawn front is a cell, so its
# slaves and the bias block come in as schematics from analog/.
BANK_LOADS = ["bias", "samp_slave"]

# Sampler k's slave output in rx_cml
OUTPUTS = ["d0", "e0", "d1", "e1", "d2", "e2", "d3", "e3"]


class InstantsError(ValueError):
    pass


def log(message):
    print(f"instants: {message}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# Slots and data

def slot(sampler):
    """Slot of sampler k's data edge; 5 is its own inverse modulo 8."""
    return (5 * sampler) % SAMPLERS


def clock_crossing(sampler):
    """Bench-source clock crossing on which sampler k decides in its slot, at rotator code 0."""
    return CLOCK_START + LEAD_CYCLES * CLOCK_PERIOD + slot(sampler) * SLOT


def data_levels(edges):
    """Times and normalised levels of the data: 0 for the operating point, then a pulse a slot."""
    edges = np.asarray(edges, dtype=float)
    if edges.shape != (SAMPLERS,) or not np.all(np.isfinite(edges)):
        raise InstantsError(f"{SAMPLERS} finite edge times are needed")
    order = sorted(range(SAMPLERS), key=slot)
    rises = list(edges[order][0] - SLOT * np.arange(LEAD_PULSES, 0, -1)) + list(edges[order])
    if np.any(np.diff(rises) < SLOT / 2 + 2 * EDGE) or rises[0] - SLOT / 2 < EDGE:
        raise InstantsError("data edges overlap, run out of order or start too early")
    times = [0.0, rises[0] - SLOT / 2 - EDGE / 2, rises[0] - SLOT / 2 + EDGE / 2]
    levels = [0.0, 0.0, -1.0]
    for rise in rises:
        times += [rise - EDGE / 2, rise + EDGE / 2, rise + SLOT / 2 - EDGE / 2, rise + SLOT / 2 + EDGE / 2]
        levels += [-1.0, 1.0, 1.0, -1.0]
    times.append(stop_time() + CLOCK_PERIOD)
    levels.append(-1.0)
    return times, levels


def stop_time():
    return max(clock_crossing(k) for k in range(SAMPLERS)) + SAMPLE_READ + 10e-12


# Decisions and bisection

def read_decisions(table, read_times=None, level=DECISION_LEVEL):
    """Whether sampler k took the high level after its own rising edge, from its slave output.

    `table` maps "time" and "out0".."out7" to arrays. An output nearer zero than `level`
    at its read time is undecided and fails.
    """
    if read_times is None:
        read_times = [clock_crossing(k) + SAMPLE_READ for k in range(SAMPLERS)]
    if len(read_times) != SAMPLERS:
        raise InstantsError(f"{SAMPLERS} read times are needed, not {len(read_times)}")
    if "time" not in table:
        raise InstantsError("the table has no time column")
    time = np.asarray(table["time"], dtype=float)
    if time.ndim != 1 or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise InstantsError("the table's time must rise")
    decisions = []
    for sampler, when in enumerate(read_times):
        name = f"out{sampler}"
        if name not in table:
            raise InstantsError(f"the table has no {name}")
        values = np.asarray(table[name], dtype=float)
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise InstantsError(f"{name} is not a finite column as long as time")
        if not time[0] <= when <= time[-1]:
            raise InstantsError(f"sampler {sampler} is read at {when * 1e12:.1f} ps, outside the run")
        value = float(np.interp(when, time, values))
        if abs(value) < level:
            raise InstantsError(f"sampler {sampler} is undecided at its read time ({value * 1e3:.1f} mV)")
        decisions.append(bool(value > 0))
    return decisions


def bisect(decide, centres, half_window=HALF_WINDOW, steps=STEPS, report=None):
    """50% edge time of every sampler, all bisected together.

    decide(edges) gives, for each sampler, whether it took the level after its edge, that
    is whether the edge came before its instant. Each bracket must end with both sides
    decided by a run; one still touching the window's end is undecided and fails.
    Returns the bracket midpoints and the last edges tried.
    """
    centres = np.asarray(centres, dtype=float)
    if centres.ndim != 1 or len(centres) == 0 or not np.all(np.isfinite(centres)):
        raise InstantsError("bisection centres must be a finite list")
    if steps < 1 or half_window <= 0:
        raise InstantsError("the bisection needs at least one step and a window")
    low = centres - half_window
    high = centres + half_window
    edges = centres.copy()
    for step in range(steps):
        edges = (low + high) / 2
        taken = decide(edges.copy())
        if len(taken) != len(centres):
            raise InstantsError(f"{len(taken)} decisions for {len(centres)} samplers")
        taken = np.array([bool(value) for value in taken])
        low = np.where(taken, edges, low)
        high = np.where(taken, high, edges)
        if report:
            report(step, edges, taken, high - low)
    stuck = [k for k in range(len(centres))
             if low[k] == centres[k] - half_window or high[k] == centres[k] + half_window]
    if stuck:
        raise InstantsError(f"undecided bisection for sampler {', '.join(str(k) for k in stuck)}: "
                            f"the instant lies outside the {2 * half_window * 1e12:.0f} ps window or at its end")
    return (low + high) / 2, edges


def input_crossings(time, voltage, edges, delay_guess, span=40e-12):
    """Rising zero crossing of the bank-input data near each source edge moved by delay_guess."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    found = []
    for sampler, edge in enumerate(edges):
        start = edge + delay_guess - span
        stop = edge + delay_guess + span
        window = (time >= start) & (time <= stop)
        index = np.nonzero(window)[0]
        if len(index) < 2:
            raise InstantsError(f"no data samples around edge {sampler}")
        values = voltage[index]
        cross = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
        if len(cross) != 1:
            raise InstantsError(f"data edge {sampler} crosses zero {len(cross)} times at the bank input")
        first = index[cross[0]]
        fraction = -values[cross[0]] / (values[cross[0] + 1] - values[cross[0]])
        found.append(time[first] + fraction * (time[first + 1] - time[first]))
    return np.array(found)


def summary(delays, period=CLOCK_PERIOD, spacing=SPACING):
    """Figures of the eight instants, each given as its delay after its own clock crossing.

    Sampler k's instant on the phase grid is k x spacing plus its delay, and S7's
    successor is S0 one period later.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (SAMPLERS,) or not np.all(np.isfinite(delays)):
        raise InstantsError(f"{SAMPLERS} finite instants are needed")
    instants = np.arange(SAMPLERS) * spacing + delays
    relative = instants - instants[0]
    following = np.append(instants[1:], instants[0] + period)
    spacings = following - instants
    errors = spacings - spacing
    common = float(np.mean(delays))
    results = {}
    for sampler in range(SAMPLERS):
        results[f"instant{sampler}_ps"] = relative[sampler] * 1e12
        results[f"deviation{sampler}_ps"] = (relative[sampler] - sampler * spacing) * 1e12
    for sampler in range(SAMPLERS):
        results[f"spacing{sampler}_ps"] = spacings[sampler] * 1e12
    worst = int(np.argmax(np.abs(errors)))
    results["spacing_error_ps"] = abs(errors[worst]) * 1e12
    results["worst_pair"] = worst
    results["position_error_ps"] = float(np.max(np.abs(delays - common))) * 1e12
    results["clock_to_instant_ps"] = common * 1e12
    return results


# Decks

def pwl(times, values):
    """PWL source with times to 1 fs, because the bisection moves edges by less than 0.1 ps."""
    points = " ".join(f"{t:.9e} {v:.6g}" for t, v in zip(times, values))
    return f"PWL({points})"


def clock_sources(corner, balanced=True):
    """Four 4 GHz pairs through 50 ohm, pair k lagging pair 0 by k x 31.25 ps.

    Balanced, both sides of a pair sit at their mid level for the operating point and
    start with a half-swing edge. A pair held static instead leaves the devices of every
    clock pair, one on and one off, a few kelvin apart, and with a thermal time constant
    near 5 ns they do not even out within the run.
    """
    lines = []
    high = corner.vcc
    low = corner.vcc - CLOCK_SWING
    middle = (high + low) / 2
    end = stop_time() + CLOCK_PERIOD
    for pair in range(4):
        first = CLOCK_START + pair * SPACING
        if balanced:
            times = [0.0, first, first + EDGE / 2]
            positive = [middle, middle, high]
        else:
            times = [0.0, first - EDGE / 2, first + EDGE / 2]
            positive = [low, low, high]
        crossing = first + CLOCK_PERIOD / 2
        rising = False
        while crossing - EDGE / 2 < end:
            times += [crossing - EDGE / 2, crossing + EDGE / 2]
            positive += [low, high] if rising else [high, low]
            rising = not rising
            crossing += CLOCK_PERIOD / 2
        negative = [high + low - value for value in positive]
        lines.append(f"Vck{pair}p cs{pair}p 0 {pwl(times, positive)}")
        lines.append(f"Vck{pair}n cs{pair}n 0 {pwl(times, negative)}")
        lines.append(f"Rck{pair}p cs{pair}p ck{pair}p 50")
        lines.append(f"Rck{pair}n cs{pair}n ck{pair}n 50")
    return "\n".join(lines)


def data_sources(edges, common, amplitude, node_p, node_n):
    """Differential data through 50 ohm a side."""
    times, levels = data_levels(edges)
    positive = [common + amplitude * level for level in levels]
    negative = [common - amplitude * level for level in levels]
    return "\n".join([
        f"Vdp dsp 0 {pwl(times, positive)}",
        f"Vdn dsn 0 {pwl(times, negative)}",
        f"Rdp dsp {node_p} 50",
        f"Rdn dsn {node_n} 50",
    ])


def slice_circuit(corner, edges, levels, balanced, klu):
    trims = " ".join(f"t{sampler}{bit}" for sampler in range(4) for bit in range(5))
    nodesets = " ".join(f"v(xdut.{name})={levels[name]:.4f}" for name in ("vbh", "vgn", "vcm"))
    nodesets += f" v(rxp)={levels['vcm']:.4f} v(rxn)={levels['vcm']:.4f}"
    return f"""* Sawrex sampling instants, rx_cml at rotator code 0, corner {corner.name}
{includes(corner)}

* supplies
Vcc vcc 0 {corner.vcc}
Vdd vdd 0 {corner.vdd}

* chip reference, 100 uA mirrored from VCC
* An ideal current source into IREF lets gmin stepping drive the node far above VCC.
Iref0 refd 0 100u
XMR refd refd vcc vcc sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=21.36u pd=20.76u
XMO iref refd vcc vcc sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=21.36u pd=20.76u

* operating point and solver, as in the lane
{spice.SOLVER if klu else spice.SOLVER.replace('klu ', '')}
.nodeset {nodesets}

* data at the pads, 800 mVppd from 50 ohm a side, centred on the pads' own level
{data_sources(edges, levels['vcm'], PAD_AMPLITUDE, 'rxp', 'rxn')}

* clocks, {"balanced" if balanced else "static"} for the operating point
{clock_sources(corner, balanced)}

* controls: boost {BOOST}, every trim at code 0, MUTE low
Vmute mute 0 0
{chr(10).join(f'Vb{bit} b{bit} 0 {corner.vdd if (BOOST >> bit) & 1 else 0}' for bit in range(3))}
{chr(10).join(f'Vt{name} t{name} 0 0' for name in (f'{s}{b}' for s in range(4) for b in range(5)))}

* slice down to the converters
* The converters' CMOS outputs are left open, because they carry no 4 GHz clock.
Xdut rxp rxn ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n iref mute b0 b1 b2
+ {trims}
+ o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 ckc vcc vdd 0 rx_cml

.tran 0.5p {stop_time():.5e} 0 2p
"""


def bank_circuit(corner, edges, levels, balanced, klu):
    trims = " ".join(f"t{sampler}{bit}" for sampler in range(4) for bit in range(5))
    masters = " ".join(f"m{k}p m{k}n" for k in range(SAMPLERS))
    clocks = " ".join(f"c{k}p c{k}n" for k in range(SAMPLERS))
    slaves = "\n".join(f"XS{k} m{k}p m{k}n c{k}p c{k}n q{k}p q{k}n vbh vgn vcc vdd 0 samp_slave"
                       for k in range(SAMPLERS))
    return f"""* Sawrex sampling instants, samp_bank_front alone, corner {corner.name}
.include {corner.header}
.include {corner.netlist}
{chr(10).join(f'.include {ROOT}/analog/{name}.sp' for name in BANK_LOADS)}

* supplies
Vcc vcc 0 {corner.vcc}
Vdd vdd 0 {corner.vdd}

* bias block from a 100 uA reference mirrored from VCC
Iref0 refd 0 100u
XMR refd refd vcc vcc sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=21.36u pd=20.76u
XMO iref refd vcc vcc sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=21.36u pd=20.76u
Xbias iref vbh vgn vcm vcc 0 bias

* operating point and solver
{spice.SOLVER if klu else spice.SOLVER.replace('klu ', '')}
.nodeset v(vbh)={levels['vbh']:.4f} v(vgn)={levels['vgn']:.4f}

* data at the bank inputs, at ctle2's output level, 250 mVppd from 50 ohm a side
{data_sources(edges, corner.vcc - BANK_DROP, BANK_AMPLITUDE, 'inp', 'inn')}

* clocks, {"balanced" if balanced else "static"} for the operating point
{clock_sources(corner, balanced)}

* every trim at code 0
{chr(10).join(f'Vt{name} t{name} 0 0' for name in (f'{s}{b}' for s in range(4) for b in range(5)))}

* bank front with its slaves
Xfront inp inn ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n
+ {trims}
+ {masters}
+ {clocks} vbh vgn vcc vdd 0 samp_bank_front
{slaves}

.tran 0.5p {stop_time():.5e} 0 2p
"""


def probes(mode):
    """Vectors of the table; only nets that the extracted front keeps are probed."""
    if mode == "slice":
        found = {f"out{k}": f"v(xdut.{name}p) - v(xdut.{name}n)" for k, name in enumerate(OUTPUTS)}
        found["data"] = "v(xdut.sp) - v(xdut.sn)"
        for k in range(SAMPLERS):
            found[f"clock{k}"] = f"v(xdut.xbank.c{k}p) - v(xdut.xbank.c{k}n)"
        for pair in range(4):
            found[f"second{pair}"] = f"v(xdut.k{pair}p) - v(xdut.k{pair}n)"
    else:
        found = {f"out{k}": f"v(q{k}p) - v(q{k}n)" for k in range(SAMPLERS)}
        found["data"] = "v(inp) - v(inn)"
        for k in range(SAMPLERS):
            found[f"clock{k}"] = f"v(c{k}p) - v(c{k}n)"
    return found


def deck(corner, mode, edges, levels, table, balanced=True, klu=True):
    circuit = (slice_circuit if mode == "slice" else bank_circuit)(corner, edges, levels, balanced, klu)
    vectors = probes(mode)
    lets = "\n".join(f"let {name} = {expression}" for name, expression in vectors.items())
    # probe the cells as this run's netlist holds them, extracted or not
    with open(corner.netlist) as handle:
        cells = handle.read()
    return circuit + f""".control
let vce_peak_v = 0
let lv_peak_v = 0
run
{chr(10).join(stress.control_lines(cells + circuit))}
echo "vce_peak_v = $&vce_peak_v"
echo "lv_peak_v = $&lv_peak_v"
{lets}
set wr_singlescale
set wr_vecnames
wrdata {table} {' '.join(vectors)}
.endc
.end
"""


OPERATING_POINT_FAILED = ("operating point could not be simulated", "DC solution failed")

# Starts tried in turn for the first run, (balanced clocks, KLU), the first that finds
# an operating point serving every run. Balanced clocks fail at ss on the extracted slice,
# and KLU fails there at ff. A static start leaves the masters of each pair a few kelvin
# apart for the whole run.
STARTS = [(True, True), (True, False), (False, True), (False, False)]


class Runner:
    """One transient a bisection step, with the stress peaks and CPU of every run."""

    def __init__(self, corner, mode, levels, static=False):
        self.corner = corner
        self.mode = mode
        self.levels = levels
        self.step = 0
        self.cpu = 0.0
        self.peaks = {"vce_peak_v": 0.0, "lv_peak_v": 0.0}
        self.table = None
        self.start = STARTS.index((False, True)) if static else 0

    @property
    def balanced(self):
        return STARTS[self.start][0]

    @property
    def klu(self):
        return STARTS[self.start][1]

    def simulate(self, name, edges):
        path = os.path.join(self.corner.folder, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write(deck(self.corner, self.mode, edges, self.levels, f"{name}.tsv", self.balanced, self.klu))
        return spice.run(path, self.corner.folder, expect=[f"{name}.tsv"])

    def run(self, edges):
        name = f"step{self.step}"
        while True:
            try:
                output = self.simulate(name, edges)
                break
            except spice.SimulationError:
                # try the next start, on the first run only
                with open(os.path.join(self.corner.folder, f"{name}.log")) as handle:
                    failed = handle.read()
                if self.step > 0 or self.start + 1 == len(STARTS) or not any(text in failed for text in OPERATING_POINT_FAILED):
                    raise
                self.cpu += spice.cpu_seconds(failed)
                self.start += 1
                log(f"no operating point; trying {'balanced' if self.balanced else 'static'} clocks "
                    f"{'with' if self.klu else 'without'} KLU")
                name = f"step{self.step}_start{self.start}"
        self.step += 1
        self.cpu += spice.cpu_seconds(output)
        found = spice.figures(output)
        for peak in self.peaks:
            if peak not in found:
                raise spice.SimulationError(f"{name} printed no {peak}")
            self.peaks[peak] = max(self.peaks[peak], found[peak])
        for line in output.splitlines():
            if line.startswith("stress:"):
                log(line)
        names = ["time"] + list(probes(self.mode))
        self.table = spice.read_table(os.path.join(self.corner.folder, f"{name}.tsv"), names)
        return self.table

    def decide(self, edges):
        return read_decisions(self.run(edges))


def crossings(time, voltage, after, count, rising=True):
    """First `count` crossings of zero after `after`, rising or falling."""
    values = np.asarray(voltage) if rising else -np.asarray(voltage)
    index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0) & (time[1:] > after))[0]
    if len(index) < count:
        raise InstantsError(f"only {len(index)} clock crossings after {after * 1e12:.0f} ps")
    index = index[:count]
    fraction = -values[index] / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def clock_delays(table, mode):
    """Buffered clock crossing of each sampler in its frame, after its bench crossing."""
    time = table["time"]
    delays = []
    for sampler in range(SAMPLERS):
        source = clock_crossing(sampler)
        found = crossings(time, table[f"clock{sampler}"], source - CLOCK_PERIOD / 4, 1)[0]
        delays.append(found - source)
    second = []
    if mode == "slice":
        for pair in range(4):
            source = clock_crossing(0) + pair * SPACING
            found = crossings(time, table[f"second{pair}"], source - CLOCK_PERIOD / 4, 1)[0]
            second.append(found - source)
    return delays, second


def bench_cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser(description="Sawrex sampling instants bench")
    parser.add_argument("mode", choices=["slice", "bank"],
                        help="slice: rx_cml with every clock load; bank: samp_bank_front with its slaves")
    parser.add_argument("--static", action="store_true",
                        help="start from static clocks, for a hand run that measures their effect")
    add_corner_arguments(parser)
    arguments = parser.parse_args()
    corner = Corner(arguments)
    mode = arguments.mode

    levels = bias_levels(corner, BANK_LOADS if mode == "bank" else ())
    log(f"bias block alone at {corner.name}: vbh {levels['vbh']:.3f} V, vgn {levels['vgn']:.3f} V, "
        f"vcm {levels['vcm']:.3f} V")

    # bisect all eight samplers together
    runner = Runner(corner, mode, levels, arguments.static)
    centres = [clock_crossing(k) + EXPECTED[mode] for k in range(SAMPLERS)]

    def report(step, edges, taken, width):
        offsets = " ".join(f"{(edge - clock_crossing(k)) * 1e12:+.2f}" for k, edge in enumerate(edges))
        log(f"step {step + 1} of {STEPS}: edges after their clocks {offsets} ps, "
            f"taken {''.join('1' if value else '0' for value in taken)}, bracket {width.max() * 1e12:.3f} ps")

    log(f"{mode}: bisecting {SAMPLERS} samplers over {2 * HALF_WINDOW * 1e12:.0f} ps in {STEPS} runs")
    middles, last = bisect(runner.decide, centres, report=report)

    # refer the instants to the bank input
    table = runner.table
    arrivals = input_crossings(table["time"], table["data"], last, PATH_DELAY)
    path_delays = arrivals - last
    instants = middles + path_delays
    delays = instants - np.array([clock_crossing(k) for k in range(SAMPLERS)])
    results = summary(delays)
    log(f"data path from the source to the bank input {path_delays.min() * 1e12:.2f} to "
        f"{path_delays.max() * 1e12:.2f} ps")

    # clock buffers in the last run
    buffered, second = clock_delays(table, mode)
    for sampler, value in enumerate(buffered):
        results[f"buffer{sampler}_ps"] = value * 1e12
    for pair, value in enumerate(second):
        results[f"second{pair}_ps"] = value * 1e12

    results["steps"] = STEPS
    results["balanced_start"] = int(runner.balanced)
    results["klu"] = int(runner.klu)
    results.update(runner.peaks)
    results["deck_cpu_s"] = runner.cpu
    results["cpu_s"] = bench_cpu_seconds()
    for name, value in results.items():
        figure(name, value)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, InstantsError, stress.StressError, OSError) as error:
        print(f"instants: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
