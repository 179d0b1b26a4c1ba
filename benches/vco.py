#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# vco.py  VCO tuning, tank load and varactor stress bench
# ------------------------------------------------------------------------------

import concurrent.futures
import math
import os
import pathlib
import sys
from typing import NamedTuple

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from llaclk import measure, spice  # noqa: E402

# ------------------------------------------------------------------------------
# Sweep plan
# ------------------------------------------------------------------------------

CODES          = tuple(range(32))
VTUNE_WINDOW   = (0.4, 0.9, 1.4)
VTUNE_MIDDLE   = 0.9
VTUNE_LOCK_AID = (0.65, 1.15)
KVCO_OFFSET    = 0.05
F_TARGET       = 2.40e9
POWER_POINT    = (16, 0.9)
DEFAULT_JOBS   = 4

# ------------------------------------------------------------------------------
# Transient
# ------------------------------------------------------------------------------

# 7 ps keeps at least 50 steps a cycle up to 2.86 GHz, above every band.
# Start-up, the tail filter and the varactor feeds settle within about 30 ns.
STEP           = 7e-12
STEPS_CYCLE    = 50
SETTLE         = 32e-9
WINDOW         = 8e-9
KICK           = 0.1
MIN_AMPLITUDE  = 0.3

# A slow drift of about 1 MHz remains over the next 40 ns at ff_cold, so the
# two halves of the window need only agree to this.
SETTLED_HZ     = 1e6

# ------------------------------------------------------------------------------
# Circuit around the core
# ------------------------------------------------------------------------------

# Estimated wire loads of the vco group, as in the vco level netlist:
# 0.05 pF differential of tank wiring is 0.10 pF from each tank node.
WIRE_TANK      = 100e-15
WIRE_IBIAS     = 5e-15
R_CONTROL      = 300.0
LOAD_FREQUENCY = 2.4e9
CVT_FREQUENCY  = 1e6

VARACTOR_GATES = ("gate_1p", "gate_1n", "gate_2p", "gate_2n")


class Oscillation(NamedTuple):
    f_hz: float
    amplitude_v: float
    common_mode_v: float
    vvar_peak_v: float
    core_power_w: float


class BenchError(Exception):
    """A figure of the vco bench that can't be computed."""


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

def environment():
    """The sign-off settings, keyed without the SIGNOFF_ prefix."""
    names = ("HEADER", "NETLIST", "DIR", "CORNER", "VDD")
    missing = [name for name in names if f"SIGNOFF_{name}" not in os.environ]
    if missing:
        raise BenchError("not set: " + ", ".join(f"SIGNOFF_{n}" for n in missing))
    env = {name: os.environ[f"SIGNOFF_{name}"] for name in names}
    for name in ("HEADER", "NETLIST"):
        if not pathlib.Path(env[name]).is_file():
            raise BenchError(f"SIGNOFF_{name} is no file: {env[name]}")
    return env


def jobs():
    value = os.environ.get("LLACLK_JOBS", str(DEFAULT_JOBS))
    try:
        count = int(value)
    except ValueError as error:
        raise BenchError(f"LLACLK_JOBS is not a count: {value!r}") from error
    if count < 1:
        raise BenchError(f"LLACLK_JOBS must be at least 1, not {count}")
    return count


def point_name(code, vtune):
    return f"code{code:02d}_vt{round(vtune * 1000):04d}"


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def controls(vdd, code, enable=True):
    """Band bits and enable, each through a logic-like source impedance."""
    lines = []
    for bit in range(5):
        level = vdd if (code >> bit) & 1 else 0.0
        lines.append(f"vb{bit}   b{bit}_drive   0  {level:.4f}")
        lines.append(f"rb{bit}   b{bit}_drive   b{bit} {R_CONTROL}")
    lines.append(f"ven   en_drive   0  {vdd if enable else 0.0:.4f}")
    lines.append(f"ren   en_drive   en {R_CONTROL}")
    return "\n".join(lines)


