# ------------------------------------------------------------------------------
# test_registers.py  Register block cases on the logic top around the model
# ------------------------------------------------------------------------------

import math

import cocotb
from cocotb.task import bridge

from case import Case, entries, library, nearest_band, parameters
from ideal_loop import DeadLoop
from llaclk import bringup, cosim, registers
from llaclk.cosim import (CMD, COMPARE, COUNT, CTRL, ENABLE, EVENTS, ID, OUT_EN, RELOCK,
                          STATUS)

# ------------------------------------------------------------------------------
# Case settings
# ------------------------------------------------------------------------------

RESET, SETTLE, SEARCH, ACQUIRE, LOCKED, HOLDOVER = range(6)

LOCK_LIMIT     = 30e-6          # row lock_time, startup included
DISABLED_TIME  = 2e-6           # ENABLE low, RESET by then
RELOCK_LIMIT   = 8e-6
SETTLED_SPAN   = 3e-6
QUIET_TIME     = 3e-6           # CTRL written while locked, nothing may move
FLAG_TIME      = 1e-6           # loss seen in STATUS within this
LOSS_TIME      = 5e-6
TIMEOUT_TIME   = 8 * 256e-8     # one ACQUIRE timeout of 8 windows
DEAD_TIME      = 20e-6
DEAD_SLACK     = 0.5e-6
REACH_MARGIN   = 0.1            # share of the pump range kept clear at each end
FAR_STEPS      = 4              # override code this far from the nearest band
COMPARE_SPAN   = 8              # final pair within this many counts of 256
ALL_EVENTS     = 0x7F
DEAD_STATUS    = 0x00001040     # reset snapshot with CLK_DEAD


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def reach(p, code):
    """Where 2.40 GHz falls in the pump range of code, 0 at one end and 1 at
    the other, or None outside it."""
    ends = [p.tuning.frequency(code, v) for v in (p.v_low, p.v_high)]
    share = (cosim.F_TARGET - ends[0]) / (ends[1] - ends[0])
    return share if 0.0 <= share <= 1.0 else None


async def started(dut, p=None, loop=None, offset=0.0, phase=0.37):
    """Plant on llaclk_logic in reset, filter discharged."""
    if loop is None:
        loop = cosim.make_loop(p, offset, vtune=0.0)
    f_ref = 100e6 if p is None else p.f_ref
    plant = cosim.Plant(dut, loop, f_ref=f_ref, reference_phase=phase / f_ref,
                        inner=dut.control)
    await plant.start()
    return plant


async def locked(dut, p, case, offset=0.0):
    plant = await started(dut, p, offset=offset)
    plant.enabled = await plant.reset()
    ok = await plant.run(duration=LOCK_LIMIT, until=lambda: plant.output("lock") == 1)
    case.expect(ok, "no lock from cold start")
    await plant.run(duration=1e-6)
    return plant


async def status(plant):
    return cosim.status_fields(await plant.read(STATUS))


async def events(plant):
    return cosim.event_names(await plant.read(EVENTS))


def own(plant):
    """The controller's own values of the STATUS fields."""
    inner = plant.dut.control
    return {name: int(getattr(inner, name).value)
            for name in ("state", "lock", "cal_fail", "ref_lost", "clk_dead", "band", "searches")}


async def stays_locked(plant, case, span=SETTLED_SPAN):
    start = plant.now()
    dropped = await plant.run(duration=span, until=lambda: plant.output("lock") == 0)
    case.expect(not dropped, f"lock fell {1e6 * (plant.now() - start):.2f} us after it rose")


# ------------------------------------------------------------------------------
# Register access
# ------------------------------------------------------------------------------

