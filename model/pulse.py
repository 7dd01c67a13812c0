# Pulse response of the link
import numpy as np
from scipy.signal import fftconvolve


def frequency_grid(step, highest):
    """Evenly spaced frequencies from DC, as an FFT of period 1/step wants them."""
    count = int(round(highest / step)) + 1
    return np.arange(count) * step


def interpolate_response(frequencies, response, grid):
    """Complex response moved onto another grid through its magnitude and unwrapped phase.

    Above the highest measured frequency the response is taken as zero.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    response = np.asarray(response, dtype=complex)
    magnitude = np.interp(grid, frequencies, np.abs(response), right=0.0)
    phase = np.interp(grid, frequencies, np.unwrap(np.angle(response)))
    return magnitude * np.exp(1j * phase)


def trapezoid_spectrum(grid, width, edge):
    """Spectrum of a unit pulse `width` long with linear edges `edge` long, centred edges."""
    return width * np.sinc(grid * width) * np.sinc(grid * edge) * np.exp(-1j * np.pi * grid * width)


def source_pad(grid, resistance, capacitance):
    """Pole of a source resistance into its pad capacitance (Thevenin of source and load)."""
    return 1.0 / (1.0 + 2j * np.pi * grid * resistance * capacitance)


def pulse_response(grid, transfer, width, edge):
    """Time response of the link to one unit pulse: p(t) = IFFT(P(f) H(f))."""
    step = grid[1] - grid[0]
    spectrum = trapezoid_spectrum(grid, width, edge) * transfer
    samples = 2 * (len(grid) - 1)
    time_step = 1.0 / (samples * step)
    response = np.fft.irfft(spectrum, n=samples) / time_step
    return np.arange(samples) * time_step, response


def nrz_waveform(time, pulse, bits, unit_interval, amplitude, time_step):
    """Noise-free NRZ waveform: v(t) = A sum_k a_k p(t - k UI), a_k = +1 or -1."""
    fine = np.arange(0.0, time[-1], time_step)
    shape = np.interp(fine, time, pulse)
    per_bit = int(round(unit_interval / time_step))
    if abs(per_bit * time_step - unit_interval) > 1e-3 * time_step:
        raise ValueError("the time step must divide the unit interval")
    symbols = np.zeros(len(bits) * per_bit)
    symbols[::per_bit] = 2.0 * np.asarray(bits, dtype=float) - 1.0
    waveform = amplitude * fftconvolve(symbols, shape)[: len(symbols)]
    return np.arange(len(symbols)) * time_step, waveform
