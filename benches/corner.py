# Corner of a bench run and the lines every deck shares
import os

from benches import spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARENTS = ["sampler_bank", "phase_decision", "rx_cml"]


def add_corner_arguments(parser, corner="tt", vcc="2.5", vdd="1.2"):
    """Command-line stand-ins for what signoff passes in its environment."""
    parser.add_argument("--corner", default=corner)
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--folder")
    parser.add_argument("--vcc", default=vcc)
    parser.add_argument("--vdd", default=vdd)


class Corner:
    """What signoff says about the corner, or the same read from the command line."""

    def __init__(self, arguments):
        self.name = os.environ.get("SIGNOFF_CORNER", arguments.corner)
        self.header = os.environ.get("SIGNOFF_HEADER", arguments.header)
        self.netlist = os.environ.get("SIGNOFF_NETLIST", arguments.netlist)
        self.folder = os.environ.get("SIGNOFF_DIR", arguments.folder)
        self.vcc = float(os.environ.get("SIGNOFF_VDD", arguments.vcc))
        self.vdd = float(os.environ.get("SIGNOFF_VDD_LV", arguments.vdd))
        for name in ("header", "netlist", "folder"):
            if not getattr(self, name):
                raise SystemExit(f"no {name}; run under signoff or give --{name}")
        os.makedirs(self.folder, exist_ok=True)


def includes(corner, loads=()):
    """Model and block includes of every deck, with schematic loads that are no cell of the run."""
    lines = [f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT}/analog/{name}.sp" for name in list(PARENTS) + list(loads)]
    return "\n".join(lines)


def pwl(times, values):
    points = " ".join(f"{t:.4e} {v:.5g}" for t, v in zip(times, values))
    return f"PWL({points})"


def bias_levels(corner, loads=()):
    """Bias lines and pad level from the bias block alone, as nodesets for the lane."""
    deck = os.path.join(corner.folder, "bias_levels.sp")
    with open(deck, "w") as handle:
        handle.write(f"""* Sawrex bias levels, corner {corner.name}
{includes(corner, loads)}
Vcc vcc 0 {corner.vcc}
Iref 0 iref 100u
Xbias iref vbh vgn vcm vcc 0 bias
.control
op
let vbh_level = v(vbh)
let vgn_level = v(vgn)
let vcm_level = v(vcm)
echo "vbh = $&vbh_level"
echo "vgn = $&vgn_level"
echo "vcm = $&vcm_level"
.endc
.end
""")
    found = spice.figures(spice.run(deck, corner.folder))
    missing = [name for name in ("vbh", "vgn", "vcm") if name not in found]
    if missing:
        raise spice.SimulationError(f"the bias run printed no {', '.join(missing)}")
    return {name: found[name] for name in ("vbh", "vgn", "vcm")}


def nodesets(levels, prefix):
    """Nodeset line for the bias lines of a block instance and the pads."""
    pairs = [(f"{prefix}{name}", value) for name, value in levels.items()]
    pairs += [("rxp", levels["vcm"]), ("rxn", levels["vcm"])]
    return ".nodeset " + " ".join(f"v({node})={value:.4f}" for node, value in pairs)