@cocotb.test()
async def reset_values(dut):
    """Every register at its reset value, the controller disabled."""
    case = Case("reset_values")
    plant = await started(dut, parameters())
    await plant.reset(enable=False)
    await plant.run(duration=1e-6)
    words = {}
    for offset, expected in cosim.RESET_WORDS.items():
        word = await plant.read(offset)
        words[cosim.NAMES[offset]] = f"{word:#010x}"
        case.expect(word == expected, f"{cosim.NAMES[offset]} {word:#010x}, reset {expected:#010x}")
    case.note(words=words)
    case.expect(plant.output("out_en") == 0, "out_en high")
    case.expect(plant.state() == RESET, "controller left RESET with ENABLE low")
    plant.stop()
    case.finish()


@cocotb.test()
async def control_read_back(dut):
    """CTRL reads back its fields with reserved bits 0, read-only registers
    ignore writes, CMD reads 0 and RELOCK is ignored with ENABLE low."""
    case = Case("control_read_back")
    plant = await started(dut, parameters())
    await plant.reset(enable=False)
    for pattern in (0xFFFFFFFF, 0x00000000, 0xA5A5A5A5, 0x5A5A5A5A):
        await plant.write(CTRL, pattern)
        word = await plant.read(CTRL)
        case.expect(word == pattern & cosim.CTRL_MASK,
                    f"CTRL {word:#010x} after writing {pattern:#010x}")

    await plant.write(CTRL, 0)
    for offset in (ID, STATUS, COUNT, COMPARE):
        await plant.write(offset, 0xFFFFFFFF)
        word = await plant.read(offset)
        case.expect(word == cosim.RESET_WORDS[offset],
                    f"{cosim.NAMES[offset]} {word:#010x} after a write")
    await plant.write(CMD, 0xFFFFFFFF)
    word = await plant.read(CMD)
    case.expect(word == 0, f"CMD reads {word:#010x}")

    # RELOCK with ENABLE low
    await plant.run(duration=1e-6)
    written = plant.now()
    await plant.write(CMD, RELOCK)
    await plant.run(duration=2e-6)
    fields = await status(plant)
    case.expect(fields["state"] == RESET and plant.state() == RESET,
                "RELOCK started the controller with ENABLE low")
    case.expect(entries(plant, SETTLE, written) == 0, "SETTLE entered with ENABLE low")
    plant.stop()
    case.finish()


@cocotb.test()
async def unmapped_offsets(dut):
    """pslverr on every offset from 0x1C to 0x3C and on none below, no write
    aliased onto a mapped register, and paddr[1:0] ignored."""
    case = Case("unmapped_offsets")
    plant = await started(dut, parameters())
    await plant.reset(enable=False)
    value = cosim.control_word(out_en=True, override=True, code=9)
    await plant.write(CTRL, value)

    for offset in cosim.UNMAPPED:
        response = await plant.access(offset)
        case.expect(response.error == 1, f"no pslverr on a read at {offset:#04x}")
        case.expect(response.data == 0, f"prdata {response.text} at {offset:#04x}")
        response = await plant.access(offset, True, 0xFFFFFFFF)
        case.expect(response.error == 1, f"no pslverr on a write at {offset:#04x}")
    for offset in cosim.RESET_WORDS:
        response = await plant.access(offset)
        case.expect(response.error == 0, f"pslverr on a read at {offset:#04x}")

    word = await plant.read(CTRL)
    case.expect(word == value, f"CTRL {word:#010x} after unmapped writes, {value:#010x} before")
    word = await plant.read(CTRL | 2)
    case.expect(word == value, f"CTRL read at {CTRL | 2:#04x} gave {word:#010x}")
    case.expect(plant.output("pready") == 1, "pready low")
    plant.stop()
    case.finish()


@cocotb.test()
async def output_enable(dut):
    """out_en follows CTRL.OUT_EN at the end of each write, whatever ENABLE."""
    case = Case("output_enable")
    plant = await started(dut, parameters())
    await plant.reset(enable=False)
    steps = [(OUT_EN, 1), (0, 0), (OUT_EN | ENABLE, 1), (ENABLE, 0), (OUT_EN, 1), (0, 0)]
    seen = []
    for word, expected in steps:
        await plant.write(CTRL, word | 16 << 8)
        value = plant.output("out_en")
        seen.append(value)
        case.expect(value == expected, f"out_en {value} after writing CTRL {word:#x}")
    case.note(out_en=seen)
    plant.stop()
    case.finish()


