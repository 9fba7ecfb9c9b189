#!/usr/bin/env python3
"""Magic's netlist of a drawn block with the fingers of each schematic device merged into one device."""
import argparse
import json
import math
import re
import shlex
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure  # noqa: E402

MOS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
PASSIVES = {"cap_cmim", "cap_rfcmim", "rppd", "rhigh", "rsil"}

# a finger's gate corner sits on its PCell's active edge
EDGE_TOLERANCE = 0.01
WIDTH_TOLERANCE = 0.01


class MergeError(Exception):
    pass


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    params: dict
    line: str


@dataclass
class Finger:
    element: Element
    device: str = None


@dataclass
class Device:
    path: str
    model: str
    nets: dict
    width: float
    length: float


def number(word, where):
    try:
        return measure.spice_number(word)
    except measure.MeasureError as error:
        raise MergeError(f"{where}: {error}") from None


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MergeError(f"no file {path}")
    return path.read_text()


# SPICE

def element(words, where):
    """An X card: nodes, model and parameters."""
    plain = [word for word in words[1:] if "=" not in word]
    pairs = [word.split("=", 1) for word in words[1:] if "=" in word]
    if len(plain) < 2 or any(not key or not value for key, value in pairs):
        raise MergeError(f"{where}: cannot read {' '.join(words)!r}")
    params = {key.lower(): value for key, value in pairs}
    return Element(words[0], [node.lower() for node in plain[:-1]], plain[-1].lower(), params, " ".join(words))


def subcircuits(path):
    """{name: (ports, elements, other cards)} of one SPICE file."""
    try:
        found = measure.subcircuits(read(path), str(path))
    except measure.MeasureError as error:
        raise MergeError(str(error)) from None
    return {name: (ports, [element(words, f"{path}:{line}") for line, words in xs], others)
            for name, (ports, xs, others) in found.items()}


def schematic(path, cell):
    """The flattened schematic's MOS devices, {lower-case path: Device}, and its count of every other kit device."""
    folder = Path(path).parent
    library = {}

    def subcircuit(name, source):
        if name not in library:
            library.update(subcircuits(source))
        if name not in library:
            raise MergeError(f"{source} has no .subckt {name}")
        return library[name]

    devices, others = {}, defaultdict(int)

    def walk(name, source, prefix, net_of, trail):
        for one in subcircuit(name, source)[1]:
            nets = [net_of.get(node, f"{trail}{node}") for node in one.nodes]
            here = f"{prefix}{one.name}"
            if one.model in MOS:
                if len(nets) != 4:
                    raise MergeError(f"{source}: {one.name} has {len(nets)} nodes, a MOS has four")
                where = f"{source}: {one.name}"
                width = number(one.params.get("w", ""), where)
                length = number(one.params.get("l", ""), where)
                devices[here.lower()] = Device(here, one.model, dict(zip("dgsb", nets)), width, length)
            elif (folder / f"{one.model}.sp").is_file() or one.model in library:
                inner = subcircuit(one.model, folder / f"{one.model}.sp")
                if len(inner[0]) != len(nets):
                    raise MergeError(f"{source}: {one.name} has {len(nets)} nodes, {one.model} has {len(inner[0])} ports")
                walk(one.model, folder / f"{one.model}.sp", f"{here}/", dict(zip(inner[0], nets)),
                     f"{trail}{one.name.lower()}_")
            elif one.model in PASSIVES:
                others[one.model] += 1
            else:
                raise MergeError(f"{source}: {one.name} is a {one.model}, which is no kit device and has no "
                                 f"subcircuit in {folder}")

    ports = subcircuit(cell, path)[0]
    walk(cell, path, "", {port: port for port in ports}, "")
    if not devices:
        raise MergeError(f"{path}: {cell} holds no MOS device")
    return devices, dict(others)


# Magic's .ext

@dataclass
class Located:
    """A MOS of Magic's .ext: gate corner in um, sizes in m, and each terminal as (node, area, perimeter)."""
    model: str
    x: float
    y: float
    width: float
    length: float
    body: str
    gate: str
    terminals: tuple
    device: str = None


