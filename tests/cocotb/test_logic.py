# ------------------------------------------------------------------------------
# test_logic.py  Self-checking cases of the control logic around the model
# ------------------------------------------------------------------------------

import dataclasses
import math

import cocotb

from case import Case, entries, nearest_band, parameters, states
from ideal_loop import DeadLoop
from llaclk import cosim

# ------------------------------------------------------------------------------
# Case settings
# ------------------------------------------------------------------------------

RESET, SETTLE, SEARCH, ACQUIRE, LOCKED, HOLDOVER = range(6)

F_TARGET       = 2.40e9
LOCK_LIMIT     = 30e-6          # cold start, startup included
FLAG_EDGES     = 4
COLD_OFFSETS   = (-5.0, -3.5, -2.0, -0.5, 0.0, 1.0, 2.5, 4.0, 5.0)
COLD_PHASES    = (0.0, 0.37, 0.71)
SETTLED_SPAN   = 3e-6           # lock must hold this long after it rises
SETTLED_ERROR  = 2e-4           # mean relative frequency error in lock
RELOCK_LIMIT   = 8e-6
DEAD_TIME      = 20e-6
DEAD_SLACK     = 0.3e-6
FLAT_SHARE     = 0.85
PINNED_RANGE   = 0.05           # pump compliance narrowed to this above vmid for the pinned case
PINNED_FAST    = 6e6            # code 31 above the target at vmid
NEIGHBOUR_CODE = 16             # mid-bank code that reads nearest and pins
NEIGHBOUR_FAST = 6.3e6          # that code above the target at vmid
NEIGHBOUR_TRIES = 12            # window phases tried until the search keeps it
NARROW_RANGE   = 0.06           # whole pump range around vmid, under one band step
WINDOW_TIME    = 256e-8         # one count window of 256 reference cycles
TIMEOUT_TIME   = 8 * WINDOW_TIME
PRESET_TIME    = 1.28e-6        # preset ahead of the acquisition on the neighbour
SEARCH_TIME    = 19e-6          # settle, search and final comparison, with slack
RETURN_PHASES  = tuple(k / 8 for k in range(8))
STOP_PHASES    = (0.0, 0.25, 0.5, 0.75)
GLITCH_DELAY   = 5e-9           # extra reference edge after a regular one
GLITCH_AFTER   = 3e-6
PHASE_STEP     = 2e-9           # reference delay that trips the short watchdog
DRIFT_STEPS    = 4.0
DRIFT_PAST     = 0.15           # steps past the reach of the locked band
DRIFT_TIME     = 8e-6
DRIFT_TICK     = 100e-9


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

async def cold(dut, p, offset=0.0, phase=0.37):
    """Plant after reset with enable set, filter discharged."""
    loop = cosim.make_loop(p, offset, vtune=0.0)
    plant = cosim.Plant(dut, loop, f_ref=p.f_ref, reference_phase=phase / p.f_ref)
    await plant.start()
    plant.enabled = await plant.reset()
    return plant


async def locked(dut, p, case, offset=0.0, phase=0.37):
    plant = await cold(dut, p, offset, phase)
    ok = await plant.run(duration=LOCK_LIMIT, until=lambda: plant.output("lock") == 1)
    case.expect(ok, "no lock from cold start")
    await plant.run(duration=1e-6)
    return plant


def missing_edges(plant, removed, flagged):
    edges = cosim.missing_edges(plant.reference_edges, plant.period, removed, flagged)
    return math.inf if edges is None else edges


def band_before(plant, time):
    band = None
    for t, value in plant.history("band"):
        if t >= time:
            break
        band = value
    return band


def mean_error(plant, start, stop):
    values = [s.frequency for s in plant.samples if start <= s.time <= stop]
    if not values:
        return math.inf
    return abs(sum(values) / len(values) - F_TARGET) / F_TARGET


def peak_error(plant, start, stop):
    return cosim.worst_error(plant.samples, start, stop)


def search_counts_match(plant, tuning, vmid, start, stop):
    """Every SEARCH window count within 1.5 of the count its band gives."""
    worst = 0.0
    state = None
    marks = sorted([(t, "state", v) for t, v in plant.history("state")]
                   + [(t, "count", v) for t, v in plant.history("count")])
    for time, key, value in marks:
        if key == "state":
            state = value
            continue
        if state != SEARCH or not start <= time <= stop:
            continue
        band = band_before(plant, time)
        expected = 256 * tuning.frequency(band, vmid) / F_TARGET
        worst = max(worst, abs(value - expected))
    return worst


