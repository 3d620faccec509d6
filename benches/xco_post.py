#!/usr/bin/env python3
"""Frequency advantage of the BFO over the cross-coupled oscillator of the same parts."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

SETTLED = (30e-9, 40e-9)
PAIRS = {"bfo3": ("xbfo3.x1", "xbfo3.x2"), "bfo7": ("xbfo7.x1", "xbfo7.x2"),
         "xco3": ("a3", "b3"), "xcon": ("an", "bn")}


def advantage_pct(f_bfo, f_xco):
    return 100.0 * (f_bfo / f_xco - 1.0)


def main():
    names = [f"v({node})" for pair in PAIRS.values() for node in pair]
    time, v = measure.read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "xco.txt", names)
    freq = {name: measure.frequency(time, v[f"v({p})"] - v[f"v({n})"], *SETTLED) / 1e9
            for name, (p, n) in PAIRS.items()}
    measure.print_figures({
        "f_bfo_ghz": freq["bfo3"],
        "f_xco_ghz": freq["xco3"],
        "advantage_pct": advantage_pct(freq["bfo3"], freq["xco3"]),
        "f_bfo_band7_ghz": freq["bfo7"],
        "f_xco_nobank_ghz": freq["xcon"],
        "advantage_nobank_pct": advantage_pct(freq["bfo7"], freq["xcon"]),
    })


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"xco_post: {error}")
