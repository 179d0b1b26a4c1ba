#!/usr/bin/env python3
#------------------------------------------------------------------------------
# loop.py  Loop model at the corner, then the transistor loop
#------------------------------------------------------------------------------

import concurrent.futures
import dataclasses
import os
import pathlib
import re
import sys
import time as clock
from typing import NamedTuple

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))

from llaclk import bench, blocks, measure, model, spice, vco  # noqa: E402

#------------------------------------------------------------------------------
# Run settings
#------------------------------------------------------------------------------

F_TARGET       = 2.40e9
F_REFERENCE    = 100e6
PHASE_STEP     = 1e-9         # reference leads the first feedback edge by this
T_RELEASE      = 60e-9        # divider reset released once the tank has settled
T_PRERUN       = 140e-9
T_TUNE         = 41e-9        # open-loop run for one VCO frequency, from the start state
T_COUNT        = 25e-9        # counted at the end of that run

# The band search starts from the band nearest 2.40 GHz at 0.9 V at tt and
# guesses the others from its frequency with BAND_STEP, because 1/f^2 is
# nearly linear in the code. Between codes 10 and 21 it rose by 1.24e-21
# (ff_cold), 1.49e-21 (tt) and 1.78e-21 (ss_hot) per code in the tuning runs
# of the clean-clone CI run of revision 9ca9c63, so a band more than one
# code away is probed once more and the line through both probes places the
# pair. From revision 55fe5af the loop bench found the same bands and lock
# points with 2, 3 and 3 runs at 0.9 V (tt, ss_hot, ff_cold) against 5, 4
# and 3 from codes 10 and 21, and printed the same figures.
PROBE_CODE     = 17
BAND_STEP      = 1.5e-21      # 1/Hz^2 per code

# The vtune port at the lock point is fitted at 8 and 24 MHz, as in the
# holdover bench. At tt, ss_hot and ff_cold it read C 1.836, 2.011 and 1.671
# pF against 1.859, 2.056 and 1.689 pF at 4 and 12 MHz, and R_in within
# 0.5 %. With the pulse decks' stand-in as well, ten_agreement_pct read
# 1.24, 6.46 and 1.31 % against 1.15, 6.36 and 1.11 % (loop bench runs at
# each corner on revision df9fc30 and with both changes).
PORT_TONES     = (8e6, 24e6)

STEPS_CYCLE    = 50
LAST_CYCLES    = 20
EDGE           = 100e-12
HALF_EDGE      = 0.5 * EDGE   # a source's mid-supply crossing after its start
R_SOURCE       = 50.0         # reference source impedance
R_CONTROL      = 1e3          # output impedance standing for a logic flop
C_LOAD         = 200e-15      # ADC clock input

# The transistor run lasts until the model's step response has stayed within
# SETTLED of its final value, times MARGIN, and then LAST_CYCLES more.
SETTLED        = 5e-12
MARGIN         = 1.3
T_LOCK_MIN     = 1.0e-6
T_LOCK_MAX     = 4.0e-6

# cold start cases of the model bench
TANK_OFFSETS   = tuple(range(-5, 6))
WINDOW_PHASES  = (0.0, 0.37, 0.71)

# filter nodes preset with vtune (pump output, C1 top plate)
FILTER_NODES   = ("xana.cpout", "xana.vtune", "xana.xlf.zero")
LEVELS         = ("vco", "divider", "llaclk_analog")

# The lock rows compare clk_div with the reference at the detector's own
# input, behind its delay line.
LOOP_REFERENCE     = "v(xana.xpfd.ref_delayed)"
DETECTOR_REFERENCE = "v(xpfd.ref_delayed)"

# The model's filter state: pump output, C1 top plate, and the port's C3,
# which the varactor gates behind their feeds stand for
PUMP_NODE      = "v(xana.cpout)"
ZERO_NODE      = "v(xana.xlf.zero)"
GATE_NODES     = tuple(f"v(xana.xvco.xcore.{gate})" for gate in vco.VARACTOR_GATES)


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


def deck(corner, code, vtune, t_stop, saves, t_arm=None, t_reference=0.0,
         release=True, started=False):
    vdd = corner.vdd
    step = 1.0 / (F_TARGET * STEPS_CYCLE)
    band = "\n".join(control(f"b{bit}", f"b{bit}", vdd, start=(code >> bit) & 1)
                     for bit in range(5))
    arm = control("arm", "arm", vdd, at=t_arm)
    reset = control("rst", "div_rst", vdd, at=T_RELEASE if release else None,
                    start=1)
    preset = " ".join(f"v({node})={vtune:.4f}" for node in FILTER_NODES)
    half = 0.5 / F_REFERENCE - EDGE

    return f"""* llaclk closed loop, corner {corner.name}
{bench.preamble(corner, LEVELS)}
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
{tank_start(corner, started)}

xana ref_in clk_out clk_div hold b0 b1 b2 b3 b4 en arm lock preset div_rst out_en
+ up dn vdd 0 llaclk_analog
cload clk_out 0 {C_LOAD}

.ic {preset}
{vco.tail_ic(corner, "xana.xvco.xcore")}.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save {' '.join(saves)}
tran {step:.4e} {t_stop:.4e} 0 {step:.4e}
wrdata result.dat {' '.join(saves)}
rusage everything
.endc
.end
"""


