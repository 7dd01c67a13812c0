# IBIS pin extraction and writer
import copy
import math

import numpy as np
import pytest

from benches import spice
from ibis import pin, write_ibis

VCC = {"tt": 2.5, "ss": 2.375, "ff": 2.625}
CONDITIONS = {"tt": (2.5, 27.0), "ss": (2.375, 105.0), "ff": (2.625, 0.0)}


def diode(voltage, saturation=1e-15, thermal=0.02585, series=2.0):
    """Forward current of a diode with series resistance, solved point by point."""
    voltage = np.atleast_1d(np.asarray(voltage, dtype=float))
    current = np.zeros_like(voltage)
    for index, total in enumerate(voltage):
        low, high = -1.0, max(total, 0.0) / series + 1e-12
        for _ in range(200):
            middle = (low + high) / 2
            junction = total - middle * series
            if saturation * math.expm1(min(junction / thermal, 700)) > middle:
                low = middle
            else:
                high = middle
        current[index] = (low + high) / 2
    return current


def known_sweep(vcc, level, resistance, step=pin.SWEEP_STEP):
    """Single-pin sweep of a resistor to a vcm that the pin drags, and two clamp diodes."""
    voltages = np.round(np.arange(pin.SWEEP_LOW, vcc + pin.ABOVE_VCC + step / 2, step), 6)
    dragged = level + 0.3 * (voltages - level)
    power = diode(voltages - vcc)
    ground = -diode(-voltages)
    current = (voltages - dragged) / resistance + power + ground
    return {"v-sweep": voltages, "pin_a": current, "power_a": power, "level_v": dragged}


def known_pin(vcc, level, resistance, capacitance):
    sweep = known_sweep(vcc, level, resistance)
    ground, power = pin.clamp_tables(sweep, vcc, level, resistance)
    return {"c_comp_f": capacitance, "vcm_v": level, "r_term_ohm": resistance,
            "gnd_clamp": ground, "power_clamp": power, "vcc_v": vcc}


def known_corners():
    figures = {"tt": (2.125, 50.0, 180e-15, 0.42, 0.19),
               "ss": (1.99, 70.0, 194e-15, 0.61, 0.17),
               "ff": (2.255, 40.0, 170e-15, 0.35, 0.21)}
    corners = {}
    for name, (level, resistance, capacitance, sensitivity, gain) in figures.items():
        corners[name] = {
            "corner": name,
            "pin": known_pin(VCC[name], level, resistance, capacitance),
            "ctle": [{"boost": boost, "gain": gain * (1 + 0.01 * boost)} for boost in range(8)],
            "sampler": {"instant_ps": 4.5, "aperture_ps": 19.0, "sensitivity_mv": sensitivity},
            "latency_cycles": 2,
        }
    return corners


@pytest.fixture
def written(tmp_path):
    corners = known_corners()
    path = tmp_path / "sawrex.ibs"
    write_ibis.write(corners, str(path), CONDITIONS)
    return corners, str(path)


# Extraction from the pin runs

def test_clamp_tables_split_a_known_resistor_and_diodes():
    print("ibis test: clamp tables of 50 ohm to 2.125 V and two diodes, vcm dragged by the pin")
    sweep = known_sweep(2.5, 2.125, 50.0)
    ground, power = pin.clamp_tables(sweep, 2.5, 2.125, 50.0)
    ground = np.array(ground)
    power = np.array(power)
    expected_ground = (ground[:, 0] - 2.125) / 50.0 - diode(-ground[:, 0])
    expected_power = diode(-power[:, 0])
    assert np.allclose(ground[:, 1], expected_ground, rtol=1e-9, atol=1e-15)
    assert np.allclose(power[:, 1], expected_power, rtol=1e-9, atol=1e-15)

    # the termination crosses zero at its level and the power clamp conducts above VCC only
    assert abs(np.interp(2.125, ground[:, 0], ground[:, 1])) < 1e-6
    assert power[power[:, 0] == -1.0, 1][0] > 1e-3
    assert abs(power[power[:, 0] == 1.0, 1][0]) < 1e-12


