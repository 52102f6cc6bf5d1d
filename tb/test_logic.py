"""Logic bench cases"""

import copy
import math
import os

import cocotb

from cocotb.triggers import FallingEdge, RisingEdge, Timer

from harness import (CONTROL, ERRORS, READ_CHECK, STROBE_ONLY, TRAIN, TRIM_ONLY, TRIM_REGISTERS, VREF_ONLY,
                     WORD_CLOCK_PS, WRITE_BURST, ZQ_CODES, ZQ_CYCLES, ZQ_ONLY, SliceBench, channel_register, plant)

# Corner parameter files that model/corner_files.py (make corners) writes from the model bench, or
# the folder that logic_bench.py --corners names
CORNERS = os.environ.get("CEDOVA_CORNERS") or os.path.join(os.path.dirname(os.path.abspath(__file__)), "corners")
TRIM_CODES = 32

# The step, time-out and watchdog of the calibration, in word clocks
ZQ_STEP_CLOCKS = 6
ZQ_TIMEOUT_CLOCKS = 48 * ZQ_STEP_CLOCKS
ZQ_WATCHDOG_CLOCKS = 640

# The top level's states and the calibration phase register's values
STATE = {"IDLE": 0, "ZQ": 1, "STROBE_FIRST": 2, "VREF": 3, "STROBE_SECOND": 4, "VERIFY": 5, "TRIM": 7,
         "VREF_SECOND": 8}
PHASE_IDLE, PHASE_UNUSED = 0, 3


def corner(name):
    return plant.load_corner(os.path.join(CORNERS, f"corner_{name}.json"))


def linear_strobe(params, offset_ps, slope_ps, c_extra_ps=0.0):
    changed = copy.deepcopy(params)
    changed["strobe_t_ps"] = [offset_ps + slope_ps * code for code in range(256)]
    changed["strobe_c_ps"] = [offset_ps + c_extra_ps + slope_ps * code for code in range(256)]
    return changed


def good_codes(params):
    """Joint centre of the widest whole run, from the plant alone."""
    centre = plant.widest_run_centre(plant.Plant(params).joint_passes(), whole_only=True)
    vref = min(range(64), key=lambda code: abs(params["vref_v"][code]
                                                 - (params["eye_low_v"] + params["eye_high_v"]) / 2))
    return centre, vref


async def load_codes(bench, dqs_t, dqs_c, vref):
    await bench.write_register(channel_register(bench.channel, "dqs_t"), dqs_t)
    await bench.write_register(channel_register(bench.channel, "dqs_c"), dqs_c)
    await bench.write_register(channel_register(bench.channel, "vref"), vref)


async def centred_bench(dut, **options):
    """Typical plant, both strobe codes at the centre of the joint window and Vref in the eye."""
    params = corner("typical")
    centre, vref = good_codes(params)
    bench = SliceBench(dut, params, dut._log, **options)
    await bench.start()
    await load_codes(bench, centre, centre, vref)
    return bench, centre, vref


def check(condition, text, log):
    if not condition:
        raise AssertionError(text)
    log.info("  ok: %s", text)


def check_clean(bench, log):
    check(not bench.violations, f"no rule broken ({len(bench.violations)} violations)", log)


def check_strobe_result(bench, codes, log):
    """Both lines inside the window, on consecutive bits."""
    instance = bench.plant
    code_t, code_c = codes["dqs_code_t"], codes["dqs_code_c"]
    log.info("  trained dqs_code_t = %d, dqs_code_c = %d, bit_slip = %d", code_t, code_c, codes["bit_slip"])
    check(instance.code_pair_passes(code_t, code_c),
          "both slicers sample inside the window on consecutive bits", log)
    for line, code in (("t", code_t), ("c", code_c)):
        passes = [instance.reads_right_in_time(instance.sampling_instant_ps(line, 0, other))
                  for other in range(max(0, code - TRIM_CODES), min(255, code + TRIM_CODES) + 1)]
        runs = [run for run in plant.passing_runs(passes)]
        offset = max(0, code - TRIM_CODES)
        inside = [run for run in runs if run[0] + offset <= code <= run[1] + offset]
        check(len(inside) == 1, f"line {line} code lies in a passing run of its own trim span", log)
        first, last = inside[0][0] + offset, inside[0][1] + offset
        check(abs(code - (first + last) / 2) <= 1.0,
              f"line {line} centred in its run {first}..{last} within one code", log)


# Calibration

async def run_calibration(dut, params, name, unknown_ps=0):
    bench = SliceBench(dut, params, dut._log, unknown_ps=unknown_ps)
    await bench.start()
    clocks = await bench.command(ZQ_ONLY)
    status = await bench.status()
    pu_code, pd_code = await bench.calibration_codes()
    applied = bench.applied_codes()
    pullup, pulldown = plant.expected_calibration(params)
    cycles = await bench.read_register(ZQ_CYCLES)
    dut._log.info("case %s: pull-up %d (expected %d), pull-down %d (expected %d), %d word clocks",
                  name, pu_code, pullup["code"], pd_code, pulldown["code"], cycles)
    check(pu_code == pullup["code"] and pd_code == pulldown["code"], "landing codes match the plant", dut._log)
    check(applied == [pu_code, pd_code], "calibrated codes applied on pu_code and pd_code", dut._log)
    check(status["pu_fail"] == pullup["fail"] and status["pd_fail"] == pulldown["fail"],
          f"fail flags {status['pu_fail']}/{status['pd_fail']} as expected", dut._log)
    check(status["pu_crossed"] == pullup["crossed"] and status["pd_crossed"] == pulldown["crossed"],
          "band-crossing flags as expected", dut._log)
    check(clocks < 2 * ZQ_TIMEOUT_CLOCKS + 20, "calibration ends inside both time-outs", dut._log)
    check_clean(bench, dut._log)
    return bench, pullup, pulldown, pu_code, pd_code


def check_landing_side(params, pu_code, pd_code, log):
    """Both landings are the first code at or above the lower threshold."""
    lower = params["lower_threshold_v"]
    zq_node = plant.zq_node_v(params, pu_code)
    pd_node = plant.pulldown_node_v(params, pu_code, pd_code)
    log.info("  ZQ node %.4f V, pull-down node %.4f V, lower threshold %.4f V", zq_node, pd_node, lower)
    check(zq_node >= lower and plant.zq_node_v(params, pu_code - 1) < lower,
          "pull-up lands on the lower threshold from below", log)
    check(pd_node >= lower and plant.pulldown_node_v(params, pu_code, pd_code + 1) < lower,
          "pull-down lands on the lower threshold from below", log)


