#!/usr/bin/env python3
"""nicaf_bq1 drawn: the transconductor row, the bus channel and the capacitor arrays."""
import json
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import caps  # noqa: E402
import gm  # noqa: E402
from layers import METAL3, METAL4, METAL5, TEXT, VIA3, VIA4  # noqa: E402
import pcells  # noqa: E402

OUT = pcells.ROOT / "build" / "gds" / "nicaf_bq1.gds"
DEVICES_OUT = OUT.with_suffix(".devices.json")

PORTS = ("inp", "inn", "outp", "outn", "vreg", "vss", "bank_a_en", "band_en")

# transconductor row, left to right, with each port's net in bq1
ROW = [
    ("xl2", "nicaf_cml1", {"ap": "outp", "an": "outn"}),
    ("xfb", "nicaf_gm", {"inp": "outp", "inn": "outn", "outp": "n1n", "outn": "n1p"}),
    ("xq", "nicaf_gm", {"inp": "n1p", "inn": "n1n", "outp": "n1n", "outn": "n1p"}),
    ("xin", "nicaf_gm_in", {"inp": "inp", "inn": "inn", "outp": "n1p", "outn": "n1n"}),
    ("x2", "nicaf_gm", {"inp": "n1p", "inn": "n1n", "outp": "outp", "outn": "outn"}),
    ("xl1", "nicaf_cml_in", {"ap": "n1p", "an": "n1n"}),
]
CELL_GAP = 4.0

# Metal4 buses, bottom to top, with their widths. Each signal pair sits between vss
# buses, so that the p and n lines see the same neighbours.
BUSES = [
    ("vreg", 6.0), ("vss", 4.0), ("outp", 2.0), ("outn", 2.0), ("vss", 3.0), ("n1p", 2.0),
    ("n1n", 2.0), ("vss", 3.0), ("inp", 2.0), ("inn", 2.0), ("vss", 3.0), ("band_en", 1.0),
    ("bank_a_en", 1.0),
]
BUS_SPACE = 1.5
STRAP = 3.0
CHANNEL_MARGIN = 3.0

