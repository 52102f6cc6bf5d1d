"""Block decks for the link model"""
import math
import re
import sys
from dataclasses import dataclass, field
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
        text = spice.run(deck, self.work / f"{name}.log")
        seconds = spice.last_cpu()
        for output in outputs:
            if not (self.work / output).exists():
                raise spice.SimulationError(f"{name} wrote no {output}")
        say(f"  deck {name}: {seconds:.1f} CPU s")
        return text, seconds


def control(*lines):
    return [".control", "set num_threads=1", *lines, ".endc", ".end"]


# driver levels and edges, and transmit timing of DQ and DQS
# Each class of DQ edge (rising or falling, starting an even or an odd bit) occurs three times,
# and the twelve edges cover all eight word positions. The last word is quiet for the levels.
DRIVER_BITS = [0, 1, 0, 1, 1, 1, 0, 1] + [0, 0, 1, 0, 1, 0, 1, 0] + [0] * 8
DRIVER_WORDS = ("tx", "strobe_t", "strobe_c")
DRIVER_PADS = {"dq": "dq", "st": "dqs_t", "sc": "dqs_c"}

# Bit k ideally starts at TRANSMIT_ORIGIN + k UI on DQ and DQS alike. The origin is the mid-rail
# rise of clk800_c at its source that selects bit 0 in the serializer's last stage, 1.9 ns after
# the clk200 edge that captures word 0.
TRANSMIT_ORIGIN = lane_bench.CLOCK_START + 3 * UI + lane_bench.CLOCK_EDGE / 2
# The run goes on one UI after the last bit, so that a launch lag up to 1.5 UI ends inside it.
TRANSMIT_AFTER = UI
TRANSMIT_GRID = 0.5e-12


def strobe_bits(count):
    """DQS_t bits: high in every even bit, starting at bit 0."""
    return (np.arange(count) % 2 == 0).astype(int)


def driver_deck(bench, pu_code, pd_code, name):
    """One pad's serializer, predriver and output stage, as in the writer, into 45 ohm and 200 fF."""
    bits = np.array(DRIVER_BITS)
    strobe = strobe_bits(bits.size)
    words = dict(zip(DRIVER_PADS, DRIVER_WORDS))[name]
    pad = DRIVER_PADS[name]
    sent = {"tx": bits, "strobe_t": strobe, "strobe_c": 1 - strobe}[words]
    stop = TRANSMIT_ORIGIN + bits.size * UI + TRANSMIT_AFTER
    codes = " ".join(lane_bench.level(b) for b in spice.thermometer(pu_code) + spice.thermometer(pd_code))
    gates = " ".join(f"{name}_g{k}" for k in range(38))
    lines = [
        f"* {pad} driver into 45 ohm and 200 fF",
        bench.includes(),
        lane_bench.supply("vsupply", "vdd", bench.vdd),
        *lane_bench.clock_sources(bench.vdd, stop, lane_bench.CLOCK_START),
        *lane_bench.word_sources(sent, bench.vdd, words, lane_bench.CLOCK_START),
        f"xser_{name} " + " ".join(f"{words}{k}" for k in range(8))
        + f" clk200 clk400_t clk400_c clk800_t clk800_c ser_{name} vdd 0 serializer",
        f"xpre_{name} ser_{name} logic_hi 0 {codes} {gates} vdd 0 predriver",
        f"xout_{name} {pad} {gates} vdd 0 output_stage",
        f"rload_{name} {pad} vdd 45",
        f"cpad_{name} {pad} 0 200f",
    ]
    # KLU and device bypass, as in the lane, moved no crossing by more than 0.03 ps at any corner
    # and cut the transient by a sixth to a third.
    options = [f"option {option}" for option in lane_bench.LANE_SETTINGS.options]
    return lines + control(*options, f"save v({pad})", lane_bench.transient(stop), "set wr_singlescale",
                           "set wr_vecnames", f"wrdata driver_{pad}.txt v({pad})")


def pad_levels(time, pad, vdd):
    """Settled low and high levels of a pad pulled to VDDQ through 45 ohm.

    The low level is taken from the quiet tail and the high level from the middle of the ones."""
    low = float(np.median(pad[time > time[-1] - 3e-9]))
    ones = pad > (low + vdd) / 2
    high = float(np.median(pad[ones])) if ones.any() else low
    if not (0.2 * vdd < low < 0.8 * vdd) or not high > low + 0.2 * vdd:
        raise ValueError(f"driver levels {low:.3f} V and {high:.3f} V are not those of a driven pad")
    return low, high


def driver_edges(time, pad, vdd):
    """Settled levels and median 20-80% rise and fall times of the pad into 45 ohm to VDDQ."""
    low, high = pad_levels(time, pad, vdd)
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


def launch_lag(time, strobe, origin, count):
    """Delay from each bit start to the strobe crossing that the bit launches, from the phase of
    the strobe's rising crossings against the even bits.

    The delay must be shorter than two UI. Only crossings from 2 UI after the origin are read, so
    the bits of the serializer's power-up state never count."""
    rises = measure.crossings(time, strobe, 0.0, "rise")
    rises = rises[(rises >= origin + STROBE_PERIOD) & (rises < origin + count * UI)]
    if rises.size < 2:
        raise ValueError(f"DQS shows {rises.size} rising crossings over bits 2 to {count - 1}")
    turn = np.exp(2j * np.pi * (rises - origin) / STROBE_PERIOD)
    lag = float(np.angle(np.mean(turn)) % (2 * np.pi) / (2 * np.pi) * STROBE_PERIOD)
    spread = np.abs(np.angle(turn * np.exp(-2j * np.pi * lag / STROBE_PERIOD))) / (2 * np.pi) * STROBE_PERIOD
    if np.max(spread) > UI / 4:
        raise ValueError(f"DQS rising crossings lie up to {np.max(spread) * 1e12:.0f} ps off a common "
                         "phase, so they do not all start even bits")
    return lag


def bit_edges(time, signal, level, bits, origin, lag, name):
    """Crossing offsets of level from the start of each bit that begins with a change, grouped by
    direction and by the parity of the bit.

    Each bit after the first must hold exactly the crossing its change asks for, within half a UI
    of its start plus the launch lag, and no other, so a lost, extra or reversed edge fails."""
    offsets = {(edge, parity): [] for edge in ("rise", "fall") for parity in ("even", "odd")}
    rises = measure.crossings(time, signal, level, "rise")
    falls = measure.crossings(time, signal, level, "fall")
    for k in range(1, bits.size):
        start = origin + k * UI
        low, high = start + lag - UI / 2, start + lag + UI / 2
        up = rises[(rises >= low) & (rises < high)]
        down = falls[(falls >= low) & (falls < high)]
        change = int(bits[k] - bits[k - 1])
        expected = {1: (1, 0), -1: (0, 1), 0: (0, 0)}[change]
        if (up.size, down.size) != expected:
            raise ValueError(f"{name}: bit {k} shows {up.size} rising and {down.size} falling crossings "
                             f"within half a UI of its launch, expected {expected[0]} and {expected[1]}")
        if change:
            edge = "rise" if change > 0 else "fall"
            found = up if change > 0 else down
            offsets[(edge, "even" if k % 2 == 0 else "odd")].append(float(found[0] - start))
    return offsets


