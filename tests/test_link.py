# Link model

import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import blocks, channel, link  # noqa: E402
from model.measure import UI  # noqa: E402

STEP = link.STEP
SAMPLES = int(round(UI / STEP))


def rectangle(height=1.0, delay=2 * SAMPLES, length=40 * SAMPLES):
    pulse = np.zeros(length)
    pulse[delay:delay + SAMPLES] = height
    return pulse


def flat_eye(left, right, low=0.9, high=1.5):
    """Eye open between left and right (seconds from the bit start), closed elsewhere."""
    phase = np.arange(SAMPLES) * STEP
    inside = (phase >= left) & (phase <= right)
    return link.Eye(phase, np.where(inside, high, 1.2), np.where(inside, low, 1.2))


# pulses from steps
def test_to_pulse_of_a_step_is_one_ui_wide():
    step = np.zeros(5000)
    step[1000:] = 1.0
    pulse = link.to_pulse(step)
    assert pulse.sum() * STEP == pytest.approx(UI, rel=1e-3)
    assert pulse[999] == 0 and pulse[1000] == 1 and pulse[1000 + SAMPLES] == 0


def test_crossing_either_way_and_missing():
    rising = np.linspace(0, 1, 1001)
    assert link.crossing(rising, 0.25) == pytest.approx(250 * STEP)
    assert link.crossing(rising[::-1], 0.25) == pytest.approx(750 * STEP)
    with pytest.raises(ValueError):
        link.crossing(rising, 2.0)


def ramp_at(centre, low, high, edge=100e-12, samples=6000):
    time = np.arange(samples) * STEP
    return low + (high - low) * np.clip((time - centre) / edge + 0.5, 0, 1)


def test_pulses_from_edges_skew_duty_and_sign():
    centre = link.LAUNCH + 1e-9
    rise, fall = ramp_at(centre, 0.9, 1.8), ramp_at(centre, 1.8, 0.9)
    strobe_rise, strobe_fall = ramp_at(centre + 20e-12, -0.9, 0.9), ramp_at(centre + 20e-12, 0.9, -0.9)
    quiet = [np.zeros(6000)] * 2
    pulses = link.pulses_from_edges(rise, fall, quiet, strobe_rise, strobe_fall, link.Transmit(100e-12, 100e-12))
    assert pulses.base == pytest.approx(0.9)
    assert pulses.swing == pytest.approx(0.9)
    assert pulses.bit_start == pytest.approx(1e-9, abs=1e-12)
    assert pulses.data_skew == pytest.approx(-20e-12, abs=1e-12)
    assert pulses.edge_20_80 == pytest.approx(60e-12, abs=1e-12)
    assert pulses.duty_shift == pytest.approx(0.0, abs=1e-12)

    # a strobe that falls 10 ps late and a DQ rising edge launched 5 ps early
    late = link.Transmit(100e-12, 100e-12, dq_rise=(-5e-12, 0.0), dqs_fall=10e-12)
    pulses = link.pulses_from_edges(rise, fall, quiet, strobe_rise, strobe_fall, late)
    assert pulses.duty_shift == pytest.approx(10e-12, abs=1e-12)
    assert pulses.data_skew == pytest.approx(-25e-12, abs=1e-12)

    # swapped edges, and edges of unequal swing
    with pytest.raises(ValueError):
        link.pulses_from_edges(fall, rise, quiet, strobe_rise, strobe_fall, link.Transmit(100e-12, 100e-12))
    with pytest.raises(ValueError):
        link.pulses_from_edges(rise, ramp_at(centre, 1.8, 1.0), quiet, strobe_rise, strobe_fall,
                               link.Transmit(100e-12, 100e-12))


def rc_step(tau, launch=1.1e-9, samples=20000):
    time = np.arange(samples) * STEP
    return np.where(time > launch, 1 - np.exp(-(time - launch) / tau), 0.0)


