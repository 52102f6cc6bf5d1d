"""Flow figure readers"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))

import flow  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def test_timing_known_answer():
    timing = flow.read_timing(case("flow_timing_slow.log"))
    assert timing == {"setup": -0.1234, "hold": 0.0567, "late": 1.05, "early": 0.95, "antenna_nets": 2}


@pytest.mark.parametrize("name", ["flow_timing_garbled.log", "flow_timing_truncated.log"])
def test_garbled_or_truncated_timing_fails(name):
    with pytest.raises(ValueError):
        flow.read_timing(case(name))


def test_repeated_timing_line_fails(tmp_path):
    path = tmp_path / "timing.log"
    with open(case("flow_timing_slow.log")) as handle:
        path.write_text(handle.read() + "worst slack max 0.5000\n")
    with pytest.raises(ValueError):
        flow.read_timing(str(path))


def test_missing_timing_log_fails():
    with pytest.raises(FileNotFoundError):
        flow.read_timing(case("flow_timing_none.log"))


def test_derate_smallest_of_both_sides_and_corners():
    slow = flow.read_timing(case("flow_timing_slow.log"))
    fast = flow.read_timing(case("flow_timing_fast.log"))
    assert flow.derate_pct([slow]) == pytest.approx(5.0)
    assert flow.derate_pct([fast]) == pytest.approx(3.0)
    assert flow.derate_pct([slow, fast]) == pytest.approx(3.0)
    assert flow.derate_pct([fast, slow]) == pytest.approx(3.0)


def test_derate_early_side_binds():
    assert flow.derate_pct([{"late": 1.06, "early": 0.98}]) == pytest.approx(2.0)
    assert flow.derate_pct([{"late": 1.02, "early": 0.94}]) == pytest.approx(2.0)


def test_derate_without_corners_fails():
    with pytest.raises(ValueError):
        flow.derate_pct([])


def test_antenna_worst_corner_in_both_orders():
    slow = flow.read_timing(case("flow_timing_slow.log"))
    fast = flow.read_timing(case("flow_timing_fast.log"))
    assert flow.antenna_count([slow, fast]) == 2
    assert flow.antenna_count([fast, slow]) == 2
    with pytest.raises(ValueError):
        flow.antenna_count([])


def test_route_count_is_the_last_iteration():
    assert flow.route_drc_count(case("flow_route.log")) == 3


def test_unfinished_route_fails():
    with pytest.raises(ValueError):
        flow.route_drc_count(case("flow_route_unfinished.log"))


def test_route_log_without_count_fails(tmp_path):
    path = tmp_path / "route.log"
    path.write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(ValueError):
        flow.route_drc_count(str(path))


def test_missing_route_log_fails():
    with pytest.raises(FileNotFoundError):
        flow.route_drc_count(case("flow_route_none.log"))
