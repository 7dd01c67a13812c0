# Demultiplexer bench measurement tests
import numpy as np
import pytest

from benches import demux
from benches.demux_timing import (TimingError, capture_distances, circular_phase, clock_cycles, crossings,
                                  output_delays, requirement, sample, settled_levels, slot_values,
                                  transition_time)

PS = 1e-12


def ramp_wave(points):
    """Piecewise-linear waveform from (time in ps, value) pairs, sampled every 0.5 ps."""
    times = np.array([t for t, _ in points]) * PS
    values = np.array([v for _, v in points])
    grid = np.arange(times[0], times[-1], 0.5 * PS)
    return grid, np.interp(grid, times, values)


def square_clock(period, first, count, step=1 * PS, edge=20 * PS):
    """Clock from 0 to 1 with linear edges, rising at first + k period."""
    time = np.arange(0, first + count * period, step)
    phase = ((time - first) % period) / period
    rise = edge / period
    value = np.clip(np.minimum(phase / rise + 0.5, (0.5 - phase) / rise + 0.5), 0, 1)
    return time, value


# crossings

def test_crossings_interpolate_and_keep_their_direction():
    print("crossings of a triangle wave: rising at 50 ps, falling at 150 ps")
    time, signal = ramp_wave([(0, -1), (100, 1), (200, -1)])
    rising, sense = crossings(time, signal, 0.0, 1)
    falling, _ = crossings(time, signal, 0.0, -1)
    assert rising == pytest.approx([50 * PS], abs=0.01 * PS)
    assert falling == pytest.approx([150 * PS], abs=0.01 * PS)
    assert list(sense) == [1]


def test_crossings_at_a_level_and_inside_a_window():
    print("crossings of a ramp at 0.5 and inside a window")
    time, signal = ramp_wave([(0, 0), (100, 1), (200, 0), (300, 1)])
    both, sense = crossings(time, signal, 0.5)
    assert both == pytest.approx([50 * PS, 150 * PS, 250 * PS], abs=0.01 * PS)
    assert list(sense) == [1, -1, 1]
    inside, _ = crossings(time, signal, 0.5, 0, after=100 * PS, before=200 * PS)
    assert inside == pytest.approx([150 * PS], abs=0.01 * PS)


@pytest.mark.parametrize("time, signal", [
    ([0, 1e-12, 2e-12], [0, 1]),
    ([0, 2e-12, 1e-12], [0, 1, 0]),
    ([0, 1e-12, 2e-12], [0, np.nan, 1]),
    ([0], [0]),
])
def test_crossings_refuse_bad_waveforms(time, signal):
    print(f"a bad waveform must fail: {time} {signal}")
    with pytest.raises(TimingError):
        crossings(time, signal)


def test_crossings_refuse_an_unknown_direction():
    print("direction 2 must fail")
    with pytest.raises(TimingError):
        crossings([0, 1e-12], [0, 1], 0.5, 2)


# capture distances

def test_setup_runs_to_the_next_clock_and_hold_from_the_previous():
    print("data at 100 and 700 ps against clocks at 0, 500 and 1000 ps")
    setup, following, hold, previous = capture_distances([100 * PS, 700 * PS], [0, 500 * PS, 1000 * PS])
    assert setup == pytest.approx([400 * PS, 300 * PS])
    assert hold == pytest.approx([100 * PS, 200 * PS])
    assert list(following) == [1, 2]
    assert list(previous) == [0, 1]


def test_data_edges_outside_the_clocks_are_dropped():
    print("data before the first and after the last clock edge are dropped")
    setup, _, hold, _ = capture_distances([-50 * PS, 200 * PS, 1200 * PS], [0, 500 * PS, 1000 * PS])
    assert setup == pytest.approx([300 * PS])
    assert hold == pytest.approx([200 * PS])


