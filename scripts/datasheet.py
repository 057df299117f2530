#!/usr/bin/env python3
"""HARLEV datasheet

    python3 scripts/datasheet.py                      doc/datasheet.md from build/signoff/harlev
    python3 scripts/datasheet.py --sim FOLDER ...     a preview from signoff sim folders
"""

import argparse
import csv
import datetime
import fnmatch
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from harlev.envelope import envelope  # noqa: E402
from harlev.settling import BAND  # noqa: E402
from harlev.waveform import MeasurementError, load  # noqa: E402

PNG_LIMIT = 150_000
LEVEL_TICKS = (40, 63, 100, 160, 250, 400, 630)
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
SUMMARY_KEYS = {"source", "corner", "params", "sweep", "thd_dbc", "noise_nv_rthz", "steps"}
SWEEP_KEYS = {"vin_mvpp", "vout_mvpp", "error_db"}
STEP_KEYS = {"down_settle_us", "up_settle_ns"}

# Command benches carry no netlist that a deck would show
COMMAND_BASIS = {
    "seq": "RTL (Icarus)",
    "flow": "RTL, routed (OpenROAD)",
    "model": "model against extracted stages",
}

# A met status narrowed to the one case that the benches test of a wider range
MET_SCOPE = {
    "envelope": "met at a crest release; missed at a zero-crossing release (release_phase)",
    "ready_envelope": "met at a crest release; not run at a zero-crossing release, where envelope "
                      "misses (release_phase)",
    "settle_down": "met, counted in whole 500 ns periods, for a down step 275 ns after a detector reset "
                   "ends only",
}

PLOTS = {
    "envelope": "datasheet_envelope.png",
    "steps": "datasheet_steps.png",
    "gain_law": "datasheet_gain_law.png",
    "thd": "datasheet_thd.png",
    "layout": "datasheet_layout.png",
}


class DatasheetError(Exception):
    """An input from which no datasheet can be written."""


def say(message):
    print(f"datasheet: {message}", flush=True)


# ---- Inputs

def read_config(path):
    """Corners, rows, benches and drawn cells of a configuration and its includes."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read the configuration ({error})") from None
    config = {"name": data.get("name", path.stem), "corners": [], "specs": [], "benches": [], "cells": []}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        part = read_config(ROOT / include)
        for key in ("corners", "specs", "benches", "cells"):
            config[key] += part[key]
    config["corners"] += data.get("corner", [])
    config["specs"] += data.get("spec", [])
    config["benches"] += data.get("bench", [])
    config["cells"] += data.get("cell", [])
    return config


def read_values(path):
    """Rows of spec/values.csv: {row: [(where, value, unit, netlist), ...]}."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the run's values ({error})") from None
    if not lines or lines[0].split(",") != VALUE_COLUMNS:
        raise DatasheetError(f"{path}: first line is not '{','.join(VALUE_COLUMNS)}'")
    values = {}
    # a statistic row's place is quoted: "typ, sigma of 40 samples"
    for number, (line, fields) in enumerate(zip(lines[1:], csv.reader(lines[1:])), start=2):
        # a row with no unit leaves its field empty
        if len(fields) != len(VALUE_COLUMNS) or not all(fields[index].strip() for index in (0, 1, 2, 4)):
            raise DatasheetError(f"{path}:{number}: cannot read '{line}'")
        row, where, text, unit, netlist = fields
        # signoff marks a command bench's figures "configured": taken as printed
        if netlist not in ("schematic", "layout", "configured"):
            raise DatasheetError(f"{path}:{number}: netlist '{netlist}' is not schematic, layout or configured")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value {text} is not finite")
        values.setdefault(row, []).append((where, value, unit, netlist))
    if not values:
        raise DatasheetError(f"{path}: holds no value")
    return values


def parse_where(where, corners):
    """Split 'typ', 'typ sample 3', 'fast temp=85' or 'typ, sigma of 40 samples' into corner,
    sample and conditions; a statistic over samples is a condition."""
    head, comma, statistic = where.partition(",")
    statistic = statistic.strip()
    if comma and not re.fullmatch(r"(mean|sigma|sigma/mean|3sigma) of \d+ samples", statistic):
        raise DatasheetError(f"cannot read '{statistic}' in '{where}' as a statistic over samples")
    words = head.split()
    if not words or words[0] not in corners:
        raise DatasheetError(f"'{where}' names no corner of the configuration ({', '.join(corners)})")
    sample, conditions, rest = None, [statistic] if comma else [], words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest and rest[0].isdigit():
            sample = int(rest.pop(0))
        elif re.fullmatch(r"\w+=\S+", word):
            conditions.append(word)
        else:
            raise DatasheetError(f"cannot read '{where}' as a corner, sample and conditions")
    return words[0], sample, " ".join(conditions)


