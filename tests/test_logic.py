# Logic bench measurement tests
import numpy as np
import pytest

from model import loop
from tb import bench, judge
from tb.registers import RegisterError, decode_status, decode_trim, encode

READY = judge.STATE_CODES["READY"]
RESET = judge.STATE_CODES["RESET"]
CALIBRATE = judge.STATE_CODES["CALIBRATE"]
FAIL = judge.STATE_CODES["FAIL"]


# trace measurements

def test_step_lengths_count_every_stretch():
    states = [RESET, RESET, CALIBRATE, CALIBRATE, CALIBRATE, READY, CALIBRATE]
    assert judge.step_lengths(states, "CALIBRATE") == [3, 1]
    assert judge.step_lengths(states, "RESET") == [2]
    assert judge.step_lengths(states, "FAIL") == []
    print("step lengths: known answers held")


def test_step_lengths_refuse_an_unknown_state():
    with pytest.raises(judge.TraceError):
        judge.step_lengths([0, 1], "IDLE")


def test_trim_residual_follows_the_trim_sign():
    # a positive code adds positive voltage, so +3 mV is cancelled by code -2
    residuals = judge.trim_residuals_v([0.003, -0.003, 0.0, 0.0105], [-2, 2, 1, -7])
    assert residuals == pytest.approx([0.0, 0.0, 0.0015, 0.0], abs=1e-12)
    print(f"trim residuals {residuals}")


@pytest.mark.parametrize("offsets, trims", [
    ([0.0, 0.0, 0.0], [0, 0, 0]),
    ([0.0, 0.0, 0.0, 0.0], [0, 0, 16, 0]),
    ([0.0, 0.0, 0.0, 0.0], [-17, 0, 0, 0]),
])
def test_trim_residual_refuses_garbled_input(offsets, trims):
    with pytest.raises(judge.TraceError):
        judge.trim_residuals_v(offsets, trims)


@pytest.mark.parametrize("errors", [[0.02, -0.05, 0.01], [-0.05, 0.02, 0.01], [0.01, 0.02, -0.05]])
def test_worst_phase_error_takes_the_largest_distance(errors):
    assert judge.worst_phase_error_ui(errors, [True, True, True]) == pytest.approx(0.05)


def test_worst_phase_error_judges_only_the_mask():
    assert judge.worst_phase_error_ui([0.3, 0.01, -0.02], [False, True, True]) == pytest.approx(0.02)
    with pytest.raises(judge.TraceError):
        judge.worst_phase_error_ui([0.1, 0.2], [False, False])
    with pytest.raises(judge.TraceError):
        judge.worst_phase_error_ui([np.nan, 0.2], [True, True])
    with pytest.raises(judge.TraceError):
        judge.worst_phase_error_ui([0.1, 0.2], [True])


def test_code_wraps_in_each_direction():
    assert judge.code_wraps([253, 254, 255, 0, 1]) == (1, 0)
    assert judge.code_wraps([1, 0, 255, 254]) == (0, 1)
    assert judge.code_wraps([255, 0, 255, 0]) == (2, 1)
    assert judge.code_wraps([10, 12, 11, 13]) == (0, 0)
    print("code wraps: known answers held")


def test_code_wraps_refuse_bad_codes():
    with pytest.raises(judge.TraceError):
        judge.code_wraps([0, 128])
    with pytest.raises(judge.TraceError):
        judge.code_wraps([255, 256])


def test_expected_frequency_of_200ppm():
    # 200e-6 x 128 UI x 64 codes a UI; a faster line needs a falling code
    assert judge.expected_frequency(200) == pytest.approx(-1.6384)
    assert judge.expected_frequency(-200) == pytest.approx(1.6384)


def test_missing_trace_column_fails():
    with pytest.raises(judge.TraceError):
        judge.column({"state": [0]}, "mute")
    with pytest.raises(judge.TraceError):
        judge.column({"mute": []}, "mute")
    with pytest.raises(judge.TraceError):
        judge.column({"mute": [0, 1]}, "mute", 3)


# bench judges

def result_of(states, mute, final=None):
    trace = {"state": np.array(states), "mute": np.array(mute)}
    return {"trace": trace, "final": final or {"state": "READY", "status": "DONE"}}


def test_mute_must_follow_reset_and_calibration():
    states = [RESET, CALIBRATE, READY, FAIL]
    assert bench.muted_in_reset_and_calibration(result_of(states, [1, 1, 0, 0])["trace"]) == []
    problems = bench.muted_in_reset_and_calibration(result_of(states, [1, 0, 0, 0])["trace"])
    assert problems and "cycle 1" in problems[0]
    problems = bench.muted_in_reset_and_calibration(result_of(states, [1, 1, 1, 0])["trace"])
    assert problems and "cycle 2" in problems[0]


