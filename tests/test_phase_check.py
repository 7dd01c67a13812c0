# Phase bench check tests

import numpy as np
import pytest

from benches import phase_check as check
from benches import phase_stimulus as stimulus
from benches import spice

STEP = 1e-12
PERIOD = stimulus.PERIOD
SLOT = stimulus.SLOT
START = stimulus.START
LOW, HIGH = -0.25, 0.25


# synthetic bench tables

def square(time, phase, rise_shifts=None, fall_shifts=None):
    """A clock that starts low and rises at START + phase + n x 250 ps plus its shift."""
    value = np.full(len(time), LOW)
    cycles = int((time[-1] - START) / PERIOD) + 2
    for cycle in range(cycles):
        rise = START + phase + cycle * PERIOD
        fall = rise + PERIOD / 2
        if rise_shifts is not None and cycle < len(rise_shifts):
            rise += rise_shifts[cycle]
        if fall_shifts is not None and cycle < len(fall_shifts):
            fall += fall_shifts[cycle]
        value[(time >= rise) & (time < fall)] = HIGH
    return value


def held(time, changes, levels):
    """A logic signal that takes levels[n] from changes[n] on."""
    value = np.full(len(time), HIGH if levels[0] else LOW)
    for when, level in zip(changes, levels):
        value[time >= when] = HIGH if level else LOW
    return value


def nominal(phase, cycle):
    return START + phase + cycle * PERIOD


class Bench:
    """Table of an ideal phase decision: every capture right unless told to fail."""

    def __init__(self, groups, trials=(), failing=None, call_lag=0.0):
        self.groups = groups
        self.count = len(groups) - 1
        self.time = np.arange(0, START + (self.count + 3) * PERIOD, STEP)
        shifts = stimulus.clock_shifts(list(trials), len(groups))
        self.failing = failing or {}
        table = {"time": self.time}
        for slot in range(8):
            table[f"c{slot}"] = square(self.time, slot * SLOT)
        table["realign_clock"] = square(self.time, 2 * SLOT, None, shifts["realign"]["fall"])
        table["compare_clock"] = square(self.time, 3 * SLOT, shifts["compare"]["rise"], None)
        lagged = [shift + call_lag for shift in shifts["call"]["fall"]]
        table["call_clock"] = square(self.time, 3 * SLOT, None, lagged)

        # sampler outputs
        for slot, name in enumerate(check.SLOTS):
            index = slot // 2
            levels = [data[index] if slot % 2 == 0 else edges[index] for data, edges in groups]
            changes = [nominal(slot * SLOT, cycle) + 10e-12 for cycle in range(len(groups))]
            table[name] = held(self.time, changes, levels)

        # realign outputs, from the falling edge that captures each group
        realigned = []
        for group, (data, edges) in enumerate(groups):
            values = [data[0], edges[0], data[1], edges[1]]
            if self.fails(group, "R"):
                values = [1 - value for value in values]
            realigned.append(values)
        changes = [nominal(2 * SLOT + PERIOD / 2, group) + shifts["realign"]["fall"][group] + 10e-12
                   for group in range(len(groups))]
        for index, name in enumerate(("r0", "s0", "r1", "s1")):
            table[name] = held(self.time, changes, [values[index] for values in realigned])

        # comparators on the realign outputs, call latch and calls by the rule
        votes, quiets, calls = [], [], []
        previous = 0
        for group in range(self.count):
            data, edges = groups[group]
            r0, s0, r1, s1 = realigned[group]
            data = [r0, r1] + data[2:] + [groups[group + 1][0][0]]
            edges = [s0, s1] + edges[2:]
            call, total, transitions = check.decide(data, edges, previous)
            vote = previous if total == 0 else call
            quiet = int(transitions == 0)
            if self.fails(group, "C"):
                vote = 1 - vote
            votes.append(vote)
            quiets.append(quiet)
            call = 1 - vote if quiet else vote
            if self.fails(group, "L"):
                call = 1 - call
            calls.append(call)
            previous = call
        changes = [nominal(3 * SLOT, group + 1) + 10e-12 for group in range(self.count)]
        table["vote"] = held(self.time, changes, votes)
        table["quiet"] = held(self.time, changes, quiets)
        changes = [nominal(3 * SLOT, group + 1) + 40e-12 for group in range(self.count)]
        table["call"] = held(self.time, changes, calls)
        self.calls = calls
        self.table = table

    def fails(self, group, letter):
        return group in self.failing.get(letter, ())

    def write(self, path):
        names = check.COLUMNS
        with open(path, "w") as handle:
            handle.write(" ".join(names) + "\n")
            for row in zip(*(self.table[name] for name in names)):
                handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def all_groups():
    return [(list(data), list(edges)) for data, edges in stimulus.groups()]


# crossings and the rule

