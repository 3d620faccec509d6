#!/usr/bin/env python3
"""Noise bench: Leeson estimate at the LO port plus the tail's FM term, at one corner."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import command  # noqa: E402
import measure  # noqa: E402
import model_fit  # noqa: E402
import tail_post  # noqa: E402

BANDS = (0, 7)
OFFSET = 1e6
OFFSETS = np.logspace(4, 8, 41)
BOLTZMANN = 1.380649e-23
WINDING_LOSS = ("rla", "rlb", "rlc", "rld")
SWEEP = "noise v(lo_p, lo_n) iprobe lin 241 3.4g 4.8g"


# CORE NOISE AND TANK

def core_control(codes):
    lines = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    silence = [f"alter @r.xlo.xind.{name}[noisy] = 0" for name in WINDING_LOSS]
    plot = 1
    for band, code in codes.items():
        # oscillator at its calibrated bias
        lines += [f"alterparam band = {band}", f"alterparam code = {code}", "alterparam osc = 1",
                  "reset", SWEEP, f"setplot noise{plot}",
                  f"wrdata noise_all_b{band}.txt onoise_spectrum"]
        lines += silence + [SWEEP, f"setplot noise{plot + 2}",
                            f"wrdata noise_rest_b{band}.txt onoise_spectrum"]

        # passive tank, pairs off
        lines += ["alterparam osc = 0", "reset", "ac lin 351 2.5g 6g",
                  "let z = mag(v(lo_p) - v(lo_n))", f"wrdata tank_b{band}.txt z",
                  SWEEP, f"setplot noise{plot + 4}",
                  f"wrdata tank_noise_all_b{band}.txt inoise_spectrum"]
        lines += silence + [SWEEP, f"setplot noise{plot + 6}",
                            f"wrdata tank_noise_rest_b{band}.txt inoise_spectrum", "setplot const"]
        plot += 8
    return ".control\n" + "\n".join(lines) + "\n.endc\n"


def spot(folder, name, column, frequency):
    freq, columns = measure.read_wrdata(folder / name, [column])
    if not freq[0] < frequency < freq[-1]:
        raise measure.MeasureError(f"{name}: {frequency:g} Hz lies outside the sweep")
    return float(np.interp(frequency, freq, columns[column]))


def winding_ratio(folder, band, f0):
    """Core's noise at the LO port over the part of it that the windings' loss makes, at f0."""
    total = spot(folder, f"noise_all_b{band}.txt", "onoise_spectrum", f0) ** 2
    rest = spot(folder, f"noise_rest_b{band}.txt", "onoise_spectrum", f0) ** 2
    if total - rest <= 0:
        raise measure.MeasureError(f"band {band}: the windings' loss adds no noise")
    return total / (total - rest)


def winding_noise(folder, band, frequency):
    """Noise current of the windings' loss at the passive tank's LO port, A^2/Hz."""
    total = spot(folder, f"tank_noise_all_b{band}.txt", "inoise_spectrum", frequency) ** 2
    rest = spot(folder, f"tank_noise_rest_b{band}.txt", "inoise_spectrum", frequency) ** 2
    if total - rest <= 0:
        raise measure.MeasureError(f"band {band}: the windings' loss adds no noise to the passive tank")
    return total - rest


def port_tank(folder, band):
    """Peak frequency, peak resistance and Q of the passive tank at the LO port."""
    freq, columns = measure.read_wrdata(folder / f"tank_b{band}.txt", ["z"])
    z = columns["z"]
    peak = int(np.argmax(z))
    if peak in (0, len(z) - 1):
        raise measure.MeasureError(f"band {band}: the tank impedance peaks at the sweep's edge")
    half = z[peak] / math.sqrt(2)
    below = np.nonzero(z[:peak] < half)[0]
    above = np.nonzero(z[peak:] < half)[0]
    if len(below) == 0 or len(above) == 0:
        raise measure.MeasureError(f"band {band}: no -3 dB points around the tank's peak")
    low_index, high_index = below[-1], peak + above[0]
    low = np.interp(half, [z[low_index], z[low_index + 1]], [freq[low_index], freq[low_index + 1]])
    high = np.interp(half, [z[high_index], z[high_index - 1]], [freq[high_index], freq[high_index - 1]])
    return float(freq[peak]), float(z[peak]), float(freq[peak] / (high - low))


def port_figures(folder, band, f0, swing, kelvin):
    """Noise factor, signal power and loaded Q at the LO port, all against one resistance.

    The reference is the passive tank's peak resistance at the LO port with its load, which
    is the loss that the pairs make up there. F is the port's noise current over that of
    this resistance, Ps the power that the swing drives into it and Q_L this resistance
    over sqrt(L/C) at the port. With one resistance in all three, Leeson far from the
    carrier reduces to i_n^2 / (A^2 (4 pi fm C)^2), whatever the reference is.
    """
    peak_hz, resistance, quality = port_tank(folder, band)

    # Take only a ratio from the runs at the calibrated bias. There the pairs' full
    # small-signal gm leaves the port with a net negative conductance and no resonance,
    # so their transfer to the port is not the tank's. The windings' noise is referred
    # to the port through the passive tank instead.
    ratio = winding_ratio(folder, band, f0)
    winding = winding_noise(folder, band, peak_hz)
    current = ratio * winding
    return {
        "noise_factor": current * resistance / (4 * BOLTZMANN * kelvin),
        "signal": swing ** 2 / 2 / resistance,
        "quality": quality,
        "resistance": resistance,
        "winding_resistance": 4 * BOLTZMANN * kelvin / winding,
        "winding_ratio": ratio,
    }


# TAIL NOISE

def tail_control(codes):
    lines = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    plot = 1
    for band, code in codes.items():
        lines += [f"alterparam nx = {code}", "reset", "noise v(isum) ifx dec 10 10k 100meg",
                  f"setplot noise{plot}", f"wrdata tail_b{band}.txt onoise_spectrum", "setplot const"]
        plot += 2
    return ".control\n" + "\n".join(lines) + "\n.endc\n"


# PHASE NOISE

def leeson_dbc(offset, f0, quality, noise_factor_value, signal_watts, kelvin):
    """Leeson's single-sideband phase noise, without a flicker corner."""
    shaped = 1 + (f0 / (2 * quality * offset)) ** 2
    return 10 * np.log10(2 * noise_factor_value * BOLTZMANN * kelvin / signal_watts * shaped)