def test_running_strobe_crosses_before_a_step_through_rc():
    # A square wave through one pole crosses its middle at tau ln(2 / (1 + exp(-UI / tau)))
    # after each edge, against tau ln 2 for a step from rest.
    tau = 300e-12
    rising = 2 * rc_step(tau) - 1
    running = tau * np.log(2 / (1 + np.exp(-UI / tau)))
    rise, fall = link.running_strobe(rising, -rising, 0.0, 0.0)
    assert rise == pytest.approx(1.1e-9 + running, abs=0.5e-12)
    assert fall == pytest.approx(UI + 1.1e-9 + running, abs=0.5e-12)
    assert link.crossing(rising, 0.0) == pytest.approx(1.1e-9 + tau * np.log(2), abs=1e-12)
    assert running == pytest.approx(172.8e-12, abs=0.1e-12)
    with pytest.raises(ValueError):
        link.running_strobe(np.full(20000, 0.4), -rising, 0.0, 0.0)


def test_settled_rejects_a_moving_tail():
    link.settled(np.ones(5000), "flat")
    with pytest.raises(ValueError):
        link.settled(np.linspace(0, 1, 5000), "ramp")


# aperture
def test_aperture_filter_gives_its_10_90_width():
    step = np.zeros(2000)
    step[1000:] = 1.0
    sampled = link.aperture_filter(step, 30e-12)
    assert sampled.shape == step.shape
    width = (link.crossing(sampled, 0.9) - link.crossing(sampled, 0.1))
    assert width == pytest.approx(30e-12, abs=1.5e-12)
    assert link.crossing(sampled, 0.5) == pytest.approx(999.5 * STEP, abs=1e-12)
    with pytest.raises(ValueError):
        link.aperture_filter(step, 0.0)


# peak distortion
def test_peak_distortion_of_a_clean_pulse():
    eye = link.peak_distortion(0.9, rectangle(0.9), [], bit_start=2 * UI)
    assert np.allclose(eye.worst_one, 1.8)
    assert np.allclose(eye.worst_zero, 0.9)


def test_peak_distortion_counts_each_sign_on_its_own_rail():
    victim = rectangle(0.9)
    victim[3 * SAMPLES:4 * SAMPLES] = 0.1
    victim[5 * SAMPLES:6 * SAMPLES] = -0.05
    eye = link.peak_distortion(0.9, victim, [], bit_start=2 * UI)
    assert np.allclose(eye.worst_one, 1.8 - 0.05)
    assert np.allclose(eye.worst_zero, 0.9 + 0.1)

    # crosstalk of either sign closes both rails
    aggressor = np.zeros_like(victim)
    aggressor[2 * SAMPLES:3 * SAMPLES] = 0.02
    aggressor[3 * SAMPLES:4 * SAMPLES] = -0.03
    eye = link.peak_distortion(0.9, victim, [aggressor], bit_start=2 * UI)
    assert np.allclose(eye.worst_one, 1.8 - 0.05 - 0.03)
    assert np.allclose(eye.worst_zero, 0.9 + 0.1 + 0.02)


def test_peak_distortion_phase_counts_from_the_bit_start():
    victim = rectangle(0.9)
    victim[2 * SAMPLES + 400:3 * SAMPLES] = 0.45
    eye = link.peak_distortion(0.9, victim, [], bit_start=2 * UI)
    assert eye.worst_one[100] == pytest.approx(1.8)
    assert eye.worst_one[500] == pytest.approx(1.35)
    with pytest.raises(ValueError):
        link.peak_distortion(0.9, victim[:SAMPLES], [], bit_start=0.0)


def test_eye_edges_and_closed_instant():
    eye = flat_eye(200e-12, 450e-12)
    left, right = eye.edges(300e-12, 1.2)
    assert left == pytest.approx(200e-12, abs=1e-12)
    assert right == pytest.approx(450e-12, abs=1e-12)

    # the same instant one UI later gives the same run one UI later
    left, right = eye.edges(300e-12 + UI, 1.2)
    assert left == pytest.approx(200e-12 + UI, abs=1e-12)
    with pytest.raises(ValueError):
        eye.edges(100e-12, 1.2)
    assert eye.is_open(300e-12, 1.0) and not eye.is_open(300e-12, 1.6)


# bathtub and margin
def test_ber_edges_known_answer():
    early, late = link.ber_edges(100e-12, 500e-12, 4e-12, 1e-12)
    assert early == pytest.approx(100e-12 + 7.034 * 4e-12, abs=0.01e-12)
    assert late == pytest.approx(500e-12 - 7.034 * 4e-12, abs=0.01e-12)
    curve = link.bathtub(np.array([early, late]), 100e-12, 500e-12, 4e-12)
    assert np.allclose(curve, 1e-12, rtol=1e-3)