def tank_start(corner, started):
    """A kick that stands for the noise that starts a real tank, or the
    tank's start state for a run that only reads its frequency."""
    if not started:
        return "ikick 0 xana.tp pulse(0 200u 1n 20p 20p 200p)"
    state = vco.start_state(corner)
    return (f".ic v(xana.tp)={state.common_mode_v + vco.KICK:.4f} "
            f"v(xana.tn)={state.common_mode_v - vco.KICK:.4f}")


class Timing(NamedTuple):
    wall:   float     # s, the ngspice process
    points: int       # accepted time points

    @property
    def point_seconds(self):
        return self.wall / self.points


ACCEPTED = re.compile(r"^\s*Accepted timepoints\s*=\s*(\d+)\s*$", re.MULTILINE)


def simulate(corner, folder, code, vtune, t_stop, saves, **options):
    """Waveforms of one loop deck, and the wall time its run took."""
    start = clock.perf_counter()
    log = spice.run(deck(corner, code, vtune, t_stop, saves, **options),
                    folder, folder.name)
    wall = clock.perf_counter() - start
    accepted = ACCEPTED.findall(log.read_text(errors="replace"))
    if len(accepted) != 1 or int(accepted[0]) < 1:
        raise bench.BenchError(f"{log}: no count of accepted time points")
    return spice.read_wrdata(folder / "result.dat"), Timing(wall, int(accepted[0]))


#------------------------------------------------------------------------------
# VCO on the loop's own netlist, pump disarmed
#------------------------------------------------------------------------------

def tank_frequency(corner, folder, code, vtune):
    name = f"c{code:02d}_v{round(vtune * 1000):04d}"
    data, _ = simulate(corner, folder / name, code, vtune, T_TUNE,
                       ["v(xana.tp)", "v(xana.tn)"], release=False, started=True)
    time = data["time"]
    window = time >= T_TUNE - T_COUNT
    swing = data["v(xana.tp)"] - data["v(xana.tn)"]
    return measure.frequency(time[window], swing[window], 0.0)


def lock_band(frequency, pool):
    """Band nearest the target at mid-window, searched from PROBE_CODE."""
    return vco.band_search(frequency, pool=pool, start=(PROBE_CODE, BAND_STEP))


def reference_start(first, lead):
    """Start of the first reference edge of a run whose reference, at its
    mid-supply crossing, leads the feedback edge at first by lead, within
    the first reference period. The source ramps over EDGE, so its
    mid-supply crossing comes HALF_EDGE after the start that the source
    names."""
    t_reference = first - lead - HALF_EDGE
    while t_reference > 1.0 / F_REFERENCE:
        t_reference -= 1.0 / F_REFERENCE
    return t_reference


class Prerun(NamedTuple):
    first:     float          # s, first feedback edge after the release
    frequency: float          # Hz, over the last 2 T_COUNT
    nodes:     tuple          # V, filter state over the same cycles


def prerun(corner, folder, code, vtune):
    """First feedback edge after the divider's release, and the tank's
    frequency and filter state, with the pump disarmed and vtune held."""
    data, _ = simulate(corner, folder, code, vtune, T_PRERUN,
                       ["v(clk_div)", "v(xana.tp)", "v(xana.tn)", PUMP_NODE, ZERO_NODE,
                        *GATE_NODES])
    feedback = rising(data, "v(clk_div)", corner.vdd)
    feedback = feedback[feedback > T_RELEASE]
    if feedback.size == 0:
        raise bench.BenchError("no feedback edge after the divider release")
    window = data["time"] >= T_PRERUN - 2 * T_COUNT
    frequency = measure.frequency(data["time"][window],
                                  (data["v(xana.tp)"] - data["v(xana.tn)"])[window], 0.0)
    nodes = filter_state(data, T_PRERUN - 2 * T_COUNT, T_PRERUN)
    return Prerun(feedback[0], frequency, nodes)


def filter_state(data, start, stop):
    """Pump output, C1 top plate and the varactor gates' mean, each averaged
    over the whole tank cycles between start and stop, which removes the
    tank's ripple on the gates."""
    time = data["time"]
    cycles = measure.crossings(time, data["v(xana.tp)"] - data["v(xana.tn)"], 0.0, "rise")
    cycles = cycles[(cycles >= start) & (cycles <= stop)]
    if cycles.size < 2:
        raise bench.BenchError(f"no whole tank cycle between {start:.4g} and {stop:.4g} s")
    gates = sum(data[node] for node in GATE_NODES) / len(GATE_NODES)
    grid = numpy.linspace(cycles[0], cycles[-1], 20 * (cycles.size - 1) * STEPS_CYCLE + 1)
    return tuple(float(numpy.mean(numpy.interp(grid, time, values)))
                 for values in (data[PUMP_NODE], data[ZERO_NODE], gates))


