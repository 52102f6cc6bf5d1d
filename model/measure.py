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


# ngspice wrdata with wr_singlescale and wr_vecnames
def read_wrdata(path):
    with open(path) as handle:
        header = [name.lower() for name in handle.readline().split()]
        if len(header) < 2:
            raise ValueError(f"{path}: no vector names on the first line")
        repeated = sorted({name for name in header if header.count(name) > 1})
        if repeated:
            raise ValueError(f"{path}: vector {', '.join(repeated)} written twice")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {len(header)}")
            rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two time points")
    table = check_values(rows, str(path))
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time is not monotonic")
    return {name: table[:, column] for column, name in enumerate(header)}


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
class Alignment:
    offset: int
    errors: int
    bits: int


def align_words(received, sent, first, last, min_bits=127):
    """Bit offset that maps received bits onto sent[first:last] with the fewest errors.

    received[i] is compared with sent[i + offset]. Only received bits that land
    inside [first, last) count. Ties go to the smaller offset.
    """
    received = np.asarray(received, dtype=int)
    sent = np.asarray(sent, dtype=int)
    if received.size == 0 or sent.size == 0:
        raise ValueError("no bits to align")
    best = None
    for offset in range(-received.size + 1, sent.size):
        index = np.arange(received.size) + offset
        inside = (index >= first) & (index < last)
        count = int(inside.sum())
        if count < min_bits:
            continue
        errors = int(np.sum(received[inside] != sent[index[inside]]))
        if best is None or errors < best.errors:
            best = Alignment(offset, errors, count)
    if best is None:
        raise ValueError(f"no offset overlaps {min_bits} bits of the compared region")
    return best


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
    instants = np.asarray(instants)
    index = np.floor((instants - launch - delay) / ui).astype(int)
    keep = (index >= 0) & (index < len(bits))
    if keep.sum() == 0:
        raise ValueError("no sampling instant falls on a compared bit")
    values = sample(time, signal, instants[keep])
    return vertical_opening(values, np.asarray(bits)[index[keep]])


def eye_width(time, signal, bits, launch, delay, vref, ui=UI, step=1e-12):
    """Width in UI of the open phases around the bit centre at threshold vref."""
    bits = np.asarray(bits, dtype=int)
    time, signal = check_values(time, "time"), check_values(signal)
    vref = float(check_values(vref, "vref"))
    phases = np.arange(-ui / 2, ui / 2 + step / 2, step)

    def is_open(phase):
        values = bit_levels(time, signal, bits, launch + delay + phase, ui)
        ones, zeros = values[bits == 1], values[bits == 0]
        return ones.min() > vref and zeros.max() < vref

    flags = np.array([is_open(phase) for phase in phases])
    centre = len(phases) // 2
    if not flags[centre]:
        return 0.0
    left = centre
    while left > 0 and flags[left - 1]:
        left -= 1
    right = centre
    while right < len(flags) - 1 and flags[right + 1]:
        right += 1
    return (phases[right] - phases[left] + step) / ui


def energy(time, current, volts, start, stop):
    """Energy a supply delivers between start and stop; current as ngspice reports it."""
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
