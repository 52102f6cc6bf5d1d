"""Link model: pulse responses, peak distortion, bathtub and training"""
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.stats import norm

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure, plant  # noqa: E402
from model.measure import UI  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
STEP = 1e-12
SIGMA_RJ = 4e-12
BER = 1e-12
TRIM_SPAN = 250e-12
ZQ_STEP_CLOCKS = 6
AGGRESSORS = ("agg1", "agg2")
CHANNEL_STOP = 30e-9
LAUNCH = 100e-12
SETTLED_V = 2e-3


# channel runs
def channel_deck(channel, vdd, source_ohm, termination_ohm, edge, stop=CHANNEL_STOP):
    """Step responses of the victim, each aggressor and the strobe pair, each on its own copy
    of the channel in one transient, because an altered source does not restart cleanly."""
    lines = [f"* {channel} step responses", f".include {BENCHES / (channel + '.sp')}",
             f"vterm rail 0 {vdd:g}"]
    ports = ["dq", "dqs_t", "dqs_c", *AGGRESSORS]
    runs = {"victim": {"dq": (0, vdd)}, "agg1": {"agg1": (0, vdd)}, "agg2": {"agg2": (0, vdd)},
            "strobe": {"dqs_t": (0, vdd), "dqs_c": (vdd, 0)}}
    for name, driven in runs.items():
        nodes = " ".join(f"{name}_a_{port}" for port in ports) + " " + " ".join(f"{name}_b_{port}" for port in ports)
        lines.append(f"x{name} {nodes} 0 {channel}")
        for port in ports:
            low, high = driven.get(port, (0, 0))
            near = source_ohm if port in ("dq", "dqs_t", "dqs_c") else 45.0
            far = termination_ohm if port in ("dq", "dqs_t", "dqs_c") else 45.0
            lines += [f"v{name}_{port} {name}_s_{port} 0 pwl(0 {low:g} {LAUNCH:g} {low:g} {LAUNCH + edge:g} {high:g})",
                      f"rs_{name}_{port} {name}_s_{port} {name}_a_{port} {near:g}",
                      f"rt_{name}_{port} {name}_b_{port} rail {far:g}"]
    vectors = " ".join(f"v({name}_b_{port})" for name in runs for port in ("dq", "dqs_t", "dqs_c"))
    return lines + [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                    f"tran 1p {stop:g} 0 4p", f"wrdata {channel}_steps.txt {vectors}", ".endc", ".end"]


def resample(time, values, stop=CHANNEL_STOP):
    grid = np.arange(0.0, stop, STEP)
    if time[0] > 0 or time[-1] < stop - STEP:
        raise ValueError("step response does not cover the run")
    return np.interp(grid, time, values)


def settled(values, name):
    tail = values[-2000:]
    if np.ptp(tail) > SETTLED_V:
        raise ValueError(f"{name} step response still moves {np.ptp(tail) * 1e3:.1f} mV at the end of the run")


def to_pulse(step, ui=UI):
    """Pulse response of one bit from a step response on the model grid."""
    shift = int(round(ui / STEP))
    delayed = np.concatenate([np.full(shift, step[0]), step[:-shift]])
    return step - delayed


def crossing(values, level):
    """First time on the model grid at which values pass level, either way."""
    start = values[0] - level
    index = np.flatnonzero(np.sign(values - level) != np.sign(start))
    if index.size == 0 or index[0] == 0:
        raise ValueError(f"response never crosses {level:.4f}")
    k = index[0]
    return (k - 1 + (level - values[k - 1]) / (values[k] - values[k - 1])) * STEP


@dataclass
class Pulses:
    """Pulse responses at the receiver pad for a bit launched at time 0."""
    base: float
    victim: np.ndarray
    aggressors: list
    bit_start: float
    strobe_crossing: float
    edge_20_80: float
    swing: float

    @property
    def data_skew(self):
        return self.bit_start - self.strobe_crossing


def fold(response, period):
    """Steady-state sum of a response repeated every period samples, over one period."""
    folded = np.zeros(period)
    for start in range(0, len(response), period):
        chunk = response[start:start + period]
        folded[:len(chunk)] += chunk
    return folded