def power_sum_dbc(*terms):
    return 10 * np.log10(sum(10 ** (np.asarray(term) / 10) for term in terms))


def band_estimate(folder, params, band, code, kelvin, supply_line):
    tail = float(model_fit.tail_current(params, code))
    f0 = model_fit.tank_frequency(params, band, tail)
    push = model_fit.pushing_hz_per_a(params, band, tail)
    swing = float(model_fit.settled_swing(params, band, tail))
    port = port_figures(folder, band, f0, swing, kelvin)

    freq, columns = measure.read_wrdata(folder / f"tail_b{band}.txt", ["onoise_spectrum"])
    tail_noise = np.exp(np.interp(np.log(OFFSETS), np.log(freq), np.log(columns["onoise_spectrum"])))

    leeson = leeson_dbc(OFFSETS, f0, port["quality"], port["noise_factor"], port["signal"], kelvin)
    fm = tail_post.fm_dbc(push, tail_noise, OFFSETS)
    total = power_sum_dbc(leeson, fm)
    np.savetxt(folder / f"pn_b{band}.txt", np.column_stack([OFFSETS, total, leeson, fm]),
               header="offset_hz total_dbc leeson_dbc tail_fm_dbc", fmt="%.6g")

    at = int(np.argmin(abs(OFFSETS - OFFSET)))
    power = model_fit.vdd() * (supply_line[0] * tail + supply_line[1])
    fom = total[at] - 20 * math.log10(f0 / OFFSET) + 10 * math.log10(power / 1e-3)
    return {
        f"pn_b{band}_dbc": float(total[at]), f"leeson_b{band}_dbc": float(leeson[at]),
        f"fm_b{band}_dbc": float(fm[at]), f"fom_b{band}_dbc": float(fom),
        f"noise_factor_b{band}": port["noise_factor"], f"q_loaded_b{band}": port["quality"],
        f"signal_b{band}_mw": 1e3 * port["signal"], f"r_port_b{band}_ohm": port["resistance"],
        f"r_winding_b{band}_ohm": port["winding_resistance"],
        f"winding_ratio_b{band}": port["winding_ratio"],
        f"code_b{band}": code, f"f0_b{band}_ghz": f0 / 1e9,
    }


def with_worst(figures):
    """The figures led by the phase noise and FoM of the band with the higher phase noise."""
    worst = max(BANDS, key=lambda band: figures[f"pn_b{band}_dbc"])
    return {"pn_1mhz_dbc": figures[f"pn_b{worst}_dbc"], "fom_dbc": figures[f"fom_b{worst}_dbc"],
            **figures}


def main():
    folder = command.run_folder()
    macro = command.write_macro(folder)
    cores, params = model_fit.fit_at_corner(folder, macro)

    binary = model_fit.compile_model(folder)
    codes = {}
    for band in BANDS:
        run = model_fit.run_model(binary, params, band)
        if run["fail"]:
            raise measure.MeasureError(f"the model's search at band {band} ended in fail")
        codes[band] = int(run["code"])

    core = command.bench_deck("noise_core.spice", macro, control=core_control(codes))
    kinds = ("noise_all", "noise_rest", "tank", "tank_noise_all", "tank_noise_rest")
    outputs = [f"{kind}_b{band}.txt" for band in BANDS for kind in kinds]
    command.run_ngspice(folder, "noise_core", core, outputs)
    tail = command.bench_deck("tail.spice", macro, {"done": 1}, control=tail_control(codes))
    command.run_ngspice(folder, "noise_tail", tail, [f"tail_b{band}.txt" for band in BANDS])

    top = [run for (band, _), run in cores.items() if band == model_fit.TOP_BAND]
    supply_line = np.polyfit([run["tail"] for run in top], [run["supply"] for run in top], 1)
    kelvin = 273.15 + model_fit.temperature()
    figures = {}
    for band in BANDS:
        figures.update(band_estimate(folder, params, band, codes[band], kelvin, supply_line))
    measure.print_figures(with_worst(figures))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"noise: {error}")
