#!/usr/bin/env python3
# Front-end compression and lane peaks
"""Linearity figures of the ctle bench, from the tables its deck leaves in its run folder."""
import argparse
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from benches import spice  # noqa: E402

DROP_DB = 1.0
REFERENCE_CYCLES = 3
# A rising crossing counts only after the input has fallen this far below zero, as a
# share of its largest value, so that solver noise before the sine starts is ignored.
HYSTERESIS = 1e-3


class MeasurementError(ValueError):
    pass


def checked(time, *signals):
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(signal, dtype=float) for signal in signals]
    if time.ndim != 1 or len(time) < 2 or any(array.shape != time.shape for array in arrays):
        raise MeasurementError("time and signals must be equal one-dimensional arrays")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise")
    if not all(np.all(np.isfinite(array)) for array in [time] + arrays):
        raise MeasurementError("a signal holds NaN or infinite values")
    return [time] + arrays


def cycles(time, signal):
    """(start, stop) times between successive rising zero crossings of `signal`."""
    time, signal = checked(time, signal)
    largest = np.max(np.abs(signal))
    if largest == 0:
        raise MeasurementError("the input is zero throughout")
    threshold = HYSTERESIS * largest
    crossings = []
    armed = False
    for index in range(1, len(signal)):
        if signal[index] < -threshold:
            armed = True
        elif armed and signal[index - 1] < 0 <= signal[index]:
            share = -signal[index - 1] / (signal[index] - signal[index - 1])
            crossings.append(time[index - 1] + share * (time[index] - time[index - 1]))
            armed = False
    return list(zip(crossings[:-1], crossings[1:]))


def amplitudes(time, signal, windows):
    """Half the peak-to-peak value of `signal` inside each window."""
    time, signal = checked(time, signal)
    result = []
    for start, stop in windows:
        inside = (time >= start) & (time < stop)
        if np.count_nonzero(inside) < 4:
            raise MeasurementError(f"fewer than four samples from {start:.4g} s to {stop:.4g} s")
        result.append(0.5 * (np.max(signal[inside]) - np.min(signal[inside])))
    return np.array(result)


def compression_point(time, pad, out, drop_db=DROP_DB, reference=REFERENCE_CYCLES):
    """Input and output amplitudes where the gain falls drop_db below its small-signal value.

    The input is a sine whose amplitude grows from cycle to cycle. Each cycle's gain is its
    output amplitude over its input amplitude, and the small-signal gain is the median of
    the first `reference` cycles. Between the last cycle above the drop and the first one
    below it, the drop is taken as a power of the input amplitude, as a weak third-order
    term gives it. Returns (input amplitude, output amplitude, small-signal gain).
    """
    time, pad, out = checked(time, pad, out)
    windows = cycles(time, pad)
    if len(windows) < reference + 2:
        raise MeasurementError(f"only {len(windows)} whole cycles in the input")
    inputs = amplitudes(time, pad, windows)
    outputs = amplitudes(time, out, windows)
    if np.any(np.diff(inputs) <= 0):
        raise MeasurementError("the input amplitude does not grow from cycle to cycle")
    if np.any(inputs <= 0) or np.any(outputs <= 0):
        raise MeasurementError("a cycle has no amplitude")

    small = float(np.median(outputs[:reference] / inputs[:reference]))
    drop = 20 * np.log10(outputs / inputs / small)
    below = np.nonzero(drop <= -drop_db)[0]
    below = below[below >= reference]
    if len(below) == 0:
        raise MeasurementError(
            f"no {drop_db:g} dB compression up to {inputs[-1] * 1e3:.1f} mV at the input")
    index = below[0]
    low, high = np.log(inputs[index - 1]), np.log(inputs[index])

    # interpolate the drop as a power of the amplitude where both cycles have one
    if drop[index - 1] < 0:
        share = (math.log(drop_db) - math.log(-drop[index - 1])) / (
            math.log(-drop[index]) - math.log(-drop[index - 1]))
    else:
        share = (-drop_db - drop[index - 1]) / (drop[index] - drop[index - 1])
    point = math.exp(low + share * (high - low))
    return point, point * small * 10 ** (-drop_db / 20), small


def peak(time, signal):
    """Largest magnitude of a signal, either polarity."""
    _, signal = checked(time, signal)
    return float(np.max(np.abs(signal)))


def logged_cpu(log):
    """The cpu_s figure the deck printed; a run without one fails."""
    found = re.findall(r"^cpu_s\s*=\s*([0-9.eE+-]+)\s*$", log, re.MULTILINE)
    if not found:
        raise MeasurementError("the deck printed no cpu_s")
    return float(found[-1])


def figures(folder):
    """Linearity figures from compression.tsv and lane.tsv, differential, in mV and dB."""
    names = ["time", "pad", "out"]
    sweep = spice.read_table(os.path.join(folder, "compression.tsv"), names)
    lane = spice.read_table(os.path.join(folder, "lane.tsv"), names)
    with open(os.path.join(folder, "run.log")) as handle:
        logged_cpu(handle.read())

    point, output, small = compression_point(sweep["time"], sweep["pad"], sweep["out"])
    pad_peak = peak(lane["time"], lane["pad"])
    out_peak = peak(lane["time"], lane["out"])
    return {
        "comp_gain_db": 20 * math.log10(small),
        "comp_in_mv": point * 1e3,
        "comp_out_mv": output * 1e3,
        "lane_pad_peak_mv": pad_peak * 1e3,
        "lane_out_peak_mv": out_peak * 1e3,
        "comp_in_margin_db": 20 * math.log10(point / pad_peak),
        "comp_out_margin_db": 20 * math.log10(output / out_peak),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder of the ctle deck (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    if not arguments.folder:
        print("compression: no run folder; run under signoff or give --folder", file=sys.stderr)
        return 1
    print(f"compression: reading the tables in {arguments.folder}", flush=True)
    try:
        found = figures(arguments.folder)
    except (OSError, MeasurementError, spice.SimulationError) as error:
        print(f"compression: error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
