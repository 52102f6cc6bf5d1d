#!/usr/bin/env python3
"""Deserializer rotation after a static release"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from char import corner  # noqa: E402
from model import measure, plant, spice  # noqa: E402

UI = measure.UI
PERIOD = 2 * UI
EDGE = 50e-12
SOURCE_OHM = 50
FIRST_EDGE = 12e-9
FLUSH_CYCLES = (-7, -6, -5)
CYCLES = 40
SEED = 5


def say(text):
    print(text, flush=True)


def clock(line, vdd):
    """clk_t or clk_c of three flush cycles, a static gap and a running strobe from cycle 0.

    Static, clk_t is low and clk_c high, as the strobe receivers give them with DQS_t low."""
    offset = 0.0 if line == "t" else UI
    level = 0.0 if line == "t" else vdd
    points = [(0.0, level)]
    for cycle in list(FLUSH_CYCLES) + list(range(CYCLES)):
        rise = FIRST_EDGE + cycle * PERIOD + offset
        if line == "c" and cycle in (FLUSH_CYCLES[0], 0):
            points += [(rise - UI, vdd), (rise - UI + EDGE, 0.0)]
        points += [(rise, 0.0), (rise + EDGE, vdd)]
        if not (line == "c" and cycle == FLUSH_CYCLES[-1]):
            points += [(rise + UI, vdd), (rise + UI + EDGE, 0.0)]
    return points


def slicer_output(bits, line, vdd):
    """Bit 2k after clk_t edge k, bit 2k+1 after clk_c edge k, 100 ps after the edge as a slicer
    would give it, high before the burst as DQ was."""
    points = [(0.0, vdd)]
    for cycle in range(CYCLES):
        bit = bits[2 * cycle + (line == "c")]
        at = FIRST_EDGE + cycle * PERIOD + (0.0 if line == "t" else UI) + 100e-12
        points += [(at, points[-1][1]), (at + EDGE, vdd * bit)]
    return points


def deck(header, netlist, bits, release, vdd):
    stop = FIRST_EDGE + CYCLES * PERIOD
    lines = [
        "* Deserializer rotation after a static release",
        f".include {header}",
        f".include {netlist}",
        f"vsupply vdd 0 pwl(0 0 1n {vdd})",
        f"vclk_t clk_t_source 0 {spice.pwl(clock('t', vdd))}",
        f"rclk_t clk_t_source clk_t {SOURCE_OHM}",
        f"vclk_c clk_c_source 0 {spice.pwl(clock('c', vdd))}",
        f"rclk_c clk_c_source clk_c {SOURCE_OHM}",
        f"veven even_source 0 {spice.pwl(slicer_output(bits, 't', vdd))}",
        f"reven even_source even {SOURCE_OHM}",
        f"vodd odd_source 0 {spice.pwl(slicer_output(bits, 'c', vdd))}",
        f"rodd odd_source odd {SOURCE_OHM}",
        f"vreset reset_source 0 pwl(0 {vdd} {release:.4e} {vdd} {release + EDGE:.4e} 0)",
        f"rreset reset_source rx_reset {SOURCE_OHM}",
        "xdes even odd clk_t clk_c rx_reset d0 d1 d2 d3 d4 d5 d6 d7 rx_clk vdd 0 deserializer",

        # load each output with one minimum inverter, as a FIFO input
        *[f"xload{k} d{k} load{k} vdd 0 deserializer_load" for k in range(8)],
        "xload_clk rx_clk load_clk vdd 0 deserializer_load",
        ".subckt deserializer_load a y vdd vss",
        "xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42",
        "xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26",
        ".ends deserializer_load",
        ".control",
        "set num_threads=1",
        f"tran 5p {stop:.4e} 0 10p uic",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata rotation.txt v(clk_t) v(clk_c) v(rx_clk) v(xdes.rst) v(xdes.count_a) v(xdes.gck) "
        + " ".join(f"v(d{k})" for k in range(8)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def word_start(bits, word):
    """Cycle whose bits begin the word, None unless exactly one cycle matches."""
    padded = {index: bit for index, bit in enumerate(bits)}
    matches = [start for start in range(-1, CYCLES - 3)
               if all(padded.get(2 * start + i, 1) == word[i] for i in range(8))]
    return matches[0] if len(matches) == 1 else None


def run(name):
    work = ROOT / "runs" / "deserializer_rotation" / name
    work.mkdir(parents=True, exist_ok=True)
    header = work / "corner.spice"
    header.write_text(corner.header(name))
    netlist = spice.netlist_from(ROOT / "spice", work / "cells.spice")
    vdd = spice.header_vdd(header)
    bits = list(np.random.default_rng(SEED).integers(0, 2, 2 * CYCLES))
    release = FIRST_EDGE - 2 * PERIOD
    path = work / "rotation.sp"
    path.write_text(deck(header, netlist, bits, release, vdd))
    say(f"{name}: deserializer alone, reset released {(FIRST_EDGE - release) * 1e9:.2f} ns before the first edge")
    spice.run(path, work / "rotation.log")
    wave = measure.read_wrdata(work / "rotation.txt")
    time = wave["time"]

    # cycles of the retimed reset, first capture and first rx_clk rise
    t_edges = FIRST_EDGE + np.arange(CYCLES) * PERIOD
    c_edges = t_edges + UI
    found = {}
    for label, vector, edge, edges, late in (("sync", "v(xdes.rst)", "fall", c_edges, 0.0),
                                             ("capture", "v(xdes.gck)", "rise", t_edges, UI / 2),
                                             ("rx_clk", "v(rx_clk)", "rise", c_edges, 0.0)):
        instants = measure.crossings(time, wave[vector], vdd / 2, edge)
        instants = instants[instants > release]
        if instants.size == 0:
            raise ValueError(f"{vector} never moves after the release")
        found[label] = int(np.count_nonzero(edges < instants[0] + late)) - 1
        say(f"{label}_cycle = {found[label]}")
    expected = {"sync": plant.SYNC_EDGES - 1, "capture": plant.SYNC_EDGES + 1,
                "rx_clk": plant.SYNC_EDGES + 1 + plant.RX_CLK_CYCLES}

    # bytes at each rx_clk rise, named by the cycle they begin with
    rises = measure.crossings(time, wave["v(rx_clk)"], vdd / 2, "rise")
    rises = rises[rises > release]
    starts = []
    for rise in rises:
        word = [int(measure.sample(time, wave[f"v(d{k})"], [rise])[0] > vdd / 2) for k in range(8)]
        starts.append(word_start(bits, word))
    say("byte_start_cycles = " + " ".join(str(start) for start in starts))
    wanted = [expected["capture"] - 4 + 4 * n for n in range(len(starts))]
    failures = [label for label in expected if found[label] != expected[label]]
    if starts != wanted:
        failures.append("byte starts")
    say(f"plant_capture_cycle = {expected['capture']}")
    say(f"failures = {len(failures)}")
    return failures


def main():
    names = sys.argv[1:] or ["typical"]
    failed = []
    for name in names:
        failed += [f"{name}: {label}" for label in run(name)]
    if failed:
        print("deserializer rotation differs from the plant: " + ", ".join(failed), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
