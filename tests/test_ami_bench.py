# AMI bench tests: eye, errors, corner figures, pins and the channel
import json
import os

import numpy as np
import pytest

from benches import ami, lane, measure
from benches.prbs import prbs
from model import link

UI = 62.5e-12
CASES = os.path.join(os.path.dirname(__file__), "cases")


def post_cursor_wave(bits, main, post, first_bit, delay, points=32):
    """Piecewise-linear waveform through main*a[k] + post*a[k-1] at first_bit + k UI + delay."""
    symbols = 2.0 * np.asarray(bits, dtype=float) - 1.0
    centres = main * symbols + post * np.concatenate([[symbols[0]], symbols[:-1]])
    times = first_bit + delay + np.arange(len(bits)) * UI
    time_s = np.linspace(times[0], times[-1], (len(bits) - 1) * points + 1)
    return time_s, np.interp(time_s, times, centres)


def corner_dict(corner="tt", vcc=2.5, c_comp=2.0e-13, gain=0.19):
    pin = {"c_comp_f": c_comp, "vcm_v": 1.7, "r_term_ohm": 50.0, "vcc_v": vcc,
           "gnd_clamp": [[-2.5, -0.084], [0.0, -0.034], [2.5, 0.016]],
           "power_clamp": [[-2.5, 0.0], [0.0, 0.0], [2.5, 0.0]]}
    ctle = [{"boost": boost, "gain": gain, "zero_hz": 1.1e9, "pole_hz": 65e9, "peak_hz": 12e9,
             "quality": 0.7, "delay_s": 1.9e-12} for boost in range(8)]
    sampler = {"instant_ps": 4.5, "aperture_ps": 19.2, "sensitivity_mv": 0.42}
    return ami.corner_figures(corner, pin, ctle, sampler, 2)


# eye of a known waveform

def test_eye_of_a_post_cursor_wave():
    # Linear between centres, a post-cursor p closes the eye to 2(A - p) high and
    # 1 - p/(2A) UI wide, its left wall moved in.
    bits = prbs(7, 3 * 127)
    time_s, wave = post_cursor_wave(bits, 0.1, 0.02, UI, 10 * UI)
    height, width, delay, count = ami.lane_eye(time_s, wave, bits, UI, 127 * UI)
    print(f"eye {height * 1e3:.2f} mV, {width:.4f} UI at {delay / UI:.3f} UI, {count} bits")
    assert height == pytest.approx(0.16, abs=1e-4)
    assert width == pytest.approx(0.9, abs=2e-3)
    assert (delay / UI) % 1 == pytest.approx(0.0, abs=5e-3) or (delay / UI) % 1 == pytest.approx(1.0, abs=5e-3)
    assert count >= 2 * 127 - 16


def test_eye_of_an_inverted_wave_is_closed():
    bits = prbs(7, 3 * 127)
    time_s, wave = post_cursor_wave(bits, 0.1, 0.02, UI, 10 * UI)
    height, width, _, _ = ami.lane_eye(time_s, -wave, bits, UI, 127 * UI)
    assert height < 0 and width == 0.0


def test_eye_after_the_waveform_ends_fails():
    bits = prbs(7, 127)
    time_s, wave = post_cursor_wave(bits, 0.1, 0.0, UI, 10 * UI)
    with pytest.raises(measure.MeasurementError):
        ami.lane_eye(time_s, wave, bits, UI, time_s[-1] + UI)
    with pytest.raises(measure.MeasurementError):
        ami.lane_eye(time_s, wave[:-1], bits, UI, 0.0)


def test_judged_bits_count_only_whole_samples():
    time_s = np.arange(0, 20 * UI, UI / 8)
    bits = np.ones(30, dtype=np.int8)
    delays = np.array([0.0, UI / 2])
    # launches at 0..29 UI; a bit counts when 0 >= 0 and launch + UI/2 <= 19.875 UI
    assert ami.judged_bits(time_s, bits, 0.0, delays) == 20


# relative error against the transistors

def test_relative_error_is_taken_on_the_transistor_figure():
    assert lane.relative_error(80.0, 100.0) == pytest.approx(20.0)
    assert lane.relative_error(100.0, 80.0) == pytest.approx(25.0)
    assert lane.relative_error(0.9, 0.8) == pytest.approx(12.5)
    assert lane.relative_error(0.8, 0.9) == pytest.approx(100 / 9)


def test_relative_error_of_a_closed_transistor_eye_is_full():
    assert lane.relative_error(100.0, 0.0) == 100.0
    assert lane.relative_error(100.0, -5.0) == 100.0


