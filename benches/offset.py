#!/usr/bin/env python3
# Offset bench
import argparse
import json
import os
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from benches import spice, stress  # noqa: E402
from benches.corner import Corner, add_corner_arguments, bias_levels, includes, nodesets  # noqa: E402

CLOCK_PERIOD = 250e-12
PAIR_SPACING = 31.25e-12
CLOCK_DELAY = 100e-12
CLOCK_EDGE = 25e-12
CLOCK_SWING = 0.3
FIRST_CROSSING = CLOCK_DELAY + CLOCK_EDGE / 2
TRANSIENT_STOP = 100e-9

# The lane's 10 ps maximum step took 39% fewer iterations than 2 ps and moved no code and
# no threshold by more than 0.005 mV.
MAX_STEP = 10e-12

# The boost capacitors are open at DC, so the offset does not depend on the code.
BOOST = 4

# Data samplers in DATA order: output net, clock pair and whether it decides on the
# pair's falling crossing (S0, S2, S4 and S6 of the bank).
DATA_SAMPLERS = (("d0", 0, False), ("d1", 2, False), ("d2", 0, True), ("d3", 2, True))

# A decision is read from the slave output this long after its clock crossing, inside
# the 250 ps it holds.
READ_DELAY = 150e-12

# The trims settle this long before a decision counts, and each trial code is answered
# from this many decisions of every data sampler. At 150 ps three of eight trimmed codes
# moved by a step.
TRIM_SETTLE = 250e-12
TRIAL_DECISIONS = 1

# Static controls from the logic change with this edge.
CONTROL_EDGE = 100e-12

# The ramp at the pads
# RAMP_SPAN a side covers about RAMP_RANGE either side at the sampler inputs, with the
# front end's gain of 0.189 to 0.195 and the pads at 0.405 of the bench source.
RAMP_SPAN = 78e-3
RAMP_RANGE = 6e-3
RAMP_RESOLUTION = 0.6e-3
RAMP_LEAD = 200e-12
PAD_EDGE = 20e-12

# offset_cal holds each of its eight trials for 12 cycles at 125 MHz, so it finishes in
# about 100 cycles when it does not refuse.
RTL_CLOCK_PERIOD_NS = 8
RTL_CYCLE_LIMIT = 160
SAMPLES_PER_WORD = 32

