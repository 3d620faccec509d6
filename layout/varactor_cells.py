#!/usr/bin/env python3
"""Magic's capacitance among the kit's varactor cells alone, as they are placed in a layout."""

import argparse
import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import merge_parallel  # noqa: E402

VARACTOR = "sky130_fd_pr__cap_var"
PAIRS = {frozenset(("gate", "well")): "gate_well", frozenset(("gate", "substrate")): "gate_substrate",
         frozenset(("well", "substrate")): "well_substrate"}

# The settings of the extraction that the core is signed off on, capacitance only
SCRIPT = """crashbackups stop
drc off
gds read units.gds
load units
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o units.spice
quit -noprompt
"""


class UnitsError(ValueError):
    pass


# LAYOUT

def stripped(cell, kept):
    """A copy of the hierarchy under cell that holds the varactor cells and nothing else."""
    if cell.name.startswith(VARACTOR):
        return cell
    if cell.name not in kept:
        copy = gdstk.Cell(cell.name)
        for reference in cell.references:
            child = stripped(reference.cell, kept)
            if child is None:
                continue
            placed = gdstk.Reference(child, reference.origin, reference.rotation,
                                     reference.magnification, reference.x_reflection)
            placed.repetition = reference.repetition
            copy.add(placed)
        kept[cell.name] = copy if copy.references else None
    return kept[cell.name]


def units_layout(gds, top_name):
    """The varactor units of a GDS's top cell, flattened into one cell named units."""
    library = gdstk.read_gds(str(gds))
    cells = {cell.name: cell for cell in library.cells}
    if top_name not in cells:
        raise UnitsError(f"{gds} has no cell {top_name}")
    top = stripped(cells[top_name], {})
    if top is None:
        raise UnitsError(f"{top_name} in {gds} places no {VARACTOR} cell")
    flat = gdstk.Cell("units")
    for polygon in top.get_polygons():
        flat.add(polygon)
    return flat


# EXTRACTION

def extract(cell, folder):
    """Magic's netlist of one flat cell, extracted as the sign-off extraction does."""
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(folder / "units.gds"))
    (folder / "extract.tcl").write_text(SCRIPT)
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"],
                            cwd=folder, capture_output=True, text=True, timeout=600)
    netlist = folder / "units.spice"
    if result.returncode != 0 or not netlist.exists():
        raise UnitsError(f"Magic extracted nothing:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return netlist.read_text()


def own_capacitance(text):
    """Units and their capacitance between gate, well and substrate nets, from Magic's netlist.

    Every net is classed by the varactor terminals on it. Capacitance between two gate
    nets is left out: in the whole layout it lies within one tank node or between the two.
    """
    units, sizes = 0, set()
    roles = {}
    capacitors = []
    for line in merge_parallel.logical_lines(text):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*") or tokens[0].startswith("."):
            continue
        kind = tokens[0][0].upper()
        if kind == "X":
            name, nets, model, params = merge_parallel.parse_instance(line)
            if not model.startswith(VARACTOR) or len(nets) != 3:
                raise UnitsError(f"not a varactor unit: {line!r}")
            units += 1
            sizes.add((model, params.get("w"), params.get("l")))
            for net, role in zip(nets, ("gate", "well", "substrate")):
                if roles.setdefault(net, role) != role:
                    raise UnitsError(f"net {net} is both a {roles[net]} and a {role}")
        elif kind == "C":
            if len(tokens) < 4:
                raise UnitsError(f"capacitor without a value: {line!r}")
            capacitors.append((tokens[1], tokens[2], merge_parallel.number(tokens[3])))
        else:
            raise UnitsError(f"unexpected line: {line!r}")
    if units == 0:
        raise UnitsError("no varactor unit in the netlist")
    if len(sizes) != 1:
        raise UnitsError(f"units of several sizes: {sorted(sizes)}")

    model, width, length = sizes.pop()
    totals = dict.fromkeys(PAIRS.values(), 0.0)
    for first, second, value in capacitors:
        pair = frozenset(roles.get(net, "substrate" if net == "VSUBS" else None) for net in (first, second))
        if None in pair:
            raise UnitsError(f"capacitor on a net that no unit touches: {first} {second}")
        if pair in PAIRS:
            totals[PAIRS[pair]] += value
    return {"model": model, "w": width, "l": length, "units": units, **totals}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("top")
    parser.add_argument("target", type=Path)
    arguments = parser.parse_args()
    if not arguments.gds.exists():
        sys.exit(f"varactor_cells: {arguments.gds} is missing")
    try:
        with tempfile.TemporaryDirectory() as folder:
            own = own_capacitance(extract(units_layout(arguments.gds, arguments.top), Path(folder)))
    except (UnitsError, merge_parallel.NetlistError) as error:
        sys.exit(f"varactor_cells: {error}")
    arguments.target.parent.mkdir(parents=True, exist_ok=True)
    arguments.target.write_text(json.dumps(own, indent=1) + "\n")
    print(f"varactor_cells: {own['units']} units, {own['gate_well'] * 1e15:.2f} fF gate to well, "
          f"{own['gate_substrate'] * 1e15:.2f} fF gate to substrate, "
          f"{own['well_substrate'] * 1e15:.2f} fF well to substrate, in {arguments.target}")


if __name__ == "__main__":
    main()
