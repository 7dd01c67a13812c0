# Parallel MOS merge of an extracted netlist

import argparse
import math
import re
import sys

MERGED_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTIONS = ("as", "ad", "ps", "pd")
SIZE_TOLERANCE = 1e-12

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?$", re.IGNORECASE)
NAME = re.compile(r"^[^\s=]+$")


class NetlistError(ValueError):
    pass


def spice_number(text, where):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    value = float(match.group(1))
    suffix = match.group(2)
    return value * SUFFIXES[suffix.lower()] if suffix else value


def join_continuations(lines, source):
    joined = []
    for number, line in enumerate(lines, 1):
        text = line.rstrip("\n")
        if text.startswith("+"):
            if not joined or joined[-1][1].lstrip().startswith("*"):
                raise NetlistError(f"{source}:{number}: continuation with no line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + text[1:].strip())
        else:
            joined.append((number, text))
    return joined


def split_element(text, where):
    """Split an element line into name, positional tokens and ordered parameters."""
    tokens = text.split()
    positional = []
    parameters = []
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value or not NAME.match(key):
                raise NetlistError(f"{where}: garbled parameter '{token}'")
            parameters.append((key.lower(), value))
        elif parameters:
            raise NetlistError(f"{where}: '{token}' follows the parameters")
        elif not NAME.match(token):
            raise NetlistError(f"{where}: garbled token '{token}'")
        else:
            positional.append(token)
    return tokens[0], positional, parameters


def check_element(text, where):
    name, positional, parameters = split_element(text, where)
    kind = name[0].upper()
    if kind == "X":
        if len(positional) < 2:
            raise NetlistError(f"{where}: subcircuit instance needs nodes and a model")
    elif kind in "RCL":
        if len(positional) < 3 and not (len(positional) == 2 and parameters):
            raise NetlistError(f"{where}: two nodes and a value expected")
    else:
        raise NetlistError(f"{where}: element '{name}' is not expected in an extraction")
    return name, positional, parameters


class Device:
    def __init__(self, name, nodes, model, parameters, where):
        self.name = name
        self.drain, self.gate, self.source, self.bulk = nodes
        self.model = model
        self.parameters = dict(parameters)
        for key in ("w", "l"):
            if key not in self.parameters:
                raise NetlistError(f"{where}: {name} has no {key}")
        self.width = spice_number(self.parameters["w"], where)
        self.length = spice_number(self.parameters["l"], where)
        self.count = spice_number(self.parameters.get("m", "1"), where)
        self.junctions = {key: spice_number(self.parameters[key], where)
                          for key in JUNCTIONS if key in self.parameters}
        self.order = [key for key, _ in parameters]
        others = {key: value for key, value in self.parameters.items()
                  if key not in JUNCTIONS + ("w", "l", "m")}
        self.key = (model.lower(), self.gate.lower(), self.bulk.lower(),
                    frozenset((self.drain.lower(), self.source.lower())),
                    tuple(sorted(others.items())), tuple(sorted(self.junctions)))

    def matches(self, other):
        return (self.key == other.key
                and math.isclose(self.width, other.width, rel_tol=SIZE_TOLERANCE)
                and math.isclose(self.length, other.length, rel_tol=SIZE_TOLERANCE))

    def aligned_junctions(self, first):
        # Swap a reversed device's drain and source junctions so that each stays on its own net
        if self.drain.lower() == first.drain.lower():
            return self.junctions
        swap = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
        return {swap[key]: value for key, value in self.junctions.items()}


class Group:
    def __init__(self, device):
        self.devices = [device]

    def line(self):
        first = self.devices[0]
        count = sum(device.count for device in self.devices)
        totals = {key: 0.0 for key in first.junctions}
        for device in self.devices:
            for key, value in device.aligned_junctions(first).items():
                totals[key] += value * device.count
        values = dict(first.parameters)
        for key, total in totals.items():
            values[key] = format(total / count, ".12g")
        values["m"] = format(count, ".12g")
        order = first.order + (["m"] if "m" not in first.order else [])
        parameters = " ".join(f"{key}={values[key]}" for key in order)
        return (f"{first.name} {first.drain} {first.gate} {first.source} {first.bulk} "
                f"{first.model} {parameters}")


def merge(lines, source="netlist"):
    """Return the netlist lines with parallel sg13_lv devices merged, and the counts."""
    entries = join_continuations(lines, source)
    if not any(text.strip() and not text.lstrip().startswith("*") for _, text in entries):
        raise NetlistError(f"{source}: empty netlist")

    # Parse and group the devices
    output = []
    groups = []
    candidates = {}
    elements = 0
    for number, text in entries:
        stripped = text.strip()
        if not stripped or stripped.startswith("*") or stripped.startswith("."):
            output.append(text)
            continue
        where = f"{source}:{number}"
        name, positional, parameters = check_element(stripped, where)
        elements += 1
        model = positional[-1]
        if name[0].upper() != "X" or model.lower() not in MERGED_MODELS:
            output.append(text)
            continue
        if len(positional) != 5:
            raise NetlistError(f"{where}: {name} needs drain, gate, source and bulk")
        device = Device(name, positional[:4], model, parameters, where)
        for group in candidates.get(device.key, []):
            if device.matches(group.devices[0]):
                group.devices.append(device)
                break
        else:
            group = Group(device)
            candidates.setdefault(device.key, []).append(group)
            groups.append(group)
            output.append(group)
    if elements == 0:
        raise NetlistError(f"{source}: no elements")

    # Write merged lines in place of each group's first device
    merged = [entry.line() if isinstance(entry, Group) else entry for entry in output]
    devices = sum(len(group.devices) for group in groups)
    return merged, devices, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge parallel sg13_lv devices of an extracted netlist")
    parser.add_argument("input", help="flat extracted netlist")
    parser.add_argument("output", help="merged netlist to write")
    arguments = parser.parse_args(argv)

    # Read and merge
    try:
        with open(arguments.input) as handle:
            lines = handle.readlines()
        merged, devices, groups = merge(lines, arguments.input)
    except (OSError, NetlistError) as error:
        print(f"merge_devices: {error}", file=sys.stderr)
        return 1

    # Write with a generated-file header
    header = [
        f"* Generated by layout/merge_devices.py from {arguments.input}; do not edit.",
        "* Exactly parallel sg13_lv devices are merged into one line with m; every other line is kept.",
    ]
    with open(arguments.output, "w") as handle:
        handle.write("\n".join(header + merged) + "\n")
    print(f"merge_devices: {devices} sg13_lv devices into {groups} lines, written to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
