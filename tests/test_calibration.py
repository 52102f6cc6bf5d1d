import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import calibration
from model.calibration import Step, land, parse_measures

CASES = Path(__file__).parent / "cases"
NAMES = [f"{kind}_{index}" for index in range(2) for kind in ("node", "low", "lown", "high")]


def steps(start, direction, lows, highs=()):
    """Steps from start in direction, low decided at the codes in lows, high at those in highs."""
    end = 35 if direction == 1 else 0
    codes = range(start, end + direction, direction)
    return [Step(code, 0.9, code in lows, code in highs) for code in codes]


# stepping rule

def test_pullup_lands_on_first_crossing():
    landing = land(steps(0, 1, set(range(18, 36))), 0, 1)
    assert (landing.code, landing.pinned, landing.above_band) == (18, False, False)


def test_pulldown_steps_downwards():
    # pd node rises as the pull-down code falls, so the low decisions hold at codes 0..20
    landing = land(steps(35, -1, set(range(0, 21))), 35, -1)
    assert landing.code == 20
    with pytest.raises(ValueError):
        land(steps(0, 1, set(range(0, 21))), 35, -1)


def test_crossing_at_either_end():
    assert land(steps(0, 1, {35}), 0, 1).code == 35
    assert not land(steps(0, 1, {35}), 0, 1).pinned
    assert land(steps(35, -1, {0}), 35, -1).code == 0
    first = land(steps(0, 1, set(range(36))), 0, 1)
    assert (first.code, first.pinned) == (0, False)


def test_start_above_band_is_pinned():
    landing = land(steps(0, 1, set(range(36)), set(range(36))), 0, 1)
    assert (landing.code, landing.pinned, landing.above_band) == (0, True, True)


def test_no_crossing_is_pinned():
    up = land(steps(0, 1, set()), 0, 1)
    down = land(steps(35, -1, set()), 35, -1)
    assert (up.code, up.pinned) == (35, True)
    assert (down.code, down.pinned) == (0, True)


def test_landing_above_band_flagged():
    landing = land(steps(0, 1, set(range(20, 36)), set(range(20, 36))), 0, 1)
    assert (landing.code, landing.pinned, landing.above_band) == (20, False, True)


def test_picks_first_of_unequal_crossings_in_both_orders():
    assert land(steps(0, 1, {12} | set(range(25, 36))), 0, 1).code == 12
    assert land(steps(0, 1, {25} | set(range(12, 36))), 0, 1).code == 12
    assert land(steps(35, -1, {12} | set(range(0, 26))), 35, -1).code == 25
    assert land(steps(35, -1, {25} | set(range(0, 13))), 35, -1).code == 25


def test_broken_sequences_raise():
    with pytest.raises(ValueError):
        land([], 0, 1)
    with pytest.raises(ValueError):
        land(steps(0, 1, set())[:10], 0, 1)
    with pytest.raises(ValueError):
        land(steps(0, 1, {5}), 0, 2)


# code sources

def test_code_bits_change_at_their_steps():
    lines = calibration.code_sources("pu", [0, 1, 2], 1.8)
    half = next(line for line in lines if line.startswith("vpu17 "))
    first = next(line for line in lines if line.startswith("vpu0 "))
    second = next(line for line in lines if line.startswith("vpu1 "))
    settle, step = calibration.SETTLE, calibration.STEP
    assert f"{settle:.6e} 0" in half and f"{settle + step:.6e} 1.8" in half
    assert f"{settle + step:.6e} 0" in first and f"{settle:.6e}" not in first
    assert "pwl(0.000000e+00 0)" in second and len(second.split()) == 5


# ngspice output

def test_parse_measures_known_answer():
    values = parse_measures((CASES / "zq_measures_good.log").read_text(), NAMES + ["ref_lo"])
    assert values["node_1"] == pytest.approx(0.9003461)
    assert values["low_1"] > 1.7 and values["low_0"] < 1e-3
    assert values["ref_lo"] == pytest.approx(0.890811)


def test_parse_measures_garbled_raises():
    with pytest.raises(ValueError):
        parse_measures((CASES / "zq_measures_garbled.log").read_text(), NAMES)


