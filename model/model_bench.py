"""Model testbench"""
import argparse
import json
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import blocks, lane_bench, link, measure, spice  # noqa: E402
from model.measure import UI  # noqa: E402

ROOT = spice.ROOT
CHANNELS = {"long": "channel_long", "short": "channel_short"}
ZQ_OHM = 180.0
BENCH_LOAD_OHM = 45.0
CHECK_TOLERANCE = 20e-12
CLOCK_BITS = [1, 0] * 64
say = blocks.say


@dataclass
class Corner:
    """Everything the model measured and trained at one corner or sample."""
    parameters: dict
    eyes: dict
    pulses: dict
    training: dict
    margins: dict
    instants: dict
    seconds: dict


PLANT_LISTS = {"pullup_ohm": 36, "pulldown_ohm": 36, "vref_v": 64, "strobe_t_ps": 256, "strobe_c_ps": 256,
               "window_ps": 2}
PLANT_NUMBERS = ("vddq", "ui_ps", "zq_ohm", "lower_threshold_v", "upper_threshold_v", "comparator_decision_ns",
                 "eye_low_v", "eye_high_v", "data_skew_ps")


def check_plant(parameters):
    """Raise unless the corner parameter file carries every shared key in its shape."""
    if not isinstance(parameters.get("corner"), str):
        raise ValueError("corner parameter file lacks its corner name")
    for key in PLANT_NUMBERS:
        value = parameters.get(key)
        if not isinstance(value, (int, float)) or not np.isfinite(value):
            raise ValueError(f"corner parameter file: {key} is {value!r}, not a finite number")
    for key, length in PLANT_LISTS.items():
        values = np.asarray(parameters.get(key, []), dtype=float)
        if values.shape != (length,) or not np.all(np.isfinite(values)):
            raise ValueError(f"corner parameter file: {key} needs {length} finite numbers")
    if not parameters["lower_threshold_v"] < parameters["upper_threshold_v"]:
        raise ValueError("corner parameter file: lower threshold is not below the upper one")
    return parameters


def spiceinit(work, seed=None):
    """Share the kit's binned models between instances, as the lane does, and seed mismatch."""
    lines = ["set ngbehavior=hsa", "set skywaterpdk"]
    if seed is not None:
        lines.append(f"set rndseed={int(seed)}")
    (Path(work) / ".spiceinit").write_text("\n".join(lines) + "\n")


def clock_pattern(pulses):
    """Single-ended swing, common level and 20-80% rise time of a 1010 pattern at the receiver pad."""
    wave = link.prbs_wave(pulses, CLOCK_BITS, [np.zeros(len(CLOCK_BITS))] * len(pulses.aggressors))
    low, high = float(wave.min()), float(wave.max())
    samples = int(round(2 * UI / link.STEP))
    cycle = np.roll(wave, -int(np.argmin(wave[:samples])))[:samples]
    twenty = link.crossing(cycle, low + 0.2 * (high - low))
    eighty = link.crossing(cycle, low + 0.8 * (high - low))
    return high - low, (high + low) / 2, eighty - twenty


def trained_view(eye, slicers, skew, training, vref_table):
    """Sampling instants, thresholds, edges and margins of both slicers at the trained codes."""
    codes = {"t": training.dqs_code_t, "c": training.dqs_code_c}
    vref = vref_table[training.vref_code]
    view = {}
    for line, slicer in slicers.items():
        instant = link.instant(slicer, codes[line], skew)
        threshold = vref + slicer.offset
        zero, one = link.line_eye(eye, line).bounds(instant)
        try:
            left, right = link.line_eye(eye, line).edges(instant, threshold)
            margin = link.margin_ui(instant, left, right)
        except ValueError:
            left = right = instant
            margin = -1.0
        view[line] = {"instant": instant, "threshold": threshold, "zero": zero, "one": one,
                      "left": left, "right": right, "margin": margin}
    return view


