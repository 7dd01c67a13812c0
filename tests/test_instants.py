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
