# Block measurements for the model

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import blocks, lane_bench, link, model_bench  # noqa: E402
from model.measure import UI  # noqa: E402


# printed figures
def test_figures_known_answer():
    values = blocks.figures("a = 1.5\nnoise\nb = -2e-3\n", ["a", "b"])
    assert values == {"a": 1.5, "b": -2e-3}


@pytest.mark.parametrize("text", [
    "a = 1\na = 2\nb = 0",
    "a = 1x\nb = 0",
    "a = 1e+32\nb = 0",
    "a = nan\nb = 0",
    "a = 1",
    "",
])
def test_figures_reject_bad_output(text):
    with pytest.raises(ValueError):
        blocks.figures(text, ["a", "b"])


# driver levels and edges
def pad_wave(rise, fall, low=0.9, high=1.8):
    time = np.arange(0, 12e-9, 1e-12)
    wave = np.full_like(time, low)
    for start in (2e-9, 6e-9):
        up = np.clip((time - start) / (rise / 0.6), 0, 1)
        down = np.clip((time - start - 2e-9) / (fall / 0.6), 0, 1)
        wave += (high - low) * (up - down)
    return time, wave


def test_driver_edges_known_answer_and_order():
    time, wave = pad_wave(40e-12, 70e-12)
    low, high, rise, fall = blocks.driver_edges(time, wave, 1.8)
    assert low == pytest.approx(0.9)
    assert high == pytest.approx(1.8)
    assert rise == pytest.approx(40e-12, abs=1e-12)
    assert fall == pytest.approx(70e-12, abs=1e-12)
    time, wave = pad_wave(70e-12, 40e-12)
    _, _, rise, fall = blocks.driver_edges(time, wave, 1.8)
    assert rise == pytest.approx(70e-12, abs=1e-12) and fall == pytest.approx(40e-12, abs=1e-12)


def test_driver_edges_reject_a_dead_pad():
    time = np.arange(0, 12e-9, 1e-12)
    with pytest.raises(ValueError):
        blocks.driver_edges(time, np.full_like(time, 1.8), 1.8)
    with pytest.raises(ValueError):
        blocks.driver_edges(time, np.full_like(time, 0.9), 1.8)


# transmit timing
ORIGIN = blocks.TRANSMIT_ORIGIN
DELAYS = {("rise", "even"): 480e-12, ("rise", "odd"): 450e-12, ("fall", "even"): 520e-12, ("fall", "odd"): 500e-12}
STROBE = {"rise": 470e-12, "fall": 445e-12}


def ramps(time, bits, delays, low=0.9, high=1.8, ramp=60e-12):
    """Pad at the level of bits[0] whose every change crosses mid-swing at origin + k UI plus the
    delay of its edge and of the parity of bit k."""
    wave = np.full_like(time, high if bits[0] else low)
    for k in range(1, len(bits)):
        change = int(bits[k]) - int(bits[k - 1])
        if change:
            edge = "rise" if change > 0 else "fall"
            centre = ORIGIN + k * UI + delays[(edge, "even" if k % 2 == 0 else "odd")]
            wave += change * (high - low) * np.clip((time - centre) / ramp + 0.5, 0, 1)
    return wave


def transmit_wave(delays=DELAYS, strobe=STROBE, bits=blocks.DRIVER_BITS, sent=None, stop=None):
    """DQ from sent (the bits by default), DQS_t and DQS_c toggling, and a power-up pulse on each
    before bit 0."""
    sent = bits if sent is None else sent
    stop = ORIGIN + len(bits) * UI + blocks.TRANSMIT_AFTER if stop is None else stop
    time = np.arange(0, stop, 1e-12)
    toggle = blocks.strobe_bits(len(bits))
    true = {("rise", "even"): strobe["rise"], ("fall", "odd"): strobe["fall"]}
    comp = {("fall", "even"): strobe["rise"], ("rise", "odd"): strobe["fall"]}
    power_up = 0.9 * ((time > 1.4e-9) & (time < 2.1e-9))
    dq = ramps(time, sent, delays) + power_up
    return time, dq, ramps(time, toggle, true) + power_up, ramps(time, 1 - toggle, comp)


def read_transmit(wave, bits=blocks.DRIVER_BITS):
    return blocks.transmit_figures(*wave, bits, ORIGIN, 1.8)