def test_crossings_find_both_directions_of_a_sine():
    time = np.linspace(0, 1e-9, 20001)
    signal = np.sin(2 * np.pi * 4e9 * time + 0.3)
    rising = check.crossings(time, signal, True)
    falling = check.crossings(time, signal, False)
    print(f"rising {rising * 1e12}, falling {falling * 1e12}")
    expected_rising = (np.arange(1, 5) - 0.3 / (2 * np.pi)) / 4e9
    expected_falling = (np.arange(0, 4) + 0.5 - 0.3 / (2 * np.pi)) / 4e9
    assert np.allclose(rising, expected_rising, atol=0.01e-12)
    assert np.allclose(falling, expected_falling, atol=0.01e-12)


def test_early_clock_votes_up_and_late_clock_votes_down():
    data = [1, 0, 1, 0, 1]
    assert check.decide(data, data[:4], 0) == (1, 4, 4)
    assert check.decide(data, data[1:], 1) == (0, -4, 4)


def test_equal_votes_hold_the_last_call():
    data = [1, 0, 1, 1, 1]
    edges = [1, 1, 0, 0]
    assert check.decide(data, edges, 0) == (0, 0, 2)
    assert check.decide(data, edges, 1) == (1, 0, 2)


def test_group_without_transition_toggles():
    data = [0, 0, 0, 0, 0]
    assert check.decide(data, [1, 0, 1, 0], 0) == (1, 0, 0)
    assert check.decide(data, [1, 0, 1, 0], 1) == (0, 0, 0)


def test_decoder_three_takes_the_next_group_bit():
    assert check.decide([0, 0, 0, 0, 1], [1, 1, 1, 0], 0) == (1, 1, 1)
    assert check.decide([0, 0, 0, 0, 1], [0, 0, 0, 1], 1) == (0, -1, 1)


def test_group_of_wrong_size_is_refused():
    with pytest.raises(check.CheckError):
        check.decide([0, 1, 0, 1], [0, 1, 0, 1], 0)
    with pytest.raises(check.CheckError):
        check.decide([0, 1, 0, 1, 0], [0, 1, 0], 0)


def test_branches_name_the_rule_and_the_decoders():
    assert check.branches([1, 0, 1, 1, 1], [1, 1, 0, 0], 0) == {"hold after down", "decoder 0 early", "decoder 1 late"}
    assert check.branches([0, 0, 0, 0, 0], [1, 1, 1, 1], 1) == {"toggle after up"}


# margins from trials

def test_margin_stops_at_the_first_failure_in_either_order():
    trials = [(10, True), (20, True), (30, False), (40, True)]
    assert check.margin(trials) == 20
    assert check.margin(trials[::-1]) == 20


def test_margin_is_zero_when_the_smallest_shift_fails():
    assert check.margin([(20, True), (10, False)]) == 0
    assert check.margin([(10, True), (90, True)]) == 90


def test_margin_of_no_trials_is_refused():
    with pytest.raises(check.CheckError):
        check.margin([])


# whole tables

def test_rule_table_of_a_right_circuit_has_no_errors_and_every_branch(tmp_path):
    bench = Bench(all_groups())
    run = check.Run(bench.table)
    errors, checked, reached = check.rule_check(run, len(stimulus.RULE), log=print)
    print(f"{errors} errors in {checked} groups")
    assert (errors, checked) == (0, len(stimulus.RULE) - 1)
    assert reached == set(check.BRANCHES)


def test_one_wrong_call_counts_once():
    groups = all_groups()
    bench = Bench(groups)
    # group 7 calls down on its votes, and group 8 calls up on its votes
    bench.table["call"] = bench.table["call"].copy()
    run = check.Run(bench.table)
    start = run.call_fall[8] + 40e-12
    stop = run.call_fall[8] + 150e-12
    window = (bench.time > start) & (bench.time < stop)
    bench.table["call"][window] = -bench.table["call"][window]
    errors, _, _ = check.rule_check(check.Run(bench.table), len(stimulus.RULE), log=print)
    assert errors == 1


def margin_bench(margins, call_lag=0.0):
    trials = stimulus.margin_trials()
    failing = {}
    for group, letter, kind, shift in trials:
        if shift > margins[(letter, kind)]:
            failing.setdefault(letter, set()).add(group)
    return Bench(all_groups(), trials, failing, call_lag), trials


def test_margins_come_back_for_each_capture():
    margins = {("R", "setup"): 73.75, ("R", "hold"): 62.5, ("C", "setup"): 31.25,
               ("C", "hold"): 42.5, ("L", "setup"): 51.25, ("L", "hold"): 20}
    bench, trials = margin_bench(margins, call_lag=2e-12)
    figures = check.margin_check(check.Run(bench.table), trials, log=print)
    print(figures)
    assert figures["setup_realign_ps"] == 73.75
    assert figures["hold_realign_ps"] == 62.5
    assert figures["setup_compare_ps"] == 31.25
    assert figures["hold_compare_ps"] == 42.5
    # the call latch clock lags by 2 ps on the bench, which the slice does not have
    assert figures["setup_call_ps"] == pytest.approx(49.25, abs=0.1)
    assert figures["hold_call_ps"] == pytest.approx(22, abs=0.1)