@cocotb.test()
async def calibration_typical(dut):
    """Calibration at typical, landing side (R1)"""
    params = corner("typical")
    _, _, _, pu_code, pd_code = await run_calibration(dut, params, "calibration_typical")
    check_landing_side(params, pu_code, pd_code, dut._log)


@cocotb.test()
async def calibration_slow(dut):
    """Calibration at slow, landing side (R1)"""
    params = corner("slow")
    _, _, _, pu_code, pd_code = await run_calibration(dut, params, "calibration_slow")
    check_landing_side(params, pu_code, pd_code, dut._log)


@cocotb.test()
async def calibration_fast(dut):
    """Calibration at fast, landing side (R1)"""
    params = corner("fast")
    _, _, _, pu_code, pd_code = await run_calibration(dut, params, "calibration_fast")
    check_landing_side(params, pu_code, pd_code, dut._log)


@cocotb.test()
async def calibration_comparator_28ns(dut):
    """Comparators deciding in 28 ns, sampled 30 ns after each step reaches the pins"""
    params = dict(corner("slow"), comparator_decision_ns=28.0)
    _, _, _, pu_code, pd_code = await run_calibration(dut, params, "calibration_comparator_28ns")
    check_landing_side(params, pu_code, pd_code, dut._log)


def pulldown_landing(params, pu_code):
    """First pull-down code from 35 down whose node reaches the lower threshold."""
    return plant.calibration_phase(lambda code: plant.pulldown_node_v(params, pu_code, code),
                                   list(range(plant.CODES - 1, -1, -1)), params)["code"]


async def check_calibration_ends(dut, params, name, unknown_ps, on_time):
    """A calibration at these comparator timings ends with calibrated codes, no flag and nothing
    unknown, exactly on the landing codes or, where on_time is false, at most one code late."""
    bench = SliceBench(dut, params, dut._log, unknown_ps=unknown_ps)
    await bench.start()
    clocks = await bench.command(ZQ_ONLY)
    status = await bench.status()
    pu_code, pd_code = await bench.calibration_codes()
    pullup, _ = plant.expected_calibration(params)
    pd_expected = pulldown_landing(params, pu_code)
    late = {pullup["code"], pullup["code"] + 1}
    dut._log.info("case %s: decision %.3f ns, unknown for %d ps: pu %d (landing %d), pd %d (landing %d at "
                  "that pull-up), %d word clocks", name, params["comparator_decision_ns"], unknown_ps, pu_code,
                  pullup["code"], pd_code, pd_expected, clocks)
    if on_time:
        check(pu_code == pullup["code"] and pd_code == pd_expected, "both phases land on their codes", dut._log)
    else:
        check(pu_code in late and pd_code in (pd_expected, pd_expected - 1),
              "both phases land on their codes or one code late", dut._log)
    check(plant.zq_node_v(params, pu_code) >= params["lower_threshold_v"]
          and plant.pulldown_node_v(params, pu_code, pd_code) >= params["lower_threshold_v"],
          "both nodes at or above the lower threshold", dut._log)
    check(not any(status[key] for key in ("pu_fail", "pd_fail", "zq_watchdog")), "no fail flag", dut._log)
    check(bench.applied_codes() == [pu_code, pd_code], "the codes reached the pins", dut._log)
    check_clean(bench, dut._log)
    bench.stop()


@cocotb.test()
async def calibration_decision_phases(dut):
    """Comparator outputs changing at each phase around the synchroniser's sampling edge (V13, V28)"""
    base = corner("typical")

    # The first synchroniser flip-flop samples 30 ns after the pins move, the read 20 ns later.
    for decision_ns in (2.0, 9.999, 10.001, 19.3, 25.0, 29.999, 30.0, 30.001, 35.0):
        params = dict(base, comparator_decision_ns=decision_ns)
        await check_calibration_ends(dut, params, "calibration_decision_phases", 0, on_time=decision_ns < 30.0)


@cocotb.test()
async def calibration_unknown_for_a_clock(dut):
    """Comparator outputs unknown for one word clock at every change (V13)"""
    for name, decision_ns in (("typical", None), ("slow", None), ("fast", None), ("typical", 12.0),
                              ("typical", 22.0), ("typical", 25.0), ("typical", 29.0)):
        params = corner(name)
        if decision_ns is not None:
            params = dict(params, comparator_decision_ns=decision_ns)

        # Unknown past the sampling edge 30 ns after the pins move, the read takes the old value.
        on_time = params["comparator_decision_ns"] + 10.0 < 30.0
        await check_calibration_ends(dut, params, "calibration_unknown_for_a_clock", 10_000, on_time)


async def upset_phase(dut, bench, value, at_pu_code):
    """Deposit value in the phase register once the pull-up code reaches at_pu_code."""
    while int(dut.dut.calibration.pu_code.value) != at_pu_code:
        await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.dut.calibration.phase.value = value
    dut._log.info("  phase register set to %d at pull-up code %d", value, at_pu_code)


@cocotb.test()
async def calibration_watchdog(dut):
    """Phase register upset to idle at the landing and to its unused value, ended by the watchdog (V13)"""
    params = corner("typical")
    landing = plant.expected_calibration(params)[0]["code"]
    for value, at_pu_code in ((PHASE_IDLE, landing), (PHASE_UNUSED, 5)):
        bench = SliceBench(dut, params, dut._log)
        await bench.start()
        cocotb.start_soon(upset_phase(dut, bench, value, at_pu_code))
        clocks = await bench.command(ZQ_ONLY, limit_clocks=2 * ZQ_WATCHDOG_CLOCKS)
        status = await bench.status()
        codes = await bench.calibration_codes()
        dut._log.info("case calibration_watchdog: phase %d, ended after %d word clocks, codes %s", value,
                      clocks, codes)
        check(ZQ_WATCHDOG_CLOCKS - 10 <= clocks <= ZQ_WATCHDOG_CLOCKS + 10,
              "the watchdog ends the calibration after both time-outs", dut._log)
        check(status["zq_watchdog"], "zq_watchdog raised", dut._log)
        check(codes == (35, 0) and bench.applied_codes() == [35, 0],
              "the sweeps' end codes 35 and 0 applied", dut._log)

        # Calibrate again without the upset
        await bench.command(ZQ_ONLY)
        status = await bench.status()
        pullup, pulldown = plant.expected_calibration(params)
        check(not status["zq_watchdog"] and await bench.calibration_codes() == (pullup["code"], pulldown["code"]),
              "the next calibration clears the flag and lands", dut._log)
        check_clean(bench, dut._log)
        bench.stop()