def test_ended_names_the_state_and_status():
    result = result_of([READY], [0], {"state": "FAIL", "status": "CHECK_TIMEOUT"})
    assert bench.ended(result, "FAIL", "CHECK_TIMEOUT") == []
    assert bench.ended(result, "READY", "DONE")
    assert bench.ended(result, "FAIL", "CALIBRATE_TIMEOUT")


def test_stuck_stream_must_count_every_bit():
    check = judge.STATE_CODES["CHECK"]
    trace = {"state": np.array([check] * 800 + [FAIL]), "prbs_locked": np.zeros(801, dtype=int)}
    scenario = {"writes": [[0, "CHECK_TIME", 400]]}
    final = {"state": "FAIL", "status": "CHECK_TIMEOUT", "errors": 512, "bits": 512}
    assert bench.never_error_free(scenario, {"trace": trace, "final": final}, {}) == []
    final = dict(final, errors=0)
    assert bench.never_error_free(scenario, {"trace": trace, "final": final}, {})
    trace["prbs_locked"][400] = 1
    final = dict(final, errors=512)
    assert bench.never_error_free(scenario, {"trace": trace, "final": final}, {})


ACQUIRE = judge.STATE_CODES["ACQUIRE"]
CHECK = judge.STATE_CODES["CHECK"]


def dead_line(states, locked=None, status="NO_SIGNAL", time_out=300):
    trace = {"state": np.array(states),
             "cdr_locked": np.zeros(len(states), dtype=int) if locked is None else np.array(locked)}
    return ({"writes": [[0, "ACQUIRE_TIME", time_out]]},
            {"trace": trace, "final": {"state": "FAIL", "status": status}})


def test_dead_line_must_end_without_signal():
    states = [CALIBRATE] * 5 + [ACQUIRE] * 600 + [FAIL] * 3
    assert bench.no_signal(*dead_line(states), {}) == []
    problems = bench.no_signal(*dead_line(states, status="ACQUIRE_TIMEOUT"), {})
    assert problems and "NO_SIGNAL" in problems[0]
    locked = np.zeros(len(states), dtype=int)
    locked[300] = 1
    assert bench.no_signal(*dead_line(states, locked), {})
    print("dead line: known answers held")


@pytest.mark.parametrize("states", [
    [ACQUIRE] * 300 + [FAIL],
    [ACQUIRE] * 1200 + [FAIL],
    [ACQUIRE] * 300 + [CHECK] * 300 + [FAIL],
    [ACQUIRE] * 600 + [CHECK] + [FAIL],
])
def test_dead_line_must_time_out_in_acquire_alone(states):
    assert bench.no_signal(*dead_line(states), {})


def test_dead_line_refuses_a_garbled_trace():
    scenario, result = dead_line([ACQUIRE] * 600 + [FAIL])
    del result["trace"]["cdr_locked"]
    with pytest.raises(judge.TraceError):
        bench.no_signal(scenario, result, {})


def test_lost_lock_fails_tracking():
    ready = [READY] * 4
    trace = {"state": np.array(ready), "phase_error_ui": np.zeros(4),
             "prbs_locked": np.ones(4, dtype=int), "status": np.array([1, 1, 1, 1])}
    assert bench.tracked(trace, {}, "phase") == []
    trace["status"] = np.array([1, judge.STATUS_CODES["LOST_LOCK"], 1, 1])
    assert bench.tracked(trace, {}, "phase") == ["the sequencer reported lost lock"]


def test_mute_leak_of_the_40_ohm_switch():
    # (100 || 40) / (100 || 40 + 100) = 0.2222 of the line, against 0.5 unmuted
    assert bench.MUTE_LEAK == pytest.approx(0.4444, abs=1e-4)


# registers

def test_trim_codes_are_twos_complement():
    assert encode("TRIM0", -16) == (0x02, 0x10)
    assert encode("TRIM3", 15) == (0x05, 0x0F)
    assert encode("TRIM1", -1) == (0x03, 0x1F)
    assert [decode_trim(word) for word in (0x10, 0x0F, 0x1F, 0x00)] == [-16, 15, -1, 0]


@pytest.mark.parametrize("name, value", [
    ("NOSUCH", 0), ("STATUS", 0), ("BOOST", 8), ("BOOST", -1), ("TRIM2", 16), ("TRIM2", -17),
    ("CONTROL", 0x80), ("ROTATOR", 256), ("BOOST", 1.0), ("BOOST", True), ("CHECK_TIME", 0x10000),
])
def test_malformed_writes_are_refused(name, value):
    with pytest.raises(RegisterError):
        encode(name, value)


