# Statistical eye and bathtub
import math

import numpy as np
from scipy.special import ndtr

TARGET_BER = 1e-12
PHASE_STEP = 0.25e-12
ISI_BIN = 0.1e-3
JITTER_SPAN = 8.0
SEARCH_STEPS = 60


class StatError(ValueError):
    pass


class Eye:
    """Statistical eye at one BER: phases and BER of the bathtub, and its openings."""

    def __init__(self, phases_s, ber, height_v, left_s, right_s, centre_s, unit_interval_s):
        self.phases_s = phases_s
        self.ber = ber
        self.height_v = height_v
        self.left_s = left_s
        self.right_s = right_s
        self.centre_s = centre_s
        self.unit_interval_s = unit_interval_s

    @property
    def width_ui(self):
        if math.isnan(self.left_s):
            return 0.0
        return (self.right_s - self.left_s) / self.unit_interval_s


def isi_distribution(cursors_v, bin_v=ISI_BIN):
    """Levels and probabilities of sum_k a_k h_k, each a_k = +1 or -1 with probability 1/2.

    Each cursor moves half the probability up and half down by h_k, split linearly between
    the two nearest levels, so the mean and the span are kept.
    """
    cursors = np.asarray(cursors_v, dtype=float)
    if not np.all(np.isfinite(cursors)):
        raise StatError("a cursor is NaN or infinite")
    half = int(math.ceil(np.sum(np.abs(cursors)) / bin_v)) + 2
    levels = np.arange(-half, half + 1) * bin_v
    probability = np.zeros(len(levels))
    probability[half] = 1.0
    for cursor in cursors:
        shift = abs(cursor) / bin_v
        whole = int(math.floor(shift))
        fraction = shift - whole
        moved = np.zeros_like(probability)
        for steps, weight in ((whole, 1.0 - fraction), (whole + 1, fraction)):
            if weight == 0.0:
                continue
            moved[steps:] += 0.5 * weight * probability[: len(probability) - steps]
            moved[: len(probability) - steps] += 0.5 * weight * probability[steps:]
        probability = moved
    return levels, probability


def one_error(main_v, levels_v, probability, noise_v, threshold_v):
    """P(h0 + isi + n < threshold) for a sent one, with n Gaussian of rms noise_v."""
    return float(np.sum(probability * ndtr((threshold_v - main_v - levels_v) / noise_v)))


def zero_error(main_v, levels_v, probability, noise_v, threshold_v):
    """P(-h0 + isi + n > threshold) for a sent zero."""
    return float(np.sum(probability * ndtr((levels_v - main_v - threshold_v) / noise_v)))


def cursors_at(pulse_at, phase_s, unit_interval_s, first, last):
    """Main cursor p(phi) and the others p(phi + k UI), k from first to last but 0."""
    k = np.arange(first, last + 1)
    values = pulse_at(phase_s + k * unit_interval_s)
    return float(values[k == 0][0]), values[k != 0]


def raw_ber(pulse_at, phase_s, unit_interval_s, first, last, noise_v, sensitivity_v, offset_v):
    """BER at one sampling phase with no jitter: (P1 + P0) / 2.

    A one needs h + offset above +sensitivity and a zero below -sensitivity.
    """
    main, others = cursors_at(pulse_at, phase_s, unit_interval_s, first, last)
    levels, probability = isi_distribution(others)
    ones = one_error(main, levels, probability, noise_v, sensitivity_v - offset_v)
    zeros = zero_error(main, levels, probability, noise_v, -sensitivity_v - offset_v)
    return 0.5 * (ones + zeros)


def jitter_weights(jitter_s, step_s):
    """Gaussian weights of the sampling instant on the phase grid, +-8 sigma."""
    if jitter_s == 0:
        return np.array([1.0])
    count = int(math.ceil(JITTER_SPAN * jitter_s / step_s))
    offsets = np.arange(-count, count + 1) * step_s
    weights = np.exp(-0.5 * (offsets / jitter_s) ** 2)
    return weights / weights.sum()


def bathtub(pulse_at, unit_interval_s, phases_s, first, last, noise_v, jitter_s,
            sensitivity_v=0.0, offset_v=0.0):
    """BER against the sampling phase, with random jitter of rms jitter_s on the instant.

    phases_s must be evenly spaced. BER_rj(phi) = sum_j g_j BER(phi + delta_j): jitter of the
    sampling clock moves every cursor together.
    """
    phases = np.asarray(phases_s, dtype=float)
    if len(phases) < 3:
        raise StatError("the bathtub needs at least three phases")
    step = phases[1] - phases[0]
    if step <= 0 or np.any(np.abs(np.diff(phases) - step) > 1e-6 * step):
        raise StatError("phases must be an evenly spaced rising grid")
    if noise_v <= 0:
        raise StatError("the statistical eye needs noise above 0")
    weights = jitter_weights(jitter_s, step)
    reach = (len(weights) - 1) // 2
    wide = phases[0] + np.arange(-reach, len(phases) + reach) * step
    raw = np.array([raw_ber(pulse_at, phase, unit_interval_s, first, last, noise_v,
                            sensitivity_v, offset_v) for phase in wide])
    return np.convolve(raw, weights[::-1], mode="valid")


