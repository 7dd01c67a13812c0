# Link model at the sampler inputs
import math
import os
import sys

import numpy as np
from scipy.optimize import least_squares

from model import codes, pulse

UNIT_INTERVAL = codes.UNIT_INTERVAL

# Bench transmitter: 800 mVppd on the line, its 50 ohm and the line's 50 ohm a side on its pad
TX_AMPLITUDE = 0.4
TX_EDGE = 20e-12
SOURCE_RESISTANCE = 25.0
PAD_CAPACITANCE = 200e-15

# Noise at the pads and random jitter of every sampling instant, rms
NOISE_AT_PADS = 1e-3
NOISE_FREQUENCY = 8e9
RANDOM_JITTER = 0.6e-12

# Frequency grid of the responses
GRID_STEP = 25e6
GRID_TOP = 100e9

# The pulse is kept where it is above this fraction of its peak, and one UI either side.
PULSE_FLOOR = 5e-4

# Front end fitted to the schematic's ac at tt, boost 3, from the model bench's block run at tt
# (model/blocks.py front_end_ac, fit_front_end), the run that also gave the sampler figures
# and the pad-referred gain at 8 GHz below. Over 10 MHz to 40 GHz the fit stays within
# 0.44 dB and 2.9 degrees of the run. Through the channel its noise-free eye is 125.9 mV and
# 0.831 UI, centred on code 49, against 121.7 mV and 0.817 UI on code 48 from the run's own
# response.
TYPICAL_BOOST = 3
TYPICAL_FRONT_END = {
    "gain": 0.1858,
    "zero_hz": 1.116e9,
    "pole_hz": 65.30e9,
    "peak_hz": 12.07e9,
    "quality": 0.6967,
    "delay_s": 1.863e-12,
}
TYPICAL_NOISE_GAIN = 1.2478
TYPICAL_SAMPLER = {"instant_ps": 4.4793, "sensitivity_mv": 0.42146, "aperture_ps": 19.233}

SAVED = ("corner", "boost", "time_step_s", "start_s", "pulse_v", "sampled_v", "instant_s",
         "sensitivity_v", "aperture_s", "noise_v", "jitter_s", "clock_offset_s",
         "unit_interval_s", "eye_height_v", "eye_width_ui", "eye_delay_s", "eye_centre_s")


class LinkError(ValueError):
    pass


class Link:
    """One corner's link, from the transmitter to the sampler's decision.

    pulse_v is the response at the sampler inputs to one transmitted +1 symbol launched at
    t = 0, sampled every time_step_s from start_s. sampled_v is the same pulse through the
    sampler's aperture window, read at the sampling instant itself. A data sampler on
    pair 0 decides at clock_offset_s + code x UI/64 + n x 250 ps + instant_s after bit 0's
    launch, and noise_v and jitter_s are the rms noise at the sampler inputs and the rms
    random jitter of each instant.
    """

    def __init__(self, corner, boost, time_step_s, start_s, pulse_v, sampled_v, instant_s,
                 sensitivity_v, aperture_s, noise_v, jitter_s=RANDOM_JITTER,
                 clock_offset_s=codes.FIRST_CROSSING_AFTER_LAUNCH,
                 unit_interval_s=UNIT_INTERVAL, eye_height_v=math.nan, eye_width_ui=math.nan,
                 eye_delay_s=math.nan, eye_centre_s=None):
        self.corner = str(corner)
        self.boost = int(boost)
        self.time_step_s = float(time_step_s)
        self.start_s = float(start_s)
        self.pulse_v = np.asarray(pulse_v, dtype=float)
        self.sampled_v = np.asarray(sampled_v, dtype=float)
        self.instant_s = float(instant_s)
        self.sensitivity_v = float(sensitivity_v)
        self.aperture_s = float(aperture_s)
        self.noise_v = float(noise_v)
        self.jitter_s = float(jitter_s)
        self.clock_offset_s = float(clock_offset_s)
        self.unit_interval_s = float(unit_interval_s)
        self.eye_height_v = float(eye_height_v)
        self.eye_width_ui = float(eye_width_ui)
        self.eye_delay_s = float(eye_delay_s)
        self.block_figures = {}

        if self.pulse_v.shape != self.sampled_v.shape or self.pulse_v.ndim != 1 or len(self.pulse_v) < 4:
            raise LinkError("the pulse and the sampled pulse must be equal one-dimensional arrays")
        if not (np.all(np.isfinite(self.pulse_v)) and np.all(np.isfinite(self.sampled_v))):
            raise LinkError("the pulse holds NaN or infinite values")
        if self.time_step_s <= 0 or self.unit_interval_s <= 0:
            raise LinkError("time step and unit interval must be positive")
        for name in ("sensitivity_v", "aperture_s", "noise_v", "jitter_s"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value >= 0):
                raise LinkError(f"{name} must be a finite figure of at least 0, not {value}")
        if self.aperture_s == 0:
            raise LinkError("the aperture must be above 0")

        if eye_centre_s is None:
            from model import stat

            eye_centre_s = stat.link_eye(self).centre_s
        self.eye_centre_s = float(eye_centre_s)

    @property
    def stop_s(self):
        return self.start_s + (len(self.pulse_v) - 1) * self.time_step_s

    @property
    def peak_s(self):
        return self.start_s + int(np.argmax(self.sampled_v)) * self.time_step_s

    def sampled_at(self, delay_s):
        """Sampled pulse at any delays after the launch, zero outside its span."""
        position = (np.asarray(delay_s, dtype=float) - self.start_s) / self.time_step_s
        index = np.floor(position).astype(np.int64)
        fraction = position - index
        inside = (index >= 0) & (index < len(self.sampled_v) - 1)
        index = np.where(inside, index, 0)
        value = self.sampled_v[index] * (1 - fraction) + self.sampled_v[index + 1] * fraction
        return np.where(inside, value, 0.0)

    def centre_code(self):
        """Rotator code that puts every data instant on the eye centre, within the first UI of codes."""
        lag = (self.eye_centre_s - self.clock_offset_s - self.instant_s) % self.unit_interval_s
        per_ui = int(round(self.unit_interval_s / codes.CODE_STEP))
        return int(round(lag / codes.CODE_STEP)) % per_ui

    def save(self, path):
        """Write the link to an .npz file that Link.load reads back."""
        arrays = {name: np.asarray(getattr(self, name)) for name in SAVED}
        with open(path, "wb") as handle:
            np.savez(handle, **arrays)

    @classmethod
    def load(cls, path):
        try:
            with np.load(path, allow_pickle=False) as stored:
                values = {name: stored[name] for name in stored.files}
        except (OSError, ValueError) as error:
            raise LinkError(f"no link can be read from {path}: {error}") from None
        missing = [name for name in SAVED if name not in values]
        if missing:
            raise LinkError(f"{path} lacks {', '.join(missing)}")
        scalars = {name: values[name].item() for name in SAVED if values[name].ndim == 0}
        return cls(pulse_v=values["pulse_v"], sampled_v=values["sampled_v"], **scalars)


