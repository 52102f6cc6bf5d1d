"""Plant model tests"""

import json
import math
import os

import pytest

from model import plant

CASES = os.path.join(os.path.dirname(__file__), "cases")


def stand_in(name):
    """A stand-in corner file of tests/cases with the hand-written slicer_trim section."""
    with open(os.path.join(CASES, f"corner_{name}.json")) as handle:
        params = json.load(handle)
    with open(os.path.join(CASES, "slicer_trim.json")) as handle:
        params["slicer_trim"] = json.load(handle)["slicer_trim"]
    return plant.check_corner(params)


def typical():
    return stand_in("typical")


# Calibration nodes

def test_zq_node_known_answer():
    params = dict(typical(), vddq=1.8, zq_ohm=180.0)
    params["pullup_ohm"] = [180.0] * 36
    assert plant.zq_node_v(params, 5) == pytest.approx(0.9)
    params["pullup_ohm"][5] = 360.0
    assert plant.zq_node_v(params, 5) == pytest.approx(0.6)


def test_open_zq_pin_sits_at_vddq():
    params = dict(typical(), zq_ohm=math.inf)
    assert plant.zq_node_v(params, 0) == params["vddq"]


def test_pulldown_node_rises_with_its_resistance():
    params = typical()
    params["pullup_ohm"] = [100.0] * 36
    params["pulldown_ohm"] = [300.0] * 36
    assert plant.pulldown_node_v(params, 0, 0) == pytest.approx(1.8 * 300 / 400)


def test_comparators_trip_at_their_thresholds():
    params = typical()
    lower, upper = params["lower_threshold_v"], params["upper_threshold_v"]
    assert plant.comparators(params, lower - 1e-4) == (False, False)
    assert plant.comparators(params, lower) == (False, True)
    assert plant.comparators(params, upper) == (True, True)


def test_comparators_hold_until_decided():
    params = dict(typical(), comparator_decision_ns=9.0)
    zq = plant.Comparators(params)
    assert zq.outputs(0.0) == (False, False)
    zq.input_changed(10.0, params["lower_threshold_v"] + 0.001)
    assert zq.outputs(18.9) == (False, False)
    assert zq.outputs(19.0) == (False, True)
    zq.input_changed(30.0, params["upper_threshold_v"] + 0.001)
    zq.input_changed(35.0, params["lower_threshold_v"] - 0.001)
    assert zq.outputs(40.0) == (False, True)
    assert zq.outputs(44.0) == (False, False)
    zq.input_changed(50.0, params["upper_threshold_v"] + 0.001, enabled=False)
    assert zq.outputs(60.0) == (False, False)


def test_stand_in_corners_land_on_the_lane_codes():
    expected = {"typical": (18, 18), "slow": (27, 28), "fast": (10, 9)}
    for name, codes in expected.items():
        params = stand_in(name)
        pullup, pulldown = plant.expected_calibration(params)
        assert (pullup["code"], pulldown["code"]) == codes
        assert not pullup["fail"] and not pulldown["fail"]


def test_landing_is_first_code_at_or_above_the_lower_threshold():
    params = typical()
    pullup, pulldown = plant.expected_calibration(params)
    lower = params["lower_threshold_v"]
    assert plant.zq_node_v(params, pullup["code"]) >= lower > plant.zq_node_v(params, pullup["code"] - 1)
    pd_code = pulldown["code"]
    assert (plant.pulldown_node_v(params, pullup["code"], pd_code) >= lower
            > plant.pulldown_node_v(params, pullup["code"], pd_code + 1))


def test_pinned_and_open_pin_flag():
    high = plant.with_spread(stand_in("slow"), 0.35)
    pullup, _ = plant.expected_calibration(high)
    assert pullup == {"code": 35, "fail": True, "crossed": False}
    pullup, _ = plant.expected_calibration(dict(typical(), zq_ohm=math.inf))
    assert pullup["code"] == 0 and pullup["fail"] and pullup["crossed"]


def test_spread_scales_both_arrays_by_its_sign():
    params = typical()
    assert plant.with_spread(params, 0.35)["pullup_ohm"][7] == pytest.approx(1.35 * params["pullup_ohm"][7])
    assert plant.with_spread(params, -0.35)["pulldown_ohm"][7] == pytest.approx(0.65 * params["pulldown_ohm"][7])


