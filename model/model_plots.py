"""Model plots"""
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import link  # noqa: E402
from model.measure import UI  # noqa: E402

LABELS = {"t": "clk_t (even slicer)", "c": "clk_c (odd slicer)"}


def bathtub(run, out):
    """Estimated BER against the sampling instant for both slicers at their trained thresholds."""
    run = Path(run)
    data = np.load(run / "eye_long.npz")
    eyes = {line: link.Eye(data["phase"], data[f"worst_one_{line}"], data[f"worst_zero_{line}"], float(data["mask"]))
            for line in LABELS}
    trace = json.loads((run / "training_long.json").read_text())
    plant = json.loads((run / "plant.json").read_text())

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for line, view in trace["views"].items():
        phase = view["instant"] - UI * np.floor(view["instant"] / UI)
        left, right = eyes[line].edges(phase, view["threshold"])
        instants = np.linspace(left - 20e-12, right + 20e-12, 400)
        ber = np.clip(link.bathtub(instants, left, right), 1e-18, 1)
        axes.semilogy(instants * 1e12, ber, label=LABELS[line])
        axes.axvline(phase * 1e12, linestyle=":", color=axes.lines[-1].get_color())
    axes.axhline(link.BER, color="k", linewidth=0.8)
    axes.set_ylim(1e-18, 1)
    axes.set_xlabel("sampling instant from the bit start at the pad (ps)")
    axes.set_ylabel("estimated BER")
    axes.set_title(f"Bathtub, long channel, {plant['corner']} (model)", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


def training(run, out):
    """Passing strobe and Vref codes at the trained settings, with the chosen codes."""
    run = Path(run)
    trace = json.loads((run / "training_long.json").read_text())
    plant = json.loads((run / "plant.json").read_text())

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 3.6), dpi=100)
    for offset, line in enumerate(("t", "c")):
        flags = np.array(trace["strobe_pass"][line], dtype=float)
        top.fill_between(np.arange(len(flags)), offset, offset + 0.8 * flags, step="mid", label=LABELS[line])
        top.plot([trace[f"dqs_code_{line}"]] * 2, [offset, offset + 0.8], "k", linewidth=1.5)
    top.set_xlabel("dqs_code at the trained Vref")
    top.set_yticks([])
    top.legend(fontsize=7, loc="upper right")
    flags = np.array(trace["vref_pass"], dtype=float)
    bottom.fill_between(np.arange(len(flags)), 0, flags, step="mid", color="tab:green")
    bottom.plot([trace["vref_code"]] * 2, [0, 1], "k", linewidth=1.5)
    bottom.set_xlabel("vref_code at the trained strobe codes")
    bottom.set_yticks([])
    top.set_title(f"Passing codes and chosen codes, long channel, {plant['corner']} (model)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


def main():
    parser = argparse.ArgumentParser(description="Model plots from one model run folder")
    parser.add_argument("plot", choices=["bathtub", "training"])
    parser.add_argument("run", type=Path)
    parser.add_argument("out", type=Path)
    args = parser.parse_args()
    {"bathtub": bathtub, "training": training}[args.plot](args.run, args.out)


if __name__ == "__main__":
    main()
