#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_cases.py  Measurement dictionaries for the model tests
# ------------------------------------------------------------------------------

# Test inputs for the model, one dictionary per corner in the layout of the
# block measurements. Taken from the last transistor runs are |Kvco| at 0.9 V,
# the band nearest 2.40 GHz there, the band step, the vtune input capacitance,
# R2, C1, C2 and R3 with the kit's spread at ss_hot, Icp, the reset pulse,
# the watchdog delays, and the release flop, divider release and reference
# delay of the release run at each corner's temperature. Icp follows 1/R2,
# because the bias holds Icp R2. The tuning curves come from an LC formula
# with two logistic varactor groups, and the pump curve shape, leakage, vvar
# rail gains, preset time constant and start-up time are assumed values of
# the right order, so no figure computed from these files stands for the
# circuit.

import json
import math
import pathlib

HERE = pathlib.Path(__file__).resolve().parent

# ------------------------------------------------------------------------------
# Corner figures
# ------------------------------------------------------------------------------

CORNERS = {
    #           vdd    temp code  f_code   kvco  lsb       r2       c1        c2         cvt_low   cvt_high  leakage reset    short    long     vmid  tau    flop      release   matched   startup
    "tt":      (1.80,   27, 16, 2.404e9, 72e6, 12.0e-15, 24.0e3,  36.9e-12, 0.300e-12, 1.37e-12, 2.02e-12, -3e-9,  150e-12, 0.80e-9, 14.8e-9, 0.90, 30e-9, 0.295e-9, 0.843e-9, 0.886e-9, 1.5e-6),
    "ss_hot":  (1.71,  125, 11, 2.397e9, 80e6, 13.6e-15, 28.56e3, 41.7e-12, 0.339e-12, 1.54e-12, 2.12e-12, 12e-9,  170e-12, 0.93e-9, 15.9e-9, 0.89, 40e-9, 0.419e-9, 0.988e-9, 1.178e-9, 2.0e-6),
    "ff_cold": (1.89,  -40, 21, 2.402e9, 62e6, 10.6e-15, 24.0e3,  36.9e-12, 0.300e-12, 1.22e-12, 1.91e-12, -1e-9,  135e-12, 0.70e-9, 13.7e-9, 0.91, 25e-9, 0.219e-9, 0.702e-9, 0.667e-9, 1.2e-6),
}

COIL          = 4e-9
ICP_NOMINAL   = 125e-6
R2_NOMINAL    = 24.0e3
R_IN_NOMINAL  = 3.1e3       # four 12.4 kohm varactor feeds, with R2's spread
PUMP_MISMATCH = 0.02
R3            = 3.0e3
GROUP_CENTRES = (0.40, 0.95)
GROUP_WIDTH   = 0.20
WINDOW        = (0.4, 0.9, 1.4)
FINE_SWEEP    = [round(0.4 + 0.1 * k, 1) for k in range(11)]

# vvar/vtune of each rail: coupling share and rail time constant
RAILS         = {1: (0.029, 278e-9), 2: (0.025, 250e-9)}
RAIL_POINTS   = (1e6, 3e6)


# ------------------------------------------------------------------------------
# Tank
# ------------------------------------------------------------------------------

def logistic(x):
    return 1.0 / (1.0 + math.exp(-x))


def varactor(vtune, scale):
    return scale * sum(logistic((vtune - centre) / GROUP_WIDTH) for centre in GROUP_CENTRES)


def tank_frequency(fixed, lsb, scale, code, vtune):
    capacitance = fixed + code * lsb + varactor(vtune, scale)
    return 1.0 / (2.0 * math.pi * math.sqrt(COIL * capacitance))


