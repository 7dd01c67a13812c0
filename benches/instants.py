#!/usr/bin/env python3
# Sampling instants bench
import argparse
import os
import re
import resource
import sys

import numpy as np
from scipy.optimize import least_squares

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

# Walk: in one transient the data edge moves WALK_STEP later from each slot to the next, so
# every measured edge has the same history and, with 5 x 31.25 ps slots, the edge walks
# over all eight samplers eight slots a round. Two rounds span 11.25 ps, which covers the
# instants of every corner with 2 ps to spare: they lie about 2.4 ps after the sampler's
# bench clock crossing at tt, -1.7 ps at ss and 5.3 ps at ff, because the data take 5.2,
# 9.5 and 2.6 ps from the source to the bank input there.
WALK_ROUNDS = 2
WALK_STEP = 0.75e-12
WALK_CENTRE = 1.8e-12

# The walk reads each master's differential output after its buffered clock crossing, as
# soon as the largest margin of the walk reaches READ_FRACTION of the largest it reaches
# within 60 ps (16.5 ps at tt and 20.5 ps at ss), but not before 12 ps, early in its
# regeneration, where the margin still grows nearly in proportion to the data it sampled
# and the data no longer move it. Reading a fixed 16 ps after the crossing put the zeros at
# ss where the input still pulled the margins, reading at a fixed 150 mV put them at ff
# where the margins had nearly reached their 155 mV swing, and reading before 12 ps put
# them 0.2 to 0.5 ps early at tt. The eight
# samplers share one margin curve, shifted by their own instants, and one fit over all
# sixteen margins gives the curve and the shifts. An instant within FIT_EDGE of the walk's
# ends fails. The instants read CHECK_DELAY later must agree to RESOLUTION.
READ_FRACTION = 0.5
SWING_LEVEL = 0.1
READ_DELAYS = np.arange(12, 60.5, 0.5) * 1e-12
CHECK_DELAY = 4e-12
RESOLUTION = 0.375e-12
FIT_EVALUATIONS = 2000
FIT_ERROR = 0.03
FIT_EDGE = 0.5e-12
MARGIN_LEVEL = 0.03
PS = 1e-12

# Bisection, a hand-run cross-check: six halvings of a 24 ps window leave a 0.375 ps bracket,
# an eighth of the limit.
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


def clock_crossing(sampler, round=0):
    """Bench-source clock crossing on which sampler k decides in its slot of a round, at rotator code 0.

    A round of eight slots lasts five clock periods, so every round finds the clocks alike.
    """
    return CLOCK_START + LEAD_CYCLES * CLOCK_PERIOD + (SAMPLERS * round + slot(sampler)) * SLOT


