# CTLE bench transmitter tests
import numpy as np
import pytest

from benches import ctle_stimulus
from benches.prbs import prbs


def corners(path, pin):
    """(time, level) pairs of one generated PWL source."""
    lines = ctle_stimulus.sources().splitlines()
    name = f"VTX{path.upper()}{pin.upper()}"
    start = next(index for index, line in enumerate(lines) if line.startswith(name + " "))
    tokens = []
    for line in lines[start + 1:]:
        if not line.startswith("+ ") or line.startswith("+ )"):
            break
        tokens += line[2:].split()
    times = [float(token.rstrip("p")) * 1e-12 for token in tokens[0::2]]
    return np.array(times), np.array([float(token) for token in tokens[1::2]])


def sampled_bits(path, pin, count):
    times, levels = corners(path, pin)
    centres = ctle_stimulus.START + (np.arange(count) + 0.5) * ctle_stimulus.UI
    return np.interp(centres, times, levels)


def test_deck_holds_the_generated_sources():
    print("ctle.sp against the generator")
    _, old, _ = ctle_stimulus.split(ctle_stimulus.DECK.read_text())
    assert old == ctle_stimulus.sources()


@pytest.mark.parametrize("path, lead_in", [("a", 0), ("b", 24)])
def test_pins_carry_prbs7_at_400_mv(path, lead_in):
    print(f"path {path}: PRBS7 after {lead_in} lead_in bits")
    period = prbs(7, 127)
    expected = np.concatenate([period[127 - lead_in:], period]) if lead_in else period
    positive = sampled_bits(path, "p", len(expected))
    negative = sampled_bits(path, "n", len(expected))
    assert np.array_equal(positive > 0, expected == 1)
    assert np.allclose(np.abs(positive), 0.4)
    assert np.allclose(negative, -positive)


def test_edges_last_20_ps_and_start_from_zero():
    print("edge length and start level")
    times, levels = corners("a", "p")
    assert levels[0] == 0 and levels[1] == 0
    ramps = np.diff(times)[np.abs(np.diff(levels)) > 0]
    assert np.allclose(ramps, 20e-12)


def test_deck_without_markers_is_refused(tmp_path, monkeypatch, capsys):
    print("deck with no markers")
    deck = tmp_path / "ctle.sp"
    deck.write_text("* bench\n.end\n")
    monkeypatch.setattr(ctle_stimulus, "DECK", deck)
    monkeypatch.setattr("sys.argv", ["ctle_stimulus.py"])
    assert ctle_stimulus.main() == 1
    assert deck.read_text() == "* bench\n.end\n"
    assert "marker" in capsys.readouterr().err
