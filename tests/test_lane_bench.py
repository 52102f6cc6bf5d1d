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


def test_pick_strobe_half_ui_or_one_and_a_half():
    codes = [0, 4, 8, 12]
    assert lane_bench.pick_strobe(codes, [200e-12, 300e-12, 320e-12, 400e-12], UI)[0] == 8
    assert lane_bench.pick_strobe(codes, [700e-12, 800e-12, 930e-12, 1000e-12], UI)[0] == 8
    assert lane_bench.pick_strobe(codes, [400e-12, 320e-12, 300e-12, 200e-12], UI)[0] == 4


def test_unwrap_adds_a_period_after_a_slip():
    period = 2 * UI
    delays = np.array([1.0e-9, 1.2e-9, 0.2e-9, 0.4e-9])
    assert lane_bench.unwrap(delays, period) == pytest.approx([1.0e-9, 1.2e-9, 1.45e-9, 1.65e-9])


def test_strobe_delays_known_answer():
    period, hold, start, vdd = 2 * UI, 3 * 2 * UI, 2 * 2 * UI, 1.8
    time = np.arange(0.0, start + 2 * hold, 1e-12)
    phase = np.mod(time, period)
    differential = np.where(phase < UI, 0.2, -0.2)
    delays = [200e-12, 350e-12]
    clk = np.zeros_like(time)
    for n, delay in enumerate(delays):
        window = (time >= start + n * hold) & (time < start + (n + 1) * hold)
        shifted = np.mod(time - delay, period) < UI
        clk[window] = np.where(shifted[window], vdd, 0.0)
    wave = {"time": time, "v(inp)": differential / 2, "v(inn)": -differential / 2, "v(clk_t)": clk}
    found = lane_bench.strobe_delays(wave, [0, 4], start, hold, vdd, period)
    assert found == pytest.approx(delays, abs=2e-12)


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