# corner figures

def test_complete_corner_figures_read_back(tmp_path):
    path = tmp_path / "models.json"
    path.write_text(json.dumps(corner_dict()))
    figures = ami.read_models(path)
    assert figures["corner"] == "tt" and len(figures["ctle"]) == 8
    assert figures["latency_cycles"] == 2


@pytest.mark.parametrize("field", ["corner", "pin", "ctle", "sampler", "latency_cycles"])
def test_missing_corner_field_fails(tmp_path, field):
    figures = corner_dict()
    del figures[field]
    path = tmp_path / "models.json"
    path.write_text(json.dumps(figures))
    with pytest.raises(ami.ModelsError):
        ami.read_models(path)


@pytest.mark.parametrize("part,field", [("pin", "c_comp_f"), ("pin", "gnd_clamp"), ("pin", "vcm_v"),
                                        ("sampler", "aperture_ps")])
def test_missing_inner_field_fails(part, field):
    figures = corner_dict()
    del figures[part][field]
    with pytest.raises(ami.ModelsError):
        ami.check_corner_figures(figures)


@pytest.mark.parametrize("boost", [0, 7])
def test_missing_ctle_field_fails(boost):
    figures = corner_dict()
    del figures["ctle"][boost]["quality"]
    with pytest.raises(ami.ModelsError):
        ami.check_corner_figures(figures)


def test_short_or_garbled_ctle_fails():
    figures = corner_dict()
    figures["ctle"] = figures["ctle"][:7]
    with pytest.raises(ami.ModelsError):
        ami.check_corner_figures(figures)
    figures = corner_dict()
    figures["ctle"][3]["gain"] = float("nan")
    with pytest.raises(ami.ModelsError):
        ami.check_corner_figures(figures)
    figures = corner_dict()
    figures["ctle"][2], figures["ctle"][3] = figures["ctle"][3], figures["ctle"][2]
    with pytest.raises(ami.ModelsError):
        ami.check_corner_figures(figures)


def test_unknown_corner_and_unreadable_file_fail(tmp_path):
    figures = corner_dict()
    figures["corner"] = "ss_cold"
    with pytest.raises(ami.ModelsError):
        ami.check_corner_figures(figures)
    path = tmp_path / "models.json"
    path.write_text('{"corner": "tt", ')
    with pytest.raises(ami.ModelsError):
        ami.read_models(path)
    with pytest.raises(ami.ModelsError):
        ami.read_models(tmp_path / "absent.json")


# committed files against fresh figures

def written_files(folder):
    from ami import write_ami
    from ibis import write_ibis

    corners = {"tt": corner_dict("tt", 2.5, 2.0e-13, 0.19), "ss": corner_dict("ss", 2.375, 1.9e-13, 0.18),
               "ff": corner_dict("ff", 2.625, 2.1e-13, 0.20)}
    ibis_path = os.path.join(folder, "sawrex.ibs")
    ami_path = os.path.join(folder, "sawrex_rx.ami")
    write_ibis.write(corners, ibis_path)
    write_ami.write_ami(list(corners.values()), ami_path)
    return corners, ibis_path, ami_path


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_current_files_pass(tmp_path, corner):
    corners, ibis_path, ami_path = written_files(tmp_path)
    assert ami.check_committed(corners[corner], ibis_path, ami_path) == []


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_stale_fit_or_pin_fails(tmp_path, corner):
    corners, ibis_path, ami_path = written_files(tmp_path)
    fresh = json.loads(json.dumps(corners[corner]))
    fresh["ctle"][5]["zero_hz"] *= 1.01
    problems = ami.check_committed(fresh, ibis_path, ami_path)
    assert len(problems) == 1 and problems[0].startswith(os.path.relpath(ami_path, ami.ROOT))
    fresh = json.loads(json.dumps(corners[corner]))
    fresh["pin"]["gnd_clamp"][1][1] *= 1.2
    problems = ami.check_committed(fresh, ibis_path, ami_path)
    assert len(problems) == 1 and problems[0].startswith(os.path.relpath(ibis_path, ami.ROOT))


def test_missing_files_fail(tmp_path):
    problems = ami.check_committed(corner_dict(), str(tmp_path / "absent.ibs"), str(tmp_path / "absent.ami"))
    assert len(problems) == 2


# CTLE fits

class FrontEndRun:
    def __init__(self, frequency, sampler, pads):
        self.frequency = frequency
        self.sampler = sampler
        self.pads = pads


