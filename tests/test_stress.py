# Device stress probe tests
import os
import shutil
import subprocess

import pytest

from benches import stress

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice")

CELL = """
.subckt pair a b c vcc vss
XQ1 c b a vss npn13G2 Nx=1   ; comment with a = sign
XM1 c a
+ vss vss sg13_lv_nmos w=1u l=0.13u
XR1 vcc c vss rppd w=0.5u l=1u
.ends pair
"""


def flattened(deck):
    return {path: nets for path, _, nets in stress.devices(CELL + deck)}


# flattening

def test_nested_instance_nets_are_mapped():
    deck = ".subckt outer x y vcc vss\nXin x y inner_net vcc vss pair\n.ends outer\nXtop p q vcc 0 outer\n"
    found = flattened(deck)
    assert found["xtop.xin.xq1"] == ["xtop.inner_net", "q", "p", "0"]
    assert found["xtop.xin.xm1"] == ["xtop.inner_net", "p", "0", "0"]


def test_instances_inside_control_blocks_are_ignored():
    deck = "Xa p q r vcc 0 pair\n.control\nxb p q r vcc 0 pair\n.endc\n"
    assert set(flattened(deck)) == {"xa.xq1", "xa.xm1"}


def test_each_pair_is_probed_once():
    deck = "Xa p q r vcc 0 pair\nXb p q r vcc 0 pair\n"
    collector_emitter, terminals = stress.pairs(stress.devices(CELL + deck))
    assert list(collector_emitter) == [("r", "p")]
    # d-g, d-s, g-s and g-b of the lv device; s and b are both ground
    assert set(terminals) == {("p", "r"), ("0", "r"), ("0", "p")}


def test_lane_parent_flattens():
    deck = ("Xdut rxp rxn ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n iref mute b0 b1 b2 "
            + " ".join(f"t{s}{b}" for s in range(4) for b in range(5))
            + " o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 ckc vcc vdd 0 rx_cml\n")
    found = stress.devices(deck)
    hbts = [path for path, model, _ in found if model == "npn13g2"]
    assert "xdut.xbank.xfront.xm0.xq1" in hbts
    assert "xdut.xbank.xfront.xb7.xq1" in hbts
    assert len(hbts) > 400


# the run's netlist, with an extracted cell

# A flat front as an extraction writes it: renumbered devices, inner nets named x1_n for
# x1/n, wire capacitors and dollar comments.
EXTRACTED_FRONT = """* samp_bank_front, extracted
.subckt samp_bank_front inp inn ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n
+ t00 t01 t02 t03 t04 t10 t11 t12 t13 t14 t20 t21 t22 t23 t24 t30 t31 t32 t33 t34
+ m0p m0n m1p m1n m2p m2n m3p m3n m4p m4n m5p m5n m6p m6n m7p m7n
+ c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n c6p c6n c7p c7n vbh vgn vcc vdd vss
XQ1 m0n inp xm0_ea vss npn13g2 nx=1 $ input device
XQ2 m0p inn xm0_ea vss npn13g2 $ **FLOATING
XM1 xm0_tail vgn vss vss sg13_lv_nmos w=4u l=0.5u m=12
Cw0 inp xm0_ea 1.2e-16
Cw1 m0n vss 3.4e-16 $ **FLOATING
.ends samp_bank_front
"""

BANK = ("Xbank sp sn ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n "
        + " ".join(f"t{s}{b}" for s in range(4) for b in range(5))
        + " d0p d0n d1p d1n d2p d2n d3p d3n e0p e0n e1p e1n e2p e2n e3p e3n vbh vgn vcc vdd 0 sampler_bank\n")


def test_extracted_cell_in_the_run_netlist_replaces_the_schematic(tmp_path):
    print("the run's netlist holds an extracted front, which must replace analog/'s")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED_FRONT)
    found = {path: (model, nets) for path, model, nets in stress.devices(BANK, str(netlist))}
    front = sorted(path for path in found if path.startswith("xbank.xfront."))
    assert front == ["xbank.xfront.xm1", "xbank.xfront.xq1", "xbank.xfront.xq2"]
    assert found["xbank.xfront.xq1"] == ("npn13g2", ["xbank.m0n", "sp", "xbank.xfront.xm0_ea", "0"])
    assert found["xbank.xfront.xq2"] == ("npn13g2", ["xbank.m0p", "sn", "xbank.xfront.xm0_ea", "0"])
    assert found["xbank.xfront.xm1"][1] == ["xbank.xfront.xm0_tail", "vgn", "0", "0"]

    # the slaves still come from analog/
    assert "xbank.xs0.xq1" in found
    lines = "\n".join(stress.control_lines(BANK, netlist=str(netlist)))
    assert "vecmax(v(xbank.m0n) - v(xbank.xfront.xm0_ea))" in lines
    assert "xbank.xfront.xm0." not in lines


def test_without_the_run_netlist_the_schematic_front_is_probed():
    found = {path for path, _, _ in stress.devices(BANK)}
    assert "xbank.xfront.xm0.xq1" in found and "xbank.xfront.xb0.xq1" in found
    assert not any(path.startswith("xbank.xfront.xq") for path in found)