async def stays_locked(plant, case, span=SETTLED_SPAN):
    start = plant.now()
    dropped = await plant.run(duration=span, until=lambda: plant.output("lock") == 0)
    case.expect(not dropped, f"lock fell {1e6 * (plant.now() - start):.2f} us after it rose")
    error = mean_error(plant, start, plant.now())
    case.expect(error < SETTLED_ERROR, f"mean frequency error {100 * error:.4f} % in lock")
    return error


def realignment(plant, case, after):
    """div_rst pulse after a return, then arm after the restarted clk_div edge."""
    rise = plant.first("div_rst", 1, after)
    fall = plant.first("div_rst", 0, rise) if rise is not None else None
    if not case.expect(fall is not None, "no divider realignment"):
        return None
    pulses = sum(1 for t, v in plant.history("div_rst") if v == 1 and t >= after)
    case.expect(pulses == 1, f"{pulses} realignment pulses")
    restart = next((t for t in plant.divider_edges if t > fall), None)
    arm = plant.first("arm", 1, fall)
    case.expect(restart is not None and arm is not None and arm > restart,
                "arm rose before the first clk_div edge of the restarted divider")
    if arm is None:
        return None
    # The detector sees each reference edge after its delay line.
    delay = plant.loop.parameters.reference_delay
    edges = [t for t in plant.divider_edges if t > arm]
    references = [t + delay for t in plant.reference_edges if t > arm - 0.5 * plant.period]
    if edges and references:
        nearest = min(references, key=lambda t: abs(t - edges[0]))
        error = edges[0] - nearest
        case.note(realign_phase_ns=round(1e9 * error, 3))
        case.expect(abs(error) < 1e-9, f"first armed edge pair {1e9 * error:.2f} ns apart")
    return arm


# ------------------------------------------------------------------------------
# Cold start
# ------------------------------------------------------------------------------

@cocotb.test()
async def cold_start(dut):
    """Tank offsets of up to 5 band steps at several window phases."""
    p = parameters()
    missed = 0
    for offset in COLD_OFFSETS:
        for phase in COLD_PHASES:
            case = Case(f"cold_start offset {offset:+.1f} phase {phase:.2f}")
            plant = await cold(dut, p, offset, phase)
            ok = await plant.run(duration=LOCK_LIMIT, until=lambda: plant.output("lock") == 1)
            lock = plant.now() - plant.enabled + p.startup
            case.expect(ok and lock <= LOCK_LIMIT, "no lock within 30 us")
            case.note(lock_us=round(1e6 * lock, 3), band=plant.output("band"))
            if ok:
                error = await stays_locked(plant, case)
                case.note(error_pct=round(100 * error, 5))
            case.expect(entries(plant, SEARCH) == 1, "more than one search")
            plant.stop()
            try:
                case.finish()
            except AssertionError:
                missed += 1
    assert not missed, f"{missed} cold starts missed"


@cocotb.test()
async def flat_side(dut):
    """Tank placed where the SAR alone ends on a band that must tune up the flat side."""
    p = parameters()
    case = Case("flat_side")

    # Tank offset that puts the target 85 % of a step below code 15 at vmid,
    # so that the SAR keeps 15, whose lock point lies up the flat side
    base = p.tuning
    offset = 0.0
    for _ in range(60):
        tuning = base.shifted(offset)
        fast, slow = tuning.frequency(15, p.vmid), tuning.frequency(16, p.vmid)
        share = (fast - F_TARGET) / (fast - slow)
        offset += 0.5 * (share - FLAT_SHARE)
    tuning = base.shifted(offset)
    sar = max(code for code in range(32) if tuning.frequency(code, p.vmid) > F_TARGET)
    case.note(offset_steps=round(offset, 3), sar_band=sar,
              sar_error_counts=round(256 * tuning.frequency(sar, p.vmid) / F_TARGET - 256, 2))

    plant = await cold(dut, p, offset, 0.37)
    ok = await plant.run(duration=LOCK_LIMIT, until=lambda: plant.output("lock") == 1)
    case.expect(ok, "no lock")
    case.note(band=plant.output("band"))
    case.expect(plant.output("band") == sar + 1,
                f"kept band {plant.output('band')}, the nearer code is {sar + 1}")
    if ok:
        await stays_locked(plant, case)
    case.note(vtune=round(plant.loop.vtune, 3))
    plant.stop()
    case.finish()


