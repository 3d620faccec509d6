#!/usr/bin/env python3
"""Calibration figures: swing, code, cycles, power and frequency after the search."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

NAMES = ["v(vdd)", "v(clk)", "v(en)", "v(lo_p)", "v(lo_n)", "v(done)", "v(fail)",
         "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)",
         "v(xlo.xana.hold)", "v(xlo.cmp_en)", "v(xlo.det_rst)", "i(vsup)"]
END_WINDOW = 20e-9
OSCILLATING_MV = 10


def logic_level(signal, vdd):
    level = float(signal[-1])
    if abs(level - vdd / 2) < 0.3 * vdd:
        raise measure.MeasureError(f"a logic output ends at {level:.2f} V, neither low nor high")
    return int(level > vdd / 2)


def firing_settling(time, hold, clk, det_rst, enable, vdd):
    """Share of a trial's acquisition step still missing when the comparator decides, in %,
    and the hold voltage still missing then.

    The comparator decides on the first clk edge inside cmp_en, and its kickback moves hold
    at once, so every reading is taken before that edge. Each reading is hold averaged over
    one whole clk period, because the clock couples a ripple onto hold that differs between
    its high and low phases. The three readings end at the deciding edge and one and two
    periods before it; the settled level is the exponential through them, and the step runs
    from the end of the trial's detector reset to that level.
    """
    edges = measure.crossings(time, clk, vdd / 2)
    if len(edges) < 3:
        raise measure.MeasureError("fewer than three clk edges")
    period = float(np.median(np.diff(edges)))
    decide = measure.first_crossing(time, clk, vdd / 2, after=enable) - 0.1e-9
    released = crossings_before(time, det_rst, vdd / 2, enable)
    if decide - 3 * period < released - 0.5e-9:
        raise measure.MeasureError("a firing comes too soon after its detector reset to judge it")

    def mean_before(moment):
        return float(np.mean(measure.window(time, hold, moment - period, moment)[1]))

    early, middle, last = (mean_before(decide - k * period) for k in (2, 1, 0))
    change, previous = last - middle, middle - early
    ratio = change / previous if previous != 0 else 0.0
    # a hold that no longer falls towards a level still owes at least its last change
    remaining = change * ratio / (1 - ratio) if 0 <= ratio < 1 else abs(change)
    step = last + remaining - float(np.interp(released, time, hold))
    if abs(step) < 1e-6:
        raise measure.MeasureError("hold did not move during a trial")
    return 100.0 * abs(remaining / step), abs(remaining)


def trials_settling(time, hold, clk, cmp_en, det_rst, start, stop, vdd):
    """Unsettled share and missing voltage of every firing of the search, in order."""
    firings = measure.crossings(time, cmp_en, vdd / 2)
    firings = firings[(firings > start) & (firings < stop)]
    if len(firings) == 0:
        raise measure.MeasureError("the comparator never fired during the search")
    return [firing_settling(time, hold, clk, det_rst, float(enable), vdd) for enable in firings]


def crossings_before(time, signal, level, moment):
    falls = measure.crossings(time, signal, level, rising=False)
    falls = falls[falls < moment]
    if len(falls) == 0:
        raise measure.MeasureError("no detector reset before a firing")
    return float(falls[-1])


def calib_figures(time, v):
    vdd = float(v["v(vdd)"][-1])
    start = measure.first_crossing(time, v["v(en)"], vdd / 2)
    done = logic_level(v["v(done)"], vdd)
    stop = measure.first_crossing(time, v["v(done)"], vdd / 2, after=start) if done else time[-1]
    window = (time[-1] - END_WINDOW, time[-1])
    lo = v["v(lo_p)"] - v["v(lo_n)"]
    code = sum(logic_level(v[f"v(code{bit})"], vdd) << bit for bit in range(5))
    figures = {
        "done": done,
        "fail": logic_level(v["v(fail)"], vdd),
        "code": code,
        "cycles": measure.count_edges(time, v["v(clk)"], vdd / 2, start, stop),
        "power_mw": 1e3 * measure.mean_power(time, v["i(vsup)"], vdd, *window),
    }
    try:
        figures["swing_mv"] = 1e3 * measure.amplitude(time, lo, *window)
    except measure.MeasureError:
        figures["swing_mv"] = 1e3 * float(np.max(np.abs(measure.window(time, lo, *window)[1])))
    # below this the crossings are numerical noise, and there is no frequency to give
    if figures["swing_mv"] >= OSCILLATING_MV:
        figures["f_ghz"] = measure.frequency(time, lo, *window) / 1e9
    # a failed search need not have moved the detector at all (no ibias, say)
    if done and not figures["fail"]:
        trials = trials_settling(time, v["v(xlo.xana.hold)"], v["v(clk)"], v["v(xlo.cmp_en)"],
                                 v["v(xlo.det_rst)"], start, stop, vdd)
        shares = [share for share, _ in trials]
        figures["first_fire_unsettled_pct"] = shares[0]
        figures["trial_unsettled_pct"] = max(shares)
        figures["worst_trial"] = 1 + shares.index(max(shares))
        figures["trial_missing_mv"] = 1e3 * max(missing for _, missing in trials)
    return figures


def main():
    time, v = measure.read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "calib.txt", NAMES)
    measure.print_figures(calib_figures(time, v))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"calib_post: {error}")
