import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import xco_post  # noqa: E402
import xco_width_post  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LONG = np.arange(0, 80e-9 + 1e-13, 2e-12)
SHORT = np.arange(0, 30e-9 + 1e-13, 2e-12)


def sine(amplitude, frequency, phase_deg=0.0, time=LONG):
    return amplitude * np.sin(2 * math.pi * frequency * time + math.radians(phase_deg))


def write_run(path, time, columns):
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    np.savetxt(path, rows, header=" ".join(names), comments="")


def bfo_columns(frequency, amplitude=0.6, phase_deg=12.0, time=LONG, tail=2.1e-3):
    core = sine(amplitude, frequency, time=time)
    buffer = sine(0.8 * amplitude, frequency, phase_deg, time)
    return {"v(x1)": 1.8 + core / 2, "v(x2)": 1.8 - core / 2, "v(y1)": 1.8 + buffer / 2,
            "v(y2)": 1.8 - buffer / 2, "v(a)": np.full_like(time, 1.8), "v(b)": np.full_like(time, 1.8),
            "itail_bfo": np.full_like(time, tail), "itail_xco": np.zeros_like(time)}


def xco_columns(frequency, amplitude=0.8, time=LONG, tail=2.0e-3):
    tank = sine(amplitude, frequency, time=time)
    flat = np.full_like(time, 1.8)
    return {"v(x1)": flat, "v(x2)": flat, "v(y1)": flat, "v(y2)": flat,
            "v(a)": 1.4 + 0.45 * tank, "v(b)": 1.4 - 0.55 * tank,
            "itail_bfo": np.zeros_like(time), "itail_xco": np.full_like(time, tail)}


def write_bench(folder, bfo=None, xco=None):
    write_run(folder / "xco_run0.txt", LONG, bfo or bfo_columns(7.2e9))
    write_run(folder / "xco_run1.txt", LONG, xco or xco_columns(5.0e9))
    write_run(folder / "xco_run2.txt", SHORT, bfo_columns(4.6e9, time=SHORT))
    write_run(folder / "xco_run3.txt", SHORT, bfo_columns(4.3e9, time=SHORT))
    write_run(folder / "xco_run4.txt", SHORT, xco_columns(2.0e9, time=SHORT))


# FREQUENCY AND START

def test_frequency_over_the_last_20_ns():
    tank = sine(0.5, 7.2e9)
    figures = xco_post.oscillation(LONG, tank, tank, xco_post.LAST)
    assert figures["f_ghz"] == pytest.approx(7.2, rel=1e-4)
    assert figures["swing_mv"] == pytest.approx(500, rel=3e-3)
    doubled = sine(0.5, 14.4e9)
    assert xco_post.oscillation(LONG, doubled, doubled, xco_post.LAST)["f_ghz"] == pytest.approx(14.4, rel=1e-4)


def test_start_is_judged_on_the_last_20_ns():
    small = sine(0.05, 5e9)
    figures = xco_post.oscillation(LONG, small, small, xco_post.LAST)
    assert figures["started"] == 0 and "f_ghz" not in figures
    # a tank that rings down after the kick has not started, even when still over 100 mV
    decaying = sine(0.8, 5e9) * np.exp(-LONG / 5e-9)
    assert xco_post.oscillation(LONG, decaying, decaying, xco_post.LAST)["started"] == 0
    slow = sine(3.0, 5e9) * np.exp(-LONG / 25e-9)
    figures = xco_post.oscillation(LONG, slow, slow, xco_post.LAST)
    assert figures["swing_mv"] > 100 and figures["started"] == 0
    assert figures["swing_ratio"] == pytest.approx(math.exp(-10 / 25), rel=0.02)
    # one that settles towards a steady swing has
    settling = sine(1.0, 5e9) * (1 + 0.5 * np.exp(-LONG / 30e-9))
    assert xco_post.oscillation(LONG, settling, settling, xco_post.LAST)["started"] == 1
    # a tank that grows late has
    growing = sine(0.4, 5e9) * (LONG > 55e-9)
    assert xco_post.oscillation(LONG, growing, growing, xco_post.LAST)["started"] == 1


def test_a_run_that_stops_early_fails():
    time = LONG[LONG <= 70e-9]
    tank = sine(0.5, 5e9, time=time)
    with pytest.raises(measure.MeasureError):
        xco_post.oscillation(time, tank, tank, xco_post.LAST)


# MODE

def test_mode_phase_lower_and_upper():
    core = sine(0.6, 7e9)
    assert xco_post.mode_phase_deg(LONG, core, sine(0.5, 7e9, 12.0), xco_post.LAST) == pytest.approx(12.0, abs=0.5)
    assert xco_post.mode_phase_deg(LONG, core, sine(0.5, 7e9, -12.0), xco_post.LAST) == pytest.approx(12.0, abs=0.5)
    # the buffer winding's sign swapped: 168 degrees, read as the upper mode
    assert xco_post.mode_phase_deg(LONG, core, -sine(0.5, 7e9, 12.0), xco_post.LAST) == pytest.approx(168.0, abs=0.5)


def test_mode_phase_reads_only_the_last_20_ns():
    core = sine(0.6, 7e9)
    buffer = np.where(LONG < 60e-9, sine(0.5, 7e9, 10.0), sine(0.5, 7e9, 130.0))
    assert xco_post.mode_phase_deg(LONG, core, buffer, xco_post.LAST) == pytest.approx(130.0, abs=1.0)


