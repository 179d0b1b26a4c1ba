#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pump.py  Reference spur and pump leakage bench
# ------------------------------------------------------------------------------

import concurrent.futures
import itertools
import math
import pathlib
import sys
from typing import NamedTuple

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from llaclk import bench, blocks, measure, spice, spur, vco  # noqa: E402

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

F_REFERENCE    = blocks.F_REFERENCE
PERIOD         = 1.0 / F_REFERENCE
F_TARGET       = vco.F_TARGET
STEPS_CYCLE    = 50
STEP           = 1.0 / (F_TARGET * STEPS_CYCLE)

# A source holds vtune at the lock point until T_RELEASE while the tank
# starts, so that the varactors draw their charge from it and not from the
# filter, and the pump is armed once the tank has settled. Left free from the
# start, vtune fell 17 mV in 5 ns and was still coming back through R2 (about
# 40 ns with C2 and the vtune port) in the window of the former 25 ns settle
# (tt sample 1, low extreme). The spur is not settled in either form: at
# ff_cold sample 6, high extreme, it read -95.2 dBc after 25 ns, -97.5 dBc
# after 45 ns and -99.7 dBc held.
T_RELEASE      = 6e-9
T_ARM          = 8e-9
T_FIRST        = 11e-9         # first reference edge at its source
R_CLAMP        = 10.0
SETTLE_PERIODS = 1
# The ripple is periodic in the reference once armed, and the transform
# takes a one-period running mean off first, so one whole period gives
# its phasor; the charge is counted over the two periods around it.
WINDOW_PERIODS = 1             # whole periods in the ripple transform
T_START        = T_FIRST + (SETTLE_PERIODS - 0.5) * PERIOD
T_STOP         = T_START + (WINDOW_PERIODS + 1) * PERIOD

# ------------------------------------------------------------------------------
# Balance search
# ------------------------------------------------------------------------------

# The detector sees the reference behind its delay line, so at balance the
# feedback source edge follows the reference source edge by that delay,
# measured at the corner first, less a few tens of picoseconds
# (OFFSET_GUESS). The high extreme needs 3 to 10 ps more lead than the low
# one, because the pump's source current falls as vtune rises. The second
# run of an extreme is steered by the nominal pump current (the first
# extreme) or the slope measured there (the second), and never lies closer
# than MIN_STEP to the first. Charge and ripple are linear in the offset
# within REACH.
#
# A second extreme whose first run lies within ONE_RUN_REACH of balance on
# the first extreme's line takes no second run, and its figures are carried
# to balance along that line. The ripple's slope differs by up to a quarter
# between the extremes, so the figure is only as good as the run is close.
# Against two runs, the high extreme's spur moved by -0.45 to +0.85 dB at
# tt (every step within 2.0 ps) and by -3.7 to +2.6 dB at ff_cold (steps
# up to 3.4 ps). The worst sample's spur_dbc read -96.78 dBc at tt (-96.78
# with two runs), -98.81 dBc at ff_cold (-97.75) and -95.69 dBc at ss_hot,
# against -97.72, -95.18 and -97.11 dBc in the clean-clone run of revision
# 9ca9c63 (pump bench on revision 55fe5af with these settings).
OFFSET_GUESS   = -30e-12
OFFSET_SHIFT   = -6.5e-12      # from the low extreme's balance to the high's
ICP_NOMINAL    = 125e-6
MIN_STEP       = 5e-12
REACH          = 20e-12
ONE_RUN_REACH  = 4e-12
BALANCE_RUNS   = 3
F_TOLERANCE    = 3e6           # pump bench's tank against the lock point

# Secant slope from mid-window to a neighbour's lock point, -57 to -91 MHz/V
# over the 24 mismatch samples of the clean-clone rehearsal of 7ee2de4. It
# places a neighbour's first pair within about 50 mV of the answer.
KVCO_GUESS     = -70e6

