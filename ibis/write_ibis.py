#!/usr/bin/env python3
# IBIS file of the receiver pins
import argparse
import json
import os
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
IBIS_FILE = os.path.join(ROOT, "ibis", "sawrex.ibs")
LIMITS = os.path.join(ROOT, "signoff", "sawrex.limits.toml")

# IBIS columns: typ, min and max come from the typical, slow and fast corners, except C_comp,
# whose min and max hold the smaller and the larger of the slow and fast values.
COLUMNS = ("tt", "ss", "ff")

COMPONENT = "sawrex_rx"
MODEL = "sawrex_rx_pin"
PINS = (("RXP", "RXP", MODEL), ("RXN", "RXN", MODEL), ("VCC", "VCC", "POWER"), ("VSS", "VSS", "GND"))
# IBIS names a platform as OS_compiler_bits, so the x86-64 Linux build with g++ is Linux_gcc_64.
PLATFORM = "Linux_gcc_64"
LIBRARY = "libsawrex_rx.so"
AMI_FILE = "sawrex_rx.ami"

# Tolerances of the check against a fresh corner
CAPACITANCE_TOLERANCE = 0.005
CURRENT_TOLERANCE = 0.005
CURRENT_FLOOR = 1e-6
VOLTAGE_TOLERANCE = 1e-3

# The termination to vcm is written into [GND Clamp] as a straight line through the pads'
# bias level, added to the ESD diode to VSS and the other small pin currents. [Rgnd] and
# [Rpower] would split it between the rails, so a simulator would draw a steady current from
# VCC through both that the pin never draws, and their Thevenin level would follow VCC by a
# ratio, where the bias block holds vcm a fixed 0.37 V below VCC. [POWER Clamp] holds the
# ESD diode to VCC alone.
#
# The package is left at zero, because the channel model (channel/make_channel.py) already
# holds a package at each end.


class IbisError(ValueError):
    pass


