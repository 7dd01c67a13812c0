# Unit cases on synthetic samplers
import json
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.link import NOISE_AT_PADS, TYPICAL_NOISE_GAIN
from model.loop import reset_and_clock
from tb.registers import (CLEAR_ERROR, HOLD, LOOPBACK, PRBS31, REGISTERS, START, STATES,
                          STATUS_CODES, RegisterError, RegisterPort, decode_status, decode_trim)
from tb.synthetic import SyntheticLane

OUTPUTS = ["REG_RDATA", "REG_ERROR", "CLK125", "ROT", "TRIM0", "TRIM1", "TRIM2", "TRIM3",
           "BOOST", "MUTE", "STATE", "STATUS"]


def log(message):
    print(f"logic cases: {message}", flush=True)


def state_name(dut):
    return STATES[dut.STATE.value.to_unsigned()]


def status_name(dut):
    return STATUS_CODES[dut.STATUS.value.to_unsigned()]


def trims_out(dut):
    return [decode_trim(getattr(dut, f"TRIM{k}").value.to_unsigned()) for k in range(4)]


async def start(dut, lane=None, writes=(), control=0, hold=False):
    """Reset the top, start the clock and the lane, and make the first writes.

    The sequencer is held in its reset step while the writes are made, and released with
    CONTROL = control unless hold is set.
    """
    await reset_and_clock(dut)
    if lane is not None:
        cocotb.start_soon(lane.run())
    for _ in range(4):
        await RisingEdge(dut.CLK125)
    port = RegisterPort(dut)
    await port.write("CONTROL", HOLD | control)
    for name, value in writes:
        await port.write(name, value)
    if not hold:
        await port.write("CONTROL", control)
    return port


async def wait_state(dut, names, limit):
    """Clock the 125 MHz domain until STATE is one of names; the cycles taken, or None."""
    for cycle in range(limit):
        await FallingEdge(dut.CLK125)
        if state_name(dut) in names:
            return cycle
    return None


async def step_length(dut, name, limit):
    """Cycles that STATE spends in name from now on."""
    for cycle in range(limit):
        await FallingEdge(dut.CLK125)
        if state_name(dut) != name:
            return cycle
    return None


FAST = [("RESET_TIME", 16), ("CALIBRATE_TIME", 600), ("ACQUIRE_TIME", 600),
        ("CHECK_TIME", 600), ("CHECK_WORDS", 32)]


# reset

@cocotb.test()
async def reset_leaves_no_unknown_output(dut):
    """Every output bit is 0 or 1 while RESET is asserted and for 400 cycles after."""
    unknown = set()

    def look(when):
        for name in OUTPUTS:
            value = getattr(dut, name).value
            for index, bit in enumerate(reversed(str(value))):
                if bit not in "01":
                    unknown.add(f"{name}[{index}]")
                    log(f"{name} is {value} {when}")

    chooser = random.Random(7)
    dut.REG_WRITE.value = 0
    dut.REG_ADDR.value = 0
    dut.REG_WDATA.value = 0
    dut.DATA.value = chooser.getrandbits(64)
    dut.VOTE.value = chooser.getrandbits(16)
    dut.RESET.value = 1
    await Timer(1, unit="ns")
    look("with RESET asserted before any clock edge")

    Clock(dut.CLK250, 4, unit="ns").start()
    for _ in range(8):
        await FallingEdge(dut.CLK250)
        look("with RESET asserted")
    dut.RESET.value = 0
    for _ in range(400):
        await FallingEdge(dut.CLK250)
        dut.DATA.value = chooser.getrandbits(64)
        dut.VOTE.value = chooser.getrandbits(16)
        look("after RESET")

    with open(os.path.join(os.getcwd(), "reset.json"), "w") as handle:
        json.dump({"reset_unknowns": len(unknown), "bits": sorted(unknown)}, handle)
    log(f"reset: {len(unknown)} output bits unknown")
    assert not unknown, f"unknown outputs after reset: {sorted(unknown)}"