@cocotb.test()
async def calibration_no_resistor(dut):
    """No resistor on ZQ, calibration cannot succeed"""
    params = dict(corner("typical"), zq_ohm=math.inf)
    _, pullup, _, pu_code, _ = await run_calibration(dut, params, "calibration_no_resistor")
    check(pullup["fail"] and pu_code == 0, "pull-up flags and applies code 0", dut._log)


@cocotb.test()
async def calibration_resistor_far_low(dut):
    """18 ohm on ZQ, far out of range (R2)"""
    params = dict(corner("typical"), zq_ohm=18.0)
    _, pullup, _, pu_code, _ = await run_calibration(dut, params, "calibration_resistor_far_low")
    check(pullup["fail"] and pu_code == 35, "pull-up pins at code 35 and flags", dut._log)


@cocotb.test()
async def calibration_spread_high_slow(dut):
    """+35% resistors at slow, 1.71 V (V7)"""
    params = plant.with_spread(corner("slow"), 0.35)
    _, pullup, _, pu_code, _ = await run_calibration(dut, params, "calibration_spread_high_slow")
    check(pullup["fail"] and pu_code == 35, "pull-up pinned at 35 is applied and flagged", dut._log)


@cocotb.test()
async def calibration_spread_low_fast(dut):
    """-35% resistors at fast, 1.89 V (V7)"""
    params = plant.with_spread(corner("fast"), -0.35)
    _, _, pulldown, pu_code, pd_code = await run_calibration(dut, params, "calibration_spread_low_fast")
    check(pd_code == 0, "pull-down ends at code 0 and that code is applied", dut._log)
    below = plant.pulldown_node_v(params, pu_code, 0) < params["lower_threshold_v"]
    check(pulldown["fail"] == below, "pull-down flag set exactly when its node stays below", dut._log)


# Strobe training

async def run_strobe_training(dut, params, name, preload=None, expect_fail=False):
    bench = SliceBench(dut, params, dut._log)
    await bench.start()
    _, vref = good_codes(params)
    if preload is None:
        await bench.write_register(channel_register(0, "vref"), vref)
    else:
        await load_codes(bench, preload[0], preload[1], vref)
    before = await bench.codes()
    await bench.command(STROBE_ONLY)
    status = await bench.status()
    codes = await bench.codes()
    dut._log.info("case %s: %d read bursts, flags %s", name, bench.bursts,
                  {key: value for key, value in status.items() if value})
    if expect_fail:
        check(status["strobe_fail"], "no passing run raises strobe_fail", dut._log)
        check((codes["dqs_code_t"], codes["dqs_code_c"]) == (before["dqs_code_t"], before["dqs_code_c"]),
              "previous strobe codes kept", dut._log)
    else:
        check(not status["strobe_fail"] and not status["trim_fail_t"] and not status["trim_fail_c"],
              "no training flag", dut._log)
        check(not status["verify_fail"], "read burst at the trained codes passes", dut._log)
        check_strobe_result(bench, codes, dut._log)
    check_clean(bench, dut._log)
    return bench, codes


def sweep_strobe(params, first_ps, last_ps):
    """Linear tables whose sampling instant moves from first_ps to last_ps after the start of a bit
    at the slicer over the 256 codes, whole UIs from the corner's own delay at code 0."""
    ui = params["ui_ps"]
    offset = params["data_skew_ps"] + first_ps
    offset += ui * round((params["strobe_t_ps"][0] - offset) / ui)
    return linear_strobe(params, offset, (last_ps - first_ps) / (len(params["strobe_t_ps"]) - 1))


def windows_case(count):
    """Strobe tables that give exactly count whole passing runs in the sweep."""
    params = corner("typical")

    # Placed on the corner's window: with none, every code stays in the gap between two windows;
    # otherwise the sweep starts in the middle of a window, which it cuts, and ends in the middle
    # of the gap after count whole windows.
    left, right = params["window_ps"]
    gap = params["ui_ps"] - (right - left)
    if count == 0:
        first, last = right + gap / 4, right + 3 * gap / 4
    else:
        first, last = (left + right) / 2, count * params["ui_ps"] + right + gap / 2
    changed = sweep_strobe(params, first, last)
    passes = plant.Plant(changed).joint_passes()
    whole = [run for run in plant.passing_runs(passes) if run[0] > 0 and run[1] < 255]
    if len(whole) != count:
        raise AssertionError(f"case set-up gives {len(whole)} whole runs, not {count}")
    return changed, whole


async def run_windows(dut, count):
    params, whole = windows_case(count)
    dut._log.info("case strobe_windows_%d: whole runs %s", count, whole)
    bench, codes = await run_strobe_training(dut, params, f"strobe_windows_{count}", expect_fail=count == 0)
    if count:
        kept = plant.kept_run(whole)
        check(kept[0] - TRIM_CODES <= codes["dqs_code_t"] <= kept[1] + TRIM_CODES,
              f"trained code near the kept whole run {kept}", dut._log)


@cocotb.test()
async def strobe_windows_0(dut):
    """No passing strobe window (R4)"""
    await run_windows(dut, 0)


@cocotb.test()
async def strobe_windows_1(dut):
    """One passing strobe window (R4)"""
    await run_windows(dut, 1)


@cocotb.test()
async def strobe_windows_2(dut):
    """Two passing strobe windows (R4)"""
    await run_windows(dut, 2)


@cocotb.test()
async def strobe_windows_3(dut):
    """Three passing strobe windows (R4)"""
    await run_windows(dut, 3)


def two_slope_case(later_slope_ps):
    """Tables at 8 ps a code up to code 128 and later_slope_ps after it, starting in the middle of
    a window, so that the windows after the knee are wider by 8 / later_slope_ps."""
    params = corner("typical")
    left, right = params["window_ps"]
    ui = params["ui_ps"]
    offset = params["data_skew_ps"] + (left + right) / 2
    offset += ui * round((params["strobe_t_ps"][0] - offset) / ui)
    table = [offset + 8.0 * min(code, 128) + later_slope_ps * max(code - 128, 0) for code in range(256)]
    changed = copy.deepcopy(params)
    changed["strobe_t_ps"], changed["strobe_c_ps"] = table, list(table)
    passes = plant.Plant(changed).joint_passes()
    whole = [run for run in plant.passing_runs(passes) if run[0] > 0 and run[1] < 255]
    return changed, whole


