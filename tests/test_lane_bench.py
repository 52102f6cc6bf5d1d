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
    assert last - first == plant.PRBS_BITS >= 128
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