# ------------------------------------------------------------------------------
# Power-up, events and status
# ------------------------------------------------------------------------------

@cocotb.test()
async def power_up(dut):
    """ENABLE through CTRL to LOCKED, with STATUS, COUNT and COMPARE equal to
    the controller's own values, then ENABLE low back to RESET."""
    p = parameters()
    case = Case("power_up")
    plant = await started(dut, p)
    enabled = await plant.reset()
    word = await plant.poll(STATUS, lambda w: cosim.status_fields(w)["lock"], LOCK_LIMIT)
    case.expect(word is not None, "STATUS.LOCK never set")
    case.note(lock_us=round(1e6 * (plant.now() - enabled), 3))
    await plant.run(duration=1e-6)

    fields = await status(plant)
    inner = own(plant)
    case.note(status=fields)
    case.expect(fields == inner, f"STATUS {fields}, controller {inner}")
    case.expect(fields["state"] == LOCKED and fields["searches"] == 1,
                f"state {fields['state']}, searches {fields['searches']}")
    case.expect(fields["band"] == nearest_band(p), f"band {fields['band']}, nearest {nearest_band(p)}")

    count = await plant.read(COUNT)
    counts = [value for _, value in plant.history("count")]
    case.expect(abs(count - 256) <= 1 and count in counts[-2:], f"COUNT {count}")
    lower, upper = cosim.compare_fields(await plant.read(COMPARE))
    inner_pair = (int(dut.control.compare_lower.value), int(dut.control.compare_upper.value))
    case.note(count=count, compare=[lower, upper])
    case.expect((lower, upper) == inner_pair, f"COMPARE {lower} {upper}, controller {inner_pair}")
    case.expect(lower >= upper, f"lower code counted {lower}, below the upper code's {upper}")
    case.expect(max(abs(lower - 256), abs(upper - 256)) <= COMPARE_SPAN,
                f"final pair {lower} {upper} does not bracket 256")

    names = await events(plant)
    case.note(events=names)
    case.expect(names == ["LOCKED", "SEARCH"], f"EVENTS {names}")

    await plant.enable(False)
    await plant.run(duration=1e-6)
    fields = await status(plant)
    names = await events(plant)
    case.expect(fields["state"] == RESET and fields["searches"] == 0 and fields["band"] == 16,
                f"STATUS {fields} with ENABLE low")
    case.expect(names == ["LOCKED", "UNLOCKED", "SEARCH"], f"EVENTS {names} with ENABLE low")
    plant.stop()
    case.finish()


@cocotb.test()
async def events_write_one_to_clear(dut):
    """A 1 clears its own EVENTS bit and a 0 keeps it."""
    p = parameters()
    case = Case("events_write_one_to_clear")
    plant = await locked(dut, p, case)
    first = await plant.read(EVENTS)
    search = cosim.event_word("SEARCH")
    kept = cosim.event_word("LOCKED")
    case.expect(first == search | kept, f"EVENTS {first:#x} after lock")

    await plant.write(EVENTS, search)
    second = await plant.read(EVENTS)
    case.expect(second == kept, f"EVENTS {second:#x} after writing {search:#x}")
    await plant.write(EVENTS, 0)
    third = await plant.read(EVENTS)
    case.expect(third == kept, f"EVENTS {third:#x} after writing 0")
    await plant.write(EVENTS, ALL_EVENTS & ~kept)
    fourth = await plant.read(EVENTS)
    case.expect(fourth == kept, f"EVENTS {fourth:#x} after writing {ALL_EVENTS & ~kept:#x}")
    await plant.write(EVENTS, kept)
    fifth = await plant.read(EVENTS)
    case.expect(fifth == 0, f"EVENTS {fifth:#x} after writing {kept:#x}")
    case.note(events=[f"{w:#x}" for w in (first, second, third, fourth, fifth)])
    plant.stop()
    case.finish()