def corner_conditions(path=LIMITS):
    """Supply and temperature of each corner, from the locked limits file."""
    with open(path, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    found = {corner["name"]: corner for corner in corners}
    missing = [name for name in COLUMNS if name not in found]
    if missing:
        raise IbisError(f"{path} defines no corner {', '.join(missing)}")
    return {name: (float(found[name]["vdd"]), float(found[name]["temp"])) for name in COLUMNS}


def pin_of(corner, name):
    """The pin dict of a corner dict, with every field the writer uses."""
    pin = corner.get("pin")
    if not isinstance(pin, dict):
        raise IbisError(f"corner {name} has no pin figures")
    for field in ("c_comp_f", "vcm_v", "r_term_ohm", "gnd_clamp", "power_clamp", "vcc_v"):
        if field not in pin:
            raise IbisError(f"the pin figures of corner {name} lack {field}")
    return pin


def pad_sensitivity(corner, name):
    """Sampler sensitivity referred to the pads through the front end's gain at boost 0, V."""
    try:
        sensitivity = float(corner["sampler"]["sensitivity_mv"]) * 1e-3
        gain = float(next(entry for entry in corner["ctle"] if entry["boost"] == 0)["gain"])
    except (KeyError, TypeError, StopIteration, ValueError):
        raise IbisError(f"corner {name} lacks the sampler sensitivity or the boost 0 front-end gain") from None
    if not sensitivity > 0 or not gain > 0:
        raise IbisError(f"corner {name}: sensitivity {sensitivity:g} V and gain {gain:g} must be positive")
    return sensitivity / gain


def table_rows(corners, key):
    """Voltages and the typ, min, max currents of one clamp table, which share their voltages."""
    tables = [np.asarray(pin_of(corners[name], name)[key], dtype=float) for name in COLUMNS]
    if any(table.ndim != 2 or table.shape[1] != 2 or len(table) < 2 for table in tables):
        raise IbisError(f"every corner's {key} must be rows of (V, A)")
    voltages = tables[0][:, 0]
    for name, table in zip(COLUMNS, tables):
        if len(table) != len(voltages) or np.any(np.abs(table[:, 0] - voltages) > 1e-9):
            raise IbisError(f"the {key} rows of corner {name} are at other voltages than tt")
        if not np.all(np.isfinite(table)):
            raise IbisError(f"the {key} of corner {name} holds a value that is no number")
    return voltages, np.column_stack([table[:, 1] for table in tables])


def capacitance_columns(corners):
    """C_comp typ, min and max: the typical corner, then the smaller and larger of the others."""
    typical, slow, fast = (pin_of(corners[name], name)["c_comp_f"] for name in COLUMNS)
    low, high = sorted((slow, fast))
    if not low <= typical <= high:
        raise IbisError(f"C_comp at tt ({typical * 1e15:.1f} fF) lies outside ss and ff "
                        f"({slow * 1e15:.1f} and {fast * 1e15:.1f} fF), so no min and max column holds a corner")
    return typical, low, high


def number(value, unit=""):
    return f"{value:.4e}{unit}"


def table_lines(keyword, voltages, currents):
    lines = [f"[{keyword}]", "| voltage       I(typ)          I(min)          I(max)"]
    lines += [f"{voltage:+.3f}V       " + "  ".join(f"{number(value, 'A'):>14}" for value in row)
              for voltage, row in zip(voltages, currents)]
    return lines + ["|"]


def write(corners, path=IBIS_FILE, conditions=None):
    """Write the IBIS file from the tt, ss and ff corner dicts (a dict by corner name)."""
    text = ibis_text(corners, conditions)
    with open(path, "w") as handle:
        handle.write(text)
    return text


def ibis_text(corners, conditions=None):
    conditions = conditions or corner_conditions()
    missing = [name for name in COLUMNS if name not in corners]
    if missing:
        raise IbisError(f"no corner {', '.join(missing)}")
    for name in COLUMNS:
        vcc = pin_of(corners[name], name)["vcc_v"]
        if abs(vcc - conditions[name][0]) > VOLTAGE_TOLERANCE:
            raise IbisError(f"corner {name} ran at VCC {vcc} V, not the {conditions[name][0]} V of the limits file")

    # thresholds from the sampler
    vdiff = max(pad_sensitivity(corners[name], name) for name in COLUMNS)
    vcm = pin_of(corners["tt"], "tt")["vcm_v"]
    c_typ, c_min, c_max = capacitance_columns(corners)
    smaller, larger = sorted(COLUMNS[1:], key=lambda name: pin_of(corners[name], name)["c_comp_f"])
    ground_voltages, ground = table_rows(corners, "gnd_clamp")
    power_voltages, power = table_rows(corners, "power_clamp")
    termination = [f"                {name}: {pin_of(corners[name], name)['r_term_ohm']:.2f} ohm to "
                   f"{pin_of(corners[name], name)['vcm_v']:.4f} V" for name in COLUMNS]

    lines = [
        "|",
        "| Generated by ibis/write_ibis.py from the pin runs of ibis/pin.py at tt, ss and ff",
        "| (IBIS typ, min, max). Do not edit by hand.",
        "|",
        "[IBIS Ver]      7.0",
        "[File Name]     sawrex.ibs",
        "[File Rev]      1",
        "[Source]        ngspice runs of the rx_term schematic on IHP SG13G2, loaded by",
        "                ctle1 and ctle2 and biased by the bias block",
        "[Notes]         Receiver pins RXP and RXN of the Sawrex 16 Gb/s NRZ receiver slice.",
        "                Each pin's 50 ohm termination to the on-die common-mode level is",
        "                held in [GND Clamp] as a straight line through that level.",
        "                The termination read in odd mode is:",
        *termination,
        "                The package values are zero because the channel model holds a",
        "                package at each end. C_comp is the odd-mode pin capacitance at",
        "                8 GHz with MUTE released. Its min and max columns hold the",
        f"                smaller ({smaller}) and the larger ({larger}) value, as IBIS defines them.",
        "                Vdiff is the sampler sensitivity referred to the pads through the",
        "                front end's low-frequency gain, at the worst corner. It leaves out",
        "                the sampler offset left after trim and the noise.",
        "|",
        f"[Component]     {COMPONENT}",
        "[Manufacturer]  Sawrex project",
        "[Package]",
        "| variable       typ       min       max",
        "R_pkg           0         NA        NA",
        "L_pkg           0nH       NA        NA",
        "C_pkg           0pF       NA        NA",
        "|",
        "[Pin]  signal_name  model_name",
    ]
    lines += [f"{pin:<6} {signal:<12} {model}" for pin, signal, model in PINS]
    lines += [
        "|",
        "[Diff Pin]  inv_pin  vdiff       tdelay_typ  tdelay_min  tdelay_max",
        f"RXP         RXN      {number(vdiff, 'V')}  0ns         NA          NA",
        "|",
        f"[Model]         {MODEL}",
        "Model_type      Input",
        f"Vinl = {number(vcm - vdiff / 2, 'V')}",
        f"Vinh = {number(vcm + vdiff / 2, 'V')}",
        "| variable       typ             min             max",
        f"C_comp          {number(c_typ, 'F')}     {number(c_min, 'F')}     {number(c_max, 'F')}",
        "|",
        "[Temperature Range]  " + "  ".join(f"{conditions[name][1]:g}" for name in COLUMNS),
        "[Voltage Range]      " + "  ".join(f"{conditions[name][0]:g}V" for name in COLUMNS),
        "|",
    ]
    lines += table_lines("GND Clamp", ground_voltages, ground)
    lines += table_lines("POWER Clamp", power_voltages, power)
    lines += [
        "| The library and the .ami file sit beside this file.",
        "[Algorithmic Model]",
        f"Executable {PLATFORM} {LIBRARY} {AMI_FILE}",
        "[End Algorithmic Model]",
        "|",
        "[End]",
        "",
    ]
    return "\n".join(lines)


# Reading the committed file back

def parse_number(word):
    """An IBIS number with its scale letter and unit, such as 1.2e-13F, 0.5mV or 0ns."""
    from pyibisami.ibis.parser import number as ibis_number

    if word.upper() == "NA":
        return None
    try:
        return float(ibis_number.parse_strict(word))
    except Exception:
        raise IbisError(f"{word!r} is no IBIS number") from None


def sections(text):
    """Lines of each keyword section, comments dropped, by keyword in lower case."""
    found = {}
    current = None
    for raw in text.splitlines():
        line = raw.split("|", 1)[0].rstrip()
        if not line.strip():
            continue
        if line.startswith("["):
            keyword, _, rest = line[1:].partition("]")
            current = keyword.strip().lower()
            if current in found:
                raise IbisError(f"the IBIS file holds [{keyword}] twice")
            found[current] = [rest.strip()] if rest.strip() else []
        elif current is None:
            raise IbisError(f"text before the first keyword: {line.strip()}")
        else:
            found[current].append(line.strip())
    return found


def read_table(lines, keyword):
    rows = []
    for line in lines:
        words = line.split()
        if len(words) != 4:
            raise IbisError(f"[{keyword}] row {line!r} holds {len(words)} columns, not 4")
        values = [parse_number(word) for word in words]
        if any(value is None for value in values):
            raise IbisError(f"[{keyword}] row {line!r} holds NA")
        rows.append(values)
    if len(rows) < 2:
        raise IbisError(f"[{keyword}] holds fewer than two rows")
    return np.array(rows)


def read(path=IBIS_FILE):
    """The figures of the committed file that the check compares."""
    if not os.path.isfile(path):
        raise IbisError(f"no IBIS file {path}")
    with open(path) as handle:
        text = handle.read()
    found = sections(text)
    for keyword in ("model", "gnd clamp", "power clamp", "voltage range", "diff pin", "algorithmic model"):
        if keyword not in found:
            raise IbisError(f"{path} has no [{keyword}] section")
    model = {}
    for line in found["model"][1:]:
        words = line.replace("=", " ").split()
        model[words[0].lower()] = words[1:]
    if "c_comp" not in model or len(model["c_comp"]) != 3:
        raise IbisError(f"{path} has no C_comp line with typ, min and max")
    diff = found["diff pin"]
    if len(diff) != 2 or len(diff[1].split()) < 3:
        raise IbisError(f"{path} has no [Diff Pin] row")
    ranges = found["voltage range"][0].split() if found["voltage range"] else []
    if len(ranges) != 3:
        raise IbisError(f"{path}: [Voltage Range] needs typ, min and max")
    return {
        "c_comp": [parse_number(word) for word in model["c_comp"]],
        "vdiff": parse_number(diff[1].split()[2]),
        "voltage_range": [parse_number(word) for word in ranges],
        "gnd_clamp": read_table(found["gnd clamp"], "GND Clamp"),
        "power_clamp": read_table(found["power clamp"], "POWER Clamp"),
        "executables": found["algorithmic model"],
        "text": text,
    }


def compare_table(committed, fresh, column, keyword):
    """Problems of one corner's column of a clamp table against fresh (V, A) rows."""
    fresh = np.asarray(fresh, dtype=float)
    if fresh.ndim != 2 or fresh.shape[1] != 2:
        return [f"the fresh {keyword} is no list of (V, A) rows"]
    if len(fresh) != len(committed) or np.any(np.abs(fresh[:, 0] - committed[:, 0]) > 1e-6):
        return [f"[{keyword}] holds other voltages than the fresh run"]
    limit = CURRENT_TOLERANCE * np.abs(fresh[:, 1]) + CURRENT_FLOOR
    off = np.nonzero(np.abs(committed[:, column] - fresh[:, 1]) > limit)[0]
    return [f"[{keyword}] at {committed[index, 0]:+.3f} V: {committed[index, column]:.4e} A in the file, "
            f"{fresh[index, 1]:.4e} A now" for index in off[:5]]


def check(corner, name, path=IBIS_FILE):
    """Raise IbisError unless the file's column of corner `name` matches the fresh corner dict."""
    if name not in COLUMNS:
        raise IbisError(f"corner {name} has no column in the IBIS file")
    column = 1 + COLUMNS.index(name)
    committed = read(path)
    pin = pin_of(corner, name)
    problems = []

    # C_comp: typical in typ, the others in min or max by their side of typical
    c_typ, c_min, c_max = committed["c_comp"]
    if None in (c_typ, c_min, c_max):
        problems.append("C_comp holds NA")
    else:
        fresh = pin["c_comp_f"]
        expected = c_typ if name == "tt" else (c_min if fresh <= c_typ else c_max)
        if abs(fresh - expected) > CAPACITANCE_TOLERANCE * abs(fresh):
            problems.append(f"C_comp is {expected:.4e} F in the file for {name}, {fresh:.4e} F now")

    # supply and clamp tables
    vcc = committed["voltage_range"][column - 1]
    if vcc is None or abs(vcc - pin["vcc_v"]) > VOLTAGE_TOLERANCE:
        problems.append(f"[Voltage Range] gives {vcc} V for {name}, the run {pin['vcc_v']} V")
    problems += compare_table(committed["gnd_clamp"], pin["gnd_clamp"], column, "GND Clamp")
    problems += compare_table(committed["power_clamp"], pin["power_clamp"], column, "POWER Clamp")

    # threshold, which the worst corner sets
    need = pad_sensitivity(corner, name)
    if committed["vdiff"] is None or committed["vdiff"] < need * (1 - CAPACITANCE_TOLERANCE):
        problems.append(f"[Diff Pin] vdiff {committed['vdiff']} V is below {name}'s {need:.4e} V")

    # the AMI files
    wanted = f"Executable {PLATFORM} {LIBRARY} {AMI_FILE}"
    if committed["executables"] != [wanted]:
        problems.append(f"[Algorithmic Model] does not hold exactly '{wanted}'")
    if problems:
        raise IbisError(f"{path} is stale for {name}: " + "; ".join(problems))


def parse_with_pyibisami(path=IBIS_FILE):
    """pyibis-ami's verdict on the file and its contents."""
    from pyibisami.ibis.parser import parse_ibis_file

    with open(path) as handle:
        status, contents = parse_ibis_file(handle.read())
    return status, contents


def pyibisami_accepts(path=IBIS_FILE):
    """True when pyibis-ami parses the file with no warning, and its message."""
    status, contents = parse_with_pyibisami(path)
    warnings = contents.get("warnings", [])
    return status == "Success!" and not warnings, f"{status} {len(warnings)} warnings {' '.join(warnings)}".strip()


def load_corners(paths):
    corners = {}
    for path in paths:
        try:
            with open(path) as handle:
                corner = json.load(handle)
        except (OSError, json.JSONDecodeError) as error:
            raise IbisError(f"cannot read the corner file {path}: {error}") from None
        name = corner.get("corner")
        if name not in COLUMNS:
            raise IbisError(f"{path} is for corner {name!r}, not one of {', '.join(COLUMNS)}")
        if name in corners:
            raise IbisError(f"two corner files for {name}")
        corners[name] = corner
    return corners


def main():
    parser = argparse.ArgumentParser(description="Write or check ibis/sawrex.ibs from corner files")
    parser.add_argument("corner_files", nargs="+", help="models.json of tt, ss and ff, or one corner with --check")
    parser.add_argument("--check", action="store_true", help="check the committed file against the corner files")
    parser.add_argument("--output", default=IBIS_FILE)
    arguments = parser.parse_args()
    try:
        corners = load_corners(arguments.corner_files)
        if arguments.check:
            for name, corner in corners.items():
                check(corner, name, arguments.output)
                print(f"write_ibis: the {name} column of {arguments.output} matches", flush=True)
            return
        write(corners, arguments.output)
        print(f"write_ibis: wrote {arguments.output}", flush=True)
        accepted, message = pyibisami_accepts(arguments.output)
        print(f"write_ibis: pyibis-ami: {message}", flush=True)
        if not accepted:
            sys.exit(1)
    except IbisError as error:
        print(f"write_ibis: {error}", file=sys.stderr, flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
