"""Analog side of the slice, behavioural"""

import json
import math

import numpy as np

from model import measure

UI_PS = 625.0
CODES = 36
VREF_CODES = 64
STROBE_CODES = 256

# Far-end read burst, in bits and strobe cycles
TOGGLE_PREAMBLE_BITS = 16
PRBS_BITS = 128
POSTAMBLE_BITS = 48
SYNC_EDGES = 2
RX_CLK_CYCLES = 2
DESERIALIZER_LATENCY_PS = 300.0

PRBS_SEED = 0x3F

LIST_KEYS = {
    "pullup_ohm": CODES,
    "pulldown_ohm": CODES,
    "vref_v": VREF_CODES,
    "strobe_t_ps": STROBE_CODES,
    "strobe_c_ps": STROBE_CODES,
    "window_ps": 2,
}
NUMBER_KEYS = ["vddq", "ui_ps", "zq_ohm", "lower_threshold_v", "upper_threshold_v",
               "comparator_decision_ns", "eye_low_v", "eye_high_v", "data_skew_ps"]


class ParameterError(ValueError):
    pass


def check_parameters(params):
    """Reject a corner parameter file that is incomplete or not physical."""
    if not isinstance(params, dict):
        raise ParameterError("corner parameters must be a JSON object")
    if not isinstance(params.get("corner"), str):
        raise ParameterError("corner name missing")

    for key in NUMBER_KEYS:
        value = params.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ParameterError(f"{key} missing or not a number")
        # An open ZQ pin is written as an infinite resistance.
        if key == "zq_ohm" and value == math.inf:
            continue
        if not math.isfinite(value):
            raise ParameterError(f"{key} is not finite")

    for key, length in LIST_KEYS.items():
        values = params.get(key)
        if not isinstance(values, list) or len(values) != length:
            raise ParameterError(f"{key} must hold {length} numbers")
        for value in values:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{key} holds a value that is not a finite number")

    if params["ui_ps"] != UI_PS:
        raise ParameterError(f"ui_ps must be {UI_PS}")
    if min(params["pullup_ohm"]) <= 0 or min(params["pulldown_ohm"]) <= 0 or params["zq_ohm"] <= 0:
        raise ParameterError("resistances must be positive")
    if not params["lower_threshold_v"] < params["upper_threshold_v"]:
        raise ParameterError("lower threshold must lie below the upper threshold")
    if not params["window_ps"][0] <= params["window_ps"][1]:
        raise ParameterError("window_ps must be [left, right]")
    if params["comparator_decision_ns"] <= 0:
        raise ParameterError("comparator_decision_ns must be positive")
    return params


CALIBRATION_NUMBERS = ["vddq", "zq_ohm", "lower_threshold_v", "upper_threshold_v", "comparator_decision_ns"]


def check_calibration(params):
    """Reject a calibration parameter file that lacks what the ZQ loop reads."""
    if not isinstance(params, dict) or not isinstance(params.get("corner"), str):
        raise ParameterError("calibration parameters need a corner name")
    for key in CALIBRATION_NUMBERS:
        value = params.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{key} missing or not a finite number")
    for key in ("pullup_ohm", "pulldown_ohm"):
        values = params.get(key)
        if not isinstance(values, list) or len(values) != CODES:
            raise ParameterError(f"{key} must hold {CODES} numbers")
        if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
               or value <= 0 for value in values):
            raise ParameterError(f"{key} holds a value that is not a positive finite number")
    if params["zq_ohm"] <= 0:
        raise ParameterError("zq_ohm must be positive")
    if not params["lower_threshold_v"] < params["upper_threshold_v"]:
        raise ParameterError("lower threshold must lie below the upper threshold")
    if params["comparator_decision_ns"] <= 0:
        raise ParameterError("comparator_decision_ns must be positive")
    if "ports" in params:
        check_ports(params["ports"])
    return params


