# Lane bench tests: clock codes, trims, the 1:2 word map and the pad
import os
import shutil
import subprocess
import sys
import types

import numpy as np
import pytest

from benches import lane, measure
from model import codes

UI = 62.5e-12
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice")


# rotator code to delay

def test_code_64_is_one_unit_interval():
    assert lane.clock_shift(64) == UI
    assert lane.CODE_STEP == UI / 64


def test_256_codes_span_one_clock_period():
    assert lane.clock_shift(255) + lane.CODE_STEP == pytest.approx(4 * UI, rel=1e-12)
    assert lane.first_crossing(0) % lane.CLOCK_PERIOD == pytest.approx(
        (lane.first_crossing(255) + lane.CODE_STEP) % lane.CLOCK_PERIOD, abs=1e-18)
    with pytest.raises(ValueError):
        lane.clock_shift(256)
    with pytest.raises(ValueError):
        lane.clock_shift(-1)


@pytest.mark.parametrize("code", [0, 1, 64, 100, 255])
def test_lane_clock_matches_the_model(code):
    # the model puts pair 0's crossing FIRST_CROSSING_AFTER_LAUNCH + c x UI/64 after a launch
    launch = UI
    expected = (codes.FIRST_CROSSING_AFTER_LAUNCH + code * UI / 64) % lane.CLOCK_PERIOD
    assert (lane.first_crossing(code) - launch) % lane.CLOCK_PERIOD == pytest.approx(expected, abs=1e-18)
    assert lane.first_crossing(code) >= lane.CLOCK_START


def test_raising_the_code_delays_the_clocks():
    assert lane.first_crossing(11) - lane.first_crossing(10) == pytest.approx(UI / 64, rel=1e-9)


# trims

@pytest.mark.parametrize("code, bits", [(5, "10100"), (-1, "11111"), (-16, "00001"), (15, "11110")])
def test_trim_bits_are_twos_complement_lsb_first(code, bits):
    lines = lane.trim_sources([0, code, 0, 0], 1.2)
    levels = "".join("1" if line.endswith(" 1.2") else "0" for line in lines[5:10])
    assert [line.split()[1] for line in lines[5:10]] == [f"t1{bit}" for bit in range(5)]
    assert levels == bits


def test_trim_out_of_range_fails():
    with pytest.raises(ValueError):
        lane.trim_sources([0, 16, 0, 0], 1.2)
    with pytest.raises(ValueError):
        lane.trim_sources([0, 0, 0], 1.2)


# words at the 1:2 outputs

def synthetic_table(code, words, divider_delay=55e-12):
    """Waveforms of the ÷2 and the ten 1:2 outputs, one word after each rising ÷2 edge.

    words maps the group h of a rising edge to (earlier data, later data, earlier call,
    later call); the outputs change 30 ps after the edge.
    """
    first = lane.first_crossing(code)
    time = np.arange(0.0, first + 40 * lane.CLOCK_PERIOD, 0.5e-12)
    div = np.full(len(time), -0.2)
    table = {"time": time}
    for name in [f"y{k}{j}" for k in range(5) for j in range(2)]:
        table[name] = np.full(len(time), -0.2)
    for group, (earlier, later, early_call, late_call) in sorted(words.items()):
        edge = first + group * lane.CLOCK_PERIOD + divider_delay
        high = (time >= edge) & (time < edge + lane.CLOCK_PERIOD)
        div[high] = 0.2
        change = time >= edge + 30e-12
        for k in range(4):
            table[f"y{k}0"][change] = 0.2 if earlier[k] else -0.2
            table[f"y{k}1"][change] = 0.2 if later[k] else -0.2
        table["y40"][change] = 0.2 if early_call else -0.2
        table["y41"][change] = 0.2 if late_call else -0.2
    table["div"] = div
    return table


def test_words_give_data_in_order_and_calls_by_group():
    code = 30
    words = {
        4: ([1, 0, 0, 1], [0, 1, 1, 1], 1, 0),
        6: ([0, 0, 1, 1], [1, 0, 1, 0], 0, 1),
        8: ([1, 1, 1, 0], [0, 0, 0, 1], 1, 1),
    }
    table = synthetic_table(code, words)
    bits, calls = lane.demux_words(table, code, settle_time=lane.first_crossing(code))
    assert list(bits) == [1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 1, 1, 0, 1, 0, 1, 1, 1, 0, 0, 0, 0, 1]
    # the word closed after group h's edge holds the calls of groups h-3 and h-2
    assert calls == {1: 1, 2: 0, 3: 0, 4: 1, 5: 1, 6: 1}


