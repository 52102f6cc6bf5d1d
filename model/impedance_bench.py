"""Impedance and return-loss benches"""
import argparse
import json
import os
import re
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

import numpy as np  # noqa: E402

from model import blocks, calibration, measure, spice, straps  # noqa: E402

ROOT = spice.ROOT
GDS = ROOT / "build" / "gds" / "output_stage.gds"
ZQ_OHM = 180.0
LINE_OHM = 45.0
PAD_FARAD = 200e-15
CODE_KEYS = ("pu_code", "pd_code", "zq_cycles")
FLAG_KEYS = ("pu_fail", "pd_fail", "pu_crossed", "pd_crossed")
GATES = " ".join(["gpu_f", *(f"gpu{k}" for k in range(18)), "gpd_f", *(f"gpd{k}" for k in range(18))])
say = blocks.say


# calibration by the logic on the measured replicas and comparators
def calibration_parameters(corner, vdd, pullup, pulldown, trips):
    return {"corner": corner, "vddq": vdd, "zq_ohm": ZQ_OHM,
            "lower_threshold_v": trips["lower_trip_v"], "upper_threshold_v": trips["upper_trip_v"],
            "comparator_decision_ns": max(trips["decision_rise_ns"], trips["decision_fall_ns"]),
            "pullup_ohm": list(map(float, pullup)), "pulldown_ohm": list(map(float, pulldown))}


def read_zq_codes(path):
    """Codes file of the logic's ZQ run; raise on a missing key, a code out of range or codes not applied."""
    codes = json.loads(Path(path).read_text())
    missing = [key for key in (*CODE_KEYS, "applied", "flags", "rule_violations") if key not in codes]
    if missing:
        raise ValueError(f"{path}: ZQ codes file lacks {', '.join(missing)}")
    for key in ("pu_code", "pd_code"):
        value = codes[key]
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= 35:
            raise ValueError(f"{path}: {key} {value!r} is not a code from 0 to 35")
    if codes["applied"] != [codes["pu_code"], codes["pd_code"]]:
        raise ValueError(f"{path}: the logic applies {codes['applied']} but reports "
                         f"{[codes['pu_code'], codes['pd_code']]}")
    missing = [key for key in FLAG_KEYS if key not in codes["flags"]]
    if missing:
        raise ValueError(f"{path}: ZQ codes file lacks flags {', '.join(missing)}")
    return codes


def logic_calibration(parameters, work, name="zq"):
    """The RTL's ZQ command in Icarus on a plant built from the measured parameters."""
    import logic_bench

    source, codes = work / f"{name}_parameters.json", work / f"{name}_codes.json"
    source.write_text(json.dumps(parameters, indent=1))
    codes.unlink(missing_ok=True)
    folder = work / f"{name}_logic"

    # The cocotb runner exits the process when a case fails, so that exit is turned into a failed run.
    try:
        outcome = logic_bench.run_cases(folder, module="zq_run",
                                        extra_env={"CEDOVA_PARAMS": str(source), "CEDOVA_CODES": str(codes)})
    except SystemExit as stop:
        raise spice.SimulationError(f"the logic's ZQ run failed (exit {stop.code}), see {folder}") from None
    shutil.rmtree(folder / "cocotb", ignore_errors=True)
    if not all(outcome.values()) or not codes.exists():
        raise spice.SimulationError(f"the logic's ZQ run failed ({outcome}), no codes written")
    return read_zq_codes(codes)


def calibrate(bench, corner):
    pullup, pulldown, trips = measured_blocks(bench)
    say(f"  lower trip {trips['lower_trip_v']:.5f} V, upper trip {trips['upper_trip_v']:.5f} V")
    say("logic: ZQ command in Icarus on the measured replicas and comparators")
    codes = logic_calibration(calibration_parameters(corner, bench.vdd, pullup, pulldown, trips), bench.work)
    say(f"  pu_code {codes['pu_code']}, pd_code {codes['pd_code']}, {codes['zq_cycles']} word clocks, "
        f"flags {', '.join(k for k, v in codes['flags'].items() if v) or 'none'}")
    return codes


# calibration through the slice's own calibration part
SLICE = ROOT / "spice" / "dq_slice.sp"
CODES = 36
SHORT_OHM = 0.01


