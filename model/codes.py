# Boost and rotator codes from the link's responses
import numpy as np

from benches.measure import eye_opening
from benches.prbs import prbs
from model.pulse import nrz_waveform, pulse_response, source_pad

TIME_STEP = 0.25e-12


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


def rotator_code(eye_delay, launch_start, instant_delay, first_clock_crossing, code_step,
                 unit_interval):
    """Code that puts every data instant on the eye centre, taken in the first UI of codes.

    A data sampler samples at c0 + code x step + instant_delay + m UI, and bit k crosses the
    sampler inputs at its best point at launch_start + k UI + eye_delay.
    """
    lag = (launch_start + eye_delay - first_clock_crossing - instant_delay) % unit_interval
    codes_per_ui = int(round(unit_interval / code_step))
    return int(round(lag / code_step)) % codes_per_ui
