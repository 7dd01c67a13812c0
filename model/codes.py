# Boost and rotator codes from the link's responses
import numpy as np

from benches.measure import eye_opening
from benches.prbs import prbs
from model.pulse import nrz_waveform, pulse_response, source_pad

TIME_STEP = 0.25e-12

# Clocking shared by the lane, the model and the logic
UNIT_INTERVAL = 62.5e-12
CLOCK_PERIOD = 4 * UNIT_INTERVAL
CODE_STEP = UNIT_INTERVAL / 64
CODE_COUNT = 256

# The lane bench starts bit 0 at one UI and puts pair 0's rising crossings at half a clock
# period plus whole periods, so at code 0 that crossing falls this long after a launch.
FIRST_CROSSING_AFTER_LAUNCH = CLOCK_PERIOD / 2 - UNIT_INTERVAL

# Data sampler trim
TRIM_STEP = 1.5e-3
TRIM_LOWEST = -16
TRIM_HIGHEST = 15


def code_delay(code):
    """Delay of every sampling phase at rotator code c: c x UI/64, so code 256 is a clock period."""
    if not 0 <= code < CODE_COUNT or int(code) != code:
        raise ValueError(f"rotator code {code} is not an integer from 0 to {CODE_COUNT - 1}")
    return int(code) * CODE_STEP


def trim_voltage(code):
    """Voltage a data sampler's trim adds at its input: t x 1.5 mV, a positive code giving more ones."""
    if not TRIM_LOWEST <= code <= TRIM_HIGHEST or int(code) != code:
        raise ValueError(f"trim code {code} is not an integer from {TRIM_LOWEST} to {TRIM_HIGHEST}")
    return int(code) * TRIM_STEP


class LinkEye:
    """Noise-free PRBS7 eye at the sampler inputs for one boost code."""

    def __init__(self, boost, height, width, delay, peak_delay):
        self.boost = boost
        self.height = height
        self.width = width
        self.delay = delay
        self.peak_delay = peak_delay


def link_eye(grid, transfer, unit_interval, edge, amplitude):
    """Eye of v(t) = A sum_k a_k p(t - k UI) with p the pulse response through `transfer`."""
    time, pulse = pulse_response(grid, transfer, unit_interval, edge)
    peak = time[int(np.argmax(pulse))]
    bits = prbs(7, 3 * 127)
    wave_time, wave = nrz_waveform(time, pulse, bits, unit_interval, amplitude, TIME_STEP)

    # judge the last two periods, after the pulse tail has filled in
    keep = wave_time >= 127 * unit_interval
    delays = np.arange(peak - unit_interval, peak + unit_interval, TIME_STEP)
    height, width, delay = eye_opening(
        wave_time[keep], wave[keep], bits, 0.0, unit_interval, delays
    )
    return height, width, delay, peak


def best_boost(grid, channel, receiver_by_boost, unit_interval, edge, amplitude,
               source_resistance, pad_capacitance):
    """Boost code whose noise-free eye is highest, with every code's eye."""
    launch = source_pad(grid, source_resistance, pad_capacitance)
    eyes = []
    for boost, receiver in enumerate(receiver_by_boost):
        height, width, delay, peak = link_eye(
            grid, launch * channel * receiver, unit_interval, edge, amplitude
        )
        eyes.append(LinkEye(boost, height, width, delay, peak))
    chosen = max(eyes, key=lambda eye: (eye.height > 0, eye.height * eye.width))
    return chosen, eyes
