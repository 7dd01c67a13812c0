"""Channel generator tests"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from channel import make_channel as channel

NETLIST = Path(__file__).resolve().parent.parent / "channel" / "channel.sp"
BAND = np.logspace(7, 10, 61)


def decibels(value):
    return 20 * math.log10(abs(value))


def test_loss_at_8_ghz():
    loss = decibels(channel.sdd21([8e9])[0])
    print(f"checking SDD21 at 8 GHz: {loss:.3f} dB against -15.0 +- 0.1 dB")
    assert abs(loss + 15.0) <= 0.1


def test_delay_near_2_ns():
    delay = channel.group_delay()
    print(f"checking the delay at 1 GHz: {delay * 1e9:.3f} ns, within 1.8 to 2.3 ns")
    assert 1.8e-9 <= delay <= 2.3e-9


def test_network_is_differential_only():
    network = channel.channel_network(BAND)
    network.se2gmm(p=2)
    conversion = np.abs(network.s[:, 0, 2]).max()
    print(f"checking mode conversion of the symmetric pair: {conversion:.1e}")
    assert conversion < 1e-9
    print("checking SDD21 of the four-port against the odd mode alone")
    odd = channel.abcd_to_s(channel.modal_abcd(BAND, "odd", channel.solved_card_length()))
    assert np.allclose(network.s[:, 1, 0], odd[:, 1, 0])


def test_ac_comparison_passes_an_equal_curve():
    reference = channel.sdd21(BAND)
    result = channel.compare_ac(BAND, reference, reference * 10 ** (0.2 / 20), "0.2 dB high")
    print(f"checking that a 0.2 dB offset passes: {result}")
    assert result.passed


@pytest.mark.parametrize("error_db", [1.0, -1.0])
def test_ac_comparison_catches_1_db(error_db):
    reference = channel.sdd21(BAND)
    result = channel.compare_ac(BAND, reference, reference * 10 ** (error_db / 20), "1 dB off")
    print(f"checking that {error_db:+g} dB fails: {result}")
    assert not result.passed


def test_ac_comparison_catches_a_flipped_sign():
    reference = channel.sdd21(BAND)
    result = channel.compare_ac(BAND, reference, -reference, "sign flipped")
    print(f"checking that a flipped sign fails: {result}")
    assert not result.passed


def test_ac_comparison_catches_one_bad_point():
    reference = channel.sdd21(BAND)
    candidate = reference.copy()
    candidate[40] *= 10 ** (1 / 20)
    result = channel.compare_ac(BAND, reference, candidate, "one point 1 dB off")
    print(f"checking that one point 1 dB off fails: {result}")
    assert not result.passed


@pytest.mark.parametrize("first, second", [(1.0, -0.3), (-0.3, 1.0), (-1.0, 0.3), (0.3, -1.0)])
def test_ac_comparison_reports_the_larger_error(first, second):
    reference = channel.sdd21(BAND)
    candidate = reference.copy()
    candidate[10] *= 10 ** (first / 20)
    candidate[50] *= 10 ** (second / 20)
    result = channel.compare_ac(BAND, reference, candidate, "two points off")
    expected = first if abs(first) > abs(second) else second
    print(f"checking that errors of {first:+g} and {second:+g} dB report {expected:+g} dB: "
          f"{result.value:+.3f} dB")
    assert result.value == pytest.approx(expected, abs=1e-9)


@pytest.fixture(scope="module")
def pulse():
    time_points = np.arange(0, channel.PULSE_STOP, 1e-12)
    return time_points, channel.pulse_reference(time_points)


def test_pulse_reference_is_a_delayed_pulse(pulse):
    time_points, reference = pulse
    peak_time = time_points[np.argmax(reference)]
    area = reference.sum() * 1e-12
    print(f"checking the reference pulse: peak {reference.max() * 1e3:.1f} mV at "
          f"{peak_time * 1e9:.3f} ns, area {area * 1e12:.2f} V ps")
    assert 2.0e-9 < peak_time < 2.5e-9
    assert 0.1 < reference.max() < 0.3

    # Compare the area with the DC gain times half the source pulse area
    expected = abs(channel.sdd21([channel.LOWEST_FREQUENCY])[0]) * channel.UI / 2
    assert area == pytest.approx(expected, rel=0.02)


def test_pulse_comparison_passes_itself(pulse):
    time_points, reference = pulse
    result = channel.compare_pulse(time_points, reference, reference.copy(), "same pulse")
    print(f"checking that the reference passes against itself: {result}")
    assert result.passed


@pytest.mark.parametrize("error_db", [1.0, -1.0])
def test_pulse_comparison_catches_1_db(pulse, error_db):
    time_points, reference = pulse
    result = channel.compare_pulse(time_points, reference, reference * 10 ** (error_db / 20),
                                   "1 dB off")
    print(f"checking that a pulse {error_db:+g} dB off fails: {result}")
    assert not result.passed


def test_pulse_comparison_catches_a_flipped_sign(pulse):
    time_points, reference = pulse
    result = channel.compare_pulse(time_points, reference, -reference, "sign flipped")
    print(f"checking that a flipped pulse fails: {result}")
    assert not result.passed


def test_pulse_comparison_catches_a_late_pulse(pulse):
    time_points, reference = pulse
    late = np.interp(time_points - 20e-12, time_points, reference)
    result = channel.compare_pulse(time_points, reference, late, "20 ps late")
    print(f"checking that a pulse 20 ps late fails: {result}")
    assert not result.passed


def test_missing_table_raises(tmp_path):
    print("checking that a missing wrdata file raises")
    with pytest.raises(channel.ChannelError, match="wrote no"):
        channel.read_table(tmp_path / "ac.txt", 5)


@pytest.mark.parametrize("text, message", [
    ("", "no data"),
    (" frequency sdd21 sdd21\n 1e7 0.9\n", "no data"),
    (" frequency a a\n 1e7 0.9 0.1\n 2e7 0.8 abc\n", "cannot be parsed"),
    (" frequency a a\n 1e7 0.9 0.1\n 2e7 0.8\n", "columns"),
    (" frequency a a\n 1e7 0.9 0.1\n 2e7 nan 0.1\n", "not finite"),
])
def test_garbled_table_raises(tmp_path, text, message):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    print(f"checking that a garbled table raises ({message})")
    with pytest.raises(channel.ChannelError, match=message):
        channel.read_table(path, 3)


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(channel.shutil, "which", lambda name: None)
    print("checking that a missing ngspice raises")
    with pytest.raises(channel.ChannelError, match="not on the PATH"):
        channel.run_ngspice("* empty\n.end\n", tmp_path, "empty")


def test_check_raises_on_garbled_output(tmp_path, monkeypatch):
    def garbled_run(deck, folder, name):
        (Path(folder) / "ac.txt").write_text(" frequency sdd21\n 1e7 0.9 0.1 0.2 x\n 2e7\n")
        return ""

    monkeypatch.setattr(channel, "run_ngspice", garbled_run)
    print("checking that the netlist check raises on a garbled ac output")
    with pytest.raises(channel.ChannelError):
        channel.check_netlist(NETLIST, tmp_path)


def test_check_raises_on_missing_output(tmp_path, monkeypatch):
    monkeypatch.setattr(channel, "run_ngspice", lambda deck, folder, name: "")
    print("checking that the netlist check raises when ngspice writes nothing")
    with pytest.raises(channel.ChannelError, match="wrote no"):
        channel.check_netlist(NETLIST, tmp_path)


# The tests below run ngspice and fail when it is missing.

def test_ngspice_failure_raises(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    print("checking that a deck ngspice rejects raises")
    with pytest.raises(channel.ChannelError):
        channel.run_ngspice("* broken\nX1 a b nosuchcell\n.end\n", tmp_path, "broken")


def test_ngspice_committed_netlist_matches_network(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    print(f"checking {NETLIST.name} in ngspice against the network")
    comparisons, _, _ = channel.check_netlist(NETLIST, tmp_path)
    for comparison in comparisons:
        print(f"  {comparison}")
    assert all(comparison.passed for comparison in comparisons)


def test_netlist_says_it_is_generated():
    head = NETLIST.read_text().splitlines()[:2]
    print(f"checking the first lines of {NETLIST.name}: {head}")
    assert head[0].startswith("* ")
    assert "Generated by channel/make_channel.py" in head[1]
    assert "Do not edit by hand" in head[1]


def test_script_fails_without_ngspice(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(channel.shutil, "which", lambda name: None)
    monkeypatch.setattr(channel, "BUILD", tmp_path)
    monkeypatch.setattr(channel, "NETLIST", tmp_path / "kept.sp")
    print("checking that the script exits non-zero when ngspice is missing")
    assert channel.main([]) == 1
    assert "ngspice is not on the PATH" in capsys.readouterr().err
    assert not (tmp_path / "kept.sp").exists()


# DC common mode

@pytest.mark.parametrize("leak", [2e-6, -2e-6, 171e-6])
def test_dc_comparison_catches_a_shunt(leak):
    print(f"checking that {leak * 1e6:+g} uA of common-mode current fails")
    assert not channel.compare_dc(leak).passed


def test_dc_comparison_passes_a_small_current():
    assert channel.compare_dc(0.3e-6).passed
    assert channel.compare_dc(-0.3e-6).passed


def test_dc_figures_read_both_values():
    found = channel.dc_figures("leak = 1.250000e-06\nfar = 1.599900e+00\n")
    assert found == {"leak": 1.25e-06, "far": 1.5999}


@pytest.mark.parametrize("text", ["", "leak = 1e-6\n", "leak = nan?\nfar = 1.6\n"])
def test_dc_figures_reject_a_missing_or_garbled_value(text):
    with pytest.raises(channel.ChannelError):
        channel.dc_figures(text)


def test_ngspice_dc_of_a_shunted_channel_fails(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    netlist = tmp_path / "shunted.sp"
    netlist.write_text(".subckt channel ap an bp bn\nR1 ap bp 1\nR2 an bn 1\n"
                       "R3 bp 0 10k\nR4 bn 0 10k\n.ends channel\n")
    found = channel.dc_figures(channel.run_ngspice(channel.dc_deck(netlist), tmp_path, "dc"))
    print(f"a 10 kohm shunt on each line draws {found['leak'] * 1e6:.1f} uA")
    assert found["leak"] == pytest.approx(2 * 1.6 / 10050, rel=0.01)
    assert not channel.compare_dc(found["leak"]).passed


# committed netlist against a fresh one

def scaled_numbers(text, factor, only_line=None):
    """The netlist with every number (or those of one line) multiplied by `factor`."""
    lines = []
    for index, line in enumerate(text.splitlines()):
        if line.startswith("*") or (only_line is not None and index != only_line):
            lines.append(line)
            continue
        tokens = []
        for token in line.split():
            key, value = channel.token_value(token)
            tokens.append(token if value is None else f"{key}{value * factor!r}")
        lines.append(" ".join(tokens))
    return "\n".join(lines) + "\n"


def first_line_with_a_number(text):
    for index, line in enumerate(text.splitlines()):
        if line.startswith("G"):
            return index
    raise AssertionError("no controlled source in the netlist")


def test_netlist_equal_to_itself_has_no_differences():
    text = NETLIST.read_text()
    assert channel.netlist_differences(text, text) == []


def test_netlist_moved_by_a_millionth_passes():
    text = NETLIST.read_text()
    print("moving every value of the netlist by 1e-6 relative")
    assert channel.netlist_differences(text, scaled_numbers(text, 1 + 1e-6)) == []
    assert channel.netlist_differences(scaled_numbers(text, 1 - 1e-6), text) == []


def test_one_value_moved_by_one_percent_fails():
    text = NETLIST.read_text()
    index = first_line_with_a_number(text)
    print(f"moving the values of line {index + 1} by 1%")
    differences = channel.netlist_differences(text, scaled_numbers(text, 1.01, only_line=index))
    assert len(differences) == 1
    assert differences[0].startswith(f"line {index + 1}:")


def test_changed_name_or_missing_line_fails():
    text = NETLIST.read_text()
    renamed = text.replace(" rel=10", " rel=11", 1)
    assert channel.netlist_differences(text, renamed)
    node = text.replace("Te me1 0 me2 0", "Te me1 0 me3 0", 1)
    assert channel.netlist_differences(text, node)
    shorter = "\n".join(text.splitlines()[:-1]) + "\n"
    assert any("lines committed" in entry for entry in channel.netlist_differences(text, shorter))


def test_zero_against_dust_passes_but_not_against_a_value():
    assert channel.netlist_differences("R1 a 0 0\n", "R1 a 0 -3e-17\n") == []
    assert channel.netlist_differences("R1 a 0 0\n", "R1 a 0 1e-6\n")
