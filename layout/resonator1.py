#!/usr/bin/env python3
"""resonator1 layout: device rows, trim ladders and MIM arrays drawn from SKY130 layers."""
import argparse
import math
import os

import klayout.db as db

# devices: type, w, l, fingers, drain, gate, source (n: nfet_01v8 and l: nfet_01v8_lvt on vss,
# p: pfet_01v8_lvt on vdd)
DEVICES = """
Micg     n  1.24  4    1  icg    icg   vss
Msub     n  14    4    2  icg    ibg   vss
Mibg     n  28    4    4  ibg    ibg   vss
Mbsink   n  28    4    4  pbias  ibg   vss
Mbdiode  p  3.5   2    2  pbias  pbias vdd
Mbsource p  3.5   2    2  vcn    pbias vdd
Mvcn     n  0.59  4    1  vcn    vcn   vss
Mabp     n  24        5    8  a1p    b1p   vss
Mabn     n  24        5    8  a1n    b1n   vss
Mabrp    n  6          5    2  pga    b1p   vss
Mabrn    n  6          5    2  pga    b1n   vss
Mlda     p  16.8      2    4  pga    pga   vdd
Mlap     p  33.6      2    8  a1p    pga   vdd
Mlan     p  33.6      2    8  a1n    pga   vdd
Mfixa    n  56    4    8  pga    ibg   vss
Mcap     n  2.1   1    2  pcma   a1p   cma1p
Mcrp     n  2.1   1    2  vdd    icg   cma1p
Mcan     n  2.1   1    2  pcma   a1n   cma1n
Mcrn     n  2.1   1    2  vdd    icg   cma1n
Mtap     n  14    4    2  cma1p  ibg   vss
Mtan     n  14    4    2  cma1n  ibg   vss
Mcma     p  1.75  2    2  pcma   pcma  vdd
Minja    p  7     2    8  pga    pcma  vdd
Mbap     n  1.66  2    2  xbn    a1p   vss
Mban     n  1.66  2    2  xbp    a1n   vss
Mbcp     n  4     0.5  2  b1n    vcn   xbn
Mbcn     n  4     0.5  2  b1p    vcn   xbp
Mbarp    n  0.83  2    1  xbr    a1p   vss
Mbarn    n  0.83  2    1  xbr    a1n   vss
Mbcr     n  4     0.5  2  pgb    vcn   xbr
Mldb     p  13.5  4    4  pgb    pgb   vdd
Mlbp     p  13.5  4    4  b1p    pgb   vdd
Mlbn     p  13.5  4    4  b1n    pgb   vdd
Mfixb    n  11.2  4    4  pgb    ibg   vss
Mcbp     l  0.84  8    2  pcmb   b1p   cmb1p
Mcrbp    l  0.84  8    2  vdd    icg   cmb1p
Mcbn     l  0.84  8    2  pcmb   b1n   cmb1n
Mcrbn    l  0.84  8    2  vdd    icg   cmb1n
Mtbp     n  5.6   4    2  cmb1p  ibg   vss
Mtbn     n  5.6   4    2  cmb1n  ibg   vss
Mcmb     p  1.44  4    2  pcmb   pcmb  vdd
Minjb    p  2.88  4    4  pgb    pcmb  vdd
"""

# device rows from the bottom up: NAME*k takes k fingers, D is a dummy finger on the
# row's supply, | breaks the diffusion
ROWS = [
    ("vss", "D Mabrp*2 Mabp*2 Mabn*2 Mabn*2 Mabp*2 Mabp*2 Mabn*2 Mabn*2 Mabp*2 Mabrn*2 D"),
    ("vss", "D Mfixa*2 Mibg*2 Mbsink*2 Msub*2 Mfixa*2 Mtap*2 Mtan*2 Mfixa*2 Mbsink*2 Mibg*2 Mfixa*2 D"
            " | D Mfixb*2 Mtbp*2 Mtbn*2 Mfixb*2 D | D Micg Mvcn"),
    ("vss", "D | Mbap Mban Mban Mbap | D Mbarp Mbarn D | Mbcp*2 | Mbcn*2 | Mbcr*2"
            " | Mcap Mcrp Mcrp Mcap | Mcan Mcrn Mcrn Mcan"),
    ("vss", "Mcbp Mcrbp Mcrbp Mcbp | Mcbn Mcrbn Mcrbn Mcbn"),
    ("vdd", "D Mldb*2 Mlbp*2 Mlbn*2 Mlbn*2 Mlbp*2 Mldb*2 D | D Minjb*2 Mcmb*2 Minjb*2 D"),
    ("vdd", "D Mlda*2 Mlap*2 Mlan*2 Mlan*2 Mlap*2 Mlap*2 Mlan*2 Mlan*2 Mlap*2 Mlda*2 D"
            " | D Minja*2 Minja*2 Mcma*2 Minja*2 Minja*2 D | D Mbdiode*2 Mbsource*2 D"),
]