def read_report(path, name):
    """Verdict, spec items and notes of report.json, with its date."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} is missing: a whole `signoff run` (make test) leaves it")
    try:
        report = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read the run's report ({error})") from None
    try:
        if report["name"] != name:
            raise DatasheetError(f"{path}: report of '{report['name']}', not of '{name}'")
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        notes = list(spec.get("notes", []))
        verdict, version = str(report["verdict"]), str(report["version"])
        for item in items.values():
            # a bench that ran and gave no figure leaves its row in error
            if item["status"] not in ("pass", "fail", "error"):
                raise DatasheetError(f"{path}: item {item['name']} has status '{item['status']}'")
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: not a sign-off report with a spec check (no {error})") from None
    when = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return {"verdict": verdict, "version": version, "items": items, "notes": notes,
            "not_run": list(report.get("not_run", [])), "inputs": dict(report.get("inputs", {})),
            "date": when.strftime("%Y-%m-%d %H:%M UTC")}


def read_pending(path):
    """Rows of signoff/pending as (key, reason)."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the pending list ({error})") from None
    rows = []
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}:{number}: pending row '{line.strip()}' has no reason")
        rows.append((parts[0], parts[1].strip()))
    return rows


def pending_reason(pending, config_name, row):
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(config_name, parts[0]) \
                and fnmatch.fnmatchcase(row, parts[2]):
            return reason
    return None


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{what} is {value!r}, not a finite number")
    return float(value)


def read_summary(path):
    """The model's summary, checked key by key."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} is missing: run `make model` first")
    try:
        summary = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read the model's summary ({error}); run `make model` again") from None
    if not isinstance(summary, dict) or set(summary) != SUMMARY_KEYS:
        found = sorted(summary) if isinstance(summary, dict) else type(summary).__name__
        raise DatasheetError(f"{path}: keys {found}, not {sorted(SUMMARY_KEYS)}; run `make model` again")
    if summary["source"] != "model":
        raise DatasheetError(f"{path}: source is {summary['source']!r}, not 'model'")
    for key in ("corner", "params"):
        if not isinstance(summary[key], str) or not summary[key]:
            raise DatasheetError(f"{path}: {key} is {summary[key]!r}, not a name")
    sweep = summary["sweep"]
    if not isinstance(sweep, list) or len(sweep) < 2:
        raise DatasheetError(f"{path}: sweep holds fewer than two levels")
    for index, point in enumerate(sweep):
        if not isinstance(point, dict) or set(point) != SWEEP_KEYS:
            raise DatasheetError(f"{path}: sweep point {index} does not hold exactly {sorted(SWEEP_KEYS)}")
        for key in SWEEP_KEYS:
            finite(point[key], f"{path}: sweep point {index} {key}")
    for key, names in (("thd_dbc", {"40", "630"}), ("steps", STEP_KEYS)):
        if not isinstance(summary[key], dict) or set(summary[key]) != names:
            raise DatasheetError(f"{path}: {key} does not hold exactly {sorted(names)}")
        for name, value in summary[key].items():
            finite(value, f"{path}: {key} {name}")
    noise = summary["noise_nv_rthz"]
    if not isinstance(noise, dict) or "total" not in noise or len(noise) < 2:
        raise DatasheetError(f"{path}: noise_nv_rthz needs each stage and a total")
    for name, value in noise.items():
        finite(value, f"{path}: noise_nv_rthz {name}")
    return summary


# ---- Rows

def deck_text(path, seen=None):
    """A deck's text with its .include files."""
    seen = set() if seen is None else seen
    path = path.resolve()
    if path in seen:
        return ""
    if not path.exists():
        raise DatasheetError(f"{path}: a bench deck or its .include is missing")
    seen.add(path)
    text = path.read_text(errors="replace")
    parts = [text]
    for match in re.finditer(r"^\s*\.inc(?:lude)?\s+(\S+)", text, re.I | re.M):
        parts.append(deck_text(path.parent / match.group(1).strip("'\""), seen))
    return "\n".join(parts)


def bench_basis(config):
    """What each bench simulates: extracted stages, schematic, RTL or model."""
    drawn = [cell["name"] for cell in config["cells"] if cell.get("layout")]
    basis = {}
    for bench in config["benches"]:
        name = bench["name"]
        if "deck" not in bench:
            if name not in COMMAND_BASIS:
                raise DatasheetError(f"command bench '{name}' has no basis in the datasheet's list")
            basis[name] = COMMAND_BASIS[name]
            continue
        deck = ROOT / bench["deck"]
        code = "\n".join(line for line in deck_text(deck).splitlines() if not line.lstrip().startswith("*"))
        uses = any(re.search(rf"\b{re.escape(cell)}\b", code) for cell in drawn)
        basis[name] = "extracted stages" if uses else "schematic"
    return basis


def bench_common_modes(config):
    """Input common modes (vcm) that the decks set, in volts."""
    found = set()
    for bench in config["benches"]:
        if "deck" in bench and (ROOT / bench["deck"]).exists():
            for match in re.finditer(r"\bvcm\s*=\s*([0-9.]+)", deck_text(ROOT / bench["deck"])):
                found.add(float(match.group(1)))
    return sorted(found)


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        return f"at least {spec['min']:g}{unit}"
    return f"at most {spec['max']:g}{unit}"


def inside(spec, value):
    return spec.get("min", -math.inf) <= value <= spec.get("max", math.inf)


