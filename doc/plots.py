#!/usr/bin/env python3
"""Datasheet curves of bfo_lo as small PNG files, drawn from the run folders of a sign-off run."""

import argparse
import contextlib
import dataclasses
import io
import math
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np
from PIL import Image

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import model_fit  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:red"}
HOLD_COLOUR = "tab:purple"
SIZE = (6.4, 4.0)  # inches at DPI: 640 x 400 px
DPI = 100

BANDS = range(8)
TOP_BAND = 7
BAND_CODES = {0: "floor code 0", 31: "full-scale code 31"}
BAND_SETTLED = (16e-9, 24e-9)
BAND_EDGES_GHZ = (3.9, 4.1)

MODEL_CODES = tuple(code for band, code in model_fit.CORE_RUNS if band == TOP_BAND)
MODEL_SETTLED = model_fit.SETTLED
MODEL_PARAMS = ("i_floor", "i_lsb", "r_top", "i_loss", "f_top", "c_ratio", "r_exponent")
TARGET_MV = 600
WINDOW_MV = (480, 720)

STARTUP_SPAN = (-2e-9, 20e-9)  # around the en pin's rising edge
ENVELOPE_BIN = 0.5e-9

NOISE_BANDS = (0, 7)
NOISE_COLUMNS = ("offset_hz", "total_dbc", "leeson_dbc", "tail_fm_dbc")
NOISE_SPAN = (1e4, 1e8)
NOISE_OFFSET = 1e6
NOISE_LIMIT_DBC = -106


class PlotError(Exception):
    pass


class MissingRun(PlotError):
    pass


@contextlib.contextmanager
def about(path):
    """Turns a measurement error into one that names the file it came from."""
    try:
        yield
    except (ValueError, OSError) as error:
        message = str(error)
        raise PlotError(message if str(path) in message else f"{path}: {message}") from error


# RUN FOLDERS

@dataclasses.dataclass(frozen=True)
class Point:
    corner: str
    band: int | None = None
    sample: int | None = None
    other: str = ""


POINT = re.compile(r"(?P<corner>[A-Za-z0-9]+)(?:_band_(?P<band>\d+)(?:\.0*)?(?=_|$))?"
                   r"(?P<other>.*?)(?:_sample_(?P<sample>\d+))?")


def parse_point(name):
    """Corner, band and mismatch sample of a run folder, e.g. tt, tt_band_7 or tt_band_7.0_sample_3."""
    match = POINT.fullmatch(name)
    if match is None:
        raise PlotError(f"run folder {name!r} is not CORNER[_band_B][_sample_N]")
    band, sample = match["band"], match["sample"]
    return Point(match["corner"], None if band is None else int(band),
                 None if sample is None else int(sample), match["other"])


def run_folder(spec, bench, corner, band=None):
    """The one folder of a bench at a corner and band, without a mismatch sample or other changes."""
    wanted = Point(corner, band)
    found = [folder for folder in sorted((spec / bench).glob(f"{corner}*"))
             if folder.is_dir() and POINT.fullmatch(folder.name) and parse_point(folder.name) == wanted]
    where = f"the {bench} bench at {corner}" + ("" if band is None else f", band {band}")
    if not found:
        raise MissingRun(f"no run folder for {where} under {spec / bench}")
    if len(found) > 1:
        raise PlotError(f"{len(found)} run folders for {where}: {', '.join(f.name for f in found)}")
    return found[0]


def per_corner(spec, bench, load, partial, corners=CORNERS, band=None):
    """load(folder) at each corner; with partial, a corner without a folder is left out."""
    loaded = {}
    for corner in corners:
        try:
            folder = run_folder(spec, bench, corner, band)
        except MissingRun as error:
            if not partial:
                raise
            print(f"plots: left out: {error}", file=sys.stderr)
            continue
        loaded[corner] = load(folder)
    if not loaded:
        raise MissingRun(f"no corner of the {bench} bench under {spec / bench}")
    return loaded


# READING

def read_columns(path, names):
    with about(path):
        return measure.read_wrdata(path, names)