# registers

DEFAULTS = {"CONTROL": 0, "BOOST": 4, "TRIM0": 0, "TRIM1": 0, "TRIM2": 0, "TRIM3": 0,
            "GAINS": 0xD6, "RESET_TIME": 64, "CALIBRATE_TIME": 4096, "ACQUIRE_TIME": 8192,
            "CHECK_TIME": 2048, "CHECK_WORDS": 64}


async def read_all(port):
    return {name: await port.read(name) for name in REGISTERS}


@cocotb.test()
async def registers_read_back(dut):
    """Reset values, then a distinct value written to every writable register."""
    port = await start(dut, hold=True)
    values = await read_all(port)
    for name, default in DEFAULTS.items():
        expected = default | (HOLD if name == "CONTROL" else 0)
        assert values[name] == expected, f"{name} reads {values[name]:#x}, reset value {expected:#x}"

    written = {"BOOST": 5, "TRIM0": -16, "TRIM1": 15, "TRIM2": -1, "TRIM3": 6, "GAINS": 0x9B,
               "RESET_TIME": 0x1234, "CALIBRATE_TIME": 0xFFFF, "ACQUIRE_TIME": 3,
               "CHECK_TIME": 0x8001, "CHECK_WORDS": 17, "ROTATOR": 201}
    for name, value in written.items():
        await port.write(name, value)
    values = await read_all(port)
    for name, value in written.items():
        read = decode_trim(values[name]) if name.startswith("TRIM") else values[name]
        assert read == value, f"{name} reads {read}, written {value}"
    assert trims_out(dut) == [-16, 15, -1, 6]
    assert dut.BOOST.value.to_unsigned() == 5
    assert dut.ROT.value.to_unsigned() == 201
    log("registers read back")


@cocotb.test()
async def malformed_writes_change_nothing(dut):
    """The helper refuses a malformed write; one put on the port anyway changes nothing."""
    port = await start(dut, hold=True, writes=[("BOOST", 3), ("TRIM2", -7)])
    before = await read_all(port)
    pins = (dut.BOOST.value.to_unsigned(), trims_out(dut), dut.ROT.value.to_unsigned())

    refused = [("NOSUCH", 1), ("STATUS", 0), ("BOOST", 8), ("TRIM0", 16), ("TRIM1", -17),
               ("CONTROL", 0x80), ("ROTATOR", 256), ("GAINS", -1), ("BOOST", 2.0)]
    for name, value in refused:
        try:
            await port.write(name, value)
        except RegisterError as error:
            log(f"helper refused {name} = {value!r}: {error}")
        else:
            raise AssertionError(f"the helper let {name} = {value!r} through")

    raw = [(0x1F, 0x0001), (REGISTERS["STATUS"].address, 0x0000),
           (REGISTERS["BOOST"].address, 0x000A), (REGISTERS["CONTROL"].address, 0x0081),
           (REGISTERS["TRIM0"].address, 0x0020), (REGISTERS["FREQUENCY"].address, 0xFFFF)]
    for address, word in raw:
        accepted = await port.write_raw(address, word)
        assert not accepted, f"the RTL accepted {word:#06x} at {address:#04x}"

    after = await read_all(port)
    status = decode_status(after.pop("STATUS"))
    before.pop("STATUS")
    assert status["register_error"], "STATUS does not hold the register error"
    assert after == before, f"registers changed: {before} against {after}"
    assert (dut.BOOST.value.to_unsigned(), trims_out(dut), dut.ROT.value.to_unsigned()) == pins
    assert state_name(dut) == "RESET"

    await port.write("CONTROL", HOLD | CLEAR_ERROR)
    assert not decode_status(await port.read("STATUS"))["register_error"]
    log("malformed writes changed nothing")


# calibration