# The band search starts from the corner's usual band, with both of its
# neighbours in the first deck, because the band nearest the target at
# mid-window was that code or one off in all 24 mismatch samples of the
# clean-clone run of revision ef88e79 (tt 17, ss_hot 12 or 11, ff_cold 22),
# and the neighbours need their mid-window points anyway. Another corner
# starts from PROBE_CODE and walks along BAND_STEP as the loop bench does.
# Samples 1 and 2 at tt and ff_cold then tuned in two decks of 3 and 4
# points instead of four decks of 8 or 9 points from codes 10 and 21, with
# the same lock points. Run side by side, the tuning decks of tt sample 1
# took 33 core-seconds against 42 (revision df9fc30).
PROBE_CODES    = {"tt": 17, "ss_hot": 12, "ff_cold": 22}
PROBE_CODE     = 17
BAND_STEP      = 1.5e-21       # 1/Hz^2 per code

# Band search and neighbours at the vco module's sweep timing. Against the
# full timing it moved the extremes by about 3 mV and spur_dbc by 0.2 to
# 0.3 dB (pump bench, tt samples 1 and 2, revision 55fe5af).
TUNING         = vco.SWEEP

# The spur deck's tank runs below the vco module's at the same vtune, so the
# neighbours' lock points are searched for this much above the target. At
# the sweep timing without it, the first balance runs read the tank 0.44 to
# 0.74 MHz low (tt samples 1 and 2), and 11 of the 48 extremes of the
# clean-clone run of revision 81fcfeb were more than 1 MHz low and took a run
# more. With it every first run lay within 0.67 MHz of the target at tt and
# ff_cold, and the worst sample's spur_dbc read -96.78 dBc at tt and -97.75
# dBc at ff_cold, against -97.72 and -95.18 dBc in the clean-clone run of
# revision 9ca9c63.
TANK_LAG       = 0.8e6
F_AIM          = F_TARGET + TANK_LAG

# ------------------------------------------------------------------------------
# Circuit around the blocks
# ------------------------------------------------------------------------------

EDGE           = blocks.EDGE
R_REFERENCE    = blocks.R_REFERENCE
R_CONTROL      = blocks.R_CONTROL
C_CLOCK_TREE   = blocks.C_CLOCK_TREE
KICK           = vco.KICK

FILTER_NODES   = ("cpout", "vtune", "xlf.zero")
SAVES          = ("v(vtune)", "i(vprobe)", "v(xpfd.ref_delayed)", "v(clk_div)",
                  "v(hold)", "v(tp)", "v(tn)", "v(vvar1)", "v(vvar2)")
RAIL_NODES     = ("v(vvar1)", "v(vvar2)")


class Extreme(NamedTuple):
    name: str
    code: int
    vtune: float
    kvco: float
    common_mode: float


class PumpRun(NamedTuple):
    offset: float
    charge: float
    ripple: complex
    rails: tuple
    static_phase: float
    vtune: float
    f_tank: float


class Spur(NamedTuple):
    extreme: Extreme
    vtune: float
    static_phase: float
    ripple: float
    rail_ripple: float
    gate_ripple: float
    dbc: float


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def clock(name, node, vdd, delay, resistance):
    half = 0.5 * PERIOD - EDGE
    return (f"v{name} {node}_s 0 pulse(0 {vdd:.4f} {delay:.6e} {EDGE:.4e} "
            f"{EDGE:.4e} {half:.6e} {PERIOD:.6e})\n"
            f"r{name} {node}_s {node} {resistance}")


