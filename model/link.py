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


# transmit timing
@dataclass
class Transmit:
    """Edges as the transmit timing deck shows them: 0-100% ramp times, and each kind's mid-swing
    launch after the ideal start of the bit it begins, for an even and an odd bit (s)."""
    rise_edge: float
    fall_edge: float
    dq_rise: tuple = (0.0, 0.0)
    dq_fall: tuple = (0.0, 0.0)
    dqs_rise: float = 0.0
    dqs_fall: float = 0.0

    @classmethod
    def ideal(cls, edge):
        return cls(edge, edge)

    @classmethod
    def from_driver(cls, driver):
        """From the driver figures in ps, referred to DQ's mean launch, which the lane's aggressors share."""
        values = {key: float(driver[key]) * 1e-12 for key in TRANSMIT_KEYS}
        for key, value in values.items():
            if not np.isfinite(value):
                raise ValueError(f"transmit figure {key} is {value!r}")
        reference = np.mean([values[f"dq_{kind}_{parity}_ps"] for kind in ("rise", "fall")
                             for parity in ("even", "odd")])
        rise, fall = values["driver_rise_ps"] / 0.6, values["driver_fall_ps"] / 0.6
        if not (0 < rise < UI and 0 < fall < UI):
            raise ValueError(f"driver edges of {rise * 1e12:.1f} and {fall * 1e12:.1f} ps are not inside a UI")
        return cls(rise, fall,
                   (values["dq_rise_even_ps"] - reference, values["dq_rise_odd_ps"] - reference),
                   (values["dq_fall_even_ps"] - reference, values["dq_fall_odd_ps"] - reference),
                   values["dqs_rise_ps"] - reference, values["dqs_fall_ps"] - reference)

    def launch(self, kind, parity):
        return (self.dq_rise if kind == "rise" else self.dq_fall)[parity % 2]


TRANSMIT_KEYS = ("driver_rise_ps", "driver_fall_ps", "dq_rise_even_ps", "dq_rise_odd_ps", "dq_fall_even_ps",
                 "dq_fall_odd_ps", "dqs_rise_ps", "dqs_fall_ps")


# channel runs
def ramp(low, high, edge, centre=LAUNCH):
    """PWL source text of one edge whose mid-swing falls at centre."""
    return f"pwl(0 {low:g} {centre - edge / 2:g} {low:g} {centre + edge / 2:g} {high:g})"


