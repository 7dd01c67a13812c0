#!/usr/bin/env python3
# Phase-decision bench stimulus
"""Writes the sources of benches/phase.sp between its two marker lines.

Run with --check to compare the deck with what would be written, without writing it.
"""
import argparse
import random
import sys
from pathlib import Path

DECK = Path(__file__).resolve().parent / "phase.sp"
BEGIN = "* begin of the sources written by benches/phase_stimulus.py\n"
END = "* end of the written sources\n"

# timing, seconds
PERIOD = 250e-12
SLOT = PERIOD / 8
START = 250e-12
CLOCK_EDGE = 20e-12
DATA_EDGE = 20e-12
# room after a clock source edge for the buffer and the last read
CLOCK_READ = 150e-12

# samplers in slot order: S0 is D0 on pair 0, S1 is E0 on pair 1 and so on
NAMES = ["d0", "e0", "d1", "e1", "d2", "e2", "d3", "e3"]

# Rule sequence, one group a word. Letter i is decoder i: E when its edge sample equals
# the earlier bit (early clock, up), L when it equals the later one (down), N with no
# transition. Group 0 only sets the first call.
RULE = "EEEE LLLL NNNN ELNN NNNN LENN NNNE NNNL EEEN NNLE LLNL NNEN".split()

# Margin trials follow the rule groups and one leading group. A trial moves the capturing
# edge of one clock in one group, earlier for setup and later for hold: the realign
# flip-flops (R), the comparators (C) or the call latch (L). Each shift is tried once for
# each capture, two groups a shift. The shifts put at least one corner of a moved edge on
# a corner of the fixed ones, which saves time steps, and they pair up to the same sum.
SHIFTS_PS = [20, 31.25, 42.5, 51.25, 62.5, 73.75]

# Margin patterns, alternating by group. Group A calls up on decoder 3 alone, and its
# other edge samples make a late comparator capture call down or flag no transition.
# Group B calls down on decoder 3 alone. Every realign input changes from group to group.
PATTERN_A = ([0, 0, 0, 0], [0, 1, 0, 0])
PATTERN_B = ([1, 1, 1, 1], [1, 0, 0, 0])

CAPTURES = {
    "R": ("realign", "setup_realign_ps", "hold_realign_ps"),
    "C": ("compare", "setup_compare_ps", "hold_compare_ps"),
    "L": ("call", "setup_call_ps", "hold_call_ps"),
}


def rule_groups():
    """Data and edge samples of the rule groups; an edge with no transition is random.

    The first bit is chosen so that the bit after the last group is 0, the first bit
    of the leading group.
    """
    for first in (0, 1):
        draw = random.Random(7)
        result = []
        bit = first
        for word in RULE:
            data = [bit]
            for index in range(3):
                data.append(data[index] ^ (word[index] != "N"))
            following = data[3] ^ (word[3] != "N")
            edges = []
            for index in range(4):
                later = data[index + 1] if index < 3 else following
                if word[index] == "E":
                    edges.append(data[index])
                elif word[index] == "L":
                    edges.append(later)
                else:
                    edges.append(draw.randrange(2))
            result.append((data, edges))
            bit = following
        if bit == PATTERN_A[0][0]:
            return result
    raise ValueError("no first bit leads into the margin groups")


def first_trial_group():
    return len(RULE) + 1


def margin_trials():
    """(group, capture letter, setup or hold, shift in ps) of every margin trial.

    Group B carries a realign hold, a comparator setup and a call latch setup trial, the
    following group A a realign setup, a comparator hold and a call latch hold trial. A
    late realign capture delays the realign outputs that the comparators of the same
    group need, so the realign hold shift falls as the comparator setup shift rises.
    """
    rising = sorted(SHIFTS_PS)
    falling = rising[::-1]
    trials = []
    for index in range(len(rising)):
        group = first_trial_group() + 2 * index
        trials += [(group, "R", "hold", falling[index]), (group, "C", "setup", rising[index]),
                   (group, "L", "setup", rising[index])]
        trials += [(group + 1, "R", "setup", rising[index]), (group + 1, "C", "hold", rising[index]),
                   (group + 1, "L", "hold", falling[index])]
    return trials


def groups():
    """Samples of every group: the rule groups, the leading group, the trial groups and
    one more for the last decoder 3."""
    result = [(list(data), list(edges)) for data, edges in rule_groups()]
    last = max(group for group, _, _, _ in margin_trials())
    for group in range(len(RULE), last + 2):
        data, edges = PATTERN_A if (group - len(RULE)) % 2 == 0 else PATTERN_B
        result.append((list(data), list(edges)))
    return result


def clock_shifts(trials, count):
    """Edge shifts of the three capture clocks, seconds, by clock cycle.

    The realign flip-flops capture group n on the falling edge of cycle n, the
    comparators on the rising edge of cycle n + 1 and the call latch on the falling
    edge of cycle n + 1.
    """
    cycles = count + 3
    shifts = {name: {"rise": [0.0] * cycles, "fall": [0.0] * cycles}
              for name in ("realign", "compare", "call")}
    for group, letter, kind, value in trials:
        sign = -1.0 if kind == "setup" else 1.0
        if letter == "R":
            shifts["realign"]["fall"][group] += sign * value * 1e-12
        elif letter == "C":
            shifts["compare"]["rise"][group + 1] += sign * value * 1e-12
        else:
            shifts["call"]["fall"][group + 1] += sign * value * 1e-12
    return shifts