def test_sampler_groups_read_each_sampler_at_its_own_instant():
    code = 0
    first = lane.first_crossing(code)
    time = np.arange(0.0, first + 4 * lane.CLOCK_PERIOD, 0.5e-12)
    table = {"time": time}
    # D1 of group 1 and E2 of group 2 are ones, everything else zero
    for name in [f"d{k}" for k in range(4)] + [f"e{k}" for k in range(4)]:
        table[name] = np.full(len(time), -0.2)
    d1 = first + lane.CLOCK_PERIOD + UI
    e2 = first + 2 * lane.CLOCK_PERIOD + 2.5 * UI
    table["d1"][(time > d1 + 20e-12) & (time < d1 + lane.CLOCK_PERIOD)] = 0.2
    table["e2"][(time > e2 + 20e-12) & (time < e2 + lane.CLOCK_PERIOD)] = 0.2
    groups = lane.sampler_groups(table, code, settle_time=0.0)
    assert sorted(groups) == [0, 1, 2]
    assert groups[1] == ([0, 1, 0, 0, 0], [0, 0, 0, 0])
    assert groups[2] == ([0, 0, 0, 0, 0], [0, 0, 1, 0])


# pad capacitance

def pad_corner(tmp_path, monkeypatch, capacitors="cap_typ"):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    header = tmp_path / "header.spice"
    header.write_text(
        f".lib {KIT}/models/cornerDIO.lib dio_tt\n"
        f".lib {KIT}/models/cornerCAP.lib {capacitors}\n"
        ".temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    shutil.copy(os.path.join(KIT, ".spiceinit"), tmp_path / ".spiceinit")
    corner = types.SimpleNamespace(name="tt", header=str(header), netlist=str(netlist),
                                   folder=str(tmp_path), vcc=2.5, vdd=1.2)
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.setenv("PDK_ROOT", PDK_ROOT)
    return corner


def run_pad(tmp_path, monkeypatch, added):
    corner = pad_corner(tmp_path, monkeypatch)
    return lane.pad_capacitance(corner, added, f"pad_{int(added * 1e18)}")


def test_pad_capacitance_adds_the_capacitor_exactly(tmp_path, monkeypatch):
    bare = run_pad(tmp_path, monkeypatch, 0.0)
    loaded = run_pad(tmp_path, monkeypatch, 100e-15)
    print(f"pad: ESD alone {bare * 1e15:.2f} fF, with 100 fF {loaded * 1e15:.2f} fF")
    # the reverse-biased diodes give tens of femtofarads, less than at zero bias
    assert 20e-15 < bare < 63e-15
    assert loaded - bare == pytest.approx(100e-15, rel=2e-3)


@pytest.mark.parametrize("capacitors", ["cap_typ", "cap_wcs"])
def test_pad_is_sized_to_200_ff_where_the_kit_scales_capacitors(tmp_path, monkeypatch, capacitors):
    corner = pad_corner(tmp_path, monkeypatch, capacitors)
    added, total = lane.size_pad(corner)
    print(f"pad at {capacitors}: {added * 1e15:.1f} fF added, {total * 1e15:.2f} fF in all")
    assert total == pytest.approx(200e-15, abs=0.2e-15)


# lane deck

def test_stress_probes_follow_the_run_netlist(tmp_path):
    # the probes must name the devices of the cells that the deck includes
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cmos_dff d ck q vdd vss\n"
                       "XMPROBE q d vss vss sg13_lv_nmos w=1u l=0.13u\n"
                       ".ends cmos_dff\n")
    corner = types.SimpleNamespace(name="tt", header="header.spice", netlist=str(netlist),
                                   vcc=2.5, vdd=1.2)
    levels = {"vbh": 0.89, "vgn": 0.55, "vcm": 1.76}
    deck = lane.lane_deck(corner, 53, 7, [0, 0, 0, -1], np.array([0, 1, 1, 0]), UI, 10 * UI,
                          "lane.tsv", levels, 150e-15, "prbs7")
    print("deck: checking the probes of the load flip-flops")
    # the probe cell has no inner nets, the cell in analog/ has
    assert "v(xload0." not in deck
    assert "abs(v(o0) - v(q0))" in deck
    assert "let vce_peak_v = 0" in deck.split("\nrun\n")[0]


