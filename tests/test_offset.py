# Offset bench measurement tests
import numpy as np
import pytest

from benches import offset


def progress(message):
    print(f"test_offset: {message}", flush=True)


# decision timing

def test_data_sampler_instants_follow_their_clock_edges():
    progress("D0 on pair 0 rising, D1 on pair 2 rising, D2 and D3 on the falling edges")
    first = offset.CLOCK_DELAY + offset.CLOCK_EDGE / 2
    assert offset.decision_instants(0, 0.0, 2) == pytest.approx([first, first + 250e-12])
    assert offset.decision_instants(1, 0.0, 1) == pytest.approx([first + 62.5e-12])
    assert offset.decision_instants(2, 0.0, 1) == pytest.approx([first + 125e-12])
    assert offset.decision_instants(3, 0.0, 1) == pytest.approx([first + 187.5e-12])


def test_instants_start_at_or_after_the_given_time():
    progress("the first instant is the next crossing, never an earlier one")
    first = offset.CLOCK_DELAY + offset.CLOCK_EDGE / 2
    assert offset.decision_instants(0, first + 1e-12, 1) == pytest.approx([first + 250e-12])
    assert offset.decision_instants(0, first + 250e-12, 1) == pytest.approx([first + 250e-12])
    assert offset.decision_instants(3, first + 200e-12, 1) == pytest.approx([first + 437.5e-12])


def test_unknown_sampler_fails():
    progress("a fifth data sampler does not exist")
    with pytest.raises(offset.BenchError, match="no data sampler"):
        offset.decision_instants(4, 0.0, 1)


# the word that offset_cal counts

def test_word_places_each_sampler_on_its_bits():
    progress("sampler k holds bits 4m + k of the 128-bit word")
    word = offset.data_word([[0], [1], [0], [0]])
    assert word == sum(1 << (4 * m + 1) for m in range(32))
    word = offset.data_word([[0], [0], [0], [1]])
    assert word == sum(1 << (4 * m + 3) for m in range(32))
    assert bin(offset.data_word([[1], [1], [1], [1]])).count("1") == 128


def test_word_repeats_each_sampler_pattern():
    progress("two decisions alternate over the 32 samples of a word")
    word = offset.data_word([[1, 0], [0], [0], [0]])
    ones = [m for m in range(32) if word >> (4 * m) & 1]
    assert ones == list(range(0, 32, 2))


def test_word_refuses_garbled_answers():
    progress("missing samplers, empty decisions and values other than 0 and 1 fail")
    with pytest.raises(offset.BenchError, match="four samplers"):
        offset.data_word([[0], [1], [0]])
    with pytest.raises(offset.BenchError, match="no decisions"):
        offset.data_word([[0], [], [0], [0]])
    with pytest.raises(offset.BenchError, match="other than 0 and 1"):
        offset.data_word([[0], [2], [0], [0]])


# trim codes

def test_trim_codes_round_trip_in_twos_complement():
    progress("-16, -1, 0 and +15 through the five bits and back")
    assert offset.trim_bits(-16) == [0, 0, 0, 0, 1]
    assert offset.trim_bits(-1) == [1, 1, 1, 1, 1]
    assert offset.trim_bits(15) == [1, 1, 1, 1, 0]
    for code in (-16, -9, -1, 0, 1, 15):
        value = sum(bit << index for index, bit in enumerate(offset.trim_bits(code)))
        assert offset.signed_code(value) == code


def test_trim_codes_out_of_range_fail():
    progress("+16 and a 6-bit field are refused")
    with pytest.raises(offset.BenchError, match="outside"):
        offset.trim_bits(16)
    with pytest.raises(offset.BenchError, match="5 bits"):
        offset.signed_code(32)


# ramp threshold

def ramp(threshold, count=25, low=-6e-3, high=6e-3):
    pads = np.linspace(low, high, count)
    return pads, (pads > threshold).astype(int)


