"""Crossed corners of the block benches"""
import argparse
import math
import re
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "crossed"
CONFIG = OUT / "crossed.toml"
LIMITS = ROOT / "signoff" / "cedova.limits.toml"

CELLS = ["serializer", "predriver", "output_stage", "strobe_receiver", "strobe_delay",
         "vref_dac", "slicer", "deserializer", "zq_pullup_replica", "zq_pulldown_replica",
         "zq_reference", "zq_comparator"]

# Crossings inside the specification's ranges, none of them a locked corner
CROSSINGS = {
    "slow_cold": dict(process="ss", vdd=1.71, temp=-40, rc="high"),
    "fast_hot_low_supply": dict(process="ff", vdd=1.71, temp=125, rc="low"),
    "slow_low_rc_cold": dict(process="ss", vdd=1.71, temp=-40, rc="low"),
    "slow_low_rc_hot": dict(process="ss", vdd=1.71, temp=125, rc="low"),
    "fast_high_rc_cold": dict(process="ff", vdd=1.89, temp=-40, rc="high"),
    "fast_high_rc_hot": dict(process="ff", vdd=1.89, temp=125, rc="high"),
    "sf_hot": dict(process="sf", vdd=1.71, temp=125, rc=None),
    "fs_hot": dict(process="fs", vdd=1.71, temp=125, rc=None),
    "sf_cold": dict(process="sf", vdd=1.89, temp=-40, rc=None),
    "fs_cold": dict(process="fs", vdd=1.89, temp=-40, rc=None),
}
SKEWED = ["sf_hot", "fs_hot", "sf_cold", "fs_cold"]
UNSKEWED = [name for name in CROSSINGS if name not in SKEWED]

# Shortest bench of each block, and whether its duty or balance depends on the skewed processes
BLOCKS = {
    "serializer": dict(bench="serializer", skewed=True),
    "predriver": dict(bench="predriver", skewed=True),
    "output_stage": dict(bench="output_stage_impedance", skewed=True),
    "zq_replicas": dict(bench="zq_replica_tracking", skewed=False),
    "zq_reference": dict(bench="zq_reference", skewed=False),
    "zq_comparator": dict(bench="zq_comparator", skewed=True),
    "strobe_receiver": dict(bench="strobe_receiver", skewed=True),
    "strobe_delay": dict(bench="strobe_delay", skewed=True),
    "vref_dac": dict(bench="vref_dac", skewed=False),
    "slicer": dict(bench="slicer", skewed=True),
    "deserializer": dict(bench="deserializer", skewed=True),
}

# Budgets of the architecture, as (figure, test, bound); "abs" bounds the magnitude
BUDGETS = {
    "serializer": [("bit_errors", "max", 0), ("width_difference_ps", "abs", 10)],
    "predriver": [("pad_edge_rise_ps", "max", 80), ("pad_edge_fall_ps", "max", 80),
                  ("overlap_ps", "max", 20)],
    "output_stage": [("pullup_ohm", "range", (29.25, 60.75)), ("pulldown_ohm", "range", (29.25, 60.75)),
                     ("pullup_best_error_pct", "max", 1.6), ("pulldown_best_error_pct", "max", 1.6),
                     ("pullup_switch_share_pct", "max", 10), ("pulldown_switch_share_pct", "max", 10)],
    "zq_replicas": [("pullup_tracking_pct", "abs", 0.5), ("pulldown_tracking_pct", "abs", 0.5)],
    "zq_reference": [("tap_error_mv", "abs", 1)],
    "zq_comparator": [("offset_mv", "abs", 1), ("offset_pd_mv", "abs", 1), ("decision_ns", "max", 20)],
    "strobe_receiver": [("measure_failures", "max", 0), ("duty_error_ps", "abs", 8)],
    "strobe_delay": [("measure_failures", "max", 0), ("range_ps", "min", 1100),
                     ("max_step_ps", "max", 15), ("monotonic", "min", 1)],
    "vref_dac": [("max_step_mv", "max", 10.5), ("kickback_mv", "max", 5)],
    "slicer": [("resolve_ps_5mv", "max", 500), ("aperture_ps", "max", 30), ("offset_mv", "abs", 4)],
    "deserializer": [("bit_errors", "max", 0), ("setup_margin_ps", "min", 100)],
}

