"""Lane codes from the logic on the model"""
import json
import math
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import link, model_bench, spice  # noqa: E402

ROOT = spice.ROOT
TRAIN = ROOT / "tb" / "train.py"
CODE_KEYS = ("pu_code", "pd_code", "vref_code", "dqs_code_t", "dqs_code_c", "trim_t", "trim_c", "bit_slip", "zq_cycles",
             "flags")
CODE_RANGES = {"pu_code": 36, "pd_code": 36, "vref_code": 64, "dqs_code_t": 256, "dqs_code_c": 256,
               "trim_t": 64, "trim_c": 64, "bit_slip": 16}


def say(text):
    spice.say(text)


def model_corner(setup):
    """Block decks and model at the lane's corner; the corner parameter file is written beside them."""
    work = setup.work / "model"
    say(f"model: block decks at {setup.corner} in {work}")
    result = model_bench.measure_corner(setup.header, setup.netlist, work, setup.corner)
    parameters = work / "plant.json"
    parameters.write_text(json.dumps(model_bench.check_plant(result.parameters), indent=1))
    say(f"model: wrote {parameters}")
    return result, parameters


def _line_of(text, key):
    """Line of the key's first appearance in a JSON text, for messages."""
    for number, line in enumerate(text.splitlines(), start=1):
        if f'"{key}"' in line:
            return number
    return 1


def read_codes(path):
    """Codes file of the logic's training; raise on a missing key, a code out of range, a cycle
    count that is no whole number and a flag that is neither true, false nor a count."""
    text = Path(path).read_text()
    try:
        codes = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}:{error.lineno}: unreadable codes file ({error.msg})") from None
    if not isinstance(codes, dict):
        raise ValueError(f"{path}:1: codes file holds no object")
    missing = [key for key in CODE_KEYS if key not in codes]
    if missing:
        raise ValueError(f"{path}: codes file lacks {', '.join(missing)}")

    # codes and the calibration's cycle count
    limits = {**CODE_RANGES, "zq_cycles": None}
    for key, count in limits.items():
        value = codes[key]
        whole = not isinstance(value, bool) and isinstance(value, int) and value >= 0
        if not whole or (count is not None and value >= count):
            bound = f"from 0 to {count - 1}" if count is not None else "of zero or more"
            raise ValueError(f"{path}:{_line_of(text, key)}: {key} {value!r} is not a whole number {bound}")

    # flags, true or false or a count such as rule_violations
    flags = codes["flags"]
    if not isinstance(flags, dict):
        raise ValueError(f"{path}:{_line_of(text, 'flags')}: flags {flags!r} are not named values")
    for name, value in flags.items():
        if not isinstance(value, int) or value < 0:
            raise ValueError(f"{path}:{_line_of(text, name)}: flag {name} {value!r} is neither true, "
                             "false nor a count")
    return codes


def train(parameters, codes_path, channel="long"):
    """Run the logic's training in Icarus on a corner parameter file and read its codes."""
    codes_path = Path(codes_path)
    codes_path.unlink(missing_ok=True)
    say(f"logic: training on {parameters}, {channel} channel")
    result = subprocess.run([sys.executable, str(TRAIN), str(parameters), str(codes_path), channel],
                            cwd=ROOT, capture_output=True, text=True)
    for line in (result.stdout + result.stderr).splitlines():
        say(f"  {line}")
    if result.returncode != 0:
        raise spice.SimulationError(f"tb/train.py exited {result.returncode}")
    if not codes_path.exists():
        raise spice.SimulationError(f"tb/train.py wrote no {codes_path}")
    return read_codes(codes_path)


def lane_codes(codes):
    """Codes dict of the lane deck from the logic's codes file."""
    return {"pu": codes["pu_code"], "pd": codes["pd_code"], "vref": codes["vref_code"],
            "dqs_t": codes["dqs_code_t"], "dqs_c": codes["dqs_code_c"], "trim_t": codes["trim_t"],
            "trim_c": codes["trim_c"], "bit_slip": codes["bit_slip"]}


def raised_flags(codes):
    return sorted(name for name, value in codes["flags"].items() if value)