def eye_keys(view, slicers, mask=0.0):
    """Vref range and sampling window that read right on both slicers, each clearing the mask."""
    low = max(view[line]["zero"] - slicers[line].offset for line in view) + mask
    high = min(view[line]["one"] - slicers[line].offset for line in view) - mask
    left = max(view[line]["left"] - UI * np.floor(view[line]["instant"] / UI) for line in view)
    right = min(view[line]["right"] - UI * np.floor(view[line]["instant"] / UI) for line in view)
    return {"eye_low_v": low, "eye_high_v": high, "window_ps": [left * 1e12, right * 1e12]}


def _replicas_to_strobe(bench, path, seconds):
    """Replicas, comparators and calibration, the driver at the calibrated codes, Vref levels, the
    channels and the strobe lines, in this order, each needing what came before."""
    vdd = bench.vdd

    # replicas, reference and comparators
    say("replicas: resistance at VDDQ/2 against code")
    (pullup, pulldown), seconds["replicas"] = blocks.replicas(bench)
    say("comparators: trips and decision time for 1 mV")
    trips, seconds["comparators"] = blocks.comparators(bench)
    pu_code, pd_code, zq_cycles, zq_flags = link.zq_calibration(
        pullup, pulldown, vdd, trips["lower_trip_v"], trips["upper_trip_v"], ZQ_OHM)
    say(f"  pu_code {pu_code}, pd_code {pd_code}, {zq_cycles} word clocks, "
        f"flags {', '.join(k for k, v in zq_flags.items() if v) or 'none'}")

    # driver at the calibrated codes
    say("driver: serializer, predriver and output stage into 45 ohm and 200 fF")
    driver, seconds["driver"] = blocks.driver(bench, pu_code, pd_code)
    pulldown_ohm = BENCH_LOAD_OHM * driver["driver_low_v"] / (vdd - driver["driver_low_v"])
    source_ohm = (pulldown_ohm + pullup[pu_code] / 4) / 2
    termination_ohm = pullup[pu_code] / 4
    transmit = link.Transmit.from_driver(driver)
    say(f"  source {source_ohm:.2f} ohm, termination {termination_ohm:.2f} ohm, edges {transmit.rise_edge * 1e12:.1f} "
        f"ps rising and {transmit.fall_edge * 1e12:.1f} ps falling")
    say(f"  launch after DQ's mean, even / odd bit: rising {transmit.dq_rise[0] * 1e12:+.1f} / "
        f"{transmit.dq_rise[1] * 1e12:+.1f} ps, falling {transmit.dq_fall[0] * 1e12:+.1f} / "
        f"{transmit.dq_fall[1] * 1e12:+.1f} ps, DQS rising {transmit.dqs_rise * 1e12:+.1f} ps, "
        f"falling {transmit.dqs_fall * 1e12:+.1f} ps")

    # Vref
    say("vref_dac: levels of 64 codes")
    vref_table, seconds["vref"] = blocks.vref_levels(bench)

    # channels
    pulses = {}
    for name, subcircuit in CHANNELS.items():
        say(f"channel {name}: step responses of the victim, both aggressors and the strobe pair")
        pulses[name], seconds[f"channel_{name}"] = link.channel_pulses(
            bench.run, subcircuit, vdd, source_ohm, termination_ohm, transmit, bench.work)

    # strobe lines, driven like the long channel's strobe at the pad
    swing, common, rise = clock_pattern(pulses["long"])
    stimulus = blocks.StrobeStimulus(common, swing, rise / 0.6 * 1e12)
    say(f"strobe: DQS at the pad {swing * 1e3:.0f} mV single-ended about {common:.3f} V, "
        f"{stimulus.edge_ps:.0f} ps edges")
    strobe = blocks.strobe_tables(bench, stimulus, path)
    return {"pullup": pullup, "pulldown": pulldown, "trips": trips, "pu_code": pu_code, "pd_code": pd_code,
            "zq_cycles": zq_cycles, "zq_flags": zq_flags, "driver": driver, "vref_table": vref_table,
            "pulses": pulses, "strobe": strobe}