def number(value, unit=""):
    """Decibels to 0.01 dB, other figures to four digits."""
    return f"{value:.2f}" if unit in ("dB", "dBc") else f"{value:.4g}"


def span_text(values, unit=""):
    low, high = min(values), max(values)
    return number(low, unit) if low == high else f"{number(low, unit)} to {number(high, unit)}"


def stretch_status(report, name):
    for note in report["notes"]:
        match = re.match(rf"stretch row {re.escape(name)}, (met|missed)\b", note)
        if match:
            return match.group(1)
    return None


def build_rows(config, values, report, pending, basis):
    """One entry a spec row: figures by corner, marks and status.

    With no report (a preview from signoff sim runs) no row is met: a row
    whose figures all lie within the limit is only "within limit".
    """
    corners = [corner["name"] for corner in config["corners"]]
    rows = []
    for spec in config["specs"]:
        name = spec["name"]
        bench = spec["figure"].split(".")[0]
        reason = pending_reason(pending, config["name"], name)
        entries = values.get(name, [])
        stretch = bool(spec.get("stretch"))
        asked = spec.get("corners", corners)
        if spec.get("samples") and "corners" not in spec:
            # a mismatch row without corners runs at the typical corner
            typical = [corner["name"] for corner in config["corners"] if corner.get("process") == "tt"]
            present = {parse_where(where, corners)[0] for where, _, _, _ in entries}
            asked = [corner for corner in corners if corner in present or corner in typical[:1]]
        if bench not in basis and bench not in COMMAND_BASIS:
            raise DatasheetError(f"row {name}: bench '{bench}' is not in the configuration")
        row = {"name": name, "bench": bench, "spec": spec, "limit": limit_text(spec), "asked": asked,
               "basis": basis.get(bench, COMMAND_BASIS.get(bench)), "cells": {}, "pending": reason}

        # rows without a figure
        if not entries:
            if report is None:
                row["status"] = "not in these runs"
            elif reason:
                row["status"] = "pending, not measured"
            else:
                item = report["items"].get(name, {})
                said = " (its bench ended in error)" if item.get("status") == "error" else ""
                raise DatasheetError(f"row {name}: no figure in values.csv{said}, and it is not pending")
            rows.append(row)
            continue

        # figures by corner
        by_corner = {}
        for where, value, unit, netlist in entries:
            corner, sample, conditions = parse_where(where, corners)
            if corner not in asked:
                raise DatasheetError(f"row {name}: a figure at {where}, where the row is not asked")
            if spec.get("unit") and unit != spec["unit"]:
                raise DatasheetError(f"row {name}: unit '{unit}' in values.csv, '{spec['unit']}' in the limits")
            if netlist == "layout":
                row["basis"] = "extracted"
            cell = by_corner.setdefault(corner, {"values": [], "samples": set(), "conditions": set()})
            cell["values"].append(value)
            if sample is not None:
                cell["samples"].add(sample)
            if conditions:
                cell["conditions"].add(conditions)
        missing = [corner for corner in asked if corner not in by_corner]
        if missing and report is not None and not reason:
            raise DatasheetError(f"row {name}: no figure at {', '.join(missing)} in values.csv")
        outside = any(not inside(spec, value) for _, value, _, _ in entries)

        # status: signoff's verdict on the row, never met where a figure is outside
        if report is None:
            status = "missed" if outside else "within limit, not signed off"
            if stretch:
                status += " (stretch)"
        elif stretch:
            said = stretch_status(report, name)
            status = "missed (stretch)" if outside or said == "missed" else "met (stretch)"
        else:
            item = report["items"].get(name)
            if item is None:
                raise DatasheetError(f"row {name}: report.json has no spec item for it")
            if item["status"] == "pass":
                if outside:
                    raise DatasheetError(f"row {name}: report.json passes it, but values.csv has a figure "
                                         f"outside {row['limit']}; are both from one run?")
                status = "met"
            else:
                status = "pending" if reason or item.get("pending") else "missed"
        judged = status.startswith("met") or outside
        if status == "met":
            status = MET_SCOPE.get(name, status)
        row["status"] = status

        # each corner's span, marked against the limit
        for corner, cell in by_corner.items():
            text = span_text(cell["values"], spec.get("unit", ""))
            notes = sorted(cell["conditions"])
            if cell["samples"]:
                notes.append(f"{len(cell['samples'])} samples")
            if notes:
                text += f" ({', '.join(notes)})"
            bad = any(not inside(spec, value) for value in cell["values"])
            mark = "missed" if bad else ("met" if judged and report is not None else "within limit")
            row["cells"][corner] = f"{text}, {mark}"
        rows.append(row)
    return rows


# ---- Run folder data

def bench_folder(runs, bench, corner):
    """The run folder of one bench at one corner, in the first run that has it."""
    for run in runs:
        folder = Path(run) / "spec" / bench / corner
        if folder.is_dir():
            return folder
    raise DatasheetError(f"no run folder spec/{bench}/{corner} in {', '.join(str(run) for run in runs)}")


