# Receiver pin figures for the IBIS model
import os

import numpy as np

from benches import spice

# IBIS rows of both clamp tables, V: every corner's -VCC to VCC, finer over the diodes' knees
TABLE_VOLTAGES = tuple(float(v) for v in np.round(np.concatenate([
    np.arange(-2.7, -1.25, 0.1),
    np.arange(-1.2, 0.0, 0.05),
    np.arange(0.0, 2.75, 0.1),
]), 3))

# Single-pin sweeps start near the pads' bias and run both ways in 25 mV steps, so that
# every table row lands on a sweep point at every corner (VCC is a multiple of 25 mV).
# The power clamp starts 2 V above VCC, not at 2 x VCC. Beyond that the sweep stops under
# KLU at ff, once the MUTE switch's well has lifted vcm far past VCC. The default solver
# gets through to 2 x VCC, but the deck then takes about 15 times as long.
SWEEP_STEP = 0.025
SWEEP_LOW = -2.7
ABOVE_VCC = 2.0
START_BELOW_VCC = 0.375

# The termination is read from an odd-mode sweep this far either side of the bias.
ODD_SPAN = 0.2

# C_comp is taken at the Nyquist frequency of 16 Gb/s.
CAPACITANCE_FREQUENCY = 8e9

SWEEP_COLUMNS = ["v-sweep", "pin_a", "power_a", "level_v"]


def log(message):
    print(f"ibis: {message}", flush=True)


def pin_deck(corner):
    """RXP forced at its bias, in odd mode for ac and termination, alone for the clamps."""
    start = corner.vcc - START_BELOW_VCC
    sweep_vectors = """let pin_a = -i(vpin)
let power_a = @d.xterm.xdup.diodevdd_2kv[id]
let level_v = v(vcm)"""
    return f"""* Sawrex receiver pin, corner {corner.name}
.include {corner.header}
.include {corner.netlist}

* supplies
Vcc vcc 0 {corner.vcc}
Vdd vdd 0 {corner.vdd}
Iref 0 iref 100u
.option klu itl2=200

* controls, MUTE released and boost 0
Vmute mute 0 0
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0

* front end as in the slice
* ctle2 drives its wiring only. With the eight sampler masters on it as well, C_comp at
* tt moved by 1e-5 of its value and the deck took 20 times as long, because the masters'
* operating point needs gmin stepping.
Xbias iref vbh vgn vcm vcc 0 bias
Xterm rxp rxn vcm mute vcc vdd 0 rx_term
Xctle1 rxp rxn c1p c1n vbh vgn vcc vdd 0 ctle1
Xctle2 c1p c1n dp dn b0 b1 b2 vbh vgn vcc vdd 0 ctle2
XCTP dp 0 cparasitic c=20f                         ; 100 um trunk
XCTN dn 0 cparasitic c=20f
XCBP dp 0 cparasitic c=40f                         ; eight 25 um branches
XCBN dn 0 cparasitic c=40f

* RXP forced, RXN driven in opposition about 2 x centre until Rmirror opens
* An I-V table and an admittance are defined at a forced pin, so RXP has no source resistance.
Vpin rxp 0 dc {start} ac 1
Vcentre centre 0 dc {start}
Emirror mirror centre rxp 0 -1
Rmirror mirror rxn 1m

.control
set wr_singlescale
set wr_vecnames
save v(rxp) v(rxn) v(vcm) i(vpin) @d.xterm.xdup.diodevdd_2kv[id]

* Centre the odd mode on the bias
alter vcentre dc = {2 * start}
op
let centre_v = 2 * v(vcm)
alter vpin dc = v(vcm)
alter vcentre dc = centre_v
op
let centre_v = 2 * v(vcm)
alter vpin dc = v(vcm)
alter vcentre dc = centre_v
op
let vcm_v = v(vcm)
echo "vcm_v = $&vcm_v"
let odd_low = vcm_v - {ODD_SPAN}
let odd_high = vcm_v + {ODD_SPAN}
set odd_low = "$&odd_low"
set odd_high = "$&odd_high"
destroy all

* Measure the odd-mode admittance
ac lin 8 1e9 8e9
let yr = real(-i(vpin))
let yi = imag(-i(vpin))
wrdata pin_admittance.tsv yr yi
destroy all

* Measure the termination in odd mode
dc vpin $odd_low $odd_high {SWEEP_STEP / 5}
let pin_a = -i(vpin)
wrdata pin_odd.tsv pin_a
destroy all

* Sweep RXP alone, RXN left on its leg as on the AC-coupled board
alter rmirror = 1e12
alter vpin dc = {start}
op
destroy all
dc vpin {start} {SWEEP_LOW} -{SWEEP_STEP}
{sweep_vectors}
wrdata pin_down.tsv pin_a power_a level_v
destroy all
op
destroy all
dc vpin {start} {corner.vcc + ABOVE_VCC} {SWEEP_STEP}
{sweep_vectors}
wrdata pin_up.tsv pin_a power_a level_v
.endc
.end
"""