def measure_corner(header, netlist, work, corner, seed=None, path=blocks.TWO_LINES):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    spiceinit(work, seed)
    bench = blocks.Bench(Path(header), Path(netlist), work, spice.header_vdd(header))
    vdd = bench.vdd
    seconds = {}

    # The slicer deck needs no other result, so it runs beside the chain from the replicas to the
    # strobe lines. Each deck is the one that a serial run makes, and only the wall time changes.
    with ThreadPoolExecutor(2) as pool:
        say("slicers: offsets and aperture, beside the decks that follow")
        slicer_run = pool.submit(blocks.slicers, bench)
        chain = _replicas_to_strobe(bench, path, seconds)
        slicer, seconds["slicers"] = slicer_run.result()
    pullup, pulldown, trips, driver = chain["pullup"], chain["pulldown"], chain["trips"], chain["driver"]
    pu_code, pd_code, zq_cycles, zq_flags = (chain[key] for key in ("pu_code", "pd_code", "zq_cycles", "zq_flags"))
    vref_table, pulses, strobe = chain["vref_table"], chain["pulses"], chain["strobe"]
    seconds["strobe"] = strobe["seconds"]
    # The strobe decks drive DQS at exactly 50% duty, so clk_c's instants move by the channel's own
    # departure from it at the reader's pad.
    slicers = {name: {"t": link.Slicer(strobe["tables"]["t"], slicer["even_offset_v"]),
                      "c": link.Slicer(strobe["tables"]["c"] + pulses[name].duty_shift, slicer["odd_offset_v"])}
               for name in CHANNELS}

    # eyes, and training on the untrimmed slicers for the Vref that each channel trims at
    eyes, training, margins, views = {}, {}, {}, {}
    for name in CHANNELS:
        eyes[name] = link.channel_eye(pulses[name], slicer["aperture_ps"] * 1e-12, slicer["sensitivity_v"])
        training[name] = link.train(eyes[name], slicers[name], pulses[name].data_skew, vref_table, path.shared_code)

    # Trim each channel's slicers at its trained Vref, side by side where the codes differ. Only
    # the nominal run measures the trim's weight, which the plant needs.
    runs = {}
    with ThreadPoolExecutor(len(CHANNELS)) as pool:
        for name in CHANNELS:
            code = training[name].vref_code
            if code not in runs:
                say(f"slicers: offset trim at Vref code {code} ({vref_table[code]:.4f} V)")
                runs[code] = (name, pool.submit(blocks.slicer_trim, bench, vref_table[code], full=seed is None,
                                                name=f"trim_{name}"))
    trimmed = {}
    for code, (name, run) in runs.items():
        trimmed[code], seconds[f"trim_{name}"] = run.result()

    # train again on the residual offsets, as the logic does
    trims = {}
    for name in CHANNELS:
        trims[name] = trimmed[training[name].vref_code]
        for line in blocks.LINES:
            slicers[name][line] = link.Slicer(slicers[name][line].table, trims[name][line]["residual_v"])
        skew = pulses[name].data_skew
        training[name] = link.train(eyes[name], slicers[name], skew, vref_table, path.shared_code)
        views[name] = trained_view(eyes[name], slicers[name], skew, training[name], vref_table)
        margins[name] = min(views[name][line]["margin"] for line in blocks.LINES)

    long = training["long"]
    parameters = {
        "corner": corner, "vddq": vdd, "ui_ps": UI * 1e12, "zq_ohm": ZQ_OHM,
        "pullup_ohm": list(map(float, pullup)), "pulldown_ohm": list(map(float, pulldown)),
        "lower_threshold_v": trips["lower_trip_v"], "upper_threshold_v": trips["upper_trip_v"],
        "comparator_decision_ns": max(trips["decision_rise_ns"], trips["decision_fall_ns"]),
        "vref_v": vref_table,
        **eye_keys(views["long"], slicers["long"], slicer["sensitivity_v"]),
        "strobe_t_ps": list(map(float, slicers["long"]["t"].table * 1e12)),
        "strobe_c_ps": list(map(float, slicers["long"]["c"].table * 1e12)),
        "data_skew_ps": pulses["long"].data_skew * 1e12,
        "slicer_offset_v": [slicer["even_offset_v"], slicer["odd_offset_v"]],
        "slicer_trim": {name: {line: {key: trims[name][line][key] for key in ("offset_v", "step_low_v", "step_high_v")}
                               for line in blocks.LINES} for name in CHANNELS} if seed is None else {},
        "trim_codes": {name: {line: trims[name][line]["code"] for line in blocks.LINES} for name in CHANNELS},
        "trim_residual_v": {name: {line: trims[name][line]["residual_v"] for line in blocks.LINES}
                            for name in CHANNELS},
        "slicer_aperture_ps": slicer["aperture_ps"],
        "slicer_sensitivity_v": slicer["sensitivity_v"],
        "dqs_duty_shift_ps": {name: pulses[name].duty_shift * 1e12 for name in CHANNELS},
        "driver": driver,
        "model_codes": {"pu_code": pu_code, "pd_code": pd_code, "vref_code": long.vref_code,
                        "dqs_code_t": long.dqs_code_t, "dqs_code_c": long.dqs_code_c,
                        "zq_cycles": zq_cycles, "flags": {**zq_flags, **long.flags}},
        "short": {**eye_keys(views["short"], slicers["short"], slicer["sensitivity_v"]),
                  "data_skew_ps": pulses["short"].data_skew * 1e12,
                  "vref_code": training["short"].vref_code, "dqs_code_t": training["short"].dqs_code_t,
                  "dqs_code_c": training["short"].dqs_code_c},
    }
    extra = {"strobe": strobe, "slicer": slicer, "slicers": slicers, "zq_cycles": zq_cycles, "zq_flags": zq_flags,
             "trips": trips, "views": views}
    result = Corner(parameters, eyes, pulses, training, margins, views, seconds)
    result.extra = extra
    return result