def post_figures(path):
    """'name = number' lines that a bench's post script printed."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the post script's output ({error})") from None
    figures = {}
    for line in lines:
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise DatasheetError(f"{path}: cannot read '{line.strip()}'") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: '{line.strip()}' is not finite")
        figures.setdefault(match.group(1), value)
    return figures


def envelope_levels(runs, corners):
    """Each corner's envelope error by input level, from the envelope bench's post output.

    values.csv holds the row's every period without its level, so each
    level's worst period comes from the err_<level>mvpp_db lines of post.log.
    """
    levels = {}
    for corner in corners:
        path = bench_folder(runs, "envelope", corner) / "post.log"
        figures = post_figures(path)
        points = sorted((int(match.group(1)), value) for key, value in figures.items()
                        if (match := re.fullmatch(r"err_(\d+)mvpp_db", key)))
        if len(points) < 2:
            raise DatasheetError(f"{path}: fewer than two err_<level>mvpp_db figures")
        levels[corner] = points
    return levels


def stage_laws(runs, corners):
    """Each corner's stage gains over VCTRL from the stage bench's stage_law.txt."""
    laws = {}
    for corner in corners:
        path = bench_folder(runs, "stage", corner) / "stage_law.txt"
        try:
            data = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            raise DatasheetError(f"{path}: cannot read the stage gain law ({error})") from None
        if data.shape[1] != 8 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
            raise DatasheetError(f"{path}: expected 8 finite columns of VCTRL and value, got {data.shape}")
        laws[corner] = (data[:, 0], data[:, 1], data[:, 3])
    return laws


def step_waves(runs, corners):
    """Each corner's output envelope over the steps bench, where its waveform was kept."""
    waves = {}
    for corner in corners:
        try:
            path = bench_folder(runs, "steps", corner) / "steps.txt"
        except DatasheetError:
            continue
        if not path.exists():
            continue
        try:
            wave = load(path)
            ends, vpp = envelope(wave.time, wave["vd"], 0.0)
        except MeasurementError as error:
            raise DatasheetError(f"{path}: {error}") from None
        waves[corner] = (ends, vpp)
    return waves


# ---- Plots

