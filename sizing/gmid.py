#!/usr/bin/env python3
"""Build gm/ID tables of nfet_01v8 and pfet_01v8 from ngspice DC sweeps."""

import argparse
import csv
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

# name, kit section, vdd, temperature
CORNERS = [("tt", "tt", 1.8, 27.0), ("slow", "ss", 1.7, -20.0), ("fast", "ff", 1.9, 85.0)]
LENGTHS = [0.15, 0.25, 0.5, 1.0]
WIDTH = 4.0
STEP = 0.01
QUANTITIES = ["id", "gm", "gds", "cgg"]
COLUMNS = ["device", "l_um", "vgs", "id_per_w", "gm_id", "ft_ghz", "gm_gds", "cgg_per_w_ff"]


def deck(section, vdd, temp):
    """One deck sweeps every length of both devices against one gate source."""
    lines = [f"gm/ID sweep at {section}", f".lib {KIT_LIB} {section}", f".temp {temp}"]
    saves = []
    for index, length in enumerate(LENGTHS):
        junction = f"ad={WIDTH * 0.29:.3f} as={WIDTH * 0.29:.3f} pd={2 * WIDTH + 0.58:.3f} ps={2 * WIDTH + 0.58:.3f}"
        lines.append(f"xn{index} dn g 0 0 sky130_fd_pr__nfet_01v8 w={WIDTH} l={length} {junction}")
        lines.append(f"xp{index} dp gp 0 0 sky130_fd_pr__pfet_01v8 w={WIDTH} l={length} {junction}")
        for name, model in ((f"xn{index}", "nfet"), (f"xp{index}", "pfet")):
            for quantity in QUANTITIES:
                saves.append(f"@m.{name}.msky130_fd_pr__{model}_01v8[{quantity}]")
    # pfets see the mirrored voltages with source and body at ground
    lines += [f"vg g 0 0", f"egp gp 0 g 0 -1", f"vdn dn 0 {vdd / 2}", f"vdp dp 0 {-vdd / 2}"]
    lines += [".control", "set num_threads=1", "save " + " ".join(saves),
              f"dc vg 0 {vdd} {STEP}", "set wr_singlescale", "set wr_vecnames",
              "wrdata sweep.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path, vdd):
    """Columns of the wrdata file, keyed by the saved vector names."""
    with open(path) as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[1] != len(header):
        raise ValueError(f"{path}: {len(header)} names for {data.shape[1]} columns")
    table = {name: data[:, column] for column, name in enumerate(header)}
    expected = int(round(vdd / STEP)) + 1
    if data.shape[0] != expected:
        raise ValueError(f"{path}: {data.shape[0]} sweep points, expected {expected}")
    return table


def tabulate(table, vdd):
    """Rows of gm/ID, ID/W, fT and intrinsic gain, per device and length."""
    vgs = np.round(np.arange(0.0, vdd + STEP / 2, STEP), 4)
    rows = []
    for index, length in enumerate(LENGTHS):
        for name, model in ((f"xn{index}", "nfet"), (f"xp{index}", "pfet")):
            prefix = f"@m.{name}.msky130_fd_pr__{model}_01v8"
            current = np.abs(table[f"{prefix}[id]"])
            gm = np.abs(table[f"{prefix}[gm]"])
            gds = np.abs(table[f"{prefix}[gds]"])
            cgg = np.abs(table[f"{prefix}[cgg]"])
            for point in range(len(vgs)):
                if current[point] < 1e-12:
                    continue
                rows.append({
                    "device": model, "l_um": length, "vgs": vgs[point],
                    "id_per_w": current[point] / WIDTH,
                    "gm_id": gm[point] / current[point],
                    "ft_ghz": gm[point] / (2 * math.pi * cgg[point]) / 1e9 if cgg[point] > 0 else 0.0,
                    "gm_gds": gm[point] / gds[point] if gds[point] > 0 else 0.0,
                    "cgg_per_w_ff": cgg[point] / WIDTH * 1e15,
                })
    return rows


def lookup(rows, device, length, gm_id):
    """Current density and fT where a device of this length reaches gm_id."""
    points = sorted((row for row in rows if row["device"] == device and row["l_um"] == length),
                    key=lambda row: row["gm_id"])
    if not points or not points[0]["gm_id"] <= gm_id <= points[-1]["gm_id"]:
        raise ValueError(f"gm/ID {gm_id} is outside the {device} table at L = {length}")
    ratio = [row["gm_id"] for row in points]
    return {key: float(np.interp(gm_id, ratio, [row[key] for row in points]))
            for key in ("id_per_w", "ft_ghz", "gm_gds", "cgg_per_w_ff", "vgs")}


def run(out_dir):
    out_dir.mkdir(parents=True, exist_ok=True)
    for name, section, vdd, temp in CORNERS:
        with tempfile.TemporaryDirectory(dir=out_dir) as work:
            (Path(work) / "sweep.sp").write_text(deck(section, vdd, temp))
            result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, capture_output=True, text=True)
            if result.returncode != 0 or not (Path(work) / "sweep.txt").exists():
                sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
                raise RuntimeError(f"ngspice failed at corner {name}")
            rows = tabulate(read_sweep(Path(work) / "sweep.txt", vdd), vdd)
        with open(out_dir / f"{name}.csv", "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=COLUMNS)
            writer.writeheader()
            writer.writerows(rows)
        print(f"{name}: {len(rows)} rows in {out_dir / (name + '.csv')}")


def read_table(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return [{key: (value if key == "device" else float(value)) for key, value in row.items()} for row in rows]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/gmid"))
    parser.add_argument("--show", nargs=3, metavar=("DEVICE", "L_UM", "GM_ID"),
                        help="print the table entry of one device, e.g. nfet 0.15 12")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    if args.show:
        device, length, gm_id = args.show
        entry = lookup(read_table(args.out / f"{args.corner}.csv"), device, float(length), float(gm_id))
        print(" ".join(f"{key} = {value:.4g}" for key, value in entry.items()))
        return
    run(args.out)


if __name__ == "__main__":
    main()
