"""Waveform files written by ngspice wrdata.

A bench writes its waveforms with ``set wr_singlescale`` and
``set wr_vecnames`` before ``wrdata``, so a file holds one header line of
vector names (``time v(outp) v(outn)``) and then rows of numbers separated
by white space, with time in the first column.
"""

from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    """A waveform or window from which no figure can be trusted."""


class WaveformError(MeasurementError):
    """A waveform file that is missing, malformed or out of order."""


class Waveform:
    """Named columns of one wrdata file; ``time`` is strictly increasing."""

    def __init__(self, names, data, source="waveform"):
        self.names = tuple(names)
        self.source = str(source)
        self.columns = {name: data[:, index] for index, name in enumerate(self.names)}

    def __getitem__(self, name):
        try:
            return self.columns[name]
        except KeyError:
            raise WaveformError(
                f"{self.source}: no column '{name}' (has {', '.join(self.names)})"
            ) from None

    def __len__(self):
        return len(self.time)

    @property
    def time(self):
        return self.columns[self.names[0]]

    def signal(self, plus, minus=None):
        """Return column ``plus``, or ``plus - minus`` for a differential signal."""
        if minus is None:
            return self[plus].copy()
        return self[plus] - self[minus]


def _fail(source, message):
    raise WaveformError(f"{source}: {message}")


def load(path):
    """Read a wrdata file into a :class:`Waveform`, checking it strictly.

    Raises :class:`WaveformError` for a missing or unreadable file, a missing
    header, a first column not named ``time``, repeated names, a field that is
    not a number, rows of unequal length, fewer than two rows, NaN or infinite
    values, and time that does not strictly increase.
    """
    source = str(path)
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        _fail(source, "no such file")
    except (OSError, UnicodeDecodeError) as error:
        _fail(source, f"cannot read ({error})")

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        _fail(source, "empty file")

    # header
    header_line, names = lines[0]
    if _is_number(names[0]):
        _fail(source, "no header line of vector names (set wr_vecnames before wrdata)")
    if names[0].lower() != "time":
        _fail(source, f"first column is '{names[0]}', expected 'time'")
    if len(names) < 2:
        _fail(source, "no signal column after time")
    if len(set(names)) != len(names):
        _fail(source, f"repeated column names in the header on line {header_line}")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            _fail(source, f"line {number} has {len(fields)} fields, the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            _fail(source, f"line {number}: '{bad}' is not a number")
    if len(rows) < 2:
        _fail(source, f"{len(rows)} data rows, at least 2 are needed")

    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0])
        _fail(source, f"NaN or infinite value in data row {row + 1}")
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0))
        _fail(source, f"time does not increase at data row {row + 2} ({data[row + 1, 0]:.6g} s)")

    return Waveform(names, data, source)


def check_signal(time, signal):
    """Return ``time`` and ``signal`` as float arrays, checked for use.

    Raises :class:`WaveformError` unless both are one-dimensional, of equal
    length (at least 2), finite, and time strictly increases.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or signal.ndim != 1 or len(time) != len(signal):
        raise WaveformError("time and signal must be 1-D arrays of equal length")
    if len(time) < 2:
        raise WaveformError("at least 2 samples are needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise WaveformError("NaN or infinite sample")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time does not strictly increase")
    return time, signal


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True
