"""Transconductor model: parameter fit from the cells at every code, and the model filter's netlist."""
import math
from dataclasses import replace

from nicaf_bench import CODES, ROOT, BenchError, DeckSearch, cell_bench_head, code_bits, printed_values, run_deck
import measure

OSDI = ROOT / "build" / "model" / "nicaf_gm.osdi"
BQ1_SCHEMATIC = ROOT / "cells" / "nicaf_bq1.sp"

# cells that the model stands in for, and whether their copy nodes are ports
CELLS = {"nicaf_gm": True, "nicaf_gm_in": True, "nicaf_gmh": False}
PARAMETERS = ["gm", "k2", "k3", "k11", "k21", "k12", "go2", "go3", "vm", "alpha", "gd", "cy", "go", "cin", "cout", "idd", "vrail", "gv", "mv",
              "gdd", "kx", "kv", "kxv"]

LOW_HZ = 100e3
HIGH_HZ = 10e6
VSAT = 0.8               # the model's default input swing at which an inverter's current is bounded
SWEEP_V = 0.1            # differential half range of the third-order fit
SWEEP_STEP = 0.01
OUTPUT_V = 0.1           # differential output half range, about what the filter's nodes swing
OUTPUT_STEP = 0.05

FIXTURE = """\
* inputs: common mode at the trip point, a differential source and a probe on each pin
Ecm cm 0 vm 0 1
Edp inpx cm vdiff 0 0.5
Edn innx cm vdiff 0 -0.5
Vdiff vdiff 0 dc 0 ac 0
Vip inp inpx dc 0 ac 0
Vin inn innx dc 0 ac 0

* outputs at the trip point, or moved differentially by vout
Eout om 0 vm 0 1
Eop outpx om vout 0 0.5
Eon outnx om vout 0 -0.5
Vout vout 0 dc 0
Vop outp outpx dc 0 ac 0
Von outn outnx dc 0 ac 0
Vrail vreg vcell 0
"""

# One block of analyses for each code. The AC sweeps have three points a decade apart,
# LOW_HZ to HIGH_HZ, and every figure is read by index, because a failed meas keeps its old value.
CODE_STEPS = """\
alter vcode0 dc = {bit0}
alter vcode1 dc = {bit1}
alter vcode2 dc = {bit2}
alter vcode3 dc = {bit3}
op
let c{code}_idd = i(vrail)
let c{code}_vm = v(vm)
let c{code}_vreg = v(vreg)
print c{code}_idd c{code}_vm c{code}_vreg

alter vdiff ac = 1
ac dec 1 {low:g} {high:g}
let idiff = (i(vop) - i(von))/2
let ratio = -v({copy})/v(inp)
let c{code}_gdiff = real(idiff[0])
let c{code}_alpha = real(ratio[0])
let c{code}_lag = -cph(ratio)[2]
print c{code}_gdiff c{code}_alpha c{code}_lag
alter vdiff ac = 0

alter vop ac = 1
ac dec 1 {low:g} {high:g}
let c{code}_go = -real(i(vop)[0])
let c{code}_cout = -imag(i(vop)[2])/(2*pi*{high:g})
print c{code}_go c{code}_cout
alter vop ac = 0

alter vip ac = 1
ac dec 1 {low:g} {high:g}
let c{code}_cin = -imag(i(vip)[2])/(2*pi*{high:g})
print c{code}_cin
alter vip ac = 0

dc vdiff {start:g} {stop:g} {step:g} vout {out_start:g} {out_stop:g} {out_step:g}
let idiff = (i(vop) - i(von))/2
let icm = (i(vop) + i(von))/2
let isup = i(vrail)
wrdata {name}_c{code:02d}.txt idiff icm isup
"""

PRINTED = ["idd", "vm", "vreg", "gdiff", "alpha", "lag", "go", "cout", "cin"]


