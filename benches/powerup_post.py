#!/usr/bin/env python3
"""Power-up figures: the search, and the swing and tail current once done has risen."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import calib_post  # noqa: E402
import measure  # noqa: E402

NAMES = ["v(vdd)", "v(clk)", "v(en)", "v(lo_p)", "v(lo_n)", "v(done)", "v(fail)",
         "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)",
         "v(xana.hold)", "v(cmp_en)", "v(det_rst)", "i(vtap)"]
SEARCHED = (-9e-9, -1e-9)
AFTER = (5e-9, 100e-9)


def mean(time, signal, start, stop):
    return float(np.mean(measure.window(time, signal, start, stop)[1]))


def cycle_swings(time, signal, start, stop):
    """Peak of each cycle in the window, or the largest value where nothing oscillates."""
    try:
        return measure.cycle_peaks(time, signal, start, stop)[:, 1]
    except measure.MeasureError:
        return np.array([float(np.max(np.abs(measure.window(time, signal, start, stop)[1])))])


def powerup_figures(time, v):
    vdd = float(v["v(vdd)"][-1])
    start = measure.first_crossing(time, v["v(en)"], vdd / 2)
    if not calib_post.logic_level(v["v(done)"], vdd):
        raise measure.MeasureError("done never rose")
    done = measure.first_crossing(time, v["v(done)"], vdd / 2, after=start)
    if time[-1] < done + AFTER[1]:
        raise measure.MeasureError(f"the run ends {1e9 * (time[-1] - done):.1f} ns after done")
    lo = v["v(lo_p)"] - v["v(lo_n)"]
    tail = v["i(vtap)"]
    searched = mean(time, tail, done + SEARCHED[0], done + SEARCHED[1])
    if searched <= 0:
        raise measure.MeasureError("no tail current before done")
    after = mean(time, tail, done + AFTER[0], done + AFTER[1])
    swings = cycle_swings(time, lo, done + AFTER[0], done + AFTER[1])
    figures = {
        "fail": calib_post.logic_level(v["v(fail)"], vdd),
        "code": sum(calib_post.logic_level(v[f"v(code{bit})"], vdd) << bit for bit in range(5)),
        "cycles": measure.count_edges(time, v["v(clk)"], vdd / 2, start, done),
        "en_ns": 1e9 * start,
        "swing_mv": 1e3 * float(np.mean(swings)),
        "swing_after_min_mv": 1e3 * float(np.min(swings)),
        "swing_after_max_mv": 1e3 * float(np.max(swings)),
        "tail_searched_ma": 1e3 * searched,
        "tail_after_ma": 1e3 * after,
        "tail_hold": after / searched,
    }
    # below this the crossings are numerical noise, and there is no frequency to give
    if figures["swing_after_min_mv"] >= calib_post.OSCILLATING_MV:
        figures["f_ghz"] = measure.frequency(time, lo, done + AFTER[0], done + AFTER[1]) / 1e9
    if not figures["fail"]:
        trials = calib_post.trials_settling(time, v["v(xana.hold)"], v["v(clk)"], v["v(cmp_en)"],
                                            v["v(det_rst)"], start, done, vdd)
        figures["first_fire_unsettled_pct"] = trials[0][0]
        figures["trial_unsettled_pct"] = max(share for share, _ in trials)
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, v = measure.read_wrdata(folder / "powerup.txt", NAMES)
    measure.print_figures(powerup_figures(time, v))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"powerup_post: {error}")