FIT = {"gain": 0.19, "zero_hz": 1.1e9, "pole_hz": 65e9, "peak_hz": 12e9, "quality": 0.7, "delay_s": 2e-12}




def exact_fits(frequency, pads, bumped=None):
    """Front-end runs whose ratio is exactly each fit, one of them with a bump near 5 GHz."""
    fits = [{"boost": boost, **FIT, "gain": 0.15 + 0.01 * boost} for boost in range(8)]
    sampler = []
    for fit in fits:
        shape = {name: value for name, value in fit.items() if name != "boost"}
        response = link.front_end_form(frequency, **shape) * pads
        if fit["boost"] == bumped:
            response = response * (1 + 0.4 * np.exp(-((frequency - 5e9) / 1e9) ** 2))
        sampler.append(response)
    return FrontEndRun(frequency, sampler, [pads] * 8), fits


def test_misfit_of_exact_fits_is_nil():
    frequency = np.logspace(7, 11, 121)
    pads = 0.5 * np.exp(-2j * np.pi * frequency * 5e-12)
    run, fits = exact_fits(frequency, pads)
    assert ami.fit_misfit(run, fits) < 1e-9


@pytest.mark.parametrize("bumped", [0, 7])
def test_misfit_is_the_worst_boost(bumped):
    # a 40% bump is 2.9 dB, wherever it sits
    frequency = np.logspace(7, 11, 121)
    pads = 0.5 * np.exp(-2j * np.pi * frequency * 5e-12)
    run, fits = exact_fits(frequency, pads, bumped)
    assert ami.fit_misfit(run, fits) == pytest.approx(20 * np.log10(1.4), abs=0.05)


def test_misfit_ignores_the_band_edges():
    frequency = np.logspace(6, 11.5, 160)
    pads = np.full(len(frequency), 0.5 + 0j)
    run, fits = exact_fits(frequency, pads)
    run.sampler[3] = run.sampler[3] * np.where((frequency < ami.FIT_LOW) | (frequency > ami.FIT_TOP), 3.0, 1.0)
    assert ami.fit_misfit(run, fits) < 1e-9


# receiver pin from an IBIS file

@pytest.fixture(scope="module")
def pin_model():
    from pyibisami.ibis.file import IBISModel

    return IBISModel(os.path.join(CASES, "ami_pin.ibs"), model_types=["Input"]).model


@pytest.mark.parametrize("corner,c_comp,bias,resistance", [
    ("tt", 200e-15, 1.7, 50.0),
    ("ss", 150e-15, 1.7, 50.0),
    ("ff", 250e-15, 1.2, 25.0),
])
def test_receiver_pin_at_each_corner(pin_model, corner, c_comp, bias, resistance):
    found = ami.receiver_pin(pin_model, corner)
    print(f"{corner}: C_comp {found[0] * 1e15:.1f} fF, {found[2]:.2f} ohm at {found[1]:.3f} V")
    assert found[0] == pytest.approx(c_comp, rel=1e-9)
    assert found[1] == pytest.approx(bias, abs=1e-3)
    assert found[2] == pytest.approx(resistance, rel=1e-3)


@pytest.mark.parametrize("corner,near,expected", [
    ("ss", 240e-15, 250e-15), ("ss", 160e-15, 150e-15), ("ff", 140e-15, 150e-15), ("ff", 260e-15, 250e-15),
    ("tt", 240e-15, 200e-15),
])
def test_c_comp_column_nearest_the_run(pin_model, corner, near, expected):
    assert ami.receiver_pin(pin_model, corner, near)[0] == pytest.approx(expected, rel=1e-9)


def test_pin_with_no_zero_current_fails():
    voltage = np.linspace(-2.5, 2.5, 11)
    with pytest.raises(ami.ModelsError):
        ami.pin_bias([(voltage, voltage * 0 + 1e-3), (voltage, voltage * 0)])
    with pytest.raises(ami.ModelsError):
        ami.pin_bias([(voltage, -(voltage - 1.0) / 50), (voltage, voltage * 0)])


# channel to the receiver pad

def test_matched_channel_agrees_with_the_model():
    # The model takes the line as 50 ohm at the transmitter pad, so the two part by the
    # channel's own reflections as the frequency rises.
    frequency = np.array([0.0, 1e8, 1e9, 4e9])
    mine = ami.SOURCE_SWING * ami.channel_with_pins(frequency, 1e-21, 50.0)
    model = link.TX_AMPLITUDE * link.pulse.source_pad(frequency, link.SOURCE_RESISTANCE, link.PAD_CAPACITANCE) \
        * link.channel_response(frequency)
    error = np.abs(mine / model - 1)[1:]
    print(f"matched channel against the model: {error}")
    assert error[:2] == pytest.approx([0.0, 0.0], abs=2e-3)
    assert error[2] < 0.02