def class_mean(offsets, edge, parity, name):
    found = offsets[(edge, parity)]
    if not found:
        raise ValueError(f"{name} has no {edge} edge starting an {parity} bit")
    return float(np.mean(found))


def transmit_figures(time, dq, dqs_t, dqs_c, bits, origin, vdd):
    """Launch timing of DQ and DQS against the ideal bit starts origin + k UI, in ps.

    DQ is read at its mid-swing and DQS at the zero crossing of dqs_t - dqs_c, which is high in
    the even bits."""
    time = measure.check_values(time, "time")
    dq, dqs_t, dqs_c = (measure.check_values(wave, name) for wave, name in
                        ((dq, "DQ"), (dqs_t, "DQS_t"), (dqs_c, "DQS_c")))
    if not time.shape == dq.shape == dqs_t.shape == dqs_c.shape:
        raise ValueError("time, DQ, DQS_t and DQS_c differ in length")
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 2 or not np.isin(bits, (0, 1)).all():
        raise ValueError("transmit bits must be a list of at least two 0 and 1")
    bits = bits.astype(int)
    if time[0] > origin or time[-1] < origin + bits.size * UI:
        raise ValueError(f"the wave ({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns) does not cover "
                         f"bits 0 to {bits.size - 1} from {origin * 1e9:.3f} ns")

    # edge offsets of each class
    strobe_wave = dqs_t - dqs_c
    lag = launch_lag(time, strobe_wave, origin, bits.size)
    end = origin + (bits.size - 0.5) * UI + lag
    if time[-1] < end:
        raise ValueError(f"the wave ends {(end - time[-1]) * 1e12:.0f} ps before the launch of the last "
                         "bit is over")
    low, high = pad_levels(time, dq, vdd)
    data = bit_edges(time, dq, (low + high) / 2, bits, origin, lag, "DQ")
    strobe = bit_edges(time, strobe_wave, 0.0, strobe_bits(bits.size), origin, lag, "DQS")
    rise_even, rise_odd, fall_even, fall_odd = (class_mean(data, edge, parity, "DQ") for edge, parity in
                                                (("rise", "even"), ("rise", "odd"), ("fall", "even"),
                                                 ("fall", "odd")))
    strobe_rise = class_mean(strobe, "rise", "even", "DQS")
    strobe_fall = class_mean(strobe, "fall", "odd", "DQS")

    # widths, duty and skew
    even = (rise_even + fall_even) / 2
    odd = (rise_odd + fall_odd) / 2
    figures = {
        "dq_rise_even_ps": rise_even, "dq_rise_odd_ps": rise_odd,
        "dq_fall_even_ps": fall_even, "dq_fall_odd_ps": fall_odd,
        "dqs_rise_ps": strobe_rise, "dqs_fall_ps": strobe_fall,
        "driver_rise_delay_ps": (rise_even + rise_odd) / 2,
        "driver_fall_delay_ps": (fall_even + fall_odd) / 2,
        "even_width_ps": UI + odd - even,
        "odd_width_ps": UI + even - odd,
        "dq_dqs_skew_ps": (even + odd) / 2 - (strobe_rise + strobe_fall) / 2,
    }
    figures = {key: value * 1e12 for key, value in figures.items()}
    figures["dqs_duty"] = (UI + strobe_fall - strobe_rise) / (2 * UI)
    return figures


def driver(bench, pu_code, pd_code):
    """Levels, edges and transmit timing of the three pads. Each pad runs in a deck of its own from
    the same clocks, because one deck of all three holds about 2 GB."""
    seconds, waves = 0.0, {}
    for name, pad in DRIVER_PADS.items():
        _, spent = bench.run(f"driver_{pad}", driver_deck(bench, pu_code, pd_code, name), [f"driver_{pad}.txt"])
        seconds += spent
        wave = measure.read_wrdata(bench.work / f"driver_{pad}.txt")
        if f"v({pad})" not in wave:
            raise ValueError(f"the {pad} driver run holds no v({pad})")
        waves[pad] = (wave["time"], wave[f"v({pad})"])

    # every pad on one fine grid, each from its own run's points
    start = max(time[0] for time, _ in waves.values())
    stop = min(time[-1] for time, _ in waves.values())
    time = np.arange(start, stop, TRANSMIT_GRID)
    pads = {pad: np.interp(time, *waves[pad]) for pad in waves}
    low, high, rise, fall = driver_edges(*waves["dq"], bench.vdd)
    timing = transmit_figures(time, pads["dq"], pads["dqs_t"], pads["dqs_c"], DRIVER_BITS, TRANSMIT_ORIGIN,
                              bench.vdd)
    return {"driver_low_v": low, "driver_high_v": high, "driver_rise_ps": rise * 1e12,
            "driver_fall_ps": fall * 1e12, **timing}, seconds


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


# slicer offsets, aperture and sensitivity
# The sensitivity is the smallest overdrive that separates the outputs by half the supply within
# 500 ps of the clock's mid-rail rise. It is searched geometrically down to 1 uV, the simulator's
# voltage tolerance.
SENSITIVITY_DELAY = 500e-12
# Each run stops at a fixed instant on the 1 ps grid, past the read instant, while the clock is
# still high, and reads the outputs there by interpolation. Runs that stopped on the read instant
# itself failed with a vanishing last step at ss and -40 C.
SENSITIVITY_STOP = 2.45e-9
SENSITIVITY_RANGE = (1e-6, 50e-3)
SENSITIVITY_SEARCHES = 6
SENSITIVITY_OFFSET_STEPS = 4
SENSITIVITY_CHANGE = 1.3e-9
SLICER_EDGE = 1.875e-9
CLOCK_RISE_TOLERANCE = 100e-12


