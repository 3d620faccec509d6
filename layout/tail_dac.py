import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

SCHEMATIC = kit.ROOT / "cells/tail_dac.spice"


# SCHEMATIC SIZES

def read_schematic(path=SCHEMATIC):
    """Parameter defaults of tail_dac and the evaluated sizes of every instance."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        raw = raw.split(";")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw and not raw.startswith("*"):
            lines.append(raw)

    params, devices, subckt = {}, {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            subckt = words[1]
            if subckt == "tail_dac":
                for word in words[2:]:
                    if "=" in word:
                        name, value = word.split("=")
                        params[name] = float(value)
        elif words[0].lower() == ".ends":
            subckt = None
        elif subckt and words[0][0].lower() == "x":
            values = {}
            for word in words[1:]:
                if "=" in word:
                    name, value = word.split("=", 1)
                    values[name] = float(eval(value.strip("{}"), {"__builtins__": {}}, dict(params)))
            devices[(subckt, words[0])] = values
    return params, devices


# DEVICES AND TRANSFORMS

_cells = {}


def device(generator, **params):
    key = (generator, tuple(sorted(params.items())))
    if key not in _cells:
        _cells[key] = kit.device(generator, **params)
    return _cells[key]


class Placed:
    """A device reference whose diffusion centre sits at (x, y)."""

    def __init__(self, top, cell, x, y):
        self.cell = cell
        body = kit.shapes(cell, kit.DIFF)
        cx = (min(b[0] for b in body) + max(b[2] for b in body)) / 2
        cy = (min(b[1] for b in body) + max(b[3] for b in body)) / 2
        self.ox, self.oy = kit.snap(x - cx), kit.snap(y - cy)
        top.add(gdstk.Reference(cell, (self.ox, self.oy)))

    def box(self, b):
        x0, y0, x1, y1 = b
        return (round(x0 + self.ox, 4), round(y0 + self.oy, 4), round(x1 + self.ox, 4), round(y1 + self.oy, 4))

    def shapes(self, layer):
        return sorted(self.box(b) for b in kit.shapes(self.cell, layer))

    def strips(self):
        """Source/drain met1 strips left to right (those over the diffusion)."""
        diff = self.shapes(kit.DIFF)
        return [b for b in self.shapes(kit.MET1)
                if any(b[1] >= d[1] - 1e-6 and b[3] <= d[3] + 1e-6 for d in diff)
                and any(b[0] >= d[0] - 1e-6 and b[2] <= d[2] + 1e-6 for d in diff)]

    def pads(self):
        """Gate contact met1 pads (met1 not over the diffusion)."""
        strips = self.strips()
        return [b for b in self.shapes(kit.MET1) if b not in strips]


def centre(b):
    return ((b[0] + b[2]) / 2, (b[1] + b[3]) / 2)


def fingers(size, widest, even=False):
    """Finger count and width of a device: the schematic's own split (w per finger with
    m), or else equal fingers no wider than widest."""
    count = int(size.get("m", 1))
    if count > 1:
        if even and count % 2:
            raise ValueError(f"an even finger count is needed, not m={count}")
        return count, kit.snap(size["w"])
    count = math.ceil(size["w"] / widest - 1e-9)
    if even:
        count += count % 2
    return count, kit.snap(size["w"] / count)


# SMALL SHAPES

def via1(cell, x, y, horizontal=True):
    """Via1 with its met1 and met2 landing pads, long side along the wire."""
    hx, hy = (0.16, 0.13) if horizontal else (0.13, 0.16)
    kit.rect(cell, kit.MET1, x - hx, y - hy, x + hx, y + hy)
    kit.rect(cell, kit.MET2, x - hx, y - hy, x + hx, y + hy)
    kit.rect(cell, kit.VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(cell, x, y):
    kit.rect(cell, kit.MET2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    kit.rect(cell, kit.MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    kit.rect(cell, kit.VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def stack(cell, lower, upper, x, y, width=0.42, height=0.6):
    """Via stack centred on a point, tall enough for the met3 and met4 minimum area."""
    kit.via_stack(cell, lower, upper, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def tap(cell, x0, y0, x1, y1, kind="p"):
    """Substrate (p) or well (n) tap strip with licons, li, mcons and met1."""
    kit.rect(cell, kit.TAP, x0, y0, x1, y1)
    kit.rect(cell, kit.PSDM if kind == "p" else kit.NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    for bx, by in grid(x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.17):
        kit.rect(cell, kit.LICON, bx, by, bx + 0.17, by + 0.17)
    kit.rect(cell, kit.LI, x0, y0, x1, y1)
    kit.cut_array(cell, "li", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
    kit.rect(cell, kit.MET1, x0, y0, x1, y1)


def grid(x0, y0, x1, y1, size, space):
    nx = max(1, int((x1 - x0 + space) / (size + space) + 1e-9))
    ny = max(1, int((y1 - y0 + space) / (size + space) + 1e-9))
    sx = kit.snap((x0 + x1 - nx * size - (nx - 1) * space) / 2)
    sy = kit.snap((y0 + y1 - ny * size - (ny - 1) * space) / 2)
    return [(sx + i * (size + space), sy + j * (size + space)) for i in range(nx) for j in range(ny)]


# UNIT ARRAY PLAN

def interleave(counts):
    """Spread groups evenly along a row, largest share first."""
    total = sum(counts.values())
    placed = {group: 0 for group in counts}
    order = []
    for step in range(total):
        group = max(counts, key=lambda g: (counts[g] * (step + 1) / total - placed[g], counts[g]))
        placed[group] += 1
        order.append(group)
    return order


def array_plan(units):
    """Group and side of every unit finger, as {(row, finger index): "4c"}, and the number
    of fingers in half a row.

    Rows are -2, -1, 1, 2 from the bottom and finger indices run -n..-1, 1..n from the
    left. Every quadrant slot puts one finger of a group's c side at (j, r) and
    (-j, -r), and its b side at (-j, r) and (j, -r), so each side sits on the centre
    and c mirrors b. An odd group leaves half a slot, which is shared with another
    odd group (or with a dummy) in the slot nearest the centre.
    """
    full = {group: count // 2 for group, count in units.items()}
    halves = sorted((group for group, count in units.items() if count % 2), key=units.get)
    if len(halves) % 2:
        halves.append(None)
    pairs = list(zip(halves[0::2], halves[1::2]))

    small = {g: full[g] for g in units if units[g] <= 4 and full[g]}
    large = {g: full[g] for g in units if 4 < units[g] < max(units.values()) and full[g]}
    floor = max(units, key=units.get)
    slots = len(pairs) + sum(full.values())
    columns = (slots + 1) // 2

    inner_fill = max(0, columns - len(pairs) - sum(small.values()))
    inner_fill = min(inner_fill, full[floor])
    outer_fill = full[floor] - inner_fill
    inner = interleave({**small, floor: inner_fill} if inner_fill else small)
    outer = interleave({**large, floor: outer_fill} if outer_fill else large)
    outer += [None] * (columns - len(outer))
    inner += [None] * (columns - len(pairs) - len(inner))

    plan = {}
    for j, (first, second) in enumerate(pairs, start=1):
        plan[(1, -j)] = (first, "c")
        plan[(1, j)] = (first, "b")
        plan[(-1, j)] = (second, "c")
        plan[(-1, -j)] = (second, "b")
    for row, groups in ((1, inner), (2, outer)):
        start = len(pairs) + 1 if row == 1 else 1
        for j, group in enumerate(groups, start=start):
            side, other = ("c", "b") if (j + row) % 2 == 0 else ("b", "c")
            plan[(row, j)] = (group, side)
            plan[(-row, -j)] = (group, side)
            plan[(row, -j)] = (group, other)
            plan[(-row, j)] = (group, other)
    return {key: (None if group is None else group + side) for key, (group, side) in plan.items()}, columns


# UNIT ARRAY

PAIR_GAP = 0.33         # between diffusions, so widened via pads on facing drains stay apart
ROW_EXTRA = 1.74        # row pitch over the finger width: gate contacts, vss bus and spacing
TRACK_PITCH = 0.55
BUS = 1.0               # vss bus under each row, wide to keep source drops under 1 mV
NET_ORDER = ["nflc", "nflb", "n4c", "n4b", "n3c", "n3b", "n2c", "n2b", "n1c", "n1b", "n0c", "n0b"]


def draw_array(top, wu, length, units, trunks):
    """Unit array centred on the origin, with its dummies and substrate ring.

    trunks maps a unit drain net to the x of its met3 trunks, which the rows' met2
    tracks reach with via2. Returns the array's geometry for the blocks around it.
    """
    plan, columns = array_plan(units)
    pair = device("nfet_01v8", w=wu, l=length, nf=2, guard=0, topc=1, botc=0)
    half_width = kit.shapes(pair, kit.DIFF)[0][2] - centre(kit.shapes(pair, kit.DIFF)[0])[0]
    implant = kit.shapes(pair, kit.NSDM)[0]
    pitch = kit.snap(2 * half_width + PAIR_GAP)
    if columns % 2:
        centres = [k * pitch for k in range(-(columns + 1) // 2, (columns + 1) // 2 + 1)]
    else:
        centres = [(k + 0.5) * pitch for k in range(-(columns // 2 + 1), columns // 2 + 1)]
    # Dummy pairs at both ends until the array covers the switch row's drain trunks. A
    # trunk beyond the array's edge would cross the gate line that runs up its left side.
    reach = max((abs(x) for xs in trunks.values() for x in xs), default=0.0)
    while centres[-1] + half_width < reach + 0.8:
        centres = [centres[0] - pitch] + centres + [centres[-1] + pitch]
    half_diff = wu / 2
    row_pitch = kit.snap(wu + ROW_EXTRA)
    diff_left = centres[0] - half_width
    diff_right = centres[-1] + half_width
    vgate_x = kit.snap(diff_left - 0.55)
    ring_left = kit.snap(diff_left - 1.4)
    ring_right = kit.snap(diff_right + 1.4)
    rows = {1: -2, 2: -1, 3: 1, 4: 2}
    lowest, row_y, gate_rows, buses = {}, {}, [], []

    for index in range(6):
        y = kit.snap((index - 2.5) * row_pitch)
        row = rows.get(index)
        row_y[index] = y
        bus_top = y - half_diff - 0.14
        buses.append(bus_top - BUS / 2)
        kit.rect(top, kit.MET1, ring_left, bus_top - BUS, ring_right, bus_top)
        edge = 0.41 if index == 0 else 0
        tap(top, ring_left - edge, bus_top - 0.73, ring_right + edge, bus_top - 0.32)
        kit.rect(top, kit.NSDM, centres[0] + implant[0], y - half_diff - 0.125, centres[-1] + implant[2],
                 y + half_diff + 0.125)

        # fingers of the row, indexed outwards from the axis
        fingers = []
        for pc in centres:
            placed = Placed(top, pair, pc, y)
            d_left, source, d_right = placed.strips()
            pad_left, pad_right = sorted(placed.pads())
            kit.rect(top, kit.MET1, source[0], bus_top - 0.05, source[2], source[1] + 0.05)
            fingers.append((pc, -1, d_left, pad_left))
            fingers.append((pc, 1, d_right, pad_right))
        positive = sorted(round(centre(f[3])[0], 3) for f in fingers if centre(f[3])[0] > 0)
        finger_index = {x: positive.index(x) + 1 for x in positive}

        nets = {}
        active = []
        for pc, side, strip, pad in fingers:
            xf = centre(pad)[0]
            j = finger_index.get(round(abs(xf), 3))
            net = plan.get((row, j if xf > 0 else -j)) if row and j and j <= columns else None
            if net is None:
                # dummy finger: drain, gate and source all on vss
                kit.rect(top, kit.MET1, strip[0], bus_top - 0.05, strip[2], strip[1] + 0.05)
                inner = pc - 0.025 * side
                outer = strip[0] if side < 0 else strip[2]
                kit.rect(top, kit.MET1, min(inner, outer), pad[1] - 0.29, max(inner, outer), pad[3])
                continue
            nets.setdefault("n" + net, []).append(centre(strip)[0])
            active.append((xf, pad))

        # drain tracks
        names = sorted(nets, key=NET_ORDER.index)
        if (len(names) - 1) * TRACK_PITCH + 0.32 > wu - 0.1:
            raise ValueError(f"{len(names)} drain tracks do not fit over a {wu} um finger")
        for slot, name in enumerate(names):
            yt = kit.snap(y + (slot - (len(names) - 1) / 2) * TRACK_PITCH)
            xs = nets[name] + trunks.get(name, [])
            kit.rect(top, kit.MET2, min(xs) - 0.2, yt - 0.15, max(xs) + 0.2, yt + 0.15)
            for xd in nets[name]:
                via1(top, xd, yt, horizontal=False)
            for xt in trunks.get(name, []):
                kit.rect(top, kit.VIA2, xt - 0.1, yt - 0.1, xt + 0.1, yt + 0.1)
            lowest[name] = min(lowest.get(name, yt), yt)

        # gate line
        if active:
            yg = kit.snap(active[0][1][1] + 0.115)
            for xf, pad in active:
                kit.rect(top, kit.MET1, xf - 0.16, yg - 0.13, xf + 0.16, yg + 0.13)
                kit.rect(top, kit.VIA1, xf - 0.075, yg - 0.075, xf + 0.075, yg + 0.075)
            xmax = max(xf for xf, _ in active)
            kit.rect(top, kit.MET2, vgate_x - 0.2, yg - 0.15, xmax + 0.2, yg + 0.15)
            gate_rows.append(yg)

    # substrate ring
    bottom = row_y[0] - half_diff - 0.14 - 0.32
    top_edge = row_y[5] + half_diff + 0.9
    tap(top, ring_left - 0.41, top_edge, ring_right + 0.41, top_edge + 0.41)
    tap(top, ring_left - 0.41, bottom, ring_left, top_edge)
    tap(top, ring_right, bottom, ring_right + 0.41, top_edge)
    kit.rect(top, kit.MET2, vgate_x - 0.2, bottom - BUS, vgate_x + 0.2, max(gate_rows) + 0.15)
    ring = (ring_left - 0.41, bottom - BUS + 0.32, ring_right + 0.41, top_edge + 0.41)
    return {"lowest": lowest, "vgate_x": vgate_x, "ring": ring, "buses": buses}


# OUTPUT SWITCHES

FINGER_MAX = 4.8        # widest switch finger
CELL_PITCH = 3.0
CELL_FIRST = 2.0        # centre of the innermost cell on either side
LINE_PITCH = 0.5
LINES = ["g4", "d4", "g3", "d3", "g2", "d2", "g1", "d1", "g0", "d0", "en_on"]


def switch_plan(devices):
    """Switch cells of the b side, innermost first, as (bit, finger, inner gate, outer gate, x).

    A cell is two one-finger devices with the unit drain between them. The floor cells
    hold two tail switches, the others a dump switch on the inner side and a tail switch
    on the outer side. The c side is the mirror image.
    """
    count, finger = fingers(devices[("tail_dac", "xsflb")], FINGER_MAX, even=True)
    cells = [("fl", finger, "en_on", "en_on")] * (count // 2)
    for bit in "43210":
        count, finger = fingers(devices[("tail_dac", f"xs{bit}b")], FINGER_MAX)
        if fingers(devices[("tail_dac", f"xd{bit}b")], FINGER_MAX) != (count, finger):
            raise ValueError(f"xs{bit}b and xd{bit}b differ in size")
        cells += [(bit, finger, "d" + bit, "g" + bit)] * count
    return [(bit, finger, inner, outer, CELL_FIRST + CELL_PITCH * index)
            for index, (bit, finger, inner, outer) in enumerate(cells)]


def unit_trunks(cells):
    trunks = {}
    for bit, _, _, _, x in cells:
        trunks.setdefault(f"n{bit}b", []).append(x)
        trunks.setdefault(f"n{bit}c", []).append(-x)
    return trunks


def draw_switches(top, cells, length, y_top):
    """Both sides' switch cells with their diffusion tops at y_top, and their gate stubs."""
    y_via = y_top - 0.3
    y_lines = {name: kit.snap(y_top + 0.89 + LINE_PITCH * k) for k, name in enumerate(LINES)}
    stubs, risers, drains, tails = [], [], [], {"c": [], "b": []}
    for bit, finger, inner_gate, outer_gate, xc in cells:
        model = device("nfet_01v8", w=finger, l=length, nf=1, guard=0, topc=1, botc=0)
        for s, side in ((1, "b"), (-1, "c")):
            def at(u):
                return kit.snap(s * (xc + u))

            inner = Placed(top, model, at(-0.5), y_top - finger / 2)
            outer = Placed(top, model, at(0.5), y_top - finger / 2)
            implant = inner.shapes(kit.NSDM)[0]
            kit.rect(top, kit.NSDM, at(-0.99), implant[1], at(0.99), implant[3])
            inner_strip = sorted(inner.strips(), key=lambda b: abs(b[0]))[0]
            outer_strip = sorted(outer.strips(), key=lambda b: -abs(b[0]))[0]
            n_strips = [b for b in inner.strips() + outer.strips() if b not in (inner_strip, outer_strip)]

            # unit drain: strips joined under the diffusion, then down on met3
            y_jumper = y_top - finger - 0.3
            for b in n_strips:
                kit.rect(top, kit.MET1, b[0], y_jumper, b[2], b[1] + 0.05)
            kit.rect(top, kit.MET1, at(-0.395), y_jumper - 0.16, at(0.395), y_jumper + 0.16)
            stack(top, "met1", "met3", at(0), y_jumper)
            drains.append((f"n{bit}{side}", at(0), y_jumper))

            # tail and dump strips, jogged out on met2
            for strip, u, gate in ((outer_strip, 1.1, outer_gate), (inner_strip, -1.1, inner_gate)):
                xs = centre(strip)[0]
                via1(top, xs, y_via, horizontal=False)
                kit.rect(top, kit.MET2, xs, y_via - 0.16, at(u), y_via + 0.16)
                if gate.startswith("d"):
                    via2(top, at(u), y_via)
                    risers.append(at(u))
                else:
                    stack(top, "met2", "met4", at(u), y_via)
                    tails[side].append(at(u))

            # gate stubs up to the lines
            for placed, gate in ((inner, inner_gate), (outer, outer_gate)):
                pad = placed.pads()[0]
                xg = centre(pad)[0]
                kit.rect(top, kit.MET1, pad[0], pad[1], pad[2], y_lines[gate] + 0.16)
                via1(top, xg, y_lines[gate], horizontal=False)
                stubs.append((gate, xg))
    return {"y_via": y_via, "lines": y_lines, "stubs": stubs, "risers": risers, "tails": tails,
            "drains": drains}