# trim ladder, unit k: a1 MIM side, a1 switch width, b1 MIM side, b1 switch width (um)
LADDER = """
1    11.49  1.88   4.94  0.42
2    11.60  1.92   5.00  0.42
3    11.71  1.95   5.04  0.42
4    11.82  1.99   5.08  0.42
5    11.93  2.03   5.14  0.42
6    12.05  2.07   5.18  0.42
7    12.16  2.11   5.24  0.42
8    12.28  2.15   5.29  0.42
9    12.40  2.19   5.33  0.42
10   12.52  2.23   5.39  0.43
11   12.63  2.27   5.44  0.44
12   12.76  2.32   5.49  0.44
13   12.88  2.36   5.54  0.45
14   13.00  2.40   5.60  0.46
15   13.12  2.45   5.65  0.47
16   13.25  2.50   5.71  0.48
17   13.38  2.54   5.76  0.49
18   13.50  2.59   5.82  0.50
19   13.63  2.64   5.87  0.51
20   13.76  2.69   5.93  0.51
21   13.90  2.74   5.99  0.53
22   14.03  2.79   6.05  0.54
23   14.16  2.85   6.10  0.55
24   14.30  2.90   6.17  0.56
25   14.43  2.96   6.22  0.57
26   14.57  3.01   6.29  0.58
27   14.71  3.07   6.34  0.59
28   14.85  3.13   6.41  0.60
29   14.99  3.19   6.46  0.61
30   15.14  3.25   6.53  0.62
31   15.28  3.31   6.59  0.63
"""
SWITCH_L = 0.15
PULLDOWN_W, PULLDOWN_L = 0.42, 0.5

# integrating capacitors: top plate, bottom plate, side of the schematic's device, units
FIXED = """
Ca    a1p  a1n  45.17  16
Cgap  a1p  vss  49.93  16
Cgan  a1n  vss  49.93  16
Cgbp  b1p  vss  20.90  8
Cgbn  b1n  vss  20.90  8
"""
# columns of the two arrays, left to right, each mirrored about its centre
A1_ARRAY = ["Cgap", "Cgan", "Ca", "Ca", "Cgan", "Cgap"]
B1_ARRAY = ["Cgbp", "Cgbn", "Cgbn", "Cgbp"]

PORTS = ["vdd", "vss", "icg", "ibg"] + [f"t{line.split()[0]}" for line in LADDER.split("\n") if line.strip()] \
    + ["a1p", "a1n", "b1p", "b1n"]

# layers (GDS layer, datatype)
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, LI, MCON, M1 = (66, 44), (67, 20), (67, 44), (68, 20)
VIA1, M2, VIA2, M3 = (68, 44), (69, 20), (69, 44), (70, 20)
VIA3, M4, CAPM = (70, 44), (71, 20), (89, 44)
NSDM, PSDM, LVTN, NPC = (93, 44), (94, 20), (125, 44), (95, 20)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

GRID = 0.005
GATE_TO_LICON = 0.1
ISLAND_GAP = 0.5
PAD_DROP = 0.35
TRACK_PITCH = 0.6
LINE_PITCH = 1.2
RING = 0.41
RING_CLEAR = 0.45
CAP_GAP = 2.2
SWITCH_COLUMN = 5.0
RAIL_Y = -10.0


def snap(value):
    return round(value / GRID) * GRID


def read_devices(text=DEVICES):
    devices = {}
    for line in text.strip().splitlines():
        name, kind, w, l, nf, d, g, s = line.split()
        devices[name] = dict(kind=kind, w=float(w), l=float(l), nf=int(nf), d=d, g=g, s=s)
    return devices


def read_ladder(text=LADDER):
    units = {}
    for line in text.strip().splitlines():
        k, a_side, a_switch, b_side, b_switch = line.split()
        units[int(k)] = dict(a1=(float(a_side), float(a_switch)), b1=(float(b_side), float(b_switch)))
    return units


def read_fixed(text=FIXED):
    caps = {}
    for line in text.strip().splitlines():
        name, top, bottom, side, units = line.split()
        caps[name] = dict(top=top, bottom=bottom, side=float(side), units=int(units))
    return caps


