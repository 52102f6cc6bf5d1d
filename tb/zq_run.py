"""ZQ calibration run"""

import json
import os

import cocotb

from harness import ZQ_CYCLES, ZQ_ONLY, SliceBench, plant


@cocotb.test()
async def zq_calibration(dut):
    """The logic's own ZQ command on measured replicas and comparators"""
    params = plant.load_calibration(os.environ["CEDOVA_PARAMS"])
    bench = SliceBench(dut, params, dut._log, calibration_only=True)
    await bench.start()
    dut._log.info("ZQ calibration on corner %s", params["corner"])

    # run the command and read back what the logic applied
    clocks = await bench.command(ZQ_ONLY, limit_clocks=2_000)
    status = await bench.status()
    pu_code, pd_code = await bench.calibration_codes()
    applied = bench.applied_codes()
    result = {
        "pu_code": pu_code,
        "pd_code": pd_code,
        "applied": applied,
        "zq_cycles": await bench.read_register(ZQ_CYCLES),
        "clocks": clocks,
        "flags": {name: status[name] for name in ("pu_fail", "pd_fail", "pu_crossed", "pd_crossed")},
        "rule_violations": len(bench.violations),
    }
    dut._log.info("ZQ done in %d word clocks: %s", clocks, result)
    with open(os.environ["CEDOVA_CODES"], "w") as handle:
        json.dump(result, handle, indent=1)
        handle.write("\n")