def test_clamp_tables_cover_every_corner():
    print("ibis test: table rows from -VCC to VCC at the fast corner, power clamp from VCC + 2 V")
    voltages = np.array(pin.TABLE_VOLTAGES)
    assert voltages[0] <= -2.625 and voltages[-1] >= 2.625
    assert np.all(np.diff(voltages) > 0)
    assert len(voltages) <= 100
    _, power = pin.clamp_tables(known_sweep(2.625, 2.25, 40.0), 2.625, 2.25, 40.0)
    assert power[0][0] == pytest.approx(-pin.ABOVE_VCC)


def test_clamp_tables_refuse_a_row_off_the_sweep():
    print("ibis test: a sweep that stops short of a table row fails")
    sweep = known_sweep(2.5, 2.125, 50.0)
    short = {name: values[sweep["v-sweep"] > -1.0] for name, values in sweep.items()}
    with pytest.raises(spice.SimulationError):
        pin.clamp_tables(short, 2.5, 2.125, 50.0)


def test_termination_reads_level_and_resistance():
    print("ibis test: 49.8 ohm to 2.1254 V from an odd-mode line")
    voltage = np.linspace(1.9254, 2.3254, 81)
    level, resistance = pin.termination(voltage, (voltage - 2.1254) / 49.8)
    assert level == pytest.approx(2.1254, abs=1e-9)
    assert resistance == pytest.approx(49.8, rel=1e-9)


def test_termination_refuses_a_swapped_sign():
    print("ibis test: a current of the wrong sign fails")
    voltage = np.linspace(1.9, 2.3, 9)
    with pytest.raises(spice.SimulationError):
        pin.termination(voltage, -(voltage - 2.1) / 50.0)
    with pytest.raises(spice.SimulationError):
        pin.termination(voltage[:2], voltage[:2])


def test_capacitance_from_admittance():
    print("ibis test: 180 fF from its admittance at 8 GHz, 1 GHz to 8 GHz sweep")
    frequency = np.linspace(1e9, 8e9, 8)
    imaginary = 2 * np.pi * frequency * 180e-15
    assert pin.capacitance(frequency, imaginary) == pytest.approx(180e-15, rel=1e-9)
    with pytest.raises(spice.SimulationError):
        pin.capacitance(frequency[:-1], imaginary[:-1])


def test_joined_sweep_rises_through_the_start():
    print("ibis test: the down and up sweeps join into one rising sweep")
    down = {"v-sweep": np.array([2.0, 1.975, 1.95]), "pin_a": np.array([0.0, -1.0, -2.0]),
            "power_a": np.zeros(3), "level_v": np.full(3, 2.0)}
    up = {"v-sweep": np.array([2.0, 2.025]), "pin_a": np.array([0.0, 1.0]),
          "power_a": np.zeros(2), "level_v": np.full(2, 2.0)}
    joined = pin.joined_sweep(down, up)
    assert list(joined["v-sweep"]) == [1.95, 1.975, 2.0, 2.025]
    assert list(joined["pin_a"]) == [-2.0, -1.0, 0.0, 1.0]
    up["v-sweep"] = np.array([2.025, 2.05])
    with pytest.raises(spice.SimulationError):
        pin.joined_sweep(down, up)


# Writer, read back

def test_written_file_parses_in_pyibisami(written):
    print("ibis test: pyibis-ami parses the written file with no warning")
    corners, path = written
    assert write_ibis.pyibisami_accepts(path)[0]
    status, contents = write_ibis.parse_with_pyibisami(path)
    model = contents["models"][write_ibis.MODEL]
    assert model.model_type == "Input"
    assert model.c_comp == pytest.approx([180e-15, 170e-15, 194e-15], rel=1e-4)
    assert model.zin == pytest.approx(50.0, rel=0.01)
    executable = model._ami_executables[0]
    assert (executable.os, executable.bits, executable.dll, executable.ami) == (
        "linux", "64", "libsawrex_rx.so", "sawrex_rx.ami")
    assert write_ibis.COMPONENT in contents["components"]