def pump_deck(corner, extreme, offset):
    vdd = corner.vdd
    preset = " ".join(f"v({node})={extreme.vtune:.5f}" for node in FILTER_NODES)
    tank = (f"v(tp)={extreme.common_mode + KICK:.4f} "
            f"v(tn)={extreme.common_mode - KICK:.4f}")
    saves = " ".join(SAVES)
    return f"""\
* pump bench, code {extreme.code} at {extreme.vtune:.4f} V, offset {offset * 1e12:.2f} ps, {corner.name}
{vco.header(corner, levels=("vco",))}
vsupply vdd 0 {vdd:.4f}

* band and enable
{vco.controls(vdd, extreme.code)}

* vtune held at the lock point while the tank starts
vclamp clamp_s 0 {extreme.vtune:.5f}
sclamp clamp_s vtune clamp_on 0 clamp_switch
vclamp_on clamp_on 0 pwl(0 1 {T_RELEASE:.6e} 1 {T_RELEASE + EDGE:.6e} 0)
.model clamp_switch sw vt=0.5 vh=0.1 ron={R_CLAMP} roff=1e14

* loop controls, pump armed after the tank has started
{blocks.step("arm", "arm", vdd, T_ARM)}
{blocks.control("lock", "lock", vdd)}
{blocks.control("preset", "preset", 0.0)}

* reference, and clk_div from the div3 output stage
{clock("ref", "ref_in", vdd, T_FIRST, R_REFERENCE)}
{clock("div", "clk_div", vdd, T_FIRST + offset, R_CONTROL)}
ctree clk_div 0 {C_CLOCK_TREE:.4e}
cw_out clk_div 0 10f

* blocks
xbias vdd 0 en ibias_cp ibias_vco vmid vvar1 vvar2 bias
xpfd  ref_in clk_div arm lock up upb dn dnb hold vdd 0 pfd
xcp   up upb dn dnb arm hold ibias_cp cpprobe vdd 0 cp
xlf   cpout vtune preset vmid 0 lf
xvco  tp tn vtune vvar1 vvar2 b0 b1 b2 b3 b4 en ibias_vco vdd 0 vco

* The 0 V source reads the pump current into the filter.
vprobe cpprobe cpout 0

* wire loads of the pfd, pump and bias groups
{blocks.wires(blocks.PUMP_NODES + blocks.BIAS_NODES)}
{blocks.wires(("ref",), {"ref": "ref_in"})}
{vco.loads()}
* Filter preset at the lock point. The tank starts at its common mode in
* oscillation, because a start from the DC balance point couples about
* 100 fC through the varactor MIMs onto vtune. Released from its source,
* vtune still steps down as the tank's feedthrough on the free node shifts
* the varactors' mean charge, and it sits 4 to 5 mV low in the window (tt
* sample 1, low extreme, and ff_cold sample 6, high extreme).
.ic {preset}
.ic {tank}
{vco.tail_ic(corner)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save {saves}
tran {STEP:.4e} {T_STOP + 4 * STEP:.4e} 0 {STEP:.4e}
wrdata pump.dat {saves}
.endc
.end
"""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def pump_run(corner, folder, extreme, offset):
    """Net charge per period, ripple phasor, static phase, mean vtune and
    tank frequency over the window."""
    spice.run(pump_deck(corner, extreme, offset), folder, folder.name)
    data = spice.read_wrdata(folder / "pump.dat")
    missing = [name for name in ("time",) + SAVES if name not in data]
    if missing:
        raise bench.BenchError(f"{folder.name}: no column {', '.join(missing)}")
    time = data["time"]
    if time[0] > 0.0 or time[-1] < T_STOP:
        raise bench.BenchError(f"{folder.name}: the run does not span 0 to "
                               f"{T_STOP * 1e9:.3f} ns")
    half = 0.5 * corner.vdd

    window = (time >= T_START) & (time <= T_STOP)
    if numpy.max(data["v(hold)"][time >= T_ARM]) > half:
        raise bench.BenchError(f"{folder.name}: the watchdog raised hold")

    differential = data["v(tp)"] - data["v(tn)"]
    f_tank = measure.frequency(time[window], differential[window], 0.0)

    charge = numpy.trapezoid(data["i(vprobe)"][window], time[window])
    charge /= round((T_STOP - T_START) / PERIOD)

    # static phase at the detector's inputs
    reference = measure.crossings(time, data["v(xpfd.ref_delayed)"], half)
    feedback = measure.crossings(time, data["v(clk_div)"], half)
    errors = measure.edge_errors(reference[reference >= T_START],
                                 feedback[feedback >= T_START - 0.5 * PERIOD])

    vtune = data["v(vtune)"]
    ripple = spur.phasor(time, vtune, F_REFERENCE, T_START, T_STOP)
    rails = tuple(spur.phasor(time, data[node], F_REFERENCE, T_START, T_STOP)
                  for node in RAIL_NODES)
    span = time[window][-1] - time[window][0]
    level = numpy.trapezoid(vtune[window], time[window]) / span
    return PumpRun(offset, charge, ripple, rails, float(numpy.mean(errors)),
                   float(level), float(f_tank))