def check_ports(ports):
    """Reject a port table that lacks a decision pair for the disabled part or any pull-up code, or
    whose pull-down rows, one a measured pull-up code, are incomplete."""
    def pair(value, where):
        if (not isinstance(value, list) or len(value) != 2
                or any(not isinstance(level, bool) for level in value)):
            raise ParameterError(f"ports: {where} is not a pair of booleans (zq_high, zq_low)")

    if not isinstance(ports, dict) or set(ports) != {"disabled", "pullup", "pulldown"}:
        raise ParameterError("ports must hold exactly disabled, pullup and pulldown")
    pair(ports["disabled"], "disabled")
    if not isinstance(ports["pullup"], list) or len(ports["pullup"]) != CODES:
        raise ParameterError(f"ports: pullup must hold {CODES} pairs")
    for code, value in enumerate(ports["pullup"]):
        pair(value, f"pullup code {code}")
    if not isinstance(ports["pulldown"], dict):
        raise ParameterError("ports: pulldown must map pull-up codes to rows")
    for key, row in ports["pulldown"].items():
        if key not in {str(code) for code in range(CODES)}:
            raise ParameterError(f"ports: pulldown row under {key!r}, not a pull-up code")
        if not isinstance(row, list) or len(row) != CODES:
            raise ParameterError(f"ports: pulldown row of pull-up code {key} must hold {CODES} pairs")
        for pd_code, value in enumerate(row):
            pair(value, f"pulldown codes {key}/{pd_code}")
    return ports


def load_calibration(path):
    return read_parameters(path, check_calibration)


class CalibrationPlant:
    """Replicas and comparators only, for a ZQ run that never reads a burst."""

    def __init__(self, params):
        self.params = check_calibration(params)


def read_parameters(path, check):
    with open(path) as handle:
        try:
            params = json.load(handle)
        except json.JSONDecodeError as error:
            raise ParameterError(f"{path}: {error}") from error
    try:
        return check(params)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from error


def check_corner(params):
    return check_slicer_trim(check_parameters(params))


def load_corner(path):
    """A corner file of the logic bench: the read path's parameters and both channels' slicer trim."""
    return read_parameters(path, check_corner)


CHANNEL_KEYS = ("eye_low_v", "eye_high_v", "window_ps", "data_skew_ps")


def channel_parameters(params, channel):
    """Corner parameters as seen over one channel: the long channel's are the file's own, the short
    channel's replace the eye, window and data skew with those of its section."""
    if channel == "long":
        return params
    if channel != "short":
        raise ParameterError(f"channel must be long or short, got {channel!r}")
    section = params.get("short")
    if not isinstance(section, dict):
        raise ParameterError("corner parameters lack the short channel's section")
    missing = [key for key in CHANNEL_KEYS if key not in section]
    if missing:
        raise ParameterError(f"short channel section lacks {', '.join(missing)}")
    return check_parameters({**params, **{key: section[key] for key in CHANNEL_KEYS}})


def with_spread(params, spread):
    """Scale every leg resistance by 1 + spread (0.35 for +35%)."""
    scaled = dict(params)
    scaled["pullup_ohm"] = [r * (1.0 + spread) for r in params["pullup_ohm"]]
    scaled["pulldown_ohm"] = [r * (1.0 + spread) for r in params["pulldown_ohm"]]
    return scaled


# Calibration

def zq_node_v(params, pu_code):
    r_pu = params["pullup_ohm"][pu_code]
    r_zq = params["zq_ohm"]
    if r_zq == math.inf:
        return params["vddq"]
    return params["vddq"] * r_zq / (r_pu + r_zq)


def pulldown_node_v(params, pu_code, pd_code):
    r_pu = params["pullup_ohm"][pu_code]
    r_pd = params["pulldown_ohm"][pd_code]
    return params["vddq"] * r_pd / (r_pu + r_pd)


def comparators(params, node_v):
    """Decisions (zq_high, zq_low): node at or above each threshold."""
    return node_v >= params["upper_threshold_v"], node_v >= params["lower_threshold_v"]


def comparator_outputs(params, select, pu_code, pd_code, enabled=True):
    """(zq_high, zq_low) for the pins' state: the slice's measured port levels where the parameters
    carry a port table, whose pull-down phase holds rows only at the pull-up codes measured, or else
    the selected node against each threshold."""
    ports = params.get("ports")
    if ports is not None:
        if not enabled:
            return tuple(ports["disabled"])
        if not select:
            return tuple(ports["pullup"][pu_code])
        if str(pu_code) not in ports["pulldown"]:
            raise KeyError(f"no port levels measured for the pull-down phase at pull-up code {pu_code}")
        return tuple(ports["pulldown"][str(pu_code)][pd_code])
    if not enabled:
        return False, False
    node = pulldown_node_v(params, pu_code, pd_code) if select else zq_node_v(params, pu_code)
    return comparators(params, node)


