import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import bank_mismatch_post  # noqa: E402
import measure  # noqa: E402

DECK = ROOT / "benches/bank_mismatch.spice"
OMEGA = 2 * math.pi * 4e9


def write_band(path, susceptance_x1, susceptance_x2, frequency=4e9):
    path.write_text("frequency conductance_x1 susceptance_x1 conductance_x2 susceptance_x2\n"
                    f"{frequency:.8e} 1e-4 {susceptance_x1:.8e} 2e-4 {susceptance_x2:.8e}\n")


def test_capacitance_of_a_known_susceptance():
    assert bank_mismatch_post.capacitance(4e9, OMEGA * 1.2e-12) == pytest.approx(1.2e-12, rel=1e-9)
    assert bank_mismatch_post.capacitance(4e9, OMEGA * 2.4e-12) == pytest.approx(2.4e-12, rel=1e-9)


def test_inductive_or_off_frequency_readings_fail():
    with pytest.raises(measure.MeasureError):
        bank_mismatch_post.capacitance(4e9, -OMEGA * 1.2e-12)
    with pytest.raises(measure.MeasureError):
        bank_mismatch_post.capacitance(2e9, OMEGA * 1.2e-12)


def test_sides_keep_their_own_columns(tmp_path):
    write_band(tmp_path / "a.txt", OMEGA * 1.2e-12, OMEGA * 1.5e-12)
    write_band(tmp_path / "b.txt", OMEGA * 1.5e-12, OMEGA * 1.2e-12)
    assert bank_mismatch_post.read_band(tmp_path / "a.txt") == pytest.approx({1: 1.2e-12, 2: 1.5e-12})
    assert bank_mismatch_post.read_band(tmp_path / "b.txt") == pytest.approx({1: 1.5e-12, 2: 1.2e-12})


def test_missing_or_garbled_runs_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        bank_mismatch_post.read_band(tmp_path / "missing.txt")
    (tmp_path / "short.txt").write_text("frequency conductance_x1 susceptance_x1\n4e9 1e-4 3e-2\n")
    with pytest.raises(measure.MeasureError):
        bank_mismatch_post.read_band(tmp_path / "short.txt")
    (tmp_path / "two.txt").write_text("frequency conductance_x1 susceptance_x1 conductance_x2 susceptance_x2\n"
                                      "4e9 0 3e-2 0 3e-2\n5e9 0 3e-2 0 3e-2\n")
    with pytest.raises(measure.MeasureError):
        bank_mismatch_post.read_band(tmp_path / "two.txt")


def test_the_bench_control_block_on_known_capacitors(tmp_path):
    """The bench's own sources and control lines on 1.0 and 1.3 pF to ground and 0.2 pF
    between the sides: antiphase drive counts the shared capacitor twice on each side."""
    text = DECK.read_text()
    sources = [line for line in text.splitlines() if line.split()[:1] in (["vx1"], ["vx2"])]
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    deck = "\n".join(["known capacitors", ".param band=0 vdd=1.8", *sources,
                      "c1 x1 0 1p", "c2 x2 0 1.3p", "c12 x1 x2 0.2p", control, ".end", ""])
    (tmp_path / "deck.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    for band in (0, 7):
        sides = bank_mismatch_post.read_band(tmp_path / f"bank_b{band}.txt")
        assert sides[1] == pytest.approx(1.4e-12, rel=1e-6)
        assert sides[2] == pytest.approx(1.7e-12, rel=1e-6)