@pytest.mark.parametrize("data, clock", [
    ([100 * PS], [0]),
    ([100 * PS], [500 * PS, 0]),
    ([2000 * PS], [0, 500 * PS]),
])
def test_capture_distances_refuse_bad_edges(data, clock):
    print(f"bad edge lists must fail: {data} {clock}")
    with pytest.raises(TimingError):
        capture_distances(data, clock)


def test_worst_takes_the_least_in_either_order():
    print("the worst of 40 and 25 ps is 25 ps, whichever comes first")
    assert demux.worst([40 * PS, 25 * PS]) == 25 * PS
    assert demux.worst([25 * PS, 40 * PS]) == 25 * PS
    with pytest.raises(TimingError):
        demux.worst([])


# requirement

def test_requirement_is_the_least_pass_above_the_failures():
    print("passes at 30 and 40 ps, failures at 10 and 20 ps: requirement 30 ps")
    assert requirement([10, 20, 30, 40], [False, False, True, True]) == (30, 20)
    assert requirement([40, 30, 20, 10], [True, True, False, False]) == (30, 20)


def test_requirement_stays_above_a_late_failure():
    print("a pass at 20 ps below a failure at 30 ps does not count")
    assert requirement([10, 20, 30, 40], [False, True, False, True]) == (40, 30)
    assert requirement([40, 30, 20, 10], [True, False, True, False]) == (40, 30)


def test_requirement_without_failure_is_the_least_pass():
    print("no failure: the least distance tried bounds the requirement")
    assert requirement([5, -3, 12], [True, True, True]) == (-3, None)


@pytest.mark.parametrize("distances, passed", [
    ([10, 20], [False, False]),
    ([], []),
    ([10, 20], [True]),
    ([10, np.inf], [True, True]),
])
def test_requirement_refuses_what_it_cannot_decide(distances, passed):
    print(f"undecided or garbled results must fail: {distances} {passed}")
    with pytest.raises(TimingError):
        requirement(distances, passed)


# levels, edges and phases

def test_sample_reads_both_levels_and_refuses_outside_instants():
    print("sampling a step at 100 ps")
    time, signal = ramp_wave([(0, 0), (99, 0), (101, 1), (200, 1)])
    assert list(sample(time, signal, [50 * PS, 150 * PS], 0.5)) == [0, 1]
    with pytest.raises(TimingError):
        sample(time, signal, [250 * PS], 0.5)


def test_settled_levels_ignore_the_edges():
    print("levels of a 0.2 / 0.8 V square wave with slow edges")
    time, signal = ramp_wave([(0, 0.2), (100, 0.2), (110, 0.8), (300, 0.8), (310, 0.2), (500, 0.2)])
    low, high = settled_levels(signal, 0.5)
    assert (low, high) == (pytest.approx(0.2), pytest.approx(0.8))
    with pytest.raises(TimingError):
        settled_levels(signal, 1.0)


def test_transition_time_tells_rising_from_falling():
    print("a 100 ps rise and a 50 ps fall: 60 ps and 30 ps from 20 to 80 %")
    time, signal = ramp_wave([(0, 0), (100, 0), (200, 1), (400, 1), (450, 0), (600, 0)])
    assert transition_time(time, signal, 0.0, 1.0, 1) == pytest.approx(60 * PS, abs=0.2 * PS)
    assert transition_time(time, signal, 0.0, 1.0, -1) == pytest.approx(30 * PS, abs=0.2 * PS)
    with pytest.raises(TimingError):
        transition_time(time, signal, 1.0, 0.0, 1)


def test_circular_phase_wraps_around_the_period():
    print("edges 5 ps before and 5 ps after each period start have phase 0, not half a period")
    period = 250 * PS
    edges = [k * period + (5 * PS if k % 2 else -5 * PS) for k in range(1, 9)]
    phase = circular_phase(edges, period, 0.0)
    assert min(phase, period - phase) == pytest.approx(0, abs=0.1 * PS)
    assert circular_phase([k * period + 60 * PS for k in range(4)], period, 0.0) == pytest.approx(60 * PS)
    with pytest.raises(TimingError):
        circular_phase([0, 125 * PS], period, 0.0)


