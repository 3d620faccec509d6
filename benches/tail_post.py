#!/usr/bin/env python3
"""Tail figures: current noise at 1 MHz, pushing, their FM term, and the filter join."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

BANDS = (0, 7)
CODES = (0, 8, 16, 31)
NOISE_CODES = (8, 16, 31)
TARGET = 0.585        # differential swing that vref sets, V
SETTLED = (16e-9, 24e-9)
OFFSET = 1e6
DONE = 330e-9
LATE = (43.3e-6, 43.5e-6)


def spot_noise(path, frequency=OFFSET):
    """Output noise density at one frequency from an ngspice noise spectrum, log-log interpolated."""
    freq, columns = measure.read_wrdata(path, ["onoise_spectrum"])
    density = columns["onoise_spectrum"]
    if not (freq[0] <= frequency <= freq[-1]) or np.any(density <= 0):
        raise measure.MeasureError(f"{path}: no positive noise at {frequency:g} Hz")
    return float(np.exp(np.interp(math.log(frequency), np.log(freq), np.log(density))))


def calibrated_segment(swings, target=TARGET):
    """Index of the code segment whose swings bracket the target, and the code estimate.

    The swing is interpolated linearly between the run codes; a target outside the
    runs takes the nearest end segment.
    """
    if len(swings) != len(CODES):
        raise measure.MeasureError(f"{len(swings)} swings for {len(CODES)} codes")
    if any(b <= a for a, b in zip(swings[:-1], swings[1:])):
        raise measure.MeasureError("the swing does not rise with the code")
    segment = sum(1 for swing in swings[1:-1] if target >= swing)
    low, high = CODES[segment], CODES[segment + 1]
    code = low + (target - swings[segment]) / (swings[segment + 1] - swings[segment]) * (high - low)
    return segment, code


def pushing(currents, frequencies, code):
    """Frequency change per ampere at a code: the slope of the parabola through the runs.

    The tail current at the code is interpolated between the run codes.
    """
    if any(i1 <= i0 for i0, i1 in zip(currents[:-1], currents[1:])):
        raise measure.MeasureError("the tail current does not rise with the code")
    curve = np.polyfit(currents, frequencies, 2)
    current = float(np.interp(code, CODES, currents))
    return abs(2 * curve[0] * current + curve[1])


def fm_dbc(push_hz_per_a, noise_a_per_rthz, offset=OFFSET):
    """Single-sideband phase noise of the frequency modulation that a tail noise current causes."""
    return 10 * np.log10(push_hz_per_a ** 2 * noise_a_per_rthz ** 2 / (2 * offset ** 2))


def oscillator_run(folder, band, code):
    names = ["v(lo_p)", "v(lo_n)", "i(vtap)"]
    time, v = measure.read_wrdata(Path(folder) / f"tail_b{band}_c{code}.txt", names)
    lo = v["v(lo_p)"] - v["v(lo_n)"]
    return {
        "f": measure.frequency(time, lo, *SETTLED),
        "i": float(np.mean(measure.window(time, v["i(vtap)"], *SETTLED)[1])),
        "swing": measure.amplitude(time, lo, *SETTLED),
    }


def join_figures(time, current):
    """Mean tail current before the join, just after it, and three time constants later."""
    if time[-1] < LATE[1]:
        raise measure.MeasureError(f"the join run ends at {time[-1]:g} s, before {LATE[1]:g} s")

    def mean(start, stop):
        return float(np.mean(np.interp(np.linspace(start, stop, 64), time, current)))

    before = mean(DONE - 20e-9, DONE - 1e-9)
    after = mean(DONE + 10e-9, DONE + 30e-9)
    late = mean(*LATE)
    return before, after, late


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    noise = {code: spot_noise(folder / f"tail_noise_c{code}.txt") for code in NOISE_CODES}
    runs = {(band, code): oscillator_run(folder, band, code) for band in BANDS for code in CODES}
    figures = {f"noise_c{code}_pa": 1e12 * value for code, value in noise.items()}
    terms = {}
    for band in BANDS:
        column = [runs[(band, code)] for code in CODES]
        segment, code = calibrated_segment([run["swing"] for run in column])
        push = pushing([run["i"] for run in column], [run["f"] for run in column], code)
        # the noise of the segment's upper code, which carries more units
        terms[band] = fm_dbc(push, noise[CODES[segment + 1]])
        figures[f"code_b{band}"] = code
        figures[f"pushing_b{band}_mhz_ma"] = push / 1e9
        figures[f"fm_b{band}_dbc"] = terms[band]
    figures["fm_1mhz_dbc"] = max(terms.values())

    time, v = measure.read_wrdata(folder / "tail_join.txt", ["i(vmc)", "i(vmb)"])
    before, after, late = join_figures(time, v["i(vmc)"] + v["i(vmb)"])
    top, high = runs[(7, 31)], runs[(7, 16)]
    swing_per_amp = (top["swing"] - high["swing"]) / (top["i"] - high["i"])
    figures["join_step_pct"] = 100 * (after - before) / before
    figures["drift_pct"] = 100 * (late - before) / before
    figures["swing_drift_mv"] = 1e3 * (late - before) / before * top["i"] * swing_per_amp
    measure.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"tail_post: {error}")