def strobe_timing(result, lane, channel="long"):
    """Strobe flight to the reader's pad and the reader's clk_c delay at the lane's code, in s."""
    flight = float(result.pulses[channel].strobe_crossing)
    delay = float(result.parameters["strobe_c_ps"][lane["dqs_c"]]) * 1e-12
    for name, value in (("strobe flight", flight), ("clk_c delay", delay)):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} of {value!r} s is not a positive time")
    return flight, delay


def trained_codes(setup, transmit_timing, channel="long", model=None):
    """Model, training on the channel and transmit timing at the lane's corner. A model given as
    (result, parameter file) from another channel's pass at the same corner is used as it is.

    Returns the lane's codes, its timing dict, the model as (result, parameter file) and the
    logic's codes file."""
    result, parameters = model if model is not None else model_corner(setup)
    codes = train(parameters, setup.work / "codes.json", channel)
    flags = raised_flags(codes)
    if flags:
        raise ValueError(f"the logic's training raised {', '.join(flags)}")
    lane = lane_codes(codes)
    for key in ("pu_code", "pd_code", "vref_code", "dqs_code_t", "dqs_code_c", "bit_slip", "zq_cycles"):
        say(f"{key} = {codes[key]}")

    # transmit timing at the trained drive codes
    tx_offset, spread, edge = transmit_timing(setup, lane["pu"], lane["pd"])
    say(f"tx_offset_ps = {tx_offset * 1e12:.1f}")
    say(f"tx_offset_spread_ps = {spread * 1e12:.1f}")
    say(f"tx_edge_20_80_ps = {edge * 1e12:.1f}")
    vref = float(result.parameters["vref_v"][lane["vref"]])
    say(f"vref_v = {vref:.4f}")
    # strobe flight and clk_c delay place the reset release inside the static strobe
    flight, strobe_c_delay = strobe_timing(result, lane, channel)
    say(f"strobe_flight_ps = {flight * 1e12:.1f}")
    say(f"strobe_c_delay_ps = {strobe_c_delay * 1e12:.1f}")
    # each slicer's sampling instant after its clock's mid-rail rise, from the model's slicer decks
    sampling = {line: float(result.extra["strobe"]["offsets"][line]) for line in ("t", "c")}
    timing = {"tx_offset": tx_offset, "edge": edge, "vref_v": vref, "strobe_flight": flight,
              "strobe_c_delay": strobe_c_delay, "parameters": result.parameters, "sampling": sampling}
    return lane, timing, (result, parameters), codes


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError(f"cannot pick the worst of {values}")
    return max(values, key=abs)


def model_comparison(result, lane, height, width, offsets, channel="long"):
    """The model's eye on the lane's PRBS7 at the logic's codes and Vref against the lane's own:
    height and width errors in percent, and each slicer's instant against the middle of its eye at
    Vref on both sides, in s. Print them and return them."""
    model = model_bench.prbs_figures(result, channel, lane)
    say(f"model_eye_height_mv = {model['height'] * 1e3:.1f}")
    say(f"model_eye_width_ui = {model['width']:.3f}")
    found = {"height_error_signed_pct": link.signed_error_pct(model["height"], height),
             "width_error_signed_pct": link.signed_error_pct(model["width"], width)}
    found["height_error_pct"] = abs(found["height_error_signed_pct"])
    found["width_error_pct"] = abs(found["width_error_signed_pct"])
    for name in ("height_error_pct", "width_error_pct", "height_error_signed_pct", "width_error_signed_pct"):
        say(f"{name} = {found[name]:.2f}")

    # lane minus model, per slicer; the row takes the larger
    differences = {}
    for line in ("t", "c"):
        say(f"lane_sampling_offset_{line}_ps = {offsets[line] * 1e12:.1f}")
        say(f"model_sampling_offset_{line}_ps = {model['offsets'][line] * 1e12:.1f}")
        differences[line] = offsets[line] - model["offsets"][line]
        say(f"sampling_offset_{line}_ps = {differences[line] * 1e12:.1f}")
    found["sampling_offset"] = worst_signed(differences.values())
    say(f"sampling_offset_ps = {found['sampling_offset'] * 1e12:.1f}")
    return found
