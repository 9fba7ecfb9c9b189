#!/usr/bin/env python3
"""Latch-up (LU.b) and wide-line spacing measured on a drawn GDS."""
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parent))
from layers import (ACTIV, CONT, METAL1, METAL2, METAL3, METAL4, METAL5, NSD_BLOCK, NWELL, PSD,  # noqa: E402
                    PWELL_BLOCK, TOPMETAL2)

# Every shape is scaled to 0.5 nm units, so a space rule on the 10 nm grid halves into a
# whole number of units and a gap of exactly the rule is never closed.
UNIT_UM = 0.0005


LATCHUP_REACH_UM = 20.0
DISC_SIDES = 256

# layer: GDS layer, then (line wider than, run above, space) in um
WIDE_SPACE = {
    "Metal1": (METAL1, [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]),
    "Metal2": (METAL2, [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "Metal3": (METAL3, [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "Metal4": (METAL4, [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "Metal5": (METAL5, [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "TopMetal2": (TOPMETAL2, [(5.0, 50.0, 5.0)]),
}


class CannotJudge(Exception):
    pass


@dataclass
class Result:
    rule: str
    breaches: int
    detail: str = ""

    def line(self):
        noun = "breach" if self.breaches == 1 else "breaches"
        text = f"{self.rule}: {self.breaches} {noun}"
        return f"{text}, {self.detail}" if self.detail else text


def units(um):
    return int(round(um / UNIT_UM))


def place(box):
    center = box.center()
    return f"at ({center.x * UNIT_UM:.3f}, {center.y * UNIT_UM:.3f})"


def pieces(region):
    return list(region.merged().each())


# reading

def load(path, top):
    path = Path(path)
    if not path.is_file():
        raise CannotJudge(f"no file {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CannotJudge(f"cannot read {path}: {error}")

    if top:
        cell = layout.cell(top)
        if cell is None:
            raise CannotJudge(f"no cell {top} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CannotJudge(f"{path} has {len(tops)} top cells, name one with --top")
        cell = tops[0]
    if cell.bbox().empty():
        raise CannotJudge(f"cell {cell.name} is empty")

    scale = kdb.ICplxTrans(layout.dbu / UNIT_UM)

    def layer(number, datatype):
        index = layout.find_layer(number, datatype)
        if index is None:
            return kdb.Region()
        return kdb.Region(cell.begin_shapes_rec(index)).transformed(scale).merged()

    return layer


# latch-up

def reach(ties, radius):
    # Disc vertices are truncated toward the center, so the disc never reaches past the radius.
    corners = [kdb.Point(math.trunc(radius * math.cos(2 * math.pi * k / DISC_SIDES)),
                         math.trunc(radius * math.sin(2 * math.pi * k / DISC_SIDES)))
               for k in range(DISC_SIDES)]
    return ties.minkowski_sum(kdb.Polygon(corners))


def farthest(nplus, ties):
    box = (nplus + ties).bbox()
    low, high = 0, box.width() + box.height()
    while high - low > units(0.002):
        middle = (low + high) // 2
        if (nplus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high, (nplus - reach(ties, low)).bbox()


def latchup(layer):
    activ = layer(*ACTIV)
    off_substrate = layer(*NWELL) + layer(*PWELL_BLOCK)
    nplus = activ - layer(*PSD) - layer(*NSD_BLOCK) - off_substrate

    # a tie is contacted P+ Activ in the substrate, not any P+ area
    ties = ((activ & layer(*PSD)) - off_substrate).interacting(layer(*CONT))

    if nplus.is_empty():
        return Result("lu_b", 0, "no N+ outside a well"), False
    if ties.is_empty():
        found = pieces(nplus)
        return Result("lu_b", len(found), f"no substrate tie, N+ {place(found[0].bbox())}"), True

    breaches = len(pieces(nplus - reach(ties, units(LATCHUP_REACH_UM))))
    distance, box = farthest(nplus, ties)
    detail = f"farthest N+ {distance * UNIT_UM:.2f} um from a tie {place(box)}"
    return Result("lu_b", breaches, detail), True


# wide-line spacing

def opened(metal, width):
    half = units(width) // 2
    return metal.sized(-half).sized(half)


def side_breaches(metal, wide, space, run):
    # Closing along x only fills each gap between facing edges in one row that is narrower than the space.
    half = units(space) // 2 - 1
    gaps = metal.sized(half, 0, 2).sized(-half, 0, 2) - metal
    contacts = (gaps.sized(1, 0, 2) & wide).merged()

    for contact in contacts.each():
        length = contact.bbox().height()
        if length <= units(run):
            continue
        band = kdb.Region(contact.bbox().enlarged(units(space), 0))
        part = gaps.interacting(kdb.Region(contact).sized(1, 0, 2)) & band
        gap = min(trapezoid.bbox().width()
                  for polygon in part.each() for trapezoid in polygon.decompose_trapezoids())
        yield part, gap, length


def wide_space(name, metal, tiers):
    found = []
    for rotation in (kdb.Trans.R0, kdb.Trans.R90):
        turn = kdb.Trans(rotation)
        turned = metal.transformed(turn)
        for width, run, space in tiers:
            wide = opened(turned, width)
            if wide.is_empty():
                continue
            for part, gap, length in side_breaches(turned, wide, space, run):
                shortfall = units(space) - gap
                text = (f"{gap * UNIT_UM:.3f} um beside a line wider than {width:g} um "
                        f"over a {length * UNIT_UM:.2f} um run, needs {space:g} um")
                found.append((shortfall, part.transformed(turn.inverted()), text))

    # a gap breaching both the narrow and the wide tier counts once
    merged = kdb.Region()
    for _, part, _ in found:
        merged += part
    areas = pieces(merged)
    if not areas:
        return Result(f"wide_space {name}", 0)
    worst = max(found, key=lambda item: item[0])
    return Result(f"wide_space {name}", len(areas), f"worst {worst[2]}, {place(worst[1].bbox())}")


def check(path, top=None):
    layer = load(path, top)
    lu_result, has_nplus = latchup(layer)
    results = [lu_result]
    has_metal = False
    for name, (gds_layer, tiers) in WIDE_SPACE.items():
        metal = layer(*gds_layer)
        has_metal = has_metal or not metal.is_empty()
        results.append(wide_space(name, metal, tiers))
    if not has_nplus and not has_metal:
        raise CannotJudge("no N+ and no metal to judge")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and wide-line spacing on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, needed when the file has several")
    args = parser.parse_args(argv)

    try:
        results = check(args.gds, args.top)
    except CannotJudge as error:
        print(f"rules: {error}", file=sys.stderr)
        print("rules: FAIL")
        return 2

    for result in results:
        print(result.line())
    failed = any(result.breaches for result in results)
    print("rules: FAIL" if failed else "rules: PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
