"""Training script on corner parameter files"""
import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from model import plant

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tb"))

import train as train_script  # noqa: E402


def stand_in(name):
    """A stand-in corner file of tests/cases with the hand-written slicer_trim section."""
    params = json.loads((CASES / f"corner_{name}.json").read_text())
    params["slicer_trim"] = json.loads((CASES / "slicer_trim.json").read_text())["slicer_trim"]
    return params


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
    params = stand_in("fast")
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
    params = with_short_channel(stand_in("typical"))
    long = train(params, tmp_path / "long")
    short = train(params, tmp_path / "short", "short")
    print(f"long {long}\nshort {short}")
    assert long["channel"] == "long" and short["channel"] == "short"
    assert not [name for name, value in short["flags"].items() if value]
    assert short["applied"] == {key: short[key] for key in train_script.APPLIED}

    # each channel centred in its own kept run, 20 codes apart on this table
    for codes, channel in ((long, params), (short, plant.channel_parameters(params, "short"))):
        centre = plant.widest_run_centre(plant.Plant(channel).joint_passes(), whole_only=False)
        for line in ("dqs_code_t", "dqs_code_c"):
            assert abs(codes[line] - centre) <= 1, f"{line} {codes[line]} against a centre of {centre}"
    assert short["dqs_code_t"] - long["dqs_code_t"] == 20

    # each channel trimmed on its own slicers
    for codes, channel in ((long, "long"), (short, "short")):
        for slicer in plant.TRIM_SLICERS:
            expected = plant.expected_trim(plant.slicer_trim(params, channel)[slicer])
            assert codes[f"trim_{slicer}"] == expected["code"], f"{channel} {slicer}"
            assert codes["applied"][f"trim_{slicer}"] == expected["code"]
        assert not codes["flags"]["offset_fail"] and not codes["flags"]["trim_silent"]


def test_train_refuses_an_unknown_channel_or_a_missing_section(tmp_path):
    params = stand_in("typical")
    result, codes = run_train(params, tmp_path / "unknown", "nokit")
    assert result.returncode != 0 and not codes.exists()
    result, codes = run_train(params, tmp_path / "missing", "short")
    assert result.returncode != 0 and not codes.exists()


def test_train_refuses_a_corner_file_without_slicer_trim(tmp_path):
    params = stand_in("typical")
    del params["slicer_trim"]
    result, codes = run_train(params, tmp_path)
    assert result.returncode != 0 and not codes.exists()
    assert "params.json" in result.stderr and "slicer_trim" in result.stderr


def good_codes():
    return {"vref_code": 35, "dqs_code_t": 72, "dqs_code_c": 71, "bit_slip": 0, "trim_t": 26, "trim_c": 36,
            "channel": "long", "pu_code": 18, "pd_code": 18, "zq_cycles": 222,
            "applied": {"vref_code": 35, "dqs_code_t": 72, "dqs_code_c": 71, "trim_t": 26, "trim_c": 36},
            "flags": {"pu_fail": False, "offset_fail": False, "rule_violations": 0, "pins_differ": False}}


def test_codes_check_passes_good_codes():
    codes = good_codes()
    assert train_script.check_codes(codes, "codes.json") is codes
    for key, top in (("pu_code", 35), ("vref_code", 63), ("dqs_code_c", 255), ("bit_slip", 15), ("trim_t", 63)):
        assert train_script.check_codes(dict(codes, **{key: top}), "codes.json")[key] == top
        assert train_script.check_codes(dict(codes, **{key: 0}), "codes.json")[key] == 0


@pytest.mark.parametrize("key, value, message", [
    ("vref_code", math.nan, "vref_code is nan"),
    ("trim_c", math.inf, "trim_c is inf"),
    ("trim_t", 64, "trim_t is 64, outside 0 to 63"),
    ("pu_code", 36, "pu_code is 36, outside 0 to 35"),
    ("dqs_code_t", -1, "dqs_code_t is -1"),
    ("bit_slip", 16, "bit_slip is 16"),
    ("zq_cycles", 1024, "zq_cycles is 1024"),
    ("dqs_code_c", 71.5, "dqs_code_c is 71.5, not an integer"),
    ("pd_code", True, "pd_code is True, not an integer"),
    ("vref_code", "N/A", "vref_code is 'N/A'"),
    ("trim_c", None, "trim_c is None"),
])
def test_codes_check_rejects_a_bad_code(key, value, message):
    with pytest.raises(train_script.CodesError, match=message) as error:
        train_script.check_codes(dict(good_codes(), **{key: value}), "run/codes.json")
    assert "run/codes.json" in str(error.value)


