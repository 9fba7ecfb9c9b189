"""Kit devices for the drawn blocks, made by the kit's PCells in KLayout and read with gdstk."""
import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "gds" / "pcells"

# run inside klayout: one PCell at a time, each copied flat into a cell of our own name
KLAYOUT_SCRIPT = """
import json, os
import pya
specs = json.load(open(os.environ["NICAF_PCELL_SPECS"]))
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
for name, (device, params) in specs.items():
    variant = layout.create_cell(device, "SG13_dev", params)
    if variant is None:
        raise SystemExit("no PCell " + device)
    cell = layout.create_cell(name)
    cell.copy_tree(variant)
    layout.delete_cell_rec(variant.cell_index())
layout.write(os.environ["NICAF_PCELL_GDS"])
"""


def klayout_path():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not path.is_dir():
        raise SystemExit(f"pcells: no ihp-sg13g2 KLayout set-up under {pdk}")
    return path


def devices(specs, tag):
    """Make each device of specs, {cell name: (PCell, {parameter: string})}, and return its gdstk cells."""
    BUILD.mkdir(parents=True, exist_ok=True)
    gds = BUILD / f"{tag}.gds"
    with tempfile.TemporaryDirectory() as work:
        spec_file = Path(work) / "specs.json"
        script = Path(work) / "pcells.py"
        spec_file.write_text(json.dumps(specs))
        script.write_text(KLAYOUT_SCRIPT)
        env = dict(os.environ, KLAYOUT_PATH=str(klayout_path()), NICAF_PCELL_SPECS=str(spec_file),
                   NICAF_PCELL_GDS=str(gds))
        run = subprocess.run(["klayout", "-zz", "-r", str(script)], env=env, capture_output=True, text=True)
    if run.returncode != 0 or not gds.is_file():
        sys.stderr.write(run.stdout + run.stderr)
        raise SystemExit(f"pcells: KLayout failed on {tag}")
    cells = {cell.name: cell for cell in gdstk.read_gds(str(gds)).cells}
    # the PCells' own texts (sub!, well, device names) would name nets in the extraction
    for cell in cells.values():
        cell.remove(*cell.labels)
    missing = sorted(set(specs) - set(cells))
    if missing:
        raise SystemExit(f"pcells: {tag} lacks {', '.join(missing)}")
    return {name: cells[name] for name in specs}
