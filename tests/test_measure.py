"""Lane measurements"""
from pathlib import Path

import numpy as np
import pytest

from model import measure, plant
from model.measure import UI

CASES = Path(__file__).parent / "cases"


def nrz_wave(bits, launch, low=0.9, high=1.8, edge=100e-12, step=1e-12):
    """Piecewise-linear NRZ, bit n from launch + n*UI, edges centred on the boundaries."""
    time = np.arange(0.0, launch + (len(bits) + 2) * UI, step)
    levels = np.where(np.asarray(bits) == 1, high, low)
    index = np.clip(np.floor((time - launch) / UI).astype(int), 0, len(bits) - 1)
    wave = levels[index].astype(float)
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            boundary = launch + n * UI
            inside = np.abs(time - boundary) < edge / 2
            fraction = (time[inside] - boundary + edge / 2) / edge
            wave[inside] = levels[n - 1] + (levels[n] - levels[n - 1]) * fraction
    return time, wave


# PRBS7
def test_prbs7_period_and_balance():
    bits = measure.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert not np.array_equal(measure.prbs7(127, 0x15), measure.prbs7(127))


def test_prbs7_rejects_zero_seed():
    with pytest.raises(ValueError):
        measure.prbs7(10, 0)


# crossings
def test_crossings_known_ramp_and_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.0, 1.0, 0.0])
    assert measure.crossings(time, wave, 0.25, "rise") == pytest.approx([0.25])
    assert measure.crossings(time, wave, 0.25, "fall") == pytest.approx([2.75])
    with pytest.raises(ValueError):
        measure.crossings(time, wave, 0.25, "both")


# comparison at the bit slip
def slipped(slip, lead_bytes=2, tail=24):
    """Received bits: lead_bytes bytes of ones, the sent PRBS slip bits into the next word,
    then ones up to whole bytes."""
    sent = np.array(plant.prbs7_bits(128))
    bits = np.concatenate([np.ones(lead_bytes * 8 + slip, dtype=int), sent, np.ones(tail, dtype=int)])
    return np.concatenate([bits, np.ones(-len(bits) % 8, dtype=int)]), sent


@pytest.mark.parametrize("slip", [0, 5, 15])
def test_compare_at_slip_known_answer(slip):
    received, sent = slipped(slip, lead_bytes=4)
    found = measure.compare_at_slip(received, sent, slip)
    assert (found.marker_word, found.leading_ones, found.errors, found.bits) == (2, slip, 0, 128)


def test_compare_at_slip_counts_each_error_once():
    received, sent = slipped(3)
    received[16 + 3 + 40] ^= 1
    received[16 + 3 + 127] ^= 1
    assert measure.compare_at_slip(received, sent, 3).errors == 2


def test_compare_at_slip_does_not_search():
    received, sent = slipped(6)
    assert measure.compare_at_slip(received, sent, 6).errors == 0
    assert measure.compare_at_slip(received, sent, 7).errors > 30
    assert measure.compare_at_slip(received, sent, 5).errors > 30


def test_compare_at_slip_lead_bytes_in_either_order():
    early, sent = slipped(4, lead_bytes=3)
    late, _ = slipped(4, lead_bytes=5)
    assert measure.compare_at_slip(early, sent, 4).leading_ones == 12
    assert measure.compare_at_slip(early, sent, 12).errors == 0
    assert measure.compare_at_slip(late, sent, 12).errors == 0
    assert measure.compare_at_slip(late, sent, 4).errors > 30


def test_compare_at_slip_fails_when_the_words_cannot_be_compared():
    received, sent = slipped(2, tail=0)
    with pytest.raises(ValueError):
        measure.compare_at_slip(received[:-8], sent, 2)
    with pytest.raises(ValueError):
        measure.compare_at_slip(np.ones(400, dtype=int), sent, 2)
    with pytest.raises(ValueError):
        measure.compare_at_slip(received[:-3], sent, 2)
    garbled = received.copy()
    garbled[5] = 2
    with pytest.raises(ValueError):
        measure.compare_at_slip(garbled, sent, 2)
    for slip in (-1, 16, 2.0, True, None):
        with pytest.raises(ValueError):
            measure.compare_at_slip(received, sent, slip)
    with pytest.raises(ValueError):
        measure.compare_at_slip(received, [], 2)


