# ngspice run helper tests
import pytest

from benches import spice


# retry of a failed deck

OP_FAILED = "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\nWarning: source stepping failed\n"
STEP_FAILED = "Note: True gmin stepping completed\ndoAnalyses: TRAN:  Timestep too small; time = 2.512e-11\n"
DECK = "* deck\n.option klu itl1=1000 noopiter\nR1 a 0 1k\n.control\ntran 1p 3.4000e-09 0 5p\n.endc\n.end\n"
NODESET_DECK = ("* deck\n.option klu rshunt=1e7 vntol=1e-5\n.nodeset v(a)=1.0\nR1 a 0 1k\n"
                ".tran 1p 1n 0 10p\n.control\nrun\nwrdata out.tsv v(a)\n.endc\n.end\n")
OP_RAW = ("Title: deck\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\n"
          "\t1\ti(v1)\tcurrent\nValues:\n 0\t1.25\n\t-1e-3\n")


def fake_runs(monkeypatch, folder, failures):
    """Replace spice.run: call k writes failures[k] as its log and fails, later calls pass."""
    calls = []

    def run(deck, run_folder, log_name=None, expect=()):
        calls.append(open(deck).read())
        log_path = folder / (deck.rsplit("/", 1)[-1][:-3] + ".log")
        if len(calls) <= len(failures):
            log_path.write_text(failures[len(calls) - 1] + "\nCPU seconds of this run = 7.00\n")
            raise spice.SimulationError("ngspice exited 1")
        if deck.endswith("_op.sp"):
            (folder / (deck.rsplit("/", 1)[-1][:-3] + ".raw")).write_text(OP_RAW)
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


# independent runs side by side

def meet_and_square(folder, value, count):
    """Square of value, and whether every one of count calls was running at once."""
    import os
    import time

    (folder / f"{value}.here").write_text(str(os.getpid()))
    for _ in range(500):
        if len(list(folder.glob("*.here"))) == count:
            return os.getpid(), value * value, True
        time.sleep(0.01)
    return os.getpid(), value * value, False


def fail_on(value):
    if value == 2:
        raise spice.SimulationError(f"run {value} failed")
    return value


def write_marker(folder, name):
    (folder / name).write_text(name)
    return name


def test_side_by_side_keeps_the_order_and_runs_each_call_apart(tmp_path):
    import os

    print("three calls come back in the order given, each from a process of its own, all at once")
    results = spice.side_by_side(*[(meet_and_square, tmp_path, value, 3) for value in (3, 5, 7)])
    assert [square for _, square, _ in results] == [9, 25, 49]
    assert all(met for _, _, met in results)
    assert len({pid for pid, _, _ in results}) == 3 and os.getpid() not in {pid for pid, _, _ in results}


def burn_in_a_child():
    """CPU seconds of a subprocess that counts to three million, as the calling process saw them."""
    import resource
    import subprocess
    import sys

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def test_side_by_side_leaves_every_run_in_the_callers_cpu_time():
    import resource

    print("the CPU time of the runs inside the calls reaches the caller's RUSAGE_CHILDREN")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    inner = spice.side_by_side((burn_in_a_child,), (burn_in_a_child,))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    assert all(seconds > 0.02 for seconds in inner)
    assert after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime >= sum(inner)


def test_side_by_side_raises_a_failure_after_every_call_has_ended(tmp_path):
    print("a failing call is raised, and the calls beside it still finish")
    with pytest.raises(spice.SimulationError, match="run 2 failed"):
        spice.side_by_side((fail_on, 2), (write_marker, tmp_path, "late"))
    assert (tmp_path / "late").read_text() == "late"


@pytest.mark.parametrize("calls", [(), ((),), (("not callable", 1),)])
def test_side_by_side_refuses_garbled_calls(calls):
    print("no call, an empty call or one without a function is refused")
    with pytest.raises(ValueError):
        spice.side_by_side(*calls)


# operating point from a run of its own