def test_ramp_threshold_finds_a_known_crossing():
    progress("a crossing at +1.3 mV on a 0.5 mV grid is found within half a step")
    pads, decisions = ramp(1.3e-3)
    value, resolution = offset.ramp_threshold(pads, decisions)
    assert resolution == pytest.approx(0.25e-3)
    assert abs(value - 1.3e-3) <= resolution
    pads, decisions = ramp(-2.6e-3)
    value, resolution = offset.ramp_threshold(pads, decisions)
    assert abs(value + 2.6e-3) <= resolution


def test_ramp_threshold_refuses_the_wrong_sign():
    progress("ones below zeros on a rising ramp mean an inverted sampler")
    pads, decisions = ramp(1.3e-3)
    with pytest.raises(offset.BenchError, match="wrong sign"):
        offset.ramp_threshold(pads, 1 - decisions)


def test_ramp_threshold_refuses_a_second_change():
    progress("0 1 0 1 is not one threshold")
    pads = np.linspace(-1e-3, 1e-3, 4)
    with pytest.raises(offset.BenchError, match="more than once"):
        offset.ramp_threshold(pads, np.array([0, 1, 0, 1]))


def test_ramp_without_a_change_has_no_threshold():
    progress("a sampler that reads one value over the ramp gives none")
    pads = np.linspace(-6e-3, 6e-3, 10)
    assert offset.ramp_threshold(pads, np.zeros(10, dtype=int)) is None
    assert offset.ramp_threshold(pads, np.ones(10, dtype=int)) is None


def test_ramp_threshold_refuses_garbled_input():
    progress("unequal lengths, a falling ramp and NaN fail")
    with pytest.raises(offset.BenchError, match="as many"):
        offset.ramp_threshold(np.linspace(0, 1, 5), np.zeros(4, dtype=int))
    with pytest.raises(offset.BenchError, match="must rise"):
        offset.ramp_threshold(np.linspace(1, 0, 5), np.array([0, 0, 1, 1, 1]))
    with pytest.raises(offset.BenchError, match="must rise"):
        offset.ramp_threshold(np.array([0, np.nan, 2.0]), np.array([0, 1, 1]))
    with pytest.raises(offset.BenchError, match="0 or 1"):
        offset.ramp_threshold(np.linspace(0, 1, 3), np.array([0, 2, 1]))


# gain and the worst threshold

def test_worst_threshold_in_both_orders():
    progress("the largest magnitude wins whatever its sign and place")
    assert offset.worst_threshold([1e-3, -4e-3, 2e-3, 0.5e-3]) == pytest.approx(4e-3)
    assert offset.worst_threshold([-4e-3, 1e-3, 2e-3, 0.5e-3]) == pytest.approx(4e-3)
    assert offset.worst_threshold([0.5e-3, 2e-3, 1e-3, 3e-3]) == pytest.approx(3e-3)
    assert offset.worst_threshold([3e-3, 2e-3, 1e-3, 0.5e-3]) == pytest.approx(3e-3)


def test_worst_threshold_refuses_a_missing_sampler():
    progress("a missing threshold or NaN is never a small offset")
    with pytest.raises(offset.BenchError, match="needs a threshold"):
        offset.worst_threshold([1e-3, None, 2e-3, 0.5e-3])
    with pytest.raises(offset.BenchError, match="needs a threshold"):
        offset.worst_threshold([1e-3, float("nan"), 2e-3, 0.5e-3])
    with pytest.raises(offset.BenchError, match="needs a threshold"):
        offset.worst_threshold([])


# trim sign

def test_trim_sign_consistent_ends_have_no_fault():
    progress("zeros at -16 and ones at +15, whatever the codes between")
    trials = [
        ([-16] * 4, [[0]] * 4),
        ([15] * 4, [[1]] * 4),
        ([0, 0, 0, 0], [[1], [0], [1], [0]]),
    ]
    assert offset.check_trim_sign(trials) == []


