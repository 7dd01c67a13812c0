# Phase bench stimulus tests
import pytest

from benches import phase_check as check
from benches import phase_stimulus as stimulus


def word_of(data, edges):
    letters = ""
    for index in range(4):
        if data[index] == data[index + 1]:
            letters += "N"
        else:
            letters += "E" if edges[index] == data[index] else "L"
    return letters


def test_rule_groups_follow_their_words():
    groups = stimulus.groups()
    for index, word in enumerate(stimulus.RULE):
        data, edges = groups[index]
        found = word_of(data + [groups[index + 1][0][0]], edges)
        print(f"group {index}: {word} gives {found}")
        assert found == word


def test_rule_groups_reach_every_branch():
    groups = stimulus.groups()
    reached = set()
    previous = 1
    for index in range(1, len(stimulus.RULE)):
        data, edges = groups[index]
        data = data + [groups[index + 1][0][0]]
        reached |= check.branches(data, edges, previous)
        previous = check.decide(data, edges, previous)[0]
    assert reached == set(check.BRANCHES)


def test_margin_patterns_call_up_then_down():
    a_data, a_edges = stimulus.PATTERN_A
    b_data, b_edges = stimulus.PATTERN_B
    assert check.decide(a_data + [b_data[0]], a_edges, 0) == (1, 1, 1)
    assert check.decide(b_data + [a_data[0]], b_edges, 1) == (0, -1, 1)


def test_every_capture_meets_every_shift_once():
    trials = stimulus.margin_trials()
    for letter in stimulus.CAPTURES:
        for kind in ("setup", "hold"):
            shifts = sorted(shift for _, name, found, shift in trials if name == letter and found == kind)
            assert shifts == sorted(stimulus.SHIFTS_PS), (letter, kind)


def test_trials_share_no_clock_edge_and_no_harmful_group():
    trials = stimulus.margin_trials()
    by_group = {}
    for group, letter, kind, shift in trials:
        by_group.setdefault(group, {})
        assert letter not in by_group[group], f"two {letter} trials in group {group}"
        by_group[group][letter] = (kind, shift)
    first = stimulus.first_trial_group()
    for group, found in by_group.items():
        pattern = "A" if (group - first) % 2 else "B"
        # comparator hold trials need group A, whose late capture calls down
        if found.get("C", ("",))[0] == "hold":
            assert pattern == "A"
        # a late realign output eats comparator setup, so the two shifts stay bounded
        if found.get("R", ("",))[0] == "hold" and found.get("C", ("",))[0] == "setup":
            assert found["R"][1] + found["C"][1] <= max(stimulus.SHIFTS_PS) + min(stimulus.SHIFTS_PS)
        # an early realign capture of the next group must not follow a comparator hold trial
        following = by_group.get(group + 1, {})
        if found.get("C", ("",))[0] == "hold":
            assert following.get("R", ("",))[0] != "setup"


def test_clock_shifts_move_the_capturing_edges():
    trials = [(20, "R", "setup", 30), (21, "C", "hold", 40), (22, "L", "setup", 50), (23, "L", "hold", 60)]
    shifts = stimulus.clock_shifts(trials, 30)
    assert shifts["realign"]["fall"][20] == pytest.approx(-30e-12)
    assert shifts["compare"]["rise"][22] == pytest.approx(40e-12)
    assert shifts["call"]["fall"][23] == pytest.approx(-50e-12)
    assert shifts["call"]["fall"][24] == pytest.approx(60e-12)
    assert sum(map(abs, shifts["realign"]["rise"] + shifts["compare"]["fall"] + shifts["call"]["rise"])) == 0


def test_data_bits_change_on_the_opposite_clock_edge():
    lines = stimulus.data_source("d1", 2, [0, 1, 1, 0])
    middle = (stimulus.START + 2 * stimulus.SLOT + stimulus.PERIOD / 2) * 1e12
    assert f"{middle - 10:.2f}p {{lo}}" in lines[1]
    assert f"{middle + 10:.2f}p {{hi}}" in lines[1]


def test_deck_holds_the_generated_sources(monkeypatch):
    monkeypatch.setattr("sys.argv", ["phase_stimulus", "--check"])
    assert stimulus.main() == 0


def test_deck_without_markers_is_refused(tmp_path, monkeypatch):
    deck = tmp_path / "phase.sp"
    deck.write_text("* no markers\n.end\n")
    monkeypatch.setattr(stimulus, "DECK", deck)
    monkeypatch.setattr("sys.argv", ["phase_stimulus"])
    assert stimulus.main() == 1
    assert deck.read_text() == "* no markers\n.end\n"