def frequency_grid():
    return pulse.frequency_grid(GRID_STEP, GRID_TOP)


def channel_response(grid):
    """SDD21 of the channel network behind channel/channel.sp, its DC value from the lowest frequency."""
    from channel.make_channel import sdd21

    response = np.empty(len(grid), dtype=complex)
    response[1:] = sdd21(grid[1:])
    response[0] = response[1].real
    return response


def aperture_window(grid, aperture_s):
    """Sampler's window as a transfer function, aligned so that the instant is its 50% point.

    The master tracks its input through one time constant, so the window is
    w(u) = exp(-u/tau)/tau looking back from the decision, with the 10-90% aperture equal to
    tau ln 9. Its median lies tau ln 2 before the decision, where the instant is measured.
    """
    tau = aperture_s / math.log(9.0)
    s = 2j * np.pi * np.asarray(grid, dtype=float)
    return np.exp(s * tau * math.log(2.0)) / (1.0 + s * tau)


def front_end_form(frequency, gain, zero_hz, pole_hz, peak_hz, quality, delay_s):
    """H(s) = K (1 + s/wz) / ((1 + s/wp)^2 (1 + s/(Q w0) + (s/w0)^2)) exp(-s td)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    wz, wp, w0 = (2 * np.pi * value for value in (zero_hz, pole_hz, peak_hz))
    return (gain * (1 + s / wz) / ((1 + s / wp) ** 2 * (1 + s / (quality * w0) + (s / w0) ** 2))
            * np.exp(-s * delay_s))


def fit_front_end(frequency, response, top=40e9, start=None, bounds=None):
    """Parameters of front_end_form fitted to a measured response up to `top`.

    start is a dict of the form's parameters to begin from; bounds, if given, holds the
    lowest and highest value of each in the solver's terms (gain, log10 of each frequency,
    quality, delay in ps).
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    keep = frequency <= top
    if keep.sum() < 8:
        raise LinkError("too few frequencies to fit the front end")
    frequency, response = frequency[keep], response[keep]
    weight = 1.0 / np.maximum(np.abs(response), 0.05)

    def unpack(x):
        return dict(gain=x[0], zero_hz=10 ** x[1], pole_hz=10 ** x[2], peak_hz=10 ** x[3],
                    quality=x[4], delay_s=x[5] * 1e-12)

    def residual(x):
        error = (front_end_form(frequency, **unpack(x)) - response) * weight
        return np.concatenate([error.real, error.imag])

    if start is None:
        x = np.array([abs(response[0]), 9.3, 10.3, 10.2, 0.7, 2.0])
    else:
        x = np.array([start["gain"], math.log10(abs(start["zero_hz"])), math.log10(abs(start["pole_hz"])),
                      math.log10(abs(start["peak_hz"])), start["quality"], start["delay_s"] * 1e12])
    if bounds is None:
        result = least_squares(residual, x)
    else:
        low, high = (np.asarray(side, dtype=float) for side in bounds)
        result = least_squares(residual, np.clip(x, low + 1e-9, high - 1e-9), bounds=(low, high))
    return {name: float(value) for name, value in unpack(result.x).items()}