@pytest.mark.parametrize("change, message", [
    (lambda codes: codes.pop("trim_t"), "lacks trim_t"),
    (lambda codes: codes.pop("applied"), "applied missing"),
    (lambda codes: codes["applied"].update(trim_c=math.nan), "applied.trim_c is nan"),
    (lambda codes: codes["applied"].pop("vref_code"), "applied.vref_code is None"),
    (lambda codes: codes["flags"].update(offset_fail="no"), "flags.offset_fail"),
    (lambda codes: codes["flags"].update(rule_violations=-2), "flags.rule_violations is -2"),
])
def test_codes_check_rejects_a_garbled_file(change, message):
    codes = good_codes()
    change(codes)
    with pytest.raises(train_script.CodesError, match=message):
        train_script.check_codes(codes, "codes.json")


def test_read_codes_rejects_text_that_is_not_json(tmp_path):
    path = tmp_path / "codes.json"
    path.write_text('{"vref_code": 35,')
    with pytest.raises(train_script.CodesError, match="not JSON"):
        train_script.read_codes(path)
    path.write_text("[35, 72]")
    with pytest.raises(train_script.CodesError, match="not a JSON object"):
        train_script.read_codes(path)


def test_train_exits_on_a_nan_code_and_removes_the_file(tmp_path, monkeypatch, capsys):
    params = tmp_path / "params.json"
    params.write_text(json.dumps(stand_in("typical")))
    codes = tmp_path / "out" / "codes.json"

    # A training run that leaves NaN in place of a trim code
    def run_cases(folder, module, extra_env):
        Path(extra_env["CEDOVA_CODES"]).write_text(json.dumps(dict(good_codes(), trim_t=math.nan)))
        return {"training": True}

    monkeypatch.setattr(train_script.logic_bench, "run_cases", run_cases)
    monkeypatch.setattr(sys, "argv", ["train.py", str(params), str(codes)])
    with pytest.raises(SystemExit) as exit_:
        train_script.main()
    assert isinstance(exit_.value.code, str)
    assert str(codes) in exit_.value.code and "trim_t is nan" in exit_.value.code
    assert not codes.exists()
    assert "train: {" not in capsys.readouterr().out


# Trained codes table of the logic guide

import trained_table  # noqa: E402


def test_table_known_answer():
    codes = dict(good_codes(), flags={"offset_fail": True, "pu_fail": False, "rule_violations": 0})
    block = trained_table.table_text({("slow", "short"): codes}, "tb/corners/")
    lines = block.splitlines()
    assert lines[0] == trained_table.BEGIN and lines[-1] == trained_table.END
    assert "generated by `python3 tb/trained_table.py`" in block and "`tb/corners/`" in block
    assert "| slow | short | 18 / 18 | 35 | 72 / 71 | 0 | 26 / 36 | 222 | offset_fail |" in lines


def test_table_replaces_only_its_block():
    text = f"# Guide\n\nbefore\n\n{trained_table.BEGIN}\nold table\n{trained_table.END}\n\nafter\n"
    assert trained_table.replace_table(text, "NEW") == "# Guide\n\nbefore\n\nNEW\n\nafter\n"


@pytest.mark.parametrize("text", [
    "no markers at all\n",
    f"{trained_table.BEGIN}\nno end\n",
    f"{trained_table.END}\nold\n{trained_table.BEGIN}\n",
    f"{trained_table.BEGIN}\n{trained_table.BEGIN}\n{trained_table.END}\n",
])
def test_table_needs_one_pair_of_markers(text):
    with pytest.raises(trained_table.TableError):
        trained_table.replace_table(text, "NEW")


def test_table_leaves_the_guide_when_a_training_fails(tmp_path):
    doc = tmp_path / "logic.md"
    doc.write_text(f"{trained_table.BEGIN}\nold\n{trained_table.END}\n")
    corners = tmp_path / "corners"
    corners.mkdir()
    (corners / "corner_typical.json").write_text(json.dumps(dict(stand_in("typical"), slicer_trim=None)))
    result = subprocess.run([sys.executable, str(ROOT / "tb" / "trained_table.py"), "--corners", str(corners),
                             "--doc", str(doc), "--work", str(tmp_path / "work")],
                            capture_output=True, text=True, timeout=600)
    assert result.returncode != 0 and "corner_typical.json" in result.stderr
    assert doc.read_text() == f"{trained_table.BEGIN}\nold\n{trained_table.END}\n"