CASE = re.compile(r"^case (\d+): delay rise (\S+) fall (\S+)\s*$", re.M)
SMALL_SWING_CASES = (1, 2)
SWEEP = re.compile(r"^delay_ps_code(\d+)\s*=\s*(\S+)\s*$", re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
ERROR = re.compile(r"^\s*(error|fatal)\b.*$", re.I | re.M)


class CrossedError(RuntimeError):
    pass


def named_corners():
    """The locked corners, read from the limits file for side-by-side runs."""
    with open(LIMITS, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    return {corner["name"]: dict(process=corner["process"], vdd=corner["vdd"], temp=corner["temp"],
                                 rc=corner.get("res")) for corner in corners}


def crossings_of(block, named=False):
    names = UNSKEWED + (SKEWED if BLOCKS[block]["skewed"] else [])
    return (list(named_corners()) + names) if named else names


def config_text():
    lines = ["# Crossed corners of the block benches, written by char/crossed.py",
             'kind = "models"', 'kit = "sky130"', "",
             "[models]",
             'no_liberty = "crossed corners of the block benches, run outside CI"', ""]

    # corners
    for name, crossing in {**named_corners(), **CROSSINGS}.items():
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{crossing["process"]}"',
                  f'vdd = {crossing["vdd"]}', f'temp = {crossing["temp"]}']
        if crossing["rc"]:
            lines += [f'res = "{crossing["rc"]}"', f'cap = "{crossing["rc"]}"']
        lines.append("")

    # cells and benches
    cells = ", ".join(f'"{cell}"' for cell in CELLS)
    lines += ["[library]", f"cells = [{cells}]", 'schematic = "spice/{cell}.sp"', ""]
    for block in BLOCKS.values():
        lines += ["[[bench]]", f'name = "{block["bench"]}"', f'deck = "benches/{block["bench"]}.sp"',
                  "minutes = 30", ""]
    return "\n".join(lines)


def run_folder(block, crossing):
    return OUT / crossing / BLOCKS[block]["bench"]


def log_path(block, crossing):
    bench = BLOCKS[block]["bench"]
    return run_folder(block, crossing) / "spec" / bench / crossing / "run.log"


def read_figures(text):
    """Every value printed as 'name = number', as a list for each name.

    Measures inside a bench's loops print the same name many times, so repeats are kept here
    and only a budget figure printed twice is rejected, by judge().
    """
    errors = [match.group(0).strip() for match in ERROR.finditer(text)]
    if errors:
        raise CrossedError("; ".join(errors[:3]))
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line)
        if not found:
            continue
        name, value = found.groups()
        if not NUMBER.match(value):
            raise CrossedError(f"figure {name} is not a number: {value}")
        number = float(value)
        if not math.isfinite(number) or abs(number) >= 1e30:
            raise CrossedError(f"figure {name} is not finite: {value}")
        figures.setdefault(name, []).append(number)
    if not figures:
        raise CrossedError("no figures printed")
    return figures


def sweep_reach(text):
    """Codes that the every-code strobe delay sweep reached, with range, largest step and falls
    of the printed delay (the mean of the rising and falling edges).

    A code the sweep never reached keeps the index that ngspice's vector() put there, scaled to
    ps (code 191 reads 1.91e14), so the reach ends at the first delay above 100 ns.
    """
    delays = {}
    for code, value in SWEEP.findall(text):
        if int(code) in delays:
            raise CrossedError(f"delay of code {code} printed twice")
        delays[int(code)] = float(value)
    if not delays or sorted(delays) != list(range(len(delays))):
        raise CrossedError("per-code delays missing or out of order")
    reached = []
    for code in range(len(delays)):
        if not math.isfinite(delays[code]) or delays[code] > 1e5:
            break
        reached.append(delays[code])
    if len(reached) < 2:
        raise CrossedError("the sweep reached fewer than two codes")
    steps = [later - earlier for earlier, later in zip(reached, reached[1:])]
    worst = max(range(len(steps)), key=lambda k: abs(steps[k]))
    return dict(codes=len(reached), of=len(delays), range_ps=reached[-1] - reached[0],
                max_step_ps=steps[worst], max_step_code=worst + 1,
                falls=sum(1 for step in steps if step < 0))


def small_swing_duty(text):
    """Worst rise and fall delay difference of the 100 mV cases of the strobe receiver bench, in ps."""
    delays = {}
    for case, rise, fall in CASE.findall(text):
        if not NUMBER.match(rise) or not NUMBER.match(fall):
            raise CrossedError(f"case {case}: delays not numbers")
        if int(case) in delays:
            raise CrossedError(f"case {case} printed twice")
        delays[int(case)] = (float(rise), float(fall))
    missing = [case for case in SMALL_SWING_CASES if case not in delays]
    if missing:
        raise CrossedError(f"cases {missing} missing")
    return max(abs(delays[case][0] - delays[case][1]) for case in SMALL_SWING_CASES) * 1e12


def judge(block, figures):
    """Each budget as (figure, value, bound text, met); a missing figure raises."""
    results = []
    for name, test, bound in BUDGETS[block]:
        if name not in figures:
            raise CrossedError(f"{block}: figure {name} missing")
        if len(figures[name]) != 1:
            raise CrossedError(f"{block}: figure {name} printed twice")
        value = figures[name][0]
        if test == "max":
            met, text = value <= bound, f"<= {bound}"
        elif test == "min":
            met, text = value >= bound, f">= {bound}"
        elif test == "abs":
            met, text = abs(value) <= bound, f"-{bound} to {bound}"
        elif test == "range":
            met, text = bound[0] <= value <= bound[1], f"{bound[0]} to {bound[1]}"
        else:
            raise ValueError(f"unknown test {test}")
        results.append((name, value, text, met))
    return results


