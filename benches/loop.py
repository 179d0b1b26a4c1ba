#!/usr/bin/env python3
#------------------------------------------------------------------------------
# loop.py  Closed transistor loop from preset codes
#------------------------------------------------------------------------------

import concurrent.futures
import os
import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from llaclk import measure, spice  # noqa: E402

#------------------------------------------------------------------------------
# Run settings
#------------------------------------------------------------------------------

F_TARGET     = 2.40e9
F_REFERENCE  = 100e6
PHASE_STEP   = 1e-9         # reference leads the first feedback edge by this
T_RELEASE    = 60e-9        # divider reset released once the tank has settled
T_PRERUN     = 140e-9
T_LOCK       = 3e-6         # loop run after the first armed edge pair
T_TUNE       = 60e-9        # open-loop run for one VCO frequency
T_COUNT      = 25e-9        # counted at the end of that run
STEPS_CYCLE  = 50
LAST_CYCLES  = 20
EDGE         = 100e-12
R_SOURCE     = 50.0         # reference source impedance
R_CONTROL    = 1e3          # output impedance standing for a logic flop
C_LOAD       = 200e-15      # ADC clock input
CODES        = 32
START_CODES  = (6, 16, 26)
TUNE_POINTS  = (0.6, 0.9, 1.2)

# filter nodes preset with vtune (pump output, C1 top plate)
FILTER_NODES = ("xana.cpout", "xana.vtune", "xana.xlf.zero")

LEVELS = ("vco", "divider", "llaclk_analog")


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name}"]
                for name in ("HEADER", "NETLIST", "DIR", "CORNER", "VDD")}
    except KeyError as missing:
        sys.exit(f"loop: {missing} is not set")


def jobs():
    return max(1, int(os.environ.get("LLACLK_JOBS", "1")))


#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

def control(name, node, vdd, at=None, start=0):
    """A logic control driven through a flop-like impedance with real edges."""
    low, high = start * vdd, (1 - start) * vdd
    if at is None:
        source = f"v{name} {node}_s 0 {low}"
    else:
        source = f"v{name} {node}_s 0 pwl(0 {low} {at:.4e} {low} {at + EDGE:.4e} {high})"
    return f"{source}\nr{name} {node}_s {node} {R_CONTROL}"


def deck(env, code, vtune, t_stop, saves, t_arm=None, t_reference=0.0,
         release=True):
    vdd = float(env["VDD"])
    step = 1.0 / (F_TARGET * STEPS_CYCLE)
    levels = "\n".join(f".include {ROOT / 'cells' / 'levels' / name}.spice"
                       for name in LEVELS)
    band = "\n".join(control(f"b{bit}", f"b{bit}", vdd, start=(code >> bit) & 1)
                     for bit in range(5))
    arm = control("arm", "arm", vdd, at=t_arm)
    reset = control("rst", "div_rst", vdd, at=T_RELEASE if release else None,
                    start=1)
    preset = " ".join(f"v({node})={vtune:.4f}" for node in FILTER_NODES)
    half = 0.5 / F_REFERENCE - EDGE

    return f"""* llaclk closed loop, corner {env['CORNER']}
.include {env['HEADER']}
.include {env['NETLIST']}
{levels}

* supply
vsup vdd 0 {vdd}

* reference through its source impedance
vref ref_s 0 pulse(0 {vdd} {t_reference:.4e} {EDGE} {EDGE} {half:.4e} {1 / F_REFERENCE:.4e})
rref ref_s ref_in {R_SOURCE}

* controls
{band}
{control("en", "en", vdd, start=1)}
{control("out_en", "out_en", vdd, start=1)}
{control("preset", "preset", vdd)}
{control("lock", "lock", vdd)}
{reset}
{arm}

* tank start
* The kick stands for the noise that starts a real tank.
ikick 0 xana.tp pulse(0 200u 1n 20p 20p 200p)

xana ref_in clk_out clk_div hold b0 b1 b2 b3 b4 en arm lock preset div_rst out_en
+ vdd 0 llaclk_analog
cload clk_out 0 {C_LOAD}

.ic {preset}
.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save {' '.join(saves)}
tran {step:.4e} {t_stop:.4e} 0 {step:.4e}
wrdata result.dat {' '.join(saves)}
rusage totaltime
.endc
.end
"""


def simulate(env, folder, code, vtune, t_stop, saves, **options):
    spice.run(deck(env, code, vtune, t_stop, saves, **options),
              folder, folder.name)
    return spice.read_wrdata(folder / "result.dat")


#------------------------------------------------------------------------------
# VCO at this corner, on the loop's own netlist with the pump disarmed
#------------------------------------------------------------------------------

def tank_frequency(env, folder, code, vtune):
    data = simulate(env, folder, code, vtune, T_TUNE,
                    ["v(xana.tp)", "v(xana.tn)"], release=False)
    time = data["time"]
    window = time >= T_TUNE - T_COUNT
    swing = data["v(xana.tp)"] - data["v(xana.tn)"]
    return measure.frequency(time[window], swing[window], 0.0)