# SWITCH DRIVERS

COLUMN = 1.14           # gate pitch inside a driver
DRIVER_PITCH = 4.5
DRIVER_START = -15.0    # first driver's input column, which centres the row
DUMP_FINGER = 4.0       # widest dump pfet finger where the schematic gives no split
INPUTS = ["osc_en", "code4", "code3", "code2", "code1", "code0"]


class Rows:
    """Heights of the driver row, all from the vss rail's bottom edge."""

    def __init__(self, base, n_tallest, p_tallest):
        self.out = base - 0.3                    # outputs change from met2 to met1
        self.vss = (base, base + 0.6)
        self.n_top = base + 0.9 + n_tallest
        self.channel = self.n_top + 0.9
        self.p_bottom = self.n_top + 1.8
        self.vdd = (self.p_bottom + p_tallest + 0.3, self.p_bottom + p_tallest + 1.3)
        self.inputs = [self.vdd[1] + 0.6 + LINE_PITCH * k for k in range(len(INPUTS))]


def column(top, rows, x, n_width, p_width, length):
    """An nfet under a pfet with a shared gate; returns their strips, left to right."""
    nmos = Placed(top, device("nfet_01v8", w=n_width, l=length, nf=1, guard=0, topc=1, botc=0),
                  x, rows.n_top - n_width / 2)
    pmos = Placed(top, device("pfet_01v8", w=p_width, l=length, nf=1, guard=0, topc=0, botc=1),
                  x, rows.p_bottom + p_width / 2)
    kit.rect(top, kit.MET1, x - 0.145, nmos.pads()[0][1], x + 0.145, pmos.pads()[0][3])
    return nmos.strips(), pmos.strips()


