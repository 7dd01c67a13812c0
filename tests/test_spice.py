# ngspice run helper tests
import pytest

from benches import spice


# retry of a failed deck

OP_FAILED = "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\nWarning: source stepping failed\n"
STEP_FAILED = "Note: True gmin stepping completed\ndoAnalyses: TRAN:  Timestep too small; time = 2.512e-11\n"
DECK = "* deck\n.option klu itl1=1000 noopiter\nR1 a 0 1k\n.control\ntran 1p 3.4000e-09 0 5p\n.endc\n.end\n"


def fake_runs(monkeypatch, folder, failures):
    """Replace spice.run: call k writes failures[k] as its log and fails, later calls pass."""
    calls = []

    def run(deck, run_folder, log_name=None, expect=()):
        calls.append(open(deck).read())
        log_path = folder / (deck.rsplit("/", 1)[-1][:-3] + ".log")
        if len(calls) <= len(failures):
            log_path.write_text(failures[len(calls) - 1] + "\nCPU seconds of this run = 7.00\n")
            raise spice.SimulationError("ngspice exited 1")
        log_path.write_text("CPU seconds of this run = 3.00\n")
        return "CPU seconds of this run = 3.00\n"

    monkeypatch.setattr(spice, "run", run)
    return calls


def test_operating_point_failure_reruns_without_klu(monkeypatch, tmp_path):
    print("an operating point that fails under KLU is run again with the default solver")
    calls = fake_runs(monkeypatch, tmp_path, [OP_FAILED])
    output, cpu = spice.run_with_fallback(str(tmp_path / "deck.sp"), DECK, str(tmp_path))
    assert len(calls) == 2
    assert ".option klu" in calls[0]
    assert "klu" not in calls[1] and ".option itl1=1000 noopiter" in calls[1]
    assert "tran 1p 3.4000e-09 0 5p" in calls[1]
    assert cpu == pytest.approx(10.0)
    assert (tmp_path / "deck.failed0.log").is_file()


def test_a_short_step_follows_a_stop_and_both_changes_can_add_up(monkeypatch, tmp_path):
    print("a stop for a too small step reruns at 2 ps, after the solver change")
    calls = fake_runs(monkeypatch, tmp_path, [OP_FAILED, STEP_FAILED])
    _, cpu = spice.run_with_fallback(str(tmp_path / "deck.sp"), DECK, str(tmp_path))
    assert len(calls) == 3
    assert "tran 1p 3.4000e-09 0 5p" in calls[1]
    assert "tran 1p 3.4000e-09 0 2.0e-12" in calls[2] and "klu" not in calls[2]
    assert cpu == pytest.approx(17.0)


def test_a_passing_run_is_run_once(monkeypatch, tmp_path):
    print("a deck that passes under KLU is run once")
    calls = fake_runs(monkeypatch, tmp_path, [])
    _, cpu = spice.run_with_fallback(str(tmp_path / "deck.sp"), DECK, str(tmp_path))
    assert len(calls) == 1 and cpu == pytest.approx(3.0)


@pytest.mark.parametrize("failures, deck", [
    (["Note: True gmin stepping completed\nError: no such vector k0\n"], DECK),
    ([OP_FAILED], DECK.replace("klu ", "")),
    ([STEP_FAILED], DECK.replace("0 5p", "0 2p")),
    ([STEP_FAILED, STEP_FAILED], DECK),
    ([""], DECK),
])
def test_other_failures_are_not_retried(monkeypatch, tmp_path, failures, deck):
    print("a failure of another kind, or one whose change was made already, stops the bench")
    calls = fake_runs(monkeypatch, tmp_path, failures)
    with pytest.raises(spice.SimulationError):
        spice.run_with_fallback(str(tmp_path / "deck.sp"), deck, str(tmp_path))
    assert len(calls) == len(failures)


def test_each_retry_is_reported_through_the_given_log(monkeypatch, tmp_path):
    print("the caller's log names each retry and its change")
    fake_runs(monkeypatch, tmp_path, [OP_FAILED, STEP_FAILED])
    said = []
    spice.run_with_fallback(str(tmp_path / "deck.sp"), DECK, str(tmp_path), log=said.append)
    assert said == ["deck: failed after 7.0 CPU s; running it again with the default solver",
                    "deck: failed after 7.0 CPU s; running it again with a 2 ps maximum step"]


@pytest.mark.parametrize("word, value", [("5p", 5e-12), ("2.0e-12", 2e-12), ("10P", 1e-11), ("3n", 3e-9)])
def test_spice_values_known_answers(word, value):
    assert spice.spice_value(word) == pytest.approx(value)


def test_garbled_maximum_step_fails(monkeypatch, tmp_path):
    print("a tran line whose maximum step is no number stops the retry with a clear error")
    fake_runs(monkeypatch, tmp_path, [STEP_FAILED])
    with pytest.raises(spice.SimulationError, match="no SPICE number"):
        spice.run_with_fallback(str(tmp_path / "deck.sp"), DECK.replace("0 5p", "0 5q"), str(tmp_path))


def test_stopped_before_reads_the_stop_time():
    print("stopped_before: a stop at 40 ps is early, one at 2 ns is not, none is not")
    log = "doAnalyses: TRAN:  Timestep too small; time = 4.024e-11, timestep = 1.25e-23: trouble with q1"
    assert spice.stopped_before(log, 250e-12)
    assert not spice.stopped_before(log.replace("4.024e-11", "2.41e-09"), 250e-12)
    assert not spice.stopped_before("Note: Transient op finished successfully", 250e-12)
    assert not spice.stopped_before("", 250e-12)
