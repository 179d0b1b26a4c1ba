# ------------------------------------------------------------------------------
# test_reset.py  Logic top outputs and registers known after reset
# ------------------------------------------------------------------------------

# Only the ports of llaclk_logic are driven and read, so that the same cases
# run on the routed netlist.

import cocotb
from cocotb.triggers import ReadOnly, Timer

from ideal_loop import IdealLoop
from llaclk import cosim
from llaclk.cosim import Plant, record, sim_time

OUTPUTS = ("band", "preset", "arm", "lock", "div_rst", "out_en", "en", "prdata",
           "pready", "pslverr")
RESET_VALUES = {"band": 16, "preset": 1, "arm": 0, "lock": 0, "div_rst": 0, "out_en": 0,
                "en": 0, "prdata": 0, "pready": 1, "pslverr": 0}
STATES = {"RESET": 0, "SETTLE": 1, "SEARCH": 2, "ACQUIRE": 3, "LOCKED": 4,
          "HOLDOVER": 5}
# A reference absent after the release sets REF_LOST in STATUS and EVENTS.
RELEASED_MASK = {cosim.STATUS: ~(1 << 5), cosim.EVENTS: ~cosim.event_word("REF_LOST")}
REACH_TIME = 60e-6
DEAD_TIME  = 25e-6
# A netlist's cell delays between rst_n and the outputs, every clock stopped
ASSERT_STEPS = 30


def unknown(dut):
    return [name for name in OUTPUTS if cosim.bus_value(getattr(dut, name).value) is None]


def wrong(dut):
    bad = []
    for name, expected in RESET_VALUES.items():
        text = str(getattr(dut, name).value)
        if cosim.bus_value(text) != expected:
            bad.append(f"{name}={text}")
    return bad


def note(dut, stage, tally):
    names = unknown(dut)
    values = wrong(dut) if stage != "released" else []
    tally["unknown"] += len(names)
    tally["wrong"] += values
    tally["checks"].append({"stage": stage, "unknown": names, "wrong": values})


async def outputs(dut, stage, tally):
    await ReadOnly()
    note(dut, stage, tally)
    await Timer(1, unit="ps")


async def asserted(dut, tally):
    """Outputs checked once they reach their reset values, within
    ASSERT_STEPS nanoseconds, no clock running meanwhile."""
    for step in range(ASSERT_STEPS + 1):
        await ReadOnly()
        if not wrong(dut) or step == ASSERT_STEPS:
            break
        await Timer(1, unit="ns")
    tally["asserted_ns"] = max(tally.get("asserted_ns", 0), step)
    note(dut, "asserted", tally)
    await Timer(1, unit="ps")


async def registers(plant, stage, tally):
    """Every register read, each known and at its reset value."""
    unknowns = []
    values = []
    for offset, expected in cosim.RESET_WORDS.items():
        name = cosim.NAMES[offset]
        response = await plant.access(offset)
        if response.data is None or response.error is None:
            unknowns.append(name)
            continue
        mask = RELEASED_MASK.get(offset, -1) if stage == "released" else -1
        if response.error or response.data & mask != expected & mask:
            values.append(f"{name}={response.data:#010x} pslverr {response.error}")
    tally["unknown"] += len(unknowns)
    tally["wrong"] += values
    tally["checks"].append({"stage": stage + " registers", "unknown": unknowns,
                            "wrong": values})


async def assert_reset(plant, tally):
    dut = plant.dut
    plant.stop()
    dut.rst_n.value = 0
    await asserted(dut, tally)
    plant.resume()
    await plant.run(duration=100e-9)
    await outputs(dut, "held", tally)
    await registers(plant, "held", tally)
    dut.rst_n.value = 1
    await plant.run(duration=300e-9)
    await outputs(dut, "released", tally)
    await registers(plant, "released", tally)


async def in_state(plant, name, duration):
    word = await plant.poll(cosim.STATUS, lambda w: w & 7 == STATES[name], duration)
    return word is not None