def circuit(env, code, vtune_source):
    """Core, coil, bias, both tank loads and their next stages."""
    vdd = float(env["VDD"])
    return f"""\
.include {env['HEADER']}
.include {env['NETLIST']}
.option method=trap

* supplies, the core on its own for its power
vsupply       vdd       0  {vdd:.4f}
vsupply_core  vdd_core  0  {vdd:.4f}

* controls
{controls(vdd, code)}
{vtune_source}

* bias block, the pump's mirror diode on ibias_cp
xbias vdd 0 en ibias_cp ibias vmid vvar1 vvar2 bias
xcp_diode ibias_cp ibias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* core and coil
xvco tp tn vtune vvar1 vvar2 b0 b1 b2 b3 b4 en ibias vdd_core 0 vco_core
xcoil tp tn 0 coil

* estimated wire load
cwire_tp     tp     0  {WIRE_TANK:.4e}
cwire_tn     tn     0  {WIRE_TANK:.4e}
cwire_ibias  ibias  0  {WIRE_IBIAS:.4e}

{loads()}"""


def loads(tank_p="tp", tank_n="tn"):
    """div_inbuf on tank_p and outbuf on tank_n, each into its next stage."""
    return f"""\
* tank loads
xdivbuf {tank_p} divclk en vdd 0 div_inbuf
xoutbuf {tank_n} outclk en vdd 0 outbuf

* next stages, a div2 clock input and the outgate clock input
xdivload_n  divload  divclk  0    0    sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdivload_p  divload  divclk  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cdivwire    divclk   0  5f
xoutload_n  outload  outclk  0    0    sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutload_p  outload  outclk  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
coutwire    outclk   0  10f
"""


def oscillation_deck(env, code, vtune):
    vdd = float(env["VDD"])
    gates = " ".join(f"v(xvco.{gate})" for gate in VARACTOR_GATES)
    return f"""\
* vco bench, code {code}, vtune {vtune:.3f} V, corner {env['CORNER']}
{circuit(env, code, f"vtune vtune 0 {vtune:.4f}")}
* The kick unbalances the tank at the operating point so that it starts.
.ic v(tp)={0.5 * vdd + KICK:.4f} v(tn)={0.5 * vdd - KICK:.4f}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tp) v(tn) i(vsupply_core) {gates}
tran {STEP:.4e} {SETTLE + WINDOW:.4e} {SETTLE:.4e} {STEP:.4e}
wrdata oscillation.dat v(tp) v(tn) i(vsupply_core) {gates}
.endc
.end
"""


def vtune_input_deck(env):
    """vtune admittance at the DC operating point, core enabled, no oscillation."""
    low, high = VTUNE_WINDOW[0], VTUNE_WINDOW[-1]
    omega = 2.0 * math.pi * CVT_FREQUENCY
    return f"""\
* vco bench, vtune input capacitance, corner {env['CORNER']}
{circuit(env, POWER_POINT[0], f"vtune vtune 0 dc {low:.4f} ac 1")}
.control
set num_threads=1
ac lin 1 {CVT_FREQUENCY:.4e} {CVT_FREQUENCY:.4e}
let cvt_low = imag(-i(vtune)) / {omega:.6e}
print cvt_low
alter vtune dc = {high:.4f}
ac lin 1 {CVT_FREQUENCY:.4e} {CVT_FREQUENCY:.4e}
let cvt_high = imag(-i(vtune)) / {omega:.6e}
print cvt_high
.endc
.end
"""


def tank_load_deck(env, common_mode):
    """Input admittance of both tank loads, biased at the tank common mode."""
    vdd = float(env["VDD"])
    omega = 2.0 * math.pi * LOAD_FREQUENCY
    return f"""\
* vco bench, tank load of div_inbuf and outbuf, corner {env['CORNER']}
.include {env['HEADER']}
.include {env['NETLIST']}
.option method=trap

vsupply  vdd  0  {vdd:.4f}
ven      en_drive  0  {vdd:.4f}
ren      en_drive  en {R_CONTROL}

* both inputs at the tank's common mode in oscillation
vdrive_p  in_p  0  dc {common_mode:.4f} ac 1
vdrive_n  in_n  0  dc {common_mode:.4f} ac 1

{loads("in_p", "in_n")}
.control
set num_threads=1
ac lin 1 {LOAD_FREQUENCY:.4e} {LOAD_FREQUENCY:.4e}
let load_div = imag(-i(vdrive_p)) / {omega:.6e}
let load_out = imag(-i(vdrive_n)) / {omega:.6e}
print load_div
print load_out
.endc
.end
"""


# ------------------------------------------------------------------------------
# Single points
# ------------------------------------------------------------------------------