@cocotb.test()
async def reference_loss(dut):
    """Reference gone for 5 us in lock: HOLDOVER and REF_LOST in STATUS and
    EVENTS, then the relock with no new search."""
    p = parameters()
    case = Case("reference_loss")
    plant = await locked(dut, p, case)
    before = await status(plant)
    await plant.write(EVENTS, ALL_EVENTS)
    removed = plant.now()
    plant.remove_reference(removed, removed + LOSS_TIME)

    word = await plant.poll(STATUS, lambda w: cosim.status_fields(w)["state"] == HOLDOVER
                            and cosim.status_fields(w)["ref_lost"], FLAG_TIME)
    case.expect(word is not None, "HOLDOVER with REF_LOST not seen in STATUS")
    if word is not None:
        case.note(flag_ns=round(1e9 * (plant.now() - removed)))
    await plant.run(stop=removed + LOSS_TIME)
    ok = await plant.run(duration=RELOCK_LIMIT, until=lambda: plant.output("lock") == 1)
    case.expect(ok, "no relock")
    await plant.run(duration=1e-6)

    after = await status(plant)
    names = await events(plant)
    case.note(events=names, band=after["band"], searches=after["searches"])
    for name in ("UNLOCKED", "HOLDOVER", "REF_LOST", "LOCKED"):
        case.expect(name in names, f"EVENTS.{name} not set")
    case.expect("SEARCH" not in names and after["searches"] == before["searches"],
                "searched again")
    case.expect(entries(plant, SEARCH, removed) == 0, "controller entered SEARCH")
    case.expect(after["band"] == before["band"], "band changed")
    case.expect(after["state"] == LOCKED and not after["ref_lost"], f"STATUS {after} after the relock")
    plant.stop()
    case.finish()


@cocotb.test()
async def events_between_transfers(dut):
    """pclk held while a single dropout takes the loop out of lock and back:
    the events are all there once transfers resume."""
    p = parameters()
    case = Case("events_between_transfers")
    plant = await locked(dut, p, case)
    await plant.write(EVENTS, ALL_EVENTS)
    held = await status(plant)
    plant.stop()

    edge = plant.next_reference()
    plant.remove_reference(edge - 1e-12, edge + 1e-12)
    fell = await plant.run(duration=1e-6, until=lambda: plant.output("lock") == 0)
    case.expect(fell, "the dropout left lock, the case shows nothing")
    rose = await plant.run(duration=15e-6, until=lambda: plant.output("lock") == 1)
    case.expect(rose, "no relock while pclk was held")
    await plant.run(duration=1e-6)
    plant.resume()
    await plant.run(duration=300e-9)

    after = await status(plant)
    names = await events(plant)
    case.note(events=names, held_state=held["state"], state=after["state"])
    case.expect(held["state"] == LOCKED and after["state"] == LOCKED, "not in lock at both reads")
    for name in ("UNLOCKED", "HOLDOVER", "REF_LOST", "LOCKED"):
        case.expect(name in names, f"EVENTS.{name} lost while pclk was held")
    plant.stop()
    case.finish()


@cocotb.test()
async def calibration_failure(dut):
    """Every code below 2.40 GHz: CAL_FAIL in STATUS and EVENTS with band 0."""
    p = parameters()
    case = Case("calibration_failure")
    plant = await started(dut, p, offset=30.0)
    await plant.reset()
    word = await plant.poll(STATUS, lambda w: cosim.status_fields(w)["cal_fail"], LOCK_LIMIT)
    case.expect(word is not None, "STATUS.CAL_FAIL never set")
    await plant.run(duration=1e-6)
    fields = await status(plant)
    names = await events(plant)
    case.note(status=fields, events=names)
    case.expect(fields["band"] == 0 and fields["searches"] == 1, f"STATUS {fields}")
    case.expect(fields == own(plant), f"STATUS {fields}, controller {own(plant)}")
    case.expect("CAL_FAIL" in names and "LOCKED" not in names, f"EVENTS {names}")
    plant.stop()
    case.finish()


