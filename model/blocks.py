# Block runs that give the model its parameters at a corner
import os

from benches import spice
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
        steps.append(f"  wrdata {table_prefix}{code}.tsv hr hi")
        steps.append("  destroy all")
    return f"""* Sawrex front-end response, corner {corner.name}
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

.control
set wr_singlescale
set wr_vecnames
{chr(10).join(steps)}
.endc
.end
"""


def front_end_responses(corner):
    """Complex response of pads to sampler inputs for each boost code."""
    deck = os.path.join(corner.folder, "front_end.sp")
    with open(deck, "w") as handle:
        handle.write(ctle_deck(corner, "front_end_b", bias_levels(corner)))
    log(f"running the front-end ac at {corner.name}, boost codes 0 to 7")
    tables = [f"front_end_b{code}.tsv" for code in range(8)]
    spice.run(deck, corner.folder, expect=tables)
    responses = []
    for name in tables:
        table = spice.read_table(os.path.join(corner.folder, name), ["frequency", "hr", "hi"])
        responses.append((table["frequency"], table["hr"] + 1j * table["hi"]))
    return responses


def sampler_instant(corner):
    """Clock-to-instant delay of one sampler, from the sampler block bench at this corner."""
    source = os.path.join(ROOT, "benches", "sampler.sp")
    with open(source) as handle:
        body = handle.read().split("\n", 1)[1]
    # run the bench only as far as the instant
    if body.count(".param instant_only = 0\n") != 1:
        raise spice.SimulationError("benches/sampler.sp lost its instant_only switch")
    body = body.replace(".param instant_only = 0\n", ".param instant_only = 1\n")
    deck = os.path.join(corner.folder, "sampler_block.sp")
    with open(deck, "w") as handle:
        handle.write(f"* Sampler block bench at {corner.name}\n{includes(corner)}\n")
        handle.write(body.replace("../analog/", f"{ROOT}/analog/"))
    log(f"running the sampler block bench at {corner.name}")
    output = spice.run(deck, corner.folder)
    figures = spice.figures(output)
    if "instant_ps" not in figures:
        raise spice.SimulationError("the sampler bench printed no instant_ps")
    return figures["instant_ps"] * 1e-12, figures
