#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_layout.py  Drawn tank plot from its GDS
# ------------------------------------------------------------------------------
# Generates doc/plots/layout.png from the GDS that make layout writes:
# python3 tools/plot_layout.py build/layout/vco_core.gds [png]

import pathlib
import sys

import gdstk
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DEFAULT_PNG = ROOT / "doc" / "plots" / "layout.png"

# Layers drawn, bottom first: (layer, datatype), colour, opacity
LAYERS = (
    ((64, 20), "tab:olive",  0.25, "nwell"),
    ((65, 20), "tab:green",  0.6,  "diffusion"),
    ((66, 20), "tab:red",    0.7,  "poly"),
    ((67, 20), "tab:purple", 0.3,  "li1"),
    ((68, 20), "tab:blue",   0.3,  "met1"),
    ((69, 20), "tab:pink",   0.3,  "met2"),
    ((70, 20), "tab:cyan",   0.3,  "met3"),
    ((89, 44), "tab:brown",  0.5,  "capm"),
    ((71, 20), "gold",       0.25, "met4"),
    ((72, 20), "grey",       0.35, "met5"),
)


def polygons(path):
    library = gdstk.read_gds(str(path))
    tops = library.top_level()
    if len(tops) != 1:
        raise ValueError(f"{path}: expected one top cell, found {len(tops)}")
    top = tops[0]
    shapes = {}
    for polygon in top.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    return top.name, top.bounding_box(), shapes


def main(gds, png=DEFAULT_PNG):
    name, box, shapes = polygons(gds)
    (x0, y0), (x1, y1) = box
    height = 6.0
    figure, axes = plt.subplots(figsize=(height * (x1 - x0) / (y1 - y0) + 1.6, height))
    handles = []
    for key, colour, alpha, title in LAYERS:
        if key not in shapes:
            continue
        collection = PolyCollection(shapes[key], facecolors=colour, edgecolors="none",
                                    alpha=alpha, label=title)
        axes.add_collection(collection)
        handles.append(collection)
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{name}, {x1 - x0:.0f} um by {y1 - y0:.0f} um")
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.0, 1.0),
                fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(png, dpi=80, pil_kwargs={"optimize": True})


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: plot_layout.py GDS [PNG]")
    main(*sys.argv[1:])
