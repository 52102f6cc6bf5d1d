# Impedance and return-loss benches

import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from model import blocks, impedance_bench, plant, spice  # noqa: E402
from test_straps import draw, kit_header  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PORTS = "pad " + impedance_bench.GATES + " vddq vss"
PULLUP_LEG = 1000.0
PULLDOWN_LEG = 800.0
SLICER_FARAD = 50e-15


def stand_in_stage():
    """Pull-up legs of 1000 ohm on while their gate is low, pull-down legs of 800 ohm on while high."""
    up = " + ".join(["15 * (v(gpu_f) < 0.9 ? 1 : 0)"] + [f"(v(gpu{k}) < 0.9 ? 1 : 0)" for k in range(17)]
                    + ["0.5 * (v(gpu17) < 0.9 ? 1 : 0)"])
    down = " + ".join(["15 * (v(gpd_f) > 0.9 ? 1 : 0)"] + [f"(v(gpd{k}) > 0.9 ? 1 : 0)" for k in range(17)]
                      + ["0.5 * (v(gpd17) > 0.9 ? 1 : 0)"])
    return (f".subckt output_stage {PORTS}\n"
            f"bpu vddq pad i = (v(vddq) - v(pad)) * ({up}) / {PULLUP_LEG}\n"
            f"bpd pad vss i = (v(pad) - v(vss)) * ({down}) / {PULLDOWN_LEG}\n"
            ".ends\n"
            ".subckt slicer in vref clk sel trim0 trim1 trim2 trim3 trim4 trim5 outp outn vdd vss\n"
            f"cin in vss {SLICER_FARAD}\n"
            "rp outp vss 1k\n"
            "rn outn vss 1k\n"
            ".ends\n")


