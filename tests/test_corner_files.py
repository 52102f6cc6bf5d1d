"""Corner parameter files from the model bench"""

import json
import math
from pathlib import Path

import pytest

from model import corner_files, plant

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def plant_json(out, corner, text):
    """A model run's plant.json under out, as signoff sim lays it out."""
    path = corner_files.plant_path(corner, out)
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


def measured(corner):
    """A plant.json in the model bench's format, from a stand-in file with its note dropped."""
    parameters = json.loads((CASES / f"corner_{corner}.json").read_text())
    parameters.pop("note")
    parameters["driver"] = {"driver_low_v": 0.55}
    parameters["slicer_trim"] = json.loads((CASES / "slicer_trim.json").read_text())["slicer_trim"]
    return parameters


def test_writes_each_run_with_its_note(tmp_path):
    for corner in ("typical", "slow"):
        plant_json(tmp_path / "runs", corner, json.dumps(measured(corner)))
    corner_files.write(("typical", "slow"), tmp_path / "runs", tmp_path / "corners")
    for corner in ("typical", "slow"):
        written = json.loads((tmp_path / "corners" / f"corner_{corner}.json").read_text())
        note = written.pop("note")
        assert written == measured(corner)
        assert list(json.loads((tmp_path / "corners" / f"corner_{corner}.json").read_text()))[:2] == ["corner", "note"]
        assert "generated" in note and "not written by hand" in note
        assert f"signoff sim signoff/cedova.toml model --corner {corner} " in note
        assert "schematic" in note and f"the {corner} corner" in note
        plant.load_corner(tmp_path / "corners" / f"corner_{corner}.json")


def test_missing_plant_fails_and_writes_nothing(tmp_path):
    plant_json(tmp_path / "runs", "typical", json.dumps(measured("typical")))
    with pytest.raises(corner_files.CornerFileError, match="no plant.json"):
        corner_files.write(("typical", "slow"), tmp_path / "runs", tmp_path / "corners")
    assert not (tmp_path / "corners").exists()


def test_truncated_plant_fails(tmp_path):
    plant_json(tmp_path / "runs", "slow", (CASES / "plant_truncated.json").read_text())
    with pytest.raises(corner_files.CornerFileError, match="not JSON"):
        corner_files.write(("slow",), tmp_path / "runs", tmp_path / "corners")


@pytest.mark.parametrize("change, message", [
    (lambda p: p.update(vddq=math.nan), "vddq"),
    (lambda p: p.update(eye_low_v=math.inf), "eye_low_v"),
    (lambda p: p.pop("window_ps"), "window_ps"),
    (lambda p: p.update(strobe_t_ps=p["strobe_t_ps"][:255]), "strobe_t_ps"),
    (lambda p: p["vref_v"].__setitem__(3, "x"), "vref_v"),
    (lambda p: p.update(lower_threshold_v=p["upper_threshold_v"]), "threshold"),
    (lambda p: p.update(corner="fast"), "not at 'typical'"),
    (lambda p: p.pop("corner"), "corner"),
    (lambda p: p.pop("slicer_trim"), "slicer_trim section missing"),
    (lambda p: p["slicer_trim"]["short"]["c"].update(step_low_v=0.0), "slicer_trim.short.c.step_low_v"),
    (lambda p: p["slicer_trim"]["long"]["t"].update(offset_v=math.nan), "slicer_trim.long.t.offset_v"),
])
def test_garbled_plant_fails(tmp_path, change, message):
    parameters = measured("typical")
    change(parameters)
    plant_json(tmp_path / "runs", "typical", json.dumps(parameters))
    with pytest.raises(corner_files.CornerFileError, match=message):
        corner_files.write(("typical",), tmp_path / "runs", tmp_path / "corners")
    assert not (tmp_path / "corners").exists()


def test_plant_that_is_not_an_object_fails(tmp_path):
    plant_json(tmp_path / "runs", "fast", "[1.89, 625.0]")
    with pytest.raises(corner_files.CornerFileError, match="not a JSON object"):
        corner_files.write(("fast",), tmp_path / "runs", tmp_path / "corners")


def test_each_run_is_the_model_bench_at_its_corner():
    for corner in corner_files.CORNERS:
        command = corner_files.command(corner)
        assert command[:4] == ["signoff", "sim", "signoff/cedova.toml", "model"]
        assert command[command.index("--corner") + 1] == corner
        assert str(corner_files.plant_path(corner, "out")) == f"out/{corner}/spec/model/{corner}/plant.json"


def test_committed_corner_files_are_generated():
    for corner in corner_files.CORNERS:
        path = ROOT / "tb" / "corners" / f"corner_{corner}.json"
        params = plant.read_parameters(path, plant.check_parameters)
        assert params["corner"] == corner
        assert params["note"] == corner_files.note(corner)
        assert "model_codes" in params


def test_committed_corner_files_carry_the_slicer_trim():
    for corner in corner_files.CORNERS:
        plant.load_corner(ROOT / "tb" / "corners" / f"corner_{corner}.json")


def test_logic_bench_reads_no_stand_in():
    for source in (ROOT / "tb").glob("*.py"):
        text = source.read_text()
        assert "tests" not in text and "stand_in" not in text, source.name
    assert '"corners"' in (ROOT / "tb" / "test_logic.py").read_text()
