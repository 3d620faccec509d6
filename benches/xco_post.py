#!/usr/bin/env python3
"""Frequency advantage of the BFO over the cross-coupled oscillator of the same windings."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

# Both oscillators at their highest frequency are judged over the last 20 ns of an 80 ns
# run; the earlier readings, which settle in a few ns, over 20 to 30 ns of a 30 ns run.
LAST = (60e-9, 80e-9)
EARLIER = (20e-9, 30e-9)
STARTED_MV = 100
# A tank ringing down from the enable kick, or losing to its other mode, shrinks faster than
# this from the first to the second half of the window; a running oscillator that is still
# settling shrinks by about a fifth at most.
HELD_RATIO = 0.75
RUNS = {0: "bfo", 1: "xco", 2: "bfo7", 3: "bfo3", 4: "xco3"}
TANKS = {"bfo": ("x1", "x2", "y1", "y2"), "xco": ("a", "b", "a", "b")}


class NotStarted(measure.MeasureError):
    pass


def advantage_pct(f_bfo, f_xco):
    return 100.0 * (f_bfo / f_xco - 1.0)


def covered(time, window):
    """Refuse a run that stopped before the end of its window."""
    if time[-1] < window[1] * (1 - 1e-6):
        raise measure.MeasureError(f"the run ends at {time[-1] * 1e9:.2f} ns, before {window[1] * 1e9:.0f} ns")


def swing_mv(time, tank, window):
    """Settled differential amplitude, 0 where the tank does not cross zero."""
    covered(time, window)
    try:
        return 1e3 * measure.amplitude(time, tank, *window)
    except measure.MeasureError:
        return 0.0


def oscillation(time, load_tank, core_tank, window):
    """Swing on the tank that drives the load stage, and the frequency of the core tank.

    Both topologies are judged alike: started means at least STARTED_MV over the window,
    with the second half of the window at least HELD_RATIO of the first.
    """
    swing = swing_mv(time, load_tank, window)
    middle = (window[0] + window[1]) / 2
    first = swing_mv(time, load_tank, (window[0], middle))
    ratio = swing_mv(time, load_tank, (middle, window[1])) / first if first > 0 else 0.0
    figures = {"started": int(swing >= STARTED_MV and ratio >= HELD_RATIO), "swing_mv": swing,
               "swing_ratio": ratio}
    if figures["started"]:
        figures["f_ghz"] = measure.frequency(time, core_tank, *window) / 1e9
        figures["period_spread_pct"] = period_spread_pct(time, core_tank, window)
    return figures


def period_spread_pct(time, tank, window):
    """Longest less shortest cycle over the mean, a few tenths of a percent for one clean mode.

    Where both modes of the BFO are present the zero crossings come irregularly and the
    crossing count no longer gives the frequency of either.
    """
    covered(time, window)
    periods = np.diff(measure.crossings(*measure.window(time, tank, *window)))
    if len(periods) < 2:
        raise measure.MeasureError("fewer than three rising crossings: no oscillation")
    return 100.0 * (periods.max() - periods.min()) / periods.mean()


def mode_phase_deg(time, core_tank, buffer_tank, window):
    """Phase of the buffer tank against the core tank, 0 to 180; under 90 in the lower mode."""
    covered(time, window)
    return abs(measure.phase_deg(time, core_tank, buffer_tank, *window))


def balance(time, end_a, end_b, window):
    """Smaller over larger single-ended swing of the two tank ends, 1 for a balanced tank."""
    covered(time, window)
    swings = []
    for end in (end_a, end_b):
        t, v = measure.window(time, end, *window)
        swings.append(measure.amplitude(t, v - np.mean(v), t[0], t[-1]))
    return min(swings) / max(swings)


def tail_ma(time, current, window):
    """Mean tail current over the window, in mA."""
    covered(time, window)
    t, i = measure.window(time, current, *window)
    return 1e3 * float(np.trapezoid(i, t) / (t[-1] - t[0]))


def tanks(folder, run, topology):
    core_p, core_n, load_p, load_n = TANKS[topology]
    names = sorted({f"v({node})" for node in (core_p, core_n, load_p, load_n)}) + ["itail_" + topology]
    time, v = measure.read_wrdata(folder / f"xco_run{run}.txt", names)
    core = v[f"v({core_p})"] - v[f"v({core_n})"]
    load = v[f"v({load_p})"] - v[f"v({load_n})"]
    return time, core, load, v


def started(name, figures):
    if not figures["started"]:
        raise NotStarted(f"{name} did not start: {figures['swing_mv']:.1f} mV over the window, "
                         f"{figures['swing_ratio']:.2f} of it held")
    return figures


def xco_figures(folder):
    time, core, load, v = tanks(folder, 0, "bfo")
    bfo = started("the bare BFO", oscillation(time, load, core, LAST))
    bfo_phase = mode_phase_deg(time, core, load, LAST)
    bfo_tail = tail_ma(time, v["itail_bfo"], LAST)

    time, core, load, v = tanks(folder, 1, "xco")
    xco = started("the cross-coupled oscillator", oscillation(time, load, core, LAST))
    xco_balance = balance(time, v["v(a)"], v["v(b)"], LAST)
    xco_tail = tail_ma(time, v["itail_xco"], LAST)
    if xco_tail <= 0:
        raise measure.MeasureError("the cross-coupled oscillator draws no tail current")

    earlier = {}
    for run in (2, 3, 4):
        name = RUNS[run]
        time, core, load, _ = tanks(folder, run, "xco" if name.startswith("xco") else "bfo")
        earlier[name] = started(name, oscillation(time, load, core, EARLIER))["f_ghz"]

    return {
        "advantage_pct": advantage_pct(bfo["f_ghz"], xco["f_ghz"]),
        "f_bfo_ghz": bfo["f_ghz"],
        "f_xco_ghz": xco["f_ghz"],
        "bfo_mode_phase_deg": bfo_phase,
        "bfo_period_spread_pct": bfo["period_spread_pct"],
        "xco_period_spread_pct": xco["period_spread_pct"],
        "bfo_swing_mv": bfo["swing_mv"],
        "xco_swing_mv": xco["swing_mv"],
        "bfo_swing_ratio": bfo["swing_ratio"],
        "xco_swing_ratio": xco["swing_ratio"],
        "xco_balance": xco_balance,
        "bfo_tail_ma": bfo_tail,
        "xco_tail_ma": xco_tail,
        "tail_ratio": bfo_tail / xco_tail,
        "f_bfo_band7_ghz": earlier["bfo7"],
        "band7_advantage_pct": advantage_pct(earlier["bfo7"], xco["f_ghz"]),
        "f_bfo_band3_ghz": earlier["bfo3"],
        "f_xco_band3_ghz": earlier["xco3"],
        "band3_advantage_pct": advantage_pct(earlier["bfo3"], earlier["xco3"]),
    }


def main():
    measure.print_figures(xco_figures(Path(os.environ.get("SIGNOFF_DIR", "."))))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"xco_post: {error}")