@cocotb.test()
async def reference_absent_at_reset(dut):
    """No reference from reset on: REF_LOST in STATUS and EVENTS once ENABLE
    lets clk_div run, read while the controller is in SETTLE."""
    p = parameters()
    case = Case("reference_absent_at_reset")
    plant = await started(dut, p)
    plant.remove_reference(plant.now())
    await plant.reset()
    await plant.run(duration=1e-6)
    fields = await status(plant)
    names = await events(plant)
    case.note(status=fields, events=names)
    case.expect(fields["ref_lost"] == 1 and fields["state"] == SETTLE, f"STATUS {fields}")
    case.expect(names == ["REF_LOST"], f"EVENTS {names}")
    plant.stop()
    case.finish()


@cocotb.test()
async def dead_clock(dut):
    """clk_div never runs: CLK_DEAD after 20 us, the rest of STATUS frozen."""
    case = Case("dead_clock")
    plant = await started(dut, loop=DeadLoop(cosim.sim_time()))
    enabled = await plant.reset()
    word = await plant.poll(STATUS, lambda w: cosim.status_fields(w)["clk_dead"],
                            DEAD_TIME + DEAD_SLACK)
    delay = plant.now() - enabled
    case.note(dead_us=round(1e6 * delay, 3))
    case.expect(word is not None and delay >= DEAD_TIME, f"CLK_DEAD after {1e6 * delay:.2f} us")
    word = await plant.read(STATUS)
    names = await events(plant)
    case.note(status=f"{word:#010x}", events=names)
    case.expect(word == DEAD_STATUS, f"STATUS {word:#010x}, {DEAD_STATUS:#010x} expected")
    case.expect(names == ["CLK_DEAD"], f"EVENTS {names}")
    values = {name: plant.output(name) for name in ("band", "preset", "arm", "lock", "div_rst")}
    case.expect(values == {"band": 16, "preset": 1, "arm": 0, "lock": 0, "div_rst": 0},
                f"outputs {values}")
    plant.stop()
    case.finish()


# ------------------------------------------------------------------------------
# ENABLE cleared with the divider stopped
# ------------------------------------------------------------------------------

def divider_ran(plant, start, stop):
    return any(start < edge <= stop for edge in plant.divider_edges)


async def status_reads(plant, duration, until=lambda: False):
    """STATUS read every poll step for duration or until until() holds, as
    (time, word) pairs."""
    reads = []

    def seen(word):
        reads.append((plant.now(), word))
        return until()

    await plant.poll(STATUS, seen, duration)
    return reads


def shown_lock(reads, before=math.inf):
    return [f"{word:#010x}" for time, word in reads
            if time < before and word & registers.STATUS_LOCK]


@cocotb.test()
async def disable_in_lock(dut):
    """CTRL.ENABLE cleared in lock stops clk_div with en, yet the controller
    is in RESET with lock and arm low 2 us later and STATUS never shows LOCK.
    ENABLE set again runs a new band search and locks within row lock_time."""
    p = parameters()
    case = Case("disable_in_lock")
    plant = await locked(dut, p, case)
    await plant.write(EVENTS, ALL_EVENTS)
    cleared = plant.now()
    await plant.write(CTRL, cosim.control_word(code=16))
    reads = await status_reads(plant, DISABLED_TIME)

    fields = await status(plant)
    outputs = {name: plant.output(name) for name in ("lock", "arm", "preset")}
    case.note(status=fields, outputs=outputs)
    case.expect(not divider_ran(plant, cleared + 100e-9, plant.now()),
                "clk_div ran with en low, the case shows nothing")
    case.expect(plant.state() == RESET and outputs["lock"] == 0 and outputs["arm"] == 0,
                f"controller in state {plant.state()} with {outputs} 2 us after ENABLE cleared")
    case.expect(fields["state"] == RESET and not fields["lock"],
                f"STATUS {fields} 2 us after ENABLE cleared")
    case.expect(not shown_lock(reads), f"STATUS read with LOCK while ENABLE was low: "
                f"{shown_lock(reads)}")

    enabled = plant.now()
    await plant.enable()
    reads = await status_reads(plant, LOCK_LIMIT, until=lambda: plant.output("lock") == 1)
    rose = plant.first("lock", 1, enabled)
    lock = None if rose is None else rose - enabled + p.startup
    names = await events(plant)
    case.note(lock_us=None if lock is None else round(1e6 * lock, 3), events=names,
              searches=(await status(plant))["searches"])
    case.expect(lock is not None and lock <= LOCK_LIMIT, "no lock within row lock_time")
    case.expect("SEARCH" in names and entries(plant, SEARCH, enabled) == 1,
                "no band search after ENABLE set again")
    early = shown_lock(reads, math.inf if rose is None else rose)
    case.expect(not early, f"STATUS read with LOCK before the loop locked again: {early}")
    plant.stop()
    case.finish()


