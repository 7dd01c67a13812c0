# Jitter tolerance bench tests
import math

import numpy as np
import pytest

from benches import jtol
from model import stat

UI = 62.5e-12
TRACKING = [2, 3, 4]
CHECKING = [3, 4]


def eye(half_ui=0.35):
    return stat.Eye(None, None, 0.1, -half_ui * UI, half_ui * UI, 0.0, UI)


def window(count=10, state=4, errors=7):
    return [state] * count, [errors] * count


# judging one amplitude

def test_span_inside_the_bathtub_passes_with_its_margin():
    states, errors = window()
    margin, reason = jtol.judge(states, errors, [-0.10] * 10, [0.05] * 10, eye(), TRACKING, CHECKING)
    print(reason)
    assert margin == pytest.approx(0.25)


@pytest.mark.parametrize("low, high, margin", [(-0.30, 0.10, 0.05), (-0.10, 0.30, 0.05),
                                               (-0.40, 0.10, -0.05), (-0.10, 0.40, -0.05)])
def test_margin_is_taken_at_the_nearer_wall(low, high, margin):
    states, errors = window()
    lows = np.linspace(0.0, low, 10)
    highs = np.linspace(high, 0.0, 10)
    found, _ = jtol.judge(states, errors, lows, highs, eye(), TRACKING, CHECKING)
    assert found == pytest.approx(margin)


def test_leaving_the_tracking_steps_is_lost_track():
    states, errors = window()
    states[4] = 5
    margin, reason = jtol.judge(states, errors, [0.0] * 10, [0.0] * 10, eye(), TRACKING, CHECKING)
    print(reason)
    assert margin is None


def test_checker_errors_are_lost_track_only_while_it_checks():
    states, errors = window(state=3)
    errors = list(range(10))
    assert jtol.judge(states, errors, [0.0] * 10, [0.0] * 10, eye(), TRACKING, CHECKING)[0] is None
    states = [2] * 10
    assert jtol.judge(states, errors, [0.0] * 10, [0.0] * 10, eye(), TRACKING, CHECKING)[0] == pytest.approx(0.35)


def test_closed_bathtub_or_empty_window_fails():
    states, errors = window()
    closed = stat.Eye(None, None, 0.0, math.nan, math.nan, 0.0, UI)
    assert jtol.judge(states, errors, [0.0] * 10, [0.0] * 10, closed, TRACKING, CHECKING)[0] is None
    assert jtol.judge([], [], [], [], eye(), TRACKING, CHECKING)[0] is None


# amplitude search

def test_first_step_follows_half_a_ui_a_uipp():
    # 0.3 UI of margin at 0.2 UIpp aims at 0.01 UI: 0.2 + 0.29 / 0.5
    assert jtol.next_amplitude([(0.2, 0.30)]) == pytest.approx(0.78)


def test_secant_through_the_last_two_trials():
    # margin falls 0.3 UI per UIpp, so 0.1 UI of margin at 0.5 UIpp leaves 0.3 more UIpp
    assert jtol.next_amplitude([(0.2, 0.19), (0.5, 0.10)]) == pytest.approx(0.8)


def test_lost_track_halves_and_stays_above_the_last_pass():
    assert jtol.next_amplitude([(0.4, None)]) == pytest.approx(0.2)
    aimed = jtol.next_amplitude([(1.0, 0.3), (1.6, None)])
    print(f"between a pass at 1.0 and a loss at 1.6: {aimed:.3f}")
    assert aimed == pytest.approx(math.sqrt(1.6))


def test_steps_are_limited_to_a_factor_of_4():
    assert jtol.next_amplitude([(0.1, 5.0)]) == pytest.approx(0.4)
    assert jtol.next_amplitude([(0.4, -5.0)]) == pytest.approx(0.1)


@pytest.mark.parametrize("tried, expected", [
    ([(0.1, 0.3), (0.4, 0.1), (0.7, -0.01), (0.68, 0.002)], 0.68),
    ([(0.7, -0.01), (0.68, 0.002), (0.1, 0.3), (0.4, 0.1)], 0.68),
    ([(1.0, None), (0.5, -0.1)], 0.0),
])
def test_tolerance_is_the_highest_amplitude_that_passed(tried, expected):
    assert jtol.tolerance(tried) == pytest.approx(expected)


