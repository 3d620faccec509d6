import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import powerup_post  # noqa: E402

F0 = 4.0e9
EN = 120e-9
DONE = 500e-9


def run(before=0.6, after=0.6, tail_before=2.0e-3, tail_after=2.04e-3, stop=620e-9, done=True,
        fail=True):
    """A power-up record: en at 120 ns, done at 500 ns, a 4 GHz swing whose peak moves
    linearly from before to after over the 100 ns that follow done, and a tail current
    that steps from tail_before to tail_after at done. With fail high the search's
    firings are not read."""
    coarse = np.arange(0, 480e-9, 0.5e-9)
    fine = np.arange(480e-9, stop, 2e-12)
    time = np.concatenate([coarse, fine])
    vdd = np.full_like(time, 1.8)
    clk = np.where((time % 10e-9) < 5e-9, 1.8, 0.0)
    en = np.where(time >= EN, 1.8, 0.0)
    rise = np.where(time >= DONE, 1.8, 0.0) if done else np.zeros_like(time)
    share = np.clip((time - DONE) / 100e-9, 0.0, 1.0)
    peak = before + (after - before) * share
    lo = peak * np.sin(2 * math.pi * F0 * time)
    tail = np.where(time < DONE, tail_before, tail_after)
    code = {bit: np.full_like(time, 1.8 if bit == 3 else 0.0) for bit in range(5)}
    v = {
        "v(vdd)": vdd, "v(clk)": clk, "v(en)": en, "v(lo_p)": lo / 2 + 1.0, "v(lo_n)": -lo / 2 + 1.0,
        "v(done)": rise, "v(fail)": np.full_like(time, 1.8 if fail else 0.0),
        "v(xana.hold)": np.full_like(time, 0.9), "v(cmp_en)": np.zeros_like(time),
        "v(det_rst)": np.zeros_like(time), "i(vtap)": tail,
    }
    v.update({f"v(code{bit})": code[bit] for bit in range(5)})
    return time, v


def test_held_tail_and_swing_of_a_known_run():
    figures = powerup_post.powerup_figures(*run())
    assert figures["tail_hold"] == pytest.approx(1.02, rel=1e-6)
    assert figures["tail_searched_ma"] == pytest.approx(2.0, rel=1e-6)
    assert figures["swing_after_min_mv"] == pytest.approx(600, rel=2e-3)
    assert figures["swing_after_max_mv"] == pytest.approx(600, rel=2e-3)
    assert figures["f_ghz"] == pytest.approx(4.0, rel=1e-4)
    assert figures["code"] == 8
    assert figures["en_ns"] == pytest.approx(120, abs=0.6)


def test_tail_that_halves_reads_half():
    figures = powerup_post.powerup_figures(*run(tail_after=1.0e-3))
    assert figures["tail_hold"] == pytest.approx(0.5, rel=1e-6)


def test_swing_extremes_in_both_orders():
    # the window starts 5 ns after done, where the envelope has moved 5% of its way
    falling = powerup_post.powerup_figures(*run(before=0.7, after=0.5))
    rising = powerup_post.powerup_figures(*run(before=0.5, after=0.7))
    assert falling["swing_after_min_mv"] == pytest.approx(501, abs=2)
    assert falling["swing_after_max_mv"] == pytest.approx(690, abs=2)
    assert rising["swing_after_min_mv"] == pytest.approx(510, abs=2)
    assert rising["swing_after_max_mv"] == pytest.approx(699, abs=2)


def test_dead_oscillator_after_done():
    figures = powerup_post.powerup_figures(*run(after=0.0, tail_after=1e-6))
    assert figures["swing_after_min_mv"] < 5
    assert figures["tail_hold"] < 1e-3
    assert "f_ghz" not in figures


def test_done_that_never_rises_fails():
    with pytest.raises(measure.MeasureError):
        powerup_post.powerup_figures(*run(done=False))


def test_run_that_stops_too_soon_after_done_fails():
    with pytest.raises(measure.MeasureError):
        powerup_post.powerup_figures(*run(stop=560e-9))


def test_search_that_never_fired_fails():
    with pytest.raises(measure.MeasureError):
        powerup_post.powerup_figures(*run(fail=False))


def test_missing_tail_column_fails(tmp_path):
    path = tmp_path / "powerup.txt"
    names = [name for name in powerup_post.NAMES if name != "i(vtap)"]
    path.write_text("time " + " ".join(names) + "\n" + " ".join(["0"] * (len(names) + 1)) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, powerup_post.NAMES)
