#!/usr/bin/env python3
#------------------------------------------------------------------------------
# plot_lock.py  Lock transient plot from a loop bench run
#------------------------------------------------------------------------------
# Generates doc/plots/lock_tt.png from lock.csv and vtune.csv of the loop bench
# (make plots after a sign-off run).

import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402


def main(lock_csv, png):
    lock_csv = pathlib.Path(lock_csv)
    phase = numpy.loadtxt(lock_csv, delimiter=",", skiprows=1, ndmin=2)
    vtune = numpy.loadtxt(lock_csv.with_name("vtune.csv"), delimiter=",",
                          skiprows=1, ndmin=2)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(1e6 * phase[:, 0], 1e12 * phase[:, 1], ".-", markersize=3)
    top.axhline(50, color="grey", linestyle=":")
    top.axhline(-50, color="grey", linestyle=":")
    top.set_ylabel("phase error (ps)")
    top.grid(True, alpha=0.3)

    bottom.plot(1e6 * vtune[:, 0], vtune[:, 1])
    bottom.set_ylabel("vtune, 10 ns mean (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)

    top.set_title("llaclk transistor loop, 1 ns phase step, tt")
    figure.tight_layout()
    figure.savefig(png, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py LOCK_CSV PNG")
    main(sys.argv[1], sys.argv[2])
