"""Pull-down impedance of the drawn output stage"""
import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from char import corner  # noqa: E402
from model import spice  # noqa: E402

# Paths stay relative to the project's root, because signoff runs its faults in a copy.
GDS = Path("build/gds/output_stage.gds")
WORK = Path("build/stage_impedance")
LIMITS = Path("signoff/cedova.limits.toml")
ROW = "driver_impedance"
CODE = 18
CORNER = "typical"

INSIDE = "pull-down inside its window"
OUTSIDE = "pull-down out of its window"
RESULT = re.compile(r"^pulldown_ohm\s*=\s*(.*?)\s*$", re.M)
TOP_CELL = re.compile(r"^\.subckt output_stage\b[^\n]*\n(.*?)^\.ends\b[^\n]*\n?", re.M | re.S | re.I)

EXTRACT = """gds read {gds}
load output_stage
select top cell
extract all
ext2spice lvs
ext2spice -o {netlist}
quit -noprompt
"""


class MeasureError(RuntimeError):
    pass


def row_line(text, row, key):
    """Line of one key of the named row in a limits text; the row's name line without the key."""
    lines = text.splitlines()
    named = [number for number, line in enumerate(lines)
             if re.fullmatch(rf'\s*name\s*=\s*"{re.escape(row)}"\s*', line)]
    if not named:
        return "?"
    first = named[0]
    while first > 0 and not lines[first].lstrip().startswith("["):
        first -= 1
    for number in range(first + 1, len(lines)):
        if lines[number].lstrip().startswith("["):
            break
        if re.match(rf"\s*{key}\s*=", lines[number]):
            return number + 1
    return named[0] + 1


def window(text, row=ROW, source=LIMITS):
    """Bounds of one row of the limits file, in ohm."""
    try:
        specs = tomllib.loads(text).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{source}: {error}") from None
    rows = [spec for spec in specs if spec.get("name") == row]
    if len(rows) != 1:
        raise MeasureError(f"{source}: the limits hold {len(rows)} rows named {row}")

    # each bound a finite, positive number
    bounds = []
    for key in ("min", "max"):
        where = f"{source}:{row_line(text, row, key)}"
        value = rows[0].get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise MeasureError(f"{where}: row {row} has no numeric {key}")
        try:
            bound = spice.finite(value, f"row {row} {key}")
        except ValueError as error:
            raise MeasureError(f"{where}: {error}") from None
        if bound <= 0:
            raise MeasureError(f"{where}: row {row} {key} of {bound} ohm is not positive")
        bounds.append(bound)
    low, high = bounds
    if not low < high:
        raise MeasureError(f"{source}:{row_line(text, row, 'min')}: row {row} bounds {low} and {high} "
                           "are out of order")
    return low, high


def inside(ohm, bounds):
    low, high = bounds
    return low <= ohm <= high


def gate_levels(code):
    """Gate levels as shares of VDDQ: pull-ups off, the pull-down at the code."""
    levels = {"gpu_f": 1, **{f"gpu{k}": 1 for k in range(18)}, "gpd_f": 1}
    levels.update({f"gpd{k}": bit for k, bit in enumerate(spice.thermometer(code))})
    return levels


def flattened(text, nets):
    """The extracted netlist with the output stage's devices lifted to the top level.

    Magic declares no ports on the top cell, so its devices go in at the top level, where the
    deck's sources reach them by their label names."""
    found = TOP_CELL.search(text)
    if not found:
        raise MeasureError("the extracted netlist holds no output_stage cell")
    body = found.group(1)
    words = set(re.findall(r"[^\s=]+", body.lower()))
    missing = [net for net in nets if net.lower() not in words]
    if missing:
        raise MeasureError(f"the extracted output_stage has no net {', '.join(missing[:5])}")
    return text[:found.start()] + body + text[found.end():]


