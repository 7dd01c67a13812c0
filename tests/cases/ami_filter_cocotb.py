# CDR filter in Icarus, fed as model/loop.py feeds the logic
import json
import os
from collections import deque

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

# Eight calls up and eight down, so that the words before the first frame move nothing
BALANCED = 0x00FF


@cocotb.test()
async def filter_trace(dut):
    """Rotator code read at each falling CLK250 edge, as the receiver model reads it."""
    settings = json.loads(os.environ["AMI_FILTER_CASE"])
    frames = settings["frames"]
    latency = settings["latency_cycles"]

    # Hold reset with every input low, then start the clock
    dut.reset_n.value = 0
    dut.enable.value = 0
    dut.VOTE.value = BALANCED
    dut.kp_shift.value = settings["kp_shift"]
    dut.ki_shift.value = settings["ki_shift"]
    await Timer(10, unit="ns")
    Clock(dut.CLK250, 4, unit="ns").start()
    await FallingEdge(dut.CLK250)
    dut.reset_n.value = 1

    edges = 0

    # Idle one cycle where needed, so that frame 0 is the older half of the first word
    for _ in range((latency + 1) % 2):
        await FallingEdge(dut.CLK250)
        edges += 1

    # Hand each frame on after the latency, reading the code it was sampled with.
    # The filter is enabled after the third falling edge, once the word that widen holds
    # in reset (all calls down) has left the balance register.
    pipeline = deque([BALANCED] * latency)
    codes = []
    for words in frames:
        await FallingEdge(dut.CLK250)
        edges += 1
        if edges >= 3:
            dut.enable.value = 1
        codes.append(int(dut.ROT.value.to_unsigned()))
        pipeline.append(words)
        dut.VOTE.value = pipeline.popleft()
    with open(settings["output"], "w") as handle:
        json.dump(codes, handle)