def slicer_deck(bench, searches=12, aperture_searches=10, sensitivity_searches=SENSITIVITY_SEARCHES):
    """Both slicers on one data input; offsets by bisection on each, aperture and sensitivity on
    the even one."""
    lines = [
        "* Slicer offsets, aperture and sensitivity",
        bench.includes(),
        ".param vcm={0.75*vdd}",
        "vdd vdd 0 {vdd}",
        "vcm cm 0 {vcm}", "vdiff cmd cm dc 0", "vstep src cmd pulse(0 0 10n 10p 10p 5n 10n)",
        f"rsrc src in {SLICER_SOURCE_OHM}", "cpad in 0 200f",
        "vvref vref_src 0 {vcm}", f"rvref vref_src vref {SLICER_SOURCE_OHM}", "cvref vref 0 200f",
        "vclk clk_src 0 pulse(0 {vdd} 0.6n 50p 50p 575p 1.25n)", "rclk clk_src clk 200",
        "xeven in vref clk 0 0 0 0 0 0 vdd even_p even_n vdd 0 slicer",
        "xodd in vref clk 0 0 0 0 0 0 vdd odd_p odd_n vdd 0 slicer",
        *[f"xload_{node} {node} vdd loadinv" for node in ("even_p", "even_n", "odd_p", "odd_n")],
        ".subckt loadinv a vdd",
        "xn y a 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26",
        "xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94",
        ".ends loadinv",
    ]
    steps = [f"let tedge = {SLICER_EDGE}"]

    # Offset of each slicer, decision read from its latch nodes 325 ps after the second edge. The
    # even slicer's offset is bisected to 1.2 uV, four steps further, because its sensitivity is
    # measured from it and lies within a few uV of it at typical.
    for name, count in (("even", searches + SENSITIVITY_OFFSET_STEPS), ("odd", searches)):
        decision = f"v(x{name}.xp)[length(time)-1] - v(x{name}.xn)[length(time)-1]"
        steps += [
            "let lo = -40m", "let hi = 40m", "let n = 0",
            f"while n lt {count}",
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

    # mid-rail rise of the second clock edge at the slicer
    half = bench.vdd / 2
    steps += [
        "alter @vstep[pulse] = [ 0 0 10n 10p 10p 5n 10n ]",
        "tran 1p 2.2n",
        f"meas tran clock_rise when v(clk)={half:.4f} rise=2",
        "let clock_rise_ps = clock_rise * 1e12",
        "echo \"clock_rise_ps = $&clock_rise_ps\"",
        f"let read_at = clock_rise + {SENSITIVITY_DELAY}",
        "set read_at = \"$&read_at\"",
        "destroy all",
    ]

    # Sensitivity of the even slicer on each side of its offset, read on the outputs that the
    # deserializer takes. The input sits 100 mV on the far side at the first clock edge, because
    # a set-reset latch that already holds the answer would pass at any overdrive.
    for label, sign in (("one", 1), ("zero", -1)):
        steps += [
            f"let lo = {SENSITIVITY_RANGE[0]}", f"let hi = {SENSITIVITY_RANGE[1]}", "let n = 0",
            f"while n lt {sensitivity_searches}",
            "  let mid = sqrt(lo * hi)",
            f"  let va = even_offset - ({sign * DATA_STEP_V:g})",
            f"  let vb = even_offset + ({sign}) * mid",
            f"  alter @vstep[pulse] = [ $&va $&vb {SENSITIVITY_CHANGE} 10p 10p 5n 10n ]",
            f"  tran 1p {SENSITIVITY_STOP:g}",
            "  meas tran high find v(even_p) at=$read_at",
            "  meas tran low find v(even_n) at=$read_at",
            f"  let d = ({sign}) * (high - low)",
            "  set value = \"$&d\"",
            "  destroy all",
            f"  if $value ge {half:.4f}", "    let hi = mid", "  else", "    let lo = mid", "  end",
            "  let n = n + 1",
            "end",
            f"let sensitivity_{label} = sqrt(lo * hi)",
            f"echo \"sensitivity_{label}_v = $&sensitivity_{label}\"",
        ]
    return lines + control(*steps)


def slicer_sensitivity(one, zero, searches=SENSITIVITY_SEARCHES, span=SENSITIVITY_RANGE):
    """The larger of the two overdrives that resolve a one and a zero.

    A search that resolved even the smallest overdrive tried returns that overdrive, which bounds
    the figure from above. Raise on a figure that is not finite or lies outside the search, and on
    one that never resolved within the search."""
    step = (span[1] / span[0]) ** (0.5 ** (searches + 1))
    for name, value in (("one", one), ("zero", zero)):
        if not math.isfinite(value) or not span[0] <= value <= span[1]:
            raise ValueError(f"slicer sensitivity to a {name} is {value}, outside its search "
                             f"({span[0]:g} to {span[1]:g} V)")
        if value > span[1] / step ** 1.01:
            raise ValueError(f"the slicer does not resolve {span[1] * 1e3:.0f} mV to a {name} within "
                             f"{SENSITIVITY_DELAY * 1e12:.0f} ps")
    return max(one, zero)


def slicers(bench):
    text, seconds = bench.run("slicers", slicer_deck(bench))
    values = figures(text, ["even_offset_v", "odd_offset_v", "t10_ps", "t90_ps", "clock_rise_ps",
                            "sensitivity_one_v", "sensitivity_zero_v"])
    for name in ("even_offset_v", "odd_offset_v"):
        if abs(values[name]) > 0.039:
            raise ValueError(f"{name} {values[name]:.4f} V sits at the end of its search")
    if abs(values["clock_rise_ps"] * 1e-12 - SLICER_EDGE) > CLOCK_RISE_TOLERANCE:
        raise ValueError(f"the slicer clock rises at {values['clock_rise_ps']:.1f} ps, not near "
                         f"{SLICER_EDGE * 1e12:.0f} ps")
    if values["clock_rise_ps"] * 1e-12 + SENSITIVITY_DELAY >= SENSITIVITY_STOP:
        raise ValueError(f"the sensitivity is read at {values['clock_rise_ps'] + SENSITIVITY_DELAY * 1e12:.1f} ps, "
                         f"after its runs stop at {SENSITIVITY_STOP * 1e12:.0f} ps")
    values["sensitivity_v"] = slicer_sensitivity(values["sensitivity_one_v"], values["sensitivity_zero_v"])
    aperture = values["t90_ps"] - values["t10_ps"]
    if aperture <= 0:
        raise ValueError(f"slicer sampling instants out of order: 10% at {values['t10_ps']:.1f} ps, "
                         f"90% at {values['t90_ps']:.1f} ps")
    values["aperture_ps"] = aperture
    return values, seconds


# offset trim of both slicers at a Vref level
TRIM_CODES = 64
TRIM_MIDDLE = 32
TRIM_SPAN_V = 50e-3
TRIM_SEARCHES = 11


def trim_deck(bench, level, full=True, searches=TRIM_SEARCHES):
    """Both slicers on one data input at a common level. Each lands as the logic's search does,
    both inputs at Vref through the select, and its threshold through the pad is bisected at the
    landed code, and with full at the middle and both end codes too. A 2 ps step halves the deck's
    cost and moves a threshold by about 0.01 mV, as in the slicer bench."""
    lines = [
        "* Slicer offset trim",
        bench.includes(),
        f".param level={level:.6f}",
        "vdd vdd 0 {vdd}",
        "vcm cm 0 {level}", "vdiff cmd cm dc 0",
        f"rsrc cmd in {SLICER_SOURCE_OHM}", "cpad in 0 200f",
        "vvref vref_src 0 {level}", f"rvref vref_src vref {SLICER_SOURCE_OHM}", "cvref vref 0 200f",
        "vclk clk_src 0 pulse(0 {vdd} 0.6n 50p 50p 575p 1.25n)", "rclk clk_src clk 200",
        "vsel sel 0 0",
    ]
    for name in ("even", "odd"):
        lines += [f"v{name}{k} {name}{k} 0 {'{vdd}' if k == 5 else 0}" for k in range(6)]
        lines.append(f"x{name} in vref clk sel " + " ".join(f"{name}{k}" for k in range(6))
                     + f" {name}_p {name}_n vdd 0 slicer")
    lines += [*[f"xload_{node} {node} vdd loadinv" for node in ("even_p", "even_n", "odd_p", "odd_n")],
              ".subckt loadinv a vdd",
              "xn y a 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26",
              "xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94",
              ".ends loadinv"]
    vdd = bench.vdd

    def set_code(name, code):
        return [f"alter v{name}{k} dc = {vdd if bit else 0}" for k, bit in enumerate(spice.binary(code, 6))]

    def set_code_vector(name):
        # the code held in the vector code, bit by bit
        out = []
        for k in range(6):
            out += [f"let bit = floor(code/{2 ** k}) - 2*floor(code/{2 ** (k + 1)})",
                    f"let level_bit = bit*{vdd}", f"alter v{name}{k} dc = $&level_bit"]
        return out

    def bisect(name, label):
        decision = f"v(x{name}.xp)[length(time)-1] - v(x{name}.xn)[length(time)-1]"
        return ["alter vsel dc = 0",
                f"let lo = {-TRIM_SPAN_V}", f"let hi = {TRIM_SPAN_V}", "let n = 0",
                f"while n lt {searches}",
                "  let mid = (lo + hi)/2", "  alter vdiff dc = $&mid", "  tran 2p 2.2n",
                f"  let d = {decision}", "  set value = \"$&d\"", "  destroy all",
                "  if $value gt 0", "    let hi = mid", "  else", "    let lo = mid", "  end",
                "  let n = n + 1", "end",
                f"let {name}_{label} = (lo + hi)/2",
                f"echo \"{name}_{label}_v = $&{name}_{label}\""]

    steps = []
    for name in ("even", "odd"):
        other = "odd" if name == "even" else "even"
        decision = f"v(x{name}.xp)[length(time)-1] - v(x{name}.xn)[length(time)-1]"
        steps += set_code(other, TRIM_MIDDLE)
        if full:
            for label, code in (("low", 0), ("high", TRIM_CODES - 1), ("middle", TRIM_MIDDLE)):
                steps += set_code(name, code) + bisect(name, label)

        # From the middle code the search steps toward balance while the decision stays, and
        # lands on the first code that flips it.
        # Where the range runs out, the end code is applied and flagged, as the logic does.
        steps += ["alter vdiff dc = 0", f"alter vsel dc = {vdd}",
                  f"let code = {TRIM_MIDDLE}", "let first = -1", "let landed = -1", "let range = 0", "let n = 0",
                  f"while n lt {TRIM_MIDDLE + 1}",
                  *["  " + line for line in set_code_vector(name)],
                  "  tran 2p 2.2n", f"  let d = {decision}", "  set value = \"$&d\"", "  destroy all",
                  "  let decision = 0", "  if $value gt 0", "    let decision = 1", "  end",
                  "  if first lt 0", "    let first = decision", "  end",
                  "  if decision ne first", "    let landed = code", f"    let n = {TRIM_MIDDLE + 1}",
                  "  else", "    let next = code + 2*first - 1",
                  f"    if next lt 0", "      let landed = code", "      let range = 1",
                  f"      let n = {TRIM_MIDDLE + 1}", "    end",
                  f"    if next gt {TRIM_CODES - 1}", "      let landed = code", "      let range = 1",
                  f"      let n = {TRIM_MIDDLE + 1}", "    end",
                  "    let code = next",
                  "  end", "  let n = n + 1", "end",
                  f"echo \"{name}_code = $&landed\"", f"echo \"{name}_range = $&range\"",
                  "let code = landed", "if code lt 0", f"  let code = {TRIM_MIDDLE}", "end",
                  *set_code_vector(name), *bisect(name, "landed")]
    return lines + control(*steps)


def trim_figures(values, name, full, span=TRIM_SPAN_V):
    """One slicer's trim from the deck's figures: the landed code, its residual threshold and, with
    full, the threshold at the middle code and the volts a code on each side of it."""
    code = values[f"{name}_code"]
    if not math.isfinite(code) or code != int(code) or not 0 <= code < TRIM_CODES:
        raise ValueError(f"the {name} slicer's trim search landed on no code ({code:g})")
    labels = ("landed", "low", "high", "middle") if full else ("landed",)
    for label in labels:
        value = values[f"{name}_{label}_v"]
        if not abs(value) < span * 0.98:
            raise ValueError(f"the {name} slicer's threshold at its {label} code, {value:g} V, sits at the "
                             f"end of its search")
    flag = values[f"{name}_range"]
    if flag not in (0, 1):
        raise ValueError(f"the {name} slicer's range flag reads {flag:g}, neither 0 nor 1")
    out = {"code": int(code), "residual_v": values[f"{name}_landed_v"], "range": bool(flag)}
    if full:
        low = (values[f"{name}_middle_v"] - values[f"{name}_low_v"]) / TRIM_MIDDLE
        high = (values[f"{name}_high_v"] - values[f"{name}_middle_v"]) / (TRIM_CODES - 1 - TRIM_MIDDLE)
        if not (low > 0 and high > 0):
            raise ValueError(f"the {name} slicer's threshold does not rise with its trim code: "
                             f"{low * 1e3:.3f} and {high * 1e3:.3f} mV a code below and above the middle")
        out.update({"offset_v": values[f"{name}_middle_v"], "step_low_v": low, "step_high_v": high})
    return out


def slicer_trim(bench, level, full=True, name="trim"):
    """Trim of clk_t's slicer (even bits) and clk_c's (odd bits) at a Vref level."""
    text, seconds = bench.run(name, trim_deck(bench, level, full))
    labels = ("landed", "low", "high", "middle") if full else ("landed",)
    names = [f"{slicer}_{key}" for slicer in ("even", "odd") for key in
             ["code", "range"] + [f"{label}_v" for label in labels]]
    values = figures(text, names)
    return {line: trim_figures(values, SLICERS_BY_LINE[line], full) for line in ("t", "c")}, seconds


SLICERS_BY_LINE = {"t": "even", "c": "odd"}


# Vref levels
def vref_levels(bench):
    setup = lane_bench.Setup(bench.header, bench.netlist, bench.work, bench.vdd, "model")
    table = lane_bench.vref_table(setup)
    seconds = spice.last_cpu()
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
    """Receiver and delay instances of both strobe lines, with their code pins and probed nodes.

    Pins t0..t7 carry dqs_code_t and c0..c7 carry dqs_code_c. Where both lines share
    one delay line, both names map onto its code pins and the two codes must be equal."""
    instances: tuple
    code_pins: dict
    taps: dict
    tap_edges: dict
    receivers: dict
    shared_code: bool
    inner: dict = field(default_factory=dict)


# Two matched lines, each receiver fired by its own DQS crossing and each line with its own code
# Both delay lines are held in reset, so that each register follows its code pins at once.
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
    inner={"t": "xdly_t.{}", "c": "xdly_c.{}"},
)
LINES = ("t", "c")
CLOCKS = {"t": "clk_t", "c": "clk_c"}
SLICERS = {"t": "even", "c": "odd"}
CHECK_CODE = 255
PERIOD_TOLERANCE = 20e-12