def rising(data, node, vdd):
    return measure.crossings(data["time"], data[node], 0.5 * vdd, "rise")


#------------------------------------------------------------------------------
# Model at the corner
#------------------------------------------------------------------------------

def model_figures(corner, jobs):
    """Block measurements, then the loop rows of the model."""
    from llaclk import cosim, noise

    folder = corner.folder
    measured_in = folder / "blocks"

    # The start-up run, the longest single run, keeps a slot of its own, and
    # only the cold starts wait for it. Every other run goes through one
    # pool: the start state, the blocks and the band sweep, then the vtune
    # port and the noise runs side by side, because the band search's lock
    # point is all the noise runs need.
    side = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs - 1))
    tasks = concurrent.futures.ThreadPoolExecutor(max_workers=2)
    with side, pool, tasks:
        startup = side.submit(blocks.startup, corner, measured_in)
        state = pool.submit(vco.start_state, corner)
        measuring = tasks.submit(blocks.measure, corner, measured_in, bands=False,
                                 with_port=False, pool=pool)
        state.result()
        simulated, tuning = blocks.band_sweep(corner, measured_in / "vco", pool)
        measured = measuring.result()
        rows = [[code, vtune, float(f_hz)] for (code, vtune), f_hz in sorted(tuning.items())]
        measured["tuning"] = rows
        measured["fitted_codes"] = sorted({code for code, _ in tuning}
                                          - {code for code, _ in simulated})

        # port where the search leaves the loop, noise where it locks
        points = blocks.port_points(measured, tuning)
        porting = tasks.submit(blocks.port, corner, measured_in / "port", points, pool,
                               blocks.PORT_MODEL_FREQUENCY)
        search = model.search_extremes(rows, measured["pump"], measured["vmid"])
        lock_code, lock_vtune = min(search.bands,
                                    key=lambda band: abs(band.offset_steps))[:2]
        running = tasks.submit(noise.runs, corner, folder / "noise", lock_code, lock_vtune,
                               model.Tuning(rows).frequency(lock_code, lock_vtune), pool)

        measured["port"] = porting.result()
        measured["startup"] = startup.result()
        blocks.save(measured_in, measured)
        parameters = model.Parameters.from_measurements(measured)
        if model.lock_point(parameters) != (lock_code, lock_vtune):
            raise bench.BenchError("the model's lock point is not the search's")
        starts = cosim.cold_start(parameters, TANK_OFFSETS, WINDOW_PHASES,
                                  folder / "cold_start")
        estimate = noise.figures(corner, folder / "noise", parameters, lock_code,
                                 lock_vtune, running.result())

    figures = []
    extremes = model.extremes(parameters)
    for label, (code, vtune) in zip(("low", "high"), extremes):
        bandwidth = model.bandwidth_hz(parameters, code, vtune) / 1e6
        margin = model.phase_margin_deg(parameters, code, vtune)
        kvco = abs(parameters.tuning.slope(code, vtune)) / 1e6
        figures += [(f"vtune_{label}_v", vtune, "{:.4f}"),
                    (f"code_{label}", code, "{:d}"),
                    (f"kvco_{label}_mhz_v", kvco, "{:.2f}"),
                    (f"port_{label}_r_kohm", parameters.r_in(vtune) / 1e3, "{:.3f}"),
                    (f"port_{label}_c_pf", parameters.c3(vtune) * 1e12, "{:.4f}"),
                    (f"bandwidth_{label}_mhz", bandwidth, "{:.3f}"),
                    (f"phase_margin_{label}_deg", margin, "{:.2f}"),
                    ("bandwidth_mhz", bandwidth, "{:.3f}"),
                    ("phase_margin_deg", margin, "{:.2f}")]

    with open(folder / "cold_start.csv", "w") as table:
        table.write("offset_steps,phase,lock_s,band,cal_fail\n")
        for start in starts:
            lock = "" if start["lock_s"] is None else f"{start['lock_s']:.6e}"
            table.write(f"{start['offset']},{start['phase']},{lock},"
                        f"{start['band']},{int(bool(start['cal_fail']))}\n")
    # A start that never locked counts as the whole run, a bound that fails
    # the row, and is listed.
    unlocked = [start for start in starts if start["lock_s"] is None]
    for start in unlocked:
        print(f"model: no lock within {1e6 * cosim.COLD_LIMIT:.0f} us at offset "
              f"{start['offset']} steps, phase {start['phase']}", file=sys.stderr)
    lock = [cosim.COLD_LIMIT + parameters.startup if start["lock_s"] is None
            else start["lock_s"] for start in starts]
    figures += [("lock_us", 1e6 * max(lock), "{:.3f}"),
                ("unlocked_starts", len(unlocked), "{:d}"),
                ("startup_us", 1e6 * parameters.startup, "{:.3f}"),
                ("noise_code", lock_code, "{:d}"),
                ("noise_vtune_v", lock_vtune, "{:.4f}")]

    for name, value in estimate.items():
        if isinstance(value, (int, float)):
            figures.append((name, value, "{:.4g}"))
    return figures


