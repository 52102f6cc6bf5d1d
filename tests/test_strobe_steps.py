"""Strobe code loads and their pulse figures"""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("strobe_steps", ROOT / "benches" / "strobe_steps.py")
strobe_steps = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(strobe_steps)

PERIOD = strobe_steps.PERIOD
VDD = 1.8
RAMP = 40e-12


def square(time, rises, falls, vdd=VDD):
    """A 0 to vdd wave with linear ramps centred on the given crossings."""
    wave = np.zeros_like(time)
    edges = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    level = 0.0 if not edges or edges[0][1] == 1 else vdd
    wave[:] = level
    for when, high in edges:
        ramp = np.clip((time - when) / RAMP + 0.5, 0, 1)
        wave = np.where(time >= when - RAMP / 2, vdd * ramp if high else vdd * (1 - ramp), wave)
    return wave


def train(start, stop, delay, high=0.5):
    """Rising and falling crossings of a clock of PERIOD delayed by delay."""
    rises = np.arange(delay, stop, PERIOD)
    rises = rises[rises >= start]
    return rises, rises + high * PERIOD


def test_schedule_known_start_and_end():
    print("checking the first and last codes")
    codes = strobe_steps.schedule()
    assert codes[:7] == [7, 8, 7, 15, 16, 15, 23]
    assert codes[-3:] == [248, 247, 255]
    assert len(codes) == 94


def test_every_boundary_loaded_both_ways():
    print("checking one load up and one down at each of the 31 boundaries")
    codes = strobe_steps.schedule()
    pairs = set(zip(codes, codes[1:]))
    for boundary in range(1, 32):
        assert (8 * boundary - 1, 8 * boundary) in pairs
        assert (8 * boundary, 8 * boundary - 1) in pairs


def test_each_load_moves_one_select_level():
    print("checking that every load moves exactly one coarse select level")
    codes = strobe_steps.schedule()
    for before, after in zip(codes, codes[1:]):
        coarse, _ = strobe_steps.select_changes(before, after)
        assert coarse == 1, (before, after)


def test_select_changes_counts_gray_levels():
    print("checking Gray level counts in both orders")
    assert strobe_steps.select_changes(7, 8) == (1, 1)
    assert strobe_steps.select_changes(8, 7) == (1, 1)
    assert strobe_steps.select_changes(127, 128) == (1, 1)
    assert strobe_steps.select_changes(7, 23) == (2, 0)
    assert strobe_steps.select_changes(23, 7) == (2, 0)


def test_pwl_edges_at_load_times():
    print("checking edge placement of code bit 3")
    points = strobe_steps.pwl([7, 8, 7], 3, ["0", "{vdd}"])
    assert points[0] == (0.0, "0")
    assert points[1] == (pytest.approx(strobe_steps.START), "0")
    assert points[2] == (pytest.approx(strobe_steps.START + strobe_steps.EDGE), "{vdd}")
    assert points[3] == (pytest.approx(strobe_steps.START + strobe_steps.INTERVAL), "{vdd}")
    assert len(points) == 5


def test_committed_deck_matches_generator():
    print("checking benches/strobe_delay_step.sp against the generator")
    deck = (ROOT / "benches" / "strobe_delay_step.sp").read_text()
    _, lines = strobe_steps.deck_lines()
    assert "\n".join(lines) in deck


def test_deck_reset_and_stop_match_the_schedule():
    print("checking the deck's reset timing and stop time against the generator")
    deck = (ROOT / "benches" / "strobe_delay_step.sp").read_text()
    assert f".param period={PERIOD * 1e9:g}n" in deck
    assert f"start={strobe_steps.START * 1e9:g}n interval={{{strobe_steps.INTERVAL / PERIOD:g}*period}}" in deck
    assert "{start-interval+3*period}" in deck and "{interval-3.25*period-reset_edge}" in deck
    assert strobe_steps.RELEASE_PERIODS == 3
    stop = float(deck.split("\ntran 20p ")[1].split("n")[0]) * 1e-9
    last = strobe_steps.START + (len(strobe_steps.schedule()) - 2) * strobe_steps.INTERVAL
    settled = last + (strobe_steps.RELEASE_PERIODS + strobe_steps.SETTLED_PERIODS + 1) * PERIOD
    assert settled < stop < last + strobe_steps.INTERVAL + strobe_steps.RELEASE_PERIODS * PERIOD