LOAD_FAILURE = re.compile(r"interrupted due to error|too few parameters|no circuit loaded", re.IGNORECASE)
MEASURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def log(message):
    print(f"offset: {message}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# Clock and decision timing

def crossing(pair, falling, cycle):
    """Time of the cycle-th crossing of a clock pair at its source, rising or falling."""
    return FIRST_CROSSING + pair * PAIR_SPACING + (CLOCK_PERIOD / 2 if falling else 0) + cycle * CLOCK_PERIOD


def decision_instants(sampler, start, count):
    """Clock crossings of a data sampler, the first at or after start."""
    if sampler not in range(len(DATA_SAMPLERS)):
        raise BenchError(f"no data sampler {sampler}")
    _, pair, falling = DATA_SAMPLERS[sampler]
    cycle = int(np.ceil((start - crossing(pair, falling, 0)) / CLOCK_PERIOD - 1e-9))
    return [crossing(pair, falling, max(cycle, 0) + index) for index in range(count)]


def data_word(answers):
    """128-bit word for offset_cal: bit 4m + k is data sampler k's decision, repeated."""
    if len(answers) != 4:
        raise BenchError(f"four samplers answer a trial, not {len(answers)}")
    word = 0
    for sampler, decisions in enumerate(answers):
        if not decisions or any(bit not in (0, 1) for bit in decisions):
            raise BenchError(f"sampler {sampler} gave no decisions or a value other than 0 and 1: {decisions}")
        for index in range(SAMPLES_PER_WORD):
            word |= decisions[index % len(decisions)] << (4 * index + sampler)
    return word


def trim_bits(code):
    """Five-bit two's-complement bits of a trim code, t0 first."""
    if not -16 <= code <= 15:
        raise BenchError(f"trim code {code} is outside -16 to +15")
    return [(code & 31) >> bit & 1 for bit in range(5)]


def signed_code(value):
    """Trim code from the five bits that offset_cal drives."""
    if not 0 <= value <= 31:
        raise BenchError(f"a trim field holds 5 bits, not {value}")
    return value - 32 if value & 16 else value


# Measurement

def ramp_threshold(pads, decisions):
    """Pad voltage where a sampler's decisions turn from 0 to 1 along a rising ramp.

    pads holds the pad voltage at each decision instant, rising, and decisions the
    decision taken there. Returns the midpoint of the last 0 before the first 1 and that
    1, and half their distance as the resolution. A ramp that never sees both values, or
    that sees a 1 before a 0, gives no threshold.
    """
    pads = np.asarray(pads, dtype=float)
    decisions = np.asarray(decisions)
    if pads.shape != decisions.shape or pads.ndim != 1 or len(pads) < 2:
        raise BenchError("a ramp needs as many pad voltages as decisions, at least two")
    if not np.all(np.isfinite(pads)) or np.any(np.diff(pads) <= 0):
        raise BenchError("the pad voltages of a ramp must rise")
    if set(np.unique(decisions)) - {0, 1}:
        raise BenchError("decisions must be 0 or 1")
    ones = np.flatnonzero(decisions == 1)
    zeros = np.flatnonzero(decisions == 0)
    if len(ones) == 0 or len(zeros) == 0:
        return None
    if ones[0] < zeros[0]:
        raise BenchError("the sampler gave a 1 below its 0s on a rising ramp, the wrong sign")
    if zeros[-1] > ones[0]:
        raise BenchError("the sampler's decisions change more than once along the ramp")
    low = pads[zeros[-1]]
    high = pads[ones[0]]
    return (low + high) / 2, (high - low) / 2


def worst_threshold(thresholds):
    """Largest absolute threshold; a missing one is an error."""
    if not thresholds or any(value is None or not np.isfinite(value) for value in thresholds):
        raise BenchError(f"every data sampler needs a threshold: {thresholds}")
    return max(abs(value) for value in thresholds)


def end_readings(trials):
    """Each sampler's decisions at code -16 and at +15, from the trials that held them."""
    readings = [{-16: set(), 15: set()} for _ in range(4)]
    for codes, answers in trials:
        for sampler in range(4):
            if codes[sampler] in (-16, 15):
                readings[sampler][codes[sampler]].update(answers[sampler])
    return readings


def check_trim_sign(trials):
    """Find samplers that contradict the trim sign at the two end codes.

    A positive code gives more ones, so a sampler that reads 1 at -16 and 0 at +15 runs
    the other way. One that reads the same value at both ends only lies beyond the range.
    """
    faults = []
    for sampler, reading in enumerate(end_readings(trials)):
        if 1 in reading[-16] and 0 in reading[15]:
            faults.append(f"D{sampler} reads 1 at code -16 and 0 at code +15")
    return faults


def beyond_range(trials):
    """Samplers that read one value at both end codes, whose offset the trim cannot reach."""
    found = []
    for sampler, reading in enumerate(end_readings(trials)):
        if reading[-16] == {1} and reading[15] == {1}:
            found.append(f"D{sampler} reads 1 at both end codes, so it needs more negative trim than -16")
        if reading[-16] == {0} and reading[15] == {0}:
            found.append(f"D{sampler} reads 0 at both end codes, so it needs more positive trim than +15")
    return found


def successive_approximation(answers):
    """Codes of a 5-bit search, MSB first, from the answer at each trial code.

    answers lists, for the five trials in order, whether the sampler read mostly ones. A
    code that reads ones is too high, so its trial bit is dropped. Returns the five trial
    codes and the result, in two's complement.
    """
    if len(answers) != 5 or any(answer not in (0, 1) for answer in answers):
        raise BenchError(f"a search takes five answers of 0 or 1, not {answers}")
    kept = 0
    trials = []
    for bit, answer in zip(range(4, -1, -1), answers):
        probe = kept | 1 << bit
        trials.append(probe - 16)
        if not answer:
            kept = probe
    return trials, kept - 16


def check_search(trials, result):
    """Find where offset_cal's codes depart from the search rule on the answers it was given.

    trials holds every (codes, answers) pair in the order they ran: -16, +15, then the
    five search trials, and the last one again only if some code changed.
    """
    if len(result) != 4:
        raise BenchError(f"offset_cal returns four codes, not {len(result)}")
    if len(trials) < 7:
        return [f"the search ran {len(trials)} trials, fewer than the seven it needs"]
    faults = []
    for sampler, final in enumerate(result):
        codes = [trial_codes[sampler] for trial_codes, _ in trials[2:7]]
        answers = [int(2 * sum(answer[sampler]) > len(answer[sampler])) for _, answer in trials[2:7]]
        expected, expected_result = successive_approximation(answers)
        if codes != expected:
            faults.append(f"D{sampler} tried {codes} where the rule gives {expected}")
        if final != expected_result:
            faults.append(f"D{sampler} ended at {final:+d} where the rule gives {expected_result:+d}")
    return faults


def parse_measures(lines, names):
    """Values of ngspice meas lines, in the order of names; a missing one is an error."""
    found = {}
    for line in lines:
        match = MEASURE.match(line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise BenchError(f"measure {match.group(1)} has no number: {line.strip()}") from None
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    return [found[name.lower()] for name in names]


# The deck

def clock_sources(corner):
    """Four 4 GHz pairs through 50 ohm, pair k lagging pair 0 by k x 31.25 ps.

    The pairs start at their levels, and nodesets put the latches that hold at the
    operating point into one state. With the pairs at zero differential instead, the
    operating point failed in 6 of 10 samples.
    """
    high = corner.vcc
    low = corner.vcc - CLOCK_SWING
    width = CLOCK_PERIOD / 2 - CLOCK_EDGE
    lines = []
    for pair in range(4):
        delay = CLOCK_DELAY + pair * PAIR_SPACING
        shape = f"{delay:.5e} {CLOCK_EDGE:.1e} {CLOCK_EDGE:.1e} {width:.5e} {CLOCK_PERIOD:.5e}"
        lines.append(f"Vck{pair}p cs{pair}p 0 PULSE({low:.4f} {high:.4f} {shape})")
        lines.append(f"Vck{pair}n cs{pair}n 0 PULSE({high:.4f} {low:.4f} {shape})")
        lines.append(f"Rck{pair}p cs{pair}p ck{pair}p 50")
        lines.append(f"Rck{pair}n cs{pair}n ck{pair}n 50")

    # the p sides start low, so the slaves of S0 to S3 and the masters of S4 to S7 hold
    nets = ["d0", "e0", "d1", "e1"] + [f"xbank.m{index}" for index in range(4, 8)]
    lines.append(".nodeset " + " ".join(f"v({net}p)={high:.4f} v({net}n)={high - 0.25:.4f}" for net in nets))
    return "\n".join(lines)


def deck_text(corner, levels):
    trims = "\n".join(f"Vt{sampler}{bit} t{sampler}{bit} 0 PWL(0 0 1 0)" for sampler in range(4) for bit in range(5))
    boost = "\n".join(f"Vb{bit} b{bit} 0 {corner.vdd if BOOST >> bit & 1 else 0}" for bit in range(3))
    trim_nets = " ".join(f"t{sampler}{bit}" for sampler in range(4) for bit in range(5))
    return f"""* Sawrex offset bench, corner {corner.name}
{includes(corner)}

* solver, as in the lane
* Under the default solver a sample on the extracted bank front took more than 30 CPU
* minutes, and some found no operating point.
{spice.SOLVER}

* bias lines and pads from a run of the bias block alone
* Without them the operating point took 50 CPU s in place of 19 (seed 3).
{nodesets(levels, '')}

* supplies
Vcc vcc 0 {corner.vcc}
Vdd vdd 0 {corner.vdd}

* chip reference
Viref iref_supply 0 {corner.vcc}
Iref iref_supply iref 100u

* bench transmitter, 50 ohm a side through the board's 100 nF, silent until the ramp
Vtxp txp 0 PWL(0 0 1 0)
Vtxn txn 0 PWL(0 0 1 0)
Rtxp txp cp 50
Rtxn txn cn 50
Ccp cp rxp 100n
Ccn cn rxn 100n

* static controls from the logic
Vmute mute 0 PWL(0 {corner.vdd} 1 {corner.vdd})
{boost}
{trims}

* clocks
{clock_sources(corner)}

* front end and sampler bank
Xbias iref vbh vgn vcm vcc 0 bias
Xterm rxp rxn vcm mute vcc vdd 0 rx_term
Xctle1 rxp rxn c1p c1n vbh vgn vcc vdd 0 ctle1
Xctle2 c1p c1n sp sn b0 b1 b2 vbh vgn vcc vdd 0 ctle2
Xbank sp sn ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n
+ {trim_nets}
+ d0p d0n d1p d1n d2p d2n d3p d3n e0p e0n e1p e1n e2p e2n e3p e3n vbh vgn vcc vdd 0 sampler_bank

* next stages of the bank as in rx_cml
* The phase decision takes its clocks from the second buffers of pairs 2 and 3, and D2
* and D3 go to their 1:2 demuxes, clocked by the divider on pair 0's second buffer.
Xcb0 ck0p ck0n k0p k0n vbh vgn vcc vdd 0 clk_buf
Xcb2 ck2p ck2n k2p k2n vbh vgn vcc vdd 0 clk_buf
Xcb3 ck3p ck3n k3p k3n vbh vgn vcc vdd 0 clk_buf
XCD0P k0p 0 cparasitic c=78f           ; six clock pairs and 150 um, as in rx_cml
XCD0N k0n 0 cparasitic c=78f
XCD3P k3p 0 cparasitic c=54f           ; five clock pairs and 70 um, as in rx_cml
XCD3N k3n 0 cparasitic c=54f
Xphase d0p d0n d1p d1n d2p d2n d3p d3n e0p e0n e1p e1n e2p e2n e3p e3n k2p k2n k3p k3n k3p k3n
+ r0p r0n r1p r1n callp calln vbh vgn vcc vdd 0 phase_decision
Xdiv k0p k0n hp hn vbh vgn vcc vdd 0 cml_div2
Xdm2 d2p d2n hp hn y20p y20n y21p y21n vbh vgn vcc vdd 0 cml_demux2
Xdm3 d3p d3n hp hn y30p y30n y31p y31n vbh vgn vcc vdd 0 cml_demux2

.end
"""


# Input devices of the data samplers

def input_devices(deck_text, netlist):
    """HBTs of the data samplers' input pairs, as the run's netlist holds them.

    They are the devices with a base on the bank's input (sp, sn), a collector on a data
    master's output and an emitter of their own. The neutralizing dummies, whose emitter is
    their base, are left out. An extracted bank renames the devices, so they are found by
    their nets, not by their names.
    """
    try:
        found = stress.devices(deck_text, netlist)
    except stress.StressError as error:
        raise BenchError(f"cannot read the bank's devices: {error}") from None
    inputs = []
    for sampler, (net, _, _) in enumerate(DATA_SAMPLERS):
        outputs = {f"xbank.m{2 * sampler}p", f"xbank.m{2 * sampler}n"}
        paths = sorted(path for path, model, nets in found
                       if model in stress.HBT_MODELS and nets[0] in outputs
                       and nets[1] in ("sp", "sn") and nets[2] != nets[1])
        sides = {nets[1] for path, model, nets in found if path in paths}
        if sides != {"sp", "sn"}:
            raise BenchError(f"data sampler {net.upper()} has no input pair on both sp and sn in the netlist")
        inputs += paths
    return inputs


# ngspice session

class Session:
    """One ngspice process in pipe mode, holding one mismatch sample for the whole bench."""

    def __init__(self, deck, folder, log_name="offset_session.log"):
        self.folder = folder
        self.count = 0
        self.log = open(os.path.join(folder, log_name), "w")
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", deck], cwd=folder, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
        )

    def send(self, commands):
        """Run control commands and return what ngspice printed; any failure raises."""
        self.count += 1
        marker = f"@@offset {self.count}"
        for command in commands:
            self.log.write(f"> {command}\n")
            self.process.stdin.write(command + "\n")
        self.process.stdin.write(f'echo "{marker}"\n')
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.flush()
                raise spice.SimulationError(f"ngspice ended during: {'; '.join(commands)[:300]}")
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line.rstrip("\n"))
        self.log.flush()
        text = "\n".join(lines)
        found = spice.FATAL.search(text) or LOAD_FAILURE.search(text)
        if found:
            raise spice.SimulationError(
                f"ngspice reported a failure: {text[max(0, found.start() - 80): found.end() + 80].strip()}")
        return lines

    def cpu_seconds(self):
        """CPU time of the ngspice process so far, for the log."""
        with open(f"/proc/{self.process.pid}/stat") as handle:
            fields = handle.read().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait()
        self.process.stdout.close()
        self.log.close()
        return self.process.returncode