def stop_time():
    """End of the run, after the call of the last trial group is read."""
    last = max(group for group, _, _, _ in margin_trials())
    return START + (last + 2) * PERIOD + 3 * SLOT + CLOCK_READ


def wrapped(head, points):
    """A PWL source statement, six points a line."""
    lines = [head]
    for start in range(0, len(points), 6):
        lines.append("+ " + "  ".join(points[start:start + 6]))
    lines.append("+ )")
    return lines


def data_source(name, slot, bits):
    """Two PWL sources through 50 ohm for one sampler's data, one bit a clock cycle.

    Bit n starts on the opposite edge of the sampler's own clock, half a cycle before
    its instant, so the sampler sees it settled and the sources share their breakpoints.
    """
    lines = []
    for polarity in "pn":
        def level(bit):
            return "{hi}" if (bit if polarity == "p" else 1 - bit) else "{lo}"

        points = ["0 " + level(bits[0])]
        for index in range(1, len(bits)):
            if bits[index] != bits[index - 1]:
                middle = START + slot * SLOT + index * PERIOD - PERIOD / 2
                points.append(f"{(middle - DATA_EDGE / 2) * 1e12:.2f}p {level(bits[index - 1])}")
                points.append(f"{(middle + DATA_EDGE / 2) * 1e12:.2f}p {level(bits[index])}")
        lines += wrapped(f"V{name.upper()}{polarity.upper()} {name}{polarity}_source 0 PWL(", points)
        lines.append(f"R{name.upper()}{polarity.upper()} {name}{polarity}_source {name}{polarity}_in 50")
    return lines


def clock_source(name, phase, shifts, cycles):
    """Two PWL sources through 50 ohm for a 4 GHz pair whose edges move by cycle.

    The pair starts low; cycle n rises at START + phase + n x 250 ps and falls 125 ps later.
    """
    lines = []
    for polarity in "pn":
        high, low = ("{ckhi}", "{cklo}") if polarity == "p" else ("{cklo}", "{ckhi}")
        points = ["0 " + low]
        for cycle in range(cycles):
            rise = START + phase + cycle * PERIOD + shifts["rise"][cycle]
            fall = START + phase + cycle * PERIOD + PERIOD / 2 + shifts["fall"][cycle]
            for crossing, before, after in ((rise, low, high), (fall, high, low)):
                points.append(f"{(crossing - CLOCK_EDGE / 2) * 1e12:.2f}p {before}")
                points.append(f"{(crossing + CLOCK_EDGE / 2) * 1e12:.2f}p {after}")
        lines += wrapped(f"VK{name.upper()}{polarity.upper()} k{name}{polarity}_source 0 PWL(", points)
        lines.append(f"RK{name.upper()}{polarity.upper()} k{name}{polarity}_source k{name}{polarity} 50")
    return lines


def sampler_clocks():
    """The four sampler pairs through 50 ohm, pair k lagging pair 0 by k x 31.25 ps."""
    lines = []
    for pair in range(4):
        delay = (START + pair * SLOT - CLOCK_EDGE / 2) * 1e12
        timing = (f"{delay:.2f}p {CLOCK_EDGE * 1e12:g}p {CLOCK_EDGE * 1e12:g}p "
                  f"{(PERIOD / 2 - CLOCK_EDGE) * 1e12:g}p {PERIOD * 1e12:g}p")
        lines.append(f"VCK{pair}P ck{pair}p_source 0 PULSE({{cklo}} {{ckhi}} {timing})")
        lines.append(f"VCK{pair}N ck{pair}n_source 0 PULSE({{ckhi}} {{cklo}} {timing})")
        lines.append(f"RCK{pair}P ck{pair}p_source ck{pair}p 50")
        lines.append(f"RCK{pair}N ck{pair}n_source ck{pair}n 50")
    return lines


def sources():
    """Source lines: the run's end, the sampler clocks, the data and the capture clocks."""
    sequence = groups()
    lines = [f".param stop={stop_time() * 1e9:.4f}n"]
    lines += sampler_clocks()
    for slot, name in enumerate(NAMES):
        index = slot // 2
        bits = [data[index] if slot % 2 == 0 else edges[index] for data, edges in sequence]
        lines += data_source(name, slot, bits)
    shifts = clock_shifts(margin_trials(), len(sequence))
    for name, phase in (("realign", 2 * SLOT), ("compare", 3 * SLOT), ("call", 3 * SLOT)):
        lines += clock_source(name, phase, shifts[name], len(sequence) + 3)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="compare only")
    arguments = parser.parse_args()

    # split the deck at its markers
    deck = DECK.read_text()
    if deck.count(BEGIN) != 1 or deck.count(END) != 1:
        print(f"phase_stimulus: {DECK.name} must hold each marker line once", file=sys.stderr)
        return 1
    head, rest = deck.split(BEGIN)
    old, tail = rest.split(END)
    new = sources()

    # compare or write
    if arguments.check:
        if old != new:
            print(f"phase_stimulus: the sources in {DECK.name} differ from the generator's", file=sys.stderr)
            return 1
        print(f"phase_stimulus: {DECK.name} holds the generated sources")
        return 0
    DECK.write_text(head + BEGIN + new + END + tail)
    print(f"phase_stimulus: wrote the sources of {DECK.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
