#!/usr/bin/env python3
"""Layout of bfo_pair: the core and buffer pairs of the oscillator."""

import re
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

SCHEMATIC = kit.ROOT / "cells/bfo_pair.spice"

DUMMIES = 2                  # fingers of the dummy at each end of a row
PATTERN = "ABBAABBAABBA"     # two-finger groups, common centroid on the axis

# BUS PLACES
# Heights above (drains) and below (gates) a row's centre line, in um
DRAIN_BUSES = [(3.3, 3.8), (4.3, 4.8)]
GATE_BUSES = [(-3.7, -3.3), (-4.5, -4.1)]
ROW_PITCH = 9.8
STRAP = 2.0                  # met4 straps of the tank nets and the tails
STRAP_GAP = 0.6
TAIL_X = (0.8, 2.8)          # tail_b right of the axis, tail_c mirrored


def finger_size():
    """Finger width, length and count of one device, from the schematic."""
    text = SCHEMATIC.read_text()
    size = re.search(r"^xc1 .*\bw=([\d.]+) l=([\d.]+) m=\{fingers\}", text, re.M)
    count = re.search(r"^\.subckt bfo_pair .*\bfingers=(\d+)\s*$", text, re.M)
    if not size or not count:
        raise ValueError(f"{SCHEMATIC}: no finger size on xc1 or no default finger count")
    return float(size[1]), float(size[2]), int(count[1])


def ring(width, length, fingers):
    """The tap ring that the kit's generator draws around a device of this many fingers."""
    source = kit.device("nfet_01v8", w=width, l=length, nf=fingers, guard=1)
    taps = kit.shapes(source, kit.TAP)
    inner_x = min(box[0] for box in taps if box[3] - box[1] > 1 and box[0] > 0)
    inner_y = min(box[1] for box in taps if box[2] - box[0] > 1 and box[1] > 0)
    cell = gdstk.Cell(f"bfo_pair_ring_{fingers}")
    for polygon in source.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        on_ring = max(abs(x0), abs(x1)) >= inner_x or max(abs(y0), abs(y1)) >= inner_y
        if (polygon.layer, polygon.datatype) in (kit.TAP, kit.PSDM) or (
                (polygon.layer, polygon.datatype) in (kit.LI, kit.LICON) and on_ring):
            cell.add(polygon.copy())
    return cell


def enlarge_heads(cell, device, x0, y0):
    """Grow the generator's gate-contact pads, which alone are under the met1 minimum area."""
    for box in kit.shapes(device, kit.MET1):
        if box[3] - box[1] < 1:
            grow = 0.06 if box[1] > 0 else -0.06
            kit.rect(cell, kit.MET1, x0 + box[0], y0 + min(box[1], box[1] + grow),
                     x0 + box[2], y0 + max(box[3], box[3] + grow))


def draw_row(cell, active, dummy, frame, y0, devices, drain_net, gate_net):
    """One row: PATTERN's groups of two fingers sharing a drain, with a dummy at each end.

    Sources go to a met2 bar inside the row, drains up on met2 stubs to the met3 buses,
    and each group's gates are joined by a poly bar and go down on met1 stubs to the met2
    buses. Returns the buses as (net, low, high, metal) and the source bar.
    """
    cell.add(gdstk.Reference(active, (0, y0)))
    cell.add(gdstk.Reference(frame, (0, y0)))
    enlarge_heads(cell, active, 0, y0)
    strips = [box for box in kit.shapes(active, kit.MET1) if box[3] - box[1] > 3]
    strip_x = [(box[0] + box[2]) / 2 for box in strips]
    pitch = strip_x[1] - strip_x[0]
    finger_x = [x + pitch / 2 for x in strip_x[:-1]]
    top = strips[0][3]
    ring_y = min(box[1] for box in kit.shapes(frame, kit.TAP) if box[1] > 0)

    # DUMMIES
    # A dummy cannot share diffusion with the row, whose end strips are sources: with
    # every terminal on vss it is dropped by LVS. Its strips, pads and gates are one met1
    # plate, tied to the ring through the bottom contact head.
    active_edge = kit.shapes(active, kit.DIFF)[0][2]
    dummy_half = kit.shapes(dummy, kit.DIFF)[0][2]
    dummy_x = active_edge + 0.27 + dummy_half
    nsdm = max(box[2] for box in kit.shapes(dummy, kit.NSDM))
    kit.rect(cell, kit.NSDM, -dummy_x - nsdm, y0 - 2.125, dummy_x + nsdm, y0 + 2.125)
    for side in (-1, 1):
        x = side * dummy_x
        cell.add(gdstk.Reference(dummy, (x, y0)))
        pads = [box for box in kit.shapes(dummy, kit.MET1)]
        kit.rect(cell, kit.MET1, x + min(b[0] for b in pads), y0 + min(b[1] for b in pads),
                 x + max(b[2] for b in pads), y0 + max(b[3] for b in pads))
        head = [box for box in kit.shapes(dummy, kit.LI) if box[3] < -2][0]
        middle = x + (head[0] + head[2]) / 2
        kit.rect(cell, kit.LI, middle - 0.085, y0 - ring_y - 0.05, middle + 0.085, y0 + head[3])

    # SOURCES
    sources = range(0, len(strip_x), 2)
    for k in sources:
        x = strip_x[k]
        kit.rect(cell, kit.MET1, x - 0.16, y0 - 1.8, x + 0.16, y0 - 0.2)
        kit.cut_array(cell, "met1", x - 0.16, y0 - 1.8, x + 0.16, y0 - 0.2)
    source_bar = kit.rect(cell, kit.MET2, strip_x[0] - 0.16, y0 - 1.8, strip_x[-1] + 0.16, y0 - 0.2)

    # DRAINS
    buses = set()
    for group, name in enumerate(PATTERN):
        net = drain_net[name]
        low, high = DRAIN_BUSES[devices.index(name)]
        x = strip_x[1 + 2 * group]
        kit.rect(cell, kit.MET1, x - 0.16, y0 + 0.2, x + 0.16, y0 + 1.8)
        kit.cut_array(cell, "met1", x - 0.16, y0 + 0.2, x + 0.16, y0 + 1.8)
        kit.rect(cell, kit.MET2, x - 0.16, y0 + 0.2, x + 0.16, y0 + high)
        kit.cut_array(cell, "met2", x - 0.16, y0 + low, x + 0.16, y0 + high)
        buses.add((net, y0 + low, y0 + high, "met3"))

    # GATES
    # The poly bar joins the odd finger's foot to the even finger's contact head.
    for group, name in enumerate(PATTERN):
        net = gate_net[name]
        low, high = GATE_BUSES[devices.index(name)]
        x, x_odd = finger_x[2 * group], finger_x[2 * group + 1]
        kit.rect(cell, kit.POLY, x, y0 - top - 0.44, x_odd + 0.075, y0 - top - 0.11)
        kit.rect(cell, kit.MET1, x - 0.13, y0 + low, x + 0.13, y0 - top - 0.16)
        kit.rect(cell, kit.MET1, x - 0.16, y0 + (low + high) / 2 - 0.13, x + 0.16, y0 + (low + high) / 2 + 0.13)
        kit.cut_array(cell, "met1", x - 0.16, y0 + low, x + 0.16, y0 + high)
        buses.add((net, y0 + low, y0 + high, "met2"))
    return buses, source_bar


