#!/usr/bin/env python3
# ==============================================================================
# plot_core.py  Drawing of the chaos_core layout
# ==============================================================================
# Generates doc/chaos_core.png from build/layout/chaos_core.gds, which
# `make layout` writes. Needs matplotlib and the klayout module; run it from
# the project's root.

import sys
from pathlib import Path

import klayout.db as db
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

# ------------------------------------------------------------------------------
# Layers drawn, bottom up
# ------------------------------------------------------------------------------
LAYERS = [
    ("NWell",     (31, 0),  "#d8c9a3", 1.0),
    ("Activ",     (1, 0),   "#3a9a3a", 1.0),
    ("GatPoly",   (5, 0),   "#c0392b", 1.0),
    ("PolyRes",   (128, 0), "#d35fb7", 1.0),
    ("Metal1",    (8, 0),   "#2f5fb3", 0.45),
    ("Metal2",    (10, 0),  "#b34fb3", 0.45),
    ("Metal3",    (30, 0),  "#2fa5a5", 0.45),
    ("Metal4",    (50, 0),  "#e08a1e", 0.6),
    ("Metal5",    (67, 0),  "#7a7a7a", 0.6),
    ("MIM",       (36, 0),  "#202020", 0.5),
    ("TopMetal1", (126, 0), "#f1c40f", 0.5),
]


def polygons(layout, top, key):
    region = db.Region(top.begin_shapes_rec(layout.layer(*key))).merged()
    scale = layout.dbu
    return [[(point.x * scale, point.y * scale) for point in polygon.each_point_hull()]
            for polygon in region.each()]


def main(gds=Path("build/layout/chaos_core.gds"), out=Path("doc/chaos_core.png")):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    box = top.dbbox()

    figure, axes = plt.subplots(figsize=(9, 4.6), dpi=110)
    handles = []
    for name, key, colour, alpha in LAYERS:
        shapes = polygons(layout, top, key)
        if not shapes:
            continue
        axes.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none", alpha=alpha))
        handles.append(Patch(facecolor=colour, alpha=alpha, label=name))
    axes.set_xlim(box.left - 1, box.right + 1)
    axes.set_ylim(box.bottom - 1, box.top + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"chaos_core, {box.width():.1f} x {box.height():.1f} um")
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(*[Path(argument) for argument in sys.argv[1:]])
