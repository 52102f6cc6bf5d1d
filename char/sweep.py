"""Characterisation helpers"""
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "runs" / "char"
TABLES = ROOT / "char" / "tables"
CORNERS = ("typical", "slow", "fast")
NUMBER = re.compile(r"^\s*([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)\s*$")

sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT))
import corner  # noqa: E402
from model import measure, spice  # noqa: E402


class SimulationError(RuntimeError):
    pass


def supply(name):
    return float(corner.corners()[name]["vdd"])


def corner_names(arguments):
    names = list(arguments) or list(CORNERS)
    known = corner.corners()
    for name in names:
        if name not in known:
            sys.exit(f"unknown corner {name}; choose from {', '.join(known)}")
    return names


def junctions(width, fingers=1):
    """Drain and source area and perimeter of a single- or multi-finger MOSFET."""
    area = width * 0.29
    perimeter = 2 * (width / fingers + 0.29) * fingers
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def run(deck, name, corner_name):
    """Write the deck with the corner's model header in front and run it in batch mode."""
    folder = RUNS / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(corner.header(corner_name))
    path = folder / f"{name}.sp"
    path.write_text(deck.replace("CORNER_HEADER", ".include corner.spice"))

    # Run with an empty init, because the committed tables were made without the project's.
    try:
        log = spice.run(path, folder / f"{name}.log", spiceinit=())
    except spice.SimulationError as error:
        raise SimulationError(str(error)) from None
    failed = [line for line in log.splitlines()
              if re.search(r"\berror\b|\bfailed\b|singular|timestep too small", line, re.I)]
    if failed:
        raise SimulationError(f"ngspice {path}: {'; '.join(failed[:3])}")
    return folder


def read_columns(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by the given names, in column order.
    """
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path}: missing")
    try:
        wave = measure.read_wrdata(path)
    except ValueError as error:
        raise SimulationError(str(error)) from None
    if len(wave) != len(names):
        raise SimulationError(f"{path}:1: {len(wave)} columns, expected {len(names)}")
    return dict(zip(names, wave.values()))


def read_values(text, names):
    """Pick `name = value` lines out of ngspice output; every name must be there once."""
    values = {}
    for line in text.splitlines():
        if "=" not in line:
            continue
        key, _, value = line.partition("=")
        key = key.strip()
        if key in names:
            match = NUMBER.match(value)
            if not match:
                raise SimulationError(f"{key}: not a number ({value.strip()})")
            values[key] = float(match.group(1))
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"missing from ngspice output: {', '.join(missing)}")
    return values


def gm_over_id(vgs, current):
    """gm/ID in 1/V from an I-V sweep, by central differences."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if vgs.ndim != 1 or vgs.shape != current.shape or len(vgs) < 3:
        raise ValueError("gm_over_id needs two equal 1-D arrays of three points or more")
    if np.any(np.diff(vgs) <= 0):
        raise ValueError("gate voltage must increase")
    if np.any(current <= 0):
        raise ValueError("drain current must be nonzero")
    return np.gradient(current, vgs) / current


def strong_branch(ratio):
    """Indices from the peak of gm/ID towards strong inversion, gm/ID strictly falling.

    Points that do not fall below every earlier one are dropped, because the
    model's numerical ripple would otherwise break the interpolation.
    """
    ratio = np.asarray(ratio)
    start = int(np.argmax(ratio))
    keep = [start]
    for index in range(start + 1, len(ratio)):
        if ratio[index] < ratio[keep[-1]]:
            keep.append(index)
    return np.array(keep)


def crossings(time, wave, level, edge):
    """Times at which the wave crosses level, rising or falling, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.ndim != 1 or len(time) < 2:
        raise ValueError("crossings needs two equal 1-D arrays")
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge}")
    above = wave > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def delay(time, start, end, level, start_edge, end_edge, after=0.0):
    """Time from the first start edge after `after` to the next end edge."""
    begin = crossings(time, start, level, start_edge)
    begin = begin[begin >= after]
    if len(begin) == 0:
        raise SimulationError(f"no {start_edge} edge on the start wave after {after:g} s")
    finish = crossings(time, end, level, end_edge)
    finish = finish[finish > begin[0]]
    if len(finish) == 0:
        raise SimulationError(f"no {end_edge} edge on the end wave after {begin[0]:g} s")
    return finish[0] - begin[0]


def write_table(name, script, columns, rows, formats):
    """Write a CSV table under char/tables with the generated-file line first."""
    TABLES.mkdir(parents=True, exist_ok=True)
    path = TABLES / name
    lines = [f"# generated by char/{script}; do not edit", ",".join(columns)]
    for row in rows:
        lines.append(",".join(format(value, spec) if isinstance(value, float) else str(value)
                              for value, spec in zip(row, formats)))
    path.write_text("\n".join(lines) + "\n")
    print(f"  wrote {path.relative_to(ROOT)} ({len(rows)} rows)")
    return path
