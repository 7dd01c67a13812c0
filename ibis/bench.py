#!/usr/bin/env python3
# IBIS pin bench
import argparse
import json
import os
import resource
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from benches import spice  # noqa: E402
from benches.corner import Corner, add_corner_arguments  # noqa: E402
from ibis.pin import pin_figures  # noqa: E402

# Until the sampler-to-logic latency is measured on the transistors, the AMI model takes the
# plan's two CLK250 cycles.
LATENCY_CYCLES = 2

# Pin voltages at which the clamp currents are printed
PRINTED_VOLTAGES = (-1.0, -0.5, 0.0, 1.0, 2.0)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def label(voltage):
    sign = "m" if voltage < 0 else ""
    return f"{sign}{abs(voltage):.1f}".replace(".", "p")


def current_at(table, voltage):
    for row_voltage, current in table:
        if abs(row_voltage - voltage) < 1e-9:
            return current
    raise SystemExit(f"ibis: the clamp table has no row at {voltage} V")


def block_figures(corner):
    """Front-end fits at every boost and the sampler figures, from the model's block runs."""
    from model import link

    sampler, front_end = spice.side_by_side(*link.block_runs(corner))
    fits = []
    for boost, (response, pads) in enumerate(zip(front_end.sampler, front_end.pads)):
        fit = link.fit_front_end(front_end.frequency, response / pads)
        fits.append({"boost": boost, **fit})
        print(f"ibis: boost {boost}: gain {fit['gain']:.4f}, zero {fit['zero_hz'] / 1e9:.3f} GHz, "
              f"pole {fit['pole_hz'] / 1e9:.2f} GHz", flush=True)
    return fits, {name: sampler[name] for name in ("instant_ps", "aperture_ps", "sensitivity_mv")}


def main():
    parser = argparse.ArgumentParser(description="Receiver pin figures for the IBIS model")
    add_corner_arguments(parser)
    parser.add_argument("--blocks", action="store_true",
                        help="also run the front-end ac and the sampler bench, for a whole corner file; "
                             "the bench's cell list must then hold every leaf block")
    arguments = parser.parse_args()
    corner = Corner(arguments)
    blocks = arguments.blocks or os.environ.get("IBIS_BLOCKS") == "1"

    try:
        pin = pin_figures(corner)
        if blocks:
            print(f"ibis: front-end ac and sampler bench at {corner.name} for the corner file", flush=True)
            fits, sampler = block_figures(corner)
    except spice.SimulationError as error:
        print(f"ibis: {error}", file=sys.stderr, flush=True)
        sys.exit(1)

    # keep the corner's figures beside the run
    figures = {"corner": corner.name, "pin": pin}
    if blocks:
        figures.update({"ctle": fits, "sampler": sampler, "latency_cycles": LATENCY_CYCLES})
        print(f"ibis: latency {LATENCY_CYCLES} CLK250 cycles, the plan's figure until a transistor run "
              f"measures it", flush=True)
    with open(os.path.join(corner.folder, "corner.json"), "w") as handle:
        json.dump(figures, handle, indent=1)

    figure("c_comp_ff", pin["c_comp_f"] * 1e15)
    figure("vcm_v", pin["vcm_v"])
    figure("r_term_ohm", pin["r_term_ohm"])
    for voltage in PRINTED_VOLTAGES:
        figure(f"gnd_clamp_ma_{label(voltage)}", current_at(pin["gnd_clamp"], voltage) * 1e3)
    for voltage in (-1.0, -0.5):
        figure(f"power_clamp_ma_{label(voltage)}", current_at(pin["power_clamp"], voltage) * 1e3)
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    figure("cpu_s", sum(item.ru_utime + item.ru_stime for item in usage))


if __name__ == "__main__":
    main()