def test_tolerances_need_every_trial():
    trials = [{"frequency_hz": frequency, "amplitude_uipp": 0.2, "margin_ui": 0.1}
              for frequency in (jtol.LOW_FREQUENCY,) + jtol.HIGH_FREQUENCIES for _ in range(jtol.TRIALS)]
    assert set(jtol.tolerances_of(trials).values()) == {0.2}
    with pytest.raises(RuntimeError):
        jtol.tolerances_of(trials[1:])


def test_windows_cover_two_jitter_periods():
    assert jtol.cycles_for(2, 0.3e6, 400) == math.ceil(2 / (0.3e6 * 4e-9))
    assert jtol.cycles_for(2, 100e6, 400) == 400


# residual offsets and the two signs of the frequency offset

def test_a_positive_threshold_is_a_negative_offset():
    print("thresholds of +1.2, -0.5, 0 and +3 mV are offsets of -1.2, +0.5, 0 and -3 mV")
    found = jtol.residual_offsets([1.2, -0.5, 0.0, 3.0])
    assert found == pytest.approx([-1.2e-3, 0.5e-3, 0.0, -3e-3])


@pytest.mark.parametrize("thresholds", [[1.0, 2.0, 3.0], [1.0, math.nan, 0.0, 0.0], ["1", "2", "3", "x"]])
def test_garbled_thresholds_fail(thresholds):
    print(f"thresholds {thresholds!r} must fail")
    with pytest.raises(ValueError):
        jtol.residual_offsets(thresholds)


def test_recorded_residuals_are_four_within_the_specification():
    offsets = jtol.residual_offsets(jtol.RESIDUAL_THRESHOLDS_MV)
    assert len(offsets) == 4 and np.max(np.abs(offsets)) <= 5e-3


def test_worst_sign_is_taken_at_each_frequency_in_either_order():
    print("+200 ppm: 1.2 and 0.5 UIpp; -200 ppm: 1.1 and 0.6 UIpp; worst 1.1 and 0.5")
    plus = {0.3e6: 1.2, 10e6: 0.5}
    minus = {0.3e6: 1.1, 10e6: 0.6}
    assert jtol.worst_over_signs({"plus": plus, "minus": minus}) == {0.3e6: 1.1, 10e6: 0.5}
    assert jtol.worst_over_signs({"minus": minus, "plus": plus}) == {0.3e6: 1.1, 10e6: 0.5}


def test_worst_sign_needs_both_signs_on_the_same_frequencies():
    with pytest.raises(RuntimeError):
        jtol.worst_over_signs({"plus": {0.3e6: 1.2}})
    with pytest.raises(RuntimeError):
        jtol.worst_over_signs({"plus": {0.3e6: 1.2}, "minus": {10e6: 0.5}})


def test_held_residuals_stay_at_the_inputs_whatever_the_trims():
    from model.link import Link

    print("residuals of -1, +2, 0 and +0.5 mV stay the net offsets with trims 3, -2, 0 and 1")
    pulse = np.zeros(257)
    pulse[64:128] = 1.0
    link = Link(corner="test", boost=0, time_step_s=UI / 64, start_s=-UI, pulse_v=pulse, sampled_v=pulse,
                instant_s=0.0, sensitivity_v=0.0, aperture_s=1e-12, noise_v=0.0, jitter_s=0.0, eye_centre_s=UI / 2)
    receiver = jtol.JitterReceiver(link, noise=False, offsets_v=[0.004, 0.0, 0.0, 0.0])
    residuals = np.array([-1e-3, 2e-3, 0.0, 0.5e-3])
    receiver.cycle(0, [3, -2, 0, 1], False)
    assert receiver.offsets_v == pytest.approx([0.004, 0.0, 0.0, 0.0])
    receiver.hold_residuals(residuals)
    for trims in ([3, -2, 0, 1], [-16, 15, 4, 0]):
        receiver.cycle(0, trims, False)
        trim_v = np.array(trims) * 1.5e-3
        assert receiver.offsets_v + trim_v == pytest.approx(residuals)
