"""Lane plots"""
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import lane_bench, measure  # noqa: E402
from model.measure import UI  # noqa: E402


def eye(run, out):
    """Slicer-input eye of a lane run, folded on the bit windows it was measured with."""
    run = Path(run)
    summary = json.loads((run / "lane.json").read_text())
    wave = measure.read_wrdata(run / "lane.txt")
    bits, first, last = lane_bench.stream()
    launch = summary["tx_offset_s"] + first * UI
    delay = summary["channel_delay_s"]
    time, pad = wave["time"], wave["v(xlane.b_dq)"]

    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    grid = np.arange(-UI, UI, 2e-12)
    for n in range(1, last - first - 1):
        centre = launch + delay + (n + 0.5) * UI
        axes.plot(grid * 1e12, np.interp(centre + grid, time, pad), color="tab:blue", lw=0.4, alpha=0.5)

    # sampling instants of both slicers, folded on their bits
    strobes = np.concatenate([
        measure.crossings(time, wave["v(xlane.xb_rx.clk_t)"], summary["vdd"] / 2, "rise"),
        measure.crossings(time, wave["v(xlane.xb_rx.clk_c)"], summary["vdd"] / 2, "rise")])
    inside = (strobes > launch + delay + UI) & (strobes < launch + delay + (last - first - 1) * UI)
    phase = strobes[inside] - launch - delay
    offset = phase - (np.floor(phase / UI) + 0.5) * UI
    axes.axvspan(offset.min() * 1e12, offset.max() * 1e12, color="tab:red", alpha=0.2, label="strobe instants")
    axes.axhline(summary["vref_v"], color="tab:green", lw=0.8, label="Vref")
    axes.set_xlabel("time from bit centre (ps)")
    axes.set_ylabel("slicer input (V)")
    axes.set_title(f"Lane eye, {summary['corner']}, schematic, {summary['bits']} bits")
    axes.legend(loc="lower right", fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] != "eye":
        sys.exit("usage: plots.py eye RUN_FOLDER OUT.png")
    eye(sys.argv[2], sys.argv[3])