# A rising clock edge leaves each line's select output falling and its fine stage falling.
SELECT_EDGES = (("selected", "fall"), ("fine2", "fall"))
THERMOMETER = [f"t{k}" for k in range(FINE_SETTINGS - 1)]
SELECT_LEVELS = [f"g{k}" for k in range(5)]

# schedule of the strobe run
STROBE_START = 1.2e-9
SETTLED_EDGE = 2
CODE_DELAY = -360e-12
CODE_EDGE = 50e-12
CHECK_SPAN = 2.6e-9
# Device bypass moved no clock rise of the strobe run by more than 0.4 ps and cut its CPU time by a tenth.
STROBE_OPTIONS = ("klu", "bypass=1")
CODE_GUARD = 30e-12

# tap probe
PROBE_EDGE = 4e-9
PROBE_SPAN = 4.5e-9
PROBE_TAP_RANGE = (30e-12, 140e-12)

# replay of the clock drivers into the slicers
SAMPLE_SEARCHES = 7
SAMPLE_SPAN = 100e-12
REPLAY_START = 1.5e-9
REPLAY_BEFORE = 300e-12
REPLAY_AFTER = 500e-12
# The rebuilt clock's inverter takes its own mismatch draw, which moved its rise 2.3 ps in one
# sample. The offset is taken against the rebuilt rise, so this only catches a wrong window.
REPLAY_TOLERANCE = 10e-12
REPLAY_FLATNESS = 2e-3