#------------------------------------------------------------------------------
# Two-run form
#------------------------------------------------------------------------------

# Wall time of one time point of the whole transistor loop with KLU and the
# machine full: a 0.5 us whole run at tt (make lock-whole with
# LLACLK_WHOLE_US=0.5) took 454 s for 68014 points, 6.7 ms a point, with the
# load average between 5 and 10 on the 8 cores. The loop bench takes the
# two-run form at every corner: a settling run with a behavioural oscillator
# and divider, and ten reference cycles on transistors alone, started in
# lock. The whole transistor lock from the preset runs outside CI (bench
# whole), and the estimate is a record only.
POINT_SECONDS  = 6.7e-3
WHOLE_US       = "LLACLK_WHOLE_US"   # shortens the whole run, for a check only
# The pump's charge per cycle follows the step, and the ten cycles' model
# takes the static offset of this run: 25 ps moved that offset by 1.2 ps at
# ss_hot and 3.2 ps at ff_cold, and ten_agreement_pct by 1.3 and 3.1 % of
# the correction (loop bench runs at those corners against the clean-clone
# CI run of revision 9ca9c63).
SETTLE_STEP    = 20e-12
TEN_CYCLES     = 10
TEN_STEP       = 100e-12      # reference leads the first edge of the ten cycles
MODEL_LEAD     = 2.5e-9       # model starts this long before the first reference
STATE_SPAN     = 1e-9         # filter state averaged this long either side
VTUNE_GRID     = numpy.linspace(0.3, 1.5, 121)


def oscillator(corner, parameters, code, vtune, phase0):
    """Behavioural oscillator and divider fitted to the loop netlist's band.

    dev holds the VCO's phase against 2.40 GHz in cycles, so the divider's
    phase is f_ref t + dev / N. The vtune input is the port measured with the
    tank running, R_in in series with C3, and the frequency follows the
    voltage on C3 (vcap).
    """
    table = ", ".join(f"{v:.4f}, {parameters.tuning.frequency(code, v) - F_TARGET:.6e}"
                      for v in VTUNE_GRID)
    return f"""* behavioural oscillator
rvco_in vtune vcap {parameters.r_in(vtune):.4e}
cvco_in vcap 0 {parameters.c3(vtune):.4e}
bdev 0 dev i = 1e-12 * pwl(v(vcap), {table})
cdev dev 0 1e-12

* behavioural divider
bdiv div_s 0 v = {corner.vdd / 2:.4f} * (1 + tanh(40 * sin(6.283185307 * (1e8 * time + v(dev) / 24 - {phase0:.6f}))))
rdiv div_s div {R_CONTROL}
"""


def settling_deck(corner, parameters, code, vtune, t_reference, t_first, t_stop):
    vdd = corner.vdd
    half = 0.5 / F_REFERENCE - EDGE
    phase0 = (F_REFERENCE * t_first) % 1.0
    return f"""* llaclk settling run, behavioural oscillator and divider, corner {corner.name}
{bench.preamble(corner)}
{blocks.pfd_and_pump(corner)}
* reference through its source impedance
vref ref_s 0 pulse(0 {vdd} {t_reference:.4e} {EDGE} {EDGE} {half:.4e} {1 / F_REFERENCE:.4e})
rref ref_s ref {R_SOURCE}

* controls
{control("en", "en", vdd, start=1)}
{control("preset", "preset", vdd)}
{control("lock", "lock", vdd)}
{control("arm", "arm", vdd, at=t_first - 3e-9)}

{oscillator(corner, parameters, code, vtune, phase0)}
.ic v(cpout)={vtune:.4f} v(vtune)={vtune:.4f} v(vcap)={vtune:.4f} v(xlf.zero)={vtune:.4f} v(dev)=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save {DETECTOR_REFERENCE} v(div) v(vtune)
tran {SETTLE_STEP:.4e} {t_stop:.4e} 0 {SETTLE_STEP:.4e}
wrdata result.dat {DETECTOR_REFERENCE} v(div) v(vtune)
.endc
.end
"""


def settling_run(corner, folder, parameters, code, vtune, t_run):
    """Phase step on the transistor PFD, pump and filter, behavioural VCO.

    The step is taken against the reference at the detector, behind its
    delay line.
    """
    t_reference = 5e-9
    t_first = t_reference + HALF_EDGE + parameters.reference_delay + PHASE_STEP
    deck = settling_deck(corner, parameters, code, vtune, t_reference,
                         t_first, t_first + t_run)
    spice.run(deck, folder / "settle", "settle")
    data = spice.read_wrdata(folder / "settle" / "result.dat")
    reference = rising(data, DETECTOR_REFERENCE, corner.vdd)
    feedback = rising(data, "v(div)", corner.vdd)
    reference = reference[reference > t_first - PHASE_STEP - 0.5 / F_REFERENCE]
    errors = measure.edge_errors(reference, feedback)
    write_vtune(folder / "vtune.csv", data["time"], data["v(vtune)"])
    return reference - reference[0], errors


