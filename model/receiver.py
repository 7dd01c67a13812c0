# Receiver model, one CLK250 cycle at a time
import math

import numpy as np

from benches.prbs import prbs
from model import codes

PATTERNS = ("prbs7", "prbs31", "idle", "zeros", "ones")
GROUPS = 16
SAMPLERS = 4
PRBS_TAPS = {"prbs7": (7, 6), "prbs31": (31, 28)}
BITS_A_BLOCK = 4096


class ReceiverError(ValueError):
    pass


class BitSource:
    """Transmitted symbols a_j = +1 or -1 (0 for a silent line), by index, generated on demand."""

    def __init__(self, pattern):
        if pattern not in PATTERNS:
            raise ReceiverError(f"pattern {pattern!r} is none of {', '.join(PATTERNS)}")
        self.pattern = pattern
        self.base = 0
        self.bits = np.zeros(0, dtype=np.int8)
        self.period = None

    def extend(self, count):
        """Append at least `count` bits, continuing the PRBS recurrence b[n] = b[n-p] xor b[n-q]."""
        if self.pattern == "zeros":
            new = np.zeros(count, dtype=np.int8)
        elif self.pattern == "ones":
            new = np.ones(count, dtype=np.int8)
        else:
            order, tap = PRBS_TAPS[self.pattern]
            if len(self.bits) < order:
                head = prbs(order, order)
                history = list(head)
            else:
                head = np.zeros(0, dtype=np.int8)
                history = list(self.bits[-order:])
            stream = np.array(history, dtype=np.int8)
            blocks = [head]
            made = len(head)
            while made < count:
                # every bit of a block of `tap` depends only on bits before the block
                block = stream[-order:-order + tap] ^ stream[-tap:]
                stream = np.concatenate([stream[-order:], block])
                blocks.append(block)
                made += tap
            new = np.concatenate(blocks)
        self.bits = np.concatenate([self.bits, new])

    def symbols(self, index):
        """a_j for an array of indices j >= base."""
        if self.pattern == "prbs7":
            # one period holds every bit, so no buffer is kept
            if self.period is None:
                self.period = 2.0 * prbs(7, 127) - 1.0
            return self.period[index % 127]
        if self.pattern == "idle":
            return np.zeros(index.shape)
        if index.min() < self.base:
            raise ReceiverError("a bit that was already dropped was asked for again")
        needed = int(index.max()) - self.base + 1 - len(self.bits)
        if needed > 0:
            self.extend(max(needed, BITS_A_BLOCK))

        # drop bits that no later sample can reach
        low = int(index.min()) - self.base
        if low > 4 * BITS_A_BLOCK:
            self.bits = self.bits[low:]
            self.base += low
        return 2.0 * self.bits[index - self.base] - 1.0