@cocotb.test()
async def calibration_known_answer(dut):
    """Noise-free samplers: each code ends at the largest code that still reads zeros."""
    offsets = [7.0, -10.2, 0.4, 13.9]
    expected = [-5, 6, -1, -10]
    lane = SyntheticLane(dut, offsets_mv=offsets, line="prbs7", votes="balanced")
    port = await start(dut, lane, writes=FAST)
    cycles = await wait_state(dut, {"ACQUIRE", "FAIL"}, 2000)
    assert cycles is not None and state_name(dut) == "ACQUIRE", f"state {state_name(dut)}"
    trims = [decode_trim(await port.read(f"TRIM{k}")) for k in range(4)]
    log(f"calibrated trims {trims}, expected {expected}, after {cycles} cycles")
    assert trims == expected
    assert trims_out(dut) == expected
    status = decode_status(await port.read("STATUS"))
    assert status["range_flags"] == 0 and not status["refused"]
    assert int(dut.MUTE.value) == 0


@cocotb.test()
async def calibration_at_range_limit_is_flagged(dut):
    """A sampler whose crossing lies between codes -16 and -15 ends at -16 and is flagged."""
    offsets = [-22.0, 0.0, 23.5, 3.0]
    lane = SyntheticLane(dut, offsets_mv=offsets, line="prbs7", votes="balanced")
    port = await start(dut, lane, writes=FAST)
    await wait_state(dut, {"ACQUIRE", "FAIL"}, 2000)
    assert state_name(dut) == "ACQUIRE", f"state {state_name(dut)}"
    trims = [decode_trim(await port.read(f"TRIM{k}")) for k in range(4)]
    status = decode_status(await port.read("STATUS"))
    log(f"trims {trims}, range flags {status['range_flags']:04b}")
    assert trims == [14, 0, -16, -2]
    assert status["range_flags"] == 0b0100


async def refused_calibration(dut, lane, kept):
    writes = FAST + [(f"TRIM{k}", kept[k]) for k in range(4)] + [("CALIBRATE_TIME", 300)]
    port = await start(dut, lane, writes=writes)
    assert state_name(dut) == "RESET"
    await wait_state(dut, {"CALIBRATE"}, 200)
    seen = set()
    length = 0
    while state_name(dut) == "CALIBRATE" and length < 1000:
        assert int(dut.MUTE.value) == 1, "MUTE released during calibration"
        seen.add(tuple(trims_out(dut)))
        await FallingEdge(dut.CLK125)
        length += 1
    status = decode_status(await port.read("STATUS"))
    log(f"calibration lasted {length} cycles, ended {status['state']} {status['status']}, "
        f"range flags {status['range_flags']:04b}, trials {sorted(seen)}")
    assert (status["state"], status["status"]) == ("FAIL", "CALIBRATE_TIMEOUT")
    assert 300 <= length <= 302, f"calibration step lasted {length} cycles, time-out 300"
    assert status["refused"]
    assert seen <= {(-16,) * 4, (15,) * 4, tuple(kept)}, "a search ran after a refused check"
    trims = [decode_trim(await port.read(f"TRIM{k}")) for k in range(4)]
    assert trims == list(kept) and trims_out(dut) == list(kept), f"trims {trims}, kept {kept}"
    assert int(dut.MUTE.value) == 0
    return status


@cocotb.test()
async def calibration_beyond_range_fails(dut):
    """+30 mV on sampler 1: ones at both end codes, flagged, retried until the time-out."""
    lane = SyntheticLane(dut, offsets_mv=[2.0, 30.0, -4.0, 0.0], line="prbs7")
    status = await refused_calibration(dut, lane, kept=[3, -2, 5, -7])
    assert status["range_flags"] == 0b0010


@cocotb.test()
async def calibration_on_active_line_fails(dut):
    """A line that keeps sending through MUTE reads near half: refused, trims kept."""
    lane = SyntheticLane(dut, line="random", active_under_mute=True)
    status = await refused_calibration(dut, lane, kept=[-4, 1, 0, 9])
    assert status["range_flags"] == 0


