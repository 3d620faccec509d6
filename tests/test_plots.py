import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import plots  # noqa: E402

PARAMS = {"i_floor": 1.5e-3, "i_lsb": 70e-6, "r_top": 210.0, "i_loss": 0.16e-3,
          "f_top": 4.24e9, "c_ratio": 0.03, "r_exponent": 2.6}


def run_plots(signoff, out):
    with pytest.raises(SystemExit) as exit_info:
        plots.main(["--signoff-dir", str(signoff), "--out", str(out), "--run-label", "test run"])
    return str(exit_info.value.code)


def write_wrdata(path, names, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(names)] + [" ".join(f"{value:.7e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# FOLDER NAMES

@pytest.mark.parametrize("name, corner, band, sample", [
    ("tt", "tt", None, None),
    ("tt_band_7.0", "tt", 7, None),
    ("tt_band_7", "tt", 7, None),
    ("slow_band_0", "slow", 0, None),
    ("fast_band_0.0", "fast", 0, None),
    ("tt_band_7.0_sample_3", "tt", 7, 3),
])
def test_parse_point(name, corner, band, sample):
    point = plots.parse_point(name)
    assert (point.corner, point.band, point.sample, point.other) == (corner, band, sample, "")


def test_parse_point_keeps_other_changes_apart():
    assert plots.parse_point("tt_band_7.0_khalf_0.2").other == "_khalf_0.2"
    assert plots.parse_point("tt_band_7.5").band is None


@pytest.mark.parametrize("spelling", ["tt_band_7.0", "tt_band_7"])
def test_run_folder_takes_the_band_without_a_sample(tmp_path, spelling):
    for name in [spelling, "tt_band_0.0", f"{spelling}_sample_1", f"{spelling}_sample_12"]:
        (tmp_path / "calib" / name).mkdir(parents=True)
    assert plots.run_folder(tmp_path, "calib", "tt", band=7).name == spelling


def test_run_folder_refuses_two_spellings_of_one_point(tmp_path):
    for name in ["tt_band_7.0", "tt_band_7"]:
        (tmp_path / "calib" / name).mkdir(parents=True)
    with pytest.raises(plots.PlotError, match="2 run folders"):
        plots.run_folder(tmp_path, "calib", "tt", band=7)


# FAILURES

def test_missing_signoff_folder(tmp_path):
    message = run_plots(tmp_path / "nowhere", tmp_path / "out")
    assert "no sign-off run there" in message


def test_missing_run_folder(tmp_path):
    (tmp_path / "spec" / "band").mkdir(parents=True)
    message = run_plots(tmp_path, tmp_path / "out")
    assert "no run folder for the band bench at tt" in message
    assert not (tmp_path / "out").exists()


def test_missing_corner(tmp_path):
    (tmp_path / "noise" / "tt").mkdir(parents=True)
    (tmp_path / "noise" / "fast").mkdir(parents=True)
    with pytest.raises(plots.MissingRun, match="noise bench at slow"):
        plots.per_corner(tmp_path, "noise", lambda folder: folder.name, partial=False)
    loaded = plots.per_corner(tmp_path, "noise", lambda folder: folder.name, partial=True)
    assert loaded == {"tt": "tt", "fast": "fast"}


def test_missing_data_file(tmp_path):
    (tmp_path / "spec" / "band" / "tt").mkdir(parents=True)
    message = run_plots(tmp_path, tmp_path / "out")
    assert "band_b0_c0.txt is missing" in message


def test_garbled_data_file(tmp_path):
    path = tmp_path / "spec" / "band" / "tt" / "band_b0_c0.txt"
    write_wrdata(path, ["time", "v(lo_p)", "v(lo_n)"], [[0.0, 1.8, 1.8], [1e-12, 1.8, 1.7]])
    path.write_text(path.read_text() + " 2e-12 1.8\n")
    message = run_plots(tmp_path, tmp_path / "out")
    assert str(path) in message
    assert not (tmp_path / "out").exists()


def test_data_file_without_oscillation(tmp_path):
    time = np.arange(0, 24e-9, 5e-12)
    path = tmp_path / "spec" / "band" / "tt" / "band_b0_c0.txt"
    flat = np.full_like(time, 1.8)
    write_wrdata(path, ["time", "v(lo_p)", "v(lo_n)"], np.column_stack([time, flat, flat]))
    message = run_plots(tmp_path, tmp_path / "out")
    assert str(path) in message and "no oscillation" in message


def test_garbled_params(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("i_floor = 1e-3\nr_top 210\n")
    with pytest.raises(plots.PlotError, match="line 2"):
        plots.read_params(path)
    path.write_text("i_floor = 1e-3\n")
    with pytest.raises(plots.PlotError, match="lacks i_lsb"):
        plots.read_params(path)


def test_garbled_noise_table(tmp_path):
    path = tmp_path / "pn_b0.txt"
    path.write_text("# offset_hz total_dbc\n1e4 -50\n")
    with pytest.raises(plots.PlotError, match="header"):
        plots.read_table(path, plots.NOISE_COLUMNS)
    path.write_text("# offset_hz total_dbc leeson_dbc tail_fm_dbc\n1e4 -50 -70 nan\n")
    with pytest.raises(plots.PlotError, match="finite"):
        plots.read_table(path, plots.NOISE_COLUMNS)


# MODEL LINE

def test_model_swing_at_the_top_band():
    codes = np.array([0, 16, 31])
    current = PARAMS["i_floor"] + PARAMS["i_lsb"] * codes
    expected = 4 / math.pi * PARAMS["r_top"] * (current - PARAMS["i_loss"])
    assert plots.model_swing(PARAMS, 7, codes) == pytest.approx(expected)
    assert plots.model_swing({**PARAMS, "i_loss": 1.0}, 7, codes) == pytest.approx(np.zeros(3))


def test_model_swing_falls_at_lower_bands():
    assert plots.model_swing(PARAMS, 0, [16])[0] < plots.model_swing(PARAMS, 7, [16])[0]