def test_failed_operating_point_under_the_shunt_falls_back_to_the_default_solver(monkeypatch, tmp_path):
    print("nodesets: the 1 Mohm KLU operating point fails, the default solver's gives the nodesets")
    decks = fake_runs(monkeypatch, tmp_path, [OP_FAILED, OP_FAILED])
    said = []
    _, cpu = spice.run_with_nodesets(str(tmp_path / "deck.sp"), NODESET_DECK, str(tmp_path), log=said.append)
    assert len(decks) == 4 and decks[0] == NODESET_DECK
    assert ".option klu rshunt=1e+06 vntol=1e-5" in decks[1] and "write deck_op.raw" in decks[1]
    assert "klu" not in decks[2] and ".option rshunt=1e7 vntol=1e-5" in decks[2]
    assert ".tran" not in decks[2] and "\nop\n" in decks[2]
    assert decks[3] == NODESET_DECK.replace(".nodeset v(a)=1.0\n", ".nodeset v(a)=1.0\n.nodeset v(a)=1.25\n")
    assert cpu == pytest.approx(7.0 + 7.0 + 3.0 + 3.0)
    assert len(said) == 3 and (tmp_path / "deck.failed0.log").is_file()


def test_operating_point_alone_failing_under_both_solvers_carries_their_cpu(monkeypatch, tmp_path):
    print("operating point alone: KLU and the default solver both fail, and the error holds both runs' CPU")
    decks = fake_runs(monkeypatch, tmp_path, [OP_FAILED, OP_FAILED])
    with pytest.raises(spice.OperatingPointFailed, match="both solvers") as failure:
        spice.operating_point_alone(NODESET_DECK, str(tmp_path), "start_op", log=lambda message: None)
    assert len(decks) == 2 and "klu" in decks[0] and "klu" not in decks[1]
    assert failure.value.cpu == pytest.approx(7.0 + 7.0)


def test_operating_point_alone_without_fallback_stops_after_klu(monkeypatch, tmp_path):
    print("operating point alone: with fallback off, a failed KLU run is the last, and its CPU is carried")
    decks = fake_runs(monkeypatch, tmp_path, [OP_FAILED, OP_FAILED])
    with pytest.raises(spice.OperatingPointFailed, match="under KLU") as failure:
        spice.operating_point_alone(NODESET_DECK, str(tmp_path), "start_op", log=lambda message: None,
                                    fallback=False)
    assert len(decks) == 1 and "klu" in decks[0]
    assert failure.value.cpu == pytest.approx(7.0)


def test_operating_point_alone_reads_the_voltages_and_its_cpu(monkeypatch, tmp_path):
    print("operating point alone: a KLU run that passes gives the node voltages and its own CPU time")
    decks = fake_runs(monkeypatch, tmp_path, [])
    voltages, cpu = spice.operating_point_alone(NODESET_DECK, str(tmp_path), "deck_op", log=lambda message: None)
    assert len(decks) == 1 and voltages == {"v(a)": 1.25} and cpu == pytest.approx(3.0)


def test_nodesets_are_not_tried_on_a_late_stop_or_a_deck_that_passes(monkeypatch, tmp_path):
    print("nodesets: a deck that passes runs once, and a stop after early_stop is raised")
    decks = fake_runs(monkeypatch, tmp_path, [])
    _, cpu = spice.run_with_nodesets(str(tmp_path / "deck.sp"), NODESET_DECK, str(tmp_path), early_stop=250e-12)
    assert len(decks) == 1 and cpu == pytest.approx(3.0)

    def stop_late(deck, run_folder, log_name=None, expect=()):
        (tmp_path / "deck.log").write_text("Timestep too small; time = 2.41e-09\nCPU seconds of this run = 9.00\n")
        raise spice.SimulationError("stopped")

    monkeypatch.setattr(spice, "run", stop_late)
    with pytest.raises(spice.SimulationError, match="stopped"):
        spice.run_with_nodesets(str(tmp_path / "deck.sp"), NODESET_DECK, str(tmp_path), early_stop=250e-12)


def test_a_deck_without_a_nodeset_line_fails(monkeypatch, tmp_path):
    print("nodesets: a deck with no nodeset line to follow stops with a clear error")
    fake_runs(monkeypatch, tmp_path, [OP_FAILED])
    with pytest.raises(spice.SimulationError, match="no nodeset line"):
        spice.run_with_nodesets(str(tmp_path / "deck.sp"), NODESET_DECK.replace(".nodeset v(a)=1.0\n", ""),
                                str(tmp_path))
