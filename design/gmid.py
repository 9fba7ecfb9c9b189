#!/usr/bin/env python3
"""gm/ID tables for sg13_lv_nmos and sg13_lv_pmos from ngspice DC sweeps."""
import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import measure  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
OSDI = PDK / "libs.tech/ngspice/osdi"

CORNERS = {
    "tt": ("mos_tt", 27),
    "ss_cold": ("mos_ss", -20),
    "ff_hot": ("mos_ff", 85),
}
LENGTHS_UM = [0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0]
WIDTH_UM = 5.0
VDS = 0.3
VGS_STEP = 0.01
FIELDS = ["ids", "gm", "gds", "cgg", "vth"]
FINGER_UM = [1, 2, 5, 10, 16, 32, 64]
FINGER_TOTAL_UM = 64


def deck(device, corner, vds):
    lib, temp = CORNERS[corner]
    sign = 1 if device == "nmos" else -1
    lines = [
        f"* gm/ID sweep {device} {corner}",
        f".lib {MODELS}/cornerMOSlv.lib {lib}",
        f".temp {temp}",
        "vg g 0 0",
        f"vd d 0 {sign * vds}",
    ]
    saves = []
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"x{index} d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length}u")
        saves += [f"@n.x{index}.nsg13_lv_{device}[{field}]" for field in FIELDS]
    stop = sign * 1.2
    step = sign * VGS_STEP
    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(saves),
        f"dc vg 0 {stop} {step}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata sweep.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(device, corner, workdir, vds):
    workdir.mkdir(parents=True, exist_ok=True)
    init = workdir / ".spiceinit"
    init.write_text("".join(f"osdi {OSDI / name}\n" for name in ("psp103.osdi", "r3_cmc.osdi")))
    (workdir / "sweep.sp").write_text(deck(device, corner, vds))
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=workdir, capture_output=True, text=True)
    (workdir / "sweep.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed for {device} {corner}, see {workdir / 'sweep.log'}")
    columns = measure.read_wrdata(workdir / "sweep.txt")
    header = list(columns)
    data = list(zip(*(columns[name] for name in header)))
    return header, data


def tabulate(device, corner, header, data):
    sign = 1 if device == "nmos" else -1
    out = []
    for index, length in enumerate(LENGTHS_UM):
        col = {f: header.index(f"@n.x{index}.nsg13_lv_{device}[{f}]") for f in FIELDS}
        for row in data:
            vgs = abs(row[0])
            ids = abs(row[col["ids"]])
            gm = abs(row[col["gm"]])
            gds = abs(row[col["gds"]])
            cgg = abs(row[col["cgg"]])
            if ids < 1e-12 or gm <= 0:
                continue
            out.append({
                "device": device, "corner": corner, "l_um": length, "vgs": round(vgs, 4),
                "vth": sign * row[col["vth"]], "id_per_w": ids / WIDTH_UM,
                "gm_id": gm / ids, "gm_gds": gm / gds if gds > 0 else math.inf,
                "ft_ghz": gm / (2 * math.pi * cgg) / 1e9 if cgg > 0 else 0.0,
            })
    return out


def finger_deck(device, corner):
    """Threshold against finger width at 0.5 um length, the same total width."""
    lib, temp = CORNERS[corner]
    sign = 1 if device == "nmos" else -1
    lines = [f"* finger width {device} {corner}", f".lib {MODELS}/cornerMOSlv.lib {lib}", f".temp {temp}",
             f"vg g 0 {sign * 0.5}", f"vd d 0 {sign * VDS}"]
    for index, finger in enumerate(FINGER_UM):
        fingers = max(1, round(FINGER_TOTAL_UM / finger))
        lines.append(f"x{index} d g 0 0 sg13_lv_{device} w={FINGER_TOTAL_UM}u l=0.5u ng={fingers}")
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print @n.x{index}.nsg13_lv_{device}[vth]" for index in range(len(FINGER_UM))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def finger_table(out):
    rows = []
    for device in ("nmos", "pmos"):
        for corner in ("tt", "ss_cold"):
            workdir = out / f"fingers_{device}_{corner}"
            workdir.mkdir(parents=True, exist_ok=True)
            (workdir / ".spiceinit").write_text(f"osdi {OSDI / 'psp103.osdi'}\n")
            (workdir / "fingers.sp").write_text(finger_deck(device, corner))
            result = subprocess.run(["ngspice", "-b", "fingers.sp"], cwd=workdir, capture_output=True, text=True)
            values = [line.split("=")[1] for line in result.stdout.splitlines() if "[vth]" in line and "=" in line]
            if result.returncode != 0 or len(values) != len(FINGER_UM):
                raise RuntimeError(f"finger sweep failed for {device} {corner}")
            for finger, value in zip(FINGER_UM, values):
                rows.append([device, corner, finger, f"{abs(float(value)):.4f}"])
    with open(out / "fingers.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "corner", "finger_um", "vth"])
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--vds", type=float, default=VDS)
    args = parser.parse_args()
    if not shutil.which("ngspice"):
        sys.exit("gmid: ngspice not found")
    out = Path(args.out)
    rows = []
    for device in ("nmos", "pmos"):
        for corner in CORNERS:
            header, data = run(device, corner, out / f"{device}_{corner}", args.vds)
            rows += tabulate(device, corner, header, data)
    fields = list(rows[0])
    with open(out / "gmid.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        writer.writerows(rows)

    # threshold summary at the 0.3 V drain bias
    with open(out / "vth.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "l_um", "vth_n", "vth_p", "vth_sum"])
        for corner in CORNERS:
            for length in LENGTHS_UM:
                vt = {}
                for device in ("nmos", "pmos"):
                    pick = [r for r in rows if r["device"] == device and r["corner"] == corner
                            and r["l_um"] == length and abs(r["vgs"] - 0.6) < 1e-6]
                    vt[device] = abs(pick[0]["vth"]) if pick else float("nan")
                writer.writerow([corner, length, f"{vt['nmos']:.4f}", f"{vt['pmos']:.4f}",
                                 f"{vt['nmos'] + vt['pmos']:.4f}"])
    finger_table(out)
    print(f"gmid: {len(rows)} rows in {out / 'gmid.csv'}, thresholds in {out / 'vth.csv'} and {out / 'fingers.csv'}")


if __name__ == "__main__":
    main()
