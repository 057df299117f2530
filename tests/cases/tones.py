#!/usr/bin/env python3
"""Synthetic tones for the measurement tests.

The tests call these functions to write their own waveform files. Run the
script to write the same set of files into a folder for a look:

    python3 tests/cases/tones.py build/tones
"""

import sys
from pathlib import Path

import numpy as np

F0 = 2e6
PERIOD = 1 / F0
STEP = 1e-9


def sim_time(stop, step=STEP, seed=1):
    """Uneven timesteps around ``step`` from 0 to ``stop``, as ngspice takes them."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(2 * stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def stepped_tone(time, amplitudes_vpp, start=0.0, period=PERIOD, changes=1):
    """Sine whose peak-to-peak value is ``amplitudes_vpp[k]`` in step k after ``start``.

    The amplitude changes at zero crossings, ``changes`` times a period (1: each
    period, 2: each half period, so that each value is one crest), and holds
    its last value to the end; before ``start`` it holds the first value.
    """
    index = np.floor(changes * (time - start) / period).astype(int)
    index = np.clip(index, 0, len(amplitudes_vpp) - 1)
    amplitude = 0.5 * np.asarray(amplitudes_vpp, dtype=float)[index]
    return amplitude * np.sin(2 * np.pi * (time - start) / period)


def distorted_tone(time, amplitude, harmonics_dbc, f0=F0):
    """Sine of peak ``amplitude`` with harmonics given as ``{order: dBc}``, each at its own phase."""
    signal = amplitude * np.sin(2 * np.pi * f0 * time)
    for order, level in harmonics_dbc.items():
        phase = 0.3 * order
        signal += amplitude * 10 ** (level / 20) * np.sin(2 * np.pi * order * f0 * time + phase)
    return signal


def settle_case(settle_periods, step, stop, low=0.04, final=0.4, seed=1):
    """Envelope of ``final`` Vpp that drops to ``low`` Vpp at ``step`` for ``settle_periods`` periods."""
    time = sim_time(stop, seed=seed)
    before = int(round(step / PERIOD))
    count = int(round(stop / PERIOD)) + 1
    levels = [final] * before + [low] * settle_periods
    levels += [final] * (count - len(levels))
    return time, stepped_tone(time, levels)


def write_wrdata(path, columns):
    """Write columns ``{name: array}`` as ngspice wrdata does with wr_vecnames."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in data]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def differential(time, signal, common=0.85):
    """Columns of a differential output pair about ``common``."""
    return {"time": time, "v(outp)": common + 0.5 * signal, "v(outn)": common - 0.5 * signal}


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    time = sim_time(4e-6)
    written = [
        write_wrdata(folder / "tone_400mvpp.txt", differential(time, stepped_tone(time, [0.4]))),
        write_wrdata(
            folder / "thd_38p8.txt",
            {"time": time, "vd": distorted_tone(time, 0.2, {2: -40, 3: -45})},
        ),
    ]
    time, signal = settle_case(3, 2e-6, 6e-6)
    written.append(write_wrdata(folder / "settle_1p5us.txt", {"time": time, "vd": signal}))
    for path in written:
        print(f"tones: wrote {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: tones.py FOLDER")
    main(sys.argv[1])
