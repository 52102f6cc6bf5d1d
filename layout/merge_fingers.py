"""Extracted output stage with merged fingers"""
import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

MOSFET_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
PARAMETER = re.compile(r"^(\w+)=(\S+)$")
JUNCTION = ("ad", "as", "pd", "ps")
KNOWN = ("w", "l", "m", *JUNCTION)

# ngspice's result of a division by zero, and no size that an extraction writes
OVERFLOW = 1e32


class NetlistError(ValueError):
    pass


def joined_lines(text, source="netlist"):
    """Netlist lines with continuation lines folded into the line above, each with the number
    of the line that it starts on."""
    lines, numbers = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
            numbers.append(number)
    return lines, numbers


def parameters(words, line, where):
    found = {}
    for word in words:
        match = PARAMETER.match(word)
        if not match:
            raise NetlistError(f"{where}: unread word {word!r} in: {line}")
        name, text = match.groups()
        if name not in KNOWN:
            raise NetlistError(f"{where}: unknown parameter {name!r} in: {line}")
        if name in found:
            raise NetlistError(f"{where}: parameter {name!r} given twice in: {line}")
        try:
            value = float(text)
        except ValueError as error:
            raise NetlistError(f"{where}: parameter {word!r} is not a number in: {line}") from error
        if not math.isfinite(value) or abs(value) >= OVERFLOW:
            raise NetlistError(f"{where}: parameter {word!r} is no finite size in: {line}")
        found[name] = value
    return found


def finger(line, where):
    """A MOSFET line as its nets, model and parameters, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOSFET_MODELS:
        return None
    drain, gate, source, bulk = words[1:5]
    values = parameters(words[6:], line, where)
    missing = [name for name in ("w", "l", *JUNCTION) if name not in values]
    if missing:
        raise NetlistError(f"{where}: {', '.join(missing)} missing in: {line}")

    # sizes positive, junctions not negative, m a whole count
    for name in ("w", "l"):
        if values[name] <= 0:
            raise NetlistError(f"{where}: {name}={values[name]:g} is not positive in: {line}")
    for name in JUNCTION:
        if values[name] < 0:
            raise NetlistError(f"{where}: {name}={values[name]:g} is negative in: {line}")
    count = values.pop("m", 1.0)
    if count < 1 or count != int(count):
        raise NetlistError(f"{where}: m={count:g} is not a whole count of devices in: {line}")
    return {"name": words[0], "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": words[5], "count": int(count), **values}


def merge(text, source="netlist"):
    """The netlist with the parallel fingers of each MOSFET merged into one multi-finger device.

    Fingers are parallel when they share model, gate, bulk and length, per-finger width and the
    pair of source and drain nets in either order. A line with m stands for m fingers. Each net's
    junction areas and perimeters are summed over the fingers that touch it, so the merged device
    carries the same junctions."""
    lines, numbers = joined_lines(text, source)
    groups = defaultdict(list)
    order = []
    for index, line in enumerate(lines):
        device = finger(line, f"{source}:{numbers[index]}")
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
        count = sum(device["count"] for device in fingers)
        area = {one: [0.0, 0.0], other: [0.0, 0.0]}
        for device in fingers:
            area[device["drain"]][0] += device["count"] * device["ad"]
            area[device["drain"]][1] += device["count"] * device["pd"]
            area[device["source"]][0] += device["count"] * device["as"]
            area[device["source"]][1] += device["count"] * device["ps"]
        if one == other:
            area[one] = [sum(d["count"] * (d["ad"] + d["as"]) for d in fingers),
                         sum(d["count"] * (d["pd"] + d["ps"]) for d in fingers)]
        merged[first] = (f"{fingers[0]['name']} {one} {gate} {other} {bulk} {model} "
                         f"w={width * count:.6g} l={length:.6g} nf={count} "
                         f"ad={area[one][0]:.6g} pd={area[one][1]:.6g} "
                         f"as={area[other][0]:.6g} ps={area[other][1]:.6g}")
        dropped.update(index for index, _ in groups[key][1:])

    out = []
    for index, line in enumerate(lines):
        if index in dropped:
            continue
        out.append(merged.get(index, line))
    fingers = sum(device["count"] for group in groups.values() for _, device in group)
    return "\n".join(out) + "\n", fingers, len(order)


def main():
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of an extracted netlist")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    args = parser.parse_args()
    try:
        text, fingers, devices = merge(args.extracted.read_text(), str(args.extracted))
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
