# Measurements on loop traces
import numpy as np

from tb.registers import STATES, STATUS_CODES as STATUS_NAMES

STATE_CODES = {name: code for code, name in STATES.items()}
STATUS_CODES = {name: code for code, name in STATUS_NAMES.items()}
TRIM_STEP_V = 1.5e-3
CODES_A_UI = 64
UI_A_CYCLE = 128


class TraceError(ValueError):
    """A trace that lacks what a measurement needs."""


def column(trace, key, length=None):
    if key not in trace:
        raise TraceError(f"the trace has no {key!r}")
    values = np.asarray(trace[key])
    if values.size == 0:
        raise TraceError(f"the trace's {key!r} is empty")
    if length is not None and len(values) != length:
        raise TraceError(f"the trace's {key!r} holds {len(values)} cycles, not {length}")
    return values


def step_lengths(states, name):
    """Lengths in CLK250 cycles of every stretch spent in state `name`, in order."""
    if name not in STATE_CODES:
        raise TraceError(f"no state named {name!r}")
    inside = np.concatenate([[0], (np.asarray(states) == STATE_CODES[name]).astype(int), [0]])
    edges = np.diff(inside)
    return list(np.nonzero(edges == -1)[0] - np.nonzero(edges == 1)[0])


def trim_residuals_v(offsets_v, trims):
    """Offset left at each data sampler: offset + trim x 1.5 mV."""
    offsets_v = np.asarray(offsets_v, dtype=float)
    trims = np.asarray(trims)
    if offsets_v.shape != (4,) or trims.shape != (4,):
        raise TraceError("four offsets and four trims are needed")
    if np.any(trims < -16) or np.any(trims > 15):
        raise TraceError(f"trims {list(trims)} leave the range -16 to +15")
    return offsets_v + TRIM_STEP_V * trims


def worst_phase_error_ui(phase_error_ui, mask):
    """Largest distance of the data instants from the eye centre over the cycles in mask."""
    phase_error_ui = np.asarray(phase_error_ui, dtype=float)
    mask = np.asarray(mask, dtype=bool)
    if phase_error_ui.shape != mask.shape:
        raise TraceError("phase errors and mask differ in length")
    if not mask.any():
        raise TraceError("no cycle to judge the phase error on")
    if not np.all(np.isfinite(phase_error_ui[mask])):
        raise TraceError("the phase error holds a value that is not a number")
    return float(np.max(np.abs(phase_error_ui[mask])))


def code_wraps(codes):
    """Wraps of the rotator code: (255 to 0, 0 to 255).

    The code moves at most a few steps a cycle, so a step of more than half the range is a
    wrap; a step of exactly half the range can't be told and fails.
    """
    codes = np.asarray(codes, dtype=int)
    if np.any(codes < 0) or np.any(codes > 255):
        raise TraceError("a rotator code leaves 0 to 255")
    steps = np.diff(codes)
    if np.any(np.abs(steps) == 128):
        raise TraceError("a step of half the code range has no direction")
    return int(np.sum(steps < -128)), int(np.sum(steps > 128))


def expected_frequency(ppm):
    """Frequency register that tracks a line ppm faster than the clock, codes a 125 MHz cycle.

    A faster line needs earlier instants, so the code falls: -ppm 1e-6 x 128 UI x 64 codes.
    """
    return -ppm * 1e-6 * UI_A_CYCLE * CODES_A_UI