def plotting():
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is missing: pip install matplotlib (the project's 'plot' extra)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "figure.dpi": 100})
    return plt


def level_axis(axes):
    axes.set_xscale("log")
    axes.set_xticks(LEVEL_TICKS, [f"{level:g}" for level in LEVEL_TICKS])
    axes.minorticks_off()


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > PNG_LIMIT:
        raise DatasheetError(f"{path}: {size} bytes, over the {PNG_LIMIT} of a small plot")
    say(f"wrote {path} ({size // 1000} kB)")


def plot_envelope(plt, path, levels, summary, limits, run_name):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner, points in levels.items():
        level, error = zip(*points)
        axes.plot(level, error, "o-", label=f"{corner}, extracted stages")
    sweep = summary["sweep"]
    axes.plot([point["vin_mvpp"] for point in sweep], [point["error_db"] for point in sweep],
              "k--", label=f"model, {summary['corner']}")
    low, high = limits["envelope"]
    axes.axhspan(low, high, color="0.9", zorder=0, label=f"limit, {low:g} to {high:g} dB")
    level_axis(axes)
    axes.set_xlabel("input, mVpp differential")
    axes.set_ylabel("output envelope error, dB")
    axes.set_title(f"Envelope error against input level (extracted stages and model)\n{run_name}")
    axes.legend(fontsize=7)
    axes.grid(True, which="both", alpha=0.3)
    save(plt, figure, path)


def plot_steps(plt, path, waves, settling, summary, limits, run_name):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    if waves:
        low, high = (1e3 * edge for edge in BAND)
        for corner, (ends, vpp) in waves.items():
            axes.plot(1e6 * ends, 1e3 * vpp, drawstyle="steps-pre", label=f"{corner}, extracted stages")
        axes.axhspan(low, high, color="0.9", zorder=0, label="400 mVpp within 1 dB")
        axes.set_xlabel("time, us")
        axes.set_ylabel("output envelope, mVpp")
        axes.set_title(f"Output envelope over -20 and +20 dB steps (extracted stages)\n{run_name}")
    else:
        # no waveform kept: each corner's worst settling times beside the model's
        width = 0.8 / (len(settling) + 1)
        for index, (corner, (down, up)) in enumerate(settling.items()):
            axes.bar(np.arange(2) + index * width, [down, 1e-3 * up], width, label=f"{corner}, extracted stages")
        model = [summary["steps"]["down_settle_us"], 1e-3 * summary["steps"]["up_settle_ns"]]
        axes.bar(np.arange(2) + len(settling) * width, model, width, color="k", label=f"model, {summary['corner']}")
        down, up = limits["settling"]
        axes.plot([-0.1, 0.9], [down, down], "k:", label=f"limits, {down:g} us and {up:g} ns")
        axes.plot([0.9, 1.9], [1e-3 * up, 1e-3 * up], "k:")
        axes.set_xticks(np.arange(2) + 0.4, ["-20 dB step", "+20 dB step"])
        axes.set_ylabel("settling time, us")
        axes.set_title(f"Settling after 20 dB steps (extracted stages and model)\n{run_name}")
    axes.legend(fontsize=7)
    axes.grid(True, alpha=0.3)
    save(plt, figure, path)


def plot_gain_law(plt, path, laws, limits, run_name):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner, (vctrl, stage1, stage2) in laws.items():
        line, = axes.plot(vctrl, stage1, label=f"stage 1, {corner}")
        axes.plot(vctrl, stage2, "--", color=line.get_color(), label=f"stage 2, {corner}")
    low, high = limits["span"]
    axes.axhline(low, color="k", ls=":", lw=0.8)
    axes.axhline(high, color="k", ls=":", lw=0.8, label=f"span limits, {low:g} and {high:g} dB")
    axes.set_xlabel("VCTRL, V")
    axes.set_ylabel("stage gain, dB")
    axes.set_title(f"VGA stage gain law (extracted stages)\n{run_name}")
    axes.legend(fontsize=6, ncol=2)
    axes.grid(True, alpha=0.3)
    save(plt, figure, path)


def plot_thd(plt, path, thd, closed, summary, limits, run_name):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner, points in thd.items():
        level, value = zip(*sorted(points))
        axes.plot(level, value, "o-", label=f"main VGA, {corner}, extracted stages")
    for corner, points in closed.items():
        level, value = zip(*sorted(points))
        axes.plot(level, value, "x", label=f"closed loop, {corner}")
    model = sorted((int(level), value) for level, value in summary["thd_dbc"].items())
    axes.plot(*zip(*model), "ks", label=f"model, {summary['corner']}")
    axes.plot(*zip(*limits["thd"]), "k_", markersize=16, markeredgewidth=1.5, label="limits")
    level_axis(axes)
    axes.set_xlabel("input level regulated, mVpp")
    axes.set_ylabel("THD at 400 mVpp out, dBc")
    axes.set_title(f"Distortion against input level (extracted stages and model)\n{run_name}")
    axes.legend(fontsize=6)
    axes.grid(True, which="both", alpha=0.3)
    save(plt, figure, path)


def plot_layout(plt, path, pictures):
    images = []
    for picture in pictures:
        try:
            images.append(plt.imread(picture))
        except (OSError, SyntaxError, ValueError) as error:
            raise DatasheetError(f"{picture}: cannot read the layout picture ({error})") from None
    figure, axes = plt.subplots(1, len(images), figsize=(7, 3.4))
    for axis, image, title in zip(axes, images, ("VGA stage 1", "VGA stage 2")):
        axis.imshow(image)
        axis.set_title(f"{title}, drawn (layout)")
        axis.axis("off")
    save(plt, figure, path)


# ---- Document

DESIGN = """\
HARLEV is a feed-forward automatic gain control macro for the 2 MHz low-IF receive chain of a \
wireless microcontroller, on IHP SG13G2 `sg13_lv` devices at 1.2 V. It holds a 400 mVpp \
differential output within 1 dB for inputs from 40 to 630 mVpp, settles after 20 dB steps, and \
powers down between packets.

Two ping-pong detectors store the crest and the trough of the input, each on a hold capacitor with \
a unity buffer inside the detector loop. A comparator with hysteresis picks the detector with the \
larger stored amplitude, and a transmission-gate mux passes its outputs to an auxiliary VGA, a \
quarter-current replica of the main VGA. A two-stage error amplifier servoes the auxiliary output \
to VREFP - VREFN, and its control voltage VCTRL sets the main VGA as well, so the detectors' hold \
time never enters the signal path. A sequencer on the 4 MHz clock refreshes each capacitor every \
1 us, 500 ns apart, and raises READY 2.625 to 2.875 us after a release.

```
 INP, INN ──┬────────────────────────────────────────────► main VGA (stage 1, stage 2) ──► OUTP, OUTN
            │                                                          ▲ VCTRL, VCM0
            ├──► detector 0 ── PK0, TR0 ──┬──► mux ────────────────► aux VGA ──► error amp ──┘
            ├──► detector 1 ── PK1, TR1 ──┤     ▲ SEL    PK, TR                   ▲ VREFP, VREFN
            │        ▲ RST0, RST1, VRST   └──► comparator
            └──► CM divider ── VCM0 ──► VRST follower ── VRST   (VRST tied to VCM0 while PD)
 CLK, PD ──► sequencer ──► RST0, RST1, READY
 IBIAS ────► bias mirror tree ──► every block, off while PD is high
```
"""

PORTS = """\
| Pin | Type | Function |
|---|---|---|
| VDDA, VDDD | supply | 1.2 V analog and sequencer supplies |
| VSS | ground | common |
| INP, INN | analog in | 40 to 630 mVpp differential at 2 MHz, DC-coupled |
| OUTP, OUTN | analog out | 400 mVpp differential into 250 fF a pin |
| VREFP, VREFN | analog in | 200 mV apart about 0.80 V, the regulated output peak |
| IBIAS | analog in | 10 uA into the pin; off while PD is high |
| CLK | digital in | 4 MHz, VDDD levels |
| PD | digital in | high for power-down; its falling edge is the release. Hold it high while the supplies come up: READY is valid only after a release |
| READY | digital out | high once the output is in regulation after a release; falls with PD |
"""


def corner_table(config):
    lines = ["| Corner | Process | Supply, V | Temperature, C | Passives |", "|---|---|---|---|---|"]
    for corner in config["corners"]:
        lines.append(f"| {corner['name']} | {corner.get('process', '')} | {corner.get('vdd', '')} | "
                     f"{corner.get('temp', '')} | {corner.get('res', 'typical')} |")
    return "\n".join(lines)


def conditions_table(config):
    common = bench_common_modes(config)
    shown = ", ".join(f"{value:.2f}" for value in common) or "none found"
    voltages = [corner["vdd"] for corner in config["corners"]]
    temps = [corner["temp"] for corner in config["corners"]]
    return "\n".join([
        "| Condition | Value |",
        "|---|---|",
        f"| supply VDDA = VDDD | {min(voltages):g} to {max(voltages):g} V, {config['corners'][0]['vdd']:g} V typical |",
        f"| temperature | {min(temps):g} to {max(temps):g} C |",
        "| input common mode | 0.80 V ±50 mV |",
        f"| input common mode in the run's benches | {shown} V |",
        "| input common mode in the crossing runs (outside the run, `doc/design_review.rst`) | 0.75 and 0.85 V |",
        "| input source | 500 ohm a side |",
        "| output load | 250 fF a pin |",
        "| reference | VREFP - VREFN = 200 mV about 0.80 V, 10 kohm a pin |",
        "| bias | IBIAS = 10 uA |",
        "| clock | 4 MHz, 1 ns edges |",
    ])


def results_table(rows, corners, preview):
    head = "| Row | Bench | Limit | " + " | ".join(corners) + " | Status | Netlist |"
    lines = [head, "|" + "---|" * (len(corners) + 5)]
    empty = "not run" if preview else "not measured"
    for row in rows:
        cells = [row["cells"].get(corner, empty) if corner in row["asked"] else "not asked" for corner in corners]
        lines.append(f"| {row['name']} | {row['bench']} | {row['limit']} | " + " | ".join(cells)
                     + f" | {row['status']} | {row['basis']} |")
    return "\n".join(lines)


def definitions_table(rows):
    lines = ["| Row | Figure | What it is |", "|---|---|---|"]
    lines += [f"| {row['name']} | {row['spec']['figure']} | {row['spec'].get('about', '')} |" for row in rows]
    return "\n".join(lines)


def model_table(summary):
    errors = [point["error_db"] for point in summary["sweep"]]
    levels = [point["vin_mvpp"] for point in summary["sweep"]]
    lines = ["| Figure | Model |", "|---|---|",
             f"| envelope error, {min(levels):g} to {max(levels):g} mVpp ({len(levels)} levels) | "
             f"{number(min(errors), 'dB')} to {number(max(errors), 'dB')} dB |",
             f"| THD at the 40 mVpp gain | {number(summary['thd_dbc']['40'], 'dB')} dBc |",
             f"| THD at the 630 mVpp gain | {number(summary['thd_dbc']['630'], 'dB')} dBc |",
             f"| settling after -20 dB | {number(summary['steps']['down_settle_us'])} us |",
             f"| settling after +20 dB | {number(summary['steps']['up_settle_ns'])} ns |"]
    for stage, value in summary["noise_nv_rthz"].items():
        if stage != "total":
            lines.append(f"| input-referred noise, {stage} | {number(value)} nV/rtHz |")
    lines.append(f"| input-referred noise, total | {number(summary['noise_nv_rthz']['total'])} nV/rtHz |")
    return "\n".join(lines)


def pending_table(pending):
    lines = ["| Item | Reason |", "|---|---|"]
    lines += [f"| {key} | {reason.replace('|', '/')} |" for key, reason in pending]
    return "\n".join(lines)


def git(*words):
    try:
        done = subprocess.run(["git", "-C", str(ROOT), *words], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"cannot read the git commit ({error})") from None
    return done.stdout.strip()


def git_commit():
    """The commit, marked where tracked files differ from it."""
    commit = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no"):
        commit += " with uncommitted changes"
    return commit


def shown(path):
    """A path as the project names it, from its root where it lies inside."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def input_changes(inputs):
    """Inputs of the run whose files now differ from what the run read."""
    changed = []
    for name, digest in inputs.items():
        path = ROOT / name
        if not path.exists() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


def thd_points(config, by_corner, corners):
    """THD by regulated input level: the thd bench's and the envelope bench's closed loop."""
    thd, closed = {}, {}
    for spec in config["specs"]:
        match = re.fullmatch(r"(thd|envelope)\.(?:hd|thd)_(\d+)mvpp_dbc", spec["figure"])
        if not match:
            continue
        target = thd if match.group(1) == "thd" else closed
        for corner in corners:
            if spec["name"] in by_corner[corner]:
                target.setdefault(corner, []).append((int(match.group(2)), max(by_corner[corner][spec["name"]])))
    return thd, closed


def plot_limits(config):
    """The limits that the plots draw, from their rows."""
    specs = {spec["name"]: spec for spec in config["specs"]}

    def bound(row, key):
        try:
            return float(specs[row][key])
        except KeyError:
            raise DatasheetError(f"the plots need the {key} of row {row}, which the configuration lacks") from None

    thd = sorted((int(match.group(1)), float(spec["max"])) for spec in config["specs"]
                 if (match := re.fullmatch(r"thd\.hd_(\d+)mvpp_dbc", spec["figure"])) and "max" in spec)
    if not thd:
        raise DatasheetError("the plots need the thd bench's rows, which the configuration lacks")
    return {"envelope": (bound("envelope", "min"), bound("envelope", "max")),
            "settling": (bound("settle_down", "max"), bound("settle_up", "max")),
            "span": (bound("stage_span_low", "max"), bound("stage_span_high", "min")),
            "thd": thd}


def settling_points(by_corner, corners):
    """Each corner's worst settling times after the -20 and +20 dB steps."""
    points = {}
    for corner in corners:
        down, up = by_corner[corner].get("settle_down"), by_corner[corner].get("settle_up")
        if down and up:
            points[corner] = (max(down), max(up))
    return points


def ran(runs, bench, corners, preview):
    """Corners to read a bench's folders at: all of them, or in a preview those that ran."""
    if not preview:
        return corners
    found = [corner for corner in corners if any((Path(run) / "spec" / bench / corner).is_dir() for run in runs)]
    return found or corners


def missed(message, preview, notes):
    """Fail on a missing figure; a preview notes it and goes on."""
    if not preview:
        raise DatasheetError(message)
    notes.append(message)


def gather(step, preview, notes):
    """Run one plot's data step; a preview notes what is missing and goes on."""
    try:
        return step()
    except DatasheetError as error:
        if not preview:
            raise
        notes.append(str(error))
        return None


def write_datasheet(args):
    config = read_config(args.config)
    corners = [corner["name"] for corner in config["corners"]]
    preview = bool(args.sim)
    runs = [Path(folder) for folder in (args.sim or [args.run])]

    # the run: a whole sign-off run, or signoff sim folders for a preview
    report = None
    if preview:
        say(f"reading {len(runs)} signoff sim folders for a preview")
        values = {}
        for run in runs:
            for name, entries in read_values(run / "spec" / "values.csv").items():
                values.setdefault(name, []).extend(entries)
    else:
        say(f"reading the run in {runs[0]}")
        report = read_report(runs[0] / "report.json", config["name"])
        values = read_values(runs[0] / "spec" / "values.csv")
    unknown = sorted(set(values) - {spec["name"] for spec in config["specs"]})
    if unknown:
        raise DatasheetError(f"values.csv has rows that {args.config} does not: {', '.join(unknown)}")
    pending = read_pending(args.pending)
    summary = read_summary(args.summary)
    say("judging rows")
    rows = build_rows(config, values, report, pending, bench_basis(config))

    # figures of the plots
    say("reading the benches' run folders")
    commit = git_commit()
    if preview:
        run_name = f"preview of signoff sim runs, commit {commit}"
    else:
        run_name = f"run of {report['date']}, commit {commit}"
    by_corner = {corner: {} for corner in corners}
    for name, entries in values.items():
        for where, value, _, _ in entries:
            by_corner[parse_where(where, corners)[0]].setdefault(name, []).append(value)
    limits = plot_limits(config)
    thd, closed = thd_points(config, by_corner, corners)
    settling = settling_points(by_corner, corners)
    notes = []
    levels = gather(lambda: envelope_levels(runs, ran(runs, "envelope", corners, preview)), preview, notes)
    laws = gather(lambda: stage_laws(runs, ran(runs, "stage", corners, preview)), preview, notes)
    waves = step_waves(runs, corners)
    if not thd:
        missed("values.csv holds no thd bench figure", preview, notes)
    if not waves:
        lacking = [corner for corner in corners if corner not in settling]
        if lacking and not (preview and settling):
            missed(f"no steps waveform, and no settle_down and settle_up figures at {', '.join(lacking)}",
                   preview, notes)

    say("drawing plots")
    plt = plotting()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    drawn = {}
    if levels:
        plot_envelope(plt, out / PLOTS["envelope"], levels, summary, limits, run_name)
        drawn["envelope"] = ", ".join(levels)
    if waves or settling:
        plot_steps(plt, out / PLOTS["steps"], waves, settling, summary, limits, run_name)
        drawn["steps"] = ", ".join(waves or settling)
    if laws:
        plot_gain_law(plt, out / PLOTS["gain_law"], laws, limits, run_name)
        drawn["gain_law"] = ", ".join(laws)
    if thd:
        plot_thd(plt, out / PLOTS["thd"], thd, closed, summary, limits, run_name)
        drawn["thd"] = ", ".join(thd)
    plot_layout(plt, out / PLOTS["layout"], [ROOT / "doc" / "vga_stage1_layout.png", ROOT / "doc" / "vga_stage2_layout.png"])
    drawn["layout"] = ""

    path = out / "datasheet.md"
    path.write_text(document(config, rows, report, pending, summary, args, runs, commit, run_name,
                             drawn, bool(waves), notes))
    met = sum(row["status"] == "met" for row in rows)
    say(f"wrote {path}: {len(rows)} rows, {met} met")


def header(report, runs, commit, args, summary, preview):
    model = (f"Model figures come from `{shown(args.summary)}` (model, {summary['corner']} corner, parameters from "
             f"`{summary['params']}`).")
    if preview:
        folders = ", ".join(f"`{shown(run)}`" for run in runs)
        return (f"This file was made by `make datasheet` (`scripts/datasheet.py --sim`) at commit {commit}, "
                f"as a preview from the `signoff sim` runs in {folders}. It is no sign-off: no row is shown "
                f"as met, and rows that those runs did not simulate are marked so. {model} Do not commit it.")
    changed = input_changes(report["inputs"])
    if not report["inputs"]:
        same = "The run's report lists no inputs, so nothing ties the run to that commit's files."
    elif changed:
        same = f"The run's inputs differ from that commit's files in {', '.join(f'`{name}`' for name in changed)}."
    else:
        same = f"The {len(report['inputs'])} inputs that the run's report lists equal that commit's files."
    not_run = f" It left out {', '.join(report['not_run'])}." if report["not_run"] else ""
    return (f"This file was made by `make datasheet` (`scripts/datasheet.py`) at commit {commit}, from the "
            f"sign-off run in `{shown(runs[0])}` of {report['date']} (signoff {report['version']}, verdict "
            f"{report['verdict']}).{not_run} {same} {model} Edit the generator, not this file.")


def figure(key, alt, caption, drawn, run_name):
    if key not in drawn:
        return f"{alt}: not drawn, its figures are not in these runs.\n"
    return f"![{alt}]({PLOTS[key]})\n\n{caption} Made by `make datasheet`, {run_name}.\n"


def document(config, rows, report, pending, summary, args, runs, commit, run_name, drawn, waves, notes):
    preview = report is None
    corners = [corner["name"] for corner in config["corners"]]
    steps = ("the steps bench's waveforms" if waves else
             "each corner's worst settling time beside the model's, as the run kept no steps waveform")
    plots = "\n".join([
        figure("envelope", "Envelope error against input level",
               f"Envelope error against input level at {drawn.get('envelope')}, each level's worst period over "
               "its last 1 us (extracted stages), with the model's sweep.", drawn, run_name),
        figure("steps", "Step responses",
               f"Output after -20 and +20 dB steps at {drawn.get('steps')}, from {steps} (extracted stages).",
               drawn, run_name),
        figure("gain_law", "Stage gain law",
               f"Gain of each VGA stage over VCTRL at {drawn.get('gain_law')}, from the stage bench "
               "(extracted stages).", drawn, run_name),
        figure("thd", "Distortion against input level",
               f"Main VGA THD at 400 mVpp out at the gain that regulates each input level, at "
               f"{drawn.get('thd')} (extracted stages), the envelope bench's closed-loop THD, and the model's "
               "spectra.", drawn, run_name),
        figure("layout", "VGA stage cells",
               "The two VGA stage cells as drawn (layout), which every bench simulates extracted, from "
               "`doc/vga_stage1_layout.png` and `doc/vga_stage2_layout.png`.", drawn, run_name),
    ])
    missing = "".join(f"- {note}\n" for note in notes)
    if missing:
        missing = f"\nThese figures are not in the runs:\n\n{missing}"
    if preview:
        verdict = "No sign-off run stands behind a preview, so no row is shown as met."
    else:
        verdict = "The status is the sign-off run's verdict on the row, and a pending row is on the list of open items below."
    return f"""# HARLEV datasheet

{header(report, runs, commit, args, summary, preview)}

## Design

{DESIGN}
## Ports

{PORTS}
## Operating conditions

{conditions_table(config)}

Every row is judged at the corners below. Passives are the kit's resistor, capacitor and bipolar corners.

{corner_table(config)}

## Results

Each cell gives the least and greatest figure at that corner, and whether all of them meet the limit. \
{verdict} \
"Extracted stages" means that the bench simulates both VGA stage cells as extracted from their layout \
(capacitance only) and every other block as its schematic. Stretch rows gate nothing.

{results_table(rows, corners, preview)}

{definitions_table(rows)}

## Model figures

These come from the model at the {summary['corner']} corner, not from transistors.

{model_table(summary)}

## Plots

{plots}{missing}
## Open items

These are the rows of `signoff/pending` when the datasheet was made.

{pending_table(pending)}
"""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet.py", description="HARLEV datasheet from a sign-off run")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "harlev.toml"))
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "harlev"),
                        help="folder of a whole signoff run (report.json, spec/)")
    parser.add_argument("--sim", nargs="+", metavar="FOLDER",
                        help="signoff sim --out folders instead, for a preview that signs nothing off")
    parser.add_argument("--summary", default=str(ROOT / "build" / "model" / "summary.json"))
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    try:
        write_datasheet(args)
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