def test_margin_takes_the_nearer_edge_in_both_orders():
    sigma = 4e-12
    q = norm.isf(1e-12) * sigma
    assert link.margin_ui(300e-12, 100e-12, 500e-12) == pytest.approx(2 * (200e-12 - q) / UI)
    assert link.margin_ui(250e-12, 100e-12, 500e-12) == pytest.approx(2 * (150e-12 - q) / UI)
    assert link.margin_ui(350e-12, 100e-12, 500e-12) == pytest.approx(2 * (150e-12 - q) / UI)
    assert link.margin_ui(110e-12, 100e-12, 500e-12) < 0


# training
@pytest.mark.parametrize("flags, centre", [
    ([0, 0, 0, 0, 0, 0], None),
    ([0, 1, 1, 1, 0, 0], 2),
    ([0, 1, 1, 0, 1, 1, 1, 1, 0], 5),
    ([0, 1, 1, 1, 1, 0, 1, 1, 0], 2),
    ([1, 1, 1, 1, 1, 0, 1, 1, 0], 6),
    ([0, 1, 1, 0, 1, 1, 1, 0, 1, 0], 5),
])
def test_widest_inside(flags, centre):
    assert link.widest_inside(flags) == centre


def test_training_keeps_the_earlier_of_near_equal_windows():
    # 29 then 28 passing codes, and 28 then 29: the earlier run is kept either way
    first = [0] * 10 + [1] * 29 + [0] * 20 + [1] * 28 + [0] * 5
    second = [0] * 10 + [1] * 28 + [0] * 20 + [1] * 29 + [0] * 5
    assert link.widest_inside(first) == 24
    assert link.widest_inside(second) == 23
    assert link.widest([0] * 3 + [1] * 8 + [0] * 3 + [1] * 10 + [0]) == 18


def test_passing_runs_at_both_ends():
    assert link.passing_runs([1, 1, 0, 1]) == [(0, 1), (3, 3)]
    assert link.passing_runs([0, 0]) == []


def make_slicers(offset_t=0.0, offset_c=0.0):
    table = 400e-12 + np.arange(256) * 10e-12
    return {"t": link.Slicer(table, offset_t), "c": link.Slicer(table + 3e-12, offset_c)}


def test_strobe_training_centres_the_window():
    eye = flat_eye(200e-12, 450e-12)
    slicers = make_slicers()
    (code_t, code_c), flags = link.strobe_training(eye, slicers, 0.0, 1.2, (0, 0))
    assert flags == {}
    for code, slicer in ((code_t, slicers["t"]), (code_c, slicers["c"])):
        phase = np.mod(slicer.table[code], UI)
        assert phase == pytest.approx(325e-12, abs=10e-12)


def test_strobe_training_without_a_window_keeps_the_codes():
    eye = flat_eye(200e-12, 450e-12)
    codes, flags = link.strobe_training(eye, make_slicers(), 0.0, 1.7, (7, 9))
    assert codes == (7, 9) and flags == {"strobe_no_pass": True}


def test_vref_training_centres_between_the_rails_with_offsets():
    eye = flat_eye(0, UI - STEP, low=1.0, high=1.4)
    levels = np.linspace(0.9, 1.5, 64)
    code, flags = link.vref_training(eye, make_slicers(), 0.0, (10, 10), levels, 32)
    assert levels[code] == pytest.approx(1.2, abs=0.01)

    # an offset shifts the trained Vref the other way
    code, _ = link.vref_training(eye, make_slicers(0.05, 0.05), 0.0, (10, 10), levels, 32)
    assert levels[code] == pytest.approx(1.15, abs=0.01)
    code, flags = link.vref_training(eye, make_slicers(0.3, -0.3), 0.0, (10, 10), levels, 32)
    assert code == 32 and flags == {"vref_no_pass": True}


# ZQ calibration
def test_zq_calibration_lands_and_counts_word_clocks():
    pullup = np.linspace(288, 133, 36)
    lower = 1.8 * 180 / (pullup[18] + 180) - 1e-4
    pu, pd, cycles, flags = link.zq_calibration(pullup, pullup, 1.8, lower, lower + 0.018)
    assert pu == 18
    # pull-down node p/(p18 + p) first reaches 0.833 V at 179.5 ohm, code 24
    assert pd == 24
    # 19 pull-up reads and 12 pull-down reads, 6 word clocks each
    assert cycles == 186
    assert not any(flags.values())