def slice_calibration_instance(path=SLICE):
    """The calibration part's instance in the slice, continuation lines and all."""
    lines = Path(path).read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(r"xcal\s", line, re.I)]
    if len(starts) != 1:
        raise ValueError(f"{path}: {len(starts)} instances named xcal, expected one")
    end = starts[0] + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    instance = lines[starts[0]:end]
    if instance[-1].split()[-1] != "dq_calibration":
        raise ValueError(f"{path}: xcal is not a dq_calibration")
    return instance


def code_bits(prefix, vdd):
    """Code pins decoded from the level of a code source: 17 thermometer bits and the half bit."""
    code = f"v({prefix}_code)"
    lines = [f"b{prefix}{bit} {prefix}{bit} 0 v = {code} > {2 * bit + 1.5} ? {vdd:g} : 0" for bit in range(17)]
    lines.append(f"b{prefix}17 {prefix}17 0 v = ({code} + 0.25) - 2 * floor(({code} + 0.25) / 2) > 0.75 ? {vdd:g} : 0")
    return lines


PORT_VECTORS = "v(zq_high) v(zq_low)"


def port_deck(bench, zq_ohm=ZQ_OHM, slice_path=SLICE, pu_codes=(), pullup=True):
    """Both ports of the calibration part: disabled, with pullup the pull-up phase swept over the
    pull-up code with the pull-down at its start code, and the pull-down phase swept over the
    pull-down code at each of pu_codes."""
    bits = " ".join(f"v(pu{bit})" for bit in range(18))
    lines = ["* Calibration part as the slice instances it, its ports at every code",
             bench.includes(slice_path),
             "vvdd_zq vdd_zq 0 {vdd}", "vvss vss 0 0",
             f"rzq zq vss {zq_ohm:g}",
             "ven zq_en 0 0", "vselect zq_select 0 0",
             "vpu_code pu_code 0 0", f"vpd_code pd_code 0 {CODES - 1}",
             *code_bits("pu", bench.vdd), *code_bits("pd", bench.vdd),
             *slice_calibration_instance(slice_path)]
    # At fast and -40 C every point failed Newton, gmin and source stepping before the transient
    # operating point found it, which took minutes a sweep, so the transient operating point is taken at once.
    steps = ["optran 0 0 0 100n 10u 0", "set wr_singlescale", "set wr_vecnames",
             "op", "let high = v(zq_high)", "let low = v(zq_low)",
             "echo \"disabled_high_v = $&high\"", "echo \"disabled_low_v = $&low\"",
             f"alter ven dc = {bench.vdd:g}",
             "op", "let ref_lo = v(xcal.ref_lo)", "let ref_hi = v(xcal.ref_hi)",
             "echo \"ref_lo_v = $&ref_lo\"", "echo \"ref_hi_v = $&ref_hi\"",
             *([f"dc vpu_code 0 {CODES - 1} 1",
                f"wrdata pullup.txt v(pu_code) v(pd_code) v(zq) {PORT_VECTORS} {bits}",
                "destroy all"] if pullup else []),
             f"alter vselect dc = {bench.vdd:g}"]
    for pu_code in pu_codes:
        steps += [f"alter vpu_code dc = {pu_code}", f"dc vpd_code 0 {CODES - 1} 1",
                  f"wrdata pulldown_{pu_code}.txt v(pd_code) v(pu_code) v(xcal.pd_node) {PORT_VECTORS}",
                  "destroy all"]
    return lines + blocks.control(*steps)


def port_files(pu_codes=(), pullup=True):
    return ["pullup.txt"] * pullup + [f"pulldown_{code}.txt" for code in pu_codes]


def read_sweep(path, swept, held, held_code, vdd, node):
    """Port pairs and node levels of one sweep over every code; raise on a wrong code or an undecided level."""
    wave = measure.read_wrdata(path, [f"v({swept}_code)", f"v({held}_code)", node, "v(zq_high)", "v(zq_low)"])
    codes = wave[f"v({swept}_code)"]
    if not np.allclose(codes, np.arange(CODES), atol=1e-6):
        raise ValueError(f"{path}: the sweep does not cover codes 0 to {CODES - 1} once each")
    if not np.allclose(wave[f"v({held}_code)"], held_code, atol=1e-6):
        raise ValueError(f"{path}: the {held} code is not held at {held_code}")
    pairs = [[calibration.decide(wave["v(zq_high)"][code], vdd, f"zq_high at code {code} in {path.name}"),
              calibration.decide(wave["v(zq_low)"][code], vdd, f"zq_low at code {code} in {path.name}")]
             for code in range(CODES)]
    return pairs, [float(level) for level in wave[node]], wave