def attributes(word, unit, where):
    if word == "0":
        return 0.0, 0.0
    match = re.fullmatch(r"(\d+),(\d+)", word)
    if not match:
        raise MergeError(f"{where}: {word!r} is not an area and a perimeter")
    return int(match[1]) * (unit * 1e-6) ** 2, int(match[2]) * unit * 1e-6


def ext_devices(path):
    """Every MOS of Magic's .ext, and the count of every other device's model."""
    unit, found, others = None, [], defaultdict(int)
    for line, text in enumerate(read(path).splitlines(), 1):
        where = f"{path}:{line}"
        try:
            words = shlex.split(text)
        except ValueError:
            raise MergeError(f"{where}: cannot read {text!r}") from None
        if words[:1] == ["scale"]:
            if len(words) != 4:
                raise MergeError(f"{where}: cannot read the scale")
            # the length scale is in centimicrons per internal unit
            unit = number(words[3], where) * 0.01
        if words[:1] != ["device"]:
            continue
        if len(words) < 8:
            raise MergeError(f"{where}: cannot read {text!r}")
        if words[2] not in MOS:
            others[words[2]] += 1
            continue
        if unit is None:
            raise MergeError(f"{path}: a device comes before the scale")
        params, rest = {}, words[7:]
        while rest and "=" in rest[0]:
            key, value = rest.pop(0).split("=", 1)
            params[key] = number(value, where) * unit * 1e-6
        # substrate, then the gate and two terminals, each as node, length and attributes
        if len(rest) != 10 or "w" not in params or "l" not in params:
            raise MergeError(f"{where}: a MOS needs w, l, a substrate, a gate and two terminals")
        x, y = number(words[3], where) * unit, number(words[4], where) * unit
        terminals = tuple((node, *attributes(word, unit, where)) for node, word in ((rest[4], rest[6]), (rest[7], rest[9])))
        found.append(Located(words[2], x, y, params["w"], params["l"], rest[0], rest[1], terminals))
    if unit is None:
        raise MergeError(f"{path}: no scale line, so not a Magic extraction")
    return found, dict(others)


# the netlists

def netlist(path, cell):
    ports_elements = subcircuits(path)
    if cell not in ports_elements:
        raise MergeError(f"{path} has no .subckt {cell}")
    return ports_elements[cell]


def node_names(raw, named):
    """Magic's node names in signoff's netlist: the two list the same devices in the same order."""
    if len(raw) != len(named):
        raise MergeError(f"Magic's netlist has {len(raw)} devices and signoff's {len(named)}")
    names = {}
    for first, second in zip(raw, named):
        same = {key: value for key, value in second.params.items() if key != "pre_layout"}
        if (first.name, first.model, first.params) != (second.name, second.model, same) or \
                len(first.nodes) != len(second.nodes):
            raise MergeError(f"Magic's {first.name} and signoff's {second.name} are not the same device")
        for node, net in zip(first.nodes, second.nodes):
            if names.setdefault(node, net) != net:
                raise MergeError(f"Magic's node {node} is both {names[node]} and {net} in signoff's netlist")
    return names


def placements(path, cell):
    try:
        record = json.loads(read(path))
        boxes = [(entry["device"], entry["kind"], tuple(float(value) for value in entry["box"]))
                 for entry in record["devices"]]
    except (ValueError, KeyError, TypeError) as error:
        raise MergeError(f"{path}: not a record of placed devices ({error})") from None
    if record.get("cell", "").lower() != cell or record.get("unit") != "um":
        raise MergeError(f"{path}: a record of {record.get('cell')} in {record.get('unit')}, not of {cell} in um")
    if any(len(box) != 4 or box[0] >= box[2] or box[1] >= box[3] for _, _, box in boxes):
        raise MergeError(f"{path}: a box is not x0 y0 x1 y1")
    return boxes


def placed(boxes, model, x, y):
    """The record that holds the gate corner at (x, y)."""
    hits = [(name, kind) for name, kind, (x0, y0, x1, y1) in boxes
            if x0 - EDGE_TOLERANCE <= x <= x1 + EDGE_TOLERANCE and y0 - EDGE_TOLERANCE <= y <= y1 + EDGE_TOLERANCE]
    if len(hits) != 1:
        raise MergeError(f"the {model} finger at ({x:.3f}, {y:.3f}) um lies in {len(hits)} placed devices, not one")
    name, kind = hits[0]
    if kind != MOS[model]:
        raise MergeError(f"the {model} finger at ({x:.3f}, {y:.3f}) um lies in an {kind}MOS PCell")
    return name