def test_crossings_of_a_ramp():
    print("checking crossings of a known ramp in both directions")
    time = np.linspace(0, 4e-9, 401)
    wave = np.interp(time, [0, 1e-9, 2e-9, 3e-9], [0, 1.8, 1.8, 0])
    assert strobe_steps.crossings(time, wave, 0.9, "rise") == pytest.approx([0.5e-9])
    assert strobe_steps.crossings(time, wave, 0.9, "fall") == pytest.approx([2.5e-9])
    with pytest.raises(ValueError):
        strobe_steps.crossings(time, wave, 0.9, "both")


def test_clean_load_has_no_faults_and_no_first_edge_error():
    print("checking a clean train after a release")
    rises, falls = train(0, 10e-9, 0.3e-9)
    found = strobe_steps.load_figures(rises, falls, 1.0e-9, 8e-9)
    assert (found["runts"], found["lost"], found["extra"]) == (0, 0, 0)
    assert found["first_error"] == pytest.approx(0, abs=1e-15)
    assert found["settled"] == pytest.approx(0.3e-9 + 3 * PERIOD)
    assert found["min_high"] == pytest.approx(PERIOD / 2)


def test_first_edge_error_has_its_sign():
    print("checking a first edge 30 ps late and one 20 ps early")
    rises, falls = train(0, 10e-9, 0.3e-9)
    late = rises.copy()
    late[1] += 30e-12
    assert strobe_steps.load_figures(late, falls, 1.0e-9, 8e-9)["first_error"] == pytest.approx(30e-12)
    early = rises.copy()
    early[1] -= 20e-12
    assert strobe_steps.load_figures(early, falls, 1.0e-9, 8e-9)["first_error"] == pytest.approx(-20e-12)


def test_lost_pulse_after_release():
    print("checking a first pulse lost after the release, and one lost later")
    rises, falls = train(0, 10e-9, 0.3e-9)
    found = strobe_steps.load_figures(np.delete(rises, 1), np.delete(falls, 1), 1.0e-9, 8e-9)
    assert found["lost"] == 1
    assert found["first_error"] is None
    found = strobe_steps.load_figures(np.delete(rises, 2), np.delete(falls, 2), 1.0e-9, 8e-9)
    assert (found["lost"], found["extra"]) == (1, 0)
    assert found["first_error"] == pytest.approx(0, abs=1e-15)


def test_edge_well_before_release_is_not_counted():
    print("checking that an edge 300 ps before the release is not the first edge")
    rises, falls = train(0, 10e-9, 0.3e-9)
    release = rises[1] + 300e-12
    found = strobe_steps.load_figures(rises, falls, release, 8e-9)
    assert (found["lost"], found["extra"]) == (0, 0)
    assert found["first_error"] == pytest.approx(0, abs=1e-15)
    late = rises.copy()
    late[2] += 20e-12
    assert strobe_steps.load_figures(late, falls, release, 8e-9)["first_error"] == pytest.approx(20e-12)


def test_first_edge_just_before_release_is_not_lost():
    print("checking a first edge 3 ps early that crosses 1 ps before the release")
    rises, falls = train(0, 10e-9, 0.3e-9)
    release = rises[1] - 2e-12
    early = rises.copy()
    early[1] -= 3e-12
    found = strobe_steps.load_figures(early, falls, release, 8e-9)
    assert (found["lost"], found["extra"]) == (0, 0)
    assert found["first_error"] == pytest.approx(-3e-12)


