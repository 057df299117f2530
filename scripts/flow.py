#!/usr/bin/env python3
"""HARLEV sequencer flow.

Takes rtl/harlev_seq.sv through the stock OpenROAD flow ($FLOW_HOME,
platform ihp-sg13g2) to a routed layout, times it in OpenSTA at the slow
and the fast kit corner with the SDC's 5% derate, one corner a session,
and prints

    setup_slack_ns = worst setup slack over both corners
    hold_slack_ns = worst hold slack over both corners
    route_violations = the detailed router's last count

Any step that fails, and any figure that cannot be read, ends it with a
non-zero exit and no figure.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "harlev_seq.sdc"
STA_TCL = ROOT / "flow" / "sta.tcl"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
ORFS_FOLDERS = ("logs", "objects", "reports", "results")
SUBDIR = Path("ihp-sg13g2") / "harlev_seq" / "base"
KIT_LIB = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lib"
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# OpenSTA reports a design without a constrained path as a huge slack
NO_PATH_NS = 1e20


class FlowError(Exception):
    """A flow step that failed, or a figure that cannot be read."""


def log(message):
    print(f"flow: {message}", flush=True)


# ---- figure readers

def read_worst_slack(text, kind, source="report"):
    """Return the one 'worst slack max|min' value of an OpenSTA report."""
    if kind not in ("max", "min"):
        raise ValueError(f"unknown slack kind {kind!r}")
    found = re.findall(rf"^worst slack {kind}\s+(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"{source}: {len(found)} 'worst slack {kind}' lines, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"{source}: worst slack {kind} is {found[0]!r}, not a number") from None
    if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
        raise FlowError(f"{source}: worst slack {kind} is {found[0]}: no constrained path")
    return value


def worst_of_corners(reports, kind):
    """Return (slack, corner) with the least slack of {corner: report text}."""
    if not reports:
        raise FlowError("no corner report to read")
    slacks = {corner: read_worst_slack(text, kind, f"{corner} report")
              for corner, text in reports.items()}
    corner = min(slacks, key=slacks.get)
    return slacks[corner], corner


def read_route_violations(text, source="route log"):
    """Return the detailed router's last 'Number of violations' count."""
    found = re.findall(r"Number of violations\s*=\s*(\S+?)\.?\s*$", text, re.M)
    if not found:
        raise FlowError(f"{source}: no 'Number of violations' line")
    if not found[-1].isdigit():
        raise FlowError(f"{source}: violation count {found[-1]!r} is not a count")
    if "Complete detail routing" not in text:
        raise FlowError(f"{source}: the detailed router did not complete")
    return int(found[-1])


# ---- flow steps

def need_env(name):
    value = os.environ.get(name, "")
    if not value or not Path(value).is_dir():
        raise FlowError(f"${name} is not set to a folder")
    return Path(value)


def run_logged(command, logfile, env, what):
    with open(logfile, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT,
                                env=env, cwd=ROOT)
    if result.returncode != 0:
        tail = "".join(Path(logfile).read_text(errors="replace").splitlines(True)[-15:])
        raise FlowError(f"{what} failed (exit {result.returncode}), see {logfile}:\n{tail}")


def run_flow(work, flow_home, env):
    # start from nothing, so that no stage is taken as up to date
    for folder in ORFS_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    make = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"HARLEV_ROOT={ROOT}"]
    for stage in STAGES:
        start = time.monotonic()
        log(f"{stage} ...")
        run_logged(make + [stage], work / f"make_{stage}.log", env, f"stage {stage}")
        log(f"{stage} done in {time.monotonic() - start:.0f} s")


def run_sta(work, corner, pdk_root, env):
    results = work / "results" / SUBDIR
    sta_env = dict(env,
                   HARLEV_CORNER=corner,
                   HARLEV_LIB=str(pdk_root / KIT_LIB / CORNER_LIBS[corner]),
                   HARLEV_ODB=str(results / "6_final.odb"),
                   HARLEV_SPEF=str(results / "6_final.spef"),
                   HARLEV_SDC=str(SDC))
    for name in ("HARLEV_LIB", "HARLEV_ODB", "HARLEV_SPEF"):
        if not Path(sta_env[name]).is_file():
            raise FlowError(f"{corner}: {sta_env[name]} is missing")
    report = work / f"sta_{corner}.rpt"
    log(f"timing at {corner} ...")
    run_logged(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(STA_TCL)],
               report, sta_env, f"timing at {corner}")
    text = report.read_text(errors="replace")
    if "harlev_sta: done" not in text:
        raise FlowError(f"timing at {corner} did not finish, see {report}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"),
                        help="work folder for the flow (default build/flow)")
    parser.add_argument("--read-only", action="store_true",
                        help="read the figures of a finished run in --work")
    args = parser.parse_args(argv)
    work = Path(args.work).resolve()
    try:
        flow_home = need_env("FLOW_HOME")
        pdk_root = need_env("PDK_ROOT")
        env = dict(os.environ, TMPDIR="/tmp", OMP_NUM_THREADS="1")
        start = time.monotonic()
        if not args.read_only:
            log(f"work folder {work}")
            run_flow(work, flow_home, env)
        reports = {corner: run_sta(work, corner, pdk_root, env) for corner in CORNER_LIBS}
        setup, setup_corner = worst_of_corners(reports, "max")
        hold, hold_corner = worst_of_corners(reports, "min")
        route_log = work / "logs" / SUBDIR / "5_2_route.log"
        if not route_log.is_file():
            raise FlowError(f"{route_log} is missing")
        violations = read_route_violations(route_log.read_text(errors="replace"), str(route_log))
    except FlowError as error:
        log(f"FAILED: {error}")
        return 1
    log(f"worst setup at {setup_corner}, worst hold at {hold_corner}, "
        f"{time.monotonic() - start:.0f} s in all")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