async def run_two_slopes(dut, later_slope_ps, later_kept):
    params, whole = two_slope_case(later_slope_ps)
    kept = plant.kept_run(whole)
    name = "strobe_windows_later_wider" if later_kept else "strobe_windows_near_equal"
    dut._log.info("case %s: whole runs %s, the logic's rule keeps %s", name, whole, kept)
    if len(whole) < 2 or kept != (whole[-1] if later_kept else whole[0]):
        raise AssertionError(f"case set-up gives whole runs {whole} and keeps {kept}")
    _, codes = await run_strobe_training(dut, params, name)
    check(kept[0] <= codes["dqs_code_t"] <= kept[1], f"trained code inside the kept whole run {kept}", dut._log)


@cocotb.test()
async def strobe_windows_near_equal(dut):
    """Later windows 4% wider keep the earliest, which has the shorter delay"""
    await run_two_slopes(dut, 7.7, later_kept=False)


@cocotb.test()
async def strobe_windows_later_wider(dut):
    """A later window a third wider replaces the earlier one"""
    await run_two_slopes(dut, 6.0, later_kept=True)


@cocotb.test()
async def strobe_reset_codes_outside(dut):
    """Reset codes outside the window (V10)"""
    params = corner("typical")
    left, right = params["window_ps"]

    # Code 0 in the middle of the gap between two windows, 8 ps a code
    first = right + (params["ui_ps"] - (right - left)) / 2
    params = sweep_strobe(params, first, first + 8.0 * 255)
    check(not plant.Plant(params).code_pair_passes(0, 0), "code 0 lies outside the window", dut._log)
    await run_strobe_training(dut, params, "strobe_reset_codes_outside")


@cocotb.test()
async def strobe_lines_one_ui_apart(dut):
    """Lines start one UI apart, with 40 ps between their tables (V10)"""
    params = linear_strobe(corner("typical"), 500.0, 8.0, c_extra_ps=40.0)
    centre, _ = good_codes(params)
    one_ui = round(params["ui_ps"] / 8.0)
    await run_strobe_training(dut, params, "strobe_lines_one_ui_apart", preload=(centre, centre + one_ui))


# Word alignment

@cocotb.test()
async def rotations(dut):
    """Each of the 16 rotations (R6)"""
    bench, centre, vref = await centred_bench(dut)
    slips = []
    for rotation in range(16):
        bench.rotation[0] = rotation
        await bench.command(READ_CHECK)
        status = await bench.status()
        slip = (await bench.codes())["bit_slip"]
        errors = await bench.read_register(ERRORS)
        dut._log.info("case rotations: rotation %2d, slip %2d, %d bit errors", rotation, slip, errors)
        check(not status["verify_fail"] and errors == 0, f"rotation {rotation} aligns without errors", dut._log)
        slips.append(slip)
    check(all((slips[r] - slips[0]) % 16 == r for r in range(16)), "slip follows the rotation", dut._log)
    check_clean(bench, dut._log)


@cocotb.test()
async def strobe_clock_unrelated(dut):
    """Strobe domain on its own clock, 150 ppm off, phase moving (R3)"""
    bench, centre, vref = await centred_bench(dut, period_scale=1.000150, phase_ps=1377.0, phase_step_ps=733.0)
    for burst in range(12):
        await bench.command(READ_CHECK)
        status = await bench.status()
        errors = await bench.read_register(ERRORS)
        dut._log.info("case strobe_clock_unrelated: burst %2d, %d bit errors", burst, errors)
        check(not status["verify_fail"], f"burst {burst} passes through the FIFO", dut._log)
    check_clean(bench, dut._log)


@cocotb.test()
async def read_write_read(dut):
    """Read, write, read (S3)"""
    bench, centre, vref = await centred_bench(dut)
    for step, bits in enumerate((READ_CHECK, WRITE_BURST, READ_CHECK)):
        await bench.command(bits)
        status = await bench.status()
        dut._log.info("case read_write_read: step %d done", step)
        if bits == READ_CHECK:
            check(not status["verify_fail"], f"read at step {step} passes", dut._log)
    check(bench.write_errors == [0], "write burst carries the PRBS7 from the fixed seed", dut._log)
    check_clean(bench, dut._log)


@cocotb.test()
async def channel_switch(dut):
    """Channel switch and back (S4)"""
    first = corner("typical")
    second = dict(linear_strobe(first, 470.0, 8.0), data_skew_ps=180.0)
    bench = SliceBench(dut, first, dut._log)
    bench.add_channel(second, rotation_bits=5)
    await bench.start()
    _, vref = good_codes(first)
    await bench.write_register(channel_register(0, "vref"), vref)
    await bench.write_register(channel_register(1, "vref"), vref)

    # Train each channel
    await bench.command(STROBE_ONLY)
    codes_first = await bench.codes()
    await bench.select_channel(1)
    await bench.command(STROBE_ONLY)
    codes_second = await bench.codes()
    dut._log.info("case channel_switch: channel 0 %s, channel 1 %s", codes_first, codes_second)
    check(codes_first != codes_second, "the channels hold different codes", dut._log)

    # Switch back and forth
    for channel, expected in ((0, codes_first), (1, codes_second), (0, codes_first)):
        await bench.select_channel(channel)
        status = await bench.status()
        codes = await bench.codes()
        applied = (int(dut.dqs_code_t.value), int(dut.dqs_code_c.value))
        dut._log.info("case channel_switch: channel %d applied %s, slip %d", channel, applied, codes["bit_slip"])
        check(applied == (expected["dqs_code_t"], expected["dqs_code_c"]),
              f"channel {channel} codes applied after the switch", dut._log)
        check(not status["verify_fail"] and codes["bit_slip"] == expected["bit_slip"],
              f"channel {channel} reads with its own slip", dut._log)
    check_clean(bench, dut._log)


