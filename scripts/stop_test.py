#!/usr/bin/env python3
"""Solver stop test on one kit flip-flop.

Runs one sg13g2_dfrbpq_1 that toggles through an sg13g2_inv_1, clocked at 4 MHz
through 50 ohm with 1 ns edges, for 20 us at tt with mismatch, once a seed, under
the ngspice options given. Counts the seeds that stop with "timestep too small"
and the mean number of time points of those that finish. Use it to judge a change
of the [spice] options in signoff/harlev.toml before a whole-macro run.

    python3 scripts/stop_test.py "method=gear reltol=1e-4 chgtol=1e-16" --seeds 40 -j 6
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
CELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
STOP_TIME = 20e-6

DECK = """\
* flip-flop stop test, seed {seed}
.lib {models}/cornerMOSlv.lib mos_tt_mismatch
.include {cells}
.option seed={seed} {options}
VDD vdd 0 1.2
VCK cks 0 PULSE(0 1.2 0 1n 1n 124n 250n)
RCK cks clk 50
VRB rb 0 PWL(0 0 100n 0 101n 1.2)
Xff q clk d rb vdd 0 sg13g2_dfrbpq_1
Xinv d q vdd 0 sg13g2_inv_1
.control
set num_threads=1
tran 1n 20u 0 5n
let n = length(time)
let tend = time[n - 1]
echo "points = $&n"
echo "end = $&tend"
.endc
.end
"""


def run_one(folder, seed, options):
    """Return ("stop" | "ok", points) for one seed; raise on anything else."""
    work = folder / f"seed{seed}"
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", work / ".spiceinit")
    (work / "ff.sp").write_text(DECK.format(seed=seed, options=options,
                                            models=MODELS, cells=CELLS))
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent),
               OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "ff.sp"], cwd=work, env=env,
                         capture_output=True, text=True)
    log = run.stdout + run.stderr
    (work / "run.log").write_text(log)
    try:
        return classify(log)
    except ValueError as err:
        raise RuntimeError(f"seed {seed}: {err}; see {work}/run.log") from None


def classify(log, stop_time=STOP_TIME):
    """Return ("stop", None) or ("ok", points) for one ngspice log; raise ValueError otherwise."""
    # Match any case: ngspice writes "Timestep too small".
    if re.search(r"timestep too small", log, re.I):
        return "stop", None
    points = re.search(r"^points = (\d+)\s*$", log, re.M)
    end = re.search(r"^end = (\S+)\s*$", log, re.M)
    if not points or not end:
        raise ValueError("neither a stop nor a point count and end time")
    if float(end.group(1)) < stop_time * (1 - 1e-6):
        raise ValueError(f"run ended at {end.group(1)} s, short of {stop_time} s, without a stop")
    return "ok", int(points.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("options", help="ngspice options, as in [spice] options")
    parser.add_argument("--seeds", type=int, default=40)
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/stop_test")
    args = parser.parse_args()

    folder = Path(args.out)
    shutil.rmtree(folder, ignore_errors=True)
    seeds = range(1, args.seeds + 1)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda s: run_one(folder, s, args.options), seeds))
    for seed, (state, points) in zip(seeds, results):
        print(f"stop_test: seed {seed}: {state}" + (f", {points} points" if points else ""),
              flush=True)

    stops = sum(state == "stop" for state, _ in results)
    counts = [p for state, p in results if state == "ok"]
    mean = sum(counts) / len(counts) if counts else float("nan")
    print(f"stop_test: {args.options}: {stops} of {args.seeds} seeds stopped, "
          f"{mean:.0f} points on average over the rest")
    return 0


if __name__ == "__main__":
    sys.exit(main())