def test_slot_values_read_the_middle_of_each_slot():
    print("a slot value is read in the middle of its 100 ps slot")
    time, signal = ramp_wave([(0, 0), (99, 0), (101, 1), (199, 1), (201, 0), (400, 0)])
    values, kept = slot_values(time, signal, 0.5, 0.0, 100 * PS, 0.0, [110 * PS, 190 * PS, 250 * PS])
    assert list(values) == [1, 1, 0]
    assert list(kept) == [True, True, True]


# stimulus

def test_nrz_places_each_ramp_on_its_edge():
    print("bits 0 1 1 0 with edges at 100, 200 and 300 ps")
    times, values = demux.nrz([0, 1, 1, 0], [100 * PS, 200 * PS, 300 * PS], 20 * PS, 1.0, 0.0)
    assert times == pytest.approx([0, 90 * PS, 110 * PS, 290 * PS, 310 * PS])
    assert values == [0.0, 0.0, 1.0, 1.0, 0.0]
    with pytest.raises(ValueError):
        demux.nrz([0, 1, 0], [100 * PS, 110 * PS], 20 * PS, 1.0, 0.0)
    with pytest.raises(ValueError):
        demux.nrz([0, 1, 0], [100 * PS], 20 * PS, 1.0, 0.0)


def test_clock_phases_put_the_rising_crossing_in_place():
    print("the harmonic sum of pair 2 crosses upward 62.5 ps after pair 0")
    lines = demux.clock_pair("ck2", 2, 2.5).splitlines()
    period = demux.CLOCK_PERIOD
    time = np.arange(0, 2 * period, 0.1 * PS)
    wave = np.zeros_like(time)
    for line in lines:
        if line.startswith("Vck2p"):
            arguments = line.split("sin(")[1].rstrip(")").split()
            amplitude, frequency, phase = float(arguments[1]), float(arguments[2].rstrip("g")) * 1e9, float(arguments[5])
            wave += amplitude * np.sin(2 * np.pi * frequency * time + np.radians(phase))
    rising, _ = crossings(time, wave, 0.0, 1)
    assert rising[0] == pytest.approx(demux.pair_rise(2), abs=0.2 * PS)


def test_ladder_moves_setup_edges_later_and_hold_edges_earlier():
    print("a setup ladder moves its edges later, a hold ladder earlier, by the nominal distance less the target")
    window = (40 * PS, 10 * PS, 3)
    for side, sign in (("setup", 1), ("hold", -1)):
        bits, edges, targets = demux.ladder_edges(20 * PS, side, 100 * PS, window)
        tested = sorted(targets)
        assert len(tested) == 6
        assert [round(targets[k][0] / PS) for k in tested] == [40, 40, 30, 30, 20, 20]
        for k in tested:
            nominal = demux.FIRST_RISE + k * demux.CLOCK_PERIOD + 20 * PS
            assert targets[k][1] == pytest.approx(nominal + sign * (100 * PS - targets[k][0]))
            assert edges[k - 1] == pytest.approx(targets[k][1])
        assert all(bits[k] != bits[k - 1] for k in range(1, len(bits)))


def test_next_targets_close_in_on_the_boundary():
    print("after passes at 60 and 90 ps and failures at 20 and 40 ps the targets lie between 40 and 60 ps")
    targets = demux.next_targets([60 * PS, 90 * PS], [20 * PS, 40 * PS], 3, (0, 150 * PS))
    assert targets == pytest.approx([55 * PS, 50 * PS, 45 * PS])
    assert demux.next_targets([], [], 2, (0, 90 * PS)) == pytest.approx([60 * PS, 30 * PS])


