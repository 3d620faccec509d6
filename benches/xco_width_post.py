#!/usr/bin/env python3
"""Whether the cross-coupled oscillator starts, with its frequency and swing once settled."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

SETTLED = (50e-9, 60e-9)
STARTED_MV = 100


def main():
    time, v = measure.read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "xco_width.txt", ["v(a)", "v(b)"])
    tank = v["v(a)"] - v["v(b)"]
    try:
        swing = 1e3 * measure.amplitude(time, tank, *SETTLED)
    except measure.MeasureError:
        swing = 0.0
    figures = {"started": int(swing >= STARTED_MV), "swing_mv": swing}
    if swing >= STARTED_MV:
        figures["f_ghz"] = measure.frequency(time, tank, *SETTLED) / 1e9
    measure.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"xco_width_post: {error}")
