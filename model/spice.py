"""ngspice runs and deck pieces"""
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEAF_BLOCKS = [
    "serializer", "predriver", "output_stage", "strobe_receiver", "strobe_delay",
    "vref_dac", "slicer", "deserializer", "zq_pullup_replica", "zq_pulldown_replica",
    "zq_reference", "zq_comparator",
]
FAILURES = re.compile(r"^\s*(error|fatal)|timestep too small|no such vector|"
                      r"could not find|simulation\(s\) aborted|simulation interrupted due to error", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def run(deck, log):
    """Run one ngspice deck in batch mode; raise when it fails."""
    deck, log = Path(deck), Path(log)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck}; see {log}")
    found = FAILURES.search(text)
    if found:
        raise SimulationError(f"ngspice reported '{found.group(0).strip()}' on {deck}; see {log}")
    return text


def header_vdd(header):
    found = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text(), re.M)
    if not found:
        raise ValueError(f"{header}: no '.param vdd=' line")
    return float(found.group(1))


def netlist_from(folder, out):
    """Concatenate the leaf blocks of one folder into a netlist file."""
    parts = []
    for block in LEAF_BLOCKS:
        path = Path(folder) / f"{block}.sp"
        if not path.exists():
            raise FileNotFoundError(path)
        parts.append(path.read_text())
    Path(out).write_text("\n".join(parts))
    return Path(out)


def thermometer(code):
    """Code 0..35 as 17 thermometer bits and the half-leg bit."""
    if not 0 <= code <= 35:
        raise ValueError(f"calibration code {code} outside 0..35")
    return [1 if k < code // 2 else 0 for k in range(17)] + [code % 2]


def binary(code, width):
    if not 0 <= code < 2 ** width:
        raise ValueError(f"code {code} does not fit {width} bits")
    return [(code >> k) & 1 for k in range(width)]


def pwl(points):
    """PWL source text from (time, value) pairs, dropping repeated times."""
    cleaned = []
    for time, value in points:
        if cleaned and time <= cleaned[-1][0]:
            raise ValueError(f"PWL time {time} does not advance")
        cleaned.append((time, value))
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in cleaned) + ")"


def nrz(bits, start, ui, edge, low, high):
    """PWL points of an NRZ waveform whose bit n starts at start + n * ui."""
    points = [(0.0, high if bits[0] else low)]
    level = bits[0]
    for n, bit in enumerate(bits[1:], start=1):
        if bit != level:
            time = start + n * ui
            points.append((time, high if level else low))
            points.append((time + edge, high if bit else low))
            level = bit
    return points