def test_margin_is_the_distance_less_the_requirement():
    print("a 90 ps distance against a 7 ps requirement leaves 83 ps; a negative requirement adds")
    distances = {(0, "setup", 1): 90 * PS, (0, "hold", 1): 60 * PS}
    requirements = {"setup": 7 * PS, "hold": -4 * PS}
    found = demux.margins(distances, requirements, lambda stream, side, branch: side)
    assert found[(0, "setup", 1)] == pytest.approx(83 * PS)
    assert found[(0, "hold", 1)] == pytest.approx(64 * PS)


# the first-stage search on a flip-flop with known requirements

def synthetic_search(setup_requirement, hold_requirement, setup_targets, hold_targets):
    """A search run on an ideal flip-flop that needs the given setup and hold at its pins."""
    crossing = {"clock": {"to_cks": 260 * PS},
                "launch": {demux.REFERENCE_STREAM: {"rise": -10 * PS, "fall": -10 * PS}}}
    bits, edges, starts, tests = demux.search_plan(crossing, setup_targets, hold_targets)
    time = np.arange(0, starts[-1] + 2 * demux.DIVIDED_PERIOD, 0.5 * PS)
    clock_rises = np.array(starts) + (260 * PS + 10 * PS)
    clock = np.zeros_like(time)
    for rise in clock_rises:
        clock[(time >= rise) & (time < rise + demux.DIVIDED_PERIOD / 2)] = 1.0
    data_edges = np.array(edges)
    data = np.array([bits[np.searchsorted(data_edges, t, side="right")] for t in time], dtype=float)

    # the flip-flop takes its slot's bit when the slot starts setup before the clock and ends
    # hold after it; otherwise it takes the bit before or the bit after
    first = np.zeros_like(time)
    for slot, rise in enumerate(clock_rises):
        begin = data_edges[slot - 1] if slot > 0 else -np.inf
        end = data_edges[slot] if slot < len(data_edges) else np.inf
        if begin > rise - setup_requirement:
            state = bits[slot - 1]
        elif end < rise + hold_requirement:
            state = bits[slot + 1]
        else:
            state = bits[slot]
        first[time >= rise + 30 * PS] = state
    table = {"time": time, "cks": clock, "d0": data, "first": first}
    return demux.analyse_search(table, bits, starts, tests, 1.0)


def test_search_finds_the_setup_and_hold_of_a_known_flip_flop():
    print("an ideal flip-flop needing 35 ps of setup and -12 ps of hold")
    results = synthetic_search(35 * PS, -12 * PS, [60 * PS, 40 * PS, 30 * PS, 20 * PS],
                               [10 * PS, -5 * PS, -15 * PS, -30 * PS])
    found = {side: ([d for s, d, p in results if s == side and p], [d for s, d, p in results if s == side and not p])
             for side in ("setup", "hold")}
    assert sorted(found["setup"][0]) == pytest.approx([40 * PS, 60 * PS], abs=0.5 * PS)
    assert sorted(found["setup"][1]) == pytest.approx([20 * PS, 30 * PS], abs=0.5 * PS)
    assert sorted(found["hold"][0]) == pytest.approx([-5 * PS, 10 * PS], abs=1 * PS)
    assert sorted(found["hold"][1]) == pytest.approx([-30 * PS, -15 * PS], abs=0.5 * PS)


def test_search_refuses_a_run_without_its_data_edges():
    print("a data waveform that never moves must fail the search analysis")
    crossing = {"clock": {"to_cks": 260 * PS},
                "launch": {demux.REFERENCE_STREAM: {"rise": -10 * PS, "fall": -10 * PS}}}
    bits, edges, starts, tests = demux.search_plan(crossing, [40 * PS], [0.0])
    time = np.arange(0, starts[-1] + 2 * demux.DIVIDED_PERIOD, 1 * PS)
    clock = ((time - starts[0]) % demux.DIVIDED_PERIOD < demux.DIVIDED_PERIOD / 2).astype(float)
    table = {"time": time, "cks": clock, "d0": np.zeros_like(time), "first": np.zeros_like(time)}
    with pytest.raises(TimingError):
        demux.analyse_search(table, bits, starts, tests, 1.0)


