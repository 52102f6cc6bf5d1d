"""Extracted output stage with merged fingers"""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

MOSFET_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
PARAMETER = re.compile(r"^(\w+)=(\S+)$")
JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def joined_lines(text):
    """Netlist lines with continuation lines folded into the line above."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parameters(words, line):
    found = {}
    for word in words:
        match = PARAMETER.match(word)
        if not match:
            raise NetlistError(f"unread word {word!r} in: {line}")
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise NetlistError(f"parameter {word!r} is not a number in: {line}") from error
    return found


def finger(line):
    """A MOSFET line as its nets, model and parameters, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOSFET_MODELS:
        return None
    drain, gate, source, bulk = words[1:5]
    values = parameters(words[6:], line)
    missing = [name for name in ("w", "l", *JUNCTION) if name not in values]
    if missing:
        raise NetlistError(f"{', '.join(missing)} missing in: {line}")
    return {"name": words[0], "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": words[5], **values}


def merge(text):
    """The netlist with the parallel fingers of each MOSFET merged into one multi-finger device.

    Fingers are parallel when they share model, gate, bulk and length, per-finger width and the
    pair of source and drain nets in either order. Each net's junction areas and perimeters are
    summed over the fingers that touch it, so the merged device carries the same junctions."""
    lines = joined_lines(text)
    groups = defaultdict(list)
    order = []
    for index, line in enumerate(lines):
        device = finger(line)
        if device is None:
            continue
        ends = tuple(sorted((device["drain"], device["source"])))
        key = (device["model"], device["gate"], device["bulk"], ends, device["l"], device["w"])
        if key not in groups:
            order.append((index, key))
        groups[key].append((index, device))

    merged = {}
    dropped = set()
    for first, key in order:
        fingers = [device for _, device in groups[key]]
        model, gate, bulk, (one, other), length, width = key
        area = {one: [0.0, 0.0], other: [0.0, 0.0]}
        for device in fingers:
            area[device["drain"]][0] += device["ad"]
            area[device["drain"]][1] += device["pd"]
            area[device["source"]][0] += device["as"]
            area[device["source"]][1] += device["ps"]
        if one == other:
            area[one] = [sum(d["ad"] + d["as"] for d in fingers), sum(d["pd"] + d["ps"] for d in fingers)]
        merged[first] = (f"{fingers[0]['name']} {one} {gate} {other} {bulk} {model} "
                         f"w={width * len(fingers):.6g} l={length:.6g} nf={len(fingers)} "
                         f"ad={area[one][0]:.6g} pd={area[one][1]:.6g} "
                         f"as={area[other][0]:.6g} ps={area[other][1]:.6g}")
        dropped.update(index for index, _ in groups[key][1:])

    out = []
    for index, line in enumerate(lines):
        if index in dropped:
            continue
        out.append(merged.get(index, line))
    return "\n".join(out) + "\n", sum(len(group) for group in groups.values()), len(order)


def main():
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of an extracted netlist")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    args = parser.parse_args()
    try:
        text, fingers, devices = merge(args.extracted.read_text())
    except (OSError, NetlistError) as error:
        print(f"merge failed: {error}", file=sys.stderr)
        sys.exit(1)
    if devices == 0:
        print(f"merge failed: {args.extracted} holds no MOSFET", file=sys.stderr)
        sys.exit(1)
    args.merged.write_text(text)
    print(f"{args.extracted}: {fingers} fingers merged into {devices} devices, written to {args.merged}")


if __name__ == "__main__":
    main()