@cocotb.test()
async def power_up_when_locked(dut):
    """llaclk_power_up on a part that is already locked returns only once the
    loop has locked again after its restart from RESET."""
    p = parameters()
    case = Case("power_up_when_locked")
    sequences = library()
    plant = await locked(dut, p, case)

    called = plant.now()
    report = await bridge(sequences.power_up)(cosim.Board(plant), bringup.POWER_UP_US)
    returned = plant.now()
    restarted = plant.first("state", RESET, called)
    rose = None if restarted is None else plant.first("lock", 1, restarted)

    def after_call(time):
        return None if time is None else round(1e6 * (time - called), 3)

    case.note(status=report["status"], searches=report["searches"],
              reset_us=after_call(restarted), relocked_us=after_call(rose),
              returned_us=after_call(returned))
    case.expect(report["status"] == "LLACLK_OK", f"status {report['status']}")
    case.expect(restarted is not None, "the controller never passed through RESET")
    case.expect(rose is not None and rose <= returned,
                "returned before the loop had locked again after RESET")
    case.expect(report["searches"] == 1 and report["events_word"] & cosim.event_word("SEARCH"),
                f"SEARCHES {report['searches']}, EVENTS {report['events_word']:#x}: no new search")
    plant.stop()
    case.finish()


# ------------------------------------------------------------------------------
# Override and relock
# ------------------------------------------------------------------------------

def override_code(p, case):
    """The neighbour of the nearest band that reaches 2.40 GHz most centrally."""
    nearest = nearest_band(p)
    shares = {code: reach(p, code) for code in (nearest - 1, nearest + 1) if 0 <= code < 32}
    usable = {code: share for code, share in shares.items()
              if share is not None and REACH_MARGIN <= share <= 1 - REACH_MARGIN}
    case.note(nearest=nearest, reach={str(k): None if v is None else round(v, 3)
                                      for k, v in shares.items()})
    if not case.expect(usable, "no neighbour reaches 2.40 GHz, the case shows nothing"):
        return None
    return min(usable, key=lambda code: abs(usable[code] - 0.5))