def toggle_crossing(difference, ui=UI):
    """Rising crossing of a strobe that toggles every UI, from its differential step response.

    A running strobe crosses earlier than a step from rest, because the lossy line has not
    settled to either rail between its edges. The crossing nearest the step's own is returned,
    in the step response's time frame."""
    if difference[-1] < difference[0]:
        difference = -difference
    base, final = difference[0], difference[-1]
    if final - base <= SETTLED_V:
        raise ValueError("strobe step response does not move")
    period = 2 * int(round(ui / STEP))
    wave = base + fold(to_pulse(difference - base, ui), period)
    middle = (base + final) / 2
    rising = np.flatnonzero((wave < middle) & (np.roll(wave, -1) >= middle))
    if rising.size != 1:
        raise ValueError(f"running strobe crosses its middle rising {rising.size} times a period")
    k = int(rising[0])
    following = wave[(k + 1) % period]
    phase = (k + (middle - wave[k]) / (following - wave[k])) * STEP
    step = crossing(difference, middle)
    cycles = np.round((step - phase) / (period * STEP))
    return phase + cycles * period * STEP


def pulses_from_steps(victim, aggressors, strobe_t, strobe_c):
    """Pulses, bit start and running strobe crossing from step responses on the model grid."""
    base, final = victim[0], victim[-1]
    swing = final - base
    if swing <= 0:
        raise ValueError("victim step response does not rise")
    bit_start = crossing(victim, base + swing / 2)
    strobe = toggle_crossing(strobe_t - strobe_c)
    twenty = crossing(victim, base + 0.2 * swing)
    eighty = crossing(victim, base + 0.8 * swing)
    return Pulses(base, to_pulse(victim), [to_pulse(a - a[0]) for a in aggressors], bit_start - LAUNCH,
                  strobe - LAUNCH, eighty - twenty, swing)


def channel_pulses(run, channel, vdd, source_ohm, termination_ohm, edge, work):
    """Run the channel deck and return its pulses; run(name, lines, outputs) is the deck runner."""
    output = f"{channel}_steps.txt"
    _, seconds = run(f"{channel}_steps", channel_deck(channel, vdd, source_ohm, termination_ohm, edge), [output])
    wave = measure.read_wrdata(Path(work) / output)
    step = {key: resample(wave["time"], values) for key, values in wave.items() if key != "time"}
    victim = step["v(victim_b_dq)"]
    settled(victim, f"{channel} victim")
    aggressors = [step[f"v({name}_b_dq)"] for name in AGGRESSORS]
    pulses = pulses_from_steps(victim, aggressors, step["v(strobe_b_dqs_t)"], step["v(strobe_b_dqs_c)"])
    # The pulses start at the launch, so drop the time before it.
    shift = int(round(LAUNCH / STEP))
    pulses.victim = pulses.victim[shift:]
    pulses.aggressors = [a[shift:] for a in pulses.aggressors]
    return pulses, seconds


# slicer aperture as a sampling function
def aperture_filter(values, aperture):
    """Sampled value of a waveform through a Gaussian sampling function of the given 10-90% width."""
    sigma = aperture / (2 * norm.isf(0.1))
    if sigma <= 0:
        raise ValueError("aperture must be positive")
    half = int(np.ceil(4 * sigma / STEP))
    tau = np.arange(-half, half + 1) * STEP
    weight = np.exp(-0.5 * (tau / sigma) ** 2)
    weight /= weight.sum()
    padded = np.concatenate([np.zeros(half), values, np.full(half, values[-1])])
    return np.convolve(padded, weight, mode="valid")