def along(run, slopes, offset):
    """The figures of run carried along slopes (a PumpRun of derivatives
    against the offset) to offset."""
    step = offset - run.offset
    return PumpRun(offset,
                   run.charge + step * slopes.charge,
                   run.ripple + step * slopes.ripple,
                   tuple(rail + step * slope for rail, slope in zip(run.rails, slopes.rails)),
                   run.static_phase + step * slopes.static_phase,
                   run.vtune + step * slopes.vtune,
                   run.f_tank + step * slopes.f_tank)


def line(first, last):
    """Derivatives of every figure against the offset between two runs."""
    width = last.offset - first.offset
    return PumpRun(1.0,
                   (last.charge - first.charge) / width,
                   (last.ripple - first.ripple) / width,
                   tuple((b - a) / width for a, b in zip(first.rails, last.rails)),
                   (last.static_phase - first.static_phase) / width,
                   (last.vtune - first.vtune) / width,
                   (last.f_tank - first.f_tank) / width)


def balance(corner, folder, extreme, offset, slopes=None):
    """Figures at the offset where the net charge per period is zero.

    The first run also reads the tank. An extreme whose tank is off the
    target is moved onto it (on_spur_tank), and that run is set aside after
    its charge has steered the first run at the new vtune. slopes, the line
    of the extreme balanced before (None for the first), or else the
    nominal pump current, places both that run and the second, and the line
    through the last two runs places any later one. The figures are
    interpolated on that line once both runs lie within REACH of its zero.
    A first run within ONE_RUN_REACH of the zero that slopes gives is
    carried along slopes alone. Returns the figures, the zero and the line.
    """
    names = (f"{extreme.name}_{number}" for number in itertools.count(1))
    slope = -ICP_NOMINAL if slopes is None else slopes.charge
    first = pump_run(corner, folder / next(names), extreme, offset)
    moved = on_spur_tank(extreme, first.f_tank)
    if moved is not extreme:
        offset -= first.charge / slope
        extreme = moved
        first = pump_run(corner, folder / next(names), extreme, offset)

    runs = [first]
    while True:
        if abs(runs[-1].f_tank - F_TARGET) > F_TOLERANCE:
            raise bench.BenchError(f"{extreme.name}: tank at "
                                   f"{runs[-1].f_tank / 1e9:.5f} GHz, not at "
                                   f"the lock point")
        if len(runs) == 1:
            step = -first.charge / slope
            if slopes is not None and abs(step) <= ONE_RUN_REACH:
                zero = first.offset + step
                break
            offset += math.copysign(max(abs(step), MIN_STEP), step)
        else:
            first, last = runs[-2:]
            slopes = line(first, last)
            if not slopes.charge < 0.0:
                raise bench.BenchError(f"{extreme.name}: net charge does not fall "
                                       f"as the feedback edge comes later")
            zero = last.offset - last.charge / slopes.charge
            if max(abs(first.offset - zero), abs(last.offset - zero)) <= REACH:
                break
            if len(runs) == BALANCE_RUNS:
                raise bench.BenchError(f"{extreme.name}: no two runs within "
                                       f"{REACH * 1e12:.0f} ps of balance after "
                                       f"{BALANCE_RUNS} runs")
            offset = zero
        runs.append(pump_run(corner, folder / next(names), extreme, offset))

    at_zero = along(first, slopes, zero)
    gate = spur.gate_ripple(at_zero.ripple, at_zero.rails)
    result = Spur(
        extreme=extreme,
        vtune=at_zero.vtune,
        static_phase=at_zero.static_phase,
        ripple=abs(at_zero.ripple),
        rail_ripple=max(abs(rail) for rail in at_zero.rails),
        gate_ripple=gate,
        dbc=spur.sideband_dbc(extreme.kvco, gate, F_REFERENCE),
    )
    return result, zero, slopes


# ------------------------------------------------------------------------------
# Lock points
# ------------------------------------------------------------------------------

class Tank(vco.PointRuns):
    """Point runs at the bench's tuning timing, each kept with its common
    mode."""

    def __init__(self, corner, folder, pool, jobs=1):
        super().__init__(corner, folder, pool, TUNING, jobs)

    def common_mode(self, code, vtune):
        nearest = min((abs(v - vtune), v) for c, v in self.results if c == code)
        return self.results[code, nearest[1]].common_mode_v


