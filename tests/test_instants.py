# Sampling instants bench tests

import numpy as np
import pytest

from benches import instants

SAMPLERS = instants.SAMPLERS
SPACING = instants.SPACING
PS = 1e-12

# unequal delays after each sampler's clock, none on a bisection grid point
DELAYS = np.array([4.13, 3.27, 5.71, 4.46, 2.93, 6.32, 4.05, 3.61]) * PS


# synthetic bank

def table_for(edges, delays, swap=None, step=0.5 * PS):
    """Slave outputs of an ideal bank whose sampler k decides at its clock crossing plus delays[k].

    Each output is low until sampler k's clock crossing in its slot, then high if the rising
    data edge came before the instant. swap=(a, b) exchanges two output columns.
    """
    time = np.arange(0, instants.stop_time() + 20 * PS, step)
    table = {"time": time}
    for sampler in range(SAMPLERS):
        crossing = instants.clock_crossing(sampler)
        taken = 1 if edges[sampler] < crossing + delays[sampler] else -1
        table[f"out{sampler}"] = np.where(time < crossing, -1, taken) * 0.25
    if swap:
        first, second = (f"out{k}" for k in swap)
        table[first], table[second] = table[second], table[first]
    return table


def centres():
    return [instants.clock_crossing(k) + instants.EXPECTED["bank"] for k in range(SAMPLERS)]


def found_delays(delays, swap=None):
    runs = []

    def decide(edges):
        runs.append(edges)
        return instants.read_decisions(table_for(edges, delays, swap))

    middles, _ = instants.bisect(decide, centres())
    print(f"  {len(runs)} synthetic runs")
    return middles - np.array([instants.clock_crossing(k) for k in range(SAMPLERS)])


# bisection

def test_bisection_finds_known_instants():
    print("bisecting a synthetic bank with unequal instants")
    found = found_delays(DELAYS)
    error = np.abs(found - DELAYS)
    print(f"  worst error {error.max() / PS:.4f} ps")
    bracket = 2 * instants.HALF_WINDOW / 2 ** instants.STEPS
    assert error.max() < bracket / 2 + 0.01 * PS


def test_bisection_runs_its_count():
    print("counting the runs of one bisection")
    runs = []

    def decide(edges):
        runs.append(edges)
        return instants.read_decisions(table_for(edges, DELAYS))

    instants.bisect(decide, centres(), steps=5)
    print(f"  {len(runs)} runs")
    assert len(runs) == 5


def test_swapped_outputs_are_caught():
    print("reading samplers 3 and 4 from each other's outputs")
    with pytest.raises(instants.InstantsError):
        found = found_delays(DELAYS, swap=(3, 4))
        print(f"  found {np.round(found / PS, 2)} ps")
        assert np.abs(found - DELAYS).max() < 0.1 * PS


def test_instant_outside_window_is_undecided():
    print("placing sampler 6 beyond the bisection window")
    delays = DELAYS.copy()
    delays[6] = instants.EXPECTED["bank"] + instants.HALF_WINDOW + 3 * PS
    with pytest.raises(instants.InstantsError, match="sampler 6"):
        found_delays(delays)


def test_decision_count_must_match():
    print("giving the bisection seven decisions for eight samplers")
    with pytest.raises(instants.InstantsError):
        instants.bisect(lambda edges: [True] * (SAMPLERS - 1), centres())


# figures

def test_equal_delays_give_no_error():
    print("an ideal bank with a common delay of 5 ps")
    results = instants.summary(np.full(SAMPLERS, 5 * PS))
    assert results["spacing_error_ps"] == pytest.approx(0, abs=1e-9)
    assert results["position_error_ps"] == pytest.approx(0, abs=1e-9)
    assert results["clock_to_instant_ps"] == pytest.approx(5)
    for sampler in range(SAMPLERS):
        assert results[f"instant{sampler}_ps"] == pytest.approx(sampler * 31.25)


def test_one_late_sampler():
    print("sampler 5 late by 1.2 ps")
    delays = np.full(SAMPLERS, 4 * PS)
    delays[5] += 1.2 * PS
    results = instants.summary(delays)
    assert results["spacing_error_ps"] == pytest.approx(1.2)
    assert results["spacing4_ps"] == pytest.approx(32.45)
    assert results["spacing5_ps"] == pytest.approx(30.05)
    assert results["deviation5_ps"] == pytest.approx(1.2)
    assert results["position_error_ps"] == pytest.approx(1.2 * 7 / 8)
    assert results["clock_to_instant_ps"] == pytest.approx(4.15)