async def reach(plant, target):
    """Drive the controller into target from a cold start; True on success."""
    await plant.reset(enable=target != "RESET")
    if target == "RESET":
        await plant.run(duration=1e-6)
        return await in_state(plant, "RESET", 0.0)
    if target in STATES and target != "HOLDOVER":
        return await in_state(plant, target, REACH_TIME)
    if not await plant.run(duration=REACH_TIME, until=lambda: plant.output("lock") == 1):
        return False
    plant.remove_reference(plant.now())
    if not await in_state(plant, "HOLDOVER", 2e-6):
        return False
    if target == "HOLDOVER":
        return True

    # reference back, then gone again while the divider is held
    plant.restore_reference(plant.now() + 1e-6)
    if not await plant.run(duration=5e-6, until=lambda: plant.output("div_rst") == 1):
        return False
    plant.remove_reference(plant.now())
    if target == "PAUSE":
        await plant.run(duration=200e-9)
        return plant.output("div_rst") == 1
    if target == "DEAD":
        # clk_dead releases the divider at once
        return await plant.run(duration=DEAD_TIME, until=lambda: plant.output("div_rst") == 0)
    return False


async def reset_case(dut, case, target):
    plant = Plant(dut, IdealLoop(sim_time()))
    await plant.start()
    tally = {"unknown": 0, "wrong": [], "checks": []}
    reached = await reach(plant, target)
    if reached:
        await assert_reset(plant, tally)
    plant.stop()
    record(case, reached=reached, unknown=tally["unknown"], wrong=tally["wrong"],
           asserted_ns=tally.get("asserted_ns"), checks=tally["checks"])
    assert reached, f"{case}: {target} not reached"
    assert not tally["wrong"], f"{case}: reset values {tally['wrong']}"


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

@cocotb.test()
async def power_up(dut):
    """rst_n low from time zero with no clock running."""
    tally = {"unknown": 0, "wrong": [], "checks": []}
    dut.rst_n.value = 0
    for name in ("clk_div", "ref_in", "pclk", "hold", "up", "dn", "psel", "penable",
                 "pwrite", "paddr", "pwdata"):
        getattr(dut, name).value = 0
    await Timer(1, unit="ns")
    await asserted(dut, tally)
    plant = Plant(dut, IdealLoop(sim_time()))
    await plant.start()
    await plant.run(duration=200e-9)
    await outputs(dut, "held", tally)
    await registers(plant, "held", tally)
    dut.rst_n.value = 1
    await plant.run(duration=300e-9)
    await outputs(dut, "released", tally)
    await registers(plant, "released", tally)
    plant.stop()
    record("power_up", reached=True, unknown=tally["unknown"], wrong=tally["wrong"],
           asserted_ns=tally["asserted_ns"], checks=tally["checks"])
    assert not tally["wrong"], f"power_up: reset values {tally['wrong']}"


@cocotb.test()
async def reset_in_reset(dut):
    await reset_case(dut, "reset_in_reset", "RESET")


@cocotb.test()
async def reset_in_settle(dut):
    await reset_case(dut, "reset_in_settle", "SETTLE")


@cocotb.test()
async def reset_in_search(dut):
    await reset_case(dut, "reset_in_search", "SEARCH")


@cocotb.test()
async def reset_in_acquire(dut):
    await reset_case(dut, "reset_in_acquire", "ACQUIRE")


@cocotb.test()
async def reset_in_locked(dut):
    await reset_case(dut, "reset_in_locked", "LOCKED")


@cocotb.test()
async def reset_in_holdover(dut):
    await reset_case(dut, "reset_in_holdover", "HOLDOVER")


@cocotb.test()
async def reset_in_realignment(dut):
    await reset_case(dut, "reset_in_realignment", "PAUSE")


@cocotb.test()
async def reset_with_dead_clock(dut):
    await reset_case(dut, "reset_with_dead_clock", "DEAD")