# static gaps
def test_edge_after_gap_known_answer():
    period = 1.25e-9
    edges = [0.0, 1.25e-9, 2.5e-9, 7.5e-9, 8.75e-9]
    assert measure.edge_after_gap(edges, 5e-9, period, 200e-12) == 3


def test_edge_after_gap_rejects_a_running_edge_a_near_edge_and_no_edge():
    period = 1.25e-9
    edges = [0.0, 1.25e-9, 2.5e-9, 7.5e-9, 8.75e-9]
    with pytest.raises(ValueError):
        measure.edge_after_gap(edges, 1.8e-9, period, 200e-12)
    with pytest.raises(ValueError):
        measure.edge_after_gap(edges, 7.4e-9, period, 200e-12)
    with pytest.raises(ValueError):
        measure.edge_after_gap(edges, 2.6e-9, period, 200e-12)
    with pytest.raises(ValueError):
        measure.edge_after_gap(edges, 9e-9, period, 200e-12)
    with pytest.raises(ValueError):
        measure.edge_after_gap(edges, -1e-9, period, 200e-12)
    with pytest.raises(ValueError):
        measure.edge_after_gap([0.0, np.nan, 7.5e-9], 5e-9, period, 200e-12)


# eye
def test_eye_height_and_width_of_known_wave():
    bits = measure.prbs7(127)
    launch = 1e-9
    time, wave = nrz_wave(bits, launch)
    delay, height = measure.best_delay(time, wave, bits, launch, np.arange(-100e-12, 100e-12, 5e-12))
    assert height == pytest.approx(0.9, abs=1e-6)

    # Edges a full UI long open the eye only at the bit centre, here 40 ps after the launch's.
    time, late = nrz_wave(bits, launch + 40e-12, edge=UI)
    delay, height = measure.best_delay(time, late, bits, launch, np.arange(-200e-12, 200e-12, 5e-12))
    assert delay == pytest.approx(40e-12, abs=1e-13)
    assert height == pytest.approx(0.9, abs=3e-3)
    time, early = nrz_wave(bits, launch - 65e-12, edge=UI)
    delay, _ = measure.best_delay(time, early, bits, launch, np.arange(-200e-12, 200e-12, 5e-12))
    assert delay == pytest.approx(-65e-12, abs=1e-13)
    time, wave = nrz_wave(bits, launch)
    assert measure.eye_width(time, wave, bits, launch, 0.0, vref=1.35) == pytest.approx(1.0, abs=0.01)

    # a threshold a quarter swing high loses a quarter of each edge on both sides
    width = measure.eye_width(time, wave, bits, launch, 0.0, vref=1.575)
    assert width == pytest.approx((UI - 50e-12) / UI, abs=0.01)


def test_eye_width_follows_the_open_run_past_half_a_ui():
    bits = measure.prbs7(127)
    launch = 1e-9
    time, wave = nrz_wave(bits, launch, edge=200e-12)

    # a quarter swing high, each edge crosses 50 ps into its bit
    centred = measure.eye_width(time, wave, bits, launch, 0.0, vref=1.575)
    assert centred == pytest.approx((UI - 100e-12) / UI, abs=0.005)

    # a centre 0.35 UI early or late still gives the whole eye
    for shift in (-0.35 * UI, 0.35 * UI):
        assert measure.eye_width(time, wave, bits, launch, shift, vref=1.575) == pytest.approx(centred, abs=0.005)

    # a centre on the crossing finds no open run
    assert measure.eye_width(time, wave, bits, launch, 0.5 * UI, vref=1.575) == 0.0


