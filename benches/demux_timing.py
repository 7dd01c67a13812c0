# Demultiplexer timing measurements
import numpy as np


class TimingError(ValueError):
    pass


def check_waveform(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise TimingError("time and signal must be equal one-dimensional arrays of two points or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(signal)):
        raise TimingError("the waveform holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise TimingError("time must rise")
    return time, signal


def crossings(time, signal, level=0.0, direction=0, after=None, before=None):
    """Times where the signal crosses level, linearly interpolated.

    direction 1 keeps rising crossings, -1 falling ones and 0 both. Returns (times,
    directions), both sorted by time.
    """
    time, signal = check_waveform(time, signal)
    if direction not in (-1, 0, 1):
        raise TimingError(f"direction must be -1, 0 or 1, not {direction}")
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    first, second = signal[index] - level, signal[index + 1] - level
    when = time[index] + (time[index + 1] - time[index]) * first / (first - second)
    sense = np.where(above[index + 1], 1, -1)
    keep = np.ones(len(when), dtype=bool)
    if direction:
        keep &= sense == direction
    if after is not None:
        keep &= when >= after
    if before is not None:
        keep &= when <= before
    return when[keep], sense[keep]


def capture_distances(data_edges, clock_edges):
    """Setup and hold distance of every data edge against the clock edges around it.

    Setup runs from a data edge to the next clock edge, which captures the bit that the edge
    starts, and hold from the clock edge before it, which captured the bit that the edge
    ends. Data edges without a clock edge on both sides are dropped. Returns (setup,
    next_clock, hold, previous_clock), the clock arrays holding indices into clock_edges.
    """
    data_edges = np.asarray(data_edges, dtype=float)
    clock_edges = np.asarray(clock_edges, dtype=float)
    if clock_edges.ndim != 1 or data_edges.ndim != 1:
        raise TimingError("edge lists must be one-dimensional")
    if len(clock_edges) < 2:
        raise TimingError("fewer than two clock edges")
    if np.any(np.diff(clock_edges) <= 0):
        raise TimingError("clock edges must rise in time")
    following = np.searchsorted(clock_edges, data_edges, side="right")
    inside = (following > 0) & (following < len(clock_edges))
    following = following[inside]
    edges = data_edges[inside]
    if len(edges) == 0:
        raise TimingError("no data edge lies between two clock edges")
    setup = clock_edges[following] - edges
    hold = edges - clock_edges[following - 1]
    return setup, following, hold, following - 1


def requirement(distances, passed):
    """Least distance that passed above every distance that failed.

    Near the edge of the window a capture at a shorter distance can still pass by chance,
    so the requirement is taken above the highest failure. Returns (requirement, highest
    failure), the latter None when nothing failed.
    """
    distances = np.asarray(distances, dtype=float)
    passed = np.asarray(passed, dtype=bool)
    if distances.ndim != 1 or distances.shape != passed.shape or len(distances) == 0:
        raise TimingError("distances and results must be equal non-empty lists")
    if not np.all(np.isfinite(distances)):
        raise TimingError("a distance is not finite")
    failed = distances[~passed]
    highest = float(failed.max()) if len(failed) else None
    candidates = distances[passed] if highest is None else distances[passed & (distances > highest)]
    if len(candidates) == 0:
        raise TimingError("no capture passed above the highest failure")
    return float(candidates.min()), highest


def sample(time, signal, when, level=0.0):
    """Logic value of the signal at each instant: 1 above level."""
    time, signal = check_waveform(time, signal)
    when = np.asarray(when, dtype=float)
    if np.any(when < time[0]) or np.any(when > time[-1]):
        raise TimingError("a sampling instant lies outside the waveform")
    return (np.interp(when, time, signal) > level).astype(np.int8)


def settled_levels(signal, middle):
    """Low and high level of a two-level waveform: the medians of the samples on each side of middle."""
    signal = np.asarray(signal, dtype=float)
    low, high = signal[signal < middle], signal[signal > middle]
    if len(low) == 0 or len(high) == 0:
        raise TimingError("the waveform never crosses its middle")
    return float(np.median(low)), float(np.median(high))


def transition_time(time, signal, low, high, direction, after=None):
    """Mean 20 to 80 % transition time of the complete edges in one direction."""
    swing = high - low
    if swing <= 0:
        raise TimingError("the high level must lie above the low level")
    middle, _ = crossings(time, signal, low + 0.5 * swing, direction, after)
    first, _ = crossings(time, signal, low + (0.2 if direction > 0 else 0.8) * swing, direction, after)
    last, _ = crossings(time, signal, low + (0.8 if direction > 0 else 0.2) * swing, direction, after)
    durations = []
    for edge in middle:
        before = first[first <= edge]
        later = last[last >= edge]
        if len(before) and len(later):
            durations.append(later[0] - before[-1])
    if not durations:
        raise TimingError("no complete edge in the window")
    return float(np.median(durations))


def circular_phase(edges, period, origin):
    """Phase of a set of edges within a period, as a circular mean measured from origin."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) == 0:
        raise TimingError("no edge to take a phase from")
    angles = 2 * np.pi * (edges - origin) / period
    mean = np.mean(np.exp(1j * angles))
    if abs(mean) < 0.5:
        raise TimingError("the edges are spread over the period and have no common phase")
    return float((np.angle(mean) / (2 * np.pi)) % 1.0 * period)


def slot_values(time, signal, level, phase, period, origin, instants):
    """Value of a data signal in the middle of the slot that holds each instant.

    Slots are `period` long and start at origin + phase + k period. Instants whose slot
    middle lies outside the waveform are dropped; returns (values, kept).
    """
    time, signal = check_waveform(time, signal)
    instants = np.asarray(instants, dtype=float)
    start = origin + phase + np.floor((instants - origin - phase) / period) * period
    middle = start + period / 2
    kept = (middle >= time[0]) & (middle <= time[-1])
    return sample(time, signal, middle[kept], level), kept


def output_delays(time, clock, outputs, level, after=None):
    """Delay of every output crossing from the last rising clock crossing before it.

    clock and each of outputs are waveforms on time, all read at level. Crossings before
    the first clock rise after `after` are dropped. Returns one array of delays over every
    output.
    """
    rises, _ = crossings(time, clock, level, 1, after=after)
    if len(rises) < 2:
        raise TimingError("the clock rises fewer than twice in the window")
    delays = []
    for output in outputs:
        edges, _ = crossings(time, output, level, 0, after=rises[0])
        launching = np.searchsorted(rises, edges, side="right") - 1
        delays.append(edges - rises[launching])
    delays = np.concatenate(delays) if delays else np.zeros(0)
    if len(delays) == 0:
        raise TimingError("no output crosses its level after a clock rise")
    return delays


def clock_cycles(time_s, period_s):
    """Whole clock cycles that cover a time, and the time in cycles.

    A time that lands within 1 fs of a whole count takes that count, so that a time of
    exactly two periods is two cycles and not three.
    """
    for name, value in (("time", time_s), ("period", period_s)):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
            raise TimingError(f"the {name} must be a number, not {value!r}")
        if not np.isfinite(value):
            raise TimingError(f"the {name} must be finite, not {value}")
    if period_s <= 0:
        raise TimingError(f"the period must be above 0, not {period_s}")
    if time_s < 0:
        raise TimingError(f"a latency can't be negative ({time_s} s)")
    fraction = float(time_s) / float(period_s)
    whole = int(np.ceil(fraction - 1e-15 / period_s))
    return whole, fraction