@cocotb.test()
async def code_change_under_reset(dut):
    """Strobe code change only under the divider reset (R7)"""
    bench, centre, vref = await centred_bench(dut)
    await bench.command(READ_CHECK)
    await load_codes(bench, centre + 3, centre + 2, vref)
    for _ in range(20):
        await bench.read_register(0)
    check((int(dut.dqs_code_t.value), int(dut.dqs_code_c.value)) == (centre, centre),
          "a register write alone leaves the applied codes", dut._log)
    await bench.command(READ_CHECK)
    status = await bench.status()
    check((int(dut.dqs_code_t.value), int(dut.dqs_code_c.value)) == (centre + 3, centre + 2),
          "the next burst loads the new codes", dut._log)
    check(not status["verify_fail"], "the burst after the change passes", dut._log)
    check_clean(bench, dut._log)


@cocotb.test()
async def vref_wait(dut):
    """Vref training waits 10 word clocks after each code (V5)"""
    params = corner("typical")
    centre, vref = good_codes(params)
    bench = SliceBench(dut, params, dut._log)
    await bench.start()
    await load_codes(bench, centre, centre, 0)
    await bench.command(VREF_ONLY)
    status = await bench.status()
    codes = await bench.codes()
    gaps = [gap for gap in bench.vref_gaps_ps if gap < 1e6]
    passing = [code for code in range(64) if bench.plant.vref_passes(params["vref_v"][code])]
    dut._log.info("case vref_wait: vref_code %d, passing %d..%d, shortest wait %.0f ns over %d bursts",
                  codes["vref_code"], passing[0], passing[-1], min(gaps) / 1000, len(gaps))
    check(len(gaps) >= 64 and min(gaps) >= 100_000, "every burst starts 100 ns or more after its code", dut._log)
    check(not status["vref_fail"] and abs(codes["vref_code"] - (passing[0] + passing[-1]) / 2) <= 1,
          "vref_code centred in the passing run", dut._log)
    check_clean(bench, dut._log)


@cocotb.test()
async def vref_no_pass(dut):
    """Eye above every Vref tap, previous code kept"""
    params = corner("typical")
    params = dict(params, eye_low_v=params["vref_v"][63] + 0.01, eye_high_v=params["vref_v"][63] + 0.2)
    centre, _ = good_codes(corner("typical"))
    bench = SliceBench(dut, params, dut._log)
    await bench.start()
    await load_codes(bench, centre, centre, 27)
    await bench.command(VREF_ONLY)
    status = await bench.status()
    codes = await bench.codes()
    dut._log.info("case vref_no_pass: vref_code %d after the sweep", codes["vref_code"])
    check(status["vref_fail"], "no passing code raises vref_fail", dut._log)
    check(codes["vref_code"] == 27, "previous vref_code kept", dut._log)
    check_clean(bench, dut._log)


# Whole training

async def run_training(dut, name):
    params = corner(name)
    bench = SliceBench(dut, params, dut._log)
    await bench.start()
    clocks = await bench.command(TRAIN, limit_clocks=400_000)
    status = await bench.status()
    codes = await bench.codes()
    pu_code, pd_code = await bench.calibration_codes()
    pullup, pulldown = plant.expected_calibration(params)
    dut._log.info("case training_%s: %d word clocks, %d bursts, pu %d, pd %d, vref %d", name, clocks,
                  bench.bursts, pu_code, pd_code, codes["vref_code"])
    check((pu_code, pd_code) == (pullup["code"], pulldown["code"]), "calibration codes match the plant", dut._log)
    check(bench.plant.vref_passes(params["vref_v"][codes["vref_code"]]), "trained Vref inside the eye", dut._log)
    check(not any(status[key] for key in ("strobe_fail", "vref_fail", "verify_fail", "offset_fail")),
          "no training flag", dut._log)
    check_strobe_result(bench, codes, dut._log)
    await check_trim_result(dut, bench, 0)
    check_clean(bench, dut._log)


@cocotb.test()
async def training_typical(dut):
    """ZQ, strobe, Vref and strobe at typical"""
    await run_training(dut, "typical")


@cocotb.test()
async def training_slow(dut):
    """ZQ, strobe, Vref and strobe at slow"""
    await run_training(dut, "slow")


@cocotb.test()
async def training_fast(dut):
    """ZQ, strobe, Vref and strobe at fast"""
    await run_training(dut, "fast")


# Commands and writes while busy

PINS = ("vref_code", "dqs_code_t", "dqs_code_c", "pu_code", "pd_code", "rx_reset", "read_command", "odt_en",
        "tx_en", "zq_en", "zq_select", "busy")


async def record_pins(dut, trace):
    """Slice pins on every rising word clock edge."""
    while True:
        await RisingEdge(dut.clk)
        trace.append(tuple(int(getattr(dut, name).value) for name in PINS))


async def channel_registers(bench, channel):
    return [await bench.read_register(channel_register(channel, field)) for field in ("vref", "dqs_t", "dqs_c", "slip")]


async def two_channel_bench(dut, channel_one):
    """Typical plant on both channels, channel 1's registers preloaded with channel_one."""
    params = corner("typical")
    bench = SliceBench(dut, params, dut._log)
    bench.add_channel(dict(linear_strobe(params, 470.0, 8.0), data_skew_ps=180.0), rotation_bits=5)
    await bench.start()
    for field, value in zip(("vref", "dqs_t", "dqs_c", "slip"), channel_one):
        await bench.write_register(channel_register(1, field), value)
    return bench


async def refuse_in_every_phase(dut, bench, refusals):
    """On entering each phase of a full training, a switch to channel 1 and, in both strobe phases
    and the trim, a Vref write to channel 0, each checked for the refused flag and then cleared."""
    seen = set()
    while len(seen) < len(STATE) - 1:
        await FallingEdge(dut.clk)
        state = int(dut.dut.state.value)
        name = next(key for key, value in STATE.items() if value == state)
        if name == "IDLE" or name in seen:
            continue
        seen.add(name)
        writes = [(CONTROL, 1)]
        if name.startswith("STROBE") or name == "TRIM":
            writes.append((channel_register(0, "vref"), 20))
        for address, value in writes:
            await bench.write_register(address, value)
            flagged = (await bench.status())["refused"]
            await bench.clear_refused()
            cleared = not (await bench.status())["refused"]
            refusals.append((name, address, flagged, cleared))


