# Link model tests
import math

import numpy as np
import pytest

from benches import spice
from model import blocks, codes, link, pulse

UI = codes.UNIT_INTERVAL
SAMPLER = {"instant_ps": 6.5, "sensitivity_mv": 0.4, "aperture_ps": 16.0}


def edge_times(time, response, levels):
    """Times where a rising response first crosses each fraction of its final level."""
    final = response[np.argmin(np.abs(time - 200e-12))]
    return [float(np.interp(level * final, response[time < 100e-12], time[time < 100e-12]))
            for level in levels]


# sampler window

@pytest.mark.parametrize("aperture", [8e-12, 16e-12])
def test_window_puts_the_instant_at_its_50_percent_point(aperture):
    grid = pulse.frequency_grid(25e6, 4e12)
    time, response = pulse.pulse_response(grid, link.aperture_window(grid, aperture), 1e-9, 0.01e-12)
    time = np.where(time > 20e-9, time - time[-1] - (time[1] - time[0]), time)
    order = np.argsort(time)
    time, response = time[order], response[order]
    ten, half, ninety = edge_times(time, response, (0.1, 0.5, 0.9))
    print(f"aperture {aperture * 1e12:.0f} ps: 50% at {half * 1e12:.2f} ps, 10-90% {1e12 * (ninety - ten):.2f} ps")
    assert half == pytest.approx(0.0, abs=0.2e-12)
    assert ninety - ten == pytest.approx(aperture, rel=0.03)


# front-end fit and noise gain

def test_fit_recovers_a_known_front_end():
    known = {"gain": 0.9, "zero_hz": 2e9, "pole_hz": 35e9, "peak_hz": 13e9, "quality": 0.7, "delay_s": 2e-12}
    frequency = np.logspace(7, 10.6, 120)
    fitted = link.fit_front_end(frequency, link.front_end_form(frequency, **known))
    print(f"fitted {fitted}")
    for name, value in known.items():
        assert fitted[name] == pytest.approx(value, rel=0.01)


def test_fit_of_too_few_points_fails():
    with pytest.raises(link.LinkError):
        link.fit_front_end([1e9, 2e9], [1.0, 1.0])


def test_noise_gain_is_the_ratio_at_8_ghz():
    frequency = np.array([1e9, 4e9, 16e9])
    sampler = np.array([1.0, 2.0, 4.0]) * (1 + 1j)
    pads = np.array([1.0, 1.0, 0.5]) * (1 + 1j)
    assert link.noise_gain(frequency, sampler, pads) == pytest.approx(5.0)


# building a link

def flat_front_ends(count):
    grid = link.frequency_grid()
    channel = np.exp(-2j * np.pi * grid * 1e-9) / (1 + 1j * grid / 10e9)
    return grid, channel, [np.full(len(grid), 0.5 + 0.1 * boost) for boost in range(count)]


def test_build_takes_the_sampler_figures_and_the_noise_gain():
    grid, channel, front_ends = flat_front_ends(3)
    built = link.build("test", grid, channel, front_ends, [1.0, 2.0, 3.0], SAMPLER)
    print(f"boost {built.boost}, noise {built.noise_v * 1e3:.2f} mV, centre code {built.centre_code()}")
    assert built.boost == 2
    assert built.noise_v == pytest.approx(3e-3)
    assert (built.instant_s, built.aperture_s, built.sensitivity_v) == pytest.approx((6.5e-12, 16e-12, 0.4e-3))
    assert 0 <= built.centre_code() < 64
    assert abs(built.eye_centre_s - built.peak_s) < UI / 4


@pytest.mark.parametrize("name", ["instant_ps", "sensitivity_mv", "aperture_ps"])
def test_missing_sampler_figure_fails(name):
    grid, channel, front_ends = flat_front_ends(1)
    figures = {key: value for key, value in SAMPLER.items() if key != name}
    with pytest.raises(link.LinkError, match=name):
        link.build("test", grid, channel, front_ends, [1.0], figures)


def test_front_ends_without_noise_gains_fail():
    grid, channel, front_ends = flat_front_ends(2)
    with pytest.raises(link.LinkError):
        link.build("test", grid, channel, front_ends, [1.0], SAMPLER)


def test_centre_code_follows_the_lane_clock():
    # a data instant at offset + code UI/64 + instant must meet the eye centre, modulo a UI
    grid, channel, front_ends = flat_front_ends(1)
    built = link.build("test", grid, channel, front_ends, [1.0], SAMPLER)
    instant = built.clock_offset_s + codes.code_delay(built.centre_code()) + built.instant_s
    miss = (instant - built.eye_centre_s + UI / 2) % UI - UI / 2
    assert abs(miss) <= codes.CODE_STEP / 2 + 1e-15