# peak distortion
@dataclass
class Eye:
    """Worst one and worst zero against the sampling phase, one UI from a bit's start."""
    phase: np.ndarray
    worst_one: np.ndarray
    worst_zero: np.ndarray

    def bounds(self, instant):
        phase = np.mod(instant, UI)
        return (float(np.interp(phase, self.phase, self.worst_zero, period=UI)),
                float(np.interp(phase, self.phase, self.worst_one, period=UI)))

    def is_open(self, instant, threshold):
        zero, one = self.bounds(instant)
        return zero < threshold < one

    def edges(self, instant, threshold):
        """Edges of the open run that holds instant at threshold, in the same frame as instant."""
        flags = (self.worst_one > threshold) & (self.worst_zero < threshold)
        count = len(self.phase)
        if flags.all():
            raise ValueError("the eye never closes, so it has no edges")
        index = int(round(np.mod(instant, UI) / STEP)) % count
        if not flags[index]:
            raise ValueError(f"the eye is closed at {instant * 1e12:.1f} ps and {threshold:.4f} V")
        left = 0
        while flags[(index - left - 1) % count]:
            left += 1
        right = 0
        while flags[(index + right + 1) % count]:
            right += 1
        base = instant - np.mod(instant, UI) + index * STEP
        return base - left * STEP, base + right * STEP


def peak_distortion(base, victim, aggressors, bit_start):
    """Eye bounds against the phase from a bit's start: every other victim bit and every
    aggressor bit at its worst."""
    samples = int(round(UI / STEP))
    cursors = len(victim) // samples
    if cursors < 2:
        raise ValueError("pulse response shorter than two UI")
    shaped = victim[:cursors * samples].reshape(cursors, samples)
    phase = np.arange(samples) * STEP
    index = np.round((bit_start + phase) / STEP).astype(int)
    row, column = index // samples, index % samples
    if bit_start < 0 or row.max() >= cursors:
        raise ValueError("bit start lies outside the pulse response")

    # sampled bit, then every other bit at its worst
    cursor = shaped[row, column]
    below = np.minimum(shaped, 0).sum(axis=0)[column] - np.minimum(cursor, 0)
    above = np.maximum(shaped, 0).sum(axis=0)[column] - np.maximum(cursor, 0)
    one = base + cursor + below
    zero = base + above
    for aggressor in aggressors:
        crosstalk = aggressor[:cursors * samples].reshape(cursors, samples)
        one = one + np.minimum(crosstalk, 0).sum(axis=0)[column]
        zero = zero + np.maximum(crosstalk, 0).sum(axis=0)[column]
    return Eye(phase, one, zero)


def channel_eye(pulses, aperture):
    """Eye at the slicer through its sampling function."""
    victim = aperture_filter(pulses.victim, aperture)
    aggressors = [aperture_filter(a, aperture) for a in pulses.aggressors]
    return peak_distortion(pulses.base, victim, aggressors, pulses.bit_start)


# bathtub and margin
def ber_edges(left, right, sigma=SIGMA_RJ, ber=BER):
    """Instants where the estimated BER reaches ber, counting every bit as a transition."""
    q = norm.isf(ber)
    return left + q * sigma, right - q * sigma


def bathtub(instants, left, right, sigma=SIGMA_RJ):
    return norm.sf((instants - left) / sigma) + norm.sf((right - instants) / sigma)


def margin_ui(instant, left, right, sigma=SIGMA_RJ, ber=BER):
    early, late = ber_edges(left, right, sigma, ber)
    return 2 * min(instant - early, late - instant) / UI


# training on the model
def passing_runs(flags):
    """(first, last) of every run of passing codes."""
    flags = np.asarray(flags, dtype=bool)
    runs, start = [], None
    for code, flag in enumerate(flags):
        if flag and start is None:
            start = code
        if not flag and start is not None:
            runs.append((start, code - 1))
            start = None
    if start is not None:
        runs.append((start, len(flags) - 1))
    return runs


def widest_inside(flags):
    """Centre of the kept passing run among those whose both edges lie inside the sweep, or None."""
    last = len(flags) - 1
    run = plant.kept_run([run for run in passing_runs(flags) if run[0] > 0 and run[1] < last])
    return None if run is None else (run[0] + run[1]) // 2


def widest(flags):
    run = plant.kept_run(passing_runs(flags))
    return None if run is None else (run[0] + run[1]) // 2


@dataclass
class Slicer:
    table: np.ndarray
    offset: float


@dataclass
class Training:
    dqs_code_t: int
    dqs_code_c: int
    vref_code: int
    flags: dict = field(default_factory=dict)