def read_params(path):
    params = {}
    with about(path):
        lines = path.read_text().splitlines()
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        name, found, value = line.partition("=")
        try:
            params[name.strip()] = float(value)
        except ValueError:
            found = False
        if not found:
            raise PlotError(f"{path}, line {number}: {line!r} is not 'name = value'")
    missing = [name for name in MODEL_PARAMS if name not in params]
    if missing:
        raise PlotError(f"{path} lacks {', '.join(missing)}")
    return params


def read_table(path, names):
    """A numpy.savetxt table whose '#' header line names its columns."""
    with about(path):
        with open(path) as handle:
            header = handle.readline().lstrip("#").split()
            try:
                data = np.loadtxt(handle, ndmin=2)
            except ValueError as error:
                raise PlotError(f"{path}: {error}") from error
    if header != list(names):
        raise PlotError(f"{path}: header {' '.join(header) or '(none)'} is not '# {' '.join(names)}'")
    if data.size == 0 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: not a finite table of {len(names)} columns")
    return {name: data[:, index] for index, name in enumerate(names)}


# LOADING

def load_band(spec, partial):
    def load(folder):
        frequencies = {}
        for code in BAND_CODES:
            frequencies[code] = []
            for band in BANDS:
                path = folder / f"band_b{band}_c{code}.txt"
                time, v = read_columns(path, ["v(lo_p)", "v(lo_n)"])
                with about(path):
                    lo = v["v(lo_p)"] - v["v(lo_n)"]
                    frequencies[code].append(measure.frequency(time, lo, *BAND_SETTLED) / 1e9)
        return frequencies

    return per_corner(spec, "band", load, partial)


def model_swing(params, band, codes):
    """Settled differential peak swing of the model at a band, against tail code."""
    return model_fit.settled_swing(params, band, model_fit.tail_current(params, codes))


def load_model(spec, partial):
    def load(folder):
        swings = []
        for code in MODEL_CODES:
            path = folder / f"core_b{TOP_BAND}_c{code}.txt"
            time, v = read_columns(path, ["v(lo_p)", "v(lo_n)"])
            with about(path):
                swings.append(1e3 * measure.amplitude(time, v["v(lo_p)"] - v["v(lo_n)"], *MODEL_SETTLED))
        return {"swing_mv": swings, "params": read_params(folder / "params.txt")}

    return per_corner(spec, "model", load, partial)


def load_startup(spec, partial):
    def load(folder):
        path = folder / "startup.txt"
        names = ["v(vdd)", "v(en)", "v(xlo.xana.x1)", "v(xlo.xana.x2)", "v(lo_p)", "v(lo_n)"]
        time, v = read_columns(path, names)
        with about(path):
            start = measure.first_crossing(time, v["v(en)"], float(v["v(vdd)"][-1]) / 2)
        shown = (time >= start + STARTUP_SPAN[0]) & (time <= start + STARTUP_SPAN[1])
        if time[-1] < start + STARTUP_SPAN[1]:
            raise PlotError(f"{path} ends {1e9 * (time[-1] - start):.1f} ns after en rises")
        return {
            "time_ns": 1e9 * (time[shown] - start),
            "buffer_mv": 1e3 * (v["v(lo_p)"] - v["v(lo_n)"])[shown],
            "core_mv": 1e3 * (v["v(xlo.xana.x1)"] - v["v(xlo.xana.x2)"])[shown],
        }

    return per_corner(spec, "startup", load, partial, corners=["tt"], band=0)


def envelope(time, signal, width):
    """Largest magnitude in each bin of the given width, at the bin's centre."""
    edges = np.arange(time[0], time[-1], width)
    starts = np.searchsorted(time, edges)
    keep = np.diff(np.append(starts, len(time))) > 0
    starts, edges = starts[keep], edges[keep]
    return edges + width / 2, np.maximum.reduceat(np.abs(signal), starts)


