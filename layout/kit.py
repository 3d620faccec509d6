"""SKY130 layers, via stacks, labels and the kit's device generators for the bfo_lo layouts."""

import hashlib
import math
import os
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
DEVICES = ROOT / "build/layout/devices"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "sky130A/libs.tech/magic/sky130A.magicrc"
GRID = 0.005

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
BOUNDARY = (235, 4)

METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
DRAWING = {"li": LI, "met1": MET1, "met2": MET2, "met3": MET3, "met4": MET4, "met5": MET5}
LABEL = {name: (layer, 5) for name, (layer, _) in DRAWING.items()}
PIN = {name: (layer, 16) for name, (layer, _) in DRAWING.items()}
WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}
SPACING = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}

# Cut between a metal and the one above: layer, size, spacing, enclosure below
# (all sides, and on two opposite sides), enclosure above (the same two)
CUTS = {
    "li": (MCON, 0.17, 0.19, (0.0, 0.0), (0.03, 0.06)),
    "met1": (VIA1, 0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    "met2": (VIA2, 0.20, 0.20, (0.04, 0.085), (0.065, 0.065)),
    "met3": (VIA3, 0.20, 0.20, (0.06, 0.09), (0.065, 0.065)),
    "met4": (VIA4, 0.80, 0.80, (0.19, 0.19), (0.31, 0.31)),
}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# SHAPES

def rect(cell, layer, x0, y0, x1, y1):
    """Rectangle on a (layer, datatype) pair, corners snapped to the grid."""
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def wire(cell, metal, points, width):
    """Manhattan path of rectangles between consecutive points, squared ends covering each point."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points[:-1], points[1:]):
        if xa != xb and ya != yb:
            raise ValueError(f"{metal} wire from {(xa, ya)} to {(xb, yb)} is not Manhattan")
        rect(cell, DRAWING[metal], min(xa, xb) - half, min(ya, yb) - half,
             max(xa, xb) + half, max(ya, yb) + half)


def label(cell, text, metal, x, y):
    """Port or net label on a metal's label layer."""
    layer, texttype = LABEL[metal]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=texttype))


def cut_array(cell, lower, x0, y0, x1, y1):
    """Cuts from one metal to the next filling a rectangle that both metals cover.

    The rectangle is the area the two metals share. Every cut keeps the larger enclosure
    of both metals on all four sides, since the decks ask for it on two adjacent edges.
    """
    layer, size, space, below, above = CUTS[lower]
    margin_x = margin_y = max(below + above)
    count_x = max(1, int(math.floor((x1 - x0 - 2 * margin_x + space) / (size + space) + 1e-9)))
    count_y = max(1, int(math.floor((y1 - y0 - 2 * margin_y + space) / (size + space) + 1e-9)))
    span_x = count_x * size + (count_x - 1) * space
    span_y = count_y * size + (count_y - 1) * space
    start_x = snap((x0 + x1 - span_x) / 2)
    start_y = snap((y0 + y1 - span_y) / 2)
    for i in range(count_x):
        for j in range(count_y):
            cx = start_x + i * (size + space)
            cy = start_y + j * (size + space)
            rect(cell, layer, cx, cy, cx + size, cy + size)
    return count_x * count_y


def via_stack(cell, lower, upper, x0, y0, x1, y1):
    """Metal on every level from lower to upper over a rectangle, with cuts between each pair.

    The rectangle must be large enough for one cut of every level with its enclosures,
    and for the widest metal's minimum width (met5: 1.6 um).
    """
    first, last = METALS.index(lower), METALS.index(upper)
    for index in range(first, last + 1):
        metal = METALS[index]
        rect(cell, DRAWING[metal], x0, y0, x1, y1)
        if index < last:
            cut_array(cell, metal, x0, y0, x1, y1)


# DEVICE GENERATORS

def device(generator, **params):
    """A device cell from Magic's sky130 generator, written once under build/layout/devices.

    generator is the kit's device name without the prefix (nfet_01v8, cap_mim_m3_1,
    res_high_po_0p35, cap_var_lvt). The cell comes back under the generator's own hashed
    name, so equal parameters give the same cell.
    """
    key = generator + "".join(f" {name}={params[name]}" for name in sorted(params))
    digest = hashlib.sha1(key.encode()).hexdigest()[:10]
    path = DEVICES / f"{generator}_{digest}.gds"
    if not path.exists():
        DEVICES.mkdir(parents=True, exist_ok=True)
        settings = "".join(f"dict set params {name} {value}\n" for name, value in params.items())
        script = (
            "box 0 0 0 0\n"
            f"set params [sky130::sky130_fd_pr__{generator}_defaults]\n"
            f"{settings}"
            f"magic::gencell sky130::sky130_fd_pr__{generator} dev {{*}}$params\n"
            "select top cell\n"
            "cellname rename (UNNAMED) wrapper\n"
            f"gds write {path.with_suffix('.part')}\n"
            "quit -noprompt\n"
        )
        tcl = path.with_suffix(".tcl")
        tcl.write_text(script)
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(tcl)],
                                cwd=DEVICES, capture_output=True, text=True, timeout=120)
        part = path.with_suffix(".part")
        if result.returncode != 0 or not part.exists():
            raise RuntimeError(f"Magic failed on {key}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
        part.rename(path)
    library = gdstk.read_gds(str(path))
    cells = [cell for cell in library.cells if cell.name != "wrapper"]
    if len(cells) != 1:
        raise RuntimeError(f"{path}: expected one device cell, found {[cell.name for cell in cells]}")
    return cells[0]


def shapes(cell, layer):
    """Bounding boxes of a cell's own polygons on one layer, as (x0, y0, x1, y1)."""
    boxes = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return sorted(boxes)


def add_cells(library, top):
    """Add a top cell and every cell under it to a library, each once.

    Device cells read twice from the generator's files are equal copies under one name;
    two different cells under one name are refused.
    """
    seen = {cell.name: cell for cell in library.cells}
    for cell in [top] + top.dependencies(True):
        other = seen.get(cell.name)
        if other is None:
            library.add(cell)
            seen[cell.name] = cell
        elif other is not cell and (len(other.polygons) != len(cell.polygons)
                                    or other.bounding_box() != cell.bounding_box()):
            raise ValueError(f"two different cells are named {cell.name}")


def ports(cell):
    """Each label of a cell's own: the metal under it and that shape's bounding box."""
    metal_of = {layer: name for name, layer in LABEL.items()}
    found = {}
    for text in cell.labels:
        metal = metal_of.get((text.layer, text.texttype))
        if metal is None:
            continue
        x, y = text.origin
        under = [box for box in shapes(cell, DRAWING[metal])
                 if box[0] <= x <= box[2] and box[1] <= y <= box[3]]
        if not under:
            raise ValueError(f"{cell.name}: label {text.text} at ({x}, {y}) lies on no {metal} shape")
        found[text.text] = (metal, min(under, key=lambda box: (box[2] - box[0]) * (box[3] - box[1])))
    return found


def write(top):
    """Write a top cell and everything under it to build/layout/NAME.gds."""
    library = gdstk.Library()
    add_cells(library, top)
    path = ROOT / "build/layout" / f"{top.name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {path.relative_to(ROOT)}: {x1 - x0:.1f} x {y1 - y0:.1f} um")
