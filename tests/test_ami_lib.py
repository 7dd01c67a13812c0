# IBIS-AMI library tests
import ctypes
import re
import subprocess
from ctypes import byref, c_double
from pathlib import Path

import numpy as np
import pytest
from pyibisami.ami.configurator import AMIParamConfigurator
from pyibisami.ami.model import AMIModel, AMIModelInitializer

from ami import write_ami
from benches.prbs import prbs
from model.link import TYPICAL_FRONT_END, front_end_form
from model.receiver import group_votes, window_call

ROOT = Path(__file__).resolve().parent.parent
UI = 62.5e-12
PHASE_MASK = (1 << 24) - 1

# Front end as flat as a gain of 1 to beyond 1 THz, so that the samplers read the input
FLAT = {"gain": 1.0, "zero_hz": 1e13, "pole_hz": 1e13, "peak_hz": 1e13, "quality": 0.7, "delay_s": 0.0}


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ami_build")
    print(f"building the AMI library in {folder}", flush=True)
    result = subprocess.run(["make", "-C", str(ROOT / "ami"), f"BUILD={folder}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    path = folder / "libsawrex_rx.so"
    assert path.is_file()
    return str(path)


def parameters(fits=None, boost=4, kp_shift=6, ki_shift=13, latency_cycles=2):
    fits = fits or [TYPICAL_FRONT_END] * 8
    return {"root_name": "sawrex_rx", "boost": boost, "kp_shift": kp_shift, "ki_shift": ki_shift,
            "latency_cycles": latency_cycles,
            "ctle": {f"boost_{code}": dict(fit) for code, fit in enumerate(fits)}}


def start(library, settings, samples_a_ui, impulse=None):
    step = UI / samples_a_ui
    if impulse is None:
        impulse = np.zeros(128)
        impulse[0] = 1.0 / step
    initializer = AMIModelInitializer(settings, bit_time=c_double(UI), sample_interval=c_double(step),
                                      row_size=len(impulse))
    initializer.channel_response = impulse
    model = AMIModel(library)
    model.initialize(initializer)
    return model


def run_wave(model, wave, chunk):
    """GetWave over the wave in chunks: output, clock times before each -1, and each call's output string."""
    output = []
    clocks = []
    strings = []
    room = (ctypes.c_double * (chunk + 8))()
    for first in range(0, len(wave), chunk):
        piece = (ctypes.c_double * len(wave[first:first + chunk]))(*wave[first:first + chunk])
        status = model._amiGetWave(byref(piece), len(piece), byref(room), byref(model._ami_params_out),
                                   model._ami_mem_handle)
        assert status == 1, model.ami_params_out
        output.extend(piece)
        times = list(room[:len(piece) + 1])
        clocks.extend(times[:times.index(-1.0)])
        strings.append(model.ami_params_out)
    return np.array(output), np.array(clocks), strings


def field(text, name):
    found = re.search(rf"\({name}((?: [^()]+)*)\)", text)
    assert found, f"{name} is missing from {text}"
    return found.group(1).split()


# Init: the CTLE at the chosen boost against the Python form

def test_init_applies_the_chosen_boost_fit(library):
    fits = [dict(TYPICAL_FRONT_END, gain=0.1 * (code + 1), delay_s=(2 + code) * 1e-12) for code in range(8)]
    samples_a_ui = 32
    step = UI / samples_a_ui
    impulse = np.zeros(4096)
    impulse[0] = 1.0 / step
    model = start(library, parameters(fits, boost=5), samples_a_ui, impulse)
    print(model.msg.decode(), flush=True)

    response = np.array(model.initOut) * step
    frequency = np.fft.rfftfreq(len(response), step)
    measured = np.fft.rfft(response)
    band = (frequency > 0) & (frequency <= 16e9)
    form = front_end_form(frequency, **fits[5])
    hold = np.sinc(frequency * step) ** 2

    # DC gain of boost 5 alone
    assert measured[0].real == pytest.approx(0.6, rel=1e-4)

    # Magnitude within 0.05 dB of the form to 16 GHz, and within 1e-3 dB of the form with its triangle hold
    error_db = 20 * np.log10(np.abs(measured[band]) / np.abs(form[band]))
    assert np.max(np.abs(error_db)) < 0.05
    held_db = 20 * np.log10(np.abs(measured[band]) / np.abs(form[band] * hold[band]))
    assert np.max(np.abs(held_db)) < 1e-3

    # Delay within 0.01 ps of the fit's, which is 7 ps at boost 5
    delay_error = -np.angle(measured[band] / form[band]) / (2 * np.pi * frequency[band])
    assert np.max(np.abs(delay_error)) < 0.01e-12


def test_init_filters_every_aggressor_row(library):
    samples_a_ui = 16
    step = UI / samples_a_ui
    rows = np.zeros((2, 512))
    rows[0, 0] = 1.0 / step
    rows[1, 10] = -2.0 / step
    initializer = AMIModelInitializer(parameters(), bit_time=c_double(UI), sample_interval=c_double(step),
                                      row_size=512, num_aggressors=1)
    initializer.channel_response = rows.reshape(-1)
    # pyibis-ami sets the row size to the whole matrix with the response, so set it back
    initializer.row_size = 512
    model = AMIModel(library)
    model.initialize(initializer)
    through, aggressor = np.array(model.initOut).reshape(2, 512)
    assert np.allclose(aggressor[10:], -2.0 * through[:-10], atol=1e-9 * np.abs(through).max())


# GetWave: the vote rule against model/receiver.py

def sampled_wave(data, edges, samples_a_ui):
    """Wave whose data instants read `data` and edge instants read `edges` at rotator code 0.

    Data bit k is read one UI after time zero plus k UI, and its edge half a UI later.
    """
    count = len(data) * samples_a_ui + 2 * samples_a_ui
    index = np.arange(count) - samples_a_ui + samples_a_ui // 4
    bit = np.clip(index // samples_a_ui, 0, len(data) - 1)
    edge_half = (index % samples_a_ui) >= samples_a_ui // 2
    level = np.where(edge_half, edges[bit], data[bit])
    return 0.1 * (2.0 * level - 1.0)


def reference_calls(data, edges, frames):
    calls = []
    last_call = 0
    for frame in range(frames):
        bits = data[64 * frame: 64 * frame + 64].reshape(16, 4)
        edge_bits = edges[64 * frame: 64 * frame + 64].reshape(16, 4)
        following = np.append(bits[1:, 0], data[64 * frame + 64])
        votes, transitions = group_votes(bits, edge_bits, following)
        word = 0
        for group in range(16):
            last_call = window_call(votes[group], transitions[group], last_call)
            word |= last_call << group
        calls.append((word, votes, transitions))
    return calls


def test_getwave_vote_rule_matches_the_model(library):
    samples_a_ui = 8
    frames = 40
    generator = np.random.default_rng(7)
    data = generator.integers(0, 2, 64 * frames + 64)
    edges = generator.integers(0, 2, 64 * frames + 64)

    # Quiet groups, so that the toggle is reached, and groups all early or all late
    data[64:136] = 1
    data[200:264:2] = 0
    data[201:264:2] = 1
    edges[200:232] = data[200:232]
    edges[232:264] = 1 - data[232:264]

    model = start(library, parameters([FLAT] * 8, kp_shift=15, ki_shift=15), samples_a_ui)
    _, _, strings = run_wave(model, sampled_wave(data, edges, samples_a_ui), 512)
    words = [int(word) for text in strings for word in field(text, "call_words")]
    assert len(words) >= frames
    reference = reference_calls(data, edges, frames)
    print(f"{frames} frames of calls compared with model/receiver.py", flush=True)

    # Every branch of the rule is reached
    votes = np.concatenate([entry[1] for entry in reference])
    transitions = np.concatenate([entry[2] for entry in reference])
    assert (votes > 0).any() and (votes < 0).any()
    assert ((votes == 0) & (transitions > 0)).any()
    assert (transitions == 0).sum() >= 4
    assert words[:frames] == [entry[0] for entry in reference]


def test_getwave_calls_early_clock_up_and_late_clock_down(library):
    samples_a_ui = 8
    data = np.tile([1, 0], 64 * 12)
    for late, expected in ((False, 0xFFFF), (True, 0)):
        edges = 1 - data if late else data.copy()
        model = start(library, parameters([FLAT] * 8, kp_shift=15, ki_shift=15), samples_a_ui)
        _, _, strings = run_wave(model, sampled_wave(data, edges, samples_a_ui), 512)
        words = [int(word) for text in strings for word in field(text, "call_words")]
        assert words[:10] == [expected] * 10


# CDR filter against the RTL's arithmetic

def rtl_filter(balances, kp_shift, ki_shift):
    """Phase and frequency registers of rtl/cdr_filter.sv after each 125 MHz cycle."""
    phase = 0
    frequency = 0
    codes = []
    frequencies = []
    for balance in balances:
        proportional = 0 if kp_shift == 15 else (balance << 16) >> kp_shift
        integral = 0 if ki_shift == 15 else (balance << 16) >> ki_shift
        phase = (phase + (proportional & PHASE_MASK) + (frequency & PHASE_MASK)) & PHASE_MASK
        frequency = max(-524288, min(524287, frequency + integral))
        codes.append(phase >> 16)
        frequencies.append(frequency)
    return codes, frequencies


def library_filter(library, balances, kp_shift, ki_shift):
    handle = ctypes.CDLL(library)
    handle.sawrex_loop_filter.restype = ctypes.c_long
    count = len(balances)
    codes = (ctypes.c_int * count)()
    frequencies = (ctypes.c_int * count)()
    status = handle.sawrex_loop_filter(kp_shift, ki_shift, (ctypes.c_int * count)(*balances),
                                       ctypes.c_long(count), codes, frequencies)
    assert status == 1
    return list(codes), list(frequencies)


def test_loop_filter_step_signs_and_wrap(library):
    # One up word at Kp = 2^-2 moves 8 codes up, one down word wraps to 248
    assert library_filter(library, [32], 2, 15) == ([8], [0])
    assert library_filter(library, [-32], 2, 15) == ([248], [0])

    # The phase steps with the old frequency, then the frequency, 2 codes at Ki = 2^-4
    assert library_filter(library, [32, 0, 0], 15, 4) == ([0, 2, 4], [131072] * 3)
    assert library_filter(library, [-32, 0, 0], 15, 4) == ([0, 254, 252], [-131072] * 3)

    # The frequency register saturates at 8 codes a cycle either way
    _, frequencies = library_filter(library, [32] * 20, 15, 0)
    assert frequencies[-1] == 524287
    _, frequencies = library_filter(library, [-32] * 20, 15, 0)
    assert frequencies[-1] == -524288


def test_loop_filter_matches_rtl_arithmetic(library):
    generator = np.random.default_rng(3)
    balances = [int(value) for value in generator.integers(-32, 33, 3000)]
    balances[:400] = [32] * 200 + [-31] * 200
    for kp_shift, ki_shift in ((6, 13), (0, 4), (3, 15), (15, 9)):
        assert library_filter(library, balances, kp_shift, ki_shift) == rtl_filter(balances, kp_shift, ki_shift)


def pipeline_codes(frames, kp_shift, ki_shift, latency_cycles):
    """Code that each frame is sampled with, as the library orders the words and the filter."""
    balances = [2 * (bin(frames[2 * word]).count("1") + bin(frames[2 * word + 1]).count("1")) - 32
                for word in range(len(frames) // 2)]
    steps, _ = rtl_filter(balances, kp_shift, ki_shift)
    codes = []
    for frame in range(len(frames)):
        applied = [word for word in range(len(balances)) if 2 * word + latency_cycles + 5 <= frame]
        codes.append(steps[applied[-1]] if applied else 0)
    return codes


@pytest.mark.parametrize("latency_cycles", [2, 3])
def test_filter_pipeline_matches_the_rtl_in_icarus(tmp_path, monkeypatch, latency_cycles):
    import json

    from cocotb_tools.runner import get_results, get_runner

    generator = np.random.default_rng(11)
    frames = [int(value) for value in generator.integers(0, 1 << 16, 160)]
    frames[:24] = [0xFFFF] * 12 + [0] * 4 + [0xFFFF] * 8
    case = {"frames": frames, "latency_cycles": latency_cycles, "kp_shift": 2, "ki_shift": 7,
            "output": str(tmp_path / "codes.json")}

    print(f"running widen and cdr_filter in Icarus at a latency of {latency_cycles}", flush=True)
    runner = get_runner("icarus")
    sources = [ROOT / "rtl" / "widen.sv", ROOT / "rtl" / "cdr_filter.sv", ROOT / "tests" / "cases" / "ami_filter_top.sv"]
    runner.build(sources=sources, hdl_toplevel="ami_filter_top", build_args=["-g2012"],
                 build_dir=tmp_path / "sim_build", timescale=("1ns", "1ps"), log_file=tmp_path / "build.log")
    # The runner hands the simulator this process's module path
    monkeypatch.syspath_prepend(str(ROOT / "tests" / "cases"))
    environment = {"AMI_FILTER_CASE": json.dumps(case), "COCOTB_REWRITE_ASSERTION_FILES": "ami_filter_cocotb.py"}
    results = tmp_path / "results.xml"
    runner.test(test_module="ami_filter_cocotb", hdl_toplevel="ami_filter_top", build_dir=tmp_path / "sim_build",
                test_dir=tmp_path, results_xml=str(results), extra_env=environment, log_file=tmp_path / "sim.log")
    assert get_results(results) == (1, 0)

    codes = json.loads((tmp_path / "codes.json").read_text())
    assert len(set(codes)) > 10
    assert codes == pipeline_codes(frames, 2, 7, latency_cycles)


@pytest.mark.parametrize("latency_cycles", [2, 3])
def test_first_code_change_waits_for_the_latency(library, latency_cycles):
    samples_a_ui = 8
    data = np.tile([1, 0], 64 * 12)
    model = start(library, parameters([FLAT] * 8, kp_shift=0, ki_shift=15, latency_cycles=latency_cycles),
                  samples_a_ui)
    _, _, strings = run_wave(model, sampled_wave(data, data, samples_a_ui), 512)
    moved = [int(field(text, "frames")[0]) for text in strings if int(field(text, "code")[0]) != 0]

    # Frames 0 and 1 form the first word, which reaches the phase five cycles after frame 0
    # beside the latency
    assert moved[0] == latency_cycles + 5


# Clock times under a frequency offset

@pytest.mark.parametrize("ppm", [200.0, -200.0])
def test_clock_times_track_200_ppm(library, ppm):
    samples_a_ui = 8
    step = UI / samples_a_ui
    bits = 280_000
    period = UI / (1 + ppm * 1e-6)
    symbols = 2.0 * np.resize(prbs(7, 127), bits) - 1.0
    time = np.arange(int((bits - 2) * period / step)) * step
    wave = 0.2 * symbols[(time / period).astype(np.int64)]

    model = start(library, parameters(), samples_a_ui)
    print(f"running {bits} bits at {ppm:+.0f} ppm through GetWave", flush=True)
    _, clocks, strings = run_wave(model, wave, 8192)
    assert len(clocks) > 0.98 * len(wave) / samples_a_ui
    assert np.all(np.diff(clocks) > 0)

    # The frequency register holds 1.64 codes a cycle against the offset
    frequency = float(field(strings[-1], "frequency_codes")[0])
    expected = -ppm * 1e-6 * 128 * 64
    assert frequency == pytest.approx(expected, abs=0.15)

    # The last 50,000 clock times follow the data's period and hold their place in the bit
    tail = clocks[-50_000:]
    slope = np.polyfit(np.arange(len(tail)), tail, 1)[0]
    assert slope == pytest.approx(period, rel=2e-5)
    place = ((tail - tail[0]) - np.round((tail - tail[0]) / period) * period) / UI
    assert np.ptp(place) < 0.3


# Garbled parameter strings

def garbled_cases():
    good = parameters()
    cases = {
        "an open parenthesis": dict(good, root_name="sawrex_rx ("),
        "a boost that is no number": dict(good, boost="four"),
        "a boost out of range": dict(good, boost=9),
        "an unknown parameter": dict(good, gain_db=3),
        "no ctle table": {key: value for key, value in good.items() if key != "ctle"},
        "a missing boost fit": dict(good, ctle={key: value for key, value in good["ctle"].items()
                                                 if key != "boost_5"}),
        "a fit lacking its delay": dict(good, ctle=dict(good["ctle"], boost_2={
            key: value for key, value in good["ctle"]["boost_2"].items() if key != "delay_s"})),
        "a negative gain": dict(good, ctle=dict(good["ctle"], boost_4=dict(TYPICAL_FRONT_END, gain=-0.2))),
    }
    return list(cases.items())


@pytest.mark.parametrize("case, settings", garbled_cases(), ids=[case for case, _ in garbled_cases()])
def test_garbled_parameters_fail_init(library, case, settings):
    model = start(library, settings, 16)
    message = model.msg.decode()
    print(f"{case}: {message}", flush=True)
    assert message.startswith("Sawrex receiver: AMI_Init failed:")
    assert not model._ami_mem_handle.value

    # GetWave refuses to run without a model
    wave = (ctypes.c_double * 64)()
    room = (ctypes.c_double * 16)()
    assert model._amiGetWave(byref(wave), 64, byref(room), byref(model._ami_params_out), None) == 0


def test_init_returns_zero_on_a_garbled_string(library):
    handle = ctypes.CDLL(library)
    handle.AMI_Init.restype = ctypes.c_long
    impulse = (ctypes.c_double * 16)()
    out = ctypes.c_char_p()
    memory = ctypes.c_void_p()
    message = ctypes.c_char_p()
    status = handle.AMI_Init(impulse, ctypes.c_long(16), ctypes.c_long(0), c_double(UI / 16), c_double(UI),
                             b"(sawrex_rx (boost 4)", byref(out), byref(memory), byref(message))
    assert status == 0
    assert memory.value is None
    assert b"ends inside" in message.value


# The .ami file

def corner_figures(scale, corner, latency=2):
    return {"corner": corner, "latency_cycles": latency,
            "ctle": [{"boost": code, **{name: value * scale * (1 + 0.02 * code)
                                         for name, value in TYPICAL_FRONT_END.items()}}
                     for code in range(8)]}


def test_ami_file_round_trip_and_check(tmp_path):
    path = tmp_path / "sawrex_rx.ami"
    figures = [corner_figures(1.0, "tt"), corner_figures(0.9, "ss", 3), corner_figures(1.1, "ff")]
    write_ami.write_ami(figures, path)
    stored = write_ami.read_ami(path)
    assert stored["ss"]["latency_cycles"] == 3
    assert stored["ff"]["ctle"][7]["peak_hz"] == pytest.approx(TYPICAL_FRONT_END["peak_hz"] * 1.1 * 1.14, rel=1e-5)
    for figure in figures:
        assert write_ami.compare(figure, path) == []

    # A change of 1e-6 passes, 1% either way fails, and so does another latency
    nudged = corner_figures(1.0 + 1e-6, "tt")
    assert write_ami.compare(nudged, path) == []
    for factor in (1.01, 0.99):
        changed = corner_figures(1.0, "tt")
        changed["ctle"][3]["quality"] *= factor
        problems = write_ami.compare(changed, path)
        assert len(problems) == 1 and "boost 3 response" in problems[0]
    assert write_ami.compare(corner_figures(0.9, "ss", 2), path)


def test_ami_file_check_follows_the_response_not_an_ill_conditioned_parameter(tmp_path):
    print("AMI file check: a pole moved far above the band passes, a gain 0.5% off fails")
    path = tmp_path / "sawrex_rx.ami"
    figures = [corner_figures(1.0, "tt"), corner_figures(0.9, "ss"), corner_figures(1.1, "ff")]
    for figure in figures:
        figure["ctle"][2]["pole_hz"] = 1e13
    write_ami.write_ami(figures, path)

    # the pole at the 10 THz bound moves 5% and barely changes the response below 40 GHz
    moved = corner_figures(1.0, "tt")
    moved["ctle"][2]["pole_hz"] = 0.95e13
    assert write_ami.compare(moved, path) == []

    # a gain 0.5% off fails in either direction
    for factor in (1.005, 0.995):
        changed = corner_figures(1.0, "tt")
        changed["ctle"][2]["pole_hz"] = 1e13
        changed["ctle"][5]["gain"] *= factor
        problems = write_ami.compare(changed, path)
        assert len(problems) == 1 and "boost 5 response" in problems[0]


def test_ami_file_refuses_incomplete_figures(tmp_path):
    path = tmp_path / "sawrex_rx.ami"
    with pytest.raises(write_ami.AmiFileError, match="no figures for ff"):
        write_ami.write_ami([corner_figures(1.0, "tt"), corner_figures(0.9, "ss")], path)
    broken = corner_figures(1.0, "ff")
    del broken["ctle"][6]["zero_hz"]
    with pytest.raises(write_ami.AmiFileError, match="boost 6 has no finite zero_hz"):
        write_ami.write_ami([corner_figures(1.0, "tt"), corner_figures(0.9, "ss"), broken], path)
    assert not path.exists()

    # A file with its generated line removed, or cut short, is refused
    write_ami.write_ami([corner_figures(1.0, "tt"), corner_figures(0.9, "ss"), corner_figures(1.1, "ff")], path)
    text = path.read_text()
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith(write_ami.GENERATED)))
    with pytest.raises(write_ami.AmiFileError, match="generated"):
        write_ami.read_ami(path)
    path.write_text(text[: len(text) // 2])
    with pytest.raises(write_ami.AmiFileError):
        write_ami.read_ami(path)
    with pytest.raises(write_ami.AmiFileError, match="no AMI file"):
        write_ami.read_ami(tmp_path / "missing.ami")


@pytest.mark.parametrize("corner", ["typ", "min", "max"])
def test_committed_ami_file_loads_in_pyibis_ami(library, corner):
    configurator = AMIParamConfigurator((ROOT / "ami" / "sawrex_rx.ami").read_text())
    configurator.sim_corner = corner
    step = UI / 16
    impulse = np.zeros(256)
    impulse[0] = 1.0 / step
    initializer = configurator.get_init(UI, step, impulse, ami_params=configurator.input_ami_params)
    model = AMIModel(library)
    model.initialize(initializer)
    assert model.msg.decode().startswith("Sawrex receiver: boost 4")
    stored = write_ami.read_ami()[{"typ": "tt", "min": "ss", "max": "ff"}[corner]]
    assert sum(model.initOut) * step == pytest.approx(stored["ctle"][4]["gain"], rel=1e-3)


def test_ami_writer_command_line(tmp_path, capsys):
    import json

    paths = []
    for figure in (corner_figures(1.0, "tt"), corner_figures(0.9, "ss"), corner_figures(1.1, "ff")):
        path = tmp_path / f"{figure['corner']}.json"
        path.write_text(json.dumps(figure))
        paths.append(str(path))
    output = tmp_path / "sawrex_rx.ami"
    assert write_ami.main(["write", *paths, "--output", str(output)]) == 0
    assert write_ami.main(["check", paths[1], "--file", str(output)]) == 0

    # A moved fit, a garbled figures file and a missing one each fail the check
    moved = corner_figures(0.9, "ss")
    moved["ctle"][0]["gain"] *= 1.01
    (tmp_path / "moved.json").write_text(json.dumps(moved))
    assert write_ami.main(["check", str(tmp_path / "moved.json"), "--file", str(output)]) == 1
    (tmp_path / "garbled.json").write_text('{"corner": "ss", "ctle": [')
    assert write_ami.main(["check", str(tmp_path / "garbled.json"), "--file", str(output)]) == 1
    assert write_ami.main(["check", str(tmp_path / "absent.json"), "--file", str(output)]) == 1
    assert "boost 0 response" in capsys.readouterr().err
