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
    assert "xdut.xbank.xm0.xq1" in hbts
    assert len(hbts) > 400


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
