"""Figures of the HARLEV benches from their waveform files.

signoff runs ``python3 -m harlev.post BENCH`` after each run of a bench, from the
project's root, with the run folder in ``SIGNOFF_DIR``. Each function reads the
files that its deck wrote and prints ``name = number`` lines. The stimulus times
below are the decks' own; a deck that moves them must move them here too.
"""

import os
import sys
from pathlib import Path

import numpy as np

from .envelope import envelope, error_db, last_vpp
from .settling import SettlingError, crest_settling_time, settling_time
from .thd import thd_dbc
from .waveform import MeasurementError, load

US = 1e-6


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    text = os.environ.get("SIGNOFF_VDDD") or os.environ.get("SIGNOFF_VDD")
    if not text:
        raise MeasurementError("neither SIGNOFF_VDDD nor SIGNOFF_VDD is set")
    return float(text)


def rising_edges(time, signal, level):
    """Times at which the signal crosses level upwards, interpolated."""
    above = signal > level
    index = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, signal, level):
    return rising_edges(time, -signal, -level)


def level_errors(wave, end):
    """Print the envelope error of each period in the last 1 us before ``end`` (s).

    That 1 us holds one period after each capacitor's refresh. Returns the
    worst period's peak-to-peak value and error, the error farthest from
    0 dB on either side.
    """
    _, values = envelope(wave.time, wave["vd"], end - 1.0 * US, end)
    errors = [error_db(vpp) for vpp in values]
    for error in errors:
        emit("err_db", error)
    worst = max(range(len(errors)), key=lambda index: abs(errors[index]))
    return values[worst], errors[worst]


def check_cosim(folder):
    """Refuse a run whose co-simulated sequencer did not connect.

    Without ivlng.vpi in the run folder ngspice only warns of mismatched
    input counts, and the sequencer's outputs stay at 0.
    """
    log = folder / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"{log}: cannot read the simulator's log ({error})") from None
    for line in text.splitlines():
        if "co-simulator" in line and "mismatch" in line:
            raise MeasurementError(f"{log}: the sequencer's co-simulation did not connect: {line.strip()}")


def agc(folder):
    # release 0.56 us; the last period before 4.5 us
    wave = load(folder / "agc.txt")
    emit("out_mvpp", 1e3 * last_vpp(wave.time, wave["vd"], 4.0 * US, 4.5 * US))


def agc_rtl(folder):
    check_cosim(folder)
    agc(folder)


def envelope_levels(folder):
    # 40 mVpp until 4.5 us, then a level every 2 us up to 630 mVpp, ending at 16.5 us
    check_cosim(folder)
    wave = load(folder / "envelope.txt")
    levels = (40, 63, 100, 160, 250, 400, 630)
    ends = (4.5, 6.5, 8.5, 10.5, 12.5, 14.5, 16.5)
    for level, end in zip(levels, ends):
        vpp, error = level_errors(wave, end * US)
        emit(f"out_{level}mvpp_mvpp", 1e3 * vpp)
        emit(f"err_{level}mvpp_db", error)
        if level in (40, 630):
            emit(f"thd_{level}mvpp_dbc", thd_dbc(wave.time, wave["vd"], (end - 1.0) * US, end * US))


def hold40(folder):
    # 40 mVpp from release at 0.5 us to 4.5 us
    check_cosim(folder)
    wave = load(folder / "hold40.txt")
    level_errors(wave, 4.5 * US)


def thd630(folder):
    # 630 mVpp from release at 0.5 us to 4.5 us
    check_cosim(folder)
    wave = load(folder / "thd630.txt")
    level_errors(wave, 4.5 * US)
    emit("thd_dbc", thd_dbc(wave.time, wave["vd"], 3.5 * US, 4.5 * US))


def mismatch(folder):
    # 40 mVpp until 4.0 us, then 630 mVpp until 5.5 us
    check_cosim(folder)
    wave = load(folder / "mismatch.txt")
    for level, end in ((40, 4.0), (630, 5.5)):
        emit(f"err_{level}mvpp_db", level_errors(wave, end * US)[1])


