"""Lane plots"""
import io
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import lane_bench, measure  # noqa: E402
from model.measure import UI  # noqa: E402

CORNERS = ("typical", "slow", "fast")
LINES = ("t", "c")
PRINTED = ("errors", "bits", "eye_height_mv", "eye_width_ui", "slicer_sampling_t_ps", "slicer_sampling_c_ps")
CHANNELS = {"": "long channel (0.7 m)", "short": "short channel (0.3 m)"}
GRID_POINTS = 501
PALETTE_COLOURS = 48


@dataclass
class LaneEye:
    corner: str
    grid: np.ndarray
    traces: np.ndarray
    offsets: dict
    vref: float
    printed: dict


def fold(time, signal, start, count, grid):
    """The signal around the centre of each of count bit windows from start, at grid offsets."""
    centres = start + (np.arange(count) + 0.5) * UI
    instants = (centres[:, None] + np.asarray(grid)[None, :]).ravel()
    return measure.sample(time, signal, instants).reshape(count, len(grid))


def sampling_offsets(time, clock, level, start, count, after_rise):
    """One slicer's sampling instants inside count bits from start, each as its offset from the
    centre of the bit that it falls in. The slicer samples after_rise after its clock's rise."""
    instants = measure.crossings(time, clock, level, "rise") + after_rise
    instants = instants[(instants > start) & (instants < start + count * UI)]
    if instants.size == 0:
        raise ValueError("no sampling instant falls on a compared bit")
    phase = instants - start
    return phase - (np.floor(phase / UI) + 0.5) * UI


def lane_eye(run):
    """Slicer-input eye of one lane run folder (lane.txt, lane.json and command.log), folded on the
    compared bits about the best-height instant that the lane measured its width from."""
    run = Path(run)
    summary = json.loads((run / "lane.json").read_text())
    printed = lane_bench.figures((run / "command.log").read_text(), PRINTED)
    wave = measure.read_wrdata(run / "lane.txt")
    time = wave["time"]
    bits, first, last = lane_bench.stream()
    start = summary["tx_offset_s"] + first * UI + summary["channel_delay_s"]
    count = last - first

    # fold every bit but the first and last, so each window stays inside the compared bits
    grid = np.linspace(-UI, UI, GRID_POINTS)
    traces = fold(time, wave["v(xlane.b_dq)"], start + UI, count - 2, grid)

    offsets = {line: sampling_offsets(time, wave[f"v(xlane.xb_rx.clk_{line})"], summary["vdd"] / 2, start,
                                      count, printed[f"slicer_sampling_{line}_ps"] * 1e-12)
               for line in LINES}
    return LaneEye(summary["corner"], grid, traces, offsets, summary["vref_v"], printed)


def panel(axes, eye):
    axes.plot(eye.grid * 1e12, eye.traces.T, color="tab:blue", lw=0.4)
    for line, style in zip(LINES, ("-", "--")):
        axes.axvline(eye.offsets[line].mean() * 1e12, color="tab:red", lw=1.0, linestyle=style,
                     label=f"clk_{line} slicer sampling")
    axes.axhline(eye.vref, color="tab:green", lw=0.8, label="trained Vref")
    figures = eye.printed
    axes.set_title(f"{eye.corner}: {figures['errors']:.0f} errors in {figures['bits']:.0f} bits\n"
                   f"height {figures['eye_height_mv']:.1f} mV, width {figures['eye_width_ui']:.3f} UI", fontsize=8)
    axes.set_xlabel("time from the best-height instant (ps)", fontsize=8)
    axes.tick_params(labelsize=7)


def save_small(figure, out):
    """Write the figure as a PNG with a small palette, which keeps a plot of many traces near 50 kB."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=PALETTE_COLOURS)
    image.save(out, optimize=True)
    print(f"wrote {out}, {Path(out).stat().st_size / 1024:.0f} kB")


def eye(run, out):
    """One lane run's eye."""
    lane = lane_eye(run)
    figure, axes = plt.subplots(figsize=(4.2, 3.2), dpi=100)
    panel(axes, lane)
    axes.set_ylabel("slicer input (V)", fontsize=8)
    axes.legend(loc="lower right", fontsize=7)
    figure.tight_layout()
    save_small(figure, out)


def eyes(bench, out, channel=""):
    """The typical, slow and fast runs of one lane bench side by side, from bench/CORNER, or
    bench/CORNER/short for the short channel."""
    bench = Path(bench)
    lanes = []
    for corner in CORNERS:
        print(f"reading {bench / corner / channel}")
        lanes.append(lane_eye(bench / corner / channel))
    figure, axes = plt.subplots(1, len(lanes), figsize=(8.4, 3.3), dpi=90, sharey=True)
    for place, lane in zip(axes, lanes):
        panel(place, lane)
    axes[0].set_ylabel("slicer input (V)", fontsize=8)
    figure.legend(*axes[0].get_legend_handles_labels(), loc="lower center", ncol=3, fontsize=7, frameon=False)
    figure.suptitle(f"Lane eye at the reader's slicer input, {CHANNELS[channel]}", fontsize=9)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save_small(figure, out)


if __name__ == "__main__":
    commands = {"eye": eye, "eyes": eyes}
    if not 4 <= len(sys.argv) <= 5 or sys.argv[1] not in commands or (len(sys.argv) == 5 and sys.argv[4] != "short"):
        sys.exit("usage: plots.py eye RUN_FOLDER OUT.png | plots.py eyes BENCH_FOLDER OUT.png [short]")
    commands[sys.argv[1]](*sys.argv[2:])