def solve(function, low, high, count=200):
    for _ in range(count):
        middle = 0.5 * (low + high)
        if (function(low) < 0.0) == (function(middle) < 0.0):
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def tank(code, f_code, kvco, lsb):
    """Fixed capacitance and varactor scale for f_code at code and 0.9 V."""
    def fixed_for(scale):
        return solve(lambda c: tank_frequency(c, lsb, scale, code, 0.9) - f_code, 0.3e-12, 1.5e-12)

    def slope_error(scale):
        fixed = fixed_for(scale)
        step = 1e-4
        slope = (tank_frequency(fixed, lsb, scale, code, 0.9 + step)
                 - tank_frequency(fixed, lsb, scale, code, 0.9 - step)) / (2 * step)
        return abs(slope) - kvco

    scale = solve(slope_error, 1e-15, 200e-15)
    return fixed_for(scale), scale


# ------------------------------------------------------------------------------
# Pump
# ------------------------------------------------------------------------------

def pump_curve(vdd, icp):
    rows = []
    count = int(round((vdd - 0.2) / 0.05)) + 1
    for k in range(count):
        vout = round(0.1 + 0.05 * k, 4)
        headroom_up = max(vout - 0.12, 0.0)
        headroom_dn = max(vdd - 0.16 - vout, 0.0)
        i_up = icp * (1 + 0.02 * (vout - 0.9)) * (1 - math.exp(-headroom_up / 0.075))
        i_dn = icp * (1 - PUMP_MISMATCH) * (1 - 0.02 * (vout - 0.9)) * (1 - math.exp(-headroom_dn / 0.085))
        rows.append([vout, i_up, i_dn])
    return rows


# ------------------------------------------------------------------------------
# Dictionary
# ------------------------------------------------------------------------------

def corner_dictionary(name):
    (vdd, temp, code, f_code, kvco, lsb, r2, c1, c2, cvt_low, cvt_high, leakage,
     reset, short, long, vmid, tau, flop, release, matched, startup) = CORNERS[name]
    fixed, scale = tank(code, f_code, kvco, lsb)

    tuning = []
    for band in range(32):
        sweep = FINE_SWEEP if abs(band - code) <= 2 else WINDOW
        for vtune in sweep:
            tuning.append([band, vtune, tank_frequency(fixed, lsb, scale, band, vtune)])

    vvar_gain = []
    for rail, (share, time_constant) in RAILS.items():
        for f_hz in RAIL_POINTS:
            s = 2j * math.pi * f_hz * time_constant
            gain = share * s / (1 + s)
            vvar_gain.append([f_hz, rail, gain.real, gain.imag])

    icp = ICP_NOMINAL * R2_NOMINAL / r2
    pump = pump_curve(vdd, icp)
    middle = [row for row in pump if abs(row[0] - 0.9) < 1e-9][0]

    return {
        "corner": name, "vdd": vdd, "temp": temp,
        "tuning": tuning,
        "cvt": [[0.4, cvt_low], [1.4, cvt_high]],
        "port": [[0.4, R_IN_NOMINAL * r2 / R2_NOMINAL, cvt_low],
                 [1.4, R_IN_NOMINAL * r2 / R2_NOMINAL, cvt_high]],
        "vvar_gain": vvar_gain,
        "pump": pump,
        "icp_up": middle[1], "icp_dn": middle[2],
        "leakage": leakage,
        "r2": r2, "c1": c1, "c2": c2, "r3": R3,
        "vmid": vmid, "preset_tau": tau,
        "reset_pulse": reset,
        "watchdog_short": short, "watchdog_long": long,
        "release_flop": flop,
        "release_delay": release,
        "reference_delay": matched,
        "startup": startup,
    }


def dump(dictionary):
    """JSON with one table row a line."""
    entries = []
    for key, value in dictionary.items():
        if isinstance(value, list):
            rows = ",\n".join("  " + json.dumps(row) for row in value)
            entries.append(f"{json.dumps(key)}: [\n{rows}\n ]")
        else:
            entries.append(f"{json.dumps(key)}: {json.dumps(value)}")
    return "{\n " + ",\n ".join(entries) + "\n}\n"


def main():
    for name in CORNERS:
        path = HERE / f"model_{name}.json"
        path.write_text(dump(corner_dictionary(name)))
        print(path)


if __name__ == "__main__":
    main()
