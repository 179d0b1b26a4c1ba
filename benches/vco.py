#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# vco.py  VCO tuning, tank load and varactor stress bench
# ------------------------------------------------------------------------------

import concurrent.futures
import math
import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from llaclk import bench, spice, vco  # noqa: E402

DEFAULT_JOBS = 4

FIGURES = (
    ("f_low_ghz",    "{:.4f}"),
    ("f_high_ghz",   "{:.4f}"),
    ("span_steps",   "{:.3f}"),
    ("load_ff",      "{:.2f}"),
    ("cvt_low_pf",   "{:.4f}"),
    ("cvt_high_pf",  "{:.4f}"),
    ("band_code",    "{:d}"),
    ("vtune_lock_v", "{:.4f}"),
    ("kvco_mhz_v",   "{:.2f}"),
    ("vvar_peak_v",  "{:.4f}"),
    ("device_peak_v",     "{:.4f}"),
    ("device_peak_code",  "{:d}"),
    ("device_peak_vtune", "{:.3f}"),
    ("power_mw",     "{:.3f}"),
    ("tail_start_v",      "{:.4f}"),
    ("tail_offset_mv",    "{:.2f}"),
)

ROW_FIGURES = ("f_low_ghz", "f_high_ghz", "span_steps", "load_ff", "vvar_peak_v",
               "device_peak_v")

FAILURES = (bench.BenchError, spice.SpiceError, ValueError)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def gain_figures(gain):
    """vvar/vtune magnitude and phase, named by rail and frequency."""
    figures = []
    for f_hz, rail, real, imag in gain:
        label = f"vvar{rail}_{{}}_{round(f_hz / 1e6):d}mhz"
        value = complex(real, imag)
        figures.append((label.format("gain"), abs(value), "{:.5f}"))
        figures.append((label.format("phase") + "_deg",
                        math.degrees(math.atan2(value.imag, value.real)), "{:.2f}"))
    return figures


def run(corner, folder, pool):
    figures = {}
    errors = []

    small_signal = pool.submit(vco.small_signal, corner, folder)
    results = vco.sweep(corner, folder, pool)
    frequency = {point: result.f_hz for point, result in results.items()}

    values = numpy.array(list(frequency.values()))
    power_point = results[vco.POWER_POINT]
    figures["f_low_ghz"] = values.min() / 1e9
    figures["f_high_ghz"] = values.max() / 1e9
    figures["vvar_peak_v"] = max(r.vvar_peak_v for r in results.values())
    figures["power_mw"] = power_point.core_power_w * 1e3

    # tail gate start, and the largest mean offset it leaves from the mirror
    figures["tail_start_v"] = vco.start_state(corner).tail_v
    figures["tail_offset_mv"] = max((r.tail_offset_v for r in results.values()),
                                    key=abs) * 1e3

    try:
        figures["span_steps"] = vco.span_steps(frequency)
    except FAILURES as error:
        errors.append(f"span_steps: {error}")

    try:
        load_div, load_out = vco.tank_load(corner, folder,
                                           power_point.common_mode_v)
        figures["load_ff"] = max(load_div, load_out) * 1e15
    except FAILURES as error:
        errors.append(f"load_ff: {error}")

    gains = []
    try:
        cvt, gain = small_signal.result()
        figures["cvt_low_pf"] = cvt[0][1] * 1e12
        figures["cvt_high_pf"] = cvt[-1][1] * 1e12
        gains = gain_figures(gain)
    except FAILURES as error:
        errors.append(f"small signal: {error}")

    band = vco.nearest_band(frequency, vco.CODES)
    figures["band_code"] = band
    searched = {}

    def search(code, vtune):
        searched[code, vtune] = vco.oscillation(corner, folder, code, vtune,
                                                timing=vco.SWEEP)
        return searched[code, vtune].f_hz

    try:
        lock = vco.lock_point(search, vco.CODES, pool, known=frequency)
        figures["vtune_lock_v"] = lock.vtune
        figures["kvco_mhz_v"] = abs(lock.kvco) / 1e6
    except FAILURES as error:
        errors.append(f"lock point: {error}")

    # device stress over every point run, the lock search's too
    try:
        (code, vtune), stress = vco.worst_stress(
            {point: r.stress for point, r in {**results, **searched}.items()})
        figures["device_peak_v"] = stress.volts
        figures["device_peak_code"] = code
        figures["device_peak_vtune"] = vtune
        print(f"vco: device peak {stress.volts:.4f} V, {stress.pair} of "
              f"{stress.device} at code {code}, {vtune:.3f} V", file=sys.stderr)
    except FAILURES as error:
        errors.append(f"device_peak_v: {error}")

    # slopes of the bands around the nearest one, over every point run there
    frequency.update({point: result.f_hz for point, result in searched.items()})
    codes = vco.grid_codes(band)
    slopes = vco.local_slopes({point: f for point, f in frequency.items()
                               if point[0] in codes}, codes)
    return figures, gains, frequency, slopes, errors


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    try:
        corner = bench.environment()
        with concurrent.futures.ThreadPoolExecutor(
                max_workers=bench.jobs(DEFAULT_JOBS)) as pool:
            figures, gains, frequency, slopes, errors = run(
                corner, corner.folder, pool)
        vco.write_tuning(corner.folder / "tuning.csv", frequency)
        vco.write_slopes(corner.folder / "slopes.csv", slopes)
    except FAILURES as error:
        print(f"vco: {error}", file=sys.stderr)
        return 1

    # Print every figure that exists. A lock point that no band reaches is a
    # design miss that the tuning rows already show, so only a missing row
    # figure fails the run.
    missing = []
    for name, form in FIGURES:
        if name in figures and math.isfinite(figures[name]):
            print(f"{name} = {form.format(figures[name])}")
        elif name in ROW_FIGURES:
            missing.append(name)
    for name, value, form in gains:
        print(f"{name} = {form.format(value)}")
    for error in errors:
        print(f"vco: {error}", file=sys.stderr)
    for name in missing:
        print(f"vco: row figure {name} could not be computed", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    bench.count_cpu("vco")
    sys.exit(main())
