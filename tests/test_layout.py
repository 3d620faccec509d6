"""Checks of the drawn core that Magic's full rules cannot make (see signoff/pending)."""

import re
import sys
from pathlib import Path

import gdstk
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import kit  # noqa: E402

GDS = ROOT / "build/layout/bfo_core.gds"
REACH = 1.0   # um either side of a gate in which its diffusion contact must lie


def flat(cell, layer):
    return [polygon for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1])]


def varactor_gates_and_contacts(cell):
    """Poly over n-type tap in n-well (the kit's varactor), and the diffusion contacts on that tap."""
    tap = gdstk.boolean(flat(cell, kit.TAP), flat(cell, kit.NWELL), "and")
    tap = gdstk.boolean(tap, flat(cell, kit.NSDM), "and")
    gates = [polygon.bounding_box() for polygon in gdstk.boolean(flat(cell, kit.POLY), tap, "and")]
    contacts = np.array([[(a[0] + b[0]) / 2, (a[1] + b[1]) / 2] for a, b in
                         (polygon.bounding_box() for polygon in flat(cell, kit.LICON))])
    on_tap = np.array([any(region.contain(tuple(point)) for region in tap) for point in contacts])
    return gates, contacts[on_tap]


def test_every_varactor_gate_has_contacted_diffusion_on_both_sides():
    assert GDS.exists(), f"{GDS} is missing: run make layout"
    library = gdstk.read_gds(str(GDS))
    top = {cell.name: cell for cell in library.cells}["bfo_core"]
    units = int(re.search(r"nvar=(\d+)", (ROOT / "cells/band_bank.spice").read_text())[1])
    found, missing = uncontacted(top)
    assert found == 2 * units
    assert missing == 0, f"{missing} of {found} varactor gates lack a contact on one side"


def uncontacted(cell):
    """Varactor gates found, and how many lack a diffusion contact on one side or both."""
    gates, contacts = varactor_gates_and_contacts(cell)
    count = 0
    for (x0, y0), (x1, y1) in gates:
        beside = (contacts[:, 1] > y0) & (contacts[:, 1] < y1)
        left = beside & (contacts[:, 0] < x0) & (contacts[:, 0] > x0 - REACH)
        right = beside & (contacts[:, 0] > x1) & (contacts[:, 0] < x1 + REACH)
        count += not (left.any() and right.any())
    return len(gates), count


def test_the_check_finds_a_varactor_contacted_on_one_side_only():
    unit = kit.device("cap_var_lvt", w=1, l=0.18, nf=1, guard=0)
    whole = gdstk.Cell("whole")
    whole.add(gdstk.Reference(unit))
    assert uncontacted(whole) == (1, 0)

    # the same unit with the diffusion contacts right of its gate taken out
    gate_x = max(box[2] for box in kit.shapes(unit, kit.POLY) if box[3] - box[1] > 1)
    half = gdstk.Cell("half")
    for polygon in unit.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if (polygon.layer, polygon.datatype) == kit.LICON and x0 > gate_x and abs(y0) < 0.6:
            continue
        half.add(polygon.copy())
    assert uncontacted(half) == (1, 1)