def to_vss(top, rows, strip):
    kit.rect(top, kit.MET1, strip[0], rows.vss[1] - 0.05, strip[2], strip[1] + 0.05)


def to_vdd(top, rows, strip):
    kit.rect(top, kit.MET1, strip[0], strip[3] - 0.05, strip[2], rows.vdd[0] + 0.05)


def drain_link(top, rows, n_strip, p_strip, bottom):
    """Met2 from an nfet drain to a pfet drain, reaching down to a given height."""
    x = centre(n_strip)[0]
    via1(top, x, centre(n_strip)[1], horizontal=False)
    via1(top, x, centre(p_strip)[1], horizontal=False)
    kit.rect(top, kit.MET2, x - 0.13, bottom, x + 0.13, centre(p_strip)[1])
    return x


def gate_input(top, rows, x, line):
    """Input from a met1 line above the row down to a gate link at x, on met2 from the left."""
    xi = x - 0.6
    via1(top, xi, rows.inputs[line])
    kit.rect(top, kit.MET2, xi - 0.13, rows.channel, xi + 0.13, rows.inputs[line])
    via1(top, xi, rows.channel)
    kit.rect(top, kit.MET1, xi - 0.16, rows.channel - 0.13, x, rows.channel + 0.13)
    return xi


def draw_steer(top, rows, x, sizes, line):
    """One tail_dac_steer at gate column x; returns its on and off output x."""
    length = sizes["xpi"]["l"]
    (n1l, n1r), (p1l, p1r) = column(top, rows, x, sizes["xni"]["w"], sizes["xpi"]["w"], length)
    (n2l, n2r), (p2l, p2r) = column(top, rows, x + COLUMN, sizes["xna"]["w"], sizes["xpa"]["w"], length)
    (n3l, n3r), (p3l, p3r) = column(top, rows, x + 2 * COLUMN, sizes["xnb"]["w"], sizes["xpb"]["w"], length)
    for strip in (n1l, n2l, n3r):
        to_vss(top, rows, strip)
    for strip in (p1l, p2l):
        to_vdd(top, rows, strip)

    # series node of the nor pfets and the nor output between the nfets
    y_mid = kit.snap(p2r[1] + 0.5)
    kit.rect(top, kit.MET1, p2r[0], y_mid - 0.16, p3l[2], y_mid + 0.16)
    y_on = kit.snap(centre(n2r)[1])
    kit.rect(top, kit.MET1, n2r[0], y_on - 0.16, n3l[2], y_on + 0.16)

    # inverter output (off) to the nor's first gate
    x_off = drain_link(top, rows, n1r, p1r, rows.out - 0.16)
    kit.rect(top, kit.MET2, x_off - 0.13, rows.channel - 0.13, x + COLUMN + 0.16, rows.channel + 0.13)
    via1(top, x + COLUMN, rows.channel, horizontal=False)

    # nor output (on) up to the pfet drain
    x_on = kit.snap(x + 1.72)
    via1(top, x_on, y_on, horizontal=False)
    y_p = kit.snap(p3r[3] - 0.5)
    kit.rect(top, kit.MET2, x_on - 0.13, rows.out - 0.16, x_on + 0.13, y_p + 0.13)
    kit.rect(top, kit.MET2, x_on - 0.13, y_p - 0.13, centre(p3r)[0] + 0.16, y_p + 0.13)
    via1(top, centre(p3r)[0], y_p)

    # inputs: code from above, en_off from the met3 line
    x_in = gate_input(top, rows, x, line)
    via1(top, x + 2 * COLUMN, rows.channel, horizontal=False)
    via2(top, x + 2 * COLUMN, rows.channel)
    return x_on, x_off, x_in


