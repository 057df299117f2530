"""Settling time of the output envelope after an input step.

The settling time is the end of the last tone period whose envelope lies
outside the band (356.5 to 448.8 mVpp, 400 mVpp within 1 dB), counted from
the step. Periods are aligned to the step.

A step made at a zero crossing can also be timed crest by crest: the
envelope is read at each crest, 250 ns apart, and the time at which it enters
the band is interpolated between two crests.
"""

import numpy as np

from .envelope import PERIOD, WindowError, envelope, whole_periods
from .waveform import MeasurementError, check_signal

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
    _check_band(band)
    ends, values = envelope(time, signal, step, stop, period)
    last = _last_outside(ends, values, band, step, "envelope")
    if last is None:
        return 0.0
    return float(ends[last] - step)


def _check_band(band):
    low, high = band
    if not low < high:
        raise MeasurementError(f"band {low:g} to {high:g} is empty")


def _last_outside(times, values, band, step, what):
    """Index of the last value outside the band, or None when none is.

    Raises :class:`SettlingError` when the window's last value is outside,
    because the settling time is then unknown.
    """
    low, high = band
    outside = (values < low) | (values > high)
    if not outside.any():
        return None
    if outside[-1]:
        raise SettlingError(
            f"{what} is {values[-1]:.4g} at {times[-1]:.6g} s, still outside "
            f"{low:.4g} to {high:.4g} when the window after the step at {step:.6g} s ends"
        )
    return int(np.flatnonzero(outside)[-1])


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


def crest_envelope(time, signal, step, stop=None, period=PERIOD):
    """Envelope read at each crest after a step made at a zero crossing.

    Each half period from ``step`` holds one crest; its envelope is twice the
    crest's distance from the mean of the window's last whole period, which
    takes out the output offset. Returns ``(times, values)`` of the crests.
    Raises :class:`MeasurementError` when a crest lies at the edge of its half
    period, which means the step was not made at a zero crossing.
    """
    time, signal = check_signal(time, signal)
    half = 0.5 * period
    count = 2 * whole_periods(time, step, stop, period)
    last = step + half * count
    inside = (time >= last - period) & (time <= last)
    if np.count_nonzero(inside) < 2:
        raise WindowError(f"the last period before {last:.6g} s holds under 2 samples")
    offset = np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0])

    times = np.empty(count)
    values = np.empty(count)
    for index in range(count):
        start = step + half * index
        low, high = np.searchsorted(time, (start, start + half), side="left")
        if high - low < 3:
            raise WindowError(f"half period from {start:.6g} s holds under 3 samples")
        distance = np.abs(signal[low:high] - offset)
        where = int(np.argmax(distance))
        times[index] = time[low + where]
        values[index] = 2.0 * distance[where]
        edge = min(times[index] - start, start + half - times[index])
        if edge < 0.05 * half:
            raise MeasurementError(
                f"crest at {times[index]:.6g} s lies at the edge of its half period from "
                f"{start:.6g} s: the step at {step:.6g} s is not at a zero crossing"
            )
    return times, values


def crest_settling_time(time, signal, step, stop=None, band=BAND, period=PERIOD):
    """Time after ``step`` at which the crest envelope enters the band for good.

    The envelope is read at each crest (:func:`crest_envelope`) and the entry
    is interpolated linearly between the last crest outside the band and the
    next one. Returns exactly 0.0 when no crest leaves the band, and raises
    :class:`SettlingError` when the last crest of the window is outside.
    """
    _check_band(band)
    times, values = crest_envelope(time, signal, step, stop, period)
    last = _last_outside(times, values, band, step, "crest envelope")
    if last is None:
        return 0.0
    low, high = band
    edge = high if values[last] > high else low
    fraction = (values[last] - edge) / (values[last] - values[last + 1])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - step)