class Bench:
    """The analog side of the bench: one mismatch sample in one transient, paused and resumed.

    The transient is paused after each trial, offset_cal's codes are applied with a logic
    edge, and it resumes. Each trial lasts about 0.6 ns where offset_cal waits 96 ns, so
    the latches' self-heating (a time constant of about 5 ns) carries part of one trial's
    decisions into the next. Fresh operating points for each trial avoid that, but the
    operating point of this circuit failed at some codes.
    """

    def __init__(self, deck, folder, corner_vdd, netlist=None):
        self.netlist = netlist or os.environ.get("OFFSET_NETLIST")
        if not self.netlist:
            raise BenchError("no cell netlist for the stress probes; give netlist or OFFSET_NETLIST")
        self.deck_text = open(deck).read()
        self.inputs = input_devices(self.deck_text, self.netlist)
        self.session = Session(deck, folder)
        self.folder = folder
        self.vdd = corner_vdd
        self.time = 0.0
        self.trials = []
        self.controls = {}
        self.initial = {f"vt{sampler}{bit}": 0.0 for sampler in range(4) for bit in range(5)}
        self.initial["vmute"] = corner_vdd
        self.session.send(["let vce_peak_v = 0", "let lv_peak_v = 0"])

    def run_to(self, time):
        if time <= self.time:
            raise BenchError(f"the transient is already at {self.time * 1e9:.4f} ns, past {time * 1e9:.4f} ns")
        self.session.send([f"stop when time = {time:.6e}", "resume" if self.time > 0 else
                           f"tran 0.5p {TRANSIENT_STOP:.3e} 0 {MAX_STEP:.1e}"])
        self.time = time

    def control(self, source, level):
        """Move a static control to a new level from now, with a logic edge."""
        points = self.controls.setdefault(source, [(0.0, self.initial[source])])
        if points[-1][1] == level:
            return []
        points += [(self.time, points[-1][1]), (self.time + CONTROL_EDGE, level)]
        values = " ".join(f"{time:.6e} {value:.4g}" for time, value in points)
        return [f"alter @{source}[pwl] = [ {values} ]"]

    def set_trims(self, codes):
        commands = []
        for sampler, code in enumerate(codes):
            for bit, value in enumerate(trim_bits(code)):
                commands += self.control(f"vt{sampler}{bit}", self.vdd if value else 0.0)
        if commands:
            self.session.send(commands)

    def decisions(self, instants):
        """Decisions of each data sampler at its instants, from the slave outputs."""
        commands = []
        names = []
        for sampler, times in enumerate(instants):
            net = DATA_SAMPLERS[sampler][0]
            commands.append(f"let out{sampler} = v({net}p) - v({net}n)")
            for index, instant in enumerate(times):
                name = f"dec{sampler}_{index}"
                names.append(name)
                commands.append(f"meas tran {name} find out{sampler} at={instant + READ_DELAY:.6e}")
        values = iter(parse_measures(self.session.send(commands), names))
        return [[int(next(values) > 0) for _ in times] for times in instants]

    def areas(self):
        """Emitter areas of the data samplers' input pairs, which the mismatch sample sets."""
        names = [f"@q.{path}.qnpn13g2[area]" for path in self.inputs]
        lines = self.session.send([f"print {name}" for name in names])
        values = []
        for name in names:
            found = [line for line in lines if line.strip().lower().startswith(name.lower() + " =")]
            if len(found) != 1:
                raise BenchError(f"ngspice printed no {name}")
            values.append(float(found[0].split("=")[1]))
        return values

    def start(self):
        """Operating point with MUTE set and every trim at 0, and one clock period."""
        log("input pair areas " + " ".join(f"{area:.4f}" for area in self.areas()))
        log("operating point with MUTE set and every trim at 0")
        self.run_to(CLOCK_PERIOD)
        log(f"operating point and first clock period in {self.session.cpu_seconds():.1f} CPU s of ngspice")

    def trial(self, codes):
        """Apply the trial codes, let them settle and read every data sampler."""
        self.set_trims(codes)
        start = self.time + TRIM_SETTLE
        instants = [decision_instants(sampler, start, TRIAL_DECISIONS) for sampler in range(4)]
        self.run_to(max(times[-1] for times in instants) + READ_DELAY + 1e-12)
        answers = self.decisions(instants)
        self.trials.append((list(codes), answers))
        log(f"trial {' '.join(f'{code:+d}' for code in codes)} at {start * 1e9:.3f} ns reads "
            + " ".join("".join(str(bit) for bit in bits) for bits in answers)
            + f", ngspice at {self.session.cpu_seconds():.0f} CPU s")
        return answers

    def pad_waveform(self, points):
        """Bench source following points (time, volts a side, opposite on the n side).

        The source stays at 0 V until one edge before the first point.
        """
        points = list(points)
        if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
            raise BenchError("the pad waveform's time points must rise")
        values = [(0.0, 0.0), (points[0][0] - PAD_EDGE, 0.0)] + points
        positive = " ".join(f"{time:.6e} {voltage:.6e}" for time, voltage in values)
        negative = " ".join(f"{time:.6e} {-voltage:.6e}" for time, voltage in values)
        self.session.send([f"alter @vtxp[pwl] = [ {positive} ]", f"alter @vtxn[pwl] = [ {negative} ]"])

    def ramp(self, codes):
        """Release MUTE at the codes found and ramp the pads across RAMP_SPAN a side.

        The pads move to the low end of the ramp as MUTE is released. The first decisions of
        the ramp lie 4 mV or more below any threshold found, so they carry the settling.
        """
        self.set_trims(codes)
        self.session.send(self.control("vmute", 0.0))
        log(f"MUTE released at {self.time * 1e9:.3f} ns with trims {' '.join(f'{code:+d}' for code in codes)}, "
            f"ngspice at {self.session.cpu_seconds():.1f} CPU s")
        duration = 2 * RAMP_RANGE / RAMP_RESOLUTION * CLOCK_PERIOD
        low_end = self.time + CONTROL_EDGE
        start = low_end + RAMP_LEAD
        stop = start + duration
        self.pad_waveform([(low_end, -RAMP_SPAN), (start, -RAMP_SPAN), (stop, RAMP_SPAN)])
        instants = [decision_instants(sampler, start, int(duration / CLOCK_PERIOD) + 1) for sampler in range(4)]
        instants = [[time for time in times if time <= stop] for times in instants]
        self.run_to(stop + READ_DELAY + 1e-12)
        log(f"ramp done at {self.session.cpu_seconds():.1f} CPU s of ngspice")
        table = self.table("offset_ramp.tsv", start, stop)
        self.probe_stress()
        return instants, table

    def table(self, name, start, stop):
        """Pad, sampler-input and data-output waveforms of the ramp."""
        self.session.send([
            "set wr_singlescale", "set wr_vecnames",
            "let padv = v(rxp) - v(rxn)", "let inputv = v(sp) - v(sn)",
            "let out0 = v(d0p) - v(d0n)", "let out1 = v(d1p) - v(d1n)",
            "let out2 = v(d2p) - v(d2n)", "let out3 = v(d3p) - v(d3n)",
            f"wrdata {name} padv inputv out0 out1 out2 out3",
        ])
        table = spice.read_table(os.path.join(self.folder, name),
                                 ["time", "padv", "inputv", "out0", "out1", "out2", "out3"])
        keep = (table["time"] >= start - 1e-12) & (table["time"] <= stop + READ_DELAY + 2e-12)
        return {name: values[keep] for name, values in table.items()}

    def probe_stress(self):
        """Raise vce_peak_v and lv_peak_v to the peaks of the whole transient."""
        for line in self.session.send(stress.control_lines(self.deck_text, netlist=self.netlist)):
            if line.strip().startswith("stress:"):
                log(line.strip())

    def stress_peaks(self):
        output = self.session.send(['echo "vce_peak_v = $&vce_peak_v"', 'echo "lv_peak_v = $&lv_peak_v"'])
        found = spice.figures("\n".join(output))
        missing = [name for name in ("vce_peak_v", "lv_peak_v") if name not in found]
        if missing:
            raise BenchError(f"the stress probes printed no {', '.join(missing)}")
        return found["vce_peak_v"], found["lv_peak_v"]

    def usage(self):
        """Log where ngspice spent its time, from rusage."""
        wanted = ("Total iterations", "Transient iterations", "Transient timepoints",
                  "Rejected timepoints", "Total analysis time", "Matrix load time", "Transient load time")
        found = {}
        for line in self.session.send(["rusage all"]):
            name, _, value = line.partition("=")
            name = name.replace("(seconds)", "").strip()
            if name in wanted:
                found[name] = value.strip()
        log("ngspice usage: " + ", ".join(f"{name.lower()} {found.get(name, '?')}" for name in wanted))

    def close(self):
        return self.session.close()


