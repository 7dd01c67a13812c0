# Lane measurement tests
import numpy as np
import pytest

from benches import measure
from benches.prbs import prbs

UI = 62.5e-12


def nrz_with_postcursor(bits, main, post, first=0.0, points=32):
    """Piecewise-linear waveform through main*a[k] + post*a[k-1] at each bit centre."""
    symbols = 2.0 * np.asarray(bits) - 1.0
    centres = main * symbols + post * np.concatenate([[symbols[0]], symbols[:-1]])
    time_centres = first + np.arange(len(bits)) * UI
    time = np.linspace(time_centres[0], time_centres[-1], (len(bits) - 1) * points + 1)
    return time, np.interp(time, time_centres, centres)


# bit comparison

def test_aligned_stream_has_no_errors():
    sent = np.concatenate([prbs(7, 127)] * 3)
    errors, bits, offset = measure.compare_bits(sent[10:210], sent, 32)
    assert (errors, bits, offset) == (0, 168, 10)


def test_errors_after_settling_are_counted_exactly():
    sent = np.concatenate([prbs(7, 127)] * 3)
    received = sent[5:205].copy()
    for index in (40, 41, 150):
        received[index] ^= 1
    assert measure.compare_bits(received, sent, 32) == (3, 168, 5)


def test_error_in_settling_bits_loses_alignment():
    sent = np.concatenate([prbs(7, 127)] * 3)
    received = sent[5:205].copy()
    received[3] ^= 1
    assert measure.compare_bits(received, sent, 32) == (168, 168, None)


@pytest.mark.parametrize("level", [0, 1])
def test_stuck_stream_counts_every_bit(level):
    sent = np.concatenate([prbs(7, 127)] * 3)
    received = np.full(200, level)
    assert measure.compare_bits(received, sent, 32) == (168, 168, None)


def test_inverted_stream_never_aligns():
    sent = np.concatenate([prbs(7, 127)] * 3)
    received = 1 - sent[7:207]
    assert measure.compare_bits(received, sent, 32) == (168, 168, None)


def test_short_or_garbled_streams_fail():
    sent = prbs(7, 254)
    with pytest.raises(measure.MeasurementError):
        measure.compare_bits(sent[:20], sent, 32)
    garbled = sent[:100].copy()
    garbled[50] = 2
    with pytest.raises(measure.MeasurementError):
        measure.compare_bits(garbled, sent, 32)


# eye

@pytest.mark.parametrize("post, earliest, latest", [(0.02, 0.0, 0.0), (-0.02, -UI / 6, 0.0)])
def test_eye_of_known_postcursor(post, earliest, latest):
    # height 2 (A - |c|) and width 0.9 UI either way round; a negative post-cursor
    # flattens the top from -UI/6 to the centre, a positive one peaks at the centre
    bits = prbs(7, 254)
    time, voltage = nrz_with_postcursor(bits, 0.1, post)
    delays = np.arange(-UI / 2, UI / 2 + 1e-15, UI / 200)
    height, width, delay = measure.eye_opening(time, voltage, bits, 0.0, UI, delays)
    assert height == pytest.approx(0.16, abs=1e-3)
    assert width == pytest.approx(0.9, abs=0.01)
    assert earliest - UI / 100 <= delay <= latest + UI / 100


def test_eye_offset_and_gain():
    # an offset leaves the inner height alone; twice the swing gives twice the height
    bits = prbs(7, 254)
    time, voltage = nrz_with_postcursor(bits, 0.1, 0.02)
    delays = np.arange(-UI / 2, UI / 2 + 1e-15, UI / 200)
    plain = measure.eye_opening(time, voltage, bits, 0.0, UI, delays)
    shifted = measure.eye_opening(time, voltage + 0.03, bits, 0.0, UI, delays)
    doubled = measure.eye_opening(time, 2 * voltage, bits, 0.0, UI, delays)
    assert shifted[0] == pytest.approx(plain[0], abs=1e-6)
    assert doubled[0] == pytest.approx(2 * plain[0], rel=1e-6)
    assert doubled[1] == pytest.approx(plain[1], abs=1e-6)


def test_eye_finds_the_delay_of_a_late_waveform():
    bits = prbs(7, 254)
    time, voltage = nrz_with_postcursor(bits, 0.1, 0.0, first=0.4 * UI)
    delays = np.arange(0.0, UI, UI / 250)
    _, _, delay = measure.eye_opening(time, voltage, bits, 0.0, UI, delays)
    assert delay == pytest.approx(0.4 * UI, abs=UI / 100)


def test_closed_eye_reports_no_width():
    bits = prbs(7, 254)
    time, voltage = nrz_with_postcursor(bits, 0.05, 0.06)
    delays = np.arange(-UI / 2, UI / 2, UI / 100)
    height, width, _ = measure.eye_opening(time, voltage, bits, 0.0, UI, delays)
    assert height < 0 and width == 0.0