def test_extra_runt_pulse():
    print("checking a 100 ps glitch inside a high pulse")
    rises, falls = train(0, 10e-9, 0.3e-9)
    glitch_fall, glitch_rise = rises[3] + 200e-12, rises[3] + 300e-12
    found = strobe_steps.load_figures(np.sort(np.append(rises, glitch_rise)),
                                      np.sort(np.append(falls, glitch_fall)), 1.0e-9, 8e-9)
    assert found["extra"] == 1
    assert found["runts"] == 2
    assert found["min_low"] == pytest.approx(100e-12)


def test_load_without_settled_edge_counts_lost():
    print("checking a stopped output after a release")
    rises, falls = train(0, 1.5e-9, 0.3e-9)
    found = strobe_steps.load_figures(rises, falls, 1.0e-9, 1.0e-9 + 5 * PERIOD)
    assert found["lost"] == 5
    assert found["settled"] is None


def test_worst_signed_in_both_orders():
    print("checking the signed worst by magnitude")
    assert strobe_steps.worst_signed([-5e-12, 3e-12]) == -5e-12
    assert strobe_steps.worst_signed([3e-12, -5e-12]) == -5e-12
    assert strobe_steps.worst_signed([5e-12, -3e-12]) == 5e-12
    assert strobe_steps.worst_signed([-3e-12, 5e-12]) == 5e-12
    with pytest.raises(strobe_steps.MeasureError):
        strobe_steps.worst_signed([])


def synthetic_run(delays, errors):
    """A sampled run of len(delays) loads, each with its own settled delay and first-edge error."""
    interval = 6 * PERIOD
    stop = (len(delays) + 1) * interval
    time = np.arange(0, stop, 1e-12)
    reset_rises = [k * interval + 0.2e-9 for k in range(1, len(delays) + 1)]
    reset_falls = [k * interval + 1.2e-9 for k in range(len(delays))]
    reset = square(time, reset_rises, reset_falls)
    rises, falls = [], []
    for k, (delay, error) in enumerate(zip(delays, errors)):
        start = reset_falls[k]
        end = reset_rises[k] if k < len(reset_rises) else stop
        edge_rises, _ = train(start, end, delay)
        edge_rises = edge_rises[edge_rises + PERIOD / 2 < end - 0.1e-9]
        falls += list(edge_rises + PERIOD / 2)
        edge_rises[0] += error
        rises += list(edge_rises)
    out = square(time, rises, falls)
    difference = 0.1 * square(time, np.arange(0, stop, PERIOD), np.arange(PERIOD / 2, stop, PERIOD)) - 0.09
    return time, out, reset, difference


def test_figures_of_a_run_known_answer():
    print("checking the figures of three synthetic loads")
    time, out, reset, difference = synthetic_run([0.30e-9, 0.31e-9, 0.35e-9], [4e-12, -9e-12, 2e-12])
    found = strobe_steps.figures(time, out, reset, difference, VDD)
    assert found["loads"] == 3
    assert (found["runt_pulses"], found["lost_pulses"], found["extra_pulses"]) == (0, 0, 0)
    assert found["first_edge_error_ps"] == pytest.approx(-9, abs=0.1)
    assert found["delay_change_ps"] == pytest.approx(50, abs=0.1)
    assert found["judged_first_edges"] == 3


def test_delay_change_sign_and_wrap():
    print("checking a falling delay across the period boundary")
    time, out, reset, difference = synthetic_run([1.18e-9, 1.24e-9, 0.06e-9], [0, 0, 0])
    found = strobe_steps.figures(time, out, reset, difference, VDD)
    assert found["delay_change_ps"] == pytest.approx(130, abs=0.1)
    time, out, reset, difference = synthetic_run([0.06e-9, 1.24e-9, 1.18e-9], [0, 0, 0])
    found = strobe_steps.figures(time, out, reset, difference, VDD)
    assert found["delay_change_ps"] == pytest.approx(-130, abs=0.1)


def write_table(path, columns):
    np.savetxt(path, np.column_stack(columns))