def test_status_fields():
    word = 4 | (1 << 3) | (1 << 6) | (1 << 7) | (0b1010 << 8) | (1 << 13)
    status = decode_status(word)
    assert (status["state"], status["status"]) == ("READY", "DONE")
    assert status["cdr_locked"] and status["prbs_locked"] and status["register_error"]
    assert status["range_flags"] == 0b1010 and not status["refused"]
    assert not status["no_signal"] and not status["lock_lost"]


@pytest.mark.parametrize("word, code, no_signal, lock_lost", [
    (5 | (5 << 3) | (1 << 14), "NO_SIGNAL", True, False),
    (2 | (6 << 3) | (1 << 15), "LOST_LOCK", False, True),
    (5 | (3 << 3) | (3 << 14), "ACQUIRE_TIMEOUT", True, True),
])
def test_status_codes_and_signal_bits(word, code, no_signal, lock_lost):
    status = decode_status(word)
    assert status["status"] == code
    assert (status["no_signal"], status["lock_lost"]) == (no_signal, lock_lost)
    assert not status["register_error"] and not status["refused"]


# loop scenarios

@pytest.fixture
def link_file(tmp_path):
    path = tmp_path / "link.npz"
    path.write_bytes(b"not read by the check")
    return path


def test_scenario_gets_its_defaults(link_file):
    full = loop.check_scenario({"link": str(link_file), "cycles": 100})
    assert full["pattern"] == "prbs7" and full["demux_latency"] == 2
    assert full["offsets_v"] == [0.0, 0.0, 0.0, 0.0]
    print(f"scenario: {full}")


@pytest.mark.parametrize("change", [
    {"cycles": None}, {"cycles": 0}, {"cycles": 10.5}, {"pattern": "prbs9"},
    {"offsets_v": [0.0, 0.0]}, {"offsets_v": [0.0, 0.0, float("nan"), 0.0]},
    {"writes": [[0, "BOOST", 9]]}, {"writes": [[0, "BOOST"]]}, {"writes": [[-1, "BOOST", 1]]},
    {"stop_states": ["DONE"]}, {"noise": 1}, {"ppm": "200"}, {"speed": 1}, {"name": "a b"},
])
def test_garbled_scenarios_are_refused(link_file, change):
    scenario = {"link": str(link_file), "cycles": 100, **change}
    if scenario["cycles"] is None:
        del scenario["cycles"]
    with pytest.raises(loop.LoopError):
        loop.check_scenario(scenario)


def test_scenario_needs_its_link(tmp_path):
    with pytest.raises(loop.LoopError):
        loop.check_scenario({"link": str(tmp_path / "missing.npz"), "cycles": 100})


def test_first_error_finds_the_exception_message(tmp_path):
    log_file = tmp_path / "sim.log"
    log_file.write_text("loop x: cycle 10\n    raise RegisterError(f'no register')\n"
                        "tb.registers.RegisterError: no register named 'BOGUS'\n")
    assert loop.first_error(log_file).startswith("RegisterError: no register named 'BOGUS'")
    assert loop.first_error(tmp_path / "missing.log") == f"see {tmp_path / 'missing.log'}"


def unit_cases_written():
    import re
    source = (bench.ROOT / "tb" / "cases.py").read_text()
    return re.findall(r"^@cocotb\.test\(\)\nasync def (\w+)", source, flags=re.MULTILINE)


def write_results(folder, names, failed):
    cases = "".join(
        f'<testcase name="{name}">' + ('<failure message="x"/>' if name in failed else "")
        + "</testcase>" for name in names)
    (folder / "results.xml").write_text(f"<testsuites><testsuite>{cases}</testsuite></testsuites>")


def test_unit_results_list_the_failed_cases(tmp_path):
    names = unit_cases_written()
    assert len(names) >= 20
    write_results(tmp_path, names, {names[3]})
    found, failed = bench.unit_results(tmp_path)
    assert found == names and failed == [names[3]]
    print(f"unit results: {len(found)} cases, failed {failed}")


def test_unit_results_refuse_a_case_that_never_ran(tmp_path):
    names = unit_cases_written()
    write_results(tmp_path, names[:-1], set())
    with pytest.raises(loop.LoopError):
        bench.unit_results(tmp_path)
    (tmp_path / "results.xml").write_text("<testsuites><testsuite>")
    with pytest.raises(loop.LoopError):
        bench.unit_results(tmp_path)
