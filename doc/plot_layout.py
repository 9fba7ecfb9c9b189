#!/usr/bin/env python3
"""Picture of the drawn nicaf_bq1, from the GDS that layout/nicaf_bq1.py writes."""
import sys

import gdstk
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawn layers, bottom to top, with their colours; cuts are left out
LAYERS = [
    ((31, 0), "NWell", "#c8e6c9"),
    ((1, 0), "Activ", "#4caf50"),
    ((5, 0), "GatPoly", "#d32f2f"),
    ((8, 0), "Metal1", "#1e88e5"),
    ((10, 0), "Metal2", "#8e24aa"),
    ((30, 0), "Metal3", "#00897b"),
    ((50, 0), "Metal4", "#f9a825"),
    ((67, 0), "Metal5", "#6d4c41"),
    ((36, 0), "MIM", "#90a4ae"),
    ((126, 0), "TopMetal1", "#546e7a"),
]


def main(gds, output):
    library = gdstk.read_gds(gds)
    tops = [cell for cell in library.top_level() if cell.name == "nicaf_bq1"]
    if not tops:
        raise SystemExit(f"plot_layout: {gds} has no top cell nicaf_bq1")
    top = tops[0]
    figure, axes = plt.subplots(figsize=(6.4, 6.4))
    for (layer, datatype), name, colour in LAYERS:
        shapes = [polygon.points for polygon in top.get_polygons(layer=layer, datatype=datatype)]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.55,
                                               label=name))
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"nicaf_bq1, {x1 - x0:.0f} x {y1 - y0:.0f} um")
    axes.legend(fontsize=7, loc="upper right", framealpha=0.9)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    print(f"plot_layout: wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_layout.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