def ramp_gain(table):
    """Gain from the pads to the sampler inputs over the ramp, by a straight-line fit."""
    pads = table["padv"]
    if len(pads) < 10 or np.ptp(pads) <= 0:
        raise BenchError("the ramp table holds no ramp")
    return np.polyfit(pads, table["inputv"], 1)[0]


def ramp_thresholds(table, instants):
    """Front-end gain, the range covered and each data sampler's threshold at its input.

    The gain is the slope of the sampler inputs against the pads over the ramp itself,
    which is slow enough to give the gain at DC. A sampler that reads one value over the
    whole ramp has no threshold, and its offset is beyond the range covered.
    """
    gain = ramp_gain(table)
    covered = abs(gain) * min(-table["padv"].min(), table["padv"].max())
    thresholds = []
    for sampler, times in enumerate(instants):
        times = np.asarray(times)
        pads = np.interp(times, table["time"], table["padv"])
        outputs = np.interp(times + READ_DELAY, table["time"], table[f"out{sampler}"])
        decisions = (outputs > 0).astype(int)
        found = ramp_threshold(pads, decisions)
        if found is None:
            log(f"D{sampler} reads {decisions[0]} over the whole ramp, beyond {covered * 1e3:.2f} mV at its input")
            thresholds.append(None)
            continue
        pad, resolution = found
        thresholds.append((pad * gain, resolution * abs(gain)))
    return gain, covered, thresholds


