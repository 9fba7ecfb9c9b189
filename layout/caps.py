#!/usr/bin/env python3
"""Capacitor arrays, 5 MHz bank switches and bleed resistors of nicaf_bq1."""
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
    "caps_c1": ("cmim", {"w": "41.83u", "l": "41.83u"}),
    "caps_cff": ("cmim", {"w": "44.67u", "l": "44.67u"}),
    "caps_c2": ("cmim", {"w": "46.97u", "l": "46.97u"}),
    "caps_b2": ("cmim", {"w": "47.2u", "l": "47.2u"}),
    "caps_b1": ("cmim", {"w": "51.1u", "l": "51.1u"}),
    "caps_s1": ("nmos", {"w": "20u", "l": "0.13u", "ng": "4"}),
    "caps_s2": ("nmos", {"w": "60u", "l": "0.13u", "ng": "12"}),
    "caps_r1": ("rppd", {"w": "0.5u", "l": "190u", "b": "0"}),
    "caps_r2": ("rppd", {"w": "0.5u", "l": "58u", "b": "0"}),
    "caps_tap": ("ptap1", {"w": "1u", "l": "5u"}),
}

# band switches by their schematic names, without the side
SWITCHES = {"caps_s1": "XS1", "caps_s2": "XS2"}

# layers by metal level, TopMetal1 as level 6
METAL = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5, 6: TOPMETAL1}
VIA = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4, 5: TOPVIA1}
M1, M2, M3, M4, M5, TM1 = (METAL[n] for n in range(1, 7))
PIN_TEXT = (METAL5[0], TEXT)

# unit grid
PITCH = 62.0
EDGE = 12.0
COLUMNS = 8
ROW0 = 70.0
WIDTH = 2 * EDGE + COLUMNS * PITCH
CENTER = WIDTH / 2

# buses along the bottom, under the pins
VSS_BUS = (1.0, 3.0, WIDTH - 1.0, 6.0)
BAND_BUS = (20.0, 9.0, WIDTH - 20.0, 10.0)


GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self):
        self.rects = []
        self.refs = []

    def rect(self, layer, x0, y0, x1, y1):
        self.rects.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def ref(self, name, x, y, mirrored=False):
        self.refs.append((name, x, y, mirrored))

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
        for name, x, y, mirrored in self.refs:
            copy.ref(name, WIDTH - x, y, not mirrored)
        return copy


# unit slots

def slot(column, row):
    x0 = EDGE + column * PITCH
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
        right = x1 if (unit.column + 1, unit.row) in members else x1 - inset
        bottom = y0 if (unit.column, unit.row - 1) in members else y0 + inset
        top = y1 if (unit.column, unit.row + 1) in members else y1 - inset
        drawing.rect(M5, left, bottom, right, top)
        for column, row in ((unit.column + 1, unit.row), (unit.column, unit.row + 1)):
            if (column, row) in members:
                other = next(u for u in units if (u.column, u.row) == (column, row))
                top_to_top(drawing, unit, other)


# band switch with its own tie

def switch(drawing, device, fingers, x, y):
    """nmos at (x, y) with its Activ origin there; returns the drain pad (M2 to M5 stack)."""
    width = 0.51 * fingers + 0.3
    drawing.ref(device, x, y)

    # tap and source
    drawing.ref("caps_tap", x - 3.0, y)
    drawing.rect(M2, x - 2.8, 3.5, x - 2.2, y + 5.0)
    for j in range(4):
        ty = y + 0.6 + j * 1.2
        drawing.cuts(VIA[1], x - 2.595, ty, x - 2.405, ty + 0.19, 0.19, 0.29)
    drawing.stack(2, 4, x - 3.0, 3.5, x - 2.0, 5.5)
    sources = [k for k in range(fingers + 1) if k % 2 == 0]
    drains = [k for k in range(fingers + 1) if k % 2 == 1]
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
    for k in range(fingers):
        finger = x + 0.34 + 0.51 * k
        drawing.rect(GATPOLY, finger, y - 0.75, finger + 0.13, y - 0.18)
    drawing.rect(GATPOLY, x + 0.34, y - 1.05, x + width + 1.0, y - 0.75)
    drawing.cuts(CONT, x + 0.41, y - 0.98, x + width + 0.93, y - 0.82, 0.16, 0.22)
    drawing.rect(M1, x + 0.34, y - 1.05, x + width + 1.0, y - 0.75)
    drawing.rect(M1, x + width + 0.3, y - 1.15, x + width + 1.0, y - 0.65)
    drawing.cuts(VIA[1], x + width + 0.555, y - 0.995, x + width + 0.745, y - 0.805, 0.19, 0.29)
    drawing.rect(M2, x + width + 0.4, BAND_BUS[1], x + width + 0.9, y - 0.65)
    drawing.cuts(VIA[2], x + width + 0.4, BAND_BUS[1] + 0.05, x + width + 0.9, BAND_BUS[3] - 0.05, 0.19, 0.29)
    return pad


