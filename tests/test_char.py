"""Characterisation extraction"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "char"))

import sweep  # noqa: E402


def square_law(vov_step=0.001):
    vgs = np.arange(0.0, 1.8 + vov_step / 2, vov_step)
    threshold = 0.5
    current = 1e-12 + 2e-4 * np.clip(vgs - threshold, 0, None) ** 2
    return vgs, current, threshold


def test_square_law_gm_over_id():
    print("square law, gm/ID = 2/Vov")
    vgs, current, threshold = square_law()
    ratio = sweep.gm_over_id(vgs, current)
    for vov in (0.1, 0.2, 0.5, 1.0):
        index = int(round((threshold + vov) / 0.001))
        assert ratio[index] == pytest.approx(2 / vov, rel=0.01)


def test_gm_over_id_sign_of_current():
    print("PMOS current is negative, gm/ID is not")
    vgs, current, threshold = square_law()
    ratio = sweep.gm_over_id(vgs, -current)
    index = int(round((threshold + 0.25) / 0.001))
    assert ratio[index] == pytest.approx(8.0, rel=0.01)


def test_gm_over_id_rejects_bad_sweeps():
    print("falling gate voltage, unequal lengths")
    vgs, current, _ = square_law()
    with pytest.raises(ValueError):
        sweep.gm_over_id(vgs[::-1], current[::-1])
    with pytest.raises(ValueError):
        sweep.gm_over_id(vgs, current[:-1])
    with pytest.raises(ValueError):
        sweep.gm_over_id(vgs, np.zeros_like(vgs))


def test_strong_branch_starts_at_peak():
    print("branch starts at the peak in either position")
    early = np.array([20.0, 28.0, 25.0, 26.0, 12.0, 4.0])
    late = np.array([4.0, 12.0, 20.0, 28.0, 25.0, 6.0])
    assert list(sweep.strong_branch(early)) == [1, 2, 4, 5]
    assert list(sweep.strong_branch(late)) == [3, 4, 5]


def test_ramp_crossing():
    print("ramp crossing at mid-rail")
    time = np.linspace(0, 1e-9, 11)
    ramp = 1.8 * time / 1e-9
    assert sweep.crossings(time, ramp, 0.9, "rise") == pytest.approx([0.5e-9])
    assert sweep.crossings(time, ramp, 0.45, "rise") == pytest.approx([0.25e-9])
    assert len(sweep.crossings(time, ramp, 0.9, "fall")) == 0
    assert sweep.crossings(time, 1.8 - ramp, 0.9, "fall") == pytest.approx([0.5e-9])


def edges(times, start_high):
    """A square wave with 10 ps linear edges at the given times."""
    time = np.arange(0, 5e-9, 1e-12)
    wave = np.full_like(time, 1.8 if start_high else 0.0)
    level = start_high
    for moment in times:
        level = not level
        target = 1.8 if level else 0.0
        ramp = np.clip((time - moment) / 10e-12 + 0.5, 0, 1)
        wave = np.where(time >= moment - 5e-12, wave + (target - wave) * ramp, wave)
    return time, wave


def test_delay_and_swapped_edge():
    print("inverter-like edges, 30 ps falling and 50 ps rising")
    time, start = edges([1e-9, 3e-9], start_high=False)
    _, end = edges([1.03e-9, 3.05e-9], start_high=True)
    fall = sweep.delay(time, start, end, 0.9, "rise", "fall")
    rise = sweep.delay(time, start, end, 0.9, "fall", "rise")
    assert fall == pytest.approx(30e-12, abs=0.5e-12)
    assert rise == pytest.approx(50e-12, abs=0.5e-12)
    swapped = sweep.delay(time, start, end, 0.9, "rise", "rise")
    assert swapped == pytest.approx(2.05e-9, abs=1e-12)


def test_delay_without_edge_fails():
    print("no output edge")
    time, start = edges([1e-9], start_high=False)
    flat = np.zeros_like(time)
    with pytest.raises(sweep.SimulationError):
        sweep.delay(time, start, flat, 0.9, "rise", "fall")
    with pytest.raises(ValueError):
        sweep.crossings(time, start, 0.9, "either")


@pytest.mark.parametrize("case", ["char_empty.txt", "char_garbled.txt", "char_short.txt",
                                  "char_missing.txt"])
def test_bad_waveform_file(case):
    print(f"waveform file {case}")
    with pytest.raises(sweep.SimulationError):
        sweep.read_columns(CASES / case, ["vg", "id0"])


@pytest.mark.parametrize("text, line", [
    (" v-sweep i(vd0)\n 0 1e-12\n 2e-3 1.00000000e+32\n", 3),
    (" v-sweep i(vd0)\n 0 1e-12\n 2e-3 -inf\n", 3),
    (" v-sweep i(vd0)\n 2e-3 1e-12\n 0 2e-12\n", 3),
    (" v-sweep i(vd0) i(vd0)\n 0 1e-12 1e-12\n 2e-3 2e-12 2e-12\n", 1),
    (" v-sweep i(vd0) i(vd1)\n 0 1e-12 1e-12\n 2e-3 2e-12 2e-12\n", 1),
])
def test_bad_waveform_fails_at_its_line(tmp_path, text, line):
    print(f"waveform file rejected at line {line}")
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(sweep.SimulationError, match=f"sweep.txt:{line}: "):
        sweep.read_columns(path, ["vg", "id0"])


def test_waveform_columns_take_the_given_names_in_order(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep i(vd0) i(vd1)\n 0 1e-12 3e-12\n 2e-3 2e-12 4e-12\n")
    data = sweep.read_columns(path, ["vg", "id0", "id1"])
    assert list(data) == ["vg", "id0", "id1"]
    assert data["id1"] == pytest.approx([3e-12, 4e-12])
    assert data["vg"] == pytest.approx([0, 2e-3])


def test_bad_printed_values():
    print("garbled and missing printed values")
    text = (CASES / "char_output.txt").read_text()
    assert sweep.read_values(text, ["n_ron_50mv"])["n_ron_50mv"] == pytest.approx(156.3875)
    with pytest.raises(sweep.SimulationError):
        sweep.read_values(text, ["n_ron_50mv", "p_ron_50mv"])
    with pytest.raises(sweep.SimulationError):
        sweep.read_values("", ["n_ron_50mv"])


def test_broken_deck_fails(tmp_path, monkeypatch):
    print("deck with an unknown model")
    monkeypatch.setattr(sweep, "RUNS", tmp_path)
    deck = ("* broken\nCORNER_HEADER\nvd d 0 1\nxm1 d d 0 0 nokit_nfet w=1 l=1\n"
            ".control\nset num_threads=1\nop\n.endc\n.end\n")
    with pytest.raises(sweep.SimulationError):
        sweep.run(deck, "broken", "typical")


@pytest.mark.parametrize("control", ["frobnicate", "wrdata /absent/folder/out.txt v(d)"])
def test_deck_that_batch_mode_lets_through_fails(tmp_path, monkeypatch, control):
    print(f"deck with '{control}'")
    monkeypatch.setattr(sweep, "RUNS", tmp_path)
    deck = f"* silent failure\nCORNER_HEADER\nvd d 0 1\nrd d 0 1k\n.control\nset num_threads=1\nop\n{control}\n.endc\n.end\n"
    with pytest.raises(sweep.SimulationError):
        sweep.run(deck, "silent", "typical")


def test_stale_waveform_is_removed_before_the_run(tmp_path, monkeypatch):
    print("deck that fails after an earlier run left its waveform")
    monkeypatch.setattr(sweep, "RUNS", tmp_path)
    stale = tmp_path / "typical" / "out.txt"
    stale.parent.mkdir()
    stale.write_text(" time v(d)\n 0 1\n 1e-9 1\n")
    deck = ("* stale\nCORNER_HEADER\nvd d 0 1\nxm1 d d 0 0 nokit_nfet w=1 l=1\n"
            ".control\nset num_threads=1\nop\nwrdata out.txt v(d)\n.endc\n.end\n")
    with pytest.raises(sweep.SimulationError):
        sweep.run(deck, "stale", "typical")
    assert not stale.exists() or "1e-9" not in stale.read_text()
