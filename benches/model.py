#!/usr/bin/env python3
"""Model bench: fits the real-number model at one corner and compares its calibrated swing."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import command  # noqa: E402
import measure  # noqa: E402
import model_fit  # noqa: E402
import powerup_post  # noqa: E402

BAND = 7
REFERENCE = ("swing_mv", "code", "cycles", "swing_after_min_mv", "swing_after_max_mv",
             "f_ghz", "tail_searched_ma", "tail_after_ma", "tail_hold",
             "first_fire_unsettled_pct", "trial_unsettled_pct")


def transistor_calibration(folder, macro):
    """The whole circuit with its logic, calibrated at the band from a supply ramp."""
    text = command.bench_deck("powerup.spice", macro, {"band": BAND})
    command.run_ngspice(folder, "powerup", text, ["powerup.txt"])
    time, v = measure.read_wrdata(folder / "powerup.txt", powerup_post.NAMES)
    figures = powerup_post.powerup_figures(time, v)
    if figures["fail"]:
        raise measure.MeasureError("the whole-circuit calibration ended in fail")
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
    figures = {
        "swing_error_pct": 100 * error,
        "model_swing_mv": model["swing_mv"],
        "model_code": model["code"],
        "model_f_ghz": model["f_ghz"],
        "r_top_ohm": params["r_top"],
        "detector_gain": params["gain"],
        "cmp_offset_mv": 1e3 * params["cmp_offset"],
    }
    figures.update({name: reference[name] for name in REFERENCE if name in reference})
    measure.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"model: {error}")