# merging

def size_key(model, width, length, gate, body, terminals):
    return (model, round(width * 1e9), round(length * 1e9), gate, body, tuple(sorted(terminals)))


def same_junctions(first, second):
    return all(a[0] == b[0] and math.isclose(a[1], b[1], rel_tol=1e-3, abs_tol=1e-16)
               and math.isclose(a[2], b[2], rel_tol=1e-3, abs_tol=1e-10)
               for a, b in zip(sorted(first), sorted(second)))


def junctions(one):
    ad, as_, pd, ps = areas(one)
    return ((one.nodes[0], ad, pd), (one.nodes[2], as_, ps))


def assign(fingers, located, names):
    """Give each finger of signoff's netlist the schematic device of the Magic device that it is.

    Fingers of one size on the same nets are told apart by their junctions where they belong to
    different devices. Fingers that are the same in every value are interchangeable.
    """
    groups = defaultdict(list)
    for one in located:
        nets = [names.get(node) for node in (one.body, one.gate, *(terminal[0] for terminal in one.terminals))]
        if None in nets:
            raise MergeError(f"the {one.model} at ({one.x:.3f}, {one.y:.3f}) um has a node that signoff's netlist lacks")
        one.terminals = tuple((net, *terminal[1:]) for net, terminal in zip(nets[2:], one.terminals))
        groups[size_key(one.model, one.width, one.length, nets[1], nets[0], nets[2:])].append(one)
    members = defaultdict(list)
    for finger in fingers:
        one = finger.element
        key = size_key(one.model, number(one.params.get("w", ""), one.name), number(one.params.get("l", ""), one.name),
                       one.nodes[1], one.nodes[3], (one.nodes[0], one.nodes[2]))
        members[key].append(finger)
    for key in groups.keys() | members.keys():
        devices, group = groups.get(key, []), members.get(key, [])
        where = f"{key[0]} on gate {key[3]} and {' and '.join(key[5])}"
        if len(devices) != len(group):
            raise MergeError(f"{len(group)} fingers of signoff's netlist and {len(devices)} of Magic's .ext are {where}")
        if len({one.device for one in devices}) == 1:
            for finger in group:
                finger.device = devices[0].device
            continue
        left = list(devices)
        for finger in group:
            match = next((one for one in left if same_junctions(one.terminals, junctions(finger.element))), None)
            if match is None:
                raise MergeError(f"{finger.element.name} ({where}) matches no finger of Magic's .ext by its junctions, "
                                 f"so it cannot be given to one of {', '.join(sorted(str(one.device) for one in devices))}")
            left.remove(match)
            finger.device = match.device


def areas(one):
    return tuple(number(one.params.get(key, "0"), one.name) for key in ("ad", "as", "pd", "ps"))


