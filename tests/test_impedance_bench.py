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
