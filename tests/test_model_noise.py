import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import command  # noqa: E402
import measure  # noqa: E402
import model_fit  # noqa: E402
import noise  # noqa: E402
import tail_post  # noqa: E402

PARAMS = {"i_floor": 1.5e-3, "i_lsb": 70e-6, "f_top": 4.24e9, "c_ratio": 0.03, "pushing": 8.0,
          "pushing2": -2000.0, "r_top": 210.0, "r_exponent": 2.5, "i_loss": 0.16e-3,
          "gain": 1.04, "vgs_hold": 0.70, "vgs_rep": 0.63}
VDD = 1.8


def model_run(band, code, params=PARAMS):
    """A core run as the model's equations give it."""
    tail = params["i_floor"] + params["i_lsb"] * code
    i_ref = params["i_floor"] + params["i_lsb"] * 18
    band_f = params["f_top"] / math.sqrt(1 + params["c_ratio"] * (7 - band))
    excess = tail - i_ref
    freq = band_f * (1 + params["pushing"] * excess + params["pushing2"] * excess ** 2)
    resistance = params["r_top"] * (band_f / params["f_top"]) ** params["r_exponent"]
    swing = 4 / math.pi * resistance * (tail - params["i_loss"])
    hold = VDD + params["gain"] * swing / 2 - params["vgs_hold"]
    rep = VDD + model_fit.VREF_ABOVE - params["vgs_rep"]
    return {"swing": swing, "f": freq, "tail": tail, "supply": tail + 3e-3, "vdd": VDD,
            "hold": hold, "rep": rep}


def runs(order=(0, 10, 18, 31)):
    cores = {(7, code): model_run(7, code) for code in order}
    cores[(0, 24)] = model_run(0, 24)
    return cores


COMPARATOR = {"cmp_offset": -0.1e-3, "t_decide": 0.6}


# FIT

def test_fit_recovers_the_model_parameters():
    params = model_fit.fit(runs(), COMPARATOR, VDD)
    for name in ("i_floor", "i_lsb", "c_ratio", "r_top", "r_exponent", "i_loss", "gain",
                 "vgs_hold", "vgs_rep"):
        assert params[name] == pytest.approx(PARAMS[name], rel=1e-6), name
    for code in (0, 10, 18, 31):
        excess = params["i_floor"] + params["i_lsb"] * code - params["i_ref"]
        pushed = params["f_top"] * (1 + params["pushing"] * excess + params["pushing2"] * excess ** 2)
        assert pushed == pytest.approx(model_run(7, code)["f"], rel=1e-9)
    assert params["cmp_offset"] == COMPARATOR["cmp_offset"]


def test_fit_does_not_depend_on_the_order_of_the_runs():
    forward = model_fit.fit(runs((0, 10, 18, 31)), COMPARATOR, VDD)
    backward = model_fit.fit(runs((31, 18, 10, 0)), COMPARATOR, VDD)
    assert forward == pytest.approx(backward)


def test_fit_sees_a_doubled_resistance():
    doubled = dict(PARAMS, r_top=2 * PARAMS["r_top"])
    cores = {(7, code): model_run(7, code, doubled) for code in (0, 10, 18, 31)}
    cores[(0, 24)] = model_run(0, 24, doubled)
    assert model_fit.fit(cores, COMPARATOR, VDD)["r_top"] == pytest.approx(420.0, rel=1e-6)


def test_fit_fails_on_a_swing_that_falls_with_the_code():
    cores = runs()
    cores[(7, 31)]["swing"] = 0.1
    with pytest.raises(measure.MeasureError):
        model_fit.fit(cores, COMPARATOR, VDD)


def test_fit_fails_without_a_second_band():
    cores = runs()
    del cores[(0, 24)]
    with pytest.raises(measure.MeasureError):
        model_fit.fit(cores, COMPARATOR, VDD)


# COMPARATOR

