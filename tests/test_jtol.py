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
