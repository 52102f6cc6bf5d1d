"""gm/ID tables"""
import math
import sys

import numpy as np

import sweep

DEVICES = {
    "nfet_01v8": ("n", 0.15),
    "pfet_01v8": ("p", 0.15),
    "nfet_01v8_lvt": ("n", 0.35),
}
LENGTHS = (0.15, 0.25, 0.5, 1.0, 2.0)
WIDTH = 5.0
DRAIN = 0.9
STEP = 0.002
TARGETS = tuple(range(4, 25, 2))
PARAMETERS = ("gm", "gds", "cgg", "cgso", "cgdo", "cgbo")


def deck(device, lengths, vdd):
    polarity = DEVICES[device][0]
    model = f"sky130_fd_pr__{device}"
    lines = [f"* gm/ID sweep, {device}", "CORNER_HEADER", ""]

    # place one device per length on a shared gate, each drain with its own source
    if polarity == "n":
        lines.append("vs s 0 0")
    else:
        lines.append(f"vs s 0 {vdd}")
    lines.append("vg g 0 0")
    drain = DRAIN if polarity == "n" else vdd - DRAIN
    names = ["vg"]
    saves = []
    for index, length in enumerate(lengths):
        lines.append(f"vd{index} d{index} 0 {drain}")
        lines.append(f"xm{index} d{index} g s s {model} w={WIDTH} l={length} "
                     + sweep.junctions(WIDTH))
        names.append(f"id{index}")
        saves.append(f"i(vd{index})")
        for parameter in PARAMETERS:
            names.append(f"{parameter}{index}")
            saves.append(f"@m.xm{index}.m{model}[{parameter}]")

    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saves),
              f"dc vg 0 {vdd + STEP / 2:.4f} {STEP}",
              "wrdata sweep.txt " + " ".join(saves),
              ".endc", ".end", ""]
    return "\n".join(lines), names


def table_rows(sweep_data, lengths, polarity, vdd):
    rows = []
    gate = sweep_data["vg"]
    for index, length in enumerate(lengths):
        current = np.abs(sweep_data[f"id{index}"])
        vgs = gate if polarity == "n" else vdd - gate
        order = np.argsort(vgs)
        vgs = vgs[order]
        current = current[order]

        # Drop points below 1 nA per um, because the gm/ID peak can sit on the leakage floor.
        keep = current > 1e-9 * WIDTH
        vgs = vgs[keep]
        current = current[keep]
        pick = {name: sweep_data[f"{name}{index}"][order][keep] for name in PARAMETERS}
        ratio = sweep.gm_over_id(vgs, current)
        branch = sweep.strong_branch(ratio)

        # interpolate against falling gm/ID
        falling = ratio[branch][::-1]
        capacitance = pick["cgg"] + pick["cgso"] + pick["cgdo"] + pick["cgbo"]
        columns = {
            "density": current / WIDTH * 1e6,
            "vgs": vgs,
            "gain": pick["gm"] / pick["gds"],
            "ft": pick["gm"] / (2 * math.pi * capacitance) / 1e9,
        }
        reach = [target for target in TARGETS if falling[0] <= target <= falling[-1]]
        if len(reach) < len(TARGETS):
            print(f"  L = {length} um: gm/ID spans {falling[0]:.1f} to {falling[-1]:.1f}, "
                  f"no row at {', '.join(str(t) for t in TARGETS if t not in reach)}")
        for target in reach:
            values = {name: float(np.interp(target, falling, column[branch][::-1]))
                      for name, column in columns.items()}
            rows.append((length, float(target), values["density"], values["vgs"],
                         values["gain"], values["ft"]))
    return rows


def characterise(device, corner_name):
    polarity, shortest = DEVICES[device]
    lengths = [length for length in LENGTHS if length >= shortest]
    vdd = sweep.supply(corner_name)
    text, names = deck(device, lengths, vdd)
    print(f"{corner_name}: {device}, L = {', '.join(str(length) for length in lengths)} um")
    folder = sweep.run(text, f"gmid_{device}", corner_name)
    data = sweep.read_columns(folder / "sweep.txt", names)
    rows = table_rows(data, lengths, polarity, vdd)
    sweep.write_table(f"gmid_{device}_{corner_name}.csv", "gmid.py",
                      ("l_um", "gm_id_per_v", "id_per_w_ua_um", "vgs_v", "gm_gds", "ft_ghz"),
                      rows, (".2f", ".0f", ".4g", ".4f", ".4g", ".4g"))


def main(arguments):
    for corner_name in sweep.corner_names(arguments):
        for device in DEVICES:
            characterise(device, corner_name)


if __name__ == "__main__":
    main(sys.argv[1:])