def training_trace(result, channel="long"):
    """Passing codes at the trained settings, for the training trace plot."""
    eyes = result.eyes[channel]
    training = result.training[channel]
    skew = result.pulses[channel].data_skew
    slicers = result.extra["slicers"][channel]
    vref_table = result.parameters["vref_v"]
    vref = vref_table[training.vref_code]
    codes = {"t": training.dqs_code_t, "c": training.dqs_code_c}
    strobe = {line: [bool(link.line_eye(eyes, line).is_open(link.instant(slicer, code, skew), vref + slicer.offset))
                     for code in range(len(slicer.table))] for line, slicer in slicers.items()}
    levels = [bool(all(link.line_eye(eyes, line).is_open(link.instant(slicer, codes[line], skew), level + slicer.offset)
                       for line, slicer in slicers.items())) for level in vref_table]
    return {"channel": channel, "strobe_pass": strobe, "vref_pass": levels, "vref_code": training.vref_code,
            "dqs_code_t": training.dqs_code_t, "dqs_code_c": training.dqs_code_c}


def write_traces(result, work):
    """Eyes of both slicers, bathtub inputs and training trace of the long channel, for doc plots."""
    eyes = result.eyes["long"]
    np.savez(Path(work) / "eye_long.npz", phase=eyes["t"].phase, mask=eyes["t"].mask,
             **{f"worst_{rail}_{line}": getattr(eyes[line], f"worst_{rail}") for line in blocks.LINES
                for rail in ("one", "zero")})
    views = {line: {key: float(value) for key, value in view.items()}
             for line, view in result.instants["long"].items()}
    trace = training_trace(result)
    trace["views"] = views
    (Path(work) / "training_long.json").write_text(json.dumps(trace))


def lane_pattern():
    """The lane's DQ burst, its first and last compared bit, and both aggressors' patterns."""
    bits, first, last = lane_bench.stream()
    aggressors = [measure.prbs7(len(bits), seed) for seed in lane_bench.AGGRESSOR_SEEDS]
    return bits, first, last, aggressors


def line_instants(result, channel, codes=None):
    """Each slicer's sampling instant as a phase from the bit start: at the model's own trained
    codes, or at codes (dqs_t, dqs_c) that the logic trained."""
    if codes is None:
        return {line: float(np.mod(measure.check_values(result.instants[channel][line]["instant"],
                                                        f"{line} instant"), UI))
                for line in blocks.LINES}
    skew = result.pulses[channel].data_skew
    slicers = result.extra["slicers"][channel]
    return {line: float(np.mod(link.instant(slicers[line], codes[f"dqs_{line}"], skew), UI))
            for line in blocks.LINES}


