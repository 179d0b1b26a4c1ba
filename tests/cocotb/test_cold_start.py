# ------------------------------------------------------------------------------
# test_cold_start.py  Cold start at each tank offset and window phase
# ------------------------------------------------------------------------------

import json
import os

import cocotb

from llaclk import cosim


@cocotb.test()
async def cold_start(dut):
    parameters = cosim.load_parameters()
    with open(os.environ[cosim.CASES_ENV], encoding="utf-8") as stream:
        cases = json.load(stream)
    for case in cases:
        plant, lock = await cosim.cold_case(dut, parameters, case["offset"], case["phase"])
        cosim.record("cold_start", offset=case["offset"], phase=case["phase"],
                     lock_s=lock, band=plant.output("band"),
                     cal_fail=plant.output("cal_fail"))
