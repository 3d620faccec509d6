#!/usr/bin/env python3
"""Capacitance a side of the drawn band bank at 4 GHz in differential drive, from bank_mismatch."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

BANDS = (0, 7)
SIDES = (1, 2)
FREQUENCY = 4e9


def capacitance(frequency, susceptance):
    """Parallel capacitance of a port from its susceptance at one frequency."""
    if not math.isclose(frequency, FREQUENCY, rel_tol=1e-6):
        raise measure.MeasureError(f"the AC run is at {frequency:g} Hz, not {FREQUENCY:g}")
    farad = susceptance / (2 * math.pi * frequency)
    if farad <= 0:
        raise measure.MeasureError(f"susceptance {susceptance:g} S is not capacitive")
    return farad


def read_band(path):
    """Capacitance of x1 and of x2 from one AC run, each side driven against the other."""
    names = [f"{kind}_x{side}" for side in SIDES for kind in ("conductance", "susceptance")]
    frequency, columns = measure.read_wrdata(path, names)
    if len(frequency) != 1:
        raise measure.MeasureError(f"{path}: {len(frequency)} frequencies, expected one")
    return {side: capacitance(float(frequency[0]), float(columns[f"susceptance_x{side}"][0])) for side in SIDES}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = {}
    for band in BANDS:
        for side, farad in read_band(folder / f"bank_b{band}.txt").items():
            figures[f"c_b{band}_x{side}_ff"] = 1e15 * farad
    measure.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"bank_mismatch_post: {error}")
