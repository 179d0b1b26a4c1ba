# ------------------------------------------------------------------------------
# test_holdover.py  Reference removed in lock, held off or returned
# ------------------------------------------------------------------------------

import dataclasses
import json
import os

import cocotb

from llaclk import cosim

LOCK_LIMIT  = 40e-6
SETTLE      = 4e-6
HOLD_TIME   = 20e-6
PEAK_TIME   = 100e-9
PEAK_STEP   = 10e-12
RETURN_TIME = 5e-6
RELOCK_RUN  = 15e-6
AFTER_LOCK  = 2e-6
HOLDOVER    = 5


async def in_lock(dut, p):
    """Cold start to LOCKED, then SETTLE more in lock."""
    loop = cosim.make_loop(p, vtune=0.0)
    plant = cosim.Plant(dut, loop, f_ref=p.f_ref, reference_phase=0.37 / p.f_ref)
    await plant.start()
    await plant.reset()
    locked = await plant.run(duration=LOCK_LIMIT, until=lambda: plant.output("lock") == 1)
    if not locked:
        raise cosim.CosimError("the RTL never locked from cold start")
    await plant.run(duration=SETTLE)
    if plant.output("lock") != 1:
        raise cosim.CosimError("lock fell before the reference was removed")
    return plant


def remove(plant):
    """Reference removed half a period after its last edge."""
    removed = plant.reference_edges[-1] + 0.5 * plant.period
    plant.remove_reference(removed)
    plant.sample_every(removed, removed + PEAK_TIME, PEAK_STEP)
    return removed


@cocotb.test()
async def loss_in_lock(dut):
    """Reference absent for the whole 20 us after the loss."""
    p = cosim.load_parameters()
    plant = await in_lock(dut, p)
    band = plant.output("band")
    vtune = plant.loop.vtune
    removed = remove(plant)
    await plant.run(duration=HOLD_TIME + 0.1e-6)

    first = removed + 0.5 * plant.period
    flagged = plant.first("ref_lost", 1, removed)
    held = plant.first("state", HOLDOVER, removed)
    cosim.record(
        "loss_in_lock",
        flag_edges=cosim.missing_edges(plant.reference_edges, plant.period, removed, flagged),
        drift=cosim.worst_error(plant.samples, removed, removed + HOLD_TIME),
        peak=cosim.worst_error(plant.samples, removed, removed + PEAK_TIME),
        holdover_s=None if held is None else held - first,
        band=band, band_after=plant.output("band"), lock_vtune=vtune,
        vtune_end=plant.loop.vtune, state=plant.state())
    plant.stop()


@cocotb.test()
async def return_after_5us(dut):
    """Reference back 5 us after the loss, then the relock, once for each
    restart error of the divider that the bench lists."""
    p = cosim.load_parameters()
    with open(os.environ[cosim.CASES_ENV], encoding="utf-8") as stream:
        cases = json.load(stream)
    for case in cases:
        # the tank phase at the release moves the divider's own delay alone
        release = p.release_delay + case["restart_s"] - p.restart_error
        plant = await in_lock(dut, dataclasses.replace(p, release_delay=release))
        band = plant.output("band")
        removed = remove(plant)
        plant.restore_reference(removed + RETURN_TIME)
        await plant.run(duration=RETURN_TIME)
        returned = plant.now()
        relocked = await plant.run(duration=RELOCK_RUN, until=lambda: plant.output("lock") == 1)
        lock = plant.now()
        await plant.run(duration=AFTER_LOCK)
        searched = plant.first("state", 2, removed)
        cosim.record(
            "return_after_5us",
            restart=case["name"],
            relock_s=(lock - returned) if relocked else None,
            restart_s=cosim.restart_error(plant.history("div_rst"), plant.divider_edges,
                                          p.reference_delay, removed),
            drift=cosim.worst_error(plant.samples, removed, plant.now()),
            band=band, band_after=plant.output("band"), searched=searched is not None)
        plant.stop()