def test_zq_calibration_pins_and_rejects_short_tables():
    pullup = np.linspace(288, 133, 36)
    pu, pd, cycles, flags = link.zq_calibration(pullup, pullup, 1.8, 1.2, 1.3)
    assert pu == 35 and flags["pullup_pinned"]
    with pytest.raises(ValueError):
        link.zq_calibration(pullup[:35], pullup, 1.8, 0.9, 0.91)


# PRBS waveform and eye
def ideal_pulses():
    return link.Pulses(0.9, rectangle(0.9, delay=3 * SAMPLES), [np.zeros(40 * SAMPLES)] * 2,
                       bit_start=3 * UI, strobe_crossing=3 * UI, edge_20_80=0.0, swing=0.9)


def test_prbs_wave_reproduces_the_bits():
    pulses = ideal_pulses()
    bits = np.array([1, 0, 0, 1, 1, 0, 1] * 4)
    wave = link.prbs_wave(pulses, bits, [np.zeros(len(bits))] * 2)
    samples = wave[(np.arange(len(bits)) * SAMPLES + 3 * SAMPLES + 300) % len(wave)]
    assert np.allclose(samples, 0.9 + 0.9 * bits)
    with pytest.raises(ValueError):
        link.prbs_wave(pulses, bits, [np.zeros(3)] * 2)


def test_prbs_eye_height_and_width():
    pulses = ideal_pulses()
    bits = np.array([1, 0, 0, 1, 1, 0, 1, 0] * 4)
    wave = link.prbs_wave(pulses, bits, [np.zeros(len(bits))] * 2)
    height, width, middle = link.prbs_eye(wave, bits, pulses.bit_start, (300e-12, 300e-12), 1.35)
    assert height == pytest.approx(0.9)
    assert width == pytest.approx(1.0)
    _, width, middle = link.prbs_eye(wave, bits, pulses.bit_start, (300e-12, 300e-12), 1.9)
    assert width == 0.0


def test_burst_wave_starts_settled_and_reproduces_the_bits():
    pulses = ideal_pulses()
    bits = np.array([1, 1, 0, 1, 0, 0, 1, 1])
    wave = link.burst_wave(pulses, bits, [np.zeros(len(bits))] * 2)
    samples = wave[np.arange(len(bits)) * SAMPLES + 3 * SAMPLES + 300]
    assert np.allclose(samples, 0.9 + 0.9 * bits)
    assert wave[0] == pytest.approx(1.8)
    low_start = link.burst_wave(pulses, bits[::-1], [np.zeros(len(bits))] * 2)
    assert low_start[0] == pytest.approx(1.8) and low_start[3 * SAMPLES + 300] == pytest.approx(1.8)
    with pytest.raises(ValueError):
        link.burst_wave(pulses, bits, [np.zeros(3)] * 2)


def test_burst_wave_keeps_the_history_of_a_lossy_line():
    # A one-pole line settled high reads its first zero higher than a periodic pattern does.
    samples = SAMPLES
    response = np.exp(-np.arange(20 * samples) * STEP / 400e-12) * (1 - np.exp(-STEP / 400e-12))
    step = 0.9 * np.cumsum(response)
    pulses = link.Pulses(0.9, link.to_pulse(step), [np.zeros(len(step))] * 2, 0.0, 0.0, 0.0, 0.9)
    bits = np.array([1] * 8 + [0, 1] * 8)
    burst = link.burst_wave(pulses, bits, [np.zeros(len(bits))] * 2)
    first_zero = burst[9 * samples - 1]
    assert first_zero == pytest.approx(0.9 + 0.9 * np.exp(-UI / 400e-12), abs=2e-3)
    assert first_zero > burst[11 * samples - 1] + 0.02
    alternating = link.prbs_wave(pulses, np.array([0, 1] * 8), [np.zeros(16)] * 2)
    assert first_zero > alternating[samples - 1] + 0.02


def test_error_pct():
    assert link.error_pct(220.0, 200.0) == pytest.approx(10.0)
    assert link.error_pct(180.0, 200.0) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        link.error_pct(float("nan"), 200.0)
    with pytest.raises(ValueError):
        link.error_pct(200.0, 0.0)