def test_wrap_from_s7_to_s0():
    print("sampler 7 early by 2 ps, judged against the next S0")
    delays = np.zeros(SAMPLERS)
    delays[7] = -2 * PS
    results = instants.summary(delays)
    assert results["spacing7_ps"] == pytest.approx(33.25)
    assert results["spacing6_ps"] == pytest.approx(29.25)
    assert results["spacing_error_ps"] == pytest.approx(2)


def test_factor_of_two_spacing_is_caught():
    print("instants 62.5 ps apart")
    delays = np.arange(SAMPLERS) * SPACING
    results = instants.summary(delays)
    print(f"  spacing error {results['spacing_error_ps']:.2f} ps")
    assert results["spacing_error_ps"] == pytest.approx(218.75)


def test_swapped_samplers_are_caught():
    print("samplers 3 and 4 deciding at each other's instants")
    delays = np.zeros(SAMPLERS)
    delays[3] = SPACING
    delays[4] = -SPACING
    results = instants.summary(delays)
    assert results["spacing3_ps"] == pytest.approx(-31.25)
    assert results["spacing_error_ps"] == pytest.approx(62.5)


def delays_for(errors):
    """Delays whose spacings from pair 0 to pair 6 miss 31.25 ps by `errors`; pair 7 closes the cycle."""
    return np.concatenate([[0.0], np.cumsum(errors)]) * PS


@pytest.mark.parametrize("order", ["smaller first", "larger first"])
def test_worst_pair_in_either_order(order):
    print(f"two unequal spacing errors, the {order}")
    errors = [0, 2.0, 0, 0, 0, -2.6, 0] if order == "smaller first" else [0, -2.6, 0, 0, 0, 2.0, 0]
    worst = 5 if order == "smaller first" else 1
    results = instants.summary(delays_for(errors))
    assert results["spacing7_ps"] == pytest.approx(31.25 + 0.6)
    assert results["spacing_error_ps"] == pytest.approx(2.6)
    assert results["worst_pair"] == worst


# bad input

@pytest.mark.parametrize("values", [np.zeros(SAMPLERS - 1), np.array([0.0] * 7 + [np.nan]), np.zeros((2, 4))])
def test_summary_refuses_bad_instants(values):
    print(f"summary of {values.shape} values")
    with pytest.raises(instants.InstantsError):
        instants.summary(values)


def test_missing_output_fails():
    print("a table without out6")
    table = table_for(centres(), DELAYS)
    del table["out6"]
    with pytest.raises(instants.InstantsError, match="out6"):
        instants.read_decisions(table)


def test_garbled_output_fails():
    print("a table with NaN in out2")
    table = table_for(centres(), DELAYS)
    table["out2"] = table["out2"].copy()
    table["out2"][100] = np.nan
    with pytest.raises(instants.InstantsError, match="out2"):
        instants.read_decisions(table)


def test_undecided_output_fails():
    print("an output near zero at its read time")
    table = table_for(centres(), DELAYS)
    table["out1"] = table["out1"] * 0.2
    with pytest.raises(instants.InstantsError, match="undecided"):
        instants.read_decisions(table)


def test_short_run_fails():
    print("a run that stops before the last read")
    table = table_for(centres(), DELAYS)
    keep = table["time"] < instants.stop_time() - 100 * PS
    table = {name: values[keep] for name, values in table.items()}
    with pytest.raises(instants.InstantsError, match="outside the run"):
        instants.read_decisions(table)


def test_edges_out_of_order_fail():
    print("two data edges in the wrong order")
    edges = np.array(centres())
    edges[0], edges[5] = edges[5], edges[0]
    with pytest.raises(instants.InstantsError):
        instants.data_levels(edges)


# data edge at the bank input

def test_input_crossings_known_delay():
    print("data edges that reach the bank input 2.4 ps after the source")
    edges = np.array(centres())
    time = np.arange(0, instants.stop_time(), 0.25 * PS)
    times, levels = instants.data_levels(edges)
    voltage = 0.1 * np.interp(time, np.array(times) + 2.4 * PS, levels)
    found = instants.input_crossings(time, voltage, edges, instants.PATH_DELAY)
    assert np.abs(found - edges - 2.4 * PS).max() < 0.01 * PS


