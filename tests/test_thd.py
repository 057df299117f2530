# THD of a 2 MHz tone

import math

import numpy as np
import pytest

import tones
from harlev import MeasurementError, WindowError, harmonics_dbc, thd_dbc

US = 1e-6


def test_second_and_third_harmonics_give_minus_38_8_dbc():
    time = tones.sim_time(5 * US)
    signal = tones.distorted_tone(time, 0.2, {2: -40, 3: -45})
    expected = 10 * math.log10(10 ** -4 + 10 ** -4.5)
    assert expected == pytest.approx(-38.81, abs=0.01)
    assert thd_dbc(time, signal, 0.5 * US) == pytest.approx(expected, abs=0.02)


def test_each_harmonic_level():
    time = tones.sim_time(5 * US)
    signal = tones.distorted_tone(time, 0.2, {2: -40, 3: -45, 5: -60, 9: -50})
    levels = harmonics_dbc(time, signal, 1 * US)
    assert levels[2] == pytest.approx(-40, abs=0.02)
    assert levels[3] == pytest.approx(-45, abs=0.02)
    assert levels[5] == pytest.approx(-60, abs=0.05)
    assert levels[9] == pytest.approx(-50, abs=0.05)
    assert levels[4] < -90


def test_a_harmonic_twice_as_large_reads_6_db_higher():
    time = tones.sim_time(5 * US)
    assert thd_dbc(time, tones.distorted_tone(time, 0.2, {2: -40}), 1 * US) == pytest.approx(-40, abs=0.02)
    assert thd_dbc(time, tones.distorted_tone(time, 0.2, {2: -34}), 1 * US) == pytest.approx(-34, abs=0.02)


def test_ninth_counts_and_tenth_does_not():
    time = tones.sim_time(5 * US, step=0.25e-9)
    assert thd_dbc(time, tones.distorted_tone(time, 0.2, {9: -40}), 1 * US) == pytest.approx(-40, abs=0.05)
    assert thd_dbc(time, tones.distorted_tone(time, 0.2, {10: -30}), 1 * US) < -80


def test_pure_tone_and_dc_offset():
    time = tones.sim_time(4 * US)
    signal = 0.85 + tones.distorted_tone(time, 0.2, {})
    assert thd_dbc(time, signal, 0.7 * US) < -80


def test_window_picks_the_distorted_part():
    time = tones.sim_time(8 * US)
    clean = tones.distorted_tone(time, 0.2, {})
    dirty = tones.distorted_tone(time, 0.2, {2: -40, 3: -45})
    signal = np.where(time < 4 * US, clean, dirty)
    assert thd_dbc(time, signal, 4 * US) == pytest.approx(-38.81, abs=0.02)
    assert thd_dbc(time, signal, 0.0, 4 * US) < -80


def test_fundamental_is_a_parameter():
    time = tones.sim_time(5 * US)
    signal = tones.distorted_tone(time, 0.2, {2: -40}, f0=1e6)
    assert thd_dbc(time, signal, 1 * US, f0=1e6) == pytest.approx(-40, abs=0.02)


def test_shorter_than_two_periods_fails():
    time = tones.sim_time(5 * US)
    signal = tones.distorted_tone(time, 0.2, {2: -40})
    with pytest.raises(WindowError, match="1 whole periods.*at least 2"):
        thd_dbc(time, signal, 1 * US, 1.9 * US)
    with pytest.raises(WindowError):
        thd_dbc(time, signal, 4.2 * US)


def test_too_few_samples_per_period_fails():
    time = tones.sim_time(5 * US, step=40e-9)
    with pytest.raises(WindowError, match="samples per period"):
        thd_dbc(time, tones.distorted_tone(time, 0.2, {}), 1 * US)


def test_a_long_gap_between_samples_fails():
    time = tones.sim_time(5 * US)
    keep = (time < 2 * US) | (time > 2.1 * US)
    with pytest.raises(WindowError, match="gap"):
        thd_dbc(time[keep], tones.distorted_tone(time[keep], 0.2, {}), 1 * US)


def test_no_fundamental_fails():
    time = tones.sim_time(3 * US)
    with pytest.raises(MeasurementError, match="no fundamental"):
        thd_dbc(time, np.zeros_like(time), 0.5 * US)


def test_window_before_the_data_fails():
    # the data start at 1.9 us, as the thd deck saves them
    time = tones.sim_time(6 * US)
    keep = time >= 1.9 * US
    signal = tones.distorted_tone(time, 0.2, {3: -45})
    with pytest.raises(WindowError, match="before the waveform"):
        thd_dbc(time[keep], signal[keep], 1.5 * US, 6 * US)