def test_trim_sign_inverted_sampler_is_shown():
    progress("ones at -16 and zeros at +15 contradict the trim sign")
    trials = [
        ([-16] * 4, [[0], [1], [0], [0]]),
        ([15] * 4, [[1], [0], [1], [1]]),
    ]
    assert offset.check_trim_sign(trials) == ["D1 reads 1 at code -16 and 0 at code +15"]
    assert offset.beyond_range(trials) == []


def test_offset_beyond_the_range_is_no_sign_fault():
    progress("ones at both ends, or zeros at both ends, lie beyond the range")
    trials = [
        ([-16] * 4, [[0], [0], [1], [0]]),
        ([15] * 4, [[1], [0], [1], [1]]),
    ]
    assert offset.check_trim_sign(trials) == []
    assert offset.beyond_range(trials) == [
        "D1 reads 0 at both end codes, so it needs more positive trim than +15",
        "D2 reads 1 at both end codes, so it needs more negative trim than -16",
    ]


# ngspice output

def test_measures_are_read_by_name():
    progress("meas lines in any order, prompts ignored")
    lines = [
        "ngspice 12 -> meas tran b find out0 at=1e-9",
        "b                   =  -2.500000e-01",
        "a                   =  2.500000e-01",
    ]
    assert offset.parse_measures(lines, ["a", "b"]) == [0.25, -0.25]


def test_missing_or_garbled_measure_fails():
    progress("a measure that ngspice did not print is an error")
    with pytest.raises(offset.BenchError, match="printed no c"):
        offset.parse_measures(["a = 1.0"], ["a", "c"])
    with pytest.raises(offset.BenchError, match="printed no a"):
        offset.parse_measures(["a = failed"], ["a"])


# search rule

def test_successive_approximation_known_answers():
    progress("a threshold between codes +5 and +6 gives trials 0, 8, 4, 6, 5 and result 5")
    trials, result = offset.successive_approximation([0, 1, 0, 1, 0])
    assert trials == [0, 8, 4, 6, 5]
    assert result == 5
    progress("all ones walks down to -16, all zeros up to +15")
    assert offset.successive_approximation([1, 1, 1, 1, 1]) == ([0, -8, -12, -14, -15], -16)
    assert offset.successive_approximation([0, 0, 0, 0, 0]) == ([0, 8, 12, 14, 15], 15)


def test_successive_approximation_refuses_garbled_answers():
    progress("four answers or a 2 are refused")
    with pytest.raises(offset.BenchError, match="five answers"):
        offset.successive_approximation([0, 1, 0, 1])
    with pytest.raises(offset.BenchError, match="five answers"):
        offset.successive_approximation([0, 1, 2, 1, 0])


def search_trials(answers_by_sampler):
    """Trials as offset_cal runs them for the given answers of each sampler."""
    runs = [offset.successive_approximation(answers) for answers in answers_by_sampler]
    trials = [([-16] * 4, [[0]] * 4), ([15] * 4, [[1]] * 4)]
    for step in range(5):
        trials.append(([runs[sampler][0][step] for sampler in range(4)],
                       [[answers_by_sampler[sampler][step]] for sampler in range(4)]))
    return trials, [run[1] for run in runs]


ANSWERS = [[0, 1, 0, 1, 0], [1, 0, 0, 1, 1], [1, 1, 0, 0, 0], [0, 0, 1, 0, 1]]


def test_search_that_follows_the_rule_has_no_fault():
    progress("trials and results as the rule gives them")
    trials, results = search_trials(ANSWERS)
    assert offset.check_search(trials, results) == []


def test_search_result_off_by_one_is_shown():
    progress("a result one code above the rule's")
    trials, results = search_trials(ANSWERS)
    results[0] += 1
    assert offset.check_search(trials, results) == ["D0 ended at +6 where the rule gives +5"]