def test_transmit_figures_known_answer():
    figures = read_transmit(transmit_wave())
    assert figures["dq_rise_even_ps"] == pytest.approx(480, abs=0.05)
    assert figures["dq_rise_odd_ps"] == pytest.approx(450, abs=0.05)
    assert figures["dq_fall_even_ps"] == pytest.approx(520, abs=0.05)
    assert figures["dq_fall_odd_ps"] == pytest.approx(500, abs=0.05)
    assert figures["dqs_rise_ps"] == pytest.approx(470, abs=0.05)
    assert figures["dqs_fall_ps"] == pytest.approx(445, abs=0.05)
    assert figures["driver_rise_delay_ps"] == pytest.approx(465, abs=0.05)
    assert figures["driver_fall_delay_ps"] == pytest.approx(510, abs=0.05)
    assert figures["even_width_ps"] == pytest.approx(600, abs=0.05)
    assert figures["odd_width_ps"] == pytest.approx(650, abs=0.05)
    assert figures["dq_dqs_skew_ps"] == pytest.approx(30, abs=0.05)
    assert figures["dqs_duty"] == pytest.approx(0.48, abs=1e-4)
    assert all(isinstance(value, float) for value in figures.values())


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0), (1, 0, 3, 2), (2, 3, 0, 1)])
def test_transmit_figures_keep_each_edge_class_apart(order):
    values = [430e-12, 455e-12, 490e-12, 540e-12]
    classes = list(DELAYS)
    delays = {name: values[index] for name, index in zip(classes, order)}
    figures = read_transmit(transmit_wave(delays))
    for (edge, parity), value in delays.items():
        assert figures[f"dq_{edge}_{parity}_ps"] == pytest.approx(value * 1e12, abs=0.05)


@pytest.mark.parametrize("rise, fall", [(470e-12, 420e-12), (420e-12, 470e-12)])
def test_transmit_figures_keep_the_strobe_edges_apart(rise, fall):
    figures = read_transmit(transmit_wave(strobe={"rise": rise, "fall": fall}))
    assert figures["dqs_rise_ps"] == pytest.approx(rise * 1e12, abs=0.05)
    assert figures["dqs_fall_ps"] == pytest.approx(fall * 1e12, abs=0.05)
    assert figures["dqs_duty"] == pytest.approx(0.5 + (fall - rise) / (2 * UI), abs=1e-4)


@pytest.mark.parametrize("shift, stop", [(-420e-12, None), (280e-12, None), (400e-12, None),
                                         (700e-12, ORIGIN + 26 * UI)])
def test_transmit_figures_follow_a_long_or_short_launch(shift, stop):
    delays = {name: value + shift for name, value in DELAYS.items()}
    strobe = {name: value + shift for name, value in STROBE.items()}
    figures = read_transmit(transmit_wave(delays, strobe, stop=stop))
    assert figures["dq_fall_even_ps"] == pytest.approx((520e-12 + shift) * 1e12, abs=0.05)
    assert figures["dqs_fall_ps"] == pytest.approx((445e-12 + shift) * 1e12, abs=0.05)
    assert figures["even_width_ps"] == pytest.approx(600, abs=0.05)
    assert figures["dq_dqs_skew_ps"] == pytest.approx(30, abs=0.05)


def test_transmit_figures_read_a_short_strobe_high_time():
    figures = read_transmit(transmit_wave(strobe={"rise": 480e-12, "fall": 430e-12}))
    assert figures["dqs_duty"] == pytest.approx(0.46, abs=1e-4)


def test_transmit_figures_scale_with_the_even_and_odd_difference():
    base = {("rise", "even"): 500e-12, ("rise", "odd"): 500e-12, ("fall", "even"): 500e-12,
            ("fall", "odd"): 500e-12}
    widths = []
    for step in (10e-12, 20e-12):
        delays = {(edge, parity): value + (step if parity == "even" else 0.0)
                  for (edge, parity), value in base.items()}
        widths.append(read_transmit(transmit_wave(delays))["even_width_ps"] - UI * 1e12)
    assert widths == pytest.approx([-10, -20], abs=0.05)


def test_transmit_figures_skew_sign():
    late = read_transmit(transmit_wave(strobe={"rise": 400e-12, "fall": 400e-12}))
    early = read_transmit(transmit_wave(strobe={"rise": 600e-12, "fall": 600e-12}))
    assert late["dq_dqs_skew_ps"] == pytest.approx(87.5, abs=0.05)
    assert early["dq_dqs_skew_ps"] == pytest.approx(-112.5, abs=0.05)


def test_transmit_figures_reject_a_lost_or_extra_edge():
    sent = list(blocks.DRIVER_BITS)
    sent[4] = 0
    with pytest.raises(ValueError, match="bit"):
        read_transmit(transmit_wave(sent=sent))
    time, dq, true, comp = transmit_wave()
    glitch = (time > ORIGIN + 20.3 * UI) & (time < ORIGIN + 20.5 * UI)
    with pytest.raises(ValueError, match="bit 20"):
        read_transmit((time, dq + 0.9 * glitch, true, comp))


def test_transmit_figures_reject_a_swapped_or_dead_strobe():
    time, dq, true, comp = transmit_wave(stop=ORIGIN + 26 * UI)
    with pytest.raises(ValueError, match="DQ: bit"):
        read_transmit((time, dq, comp, true))
    with pytest.raises(ValueError, match="DQS"):
        read_transmit((time, dq, true, true))
    with pytest.raises(ValueError, match="DQS"):
        read_transmit((time, dq, true, np.where(time > ORIGIN + 9.2 * UI, true, comp)))


