#!/usr/bin/env python3
"""Write a Yosys JSON gate netlist as a SPICE subcircuit on the kit's standard cells."""
import argparse
import json
import sys
from collections import Counter
from pathlib import Path

SUPPLY = {"VDD": "vdd", "VSS": "vss"}


def fail(message):
    sys.exit(f"spice_netlist: {message}")


def cell_pins(spice_path):
    pins = {}
    for line in spice_path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    if not pins:
        fail(f"no .subckt found in {spice_path}")
    return pins


def port_nets(module):
    names = {}
    order = []
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            net = f"{name}{index}" if len(bits) > 1 else name
            if not isinstance(bit, int):
                fail(f"port {net} is tied to constant {bit!r}")
            if bit in names:
                fail(f"port {net} is shorted to port {names[bit]}")
            names[bit] = net
            order.append((net, port["direction"], bit))
    return names, order


def netlist(design, top, pins):
    module = design["modules"].get(top)
    if module is None:
        fail(f"module {top} not in the Yosys netlist")
    names, order = port_nets(module)
    if set(names.values()) & set(SUPPLY.values()):
        fail("a port is named like a supply")

    def net(bit):
        if not isinstance(bit, int):
            fail(f"a cell pin is tied to constant {bit!r}, which needs a tie cell")
        return names.get(bit, f"n{bit}")

    drivers = {}
    lines = []
    types = Counter()
    for number, cell in enumerate(module["cells"].values()):
        kind = cell["type"]
        if kind not in pins:
            fail(f"cell type {kind} is not a kit cell")
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None or len(bits) != 1:
                fail(f"pin {pin} of a {kind} is not connected to one net")
            nodes.append(net(bits[0]))
            if cell.get("port_directions", {}).get(pin) == "output":
                drivers[bits[0]] = kind
        lines.append(f"X{number} " + " ".join(nodes) + f" {kind}")
        types[kind] += 1

    # outputs need a driving cell, inputs none
    for net_name, direction, bit in order:
        if direction == "output" and bit not in drivers:
            fail(f"output {net_name} is not driven by a cell")
        if direction == "input" and bit in drivers:
            fail(f"input {net_name} is driven by a {drivers[bit]}")

    ports = [net_name for net_name, _, _ in order] + list(SUPPLY.values())
    text = [f"* {top} gate netlist, generated from the RTL by Yosys",
            f".subckt {top} " + " ".join(ports)]
    text += lines
    text += [f".ends {top}", ""]
    return "\n".join(text), types, ports


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", type=Path)
    parser.add_argument("cells", type=Path, help="the kit's standard-cell SPICE file")
    parser.add_argument("output", type=Path)
    parser.add_argument("--top", default="nicaf_ctrl")
    args = parser.parse_args()

    for path in (args.json, args.cells):
        if not path.is_file():
            fail(f"missing file {path}")
    design = json.loads(args.json.read_text())
    text, types, ports = netlist(design, args.top, cell_pins(args.cells))
    args.output.write_text(text)

    print(f"{args.output}: {sum(types.values())} cells")
    for kind, count in sorted(types.items()):
        print(f"  {count:3d} {kind}")
    print("ports: " + " ".join(ports))


if __name__ == "__main__":
    main()