def crossing(phases, log_ber, start, direction, target):
    """Phase where log BER rises through target, walking from start in direction."""
    index = start
    while 0 <= index + direction < len(phases):
        following = index + direction
        if log_ber[following] > target:
            fraction = (target - log_ber[index]) / (log_ber[following] - log_ber[index])
            return phases[index] + direction * fraction * abs(phases[following] - phases[index])
        index = following
    raise StatError("the bathtub does not close inside the phases searched")


def opening(phases_s, ber, target=TARGET_BER):
    """Left and right walls of the bathtub at the target BER, or NaN when it never opens."""
    log_ber = np.log10(np.maximum(ber, 1e-300))
    best = int(np.argmin(log_ber))
    goal = math.log10(target)
    if log_ber[best] > goal:
        return math.nan, math.nan, float(phases_s[best])
    left = crossing(phases_s, log_ber, best, -1, goal)
    right = crossing(phases_s, log_ber, best, +1, goal)
    return left, right, 0.5 * (left + right)


def ones_quantile(pulse_at, unit_interval_s, phase_s, first, last, noise_v, jitter_s, step_s,
                  target=TARGET_BER):
    """Level v with P(sample of a one < v) = target at a phase, jitter included."""
    weights = jitter_weights(jitter_s, step_s)
    reach = (len(weights) - 1) // 2
    spread = []
    for offset in range(-reach, reach + 1):
        main, others = cursors_at(pulse_at, phase_s + offset * step_s, unit_interval_s, first, last)
        levels, probability = isi_distribution(others)
        spread.append((main, levels, probability))

    def below(level):
        return sum(weight * one_error(main, levels, probability, noise_v, level)
                   for weight, (main, levels, probability) in zip(weights, spread))

    low = min(main - levels[-1] for main, levels, _ in spread) - 10 * noise_v
    high = max(main + levels[-1] for main, levels, _ in spread) + 10 * noise_v
    for _ in range(SEARCH_STEPS):
        middle = 0.5 * (low + high)
        if below(middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def statistical_eye(pulse_at, unit_interval_s, peak_s, first, last, noise_v, jitter_s,
                    sensitivity_v=0.0, offset_v=0.0, target=TARGET_BER, step_s=PHASE_STEP):
    """Bathtub over one UI either side of the pulse peak, its opening and the eye height.

    The height is the inner opening at the bathtub centre, 2 (v1 - sensitivity), where v1
    is the level that a one falls below with probability `target`. The ISI is symmetric, so
    the zeros mirror it.
    """
    count = int(round(unit_interval_s / step_s))
    phases = peak_s + np.arange(-count, count + 1) * step_s
    ber = bathtub(pulse_at, unit_interval_s, phases, first, last, noise_v, jitter_s,
                  sensitivity_v, offset_v)
    left, right, centre = opening(phases, ber, target)
    level = ones_quantile(pulse_at, unit_interval_s, centre, first, last, noise_v, jitter_s,
                          step_s, target)
    height = max(0.0, 2.0 * (level - sensitivity_v))
    return Eye(phases, ber, height, left, right, centre, unit_interval_s)


def link_eye(link, offset_v=0.0, target=TARGET_BER):
    """Statistical eye of a model.link.Link, from every cursor its pulse holds."""
    ui = link.unit_interval_s
    peak = link.peak_s
    first = int(math.floor((link.start_s - peak) / ui)) - 1
    last = int(math.ceil((link.stop_s - peak) / ui)) + 1
    return statistical_eye(link.sampled_at, ui, peak, first, last, link.noise_v, link.jitter_s,
                           link.sensitivity_v, offset_v, target)


def timing_margin_ui(eye, earliest_s, latest_s):
    """Twice the smaller distance from the sampling instants' span to a bathtub wall, in UI.

    earliest_s and latest_s bound where the clock recovery puts the data instants, its own
    dither included, on the same delay scale as the bathtub.
    """
    if math.isnan(eye.left_s):
        return 0.0
    margin = min(earliest_s - eye.left_s, eye.right_s - latest_s)
    return max(0.0, 2.0 * margin / eye.unit_interval_s)
