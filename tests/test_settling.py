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


# Crest-by-crest settling: crests at 125, 375, 625, 875 ns ... after a step at 1 us

from harlev import crest_envelope, crest_settling_time  # noqa: E402


def crest_case(crests, offset=0.0, stop=3 * US):
    time = tones.sim_time(stop)
    return time, offset + tones.stepped_tone(time, [0.4] * 2 + list(crests), start=0.5 * US, changes=2)


def test_crest_envelope_reads_each_crest_peak_to_peak():
    time, signal = crest_case([1.2, 0.6, 0.46, 0.43])
    times, values = crest_envelope(time, signal, 1 * US)
    assert times[:4] == pytest.approx([1.125 * US, 1.375 * US, 1.625 * US, 1.875 * US], abs=2e-9)
    assert values[:5] == pytest.approx([1.2, 0.6, 0.46, 0.43, 0.43], rel=1e-4)


@pytest.mark.parametrize("crests, expected_ns", [
    # high: leaves 0.4488 between 0.46 at 625 ns and 0.43 at 875 ns
    ([1.2, 0.6, 0.46, 0.43], 625 + 250 * (0.46 - 0.4488) / (0.46 - 0.43)),
    # low: reaches 0.3565 between 0.34 at 625 ns and 0.38 at 875 ns
    ([0.04, 0.2, 0.34, 0.38], 625 + 250 * (0.34 - 0.3565) / (0.34 - 0.38)),
    # one crest out: entry between 125 and 375 ns
    ([0.5, 0.4], 125 + 250 * (0.5 - 0.4488) / (0.5 - 0.4)),
])
def test_crest_settling_interpolates_the_entry(crests, expected_ns):
    time, signal = crest_case(crests)
    assert crest_settling_time(time, signal, 1 * US) == pytest.approx(expected_ns * 1e-9, abs=2e-9)


def test_crest_settling_takes_out_the_offset():
    crests = [1.2, 0.6, 0.46, 0.43]
    time, signal = crest_case(crests, offset=0.03)
    expected = (625 + 250 * (0.46 - 0.4488) / (0.46 - 0.43)) * 1e-9
    assert crest_settling_time(time, signal, 1 * US) == pytest.approx(expected, abs=2e-9)


def test_crest_settling_counts_the_last_crest_out():
    # out at 125 ns, in at 375 ns, out again at 625 ns
    time, signal = crest_case([0.5, 0.4, 0.46, 0.42])
    expected = (625 + 250 * (0.46 - 0.4488) / (0.46 - 0.42)) * 1e-9
    assert crest_settling_time(time, signal, 1 * US) == pytest.approx(expected, abs=2e-9)


def test_crest_settling_in_band_is_zero():
    time, signal = crest_case([0.44, 0.36, 0.4])
    assert crest_settling_time(time, signal, 1 * US) == 0.0


def test_crest_settling_that_never_settles_fails():
    time, signal = crest_case([1.2] * 8)
    with pytest.raises(SettlingError, match="still outside"):
        crest_settling_time(time, signal, 1 * US, stop=2.5 * US)


def test_crest_settling_refuses_a_step_off_a_zero_crossing():
    time, signal = crest_case([1.2, 0.6, 0.46, 0.43])
    with pytest.raises(MeasurementError, match="not at a zero crossing"):
        crest_settling_time(time, signal, 1.125 * US)


def test_crest_settling_refuses_a_garbled_waveform():
    time, signal = crest_case([1.2, 0.6, 0.46, 0.43])
    with pytest.raises(WindowError, match="before the window end"):
        crest_settling_time(time, signal, 1 * US, stop=4 * US)
    with pytest.raises(MeasurementError):
        crest_settling_time(time[:1], signal[:1], 1 * US)
    signal[len(signal) // 2] = float("nan")
    with pytest.raises(MeasurementError, match="NaN"):
        crest_settling_time(time, signal, 1 * US)