def simulate(block, crossing):
    """Run one bench at one crossing through signoff sim; return the CPU seconds."""
    bench = BLOCKS[block]["bench"]
    folder = run_folder(block, crossing)
    folder.parent.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench,
                             "--corner", crossing, "--out", str(folder.relative_to(ROOT)), "-j", "1"],
                            cwd=ROOT, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (OUT / crossing / f"{bench}.signoff.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CrossedError(f"signoff sim exited {result.returncode}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def outcome(block, crossing):
    """Figures and budget results of a finished run, or the reason it has none."""
    log = log_path(block, crossing)
    if not log.exists():
        return None, "not run"
    try:
        figures = read_figures(log.read_text(errors="replace"))
        return judge(block, figures), None
    except CrossedError as error:
        return None, str(error)


def entries(block, crossing):
    """Rows of (figure, value text, budget text, met text) for one block at one crossing."""
    results, reason = outcome(block, crossing)
    if results is None and reason == "not run":
        return [("run", "", "", "not run")]
    rows = []
    if results is None:
        rows.append(("run", "", "", f"failed: {reason}"))
    else:
        rows += [(name, f"{value:.4g}", bound, "yes" if met else "NO") for name, value, bound, met in results]
    text = log_path(block, crossing).read_text(errors="replace")

    # per-code delays, also after a sweep that stopped
    if block == "strobe_delay":
        try:
            reach = sweep_reach(text)
            rows += [("codes reached", f"{reach['codes']} of {reach['of']}", "", ""),
                     ("range_ps, mean of edges", f"{reach['range_ps']:.4g}", ">= 1100", ""),
                     ("max_step_ps, mean of edges",
                      f"{reach['max_step_ps']:.4g} (code {reach['max_step_code']})", "<= 15", ""),
                     ("steps that fall, mean of edges", str(reach["falls"]), "0", "")]
        except CrossedError as error:
            rows.append(("codes reached", "", "", f"unreadable: {error}"))

    # receiver cases at 100 mV
    if block == "strobe_receiver":
        try:
            duty = small_swing_duty(text)
            rows.append(("duty_error_ps at 100 mV", f"{duty:.4g}", "-8 to 8", "yes" if duty <= 8 else "NO"))
        except CrossedError as error:
            rows.append(("duty_error_ps at 100 mV", "", "", f"unreadable: {error}"))
    return rows


def table(blocks, named=False):
    lines = ["| Block | Crossing | Figure | Value | Budget | Met |", "|---|---|---|---|---|---|"]
    for block in blocks:
        for crossing in crossings_of(block, named):
            for name, value, bound, met in entries(block, crossing):
                lines.append(f"| {block} | {crossing} | {name} | {value} | {bound} | {met} |")
    return "\n".join(lines) + "\n"


def matrix(blocks, named=False):
    """Figures against crossings, a missed budget marked with an asterisk."""
    columns = list(named_corners()) + list(CROSSINGS) if named else list(CROSSINGS)
    lines = ["| Block | Figure | Budget | " + " | ".join(columns) + " |",
             "|---|---|---|" + "---|" * len(columns)]
    for block in blocks:
        rows, budgets = {}, {}
        for crossing in crossings_of(block, named):
            for name, value, bound, met in entries(block, crossing):
                cell = value or met.split(":")[0]
                if met == "NO":
                    cell += " *"
                rows.setdefault(name, {})[crossing] = cell
                budgets.setdefault(name, bound)
        for name, cells in rows.items():
            values = " | ".join(cells.get(column, "") for column in columns)
            lines.append(f"| {block} | {name} | {budgets[name]} | {values} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="block benches at the crossed corners")
    parser.add_argument("action", choices=["run", "table"])
    parser.add_argument("--block", action="append", choices=list(BLOCKS))
    parser.add_argument("--crossing", action="append", choices=list(named_corners()) + list(CROSSINGS))
    parser.add_argument("--named", action="store_true", help="the locked corners too, for comparison")
    parser.add_argument("--keep", action="store_true", help="skip runs that already have a log")
    args = parser.parse_args(argv)
    blocks = args.block or list(BLOCKS)

    # write the configuration
    OUT.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text(config_text())

    # run each bench at each of its crossings
    failures = 0
    if args.action == "run":
        for block in blocks:
            for crossing in crossings_of(block, args.named):
                if args.crossing and crossing not in args.crossing:
                    continue
                if args.keep and log_path(block, crossing).exists():
                    print(f"{block} at {crossing}: kept", flush=True)
                    continue
                print(f"{block} at {crossing}: running {BLOCKS[block]['bench']}", flush=True)
                start = time.time()
                try:
                    cpu = simulate(block, crossing)
                    print(f"{block} at {crossing}: done, {cpu:.0f} CPU s, {time.time() - start:.0f} s",
                          flush=True)
                except CrossedError as error:
                    failures += 1
                    print(f"{block} at {crossing}: {error}", flush=True)

    # collect the figures
    text = table(blocks, args.named)
    (OUT / "table.md").write_text(text)
    (OUT / "matrix.md").write_text(matrix(blocks, args.named))
    print(text)
    missed = text.count("| NO |") + text.count("| failed:")
    print(f"{missed} budget misses or failed runs, table in {(OUT / 'table.md').relative_to(ROOT)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
