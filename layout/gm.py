"""Transconductor and common-mode load cells of nicaf_bq1, drawn from the kit's MOS PCells."""
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pcells  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
METAL3_TEXT = (30, 25)

# tracks and vias
TRACK = 0.28
PITCH = 0.54
VIA = 0.19
RAIL = 0.6
GAP = 0.6

PIN_WIDTH = 1.0
SUPPLY_PIN_WIDTH = 3.0
PIN_SPACE = 2.0


def _nmos(w, ng):
    return ("nmos", {"w": w, "l": "0.5u", "ng": ng})


def _pmos(w, ng):
    return ("pmos", {"w": w, "l": "0.5u", "ng": ng})


# Every device is split into two parallel halves, so that each half of a matched
# pair can sit on either side of the common centre.
DEVICES = {
    "gm_n5": _nmos("5u", "1"),
    "gm_n4u75": _nmos("4.75u", "1"),
    "gm_p15": _pmos("15u", "3"),
    "gm_p14u25": _pmos("14.25u", "3"),
    "gm_pd": _pmos("5u", "1"),
    "cmli_na": _nmos("1.25u", "1"),
    "cmli_nb": _nmos("2.75u", "1"),
    "cmli_pa": _pmos("3.75u", "1"),
    "cmli_pb": _pmos("8.25u", "2"),
    "cml1_na": _nmos("0.95u", "1"),
    "cml1_nb": _nmos("1.65u", "1"),
    "cml1_pa": _pmos("2.85u", "1"),
    "cml1_pb": _pmos("4.95u", "1"),
    "gmin_n": _nmos("26.4u", "5"),
    "gmin_nd": _nmos("26u", "5"),
    "gmin_p": _pmos("30.5u", "6"),
    "gmin_pd": _pmos("30.05u", "6"),
    "gmin_ndummy": _nmos("5.28u", "1"),
    "gmin_pdummy": _pmos("5.08u", "1"),
}


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


class Device:
    """One placed PCell with the geometry that the wiring needs."""

    def __init__(self, master, name, source, drain, gate):
        self.master = master
        self.name = name
        self.nets = (source, drain, gate)
        active = max((p for p in master.polygons if (p.layer, p.datatype) == ACTIV), key=lambda p: p.area())
        (self.ax0, self.ay0), (self.ax1, self.ay1) = active.bounding_box()
        strips = [p.bounding_box() for p in master.polygons if (p.layer, p.datatype) == METAL1]
        self.strips = sorted({snap((b[0][0] + b[1][0]) / 2) for b in strips})
        fingers = [p.bounding_box() for p in master.polygons if (p.layer, p.datatype) == POLY]
        self.fingers = sorted({(snap(b[0][0]), snap(b[1][0])) for b in fingers})
        self.x = 0.0
        self.y = 0.0

    @property
    def width(self):
        return self.ax1 - self.ax0

    @property
    def height(self):
        return self.ay1 - self.ay0