def load_calib(spec, partial):
    def load(folder):
        path = folder / "calib.txt"
        bits = [f"v(code{bit})" for bit in range(5)]
        names = ["v(vdd)", "v(en)", "v(lo_p)", "v(lo_n)", "v(done)", "v(xlo.xana.hold)"] + bits
        time, v = read_columns(path, names)
        half = v["v(vdd)"] / 2
        with about(path):
            start = measure.first_crossing(time, v["v(en)"], float(half[-1]))
        try:
            done = measure.first_crossing(time, v["v(done)"], float(half[-1]), after=start)
        except measure.MeasureError as error:
            raise PlotError(f"{path}: done never rises after en") from error
        code = sum((v[f"v(code{bit})"] > half).astype(int) << bit for bit in range(5))
        centres, peaks = envelope(time, v["v(lo_p)"] - v["v(lo_n)"], ENVELOPE_BIN)
        return {
            "time_ns": 1e9 * (time - start),
            "code": code,
            "hold_v": v["v(xlo.xana.hold)"],
            "done_ns": 1e9 * (done - start),
            "final_code": int(code[-1]),
            "envelope_time_ns": 1e9 * (centres - start),
            "envelope_mv": 1e3 * peaks,
        }

    return per_corner(spec, "calib", load, partial, corners=["tt"], band=TOP_BAND)


def load_noise(spec, partial):
    def load(folder):
        tables = {band: read_table(folder / f"pn_b{band}.txt", NOISE_COLUMNS) for band in NOISE_BANDS}

        def at_offset(band):
            table = tables[band]
            return float(np.interp(math.log(NOISE_OFFSET), np.log(table["offset_hz"]), table["total_dbc"]))

        worse = max(NOISE_BANDS, key=at_offset)
        return {"band": worse, **tables[worse]}

    return per_corner(spec, "noise", load, partial)


# DRAWING

def palette():
    """Greys, and every line colour faded towards white: the colours of the written PNG."""
    entries = [np.full(3, level) for level in np.linspace(0, 1, 64)]
    for colour in [*COLOURS.values(), HOLD_COLOUR]:
        rgb = np.array(matplotlib.colors.to_rgb(colour))
        entries += [rgb + (1 - rgb) * fade for fade in np.linspace(0, 0.95, 16)]
    return np.round(255 * np.array(entries)).astype(int)


def palette_image(rgb):
    """The nearest palette entry for each pixel; Pillow's own mapping rounds off the low bits."""
    colours = palette()
    pixels = np.asarray(rgb).reshape(-1, 3).astype(int) @ [65536, 256, 1]
    packed, inverse = np.unique(pixels, return_inverse=True)
    unique = np.stack([packed >> 16, (packed >> 8) & 255, packed & 255], axis=1)
    nearest = np.argmin(((unique[:, None, :] - colours[None, :, :]) ** 2).sum(axis=2), axis=1)
    image = Image.fromarray(nearest[inverse].astype(np.uint8).reshape(rgb.height, rgb.width))
    image.putpalette(colours.ravel().tolist())
    return image


def figure(rows=1, sharex=False):
    return plt.subplots(rows, 1, figsize=SIZE, sharex=sharex, squeeze=False)


def finish(fig, path, run_label, note=""):
    fig.text(0.01, 0.01, run_label, fontsize=6.5, color="0.35", ha="left", va="bottom")
    if note:
        fig.text(0.99, 0.01, note, fontsize=6.5, color="0.35", ha="right", va="bottom")
    fig.tight_layout(rect=(0, 0.035, 1, 1))
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    plt.close(fig)

    # A fixed palette keeps each line's colour exact, where an adaptive one can merge two
    # corners that draw few pixels. The palette image is a fraction of the size of
    # matplotlib's RGBA one and carries no software tag, so the same runs give the same file.
    palette_image(Image.open(buffer).convert("RGB")).save(path, optimize=True)
    print(f"wrote {path}")


def corner_handles(corners):
    return [Line2D([], [], color=COLOURS[corner], label=corner) for corner in corners]


