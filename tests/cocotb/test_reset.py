# ------------------------------------------------------------------------------
# test_reset.py  Outputs known after reset from every state
# ------------------------------------------------------------------------------

import cocotb
from cocotb.triggers import ReadOnly, Timer

from ideal_loop import IdealLoop
from llaclk.cosim import Plant, record, sim_time

OUTPUTS = ("band", "preset", "arm", "lock", "div_rst", "state", "cal_fail",
           "ref_lost", "clk_dead", "count")
RESET_VALUES = {"band": 16, "preset": 1, "arm": 0, "lock": 0, "div_rst": 0,
                "state": 0, "clk_dead": 0}
STATES = {"RESET": 0, "SETTLE": 1, "SEARCH": 2, "ACQUIRE": 3, "LOCKED": 4,
          "HOLDOVER": 5}
REACH_TIME = 60e-6
DEAD_TIME  = 25e-6


def unknown(dut):
    return [name for name in OUTPUTS
            if any(c in "XZUWxzuw-" for c in str(getattr(dut, name).value))]


def wrong(dut):
    bad = []
    for name, expected in RESET_VALUES.items():
        text = str(getattr(dut, name).value)
        if any(c in "XZUWxzuw-" for c in text) or int(getattr(dut, name).value) != expected:
            bad.append(f"{name}={text}")
    return bad


async def check(dut, case, stage, tally):
    await ReadOnly()
    names = unknown(dut)
    values = wrong(dut) if stage != "released" else []
    tally["unknown"] += len(names)
    tally["wrong"] += values
    tally["checks"].append({"stage": stage, "unknown": names, "wrong": values})
    await Timer(1, unit="ps")


async def assert_reset(plant, case, tally):
    dut = plant.dut
    dut.rst_n.value = 0
    await check(dut, case, "asserted", tally)
    await plant.run(duration=100e-9)
    await check(dut, case, "held", tally)
    dut.rst_n.value = 1
    await plant.run(duration=300e-9)
    await check(dut, case, "released", tally)


def in_state(plant, name):
    return lambda: plant.state() == STATES[name]


async def reach(plant, target):
    """Drive the controller into target from a cold start; True on success."""
    dut = plant.dut
    await plant.reset(enable=target != "RESET")
    if target == "RESET":
        await plant.run(duration=1e-6)
        return plant.state() == STATES["RESET"]
    if target in STATES:
        if target != "HOLDOVER":
            return await plant.run(duration=REACH_TIME, until=in_state(plant, target))
    if not await plant.run(duration=REACH_TIME, until=in_state(plant, "LOCKED")):
        return False
    plant.remove_reference(plant.now())
    if not await plant.run(duration=2e-6, until=in_state(plant, "HOLDOVER")):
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
        return await plant.run(duration=DEAD_TIME, until=lambda: plant.output("clk_dead") == 1)
    return False


async def reset_case(dut, case, target):
    plant = Plant(dut, IdealLoop(sim_time()))
    await plant.start()
    tally = {"unknown": 0, "wrong": [], "checks": []}
    reached = await reach(plant, target)
    if reached:
        await assert_reset(plant, case, tally)
    plant.stop()
    record(case, reached=reached, unknown=tally["unknown"], wrong=tally["wrong"],
           checks=tally["checks"])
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
    dut.enable.value = 0
    for name in ("clk_div", "ref_in", "pclk", "hold", "up", "dn"):
        getattr(dut, name).value = 0
    await Timer(1, unit="ns")
    await check(dut, "power_up", "asserted", tally)
    plant = Plant(dut, IdealLoop(sim_time()))
    await plant.start()
    await plant.run(duration=200e-9)
    await check(dut, "power_up", "held", tally)
    dut.rst_n.value = 1
    await plant.run(duration=300e-9)
    await check(dut, "power_up", "released", tally)
    plant.stop()
    record("power_up", reached=True, unknown=tally["unknown"], wrong=tally["wrong"],
           checks=tally["checks"])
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
