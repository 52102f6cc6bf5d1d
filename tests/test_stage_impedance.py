"""Pull-down impedance of the drawn output stage"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import stage_impedance  # noqa: E402

BOUNDS = (41.85, 48.15)


def say(text):
    print(text, flush=True)


# reading the ngspice log
def test_known_reading():
    say("reading the pull-down from a typed ngspice log")
    log = (CASES / "stage_impedance_pulldown.log").read_text()
    assert stage_impedance.reading(log) == pytest.approx(44.9914, abs=1e-6)


@pytest.mark.parametrize("case", ["stage_impedance_garbled.log", "stage_impedance_no_result.log"])
def test_garbled_or_missing_reading_fails(case):
    say(f"reading {case}")
    with pytest.raises(stage_impedance.MeasureError):
        stage_impedance.reading((CASES / case).read_text())


@pytest.mark.parametrize("value", ["1E+32", "nan", "-44.9914", "0"])
def test_overflow_or_wrong_sign_fails(value):
    log = (CASES / "stage_impedance_pulldown.log").read_text().replace("= 44.9914", f"= {value}")
    with pytest.raises(stage_impedance.MeasureError):
        stage_impedance.reading(log)


def test_repeated_reading_fails():
    log = (CASES / "stage_impedance_pulldown.log").read_text()
    with pytest.raises(stage_impedance.MeasureError):
        stage_impedance.reading(log + "pulldown_ohm = 38.4253\n")


# the window and the verdict
def test_window_is_the_driver_impedance_row():
    say("reading the driver impedance row from the limits")
    assert stage_impedance.window((ROOT / "signoff" / "cedova.limits.toml").read_text()) == BOUNDS


def test_window_without_the_row_fails():
    with pytest.raises(stage_impedance.MeasureError):
        stage_impedance.window('[[spec]]\nname = "termination_impedance"\nmin = 41.85\nmax = 48.15\n')
    with pytest.raises(stage_impedance.MeasureError):
        stage_impedance.window('[[spec]]\nname = "driver_impedance"\nmin = 48.15\nmax = 41.85\n')


ROW = '[[spec]]\nname = "driver_impedance"\nfigure = "impedance.pulldown_ohm"\nmin = 41.85\nmax = 48.15\n'


@pytest.mark.parametrize("key, value", [("max", "inf"), ("max", "+inf"), ("min", "-inf"), ("max", "nan"),
                                        ("min", "nan"), ("max", "1e32"), ("min", "-1E+32"), ("max", '"48.15"'),
                                        ("max", "true"), ("min", "0"), ("min", "-41.85")])
def test_window_with_a_bad_bound_fails_at_its_line(key, value):
    say(f"checking a driver impedance row with {key} = {value}")
    text = "# limits\n\n" + ROW.replace(f"{key} = {BOUNDS[key == 'max']}", f"{key} = {value}")
    assert f"{key} = {value}" in text
    line = 6 if key == "min" else 7
    with pytest.raises(stage_impedance.MeasureError, match=f"limits.toml:{line}: "):
        stage_impedance.window(text, source="limits.toml")


def test_window_names_the_file_of_a_garbled_or_missing_row():
    with pytest.raises(stage_impedance.MeasureError, match="limits.toml: "):
        stage_impedance.window(ROW + "max = [\n", source="limits.toml")
    with pytest.raises(stage_impedance.MeasureError, match="limits.toml: the limits hold 2 rows"):
        stage_impedance.window(ROW + "\n" + ROW, source="limits.toml")
    with pytest.raises(stage_impedance.MeasureError, match="limits.toml:2: .*no numeric max"):
        stage_impedance.window(ROW.replace("max = 48.15\n", ""), source="limits.toml")


def test_window_is_read_from_the_row_and_not_its_neighbour():
    mismatch = ROW.replace('"driver_impedance"', '"driver_impedance_mismatch"').replace("48.15", "inf")
    assert stage_impedance.window(mismatch + "\n" + ROW, source="limits.toml") == BOUNDS
    assert stage_impedance.window(ROW + "\n" + mismatch, source="limits.toml") == BOUNDS


def test_measure_stops_at_an_infinite_window(tmp_path):
    say("checking that an infinite window stops the run before Magic")
    limits = tmp_path / "limits.toml"
    limits.write_text(ROW.replace("max = 48.15", "max = inf"))
    with pytest.raises(stage_impedance.MeasureError, match=f"{limits}:5: row driver_impedance max is inf"):
        stage_impedance.measure(tmp_path / "absent.gds", tmp_path / "work", limits)
    assert not (tmp_path / "work").exists()


@pytest.mark.parametrize("ohm, expected", [(41.86, True), (41.84, False), (48.14, True), (48.16, False),
                                           (44.99, True), (38.42, False), (90.0, False)])
def test_judging_at_the_edges(ohm, expected):
    assert stage_impedance.inside(ohm, BOUNDS) is expected


@pytest.mark.parametrize("ohm, code, line", [(41.86, 0, stage_impedance.INSIDE), (41.84, 1, stage_impedance.OUTSIDE),
                                             (48.14, 0, stage_impedance.INSIDE), (48.16, 1, stage_impedance.OUTSIDE)])
def test_main_prints_the_verdict(monkeypatch, capsys, ohm, code, line):
    monkeypatch.setattr(sys, "argv", ["stage_impedance.py"])
    monkeypatch.setattr(stage_impedance, "measure", lambda gds, work: (ohm, BOUNDS))
    assert stage_impedance.main() == code
    printed = capsys.readouterr().out.splitlines()
    assert f"pulldown_ohm = {ohm:.3f}" in printed
    assert printed[-1] == line
    other = stage_impedance.OUTSIDE if line == stage_impedance.INSIDE else stage_impedance.INSIDE
    assert other not in "\n".join(printed)


# the deck and the extracted netlist
def test_gates_at_code_18():
    levels = stage_impedance.gate_levels(18)
    assert [levels[f"gpd{k}"] for k in range(18)] == [1] * 9 + [0] * 9
    assert levels["gpd_f"] == 1 and all(levels[f"gpu{k}"] == 1 for k in range(18)) and levels["gpu_f"] == 1
    lines = stage_impedance.deck("header.spice", "flat.spice", 1.8, 18)
    assert "vpad pad 0 0.9" in lines and "vgpd8 gpd8 0 1.8" in lines and "vgpd9 gpd9 0 0.0" in lines
    assert "set num_threads=1" in lines


def test_top_cell_is_lifted_and_leaf_cells_stay():
    text = (CASES / "stage_impedance_extracted.spice").read_text()
    flat = stage_impedance.flattened(text, ["pad", "vss", "gpd17"])
    assert ".subckt output_stage" not in flat and ".subckt leg a b" in flat
    assert flat.count(".ends") == 1 and "Xleg_1 pad vss leg" in flat


def test_missing_label_or_top_cell_fails():
    text = (CASES / "stage_impedance_extracted.spice").read_text()
    with pytest.raises(stage_impedance.MeasureError, match="gpd3"):
        stage_impedance.flattened(text.replace("C24 gpd3 vss", "C24 a_100_200# vss"), ["pad", "gpd3"])
    with pytest.raises(stage_impedance.MeasureError):
        stage_impedance.flattened(text.replace(".subckt output_stage", ".subckt other"), ["pad"])


# ngspice and Magic on small inputs
def test_two_90_ohm_legs_read_45_ohm(tmp_path):
    say("ngspice: two 90 ohm legs between pad and vss")
    ohm = stage_impedance.simulate(CASES / "stage_impedance_extracted.spice", tmp_path,
                                   CASES / "stage_impedance_header.spice", 18)
    say(f"  pulldown_ohm = {ohm:.4f}")
    assert ohm == pytest.approx(45.0, abs=1e-3)


def test_failed_ngspice_run_fails(tmp_path):
    say("ngspice: a header that includes a missing file")
    header = tmp_path / "header.spice"
    header.write_text((CASES / "stage_impedance_header.spice").read_text() + f".include {tmp_path}/missing.spice\n")
    with pytest.raises(stage_impedance.MeasureError):
        stage_impedance.simulate(CASES / "stage_impedance_extracted.spice", tmp_path, header, 18)


def test_missing_gds_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(sys, "argv", ["stage_impedance.py", "--gds", str(tmp_path / "output_stage.gds"),
                                      "--work", str(tmp_path / "work")])
    assert stage_impedance.main() == 2
    out = capsys.readouterr()
    assert "missing" in out.err and stage_impedance.INSIDE not in out.out


def test_unreadable_gds_fails_in_magic(monkeypatch, capsys, tmp_path):
    say("Magic: a text file in place of the GDS")
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(sys, "argv", ["stage_impedance.py", "--gds", str(CASES / "stage_impedance_not_gds.txt"),
                                      "--work", str(tmp_path / "work")])
    assert stage_impedance.main() == 2
    out = capsys.readouterr()
    assert "Magic" in out.err and stage_impedance.INSIDE not in out.out