def neighbour(tank, code):
    """Lock point in a neighbouring band, refined as the vco module's is.

    The search is a generator that yields the points it needs next, is sent
    their frequencies and returns the lock point. The first pair of points
    is placed along KVCO_GUESS from the band's own point at mid-window, and
    a pair that misses the answer is followed by the next, keeping its
    nearer point.
    """
    low, high = vco.VTUNE_WINDOW[0], vco.VTUNE_WINDOW[-1]
    middle, offset = vco.VTUNE_MIDDLE, vco.KVCO_OFFSET
    f_middle, = yield [(code, middle)]
    guess = middle + (F_AIM - f_middle) / KVCO_GUESS

    for _ in range(vco.LOCK_ROUNDS):
        first = round(min(max(guess - offset, low), high - 2.0 * offset), 3)
        second = round(first + 2.0 * offset, 3)
        f_first, f_second = yield [(code, first), (code, second)]
        slope = (f_second - f_first) / (second - first)
        if slope == 0.0:
            raise vco.LockError(f"band {code} is flat between {first:.3f} and "
                                f"{second:.3f} V")
        vtune = first + (F_AIM - f_first) / slope
        if first <= vtune <= second:
            return vco._refined(tank.known(), code, first, second, F_AIM,
                                vco.LockPoint(code, float(vtune), float(slope)))
        if not low <= vtune <= high:
            raise vco.LockError(f"band {code} reaches {F_TARGET / 1e9:.3f} GHz "
                                f"only outside {low} to {high} V")

        # The next pair keeps the nearer point when the answer lies within
        # one pair width of it.
        if second < vtune <= second + 2.0 * offset:
            guess = second + offset
        elif first - 2.0 * offset <= vtune < first:
            guess = first - offset
        else:
            guess = vtune
    raise vco.LockError(f"band {code}: vtune for {F_TARGET / 1e9:.3f} GHz not "
                        f"bracketed after {vco.LOCK_ROUNDS} rounds")


def side_by_side(tank, searches):
    """{key: LockPoint or LockError} of the searches, run together so that
    the points they ask for at each step share a deck."""
    asked, outcome = {}, {}

    def advance(key, frequencies):
        try:
            asked[key] = searches[key].send(frequencies)
        except StopIteration as stop:
            outcome[key] = stop.value
        except vco.LockError as error:
            outcome[key] = error

    for key in searches:
        advance(key, None)
    while asked:
        tank.run([point for points in asked.values() for point in points])
        for key, points in list(asked.items()):
            del asked[key]
            advance(key, tank.run(points))
    return outcome


def lock_points(tank):
    """Nearest band at mid-window, then the extremes of the lock vtune.

    The band search ends in the nearest band or one step off, so the lock
    points of the two neighbouring bands bound the vtune that the loop can
    be left at. The nearest band's own lock point is found only for a side
    that its neighbour can't reach inside the window, which it then stands
    in for, and its figures are named lock.
    """
    probe = PROBE_CODES.get(tank.corner.name, PROBE_CODE)
    tank.run([(code, vco.VTUNE_MIDDLE) for code in (probe - 1, probe, probe + 1)
              if code in vco.CODES])
    code = vco.band_search(tank.frequency, pool=tank, known=tank.known(),
                           start=(probe, BAND_STEP))
    others = (code + 1, code - 1)
    outcome = side_by_side(tank, {other: neighbour(tank, other)
                                  for other in others if other in vco.CODES})
    found, lock = [], None
    for other in others:
        result = outcome.get(other, vco.LockError(f"band {code} has no "
                                                  f"neighbour {other}"))
        if not isinstance(result, vco.LockError):
            found.append(result)
            continue
        print(f"pump: {result}, so the lock point stands in", file=sys.stderr)
        if lock is None:
            lock = vco.lock_point(tank.frequency, [code], tank, tank.known(),
                                  target=F_AIM)

    if lock is None:
        found.sort(key=lambda point: point.vtune)
        named = list(zip(("low", "high"), found))
    else:
        named = [("low" if point.vtune < lock.vtune else "high", point)
                 for point in found] + [("lock", lock)]
    points = []
    for name, point in named:
        if name not in (extreme.name for extreme in points):
            points.append(Extreme(name, point.code, point.vtune, point.kvco,
                                  tank.common_mode(point.code, point.vtune)))
    return code, sorted(points, key=lambda extreme: extreme.vtune)


