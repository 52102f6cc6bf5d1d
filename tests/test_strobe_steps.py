"""Strobe code step generator"""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("strobe_steps", ROOT / "benches" / "strobe_steps.py")
strobe_steps = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(strobe_steps)


def test_schedule_known_start_and_end():
    print("checking the first and last codes")
    codes = strobe_steps.schedule()
    assert codes[:7] == [7, 8, 7, 15, 16, 15, 23]
    assert codes[-3:] == [248, 247, 255]
    assert len(codes) == 94


def test_every_boundary_stepped_both_ways():
    print("checking one step up and one down at each of the 31 boundaries")
    codes = strobe_steps.schedule()
    pairs = set(zip(codes, codes[1:]))
    for boundary in range(1, 32):
        assert (8 * boundary - 1, 8 * boundary) in pairs
        assert (8 * boundary, 8 * boundary - 1) in pairs


def test_each_change_moves_one_select_level():
    print("checking that every change moves exactly one coarse select level")
    codes = strobe_steps.schedule()
    for before, after in zip(codes, codes[1:]):
        coarse, _ = strobe_steps.select_changes(before, after)
        assert coarse == 1, (before, after)


def test_select_changes_counts_gray_levels():
    print("checking Gray level counts in both orders")
    assert strobe_steps.select_changes(7, 8) == (1, 1)
    assert strobe_steps.select_changes(8, 7) == (1, 1)
    assert strobe_steps.select_changes(127, 128) == (1, 1)
    assert strobe_steps.select_changes(7, 23) == (2, 0)
    assert strobe_steps.select_changes(23, 7) == (2, 0)


def test_pwl_edges_at_change_times():
    print("checking edge placement of code bit 3")
    points = strobe_steps.pwl([7, 8, 7], 3, ["0", "{vdd}"])
    assert points[0] == (0.0, "0")
    assert points[1] == (pytest.approx(strobe_steps.START), "0")
    assert points[2] == (pytest.approx(strobe_steps.START + strobe_steps.EDGE), "{vdd}")
    assert points[3] == (pytest.approx(strobe_steps.START + strobe_steps.INTERVAL), "{vdd}")
    assert len(points) == 5


def test_committed_deck_matches_generator():
    print("checking benches/strobe_delay_step.sp against the generator")
    deck = (ROOT / "benches" / "strobe_delay_step.sp").read_text()
    _, lines = strobe_steps.deck_lines()
    assert "\n".join(lines) in deck
