import math
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

SCHEMATIC = kit.ROOT / "cells/band_bank.spice"

SEGMENTS = 7
FINGERS = 3  # odd, so that the mirror about the axis swaps the a and b strips
BIAS_LENGTH = 43.0
DIVIDER_LENGTH = 21.3
VMID_SIDE = 14.0
HALF_WIDTH = 15.5

VAR_PITCH_X = 0.86  # neighbours share a tap contact
VAR_PITCH_Y = 1.55  # neighbours share a gate contact
TRACK_PITCH = 0.64
TRACK_WIDTH = 0.34  # encloses a via2
TRACK_ORDER = [-3, -2, -1, 1, 0, 2, 3]
ROW_GAP = 1.2  # a MIM keeps 1.34 um from foreign met3 (capm.11)
WIDE_GAP = 0.4  # met3 and met4 wider than 3 um
BANK_INNER = 3.2
RESISTOR_PITCH = 0.83
GROUP_PITCH = 3.6
COLUMN_PITCH = 1.1

PORTS = {}
POINTS = {}


# SCHEMATIC

def statements():
    lines = []
    for line in SCHEMATIC.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def evaluate(expression, **names):
    return float(eval(expression.strip("{}"), {"__builtins__": {}}, names))


def sizes():
    """Segment sides, fixed MIM side, varactor count and each segment's total switch width."""
    lines = statements()
    head = next(line for line in lines if line.lower().startswith(".subckt band_bank "))
    values = dict(re.findall(r"(\w+)=(\S+)", head))
    sides = [float(values[f"s{k}"]) for k in range(SEGMENTS)]
    switch = dict(re.findall(r"(\w+)=(\S+)", next(line for line in lines if line.startswith("xsw "))))
    widths = [evaluate(switch["w"], side=side) * evaluate(switch.get("m", "1")) for side in sides]
    return sides, float(values["sfix"]), int(float(values["nvar"])), widths


# SHAPES

def place(top, cell, x, y, mirror=False):
    """Reference with the cell's origin at (x, y); mirror flips it about the vertical axis."""
    if mirror:
        top.add(gdstk.Reference(cell, (x, y), rotation=math.pi, x_reflection=True))
    else:
        top.add(gdstk.Reference(cell, (x, y)))


def moved(box, x, y):
    return (box[0] + x, box[1] + y, box[2] + x, box[3] + y)