def comparator_waves(offset):
    """Clock edges every 10 ns, hold - rep ramping through zero; cmp rises 0.5 ns after the
    first edge at which hold - rep + offset is positive, and again after the last edge."""
    time = np.arange(0, 352e-9, 10e-12)
    clk = np.where(((time - 5e-9) % 10e-9) < 5e-9, 1.8, 0.0) * (time >= 5e-9)
    diff = np.interp(time, [0, 320e-9], [-4e-3, 4e-3])
    edges = 5.05e-9 + 10e-9 * np.arange(35)
    trip = next(e for e in edges if np.interp(e, time, diff) + offset > 0)
    cmp = np.where((time > trip + 0.5e-9) & (time < 330e-9), 1.8, 0.0)
    last = measure.crossings(time, clk, 0.9)[-1]
    cmp = np.where(time > last + 0.6e-9, 1.8, cmp)
    return time, diff + 1.4, np.full_like(time, 1.4), clk, cmp, np.full_like(time, 1.8)


@pytest.mark.parametrize("offset", [1e-3, -2e-3])
def test_comparator_offset_of_known_sign(offset):
    figures = model_fit.comparator_figures(*comparator_waves(offset))
    assert figures["cmp_offset"] == pytest.approx(offset, abs=0.3e-3)
    assert figures["t_decide"] == pytest.approx(0.6, abs=0.05)


def test_comparator_that_never_fires_fails():
    time, hold, rep, clk, _, supply = comparator_waves(0.0)
    with pytest.raises(measure.MeasureError):
        model_fit.comparator_figures(time, hold, rep, clk, np.zeros_like(time), supply)


# PHASE NOISE

def test_leeson_known_value():
    expected = 10 * math.log10(2 * 2 * 1.380649e-23 * 300 / 1e-3 * (1 + (4e9 / (2 * 5 * 1e6)) ** 2))
    assert noise.leeson_dbc(1e6, 4e9, 5, 2, 1e-3, 300) == pytest.approx(expected, abs=1e-9)
    assert noise.leeson_dbc(1e6, 4e9, 10, 2, 1e-3, 300) == pytest.approx(expected - 6.02, abs=0.01)


def test_fm_term_and_power_sum():
    assert tail_post.fm_dbc(20e6 / 1e-3, 0.1e-9, 1e6) == pytest.approx(
        10 * math.log10((20e9 * 0.1e-9) ** 2 / 2e12), abs=1e-9)
    assert noise.power_sum_dbc(-110.0, -110.0) == pytest.approx(-106.99, abs=0.01)


def write_table(path, name, x, y):
    path.write_text(f" frequency {name}\n" + "".join(f" {a:.9e} {b:.9e}\n" for a, b in zip(x, y)))


def test_winding_ratio_from_two_spectra(tmp_path):
    freq = np.linspace(3.4e9, 4.8e9, 241)
    write_table(tmp_path / "noise_all_b7.txt", "onoise_spectrum", freq, np.sqrt(3.0) * np.ones_like(freq) * 1e-9)
    write_table(tmp_path / "noise_rest_b7.txt", "onoise_spectrum", freq, np.sqrt(2.0) * np.ones_like(freq) * 1e-9)
    assert noise.winding_ratio(tmp_path, 7, 4.2e9) == pytest.approx(3.0, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        noise.winding_ratio(tmp_path, 7, 5.0e9)


def test_winding_ratio_fails_on_silent_windings(tmp_path):
    freq = np.linspace(3.4e9, 4.8e9, 241)
    write_table(tmp_path / "noise_all_b0.txt", "onoise_spectrum", freq, np.ones_like(freq) * 1e-9)
    write_table(tmp_path / "noise_rest_b0.txt", "onoise_spectrum", freq, np.ones_like(freq) * 1e-9)
    with pytest.raises(measure.MeasureError):
        noise.winding_ratio(tmp_path, 0, 4.0e9)


def test_winding_noise_missing_or_silent_fails(tmp_path):
    freq = np.linspace(3.4e9, 4.8e9, 241)
    write_table(tmp_path / "tank_noise_all_b7.txt", "inoise_spectrum", freq, np.ones_like(freq) * 5e-12)
    with pytest.raises(measure.MeasureError):
        noise.winding_noise(tmp_path, 7, 4.2e9)
    write_table(tmp_path / "tank_noise_rest_b7.txt", "inoise_spectrum", freq, np.ones_like(freq) * 5e-12)
    with pytest.raises(measure.MeasureError):
        noise.winding_noise(tmp_path, 7, 4.2e9)


def rlc_impedance(freq, resistance, inductance, capacitance):
    omega = 2 * math.pi * freq
    return np.abs(1 / (1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * inductance)))