def test_worst_margins_are_picked_in_both_orders(tmp_path):
    first = {("R", "setup"): 62.5, ("R", "hold"): 73.75, ("C", "setup"): 31.25,
             ("C", "hold"): 42.5, ("L", "setup"): 51.25, ("L", "hold"): 20}
    second = {("R", "setup"): 31.25, ("R", "hold"): 20, ("C", "setup"): 51.25,
              ("C", "hold"): 42.5, ("L", "setup"): 62.5, ("L", "hold"): 73.75}
    found = []
    for margins in (first, second):
        bench, _ = margin_bench(margins)
        folder = tmp_path / str(len(found))
        folder.mkdir()
        bench.write(folder / "phase.tsv")
        found.append(check.check(str(folder), log=print))
    assert (found[0]["setup_min_ps"], found[0]["hold_min_ps"]) == (31.25, 20)
    assert (found[1]["setup_min_ps"], found[1]["hold_min_ps"]) == (31.25, 20)


def test_wrong_realign_counts_against_the_realign_alone():
    margins = {("R", "setup"): 31.25, ("R", "hold"): 73.75, ("C", "setup"): 73.75,
               ("C", "hold"): 73.75, ("L", "setup"): 73.75, ("L", "hold"): 73.75}
    bench, trials = margin_bench(margins)
    figures = check.margin_check(check.Run(bench.table), trials, log=print)
    assert figures["setup_realign_ps"] == 31.25
    assert figures["hold_compare_ps"] == 73.75


def test_comparators_that_ignore_their_realign_inputs_fail():
    margins = {("R", "setup"): 31.25, ("R", "hold"): 73.75, ("C", "setup"): 73.75,
               ("C", "hold"): 73.75, ("L", "setup"): 73.75, ("L", "hold"): 73.75}
    bench, trials = margin_bench(margins)
    # the comparators answer as if the realign outputs had been right
    right = Bench(bench.groups, trials, {})
    bench.table["vote"] = right.table["vote"]
    figures = check.margin_check(check.Run(bench.table), trials, log=print)
    assert figures["hold_compare_ps"] == 31.25


def test_folder_prints_every_figure(tmp_path):
    margins = {("R", "setup"): 73.75, ("R", "hold"): 62.5, ("C", "setup"): 51.25,
               ("C", "hold"): 42.5, ("L", "setup"): 73.75, ("L", "hold"): 73.75}
    bench, _ = margin_bench(margins)
    bench.write(tmp_path / "phase.tsv")
    figures = check.check(str(tmp_path), log=print)
    assert figures["rule_errors"] == 0
    assert figures["groups"] == len(stimulus.RULE) - 1
    assert figures["tcq_ps"] == pytest.approx(10, abs=1)
    assert (figures["setup_min_ps"], figures["hold_min_ps"]) == (51.25, 42.5)


# bad input

def test_folder_without_a_table_fails(tmp_path):
    with pytest.raises(check.CheckError):
        check.check(str(tmp_path), log=print)


def test_table_missing_a_column_fails(tmp_path):
    bench = Bench(all_groups())
    del bench.table["quiet"]
    names = [name for name in check.COLUMNS if name != "quiet"]
    with open(tmp_path / "phase.tsv", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(bench.table[name] for name in names)):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    with pytest.raises(spice.SimulationError):
        check.check(str(tmp_path), log=print)


def test_table_with_nan_fails_through_main(tmp_path, monkeypatch, capsys):
    bench = Bench(all_groups())
    bench.table["vote"] = bench.table["vote"].copy()
    bench.table["vote"][100] = np.nan
    bench.write(tmp_path / "phase.tsv")
    monkeypatch.setattr("sys.argv", ["phase_check", "--folder", str(tmp_path)])
    assert check.main() == 1
    assert "NaN" in capsys.readouterr().err


def test_run_that_stops_early_fails():
    bench = Bench(all_groups())
    keep = bench.time < START + 8 * PERIOD
    table = {name: values[keep] for name, values in bench.table.items()}
    with pytest.raises(check.CheckError):
        check.rule_check(check.Run(table), len(stimulus.RULE), log=print)


def test_missing_branch_fails_the_rule_run(tmp_path, monkeypatch):
    groups = [([1, 0, 1, 0], [1, 0, 1, 0]), ([0, 1, 0, 1], [0, 1, 0, 1])] * 10
    Bench(groups).write(tmp_path / "phase.tsv")
    monkeypatch.setattr(stimulus, "RULE", ["EEEE"] * 19)
    with pytest.raises(check.CheckError, match="reached no"):
        check.check(str(tmp_path), log=print)