@dataclass
class StrobeStimulus:
    common_v: float
    swing_v: float
    edge_ps: float

    def crossing(self, line, edge):
        """Nominal DQS crossing that fires the line's strobe edge number edge."""
        return STROBE_START + edge * STROBE_PERIOD + (UI if line == "c" else 0.0) + self.edge_ps * 0.5e-12

    def waveforms(self, count):
        """DQS_t and DQS_c at the source: count rising edges one strobe period apart, then low."""
        half = self.swing_v / 2
        edge = self.edge_ps * 1e-12
        true, comp = [(0.0, self.common_v - half)], [(0.0, self.common_v + half)]
        for k in range(count):
            rise = STROBE_START + k * STROBE_PERIOD
            fall = rise + UI
            true += [(rise, self.common_v - half), (rise + edge, self.common_v + half),
                     (fall, self.common_v + half), (fall + edge, self.common_v - half)]
            comp += [(rise, self.common_v + half), (rise + edge, self.common_v - half),
                     (fall, self.common_v - half), (fall + edge, self.common_v + half)]
        return true, comp


@dataclass
class StrobePlan:
    """Codes in the order they are set, the strobe edge each is measured on, and when each line
    takes the next code."""
    codes: tuple
    edges: tuple
    changes: dict
    stop: float
    count: int


def strobe_codes():
    """Code 0 and the fine settings at tap 0, every coarse tap from the bottom up, then the check code."""
    coarse = tuple(FINE_SETTINGS * k for k in range(1, COARSE_TAPS))
    return (0, *range(1, FINE_SETTINGS), *coarse, CHECK_CODE)