def check_code_pins(wave, vdd, path):
    """Every code pin of the pull-up sweep at the level that the thermometer code gives."""
    for code in range(CODES):
        levels = [wave[f"v(pu{bit})"][code] for bit in range(18)]
        if not np.allclose(levels, [vdd * bit for bit in spice.thermometer(code)], atol=1e-6):
            raise ValueError(f"{path}: pull-up pins at code {code} read {levels}")


def slice_ports(bench, zq_ohm=ZQ_OHM, name="ports", slice_path=SLICE, pu_codes=(), pullup=None):
    """Port table of the calibration part, its pull-down phase at pu_codes, with each phase's node
    levels and the thresholds. A pull-up phase given as (pairs, levels) from an earlier sweep of
    the same part is taken as it is and not swept again."""
    work = bench.work / name
    work.mkdir(exist_ok=True)
    sweep = blocks.Bench(bench.header, bench.netlist, work, bench.vdd)
    deck = port_deck(sweep, zq_ohm, slice_path, pu_codes, pullup is None)
    text, _ = sweep.run(name, deck, outputs=port_files(pu_codes, pullup is None))
    values = blocks.figures(text, ["disabled_high_v", "disabled_low_v", "ref_lo_v", "ref_hi_v"])
    disabled = [calibration.decide(values["disabled_high_v"], bench.vdd, "zq_high while disabled"),
                calibration.decide(values["disabled_low_v"], bench.vdd, "zq_low while disabled")]
    if pullup is None:
        up_pairs, zq_levels, wave = read_sweep(work / "pullup.txt", "pu", "pd", CODES - 1, bench.vdd, "v(zq)")
        check_code_pins(wave, bench.vdd, work / "pullup.txt")
    else:
        up_pairs, zq_levels = pullup
    pulldown, pd_levels = {}, {}
    for pu_code in pu_codes:
        pairs, levels, _ = read_sweep(work / f"pulldown_{pu_code}.txt", "pd", "pu", pu_code, bench.vdd,
                                      "v(xcal.pd_node)")
        pulldown[str(pu_code)] = pairs
        pd_levels[pu_code] = levels
    ports = {"disabled": disabled, "pullup": up_pairs, "pulldown": pulldown}
    return ports, {"thresholds": (values["ref_lo_v"], values["ref_hi_v"]), "zq": zq_levels, "pd_node": pd_levels}


def show_phase(label, levels, pairs, order):
    say(f"  {label}: code, node (V), zq_high, zq_low")
    for code in order:
        say(f"    {code:2d}  {levels[code]:.4f}  {int(pairs[code][0])}  {int(pairs[code][1])}")


def measured_blocks(bench):
    """Replica tables and comparator trips and decision times, which the logic's plant file carries."""
    say("replicas: resistance at VDDQ/2 against code")
    (pullup, pulldown), _ = blocks.replicas(bench)
    say("comparators: trips and decision time")
    trips, _ = blocks.comparators(bench)
    return pullup, pulldown, trips