class Comparators:
    """Both ZQ comparators, holding their last decision until a new one has settled."""

    def __init__(self, params):
        self.params = params
        self.decision = (False, False)
        self.pending = None

    def input_changed(self, time_ns, node_v, enabled=True):
        self.decision_changed(time_ns, comparators(self.params, node_v) if enabled else (False, False))

    def decision_changed(self, time_ns, decision):
        self.pending = (time_ns + self.params["comparator_decision_ns"], tuple(decision))

    def outputs(self, time_ns):
        """(zq_high, zq_low) at time_ns."""
        if self.pending is not None and time_ns >= self.pending[0]:
            self.decision = self.pending[1]
            self.pending = None
        return self.decision


def calibration_phase(node_of_code, codes, params):
    """Landing code and flags of one phase stepped through codes in order."""
    for step, code in enumerate(codes):
        high, low = comparators(params, node_of_code(code))
        if low:
            return {"code": code, "fail": bool(high and step == 0), "crossed": bool(high)}
    return {"code": codes[-1], "fail": True, "crossed": False}


def expected_calibration(params):
    pullup = calibration_phase(lambda code: zq_node_v(params, code), list(range(CODES)), params)
    pulldown = calibration_phase(lambda code: pulldown_node_v(params, pullup["code"], code),
                                 list(range(CODES - 1, -1, -1)), params)
    return pullup, pulldown


def legs_to_code(legs, half):
    """Code from 17 thermometer bits (bit 0 first) and the half leg, None if not a thermometer."""
    count = 0
    while count < 17 and (legs >> count) & 1:
        count += 1
    if legs >> count:
        return None
    return 2 * count + half