def test_input_crossings_missing_edge_fails():
    print("a flat data input")
    time = np.arange(0, instants.stop_time(), 0.25 * PS)
    with pytest.raises(instants.InstantsError, match="crosses zero 0 times"):
        instants.input_crossings(time, np.full(len(time), 0.1), np.array(centres()), instants.PATH_DELAY)


# walk in one transient

BUFFER = 15.5 * PS
PATH = 5.2 * PS


def walk_table(delays, swap=None, step=0.25 * PS):
    """A walk run of an ideal bank whose sampler k decides delays[k] after its clock, at the bank input.

    Each master's margin is 200 mV x tanh((delay - offset) / 3 ps), so it is not linear in
    the offset, and it grows by e every 6 ps from 16 ps after the buffered clock crossing.
    swap=(a, b) exchanges two master columns.
    """
    edges = instants.walk_edges(2 * PS)
    rounds = len(edges)
    time = np.arange(0, instants.stop_time(rounds) + 20 * PS, step)
    times, levels = instants.data_levels(edges)
    table = {"time": time, "data": 0.1 * np.interp(time, np.array(times) + PATH, levels)}
    for sampler in range(SAMPLERS):
        phase = (time - instants.clock_crossing(sampler) - BUFFER) / instants.CLOCK_PERIOD
        table[f"clock{sampler}"] = 0.25 * np.sin(2 * np.pi * phase)
        master = np.zeros(len(time))
        output = np.zeros(len(time))
        for round in range(rounds):
            crossing = instants.clock_crossing(sampler, round)
            offset = edges[round, sampler] + PATH - crossing
            margin = 0.2 * np.tanh((delays[sampler] - offset) / (3 * PS))
            after = time - crossing - BUFFER
            window = (after >= 0) & (after < 80 * PS)
            master[window] = margin * np.exp((after[window] - 16 * PS) / (6 * PS))
            output[np.abs(time - crossing - instants.SAMPLE_READ) < 20 * PS] = 0.25 * np.sign(margin)
        table[f"master{sampler}"] = master
        table[f"out{sampler}"] = output
    if swap:
        first, second = (f"master{k}" for k in swap)
        table[first], table[second] = table[second], table[first]
    return table, edges


def walk_read(table, edges):
    traces = instants.margin_traces(table, len(edges), instants.READ_DELAYS)
    return instants.walk_delays(table, edges, instants.read_delay(traces, instants.READ_DELAYS))


WALK_DELAYS = np.array([7.41, 7.63, 7.25, 7.82, 7.12, 7.55, 7.94, 7.38]) * PS



def test_walk_finds_known_instants():
    print("walking a synthetic bank with unequal instants and a tanh margin")
    table, edges = walk_table(WALK_DELAYS)
    found, values, path = walk_read(table, edges)
    instants.check_decisions(table, values)
    error = np.abs(found - WALK_DELAYS)
    print(f"  worst error {error.max() / PS:.4f} ps, path {path.min() / PS:.2f} to {path.max() / PS:.2f} ps")
    assert error.max() < 0.1 * PS
    assert np.abs(path - PATH).max() < 0.01 * PS


def test_walk_catches_swapped_masters():
    print("reading masters 2 and 5 from each other's columns")
    table, edges = walk_table(WALK_DELAYS, swap=(2, 5))
    with pytest.raises(instants.InstantsError):
        found, _, _ = walk_read(table, edges)
        print(f"  found {np.round(found / PS, 2)} ps")
        assert np.abs(found - WALK_DELAYS).max() < 0.1 * PS


def test_walk_decisions_must_agree_with_margins():
    print("a slave output of the wrong sign")
    table, edges = walk_table(WALK_DELAYS)
    _, values, _ = walk_read(table, edges)
    table["out4"] = -table["out4"]
    with pytest.raises(instants.InstantsError, match="sampler 4"):
        instants.check_decisions(table, values)


def test_walk_instant_outside_fails():
    print("sampler 6 deciding beyond the walk")
    delays = WALK_DELAYS.copy()
    delays[6] = 20 * PS
    table, edges = walk_table(delays)
    with pytest.raises(instants.InstantsError, match="sampler 6"):
        walk_read(table, edges)


def test_read_delay_at_half_the_swing():
    print("margins that reach half of their 300 mV swing 20 ps after the crossing")
    delays = np.arange(0, 40.5, 0.5) * PS
    traces = np.zeros((2, SAMPLERS, len(delays)))
    traces[1, 5] = -0.3 * delays / (40 * PS)
    traces[0, 2] = 0.1 * delays / (40 * PS)
    assert instants.read_delay(traces, delays) == pytest.approx(20 * PS)
    assert instants.read_delay(-traces, delays) == pytest.approx(20 * PS)
    with pytest.raises(instants.InstantsError, match="100 mV"):
        instants.read_delay(traces * 0.3, delays)


