"""HARLEV model bench."""

import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .envelope import envelope
from .model import Model, ParameterError, level_run, mean_envelope, worst_period
from .waveform import MeasurementError, load

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"

# two ngspice runs at a time, each lane in order
LANES = (("macro", "peakdet"), ("vga", "erramp"))
DECK_MINUTES = 20

# macro: release at 0.56 us, S at 1.0 us, run to 5.5 us
MACRO_START = 1.0e-6
MACRO_END = 5.5e-6

FIGURES = {
    "vga": ("vctrl_40", "vn_total_nv", "noise_gain", "noise_gain1", "noise_gain_total"),
    "peakdet": tuple(f"det_{kind}_{vpp}_mv" for vpp in (40, 160, 630)
                     for kind in ("a_pin", "cap_err", "growth")) + ("comp_hyst_mv",),
    "erramp": ("ea_offset_mv", "ea_vctrl_v", "ea_gain_db", "ea_pole1_hz", "ea_unity_hz", "ea_pole2_hz"),
    "macro": (),
}

# simulator messages that void a run
FAILURES = re.compile(r"\bError\b|failed!|Simulation interrupted|[Tt]imestep too small|"
                      r"co-simulator.*mismatch|mismatch.*co-simulator")


class BenchError(RuntimeError):
    """A simulation that failed or a figure that could not be read."""


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def progress(text):
    print(f"model: {text}", flush=True)


# ---- decks

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
             "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def inline(path):
    """Deck lines with relative includes expanded and $ROOT set."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?\s*$", line, re.I)
        if match and not Path(match.group(1)).is_absolute():
            lines.append(f"* {match.group(1)}")
            lines.extend(inline(Path(path).parent / match.group(1)))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def write_deck(name, folder, env):
    lines = inline(DECKS / f"{name}.sp")
    deck = [lines[0], f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    (folder / f"{name}.sp").write_text("\n".join(deck + lines[1:]) + "\n")


def run_deck(name, folder):
    """Run one deck in the run folder; returns its log's figures."""
    started = time.monotonic()
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        try:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=60 * DECK_MINUTES)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice ran past {DECK_MINUTES} minutes") from None
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with status {result.returncode} (see {log})")
    figures = read_figures(name, log)
    progress(f"{name} done in {time.monotonic() - started:.0f} s")
    return figures


def read_figures(name, log):
    """Figures that a deck echoed; any failure message in its log voids the run."""
    text = Path(log).read_text(errors="replace")
    for line in text.splitlines():
        if FAILURES.search(line):
            raise BenchError(f"{name}: {line.strip()} (see {log})")
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (.*)", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{name}: '{line.strip()}' holds no number (see {log})") from None
    missing = [figure for figure in FIGURES[name] if figure not in figures]
    if missing:
        raise BenchError(f"{name}: no {', '.join(missing)} in {log}")
    return figures


def run_lanes(folder):
    def lane(names):
        return {name: run_deck(name, folder) for name in names}

    with ThreadPoolExecutor(max_workers=len(LANES)) as pool:
        results = [pool.submit(lane, names) for names in LANES]
        figures = {}
        for result in results:
            figures.update(result.result())
    return figures


def deck_list(name, variable):
    """Values of a deck's foreach loop over ``variable``."""
    for line in (DECKS / f"{name}.sp").read_text().splitlines():
        fields = line.split()
        if fields[:2] == ["foreach", variable]:
            return fields[2:]
    raise BenchError(f"{name}.sp has no foreach {variable}")


# ---- parameters from the block runs