@cocotb.test()
async def band_override(dut):
    """OVERRIDE and CODE written in lock change nothing until RELOCK, which
    then locks on CODE with no search."""
    p = parameters()
    case = Case("band_override")
    code = override_code(p, case)
    if code is None:
        case.finish()
    plant = await locked(dut, p, case)
    before = await status(plant)
    await plant.write(EVENTS, ALL_EVENTS)
    written = plant.now()
    await plant.write(CTRL, cosim.control_word(enable=True, override=True, code=code))
    await plant.run(duration=QUIET_TIME)
    quiet = await status(plant)
    case.expect(quiet == before and entries(plant, SETTLE, written) == 0,
                f"CTRL written in lock moved STATUS {before} to {quiet}")

    relocked = plant.now()
    await plant.write(CMD, RELOCK)
    fell = await plant.run(duration=1e-6, until=lambda: plant.output("lock") == 0)
    case.expect(fell, "RELOCK left lock standing")
    ok = await plant.run(duration=LOCK_LIMIT, until=lambda: plant.output("lock") == 1)
    case.expect(ok, f"no lock on code {code}")
    case.note(relock_us=round(1e6 * (plant.now() - relocked), 3))
    await plant.run(duration=1e-6)

    after = await status(plant)
    names = await events(plant)
    sequence = [value for time, value in plant.history("state") if time >= relocked]
    case.note(code=code, band=after["band"], searches=after["searches"], events=names,
              states=sequence)
    case.expect(sequence[:3] == [SETTLE, ACQUIRE, LOCKED], f"states {sequence} after RELOCK")
    case.expect(after["band"] == code and plant.output("band") == code,
                f"band {after['band']}, CODE {code}")
    case.expect(after["searches"] == before["searches"], "SEARCHES moved")
    case.expect("SEARCH" not in names, "EVENTS.SEARCH set")
    case.expect(after == own(plant), f"STATUS {after}, controller {own(plant)}")
    if ok:
        await stays_locked(plant, case)
    plant.stop()
    case.finish()


@cocotb.test()
async def override_at_enable(dut):
    """CODE written before ENABLE rises is the one used, and a CODE written
    during SETTLE is not."""
    p = parameters()
    case = Case("override_at_enable")
    code = override_code(p, case)
    if code is None:
        case.finish()
    other = nearest_band(p)
    plant = await started(dut, p)
    await plant.reset(enable=False)
    await plant.write(CTRL, cosim.control_word(override=True, code=code))
    enabled = plant.now()
    await plant.enable()
    entered = await plant.poll(STATUS, lambda w: cosim.status_fields(w)["state"] == SETTLE, 1e-6)
    case.expect(entered is not None, "no SETTLE after ENABLE")
    await plant.write(CTRL, cosim.control_word(enable=True, override=True, code=other))

    ok = await plant.run(duration=LOCK_LIMIT, until=lambda: plant.output("lock") == 1)
    case.expect(ok, f"no lock on code {code}")
    await plant.run(duration=1e-6)
    fields = await status(plant)
    names = await events(plant)
    case.note(code=code, later_code=other, band=fields["band"], events=names)
    case.expect(fields["band"] == code, f"band {fields['band']}, CODE {code} before ENABLE")
    case.expect(fields["searches"] == 0 and "SEARCH" not in names
                and entries(plant, SEARCH, enabled) == 0, "searched")
    plant.stop()
    case.finish()


@cocotb.test()
async def override_timeout(dut):
    """A CODE far from 2.40 GHz: the timeouts neither step the band nor set
    CAL_FAIL, and nothing searches."""
    p = parameters()
    case = Case("override_timeout")
    nearest = nearest_band(p)
    code = nearest + FAR_STEPS if nearest + FAR_STEPS < 32 else nearest - FAR_STEPS
    case.expect(reach(p, code) is None, f"code {code} reaches 2.40 GHz, the case shows nothing")
    plant = await started(dut, p)
    await plant.reset(enable=False)
    await plant.write(CTRL, cosim.control_word(override=True, code=code))
    await plant.enable()
    entered = await plant.run(duration=2e-6, until=lambda: plant.state() == ACQUIRE)
    case.expect(entered, "no ACQUIRE")
    start = plant.now()
    await plant.run(duration=2 * TIMEOUT_TIME + 2e-6)
    fields = await status(plant)
    bands = sorted({value for time, value in plant.history("band") if time >= start})
    case.note(code=code, status=fields, bands=bands)
    case.expect(fields["state"] == ACQUIRE and fields["band"] == code and not fields["cal_fail"],
                f"STATUS {fields} after two timeouts")
    case.expect(bands in ([], [code]), f"bands {bands} after the first ACQUIRE")
    case.expect(plant.first("cal_fail", 1, start) is None, "cal_fail set")
    case.expect(entries(plant, SEARCH) == 0 and entries(plant, SETTLE, start) == 0,
                "searched or settled again")
    plant.stop()
    case.finish()