def sweep(env, folder, points, known=()):
    points = [point for point in points if point not in known]
    with concurrent.futures.ThreadPoolExecutor(jobs()) as pool:
        runs = {point: pool.submit(tank_frequency, env,
                                   folder / f"c{point[0]:02d}_v{point[1]:.2f}",
                                   *point)
                for point in points}
        return {point: run.result() for point, run in runs.items()}


def lock_point(env, folder):
    """Band code nearest the target at 0.9 V, and vtune for the target in it."""
    found = sweep(env, folder, [(code, 0.9) for code in START_CODES])

    codes = numpy.array(START_CODES, dtype=float)
    inverse_square = numpy.array([found[(code, 0.9)] ** -2 for code in START_CODES])
    slope, offset = numpy.polyfit(codes, inverse_square, 1)
    guess = int(round((F_TARGET ** -2 - offset) / slope))
    guess = min(max(guess, 1), CODES - 2)
    found.update(sweep(env, folder, [(code, 0.9) for code in
                                     (guess - 1, guess, guess + 1)], found))
    code = min((point[0] for point in found),
               key=lambda c: abs(found[(c, 0.9)] - F_TARGET))

    found.update(sweep(env, folder, [(code, v) for v in TUNE_POINTS], found))
    volts = numpy.array(TUNE_POINTS)
    hertz = numpy.array([found[(code, v)] for v in TUNE_POINTS])
    fit = numpy.polyfit(volts, hertz, 2)
    roots = [r.real for r in numpy.roots(fit - [0, 0, F_TARGET])
             if abs(r.imag) < 1e-9 and 0.3 <= r.real <= 1.5]
    if not roots:
        sys.exit(f"loop: band {code} does not reach {F_TARGET:.4g} Hz "
                 f"between 0.3 and 1.5 V: {hertz}")
    vtune = min(roots, key=lambda r: abs(r - 0.9))
    kvco = numpy.polyval(numpy.polyder(fit), vtune)
    return code, vtune, kvco


#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

def rising(data, node, vdd):
    return measure.crossings(data["time"], data[node], 0.5 * vdd, "rise")


def main():
    env = environment()
    vdd = float(env["VDD"])
    folder = pathlib.Path(env["DIR"])

    code, vtune, kvco = lock_point(env, folder / "tune")
    print(f"band_code = {code}")
    print(f"vtune_preset_v = {vtune:.4f}")
    print(f"kvco_mhz_v = {abs(kvco) / 1e6:.2f}")

    # feedback timing with the pump disarmed
    data = simulate(env, folder / "prerun", code, vtune, T_PRERUN,
                    ["v(ref_in)", "v(clk_div)"])
    feedback = rising(data, "v(clk_div)", vdd)
    feedback = feedback[feedback > T_RELEASE]
    if feedback.size == 0:
        sys.exit("loop: no feedback edge after the divider release")
    first = feedback[0]
    t_reference = first - PHASE_STEP
    while t_reference > 1.0 / F_REFERENCE:
        t_reference -= 1.0 / F_REFERENCE
    print(f"first_feedback_ns = {first * 1e9:.3f}")

    # closed loop from the phase step
    saves = ["v(ref_in)", "v(clk_div)", "v(xana.vtune)", "i(vsup)"]
    data = simulate(env, folder / "lock", code, vtune, first + T_LOCK, saves,
                    t_arm=first - 3e-9, t_reference=t_reference)
    time = data["time"]

    reference = rising(data, "v(ref_in)", vdd)
    reference = reference[reference > first - 0.5 / F_REFERENCE]
    feedback = rising(data, "v(clk_div)", vdd)
    errors = measure.edge_errors(reference, feedback)
    if errors.size < LAST_CYCLES + 10:
        sys.exit(f"loop: only {errors.size} reference cycles after arming")
    last = errors[-LAST_CYCLES:]

    window = time >= reference[-LAST_CYCLES]
    span = time[window][-1] - time[window][0]
    power = -vdd * numpy.trapezoid(data["i(vsup)"][window], time[window]) / span

    numpy.savetxt(folder / "lock.csv", numpy.column_stack([reference, errors]),
                  delimiter=",", header="time_s,phase_error_s", comments="")
    # vtune averaged over each reference period, which removes the tank
    # ripple that reaches it through the varactor feeds
    charge = numpy.concatenate([[0.0], numpy.cumsum(
        numpy.diff(time) * 0.5 * (data["v(xana.vtune)"][1:] + data["v(xana.vtune)"][:-1]))])
    grid = numpy.arange(time[0] + 1.0 / F_REFERENCE, time[-1], 1e-9)
    average = (numpy.interp(grid, time, charge)
               - numpy.interp(grid - 1.0 / F_REFERENCE, time, charge)) * F_REFERENCE
    numpy.savetxt(folder / "vtune.csv", numpy.column_stack([grid, average]),
                  delimiter=",", header="time_s,vtune_v", comments="")

    print(f"phase_error_ps = {1e12 * numpy.max(numpy.abs(last)):.2f}")
    print(f"static_phase_ps = {1e12 * numpy.mean(last):.2f}")
    print(f"power_mw = {1e3 * power:.3f}")


if __name__ == "__main__":
    main()