RAW = """Title: * op
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: 1
Variables:
\t0\tv(vcc)\tvoltage
\t1\tv(xdut.xbank.xfront.xm0_ea)\tvoltage
\t2\tv(n.xdut.x1.nr1#i1)\tvoltage
\t3\ti(vcc)\tcurrent
Values:
 0\t2.625000e+00
\t1.500000e+00
\t1.400000e+00
\t-8.000000e-02
"""


def test_operating_point_is_read_as_node_voltages(tmp_path):
    print("op raw file: node voltages kept, inner device nodes and currents left out")
    path = tmp_path / "op.raw"
    path.write_text(RAW)
    assert lane.spice.read_operating_point(str(path)) == {"v(vcc)": 2.625, "v(xdut.xbank.xfront.xm0_ea)": 1.5}


@pytest.mark.parametrize("text", [
    RAW.replace("No. Variables: 4", "No. Variables: 5"),
    RAW.replace("\t-8.000000e-02\n", ""),
    RAW.replace("1.500000e+00", "1.5e+zz"),
    RAW.replace("1.500000e+00", "nan"),
    RAW.replace("Values:", "Numbers:"),
    "",
])
def test_garbled_operating_point_fails(tmp_path, text):
    path = tmp_path / "op.raw"
    path.write_text(text)
    with pytest.raises(lane.spice.SimulationError):
        lane.spice.read_operating_point(str(path))


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(lane.spice.SimulationError):
        lane.spice.read_operating_point(str(tmp_path / "none.raw"))


def fake_lane_runs(monkeypatch, tmp_path, first_log):
    """Replace the bias run and ngspice: the first lane run fails with first_log, the rest pass."""
    monkeypatch.setattr(lane, "bias_levels", lambda corner: {"vbh": 0.89, "vgn": 0.55, "vcm": 1.76})
    decks = []

    def run(deck, folder, log_name=None, expect=()):
        name = os.path.basename(deck)
        decks.append((name, open(deck).read()))
        log_path = tmp_path / (name[:-3] + ".log")
        if len(decks) == 1:
            log_path.write_text(first_log + "\nCPU seconds of this run = 120.00\n")
            raise lane.spice.SimulationError("ngspice exited 1")
        if name == "lane_op.sp":
            (tmp_path / "lane_op.raw").write_text(RAW)
            return "CPU seconds of this run = 60.00\n"
        columns = ["time"] + list(lane.PROBES)
        rows = [" ".join(f"{index * 1e-12 + value:g}" for value in range(len(columns))) for index in range(3)]
        (tmp_path / "lane.tsv").write_text(" ".join(columns) + "\n" + "\n".join(rows) + "\n")
        return "CPU seconds of this run = 900.00\n"

    monkeypatch.setattr(lane.spice, "run", run)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no extracted cell\n")
    corner = types.SimpleNamespace(name="ff", header="header.spice", netlist=str(netlist),
                                   folder=str(tmp_path), vcc=2.625, vdd=1.26)
    return corner, decks


def test_lane_deck_whose_operating_point_fails_under_klu_gets_nodesets(monkeypatch, tmp_path):
    print("lane: a failed KLU operating point is taken from KLU with a 1 Mohm shunt as nodesets")
    failed = "Warning: True gmin stepping failed\nWarning: source stepping failed\n"
    corner, decks = fake_lane_runs(monkeypatch, tmp_path, failed)
    bits, start, table, output, cpu = lane.run_lane(corner, 236, 4, [0, 0, 0, -1], "prbs7", 170e-15)
    assert [name for name, _ in decks] == ["lane.sp", "lane_op.sp", "lane.sp"]
    first, operating_point, again = (text for _, text in decks)

    # the operating point runs alone, under KLU with a 1 Mohm shunt on every node
    assert ".option klu rshunt=1e+06 " in operating_point and "rshunt=1e7" not in operating_point
    assert ".tran" not in operating_point and "\nop\n" in operating_point
    assert "write lane_op.raw" in operating_point

    # the transient runs again under KLU with a nodeset on every node
    assert ".option klu rshunt=1e7" in again
    assert ".nodeset v(vcc)=2.625\n" in again and ".nodeset v(xdut.xbank.xfront.xm0_ea)=1.5\n" in again
    assert "#" not in "".join(line for line in again.split("\n") if line.startswith(".nodeset"))
    assert again.replace(".nodeset v(vcc)=2.625\n", "").replace(
        ".nodeset v(xdut.xbank.xfront.xm0_ea)=1.5\n", "") == first
    assert cpu == pytest.approx(1080.0)
    assert (tmp_path / "lane.failed0.log").is_file()
    assert len(table["time"]) == 3


