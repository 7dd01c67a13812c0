# Block runs that give the model its parameters at a corner
import os
import re

from benches import spice, stress
from benches.corner import ROOT, bias_levels, includes, nodesets

CLOCK_SWING = 0.3


def log(message):
    print(f"model: {message}", flush=True)


def ctle_deck(corner, table_prefix, levels):
    """ac of the front end from a 100 ohm port at the pads to the sampler inputs, every boost."""
    steps = []
    for code in range(8):
        for bit in range(3):
            steps.append(f"  alter vb{bit} dc = {corner.vdd if (code >> bit) & 1 else 0}")
        steps.append("  ac dec 30 1e7 1e11")
        steps.append("  let hr = real(v(dp) - v(dn))")
        steps.append("  let hi = imag(v(dp) - v(dn))")
        steps.append("  let padr = real(v(rxp) - v(rxn))")
        steps.append("  let padi = imag(v(rxp) - v(rxn))")
        steps.append(f"  wrdata {table_prefix}{code}.tsv hr hi padr padi")
        steps.append("  destroy all")
    body = f"""* Sawrex front-end response, corner {corner.name}
{includes(corner)}

* supplies
Vcc vcc 0 {corner.vcc}
Vdd vdd 0 {corner.vdd}
Iref 0 iref 100u

* operating point, helped as in the lane
.option rshunt=1e9 klu
{nodesets(levels, '')}

* 100 ohm port, AC coupled as on the board; the incident wave is 1 V differential
Vsp sp 0 dc 0 ac 1
Vsn sn 0 dc 0 ac -1
Rsp sp cp 50
Rsn sn cn 50
Ccp cp rxp 100n
Ccn cn rxn 100n

* controls
Vmute mute 0 0
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vtrim trim 0 0

* sampler clocks held still through 50 ohm
Vckh ckh 0 {corner.vcc}
Vckl ckl 0 {corner.vcc - CLOCK_SWING}
{chr(10).join(f'Rc{k}p ckh ck{k}p 50' + chr(10) + f'Rc{k}n ckl ck{k}n 50' for k in range(4))}

* front end into the sampler bank
Xbias iref vbh vgn vcm vcc 0 bias
Xterm rxp rxn vcm mute vcc vdd 0 rx_term
Xctle1 rxp rxn c1p c1n vbh vgn vcc vdd 0 ctle1
Xctle2 c1p c1n dp dn b0 b1 b2 vbh vgn vcc vdd 0 ctle2
Xbank dp dn ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n {' '.join(['trim'] * 20)}
+ d0p d0n d1p d1n d2p d2n d3p d3n e0p e0n e1p e1n e2p e2n e3p e3n vbh vgn vcc vdd 0 sampler_bank

"""
    # peaks at the operating point, which is all an ac run stresses
    probes = stress.control_lines(body, netlist=corner.netlist)
    return body + f""".control
set wr_singlescale
set wr_vecnames
let vce_peak_v = 0
let lv_peak_v = 0
op
{chr(10).join(probes)}
echo "vce_peak_v = $&vce_peak_v"
echo "lv_peak_v = $&lv_peak_v"
destroy all
{chr(10).join(steps)}
.endc
.end
"""


class FrontEnd:
    """Front-end ac at one corner: per volt of incident wave at a 100 ohm port, every boost."""

    def __init__(self, frequency, sampler, pads, stress_figures):
        self.frequency = frequency
        self.sampler = sampler
        self.pads = pads
        self.stress = stress_figures