def middle(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def rect(top, metal, x0, y0, x1, y1):
    return kit.rect(top, kit.DRAWING[metal], min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def cuts(top, lower, x0, y0, x1, y1):
    kit.cut_array(top, lower, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def pad(top, lower, x, y, width, height):
    """Cuts from one metal to the next in a box, with both metals drawn over it."""
    upper = kit.METALS[kit.METALS.index(lower) + 1]
    for metal in (lower, upper):
        rect(top, metal, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    cuts(top, lower, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def tap_rail(top, x0, x1, y, kind):
    """Tap strip under a met1 rail: kind n (inside an n-well) or p (substrate)."""
    kit.rect(top, kit.TAP, x0, y - 0.205, x1, y + 0.205)
    kit.rect(top, kit.NSDM if kind == "n" else kit.PSDM, x0 - 0.125, y - 0.33, x1 + 0.125, y + 0.33)
    count = int((x1 - x0 - 0.26) / 0.34)
    start = (x0 + x1) / 2 - (count - 1) * 0.17
    for index in range(count):
        x = start + index * 0.34
        kit.rect(top, kit.LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    kit.rect(top, kit.LI, x0, y - 0.17, x1, y + 0.17)
    kit.cut_array(top, "li", x0, y - 0.17, x1, y + 0.17)
    kit.rect(top, kit.MET1, x0, y - 0.24, x1, y + 0.24)


def mosfet(generator, width, gate_up):
    """Single-finger device and its met1: (cell, gate pad, left strip, right strip)."""
    cell = kit.device(generator, w=width, l=0.15, nf=1, guard=0, topc=int(gate_up), botc=int(not gate_up))
    metal = sorted(kit.shapes(cell, kit.MET1), key=lambda box: box[3] - box[1])
    left, right = sorted(metal[1:])
    return cell, metal[0], left, right


# FLOOR PLAN

def floor_plan():
    sides, fixed_side, varactors, switch_widths = sizes()
    plan = SimpleNamespace(varactors=varactors)

    plan.var_unit = kit.device("cap_var_lvt", w=1, l=0.18, nf=1, guard=0)
    plan.mims = [kit.device("cap_mim_m3_1", w=side, l=side) for side in sides]
    plan.fixed_mim = kit.device("cap_mim_m3_1", w=fixed_side, l=fixed_side)
    plan.vmid_mim = kit.device("cap_mim_m3_1", w=VMID_SIDE, l=VMID_SIDE)
    plan.finger_widths = [round(width / FINGERS, 2) for width in switch_widths]
    plan.switches = [kit.device("nfet_01v8", w=w, l=0.15, nf=FINGERS, guard=1) for w in plan.finger_widths]
    plan.bank = kit.device("res_high_po_0p35", l=BIAS_LENGTH, guard=0, nx=SEGMENTS)
    plan.divider = kit.device("res_high_po_0p35", l=DIVIDER_LENGTH, guard=0, nx=3)
    plan.drivers = {name: mosfet(generator, width, up) for name, generator, width, up in (
        ("pb", "pfet_01v8", 0.42, True), ("pi", "pfet_01v8", 1.0, True), ("po", "pfet_01v8", 2.0, True),
        ("nb", "nfet_01v8", 0.42, False), ("ni", "nfet_01v8", 0.5, False), ("no", "nfet_01v8", 1.0, False))}

    # ACROSS
    # The middle group's gate column is itself a track, and the other groups jog to theirs.
    plan.group_x = [TRACK_PITCH - COLUMN_PITCH - 0.22 + (k - 3) * GROUP_PITCH for k in range(SEGMENTS)]
    plan.track_x = [TRACK_PITCH * order for order in TRACK_ORDER]
    plan.plate_inner = max(abs(x) for x in plan.track_x) + TRACK_WIDTH / 2 + WIDE_GAP
    plan.plates = [kit.shapes(mim, kit.MET3)[0] for mim in plan.mims]
    # The column stays clear of each MIM's own bottom-plate strip on met4.
    plan.column_inner = plan.plate_inner + 0.55 + WIDE_GAP
    plan.column_outer = round(plan.plate_inner + max(box[2] - box[0] for box in plan.plates) + 0.01, 2)
    plan.strip_x = [BANK_INNER + RESISTOR_PITCH * k for k in range(SEGMENTS)]
    plan.bank_x = BANK_INNER + RESISTOR_PITCH * (SEGMENTS - 1) / 2
    plan.divider_x = HALF_WIDTH - 2.33
    plan.supply_x = HALF_WIDTH - 0.9
    plan.vmid_x = -(HALF_WIDTH - 0.3)

    # UP
    # The vmid MIM lies under the driver rows and 1.34 um below the channel's met3. The row
    # offsets keep 0.3 um between each diffusion and its tap, and 0.175 um between the gate
    # pads and the met1 in the middle of the rows.
    vmid_box = kit.shapes(plan.vmid_mim, kit.MET3)[0]
    plan.vmid_top = 0.3 + vmid_box[3] - vmid_box[1]
    plan.vss_y = plan.vmid_top + 0.575
    plan.gate_n_y = plan.vss_y - 1.825
    plan.mid_y = plan.gate_n_y - 0.45
    plan.gate_p_y = plan.gate_n_y - 0.9
    plan.vdd_y = plan.gate_p_y - 2.875
    plan.vmid_y = plan.vdd_y - 0.58
    plan.via2_y = plan.vss_y + 0.75
    plan.bias_y = [plan.via2_y + 0.7 + 0.64 * k for k in range(SEGMENTS)]
    plan.jog_y = [plan.bias_y[-1] + 0.65 + 0.67 * k for k in range(SEGMENTS)]

    heights = []
    for side, switch in zip(sides, plan.switches):
        ring = kit.shapes(switch, kit.PSDM)
        heights.append(max(side + 0.4, max(box[3] for box in ring) - min(box[1] for box in ring)))
    plan.row_y = [plan.jog_y[-1] + 0.7 + heights[0] / 2]
    for k in range(1, SEGMENTS):
        plan.row_y.append(plan.row_y[-1] + heights[k - 1] / 2 + ROW_GAP + heights[k] / 2)
    plan.row_bottom = plan.row_y[0] - heights[0] / 2
    row_top = plan.row_y[-1] + heights[-1] / 2

    # The bank's top heads take the top row's a and b buses directly.
    heads = sorted(kit.shapes(plan.bank, kit.MET1), key=lambda box: box[1])
    plan.bank_y = plan.row_y[-1] + 0.02 - heads[-1][1]
    plan.head_top = plan.bank_y + heads[-1][3]
    plan.head_bottom = plan.bank_y + heads[0][3]

    fixed_box = kit.shapes(plan.fixed_mim, kit.MET3)[0]
    fixed_capm = kit.shapes(plan.fixed_mim, kit.CAPM)[0]
    plan.fixed_x = -(fixed_capm[0] + fixed_capm[2]) / 2
    plan.fixed_y = row_top + ROW_GAP - fixed_box[1]
    fixed_top = plan.fixed_y + fixed_box[3]

    columns = math.floor((HALF_WIDTH - 0.9) / VAR_PITCH_X)
    rows = math.ceil(varactors / columns)
    plan.columns = math.ceil(varactors / rows)
    plan.edge = VAR_PITCH_X * plan.columns
    plan.var_y = [fixed_top + ROW_GAP + 0.35 + VAR_PITCH_Y / 2 + r * VAR_PITCH_Y for r in range(rows)]
    plan.gate_lines = [plan.var_y[0] + (line - 0.5) * VAR_PITCH_Y for line in range(rows + 1)]
    plan.plane_top = plan.gate_lines[-1] + 0.35
    plan.top_edge = plan.plane_top + 1.0
    plan.divider_top = plan.gate_lines[0] - 1.35
    return plan


# VARACTOR ARRAYS

def draw_varactors(top, plan):
    edge = plan.edge
    left = plan.varactors
    for y in plan.var_y:
        count = min(plan.columns, left)
        left -= count
        for i in range(count):
            for sign in (-1, 1):
                place(top, plan.var_unit, sign * (VAR_PITCH_X / 2 + i * VAR_PITCH_X), y)
        kit.rect(top, kit.MET1, -edge - 0.115, y - 0.44, edge + 0.115, y + 0.44)

    # The n-well reaches 0.15 um past the gate poly (varac.5), further than the unit's own.
    kit.rect(top, kit.NWELL, -edge - 0.325, plan.gate_lines[0] - 0.35, edge + 0.325, plan.gate_lines[-1] + 0.35)
    kit.rect(top, kit.NSDM, -edge - 0.27, plan.var_y[0] - 0.625, edge + 0.27, plan.var_y[-1] + 0.625)

    # gate lines up to the tank planes, tap lines out to the vmid bars
    for sign in (-1, 1):
        inner, outer = sign * 0.285, sign * (edge - 0.285)
        for y in plan.gate_lines:
            rect(top, "met1", inner, y - 0.16, outer, y + 0.16)
            rect(top, "met2", inner, y - 0.2, outer, y + 0.2)
            rect(top, "met3", inner, y - 0.2, outer, y + 0.2)
            cuts(top, "met1", inner, y - 0.16, outer, y + 0.16)
            cuts(top, "met2", inner, y - 0.2, outer, y + 0.2)
            cuts(top, "met3", sign * 0.55, y - 0.2, outer, y + 0.2)
        rect(top, "met4", sign * 0.4, plan.gate_lines[0] - 0.35, sign * (edge + 0.4), plan.plane_top)
        rect(top, "met1", sign * (edge - 0.115), plan.var_y[-1] + 0.44, sign * (edge + 0.4), plan.divider_top - 2.0)


# FIXED MIM AND TANK BUSES

def draw_tank(top, plan):
    place(top, plan.fixed_mim, plan.fixed_x, plan.fixed_y)
    plate, strip = (moved(box, plan.fixed_x, plan.fixed_y) for box in sorted(kit.shapes(plan.fixed_mim, kit.MET4)))

    # x1 takes the fixed MIM's top plate and x2 its bottom-plate strip, so x2 narrows beside it.
    inner, outer = plan.column_inner, plan.column_outer
    rect(top, "met4", -outer, plan.row_bottom, -inner, plan.top_edge)
    rect(top, "met4", -outer, plate[1], plate[2], plate[3])
    rect(top, "met4", plate[2] + 0.5, plate[1] - 0.5, outer, plan.top_edge)
    rect(top, "met4", inner, plan.row_bottom, outer, plate[1] - 0.5)


# SEGMENTS

def draw_segment(top, plan, k):
    y = plan.row_y[k]
    plate = plan.plates[k]
    place(top, plan.mims[k], -plan.plate_inner - plate[2], y - middle(plate)[1])
    place(top, plan.mims[k], plan.plate_inner + plate[2], y - middle(plate)[1], mirror=True)

    switch = plan.switches[k]
    diffusion = kit.shapes(switch, kit.DIFF)[0]
    origin_x, origin_y = -middle(diffusion)[0], y - middle(diffusion)[1]
    place(top, switch, origin_x, origin_y)
    half = plan.finger_widths[k] / 2
    metal = [moved(box, origin_x, origin_y) for box in kit.shapes(switch, kit.MET1)]
    strips = sorted((box for box in metal if box[3] - box[1] > 1.0), key=lambda box: box[0])
    pads = sorted(box for box in metal if box[3] - box[1] < 0.5)

    # a bus over the upper half of the fingers, b bus over the lower half
    strip_x = plan.strip_x[k]
    for sign, chosen, y0, y1 in ((-1, strips[0::2], y + 0.12, y + half - 0.1),
                                 (1, strips[1::2], y - half + 0.1, y - 0.12)):
        centers = [middle(box)[0] for box in chosen]
        for x in centers:
            rect(top, "met1", x - 0.145, y0 - 0.05, x + 0.145, y1 + 0.05)
            cuts(top, "met1", x - 0.145, y0, x + 0.145, y1)
        near = max(centers) + 0.195 if sign < 0 else min(centers) - 0.195
        rect(top, "met2", near, y0 - 0.05, sign * (strip_x + 0.2), y1 + 0.05)
        cuts(top, "met2", sign * plan.plate_inner, y0, sign * min(plan.plate_inner + 1.4, strip_x - 0.2), y1)
        rect(top, "met1", sign * strip_x - 0.13, y0 - 0.1, sign * strip_x + 0.13, plan.head_top)
        cuts(top, "met1", sign * strip_x - 0.13, y0, sign * strip_x + 0.13, y1)
        POINTS["ab"[sign > 0] + str(k)] = ("met2", sign * (plan.plate_inner - 0.3), round((y0 + y1) / 2, 3))

    # The gate pads sit above the middle finger and below the outer two. Each grows away
    # from the fingers to hold a via1 and jogs to the segment's track.
    track = plan.track_x[k]
    upper = [box for box in pads if box[1] > y][0]
    lower = [box for box in pads if box[3] < y]
    rect(top, "met1", upper[0], upper[1], upper[2], upper[1] + 0.32)
    rect(top, "met1", lower[0][0], lower[0][3] - 0.32, lower[-1][2], lower[0][3])
    for pad_y in (upper[1] + 0.16, lower[0][3] - 0.16):
        cuts(top, "met1", -0.075, pad_y - 0.075, 0.075, pad_y + 0.075)
        rect(top, "met2", min(0, track) - 0.17, pad_y - 0.185, max(0, track) + 0.17, pad_y + 0.185)
        cuts(top, "met2", track - 0.15, pad_y - 0.185, track + 0.15, pad_y + 0.185)
    start = plan.via2_y if k == 3 else plan.jog_y[k]
    rect(top, "met3", track - TRACK_WIDTH / 2, start - 0.185, track + TRACK_WIDTH / 2, upper[1] + 0.345)
    POINTS[f"gate{k}"] = ("met3", track, round(y, 3))

    # body ring on met1, with its corner contacts kept apart
    for box in (moved(box, origin_x, origin_y) for box in kit.shapes(switch, kit.LI)):
        across = box[0] < -1.0 and box[2] > 1.0
        if across or box[2] < -1.0 or box[0] > 1.0:
            inset = 0 if across else 0.25
            kit.cut_array(top, "li", box[0], box[1] + inset, box[2], box[3] - inset)
            kit.rect(top, kit.MET1, box[0] - 0.03, box[1] - 0.03, box[2] + 0.03, box[3] + 0.03)
    ring = [moved(box, origin_x, origin_y) for box in kit.shapes(switch, kit.TAP)]
    return min(box[1] for box in ring), max(box[3] for box in ring)


# DRIVERS

def draw_group(top, plan, k):
    center = plan.group_x[k]
    columns = {"b": center - COLUMN_PITCH, "i": center, "o": center + COLUMN_PITCH}
    drains = {}
    for name, (cell, gate, source, drain) in plan.drivers.items():
        x = columns[name[1]]
        gate_y = plan.gate_p_y if name[0] == "p" else plan.gate_n_y
        origin_x, origin_y = x - middle(gate)[0], gate_y - middle(gate)[1]
        place(top, cell, origin_x, origin_y)
        rect(top, "met1", x - 0.2, gate_y - 0.115, x + 0.2, gate_y + 0.115)  # met1 area
        source, drain = moved(source, origin_x, origin_y), moved(drain, origin_x, origin_y)
        drains[name] = middle(drain)
        source_x = middle(source)[0]
        if name == "pb":
            pad(top, "met1", source_x, middle(source)[1], 0.29, 0.32)
            rect(top, "met2", source_x - 0.13, plan.vmid_y - 0.16, source_x + 0.13, middle(source)[1] + 0.16)
            pad(top, "met1", source_x, plan.vmid_y, 0.26, 0.32)
        elif name[0] == "p":
            rect(top, "met1", source[0], plan.vdd_y, source[2], source[3])
        else:
            rect(top, "met1", source[0], source[1], source[2], plan.vss_y)
        pad(top, "met1", middle(drain)[0], middle(drain)[1], 0.29, 0.32)

    # gates joined on li, drains on met2
    for column, x in columns.items():
        rect(top, "li", x - 0.085, plan.gate_p_y, x + 0.085, plan.gate_n_y)
        low, high = drains["p" + column], drains["n" + column]
        end = high[1] + 0.16 if column == "i" else plan.via2_y + 0.185
        rect(top, "met2", low[0] - 0.15, low[1] - 0.16, low[0] + 0.15, end)

    # input on li from the therm port, onb on met1 to the second inverter
    mid_y = plan.mid_y
    rect(top, "li", columns["b"] - 0.085, mid_y - 0.085, columns["i"] + 0.085, mid_y + 0.085)
    therm_x = columns["b"] + 0.66
    kit.cut_array(top, "li", therm_x - 0.085, mid_y - 0.085, therm_x + 0.085, mid_y + 0.085)
    pad(top, "met1", therm_x, mid_y, 0.29, 0.32)
    rect(top, "met2", therm_x - 0.13, 0, therm_x + 0.13, mid_y + 0.16)
    onb_x = drains["pi"][0]
    pad(top, "met1", onb_x, mid_y, 0.29, 0.32)
    rect(top, "met1", onb_x, mid_y - 0.115, columns["o"] + 0.145, mid_y + 0.115)
    kit.cut_array(top, "li", columns["o"] - 0.085, mid_y - 0.085, columns["o"] + 0.085, mid_y + 0.085)

    # bias up to both banks, gate up to its track
    bias_x, gate_x = drains["pb"][0], drains["po"][0]
    bias_y, jog_y, track = plan.bias_y[k], plan.jog_y[k], plan.track_x[k]
    for x, end in ((bias_x, bias_y), (gate_x, jog_y)):
        pad(top, "met2", x, plan.via2_y, 0.3, 0.37)
        rect(top, "met3", x - TRACK_WIDTH / 2, plan.via2_y - 0.185, x + TRACK_WIDTH / 2, end + 0.185)
    cuts(top, "met2", bias_x - 0.15, bias_y - 0.185, bias_x + 0.15, bias_y + 0.185)
    strip_x = plan.strip_x[k]
    rect(top, "met2", min(bias_x, -strip_x) - 0.2, bias_y - 0.17, max(bias_x, strip_x) + 0.2, bias_y + 0.17)
    for x in (-strip_x, strip_x):
        rect(top, "met1", x - 0.13, bias_y - 0.16, x + 0.13, plan.head_bottom)
        cuts(top, "met1", x - 0.13, bias_y - 0.15, x + 0.13, bias_y + 0.15)
    if k != 3:
        cuts(top, "met2", gate_x - 0.15, jog_y - 0.185, gate_x + 0.15, jog_y + 0.185)
        rect(top, "met2", min(gate_x, track) - 0.17, jog_y - 0.185, max(gate_x, track) + 0.17, jog_y + 0.185)
        cuts(top, "met2", track - 0.15, jog_y - 0.185, track + 0.15, jog_y + 0.185)
    return therm_x


def draw_drivers(top, plan):
    left = plan.group_x[0] - COLUMN_PITCH - 0.55
    right = plan.group_x[-1] + COLUMN_PITCH + 0.55
    tap_rail(top, -HALF_WIDTH + 0.2, HALF_WIDTH - 0.2, plan.vss_y, "p")
    tap_rail(top, left, right, plan.vdd_y, "n")
    rect(top, "met1", -HALF_WIDTH + 0.2, plan.vdd_y - 0.24, HALF_WIDTH - 0.2, plan.vdd_y + 0.24)
    rect(top, "met1", -HALF_WIDTH + 0.15, plan.vmid_y - 0.2, HALF_WIDTH - 1.4, plan.vmid_y + 0.2)
    kit.rect(top, kit.NWELL, left - 0.3, plan.vdd_y - 0.385, right + 0.3, plan.gate_p_y + 0.18)
    kit.rect(top, kit.PSDM, left, plan.vdd_y + 0.33, right, plan.gate_p_y - 0.195)
    kit.rect(top, kit.NSDM, left, plan.gate_n_y + 0.15, right, plan.vss_y - 0.33)
    return [draw_group(top, plan, k) for k in range(SEGMENTS)]


# DIVIDER

def draw_divider(top, plan):
    """vdd, nd1, nd2 and vmid down the left strips, vmid, nd4, nd5 and vss down the right ones."""
    heads = sorted(kit.shapes(plan.divider, kit.MET1), key=lambda box: (box[1], box[0]))
    origin_y = plan.divider_top - kit.shapes(plan.divider, (86, 20))[0][3]
    low, high = origin_y + heads[0][1], origin_y + heads[-1][3]
    supply = plan.supply_x
    for sign in (-1, 1):
        place(top, plan.divider, sign * plan.divider_x, origin_y)
        outer, center, inner = (sign * (plan.divider_x + RESISTOR_PITCH * n) for n in (1, 0, -1))
        rect(top, "met1", min(center, inner) - 0.125, high - 0.4, max(center, inner) + 0.125, high)
        rect(top, "met1", min(outer, center) - 0.125, low, max(outer, center) + 0.125, low + 0.4)
        pad(top, "met1", inner, low + 1.0, 0.26, 0.32)
        rect(top, "met2", inner - sign * 0.2, low + 0.85, sign * (supply + 0.15), low + 1.15)
        rect(top, "met2", sign * (supply - 0.15), 0, sign * (supply + 0.15), low + 1.15)
        pad(top, "met1", sign * supply, plan.vdd_y if sign < 0 else plan.vss_y, 0.3, 0.32)

    # vmid down the left edge to the driver rows
    x = plan.vmid_x
    rect(top, "met1", x - 0.15, high - 0.4, -(plan.edge - 0.115), high - 0.08)
    pad(top, "met1", x, high - 0.24, 0.3, 0.32)
    rect(top, "met2", x - 0.15, plan.vmid_y - 0.16, x + 0.15, high - 0.08)
    pad(top, "met1", x, plan.vmid_y, 0.3, 0.32)
    POINTS["vmid"] = ("met1", round(x + 1.0, 3), round(plan.vmid_y, 3))


# VMID MIM

def draw_vmid_mim(top, plan):
    """Top plate to the vmid track through a stack beside it, bottom plate to the vss wire."""
    box = kit.shapes(plan.vmid_mim, kit.MET3)[0]
    plate, strip = sorted(kit.shapes(plan.vmid_mim, kit.MET4))
    stack_x = (plan.group_x[2] - COLUMN_PITCH + 0.66 + plan.group_x[3] - COLUMN_PITCH - 0.22) / 2
    origin_x, origin_y = stack_x + 1.5 - box[0], plan.vmid_top - box[3]
    place(top, plan.vmid_mim, origin_x, origin_y)
    strip_x, strip_y = middle(moved(strip, origin_x, origin_y))
    pad(top, "met2", strip_x, strip_y, 0.3, 0.37)
    rect(top, "met2", strip_x - 0.15, strip_y - 0.17, plan.supply_x, strip_y + 0.17)
    rect(top, "met4", stack_x - 0.3, plan.vmid_y - 0.3, origin_x + plate[0] + 0.5, plan.vmid_y + 0.3)
    pad(top, "met3", stack_x, plan.vmid_y, 0.6, 0.6)
    pad(top, "met2", stack_x, plan.vmid_y, 0.3, 0.37)
    pad(top, "met1", stack_x, plan.vmid_y, 0.3, 0.37)


def draw():
    plan = floor_plan()
    top = gdstk.Cell("band_bank")
    POINTS.clear()
    PORTS.clear()

    draw_varactors(top, plan)
    draw_tank(top, plan)
    place(top, plan.bank, -plan.bank_x, plan.bank_y)
    place(top, plan.bank, plan.bank_x, plan.bank_y)
    rings = [draw_segment(top, plan, k) for k in range(SEGMENTS)]

    # body spine from the vss rail through every switch ring
    for k, (bottom, _) in enumerate(rings):
        low = plan.vss_y if k == 0 else rings[k - 1][1] - 0.1
        rect(top, "met1", -0.25, low, 0.25, bottom + 0.1)

    therm_x = draw_drivers(top, plan)
    draw_divider(top, plan)
    draw_vmid_mim(top, plan)

    # PORTS
    inner, outer, top_edge = plan.column_inner, plan.column_outer, plan.top_edge
    PORTS["x1"] = ("met4", -outer, plan.plane_top, -inner, top_edge)
    PORTS["x2"] = ("met4", inner, plan.plane_top, outer, top_edge)
    for k, x in enumerate(therm_x):
        PORTS[f"therm{k}"] = ("met2", x - 0.13, 0, x + 0.13, 1.0)
    PORTS["vdd"] = ("met2", -plan.supply_x - 0.15, 0, -plan.supply_x + 0.15, 1.0)
    PORTS["vss"] = ("met2", plan.supply_x - 0.15, 0, plan.supply_x + 0.15, 1.0)
    for name, (metal, x0, y0, x1, y1) in PORTS.items():
        kit.label(top, name, metal, (x0 + x1) / 2, y1 - 0.5 if metal == "met4" else y0 + 0.3)
    return top


if __name__ == "__main__":
    kit.write(draw())
