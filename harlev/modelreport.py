"""HARLEV model tables and plots."""

import argparse
import json
import sys
import time as clock
from pathlib import Path

import numpy as np

from .envelope import envelope
from .model import Model, ParameterError, level_run, load_params, worst_period
from .settling import SettlingError, settling_time
from .thd import harmonics_dbc, thd_dbc
from .waveform import MeasurementError

US = 1e-6
LEVELS = 25
LOW_MVPP, HIGH_MVPP = 40.0, 630.0

# The steps bench's schedule in model time (S = 0): each step down 275 ns after
# detector 0's reset ends, so that the stale capacitor holds for longest.
STEPS = (
    # (time, Vpp after it, kind, end of its window)
    (4.4e-6, 0.040, "down", 7.4e-6),
    (7.4e-6, 0.400, "up", 8.4e-6),
    (10.4e-6, 0.063, "down", 13.4e-6),
    (13.4e-6, 0.630, "up", 14.4e-6),
)
STEPS_START_VPP = 0.400
STEPS_END = 14.5e-6


def levels():
    return LOW_MVPP * (HIGH_MVPP / LOW_MVPP) ** (np.arange(LEVELS) / (LEVELS - 1))


def step_input(t):
    """Input in Vpp, each step a 1 ns ramp as in the steps bench's PWL source."""
    times, values = [0.0], [STEPS_START_VPP]
    for at, after, _, _ in STEPS:
        times += [at, at + 1e-9]
        values += [values[-1], after]
    return float(np.interp(t, times, values))


def write_table(path, header, rows, stamp):
    lines = [f"# {stamp}", ",".join(header)]
    lines += [",".join(f"{value:.6g}" if isinstance(value, float) else str(value) for value in row)
              for row in rows]
    path.write_text("\n".join(lines) + "\n")