def counts_between(time, tank, edges):
    """VCO cycles between consecutive divider edges."""
    cycles = measure.crossings(time, tank, 0.0, "rise")
    return numpy.diff(numpy.searchsorted(cycles, edges))


class TenCycles(NamedTuple):
    errors:      numpy.ndarray  # s, clk_div minus the reference at the detector
    counts:      numpy.ndarray
    power:       float          # W
    timing:      Timing
    slip:        float          # s, ref_in crossing after the one meant
    delay:       float          # s, ref_in to the detector in this run
    feedback:    float          # s, first clk_div edge after the prerun's
    nodes:       tuple          # V, filter state MODEL_LEAD before the first edge
    first_delay: float          # s, divider's first edge late against its later ones


def ten_cycle_run(corner, folder, code, vtune, first, delay):
    """The whole transistor loop for ten cycles, started in lock, with the
    reference at the detector leading by TEN_STEP."""
    vdd = corner.vdd
    t_reference = reference_start(first, TEN_STEP + delay)
    saves = [LOOP_REFERENCE, "v(ref_in)", "v(clk_div)", "v(xana.tp)", "v(xana.tn)",
             "i(vsup)", PUMP_NODE, ZERO_NODE, *GATE_NODES]
    t_stop = first + (TEN_CYCLES + 0.5) / F_REFERENCE
    data, timing = simulate(corner, folder / "ten", code, vtune, t_stop, saves,
                            t_arm=first - 3e-9, t_reference=t_reference)
    time = data["time"]

    reference = rising(data, LOOP_REFERENCE, vdd)
    reference = reference[reference > first - 0.5 / F_REFERENCE]
    feedback = rising(data, "v(clk_div)", vdd)
    feedback = feedback[feedback > first - 0.5 / F_REFERENCE]
    errors = measure.edge_errors(reference, feedback)
    if errors.size < TEN_CYCLES:
        raise bench.BenchError(f"only {errors.size} of {TEN_CYCLES} cycles")

    # where the first error departs from TEN_STEP
    pin = rising(data, "v(ref_in)", vdd)
    pin = pin[(pin > reference[0] - 0.5 / F_REFERENCE) & (pin < reference[0])]
    if pin.size == 0:
        raise bench.BenchError("no ref_in edge before the first detector edge")
    slip = pin[-1] - (first - TEN_STEP - delay)
    slip = (slip + 0.5 / F_REFERENCE) % (1.0 / F_REFERENCE) - 0.5 / F_REFERENCE

    tank = data["v(xana.tp)"] - data["v(xana.tn)"]
    counts = counts_between(time, tank, feedback[:TEN_CYCLES + 1])
    window = (time >= feedback[0]) & (time <= feedback[TEN_CYCLES - 1])
    span = time[window][-1] - time[window][0]
    power = -vdd * numpy.trapezoid(data["i(vsup)"][window], time[window]) / span
    start = reference[0] - MODEL_LEAD
    nodes = filter_state(data, start - STATE_SPAN, start + STATE_SPAN)
    first_delay = divider_first_delay(measure.crossings(time, tank, 0.0, "rise"),
                                      feedback[:TEN_CYCLES])
    return TenCycles(errors[:TEN_CYCLES], counts, power, timing, slip,
                     reference[0] - pin[-1], feedback[0] - first, nodes, first_delay)


def divider_first_delay(cycles, feedback, spread=5e-12):
    """How much later the divider's first edge after its release comes than
    its later edges, each timed from the tank's rising crossing before it.

    The later edges must agree within spread, or the delay is no constant
    and the figure means nothing.
    """
    cycles = numpy.asarray(cycles, dtype=float)
    feedback = numpy.asarray(feedback, dtype=float)
    if feedback.size < 3:
        raise bench.BenchError(f"{feedback.size} divider edges, need 3")
    before = numpy.searchsorted(cycles, feedback) - 1
    if before[0] < 0 or numpy.any(before >= cycles.size - 1):
        raise bench.BenchError("a divider edge has no tank cycle around it")
    period = cycles[before + 1] - cycles[before]
    phase = (feedback - cycles[before]) / period
    later = phase[1:]
    # a delay near a whole tank period may fall either side of a crossing
    later = later - numpy.round(later - later[0])
    if numpy.ptp(later * period[1:]) > spread:
        raise bench.BenchError(f"divider delay spreads by {numpy.ptp(later * period[1:]):.3g} s "
                               "over its later edges")
    excess = phase[0] - numpy.mean(later)
    return float((excess - numpy.round(excess)) * period[0])


#------------------------------------------------------------------------------
# Transistor loop
#------------------------------------------------------------------------------

def loop_parameters(measured, points):
    """Model parameters of this corner from the block measurements, with
    the tuning of the loop netlist.

    Bands probed at one point only took part in the band choice and are
    left out.
    """
    measured = dict(measured)
    codes = {code for code, _ in points}
    codes = [code for code in codes if sum(1 for c, _ in points if c == code) >= 3]
    measured["tuning"] = [[c, v, f] for (c, v), f in sorted(points.items())
                          if c in codes]
    return model.Parameters.from_measurements(measured, every_code=False)


