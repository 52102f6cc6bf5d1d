"""Flow figure readers"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))

import flow  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
FIXTURES = os.path.join(os.path.dirname(__file__), "fixtures")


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


# The route logs in tests/cases are excerpts written here in the form of OpenROAD's detailed-route
# log; flow_route_rerun.log holds a second route after an antenna repair.
def test_route_count_is_the_last_route_after_a_rerun():
    assert flow.route_drc_count(case("flow_route_rerun.log")) == 2


def assert_edited_log_fails(tmp_path, name, old, new):
    with open(case(name)) as log:
        text = log.read()
    assert old in text
    path = tmp_path / "route.log"
    path.write_text(text.replace(old, new))
    with pytest.raises(ValueError, match="route.log"):
        flow.route_drc_count(str(path))


ROUTE_PROBES = {
    "count without its period": ("Number of violations = 3.", "Number of violations = 3"),
    "count as a fraction": ("Number of violations = 3.", "Number of violations = 3.5."),
    "count not a number": ("Number of violations = 3.", "Number of violations = nan."),
    "negative count": ("Number of violations = 3.", "Number of violations = -3."),
    "count of another tag": ("[INFO DRT-0199]   Number of violations = 3.", "[WARNING DRT-0199] Number of violations = 3."),
    "last count missing": ("[INFO DRT-0199]   Number of violations = 3.\n", ""),
    "count before any iteration": ("[INFO DRT-0194] Start detail routing.\n",
                                   "[INFO DRT-0194] Start detail routing.\n[INFO DRT-0199]   Number of violations = 0.\n"),
}


@pytest.mark.parametrize("probe", ROUTE_PROBES)
def test_route_log_with_a_bad_last_count_fails(tmp_path, probe):
    print(f"checking a route log with {probe}")
    old, new = ROUTE_PROBES[probe]
    assert_edited_log_fails(tmp_path, "flow_route.log", old, new)


@pytest.mark.parametrize("old, new", [
    ("[INFO DRT-0199]   Number of violations = 2.\n", ""),
    ("Number of violations = 2.", "Number of violations = two."),
    ("[INFO DRT-0198] Complete detail routing.\n[INFO ANT-0002] Found 0", "[INFO ANT-0002] Found 0"),
])
def test_rerun_with_a_bad_second_route_fails(tmp_path, old, new):
    print(f"checking a second route with '{old.strip()}' made '{new.strip()}'")
    assert_edited_log_fails(tmp_path, "flow_route_rerun.log", old, new)


# flow_route_detailed.log in tests/fixtures is the detailed-route part of build/flow's 5_2_route.log
# from a run of python3 flow/flow.py on this branch (OpenROAD 26Q2, ORFS on sky130hd), five
# iterations ending at 0 violations after 43.
def test_real_route_log_gives_its_last_count():
    assert flow.route_drc_count(os.path.join(FIXTURES, "flow_route_detailed.log")) == 0


@pytest.mark.parametrize("old, new", [
    ("[INFO DRT-0199]   Number of violations = 0.\n", ""),
    ("[INFO DRT-0199]   Number of violations = 0.", "[INFO DRT-0199]   Number of violations = 0"),
    ("[INFO DRT-0198] Complete detail routing.\n", ""),
])
def test_real_route_log_with_its_last_count_spoilt_fails(tmp_path, old, new):
    print(f"checking the real route log with '{old.strip()}' made '{new.strip()}'")
    with open(os.path.join(FIXTURES, "flow_route_detailed.log")) as log:
        text = log.read()
    assert text.count(old) == 1
    path = tmp_path / "route.log"
    path.write_text(text.replace(old, new))
    with pytest.raises(ValueError, match="route.log"):
        flow.route_drc_count(str(path))


def test_missing_route_log_fails():
    with pytest.raises(FileNotFoundError):
        flow.route_drc_count(case("flow_route_none.log"))
