#!/usr/bin/env python3
"""Runs the nicaf_reg block benches in build/reg and checks the results."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
CELLS = ROOT / "cells"
RUNS = ROOT / "build" / "reg"
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"

CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "temp": 27, "vdd": 1.20},
    "ss_cold": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "temp": -20, "vdd": 1.14},
    "ff_hot": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "temp": 85, "vdd": 1.26},
}

TAPS_MV = [10.0, 15.5, 21.4, 27.5, 34.0, 40.8, 47.9, 55.5,
           63.4, 71.8, 80.6, 89.8, 99.6, 109.8, 120.6, 132.0]

TAP_TOLERANCE = 1e-3
REGULATION_TOLERANCE = 2e-3
OWN_CURRENT_LIMIT = 60e-6
SS_COLD_VREG_LIMIT = 1.02

RUN_ERRORS = re.compile(r"(?i)(transient op|no convergence|timestep too small|"
                        r"gmin stepping failed|source stepping failed|\berror\b|"
                        r"no such vector|fatal)")


class BenchFailure(Exception):
    pass


def set_corner(text, corner, vdd):
    """Swap the tt lines of a deck for the requested corner."""
    setting = CORNERS[corner]
    swaps = [
        ("cornerMOSlv.lib mos_tt", f"cornerMOSlv.lib {setting['mos']}"),
        ("cornerRES.lib res_typ", f"cornerRES.lib {setting['res']}"),
        ("cornerCAP.lib cap_typ", f"cornerCAP.lib {setting['cap']}"),
        (".temp 27", f".temp {setting['temp']}"),
        (".param vsupply=1.2 ", f".param vsupply={vdd} "),
    ]
    for old, new in swaps:
        if text.count(old) != 1:
            raise BenchFailure(f"deck line '{old}' not found exactly once")
        text = text.replace(old, new)
    return text


def prepare(bench, corner, vdd):
    tag = corner if vdd == CORNERS[corner]["vdd"] else f"{corner}_{vdd:.3f}"
    run = RUNS / f"{bench}_{tag}"
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    (run / ".spiceinit").write_text(
        f"osdi {OSDI / 'psp103.osdi'}\nosdi {OSDI / 'r3_cmc.osdi'}\n")
    shutil.copy(CELLS / "nicaf_ea.sp", run)
    shutil.copy(CELLS / "nicaf_reg.sp", run)
    deck = (HERE / f"{bench}.sp").read_text()
    (run / f"{bench}.sp").write_text(set_corner(deck, corner, vdd))
    return run


def simulate(run, bench):
    if not shutil.which("ngspice"):
        raise BenchFailure("ngspice not found")
    result = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=run,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run / f"{bench}.log").write_text(log)
    if result.returncode != 0:
        raise BenchFailure(f"ngspice exited with {result.returncode}, see {run / (bench + '.log')}")
    problems = [line for line in log.splitlines() if RUN_ERRORS.search(line)]
    if problems:
        raise BenchFailure("simulation problem: " + problems[0].strip())
    return log


def parse_lines(log, key, names):
    """Rows of 'key code name value ...' lines, one per code."""
    rows = {}
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != key:
            continue
        code = int(fields[1])
        values = fields[2:]
        if code in rows:
            raise BenchFailure(f"code {code} printed twice")
        row = {}
        index = 0
        for name, count in names:
            if index >= len(values) or values[index] != name:
                raise BenchFailure(f"code {code}: field '{name}' missing from '{line.strip()}'")
            try:
                row[name] = [float(v) for v in values[index + 1:index + 1 + count]]
            except ValueError:
                raise BenchFailure(f"code {code}: bad value for '{name}' in '{line.strip()}'")
            if len(row[name]) != count:
                raise BenchFailure(f"code {code}: field '{name}' incomplete")
            index += count + 1
        rows[code] = row
    return rows


SAT_FIELDS = [("pass", 2), ("eap", 2), ("ean", 2)]


def regulation_faults(op, sat):
    """Reasons why a code is out of regulation, empty if it regulates."""
    faults = []
    pass_vds, pass_vdss = sat["pass"]
    if pass_vds <= pass_vdss:
        faults.append(f"pass device out of saturation (Vds {pass_vds * 1e3:.1f} mV, "
                      f"Vdsat {pass_vdss * 1e3:.1f} mV)")
    for name, label in (("eap", "PMOS"), ("ean", "NMOS")):
        vds, vdss = sat[name]
        if vds <= vdss:
            faults.append(f"amplifier output at a rail ({label} output device at "
                          f"Vds {vds * 1e3:.1f} mV, Vdsat {vdss * 1e3:.1f} mV)")
    error = op["f"][0] - op["vtap"][0]
    if abs(error) > REGULATION_TOLERANCE:
        faults.append(f"F misses the tap by {error * 1e3:.2f} mV")
    return faults


def bench_codes(corner, vdd):
    run = prepare("reg_codes", corner, vdd)
    log = simulate(run, "reg_codes")
    ops = parse_lines(log, "code", [("vreg", 1), ("vtap", 1), ("f", 1), ("vcm", 1), ("pg", 1),
                                    ("ivdd", 1), ("iload", 1), ("ivref", 1), ("istack", 1)])
    sats = parse_lines(log, "sat", SAT_FIELDS)
    missing = [k for k in range(16) if k not in ops or k not in sats]
    if missing:
        raise BenchFailure(f"no operating point for codes {missing}")

    print(f"nicaf_reg codes, {corner}, vdd {vdd:.3f} V")
    print("code  tap/mV  vtap/mV  F/mV  F-vtap/mV  vreg/V  vreg-F/mV  vcm/V  Ivdd/mA  Iown/uA  Istack/uA")
    failures = []
    previous = None
    for code in range(16):
        op = {name: value[0] for name, value in ops[code].items()}
        own = -op["ivdd"] - op["iload"]
        print(f"{code:4d}  {TAPS_MV[code]:6.1f}  {op['vtap'] * 1e3:7.2f}  {op['f'] * 1e3:5.2f}"
              f"  {(op['f'] - op['vtap']) * 1e3:9.2f}  {op['vreg']:6.4f}"
              f"  {(op['vreg'] - op['f']) * 1e3:9.1f}  {op['vcm']:5.3f}  {-op['ivdd'] * 1e3:7.3f}"
              f"  {own * 1e6:7.1f}  {op['istack'] * 1e6:9.3f}")
        if abs(op["vtap"] - TAPS_MV[code] * 1e-3) > TAP_TOLERANCE:
            failures.append(f"code {code}: tap {op['vtap'] * 1e3:.2f} mV, "
                            f"expected {TAPS_MV[code]:.1f} mV")
        failures += [f"code {code}: {fault}" for fault in
                     regulation_faults(ops[code], sats[code])]
        if own > OWN_CURRENT_LIMIT:
            failures.append(f"code {code}: own supply current {own * 1e6:.1f} uA")
        if previous is not None and op["vreg"] <= previous:
            failures.append(f"code {code}: vreg not above the previous code")
        previous = op["vreg"]
    if corner == "ss_cold" and ops[15]["vreg"][0] > SS_COLD_VREG_LIMIT:
        failures.append(f"code 15: vreg {ops[15]['vreg'][0]:.4f} V above {SS_COLD_VREG_LIMIT} V")
    margin = min(sats[k]["pass"][0] - sats[k]["pass"][1] for k in range(16))
    print(f"smallest pass Vds above Vdsat: {margin * 1e3:.1f} mV")
    print(f"ladder current from vref: {-ops[0]['ivref'][0] * 1e6:.2f} uA")
    return failures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["codes"])
    parser.add_argument("--corner", choices=list(CORNERS), default="tt")
    parser.add_argument("--vdd", type=float, help="supply, default from the corner")
    args = parser.parse_args()
    vdd = args.vdd if args.vdd is not None else CORNERS[args.corner]["vdd"]
    try:
        failures = bench_codes(args.corner, vdd)
    except BenchFailure as failure:
        print(f"FAIL: {failure}")
        return 1
    for failure in failures:
        print(f"FAIL: {failure}")
    if failures:
        return 1
    print("PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