@cocotb.test()
async def calibration_after_a_disturbed_check(dut):
    """The line goes quiet after a refused end-code check: the retry calibrates, not refused."""
    offsets = [7.0, -10.2, 0.4, 13.9]
    expected = [-5, 6, -1, -10]
    lane = SyntheticLane(dut, offsets_mv=offsets, line="random", active_under_mute=True)
    port = await start(dut, lane, writes=FAST)
    await wait_state(dut, {"CALIBRATE"}, 200)
    for cycle in range(200):
        await FallingEdge(dut.CLK125)
        if int(dut.calibration.refused.value):
            break
    assert int(dut.calibration.refused.value), "the check on an active line was not refused"
    lane.active_under_mute = False
    log(f"end-code check refused after {cycle} cycles of calibration; the line goes quiet")

    cycles = await wait_state(dut, {"ACQUIRE", "FAIL"}, 2000)
    status = decode_status(await port.read("STATUS"))
    trims = [decode_trim(await port.read(f"TRIM{k}")) for k in range(4)]
    log(f"calibration ended {status['state']} {status['status']} after {cycles} more cycles, "
        f"refused {status['refused']}, trims {trims}")
    assert status["state"] == "ACQUIRE", f"state {status['state']} {status['status']}"
    assert trims == expected, f"trims {trims}, expected {expected}"
    assert not status["refused"], "STATUS still says refused after a calibration that passed"
    assert status["range_flags"] == 0


# CDR filter

def signed16(word):
    return word - (1 << 16) if word & 0x8000 else word


async def frequency_rate(dut, port, cycles):
    """Change of the frequency register a cycle, in its LSB of 2^-12 codes a cycle."""
    before = signed16(await port.read("FREQUENCY"))
    first = get_sim_time(unit="ns")
    for _ in range(cycles):
        await FallingEdge(dut.CLK125)
    after = signed16(await port.read("FREQUENCY"))
    elapsed = (get_sim_time(unit="ns") - first) / 8
    return before, after, (after - before) / elapsed


@cocotb.test()
async def filter_gains_known_answer(dut):
    """Calls all up, then all down, at Kp 2^-5 and Ki 2^-10."""
    lane = SyntheticLane(dut, line="prbs7", votes="balanced")
    port = await start(dut, lane, writes=FAST + [("GAINS", 0xF5), ("ACQUIRE_TIME", 4000)])
    await wait_state(dut, {"ACQUIRE"}, 2000)
    await port.write("ROTATOR", 100)

    # proportional path alone: one code a cycle either way
    for votes, step in (("up", 1), ("down", 255)):
        lane.votes = votes
        codes = []
        for _ in range(24):
            await FallingEdge(dut.CLK125)
            codes.append(dut.ROT.value.to_unsigned())
        steps = [(later - earlier) % 256 for earlier, later in zip(codes, codes[1:])]
        log(f"calls {votes}, Ki off: codes {codes[-6:]}, steps {steps[-8:]}")
        assert steps[-8:] == [step] * 8

    # integral path: each cycle adds 32 x 2^-10 codes, 128 in units of 2^-12
    await port.write("GAINS", 0xA5)
    for votes, expected in (("up", 128), ("down", -128)):
        lane.votes = votes
        for _ in range(6):
            await FallingEdge(dut.CLK125)
        before, after, rate = await frequency_rate(dut, port, 40)
        log(f"calls {votes}, Ki 2^-10: frequency from {before} to {after}, {rate:.2f} a cycle, "
            f"{expected} expected")
        assert abs(rate - expected) <= 1