async def calibration_failure(dut, name, offset, best):
    p = parameters()
    case = Case(name)
    plant = await cold(dut, p, offset)
    ended = await plant.run(duration=30e-6, until=lambda: plant.state() == ACQUIRE)
    case.expect(ended, "search never ended")
    case.expect(plant.output("cal_fail") == 1, "cal_fail low")
    case.expect(plant.output("band") == best, f"band {plant.output('band')}, best code {best}")
    started = plant.now()
    declared = await plant.run(duration=40e-6, until=lambda: plant.output("lock") == 1)
    case.expect(not declared, "lock declared")
    case.expect(entries(plant, SEARCH, started) == 0, "searched again at the end of the bank")
    case.expect(plant.output("cal_fail") == 1 and plant.output("band") == best,
                "cal_fail or band lost while retrying")
    case.note(band=plant.output("band"), cal_fail=plant.output("cal_fail"))
    plant.stop()
    case.finish()


@cocotb.test()
async def cal_fail_slow_tank(dut):
    """Every code below 2.40 GHz: cal_fail with code 0."""
    await calibration_failure(dut, "cal_fail_slow_tank", 30.0, 0)


@cocotb.test()
async def cal_fail_fast_tank(dut):
    """Every code above 2.40 GHz: cal_fail with code 31."""
    await calibration_failure(dut, "cal_fail_fast_tank", -30.0, 31)


# ------------------------------------------------------------------------------
# Reference loss
# ------------------------------------------------------------------------------

@cocotb.test()
async def ref_stop_search(dut):
    """Reference gone for 2 us inside a SEARCH window."""
    p = parameters()
    case = Case("ref_stop_search")
    plant = await cold(dut, p)
    await plant.run(duration=10e-6, until=lambda: plant.state() == SEARCH)
    await plant.run(duration=1.5e-6)
    removed = plant.now()
    plant.remove_reference(removed, removed + 2e-6)
    await plant.run(duration=1e-6)
    flagged = plant.first("ref_lost", 1, removed)
    edges = missing_edges(plant, removed, flagged)
    case.note(flag_edges=edges)
    case.expect(edges <= FLAG_EDGES, f"ref_lost after {edges} missing edges")

    ok = await plant.run(duration=LOCK_LIMIT, until=lambda: plant.output("lock") == 1)
    case.expect(ok, "no lock after the return")
    clean = nearest_band(p)
    case.expect(plant.output("band") == clean,
                f"band {plant.output('band')}, {clean} without the gap")
    case.expect(plant.output("ref_lost") == 0, "ref_lost still high")
    worst = search_counts_match(plant, p.tuning, p.vmid, plant.enabled, plant.now())
    case.note(worst_count_error=round(worst, 2))
    case.expect(worst <= 1.5, f"a search count {worst:.2f} off its band")
    plant.stop()
    case.finish()


async def swept(cases):
    """Run each case coroutine, then fail once for all that missed."""
    missed = 0
    for case in cases:
        try:
            await case
        except AssertionError:
            missed += 1
    assert not missed, f"{missed} phases missed"


async def return_shifted(plant, removed, gap, phase):
    """Reference back after gap, moved by phase of a period against clk_div."""
    plant.remove_reference(removed, removed + gap)
    await plant.run(duration=0.5 * gap)
    plant.shift_reference(phase * plant.period)
    await plant.run(stop=removed + gap)


def return_phase(plant, returned):
    """First returning reference edge after the last clk_div edge, in periods."""
    edge = next((t for t in plant.reference_edges if t >= returned), None)
    last = [t for t in plant.divider_edges if edge is not None and t <= edge]
    if not last:
        return None
    return round((edge - last[-1]) / plant.period, 3)


@cocotb.test()
async def ref_stop_acquire(dut):
    """Reference gone for 5 us during ACQUIRE, then relock without a search,
    with the reference back at several phases against clk_div."""
    await swept(ref_stop_acquire_at(dut, phase) for phase in STOP_PHASES)


async def ref_stop_acquire_at(dut, phase):
    p = parameters()
    case = Case(f"ref_stop_acquire phase {phase:.2f}")
    plant = await cold(dut, p)
    await plant.run(duration=LOCK_LIMIT, until=lambda: plant.state() == ACQUIRE)
    await plant.run(duration=1e-6)
    band = plant.output("band")
    removed = plant.now()
    await return_shifted(plant, removed, 5e-6, phase)
    flagged = plant.first("ref_lost", 1, removed)
    edges = missing_edges(plant, removed, flagged)
    case.note(flag_edges=edges)
    case.expect(edges <= FLAG_EDGES, f"ref_lost after {edges} missing edges")
    disarmed = plant.first("arm", 0, removed)
    case.expect(disarmed is not None and disarmed - removed < 100e-9, "pump not disarmed")
    case.expect(plant.first("state", HOLDOVER, removed) is not None, "no HOLDOVER")

    returned = plant.now()
    ok = await plant.run(duration=RELOCK_LIMIT, until=lambda: plant.output("lock") == 1)
    case.expect(ok, "no relock")
    case.note(relock_us=round(1e6 * (plant.now() - returned), 3),
              return_phase=return_phase(plant, returned))
    realignment(plant, case, returned)
    case.expect(entries(plant, SEARCH, removed) == 0, "searched again")
    case.expect(plant.output("band") == band, "band changed")
    plant.stop()
    case.finish()


