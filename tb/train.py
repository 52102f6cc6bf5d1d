#!/usr/bin/env python3
"""Training on a corner parameter file"""

import json
import math
import os
import shutil
import sys
import tempfile
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import logic_bench  # noqa: E402
from model import plant  # noqa: E402

# Every code the training writes, with its range
CODE_RANGES = {"pu_code": 35, "pd_code": 35, "vref_code": 63, "dqs_code_t": 255, "dqs_code_c": 255, "bit_slip": 15,
               "zq_cycles": 1023, "trim_t": 63, "trim_c": 63}
APPLIED = ("vref_code", "dqs_code_t", "dqs_code_c", "trim_t", "trim_c")
KEYS = list(CODE_RANGES) + ["flags"]


class CodesError(ValueError):
    pass


def check_code(value, top, where):
    if isinstance(value, bool) or not isinstance(value, int):
        if isinstance(value, float) and not math.isfinite(value):
            raise CodesError(f"{where} is {value}, not a code")
        raise CodesError(f"{where} is {value!r}, not an integer code")
    if not 0 <= value <= top:
        raise CodesError(f"{where} is {value}, outside 0 to {top}")


def check_codes(codes, path):
    """Reject a codes file that lacks a code, or holds one that is not an integer in its range."""
    if not isinstance(codes, dict):
        raise CodesError(f"{path}: not a JSON object")
    missing = [key for key in KEYS if key not in codes]
    if missing:
        raise CodesError(f"{path}: lacks {', '.join(missing)}")
    try:
        for key, top in CODE_RANGES.items():
            check_code(codes[key], top, key)
        applied = codes.get("applied")
        if not isinstance(applied, dict):
            raise CodesError("applied missing or not an object")
        for key in APPLIED:
            check_code(applied.get(key), CODE_RANGES[key], f"applied.{key}")
        flags = codes["flags"]
        if not isinstance(flags, dict):
            raise CodesError("flags not an object")
        for name, value in flags.items():
            if name == "rule_violations":
                check_code(value, math.inf, "flags.rule_violations")
            elif not isinstance(value, bool):
                raise CodesError(f"flags.{name} is {value!r}, not true or false")
    except CodesError as error:
        raise CodesError(f"{path}: {error}") from error
    return codes


def read_codes(path):
    with open(path) as handle:
        try:
            codes = json.load(handle)
        except json.JSONDecodeError as error:
            raise CodesError(f"{path}: not JSON ({error})") from error
    return check_codes(codes, path)


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: train.py PARAMS.json CODES.json [long|short]")
    params_path, codes_path = (os.path.abspath(path) for path in sys.argv[1:3])
    channel = sys.argv[3] if len(sys.argv) == 4 else "long"
    if channel not in ("long", "short"):
        sys.exit(f"train: channel must be long or short, got {channel!r}")
    started = time.time()

    # Check the corner file before building anything
    try:
        params = plant.load_corner(params_path)
        plant.channel_parameters(params, channel)
    except (OSError, plant.ParameterError) as error:
        sys.exit(f"train: {error}")
    print(f"train: corner {params['corner']} from {params_path}, {channel} channel", flush=True)
    if os.path.exists(codes_path):
        os.remove(codes_path)
    os.makedirs(os.path.dirname(codes_path), exist_ok=True)

    # Run the logic in Icarus on the plant
    folder = tempfile.mkdtemp(prefix="train_", dir=os.path.dirname(codes_path))
    outcome = logic_bench.run_cases(folder, module="training_run",
                                    extra_env={"CEDOVA_PARAMS": params_path, "CEDOVA_CODES": codes_path,
                                               "CEDOVA_CHANNEL": channel})
    shutil.rmtree(folder)
    if not all(outcome.values()) or not os.path.exists(codes_path):
        sys.exit("train: the training run failed, no codes written")

    # Print only codes that hold up
    try:
        codes = read_codes(codes_path)
    except CodesError as error:
        os.remove(codes_path)
        sys.exit(f"train: {error}; codes file removed")
    raised = [name for name, value in codes["flags"].items() if value]
    print(f"train: {json.dumps({key: codes[key] for key in KEYS[:-1]})}")
    print(f"train: flags raised {raised if raised else 'none'}")
    print(f"train: wrote {codes_path} in {time.time() - started:.1f} s")


if __name__ == "__main__":
    main()