def draw_band(data, path, run_label):
    fig, axes = figure()
    ax = axes[0, 0]
    styles = {0: ("o", "-"), 31: ("s", "--")}
    for corner, frequencies in data.items():
        for code, values in frequencies.items():
            marker, line = styles[code]
            ax.plot(BANDS, values, marker=marker, linestyle=line, color=COLOURS[corner], markersize=4)
    for edge in BAND_EDGES_GHZ:
        ax.axhline(edge, color="0.3", linestyle=":", linewidth=1)
        ax.annotate(f"{edge} GHz", (7.75, edge), fontsize=7, color="0.3", ha="right", va="bottom")
    handles = corner_handles(data) + [
        Line2D([], [], color="0.2", marker=styles[code][0], linestyle=styles[code][1], markersize=4,
               label=text) for code, text in BAND_CODES.items()]
    ax.legend(handles=handles, fontsize=7, loc="upper left")
    ax.set_xticks(list(BANDS))
    ax.set_xlim(-0.3, 7.8)
    ax.set_xlabel("band code")
    ax.set_ylabel("oscillation frequency (GHz)")
    ax.set_title("Frequency against band code", fontsize=10)
    ax.grid(alpha=0.3)
    finish(fig, path, run_label)


def draw_swing(data, path, run_label):
    fig, axes = figure()
    ax = axes[0, 0]
    codes = np.arange(32)
    ax.axhspan(*WINDOW_MV, color="0.85", zorder=0)
    ax.axhline(TARGET_MV, color="0.3", linestyle="--", linewidth=1)
    ax.annotate(f"target {TARGET_MV} mV, window {WINDOW_MV[0]} to {WINDOW_MV[1]} mV",
                (0.5, WINDOW_MV[1] - 8), fontsize=7, color="0.3", va="top")
    for corner, runs in data.items():
        ax.plot(codes, 1e3 * model_swing(runs["params"], TOP_BAND, codes), color=COLOURS[corner])
        ax.plot(MODEL_CODES, runs["swing_mv"], "o", color=COLOURS[corner], markersize=5)
    handles = corner_handles(data) + [
        Line2D([], [], color="0.2", marker="o", linestyle="none", markersize=5, label="transistors"),
        Line2D([], [], color="0.2", label="model")]
    ax.legend(handles=handles, fontsize=7, loc="lower right")
    ax.set_xlim(-0.5, 31.5)
    ax.set_ylim(bottom=0)
    ax.set_xlabel("tail code")
    ax.set_ylabel("differential peak swing (mV)")
    ax.set_title(f"Settled swing against tail code, band {TOP_BAND}", fontsize=10)
    ax.grid(alpha=0.3)
    finish(fig, path, run_label)


def draw_startup(data, path, run_label):
    run = data["tt"]
    fig, axes = figure(rows=2, sharex=True)
    traces = [("buffer_mv", "lo_p - lo_n (mV)"), ("core_mv", "x1 - x2 (mV)")]
    for ax, (key, label) in zip(axes[:, 0], traces):
        ax.plot(run["time_ns"], run[key], color=COLOURS["tt"], linewidth=0.6)
        ax.axvline(0, color="0.3", linestyle=":", linewidth=1)
        ax.set_ylabel(label)
        ax.grid(alpha=0.3)
    axes[0, 0].set_title("Start-up at tt, band 0, floor code", fontsize=10)
    axes[1, 0].set_xlabel("time from en rising (ns)")
    axes[1, 0].set_xlim(1e9 * STARTUP_SPAN[0], 1e9 * STARTUP_SPAN[1])
    finish(fig, path, run_label)