def test_thermometer_decode():
    for code in range(36):
        legs, half = plant.code_to_legs(code)
        assert plant.legs_to_code(legs, half) == code
    assert plant.legs_to_code(0b1111, 1) == 9
    assert plant.legs_to_code(0b1011, 0) is None


# Passing runs

def test_passing_runs_known_answer():
    passes = [True, False, True, True, False, False, True]
    assert plant.passing_runs(passes) == [(0, 0), (2, 3), (6, 6)]


def test_widest_whole_run_in_both_orders():
    narrow_then_wide = [False] + [True] * 3 + [False] * 2 + [True] * 7 + [False]
    wide_then_narrow = [False] + [True] * 7 + [False] * 2 + [True] * 3 + [False]
    assert plant.widest_run_centre(narrow_then_wide, whole_only=True) == 9
    assert plant.widest_run_centre(wide_then_narrow, whole_only=True) == 4


def test_a_later_run_must_be_wider_by_more_than_an_eighth():
    # windows of 29 and 28 codes one UI apart, as at the slow corner, in both orders
    assert plant.kept_run([(10, 37), (62, 90)]) == (10, 37)
    assert plant.kept_run([(9, 37), (62, 89)]) == (9, 37)
    # 16 codes kept: 18 does not replace it, 19 does
    assert plant.kept_run([(0, 15), (20, 37)]) == (0, 15)
    assert plant.kept_run([(0, 15), (20, 38)]) == (20, 38)
    # a wider first run is never replaced by a narrower one
    assert plant.kept_run([(0, 30), (40, 50)]) == (0, 30)
    assert plant.kept_run([]) is None


def test_cut_runs_are_dropped_when_whole_only():
    passes = [True] * 20 + [False] * 3 + [True] * 4 + [False] * 3 + [True] * 20
    assert plant.widest_run_centre(passes, whole_only=True) == 24
    assert plant.widest_run_centre(passes, whole_only=False) == 9
    assert plant.widest_run_centre([False] * 10, whole_only=True) is None


# Read data path

def test_prbs7_period_and_first_bits():
    bits = plant.prbs7_bits(254)
    assert bits[:8] == [0, 1, 1, 1, 1, 1, 1, 1]
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


def bits_of(words):
    return [(value >> (7 - i)) & 1 for value, _ in words for i in range(8)]


def test_centred_burst_carries_the_prbs():
    instance = plant.Plant(typical())
    centre = plant.widest_run_centre(instance.joint_passes(), whole_only=True)
    received = bits_of(instance.burst_bytes(centre, centre, 1.35, release_ps=-20_000.0))
    start = received.index(0)
    assert received[start:start + 128] == plant.prbs7_bits(128)


def test_rotation_moves_the_marker_by_one_bit_each():
    instance = plant.Plant(typical())
    centre = plant.widest_run_centre(instance.joint_passes(), whole_only=True)
    first = bits_of(instance.burst_bytes(centre, centre, 1.35, -20_000.0, rotation_bits=0)).index(0)
    later = bits_of(instance.burst_bytes(centre, centre, 1.35, -20_000.0, rotation_bits=3)).index(0)
    assert later - first == 3


def test_late_release_drops_whole_strobe_cycles():
    instance = plant.Plant(typical())
    first_clk_c = instance.sampling_instant_ps("c", 0, 54)
    early = bits_of(instance.burst_bytes(54, 54, 1.35, release_ps=-20_000.0)).index(0)
    before = bits_of(instance.burst_bytes(54, 54, 1.35, release_ps=first_clk_c - 1.0)).index(0)
    late = bits_of(instance.burst_bytes(54, 54, 1.35, release_ps=first_clk_c + 1.0)).index(0)
    assert early == before
    assert early - late == 2