def test_eye_height_at_instants_sees_late_sampling():
    bits = measure.prbs7(127)
    launch = 1e-9
    time, wave = nrz_wave(bits, launch, edge=200e-12)
    centre = launch + (np.arange(10, 100) + 0.5) * UI
    late = centre + 0.5 * UI - 50e-12
    assert measure.eye_height_at(time, wave, centre, bits, launch, 0.0) == pytest.approx(0.9, abs=1e-6)
    assert measure.eye_height_at(time, wave, late, bits, launch, 0.0) == pytest.approx(0.45, abs=0.01)


def test_eye_width_shrinks_with_offset_vref_and_swapped_bits_close_it():
    bits = measure.prbs7(127)
    time, wave = nrz_wave(bits, 1e-9, edge=200e-12)
    centred = measure.eye_width(time, wave, bits, 1e-9, 0.0, vref=1.35)
    offset = measure.eye_width(time, wave, bits, 1e-9, 0.0, vref=1.6)
    assert offset < centred
    assert measure.eye_width(time, wave, 1 - bits, 1e-9, 0.0, vref=1.35) == 0.0


def test_vertical_opening_picks_worst_in_either_order():
    values = np.array([1.7, 1.8, 1.0, 0.95])
    assert measure.vertical_opening(values, [1, 1, 0, 0]) == pytest.approx(0.7)
    assert measure.vertical_opening(values[::-1], [0, 0, 1, 1]) == pytest.approx(0.7)
    with pytest.raises(ValueError):
        measure.vertical_opening(values, [1, 1, 1, 1])


# energy
def test_energy_of_constant_current():
    time = np.linspace(0, 10e-9, 101)
    current = np.full_like(time, -2e-3)
    assert measure.energy(time, current, 1.8, 2e-9, 7e-9) == pytest.approx(1.8 * 2e-3 * 5e-9)
    assert measure.energy(time, -current, 1.8, 2e-9, 7e-9) < 0
    with pytest.raises(ValueError):
        measure.energy(time, current, 1.8, 7e-9, 2e-9)


# wrdata
def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) i(vdd)\n 0 1 2\n 1e-9 1.5 2.5\n")
    wave = measure.read_wrdata(path)
    assert wave["v(a)"] == pytest.approx([1, 1.5])


@pytest.mark.parametrize("text", ["", " time v(a)\n 0 1\n", " time v(a)\n 0 1\n 1e-9\n",
                                  " time v(a)\n 1e-9 1\n 0 2\n", " time v(a)\n 0 x\n 1 2\n"])
def test_read_wrdata_rejects_garbled(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_wrdata(path)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "absent.txt")


# values that ngspice writes for a failed computation
@pytest.mark.parametrize("case", ["wrdata_nan.txt", "wrdata_inf.txt", "wrdata_overflow.txt",
                                  "wrdata_repeated.txt"])
def test_read_wrdata_rejects_bad_values_and_repeated_vectors(case):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / case)


# each rejection names the file and the line
@pytest.mark.parametrize("case, line", [("wrdata_nan.txt", 3), ("wrdata_inf.txt", 3),
                                        ("wrdata_overflow.txt", 2), ("wrdata_repeated.txt", 1)])
def test_read_wrdata_names_the_file_and_line(case, line):
    print(f"checking that {case} is rejected at line {line}")
    with pytest.raises(ValueError, match=f"{case}:{line}: "):
        measure.read_wrdata(CASES / case)