def draw_calib(data, path, run_label):
    run = data["tt"]
    fig, axes = figure(rows=2, sharex=True)
    top, bottom = axes[:, 0]
    top.step(run["time_ns"], run["code"], where="post", color=COLOURS["tt"], label="tail code")
    top.set_ylabel("tail code")
    top.set_ylim(-1, 32)
    top.set_yticks([0, 8, 16, 24, 31])
    hold_axis = top.twinx()
    hold_axis.plot(run["time_ns"], run["hold_v"], color=HOLD_COLOUR, linewidth=0.7, label="detector hold")
    hold_axis.set_ylabel("detector hold (V)")
    handles = top.get_legend_handles_labels()[0] + hold_axis.get_legend_handles_labels()[0]
    top.legend(handles=handles, fontsize=7, loc="lower right")
    top.set_title(f"Calibration at tt, band {TOP_BAND}: done {run['done_ns']:.0f} ns after en, "
                  f"final code {run['final_code']}", fontsize=10)

    bottom.axhspan(*WINDOW_MV, color="0.85", zorder=0)
    bottom.plot(run["envelope_time_ns"], run["envelope_mv"], color=COLOURS["tt"])
    bottom.set_ylabel("|lo_p - lo_n| peak (mV)")
    bottom.set_xlabel("time from en rising (ns)")
    bottom.set_ylim(bottom=0)
    for ax in (top, bottom):
        ax.axvline(run["done_ns"], color="0.3", linestyle="--", linewidth=1)
        ax.grid(alpha=0.3)
    bottom.annotate("done", (run["done_ns"], 0.05), xycoords=("data", "axes fraction"),
                    xytext=(-3, 0), textcoords="offset points", ha="right", fontsize=7, color="0.3")
    bottom.set_xlim(run["time_ns"][0], run["time_ns"][-1])
    finish(fig, path, run_label)


def draw_noise(data, path, run_label):
    fig, axes = figure()
    ax = axes[0, 0]
    for corner, run in data.items():
        ax.semilogx(run["offset_hz"], run["total_dbc"], color=COLOURS[corner],
                    label=f"{corner}, band {run['band']}")
    if "tt" in data:
        run = data["tt"]
        ax.semilogx(run["offset_hz"], run["leeson_dbc"], color=COLOURS["tt"], linestyle="--",
                    linewidth=0.9, label="tt, Leeson term")
        ax.semilogx(run["offset_hz"], run["tail_fm_dbc"], color=COLOURS["tt"], linestyle="-.",
                    linewidth=0.9, label="tt, tail FM term")
    ax.plot([NOISE_OFFSET], [NOISE_LIMIT_DBC], marker="v", color="black", linestyle="none",
            markersize=7, label=f"limit {NOISE_LIMIT_DBC} dBc/Hz at 1 MHz")
    ax.axvline(NOISE_OFFSET, color="0.3", linestyle=":", linewidth=1)
    ax.set_xlim(*NOISE_SPAN)
    ax.set_xlabel("offset from the carrier (Hz)")
    ax.set_ylabel("phase noise (dBc/Hz)")
    ax.set_title("Phase noise, worse of bands 0 and 7", fontsize=10)
    ax.legend(fontsize=7, loc="upper right")
    ax.grid(alpha=0.3, which="both")
    finish(fig, path, run_label, note="estimate from .noise")


PLOTS = [
    ("band_frequency.png", load_band, draw_band),
    ("swing_code.png", load_model, draw_swing),
    ("startup.png", load_startup, draw_startup),
    ("calibration.png", load_calib, draw_calib),
    ("phase_noise.png", load_noise, draw_noise),
]


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff-dir", type=Path, default=Path("build/signoff/bfo_lo"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--run-label", required=True, help="the run the figures come from, printed in each")
    parser.add_argument("--partial", action="store_true",
                        help="leave out a corner or plot whose run folder is absent (development only)")
    arguments = parser.parse_args(argv)
    if not arguments.run_label.strip():
        parser.error("--run-label is empty")
    spec = arguments.signoff_dir / "spec"

    # Every figure is read before any is drawn, so that a bad run writes no PNG at all.
    try:
        if not spec.is_dir():
            raise PlotError(f"{spec} is not a folder: no sign-off run there")
        loaded = []
        for name, load, draw in PLOTS:
            try:
                loaded.append((name, draw, load(spec, arguments.partial)))
            except MissingRun as error:
                if not arguments.partial:
                    raise
                print(f"plots: {name} left out: {error}", file=sys.stderr)
    except PlotError as error:
        sys.exit(f"plots: {error}")

    arguments.out.mkdir(parents=True, exist_ok=True)
    for name, draw, data in loaded:
        draw(data, arguments.out / name, arguments.run_label)


if __name__ == "__main__":
    main()