# The bench

def rtl_sources():
    return [os.path.join(ROOT, "rtl", "offset_cal.sv")]


def run_search(corner, deck, result_path):
    """Build offset_cal and run the search and the ramp inside its cocotb test."""
    from cocotb_tools.runner import get_runner

    sources = rtl_sources()
    missing = [path for path in sources if not os.path.isfile(path)]
    if missing:
        raise BenchError(f"no RTL {', '.join(missing)}")
    build = os.path.join(corner.folder, "rtl")
    runner = get_runner("icarus")
    log("building offset_cal in Icarus")
    runner.build(sources=sources, hdl_toplevel="offset_cal", build_dir=build,
                 build_args=["-g2012"], timescale=("1ns", "1ps"), always=True,
                 log_file=os.path.join(corner.folder, "rtl_build.log"))
    environment = {"OFFSET_DECK": deck, "OFFSET_FOLDER": corner.folder, "OFFSET_RESULT": result_path,
                   "OFFSET_VDD": str(corner.vdd), "OFFSET_NETLIST": corner.netlist}
    log("running offset_cal against the transistors")
    results = runner.test(test_module="benches.offset_search", hdl_toplevel="offset_cal", build_dir=build,
                          test_dir=corner.folder, extra_env=environment,
                          log_file=os.path.join(corner.folder, "rtl_test.log"))
    from cocotb_tools.runner import get_results
    tests, failed = get_results(results)
    if tests != 1 or failed:
        raise BenchError(f"the offset search test ran {tests} case(s), {failed} failed; see rtl_test.log")
    if not os.path.isfile(result_path):
        raise BenchError("the offset search wrote no result")
    with open(result_path) as handle:
        return json.load(handle)


