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