@cocotb.test()
async def lock_needs_four_quiet_windows(dut):
    """Lock takes four windows of 64 cycles within a call balance of 96, and never comes at 128."""
    # Up calls a frame, in turn; every 128 frames (one window) sum to the balance named.
    patterns = [("balance 0", [8], True), ("balance +96", [9, 8, 9, 8, 9, 8, 8, 8], True),
                ("balance +128", [9, 8], False)]
    lane = SyntheticLane(dut, line="prbs7", votes=patterns[0][1])
    port = await start(dut, lane, writes=FAST + [("ACQUIRE_TIME", 600)], hold=True)
    for label, pattern, locks in patterns:
        lane.votes = pattern
        await port.write("CONTROL", START)
        await wait_state(dut, {"ACQUIRE"}, 2000)
        length = await step_length(dut, "ACQUIRE", 2000)
        log(f"{label} a window: acquire lasted {length} cycles, ended {state_name(dut)} {status_name(dut)}")
        if locks:
            assert state_name(dut) == "CHECK", f"{label}: no lock"
            assert 255 <= length <= 260, f"{label}: lock after {length} cycles, not four windows"
        else:
            assert (state_name(dut), status_name(dut)) == ("FAIL", "ACQUIRE_TIMEOUT"), f"{label}: locked"


def contains(sequence, part):
    return any(sequence[index:index + len(part)] == part for index in range(len(sequence)))


@cocotb.test()
async def rotator_wraps_both_ways(dut):
    """Code 250 climbs through 255 to 0, then falls back through 0 to 255."""
    lane = SyntheticLane(dut, line="prbs7", votes="balanced")
    port = await start(dut, lane, writes=FAST + [("GAINS", 0xF5), ("ACQUIRE_TIME", 4000)])
    await wait_state(dut, {"ACQUIRE"}, 2000)
    await port.write("ROTATOR", 250)
    lane.votes = "up"
    rising = []
    for _ in range(16):
        await FallingEdge(dut.CLK125)
        rising.append(dut.ROT.value.to_unsigned())
    log(f"calls up: {rising}")
    assert contains(rising, [253, 254, 255, 0, 1, 2])

    lane.votes = "down"
    falling = []
    for _ in range(rising[-1] + 12):
        await FallingEdge(dut.CLK125)
        falling.append(dut.ROT.value.to_unsigned())
    log(f"calls down: {falling}")
    assert contains(falling, [2, 1, 0, 255, 254])


# PRBS checker and sequence

async def counters(port):
    errors, bits = await port.counters()
    log(f"counters: {errors} errors in {bits} bits")
    return errors, bits


@cocotb.test()
async def prbs7_ready_and_exact_error_count(dut):
    """PRBS7 reaches READY error-free; one flipped bit then counts three errors."""
    lane = SyntheticLane(dut, line="prbs7", votes="balanced")
    port = await start(dut, lane, writes=FAST)
    cycles = await wait_state(dut, {"READY", "FAIL"}, 3000)
    log(f"state {state_name(dut)} {status_name(dut)} after {cycles} cycles")
    assert (state_name(dut), status_name(dut)) == ("READY", "DONE")
    errors, bits = await counters(port)
    assert errors == 0 and bits >= 32 * 128

    lane.flip_next = 1 << 20
    for _ in range(8):
        await FallingEdge(dut.CLK125)
    errors, bits = await counters(port)
    assert errors == 3, "a single bit error must count three times in a self-synchronising checker"
    assert decode_status(await port.read("STATUS"))["prbs_locked"]
    assert state_name(dut) == "READY"


@cocotb.test()
async def prbs31_ready(dut):
    """PRBS31 with the checker set for it reaches READY error-free."""
    lane = SyntheticLane(dut, line="prbs31", votes="balanced")
    port = await start(dut, lane, writes=FAST, control=PRBS31)
    await wait_state(dut, {"READY", "FAIL"}, 3000)
    log(f"state {state_name(dut)} {status_name(dut)}")
    assert (state_name(dut), status_name(dut)) == ("READY", "DONE")
    errors, bits = await counters(port)
    assert errors == 0 and bits >= 32 * 128