def test_period_spread_tells_one_mode_from_two():
    clean = sine(0.6, 7.3e9)
    assert xco_post.period_spread_pct(LONG, clean, xco_post.LAST) < 0.2
    mixed = clean + sine(0.25, 12.4e9)
    assert xco_post.period_spread_pct(LONG, mixed, xco_post.LAST) > 5
    # a tank that sweeps from 7.2 to 7.4 GHz over the window spreads by about 3%
    phase = 2 * math.pi * (7.2e9 * (LONG - 60e-9) + 0.2e9 / 40e-9 * (LONG - 60e-9) ** 2)
    chirp = 0.6 * np.sin(phase)
    assert xco_post.period_spread_pct(LONG, chirp, xco_post.LAST) == pytest.approx(2.7, abs=0.3)


# BALANCE

def test_balance_in_both_orders():
    a = 1.4 + sine(0.5, 5e9)
    b = 1.4 - sine(0.4, 5e9)
    assert xco_post.balance(LONG, a, b, xco_post.LAST) == pytest.approx(0.8, rel=3e-3)
    assert xco_post.balance(LONG, b, a, xco_post.LAST) == pytest.approx(0.8, rel=3e-3)


def test_advantage_sign():
    assert xco_post.advantage_pct(7.5, 5.0) == pytest.approx(50.0)
    assert xco_post.advantage_pct(5.0, 7.5) == pytest.approx(-100.0 / 3)


# THE BENCH'S FIGURES

def test_xco_figures_from_the_five_runs(tmp_path):
    write_bench(tmp_path)
    figures = xco_post.xco_figures(tmp_path)
    assert figures["f_bfo_ghz"] == pytest.approx(7.2, rel=1e-4)
    assert figures["f_xco_ghz"] == pytest.approx(5.0, rel=1e-4)
    assert figures["advantage_pct"] == pytest.approx(44.0, abs=0.02)
    assert figures["bfo_mode_phase_deg"] == pytest.approx(12.0, abs=0.5)
    assert figures["bfo_period_spread_pct"] < 0.2
    assert figures["bfo_swing_mv"] == pytest.approx(480, rel=3e-3)
    assert figures["xco_balance"] == pytest.approx(0.45 / 0.55, rel=3e-3)
    assert figures["band7_advantage_pct"] == pytest.approx(-8.0, abs=0.02)
    assert figures["band3_advantage_pct"] == pytest.approx(115.0, abs=0.05)


def test_tail_currents_and_their_ratio_in_both_orders(tmp_path):
    for bfo_tail, xco_tail in ((2.1e-3, 2.0e-3), (2.0e-3, 2.1e-3)):
        write_bench(tmp_path, bfo=bfo_columns(7.2e9, tail=bfo_tail), xco=xco_columns(5.0e9, tail=xco_tail))
        figures = xco_post.xco_figures(tmp_path)
        assert figures["bfo_tail_ma"] == pytest.approx(1e3 * bfo_tail, rel=1e-6)
        assert figures["xco_tail_ma"] == pytest.approx(1e3 * xco_tail, rel=1e-6)
        assert figures["tail_ratio"] == pytest.approx(bfo_tail / xco_tail, rel=1e-6)


def test_a_cross_coupled_oscillator_without_current_fails(tmp_path):
    write_bench(tmp_path, xco=xco_columns(5.0e9, tail=0.0))
    with pytest.raises(measure.MeasureError):
        xco_post.xco_figures(tmp_path)


def test_xco_figures_report_the_upper_mode(tmp_path):
    write_bench(tmp_path, bfo=bfo_columns(12.6e9, phase_deg=129.0))
    assert xco_post.xco_figures(tmp_path)["bfo_mode_phase_deg"] == pytest.approx(129.0, abs=0.5)


def test_xco_figures_fail_when_an_oscillator_does_not_start(tmp_path):
    write_bench(tmp_path, xco=xco_columns(5.0e9, amplitude=0.02))
    with pytest.raises(xco_post.NotStarted):
        xco_post.xco_figures(tmp_path)


def test_xco_figures_fail_on_a_missing_run(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "xco_run3.txt").unlink()
    with pytest.raises(measure.MeasureError):
        xco_post.xco_figures(tmp_path)


def test_xco_figures_fail_on_a_garbled_run(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "xco_run1.txt").write_text((CASES / "garbled_wrdata.txt").read_text())
    with pytest.raises(measure.MeasureError):
        xco_post.xco_figures(tmp_path)


# SWEEP FIGURES

def test_width_figures_of_each_topology():
    columns = bfo_columns(7.0e9, phase_deg=20.0)
    columns["v(stop)"] = np.full_like(LONG, 80e-9)
    columns["itail"] = np.full_like(LONG, 2.6e-3)
    figures = xco_width_post.width_figures("bfo", LONG, columns)
    assert figures["f_ghz"] == pytest.approx(7.0, rel=1e-4)
    assert figures["mode_phase_deg"] == pytest.approx(20.0, abs=0.5)
    assert figures["tail_ma"] == pytest.approx(2.6)

    columns = xco_columns(4.9e9)
    columns["v(stop)"] = np.full_like(LONG, 80e-9)
    columns["itail"] = np.where(LONG < 60e-9, 0.0, 2.0e-3)
    figures = xco_width_post.width_figures("xco", LONG, columns)
    assert figures["f_ghz"] == pytest.approx(4.9, rel=1e-4)
    assert figures["balance"] == pytest.approx(0.45 / 0.55, rel=3e-3)
    assert figures["tail_ma"] == pytest.approx(2.0, rel=1e-3)
    assert "mode_phase_deg" not in figures