def instant(slicer, code, skew):
    return float(slicer.table[code]) - skew


def strobe_training(eye, slicers, skew, vref, start, shared=False):
    """Both codes swept together, centred on the widest whole run, then each line trimmed alone."""
    t, c = slicers["t"], slicers["c"]
    codes = range(len(t.table))
    joint = [eye.is_open(instant(t, k, skew), vref + t.offset) and eye.is_open(instant(c, k, skew), vref + c.offset)
             for k in codes]
    centre = widest_inside(joint)
    if centre is None:
        return start, {"strobe_no_pass": True}
    if shared:
        return (centre, centre), {}
    trained = {}
    for line, slicer in slicers.items():
        near = [k for k in codes if abs(slicer.table[k] - slicer.table[centre]) <= TRIM_SPAN]
        flags = [eye.is_open(instant(slicer, k, skew), vref + slicer.offset) for k in near]
        runs = [(near[a], near[b]) for a, b in passing_runs(flags)]
        holding = [run for run in runs if run[0] <= centre <= run[1]]
        first, final = holding[0] if holding else max(runs, key=lambda run: run[1] - run[0])
        trained[line] = (first + final) // 2
    return (trained["t"], trained["c"]), {}


def vref_training(eye, slicers, skew, codes, vref_table, start):
    instants = {line: instant(slicer, codes[index], skew)
                for index, (line, slicer) in enumerate(slicers.items())}
    flags = [all(eye.is_open(instants[line], level + slicer.offset) for line, slicer in slicers.items())
             for level in vref_table]
    code = widest(flags)
    if code is None:
        return start, {"vref_no_pass": True}
    return code, {}


def train(eye, slicers, skew, vref_table, shared=False):
    """Strobe at the middle Vref, Vref at the trained strobe, then strobe again."""
    flags = {}
    vref_code = len(vref_table) // 2
    codes = (0, 0)
    codes, found = strobe_training(eye, slicers, skew, vref_table[vref_code], codes, shared)
    flags.update(found)
    vref_code, found = vref_training(eye, slicers, skew, codes, vref_table, vref_code)
    flags.update(found)
    codes, found = strobe_training(eye, slicers, skew, vref_table[vref_code], codes, shared)
    flags.update(found)
    return Training(codes[0], codes[1], vref_code, flags)


# ZQ calibration by the logic's rule
def zq_calibration(pullup, pulldown, vddq, lower, upper, zq_ohm=180.0):
    """Codes, flags and word clocks from reset: one code every 6 word clocks, pull-up from 0 up,
    then pull-down from 35 down, each ending at the first code whose node reaches the lower threshold."""
    pullup, pulldown = np.asarray(pullup, float), np.asarray(pulldown, float)
    if pullup.shape != (36,) or pulldown.shape != (36,):
        raise ValueError("replica tables need 36 codes")
    flags = {}
    zq_node = vddq * zq_ohm / (pullup + zq_ohm)
    reached = np.flatnonzero(zq_node >= lower)
    pu = int(reached[0]) if reached.size else 35
    flags["pullup_pinned"] = not reached.size
    flags["pullup_above_band"] = bool(zq_node[pu] >= upper)
    pd_node = vddq * pulldown / (pullup[pu] + pulldown)
    reached = np.flatnonzero(pd_node[::-1] >= lower)
    pd = 35 - int(reached[0]) if reached.size else 0
    flags["pulldown_pinned"] = not reached.size
    flags["pulldown_above_band"] = bool(pd_node[pd] >= upper)
    cycles = ZQ_STEP_CLOCKS * ((pu + 1) + (35 - pd + 1))
    return pu, pd, cycles, flags


# PRBS7 waveform for the lane comparison
def prbs_wave(pulses, victim_bits, aggressor_bits):
    """Periodic pad waveform of a repeated pattern on the model grid, bit 0 launched at time 0."""
    samples = int(round(UI / STEP))
    period = len(victim_bits) * samples
    wave = np.full(period, pulses.base)
    for bits, response in [(victim_bits, pulses.victim)] + list(zip(aggressor_bits, pulses.aggressors)):
        if len(bits) != len(victim_bits):
            raise ValueError("aggressor pattern length differs from the victim's")
        folded = fold(response, period)
        impulses = np.zeros(period)
        impulses[np.arange(len(bits)) * samples] = np.asarray(bits, float)
        wave += np.real(np.fft.ifft(np.fft.fft(impulses) * np.fft.fft(folded)))
    return wave


