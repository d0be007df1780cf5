#!/usr/bin/env python3
"""Plots a drawn layout's main layers and port labels to a small PNG."""
import argparse
import sys

import gdstk
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

# name, GDS layer, colour, opacity; drawn bottom first
LAYERS = [
    ("NWell", (31, 0), "#e8d44d", 0.25),
    ("Activ", (1, 0), "#2e9e44", 0.5),
    ("GatPoly", (5, 0), "#d62728", 0.6),
    ("Metal1", (8, 0), "#1f5fbf", 0.35),
    ("Metal2", (10, 0), "#b03cb0", 0.35),
    ("Metal3", (30, 0), "#17becf", 0.4),
    ("Metal4", (50, 0), "#ff7f0e", 0.4),
    ("Metal5", (67, 0), "#7f7f7f", 0.25),
    ("TopMetal1", (126, 0), "#8c564b", 0.25),
]
TEXT_LAYERS = {(8, 25), (10, 25), (30, 25), (50, 25)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--title", default="Gain stage layout")
    args = parser.parse_args()
    try:
        library = gdstk.read_gds(args.gds)
    except Exception as error:  # gdstk raises plain errors on a damaged stream
        sys.exit(f"plot_layout: {args.gds}: {error}")
    top = library.top_level()[0]

    figure, axes = plt.subplots(figsize=(7.5, 6.5), dpi=100)
    handles = []
    for name, (layer, datatype), colour, alpha in LAYERS:
        polygons = [polygon.points for polygon in top.get_polygons(layer=layer, datatype=datatype)]
        if not polygons:
            continue
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=alpha))
        handles.append(Patch(color=colour, alpha=min(1.0, alpha + 0.3), label=name))
    for label in top.get_labels():
        if (label.layer, label.texttype) in TEXT_LAYERS:
            axes.annotate(label.text, label.origin, fontsize=6, color="black",
                          xytext=(2, 2), textcoords="offset points")
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_ylabel("um")
    axes.set_title(f"{args.title} ({x1 - x0:.0f} x {y1 - y0:.0f} um)", fontsize=9)
    axes.tick_params(labelsize=7)
    axes.legend(handles=handles, fontsize=6, loc="upper right", framealpha=0.8)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