# the CML ladders on a latch with known requirements

def synthetic_ladder(aperture):
    """Ladders of every stream on ideal samplers that take the data `aperture` before each divider edge."""
    phase, step = 200 * PS, 0.5 * PS
    plan, edges_by_stream = {}, {}
    stop = 0.0
    for stream in demux.STREAMS:
        side = demux.LADDERS[stream]
        distance = 90 * PS if side == "setup" else 160 * PS
        bits, edges, targets = demux.ladder_edges(phase, side, distance, demux.LADDER_WINDOWS[side])
        plan[stream] = {"bits": bits, "targets": targets, "side": side}
        edges_by_stream[stream] = np.array(edges)
        stop = max(stop, edges[-1] + demux.DIVIDED_PERIOD)
    time = np.arange(0, stop, step)
    count = int(stop / demux.CLOCK_PERIOD) + 2
    divider = demux.FIRST_RISE + np.arange(count) * demux.CLOCK_PERIOD + 40 * PS
    table = {"time": time,
             "k0": np.where(((time - demux.FIRST_RISE - 5 * PS) % demux.CLOCK_PERIOD) < demux.CLOCK_PERIOD / 2,
                            0.2, -0.2),
             "div": np.where(np.searchsorted(divider, time, side="right") % 2 == 1, 0.2, -0.2)}
    for stream in demux.STREAMS:
        edges, bits = edges_by_stream[stream], plan[stream]["bits"]
        table[f"in{stream}"] = np.where(bits[np.searchsorted(edges, time, side="right")] == 1, 0.25, -0.25)
        outputs = {0: np.zeros_like(time), 1: np.zeros_like(time)}
        for index, capture in enumerate(divider):
            taken = bits[np.searchsorted(edges, capture - aperture, side="right")]
            branch = 1 if index % 2 == 0 else 0
            outputs[branch][time >= capture + 260 * PS] = 0.25 if taken else -0.25
        table[f"y{stream}1"], table[f"y{stream}0"] = outputs[1], outputs[0]
    return table, plan


def test_ladders_find_the_requirements_of_a_known_latch():
    print("ideal samplers 8 ps before the clock: 8 ps of setup and -8 ps of hold")
    table, plan = synthetic_ladder(8 * PS)
    found = demux.analyse_ladder(table, plan)
    for (stream, side, branch), result in found.items():
        true = 8 * PS if side == "setup" else -8 * PS
        print(f"  stream {stream} {side} q{branch}: requirement {result['requirement'] / PS:.1f} ps")
        assert true <= result["requirement"] <= true + 3.5 * PS
        assert result["highest_failure"] is not None and result["highest_failure"] <= true + 0.5 * PS


def test_ladders_outside_their_window_are_not_decided():
    print("samplers 30 ps after the clock: no setup test fails, and no hold test passes")
    table, plan = synthetic_ladder(-30 * PS)
    with pytest.raises(TimingError):
        demux.analyse_ladder(table, plan)


def test_worst_side_takes_the_least_of_its_side_in_either_order():
    print("the worst setup of 70 and 55 ps is 55 ps in either order, and a hold of 20 ps does not count")
    first = {(0, "setup", 1): 70 * PS, (4, "setup", 0): 55 * PS, (4, "hold", 0): 20 * PS}
    second = {(4, "setup", 0): 55 * PS, (0, "setup", 1): 70 * PS, (4, "hold", 0): 20 * PS}
    assert demux.worst_side(first, "setup") == pytest.approx(55 * PS)
    assert demux.worst_side(second, "setup") == pytest.approx(55 * PS)
    assert demux.worst_side(first, "hold") == pytest.approx(20 * PS)
    with pytest.raises(TimingError):
        demux.worst_side(first, "late")


# solver fallback