def noise_gain(frequency, sampler, pads, at=NOISE_FREQUENCY):
    """|H_sampler / H_pads| at one frequency, interpolated on a log scale."""
    ratio = np.abs(np.asarray(sampler) / np.asarray(pads))
    return float(np.interp(np.log(at), np.log(np.asarray(frequency, dtype=float)), ratio))


def pulse_span(time, sampled, unit_interval):
    """Slice of the pulse above PULSE_FLOOR of its peak, widened by one UI either side."""
    step = time[1] - time[0]
    above = np.nonzero(np.abs(sampled) >= PULSE_FLOOR * np.max(np.abs(sampled)))[0]
    margin = int(math.ceil(unit_interval / step))
    return slice(max(0, above[0] - margin), min(len(time), above[-1] + margin + 1))


def build(corner, grid, channel, front_ends, noise_gains, sampler, boost_codes=None):
    """Link at the model's boost from the channel, the front end at every boost and the sampler.

    front_ends and noise_gains hold one entry a boost code (codes 0 up, unless boost_codes
    names them); sampler holds instant_ps, sensitivity_mv and aperture_ps from the
    sampler's block bench.
    """
    missing = [name for name in ("instant_ps", "sensitivity_mv", "aperture_ps") if name not in sampler]
    if missing:
        raise LinkError(f"the sampler block run gave no {', '.join(missing)}")
    if len(front_ends) != len(noise_gains) or not front_ends:
        raise LinkError("every boost needs its front-end response and its noise gain")
    boost_codes = list(range(len(front_ends))) if boost_codes is None else list(boost_codes)
    if len(boost_codes) != len(front_ends):
        raise LinkError("boost_codes must name every front-end response")

    # boost as the first model picks it
    chosen, eyes = codes.best_boost(grid, channel, front_ends, UNIT_INTERVAL, TX_EDGE,
                                    TX_AMPLITUDE, SOURCE_RESISTANCE, PAD_CAPACITANCE)

    # pulse at the sampler inputs and through the sampler's window
    aperture = sampler["aperture_ps"] * 1e-12
    index = chosen.boost
    transfer = pulse.source_pad(grid, SOURCE_RESISTANCE, PAD_CAPACITANCE) * channel * front_ends[index]
    time, bare = pulse.pulse_response(grid, transfer, UNIT_INTERVAL, TX_EDGE)
    _, sampled = pulse.pulse_response(grid, transfer * aperture_window(grid, aperture),
                                      UNIT_INTERVAL, TX_EDGE)
    span = pulse_span(time, sampled, UNIT_INTERVAL)

    link = Link(
        corner=corner,
        boost=boost_codes[index],
        time_step_s=time[1] - time[0],
        start_s=time[span.start],
        pulse_v=TX_AMPLITUDE * bare[span],
        sampled_v=TX_AMPLITUDE * sampled[span],
        instant_s=sampler["instant_ps"] * 1e-12,
        sensitivity_v=sampler["sensitivity_mv"] * 1e-3,
        aperture_s=aperture,
        noise_v=NOISE_AT_PADS * noise_gains[index],
        eye_height_v=chosen.height,
        eye_width_ui=chosen.width,
        eye_delay_s=chosen.delay,
    )
    for eye in eyes:
        eye.boost = boost_codes[eye.boost]
    link.boost_eyes = eyes
    return link


def typical():
    """Nominal tt link for the logic bench, with no ngspice run.

    The channel is the scikit-rf network behind channel/channel.sp. The front end is
    TYPICAL_FRONT_END, fitted to the schematic's front-end ac at boost 3, the boost the model
    picks at tt, from the block run of `make eye MODEL=stat CORNER=tt` (the model bench at
    tt) on 2026-12-20, with the re-biased ctle1, boost capacitors of 300, 600 and 1200 fF
    and the sampler master with two instances a side. The fit stays within 0.44 dB and 2.9
    degrees of that run from 10 MHz to 40 GHz. The sampler figures and the pad-referred
    gain at 8 GHz come from the same run. Boost is held at 3.
    """
    grid = frequency_grid()
    front_end = front_end_form(grid, **TYPICAL_FRONT_END)
    return build("tt", grid, channel_response(grid), [front_end], [TYPICAL_NOISE_GAIN],
                 TYPICAL_SAMPLER, boost_codes=[TYPICAL_BOOST])