def whole_run(corner, folder, code, vtune, first, t_lock, delay):
    """The whole transistor loop from the phase step, taken against the
    reference at the detector."""
    vdd = corner.vdd
    t_reference = reference_start(first, PHASE_STEP + delay)
    saves = [LOOP_REFERENCE, "v(clk_div)", "v(xana.vtune)", "v(xana.tp)", "v(xana.tn)",
             "i(vsup)"]
    data, timing = simulate(corner, folder / "lock", code, vtune, first + t_lock, saves,
                            t_arm=first - 3e-9, t_reference=t_reference)
    time = data["time"]
    reference = rising(data, LOOP_REFERENCE, vdd)
    reference = reference[reference > first - 0.5 / F_REFERENCE]
    feedback = rising(data, "v(clk_div)", vdd)
    errors = measure.edge_errors(reference, feedback)
    window = time >= reference[-LAST_CYCLES]
    span = time[window][-1] - time[window][0]
    power = -vdd * numpy.trapezoid(data["i(vsup)"][window], time[window]) / span
    feedback = feedback[feedback > first - 0.5 / F_REFERENCE]
    counts = counts_between(time, data["v(xana.tp)"] - data["v(xana.tn)"],
                            feedback[:TEN_CYCLES + 1])
    write_vtune(folder / "vtune.csv", time, data["v(xana.vtune)"])
    return reference - reference[0], errors, power, counts, timing


def whole_length(t_lock):
    """Run length of the whole transistor lock, shortened by LLACLK_WHOLE_US
    for a check of the bench alone."""
    value = os.environ.get(WHOLE_US, "").strip()
    if not value:
        return t_lock
    try:
        short = float(value) * 1e-6
    except ValueError as error:
        raise bench.BenchError(f"{WHOLE_US}={value!r} is not a number") from error
    if not (LAST_CYCLES + 10) / F_REFERENCE <= short <= t_lock:
        raise bench.BenchError(f"{WHOLE_US}={value} lies outside "
                               f"{1e6 * (LAST_CYCLES + 10) / F_REFERENCE:.2f} to "
                               f"{1e6 * t_lock:.2f} us")
    return short


def start(pool, function, *args):
    """function's future on pool, or its result at once without a pool."""
    if pool is not None:
        return pool.submit(function, *args)
    future = concurrent.futures.Future()
    future.set_result(function(*args))
    return future


