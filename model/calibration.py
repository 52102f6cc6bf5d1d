"""ZQ calibration on the transistor replicas"""
import argparse
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from model import measure, spice  # noqa: E402

BLOCKS = ["zq_pullup_replica", "zq_pulldown_replica", "zq_reference", "zq_comparator"]
LOWEST, HIGHEST = 0, 35
ZQ_OHM = 180.0
SETTLE = 40e-9
STEP = 10e-9
EDGE = 100e-12
SOURCE_OHM = 1000.0
READ_BEFORE_END = 0.2e-9
MEASURE = re.compile(r"^[ \t]*(\w+)[ \t]*=[ \t]*(.*?)[ \t]*$", re.M)
NUMBER = re.compile(r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?")


@dataclass
class Step:
    code: int
    node_v: float
    low: bool
    high: bool


@dataclass
class Landing:
    code: int
    pinned: bool
    above_band: bool


@dataclass
class Result:
    pu_code: int
    pd_code: int
    pu_trace: list
    pd_trace: list
    flags: list = field(default_factory=list)


def land(steps, start, direction):
    """First code, stepping from start, at which the lower comparator sees the node at or above its threshold."""
    if direction not in (1, -1):
        raise ValueError(f"direction {direction} is neither 1 nor -1")
    if not steps:
        raise ValueError("no steps to judge")
    end = HIGHEST if direction == 1 else LOWEST
    for index, step in enumerate(steps):
        if step.code != start + index * direction:
            raise ValueError(f"step {index} has code {step.code}, expected {start + index * direction}")
        if step.low:
            at_limit = step.code in (start, end)
            return Landing(step.code, pinned=at_limit and step.high, above_band=step.high)
    if steps[-1].code != end:
        raise ValueError(f"steps stop at code {steps[-1].code} before reaching {end} without a crossing")
    return Landing(end, pinned=True, above_band=False)


def parse_measures(text, names):
    """Values of `name = value` lines for every name; raise when one is missing or repeated."""
    found = {}
    for name, value in MEASURE.findall(text):
        if name in names:
            if name in found:
                raise ValueError(f"measure {name} printed twice")
            if not NUMBER.fullmatch(value):
                raise ValueError(f"measure {name} reads {value!r}, not a number")
            found[name] = spice.finite(value, f"measure {name}")
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"measures missing from ngspice output: {', '.join(missing[:5])}")
    return found


def code_sources(prefix, codes, vdd):
    """PWL code bits, each through a source resistance, one code a step after the settling time."""
    lines = []
    bits = [spice.thermometer(code) for code in codes]
    for bit in range(18):
        points = [(0.0, vdd * bits[0][bit])]
        for index in range(1, len(codes)):
            if bits[index][bit] != bits[index - 1][bit]:
                time = SETTLE + (index - 1) * STEP
                points.append((time, vdd * bits[index - 1][bit]))
                points.append((time + EDGE, vdd * bits[index][bit]))
        lines.append(f"v{prefix}{bit} {prefix}{bit}_src 0 {spice.pwl(points)}")
        lines.append(f"r{prefix}{bit} {prefix}{bit}_src {prefix}{bit} {SOURCE_OHM:g}")
    return lines


def fixed_sources(prefix, code, vdd):
    return [f"v{prefix}{bit} {prefix}{bit} 0 {vdd * level:g}"
            for bit, level in enumerate(spice.thermometer(code))]