def test_walk_missing_master_fails():
    print("a walk table without master3")
    table, edges = walk_table(WALK_DELAYS)
    del table["master3"]
    with pytest.raises(instants.InstantsError, match="master3"):
        walk_read(table, edges)


def test_walk_rounds_keep_the_slot_order():
    print("data of a three-round walk")
    edges = instants.walk_edges(0.0)
    times, levels = instants.data_levels(edges)
    rises = [(times[i] + times[i + 1]) / 2 for i in range(len(levels) - 1) if levels[i] == -1 and levels[i + 1] == 1]
    print(f"  {len(rises)} rising edges")
    assert len(rises) == instants.LEAD_PULSES + SAMPLERS * instants.WALK_ROUNDS
    measured = np.array(rises[instants.LEAD_PULSES:])
    expected = sorted(edges.ravel())
    assert np.abs(measured - expected).max() < 1e-18
    assert instants.stop_time(len(edges)) > edges.max() + instants.SAMPLE_READ


# shared margin curve

def shared_walk(delays, shape=lambda x: 0.2 * np.tanh(x / (3 * PS))):
    """Offsets and margins of a walk whose sampler k crosses zero at delays[k]."""
    edges = instants.walk_edges(0.0)
    offsets = edges - np.array([[instants.clock_crossing(k, r) for k in range(SAMPLERS)] for r in range(len(edges))])
    return offsets, shape(np.asarray(delays) - offsets)


def test_walk_steps_its_edge_each_slot():
    print("edge offsets of the walk, slot by slot")
    offsets, _ = shared_walk(np.zeros(SAMPLERS))
    order = sorted(((r, instants.slot(k)), offsets[r, k]) for r in range(len(offsets)) for k in range(SAMPLERS))
    steps = np.diff([offset for _, offset in order])
    assert np.allclose(steps, instants.WALK_STEP, atol=1e-18)
    assert np.mean(offsets) == pytest.approx(0.0, abs=1e-18)


def test_shared_curve_finds_known_zeros():
    print("eight samplers on one tanh margin curve, shifted by unequal instants")
    delays = np.array([0.41, -0.27, 0.12, 0.55, -0.38, 0.06, 0.31, -0.19]) * PS + 1.1 * PS
    offsets, values = shared_walk(delays)
    found = instants.shared_instants(offsets, values)
    print(f"  worst error {np.abs(found - delays).max() / PS:.4f} ps")
    assert np.abs(found - delays).max() < 0.05 * PS


def test_shared_curve_with_a_lopsided_margin():
    print("a margin that saturates sooner on one side")
    delays = np.array([0.2, -0.1, 0.0, 0.3, -0.2, 0.1, -0.3, 0.15]) * PS - 1.4 * PS

    def shape(x):
        return 0.2 * np.tanh(x / (3 * PS)) - 0.05 * np.tanh(x / (3 * PS)) ** 2

    offsets, values = shared_walk(delays, shape)
    found = instants.shared_instants(offsets, values)
    print(f"  worst error {np.abs(found - delays).max() / PS:.4f} ps")
    assert np.abs(found - delays).max() < 0.05 * PS


def test_shared_curve_with_a_swapped_sign_fails():
    print("margins that rise with the edge time")
    offsets, values = shared_walk(np.zeros(SAMPLERS))
    with pytest.raises(instants.InstantsError, match="fall"):
        instants.shared_instants(offsets, -values)


def test_shared_curve_outside_the_walk_fails():
    print("instants 8 ps after the walk's centre")
    offsets, values = shared_walk(np.full(SAMPLERS, 8 * PS))
    with pytest.raises(instants.InstantsError):
        instants.shared_instants(offsets, values)


@pytest.mark.parametrize("damage", ["nan", "short", "flat"])
def test_shared_curve_refuses_bad_margins(damage):
    print(f"a walk with {damage} margins")
    offsets, values = shared_walk(np.zeros(SAMPLERS))
    if damage == "nan":
        values[1, 3] = np.nan
    elif damage == "short":
        offsets, values = offsets[:, :7], values[:, :7]
    else:
        values = np.full(values.shape, 0.1)
    with pytest.raises(instants.InstantsError):
        instants.shared_instants(offsets, values)
