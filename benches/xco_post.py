#!/usr/bin/env python3
"""Frequency advantage of the BFO over the cross-coupled oscillator of the same windings."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

SETTLED = (20e-9, 30e-9)
RUNS = {0: ("bfo7", "x1", "x2"), 1: ("xco", "a", "b"), 2: ("bfo3", "x1", "x2"),
        3: ("xco3", "a", "b"), 4: ("open", "x1", "x2")}


def advantage_pct(f_bfo, f_xco):
    return 100.0 * (f_bfo / f_xco - 1.0)


def xco_figures(freq):
    return {
        "f_bfo_ghz": freq["bfo7"],
        "f_xco_ghz": freq["xco"],
        "advantage_pct": advantage_pct(freq["bfo7"], freq["xco"]),
        "f_bfo_band3_ghz": freq["bfo3"],
        "f_xco_band3_ghz": freq["xco3"],
        "advantage_band3_pct": advantage_pct(freq["bfo3"], freq["xco3"]),
        "f_open_ghz": freq["open"],
        "open_advantage_pct": advantage_pct(freq["open"], freq["xco"]),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    freq = {}
    for run, (name, p, n) in RUNS.items():
        time, v = measure.read_wrdata(folder / f"xco_run{run}.txt", [f"v({p})", f"v({n})"])
        freq[name] = measure.frequency(time, v[f"v({p})"] - v[f"v({n})"], *SETTLED) / 1e9
    measure.print_figures(xco_figures(freq))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"xco_post: {error}")