def test_written_columns_are_typ_min_max(written):
    print("ibis test: tt, ss and ff land in typ, min and max; C_comp sorted by value")
    corners, path = written
    committed = write_ibis.read(path)
    assert committed["voltage_range"] == pytest.approx([2.5, 2.375, 2.625])
    row = committed["gnd_clamp"][np.isclose(committed["gnd_clamp"][:, 0], 0.0)][0]
    assert row[1:] == pytest.approx([-2.125 / 50, -1.99 / 70, -2.255 / 40], rel=1e-3)
    assert committed["c_comp"] == pytest.approx([180e-15, 170e-15, 194e-15], rel=1e-4)
    assert "generated by ibis/write_ibis.py" in committed["text"].lower()


def test_vdiff_takes_the_worst_corner_in_either_order():
    print("ibis test: vdiff is the largest pad-referred sensitivity, whichever corner holds it")
    for worst in ("ss", "ff"):
        corners = known_corners()
        for name in ("ss", "ff"):
            corners[name]["sampler"]["sensitivity_mv"] = 0.9 if name == worst else 0.3
        text = write_ibis.ibis_text(corners, CONDITIONS)
        vdiff = write_ibis.parse_number(text.split("[Diff Pin]")[1].splitlines()[1].split()[2])
        assert vdiff == pytest.approx(0.9e-3 / corners[worst]["ctle"][0]["gain"], rel=1e-3)


def test_c_comp_columns_in_either_order():
    print("ibis test: C_comp min and max hold the smaller and larger of ss and ff")
    corners = known_corners()
    corners["ss"]["pin"]["c_comp_f"], corners["ff"]["pin"]["c_comp_f"] = 170e-15, 194e-15
    assert write_ibis.capacitance_columns(corners) == pytest.approx((180e-15, 170e-15, 194e-15))
    corners["ss"]["pin"]["c_comp_f"] = 185e-15
    with pytest.raises(write_ibis.IbisError):
        write_ibis.capacitance_columns(corners)


def test_notes_name_the_corners_of_c_comp_min_and_max_in_either_order():
    print("ibis test: the notes name the corner of C_comp's min and max columns")
    corners = known_corners()
    assert "smaller (ff) and the larger (ss) value" in write_ibis.ibis_text(corners, CONDITIONS)
    corners["ss"]["pin"]["c_comp_f"], corners["ff"]["pin"]["c_comp_f"] = 170e-15, 194e-15
    assert "smaller (ss) and the larger (ff) value" in write_ibis.ibis_text(corners, CONDITIONS)


def test_check_passes_every_fresh_corner(written):
    print("ibis test: each corner matches its own column")
    corners, path = written
    for name in write_ibis.COLUMNS:
        write_ibis.check(corners[name], name, path)


def test_check_fails_a_changed_column(written):
    print("ibis test: a 2% change in one current of ss fails ss and no other corner")
    corners, path = written
    changed = copy.deepcopy(corners["ss"])
    changed["pin"]["gnd_clamp"][10][1] *= 1.02
    with pytest.raises(write_ibis.IbisError, match="GND Clamp"):
        write_ibis.check(changed, "ss", path)
    write_ibis.check(corners["tt"], "tt", path)

    # C_comp twice as large, and a swapped corner
    changed = copy.deepcopy(corners["ff"])
    changed["pin"]["c_comp_f"] *= 2
    with pytest.raises(write_ibis.IbisError, match="C_comp"):
        write_ibis.check(changed, "ff", path)
    with pytest.raises(write_ibis.IbisError):
        write_ibis.check(corners["ss"], "ff", path)