def test_search_that_went_the_wrong_way_is_shown():
    progress("a search that keeps the bit on ones tries other codes than the rule")
    trials, results = search_trials(ANSWERS)
    inverted = [[1 - answer for answer in answers] for answers in ANSWERS]
    wrong, wrong_results = search_trials(inverted)
    # the wrong search's codes with the answers the transistors gave
    mixed = wrong[:2] + [(codes, answers) for (codes, _), (_, answers) in zip(wrong[2:], trials[2:])]
    faults = offset.check_search(mixed, wrong_results)
    assert any(fault.startswith("D0 tried") for fault in faults)
    assert any(fault.startswith("D0 ended") for fault in faults)


def test_search_with_too_few_trials_is_shown():
    progress("a search that stopped after three trials")
    trials, results = search_trials(ANSWERS)
    assert offset.check_search(trials[:3], results) == ["the search ran 3 trials, fewer than the seven it needs"]


def test_search_needs_four_codes():
    progress("three codes are a garbled result")
    trials, results = search_trials(ANSWERS)
    with pytest.raises(offset.BenchError, match="four codes"):
        offset.check_search(trials, results[:3])


# gain over the ramp

def test_ramp_gain_known_slope():
    progress("a sampler input that follows the pads at 0.2 with an offset gives 0.2")
    pads = np.linspace(-30e-3, 30e-3, 200)
    assert offset.ramp_gain({"padv": pads, "inputv": 0.2 * pads + 1e-3}) == pytest.approx(0.2)
    assert offset.ramp_gain({"padv": pads, "inputv": -0.2 * pads}) == pytest.approx(-0.2)


def test_ramp_gain_refuses_a_flat_table():
    progress("pads that never moved give no gain")
    with pytest.raises(offset.BenchError, match="no ramp"):
        offset.ramp_gain({"padv": np.zeros(50), "inputv": np.zeros(50)})
    with pytest.raises(offset.BenchError, match="no ramp"):
        offset.ramp_gain({"padv": np.linspace(0, 1, 5), "inputv": np.zeros(5)})


# thresholds from a ramp table

def ramp_table(thresholds_at_pads, gain=0.2, span=30e-3):
    """A rising ramp at the pads, sampler inputs at gain times the pads, and each data
    sampler's output switching 20 ps after the first of its instants above its threshold."""
    time = np.linspace(0, 6e-9, 6001)
    pads = np.interp(time, [0, 6e-9], [-span, span])
    table = {"time": time, "padv": pads, "inputv": gain * pads}
    instants = [offset.decision_instants(sampler, 0.0, 24) for sampler in range(4)]
    for sampler, threshold in enumerate(thresholds_at_pads):
        output = np.full(len(time), -0.25)
        for instant in instants[sampler]:
            if np.interp(instant, time, pads) > threshold:
                output[time >= instant + 20e-12] = 0.25
                break
        table[f"out{sampler}"] = output
    return table, instants


def test_ramp_thresholds_known_table():
    progress("thresholds of +5, -10, 0 and +12 mV at the pads are +1, -2, 0 and +2.4 mV at gain 0.2")
    table, instants = ramp_table([5e-3, -10e-3, 0.0, 12e-3])
    gain, covered, thresholds = offset.ramp_thresholds(table, instants)
    assert gain == pytest.approx(0.2)
    assert covered == pytest.approx(6e-3)
    for (value, resolution), expected in zip(thresholds, [1e-3, -2e-3, 0.0, 2.4e-3]):
        assert resolution < 0.3e-3
        assert abs(value - expected) <= resolution


def test_ramp_thresholds_sampler_beyond_the_ramp():
    progress("a sampler whose threshold lies past the ramp end has none")
    table, instants = ramp_table([5e-3, 50e-3, 0.0, 1e-3])
    _, _, thresholds = offset.ramp_thresholds(table, instants)
    assert thresholds[1] is None
    assert thresholds[0] is not None


# report of a sample

def test_refused_sample_prints_stress_and_no_trimmed_offset(capsys):
    progress("a refusal leaves trimmed_mv out and keeps the stress figures")
    trials = [([-16] * 4, [[0], [0], [0], [1]]), ([15] * 4, [[1]] * 4)]
    result = {"trials": trials, "faults": [], "refused": True, "done": False,
              "vce_peak_v": 1.44, "lv_peak_v": 1.27}
    offset.report(result)
    printed = capsys.readouterr().out
    assert "trimmed_mv =" not in printed
    assert "vce_peak_v = 1.44" in printed
    assert "D3 reads 1 at both end codes" in printed


