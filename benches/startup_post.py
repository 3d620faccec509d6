#!/usr/bin/env python3
"""Start-up figures: time to 90% of the settled amplitude and the settled mode."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

SETTLED = (90e-9, 110e-9)
OSCILLATING = 10e-3
RING_FLOOR = 10e-6
RING_WINDOW = 1e-9


def ring_window(time, core, buffer, start):
    """Last 1 ns window after enable in which both tanks still ring above the floor.

    By then the faster-decaying mode has gone, so the window shows the mode that the
    loop favours even when it cannot sustain it.
    """
    last = None
    begin = start + RING_WINDOW / 2
    while begin + RING_WINDOW <= time[-1]:
        try:
            ringing = min(measure.amplitude(time, core, begin, begin + RING_WINDOW),
                          measure.amplitude(time, buffer, begin, begin + RING_WINDOW)) >= RING_FLOOR
        except measure.MeasureError:
            ringing = False
        if not ringing:
            break
        last = (begin, begin + RING_WINDOW)
        begin += RING_WINDOW / 2
    if last is None:
        raise measure.MeasureError("the tanks never rang after enable")
    return last


def startup_figures(time, en, core, buffer, vdd):
    """t90 from the en pin at half supply, on the buffer tank that the mixer sees.

    A tank that does not start has no t90; its mode is read from the ring-down instead.
    """
    start = measure.first_crossing(time, en, vdd / 2)
    try:
        settled = measure.amplitude(time, buffer, *SETTLED)
    except measure.MeasureError:
        settled = 0.0
    if settled < OSCILLATING:
        window = ring_window(time, core, buffer, start)
        return {
            "oscillating": 0,
            "mode_phase_deg": abs(measure.phase_deg(time, core, buffer, *window)),
            "f_ghz": measure.frequency(time, core, *window) / 1e9,
        }
    return {
        "oscillating": 1,
        "t90_ns": 1e9 * measure.settle_time(time, buffer, start, settled),
        "mode_phase_deg": abs(measure.phase_deg(time, core, buffer, *SETTLED)),
        "swing_floor_mv": 1e3 * settled,
        "f_ghz": measure.frequency(time, core, *SETTLED) / 1e9,
    }


def main():
    names = ["v(vdd)", "v(en)", "v(xlo.xana.x1)", "v(xlo.xana.x2)", "v(lo_p)", "v(lo_n)"]
    time, v = measure.read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "startup.txt", names)
    vdd = float(v["v(vdd)"][-1])
    measure.print_figures(startup_figures(time, v["v(en)"], v["v(xlo.xana.x1)"] - v["v(xlo.xana.x2)"],
                                          v["v(lo_p)"] - v["v(lo_n)"], vdd))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"startup_post: {error}")