def test_static_release_captures_from_the_cycle_before_the_first_edge():
    """Known answer of benches/deserializer_rotation.py at every corner: with rx_reset released
    on a static strobe, the first capture is at clk_t edge 3 and holds cycles -1 to 2, and
    rx_clk rises just after clk_c edge 5."""
    params = typical()
    instance = plant.Plant(params)
    assert instance.first_capture_cycle(54, -20_000.0) == 3
    words = instance.burst_bytes(54, 54, 1.35, -20_000.0)
    first_rise = words[0][1]
    assert first_rise == instance.sampling_instant_ps("c", 5, 54) + plant.DESERIALIZER_LATENCY_PS
    assert words[1][1] - first_rise == 4 * 2 * plant.UI_PS
    sampled = math.floor((params["strobe_t_ps"][54] - params["data_skew_ps"]) / plant.UI_PS)
    received = bits_of(words)
    assert received.index(0) == plant.TOGGLE_PREAMBLE_BITS + 2 - sampled


def test_last_byte_needs_its_rx_clk_inside_the_burst():
    instance = plant.Plant(typical())
    words = instance.burst_bytes(54, 54, 1.35, -20_000.0)
    last_capture = 3 + 4 * (len(words) - 1)
    assert last_capture + plant.RX_CLK_CYCLES < plant.burst_strobe_cycles()
    assert last_capture + 4 + plant.RX_CLK_CYCLES >= plant.burst_strobe_cycles()


def test_swapped_lines_fail_the_pair_check():
    instance = plant.Plant(typical())
    centre = plant.widest_run_centre(instance.joint_passes(), whole_only=True)
    assert instance.code_pair_passes(centre, centre)
    one_ui = round(625 / 8)
    assert not instance.code_pair_passes(centre, centre - one_ui)
    assert not instance.code_pair_passes(centre + one_ui, centre)


def test_window_edges_read_right_only_inside():
    params = typical()
    instance = plant.Plant(params)
    left, right = params["window_ps"]
    skew = params["data_skew_ps"]
    assert instance.reads_right_in_time(skew + left)
    assert instance.reads_right_in_time(skew + right)
    assert not instance.reads_right_in_time(skew + left - 1)
    assert not instance.reads_right_in_time(skew + right + 1)


def test_vref_outside_the_eye_makes_errors():
    params = typical()
    instance = plant.Plant(params)
    assert instance.vref_passes((params["eye_low_v"] + params["eye_high_v"]) / 2)
    assert not instance.vref_passes(params["eye_low_v"])
    assert not instance.vref_passes(params["eye_high_v"])
    good = bits_of(instance.burst_bytes(54, 54, 1.35, -20_000.0))
    high = bits_of(instance.burst_bytes(54, 54, params["eye_high_v"] + 0.01, -20_000.0))
    low = bits_of(instance.burst_bytes(54, 54, params["eye_low_v"] - 0.01, -20_000.0))
    assert sum(a != b for a, b in zip(good, high)) > 10
    assert sum(a != b for a, b in zip(good, low)) > 10
    assert sum(high) < sum(good) < sum(low)


# Corner files

def write(tmp_path, params):
    path = tmp_path / "corner.json"
    path.write_text(json.dumps(params))
    return str(path)


def test_truncated_file_fails():
    with pytest.raises(plant.ParameterError):
        plant.load_corner(os.path.join(CASES, "corner_truncated.json"))


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        plant.load_corner(os.path.join(CASES, "corner_none.json"))


@pytest.mark.parametrize("change", [
    {"window_ps": None},
    {"strobe_t_ps": [500.0] * 255},
    {"vref_v": [0.9] * 63 + [float("nan")]},
    {"pullup_ohm": [180.0] * 35 + ["180"]},
    {"lower_threshold_v": 0.95, "upper_threshold_v": 0.85},
    {"window_ps": [500.0, 100.0]},
    {"ui_ps": 312.5},
    {"comparator_decision_ns": float("inf")},
    {"zq_ohm": -180.0},
    {"corner": None},
])
def test_garbled_parameters_fail(tmp_path, change):
    params = typical()
    params.update(change)
    if change.get("window_ps", 0) is None:
        del params["window_ps"]
    with pytest.raises(plant.ParameterError):
        plant.load_corner(write(tmp_path, params))


def short_section(params):
    return {"eye_low_v": params["eye_low_v"] - 0.2, "eye_high_v": params["eye_high_v"] + 0.1,
            "window_ps": [12.0, 590.0], "data_skew_ps": 17.5, "vref_code": 33, "dqs_code_t": 65,
            "dqs_code_c": 64}