def test_port_tank_of_a_parallel_rlc(tmp_path):
    resistance, inductance, f0 = 200.0, 1e-9, 4e9
    capacitance = 1 / ((2 * math.pi * f0) ** 2 * inductance)
    freq = np.linspace(2.5e9, 6e9, 3501)
    write_table(tmp_path / "tank_b7.txt", "z", freq, rlc_impedance(freq, resistance, inductance, capacitance))
    peak, peak_resistance, quality = noise.port_tank(tmp_path, 7)
    assert peak == pytest.approx(f0, rel=1e-3)
    assert peak_resistance == pytest.approx(resistance, rel=1e-3)
    assert quality == pytest.approx(resistance / math.sqrt(inductance / capacitance), rel=0.01)


def test_tank_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        noise.port_tank(tmp_path, 0)
    (tmp_path / "tank_b0.txt").write_text(" frequency z\n 1e9 abc\n")
    with pytest.raises(measure.MeasureError):
        noise.port_tank(tmp_path, 0)


# LEESON ON A SINGLE TANK
# A parallel RLC whose R is the windings' loss, with its thermal noise current at the port
# and, in the oscillator runs, an excess noise of known factor

KELVIN = 300.15
SWING = 0.6


def textbook_dbc(factor, resistance, inductance, capacitance, offset=1e6):
    f0 = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    quality = resistance / math.sqrt(inductance / capacitance)
    signal = SWING ** 2 / 2 / resistance
    shaped = 1 + (f0 / (2 * quality * offset)) ** 2
    return 10 * math.log10(2 * factor * noise.BOLTZMANN * KELVIN / signal * shaped)


def far_out_dbc(noise_a2, capacitance, offset=1e6):
    return 10 * math.log10(noise_a2 / (SWING ** 2 * (4 * math.pi * offset * capacitance) ** 2))


def single_tank(folder, resistance, inductance, capacitance, factor):
    """The five files of one band, as the noise deck would write them for the tank."""
    freq = np.linspace(2.5e9, 6e9, 3501)
    write_table(folder / "tank_b7.txt", "z", freq, rlc_impedance(freq, resistance, inductance, capacitance))
    sweep = np.linspace(3.4e9, 4.8e9, 241)
    thermal = math.sqrt(4 * noise.BOLTZMANN * KELVIN / resistance)
    write_table(folder / "tank_noise_all_b7.txt", "inoise_spectrum", sweep, np.full_like(sweep, thermal))
    write_table(folder / "tank_noise_rest_b7.txt", "inoise_spectrum", sweep, np.zeros_like(sweep))
    write_table(folder / "noise_all_b7.txt", "onoise_spectrum", sweep, np.full_like(sweep, math.sqrt(factor) * 1e-9))
    write_table(folder / "noise_rest_b7.txt", "onoise_spectrum", sweep,
                np.full_like(sweep, math.sqrt(factor - 1) * 1e-9))


@pytest.mark.parametrize("resistance", [200.0, 400.0])
@pytest.mark.parametrize("factor", [1.0, 3.0])
def test_leeson_of_a_single_tank(tmp_path, resistance, factor):
    inductance, capacitance = 1e-9, 1.5e-12
    f0 = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    single_tank(tmp_path, resistance, inductance, capacitance, factor)
    port = noise.port_figures(tmp_path, 7, f0, SWING, KELVIN)
    assert port["noise_factor"] == pytest.approx(factor, rel=0.01)
    assert port["signal"] == pytest.approx(SWING ** 2 / 2 / resistance, rel=0.01)
    assert port["quality"] == pytest.approx(resistance / math.sqrt(inductance / capacitance), rel=0.01)

    estimate = noise.leeson_dbc(1e6, f0, port["quality"], port["noise_factor"], port["signal"], KELVIN)
    assert estimate == pytest.approx(textbook_dbc(factor, resistance, inductance, capacitance), abs=0.05)
    noise_a2 = factor * 4 * noise.BOLTZMANN * KELVIN / resistance
    assert estimate == pytest.approx(far_out_dbc(noise_a2, capacitance), abs=0.05)