def test_typical_link():
    typical = link.typical()
    print(f"typical: boost {typical.boost}, noise {typical.noise_v * 1e3:.2f} mV, "
          f"eye {typical.eye_height_v * 1e3:.0f} mV {typical.eye_width_ui:.3f} UI, code {typical.centre_code()}")
    assert typical.boost == 3
    assert typical.noise_v == pytest.approx(1e-3 * link.TYPICAL_NOISE_GAIN)
    assert typical.jitter_s == pytest.approx(0.6e-12)
    # the block run's own response gave 121.7 mV and 0.817 UI at boost 3
    assert 0.11 < typical.eye_height_v < 0.14
    assert 0.77 < typical.eye_width_ui < 0.87


def test_lane_clock_constant():
    # the lane bench launches bit 0 at one UI and its pair 0 crossings sit at 125 ps + n 250 ps
    assert codes.FIRST_CROSSING_AFTER_LAUNCH == pytest.approx(62.5e-12)


# block runs

# a flat samp_master as an extraction writes it, with one device on a net of its own
EXTRACTED_MASTER = """.subckt samp_master dp dn ckp ckn qp qn t0 t1 t2 t3 t4 vbh vgn vcc vdd vss
XQ7 qp dp xq1_e vss npn13g2 nx=1
X3 xq1_e vgn vss vss sg13_lv_nmos w=4u l=0.5u
Cw0 qp xq1_e 1.2e-16
.ends samp_master
"""


def test_sampler_deck_stops_before_the_trim_search_with_probes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED_MASTER)

    class Corner:
        name = "tt"
        header = "header.spice"
        folder = str(tmp_path)

    Corner.netlist = str(netlist)
    with open(f"{blocks.ROOT}/benches/sampler.sp") as handle:
        text = handle.read()
    deck = blocks.sampler_model_deck(Corner, text)
    transients = sum(1 for line in deck.split("\n") if line.strip().startswith("tran "))
    probes = deck.count("let stress_top = vecmax(stress_vce)")
    print(f"{transients} transients, {probes} probe blocks")
    assert "trim thresholds" not in deck
    assert transients > 0 and probes == transients

    # the master's probes are those of the run's netlist, not of analog/
    print("deck: checking that the master is probed as the run's netlist holds it")
    assert "v(mqp) - v(xmas.xq1_e)" in deck
    assert "v(xmas.ea)" not in deck and "v(xmas.tail)" not in deck
    for name in blocks.SAMPLER_FIGURES + ("vce_peak_v", "lv_peak_v"):
        assert f'echo "{name} = $&{name}"' in deck


def test_sampler_deck_without_its_cut_fails(tmp_path):
    class Corner:
        name = "tt"
        header = "header.spice"
        netlist = "cells.spice"
        folder = str(tmp_path)

    with pytest.raises(spice.SimulationError):
        blocks.sampler_model_deck(Corner, "title\n.param instant_only = 0\n.control\n.endc\n")


def test_missing_stress_figure_fails():
    with pytest.raises(spice.SimulationError, match="lv_peak_v"):
        blocks.stress_peaks("vce_peak_v = 1.2\n", "deck.sp")
    assert blocks.stress_peaks("vce_peak_v = 1.2\nlv_peak_v = 0.9\n", "deck.sp") == {
        "vce_peak_v": 1.2, "lv_peak_v": 0.9}


def test_link_rejects_bad_figures():
    pulse_v = np.zeros(10)
    with pytest.raises(link.LinkError):
        link.Link("x", 0, 1e-12, 0.0, pulse_v, pulse_v, 0.0, math.nan, 1e-12, 1e-3, eye_centre_s=0.0)
    with pytest.raises(link.LinkError):
        link.Link("x", 0, 1e-12, 0.0, pulse_v, pulse_v[:5], 0.0, 0.0, 1e-12, 1e-3, eye_centre_s=0.0)


# the latency deck beside the block runs

def test_start_bench_keeps_the_latency_deck_result(monkeypatch, tmp_path, capsys):
    print("with latency set, the latency deck's result is kept on the link and printed")
    typical = link.typical()
    measured = {"latency_s": 5.1e-9, "cycles": 2, "fraction": 1.275, "cpu_s": 60.0}
    calls = []

    def side_by_side(*steps):
        calls.append([step[0].__name__ for step in steps])
        return ["sampler", ("front end", measured)]

    monkeypatch.setattr(spice, "side_by_side", side_by_side)
    monkeypatch.setattr(link, "at_corner", lambda corner, runs=None: typical)
    corner = type("Corner", (), {"name": "tt", "folder": str(tmp_path)})
    found, _, _ = link.start_bench(corner, "probe", latency=True)
    assert calls == [["sampler_figures", "front_end_and_latency"]]
    assert found.latency is measured
    assert "5.100 ns" in capsys.readouterr().out


def test_start_bench_stops_when_the_latency_deck_fails(monkeypatch, tmp_path):
    from benches.demux_timing import TimingError

    def side_by_side(*steps):
        raise TimingError("CLK250 never moves")

    monkeypatch.setattr(spice, "side_by_side", side_by_side)
    corner = type("Corner", (), {"name": "tt", "folder": str(tmp_path)})
    assert link.start_bench(corner, "probe", latency=True) is None