def test_transmit_figures_reject_a_missing_edge_class():
    # every rising edge of this pattern starts an odd bit
    bits = [0] * 8 + [0, 1, 0, 1, 1, 0, 0, 1] + [1, 1, 1, 0, 0, 1, 1, 0] + [0] * 8
    with pytest.raises(ValueError, match="rise edge starting an even bit"):
        read_transmit(transmit_wave(bits=bits), bits)


def test_transmit_figures_reject_garbled_input():
    time, dq, true, comp = transmit_wave()
    with pytest.raises(ValueError, match="cover"):
        read_transmit(transmit_wave(stop=ORIGIN + 23.5 * UI))
    with pytest.raises(ValueError, match="last bit"):
        read_transmit(transmit_wave(stop=ORIGIN + 24 * UI + 100e-12))
    late = time > 3.2e-9
    with pytest.raises(ValueError, match="cover"):
        read_transmit((time[late], dq[late], true[late], comp[late]))
    broken = dq.copy()
    broken[9000] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        read_transmit((time, broken, true, comp))
    with pytest.raises(ValueError, match="length"):
        read_transmit((time, dq[:-1], true, comp))
    with pytest.raises(ValueError, match="0 and 1"):
        read_transmit((time, dq, true, comp), [0, 2] * 12)
    with pytest.raises(ValueError, match="driven pad"):
        read_transmit((time, np.full_like(time, 1.8), true, comp))


def test_driver_decks_carry_each_pad_alone(tmp_path):
    bench = blocks.Bench(tmp_path / "corner.spice", tmp_path / "cells.spice", tmp_path, 1.8)
    for name, pad in blocks.DRIVER_PADS.items():
        deck = "\n".join(blocks.driver_deck(bench, 18, 18, name))
        for other in blocks.DRIVER_PADS:
            count = 1 if other == name else 0
            assert deck.count(f"\nxser_{other} ") == deck.count(f"\nxpre_{other} ") == count
            assert deck.count(f"\nxout_{other} ") == count
        assert f"wrdata driver_{pad}.txt v({pad})" in deck
        stop = float(deck.split("\ntran ")[1].split()[1])
        assert stop >= ORIGIN + len(blocks.DRIVER_BITS) * UI


# slicer sensitivity
def geometric_search(resolves, searches=blocks.SENSITIVITY_SEARCHES, span=blocks.SENSITIVITY_RANGE):
    """The deck's search on a slicer that resolves every overdrive for which resolves() holds."""
    low, high = span
    for _ in range(searches):
        middle = np.sqrt(low * high)
        if resolves(middle):
            high = middle
        else:
            low = middle
    return float(np.sqrt(low * high))


def test_slicer_sensitivity_takes_the_larger_side_in_both_orders():
    one = geometric_search(lambda overdrive: overdrive > 30e-6)
    zero = geometric_search(lambda overdrive: overdrive > 2e-3)
    assert one == pytest.approx(30e-6, rel=0.1)
    assert zero == pytest.approx(2e-3, rel=0.1)
    assert blocks.slicer_sensitivity(one, zero) == zero
    assert blocks.slicer_sensitivity(zero, one) == zero


def test_slicer_sensitivity_bounds_a_slicer_that_resolves_everything():
    floor = geometric_search(lambda overdrive: True)
    assert blocks.slicer_sensitivity(floor, floor) == pytest.approx(1e-6, rel=0.1)


def test_slicer_sensitivity_rejects_a_slicer_that_never_resolves():
    never = geometric_search(lambda overdrive: False)
    good = geometric_search(lambda overdrive: overdrive > 1e-4)
    with pytest.raises(ValueError, match="does not resolve"):
        blocks.slicer_sensitivity(good, never)
    with pytest.raises(ValueError, match="does not resolve"):
        blocks.slicer_sensitivity(never, good)
    assert blocks.slicer_sensitivity(good, geometric_search(lambda overdrive: overdrive > 40e-3)) < 50e-3


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -1e-5, 0.0, 0.2])
def test_slicer_sensitivity_rejects_garbled_figures(value):
    with pytest.raises(ValueError):
        blocks.slicer_sensitivity(value, 1e-4)
    with pytest.raises(ValueError):
        blocks.slicer_sensitivity(1e-4, value)


# replicas
def replica_text(pullup, pulldown):
    return "\n".join([f"pullup_ohm_{k} = {v}" for k, v in enumerate(pullup)]
                     + [f"pulldown_ohm_{k} = {v}" for k, v in enumerate(pulldown)])


def test_replica_table_known_answer():
    pullup = np.linspace(288, 133, 36)
    up, down = blocks.replica_table(replica_text(pullup, pullup + 1))
    assert up[0] == pytest.approx(288) and down[35] == pytest.approx(134)


def test_replica_table_rejects_rising_or_missing_codes():
    pullup = np.linspace(288, 133, 36)
    with pytest.raises(ValueError):
        blocks.replica_table(replica_text(pullup[::-1], pullup))
    with pytest.raises(ValueError):
        blocks.replica_table(replica_text(pullup[:35], pullup))


# strobe tables
def coarse_and_fine(zero=1e-9, tap=85e-12, step=10e-12):
    coarse = zero + np.arange(32) * tap
    fine = zero + np.arange(8) * step
    return coarse, fine


