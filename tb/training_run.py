"""Training run for train.py"""

import json
import os

import cocotb

from harness import TRAIN, ZQ_CYCLES, SliceBench, plant


@cocotb.test()
async def training(dut):
    """ZQ, strobe, Vref and strobe on one corner parameter file"""
    params = plant.load_corner(os.environ["CEDOVA_PARAMS"])
    bench = SliceBench(dut, params, dut._log)
    await bench.start()
    dut._log.info("training on corner %s", params["corner"])
    clocks = await bench.command(TRAIN, limit_clocks=400_000)
    status = await bench.status()
    codes = await bench.codes()
    pu_code, pd_code = await bench.calibration_codes()
    codes.update({
        "pu_code": pu_code,
        "pd_code": pd_code,
        "zq_cycles": await bench.read_register(ZQ_CYCLES),
        "flags": {name: status[name] for name in status if name != "busy"},
    })
    codes["flags"]["rule_violations"] = len(bench.violations)
    dut._log.info("training done in %d word clocks over %d read bursts: %s", clocks, bench.bursts, codes)
    with open(os.environ["CEDOVA_CODES"], "w") as handle:
        json.dump(codes, handle, indent=1)
        handle.write("\n")