def test_eye_rejects_garbled_input():
    bits = prbs(7, 254)
    time, voltage = nrz_with_postcursor(bits, 0.1, 0.0)
    delays = np.arange(-UI / 2, UI / 2, UI / 100)
    broken = voltage.copy()
    broken[100] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.eye_opening(time, broken, bits, 0.0, UI, delays)
    with pytest.raises(measure.MeasurementError):
        measure.eye_opening(time[::-1], voltage, bits, 0.0, UI, delays)
    with pytest.raises(measure.MeasurementError):
        measure.eye_opening(time, voltage, np.ones(254, dtype=int), 0.0, UI, delays)


@pytest.mark.parametrize("true_lag", [3 * UI, 9 * UI])
def test_best_lag_picks_the_right_one_of_two(true_lag):
    bits = prbs(7, 254)
    time, voltage = nrz_with_postcursor(bits, 0.1, 0.0, first=true_lag)
    lags = np.array([3 * UI, 9 * UI])
    assert measure.best_lag(time, voltage, bits, 0.0, UI, lags) == pytest.approx(true_lag)


# pads and supplies

def test_mean_over_one_period():
    time = np.linspace(0, 1e-9, 1001)
    square = np.where(time < 0.25e-9, 1.0, -1.0)
    assert measure.mean_over(time, square, 0, 0.5e-9) == pytest.approx(0.0, abs=2e-3)
    assert measure.mean_over(time, square, 0, 1e-9) == pytest.approx(-0.5, abs=2e-3)
    with pytest.raises(measure.MeasurementError):
        measure.mean_over(time, square, 0, 2e-9)


def test_energy_per_bit():
    assert measure.energy_per_bit([0.25, 0.05], 16e9) == pytest.approx(18.75)
    with pytest.raises(measure.MeasurementError):
        measure.energy_per_bit([0.25, -0.05], 16e9)


# phase rule

@pytest.mark.parametrize(
    "votes, transitions, previous, call",
    [
        (2, 2, 0, 1), (1, 3, 0, 1),      # up above the window
        (-1, 1, 1, 0), (-3, 3, 1, 0),    # down below it
        (0, 0, 1, 0), (0, 0, 0, 1),      # toggle with no transition
        (0, 2, 1, 1), (0, 2, 0, 0),      # hold inside the window
    ],
)
def test_phase_rule(votes, transitions, previous, call):
    assert measure.decide(votes, transitions, previous) == call


def test_prbs7_period_and_recurrence():
    bits = prbs(7, 254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 254))


def test_calls_against_rule_counts_each_wrong_call():
    # group 1: D 0 1 1 0 0 with E equal to the earlier bit at both transitions, so up;
    # group 2: no transition, so the opposite of group 1's call;
    # group 3: one late vote, so down
    groups = {
        1: ([0, 1, 1, 0, 0], [0, 1, 1, 1]),
        2: ([1, 1, 1, 1, 1], [0, 0, 0, 0]),
        3: ([1, 0, 0, 0, 0], [0, 0, 0, 0]),
    }
    right = {0: 0, 1: 1, 2: 0, 3: 0}
    assert measure.calls_against_rule(groups, right) == (0, 3, 1, 1)
    # an early clock called down, the toggle missed and a late clock called up
    wrong = {0: 0, 1: 0, 2: 0, 3: 1}
    print("rule: every call of three wrong")
    assert measure.calls_against_rule(groups, wrong)[0] == 3


def test_calls_against_rule_needs_the_call_before():
    groups = {5: ([0, 1, 0, 1, 0], [0, 1, 0, 1])}
    with pytest.raises(measure.MeasurementError):
        measure.calls_against_rule(groups, {5: 1})
    with pytest.raises(measure.MeasurementError):
        measure.calls_against_rule(groups, {4: 0, 5: 2})
    with pytest.raises(measure.MeasurementError):
        measure.calls_against_rule({5: ([0, 1, 0, 1], [0, 1, 0, 1])}, {4: 0, 5: 1})


# crossings

def test_rising_crossings_of_a_sine():
    time = np.linspace(0, 1e-9, 20001)
    wave = np.sin(2 * np.pi * 4e9 * time - 0.3)
    found = measure.rising_crossings(time, wave)
    expected = (0.3 / (2 * np.pi) + np.arange(4)) / 4e9
    assert found == pytest.approx(expected, abs=1e-14)
    assert measure.rising_crossings(time, -wave)[0] == pytest.approx(expected[0] + 125e-12, abs=1e-14)
    with pytest.raises(measure.MeasurementError):
        measure.rising_crossings(time, wave[:-1])
