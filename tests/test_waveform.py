# Waveform file checks

import numpy as np
import pytest

import tones
from harlev import Waveform, WaveformError, load

GOOD = " time            v(outp)         v(outn)\n 0.0 0.9 0.7\n 1e-9 0.95 0.65\n 2e-9 1.0 0.6\n"


def write(tmp_path, text, name="wave.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_reads_named_columns(tmp_path):
    wave = load(write(tmp_path, GOOD))
    assert wave.names == ("time", "v(outp)", "v(outn)")
    assert len(wave) == 3
    np.testing.assert_allclose(wave.time, [0.0, 1e-9, 2e-9])
    np.testing.assert_allclose(wave["v(outn)"], [0.7, 0.65, 0.6])


def test_difference_is_plus_minus_minus(tmp_path):
    wave = load(write(tmp_path, GOOD))
    np.testing.assert_allclose(wave.signal("v(outp)", "v(outn)"), [0.2, 0.3, 0.4])
    np.testing.assert_allclose(wave.signal("v(outn)", "v(outp)"), [-0.2, -0.3, -0.4])
    np.testing.assert_allclose(wave.signal("v(outp)"), [0.9, 0.95, 1.0])


def test_reads_generator_output(tmp_path):
    time = tones.sim_time(1e-6)
    path = tones.write_wrdata(tmp_path / "tone.txt", tones.differential(time, tones.stepped_tone(time, [0.4])))
    wave = load(path)
    assert len(wave) == len(time)
    np.testing.assert_allclose(wave.time, time, rtol=1e-8)


def test_unknown_column_names_the_columns(tmp_path):
    wave = load(write(tmp_path, GOOD))
    with pytest.raises(WaveformError, match="no column 'v\\(out\\)'.*v\\(outp\\)"):
        wave["v(out)"]


BAD_FILES = {
    "empty": ("", "empty file"),
    "blank": ("\n  \n", "empty file"),
    "no header": (" 0.0 0.9\n 1e-9 0.8\n", "no header"),
    "first column not time": (" v(a) time\n 0 0\n 1 1\n", "expected 'time'"),
    "no signal column": (" time\n 0\n 1e-9\n", "no signal column"),
    "repeated name": (" time vd vd\n 0 1 1\n 1e-9 1 1\n", "repeated"),
    "text field": (" time vd\n 0 0.1\n 1e-9 abc\n", "'abc' is not a number"),
    "ragged row": (" time vd\n 0 0.1\n 1e-9 0.2 0.3\n", "line 3 has 3 fields"),
    "truncated row": (" time vd\n 0 0.1\n 1e-9 0.2\n 2e-9\n", "line 4 has 1 fields"),
    "one row": (" time vd\n 0 0.1\n", "1 data rows"),
    "header only": (" time vd\n", "0 data rows"),
    "time backwards": (" time vd\n 0 0.1\n 2e-9 0.2\n 1e-9 0.3\n", "does not increase at data row 3"),
    "time repeated": (" time vd\n 0 0.1\n 1e-9 0.2\n 1e-9 0.3\n", "does not increase"),
    "nan": (" time vd\n 0 0.1\n 1e-9 nan\n 2e-9 0.3\n", "NaN"),
    "infinite": (" time vd\n 0 0.1\n 1e-9 inf\n", "NaN or infinite"),
}


@pytest.mark.parametrize("case", list(BAD_FILES))
def test_bad_file_fails_clearly(tmp_path, case):
    text, message = BAD_FILES[case]
    path = write(tmp_path, text)
    with pytest.raises(WaveformError, match=message) as caught:
        load(path)
    assert str(path) in str(caught.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        load(tmp_path / "absent.txt")


def test_binary_file_fails(tmp_path):
    path = tmp_path / "wave.raw"
    path.write_bytes(b"\xff\xfe\x00binary")
    with pytest.raises(WaveformError):
        load(path)


def test_error_class_is_a_value_error():
    assert issubclass(WaveformError, ValueError)
    with pytest.raises(ValueError):
        Waveform(["time", "vd"], np.zeros((2, 2)))["vx"]