def output(top, rows, x, drop, y_jog, y_line):
    """Driver output from its met2 riser down to a met2 line, on met1 with one jog."""
    via1(top, x, rows.out, horizontal=False)
    kit.rect(top, kit.MET1, x - 0.13, y_jog - 0.13, x + 0.13, rows.out + 0.16)
    kit.rect(top, kit.MET1, min(x, drop) - 0.13, y_jog - 0.13, max(x, drop) + 0.13, y_jog + 0.13)
    kit.rect(top, kit.MET1, drop - 0.13, y_line - 0.16, drop + 0.13, y_jog + 0.13)
    via1(top, drop, y_line, horizontal=False)


def draw_enable(top, rows, x, devices, line):
    """osc_en to en_off at column x and en_off to en_on one column further; returns en_on's x."""
    sizes = {name: devices[("tail_dac", name)] for name in ("xpe", "xne", "xpo", "xno")}
    length = sizes["xpe"]["l"]
    (n1l, n1r), (p1l, p1r) = column(top, rows, x, sizes["xne"]["w"], sizes["xpe"]["w"], length)
    x_next = x + 1.5
    (n2l, n2r), (p2l, p2r) = column(top, rows, x_next, sizes["xno"]["w"], sizes["xpo"]["w"], length)
    for strip in (n1l, n2l):
        to_vss(top, rows, strip)
    for strip in (p1l, p2l):
        to_vdd(top, rows, strip)

    x_off = drain_link(top, rows, n1r, p1r, centre(n1r)[1] - 0.16)
    via2(top, x_off, rows.channel)
    gate_input(top, rows, x, line)

    x_on = drain_link(top, rows, n2r, p2r, rows.out - 0.16)
    kit.rect(top, kit.MET1, x_next - 0.81, rows.channel - 0.13, x_next, rows.channel + 0.13)
    stack(top, "met1", "met3", x_next - 0.6, rows.channel)
    return x_on


def draw_dump(top, rows, x, size, y_bus):
    """The dump pfet as one-finger devices from x; returns the right edge."""
    count, finger = fingers(size, DUMP_FINGER)
    model = device("pfet_01v8", w=finger, l=size["l"], nf=1, guard=0, topc=0, botc=1)
    pads = []
    for index in range(count):
        placed = Placed(top, model, x + COLUMN * index, rows.p_bottom + finger / 2)
        source, drain = placed.strips()
        to_vdd(top, rows, source)
        xd = centre(drain)[0]
        yd = kit.snap(drain[3] - 0.4)
        via1(top, xd, yd, horizontal=False)
        kit.rect(top, kit.MET2, xd - 0.13, y_bus, xd + 0.13, yd)
        via2(top, xd, y_bus)
        pads.append(placed.pads()[0])

    # gates joined under the row, then down to the en_off line
    kit.rect(top, kit.MET1, x - 0.81, pads[0][1], pads[-1][2], pads[0][3])
    kit.rect(top, kit.MET1, x - 0.81, rows.channel, x - 0.39, pads[0][3])
    stack(top, "met1", "met3", x - 0.6, rows.channel)
    return x + COLUMN * (count - 1) + 0.6


def free_drop(x, stubs, taken):
    """Nearest x for a driver output to drop into the gate lines, clear of the switch
    cells' gate stubs and of the jogs already made."""
    for step in range(61):
        for candidate in (x + 0.05 * step, x - 0.05 * step):
            candidate = kit.snap(candidate)
            low, high = min(x, candidate) - 0.13, max(x, candidate) + 0.13
            if all(abs(candidate - xs) >= 0.45 for _, xs in stubs) and \
                    all(high + 0.14 <= a or low - 0.14 >= b for a, b in taken):
                return candidate
    raise ValueError(f"no drop for the driver output at {x}")


