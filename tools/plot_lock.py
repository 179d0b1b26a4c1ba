#!/usr/bin/env python3
#------------------------------------------------------------------------------
# plot_lock.py  Lock transient plot from a whole transistor run
#------------------------------------------------------------------------------
# Generates doc/plots/lock_CORNER.png from lock.csv and vtune.csv of the whole
# transistor lock (make plots after make lock-whole).

import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

TAIL_PS = 60


def main(lock_csv, png, corner):
    lock_csv = pathlib.Path(lock_csv)
    phase = numpy.loadtxt(lock_csv, delimiter=",", skiprows=1, ndmin=2)
    vtune = numpy.loadtxt(lock_csv.with_name("vtune.csv"), delimiter=",",
                          skiprows=1, ndmin=2)
    if phase.shape[1] != 3:
        sys.exit(f"{lock_csv}: expected time, transistor and model columns")
    time, transistors, predicted = 1e6 * phase[:, 0], 1e12 * phase[:, 1], 1e12 * phase[:, 2]

    figure, (step, tail, tune) = plt.subplots(3, 1, figsize=(6, 6.5), sharex=True)
    for axis in (step, tail):
        axis.plot(time, transistors, ".-", markersize=3, label="whole transistor loop")
        axis.plot(time, predicted, "-", linewidth=1, label="model")
        axis.axhline(50, color="grey", linestyle=":")
        axis.axhline(-50, color="grey", linestyle=":")
        axis.set_ylabel("phase error (ps)")
        axis.grid(True, alpha=0.3)
    step.legend(loc="lower right", fontsize=8)
    tail.set_ylim(-TAIL_PS, TAIL_PS)
    tail.set_title("tail on a picosecond scale", fontsize=9)

    tune.plot(1e6 * vtune[:, 0], vtune[:, 1])
    tune.set_ylabel("vtune, 10 ns mean (V)")
    tune.set_xlabel("time (us)")
    tune.grid(True, alpha=0.3)

    step.set_title(f"llaclk whole transistor lock, 1 ns step, {corner}")
    figure.tight_layout()
    figure.savefig(png, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_lock.py LOCK_CSV PNG CORNER")
    main(sys.argv[1], sys.argv[2], sys.argv[3])