def draw():
    width, length, count = finger_size()
    active = kit.device("nfet_01v8", w=width, l=length, nf=2 * count, guard=0)
    dummy = kit.device("nfet_01v8", w=width, l=length, nf=DUMMIES, guard=0)
    frame = ring(width, length, 2 * count + 4 * DUMMIES)
    cell = gdstk.Cell("bfo_pair")

    # ROWS
    # core: A = xc1 (drain x1, gate x2), B = xc2 (drain x2, gate x1)
    # buffer: A = xb2 (drain y1, gate x2), B = xb1 (drain y2, gate x1)
    core_y, buffer_y = 0.0, ROW_PITCH
    core_buses, core_bar = draw_row(cell, active, dummy, frame, core_y, "AB",
                                    {"A": "x1", "B": "x2"}, {"A": "x2", "B": "x1"})
    buffer_buses, buffer_bar = draw_row(cell, active, dummy, frame, buffer_y, "AB",
                                        {"A": "y1", "B": "y2"}, {"A": "x2", "B": "x1"})

    # STRAPS
    ring_x = max(box[2] for box in kit.shapes(frame, kit.TAP))
    inner = ring_x + 0.6
    outer = inner + STRAP + STRAP_GAP
    strap_x = {"x1": (-inner - STRAP, -inner), "x2": (inner, inner + STRAP),
               "y1": (-outer - STRAP, -outer), "y2": (outer, outer + STRAP)}
    bottom = core_y + GATE_BUSES[1][0] - 0.6
    top = buffer_y + DRAIN_BUSES[1][1] + 0.6
    strap_low = {"x1": core_y + GATE_BUSES[1][0], "x2": core_y + GATE_BUSES[1][0],
                 "y1": buffer_y + DRAIN_BUSES[0][0], "y2": buffer_y + DRAIN_BUSES[0][0]}
    for net, (x0, x1) in strap_x.items():
        kit.rect(cell, kit.MET4, x0, strap_low[net], x1, top)

    # BUSES TO STRAPS
    for net, low, high, metal in sorted(core_buses | buffer_buses):
        x0, x1 = strap_x[net]
        left, right = min(x0, -ring_x + 0.2), max(x1, ring_x - 0.2)
        kit.rect(cell, kit.DRAWING[metal], left, low, right, high)
        kit.via_stack(cell, metal, "met4", x0, low, x1, high)

    # TAILS
    for name, bar, x0, x1 in (("tail_c", core_bar, -TAIL_X[1], -TAIL_X[0]),
                              ("tail_b", buffer_bar, TAIL_X[0], TAIL_X[1])):
        kit.via_stack(cell, "met2", "met4", x0, bar[1], x1, bar[3])
        kit.rect(cell, kit.MET4, x0, bottom, x1, bar[3])
        kit.label(cell, name, "met4", (x0 + x1) / 2, bottom + 0.5)

    # SUBSTRATE
    # The two guard rings are one net through the substrate; a met1 strap on each
    # side joins them in metal too.
    ring_left = [box for box in kit.shapes(frame, kit.LI) if box[3] - box[1] > 5 and box[0] < 0][0]
    x = (ring_left[0] + ring_left[2]) / 2
    for side in (-1, 1):
        xs = side * x
        for y0 in (core_y, buffer_y):
            kit.rect(cell, kit.MCON, xs - 0.085, y0 - 1.785, xs + 0.085, y0 - 1.615)
            kit.rect(cell, kit.MCON, xs - 0.085, y0 + 1.615, xs + 0.085, y0 + 1.785)
        kit.rect(cell, kit.MET1, xs - 0.115, core_y - 1.845, xs + 0.115, buffer_y + 1.845)
    kit.label(cell, "vss", "met1", -x, (core_y + buffer_y) / 2)

    # PORTS
    for net, (x0, x1) in strap_x.items():
        kit.label(cell, net, "met4", (x0 + x1) / 2, top - 0.5)
    return cell


if __name__ == "__main__":
    kit.write(draw())
