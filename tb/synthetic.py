# Synthetic samplers and calls for the unit cases
import random

from cocotb.triggers import FallingEdge

from benches.prbs import prbs
from tb.registers import decode_trim

TRIM_STEP_MV = 1.5


class SyntheticLane:
    """Frames for DATA and VOTE, one a CLK250 cycle, from simple stand-ins for the samplers.

    With MUTE asserted, data sampler k reads one where offset + trim x 1.5 mV is above zero
    (plus Gaussian noise when noise_mv is set); an active line keeps sending the pattern.
    With MUTE released it sends the line pattern, and an idle line leaves the samplers as
    they are under MUTE. votes is up, down, balanced, random, or a list of up-call counts
    (0 to 16) that the frames take in turn. zero_frames forces that many frames to zero.
    """

    def __init__(self, dut, offsets_mv=(0.0, 0.0, 0.0, 0.0), line="prbs7", votes="balanced",
                 active_under_mute=False, noise_mv=0.0, seed=1):
        self.dut = dut
        self.offsets_mv = list(offsets_mv)
        self.line = line
        self.votes = votes
        self.active_under_mute = active_under_mute
        self.noise_mv = noise_mv
        self.random = random.Random(seed)
        self.flip_next = 0
        self.zero_frames = 0
        self.cycle = 0
        self.position = 0
        self.pattern = None
        self.set_line(line)

    def set_line(self, line):
        self.line = line
        self.position = 0
        if line == "prbs7":
            self.pattern = [int(bit) for bit in prbs(7, 127 * 64)]
        elif line == "prbs31":
            self.pattern = [int(bit) for bit in prbs(31, 64 * 8192)]
        elif line in ("zeros", "ones", "random", "idle"):
            self.pattern = None
        else:
            raise ValueError(f"no line pattern {line!r}")

    def line_frame(self):
        if self.line == "zeros":
            return 0
        if self.line == "ones":
            return (1 << 64) - 1
        if self.line == "random":
            return self.random.getrandbits(64)
        if self.position + 64 > len(self.pattern):
            raise RuntimeError("the synthetic PRBS31 stream ran out")
        bits = self.pattern[self.position:self.position + 64]
        self.position = (self.position + 64) % len(self.pattern) if self.line == "prbs7" \
            else self.position + 64
        frame = 0
        for index, bit in enumerate(bits):
            frame |= bit << index
        return frame

    def muted_frame(self, trims):
        frame = 0
        for index in range(64):
            sampler = index % 4
            level = self.offsets_mv[sampler] + TRIM_STEP_MV * trims[sampler]
            if self.noise_mv:
                level += self.random.gauss(0.0, self.noise_mv)
            frame |= int(level > 0) << index
        return frame

    def vote_frame(self):
        if isinstance(self.votes, (list, tuple)):
            return (1 << self.votes[self.cycle % len(self.votes)]) - 1
        if self.votes == "up":
            return 0xFFFF
        if self.votes == "down":
            return 0x0000
        if self.votes == "balanced":
            return 0x5555
        if self.votes == "random":
            return self.random.getrandbits(16)
        raise ValueError(f"no call pattern {self.votes!r}")

    async def run(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.CLK250)
            trims = [decode_trim(getattr(dut, f"TRIM{k}").value.to_unsigned()) for k in range(4)]
            mute = int(dut.MUTE.value)
            if self.line == "idle" or (mute and not self.active_under_mute):
                frame = self.muted_frame(trims)
            else:
                frame = self.line_frame()
            if self.zero_frames:
                frame = 0
                self.zero_frames -= 1
            frame ^= self.flip_next
            self.flip_next = 0
            dut.DATA.value = frame
            dut.VOTE.value = self.vote_frame()
            self.cycle += 1