class Builder:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.tracks = []
        self.rails = []
        self.stubs = []

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer[0], datatype=layer[1]))

    def box(self, layer, xc, yc, width, height):
        self.rect(layer, xc - width / 2, yc - height / 2, xc + width / 2, yc + height / 2)

    def via1(self, x, y):
        self.box(VIA1, x, y, VIA, VIA)
        self.box(METAL1, x, y, 0.21, 0.29)

    # rows of devices

    def row(self, devices, kind, direction, bar_edge, centre, track_nets, gate_tracks):
        """Place devices left to right, their active edges on bar_edge, gate bars toward direction."""
        rail_net = "vss" if kind == "n" else "vreg"
        total = sum(d.width for d in devices) + GAP * (len(devices) - 1)
        x = centre - total / 2
        for device in devices:
            device.x = snap(x - device.ax0)
            device.y = snap(bar_edge - device.ay1) if direction > 0 else snap(bar_edge - device.ay0)
            self.cell.add(gdstk.Reference(device.master, (device.x, device.y)))
            x += device.width + GAP

        # drain tracks, away from the gate bars
        tracks = {net: bar_edge - direction * (0.4 + PITCH * k) for k, net in enumerate(track_nets)}
        for net, y in tracks.items():
            self.tracks.append((net, y))
        rail_edge = bar_edge - direction * _depth(kind, devices, track_nets)

        for device in devices:
            source, drain, gate = device.nets
            for index, xs in enumerate(device.strips):
                net = source if index % 2 == 0 else drain
                x = device.x + xs
                y0 = device.y + device.ay0
                y1 = device.y + device.ay1
                if net == rail_net:
                    if direction > 0:
                        self.rect(METAL1, x - 0.08, rail_edge, x + 0.08, y1)
                    else:
                        self.rect(METAL1, x - 0.08, y0, x + 0.08, rail_edge)
                    continue
                y = tracks[net]
                self.via1(x, y)
                self.rect(METAL1, x - 0.08, min(y0, y), x + 0.08, max(y1, y))
            self.gate(device, direction, bar_edge, rail_net, gate_tracks)
        return rail_edge

    def gate(self, device, direction, bar_edge, rail_net, gate_tracks):
        source, drain, gate = device.nets
        near = bar_edge + direction * 0.22
        far = bar_edge + direction * 0.52
        centre = bar_edge + direction * 0.37
        left = device.x + device.fingers[0][0]
        right = device.x + device.fingers[-1][1]
        for x0, x1 in device.fingers:
            self.rect(POLY, device.x + x0, bar_edge, device.x + x1, far)
            self.box(CONT, device.x + (x0 + x1) / 2, centre, 0.16, 0.16)
        self.rect(POLY, left, near, right, far)
        self.rect(METAL1, left, centre - 0.13, right, centre + 0.13)
        if gate == rail_net:
            # dummy: gate tied to its own source strip
            xs = device.x + device.strips[0]
            self.rect(METAL1, xs - 0.08, bar_edge - direction * 0.1, left, centre + direction * 0.13)
            return
        y = gate_tracks[gate]
        reach = 0.45
        steps = int((right - left + 2 * reach - 0.21) / 0.05) + 1
        candidates = sorted((snap(left - reach + 0.105 + 0.05 * k) for k in range(steps)),
                            key=lambda x: abs(x - (left + right) / 2))
        y0, y1 = sorted((centre, y + direction * 0.145))
        for x in candidates:
            if all(x1 < x - 0.105 - 0.2 or x0 > x + 0.105 + 0.2 or b1 < y0 - 0.2 or b0 > y1 + 0.2
                   for x0, b0, x1, b1 in self.stubs):
                break
        else:
            raise SystemExit(f"gm: no room for the gate stub of {device.name}")
        self.stubs.append((x - 0.105, y0, x + 0.105, y1))
        self.stubs.append((min(left, x - 0.105), centre - 0.13, max(right, x + 0.105), centre + 0.13))
        self.rect(METAL1, x - 0.105, y0, x + 0.105, y1)
        self.rect(METAL1, min(left, x - 0.105), centre - 0.13, max(right, x + 0.105), centre + 0.13)
        self.via1(x, y)

    # ties

    def tie(self, net, y_edge, direction, x0, x1):
        """A tie rail of RAIL height beside y_edge on the side away from the devices."""
        y0, y1 = sorted((y_edge, y_edge - direction * RAIL))
        self.rect(ACTIV, x0, y0, x1, y1)
        self.rect(METAL1, x0, y0, x1, y1)
        self.rect(METAL2, x0, y0, x1, y1)
        if net == "vss":
            self.rect(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        else:
            self.rect(NWELL, x0 - 0.4, y0 - 0.4, x1 + 0.4, y1 + 0.4)
        yc = (y0 + y1) / 2
        count = int((x1 - x0 - 0.3) / 0.36) + 1
        start = (x0 + x1) / 2 - (count - 1) * 0.36 / 2
        for k in range(count):
            self.box(CONT, start + 0.36 * k, yc, 0.16, 0.16)
        count = int((x1 - x0 - 0.4) / 0.5) + 1
        start = (x0 + x1) / 2 - (count - 1) * 0.5 / 2
        for k in range(count):
            self.box(VIA1, start + 0.5 * k, yc, VIA, VIA)
        self.rails.append((net, yc))

    # pins

    def finish(self, pin_order, name_width):
        """Shift to the origin, run the tracks full width and drop the Metal3 pins onto them."""
        widths = {net: SUPPLY_PIN_WIDTH if net in ("vss", "vreg") else PIN_WIDTH for net in pin_order}
        least = sum(widths.values()) + PIN_SPACE * (len(pin_order) - 1) + 2 * 0.5
        (bx0, by0), (bx1, by1) = self.cell.bounding_box()
        width = max(bx1 - bx0 + 1.0, least)
        dx = snap((width - (bx1 - bx0)) / 2 - bx0)
        dy = snap(0.5 - by0)
        self.cell.flatten()
        self.cell.remove(*self.cell.labels)
        for polygon in self.cell.polygons:
            polygon.translate(dx, dy)
        width = snap(width)
        height = snap(by1 - by0 + 1.0)

        # full-width tracks and rails
        for net, y in self.tracks:
            self.box(METAL2, width / 2, y + dy, width - 0.6, TRACK)
        for net, y in self.rails:
            self.rect(METAL2, 0.3, y + dy - RAIL / 2, width - 0.3, y + dy + RAIL / 2)
            self.rect(METAL1, 0.3, y + dy - RAIL / 2, width - 0.3, y + dy + RAIL / 2)

        spare = (width - 1.0 - sum(widths.values())) / (len(pin_order) - 1)
        pins = {}
        x = 0.5
        for net in pin_order:
            x0 = snap(x)
            x1 = snap(x + widths[net])
            pins[net] = (x0, 0.0, x1, height)
            self.rect(METAL3, x0, 0.0, x1, height)
            count = int((x1 - x0 - 0.19 - 0.2) / 0.5) + 1
            landings = [y for n, y in self.tracks if n == net] + [y for n, y in self.rails if n == net]
            for y in landings:
                for k in range(count):
                    self.box(VIA2, (x0 + x1) / 2 + (k - (count - 1) / 2) * 0.5, y + dy, VIA, VIA)
            x += widths[net] + spare
        return self.cell, pins


# cell recipes

def _split(devices, name, source, drain, gate):
    return Device(devices[name], name, source, drain, gate)


def _mirror(sequence):
    return sequence + sequence[::-1]


def _gm(devices):
    # main, copy, diode and cross inverters: (NMOS, PMOS, drain, gate) for each side
    functions = [
        ("gm_n5", "gm_p15", "outp", "inn"), ("gm_n5", "gm_p15", "outn", "inp"),
        ("gm_n5", "gm_p15", "yp", "inp"), ("gm_n5", "gm_p15", "yn", "inn"),
        ("gm_n4u75", "gm_p14u25", "yp", "yp"), ("gm_n4u75", "gm_p14u25", "yn", "yn"),
        ("gm_n5", "gm_p15", "outp", "yp"), ("gm_n5", "gm_p15", "outn", "yn"),
    ]
    order = _mirror(list(range(8)))
    nmos = [_split(devices, "gm_n5", "vss", "vss", "vss")]
    nmos += [_split(devices, functions[k][0], "vss", functions[k][2], functions[k][3]) for k in order]
    nmos += [_split(devices, "gm_n5", "vss", "vss", "vss")]
    pmos = [_split(devices, "gm_pd", "vreg", "vreg", "vreg")]
    pmos += [_split(devices, functions[k][1], "vreg", functions[k][2], functions[k][3]) for k in order]
    pmos += [_split(devices, "gm_pd", "vreg", "vreg", "vreg")]
    return [("n", nmos, ["outp", "yp", "yn", "outn"]), ("p", pmos, ["outp", "yp", "yn", "outn"])], \
        ["inp", "yp", "yn", "inn"], ["vss", "inp", "outp", "yp", "yn", "outn", "inn", "vreg"]


def _load(devices, prefix):
    # self pair on the outside, cross pair in the middle
    nmos = [("na", "ap", "ap"), ("nb", "ap", "an"), ("nb", "an", "ap"), ("na", "an", "an")]
    pmos = [("pa", "ap", "ap"), ("pb", "ap", "an"), ("pb", "an", "ap"), ("pa", "an", "an")]
    n_row = [_split(devices, prefix + "na", "vss", "vss", "vss")]
    n_row += [_split(devices, prefix + size, "vss", drain, gate) for size, drain, gate in nmos]
    n_row += [_split(devices, prefix + "na", "vss", "vss", "vss")]
    p_row = [_split(devices, prefix + "pa", "vreg", "vreg", "vreg")]
    p_row += [_split(devices, prefix + size, "vreg", drain, gate) for size, drain, gate in pmos]
    p_row += [_split(devices, prefix + "pa", "vreg", "vreg", "vreg")]
    return [("n", n_row, ["ap", "an"]), ("p", p_row, ["ap", "an"])], ["ap", "an"], ["vss", "ap", "an", "vreg"]


def _depth(kind, devices, track_nets):
    """Distance from the gate-side active edge to the tie rail, past the deepest device and track."""
    margin = 0.45 if kind == "n" else 0.75
    return max(max(d.height for d in devices) + margin, 0.4 + PITCH * (len(track_nets) - 1) + 0.445)


def _width(rows):
    return max(sum(d.width for d in devices) + GAP * (len(devices) - 1) for _, devices, _ in rows)


def _pair(builder, base, lower, upper, gate_nets, width):
    """Two rows whose gate bars face one channel of gate tracks, the lower row starting at base."""
    lower_edge = base + _depth(*lower)
    bar = lower_edge + 0.37
    gates = {net: bar + PITCH * (k + 1) for k, net in enumerate(gate_nets)}
    upper_edge = bar + PITCH * (len(gate_nets) + 1) + 0.37
    builder.row(lower[1], lower[0], 1, lower_edge, 0.0, lower[2], gates)
    top = builder.row(upper[1], upper[0], -1, upper_edge, 0.0, upper[2], gates)
    builder.tracks += list(gates.items())

    # wells and implant of PMOS rows
    half = width / 2
    if lower[0] == "p":
        builder.rect(NWELL, -half - 0.4, base, half + 0.4, top if upper[0] == "p" else lower_edge + 0.31)
        builder.rect(PSD, -half - 0.2, base + 0.35, half + 0.2, lower_edge + 0.3)
    if upper[0] == "p":
        builder.rect(NWELL, -half - 0.4, base if lower[0] == "p" else upper_edge - 0.31, half + 0.4, top)
        builder.rect(PSD, -half - 0.2, upper_edge - 0.3, half + 0.2, top - 0.35)
    return top


def _two_rows(builder, rows, gate_nets):
    """NMOS row with its gate bars up, the shared gate channel, then the PMOS row with bars down."""
    width = _width(rows)
    builder.tie("vss", 0.0, 1, -width / 2, width / 2)
    top = _pair(builder, 0.0, rows[0], rows[1], gate_nets, width)
    builder.tie("vreg", top, -1, -width / 2, width / 2)


def draw(cell, devices):
    builder = Builder("bq1_" + cell.removeprefix("nicaf_"))
    if cell == "nicaf_gm":
        rows, gate_nets, pins = _gm(devices)
        _two_rows(builder, rows, gate_nets)
    elif cell == "nicaf_cml_in":
        rows, gate_nets, pins = _load(devices, "cmli_")
        _two_rows(builder, rows, gate_nets)
    elif cell == "nicaf_cml1":
        rows, gate_nets, pins = _load(devices, "cml1_")
        _two_rows(builder, rows, gate_nets)
    elif cell == "nicaf_gm_in":
        pins = _gm_in(builder, devices)
    else:
        raise SystemExit(f"gm: no cell {cell}")
    return builder.finish(pins, cell)


def _stacked(devices, kind, function, segments):
    """Halves of one function's series segments, p and n sides interleaved and mirrored."""
    size, out_p, out_n, gate_p, gate_n, prefix = function
    rail = "vss" if kind == "n" else "vreg"
    sequence = []
    for index in range(segments):
        for side, out, gate in (("p", out_p, gate_p), ("n", out_n, gate_n)):
            upper = out if index == 0 else f"{prefix}{side}{index}"
            lower = rail if index == segments - 1 else f"{prefix}{side}{index + 1}"
            sequence.append((size, lower, upper, gate))
    nets = [out_p, out_n] + [f"{prefix}{side}{k}" for k in range(1, segments) for side in "pn"]
    return sequence, nets


def _gm_in(builder, devices):
    # (size, outp side drain, outn side drain, outp side gate, outn side gate, node prefix)
    n_functions = {
        "main": ("gmin_n", "outp", "outn", "inn", "inp", "n1"),
        "copy": ("gmin_n", "yp", "yn", "inp", "inn", "n2"),
        "diode": ("gmin_nd", "yp", "yn", "yp", "yn", "n3"),
        "cross": ("gmin_n", "outp", "outn", "yp", "yn", "n4"),
    }
    p_functions = {
        "main": ("gmin_p", "outp", "outn", "inn", "inp", "p1"),
        "copy": ("gmin_p", "yp", "yn", "inp", "inn", "p2"),
        "diode": ("gmin_pd", "yp", "yn", "yp", "yn", "p3"),
        "cross": ("gmin_p", "outp", "outn", "yp", "yn", "p4"),
    }

    def row(kind, functions, table, segments, dummy):
        sequence, nets = [], []
        for name in functions:
            part, part_nets = _stacked(devices, kind, table[name], segments)
            sequence += part
            nets += part_nets
        rail = "vss" if kind == "n" else "vreg"
        members = [_split(devices, dummy, rail, rail, rail)]
        members += [_split(devices, size, source, drain, gate) for size, source, drain, gate in _mirror(sequence)]
        members += [_split(devices, dummy, rail, rail, rail)]
        return (kind, members, nets)

    diode = row("n", ["diode"], n_functions, 5, "gmin_ndummy")
    cross = row("n", ["cross"], n_functions, 5, "gmin_ndummy")
    main = row("n", ["main"], n_functions, 5, "gmin_ndummy")
    copy = row("n", ["copy"], n_functions, 5, "gmin_ndummy")
    p_in = row("p", ["main", "copy"], p_functions, 2, "gmin_pdummy")
    p_y = row("p", ["diode", "cross"], p_functions, 2, "gmin_pdummy")
    width = _width([diode, cross, main, copy, p_in, p_y])
    half = width / 2

    builder.tie("vss", 0.0, 1, -half, half)
    top = _pair(builder, 0.0, diode, cross, ["yp", "yn"], width)
    builder.tie("vss", top, -1, -half, half)
    top = _pair(builder, top + RAIL, main, copy, ["inn", "inp"], width)
    builder.tie("vss", top, -1, -half, half)
    base = top + 2 * RAIL + 1.0
    builder.tie("vreg", base, 1, -half, half)
    top = _pair(builder, base, p_in, p_y, ["inp", "inn", "yp", "yn"], width)
    builder.tie("vreg", top, -1, -half, half)
    return ["vss", "inp", "outp", "yp", "yn", "outn", "inn", "vreg"]


def main():
    out = ROOT / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    devices = pcells.devices(DEVICES, "gm")
    for master in devices.values():
        master.remove(*master.labels)
    cells = sys.argv[1:] or ["nicaf_gm", "nicaf_cml_in", "nicaf_cml1", "nicaf_gm_in"]
    for name in cells:
        layout_cell, pins = draw(name, devices)
        top = gdstk.Cell(name)
        top.add(gdstk.Reference(layout_cell))
        for net, (x0, y0, x1, y1) in pins.items():
            top.add(gdstk.Label(net, ((x0 + x1) / 2, y1 - 1.0), layer=METAL3_TEXT[0], texttype=METAL3_TEXT[1]))
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(top, *top.dependencies(True))
        library.write_gds(str(out / f"{name}.gds"))
        (bx0, by0), (bx1, by1) = layout_cell.bounding_box()
        print(f"{name}: {bx1 - bx0:.2f} x {by1 - by0:.2f} um")


if __name__ == "__main__":
    main()
