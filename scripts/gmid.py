#!/usr/bin/env python3
"""gm/ID tables from ngspice"""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

DEVICES = {
    "nfet_01v8_lvt": ("n", [0.35, 0.5, 1.0, 2.0, 4.0]),
    "nfet_01v8": ("n", [0.15, 0.5, 1.0, 2.0, 4.0]),
    "pfet_01v8": ("p", [0.15, 0.5, 1.0, 2.0, 4.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0, 2.0, 4.0]),
}
CORNERS = {"tt": 27, "ss": 0, "ff": 85}
WIDTH = 5.0
VDS = 0.9
COLUMNS = ["l_um", "vgs", "vds", "id_per_w", "gm_id", "gm_gds", "ft_hz", "vdsat_v"]


def deck(device, corner, folder):
    polarity, lengths = DEVICES[device]
    kit = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    sign = 1 if polarity == "n" else -1
    lines = [f"* gm/ID sweep {device} {corner}", f".lib {kit} {corner}", f".temp {CORNERS[corner]}",
             f"vd d 0 {sign * VDS}", "vg g 0 0"]
    saves, columns = ["v(g)"], ["abs(v(g))"]
    for index, length in enumerate(lengths):
        lines.append(f"x{index} d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} nf=1 ad={0.29 * WIDTH:.4g} "
                     f"as={0.29 * WIDTH:.4g} pd={2 * (WIDTH + 0.29):.4g} ps={2 * (WIDTH + 0.29):.4g}")
        path = f"m.x{index}.msky130_fd_pr__{device}"
        quantities = [f"@{path}[{name}]" for name in ("id", "gm", "gds", "cgg", "vdsat")]
        saves += quantities
        columns += [f"abs({quantities[0]})", quantities[1], quantities[2], quantities[3], f"abs({quantities[4]})"]
    lines += [".control", "set num_threads=1", "save " + " ".join(saves), f"dc vg 0 {sign * 1.8} {sign * 0.01}",
              "set wr_singlescale", f"wrdata {folder}/sweep.txt " + " ".join(columns), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(device, corner):
    with tempfile.TemporaryDirectory() as folder:
        deck_path = Path(folder, "sweep.sp")
        deck_path.write_text(deck(device, corner, folder))
        Path(folder, ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
        done = subprocess.run(["ngspice", "-b", str(deck_path)], capture_output=True, text=True, env=environment)
        result = Path(folder, "sweep.txt")
        if done.returncode != 0 or not result.exists() or "Error" in done.stdout:
            sys.exit(f"gmid: ngspice failed for {device} {corner}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        data = np.loadtxt(result)
    rows = []
    for index, length in enumerate(DEVICES[device][1]):
        vgs = data[:, 1]
        current, gm, gds, cgg, vdsat = (data[:, 2 + 5 * index + offset] for offset in range(5))
        keep = current > 1e-12
        rows.append(np.column_stack([
            np.full(keep.sum(), length), vgs[keep], np.full(keep.sum(), VDS), current[keep] / WIDTH,
            gm[keep] / current[keep], gm[keep] / np.maximum(gds[keep], 1e-15),
            gm[keep] / (2 * np.pi * np.maximum(np.abs(cgg[keep]), 1e-18)), vdsat[keep],
        ]))
    return np.vstack(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--device", action="append", choices=sorted(DEVICES))
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    args = parser.parse_args()
    Path(args.out).mkdir(parents=True, exist_ok=True)
    for device in args.device or DEVICES:
        for corner in args.corner or CORNERS:
            print(f"gmid: {device} at {corner}", flush=True)
            table = sweep(device, corner)
            target = Path(args.out, f"{device}_{corner}.csv")
            np.savetxt(target, table, delimiter=",", header=",".join(COLUMNS), comments="", fmt="%.6g")
            print(f"gmid: wrote {target} ({len(table)} rows)", flush=True)


if __name__ == "__main__":
    main()
