"""Training run for train.py"""

import json
import os

import cocotb

from harness import READ_CHECK, TRAIN, ZQ_CYCLES, SliceBench, plant

CHANNELS = ("long", "short")


async def pins(dut):
    """Vref, strobe and trim codes on the slice pins."""
    return {name: int(getattr(dut, name).value)
            for name in ("vref_code", "dqs_code_t", "dqs_code_c", "trim_t", "trim_c")}


@cocotb.test()
async def training(dut):
    """ZQ, strobe, Vref, trim, Vref and strobe on one corner parameter file, for one channel"""
    params = plant.load_corner(os.environ["CEDOVA_PARAMS"])
    channel = os.environ.get("CEDOVA_CHANNEL", "long")
    if channel not in CHANNELS:
        raise ValueError(f"CEDOVA_CHANNEL must be long or short, got {channel!r}")
    bench = SliceBench(dut, params, dut._log)
    if channel == "short":
        bench.add_channel(plant.channel_parameters(params, "short"))
    await bench.start()
    dut._log.info("training on corner %s, channel %s", params["corner"], channel)

    # Train the long channel (0), then the short one (1) if asked
    clocks = await bench.command(TRAIN, limit_clocks=400_000)
    if channel == "short":
        await bench.select_channel(1)
        clocks += await bench.command(TRAIN, limit_clocks=400_000)

    # Read burst on the selected channel, which loads its codes under rx_reset
    await bench.command(READ_CHECK)
    status = await bench.status()
    codes = await bench.codes()
    trim = await bench.trim_codes()
    codes.update({"trim_t": trim["trim_t"], "trim_c": trim["trim_c"]})
    applied = await pins(dut)
    pu_code, pd_code = await bench.calibration_codes()
    codes.update({
        "channel": channel,
        "pu_code": pu_code,
        "pd_code": pd_code,
        "zq_cycles": await bench.read_register(ZQ_CYCLES),
        "applied": applied,
        "flags": {name: status[name] for name in status if name != "busy"},
    })
    codes["flags"].update({"trim_range_t": trim["range_t"], "trim_range_c": trim["range_c"],
                           "trim_silent": trim["silent"]})
    codes["flags"]["rule_violations"] = len(bench.violations)
    codes["flags"]["pins_differ"] = any(applied[key] != codes[key] for key in applied)
    dut._log.info("training done in %d word clocks over %d read bursts: %s", clocks, bench.bursts, codes)
    with open(os.environ["CEDOVA_CODES"], "w") as handle:
        json.dump(codes, handle, indent=1)
        handle.write("\n")