def test_parse_measures_missing_and_repeated_raise():
    text = (CASES / "zq_measures_good.log").read_text()
    with pytest.raises(ValueError):
        parse_measures(text, NAMES + ["node_2"])
    with pytest.raises(ValueError):
        parse_measures(text + "node_0 = 0.5\n", NAMES)
    with pytest.raises(ValueError):
        parse_measures("", NAMES)


@pytest.mark.parametrize("value", ["1E+32", "-NAN", "INF", "nan", ""])
def test_parse_measures_rejects_ngspice_failures(value):
    text = (CASES / "zq_measures_good.log").read_text()
    text = text.replace("high_0              =  2.881204e-07", f"high_0 = {value}")
    with pytest.raises(ValueError):
        parse_measures(text, NAMES)


def test_undecided_level_raises():
    assert calibration.decide(1.75, 1.8, "x") is True
    assert calibration.decide(0.02, 1.8, "x") is False
    with pytest.raises(ValueError):
        calibration.decide(0.9, 1.8, "x")


# transistor blocks at typical

def test_typical_calibration_on_transistors(tmp_path):
    # A machine without ngspice or the kit fails here rather than skipping.
    assert shutil.which("ngspice") is not None, "ngspice is not on PATH"
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set"
    print("calibrating at typical on the transistor blocks")
    header = calibration.corner_header("typical", tmp_path / "corner.spice")
    netlist = calibration.blocks_netlist(tmp_path / "zq_blocks.sp")
    result = calibration.calibrate(header, netlist, tmp_path)
    pullup_ohm, pulldown_ohm = calibration.replica_ohms(header, netlist, tmp_path,
                                                        result.pu_code, result.pd_code)
    print(f"pu_code {result.pu_code}, pd_code {result.pd_code}, "
          f"replicas {pullup_ohm:.1f} and {pulldown_ohm:.1f} ohm")
    assert result.flags == []
    assert abs(pullup_ohm / 180 - 1) < 0.07
    assert abs(pulldown_ohm / 180 - 1) < 0.07


# decisions read from a waveform
def decision_wave(trip_code, codes, vdd=1.8, cut=None):
    from model.calibration import SETTLE, STEP
    time = np.arange(0.0, SETTLE + len(codes) * STEP, 0.1e-9)
    index = np.clip(np.ceil((time - SETTLE) / STEP), 0, len(codes) - 1).astype(int)
    judged = index >= codes.index(trip_code)
    wave = {"time": time, "v(zq)": 0.8 + 0.005 * index,
            "v(low_p)": np.where(judged, vdd, 0.0), "v(low_n)": np.where(judged, 0.0, vdd),
            "v(high_p)": np.zeros_like(time), "v(ref_lo)": np.full_like(time, 0.891),
            "v(ref_hi)": np.full_like(time, 0.909)}
    if cut is not None:
        keep = time <= cut
        wave = {name: values[keep] for name, values in wave.items()}
    return wave


def test_read_steps_known_answer_up_and_down():
    from model.calibration import read_steps
    up = list(range(0, 36))
    steps, ref_lo, _ = read_steps(decision_wave(18, up), "zq", up, 1.8)
    assert land(steps, 0, 1).code == 18
    assert ref_lo == pytest.approx(0.891)
    down = list(range(35, -1, -1))
    steps, _, _ = read_steps(decision_wave(20, down), "zq", down, 1.8)
    assert land(steps, 35, -1).code == 20


def test_read_steps_stops_where_the_run_stopped():
    from model.calibration import SETTLE, STEP, read_steps
    up = list(range(0, 36))
    steps, _, _ = read_steps(decision_wave(5, up, cut=SETTLE + 6 * STEP), "zq", up, 1.8)
    assert [step.code for step in steps] == list(range(0, 7))
    assert land(steps, 0, 1).code == 5


def test_read_steps_rejects_agreeing_outputs():
    from model.calibration import read_steps
    up = list(range(0, 36))
    wave = decision_wave(5, up)
    wave["v(low_n)"] = wave["v(low_p)"]
    with pytest.raises(ValueError):
        read_steps(wave, "zq", up, 1.8)