def bench_cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def calibration_faults(result):
    """Reasons why a sample has no trimmed offset: the trim sign, a refusal, the search rule."""
    faults = [f"trim sign: {line}" for line in result["faults"]]
    if result["refused"]:
        faults += [f"trim range: {line}" for line in beyond_range(result["trials"])]
        faults.append("offset_cal refused to search, because a sampler did not read 0 at -16 and 1 at +15")
    elif not result["done"]:
        faults.append(f"offset_cal did not finish within {RTL_CYCLE_LIMIT} cycles")
    else:
        faults += [f"search rule: {line}" for line in check_search(result["trials"], result["codes"])]
    return faults


def report(result):
    """Print the figures of one sample.

    A sample that the calibration could not trim prints its stress peaks and no
    trimmed_mv, so that row offset_trimmed fails on the missing value.
    """
    faults = calibration_faults(result)
    if faults:
        for line in faults:
            log(line)
        log("no trimmed offset for this sample")
        figure("vce_peak_v", result["vce_peak_v"])
        figure("lv_peak_v", result["lv_peak_v"])
        return
    for sampler, code in enumerate(result["codes"]):
        figure(f"trim_d{sampler}", code)
    figure("range_flags", result["range_flags"])
    figure("gain", result["gain"])
    log(f"the ramp covered {result['covered'] * 1e3:.2f} mV either side at the sampler inputs")
    thresholds = []
    for sampler, found in enumerate(result["thresholds"]):
        if found is None:
            thresholds.append(None)
            continue
        value, resolution = found
        log(f"D{sampler} threshold {value * 1e3:+.3f} mV at its input, within {resolution * 1e3:.3f} mV")
        figure(f"threshold_d{sampler}_mv", value * 1e3)
        thresholds.append(value)
    figure("vce_peak_v", result["vce_peak_v"])
    figure("lv_peak_v", result["lv_peak_v"])
    if any(value is None for value in thresholds):
        log("a threshold lies beyond the ramp, so trimmed_mv is the range covered, a lower bound")
        figure("trimmed_mv", result["covered"] * 1e3)
        return
    figure("trimmed_mv", worst_threshold(thresholds) * 1e3)


def main():
    parser = argparse.ArgumentParser(description="Sawrex offset bench")
    add_corner_arguments(parser)
    arguments = parser.parse_args()
    corner = Corner(arguments)
    seed = os.environ.get("SIGNOFF_SEED", "none")
    log(f"corner {corner.name}, mismatch seed {seed}")

    deck = os.path.join(corner.folder, "offset.sp")
    result_path = os.path.join(corner.folder, "offset_result.json")
    if os.path.exists(result_path):
        os.remove(result_path)
    try:
        levels = bias_levels(corner)
        log(f"bias block alone: vbh {levels['vbh']:.4f} V, vgn {levels['vgn']:.4f} V, vcm {levels['vcm']:.4f} V")
        with open(deck, "w") as handle:
            handle.write(deck_text(corner, levels))
        result = run_search(corner, deck, result_path)
        report(result)
    except (BenchError, spice.SimulationError) as error:
        print(f"offset: error: {error}", file=sys.stderr, flush=True)
        figure("cpu_s", bench_cpu_seconds())
        return 1
    figure("cpu_s", bench_cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