@cocotb.test()
async def writes_refused_during_training(dut):
    """A channel switch in each training phase and a Vref write in both strobe phases and the trim (V15)"""
    channel_one = [20, 40, 41, 3]
    runs = []
    for disturbed in (False, True):
        bench = await two_channel_bench(dut, channel_one)
        _, vref = good_codes(bench.plant.params)
        await bench.write_register(channel_register(0, "vref"), vref)
        trace, refusals = [], []
        recorder = cocotb.start_soon(record_pins(dut, trace))
        if disturbed:
            cocotb.start_soon(refuse_in_every_phase(dut, bench, refusals))
        clocks = await bench.command(TRAIN, limit_clocks=400_000)
        recorder.cancel()
        runs.append({"trace": trace, "codes": await bench.codes(), "refusals": refusals,
                     "select": await bench.read_register(CONTROL), "channel_one": await channel_registers(bench, 1),
                     "status": await bench.status()})
        dut._log.info("case writes_refused_during_training: %s run, %d word clocks, channel 0 codes %s",
                      "disturbed" if disturbed else "reference", clocks, runs[-1]["codes"])
        check_clean(bench, dut._log)
        bench.stop()
    reference, disturbed = runs

    for name, address, flagged, cleared in disturbed["refusals"]:
        dut._log.info("  %s: write to 0x%x refused %s, cleared %s", name, address, flagged, cleared)
    check(len(disturbed["refusals"]) == 10, "a refused write in each of the seven phases and three Vref writes",
          dut._log)
    check(all(flagged and cleared for _, _, flagged, cleared in disturbed["refusals"]),
          "every refused write raised the flag, and a write to STATUS cleared it", dut._log)
    check(disturbed["trace"] == reference["trace"],
          f"the pins match the undisturbed training on all {len(reference['trace'])} word clocks", dut._log)
    check(disturbed["codes"] == reference["codes"] and disturbed["select"] == 0,
          "results stored under channel 0, which stays selected", dut._log)
    check(disturbed["channel_one"] == channel_one, "channel 1 registers unchanged", dut._log)


async def vref_pins(dut, values):
    while True:
        await RisingEdge(dut.clk)
        values.add(int(dut.vref_code.value))


@cocotb.test()
async def back_to_back_writes(dut):
    """A read check followed on the next clock by a channel switch or by a second command (V30)"""
    channel_one = [20, 40, 41, 3]
    for second, name in ((1, "channel switch"), (STROBE_ONLY, "strobe training")):
        bench = await two_channel_bench(dut, channel_one)
        centre, vref = good_codes(bench.plant.params)
        await load_codes(bench, centre, centre, vref)
        for _ in range(2):
            await RisingEdge(dut.clk)
        values = set()
        watcher = cocotb.start_soon(vref_pins(dut, values))
        await bench.write_registers([(CONTROL, READ_CHECK), (CONTROL, second)])
        await bench.wait_idle()
        watcher.cancel()
        status = await bench.status()
        dut._log.info("case back_to_back_writes: read check, then %s: %d bursts, vref_code pins %s, "
                      "strobe pins %d/%d", name, bench.bursts, sorted(values), int(dut.dqs_code_t.value),
                      int(dut.dqs_code_c.value))
        check(status["refused"], f"the {name} is refused and flagged", dut._log)
        check(await bench.read_register(CONTROL) == 0 and values == {vref}, "channel 0 stays selected", dut._log)
        check((int(dut.dqs_code_t.value), int(dut.dqs_code_c.value)) == (centre, centre),
              "the strobe pins keep channel 0's codes", dut._log)
        check(bench.bursts == 1 and not status["verify_fail"], "one read burst ran and passed", dut._log)
        check(await channel_registers(bench, 1) == channel_one, "channel 1 registers unchanged", dut._log)
        check_clean(bench, dut._log)
        bench.stop()


# Word compare

@cocotb.test()
async def single_error_bursts(dut):
    """One bit error in the first and in the last compared word fails the burst (V31)"""
    bench, centre, vref = await centred_bench(dut)

    # PRBS bit 10 lies in the first compared word, bit 106 in the seventh and last
    for flipped, passes in (((), True), ((10,), False), ((106,), False), ((10, 106), False)):
        bench.flipped = flipped
        await bench.command(READ_CHECK)
        status = await bench.status()
        errors = await bench.read_register(ERRORS)
        dut._log.info("case single_error_bursts: PRBS bits %s inverted, %d bit errors, verify_fail %s",
                      flipped, errors, status["verify_fail"])
        check(errors == len(flipped) and status["verify_fail"] != passes,
              f"{len(flipped)} errors counted and the burst {'passes' if passes else 'fails'}", dut._log)
    check_clean(bench, dut._log)


# Offset trim

TRIM_START_CLOCKS = 10
TRIM_CODE_CLOCKS = 16
TRIM_STOP_CLOCKS = 2
TRIM_MIDDLE = 32


async def check_trim_result(dut, bench, channel):
    """Each slicer on the plant's landing code with its range flag, and nothing else raised."""
    register = await bench.trim_codes(channel)
    trim = bench.trims[channel]
    for slicer in plant.TRIM_SLICERS:
        expected = plant.expected_trim(trim[slicer])
        dut._log.info("  channel %d slicer %s: code %d, plant %d, residual %.2f mV at that code, offset %.2f mV at 32",
                      channel, slicer, register[f"trim_{slicer}"], expected["code"], 1e3 * expected["residual_v"],
                      1e3 * trim[slicer]["offset_v"])
        check(register[f"trim_{slicer}"] == expected["code"] and register[f"range_{slicer}"] == expected["range"],
              f"channel {channel} slicer {slicer} lands on code {expected['code']}", dut._log)
    check(not register["silent"], "decisions arrived", dut._log)
    return register


def trim_counts_in_budget(bench, clocks, log):
    """Codes counted, each within its budget of word clocks."""
    releases = bench.loopback_releases
    gaps = [later - earlier for earlier, later in zip(releases, releases[1:])]
    longest = max(gaps, default=0) / WORD_CLOCK_PS
    log.info("  %d codes counted, longest code %.1f word clocks, trim %d word clocks", len(releases), longest, clocks)
    check(len(releases) <= 64 and longest <= TRIM_CODE_CLOCKS, "at most 64 codes of at most 16 word clocks", log)
    check(clocks <= TRIM_START_CLOCKS + TRIM_CODE_CLOCKS * len(releases) + TRIM_STOP_CLOCKS + 4,
          "the trim ends within its start, its codes and its stop", log)


def counted_codes(trim):
    """Codes (t, c) that the logic counts: both slicers step together until the later one lands."""
    searches = [plant.expected_trim(trim[slicer]) for slicer in plant.TRIM_SLICERS]
    length = max(len(search["counted"]) for search in searches)
    columns = [search["counted"] + [search["code"]] * (length - len(search["counted"])) for search in searches]
    return list(zip(*columns))


