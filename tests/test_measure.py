import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import band_post  # noqa: E402
import calib_post  # noqa: E402
import core_post  # noqa: E402
import startup_post  # noqa: E402
import tail_post  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
F0 = 4.0e9
TIME = np.arange(0, 40e-9, 2e-12)


def sine(amplitude=0.3, phase_deg=0.0, frequency=F0, time=TIME):
    return amplitude * np.sin(2 * math.pi * frequency * time + math.radians(phase_deg))


# FREQUENCY, AMPLITUDE, PHASE

def test_frequency_of_a_known_sine():
    assert measure.frequency(TIME, sine(), 10e-9, 40e-9) == pytest.approx(F0, rel=1e-4)
    assert measure.frequency(TIME, sine(frequency=2 * F0), 10e-9, 40e-9) == pytest.approx(2 * F0, rel=1e-4)


def test_frequency_fails_without_oscillation():
    with pytest.raises(measure.MeasureError):
        measure.frequency(TIME, np.full_like(TIME, 0.1), 10e-9, 40e-9)


def test_amplitude_of_a_known_sine():
    assert measure.amplitude(TIME, sine(0.3), 10e-9, 40e-9) == pytest.approx(0.3, rel=2e-3)
    assert measure.amplitude(TIME, sine(0.6), 10e-9, 40e-9) == pytest.approx(0.6, rel=2e-3)


def test_phase_sign_and_size():
    reference = sine(0.3)
    assert measure.phase_deg(TIME, reference, sine(0.2, 30.0), 10e-9, 40e-9) == pytest.approx(30.0, abs=0.5)
    assert measure.phase_deg(TIME, reference, sine(0.2, -30.0), 10e-9, 40e-9) == pytest.approx(-30.0, abs=0.5)
    assert abs(measure.phase_deg(TIME, reference, -sine(0.2), 10e-9, 40e-9)) == pytest.approx(180.0, abs=0.5)


def test_settle_time_of_a_known_envelope():
    tau = 3e-9
    envelope = 0.3 * (1 - np.exp(-TIME / tau))
    signal = envelope * np.sin(2 * math.pi * F0 * TIME)
    expected = tau * math.log(10)
    assert measure.settle_time(TIME, signal, 0.0, 0.3) == pytest.approx(expected, abs=0.3e-9)
    # a start taken later shortens the time by exactly that much
    assert measure.settle_time(TIME, signal, 1e-9, 0.3) == pytest.approx(expected - 1e-9, abs=0.3e-9)


def test_settle_time_fails_when_never_reached():
    with pytest.raises(measure.MeasureError):
        measure.settle_time(TIME, sine(0.1), 0.0, 0.3)


# LOGIC EVENTS AND POWER

def test_count_edges_between_events():
    time = np.arange(0, 200e-9, 10e-12)
    clock = np.where((time % 10e-9) < 5e-9, 1.8, 0.0)
    # edges at 10, 20, ... 100 ns after a start at 5 ns
    assert measure.count_edges(time, clock, 0.9, 5e-9, 100.5e-9) == 10
    assert measure.count_edges(time, clock, 0.9, 15e-9, 100.5e-9) == 9


def test_first_crossing_direction():
    time = np.linspace(0, 10e-9, 1001)
    ramp = np.interp(time, [0, 2e-9, 3e-9, 6e-9, 7e-9], [0, 0, 1.8, 1.8, 0])
    assert measure.first_crossing(time, ramp, 0.9) == pytest.approx(2.5e-9, abs=1e-11)
    assert measure.first_crossing(time, ramp, 0.9, rising=False) == pytest.approx(6.5e-9, abs=1e-11)


def test_mean_power_sign():
    time = np.linspace(0, 10e-9, 101)
    current = np.full_like(time, -2e-3)
    assert measure.mean_power(time, current, 1.8, 0, 10e-9) == pytest.approx(3.6e-3)