def step_settling(time, vd, step, stop, name, scale, timer=settling_time):
    """Print one step's settling time; an unsettled step prints its window as a lower bound."""
    try:
        emit(name, timer(time, vd, step * US, stop * US) / scale)
    except SettlingError as error:
        print(f"harlev.post steps: {error}; {name} printed as the whole window, a lower bound",
              file=sys.stderr, flush=True)
        emit(name, (stop - step) * US / scale)


def steps(folder):
    # down at 5.4 and 11.4 us, up at 8.5 and 14.5 us, end at 16.0 us
    check_cosim(folder)
    wave = load(folder / "steps.txt")
    time, vd = wave.time, wave["vd"]

    # check that each step down follows a detector-0 reset by 200 to 350 ns
    resets = falling_edges(time, wave["v(rst0)"], supply() / 2)
    for step in (5.4 * US, 11.4 * US):
        before = step - resets
        if not np.any((before >= 0.2 * US) & (before <= 0.35 * US)):
            raise MeasurementError(
                f"no detector-0 reset ended 200 to 350 ns before the step at {step / US:.3g} us "
                f"(reset ends: {', '.join(f'{t / US:.3f}' for t in resets)} us)")

    # check that each step up comes within 5 ns of a detector-1 reset's start
    starts = rising_edges(time, wave["v(rst1)"], supply() / 2)
    for step in (8.5 * US, 14.5 * US):
        if not np.any(np.abs(starts - step) <= 5e-9):
            raise MeasurementError(
                f"no detector-1 reset started within 5 ns of the step at {step / US:.3g} us "
                f"(reset starts: {', '.join(f'{t / US:.3f}' for t in starts)} us)")

    # time each step on its own, so that one unsettled step hides no other
    for step, stop in ((5.4, 8.5), (11.4, 14.5)):
        step_settling(time, vd, step, stop, "down_settle_us", US)
    for step, stop in ((8.5, 9.5), (14.5, 16.0)):
        step_settling(time, vd, step, stop, "up_settle_ns", 1e-9)
        step_settling(time, vd, step, stop, "up_crest_settle_ns", 1e-9, crest_settling_time)


def wake_file(folder, amplitude, release):
    """Print READY's delay after the release and the envelope errors from READY on."""
    wave = load(folder / f"wake_{amplitude}_{release}.txt")
    time, vd = wave.time, wave["vd"]
    edges = rising_edges(time, wave["ready"], supply() / 2)
    if len(edges) != 1:
        raise MeasurementError(
            f"READY rose {len(edges)} times after the release at {release} s, not once")
    ready = edges[0]
    tag = f"{amplitude}mvpp_{'edge' if release == '0.5e-6' else 'mid'}"
    emit(f"ready_{tag}_us", (ready - float(release)) / US)
    emit("ready_us", (ready - float(release)) / US)
    _, values = envelope(time, vd, ready)
    errors = [error_db(vpp) for vpp in values]
    emit(f"err_{tag}_min_db", min(errors))
    emit(f"err_{tag}_max_db", max(errors))
    emit("err_db", min(errors))
    emit("err_db", max(errors))


def wake(folder):
    # release at 0.5 us (on a rising clock edge) and 0.6 us (between edges); runs end at 4.2 us
    check_cosim(folder)
    for amplitude in (40, 630):
        for release in ("0.5e-6", "0.6e-6"):
            wake_file(folder, amplitude, release)


def wake63(folder):
    # the same releases at 63 mVpp
    check_cosim(folder)
    for release in ("0.5e-6", "0.6e-6"):
        wake_file(folder, 63, release)


def thd(folder):
    # each file holds 2 to 6 us of the main VGA's output, 8 whole periods
    for level in (40, 250, 400, 630):
        wave = load(folder / f"thd_{level:03d}.txt")
        emit(f"hd_{level}mvpp_dbc", thd_dbc(wave.time, wave["vd"], 2.0 * US, 6.0 * US))


BENCHES = {
    "agc": agc,
    "agc_rtl": agc_rtl,
    "envelope": envelope_levels,
    "hold40": hold40,
    "mismatch": mismatch,
    "thd630": thd630,
    "steps": steps,
    "wake": wake,
    "wake63": wake63,
    "thd": thd,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m harlev.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]](run_dir())
    except (MeasurementError, OSError, ValueError) as error:
        print(f"harlev.post {argv[0]}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