def draw_top(top, devices, ring, lowest, cells):
    """Switch row, gate lines, drivers and the tail buses above the unit array."""
    wf_max = max(cell[1] for cell in cells)
    length = devices[("tail_dac", "xs4b")]["l"]
    y_top = kit.snap(ring[3] + 1.3 + wf_max)
    switches = draw_switches(top, cells, length, y_top)
    lines, stubs = switches["lines"], switches["stubs"]
    line_top = max(lines.values()) + 0.15
    y_bus = kit.snap(line_top + 0.8)
    base = kit.snap(line_top + 1.6)

    steer = {name: values for (sub, name), values in devices.items() if sub == "tail_dac_steer"}
    n_tallest = max([devices[("tail_dac", "xne")]["w"], devices[("tail_dac", "xno")]["w"]]
                    + [steer[n]["w"] for n in ("xni", "xna", "xnb")])
    dump_finger = fingers(devices[("tail_dac", "xdump")], DUMP_FINGER)[1]
    p_tallest = max([devices[("tail_dac", "xpe")]["w"], devices[("tail_dac", "xpo")]["w"], dump_finger]
                    + [steer[n]["w"] for n in ("xpi", "xpa", "xpb")])
    rows = Rows(base, n_tallest, p_tallest)

    # driver row
    bits = "43210"
    xs = [kit.snap(DRIVER_START + DRIVER_PITCH * k) for k in range(len(bits))]
    x_enable = xs[-1] + DRIVER_PITCH
    outputs = {}
    inputs = {}
    for bit, x in zip(bits, xs):
        x_on, x_off, x_in = draw_steer(top, rows, x, steer, INPUTS.index("code" + bit))
        outputs["g" + bit], outputs["d" + bit] = x_on, x_off
        inputs["code" + bit] = x_in
    outputs["en_on"] = draw_enable(top, rows, kit.snap(x_enable), devices, INPUTS.index("osc_en"))
    inputs["osc_en"] = kit.snap(x_enable) - 0.6
    row_right = draw_dump(top, rows, kit.snap(x_enable + 3.0), devices[("tail_dac", "xdump")],
                          kit.snap(y_bus + 0.5))

    # driver outputs down to the gate lines
    drops, taken = {}, []
    y_jog = kit.snap(line_top + 0.6)
    for name, x in sorted(outputs.items(), key=lambda item: item[1]):
        drops[name] = drop = free_drop(x, stubs, taken)
        taken.append((min(x, drop) - 0.13, max(x, drop) + 0.13))
        output(top, rows, x, drop, y_jog, lines[name])

    # gate lines
    for name, y in lines.items():
        xs_line = [x for net, x in stubs if net == name] + [drops[name]]
        kit.rect(top, kit.MET2, min(xs_line) - 0.16, y - 0.15, max(xs_line) + 0.16, y + 0.15)

    # dump bus and its risers from the switch cells
    risers = switches["risers"]
    for x in risers:
        kit.rect(top, kit.MET3, x - 0.2, switches["y_via"], x + 0.2, y_bus + 1.0)
    kit.rect(top, kit.MET3, min(risers) - 0.2, y_bus, max(max(risers) + 0.2, row_right), y_bus + 1.0)

    # unit drain trunks down into the array
    for net, x, y in switches["drains"]:
        kit.rect(top, kit.MET3, x - 0.2, lowest[net] - 0.2, x + 0.2, y)

    # rails, taps, implants, well and en_off line
    row_left = xs[0] - 1.2
    kit.rect(top, kit.NSDM, row_left, rows.n_top - n_tallest - 0.125, row_right, rows.n_top + 0.125)
    kit.rect(top, kit.PSDM, row_left, rows.p_bottom - 0.125, row_right, rows.p_bottom + p_tallest + 0.125)
    kit.rect(top, kit.MET1, ring[0] + 0.1, rows.vss[0], ring[2] - 0.1, rows.vss[1])
    tap(top, row_left, rows.vss[0] + 0.095, row_right, rows.vss[0] + 0.505)
    kit.rect(top, kit.MET1, row_left, rows.vdd[0], row_right, rows.vdd[1])
    tap(top, row_left, rows.vdd[0] + 0.3, row_right, rows.vdd[0] + 0.71, kind="n")
    kit.rect(top, kit.NWELL, row_left - 0.3, rows.p_bottom - 0.7, row_right + 0.3, rows.vdd[1] + 0.3)
    kit.rect(top, kit.MET3, row_left, rows.channel - 0.2, row_right - 0.4, rows.channel + 0.2)
    for x in (ring[0] + 0.205, ring[2] - 0.205):
        stack(top, "met1", "met3", x, rows.vss[0] + 0.3)
        stack(top, "met1", "met3", x, ring[3] - 0.205)
        kit.rect(top, kit.MET3, x - 0.21, ring[3] - 0.4, x + 0.21, rows.vss[0] + 0.5)

    # tail buses, up to the ports at the top edge
    y_edge = kit.snap(rows.inputs[-1] + 0.6)
    ports = {}
    for side, s in (("c", -1), ("b", 1)):
        xs_tail = switches["tails"][side]
        kit.rect(top, kit.MET4, min(xs_tail) - 0.21, switches["y_via"] - 1.7,
                 max(xs_tail) + 0.21, switches["y_via"] + 0.3)
        ports["tail_" + side] = kit.rect(top, kit.MET4, s * 0.9, switches["y_via"] - 1.7, s * 3.9, y_edge)
    return {"rows": rows, "inputs": inputs, "ports": ports, "row_right": row_right}


# GATE-LINE FILTER

FILTER_FINGER = 4.0     # widest finger of the filter switches
FILTER_PITCH = 2.3      # an xsd finger beside an xsf finger


