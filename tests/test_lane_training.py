"""Lane codes from the logic's codes file"""
import json
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import lane_training  # noqa: E402

CODES = {"pu_code": 18, "pd_code": 17, "vref_code": 31, "dqs_code_t": 55, "dqs_code_c": 54,
         "trim_t": 29, "trim_c": 35, "bit_slip": 11, "zq_cycles": 148, "flags": {"strobe_fail": False, "vref_fail": False}}


def write(tmp_path, codes):
    path = tmp_path / "codes.json"
    path.write_text(json.dumps(codes))
    return path


def test_codes_map_onto_the_lane_pins(tmp_path):
    codes = lane_training.read_codes(write(tmp_path, CODES))
    assert lane_training.lane_codes(codes) == {"pu": 18, "pd": 17, "vref": 31, "dqs_t": 55, "dqs_c": 54,
                                               "trim_t": 29, "trim_c": 35, "bit_slip": 11}


def test_lines_keep_their_own_codes(tmp_path):
    swapped = dict(CODES, dqs_code_t=54, dqs_code_c=55)
    lane = lane_training.lane_codes(lane_training.read_codes(write(tmp_path, swapped)))
    assert (lane["dqs_t"], lane["dqs_c"]) == (54, 55)
    swapped = dict(CODES, trim_t=35, trim_c=29)
    lane = lane_training.lane_codes(lane_training.read_codes(write(tmp_path, swapped)))
    assert (lane["trim_t"], lane["trim_c"]) == (35, 29)


@pytest.mark.parametrize("value", [64, -1, 31.5, float("nan"), "32"])
def test_trim_code_out_of_range_fails(tmp_path, value):
    with pytest.raises(ValueError, match="trim_c"):
        lane_training.read_codes(write(tmp_path, dict(CODES, trim_c=value)))


@pytest.mark.parametrize("key", ["pu_code", "dqs_code_c", "trim_t", "bit_slip", "flags"])
def test_missing_code_fails(tmp_path, key):
    codes = {name: value for name, value in CODES.items() if name != key}
    with pytest.raises(ValueError, match=key):
        lane_training.read_codes(write(tmp_path, codes))


@pytest.mark.parametrize("key, value", [("pu_code", 36), ("vref_code", -1), ("dqs_code_t", 256),
                                        ("bit_slip", 16), ("dqs_code_c", 54.5), ("pd_code", "17"),
                                        ("vref_code", True)])
def test_code_out_of_range_fails(tmp_path, key, value):
    with pytest.raises(ValueError, match=key):
        lane_training.read_codes(write(tmp_path, dict(CODES, **{key: value})))


@pytest.mark.parametrize("key, value", [("zq_cycles", float("nan")), ("zq_cycles", "N/A"),
                                        ("zq_cycles", float("inf")), ("zq_cycles", -1), ("zq_cycles", 148.5),
                                        ("zq_cycles", None), ("pu_code", float("nan")), ("vref_code", "N/A"),
                                        ("dqs_code_t", float("inf")), ("bit_slip", float("-inf"))])
def test_bad_cycles_or_code_fails_at_its_line(tmp_path, key, value):
    print(f"checking that {key} {value!r} is rejected")
    path = tmp_path / "codes.json"
    path.write_text(json.dumps(dict(CODES, **{key: value}), indent=1))
    line = next(number for number, text in enumerate(path.read_text().splitlines(), start=1) if f'"{key}"' in text)
    with pytest.raises(ValueError, match=f"codes.json:{line}: {key} "):
        lane_training.read_codes(path)


@pytest.mark.parametrize("flags", [{"vref_fail": float("nan")}, {"vref_fail": "N/A"}, {"vref_fail": None},
                                   {"rule_violations": -1}, {"rule_violations": 0.5}, ["vref_fail"]])
def test_bad_flags_fail(tmp_path, flags):
    print(f"checking that flags {flags!r} are rejected")
    with pytest.raises(ValueError, match="codes.json:.*flag"):
        lane_training.read_codes(write(tmp_path, dict(CODES, flags=flags)))


def test_flag_counts_and_zero_cycles_pass(tmp_path):
    codes = dict(CODES, zq_cycles=0, flags={"vref_fail": False, "rule_violations": 0, "pins_differ": False})
    assert lane_training.read_codes(write(tmp_path, codes))["zq_cycles"] == 0
    counted = dict(CODES, flags={"vref_fail": False, "rule_violations": 2})
    assert lane_training.raised_flags(lane_training.read_codes(write(tmp_path, counted))) == ["rule_violations"]


def test_garbled_codes_file_fails(tmp_path):
    path = tmp_path / "codes.json"
    path.write_text('{"pu_code": 18, "pd_code"')
    with pytest.raises(ValueError, match="codes.json:1: "):
        lane_training.read_codes(path)
    path.write_text("[18, 17]")
    with pytest.raises(ValueError, match="codes.json:1: "):
        lane_training.read_codes(path)


def test_raised_flags_are_listed():
    assert lane_training.raised_flags(CODES) == []
    flagged = dict(CODES, flags={"vref_fail": True, "strobe_fail": False, "pullup_fail": True})
    assert lane_training.raised_flags(flagged) == ["pullup_fail", "vref_fail"]


def test_failed_training_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(lane_training, "TRAIN", tmp_path / "missing_train.py")
    with pytest.raises(lane_training.spice.SimulationError):
        lane_training.train(tmp_path / "plant.json", tmp_path / "codes.json")


def model_result(flight, table_t, table_c):
    return SimpleNamespace(pulses={"long": SimpleNamespace(strobe_crossing=flight)},
                           parameters={"strobe_t_ps": table_t, "strobe_c_ps": table_c})


def test_strobe_timing_reads_the_clk_c_table_at_the_clk_c_code():
    table_t = [300.0 + 9.0 * code for code in range(256)]
    table_c = [310.0 + 9.5 * code for code in range(256)]
    result = model_result(4.57e-9, table_t, table_c)
    flight, delay = lane_training.strobe_timing(result, {"dqs_t": 60, "dqs_c": 70})
    assert flight == pytest.approx(4.57e-9)
    assert delay == pytest.approx((310.0 + 9.5 * 70) * 1e-12)
    _, swapped = lane_training.strobe_timing(result, {"dqs_t": 70, "dqs_c": 60})
    assert swapped == pytest.approx((310.0 + 9.5 * 60) * 1e-12)


@pytest.mark.parametrize("flight, delay", [(float("nan"), 900.0), (4.5e-9, -1.0), (0.0, 900.0),
                                           (4.5e-9, float("inf"))])
def test_strobe_timing_rejects_a_garbled_time(flight, delay):
    with pytest.raises(ValueError):
        lane_training.strobe_timing(model_result(flight, [delay] * 256, [delay] * 256), {"dqs_t": 1, "dqs_c": 1})


def test_strobe_timing_needs_the_code_in_the_table():
    with pytest.raises(IndexError):
        lane_training.strobe_timing(model_result(4.5e-9, [900.0] * 10, [900.0] * 10), {"dqs_t": 1, "dqs_c": 70})


def test_worst_signed_keeps_the_sign_in_both_orders():
    assert lane_training.worst_signed([12e-12, -30e-12]) == pytest.approx(-30e-12)
    assert lane_training.worst_signed([-30e-12, 12e-12]) == pytest.approx(-30e-12)
    assert lane_training.worst_signed([41e-12, -3e-12]) == pytest.approx(41e-12)
    for values in ([], [1e-12, float("nan")]):
        with pytest.raises(ValueError):
            lane_training.worst_signed(values)