def test_worst_in_both_orders():
    assert measure.worst({"a": 1.0, "b": 3.0}) == ("b", 3.0)
    assert measure.worst({"b": 3.0, "a": 1.0}) == ("b", 3.0)
    assert measure.worst({"a": 1.0, "b": 3.0}, min) == ("a", 1.0)
    assert measure.worst({"b": 3.0, "a": 1.0}, min) == ("a", 1.0)


# READING FILES

def test_read_wrdata_round_trip(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(a) v(b)\n0 0.0 1.0\n1e-9 0.5 1.5\n2e-9 1.0 2.0\n")
    time, columns = measure.read_wrdata(path, ["v(a)", "v(b)"])
    assert list(time) == [0, 1e-9, 2e-9]
    assert columns["v(b)"][2] == 2.0


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["v(a)"])


def test_read_wrdata_garbled():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "garbled_wrdata.txt", ["v(a)"])


def test_read_wrdata_missing_column(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(a)\n0 0.0\n1e-9 0.5\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(a)", "v(b)"])


def test_print_figures_refuses_nan(capsys):
    with pytest.raises(measure.MeasureError):
        measure.print_figures({"swing_mv": float("nan")})


# BAND FIGURES

def band_runs(frequencies):
    return {(band, code): {"f_ghz": f, "phase_deg": 10.0 + band, "swing_mv": 300.0 + 10 * band + code,
                           "stress_v": 1.5 + 0.01 * band}
            for (band, code), f in frequencies.items()}


def test_band_edges_take_the_worse_code():
    frequencies = {(band, code): 3.80 + 0.06 * band + (0.03 if code == 31 else 0.0)
                   for band in range(8) for code in (0, 31)}
    figures = band_post.band_figures(band_runs(frequencies))
    assert figures["f_low_ghz"] == pytest.approx(3.83)
    assert figures["f_high_ghz"] == pytest.approx(4.22)
    assert figures["step_max_mhz"] == pytest.approx(60.0)
    assert figures["mode_phase_max_deg"] == pytest.approx(17.0)
    assert figures["stress_max_v"] == pytest.approx(1.57)


def test_band_edges_in_the_other_order():
    frequencies = {(band, code): 3.80 + 0.06 * band + (0.03 if code == 0 else 0.0)
                   for band in range(8) for code in (0, 31)}
    figures = band_post.band_figures(band_runs(frequencies))
    assert figures["f_low_ghz"] == pytest.approx(3.83)
    assert figures["f_high_ghz"] == pytest.approx(4.22)


def test_band_largest_step_found_anywhere():
    frequencies = {(band, code): 3.80 + 0.06 * band for band in range(8) for code in (0, 31)}
    frequencies[(5, 31)] += 0.02
    figures = band_post.band_figures(band_runs(frequencies))
    assert figures["step_max_mhz"] == pytest.approx(80.0)
    assert figures["step_min_mhz"] == pytest.approx(40.0)


def test_band_not_monotonic_fails():
    frequencies = {(band, code): 3.80 + 0.06 * band for band in range(8) for code in (0, 31)}
    frequencies[(3, 0)] = frequencies[(4, 0)] + 0.01
    with pytest.raises(measure.MeasureError):
        band_post.band_figures(band_runs(frequencies))


def test_band_missing_run_fails():
    frequencies = {(band, code): 3.80 + 0.06 * band for band in range(8) for code in (0, 31)}
    del frequencies[(6, 31)]
    with pytest.raises(measure.MeasureError):
        band_post.band_figures(band_runs(frequencies))


def test_stress_takes_the_largest_pair_once_settled():
    time = np.linspace(0, 40e-9, 8001)
    nodes = {"a": 1.8 + 0.9 * np.sin(2 * math.pi * F0 * time), "b": np.full_like(time, 0.5),
             "c": np.where(time < 10e-9, 5.0, 1.0)}
    assert band_post.stress(time, nodes, [("a", "b")]) == pytest.approx(2.2, abs=0.01)
    assert band_post.stress(time, nodes, [("c", "b"), ("a", "b")]) == pytest.approx(2.2, abs=0.01)
    assert band_post.stress(time, nodes, [("b", "c"), ("b", "a")]) == pytest.approx(2.2, abs=0.01)


# START-UP, CALIBRATION AND COMPARISON

def test_startup_figures_on_a_known_start():
    time = np.arange(0, 120e-9, 5e-12)
    en = np.where(time > 40e-9, 1.8, 0.0)
    tau = 2e-9
    envelope = np.where(time > 40e-9, 0.3 * (1 - np.exp(-(time - 40e-9) / tau)), 0.0)
    core = envelope * np.sin(2 * math.pi * F0 * time)
    buffer = 0.9 * envelope * np.sin(2 * math.pi * F0 * time + math.radians(12))
    figures = startup_post.startup_figures(time, en, core, buffer, 1.8)
    assert figures["t90_ns"] == pytest.approx(tau * math.log(10) * 1e9, abs=0.3)
    assert figures["mode_phase_deg"] == pytest.approx(12.0, abs=0.5)
    reversed_mode = startup_post.startup_figures(time, en, core, -buffer, 1.8)
    assert reversed_mode["mode_phase_deg"] == pytest.approx(168.0, abs=0.5)


def test_startup_mode_of_a_tank_that_does_not_start():
    time = np.arange(0, 120e-9, 5e-12)
    en = np.where(time > 40e-9, 1.8, 0.0)
    envelope = np.where(time > 40e-9, 1e-3 * np.exp(-(time - 40e-9) / 0.8e-9), 0.0)
    core = envelope * np.sin(2 * math.pi * F0 * time)
    buffer = 0.8 * envelope * np.sin(2 * math.pi * F0 * time + math.radians(140))
    figures = startup_post.startup_figures(time, en, core, buffer, 1.8)
    assert figures["oscillating"] == 0
    assert "t90_ns" not in figures
    # the envelope halves within the 1 ns window, which biases the reading by about 1.5 degrees
    assert figures["mode_phase_deg"] == pytest.approx(140.0, abs=2.5)
    assert figures["f_ghz"] == pytest.approx(4.0, abs=0.05)


def test_startup_fails_on_a_silent_tank():
    time = np.arange(0, 120e-9, 5e-12)
    en = np.where(time > 40e-9, 1.8, 0.0)
    silent = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        startup_post.startup_figures(time, en, silent, silent, 1.8)


def test_calib_logic_level_refuses_a_middle_level():
    with pytest.raises(measure.MeasureError):
        calib_post.logic_level(np.array([0.0, 0.9]), 1.8)
    assert calib_post.logic_level(np.array([0.0, 1.75]), 1.8) == 1
    assert calib_post.logic_level(np.array([1.8, 0.05]), 1.8) == 0


def first_trial(tau=5e-9, kick=0.02):
    """A first trial: det_rst 20 to 30 ns, cmp_en 65 to 75 ns, clk edges every 10 ns at 0.05.

    hold recovers from 0.1 V towards 0.3 V with the time constant tau after the reset,
    and the comparator's kickback lifts it by kick from the deciding edge at 70.05 ns on.
    """
    time = np.arange(0, 100e-9, 0.05e-9)
    clk = np.where((time % 10e-9) < 5e-9, 1.8, 0.0)
    det_rst = np.where((time >= 20e-9) & (time < 30e-9), 1.8, 0.0)
    cmp_en = np.where((time >= 65e-9) & (time < 75e-9), 1.8, 0.0)
    hold = np.where(time < 30e-9, 0.1, 0.3 - 0.2 * np.exp(-(time - 30e-9) / tau))
    hold = hold + np.where(time > 70.05e-9, kick, 0.0)
    return time, hold, clk, cmp_en, det_rst


def two_trials(first_tau, second_tau):
    """The first trial above, then a second one 60 ns later that recovers with its own tau."""
    time = np.arange(0, 160e-9, 0.05e-9)
    clk = np.where((time % 10e-9) < 5e-9, 1.8, 0.0)
    det_rst = np.where(((time >= 20e-9) & (time < 30e-9)) | ((time >= 80e-9) & (time < 90e-9)), 1.8, 0.0)
    cmp_en = np.where(((time >= 65e-9) & (time < 75e-9)) | ((time >= 125e-9) & (time < 135e-9)), 1.8, 0.0)
    first = np.where(time < 30e-9, 0.1, 0.3 - 0.2 * np.exp(-(time - 30e-9) / first_tau))
    reset = first - (time - 80e-9) / 10e-9 * (first - 0.15)
    second = 0.35 - 0.2 * np.exp(-(time - 90e-9) / second_tau)
    hold = np.select([time < 80e-9, time < 90e-9], [first, reset], second)
    return time, hold, clk, cmp_en, det_rst


def missing_at_decision(tau, wait=40e-9 - 0.1e-9, period=10e-9):
    """Missing share of the last period's mean before the deciding edge, wait after the reset."""
    return 100.0 * np.exp(-(wait - period) / tau) * tau / period * (1 - np.exp(-period / tau))


def shares(*trials, stop):
    return [share for share, _ in calib_post.trials_settling(*trials, 0.0, stop, 1.8)]


def first_share(time, hold, clk, cmp_en, det_rst):
    return shares(time, hold, clk, cmp_en, det_rst, stop=time[-1])[0]


def test_firing_unsettled_of_a_known_recovery():
    for tau in (4e-9, 8e-9):
        share = first_share(*first_trial(tau))
        assert share == pytest.approx(missing_at_decision(tau), rel=0.05)
    assert missing_at_decision(8e-9) > 2 * missing_at_decision(4e-9)


def test_firing_ignores_the_kickback_after_the_decision():
    quiet = first_share(*first_trial(8e-9, kick=0.0))
    kicked = first_share(*first_trial(8e-9, kick=0.05))
    assert kicked == pytest.approx(quiet, rel=1e-6)


def test_firing_of_a_falling_hold_is_a_magnitude():
    time, hold, clk, cmp_en, det_rst = first_trial(8e-9, kick=0.0)
    share = first_share(time, 0.4 - hold, clk, cmp_en, det_rst)
    assert share == pytest.approx(missing_at_decision(8e-9), rel=0.1)


def test_firing_ignores_a_ripple_locked_to_the_clock():
    time, hold, clk, cmp_en, det_rst = first_trial(6e-9, kick=0.0)
    rippled = hold + np.where(clk > 0.9, 0.004, 0.0)
    share = first_share(time, rippled, clk, cmp_en, det_rst)
    assert share == pytest.approx(missing_at_decision(6e-9), rel=0.05)


def test_firing_too_soon_after_its_reset_fails():
    time, hold, clk, cmp_en, det_rst = first_trial()
    late_reset = np.where((time >= 40e-9) & (time < 50e-9), 1.8, 0.0)
    with pytest.raises(measure.MeasureError):
        first_share(time, hold, clk, cmp_en, late_reset)


def test_every_firing_is_judged_in_order():
    for first_tau, second_tau in ((4e-9, 8e-9), (8e-9, 4e-9)):
        both = shares(*two_trials(first_tau, second_tau), stop=160e-9)
        assert len(both) == 2
        assert both[0] == pytest.approx(missing_at_decision(first_tau), rel=0.05)
        assert both[1] == pytest.approx(missing_at_decision(second_tau), rel=0.05)


def test_firings_after_the_search_are_left_out():
    assert len(shares(*two_trials(4e-9, 8e-9), stop=100e-9)) == 1


def test_missing_voltage_of_a_known_recovery():
    # 0.2 V step: the share in % of 0.2 V is the missing voltage in mV over 2
    trials = calib_post.trials_settling(*first_trial(8e-9, kick=0.0), 0.0, 100e-9, 1.8)
    share, missing = trials[0]
    assert 1e3 * missing == pytest.approx(2 * share, rel=0.02)


def test_firing_without_reset_fails():
    time, hold, clk, cmp_en, det_rst = first_trial()
    with pytest.raises(measure.MeasureError):
        first_share(time, hold, clk, cmp_en, np.zeros_like(time))


def test_search_without_firing_fails():
    time, hold, clk, cmp_en, det_rst = first_trial()
    with pytest.raises(measure.MeasureError):
        first_share(time, hold, clk, np.zeros_like(time), det_rst)


def write_spectrum(path, frequencies, densities):
    with open(path, "w") as handle:
        handle.write(" frequency onoise_spectrum\n")
        for frequency, density in zip(frequencies, densities):
            handle.write(f" {frequency:.7e} {density:.7e}\n")


def test_spot_noise_interpolates_on_log_scales(tmp_path):
    # a 1/f density of 1 nA at 10 kHz is 0.1 nA at 1 MHz
    frequencies = np.logspace(4, 8, 9)
    write_spectrum(tmp_path / "noise.txt", frequencies, 1e-9 * np.sqrt(1e4 / frequencies))
    assert tail_post.spot_noise(tmp_path / "noise.txt") == pytest.approx(1e-10, rel=1e-3)


def test_spot_noise_outside_the_sweep_fails(tmp_path):
    write_spectrum(tmp_path / "noise.txt", [1e7, 1e8], [1e-10, 1e-10])
    with pytest.raises(measure.MeasureError):
        tail_post.spot_noise(tmp_path / "noise.txt")


def test_fm_term_of_a_known_case():
    # 23 MHz/mA and 0.21 nA/rtHz: 10 log10(2.3e10^2 x 4.41e-20 / 2e12) = -109.3 dBc/Hz
    assert tail_post.fm_dbc(2.3e10, 0.21e-9) == pytest.approx(-109.33, abs=0.01)
    assert tail_post.fm_dbc(4.6e10, 0.21e-9) == pytest.approx(-109.33 + 6.02, abs=0.01)


def test_calibrated_segment_on_every_side():
    # swings at codes 0, 8, 16 and 31
    swings = [0.3, 0.4, 0.5, 0.8]
    assert tail_post.calibrated_segment(swings, 0.35) == (0, pytest.approx(4.0))
    assert tail_post.calibrated_segment(swings, 0.45) == (1, pytest.approx(12.0))
    assert tail_post.calibrated_segment(swings, 0.65) == (2, pytest.approx(23.5))
    # a target outside the runs keeps the nearest end segment
    assert tail_post.calibrated_segment(swings, 0.9)[0] == 2
    assert tail_post.calibrated_segment(swings, 0.2)[0] == 0
    with pytest.raises(measure.MeasureError):
        tail_post.calibrated_segment([0.5, 0.4, 0.6, 0.8], 0.6)
    with pytest.raises(measure.MeasureError):
        tail_post.calibrated_segment([0.3, 0.5, 0.8], 0.4)


def test_pushing_is_the_slope_at_the_code():
    # f = 4 GHz + 40 MHz/mA x I - 5 MHz/mA^2 x I^2, currents at codes 0, 8, 16 and 31
    currents = [1e-3, 1.5e-3, 2e-3, 3.5e-3]
    frequencies = [4e9 + 4e10 * i - 5e12 * i * i for i in currents]
    assert tail_post.pushing(currents, frequencies, 0) == pytest.approx(4e10 - 1e13 * 1e-3)
    assert tail_post.pushing(currents, frequencies, 16) == pytest.approx(4e10 - 1e13 * 2e-3)
    # halfway between codes 16 and 31 the current is 2.75 mA
    assert tail_post.pushing(currents, frequencies, 23.5) == pytest.approx(4e10 - 1e13 * 2.75e-3)
    with pytest.raises(measure.MeasureError):
        tail_post.pushing([2e-3, 1e-3, 3e-3, 4e-3], frequencies, 8)
