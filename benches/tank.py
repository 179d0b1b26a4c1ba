#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tank.py  Tuning span of the drawn tank with the coil model
# ------------------------------------------------------------------------------

import concurrent.futures
import math
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from llaclk import bench, spice, vco  # noqa: E402

DEFAULT_JOBS = 2

# The tank bench reads frequencies only, so it counts over 2.5 ns instead of
# the sweep's 3 ns and keeps its 6 ns settle. The count still holds five
# rising edges at 2.17 GHz, the lowest point at ss_hot. In 10 ns runs of
# every sweep point at ss_hot (revision df9fc30), a 5.5 ns settle with this
# count parted the window halves by up to 1.12 times the check, and 5 ns by
# 1.6 times. With 6 and 2.5 ns the bench read span_steps 4.688, 4.218 and
# 5.225 at tt, ss_hot and ff_cold, against 4.686, 4.215 and 5.243 with 6
# and 3 ns, and its window halves used 0.38, 0.88 and 0.52 of the check.
TIMING       = vco.Timing(vco.SWEEP_SETTLE, 2.5e-9)

FIGURES = (
    ("f_low_ghz",  "{:.4f}"),
    ("f_high_ghz", "{:.4f}"),
    ("span_steps", "{:.3f}"),
)

FAILURES = (bench.BenchError, spice.SpiceError, ValueError)


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

def sweep(corner, pool, jobs=DEFAULT_JOBS):
    """Every band at the window points, {(code, vtune): f_hz}.

    The points run in one deck for each job, so that the netlist and models
    are read once a job.
    """
    size = math.ceil(len(vco.CODES) * len(vco.VTUNE_WINDOW) / jobs)
    results = vco.sweep(corner, corner.folder, pool, vco.TANK, TIMING, size)
    return {point: result.f_hz for point, result in results.items()}


def figures(frequency):
    values = frequency.values()
    return {"f_low_ghz":  min(values) / 1e9,
            "f_high_ghz": max(values) / 1e9,
            "span_steps": vco.span_steps(frequency)}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    started = time.monotonic()
    try:
        corner = bench.environment()
        jobs = bench.jobs(DEFAULT_JOBS)
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
            frequency = sweep(corner, pool, jobs)
        vco.write_tuning(corner.folder / "tuning.csv", frequency)
        values = figures(frequency)
    except FAILURES as error:
        print(f"tank: {error}", file=sys.stderr)
        return 1

    print(f"tank: {len(frequency)} points in {time.monotonic() - started:.0f} s",
          file=sys.stderr)
    for name, form in FIGURES:
        print(f"{name} = {form.format(values[name])}")
    return 0


if __name__ == "__main__":
    bench.count_cpu("tank")
    sys.exit(main())
