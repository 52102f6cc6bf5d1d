#!/usr/bin/env python3
"""Training on a corner parameter file"""

import json
import os
import shutil
import sys
import tempfile
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import logic_bench  # noqa: E402
from model import plant  # noqa: E402

KEYS = ["pu_code", "pd_code", "vref_code", "dqs_code_t", "dqs_code_c", "bit_slip", "zq_cycles", "flags"]


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: train.py PARAMS.json CODES.json [long|short]")
    params_path, codes_path = (os.path.abspath(path) for path in sys.argv[1:3])
    channel = sys.argv[3] if len(sys.argv) == 4 else "long"
    if channel not in ("long", "short"):
        sys.exit(f"train: channel must be long or short, got {channel!r}")
    started = time.time()

    # Check the corner file before building anything
    params = plant.load_corner(params_path)
    plant.channel_parameters(params, channel)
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

    with open(codes_path) as handle:
        codes = json.load(handle)
    missing = [key for key in KEYS if key not in codes]
    if missing:
        sys.exit(f"train: codes file lacks {missing}")
    raised = [name for name, value in codes["flags"].items() if value]
    print(f"train: {json.dumps({key: codes[key] for key in KEYS[:-1]})}")
    print(f"train: flags raised {raised if raised else 'none'}")
    print(f"train: wrote {codes_path} in {time.time() - started:.1f} s")


if __name__ == "__main__":
    main()
