#!/usr/bin/env python3
"""CPU and wall time of one run of each bench, alone on one core, at the typical corner."""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# One run of a bench whose rows sweep a parameter
ONE_RUN = {"calib": ["--at", "band=0"], "startup": ["--at", "band=0"]}


def benches(config):
    with open(ROOT / config, "rb") as handle:
        return [bench["name"] for bench in tomllib.load(handle).get("bench", [])]


def timed(config, bench):
    out = ROOT / "build/times" / f"{Path(config).stem}_{bench}"
    command = ["/usr/bin/time", "-f", "times %U %e", "signoff", "sim", config, bench,
               "--corner", "tt", "--samples", "0", "-j", "1", "--out", str(out), *ONE_RUN.get(bench, [])]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    match = re.search(r"^times ([\d.]+) ([\d.]+)$", result.stderr, re.M)
    # a missed row also ends the command with 1; a run without figures is a failure
    figures = re.search(rf"^{bench} tt[^:]*: \w+=", result.stdout, re.M)
    if result.returncode not in (0, 1) or not match or not figures:
        raise RuntimeError(f"{bench} did not run cleanly:\n{result.stdout[-1500:]}\n{result.stderr[-1500:]}")
    return float(match[1]), float(match[2])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("configs", nargs="+")
    arguments = parser.parse_args()
    print("| Configuration | Bench | CPU (s) | Wall (s) |")
    print("|---|---|---|---|")
    for config in arguments.configs:
        for bench in benches(config):
            cpu, wall = timed(config, bench)
            print(f"| {Path(config).stem} | {bench} | {cpu:.0f} | {wall:.0f} |", flush=True)


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as error:
        sys.exit(f"times: {error}")
