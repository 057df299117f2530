#!/usr/bin/env python3
"""Run every bench at the typical corner and print what each printed.

Each bench is one `signoff sim ... --corner typ`, in its own run folder, at most
JOBS at a time. Exits non-zero if any run could not be made.
"""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

JOBS = int(os.environ.get("JOBS", "4"))


def run(config, bench):
    log = Path("build/typ") / f"{bench}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    print(f"typ: {bench} started", flush=True)
    done = subprocess.run(["signoff", "sim", config, bench, "--corner", "typ"],
                          capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    print(f"typ: {bench} finished (exit {done.returncode})", flush=True)
    return bench, done.returncode, done.stdout.strip().splitlines()


def main():
    config, benches = sys.argv[1], sys.argv[2:]
    if not benches:
        sys.exit("usage: typ_table.py CONFIG BENCH...")
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(lambda bench: run(config, bench), benches))

    failed = 0
    print("\n# Typical corner, schematic\n")
    for bench, code, lines in results:
        print(f"## {bench}")
        for line in lines:
            print(f"    {line}")
        if code != 0 or not lines:
            failed += 1
    if failed:
        sys.exit(f"typ: {failed} bench runs failed; logs in build/typ/")


if __name__ == "__main__":
    main()
