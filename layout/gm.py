"""Transconductor and common-mode load cells of nicaf_bq1, drawn from the kit's MOS PCells."""
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pcells  # noqa: E402
from layers import ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, TEXT, VIA1, VIA2  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

POLY = GATPOLY
METAL3_TEXT = (METAL3[0], TEXT)

# tracks, ties and spacing between device actives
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


# Every device is drawn as two parallel halves, so that a matched pair can be
# placed about a common centre.
DEVICES = {
    "gm_n": _nmos("5u", "1"),
    "gm_nd": _nmos("4.75u", "1"),
    "gm_p": _pmos("15u", "3"),
    "gm_pd": _pmos("14.25u", "3"),
    "gm_pdummy": _pmos("5u", "1"),
    "cmli_na": _nmos("1.25u", "1"),
    "cmli_nb": _nmos("2.75u", "1"),
    "cmli_pa": _pmos("3.75u", "1"),
    "cmli_pb": _pmos("8.25u", "2"),
    "cml1_na": _nmos("0.95u", "1"),
    "cml1_nb": _nmos("1.65u", "1"),
    "cml1_pa": _pmos("2.85u", "1"),
    "cml1_pb": _pmos("4.95u", "1"),
    "gmin_nm": _nmos("47.52u", "9"),
    "gmin_nc": _nmos("64.675u", "13"),
    "gmin_nd": _nmos("44.955u", "9"),
    "gmin_nx": _nmos("36.96u", "7"),
    "gmin_pm": _pmos("45.75u", "9"),
    "gmin_pc": _pmos("80u", "16"),
    "gmin_pd": _pmos("51.9u", "10"),
    "gmin_px": _pmos("30.5u", "6"),
    "gmin_ndummy": _nmos("5.28u", "1"),
    "gmin_pdummy": _pmos("5.08u", "1"),
}


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


class Device:
    """One PCell instance with the geometry that the wiring needs, and the schematic device it is part of."""

    def __init__(self, master, source, drain, gate, name=None):
        self.master = master
        self.nets = (source, drain, gate)
        self.name = name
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


class Row:
    """Devices in a line, gate bars on one side (direction +1 is up) and a tie rail on the other."""

    def __init__(self, kind, devices, track_nets):
        self.kind = kind
        self.devices = devices
        self.track_nets = track_nets
        self.rail_net = "vss" if kind == "n" else "vreg"
        self.positions = None

    @property
    def length(self):
        return sum(d.width for d in self.devices) + GAP * (len(self.devices) - 1)

    def contiguous(self):
        x = -self.length / 2
        self.positions = []
        for device in self.devices:
            self.positions.append(x)
            x += device.width + GAP

    def pitch(self):
        # spread the tracks over the active where there is room, to cut their coupling
        if len(self.track_nets) < 2:
            return PITCH
        height = min(d.height for d in self.devices)
        return snap(max(PITCH, (height - 0.8) / (len(self.track_nets) - 1)))

    def depth(self):
        margin = 0.45 if self.kind == "n" else 0.75
        deepest = max(d.height for d in self.devices)
        return max(deepest + margin, 0.4 + self.pitch() * (len(self.track_nets) - 1) + 0.445)

    def span(self):
        return self.positions[0], self.positions[-1] + self.devices[-1].width