def fit_deck(corner, cell, name):
    """Block bench of one cell with the real regulator and decoder, every code in one run."""
    ports = "inp inn outp outn yp yn vcell 0" if CELLS[cell] else "inp inn outp outn vcell 0"
    lines = cell_bench_head(corner, f"* {cell} model fit, {corner.name}", 0)
    lines += FIXTURE.splitlines()
    lines.append(f"Xdut {ports} {cell}")

    copy = "yp" if CELLS[cell] else "xdut.yp"
    control = []
    for code in range(CODES):
        bits = {f"bit{bit}": level * corner.vdd for bit, level in enumerate(code_bits(code))}
        control += CODE_STEPS.format(code=code, copy=copy, name=name, low=LOW_HZ, high=HIGH_HZ,
                                     start=-SWEEP_V, stop=SWEEP_V, step=SWEEP_STEP, out_start=-OUTPUT_V,
                                     out_stop=OUTPUT_V, out_step=OUTPUT_STEP, **bits).splitlines()
    return lines, control


def output_grid(points):
    """The outer sweep's output level of every point of a nested DC sweep, in ngspice's order."""
    levels = round(2 * OUTPUT_V / OUTPUT_STEP) + 1
    inputs = round(2 * SWEEP_V / SWEEP_STEP) + 1
    if points != levels * inputs:
        raise BenchError(f"the nested sweep has {points} points, {levels} x {inputs} were asked for")
    return [-OUTPUT_V + OUTPUT_STEP * (index // inputs) for index in range(points)]


def fit_cell(corner, cell):
    """Model parameters of one cell at each code, from its block run."""
    name = f"fit_{cell}"
    lines, control = fit_deck(corner, cell, name)
    log = run_deck(corner, name, lines, control)
    wanted = [f"c{code}_{item}" for code in range(CODES) for item in PRINTED]
    printed = printed_values(log, wanted, name)

    fits = []
    for code in range(CODES):
        value = {item: printed[f"c{code}_{item}"] for item in PRINTED}
        surface = measure.read_wrdata(corner.workdir / f"{name}_c{code:02d}.txt", ["v-sweep", "idiff", "icm", "isup"])
        outputs = output_grid(len(surface["v-sweep"]))
        terms = measure.cross_fit(surface["v-sweep"], outputs, surface["idiff"], SWEEP_V, OUTPUT_V)
        even = measure.even_fit(surface["v-sweep"], outputs, surface["icm"], SWEEP_V, OUTPUT_V)
        supply = measure.even_fit(surface["v-sweep"], outputs, surface["isup"], SWEEP_V, OUTPUT_V)
        alpha = value["alpha"]
        for item in ("gdiff", "alpha", "go", "cin", "cout", "idd"):
            if not value[item] > 0:
                raise BenchError(f"{cell} code {code}: {item} = {value[item]:g} is not positive")
        if not 0 < value["lag"] < math.pi / 2:
            raise BenchError(f"{cell} code {code}: copy lag of {value['lag']:g} rad at {HIGH_HZ:g} Hz")

        # Every inverter of the cell has the same size, so the copy inverter's gm is the
        # main inverter's G, and the diode load then follows from alpha = G / gd. The
        # surface's terms are per inverter, whose input is x/2 (alpha x/2 for the cross
        # one) and whose output is v/2, with the sign of a current that sinks.
        gm = 2 * value["gdiff"] / (1 + alpha)
        k2 = -4 * even["b20"] / (1 + alpha ** 2)
        k3 = 8 * terms["a30"] / (1 + alpha ** 3)
        k11 = 4 * even["b11"] / (1 + alpha)
        k21 = -8 * terms["a21"] / (1 + alpha ** 2)
        k12 = 8 * terms["a12"] / (1 + alpha)
        go2 = -4 * even["b02"]
        go3 = -8 * terms["a03"]
        if k3 < -gm / (3 * VSAT ** 2):
            raise BenchError(f"{cell} code {code}: k3 = {k3:g} A/V3 folds the model's bounded inverter curve")
        gd = gm / alpha
        pole_hz = HIGH_HZ / math.tan(value["lag"])
        fits.append({
            "gm": gm,
            "k2": k2,
            "k3": k3,
            "k11": k11,
            "k21": k21,
            "k12": k12,
            "go2": go2,
            "go3": go3,
            "vm": value["vm"],
            "alpha": alpha,
            "gd": gd,
            "cy": gd / (2 * math.pi * pole_hz),
            "go": value["go"],
            "cin": value["cin"],
            "cout": value["cout"],
            "idd": value["idd"],
            "vrail": value["vreg"],
            "kx": 2 * supply["b20"],
            "kv": 2 * supply["b02"],
            "kxv": -2 * supply["b11"],
            "pole_hz": pole_hz,
        })
    rail_slopes(cell, fits)
    return fits


def rail_slopes(cell, fits):
    """How gm, the trip point and the supply current move with the rail, from the neighbouring codes.

    A code only moves the rail, so the fits at the codes on either side give the cell's
    own response to a rail that ripples with the signal's even-order supply current.
    """
    for code, fit in enumerate(fits):
        low, high = fits[max(code - 1, 0)], fits[min(code + 1, CODES - 1)]
        step = high["vrail"] - low["vrail"]
        if not step > 0:
            raise BenchError(f"{cell} code {code}: the rail does not rise across codes "
                             f"({low['vrail']:.4f} V to {high['vrail']:.4f} V)")
        fit["gv"] = (high["gm"] - low["gm"]) / step / fit["gm"]
        fit["mv"] = (high["vm"] - low["vm"]) / step
        fit["gdd"] = (high["idd"] - low["idd"]) / step


def fit_all(corner):
    return {cell: fit_cell(corner, cell) for cell in CELLS}


# model filter

def subckt_blocks(text):
    """Split a netlist into lines outside subcircuits and a dict of subcircuit blocks."""
    outside, blocks, current = [], {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            blocks.setdefault(current, []).append(line)
        elif current is not None:
            blocks[current].append(line)
            if words and words[0].lower() == ".ends":
                current = None
        else:
            outside.append(line)
    return outside, blocks


def instance_nodes(line):
    """Nodes of an X or C line: the words up to the first parameter, less the model name."""
    words = line.split(";")[0].split()
    nodes = []
    for word in words[1:]:
        if "=" in word:
            break
        nodes.append(word)
    return nodes[:-1] if words[0][0] in "xX" else nodes[:2]


def bq1_for_model(netlist_blocks):
    """bq1's schematic, with the drawn block's extracted wiring capacitance when it has one.

    A node of the extracted block that the schematic does not have (a series node
    inside the input cell, an unlabelled fill net) is taken to vss.
    """
    _, schematic = subckt_blocks(BQ1_SCHEMATIC.read_text())
    body = schematic["nicaf_bq1"]
    used = netlist_blocks.get("nicaf_bq1")
    if used is None:
        raise BenchError("the sign-off netlist has no nicaf_bq1")
    if any("nicaf_gm" in line for line in used):
        return used

    nets = set(body[0].split()[2:])
    for line in body[1:]:
        if line.split() and line.split()[0][0] in "xX":
            nets.update(instance_nodes(line))
    wiring = []
    for line in used:
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        first, second = (node if node in nets else "vss" for node in words[1:3])
        if first != second:
            wiring.append(f"{words[0]}m {first} {second} {words[3]}")
    if not wiring:
        raise BenchError("the extracted nicaf_bq1 in the sign-off netlist has no capacitors")
    return body[:-1] + ["* wiring of the drawn block, from its extraction"] + wiring + [body[-1]]


def model_cards(fits, code):
    lines = []
    for cell, ports in CELLS.items():
        values = " ".join(f"{name}={fits[cell][code][name]:.6e}" for name in PARAMETERS)
        lines.append(f".model {cell}_va nicaf_gm {values}")
        if ports:
            lines += [f".subckt {cell} inp inn outp outn yp yn vreg vss",
                      f"Ncell inp inn outp outn yp yn vreg vss {cell}_va", f".ends {cell}"]
        else:
            lines += [f".subckt {cell} inp inn outp outn vreg vss",
                      f"Ncell inp inn outp outn yp yn vreg vss {cell}_va", f".ends {cell}"]
    return lines


def model_netlist(corner, fits, code):
    """The sign-off netlist with the model in place of every transconductor, at one code."""
    outside, blocks = subckt_blocks(corner.netlist.read_text())
    lines = [f"* model filter, code {code}"] + [line for line in outside if line.strip()]
    for name, block in blocks.items():
        if name not in CELLS and name != "nicaf_bq1":
            lines += block
    lines += bq1_for_model(blocks)
    lines += model_cards(fits, code)
    path = corner.workdir / f"model_c{code:02d}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


class ModelSearch(DeckSearch):
    """The code search and responses of the model filter."""

    deck_prefix = "model"
    osdi = (OSDI,)

    def __init__(self, corner, fits):
        super().__init__(corner)
        self.fits = fits

    def corner_at(self, code):
        return replace(self.corner, netlist=model_netlist(self.corner, self.fits, code))