def code_to_legs(code):
    return (1 << (code // 2)) - 1, code % 2


# Passing runs

def passing_runs(passes):
    """(first, last) of every run of True, in order."""
    runs = []
    start = None
    for index, passed in enumerate(passes):
        if passed and start is None:
            start = index
        if not passed and start is not None:
            runs.append((start, index - 1))
            start = None
    if start is not None:
        runs.append((start, len(passes) - 1))
    return runs


def kept_run(runs):
    """The run the logic keeps of runs in code order: the earliest, unless a later one is wider by
    more than an eighth."""
    best = None
    for run in runs:
        width = run[1] - run[0] + 1
        kept = None if best is None else best[1] - best[0] + 1
        if kept is None or width > kept + (kept >> 3):
            best = run
    return best


def widest_run_centre(passes, whole_only):
    """Centre of the run the logic keeps, the earliest unless a later one is clearly wider;
    whole_only drops runs cut by either end."""
    runs = [(first, last) for first, last in passing_runs(passes)
            if not (whole_only and (first == 0 or last == len(passes) - 1))]
    best = kept_run(runs)
    if best is None:
        return None
    return (best[0] + best[1]) // 2


# Read data path

def prbs7_bits(count, seed=PRBS_SEED):
    return [int(bit) for bit in measure.prbs7(count, seed)]


def burst_bits(rotation_bits=0, flipped=()):
    """Bits on DQ from the first DQS edge: idle ones, PRBS7 from the fixed seed with the PRBS bits
    numbered in flipped inverted, idle ones."""
    pattern = prbs7_bits(PRBS_BITS)
    for index in flipped:
        pattern[index] ^= 1
    return [1] * (TOGGLE_PREAMBLE_BITS + rotation_bits) + pattern + [1] * POSTAMBLE_BITS


def burst_strobe_cycles():
    return (TOGGLE_PREAMBLE_BITS + PRBS_BITS + POSTAMBLE_BITS) // 2


class Plant:
    def __init__(self, params, seed=1, period_scale=1.0):
        self.params = check_parameters(params)
        self.rng = np.random.default_rng(seed)
        self.ui_ps = params["ui_ps"] * period_scale

    def sampling_instant_ps(self, line, cycle, code):
        """Slicer instant after the first DQS_t crossing of the burst."""
        if line == "t":
            return 2 * cycle * self.ui_ps + self.params["strobe_t_ps"][code]
        return (2 * cycle + 1) * self.ui_ps + self.params["strobe_c_ps"][code]

    def reads_right_in_time(self, instant_ps):
        offset = instant_ps - self.params["data_skew_ps"]
        position = offset - math.floor(offset / self.ui_ps) * self.ui_ps
        left, right = self.params["window_ps"]
        return left <= position <= right

    def slicer_bit(self, bits, instant_ps, vref_v):
        offset = instant_ps - self.params["data_skew_ps"]
        index = math.floor(offset / self.ui_ps)
        position = offset - index * self.ui_ps
        left, right = self.params["window_ps"]
        value = bits[index] if 0 <= index < len(bits) else 1

        # Outside the window the slicer reads either neighbour.
        if not left <= position <= right:
            neighbour = index - 1 if position < left else index + 1
            other = bits[neighbour] if 0 <= neighbour < len(bits) else 1
            value = value if self.rng.random() < 0.5 else other

        # With Vref outside the eye one level reads wrong half the time.
        if vref_v <= self.params["eye_low_v"] and value == 0 and self.rng.random() < 0.5:
            value = 1
        if vref_v >= self.params["eye_high_v"] and value == 1 and self.rng.random() < 0.5:
            value = 0
        return value

    def first_capture_cycle(self, code_c, release_ps, cycles=None):
        """Strobe cycle whose clk_t edge captures the first byte after an rx_reset release.

        The release is retimed by SYNC_EDGES clk_c edges, from the first one at or after it, and
        the divide-by-4 leaves reset on the next clk_c edge. The capture follows at the next clk_t
        edge and holds the four strobe cycles before it.
        """
        cycles = burst_strobe_cycles() if cycles is None else cycles
        first = 0
        while first < cycles and self.sampling_instant_ps("c", first, code_c) < release_ps:
            first += 1
        return first + SYNC_EDGES + 1

    def burst_bytes(self, code_t, code_c, vref_v, release_ps, rotation_bits=0, flipped=()):
        """Bytes and rx_clk rising instants of one read burst.

        release_ps is the rx_reset release after the first DQS_t crossing (negative while DQS is
        held static). Cycles before the first crossing read the ones that DQ held before it.
        """
        bits = burst_bits(rotation_bits, flipped)
        cycles = burst_strobe_cycles()
        capture = self.first_capture_cycle(code_c, release_ps)

        # rx_clk rises as the divider enters 00, two clk_c edges after each capture
        words = []
        while capture + RX_CLK_CYCLES < cycles:
            value = 0
            for cycle in range(capture - 4, capture):
                for line, code in (("t", code_t), ("c", code_c)):
                    instant = self.sampling_instant_ps(line, cycle, code)
                    value = (value << 1) | self.slicer_bit(bits, instant, vref_v)
            rise_ps = self.sampling_instant_ps("c", capture + RX_CLK_CYCLES, code_c) + DESERIALIZER_LATENCY_PS
            words.append((value, rise_ps))
            capture += 4
        return words

    def loopback_bytes(self, code_c, release_ps, bit_t, bit_c, cycles):
        """Bytes and rx_clk rising instants of a loopback whose strobe has toggled since its first
        crossing and runs for cycles strobe cycles, each slicer deciding the same bit every cycle."""
        value = loopback_byte(bit_t, bit_c)
        capture = self.first_capture_cycle(code_c, release_ps, cycles)
        words = []
        while capture + RX_CLK_CYCLES < cycles:
            words.append((value, self.sampling_instant_ps("c", capture + RX_CLK_CYCLES, code_c)
                          + DESERIALIZER_LATENCY_PS))
            capture += 4
        return words

    def vref_v(self, code):
        return self.params["vref_v"][code]

    def vref_passes(self, vref_v):
        return self.params["eye_low_v"] < vref_v < self.params["eye_high_v"]

    def joint_passes(self):
        """Whole-word pass at each joint code, from the window alone."""
        return [self.code_pair_passes(code, code) for code in range(STROBE_CODES)]

    def code_pair_passes(self, code_t, code_c):
        instant_t = self.sampling_instant_ps("t", 0, code_t)
        instant_c = self.sampling_instant_ps("c", 0, code_c)
        bit_t = math.floor((instant_t - self.params["data_skew_ps"]) / self.ui_ps)
        bit_c = math.floor((instant_c - self.params["data_skew_ps"]) / self.ui_ps)
        return (self.reads_right_in_time(instant_t) and self.reads_right_in_time(instant_c)
                and bit_c == bit_t + 1)


# Slicer offset trim

TRIM_CODES = 64
TRIM_MIDDLE = 32
TRIM_DECISIONS = 64
TRIM_SLICERS = ("t", "c")
TRIM_CHANNELS = ("long", "short")
TRIM_KEYS = ("offset_v", "step_low_v", "step_high_v")


def check_slicer_trim(params):
    """Reject a corner file whose slicer_trim section is missing, incomplete or not physical."""
    section = params.get("slicer_trim") if isinstance(params, dict) else None
    if not isinstance(section, dict):
        raise ParameterError("slicer_trim section missing")
    for channel in TRIM_CHANNELS:
        slicers = section.get(channel)
        if not isinstance(slicers, dict):
            raise ParameterError(f"slicer_trim lacks the {channel} channel")
        for slicer in TRIM_SLICERS:
            figures = slicers.get(slicer)
            if not isinstance(figures, dict):
                raise ParameterError(f"slicer_trim.{channel} lacks slicer {slicer}")
            for key in TRIM_KEYS:
                value = figures.get(key)
                where = f"slicer_trim.{channel}.{slicer}.{key}"
                if isinstance(value, bool) or not isinstance(value, (int, float)):
                    raise ParameterError(f"{where} missing or not a number")
                if not math.isfinite(value):
                    raise ParameterError(f"{where} is not finite")
                if key != "offset_v" and value <= 0:
                    raise ParameterError(f"{where} must be positive, got {value}")
    return params


def slicer_trim(params, channel):
    """Offset and trim weights of both slicers over one channel, {"t": {...}, "c": {...}}."""
    if channel not in TRIM_CHANNELS:
        raise ParameterError(f"channel must be long or short, got {channel!r}")
    return check_slicer_trim(params)["slicer_trim"][channel]


def slicer_threshold_v(trim, code):
    """Input-referred threshold (data minus Vref at which the slicer flips) at a trim code."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < TRIM_CODES:
        raise ValueError(f"trim code must be an integer from 0 to {TRIM_CODES - 1}, got {code!r}")
    step = trim["step_high_v"] if code >= TRIM_MIDDLE else trim["step_low_v"]
    return trim["offset_v"] + (code - TRIM_MIDDLE) * step


def slicer_decision(trim, code, input_v):
    """1 when data minus Vref lies above the threshold."""
    return int(input_v > slicer_threshold_v(trim, code))


def loopback_ones(trim, code, decisions=TRIM_DECISIONS):
    """Ones among a count's decisions with both inputs on Vref, for a slicer without noise."""
    return decisions * slicer_decision(trim, code, 0.0)


def trim_search(ones_at, decisions=TRIM_DECISIONS):
    """The logic's search from the middle code: step toward balance until the share of ones
    crosses one half, and keep whichever of the last two codes counted nearer to half, the later
    on a tie. ones_at(code) is the count at a code. Returns the landing code, whether the range
    ran out, and the codes counted in order."""
    half = decisions // 2
    code = TRIM_MIDDLE
    counted = [code]
    ones = ones_at(code)
    if ones == half:
        return {"code": code, "range": False, "counted": counted}
    step = 1 if ones > half else -1
    while True:
        if code + step < 0 or code + step >= TRIM_CODES:
            return {"code": code, "range": True, "counted": counted}
        last = ones
        code += step
        counted.append(code)
        ones = ones_at(code)
        if (ones <= half) if step > 0 else (ones >= half):
            if abs(last - half) < abs(ones - half):
                code -= step
            return {"code": code, "range": False, "counted": counted}


def expected_trim(trim):
    """Landing code, range flag and residual threshold of one noiseless slicer."""
    result = trim_search(lambda code: loopback_ones(trim, code))
    result["residual_v"] = slicer_threshold_v(trim, result["code"])
    return result


def loopback_byte(bit_t, bit_c):
    """A byte of four strobe cycles, each slicer deciding the same bit every cycle, clk_t's first."""
    return ((bit_t << 1) | bit_c) * 0x55
