# Settling time after envelope steps

import pytest

import tones
from harlev import MeasurementError, SettlingError, WindowError, settling_time, worst_settling

US = 1e-6


@pytest.mark.parametrize("periods, expected", [(3, 1.5 * US), (1, 0.5 * US), (2, 1.0 * US)])
def test_step_down_settles_at_the_end_of_the_last_low_period(periods, expected):
    time, signal = tones.settle_case(periods, 2 * US, 6 * US)
    assert settling_time(time, signal, 2 * US) == pytest.approx(expected, rel=1e-9)


def test_overshoot_counts_as_outside():
    time = tones.sim_time(5 * US)
    signal = tones.stepped_tone(time, [0.4] * 4 + [0.5, 0.46, 0.44] + [0.4] * 3)
    assert settling_time(time, signal, 2 * US) == pytest.approx(1.0 * US, rel=1e-9)


def test_band_edges_are_inside():
    time = tones.sim_time(4 * US)
    signal = tones.stepped_tone(time, [0.4] * 2 + [0.357, 0.448] + [0.4] * 4)
    assert settling_time(time, signal, 1 * US) == 0.0


def test_never_leaving_the_band_is_zero():
    time = tones.sim_time(4 * US)
    assert settling_time(time, tones.stepped_tone(time, [0.4]), 1 * US) == 0.0


def test_never_settling_fails():
    time = tones.sim_time(4 * US)
    signal = tones.stepped_tone(time, [0.4] * 2 + [0.04])
    with pytest.raises(SettlingError, match="still outside"):
        settling_time(time, signal, 1 * US)


def test_truncated_waveform_fails():
    time, signal = tones.settle_case(3, 2 * US, 6 * US)
    keep = time < 3.3 * US
    with pytest.raises(SettlingError):
        settling_time(time[keep], signal[keep], 2 * US)
    with pytest.raises(WindowError, match="before the window end"):
        settling_time(time[keep], signal[keep], 2 * US, stop=6 * US)


def test_band_is_an_argument():
    time, signal = tones.settle_case(3, 2 * US, 6 * US, low=0.3)
    assert settling_time(time, signal, 2 * US) == pytest.approx(1.5 * US, rel=1e-9)
    assert settling_time(time, signal, 2 * US, band=(0.29, 0.45)) == 0.0


def test_empty_band_fails():
    time, signal = tones.settle_case(3, 2 * US, 6 * US)
    with pytest.raises(MeasurementError, match="empty"):
        settling_time(time, signal, 2 * US, band=(0.45, 0.35))


def two_steps(first_periods, second_periods):
    """Steps at 2 and 6 us, settling after the given numbers of periods."""
    time = tones.sim_time(10 * US)
    levels = [0.4] * 4 + [0.04] * first_periods
    levels += [0.4] * (12 - len(levels)) + [0.04] * second_periods + [0.4]
    return time, tones.stepped_tone(time, levels)


@pytest.mark.parametrize("first, second, worst, at", [(3, 1, 1.5, 2), (1, 3, 1.5, 6), (2, 2, 1.0, 2)])
def test_worst_of_two_steps_in_either_order(first, second, worst, at):
    time, signal = two_steps(first, second)
    seconds, step = worst_settling(time, signal, [2 * US, 6 * US])
    assert seconds == pytest.approx(worst * US, rel=1e-9)
    assert step == pytest.approx(at * US)

    # steps given in reverse
    assert worst_settling(time, signal, [6 * US, 2 * US]) == (seconds, step)


def test_each_step_window_ends_at_the_next_step():
    time, signal = two_steps(3, 1)
    assert settling_time(time, signal, 2 * US, 6 * US) == pytest.approx(1.5 * US, rel=1e-9)
    assert settling_time(time, signal, 6 * US) == pytest.approx(0.5 * US, rel=1e-9)


def test_a_step_that_never_settles_fails_the_worst():
    time, signal = two_steps(8, 1)
    with pytest.raises(SettlingError):
        worst_settling(time, signal, [2 * US, 6 * US])


def test_no_steps_fails():
    time, signal = two_steps(1, 1)
    with pytest.raises(MeasurementError):
        worst_settling(time, signal, [])


def test_periods_follow_the_step_not_the_tone():
    # Low from 2.0 to 3.5 us; the periods ending 3.4 and 3.6 us are the last outside.
    time, signal = tones.settle_case(3, 2 * US, 6 * US)
    assert settling_time(time, signal, 1.9 * US) == pytest.approx(1.5 * US, rel=1e-9)
    assert settling_time(time, signal, 2.1 * US) == pytest.approx(1.5 * US, rel=1e-9)
    assert settling_time(time, signal, 1.4 * US) == pytest.approx(2.0 * US, rel=1e-9)