def test_measure_reads_a_run_folder(tmp_path, monkeypatch):
    print("checking the reader on a run whose releases miss the schedule")
    time, out, reset, difference = synthetic_run([0.3e-9, 0.3e-9], [0, 0])
    write_table(tmp_path / strobe_steps.WAVE_FILE, [time, out, time, reset, time, difference])
    monkeypatch.setattr(strobe_steps, "START", 2 * PERIOD)
    monkeypatch.setattr(strobe_steps, "INTERVAL", 1e-12)
    with pytest.raises(strobe_steps.MeasureError, match="releases"):
        strobe_steps.measure(tmp_path, VDD)


def test_missing_and_garbled_files_fail(tmp_path):
    print("checking missing, garbled and short wave files")
    with pytest.raises(strobe_steps.MeasureError, match="missing"):
        strobe_steps.read_wave(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time out\n1 2 3\n")
    with pytest.raises(strobe_steps.MeasureError):
        strobe_steps.read_wave(garbled)
    short = tmp_path / "short.txt"
    time = np.linspace(0, 1e-9, 500)
    write_table(short, [time, time, time, time])
    with pytest.raises(strobe_steps.MeasureError, match="columns"):
        strobe_steps.read_wave(short)
    skewed = tmp_path / "skewed.txt"
    write_table(skewed, [time, time, time + 1e-12, time, time, time])
    with pytest.raises(strobe_steps.MeasureError, match="time axis"):
        strobe_steps.read_wave(skewed)


@pytest.mark.parametrize("bad", ["1.00000000e+32", "-1.00000000e+32", "nan", "-nan", "inf"])
@pytest.mark.parametrize("column", [1, 3, 5])
def test_overflow_or_nan_sample_fails_at_its_line(tmp_path, bad, column):
    print(f"checking a wave file with {bad} in column {column + 1}")
    time, out, reset, difference = synthetic_run([0.3e-9, 0.3e-9], [0, 0])
    path = tmp_path / strobe_steps.WAVE_FILE
    write_table(path, [time, out, time, reset, time, difference])
    lines = path.read_text().splitlines()
    row = len(lines) // 2
    fields = lines[row].split()
    fields[column] = bad
    lines[row] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(strobe_steps.MeasureError, match=f"{strobe_steps.WAVE_FILE}:{row + 1}: "):
        strobe_steps.read_wave(path)
    with pytest.raises(strobe_steps.MeasureError):
        strobe_steps.measure(tmp_path, VDD)


def test_time_going_back_or_standing_fails(tmp_path):
    print("checking a wave file whose time goes back, then one whose time stands")
    time = np.linspace(0, 1e-9, 500)
    back = time.copy()
    back[200] = back[198]
    path = tmp_path / "back.txt"
    write_table(path, [back, time, back, time, back, time])
    with pytest.raises(strobe_steps.MeasureError, match="back.txt:201: time goes back"):
        strobe_steps.read_wave(path)
    standing = time.copy()
    standing[200] = standing[199]
    write_table(path, [standing, time, standing, time, standing, time])
    with pytest.raises(strobe_steps.MeasureError, match="time does not rise"):
        strobe_steps.read_wave(path)


def test_reader_returns_the_three_vectors_in_order(tmp_path):
    time = np.linspace(0, 1e-9, 200)
    path = tmp_path / "wave.txt"
    write_table(path, [time, time * 1e9, time, 2 - time * 1e9, time, -time * 1e9])
    read_time, out, reset, difference = strobe_steps.read_wave(path)
    assert read_time[-1] == pytest.approx(1e-9)
    assert (out[-1], reset[-1], difference[-1]) == pytest.approx((1, 1, -1))
    assert (out[0], reset[0], difference[0]) == pytest.approx((0, 2, 0))


def test_run_that_stops_early_fails(tmp_path):
    print("checking a wave file that ends before the last load")
    time, out, reset, difference = synthetic_run([0.3e-9, 0.3e-9], [0, 0])
    write_table(tmp_path / strobe_steps.WAVE_FILE, [time, out, time, reset, time, difference])
    with pytest.raises(strobe_steps.MeasureError, match="stops at"):
        strobe_steps.measure(tmp_path, VDD)
