#!/usr/bin/env python3
# Device stress probes
import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ANALOG = os.path.join(ROOT, "analog")
STRESS = os.path.join(ROOT, "benches", "stress")

HBT_MODELS = {"npn13g2", "npn13g2l", "npn13g2v"}
LV_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
VCE_LIMIT = 1.6
LV_LIMIT = 1.32
GROUNDS = {"0", "gnd"}
INLINE_DOLLAR = re.compile(r"[ \t]\$")

# Benches whose decks carry a generated probe file, with the deck it is made from
DECKS = {
    "ctle": "benches/ctle.sp",
    "rl": "benches/rl.sp",
    "sampler": "benches/sampler.sp",
    "phase": "benches/phase.sp",
}


class StressError(ValueError):
    pass


class Subcircuit:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.instances = []


def logical_lines(text):
    """Netlist lines with comments dropped and continuations joined, lower case.

    Both of ngspice's inline comments go: from a semicolon, and from a dollar sign after a
    space or tab, which extracted netlists use.
    """
    lines = []
    for raw in text.splitlines():
        line = INLINE_DOLLAR.split(raw.split(";", 1)[0], 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise StressError(f"continuation with nothing to continue: {raw}")
            lines[-1] += " " + stripped[1:].strip()
            continue
        lines.append(stripped)
    return [line.lower() for line in lines]


def instance(line):
    """Name, nodes and subcircuit of an X line; parameters are dropped."""
    tokens = [token for token in re.split(r"\s+", line) if token]
    positional = []
    for token in tokens[1:]:
        if "=" in token:
            break
        positional.append(token)
    if len(positional) < 2:
        raise StressError(f"instance with no nodes or no subcircuit: {line}")
    return tokens[0], positional[:-1], positional[-1]


def parse(text, subcircuits, top):
    """Read subcircuits into `subcircuits` and top-level X lines into `top`."""
    stack = []
    in_control = False
    for line in logical_lines(text):
        if line.startswith(".control"):
            in_control = True
            continue
        if line.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue
        if line.startswith(".subckt"):
            tokens = line.split()
            ports = [token for token in tokens[2:] if "=" not in token]
            stack.append(Subcircuit(tokens[1], ports))
            continue
        if line.startswith(".ends"):
            if not stack:
                raise StressError(".ends with no .subckt")
            done = stack.pop()
            subcircuits[done.name] = done
            continue
        if line.startswith("x"):
            (stack[-1].instances if stack else top).append(instance(line))
    if stack:
        raise StressError(f"subcircuit {stack[-1].name} has no .ends")


def read_analog(subcircuits):
    for name in sorted(os.listdir(ANALOG)):
        if name.endswith(".sp"):
            with open(os.path.join(ANALOG, name)) as handle:
                parse(handle.read(), subcircuits, [])


def kinds(name, subcircuits, seen=()):
    """Which of the probed kinds (hbt, lv) a subcircuit holds, at any depth."""
    found = set()
    for _, _, model in subcircuits[name].instances:
        if model in HBT_MODELS:
            found.add("hbt")
        elif model in LV_MODELS:
            found.add("lv")
        elif model in subcircuits and model not in seen:
            found |= kinds(model, subcircuits, seen + (name,))
    return found


def read_netlist(path, subcircuits):
    """Subcircuits of the cell netlist that a run simulates, over those of analog/.

    A cell that the netlist replaces must still hold every kind of probed device that its
    schematic holds, so that a device line this parser does not know fails here rather
    than going unprobed.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise StressError(f"cannot read the run's netlist {path}: {error}") from None
    schematic = dict(subcircuits)
    replaced = {}
    top = []
    parse(text, replaced, top)
    if top:
        raise StressError(f"the run's netlist {path} holds instances outside any subcircuit: {top[0][0]}")
    subcircuits.update(replaced)
    for name in sorted(set(replaced) & set(schematic)):
        lost = kinds(name, schematic) - kinds(name, subcircuits)
        if lost:
            raise StressError(f"{name} in the run's netlist holds no {' and no '.join(sorted(lost))} device, "
                              "which its schematic holds")


def devices(deck_text, netlist=None):
    """Every HBT and sg13_lv device of a deck, flattened: (path, model, nets).

    netlist names the cell netlist that the run includes (signoff's, with any extracted
    cell). Its subcircuits stand in for those of analog/, so that the probes follow the
    devices and nets that are simulated.
    """
    subcircuits = {}
    read_analog(subcircuits)
    if netlist is not None:
        read_netlist(netlist, subcircuits)
    top = []
    parse(deck_text, subcircuits, top)
    found = []

    def walk(instances, path, nets):
        for name, nodes, model in instances:
            full = f"{path}{name}"
            mapped = [nets.get(node, node if node in GROUNDS else f"{path}{node}") for node in nodes]
            if model in HBT_MODELS or model in LV_MODELS:
                found.append((full, model, mapped))
            elif model in subcircuits:
                child = subcircuits[model]
                if len(child.ports) != len(mapped):
                    raise StressError(f"{full} gives {len(mapped)} nodes to {model}, which has {len(child.ports)}")
                walk(child.instances, f"{full}.", dict(zip(child.ports, mapped)))

    walk(top, "", {})
    return found


def voltage(net):
    return "0" if net in GROUNDS else f"v({net})"


def pairs(found):
    """Collector-emitter pairs of the HBTs and terminal pairs of the lv devices, each once."""
    collector_emitter = {}
    terminals = {}
    for path, model, nets in found:
        if model in HBT_MODELS:
            key = (nets[0], nets[2])
            if key[0] != key[1]:
                collector_emitter.setdefault(key, path)
        else:
            for first in range(4):
                for second in range(first + 1, 4):
                    key = tuple(sorted((nets[first], nets[second])))
                    if key[0] != key[1] and not (key[0] in GROUNDS and key[1] in GROUNDS):
                        terminals.setdefault(key, path)
    return collector_emitter, terminals


def control_lines(deck_text, netlist=None):
    """ngspice lines that raise vce_peak_v and lv_peak_v to the peaks of the last analysis.

    The deck must set both to 0 before its first analysis, so that they live in the
    constant plot, and print them at its end. The worst pair is named by its index, which
    is the index in the line that measures it. netlist is as for devices().
    """
    collector_emitter, terminals = pairs(devices(deck_text, netlist))
    if not collector_emitter and not terminals:
        raise StressError("the deck holds no HBT and no sg13_lv device")
    lines = []
    for vector, limit, group, absolute in (
        ("vce", VCE_LIMIT, collector_emitter, False),
        ("lv", LV_LIMIT, terminals, True),
    ):
        if not group:
            continue
        lines.append(f"let stress_{vector} = vector({len(group)})")
        for index, (first, second) in enumerate(sorted(group)):
            difference = f"{voltage(first)} - {voltage(second)}"
            if absolute:
                difference = f"abs({difference})"
            lines.append(f"let stress_{vector}[{index}] = vecmax({difference})")

        # name the worst pair when it breaks the limit
        lines.append(f"let stress_top = vecmax(stress_{vector})")
        lines.append(f"if stress_top > {limit}")
        lines.append("  let stress_index = 0")
        lines.append(f"  while stress_{vector}[stress_index] < stress_top")
        lines.append("    let stress_index = stress_index + 1")
        lines.append("  end")
        lines.append(f"  echo \"stress: stress_{vector}[$&stress_index] peaks at $&stress_top V, over {limit} V\"")
        lines.append("end")
        lines.append(f"if stress_top > {vector}_peak_v")
        lines.append(f"  let {vector}_peak_v = stress_top")
        lines.append("end")
    return lines


def probe_file(deck_text, deck_name):
    return "\n".join(
        [f"* Device stress probes for {deck_name}",
         "* Generated by benches/stress.py from the deck and analog/. Do not edit by hand.",
         ".control"]
        + control_lines(deck_text)
        + [".endc", ""]
    )


def write_all(check):
    """Write benches/stress/BENCH.cmd for every deck bench, or report the stale ones."""
    os.makedirs(STRESS, exist_ok=True)
    stale = []
    for bench, deck in DECKS.items():
        path = os.path.join(ROOT, deck)
        if not os.path.isfile(path):
            raise StressError(f"no deck {deck}")
        with open(path) as handle:
            text = probe_file(handle.read(), deck)
        target = os.path.join(STRESS, f"{bench}.cmd")
        current = open(target).read() if os.path.isfile(target) else None
        if current == text:
            print(f"stress: {bench}.cmd is current", flush=True)
            continue
        if check:
            stale.append(bench)
            print(f"stress: {bench}.cmd differs from what {deck} and analog/ give", flush=True)
        else:
            with open(target, "w") as handle:
                handle.write(text)
            print(f"stress: wrote benches/stress/{bench}.cmd", flush=True)
    return stale


def main():
    parser = argparse.ArgumentParser(description="Peak-stress probes for the bench decks")
    parser.add_argument("--check", action="store_true", help="fail if a committed probe file is stale")
    arguments = parser.parse_args()
    try:
        stale = write_all(arguments.check)
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    if stale:
        print("stress: run `make stress` and commit the probe files", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