def start_bench(corner, tag, latency=False):
    """Block runs, link and statistical eye at a bench's corner, the link saved in its folder.

    Returns the link, its eye and the saved file's path, or None once it has printed why the
    block runs or the link failed. tag starts every line it prints. With latency set, the
    demux bench's latency deck runs after the front-end ac, beside the sampler block bench, and
    its result (benches.demux.latency) is kept as link.latency.
    """
    from benches import spice
    from benches.demux_timing import TimingError
    from model import stat

    print(f"{tag}: block runs at {corner.name}", flush=True)
    try:
        if latency:
            sampler, (front_end, measured) = spice.side_by_side(block_runs(corner)[0],
                                                                (front_end_and_latency, corner))
            link = at_corner(corner, [sampler, front_end])
            link.latency = measured
        else:
            link = at_corner(corner)
    except (spice.SimulationError, LinkError, TimingError) as error:
        print(f"{tag}: {error}", file=sys.stderr, flush=True)
        return None
    if latency:
        print(f"{tag}: latency deck: {link.latency['latency_s'] * 1e9:.3f} ns from a frame's oldest sample to "
              f"CLK250, {link.latency['cycles']} cycles, in {link.latency['cpu_s']:.1f} CPU s", flush=True)
    for eye in link.boost_eyes:
        print(f"{tag}: noise-free eye at boost {eye.boost}: {eye.height * 1e3:.1f} mV, {eye.width:.3f} UI",
              flush=True)
    print(f"{tag}: sampler: instant {link.instant_s * 1e12:.2f} ps, aperture {link.aperture_s * 1e12:.2f} ps, "
          f"sensitivity {link.sensitivity_v * 1e3:.3f} mV; noise at the samplers {link.noise_v * 1e3:.2f} mVrms",
          flush=True)
    print(f"{tag}: pulse kept from {link.start_s * 1e9:.3f} to {link.stop_s * 1e9:.3f} ns after the launch",
          flush=True)

    # bathtub and the link file for the loop
    eye = stat.link_eye(link)
    print(f"{tag}: link at {corner.name}: boost {link.boost}, bathtub at 1e-12 from "
          f"{(eye.left_s - eye.centre_s) / UNIT_INTERVAL:+.3f} to {(eye.right_s - eye.centre_s) / UNIT_INTERVAL:+.3f} UI, "
          f"eye centre at code {link.centre_code()}", flush=True)
    link_path = os.path.join(corner.folder, "link.npz")
    link.save(link_path)
    return link, eye, link_path


def latency_run(corner):
    """The demux bench's latency deck at `corner`, in a folder of its own beside the block runs."""
    import copy

    from benches import demux

    own = copy.copy(corner)
    own.folder = os.path.join(corner.folder, "latency")
    os.makedirs(own.folder, exist_ok=True)
    return demux.latency(own)


def front_end_and_latency(corner):
    """The front-end ac, then the latency deck, in one process beside the sampler block bench."""
    from model import blocks

    return blocks.front_end_ac(corner), latency_run(corner)


def block_runs(corner):
    """The sampler block bench and the front-end ac at `corner`, each a call for spice.side_by_side."""
    from model import blocks

    return [(blocks.sampler_figures, corner), (blocks.front_end_ac, corner)]


def at_corner(corner, runs=None):
    """Link from the front-end ac and the sampler block bench run now at `corner`.

    corner is a benches.corner.Corner. runs holds the results of block_runs when the caller
    has run them beside its own; otherwise the two run here side by side. The block runs'
    stress peaks and CPU seconds are kept in link.block_figures.
    """
    from benches import spice

    sampler, front_end = runs if runs is not None else spice.side_by_side(*block_runs(corner))
    grid = frequency_grid()
    front_ends = [pulse.interpolate_response(front_end.frequency, response, grid)
                  for response in front_end.sampler]
    gains = [noise_gain(front_end.frequency, response, pads)
             for response, pads in zip(front_end.sampler, front_end.pads)]
    link = build(corner.name, grid, channel_response(grid), front_ends, gains, sampler)
    link.block_figures = {
        "vce_peak_v": max(sampler["vce_peak_v"], front_end.stress["vce_peak_v"]),
        "lv_peak_v": max(sampler["lv_peak_v"], front_end.stress["lv_peak_v"]),
    }
    return link