def strobe_plan(stimulus, tap_delay, settled=SETTLED_EDGE):
    """One code a strobe edge, each set a fixed time before its edge reaches the code's tap.

    A code is set CODE_DELAY before its DQS crossing plus one tap delay for each coarse step, so
    it reaches the select while the edge before it has left the fine stage and before its own edge
    reaches the tap below the selected one, and the fine loads while no edge is in the fine
    stage. The coarse codes run upwards, so the edge before each one leaves the select one tap
    earlier than its own edge arrives."""
    if not PROBE_TAP_RANGE[0] <= tap_delay <= PROBE_TAP_RANGE[1]:
        raise ValueError(f"a tap delay of {tap_delay * 1e12:.1f} ps cannot set the strobe run's schedule")
    codes = strobe_codes()
    edges = tuple(settled + k for k in range(len(codes)))
    changes = {line: [stimulus.crossing(line, edge) + CODE_DELAY + (code // FINE_SETTINGS) * tap_delay
                      for code, edge in zip(codes[1:], edges[1:])] for line in LINES}
    stop = max(times[-1] for times in changes.values()) + CHECK_SPAN
    count = int(math.ceil((stop - STROBE_START) / STROBE_PERIOD)) + 1
    return StrobePlan(codes, edges, changes, stop, count)


def tap_probe_deck(bench):
    """A bare copy of the line's chain and leaves, with one rising edge."""
    lines = [
        "* Strobe delay chain, tap speed",
        bench.includes(),
        lane_bench.supply("vsupply", "vdd", bench.vdd),
        f"vin in_source 0 pwl(0 0 {PROBE_EDGE:.4e} 0 {PROBE_EDGE + CODE_EDGE:.4e} {bench.vdd})",
        "rin in_source in 1k",
    ]
    # Load each leaf with 1 fF in place of the first select level, whose load does not reach the chain.
    previous = "in"
    for k in range(COARSE_TAPS):
        lines += [f"xtap{k} {previous} tap{k} vdd 0 strobe_delay_tap",
                  f"xleaf{k} tap{k} leaf{k} vdd 0 strobe_delay_leaf", f"cleaf{k} leaf{k} 0 1f"]
        previous = f"tap{k}"
    lines.append("xend tap31 end vdd 0 strobe_delay_inverter wn=0.84 wp=2")
    steps = ["set wr_singlescale", "set wr_vecnames", *[f"option {option}" for option in STROBE_OPTIONS],
             f"tran 2p {PROBE_EDGE + PROBE_SPAN:.4e} 0 10p uic",
             "wrdata strobe_probe.txt " + " ".join(f"v(tap{k})" for k in range(COARSE_TAPS))]
    return lines + control(*steps), ["strobe_probe.txt"]


def probe_tap_delay(wave, vdd):
    """Mean delay of one tap, from the probe's edge at tap 0 and at tap 31."""
    rises = []
    for k in (0, COARSE_TAPS - 1):
        key = f"v(tap{k})"
        if key not in wave:
            raise ValueError(f"the tap probe holds no {key}")
        found = measure.crossings(wave["time"], wave[key], vdd / 2, "rise")
        found = found[found > PROBE_EDGE]
        if found.size != 1:
            raise ValueError(f"tap probe: tap {k} rises {found.size} times after the probe edge")
        rises.append(float(found[0]))
    return (rises[1] - rises[0]) / (COARSE_TAPS - 1)


def code_levels(path, line_codes, vdd):
    """DC level of every code pin for the codes of the two lines."""
    if path.shared_code and line_codes["t"] != line_codes["c"]:
        raise ValueError("the two lines share one code in this strobe path")
    levels = {}
    for line in LINES:
        for pin, bit in zip(path.code_pins[line], spice.binary(line_codes[line], 8)):
            levels[pin] = vdd * bit
    return levels


def code_sources(path, plan, vdd):
    """PWL source of every code pin, stepping through the plan's codes at each line's own times."""
    if path.shared_code:
        raise ValueError("the strobe run sets each line's code at its own time, so the lines need their own pins")
    steps = [code_levels(path, {line: code for line in LINES}, vdd) for code in plan.codes]
    sources = []
    for line in LINES:
        for pin in path.code_pins[line]:
            levels = [step[pin] for step in steps]
            points = [(0.0, levels[0])]
            for change, old, new in zip(plan.changes[line], levels, levels[1:]):
                if new != old:
                    points += [(change, old), (change + CODE_EDGE, new)]
            sources += [f"v{pin} {pin}_source 0 {spice.pwl(points)}", f"r{pin} {pin}_source {pin} 1k"]
    return sources


def strobe_vectors(path):
    vectors = ["v(inp)", "v(inn)", "v(clk_t)", "v(clk_c)"]
    vectors += [f"v({node})" for node in sorted(set(path.receivers.values()))]
    for line in LINES:
        vectors += [f"v({path.taps[line].format(k)})" for k in range(COARSE_TAPS)]
        names = [name for name, _ in SELECT_EDGES] + ["o2"] + SELECT_LEVELS + THERMOMETER
        vectors += [f"v({path.inner[line].format(name)})" for name in names]
    return vectors


def strobe_deck(bench, stimulus, plan, path=TWO_LINES):
    """One run of both lines: code 0, the fine settings at coarse tap 0, the check code and every
    coarse tap."""
    true, comp = stimulus.waveforms(plan.count)
    vcm = 0.75 * bench.vdd
    lines = [
        "* Strobe path, DQS pad to the sampling clocks",
        bench.includes(),
        lane_bench.supply("vsupply", "vdd", bench.vdd),
        lane_bench.supply("vlogic", "logic_source", bench.vdd), "rlogic logic_source logic_hi 50",
        f"vinp inp_source 0 {spice.pwl(true)}", "rinp inp_source inp 45", "cpadp inp 0 200f",
        f"vinn inn_source 0 {spice.pwl(comp)}", "rinn inn_source inn 45", "cpadn inn 0 200f",
        *code_sources(path, plan, bench.vdd),
        *path.instances,
        f"vvref vref_source 0 {vcm:.4f}", f"rvref vref_source vref {SLICER_SOURCE_OHM}", "cvref vref 0 200f",
    ]

    # slicers as the clock load, data held low
    for line in LINES:
        lines += [f"vdata_{line} low_{line} 0 {vcm - DATA_STEP_V:.4f}",
                  f"rdata_{line} low_{line} data_{line} {SLICER_SOURCE_OHM}", f"cdata_{line} data_{line} 0 200f",
                  f"x{SLICERS[line]} data_{line} vref {CLOCKS[line]} 0 0 0 0 0 0 vdd {SLICERS[line]}_p {SLICERS[line]}_n vdd 0 slicer"]
    lines.append("xdes even_p odd_p clk_t clk_c logic_hi " + " ".join(f"rx{k}" for k in range(8))
                 + " rx_clk vdd 0 deserializer")

    # Start from zero with the supplies ramping, because the operating point of the line's
    # latches needs gmin and source stepping, which cost more than the whole transient.
    steps = ["set wr_singlescale", "set wr_vecnames", *[f"option {option}" for option in STROBE_OPTIONS],
             f"tran 2p {plan.stop:.4e} 0 10p uic",
             "wrdata strobe.txt " + " ".join(strobe_vectors(path))]
    return lines + control(*steps), ["strobe.txt"]


def next_edge(edges, after, limit, name):
    later = edges[(edges > after) & (edges < after + limit)]
    if later.size == 0:
        raise ValueError(f"{name} has no edge within {limit * 1e12:.0f} ps after {after * 1e9:.3f} ns")
    return float(later[0])


def fired_crossing(wave, line, nominal):
    """The DQS crossing that fires the line near its nominal time."""
    difference = wave["v(inp)"] - wave["v(inn)"]
    found = measure.crossings(wave["time"], difference, 0.0, "rise" if line == "t" else "fall")
    near = found[np.abs(found - nominal) < STROBE_PERIOD / 4]
    if near.size != 1:
        raise ValueError(f"line {line}: no single DQS crossing near {nominal * 1e9:.3f} ns")
    return float(near[0])


class LineEdges:
    """Crossings of one line's nodes in the strobe run, and the way of one strobe edge through them."""

    def __init__(self, wave, line, path, vdd):
        self.wave, self.line, self.vdd = wave, line, vdd
        self.time = wave["time"]
        self.half = vdd / 2
        self.inner = path.inner[line]
        self.receiver = self.crossings(path.receivers[line], "rise")
        self.receiver_falls = self.crossings(path.receivers[line], "fall")
        self.taps = [self.crossings(path.taps[line].format(k), path.tap_edges[line]) for k in range(COARSE_TAPS)]
        self.select = [self.crossings(self.inner.format(name), edge) for name, edge in SELECT_EDGES]
        self.clock = self.crossings(CLOCKS[line], "rise")
        self.code_lines = {name: np.sort(np.concatenate([self.crossings(self.inner.format(name), edge)
                                                         for edge in ("rise", "fall")]))
                           for name in THERMOMETER + SELECT_LEVELS}

    def crossings(self, node, edge):
        key = f"v({node})"
        if key not in self.wave:
            raise ValueError(f"the strobe run holds no {key}")
        return measure.crossings(self.time, self.wave[key], self.half, edge)

    def level(self, name, instant):
        return float(np.interp(instant, self.time, self.wave[f"v({self.inner.format(name)})"]))

    def chain(self, crossing, coarse):
        """Receiver and tap times of the strobe edge fired at crossing, up to tap coarse."""
        where = f"line {self.line}, DQS crossing at {crossing * 1e9:.3f} ns"
        times = {"receiver": next_edge(self.receiver, crossing, STROBE_PERIOD, f"{where}: receiver")}
        previous, taps = times["receiver"], []
        for k in range(coarse + 1):
            previous = next_edge(self.taps[k], previous, STROBE_PERIOD / 2, f"{where}: tap {k}")
            taps.append(previous)
        times["taps"] = np.array(taps)
        return times

    def follow(self, crossing, coarse):
        """Receiver, tap, select and clock times of the strobe edge fired at crossing, through
        the coarse taps up to coarse."""
        where = f"line {self.line}, DQS crossing at {crossing * 1e9:.3f} ns"
        times = self.chain(crossing, coarse)
        taps = times["taps"]
        times["entry"] = next_edge(self.select[0], taps[coarse], STROBE_PERIOD, f"{where}: select output")
        times["exit"] = next_edge(self.select[1], times["entry"], STROBE_PERIOD / 2, f"{where}: fine stage")
        times["clock"] = next_edge(self.clock, times["exit"], STROBE_PERIOD / 2, f"{where}: {CLOCKS[self.line]}")
        return times

    def quiet(self, name, start, stop):
        moving = self.code_lines[name][(self.code_lines[name] > start) & (self.code_lines[name] < stop)]
        return float(moving[0]) if moving.size else None

    def check_code(self, code, times):
        """The code's select and fine loads stand still and at the code's levels while the edge passes.

        The select must have settled before the edge reaches the tap below the selected one,
        so a select level never switches while its two inputs disagree."""
        for name in THERMOMETER:
            moving = self.quiet(name, times["entry"] - CODE_GUARD, times["exit"] + CODE_GUARD)
            if moving is not None:
                raise ValueError(f"line {self.line}, code {code}: fine line {name} moves while the edge "
                                 f"passes the fine stage ({moving * 1e9:.3f} ns)")
            high = self.level(name, times["entry"]) > self.half
            if high != (code % FINE_SETTINGS > int(name[1:])):
                raise ValueError(f"line {self.line}, code {code}: fine line {name} is at the wrong level")
        coarse = code // FINE_SETTINGS
        gray = coarse ^ (coarse >> 1)
        start = times["taps"][max(coarse - 1, 0)] - CODE_GUARD
        for bit, name in enumerate(SELECT_LEVELS):
            moving = self.quiet(name, start, times["exit"] + CODE_GUARD)
            if moving is not None:
                raise ValueError(f"line {self.line}, code {code}: select level {name} moves while the edge "
                                 f"passes the select ({moving * 1e9:.3f} ns)")
            if (self.level(name, times["entry"]) > self.half) != bool(gray >> bit & 1):
                raise ValueError(f"line {self.line}, code {code}: select level {name} is at the wrong level")


def strobe_edges(wave, stimulus, plan, vdd, path=TWO_LINES):
    """Delays of each line from its firing DQS crossing to its clock rise at every code of the
    plan, the tap delays and the receiver's duty error.

    The line starts from the supply ramp with its chain in no known state, and under mismatch
    the power-up pattern leaves the chain as a train of pulses within one line delay. Every edge
    is therefore followed from its own DQS crossing through the receiver, the taps and the
    select, and the taps of every measured edge must repeat those of the settled edge."""
    result = {"delays": {}, "taps": {}, "duty": {}, "clock": {}, "previous_clock": {}}
    settled = plan.edges[0]
    for line in LINES:
        edges = LineEdges(wave, line, path, vdd)

        # taps of the settled edge and the one before
        crossing = fired_crossing(wave, line, stimulus.crossing(line, settled))
        before = fired_crossing(wave, line, stimulus.crossing(line, settled - 1))
        taps = edges.chain(crossing, COARSE_TAPS - 1)["taps"] - crossing
        earlier = edges.chain(before, COARSE_TAPS - 1)["taps"] - before
        drift = np.max(np.abs(taps - earlier))
        if drift > PERIOD_TOLERANCE:
            raise ValueError(f"line {line}: tap delays move by {drift * 1e12:.1f} ps from one strobe edge "
                             "to the next, so the chain has not settled")
        if np.any(np.diff(taps) <= 0):
            raise ValueError(f"line {line}: tap delays do not grow along the chain")
        result["taps"][line] = taps

        # receiver duty of the settled edge
        rise = next_edge(edges.receiver, crossing, STROBE_PERIOD, f"line {line}: receiver")
        fall = next_edge(edges.receiver_falls, rise, STROBE_PERIOD, f"line {line}: receiver")
        result["duty"][path.receivers[line]] = fall - rise - UI

        # every code on its own edge
        delays = {}
        previous = edges.follow(before, 0)["clock"]
        for code, edge in zip(plan.codes, plan.edges):
            fired = fired_crossing(wave, line, stimulus.crossing(line, edge))
            coarse = code // FINE_SETTINGS
            times = edges.follow(fired, coarse)
            drift = np.max(np.abs(times["taps"] - fired - taps[:coarse + 1]))
            if drift > PERIOD_TOLERANCE:
                raise ValueError(f"line {line}, code {code}: tap delays lie {drift * 1e12:.1f} ps off "
                                 "those of the settled edge")
            edges.check_code(code, times)
            delays[code] = times["clock"] - fired
            if code == 0:
                result["clock"][line] = times["clock"]
                result["previous_clock"][line] = previous
        result["delays"][line] = delays
    return result


def simplify(time, value, tolerance):
    """Indices of the points that keep a waveform within tolerance of its straight segments."""
    kept, anchor, end = [0], 0, 2
    while end < time.size:
        span = slice(anchor + 1, end)
        chord = value[anchor] + (value[end] - value[anchor]) * (time[span] - time[anchor]) / (time[end] - time[anchor])
        if np.any(np.abs(value[span] - chord) > tolerance):
            anchor = end - 1
            kept.append(anchor)
        end += 1
    kept.append(time.size - 1)
    return np.array(kept)


def replay_deck(bench, wave, window, clocks, path=TWO_LINES, searches=SAMPLE_SEARCHES):
    """Slicers and deserializer on both clocks, each rebuilt by the line's own output stage from
    its recorded input, with the data edge of each slicer bisected onto its sampling instant.

    The line's delay does not move the sampling instant against the clock, so the offset found
    here at code 0 holds at every code."""
    vcm = 0.75 * bench.vdd
    shift = REPLAY_START - window[0]
    stop = window[1] + shift
    lines = [
        "* Slicer sampling instants on the recorded strobe clocks",
        bench.includes(),
        lane_bench.supply("vsupply", "vdd", bench.vdd),
        lane_bench.supply("vlogic", "logic_source", bench.vdd), "rlogic logic_source logic_hi 50",
        f"vvref vref_source 0 {vcm:.4f}", f"rvref vref_source vref {SLICER_SOURCE_OHM}", "cvref vref 0 200f",
    ]

    # clock drivers replayed from the recorded o2 of each line
    # A behavioural source sets no breakpoint at each point of the record, so the solver steps
    # the slicer as freely as in the strobe run. A PWL source forced fine steps at every point and
    # moved the sampling instant 1.5 to 2 ps against the clock at fast.
    inside = (wave["time"] >= window[0]) & (wave["time"] <= window[1])
    for line in LINES:
        time, record = wave["time"][inside], wave[f"v({path.inner[line].format('o2')})"][inside]
        kept = simplify(time, record, REPLAY_FLATNESS)
        points = [(0.0, float(record[0]))] + [(float(time[k] + shift), float(record[k])) for k in kept]
        pairs = ", ".join(f"{instant:.6e}, {value:.6g}" for instant, value in points)
        lines += [f"bo2_{line} o2_{line}_source 0 v = pwl(time, {pairs})", f"ro2_{line} o2_{line}_source o2_{line} 10",
                  f"xout_{line} o2_{line} {CLOCKS[line]} vdd 0 strobe_delay_inverter wn=3 wp=7",
                  f"cwire_{line} {CLOCKS[line]} 0 5f"]

    # data steps and slicers
    for line in LINES:
        lines += [f"vcm_{line} cm_{line} 0 {vcm:.4f}",
                  f"vstep_{line} step_{line} cm_{line} pulse({-DATA_STEP_V} {DATA_STEP_V} {stop + 1e-9:.4e} 40p 40p 5n 40n)",
                  f"rdata_{line} step_{line} data_{line} {SLICER_SOURCE_OHM}", f"cdata_{line} data_{line} 0 200f",
                  f"x{SLICERS[line]} data_{line} vref {CLOCKS[line]} 0 0 0 0 0 0 vdd {SLICERS[line]}_p {SLICERS[line]}_n vdd 0 slicer"]
    lines.append("xdes even_p odd_p clk_t clk_c logic_hi " + " ".join(f"rx{k}" for k in range(8))
                 + " rx_clk vdd 0 deserializer")

    # bisect each data edge around its clock rise
    transient = f"tran 2p {stop:.4e} 0 10p uic"
    steps = ["set wr_singlescale", "set wr_vecnames"]
    for line in LINES:
        steps += [f"let lo_{line} = {clocks[line] + shift - SAMPLE_SPAN:.6e}",
                  f"let hi_{line} = {clocks[line] + shift + SAMPLE_SPAN:.6e}"]
    steps += ["let n = 0", f"while n lt {searches}"]
    for line in LINES:
        steps += [f"  let mid_{line} = (lo_{line} + hi_{line})/2 - 20p",
                  f"  alter @vstep_{line}[pulse] = [ {-DATA_STEP_V} {DATA_STEP_V} $&mid_{line} 40p 40p 5n 40n ]"]
    steps.append("  " + transient)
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
    steps += [transient, "wrdata strobe_sample.txt v(clk_t) v(clk_c) v(o2_t) v(o2_c) v(data_t) v(data_c) v(vref) "
              + " ".join(f"v({SLICERS[line]}_p) v({SLICERS[line]}_n)" for line in LINES)]
    return lines + control(*steps), ["strobe_sample.txt"], shift


def sampling_offsets(sample, clocks, shift, vdd):
    """Each slicer's bisected sampling instant against its replayed clock rise, and how far that
    rise lies from the recorded one."""
    offsets, fidelity = {}, {}
    for line in LINES:
        rise = next_edge(measure.crossings(sample["time"], sample[f"v({CLOCKS[line]})"], vdd / 2, "rise"),
                         clocks[line] + shift - STROBE_PERIOD / 4, STROBE_PERIOD / 2, f"replayed {CLOCKS[line]}")
        fidelity[line] = rise - (clocks[line] + shift)
        instant = last_crossing(sample["time"], sample[f"v(data_{line})"] - sample["v(vref)"], 0.0, "rise",
                                f"data_{line}")
        if abs(instant - rise) > 0.8 * SAMPLE_SPAN:
            raise ValueError(f"{SLICERS[line]} slicer: bisection ended at the edge of its range")
        offsets[line] = instant - rise
    return offsets, fidelity


def last_crossing(time, signal, level, edge, name):
    found = measure.crossings(time, signal, level, edge)
    if found.size == 0:
        raise ValueError(f"{name} never crosses {level:.3f} V ({edge})")
    return float(found[-1])


def strobe_table(coarse_delays, fine_delays):
    """Delay of every code from its coarse tap's own delay at fine setting 0 and the fine step
    measured at tap 0."""
    coarse_delays = np.asarray(coarse_delays, dtype=float)
    fine_delays = np.asarray(fine_delays, dtype=float)
    if coarse_delays.shape != (COARSE_TAPS,) or fine_delays.shape != (FINE_SETTINGS,):
        raise ValueError("a strobe table needs 32 coarse and 8 fine delays")
    if not (np.all(np.isfinite(coarse_delays)) and np.all(np.isfinite(fine_delays))):
        raise ValueError("strobe delays must be finite")
    if coarse_delays[0] != fine_delays[0]:
        raise ValueError("code 0 must be the same delay in the coarse and the fine list")
    code = np.arange(STROBE_CODES)
    return coarse_delays[code // FINE_SETTINGS] + fine_delays[code % FINE_SETTINGS] - fine_delays[0]


def strobe_tables(bench, stimulus, path=TWO_LINES, work=None):
    """Code-to-sampling-instant table of each line, in seconds from the DQS crossing that fires it."""
    lines, outputs = tap_probe_deck(bench)
    _, probe_seconds = bench.run("strobe_probe", lines, outputs)
    tap_delay = probe_tap_delay(measure.read_wrdata(bench.work / "strobe_probe.txt"), bench.vdd)
    say(f"  tap probe: {tap_delay * 1e12:.1f} ps a tap sets the strobe run's schedule")
    plan = strobe_plan(stimulus, tap_delay)
    lines, outputs = strobe_deck(bench, stimulus, plan, path)
    _, seconds = bench.run("strobe", lines, outputs)
    wave = measure.read_wrdata(bench.work / "strobe.txt")
    edges = strobe_edges(wave, stimulus, plan, bench.vdd, path)

    # sampling instant against the clock, on the clocks of the settled edge
    clocks = edges["clock"]
    window = (min(edges["previous_clock"].values()) - REPLAY_BEFORE, max(clocks.values()) + REPLAY_AFTER)
    lines, outputs, shift = replay_deck(bench, wave, window, clocks, path)
    _, replay_seconds = bench.run("strobe_sample", lines, outputs)
    sample = measure.read_wrdata(bench.work / "strobe_sample.txt")
    offsets, fidelity = sampling_offsets(sample, clocks, shift, bench.vdd)
    for line in LINES:
        say(f"  {SLICERS[line]} slicer samples {offsets[line] * 1e12:.1f} ps after {CLOCKS[line]}, "
            f"rebuilt clock {fidelity[line] * 1e12:+.2f} ps off the recorded one")
        if abs(fidelity[line]) > REPLAY_TOLERANCE:
            raise ValueError(f"the replayed {CLOCKS[line]} rises {fidelity[line] * 1e12:.2f} ps off the recorded one")

    # tables and the check code
    coarse, fine, tables, checks = {}, {}, {}, {CHECK_CODE: {}}
    for line in LINES:
        delays = edges["delays"][line]
        coarse[line] = [delays[FINE_SETTINGS * k] for k in range(COARSE_TAPS)]
        fine[line] = [delays[setting] for setting in range(FINE_SETTINGS)]
        tables[line] = strobe_table(coarse[line], fine[line]) + offsets[line]
        checks[CHECK_CODE][line] = delays[CHECK_CODE] + offsets[line] - tables[line][CHECK_CODE]
    return {"tables": tables, "offsets": offsets, "coarse": coarse, "fine": fine, "taps": edges["taps"],
            "checks": checks, "receiver_duty_error": edges["duty"],
            "seconds": probe_seconds + seconds + replay_seconds}
