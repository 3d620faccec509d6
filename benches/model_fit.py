"""Block runs of the real-number model, its parameter fit, and its runs in Icarus."""

import math
import os
import subprocess
from pathlib import Path

import numpy as np

import command
import measure
from measure import MeasureError

CORE_NAMES = ["v(lo_p)", "v(lo_n)", "v(vdd)", "i(vtap)", "i(vsup)", "v(xlo.hold)", "v(xlo.rep)"]
CORE_STOP = 28e-9
SETTLED = (20e-9, 28e-9)
VREF_ABOVE = 0.24
TOP_BAND = 7
CORE_RUNS = [(7, 0), (7, 10), (7, 18), (7, 31), (0, 24)]  # (band, code)
MODEL_SOURCES = ("model/bfo_lo.sv", "model/calibrate.sv", "rtl/lo_cal.sv")


def vdd():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise MeasureError("SIGNOFF_VDD is not set (run through signoff)")
    return float(value)


def temperature():
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None:
        raise MeasureError("SIGNOFF_TEMP is not set (run through signoff)")
    return float(value)


# CORE RUNS

def core_file(band, code):
    return f"core_b{band}_c{code}.txt"


def core_control(runs):
    names = " ".join(CORE_NAMES)
    lines = ["set num_threads=1", "option klu bypass=1", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=7", f"save {names}"]
    for band, code in runs:
        lines += [f"alterparam band = {band}", f"alterparam code = {code}", "reset",
                  f"tran 5p {CORE_STOP:g} 0 5p", f"wrdata {core_file(band, code)} {names}",
                  "destroy all"]
    return ".control\n" + "\n".join(lines) + "\n.endc\n"


def run_cores(folder, macro, runs):
    text = command.bench_deck("model_core.spice", macro, control=core_control(runs))
    command.run_ngspice(folder, "core", text, [core_file(b, c) for b, c in runs])
    return {(band, code): read_core(folder / core_file(band, code)) for band, code in runs}


def read_core(path):
    time, v = measure.read_wrdata(path, CORE_NAMES)
    lo = v["v(lo_p)"] - v["v(lo_n)"]

    def mean(name):
        return float(np.mean(measure.window(time, v[name], *SETTLED)[1]))

    return {
        "swing": measure.amplitude(time, lo, *SETTLED),
        "f": measure.frequency(time, lo, *SETTLED),
        "tail": mean("i(vtap)"),
        "supply": -mean("i(vsup)"),
        "vdd": mean("v(vdd)"),
        "hold": mean("v(xlo.hold)"),
        "rep": mean("v(xlo.rep)"),
    }


# COMPARATOR RUN

def run_comparator(folder, macro):
    command.run_ngspice(folder, "cmp", command.bench_deck("model_cmp.spice", macro), ["cmp.txt"])
    time, v = measure.read_wrdata(folder / "cmp.txt", ["v(hold)", "v(rep)", "v(clk)", "v(cmp)", "v(vdd)"])
    return comparator_figures(time, v["v(hold)"], v["v(rep)"], v["v(clk)"], v["v(cmp)"], v["v(vdd)"])


def comparator_figures(time, hold, rep, clk, cmp, supply, ramp_end=320e-9):
    """Offset from the first firing of the ramp that raises cmp; decision time of the last firing."""
    half = float(np.median(supply)) / 2
    edges = measure.crossings(time, clk, half)
    if len(edges) < 4:
        raise MeasureError("the comparator run has fewer than four clock edges")
    trip = None
    for edge, after in zip(edges[:-1], edges[1:]):
        if edge > ramp_end:
            break
        if np.interp(after - 0.5e-9, time, cmp) > half:
            trip = float(np.interp(edge, time, hold - rep))
            break
    if trip is None:
        raise MeasureError("cmp never rose on the ramp")
    last = edges[-1]
    rise = measure.first_crossing(time, cmp, half, after=last)
    return {"cmp_offset": -trip, "t_decide": 1e9 * (rise - last)}


# FIT

def fit(cores, comparator, supply_volts):
    """Model parameters from the core runs and the comparator run.

    cores maps (band, code) to a run; the top band needs at least three codes, and
    one other band gives the bank's ratio and the transresistance's slope.
    """
    top = sorted((code, run) for (band, code), run in cores.items() if band == TOP_BAND)
    other = [(band, code, run) for (band, code), run in cores.items() if band != TOP_BAND]
    if len(top) < 3 or not other:
        raise MeasureError("the fit needs three codes at band 7 and one run at another band")
    codes = np.array([code for code, _ in top], dtype=float)
    tail = np.array([run["tail"] for _, run in top])
    freq = np.array([run["f"] for _, run in top])
    swing = np.array([run["swing"] for _, run in top])
    if np.any(np.diff(tail) <= 0) or np.any(np.diff(swing) <= 0):
        raise MeasureError("tail current or swing does not rise with the code at band 7")

    i_lsb, i_floor = np.polyfit(codes, tail, 1)
    i_ref = float(np.median(tail))
    a2, a1, a0 = np.polyfit(tail - i_ref, freq, 2)
    slope, intercept = np.polyfit(tail, swing, 1)
    i_loss = -intercept / slope
    r_top = slope * math.pi / 4

    def pushed(current):
        x = current - i_ref
        return 1 + (a1 / a0) * x + (a2 / a0) * x * x

    band, code, run = other[0]
    segments = TOP_BAND - band
    c_ratio = ((a0 * pushed(run["tail"]) / run["f"]) ** 2 - 1) / segments
    unpushed = 1 / math.sqrt(1 + c_ratio * segments)
    r_band = run["swing"] * math.pi / 4 / (run["tail"] - i_loss)
    r_exponent = math.log(r_band / r_top) / math.log(unpushed)

    # the detector line through the two runs nearest the trip
    rep = float(np.mean([run["rep"] for _, run in top]))
    nearest = sorted(top, key=lambda item: abs(item[1]["hold"] - rep))[:2]
    (_, low), (_, high) = sorted(nearest, key=lambda item: item[0])
    gain = (high["hold"] - low["hold"]) / ((high["swing"] - low["swing"]) / 2)
    vgs_hold = supply_volts + gain * low["swing"] / 2 - low["hold"]
    vgs_rep = supply_volts + VREF_ABOVE - rep

    return {
        "vdd": supply_volts, "vref_above": VREF_ABOVE,
        "i_floor": float(i_floor), "i_lsb": float(i_lsb),
        "f_top": float(a0), "c_ratio": float(c_ratio),
        "pushing": float(a1 / a0), "pushing2": float(a2 / a0), "i_ref": i_ref,
        "r_top": float(r_top), "r_exponent": float(r_exponent), "i_loss": float(i_loss),
        "gain": float(gain), "vgs_hold": float(vgs_hold), "vgs_rep": float(vgs_rep),
        "cmp_offset": comparator["cmp_offset"], "t_decide": comparator["t_decide"],
    }


def fit_at_corner(folder, macro):
    """Core runs, comparator run and fitted parameters, which also go to params.txt."""
    cores = run_cores(folder, macro, CORE_RUNS)
    params = fit(cores, run_comparator(folder, macro), vdd())
    (folder / "params.txt").write_text("".join(f"{k} = {v:.6g}\n" for k, v in params.items()))
    return cores, params


# MODEL EQUATIONS
# The equations of model/bfo_lo.sv, for the figures that the model does not print

def tail_current(params, code):
    return params["i_floor"] + params["i_lsb"] * np.asarray(code, dtype=float)


def band_frequency(params, band):
    return params["f_top"] / math.sqrt(1 + params["c_ratio"] * (TOP_BAND - band))


def tank_frequency(params, band, current):
    excess = current - params["i_ref"]
    return band_frequency(params, band) * (1 + params["pushing"] * excess + params["pushing2"] * excess ** 2)


def pushing_hz_per_a(params, band, current):
    """Magnitude of the frequency's slope against the tail current."""
    excess = current - params["i_ref"]
    return abs(band_frequency(params, band) * (params["pushing"] + 2 * params["pushing2"] * excess))


def tank_resistance(params, band):
    return params["r_top"] * (band_frequency(params, band) / params["f_top"]) ** params["r_exponent"]


def settled_swing(params, band, current):
    above = np.asarray(current, dtype=float) - params["i_loss"]
    return np.where(above > 0, 4 / math.pi * tank_resistance(params, band) * above, 0.0)


# MODEL RUN

def compile_model(folder):
    binary = folder / "calibrate.vvp"
    sources = [str(command.ROOT / source) for source in MODEL_SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog: {result.stderr.strip()}")
    return binary


def run_model(binary, params, band):
    """One calibration of the compiled model with lo_cal at a band; its printed figures."""
    folder = binary.parent
    plusargs = [f"+{name}={value:.9g}" for name, value in params.items()] + [f"+band={band}"]
    result = subprocess.run(["vvp", "-n", str(binary)] + plusargs, capture_output=True, text=True)
    (folder / f"model_b{band}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "$finish" not in result.stdout + result.stderr:
        raise MeasureError(f"the model run at band {band} did not finish: {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        name, found, value = line.partition(" = ")
        if found:
            try:
                figures[name.strip()] = float(value)
            except ValueError as error:
                raise MeasureError(f"model output: {line!r}") from error
    for name in ("code", "fail", "cycles", "swing_mv", "f_ghz"):
        if name not in figures:
            raise MeasureError(f"the model run at band {band} printed no {name}")
    return figures
