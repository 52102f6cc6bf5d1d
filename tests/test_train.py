"""Training script on corner parameter files"""
import json
import subprocess
import sys
from pathlib import Path

import pytest

from model import plant

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_train(params, tmp_path, *channel):
    tmp_path.mkdir(parents=True, exist_ok=True)
    source = tmp_path / "params.json"
    source.write_text(json.dumps(params))
    codes = tmp_path / "codes.json"
    result = subprocess.run([sys.executable, str(ROOT / "tb" / "train.py"), str(source), str(codes), *channel],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    return result, codes


def train(params, tmp_path, *channel):
    result, codes = run_train(params, tmp_path, *channel)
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


def with_short_channel(params):
    """The typical case with a short channel whose window starts 200 ps later than the long one's."""
    left, right = params["window_ps"]
    return dict(params, short={"eye_low_v": params["eye_low_v"] - 0.1, "eye_high_v": params["eye_high_v"] + 0.1,
                               "window_ps": [left + 200.0, right + 200.0], "data_skew_ps": params["data_skew_ps"],
                               "vref_code": 0, "dqs_code_t": 0, "dqs_code_c": 0})


def test_short_channel_trains_on_its_own_window(tmp_path):
    params = with_short_channel(json.loads((CASES / "corner_typical.json").read_text()))
    long = train(params, tmp_path / "long")
    short = train(params, tmp_path / "short", "short")
    print(f"long {long}\nshort {short}")
    assert long["channel"] == "long" and short["channel"] == "short"
    assert not [name for name, value in short["flags"].items() if value]
    assert short["applied"] == {key: short[key] for key in ("vref_code", "dqs_code_t", "dqs_code_c")}

    # each channel centred in its own kept run, 20 codes apart on this table
    for codes, channel in ((long, params), (short, plant.channel_parameters(params, "short"))):
        centre = plant.widest_run_centre(plant.Plant(channel).joint_passes(), whole_only=False)
        for line in ("dqs_code_t", "dqs_code_c"):
            assert abs(codes[line] - centre) <= 1, f"{line} {codes[line]} against a centre of {centre}"
    assert short["dqs_code_t"] - long["dqs_code_t"] == 20


def test_train_refuses_an_unknown_channel_or_a_missing_section(tmp_path):
    params = json.loads((CASES / "corner_typical.json").read_text())
    result, codes = run_train(params, tmp_path / "unknown", "nokit")
    assert result.returncode != 0 and not codes.exists()
    result, codes = run_train(params, tmp_path / "missing", "short")
    assert result.returncode != 0 and not codes.exists()