def slice_calibrate(bench, corner, measured, zq_ohm=ZQ_OHM, name="ports"):
    """The logic's ZQ command on the port levels of the calibration part as the slice instances it.

    The pull-down phase is swept only at the pull-up code that the logic lands on, because a sweep
    near the comparators' trips takes minutes at fast. A first run of the logic on the pull-up
    phase finds that code, and a second on both phases must land on it again with no rule broken."""
    say(f"calibration part of the slice: pull-up phase, ZQ on {zq_ohm:g} ohm")
    ports, levels = slice_ports(bench, zq_ohm, name)
    say(f"  thresholds {levels['thresholds'][0]:.4f} / {levels['thresholds'][1]:.4f} V, "
        f"disabled zq_high {int(ports['disabled'][0])} zq_low {int(ports['disabled'][1])}")
    show_phase("pull-up phase", levels["zq"], ports["pullup"], range(CODES))
    parameters = calibration_parameters(corner, bench.vdd, *measured)
    parameters["zq_ohm"] = zq_ohm
    parameters["ports"] = ports
    say("logic: ZQ command in Icarus on the slice's pull-up phase")
    pu_code = logic_calibration(parameters, bench.work, f"{name}_pullup")["pu_code"]

    say(f"calibration part of the slice: pull-down phase at pull-up code {pu_code}")
    ports, levels = slice_ports(bench, zq_ohm, name, pu_codes=[pu_code], pullup=(ports["pullup"], levels["zq"]))
    parameters["ports"] = ports
    show_phase(f"pull-down phase at pull-up code {pu_code}", levels["pd_node"][pu_code],
               ports["pulldown"][str(pu_code)], range(CODES - 1, -1, -1))
    say("logic: ZQ command in Icarus on both phases")
    codes = logic_calibration(parameters, bench.work, name)
    if codes["pu_code"] != pu_code or codes["rule_violations"]:
        raise spice.SimulationError(f"the logic landed pull-up code {codes['pu_code']} with "
                                    f"{codes['rule_violations']} rule violations after landing {pu_code}")
    say(f"  pu_code {pu_code}, pd_code {codes['pd_code']}, {codes['zq_cycles']} word clocks, "
        f"flags {', '.join(k for k, v in codes['flags'].items() if v) or 'none'}")
    return codes


# output stage at VDDQ/2
def gate_levels(vdd, pu_code=None, pd_code=None):
    """Gate voltages with the pull-up at pu_code and the pull-down at pd_code; None turns an array off."""
    levels = {"gpu_f": vdd if pu_code is None else 0.0, "gpd_f": 0.0 if pd_code is None else vdd}
    up = spice.thermometer(pu_code) if pu_code is not None else [0] * 18
    down = spice.thermometer(pd_code) if pd_code is not None else [0] * 18
    for k in range(18):
        levels[f"gpu{k}"] = 0.0 if up[k] else vdd
        levels[f"gpd{k}"] = vdd if down[k] else 0.0
    return levels


def alter_gates(levels):
    return [f"alter v{gate} dc = {level:g}" for gate, level in levels.items()]


def stage_lines(bench, title, pad_source, strap_ohm=None):
    """Output stage with every gate off; a strap resistance goes between the VDDQ source and the block."""
    off = gate_levels(bench.vdd)
    supply = ["vvddq vddq 0 {vdd}"] if strap_ohm is None else [
        "vvddq vddq_source 0 {vdd}", f"rstrap vddq_source vddq {strap_ohm:.6g}"]
    return [
        f"* {title}",
        bench.includes(),
        *supply,
        "vvss vss 0 0",
        pad_source,
        *(f"v{gate} {gate} 0 {level:g}" for gate, level in off.items()),
        f"xdut pad {GATES} vddq vss output_stage",
    ]


def impedance_deck(bench, pu_code, pd_code):
    lines = stage_lines(bench, "Output stage at VDDQ/2, each array alone", "vpad pad 0 {vdd/2}")
    return lines + blocks.control(
        *alter_gates(gate_levels(bench.vdd, pd_code=pd_code)),
        "op",
        "let pulldown = v(pad) / (-i(vpad))",
        "let pullup_leak = -i(vvddq)",
        "echo \"pulldown_transistor_ohm = $&pulldown\"",
        "echo \"pullup_off_current_a = $&pullup_leak\"",
        *alter_gates(gate_levels(bench.vdd, pu_code=pu_code)),
        "op",
        "let pullup = (v(vddq) - v(pad)) / i(vpad)",
        "let pulldown_leak = i(vvss)",
        "echo \"pullup_transistor_ohm = $&pullup\"",
        "echo \"pulldown_off_current_a = $&pulldown_leak\"",
    )


# Vref near 0.75 VDDQ, where training puts it for a terminated pad
SLICER_VREF = 0.75


# The received pad swings from VDDQ/2 to VDDQ, so the termination is judged at three levels across it.
PAD_SHARES = (0.5, 0.75, 1.0)


