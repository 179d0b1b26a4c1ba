#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# holdover.py  Loss of reference in lock, RTL around the model
# ------------------------------------------------------------------------------

import concurrent.futures
import json
import math
import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from llaclk import bench, blocks, cosim, vco  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

F_TARGET      = 2.40e9
NEAR_CODES    = 1           # bands measured either side of the lock band
# The band search starts from the lock band of the process corner at 125 C
# (the tt band elsewhere) instead of probing codes 10 and 21. At tt, ss_hot
# and ff_cold (schematic, against revision df9fc30) every tuning row came
# out within 0.004 Hz of the earlier one, from 11 runs in 6 decks instead
# of 12 to 13 runs in 9 to 10 decks.
PROBE_CODES   = {"tt": 16, "ss": 11, "ff": 22}
BAND_STEP     = 1.5e-21     # 1/Hz^2 per code
# No figure here depends on the start-up time, and its run takes minutes at
# 125 C, so the design value stands in for it.
STARTUP       = 2e-6
# The return case restarts the divider at the mean restart error and at the
# earliest and latest of the tank phases that the release run spreads.
RESTART_MATCH = 1e-12
# The vtune port is fitted at 16 and 48 MHz over 62.5 ns. Against 8 and
# 24 MHz (holdover bench, schematic, revision df9fc30) C read 3.2 to 4.1 %
# lower and R_in 0.5 % lower at tt, ss_hot and ff_cold, drift_pct rose from
# 0.1163, 0.1147 and 0.1366 % to 0.1201, 0.1187 and 0.1401 %, and
# relock_drift_pct from 0.2147, 0.2259 and 0.2075 % to 0.2155, 0.2271 and
# 0.2081 %. The port run took 20 to 25 core-s instead of 32 to 40.
PORT_TONES    = (16e6, 48e6)


class HoldoverError(bench.BenchError):
    """A holdover figure that can't be computed."""


# ------------------------------------------------------------------------------
# Blocks at the corner
# ------------------------------------------------------------------------------

def tuning(corner, folder, pool, jobs):
    """Lock point and tuning rows of the lock band and its neighbours.

    The other codes follow from a line in 1/f^2 against the code through the
    measured ones at each window vtune, since the bank adds capacitance in
    equal steps. They only carry the band search to the lock band.
    """
    # Full timing: with the sweeps' shorter one, a run of this bench at tt
    # read the bands 0.17 MHz higher at 0.9 V and the RTL locked on band 18
    # instead of 17.
    tank = vco.PointRuns(corner, folder / "vco", pool, vco.FULL, jobs)

    # band, then the window points of it and its neighbours
    probe = PROBE_CODES.get(corner.process, PROBE_CODES["tt"])
    band = vco.band_search(tank.frequency, pool=tank, start=(probe, BAND_STEP))
    codes = [c for c in range(band - NEAR_CODES, band + NEAR_CODES + 1) if c in vco.CODES]
    tank.run([(c, v) for c in codes for v in vco.VTUNE_WINDOW])
    point = vco.lock_point(tank.frequency, [band], tank, tank.known())
    known = tank.known()

    rows = [[c, v, f] for (c, v), f in sorted(known.items()) if c in codes]
    for vtune in vco.VTUNE_WINDOW:
        inverse = [known[c, vtune] ** -2.0 for c in codes]
        slope, offset = numpy.polyfit(codes, inverse, 1)
        for code in vco.CODES:
            if code not in codes:
                rows.append([code, vtune, float((offset + slope * code) ** -0.5)])
    return point, rows


def measurements(corner, folder, jobs):
    folder.mkdir(parents=True, exist_ok=True)
    # The blocks need no lock point, so they run beside the band search in
    # their own pool, and the port follows the search.
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool, \
            concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as side:
        runs = {"small_signal": side.submit(vco.small_signal, corner, folder / "vco"),
                "pump":         side.submit(blocks.pump, corner, folder),
                "preset":       side.submit(blocks.preset, corner, folder),
                "watchdog":     side.submit(blocks.watchdog, corner, folder),
                "release":      side.submit(blocks.release, corner, folder),
                "leakage":      side.submit(blocks.leakage, corner, folder),
                "filter":       side.submit(blocks.filter_values, corner, folder),
                "reset_pulse":  side.submit(blocks.reset_pulse, corner, folder)}
        point, rows = tuning(corner, folder, pool, jobs)
        port = blocks.port(corner, folder / "port", [(point.code, point.vtune)], pool,
                           PORT_TONES)
        done = {name: run.result() for name, run in runs.items()}
        cvt, gain = done["small_signal"]
        pump, icp_up, icp_dn = done["pump"]
        vmid, preset_tau = done["preset"]
        watchdog_short, watchdog_long = done["watchdog"]
        release = done["release"]
        values = {
            "corner":         corner.name,
            "vdd":            corner.vdd,
            "temp":           corner.temp,
            "tuning":         rows,
            "cvt":            cvt,
            "port":           port,
            "vvar_gain":      gain,
            "pump":           pump,
            "icp_up":         icp_up,
            "icp_dn":         icp_dn,
            "leakage":        done["leakage"],
            **done["filter"],
            "vmid":           vmid,
            "preset_tau":     preset_tau,
            "reset_pulse":    done["reset_pulse"],
            "watchdog_short": watchdog_short,
            "watchdog_long":  watchdog_long,
            **{key: release[key] for key in blocks.RELEASE_KEYS},
            "startup":        STARTUP,
            "source":         (f"holdover bench at {corner.name}, {corner.temp:g} C: "
                               f"codes {point.code - NEAR_CODES} to "
                               f"{point.code + NEAR_CODES} simulated, the others "
                               f"extrapolated; startup not measured"),
        }
    blocks.check(values)
    return point, values, release["restart_errors"]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def number(record, key):
    value = record.get(key)
    if value is None or not math.isfinite(value):
        raise HoldoverError(f"{record['case']}: no {key}")
    return value