def termination(voltage, current):
    """Level where the current crosses zero, and the resistance, from a straight-line fit."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(voltage) < 3 or len(voltage) != len(current):
        raise spice.SimulationError("the termination fit needs at least three points")
    slope, offset = np.polyfit(voltage, current, 1)
    if not slope > 0:
        raise spice.SimulationError(f"the termination sweep has no positive slope ({slope:g} A/V)")
    return -offset / slope, 1.0 / slope


def capacitance(frequency, imaginary, at=CAPACITANCE_FREQUENCY):
    """Capacitance from the imaginary admittance at one frequency of the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    index = np.nonzero(np.isclose(frequency, at, rtol=1e-6))[0]
    if len(index) != 1:
        raise spice.SimulationError(f"the admittance sweep has no point at {at:g} Hz")
    return float(np.asarray(imaginary)[index[0]] / (2 * np.pi * at))


def joined_sweep(down, up):
    """One rising sweep from the two that start at the same point."""
    if down["v-sweep"][0] != up["v-sweep"][0]:
        raise spice.SimulationError("the two single-pin sweeps start at different voltages")
    return {name: np.concatenate([down[name][::-1], up[name][1:]]) for name in SWEEP_COLUMNS}


def at_rows(sweep, voltages, name):
    """A sweep column at the given pin voltages, which must lie on sweep points."""
    pins = sweep["v-sweep"]
    values = []
    for voltage in voltages:
        index = int(np.argmin(np.abs(pins - voltage)))
        if abs(pins[index] - voltage) > SWEEP_STEP / 100:
            raise spice.SimulationError(f"the sweep from {pins[0]:.3f} to {pins[-1]:.3f} V "
                                        f"has no point at {voltage:.3f} V")
        values.append(float(sweep[name][index]))
    return np.array(values)


def clamp_tables(sweep, vcc, level, resistance, voltages=TABLE_VOLTAGES):
    """[GND Clamp] and [POWER Clamp] rows (V, A) from a single-pin sweep.

    The power clamp is the ESD diode to VCC, against VCC less the pin voltage, from
    ABOVE_VCC over VCC down. The ground clamp holds the rest: the termination as a
    straight line through `level` with `resistance`, plus every other current of the
    sweep (the diode to VSS, ctle1's input, the MUTE switch), which is the pin current
    less the diode to VCC and less the leg's own current into the sweep's vcm.
    """
    voltages = np.asarray(voltages, dtype=float)
    pin = at_rows(sweep, voltages, "pin_a")
    power_own = at_rows(sweep, voltages, "power_a")
    vcm = at_rows(sweep, voltages, "level_v")
    rest = pin - power_own - (voltages - vcm) / resistance
    ground = (voltages - level) / resistance + rest
    relative = voltages[voltages >= -ABOVE_VCC - 1e-9]
    power = at_rows(sweep, vcc - relative, "power_a")
    return ([[float(v), float(i)] for v, i in zip(voltages, ground)],
            [[float(v), float(i)] for v, i in zip(relative, power)])


def pin_figures(corner):
    """C_comp, termination and clamp tables of one receiver pin at a benches.corner.Corner."""
    deck = os.path.join(corner.folder, "pin.sp")
    with open(deck, "w") as handle:
        handle.write(pin_deck(corner))
    log(f"running the pin deck at {corner.name}: odd-mode ac and termination, single-pin clamp sweeps")
    tables = ["pin_admittance.tsv", "pin_odd.tsv", "pin_down.tsv", "pin_up.tsv"]
    spice.run(deck, corner.folder, expect=tables)
    path = {name: os.path.join(corner.folder, name) for name in tables}

    # admittance and termination in odd mode
    admittance = spice.read_table(path["pin_admittance.tsv"], ["frequency", "yr", "yi"])
    odd = spice.read_table(path["pin_odd.tsv"], ["v-sweep", "pin_a"])
    level, resistance = termination(odd["v-sweep"], odd["pin_a"])
    c_comp = capacitance(admittance["frequency"], admittance["yi"])
    log(f"termination {resistance:.2f} ohm to {level:.4f} V, C_comp {c_comp * 1e15:.1f} fF "
        f"at {CAPACITANCE_FREQUENCY / 1e9:g} GHz")

    # clamp tables from the single-pin sweeps
    sweep = joined_sweep(spice.read_table(path["pin_down.tsv"], SWEEP_COLUMNS),
                         spice.read_table(path["pin_up.tsv"], SWEEP_COLUMNS))
    ground, power = clamp_tables(sweep, corner.vcc, level, resistance)
    return {
        "c_comp_f": c_comp,
        "vcm_v": level,
        "r_term_ohm": resistance,
        "gnd_clamp": ground,
        "power_clamp": power,
        "vcc_v": corner.vcc,
    }