def phase_deck(header, netlist, vdd, phase, codes, pu_code=None):
    """One transient of a phase, the codes stepped every STEP after SETTLE."""
    bits = " ".join(f"{{p}}{k}" for k in range(18))
    lines = [f"* ZQ calibration, {phase} phase", f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}", "",
             "vdd vdd 0 {vdd}", "vss vss 0 0", "ren zq_en_src zq_en 1k", "ven zq_en_src 0 {vdd}", ""]

    # ZQ pin, the second pull-up replica and the pull-down replica
    lines.append(f"rzq zq vss {ZQ_OHM:g}")
    if phase == "pullup":
        lines += code_sources("pu", codes, vdd)
        lines += fixed_sources("pd", HIGHEST, vdd)
        lines.append("vselect select 0 0")
    else:
        lines += fixed_sources("pu", pu_code, vdd)
        lines += code_sources("pd", codes, vdd)
        lines.append("vselect select 0 {vdd}")
    lines.append("xzq_pu zq " + bits.format(p="pu") + " zq_en vdd vss zq_pullup_replica")
    lines.append("xpd_pu pd_node " + bits.format(p="pu") + " zq_en vdd vss zq_pullup_replica")
    lines.append("xpd_pd pd_node " + bits.format(p="pd") + " zq_en vdd vss zq_pulldown_replica")

    # reference and both comparators
    lines.append("xref zq_en ref_hi ref_lo vdd vss zq_reference")
    lines.append("xlow zq pd_node select ref_lo zq_en low_p low_n vdd vss zq_comparator")
    lines.append("xhigh zq pd_node select ref_hi zq_en high_p high_n vdd vss zq_comparator")
    lines += ["clow_p low_p 0 5f", "clow_n low_n 0 5f", "chigh_p high_p 0 5f", "chigh_n high_n 0 5f"]

    # stop one step after the lower comparator first trips, since later codes are never judged
    node = "zq" if phase == "pullup" else "pd_node"
    stop = SETTLE + (len(codes) - 1) * STEP
    watch = SETTLE - STEP
    lines += ["", ".control", "set num_threads=1",
              f"save v({node}) v(low_p) v(low_n) v(high_p) v(ref_lo) v(ref_hi)",
              f"stop when time > {watch:.6e}",
              f"tran 0.5n {stop:.6e}",
              "delete all",
              f"stop when v(low_p) > {vdd / 2:.4f}",
              "resume",
              "let trip = time[length(time) - 1]",
              f"let finish = {SETTLE:.6e} + {STEP:.6e} * (ceil((trip - {SETTLE:.6e}) / {STEP:.6e}) + 1) + 0.1n",
              "delete all",
              "stop when time > $&finish",
              "resume",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata {phase}.txt v({node}) v(low_p) v(low_n) v(high_p) v(ref_lo) v(ref_hi)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def decide(value, vdd, name):
    """Logic level of a comparator output; raise on an undecided level."""
    if value > 0.8 * vdd:
        return True
    if value < 0.2 * vdd:
        return False
    raise ValueError(f"{name} at {value:.3f} V is neither high nor low")


def read_steps(wave, node, codes, vdd):
    """Comparator decisions just before each code change that the run reached."""
    time = wave["time"]
    steps = []
    for index, code in enumerate(codes):
        instant = SETTLE + index * STEP - READ_BEFORE_END
        if instant > time[-1]:
            break
        value = {name: float(np.interp(instant, time, wave[name]))
                 for name in (f"v({node})", "v(low_p)", "v(low_n)", "v(high_p)")}
        low = decide(value["v(low_p)"], vdd, f"low_p at code {code}")
        if decide(value["v(low_n)"], vdd, f"low_n at code {code}") == low:
            raise ValueError(f"lower comparator outputs agree at code {code}")
        steps.append(Step(code, value[f"v({node})"], low,
                          decide(value["v(high_p)"], vdd, f"high_p at code {code}")))
    if not steps:
        raise ValueError("the run ended before the first code was judged")
    return steps, float(wave["v(ref_lo)"][-1]), float(wave["v(ref_hi)"][-1])


def run_phase(header, netlist, workdir, vdd, phase, codes, pu_code=None):
    deck = Path(workdir) / f"{phase}.sp"
    deck.write_text(phase_deck(header, netlist, vdd, phase, codes, pu_code))
    spice.run(deck, Path(workdir) / f"{phase}.log")
    node = "zq" if phase == "pullup" else "pd_node"
    return read_steps(measure.read_wrdata(Path(workdir) / f"{phase}.txt"), node, codes, vdd)


def show(phase, steps, landing):
    for step in steps:
        print(f"  {phase} code {step.code:2d}  node {step.node_v:.4f} V  "
              f"low {int(step.low)}  high {int(step.high)}", flush=True)
    print(f"{phase} lands at code {landing.code}"
          + (" (pinned)" if landing.pinned else "")
          + (" (above the band)" if landing.above_band else ""), flush=True)


def calibrate(header, netlist, workdir):
    """Both calibration phases on the transistor blocks at the corner that header describes."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = spice.header_vdd(header)
    flags = []

    # pull-up against the ZQ resistor, stepping up from 0
    print(f"calibration: pull-up phase, vdd {vdd} V, workdir {workdir}", flush=True)
    up_codes = list(range(LOWEST, HIGHEST + 1))
    pu_trace, ref_lo, ref_hi = run_phase(header, netlist, workdir, vdd, "pullup", up_codes)
    print(f"  ref_lo {ref_lo:.4f} V  ref_hi {ref_hi:.4f} V", flush=True)
    pu = land(pu_trace, LOWEST, 1)
    pu_trace = pu_trace[:pu.code - LOWEST + 1]
    show("pullup", pu_trace, pu)
    flags += [name for name, on in (("pullup_pinned", pu.pinned),
                                    ("pullup_above_band", pu.above_band)) if on]

    # pull-down against the second pull-up replica, stepping down from 35
    print("calibration: pull-down phase", flush=True)
    down_codes = list(range(HIGHEST, LOWEST - 1, -1))
    pd_trace, _, _ = run_phase(header, netlist, workdir, vdd, "pulldown", down_codes, pu.code)
    pd = land(pd_trace, HIGHEST, -1)
    pd_trace = pd_trace[:HIGHEST - pd.code + 1]
    show("pulldown", pd_trace, pd)
    flags += [name for name, on in (("pulldown_pinned", pd.pinned),
                                    ("pulldown_above_band", pd.above_band)) if on]

    return Result(pu.code, pd.code, pu_trace, pd_trace, flags)


def replica_ohms(header, netlist, workdir, pu_code, pd_code):
    """Pull-up and pull-down replica resistance at VDDQ/2 at the given codes."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = spice.header_vdd(header)
    bits = " ".join(f"{{p}}{k}" for k in range(18))
    lines = ["* ZQ replicas at VDDQ/2", f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}", "",
             "vdd vdd 0 {vdd}", "vss vss 0 0", "ven zq_en 0 {vdd}",
             "vup up 0 {vdd/2}", "vdown down 0 {vdd/2}"]
    lines += fixed_sources("pu", pu_code, vdd) + fixed_sources("pd", pd_code, vdd)
    lines.append("xup up " + bits.format(p="pu") + " zq_en vdd vss zq_pullup_replica")
    lines.append("xdown down " + bits.format(p="pd") + " zq_en vdd vss zq_pulldown_replica")
    lines += [".control", "set num_threads=1", "op",
              "let pullup_ohm = v(up)/i(vup)", "let pulldown_ohm = -v(down)/i(vdown)",
              "echo \"pullup_ohm = $&pullup_ohm\"", "echo \"pulldown_ohm = $&pulldown_ohm\"",
              ".endc", ".end"]
    deck = workdir / "replicas.sp"
    deck.write_text("\n".join(lines) + "\n")
    values = parse_measures(spice.run(deck, workdir / "replicas.log"), ["pullup_ohm", "pulldown_ohm"])
    return values["pullup_ohm"], values["pulldown_ohm"]