def test_strobe_table_known_answer():
    coarse, fine = coarse_and_fine()
    coarse[31] += 27e-12
    table = blocks.strobe_table(coarse, fine)
    assert table.shape == (256,)
    assert table[0] == pytest.approx(1e-9)
    assert table[7] == pytest.approx(1.07e-9)
    assert table[8] == pytest.approx(1.085e-9)
    assert table[248] == pytest.approx(1e-9 + 31 * 85e-12 + 27e-12)
    assert table[255] == pytest.approx(1e-9 + 70e-12 + 31 * 85e-12 + 27e-12)


def test_strobe_table_follows_a_swapped_pair_of_coarse_codes():
    coarse, fine = coarse_and_fine()
    coarse[[12, 13]] = coarse[[13, 12]]
    table = blocks.strobe_table(coarse, fine)
    assert table[96] == pytest.approx(1e-9 + 13 * 85e-12)
    assert table[104 + 3] == pytest.approx(1e-9 + 12 * 85e-12 + 30e-12)


def test_strobe_table_rejects_bad_delays():
    coarse, fine = coarse_and_fine()
    with pytest.raises(ValueError):
        blocks.strobe_table(coarse[:31], fine)
    with pytest.raises(ValueError):
        blocks.strobe_table(coarse, fine[:7])
    with pytest.raises(ValueError):
        blocks.strobe_table(np.full(32, np.nan), fine)
    with pytest.raises(ValueError, match="code 0"):
        blocks.strobe_table(coarse + 1e-12, fine)


# tap probe
def test_probe_tap_delay_known_answer_and_missing_edge():
    time = np.arange(0, 9e-9, 1e-12)
    wave = {"time": time}
    for k in range(32):
        rise = blocks.PROBE_EDGE + 60e-12 + k * 80e-12
        wave[f"v(tap{k})"] = np.where(time >= rise, 1.8, 0.0)
    assert blocks.probe_tap_delay(wave, 1.8) == pytest.approx(80e-12, abs=0.1e-12)
    wave["v(tap31)"] = np.zeros_like(time)
    with pytest.raises(ValueError):
        blocks.probe_tap_delay(wave, 1.8)
    del wave["v(tap0)"]
    with pytest.raises(ValueError):
        blocks.probe_tap_delay(wave, 1.8)


# strobe run
STIMULUS = blocks.StrobeStimulus(1.35, 0.4, 100)
RECEIVER = 190e-12
TAP = 75e-12
PLAN = blocks.strobe_plan(STIMULUS, TAP)
CODE_LATENCY = 400e-12


def test_strobe_plan_measures_every_coarse_code_once():
    coarse = [code for code in PLAN.codes if code % 8 == 0]
    assert sorted(coarse) == [8 * k for k in range(32)]
    assert PLAN.codes[:9] == (0, 1, 2, 3, 4, 5, 6, 7, 8)
    assert PLAN.codes[-2:] == (248, 255)
    assert len(set(PLAN.edges)) == len(PLAN.codes) == 40
    with pytest.raises(ValueError):
        blocks.strobe_plan(STIMULUS, 7.5e-12)


