"""Lane simulation cost"""
import argparse
import dataclasses
import json
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from char import corner  # noqa: E402
from model import lane_bench, measure, spice  # noqa: E402
from model.lane_bench import LANE_SETTINGS, Settings  # noqa: E402

ROOT = spice.ROOT
ACTIVE = 10e-9
TOLERANCE = 3e-12
HSA = ("set ngbehavior=hsa",)

# calibration and strobe codes that the logic trained for the lane, which the timing run does not
# search again, with both slicers at the middle trim code
CODES = {
    "typical": {"pu": 18, "pd": 18, "dqs_t": 71, "dqs_c": 70, "trim_t": 32, "trim_c": 32},
    "slow": {"pu": 27, "pd": 29, "dqs_t": 23, "dqs_c": 23, "trim_t": 32, "trim_c": 32},
    "fast": {"pu": 10, "pd": 9, "dqs_t": 35, "dqs_c": 35, "trim_t": 32, "trim_c": 32},
}

FIRST = Settings(max_step=50e-12, options=("klu",), spiceinit=HSA, reader_drivers="full")
SETTINGS = {
    "first": FIRST,
    "tight": dataclasses.replace(FIRST, max_step=10e-12, options=("klu", "reltol=1e-4")),
    "skywaterpdk": dataclasses.replace(FIRST, spiceinit=spice.SPICEINIT),
    "bypass": dataclasses.replace(FIRST, options=("klu", "bypass=1")),
    "step_10ps": dataclasses.replace(FIRST, max_step=10e-12),
    "step_20ps": dataclasses.replace(FIRST, max_step=20e-12),
    "held_reader": dataclasses.replace(FIRST, reader_drivers="held"),
    "fewer_vectors": dataclasses.replace(FIRST, vectors="timing"),
    "print_step_1ps": dataclasses.replace(FIRST, print_step=1e-12),
    "lane": LANE_SETTINGS,
    "lane_step_10ps": dataclasses.replace(LANE_SETTINGS, max_step=10e-12),
    "lane_step_20ps": dataclasses.replace(LANE_SETTINGS, max_step=20e-12),
    "lane_tight_tol": dataclasses.replace(LANE_SETTINGS, options=("klu", "bypass=1", "reltol=1e-4")),
    "lane_step_10ps_no_bypass": dataclasses.replace(LANE_SETTINGS, max_step=10e-12, options=("klu",)),
    "lane_step_7ps": dataclasses.replace(LANE_SETTINGS, max_step=7e-12),
    "lane_step_8ps": dataclasses.replace(LANE_SETTINGS, max_step=8e-12),
    "lane_step_9ps": dataclasses.replace(LANE_SETTINGS, max_step=9e-12),
}
SIGNALS = {"clk_t": "v(xlane.xb_rx.clk_t)", "clk_c": "v(xlane.xb_rx.clk_c)", "reader_pad": "v(xlane.b_dq)"}
# ngspice's own timers read the wall clock, so the CPU split comes from /proc instead
CPU_TICKS_SCRIPT = """pid=$$
while [ "$pid" -gt 1 ]; do
  if [ "$(cat /proc/$pid/comm)" = ngspice ]; then
    echo "cpu_ticks_$1 = $(awk '{print $14 + $15}' /proc/$pid/stat)"
    exit 0
  fi
  pid=$(awk '{print $4}' /proc/$pid/stat)
done
echo "no ngspice above the shell" >&2
exit 1
"""
TICKS = ("setup", "checkpoint", "end")
TRANSIENT_TIME = re.compile(r"^Transient analysis time\s*=\s*(\S+)", re.M)
ELAPSED = re.compile(r"^Total elapsed time \(seconds\)\s*=\s*(\S+)", re.M)
ITERATIONS = re.compile(r"^Transient iterations\s*=\s*(\d+)", re.M)


def say(text):
    print(text, flush=True)


# an extracted output stage in place of the schematic's, or None
OUTPUT_STAGE = None


def with_subcircuit(text, name, replacement):
    """The netlist text with subcircuit name replaced by the one in replacement."""
    pattern = re.compile(rf"^\.subckt {name} .*?^\.ends {name}\s*$", re.M | re.S)
    found = pattern.findall(replacement)
    if len(found) != 1:
        raise ValueError(f"the replacement holds {len(found)} subcircuits named {name}, expected one")
    if len(pattern.findall(text)) != 1:
        raise ValueError(f"the netlist holds no single subcircuit named {name}")
    return pattern.sub(lambda _: found[0], text)


