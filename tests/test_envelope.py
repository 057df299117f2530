# Envelope and dB error

import math

import numpy as np
import pytest

import tones
from harlev import MeasurementError, WindowError, envelope, error_db, last_vpp, load, mean_vpp

PERIOD = 500e-9


def test_constant_tone_is_400_mvpp():
    time = tones.sim_time(3e-6)
    signal = tones.stepped_tone(time, [0.4])
    assert mean_vpp(time, signal, 0.5e-6) == pytest.approx(0.4, abs=1e-4)
    assert last_vpp(time, signal, 0.5e-6) == pytest.approx(0.4, abs=1e-4)


def test_each_period_is_its_own_amplitude():
    time = tones.sim_time(3e-6)
    levels = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6]
    ends, values = envelope(time, tones.stepped_tone(time, levels), 0.0)
    np.testing.assert_allclose(ends, PERIOD * np.arange(1, 7), rtol=1e-9)
    np.testing.assert_allclose(values, levels, atol=1e-4)


def test_window_start_and_stop_pick_the_periods():
    time = tones.sim_time(4e-6)
    signal = tones.stepped_tone(time, [0.4] * 4 + [0.2] * 4)
    assert mean_vpp(time, signal, 0.0, 2e-6) == pytest.approx(0.4, abs=1e-4)
    assert mean_vpp(time, signal, 2e-6, 4e-6) == pytest.approx(0.2, abs=1e-4)
    assert last_vpp(time, signal, 0.0, 2e-6) == pytest.approx(0.4, abs=1e-4)
    assert last_vpp(time, signal, 0.0, 4e-6) == pytest.approx(0.2, abs=1e-4)


def test_stop_drops_a_partial_period():
    time = tones.sim_time(3e-6)
    ends, _ = envelope(time, tones.stepped_tone(time, [0.4]), 0.2e-6, 1.4e-6)
    np.testing.assert_allclose(ends, [0.7e-6, 1.2e-6], rtol=1e-9)


def test_period_is_a_parameter():
    time = tones.sim_time(4e-6)
    signal = tones.stepped_tone(time, [0.4] * 4 + [0.2] * 4)
    ends, values = envelope(time, signal, 0.0, 4e-6, period=1e-6)
    np.testing.assert_allclose(ends, [1e-6, 2e-6, 3e-6, 4e-6], rtol=1e-9)
    np.testing.assert_allclose(values, [0.4, 0.4, 0.2, 0.2], atol=1e-4)


def test_window_shorter_than_a_period_fails():
    time = tones.sim_time(3e-6)
    signal = tones.stepped_tone(time, [0.4])
    with pytest.raises(WindowError, match="0 whole periods"):
        envelope(time, signal, 1e-6, 1.4e-6)


def test_waveform_ending_before_the_window_fails():
    time = tones.sim_time(2.2e-6)
    signal = tones.stepped_tone(time, [0.4])
    with pytest.raises(WindowError, match="before the window end"):
        mean_vpp(time, signal, 1e-6, 3e-6)
    with pytest.raises(WindowError, match="0 whole periods"):
        mean_vpp(time, signal, 2e-6)


def test_window_before_the_waveform_fails():
    time = tones.sim_time(2e-6) + 1e-6
    with pytest.raises(WindowError, match="before the waveform"):
        mean_vpp(time, np.zeros_like(time), 0.5e-6)


def test_error_db_against_400_mvpp():
    assert error_db(0.4) == pytest.approx(0.0, abs=1e-12)
    assert error_db(0.8) == pytest.approx(6.0206, abs=1e-4)
    assert error_db(0.2) == pytest.approx(-6.0206, abs=1e-4)
    assert error_db(0.4488) == pytest.approx(1.0, abs=2e-3)
    assert error_db(0.3565) == pytest.approx(-1.0, abs=2e-3)


@pytest.mark.parametrize("vpp", [0.0, -0.1, math.nan])
def test_error_db_of_nothing_fails(vpp):
    with pytest.raises(MeasurementError):
        error_db(vpp)


def test_differential_file(tmp_path):
    time = tones.sim_time(3e-6)
    path = tones.write_wrdata(tmp_path / "out.txt", tones.differential(time, tones.stepped_tone(time, [0.36])))
    wave = load(path)
    vpp = mean_vpp(wave.time, wave.signal("v(outp)", "v(outn)"), 1e-6)
    assert vpp == pytest.approx(0.36, abs=1e-4)
    assert mean_vpp(wave.time, wave.signal("v(outp)"), 1e-6) == pytest.approx(0.18, abs=1e-4)