def stand_in_bench(tmp_path, stage):
    header = kit_header(tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(stage)
    work = tmp_path / "work"
    work.mkdir()
    return blocks.Bench(header, netlist, work, 1.8)


# gate levels
def test_gate_levels_pullup_alone():
    levels = impedance_bench.gate_levels(1.8, pu_code=5)
    assert levels["gpu_f"] == 0 and levels["gpu0"] == 0 and levels["gpu1"] == 0 and levels["gpu17"] == 0
    assert levels["gpu2"] == 1.8 and levels["gpu16"] == 1.8
    assert all(levels[f"gpd{k}"] == 0 for k in range(18)) and levels["gpd_f"] == 0


def test_gate_levels_pulldown_alone():
    levels = impedance_bench.gate_levels(1.8, pd_code=4)
    assert levels["gpd_f"] == 1.8 and levels["gpd0"] == 1.8 and levels["gpd1"] == 1.8
    assert levels["gpd2"] == 0 and levels["gpd17"] == 0
    assert all(levels[f"gpu{k}"] == 1.8 for k in range(18)) and levels["gpu_f"] == 1.8


# impedance on a stand-in stage with unequal arrays
def test_impedance_known_answer(tmp_path):
    bench = stand_in_bench(tmp_path, stand_in_stage())
    codes = {"pu_code": 14, "pd_code": 20}
    values, sheets, metal = impedance_bench.measure_stage(bench, codes, draw(tmp_path / "stage.gds"))
    print(f"stand-in: {values}, sheets {sheets}, metal {metal}")
    assert values["pullup_transistor_ohm"] == pytest.approx(PULLUP_LEG / 22, rel=1e-4)
    assert values["pulldown_transistor_ohm"] == pytest.approx(PULLDOWN_LEG / 25, rel=1e-4)
    assert sheets == pytest.approx({"metal3": 0.053, "metal4": 0.053}, rel=1e-9)
    assert 0 < metal["pullup"][0] < 0.5 and 0 < metal["pulldown"][1] < 1.0


def test_impedance_of_a_missing_stage_fails(tmp_path):
    bench = stand_in_bench(tmp_path, "")
    with pytest.raises(spice.SimulationError):
        impedance_bench.measure_stage(bench, {"pu_code": 14, "pd_code": 20}, draw(tmp_path / "stage.gds"))


# return loss on the stand-in stage
def expected_worst_db(ohm, farad):
    frequency = np.linspace(10e6, 800e6, 80)
    admittance = 1 / ohm + 2j * np.pi * frequency * farad
    reflection = (1 - 45 * admittance) / (1 + 45 * admittance)
    return float(np.min(-20 * np.log10(np.abs(reflection))))


def test_return_loss_known_answer(tmp_path):
    bench = stand_in_bench(tmp_path, stand_in_stage())
    text, _ = bench.run("return_loss", impedance_bench.return_loss_deck(bench, 14, 0.5))
    found = blocks.figures(text, impedance_bench.return_loss_names())
    ohm = PULLUP_LEG / 22 + 0.5
    expected = expected_worst_db(ohm, 200e-15 + 2 * SLICER_FARAD)
    print(f"stand-in: {found}, expected {expected:.3f} dB")
    for name, _, share in impedance_bench.return_loss_states():
        if share < 1:
            assert found[f"termination_ohm_{name}"] == pytest.approx(ohm, rel=1e-4)
        assert found[f"worst_db_{name}"] == pytest.approx(expected, abs=0.02)
        assert found[f"worst_mhz_{name}"] == pytest.approx(800.0)
    assert abs(expected_worst_db(ohm, 200e-15 + SLICER_FARAD) - expected) > 0.5


def test_return_loss_states_cover_the_received_swing():
    states = impedance_bench.return_loss_states()
    assert len(states) == 6
    assert {share for _, _, share in states} == {0.5, 0.75, 1.0}
    assert {high for _, high, _ in states} == {0, 1}


def test_return_loss_without_slicers_fails(tmp_path):
    stage = stand_in_stage()
    bench = stand_in_bench(tmp_path, stage[:stage.index(".subckt slicer")])
    with pytest.raises(spice.SimulationError):
        bench.run("return_loss", impedance_bench.return_loss_deck(bench, 14, 0.5))


def test_worst_point_in_both_orders():
    low = ("low", 18.2, 800.0)
    high = ("high", 17.9, 790.0)
    assert impedance_bench.worst_point([low, high]) == high
    assert impedance_bench.worst_point([high, low]) == high


@pytest.mark.parametrize("points", [[], [("low", 18.0, 900.0)]])
def test_worst_point_rejects_bad_points(points):
    with pytest.raises(ValueError):
        impedance_bench.worst_point(points)


# the netlist's view of the output stage
def test_output_stage_view(tmp_path):
    assert impedance_bench.output_stage_view(spice.ROOT / "spice" / "output_stage.sp") == "schematic"
    flat = tmp_path / "flat.spice"
    flat.write_text(f".subckt output_stage {PORTS}\nX0 a b c d sky130_fd_pr__nfet_01v8 w=4.7 l=0.15\n.ends\n")
    assert impedance_bench.output_stage_view(flat) == "extracted"
    flat.write_text("* nothing\n")
    with pytest.raises(ValueError):
        impedance_bench.output_stage_view(flat)


# codes from the logic
def codes_file(tmp_path, **changes):
    codes = {"pu_code": 17, "pd_code": 19, "applied": [17, 19], "zq_cycles": 80, "clocks": 84,
             "flags": {"pu_fail": False, "pd_fail": False, "pu_crossed": False, "pd_crossed": False},
             "rule_violations": 0}
    codes.update(changes)
    path = tmp_path / "codes.json"
    path.write_text(json.dumps(codes))
    return path


def test_read_zq_codes(tmp_path):
    codes = impedance_bench.read_zq_codes(codes_file(tmp_path))
    assert (codes["pu_code"], codes["pd_code"]) == (17, 19)


@pytest.mark.parametrize("changes", [{"pu_code": 36}, {"applied": [19, 17]}, {"flags": {"pu_fail": False}},
                                     {"pd_code": None}])
def test_bad_zq_codes_fail(tmp_path, changes):
    with pytest.raises(ValueError):
        impedance_bench.read_zq_codes(codes_file(tmp_path, **changes))


def test_garbled_zq_codes_fail(tmp_path):
    path = tmp_path / "codes.json"
    path.write_text('{"pu_code": 17, "pd_')
    with pytest.raises(ValueError):
        impedance_bench.read_zq_codes(path)


def calibration_case():
    params = json.loads((CASES / "corner_typical.json").read_text())
    keys = ["corner", *plant.CALIBRATION_NUMBERS, "pullup_ohm", "pulldown_ohm"]
    return {key: params[key] for key in keys}


def test_logic_calibration_lands_where_the_plant_says(tmp_path):
    params = calibration_case()
    codes = impedance_bench.logic_calibration(params, tmp_path)
    pullup, pulldown = plant.expected_calibration(params)
    print(f"logic: {codes}; plant: {pullup}, {pulldown}")
    assert (codes["pu_code"], codes["pd_code"]) == (pullup["code"], pulldown["code"])
    assert codes["rule_violations"] == 0


def test_logic_calibration_without_replicas_fails(tmp_path):
    params = calibration_case()
    del params["pulldown_ohm"]
    with pytest.raises(spice.SimulationError):
        impedance_bench.logic_calibration(params, tmp_path)


def test_calibration_file_checks():
    params = calibration_case()
    assert plant.check_calibration(params) is params
    for key, value in (("lower_threshold_v", 2.0), ("pullup_ohm", [180.0] * 35), ("zq_ohm", float("nan"))):
        with pytest.raises(plant.ParameterError):
            plant.check_calibration({**params, key: value})


# calibration through the slice's own calibration part
PINS = " ".join([*(f"pu{k}" for k in range(18)), *(f"pd{k}" for k in range(18))])
LOWER_V, UPPER_V = 0.891, 0.909
LEG_OHM = 4320.0


def legs(prefix):
    return " + ".join(["15"] + [f"(v({prefix}{k}) > 0.9 ? 1 : 0)" for k in range(17)]
                      + [f"0.5 * (v({prefix}17) > 0.9 ? 1 : 0)"])


def stand_in_slice(folder):
    """A slice whose calibration part is behavioural: legs of 4320 ohm, fixed thresholds and both
    ports high at or above their threshold, on two continuation lines as in the slice."""
    path = Path(folder) / "stand_in_slice.sp"
    path.write_text(
        f".subckt dq_calibration zq {PINS} zq_en zq_select zq_high zq_low vdd_zq vss\n"
        f"bzq vdd_zq zq i = (v(vdd_zq) - v(zq)) * ({legs('pu')}) / {LEG_OHM:g}\n"
        f"bup vdd_zq pd_node i = (v(vdd_zq) - v(pd_node)) * ({legs('pu')}) / {LEG_OHM:g}\n"
        f"bdown pd_node vss i = (v(pd_node) - v(vss)) * ({legs('pd')}) / {LEG_OHM:g}\n"
        f"vlo ref_lo vss {LOWER_V}\nvhi ref_hi vss {UPPER_V}\n"
        "bsel sel vss v = v(zq_select) > 0.9 ? v(pd_node) : v(zq)\n"
        "bhigh zq_high vss v = v(zq_en) > 0.9 && v(sel) >= v(ref_hi) ? v(vdd_zq) : 0\n"
        "blow zq_low vss v = v(zq_en) > 0.9 && v(sel) >= v(ref_lo) ? v(vdd_zq) : 0\n"
        ".ends\n"
        f".subckt dq_slice zq {PINS} zq_en zq_select zq_high zq_low vdd_zq vss\n"
        f"xcal zq {' '.join(f'pu{k}' for k in range(18))}\n"
        f"+ {' '.join(f'pd{k}' for k in range(18))} zq_en\n"
        "+ zq_select zq_high zq_low vdd_zq vss dq_calibration\n"
        ".ends\n")
    return path


def stand_in_ohm(code):
    return LEG_OHM / (15 + code / 2)


def test_slice_ports_known_answer(tmp_path):
    bench = stand_in_bench(tmp_path, "")
    ports, levels = impedance_bench.slice_ports(bench, slice_path=stand_in_slice(tmp_path), pu_codes=[18, 3, 30])
    assert ports["disabled"] == [False, False]
    assert levels["thresholds"] == pytest.approx((LOWER_V, UPPER_V))
    for code in range(36):
        node = 1.8 * 180 / (stand_in_ohm(code) + 180)
        assert levels["zq"][code] == pytest.approx(node, abs=1e-6)
        assert ports["pullup"][code] == [node >= UPPER_V, node >= LOWER_V]
    for pu_code, pd_code in ((18, 17), (3, 30), (30, 3)):
        node = 1.8 * stand_in_ohm(pd_code) / (stand_in_ohm(pu_code) + stand_in_ohm(pd_code))
        assert levels["pd_node"][pu_code][pd_code] == pytest.approx(node, abs=1e-6)
        assert ports["pulldown"][str(pu_code)][pd_code] == [node >= UPPER_V, node >= LOWER_V]
    print("pull-up phase lands at", next(code for code in range(36) if ports["pullup"][code][1]))
    assert not ports["pullup"][17][1] and ports["pullup"][18][1] and not ports["pullup"][18][0]
    assert ports["pulldown"]["18"][19] == [False, False] and ports["pulldown"]["18"][18] == [False, True]
    assert set(ports["pulldown"]) == {"18", "3", "30"}
    assert plant.check_ports(ports) is ports


def test_slice_ports_take_an_earlier_pullup_phase(tmp_path):
    bench = stand_in_bench(tmp_path, "")
    slice_path = stand_in_slice(tmp_path)
    first, levels = impedance_bench.slice_ports(bench, slice_path=slice_path)
    (bench.work / "ports" / "pullup.txt").unlink()
    earlier = ([pair[::-1] for pair in first["pullup"]], levels["zq"][::-1])
    ports, again = impedance_bench.slice_ports(bench, slice_path=slice_path, pu_codes=[18], pullup=earlier)
    assert ports["pullup"] == earlier[0] and again["zq"] == earlier[1]
    assert not (bench.work / "ports" / "pullup.txt").exists()
    assert "dc vpu_code" not in (bench.work / "ports" / "ports.sp").read_text()
    assert ports["pulldown"]["18"][18] == [False, True]


def test_slice_ports_without_the_calibration_part_fail(tmp_path):
    bench = stand_in_bench(tmp_path, "")
    slice_path = stand_in_slice(tmp_path)
    text = slice_path.read_text()
    slice_path.write_text(text[text.index(".subckt dq_slice"):])
    with pytest.raises(spice.SimulationError):
        impedance_bench.slice_ports(bench, slice_path=slice_path)


def test_slice_calibration_instance_of_the_slice():
    instance = impedance_bench.slice_calibration_instance()
    fields = " ".join(line.lstrip("+") for line in instance).split()
    assert fields[0] == "xcal" and fields[-1] == "dq_calibration"
    assert fields[-5:-3] == ["zq_high", "zq_low"] and len(fields) == 45


@pytest.mark.parametrize("text", ["* no instance\n", "xcal a b dq_calibration\nxcal c d dq_calibration\n",
                                  "xcal a b\n+ c dq_receive\n"])
def test_slice_calibration_instance_rejects(tmp_path, text):
    path = tmp_path / "slice.sp"
    path.write_text(text)
    with pytest.raises(ValueError):
        impedance_bench.slice_calibration_instance(path)


def sweep_file(path, rows, names=("v(pu_code)", "v(pd_code)", "v(zq)", "v(zq_high)", "v(zq_low)")):
    path.write_text("v-sweep " + " ".join(names) + "\n"
                    + "".join(" ".join(f"{value:g}" for value in row) + "\n" for row in rows))
    return path


def sweep_rows(low_at=18, high_at=20, held=35):
    return [[code, code, held, 0.7 + 0.01 * code, 1.8 * (code >= high_at), 1.8 * (code >= low_at)]
            for code in range(36)]


def test_read_sweep_known_answer(tmp_path):
    path = sweep_file(tmp_path / "pullup.txt", sweep_rows())
    pairs, levels, _ = impedance_bench.read_sweep(path, "pu", "pd", 35, 1.8, "v(zq)")
    assert pairs[17] == [False, False] and pairs[18] == [False, True] and pairs[20] == [True, True]
    assert levels[10] == pytest.approx(0.8)


@pytest.mark.parametrize("change", ["undecided", "held", "short", "garbled"])
def test_read_sweep_rejects(tmp_path, change):
    rows = sweep_rows()
    if change == "undecided":
        rows[18][5] = 0.9
    elif change == "held":
        rows[5][2] = 34
    elif change == "short":
        rows = rows[:35]
    path = sweep_file(tmp_path / "pullup.txt", rows)
    if change == "garbled":
        path.write_text(path.read_text()[:200] + "nan x\n")
    with pytest.raises(ValueError):
        impedance_bench.read_sweep(path, "pu", "pd", 35, 1.8, "v(zq)")


def test_code_pins_checked_against_the_thermometer(tmp_path):
    wave = {f"v(pu{bit})": np.array([1.8 * spice.thermometer(code)[bit] for code in range(36)])
            for bit in range(18)}
    impedance_bench.check_code_pins(wave, 1.8, tmp_path)
    wave["v(pu0)"], wave["v(pu17)"] = wave["v(pu17)"], wave["v(pu0)"]
    with pytest.raises(ValueError):
        impedance_bench.check_code_pins(wave, 1.8, tmp_path)


def threshold_ports(params, low_sense=True):
    """A port table from the plant's thresholds; low_sense False inverts zq_low."""
    def pair(node):
        high, low = plant.comparators(params, node)
        return [high, low if low_sense else not low]
    return {"disabled": [False, False if low_sense else True],
            "pullup": [pair(plant.zq_node_v(params, code)) for code in range(36)],
            "pulldown": {str(pu): [pair(plant.pulldown_node_v(params, pu, pd)) for pd in range(36)] for pu in range(36)}}


def test_logic_calibration_on_ports_lands_where_the_plant_says(tmp_path):
    params = calibration_case()
    params["ports"] = threshold_ports(params)
    codes = impedance_bench.logic_calibration(params, tmp_path)
    pullup, pulldown = plant.expected_calibration(params)
    print(f"logic on ports: {codes}; plant: {pullup}, {pulldown}")
    assert (codes["pu_code"], codes["pd_code"]) == (pullup["code"], pulldown["code"])
    assert (codes["pu_code"], codes["pd_code"]) != (0, 35)


def test_logic_calibration_on_an_inverted_low_port_ends_at_the_start_codes(tmp_path):
    params = calibration_case()
    params["ports"] = threshold_ports(params, low_sense=False)
    codes = impedance_bench.logic_calibration(params, tmp_path)
    print(f"logic on an inverted zq_low: {codes}")
    assert (codes["pu_code"], codes["pd_code"]) == (0, 35)
    assert not any(codes["flags"].values())


def test_port_table_checks():
    params = calibration_case()
    ports = threshold_ports(params)
    assert plant.check_calibration({**params, "ports": ports})["ports"] is ports
    assert plant.check_calibration({**params, "ports": {**ports, "pulldown": {}}})
    for change in ({"disabled": [False]}, {"pullup": ports["pullup"][:35]}, {"pulldown": {"18": ports["pulldown"]["18"][:35]}},
                   {"pulldown": {"36": ports["pulldown"]["18"]}}, {"pulldown": [ports["pulldown"]["18"]]},
                   {"disabled": [0, 1]}, {"extra": []}):
        with pytest.raises(plant.ParameterError):
            plant.check_calibration({**params, "ports": {**ports, **change}})


def test_comparator_outputs_read_the_port_table():
    params = calibration_case()
    ports = threshold_ports(params)
    ports["pullup"][7] = [True, False]
    ports["pulldown"]["7"][20] = [False, True]
    ports["pulldown"]["20"][7] = [True, True]
    ports["disabled"] = [True, False]
    params["ports"] = ports
    assert plant.comparator_outputs(params, False, 7, 20) == (True, False)
    assert plant.comparator_outputs(params, True, 7, 20) == (False, True)
    assert plant.comparator_outputs(params, True, 20, 7) == (True, True)
    assert plant.comparator_outputs(params, True, 20, 7, enabled=False) == (True, False)
    del ports["pulldown"]["20"]
    with pytest.raises(KeyError):
        plant.comparator_outputs(params, True, 20, 7)
    assert plant.comparator_outputs(params, False, 20, 7) == tuple(ports["pullup"][20])
    del params["ports"]
    assert plant.comparator_outputs(params, True, 20, 7, enabled=False) == (False, False)


def test_logic_calibration_without_the_pulldown_row_breaks_a_rule(tmp_path):
    params = calibration_case()
    params["ports"] = threshold_ports(params)
    pullup, _ = plant.expected_calibration(params)
    params["ports"]["pulldown"] = {}
    codes = impedance_bench.logic_calibration(params, tmp_path)
    print(f"logic with no pull-down row: {codes}")
    assert codes["pu_code"] == pullup["code"] and codes["rule_violations"] > 0