def draw_filter(top, devices, vgate_x, y_ring, straps):
    """Reference diode, filter switches and done inverter under the array's lower edge."""
    size = {name: devices[("tail_dac", name)] for name in ("xref", "xsd", "xsf", "xsp", "xnd", "xpd")}
    count, finger = fingers(size["xsd"], FILTER_FINGER)
    if fingers(size["xsf"], FILTER_FINGER) != (count, finger):
        raise ValueError("xsd and xsf differ in size")
    if fingers(size["xsp"], FILTER_FINGER) != (1, finger):
        raise ValueError("xsp must be one finger as wide as those of xsd")
    y_diff = kit.snap(y_ring - 0.53)

    def place(name, x, width, kind="nfet_01v8"):
        cell = device(kind, w=width, l=size[name]["l"], nf=1, guard=0, topc=0, botc=1)
        return Placed(top, cell, x, y_diff - width / 2)

    # reference diode, its gate pad joined to its drain
    x_ref = kit.snap(vgate_x + 2.4)
    ref = place("xref", x_ref, size["xref"]["w"])
    ref_s, ref_d = ref.strips()
    kit.rect(top, kit.MET1, ref_s[0], ref_s[3] - 0.05, ref_s[2], y_ring + 0.1)
    pad = ref.pads()[0]
    kit.rect(top, kit.MET1, centre(pad)[0] + 0.2, pad[1], ref_d[2], ref_d[1] + 0.1)

    # filter switches, each xsd finger beside an xsf finger with the vgate strips joined
    step = min(1.2, (finger - 0.8) / 2)
    y_vgate = kit.snap(y_diff - 0.4)
    y_vbias = kit.snap(y_vgate - step)
    y_filt = kit.snap(y_vgate - 2 * step)
    y_doneb = kit.snap(y_diff - finger - 0.9)
    y_done = kit.snap(y_doneb - 0.6)
    cells = [kit.snap(x_ref + 2.2 + FILTER_PITCH * k) for k in range(count)]
    vbias, filt, done_pads, doneb_pads = [], [], [], []
    for xc in cells:
        sd = place("xsd", xc - 0.57, finger, kind="nfet_01v8_lvt")
        sf = place("xsf", xc + 0.57, finger, kind="nfet_01v8_lvt")
        (sd_s, sd_d), (sf_d, sf_s) = sd.strips(), sf.strips()
        kit.rect(top, kit.MET1, sd_d[0], y_vgate - 0.16, sf_d[2], y_vgate + 0.16)
        via1(top, xc, y_vgate)
        vbias.append(centre(sd_s)[0])
        filt.append(centre(sf_s)[0])
        doneb_pads.append(sd.pads()[0])
        done_pads.append(sf.pads()[0])

    # precharge switch after the last cell, vbias on its left strip and filt on its right
    x_sp = kit.snap(cells[-1] + 1.71)
    sp = place("xsp", x_sp, finger, kind="nfet_01v8_lvt")
    sp_s, sp_d = sp.strips()
    vbias.append(centre(sp_s)[0])
    filt.append(centre(sp_d)[0])
    doneb_pads.append(sp.pads()[0])
    for pad in doneb_pads:
        kit.rect(top, kit.MET1, pad[0], y_doneb - 0.16, pad[2], pad[3])
        via1(top, centre(pad)[0], y_doneb, horizontal=False)

    # done inverter and its well tap
    x_nd = kit.snap(x_sp + 1.63)
    x_pd = kit.snap(x_nd + 1.5)
    nd = place("xnd", x_nd, size["xnd"]["w"])
    pd = place("xpd", x_pd, size["xpd"]["w"], kind="pfet_01v8")
    (nd_s, nd_d), (pd_d, pd_s) = nd.strips(), pd.strips()
    kit.rect(top, kit.MET1, nd_s[0], nd_s[3] - 0.05, nd_s[2], y_ring + 0.1)
    done_pads += [nd.pads()[0], pd.pads()[0]]
    x_tap = kit.snap(x_pd + 0.8)
    y_vdd = kit.snap(y_diff - 1.5)
    tap(top, x_tap, y_diff - 1.2, x_tap + 0.41, y_diff, kind="n")
    kit.rect(top, kit.MET1, x_tap, y_vdd - 0.15, x_tap + 0.41, y_diff)
    kit.rect(top, kit.MET1, pd_s[0], y_diff - 0.66, x_tap + 0.2, y_diff - 0.34)
    kit.rect(top, kit.NWELL, x_pd - 0.6, y_diff - size["xpd"]["w"] - 0.6, x_tap + 0.6, y_diff + 0.35)
    implant = ref.shapes(kit.NSDM)[0]
    kit.rect(top, kit.NSDM, implant[0], y_diff - max(finger, size["xref"]["w"]) - 0.125,
             nd.shapes(kit.NSDM)[0][2], implant[3])

    # vgate from the array's trunk
    kit.rect(top, kit.MET2, vgate_x - 0.2, y_vgate - 0.15, vgate_x + 0.2, y_ring + 0.5)
    kit.rect(top, kit.MET2, vgate_x - 0.2, y_vgate - 0.15, cells[-1] + 0.16, y_vgate + 0.15)

    # vbias and filt across the strips; ibias leaves the diode's drain at the vbias height
    for y, xs in ((y_vbias, vbias), (y_filt, filt)):
        kit.rect(top, kit.MET2, min(xs) - 0.13, y - 0.15, max(xs) + 0.13, y + 0.15)
        for x in xs:
            via1(top, x, y, horizontal=False)
    x_ibias = centre(ref_d)[0]
    via1(top, x_ibias, y_vbias, horizontal=False)

    # done_b under the switches, done below it
    y_ndb = kit.snap(y_diff - 0.25)
    kit.rect(top, kit.MET1, nd_d[0], y_ndb - 0.16, pd_d[2], y_ndb + 0.16)
    x_db = kit.snap((nd_d[2] + pd_d[0]) / 2)
    via1(top, x_db, y_ndb)
    kit.rect(top, kit.MET2, x_db - 0.13, y_doneb - 0.15, x_db + 0.13, y_ndb)
    kit.rect(top, kit.MET2, cells[0] - 0.73, y_doneb - 0.15, x_db + 0.13, y_doneb + 0.15)
    for pad in done_pads:
        kit.rect(top, kit.MET1, pad[0], y_done - 0.13, pad[2], pad[3])
    kit.rect(top, kit.MET1, done_pads[0][0], y_done - 0.13, done_pads[-1][2], y_done + 0.13)
    done_x = kit.snap((x_sp + x_nd) / 2)
    via1(top, done_x, y_done)

    # filt onto met4 at a strip clear of the vss straps, for the riser to the capacitor
    x_f = max(filt, key=lambda x: min(abs(x - strap) for strap in straps))
    if min(abs(x_f - strap) for strap in straps) < 1.05:
        raise ValueError("no filt strip clear of the vss straps")
    stack(top, "met2", "met4", x_f, y_filt)
    return {"floor": kit.snap(y_done - 0.13), "y_vdd": y_vdd, "x_tap": x_tap, "ibias": (x_ibias, y_vbias),
            "vbias": (vbias, y_vbias), "filt": (x_f, y_filt), "done": (done_x, y_done)}


# GATE-LINE DRIVER

DRIVER_GAP = 0.5        # between the diffusions of one row
WELL_GAP = 1.0          # nfet row to pfet row, across the n-well edge