def read_columns(path, scale):
    """Columns of a wrdata file whose first column is the sweep ``scale``."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"{path}: cannot read ({error})") from None
    if len(lines) < 3 or lines[0][0] != scale:
        raise BenchError(f"{path}: no header starting with '{scale}' and at least two rows")
    names = lines[0]
    try:
        data = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise BenchError(f"{path}: a field is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: rows of unequal length or values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: the sweep does not rise")
    return {name: data[:, index] for index, name in enumerate(names)}

def read_vga(folder):
    """Transfer tables and response of the VGA chains."""
    levels = deck_list("vga", "vdl")
    vin = np.array([float(level) for level in levels]) * 1e-3
    order = np.argsort(vin)
    tables = {name: [] for name in ("stage1", "main", "aux_stage1", "aux")}
    vctrl = None
    for level in np.array(levels)[order]:
        columns = read_columns(folder / f"vga_dc_{level}.txt", "v-sweep")
        if vctrl is None:
            vctrl = columns["v-sweep"]
        elif len(columns["v-sweep"]) != len(vctrl) or np.any(np.abs(columns["v-sweep"] - vctrl) > 1e-9):
            raise BenchError(f"vga_dc_{level}.txt: VCTRL points differ from the other levels")
        for name, column in zip(tables, ("m1", "mo", "a1", "ao")):
            tables[name].append(columns[column].tolist())

    points = deck_list("vga", "vc")
    ratio = []
    for point in points:
        columns = read_columns(folder / f"vga_ac_{point}.txt", "frequency")
        frequency, main = columns["frequency"], columns["hmo"]
        if not frequency[0] < 1e5 < 2e6 < frequency[-1]:
            raise BenchError(f"vga_ac_{point}.txt: the sweep does not span 100 kHz to 2 MHz")
        ratio.append(float(np.interp(np.log(2e6), np.log(frequency), main) / main[0]))
    return {
        "vin_v": vin[order].tolist(),
        "vctrl_v": vctrl.tolist(),
        **tables,
        "response_vctrl_v": [float(point) for point in points],
        "main_tone_ratio": ratio,
    }


def read_raw(path):
    """Names and values of a one-point ASCII raw file."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: cannot read ({error})") from None
    try:
        start = lines.index("Variables:")
        values_at = lines.index("Values:")
        names = [line.split("\t")[2] for line in lines[start + 1 : values_at]]
        values = [float(line.split()[-1]) for line in lines[values_at + 1 :] if line.strip()]
    except (ValueError, IndexError):
        raise BenchError(f"{path}: not an ASCII raw file of one point") from None
    if len(values) != len(names):
        raise BenchError(f"{path}: {len(names)} names but {len(values)} values")
    return dict(zip(names, values)), names


def noise_group(name):
    path = name[len("onoise_"):]
    if path in ("rsp", "rsn"):
        return "source"
    if "xvga.x1." in path:
        return "stage1"
    if "xvga.x2." in path:
        return "stage2"
    return "bias"


def read_noise(folder, figures):
    """Each group's output noise at 2 MHz, referred to the input, nV/rtHz."""
    values, names = read_raw(folder / "vga_noise.raw")
    groups = {"source": 0.0, "stage1": 0.0, "stage2": 0.0, "bias": 0.0}

    # Each device gives its total, then its components under the total's name
    # and a suffix; only totals are summed.
    total = None
    for name in names:
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        if total and name.startswith(total + "_"):
            continue
        total = name
        groups[noise_group(name)] += values[name] ** 2
    output = values.get("onoise_spectrum")
    if not output or abs(math.sqrt(sum(groups.values())) / output - 1) > 0.02:
        raise BenchError("vga_noise.raw: the devices' noise does not add up to the output noise")

    gain = figures["noise_gain"]
    budget = {f"{group}_nv": 1e9 * math.sqrt(power) / gain for group, power in groups.items()}
    return {
        "vctrl_v": figures["vctrl_40"],
        "gain_stage1": figures["noise_gain1"],
        "gain_total": figures["noise_gain_total"],
        "total_nv": figures["vn_total_nv"],
        **budget,
    }


def read_detector(figures):
    levels = (40, 160, 630)
    growth = []
    for vpp in levels:
        # growth over the 370 ns from one period after release to the end of the hold
        growth.append(figures[f"det_growth_{vpp}_mv"] / 0.37)
    return {
        "vpp_mv": list(levels),
        "pin_amplitude_mv": [figures[f"det_a_pin_{vpp}_mv"] for vpp in levels],
        "capture_err_mv": [figures[f"det_cap_err_{vpp}_mv"] for vpp in levels],
        "growth_mv_per_us": growth,
        "hysteresis_mv": figures["comp_hyst_mv"],
    }