def reading(log):
    """The one pulldown_ohm that the ngspice log prints, as a finite positive number."""
    values = RESULT.findall(log)
    if len(values) != 1:
        raise MeasureError(f"the ngspice log prints pulldown_ohm {len(values)} times")
    try:
        ohm = spice.finite(values[0], "pulldown_ohm")
    except ValueError as error:
        raise MeasureError(str(error)) from None
    if ohm <= 0:
        raise MeasureError(f"pulldown_ohm is {values[0]}, so the pad current has the wrong sign")
    return ohm


def deck(header, netlist, vdd, code):
    levels = gate_levels(code)
    return [
        f"* Pull-down of the extracted output stage at code {code}",
        f".include {header}",
        f".include {netlist}",
        f"vvddq vddq 0 {vdd}",
        "vvss vss 0 0",
        f"vpad pad 0 {vdd / 2}",
        *(f"v{gate} {gate} 0 {vdd * level}" for gate, level in levels.items()),
        ".control",
        "set num_threads=1",
        "op",
        "let r = v(pad) / (-i(vpad))",
        'echo "pulldown_ohm = $&r"',
        ".endc",
        ".end",
    ]


def extract(gds, work):
    """Extract the GDS with Magic, capacitance only."""
    if not gds.is_file():
        raise MeasureError(f"{gds} is missing; make gds draws it")
    magicrc = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not magicrc.is_file():
        raise MeasureError(f"{magicrc} is missing; PDK_ROOT must name the SKY130 kit")

    # clear an earlier netlist, so that a failed extraction can't pass on it
    netlist = work / "output_stage.spice"
    netlist.unlink(missing_ok=True)
    script = work / "extract.tcl"
    script.write_text(EXTRACT.format(gds=gds.resolve(), netlist=netlist.resolve()))

    # run Magic
    log = work / "extract.log"
    with open(log, "w") as handle:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), script.name],
                                cwd=work, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"Magic exited {result.returncode}; see {log}")
    if not netlist.is_file():
        raise MeasureError(f"Magic wrote no {netlist}; see {log}")
    return netlist


def simulate(netlist, work, header, code):
    """Run the pull-down at the code in ngspice and return its resistance at VDDQ/2."""
    vdd = spice.header_vdd(header)
    levels = gate_levels(code)

    # lift the top cell and write the deck
    flat = work / "output_stage_flat.spice"
    flat.write_text(flattened(netlist.read_text(), ["pad", "vddq", "vss", *levels]))
    path = work / "pulldown.sp"
    path.write_text("\n".join(deck(header.resolve(), flat.resolve(), vdd, code)) + "\n")

    # run ngspice and read its log
    try:
        log = spice.run(path, work / "pulldown.log")
    except spice.SimulationError as error:
        raise MeasureError(str(error)) from None
    return reading(log)


def measure(gds=GDS, work=WORK, limits=LIMITS, corner_name=CORNER, code=CODE):
    """Pull-down resistance and the row's bounds; raise when either can't be had."""
    # read the row's window
    if not limits.is_file():
        raise MeasureError(f"{limits} is missing")
    bounds = window(limits.read_text(), source=limits)
    work.mkdir(parents=True, exist_ok=True)

    print(f"extracting {gds} with Magic (capacitance only)", flush=True)
    netlist = extract(gds, work)

    print(f"simulating the pull-down at code {code}, pad at VDDQ/2, {corner_name} corner", flush=True)
    header = work / f"{corner_name}.spice"
    header.write_text(corner.header(corner_name))
    return simulate(netlist, work, header, code), bounds


def main():
    parser = argparse.ArgumentParser(description="Pull-down impedance of the extracted output stage")
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--work", type=Path, default=WORK)
    args = parser.parse_args()

    try:
        ohm, bounds = measure(args.gds, args.work)
    except (OSError, KeyError, ValueError, MeasureError) as error:
        print(f"stage impedance failed: {error}", file=sys.stderr)
        return 2

    # judge the pull-down
    print(f"pulldown_ohm = {ohm:.3f}")
    print(f"{ROW} window {bounds[0]} to {bounds[1]} ohm")
    if inside(ohm, bounds):
        print(INSIDE)
        return 0
    print(OUTSIDE)
    return 1


if __name__ == "__main__":
    sys.exit(main())