def test_demux_runs_its_decks_through_the_shared_retry(monkeypatch, tmp_path):
    print("run_deck hands its deck to spice.run_with_fallback with the bench's log")
    calls = []

    def fallback(deck, text, folder, expect=(), log=print):
        calls.append((deck, expect, log))
        (tmp_path / "probe.tsv").write_text("time sig\n0 1\n1e-12 2\n")
        return "vce_peak_v = 1.1\nlv_peak_v = 0.9\nCPU seconds of this run = 4.00\n", 4.0

    monkeypatch.setattr(demux.spice, "run_with_fallback", fallback)
    corner = type("Corner", (), {"folder": str(tmp_path)})
    circuit = "XQ1 c b e 0 npn13G2 Nx=1\n"
    table, peaks, cpu = demux.run_deck(corner, "probe", circuit, {"sig": "v(c)"}, "tran 1p 1n")
    assert len(calls) == 1 and calls[0][0].endswith("probe.sp") and calls[0][1] == ["probe.tsv"]
    assert calls[0][2] is demux.log
    assert peaks == (1.1, 0.9) and cpu == 4.0
    assert list(table["sig"]) == [1.0, 2.0]
    assert not hasattr(demux, "run_with_fallback")


# word outputs after CLK250

def steps(time, changes, low=0.0, high=1.0, edge=20 * PS):
    """Waveform starting low that toggles at each change time, with linear edges."""
    value = np.full_like(time, low)
    level = low
    for change in changes:
        target = high if level == low else low
        ramp = np.clip((time - change) / edge + 0.5, 0, 1)
        value = np.where(time >= change - edge / 2, level + (target - level) * ramp, value)
        level = target
    return value


def test_outputs_are_timed_from_the_last_clock_rise_before_them():
    print("clock rising every 4 ns; outputs 450 and 520 ps after a rise, never from the rise after")
    time = np.arange(0, 13e-9, 1 * PS)
    clock = steps(time, [1e-9, 3e-9, 5e-9, 7e-9, 9e-9, 11e-9])
    early = steps(time, [1e-9 + 450 * PS, 5e-9 + 450 * PS])
    late = steps(time, [5e-9 + 520 * PS, 9e-9 + 520 * PS])
    for outputs in ([early, late], [late, early]):
        delays = output_delays(time, clock, outputs, 0.5)
        assert delays.min() == pytest.approx(450 * PS, abs=1 * PS)
        assert delays.max() == pytest.approx(520 * PS, abs=1 * PS)
        assert len(delays) == 4


def test_outputs_before_the_first_clock_rise_are_dropped():
    time = np.arange(0, 9e-9, 1 * PS)
    clock = steps(time, [1e-9, 3e-9, 5e-9, 7e-9])
    output = steps(time, [0.5e-9, 1e-9 + 300 * PS])
    assert output_delays(time, clock, [output], 0.5) == pytest.approx([300 * PS], abs=1 * PS)


def test_output_timing_needs_clock_rises_and_output_edges():
    print("a clock that never rises twice, or outputs that never move, must fail")
    time = np.arange(0, 9e-9, 1 * PS)
    flat = np.zeros_like(time)
    with pytest.raises(TimingError):
        output_delays(time, flat, [steps(time, [2e-9])], 0.5)
    clock = steps(time, [1e-9, 3e-9, 5e-9, 7e-9])
    with pytest.raises(TimingError):
        output_delays(time, clock, [flat], 0.5)


# latency in CLK250 cycles

@pytest.mark.parametrize("latency, cycles, fraction", [
    (5.108e-9, 2, 1.277),
    (4.740e-9, 2, 1.185),
    (3.9e-9, 1, 0.975),
    (0.0, 0, 0.0),
])
def test_cycles_cover_the_latency(latency, cycles, fraction):
    print(f"{latency * 1e9:.3f} ns is {cycles} CLK250 cycles")
    assert clock_cycles(latency, 4e-9) == (cycles, pytest.approx(fraction))


