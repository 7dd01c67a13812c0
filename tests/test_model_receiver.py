# Receiver model tests
import numpy as np
import pytest

from benches.prbs import prbs
from model import codes
from model.link import Link, LinkError
from model.receiver import BitSource, Receiver, ReceiverError, group_votes, pack, replay, window_call

UI = codes.UNIT_INTERVAL


def square_link(noise_v=2e-3, sensitivity_v=0.0):
    """Link whose sampled pulse is 1 V for exactly one UI after the launch."""
    step = UI / 64
    pulse = np.zeros(4 * 64 + 1)
    pulse[64:128] = 1.0
    return Link(corner="test", boost=0, time_step_s=step, start_s=-UI, pulse_v=pulse,
                sampled_v=pulse, instant_s=0.0, sensitivity_v=sensitivity_v, aperture_s=1e-12,
                noise_v=noise_v, jitter_s=0.0, eye_centre_s=UI / 2)


def stream(receiver, code, cycles, trims=(0, 0, 0, 0), mute=False):
    data = []
    votes = []
    for _ in range(cycles):
        word, calls = receiver.cycle(code, list(trims), mute)
        data += [(word >> n) & 1 for n in range(64)]
        votes += [(calls >> k) & 1 for k in range(16)]
    return np.array(data), np.array(votes)


