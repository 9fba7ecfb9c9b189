#!/usr/bin/env python3
"""Mismatch budget of the filter's common-mode-to-differential gain, one device at a time."""
import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from nicaf_bench import Corner, Search, Stimulus, fixture, osdi_init, run_deck  # noqa: E402
import measure  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
CONFIG = ROOT / "signoff/nicaf.toml"
LIMITS = ROOT / "signoff/nicaf.limits.toml"
POINTS_HZ = (1e6, 10e6)
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# The kit's per-instance mismatch (sg13g2_moslv_mismatch.lib): threshold and mobility
# factor scale with 1/sqrt(W L) in um, width and length are absolute per instance.
KIT_SIGMA = {
    "sg13_lv_nmos": {"delvto": 3.9e-3, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9},
    "sg13_lv_pmos": {"delvto": 2.2e-3, "factuo": 0.0033, "dw": 4e-9, "dl": 2e-9},
}
MIM_AREA_SIGMA = 0.01       # relative, times 1/sqrt(area in um2)
KINDS = ("delvto", "factuo", "dl", "dw", "cap")

PROCESS_LIBS = {
    "tt": ("mos_tt", "dio_tt"),
    "ss": ("mos_ss", "dio_ss"),
    "ff": ("mos_ff", "dio_ff"),
}
PASSIVE_LIBS = {"typ": "typ", "wcs": "wcs", "bcs": "bcs"}


class BudgetError(RuntimeError):
    pass


@dataclass
class Device:
    path: str           # hierarchical instance name below the testbench, such as xdut.xbq1.xin.xmn1pa
    model: str
    width: float = 0.0
    length: float = 0.0

    @property
    def osdi_name(self):
        if self.model in MOS_MODELS:
            return f"@n.{self.path}.n{self.model}"
        return f"@c.{self.path}.c1"


# netlist reading

def spice_value(text):
    """A SPICE number with an engineering suffix."""
    try:
        return measure.spice_number(text)
    except measure.MeasureError as error:
        raise BudgetError(str(error)) from None


def read_subcircuits(texts):
    """Subcircuit bodies by name, as the word lists of their instance lines."""
    subcircuits = {}
    for text in texts:
        try:
            found = measure.subcircuits(text, "cells")
        except measure.MeasureError as error:
            raise BudgetError(str(error)) from None
        subcircuits.update({name: [words for _, words in xs] for name, (_, xs, _) in found.items()})
    return subcircuits