async def never_error_free(dut, line, control=0):
    lane = SyntheticLane(dut, line=line, votes="balanced")
    port = await start(dut, lane, writes=FAST + [("CHECK_TIME", 200)], control=control)
    await wait_state(dut, {"CHECK", "FAIL", "READY"}, 3000)
    assert state_name(dut) == "CHECK", f"state {state_name(dut)} before the check"
    locked = False
    entered = get_sim_time(unit="ns")
    while state_name(dut) == "CHECK" and get_sim_time(unit="ns") - entered < 8000:
        locked |= bool(decode_status(await port.read("STATUS"))["prbs_locked"])
    length = (get_sim_time(unit="ns") - entered) / 8
    log(f"{line}: check ended {state_name(dut)} {status_name(dut)} after about {length} cycles")
    assert (state_name(dut), status_name(dut)) == ("FAIL", "CHECK_TIMEOUT")
    assert 196 <= length <= 204
    assert not locked, "the checker locked"
    errors, bits = await counters(port)
    assert bits > 0 and errors == bits, "a word out of lock must count every bit as an error"


@cocotb.test()
async def prbs31_against_prbs7_checker_fails(dut):
    await never_error_free(dut, "prbs31", control=0)


@cocotb.test()
async def prbs7_against_prbs31_checker_fails(dut):
    await never_error_free(dut, "prbs7", control=PRBS31)


async def loopback(dut, control):
    lane = SyntheticLane(dut, line="zeros", votes="balanced")
    port = await start(dut, lane, writes=FAST, control=control)
    await wait_state(dut, {"READY", "FAIL"}, 3000)
    log(f"loopback {control:#x}: {state_name(dut)} {status_name(dut)}")
    assert (state_name(dut), status_name(dut)) == ("READY", "DONE")
    errors, bits = await counters(port)
    assert errors == 0 and bits > 0


@cocotb.test()
async def prbs7_generator_loops_back(dut):
    """The checker locks error-free on the PRBS7 generator, whatever DATA holds."""
    await loopback(dut, LOOPBACK)


@cocotb.test()
async def prbs31_generator_loops_back(dut):
    """The checker locks error-free on the PRBS31 generator, whatever DATA holds."""
    await loopback(dut, LOOPBACK | PRBS31)


# no signal and lost lock

# noise of the model at a data sampler: 1 mV rms at the pads through the typical front end
SAMPLER_NOISE_MV = NOISE_AT_PADS * TYPICAL_NOISE_GAIN * 1e3


async def watch_acquire(dut, limit):
    """Cycles spent in ACQUIRE from now on, and whether the filter reported lock meanwhile."""
    locked = False
    for cycle in range(limit):
        await FallingEdge(dut.CLK125)
        locked |= bool(int(dut.filter.locked.value))
        if state_name(dut) != "ACQUIRE":
            return cycle, locked
    return None, locked


async def no_signal(dut, lane, time_out):
    port = await start(dut, lane, writes=FAST + [("ACQUIRE_TIME", time_out)])
    await wait_state(dut, {"ACQUIRE", "FAIL"}, 2000)
    assert state_name(dut) == "ACQUIRE", f"state {state_name(dut)} {status_name(dut)}"
    length, locked = await watch_acquire(dut, 4 * time_out)
    status = decode_status(await port.read("STATUS"))
    log(f"{lane.line} line: acquire lasted {length} cycles, time-out {time_out}, ended "
        f"{status['state']} {status['status']}, filter locked {locked}, "
        f"no-signal bit {status['no_signal']}")
    assert (status["state"], status["status"]) == ("FAIL", "NO_SIGNAL")
    assert length is not None and time_out - 2 <= length <= time_out + 2
    assert not locked, "the filter reported lock on a line without signal"
    assert status["no_signal"] and not status["cdr_locked"] and not status["lock_lost"]


@cocotb.test()
async def idle_line_reports_no_signal(dut):
    """An idle line with the model's noise at the samplers and random calls: no signal."""
    lane = SyntheticLane(dut, offsets_mv=[7.0, -10.2, 0.4, 13.9], line="idle", votes="random",
                         noise_mv=SAMPLER_NOISE_MV, seed=21)
    log(f"idle line, {SAMPLER_NOISE_MV:.3f} mV rms at each sampler, seed 21")
    await no_signal(dut, lane, time_out=2000)