@cocotb.test()
async def relock_one_search(dut):
    """RELOCK in lock runs exactly one new search and locks again."""
    p = parameters()
    case = Case("relock_one_search")
    plant = await locked(dut, p, case)
    before = await status(plant)
    await plant.write(EVENTS, ALL_EVENTS)
    relocked = plant.now()
    await plant.write(CMD, RELOCK)
    fell = await plant.run(duration=1e-6, until=lambda: plant.output("lock") == 0)
    case.expect(fell, "RELOCK left lock standing")
    ok = await plant.run(duration=LOCK_LIMIT, until=lambda: plant.output("lock") == 1)
    case.expect(ok, "no lock after RELOCK")
    await plant.run(duration=1e-6)

    # The two codes nearest 2.40 GHz can both count within one of 256, and
    # the window phase then decides which one a search keeps, so the band
    # may move by one.
    after = await status(plant)
    names = await events(plant)
    pair = cosim.compare_fields(await plant.read(COMPARE))
    sequence = [value for time, value in plant.history("state") if time >= relocked]
    case.note(searches=[before["searches"], after["searches"]], events=names, states=sequence,
              bands=[before["band"], after["band"]], compare=pair)
    case.expect(sequence[:1] == [SETTLE], f"states {sequence} after RELOCK")
    case.expect(entries(plant, SEARCH, relocked) == 1, "not exactly one search")
    case.expect(after["searches"] == before["searches"] + 1, "SEARCHES did not count one")
    case.expect(names == ["LOCKED", "UNLOCKED", "SEARCH"], f"EVENTS {names}")
    case.expect(abs(after["band"] - before["band"]) <= 1,
                f"band {after['band']} after RELOCK, {before['band']} before")
    plant.stop()
    case.finish()


@cocotb.test()
async def relock_while_clock_held(dut):
    """RELOCK written while the divider is held, with clk_div stopped, is
    carried out once clk_dead lets the clock run again."""
    p = parameters()
    case = Case("relock_while_clock_held")
    plant = await locked(dut, p, case)
    before = await status(plant)
    removed = plant.now()
    plant.remove_reference(removed, removed + 1e-6)
    await plant.run(duration=1e-6)
    held = await plant.run(duration=2e-6, until=lambda: plant.output("div_rst") == 1)
    case.expect(held, "no realignment after the return")
    plant.remove_reference(plant.now())
    await plant.run(duration=100e-9)
    stopped = plant.divider_edges[-1]

    # clk_dead lasts only until the released divider has run a few cycles,
    # so the release is seen on div_rst and CLK_DEAD in EVENTS.
    await plant.write(EVENTS, ALL_EVENTS)
    await plant.write(CMD, RELOCK)
    written = plant.now()
    case.expect(plant.divider_edges[-1] == stopped, "clk_div ran during the write")
    released = await plant.run(duration=DEAD_TIME + DEAD_SLACK,
                               until=lambda: plant.output("div_rst") == 0)
    case.expect(released, "divider still held")
    await plant.run(duration=1e-6)
    names = await events(plant)
    case.note(held_us=round(1e6 * (plant.now() - written), 3), events=names)
    case.expect("CLK_DEAD" in names, "EVENTS.CLK_DEAD not set")
    plant.restore_reference(plant.now())
    ok = await plant.run(duration=LOCK_LIMIT, until=lambda: plant.output("lock") == 1)
    case.expect(ok, "no lock after the clock ran again")
    await plant.run(duration=1e-6)

    after = await status(plant)
    case.note(searches=[before["searches"], after["searches"]],
              states=[value for time, value in plant.history("state") if time >= written])
    case.expect(entries(plant, SEARCH, written) == 1, "RELOCK lost while clk_div was stopped")
    case.expect(after["searches"] == before["searches"] + 1, "SEARCHES did not count the RELOCK")
    case.expect(abs(after["band"] - before["band"]) <= 1,
                f"band {after['band']} after RELOCK, {before['band']} before")
    plant.stop()
    case.finish()
