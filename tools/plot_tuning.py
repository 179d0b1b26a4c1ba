#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_tuning.py  Band tuning curves from a vco bench run
# ------------------------------------------------------------------------------
# Generates doc/plots/tuning.png from the tuning.csv that the vco bench leaves
# in its work folder: python3 tools/plot_tuning.py DIR/tuning.csv [png]

import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DEFAULT_PNG = ROOT / "doc" / "plots" / "tuning.png"

BAND_LOW  = 2.35
BAND_HIGH = 2.45


def read_tuning(path):
    table = numpy.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if table.shape[1] != 3 or table.shape[0] == 0:
        raise ValueError(f"{path}: expected rows of code, vtune, f_hz")
    if not numpy.all(numpy.isfinite(table)):
        raise ValueError(f"{path}: holds a value that is not finite")
    return table


def main(csv, png=DEFAULT_PNG):
    table = read_tuning(csv)
    codes = numpy.unique(table[:, 0]).astype(int)

    figure, axes = plt.subplots(figsize=(5.5, 4.0))
    colours = plt.cm.viridis(numpy.linspace(0.0, 1.0, codes.size))
    for code, colour in zip(codes, colours):
        rows = table[table[:, 0] == code]
        rows = rows[numpy.argsort(rows[:, 1])]
        axes.plot(rows[:, 1], rows[:, 2] / 1e9, ".-", color=colour,
                  linewidth=0.8, markersize=3)

    axes.axhspan(BAND_LOW, BAND_HIGH, color="grey", alpha=0.15, linewidth=0)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"VCO tuning, codes {codes[0]} (top) to {codes[-1]} (bottom)")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=80, pil_kwargs={"optimize": True})


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: plot_tuning.py TUNING_CSV [PNG]")
    main(*sys.argv[1:])
