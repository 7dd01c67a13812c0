#!/usr/bin/env python3
# Phase-decision bench check
"""Reads the table of a phase bench run and prints its figures."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import phase_stimulus as stimulus  # noqa: E402
from benches import spice  # noqa: E402

SLOTS = ["d0", "e0", "d1", "e1", "d2", "e2", "d3", "e3"]
CLOCKS = [f"c{slot}" for slot in range(8)]
COLUMNS = (["time"] + SLOTS + ["r0", "r1", "s0", "s1", "vote", "quiet", "call",
                               "realign_clock", "compare_clock", "call_clock"] + CLOCKS)
TABLE = "phase.tsv"

# reads, seconds
SAMPLE_READ = 140e-12
GUARD = 5e-12
# the 1:2 demux captures the call 56 to 121 ps after the call latch closes
CALL_READS = (56e-12, 89e-12, 121e-12)
TCQ_WINDOW = 125e-12

BRANCHES = (["up", "down", "hold after up", "hold after down", "toggle after up", "toggle after down"]
            + [f"decoder {index} {kind}" for index in range(4) for kind in ("early", "late")])


class CheckError(RuntimeError):
    pass


def crossings(time, signal, rising):
    """Interpolated zero crossings of a waveform in one direction."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    before, after = signal[:-1], signal[1:]
    if rising:
        found = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        found = np.nonzero((before > 0) & (after <= 0))[0]
    fraction = before[found] / (before[found] - after[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def decide(data, edges, previous):
    """Vote rule on one group: data D0..D3 and the next D0, edges E0..E3.

    Returns (call, votes, transitions); previous is the last call, 1 meaning up.
    """
    if len(data) != 5 or len(edges) != 4:
        raise CheckError(f"a group needs five data and four edge samples, not {len(data)} and {len(edges)}")
    votes = 0
    transitions = 0
    for index in range(4):
        if data[index] != data[index + 1]:
            transitions += 1
            votes += 1 if edges[index] == data[index] else -1
    if votes > 0:
        return 1, votes, transitions
    if votes < 0:
        return 0, votes, transitions
    if transitions:
        return previous, votes, transitions
    return 1 - previous, votes, transitions


def branches(data, edges, previous):
    """Branches of the rule that one group reaches."""
    _, votes, transitions = decide(data, edges, previous)
    after = "after up" if previous else "after down"
    reached = set()
    if votes > 0:
        reached.add("up")
    elif votes < 0:
        reached.add("down")
    elif transitions:
        reached.add(f"hold {after}")
    else:
        reached.add(f"toggle {after}")
    for index in range(4):
        if data[index] != data[index + 1]:
            reached.add(f"decoder {index} {'early' if edges[index] == data[index] else 'late'}")
    return reached


def margin(trials):
    """Largest shift up to which every trial passed, from (shift, passed) pairs; 0 if the first fails."""
    if not trials:
        raise CheckError("no trials to judge")
    found = 0
    for shift, passed in sorted(trials):
        if not passed:
            break
        found = shift
    return found


class Run:
    """Clock edges and logic levels of one bench table."""

    def __init__(self, table):
        self.table = table
        self.time = np.asarray(table["time"], dtype=float)
        self.sampler = [self.edges(name, True) for name in CLOCKS]
        self.realign_fall = self.edges("realign_clock", False)
        self.compare_rise = self.edges("compare_clock", True)
        self.compare_fall = self.edges("compare_clock", False)
        self.call_rise = self.edges("call_clock", True)
        self.call_fall = self.edges("call_clock", False)

    def edges(self, name, rising):
        found = crossings(self.time, self.table[name], rising)
        if len(found) < 2:
            raise CheckError(f"clock {name} has fewer than two edges")
        gaps = np.diff(found)
        if gaps.min() < 40e-12 or gaps.max() > 500e-12:
            raise CheckError(f"clock {name} has edges {gaps.min() * 1e12:.0f} to {gaps.max() * 1e12:.0f} ps apart")
        return found

    def level(self, name, when):
        if not self.time[0] <= when <= self.time[-1]:
            raise CheckError(f"{name} is read at {when * 1e9:.3f} ns, outside the run")
        return int(np.interp(when, self.time, self.table[name]) > 0)

    @staticmethod
    def edge(edges, cycle, name):
        if cycle >= len(edges):
            raise CheckError(f"{name} has no edge in cycle {cycle}")
        return edges[cycle]

    def sample(self, slot, group):
        """Sampler output of one slot, read in the middle of the cycle it holds."""
        launch = self.edge(self.sampler[slot], group, CLOCKS[slot])
        return self.level(SLOTS[slot], launch + SAMPLE_READ)

    def group(self, group):
        """Data D0..D3 with the next D0, and edges E0..E3, of one group."""
        data = [self.sample(2 * index, group) for index in range(4)] + [self.sample(0, group + 1)]
        edges = [self.sample(2 * index + 1, group) for index in range(4)]
        return data, edges

    def realigned(self, group):
        """Realign outputs D0, E0, D1, E1 of a group, just before the slave reopens."""
        when = self.edge(self.realign_fall, group + 1, "realign_clock") - GUARD
        return [self.level(name, when) for name in ("r0", "s0", "r1", "s1")]

    def comparators(self, group):
        """Vote and no-transition outputs of a group, just before the comparators track again."""
        when = self.edge(self.compare_fall, group + 1, "compare_clock") - GUARD
        return self.level("vote", when), self.level("quiet", when)

    def held_call(self, group):
        """Call of a group, just before the call latch opens again."""
        when = self.edge(self.call_rise, group + 2, "call_clock") - GUARD
        return self.level("call", when)

    def demux_calls(self, group):
        """Call of a group at the three times the 1:2 demux may capture it."""
        closing = self.edge(self.call_fall, group + 1, "call_clock")
        return [self.level("call", closing + delay) for delay in CALL_READS]

    def tcq(self):
        """Clock-to-output of every sampler output that changes, seconds."""
        found = []
        for slot, name in enumerate(SLOTS):
            outputs = np.sort(np.concatenate([crossings(self.time, self.table[name], True),
                                              crossings(self.time, self.table[name], False)]))
            for cycle in range(1, len(self.sampler[slot])):
                clock = self.sampler[slot][cycle]
                after = outputs[(outputs > clock) & (outputs < clock + TCQ_WINDOW)]
                if len(after):
                    found.append(after[0] - clock)
        if not found:
            raise CheckError("no sampler output changed")
        return np.asarray(found)


def rule_check(run, count, log=print):
    """Calls of groups 1 to count-1 against the rule on the transistor samples.

    Returns (errors, groups checked, branches reached). Each group's previous call is
    the call that the circuit held, so a wrong call counts once.
    """
    errors = 0
    reached = set()
    for group in range(1, count):
        data, edges = run.group(group)
        previous = run.demux_calls(group - 1)[1]
        expected, votes, transitions = decide(data, edges, previous)
        seen = run.demux_calls(group)
        reached |= branches(data, edges, previous)
        if any(call != expected for call in seen):
            errors += 1
            log(f"phase: group {group}, votes {votes}, transitions {transitions}, "
                f"expected {expected}, seen {' '.join(map(str, seen))}")
    return errors, count - 1, reached


def trial_passes(run, group, letter):
    """Whether the capture under trial held the right value in its group."""
    data, edges = run.group(group)
    if letter == "R":
        return run.realigned(group) == [data[0], edges[0], data[1], edges[1]]
    if letter == "C":
        # The decoders see the realign outputs, which hold still from well before the
        # capture, so the comparators are judged on those and a realign failure is
        # counted against the realign flip-flops alone.
        r0, s0, r1, s1 = run.realigned(group)
        previous = run.held_call(group - 1)
        call, votes, transitions = decide([r0, r1] + data[2:], [s0, s1] + edges[2:], previous)
        vote = previous if votes == 0 else call
        return run.comparators(group) == (vote, int(transitions == 0))
    if letter == "L":
        vote, quiet = run.comparators(group)
        return run.held_call(group) == (1 - vote if quiet else vote)
    raise CheckError(f"unknown capture {letter}")


def margin_check(run, trials, log=print):
    """Setup and hold margins in ps of the three captures, from the trials of one run."""
    results = {}
    for group, letter, kind, shift in trials:
        passed = trial_passes(run, group, letter)
        results.setdefault((letter, kind), []).append((shift, passed))
        log(f"phase: group {group}, {stimulus.CAPTURES[letter][0]} {kind} trial at {shift} ps "
            f"{'holds' if passed else 'fails'}")
    figures = {}
    for letter, (_, setup_name, hold_name) in stimulus.CAPTURES.items():
        for kind, name in (("setup", setup_name), ("hold", hold_name)):
            if (letter, kind) not in results:
                raise CheckError(f"no {kind} trial of capture {letter}")
            figures[name] = float(margin(results[(letter, kind)]))

    # The comparators and the call latch share one buffer in the slice, so their
    # skew on this bench's two buffers is taken out of the call latch margins.
    skew = call_skew(run, trials)
    figures["setup_call_ps"] -= skew * 1e12
    figures["hold_call_ps"] += skew * 1e12
    log(f"phase: call latch clock {skew * 1e12:.1f} ps after the comparator clock")
    return figures


def call_skew(run, trials):
    """Mean delay of the call latch clock's falling edge after the comparators', unmoved cycles."""
    moved = {group + 1 for group, letter, _, _ in trials if letter == "L"}
    cycles = [cycle for cycle in range(min(len(run.call_fall), len(run.compare_fall))) if cycle not in moved]
    if not cycles:
        raise CheckError("no unmoved call latch clock edge")
    return float(np.mean([run.call_fall[cycle] - run.compare_fall[cycle] for cycle in cycles]))


def check(folder, log=print):
    """Figures of one run from the table in its folder."""
    path = Path(folder) / TABLE
    if not path.is_file():
        raise CheckError(f"{folder} holds no {TABLE}")
    run = Run(spice.read_table(str(path), COLUMNS))
    log(f"phase: read {TABLE}, {len(run.time)} points")

    # sampler clock-to-output at its real load
    tcq = run.tcq()
    figures = {"tcq_ps": float(np.mean(tcq) * 1e12), "tcq_max_ps": float(np.max(tcq) * 1e12)}

    # the rule on the rule groups
    errors, checked, reached = rule_check(run, len(stimulus.RULE), log)
    missing = [name for name in BRANCHES if name not in reached]
    if missing:
        raise CheckError(f"the samples reached no {', '.join(missing)}")
    figures["rule_errors"] = errors
    figures["groups"] = checked

    # capture margins from the trial groups
    figures.update(margin_check(run, stimulus.margin_trials(), log))
    figures["setup_min_ps"] = worst(figures, "setup")
    figures["hold_min_ps"] = worst(figures, "hold")
    return figures


def worst(figures, kind):
    """Smallest setup or hold margin of the three captures."""
    return min(figures[names[1 if kind == "setup" else 2]] for names in stimulus.CAPTURES.values())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    arguments = parser.parse_args()
    try:
        if not arguments.folder:
            raise CheckError("no run folder; run under signoff or give --folder")
        figures = check(arguments.folder)
    except (CheckError, spice.SimulationError) as error:
        print(f"phase_check: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
