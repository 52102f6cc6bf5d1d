"""Lane eye plots"""
import json

import numpy as np
import pytest

from model import lane_bench, plots, spice
from model.measure import UI

VDD = 1.8
TX_OFFSET = 1e-9
DELAY = 0.5e-9
STEP = 2.5e-12
CLOCK_T_AFTER_CENTRE = 20e-12
CLOCK_C_AFTER_CENTRE = -15e-12
LOG = """lane over the long channel at {corner}
slicer_sampling_t_ps = 27.5
slicer_sampling_c_ps = 28.8
errors = 0
bits = 128
eye_height_mv = 237.6
eye_width_ui = 0.544
"""


def clock(time, rises, edge=20e-12):
    """A clock whose rises cross VDD/2 at the given instants, each high for one UI."""
    points = sorted([(rise - edge / 2, 0.0) for rise in rises] + [(rise + edge / 2, VDD) for rise in rises]
                    + [(rise + UI - edge / 2, VDD) for rise in rises] + [(rise + UI + edge / 2, 0.0) for rise in rises])
    return np.interp(time, [t for t, _ in points], [v for _, v in points])


def lane_run(folder, corner="typical", log=LOG):
    """A lane run folder whose DQ pad holds 1.0 V for a zero and 1.8 V for a one at each bit centre."""
    bits, first, last = lane_bench.stream()
    origin = TX_OFFSET + DELAY
    centres = origin + (np.arange(len(bits)) + 0.5) * UI
    time = np.arange(0, origin + (len(bits) + 1) * UI, STEP)
    pad = np.interp(time, centres, np.where(bits == 1, 1.8, 1.0))
    clk_t = clock(time, centres[first::2] + CLOCK_T_AFTER_CENTRE)
    clk_c = clock(time, centres[first + 1::2] + CLOCK_C_AFTER_CENTRE)

    folder.mkdir(parents=True)
    table = np.column_stack([time, pad, clk_t, clk_c])
    np.savetxt(folder / "lane.txt", table, header="time v(xlane.b_dq) v(xlane.xb_rx.clk_t) v(xlane.xb_rx.clk_c)",
               comments="")
    summary = {"corner": corner, "vdd": VDD, "tx_offset_s": TX_OFFSET, "channel_delay_s": DELAY, "vref_v": 1.38}
    (folder / "lane.json").write_text(json.dumps(summary))
    (folder / "command.log").write_text(log.format(corner=corner))
    return folder


# folding and sampling instants
def test_fold_samples_each_window_about_its_centre():
    time = np.linspace(0, 10e-9, 4001)
    grid = np.array([-UI / 2, 0.0, UI / 4])
    traces = plots.fold(time, time, 1e-9, 3, grid)
    centres = 1e-9 + (np.arange(3) + 0.5) * UI
    assert traces == pytest.approx(centres[:, None] + grid[None, :], abs=1e-15)


def test_sampling_offsets_are_signed_from_the_bit_centre():
    time = np.arange(0, 10e-9, STEP)
    start = 1e-9
    centres = start + (np.arange(12) + 0.5) * UI
    late = plots.sampling_offsets(time, clock(time, centres[::2] + 30e-12), VDD / 2, start, 12, 10e-12)
    assert late == pytest.approx(np.full(6, 40e-12), abs=1e-14)
    early = plots.sampling_offsets(time, clock(time, centres[::2] - 50e-12), VDD / 2, start, 12, 0.0)
    assert early == pytest.approx(np.full(6, -50e-12), abs=1e-14)


def test_sampling_offsets_count_only_compared_bits():
    time = np.arange(0, 10e-9, STEP)
    rises = 1e-9 + (np.arange(12) + 0.5) * UI
    offsets = plots.sampling_offsets(time, clock(time, rises[::2]), VDD / 2, 1e-9 + 4 * UI, 4, 0.0)
    assert len(offsets) == 2
    with pytest.raises(ValueError):
        plots.sampling_offsets(time, clock(time, rises[::2]), VDD / 2, 8e-9, 1, 0.0)


# lane run folders
def test_lane_eye_folds_the_compared_bits(tmp_path):
    eye = plots.lane_eye(lane_run(tmp_path / "typical"))
    bits, first, last = lane_bench.stream()
    centre = int(np.argmin(abs(eye.grid)))
    assert eye.grid[centre] == 0.0
    assert eye.traces[:, centre] == pytest.approx(np.where(bits[first + 1:last - 1] == 1, 1.8, 1.0), abs=1e-9)
    assert eye.offsets["t"] == pytest.approx(CLOCK_T_AFTER_CENTRE + 27.5e-12, abs=1e-14)
    assert eye.offsets["c"] == pytest.approx(CLOCK_C_AFTER_CENTRE + 28.8e-12, abs=1e-14)
    assert len(eye.offsets["t"]) == len(eye.offsets["c"]) == (last - first) // 2
    assert eye.printed["eye_height_mv"] == 237.6 and eye.printed["bits"] == 128
    assert eye.vref == 1.38 and eye.corner == "typical"


@pytest.mark.parametrize("missing", ["lane.txt", "lane.json", "command.log"])
def test_lane_eye_fails_on_a_missing_file(tmp_path, missing):
    run = lane_run(tmp_path / "typical")
    (run / missing).unlink()
    with pytest.raises(FileNotFoundError):
        plots.lane_eye(run)


@pytest.mark.parametrize("line", ["eye_width_ui = 0.544", "slicer_sampling_c_ps = 28.8"])
def test_lane_eye_fails_on_a_garbled_or_missing_figure(tmp_path, line):
    run = lane_run(tmp_path / "typical", log=LOG.replace(line, line.split("=")[0] + "= nan"))
    with pytest.raises(spice.SimulationError):
        plots.lane_eye(run)
    (run / "command.log").write_text(LOG.replace(line, ""))
    with pytest.raises(spice.SimulationError):
        plots.lane_eye(run)


def test_eyes_draws_three_corners_into_a_small_png(tmp_path):
    for corner in plots.CORNERS:
        lane_run(tmp_path / "lane" / corner, corner)
    out = tmp_path / "eye_long.png"
    plots.eyes(tmp_path / "lane", out)
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert out.stat().st_size < 60_000


def test_eyes_fails_without_a_corner(tmp_path):
    for corner in ("typical", "fast"):
        lane_run(tmp_path / "lane" / corner, corner)
    out = tmp_path / "eye_long.png"
    with pytest.raises(FileNotFoundError):
        plots.eyes(tmp_path / "lane", out)
    assert not out.exists()


def test_eyes_reads_the_short_channel_from_its_subfolder(tmp_path):
    for corner in plots.CORNERS:
        lane_run(tmp_path / "lane" / corner / "short", corner)
    out = tmp_path / "eye_short.png"
    plots.eyes(tmp_path / "lane", out, "short")
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    with pytest.raises(FileNotFoundError):
        plots.eyes(tmp_path / "lane", tmp_path / "eye_long.png")
