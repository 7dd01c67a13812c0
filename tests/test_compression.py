# Compression and peak measurement tests
import math

import numpy as np
import pytest

from benches import compression

FREQUENCY = 1e9


def growing_sine(start=0.002, stop=1.0, count=30, points=200, delay=0.5e-9):
    """Sine at FREQUENCY from `start` to `stop` amplitude over `count` cycles, zero before."""
    length = delay + (count + 0.25) / FREQUENCY
    time = np.linspace(0, length, int(length * FREQUENCY * points) + 1)
    rate = math.log(stop / start) * FREQUENCY / count
    running = np.clip(time - delay, 0, None)
    wave = start * np.exp(rate * running) * np.sin(2 * np.pi * FREQUENCY * running)
    return time, wave


def limiter(wave, gain, ceiling):
    return ceiling * np.tanh(gain * wave / ceiling)


def tanh_point(gain, ceiling, drop_db=1.0):
    """Input amplitude where ceiling*tanh(gain*a/ceiling) falls drop_db below gain*a."""
    low, high = 1e-6, 10.0
    target = 10 ** (-drop_db / 20)
    for _ in range(200):
        middle = 0.5 * (low + high)
        if math.tanh(middle) / middle > target:
            low = middle
        else:
            high = middle
    return low * ceiling / gain


def write_tables(folder, sweep, lane, log="cpu_s = 12.5\n"):
    for name, (time, pad, out) in (("compression.tsv", sweep), ("lane.tsv", lane)):
        rows = "\n".join(f" {t:.10e} {p:.10e} {o:.10e}" for t, p, o in zip(time, pad, out))
        (folder / name).write_text(" time pad out\n" + rows + "\n")
    (folder / "run.log").write_text(log)


# compression point

@pytest.mark.parametrize("gain, ceiling", [(0.5, 0.15), (2.0, 0.3)])
def test_tanh_limiter_gives_its_known_point(gain, ceiling):
    print(f"tanh limiter, gain {gain}, ceiling {ceiling} V")
    time, pad = growing_sine()
    point, output, small = compression.compression_point(time, pad, limiter(pad, gain, ceiling))
    expected = tanh_point(gain, ceiling)
    assert point == pytest.approx(expected, rel=0.02)
    assert small == pytest.approx(gain, rel=0.005)
    assert output == pytest.approx(expected * gain * 10 ** (-1 / 20), rel=0.02)


def test_inverting_stage_gives_the_same_point():
    print("inverted limiter output")
    time, pad = growing_sine()
    upright = compression.compression_point(time, pad, limiter(pad, 1.0, 0.2))
    inverted = compression.compression_point(time, pad, -limiter(pad, 1.0, 0.2))
    assert inverted == pytest.approx(upright, rel=1e-6)


def test_swapped_input_and_output_is_refused():
    print("output handed in as the input")
    time, pad = growing_sine()
    out = limiter(pad, 1.0, 0.2)
    with pytest.raises(compression.MeasurementError):
        compression.compression_point(time, out, pad)


def test_a_linear_stage_has_no_point():
    print("linear stage")
    time, pad = growing_sine()
    with pytest.raises(compression.MeasurementError, match="no 1 dB compression"):
        compression.compression_point(time, pad, 0.7 * pad)


def test_garbled_inputs_fail():
    print("flat, short and NaN inputs")
    time, pad = growing_sine()
    with pytest.raises(compression.MeasurementError, match="zero"):
        compression.compression_point(time, 0 * pad, pad)
    with pytest.raises(compression.MeasurementError, match="whole cycles"):
        compression.compression_point(time[:300], pad[:300], pad[:300])
    broken = pad.copy()
    broken[100] = np.nan
    with pytest.raises(compression.MeasurementError, match="NaN"):
        compression.compression_point(time, broken, pad)
    with pytest.raises(compression.MeasurementError, match="equal"):
        compression.compression_point(time, pad[:-1], pad)


def test_cycles_ignore_noise_before_the_start():
    print("noise before the sine")
    time, pad = growing_sine()
    noisy = pad + 1e-9 * np.sin(2 * np.pi * 37e9 * time)
    assert len(compression.cycles(time, noisy)) == len(compression.cycles(time, pad)) == 29


# peaks

@pytest.mark.parametrize("high, low", [(0.30, -0.25), (0.25, -0.30)])
def test_peak_takes_either_polarity(high, low):
    print(f"peaks {high} and {low}")
    time = np.linspace(0, 1e-9, 101)
    signal = np.interp(time, [0, 0.3e-9, 0.6e-9, 1e-9], [0, high, low, 0])
    assert compression.peak(time, signal) == pytest.approx(max(high, -low), rel=1e-9)


# bench figures

def test_figures_from_a_run_folder(tmp_path):
    print("whole run folder")
    time, pad = growing_sine()
    lane_time = np.linspace(0, 2e-9, 401)
    lane_pad = 0.2 * np.sin(2 * np.pi * 1e9 * lane_time)
    write_tables(tmp_path, (time, pad, limiter(pad, 1.0, 0.2)), (lane_time, lane_pad, 0.5 * lane_pad))
    found = compression.figures(str(tmp_path))
    expected = tanh_point(1.0, 0.2)
    assert found["comp_in_mv"] == pytest.approx(expected * 1e3, rel=0.02)
    assert found["lane_pad_peak_mv"] == pytest.approx(200, rel=1e-3)
    assert found["lane_out_peak_mv"] == pytest.approx(100, rel=1e-3)
    assert found["comp_in_margin_db"] == pytest.approx(20 * math.log10(expected / 0.2), abs=0.2)
    assert found["comp_gain_db"] == pytest.approx(0.0, abs=0.05)


def test_run_without_cpu_time_fails(tmp_path):
    print("run log without cpu_s")
    time, pad = growing_sine()
    write_tables(tmp_path, (time, pad, limiter(pad, 1.0, 0.2)), (time, pad, pad), log="cpu_s = \n")
    with pytest.raises(compression.MeasurementError, match="cpu_s"):
        compression.figures(str(tmp_path))


def test_missing_table_fails(tmp_path, capsys, monkeypatch):
    print("missing lane table")
    time, pad = growing_sine()
    write_tables(tmp_path, (time, pad, limiter(pad, 1.0, 0.2)), (time, pad, pad))
    (tmp_path / "lane.tsv").unlink()
    monkeypatch.setattr("sys.argv", ["compression.py", "--folder", str(tmp_path)])
    assert compression.main() == 1
    assert "no table" in capsys.readouterr().err