def test_finished_sample_prints_the_worst_threshold(capsys):
    progress("a finished search prints the largest magnitude of the four")
    trials, results = search_trials(ANSWERS)
    result = {"trials": trials, "faults": [], "refused": False, "done": True, "codes": results,
              "range_flags": 0, "gain": 0.19, "covered": 5.8e-3,
              "thresholds": [(1e-3, 3e-4), (-2.5e-3, 3e-4), (0.2e-3, 3e-4), (2e-3, 3e-4)],
              "vce_peak_v": 1.44, "lv_peak_v": 1.27}
    offset.report(result)
    assert "trimmed_mv = 2.5\n" in capsys.readouterr().out


def test_sample_with_a_search_fault_prints_no_trimmed_offset(capsys):
    progress("a result off the rule leaves trimmed_mv out")
    trials, results = search_trials(ANSWERS)
    results[2] += 1
    result = {"trials": trials, "faults": [], "refused": False, "done": True, "codes": results,
              "vce_peak_v": 1.44, "lv_peak_v": 1.27}
    offset.report(result)
    printed = capsys.readouterr().out
    assert "trimmed_mv =" not in printed
    assert "search rule: D2 ended" in printed


# input devices of the data samplers

class DeckCorner:
    name = "tt"
    header = "header.spice"
    netlist = "cells.spice"
    vcc = 2.5
    vdd = 1.2


LEVELS = {"vbh": 0.8945, "vgn": 0.5572, "vcm": 2.1137}


def test_deck_sets_the_bias_lines_and_the_holding_latches():
    progress("the deck starts from the bias block's levels, with the clocks at their levels")
    text = offset.deck_text(DeckCorner, LEVELS)
    assert ".nodeset v(vbh)=0.8945 v(vgn)=0.5572 v(vcm)=2.1137 v(rxp)=2.1137 v(rxn)=2.1137" in text
    assert "v(d0p)=2.5000 v(d0n)=2.2500" in text and "v(xbank.m7p)=2.5000 v(xbank.m7n)=2.2500" in text
    assert "Vck0p cs0p 0 PULSE(2.2000 2.5000" in text and "Vck3n cs3n 0 PULSE(2.5000 2.2000" in text


def flat_front(drop=None):
    """A flat front as an extraction writes it, with an input pair and a dummy on every master."""
    lines = [".subckt samp_bank_front inp inn ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n",
             "+ " + " ".join(f"t{s}{b}" for s in range(4) for b in range(5)),
             "+ " + " ".join(f"m{k}{side}" for k in range(8) for side in "pn"),
             "+ " + " ".join(f"c{k}{side}" for k in range(8) for side in "pn") + " vbh vgn vcc vdd vss"]
    number = 0
    for master in range(8):
        for collector, base in ((f"m{master}n", "inp"), (f"m{master}p", "inn")):
            number += 1
            if (master, base) != drop:
                lines.append(f"XQ{number} {collector} {base} xm{master}_ea vss npn13g2 nx=1")
        number += 1
        lines.append(f"XQ{number} m{master}p inp inp vss npn13g2 nx=1")
    lines.append("X99 xm0_tail vgn vss vss sg13_lv_nmos w=4u l=0.5u")
    lines.append("Cw0 inp vss 1.1e-15")
    lines.append(".ends samp_bank_front")
    return "\n".join(lines) + "\n"


def test_input_devices_of_the_schematic_bank(tmp_path):
    progress("the schematic bank gives XQ1, XQ1B, XQ2 and XQ2B of each data master")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no extracted cell\n")
    found = offset.input_devices(offset.deck_text(DeckCorner, LEVELS), str(netlist))
    expected = [f"xbank.xfront.xm{master}.{device}" for master in (0, 2, 4, 6)
                for device in ("xq1", "xq1b", "xq2", "xq2b")]
    assert found == expected