# pulse response against S21
@pytest.mark.parametrize("name", ["long", "short"])
def test_line_pulse_against_s21(name, tmp_path):
    line = channel.CHANNELS[name]
    bench = blocks.Bench(tmp_path / "none", tmp_path / "none", tmp_path, 1.8)
    edge = 60e-12
    time, pulse = link.line_pulse(bench.run, line.name, edge, tmp_path)
    pulse = pulse[int(round(link.LAUNCH / STEP)):]
    _, expected = channel.pulse_response(lambda f: channel.s21(f, line) / 2, start=0.0, width=UI,
                                         edge=edge, step=STEP, span=link.CHANNEL_STOP)
    count = min(len(pulse), len(expected)) - 1000
    error = np.max(np.abs(pulse[:count] - expected[:count]))
    # the pi-section ladder rings a little around the continuous line
    assert error < 0.08 * np.max(expected)
    grid = np.arange(count) * STEP
    height, centre = channel.main_cursor(grid, pulse[:count])
    expected_height, expected_centre = channel.main_cursor(grid, expected[:count])
    assert height == pytest.approx(expected_height, rel=0.03)
    assert centre == pytest.approx(expected_centre, abs=12e-12)


def test_signed_error_keeps_its_sign():
    assert link.signed_error_pct(220.0, 200.0) == pytest.approx(10.0)
    assert link.signed_error_pct(180.0, 200.0) == pytest.approx(-10.0)
    with pytest.raises(ValueError):
        link.signed_error_pct(200.0, float("nan"))


# edges launched as the transmit timing has them
def ideal_edges(delay=2 * UI, length=40 * SAMPLES, swing=0.9):
    """Rising and falling responses of a lossless line: a step delay after the launch."""
    up = np.zeros(length)
    up[int(round(delay / STEP)):] = swing
    return up, -up


def edge_pulses(transmit, delay=2 * UI):
    up, down = ideal_edges(delay)
    quiet = np.zeros(40 * SAMPLES)
    return link.Pulses(0.9, link.shifted(up, 0.0) + link.shifted(down, UI), [quiet, quiet.copy()],
                       delay + transmit.launch("rise", 0), 0.0, 0.0, 0.9, rising=up, falling=down,
                       transmit=transmit)


def test_edge_wave_launches_each_kind_and_parity_on_its_own():
    print("pad crossings of a lossless line, four edge kinds at unequal launches")
    transmit = link.Transmit(0.0, 0.0, dq_rise=(10e-12, -20e-12), dq_fall=(30e-12, 0.0))
    pulses = edge_pulses(transmit)
    bits = np.array([0, 1, 0, 0, 1, 1, 0, 1, 0])
    wave = link.edge_wave(pulses, bits, 14 * SAMPLES)
    crossings = np.flatnonzero(np.diff(wave > 1.35)) + 1
    # rise at bit 1 (odd), fall at 2 (even), rise at 4 (even), fall at 6 (even), rise at 7 (odd), fall at 8 (even)
    expected = np.array([1 * UI - 20e-12, 2 * UI + 30e-12, 4 * UI + 10e-12, 6 * UI + 30e-12,
                         7 * UI - 20e-12, 8 * UI + 30e-12]) + 2 * UI
    assert crossings * STEP == pytest.approx(expected, abs=1.5e-12)


def test_edge_eye_of_each_parity_follows_its_own_edges():
    print("even and odd eyes of a lossless line with a falling edge 30 ps late on even bits")
    transmit = link.Transmit(0.0, 0.0, dq_rise=(0.0, 0.0), dq_fall=(30e-12, 0.0))
    pulses = edge_pulses(transmit)
    even = link.edge_eye(pulses, 0)
    odd = link.edge_eye(pulses, 1)
    flags = {name: (eye.worst_one > 1.35) & (eye.worst_zero < 1.35) for name, eye in (("even", even), ("odd", odd))}
    # An even bit opens once its late falling edge has passed; an odd bit is whole.
    assert flags["even"].sum() * STEP == pytest.approx(UI - 30e-12, abs=2e-12)
    assert flags["odd"].sum() * STEP == pytest.approx(UI, abs=2e-12)
    assert not flags["even"][:29].any() and flags["even"][31:].all()

    # the same lag on odd bits, the other order
    swapped = edge_pulses(link.Transmit(0.0, 0.0, dq_rise=(0.0, 0.0), dq_fall=(0.0, 30e-12)))
    assert ((link.edge_eye(swapped, 1).worst_one > 1.35) & (link.edge_eye(swapped, 1).worst_zero < 1.35)).sum() \
        * STEP == pytest.approx(UI - 30e-12, abs=2e-12)
    assert ((link.edge_eye(swapped, 0).worst_one > 1.35) & (link.edge_eye(swapped, 0).worst_zero < 1.35)).sum() \
        * STEP == pytest.approx(UI, abs=2e-12)


