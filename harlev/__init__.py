"""HARLEV waveform measurements: envelope, settling time and THD.

Benches write waveforms with ngspice ``wrdata``; these functions read them
and return the figures that the benches print. Every function raises a
:class:`MeasurementError` rather than return a figure it cannot trust.
"""

from .envelope import PERIOD, TARGET_VPP, WindowError, envelope, error_db, last_vpp, mean_vpp
from .settling import BAND, SettlingError, crest_envelope, crest_settling_time, settling_time, worst_settling
from .thd import F0, HARMONICS, harmonic_amplitudes, harmonics_dbc, thd_dbc
from .waveform import MeasurementError, Waveform, WaveformError, load

__all__ = [
    "BAND",
    "F0",
    "HARMONICS",
    "MeasurementError",
    "PERIOD",
    "SettlingError",
    "TARGET_VPP",
    "Waveform",
    "WaveformError",
    "WindowError",
    "crest_envelope",
    "crest_settling_time",
    "envelope",
    "error_db",
    "harmonic_amplitudes",
    "harmonics_dbc",
    "last_vpp",
    "load",
    "mean_vpp",
    "settling_time",
    "thd_dbc",
    "worst_settling",
]