def oscillation(env, folder, code, vtune):
    """Frequency, swing, varactor stress and core power at one point."""
    vdd = float(env["VDD"])
    name = point_name(code, vtune)
    log = spice.run(oscillation_deck(env, code, vtune),
                    pathlib.Path(folder) / name, name)
    data = spice.read_wrdata(log.parent / "oscillation.dat")
    time = data["time"]
    tp, tn = data["v(tp)"], data["v(tn)"]
    differential = tp - tn

    amplitude = 0.5 * (differential.max() - differential.min())
    if amplitude < MIN_AMPLITUDE:
        raise BenchError(f"{name}: no oscillation, {amplitude:.3f} V "
                         "differential amplitude")

    # whole cycles between the first and last rising zero crossing
    edges = measure.crossings(time, differential, 0.0, "rise")
    if edges.size < 5:
        raise BenchError(f"{name}: {edges.size} cycles in the window")
    f_hz = measure.frequency(time, differential, 0.0, "rise")
    if f_hz * STEPS_CYCLE * STEP > 1.0:
        raise BenchError(f"{name}: {f_hz / 1e9:.4f} GHz is too fast for the "
                         f"{STEP * 1e12:.1f} ps step")

    # The two halves of the window must agree, or the tail filter and the
    # varactor feeds have not settled.
    half = edges.size // 2
    f_early = half / (edges[half] - edges[0])
    f_late = (edges.size - 1 - half) / (edges[-1] - edges[half])
    if abs(f_late - f_early) > SETTLED_HZ:
        raise BenchError(f"{name}: not settled, {f_early / 1e9:.5f} GHz then "
                         f"{f_late / 1e9:.5f} GHz")

    cycles = (time >= edges[0]) & (time <= edges[-1])
    span = edges[-1] - edges[0]
    supply = -numpy.trapezoid(data["i(vsupply_core)"][cycles], time[cycles]) / span
    common_mode = numpy.trapezoid(0.5 * (tp + tn)[cycles], time[cycles]) / span

    gates = [data[f"v(xvco.{gate})"] for gate in VARACTOR_GATES]
    vvar_peak = max(float(numpy.max(numpy.abs(v))) for v in gates)

    return Oscillation(f_hz, amplitude, common_mode, vvar_peak, vdd * supply)


def oscillation_frequency(env, folder, code, vtune):
    """Oscillation frequency in Hz for one band code and vtune."""
    return oscillation(env, folder, code, vtune).f_hz


def vtune_input(env, folder):
    log = spice.run(vtune_input_deck(env), pathlib.Path(folder) / "vtune_input",
                    "vtune_input")
    values = spice.read_measures(log, ["cvt_low", "cvt_high"])
    return values["cvt_low"], values["cvt_high"]


def tank_load(env, folder, common_mode):
    log = spice.run(tank_load_deck(env, common_mode),
                    pathlib.Path(folder) / "tank_load", "tank_load")
    values = spice.read_measures(log, ["load_div", "load_out"])
    return values["load_div"], values["load_out"]


# ------------------------------------------------------------------------------
# Lock point
# ------------------------------------------------------------------------------

def crossing_vtune(points, target):
    """vtune at which f(vtune) passes target, linear between the nearest pair."""
    points = sorted(points)
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if (f0 - target) * (f1 - target) <= 0.0 and f0 != f1:
            return v0 + (target - f0) * (v1 - v0) / (f1 - f0)
    frequencies = ", ".join(f"{f / 1e9:.4f}" for _, f in points)
    raise BenchError(f"{target / 1e9:.3f} GHz is outside the band's reach "
                     f"({frequencies} GHz)")


def lock_from_band(env, folder, code, known, pool):
    """vtune for target in band code and |Kvco| there.

    known maps vtune to frequency for points already simulated in this band.
    """
    extra = [v for v in VTUNE_LOCK_AID if v not in known]
    for vtune, f_hz in zip(extra, pool.map(
            lambda v: oscillation_frequency(env, folder, code, v), extra)):
        known[vtune] = f_hz
    vtune_lock = crossing_vtune(known.items(), F_TARGET)

    sides = (vtune_lock - KVCO_OFFSET, vtune_lock + KVCO_OFFSET)
    low, high = pool.map(lambda v: oscillation_frequency(env, folder, code, v),
                         sides)
    kvco = (high - low) / (2.0 * KVCO_OFFSET)
    return vtune_lock, kvco