def test_input_devices_of_an_extracted_bank(tmp_path):
    progress("an extracted bank's input devices are found by their nets, dummies and edge masters left out")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(flat_front())
    found = offset.input_devices(offset.deck_text(DeckCorner, LEVELS), str(netlist))
    # masters 0, 2, 4 and 6 hold XQ1-2, XQ7-8, XQ13-14 and XQ19-20
    assert found == [f"xbank.xfront.xq{number}" for number in (1, 2, 7, 8, 13, 14, 19, 20)]


def test_input_devices_missing_a_side_fail(tmp_path):
    progress("a data master with no input device on sn fails")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(flat_front(drop=(4, "inn")))
    with pytest.raises(offset.BenchError, match="D2 has no input pair"):
        offset.input_devices(offset.deck_text(DeckCorner, LEVELS), str(netlist))


def test_input_devices_of_an_unreadable_netlist_fail(tmp_path):
    with pytest.raises(offset.BenchError, match="cannot read the bank"):
        offset.input_devices(offset.deck_text(DeckCorner, LEVELS), str(tmp_path / "none.spice"))


# Pad waveform of the ramp

class RecordingSession:
    def __init__(self):
        self.commands = []

    def send(self, commands):
        self.commands += commands
        return []


def pwl_times(command):
    values = command.split("= [", 1)[1].rsplit("]", 1)[0].split()
    return [float(value) for value in values[0::2]]


def test_pad_waveform_keeps_time_order_after_the_transient_moved_on():
    print("pad waveform: a second call after the step keeps its time points rising")
    bench = offset.Bench.__new__(offset.Bench)
    bench.session = RecordingSession()
    bench.time = 5e-9
    steps = [(5.02e-9, 0.01), (5.27e-9, 0.01), (5.29e-9, -0.01), (5.54e-9, -0.01)]
    bench.pad_waveform(steps)
    bench.time = 5.54e-9
    bench.pad_waveform(steps + [(5.56e-9, -0.02), (5.76e-9, -0.02), (9e-9, 0.02)])
    for command in bench.session.commands:
        times = pwl_times(command)
        assert all(later > earlier for earlier, later in zip(times, times[1:])), command
    assert pwl_times(bench.session.commands[-1])[1] == pytest.approx(5.0e-9)


def test_pad_waveform_refuses_points_out_of_order():
    print("pad waveform: points out of order fail")
    bench = offset.Bench.__new__(offset.Bench)
    bench.session = RecordingSession()
    bench.time = 1e-9
    with pytest.raises(offset.BenchError):
        bench.pad_waveform([(2e-9, 0.01), (1.5e-9, 0.01)])
    assert bench.session.commands == []


class UsageSession:
    def __init__(self, lines):
        self.lines = lines

    def send(self, commands):
        assert commands == ["rusage all"]
        return self.lines


def test_usage_logs_the_iterations_and_time_points(capsys):
    progress("usage: ngspice's rusage lines are logged by name, a missing one as ?")
    bench = offset.Bench.__new__(offset.Bench)
    bench.session = UsageSession(["Total iterations = 17629", "Transient iterations = 15946",
                                  "Transient timepoints = 3801", "Rejected timepoints = 5",
                                  "Total analysis time (seconds) = 113.2", "Matrix load time = 97.8552", "Transient load time = 83.3323"])
    bench.usage()
    line = capsys.readouterr().out.strip().splitlines()[-1]
    assert "total iterations 17629, transient iterations 15946, transient timepoints 3801" in line
    assert "rejected timepoints 5, total analysis time 113.2, matrix load time 97.8552" in line

    bench.session = UsageSession(["Transient iterations = 15946"])
    bench.usage()
    line = capsys.readouterr().out.strip().splitlines()[-1]
    assert "total iterations ?, transient iterations 15946, transient timepoints ?" in line
