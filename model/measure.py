"""Lane measurements"""
from dataclasses import dataclass

import numpy as np

UI = 625e-12


# PRBS7, x^7 + x^6 + 1
def prbs7(count, seed=0x7F):
    if not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed must be 1..127, got {seed}")
    state = seed
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append((state >> 6) & 1)
        state = ((state << 1) | new) & 0x7F
    return np.array(bits, dtype=int)


# ngspice's result of a division by zero in a B source
OVERFLOW = 1e32


def check_values(values, name="signal"):
    """The values as a float array; raise on NaN, inf and ngspice's 1E+32."""
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds NaN or inf")
    if np.any(np.abs(values) >= OVERFLOW):
        raise ValueError(f"{name} holds 1E+32 or more, ngspice's result of a division by zero")
    return values


def read_wrdata(path, names=None, header=True):
    """Vectors of an ngspice wrdata file by name, the scale under its own name first.

    With header, the file was written with wr_vecnames and wr_singlescale, and names, when given,
    must all be among its vectors. Without header, it holds a scale and value pair for each of the
    given names, as ngspice writes by default, and the scale comes back as time. Every value must
    parse and be finite, and the scale must never go back."""
    with open(path) as handle:
        # name the columns
        if header:
            columns = [name.lower() for name in handle.readline().split()]
            if len(columns) < 2 or any(_is_number(name) for name in columns):
                raise ValueError(f"{path}:1: no vector names on the first line")
            repeated = sorted({name for name in columns if columns.count(name) > 1})
            if repeated:
                raise ValueError(f"{path}:1: vector {', '.join(repeated)} written twice")
            missing = [name for name in names or () if name.lower() not in columns]
            if missing:
                raise ValueError(f"{path}:1: no vector {', '.join(missing)} among {' '.join(columns)}")
            first = 2
        else:
            if not names:
                raise ValueError(f"{path}: a file without vector names needs the names of its vectors")
            repeated = sorted({name for name in names if list(names).count(name) > 1})
            if repeated:
                raise ValueError(f"{path}: vector {', '.join(repeated)} asked for twice")
            columns = [part for name in names for part in ("time", name)]
            first = 1

        # parse every row
        rows, numbers = [], []
        for number, line in enumerate(handle, start=first):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(columns):
                raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {len(columns)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: unreadable value in '{line.strip()}'") from None
            numbers.append(number)
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two time points")
    table = np.array(rows)

    # reject NaN, inf and 1E+32
    bad = ~np.isfinite(table) | (np.abs(np.nan_to_num(table)) >= OVERFLOW)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise ValueError(f"{path}:{numbers[row]}: {columns[column]} is {rows[row][column]!r}, "
                         "NaN, inf or ngspice's 1E+32 of a division by zero")

    # one scale that never goes back
    scale = table[:, 0]
    if not header:
        skewed = np.flatnonzero(np.any(table[:, 2::2] != scale[:, None], axis=1))
        if skewed.size:
            raise ValueError(f"{path}:{numbers[skewed[0]]}: the vectors do not share one time axis")
    back = np.flatnonzero(np.diff(scale) < 0)
    if back.size:
        row = back[0] + 1
        raise ValueError(f"{path}:{numbers[row]}: {columns[0]} goes back from {scale[row - 1]:.6e} "
                         f"to {scale[row]:.6e}")
    if header:
        return {name: table[:, column] for column, name in enumerate(columns)}
    return {"time": scale, **{name: table[:, 2 * index + 1] for index, name in enumerate(names)}}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def crossings(time, signal, level, edge):
    """Interpolated times where the signal crosses level, edge 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, got {edge!r}")
    time, signal = check_values(time, "time"), check_values(signal)
    if time.shape != signal.shape:
        raise ValueError(f"time has {time.size} points and the signal {signal.size}")
    above = signal > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, signal, instants):
    time, signal = check_values(time, "time"), check_values(signal)
    instants = check_values(instants, "sampling instants")
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise ValueError("sampling instant outside the waveform")
    return np.interp(instants, time, signal)


@dataclass
class SlipComparison:
    marker_word: int
    leading_ones: int
    errors: int
    bits: int


def compare_at_slip(received, sent, slip):
    """Received bits against the sent PRBS at a given bit slip, as the logic aligns them.

    The received bits pair into 16-bit words from the first byte after the reset release. The
    first word that is not all ones holds the first PRBS bit, slip bits from its start. Raise when
    no such word arrives or fewer bits than were sent follow it.
    """
    received = np.asarray(received, dtype=int)
    sent = np.asarray(sent, dtype=int)
    if isinstance(slip, bool) or not isinstance(slip, (int, np.integer)) or not 0 <= slip < 16:
        raise ValueError(f"bit slip must be an integer from 0 to 15, got {slip!r}")
    if sent.size == 0:
        raise ValueError("no sent bits to compare")
    if received.size % 8 or not np.isin(received, (0, 1)).all():
        raise ValueError("received bits must be whole bytes of 0 and 1")
    words = received[:received.size // 16 * 16].reshape(-1, 16)
    marked = np.flatnonzero((words == 0).any(axis=1))
    if marked.size == 0:
        raise ValueError(f"none of {len(words)} received words holds a zero, so no PRBS bit arrived")
    marker = int(marked[0])
    start = 16 * marker + int(slip)
    if start + sent.size > received.size:
        raise ValueError(f"only {received.size - start} bits follow the first PRBS bit at slip {slip}, "
                         f"{sent.size} were sent")
    errors = int(np.sum(received[start:start + sent.size] != sent))
    leading = int(np.argmin(words[marker]))
    return SlipComparison(marker, leading, errors, int(sent.size))


def edge_after_gap(edges, instant, period, margin):
    """Index of the first edge after instant, which must end a gap of more than 1.5 periods that
    holds instant at least margin away from both of its edges."""
    edges = check_values(edges, "edges")
    later = np.flatnonzero(edges > instant)
    if later.size == 0:
        raise ValueError(f"no edge after {instant:.4e} s")
    index = int(later[0])
    if index == 0:
        raise ValueError(f"no edge before {instant:.4e} s")
    before, after = edges[index - 1], edges[index]
    if after - before < 1.5 * period:
        raise ValueError(f"edges {before:.4e} and {after:.4e} s around {instant:.4e} s are no static gap")
    if instant - before < margin or after - instant < margin:
        raise ValueError(f"{instant:.4e} s lies within {margin:.1e} s of the gap's edges "
                         f"{before:.4e} and {after:.4e} s")
    return index


def bit_levels(time, signal, bits, start, ui=UI, phase=0.5):
    """Signal at start + (n + phase) * ui for every bit n."""
    instants = start + (np.arange(len(bits)) + phase) * ui
    return sample(time, signal, instants)


def vertical_opening(values, bits):
    values = check_values(values, "levels")
    bits = np.asarray(bits, dtype=int)
    if values.shape != bits.shape:
        raise ValueError(f"{values.size} levels for {bits.size} bits")
    ones, zeros = values[bits == 1], values[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise ValueError("an eye needs both ones and zeros")
    return ones.min() - zeros.max()


def best_delay(time, signal, bits, launch, delays, ui=UI):
    """Delay from launch to the start of a bit window whose centre gives the widest opening."""
    openings = [vertical_opening(bit_levels(time, signal, bits, launch + delay, ui), bits)
                for delay in delays]
    best = int(np.argmax(openings))
    return delays[best], openings[best]


def eye_height_at(time, signal, instants, bits, launch, delay, ui=UI):
    """Opening at given sampling instants, each judged against the bit it falls in."""
    instants = check_values(instants, "sampling instants")
    launch, delay = check_values([launch, delay], "launch and delay")
    index = np.floor((instants - launch - delay) / ui).astype(int)
    keep = (index >= 0) & (index < len(bits))
    if keep.sum() == 0:
        raise ValueError("no sampling instant falls on a compared bit")
    values = sample(time, signal, instants[keep])
    return vertical_opening(values, np.asarray(bits)[index[keep]])


def eye_run(time, signal, bits, launch, delay, vref, ui=UI, step=1e-12):
    """Edges of the run of open phases at threshold vref that holds the bit centre, in s from the
    centre of the bit window that starts at launch + delay, or None when the centre is closed.

    The run is followed up to a whole UI either side, because the centre that the lane passes is its
    best-height instant, which on a short channel sits near one edge of the eye."""
    bits = np.asarray(bits, dtype=int)
    time, signal = check_values(time, "time"), check_values(signal)
    vref = float(check_values(vref, "vref"))
    phases = np.arange(-ui, ui + step / 2, step)

    def is_open(phase):
        values = bit_levels(time, signal, bits, launch + delay + phase, ui)
        ones, zeros = values[bits == 1], values[bits == 0]
        return ones.min() > vref and zeros.max() < vref

    flags = np.array([is_open(phase) for phase in phases])
    centre = len(phases) // 2
    if not flags[centre]:
        return None
    left = centre
    while left > 0 and flags[left - 1]:
        left -= 1
    right = centre
    while right < len(flags) - 1 and flags[right + 1]:
        right += 1
    return float(phases[left]), float(phases[right] + step)


def eye_width(time, signal, bits, launch, delay, vref, ui=UI, step=1e-12):
    """Width in UI of the run of open phases at threshold vref that holds the bit centre."""
    run = eye_run(time, signal, bits, launch, delay, vref, ui, step)
    return 0.0 if run is None else (run[1] - run[0]) / ui


def offset_from_centre(phases, centre, ui=UI):
    """Mean signed distance of sampling phases from an eye's centre, each taken within half a UI
    of it; positive when the phases lie late. Phases and centre share one frame, in s."""
    phases = check_values(np.atleast_1d(np.asarray(phases, dtype=float)), "sampling phases")
    centre = float(check_values(centre, "eye centre"))
    if phases.size == 0:
        raise ValueError("no sampling phase to place in the eye")
    offsets = np.mod(phases - centre + ui / 2, ui) - ui / 2
    return float(np.mean(offsets))


def energy(time, current, volts, start, stop):
    """Energy a supply delivers between start and stop; current as ngspice reports it."""
    start, stop = check_values([start, stop], "energy window")
    volts = float(check_values(volts, "supply voltage"))
    if stop <= start:
        raise ValueError("energy window is empty")
    time, current = check_values(time, "time"), check_values(current, "current")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"energy window {start:.4e} to {stop:.4e} s lies outside the wave "
                         f"({time[0]:.4e} to {time[-1]:.4e} s)")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    power = -volts * np.interp(grid, time, current)
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid)))
