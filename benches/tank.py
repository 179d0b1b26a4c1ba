#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tank.py  Tuning span of the drawn tank with the coil model
# ------------------------------------------------------------------------------

import concurrent.futures
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from llaclk import bench, spice, vco  # noqa: E402

DEFAULT_JOBS = 2

FIGURES = (
    ("f_low_ghz",  "{:.4f}"),
    ("f_high_ghz", "{:.4f}"),
    ("span_steps", "{:.3f}"),
)

FAILURES = (bench.BenchError, spice.SpiceError, ValueError)


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

def sweep(corner, pool):
    """Every band at the window points, {(code, vtune): f_hz}."""
    results = vco.sweep(corner, corner.folder, pool, level=vco.TANK)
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
        with concurrent.futures.ThreadPoolExecutor(
                max_workers=bench.jobs(DEFAULT_JOBS)) as pool:
            frequency = sweep(corner, pool)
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
