#!/usr/bin/env python3
"""loop: tuning regulator phase margin at codes 0 and 15, and regulation at every code, with the whole filter as load."""
import numpy

from nicaf_bench import CODES, BenchError, Stimulus, corner_from_env, fixture, main_guard, printed_values, run_deck
import measure

SWEPT = (0, CODES - 1)
TAP_TOLERANCE = 2e-3
PASS = "@n.xdut.xreg.xmp.nsg13_lv_pmos"
EA_PMOS = "@n.xdut.xreg.xea.xmop.nsg13_lv_pmos"
EA_NMOS = "@n.xdut.xreg.xea.xmin.nsg13_lv_nmos"
EA_TAIL = "@n.xdut.xreg.xea.xmt.nsg13_lv_nmos"

# Middlebrook voltage injection between F and the amplifier input, and a double
# injection at the stack sink's gate, put into a copy of the regulator.
EDITS = [
    ("XEA f vtap ", "XEA fa vtap "),
    ("XMk f gs vss ", "XMk f gsa vss "),
    (".ends nicaf_reg\n", "Vmain fa f dc 0 ac 0\nVsink gsa gs dc 0 ac 0\nIsink 0 gs dc 0 ac 0\n.ends nicaf_reg\n"),
]


def broken_netlist(corner):
    text = corner.netlist.read_text()
    for old, new in EDITS:
        if text.count(old) != 1:
            raise BenchError(f"cannot break the regulator loop: '{old.strip()}' is not in the netlist exactly once")
        text = text.replace(old, new)
    path = corner.workdir / "cells_loop.spice"
    path.write_text(text)
    return path


def regulation(log, code):
    """Operating point of the regulator; raises when it is not regulating."""
    needed = ["op_vreg", "op_f", "op_vtap", "op_pass_vds", "op_pass_vdss", "op_eap_vds", "op_eap_vdss",
              "op_ean_vds", "op_ean_vdss", "op_tail_vds", "op_tail_vdss"]
    values = printed_values(log, needed, f"code {code}")
    faults = []
    if abs(values["op_pass_vds"]) <= abs(values["op_pass_vdss"]):
        faults.append("the pass device is out of saturation")
    for name in ("eap", "ean"):
        if abs(values[f"op_{name}_vds"]) <= abs(values[f"op_{name}_vdss"]):
            faults.append("the amplifier output is at a rail")
    if abs(values["op_tail_vds"]) <= abs(values["op_tail_vdss"]):
        faults.append("the amplifier's tail is out of saturation, so its inputs are below their range")
    if abs(values["op_f"] - values["op_vtap"]) > TAP_TOLERANCE:
        faults.append(f"F misses the tap by {1e3 * (values['op_f'] - values['op_vtap']):.1f} mV")
    if faults:
        raise BenchError(f"code {code}: vreg {values['op_vreg']:.4f} V is out of regulation: " + ", ".join(faults))
    return values


def sink_return_ratio(voltage, current):
    """Double injection: combine the voltage and current return ratios."""
    return (voltage * current - 1) / (voltage + current + 2)


OPERATING_POINT = [
    "op",
    "let op_vreg = v(xdut.vreg)",
    "let op_f = v(xdut.xreg.f)",
    "let op_vtap = v(xdut.xreg.vtap)",
    f"let op_pass_vds = {PASS}[vds]",
    f"let op_pass_vdss = {PASS}[vdss]",
    f"let op_eap_vds = {EA_PMOS}[vds]",
    f"let op_eap_vdss = {EA_PMOS}[vdss]",
    f"let op_ean_vds = {EA_NMOS}[vds]",
    f"let op_ean_vdss = {EA_NMOS}[vdss]",
    f"let op_tail_vds = {EA_TAIL}[vds]",
    f"let op_tail_vdss = {EA_TAIL}[vdss]",
    "print op_vreg op_f op_vtap op_pass_vds op_pass_vdss op_eap_vds op_eap_vdss op_ean_vds op_ean_vdss",
    "print op_tail_vds op_tail_vdss",
]

RETURN_RATIOS = [
    "alter @v.xdut.xreg.vmain[acmag] = 1",
    "ac dec 20 10 1g",
    "let main_t = -v(xdut.xreg.f)/v(xdut.xreg.fa)",
    "wrdata {name}_main.txt main_t",
    "alter @v.xdut.xreg.vmain[acmag] = 0",
    "alter @v.xdut.xreg.vsink[acmag] = 1",
    "ac dec 20 10 1g",
    "let sink_tv = -v(xdut.xreg.gs)/v(xdut.xreg.gsa)",
    "wrdata {name}_sinkv.txt sink_tv",
    "alter @v.xdut.xreg.vsink[acmag] = 0",
    "alter @i.xdut.xreg.isink[acmag] = 1",
    "ac dec 20 10 1g",
    "let sink_ti = (1 + i(v.xdut.xreg.vsink))/(-i(v.xdut.xreg.vsink))",
    "wrdata {name}_sinki.txt sink_ti",
]


def margins(corner, name, code):
    main = measure.read_wrdata(corner.workdir / f"{name}_main.txt", ["frequency", "main_t"])
    voltage = measure.read_wrdata(corner.workdir / f"{name}_sinkv.txt", ["frequency", "sink_tv"])
    current = measure.read_wrdata(corner.workdir / f"{name}_sinki.txt", ["frequency", "sink_ti"])
    if not numpy.array_equal(voltage["frequency"], current["frequency"]):
        raise measure.MeasureError(f"code {code}: the two sink sweeps differ")
    sink = sink_return_ratio(voltage["sink_tv"], current["sink_ti"])
    return (measure.phase_margin_deg(main["frequency"], main["main_t"]),
            measure.phase_margin_deg(voltage["frequency"], sink))


def loop():
    corner = corner_from_env(band_mhz=10)
    netlist = broken_netlist(corner)
    states = {}
    for code in range(CODES):
        name = f"loop_c{code:02d}"
        lines = fixture(corner, Stimulus(code, corner.band, diff_ac=0.0))
        lines = [line.replace(f".include {corner.netlist}", f".include {netlist}") for line in lines]
        control = OPERATING_POINT + ([line.format(name=name) for line in RETURN_RATIOS] if code in SWEPT else [])
        states[code] = regulation(run_deck(corner, name, lines, control), code)
        if code not in SWEPT:
            continue

        main_pm, sink_pm = margins(corner, name, code)
        measure.print_figure("pm_deg", main_pm)
        measure.print_figure("sink_pm_deg", sink_pm)
        measure.print_figure(f"vreg_code{code}_v", states[code]["op_vreg"])

    # every code regulates, and each one lifts vreg above the last
    top = states[CODES - 1]
    measure.print_figure("headroom_mv", 1e3 * (corner.vdd - top["op_vreg"]))
    measure.print_figure("pass_margin_mv", 1e3 * measure.worst(
        [abs(state["op_pass_vds"]) - abs(state["op_pass_vdss"]) for state in states.values()], "min"))
    measure.print_figure("tap_error_mv", 1e3 * measure.worst(
        [abs(state["op_f"] - state["op_vtap"]) for state in states.values()], "max"))
    measure.print_figure("vreg_step_min_mv", 1e3 * measure.worst(
        [states[code]["op_vreg"] - states[code - 1]["op_vreg"] for code in range(1, CODES)], "min"))


if __name__ == "__main__":
    main_guard(loop)