async def run_trim(dut, bench, channel):
    if bench.channel != channel:
        await bench.select_channel(channel)
    _, vref = good_codes(bench.plant.params)
    await bench.write_register(channel_register(channel, "vref"), vref)
    bench.loopback_counts.clear()
    bench.loopback_releases.clear()
    clocks = await bench.command(TRIM_ONLY)
    status = await bench.status()
    dut._log.info("case trim: channel %d, %d codes counted %s", channel, len(bench.loopback_counts),
                  bench.loopback_counts)
    return clocks, status


async def trim_both_channels(dut, name):
    params = corner(name)
    bench = SliceBench(dut, params, dut._log)
    bench.add_channel(plant.channel_parameters(params, "short"))
    await bench.start()
    results = []
    for channel in (0, 1):
        clocks, status = await run_trim(dut, bench, channel)
        check(not status["offset_fail"], f"channel {channel} trims without a flag", dut._log)
        check(bench.loopback_counts == counted_codes(bench.trims[channel]),
              f"channel {channel} counts the codes of the plant's search", dut._log)
        trim_counts_in_budget(bench, clocks, dut._log)
        results.append(await check_trim_result(dut, bench, channel))
        check((int(dut.trim_t.value), int(dut.trim_c.value)) == (results[-1]["trim_t"], results[-1]["trim_c"]),
              f"channel {channel} trim codes on the pins", dut._log)
    check_clean(bench, dut._log)


@cocotb.test()
async def trim_typical(dut):
    """Offset trim of both slicers on both channels at typical (V33, V34)"""
    await trim_both_channels(dut, "typical")


@cocotb.test()
async def trim_slow(dut):
    """Offset trim of both slicers on both channels at slow (V33, V34)"""
    await trim_both_channels(dut, "slow")


@cocotb.test()
async def trim_fast(dut):
    """Offset trim of both slicers on both channels at fast (V33, V34)"""
    await trim_both_channels(dut, "fast")


@cocotb.test()
async def trim_strobe_phases(dut):
    """Loopback strobe at eight phases across a strobe period against the word clock"""
    params = corner("typical")
    longest = []
    for step in range(8):
        edge_ps = 8_000 + step * 2 * plant.UI_PS / 8
        bench = SliceBench(dut, params, dut._log, loopback_edge_ps=edge_ps)
        await bench.start()
        clocks, status = await run_trim(dut, bench, 0)
        releases = bench.loopback_releases
        longest.append(max(later - earlier for earlier, later in zip(releases, releases[1:])) / WORD_CLOCK_PS)
        dut._log.info("case trim_strobe_phases: first edge %.0f ps after the loopback starts, longest code %.1f "
                      "word clocks", edge_ps, longest[-1])
        check(not status["offset_fail"], "no flag", dut._log)
        await check_trim_result(dut, bench, 0)
        trim_counts_in_budget(bench, clocks, dut._log)
        check_clean(bench, dut._log)
        bench.stop()
    dut._log.info("case trim_strobe_phases: longest code %.1f word clocks over the phases", max(longest))


@cocotb.test()
async def trim_without_strobe(dut):
    """No strobe reaches the receivers in the loopback: middle codes and the flag (V33)"""
    bench = SliceBench(dut, corner("typical"), dut._log)
    await bench.start()
    await run_trim(dut, bench, 0)
    before = await bench.trim_codes()
    check((before["trim_t"], before["trim_c"]) != (TRIM_MIDDLE, TRIM_MIDDLE), "a first trim leaves the middle",
          dut._log)

    bench.loopback_strobe = False
    clocks, status = await run_trim(dut, bench, 0)
    register = await bench.trim_codes()
    dut._log.info("case trim_without_strobe: %d word clocks, register %s", clocks, register)
    check(register["silent"] and status["offset_fail"], "no decisions raise the flag", dut._log)
    check((register["trim_t"], register["trim_c"]) == (TRIM_MIDDLE, TRIM_MIDDLE)
          and (int(dut.trim_t.value), int(dut.trim_c.value)) == (TRIM_MIDDLE, TRIM_MIDDLE),
          "both slicers keep the middle code", dut._log)
    check(len(bench.loopback_counts) == 1 and clocks <= TRIM_START_CLOCKS + TRIM_CODE_CLOCKS + TRIM_STOP_CLOCKS + 4,
          "the trim gives up after the first code's budget", dut._log)
    check_clean(bench, dut._log)


@cocotb.test()
async def trim_offset_beyond_range(dut):
    """Offsets of 40 mV either way, beyond the trim's reach: end codes and the flag"""
    params = copy.deepcopy(corner("typical"))
    long = params["slicer_trim"]["long"]
    long["t"]["offset_v"], long["c"]["offset_v"] = 0.040, -0.040
    bench = SliceBench(dut, params, dut._log)
    await bench.start()
    clocks, status = await run_trim(dut, bench, 0)
    register = await bench.trim_codes()
    dut._log.info("case trim_offset_beyond_range: %d word clocks, register %s", clocks, register)
    check((register["trim_t"], register["trim_c"]) == (0, 63) and register["range_t"] and register["range_c"],
          "slicer t at code 0 and slicer c at code 63, both flagged", dut._log)
    check(status["offset_fail"] and not register["silent"], "the range flag, not the silent one", dut._log)
    trim_counts_in_budget(bench, clocks, dut._log)
    await check_trim_result(dut, bench, 0)
    check_clean(bench, dut._log)


async def reset_pulse(dut, clocks):
    await FallingEdge(dut.clk)
    dut.reset_n.value = 0
    for _ in range(clocks):
        await FallingEdge(dut.clk)
    resting = {name: int(getattr(dut, name).value) for name in
               ("rx_select", "tx_en", "odt_en", "rx_en", "strobe_t", "strobe_c", "rx_reset", "trim_t", "trim_c",
                "busy")}
    dut.reset_n.value = 1
    return resting


