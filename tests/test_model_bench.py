# Model bench tests
import numpy as np
import pytest

from model import bench, stat
from model.link import Link

UI = 62.5e-12


def square_link():
    """Link whose sampled pulse is 1 V for exactly one UI after the launch."""
    pulse = np.zeros(257)
    pulse[64:128] = 1.0
    return Link(corner="test", boost=0, time_step_s=UI / 64, start_s=-UI, pulse_v=pulse,
                sampled_v=pulse, instant_s=0.0, sensitivity_v=0.0, aperture_s=1e-12,
                noise_v=2e-3, jitter_s=0.0, eye_centre_s=UI / 2)


def known_eye():
    phases = np.arange(-8, 9) * 4e-12
    ber = np.where(np.abs(phases) < 20e-12, 1e-20, 0.1)
    return stat.Eye(phases, ber, 0.2, -20e-12, 20e-12, 0.0, UI)


def test_bathtub_table_reads_back(tmp_path):
    path = tmp_path / bench.BATHTUB_TABLE
    bench.write_bathtub(path, known_eye(), square_link())
    walls, rows = bench.read_bathtub(str(path))
    print(f"walls {walls}, {len(rows)} rows")
    assert walls == pytest.approx([-20e-12, 20e-12])
    assert rows[0, 1] == pytest.approx(-32e-12 / UI, abs=1e-5)
    assert rows[8, 2] == pytest.approx(1e-20)


def test_bathtub_plot_is_drawn(tmp_path):
    bench.write_bathtub(tmp_path / bench.BATHTUB_TABLE, known_eye(), square_link())
    target = tmp_path / "bathtub.png"
    bench.draw_bathtub(str(tmp_path), str(target))
    assert target.stat().st_size > 1000


@pytest.mark.parametrize("text", ["", "# walls at 1e-12: 1e-12\n1e-12\t0.1\t1e-3\n",
                                  "# walls at 1e-12: -1e-11 1e-11 s\n1e-12\tnone\t1e-3\n"])
def test_missing_or_garbled_bathtub_fails(tmp_path, text):
    path = tmp_path / bench.BATHTUB_TABLE
    path.write_text(text)
    with pytest.raises(SystemExit):
        bench.read_bathtub(str(path))
    with pytest.raises(SystemExit):
        bench.read_bathtub(str(tmp_path / "none.tsv"))


def test_loop_runs_with_the_measured_latency(monkeypatch, tmp_path):
    from model import loop, receiver

    print("the loop on the model takes the latency deck's count of CLK250 cycles")
    seen = {}

    def run(folder, scenario):
        seen.update(scenario)
        cycles = bench.LOOP_CYCLES
        return {"trace": {"code": np.zeros(cycles, dtype=int), "phase_error_ui": np.zeros(cycles)},
                "final": {"state": "READY"}}

    monkeypatch.setattr(loop, "run", run)
    monkeypatch.setattr(receiver, "replay", lambda link, codes, errors, ppm: (np.full(len(codes), -0.1),
                                                                              np.full(len(codes), 0.1)))
    for cycles in (3, 1):
        bench.loop_spread(square_link(), str(tmp_path / "link.npz"), str(tmp_path), cycles)
        assert seen["demux_latency"] == cycles
