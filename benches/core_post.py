#!/usr/bin/env python3
"""Band margin of the drawn core: band 7 over 4.1 GHz and band 0 under 3.9 GHz."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

BANDS = (0, 7)
CODES = (0, 31)
SETTLED = (16e-9, 24e-9)
LOW_EDGE, HIGH_EDGE = 3.9e9, 4.1e9


def band_margin_mhz(freq):
    """Least of (band 7 - 4.1 GHz) and (3.9 GHz - band 0) over the codes, in MHz."""
    margins = [freq[(7, code)] - HIGH_EDGE for code in CODES] + [LOW_EDGE - freq[(0, code)] for code in CODES]
    return min(margins) / 1e6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    freq = {}
    figures = {}
    for band in BANDS:
        for code in CODES:
            time, v = measure.read_wrdata(folder / f"core_b{band}_c{code}.txt", ["v(xlo.x1)", "v(xlo.x2)"])
            freq[(band, code)] = measure.frequency(time, v["v(xlo.x1)"] - v["v(xlo.x2)"], *SETTLED)
            figures[f"f_b{band}_c{code}_ghz"] = freq[(band, code)] / 1e9
    figures["band_margin_mhz"] = band_margin_mhz(freq)
    measure.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"core_post: {error}")