# via arrays: 0.19 um cuts at 0.31 um spacing (arrays of more than three by three need 0.29 um)
CUT, PITCH, ENCLOSURE = 0.19, 0.5, 0.12


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def via_array(cell, layer, x0, y0, x1, y1):
    """Cuts filling the overlap of two wires, with ENCLOSURE left on every side."""
    columns = int((x1 - x0 - 2 * ENCLOSURE - CUT) // PITCH) + 1
    rows = int((y1 - y0 - 2 * ENCLOSURE - CUT) // PITCH) + 1
    if columns < 1 or rows < 1:
        raise SystemExit(f"nicaf_bq1: no room for a via in {x1 - x0:.2f} x {y1 - y0:.2f} um")
    left = x0 + (x1 - x0 - (columns - 1) * PITCH - CUT) / 2
    bottom = y0 + (y1 - y0 - (rows - 1) * PITCH - CUT) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * PITCH, bottom + row * PITCH
            rect(cell, layer, x, y, x + CUT, y + CUT)


def check_names(*groups):
    seen = {}
    for group in groups:
        for name, cell in group.items():
            if name in seen and seen[name] is not cell:
                raise SystemExit(f"nicaf_bq1: two device cells are both named {name}")
            seen[name] = cell


def moved(devices, origin, instance=None):
    """Placed devices shifted by origin, their names under the instance's."""
    dx, dy = origin
    return [(f"{instance}/{name}" if instance and name else name, kind, (x0 + dx, y0 + dy, x1 + dx, y1 + dy))
            for name, kind, (x0, y0, x1, y1) in devices]


def write_devices(placed):
    """Every MOS PCell's active box in the top cell, with the schematic device that it is a part of.

    The finger merge reads this to tell apart the fingers of schematic devices that share their
    nets. A dummy has no name.
    """
    records = [json.dumps({"device": name, "kind": kind, "box": [round(value, 4) for value in box]})
               for name, kind, box in placed]
    text = '{"cell": "nicaf_bq1", "unit": "um", "devices": [\n' + ",\n".join(records) + "\n]}\n"
    DEVICES_OUT.write_text(text)


def main():
    gm_devices = pcells.devices(gm.DEVICES, "gm")
    caps_devices = pcells.devices(caps.DEVICES, "caps")
    check_names(gm_devices, caps_devices)
    library = gdstk.Library("nicaf_bq1")
    top = gdstk.Cell("nicaf_bq1")

    # transconductor row, tops aligned
    drawn = {}
    for _, schematic, _ in ROW:
        if schematic not in drawn:
            drawn[schematic] = gm.draw(schematic, gm_devices)
    row_top = max(cell.bounding_box()[1][1] - cell.bounding_box()[0][1] for cell, _, _ in drawn.values())
    stubs = {}
    centres = {}
    placed = []
    x = 0.0
    for instance, schematic, nets in ROW:
        cell, pins, devices = drawn[schematic]
        (left, bottom), (right, top_edge) = cell.bounding_box()
        origin = (snap(x - left), snap(row_top - top_edge))
        top.add(gdstk.Reference(cell, origin))
        placed += moved(devices, origin, instance)
        nets = dict(nets, vreg="vreg", vss="vss")
        for port, (x0, _, x1, y1) in pins.items():
            if port in nets:
                stubs.setdefault(nets[port], []).append(("below", origin[0] + x0, origin[0] + x1, origin[1] + y1))
        centres[instance] = x + (right - left) / 2
        x += right - left + CELL_GAP
    row_width = x - CELL_GAP

    # bus channel
    bus_y = {}
    y = row_top + CHANNEL_MARGIN
    for net, width in BUSES:
        bus_y.setdefault(net, []).append((y, y + width))
        y += width + BUS_SPACE
    channel_top = y - BUS_SPACE + CHANNEL_MARGIN

    # capacitor arrays above, centred on the input cell
    caps_cell, caps_pins, caps_placed = caps.draw(caps_devices)
    (left, bottom), (right, _) = caps_cell.bounding_box()
    origin = (snap(centres["xin"] - (right + left) / 2), snap(channel_top - bottom))
    top.add(gdstk.Reference(caps_cell, origin))
    placed += moved(caps_placed, origin)
    for net, (x0, y0, x1, _) in caps_pins.items():
        stubs.setdefault(net, []).append(("above", origin[0] + x0, origin[0] + x1, origin[1] + y0))

    # stubs, buses and vias
    for net, net_stubs in stubs.items():
        if net not in bus_y:
            raise SystemExit(f"nicaf_bq1: no bus for net {net}")
        span_left = min(stub[1] for stub in net_stubs) - 1.0
        span_right = max(stub[2] for stub in net_stubs) + 1.0
        for y0, y1 in bus_y[net]:
            rect(top, METAL4, span_left, y0, span_right, y1)
        for side, x0, x1, end in net_stubs:
            # pins of the row rise on Metal3 to the lowest bus of their net, pins of the
            # capacitors drop on Metal5 to the highest
            if side == "below":
                y0, y1 = bus_y[net][0]
                rect(top, METAL3, x0, end, x1, y1)
                via_array(top, VIA3, x0, y0, x1, y1)
            else:
                y0, y1 = bus_y[net][-1]
                rect(top, METAL5, x0, y0, x1, end)
                via_array(top, VIA4, x0, y0, x1, y1)
        if net in PORTS:
            y0, y1 = bus_y[net][0]
            top.add(gdstk.Label(net, (snap(span_left + 0.5), snap((y0 + y1) / 2)), layer=METAL4[0],
                                texttype=TEXT))
    # the vss buses joined at both ends of the channel, outside every stub
    shields = bus_y["vss"]
    channel_left = min(stub[1] for net_stubs in stubs.values() for stub in net_stubs) - 6.0
    channel_right = max(stub[2] for net_stubs in stubs.values() for stub in net_stubs) + 6.0
    for y0, y1 in shields:
        rect(top, METAL4, channel_left, y0, channel_right, y1)
    for x0 in (channel_left, channel_right - STRAP):
        rect(top, METAL3, x0, shields[0][0], x0 + STRAP, shields[-1][1])
        for y0, y1 in shields:
            via_array(top, VIA3, x0, y0, x0 + STRAP, y1)

    missing = sorted(set(PORTS) - set(stubs))
    if missing:
        raise SystemExit(f"nicaf_bq1: no pin reaches {', '.join(missing)}")

    library.add(top, *top.dependencies(True))
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT))
    write_devices(placed)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"nicaf_bq1: {x1 - x0:.1f} x {y1 - y0:.1f} um, row {row_width:.1f} um wide, written to {OUT}")


if __name__ == "__main__":
    main()