class Builder:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.tracks = {}
        self.rails = []
        self.stubs = []
        self.placed = []

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer[0], datatype=layer[1]))

    def box(self, layer, xc, yc, width, height):
        xc = snap(xc)
        yc = snap(yc)
        self.rect(layer, xc - width / 2, yc - height / 2, xc + width / 2, yc + height / 2)

    def via1(self, net, x, y):
        self.box(VIA1, x, y, VIA, VIA)
        self.box(METAL1, x, y, 0.21, 0.29)
        self.tracks.setdefault((net, snap(y)), []).append(x)

    # rows of devices

    def row(self, row, direction, bar_edge, gate_tracks):
        """Place a row with its active edges on bar_edge and wire it to its tracks; return the rail edge."""
        if row.positions is None:
            row.contiguous()
        for device, x in zip(row.devices, row.positions):
            device.x = snap(x - device.ax0)
            device.y = snap(bar_edge - device.ay1) if direction > 0 else snap(bar_edge - device.ay0)
            self.cell.add(gdstk.Reference(device.master, (device.x, device.y)))
            self.placed.append((device.name, row.kind, (device.x + device.ax0, device.y + device.ay0,
                                                        device.x + device.ax1, device.y + device.ay1)))

        # drain tracks, away from the gate bars
        pitch = row.pitch()
        tracks = {net: snap(bar_edge - direction * (0.4 + pitch * k)) for k, net in enumerate(row.track_nets)}
        rail_edge = bar_edge - direction * row.depth()

        for device in row.devices:
            source, drain, gate = device.nets
            for index, xs in enumerate(device.strips):
                net = source if index % 2 == 0 else drain
                x = device.x + xs
                y0 = device.y + device.ay0
                y1 = device.y + device.ay1
                if net == row.rail_net:
                    if direction > 0:
                        self.rect(METAL1, x - 0.08, rail_edge, x + 0.08, y1)
                    else:
                        self.rect(METAL1, x - 0.08, y0, x + 0.08, rail_edge)
                    continue
                y = tracks[net]
                self.via1(net, x, y)
                self.rect(METAL1, x - 0.08, min(y0, y), x + 0.08, max(y1, y))
            self.gate(device, direction, bar_edge, row.rail_net, gate_tracks)
        return rail_edge

    def gate(self, device, direction, bar_edge, rail_net, gate_tracks):
        gate = device.nets[2]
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
            # dummy, gate tied to its own source strip
            xs = device.x + device.strips[0]
            self.rect(METAL1, xs - 0.08, bar_edge - direction * 0.1, left, centre + direction * 0.13)
            low, high = sorted((bar_edge - direction * 0.1, centre + direction * 0.13))
            self.stubs.append((xs - 0.08, low, right, high))
            return

        # Stubs from the bars of both rows meet in one channel, so each stub takes the
        # free place nearest its device's centre.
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
            raise SystemExit(f"gm: no room for a gate stub on {gate}")
        self.stubs.append((x - 0.105, y0, x + 0.105, y1))
        self.stubs.append((min(left, x - 0.105), centre - 0.13, max(right, x + 0.105), centre + 0.13))
        self.rect(METAL1, x - 0.105, y0, x + 0.105, y1)
        self.rect(METAL1, min(left, x - 0.105), centre - 0.13, max(right, x + 0.105), centre + 0.13)
        self.via1(gate, x, y)

    def channel(self, lower, upper, base, gate_nets, spacing):
        """Lower row with bars up, the gate tracks, upper row with bars down; return the top rail edge."""
        lower_edge = base + lower.depth()
        bar = lower_edge + 0.37
        gates = {net: snap(bar + 0.54 + spacing * k) for k, net in enumerate(gate_nets)}
        upper_edge = bar + 0.54 * 2 + spacing * (len(gate_nets) - 1) + 0.37
        self.row(lower, 1, lower_edge, gates)
        top = self.row(upper, -1, upper_edge, gates)
        self.wells(lower, base, lower_edge, 1)
        self.wells(upper, top, upper_edge, -1)
        return top

    def wells(self, row, rail_edge, bar_edge, direction):
        if row.kind != "p":
            return
        x0, x1 = row.span()
        y0, y1 = sorted((rail_edge, bar_edge + direction * 0.31))
        self.rect(NWELL, x0 - 0.4, y0, x1 + 0.4, y1)
        y0, y1 = sorted((rail_edge + direction * 0.35, bar_edge + direction * 0.3))
        self.rect(PSD, x0 - 0.2, y0, x1 + 0.2, y1)

    # ties

    def tie(self, net, y0, x0, x1):
        """A tie rail from y0 up, on Activ, Metal1 and Metal2."""
        y1 = y0 + RAIL
        self.rect(ACTIV, x0, y0, x1, y1)
        self.rect(METAL1, x0, y0, x1, y1)
        if net == "vss":
            self.rect(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        else:
            self.rect(NWELL, x0 - 0.4, y0 - 0.4, x1 + 0.4, y1 + 0.4)
        yc = (y0 + y1) / 2
        count = int((x1 - x0 - 0.3) / 0.36) + 1
        start = (x0 + x1) / 2 - (count - 1) * 0.36 / 2
        for k in range(count):
            self.box(CONT, start + 0.36 * k, yc, 0.16, 0.16)
        self.rails.append((net, yc))
        return y1

    # pins

    def finish(self, pin_order):
        """Shift to the origin, place the Metal3 pins near their nets and run the tracks to them.

        Returns the cell, its pins and its placed devices as (schematic name, n or p, active box).
        """
        widths = {net: SUPPLY_PIN_WIDTH if net in ("vss", "vreg") else PIN_WIDTH for net in pin_order}
        least = sum(widths.values()) + PIN_SPACE * (len(pin_order) - 1) + 1.0
        (bx0, by0), (bx1, by1) = self.cell.bounding_box()
        width = snap(max(bx1 - bx0 + 1.0, least))
        height = snap(by1 - by0 + 1.0)
        dx = snap((width - (bx1 - bx0)) / 2 - bx0)
        dy = snap(0.5 - by0)
        self.cell.flatten()
        self.cell.remove(*self.cell.labels)
        for polygon in self.cell.polygons:
            polygon.translate(dx, dy)
        tracks = {(net, snap(y + dy)): [snap(x + dx) for x in xs] for (net, y), xs in self.tracks.items()}

        # pins in the order of their nets' centres, pushed apart to the pin spacing
        def centre(net):
            if net == "vss":
                return -1.0
            if net == "vreg":
                return width + 1.0
            xs = [x for (name, _), points in tracks.items() if name == net for x in points]
            return sum(xs) / len(xs)

        def place(net):
            if net in ("vss", "vreg"):
                return (centre(net), 0)
            return (snap((centre(net) + centre(partner(net))) / 2), net.endswith("n"))

        order = sorted(pin_order, key=place)
        left = {}
        edge = 0.5 - PIN_SPACE
        for net in order:
            left[net] = max(centre(net) - widths[net] / 2, edge + PIN_SPACE)
            edge = left[net] + widths[net]
        edge = width - 0.5 + PIN_SPACE
        for net in reversed(order):
            left[net] = min(left[net], edge - PIN_SPACE - widths[net])
            edge = left[net]
        pins = {}
        for net in pin_order:
            x0 = snap(left[net])
            x1 = snap(x0 + widths[net])
            pins[net] = (x0, 0.0, x1, height)
            self.rect(METAL3, x0, 0.0, x1, height)

        # Each track runs over the span of its own vias and pin and of its partner's on the
        # other side, so that the outp and outn sides see the same length of wire.
        spans = {}
        for (net, y), xs in tracks.items():
            ends = xs + ([pins[net][0], pins[net][2]] if net in pins else [])
            spans[(net, y)] = (min(ends), max(ends))
        for (net, y), xs in tracks.items():
            twins = [key for key in spans if key[0] == partner(net)]
            twin = min(twins, key=lambda key: abs(key[1] - y))
            x0 = min(spans[(net, y)][0], spans[twin][0])
            x1 = max(spans[(net, y)][1], spans[twin][1])
            self.rect(METAL2, x0 - 0.2, y - TRACK / 2, x1 + 0.2, y + TRACK / 2)
            if net in pins:
                self.landing(pins[net], y)
        for net, y in self.rails:
            y += dy
            self.rect(METAL1, 0.3, y - RAIL / 2, width - 0.3, y + RAIL / 2)
            self.rect(METAL2, 0.3, y - RAIL / 2, width - 0.3, y + RAIL / 2)
            count = int((width - 1.0) / 0.5) + 1
            for k in range(count):
                self.box(VIA1, width / 2 + (k - (count - 1) / 2) * 0.5, y, VIA, VIA)
            self.landing(pins[net], y)
        placed = [(name, kind, (x0 + dx, y0 + dy, x1 + dx, y1 + dy)) for name, kind, (x0, y0, x1, y1) in self.placed]
        return self.cell, pins, placed

    def landing(self, pin, y):
        x0, _, x1, _ = pin
        count = int((x1 - x0 - 0.19 - 0.2) / 0.5) + 1
        for k in range(count):
            self.box(VIA2, (x0 + x1) / 2 + (k - (count - 1) / 2) * 0.5, y, VIA, VIA)


def partner(net):
    """The same node on the other side: outp and outn, ap and an, n1p2 and n1n2."""
    swap = {"p": "n", "n": "p"}
    if len(net) == 4 and net[0] in "np" and net[1].isdigit():
        return net[:2] + swap[net[2]] + net[3:]
    return net[:-1] + swap[net[-1]]


# cell recipes

def _device(devices, name, source, drain, gate, schematic):
    return Device(devices[name], source, drain, gate, schematic)


def _dummy(devices, name, rail):
    return Device(devices[name], rail, rail, rail)


def _gm(builder, devices):
    # (NMOS, PMOS, outp side drain, outn side drain, outp side gate, outn side gate, schematic number)
    functions = [
        ("gm_n", "gm_p", "outp", "outn", "inn", "inp", 1),
        ("gm_n", "gm_p", "outp", "outn", "yp", "yn", 4),
        ("gm_nd", "gm_pd", "yp", "yn", "yp", "yn", 3),
        ("gm_n", "gm_p", "yp", "yn", "inp", "inn", 2),
    ]

    # NMOS halves p n n p in one row; PMOS halves p n over n p in two rows
    nmos = [_dummy(devices, "gm_n", "vss")]
    lower = [_dummy(devices, "gm_pdummy", "vreg")]
    upper = [_dummy(devices, "gm_pdummy", "vreg")]
    for n_size, p_size, out_p, out_n, gate_p, gate_n, number in functions:
        p_side = ("p", out_p, gate_p)
        n_side = ("n", out_n, gate_n)
        for side, drain, gate in (p_side, n_side, n_side, p_side):
            nmos.append(_device(devices, n_size, "vss", drain, gate, f"XMn{number}{side}"))
        for row, sides in ((lower, (p_side, n_side)), (upper, (n_side, p_side))):
            for side, drain, gate in sides:
                row.append(_device(devices, p_size, "vreg", drain, gate, f"XMp{number}{side}"))
    nmos.append(_dummy(devices, "gm_n", "vss"))
    lower.append(_dummy(devices, "gm_pdummy", "vreg"))
    upper.append(_dummy(devices, "gm_pdummy", "vreg"))

    # The track next to the gate bars sees the gates, the one next to the rail the supply, so the
    # middle row takes its tracks in the opposite order.
    n_row = Row("n", nmos, ["outp", "yp", "yn", "outn"])
    p_lower = Row("p", lower, ["outn", "yn", "yp", "outp"])
    p_upper = Row("p", upper, ["outp", "yp", "yn", "outn"])

    # each NMOS group of four under its two PMOS halves, at one pitch along the row
    p_lower.contiguous()
    p_upper.contiguous()
    pitch = (p_lower.devices[1].width + GAP) / 2
    middle = p_lower.positions[1] + p_lower.devices[1].width + GAP / 2
    n_row.positions = [snap(middle + (k - 2.5) * pitch - nmos[k].width / 2) for k in range(len(nmos))]
    width = max(p_lower.length, n_row.span()[1] - n_row.span()[0])
    top = builder.tie("vss", 0.0, -width / 2, width / 2)
    top = builder.channel(n_row, p_lower, top, ["inp", "yp", "yn", "inn"], 0.8)
    top = builder.tie("vreg", top, -width / 2, width / 2)
    edge = top + p_upper.depth()
    gates = {net: snap(edge + 0.37 + 0.54 + 0.8 * k) for k, net in enumerate(["inn", "yn", "yp", "inp"])}
    builder.row(p_upper, 1, edge, gates)
    builder.wells(p_upper, top, edge, 1)
    return ["vss", "inp", "outp", "yp", "yn", "outn", "inn", "vreg"]


def _load(builder, devices, prefix):
    # self pair outside, cross pair inside
    plan = [("a", "ap", "ap"), ("b", "ap", "an"), ("b", "an", "ap"), ("a", "an", "an")]
    rows = []
    for kind, rail in (("n", "vss"), ("p", "vreg")):
        members = [_dummy(devices, f"{prefix}{kind}a", rail)]
        members += [_device(devices, f"{prefix}{kind}{size}", rail, drain, gate, f"XM{kind}{size}{drain[-1]}")
                    for size, drain, gate in plan]
        members.append(_dummy(devices, f"{prefix}{kind}a", rail))
        rows.append(Row(kind, members, ["ap", "an"]))
    width = max(row.length for row in rows)
    top = builder.tie("vss", 0.0, -width / 2, width / 2)
    top = builder.channel(rows[0], rows[1], top, ["ap", "an"], 0.8)
    builder.tie("vreg", top, -width / 2, width / 2)
    return ["vss", "ap", "an", "vreg"]


def _quads(devices, kind, function, segments, reverse):
    """Halves of one function's series stack, p n n p for every segment, the top segment first."""
    size, out_p, out_n, gate_p, gate_n, prefix = function
    rail = "vss" if kind == "n" else "vreg"
    members = []
    for index in range(segments):
        sides = {}
        for side, out, gate in (("p", out_p, gate_p), ("n", out_n, gate_n)):
            drain = out if index == 0 else f"{prefix}{side}{index}"
            source = rail if index == segments - 1 else f"{prefix}{side}{index + 1}"
            sides[side] = (source, drain, gate)
        # the schematic names segments from a at the output to the rail (XMn1pa to XMn1pe)
        quad = [("p", sides["p"]), ("n", sides["n"]), ("n", sides["n"]), ("p", sides["p"])]
        members.append([_device(devices, size, *nets, f"XM{kind}{prefix[1]}{side}{chr(ord('a') + index)}")
                        for side, nets in quad])
    if reverse:
        members.reverse()
    nodes_p = [f"{prefix}p{k}" for k in range(1, segments)]
    nodes_n = [f"{prefix}n{k}" for k in range(segments - 1, 0, -1)]
    return [d for quad in members for d in quad], [out_p] + nodes_p, nodes_n + [out_n]


def _gm_in(builder, devices):
    # (size, outp side drain, outn side drain, outp side gate, outn side gate, node prefix)
    n_functions = {
        "main": ("gmin_nm", "outp", "outn", "inn", "inp", "n1"),
        "copy": ("gmin_nc", "yp", "yn", "inp", "inn", "n2"),
        "diode": ("gmin_nd", "yp", "yn", "yp", "yn", "n3"),
        "cross": ("gmin_nx", "outp", "outn", "yp", "yn", "n4"),
    }
    p_functions = {
        "main": ("gmin_pm", "outp", "outn", "inn", "inp", "p1"),
        "copy": ("gmin_pc", "yp", "yn", "inp", "inn", "p2"),
        "diode": ("gmin_pd", "yp", "yn", "yp", "yn", "p3"),
        "cross": ("gmin_px", "outp", "outn", "yp", "yn", "p4"),
    }

    # The outputs sit at the left end of every row and the copy nodes at the right.
    # Rows that carry the same node take their tracks in opposite orders, so that neither side
    # always gets the track next to the gate bars.
    def row(kind, parts, table, segments, dummy, flip):
        rail = "vss" if kind == "n" else "vreg"
        members, p_nets, n_nets = [_dummy(devices, dummy, rail)], [], []
        for name, reverse in parts:
            part, part_p, part_n = _quads(devices, kind, table[name], segments, reverse)
            members += part
            p_nets += part_p
            n_nets = part_n + n_nets
        members.append(_dummy(devices, dummy, rail))
        nets = p_nets + n_nets
        return Row(kind, members, nets[::-1] if flip else nets)

    diode = row("n", [("diode", True)], n_functions, 5, "gmin_ndummy", False)
    cross = row("n", [("cross", False)], n_functions, 7, "gmin_ndummy", False)
    main = row("n", [("main", False)], n_functions, 9, "gmin_ndummy", True)
    copy = row("n", [("copy", True)], n_functions, 7, "gmin_ndummy", True)
    p_in = row("p", [("main", False), ("copy", True)], p_functions, 3, "gmin_pdummy", False)
    p_y = row("p", [("cross", False), ("diode", True)], p_functions, 2, "gmin_pdummy", True)
    width = max(r.length for r in (diode, cross, main, copy, p_in, p_y))
    half = width / 2

    top = builder.tie("vss", 0.0, -half, half)
    top = builder.channel(diode, cross, top, ["yp", "yn"], 1.5)
    top = builder.tie("vss", top, -half, half)
    top = builder.channel(main, copy, top, ["inp", "inn"], 1.5)
    top = builder.tie("vss", top, -half, half)
    top = builder.tie("vreg", top + 1.0, -half, half)
    top = builder.channel(p_in, p_y, top, ["inn", "yn", "yp", "inp"], 0.8)
    builder.tie("vreg", top, -half, half)
    return ["vss", "inp", "outp", "yp", "yn", "outn", "inn", "vreg"]


RECIPES = {
    "nicaf_gm": _gm,
    "nicaf_gm_in": _gm_in,
    "nicaf_cml_in": lambda builder, devices: _load(builder, devices, "cmli_"),
    "nicaf_cml1": lambda builder, devices: _load(builder, devices, "cml1_"),
}


def draw(cell, devices):
    if cell not in RECIPES:
        raise SystemExit(f"gm: no cell {cell}")
    builder = Builder("bq1_" + cell.removeprefix("nicaf_"))
    pin_order = RECIPES[cell](builder, devices)
    return builder.finish(pin_order)


def main():
    out = ROOT / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    devices = pcells.devices(DEVICES, "gm")
    for name in sys.argv[1:] or list(RECIPES):
        layout_cell, pins, _ = draw(name, devices)
        top = gdstk.Cell(name)
        top.add(gdstk.Reference(layout_cell))
        for net, (x0, y0, x1, y1) in pins.items():
            top.add(gdstk.Label(net, ((x0 + x1) / 2, y1 - 1.0), layer=METAL3_TEXT[0], texttype=METAL3_TEXT[1]))
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(top, *top.dependencies(True))
        library.write_gds(str(out / f"{name}.gds"))
        height = max(pin[3] for pin in pins.values())
        (_, _), (right, _) = layout_cell.bounding_box()
        print(f"{name}: {right + 0.3:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main()