# bleed resistor, vss end at the bottom

def bleed(drawing, device, x, y):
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


def draw(devices):
    half = Drawing()
    whole = Drawing()

    # C1: common centroid, p and n swap under the mirror
    c1_pattern = {1: "pnpn", 2: "npnp"}
    c1 = {}
    for row, pattern in c1_pattern.items():
        for i, side in enumerate(pattern):
            c1[(2 + i, row)] = (Unit("caps_c1", 2 + i, row, devices["caps_c1"]), side)
    for unit, _ in c1.values():
        unit.place(whole)

    # C2: a halves have their top plate on outp, b halves on outn
    c2 = {(column, row): Unit("caps_c2", column, row, devices["caps_c2"])
          for column in range(2, 6) for row in (3, 4)}
    for unit in c2.values():
        unit.place(whole)

    # banks, p side (mirrored below)
    b1 = [Unit("caps_b1", column, row, devices["caps_b1"]) for row in (1, 2) for column in (0, 1)]
    b2_slots = [(column, row) for row in (3, 4) for column in (0, 1)]
    b2_slots += [(column, row) for row in (5, 6, 7) for column in range(4)]
    b2 = [Unit("caps_b2", column, row, devices["caps_b2"]) for column, row in b2_slots]
    for unit in b1 + b2:
        unit.place(half)
    sheet(half, b1)
    sheet(half, b2)
    bank2 = {(unit.column, unit.row): unit for unit in b2}

    # C2 straps, p side: each top plate meets its opposite's bottom plate
    for row in (3, 4):
        top_to_bottom(half, c2[(2, row)], c2[(3, row)], 10)
        top_to_bottom(half, c2[(3, row)], c2[(2, row)], -10)
    for column in (2, 3):
        top_to_bottom(half, c2[(column, 3)], c2[(column, 4)], -10)
        top_to_bottom(half, c2[(column, 4)], c2[(column, 3)], 10)
    for row in (3, 4):
        top_to_bottom(whole, c2[(3, row)], c2[(4, row)], 10)
        top_to_bottom(whole, c2[(4, row)], c2[(3, row)], -10)

    # C2 to its bank
    top_to_top(half, bank2[(1, 3)], c2[(2, 3)])
    top_to_bottom(half, bank2[(1, 4)], c2[(2, 4)])
    top_to_bottom(half, bank2[(2, 5)], c2[(2, 4)])
    top_to_top(half, bank2[(3, 5)], c2[(3, 4)])

    # node 1 riser between B1 and C1; outp riser beside it
    boundary = EDGE + 2 * PITCH
    bus_y = ROW0 + PITCH
    n1_riser = (boundary - 4.0, 0.0, boundary - 0.8, b1[3].cy + 1.2)
    half.rect(M5, *n1_riser)
    out_riser = (boundary + 2.5, 0.0, boundary + 5.5, bank2[(1, 3)].cy + 1.2)
    half.rect(TM1, *out_riser)
    half.vias(5, out_riser[0], 0.5, out_riser[2], 4.5)
    for unit in b1:
        if unit.column == 1:
            half.rect(TM1, edge(unit, unit.half_top, "right") - 1, unit.cy - 1.2, n1_riser[2] + 0.05, unit.cy + 1.2)
            half.vias(5, n1_riser[0], unit.cy - 1.2, n1_riser[2], unit.cy + 1.2)

    # node 1 buses between the two C1 rows
    left_end = edge(c1[(2, 1)][0], c1[(2, 1)][0].half_plate, "left") - 1.0
    whole.rect(M5, n1_riser[0], bus_y + 1.0, WIDTH - left_end, bus_y + 4.0)
    whole.rect(M5, left_end, bus_y - 4.0, WIDTH - n1_riser[0], bus_y - 1.0)
    for (column, row), (unit, side) in c1.items():
        shift = -10 if (column < 4) == (row == 1) else 10
        x = unit.cx + shift
        if row == 1:
            y0, y1 = edge(unit, unit.half_top, "top") - 1, c1[(column, 2)][0].cy - unit.half_plate - 1.0
        else:
            y0, y1 = c1[(column, 1)][0].cy + unit.half_plate + 1.0, edge(unit, unit.half_top, "bottom") + 1
        whole.rect(TM1, x - 1.2, y0, x + 1.2, y1)
        bus = (bus_y + 1.0, bus_y + 4.0) if side == "p" else (bus_y - 4.0, bus_y - 1.0)
        whole.vias(5, x - 1.2, bus[0], x + 1.2, bus[1])

    # C1 bottom plates on vss, rows joined through Metal4 under the buses
    for row in (1, 2):
        unit = c1[(2, row)][0]
        whole.rect(M5, edge(unit, unit.half_plate, "left"), edge(unit, unit.half_plate, "bottom"),
                   WIDTH - edge(unit, unit.half_plate, "left"), edge(unit, unit.half_plate, "top"))
    low = c1[(2, 1)][0]
    for x in (EDGE + 3 * PITCH, CENTER, EDGE + 5 * PITCH):
        whole.vias(4, x - 3, edge(low, low.half_plate, "top") - 4, x + 3, edge(low, low.half_plate, "top"))
        whole.vias(4, x - 3, bus_y + PITCH / 2 - low.half_plate,
                   x + 3, bus_y + PITCH / 2 - low.half_plate + 4)
        whole.rect(M4, x - 3, edge(low, low.half_plate, "top") - 4, x + 3, bus_y + PITCH / 2 - low.half_plate + 4)

    # feedforward capacitor and its pins
    cff = Unit("caps_cff", 2, 0, devices["caps_cff"])
    cff.place(half)
    half.rect(M5, n1_riser[2] - 0.5, cff.cy - 2.0, edge(cff, cff.half_plate, "left") + 1, cff.cy + 2.0)
    in_pin = (cff.cx - 1.5, 0.0, cff.cx + 1.5, 5.0)
    half.rect(TM1, in_pin[0], 0.5, in_pin[2], edge(cff, cff.half_top, "bottom") + 1)
    half.rect(M5, *in_pin)
    half.vias(5, in_pin[0], 0.5, in_pin[2], 4.5)
    out_pin = (out_riser[0], 0.0, out_riser[2], 5.0)
    half.rect(M5, *out_pin)
    n1_pin = (n1_riser[0], 0.0, n1_riser[2], 5.0)

    # switches and bleeds
    s2_drain = switch(half, "caps_s2", 12, 24.0, 14.0)
    s1_drain = switch(half, "caps_s1", 4, 60.0, 14.0)
    b2_strip = (5.0, s2_drain[1], 9.0, bank2[(0, 3)].cy + 10.0)
    half.rect(M5, *b2_strip)
    half.rect(M5, b2_strip[0], s2_drain[1], s2_drain[2], s2_drain[3])
    half.rect(M5, b2_strip[0], bank2[(0, 3)].cy + 4.0, edge(bank2[(0, 3)], bank2[(0, 3)].half_plate, "left") + 1,
              bank2[(0, 3)].cy + 10.0)
    b1_bottom = edge(b1[0], b1[0].half_plate, "bottom")
    half.rect(M5, s1_drain[0], s1_drain[1], s1_drain[2], b1_bottom + 1)

    bleed(half, "caps_r1", 1.0, 12.0)
    bleed(half, "caps_r2", 3.0, 12.0)
    r1_end = 12.0 + 190.0
    far_head(half, 1.0, r1_end, 4)
    b1_gap = ROW0 + PITCH
    half.rect(M4, 0.75, b1_gap - 3.0, 1.75, r1_end + 1.05)
    half.rect(M4, 0.75, b1_gap - 3.0, 26.0, b1_gap + 3.0)
    half.vias(4, 20.0, b1_gap - 3.0, 26.0, b1_gap + 3.0)
    r2_end = 12.0 + 58.0
    far_head(half, 3.0, r2_end, 4)
    half.rect(M4, 2.75, r2_end + 0.05, 9.0, r2_end + 1.05)
    half.vias(4, 5.0, r2_end - 1.0, 9.0, r2_end + 1.05)

    # vss and band_en buses, pins on the centre line
    whole.rect(M4, *VSS_BUS)
    whole.rect(M3, *BAND_BUS)
    vss_pin = (CENTER - 3.0, 0.0, CENTER + 3.0, edge(low, low.half_plate, "bottom") + 1)
    whole.rect(M5, *vss_pin)
    whole.vias(4, vss_pin[0], VSS_BUS[1], vss_pin[2], VSS_BUS[3])
    band_pin = (CENTER + 12.0, 0.0, CENTER + 15.0, 11.0)
    whole.rect(M5, *band_pin)
    whole.stack(3, 5, band_pin[0] - 0.1, BAND_BUS[1] - 0.2, band_pin[2] + 0.1, BAND_BUS[3] + 0.6)

    cell = gdstk.Cell("bq1_caps")
    placed = []
    for drawing, side in ((half, "p"), (half.mirror(), "n"), (whole, "")):
        for layer, x0, y0, x1, y1 in drawing.rects:
            cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))
        for name, x, y, mirrored in drawing.refs:
            if mirrored:
                cell.add(gdstk.Reference(devices[name], (snap(x), snap(y)), rotation=math.pi, x_reflection=True))
            else:
                cell.add(gdstk.Reference(devices[name], (snap(x), snap(y))))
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