def restart_cases(parameters, restarts):
    return [{"name": "mean", "restart_s": parameters.restart_error},
            {"name": "earliest", "restart_s": min(restarts)},
            {"name": "latest", "restart_s": max(restarts)}]


def main():
    corner = bench.environment()
    folder = corner.folder
    point, values, restarts = measurements(corner, folder / "blocks", bench.jobs(1))
    table = folder / "measurements.json"
    table.write_text(json.dumps(values, indent=1) + "\n", encoding="utf-8")
    cases = restart_cases(cosim.load_parameters(table), restarts)
    (folder / "cases.json").write_text(json.dumps(cases) + "\n", encoding="utf-8")

    runner = cosim.build(folder / "build")
    results = cosim.test(runner, "test_holdover", folder / "cosim",
                         {cosim.PARAMETERS_ENV: str(table),
                          cosim.CASES_ENV: str(folder / "cases.json")})
    records = cosim.read_records(results)
    losses = [r for r in records if r["case"] == "loss_in_lock"]
    returns = {r["restart"]: r for r in records if r["case"] == "return_after_5us"}
    missing = [case["name"] for case in cases if case["name"] not in returns]
    if len(losses) != 1 or missing:
        raise HoldoverError(f"cases gave no result ({', '.join(missing) or 'loss_in_lock'}), "
                            f"see {folder / 'cosim' / 'sim.log'}")
    loss = losses[0]
    if loss["state"] != 5 or loss["band_after"] != loss["band"]:
        raise HoldoverError(f"after the loss the RTL is in state {loss['state']} "
                            f"on band {loss['band_after']}, not holding band {loss['band']}")
    for case in cases:
        back = returns[case["name"]]
        if back["searched"] or back["band_after"] != back["band"]:
            raise HoldoverError(f"the {case['name']} relock searched again or changed band")
        restart = number(back, "restart_s")
        if abs(restart - case["restart_s"]) > RESTART_MATCH:
            raise HoldoverError(f"the {case['name']} relock restarted {1e9 * restart:.4f} ns "
                                f"off the detector's reference, not "
                                f"{1e9 * case['restart_s']:.4f} ns")

    print(f"# model around the RTL in Icarus, block figures from schematic runs at "
          f"{corner.name} {corner.temp:g} C")
    print(f"lock_band = {point.code}")
    print(f"kvco_mhz_v = {abs(point.kvco) / 1e6:.2f}")
    print(f"lock_vtune_v = {loss['lock_vtune']:.4f}")
    print(f"leakage_na = {1e9 * values['leakage']:.4f}")
    print(f"watchdog_short_ns = {1e9 * values['watchdog_short']:.4f}")
    print(f"watchdog_long_ns = {1e9 * values['watchdog_long']:.3f}")
    print(f"release_flop_ns = {1e9 * values['release_flop']:.4f}")
    print(f"release_delay_ns = {1e9 * values['release_delay']:.4f}")
    print(f"reference_delay_ns = {1e9 * values['reference_delay']:.4f}")
    print(f"holdover_ns = {1e9 * number(loss, 'holdover_s'):.2f}")
    print(f"peak_100ns_pct = {100 * number(loss, 'peak'):.4f}")
    print(f"flag_edges = {number(loss, 'flag_edges'):d}")
    print(f"drift_pct = {100 * number(loss, 'drift'):.4f}")
    for case in cases:
        back = returns[case["name"]]
        print(f"restart_{case['name']}_ns = {1e9 * number(back, 'restart_s'):.4f}")
        print(f"relock_{case['name']}_us = {1e6 * number(back, 'relock_s'):.3f}")
        print(f"relock_drift_{case['name']}_pct = {100 * number(back, 'drift'):.4f}")
    print(f"relock_us = {1e6 * max(number(r, 'relock_s') for r in returns.values()):.3f}")
    print(f"relock_drift_pct = {100 * max(number(r, 'drift') for r in returns.values()):.4f}")
    return 0


if __name__ == "__main__":
    bench.count_cpu("holdover")
    try:
        sys.exit(main())
    except (bench.BenchError, cosim.CosimError) as error:
        print(f"holdover: {error}", file=sys.stderr)
        sys.exit(1)