@cocotb.test()
async def ref_stop_after_return(dut):
    """Reference back after 2 us, then gone again 320 ns into ACQUIRE."""
    p = parameters()
    case = Case("ref_stop_after_return")
    plant = await locked(dut, p, case)
    band = plant.output("band")
    removed = plant.now()
    plant.remove_reference(removed, removed + 2e-6)
    await plant.run(duration=2e-6)
    ok = await plant.run(duration=2e-6, until=lambda: plant.state() == ACQUIRE)
    case.expect(ok, "no ACQUIRE after the return")
    await plant.run(duration=320e-9)
    again = plant.now()
    plant.remove_reference(again, again + 2e-6)
    await plant.run(duration=2e-6)
    flagged = plant.first("ref_lost", 1, again)
    edges = missing_edges(plant, again, flagged)
    case.note(flag_edges=edges, peak_error_pct=round(100 * peak_error(plant, again, plant.now()), 3))
    case.expect(edges <= FLAG_EDGES, f"ref_lost after {edges} missing edges")
    case.expect(plant.first("state", HOLDOVER, again) is not None, "no HOLDOVER after the second loss")

    returned = plant.now()
    ok = await plant.run(duration=RELOCK_LIMIT, until=lambda: plant.output("lock") == 1)
    case.expect(ok, "no relock")
    realignment(plant, case, returned)
    case.expect(entries(plant, SEARCH, removed) == 0, "searched again")
    case.expect(plant.output("band") == band, "band changed")
    plant.stop()
    case.finish()


@cocotb.test()
async def return_after_5us(dut):
    """Reference back after 5 us: one realignment and a relock without a
    search, with the reference back at phases over one clk_div period."""
    await swept(return_after_5us_at(dut, phase) for phase in RETURN_PHASES)


async def return_after_5us_at(dut, phase):
    p = parameters()
    case = Case(f"return_after_5us phase {phase:.3f}")
    plant = await locked(dut, p, case)
    band = plant.output("band")
    removed = plant.now()
    await return_shifted(plant, removed, 5e-6, phase)
    returned = plant.now()
    ok = await plant.run(duration=RELOCK_LIMIT, until=lambda: plant.output("lock") == 1)
    case.expect(ok, "no relock")
    case.note(relock_us=round(1e6 * (plant.now() - returned), 3),
              return_phase=return_phase(plant, returned))
    realignment(plant, case, returned)
    await plant.run(duration=2e-6)
    worst = peak_error(plant, removed, plant.now())
    case.note(peak_error_pct=round(100 * worst, 3))
    case.expect(worst <= 0.005, f"output {100 * worst:.3f} % off during the relock")
    case.expect(entries(plant, SEARCH, removed) == 0, "searched again")
    case.expect(plant.output("band") == band, "band changed")
    plant.stop()
    case.finish()


@cocotb.test()
async def two_dropouts(dut):
    """Two single missing edges 3 us apart keep the band."""
    p = parameters()
    case = Case("two_dropouts")
    plant = await locked(dut, p, case)
    band = plant.output("band")
    start = plant.now()
    for _ in range(2):
        edge = plant.next_reference()
        plant.remove_reference(edge - 1e-12, edge + 1e-12)
        await plant.run(duration=3e-6)
    ok = await plant.run(duration=15e-6, until=lambda: plant.output("lock") == 1)
    case.expect(ok, "no relock")
    rises = sum(1 for t, v in plant.history("ref_lost") if v == 1 and t >= start)
    case.note(ref_lost_flags=rises, holdovers=entries(plant, HOLDOVER, start))
    case.expect(rises == 2, f"{rises} loss flags for two dropouts")
    case.expect(entries(plant, SEARCH, start) == 0 and entries(plant, SETTLE, start) == 0,
                "searched again")
    case.expect(all(v == band for t, v in plant.history("band") if t >= start), "band changed")
    plant.stop()
    case.finish()