def test_check_fails_a_missing_column(written, tmp_path):
    print("ibis test: a clamp row with its max column cut fails")
    corners, path = written
    with open(path) as handle:
        lines = handle.read().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("[POWER Clamp]")) + 3
    lines[index] = " ".join(lines[index].split()[:3])
    cut = tmp_path / "cut.ibs"
    cut.write_text("\n".join(lines) + "\n")
    with pytest.raises(write_ibis.IbisError, match="columns"):
        write_ibis.check(corners["ff"], "ff", str(cut))


def test_check_fails_missing_fields_and_files(written, tmp_path):
    print("ibis test: a corner without pin figures or a missing file fails")
    corners, path = written
    broken = copy.deepcopy(corners["tt"])
    del broken["pin"]["power_clamp"]
    with pytest.raises(write_ibis.IbisError, match="power_clamp"):
        write_ibis.check(broken, "tt", path)
    broken = copy.deepcopy(corners["tt"])
    del broken["sampler"]
    with pytest.raises(write_ibis.IbisError):
        write_ibis.check(broken, "tt", path)
    with pytest.raises(write_ibis.IbisError):
        write_ibis.check(corners["tt"], "tt", str(tmp_path / "none.ibs"))
    with pytest.raises(write_ibis.IbisError):
        write_ibis.ibis_text({name: corners[name] for name in ("tt", "ss")}, CONDITIONS)


def test_garbled_file_fails(written, tmp_path):
    print("ibis test: a garbled number or a cut-off file fails the check and pyibis-ami")
    corners, path = written
    with open(path) as handle:
        text = handle.read()
    garbled = tmp_path / "garbled.ibs"
    garbled.write_text(text.replace("e-01A", "e-0#A", 1))
    with pytest.raises(write_ibis.IbisError):
        write_ibis.check(corners["tt"], "tt", str(garbled))
    assert not write_ibis.pyibisami_accepts(str(garbled))[0]

    cut = tmp_path / "cut.ibs"
    cut.write_text(text[: text.index("[POWER Clamp]")])
    with pytest.raises(write_ibis.IbisError):
        write_ibis.check(corners["tt"], "tt", str(cut))
    assert not write_ibis.pyibisami_accepts(str(cut))[0]


def test_writer_refuses_a_supply_off_its_corner():
    print("ibis test: a corner run at another VCC than the limits file fails")
    corners = known_corners()
    corners["ff"]["pin"]["vcc_v"] = 2.5
    with pytest.raises(write_ibis.IbisError, match="VCC"):
        write_ibis.ibis_text(corners, CONDITIONS)


def test_corner_conditions_come_from_the_limits_file():
    print("ibis test: tt, ss and ff supply and temperature from signoff/sawrex.limits.toml")
    assert write_ibis.corner_conditions() == CONDITIONS


def test_committed_file_parses_and_names_the_ami_files():
    print("ibis test: the committed ibis/sawrex.ibs parses in pyibis-ami and holds three corners")
    accepted, message = write_ibis.pyibisami_accepts(write_ibis.IBIS_FILE)
    assert accepted, message
    committed = write_ibis.read(write_ibis.IBIS_FILE)
    assert committed["voltage_range"] == pytest.approx([2.5, 2.375, 2.625])
    assert committed["gnd_clamp"].shape == (len(pin.TABLE_VOLTAGES), 4)
    assert np.all(np.isfinite(committed["gnd_clamp"]))
    assert committed["executables"] == ["Executable Linux_gcc_64 libsawrex_rx.so sawrex_rx.ami"]
    assert 150e-15 < committed["c_comp"][0] < 220e-15


def test_bench_names_and_reads_the_printed_rows():
    print("ibis test: the bench's figure names and its row look-up, which fails off the table")
    from ibis import bench

    assert [bench.label(v) for v in (-1.0, -0.5, 0.0, 2.0)] == ["m1p0", "m0p5", "0p0", "2p0"]
    table = [[-0.5, -3e-3], [0.0, -1e-3], [0.5, 2e-3]]
    assert bench.current_at(table, 0.5) == 2e-3
    assert bench.current_at(table, -0.5) == -3e-3
    with pytest.raises(SystemExit):
        bench.current_at(table, 1.0)
