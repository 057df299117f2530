"""Settling time of the output envelope after an input step.

The settling time is the end of the last tone period whose envelope lies
outside the band (356.5 to 448.8 mVpp, 400 mVpp within 1 dB), counted from
the step. Periods are aligned to the step.
"""

import numpy as np

from .envelope import PERIOD, envelope
from .waveform import MeasurementError

BAND = (0.3565, 0.4488)


class SettlingError(MeasurementError):
    """An envelope that does not settle inside its window."""


def settling_time(time, signal, step, stop=None, band=BAND, period=PERIOD):
    """Settling time in seconds after the step at ``step``.

    The window runs from ``step`` to ``stop`` (default: the end of the
    waveform). Returns exactly 0.0 when no period of the window leaves the
    band. Raises :class:`SettlingError` when the last whole period of the
    window is still outside the band, because the settling time is then
    unknown, and :class:`WindowError` when the window holds no whole period.
    """
    low, high = band
    if not low < high:
        raise MeasurementError(f"band {low:g} to {high:g} is empty")
    ends, values = envelope(time, signal, step, stop, period)
    outside = (values < low) | (values > high)
    if not outside.any():
        return 0.0
    if outside[-1]:
        raise SettlingError(
            f"envelope is {values[-1]:.4g} at {ends[-1]:.6g} s, still outside "
            f"{low:.4g} to {high:.4g} when the window after the step at {step:.6g} s ends"
        )
    last = int(np.flatnonzero(outside)[-1])
    return float(ends[last] - step)


def worst_settling(time, signal, steps, stop=None, band=BAND, period=PERIOD):
    """Longest settling time over several steps, and the step that gave it.

    Each step's window ends at the next step, and the last one at ``stop``.
    Returns ``(seconds, step)``. Any step that does not settle raises
    :class:`SettlingError`.
    """
    steps = sorted(float(step) for step in steps)
    if not steps:
        raise MeasurementError("no step times given")
    ends = steps[1:] + [stop]
    results = [
        (settling_time(time, signal, step, end, band, period), step)
        for step, end in zip(steps, ends)
    ]
    return max(results, key=lambda result: result[0])
