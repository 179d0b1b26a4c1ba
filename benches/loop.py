#!/usr/bin/env python3
#------------------------------------------------------------------------------
# loop.py  Closed transistor loop from preset codes
#------------------------------------------------------------------------------

import os
import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from llaclk import measure, spice  # noqa: E402
import vco  # noqa: E402

#------------------------------------------------------------------------------
# Run settings
#------------------------------------------------------------------------------

F_TARGET     = 2.40e9
F_REFERENCE  = 100e6
PHASE_STEP   = 1e-9         # reference leads the first feedback edge by this
T_RELEASE    = 60e-9        # divider reset released once the tank has settled
T_PRERUN     = 140e-9
T_LOCK       = 3e-6         # loop run after the first armed edge pair
STEPS_CYCLE  = 50
LAST_CYCLES  = 20
EDGE         = 100e-12
R_SOURCE     = 50.0         # reference source impedance
R_CONTROL    = 1e3          # output impedance standing for a logic flop
C_LOAD       = 200e-15      # ADC clock input

LEVELS = ("vco", "divider", "llaclk_analog")


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name}"]
                for name in ("HEADER", "NETLIST", "DIR", "CORNER", "VDD")}
    except KeyError as missing:
        sys.exit(f"loop: {missing} is not set")


#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

def control(name, node, vdd, at=None, start=0.0):
    """A logic control driven through a flop-like impedance with real edges."""
    if at is None:
        source = f"v{name} {node}_s 0 {start * vdd}"
    else:
        end = vdd - start * vdd
        source = (f"v{name} {node}_s 0 pwl(0 {start * vdd} {at} {start * vdd} "
                  f"{at + EDGE} {end})")
    return f"{source}\nr{name} {node}_s {node} {R_CONTROL}"


def deck(env, code, vtune, t_stop, t_arm, t_reference, saves):
    vdd = float(env["VDD"])
    period = 1.0 / F_TARGET
    step = period / STEPS_CYCLE
    bits = [(code >> bit) & 1 for bit in range(5)]
    levels = "\n".join(f".include {ROOT / 'cells' / 'levels' / name}.spice"
                       for name in LEVELS)
    band = "\n".join(control(f"b{bit}", f"b{bit}", vdd, start=value)
                     for bit, value in enumerate(bits))
    half = 0.5 / F_REFERENCE - EDGE
    arm = (control("arm", "arm", vdd, at=t_arm) if t_arm is not None
           else control("arm", "arm", vdd))

    return f"""* llaclk closed loop, corner {env['CORNER']}
.include {env['HEADER']}
.include {env['NETLIST']}
{levels}

* supply
vsup vdd 0 {vdd}

* reference, 100 MHz through its source impedance
vref ref_s 0 pulse(0 {vdd} {t_reference} {EDGE} {EDGE} {half} {1 / F_REFERENCE})
rref ref_s ref_in {R_SOURCE}

* controls
{band}
{control("en", "en", vdd, start=1)}
{control("out_en", "out_en", vdd, start=1)}
{control("preset", "preset", vdd)}
{control("lock", "lock", vdd)}
{control("rst", "div_rst", vdd, at=T_RELEASE, start=1)}
{arm}

* tank start
ikick 0 xana.tp pulse(0 200u 1n 20p 20p 200p)

xana ref_in clk_out clk_div hold b0 b1 b2 b3 b4 en arm lock preset div_rst out_en
+ vdd 0 llaclk_analog
cload clk_out 0 {C_LOAD}

.ic v(xana.vtune)={vtune:.4f} v(xana.cpout)={vtune:.4f} {vco.filter_ic(vtune)}
.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {' '.join(saves)}
tran {step:.4e} {t_stop:.4e} 0 {step:.4e}
wrdata loop.dat {' '.join(saves)}
rusage totaltime
.endc
.end
"""


#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

def edges(data, node, vdd):
    return measure.crossings(data["time"], data[node], 0.5 * vdd, "rise")


def main():
    env = environment()
    vdd = float(env["VDD"])
    folder = pathlib.Path(env["DIR"])

    # VCO at this corner
    code, vtune = vco.lock_point(env, folder / "vco", F_TARGET)
    print(f"band_code = {code}")
    print(f"vtune_preset_v = {vtune:.4f}")

    # divider timing with the pump disarmed
    saves = ["v(ref_in)", "v(clk_div)"]
    log = spice.run(deck(env, code, vtune, T_PRERUN, None, 0.0, saves),
                    folder / "prerun", "prerun")
    data = spice.read_wrdata(log.parent / "loop.dat")
    feedback = edges(data, "v(clk_div)", vdd)
    feedback = feedback[feedback > T_RELEASE]
    if feedback.size == 0:
        sys.exit("loop: no feedback edge after the divider release")
    first = feedback[0]
    t_reference = first - PHASE_STEP
    while t_reference > 12e-9:
        t_reference -= 1.0 / F_REFERENCE
    t_arm = first - 3e-9
    print(f"first_feedback_ns = {first * 1e9:.3f}")

    # closed loop
    saves = ["v(ref_in)", "v(clk_div)", "v(xana.vtune)", "i(vsup)"]
    t_stop = first + T_LOCK
    log = spice.run(deck(env, code, vtune, t_stop, t_arm, t_reference, saves),
                    folder / "lock", "lock")
    data = spice.read_wrdata(log.parent / "loop.dat")
    time = data["time"]

    reference = edges(data, "v(ref_in)", vdd)
    feedback = edges(data, "v(clk_div)", vdd)
    reference = reference[reference > first - 0.5 / F_REFERENCE]
    errors = measure.edge_errors(reference, feedback)
    last = errors[-LAST_CYCLES:]
    if last.size < LAST_CYCLES:
        sys.exit(f"loop: only {last.size} reference cycles after arming")

    window = time >= reference[-LAST_CYCLES]
    power = -vdd * numpy.trapezoid(data["i(vsup)"][window], time[window]) / (
        time[window][-1] - time[window][0])

    numpy.savetxt(folder / "lock.csv",
                  numpy.column_stack([reference, errors]),
                  delimiter=",", header="time_s,phase_error_s", comments="")
    step_rows = numpy.column_stack([time, data["v(xana.vtune)"]])[::20]
    numpy.savetxt(folder / "vtune.csv", step_rows, delimiter=",",
                  header="time_s,vtune_v", comments="")

    print(f"phase_error_ps = {1e12 * numpy.max(numpy.abs(last)):.2f}")
    print(f"static_phase_ps = {1e12 * numpy.mean(last):.2f}")
    print(f"power_mw = {1e3 * power:.3f}")


if __name__ == "__main__":
    main()
