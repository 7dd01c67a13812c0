# Lane measurements: bit comparison, eye, pad level, energy
import numpy as np


class MeasurementError(ValueError):
    pass


def compare_bits(received, sent, settle=32):
    """Align the received stream on its first `settle` bits and count errors after them.

    Returns (errors, bits, offset): offset is the index of received[0] in sent, or None
    when no alignment exists, in which case every compared bit counts as an error.
    """
    received = np.asarray(received, dtype=np.int8)
    sent = np.asarray(sent, dtype=np.int8)
    if received.ndim != 1 or sent.ndim != 1:
        raise MeasurementError("bit streams must be one-dimensional")
    if not np.isin(received, (0, 1)).all() or not np.isin(sent, (0, 1)).all():
        raise MeasurementError("bit streams hold values other than 0 and 1")
    if len(received) <= settle:
        raise MeasurementError(f"only {len(received)} bits received, fewer than the {settle} settling bits")
    compared = len(received) - settle

    # find the alignment on the settling bits
    head = received[:settle]
    offset = None
    for start in range(len(sent) - len(received) + 1):
        if np.array_equal(sent[start:start + settle], head):
            offset = start
            break
    if offset is None:
        return compared, compared, None

    # count errors after them
    expected = sent[offset + settle: offset + len(received)]
    errors = int(np.count_nonzero(expected != received[settle:]))
    return errors, compared, offset


def eye_opening(time, voltage, bits, first_bit, unit_interval, delays):
    """Inner eye of a waveform against the bits that made it.

    Bit k is launched at first_bit + k * unit_interval and sampled at that time plus a
    delay taken from `delays` (an evenly spaced grid). At each delay the opening is the
    lowest sample of the ones less the highest sample of the zeros. Returns
    (height, width in UI, delay of the highest opening, the earliest of equal ones),
    height in the waveform's units.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    bits = np.asarray(bits, dtype=np.int8)
    delays = np.asarray(delays, dtype=float)
    if time.shape != voltage.shape or time.ndim != 1 or len(time) < 2:
        raise MeasurementError("time and voltage must be equal one-dimensional arrays")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise")
    if not np.all(np.isfinite(voltage)):
        raise MeasurementError("the waveform holds NaN or infinite values")
    if len(delays) < 2 or np.any(np.diff(delays) <= 0):
        raise MeasurementError("delays must be a rising grid")
    step = delays[1] - delays[0]
    if np.any(np.abs(np.diff(delays) - step) > 1e-6 * step):
        raise MeasurementError("delays must be evenly spaced")

    # keep bits whose samples lie inside the waveform at every delay
    index = np.arange(len(bits))
    launch = first_bit + index * unit_interval
    inside = (launch + delays[0] >= time[0]) & (launch + delays[-1] <= time[-1])
    if not inside.any():
        raise MeasurementError("no bit lies inside the waveform")
    launch = launch[inside]
    kept = bits[inside]
    ones = kept == 1
    if ones.all() or not ones.any():
        raise MeasurementError("the eye needs both ones and zeros")

    # opening at every delay
    samples = np.interp(launch[None, :] + delays[:, None], time, voltage)
    opening = samples[:, ones].min(axis=1) - samples[:, ~ones].max(axis=1)
    best = int(np.argmax(opening))
    height = float(opening[best])
    if height <= 0:
        return height, 0.0, float(delays[best])

    # open span around the best delay, edges interpolated to zero
    low = best
    while low > 0 and opening[low - 1] > 0:
        low -= 1
    high = best
    while high < len(opening) - 1 and opening[high + 1] > 0:
        high += 1
    left = delays[low]
    if low > 0:
        left -= step * opening[low] / (opening[low] - opening[low - 1])
    right = delays[high]
    if high < len(opening) - 1:
        right += step * opening[high] / (opening[high] - opening[high + 1])
    width = min(right - left, unit_interval) / unit_interval
    return height, float(width), float(delays[best])


def best_lag(time, voltage, bits, first_bit, unit_interval, lags):
    """Lag from the grid at which the waveform correlates best with the bits (+1/-1)."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    symbols = 2.0 * np.asarray(bits, dtype=float) - 1.0
    launch = first_bit + np.arange(len(symbols)) * unit_interval
    scores = []
    for lag in lags:
        inside = (launch + lag >= time[0]) & (launch + lag <= time[-1])
        if inside.sum() < 16:
            scores.append(-np.inf)
            continue
        samples = np.interp(launch[inside] + lag, time, voltage)
        scores.append(float(np.mean(samples * symbols[inside])))
    if not np.isfinite(np.max(scores)):
        raise MeasurementError("no lag leaves 16 bits inside the waveform")
    return float(lags[int(np.argmax(scores))])


def mean_over(time, voltage, start, stop):
    """Time average of a sampled waveform from start to stop."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the waveform")
    grid = np.linspace(start, stop, 4001)
    return float(np.trapezoid(np.interp(grid, time, voltage), grid) / (stop - start))


def energy_per_bit(powers, bit_rate):
    """Energy per bit in pJ from supply powers in W."""
    if bit_rate <= 0:
        raise MeasurementError("bit rate must be positive")
    if any(power < 0 for power in powers):
        raise MeasurementError("a supply power is negative, so a current was read with the wrong sign")
    return sum(powers) / bit_rate * 1e12


def rising_crossings(time, voltage, after=0.0):
    """Times where a differential signal rises through zero, after `after`."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.ndim != 1 or len(time) < 2:
        raise MeasurementError("time and voltage must be equal one-dimensional arrays")
    if not np.all(np.isfinite(voltage)):
        raise MeasurementError("the waveform holds NaN or infinite values")
    sign = voltage > 0
    index = np.nonzero(~sign[:-1] & sign[1:])[0]
    crossings = time[index] - voltage[index] * (time[index + 1] - time[index]) / (
        voltage[index + 1] - voltage[index]
    )
    return crossings[crossings > after]


def decide(votes, transitions, previous):
    """The phase rule: up above the window, down below it, toggle with no transition, else hold."""
    if votes > 0:
        return 1
    if votes < 0:
        return 0
    if transitions == 0:
        return 1 - previous
    return previous


def calls_against_rule(groups, calls):
    """Calls that differ from the vote rule applied to the samples of their own group.

    groups maps a group index to (data, edges): data holds D0..D3 and the next group's D0,
    edges E0..E3. calls maps a group index to the call read for it. A group is checked when
    it has samples, a call and a call before it, which the comparators hold or toggle.
    Returns (mismatches, checked, ups, downs), the last two counted by votes.
    """
    mismatches = checked = ups = downs = 0
    for index in sorted(groups):
        if index not in calls or index - 1 not in calls:
            continue
        data, edges = groups[index]
        if len(data) != 5 or len(edges) != 4:
            raise MeasurementError(f"group {index} needs five data and four edge samples")
        for value in list(data) + list(edges) + [calls[index], calls[index - 1]]:
            if value not in (0, 1):
                raise MeasurementError(f"group {index} holds a sample or call other than 0 or 1")
        votes = transitions = 0
        for k in range(4):
            if data[k] != data[k + 1]:
                transitions += 1
                votes += 1 if edges[k] == data[k] else -1
        mismatches += int(decide(votes, transitions, calls[index - 1]) != calls[index])
        checked += 1
        ups += int(votes > 0)
        downs += int(votes < 0)
    if checked == 0:
        raise MeasurementError("no group has samples, its call and the call before it")
    return mismatches, checked, ups, downs