def front_end_ac(corner):
    """Complex responses at the sampler inputs and at the pads for each boost code."""
    deck = os.path.join(corner.folder, "front_end.sp")
    with open(deck, "w") as handle:
        handle.write(ctle_deck(corner, "front_end_b", bias_levels(corner)))
    log(f"running the front-end ac at {corner.name}, boost codes 0 to 7")
    tables = [f"front_end_b{code}.tsv" for code in range(8)]
    output = spice.run(deck, corner.folder, expect=tables)
    sampler = []
    pads = []
    frequency = None
    for name in tables:
        table = spice.read_table(os.path.join(corner.folder, name),
                                 ["frequency", "hr", "hi", "padr", "padi"])
        if frequency is None:
            frequency = table["frequency"]
        elif len(table["frequency"]) != len(frequency) or (table["frequency"] != frequency).any():
            raise spice.SimulationError(f"{name} holds other frequencies than boost 0")
        sampler.append(table["hr"] + 1j * table["hi"])
        pads.append(table["padr"] + 1j * table["padi"])
    return FrontEnd(frequency, sampler, pads, stress_peaks(output, deck))


def stress_peaks(output, deck):
    """Peak collector-emitter and lv terminal voltages that a deck printed."""
    figures = spice.figures(output)
    missing = [name for name in ("vce_peak_v", "lv_peak_v") if name not in figures]
    if missing:
        raise spice.SimulationError(f"{deck} printed no {', '.join(missing)}")
    return {name: figures[name] for name in ("vce_peak_v", "lv_peak_v")}


# The sampler bench is cut where its trim search begins, because the model needs no trim
# figures and the search is most of the bench's run time.
SAMPLER_CUT = "* Find the trim thresholds\n"
SAMPLER_FIGURES = ("instant_ps", "sensitivity_mv", "aperture_ps")


def sampler_model_deck(corner, text):
    """The sampler bench up to its aperture, with stress probes after every transient."""
    title, body = text.split("\n", 1)
    if body.count(SAMPLER_CUT) != 1:
        raise spice.SimulationError("benches/sampler.sp lost the line where its trim search begins")
    kept = body.split(SAMPLER_CUT)[0]
    if kept.count(".control\n") != 1:
        raise spice.SimulationError("benches/sampler.sp no longer opens one .control block before its trim search")

    # Drop the bench's own probe file: the probes below follow every transient.
    kept = "\n".join(line for line in kept.split("\n")
                     if not re.match(r"\s*\.include\s+\S*stress/", line, re.IGNORECASE))
    kept = kept.replace("../analog/", f"{ROOT}/analog/")
    circuit = kept.split(".control\n")[0]
    probes = stress.control_lines(circuit, netlist=corner.netlist)
    lines = []
    for line in kept.split("\n"):
        lines.append(line)
        if line.strip() == ".control":
            lines += ["let vce_peak_v = 0", "let lv_peak_v = 0"]
        elif re.match(r"\s*tran\s", line):
            indent = line[: len(line) - len(line.lstrip())]
            lines += [indent + probe for probe in probes]
    closing = ["if bad = 0"] + [f'  echo "{name} = $&{name}"' for name in SAMPLER_FIGURES] + [
        "else",
        '  echo "error: a sampler search failed, so no figures are printed"',
        "end",
        'echo "vce_peak_v = $&vce_peak_v"',
        'echo "lv_peak_v = $&lv_peak_v"',
        ".endc",
        ".end",
        "",
    ]
    return (f"* Sampler block bench to its aperture at {corner.name}\n{includes(corner)}\n"
            + "\n".join(lines) + "\n" + "\n".join(closing))


def sampler_figures(corner):
    """Clock-to-instant delay, sensitivity and aperture from the sampler block bench."""
    with open(os.path.join(ROOT, "benches", "sampler.sp")) as handle:
        text = handle.read()
    deck = os.path.join(corner.folder, "sampler_model.sp")
    with open(deck, "w") as handle:
        handle.write(sampler_model_deck(corner, text))
    log(f"running the sampler block bench at {corner.name} as far as its aperture")
    output = spice.run(deck, corner.folder)
    figures = spice.figures(output)
    missing = [name for name in SAMPLER_FIGURES if name not in figures]
    if missing:
        raise spice.SimulationError(f"the sampler bench printed no {', '.join(missing)}; see {deck}")
    result = {name: figures[name] for name in SAMPLER_FIGURES}
    result.update(stress_peaks(output, deck))
    result["cpu_s"] = spice.cpu_seconds(output)
    return result