def channel_deck(channel, vdd, source_ohm, termination_ohm, transmit, stop=CHANNEL_STOP):
    """Edge responses of the victim (rising and falling), each aggressor and the strobe pair (both
    ways), each on its own copy of the channel in one transient, because an altered source does
    not restart cleanly. Every edge has its mid-swing at LAUNCH."""
    lines = [f"* {channel} edge responses", f".include {BENCHES / (channel + '.sp')}",
             f"vterm rail 0 {vdd:g}"]
    ports = ["dq", "dqs_t", "dqs_c", *AGGRESSORS]
    average = (transmit.rise_edge + transmit.fall_edge) / 2
    up, down = (0, vdd, transmit.rise_edge), (vdd, 0, transmit.fall_edge)
    runs = {"rise": {"dq": up}, "fall": {"dq": down},
            "agg1": {"agg1": (0, vdd, average)}, "agg2": {"agg2": (0, vdd, average)},
            "strobe_rise": {"dqs_t": up, "dqs_c": down}, "strobe_fall": {"dqs_t": down, "dqs_c": up}}
    for name, driven in runs.items():
        nodes = " ".join(f"{name}_a_{port}" for port in ports) + " " + " ".join(f"{name}_b_{port}" for port in ports)
        lines.append(f"x{name} {nodes} 0 {channel}")
        for port in ports:
            low, high, edge = driven.get(port, (0, 0, average))
            near = source_ohm if port in ("dq", "dqs_t", "dqs_c") else 45.0
            far = termination_ohm if port in ("dq", "dqs_t", "dqs_c") else 45.0
            lines += [f"v{name}_{port} {name}_s_{port} 0 {ramp(low, high, edge)}",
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


def shifted(response, delay, length=None):
    """A response on the model grid delayed by delay (s, either sign), held at its ends."""
    length = len(response) if length is None else length
    grid = np.arange(length) * STEP - delay
    return np.interp(grid, np.arange(len(response)) * STEP, response)


@dataclass
class Pulses:
    """Responses at the receiver pad for a bit launched at time 0: the victim's one-bit pulse and
    each aggressor's, and the victim's rising and falling edge responses (0 up to the swing, and
    0 down to minus the swing) with their launches. Without edges, both follow from the pulse."""
    base: float
    victim: np.ndarray
    aggressors: list
    bit_start: float
    strobe_crossing: float
    edge_20_80: float
    swing: float
    rising: np.ndarray = None
    falling: np.ndarray = None
    transmit: Transmit = None
    duty_shift: float = 0.0

    def __post_init__(self):
        if self.transmit is None:
            self.transmit = Transmit.ideal(0.0)

    @property
    def rise(self):
        if self.rising is None:
            raise ValueError("these pulses carry no edge responses")
        return self.rising

    @property
    def fall(self):
        if self.falling is None:
            raise ValueError("these pulses carry no edge responses")
        return self.falling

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


def running_strobe(rising, falling, rise_launch, fall_launch, ui=UI):
    """Rising and falling crossings of a strobe that rises at every even bit start and falls at
    every odd one, from its differential responses to each edge (each launched at time 0, rising
    from minus to plus the swing and back). The crossings nearest each edge's own are returned."""
    base, final = rising[0], rising[-1]
    if final - base <= SETTLED_V or falling[-1] - falling[0] >= -SETTLED_V:
        raise ValueError("strobe edge responses do not move each their own way")
    middle = (base + final) / 2
    period = 2 * int(round(ui / STEP))
    cycle = shifted(rising - base, rise_launch) + shifted(falling - falling[0], ui + fall_launch)
    wave = base + fold(cycle, period)
    found = []
    for edge, response, launch in (("rise", rising, rise_launch), ("fall", falling, ui + fall_launch)):
        sign = 1 if edge == "rise" else -1
        index = np.flatnonzero((sign * (wave - middle) < 0) & (sign * (np.roll(wave, -1) - middle) >= 0))
        if index.size != 1:
            raise ValueError(f"running strobe crosses its middle {index.size} times a period on its {edge}")
        k = int(index[0])
        following = wave[(k + 1) % period]
        phase = (k + (middle - wave[k]) / (following - wave[k])) * STEP
        own = crossing(response, (response[0] + response[-1]) / 2) + launch
        found.append(phase + np.round((own - phase) / (period * STEP)) * period * STEP)
    return found[0], found[1]


def pulses_from_edges(rise, fall, aggressors, strobe_rise, strobe_fall, transmit):
    """Pulses from the edge responses on the model grid, each edge's mid-swing at LAUNCH.

    The bit start is an even bit's rising edge at the pad; the strobe crossing is the running
    strobe's rising one, and duty_shift how much later than one UI its falling one follows."""
    base, swing = rise[0], rise[-1] - rise[0]
    if swing <= 0 or fall[-1] - fall[0] >= 0:
        raise ValueError("victim edge responses do not rise and fall")
    if abs((fall[0] - fall[-1]) - swing) > SETTLED_V:
        raise ValueError(f"rising swing {swing:.4f} V and falling swing {fall[0] - fall[-1]:.4f} V differ")
    shift = int(round(LAUNCH / STEP))
    up, down = rise[shift:] - base, fall[shift:] - fall[0]
    bit_start = crossing(up, swing / 2) + transmit.launch("rise", 0)
    strobe_up, strobe_down = running_strobe(strobe_rise[shift:], strobe_fall[shift:],
                                            transmit.dqs_rise, transmit.dqs_fall)
    twenty, eighty = crossing(up, 0.2 * swing), crossing(up, 0.8 * swing)
    victim = shifted(up, transmit.launch("rise", 0)) + shifted(down, UI + transmit.launch("fall", 1))
    return Pulses(base, victim, [to_pulse(a[shift:] - a[0]) for a in aggressors], bit_start, strobe_up,
                  eighty - twenty, swing, rising=up, falling=down, transmit=transmit,
                  duty_shift=strobe_down - strobe_up - UI)


def channel_pulses(run, channel, vdd, source_ohm, termination_ohm, transmit, work):
    """Run the channel deck and return its pulses; run(name, lines, outputs) is the deck runner."""
    output = f"{channel}_steps.txt"
    _, seconds = run(f"{channel}_steps", channel_deck(channel, vdd, source_ohm, termination_ohm, transmit), [output])
    wave = measure.read_wrdata(Path(work) / output)
    step = {key: resample(wave["time"], values) for key, values in wave.items() if key != "time"}
    for name in ("rise", "fall"):
        settled(step[f"v({name}_b_dq)"], f"{channel} victim {name}")
    aggressors = [step[f"v({name}_b_dq)"] for name in AGGRESSORS]
    strobe = {name: step[f"v({name}_b_dqs_t)"] - step[f"v({name}_b_dqs_c)"] for name in ("strobe_rise", "strobe_fall")}
    pulses = pulses_from_edges(step["v(rise_b_dq)"], step["v(fall_b_dq)"], aggressors,
                               strobe["strobe_rise"], strobe["strobe_fall"], transmit)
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
    """Worst one and worst zero against the sampling phase, one UI from a bit's start, and the
    slicer's sensitivity as a mask that both must clear around the threshold."""
    phase: np.ndarray
    worst_one: np.ndarray
    worst_zero: np.ndarray
    mask: float = 0.0

    def bounds(self, instant):
        phase = np.mod(instant, UI)
        return (float(np.interp(phase, self.phase, self.worst_zero, period=UI)),
                float(np.interp(phase, self.phase, self.worst_one, period=UI)))

    def is_open(self, instant, threshold):
        zero, one = self.bounds(instant)
        return zero < threshold - self.mask and threshold + self.mask < one

    def edges(self, instant, threshold):
        """Edges of the open run that holds instant at threshold, in the same frame as instant."""
        flags = (self.worst_one > threshold + self.mask) & (self.worst_zero < threshold - self.mask)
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


def line_eye(eyes, line):
    """A slicer's own eye from a dict of eyes by line, or the one eye that serves both."""
    return eyes[line] if isinstance(eyes, dict) else eyes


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
    one, zero = crosstalk_bounds(one, zero, aggressors, column, cursors, samples)
    return Eye(phase, one, zero)


def crosstalk_bounds(one, zero, aggressors, column, cursors, samples):
    """Both rails moved by every aggressor bit at its worst."""
    for aggressor in aggressors:
        crosstalk = aggressor[:cursors * samples].reshape(cursors, samples)
        one = one + np.minimum(crosstalk, 0).sum(axis=0)[column]
        zero = zero + np.maximum(crosstalk, 0).sum(axis=0)[column]
    return one, zero


def edge_eye(pulses, parity, lead=3):
    """Eye of the bits of one parity from the victim's rising and falling edge responses, each
    edge launched as the transmit timing has it.

    The level at a sampling instant is the level before the oldest edge that still moves plus
    every later edge's response, so the worst pattern is found bit by bit, keeping the worst sum
    that ends in each level (a two-state search), with the sampled bit held."""
    if pulses.rising is None:
        return peak_distortion(pulses.base, pulses.victim, pulses.aggressors, pulses.bit_start)
    samples = int(round(UI / STEP))
    length = min(len(pulses.rise), len(pulses.fall))
    cursors = length // samples
    if cursors < 2:
        raise ValueError("edge responses shorter than two UI")
    phase = np.arange(samples) * STEP
    responses = {"rise": measure.check_values(pulses.rise, "rising edge response"),
                 "fall": measure.check_values(pulses.fall, "falling edge response")}
    levels = (pulses.base, pulses.base + responses["rise"][-1])

    def response(kind, back):
        """Response at every phase of the edge that starts the bit back bits before the sampled one."""
        launch = pulses.transmit.launch(kind, parity - back)
        instants = back * UI + pulses.bit_start + phase - launch
        return np.interp(instants, np.arange(length) * STEP, responses[kind][:length], left=0.0)

    bounds = []
    for sampled, pick in ((1, np.minimum), (0, np.maximum)):
        worst = [np.full(samples, levels[0]), np.full(samples, levels[1])]
        for back in range(cursors, -lead - 1, -1):
            rise, fall = response("rise", back), response("fall", back)
            stay_low, stay_high = worst
            worst = [pick(stay_low, stay_high + fall), pick(stay_low + rise, stay_high)]
            if back == 0:
                worst[1 - sampled] = np.full(samples, np.inf if pick is np.minimum else -np.inf)
        bounds.append(pick(worst[0], worst[1]))
    one, zero = bounds
    index = np.round((pulses.bit_start + phase) / STEP).astype(int)
    if pulses.bit_start < 0 or index.max() // samples >= len(pulses.aggressors[0]) // samples:
        raise ValueError("bit start lies outside the pulse response")
    aggressor_cursors = min(len(a) for a in pulses.aggressors) // samples
    one, zero = crosstalk_bounds(one, zero, pulses.aggressors, index % samples, aggressor_cursors, samples)
    return Eye(phase, one, zero)


def channel_eye(pulses, aperture, mask=0.0):
    """Eyes at the slicers through their sampling function: clk_t's of the even bits, clk_c's of
    the odd ones."""
    filtered = Pulses(pulses.base, aperture_filter(pulses.victim, aperture),
                      [aperture_filter(a, aperture) for a in pulses.aggressors], pulses.bit_start,
                      pulses.strobe_crossing, pulses.edge_20_80, pulses.swing,
                      rising=None if pulses.rising is None else aperture_filter(pulses.rising, aperture),
                      falling=None if pulses.falling is None else aperture_filter(pulses.falling, aperture),
                      transmit=pulses.transmit, duty_shift=pulses.duty_shift)
    eyes = {}
    for line, parity in (("t", 0), ("c", 1)):
        eye = edge_eye(filtered, parity)
        eyes[line] = Eye(eye.phase, eye.worst_one, eye.worst_zero, mask)
    return eyes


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
    joint = [line_eye(eye, "t").is_open(instant(t, k, skew), vref + t.offset)
             and line_eye(eye, "c").is_open(instant(c, k, skew), vref + c.offset) for k in codes]
    centre = widest_inside(joint)
    if centre is None:
        return start, {"strobe_no_pass": True}
    if shared:
        return (centre, centre), {}
    trained = {}
    for line, slicer in slicers.items():
        near = [k for k in codes if abs(slicer.table[k] - slicer.table[centre]) <= TRIM_SPAN]
        flags = [line_eye(eye, line).is_open(instant(slicer, k, skew), vref + slicer.offset) for k in near]
        runs = [(near[a], near[b]) for a, b in passing_runs(flags)]
        holding = [run for run in runs if run[0] <= centre <= run[1]]
        first, final = holding[0] if holding else max(runs, key=lambda run: run[1] - run[0])
        trained[line] = (first + final) // 2
    return (trained["t"], trained["c"]), {}


def vref_training(eye, slicers, skew, codes, vref_table, start):
    instants = {line: instant(slicer, codes[index], skew)
                for index, (line, slicer) in enumerate(slicers.items())}
    flags = [all(line_eye(eye, line).is_open(instants[line], level + slicer.offset)
                 for line, slicer in slicers.items()) for level in vref_table]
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
def edge_wave(pulses, bits, span):
    """Victim pad waveform on the model grid from a line at rest low, with every bit's edge
    launched as the transmit timing has it; bit 0 starts at time 0."""
    bits = np.asarray(bits, int)
    wave = np.full(span, float(pulses.base))

    # one pulse a one bit, when the pulses carry no edges of their own
    if pulses.rising is None:
        samples = int(round(UI / STEP))
        impulses = np.zeros(len(bits) * samples)
        impulses[np.arange(len(bits)) * samples] = bits
        superposed = np.convolve(impulses, measure.check_values(pulses.victim, "victim pulse"))[:span]
        wave[:len(superposed)] += superposed
        return wave

    responses = {"rise": measure.check_values(pulses.rise, "rising edge response"),
                 "fall": measure.check_values(pulses.fall, "falling edge response")}
    grid = np.arange(span) * STEP
    for n in np.flatnonzero(np.diff(np.concatenate([[0], bits]))):
        kind = "rise" if bits[n] else "fall"
        start = n * UI + pulses.transmit.launch(kind, n)
        first = max(int(start / STEP) - 1, 0)
        if first >= span:
            continue
        response = responses[kind]
        wave[first:] += np.interp(grid[first:] - start, np.arange(len(response)) * STEP, response, left=0.0)
    return wave


def aggressor_wave(pulses, victim_bits, aggressor_bits, span):
    """Both aggressors' crosstalk at the victim's pad, each bit launched with the victim's."""
    samples = int(round(UI / STEP))
    count = len(victim_bits)
    wave = np.zeros(span)
    for bits, response in zip(aggressor_bits, pulses.aggressors):
        bits = np.asarray(bits, float)
        if bits.shape != (count,):
            raise ValueError("aggressor pattern length differs from the victim's")
        impulses = np.zeros(count * samples)
        impulses[np.arange(count) * samples] = bits
        superposed = np.convolve(impulses, response)[:span]
        wave[:len(superposed)] += superposed
    return wave


def prbs_wave(pulses, victim_bits, aggressor_bits):
    """Periodic pad waveform of a repeated pattern on the model grid, bit 0 launched at time 0."""
    samples = int(round(UI / STEP))
    period = len(victim_bits) * samples
    for bits in aggressor_bits:
        if len(bits) != len(victim_bits):
            raise ValueError("aggressor pattern length differs from the victim's")
    repeats = -(-len(pulses.victim) // period) + 1
    victim = np.tile(np.asarray(victim_bits, int), repeats + 1)
    wave = edge_wave(pulses, victim, (repeats + 1) * period)[repeats * period:]
    for bits, response in zip(aggressor_bits, pulses.aggressors):
        folded = fold(response, period)
        impulses = np.zeros(period)
        impulses[np.arange(len(bits)) * samples] = np.asarray(bits, float)
        wave = wave + np.real(np.fft.ifft(np.fft.fft(impulses) * np.fft.fft(folded)))
    return wave


def burst_wave(pulses, victim_bits, aggressor_bits, settle_bits=64):
    """Pad waveform of a finite burst on the model grid, bit 0 launched at time 0.

    Each pattern's first bit is held for settle_bits before the burst, so that the line starts
    settled at that level, as it is after an idle span."""
    samples = int(round(UI / STEP))
    count = len(victim_bits)
    span = (settle_bits + count) * samples + len(pulses.victim)
    victim = np.asarray(victim_bits, int)
    held = np.concatenate([np.full(settle_bits, victim[0]), victim])
    wave = edge_wave(pulses, held, span)
    aggressors = []
    for bits in aggressor_bits:
        bits = np.asarray(bits, float)
        if bits.shape != (count,):
            raise ValueError("aggressor pattern length differs from the victim's")
        aggressors.append(np.concatenate([np.full(settle_bits, bits[0]), bits]))
    wave += aggressor_wave(pulses, held, aggressors, span)
    return wave[settle_bits * samples:]


def prbs_eye(wave, bits, bit_start, instants, vref):
    """Eye height at the given instants (even bits, odd bits), width at vref, and the middle of
    that open run as a phase from the bit start; in V, UI and s, the middle NaN when closed."""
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
        return height, 0.0, float("nan")
    left = right = 0
    while left < samples and flags[(centre - left - 1) % samples]:
        left += 1
    while right < samples and flags[(centre + right + 1) % samples]:
        right += 1
    middle = np.mod((centre + (right - left) / 2) * STEP, UI)
    return height, min(left + right + 1, samples) * STEP / UI, float(middle)


def measure_open(values, bits, vref):
    return values[bits == 1].min() > vref and values[bits == 0].max() < vref


def signed_error_pct(model, transistors):
    """The model's error against the transistors, in percent, positive when the model reads high."""
    if not np.isfinite(model) or not np.isfinite(transistors) or transistors <= 0:
        raise ValueError(f"cannot compare model {model} with transistors {transistors}")
    return 100 * (model - transistors) / transistors


def error_pct(model, transistors):
    """Magnitude of the model's error against the transistors, in percent."""
    return abs(signed_error_pct(model, transistors))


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
