#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plot.py   picture of the drawn loads for the documents
# ----------------------------------------------------------------------
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

GDS    = "build/gds/arrsteer_loads.gds"
OUTPUT = "doc/layout.png"

# layer, colour, opacity, drawn from the bottom up
LAYERS = [
    ((64, 20), "#e8e0a0", 0.6, "nwell"),
    ((65, 20), "#3aa655", 0.9, "diff"),
    ((65, 44), "#9b6a2f", 0.9, "tap"),
    ((66, 20), "#d03030", 0.9, "poly"),
    ((67, 20), "#8a5cc2", 0.5, "li"),
    ((68, 20), "#2f6fd0", 0.5, "met1"),
    ((69, 20), "#d08a2f", 0.5, "met2"),
    ((70, 20), "#2fb5c0", 0.35, "met3"),
    ((89, 44), "#707070", 0.35, "capm"),
    ((71, 20), "#c02f8f", 0.25, "met4"),
]


def main(gds, output):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    scale = layout.dbu
    box = top.dbbox()
    figure, axes = plt.subplots(figsize=(10, min(8.0, 1.0 + 9.0 * box.height() / box.width())), dpi=110)

    # merged shapes per layer
    for (layer, datatype), colour, alpha, name in LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index))
        region.merge()
        polygons = []
        for polygon in region.each():
            points = [(p.x * scale, p.y * scale) for p in polygon.to_simple_polygon().each_point()]
            polygons.append(points)
        axes.add_collection(PolyCollection(polygons, facecolor=colour, edgecolor="none",
                                           alpha=alpha, label=name))

    # port labels
    for layer in (68, 69, 70, 71):
        index = layout.find_layer(layer, 5)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                text = shape.text
                axes.annotate(text.string, (text.x * scale, text.y * scale), fontsize=6,
                              ha="center", va="center")

    axes.set_xlim(box.left - 2, box.right + 2)
    axes.set_ylim(box.bottom - 2, box.top + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(loc="upper center", ncol=len(LAYERS), fontsize=6, frameon=False,
                bbox_to_anchor=(0.5, 1.12))
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(*(sys.argv[1:3] if len(sys.argv) > 2 else (GDS, OUTPUT)))