def merged(device, fingers):
    """One device line for the fingers of a schematic device."""
    name = re.sub(r"\W", "_", device.path)
    nets = device.nets
    widths = {number(f.element.params["w"], f.element.name) for f in fingers}
    lengths = {number(f.element.params["l"], f.element.name) for f in fingers}
    if max(widths) - min(widths) > 1e-12:
        raise MergeError(f"{device.path} has fingers of unequal widths ({', '.join(f'{w * 1e6:g}' for w in sorted(widths))} um)")
    if max(lengths) - min(lengths) > 1e-12:
        raise MergeError(f"{device.path} has fingers of unequal lengths")
    width, length = widths.pop() * len(fingers), lengths.pop()
    if abs(width / device.width - 1) > WIDTH_TOLERANCE or abs(length / device.length - 1) > WIDTH_TOLERANCE:
        raise MergeError(f"{device.path} is {width * 1e6:g} um by {length * 1e6:g} um in {len(fingers)} fingers, "
                         f"where the schematic has {device.width * 1e6:g} um by {device.length * 1e6:g} um")
    totals = dict.fromkeys(("ad", "as", "pd", "ps"), 0.0)
    for finger in fingers:
        one = finger.element
        drain, gate, source, body = one.nodes
        if gate != nets["g"] or body != nets["b"] or {drain, source} != {nets["d"], nets["s"]}:
            raise MergeError(f"{one.name}, a finger of {device.path}, is on {' '.join(one.nodes)} where the "
                             f"schematic has {' '.join(nets[key] for key in 'dgsb')}")
        ad, as_, pd, ps = areas(one)
        if drain != nets["d"]:
            ad, as_, pd, ps = as_, ad, ps, pd
        totals["ad"] += ad
        totals["as"] += as_
        totals["pd"] += pd
        totals["ps"] += ps
    return (f"{name} {nets['d']} {nets['g']} {nets['s']} {nets['b']} {device.model} "
            f"ad={totals['ad'] * 1e12:.6g}p pd={totals['pd'] * 1e6:.6g}u as={totals['as'] * 1e12:.6g}p "
            f"ps={totals['ps'] * 1e6:.6g}u w={width * 1e6:.6g}u l={length * 1e6:.6g}u ng={len(fingers)} pre_layout=0")


def merge(cell, netlist_path, ext_path, magic_path, devices_path, schematic_path):
    """The merged netlist's text and a line that sums it up."""
    cell = cell.lower()
    wanted, wanted_others = schematic(schematic_path, cell)
    ports, named, rest = netlist(netlist_path, cell)
    magic = subcircuits(magic_path)
    if len(magic) != 1:
        raise MergeError(f"{magic_path} holds {len(magic)} subcircuits, where Magic writes one flat cell")
    names = node_names(next(iter(magic.values()))[1], named)
    boxes = placements(devices_path, cell)
    located, found_others = ext_devices(ext_path)
    if found_others != wanted_others:
        raise MergeError(f"the extraction holds {found_others} where the schematic holds {wanted_others}")
    for one in located:
        one.device = placed(boxes, one.model, one.x, one.y)
    fingers = [Finger(one) for one in named if one.model in MOS]
    assign(fingers, located, names)

    by_device, dummies = defaultdict(list), 0
    for finger in fingers:
        if finger.device is None:
            if len(set(finger.element.nodes)) != 1:
                raise MergeError(f"{finger.element.name} lies in a dummy but is on {' '.join(finger.element.nodes)}")
            dummies += 1
            continue
        key = finger.device.lower()
        if key not in wanted:
            raise MergeError(f"{finger.device} is placed in the layout but is not in the schematic")
        by_device[key].append(finger)
    missing = sorted(wanted[key].path for key in wanted.keys() - by_device.keys())
    if missing:
        raise MergeError(f"no finger was found for {', '.join(missing)}")

    lines = [f"* {cell}, Magic's extraction with the fingers of each schematic device merged",
             f".subckt {cell} {' '.join(ports)}"]
    lines += [merged(wanted[key], by_device[key]) for key in sorted(by_device, key=lambda key: wanted[key].path)]
    lines += [one.line for one in named if one.model not in MOS]
    lines += rest
    lines += [f".ends {cell}", ""]
    elements = [line.split()[0].lower() for line in lines[2:-2]]
    if len(set(elements)) != len(elements):
        raise MergeError("two elements of the merged netlist have the same name")
    capacitors = sum(1 for line in rest if line[0] in "Cc")
    summary = (f"{cell}: {len(fingers) - dummies} MOS fingers merged into {len(by_device)} devices, {dummies} dummies left out, "
               f"{len(named) - len(fingers)} other devices and {capacitors} wiring capacitors kept")
    return "\n".join(lines), summary


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("--netlist", required=True, help="signoff's extracted netlist, with the schematic's net names")
    parser.add_argument("--ext", required=True, help="Magic's .ext of the same run")
    parser.add_argument("--magic", required=True, help="Magic's own netlist of the same run")
    parser.add_argument("--devices", required=True, help="the layout script's record of placed devices")
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        text, summary = merge(args.cell, args.netlist, args.ext, args.magic, args.devices, args.schematic)
    except MergeError as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"{summary}, written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
