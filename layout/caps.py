#!/usr/bin/env python3
"""Capacitor arrays, bank switches and bleed resistors of nicaf_bq1."""
import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pcells  # noqa: E402
from layers import (ACTIV, CONT, GATPOLY, METAL1, MIM, METAL2, METAL3, METAL4, METAL5, TEXT, TOPMETAL1,  # noqa: E402
                    TOPVIA1, VIA1, VIA2, VIA3, VIA4)

ROOT = Path(__file__).resolve().parent.parent

DEVICES = {
    "caps_c1": ("cmim", {"w": "39.36u", "l": "39.36u"}),
    "caps_a1": ("cmim", {"w": "51.1u", "l": "51.1u"}),
    "caps_cff": ("cmim", {"w": "44.67u", "l": "44.67u"}),
    "caps_c2": ("cmim", {"w": "44.3u", "l": "44.3u"}),
    "caps_a2": ("cmim", {"w": "48.09u", "l": "48.09u"}),
    "caps_b2": ("cmim", {"w": "47.2u", "l": "47.2u"}),
    "caps_b1": ("cmim", {"w": "51.1u", "l": "51.1u"}),
    "caps_s1": ("nmos", {"w": "20u", "l": "0.13u", "ng": "4"}),
    "caps_s2": ("nmos", {"w": "60u", "l": "0.13u", "ng": "12"}),
    "caps_sa1": ("nmos", {"w": "36u", "l": "0.13u", "ng": "6"}),
    "caps_sa2": ("nmos", {"w": "120u", "l": "0.13u", "ng": "24"}),
    "caps_r1": ("rppd", {"w": "0.5u", "l": "190u", "b": "0"}),
    "caps_r2": ("rppd", {"w": "0.5u", "l": "58u", "b": "0"}),
    "caps_ra1": ("rppd", {"w": "0.5u", "l": "190u", "b": "0"}),
    "caps_ra2": ("rppd", {"w": "0.5u", "l": "380u", "b": "0"}),
    "caps_tap": ("ptap1", {"w": "1u", "l": "5u"}),
}

# bank switches by their schematic names, without the side
SWITCHES = {"caps_s1": "XS1", "caps_s2": "XS2", "caps_sa1": "XSA1", "caps_sa2": "XSA2"}

# layers by metal level, TopMetal1 as level 6
METAL = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5, 6: TOPMETAL1}
VIA = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4, 5: TOPVIA1}
M1, M2, M3, M4, M5, TM1 = (METAL[n] for n in range(1, 7))
PIN_TEXT = (METAL5[0], TEXT)

# unit grid
PITCH = 62.0
EDGE = 12.0
COLUMNS = 8
ROW0 = 40.0

# extra room between the bank B columns and the centre block, for the node 1 and outp risers
SPLIT = 4.0
WIDTH = 2 * EDGE + COLUMNS * PITCH + 2 * SPLIT
CENTER = WIDTH / 2

# buses along the bottom, under the pins
VSS_BUS = (1.0, 3.0, WIDTH - 1.0, 6.0)
BAND_BUS = (20.0, 9.0, WIDTH - 20.0, 10.0)
BANK_BUS = (EDGE + 3 * PITCH + SPLIT - 8.0, 11.0, WIDTH - EDGE - 3 * PITCH - SPLIT + 8.0, 12.0)


GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def microns(device, key):
    return float(DEVICES[device][1][key].rstrip("u"))


def fingers(device):
    return int(DEVICES[device][1]["ng"])


