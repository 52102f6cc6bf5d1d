"""Receive benches at the strobe high times"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "char"))

import high_time  # noqa: E402
from high_time import HighTimeError  # noqa: E402

GOOD = {"bit_errors": [0], "setup_margin_ps": [3100.0], "capture_setup_ps": [340.0], "stage_errors": [0],
        "extra_capture_pulses": [0], "clk_t_high_ps": [865.0], "clk_c_high_ps": [865.0],
        "earliest_stage_move_ps": [110.0]}


def verdicts(bench, figures):
    return {name: met for name, _, _, met in high_time.judge(bench, figures)}


def test_deck_takes_high_time_and_finds_cells():
    print("deserializer deck at 865 ps, includes reach spice/")
    text = high_time.deck_text("deserializer_duty", 865)
    assert ".param high_time=865p" in text
    assert ".param high_time=625p" not in text
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert includes and all((high_time.OUT / "benches" / path).resolve().parent == ROOT / "spice"
                            for path in includes)


def test_decks_default_to_block_bench_width():
    print("committed decks keep the 625 ps of the block benches")
    for bench in high_time.BENCHES:
        assert ".param high_time=625p" in (ROOT / "benches" / f"{bench}.sp").read_text()


def test_deck_without_parameter_fails(tmp_path, monkeypatch):
    print("a deck with no high time parameter is refused")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "slicer_duty.sp").write_text("* Slicer\n.end\n")
    monkeypatch.setattr(high_time, "ROOT", tmp_path)
    with pytest.raises(HighTimeError):
        high_time.deck_text("slicer_duty", 401)


def test_deserializer_passes_clean_figures():
    print("clean deserializer figures pass, reported figures carry no verdict")
    results = verdicts("deserializer_duty", GOOD)
    assert results["clk_t_high_ps"] is None
    assert all(met for name, met in results.items() if met is not None)


def test_extra_capture_pulse_and_stage_error_fail():
    print("one extra capture pulse or one stage error is a miss")
    assert verdicts("deserializer_duty", dict(GOOD, extra_capture_pulses=[1]))["extra_capture_pulses"] is False
    assert verdicts("deserializer_duty", dict(GOOD, stage_errors=[2]))["stage_errors"] is False
    assert verdicts("deserializer_duty", dict(GOOD, capture_setup_ps=[60.0]))["capture_setup_ps"] is False


def test_slicer_must_hold_both_decisions():
    print("a slicer that loses one decision after its clock falls misses")
    figures = {"resolve_ps_5mv": [231.0], "aperture_ps": [27.5], "offset_mv": [-1.2], "held_decisions": [2],
               "precharge_shortfall_mv": [3.0], "precharge_imbalance_mv": [0.4]}
    assert verdicts("slicer_duty", figures)["held_decisions"] is True
    assert verdicts("slicer_duty", dict(figures, held_decisions=[1]))["held_decisions"] is False
    assert verdicts("slicer_duty", dict(figures, offset_mv=[-4.5]))["offset_mv"] is False


def test_missing_figure_fails():
    print("a figure missing from the log is an error")
    figures = dict(GOOD)
    del figures["stage_errors"]
    with pytest.raises(HighTimeError):
        high_time.judge("deserializer_duty", figures)


def test_capture_count_against_words():
    print("fourteen words want fourteen capture pulses, a missing one counts too")
    assert high_time.capture_count({"capture_pulses_quarter": [14], "words": [14]}) == 0
    assert high_time.capture_count({"capture_pulses_quarter": [15], "words": [14]}) == 1
    assert verdicts("deserializer_duty", dict(GOOD, extra_capture_pulses=[-1]))["extra_capture_pulses"] is False
    with pytest.raises(HighTimeError):
        high_time.capture_count({"capture_pulses_quarter": [14]})


def test_reads_printed_figures():
    print("figures as printed, loop measures kept in order")
    figures = high_time.read_figures("Circuit: * slicer\nresolve_ps_5mv = 231.0\naperture_ps = 27.5\n"
                                     "offset_mv = -1.25\nrise = 1e-9\nrise = 2e-9\n")
    assert figures == {"resolve_ps_5mv": [231.0], "aperture_ps": [27.5], "offset_mv": [-1.25],
                       "rise": [1e-9, 2e-9]}


@pytest.mark.parametrize("text, reason", [
    ("aperture_ps = 27.5\nError: measure tfall failed\n", "measure tfall failed"),
    ("aperture_ps = 2x7.5\n", "aperture_ps is not a number"),
    ("decision_ns = 1E+32\n", "not finite"),
    ("decision_ns = nan\n", "not a number"),
    ("", "no figures"),
])
def test_bad_logs_fail(text, reason):
    print(f"bad log: {reason}")
    with pytest.raises(HighTimeError, match=reason):
        high_time.read_figures(text)


def test_repeated_budget_figure_fails():
    print("a budget figure printed twice is refused")
    with pytest.raises(HighTimeError, match="offset_mv printed twice"):
        high_time.judge("slicer_duty", {"resolve_ps_5mv": [231.0], "aperture_ps": [27.5], "offset_mv": [1.0, 2.0],
                                        "held_decisions": [2], "precharge_shortfall_mv": [3.0],
                                        "precharge_imbalance_mv": [0.4]})
