"""Waveform measurements of the bfo_lo benches."""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# READING

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: {error}") from error
    if data.size == 0 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names for a table of shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not finite")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: columns[name.lower()] for name in names}


def window(time, signal, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 8:
        raise MeasureError(f"fewer than 8 points between {start:g} and {stop:g} s")
    return time[keep], signal[keep]


# CROSSINGS

def crossings(time, signal, level=0.0, rising=True):
    """Interpolated times at which the signal crosses the level in one direction."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, signal, start, stop):
    """Mean frequency from the rising zero crossings inside the window."""
    edges = crossings(*window(time, signal, start, stop))
    if len(edges) < 3:
        raise MeasureError("fewer than three rising crossings: no oscillation")
    return (len(edges) - 1) / (edges[-1] - edges[0])


# AMPLITUDE AND PHASE

def cycle_peaks(time, signal, start, stop):
    """Largest value of each cycle between consecutive rising zero crossings."""
    t, v = window(time, signal, start, stop)
    edges = crossings(t, v)
    if len(edges) < 2:
        raise MeasureError("fewer than two rising crossings: no oscillation")
    peaks = []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = (t >= first) & (t < last)
        if np.any(inside):
            peaks.append(((first + last) / 2, float(np.max(v[inside]))))
    return np.array(peaks)


def amplitude(time, signal, start, stop):
    """Mean cycle peak in the window, the settled amplitude of an oscillation."""
    return float(np.mean(cycle_peaks(time, signal, start, stop)[:, 1]))


def phase_deg(time, reference, other, start, stop):
    """Phase of the other signal against the reference at the reference's frequency, -180 to 180."""
    f0 = frequency(time, reference, start, stop)
    edges = crossings(*window(time, reference, start, stop))
    t_first, t_last = edges[0], edges[-1]
    grid = np.linspace(t_first, t_last, 64 * (len(edges) - 1), endpoint=False)
    carrier = np.exp(-2j * math.pi * f0 * grid)
    ref = np.sum(np.interp(grid, time, reference) * carrier)
    oth = np.sum(np.interp(grid, time, other) * carrier)
    if abs(ref) == 0 or abs(oth) == 0:
        raise MeasureError("a signal has no component at the oscillation frequency")
    return float((math.degrees(np.angle(oth) - np.angle(ref)) + 180.0) % 360.0 - 180.0)


def settle_time(time, signal, start, settled, fraction=0.9):
    """First time after start at which a cycle peak reaches fraction of the settled amplitude."""
    peaks = cycle_peaks(time, signal, start, time[-1])
    reached = peaks[peaks[:, 1] >= fraction * settled]
    if len(reached) == 0:
        raise MeasureError(f"the amplitude never reaches {fraction:.0%} of {settled:g}")
    return float(reached[0, 0] - start)


# LOGIC EVENTS

def first_crossing(time, signal, level, after=0.0, rising=True):
    """First crossing of the level after a time, in the given direction."""
    keep = time >= after
    edges = crossings(time[keep], signal[keep], level, rising)
    if len(edges) == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")
    return float(edges[0])


def count_edges(time, clock, level, start, stop):
    """Rising clock edges strictly after start and up to stop."""
    edges = crossings(time, clock, level)
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def mean_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply whose source current is given (ngspice sign: negative out)."""
    t, i = window(time, current, start, stop)
    return float(-vdd * np.trapezoid(i, t) / (t[-1] - t[0]))


def worst(values, pick=max):
    """The worst of several named readings, keeping its name."""
    if not values:
        raise MeasureError("nothing to choose from")
    name = pick(values, key=values.get)
    return name, values[name]


def print_figures(figures):
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"figure {name} has no finite value")
        print(f"{name} = {value:.6g}")