@cocotb.test()
async def two_glitches(dut):
    """Two extra reference edges, each 5 ns after a regular one, the second
    3 us after the relock from the first, keep the band."""
    p = parameters()
    case = Case("two_glitches")
    plant = await locked(dut, p, case)
    band = plant.output("band")
    start = plant.now()
    relocks = []
    for number in range(2):
        glitch = plant.next_reference() + GLITCH_DELAY
        plant.add_reference(glitch)
        await plant.run(stop=glitch + 1e-9)
        held = await plant.run(duration=1e-6, until=lambda: plant.state() == HOLDOVER)
        case.expect(held, f"glitch {number + 1} gave no hold, the case shows nothing")
        ok = await plant.run(duration=RELOCK_LIMIT, until=lambda: plant.output("lock") == 1)
        case.expect(ok, f"no relock {1e6 * RELOCK_LIMIT:.0f} us after glitch {number + 1}")
        if number == 1:
            realignment(plant, case, glitch)
        relocks.append(round(1e6 * (plant.now() - glitch), 3))
        if not ok:
            break
        await plant.run(duration=GLITCH_AFTER)
    case.note(relock_us=relocks, holdovers=entries(plant, HOLDOVER, start),
              ref_lost_flags=sum(1 for t, v in plant.history("ref_lost") if v == 1 and t >= start))
    case.expect(entries(plant, SEARCH, start) == 0 and entries(plant, SETTLE, start) == 0,
                "searched again")
    case.expect(all(v == band for t, v in plant.history("band") if t >= start), "band changed")
    plant.stop()
    case.finish()


# ------------------------------------------------------------------------------
# Drift and pinned loop
# ------------------------------------------------------------------------------

def reach(p, band):
    """Tank shift in steps that leaves band at 2.40 GHz with vtune half way
    into the pump's lower compliance ramp, where the loop pins."""
    from llaclk import model

    pinned = p.v_low + 0.5 * model.COMPLIANCE_RAMP
    shift = 0.0
    for _ in range(40):
        here = p.tuning.shifted(shift).frequency(band, pinned)
        slope = here - p.tuning.shifted(shift + 1.0).frequency(band, pinned)
        shift += (here - F_TARGET) / slope
    return shift


async def drift(dut, name, steps, rule):
    """Tank drifts slow after lock over DRIFT_TIME, by steps or just past reach."""
    p = parameters()
    case = Case(name)
    plant = await locked(dut, p, case)
    band = plant.output("band")
    if steps is None:
        steps = reach(p, band) + DRIFT_PAST
    case.note(drift_steps=round(steps, 3))
    start = plant.now()
    ticks = int(round(DRIFT_TIME / DRIFT_TICK))
    for tick in range(1, ticks + 1):
        await plant.run(duration=DRIFT_TICK)
        plant.retune(plant.now(), p.tuning.shifted(steps * tick / ticks))
    if rule == "hold":
        await plant.run(duration=70e-6, until=lambda: plant.state() == SEARCH)
        searched = plant.first("state", SEARCH, start)
        case.expect(searched is not None, "no new search")
        if searched is not None:
            stepped = band_before(plant, searched)
            case.note(step_band=stepped)
            case.expect(stepped is not None and abs(stepped - band) == 1, "no neighbour step")
        ok = await plant.run(duration=LOCK_LIMIT, until=lambda: plant.output("lock") == 1)
    else:
        # The timeout acquires on the neighbour with no search, and only a
        # second timeout there searches again.
        await plant.run(duration=70e-6, until=lambda: plant.output("band") != band)
        stepped = next((t for t, v in plant.history("band") if t >= start and v != band), None)
        case.expect(stepped is not None, "no band step")
        if stepped is not None:
            case.note(step_band=plant.output("band"))
            case.expect(abs(plant.output("band") - band) == 1, "no neighbour step")
            case.expect(plant.first("state", SEARCH, start) is None, "stepped with a search")
        ok = await plant.run(duration=TIMEOUT_TIME + SEARCH_TIME + LOCK_LIMIT,
                             until=lambda: plant.output("lock") == 1)
    case.expect(ok, "no lock after the search")
    if ok:
        await stays_locked(plant, case, 10e-6)

    sequence = states(plant, start)
    held = sequence.count(HOLDOVER)
    after_hold = [b for a, b in zip(sequence, sequence[1:]) if a == HOLDOVER]
    case.note(band=plant.output("band"), holdovers=held, states=sequence)
    case.expect(held <= 2, f"{held} holds before the search")
    case.expect(plant.output("band") != band, "band kept")
    case.expect(plant.first("ref_lost", 1, start) is None, "reference loss flagged")
    if rule == "hold":
        case.expect(SETTLE in after_hold, "a second hold after the relock did not step the band")
    else:
        case.expect(SETTLE not in after_hold, "stepped from HOLDOVER, not from the ACQUIRE timeout")
        case.expect(sequence.count(SEARCH) <= 1, "searched more than once")
    plant.stop()
    case.finish()


@cocotb.test()
async def drift_past_reach(dut):
    """Drift just past the varactor: the hold recurs after the relock (S1)."""
    await drift(dut, "drift_past_reach", None, "hold")