def test_a_whole_count_stays_and_a_femtosecond_more_takes_the_next():
    print("8 ns is exactly 2 cycles of 4 ns; 8 ns and 2 fs is 3")
    assert clock_cycles(8e-9, 4e-9)[0] == 2
    assert clock_cycles(2 * 4e-9, 4e-9)[0] == 2
    assert clock_cycles(8e-9 + 2e-15, 4e-9)[0] == 3
    assert clock_cycles(4e-9 - 2e-15, 4e-9)[0] == 1


@pytest.mark.parametrize("latency, period", [
    (float("nan"), 4e-9), (-1e-12, 4e-9), ("5 ns", 4e-9), (None, 4e-9), (True, 4e-9),
    (5e-9, 0.0), (5e-9, float("inf")),
])
def test_a_garbled_latency_or_period_fails(latency, period):
    print(f"latency {latency!r} with period {period!r} must fail")
    with pytest.raises(TimingError):
        clock_cycles(latency, period)


# sample to DATA

def test_the_older_branch_sets_the_latency_in_either_order():
    print("q0 4.74 ns and q1 4.49 ns: the frame's oldest bit waits 4.74 ns")
    crossing = {"sample_delay": {0: 716 * PS, 1: 466 * PS}}
    assert demux.sample_to_data(crossing, {0: 4024 * PS, 1: 4024 * PS}) == pytest.approx(4740 * PS)
    crossing = {"sample_delay": {0: 466 * PS, 1: 716 * PS}}
    assert demux.sample_to_data(crossing, {1: 4024 * PS, 0: 4024 * PS}) == pytest.approx(4740 * PS)
    with pytest.raises(TimingError):
        demux.sample_to_data(crossing, {0: 4024 * PS})


def synthetic_words(oldest_wait, after, offset=6, words=5):
    """A bits-run table whose words of both streams leave `after` CLK250 and whose oldest bit waits `oldest_wait`."""
    crossing = {"launch": {reference: {"rise": 10 * PS, "fall": 30 * PS} for reference in demux.BITS_STREAMS}}
    start = demux.CMOS_START + 20 * PS
    rises = start + (offset + 8 * np.arange(words)) * demux.DIVIDED_PERIOD + oldest_wait
    time = np.arange(0, rises[-1] + 2e-9, 2 * PS)
    clock = np.zeros_like(time)
    for rise in rises:
        clock[(time >= rise) & (time < rise + 2e-9)] = 1.0
    table = {"time": time, "clk250": clock}
    for index in range(2):
        for k in range(8):
            table[f"w{index}{k}"] = steps(time, rises + after[index] + k * PS)
    return table, rises, {0: offset, 1: offset}, crossing


def test_word_timing_reads_data_after_clk250_and_the_oldest_bit_wait():
    print("words 300 to 307 ps after CLK250 on one stream and 420 to 427 ps on the other; oldest bit 4.024 ns")
    table, rises, offsets, crossing = synthetic_words(4024 * PS, (300 * PS, 420 * PS))
    found = demux.word_timing(table, rises, offsets, crossing, 0.5)
    assert found["after_clk250"].min() == pytest.approx(300 * PS, abs=1.5 * PS)
    assert found["after_clk250"].max() == pytest.approx(427 * PS, abs=1.5 * PS)
    assert found["oldest_bit"][0] == pytest.approx(4024 * PS, abs=0.1 * PS)
    assert found["oldest_bit"][1] == pytest.approx(4024 * PS, abs=0.1 * PS)


def test_word_timing_refuses_an_unaligned_stream_or_late_words():
    table, rises, offsets, crossing = synthetic_words(4024 * PS, (300 * PS, 420 * PS))
    with pytest.raises(TimingError):
        demux.word_timing(table, rises, {0: 6, 1: None}, crossing, 0.5)
    table, rises, offsets, crossing = synthetic_words(4024 * PS, (300 * PS, 1200 * PS))
    with pytest.raises(TimingError):
        demux.word_timing(table, rises, offsets, crossing, 0.5)


