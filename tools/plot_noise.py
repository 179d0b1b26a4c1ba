#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_noise.py  Output phase noise by source from a model bench run
# ------------------------------------------------------------------------------
# Generates doc/plots/phase_noise.png from the phase_noise.csv that the model
# bench leaves in its run folder: python3 tools/plot_noise.py CSV CORNER [png]

import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from llaclk import jitter  # noqa: E402

DEFAULT_PNG = ROOT / "doc" / "plots" / "phase_noise.png"


def main(csv, corner, png=DEFAULT_PNG):
    frequency, columns = jitter.read_table(csv)
    if "total" not in columns:
        raise ValueError(f"{csv}: no total column")

    figure, axes = plt.subplots(figsize=(5.5, 4.0))
    for name, level in columns.items():
        if name == "total":
            continue
        axes.semilogx(frequency, level, linewidth=0.9, label=name)
    rms = jitter.rms_jitter(frequency, columns["total"])
    axes.semilogx(frequency, columns["total"], color="black", linewidth=1.6,
                  label=f"total, {rms * 1e12:.2f} ps rms")

    axes.axvspan(jitter.BAND_LOW, jitter.BAND_TOP, color="grey", alpha=0.1, linewidth=0)
    axes.set_xlabel("offset from 2.40 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Output phase noise by source, estimate at {corner}")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(png, dpi=80, pil_kwargs={"optimize": True})


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_noise.py PHASE_NOISE_CSV CORNER [PNG]")
    main(*sys.argv[1:])
