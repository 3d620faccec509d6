#!/usr/bin/env python3
"""Start, frequency and mode of one oscillator of the cross-coupled comparison."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import xco_post  # noqa: E402

NODES = {"bfo": ["v(x1)", "v(x2)", "v(y1)", "v(y2)"], "xco": ["v(a)", "v(b)"]}


def width_figures(topology, time, v):
    stop = float(v["v(stop)"][-1])
    window = (stop - 20e-9, stop)
    if topology == "bfo":
        core = v["v(x1)"] - v["v(x2)"]
        load = v["v(y1)"] - v["v(y2)"]
    else:
        core = load = v["v(a)"] - v["v(b)"]
    figures = xco_post.oscillation(time, load, core, window)
    t, current = measure.window(time, v["itail"], *window)
    figures["tail_ma"] = 1e3 * float(np.trapezoid(current, t) / (t[-1] - t[0]))
    if figures["started"]:
        if topology == "bfo":
            figures["mode_phase_deg"] = xco_post.mode_phase_deg(time, core, load, window)
        else:
            figures["balance"] = xco_post.balance(time, v["v(a)"], v["v(b)"], window)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("topology", choices=sorted(NODES))
    topology = parser.parse_args().topology
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{topology}_width.txt"
    time, v = measure.read_wrdata(path, ["v(stop)", *NODES[topology], "itail"])
    measure.print_figures(width_figures(topology, time, v))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"xco_width_post: {error}")
