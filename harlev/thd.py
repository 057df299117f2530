"""Harmonic distortion of the 2 MHz tone.

The window holds a whole number of tone periods. The signal is first
interpolated onto a uniform grid, because ngspice's timesteps are not
uniform, and a DFT is taken at exactly f0 and its harmonics 2 to 9. Over
whole periods those frequencies fall on DFT bins, so no window function
is needed.
"""

import math

import numpy as np

from .envelope import WindowError, whole_periods
from .waveform import MeasurementError, check_signal

F0 = 2e6
HARMONICS = tuple(range(2, 10))
GRID_PER_PERIOD = 256
LEAST_SAMPLES_PER_PERIOD = 20


def harmonic_amplitudes(time, signal, start, stop=None, f0=F0, highest=max(HARMONICS),
                        least_samples=LEAST_SAMPLES_PER_PERIOD):
    """Peak amplitudes of harmonics 1 to ``highest`` of ``f0``.

    The window starts at ``start`` and holds as many whole periods as fit
    before ``stop`` (default: the end of the waveform). Returns an array whose
    entry ``k - 1`` is the amplitude of harmonic ``k``. Raises
    :class:`WindowError` for fewer than 2 periods, or for fewer than
    ``least_samples`` simulator samples per period or a gap between samples
    longer than ``1 / least_samples`` of a period inside the window.
    """
    time, signal = check_signal(time, signal)
    period = 1.0 / f0
    count = whole_periods(time, start, stop, period, least=2)
    end = start + count * period

    # check the simulator's sampling inside the window
    inside = time[(time >= start) & (time <= end)]
    marks = np.concatenate(([start], inside, [end]))
    if len(inside) < least_samples * count:
        raise WindowError(
            f"{len(inside) / count:.1f} samples per period in the window, "
            f"at least {least_samples} needed"
        )
    widest = float(np.max(np.diff(marks)))
    if widest > period / least_samples:
        raise WindowError(
            f"gap of {widest:.3g} s between samples, more than 1/{least_samples} of a period"
        )

    # resample onto a uniform grid of whole periods
    grid_count = count * max(GRID_PER_PERIOD, 4 * highest)
    grid = start + (end - start) * np.arange(grid_count) / grid_count
    uniform = np.interp(grid, time, signal)

    # DFT at the harmonics
    phase = 2j * np.pi * f0 * (grid - start)
    orders = np.arange(1, highest + 1)
    bins = np.exp(-np.outer(orders, phase)) @ uniform
    return 2.0 * np.abs(bins) / grid_count


def harmonics_dbc(time, signal, start, stop=None, f0=F0, harmonics=HARMONICS):
    """Level of each harmonic in dBc, as ``{order: dBc}``."""
    amplitudes = harmonic_amplitudes(time, signal, start, stop, f0, max(harmonics))
    fundamental = _fundamental(amplitudes)
    return {order: _dbc(amplitudes[order - 1], fundamental) for order in harmonics}


def thd_dbc(time, signal, start, stop=None, f0=F0, harmonics=HARMONICS):
    """Total harmonic distortion in dBc: harmonics 2 to 9 against the fundamental."""
    amplitudes = harmonic_amplitudes(time, signal, start, stop, f0, max(harmonics))
    fundamental = _fundamental(amplitudes)
    power = sum(amplitudes[order - 1] ** 2 for order in harmonics)
    return _dbc(math.sqrt(power), fundamental)


def _fundamental(amplitudes):
    if not amplitudes[0] > 0:
        raise MeasurementError("no fundamental in the window")
    return amplitudes[0]


def _dbc(amplitude, fundamental):
    # Floor an exact zero at -400 dBc rather than return minus infinity.
    return 20.0 * math.log10(max(amplitude / fundamental, 1e-20))