@cocotb.test()
async def trim_reset(dut):
    """Reset in the middle of a count of the trim, then a trim that lands (V33)"""
    params = copy.deepcopy(corner("typical"))
    params["slicer_trim"]["long"]["t"]["offset_v"] = 0.012
    bench = SliceBench(dut, params, dut._log)
    await bench.start()
    _, vref = good_codes(params)
    await bench.write_register(channel_register(0, "vref"), vref)
    await bench.write_register(CONTROL, TRIM_ONLY)

    # Reset six codes in, while the divider is released
    while len(bench.loopback_counts) < 6 or dut.rx_reset.value:
        await RisingEdge(dut.clk)
    resting = await reset_pulse(dut, 3)
    dut._log.info("case trim_reset: pins in reset %s", resting)
    check(resting == {"rx_select": 0, "tx_en": 0, "odt_en": 1, "rx_en": 1, "strobe_t": 0x00, "strobe_c": 0xFF,
                      "rx_reset": 1, "trim_t": TRIM_MIDDLE, "trim_c": TRIM_MIDDLE, "busy": 0},
          "reset ends the loopback and hands rx_en and the strobe words back", dut._log)
    register = await bench.trim_codes()
    check((register["trim_t"], register["trim_c"]) == (TRIM_MIDDLE, TRIM_MIDDLE) and not register["silent"],
          "the trim registers return to the middle code", dut._log)

    await run_trim(dut, bench, 0)
    await check_trim_result(dut, bench, 0)
    check_clean(bench, dut._log)


def with_trim(params, channel, offset_t_v, offset_c_v):
    changed = copy.deepcopy(params)
    section = changed["slicer_trim"][channel]
    section["t"]["offset_v"], section["c"]["offset_v"] = offset_t_v, offset_c_v
    return changed


@cocotb.test()
async def trim_channel_switch(dut):
    """A channel switch loads the other channel's trim codes (V34)"""
    params = with_trim(corner("typical"), "short", -0.006, 0.009)
    bench = SliceBench(dut, params, dut._log)
    bench.add_channel(params)
    await bench.start()
    trims = []
    for channel in (0, 1):
        await run_trim(dut, bench, channel)
        register = await check_trim_result(dut, bench, channel)
        trims.append((register["trim_t"], register["trim_c"]))
    check(trims[0] != trims[1], f"the channels hold different trim codes {trims}", dut._log)

    for channel in (0, 1, 0, 1):
        await bench.select_channel(channel)
        applied = (int(dut.trim_t.value), int(dut.trim_c.value))
        dut._log.info("case trim_channel_switch: channel %d, trim pins %s", channel, applied)
        check(applied == trims[channel], f"channel {channel} trim codes applied after the switch", dut._log)
        for other in (0, 1):
            register = await bench.trim_codes(other)
            check((register["trim_t"], register["trim_c"]) == trims[other],
                  f"channel {other} trim register reads its own codes", dut._log)
    check_clean(bench, dut._log)


@cocotb.test()
async def trim_writes_refused(dut):
    """A channel switch, a Vref write and a TRIM register write during the trim (V15, V34)"""
    runs = []
    for disturbed in (False, True):
        bench = await two_channel_bench(dut, [20, 40, 41, 3])
        _, vref = good_codes(bench.plant.params)
        await bench.write_register(channel_register(0, "vref"), vref)
        trace, refused = [], []
        recorder = cocotb.start_soon(record_pins(dut, trace))
        await bench.write_register(CONTROL, TRIM_ONLY)
        if disturbed:
            # Write within the first count: a trim that lands one code from the middle ends after two.
            for _ in range(4):
                await RisingEdge(dut.clk)
            check(not bench.loopback_counts, "the writes fall within the trim's first count", dut._log)
            for address, value in ((CONTROL, 1), (channel_register(0, "vref"), 20), (TRIM_REGISTERS[0], 0x0505)):
                await bench.write_register(address, value)
                refused.append((address, (await bench.status())["refused"]))
                await bench.clear_refused()
        clocks = await bench.wait_idle()
        recorder.cancel()
        runs.append({"trace": trace, "trim": await bench.trim_codes(0), "select": await bench.read_register(CONTROL),
                     "vref": await bench.read_register(channel_register(0, "vref")), "refused": refused})
        dut._log.info("case trim_writes_refused: %s run, %d word clocks, trim %s", "disturbed" if disturbed
                      else "reference", clocks, runs[-1]["trim"])
        check_clean(bench, dut._log)
        bench.stop()
    reference, disturbed = runs
    check([flag for _, flag in disturbed["refused"]] == [True, True, False],
          "the switch and the Vref write refused and flagged, the read-only TRIM write ignored", dut._log)
    check(disturbed["trace"] == reference["trace"] and disturbed["trim"] == reference["trim"],
          f"the pins match the undisturbed trim on all {len(reference['trace'])} word clocks", dut._log)
    check(disturbed["select"] == 0 and disturbed["vref"] == reference["vref"], "channel 0 and its Vref kept",
          dut._log)


@cocotb.test()
async def controller_pins_pass_through(dut):
    """rx_en and the strobe words follow the controller outside the trim, the loopback's during it"""
    bench = SliceBench(dut, corner("typical"), dut._log)
    await bench.start()
    seen = []
    for rx_en, strobe_t, strobe_c in ((0, 0xAA, 0x55), (1, 0x00, 0xFF), (0, 0x5A, 0xC3), (1, 0xFF, 0x00)):
        await FallingEdge(dut.clk)
        dut.ctrl_rx_en.value, dut.ctrl_strobe_t.value, dut.ctrl_strobe_c.value = rx_en, strobe_t, strobe_c
        await Timer(1, "ns")
        pins = (int(dut.rx_en.value), int(dut.strobe_t.value), int(dut.strobe_c.value))
        seen.append(pins == (rx_en, strobe_t, strobe_c))
    check(all(seen), "each controller value reaches the pins at once", dut._log)

    # Controller pins that differ from the loopback's during a trim
    dut.ctrl_rx_en.value, dut.ctrl_strobe_t.value, dut.ctrl_strobe_c.value = 0, 0x0F, 0xF0
    await bench.write_register(CONTROL, TRIM_ONLY)
    while not dut.rx_select.value:
        await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    during = (int(dut.rx_en.value), int(dut.strobe_t.value), int(dut.strobe_c.value), int(dut.tx_en.value))
    await bench.wait_idle()
    await FallingEdge(dut.clk)
    after = (int(dut.rx_en.value), int(dut.strobe_t.value), int(dut.strobe_c.value), int(dut.tx_en.value))
    dut._log.info("case controller_pins_pass_through: during the trim %s, after it %s", during, after)
    check(during == (1, 0xAA, 0x55, 1), "the trim owns rx_en, the strobe words and tx_en", dut._log)
    check(after == (0, 0x0F, 0xF0, 0), "the controller's pins return after the trim", dut._log)
    check_clean(bench, dut._log)
