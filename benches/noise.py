#!/usr/bin/env python3
"""Noise bench: Leeson estimate on the model's tank plus the tail's FM term, at one corner."""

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
INDUCTOR_LOSS = ("rla", "rlb", "rlc", "rld")


# CORE NOISE AND TANK

def core_control(codes):
    lines = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    plot = 1
    for band, code in codes.items():
        sweep = "noise v(lo_p, lo_n) iprobe lin 241 3.4g 4.8g"
        lines += [f"alterparam band = {band}", f"alterparam code = {code}", "alterparam osc = 1",
                  "reset", sweep, f"setplot noise{plot}", f"wrdata noise_all_b{band}.txt onoise_spectrum"]
        lines += [f"alter @r.xlo.xind.{name}[noisy] = 0" for name in INDUCTOR_LOSS]
        lines += [sweep, f"setplot noise{plot + 2}", f"wrdata noise_rest_b{band}.txt onoise_spectrum",
                  "alterparam osc = 0", "reset", "ac lin 351 2.5g 6g",
                  "let z = mag(v(lo_p) - v(lo_n))", f"wrdata tank_b{band}.txt z", "setplot const"]
        plot += 4
    return ".control\n" + "\n".join(lines) + "\n.endc\n"


def noise_factor(folder, band, f0):
    """Tank-node noise over that of the inductor's loss, at the oscillation frequency."""
    freq, total = measure.read_wrdata(folder / f"noise_all_b{band}.txt", ["onoise_spectrum"])
    freq_rest, rest = measure.read_wrdata(folder / f"noise_rest_b{band}.txt", ["onoise_spectrum"])
    if len(freq) != len(freq_rest) or np.any(freq != freq_rest):
        raise measure.MeasureError(f"band {band}: the two noise sweeps differ")
    if not freq[0] < f0 < freq[-1]:
        raise measure.MeasureError(f"band {band}: {f0:g} Hz lies outside the noise sweep")
    total = np.interp(f0, freq, total["onoise_spectrum"]) ** 2
    loss = total - np.interp(f0, freq, rest["onoise_spectrum"]) ** 2
    if loss <= 0:
        raise measure.MeasureError(f"band {band}: the inductor's loss adds no noise")
    return float(total / loss)


def characteristic_impedance(folder, band):
    """sqrt(L/C) of the passive tank at the buffer port: peak resistance over its Q."""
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
    quality = freq[peak] / (high - low)
    return float(z[peak] / quality), float(quality)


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
    resistance = model_fit.tank_resistance(params, band)
    swing = float(model_fit.settled_swing(params, band, tail))
    signal = swing ** 2 / 2 / resistance

    factor = noise_factor(folder, band, f0)
    z0, passive_q = characteristic_impedance(folder, band)
    loaded_q = resistance / z0
    freq, columns = measure.read_wrdata(folder / f"tail_b{band}.txt", ["onoise_spectrum"])
    tail_noise = np.exp(np.interp(np.log(OFFSETS), np.log(freq), np.log(columns["onoise_spectrum"])))

    leeson = leeson_dbc(OFFSETS, f0, loaded_q, factor, signal, kelvin)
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
        f"noise_factor_b{band}": factor, f"q_loaded_b{band}": loaded_q,
        f"q_passive_b{band}": passive_q, f"signal_b{band}_mw": 1e3 * signal,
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
    outputs = [f"{kind}_b{band}.txt" for band in BANDS for kind in ("noise_all", "noise_rest", "tank")]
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