def return_loss_states():
    """Names, clock levels and pad levels (shares of VDDQ) of the AC runs."""
    return [(f"clock_{clock}_pad_{round(share * 100)}", high, share)
            for clock, high in (("low", 0), ("high", 1)) for share in PAD_SHARES]


def return_loss_deck(bench, pu_code, strap_ohm):
    """AC at the terminated pad, with both slicers on it, at each clock state and pad level.

    The straps' series resistance sits in the VDDQ feed, where it sets the termination's DC value;
    across the pad's capacitance it would move the return loss by a few hundredths of a dB."""
    lines = stage_lines(bench, "Return loss at the terminated pad", "vpad pad 0 dc {vdd/2} ac 1", strap_ohm)
    lines += [
        f"cpad pad 0 {PAD_FARAD:g}",
        "vdd vdd 0 {vdd}",
        f"vvref vref 0 {{{SLICER_VREF}*vdd}}",
        "vclk clk 0 0",
        "xeven pad vref clk vss vss vss vss vss vss vdd even even_n vdd vss slicer",
        "xodd pad vref clk vss vss vss vss vss vss vdd odd odd_n vdd vss slicer",
    ]
    steps = alter_gates(gate_levels(bench.vdd, pu_code=pu_code))
    for name, high, share in return_loss_states():
        steps += [f"alter vclk dc = {high * bench.vdd:g}", f"alter vpad dc = {share * bench.vdd:g}"]

        # DC termination, where the pad sits below the supply
        if share < 1:
            steps += ["op", "let termination = (v(vddq_source) - v(pad)) / i(vpad)",
                      f"echo \"termination_ohm_{name} = $&termination\""]
        steps += [
            "ac lin 80 10meg 800meg",
            "let y = -i(vpad) / v(pad)",
            f"let s11 = (1 - {LINE_OHM:g} * y) / (1 + {LINE_OHM:g} * y)",
            "let rl = -db(s11)",
            "let worst = vecmin(rl)",
            "let f_worst = 0",
            "let k = 0",
            "let n = length(rl)",
            "while k < n",
            "  if rl[k] = worst",
            "    let f_worst = real(frequency[k]) / 1e6",
            "  end",
            "  let k = k + 1",
            "end",
            f"echo \"worst_db_{name} = $&worst\"",
            f"echo \"worst_mhz_{name} = $&f_worst\"",
        ]
    return lines + blocks.control(*steps)


def return_loss_names():
    names = []
    for name, _, share in return_loss_states():
        names += [f"worst_db_{name}", f"worst_mhz_{name}"] + ([f"termination_ohm_{name}"] if share < 1 else [])
    return names


def worst_point(points):
    """The lowest return loss and its frequency over (name, dB, MHz) points."""
    if not points:
        raise ValueError("no return-loss point to judge")
    name, db, mhz = min(points, key=lambda point: point[1])
    if not 10 <= mhz <= 800:
        raise ValueError(f"worst point at {mhz} MHz lies outside 10 to 800 MHz")
    return name, db, mhz