class Receiver:
    """The slice from the line to DATA and VOTE, on a model.link.Link.

    Bit j leaves the transmitter at t_j = j UI (1 + ppm 1e-6)^-1 + (A/2) UI sin(2 pi f t_j),
    with A = sj_amplitude_ui the peak-to-peak sinusoidal jitter in UI and f its frequency.
    A sampler reads v(t) = sum_j a_j p(t - t_j) at its instant plus random jitter, adds its
    offset, trim and Gaussian noise, and decides one above zero. An input within the
    sampler's sensitivity of zero decides at random. noise=False drops the noise, the random
    jitter and the random decisions. With mute set the samplers see mute_leak v(t) in place
    of v(t). set_jitter changes the sinusoidal jitter while the receiver runs.
    """

    def __init__(self, link, pattern="prbs7", seed=1, offsets_v=(0.0, 0.0, 0.0, 0.0), noise=True,
                 sj_amplitude_ui=0.0, sj_frequency_hz=0.0, ppm=0.0, mute_leak=0.0):
        self.link = link
        self.bits = BitSource(pattern)
        self.pattern = pattern
        self.random = np.random.default_rng(seed)
        self.offsets_v = np.asarray(offsets_v, dtype=float)
        if self.offsets_v.shape != (SAMPLERS,) or not np.all(np.isfinite(self.offsets_v)):
            raise ReceiverError("offsets_v must hold four finite voltages")
        for name, value in (("sj_amplitude_ui", sj_amplitude_ui), ("sj_frequency_hz", sj_frequency_hz),
                            ("mute_leak", mute_leak)):
            if not (math.isfinite(value) and value >= 0):
                raise ReceiverError(f"{name} must be finite and at least 0, not {value}")
        if not math.isfinite(ppm) or abs(ppm) >= 1e4:
            raise ReceiverError(f"ppm {ppm} is out of range")
        self.noise = bool(noise)
        self.sj_amplitude_ui = float(sj_amplitude_ui)
        self.sj_frequency_hz = float(sj_frequency_hz)
        self.ppm = float(ppm)
        self.mute_leak = float(mute_leak)

        ui = link.unit_interval_s
        self.ui = ui
        self.bit_period = ui / (1.0 + self.ppm * 1e-6)
        self.sj_peak_s = 0.5 * self.sj_amplitude_ui * ui
        self.jitter_starts = [-math.inf]
        self.jitter_origins = [0.0]
        self.jitter_peaks = [self.sj_peak_s]
        self.jitter_frequencies = [self.sj_frequency_hz]
        self.set_reach()

        # Start the clock after the whole pulse, so that every bit a sample sees exists.
        self.first_cycle = int(math.ceil((link.stop_s + self.sj_peak_s + ui) / codes.CLOCK_PERIOD))
        self.cycles = 0
        self.delay_s = None
        self.code = None
        self.last_sample_s = 0.0
        self.last_call = 0
        self.pending = None
        self.phase_error_ui = 0.0
        self.phase_errors_ui = np.zeros(GROUPS * SAMPLERS)
        self.time_s = 0.0

    def set_reach(self):
        """Bits that reach one sample: those launched from the pulse's end to its start before it."""
        span = self.link.stop_s - self.link.start_s + 2 * self.sj_peak_s
        self.reach = int(math.ceil(span / self.bit_period)) + 2

    def launch(self, index):
        """t_j of bit j, with the jitter of the segment that its nominal time falls in."""
        nominal = index * self.bit_period
        if self.sj_peak_s == 0.0:
            return nominal
        segment = np.searchsorted(self.jitter_starts, nominal, side="right") - 1
        peak = np.take(self.jitter_peaks, segment)
        frequency = np.take(self.jitter_frequencies, segment)
        origin = np.take(self.jitter_origins, segment)
        return nominal + peak * np.sin(2 * np.pi * frequency * (nominal - origin))

    def set_jitter(self, amplitude_ui, frequency_hz):
        """Change the sinusoidal jitter for every bit that no sample has read yet.

        The new jitter starts at a zero crossing of the present one, as
        (A/2) UI sin(2 pi f (t - t_switch)), so the launch times stay continuous. Returns
        the receiver's cycles until the first bit that carries it reaches the eye centre.
        """
        for name, value in (("amplitude_ui", amplitude_ui), ("frequency_hz", frequency_hz)):
            if not (math.isfinite(value) and value >= 0):
                raise ReceiverError(f"{name} must be finite and at least 0, not {value}")
        peak, frequency, origin = (self.jitter_peaks[-1], self.jitter_frequencies[-1],
                                   self.jitter_origins[-1])
        switch = max(self.last_sample_s, self.jitter_starts[-1])
        if peak > 0 and frequency > 0:
            half = 0.5 / frequency
            switch = origin + math.ceil((switch - origin) / half) * half
        self.jitter_starts.append(switch)
        self.jitter_origins.append(switch)
        self.jitter_peaks.append(0.5 * amplitude_ui * self.ui)
        self.jitter_frequencies.append(float(frequency_hz))
        self.sj_amplitude_ui = float(amplitude_ui)
        self.sj_frequency_hz = float(frequency_hz)
        self.sj_peak_s = max(self.sj_peak_s, self.jitter_peaks[-1])
        self.set_reach()
        arrival = switch + self.link.eye_centre_s - self.last_sample_s
        return max(0, int(math.ceil(arrival / (GROUPS * codes.CLOCK_PERIOD))))

    def line(self, times):
        """Noise-free v(t) = sum_j a_j p(t - t_j) at the sampler inputs, through the window."""
        link = self.link
        first = np.floor((times - link.stop_s - self.sj_peak_s) / self.bit_period).astype(np.int64)
        index = first[:, None] + np.arange(self.reach)[None, :]
        pulse = link.sampled_at(times[:, None] - self.launch(index))
        return np.sum(self.bits.symbols(index) * pulse, axis=1)

    def decide(self, times, offsets, mute):
        """Sampler decisions at nominal instants, with jitter, noise and offsets."""
        link = self.link
        if self.noise:
            times = times + self.random.normal(0.0, link.jitter_s, times.shape)
        voltage = self.line(times)
        if mute:
            voltage = self.mute_leak * voltage
        voltage = voltage + offsets
        if self.noise:
            voltage = voltage + self.random.normal(0.0, link.noise_v, voltage.shape)
            unresolved = np.abs(voltage) < link.sensitivity_v
            chance = self.random.integers(0, 2, voltage.shape).astype(bool)
            return np.where(unresolved, chance, voltage > 0)
        return voltage > 0

    def phase_errors(self, times):
        """Distance of each data instant from the eye centre of the bit it reads, in UI."""
        centre = self.link.eye_centre_s
        index = np.round((times - centre) / self.bit_period).astype(np.int64)
        for _ in range(2):
            error = times - centre - self.launch(index)
            index = index + np.round(error / self.bit_period).astype(np.int64)
        return (times - centre - self.launch(index)) / self.ui

    def rotate(self, rotator_code):
        """Set the rotator for the next cycle and return its nominal instants.

        Returns the data instants (groups x 4), the edge instants and the next frame's D0.
        """
        code = int(rotator_code)
        if code != rotator_code or not 0 <= code < codes.CODE_COUNT:
            raise ReceiverError(f"rotator code {rotator_code} is not an integer from 0 to 255")

        # follow the rotator the short way round, as the phases move continuously
        if self.delay_s is None:
            self.delay_s = codes.code_delay(code)
        else:
            step = (code - self.code + codes.CODE_COUNT // 2) % codes.CODE_COUNT - codes.CODE_COUNT // 2
            self.delay_s += step * codes.CODE_STEP
        self.code = code

        # D_k at k UI and E_k at k UI + UI/2 after pair 0
        link = self.link
        clock = (link.clock_offset_s + self.delay_s + link.instant_s
                 + (self.first_cycle + self.cycles + np.arange(GROUPS + 1)) * codes.CLOCK_PERIOD)
        data_times = clock[:GROUPS, None] + np.arange(SAMPLERS)[None, :] * self.ui
        self.last_sample_s = float(clock[GROUPS])
        return data_times, data_times + self.ui / 2, clock[GROUPS:]

    def finish(self, data_times):
        """Phase errors of the cycle's data instants, then the clock moves on one CLK250 cycle."""
        self.phase_errors_ui = self.phase_errors(data_times.reshape(-1))
        self.phase_error_ui = float(np.mean(self.phase_errors_ui))
        self.cycles += GROUPS
        self.time_s = self.cycles * codes.CLOCK_PERIOD

    def track(self, rotator_code):
        """One CLK250 cycle of the clocks alone, with no sampling: each data instant's phase error."""
        data_times, _, _ = self.rotate(rotator_code)
        self.pending = None
        self.finish(data_times)
        return self.phase_errors_ui

    def cycle(self, rotator_code, trims, mute):
        """One CLK250 cycle: (DATA as a 64-bit int, VOTE as a 16-bit int)."""
        trims = list(trims)
        if len(trims) != SAMPLERS:
            raise ReceiverError("trims must hold four codes")
        trim_v = np.array([codes.trim_voltage(trim) for trim in trims])
        data_times, edge_times, next_time = self.rotate(rotator_code)

        # decide every sampler; the frame's first D0 was taken at the end of the last cycle
        data_offsets = np.tile(self.offsets_v + trim_v, GROUPS)
        times = np.concatenate([data_times.reshape(-1), edge_times.reshape(-1), next_time])
        offsets = np.concatenate([data_offsets, np.zeros(GROUPS * SAMPLERS),
                                  self.offsets_v[:1] + trim_v[:1]])
        decided = self.decide(times, offsets, mute)
        data = decided[: GROUPS * SAMPLERS].reshape(GROUPS, SAMPLERS).astype(np.int8)
        edges = decided[GROUPS * SAMPLERS: 2 * GROUPS * SAMPLERS].reshape(GROUPS, SAMPLERS).astype(np.int8)
        if self.pending is not None:
            data[0, 0] = self.pending
        self.pending = int(decided[-1])
        following = np.concatenate([data[1:, 0], [self.pending]])

        votes, transitions = group_votes(data, edges, following)
        calls = []
        for group in range(GROUPS):
            self.last_call = window_call(votes[group], transitions[group], self.last_call)
            calls.append(self.last_call)

        self.finish(data_times)
        return pack(data.reshape(-1)), pack(calls)


def group_votes(data, edges, following):
    """Votes and transitions of each group from its Di, Ei and Di+1.

    data and edges are groups x 4 bits, following is the next group's D0 for each group.
    A decoder with Di != Di+1 votes +1 (up) when Ei == Di and -1 when Ei == Di+1.
    """
    data = np.asarray(data, dtype=np.int8)
    edges = np.asarray(edges, dtype=np.int8)
    later = np.concatenate([data[:, 1:], np.asarray(following, dtype=np.int8)[:, None]], axis=1)
    transition = data != later
    vote = np.where(edges == data, 1, -1) * transition
    return vote.sum(axis=1), transition.sum(axis=1)


def window_call(votes, transitions, last_call):
    """Up (1) above the window, down (0) below it, hold inside it, toggle with no transition."""
    if votes > 0:
        return 1
    if votes < 0:
        return 0
    if transitions == 0:
        return 1 - last_call
    return last_call


def pack(bits):
    """Integer whose bit n is bits[n]."""
    packed = np.packbits(np.asarray(bits, dtype=np.uint8), bitorder="little")
    return int.from_bytes(packed.tobytes(), "little")


def replay(link, rotator_codes, phase_error_ui, **settings):
    """Lowest and highest phase error of the data instants in every cycle of a loop trace, in UI.

    The clocks of a receiver with the same settings follow the trace's rotator codes. Its
    frame means must equal the trace's, which checks that the replay is the same run.
    """
    receiver = Receiver(link, noise=False, **settings)
    low = np.empty(len(rotator_codes))
    high = np.empty(len(rotator_codes))
    for index, code in enumerate(rotator_codes):
        errors = receiver.track(int(code))
        if abs(receiver.phase_error_ui - phase_error_ui[index]) > 1e-9:
            raise ReceiverError(f"the replay leaves the trace at cycle {index}: phase error "
                                f"{receiver.phase_error_ui:.6f} UI against {phase_error_ui[index]:.6f} UI")
        low[index] = errors.min()
        high[index] = errors.max()
    return low, high