def report(params_path, out, plots):
    params = load_params(params_path)
    if params["corner"] != "typ":
        raise ParameterError(f"{params_path}: parameters of corner {params['corner']}, "
                             "and make model runs at typ")
    model = Model(params)
    run = f"{params.get('run', 'an unnamed run')}, commit {params.get('commit', 'unknown')}"
    stamp = (f"model figures at typ, parameters {params_path} from run {run}; "
             "written by make model (harlev/modelreport.py)")
    tag = f"model (typ, parameters of run {run})"
    out.mkdir(parents=True, exist_ok=True)
    started = clock.monotonic()

    # gain law
    rows = []
    for vctrl in model.vctrl:
        gains = {name: float(model.gain_db(name, vctrl)) for name in ("stage1", "main", "aux_stage1", "aux")}
        rows.append([float(vctrl), gains["stage1"], gains["main"] - gains["stage1"],
                     gains["aux_stage1"], gains["aux"] - gains["aux_stage1"]])
    write_table(out / "gain_law.csv", ["vctrl_v", "main_stage1_db", "main_stage2_db",
                                       "aux_stage1_db", "aux_stage2_db"], rows, stamp)
    print(f"{tag}: gain law written, {len(rows)} VCTRL points", flush=True)

    # amplitude sweep: worst period over the last 1 us, as the envelope bench
    sweep = []
    for vpp_mv in levels():
        result = level_run(model, vpp_mv * 1e-3)
        vout, error = worst_period(result, result["time"][-1])
        sweep.append({"vin_mvpp": float(vpp_mv), "vout_mvpp": 1e3 * vout, "error_db": error})
        print(f"{tag}: {vpp_mv:6.1f} mVpp in, {1e3 * vout:6.1f} mVpp out, {error:+.3f} dB", flush=True)
    write_table(out / "sweep.csv", ["vin_mvpp", "vout_mvpp", "error_db"],
                [[row["vin_mvpp"], row["vout_mvpp"], row["error_db"]] for row in sweep], stamp)

    # spectra of the main VGA at the 40 and 630 mVpp gains
    thd, spectra, vctrls = {}, {}, {}
    for vpp_mv in (40, 630):
        time, output, vctrl = model.tone_output(vpp_mv * 1e-3)
        spectra[vpp_mv] = harmonics_dbc(time, output, 0.0)
        thd[str(vpp_mv)] = thd_dbc(time, output, 0.0)
        vctrls[vpp_mv] = vctrl
        print(f"{tag}: THD {thd[str(vpp_mv)]:.1f} dBc at the {vpp_mv} mVpp gain "
              f"(VCTRL {vctrl:.3f} V)", flush=True)
    write_table(out / "spectra.csv", ["harmonic", "dbc_at_40mvpp_gain", "dbc_at_630mvpp_gain"],
                [[order, spectra[40][order], spectra[630][order]] for order in spectra[40]], stamp)

    # steps of -20 and +20 dB
    result = model.simulate(step_input, STEPS_END)
    settle = {"down": [], "up": []}
    for at, _, kind, end in STEPS:
        try:
            seconds = settling_time(result["time"], result["output"], at, end)
        except SettlingError as error:
            raise MeasurementError(f"model step at {at / US:g} us: {error}") from None
        settle[kind].append(seconds)
        print(f"{tag}: step {kind} at {at / US:g} us settles in {seconds / US:.2f} us", flush=True)
    ends, values = envelope(result["time"], result["output"], 0.0, STEPS_END)
    write_table(out / "steps.csv", ["period_end_us", "vout_mvpp"],
                [[float(end / US), float(1e3 * value)] for end, value in zip(ends, values)], stamp)
    steps = {"down_settle_us": max(settle["down"]) / US, "up_settle_ns": max(settle["up"]) / 1e-9}

    # noise at the 40 mVpp gain
    budget = model.noise_budget(vctrls[40])
    write_table(out / "noise.csv", ["stage", "nv_rthz"], [[name, value] for name, value in budget.items()], stamp)
    print(f"{tag}: input-referred noise at the 40 mVpp gain "
          + ", ".join(f"{name} {value:.1f}" for name, value in budget.items()) + " nV/rtHz", flush=True)

    summary = {
        "source": "model",
        "corner": "typ",
        "params": str(params_path),
        "sweep": sweep,
        "thd_dbc": thd,
        "noise_nv_rthz": budget,
        "steps": steps,
    }
    (out / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(f"{tag}: tables and summary.json in {out} ({clock.monotonic() - started:.0f} s)", flush=True)

    if plots:
        draw(plots, sweep, result, budget, tag)


def draw(folder, sweep, steps, budget, tag):
    try:
        import matplotlib
    except ImportError:
        raise OSError("the plots need matplotlib: pip install -e \".[plot]\"") from None

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder.mkdir(parents=True, exist_ok=True)
    note = f"{tag}; make model"

    # envelope error against input
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=90)
    axes.semilogx([row["vin_mvpp"] for row in sweep], [row["error_db"] for row in sweep], "o-", ms=3)
    ticks = [40, 63, 100, 160, 250, 400, 630]
    axes.set_xticks(ticks, [str(tick) for tick in ticks])
    axes.minorticks_off()
    axes.axhspan(-1, 1, color="0.9")
    axes.set_xlabel("input, mVpp")
    axes.set_ylabel("envelope error, dB")
    axes.set_title("Output envelope against 400 mVpp, worst period of the last 1 us", fontsize=9)
    figure.text(0.01, 0.01, note, fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(folder / "model_sweep.png")
    plt.close(figure)

    # step responses
    ends, values = envelope(steps["time"], steps["output"], 0.0, STEPS_END)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=90)
    axes.step(ends / US, 1e3 * values, where="pre")
    axes.axhspan(356.5, 448.8, color="0.9")
    for at, _, kind, _ in STEPS:
        axes.axvline(at / US, color="0.6", lw=0.8)
    axes.set_xlabel("time from the sequencer's start, us")
    axes.set_ylabel("envelope, mVpp")
    axes.set_title("Steps 400 > 40 > 400 and 630 > 63 > 630 mVpp", fontsize=9)
    figure.text(0.01, 0.01, note, fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(folder / "model_steps.png")
    plt.close(figure)

    # noise budget
    names = list(budget)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=90)
    axes.bar(names, [budget[name] for name in names], color=["0.6"] * (len(names) - 1) + ["0.3"])
    axes.set_ylabel("input-referred, nV/rtHz")
    axes.set_title("Noise at 2 MHz by stage, at the 40 mVpp gain (.noise estimate)", fontsize=9)
    figure.text(0.01, 0.01, note, fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(folder / "model_noise.png")
    plt.close(figure)
    print(f"{tag}: plots model_sweep.png, model_steps.png and model_noise.png in {folder}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m harlev.model report",
                                     description="HARLEV model tables at typ from a parameter file")
    parser.add_argument("--params", required=True, type=Path, help="model_params.json of a model bench run")
    parser.add_argument("--out", required=True, type=Path, help="folder for the tables and summary.json")
    parser.add_argument("--plots", type=Path, help="folder for the PNG plots")
    args = parser.parse_args(argv)
    try:
        report(args.params, args.out, args.plots)
    except (ParameterError, MeasurementError, ValueError, OSError) as error:
        print(f"harlev.model report: error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0
