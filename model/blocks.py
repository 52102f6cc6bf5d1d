"""Block decks for the link model"""
import math
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import calibration, lane_bench, measure, spice  # noqa: E402
from model.measure import UI  # noqa: E402

CODES = 36
VREF_CODES = 64
STROBE_CODES = 256
FINE_SETTINGS = 8
COARSE_TAPS = 32
STROBE_PERIOD = 2 * UI
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)

# Slicer input through the pad's 22.5 ohm (source and termination) and 200 fF
SLICER_SOURCE_OHM = 22.5
DATA_STEP_V = 0.1


def say(text):
    print(text, flush=True)


def figures(text, names):
    """Printed `name = value` figures; raise on a missing, repeated, garbled or non-finite one."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name not in names:
            continue
        if name in found:
            raise ValueError(f"figure {name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"figure {name} is not a number: {value!r}") from None
        # ngspice prints 1e+32 for a division by zero
        if not math.isfinite(number) or abs(number) >= 1e30:
            raise ValueError(f"figure {name} is not a finite result: {value}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"figures missing from the run: {', '.join(missing[:5])}")
    return found


@dataclass
class Bench:
    """Header, netlist and run folder of one corner or sample."""
    header: Path
    netlist: Path
    work: Path
    vdd: float

    def includes(self, *extra):
        return "\n".join(f".include {Path(path).resolve()}" for path in (self.header, self.netlist, *extra))

    def run(self, name, lines, outputs=()):
        """Run one deck, clearing its outputs first; return its log and CPU seconds."""
        for output in outputs:
            (self.work / output).unlink(missing_ok=True)
        deck = self.work / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        text = spice.run(deck, self.work / f"{name}.log")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        for output in outputs:
            if not (self.work / output).exists():
                raise spice.SimulationError(f"{name} wrote no {output}")
        say(f"  deck {name}: {seconds:.1f} CPU s")
        return text, seconds


def control(*lines):
    return [".control", "set num_threads=1", *lines, ".endc", ".end"]


# driver levels and edges
DRIVER_BITS = [0] * 8 + [0, 1, 0, 1, 1, 0, 0, 1] + [1, 1, 1, 0, 0, 1, 1, 0] + [0] * 8


def driver_deck(bench, pu_code, pd_code):
    bits = np.array(DRIVER_BITS)
    stop = (len(bits) // 8 + 1) * lane_bench.PERIOD200
    gates = [f"g{k}" for k in range(38)]
    return [
        "* Driver into 45 ohm and 200 fF",
        bench.includes(),
        lane_bench.supply("vsupply", "vdd", bench.vdd),
        *lane_bench.clock_sources(bench.vdd, stop),
        *lane_bench.word_sources(bits, bench.vdd),
        "xser " + " ".join(f"tx{k}" for k in range(8))
        + " clk200 clk400_t clk400_c clk800_t clk800_c serial vdd 0 serializer",
        "xpre serial logic_hi 0 " + " ".join(lane_bench.level(b) for b in spice.thermometer(pu_code))
        + " " + " ".join(lane_bench.level(b) for b in spice.thermometer(pd_code))
        + " " + " ".join(gates) + " vdd 0 predriver",
        "xout pad " + " ".join(gates) + " vdd 0 output_stage",
        "rload pad vdd 45",
        "cpad pad 0 200f",
        *control("save v(pad)", lane_bench.transient(stop), "set wr_singlescale", "set wr_vecnames",
                 "wrdata driver.txt v(pad)"),
    ]


def driver_edges(time, pad, vdd):
    """Settled levels and median 20-80% rise and fall times of the pad into 45 ohm to VDDQ."""
    # Take the low level from the quiet tail and the high level from the middle of the ones.
    low = float(np.median(pad[time > time[-1] - 3e-9]))
    ones = pad > (low + vdd) / 2
    high = float(np.median(pad[ones])) if ones.any() else low
    if not (0.2 * vdd < low < 0.8 * vdd) or not high > low + 0.2 * vdd:
        raise ValueError(f"driver levels {low:.3f} V and {high:.3f} V are not those of a driven pad")
    swing = high - low
    edges = {}
    for name in ("rise", "fall"):
        twenty = measure.crossings(time, pad, low + 0.2 * swing, name)
        eighty = measure.crossings(time, pad, low + 0.8 * swing, name)
        if twenty.size == 0 or twenty.size != eighty.size:
            raise ValueError(f"driver pad shows unmatched {name} crossings")
        widths = (eighty - twenty) if name == "rise" else (twenty - eighty)
        if np.any(widths <= 0):
            raise ValueError(f"driver {name} crossings out of order")
        edges[name] = float(np.median(widths))
    return low, high, edges["rise"], edges["fall"]


def driver(bench, pu_code, pd_code):
    lines = driver_deck(bench, pu_code, pd_code)
    _, seconds = bench.run("driver", lines, ["driver.txt"])
    wave = measure.read_wrdata(bench.work / "driver.txt")
    low, high, rise, fall = driver_edges(wave["time"], wave["v(pad)"], bench.vdd)
    return {"driver_low_v": low, "driver_high_v": high, "driver_rise_ps": rise * 1e12,
            "driver_fall_ps": fall * 1e12}, seconds


# replicas against code
def replica_deck(bench):
    bits = " ".join(f"{{p}}{k}" for k in range(18))
    lines = ["* Replicas at VDDQ/2 against code", bench.includes(),
             "vdd vdd 0 {vdd}", "vss vss 0 0", "ven zq_en 0 {vdd}",
             "vup up 0 {vdd/2}", "vdown down 0 {vdd/2}"]
    lines += calibration.fixed_sources("pu", 0, bench.vdd) + calibration.fixed_sources("pd", 0, bench.vdd)
    lines.append("xup up " + bits.format(p="pu") + " zq_en vdd vss zq_pullup_replica")
    lines.append("xdown down " + bits.format(p="pd") + " zq_en vdd vss zq_pulldown_replica")
    steps = []
    for code in range(CODES):
        for bit, level in enumerate(spice.thermometer(code)):
            steps += [f"alter vpu{bit} dc = {bench.vdd * level:g}", f"alter vpd{bit} dc = {bench.vdd * level:g}"]
        steps += ["op", "let pullup = v(up)/i(vup)", "let pulldown = -v(down)/i(vdown)",
                  f"echo \"pullup_ohm_{code} = $&pullup\"", f"echo \"pulldown_ohm_{code} = $&pulldown\""]
    return lines + control(*steps)


def replica_table(text):
    names = [f"{side}_ohm_{code}" for side in ("pullup", "pulldown") for code in range(CODES)]
    values = figures(text, names)
    pullup = [values[f"pullup_ohm_{code}"] for code in range(CODES)]
    pulldown = [values[f"pulldown_ohm_{code}"] for code in range(CODES)]
    for name, table in (("pull-up", pullup), ("pull-down", pulldown)):
        if min(table) <= 0 or np.any(np.diff(table) >= 0):
            raise ValueError(f"{name} replica resistance does not fall with code")
    return pullup, pulldown


def replicas(bench):
    text, seconds = bench.run("replicas", replica_deck(bench))
    return replica_table(text), seconds


# comparator trips and decision time
DECISION_OVERDRIVE = 1e-3
RAMP_MARGIN = 0.015
RAMP_V_PER_S = 2e4


def comparator_deck(bench):
    return [
        "* ZQ comparator trips and decision",
        bench.includes(),
        "vdd vdd 0 {vdd}", "vss vss 0 0",
        "ven en_src 0 {vdd}", "ren en_src zq_en 1k",
        "vsel sel_src 0 0", "rsel sel_src select 1k",
        "vzq zq_src 0 dc {vdd/2} pwl(0 0 1n 0)", "rzq zq_src zq_node 90",
        "vpd pd_src 0 {vdd/2}", "rpd pd_src pd_node 90",
        "xref zq_en ref_hi ref_lo vdd vss zq_reference",
        "xlow zq_node pd_node select ref_lo zq_en low_p low_n vdd vss zq_comparator",
        "xhigh zq_node pd_node select ref_hi zq_en high_p high_n vdd vss zq_comparator",
        "clow_p low_p 0 5f", "clow_n low_n 0 5f", "chigh_p high_p 0 5f", "chigh_n high_n 0 5f",
        *control(
            "op",
            "let lo = v(ref_lo)", "let hi = v(ref_hi)",
            "echo \"ref_lo_v = $&lo\"", "echo \"ref_hi_v = $&hi\"",

            # slow ramp up and back down through both trips, averaged to cancel the decision lag
            f"let start = lo - {RAMP_MARGIN}", f"let stop = hi + {RAMP_MARGIN}",
            f"let turn = (stop - start) / {RAMP_V_PER_S}",
            "let finish = 2 * turn",
            "set start = \"$&start\"", "set stop = \"$&stop\"",
            "set turn = \"$&turn\"", "set finish = \"$&finish\"",
            "alter @vzq[pwl] = [ 0 $start 20n $start $turn $stop $finish $start ]",
            "tran 1n $finish 0 1n",
            "meas tran up_lo when v(low_p)=v(low_n) rise=1",
            "meas tran down_lo when v(low_p)=v(low_n) fall=1",
            "meas tran up_hi when v(high_p)=v(high_n) rise=1",
            "meas tran down_hi when v(high_p)=v(high_n) fall=1",
            "let slope_up = ($stop - $start) / ($turn - 20n)",
            "let slope_down = ($stop - $start) / ($finish - $turn)",
            "let trip_lo = ($start + (up_lo - 20n) * slope_up + $stop - (down_lo - $turn) * slope_down) / 2",
            "let trip_hi = ($start + (up_hi - 20n) * slope_up + $stop - (down_hi - $turn) * slope_down) / 2",
            "echo \"lower_trip_v = $&trip_lo\"", "echo \"upper_trip_v = $&trip_hi\"",

            # step 20 mV below the lower trip to 1 mV above it, then back to 1 mV below
            "let below = trip_lo - 0.02", "let over = trip_lo + 1m",
            "let back = trip_lo + 0.02", "let under = trip_lo - 1m",
            "set below = \"$&below\"", "set over = \"$&over\"",
            "set back = \"$&back\"", "set under = \"$&under\"",
            "alter @vzq[pwl] = [ 0 $below 40n $below 40.1n $over 120n $over 120.1n $back 160n $back"
            " 160.1n $under 240n $under ]",
            "tran 0.1n 240n",
            "meas tran rise_at when v(low_p)=v(low_n) rise=1 from=40n",
            "meas tran fall_at when v(low_p)=v(low_n) fall=1 from=160n",
            "let decision_rise_ns = (rise_at - 40n) * 1e9",
            "let decision_fall_ns = (fall_at - 160n) * 1e9",
            "echo \"decision_rise_ns = $&decision_rise_ns\"",
            "echo \"decision_fall_ns = $&decision_fall_ns\"",
        ),
    ]


def comparators(bench):
    text, seconds = bench.run("comparators", comparator_deck(bench))
    values = figures(text, ["ref_lo_v", "ref_hi_v", "lower_trip_v", "upper_trip_v",
                            "decision_rise_ns", "decision_fall_ns"])
    if not values["lower_trip_v"] < values["upper_trip_v"]:
        raise ValueError("lower comparator trips above the upper one")
    return values, seconds


# slicer offsets and aperture
def slicer_deck(bench, searches=12, aperture_searches=10):
    """Both slicers on one data input; offsets by bisection on each, aperture on the even one."""
    lines = [
        "* Slicer offsets and aperture",
        bench.includes(),
        ".param vcm={0.75*vdd}",
        "vdd vdd 0 {vdd}",
        "vcm cm 0 {vcm}", "vdiff cmd cm dc 0", "vstep src cmd pulse(0 0 10n 10p 10p 5n 10n)",
        f"rsrc src in {SLICER_SOURCE_OHM}", "cpad in 0 200f",
        "vvref vref_src 0 {vcm}", f"rvref vref_src vref {SLICER_SOURCE_OHM}", "cvref vref 0 200f",
        "vclk clk_src 0 pulse(0 {vdd} 0.6n 50p 50p 575p 1.25n)", "rclk clk_src clk 200",
        "xeven in vref clk even_p even_n vdd 0 slicer",
        "xodd in vref clk odd_p odd_n vdd 0 slicer",
        *[f"xload_{node} {node} vdd loadinv" for node in ("even_p", "even_n", "odd_p", "odd_n")],
        ".subckt loadinv a vdd",
        "xn y a 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26",
        "xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94",
        ".ends loadinv",
    ]
    steps = ["let tedge = 1.875e-9"]

    # offset of each slicer, decision read from its latch nodes 325 ps after the second edge
    for name in ("even", "odd"):
        decision = f"v(x{name}.xp)[length(time)-1] - v(x{name}.xn)[length(time)-1]"
        steps += [
            "let lo = -40m", "let hi = 40m", "let n = 0",
            f"while n lt {searches}",
            "  let mid = (lo + hi)/2",
            "  alter vdiff dc = $&mid",
            "  tran 1p 2.2n",
            f"  let d = {decision}",
            "  set value = \"$&d\"",
            "  destroy all",
            "  if $value gt 0", "    let hi = mid", "  else", "    let lo = mid", "  end",
            "  let n = n + 1",
            "end",
            f"let {name}_offset = (lo + hi)/2",
            f"echo \"{name}_offset_v = $&{name}_offset\"",
        ]

    # sampling function of the even slicer: 10% and 90% instants of a 20 mV step
    decision = "v(xeven.xp)[length(time)-1] - v(xeven.xn)[length(time)-1]"
    for label, below in (("t10", 18e-3), ("t90", 2e-3)):
        steps += [
            f"let va = {-below} + even_offset", f"let vb = {20e-3 - below} + even_offset",
            "alter vdiff dc = 0",
            "let tlo = tedge - 250p", "let thi = tedge + 250p", "let n = 0",
            f"while n lt {aperture_searches}",
            "  let tmid = (tlo + thi)/2",
            "  alter @vstep[pulse] = [ $&va $&vb $&tmid 10p 10p 5n 10n ]",
            "  tran 1p 2.2n",
            f"  let d = {decision}",
            "  set value = \"$&d\"",
            "  destroy all",
            "  if $value gt 0", "    let tlo = tmid", "  else", "    let thi = tmid", "  end",
            "  let n = n + 1",
            "end",
            f"let {label} = ((tlo + thi)/2 - tedge) * 1e12",
            f"echo \"{label}_ps = $&{label}\"",
        ]
    return lines + control(*steps)


def slicers(bench):
    text, seconds = bench.run("slicers", slicer_deck(bench))
    values = figures(text, ["even_offset_v", "odd_offset_v", "t10_ps", "t90_ps"])
    for name in ("even_offset_v", "odd_offset_v"):
        if abs(values[name]) > 0.039:
            raise ValueError(f"{name} {values[name]:.4f} V sits at the end of its search")
    aperture = values["t90_ps"] - values["t10_ps"]
    if aperture <= 0:
        raise ValueError(f"slicer sampling instants out of order: 10% at {values['t10_ps']:.1f} ps, "
                         f"90% at {values['t90_ps']:.1f} ps")
    values["aperture_ps"] = aperture
    return values, seconds


# Vref levels
def vref_levels(bench):
    setup = lane_bench.Setup(bench.header, bench.netlist, bench.work, bench.vdd, "model")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    table = lane_bench.vref_table(setup)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    say(f"  deck vref: {seconds:.1f} CPU s")
    check_vref(table)
    return [float(value) for value in table], seconds


def check_vref(table):
    table = np.asarray(table, dtype=float)
    if table.shape != (VREF_CODES,) or not np.all(np.isfinite(table)):
        raise ValueError("Vref table needs 64 finite levels")
    if np.any(np.diff(table) <= 0):
        raise ValueError("Vref levels do not rise with code")
    return float(np.max(np.diff(table)))


# strobe lines
@dataclass
class StrobePath:
    """Receiver and delay instances of both strobe lines, with their code pins and tap nodes.

    Pins t0..t7 carry dqs_code_t and c0..c7 carry dqs_code_c. Where both lines share
    one delay line, both names map onto its code pins and the two codes must be equal."""
    instances: tuple
    code_pins: dict
    taps: dict
    tap_edges: dict
    receivers: dict
    shared_code: bool


# Two matched lines, each receiver fired by its own DQS crossing and each line with its own code
# Both delay lines are held in reset, so that each register follows its static code.
TWO_LINES = StrobePath(
    instances=("xrcv_t inp inn logic_hi strobe_t vdd 0 strobe_receiver",
               "xrcv_c inn inp logic_hi strobe_c vdd 0 strobe_receiver",
               "xdly_t strobe_t " + " ".join(f"t{k}" for k in range(8)) + " logic_hi clk_t vdd 0 strobe_delay",
               "xdly_c strobe_c " + " ".join(f"c{k}" for k in range(8)) + " logic_hi clk_c vdd 0 strobe_delay"),
    code_pins={"t": [f"t{k}" for k in range(8)], "c": [f"c{k}" for k in range(8)]},
    taps={"t": "xdly_t.tap{}", "c": "xdly_c.tap{}"},
    tap_edges={"t": "rise", "c": "rise"},
    receivers={"t": "strobe_t", "c": "strobe_c"},
    shared_code=False,
)
LINES = ("t", "c")
CLOCKS = {"t": "clk_t", "c": "clk_c"}
SLICERS = {"t": "even", "c": "odd"}
STROBE_RISES = 4
SAMPLE_SEARCHES = 7
CHECK_CODE = 255
PERIOD_TOLERANCE = 20e-12


@dataclass
class StrobeStimulus:
    common_v: float
    swing_v: float
    edge_ps: float

    def waveforms(self):
        """DQS_t and DQS_c at the source: rising edges every strobe period, a last fall, then low."""
        half = self.swing_v / 2
        edge = self.edge_ps * 1e-12
        start = 1.2e-9
        true, comp = [(0.0, self.common_v - half)], [(0.0, self.common_v + half)]
        for k in range(STROBE_RISES):
            rise = start + k * STROBE_PERIOD
            fall = rise + UI
            true += [(rise, self.common_v - half), (rise + edge, self.common_v + half),
                     (fall, self.common_v + half), (fall + edge, self.common_v - half)]
            comp += [(rise, self.common_v + half), (rise + edge, self.common_v - half),
                     (fall, self.common_v - half), (fall + edge, self.common_v + half)]
        return true, comp, fall + edge


def code_levels(path, line_codes, vdd):
    """DC level of every code pin for the codes of the two lines."""
    if path.shared_code and line_codes["t"] != line_codes["c"]:
        raise ValueError("the two lines share one code in this strobe path")
    levels = {}
    for line in LINES:
        for pin, bit in zip(path.code_pins[line], spice.binary(line_codes[line], 8)):
            levels[pin] = vdd * bit
    return levels


def strobe_deck(bench, stimulus, path=TWO_LINES, fine_codes=range(1, FINE_SETTINGS),
                check_codes=(CHECK_CODE,), tap_span=6e-9, fine_span=2e-9):
    """One deck for both lines: taps at code 0, the swept data edge at code 0, the fine
    settings at coarse tap 0, and the last code, which checks the separable table."""
    true, comp, last_edge = stimulus.waveforms()
    pins = sorted(set(path.code_pins["t"]) | set(path.code_pins["c"]))
    vcm = 0.75 * bench.vdd
    lines = [
        "* Strobe path, DQS pad to the slicers' sampling instants",
        bench.includes(),
        lane_bench.supply("vsupply", "vdd", bench.vdd),
        lane_bench.supply("vlogic", "logic_source", bench.vdd), "rlogic logic_source logic_hi 50",
        f"vinp inp_source 0 {spice.pwl(true)}", "rinp inp_source inp 45", "cpadp inp 0 200f",
        f"vinn inn_source 0 {spice.pwl(comp)}", "rinn inn_source inn 45", "cpadn inn 0 200f",
        *[f"v{pin} {pin}_source 0 0" for pin in pins],
        *[f"r{pin} {pin}_source {pin} 1k" for pin in pins],
        *path.instances,
        f"vvref vref_source 0 {vcm:.4f}", f"rvref vref_source vref {SLICER_SOURCE_OHM}", "cvref vref 0 200f",
    ]
    for line in LINES:
        lines += [f"vcm_{line} cm_{line} 0 {vcm:.4f}",
                  f"vstep_{line} step_{line} cm_{line} pulse({-DATA_STEP_V} {DATA_STEP_V} 20n 40p 40p 5n 40n)",
                  f"rdata_{line} step_{line} data_{line} {SLICER_SOURCE_OHM}", f"cdata_{line} data_{line} 0 200f",
                  f"x{SLICERS[line]} data_{line} vref {CLOCKS[line]} {SLICERS[line]}_p {SLICERS[line]}_n vdd 0 slicer"]
    lines.append("xdes even_p odd_p clk_t clk_c logic_hi " + " ".join(f"rx{k}" for k in range(8))
                 + " rx_clk vdd 0 deserializer")

    def set_codes(code_t, code_c):
        levels = code_levels(path, {"t": code_t, "c": code_c}, bench.vdd)
        return [f"alter v{pin} dc = {level:g}" for pin, level in sorted(levels.items())]

    base = ["v(inp)", "v(inn)", "v(clk_t)", "v(clk_c)"]
    # Start from zero with the supplies ramping, because the operating point of the line's
    # latches needs gmin and source stepping, which cost more than the whole transient.
    transient = "tran 2p {stop:.4e} 0 10p uic"
    steps = ["set wr_singlescale", "set wr_vecnames"]

    # taps and receiver at code 0
    taps = sorted({path.taps[line].format(k) for line in LINES for k in range(COARSE_TAPS)},
                  key=lambda name: (len(name), name))
    receivers = sorted(set(path.receivers.values()))
    steps += set_codes(0, 0)
    steps += [transient.format(stop=last_edge + tap_span),
              "wrdata strobe_taps.txt " + " ".join(base + [f"v({node})" for node in receivers + taps])]

    # swept data edge at code 0, both lines at once, bracketed around each clock's last rise
    for line in LINES:
        steps += [f"meas tran clock_{line} when v({CLOCKS[line]})={bench.vdd / 2:.4f} rise=last",
                  f"set clock_{line} = \"$&clock_{line}\""]
    steps.append("destroy all")
    for line in LINES:
        steps += [f"let lo_{line} = $clock_{line} - 100p", f"let hi_{line} = $clock_{line} + 100p"]
    steps += ["let n = 0", f"while n lt {SAMPLE_SEARCHES}"]
    for line in LINES:
        steps += [f"  let mid_{line} = (lo_{line} + hi_{line})/2 - 20p",
                  f"  alter @vstep_{line}[pulse] = [ {-DATA_STEP_V} {DATA_STEP_V} $&mid_{line} 40p 40p 5n 40n ]"]
    steps.append("  " + transient.format(stop=last_edge + fine_span))
    for line in LINES:
        name = SLICERS[line]
        steps += [f"  let d_{line} = v({name}_p)[length(time)-1] - v({name}_n)[length(time)-1]",
                  f"  set value_{line} = \"$&d_{line}\""]
    steps.append("  destroy all")
    for line in LINES:
        steps += [f"  if $value_{line} gt 0", f"    let lo_{line} = (lo_{line} + hi_{line})/2",
                  "  else", f"    let hi_{line} = (lo_{line} + hi_{line})/2", "  end"]
    steps += ["  let n = n + 1", "end"]
    for line in LINES:
        steps += [f"let mid_{line} = (lo_{line} + hi_{line})/2 - 20p",
                  f"alter @vstep_{line}[pulse] = [ {-DATA_STEP_V} {DATA_STEP_V} $&mid_{line} 40p 40p 5n 40n ]"]
    steps += [transient.format(stop=last_edge + fine_span),
              "wrdata strobe_sample.txt " + " ".join(base + ["v(data_t)", "v(data_c)", "v(vref)"]),
              "destroy all"]
    for line in LINES:
        steps.append(f"alter @vstep_{line}[pulse] = [ {-DATA_STEP_V} {DATA_STEP_V} 20n 40p 40p 5n 40n ]")

    # fine settings at coarse tap 0, then the check codes
    for fine in fine_codes:
        steps += set_codes(fine, fine)
        steps += [transient.format(stop=last_edge + fine_span),
                  f"wrdata strobe_code{fine}.txt " + " ".join(base), "destroy all"]
    for code in check_codes:
        steps += set_codes(code, code)
        steps += [transient.format(stop=last_edge + tap_span),
                  f"wrdata strobe_code{code}.txt " + " ".join(base), "destroy all"]
    outputs = (["strobe_taps.txt", "strobe_sample.txt"] + [f"strobe_code{fine}.txt" for fine in fine_codes]
               + [f"strobe_code{code}.txt" for code in check_codes])
    return lines + control(*steps), outputs


def last_crossing(time, signal, level, edge, name):
    found = measure.crossings(time, signal, level, edge)
    if found.size == 0:
        raise ValueError(f"{name} never crosses {level:.3f} V ({edge})")
    return float(found[-1])


def dqs_crossings(wave):
    """Last DQS_t rising and last DQS_c rising crossing at the receiver pad."""
    difference = wave["v(inp)"] - wave["v(inn)"]
    return {"t": last_crossing(wave["time"], difference, 0.0, "rise", "DQS_t - DQS_c"),
            "c": last_crossing(wave["time"], difference, 0.0, "fall", "DQS_t - DQS_c")}


def clock_delays(wave, vdd, rises=STROBE_RISES):
    """Each line's last clock rise after the DQS crossing that fired it.

    The line starts from the supply ramp with its register and output in no known state,
    so it can pulse before the strobe starts and lose or double its first strobe edges.
    Rises before the line's first DQS crossing are left out, and the last two rises must
    be one strobe period apart, which shows that the line runs steadily by then. A line whose
    receiver input starts high passes that level on one line delay later, after the first
    crossing at long codes, so one rise more than the strobe edges is allowed."""
    crossings = dqs_crossings(wave)
    difference = wave["v(inp)"] - wave["v(inn)"]
    first = {"t": measure.crossings(wave["time"], difference, 0.0, "rise")[0],
             "c": measure.crossings(wave["time"], difference, 0.0, "fall")[0]}
    delays = {}
    for line in LINES:
        edges = measure.crossings(wave["time"], wave[f"v({CLOCKS[line]})"], vdd / 2, "rise")
        edges = edges[edges > first[line]]
        if edges.size < 2 or abs(edges[-1] - edges[-2] - STROBE_PERIOD) > PERIOD_TOLERANCE:
            raise ValueError(f"{CLOCKS[line]} does not rise once a strobe period at the end of the run "
                             f"(rises at {', '.join(f'{edge * 1e9:.3f}' for edge in edges)} ns)")
        if edges.size > rises + 1:
            raise ValueError(f"{CLOCKS[line]} rose {edges.size} times for {rises} strobe edges")
        if wave["time"][-1] - edges[-1] < 50e-12:
            raise ValueError(f"{CLOCKS[line]} rose at the very end of the run")
        delays[line] = float(edges[-1] - crossings[line])
        if delays[line] <= 0:
            raise ValueError(f"{CLOCKS[line]} rose before the DQS crossing that fires it")
    return delays


def separable_table(fine_delays, tap_delays):
    """Delay of every code from its fine setting at tap 0 and its coarse tap's offset."""
    fine_delays = np.asarray(fine_delays, dtype=float)
    tap_delays = np.asarray(tap_delays, dtype=float)
    if fine_delays.shape != (FINE_SETTINGS,) or tap_delays.shape != (COARSE_TAPS,):
        raise ValueError("a strobe table needs 8 fine and 32 coarse delays")
    if not (np.all(np.isfinite(fine_delays)) and np.all(np.isfinite(tap_delays))):
        raise ValueError("strobe delays must be finite")
    code = np.arange(STROBE_CODES)
    return fine_delays[code % FINE_SETTINGS] + tap_delays[code // FINE_SETTINGS] - tap_delays[0]


def strobe_tables(bench, stimulus, path=TWO_LINES, work=None):
    """Code-to-sampling-instant table of each line, in seconds from the DQS crossing that fires it."""
    lines, outputs = strobe_deck(bench, stimulus, path)
    _, seconds = bench.run("strobe", lines, outputs)
    read = lambda name: measure.read_wrdata(bench.work / name)  # noqa: E731

    def delays_of(name):
        try:
            return clock_delays(read(name), bench.vdd)
        except ValueError as error:
            raise ValueError(f"{name}: {error}") from None

    # taps and code 0
    wave = read("strobe_taps.txt")
    crossings = dqs_crossings(wave)
    at_zero = delays_of("strobe_taps.txt")
    taps = {}
    for line in LINES:
        edges = []
        for k in range(COARSE_TAPS):
            node = f"v({path.taps[line].format(k)})"
            edges.append(last_crossing(wave["time"], wave[node], bench.vdd / 2, path.tap_edges[line], node))
        taps[line] = np.array(edges) - crossings[line]
        if np.any(np.diff(taps[line]) <= 0):
            raise ValueError(f"line {line}: tap delays do not grow along the chain")

    # sampling instant against the clock at code 0
    sample = read("strobe_sample.txt")
    sample_crossings = dqs_crossings(sample)
    offsets = {}
    for line in LINES:
        instant = last_crossing(sample["time"], sample[f"v(data_{line})"] - sample["v(vref)"], 0.0, "rise",
                                f"data_{line}")
        offsets[line] = instant - sample_crossings[line] - at_zero[line]

    # fine settings and check codes
    fine = {line: [at_zero[line]] for line in LINES}
    for setting in range(1, FINE_SETTINGS):
        delays = delays_of(f"strobe_code{setting}.txt")
        for line in LINES:
            fine[line].append(delays[line])
    tables, checks = {}, {}
    for line in LINES:
        tables[line] = separable_table(fine[line], taps[line]) + offsets[line]
    for code in (CHECK_CODE,):
        delays = delays_of(f"strobe_code{code}.txt")
        checks[code] = {line: delays[line] + offsets[line] - tables[line][code] for line in LINES}

    # receiver duty at code 0, from its second-to-last pulse
    duty = {}
    for node in sorted(set(path.receivers.values())):
        rises = measure.crossings(wave["time"], wave[f"v({node})"], bench.vdd / 2, "rise")
        falls = measure.crossings(wave["time"], wave[f"v({node})"], bench.vdd / 2, "fall")
        if rises.size < 2 or falls.size < 2:
            raise ValueError(f"receiver output {node} shows too few pulses")
        high = falls[falls > rises[-2]][0] - rises[-2]
        duty[node] = float(high - UI)
    return {"tables": tables, "offsets": offsets, "fine": fine, "taps": taps, "checks": checks,
            "receiver_duty_error": duty, "seconds": seconds}
