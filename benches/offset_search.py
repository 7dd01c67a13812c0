# Offset search of offset_cal against the transistors
import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, RisingEdge, Timer

from benches import offset


def trial_codes(dut):
    """The four trial codes that offset_cal drives, D0 first."""
    value = int(dut.trial.value)
    return [offset.signed_code(value >> (5 * sampler) & 31) for sampler in range(4)]


def result_codes(dut):
    value = int(dut.result.value)
    return [offset.signed_code(value >> (5 * sampler) & 31) for sampler in range(4)]


@cocotb.test()
async def calibrate_and_ramp(dut):
    """Run offset_cal on the muted transistors, then ramp the pads at its codes."""
    folder = os.environ["OFFSET_FOLDER"]
    bench = offset.Bench(os.environ["OFFSET_DECK"], folder, float(os.environ["OFFSET_VDD"]))
    result = {"trials": [], "faults": [], "refused": False, "done": False}
    try:
        # Reset and enable the calibration
        cocotb.start_soon(Clock(dut.clk, offset.RTL_CLOCK_PERIOD_NS, unit="ns").start())
        dut.reset_n.value = 0
        dut.enable.value = 0
        dut.data_word.value = 0
        await ClockCycles(dut.clk, 2)
        dut.reset_n.value = 1
        await ClockCycles(dut.clk, 1)
        bench.start()
        dut.enable.value = 1

        # Answer each trial from the transistors
        # The devices are silent, so a data sampler's output at a code is one value and
        # the majority of 256 samples is that value.
        codes = None
        for cycle in range(offset.RTL_CYCLE_LIMIT):
            await RisingEdge(dut.clk)
            await Timer(1, unit="ns")
            if int(dut.refused.value):
                result["refused"] = True
                offset.log(f"offset_cal refused the search after {cycle} cycles")
                break
            if int(dut.done.value):
                result["done"] = True
                break
            if not int(dut.active.value):
                continue
            if trial_codes(dut) != codes:
                codes = trial_codes(dut)
                answers = bench.trial(codes)
                dut.data_word.value = offset.data_word(answers)
        result["trials"] = bench.trials
        result["faults"] = offset.check_trim_sign(bench.trials)
        if not result["done"]:
            bench.probe_stress()
            result["vce_peak_v"], result["lv_peak_v"] = bench.stress_peaks()
            bench.usage()
            return

        # Release MUTE at the codes found and ramp the pads
        result["codes"] = result_codes(dut)
        result["range_flags"] = int(dut.range_flags.value)
        offset.log(f"offset_cal finished with codes {' '.join(f'{code:+d}' for code in result['codes'])}, "
                   f"range flags {result['range_flags']:04b}")
        instants, table = bench.ramp(result["codes"])
        result["gain"], result["covered"], result["thresholds"] = offset.ramp_thresholds(table, instants)
        offset.log(f"front-end gain {result['gain']:.4f} over the ramp")
        result["vce_peak_v"], result["lv_peak_v"] = bench.stress_peaks()
        bench.usage()
    finally:
        bench.close()
        with open(os.environ["OFFSET_RESULT"], "w") as handle:
            json.dump(result, handle, indent=1)
