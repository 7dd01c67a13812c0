#!/usr/bin/env python3
# CTLE bench transmitter
"""Writes the PRBS7 transmitter sources of benches/ctle.sp between its two marker lines.

Run with --check to compare the deck with what would be written, without writing it.
"""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.prbs import prbs  # noqa: E402

DECK = ROOT / "benches" / "ctle.sp"
BEGIN = "* begin of the sources written by benches/ctle_stimulus.py\n"
END = "* end of the written sources\n"

UI = 62.5e-12
EDGE = 20e-12
START = UI
# 800 mVppd into 100 ohm from 50 ohm a side needs 0.4 V a side in open circuit
LEVEL = 0.4
# Path b feeds the channel, so the last bits of the period go first there and the line
# carries a full PRBS7 history when the period itself starts.
PATHS = {"a": ("delay_a", 0), "b": ("delay_b", 24)}


def bits(lead_in):
    """The pattern sent: the last `lead_in` bits of PRBS7, then one whole period."""
    period = [int(bit) for bit in prbs(7, 127)]
    return period[len(period) - lead_in:] + period


def points(pattern, sign):
    """PWL corners of one pin: 0 V until the first edge, then +-LEVEL with EDGE-long ramps."""
    result = [(0.0, 0.0)]
    previous = 0.0
    for index, bit in enumerate(pattern):
        level = sign * LEVEL * (1.0 if bit else -1.0)
        if level != previous:
            middle = START + index * UI
            result += [(middle - EDGE / 2, previous), (middle + EDGE / 2, level)]
        previous = level
    return result


def source(name, plus, minus, corners, delay):
    lines = [f"{name} {plus} {minus} PWL("]
    text = [f"{time * 1e12:.2f}p {level:g}" for time, level in corners]
    for start in range(0, len(text), 6):
        lines.append("+ " + "  ".join(text[start:start + 6]))
    lines.append(f"+ ) td={{{delay}}}")
    return lines


def sources():
    """PWL lines of both transmitters, each pin in series with its sine source."""
    lines = []
    for path, (delay, lead_in) in PATHS.items():
        pattern = bits(lead_in)
        for pin, sign in (("p", 1.0), ("n", -1.0)):
            name = f"VTX{path.upper()}{pin.upper()}"
            lines += source(name, f"tx{path}{pin}_source", f"tx{path}{pin}_sine",
                            points(pattern, sign), delay)
    return "\n".join(lines) + "\n"


def split(deck):
    """Deck text before, inside and after the markers."""
    if deck.count(BEGIN) != 1 or deck.count(END) != 1:
        raise ValueError(f"{DECK.name} must hold each marker line once")
    head, rest = deck.split(BEGIN)
    if END not in rest:
        raise ValueError(f"{DECK.name} has its end marker before its begin marker")
    old, tail = rest.split(END)
    return head, old, tail


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="compare only")
    arguments = parser.parse_args()

    # split the deck at its markers
    try:
        head, old, tail = split(DECK.read_text())
    except (OSError, ValueError) as error:
        print(f"ctle_stimulus: {error}", file=sys.stderr)
        return 1
    new = sources()

    # compare or write
    if arguments.check:
        if old != new:
            print(f"ctle_stimulus: the sources in {DECK.name} differ from the generator's", file=sys.stderr)
            return 1
        print(f"ctle_stimulus: {DECK.name} holds the generated sources")
        return 0
    DECK.write_text(head + BEGIN + new + END + tail)
    print(f"ctle_stimulus: wrote the sources of {DECK.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