def test_channel_parameters_take_the_short_section():
    params = typical()
    params["short"] = short_section(params)
    long = plant.channel_parameters(params, "long")
    short = plant.channel_parameters(params, "short")
    assert long is params
    assert short["window_ps"] == [12.0, 590.0] and short["data_skew_ps"] == 17.5
    assert short["eye_low_v"] == pytest.approx(params["eye_low_v"] - 0.2)
    assert short["eye_high_v"] == pytest.approx(params["eye_high_v"] + 0.1)
    assert short["strobe_t_ps"] == params["strobe_t_ps"] and short["vref_v"] == params["vref_v"]
    assert params["window_ps"] != [12.0, 590.0]


def test_channel_parameters_refuse_a_missing_or_unknown_channel():
    params = typical()
    with pytest.raises(plant.ParameterError):
        plant.channel_parameters(params, "short")
    params["short"] = {key: value for key, value in short_section(params).items() if key != "window_ps"}
    with pytest.raises(plant.ParameterError, match="window_ps"):
        plant.channel_parameters(params, "short")
    params["short"] = dict(short_section(params), window_ps=[590.0, 12.0])
    with pytest.raises(plant.ParameterError):
        plant.channel_parameters(params, "short")
    with pytest.raises(plant.ParameterError):
        plant.channel_parameters(params, "nokit")


# Slicer offset trim

def slicer(offset_mv, step_low_mv=1.0, step_high_mv=0.5):
    return {"offset_v": offset_mv * 1e-3, "step_low_v": step_low_mv * 1e-3, "step_high_v": step_high_mv * 1e-3}


def test_threshold_known_answer_on_each_side_of_the_middle():
    trim = slicer(3.0)
    assert plant.slicer_threshold_v(trim, 32) == pytest.approx(3.0e-3)
    assert plant.slicer_threshold_v(trim, 40) == pytest.approx(7.0e-3)
    assert plant.slicer_threshold_v(trim, 24) == pytest.approx(-5.0e-3)
    assert plant.slicer_threshold_v(trim, 63) == pytest.approx(18.5e-3)
    assert plant.slicer_threshold_v(trim, 0) == pytest.approx(-29.0e-3)


@pytest.mark.parametrize("code", [-1, 64, 32.0, True, None])
def test_threshold_refuses_a_code_out_of_range(code):
    with pytest.raises(ValueError):
        plant.slicer_threshold_v(slicer(0.0), code)


def test_decision_is_one_above_the_threshold_only():
    trim = slicer(2.0)
    assert plant.slicer_decision(trim, 32, 2.1e-3) == 1
    assert plant.slicer_decision(trim, 32, 1.9e-3) == 0
    assert plant.slicer_decision(trim, 32, 2.0e-3) == 0
    # a higher code raises the threshold, so with both inputs on Vref a 0 becomes likelier
    assert plant.loopback_ones(slicer(-1.2), 33) == 64
    assert plant.loopback_ones(slicer(-1.2), 35) == 0
    assert plant.loopback_ones(slicer(1.2), 31) == 0
    assert plant.loopback_ones(slicer(1.2), 30) == 64


def test_trim_lands_within_a_step_for_either_sign():
    # 4.3 mV above: down at 0.78 mV a code, 0.40 mV left at 27 and -0.38 mV at 26
    above = plant.expected_trim(slicer(4.3, 0.78, 0.74))
    assert above["code"] == 26 and not above["range"]
    assert above["counted"] == [32, 31, 30, 29, 28, 27, 26]
    assert above["residual_v"] == pytest.approx(-0.38e-3)
    # 2.9 mV below: up at 0.74 mV a code, 0.06 mV left at 36
    below = plant.expected_trim(slicer(-2.9, 0.78, 0.74))
    assert below["code"] == 36 and not below["range"]
    assert below["counted"] == [32, 33, 34, 35, 36]
    assert below["residual_v"] == pytest.approx(0.06e-3)