def test_strobe_plan_follows_the_edge_down_the_chain():
    for index, code in enumerate(PLAN.codes[1:]):
        crossing = STIMULUS.crossing("t", PLAN.edges[index + 1])
        assert PLAN.changes["t"][index] - crossing == pytest.approx(blocks.CODE_DELAY + code // 8 * TAP)
    slower = blocks.strobe_plan(STIMULUS, 1.5 * TAP)
    assert slower.changes["t"][-1] - PLAN.changes["t"][-1] == pytest.approx(15.5 * TAP)


def line_delays(zero, step, own=None):
    """Delay of every code of the plan, with an own path delay added at each coarse tap."""
    own = np.zeros(32) if own is None else np.asarray(own)
    delays = {}
    for code in PLAN.codes:
        delays[code] = zero + (code // 8) * TAP + own[code // 8] + (code % 8) * step
    return delays


def pulses(time, starts, width, vdd=1.8):
    """A node that rises at each start and falls width later, on a 1 ps grid."""
    level = np.zeros_like(time)
    for start in starts:
        level[(time >= start) & (time < start + width)] = vdd
    return level


def strobe_run(delays, latency=CODE_LATENCY, lost=None, duty=0.0, applied=None):
    """Waves of a strobe run whose lines delay by the given tables, codes as the plan sets them.

    applied lists the codes in the order the run sets them, where that differs from the plan's."""
    applied = PLAN.codes if applied is None else applied
    time = np.arange(0, PLAN.stop, 1e-12)
    true, comp = STIMULUS.waveforms(PLAN.count)
    wave = {"time": time, "v(inp)": np.interp(time, *zip(*true)), "v(inn)": np.interp(time, *zip(*comp))}
    for line in blocks.LINES:
        inner = blocks.TWO_LINES.inner[line]
        crossings = [STIMULUS.crossing(line, n) for n in range(PLAN.count)]

        # receiver and taps
        wave[f"v({blocks.TWO_LINES.receivers[line]})"] = pulses(time, [c + RECEIVER for c in crossings], UI + duty)
        for k in range(blocks.COARSE_TAPS):
            wave[f"v({blocks.TWO_LINES.taps[line].format(k)})"] = pulses(
                time, [c + RECEIVER + (k + 1) * TAP for c in crossings], UI)

        # clock edges, each at the code of its edge
        starts = []
        for n, crossing in enumerate(crossings):
            index = min(max(n - PLAN.edges[0], 0), len(applied) - 1)
            start = crossing + delays[line][PLAN.codes[index]]
            if lost is None or lost[0] != line or abs(start - lost[1]) > 100e-12:
                starts.append(start)
        wave[f"v({blocks.CLOCKS[line]})"] = pulses(time, starts, UI)
        wave[f"v({inner.format('o2')})"] = 1.8 - wave[f"v({blocks.CLOCKS[line]})"]
        wave[f"v({inner.format('selected')})"] = 1.8 - pulses(time, [s - 280e-12 for s in starts], UI)
        wave[f"v({inner.format('fine2')})"] = 1.8 - pulses(time, [s - 150e-12 for s in starts], UI)

        # fine lines and select levels after each change
        levels = {name: np.zeros_like(time) for name in blocks.THERMOMETER + blocks.SELECT_LEVELS}
        for code, change in zip(applied[1:], PLAN.changes[line]):
            gray = (code // 8) ^ (code // 16)
            for k, name in enumerate(blocks.THERMOMETER):
                levels[name] = np.where(time >= change + latency, 1.8 if code % 8 > k else 0.0, levels[name])
            for k, name in enumerate(blocks.SELECT_LEVELS):
                levels[name] = np.where(time >= change + latency, 1.8 if gray >> k & 1 else 0.0, levels[name])
        for name, level in levels.items():
            wave[f"v({inner.format(name)})"] = level
    return wave


def test_strobe_edges_known_answer_each_line():
    own = np.zeros(32)
    own[31], own[5] = 27e-12, -6e-12
    delays = {"t": line_delays(960e-12, 9e-12, own), "c": line_delays(930e-12, 11e-12)}
    result = blocks.strobe_edges(strobe_run(delays), STIMULUS, PLAN, 1.8)
    for line in blocks.LINES:
        for code in PLAN.codes:
            assert result["delays"][line][code] == pytest.approx(delays[line][code], abs=2e-12)
        assert result["taps"][line][0] == pytest.approx(RECEIVER + TAP, abs=2e-12)
        assert result["taps"][line][31] == pytest.approx(RECEIVER + 32 * TAP, abs=2e-12)
    assert result["delays"]["t"][248] == pytest.approx(960e-12 + 31 * TAP + 27e-12, abs=2e-12)
    assert result["duty"]["strobe_t"] == pytest.approx(0.0, abs=2e-12)


def test_strobe_edges_keep_a_swapped_pair_of_coarse_codes_apart():
    own = np.zeros(32)
    own[12], own[13] = 40e-12, -40e-12
    delays = {line: line_delays(960e-12, 9e-12, own) for line in blocks.LINES}
    result = blocks.strobe_edges(strobe_run(delays), STIMULUS, PLAN, 1.8)
    assert result["delays"]["t"][96] == pytest.approx(960e-12 + 12 * TAP + 40e-12, abs=2e-12)
    assert result["delays"]["t"][104] == pytest.approx(960e-12 + 13 * TAP - 40e-12, abs=2e-12)
    own[12], own[13] = -40e-12, 40e-12
    delays = {line: line_delays(960e-12, 9e-12, own) for line in blocks.LINES}
    result = blocks.strobe_edges(strobe_run(delays), STIMULUS, PLAN, 1.8)
    assert result["delays"]["c"][96] == pytest.approx(960e-12 + 12 * TAP - 40e-12, abs=2e-12)
    assert result["delays"]["c"][104] == pytest.approx(960e-12 + 13 * TAP + 40e-12, abs=2e-12)


def test_strobe_edges_reject_coarse_codes_set_in_swapped_order():
    delays = {line: line_delays(960e-12, 9e-12) for line in blocks.LINES}
    applied = list(PLAN.codes)
    first, second = applied.index(96), applied.index(104)
    applied[first], applied[second] = 104, 96
    with pytest.raises(ValueError, match="wrong level"):
        blocks.strobe_edges(strobe_run(delays, applied=tuple(applied)), STIMULUS, PLAN, 1.8)


def test_strobe_edges_keep_the_lines_apart():
    delays = {"t": line_delays(930e-12, 11e-12), "c": line_delays(960e-12, 9e-12)}
    result = blocks.strobe_edges(strobe_run(delays), STIMULUS, PLAN, 1.8)
    assert result["delays"]["t"][3] == pytest.approx(963e-12, abs=2e-12)
    assert result["delays"]["c"][3] == pytest.approx(987e-12, abs=2e-12)


def test_strobe_edges_receiver_duty_sign():
    delays = {"t": line_delays(960e-12, 9e-12), "c": line_delays(960e-12, 9e-12)}
    result = blocks.strobe_edges(strobe_run(delays, duty=20e-12), STIMULUS, PLAN, 1.8)
    assert result["duty"]["strobe_c"] == pytest.approx(20e-12, abs=2e-12)


def test_strobe_edges_ignore_power_up_pulses():
    delays = {"t": line_delays(960e-12, 9e-12), "c": line_delays(930e-12, 11e-12)}
    wave = strobe_run(delays)
    time = wave["time"]
    for node in ("v(clk_c)", "v(xdly_c.tap31)", "v(xdly_c.tap20)", "v(strobe_c)"):
        early = ((time > 1.0e-9) & (time < 1.3e-9)) | ((time > 2.0e-9) & (time < 2.2e-9))
        wave[node] = np.where(early, 1.8, wave[node])
    result = blocks.strobe_edges(wave, STIMULUS, PLAN, 1.8)
    assert result["delays"]["c"][0] == pytest.approx(930e-12, abs=2e-12)
    assert result["taps"]["c"][31] == pytest.approx(RECEIVER + 32 * TAP, abs=2e-12)


def test_strobe_edges_reject_a_run_that_ends_early():
    delays = {"t": line_delays(960e-12, 9e-12), "c": line_delays(960e-12, 9e-12)}
    wave = strobe_run(delays)
    keep = wave["time"] < PLAN.stop - 2e-9
    with pytest.raises(ValueError):
        blocks.strobe_edges({name: values[keep] for name, values in wave.items()}, STIMULUS, PLAN, 1.8)


@pytest.mark.parametrize("code", [3, 255, 160, 8])
def test_strobe_edges_reject_a_lost_clock_pulse(code):
    delays = {"t": line_delays(960e-12, 9e-12), "c": line_delays(960e-12, 9e-12)}
    edge = PLAN.edges[PLAN.codes.index(code)]
    lost = STIMULUS.crossing("c", edge) + delays["c"][code]
    with pytest.raises(ValueError):
        blocks.strobe_edges(strobe_run(delays, lost=("c", lost)), STIMULUS, PLAN, 1.8)


def test_strobe_edges_reject_a_code_that_lands_on_the_edge():
    delays = {"t": line_delays(960e-12, 9e-12), "c": line_delays(960e-12, 9e-12)}
    with pytest.raises(ValueError, match="moves"):
        blocks.strobe_edges(strobe_run(delays, latency=1.2e-9), STIMULUS, PLAN, 1.8)


def test_strobe_edges_reject_a_select_that_settles_behind_the_tap_ahead():
    delays = {"t": line_delays(960e-12, 9e-12), "c": line_delays(960e-12, 9e-12)}
    with pytest.raises(ValueError, match="select level"):
        blocks.strobe_edges(strobe_run(delays, latency=680e-12), STIMULUS, PLAN, 1.8)


def test_strobe_edges_reject_a_missing_node():
    delays = {"t": line_delays(960e-12, 9e-12), "c": line_delays(960e-12, 9e-12)}
    for node in ("v(xdly_c.tap17)", "v(xdly_t.g2)"):
        wave = strobe_run(delays)
        del wave[node]
        with pytest.raises(ValueError):
            blocks.strobe_edges(wave, STIMULUS, PLAN, 1.8)


def test_code_sources_step_each_line_at_its_own_time():
    sources = {line.split()[0]: line for line in blocks.code_sources(blocks.TWO_LINES, PLAN, 1.8)}
    values = [float(v) for v in sources["vt0"].split("pwl(")[1].rstrip(")").split()]
    times, levels = values[0::2], values[1::2]
    assert levels[0] == 0 and levels[-1] == 1.8
    assert times[1] == pytest.approx(PLAN.changes["t"][0])
    values = [float(v) for v in sources["vc0"].split("pwl(")[1].rstrip(")").split()]
    assert values[2] == pytest.approx(PLAN.changes["c"][0])
    assert PLAN.changes["c"][0] - PLAN.changes["t"][0] == pytest.approx(UI)
    values = [float(v) for v in sources["vt7"].split("pwl(")[1].rstrip(")").split()]
    assert values[2] == pytest.approx(PLAN.changes["t"][PLAN.codes.index(128) - 1]) and values[-1] == 1.8
    shared = blocks.StrobePath(instances=(), code_pins={"t": [], "c": []}, taps={}, tap_edges={},
                               receivers={}, shared_code=True)
    with pytest.raises(ValueError):
        blocks.code_sources(shared, PLAN, 1.8)


def test_sampling_offsets_known_answer_and_sign():
    time = np.arange(0, 4e-9, 1e-12)
    clocks = {"t": 2.0e-9, "c": 2.625e-9}
    shift = 0.5e-9
    sample = {"time": time, "v(vref)": np.full_like(time, 1.35)}
    for line, offset in (("t", -20e-12), ("c", 15e-12)):
        sample[f"v({blocks.CLOCKS[line]})"] = np.where(time >= clocks[line] + shift, 1.8, 0.0)
        sample[f"v(data_{line})"] = np.where(time >= clocks[line] + shift + offset, 1.45, 1.25)
    offsets, fidelity = blocks.sampling_offsets(sample, clocks, shift, 1.8)
    assert offsets["t"] == pytest.approx(-20e-12, abs=2e-12)
    assert offsets["c"] == pytest.approx(15e-12, abs=2e-12)
    assert abs(fidelity["t"]) < 2e-12
    sample["v(data_c)"] = np.full_like(time, 1.25)
    with pytest.raises(ValueError):
        blocks.sampling_offsets(sample, clocks, shift, 1.8)
    sample["v(data_c)"] = np.where(time >= clocks["c"] + shift - 95e-12, 1.45, 1.25)
    with pytest.raises(ValueError, match="edge of its range"):
        blocks.sampling_offsets(sample, clocks, shift, 1.8)


def test_two_lines_take_their_own_codes():
    levels = blocks.code_levels(blocks.TWO_LINES, {"t": 5, "c": 6}, 1.8)
    assert [levels[f"t{k}"] for k in range(3)] == [1.8, 0, 1.8]
    assert [levels[f"c{k}"] for k in range(3)] == [0, 1.8, 1.8]


def test_shared_line_needs_equal_codes():
    shared = blocks.StrobePath(instances=(), code_pins={"t": [f"t{k}" for k in range(8)],
                                                        "c": [f"t{k}" for k in range(8)]},
                               taps={}, tap_edges={}, receivers={}, shared_code=True)
    levels = blocks.code_levels(shared, {"t": 5, "c": 5}, 1.8)
    assert levels["t0"] == 1.8 and levels["t1"] == 0 and levels["t2"] == 1.8
    with pytest.raises(ValueError):
        blocks.code_levels(shared, {"t": 5, "c": 6}, 1.8)


def test_check_vref():
    levels = np.linspace(1.04, 1.66, 64)
    assert blocks.check_vref(levels) == pytest.approx(0.62 / 63)
    with pytest.raises(ValueError):
        blocks.check_vref(levels[::-1])
    with pytest.raises(ValueError):
        blocks.check_vref(levels[:63])


# corner parameter file keys
def test_eye_keys_take_the_worse_slicer_in_both_orders():
    slicers = {"t": link.Slicer(np.zeros(256), 0.01), "c": link.Slicer(np.zeros(256), -0.02)}
    view = {"t": {"zero": 1.0, "one": 1.5, "left": 150e-12, "right": 500e-12, "instant": 300e-12},
            "c": {"zero": 1.1, "one": 1.4, "left": 100e-12 + UI, "right": 450e-12 + UI,
                  "instant": 320e-12 + UI}}
    keys = model_bench.eye_keys(view, slicers)
    assert keys["eye_low_v"] == pytest.approx(1.12)
    assert keys["eye_high_v"] == pytest.approx(1.42)
    assert keys["window_ps"] == pytest.approx([150.0, 450.0])
    swapped = {"t": view["c"], "c": view["t"]}
    keys = model_bench.eye_keys(swapped, {"t": slicers["c"], "c": slicers["t"]})
    assert keys["eye_low_v"] == pytest.approx(1.12)
    assert keys["window_ps"] == pytest.approx([150.0, 450.0])


def test_lane_pattern_matches_the_lane():
    bits, first, last, aggressors = model_bench.lane_pattern()
    sent, sent_first, sent_last = lane_bench.stream()
    assert np.array_equal(bits, sent) and (first, last) == (sent_first, sent_last)
    assert last - first >= 127 and bits[:first].all() and not bits[first:last].all()
    assert all(len(pattern) == len(bits) for pattern in aggressors)
    assert not np.array_equal(aggressors[0], aggressors[1])


def test_clock_pattern_of_ideal_pulses():
    samples = int(round(UI / link.STEP))
    victim = np.zeros(40 * samples)
    victim[3 * samples:4 * samples] = 0.9
    pulses = link.Pulses(0.9, victim, [np.zeros(40 * samples)] * 2, 3 * UI, 3 * UI, 0.0, 0.9)
    swing, common, rise = model_bench.clock_pattern(pulses)
    assert swing == pytest.approx(0.9)
    assert common == pytest.approx(1.35)
    assert rise < 2e-12


def test_trained_view_margin_and_closed_eye():
    phase = np.arange(int(round(UI / link.STEP))) * link.STEP
    inside = (phase >= 100e-12) & (phase <= 500e-12)
    eye = link.Eye(phase, np.where(inside, 1.5, 1.2), np.where(inside, 0.9, 1.2))
    table = np.full(256, 300e-12)
    slicers = {"t": link.Slicer(table, 0.0), "c": link.Slicer(table + 150e-12, 0.0)}
    training = link.Training(10, 10, 0)
    view = model_bench.trained_view(eye, slicers, 0.0, training, [1.2])
    q = 7.034 * 4e-12
    assert view["t"]["margin"] == pytest.approx(2 * (200e-12 - q) / UI, abs=1e-3)
    assert view["c"]["margin"] == pytest.approx(2 * (50e-12 - q) / UI, abs=1e-3)
    view = model_bench.trained_view(eye, slicers, 0.0, training, [1.6])
    assert view["t"]["margin"] < 0 and view["c"]["margin"] < 0


def plant():
    return {"corner": "typical", "vddq": 1.8, "ui_ps": 625.0, "zq_ohm": 180.0,
            "pullup_ohm": list(np.linspace(288, 133, 36)), "pulldown_ohm": list(np.linspace(288, 133, 36)),
            "lower_threshold_v": 0.891, "upper_threshold_v": 0.909, "comparator_decision_ns": 17.8,
            "vref_v": list(np.linspace(1.04, 1.66, 64)), "eye_low_v": 1.29, "eye_high_v": 1.42,
            "strobe_t_ps": list(np.linspace(1000, 3800, 256)), "strobe_c_ps": list(np.linspace(990, 3830, 256)),
            "data_skew_ps": -17.0, "window_ps": [62.0, 334.0]}


def test_check_plant_accepts_a_whole_file():
    assert model_bench.check_plant(plant())["corner"] == "typical"


@pytest.mark.parametrize("key, value", [
    ("vref_v", list(np.linspace(1.04, 1.66, 63))),
    ("strobe_c_ps", [float("nan")] * 256),
    ("eye_low_v", "1.29"),
    ("corner", None),
    ("upper_threshold_v", 0.8),
    ("window_ps", [62.0]),
])
def test_check_plant_rejects_missing_or_garbled_keys(key, value):
    parameters = plant()
    parameters[key] = value
    with pytest.raises(ValueError):
        model_bench.check_plant(parameters)
    del parameters[key]
    with pytest.raises(ValueError):
        model_bench.check_plant(parameters)


def slicer_text(clock_rise_ps):
    return "\n".join(["even_offset_v = 1e-06", "odd_offset_v = -1e-05", "t10_ps = 7.0", "t90_ps = 32.0",
                      f"clock_rise_ps = {clock_rise_ps}", "sensitivity_one_v = 2e-06", "sensitivity_zero_v = 3e-06"])


class TextBench:
    vdd = 1.8

    def __init__(self, text):
        self.text = text

    def includes(self, *extra):
        return ""

    def run(self, name, lines, outputs=()):
        return self.text, 1.0


def test_slicers_read_sensitivity_before_the_runs_stop():
    values, _ = blocks.slicers(TextBench(slicer_text(1884.2)))
    assert values["sensitivity_v"] == pytest.approx(3e-6)
    assert values["aperture_ps"] == pytest.approx(25.0)
    # a clock that rises 70 ps late puts the read instant past the runs' stop
    with pytest.raises(ValueError, match="after its runs stop"):
        blocks.slicers(TextBench(slicer_text(1955.0)))


# offset trim figures
def trim_values(**changes):
    values = {"even_code": 33.0, "even_range": 0.0, "even_landed_v": 0.3e-3, "even_low_v": -25e-3, "even_high_v": 26e-3,
              "even_middle_v": 0.5e-3}
    values.update(changes)
    return values


def test_trim_figures_known_answer():
    trim = blocks.trim_figures(trim_values(), "even", full=True)
    assert trim["code"] == 33
    assert trim["residual_v"] == pytest.approx(0.3e-3)
    assert trim["offset_v"] == pytest.approx(0.5e-3)
    assert trim["step_low_v"] == pytest.approx(25.5e-3 / 32)
    assert trim["step_high_v"] == pytest.approx(25.5e-3 / 31)


def test_trim_figures_landed_only():
    trim = blocks.trim_figures({"odd_code": 63.0, "odd_range": 1.0, "odd_landed_v": -21e-3}, "odd", full=False)
    assert trim == {"code": 63, "residual_v": pytest.approx(-21e-3), "range": True}


@pytest.mark.parametrize("flag", [0.5, 2.0, -1.0])
def test_trim_figures_reject_a_garbled_range_flag(flag):
    with pytest.raises(ValueError, match="range flag"):
        blocks.trim_figures(trim_values(even_range=flag), "even", full=True)


def test_trim_figures_reject_a_falling_threshold():
    with pytest.raises(ValueError, match="does not rise"):
        blocks.trim_figures(trim_values(even_low_v=26e-3, even_high_v=-25e-3), "even", full=True)


@pytest.mark.parametrize("code", [-1.0, 64.0, 32.5, float("nan")])
def test_trim_figures_reject_no_landing(code):
    with pytest.raises(ValueError, match="landed on no code"):
        blocks.trim_figures(trim_values(even_code=code), "even", full=True)


@pytest.mark.parametrize("key", ["even_landed_v", "even_low_v", "even_high_v", "even_middle_v"])
@pytest.mark.parametrize("value", [float("nan"), 49.9e-3, -49.9e-3, 1e32])
def test_trim_figures_reject_a_threshold_at_the_search_end(key, value):
    with pytest.raises(ValueError, match="end of its search"):
        blocks.trim_figures(trim_values(**{key: value}), "even", full=True)
