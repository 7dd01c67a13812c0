# Statistical eye tests
import math

import numpy as np
import pytest
from scipy.special import ndtri

from model import stat

UI = 62.5e-12
Q_HALF = -ndtri(2e-12)
Q_FULL = -ndtri(1e-12)


def triangle(height):
    """Pulse h (1 - |t|/UI): at phase phi the main cursor is h (1 - |phi|/UI), one neighbour h |phi|/UI."""
    return lambda time: height * np.maximum(0.0, 1.0 - np.abs(time) / UI)


def rectangle(height):
    return lambda time: np.where(np.abs(time) < UI / 2, height, 0.0)


def eye(pulse_at, noise_v, jitter_s, sensitivity_v=0.0):
    return stat.statistical_eye(pulse_at, UI, 0.0, -3, 3, noise_v, jitter_s, sensitivity_v)


# ISI distribution

def test_isi_of_two_cursors():
    levels, probability = stat.isi_distribution([10e-3, -3e-3], bin_v=1e-3)
    found = {round(level * 1e3): float(weight) for level, weight in zip(levels, probability) if weight > 0}
    print(f"ISI levels in mV: {found}")
    assert found == pytest.approx({-13: 0.25, -7: 0.25, 7: 0.25, 13: 0.25})


def test_isi_keeps_mean_zero_and_span_for_off_grid_cursors():
    levels, probability = stat.isi_distribution([2.5e-3, 0.7e-3], bin_v=1e-3)
    assert probability.sum() == pytest.approx(1.0)
    assert np.sum(levels * probability) == pytest.approx(0.0, abs=1e-15)
    assert np.sum(levels ** 2 * probability) == pytest.approx(2.5e-3 ** 2 + 0.7e-3 ** 2, rel=0.15)


def test_nan_cursor_fails():
    with pytest.raises(stat.StatError):
        stat.isi_distribution([1e-3, math.nan])


# eyes of known pulses

def test_triangle_width_from_noise():
    # wall where h (1 - 2 phi/UI) = Q(2e-12) sigma, so width = 1 - Q sigma / h
    result = eye(triangle(0.1), 5e-3, 0.0)
    expected = 1.0 - Q_HALF * 5e-3 / 0.1
    print(f"width {result.width_ui:.4f} UI against {expected:.4f}, walls {result.left_s:.3e} {result.right_s:.3e}")
    assert result.width_ui == pytest.approx(expected, abs=0.004)
    assert result.left_s == pytest.approx(-result.right_s, abs=0.2e-12)
    assert result.left_s < 0 < result.right_s


def test_triangle_height_from_noise_and_sensitivity():
    # no ISI at the centre: height = 2 (h - Q(1e-12) sigma - s)
    result = eye(triangle(0.1), 5e-3, 0.0, sensitivity_v=1e-3)
    expected = 2 * (0.1 - Q_FULL * 5e-3 - 1e-3)
    print(f"height {result.height_v * 1e3:.2f} mV against {expected * 1e3:.2f} mV")
    assert result.height_v == pytest.approx(expected, abs=0.2e-3)


def test_rectangle_width_from_random_jitter():
    # BER = (Q((UI/2 - phi)/sj) + Q((UI/2 + phi)/sj)) / 2, so width = UI - 2 Q(2e-12) sj
    result = eye(rectangle(0.1), 1e-3, 1e-12)
    expected = (UI - 2 * Q_HALF * 1e-12) / UI
    print(f"width {result.width_ui:.4f} UI against {expected:.4f}")
    assert result.width_ui == pytest.approx(expected, abs=0.005)


def test_bathtub_reads_the_known_ber():
    phases = np.arange(-40, 41) * 0.25e-12
    ber = stat.bathtub(triangle(0.1), UI, phases, -3, 3, 5e-3, 0.0)
    phase = phases[60]
    main = 0.1 * (1 - 2 * phase / UI)
    expected = 0.5 * (0.5 * math.erfc(0.1 / 5e-3 / math.sqrt(2)) + 0.5 * math.erfc(main / 5e-3 / math.sqrt(2)))
    print(f"BER at {phase * 1e12:.2f} ps: {ber[60]:.3e} against {expected:.3e}")
    assert ber[60] == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("sign", [1, -1])
def test_post_and_pre_cursor_mirror_the_walls(sign):
    # a cursor that grows towards one wall narrows that side only
    def pulse_at(time):
        away = time - sign * UI
        ramp = 0.02 * (1 + sign * away / (UI / 2)) * (np.abs(away) < UI / 2)
        return triangle(0.1)(time) + ramp

    result = eye(pulse_at, 2e-3, 0.0)
    near = result.right_s if sign > 0 else -result.left_s
    far = -result.left_s if sign > 0 else result.right_s
    print(f"cursor on side {sign}: near wall {near * 1e12:.2f} ps, far wall {far * 1e12:.2f} ps")
    assert near < far - 1e-12


def test_closed_eye_has_no_width():
    result = eye(triangle(0.01), 5e-3, 0.0)
    assert result.width_ui == 0.0


# timing margin

@pytest.mark.parametrize("earliest, latest, expected", [(-3e-12, 2e-12, 2 * 8e-12 / UI),
                                                        (-2e-12, 3e-12, 2 * 8e-12 / UI)])
def test_timing_margin_takes_the_nearer_wall(earliest, latest, expected):
    result = stat.Eye(None, None, 0.1, -11e-12, 11e-12, 0.0, UI)
    assert stat.timing_margin_ui(result, earliest, latest) == pytest.approx(expected)


def test_timing_margin_of_closed_eye_is_zero():
    result = stat.Eye(None, None, 0.0, math.nan, math.nan, 0.0, UI)
    assert stat.timing_margin_ui(result, 0.0, 0.0) == 0.0


# bad input

@pytest.mark.parametrize("phases", [np.array([0.0, 1e-12]), np.array([0.0, 1e-12, 3e-12]),
                                    np.array([2e-12, 1e-12, 0.0])])
def test_bad_phase_grid_fails(phases):
    with pytest.raises(stat.StatError):
        stat.bathtub(triangle(0.1), UI, phases, -3, 3, 1e-3, 0.0)


def test_zero_noise_fails():
    with pytest.raises(stat.StatError):
        stat.bathtub(triangle(0.1), UI, np.arange(5) * 1e-12, -3, 3, 0.0, 0.0)