def loop_figures(corner, jobs, whole=False):
    """The two-run form, or with whole the whole transistor lock from the
    preset, into figures."""
    folder = corner.folder
    figures = []

    # lock point on the loop's own netlist
    points = {}

    def frequency(code, vtune):
        key = (code, round(vtune, 4))
        if key not in points:
            points[key] = tank_frequency(corner, folder / "tune", code, vtune)
        return points[key]

    # The block measurements need no lock point, so they run beside the
    # search on the loop netlist.
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as side:
        measuring = side.submit(blocks.measure, corner, folder / "blocks", jobs,
                                bands=False, with_port=False)
        with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
            band = lock_band(frequency, pool)
            code, vtune, slope = vco.lock_point(frequency, codes=[band], pool=pool)
        measured = measuring.result()
    figures += [("band_code", code, "{:d}"), ("vtune_preset_v", vtune, "{:.4f}"),
                ("kvco_mhz_v", abs(slope) / 1e6, "{:.2f}")]

    # From here three chains share the jobs: the prerun, the second prerun
    # and the ten cycles; the vtune port at the lock point and then the
    # settling run; and the pulse runs, which need only the block
    # measurements. With four jobs the pulse runs go two at a time, with two
    # or three one at a time, and with one every run waits for the last.
    side = (concurrent.futures.ThreadPoolExecutor(max_workers=min(3, jobs - 1))
            if jobs >= 2 else None)
    pulses = concurrent.futures.ThreadPoolExecutor(max_workers=2) if jobs >= 4 else None
    try:
        porting = start(side, blocks.port_run, corner, folder / "blocks" / "port",
                        code, vtune, PORT_TONES)
        if not whole:
            gains = start(side, blocks.pump_pulse, corner, folder / "blocks" / "pulse",
                          measured["reference_delay"], pulses)

        # feedback timing and free-running frequency with the pump disarmed
        first, f_preset, _ = prerun(corner, folder / "prerun", code, vtune)
        figures += [("first_feedback_ns", first * 1e9, "{:.3f}"),
                    ("preset_offset_mhz", (f_preset - F_TARGET) / 1e6, "{:.3f}")]

        # ten cycles on transistors, vtune moved onto the prerun's frequency;
        # a second prerun at that vtune times their first feedback edge,
        # which moves with the tank's frequency from the divider's release
        locked = vtune - (f_preset - F_TARGET) / slope

        def ten_cycles():
            first_ten, f_ten, settled = prerun(corner, folder / "prerun_ten", code, locked)
            ten = ten_cycle_run(corner, folder, code, locked, first_ten,
                                measured["reference_delay"])
            return f_ten, settled, ten

        if not whole:
            cycles = start(side, ten_cycles)

        r_in, farad = porting.result()
        measured["port"] = [[round(vtune, 4), r_in, farad]]
        blocks.save(folder / "blocks", measured,
                    tuple(key for key in blocks.KEYS if key not in blocks.BAND_KEYS))

        # model of the step, which sets the run length
        parameters = loop_parameters(measured, points)
        span = T_LOCK_MAX + LAST_CYCLES / F_REFERENCE
        offset = f_preset - parameters.tuning.frequency(code, vtune)
        predicted = model.phase_step(parameters, code, vtune, PHASE_STEP, offset, span)
        settle = model.settling_time(predicted, SETTLED)
        t_lock = (min(max(MARGIN * settle, T_LOCK_MIN), T_LOCK_MAX)
                  + LAST_CYCLES / F_REFERENCE)
        estimate = t_lock * F_TARGET * STEPS_CYCLE * POINT_SECONDS / 60.0
        figures += [("reference_delay_ns", parameters.reference_delay * 1e9, "{:.4f}"),
                    ("model_settle_us", settle * 1e6, "{:.3f}"),
                    ("run_us", t_lock * 1e6, "{:.3f}"),
                    ("whole_run_estimate_minutes", estimate, "{:.1f}")]

        if whole:
            try:
                return figures + whole_figures(corner, parameters, code, vtune, first,
                                               whole_length(t_lock), predicted)
            except Unsettled as error:
                error.figures = figures + error.figures
                raise

        time, errors = settling_run(corner, folder, parameters, code, vtune, t_lock)
        compared = model.phase_step(parameters, code, vtune, PHASE_STEP, 0.0, t_lock)
        f_ten, settled, ten = cycles.result()
        icp_up, icp_dn = gains.result()
    finally:
        for pool in (side, pulses):
            if pool is not None:
                pool.shutdown(wait=True, cancel_futures=True)
    correction = numpy.sign(ten.errors[0]) * (ten.errors[0] - ten.errors[-1])
    figures += [("two_runs", 1, "{:d}"),
                ("ten_vtune_v", locked, "{:.4f}"),
                ("ten_offset_mhz", (f_ten - F_TARGET) / 1e6, "{:.3f}"),
                ("ten_first_error_ps", 1e12 * ten.errors[0], "{:.2f}"),
                ("ten_last_error_ps", 1e12 * ten.errors[-1], "{:.2f}"),
                ("ten_reference_slip_ps", 1e12 * ten.slip, "{:.2f}"),
                ("ten_reference_delay_ns", 1e9 * ten.delay, "{:.4f}"),
                ("ten_feedback_shift_ps", 1e12 * ten.feedback, "{:.2f}"),
                ("ten_pump_v", ten.nodes[0], "{:.4f}"),
                ("ten_zero_v", ten.nodes[1], "{:.4f}"),
                ("ten_gates_v", ten.nodes[2], "{:.4f}"),
                ("ten_divider_first_ps", 1e12 * ten.first_delay, "{:.2f}"),
                ("ten_point_ms", 1e3 * ten.timing.point_seconds, "{:.3f}"),
                ("correction_ps", 1e12 * correction, "{:.2f}"),
                ("cycle_count", int(ten.counts.min()), "{:d}"),
                ("cycle_count", int(ten.counts.max()), "{:d}")]

    # model against the settling run, cycle by cycle
    predicted = -compared.error
    count = min(errors.size, predicted.size)
    if count < LAST_CYCLES + 10:
        raise bench.BenchError(f"only {count} reference cycles after the step")
    model_error = 100.0 * numpy.max(numpy.abs(errors[:count] - predicted[:count])) / PHASE_STEP
    last = errors[count - LAST_CYCLES:count]
    static = float(numpy.mean(last))
    numpy.savetxt(folder / "lock.csv",
                  numpy.column_stack([time[:count], errors[:count], predicted[:count]]),
                  delimiter=",", header="time_s,phase_error_s,model_error_s",
                  comments="")

    # Model over the ten transistor cycles from the run's own filter state.
    # The tank's start pulls the varactor gates below vtune, and C1
    # recharges them through R2 and R3 for hundreds of nanoseconds. The
    # pump takes its charge per cycle in lock, not the DC currents of its
    # curve, because it goes on drawing current for nanoseconds after each
    # short pulse.
    ten_offset = f_ten - parameters.tuning.frequency(code, settled[2])
    pulsed = dataclasses.replace(parameters, icp_up=icp_up, icp_dn=icp_dn)
    followed = model.ten_cycles(pulsed, code, ten.nodes, ten.errors[0], ten_offset,
                                static, MODEL_LEAD, ten.first_delay, TEN_CYCLES)
    agreement = model.ten_cycle_agreement(ten.errors, followed.error)
    numpy.savetxt(folder / "ten.csv",
                  numpy.column_stack([numpy.arange(TEN_CYCLES), ten.errors, followed.error]),
                  delimiter=",", fmt=("%d", "%.6e", "%.6e"),
                  header="cycle,transistor_error_s,model_error_s", comments="")

    figures += [("phase_error_ps", 1e12 * numpy.max(numpy.abs(last)), "{:.2f}"),
                ("static_phase_ps", 1e12 * static, "{:.2f}"),
                ("model_error_pct", model_error, "{:.2f}"),
                ("ten_model_correction_ps",
                 1e12 * (followed.error[0] - followed.error[-1]), "{:.2f}"),
                ("ten_agreement_pct", agreement, "{:.2f}"),
                ("ten_icp_up_ua", 1e6 * icp_up, "{:.1f}"),
                ("ten_icp_dn_ua", 1e6 * icp_dn, "{:.1f}"),
                ("power_mw", 1e3 * ten.power, "{:.3f}")]
    return figures


