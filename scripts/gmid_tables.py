#!/usr/bin/env python3
"""gm/ID tables for sg13_lv devices.

Sweeps VGS of sg13_lv_nmos and sg13_lv_pmos in ngspice at the locked corners and
several lengths, and writes one CSV a corner and device into build/tables/:
L, VGS, ID/W, gm/ID, gm*ro, fT and VTH. With --plot it also draws the gm/ID curves.
"""
import argparse
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"

# Corners as locked: name, process, supply, temperature
CORNERS = [
    ("typ", "tt", 1.2, 27),
    ("slow", "ss", 1.08, 85),
    ("slow_cold", "ss", 1.08, -40),
    ("fast", "ff", 1.32, -40),
]
LENGTHS_UM = [0.13, 0.26, 0.5, 1.0, 2.0, 4.0]
WIDTH_UM = 10.0
DEVICES = ("nmos", "pmos")


def deck(device, process, vdd, temp, length_um, out):
    """One DC sweep of VGS at VDS = VDD/2, with the operating-point values saved."""
    w = WIDTH_UM * 1e-6
    l = length_um * 1e-6
    area = w * 0.34e-6
    perim = 2 * (w + 0.34e-6)
    dev = f"n.xm.nsg13_lv_{device}"
    if device == "nmos":
        body = f"XM d g 0 0 sg13_lv_nmos w={w} l={l} as={area} ad={area} ps={perim} pd={perim}"
        vd, sweep = vdd / 2, f"dc VG 0 {vdd} 0.01"
    else:
        body = f"XM d g 0 0 sg13_lv_pmos w={w} l={l} as={area} ad={area} ps={perim} pd={perim}"
        vd, sweep = -vdd / 2, f"dc VG 0 {-vdd} -0.01"
    quantities = ["ids", "gm", "gds", "cgg", "vth"]
    saves = " ".join(f"@{dev}[{q}]" for q in quantities)
    return f"""* gm/ID sweep {device} L={length_um}u
.lib {MODELS}/cornerMOSlv.lib mos_{process}
.temp {temp}
VG g 0 0
VD d 0 {vd}
{body}
.save {saves}
.control
set wr_singlescale
set wr_vecnames
{sweep}
wrdata {out} {saves}
.endc
.end
"""


def sweep(device, process, vdd, temp, length_um, workdir):
    name = f"{device}_{process}_{temp}_{length_um}"
    out = workdir / f"{name}.dat"
    sp = workdir / f"{name}.sp"
    sp.write_text(deck(device, process, vdd, temp, length_um, out.name))
    env = dict(os.environ, PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", sp.name], cwd=workdir, env=env,
                         capture_output=True, text=True, timeout=300)
    if run.returncode != 0 or not out.exists():
        sys.exit(f"ngspice failed on {sp}:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    data = np.loadtxt(out, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 6:
        sys.exit(f"unexpected columns in {out}")
    vgs, ids, gm, gds, cgg, vth = data.T
    return np.abs(vgs), np.abs(ids), np.abs(gm), np.abs(gds), np.abs(cgg), np.abs(vth)


def table(device, corner, workdir):
    name, process, vdd, temp = corner
    rows = []
    for length_um in LENGTHS_UM:
        vgs, ids, gm, gds, cgg, vth = sweep(device, process, vdd, temp, length_um, workdir)
        keep = ids > 1e-12
        for k in np.flatnonzero(keep):
            rows.append((length_um, vgs[k], ids[k] / WIDTH_UM, gm[k] / ids[k],
                         gm[k] / gds[k], gm[k] / (2 * math.pi * cgg[k]), vth[k]))
    return np.array(rows)


def plot(tables, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for ax, device in zip(axes, DEVICES):
        data = tables[("typ", device)]
        for length_um in (0.13, 0.5, 2.0):
            sel = data[:, 0] == length_um
            ax.semilogx(data[sel, 2], data[sel, 3], label=f"L = {length_um} um")
        ax.set_title(f"sg13_lv_{device}, typical, 27 C")
        ax.set_xlabel("ID/W (A/um)")
        ax.set_xlim(1e-9, 1e-3)
        ax.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("gm/ID (1/V)")
    axes[0].legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--plot", help="PNG of the typical gm/ID curves")
    args = parser.parse_args()

    out = Path(args.out)
    work = out / "runs"
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", work / ".spiceinit")

    tables = {}
    header = "l_um,vgs_v,id_per_w_a_um,gm_id_1_v,gm_ro,ft_hz,vth_v"
    for corner in CORNERS:
        for device in DEVICES:
            print(f"tables: {device} at {corner[0]}", flush=True)
            data = table(device, corner, work)
            tables[(corner[0], device)] = data
            path = out / f"{corner[0]}_{device}.csv"
            np.savetxt(path, data, delimiter=",", header=header, comments="",
                       fmt=["%.2f", "%.3f", "%.4e", "%.3f", "%.2f", "%.4e", "%.4f"])
    print(f"tables: wrote {len(tables)} files into {out}")
    if args.plot:
        plot(tables, args.plot)


if __name__ == "__main__":
    main()