def prbs_figures(result, channel="long", codes=None):
    """Model eye on the compared bits of the lane's burst at the receiver pad: height (V) at the
    sampling instants, width (UI) at Vref, and each slicer's instant and distance from the middle
    of the open run (s). codes holds the logic's dqs_t, dqs_c and vref; without it the model's own
    training is used."""
    bits, first, last, aggressors = lane_pattern()
    pulses = result.pulses[channel]
    wave = measure.check_values(link.burst_wave(pulses, bits, aggressors), "model burst wave")
    samples = int(round(UI / link.STEP))
    compared = wave[first * samples:]
    if len(compared) < (last - first + 16) * samples:
        raise ValueError("the model's burst wave ends before the compared bits reach the pad")
    code = result.training[channel].vref_code if codes is None else codes["vref"]
    if not 0 <= code < len(result.parameters["vref_v"]):
        raise IndexError(f"vref code {code} lies outside the table")
    vref = result.parameters["vref_v"][code]
    instants = line_instants(result, channel, codes)
    height, width, middle = link.prbs_eye(compared, bits[first:last], pulses.bit_start,
                                          tuple(instants[line] for line in blocks.LINES), vref)
    offsets = {line: (measure.offset_from_centre(instants[line], middle) if np.isfinite(middle) else float("nan"))
               for line in blocks.LINES}
    return {"height": height, "width": width, "vref": vref, "middle": middle, "instants": instants,
            "offsets": offsets}


def report(result):
    parameters, extra = result.parameters, result.extra
    strobe = extra["strobe"]
    codes = parameters["model_codes"]

    # strobe path
    for line in blocks.LINES:
        table = strobe["tables"][line] * 1e12
        say(f"strobe_{line}: {table[0]:.1f} ps at code 0 to {table[-1]:.1f} ps at code 255, "
            f"largest step {np.max(np.abs(np.diff(table))):.1f} ps")
        for code, error in strobe["checks"].items():
            say(f"  table against a direct run at code {code}: {error[line] * 1e12:+.1f} ps")
    for node, error in strobe["receiver_duty_error"].items():
        say(f"{node}_receiver_duty_error_ps = {error * 1e12:.1f}")
    spacing = (strobe["tables"]["c"] - strobe["tables"]["t"]) * 1e12
    say(f"strobe_delay_duty_error_ps = {spacing[np.argmax(np.abs(spacing))]:.1f}"
        " (clk_c against clk_t, less one UI, worst code)")

    # Vref
    levels = np.array(parameters["vref_v"])
    say(f"vref_dac: {levels[0]:.4f} V to {levels[-1]:.4f} V")
    say("vref_levels_v: " + " ".join(f"{level:.4f}" for level in levels))
    say(f"vref_max_step_mv = {np.max(np.diff(levels)) * 1e3:.2f}")

    # comparators, slicers, driver
    say(f"lower_threshold_v = {parameters['lower_threshold_v']:.5f}")
    say(f"upper_threshold_v = {parameters['upper_threshold_v']:.5f}")
    say(f"comparator_decision_ns = {parameters['comparator_decision_ns']:.2f}")
    say(f"slicer_offset_even_mv = {parameters['slicer_offset_v'][0] * 1e3:.2f}")
    say(f"slicer_offset_odd_mv = {parameters['slicer_offset_v'][1] * 1e3:.2f}")
    say(f"slicer_aperture_ps = {parameters['slicer_aperture_ps']:.1f}")
    for name in CHANNELS:
        for line in blocks.LINES:
            residual = parameters["trim_residual_v"][name][line] * 1e3
            say(f"trim_code_{name}_{line} = {parameters['trim_codes'][name][line]}")
            say(f"trim_residual_{name}_{line}_mv = {residual:.3f}")
    residuals = [abs(value) for channel in parameters["trim_residual_v"].values() for value in channel.values()]
    say(f"trim_residual_mv = {max(residuals) * 1e3:.3f} (largest of both slicers on both channels)")
    say(f"slicer_sensitivity_mv = {parameters['slicer_sensitivity_v'] * 1e3:.2f} (mask half-height about Vref)")
    for name, shift in parameters["dqs_duty_shift_ps"].items():
        say(f"dqs_duty_shift_{name}_ps = {shift:.1f} (falling crossing at the reader's pad after one UI)")
    for key, value in parameters["driver"].items():
        say(f"{key} = {value:.4g}")
    say(f"pu_code = {codes['pu_code']}")
    say(f"pd_code = {codes['pd_code']}")

    # each channel
    for name in CHANNELS:
        training = result.training[name]
        say(f"{name} channel: data_skew_ps {result.pulses[name].data_skew * 1e12:.1f}, "
            f"vref_code {training.vref_code}, dqs_code_t {training.dqs_code_t}, "
            f"dqs_code_c {training.dqs_code_c}, flags {training.flags or 'none'}")
        for line, clock in blocks.CLOCKS.items():
            view = result.instants[name][line]
            phase = view["instant"] - UI * np.floor(view["instant"] / UI)
            centre = (view["left"] + view["right"]) / 2 - view["instant"] + phase
            say(f"  {clock}: sampling instant {phase * 1e12:.1f} ps from the bit start, "
                f"{(phase - centre) * 1e12:+.1f} ps from the centre of its window; window "
                f"{(view['left'] - view['instant'] + phase) * 1e12:.1f} to "
                f"{(view['right'] - view['instant'] + phase) * 1e12:.1f} ps at {view['threshold']:.4f} V; "
                f"eye {view['zero']:.4f} to {view['one']:.4f} V; margin {view['margin']:.3f} UI")