@cocotb.test()
async def drift_far_beyond_reach(dut):
    """Drift of 4 steps: the relock times out, then a step and a search."""
    await drift(dut, "drift_far_beyond_reach", DRIFT_STEPS, "timeout")


@cocotb.test()
async def pinned_loop(dut):
    """Band beyond the pump's upper limit: counts pass, lock must not.

    The tank puts code 31 a little fast at vmid, so the search ends there
    and the loop pins at the narrowed upper limit with the VCO still fast,
    on the flat side that the phase condition guards.
    """
    p = parameters()
    p = dataclasses.replace(p, v_high=p.vmid + PINNED_RANGE)
    case = Case("pinned_loop")
    offset = 0.0
    for _ in range(60):
        fast = p.tuning.shifted(offset).frequency(31, p.vmid)
        offset += (fast - F_TARGET - PINNED_FAST) / (fast - p.tuning.shifted(offset + 1).frequency(31, p.vmid))
    plant = await cold(dut, p, offset)
    await plant.run(duration=LOCK_LIMIT, until=lambda: plant.state() == ACQUIRE)
    entered = plant.now()
    await plant.run(duration=10e-6)
    pinned = {"vtune": round(plant.loop.vtune, 3),
              "error_pct": round(100 * (plant.loop.frequency - F_TARGET) / F_TARGET, 4)}
    await plant.run(duration=12e-6, until=lambda: plant.state() != ACQUIRE or plant.output("cal_fail") == 1)
    left = plant.now()
    # The count output moves only when the value does, so the windows are
    # judged by their values and by the time spent in ACQUIRE. The first
    # window holds the pull-in and is left out.
    window = 256 * plant.period
    counts = [v for t, v in plant.history("count") if entered + 1.1 * window < t <= left]
    windows = (left - entered) / window
    case.note(offset_steps=round(offset, 3), band=band_before(plant, left),
              acquire_counts=counts, acquire_windows=round(windows, 2), **pinned)
    case.expect(all(abs(v - 256) <= 1 for v in counts) and windows >= 2,
                "counts outside 1, the case shows nothing")
    case.expect(plant.first("lock", 1, entered) is None, "pinned loop declared locked")
    case.expect(windows >= 7.9, "ACQUIRE ended before its timeout")
    plant.stop()
    case.finish()


def tank_offset(p, solve):
    """Tank shift in band steps that brings solve(tuning) to zero."""
    offset = 0.0
    for _ in range(60):
        here = solve(p.tuning.shifted(offset))
        offset -= here / (solve(p.tuning.shifted(offset + 1.0)) - here)
    return offset


def windows_of(plant, state, start, stop):
    """Count outputs of the windows closed in state between start and stop,
    the first window after each entry left out for its pull-in."""
    window = 256 * plant.period
    entered = None
    counts = []
    marks = sorted([(t, 0, v) for t, v in plant.history("state")]
                   + [(t, 1, v) for t, v in plant.history("count")])
    for time, kind, value in marks:
        if kind == 0:
            entered = time if value == state else None
        elif entered is not None and entered + 1.1 * window < time and start <= time <= stop:
            counts.append(value)
    return counts


async def phase_hold(plant, case, text):
    """Reference delayed in lock with every edge present, a hold that reads
    as drift, then the relock."""
    plant.shift_reference(PHASE_STEP)
    held = await plant.run(duration=1e-6, until=lambda: plant.state() == HOLDOVER)
    case.expect(held, f"no hold {text}, the case shows nothing")
    ok = await plant.run(duration=RELOCK_LIMIT, until=lambda: plant.output("lock") == 1)
    case.expect(ok, f"no relock {text}")


@cocotb.test()
async def drift_cleared_by_enable(dut):
    """A hold with every edge present arms the drift rule, and enable low
    clears it, so the same hold just after the next lock keeps the band."""
    p = parameters()
    case = Case("drift_cleared_by_enable")
    plant = await locked(dut, p, case)
    start = plant.now()
    await phase_hold(plant, case, "before enable fell")

    dut.enable.value = 0
    await plant.run(duration=1e-6)
    case.expect(plant.state() == RESET, "enable low left the controller running")
    dut.enable.value = 1
    ok = await plant.run(duration=LOCK_LIMIT, until=lambda: plant.output("lock") == 1)
    case.expect(ok, "no lock after enable")
    band = plant.output("band")
    second = plant.now()
    await phase_hold(plant, case, "after enable")
    case.note(band=plant.output("band"), states=states(plant, start))
    case.expect(entries(plant, SETTLE, second) == 0 and plant.output("band") == band,
                "the hold after enable stepped the band")
    plant.stop()
    case.finish()


