"""Lane testbench pieces"""
import json
from pathlib import Path

import numpy as np
import pytest

from model import lane_bench, plant, spice
from model.measure import UI

CASES = Path(__file__).parent / "cases"


# codes
def test_thermometer_counts_half_legs():
    assert spice.thermometer(0) == [0] * 18
    assert spice.thermometer(18) == [1] * 9 + [0] * 8 + [0]
    assert spice.thermometer(35) == [1] * 17 + [1]
    with pytest.raises(ValueError):
        spice.thermometer(36)


def test_binary_is_lsb_first():
    assert spice.binary(6, 8) == [0, 1, 1, 0, 0, 0, 0, 0]
    with pytest.raises(ValueError):
        spice.binary(64, 6)


def test_pwl_and_nrz():
    points = spice.nrz([0, 1, 1, 0], 1e-9, UI, 50e-12, 0.0, 1.8)
    assert points[0] == (0.0, 0.0)
    assert points[1] == (1e-9 + UI, 0.0)
    assert points[2] == pytest.approx((1e-9 + UI + 50e-12, 1.8))
    assert points[3] == pytest.approx((1e-9 + 3 * UI, 1.8))
    with pytest.raises(ValueError):
        spice.pwl([(1e-9, 0), (1e-9, 1)])


# code choices
def test_pick_vref_nearest_either_side():
    table = np.linspace(1.044, 1.656, 64)
    assert lane_bench.pick_vref(table, 1.35) == int(np.argmin(abs(table - 1.35)))
    assert lane_bench.pick_vref(table, 0.5) == 0
    assert lane_bench.pick_vref(table[::-1], 0.5) == 63


def test_figures_reads_and_rejects_missing():
    text = "noise\nlevel_zero = 9.1e-01\nlevel_one = 1.8\n"
    assert lane_bench.figures(text, ["level_zero", "level_one"])["level_zero"] == pytest.approx(0.91)
    with pytest.raises(spice.SimulationError):
        lane_bench.figures(text, ["level_zero", "vref_code0"])


# read burst
def test_stream_is_the_logic_read_burst():
    bits, first, last = lane_bench.stream()
    burst = lane_bench.BURST_START
    assert first == burst + plant.TOGGLE_PREAMBLE_BITS
    assert last - first == 128
    assert bits[first:last].sum() == 64
    assert list(bits[burst:burst + len(plant.burst_bits())]) == plant.burst_bits()[:len(bits) - burst]
    assert bits[:first].all() and bits[last:].all()
    assert list(bits[first:first + 8]) == [0, 1, 1, 1, 1, 1, 1, 1]
    assert len(bits) == 160