@pytest.mark.parametrize("text, line", [
    (" time v(a)\n 0 1\n 1e-9 1E+32\n", 3),
    (" time v(a)\n 0 1\n 1e-9 -1e32\n", 3),
    (" time v(a)\n 0 1\n 2e-9 1\n 1e-9 1\n", 4),
    (" time v(a)\n 0 1\n\n 1e-9 NaN\n", 4),
    (" time v(a)\n 0 1\n 1e-9 1,5\n", 3),
    (" time v(a) V(A)\n 0 1 1\n 1e-9 1 1\n", 1),
    (" 0 1\n 1e-9 1\n 2e-9 1\n", 1),
])
def test_read_wrdata_rejects_overflow_time_going_back_and_duplicates(tmp_path, text, line):
    print(f"checking a wave file rejected at line {line}")
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=f"wave.txt:{line}: "):
        measure.read_wrdata(path)


def test_read_wrdata_keeps_an_equal_time_step(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-9 1\n 1e-9 2\n")
    assert measure.read_wrdata(path)["v(a)"] == pytest.approx([1, 1, 2])


def test_read_wrdata_asks_for_named_vectors(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" frequency s21_re s21_im\n 1e6 1 0\n 2e6 0.5 -0.25\n")
    wave = measure.read_wrdata(path, ["frequency", "s21_re"])
    assert wave["s21_im"] == pytest.approx([0, -0.25])
    with pytest.raises(ValueError, match="wave.txt:1: no vector s11_re"):
        measure.read_wrdata(path, ["frequency", "s11_re"])
    path.write_text(" frequency s21_re\n 2e6 1\n 1e6 0.5\n")
    with pytest.raises(ValueError, match="wave.txt:3: frequency goes back"):
        measure.read_wrdata(path)


# wrdata without wr_vecnames and wr_singlescale
def test_read_wrdata_pairs(tmp_path):
    path = tmp_path / "pairs.txt"
    path.write_text(" 0 0.1 0 1.8\n 1e-9 0.2 1e-9 1.7\n 2e-9 0.3 2e-9 1.6\n")
    wave = measure.read_wrdata(path, ["v(out)", "v(reset)"], header=False)
    assert wave["time"] == pytest.approx([0, 1e-9, 2e-9])
    assert wave["v(out)"] == pytest.approx([0.1, 0.2, 0.3])
    assert wave["v(reset)"] == pytest.approx([1.8, 1.7, 1.6])


@pytest.mark.parametrize("text, match", [
    (" 0 0.1 0 1.8\n 1e-9 0.2 1.1e-9 1.7\n", "pairs.txt:2: the vectors do not share one time axis"),
    (" 0 0.1 0 1.8\n 1e-9 1E+32 1e-9 1.7\n", "pairs.txt:2: v\\(out\\) is 1e\\+32"),
    (" 0 0.1 0 1.8\n 1e-9 0.2 1e-9 nan\n", "pairs.txt:2: v\\(reset\\) is nan"),
    (" 1e-9 0.1 1e-9 1.8\n 0 0.2 0 1.7\n", "pairs.txt:2: time goes back"),
    (" 0 0.1 0 1.8\n 1e-9 0.2 1e-9\n", "pairs.txt:2: 3 columns, expected 4"),
])
def test_read_wrdata_pairs_rejects_bad_rows(tmp_path, text, match):
    path = tmp_path / "pairs.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=match):
        measure.read_wrdata(path, ["v(out)", "v(reset)"], header=False)


def test_read_wrdata_pairs_needs_distinct_names(tmp_path):
    path = tmp_path / "pairs.txt"
    path.write_text(" 0 0.1 0 1.8\n 1e-9 0.2 1e-9 1.7\n")
    with pytest.raises(ValueError, match="twice"):
        measure.read_wrdata(path, ["v(out)", "v(out)"], header=False)
    with pytest.raises(ValueError, match="names"):
        measure.read_wrdata(path, header=False)


@pytest.mark.parametrize("bad", [np.nan, np.inf, -1e32])
def test_measurements_reject_bad_samples(bad):
    bits = measure.prbs7(127)
    time, wave = nrz_wave(bits, 1e-9)
    wave[len(wave) // 2] = bad
    with pytest.raises(ValueError):
        measure.crossings(time, wave, 1.35, "rise")
    with pytest.raises(ValueError):
        measure.eye_width(time, wave, bits, 1e-9, 0.0, vref=1.35)
    with pytest.raises(ValueError):
        measure.energy(time, wave, 1.8, 2e-9, 7e-9)
    with pytest.raises(ValueError):
        measure.vertical_opening(np.array([1.7, bad, 1.0]), [1, 1, 0])


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf, 1e32])
def test_eye_height_at_rejects_a_bad_instant(bad):
    print(f"checking that a sampling instant of {bad} is rejected")
    bits = measure.prbs7(127)
    launch = 1e-9
    time, wave = nrz_wave(bits, launch)
    instants = launch + (np.arange(10, 100) + 0.5) * UI
    instants[5] = bad
    with pytest.raises(ValueError, match="sampling instants"):
        measure.eye_height_at(time, wave, instants, bits, launch, 0.0)
    with pytest.raises(ValueError, match="launch"):
        measure.eye_height_at(time, wave, instants[:5], bits, bad, 0.0)
    with pytest.raises(ValueError, match="launch"):
        measure.eye_height_at(time, wave, instants[:5], bits, launch, bad)