def test_dollar_comments_are_dropped_and_dollar_names_kept():
    lines = stress.logical_lines("XQ1 c b e vss npn13g2 $ **FLOATING\nXQ2 c$1 b e vss npn13g2\n")
    assert lines == ["xq1 c b e vss npn13g2", "xq2 c$1 b e vss npn13g2"]


def test_missing_run_netlist_fails(tmp_path):
    with pytest.raises(stress.StressError, match="cannot read the run's netlist"):
        stress.devices(BANK, str(tmp_path / "none.spice"))


def test_run_netlist_with_loose_instances_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED_FRONT + "XQ9 a b c 0 npn13g2\n")
    with pytest.raises(stress.StressError, match="outside any subcircuit"):
        stress.devices(BANK, str(netlist))


@pytest.mark.parametrize("text, message", [
    (EXTRACTED_FRONT.replace(".ends samp_bank_front\n", ""), "samp_bank_front has no .ends"),
    (EXTRACTED_FRONT.replace("XM1 xm0_tail", "M1 xm0_tail"), "samp_bank_front in the run's netlist holds no lv"),
    (EXTRACTED_FRONT.replace("XQ1 ", "Q1 ").replace("XQ2 ", "Q2 "), "holds no hbt device"),
    (".ends samp_bank_front\n" + EXTRACTED_FRONT, "no .subckt"),
    (EXTRACTED_FRONT.replace("XQ1 m0n inp xm0_ea vss npn13g2", "XQ1 npn13g2"), "no nodes"),
])
def test_garbled_run_netlist_fails(tmp_path, text, message):
    print(f"a garbled netlist must fail with: {message}")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(stress.StressError, match=message):
        stress.devices(BANK, str(netlist))


# bad input

def test_wrong_node_count_fails():
    with pytest.raises(stress.StressError, match="gives 3 nodes"):
        stress.devices(CELL + "Xa p q r pair\n")


def test_instance_without_nodes_fails():
    with pytest.raises(stress.StressError, match="no nodes"):
        stress.devices("Xa pair\n")


def test_deck_without_devices_fails():
    with pytest.raises(stress.StressError, match="no HBT"):
        stress.control_lines("R1 a 0 1k\n")


def test_unmatched_ends_fails():
    with pytest.raises(stress.StressError, match="no .subckt"):
        stress.devices(".ends pair\n")


# peaks in ngspice

def run_peaks(tmp_path, sources):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    devices = (
        "XQ1 c1 b1 e1 0 npn13G2 Nx=1\n"
        "XQ2 c2 b2 e2 0 npn13G2 Nx=1\n"
        "XM1 d1 g1 s1 0 sg13_lv_nmos w=1u l=0.13u\n"
        "XM2 d2 g2 s2 0 sg13_lv_nmos w=1u l=0.13u\n"
    )
    control = "\n".join(stress.control_lines(devices))
    deck = f"""* stress probe test
.lib {KIT}/models/cornerMOSlv.lib mos_tt
.lib {KIT}/models/cornerHBT.lib hbt_typ
{devices}
{sources}
.control
let vce_peak_v = 0
let lv_peak_v = 0
tran 1p 1n
.endc
.control
{control}
echo "vce_peak_v = $&vce_peak_v"
echo "lv_peak_v = $&lv_peak_v"
.endc
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    shutil.copy(os.path.join(KIT, ".spiceinit"), tmp_path / ".spiceinit")
    environment = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                            text=True, env=environment)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        for name in ("vce_peak_v", "lv_peak_v"):
            if line.startswith(f"{name} = "):
                figures[name] = float(line.split("=")[1])
    return figures, result.stdout


def sources(first_vce, second_vce, first_lv, second_lv):
    return "\n".join([
        f"Vc1 c1 0 PWL(0 0.5 0.4n {first_vce + 0.2} 0.6n 0.5)",
        "Ve1 e1 0 0.2",
        "Vb1 b1 0 0",
        f"Vc2 c2 0 PWL(0 0.5 0.4n {second_vce} 0.6n 0.5)",
        "Ve2 e2 0 0",
        "Vb2 b2 0 0",
        f"Vd1 d1 0 PWL(0 0 0.5n {first_lv} 0.7n 0)",
        "Vg1 g1 0 0",
        "Vs1 s1 0 0",
        f"Vg2 g2 0 PWL(0 0 0.3n {-second_lv} 0.5n 0)",
        "Vd2 d2 0 0",
        "Vs2 s2 0 0",
    ])


@pytest.mark.parametrize("first, second", [(1.7, 1.3), (1.3, 1.7)])
def test_peaks_take_the_worst_device_in_either_order(tmp_path, first, second):
    figures, log = run_peaks(tmp_path, sources(first, second, first - 0.5, second - 0.5))
    assert figures["vce_peak_v"] == pytest.approx(1.7, abs=1e-3)
    assert figures["lv_peak_v"] == pytest.approx(1.2, abs=1e-3)
    assert "stress_vce[" in log and "peaks at 1.7" in log


def test_peak_below_the_limits_names_no_device(tmp_path):
    figures, log = run_peaks(tmp_path, sources(0.8, 0.9, 0.6, 0.7))
    assert figures["vce_peak_v"] == pytest.approx(0.9, abs=1e-3)
    assert figures["lv_peak_v"] == pytest.approx(0.7, abs=1e-3)
    assert "peaks at" not in log