def blocks_netlist(out):
    parts = []
    for block in BLOCKS:
        parts.append((ROOT / "spice" / f"{block}.sp").read_text())
    Path(out).write_text("\n".join(parts))
    return Path(out)


def corner_header(corner, out):
    text = subprocess.run([sys.executable, str(ROOT / "char" / "corner.py"), corner],
                          capture_output=True, text=True, check=True).stdout
    Path(out).write_text(text)
    return Path(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="ZQ calibration on the transistor replicas")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--workdir", type=Path)
    args = parser.parse_args(argv)
    workdir = args.workdir or ROOT / "runs" / "calibration" / args.corner
    workdir.mkdir(parents=True, exist_ok=True)
    header = corner_header(args.corner, workdir / "corner.spice")
    netlist = blocks_netlist(workdir / "zq_blocks.sp")

    result = calibrate(header, netlist, workdir)
    pullup_ohm, pulldown_ohm = replica_ohms(header, netlist, workdir, result.pu_code, result.pd_code)
    print(f"pu_code = {result.pu_code}")
    print(f"pd_code = {result.pd_code}")
    print(f"pullup_replica_ohm = {pullup_ohm:.2f}")
    print(f"pulldown_replica_ohm = {pulldown_ohm:.2f}")
    print(f"flags = {','.join(result.flags) or 'none'}")
    return result


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, subprocess.CalledProcessError) as error:
        sys.exit(f"calibration failed: {error}")