def test_receiver_capacitance_lowers_the_top():
    frequency = np.array([1e8, 8e9])
    bare = np.abs(ami.channel_with_pins(frequency, 1e-21, 50.0))
    loaded = np.abs(ami.channel_with_pins(frequency, 400e-15, 50.0))
    assert loaded[0] == pytest.approx(bare[0], rel=1e-3)
    assert loaded[1] < 0.9 * bare[1]


def test_impulse_sums_to_the_dc_transfer():
    impulse = ami.channel_impulse(200e-15, 50.0)
    dc = ami.channel_with_pins(np.array([0.0]), 200e-15, 50.0)[0].real
    assert len(impulse) == ami.IMPULSE_UI * ami.SAMPLES_PER_UI
    assert np.sum(impulse) == pytest.approx(dc, rel=0.01)


def test_transmitter_levels_and_edges():
    first = 2 * UI
    step = ami.sample_interval()
    time_s, wave = ami.transmitter_wave([1, 1, 0], first, int(round(6 * UI / step)))
    assert np.interp(first + UI, time_s, wave) == pytest.approx(0.8)
    assert np.interp(first + 2.5 * UI, time_s, wave) == pytest.approx(-0.8)
    assert np.interp(first + 2 * UI, time_s, wave) == pytest.approx(0.0, abs=1e-9)
    assert np.interp(first + 2 * UI + 5e-12, time_s, wave) == pytest.approx(-0.4, abs=1e-9)
    assert np.interp(first - UI, time_s, wave) == 0.0


# AMI library

@pytest.fixture(scope="module")
def library(tmp_path_factory):
    import subprocess

    folder = tmp_path_factory.mktemp("ami_library")
    subprocess.run(["make", "-C", os.path.join(ami.ROOT, "ami"), f"BUILD={folder}"], check=True,
                   capture_output=True)
    return str(folder / "libsawrex_rx.so")


def flat_ami_file(folder, gain):
    """AMI file whose CTLE is the gain alone up to far above the band at every boost and corner."""
    from ami import write_ami

    corners = []
    for corner in ("tt", "ss", "ff"):
        figures = corner_dict(corner)
        for fit in figures["ctle"]:
            fit.update(gain=gain, zero_hz=1e13, pole_hz=1e13, peak_hz=1e13, quality=0.5, delay_s=0.0)
        corners.append(figures)
    path = os.path.join(folder, "sawrex_rx.ami")
    write_ami.write_ami(corners, path)
    return path


def test_ami_eye_of_a_flat_ctle_is_the_input_eye_scaled(tmp_path, library):
    bits = prbs(7, 3 * 127)
    step = ami.sample_interval()
    time_s, wave = post_cursor_wave(bits, 0.1, 0.02, UI, 10 * UI, points=ami.SAMPLES_PER_UI)
    assert time_s[1] - time_s[0] == pytest.approx(step)
    configurator = ami.configure(flat_ami_file(tmp_path, 0.5), "ss", 3)
    impulse = np.zeros(ami.IMPULSE_UI * ami.SAMPLES_PER_UI)
    impulse[0] = 1.0
    output, _ = ami.run_getwave(library, configurator, impulse, wave)
    height, width, _, _ = ami.lane_eye(time_s, output, bits, UI, 127 * UI)
    print(f"AMI eye of the flat CTLE: {height * 1e3:.2f} mV, {width:.4f} UI")
    assert height == pytest.approx(0.5 * 0.16, rel=0.01)
    assert width == pytest.approx(0.9, abs=0.01)


def test_failed_init_fails(tmp_path, library, monkeypatch):
    configurator = ami.configure(flat_ami_file(tmp_path, 0.5), "tt", 3)
    monkeypatch.setattr(ami, "SAMPLES_PER_UI", 1)
    with pytest.raises(ami.AmiError, match="AMI_Init failed"):
        ami.run_getwave(library, configurator, np.zeros(64), np.zeros(64))


def test_library_that_does_not_load_fails(tmp_path):
    broken = tmp_path / "libsawrex_rx.so"
    broken.write_text("not a library\n")
    with pytest.raises(ami.AmiError):
        ami.run_getwave(str(broken), None, np.zeros(64), np.zeros(64))
    with pytest.raises(ami.AmiError):
        ami.run_getwave(str(tmp_path / "absent.so"), None, np.zeros(64), np.zeros(64))