def expand(subcircuits, name, prefix):
    """Every MOS and MIM instance below a subcircuit, with its hierarchical path."""
    if name not in subcircuits:
        raise BudgetError(f"no subcircuit {name}")
    devices = []
    for words in subcircuits[name]:
        positional = [word for word in words if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        target = positional[-1].lower()
        path = f"{prefix}.{words[0].lower()}"
        if target in MOS_MODELS:
            devices.append(Device(path, target, spice_value(params["w"]), spice_value(params["l"])))
        elif target == "cap_cmim":
            devices.append(Device(path, target, spice_value(params["w"]), spice_value(params["l"])))
        elif target in subcircuits:
            devices += expand(subcircuits, target, path)
    return devices


# grouping

INPUT_CELL_FUNCTIONS = {"1": "main", "2": "copy", "3": "diode", "4": "cross"}


def group_of(device):
    """Block and device group that a budget row collects."""
    parts = device.path.split(".")[1:]
    block = parts[0]
    if device.model == "cap_cmim":
        return f"{block[1:]} capacitors"
    leaf = parts[-1]
    polarity = "NMOS" if device.model == "sg13_lv_nmos" else "PMOS"
    if block == "xbq1":
        cell = parts[1]
        if cell == "xin":
            function = INPUT_CELL_FUNCTIONS.get(leaf[3:4], "other")
            return f"bq1 input cell {function} {polarity}"
        names = {"xq": "bq1 Xq", "xfb": "bq1 Xfb", "x2": "bq1 X2", "xl1": "bq1 loads", "xl2": "bq1 loads"}
        return names.get(cell, "bq1 band switches")
    if block == "xbq2":
        return "bq2"
    if block == "xbuf":
        return "follower"
    if block == "xreg":
        return "regulator vcm driver" if leaf in ("xmcn", "xmcp") else "regulator, other"
    return "other"


# perturbations

def perturbations(device):
    """(kind, one-sigma step) for each mismatch parameter of a device."""
    if device.model == "cap_cmim":
        area_um2 = device.width * device.length * 1e12
        return [("cap", MIM_AREA_SIGMA / math.sqrt(area_um2))]
    sigma = KIT_SIGMA[device.model]
    root_area = math.sqrt(device.width * device.length * 1e12)
    return [("delvto", sigma["delvto"] / root_area), ("factuo", sigma["factuo"] / root_area),
            ("dl", sigma["dl"]), ("dw", sigma["dw"])]


def alter_lines(device, kind, step):
    """Control lines that apply one step and then take it back."""
    name = device.osdi_name
    if kind == "delvto":
        return [f"alter {name}[delvto] = {step:.6e}"], [f"alter {name}[delvto] = 0"]
    if kind == "factuo":
        return [f"alter {name}[factuo] = {1 + step:.9f}"], [f"alter {name}[factuo] = 1"]
    if kind in ("dl", "dw"):
        param, size = ("l", device.length) if kind == "dl" else ("w", device.width)
        return [f"alter {name}[{param}] = {size + step:.6e}"], [f"alter {name}[{param}] = {size:.6e}"]
    if kind == "cap":
        # A vector made by let lives in the plot of the last analysis, and the step's own
        # analysis starts a new plot, so the nominal value is carried in a shell variable.
        return ([f"let keep = {name}[capacitance]", "set keep = \"$&keep\"",
                 f"alter {name}[capacitance] = $keep * {1 + step:.9f}"],
                [f"alter {name}[capacitance] = $keep"])
    raise BudgetError(f"unknown kind {kind}")


def measure_lines(label):
    """One AC run at the budget's points, echoed as the real and imaginary gain and pin level."""
    lines = [f"ac dec 1 {POINTS_HZ[0]:g} {POINTS_HZ[1]:g}",
             "let out = v(outp) - v(outn)",
             "let pin = (v(inp) + v(inn))/2"]
    values = []
    for index in range(len(POINTS_HZ)):
        for vector in ("out", "pin"):
            for part in ("real", "imag"):
                scalar = f"{vector}{part[0]}{index}"
                lines.append(f"let {scalar} = {part}({vector}[{index}])")
                values.append(f"$&{scalar}")
    lines.append(f"echo BUDGET {label} " + " ".join(values))
    return lines


def parse_results(log):
    """Results echoed by measure_lines: label -> list of (out, pin) complex pairs per point."""
    results = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "BUDGET":
            continue
        if len(words) != 2 + 4 * len(POINTS_HZ):
            raise BudgetError(f"garbled result line: {line!r}")
        numbers = [float(word) for word in words[2:]]
        points = []
        for index in range(len(POINTS_HZ)):
            real_out, imag_out, real_pin, imag_pin = numbers[4 * index:4 * index + 4]
            points.append((complex(real_out, imag_out), complex(real_pin, imag_pin)))
        results[words[1]] = points
    return results


def conversion(points, nominal):
    """Common-mode-to-differential gain that one step adds, referred to the pins, per point."""
    gains = []
    for (out, pin), (out_nominal, pin_nominal) in zip(points, nominal):
        if pin == 0 or pin_nominal == 0:
            raise BudgetError("no common mode reached the pins")
        gains.append(out / pin - out_nominal / pin_nominal)
    return gains


def budget_table(rows, differential):
    """Quadrature sums by group: rms conversion relative to the differential gain, per point.

    rows holds (group, kind, [complex gain per point]). Returns the groups in order of their
    share at the last point, each with the rms per point, split into threshold and the rest.
    """
    if not rows:
        raise BudgetError("no budget rows")
    groups = {}
    for group, kind, gains in rows:
        entry = groups.setdefault(group, {"vt": [0.0] * len(differential), "rest": [0.0] * len(differential)})
        target = entry["vt"] if kind == "delvto" else entry["rest"]
        for index, gain in enumerate(gains):
            target[index] += abs(gain / differential[index]) ** 2
    total = [sum(entry["vt"][index] + entry["rest"][index] for entry in groups.values())
             for index in range(len(differential))]
    table = []
    for group, entry in groups.items():
        variance = [entry["vt"][index] + entry["rest"][index] for index in range(len(differential))]
        table.append({
            "group": group,
            "rms": [math.sqrt(value) for value in variance],
            "vt_rms": [math.sqrt(value) for value in entry["vt"]],
            "rest_rms": [math.sqrt(value) for value in entry["rest"]],
            "share": [value / whole if whole else 0.0 for value, whole in zip(variance, total)],
        })
    table.sort(key=lambda row: row["share"][-1], reverse=True)
    return table, [math.sqrt(value) for value in total]


def monte_carlo_rms(cmrr_db):
    """rms of the conversion over samples, relative to the differential gain, from CMRR in dB."""
    values = [float(value) for value in cmrr_db]
    if len(values) < 2:
        raise BudgetError("at least two samples are needed")
    return math.sqrt(sum(10 ** (-value / 10) for value in values) / len(values))


def read_sample_figures(values_csv, row, corner):
    """A row's per-sample figures at one corner from a sign-off spec/values.csv."""
    figures = []
    with open(values_csv, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] == row and record["where"].startswith(f"{corner} sample"):
                figures.append(float(record["value"]))
    if not figures:
        raise BudgetError(f"no samples of {row} at {corner} in {values_csv}")
    return figures


def db(ratio):
    return -20 * math.log10(ratio) if ratio > 0 else float("inf")


# decks

def corner_settings(name):
    limits = tomllib.loads(LIMITS.read_text())
    for corner in limits.get("corner", []):
        if corner["name"] == name:
            return corner
    raise BudgetError(f"no corner {name} in {LIMITS}")


def write_header(corner, path):
    """The sign-off header of a corner without mismatch."""
    config = tomllib.loads(CONFIG.read_text())
    mos, diode = PROCESS_LIBS[corner["process"]]
    passives = {kind: PASSIVE_LIBS[corner.get(kind, "typ")] for kind in ("res", "cap", "hbt")}
    lines = [
        f"* {corner['name']} without mismatch",
        f".lib {MODELS}/cornerMOSlv.lib {mos}",
        f".lib {MODELS}/cornerMOShv.lib {mos}",
        f".lib {MODELS}/cornerRES.lib res_{passives['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{passives['cap']}",
        f".lib {MODELS}/cornerHBT.lib hbt_{passives['hbt']}",
        f".lib {MODELS}/cornerDIO.lib {diode}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        f".option {config['spice']['options']}",
        f".temp {corner['temp']:g}",
    ]
    for name, value in corner.get("params", {}).items():
        lines.append(f".param {name}={value:g}")
    for include in config["spice"].get("include", []):
        lines.append(f'.include "{os.path.expandvars(include)}"')
    path.write_text("\n".join(lines) + "\n")


def cell_texts():
    config = tomllib.loads(CONFIG.read_text())
    texts = [(ROOT / "cells" / f"{cell}.sp").read_text() for cell in config["library"]["cells"]]
    ctrl = ROOT / "build/ctrl/nicaf_ctrl.sp"
    if not ctrl.is_file():
        raise BudgetError(f"{ctrl} does not exist; run make ctrl")
    return texts, ctrl.read_text()


def budget_control(steps, label_prefix):
    lines = ["set numdgt=12"] + measure_lines(f"{label_prefix}nominal")
    for label, device, kind, step in steps:
        apply, undo = alter_lines(device, kind, step)
        lines += apply + measure_lines(label) + undo
    return lines + measure_lines(f"{label_prefix}restored")


def run_parallel(corner, jobs, decks):
    """Write each deck and run at most `jobs` ngspice processes at once; return their logs."""
    logs = {}
    pending = list(decks.items())
    running = []
    while pending or running:
        while pending and len(running) < jobs:
            name, text = pending.pop(0)
            (corner.workdir / f"{name}.sp").write_text(text)
            process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=corner.workdir,
                                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            running.append((name, process))
        name, process = running.pop(0)
        output, _ = process.communicate()
        (corner.workdir / f"{name}.log").write_text(output)
        if process.returncode != 0 or re.search(r"^(error|fatal)", output, re.IGNORECASE | re.MULTILINE):
            raise BudgetError(f"ngspice failed in {corner.workdir / name}.sp")
        logs[name] = output
    return logs


def deck_text(corner, stimulus, control, nodesets=()):
    body = fixture(corner, stimulus, nodesets) + [".control", "set num_threads=1"] + control + [".endc", ".end"]
    return "\n".join(body) + "\n"


def nodesets(corner, code):
    """The nominal operating point as nodesets, so that each step's own starts next to it."""
    # Without them every step's operating point falls back to gmin stepping, which takes
    # most of the run's time.
    log = run_deck(corner, "budget_op", fixture(corner, Stimulus(code, corner.band)), ["op", "print all"])
    lines = []
    for line in log.splitlines():
        match = re.fullmatch(r"\s*([\w.]+)\s*=\s*(\S+)\s*", line)
        if match and "#" not in match.group(1):
            lines.append(f".nodeset v({match.group(1)})={match.group(2)}")
    if len(lines) < 10:
        raise BudgetError("the operating point printed too few nodes")
    return lines


def differential_gain(corner, code):
    control = [f"ac dec 1 {POINTS_HZ[0]:g} {POINTS_HZ[1]:g}",
               "let gain = (v(outp) - v(outn))/(v(inp) - v(inn))"]
    for index in range(len(POINTS_HZ)):
        control += [f"let magnitude{index} = abs(gain[{index}])", f"print magnitude{index}"]
    log = run_deck(corner, "budget_dd", fixture(corner, Stimulus(code, corner.band)), control)
    gains = []
    for index in range(len(POINTS_HZ)):
        match = re.search(rf"^magnitude{index} = (\S+)", log, re.MULTILINE)
        if not match:
            raise BudgetError(f"no differential gain at point {index}")
        gains.append(float(match.group(1)))
    return gains


def run_budget(args):
    settings = corner_settings(args.corner)
    workdir = Path(args.out).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    netlist = workdir / "cells.spice"
    write_header(settings, header)
    texts, ctrl = cell_texts()
    netlist.write_text("\n".join(texts + [ctrl]))
    iref = settings.get("params", {}).get("iref", 1e-5)
    corner = Corner(header, netlist, workdir, settings["vdd"], iref, 10, settings["name"])
    osdi_init(workdir)

    code = args.code if args.code is not None else Search(corner).best()
    differential = differential_gain(corner, code)

    subcircuits = read_subcircuits(texts + [(ROOT / "cells/nicaf.sp").read_text()])
    devices = [device for device in expand(subcircuits, "nicaf", "xdut")
               if not device.path.startswith("xdut.xctrl") and device.path.startswith(args.within)]
    steps = []
    for device in devices:
        for kind, step in perturbations(device):
            steps.append((f"s{len(steps)}", device, kind, step))

    start = nodesets(corner, code)
    stimulus = Stimulus(code, corner.band, diff_ac=0.0, cm_ac=1.0)
    share = math.ceil(len(steps) / args.jobs)
    decks = {}
    for job in range(args.jobs):
        part = steps[job * share:(job + 1) * share]
        decks[f"budget_cd{job}"] = deck_text(corner, stimulus, budget_control(part, f"j{job}"), start)
    logs = run_parallel(corner, args.jobs, decks)

    results = {}
    for job, log in enumerate(logs.values()):
        found = parse_results(log)
        nominal = found.get(f"j{job}nominal")
        restored = found.get(f"j{job}restored")
        if nominal is None or restored is None:
            raise BudgetError(f"deck {job} did not finish its steps")
        # every step is taken back, so the last run must equal the first
        drift = max(abs(a / b - c / d) for (a, b), (c, d) in zip(nominal, restored))
        if drift > 1e-6:
            raise BudgetError(f"deck {job} did not return to its nominal ({drift:.2e})")
        for label, points in found.items():
            if label.startswith("s"):
                results[label] = conversion(points, nominal)
    missing = [label for label, *_ in steps if label not in results]
    if missing:
        raise BudgetError(f"{len(missing)} steps gave no result, first {missing[0]}")

    rows = [(group_of(device), kind, results[label]) for label, device, kind, _ in steps]
    table, total = budget_table(rows, differential)
    write_outputs(workdir, steps, results, differential, table, total, code, args)
    return table, total


def write_outputs(workdir, steps, results, differential, table, total, code, args):
    with open(workdir / "steps.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "group", "kind", "step"] +
                        [f"conversion_{int(f / 1e6)}mhz" for f in POINTS_HZ])
        for label, device, kind, step in steps:
            writer.writerow([device.path, group_of(device), kind, f"{step:.4g}"] +
                            [f"{abs(gain / diff):.4e}" for gain, diff in zip(results[label], differential)])

    heads = " | ".join(f"{int(f / 1e6)} MHz rms (%) | share (%)" for f in POINTS_HZ)
    lines = [f"Corner {args.corner}, code {code}, 10 MHz range, conversion relative to the differential gain",
             "", f"| Group | {heads} | threshold part at 10 MHz (%) |",
             "|---|" + "---|---|" * len(POINTS_HZ) + "---|"]
    for row in table:
        cells = " | ".join(f"{100 * rms:.3f} | {100 * share:.1f}" for rms, share in zip(row["rms"], row["share"]))
        lines.append(f"| {row['group']} | {cells} | {100 * row['vt_rms'][-1]:.3f} |")
    cells = " | ".join(f"{100 * rms:.3f} | 100" for rms in total)
    lines.append(f"| quadrature sum | {cells} | |")
    lines.append("")
    lines.append("Equivalent CMRR of the quadrature sum: " +
                 ", ".join(f"{db(rms):.1f} dB at {int(f / 1e6)} MHz" for rms, f in zip(total, POINTS_HZ)))
    if args.samples:
        for point, row_name in enumerate(("cmrr", "cmrr_at_cutoff")):
            figures = read_sample_figures(args.samples, row_name, args.corner)
            rms = monte_carlo_rms(figures)
            lines.append(f"Monte Carlo ({len(figures)} samples, {row_name}): rms {100 * rms:.3f} %, "
                         f"{db(rms):.1f} dB, against the sum's {100 * total[point]:.3f} %")
    text = "\n".join(lines) + "\n"
    (workdir / "budget.md").write_text(text)
    print(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ff_cold")
    parser.add_argument("--code", type=int, help="code to use instead of the best code's search")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, at most 2")
    parser.add_argument("--samples", help="spec/values.csv of a cmrr run at the same corner, for comparison")
    parser.add_argument("--within", default="xdut", help="only the devices below this instance, such as xdut.xbq1.xin")
    parser.add_argument("--out", default=str(ROOT / "build/budget"))
    args = parser.parse_args()
    if not 1 <= args.jobs <= 2:
        parser.error("--jobs must be 1 or 2")
    try:
        run_budget(args)
    except (BudgetError, OSError, KeyError, ValueError) as error:
        print(f"budget failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