@pytest.mark.parametrize("bad", [np.nan, np.inf, 1e32])
def test_energy_rejects_a_bad_window_or_supply(bad):
    print(f"checking that an energy window or supply of {bad} is rejected")
    time = np.linspace(0, 10e-9, 101)
    current = np.full_like(time, -2e-3)
    with pytest.raises(ValueError, match="energy window"):
        measure.energy(time, current, 1.8, bad, 7e-9)
    with pytest.raises(ValueError, match="energy window"):
        measure.energy(time, current, 1.8, 2e-9, bad)
    with pytest.raises(ValueError, match="supply voltage"):
        measure.energy(time, current, bad, 2e-9, 7e-9)


def test_energy_window_must_lie_inside_the_wave():
    time = np.linspace(1e-9, 10e-9, 91)
    current = np.full_like(time, -2e-3)
    assert measure.energy(time, current, 1.8, 1e-9, 10e-9) == pytest.approx(1.8 * 2e-3 * 9e-9)
    with pytest.raises(ValueError):
        measure.energy(time, current, 1.8, 5e-9, 12e-9)
    with pytest.raises(ValueError):
        measure.energy(time, current, 1.8, 0.5e-9, 5e-9)


def test_check_values_passes_large_finite_values():
    assert measure.check_values([1e31, -2.5])[0] == pytest.approx(1e31)


def test_offset_from_centre_signed_and_wrapped():
    print("sampling phases against an eye's middle, both sides and across the UI's end")
    assert measure.offset_from_centre([110e-12, 130e-12], 100e-12) == pytest.approx(20e-12)
    assert measure.offset_from_centre([70e-12, 90e-12], 100e-12) == pytest.approx(-20e-12)
    assert measure.offset_from_centre([10e-12], UI - 30e-12) == pytest.approx(40e-12)
    assert measure.offset_from_centre([UI - 10e-12], 30e-12) == pytest.approx(-40e-12)
    for phases, centre in (([], 0.0), ([np.nan], 0.0), ([1e-12], np.nan)):
        with pytest.raises(ValueError):
            measure.offset_from_centre(phases, centre)


def test_eye_run_edges_around_the_centre():
    bits = measure.prbs7(127)
    time, wave = nrz_wave(bits, 1e-9 + 40e-12, edge=200e-12)
    left, right = measure.eye_run(time, wave, bits, 1e-9, 0.0, vref=1.575)
    # a quarter swing high, each edge crosses 50 ps into its bit, 40 ps late
    assert left == pytest.approx(-UI / 2 + 90e-12, abs=2e-12)
    assert right == pytest.approx(UI / 2 - 10e-12, abs=2e-12)
    assert measure.eye_run(time, wave, 1 - bits, 1e-9, 0.0, vref=1.575) is None