def read_erramp(figures):
    return {
        "gain_db": figures["ea_gain_db"],
        "pole1_hz": figures["ea_pole1_hz"],
        "pole2_hz": figures["ea_pole2_hz"],
        "unity_hz": figures["ea_unity_hz"],
        "offset_mv": figures["ea_offset_mv"],
        "vctrl_v": figures["ea_vctrl_v"],
    }


def macro_output(folder):
    """The transistors' regulated output: mean envelope over the last 1 us, Vpp."""
    wave = load(folder / "macro.txt")
    _, values = envelope(wave.time, wave["vd"], MACRO_END - 1e-6, MACRO_END)
    return float(np.mean(values))


# ---- bench

def commit():
    """The checkout's commit, marked dirty when it has changes, or 'unknown' outside git."""
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                                capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"
    return result.stdout.strip() if result.returncode == 0 and result.stdout.strip() else "unknown"


def bench(folder, env):
    started = time.monotonic()
    for names in LANES:
        for name in names:
            write_deck(name, folder, env)
    progress(f"block simulations and the whole macro at {env['SIGNOFF_CORNER']}, two runs at a time")
    figures = run_lanes(folder)

    params = {
        "source": "block simulations of the model bench",
        "run": str(folder),
        "commit": commit(),
        "corner": env["SIGNOFF_CORNER"],
        "conditions": {
            "process": env["SIGNOFF_PROCESS"],
            "vdd": float(env["SIGNOFF_VDD"]),
            "temp": float(env["SIGNOFF_TEMP"]),
        },
        "vga": read_vga(folder),
        "detector": read_detector(figures["peakdet"]),
        "erramp": read_erramp(figures["erramp"]),
        "noise": read_noise(folder, figures["vga"]),
    }
    model = Model(params)
    path = folder / "model_params.json"
    path.write_text(json.dumps(params, indent=1) + "\n")
    progress(f"parameters written to {path}")

    # block figures
    vctrl = params["noise"]["vctrl_v"]
    emit("vctrl_40_v", vctrl)
    for name in ("stage1", "main", "aux_stage1", "aux"):
        emit(f"gain_{name}_40_db", float(model.gain_db(name, vctrl)))
    for vpp, error in zip(params["detector"]["vpp_mv"], params["detector"]["capture_err_mv"]):
        emit(f"det_cap_err_{vpp}_mv", error)
    emit("comp_hyst_mv", params["detector"]["hysteresis_mv"])
    for key in ("gain_db", "offset_mv", "pole1_hz", "pole2_hz"):
        emit(f"erramp_{key}", params["erramp"][key])
    emit("stage1_vn_nv", params["noise"]["stage1_nv"])
    emit("vn_nv", params["noise"]["total_nv"])

    # model against the transistors at 200 mVpp, the last 1 us of each
    transistors = macro_output(folder)
    stop = MACRO_END - MACRO_START
    run = level_run(model, 0.2, stop)
    modelled = mean_envelope(run, stop)
    emit("out_transistors_mvpp", 1e3 * transistors)
    emit("out_model_mvpp", 1e3 * modelled)
    emit("agree_db", 20 * math.log10(modelled / transistors))

    # the model's envelope error at the ends of the range
    for vpp in (40, 630):
        _, error = worst_period(level_run(model, vpp * 1e-3, stop), stop)
        emit(f"model_err_{vpp}_db", error)
    progress(f"done in {time.monotonic() - started:.0f} s")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m harlev.model bench (run by signoff)", file=sys.stderr)
        return 2
    try:
        env = environment()
        bench(Path(env["SIGNOFF_DIR"]), env)
    except (BenchError, MeasurementError, ParameterError, OSError, ValueError) as error:
        print(f"harlev.model bench: error: {error}", file=sys.stderr, flush=True)
        return 1
    except KeyError as error:
        print(f"harlev.model bench: error: no {error} in a block run's output", file=sys.stderr, flush=True)
        return 1
    return 0