# The vco module's runs start the tank from another state than the spur deck,
# and the tail gate filter keeps the difference for the whole run (2.7 mV and
# 3.6 MHz at ff and -40 C with passives high). The spur deck's longer step and
# the varactors' charge drawn from the filter move its tank further, so the
# first balance run of each extreme reads its tank, and an extreme that is off
# is moved along its slope onto the target and balanced there. At tt the armed
# run reads the tank within 0.1 MHz of a run with the pump held off, because the
# pump, near balance, moves vtune by less than 2.5 mV.
SPUR_TANK_CLOSE = F_TOLERANCE / 3.0


def on_spur_tank(extreme, f_tank):
    """The extreme moved to where the spur deck's tank runs at the target,
    or the same extreme when f_tank lies within SPUR_TANK_CLOSE of it."""
    error = f_tank - F_TARGET
    if abs(error) <= SPUR_TANK_CLOSE:
        return extreme

    vtune = extreme.vtune - error / extreme.kvco
    low, high = vco.VTUNE_WINDOW[0], vco.VTUNE_WINDOW[-1]
    if not low <= vtune <= high:
        raise vco.LockError(f"band {extreme.code} runs at {f_tank / 1e9:.5f} GHz in "
                            f"the spur deck and would need {vtune:.3f} V")
    print(f"pump: {extreme.name} extreme moved {1e3 * (vtune - extreme.vtune):+.1f} mV, "
          f"its tank ran at {f_tank / 1e9:.5f} GHz in the spur deck", file=sys.stderr)
    return extreme._replace(vtune=float(vtune))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    try:
        corner = bench.environment()
        folder = corner.folder
        jobs = bench.jobs(1)
        with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
            band, points = lock_points(Tank(corner, folder / "tune", pool, jobs))
        leak = blocks.leakage(corner, folder / "leakage")
        delay = blocks.reference_delay(corner, folder / "reference_delay")

        spurs = []
        offset, slopes = delay + OFFSET_GUESS, None
        for extreme in points:
            result, offset, slopes = balance(corner, folder, extreme, offset,
                                             slopes)
            spurs.append(result)
            offset += OFFSET_SHIFT
    except (bench.BenchError, spice.SpiceError, ValueError) as error:
        print(f"pump: {error}", file=sys.stderr)
        return 1

    print(f"band_code = {band}")
    print(f"leakage_na = {leak * 1e9:.4e}")
    print(f"reference_delay_ns = {delay * 1e9:.4f}")
    for result in spurs:
        name = result.extreme.name
        print(f"vtune_{name}_v = {result.extreme.vtune:.4f}")
        print(f"vtune_{name}_run_v = {result.vtune:.4f}")
        print(f"kvco_{name}_mhz_v = {abs(result.extreme.kvco) / 1e6:.2f}")
        print(f"static_phase_{name}_ps = {result.static_phase * 1e12:.3f}")
        print(f"ripple_{name}_uv = {result.ripple * 1e6:.3f}")
        print(f"rail_ripple_{name}_uv = {result.rail_ripple * 1e6:.3f}")
        print(f"gate_ripple_{name}_uv = {result.gate_ripple * 1e6:.3f}")
        print(f"spur_{name}_dbc = {result.dbc:.2f}")

    # The spur covers the pump path alone, with an ideal supply and clk_div
    # from a source. The vvar rails' ripple is counted across the varactors.
    name, level = spur.worst_sideband(
        [(r.extreme.name, r.extreme.kvco, r.gate_ripple) for r in spurs], F_REFERENCE)
    worst = next(r for r in spurs if r.extreme.name == name)
    print(f"static_phase_ps = {worst.static_phase * 1e12:.3f}")
    print(f"ripple_uv = {worst.ripple * 1e6:.3f}")
    print(f"rail_ripple_uv = {worst.rail_ripple * 1e6:.3f}")
    print(f"spur_dbc = {level:.2f}")
    return 0


if __name__ == "__main__":
    bench.count_cpu("pump")
    sys.exit(main())