def driver_row(top, kind, group, single, y_top, contacts, x_mid=None, x_left=None):
    """A one-finger device between the two halves of a group's fingers, diffusion tops at
    y_top, centred on x_mid or starting at x_left. Returns the left half, the middle device
    and the right half."""
    count, width = fingers(group, group["w"], even=True)
    half = device(kind, w=width, l=group["l"], nf=count // 2, guard=0, **contacts)
    middle = device(kind, w=single["w"], l=single["l"], nf=1, guard=0, **contacts)
    reach = [(b[2] - b[0]) / 2 for b in (kit.shapes(half, kit.DIFF)[0], kit.shapes(middle, kit.DIFF)[0])]
    offset = kit.snap(reach[1] + DRIVER_GAP + reach[0])
    if x_mid is None:
        x_mid = kit.snap(x_left + offset + reach[0])
    return (Placed(top, half, x_mid - offset, y_top - width / 2),
            Placed(top, middle, x_mid, y_top - single["w"] / 2),
            Placed(top, half, x_mid + offset, y_top - width / 2))


def split(left, middle, right):
    """Drain and source strips of a driver row. The halves face the middle device with a
    source, and the middle device has its source on the left."""
    strips = [left.strips(), middle.strips(), right.strips()]
    drains = strips[0][0::2] + [strips[1][1]] + strips[2][1::2]
    sources = strips[0][1::2] + [strips[1][0]] + strips[2][0::2]
    return drains, sources


def draw_driver(top, devices, lower, straps):
    """xrm between the halves of xrd and xrp between the halves of xro, in a band under the
    filter switches with the nfets on the left, under the diode.

    Returns the height for the capacitor's top-plate bridge, the left end of the vbias line
    and the right end and height of the well tap.
    """
    size = {name: devices[("tail_dac", name)] for name in ("xrm", "xrp", "xro", "xrd")}
    y_floor = lower["floor"]
    x_ibias, y_line = lower["ibias"]
    y_n = kit.snap(y_floor - 0.8)              # nfet diffusion tops, gate contacts above
    y_p = kit.snap(y_floor - 1.2)              # pfet diffusion tops, well tap above
    y_vbias = kit.snap(y_n - 1.0)
    y_pbias = kit.snap(y_n - 3.0)

    # nfet row, xrm under the diode's drain
    n_left, xrm, n_right = driver_row(top, "nfet_01v8", size["xrd"], size["xrm"], y_n,
                                      {"topc": 1, "botc": 0}, x_mid=x_ibias)
    n_drains, n_sources = split(n_left, xrm, n_right)
    n_diff = [b for placed in (n_left, xrm, n_right) for b in placed.shapes(kit.DIFF)]
    n_x0, n_x1 = min(b[0] for b in n_diff), max(b[2] for b in n_diff)
    n_bottom = min(b[1] for b in n_diff)
    kit.rect(top, kit.NSDM, n_x0 - 0.125, n_bottom - 0.125, n_x1 + 0.125, y_n + 0.125)

    # xrd gates joined to their drains over each half
    for placed in (n_left, n_right):
        pads = placed.pads()
        own = [b for b in placed.strips() if b in n_drains]
        x0, x1 = min([b[0] for b in pads + own]), max([b[2] for b in pads + own])
        kit.rect(top, kit.MET1, x0, pads[0][1], x1, pads[0][3])
        for strip in own:
            kit.rect(top, kit.MET1, strip[0], strip[3] - 0.05, strip[2], pads[0][3])

    # ibias from the diode down to the xrm gate
    pad = xrm.pads()[0]
    via1(top, x_ibias, centre(pad)[1])
    kit.rect(top, kit.MET2, x_ibias - 0.13, centre(pad)[1], x_ibias + 0.13, y_line)

    # substrate tap under the nfets, tied to the vss straps that cross it
    y_tap = kit.snap(n_bottom - 0.4)
    tap(top, n_x0, y_tap - 0.41, n_x1, y_tap)
    for strip in n_sources:
        kit.rect(top, kit.MET1, strip[0], y_tap - 0.05, strip[2], strip[1] + 0.05)
    for x in straps:
        if n_x0 + 0.5 <= x <= n_x1 - 0.5:
            stack(top, "met1", "met3", x, y_tap - 0.205, width=1.0)

    # pfet row in its own well, past the nfets
    p_left, xrp, p_right = driver_row(top, "pfet_01v8_lvt", size["xro"], size["xrp"], y_p,
                                      {"topc": 0, "botc": 1}, x_left=n_x1 + WELL_GAP)
    p_drains, p_sources = split(p_left, xrp, p_right)
    p_diff = [b for placed in (p_left, xrp, p_right) for b in placed.shapes(kit.DIFF)]
    p_x0, p_x1 = min(b[0] for b in p_diff), max(b[2] for b in p_diff)
    p_bottom = min(b[1] for b in p_diff)
    kit.rect(top, kit.PSDM, p_x0 - 0.125, p_bottom - 0.125, p_x1 + 0.125, y_p + 0.125)
    kit.rect(top, kit.LVTN, p_x0 - 0.18, p_bottom - 0.18, p_x1 + 0.18, y_p + 0.18)
    y_well = kit.snap(y_floor - 0.3)
    tap(top, p_x0, y_well - 0.41, p_x1, y_well, kind="n")
    kit.rect(top, kit.NWELL, p_x0 - 0.3, p_bottom - 0.5, p_x1 + 0.3, y_well + 0.3)
    for strip in p_sources:
        kit.rect(top, kit.MET1, strip[0], strip[3] - 0.05, strip[2], y_well - 0.36)

    # pfet gates joined under the row, and to the xrp drain
    pads = [pad for placed in (p_left, xrp, p_right) for pad in placed.pads()]
    kit.rect(top, kit.MET1, min(b[0] for b in pads), pads[0][1], max(b[2] for b in pads), pads[0][3])
    xrp_drain = xrp.strips()[1]
    kit.rect(top, kit.MET1, xrp_drain[0], pads[0][1], xrp_drain[2], xrp_drain[1] + 0.05)

    # pbias from the xrm drain to the xrp drain
    xs = [centre(xrm.strips()[1])[0], centre(xrp_drain)[0]]
    kit.rect(top, kit.MET2, xs[0] - 0.13, y_pbias - 0.15, xs[1] + 0.13, y_pbias + 0.15)
    for x in xs:
        via1(top, x, y_pbias, horizontal=False)

    # vbias across the nfet and pfet drains
    n_xs = [centre(b)[0] for b in n_drains if b not in xrm.strips()]
    p_xs = [centre(b)[0] for b in p_drains if b not in xrp.strips()]
    xs = n_xs + p_xs
    kit.rect(top, kit.MET2, min(xs) - 0.13, y_vbias - 0.15, max(xs) + 0.13, y_vbias + 0.15)
    for x in xs:
        via1(top, x, y_vbias, horizontal=False)

    # vbias up to the filter switches on met3, between two straps and clear of the filt riser
    # The riser takes the point that is furthest, in proportion, from the nearest via1 (0.3
    # um), the filt stack (0.8 um) and the centre of a 1 um strap (1.1 um).
    upper, y_upper = lower["vbias"]
    low, high = max(min(upper), min(xs)), min(max(upper), max(xs))
    vias = upper + xs

    def clearance(x):
        return min(min(abs(x - a) for a in vias) / 0.3, abs(x - lower["filt"][0]) / 0.8,
                   min(abs(x - strap) for strap in straps) / 1.1)

    x_up = max((kit.snap(low + 0.05 * k) for k in range(int((high - low) / 0.05))), key=clearance)
    if clearance(x_up) < 1:
        raise ValueError(f"no room for the vbias riser between {low} and {high}")
    via2(top, x_up, y_upper)
    via2(top, x_up, y_vbias)
    kit.rect(top, kit.MET3, x_up - 0.2, y_vbias, x_up + 0.2, y_upper)

    bottom = min(p_bottom - 0.5, pads[0][1], y_tap - 0.41 - 0.125)
    return {"bridge": kit.snap(bottom - 0.6), "vbias": (min(xs) - 0.13, y_vbias),
            "vdd": (p_x1, y_well - 0.41, y_well)}


def draw_capacitor(top, devices, y_bridge, ibias, vbias):
    """Filter capacitor units two abreast with the filter resistor under the left column.

    ibias is the diode's drain and vbias the left end of the driver's vbias line. Both are
    taken to the left edge, where draw() brings their trunks down to the ports.
    """
    cap = devices[("tail_dac", "xcf")]
    mim = device("cap_mim_m3_1", w=cap["w"], l=cap["l"])
    plate = kit.shapes(mim, kit.MET3)[0]
    top_plate = [b for b in kit.shapes(mim, kit.MET4) if b[0] < 0][0]
    count = int(cap.get("m", 1))
    columns = min(2, count)
    rows = math.ceil(count / columns)
    width, height = plate[2] - plate[0], plate[3] - plate[1]
    gap = 1.54          # between bottom plates, which puts the capm units 1.94 um apart
    y_plate = kit.snap(y_bridge - 0.8)
    xs = [kit.snap((k - (columns - 1) / 2) * (width + gap)) for k in range(columns)]
    ys = [kit.snap(y_plate - plate[3] - r * (height + gap)) for r in range(rows)]
    units = [(x, y) for y in ys for x in xs][:count]
    for x, y in units:
        top.add(gdstk.Reference(mim, (x, y)))
        above = y_bridge + 0.3 if y == ys[0] else y + height + gap + top_plate[1] + 0.1
        kit.rect(top, kit.MET4, x + top_plate[0], y + top_plate[3] - 0.1, x + top_plate[2], above)
    sheet = (xs[0] + plate[0], ys[-1] + plate[1], xs[-1] + plate[2], y_plate)
    kit.rect(top, kit.MET3, *sheet)

    # resistor turned on its side with both ends on the left, outside the bottom plates
    length = devices[("tail_dac", "xrf")]["l"]
    segments = 2 * math.ceil(length / (2 * cap["l"] + 1.0))
    res = device("res_high_po_0p35", w=0.35, l=kit.snap(length / segments), nx=segments, snake=1, guard=0)
    (bx0, by0), (bx1, by1) = res.bounding_box()
    x_end = kit.snap(sheet[0] - 1.6)     # 1.2 um from the bottom plate, 1.34 um from capm
    # The thin vbias trunk keeps 0.75 um from ibias, beside which it runs from the driver to
    # the bottom edge, and 0.24 um from the resistor's end stacks.
    vbias_x = kit.snap(x_end - 0.6)
    ibias_x = kit.snap(x_end - 1.7)
    left, top_edge = kit.snap(x_end - 0.7), kit.snap(y_plate - 0.2)
    ox, oy = kit.snap(left - by0), kit.snap(top_edge + bx0)
    top.add(gdstk.Reference(res, (ox, oy), rotation=-math.pi / 2))
    ends = sorted(((ox + b[1], oy - b[2], ox + b[3], oy - b[0]) for b in kit.shapes(res, kit.LI)),
                  key=lambda b: b[1])
    if oy - bx1 < sheet[1] - 0.5 or not all(b[0] <= x_end - 0.21 for b in ends):
        raise ValueError("the filter resistor does not fit beside the capacitor")
    low, high = ends[0], ends[-1]
    stack(top, "li", "met4", x_end, centre(high)[1])
    kit.rect(top, kit.MET4, x_end - 0.21, centre(high)[1], x_end + 0.21, y_bridge + 0.3)
    stack(top, "li", "met2", x_end, centre(low)[1])
    kit.rect(top, kit.MET2, vbias_x - 0.15, centre(low)[1] - 0.15, x_end, centre(low)[1] + 0.15)
    kit.rect(top, kit.MET2, vbias_x - 0.15, vbias[1] - 0.15, vbias[0], vbias[1] + 0.15)
    kit.rect(top, kit.MET2, ibias_x - 0.2, ibias[1] - 0.15, ibias[0], ibias[1] + 0.15)

    # top-plate bridge
    kit.rect(top, kit.MET4, x_end - 0.21, y_bridge - 0.3, xs[-1] + top_plate[2], y_bridge + 0.3)
    return {"bottom": min(sheet[1], oy - bx1), "plate": sheet, "ibias_x": ibias_x, "ibias_top": ibias[1],
            "vbias_x": vbias_x, "vbias_top": vbias[1]}


# BLOCK

def draw():
    params, devices = read_schematic()
    units = {"fl": int(params["nfloor"])}
    for bit in "43210":
        units[bit] = int(devices[("tail_dac", f"x{bit}c")].get("m", 1))
    top = gdstk.Cell("tail_dac")

    # unit array and everything above it
    cells = switch_plan(devices)
    array = draw_array(top, params["wu"], devices[("tail_dac", "xflc")]["l"], units, unit_trunks(cells))
    ring = array["ring"]
    upper = draw_top(top, devices, ring, array["lowest"], cells)
    rows = upper["rows"]

    # vss straps over the array between the unit drain trunks, from every row's bus down
    # to the capacitor's bottom plates; the ring alone would drop 10 mV between rows
    trunks = sorted(x for xs in unit_trunks(cells).values() for x in xs)
    gaps = [(a + b) / 2 for a, b in zip(trunks, trunks[1:])]
    right = sorted(x for x in gaps if x > 1.0)[0::2]
    straps = [-x for x in right] + right

    # filter and driver under the array, capacitor under both
    lower = draw_filter(top, devices, array["vgate_x"], ring[1], straps)
    driver = draw_driver(top, devices, lower, straps)
    y_bridge = driver["bridge"]
    x_f, y_f = lower["filt"]
    kit.rect(top, kit.MET4, x_f - 0.21, y_bridge, x_f + 0.21, y_f)
    cap = draw_capacitor(top, devices, y_bridge, lower["ibias"], driver["vbias"])
    for x in straps:
        kit.rect(top, kit.MET3, x - 0.5, cap["plate"][3] - 0.5, x + 0.5, array["buses"][-1] + 0.3)
        for y in array["buses"]:
            stack(top, "met1", "met3", x, y, width=1.0)
    y_bottom = kit.snap(cap["bottom"] - 2.0)
    ibias_x = cap["ibias_x"]

    # inputs and vdd up the right side
    ports = {}
    x_trunk = kit.snap(ring[2] + 1.35)
    for k, name in enumerate(INPUTS):
        x = x_trunk + 0.6 * k
        y = rows.inputs[k]
        ports[name] = kit.rect(top, kit.MET2, x - 0.15, y_bottom, x + 0.15, y + 0.13)
        via1(top, x, y)
        via1(top, upper["inputs"][name], y)
        kit.rect(top, kit.MET1, upper["inputs"][name], y - 0.15, x, y + 0.15)
    x_vdd = x_trunk + 0.6 * len(INPUTS) + 1.0
    ports["vdd"] = kit.rect(top, kit.MET2, x_vdd - 1.0, y_bottom, x_vdd + 1.0, rows.vdd[1])
    kit.rect(top, kit.MET1, upper["row_right"], rows.vdd[0], x_vdd + 1.0, rows.vdd[1])
    kit.cut_array(top, "met1", x_vdd - 1.0, rows.vdd[0], x_vdd + 1.0, rows.vdd[1])
    kit.rect(top, kit.MET1, lower["x_tap"], lower["y_vdd"] - 0.25, x_vdd + 1.0, lower["y_vdd"] + 0.25)
    kit.cut_array(top, "met1", x_vdd - 1.0, lower["y_vdd"] - 0.25, x_vdd + 1.0, lower["y_vdd"] + 0.25)
    x_well, y0, y1 = driver["vdd"]
    kit.rect(top, kit.MET1, x_well, y0, x_vdd + 1.0, y1)
    kit.cut_array(top, "met1", x_vdd - 1.0, y0, x_vdd + 1.0, y1)

    # bottom ports of the filter
    ports["ibias"] = kit.rect(top, kit.MET2, ibias_x - 0.2, y_bottom, ibias_x + 0.2, cap["ibias_top"] + 0.15)
    vbias_x = cap["vbias_x"]
    ports["vbias"] = kit.rect(top, kit.MET2, vbias_x - 0.15, y_bottom, vbias_x + 0.15, cap["vbias_top"] + 0.15)
    done_x, done_y = lower["done"]
    ports["done"] = kit.rect(top, kit.MET2, done_x - 0.15, y_bottom, done_x + 0.15, done_y + 0.13)

    # vss port beside done, under an extension of the bottom plates clear of the capm edge
    plate = cap["plate"]
    x0, x1 = done_x + 1.0, done_x + 5.0
    ports["vss"] = kit.rect(top, kit.MET2, x0, y_bottom, x1, plate[1] - 0.2)
    kit.rect(top, kit.MET3, x0, y_bottom + 0.2, x1, plate[1] + 0.1)
    kit.cut_array(top, "met2", x0, y_bottom + 0.2, x1, plate[1] - 0.4)

    # labels
    for name in INPUTS + ["vdd", "ibias", "vbias", "done", "vss"]:
        box = ports[name]
        kit.label(top, name, "met2", (box[0] + box[2]) / 2, y_bottom + 0.5)
    for name in ("tail_c", "tail_b"):
        box = upper["ports"][name]
        kit.label(top, name, "met4", (box[0] + box[2]) / 2, box[3] - 0.5)
    return top


if __name__ == "__main__":
    kit.write(draw())
