"""Logic bench result readers"""

import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))

import logic_bench  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_results_known_answer():
    outcome = logic_bench.read_results(os.path.join(CASES, "logic_results.xml"))
    assert outcome == {"calibration_typical": True, "rotations": False, "vref_wait": False,
                       "read_write_read": False}


def test_truncated_results_fail():
    with pytest.raises(ElementTree.ParseError):
        logic_bench.read_results(os.path.join(CASES, "logic_results_truncated.xml"))


def test_missing_results_fail():
    with pytest.raises(FileNotFoundError):
        logic_bench.read_results(os.path.join(CASES, "logic_results_none.xml"))


def test_results_without_cases_fail(tmp_path):
    path = tmp_path / "empty.xml"
    path.write_text('<testsuites name="cocotb tests"><testsuite name="test_logic" tests="0"/></testsuites>')
    with pytest.raises(RuntimeError):
        logic_bench.read_results(str(path))


def test_every_defined_case_is_listed():
    cases = logic_bench.defined_cases()
    assert len(cases) == len(set(cases)) >= 20
    assert "calibration_no_resistor" in cases and "rotations" in cases


def test_unknown_count_known_answer():
    assert logic_bench.unknown_count("reset test: 0 unknown\nunknown_outputs_after_reset = 3\n") == 3


@pytest.mark.parametrize("text", [
    "",
    "unknown_outputs_after_reset = x\n",
    "unknown_outputs_after_reset = 0\nunknown_outputs_after_reset = 0\n",
])
def test_unknown_count_garbled_fails(text):
    with pytest.raises(RuntimeError):
        logic_bench.unknown_count(text)


def test_trim_cases_are_listed():
    cases = logic_bench.defined_cases()
    for name in ("trim_typical", "trim_slow", "trim_fast", "trim_without_strobe", "trim_offset_beyond_range",
                 "trim_reset", "trim_channel_switch", "trim_writes_refused"):
        assert name in cases


def test_missing_corner_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(os.path.dirname(__file__), "..", "tb", "logic_bench.py"),
                             "--corners", str(tmp_path / "nokit")], capture_output=True, text=True, timeout=60,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path / "build")))
    assert result.returncode != 0
    assert "nokit" in result.stderr and "cases" not in result.stdout