def edge_rounds(edges):
    """Edge times as rows of one round each, sampler k in column k."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim == 1:
        edges = edges[np.newaxis, :]
    if edges.ndim != 2 or edges.shape[1] != SAMPLERS or len(edges) == 0 or not np.all(np.isfinite(edges)):
        raise InstantsError(f"{SAMPLERS} finite edge times a round are needed")
    return edges


def data_levels(edges):
    """Times and normalised levels of the data: 0 for the operating point, then a pulse a slot.

    `edges` holds eight edge times, or one row of eight for each round of a walk.
    """
    edges = edge_rounds(edges)
    order = sorted(range(SAMPLERS), key=slot)
    measured = list(edges[:, order].ravel())
    rises = list(measured[0] - SLOT * np.arange(LEAD_PULSES, 0, -1)) + measured
    if np.any(np.diff(rises) < SLOT / 2 + 2 * EDGE) or rises[0] - SLOT / 2 < EDGE:
        raise InstantsError("data edges overlap, run out of order or start too early")
    times = [0.0, rises[0] - SLOT / 2 - EDGE / 2, rises[0] - SLOT / 2 + EDGE / 2]
    levels = [0.0, 0.0, -1.0]
    for rise in rises:
        times += [rise - EDGE / 2, rise + EDGE / 2, rise + SLOT / 2 - EDGE / 2, rise + SLOT / 2 + EDGE / 2]
        levels += [-1.0, 1.0, 1.0, -1.0]
    times.append(stop_time(len(edges)) + CLOCK_PERIOD)
    levels.append(-1.0)
    return times, levels


def stop_time(rounds=1):
    return max(clock_crossing(k, rounds - 1) for k in range(SAMPLERS)) + SAMPLE_READ + 10e-12


# Decisions and bisection

def table_time(table):
    if "time" not in table:
        raise InstantsError("the table has no time column")
    time = np.asarray(table["time"], dtype=float)
    if time.ndim != 1 or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise InstantsError("the table's time must rise")
    return time


def read_column(table, name, when):
    """Column `name` at time `when`, which must lie inside the run."""
    time = table_time(table)
    if name not in table:
        raise InstantsError(f"the table has no {name}")
    values = np.asarray(table[name], dtype=float)
    if values.shape != time.shape or not np.all(np.isfinite(values)):
        raise InstantsError(f"{name} is not a finite column as long as time")
    if not time[0] <= when <= time[-1]:
        raise InstantsError(f"{name} is read at {when * 1e12:.1f} ps, outside the run")
    return float(np.interp(when, time, values))


def read_decisions(table, read_times=None, level=DECISION_LEVEL):
    """Whether sampler k took the high level after its own rising edge, from its slave output.

    `table` maps "time" and "out0".."out7" to arrays. An output nearer zero than `level`
    at its read time is undecided and fails.
    """
    if read_times is None:
        read_times = [clock_crossing(k) + SAMPLE_READ for k in range(SAMPLERS)]
    if len(read_times) != SAMPLERS:
        raise InstantsError(f"{SAMPLERS} read times are needed, not {len(read_times)}")
    decisions = []
    for sampler, when in enumerate(read_times):
        value = read_column(table, f"out{sampler}", when)
        if abs(value) < level:
            raise InstantsError(f"sampler {sampler} is undecided at its read time ({value * 1e3:.1f} mV)")
        decisions.append(bool(value > 0))
    return decisions


# Walk

def walk_edges(centre=WALK_CENTRE, rounds=WALK_ROUNDS, step=WALK_STEP):
    """Source edge times of a walk, one row a round, sampler k in column k.

    Slot i of the walk takes its edge centre + (i - middle) x step after its sampler's clock
    crossing.
    """
    if rounds < 1 or step <= 0 or not np.isfinite(centre):
        raise InstantsError("a walk needs a round, a step and a centre")
    middle = (rounds * SAMPLERS - 1) / 2
    return np.array([[clock_crossing(k, round) + centre + (SAMPLERS * round + slot(k) - middle) * step
                      for k in range(SAMPLERS)] for round in range(rounds)])


def margin_traces(table, rounds, delays):
    """Master output of sampler k in round r at each of `delays` after its buffered clock crossing there."""
    time = table_time(table)
    delays = np.asarray(delays, dtype=float)
    found = np.zeros((rounds, SAMPLERS, len(delays)))
    for round in range(rounds):
        for sampler in range(SAMPLERS):
            source = clock_crossing(sampler, round)
            buffered = crossings(time, table[f"clock{sampler}"], source - CLOCK_PERIOD / 4, 1)[0]
            if abs(buffered - source) > CLOCK_PERIOD / 4:
                raise InstantsError(f"clock {sampler} crosses {(buffered - source) * 1e12:.1f} ps "
                                    f"from its source in round {round}")
            read_column(table, f"master{sampler}", buffered + delays.max())
            found[round, sampler] = np.interp(buffered + delays, time, table[f"master{sampler}"])
    return found


def margins(table, rounds, delay):
    """Master output of sampler k in round r, `delay` after its buffered clock crossing there."""
    return margin_traces(table, rounds, [delay])[:, :, 0]


def read_delay(traces, delays, fraction=READ_FRACTION):
    """First delay at which the largest margin of the walk reaches `fraction` of its largest over all delays."""
    largest = np.max(np.abs(np.asarray(traces)), axis=(0, 1))
    if largest.max() < SWING_LEVEL:
        raise InstantsError(f"no margin reaches {SWING_LEVEL * 1e3:.0f} mV within "
                            f"{delays[-1] * 1e12:.0f} ps of its clock crossing")
    return float(delays[np.nonzero(largest >= fraction * largest.max())[0][0]])


def shared_curve(offsets, shape, delay):
    """Margin of a sampler whose instant lies `delay` after its clock, at the given edge offsets.

    shape = (amplitude, width, skew): the margin saturates as a tanh of the edge's distance
    from the instant over `width`, with `skew` moving the two saturated levels apart.
    """
    amplitude, width, skew = shape
    return amplitude * (np.tanh((delay - offsets) / width + skew) - np.tanh(skew))


def shared_instants(offsets, values):
    """Each sampler's margin zero from a walk whose samplers share one margin curve.

    `offsets` and `values` hold the edge offset (after the sampler's clock crossing) and the
    margin of sampler k in round r at [r, k]. One least-squares fit gives the shared curve
    (shared_curve) and the eight shifts of it, which are the zeros.
    """
    offsets = np.asarray(offsets, dtype=float)
    values = np.asarray(values, dtype=float)
    if offsets.ndim != 2 or offsets.shape != values.shape or offsets.shape[1] != SAMPLERS:
        raise InstantsError(f"a walk needs offsets and margins for {SAMPLERS} samplers a round")
    if not np.all(np.isfinite(offsets)) or not np.all(np.isfinite(values)):
        raise InstantsError("a margin or offset is not finite")
    if values.max() <= 0 or values.min() >= 0:
        raise InstantsError(f"the margins keep their sign over the walk ({values.min() * 1e3:+.1f} to "
                            f"{values.max() * 1e3:+.1f} mV): the instants lie outside it")

    # start from the line through the margins nearest zero on either side
    x = offsets.ravel() / PS
    v = values.ravel()
    above = np.argmin(np.where(v > 0, v, np.inf))
    below = np.argmax(np.where(v < 0, v, -np.inf))
    if x[above] >= x[below]:
        raise InstantsError("the margins do not fall with the edge time")
    zero = x[above] + v[above] / (v[above] - v[below]) * (x[below] - x[above])
    start = [np.abs(v).max(), 2.0, 0.0] + [zero] * SAMPLERS
    columns = np.tile(np.arange(SAMPLERS), len(values))

    def residuals(parameters):
        return shared_curve(x, parameters[:3], parameters[3:][columns]) - v

    fit = least_squares(residuals, start, x_scale=[0.1, 1.0, 0.5] + [1.0] * SAMPLERS, max_nfev=FIT_EVALUATIONS,
                        bounds=([0.0, 0.2, -2.0] + [x.min()] * SAMPLERS, [np.inf, 20.0, 2.0] + [x.max()] * SAMPLERS))
    if not fit.success:
        raise InstantsError(f"the shared margin curve did not fit: {fit.message}")
    outside = [k for k in range(SAMPLERS) if not x.min() + FIT_EDGE / PS < fit.x[3 + k] < x.max() - FIT_EDGE / PS]
    if outside:
        raise InstantsError(f"the instant of sampler {', '.join(str(k) for k in outside)} lies at or outside "
                            f"the walk's ends")
    error = float(np.sqrt(np.mean(fit.fun ** 2)))
    if error > FIT_ERROR * np.abs(v).max():
        raise InstantsError(f"the shared margin curve misses the margins by {error * 1e3:.1f} mV rms")
    return fit.x[3:] * PS


def check_decisions(table, values, level=DECISION_LEVEL, margin_level=MARGIN_LEVEL):
    """Every slave decision of the walk must agree with the sign of its master's margin.

    Only margins of `margin_level` or more are judged, since a smaller one can still turn
    after the read. A slave may stay undecided only where its master's margin is smaller.
    """
    for round, row in enumerate(np.asarray(values)):
        for sampler, margin in enumerate(row):
            output = read_column(table, f"out{sampler}", clock_crossing(sampler, round) + SAMPLE_READ)
            if abs(output) < level:
                if abs(margin) >= margin_level:
                    raise InstantsError(f"sampler {sampler} is undecided in round {round} "
                                        f"({output * 1e3:.1f} mV) after a {margin * 1e3:+.1f} mV margin")
                continue
            if abs(margin) >= margin_level and (output > 0) != (margin > 0):
                raise InstantsError(f"sampler {sampler} took {output * 1e3:+.0f} mV in round {round} "
                                    f"against a {margin * 1e3:+.1f} mV margin")


def walk_delays(table, edges, delay, delay_guess=PATH_DELAY):
    """Delay of each sampler's instant after its own clock crossing, at the bank input.

    Each slot's edge is referred to the bank input by its own zero crossing there. Returns
    the delays, the margins and the delays from the source to the bank input.
    """
    edges = edge_rounds(edges)
    time = table_time(table)
    rounds = len(edges)
    arrivals = np.array([input_crossings(time, table["data"], row, delay_guess) for row in edges])
    offsets = arrivals - np.array([[clock_crossing(k, r) for k in range(SAMPLERS)] for r in range(rounds)])
    values = margins(table, rounds, delay)
    return shared_instants(offsets, values), values, arrivals - edges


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


def clock_sources(corner, balanced=True, rounds=1):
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
    end = stop_time(rounds) + CLOCK_PERIOD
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
    rounds = len(edge_rounds(edges))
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
{clock_sources(corner, balanced, rounds)}

* controls: boost {BOOST}, every trim at code 0, MUTE low
Vmute mute 0 0
{chr(10).join(f'Vb{bit} b{bit} 0 {corner.vdd if (BOOST >> bit) & 1 else 0}' for bit in range(3))}
{chr(10).join(f'Vt{name} t{name} 0 0' for name in (f'{s}{b}' for s in range(4) for b in range(5)))}

* slice down to the converters
* The converters' CMOS outputs are left open, because they carry no 4 GHz clock.
Xdut rxp rxn ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n iref mute b0 b1 b2
+ {trims}
+ o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 ckc vcc vdd 0 rx_cml

.tran 0.5p {stop_time(rounds):.5e} 0 2p
"""


def bank_circuit(corner, edges, levels, balanced, klu):
    rounds = len(edge_rounds(edges))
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
{clock_sources(corner, balanced, rounds)}

* every trim at code 0
{chr(10).join(f'Vt{name} t{name} 0 0' for name in (f'{s}{b}' for s in range(4) for b in range(5)))}

* bank front with its slaves
Xfront inp inn ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n
+ {trims}
+ {masters}
+ {clocks} vbh vgn vcc vdd 0 samp_bank_front
{slaves}

.tran 0.5p {stop_time(rounds):.5e} 0 2p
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
        for k in range(SAMPLERS):
            found[f"master{k}"] = f"v(xdut.xbank.m{k}p) - v(xdut.xbank.m{k}n)"
    else:
        found = {f"out{k}": f"v(q{k}p) - v(q{k}n)" for k in range(SAMPLERS)}
        found["data"] = "v(inp) - v(inn)"
        for k in range(SAMPLERS):
            found[f"clock{k}"] = f"v(c{k}p) - v(c{k}n)"
        for k in range(SAMPLERS):
            found[f"master{k}"] = f"v(m{k}p) - v(m{k}n)"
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

# Starts tried in turn for the first run, (balanced clocks, KLU, held start), the first that
# finds an operating point serving every run. With balanced clocks KLU alone found none at
# tt and ss on the extracted slice, nor the default solver at ss, so the first start takes
# the operating point from a run of its own under KLU with a 1 Mohm shunt (as the lane
# does) and holds every node of the deck there for its operating point with .ic. Given as
# nodesets instead, the same voltages left the deck to fail gmin stepping again at ss. A
# static start leaves the masters of each pair a few kelvin apart for the whole run.
STARTS = [(True, True, True), (True, False, False), (False, True, False), (False, False, False)]


class StartFailed(spice.SimulationError):
    pass


def held_start(text, voltages):
    """The deck with every node held at its given voltage for the operating point."""
    found = re.search(r"^\.nodeset .*$", text, re.MULTILINE)
    if not found or not voltages:
        raise spice.SimulationError("the deck has no nodeset line to follow, or no voltages were given")
    lines = [f".ic {name}={value:.6g}" for name, value in sorted(voltages.items())]
    return text.replace(found.group(0), found.group(0) + "\n" + "\n".join(lines), 1)


class Runner:
    """One transient a run, with the stress peaks and CPU of every run."""

    def __init__(self, corner, mode, levels, static=False):
        self.corner = corner
        self.mode = mode
        self.levels = levels
        self.step = 0
        self.cpu = 0.0
        self.peaks = {"vce_peak_v": 0.0, "lv_peak_v": 0.0}
        self.table = None
        self.voltages = None
        self.start = STARTS.index((False, True, False)) if static else 0

    @property
    def balanced(self):
        return STARTS[self.start][0]

    @property
    def klu(self):
        return STARTS[self.start][1]

    @property
    def held(self):
        return STARTS[self.start][2]

    def operating_point(self, text):
        """Node voltages of the deck's operating point from a run of its own (spice.operating_point_alone)."""
        # Go straight to the next start when KLU fails, because the default solver has not
        # found this operating point on the extracted slice in any recorded run (1078 CPU s at ss).
        try:
            voltages, cpu = spice.operating_point_alone(text, self.corner.folder, "start_op", log=log,
                                                        fallback=False)
        except spice.OperatingPointFailed as error:
            self.cpu += error.cpu
            raise StartFailed(str(error)) from None
        self.cpu += cpu
        return voltages

    def simulate(self, name, edges):
        path = os.path.join(self.corner.folder, f"{name}.sp")
        text = deck(self.corner, self.mode, edges, self.levels, f"{name}.tsv", self.balanced, self.klu)
        if self.held:
            if self.voltages is None:
                self.voltages = self.operating_point(text)
            text = held_start(text, self.voltages)
        with open(path, "w") as handle:
            handle.write(text)
        return spice.run(path, self.corner.folder, expect=[f"{name}.tsv"])

    def run(self, edges):
        name = f"step{self.step}"
        while True:
            try:
                output = self.simulate(name, edges)
                break
            except spice.SimulationError as error:
                # try the next start, on the first run only
                if isinstance(error, StartFailed):
                    failed = OPERATING_POINT_FAILED[0]
                else:
                    failed = spice.read_log(os.path.join(self.corner.folder, f"{name}.log"))
                    self.cpu += spice.cpu_seconds(failed) if "CPU seconds of this run" in failed else 0.0
                if self.step > 0 or self.start + 1 == len(STARTS) or not any(text in failed for text in OPERATING_POINT_FAILED):
                    raise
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


def walk(runner, mode, results):
    """Instants from one transient; returns the delays, the table, the last edges and the path delays."""
    edges = walk_edges(WALK_CENTRE)
    span = (SAMPLERS * WALK_ROUNDS - 1) / 2 * WALK_STEP
    log(f"{mode}: walking the data edge over {SAMPLERS * WALK_ROUNDS} slots in {WALK_STEP * 1e12:.3f} ps steps, "
        f"{(WALK_CENTRE - span) * 1e12:+.2f} to {(WALK_CENTRE + span) * 1e12:+.2f} ps after the clocks, in one run")
    table = runner.run(edges)

    # read the margins once the walk's largest reaches its target
    delay = read_delay(margin_traces(table, WALK_ROUNDS, READ_DELAYS), READ_DELAYS)
    delays, values, path_delays = walk_delays(table, edges, delay)
    check_decisions(table, values)
    for round, row in enumerate(values):
        log(f"round {round + 1} of {WALK_ROUNDS}: margins {' '.join(f'{value * 1e3:+.1f}' for value in row)} mV "
            f"{delay * 1e12:.1f} ps after the buffered clocks")

    # read them again later, against compression
    later, _, _ = walk_delays(table, edges, delay + CHECK_DELAY)
    shift = float(np.max(np.abs(later - delays)))
    log(f"instants read {CHECK_DELAY * 1e12:.0f} ps later move by {shift * 1e12:.3f} ps at most")
    if shift > RESOLUTION:
        raise InstantsError(f"an instant moves by {shift * 1e12:.3f} ps between the two read times, "
                            f"more than the {RESOLUTION * 1e12:.3f} ps resolution")
    results["read_delay_ps"] = delay * 1e12
    results["read_shift_ps"] = shift * 1e12
    results["rounds"] = WALK_ROUNDS
    return delays, table, edges[-1], path_delays


def bisection(runner, mode, results):
    """Instants from six bisection steps of one transient each."""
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
    return delays, table, last, path_delays


def main():
    parser = argparse.ArgumentParser(description="Sawrex sampling instants bench")
    parser.add_argument("mode", choices=["slice", "bank"],
                        help="slice: rx_cml with every clock load; bank: samp_bank_front with its slaves")
    parser.add_argument("--static", action="store_true",
                        help="start from static clocks, for a hand run that measures their effect")
    parser.add_argument("--bisect", action="store_true",
                        help="bisect each instant in six runs instead of the walk, a hand-run cross-check")
    add_corner_arguments(parser)
    arguments = parser.parse_args()
    corner = Corner(arguments)
    mode = arguments.mode

    levels = bias_levels(corner, BANK_LOADS if mode == "bank" else ())
    log(f"bias block alone at {corner.name}: vbh {levels['vbh']:.3f} V, vgn {levels['vgn']:.3f} V, "
        f"vcm {levels['vcm']:.3f} V")

    # find the instants
    runner = Runner(corner, mode, levels, arguments.static)
    results = {}
    delays, table, _, path_delays = (bisection if arguments.bisect else walk)(runner, mode, results)
    log(f"data path from the source to the bank input {path_delays.min() * 1e12:.2f} to "
        f"{path_delays.max() * 1e12:.2f} ps")
    measured = results
    results = summary(delays)
    results.update(measured)

    # clock buffers in the last run
    buffered, second = clock_delays(table, mode)
    for sampler, value in enumerate(buffered):
        results[f"buffer{sampler}_ps"] = value * 1e12
    for pair, value in enumerate(second):
        results[f"second{pair}_ps"] = value * 1e12

    results["steps"] = runner.step
    results["balanced_start"] = int(runner.balanced)
    results["klu"] = int(runner.klu)
    results["held_start"] = int(runner.held)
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
