"""ngspice runs and deck pieces"""
import contextlib
import fcntl
import math
import os
import re
import resource
import subprocess
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEAF_BLOCKS = [
    "serializer", "predriver", "output_stage", "strobe_receiver", "strobe_delay",
    "vref_dac", "slicer", "deserializer", "zq_pullup_replica", "zq_pulldown_replica",
    "zq_reference", "zq_comparator",
]
FAILURES = re.compile(r"^\s*(error|fatal)|timestep too small|no such vector|"
                      r"could not find|simulation\(s\) aborted|simulation interrupted due to error", re.I | re.M)

# ngspice 45 in batch mode exits 0 after each of these, so the log is the only witness
IGNORED = re.compile(r"^.*\b(ignored|ignoring)\b.*$", re.I | re.M)
UNKNOWN_COMMAND = re.compile(r"^.*: no such command available in ngspice\s*$", re.M)
WRITE_FAILED = re.compile(r"^\S.*: (No such file or directory|Permission denied|Is a directory|"
                          r"Read-only file system|No space left on device)\s*$", re.M)
MISSING_VECTOR = re.compile(r"^.*is not available or has zero length.*$", re.M)
OUTPUT_COMMAND = re.compile(r"^\s*(wrdata|write)\s+(\S+)", re.I | re.M)

# ngspice's result of a division by zero in a B source or a let
OVERFLOW = 1e32

# HSPICE compatibility lets ngspice share the kit's binned models between instances, and
# skywaterpdk skips checks that the kit's models never need, which halves the lane's set-up.
# Every deck takes the same init, because the output stage reads differently without hsa.
SPICEINIT = ("set ngbehavior=hsa", "set skywaterpdk")


class SimulationError(RuntimeError):
    pass


def outputs(deck):
    """Files that the deck's wrdata and write commands name, relative to its folder."""
    deck = Path(deck)
    return [deck.parent / name for _, name in OUTPUT_COMMAND.findall(deck.read_text())]


# Decks of one folder may run side by side, so the init file is rewritten only when it changes.
_INIT_LOCK = threading.Lock()
_LAST_RUN = threading.local()


def write_spiceinit(folder, lines=SPICEINIT):
    path = Path(folder, ".spiceinit")
    text = "".join(f"{line}\n" for line in lines)
    with _INIT_LOCK:
        if not path.exists() or path.read_text() != text:
            path.write_text(text)


def check_log(text, where="ngspice"):
    """Raise on any failure that ngspice prints but does not signal by its exit code."""
    for pattern, what in ((FAILURES, "reported"), (IGNORED, "ignored a line"),
                          (UNKNOWN_COMMAND, "met an unknown command"), (WRITE_FAILED, "failed a write"),
                          (MISSING_VECTOR, "met a missing vector")):
        found = pattern.search(text)
        if found:
            raise SimulationError(f"{where} {what}: '{found.group(0).strip()}'")


def run(deck, log, spiceinit=SPICEINIT):
    """Run one ngspice deck in batch mode; raise when it fails."""
    deck, log = Path(deck), Path(log)

    # remove what an earlier run left
    files = outputs(deck)
    for path in [log, *files]:
        path.unlink(missing_ok=True)
    if spiceinit is not None:
        write_spiceinit(deck.parent, spiceinit)
    _LAST_RUN.cpu = math.nan

    # wait4 gives this run's own CPU time, which other threads' runs do not disturb
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent,
                                   stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    _LAST_RUN.cpu = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise SimulationError(f"ngspice exited {process.returncode} on {deck}; see {log}")
    check_log(text, f"ngspice on {deck.name}")
    missing = [path.name for path in files if not path.exists()]
    if missing:
        raise SimulationError(f"ngspice wrote no {', '.join(missing)} for {deck}; see {log}")
    return text


# Lane decks at once on the machine
# A lane deck holds about 4.1 GB while it runs, almost all of it the kit's model cards copied into
# every MOSFET, so six at once overrun the 24 GB of the machine and the kernel kills one.
LANE_SLOTS = 3
SLOT_FOLDER = Path(os.environ.get("TMPDIR", "/tmp")) / "cedova_lane_slots"


def try_slot(folder=SLOT_FOLDER, slots=LANE_SLOTS):
    """An open, locked slot file, or None while every slot is held."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for number in range(slots):
        handle = open(folder / f"slot{number}", "w")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return handle
    return None


@contextlib.contextmanager
def lane_slot(report, folder=SLOT_FOLDER, slots=LANE_SLOTS, poll=10.0):
    """Hold one of the machine's lane slots, waiting for one to free."""
    handle = try_slot(folder, slots)
    if handle is None:
        report(f"lane: all {slots} lane slots in {folder} are held, waiting for one")
        while handle is None:
            time.sleep(poll)
            handle = try_slot(folder, slots)
    report(f"lane: holding {Path(handle.name).name} of {slots}")
    try:
        yield
    finally:
        handle.close()


# Progress and figures of the lane bench. Its state lives here, because the bench runs as a
# script while the modules that it calls import it under its package name.
FIGURE_LINE = re.compile(r"^[a-z][a-z0-9_]* = ")


class Output:
    """Where say prints. A second channel's pass names its figures with a prefix, and copies its
    lines as they are into its own run folder's log."""
    prefix = ""
    copy = None


def say(text):
    print(Output.prefix + text if Output.prefix and FIGURE_LINE.match(text) else text, flush=True)
    if Output.copy is not None:
        with open(Output.copy, "a") as handle:
            handle.write(text + "\n")


def last_cpu():
    """CPU seconds of the last ngspice run that this thread started, NaN before any."""
    return getattr(_LAST_RUN, "cpu", math.nan)


def finite(value, name="value"):
    """The value as a float; raise on NaN, inf and ngspice's 1E+32."""
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{name} is {value}")
    if abs(number) >= OVERFLOW:
        raise ValueError(f"{name} is {value}, ngspice's result of a division by zero")
    return number


def cpu_seconds():
    """User and system CPU time of this process and every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def print_cpu():
    print(f"cpu_s = {cpu_seconds():.1f}", flush=True)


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
