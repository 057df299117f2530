"""HARLEV measurements from the command line.

    python3 -m harlev envelope FILE --signal 'v(outp)' --minus 'v(outn)' --start 3u
    python3 -m harlev settling FILE --signal vd --step 2u --name down_settle_us
    python3 -m harlev thd FILE --signal vd --start 4u --stop 8u --name hd_40mvpp_dbc

Each prints ``name = number`` lines. Bad input exits with status 1 and a
one-line error on stderr.
"""

import argparse
import math
import re
import sys

from .envelope import envelope as period_envelope
from .envelope import PERIOD, TARGET_VPP, error_db, last_vpp, mean_vpp
from .settling import BAND, worst_settling
from .thd import F0, thd_dbc
from .waveform import MeasurementError, load

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
VOLT_UNITS = {"V": 1.0, "mV": 1e3}
TIME_UNITS = {"s": 1.0, "ms": 1e3, "us": 1e6, "ns": 1e9}


def number(text):
    """Read a number with an optional SPICE suffix (500n, 2.5u, 2meg)."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(meg|[fpnumkg])?\s*", text, re.I)
    if not match:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    value = float(match.group(1)) * scale
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"'{text}' is not finite")
    return value


class Parser(argparse.ArgumentParser):
    """Argument parser that reports a usage error on one line."""

    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message}\n")


def signal_of(wave, args):
    return wave.time, wave.signal(args.signal, args.minus)


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def run_envelope(args):
    wave = load(args.file)
    time, signal = signal_of(wave, args)
    pick = last_vpp if args.stat == "last" else mean_vpp
    vpp = pick(time, signal, args.start, args.stop, args.period)
    emit(args.name, vpp * VOLT_UNITS[args.unit])
    if args.error_name:
        emit(args.error_name, error_db(vpp, args.target))
    if args.each:
        ends, values = period_envelope(time, signal, args.start, args.stop, args.period)
        for end, value in zip(ends, values):
            print(f"# period ending {end:.6g} s: {value * VOLT_UNITS[args.unit]:.6g} {args.unit}pp")


def run_settling(args):
    wave = load(args.file)
    time, signal = signal_of(wave, args)
    band = tuple(args.band) if args.band else BAND
    seconds, step = worst_settling(time, signal, args.step, args.stop, band, args.period)
    if seconds == 0.0:
        print(f"# the envelope never left the band after the step at {step:.6g} s", file=sys.stderr)
    emit(args.name, seconds * TIME_UNITS[args.unit])


def run_thd(args):
    wave = load(args.file)
    time, signal = signal_of(wave, args)
    emit(args.name, thd_dbc(time, signal, args.start, args.stop, args.f0))


def parser():
    top = Parser(prog="python3 -m harlev", description="HARLEV waveform measurements")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)

    def common(command, name):
        command.add_argument("file", help="wrdata file with a header of vector names")
        command.add_argument("--signal", required=True, help="column to measure")
        command.add_argument("--minus", help="column subtracted from --signal")
        command.add_argument("--name", default=name, help=f"figure name (default {name})")
        command.add_argument("--stop", type=number, help="end of the window (default: end of file)")

    envelope = commands.add_parser("envelope", help="peak-to-peak per tone period")
    common(envelope, "out_mvpp")
    envelope.add_argument("--start", type=number, required=True, help="window start, s")
    envelope.add_argument("--period", type=number, default=PERIOD, help="tone period, s")
    envelope.add_argument("--stat", choices=("mean", "last"), default="mean", help="mean or last period")
    envelope.add_argument("--unit", choices=tuple(VOLT_UNITS), default="mV")
    envelope.add_argument("--target", type=number, default=TARGET_VPP, help="target, Vpp")
    envelope.add_argument("--error-name", help="also print the error in dB against the target")
    envelope.add_argument("--each", action="store_true", help="list every period as a comment")
    envelope.set_defaults(run=run_envelope)

    settling = commands.add_parser("settling", help="settling time after steps")
    common(settling, "settle_us")
    settling.add_argument("--step", type=number, nargs="+", required=True, help="step times, s; the worst is printed")
    settling.add_argument("--band", type=number, nargs=2, metavar=("LOW", "HIGH"), help="band, Vpp")
    settling.add_argument("--period", type=number, default=PERIOD, help="tone period, s")
    settling.add_argument("--unit", choices=tuple(TIME_UNITS), default="us")
    settling.set_defaults(run=run_settling)

    thd = commands.add_parser("thd", help="THD of harmonics 2 to 9")
    common(thd, "thd_dbc")
    thd.add_argument("--start", type=number, required=True, help="window start, s")
    thd.add_argument("--f0", type=number, default=F0, help="tone frequency, Hz")
    thd.set_defaults(run=run_thd)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except MeasurementError as error:
        print(f"harlev {args.command}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