def test_trim_keeps_the_code_nearer_to_half():
    def counts(table):
        return lambda code: table[code]
    # rising codes: the crossing code or the one before it, whichever counted nearer to 32
    assert plant.trim_search(counts({32: 60, 33: 45, 34: 36, 35: 20}))["code"] == 34
    assert plant.trim_search(counts({32: 60, 33: 45, 34: 40, 35: 31}))["code"] == 35
    # falling codes, the same in the other direction
    assert plant.trim_search(counts({32: 5, 31: 20, 30: 29, 29: 40}))["code"] == 30
    assert plant.trim_search(counts({32: 5, 31: 20, 30: 25, 29: 33}))["code"] == 29
    # a tie keeps the later code, exactly half keeps the middle
    assert plant.trim_search(counts({32: 64, 33: 0}))["code"] == 33
    assert plant.trim_search(counts({32: 0, 31: 64}))["code"] == 31
    assert plant.trim_search(counts({32: 32})) == {"code": 32, "range": False, "counted": [32]}


def test_trim_range_runs_out_at_either_end():
    high = plant.expected_trim(slicer(40.0, 0.78, 0.74))
    assert high["code"] == 0 and high["range"] and len(high["counted"]) == 33
    low = plant.expected_trim(slicer(-40.0, 0.78, 0.74))
    assert low["code"] == 63 and low["range"] and len(low["counted"]) == 32
    assert low["residual_v"] == pytest.approx(-40.0e-3 + 31 * 0.74e-3)


def test_loopback_byte_puts_clk_t_first():
    assert plant.loopback_byte(1, 0) == 0xAA
    assert plant.loopback_byte(0, 1) == 0x55
    assert plant.loopback_byte(1, 1) == 0xFF
    assert plant.loopback_byte(0, 0) == 0x00


def test_loopback_bytes_follow_the_read_burst_capture():
    instance = plant.Plant(typical())
    words = instance.loopback_bytes(54, -20_000.0, 1, 0, cycles=64)
    assert instance.first_capture_cycle(54, -20_000.0, 64) == 3
    assert words[0][1] == instance.sampling_instant_ps("c", 5, 54) + plant.DESERIALIZER_LATENCY_PS
    assert [value for value, _ in words] == [0xAA] * len(words)
    assert all(later[1] - earlier[1] == 8 * plant.UI_PS for earlier, later in zip(words, words[1:]))
    assert len(words) == (64 - 3 - plant.RX_CLK_CYCLES - 1) // 4 + 1


def test_slicer_trim_of_each_channel():
    params = typical()
    assert plant.slicer_trim(params, "long")["t"]["offset_v"] == pytest.approx(4.3e-3)
    assert plant.slicer_trim(params, "short")["c"]["offset_v"] == pytest.approx(-3.2e-3)
    with pytest.raises(plant.ParameterError):
        plant.slicer_trim(params, "nokit")


@pytest.mark.parametrize("change, message", [
    (lambda trim: trim.clear(), "lacks the long channel"),
    (lambda trim: trim.pop("short"), "lacks the short channel"),
    (lambda trim: trim["long"].pop("c"), "lacks slicer c"),
    (lambda trim: trim["long"]["t"].pop("step_low_v"), "slicer_trim.long.t.step_low_v missing"),
    (lambda trim: trim["short"]["c"].update(offset_v=float("nan")), "offset_v is not finite"),
    (lambda trim: trim["short"]["t"].update(step_high_v=float("inf")), "step_high_v is not finite"),
    (lambda trim: trim["long"]["c"].update(step_high_v=0.0), "step_high_v must be positive"),
    (lambda trim: trim["long"]["t"].update(step_low_v=-0.0008), "step_low_v must be positive"),
    (lambda trim: trim["long"]["t"].update(offset_v="4 mV"), "offset_v missing or not a number"),
    (lambda trim: trim["long"]["t"].update(offset_v=True), "offset_v missing or not a number"),
])
def test_garbled_slicer_trim_fails_naming_the_file(tmp_path, change, message):
    params = typical()
    change(params["slicer_trim"])
    path = write(tmp_path, params)
    with pytest.raises(plant.ParameterError, match=message) as error:
        plant.load_corner(path)
    assert path in str(error.value)


def test_corner_file_without_slicer_trim_fails_naming_the_file(tmp_path):
    params = typical()
    del params["slicer_trim"]
    path = write(tmp_path, params)
    with pytest.raises(plant.ParameterError, match="slicer_trim section missing") as error:
        plant.load_corner(path)
    assert path in str(error.value)
    # the read path alone still accepts it, as the lane's rotation check reads it
    assert plant.check_parameters(params) is params