def lane_setup(folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "corner.spice"
    header.write_text(corner.header(name))
    netlist = spice.netlist_from(ROOT / "spice", folder / "cells.spice")
    if OUTPUT_STAGE is not None:
        netlist.write_text(with_subcircuit(netlist.read_text(), "output_stage", Path(OUTPUT_STAGE).read_text()))
    return lane_bench.Setup(header, netlist, folder, spice.header_vdd(header), name)


def lane_codes(folder, name):
    """Codes, transmit timing and receive levels of one corner, measured once and kept in codes.json."""
    path = folder / "codes.json"
    if path.exists():
        return json.loads(path.read_text())
    setup = lane_setup(folder, name)
    codes = dict(CODES[name])
    say(f"{name}: transmit timing, receive levels and Vref table for the timing runs")
    tx_offset, _, edge = lane_bench.transmit_timing(setup, codes["pu"], codes["pd"])
    zero, one = lane_bench.receive_levels(setup, codes["pu"], codes["pd"])
    table = lane_bench.vref_table(setup)
    codes["vref"] = lane_bench.pick_vref(table, (zero + one) / 2)
    found = {"codes": codes, "tx_offset": tx_offset, "edge": edge, "level_zero": zero,
             "level_one": one, "vref": float(table[codes["vref"]])}
    path.write_text(json.dumps(found, indent=1))
    return found


def edges(wave, vdd, pad_middle, start):
    """Rising and falling crossings after start, of the sampling clocks at vdd/2 and of the
    reader pad at the middle of its levels."""
    found = {}
    for signal, vector in SIGNALS.items():
        level = pad_middle if signal == "reader_pad" else vdd / 2
        for edge in ("rise", "fall"):
            times = measure.crossings(wave["time"], wave[vector], level, edge)
            found[f"{signal}_{edge}"] = times[times > start].tolist()
    return found


def edge_error(run, reference):
    """Largest edge time difference against the reference, per signal; raise when counts differ."""
    errors = {}
    for signal in SIGNALS:
        worst = 0.0
        for edge in ("rise", "fall"):
            ours, theirs = np.array(run[f"{signal}_{edge}"]), np.array(reference[f"{signal}_{edge}"])
            if ours.size != theirs.size:
                raise ValueError(f"{signal} has {ours.size} {edge} edges, the reference {theirs.size}")
            if ours.size:
                worst = max(worst, float(np.max(np.abs(ours - theirs))))
        errors[signal] = worst
    return errors


def run_setting(base, name, setting):
    found = lane_codes(base, name)
    folder = base / setting
    folder.mkdir(parents=True, exist_ok=True)
    setup = lane_setup(folder, name)
    settings = SETTINGS[setting]
    codes = found["codes"]
    release = found["tx_offset"] + lane_bench.WORD * measure.UI + 1e-9

    # The first words leave the writer at tx_offset, so the run is timed and compared from there.
    checkpoint = found["tx_offset"]
    dac = lane_bench.dac_start(setup, codes["vref"], found["vref"])
    text, stop = lane_bench.lane_deck(setup, codes, found["tx_offset"], found["edge"], release,
                                      dac, name="timing", settings=settings,
                                      stop=checkpoint + ACTIVE, checkpoint=checkpoint)
    text = with_cpu_ticks(text)
    (folder / "cpu_ticks.sh").write_text(CPU_TICKS_SCRIPT)
    deck = folder / "timing.sp"
    deck.write_text(text)

    # run and time the child alone
    say(f"{name} {setting}: {stop * 1e9:.1f} ns of transient, timed from {checkpoint * 1e9:.1f} ns, in {folder}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log_text = spice.run(deck, folder / "timing.log", spiceinit=settings.spiceinit)
    user = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    transient = TRANSIENT_TIME.findall(log_text)
    iterations = ITERATIONS.findall(log_text)
    if len(transient) != 2 or len(iterations) != 2:
        raise spice.SimulationError(f"{folder / 'timing.log'}: expected two transient times and "
                                    f"iteration counts, found {len(transient)} and {len(iterations)}")
    before_checkpoint, transient_s = (spice.finite(value, "transient time") for value in transient)
    if not 0 <= before_checkpoint < transient_s:
        raise spice.SimulationError(f"{folder / 'timing.log'}: transient times {transient} do not grow")

    ticks = lane_bench.figures(log_text, [f"cpu_ticks_{tick}" for tick in TICKS])
    hertz = os.sysconf("SC_CLK_TCK")
    setup_s, checkpoint_s, end_s = (ticks[f"cpu_ticks_{tick}"] / hertz for tick in TICKS)

    wave = measure.read_wrdata(folder / "timing.txt")
    result = {"setting": setting, "corner": name, "settings": dataclasses.asdict(settings),
              "user_s": user, "transient_s": transient_s, "setup_s": setup_s, "split": "measured",
              "cpu_s": end_s, "transient_s_per_ns": (end_s - checkpoint_s) / (ACTIVE * 1e9),
              "iterations": int(iterations[-1]) - int(iterations[0]),
              "edges": edges(wave, setup.vdd, (found["level_zero"] + found["level_one"]) / 2,
                             checkpoint)}
    (folder / "timing.json").write_text(json.dumps(result, indent=1))
    show(result, base)
    return result


def with_cpu_ticks(text):
    """The deck with the ngspice process's CPU ticks printed after set-up, at the checkpoint and at the end."""
    marks = (("save ", "setup", "before"), ("rusage trantime traniter", "checkpoint", "after"),
             ("rusage all", "end", "after"))
    lines = text.splitlines()
    for start, tick, where in marks:
        found = [index for index, line in enumerate(lines) if line.startswith(start)]
        if len(found) != 1:
            raise ValueError(f"lane deck has {len(found)} lines starting {start!r}, expected one")
        lines.insert(found[0] + (where == "after"), f"shell sh cpu_ticks.sh {tick}")
    return "\n".join(lines) + "\n"


def scaled_split(result, log_text):
    """Set-up and transient CPU of a run made before the /proc ticks, apportioned by the run's
    CPU share of the wall clock that ngspice's timers read."""
    transient = [float(value) for value in TRANSIENT_TIME.findall(log_text)]
    elapsed = [float(value) for value in ELAPSED.findall(log_text)]
    share = result["user_s"] / elapsed[-1]
    timed = (transient[-1] - transient[0]) * share
    return result["user_s"] - transient[-1] * share, timed / (ACTIVE * 1e9)


def show(result, base):
    say(f"  CPU {result['cpu_s']:.1f} s: set-up {result['setup_s']:.1f} s, "
        f"transient {result['cpu_s'] - result['setup_s']:.1f} s, {result['transient_s_per_ns']:.2f} s/ns and "
        f"{result['iterations']} iterations over the timed 10 ns")
    for signal in SIGNALS:
        rising = result["edges"][f"{signal}_rise"]
        say(f"  {signal} rising at " + " ".join(f"{time * 1e9:.4f}" for time in rising) + " ns")
    reference = base / "tight" / "timing.json"
    if result["setting"] != "tight" and reference.exists():
        errors = edge_error(result["edges"], json.loads(reference.read_text())["edges"])
        say("  edge error against tight: "
            + ", ".join(f"{signal} {value * 1e12:.2f} ps" for signal, value in errors.items()))


def compared(result, path):
    """Largest edge difference against the run in path, as table text."""
    if not path.exists():
        return "no run"
    try:
        errors = edge_error(result["edges"], json.loads(path.read_text())["edges"])
    except ValueError as failure:
        return str(failure)
    return f"{max(errors.values()) * 1e12:.1f}"


def table(work):
    """Markdown rows of every timing run found under work."""
    rows = ["| Setting | Corner | Set-up (s) | Transient (s/ns) | CPU split | Iterations "
            "| Edge error (ps) | Against first (ps) |",
            "|---|---|---|---|---|---|---|---|"]
    for path in sorted(work.glob("*/*/timing.json")):
        result = json.loads(path.read_text())
        if result.get("split") != "measured":
            result["setup_s"], result["transient_s_per_ns"] = scaled_split(
                result, (path.parent / "timing.log").read_text())
            result["split"] = "scaled"
        setting = result["setting"]
        error = "reference" if setting == "tight" else compared(result, path.parent.parent / "tight" / "timing.json")
        change = "" if setting == "first" else compared(result, path.parent.parent / "first" / "timing.json")
        rows.append(f"| {setting} | {result['corner']} | {result['setup_s']:.0f} | "
                    f"{result['transient_s_per_ns']:.2f} | {result['split']} | {result['iterations']} | {error} | {change} |")
    return "\n".join(rows)


def main():
    parser = argparse.ArgumentParser(description="CPU time and edges of a 10 ns lane run")
    parser.add_argument("--corner", default="typical", choices=sorted(CODES))
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "lane_timing")
    parser.add_argument("--table", action="store_true", help="print the table of every run so far")
    parser.add_argument("--output-stage", type=Path,
                        help="an extracted output stage netlist to simulate in place of the schematic's")
    parser.add_argument("settings", nargs="*", help=f"any of {', '.join(SETTINGS)}")
    args = parser.parse_args()
    if args.table:
        say(table(args.work))
        return
    unknown = [name for name in args.settings if name not in SETTINGS]
    if unknown or not args.settings:
        parser.error(f"name settings from {', '.join(SETTINGS)}; unknown: {', '.join(unknown) or 'none'}")
    global OUTPUT_STAGE
    OUTPUT_STAGE = args.output_stage
    for setting in args.settings:
        run_setting(args.work / args.corner, args.corner, setting)
    spice.print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, FileNotFoundError) as failure:
        print(f"lane timing failed: {failure}", file=sys.stderr)
        sys.exit(1)