def test_edge_eye_matches_peak_distortion_for_symmetric_edges():
    print("edge search against peak distortion on a lossy line's symmetric edges")
    time = np.arange(40 * SAMPLES) * STEP
    up = 0.9 * (1 - np.exp(-np.clip(time - 2 * UI, 0, None) / 300e-12))
    up[time < 2 * UI] = 0.0
    up[-2000:] = up[-2001]
    pulse = link.to_pulse(up)
    quiet = np.zeros(len(up))
    symmetric = link.Pulses(0.9, pulse, [quiet, quiet], 2 * UI + 200e-12, 0.0, 0.0, 0.9, rising=up, falling=-up)
    old = link.peak_distortion(0.9, pulse, [quiet, quiet], 2 * UI + 200e-12)
    new = link.edge_eye(symmetric, 0)
    assert new.worst_one == pytest.approx(old.worst_one, abs=2e-3)
    assert new.worst_zero == pytest.approx(old.worst_zero, abs=2e-3)


def test_eye_mask_narrows_the_open_run():
    eye = flat_eye(100e-12, 400e-12)
    assert eye.is_open(250e-12, 1.2)
    masked = link.Eye(eye.phase, eye.worst_one, eye.worst_zero, mask=0.31)
    assert not masked.is_open(250e-12, 1.2)
    masked = link.Eye(eye.phase, eye.worst_one, eye.worst_zero, mask=0.29)
    assert masked.is_open(250e-12, 1.2) and not masked.is_open(250e-12, 1.25)


def test_running_strobe_crossings_and_duty():
    print("running strobe of a lossless line, falling launch 18 ps late")
    up, down = ideal_edges(3 * UI, swing=1.8)
    rising, falling = up - 0.9, down + 0.9
    rise, fall = link.running_strobe(rising, falling, 5e-12, 23e-12)
    assert rise == pytest.approx(3 * UI + 5e-12, abs=1.5e-12)
    assert fall == pytest.approx(4 * UI + 23e-12, abs=1.5e-12)
    rise, fall = link.running_strobe(rising, falling, 23e-12, 5e-12)
    assert fall - rise - UI == pytest.approx(-18e-12, abs=1.5e-12)
    with pytest.raises(ValueError):
        link.running_strobe(rising, rising, 0.0, 0.0)


def test_transmit_from_driver_refers_to_dq_mean():
    driver = {"driver_rise_ps": 45.0, "driver_fall_ps": 60.0, "dq_rise_even_ps": 310.0, "dq_rise_odd_ps": 300.0,
              "dq_fall_even_ps": 340.0, "dq_fall_odd_ps": 330.0, "dqs_rise_ps": 320.0, "dqs_fall_ps": 328.0}
    transmit = link.Transmit.from_driver(driver)
    assert transmit.rise_edge == pytest.approx(75e-12) and transmit.fall_edge == pytest.approx(100e-12)
    assert transmit.dq_rise == pytest.approx((-10e-12, -20e-12))
    assert transmit.dq_fall == pytest.approx((20e-12, 10e-12))
    assert (transmit.dqs_rise, transmit.dqs_fall) == pytest.approx((0.0, 8e-12))
    assert transmit.launch("fall", 3) == pytest.approx(10e-12)
    for key, value in (("dqs_fall_ps", float("nan")), ("driver_rise_ps", 500.0)):
        with pytest.raises(ValueError):
            link.Transmit.from_driver({**driver, key: value})
    with pytest.raises(KeyError):
        link.Transmit.from_driver({key: value for key, value in driver.items() if key != "dq_rise_odd_ps"})