def test_strobe_flushes_holds_then_toggles_from_the_burst():
    strobe = lane_bench.strobe_stream(40)
    flush, burst = lane_bench.FLUSH_BITS, lane_bench.BURST_START
    assert list(strobe[:flush]) == [1, 0] * (flush // 2)
    assert not strobe[flush:burst].any()
    assert list(strobe[burst:burst + 4]) == [1, 0, 1, 0]
    assert np.all(np.diff(strobe[burst:]) != 0)
    bits, _, _ = lane_bench.stream()
    assert list(lane_bench.strobe_stream(len(bits))[-8:]) == [1, 0] * 4


def test_word_sources_first_capture_at_the_clock_start():
    bits = [1] * 8 + [0] * 8 + [1] * 8
    old = " ".join(lane_bench.word_sources(bits, 1.8))
    new = " ".join(lane_bench.word_sources(bits, 1.8, clock_start=1.25e-9))
    assert "5.400000e-09" in old and "1.040000e-08" in old
    assert "1.650000e-09" in new and "6.650000e-09" in new and "5.400000e-09" not in new
    clocks = " ".join(lane_bench.clock_sources(1.8, 20e-9, 1.25e-9))
    assert clocks.count("1.2500e-09") == 5


def test_release_sits_in_the_static_span():
    tx_offset, flight, delay = 3.65e-9, 4.54e-9, 0.95e-9
    crossing = tx_offset + lane_bench.BURST_START * UI + flight
    release = lane_bench.release_time(tx_offset, flight, delay)
    last_clk_c = crossing - (lane_bench.STATIC_BITS + 1) * UI + delay
    assert last_clk_c < release < crossing
    assert release - last_clk_c == pytest.approx(crossing - release)
    later = lane_bench.release_time(tx_offset, flight, delay + 200e-12)
    assert later - release == pytest.approx(100e-12)
    with pytest.raises(ValueError):
        lane_bench.release_time(tx_offset, flight, (lane_bench.STATIC_BITS + 1) * UI)


def test_stop_follows_the_rx_clk_of_the_last_prbs_byte():
    tx_offset, flight, delay = 3.65e-9, 4.54e-9, 0.95e-9
    crossing = tx_offset + lane_bench.BURST_START * UI + flight
    stop = lane_bench.stop_time(tx_offset, flight, delay)
    # capture at clk_t edge 75 holds cycles 71 to 74, rx_clk follows clk_c edge 77
    rise = crossing + (2 * 77 + 1) * UI + delay + plant.DESERIALIZER_LATENCY_PS * 1e-12
    assert stop == pytest.approx(rise + lane_bench.STOP_MARGIN)
    assert stop < 115e-9
    assert lane_bench.stop_time(tx_offset, flight, delay, prbs_words=15) == pytest.approx(stop - 4 * 2 * UI)


def test_header_vdd(tmp_path):
    header = tmp_path / "corner.spice"
    header.write_text("* slow\n.temp 125\n.param vdd=1.71\n")
    assert spice.header_vdd(header) == pytest.approx(1.71)
    header.write_text("* nokit\n")
    with pytest.raises(ValueError):
        spice.header_vdd(header)


# printed figures
@pytest.mark.parametrize("text", [
    "level_zero = 9.1e-01\nlevel_one = 1.8\nlevel_zero = 9.2e-01\n",
    "level_zero = 1E+32\nlevel_one = 1.8\n",
    "level_zero = -NAN\nlevel_one = 1.8\n",
    "level_zero = INF\nlevel_one = 1.8\n",
    "level_zero = \nlevel_one = 1.8\n",
    "level_zero = 0.9x\nlevel_one = 1.8\n",
])
def test_figures_rejects_repeated_garbled_and_non_finite(text):
    with pytest.raises(spice.SimulationError):
        lane_bench.figures(text, ["level_zero", "level_one"])


# pad extremes and energy parts
def pad_wave():
    time = np.arange(0.0, 20e-9, 1e-12)
    writer = np.full_like(time, 1.35)
    reader = np.full_like(time, 1.35)
    writer[(time > 3e-9) & (time < 3.1e-9)] = 0.62
    writer[(time > 4e-9) & (time < 4.1e-9)] = 2.18
    reader[(time > 9e-9) & (time < 9.1e-9)] = 0.95
    reader[(time > 11e-9) & (time < 11.1e-9)] = 1.79
    # outside either window
    writer[time > 15e-9] = 3.0
    reader[time < 2e-9] = 0.0
    return {"time": time, "v(xlane.a_dq)": writer, "v(xlane.b_dq)": reader}


def test_pad_extremes_known_answer_inside_the_windows():
    found = lane_bench.pad_extremes(pad_wave(), 2.5e-9, 8e-9, 10)
    assert found["writer_pad_min_v"] == pytest.approx(0.62)
    assert found["writer_pad_max_v"] == pytest.approx(2.18)
    assert found["reader_pad_min_v"] == pytest.approx(0.95)
    assert found["reader_pad_max_v"] == pytest.approx(1.79)


def test_pad_extremes_in_both_orders_and_outside_the_wave():
    wave = pad_wave()
    swapped = {**wave, "v(xlane.a_dq)": 2.7 - wave["v(xlane.a_dq)"]}
    found = lane_bench.pad_extremes(swapped, 2.5e-9, 8e-9, 10)
    assert found["writer_pad_min_v"] == pytest.approx(0.52)
    assert found["writer_pad_max_v"] == pytest.approx(2.08)
    with pytest.raises(ValueError):
        lane_bench.pad_extremes(wave, 2.5e-9, 18e-9, 10)
    broken = {**wave, "v(xlane.b_dq)": np.where(wave["time"] > 10e-9, np.nan, wave["v(xlane.b_dq)"])}
    with pytest.raises(ValueError):
        lane_bench.pad_extremes(broken, 2.5e-9, 8e-9, 10)


def test_negative_energy_parts_are_named():
    assert lane_bench.negative_parts({"driver": 2e-12, "termination": 5e-12}) == []
    assert lane_bench.negative_parts({"driver": -0.5e-12, "termination": 5e-12}) == ["driver"]
    assert lane_bench.negative_parts({"driver": 5e-12, "termination": -1e-15}) == ["termination"]


# deck settings
def test_transient_line_carries_the_maximum_step():
    line = lane_bench.transient(20e-9)
    assert line.split()[4] == "8.0e-12"
    assert line.endswith("uic")
    slow = lane_bench.Settings(max_step=50e-12)
    assert lane_bench.transient(20e-9, slow).split()[4] == "5.0e-11"


def test_lane_netlist_swaps_the_reader_drivers(tmp_path):
    setup = lane_bench.Setup(tmp_path / "h", tmp_path / "n", tmp_path, 1.8, "typical")
    held = lane_bench.lane_netlist(setup, lane_bench.Settings())
    assert "dq_drivers_held" in held.read_text()
    full = lane_bench.lane_netlist(setup, lane_bench.Settings(reader_drivers="full"))
    text = full.read_text()
    assert "b_vdd_tx b_vdd_stx vss dq_drivers\n" in text
    assert "vss dq_drivers_held\n" not in text
    with pytest.raises(ValueError):
        lane_bench.lane_netlist(setup, lane_bench.Settings(reader_drivers="none"))


def test_lane_netlist_swaps_the_channel(tmp_path):
    setup = lane_bench.Setup(tmp_path / "h", tmp_path / "n", tmp_path, 1.8, "typical", "short")
    assert setup.channel.name == "channel_short.sp"
    text = lane_bench.lane_netlist(setup, lane_bench.Settings()).read_text()
    assert "agg1_far agg2_far vss channel_short\n" in text
    assert "channel_long" not in text
    assert "vss dq_drivers_held\n" in text
    both = lane_bench.lane_netlist(setup, lane_bench.Settings(reader_drivers="full")).read_text()
    assert "vss channel_short\n" in both and "vss dq_drivers_held\n" not in both
    long = lane_bench.Setup(tmp_path / "h", tmp_path / "n", tmp_path, 1.8, "typical")
    assert lane_bench.lane_netlist(long, lane_bench.Settings()) == lane_bench.ROOT / "spice" / "lane.sp"
    with pytest.raises(ValueError):
        lane_bench.lane_netlist(lane_bench.Setup(tmp_path, tmp_path, tmp_path, 1.8, "typical", "nokit"),
                                lane_bench.Settings())


def training_wave(late_t, late_c, flight=930e-12, tx_offset=7.4e-9, words=3):
    """Receiver pad data, NRZ smoothed by a 120 ps Gaussian so the eye peaks at the bit centres,
    and strobe outputs a known time off those centres."""
    bits, first, last = lane_bench.stream(words)
    step = 1e-12
    time = np.arange(0.0, tx_offset + len(bits) * 625e-12 + 2e-9, step)
    start = tx_offset + flight
    index = np.clip(np.floor((time - start) / 625e-12).astype(int), 0, len(bits) - 1)
    nrz = 1.8 * bits[index]
    offsets = np.arange(-480e-12, 480e-12 + step / 2, step)
    kernel = np.exp(-0.5 * (offsets / 120e-12) ** 2)
    data = np.convolve(nrz, kernel / kernel.sum(), mode="same")
    period = 1.25e-9
    clk_t = np.where(np.mod(time - start - 0.5 * 625e-12 - late_t, period) < period / 2, 1.8, 0.0)
    clk_c = np.where(np.mod(time - start - 1.5 * 625e-12 - late_c, period) < period / 2, 1.8, 0.0)
    return {"time": time, "v(xlane.b_dq)": data, "v(xlane.xb_rx.clk_t)": clk_t,
            "v(xlane.xb_rx.clk_c)": clk_c}


def test_strobe_edges_window_must_lie_inside_the_wave():
    wave = training_wave(0.0, 0.0)
    end = wave["time"][-1]
    edges = lane_bench.strobe_edges(wave, "clk_t", 1.8, end - 10e-9, 0.0, 8)
    assert edges.size == 4
    with pytest.raises(ValueError):
        lane_bench.strobe_edges(wave, "clk_t", 1.8, end - 2e-9, 0.0, 8)


# eye search on the long route
def test_eye_centre_finds_a_late_eye():
    wave = training_wave(0.0, 0.0, flight=4.7e-9)
    launch, compared, delay, height = lane_bench.eye_centre(wave, 7.4e-9, 3)
    assert delay == pytest.approx(4.7e-9, abs=10e-12)
    assert height > 1.0


def test_eye_centre_needs_the_compared_bits_inside_the_wave():
    wave = training_wave(0.0, 0.0, flight=4.7e-9)
    short = {name: values[wave["time"] < 9e-9] for name, values in wave.items()}
    with pytest.raises(ValueError):
        lane_bench.eye_centre(short, 7.4e-9, 3)


# reader's Vref over the compared bits
def vref_wave(dip_at, dip):
    time = np.arange(0.0, 100e-9, 10e-12)
    level = np.full_like(time, 1.30)
    level[(time > dip_at) & (time < dip_at + 1e-9)] += dip
    return {"time": time, "v(xlane.xb_rx.vref)": level}


def test_reader_vref_mean_and_largest_departure_in_both_directions():
    for dip in (-0.05, 0.03):
        mean, error = lane_bench.reader_vref(vref_wave(40e-9, dip), 20e-9, 80e-9, 1.30)
        assert error == pytest.approx(abs(dip), abs=1e-9)
        assert mean == pytest.approx(1.30 + dip / 60, abs=1e-4)


def test_reader_vref_ignores_the_start_and_rejects_a_window_outside():
    mean, error = lane_bench.reader_vref(vref_wave(5e-9, -0.3), 20e-9, 80e-9, 1.31)
    assert error == pytest.approx(0.01, abs=1e-9)
    with pytest.raises(ValueError):
        lane_bench.reader_vref(vref_wave(5e-9, -0.3), 20e-9, 120e-9, 1.30)


# deserializer rotation
def square(time, rises, width, vdd=1.8):
    """High for width after each rise."""
    high = np.zeros_like(time, dtype=bool)
    for rise in rises:
        high |= (time >= rise) & (time < rise + width)
    return np.where(high, vdd, 0.0)


def step(time, at, before, after):
    return np.where(time < at, before, after)


def rotation_wave(release=10.0e-9, capture=3, rx_clk=5, sync=1, reset_held=True):
    """Reader strobe, sampling clocks and deserializer nodes: three flush cycles, a static gap,
    then the burst from its first DQS_t crossing at 12 ns."""
    period, delay = 2 * UI, 0.9e-9
    time = np.arange(0.0, 40e-9, 2e-12)
    first = 12e-9
    cycles = [-6, -5, -4] + list(range(0, 20))
    pad_rises = [first + k * period for k in cycles]
    dqs_t = square(time, pad_rises, UI)
    t_rises = [rise + delay for rise in pad_rises]
    c_rises = [rise + UI + delay for rise in pad_rises]
    clk_t = square(time, t_rises, UI)
    clk_c = 1.8 - square(time, [rise - UI for rise in c_rises], UI)
    c_edge = {k: first + (2 * k + 1) * UI + delay for k in range(20)}
    t_edge = {k: first + 2 * k * UI + delay for k in range(20)}
    rst = step(time, c_edge[sync] + 100e-12, 1.8 if reset_held else 0.0, 0.0)
    count_a = step(time, c_edge[capture - 1] + 100e-12, 0.0, 1.8)
    gck = square(time, [t_edge[capture + 4 * n] + 60e-12 for n in range(4)], UI)
    rx = 1.8 - square(time, [c_edge[rx_clk - 2] + 100e-12], 2 * period)
    rx[time < 2e-9] = 0.0
    return {"time": time, "v(xlane.b_dqs_t)": dqs_t, "v(xlane.b_dqs_c)": 1.8 - dqs_t,
            "v(xlane.xb_rx.clk_t)": clk_t, "v(xlane.xb_rx.clk_c)": clk_c,
            "v(xlane.xb_rx.xdes.rst)": rst, "v(xlane.xb_rx.xdes.count_a)": count_a,
            "v(xlane.xb_rx.xdes.gck)": gck, "v(rx_clk)": rx}


def test_deserializer_rotation_known_answer():
    found = lane_bench.deserializer_rotation(rotation_wave(), 10.0e-9, 1.8)
    assert (found["sync"], found["capture"], found["rx_clk"]) == (1, 3, 5)
    assert found["release_ps"] == pytest.approx(-2000, abs=5)


def test_deserializer_rotation_follows_a_later_capture():
    found = lane_bench.deserializer_rotation(rotation_wave(capture=4, rx_clk=6, sync=2), 10.0e-9, 1.8)
    assert (found["sync"], found["capture"], found["rx_clk"]) == (2, 4, 6)


def test_deserializer_rotation_fails_out_of_reset_or_on_a_running_strobe():
    with pytest.raises(ValueError, match="reset state"):
        lane_bench.deserializer_rotation(rotation_wave(reset_held=False), 10.0e-9, 1.8)
    with pytest.raises(ValueError):
        lane_bench.deserializer_rotation(rotation_wave(release=14e-9), 14e-9, 1.8)
    with pytest.raises(ValueError):
        lane_bench.deserializer_rotation(rotation_wave(), 11.95e-9, 1.8)
    still = rotation_wave()
    still["v(xlane.xb_rx.xdes.gck)"] = np.zeros_like(still["time"])
    with pytest.raises(ValueError, match="never moves"):
        lane_bench.deserializer_rotation(still, 10.0e-9, 1.8)


def test_plant_rotation_for_a_static_and_a_late_release():
    parameters = json.loads((CASES / "corner_typical.json").read_text())
    static = lane_bench.plant_rotation(parameters, {"dqs_c": 54}, -2000.0)
    assert static == {"capture": 3, "rx_clk": 5}
    first_clk_c = plant.Plant(parameters).sampling_instant_ps("c", 0, 54)
    late = lane_bench.plant_rotation(parameters, {"dqs_c": 54}, first_clk_c + 1.0)
    assert late == {"capture": 4, "rx_clk": 6}


# transmit timing at the pad
def transmit_pad(offset, fall_late=0.0, edge=100e-12, vdd=1.8, power_up=True):
    """Pad pulled to vdd through the line, low at vdd/2, with linear edges whose middle sits
    offset after each bit boundary, falling edges fall_late later still."""
    bits = lane_bench.TRANSMIT_BITS
    time = np.arange(0.0, offset + (len(bits) + 4) * UI, 1e-12)
    share = np.full_like(time, float(bits[0]))
    for boundary in np.nonzero(np.diff(bits))[0] + 1:
        direction = 1 if bits[boundary] else -1
        middle = offset + boundary * UI + (0.0 if direction > 0 else fall_late)
        share += direction * np.clip((time - middle) / edge + 0.5, 0.0, 1.0)

    # what the serializer's latches send before the first capture: a full pulse and a runt
    if power_up:
        share[(time > 1.0e-9) & (time < 2.0e-9)] = 1.0
        share[(time > 3.0e-9) & (time < 3.2e-9)] = 0.6
    return time, vdd / 2 + vdd / 2 * share


def test_transmit_edges_known_offset_spread_and_rise_time():
    print("transmit edges of a synthetic pad")
    time, pad = transmit_pad(6.3e-9, fall_late=20e-12)
    offset, spread, edge = lane_bench.transmit_edges(time, pad, lane_bench.TRANSMIT_BITS, 1.8)
    assert offset == pytest.approx(6.31e-9, abs=0.5e-12)
    assert spread == pytest.approx(20e-12, abs=0.5e-12)
    assert edge == pytest.approx(60e-12, abs=0.5e-12)

    # falling edges early instead of late
    time, pad = transmit_pad(6.3e-9, fall_late=-30e-12, edge=200e-12)
    offset, spread, edge = lane_bench.transmit_edges(time, pad, lane_bench.TRANSMIT_BITS, 1.8)
    assert offset == pytest.approx(6.285e-9, abs=0.5e-12)
    assert spread == pytest.approx(30e-12, abs=0.5e-12)
    assert edge == pytest.approx(120e-12, abs=0.5e-12)


def test_transmit_edges_reject_inverted_missing_and_garbled_pads():
    time, pad = transmit_pad(6.3e-9)
    bits = lane_bench.TRANSMIT_BITS
    clean_time, clean_pad = transmit_pad(6.3e-9, power_up=False)
    offset, spread, _ = lane_bench.transmit_edges(clean_time, clean_pad, bits, 1.8)
    assert spread == pytest.approx(0.0, abs=0.5e-12)

    # Inverted bits pair each edge with the wrong boundary.
    _, spread, _ = lane_bench.transmit_edges(clean_time, clean_pad, 1 - bits, 1.8)
    assert spread > UI
    with pytest.raises(spice.SimulationError):
        lane_bench.transmit_edges(time[time < 10e-9], pad[time < 10e-9], bits, 1.8)
    with pytest.raises(ValueError):
        lane_bench.transmit_edges(time, np.where(time > 12e-9, np.nan, pad), bits, 1.8)
    with pytest.raises(ValueError):
        lane_bench.transmit_edges(time, pad, np.zeros(32, dtype=int), 1.8)


# received words
def received_wave(release=10e-9, words=(0xFF, 0x01, 0x80, 0xA5, 0x3C), vdd=1.8):
    """rx_clk rising every 5 ns from 7 ns, each byte held from 2.5 ns before its rise."""
    time = np.arange(0.0, 7e-9 + 5e-9 * len(words), 2e-12)
    rises = [7e-9 + 5e-9 * n for n in range(len(words))]
    wave = {"time": time, "v(rx_clk)": square(time, rises, 2.5e-9, vdd)}
    for k in range(lane_bench.WORD):
        changes = [rise - 2.5e-9 for rise, word in zip(rises, words) if word >> k & 1]
        wave[f"v(rx{k})"] = square(time, changes, 5e-9, vdd)
    return wave


def test_received_words_known_bytes_in_port_order_after_the_release():
    print("received words of a synthetic deserializer")
    received = lane_bench.received_words(received_wave(), 10e-9, 1.8)
    assert list(received) == ([1, 0, 0, 0, 0, 0, 0, 0] + [0, 0, 0, 0, 0, 0, 0, 1]
                              + [1, 0, 1, 0, 0, 1, 0, 1] + [0, 0, 1, 1, 1, 1, 0, 0])
    earlier = lane_bench.received_words(received_wave(), 5e-9, 1.8)
    assert list(earlier[:8]) == [1] * 8 and earlier.size == 40


def test_received_words_reject_a_silent_clock_and_missing_or_garbled_bits():
    wave = received_wave()
    with pytest.raises(spice.SimulationError):
        lane_bench.received_words(wave, 30e-9, 1.8)
    del wave["v(rx7)"]
    with pytest.raises(KeyError):
        lane_bench.received_words(wave, 10e-9, 1.8)
    wave = received_wave()
    wave["v(rx3)"] = np.where(wave["time"] > 20e-9, np.nan, wave["v(rx3)"])
    with pytest.raises(ValueError):
        lane_bench.received_words(wave, 10e-9, 1.8)


# energy windows
CURRENTS = {"a_vddq_dq": 10e-3, "a_vddq_dqs": 1.0e-3, "a_vdd_tx": 3e-3, "a_vdd_stx": 0.5e-3,
            "b_vddq_dq": 7e-3, "b_vddq_dqs": 0.8e-3, "b_vdd_tx": 50e-3, "b_vdd_stx": 50e-3,
            "b_vdd_rx": 2e-3, "b_vdd_srx": 0.4e-3}


def supply_currents(time, writer_start, reader_start, count):
    """Each supply draws its own current over its own side's bits and five times as much outside,
    so that a window in the wrong place or of the wrong length reads far off."""
    wave = {}
    for net, amps in CURRENTS.items():
        start = writer_start if net.startswith("a_") else reader_start
        inside = (time >= start) & (time <= start + count * UI)
        wave[f"i(v_{net})"] = -np.where(inside, amps, 5 * amps)
    return wave


def expected_parts(vdd=1.8):
    per_bit = {net: vdd * amps * UI for net, amps in CURRENTS.items()}
    return {"driver": per_bit["a_vddq_dq"], "termination": per_bit["b_vddq_dq"],
            "serializer_predriver": per_bit["a_vdd_tx"], "receiver": per_bit["b_vdd_rx"],
            "strobe_path": (per_bit["a_vddq_dqs"] + per_bit["a_vdd_stx"] + per_bit["b_vddq_dqs"]
                            + per_bit["b_vdd_srx"]) / 8}


def test_energy_parts_each_side_over_its_own_bits():
    print("energy per bit of synthetic supply currents")
    time = np.arange(0.0, 120e-9, 5e-12)
    writer, reader = 30e-9, 34.7e-9
    wave = {"time": time, **supply_currents(time, writer, reader, 96)}
    parts = lane_bench.energy_parts(wave, 1.8, writer, reader, 96)
    for part, value in expected_parts().items():
        assert parts[part] == pytest.approx(value, rel=2e-3), part
    assert parts["driver"] == pytest.approx(11.25e-12, rel=2e-3)

    # one window for both sides reads the writer's bits late
    shared = lane_bench.energy_parts(wave, 1.8, reader, reader, 96)
    assert shared["driver"] > 1.2 * expected_parts()["driver"]
    assert shared["termination"] == pytest.approx(expected_parts()["termination"], rel=2e-3)


def test_energy_parts_reject_a_window_outside_the_wave_and_a_missing_supply():
    time = np.arange(0.0, 120e-9, 5e-12)
    wave = {"time": time, **supply_currents(time, 30e-9, 34.7e-9, 96)}
    with pytest.raises(ValueError):
        lane_bench.energy_parts(wave, 1.8, 30e-9, 70e-9, 96)
    with pytest.raises(ValueError):
        lane_bench.energy_parts(wave, 1.8, 30e-9, 34.7e-9, 0)
    del wave["i(v_b_vdd_srx)"]
    with pytest.raises(KeyError):
        lane_bench.energy_parts(wave, 1.8, 30e-9, 34.7e-9, 96)


# lane figures on a synthetic lane
LANE_OFFSET = 3.65e-9
LANE_FLIGHT = 4.7e-9
LANE_SIGMA = 120e-12
LANE_VREF = 1.2


def kernel_mass(low, high):
    """Mass of the 120 ps Gaussian, cut at 480 ps and renormalised, between low and high."""
    offsets = np.arange(-480e-12, 480e-12 + 0.5e-12, 1e-12)
    weights = np.exp(-0.5 * (offsets / LANE_SIGMA) ** 2)
    return weights[(offsets > low) & (offsets < high)].sum() / weights.sum()


def lane_wave(late_t=0.0, late_c=0.0, slip=5, flip=None):
    """Every vector that lane_figures reads: the writer's NRZ pad, the reader's pad smoothed by a
    Gaussian, sampling clocks a known time off the bit centres, a flat Vref with one dip, the
    received words at the bit slip, and supply currents over each side's bits."""
    bits, first, last = lane_bench.stream()
    launch = LANE_OFFSET + first * UI
    time = np.arange(0.0, launch + LANE_FLIGHT + len(bits) * UI - 15e-9, 1e-12)
    wave = {"time": time}

    def nrz(start):
        index = np.clip(np.floor((time - start) / UI).astype(int), 0, len(bits) - 1)
        return bits[index].astype(float)

    wave["v(xlane.a_dq)"] = 0.9 + 0.9 * nrz(LANE_OFFSET)
    offsets = np.arange(-480e-12, 480e-12 + 0.5e-12, 1e-12)
    kernel = np.exp(-0.5 * (offsets / LANE_SIGMA) ** 2)
    wave["v(xlane.b_dq)"] = np.convolve(1.8 * nrz(LANE_OFFSET + LANE_FLIGHT), kernel / kernel.sum(), mode="same")

    # clk_t centred on even bits, clk_c on odd ones
    start = launch + LANE_FLIGHT
    period = 2 * UI
    wave["v(xlane.xb_rx.clk_t)"] = np.where(
        np.mod(time - start - 0.5 * UI - late_t, period) < period / 2, 1.8, 0.0)
    wave["v(xlane.xb_rx.clk_c)"] = np.where(
        np.mod(time - start - 1.5 * UI - late_c, period) < period / 2, 1.8, 0.0)

    vref = np.full_like(time, LANE_VREF)
    vref[time < 10e-9] = 0.5
    vref[(time > start + 40e-9) & (time < start + 41e-9)] -= 6e-3
    wave["v(xlane.xb_rx.vref)"] = vref

    # one word of ones, the slip, the PRBS, then ones, a byte every 5 ns after a 10 ns release
    received = np.ones(160, dtype=int)
    received[16 + slip:16 + slip + last - first] = bits[first:last]
    if flip is not None:
        received[16 + slip + flip] ^= 1
    bytes_ = received.reshape(-1, 8)
    rises = [12e-9 + 5e-9 * n for n in range(len(bytes_))]
    wave["v(rx_clk)"] = square(time, rises, 2.5e-9)
    for k in range(8):
        wave[f"v(rx{k})"] = square(time, [rise - 2.5e-9 for rise, byte in zip(rises, bytes_) if byte[k]], 5e-9)

    writer = launch + 4 * 8 * UI
    wave.update(supply_currents(time, writer, writer + LANE_FLIGHT, 96))
    return wave


def run_lane_figures(wave, dac_vref=1.2035, slip=5, sampling=None):
    setup = lane_bench.Setup(Path("h"), Path("n"), Path("."), 1.8, "typical")
    return lane_bench.lane_figures(wave, setup, LANE_OFFSET, 10e-9, dac_vref, slip, sampling)


def test_lane_height_at_the_slicers_sampling_instants():
    # odd clock 150 ps late, its slicer taken to sample 150 ps before its clock: centred again
    best = run_lane_figures(lane_wave(late_c=150e-12))[2]
    centred = run_lane_figures(lane_wave(late_c=150e-12), sampling={"t": 0.0, "c": -150e-12})[1]
    assert centred == pytest.approx(best, abs=5e-3)

    # the same shift on the other line moves its instant off the centre instead
    late = run_lane_figures(lane_wave(late_c=150e-12))[1]
    both = run_lane_figures(lane_wave(late_c=150e-12), sampling={"t": -150e-12, "c": -150e-12})[1]
    assert both == pytest.approx(late, abs=5e-3)
    assert both < best - 0.2

    # a delay of half a UI or a missing line is no slicer's
    with pytest.raises(ValueError):
        run_lane_figures(lane_wave(), sampling={"t": 0.0, "c": UI / 2})
    with pytest.raises(KeyError):
        run_lane_figures(lane_wave(), sampling={"t": 0.0})


def test_lane_figures_known_answer():
    print("lane figures of a synthetic lane")
    alignment, height, best_height, delay, width, parts, extremes, offsets = run_lane_figures(
        lane_wave(late_c=150e-12))
    assert (alignment.errors, alignment.bits, alignment.marker_word, alignment.leading_ones) == (0, 128, 1, 5)
    assert delay == pytest.approx(LANE_FLIGHT, abs=5e-12)
    assert best_height == pytest.approx(1.8 * (2 * kernel_mass(-312.5e-12, 312.5e-12) - 1), abs=2e-3)

    # the odd bits sampled 150 ps late set the height
    late = 1.8 * (2 * kernel_mass(-462.5e-12, 162.5e-12) - 1)
    assert late < best_height - 0.2
    assert height == pytest.approx(late, abs=5e-3)

    # open while a lone one stays above 1.2 V: 260.8 ps either side of the centre
    assert width == pytest.approx(2 * 260.8e-12 / UI, abs=0.01)
    for part, value in expected_parts().items():
        assert parts[part] == pytest.approx(value, rel=2e-3), part
    assert extremes["reader_vref_mean_v"] == pytest.approx(LANE_VREF - 6e-3 / 80, abs=2e-5)
    assert extremes["reader_vref_error_v"] == pytest.approx(9.5e-3, abs=1e-5)
    assert extremes["writer_pad_min_v"] == pytest.approx(0.9) and extremes["writer_pad_max_v"] == pytest.approx(1.8)
    assert extremes["reader_pad_max_v"] == pytest.approx(1.8, abs=1e-3)


def test_lane_sampling_offsets_in_both_orders():
    print("each slicer's instant against the middle of the lane's open run at Vref")
    offsets = run_lane_figures(lane_wave(late_c=150e-12))[7]
    assert offsets["t"] == pytest.approx(0.0, abs=2e-12)
    assert offsets["c"] == pytest.approx(150e-12, abs=2e-12)
    offsets = run_lane_figures(lane_wave(late_t=-90e-12, late_c=40e-12))[7]
    assert offsets["t"] == pytest.approx(-90e-12, abs=2e-12)
    assert offsets["c"] == pytest.approx(40e-12, abs=2e-12)

    # the slicer's own sampling delay counts, in its own direction
    offsets = run_lane_figures(lane_wave(), sampling={"t": 20e-12, "c": -35e-12})[7]
    assert offsets["t"] == pytest.approx(20e-12, abs=2e-12)
    assert offsets["c"] == pytest.approx(-35e-12, abs=2e-12)


def test_lane_figures_in_both_orders_and_with_an_error():
    early = run_lane_figures(lane_wave(late_t=150e-12))
    late = run_lane_figures(lane_wave(late_c=150e-12))
    assert early[1] == pytest.approx(late[1], abs=2e-3)
    assert early[1] < early[2] - 0.2
    assert run_lane_figures(lane_wave(flip=77))[0].errors == 1
    assert run_lane_figures(lane_wave(slip=6), slip=5)[0].errors > 30


def test_lane_figures_reject_missing_and_garbled_vectors():
    wave = lane_wave()
    del wave["i(v_a_vdd_tx)"]
    with pytest.raises(KeyError):
        run_lane_figures(wave)
    wave = lane_wave()
    wave["v(xlane.xb_rx.vref)"][60000] = np.nan
    with pytest.raises(ValueError):
        run_lane_figures(wave)


# reader's Vref DAC start
def dac_print(vref=1.3839, skip=None, extra=""):
    """What `print all` shows after the DAC's op: ports, kit-internal body nodes and the DAC's own."""
    lines = ["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000", "c0 = 1.800000e+00",
             "m.xdac.xselect.xs0.msky130_fd_pr__pfet_01v8#body = 1.800000e+00",
             f"vref = {vref:.6e}", "vdd = 1.800000e+00", "vsupply#branch = -7.3e-05"]
    for name in lane_bench.DAC_PORTS:
        if name != skip:
            lines.append(f"xdac.{name} = {1.0 + 0.001 * len(lines):.6e}")
    lines += ["xdac.xbottom0.n1 = 1.080000e-02", "xdac.xtap_line0.mid1 = 3.1e-07"]
    return "\n".join(lines) + "\n" + extra


def test_dac_operating_point_keeps_the_dac_nodes_only():
    start = lane_bench.dac_operating_point(dac_print())
    assert start["vref"] == pytest.approx(1.3839)
    assert start["xbottom0.n1"] == pytest.approx(0.0108)
    assert len(start) == 1 + len(lane_bench.DAC_PORTS) + 2
    assert not any("#" in name or name in ("c0", "vdd") for name in start)


@pytest.mark.parametrize("text", [
    dac_print(skip="tap35"), dac_print(skip="group_b7"), dac_print(skip="g3"),
    dac_print(extra="xdac.tap3 = 1.1\n"), dac_print(extra="xdac.mid = nan\n"),
    dac_print(extra="xdac.mid = 1E+32\n"), dac_print().replace("vref = ", "vref_other = "),
])
def test_dac_operating_point_rejects_missing_repeated_and_garbled_nodes(text):
    with pytest.raises(spice.SimulationError):
        lane_bench.dac_operating_point(text)


def test_lane_deck_starts_the_dac_without_an_ideal_element_on_the_ip(tmp_path):
    print("lane deck: Vref DAC from initial conditions")
    setup = lane_bench.Setup(tmp_path / "h", tmp_path / "n", tmp_path, 1.8, "typical")
    codes = {"pu": 18, "pd": 18, "vref": 35, "dqs_t": 50, "dqs_c": 54, "trim_t": 33, "trim_c": 28}
    start = lane_bench.dac_operating_point(dac_print())
    text, _ = lane_bench.lane_deck(setup, codes, 3.65e-9, 90e-12, 20e-9, start)
    lines = text.splitlines()
    conditions = {line.split("=")[0][len(".ic v("):-1]: float(line.split("=")[1])
                  for line in lines if line.startswith(".ic")}
    assert conditions["xlane.xb_rx.vref"] == pytest.approx(1.3839)
    assert conditions["xlane.xb_rx.xvref.xbottom0.n1"] == pytest.approx(0.0108)
    assert all(f"xlane.xb_rx.xvref.{name}" in conditions for name in lane_bench.DAC_PORTS)
    assert conditions["b_vdd_rx"] == conditions["vref_code_hi"] == 1.8

    # code 35 drives codes 0, 1 and 5 high from t = 0, and the DAC's supply is not ramped
    ports = next(line for line in lines if line.startswith("xlane ")).split()[1:]
    vref_ports = [ports[lane_bench.LANE_PORTS.index(f"vref{k}")] for k in range(6)]
    assert vref_ports == ["vref_code_hi", "vref_code_hi", "0", "0", "0", "vref_code_hi"]
    trim_t = [ports[lane_bench.LANE_PORTS.index(f"trim_t{k}")] for k in range(6)]
    trim_c = [ports[lane_bench.LANE_PORTS.index(f"trim_c{k}")] for k in range(6)]
    assert trim_t == ["logic_hi", "0", "0", "0", "0", "logic_hi"]
    assert trim_c == ["0", "0", "logic_hi", "logic_hi", "logic_hi", "0"]
    assert "v_b_vdd_rx b_vdd_rx 0 1.8" in lines
    assert "vvref_code vref_code_source 0 1.8" in lines
    assert not any(line.startswith("v_b_vdd_rx") and "pwl" in line for line in lines)

    # no switch anywhere, and no source or element of the deck on a node inside the lane
    netlist = lines[:lines.index(".control")]
    elements = [line for line in netlist if line[:1].isalpha() and not line.startswith("xlane ")]
    assert not any(line[0] in "sw" for line in elements)
    assert not any("xlane." in line for line in elements)
    assert ".model vref_hold_switch" not in text
    with pytest.raises(ValueError):
        lane_bench.dac_initial_conditions({"tap0": 1.0}, 1.8)


def test_say_prefixes_only_figures_of_a_second_pass(tmp_path, capsys):
    copy = tmp_path / "command.log"
    lane_bench.say("errors = 0")
    spice.Output.prefix, spice.Output.copy = "short_", copy
    try:
        lane_bench.say("errors = 1")
        lane_bench.say("lane: 112.3 ns of transient")
        lane_bench.say("  pu_code 18 = start")
    finally:
        spice.Output.prefix, spice.Output.copy = "", None
    lane_bench.say("bits = 128")
    assert capsys.readouterr().out.splitlines() == [
        "errors = 0", "short_errors = 1", "lane: 112.3 ns of transient", "  pu_code 18 = start", "bits = 128"]
    assert copy.read_text().splitlines() == ["errors = 1", "lane: 112.3 ns of transient", "  pu_code 18 = start"]


def test_training_lines_take_the_same_prefix(capsys):
    from model import lane_training

    spice.Output.prefix = "short_"
    try:
        lane_training.say("vref_code = 33")
        lane_bench.say("errors = 0")
    finally:
        spice.Output.prefix = ""
    assert capsys.readouterr().out.splitlines() == ["short_vref_code = 33", "short_errors = 0"]
