#!/usr/bin/env python3
"""Band bench figures: band edges, largest step, mode phase and device stress."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

BANDS = range(8)
CODES = (0, 31)
SETTLED = (16e-9, 24e-9)

CORE = "xlo.x1 xlo.x2".split()
SEGMENT_NODES = [f"xlo.xcore.xbank.xseg{k}.{node}" for k in range(7) for node in ("a", "b", "gate")]
TAIL_C, TAIL_B, VMID = "xlo.xcore.tail_c", "xlo.xcore.tail_b", "xlo.xcore.xbank.vmid"

# Terminal pairs of every bfo_core device whose voltages can leave the supply range:
# the pairs (drain, gate, source), the varactors (gate, well) and the band switches.
STRESS_PAIRS = [
    ("xlo.x1", "xlo.x2"), ("xlo.x1", TAIL_C), ("xlo.x2", TAIL_C),
    ("lo_n", "xlo.x1"), ("lo_p", "xlo.x2"), ("xlo.x1", TAIL_B), ("xlo.x2", TAIL_B),
    ("lo_p", TAIL_B), ("lo_n", TAIL_B),
    ("xlo.x1", VMID), ("xlo.x2", VMID),
]
for k in range(7):
    a, b, gate = (f"xlo.xcore.xbank.xseg{k}.{node}" for node in ("a", "b", "gate"))
    STRESS_PAIRS += [(a, b), (a, gate), (b, gate)]

NODES = CORE + ["lo_p", "lo_n", TAIL_C, TAIL_B, VMID] + SEGMENT_NODES


def read_run(folder, band, code):
    names = [f"v({node})" for node in NODES]
    time, columns = measure.read_wrdata(Path(folder) / f"band_b{band}_c{code}.txt", names)
    return time, {node: columns[f"v({node})"] for node in NODES}


def run_figures(time, nodes):
    core = nodes["xlo.x1"] - nodes["xlo.x2"]
    buffer = nodes["lo_p"] - nodes["lo_n"]
    return {
        "f_ghz": measure.frequency(time, core, *SETTLED) / 1e9,
        "phase_deg": measure.phase_deg(time, core, buffer, *SETTLED),
        "swing_mv": 1e3 * measure.amplitude(time, buffer, *SETTLED),
        "stress_v": stress(time, nodes),
    }


def stress(time, nodes, pairs=None, after=SETTLED[0]):
    """Largest voltage between any listed pair of terminals once the swing has settled."""
    keep = time >= after
    pairs = STRESS_PAIRS if pairs is None else pairs
    return max(float(abs(nodes[a][keep] - nodes[b][keep]).max()) for a, b in pairs)


def band_figures(runs):
    """Datasheet figures from the runs, keyed by (band, code)."""
    missing = [(band, code) for band in BANDS for code in CODES if (band, code) not in runs]
    if missing:
        raise measure.MeasureError(f"band runs missing: {missing}")
    freq = {key: run["f_ghz"] for key, run in runs.items()}
    steps = {f"b{band}_c{code}": 1e3 * (freq[(band + 1, code)] - freq[(band, code)])
             for band in range(7) for code in CODES}
    if min(steps.values()) <= 0:
        name, value = measure.worst(steps, min)
        raise measure.MeasureError(f"the band is not monotonic: step {name} is {value:.1f} MHz")
    figures = {
        "f_low_ghz": max(freq[(0, code)] for code in CODES),
        "f_high_ghz": min(freq[(7, code)] for code in CODES),
        "step_max_mhz": measure.worst(steps, max)[1],
        "step_min_mhz": measure.worst(steps, min)[1],
        "mode_phase_max_deg": max(abs(runs[(band, 31)]["phase_deg"]) for band in BANDS),
        "stress_max_v": max(runs[(band, 31)]["stress_v"] for band in BANDS),
        "swing_floor_b0_mv": runs[(0, 0)]["swing_mv"],
        "swing_floor_b7_mv": runs[(7, 0)]["swing_mv"],
        "swing_full_b0_mv": runs[(0, 31)]["swing_mv"],
        "swing_full_b7_mv": runs[(7, 31)]["swing_mv"],
    }
    for (band, code), value in sorted(freq.items()):
        figures[f"f_b{band}_c{code}_ghz"] = value
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    runs = {(band, code): run_figures(*read_run(folder, band, code)) for band in BANDS for code in CODES}
    measure.print_figures(band_figures(runs))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"band_post: {error}")
