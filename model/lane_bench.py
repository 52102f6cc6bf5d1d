"""Lane testbench"""
import argparse
import json
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure, plant, spice  # noqa: E402
from model.measure import UI  # noqa: E402

ROOT = spice.ROOT
WORD = 8
PERIOD200 = 5e-9
DATA_AFTER_CLOCK = 400e-12
CLOCK_EDGE = 50e-12
SOURCE_OHM = 50
PRBS_WORDS = 16
RAMP = 1e-9
# Start the clocks one 800 MHz period in, after the supply ramp, so that the serializers capture
# their first word on a clean edge instead of 5 ns later.
CLOCK_START = 1.25e-9

# The read burst is preceded by strobe cycles under rx_reset, as the last burst's postamble leaves
# them, because the deserializer's reset is synchronous to clk_c. DQS then holds static, DQ high.
FLUSH_BITS = 6
# Six static bits leave at least 1 ns between the last flush edge on clk_c and the burst's first
# DQS crossing even at the longest strobe delay (about 3.3 ns at slow, code 255).
STATIC_BITS = 6
BURST_START = FLUSH_BITS + STATIC_BITS
STREAM_WORDS = 20
SETTLE_MARGIN = 150e-12
STOP_MARGIN = 500e-12
# A 10 ps cap leaves the fast strobe edges 3.6 ps late against a tight run, 9 ps 2.6 ps and 8 ps 2.0 ps.
MAX_STEP = 8e-12
# the logic's seed, which the model's eye on the lane's pattern uses too
VICTIM_SEED = plant.PRBS_SEED
AGGRESSOR_SEEDS = (0x15, 0x6A)
LANE_PORTS = (
    [f"tx{k}" for k in range(8)] + [f"strobe_t{k}" for k in range(8)] + [f"strobe_c{k}" for k in range(8)]
    + ["clk800_t", "clk800_c", "clk400_t", "clk400_c", "clk200"]
    + [f"pu{k}" for k in range(18)] + [f"pd{k}" for k in range(18)]
    + [f"vref{k}" for k in range(6)] + [f"dqs_code_t{k}" for k in range(8)]
    + [f"dqs_code_c{k}" for k in range(8)] + [f"trim_t{k}" for k in range(6)]
    + [f"trim_c{k}" for k in range(6)] + ["rx_reset"]
    + [f"rx{k}" for k in range(8)] + ["rx_clk", "agg1", "agg2", "agg1_far", "agg2_far"]
)
SUPPLIES = (["a_vddq_dq", "a_vddq_dqs", "a_vdd_tx", "a_vdd_stx"]
            + ["b_vddq_dq", "b_vddq_dqs", "b_vdd_tx", "b_vdd_stx", "b_vdd_rx", "b_vdd_srx"])
ENERGY_PARTS = {
    "driver": [("a", "vddq_dq")],
    "termination": [("b", "vddq_dq")],
    "serializer_predriver": [("a", "vdd_tx")],
    "receiver": [("b", "vdd_rx")],
    "strobe_path": [("a", "vddq_dqs"), ("a", "vdd_stx"), ("b", "vddq_dqs"), ("b", "vdd_srx")],
}
# one strobe pair serves eight DQ lines
STROBE_SHARE = 8
ENERGY_FIRST_WORD = 4
ENERGY_WORDS = 12


@dataclass
class Setup:
    header: Path
    netlist: Path
    work: Path
    vdd: float
    corner: str
    channel_mode: str = "long"

    @property
    def channel(self):
        return ROOT / "benches" / f"channel_{self.channel_mode}.sp"

    def includes(self, *extra):
        files = [self.header, self.netlist, *extra]
        return "\n".join(f".include {path}" for path in files)


def say(text):
    spice.say(text)


def supply(name, node, vdd):
    return f"{name} {node} 0 pwl(0 0 {RAMP:.3e} {vdd})"


@dataclass(frozen=True)
class Settings:
    """Simulator settings of the lane deck and its block decks."""
    max_step: float = MAX_STEP
    print_step: float = 10e-12
    options: tuple = ("klu", "bypass=1")
    spiceinit: tuple = spice.SPICEINIT
    reader_drivers: str = "held"
    vectors: str = "measured"


LANE_SETTINGS = Settings()


def transient(stop, settings=LANE_SETTINGS):
    """Start from zero with the supplies ramping, because the operating point of two
    slices takes longer than the whole transient."""
    return f"tran {settings.print_step:.1e} {stop:.4e} 0 {settings.max_step:.1e} uic"


# clocks and tied levels
def clock_sources(vdd, stop, start=0.0):
    lines = []
    for name, period in (("clk800", 1.25e-9), ("clk400", 2.5e-9), ("clk200", 5e-9)):
        high = period / 2 - CLOCK_EDGE
        true = f"pulse(0 {vdd} {start:.4e} {CLOCK_EDGE} {CLOCK_EDGE} {high} {period})"
        comp = f"pulse({vdd} 0 {start:.4e} {CLOCK_EDGE} {CLOCK_EDGE} {high} {period})"
        if name == "clk200":
            lines += [f"v{name} {name}_source 0 {true}", f"r{name} {name}_source {name} {SOURCE_OHM}"]
        else:
            lines += [f"v{name}_t {name}_t_source 0 {true}",
                      f"r{name}_t {name}_t_source {name}_t {SOURCE_OHM}",
                      f"v{name}_c {name}_c_source 0 {comp}",
                      f"r{name}_c {name}_c_source {name}_c {SOURCE_OHM}"]
    lines += [supply("vlogic", "logic_source", vdd), f"rlogic logic_source logic_hi {SOURCE_OHM}"]
    return lines