class Canvas:
    """Boxes on layers of one cell, in um, through an x mirror and offset."""

    def __init__(self, layout, cell, sx=1.0, ox=0.0, oy=0.0):
        self.layout, self.cell = layout, cell
        self.sx, self.ox, self.oy = sx, ox, oy

    def view(self, x, y=0.0, mirror_width=None):
        """A canvas whose origin is at local (x, y); mirrored about its width if given."""
        if mirror_width is None:
            return Canvas(self.layout, self.cell, self.sx, self.ox + self.sx * x, self.oy + y)
        return Canvas(self.layout, self.cell, -self.sx, self.ox + self.sx * (x + mirror_width), self.oy + y)

    def box(self, layer, x1, y1, x2, y2):
        # the lower corner goes on the grid and the size is kept, so cuts stay exact
        x1, x2 = sorted((self.ox + self.sx * x1, self.ox + self.sx * x2))
        y1, y2 = sorted((self.oy + y1, self.oy + y2))
        x1, y1, x2, y2 = snap(x1), snap(y1), snap(x1) + snap(x2 - x1), snap(y1) + snap(y2 - y1)
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def label(self, layer, x, y, text):
        self.box(layer, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        where = db.DTrans(snap(self.ox + self.sx * x), snap(self.oy + y))
        self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(db.DText(text, where))

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """As many cuts as fit in the box, centred."""
        nx = max(1, int((x2 - x1 + space + 1e-9) // (size + space)))
        ny = max(1, int((y2 - y1 + space + 1e-9) // (size + space)))
        x0 = snap((x1 + x2) / 2 - (nx * size + (nx - 1) * space) / 2)
        y0 = snap((y1 + y2) / 2 - (ny * size + (ny - 1) * space) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = x0 + i * (size + space), y0 + j * (size + space)
                self.box(layer, x, y, x + size, y + size)


class Line:
    """A vertical m3 line of the channel; it grows to every track that lands on it."""

    def __init__(self, x, width=0.4):
        self.x, self.width, self.low, self.high = x, width, None, None

    def reach(self, y):
        self.low = y if self.low is None else min(self.low, y)
        self.high = y if self.high is None else max(self.high, y)

    def draw(self, canvas):
        if self.low is not None:
            canvas.box(M3, self.x - self.width / 2, self.low - 0.7, self.x + self.width / 2, self.high + 0.7)


# device rows

def row_fingers(pattern, devices, supply):
    """Fingers (gate, left, right, w, l, kind) of a pattern, each turned so that it shares
    its diffusion with the finger before it wherever their nets allow."""
    taken = {name: 0 for name in devices}
    entries = []
    for token in pattern.split():
        if token == "|":
            entries.append(None)
            continue
        name, _, count = token.partition("*")
        for _ in range(int(count or 1)):
            entries.append(name)
    fingers, previous = [], None
    for index, name in enumerate(entries):
        if name is None:
            fingers.append(None)
            previous = None
            continue
        if name == "D":
            # a dummy takes the size of its neighbour in the row
            others = [e for e in entries[index + 1:] + entries[:index][::-1] if e not in (None, "D")]
            near = devices[others[0]]
            kind = near["kind"]
            nets = (supply, supply)
            width, length, gate = near["w"] / near["nf"], near["l"], supply
        else:
            device = devices[name]
            taken[name] += 1
            if taken[name] > device["nf"]:
                raise ValueError(f"the rows use more fingers of {name} than its {device['nf']}")
            kind, width, length, gate = device["kind"], device["w"] / device["nf"], device["l"], device["g"]
            nets = (device["s"], device["d"])
            if previous is not None:
                if previous == device["d"]:
                    nets = (device["d"], device["s"])
            else:
                following = next((e for e in entries[index + 1:index + 2] if e not in (None,)), None)
                if following is not None and following != "D":
                    ahead = {devices[following]["s"], devices[following]["d"]}
                    if device["s"] in ahead and device["d"] not in ahead:
                        nets = (device["d"], device["s"])
        fingers.append((gate, nets[0], nets[1], width, length, kind))
        previous = nets[1]
    for name, device in devices.items():
        if taken[name] not in (0, device["nf"]):
            raise ValueError(f"the rows place {taken[name]} of the {device['nf']} fingers of {name}")
    return fingers


def mos_row(canvas, x0, y0, fingers, supply):
    """One row inside its tap ring. Returns the contact columns above {net: [(x, y)]},
    the gate pads below, and the ring's box."""
    real = [f for f in fingers if f is not None]
    kind = real[0][5]
    height = max(f[3] for f in real)
    inner_x = x0 + RING + RING_CLEAR
    pad_y = y0 + RING + RING_CLEAR + 0.165
    diff_y = pad_y + 0.085 + PAD_DROP
    above, below, islands = {}, {}, []

    def contact(xc, net, width):
        canvas.cuts(LICON, xc - 0.085, diff_y + 0.06, xc + 0.085, diff_y + width - 0.06, 0.17, 0.17)
        canvas.box(LI, xc - 0.085, diff_y - 0.02, xc + 0.085, diff_y + width + 0.02)
        canvas.cuts(MCON, xc - 0.085, diff_y + 0.06, xc + 0.085, diff_y + width - 0.06, 0.17, 0.19)
        canvas.box(M1, xc - 0.13, diff_y, xc + 0.13, diff_y + width)
        above.setdefault(net, []).append((xc, diff_y + width))

    def close(x, net, width):
        xc = x + GATE_TO_LICON + 0.085
        contact(xc, net, width)
        islands[-1][2] = xc + 0.085 + 0.06
        return islands[-1][2]

    x, previous = inner_x, None
    for finger in fingers:
        if finger is None:
            if previous is not None:
                x = close(x, *previous) + ISLAND_GAP
            previous = None
            continue
        gate, left, right, width, length, _ = finger
        if previous is not None and (previous[0] != left or abs(previous[1] - width) > 1e-6):
            x = close(x, *previous) + ISLAND_GAP
            previous = None
        if previous is None:
            islands.append([x, width, None])
            xc = x + 0.06 + 0.085
        else:
            xc = x + GATE_TO_LICON + 0.085
        contact(xc, left, width)
        x = xc + 0.085 + GATE_TO_LICON
        pad_w, xm = max(length, 0.27), x + length / 2
        canvas.box(POLY, x, pad_y - 0.165, x + length, diff_y + width + 0.13)
        canvas.box(POLY, xm - pad_w / 2, pad_y - 0.165, xm + pad_w / 2, pad_y + 0.165)
        canvas.box(LICON, xm - 0.085, pad_y - 0.085, xm + 0.085, pad_y + 0.085)
        canvas.box(LI, xm - 0.085, pad_y - 0.175, xm + 0.085, pad_y + 0.175)
        canvas.box(MCON, xm - 0.085, pad_y - 0.085, xm + 0.085, pad_y + 0.085)
        canvas.box(M1, xm - 0.13, pad_y - 0.145, xm + 0.13, pad_y + 0.145)
        below.setdefault(gate, []).append((xm, pad_y - 0.145))
        x += length
        previous = (right, width)
    x = close(x, *previous)

    for start, width, end in islands:
        canvas.box(DIFF, start, diff_y, end, diff_y + width)
    inner_right, inner_top = x + RING_CLEAR, diff_y + height + RING_CLEAR
    box = (x0, y0, inner_right + RING, inner_top + RING)
    implant, ring_implant = (NSDM, PSDM) if kind in ("n", "l") else (PSDM, NSDM)
    canvas.box(implant, x0 + RING + 0.13, y0 + RING + 0.13, inner_right - 0.13, inner_top - 0.13)
    canvas.box(NPC, inner_x, pad_y - 0.185, x, pad_y + 0.185)
    if kind in ("p", "l"):
        canvas.box(LVTN, inner_x - 0.2, diff_y - 0.3, inner_right - 0.2, inner_top - 0.2)
    if kind == "p":
        canvas.box(NWELL, x0 - 0.2, y0 - 0.2, box[2] + 0.2, box[3] + 0.2)
    tap_ring(canvas, *box, ring_implant)
    # the ring reaches its supply track from its left side
    canvas.cuts(MCON, x0 + 0.12, y0 + RING + 0.1, x0 + RING - 0.12, box[3] - RING - 0.1, 0.17, 0.19)
    canvas.box(M1, x0 + 0.075, y0 + RING, x0 + RING - 0.075, box[3] - RING)
    above.setdefault(supply, []).append((x0 + RING / 2, box[3] - RING))
    return above, below, box


def tap_ring(canvas, x1, y1, x2, y2, implant, licons=True):
    sides = ((x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2), (x1, y1, x1 + RING, y2), (x2 - RING, y1, x2, y2))
    for bx1, by1, bx2, by2 in sides:
        canvas.box(TAP, bx1, by1, bx2, by2)
        canvas.box(LI, bx1 + 0.12, by1 + 0.12, bx2 - 0.12, by2 - 0.12)
        canvas.box(implant, bx1 - 0.125, by1 - 0.125, bx2 + 0.125, by2 + 0.125)
    # licons along the sides; the corners belong to the horizontal sides
    canvas.cuts(LICON, x1 + 0.2, y1 + 0.12, x2 - 0.2, y1 + RING - 0.12, 0.17, 0.17)
    canvas.cuts(LICON, x1 + 0.2, y2 - RING + 0.12, x2 - 0.2, y2 - 0.12, 0.17, 0.17)
    canvas.cuts(LICON, x1 + 0.12, y1 + RING + 0.2, x1 + RING - 0.12, y2 - RING - 0.2, 0.17, 0.17)
    canvas.cuts(LICON, x2 - RING + 0.12, y1 + RING + 0.2, x2 - 0.12, y2 - RING - 0.2, 0.17, 0.17)


def tracks(canvas, columns, y_start, direction, lines):
    """An m2 track a net beside a row, its columns brought over on m1, and a via2 onto
    its channel line where it has one. Returns the y beyond the last track."""
    y = y_start
    for net in sorted(columns):
        y += direction * TRACK_PITCH
        xs = [x for x, _ in columns[net]]
        for x, y_from in columns[net]:
            canvas.box(M1, x - 0.13, y_from, x + 0.13, y + direction * 0.16)
            canvas.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        left, right = min(xs) - 0.2, max(xs) + 0.2
        if net in lines:
            line = lines[net]
            line.reach(y)
            canvas.box(VIA2, line.x - 0.1, y - 0.1, line.x + 0.1, y + 0.1)
            left, right = min(left, line.x - 0.3), max(right, line.x + 0.3)
        canvas.box(M2, left, y - 0.15, right, y + 0.15)
    return y + direction * TRACK_PITCH


# capacitors

def mim(canvas, x, y, side, strap):
    """One MIM unit, lower left corner at (x, y), with via3 under the m4 strap's span."""
    canvas.box(CAPM, x, y, x + side, y + side)
    low, high = max(x + 0.14, strap[0] + 0.065), min(x + side - 0.14, strap[1] - 0.065)
    canvas.cuts(VIA3, low, y + 0.14, high, y + side - 0.14, 0.2, 0.6)


def strap_width(side):
    # Magic counts m4 over m3 inside the MIM as wiring too, so the straps stay narrow
    return snap(min(1.0, 0.5 * side))


def center_out_slots(rows):
    """Ladder slots (column, row) in the order the thermometer code fills them: outward
    from the middle of the two columns, so the switched capacitance stays centred."""
    order = []
    for step in range(rows // 2):
        low, high = rows // 2 - 1 - step, rows // 2 + step
        order += [(0, low), (1, high), (1, low), (0, high)]
    return order


# ladder column: a1 x-plate, switch, a1 y-plate, b1 x-plate, switch, b1 y-plate

def ladder_geometry(units):
    a1_slot = max(u["a1"][0] for u in units.values()) + CAP_GAP
    b1_slot = max(u["b1"][0] for u in units.values()) + CAP_GAP
    pitch = a1_slot
    parts = {}
    x = 0.0
    for name, width in (("a1p", a1_slot), ("a1sw", SWITCH_COLUMN), ("a1n", a1_slot),
                        ("b1p", b1_slot), ("b1sw", SWITCH_COLUMN), ("b1n", b1_slot)):
        parts[name] = (x, x + width)
        x += width
    return parts, x, pitch


def switch_cell(canvas, width, pitch, switch_w, track_y, plate_x, plate_y):
    """Switch and pull-down of one ladder unit, in a column of the given width. The
    x plate is on the left. Returns nothing; draws the stacks onto both plates."""
    mid = width / 2
    pad_y, pd_y = 2.4, 2.9
    ms_y = pd_y + PULLDOWN_W + 0.4
    stack_y = pitch / 2
    contact_x = PULLDOWN_L / 2 + GATE_TO_LICON + 0.085
    diff_half = contact_x + 0.085 + 0.06
    # pull-down: x | gate | vss, and the switch above it: x | gate | y
    canvas.box(DIFF, mid - diff_half, pd_y, mid + diff_half, pd_y + PULLDOWN_W)
    canvas.box(DIFF, mid - diff_half, ms_y, mid + diff_half, ms_y + switch_w)
    canvas.box(NSDM, mid - diff_half - 0.3, pd_y - 0.3, mid + diff_half + 0.3, ms_y + switch_w + 0.3)
    canvas.box(POLY, mid - PULLDOWN_L / 2, pad_y - 0.165, mid + PULLDOWN_L / 2, pd_y + PULLDOWN_W + 0.2)
    canvas.box(POLY, mid - SWITCH_L / 2, pd_y + PULLDOWN_W + 0.1, mid + SWITCH_L / 2, ms_y + switch_w + 0.13)
    canvas.box(LICON, mid - 0.085, pad_y - 0.085, mid + 0.085, pad_y + 0.085)
    canvas.box(NPC, mid - 0.185, pad_y - 0.185, mid + 0.185, pad_y + 0.185)
    canvas.box(LI, mid - 0.085, pad_y - 0.175, mid + 0.085, pad_y + 0.175)
    canvas.box(MCON, mid - 0.085, pad_y - 0.085, mid + 0.085, pad_y + 0.085)
    canvas.box(M1, mid - 0.13, track_y - 0.16, mid + 0.13, pad_y + 0.145)
    canvas.box(VIA1, mid - 0.075, track_y - 0.075, mid + 0.075, track_y + 0.075)
    for side in (-1, 1):
        xc = mid + side * contact_x
        canvas.box(LICON, xc - 0.085, pd_y + 0.125, xc + 0.085, pd_y + 0.295)
        canvas.cuts(LICON, xc - 0.085, ms_y + 0.06, xc + 0.085, ms_y + switch_w - 0.06, 0.17, 0.17)
        canvas.cuts(MCON, xc - 0.085, ms_y + 0.06, xc + 0.085, ms_y + switch_w - 0.06, 0.17, 0.19)
        canvas.box(M1, xc - 0.13, ms_y, xc + 0.13, stack_y + 0.145)
    # x joins both drains on li; the pull-down's source reaches the ring on li
    xl, xr = mid - contact_x, mid + contact_x
    canvas.box(LI, xl - 0.085, pd_y + 0.045, xl + 0.085, ms_y + switch_w + 0.02)
    canvas.box(LI, xr - 0.085, ms_y - 0.02, xr + 0.085, ms_y + switch_w + 0.02)
    canvas.box(LI, xr - 0.085, pd_y + 0.045, width - 1.0 - RING + 0.2, pd_y + 0.375)
    # via stacks at the plate tabs, outside the ring
    for x_stack, x_contact, plate in ((0.45, xl, plate_x), (width - 0.45, xr, plate_y)):
        x_via1 = x_stack + (0.33 if x_stack < mid else -0.33)
        canvas.box(VIA2, x_stack - 0.1, stack_y - 0.1, x_stack + 0.1, stack_y + 0.1)
        canvas.box(M2, min(x_stack, x_via1) - 0.185, stack_y - 0.16, max(x_stack, x_via1) + 0.185, stack_y + 0.16)
        canvas.box(VIA1, x_via1 - 0.075, stack_y - 0.075, x_via1 + 0.075, stack_y + 0.075)
        canvas.box(M1, min(x_via1, x_contact) - 0.16, stack_y - 0.16, max(x_via1, x_contact) + 0.16, stack_y + 0.16)
        canvas.box(M3, min(plate, x_stack) - 0.165, stack_y - 0.2, max(plate, x_stack) + 0.165, stack_y + 0.2)


def ladder_column(canvas, parts, width, pitch, units, slots, track_y):
    """One ladder column; slots maps a row to its unit. Returns the strap spans per net."""
    rows = len(slots)
    straps = {}
    for net in ("a1p", "a1n", "b1p", "b1n"):
        lo, hi = parts[net]
        side = max(u[net[:2]][0] for u in units.values())
        half = strap_width(side) / 2
        straps[net] = ((lo + hi) / 2 - half, (lo + hi) / 2 + half)
    for ladder in ("a1", "b1"):
        lo, hi = parts[ladder + "sw"]
        column = canvas.view(lo)
        for row in range(rows):
            ring = column.view(0, row * pitch)
            tap_ring(ring, 1.0, 0, SWITCH_COLUMN - 1.0, pitch, PSDM)
        for row, k in slots.items():
            if k is None:
                continue
            side, switch_w = units[k][ladder]
            cell = column.view(0, row * pitch)
            plate_x = parts[ladder + "p"][1] - (parts[ladder + "p"][1] - parts[ladder + "p"][0] - side) / 2 + 0.14 - lo
            plate_y = parts[ladder + "n"][0] + (parts[ladder + "n"][1] - parts[ladder + "n"][0] - side) / 2 - 0.14 - lo
            switch_cell(cell, SWITCH_COLUMN, pitch, switch_w, track_y[k], plate_x, plate_y)
            for net in (ladder + "p", ladder + "n"):
                lo_slot, hi_slot = parts[net]
                x = (lo_slot + hi_slot - side) / 2
                y = row * pitch + (pitch - side) / 2
                canvas.box(M3, x - 0.14, y - 0.14, x + side + 0.14, y + side + 0.14)
                mim(canvas, x, y, side, straps[net])
    return straps


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/gds/resonator1.gds")
    parser.add_argument("--png", default=None)
    args = parser.parse_args()

    devices = read_devices()
    units = read_ladder()
    fixed = read_fixed()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("resonator1")
    canvas = Canvas(layout, cell)
    draw(canvas, devices, units, fixed)
    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    layout.write(args.gds)
    if args.png:
        picture(args.gds, args.png)


def draw(canvas, devices, units, fixed):
    parts, column_width, pitch = ladder_geometry(units)
    rows = math.ceil(len(units) / 2)
    # a vss line runs between the a1 and b1 lines all the way up, to keep them apart
    margin = {"a1p": 1.0, "a1n": 1.0 + LINE_PITCH, "b1p": 1.0 + 3 * LINE_PITCH, "b1n": 1.0 + 4 * LINE_PITCH}
    lines = {net: Line(x, 0.6) for net, x in margin.items()}
    lines["vss"] = Line(1.0 + 2 * LINE_PITCH, 0.6)
    x_ladder = 1.0 + 4 * LINE_PITCH + 2.5

    # ladder slots, t tracks and columns
    slots = [{row: None for row in range(rows)} for _ in range(2)]
    for k, (column, row) in zip(sorted(units), center_out_slots(rows)):
        slots[column][row] = k
    track_y = {k: (1.0 if column == 0 else 1.6) for column in (0, 1) for k in slots[column].values() if k}
    b1_columns, _, b1_pitch = array_geometry(B1_ARRAY, fixed)
    x_left = x_ladder
    x_b1 = x_left + column_width
    x_right = x_b1 + len(B1_ARRAY) * b1_pitch
    x_a1 = x_right + column_width
    straps = {net: [] for net in margin}
    for x0, mirror, column_slots in ((x_left, False, slots[0]), (x_right, True, slots[1])):
        view = canvas.view(x0, 0, column_width if mirror else None)
        spans = ladder_column(view, parts, column_width, pitch, units, column_slots, track_y)
        for net, (lo, hi) in spans.items():
            a, b = sorted((x0 + (column_width - lo if mirror else lo), x0 + (column_width - hi if mirror else hi)))
            straps[net].append((a, b))
        # the switch columns' rings meet the vss rail under the bottom row
        for ladder in ("a1", "b1"):
            lo, hi = parts[ladder + "sw"]
            stub = view.view(lo)
            stub.cuts(MCON, 1.12, 0.12, SWITCH_COLUMN - 1.12, 0.29, 0.17, 0.19)
            stub.box(M1, 1.05, 0.045, SWITCH_COLUMN - 1.05, 0.365)
            stub.cuts(VIA1, 1.55, 0.13, SWITCH_COLUMN - 1.55, 0.28, 0.15, 0.17)
            stub.box(M2, 1.45, RAIL_Y - 0.6, SWITCH_COLUMN - 1.45, 0.365)
    for k in sorted(units):
        column = 0 if k in slots[0].values() else 1
        row = next(r for r, unit in slots[column].items() if unit == k)
        y = row * pitch + track_y[k]
        if column == 0:
            x_end = x_left + parts["b1sw"][0] + SWITCH_COLUMN / 2
        else:
            x_end = x_right + column_width - parts["a1sw"][0] - SWITCH_COLUMN / 2
        canvas.box(M2, 0.15, y - 0.15, x_end + 0.2, y + 0.15)
        canvas.label(M2, 0.3, y, f"t{k}")

    # integrating capacitor arrays
    height = rows * pitch
    bars = {"b1p": height + 2.5, "a1p": height + 7.5, "b1n": -2.5, "a1n": -7.5}
    a1_columns, _, a1_pitch = array_geometry(A1_ARRAY, fixed)
    for x0, columns, cap_pitch in ((x_b1, b1_columns, b1_pitch), (x_a1, a1_columns, a1_pitch)):
        y0 = (height - max(c["rows"] for c in columns) * cap_pitch) / 2
        spans = cap_array(canvas, x0, y0, columns, cap_pitch, bars)
        for net, span in spans:
            straps[net].append(span)
    x_end = x_a1 + len(A1_ARRAY) * a1_pitch

    # m4 straps up to the top bars (x plates) and down to the bottom bars (y plates)
    for net, spans in straps.items():
        y_bar = bars[net]
        for lo, hi in spans:
            canvas.box(M4, lo, min(0, y_bar), hi, max(height, y_bar))
        lo, hi = min(s[0] for s in spans), max(s[1] for s in spans)
        if net in ("a1p", "a1n"):
            lo = margin[net] - 0.5
            canvas.cuts(VIA3, margin[net] - 0.2, y_bar - 0.5, margin[net] + 0.2, y_bar + 0.5, 0.2, 0.2)
        else:
            # inner bars drop to m3 to pass under the outer straps
            canvas.cuts(VIA3, lo + 0.2, y_bar - 0.5, lo + 1.2, y_bar + 0.5, 0.2, 0.2)
            canvas.box(M3, margin[net] - 0.3, y_bar - 0.6, lo + 1.4, y_bar + 0.6)
        canvas.box(M4, lo, y_bar - 0.6, hi, y_bar + 0.6)
        lines[net].reach(y_bar)

    # vss rail under the capacitor block
    canvas.box(M2, lines["vss"].x - 0.4, RAIL_Y - 0.6, x_end, RAIL_Y + 0.6)
    canvas.cuts(VIA2, lines["vss"].x - 0.2, RAIL_Y - 0.5, lines["vss"].x + 0.2, RAIL_Y + 0.5, 0.2, 0.2)
    lines["vss"].reach(RAIL_Y)
    lines["vss"].reach(height + 2.5)

    # device rows below, each net that leaves its row on a channel line
    row_fingers_list = [(supply, row_fingers(pattern, devices, supply)) for supply, pattern in ROWS]
    used = {}
    for index, (supply, fingers) in enumerate(row_fingers_list):
        for f in fingers:
            if f is not None:
                for net in f[:3]:
                    used.setdefault(net, set()).add(index)
        used.setdefault(supply, set()).add(index)
    shared = [n for n in ("vdd", "icg", "ibg") if n not in lines]
    shared += sorted(n for n, where in used.items() if len(where) > 1 and n not in lines and n not in shared)
    for i, net in enumerate(shared):
        lines[net] = Line(1.0 + (5 + i) * LINE_PITCH, 0.6 if net in ("vdd", "vss") else 0.4)
    x_rows = 1.0 + (5 + len(shared)) * LINE_PITCH + 1.0
    y = RAIL_Y - 1.5
    for supply, fingers in reversed(row_fingers_list):
        real = [f for f in fingers if f is not None]
        above_nets = {f[1] for f in real} | {f[2] for f in real} | {supply}
        below_nets = {f[0] for f in real}
        box_height = 2 * (RING + RING_CLEAR) + 0.165 + 0.085 + PAD_DROP + max(f[3] for f in real)
        y0 = y - TRACK_PITCH * (len(above_nets) + 1) - box_height
        above, below, box = mos_row(canvas, x_rows, y0, fingers, supply)
        tracks(canvas, above, box[3], 1, lines)
        y = tracks(canvas, below, box[1], -1, lines)
        y -= 0.3

    for net, line in lines.items():
        line.draw(canvas)
    for net in PORTS:
        if net in lines:
            canvas.label(M3, lines[net].x, lines[net].low - 0.4, net)


def array_geometry(names, fixed):
    """Columns of an integrating array: name, unit side and rows of each."""
    columns = []
    for name in names:
        cap = fixed[name]
        count = names.count(name)
        if cap["units"] % count:
            raise ValueError(f"{name} has {cap['units']} units, not a multiple of its {count} columns")
        side = snap(cap["side"] / math.sqrt(cap["units"]))
        columns.append(dict(name=name, top=cap["top"], bottom=cap["bottom"], side=side, rows=cap["units"] // count))
    largest = max(c["side"] for c in columns)
    return columns, largest, largest + CAP_GAP


def cap_array(canvas, x0, y0, columns, pitch, bars):
    """Columns of MIM units. Each unit has its own plate, and the plates of neighbouring
    columns with one bottom net join along the columns' left edges and the bottom row,
    away from the m4 straps. Returns the strap spans by net."""
    spans, groups = [], []
    for index, column in enumerate(columns):
        x = x0 + index * pitch + (pitch - column["side"]) / 2
        half = strap_width(column["side"]) / 2
        span = (x + column["side"] / 2 - half, x + column["side"] / 2 + half)
        spans.append((column["top"], span))
        first = y0 + (pitch - column["side"]) / 2
        for row in range(column["rows"]):
            y = first + row * pitch
            mim(canvas, x, y, column["side"], span)
            canvas.box(M3, x - 0.14, y - 0.14, x + column["side"] + 0.14, y + column["side"] + 0.14)
        top = first + (column["rows"] - 1) * pitch + column["side"] + 0.14
        canvas.box(M3, x - 0.14, first - 0.14, x + 0.86, top)
        if groups and groups[-1][0] == column["bottom"]:
            groups[-1][2] = x + 0.86
        else:
            groups.append([column["bottom"], x - 0.14, x + 0.86, first - 0.14])
    for net, x1, x2, y1 in groups:
        canvas.box(M3, x1, y1, x2, y1 + 1.0)
        middle = (x1 + x2) / 2
        if net == "vss":
            canvas.box(M3, middle - 1.0, RAIL_Y - 0.6, middle + 1.0, y1 + 1.0)
            canvas.cuts(VIA2, middle - 0.9, RAIL_Y - 0.5, middle + 0.9, RAIL_Y + 0.5, 0.2, 0.2)
        else:
            y_bar = bars[net]
            canvas.box(M3, middle - 1.0, y_bar - 0.6, middle + 1.0, y1 + 1.0)
            canvas.cuts(VIA3, middle - 0.9, y_bar - 0.5, middle + 0.9, y_bar + 0.5, 0.2, 0.2)
    return spans


def picture(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 900)


if __name__ == "__main__":
    main()
