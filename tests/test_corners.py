# Skewed-supply corners in the crossed and supplies configurations
import os
import re
import tomllib

import pytest

from corners import known

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SKEWS = ("skew_vcc_high", "skew_vcc_low")


def corners(path):
    with open(os.path.join(ROOT, path), "rb") as handle:
        found = {corner["name"]: corner for corner in tomllib.load(handle).get("corner", [])}
    if not found:
        raise ValueError(f"{path} holds no corner")
    return found


def crossed_corners_of_make():
    with open(os.path.join(ROOT, "Makefile")) as handle:
        match = re.search(r"^CROSSED_CORNERS \?= (.+)$", handle.read(), re.MULTILINE)
    if not match:
        raise ValueError("the Makefile sets no CROSSED_CORNERS")
    return match.group(1).split()


def test_skews_are_the_same_in_both_configurations():
    print("comparing the skew corners of corners/crossed.toml and signoff/supplies.toml")
    crossed = corners("corners/crossed.toml")
    supplies = corners("signoff/supplies.toml")
    assert set(supplies) == set(SKEWS)
    for name in SKEWS:
        assert crossed[name] == supplies[name]


@pytest.mark.parametrize("name, vcc, vdd", [("skew_vcc_high", 2.625, 1.14), ("skew_vcc_low", 2.375, 1.26)])
def test_skews_sit_at_opposite_ends(name, vcc, vdd):
    print(f"checking the supplies of {name}")
    corner = corners("signoff/supplies.toml")[name]
    assert corner["vdd"] == vcc
    assert corner["params"]["vdd_lv"] == vdd


def test_make_crossed_runs_every_crossed_corner():
    print("comparing CROSSED_CORNERS with corners/crossed.toml")
    assert crossed_corners_of_make() == list(corners("corners/crossed.toml"))


def test_a_configuration_without_corners_fails(tmp_path):
    print("checking that a file without corners is refused")
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "models"\n')
    with pytest.raises(ValueError):
        corners(str(empty))


# corner check of make demux

def test_check_follows_includes():
    print("reading the corners of corners/crossed.toml through its include")
    names = known.check("corners/crossed.toml", "skew_vcc_low")
    assert names[:4] == ["tt", "ss", "ff", "ss_cold"]
    assert all(skew in names[4:] for skew in SKEWS)


@pytest.mark.parametrize("config, corner", [("signoff/sawrex.toml", "skew_vcc_high"),
                                            ("signoff/supplies.toml", "tt"),
                                            ("signoff/supplies.toml", "nokit")])
def test_check_refuses_a_corner_of_another_configuration(config, corner):
    print(f"checking that {config} refuses {corner}")
    with pytest.raises(ValueError, match="no corner"):
        known.check(config, corner)


@pytest.mark.parametrize("text", ["corner = [", '[[corner]]\nvdd = 2.5\n', 'include = "no/such.toml"\n'])
def test_check_fails_on_a_garbled_or_missing_file(tmp_path, text):
    print(f"checking that {text!r} is refused")
    config = tmp_path / "garbled.toml"
    config.write_text(text)
    with pytest.raises(ValueError):
        known.check(str(config), "tt")


def test_check_exits_non_zero_on_an_unknown_corner(capsys):
    print("checking the exit status")
    assert known.main(["signoff/supplies.toml", "nokit"]) == 2
    assert "no corner 'nokit'" in capsys.readouterr().err
    assert known.main(["signoff/supplies.toml", "skew_vcc_high"]) == 0
