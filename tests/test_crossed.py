"""Crossed corner figures and budgets"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "char"))

import crossed  # noqa: E402


def test_reads_printed_figures():
    print("slicer log, figures as printed")
    figures = crossed.read_figures((CASES / "crossed_slicer.log").read_text())
    assert figures["resolve_ps_5mv"] == [231.0]
    assert figures["aperture_ps"] == [27.5]
    assert figures["offset_mv"] == [-1.25]
    assert len(figures) == 7


def test_judges_slicer_budgets():
    print("slicer within its budgets")
    figures = crossed.read_figures((CASES / "crossed_slicer.log").read_text())
    results = {name: met for name, _, _, met in crossed.judge("slicer", figures)}
    assert results == {"resolve_ps_5mv": True, "aperture_ps": True, "offset_mv": True}


def test_magnitude_bound_holds_both_signs():
    print("offset of 5 mV misses a 4 mV budget with either sign")
    for offset in (5.0, -5.0):
        figures = {"resolve_ps_5mv": [231.0], "aperture_ps": [27.5], "offset_mv": [offset]}
        results = {name: met for name, _, _, met in crossed.judge("slicer", figures)}
        assert results["offset_mv"] is False
    figures = {"resolve_ps_5mv": [231.0], "aperture_ps": [27.5], "offset_mv": [-3.9]}
    assert all(met for _, _, _, met in crossed.judge("slicer", figures))


def test_lower_and_upper_bounds_not_swapped():
    print("strobe delay range is a floor, its step a ceiling")
    good = {"measure_failures": [0], "range_ps": [1200], "max_step_ps": [12], "monotonic": [1]}
    assert all(met for _, _, _, met in crossed.judge("strobe_delay", good))
    short = dict(good, range_ps=[550])
    coarse = dict(good, max_step_ps=[24])
    assert [met for name, _, _, met in crossed.judge("strobe_delay", short) if name == "range_ps"] == [False]
    assert [met for name, _, _, met in crossed.judge("strobe_delay", coarse) if name == "max_step_ps"] == [False]


def test_impedance_window():
    print("code 18 impedance inside the calibration reach")
    figures = {"pullup_ohm": [45.0], "pulldown_ohm": [62.0], "pullup_best_error_pct": [0.5],
               "pulldown_best_error_pct": [0.5], "pullup_switch_share_pct": [8],
               "pulldown_switch_share_pct": [12.5]}
    results = {name: met for name, _, _, met in crossed.judge("output_stage", figures)}
    assert results["pullup_ohm"] and not results["pulldown_ohm"]
    assert results["pullup_switch_share_pct"] and not results["pulldown_switch_share_pct"]


def test_error_line_fails():
    print("a bench that printed an error gives no figures")
    with pytest.raises(crossed.CrossedError, match="did not fall"):
        crossed.read_figures((CASES / "crossed_slicer_failed.log").read_text())


def test_garbled_value_fails():
    print("a garbled number fails")
    with pytest.raises(crossed.CrossedError, match="aperture_ps"):
        crossed.read_figures((CASES / "crossed_garbled.log").read_text())


@pytest.mark.parametrize("text, reason", [
    ("decision_ns = 1E+32\n", "not finite"),
    ("decision_ns = nan\n", "not a number"),
    ("", "no figures"),
])
def test_bad_logs_fail(text, reason):
    print(f"bad log: {reason}")
    with pytest.raises(crossed.CrossedError, match=reason):
        crossed.read_figures(text)


def test_missing_figure_fails():
    print("a budget figure that was not printed fails")
    with pytest.raises(crossed.CrossedError, match="aperture_ps"):
        crossed.judge("slicer", {"resolve_ps_5mv": [231.0], "offset_mv": [0.1]})


def test_repeated_budget_figure_fails():
    print("a loop measure may repeat, a budget figure may not")
    figures = crossed.read_figures("rise = 1e-9\nrise = 2e-9\nresolve_ps_5mv = 231\n"
                                   "aperture_ps = 27\noffset_mv = 1\noffset_mv = 2\n")
    assert figures["rise"] == [1e-9, 2e-9]
    with pytest.raises(crossed.CrossedError, match="offset_mv printed twice"):
        crossed.judge("slicer", figures)


def test_configuration_has_every_crossing_and_no_lock():
    print("configuration lists each crossing and the locked corners, and includes no locked file")
    text = crossed.config_text()
    for name in crossed.CROSSINGS:
        assert f'name = "{name}"' in text
    assert "include" not in text
    for name in crossed.named_corners():
        assert f'name = "{name}"' in text
    assert text.count("[[bench]]") == len(crossed.BLOCKS)


def sweep_text(delays):
    return "".join(f"delay_ps_code{code} = {value}\n" for code, value in enumerate(delays))


def test_sweep_reach_stops_at_unreached_code():
    print("sweep stopped at code 4 of 6")
    text = sweep_text([40.0, 52.0, 61.0, 95.0, 4e12, 5e12])
    reach = crossed.sweep_reach(text)
    assert reach["codes"] == 4 and reach["of"] == 6
    assert reach["range_ps"] == pytest.approx(55.0)
    assert reach["max_step_ps"] == pytest.approx(34.0) and reach["max_step_code"] == 3
    assert reach["falls"] == 0


def test_sweep_reach_largest_step_either_order():
    print("largest step found wherever it lies, and a fall is counted")
    early = crossed.sweep_reach(sweep_text([10.0, 60.0, 70.0, 75.0]))
    late = crossed.sweep_reach(sweep_text([10.0, 15.0, 25.0, 75.0]))
    assert early["max_step_code"] == 1 and late["max_step_code"] == 3
    falling = crossed.sweep_reach(sweep_text([10.0, 20.0, 5.0, 30.0]))
    assert falling["falls"] == 1 and falling["max_step_ps"] == pytest.approx(25.0)


def test_sweep_reach_rejects_bad_logs():
    print("missing, repeated or too short sweeps fail")
    with pytest.raises(crossed.CrossedError, match="missing"):
        crossed.sweep_reach("range_ps = 100\n")
    with pytest.raises(crossed.CrossedError, match="twice"):
        crossed.sweep_reach("delay_ps_code0 = 1\ndelay_ps_code0 = 2\n")
    with pytest.raises(crossed.CrossedError, match="fewer than two"):
        crossed.sweep_reach(sweep_text([10.0, 1e12, 2e12]))


def test_small_swing_duty_takes_the_100mv_cases():
    print("duty at 100 mV from cases 1 and 2 only, worst in either order")
    text = ("case 1: delay rise 2.0E-10 fall 2.1E-10\n"
            "case 2: delay rise 2.3E-10 fall 2.0E-10\n"
            "case 3: delay rise 1.0E-10 fall 2.0E-10\n"
            "case 4: delay rise 1.7E-10 fall 1.7E-10\n")
    assert crossed.small_swing_duty(text) == pytest.approx(30.0)
    swapped = text.replace("rise 2.3E-10 fall 2.0E-10", "rise 2.0E-10 fall 2.3E-10")
    assert crossed.small_swing_duty(swapped) == pytest.approx(30.0)
    first = text.replace("rise 2.3E-10 fall 2.0E-10", "rise 2.0E-10 fall 2.0E-10")
    assert crossed.small_swing_duty(first) == pytest.approx(10.0)


def test_small_swing_duty_rejects_bad_logs():
    print("a missing or garbled 100 mV case fails")
    with pytest.raises(crossed.CrossedError, match="missing"):
        crossed.small_swing_duty("case 1: delay rise 2.0E-10 fall 2.1E-10\n")
    with pytest.raises(crossed.CrossedError, match="not numbers"):
        crossed.small_swing_duty("case 1: delay rise 2.0E-1x fall 2.1E-10\n"
                                 "case 2: delay rise 2.0E-10 fall 2.1E-10\n")


def test_optional_figure_may_be_absent():
    print("Vref settling is judged where the bench prints it")
    figures = {"max_step_mv": [9.2], "kickback_mv": [2.5]}
    assert [name for name, _, _, _ in crossed.judge("vref_dac", figures)] == ["max_step_mv", "kickback_mv"]
    figures["settle_ns"] = [140.0]
    results = {name: met for name, _, _, met in crossed.judge("vref_dac", figures)}
    assert results["settle_ns"] is False


def test_shared_file_replaced_whole(tmp_path):
    print("a reader that opened the configuration before a rewrite still reads it whole")
    config = tmp_path / "crossed.toml"
    crossed.write_whole(config, "old text\n")
    with open(config) as reader:
        crossed.write_whole(config, "new text\n")
        assert reader.read() == "old text\n"
    assert config.read_text() == "new text\n"
    assert [path.name for path in tmp_path.iterdir()] == ["crossed.toml"]