class Drawing:
    def __init__(self):
        self.rects = []
        self.refs = []

    def rect(self, layer, x0, y0, x1, y1):
        self.rects.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def ref(self, name, x, y, mirrored=False, rotation=0.0):
        self.refs.append((name, x, y, mirrored, rotation))

    def vias(self, level, x0, y0, x1, y1):
        """Fill a box with cuts between metal level and the one above, enclosed by both."""
        if level == 5:
            size, space, margin = 0.42, 0.42, 0.42
        else:
            size, space, margin = 0.19, 0.29, 0.06
        self.rect(METAL[level], x0, y0, x1, y1)
        self.rect(METAL[level + 1], x0, y0, x1, y1)
        self.cuts(VIA[level], x0 + margin, y0 + margin, x1 - margin, y1 - margin, size, space)

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        columns = max(1, int((x1 - x0 + space) // (size + space)))
        rows = max(1, int((y1 - y0 + space) // (size + space)))
        left = x0 + (x1 - x0 - columns * size - (columns - 1) * space) / 2
        bottom = y0 + (y1 - y0 - rows * size - (rows - 1) * space) / 2
        for i in range(columns):
            for j in range(rows):
                x = snap(left + i * (size + space))
                y = snap(bottom + j * (size + space))
                self.rect(layer, x, y, x + size, y + size)

    def stack(self, low, high, x0, y0, x1, y1):
        for level in range(low, high):
            self.vias(level, x0, y0, x1, y1)

    def mirror(self):
        """A copy reflected about the cell's vertical centre line."""
        copy = Drawing()
        for layer, x0, y0, x1, y1 in self.rects:
            copy.rect(layer, WIDTH - x1, y0, WIDTH - x0, y1)
        for name, x, y, mirrored, rotation in self.refs:
            copy.ref(name, WIDTH - x, y, not mirrored, rotation)
        return copy


# unit slots

def slot(column, row):
    x0 = EDGE + column * PITCH + SPLIT * ((column >= 2) + (column >= COLUMNS - 2))
    y0 = ROW0 + (row - 1) * PITCH
    return x0, y0, x0 + PITCH, y0 + PITCH


def plates(pcell):
    """Half sides of a cmim PCell's MIM, bottom plate (Metal5) and top plate (TopMetal1), as the PCell draws them."""
    halves, centres = [], set()
    for layer in (MIM, METAL5, TOPMETAL1):
        shapes = [polygon for polygon in pcell.polygons if (polygon.layer, polygon.datatype) == layer]
        if not shapes:
            raise SystemExit(f"caps: PCell {pcell.name} has no shape on layer {layer}")
        (x0, y0), (x1, y1) = shapes[0].bounding_box()
        for polygon in shapes[1:]:
            (a0, b0), (a1, b1) = polygon.bounding_box()
            x0, y0, x1, y1 = min(x0, a0), min(y0, b0), max(x1, a1), max(y1, b1)
        if abs((x1 - x0) - (y1 - y0)) > GRID / 2:
            raise SystemExit(f"caps: PCell {pcell.name} is not square on layer {layer}")
        halves.append((x1 - x0) / 2)
        centres.add((round((x0 + x1) / 2 / GRID), round((y0 + y1) / 2 / GRID)))
    if len(centres) != 1:
        raise SystemExit(f"caps: PCell {pcell.name} does not centre its plates on its MIM")
    return tuple(halves)


class Unit:
    def __init__(self, device, column, row, pcell):
        self.device, self.column, self.row = device, column, row
        x0, y0, x1, y1 = slot(column, row)
        self.cx, self.cy = (x0 + x1) / 2, (y0 + y1) / 2
        self.half_mim, self.half_plate, self.half_top = plates(pcell)

    def box(self, half):
        return (self.cx - half, self.cy - half, self.cx + half, self.cy + half)

    def place(self, drawing):
        # the PCell's origin is the MIM's lower-left corner
        drawing.ref(self.device, snap(self.cx - self.half_mim), snap(self.cy - self.half_mim))


def edge(unit, half, side):
    x0, y0, x1, y1 = unit.box(half)
    return {"left": x0, "right": x1, "bottom": y0, "top": y1}[side]


def top_to_top(drawing, first, second, offset=0.0, width=2.4):
    """TopMetal1 strap between the top plates of two neighbouring units."""
    if first.row == second.row:
        left, right = sorted((first, second), key=lambda unit: unit.cx)
        y = left.cy + offset
        drawing.rect(TM1, edge(left, left.half_top, "right") - 1, y - width / 2,
                     edge(right, right.half_top, "left") + 1, y + width / 2)
    else:
        low, high = sorted((first, second), key=lambda unit: unit.cy)
        x = low.cx + offset
        drawing.rect(TM1, x - width / 2, edge(low, low.half_top, "top") - 1,
                     x + width / 2, edge(high, high.half_top, "bottom") + 1)


def top_to_bottom(drawing, top, bottom, offset=0.0, width=2.4):
    """One unit's top plate to its neighbour's Metal5 bottom plate, through TopVia1 in the gap."""
    if top.row == bottom.row:
        step = 1 if bottom.cx > top.cx else -1
        near = top.cx + step * top.half_plate
        far = bottom.cx - step * bottom.half_plate
        y = top.cy + offset
        drawing.rect(TM1, top.cx + step * (top.half_top - 1), y - width / 2, far - step * 1.5, y + width / 2)
        drawing.rect(M5, near + step * 1.5, y - width / 2, far + step * 1, y + width / 2)
        middle = (near + far) / 2
        drawing.vias(5, middle - 1.5, y - width / 2, middle + 1.5, y + width / 2)
    else:
        step = 1 if bottom.cy > top.cy else -1
        near = top.cy + step * top.half_plate
        far = bottom.cy - step * bottom.half_plate
        x = top.cx + offset
        drawing.rect(TM1, x - width / 2, top.cy + step * (top.half_top - 1), x + width / 2, far - step * 1.5)
        drawing.rect(M5, x - width / 2, near + step * 1.5, x + width / 2, far + step * 1)
        middle = (near + far) / 2
        drawing.vias(5, x - width / 2, middle - 1.5, x + width / 2, middle + 1.5)


def sheet(drawing, units):
    """Merge the Metal5 bottom plates of a group into one sheet."""
    members = {(unit.column, unit.row) for unit in units}
    for unit in units:
        x0, y0, x1, y1 = slot(unit.column, unit.row)
        inset = (PITCH - 2 * unit.half_plate) / 2
        left = x0 if (unit.column - 1, unit.row) in members else x0 + inset
        right = slot(unit.column + 1, unit.row)[0] if (unit.column + 1, unit.row) in members else x1 - inset
        bottom = y0 if (unit.column, unit.row - 1) in members else y0 + inset
        top = y1 if (unit.column, unit.row + 1) in members else y1 - inset
        drawing.rect(M5, left, bottom, right, top)
        for column, row in ((unit.column + 1, unit.row), (unit.column, unit.row + 1)):
            if (column, row) in members:
                other = next(u for u in units if (u.column, u.row) == (column, row))
                top_to_top(drawing, unit, other)


# grounded bank switch with its own tie

def switch(drawing, device, x, y, bus):
    """nmos at (x, y) with its Activ origin there and its gate on bus; returns the drain pad (M2 to M5 stack)."""
    count = fingers(device)
    width = 0.51 * count + 0.3
    drawing.ref(device, x, y)

    # tap and source
    drawing.ref("caps_tap", x - 3.0, y)
    drawing.rect(M2, x - 2.8, 3.5, x - 2.2, y + 5.0)
    for j in range(4):
        ty = y + 0.6 + j * 1.2
        drawing.cuts(VIA[1], x - 2.595, ty, x - 2.405, ty + 0.19, 0.19, 0.29)
    drawing.stack(2, 4, x - 3.0, 3.5, x - 2.0, 5.5)
    sources = [k for k in range(count + 1) if k % 2 == 0]
    drains = [k for k in range(count + 1) if k % 2 == 1]
    for k in sources:
        strip = x + 0.15 + 0.51 * k
        drawing.rect(M1, strip - 0.145, y + 0.3, strip + 0.145, y + 1.3)
        drawing.cuts(VIA[1], strip - 0.095, y + 0.35, strip + 0.095, y + 1.25, 0.19, 0.29)
    drawing.rect(M2, x - 2.8, y + 0.3, x + 0.15 + 0.51 * sources[-1] + 0.145, y + 1.3)

    # drain
    for k in drains:
        strip = x + 0.15 + 0.51 * k
        drawing.rect(M1, strip - 0.145, y + 3.7, strip + 0.145, y + 4.7)
        drawing.cuts(VIA[1], strip - 0.095, y + 3.75, strip + 0.095, y + 4.65, 0.19, 0.29)
    pad = (x + width + 1.2, y + 3.2, x + width + 3.0, y + 5.2)
    drawing.rect(M2, x + 0.15 + 0.51 * drains[0] - 0.145, y + 3.7, pad[2], y + 4.7)
    drawing.stack(2, 5, *pad)

    # gate bar
    for k in range(count):
        finger = x + 0.34 + 0.51 * k
        drawing.rect(GATPOLY, finger, y - 0.75, finger + 0.13, y - 0.18)
    drawing.rect(GATPOLY, x + 0.34, y - 1.05, x + width + 1.0, y - 0.75)
    drawing.cuts(CONT, x + 0.41, y - 0.98, x + width + 0.93, y - 0.82, 0.16, 0.22)
    drawing.rect(M1, x + 0.34, y - 1.05, x + width + 1.0, y - 0.75)
    drawing.rect(M1, x + width + 0.3, y - 1.15, x + width + 1.0, y - 0.65)
    drawing.cuts(VIA[1], x + width + 0.555, y - 0.995, x + width + 0.745, y - 0.805, 0.19, 0.29)
    drawing.rect(M2, x + width + 0.4, bus[1], x + width + 0.9, y - 0.65)
    drawing.cuts(VIA[2], x + width + 0.4, bus[1] + 0.05, x + width + 0.9, bus[3] - 0.05, 0.19, 0.29)
    return pad


# floating bank switch between two facing plates

def bridge(drawing, device, centre, low, high):
    """nmos centred on x = centre between a plate edge below (y = low) and one above (y = high).

    Source and drain are drawn as mirror images about the channel's centre line, with a gate
    bar at each end, so that both plates see the same wiring. Only the two outer diffusions,
    both source, break the symmetry. Returns the right edge of the drawing.
    """
    count = fingers(device)
    width = 0.51 * count + 0.3
    height = microns(device, "w") / count
    x, y = snap(centre - width / 2), snap((low + high - height) / 2)
    last = x + 0.34 + 0.51 * (count - 1) + 0.13
    right = x + width + 2.0
    drawing.ref(device, x, y)

    # source straps below, drain straps above
    for k in range(count + 1):
        strip = x + 0.15 + 0.51 * k
        y0, y1 = (y + 0.3, y + 1.3) if k % 2 == 0 else (y + height - 1.3, y + height - 0.3)
        drawing.rect(M1, strip - 0.145, y0, strip + 0.145, y1)
        drawing.cuts(VIA[1], strip - 0.095, y0 + 0.05, strip + 0.095, y1 - 0.05, 0.19, 0.29)
    for y0, y1, pad in ((y + 0.3, y + 1.3, (low - 3.5, low - 1.5)),
                        (y + height - 1.3, y + height - 0.3, (high + 1.5, high + 3.5))):
        drawing.rect(M2, x, y0, right, y1)
        drawing.rect(M2, right - 1.0, min(y0, pad[0]), right, max(y1, pad[1]))
        drawing.stack(2, 5, right - 2.0, pad[0], right, pad[1])

    # gate bars at both ends, joined on the left
    for k in range(count):
        finger = x + 0.34 + 0.51 * k
        drawing.rect(GATPOLY, finger, y - 0.75, finger + 0.13, y - 0.18)
        drawing.rect(GATPOLY, finger, y + height + 0.18, finger + 0.13, y + height + 0.75)
    for y0 in (y - 1.05, y + height + 0.75):
        drawing.rect(GATPOLY, x - 1.5, y0, last, y0 + 0.3)
        drawing.cuts(CONT, x - 1.43, y0 + 0.07, last - 0.07, y0 + 0.23, 0.16, 0.22)
        drawing.rect(M1, x - 1.5, y0, last, y0 + 0.3)
    drawing.rect(M1, x - 1.5, y - 1.15, x - 1.0, y + height + 1.15)
    middle = y + height / 2
    drawing.stack(1, 3, x - 1.55, middle - 0.3, x - 0.95, middle + 0.3)
    drawing.rect(M3, x - 1.55, BANK_BUS[1], x - 0.95, middle + 0.3)

    # tie, fed from the vss bus on Metal4
    drawing.ref("caps_tap", x - 3.5, y)
    drawing.stack(1, 4, x - 3.5, y, x - 2.5, y + 5.0)
    drawing.rect(M4, x - 3.5, VSS_BUS[1], x - 2.5, y + 5.0)
    return right


# bleed resistors

def bleed(drawing, device, x, y):
    """Upright resistor at (x, y), vss end at the bottom."""
    drawing.ref(device, x, y)
    drawing.rect(M1, x, y - 0.45, x + 0.5, y - 0.11)
    drawing.cuts(VIA[1], x + 0.155, y - 0.375, x + 0.345, y - 0.185, 0.19, 0.29)
    drawing.rect(M2, x - 0.05, 3.5, x + 0.55, y - 0.11)
    drawing.stack(2, 4, x - 0.25, 3.5, x + 0.75, 5.5)


def far_head(drawing, x, y_end, high):
    """Stack from the resistor's upper head up to metal level high, in a 1 um pad."""
    drawing.rect(M1, x, y_end + 0.11, x + 0.5, y_end + 0.45)
    drawing.cuts(VIA[1], x + 0.155, y_end + 0.185, x + 0.345, y_end + 0.375, 0.19, 0.29)
    drawing.rect(M2, x - 0.25, y_end + 0.05, x + 0.75, y_end + 1.05)
    drawing.stack(2, high, x - 0.25, y_end + 0.05, x + 0.75, y_end + 1.05)


def lying_bleed(drawing, device, x, y, high):
    """Resistor along x whose body ends on the right at (x, y), with that head stacked to level high and the
    left head dropped to the vss bus."""
    length = microns(device, "l")
    drawing.ref(device, x, y - 0.25, rotation=math.pi / 2)
    for centre in (x + 0.28, x - length - 0.28):
        drawing.rect(M1, centre - 0.17, y - 0.25, centre + 0.17, y + 0.25)
        drawing.cuts(VIA[1], centre - 0.095, y - 0.095, centre + 0.095, y + 0.095, 0.19, 0.29)
        drawing.rect(M2, centre - 0.5, y - 0.5, centre + 0.5, y + 0.5)
    drawing.stack(2, high, x - 0.22, y - 0.5, x + 0.78, y + 0.5)
    left = x - length - 0.28
    drawing.rect(M2, left - 0.3, 3.5, left + 0.3, y)
    drawing.stack(2, 4, left - 0.5, 3.5, left + 0.5, 5.5)


def draw(devices):
    half = Drawing()
    whole = Drawing()

    def unit(device, column, row):
        return Unit(device, column, row, devices[device])

    # p side, mirrored below
    cff = unit("caps_cff", 2, 1)
    c1 = unit("caps_c1", 3, 1)
    a1 = [unit("caps_a1", column, 2) for column in (2, 3)]
    b1 = [unit("caps_b1", column, row) for row in (1, 2) for column in (0, 1)]
    b2_slots = [(column, row) for row in (3, 4, 5, 6) for column in (0, 1, 2)]
    b2_slots += [(column, 7) for column in range(4)]
    b2 = [unit("caps_b2", column, row) for column, row in b2_slots]
    bank2 = {(one.column, one.row): one for one in b2}

    # C2 as a checkerboard of a halves (top plate on outp) and b halves (top plate on outn)
    c2_b, c2_a = unit("caps_c2", 3, 3), unit("caps_c2", 3, 4)
    c2_n = {row: unit("caps_c2", 4, row) for row in (3, 4)}
    a2 = [unit("caps_a2", 3, row) for row in (5, 6)]

    for one in [cff, c1, c2_b, c2_a] + a1 + a2 + b1 + b2:
        one.place(half)
    for group in (a1, a2, b1, b2):
        sheet(half, group)

    # C2 straps, each top plate to its opposite's bottom plate
    top_to_bottom(half, c2_b, c2_a, -10)
    top_to_bottom(half, c2_a, c2_b, 10)
    for one in (c2_b, c2_a):
        top_to_bottom(whole, one, c2_n[one.row], 10)
        top_to_bottom(whole, c2_n[one.row], one, -10)

    # outp from bank B2 to C2 and to the top plates of bank A
    top_to_bottom(half, bank2[(2, 3)], c2_b)
    top_to_top(half, bank2[(2, 4)], c2_a)
    top_to_top(half, bank2[(2, 5)], a2[0])
    top_to_top(half, bank2[(2, 6)], a2[1])
    top_to_top(half, bank2[(3, 7)], a2[1])

    # node 1 riser between B1 and node 1; outp riser beside it
    boundary = slot(1, 1)[2]
    n1_riser = (boundary - 3.5, 0.0, boundary - 0.3, b1[3].cy + 1.2)
    half.rect(M5, *n1_riser)
    out_riser = (boundary + 2.5, 0.0, boundary + 5.5, bank2[(1, 3)].cy + 1.2)
    half.rect(TM1, *out_riser)
    half.vias(5, out_riser[0], 0.5, out_riser[2], 4.5)
    for one in b1:
        if one.column == 1:
            half.rect(TM1, edge(one, one.half_top, "right") - 1, one.cy - 1.2, n1_riser[2] + 0.05, one.cy + 1.2)
            half.vias(5, n1_riser[0], one.cy - 1.2, n1_riser[2], one.cy + 1.2)

    # node 1 from the riser through the feedforward bottom plate to bank A and C1
    half.rect(M5, n1_riser[2] - 0.5, cff.cy - 2.0, edge(cff, cff.half_plate, "left") + 1, cff.cy + 2.0)
    top_to_bottom(half, a1[0], cff)
    top_to_top(half, a1[1], c1)

    # C1 bottom plates on vss, one sheet across the axis
    whole.rect(M5, edge(c1, c1.half_plate, "left"), edge(c1, c1.half_plate, "bottom"),
               WIDTH - edge(c1, c1.half_plate, "left"), edge(c1, c1.half_plate, "top"))

    # feedforward input and the pins of the risers
    in_pin = (cff.cx - 1.5, 0.0, cff.cx + 1.5, 5.0)
    half.rect(TM1, in_pin[0], 0.5, in_pin[2], edge(cff, cff.half_top, "bottom") + 1)
    half.rect(M5, *in_pin)
    half.vias(5, in_pin[0], 0.5, in_pin[2], 4.5)
    out_pin = (out_riser[0], 0.0, out_riser[2], 5.0)
    half.rect(M5, *out_pin)
    n1_pin = (n1_riser[0], 0.0, n1_riser[2], 5.0)

    # bank B switches and bleeds
    s2_drain = switch(half, "caps_s2", 24.0, 14.0, BAND_BUS)
    s1_drain = switch(half, "caps_s1", 60.0, 14.0, BAND_BUS)
    b2_strip = (5.0, s2_drain[1], 9.0, bank2[(0, 3)].cy + 10.0)
    half.rect(M5, *b2_strip)
    half.rect(M5, b2_strip[0], s2_drain[1], s2_drain[2], s2_drain[3])
    half.rect(M5, b2_strip[0], bank2[(0, 3)].cy + 4.0, edge(bank2[(0, 3)], bank2[(0, 3)].half_plate, "left") + 1,
              bank2[(0, 3)].cy + 10.0)
    b1_bottom = edge(b1[0], b1[0].half_plate, "bottom")
    half.rect(M5, s1_drain[0], s1_drain[1], s1_drain[2], b1_bottom + 1)

    bleed(half, "caps_r1", 1.0, 12.0)
    bleed(half, "caps_r2", 3.0, 12.0)
    r1_end = 12.0 + microns("caps_r1", "l")
    far_head(half, 1.0, r1_end, 4)
    b1_gap = ROW0 + PITCH
    half.rect(M4, 0.75, b1_gap - 3.0, 1.75, r1_end + 1.05)
    half.rect(M4, 0.75, b1_gap - 3.0, 26.0, b1_gap + 3.0)
    half.vias(4, 20.0, b1_gap - 3.0, 26.0, b1_gap + 3.0)
    r2_end = 12.0 + microns("caps_r2", "l")
    far_head(half, 3.0, r2_end, 4)
    half.rect(M4, 2.75, r2_end + 0.05, 9.0, r2_end + 1.05)
    half.vias(4, 5.0, r2_end - 1.0, 9.0, r2_end + 1.05)

    # bank A of C1, switch below the gap beside C1 and bleed along the bottom
    a1_gap = slot(3, 1)[0]
    sa1_drain = switch(half, "caps_sa1", snap(a1_gap - 0.51 * fingers("caps_sa1") - 2.4), 14.0, BANK_BUS)
    half.rect(M5, a1_gap - 1.5, sa1_drain[1], a1_gap + 1.5, edge(a1[0], a1[0].half_plate, "bottom") + 1)
    lying_bleed(half, "caps_ra1", a1_gap - 0.28, 28.0, 5)

    # bank A of C2, floating switch between the C2 and A2 bottom plates, bleed up into A2
    low, high = edge(c2_a, c2_a.half_plate, "top"), edge(a2[0], a2[0].half_plate, "bottom")
    ra2_x = snap(bridge(half, "caps_sa2", c2_a.cx, low, high) + 3.0)
    ra2_end = edge(a2[1], a2[1].half_plate, "top") - 6.0
    ra2_start = ra2_end - microns("caps_ra2", "l")
    if ra2_start < BANK_BUS[3] + 1.5:
        raise SystemExit(f"caps: the {microns('caps_ra2', 'l'):g} um bleed of A2 reaches down into the buses")
    bleed(half, "caps_ra2", ra2_x, ra2_start)
    far_head(half, ra2_x, ra2_end, 5)

    # vss, band_en and bank_a_en buses, pins on the centre line
    whole.rect(M4, *VSS_BUS)
    whole.rect(M3, *BAND_BUS)
    whole.rect(M3, *BANK_BUS)
    vss_pin = (CENTER - 3.0, 0.0, CENTER + 3.0, edge(c1, c1.half_plate, "bottom") + 1)
    whole.rect(M5, *vss_pin)
    whole.vias(4, vss_pin[0], VSS_BUS[1], vss_pin[2], VSS_BUS[3])
    band_pin = (CENTER + 12.0, 0.0, CENTER + 15.0, 11.0)
    whole.rect(M5, *band_pin)
    whole.stack(3, 5, band_pin[0] - 0.1, BAND_BUS[1] - 0.2, band_pin[2] + 0.1, BAND_BUS[3] + 0.6)
    bank_pin = (CENTER - 15.0, 0.0, CENTER - 12.0, 13.0)
    whole.rect(M5, *bank_pin)
    whole.stack(3, 5, bank_pin[0] - 0.1, BANK_BUS[1] - 0.2, bank_pin[2] + 0.1, BANK_BUS[3] + 0.6)

    cell = gdstk.Cell("bq1_caps")
    placed = []
    for drawing, side in ((half, "p"), (half.mirror(), "n"), (whole, "")):
        for layer, x0, y0, x1, y1 in drawing.rects:
            cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))
        for name, x, y, mirrored, rotation in drawing.refs:
            if mirrored:
                cell.add(gdstk.Reference(devices[name], (snap(x), snap(y)), rotation=math.pi - rotation,
                                         x_reflection=True))
            else:
                cell.add(gdstk.Reference(devices[name], (snap(x), snap(y)), rotation=rotation))
            if name in SWITCHES:
                # the mirrored reference turns x into -x
                ax0, ay0, ax1, ay1 = active(devices[name])
                box = (snap(x) - ax1, snap(y) + ay0, snap(x) - ax0, snap(y) + ay1) if mirrored else \
                    (snap(x) + ax0, snap(y) + ay0, snap(x) + ax1, snap(y) + ay1)
                placed.append((SWITCHES[name] + side, "n", box))

    def mirrored(box):
        return (WIDTH - box[2], box[1], WIDTH - box[0], box[3])

    pins = {
        "inp": in_pin, "inn": mirrored(in_pin),
        "n1p": n1_pin, "n1n": mirrored(n1_pin),
        "outp": out_pin, "outn": mirrored(out_pin),
        "vss": (vss_pin[0], 0.0, vss_pin[2], 5.0),
        "bank_a_en": (bank_pin[0], 0.0, bank_pin[2], 5.0),
        "band_en": (band_pin[0], 0.0, band_pin[2], 5.0),
    }
    pins = {name: tuple(snap(value) for value in box) for name, box in pins.items()}
    return cell, pins, placed


def active(device):
    """The bounding box of a MOS PCell's largest Activ shape."""
    shapes = [polygon for polygon in device.polygons if (polygon.layer, polygon.datatype) == ACTIV]
    (x0, y0), (x1, y1) = max(shapes, key=lambda polygon: polygon.area()).bounding_box()
    return x0, y0, x1, y1


def main():
    devices = pcells.devices(DEVICES, "caps")
    cell, pins, _ = draw(devices)
    top = gdstk.Cell("nicaf_bq1_caps")
    top.add(gdstk.Reference(cell))
    for name, (x0, y0, x1, y1) in pins.items():
        top.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=PIN_TEXT[0], texttype=PIN_TEXT[1]))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    out = ROOT / "build" / "gds" / "nicaf_bq1_caps.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{out}: {WIDTH:.2f} x {y1:.2f} um, drawn from x = {x0:.2f} to {x1:.2f}, axis at x = {CENTER:.2f}")
    for name, box in pins.items():
        print(f"  {name:8s} {box}")


if __name__ == "__main__":
    main()
