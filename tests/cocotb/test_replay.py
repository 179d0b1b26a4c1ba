# ------------------------------------------------------------------------------
# test_replay.py  C bring-up sequences on the logic top
# ------------------------------------------------------------------------------

import cocotb
from cocotb.task import bridge

from case import library
from llaclk import bringup, cosim, registers


@cocotb.test()
async def bring_up(dut):
    """The C library's four sequences, in the order of the register model
    run, as APB accesses on llaclk_logic around the model."""
    p = cosim.load_parameters()
    sequences = library()

    # Reference phase and discharged filter as in the register model
    loop = cosim.make_loop(p, vtune=0.0)
    plant = cosim.Plant(dut, loop, f_ref=p.f_ref,
                        reference_phase=registers.REFERENCE_PHASE / p.f_ref, inner=dut.control)
    await plant.start()
    await plant.reset(enable=False)

    # The C code calls back on the bridge thread, and every callback waits
    # for its bus access or delay to run in the simulator.
    reports = {}
    try:
        await bridge(bringup.bring_up)(sequences, cosim.Board(plant), reports)
    finally:
        plant.stop()
        for name, report in reports.items():
            cosim.record(name, **report)
