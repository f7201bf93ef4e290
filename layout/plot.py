#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plot.py   picture of a drawn cell
# ----------------------------------------------------------------------
import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt                  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# layer, colour, opacity, in drawing order
LAYERS = [
    ((31, 0),  "#e0c060", 0.25, "NWell"),
    ((1, 0),   "#40a040", 0.6,  "Activ"),
    ((5, 0),   "#d04040", 0.7,  "GatPoly"),
    ((8, 0),   "#4060c0", 0.35, "Metal1"),
    ((10, 0),  "#a040c0", 0.35, "Metal2"),
    ((30, 0),  "#40b0b0", 0.45, "Metal3"),
    ((50, 0),  "#c08040", 0.45, "Metal4"),
    ((67, 0),  "#808080", 0.35, "Metal5"),
    ((36, 0),  "#f0a0a0", 0.5,  "MIM"),
    ((134, 0), "#303030", 0.25, "TopMetal2"),
]


def main():
    parser = argparse.ArgumentParser(description="Plot a drawn cell, named as its GDS file.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    args = parser.parse_args()

    library = gdstk.read_gds(str(args.gds))
    top = next(cell for cell in library.top_level() if cell.name == args.gds.stem)
    figure, axes = plt.subplots(figsize=(8, 5.4), dpi=110)
    for (layer, datatype), colour, alpha, name in LAYERS:
        polygons = [p.points for p in top.get_polygons(layer=layer, datatype=datatype)]
        axes.add_collection(PolyCollection(polygons, facecolor=colour, edgecolor="none", alpha=alpha, label=name))
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