def expected_calls(data, edges_equal_data):
    """Calls by the rule from a bit stream, every edge sample equal to Di (early) or Di+1 (late)."""
    calls = []
    last = 0
    for group in range(len(data) // 4 - 1):
        bits = data[4 * group: 4 * group + 5]
        transitions = int(np.sum(bits[:4] != bits[1:]))
        votes = transitions if edges_equal_data else -transitions
        last = window_call(votes, transitions, last)
        calls.append(last)
    return np.array(calls)


# code and trim conversions

def test_code_64_is_one_unit_interval():
    print("code 64 against one UI, code 256 against the clock period")
    assert codes.code_delay(64) == pytest.approx(62.5e-12, rel=1e-12)
    assert codes.code_delay(1) == pytest.approx(62.5e-12 / 64, rel=1e-12)
    assert codes.code_delay(255) + codes.CODE_STEP == pytest.approx(codes.CLOCK_PERIOD, rel=1e-12)


@pytest.mark.parametrize("code", [-1, 256, 3.5])
def test_code_out_of_range_fails(code):
    with pytest.raises(ValueError):
        codes.code_delay(code)


def test_trim_sign_and_step():
    print("trim +15 and -16 against +22.5 and -24 mV")
    assert codes.trim_voltage(15) == pytest.approx(22.5e-3)
    assert codes.trim_voltage(-16) == pytest.approx(-24e-3)
    with pytest.raises(ValueError):
        codes.trim_voltage(16)


@pytest.mark.parametrize("trims", [(8, -8, 0, 0), (-8, 8, 0, 0)])
def test_positive_trim_gives_more_ones(trims):
    print(f"idle line, trims {trims}")
    data, _ = stream(Receiver(square_link(), pattern="idle", seed=4), 16, 20, trims)
    ones = [data[k::4].mean() for k in range(4)]
    print(f"fraction of ones by sampler: {ones}")
    for sampler, trim in enumerate(trims[:2]):
        assert (ones[sampler] > 0.95) if trim > 0 else (ones[sampler] < 0.05)
    assert 0.3 < ones[2] < 0.7 and 0.3 < ones[3] < 0.7


def test_offset_moves_the_threshold_like_a_trim():
    receiver = Receiver(square_link(), pattern="idle", seed=5, offsets_v=(-12e-3, 0.0, 0.0, 0.0))
    balanced, _ = stream(receiver, 16, 10, (8, 0, 0, 0))
    print(f"offset -12 mV with trim +8 (12 mV): {balanced[0::4].mean():.2f} ones")
    assert 0.3 < balanced[0::4].mean() < 0.7


# rotator

@pytest.mark.parametrize("start, end, codes_moved", [(250, 5, 11), (5, 250, -11), (10, 40, 30)])
def test_rotator_moves_the_short_way_round(start, end, codes_moved):
    receiver = Receiver(square_link(), noise=False)
    receiver.cycle(start, [0] * 4, False)
    before = receiver.delay_s
    receiver.cycle(end, [0] * 4, False)
    assert receiver.delay_s - before == pytest.approx(codes_moved * codes.CODE_STEP)


def test_raising_the_code_delays_the_data_instants():
    errors = []
    for code in (16, 32, 48):
        receiver = Receiver(square_link(), noise=False)
        receiver.cycle(code, [0] * 4, False)
        errors.append(receiver.phase_error_ui)
    print(f"phase error at codes 16, 32, 48: {errors}")
    assert errors == pytest.approx([-0.25, 0.0, 0.25], abs=1e-9)


# data and the vote rule

def test_data_follow_the_transmitted_prbs7():
    data, _ = stream(Receiver(square_link(), noise=False), 32, 8)
    sent = np.concatenate([prbs(7, 127)] * 6)
    start = [offset for offset in range(127) if np.array_equal(sent[offset: offset + 64], data[:64])]
    print(f"PRBS7 alignment offsets: {start}")
    assert len(start) == 1
    assert np.array_equal(sent[start[0]: start[0] + len(data)], data)


@pytest.mark.parametrize("code, early", [(16, True), (48, False)])
def test_calls_follow_the_rule_across_frames(code, early):
    # at code 16 every edge sample lands before its transition, at code 48 after it
    data, votes = stream(Receiver(square_link(), noise=False), code, 6)
    expected = expected_calls(data, early)
    print(f"code {code}: {int(votes.sum())} up calls of {len(votes)}")
    assert np.array_equal(votes[: len(expected)], expected)
    assert 0 < votes.sum() < len(votes)


def test_group_votes_by_hand():
    # D = 0 1 1 0, next D0 = 1; E0 = D0 (+1), E2 = D3 (-1), E3 = next D0 (-1)
    votes, transitions = group_votes([[0, 1, 1, 0]], [[0, 0, 0, 1]], [1])
    assert (int(votes[0]), int(transitions[0])) == (-1, 3)
    # D = 1 0 0 0, next D0 = 1; E0 = D0 (+1), E3 = D3 (+1)
    votes, transitions = group_votes([[1, 0, 0, 0]], [[1, 1, 1, 0]], [1])
    assert (int(votes[0]), int(transitions[0])) == (2, 2)
    # no transition: edges do not count
    votes, transitions = group_votes([[1, 1, 1, 1]], [[0, 0, 0, 0]], [1])
    assert (int(votes[0]), int(transitions[0])) == (0, 0)


def test_decoder_3_takes_the_next_groups_d0():
    # D3 = 0 and the next D0 = 1 with E3 = 1: one down vote, only through decoder 3
    votes, transitions = group_votes([[0, 0, 0, 0], [1, 1, 1, 1]], [[0, 0, 0, 1], [1, 1, 1, 1]], [1, 1])
    assert list(votes) == [-1, 0]
    assert list(transitions) == [1, 0]


@pytest.mark.parametrize("votes, transitions, last, call", [
    (2, 2, 0, 1), (-2, 2, 1, 0), (1, 3, 0, 1), (-1, 3, 1, 0),
    (0, 2, 1, 1), (0, 2, 0, 0), (0, 0, 1, 0), (0, 0, 0, 1),
])
def test_window_call(votes, transitions, last, call):
    assert window_call(votes, transitions, last) == call


def test_pack_puts_bit_n_at_n():
    assert pack([1, 0, 0, 1]) == 9
    assert pack([0] * 63 + [1]) == 1 << 63


# patterns and mute

@pytest.mark.parametrize("order", [7, 31])
def test_bit_source_continues_the_prbs(order):
    source = BitSource(f"prbs{order}")
    symbols = source.symbols(np.arange(9000))
    assert np.array_equal((symbols > 0).astype(np.int8), prbs(order, 9000))


def test_mute_leaves_offset_and_noise():
    receiver = Receiver(square_link(), pattern="prbs7", seed=2, offsets_v=(30e-3, -30e-3, 0.0, 0.0))
    data, _ = stream(receiver, 32, 10, mute=True)
    print(f"muted: {data[0::4].mean():.2f} and {data[1::4].mean():.2f} ones")
    assert data[0::4].mean() == 1.0 and data[1::4].mean() == 0.0


# frequency offset and jitter

def test_frequency_offset_walks_the_phase():
    receiver = Receiver(square_link(), noise=False, ppm=200)
    errors = []
    for _ in range(20):
        receiver.cycle(32, [0] * 4, False)
        errors.append(receiver.phase_error_ui)
    slope = np.polyfit(np.arange(20), errors, 1)[0]
    print(f"+200 ppm: {slope:.5f} UI a cycle")
    assert slope == pytest.approx(200e-6 * 64, rel=0.01)


def test_sinusoidal_jitter_amplitude_is_peak_to_peak():
    receiver = Receiver(square_link(), noise=False, sj_amplitude_ui=0.4, sj_frequency_hz=2e6)
    errors = []
    for _ in range(125):
        receiver.cycle(32, [0] * 4, False)
        errors.append(receiver.phase_error_ui)
    print(f"0.4 UIpp at 2 MHz: {max(errors) - min(errors):.4f} UIpp of phase error")
    assert max(errors) - min(errors) == pytest.approx(0.4, rel=0.02)


# bad input

@pytest.mark.parametrize("keywords", [
    {"pattern": "prbs9"}, {"offsets_v": (0.0, 0.0, 0.0)}, {"sj_amplitude_ui": -1.0},
    {"ppm": float("nan")}, {"offsets_v": (0.0, float("nan"), 0.0, 0.0)},
])
def test_bad_settings_fail(keywords):
    with pytest.raises(ReceiverError):
        Receiver(square_link(), **keywords)


@pytest.mark.parametrize("code, trims", [(256, [0] * 4), (-1, [0] * 4), (1.5, [0] * 4),
                                         (0, [0, 0, 0]), (0, [0, 0, 0, 16])])
def test_bad_cycle_inputs_fail(code, trims):
    receiver = Receiver(square_link())
    with pytest.raises(ValueError):
        receiver.cycle(code, trims, False)


# saved links

def test_link_survives_save_and_load(tmp_path):
    link = square_link()
    path = tmp_path / "link.npz"
    link.save(path)
    again = Link.load(path)
    assert np.array_equal(again.sampled_v, link.sampled_v)
    assert (again.corner, again.noise_v, again.eye_centre_s) == ("test", link.noise_v, link.eye_centre_s)


def test_garbled_link_file_fails(tmp_path):
    path = tmp_path / "link.npz"
    path.write_bytes(b"not a link")
    with pytest.raises(LinkError):
        Link.load(path)
    with pytest.raises(LinkError):
        Link.load(tmp_path / "missing.npz")


def test_clocks_alone_replay_the_phase_errors():
    codes_used = [30, 34, 40, 38, 250, 3, 9]
    sampled = Receiver(square_link(), sj_amplitude_ui=0.3, sj_frequency_hz=60e6, ppm=-150)
    replay = Receiver(square_link(), noise=False, sj_amplitude_ui=0.3, sj_frequency_hz=60e6, ppm=-150)
    for code in codes_used:
        sampled.cycle(code, [0] * 4, False)
        errors = replay.track(code)
        assert replay.phase_error_ui == pytest.approx(sampled.phase_error_ui, abs=1e-12)
        assert np.array_equal(errors, sampled.phase_errors_ui)


def test_instant_errors_show_jitter_that_the_frame_mean_hides():
    # at 100 MHz a 4 ns frame mean keeps sinc(0.4) of the swing, the instants all of it
    receiver = Receiver(square_link(), noise=False, sj_amplitude_ui=0.4, sj_frequency_hz=100e6)
    means = []
    instants = []
    for _ in range(50):
        instants.append(receiver.track(32))
        means.append(receiver.phase_error_ui)
    swing = np.max(instants) - np.min(instants)
    print(f"0.4 UIpp at 100 MHz: instants {swing:.3f} UIpp, frame means {max(means) - min(means):.3f} UIpp")
    assert swing == pytest.approx(0.4, rel=0.01)
    assert max(means) - min(means) < 0.8 * 0.4


def test_replay_of_a_foreign_trace_fails():
    receiver = Receiver(square_link(), ppm=100)
    codes_used = [20, 21, 22, 23]
    means = []
    for code in codes_used:
        receiver.cycle(code, [0] * 4, False)
        means.append(receiver.phase_error_ui)
    low, high = replay(square_link(), codes_used, means, ppm=100)
    assert np.all(low <= np.array(means)) and np.all(np.array(means) <= high)
    with pytest.raises(ReceiverError, match="cycle 2"):
        replay(square_link(), codes_used[:2] + [40, 41], means, ppm=100)


def test_jitter_switched_on_later_keeps_the_past_and_stays_continuous():
    plain = Receiver(square_link(), noise=False, sj_amplitude_ui=0.1, sj_frequency_hz=3e6)
    switched = Receiver(square_link(), noise=False, sj_amplitude_ui=0.1, sj_frequency_hz=3e6)
    for _ in range(5):
        assert np.array_equal(plain.track(32), switched.track(32))
    waiting = switched.set_jitter(0.3, 25e6)
    assert switched.jitter_starts[-1] >= switched.last_sample_s
    assert waiting >= 0
    steps = np.diff(switched.launch(np.arange(40000, 60000)))
    print(f"launch steps {steps.min() * 1e12:.3f} to {steps.max() * 1e12:.3f} ps")
    assert steps.min() > 0.9 * UI and steps.max() < 1.1 * UI
    swings = [switched.track(32) for _ in range(150)]
    print(f"0.3 UIpp at 25 MHz from the switch on: {np.ptp(swings):.4f} UIpp")
    assert np.ptp(swings) == pytest.approx(0.3, abs=0.005)


def test_jitter_change_waits_for_a_zero_crossing():
    receiver = Receiver(square_link(), noise=False, sj_amplitude_ui=0.5, sj_frequency_hz=10e6)
    receiver.track(32)
    receiver.set_jitter(0.0, 0.0)
    phase = (receiver.jitter_starts[-1] * 10e6 * 2) % 1.0
    assert min(phase, 1 - phase) < 1e-6
    with pytest.raises(ReceiverError):
        receiver.set_jitter(-0.1, 1e6)


def test_jitter_changes_in_a_row_keep_their_order():
    # the second change comes before the first has started and must wait for it
    receiver = Receiver(square_link(), noise=False, sj_amplitude_ui=1.0, sj_frequency_hz=0.3e6)
    receiver.track(32)
    receiver.set_jitter(0.0, 0.0)
    waiting = receiver.set_jitter(0.2, 10e6)
    print(f"starts {receiver.jitter_starts[1:]}, second change read in {waiting} cycles")
    assert receiver.jitter_starts[2] >= receiver.jitter_starts[1] > receiver.last_sample_s
    assert waiting >= (receiver.jitter_starts[2] - receiver.last_sample_s) / (16 * codes.CLOCK_PERIOD)
