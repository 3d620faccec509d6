#!/usr/bin/env python3
"""Model bench: fits the real-number model at one corner and compares its calibrated swing."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import calib_post  # noqa: E402
import command  # noqa: E402
import measure  # noqa: E402
import model_fit  # noqa: E402

BAND = 7


def transistor_calibration(folder, macro):
    """The whole circuit with its logic, calibrated at the band."""
    text = command.bench_deck("calib.spice", macro, {"band": BAND})
    command.run_ngspice(folder, "calib", text, ["calib.txt"])
    time, v = measure.read_wrdata(folder / "calib.txt", calib_post.NAMES)
    figures = calib_post.calib_figures(time, v)
    if not figures["done"] or figures["fail"]:
        raise measure.MeasureError("the whole-circuit calibration did not end with done and no fail")
    return figures


def main():
    folder = command.run_folder()
    macro = command.write_macro(folder)
    reference = transistor_calibration(folder, macro)
    _, params = model_fit.fit_at_corner(folder, macro)
    model = model_fit.run_model(model_fit.compile_model(folder), params, BAND)
    if model["fail"]:
        raise measure.MeasureError("the model's search ended in fail")

    error = abs(model["swing_mv"] - reference["swing_mv"]) / reference["swing_mv"]
    measure.print_figures({
        "swing_error_pct": 100 * error,
        "model_swing_mv": model["swing_mv"],
        "model_code": model["code"],
        "model_f_ghz": model["f_ghz"],
        "swing_mv": reference["swing_mv"],
        "code": reference["code"],
        "f_ghz": reference["f_ghz"],
        "r_top_ohm": params["r_top"],
        "detector_gain": params["gain"],
        "cmp_offset_mv": 1e3 * params["cmp_offset"],
    })


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"model: {error}")
