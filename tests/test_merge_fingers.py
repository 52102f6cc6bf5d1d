"""Finger merging of the extracted output stage"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import merge_fingers  # noqa: E402

EXTRACTED = """* output_stage, extracted by Magic
.subckt output_stage pad g vddq vss
X0 vddq g mid vddq sky130_fd_pr__pfet_01v8 ad=1.55 pd=10.62 as=0.825 ps=5.33 w=5 l=0.15
X1 mid g vddq vddq sky130_fd_pr__pfet_01v8 ad=0.825 pd=5.33 as=0.5 ps=4
X2 mid pad vss sky130_fd_pr__res_high_po w=2 l=4.9
X3 low g vss vss sky130_fd_pr__nfet_01v8 ad=0.7755 pd=5.03 as=1.457 ps=10.02 w=4.7 l=0.15
C0 pad vss 1.5e-14
.ends output_stage
""".replace("ps=4\n", "ps=4 w=5\n+ l=0.15\n")


def merged_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(name + " "))


def test_fingers_in_either_orientation_merge_with_their_junctions():
    text, fingers, devices = merge_fingers.merge(EXTRACTED)
    assert (fingers, devices) == (3, 2)
    words = merged_line(text, "X0").split()
    assert words[1:6] == ["mid", "g", "vddq", "vddq", "sky130_fd_pr__pfet_01v8"]
    values = dict(word.split("=") for word in words[6:])
    assert float(values["w"]) == pytest.approx(10) and values["nf"] == "2"
    # mid carries 0.825 + 0.825, vddq 1.55 + 0.5
    assert float(values["ad"]) == pytest.approx(1.65) and float(values["as"]) == pytest.approx(2.05)
    assert float(values["pd"]) == pytest.approx(10.66) and float(values["ps"]) == pytest.approx(14.62)
    assert "X1 " not in text


def test_other_lines_stay_and_a_lone_finger_keeps_its_size():
    text, _, _ = merge_fingers.merge(EXTRACTED)
    assert "X2 mid pad vss sky130_fd_pr__res_high_po w=2 l=4.9" in text
    assert "C0 pad vss 1.5e-14" in text
    lone = dict(word.split("=") for word in merged_line(text, "X3").split()[6:])
    assert float(lone["w"]) == pytest.approx(4.7) and lone["nf"] == "1"


def test_different_widths_are_not_merged():
    text, fingers, devices = merge_fingers.merge(EXTRACTED.replace("as=0.5 ps=4 w=5", "as=0.5 ps=4 w=2.5"))
    assert (fingers, devices) == (3, 3)


def test_garbled_or_incomplete_fingers_fail():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(EXTRACTED.replace("ad=1.55", "ad=one"))
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(EXTRACTED.replace("ad=1.55 ", ""))
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge("+ l=0.15\n" + EXTRACTED)


# fingers with m
def test_two_fingers_of_m2_merge_to_four():
    print("checking two fingers of m=2 against four fingers")
    doubled = EXTRACTED.replace("w=5 l=0.15\n", "w=5 l=0.15 m=2\n").replace("+ l=0.15\n", "+ l=0.15 m=2\n")
    text, fingers, devices = merge_fingers.merge(doubled)
    assert (fingers, devices) == (5, 2)
    values = dict(word.split("=") for word in merged_line(text, "X0").split()[6:])
    assert float(values["w"]) == pytest.approx(20) and values["nf"] == "4"
    assert float(values["ad"]) == pytest.approx(3.3) and float(values["as"]) == pytest.approx(4.1)
    assert float(values["pd"]) == pytest.approx(21.32) and float(values["ps"]) == pytest.approx(29.24)
    assert "m=" not in merged_line(text, "X0")


def test_m_on_one_finger_counts_once_more():
    text, fingers, _ = merge_fingers.merge(EXTRACTED.replace("+ l=0.15\n", "+ l=0.15 m=3\n"))
    values = dict(word.split("=") for word in merged_line(text, "X0").split()[6:])
    assert fingers == 5
    assert float(values["w"]) == pytest.approx(20) and values["nf"] == "4"
    # mid carries 0.825 + 3 * 0.825, vddq 1.55 + 3 * 0.5
    assert float(values["ad"]) == pytest.approx(3.3) and float(values["as"]) == pytest.approx(3.05)


def test_m_on_a_lone_device_sets_its_fingers():
    text, _, _ = merge_fingers.merge(EXTRACTED.replace("w=4.7 l=0.15", "w=4.7 l=0.15 m=2"))
    lone = dict(word.split("=") for word in merged_line(text, "X3").split()[6:])
    assert float(lone["w"]) == pytest.approx(9.4) and lone["nf"] == "2"
    assert float(lone["ad"]) == pytest.approx(1.551) and float(lone["ps"]) == pytest.approx(20.04)


# values that no extraction writes; X3 sits on line 7 of the netlist
BAD_VALUES = {
    "infinite width": ("w=4.7", "w=inf"),
    "NaN width": ("w=4.7", "w=nan"),
    "overflow width": ("w=4.7", "w=1e32"),
    "overflow length": ("l=0.15\nC0", "l=1E+32\nC0"),
    "NaN junction": ("ad=0.7755", "ad=nan"),
    "infinite junction": ("ps=10.02", "ps=-inf"),
    "zero width": ("w=4.7", "w=0"),
    "negative length": ("l=0.15\nC0", "l=-0.15\nC0"),
    "negative junction": ("as=1.457", "as=-1.457"),
    "repeated width": ("w=4.7", "w=4.7 w=9.4"),
    "repeated junction": ("ad=0.7755", "ad=0.7755 ad=0"),
    "zero m": ("w=4.7", "w=4.7 m=0"),
    "fractional m": ("w=4.7", "w=4.7 m=1.5"),
    "negative m": ("w=4.7", "w=4.7 m=-2"),
    "NaN m": ("w=4.7", "w=4.7 m=nan"),
    "unknown parameter": ("w=4.7", "w=4.7 nf=2"),
}


@pytest.mark.parametrize("probe", BAD_VALUES)
def test_bad_value_fails_at_its_line(probe):
    print(f"checking that a finger with {probe} is rejected")
    old, new = BAD_VALUES[probe]
    assert EXTRACTED.count(old) == 1
    with pytest.raises(merge_fingers.NetlistError, match="extracted.spice:7: "):
        merge_fingers.merge(EXTRACTED.replace(old, new), "extracted.spice")


def test_repeated_parameter_on_a_continuation_line_fails_at_the_device_line():
    with pytest.raises(merge_fingers.NetlistError, match="extracted.spice:4: .*'w' given twice"):
        merge_fingers.merge(EXTRACTED.replace("+ l=0.15\n", "+ l=0.15 w=10\n"), "extracted.spice")


def test_command_line_names_the_file_and_writes_nothing(tmp_path, monkeypatch, capsys):
    extracted, merged = tmp_path / "extracted.spice", tmp_path / "merged.spice"
    extracted.write_text(EXTRACTED.replace("w=4.7", "w=nan"))
    monkeypatch.setattr(sys, "argv", ["merge_fingers.py", str(extracted), str(merged)])
    with pytest.raises(SystemExit) as stop:
        merge_fingers.main()
    assert stop.value.code == 1
    assert f"{extracted}:7: " in capsys.readouterr().err
    assert not merged.exists()