def burst_wave(pulses, victim_bits, aggressor_bits, settle_bits=64):
    """Pad waveform of a finite burst on the model grid, bit 0 launched at time 0.

    Each pattern's first bit is held for settle_bits before the burst, so that the line starts
    settled at that level, as it is after an idle span."""
    samples = int(round(UI / STEP))
    count = len(victim_bits)
    span = (settle_bits + count) * samples + len(pulses.victim)
    wave = np.full(span, pulses.base)
    for bits, response in [(victim_bits, pulses.victim)] + list(zip(aggressor_bits, pulses.aggressors)):
        bits = np.asarray(bits, float)
        if bits.shape != (count,):
            raise ValueError("aggressor pattern length differs from the victim's")
        held = np.concatenate([np.full(settle_bits, bits[0]), bits])
        impulses = np.zeros((settle_bits + count) * samples)
        impulses[np.arange(settle_bits + count) * samples] = held
        superposed = np.convolve(impulses, response)[:span]
        wave[:len(superposed)] += superposed
    return wave[settle_bits * samples:]


def prbs_eye(wave, bits, bit_start, instants, vref):
    """Eye height at the given instants (even bits, odd bits) and width at vref, in V and UI."""
    samples = int(round(UI / STEP))
    bits = np.asarray(bits, int)
    count = len(bits)

    def at(phase):
        index = (np.arange(count) * samples + int(round((bit_start + phase) / STEP))) % len(wave)
        return wave[index]

    ones, zeros = [], []
    for parity, phase in enumerate(instants):
        values = at(phase)[parity::2]
        chosen = bits[parity::2]
        ones.append(values[chosen == 1].min())
        zeros.append(values[chosen == 0].max())
    height = min(ones) - max(zeros)

    phases = np.arange(samples) * STEP
    flags = np.array([measure_open(at(phase), bits, vref) for phase in phases])
    openings = np.array([at(phase)[bits == 1].min() - at(phase)[bits == 0].max() for phase in phases])
    centre = int(np.argmax(openings))
    if not flags[centre]:
        return height, 0.0
    left = right = 0
    while left < samples and flags[(centre - left - 1) % samples]:
        left += 1
    while right < samples and flags[(centre + right + 1) % samples]:
        right += 1
    return height, min(left + right + 1, samples) * STEP / UI


def measure_open(values, bits, vref):
    return values[bits == 1].min() > vref and values[bits == 0].max() < vref


def error_pct(model, transistors):
    """Magnitude of the model's error against the transistors, in percent."""
    if not np.isfinite(model) or not np.isfinite(transistors) or transistors <= 0:
        raise ValueError(f"cannot compare model {model} with transistors {transistors}")
    return 100 * abs(model - transistors) / transistors


# line alone, for the check against S21
def line_deck(channel, edge, stop=CHANNEL_STOP):
    return [f"* {channel} line step", f".include {BENCHES / (channel + '.sp')}",
            f"vs src 0 pulse(0 1 {LAUNCH:g} {edge:g} {edge:g} 1 2)", "rs src a 45",
            f"xline a b 0 {channel}_line", "rl b 0 45",
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            f"tran 1p {stop:g} 0 2p", f"wrdata {channel}_line.txt v(b)", ".endc", ".end"]


def line_pulse(run, channel, edge, work):
    """Pulse response of the line alone between 45 ohm ports, launched at LAUNCH."""
    run(f"{channel}_line", line_deck(channel, edge), [f"{channel}_line.txt"])
    wave = measure.read_wrdata(Path(work) / f"{channel}_line.txt")
    return np.arange(0.0, CHANNEL_STOP, STEP), to_pulse(resample(wave["time"], wave["v(b)"]))