@cocotb.test()
async def stuck_at_zero_reports_no_signal(dut):
    """Balanced calls on a line stuck at zero: no signal, never CHECK."""
    await no_signal(dut, SyntheticLane(dut, line="zeros", votes="balanced"), time_out=600)


@cocotb.test()
async def stuck_at_one_reports_no_signal(dut):
    await no_signal(dut, SyntheticLane(dut, line="ones", votes="balanced"), time_out=600)


async def ready_then(dut, lane, writes=(), control=0):
    port = await start(dut, lane, writes=FAST + list(writes), control=control)
    await wait_state(dut, {"READY", "FAIL"}, 3000)
    assert (state_name(dut), status_name(dut)) == ("READY", "DONE"), \
        f"state {state_name(dut)} {status_name(dut)} before the fault"
    return port


@cocotb.test()
async def ready_lost_when_the_line_sticks(dut):
    """A PRBS7 lane sticks at zero after READY: lost lock, ACQUIRE, then no signal."""
    lane = SyntheticLane(dut, line="prbs7", votes="balanced")
    port = await ready_then(dut, lane, writes=[("ACQUIRE_TIME", 800)])
    lane.set_line("zeros")
    length = await step_length(dut, "READY", 20)
    status = decode_status(await port.read("STATUS"))
    log(f"stuck at zero: READY left after {length} cycles for {status['state']} {status['status']}")
    assert length is not None and length <= 4, "READY not left on a stuck line"
    assert (status["state"], status["status"]) == ("ACQUIRE", "LOST_LOCK")
    assert status["lock_lost"] and not status["prbs_locked"]

    length, locked = await watch_acquire(dut, 2000)
    status = decode_status(await port.read("STATUS"))
    errors, bits = await counters(port)
    log(f"acquire lasted {length} cycles, ended {status['state']} {status['status']}, "
        f"lock-lost bit {status['lock_lost']}")
    assert (status["state"], status["status"]) == ("FAIL", "NO_SIGNAL")
    assert not locked and status["lock_lost"]
    assert errors >= 128, "the stuck word did not count as errors"


@cocotb.test()
async def ready_regained_after_a_long_run_in_prbs31(dut):
    """64 zeros in a PRBS31 stream, longer than its 30: lost lock, then READY again."""
    lane = SyntheticLane(dut, line="prbs31", votes="balanced")
    port = await ready_then(dut, lane, control=PRBS31)
    lane.zero_frames = 1
    length = await step_length(dut, "READY", 20)
    log(f"64 zeros: READY left after {length} cycles for {state_name(dut)} {status_name(dut)}")
    assert length is not None and length <= 4, "READY not left on a run of 64 zeros"
    assert (state_name(dut), status_name(dut)) == ("ACQUIRE", "LOST_LOCK")

    cycles = await wait_state(dut, {"READY", "FAIL"}, 3000)
    status = decode_status(await port.read("STATUS"))
    log(f"{status['state']} {status['status']} after {cycles} cycles, lock-lost bit "
        f"{status['lock_lost']}")
    assert (status["state"], status["status"]) == ("READY", "DONE")
    assert status["lock_lost"], "the lost lock was forgotten"
    await port.write("CONTROL", PRBS31 | START)
    assert not decode_status(await port.read("STATUS"))["lock_lost"], "START kept the lost lock"


@cocotb.test()
async def prbs7_runs_within_its_limit_keep_ready(dut):
    """PRBS7's own runs of seven ones and six zeros, 2000 cycles of READY: lock kept."""
    lane = SyntheticLane(dut, line="prbs7", votes="balanced")
    port = await ready_then(dut, lane)
    length = await step_length(dut, "READY", 2000)
    status = decode_status(await port.read("STATUS"))
    log(f"READY held {length} cycles, lock-lost bit {status['lock_lost']}")
    assert length is None and not status["lock_lost"]