def whole_figures(corner, parameters, code, vtune, first, t_lock, predicted):
    """The whole transistor lock against the model's step from the same
    preset, with the wall time of its run."""
    folder = corner.folder
    time, errors, power, counts, timing = whole_run(
        corner, folder, code, vtune, first, t_lock, parameters.reference_delay)
    predicted = -predicted.error
    count = min(errors.size, predicted.size)
    if count < LAST_CYCLES + 10:
        raise bench.BenchError(f"only {count} reference cycles after the step")
    errors, predicted, time = errors[:count], predicted[:count], time[:count]
    numpy.savetxt(folder / "lock.csv", numpy.column_stack([time, errors, predicted]),
                  delimiter=",", header="time_s,phase_error_s,model_error_s",
                  comments="")

    last = errors[-LAST_CYCLES:]
    correction = numpy.sign(errors[0]) * (errors[0] - errors[TEN_CYCLES - 1])
    figures = [("two_runs", 0, "{:d}"),
               ("whole_us", 1e6 * t_lock, "{:.3f}"),
               ("correction_ps", 1e12 * correction, "{:.2f}"),
               ("cycle_count", int(counts.min()), "{:d}"),
               ("cycle_count", int(counts.max()), "{:d}"),
               ("phase_error_ps", 1e12 * numpy.max(numpy.abs(last)), "{:.2f}"),
               ("static_phase_ps", 1e12 * numpy.mean(last), "{:.2f}"),
               ("model_error_pct",
                100.0 * numpy.max(numpy.abs(errors - predicted)) / PHASE_STEP, "{:.2f}"),
               ("power_mw", 1e3 * power, "{:.3f}"),
               ("wall_minutes", timing.wall / 60.0, "{:.2f}"),
               ("points", timing.points, "{:d}"),
               ("point_ms", 1e3 * timing.point_seconds, "{:.3f}")]

    # settling to SETTLED about its own final value, as model_settle_us
    try:
        settle = model.settling_time(model.StepResponse(time, errors), SETTLED)
    except model.ModelError as error:
        raise Unsettled(figures, f"transistor loop: {error}") from error
    figures.append(("settle_us", 1e6 * settle, "{:.3f}"))
    return figures


class Unsettled(bench.BenchError):
    """A whole run whose figures stand but whose error never settled."""

    def __init__(self, figures, message):
        super().__init__(message)
        self.figures = figures


def write_vtune(path, time, vtune):
    """vtune averaged over each reference period.

    The average removes the tank ripple that reaches vtune through the
    varactor feeds.
    """
    charge = numpy.concatenate([[0.0], numpy.cumsum(
        numpy.diff(time) * 0.5 * (vtune[1:] + vtune[:-1]))])
    grid = numpy.arange(time[0] + 1.0 / F_REFERENCE, time[-1], 1e-9)
    average = (numpy.interp(grid, time, charge)
               - numpy.interp(grid - 1.0 / F_REFERENCE, time, charge)) * F_REFERENCE
    numpy.savetxt(path, numpy.column_stack([grid, average]),
                  delimiter=",", header="time_s,vtune_v", comments="")


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "loop", "whole"):
        print("usage: loop.py model|loop|whole", file=sys.stderr)
        return 2
    status = 0
    try:
        corner = bench.environment()
        jobs = bench.jobs(2)
        if sys.argv[1] == "model":
            figures = model_figures(corner, jobs)
        else:
            figures = loop_figures(corner, jobs, whole=sys.argv[1] == "whole")
    except Unsettled as error:
        # the whole run's record stands, its failure too
        print(f"{sys.argv[1]}: {error}", file=sys.stderr)
        figures, status = error.figures, 1
    except (bench.BenchError, spice.SpiceError, ValueError) as error:
        print(f"{sys.argv[1]}: {error}", file=sys.stderr)
        return 1

    for name, value, form in figures:
        print(f"{name} = {form.format(value)}")
    return status


if __name__ == "__main__":
    bench.count_cpu(sys.argv[1] if len(sys.argv) > 1 else "loop")
    sys.exit(main())