def main():
    parser = argparse.ArgumentParser(description="Cedova link model at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    args = parser.parse_args()

    # set-up, from signoff or from the project
    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        seed = os.environ.get("SIGNOFF_SEED")
        if seed is not None and "MC_MM_SWITCH=1" not in header.read_text():
            seed = None
    else:
        from char import corner
        work = ROOT / "runs" / "model" / args.corner
        work.mkdir(parents=True, exist_ok=True)
        header = work / "corner.spice"
        header.write_text(corner.header(args.corner))
        netlist = spice.netlist_from(ROOT / "spice", work / "cells.spice")
        seed = None
    say(f"model at {args.corner}" + (f", mismatch seed {seed}" if seed else "") + f", runs in {work}")

    result = measure_corner(header, netlist, work, args.corner, seed)
    (work / "plant.json").write_text(json.dumps(check_plant(result.parameters), indent=1))
    write_traces(result, work)
    report(result)
    prbs = prbs_figures(result)
    say(f"prbs_eye_height_mv = {prbs['height'] * 1e3:.1f} (model, lane pattern, long channel)")
    say(f"prbs_eye_width_ui = {prbs['width']:.3f} (model, lane pattern, long channel)")

    # A table that a direct run contradicts would train on delays the line does not have.
    checks = result.extra["strobe"]["checks"]
    worst = max(abs(error) for errors in checks.values() for error in errors.values())
    say(f"strobe_table_check_ps = {worst * 1e12:.1f}")

    # CPU time
    for deck, seconds in result.seconds.items():
        say(f"cpu_{deck}_s = {seconds:.1f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"cpu_python_s = {own.ru_utime + own.ru_stime:.1f}")
    say(f"cpu_total_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")

    if worst > CHECK_TOLERANCE:
        raise ValueError(f"the strobe table is {worst * 1e12:.0f} ps off a direct run at code "
                         f"{blocks.CHECK_CODE}, so the line does not delay as its coarse taps and fine settings add up")
    # The margin is a centred eye width: twice the nearer 1e-12 point's distance from the instant.
    for name in CHANNELS:
        say(f"{name} channel margin: twice the smaller distance from the trained instant to the 1e-12 "
            f"points, worse slicer, a centred eye width; one-sided {result.margins[name] / 2:.4f} UI "
            f"or {result.margins[name] / 2 * UI * 1e12:.1f} ps")
        say(f"margin_{name}_ui = {result.margins[name]:.4f}")
    say(f"zq_cycles = {result.extra['zq_cycles']}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, FileNotFoundError, KeyError) as failure:
        print(f"model failed: {failure}", file=sys.stderr)
        sys.exit(1)
