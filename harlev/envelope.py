"""Output envelope of the 2 MHz tone.

The envelope is the peak-to-peak value of the signal in each tone period
(500 ns), taken over consecutive whole periods from a start time. A
regulated output is 400 mVpp, and its error is 20*log10(vpp / 0.4).
"""

import math

import numpy as np

from .waveform import MeasurementError, check_signal

PERIOD = 500e-9
TARGET_VPP = 0.4

# Absorb rounding in the window length, a millionth of a period.
_SLACK = 1e-6


class WindowError(MeasurementError):
    """A window that the waveform does not cover or that is too short."""


def whole_periods(time, start, stop=None, period=PERIOD, least=1):
    """Return the number of whole periods from ``start`` to ``stop``.

    ``stop`` defaults to the end of the waveform. Raises :class:`WindowError`
    when the window starts before the waveform, ends after it, or holds
    fewer than ``least`` whole periods.
    """
    if period <= 0:
        raise WindowError(f"period {period:g} s is not positive")
    first, last = float(time[0]), float(time[-1])
    if stop is None:
        stop = last
    if start < first - _SLACK * period:
        raise WindowError(f"window starts at {start:.6g} s, before the waveform ({first:.6g} s)")
    if stop > last + _SLACK * period:
        raise WindowError(f"waveform ends at {last:.6g} s, before the window end ({stop:.6g} s)")
    count = math.floor((stop - start) / period + _SLACK)
    if count < least:
        raise WindowError(
            f"window {start:.6g} to {stop:.6g} s holds {max(count, 0)} whole periods of "
            f"{period:.6g} s, at least {least} needed"
        )
    return count


def envelope(time, signal, start, stop=None, period=PERIOD):
    """Peak-to-peak value in each whole period from ``start`` to ``stop``.

    Returns ``(ends, values)``: the end time of each period and its
    peak-to-peak value, in the signal's unit. The samples inside a period and
    the signal interpolated at its two edges are counted. Raises
    :class:`WindowError` when the window is not covered or holds no whole period.
    """
    time, signal = check_signal(time, signal)
    count = whole_periods(time, start, stop, period)
    edges = start + period * np.arange(count + 1)
    edges = np.clip(edges, time[0], time[-1])
    at_edges = np.interp(edges, time, signal)

    values = np.empty(count)
    for index in range(count):
        low, high = np.searchsorted(time, edges[index : index + 2], side="left")
        inside = signal[low:high]
        samples = np.concatenate((inside, at_edges[index : index + 2]))
        values[index] = samples.max() - samples.min()
    return edges[1:], values


def mean_vpp(time, signal, start, stop=None, period=PERIOD):
    """Mean of the envelope over the whole periods of the window."""
    return float(np.mean(envelope(time, signal, start, stop, period)[1]))


def last_vpp(time, signal, start, stop=None, period=PERIOD):
    """Envelope of the last whole period of the window."""
    return float(envelope(time, signal, start, stop, period)[1][-1])


def error_db(vpp, target=TARGET_VPP):
    """Envelope error in dB against the target, ``20*log10(vpp / target)``."""
    if not vpp > 0 or not target > 0:
        raise MeasurementError(f"cannot take the error in dB of {vpp:g} against {target:g}")
    return 20.0 * math.log10(vpp / target)
