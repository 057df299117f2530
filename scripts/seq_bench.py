#!/usr/bin/env python3
"""Sequencer bench and reset test in Icarus.

Compiles benches/seq_tb.sv (with the reference model benches/seq_model.sv)
and benches/seq_reset_tb.sv, each around rtl/harlev_seq.sv, runs both in vvp
and prints the figures of signoff's `seq` bench:

    failures = N          the RTL against the reference model and the table's times
    unknown_outputs = N   X or Z outputs from PD's assertion on

Exits non-zero when a compilation or a simulation fails, warns or stops, or
a figure is missing or garbled. A bench that runs and counts failures exits 0:
the figure carries the verdict.

    python3 scripts/seq_bench.py [--root DIR] [--out DIR]

--out defaults to $SIGNOFF_DIR under signoff, else build/seqbench.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = "rtl/harlev_seq.sv"
TOOL_LIMIT = 600  # s, a guard on each tool run

# bench name, top module, sources in compile order, figure it prints
BENCHES = [
    ("bench", "seq_tb", ["benches/seq_tb.sv", "benches/seq_model.sv", RTL], "failures"),
    ("reset test", "seq_reset_tb", ["benches/seq_reset_tb.sv", RTL], "unknown_outputs"),
]

# The RTL carries no `timescale and takes the benches'; -Wall warns of that
# alone, so every other warning fails the run.
IVERILOG = ["iverilog", "-g2012", "-Wall", "-Wno-timescale"]


class BenchError(Exception):
    """A bench that could not be judged."""


def figure(log, name):
    """Return the one non-negative integer printed as 'name = N' in log."""
    values = re.findall(rf"^{re.escape(name)} = (.*)$", log, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{name}: printed {len(values)} times, not once")
    text = values[0].strip()
    if not re.fullmatch(r"\d+", text):
        raise BenchError(f"{name}: '{text}' is not a count")
    return int(text)


def tool(command, cwd, log_path):
    """Run a tool, keep its output in log_path, and return the output."""
    try:
        run = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                             timeout=TOOL_LIMIT)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} is missing: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} ran over {TOOL_LIMIT} s") from error
    output = run.stdout + run.stderr
    log_path.write_text(output)
    if run.returncode != 0:
        raise BenchError(f"{command[0]} exited {run.returncode}:\n{output.strip()}")
    return output


def run_bench(root, out, label, top, sources, name):
    """Compile and run one bench; return its figure."""
    paths = [root / source for source in sources]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"{path} is missing")

    # compile
    print(f"seq: compiling the {label} ({top})", flush=True)
    vvp = out / f"{top}.vvp"
    log = tool(IVERILOG + ["-s", top, "-o", str(vvp)] + [str(p) for p in paths],
               root, out / f"{top}.compile.log")
    if re.search(r"warning:|sorry:|error:", log, re.IGNORECASE):
        first = "\n".join(log.strip().splitlines()[:10])
        raise BenchError(f"iverilog warned on the {label}:\n{first}")

    # simulate
    print(f"seq: running the {label}", flush=True)
    log = tool(["vvp", "-n", str(vvp)], out, out / f"{top}.log")
    for line in log.splitlines():
        if line.startswith(f"{top}:"):
            print(line, flush=True)
    if re.search(r"^(FATAL|ERROR|VVP error)", log, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"the {label} stopped:\n{log.strip()}")
    if "$finish called" not in log:
        raise BenchError(f"the {label} did not reach its end")
    return figure(log, name)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--root", type=Path, default=ROOT,
                        help="folder holding rtl/ and benches/")
    parser.add_argument("--out", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "seqbench")))
    args = parser.parse_args()
    root = args.root.resolve()
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)

    figures = []
    try:
        for label, top, sources, name in BENCHES:
            figures.append((name, run_bench(root, out, label, top, sources, name)))
    except BenchError as error:
        print(f"seq: FAILED: {error}", flush=True)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
