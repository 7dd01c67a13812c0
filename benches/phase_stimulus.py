#!/usr/bin/env python3
# Phase-decision bench stimulus
"""Writes the sampler-output sources of benches/phase.sp between its two marker lines.

Run with --check to compare the deck with what would be written, without writing it.
"""
import argparse
import random
import sys
from pathlib import Path

DECK = Path(__file__).resolve().parent / "phase.sp"
BEGIN = "* begin of the sources written by benches/phase_stimulus.py\n"
END = "* end of the written sources\n"
NAMES = ["d0", "e0", "d1", "e1", "d2", "e2", "d3", "e3"]

# Groups 0 to 7 feed the margin searches; the rest reach every branch of the rule.
# E: the edge sample equals the earlier bit, L: the later one, N: no transition.
MARGIN = "EEEE LNNN ENNN NNNN ENNN NNNE LNNN NNNL".split()
COVER = ("EEEE LLLL NNNN NNNN EENN ELNN NNNN LENN EEEN LLLE EELL ENNN NLNN NNEN NNNL NNNE "
         "LNNN NENN NNLN EELN LLLN EEEE LLEE NNNN ELEL LLLL EENE NELN NNNN LENN EEEE ENLN "
         "LNNE LLNL NNEE NNNN NNNN NLLN EELE LLEN").split()

DELAYS = {
    "d0": "{t0+tbuf+tcq+shift_realign+shift_late}",
    "e0": "{t0+tbuf+tcq+shift_realign}",
    "d1": "{t0+tbuf+tcq+shift_realign}",
    "e1": "{t0+tbuf+tcq+shift_realign}",
    "d2": "{t0+tbuf+tcq+shift_direct+shift_late}",
    "e2": "{t0+tbuf+tcq+shift_direct+shift_late}",
    "d3": "{t0+tbuf+tcq+shift_direct+shift_late}",
    "e3": "{t0+tbuf+tcq+shift_direct+shift_late}",
}


def groups():
    """Data and edge samples of every group; an edge sample with no transition is random."""
    draw = random.Random(7)
    first = 1
    previous_edges = [0, 0, 0, 0]
    result = []
    for pattern in MARGIN + COVER + ["NNNN"]:
        data = [first]
        for index in range(3):
            data.append(data[index] ^ (pattern[index] != "N"))
        following = data[3] ^ (pattern[3] != "N")
        edges = []
        for index in range(4):
            later = data[index + 1] if index < 3 else following
            if pattern[index] == "E":
                edges.append(data[index])
            elif pattern[index] == "L":
                edges.append(later)
            else:
                keep = draw.random() >= 0.7
                edges.append(previous_edges[index] if keep else 1 - previous_edges[index])
        previous_edges = edges
        result.append((data, edges))
        first = following
    return result


def breakpoints(bits, slot, positive):
    """PWL points of one sampler output, 20 ps edges, at its slot's offset in the group."""
    def level(bit):
        return "{hi}" if (bit if positive else 1 - bit) else "{lo}"

    points = ["0 " + level(bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            time = index * 250 + slot * 31.25
            points.append(f"{time - 10:g}p {level(bits[index - 1])} {time + 10:g}p {level(bits[index])}")
    return " ".join(points).split()


def sources():
    """Source lines of the sixteen sampler outputs, each through 50 ohm."""
    sequence = groups()
    lines = []
    for slot, name in enumerate(NAMES):
        index = slot // 2
        bits = [data[index] if slot % 2 == 0 else edges[index] for data, edges in sequence]
        for polarity in "pn":
            tokens = breakpoints(bits, slot, polarity == "p")
            pairs = [" ".join(tokens[k:k + 2]) for k in range(0, len(tokens), 2)]
            lines.append(f"V{name.upper()}{polarity.upper()} {name}{polarity}_source 0 PWL(")
            for start in range(0, len(pairs), 6):
                lines.append("+ " + "  ".join(pairs[start:start + 6]))
            lines.append(f"+ ) td={DELAYS[name]}")
            lines.append(f"R{name.upper()}{polarity.upper()} {name}{polarity}_source {name}{polarity} 50")
        lines.append("")
    return "\n".join(lines[:-1]) + "\n"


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