def word_sources(bits, vdd, prefix="tx", clock_start=None):
    """Parallel words, each presented 400 ps after the clk200 edge before the one that captures it.

    With clock_start the clk200 edge at that instant captures word 0. Without it the clocks start
    at 0, their first edge falls in the supply ramp, and the edge at 5 ns captures word 0."""
    words = np.asarray(bits).reshape(-1, WORD)
    lead = 0.0 if clock_start is None else PERIOD200 - clock_start
    lines = []
    for k in range(WORD):
        points = [(0.0, vdd * words[0, k])]
        for n in range(1, len(words)):
            if words[n, k] != words[n - 1, k]:
                start = n * PERIOD200 + DATA_AFTER_CLOCK - lead
                points += [(start, vdd * words[n - 1, k]), (start + CLOCK_EDGE, vdd * words[n, k])]
        lines += [f"v{prefix}{k} {prefix}{k}_source 0 {spice.pwl(points)}",
                  f"r{prefix}{k} {prefix}{k}_source {prefix}{k} {SOURCE_OHM}"]
    return lines


def level(bit):
    return "logic_hi" if bit else "0"


def stream(prbs_words=PRBS_WORDS):
    """DQ bits of the read burst in the order sent, and the first and last PRBS bit (exclusive).

    DQ is high through the flush, the static strobe and the toggling preamble, then carries the
    PRBS7 from the logic's seed, then stays high."""
    first = BURST_START + plant.TOGGLE_PREAMBLE_BITS
    last = first + prbs_words * WORD
    count = max(STREAM_WORDS * WORD, -(-last // WORD) * WORD)
    bits = np.ones(count, dtype=int)
    bits[first:last] = plant.prbs7_bits(last - first)
    return bits, first, last


def strobe_stream(count):
    """DQS_t bits in the order sent: toggling through the flush, low while static, then toggling
    from the first burst bit, whose rising edge is the burst's first DQS_t crossing."""
    index = np.arange(count)
    bits = (index % 2 == 0).astype(int)
    bits[FLUSH_BITS:BURST_START] = 0
    return bits


# transmit timing at the pad
TRANSMIT_BITS = np.array([0] * 8 + [0, 1, 0, 1, 1, 0, 0, 1] + [1, 1, 1, 0, 0, 1, 1, 0] + [0] * 8)


def transmit_timing(setup, pu_code, pd_code):
    bits = TRANSMIT_BITS
    stop = (len(bits) // WORD + 1) * PERIOD200
    gates = [f"g{k}" for k in range(38)]
    deck = [
        "* Transmit timing at the pad",
        setup.includes(),
        supply("vsupply", "vdd", setup.vdd),
        *clock_sources(setup.vdd, stop, CLOCK_START),
        *word_sources(bits, setup.vdd, clock_start=CLOCK_START),
        "xser " + " ".join(f"tx{k}" for k in range(8))
        + " clk200 clk400_t clk400_c clk800_t clk800_c serial vdd 0 serializer",
        "xpre serial logic_hi 0 " + " ".join(level(b) for b in spice.thermometer(pu_code))
        + " " + " ".join(level(b) for b in spice.thermometer(pd_code))
        + " " + " ".join(gates) + " vdd 0 predriver",
        "xout pad " + " ".join(gates) + " vdd 0 output_stage",
        "rline pad vdd 45",
        "cpad pad 0 200f",
        ".control",
        "set num_threads=1",
        "save v(pad)",
        transient(stop),
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata transmit.txt v(pad)",
        ".endc",
        ".end",
    ]
    path = setup.work / "transmit.sp"
    path.write_text("\n".join(deck) + "\n")
    spice.run(path, setup.work / "transmit.log")
    wave = measure.read_wrdata(setup.work / "transmit.txt")
    return transmit_edges(wave["time"], wave["v(pad)"], bits, setup.vdd)


def transmit_edges(time, pad, bits, vdd):
    """Mean and spread of the pad's mid-swing crossings against the bits' boundaries, and the
    median 20-80% rise time, for a pad pulled to vdd through the line."""
    bits = np.asarray(bits, dtype=int)
    low, high = vdd / 2, vdd
    middle = (low + high) / 2
    edges = np.nonzero(np.diff(bits))[0] + 1
    rising = [m for m in edges if bits[m] == 1]
    falling = [m for m in edges if bits[m] == 0]
    if not rising or not falling:
        raise ValueError("the transmitted bits need both rising and falling edges")
    up = measure.crossings(time, pad, middle, "rise")
    down = measure.crossings(time, pad, middle, "fall")

    # The serializer sends whatever its latches powered up with until its first capture, so only
    # the last edges, those of the pattern and its quiet tail, are matched to the bits sent.
    up, down = up[-len(rising):], down[-len(falling):]
    if len(up) != len(rising) or len(down) != len(falling):
        raise spice.SimulationError(
            f"transmit pad shows {len(up)} rising and {len(down)} falling edges, "
            f"sent {len(rising)} and {len(falling)}")
    offsets = np.concatenate([up - np.array(rising) * UI, down - np.array(falling) * UI])

    # pair each 80% crossing with the 20% crossing before it, on the pattern's rising edges only
    twenty = measure.crossings(time, pad, low + 0.2 * (high - low), "rise")
    eighty = measure.crossings(time, pad, low + 0.8 * (high - low), "rise")
    eighty = eighty[-len(rising):]
    if len(eighty) != len(rising):
        raise spice.SimulationError(f"transmit pad reaches 80% on {len(eighty)} rising edges, "
                                    f"sent {len(rising)}")
    starts = [twenty[twenty < instant].max(initial=-np.inf) for instant in eighty]
    edge = float(np.median(eighty - np.array(starts)))
    if not 0 < edge < UI:
        raise spice.SimulationError(f"transmit pad 20-80% rise time {edge:.3e} s is not inside one UI")
    return float(np.mean(offsets)), float(np.ptp(offsets)), edge


# receive levels and Vref code
def receive_levels(setup, pu_code, pd_code):
    pull_up = spice.thermometer(pu_code)
    pull_down = spice.thermometer(pd_code)
    writer = (["up_gate"] + [("up_gate" if b else "vdd") for b in pull_up]
              + ["down_gate"] + [("down_gate" if b else "0") for b in pull_down])
    reader = ["0"] + [("0" if b else "vdd") for b in pull_up] + ["0"] * 19
    deck = [
        "* Receive levels",
        setup.includes(setup.channel),
        f"vsupply vdd 0 {setup.vdd}",
        "vup up_gate 0 0",
        "vdown down_gate 0 0",
        "xwriter a_dq " + " ".join(writer) + " vdd 0 output_stage",
        "xreader b_dq " + " ".join(reader) + " vdd 0 output_stage",
        "xchannel a_dq a_dqs_t a_dqs_c a_agg1 a_agg2 b_dq b_dqs_t b_dqs_c b_agg1 b_agg2 0 channel_long",
        *[f"r{net} {net} vdd 45" for net in
          ("a_dqs_t", "a_dqs_c", "a_agg1", "a_agg2", "b_dqs_t", "b_dqs_c", "b_agg1", "b_agg2")],
        ".control",
        "set num_threads=1",
        f"alter vup dc = {setup.vdd}",
        f"alter vdown dc = {setup.vdd}",
        "op",
        "echo \"level_zero = $&v(b_dq)\"",
        "alter vup dc = 0",
        "alter vdown dc = 0",
        "op",
        "echo \"level_one = $&v(b_dq)\"",
        ".endc",
        ".end",
    ]
    path = setup.work / "levels.sp"
    path.write_text("\n".join(deck) + "\n")
    text = spice.run(path, setup.work / "levels.log")
    values = figures(text, ["level_zero", "level_one"])
    return values["level_zero"], values["level_one"]


def vref_table(setup):
    deck = [
        "* Vref levels",
        setup.includes(),
        f"vsupply vdd 0 {setup.vdd}",
        *[f"vc{k} c{k} 0 0" for k in range(6)],
        "xdac " + " ".join(f"c{k}" for k in range(6)) + " vref vdd 0 vref_dac",
        ".control",
        "set num_threads=1",
    ]
    for code in range(64):
        deck += [f"alter vc{k} dc = {setup.vdd * bit}" for k, bit in enumerate(spice.binary(code, 6))]
        deck += ["op", f"echo \"vref_code{code} = $&v(vref)\""]
    deck += [".endc", ".end"]
    path = setup.work / "vref.sp"
    path.write_text("\n".join(deck) + "\n")
    text = spice.run(path, setup.work / "vref.log")
    values = figures(text, [f"vref_code{code}" for code in range(64)])
    return np.array([values[f"vref_code{code}"] for code in range(64)])


def pick_vref(table, target):
    return int(np.argmin(np.abs(np.asarray(table) - target)))


# Vref DAC start
DAC_PORTS = [f"tap{k}" for k in range(64)] + [f"g{k}" for k in range(8)] + [
    f"tap_b{k}" for k in range(8)] + [f"group_b{k}" for k in range(8)] + [f"code{k}b" for k in range(6)]
READER_DAC = "xlane.xb_rx.xvref"
READER_VREF = "xlane.xb_rx.vref"
VREF_CODE_NET = "vref_code_hi"
DAC_START_TOLERANCE = 1e-3


def dac_operating_point(text):
    """Voltages of the DAC's nodes from `print all` after an op, named inside the DAC, with vref.

    Nodes internal to a MOSFET model (names with #) are left out. Raise on a missing ladder tap,
    mux output or select line, and on a repeated or non-finite value."""
    found = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        name = parts[0].strip()
        if "#" in name or not (name == "vref" or name.startswith("xdac.")):
            continue
        inside = "vref" if name == "vref" else name[len("xdac."):]
        if inside in found:
            raise spice.SimulationError(f"DAC node {name} printed twice")
        fields = parts[1].split()
        try:
            found[inside] = spice.finite(fields[0] if fields else "", name)
        except ValueError as failure:
            raise spice.SimulationError(f"DAC node {name}: {failure}") from failure
    missing = [name for name in ["vref", *DAC_PORTS] if name not in found]
    if missing:
        raise spice.SimulationError(f"DAC nodes missing from the operating point: {', '.join(missing[:5])}")
    return found


def dac_start(setup, code, level):
    """Operating point of the Vref DAC alone at the corner and code; raise when its Vref is more
    than 1 mV from the level that the caller expects of the code."""
    deck = [
        "* Vref DAC operating point",
        setup.includes(),
        f"vsupply vdd 0 {setup.vdd}",
        *[f"vc{k} c{k} 0 {setup.vdd * bit}" for k, bit in enumerate(spice.binary(code, 6))],
        "xdac " + " ".join(f"c{k}" for k in range(6)) + " vref vdd 0 vref_dac",
        ".control",
        "set num_threads=1",
        "op",
        "print all",
        ".endc",
        ".end",
    ]
    path = setup.work / "vref_start.sp"
    path.write_text("\n".join(deck) + "\n")
    start = dac_operating_point(spice.run(path, setup.work / "vref_start.log"))
    if abs(start["vref"] - level) > DAC_START_TOLERANCE:
        raise spice.SimulationError(f"DAC at code {code} sits at {start['vref']:.4f} V, "
                                    f"expected {level:.4f} V")
    return start


def dac_initial_conditions(start, vdd):
    """Initial conditions that start the reader's DAC at its operating point, with its supply and
    code inputs already at their levels."""
    if "vref" not in start:
        raise ValueError("the DAC start holds no vref")
    lines = [f".ic v({READER_DAC}.{name})={value:.6f}" for name, value in start.items() if name != "vref"]
    lines += [f".ic v({READER_VREF})={start['vref']:.6f}", f".ic v(b_vdd_rx)={vdd}",
              f".ic v({VREF_CODE_NET})={vdd}"]
    return lines


def figures(text, names):
    """Values of `name = value` lines; raise on a missing, repeated, garbled or non-finite one."""
    values = {}
    for line in text.splitlines():
        parts = line.split("=")
        name = parts[0].strip()
        if len(parts) != 2 or name not in names:
            continue
        if name in values:
            raise spice.SimulationError(f"figure {name} printed twice")
        fields = parts[1].split()
        try:
            values[name] = spice.finite(fields[0] if fields else "", name)
        except ValueError as failure:
            raise spice.SimulationError(f"figure {name}: {failure}") from failure
    missing = [name for name in names if name not in values]
    if missing:
        raise spice.SimulationError(f"figures missing from the run: {', '.join(missing[:5])}")
    return values


# the lane itself
DESERIALIZER_VECTORS = ["v(rx_reset)", "v(xlane.xb_rx.xdes.rst)", "v(xlane.xb_rx.xdes.count_a)",
                        "v(xlane.xb_rx.xdes.gck)"]
LANE_VECTORS = (["v(xlane.b_dq)", "v(xlane.xb_rx.vref)", "v(xlane.xb_rx.clk_t)", "v(xlane.xb_rx.clk_c)",
                 "v(xlane.b_dqs_t)", "v(xlane.b_dqs_c)",
                 "v(xlane.a_dq)", "v(agg1)", "v(agg2)", "v(rx_clk)"] + DESERIALIZER_VECTORS
                + [f"v(rx{k})" for k in range(8)] + [f"i(v_{net})" for net in SUPPLIES])
TIMING_VECTORS = ["v(xlane.b_dq)", "v(xlane.xb_rx.clk_t)", "v(xlane.xb_rx.clk_c)"]


LONG_CHANNEL_LINE = "agg1_far agg2_far vss channel_long\n"


def lane_netlist(setup, settings):
    """The lane subcircuit over the setup's channel, with the reader's whole drivers swapped back in
    when asked."""
    lane = ROOT / "spice" / "lane.sp"
    if settings.reader_drivers not in ("held", "full"):
        raise ValueError(f"reader drivers must be held or full, got {settings.reader_drivers!r}")
    if setup.channel_mode not in ("long", "short"):
        raise ValueError(f"channel must be long or short, got {setup.channel_mode!r}")
    if settings.reader_drivers == "held" and setup.channel_mode == "long":
        return lane
    text = lane.read_text()
    if settings.reader_drivers == "full":
        if text.count("b_vddq_dq b_vddq_dqs b_vdd_tx b_vdd_stx vss dq_drivers_held") != 1:
            raise ValueError(f"{lane}: no single reader instance of dq_drivers_held")
        text = text.replace("b_vdd_tx b_vdd_stx vss dq_drivers_held", "b_vdd_tx b_vdd_stx vss dq_drivers")
    if setup.channel_mode == "short":
        if text.count(LONG_CHANNEL_LINE) != 1:
            raise ValueError(f"{lane}: no single instance of channel_long")
        text = text.replace(LONG_CHANNEL_LINE, LONG_CHANNEL_LINE.replace("channel_long", "channel_short"))
    copy = setup.work / f"lane_{settings.reader_drivers}_reader_{setup.channel_mode}.sp"
    copy.write_text(text)
    return copy


def lane_deck(setup, codes, tx_offset, edge, release, dac, prbs_words=PRBS_WORDS, name="lane",
              after=12e-9, settings=LANE_SETTINGS, stop=None, checkpoint=None):
    bits, first, last = stream(prbs_words)
    strobe = strobe_stream(len(bits))
    if stop is None:
        stop = tx_offset + last * UI + after
    aggressor_edge = edge / 0.6
    nodes = {port: port for port in LANE_PORTS}
    for k, bit in enumerate(spice.thermometer(codes["pu"])):
        nodes[f"pu{k}"] = level(bit)
    for k, bit in enumerate(spice.thermometer(codes["pd"])):
        nodes[f"pd{k}"] = level(bit)
    for k, bit in enumerate(spice.binary(codes["vref"], 6)):
        nodes[f"vref{k}"] = VREF_CODE_NET if bit else "0"
    for line in ("t", "c"):
        for k, bit in enumerate(spice.binary(codes[f"dqs_{line}"], 8)):
            nodes[f"dqs_code_{line}{k}"] = level(bit)
        for k, bit in enumerate(spice.binary(codes[f"trim_{line}"], 6)):
            nodes[f"trim_{line}{k}"] = level(bit)
    lines = [
        f"* Lane, {setup.corner}",
        setup.includes(ROOT / "spice" / "dq_slice.sp", lane_netlist(setup, settings), setup.channel),
        *[supply(f"v_{net}", net, setup.vdd) for net in SUPPLIES if net != "b_vdd_rx"],
        *clock_sources(setup.vdd, stop, CLOCK_START),
        *word_sources(bits, setup.vdd, clock_start=CLOCK_START),
        *word_sources(strobe, setup.vdd, "strobe_t", CLOCK_START),
        *word_sources(1 - strobe, setup.vdd, "strobe_c", CLOCK_START),
        f"vreset reset_source 0 pwl(0 {setup.vdd} {release:.4e} {setup.vdd} {release + CLOCK_EDGE:.4e} 0)",
        f"rreset reset_source rx_reset {SOURCE_OHM}",
        supply("vterm", "far_rail", setup.vdd),
    ]
    for number, seed in enumerate(AGGRESSOR_SEEDS, start=1):
        pattern = measure.prbs7(len(bits), seed)
        points = spice.nrz(pattern, tx_offset - aggressor_edge / 2, UI, aggressor_edge, 0.0, setup.vdd)
        lines += [f"vagg{number} agg{number}_source 0 {spice.pwl(points)}",
                  f"ragg{number} agg{number}_source agg{number} 45",
                  f"rfar{number} agg{number}_far far_rail 45"]
    lines.append("xlane " + " ".join(nodes[name] for name in LANE_PORTS)
                 + " " + " ".join(SUPPLIES) + " 0 lane")

    # Start the reader's Vref DAC at its operating point, with its supply and code inputs at their
    # levels from t = 0. A ramped supply leaves the select decoder's outputs low, so every select
    # conducts and the decoupling capacitor's charge spreads into the ladder for 40 to 100 ns.
    lines += [f"v_b_vdd_rx b_vdd_rx 0 {setup.vdd}",
              f"vvref_code vref_code_source 0 {setup.vdd}",
              f"rvref_code vref_code_source {VREF_CODE_NET} {SOURCE_OHM}",
              *dac_initial_conditions(dac, setup.vdd)]
    vectors = TIMING_VECTORS if settings.vectors == "timing" else LANE_VECTORS

    # Save only what is measured, because every node of two slices costs a third of the run.
    # KLU factors the lane's matrix five times faster than the default sparse solver.
    lines += [
        ".control",
        "set num_threads=1",
        *[f"option {option}" for option in settings.options],
        "save " + " ".join(vectors),
    ]

    # pause once to read the transient's CPU time so far, which splits a timing run
    if checkpoint is not None:
        lines += [f"stop when time > {checkpoint:.4e}", transient(stop, settings),
                  "rusage trantime traniter", "delete all", "resume"]
    else:
        lines.append(transient(stop, settings))
    lines += [
        "rusage all",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


def received_words(wave, release, vdd):
    time = wave["time"]
    instants = measure.crossings(time, wave["v(rx_clk)"], vdd / 2, "rise")
    instants = instants[instants > release]
    if instants.size == 0:
        raise spice.SimulationError("rx_clk never rose after the reset was released")
    columns = [measure.sample(time, wave[f"v(rx{k})"], instants) > vdd / 2 for k in range(WORD)]
    return np.array(columns, dtype=int).T.reshape(-1)


def cycle_before(edges, first, instant):
    """Count of the edges from edges[first] that precede instant, less one: the cycle of the last
    edge before it."""
    return int(np.count_nonzero(np.asarray(edges[first:]) < instant)) - 1


def deserializer_rotation(wave, release, vdd):
    """Strobe cycles of the deserializer's reset release, first capture and first rx_clk rise.

    Cycle 0 is the burst's first DQS_t crossing at the reader's pad, and the first clk_t and clk_c
    edges after the static gap. Raise unless DQS and both sampling clocks are static at the release
    and the deserializer is held in its reset state there."""
    time = wave["time"]
    period = 2 * UI
    pad = measure.crossings(time, wave["v(xlane.b_dqs_t)"] - wave["v(xlane.b_dqs_c)"], 0.0, "rise")
    first_pad = measure.edge_after_gap(pad, release, period, SETTLE_MARGIN)
    clocks = {}
    for line in ("t", "c"):
        edges = measure.crossings(time, wave[f"v(xlane.xb_rx.clk_{line})"], vdd / 2, "rise")
        clocks[line] = (edges, measure.edge_after_gap(edges, release, period, SETTLE_MARGIN))

    # reset state: retimed reset high, counter at 00 (rx_clk high)
    held = {name: float(measure.sample(time, wave[vector], [release])[0]) for name, vector in
            (("rst", "v(xlane.xb_rx.xdes.rst)"), ("count_a", "v(xlane.xb_rx.xdes.count_a)"),
             ("rx_clk", "v(rx_clk)"))}
    if not (held["rst"] > vdd / 2 and held["count_a"] < vdd / 2 and held["rx_clk"] > vdd / 2):
        raise ValueError("deserializer not in its reset state at the release: "
                         + ", ".join(f"{name} {value:.2f} V" for name, value in held.items()))

    found = {"release_ps": (release - pad[first_pad]) * 1e12}
    for name, vector, edge, line in (("sync", "v(xlane.xb_rx.xdes.rst)", "fall", "c"),
                                     ("capture", "v(xlane.xb_rx.xdes.gck)", "rise", "t"),
                                     ("rx_clk", "v(rx_clk)", "rise", "c")):
        instants = measure.crossings(time, wave[vector], vdd / 2, edge)
        instants = instants[instants > release]
        if instants.size == 0:
            raise ValueError(f"{vector} never moves after the release")
        edges, first = clocks[line]

        # The capture clock is clk_t through a gate, so it is matched to the nearest clk_t edge.
        if name == "capture":
            found[name] = cycle_before(edges, first, instants[0] + UI / 2)
        else:
            found[name] = cycle_before(edges, first, instants[0])
    return found


def eye_centre(wave, tx_offset, prbs_words):
    """Launch of the first compared bit, the compared bits, and the delay to the start of
    the bit window whose centre gives the widest opening at the receiver pad."""
    bits, first, last = stream(prbs_words)
    launch = tx_offset + first * UI
    compared = bits[first:last]
    # The 0.7 m route puts the eye centre about 4.7 ns after launch.
    delays = np.arange(0.0, 8e-9, 5e-12)
    delays = delays[launch + delays + len(compared) * UI <= wave["time"][-1]]
    if delays.size == 0:
        raise ValueError("the wave ends before the compared bits reach the receiver pad")
    delay, height = measure.best_delay(wave["time"], wave["v(xlane.b_dq)"], compared, launch, delays)
    return launch, compared, delay, height


def strobe_edges(wave, output, vdd, launch, delay, count):
    """Rising edges of one sampling clock inside the compared bits."""
    if launch + delay + count * UI > wave["time"][-1]:
        raise ValueError(f"compared bits end at {(launch + delay + count * UI) * 1e9:.2f} ns, "
                         f"after the wave's end at {wave['time'][-1] * 1e9:.2f} ns")
    edges = measure.crossings(wave["time"], wave[f"v(xlane.xb_rx.{output})"], vdd / 2, "rise")
    return edges[(edges > launch + delay) & (edges < launch + delay + count * UI)]


def reader_vref(wave, start, stop, dac_level):
    """Mean of the reader's Vref over the compared bits and its largest departure from the DAC level."""
    time = wave["time"]
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"Vref window {start:.4e} to {stop:.4e} s lies outside the wave")
    inside = (time >= start) & (time <= stop)
    levels = measure.check_values(wave["v(xlane.xb_rx.vref)"][inside], "reader Vref")
    if levels.size < 2:
        raise ValueError("too few Vref points over the compared bits")
    return float(np.mean(levels)), float(np.max(np.abs(levels - dac_level)))


def lane_figures(wave, setup, tx_offset, release, dac_vref, slip, sampling=None):
    """Figures of a lane run. sampling holds each slicer's sampling instant after the mid-rail rise
    of its clock (t and c, in s), which the height is read at; none reads it at the rise itself."""
    bits, first, last = stream()
    time = wave["time"]
    received = received_words(wave, release, setup.vdd)
    alignment = measure.compare_at_slip(received, bits[first:last], slip)
    launch, compared, delay, best_height = eye_centre(wave, tx_offset, PRBS_WORDS)
    pad = wave["v(xlane.b_dq)"]
    sampling = sampling or {"t": 0.0, "c": 0.0}
    for line in ("t", "c"):
        value = sampling[line]
        if not np.isfinite(value) or abs(value) > UI / 4:
            raise ValueError(f"a sampling instant of {value!r} s after clk_{line} is not a slicer's")
    instants = {line: strobe_edges(wave, f"clk_{line}", setup.vdd, launch, delay, len(compared)) + sampling[line]
                for line in ("t", "c")}
    height = measure.eye_height_at(time, pad, np.concatenate(list(instants.values())), compared, launch, delay)
    vref, vref_error = reader_vref(wave, launch + delay, launch + delay + len(compared) * UI, dac_vref)
    run = measure.eye_run(time, pad, compared, launch, delay, vref)
    width = 0.0 if run is None else (run[1] - run[0]) / UI

    # each slicer's instant against the middle of the open run, both from the bit window's centre
    offsets = {}
    for line, found in instants.items():
        phases = found - (launch + delay + UI / 2)
        offsets[line] = float("nan") if run is None else measure.offset_from_centre(phases, sum(run) / 2)

    # energy over whole words in the middle of the pattern, each side over the bits it handles
    writer_start = launch + ENERGY_FIRST_WORD * WORD * UI
    parts = energy_parts(wave, setup.vdd, writer_start, writer_start + delay, ENERGY_WORDS * WORD)
    extremes = pad_extremes(wave, tx_offset + first * UI, launch + delay, len(compared))
    extremes.update(reader_vref_mean_v=vref, reader_vref_error_v=vref_error)
    return alignment, height, best_height, delay, width, parts, extremes, offsets


def energy_parts(wave, vdd, writer_start, reader_start, count):
    """Energy per bit of each part over count bits: the writer's supplies from writer_start, as
    the bits leave its pad, the reader's from reader_start, as they arrive."""
    if count <= 0:
        raise ValueError(f"energy needs a positive bit count, got {count}")
    starts = {"a": writer_start, "b": reader_start}
    time = wave["time"]
    parts = {}
    for part, sources in ENERGY_PARTS.items():
        total = sum(measure.energy(time, wave[f"i(v_{side}_{name})"], vdd, starts[side], starts[side] + count * UI)
                    for side, name in sources)
        parts[part] = total / count
    parts["strobe_path"] /= STROBE_SHARE
    return parts


def pad_extremes(wave, writer_start, reader_start, count):
    """Lowest and highest level of each pad over the compared bits, as each pad sees them."""
    time = wave["time"]
    found = {}
    for pad, vector, start in (("writer_pad", "v(xlane.a_dq)", writer_start),
                               ("reader_pad", "v(xlane.b_dq)", reader_start)):
        stop = start + count * UI
        if start < time[0] or stop > time[-1]:
            raise ValueError(f"{pad}: compared bits {start:.4e} to {stop:.4e} s lie outside the wave")
        inside = (time >= start) & (time <= stop)
        levels = measure.check_values(np.concatenate(
            [measure.sample(time, wave[vector], [start, stop]), wave[vector][inside]]), pad)
        found[f"{pad}_min_v"] = float(levels.min())
        found[f"{pad}_max_v"] = float(levels.max())
    return found


def negative_parts(parts):
    return [part for part, value in parts.items() if value < 0]


# release and end of the read burst
def burst_crossing(tx_offset, flight):
    """Expected first DQS_t crossing of the burst at the reader's pad."""
    return tx_offset + BURST_START * UI + flight


def release_time(tx_offset, flight, strobe_c_delay):
    """Middle of the span in which DQS at the reader's pad and the reader's clk_c are both static,
    from the last clk_c edge of the flush to the burst's first DQS_t crossing."""
    crossing = burst_crossing(tx_offset, flight)
    opens = crossing - (STATIC_BITS + 1) * UI + strobe_c_delay
    if crossing - opens < 2 * SETTLE_MARGIN:
        raise ValueError(f"a clk_c delay of {strobe_c_delay * 1e12:.0f} ps leaves no static span "
                         f"for the release in {STATIC_BITS} static strobe bits")
    return (opens + crossing) / 2


def stop_time(tx_offset, flight, strobe_c_delay, prbs_words=PRBS_WORDS):
    """The rx_clk rise after the capture that holds the last PRBS bit, with a margin.

    The last bit is sampled in cycle 70, 71 or 72 whichever bit the trained codes centre on, and
    every capture holds the four cycles before its own clk_t edge."""
    last_cycle = (plant.TOGGLE_PREAMBLE_BITS + prbs_words * WORD) // 2
    capture = plant.SYNC_EDGES + 1
    while capture <= last_cycle:
        capture += 4
    rise = (2 * (capture + plant.RX_CLK_CYCLES) + 1) * UI + strobe_c_delay
    return burst_crossing(tx_offset, flight) + rise + plant.DESERIALIZER_LATENCY_PS * 1e-12 + STOP_MARGIN


def plant_rotation(parameters, codes, release_ps):
    """Strobe cycles of the first capture and the first rx_clk rise, by the plant."""
    capture = plant.Plant(parameters).first_capture_cycle(codes["dqs_c"], release_ps)
    return {"capture": capture, "rx_clk": capture + plant.RX_CLK_CYCLES}


def run_lane(setup, codes, timing):
    """The logic's read burst through the lane at the given codes, compared at the logic's bit
    slip; print its figures and return them."""
    tx_offset, edge, vref = timing["tx_offset"], timing["edge"], timing["vref_v"]
    flight, strobe_c_delay = timing["strobe_flight"], timing["strobe_c_delay"]
    release = release_time(tx_offset, flight, strobe_c_delay)
    stop = stop_time(tx_offset, flight, strobe_c_delay)
    dac = dac_start(setup, codes["vref"], vref)
    text, stop = lane_deck(setup, codes, tx_offset, edge, release, dac, stop=stop)
    deck = setup.work / "lane.sp"
    deck.write_text(text)
    say(f"lane: {stop * 1e9:.1f} ns of transient, reset released at {release * 1e9:.2f} ns")
    with spice.lane_slot(say):
        spice.run(deck, setup.work / "lane.log")
    wave = measure.read_wrdata(setup.work / "lane.txt")

    # rotation of the transistor deserializer against the plant's, edge by edge
    rotation = deserializer_rotation(wave, release, setup.vdd)
    expected = plant_rotation(timing["parameters"], codes, rotation["release_ps"])
    say(f"release_before_first_crossing_ps = {-rotation['release_ps']:.1f}")
    say(f"sync_cycle = {rotation['sync']}")
    for name in ("capture", "rx_clk"):
        say(f"{name}_cycle = {rotation[name]}")
        say(f"plant_{name}_cycle = {expected[name]}")
    sampling = timing["sampling"]
    for line in ("t", "c"):
        say(f"slicer_sampling_{line}_ps = {sampling[line] * 1e12:.1f}")
    alignment, height, best_height, delay, width, parts, extremes, offsets = lane_figures(
        wave, setup, tx_offset, release, vref, codes["bit_slip"], sampling)
    summary = {"corner": setup.corner, "vdd": setup.vdd, "tx_offset_s": tx_offset,
               "channel_delay_s": delay, "release_s": release, "codes": codes,
               "vref_v": vref, "rotation": rotation, "plant_rotation": expected,
               "marker_word": alignment.marker_word, "leading_ones": alignment.leading_ones,
               "bits": alignment.bits, "errors": alignment.errors}
    (setup.work / "lane.json").write_text(json.dumps(summary, indent=1))
    say(f"marker_word = {alignment.marker_word}")
    say(f"marker_leading_ones = {alignment.leading_ones}")
    say(f"channel_delay_ps = {delay * 1e12:.1f}")
    say(f"best_eye_height_mv = {best_height * 1e3:.1f}")
    for name, value in extremes.items():
        say(f"{name} = {value:.4f}")
    for part, value in parts.items():
        say(f"energy_{part}_pj_per_bit = {value * 1e12:.3f}")
    say(f"errors = {alignment.errors}")
    say(f"bits = {alignment.bits}")
    say(f"eye_height_mv = {height * 1e3:.1f}")
    say(f"eye_width_ui = {width:.3f}")
    say(f"energy_pj_per_bit = {sum(parts.values()) * 1e12:.3f}")
    return parts, height, width, offsets


def lane_pass(setup, channel, model=None):
    """Training on the model and the lane deck over one channel; the model result, measured here
    when none is given."""
    from model import lane_training
    codes, timing, model, trained = lane_training.trained_codes(setup, transmit_timing, channel, model)
    parts, height, width, offsets = run_lane(setup, codes, timing)
    say(f"model at the logic's codes: dqs_code_t {codes['dqs_t']}, dqs_code_c {codes['dqs_c']}, "
        f"vref_code {codes['vref']}, trim_t {codes['trim_t']}, trim_c {codes['trim_c']}, "
        f"the lane's pattern compared from bit slip {codes['bit_slip']}")
    lane_training.model_comparison(model[0], codes, height, width, offsets, channel)
    negative = negative_parts(parts)
    if negative:
        raise spice.SimulationError(f"energy part {', '.join(negative)} is negative")
    return model


def main():
    parser = argparse.ArgumentParser(description="Cedova lane at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--blocks", default="spice", help="folder of leaf blocks outside signoff")
    parser.add_argument("--channel", choices=("long", "short", "both"), default="long",
                        help="both runs the long channel, then the short one on the same model, whose "
                             "figures print with the prefix short_ and whose files go in short/")
    args = parser.parse_args()

    # set-up, from signoff or from the project
    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    else:
        from char import corner
        work = ROOT / "runs" / f"lane_{args.channel}" / args.corner
        work.mkdir(parents=True, exist_ok=True)
        header = work / "corner.spice"
        header.write_text(corner.header(args.corner))
        netlist = spice.netlist_from(ROOT / args.blocks, work / "cells.spice")
    first = "long" if args.channel == "both" else args.channel
    setup = Setup(header, netlist, work, spice.header_vdd(header), args.corner, first)
    where = "both channels" if args.channel == "both" else f"the {args.channel} channel"
    say(f"lane over {where} at {setup.corner}, "
        f"vdd {setup.vdd} V, runs in {work}")
    say(f"every deck runs with .spiceinit: {'; '.join(LANE_SETTINGS.spiceinit)}")

    # codes and transmit timing from the logic's training on the model at this corner
    model = lane_pass(setup, first)
    if args.channel == "both":
        short = Setup(header, netlist, work / "short", setup.vdd, args.corner, "short")
        short.work.mkdir(exist_ok=True)
        (short.work / "command.log").unlink(missing_ok=True)
        say(f"lane over the short channel on the same model, runs in {short.work}")
        spice.Output.prefix, spice.Output.copy = "short_", short.work / "command.log"
        try:
            lane_pass(short, "short", model)
        finally:
            spice.Output.prefix, spice.Output.copy = "", None
    spice.print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, FileNotFoundError) as failure:
        print(f"lane failed: {failure}", file=sys.stderr)
        sys.exit(1)