@cocotb.test()
async def pinned_neighbour(dut):
    """Mid-bank band beyond the pump's upper limit: lock on its neighbour
    after the timeout, with no second search.

    Code 16 sits NEIGHBOUR_FAST above the target at vmid with the pump's
    upper limit just above vmid, so it pins with the VCO fast while counting
    within 1, and code 17 locks below vmid. The final comparison reads the
    two codes about equally far off, so the window phase decides which one
    the search keeps, and phases are tried until it keeps code 16.
    """
    p = parameters()
    p = dataclasses.replace(p, v_high=p.vmid + PINNED_RANGE)
    case = Case("pinned_neighbour")
    code = NEIGHBOUR_CODE
    offset = tank_offset(p, lambda t: t.frequency(code, p.vmid) - F_TARGET - NEIGHBOUR_FAST)
    tuning = p.tuning.shifted(offset)
    case.note(offset_steps=round(offset, 3),
              limit_error_pct=round(100 * (tuning.frequency(code, p.v_high) / F_TARGET - 1), 4),
              neighbour_error_pct=round(100 * (tuning.frequency(code + 1, p.vmid) / F_TARGET - 1), 4))

    plant = None
    for trial in range(NEIGHBOUR_TRIES):
        phase = trial / NEIGHBOUR_TRIES
        plant = await cold(dut, p, offset, phase)
        await plant.run(duration=LOCK_LIMIT, until=lambda: plant.state() == ACQUIRE)
        if plant.output("band") == code:
            break
        plant.stop()
        plant = None
    if not case.expect(plant is not None, f"no window phase left code {code} after the search"):
        case.finish()
    case.note(phase=round(phase, 3))

    entered = plant.now()
    ok = await plant.run(duration=TIMEOUT_TIME + LOCK_LIMIT, until=lambda: plant.output("lock") == 1)
    lock = plant.now()
    stepped = next((t for t, v in plant.history("band") if t >= entered and v != code), None)
    case.note(enable_to_lock_us=round(1e6 * (lock - plant.enabled + p.startup), 3) if ok else None,
              step_us=None if stepped is None else round(1e6 * (stepped - entered), 3),
              band=plant.output("band"))
    case.expect(ok, "no lock")
    case.expect(stepped is not None and plant.output("band") == code + 1,
                f"locked on {plant.output('band')}, not on {code + 1}")
    if stepped is not None:
        counts = windows_of(plant, ACQUIRE, entered, stepped)
        case.note(pinned_counts=counts)
        case.expect(counts and all(abs(v - 256) <= 1 for v in counts),
                    "counts outside 1 before the step, the case shows nothing")
        case.expect(stepped - entered >= TIMEOUT_TIME - 0.1 * WINDOW_TIME, "stepped before the timeout")
        declared = plant.first("lock", 1, entered)
        case.expect(declared is None or declared >= stepped, "pinned band declared locked")
    case.expect(entries(plant, SEARCH) == 1, "searched again")
    case.expect(plant.output("cal_fail") == 0, "cal_fail set")
    if ok:
        await stays_locked(plant, case)
    plant.stop()
    case.finish()


@cocotb.test()
async def narrow_range(dut):
    """Pump range under one band step with the target between two codes:
    cal_fail within one more search and two timeouts, then no search."""
    p = parameters()
    p = dataclasses.replace(p, v_low=p.vmid - 0.5 * NARROW_RANGE, v_high=p.vmid + 0.5 * NARROW_RANGE)
    case = Case("narrow_range")
    code = NEIGHBOUR_CODE
    offset = tank_offset(p, lambda t: t.frequency(code, p.vmid) + t.frequency(code + 1, p.vmid)
                         - 2 * F_TARGET)
    tuning = p.tuning.shifted(offset)
    reach = [round(100 * (tuning.frequency(c, v) / F_TARGET - 1), 4)
             for c in (code, code + 1) for v in (p.v_low, p.v_high)]
    case.note(offset_steps=round(offset, 3), reach_pct=reach)
    case.expect(min(reach[:2]) > 0 and max(reach[2:]) < 0,
                "a code reaches the target, the case shows nothing")

    plant = await cold(dut, p, offset)
    await plant.run(duration=LOCK_LIMIT, until=lambda: plant.state() == ACQUIRE)
    first = plant.now()
    bound = 2 * (TIMEOUT_TIME + PRESET_TIME) + SEARCH_TIME
    failed = await plant.run(duration=bound + 2e-6, until=lambda: plant.output("cal_fail") == 1)
    ended = plant.now()
    acquired = [band_before(plant, t + 1e-12) for t, v in plant.history("state") if v == ACQUIRE]
    case.note(cal_fail_us=round(1e6 * (ended - first), 3) if failed else None,
              acquired_bands=acquired, band=plant.output("band"))
    case.expect(failed and ended - first <= bound,
                f"no cal_fail within {1e6 * bound:.1f} us of the first ACQUIRE")
    case.expect(entries(plant, SEARCH) == 2, f"{entries(plant, SEARCH)} searches")
    case.expect(plant.output("band") in (code, code + 1), "cal_fail on a code not tried")

    band = plant.output("band")
    await plant.run(duration=2 * TIMEOUT_TIME)
    case.expect(entries(plant, SEARCH, ended) == 0 and plant.output("band") == band,
                "searched or stepped after cal_fail")
    case.expect(plant.output("cal_fail") == 1, "cal_fail fell")
    case.expect(plant.first("lock", 1) is None, "lock declared")
    plant.stop()
    case.finish()