def test_leeson_of_a_single_tank_sees_a_doubled_resistance(tmp_path):
    inductance, capacitance = 1e-9, 1.5e-12
    f0 = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    single_tank(tmp_path, 400.0, inductance, capacitance, 1.0)
    port = noise.port_figures(tmp_path, 7, f0, SWING, KELVIN)
    estimate = noise.leeson_dbc(1e6, f0, port["quality"], port["noise_factor"], port["signal"], KELVIN)
    assert estimate == pytest.approx(textbook_dbc(1.0, 400.0, inductance, capacitance), abs=0.05)
    assert abs(estimate - textbook_dbc(1.0, 200.0, inductance, capacitance)) > 2.5


DECK = """parallel RLC tank at one port
.param rt={resistance}
iprobe p 0 dc 0 ac 1
rt p 0 {{rt}}
lt p 0 {inductance}
ct p 0 {capacitance}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
noise v(p) iprobe lin 241 3.4g 4.8g
setplot noise1
wrdata noise_all_b7.txt onoise_spectrum
ac lin 3501 2.5g 6g
let z = mag(v(p))
wrdata tank_b7.txt z
noise v(p) iprobe lin 241 3.4g 4.8g
setplot noise3
wrdata tank_noise_all_b7.txt inoise_spectrum
alter @rt[noisy] = 0
noise v(p) iprobe lin 241 3.4g 4.8g
setplot noise5
wrdata noise_rest_b7.txt onoise_spectrum
wrdata tank_noise_rest_b7.txt inoise_spectrum
.endc
.end
"""


@pytest.mark.parametrize("resistance", [200.0, 400.0])
def test_leeson_of_a_single_tank_in_ngspice(tmp_path, resistance):
    inductance, capacitance = 1e-9, 1.5e-12
    f0 = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    deck = DECK.format(resistance=resistance, inductance=inductance, capacitance=capacitance)
    (tmp_path / "tank.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "-o", "tank.log", "tank.spice"], cwd=tmp_path,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, (tmp_path / "tank.log").read_text()[-2000:]

    # ngspice runs at 27 C by default, and with rt silent every spectrum is zero
    port = noise.port_figures(tmp_path, 7, f0, SWING, KELVIN)
    assert port["noise_factor"] == pytest.approx(1.0, rel=0.01)
    assert port["resistance"] == pytest.approx(resistance, rel=0.01)
    estimate = noise.leeson_dbc(1e6, f0, port["quality"], port["noise_factor"], port["signal"], KELVIN)
    assert estimate == pytest.approx(textbook_dbc(1.0, resistance, inductance, capacitance), abs=0.05)


@pytest.mark.parametrize("order", [(0, 7), (7, 0)])
def test_worst_band_in_both_orders(order):
    values = {0: (-110.0, -171.0), 7: (-108.0, -170.0)}
    figures = {}
    for band in order:
        figures[f"pn_b{band}_dbc"], figures[f"fom_b{band}_dbc"] = values[band]
    picked = noise.with_worst(figures)
    assert picked["pn_1mhz_dbc"] == -108.0 and picked["fom_dbc"] == -170.0


# DECKS

def test_set_params_overrides_only_named_entries():
    text = command.set_params(".param band=0 code=0 osc=1 done=0\nr1 a b band=3\n", {"band": 7, "done": 1})
    assert text.splitlines() == [".param band=7 code=0 osc=1 done=1", "r1 a b band=3"]


def test_bench_deck_takes_the_macro_in_place_of_the_cells(tmp_path):
    text = command.bench_deck("model_core.spice", tmp_path / "macro.spice", {"band": 0},
                              control=".control\ntran 1p 1n\n.endc\n")
    includes = [line for line in text.splitlines() if line.lower().startswith(".include")]
    assert includes == [f".include {tmp_path / 'macro.spice'}"]
    assert "vsup vsup 0 {vdd}" in text
    assert ".param band=0 code=16 done=1" in text
    assert text.rstrip().endswith(".end") and "tran 1p 1n" in text


def test_wrappers_drop_the_listed_cells():
    text = command.wrapper_text("lo_analog")
    assert "bfo_core.spice" not in text and "peak_det.spice" not in text
    assert "coupled_inductor.spice" in text and ".subckt lo_analog" in text


def test_macro_needs_the_signoff_files(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(measure.MeasureError):
        command.write_macro(tmp_path)