@cocotb.test()
async def new_status_bits_are_read_only(dut):
    """Writes to STATUS with the no-signal and lock-lost bits are refused and change nothing."""
    lane = SyntheticLane(dut, line="prbs7", votes="balanced")
    port = await ready_then(dut, lane, writes=[("ACQUIRE_TIME", 4000)])
    lane.set_line("zeros")
    await wait_state(dut, {"ACQUIRE"}, 20)
    for _ in range(2 * 64):
        await FallingEdge(dut.CLK125)
    fields = ("state", "status", "no_signal", "lock_lost", "cdr_locked", "prbs_locked")
    before = decode_status(await port.read("STATUS"))
    assert before["no_signal"] and before["lock_lost"], f"STATUS {before}"

    for word in (0x0000, 0x4000, 0x8000, 0xC000, 0x0028, 0x0030, 0xFFFF):
        accepted = await port.write_raw(REGISTERS["STATUS"].address, word)
        assert not accepted, f"the RTL accepted {word:#06x} at STATUS"
    after = decode_status(await port.read("STATUS"))
    log(f"STATUS before {before}, after seven refused writes {after}")
    assert {key: after[key] for key in fields} == {key: before[key] for key in fields}
    assert after["register_error"]

    await port.write("CONTROL", CLEAR_ERROR)
    cleared = decode_status(await port.read("STATUS"))
    assert not cleared["register_error"] and cleared["lock_lost"] and cleared["no_signal"]
    await port.write("CONTROL", START)
    assert not decode_status(await port.read("STATUS"))["lock_lost"], "START kept the lost lock"


# time-outs and restart

@cocotb.test()
async def reset_step_ends_on_its_time_out(dut):
    lane = SyntheticLane(dut, line="prbs7", votes="balanced")
    port = await start(dut, lane, hold=True, writes=[("RESET_TIME", 100)])
    for _ in range(300):
        await FallingEdge(dut.CLK125)
    assert state_name(dut) == "RESET" and int(dut.MUTE.value) == 1, "HOLD did not hold"
    await port.write("CONTROL", 0)
    length = await step_length(dut, "RESET", 1000)
    log(f"reset step lasted {length} cycles after HOLD, time-out 100")
    assert length is not None and 98 <= length <= 102
    assert state_name(dut) == "CALIBRATE"


@cocotb.test()
async def acquire_times_out(dut):
    """Calls that are all up never settle, so acquisition ends on its time-out."""
    lane = SyntheticLane(dut, line="prbs7", votes="up")
    port = await start(dut, lane, writes=FAST + [("ACQUIRE_TIME", 250)])
    await wait_state(dut, {"ACQUIRE"}, 2000)
    length = await step_length(dut, "ACQUIRE", 2000)
    log(f"acquire lasted {length} cycles, time-out 250, ended {state_name(dut)} {status_name(dut)}")
    assert (state_name(dut), status_name(dut)) == ("FAIL", "ACQUIRE_TIMEOUT")
    assert 248 <= length <= 252
    status = decode_status(await port.read("STATUS"))
    assert not status["cdr_locked"]


@cocotb.test()
async def start_restarts_after_failure(dut):
    """A failed check is restarted by START once the line carries the pattern."""
    lane = SyntheticLane(dut, line="prbs31", votes="balanced")
    port = await start(dut, lane, writes=FAST + [("CHECK_TIME", 150)])
    await wait_state(dut, {"FAIL", "READY"}, 3000)
    assert (state_name(dut), status_name(dut)) == ("FAIL", "CHECK_TIMEOUT")
    lane.set_line("prbs7")
    await port.write("CONTROL", START)
    assert state_name(dut) == "RESET" and status_name(dut) == "RUNNING"
    await wait_state(dut, {"FAIL", "READY"}, 3000)
    log(f"after START: {state_name(dut)} {status_name(dut)}")
    assert (state_name(dut), status_name(dut)) == ("READY", "DONE")