# ------------------------------------------------------------------------------
# Reset and dead clock
# ------------------------------------------------------------------------------

@cocotb.test()
async def reset_mid_search(dut):
    """rst_n pulsed inside a SEARCH window, then a clean cold start."""
    p = parameters()
    case = Case("reset_mid_search")
    plant = await cold(dut, p)
    await plant.run(duration=10e-6, until=lambda: plant.state() == SEARCH)
    await plant.run(duration=3e-6)
    dut.rst_n.value = 0
    await plant.run(duration=100e-9)
    values = {name: plant.output(name) for name in ("band", "preset", "arm", "lock", "div_rst", "state")}
    case.expect(values == {"band": 16, "preset": 1, "arm": 0, "lock": 0, "div_rst": 0, "state": 0},
                f"outputs in reset {values}")
    dut.rst_n.value = 1
    restarted = plant.now()
    ok = await plant.run(duration=LOCK_LIMIT, until=lambda: plant.output("lock") == 1)
    case.expect(ok, "no lock after the reset")
    case.note(lock_us=round(1e6 * (plant.now() - restarted), 3), band=plant.output("band"))
    case.expect(plant.output("band") == nearest_band(p), "wrong band after the reset")
    plant.stop()
    case.finish()


@cocotb.test()
async def dead_clock_at_start(dut):
    """clk_div never starts: clk_dead after 20 us, outputs safe."""
    case = Case("dead_clock_at_start")
    plant = cosim.Plant(dut, DeadLoop(cosim.sim_time()))
    await plant.start()
    enabled = await plant.reset()
    ok = await plant.run(duration=DEAD_TIME + DEAD_SLACK, until=lambda: plant.output("clk_dead") == 1)
    delay = plant.now() - enabled
    case.note(dead_us=round(1e6 * delay, 3))
    case.expect(ok and delay >= DEAD_TIME, f"clk_dead after {1e6 * delay:.2f} us")
    values = {name: plant.output(name) for name in ("band", "preset", "arm", "lock", "div_rst")}
    case.expect(values == {"band": 16, "preset": 1, "arm": 0, "lock": 0, "div_rst": 0},
                f"outputs {values}")
    plant.stop()
    case.finish()


@cocotb.test()
async def dead_clock_in_realignment(dut):
    """Reference stops while the divider is held: clk_dead releases it."""
    p = parameters()
    case = Case("dead_clock_in_realignment")
    plant = await locked(dut, p, case)
    band = plant.output("band")
    removed = plant.now()
    plant.remove_reference(removed, removed + 1e-6)
    await plant.run(duration=1e-6)
    held = await plant.run(duration=2e-6, until=lambda: plant.output("div_rst") == 1)
    case.expect(held, "no realignment after the return")
    stopped = plant.now()
    plant.remove_reference(stopped)
    last_edge = plant.divider_edges[-1]
    ok = await plant.run(duration=DEAD_TIME + DEAD_SLACK, until=lambda: plant.output("clk_dead") == 1)
    dead = plant.now()
    case.note(dead_us=round(1e6 * (dead - last_edge), 3))
    case.expect(ok and dead - last_edge >= DEAD_TIME, "clk_dead early or missing")
    await plant.run(duration=200e-9)
    case.expect(plant.output("div_rst") == 0, "divider still held")
    case.expect(plant.divider_edges[-1] > dead, "clk_div did not restart")

    plant.restore_reference(plant.now() + 1e-6)
    returned = plant.now() + 1e-6
    ok = await plant.run(duration=RELOCK_LIMIT + 1e-6, until=lambda: plant.output("lock") == 1)
    case.expect(ok, "no relock")
    case.expect(plant.output("clk_dead") == 0, "clk_dead still high")
    case.expect(entries(plant, SEARCH, removed) == 0, "searched again")
    case.expect(plant.output("band") == band, "band changed")
    realignment(plant, case, returned)
    plant.stop()
    case.finish()
