#!/usr/bin/env python3
"""Layout of bfo_core: the pairs, the tail DAC and the band bank, placed and wired."""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import band_bank  # noqa: E402
import bfo_pair  # noqa: E402
import kit  # noqa: E402
import tail_dac  # noqa: E402


# CHANNELS
# Heights of the free bands between the blocks, bottom to top, in um
POWER = 6.0          # vss and vdd buses under the DAC
BANK_PORTS = 8.0     # bank inputs and supplies, out to the left edge
TANK_LINKS = 4.0     # x1 and x2 from the bank up to the pair
TANK_PORTS = 7.0     # x1, x2, y1, y2 out to the top edge on met5
STRAP = 2.0          # met5 tails and tank ports
TRUNK = 2.0          # met3 supply trunks on the left side
PITCH = 0.6          # met2 lines of the bank's ports
WIDTH = 0.3


def shifted(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def place(top, cell, dy):
    top.add(gdstk.Reference(cell, (0, dy)))
    return {name: (metal, shifted(box, 0, dy)) for name, (metal, box) in kit.ports(cell).items()}


def bbox(cell, dy):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x0, y0 + dy, x1, y1 + dy


def draw():
    top = gdstk.Cell("bfo_core")
    pair, dac, bank = bfo_pair.draw(), tail_dac.draw(), band_bank.draw()

    # PLACEMENT
    # DAC at the bottom, the bank above it, the pair at the top next to the inductor
    dac_dy = POWER - dac.bounding_box()[0][1]
    dac_box = bbox(dac, dac_dy)
    bank_dy = dac_box[3] + BANK_PORTS - bank.bounding_box()[0][1]
    bank_box = bbox(bank, bank_dy)
    pair_dy = bank_box[3] + TANK_LINKS - pair.bounding_box()[0][1]
    pair_box = bbox(pair, pair_dy)
    dac_ports = place(top, dac, dac_dy)
    bank_ports = place(top, bank, bank_dy)
    pair_ports = place(top, pair, pair_dy)
    left = min(dac_box[0], bank_box[0], pair_box[0]) - 2 * TRUNK - 2.0
    height = pair_box[3] + TANK_PORTS

    # TAILS
    # met5 straps from the DAC's outputs over the bank to the pair's sources
    for net in ("tail_c", "tail_b"):
        low = dac_ports[net][1]
        high = pair_ports[net][1]
        x0, x1 = max(low[0], high[0]), min(low[2], high[2])
        if x1 - x0 < 1.2:
            raise ValueError(f"{net}: the DAC and pair ports overlap by only {x1 - x0:.2f} um")
        kit.via_stack(top, "met4", "met5", x0, low[3] - 2.0, x1, low[3])
        kit.via_stack(top, "met4", "met5", x0, high[1], x1, high[1] + 2.0)
        kit.rect(top, kit.MET5, high[0], low[3] - 2.0, high[2], high[1] + 2.0)
        kit.label(top, net, "met5", (high[0] + high[2]) / 2, (low[3] + high[1]) / 2)

    # TANK LINKS
    # a met4 plate from each bank terminal to the foot of the pair's strap
    for net in ("x1", "x2"):
        bank_port, pair_port = bank_ports[net][1], pair_ports[net][1]
        x0, x1 = min(bank_port[0], pair_port[0]), max(bank_port[2], pair_port[2])
        kit.rect(top, kit.MET4, x0, bank_port[3] - 0.5, x1, pair_port[1] + 0.5)

    # TANK PORTS
    # x1 and x2 rise straight on met5; y1 and y2 step outwards first, at a lower height,
    # to keep the met5 spacing between the four.
    for net in ("x1", "x2", "y1", "y2"):
        box = pair_ports[net][1]
        if net.startswith("x"):
            kit.rect(top, kit.MET4, box[0], box[1], box[2], box[3] + 4.0)
            kit.via_stack(top, "met4", "met5", box[0], box[3] + 2.0, box[2], box[3] + 4.0)
            kit.rect(top, kit.MET5, box[0], box[3] + 2.0, box[2], height)
            x = (box[0] + box[2]) / 2
        else:
            side = -1 if box[0] < 0 else 1
            outer = side * (abs(box[0] if side < 0 else box[2]) + 4.0)
            kit.via_stack(top, "met4", "met5", box[0], box[3] - 2.0, box[2], box[3])
            kit.rect(top, kit.MET5, min(box[0], outer), box[3] - 2.0, max(box[2], outer), box[3])
            kit.rect(top, kit.MET5, min(outer, outer - side * STRAP), box[3] - 2.0,
                     max(outer, outer - side * STRAP), height)
            x = outer - side * STRAP / 2
        kit.label(top, net, "met5", x, height - 0.5)

    # PAIR SUBSTRATE TIE
    # The pair's rings reach the vss trunk on met3 from their left-hand strap, the
    # mirror image of the labelled one.
    metal, labelled = pair_ports["vss"]
    strap = (-labelled[2], labelled[1], -labelled[0], labelled[3]) if labelled[0] > 0 else labelled
    tie_y = strap[1] + 1.0

    # SUPPLY TRUNKS
    # vss on the far left from the pair's tie, vdd beside it, both met3 down to the buses
    # under the DAC
    vss_x = (left, left + TRUNK)
    vdd_x = (left + TRUNK + 1.0, left + 2 * TRUNK + 1.0)
    vss_bus = (0.5, 2.5)
    vdd_bus = (3.0, 5.0)
    kit.rect(top, kit.MET3, vss_x[0], vss_bus[0], vss_x[1], tie_y + 0.3)
    kit.rect(top, kit.MET3, vdd_x[0], vdd_bus[0], vdd_x[1], bank_box[1])

    # DAC PORTS
    # down through the bus channel to the bottom edge; vss and vdd take a via there
    buses = {"vss": (vss_bus, vss_x[0]), "vdd": (vdd_bus, vdd_x[0])}
    for name, (metal, box) in dac_ports.items():
        if name in ("tail_c", "tail_b"):
            continue
        kit.rect(top, kit.MET2, box[0], 0.0, box[2], box[1] + 0.5)
        if name in buses:
            (y0, y1), x_left = buses[name]
            kit.rect(top, kit.MET3, x_left, y0, box[2], y1)
            kit.via_stack(top, "met2", "met3", box[0], y0, box[2], y1)
        kit.label(top, name, "met2", (box[0] + box[2]) / 2, 0.25)

    # BANK PORTS
    # Each drops to its own line in the channel and runs left; the leftmost port takes
    # the highest line, so no drop crosses a line. therm lines end at the left edge,
    # vdd and vss at their trunks.
    order = sorted(bank_ports.items(), key=lambda item: item[1][1][0])
    for index, (name, (metal, box)) in enumerate(order):
        if name in ("x1", "x2"):
            continue
        y = bank_box[1] - 1.0 - index * PITCH
        x_end = {"vss": vss_x[0], "vdd": vdd_x[0]}.get(name, left)
        kit.rect(top, kit.MET2, box[0], y - WIDTH / 2, box[2], box[1] + 0.5)
        kit.rect(top, kit.MET2, x_end, y - WIDTH / 2, box[2], y + WIDTH / 2)
        if name in ("vdd", "vss"):
            x0, x1 = (vdd_x if name == "vdd" else vss_x)
            kit.rect(top, kit.MET2, x0, y - 0.2, x1, y + 0.2)
            kit.via_stack(top, "met2", "met3", x0, y - 0.2, x1, y + 0.2)
        else:
            kit.label(top, name, "met2", left + 0.2, y)

    # TIE TO THE TRUNK
    kit.rect(top, kit.MET1, strap[0] - 0.05, tie_y - 0.3, strap[2] + 0.05, tie_y + 0.3)
    kit.via_stack(top, "met1", "met3", strap[0] - 0.05, tie_y - 0.3, strap[2] + 0.05, tie_y + 0.3)
    kit.rect(top, kit.MET3, vss_x[0], tie_y - 0.3, strap[2] + 0.05, tie_y + 0.3)

    # PROBED NETS
    # labelled in the top cell, so that benches find them under a layout fault too
    for point, (metal, x, y) in band_bank.POINTS.items():
        if point == "vmid":
            name = "xbank/vmid"
        else:
            net, segment = point.rstrip("0123456789"), point[len(point.rstrip("0123456789")):]
            name = f"xbank/xseg{segment}/{net}"
        kit.label(top, name, metal, x, y + bank_dy)
    return top


if __name__ == "__main__":
    kit.write(draw())