def test_lane_deck_that_fails_otherwise_stops(monkeypatch, tmp_path):
    print("lane: a failure other than the operating point is not retried")
    corner, decks = fake_lane_runs(monkeypatch, tmp_path, "Error: no such vector xdut.sp\n")
    with pytest.raises(lane.spice.SimulationError):
        lane.run_lane(corner, 236, 4, [0, 0, 0, -1], "prbs7", 170e-15)
    assert len(decks) == 1


# stress peaks

@pytest.mark.parametrize("blocks, deck", [(1.2, 1.5), (1.5, 1.2)])
def test_worst_peaks_take_the_higher_either_way(blocks, deck):
    worst = lane.worst_peaks({"vce_peak_v": blocks, "lv_peak_v": deck - 0.3},
                             {"vce_peak_v": deck, "lv_peak_v": blocks - 0.3})
    assert worst == {"vce_peak_v": 1.5, "lv_peak_v": pytest.approx(1.2)}


def test_worst_peaks_need_both_figures():
    with pytest.raises(lane.spice.SimulationError):
        lane.worst_peaks({"vce_peak_v": 1.0, "lv_peak_v": 1.0}, {"vce_peak_v": 1.1})
    with pytest.raises(lane.spice.SimulationError):
        lane.worst_peaks({"lv_peak_v": 1.0}, {"vce_peak_v": 1.1, "lv_peak_v": 1.0})


# corner and pattern checks

def run_bench(arguments):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.pop("LANE_PATTERN", None)
    return subprocess.run([sys.executable, "-m", "benches.lane", *arguments], cwd=lane.ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def test_specification_corners_pass_the_check():
    print("check: the four corners of the specification")
    assert lane.corner_names() == ["tt", "ss", "ff", "ss_cold"]
    for name in ("tt", "ss", "ff", "ss_cold"):
        lane.check_request(name, "prbs7")
        lane.check_request(name, "prbs31")


def test_unknown_corner_or_pattern_fails_the_check():
    print("check: nokit, TT and prbs15")
    with pytest.raises(SystemExit, match="no corner 'nokit'.*tt, ss, ff, ss_cold"):
        lane.check_request("nokit", "prbs7")
    with pytest.raises(SystemExit, match="no corner 'TT'"):
        lane.check_request("TT", "prbs7")
    with pytest.raises(SystemExit, match="pattern 'prbs15'"):
        lane.check_request("tt", "prbs15")


@pytest.mark.parametrize("text", ["[[corner]]\nname = ", "[[corner]]\nprocess = \"tt\"\n", "kind = \"models\"\n"])
def test_garbled_corner_list_fails(tmp_path, text):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    print(f"check: corner list {text!r}")
    with pytest.raises(SystemExit, match="cannot read the corners"):
        lane.check_request("tt", "prbs7", str(limits))
    with pytest.raises(SystemExit, match="cannot read the corners"):
        lane.check_request("tt", "prbs7", str(tmp_path / "missing.toml"))


def test_lane_at_unknown_corner_stops_and_writes_nothing(tmp_path):
    folder = tmp_path / "run"
    print("bench: lane --corner nokit")
    finished = run_bench(["lane", "--corner", "nokit", "--folder", str(folder),
                          "--header", str(tmp_path / "header.spice"),
                          "--netlist", str(tmp_path / "cells.spice")])
    assert finished.returncode != 0
    assert "no corner 'nokit'" in finished.stderr
    assert list(tmp_path.iterdir()) == []


def test_check_mode_passes_a_corner_and_fails_nokit():
    print("bench: check --corner ss_cold, then nokit")
    passed = run_bench(["check", "--corner", "ss_cold", "--pattern", "prbs31"])
    assert passed.returncode == 0, passed.stderr
    assert "corner ss_cold and pattern prbs31 can run" in passed.stdout
    failed = run_bench(["check", "--corner", "nokit"])
    assert failed.returncode != 0
    assert "no corner 'nokit'" in failed.stderr