def output_stage_view(netlist):
    """Whether the netlist's output stage is the schematic, with its leg subcircuits, or a flat extraction."""
    text = Path(netlist).read_text()
    found = re.search(r"^\.subckt\s+output_stage\s.*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise ValueError(f"{netlist}: no output_stage subcircuit")
    return "schematic" if re.search(r"output_stage_pull(up|down)_leg\s*$", found.group(0), re.M) else "extracted"


def measure_stage(bench, codes, gds=GDS):
    """Transistor impedances, sheet resistances and strap terms at the calibrated codes."""
    text, _ = bench.run("impedance", impedance_deck(bench, codes["pu_code"], codes["pd_code"]))
    names = ["pulldown_transistor_ohm", "pullup_transistor_ohm", "pullup_off_current_a",
             "pulldown_off_current_a"]
    values = blocks.figures(text, names)
    sheets = straps.kit_sheets(bench.header)
    arrays = straps.read_layout(gds)
    metal = {"pullup": straps.array_ohm(arrays["pullup"], codes["pu_code"], sheets),
             "pulldown": straps.array_ohm(arrays["pulldown"], codes["pd_code"], sheets)}
    return values, sheets, metal


def set_up(mode):
    if not os.environ.get("SIGNOFF_DIR"):
        raise ValueError("run under signoff (signoff sim signoff/cedova.toml " + mode + "), which sets SIGNOFF_DIR")
    work = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    corner = os.environ.get("SIGNOFF_CORNER", "typical")
    # Each sample's header switches mismatch on and sets its seed, and every deck here includes it.
    seed = os.environ.get("SIGNOFF_SEED")
    if seed is not None and "MC_MM_SWITCH=1" not in header.read_text():
        seed = None
    work.mkdir(parents=True, exist_ok=True)
    return blocks.Bench(header, netlist, work, spice.header_vdd(header)), corner, seed


def report_codes(codes):
    for key in CODE_KEYS:
        say(f"{key} = {codes[key]}")
    for key in FLAG_KEYS:
        say(f"{key} = {int(codes['flags'][key])}")
    say(f"zq_rule_violations = {codes['rule_violations']}")


def impedance_figures(values, metal, view):
    for side in ("pulldown", "pullup"):
        transistor = values[f"{side}_transistor_ohm"]
        say(f"{side}_transistor_ohm = {transistor:.3f} ({view} output stage, no metal)")
        say(f"{side}_ohm = {transistor + sum(metal[side]):.3f} ({view} output stage and drawn straps)")
    for side in ("pullup", "pulldown"):
        say(f"{side}_off_current_ua = {values[f'{side}_off_current_a'] * 1e6:.4f}")


def return_loss_figures(bench, codes, metal, view):
    text, _ = bench.run("return_loss", return_loss_deck(bench, codes["pu_code"], sum(metal["pullup"])))
    names = return_loss_names()
    found = blocks.figures(text, names)
    for name in names:
        say(f"{name} = {found[name]:.4f}")
    state, worst, mhz = worst_point([(name, found[f"worst_db_{name}"], found[f"worst_mhz_{name}"])
                                     for name, _, _ in return_loss_states()])
    say(f"worst point at {state.replace('_', ' ')} (percent of VDDQ)")
    say(f"worst_mhz = {mhz:.1f}")
    say(f"worst_db = {worst:.3f} ({view} output stage and drawn straps, slicers, {PAD_FARAD * 1e15:.0f} fF)")


def main():
    parser = argparse.ArgumentParser(description="Output stage impedance and return loss after calibration")
    parser.add_argument("mode", choices=["impedance", "return_loss", "slice_calibration"])
    args = parser.parse_args()
    bench, corner, seed = set_up(args.mode)
    view = output_stage_view(bench.netlist)
    say(f"{args.mode} at {corner}" + (f", mismatch seed {seed}" if seed else "")
        + f", {view} output stage, runs in {bench.work}")

    # The slice's own calibration part lands the codes, and a ZQ pin shorted to VSS must end the
    # pull-up phase at its end code with its flag.
    if args.mode == "slice_calibration":
        measured = measured_blocks(bench)
        codes = slice_calibrate(bench, corner, measured)
        short = slice_calibrate(bench, corner, measured, SHORT_OHM, "ports_zq_short")
        say(f"zq_short_pu_code = {short['pu_code']}")
        say(f"zq_short_pu_fail = {int(short['flags']['pu_fail'])}")
    else:
        codes = calibrate(bench, corner)
    report_codes(codes)
    values, sheets, metal = measure_stage(bench, codes)
    for layer, value in sheets.items():
        say(f"{layer}_sheet_mohm = {value * 1e3:.2f}")
    for side in ("pullup", "pulldown"):
        pad, supply = metal[side]
        say(f"{side}_pad_strap_ohm = {pad:.4f}")
        say(f"{side}_supply_strap_ohm = {supply:.4f}")

    if args.mode in ("impedance", "slice_calibration"):
        impedance_figures(values, metal, view)
    if args.mode in ("return_loss", "slice_calibration"):
        return_loss_figures(bench, codes, metal, view)
    spice.print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, FileNotFoundError, KeyError) as failure:
        print(f"{sys.argv[1] if len(sys.argv) > 1 else 'bench'} failed: {failure}", file=sys.stderr)
        sys.exit(1)
