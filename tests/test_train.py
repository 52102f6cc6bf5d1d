"""Training script on corner parameter files"""
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def train(params, tmp_path):
    source = tmp_path / "params.json"
    source.write_text(json.dumps(params))
    codes = tmp_path / "codes.json"
    result = subprocess.run([sys.executable, str(ROOT / "tb" / "train.py"), str(source), str(codes)],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return json.loads(codes.read_text())


@pytest.mark.parametrize("decision_ns", [14.7985, 14.0])
def test_calibration_lands_whatever_the_decision_fraction(tmp_path, decision_ns):
    # a decision time of half a picosecond used to be rounded down, so the comparators never moved
    params = json.loads((CASES / "corner_fast.json").read_text())
    params["comparator_decision_ns"] = decision_ns
    codes = train(params, tmp_path)
    print(f"decision {decision_ns} ns: pu {codes['pu_code']}, pd {codes['pd_code']}")
    assert not codes["flags"]["pu_fail"] and not codes["flags"]["pd_fail"]
    assert 0 < codes["pu_code"] < 35 and 0 < codes["pd_code"] < 35