# ------------------------------------------------------------------------------
# Whole sweep
# ------------------------------------------------------------------------------

def span_steps(frequency):
    """Worst band's varactor span in band steps.

    For band c the span is f(c, 0.4 V) - f(c, 1.4 V). Its step is the largest
    |f(c, v) - f(n, v)| over the neighbouring bands n = c - 1 and c + 1 that
    exist and over the three window points v. The figure is the smallest ratio
    of span to step over all bands.
    """
    low, high = VTUNE_WINDOW[0], VTUNE_WINDOW[-1]
    ratios = []
    for code in CODES:
        span = frequency[code, low] - frequency[code, high]
        steps = [abs(frequency[code, v] - frequency[neighbour, v])
                 for neighbour in (code - 1, code + 1) if neighbour in CODES
                 for v in VTUNE_WINDOW]
        step = max(steps)
        if step <= 0.0:
            raise BenchError(f"band {code} has no step to its neighbours")
        ratios.append(span / step)
    return min(ratios)


def sweep(env, folder, job_count=None):
    """Every band at the three window points, then the lock point and loads.

    Returns the figures that could be computed, the tuning table and a list
    of the errors met. The tuning points themselves must all succeed.
    """
    folder = pathlib.Path(folder)
    job_count = job_count or jobs()
    points = [(code, vtune) for code in CODES for vtune in VTUNE_WINDOW]
    figures = {}
    errors = []

    with concurrent.futures.ThreadPoolExecutor(max_workers=job_count) as pool:
        cvt_future = pool.submit(vtune_input, env, folder)
        results = dict(zip(points, pool.map(
            lambda point: oscillation(env, folder, *point), points)))
        frequency = {point: result.f_hz for point, result in results.items()}

        values = numpy.array(list(frequency.values()))
        power_point = results[POWER_POINT]
        figures["f_low_ghz"] = values.min() / 1e9
        figures["f_high_ghz"] = values.max() / 1e9
        figures["vvar_peak_v"] = max(r.vvar_peak_v for r in results.values())
        figures["power_mw"] = power_point.core_power_w * 1e3

        try:
            figures["span_steps"] = span_steps(frequency)
        except BenchError as error:
            errors.append(f"span_steps: {error}")

        try:
            load_div, load_out = tank_load(env, folder, power_point.common_mode_v)
            figures["load_ff"] = max(load_div, load_out) * 1e15
        except (BenchError, spice.SpiceError) as error:
            errors.append(f"load_ff: {error}")

        try:
            cvt_low, cvt_high = cvt_future.result()
            figures["cvt_low_pf"] = cvt_low * 1e12
            figures["cvt_high_pf"] = cvt_high * 1e12
        except (BenchError, spice.SpiceError) as error:
            errors.append(f"cvt: {error}")

        code = min(CODES, key=lambda c: abs(frequency[c, VTUNE_MIDDLE] - F_TARGET))
        figures["band_code"] = code
        try:
            known = {v: frequency[code, v] for v in VTUNE_WINDOW}
            vtune_lock, kvco = lock_from_band(env, folder, code, known, pool)
            figures["vtune_lock_v"] = vtune_lock
            figures["kvco_mhz_v"] = abs(kvco) / 1e6
        except (BenchError, spice.SpiceError, ValueError) as error:
            errors.append(f"lock point: {error}")

    return figures, frequency, errors


def write_tuning(path, frequency):
    rows = sorted((code, vtune, f) for (code, vtune), f in frequency.items())
    with open(path, "w") as csv:
        csv.write("code,vtune,f_hz\n")
        for code, vtune, f_hz in rows:
            csv.write(f"{code},{vtune:.3f},{f_hz:.6e}\n")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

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
    ("power_mw",     "{:.3f}"),
)


ROW_FIGURES = ("f_low_ghz", "f_high_ghz", "span_steps", "load_ff", "vvar_peak_v")


def main():
    try:
        env = environment()
        folder = pathlib.Path(env["DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        figures, frequency, errors = sweep(env, folder)
        write_tuning(folder / "tuning.csv", frequency)
    except (BenchError, spice.SpiceError, ValueError) as error:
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
    for error in errors:
        print(f"vco: {error}", file=sys.stderr)
    for name in missing:
        print(f"vco: row figure {name} could not be computed", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
