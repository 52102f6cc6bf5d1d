"""Lane testbench pieces"""
import numpy as np
import pytest

from model import lane_bench, spice
from model.measure import UI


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


def test_stream_layout():
    bits, first, last = lane_bench.stream()
    assert first == lane_bench.PREAMBLE_WORDS * 8
    assert last - first == lane_bench.PRBS_WORDS * 8 >= 127
    assert len(bits) % 8 == 0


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
    assert line.split()[4] == "7.0e-12"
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