def synthetic_path(converter=120 * PS, shift_phase=360 * PS, stop=6e-9):
    """The latency deck's waveforms for an ideal path with a known sample-to-DATA time.

    D0 sample k is taken at FIRST_RISE + k periods and realigned 210 ps later. The divider
    toggles 30 ps after every pair 0 rise, q1 taking the slot of a rising edge and q0 that
    of a falling one, and the converted bit of both starts `converter` after the next rising
    edge. The first stage shifts 180 ps after each converted clock rise, and CLK250 rises
    `shift_phase` after a shift.
    """
    period, divided = demux.CLOCK_PERIOD, demux.DIVIDED_PERIOD
    time = np.arange(0, stop, 1 * PS)
    count = int(stop / period) + 2
    samples = demux.latency_samples(count)
    sample_times = demux.FIRST_RISE + np.arange(count) * period
    divider = sample_times + 30 * PS
    rising = divider[1::2]
    pair0 = np.where(((time - demux.FIRST_RISE) % period) < period / 2, 0.2, -0.2)
    div = np.where(np.searchsorted(divider, time, side="right") % 2 == 0, 0.2, -0.2)
    realigned = np.where(samples[np.clip(np.searchsorted(sample_times + 210 * PS, time) - 1, 0, None)] == 1,
                         0.25, -0.25)
    table = {"time": time, "k0": pair0, "div": div, "in0": realigned}
    ckc = np.zeros_like(time)
    for rise in rising:
        ckc[(time >= rise + 20 * PS) & (time < rise + 20 * PS + divided / 2)] = 1.0
    table["ckc"] = ckc
    for branch in demux.BRANCHES:
        starts = rising + converter
        values = []
        for rise in rising:
            capture = rise if branch == 1 else rise - period
            values.append(samples[int(np.floor((capture - demux.FIRST_RISE - 210 * PS) / period))])
        level = np.zeros_like(time)
        for start, value in zip(starts, values):
            level[time >= start] = value
        table[f"o0{branch}"] = level
    shifts = rising + 20 * PS + 180 * PS
    cks = np.zeros_like(time)
    for shift in shifts:
        cks[(time >= shift) & (time < shift + divided / 2)] = 1.0
    table["cks"] = cks
    clk250 = np.zeros_like(time)
    for shift in shifts[::8]:
        clk250[(time >= shift + shift_phase) & (time < shift + shift_phase + 2e-9)] = 1.0
    table["clk250"] = clk250
    return table, samples


def test_latency_analysis_finds_a_known_path():
    print("ideal path: q1 bit 400 ps after its sample, q0 650 ps; CLK250 360 ps after a shift")
    table, samples = synthetic_path()
    found = demux.analyse_latency(table, 1.0, samples)
    # q0: capture 280 ps after the sample, output 250 ps later plus 120 ps of converter: 650 ps
    # then 80 ps to the shift inside the bit, seven shifts and 360 ps to CLK250
    expected = 650 * PS + 80 * PS + 7 * demux.DIVIDED_PERIOD + 360 * PS
    print(f"  found {found * 1e9:.4f} ns, expected {expected * 1e9:.4f} ns")
    assert found == pytest.approx(expected, abs=2 * PS)


def test_latency_analysis_refuses_a_path_that_carries_the_wrong_sample():
    print("a converted q0 stream a whole bit late must fail the check of the samples it carries")
    table, samples = synthetic_path()
    shifted = np.roll(table["o00"], int(demux.DIVIDED_PERIOD / PS))
    table["o00"] = shifted
    with pytest.raises(TimingError):
        demux.analyse_latency(table, 1.0, samples)


def test_latency_analysis_refuses_clk250_next_to_a_shift():
    table, samples = synthetic_path(shift_phase=30 * PS)
    with pytest.raises(TimingError):
        demux.analyse_latency(table, 1.0, samples)
