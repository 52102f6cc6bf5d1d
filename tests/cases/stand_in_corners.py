"""Stand-in corner parameter files for unit tests"""

# These files are written by hand from the first lane's results (calibration codes 18/18, 27/28
# and 10/9, strobe delay near 500 ps + 8 ps a code). They only serve as inputs of the unit tests in
# tests/; the logic bench runs on the measured files in tb/corners/ that model/corner_files.py
# writes. Run this script to rewrite them.

import json
import math
import os

CORNERS = {
    # name: vddq, pull-up and pull-down resistor scale, decision time, strobe offset and slope,
    # eye half-height, eye centre as a fraction of vddq, window
    "typical": (1.80, 1.000, 1.000, 7.5, 500.0, 8.0, 0.110, 0.750, [115.0, 505.0]),
    "slow": (1.71, 1.200, 1.205, 9.1, 560.0, 11.5, 0.105, 0.760, [140.0, 480.0]),
    "fast": (1.89, 0.840, 0.815, 6.0, 420.0, 6.0, 0.115, 0.745, [105.0, 515.0]),
}

LEG_OHM = 1080.0
REPLICA_SERIES = 4
FIXED_LEGS = 15
THRESHOLD_OFFSET_V = 0.009


def replica_ohm(scale, code):
    return REPLICA_SERIES * LEG_OHM * scale / (FIXED_LEGS + code / 2)


def corner(name):
    vddq, pullup, pulldown, decision, offset, slope, half_eye, centre, window = CORNERS[name]
    strobe_t = [offset + slope * code for code in range(256)]
    return {
        "corner": name,
        "note": "hand-written stand-in from tests/cases/stand_in_corners.py, not measured, a unit-test input",
        "vddq": vddq,
        "ui_ps": 625.0,
        "zq_ohm": 180.0,
        "pullup_ohm": [round(replica_ohm(pullup, code), 3) for code in range(36)],
        "pulldown_ohm": [round(replica_ohm(pulldown, code), 3) for code in range(36)],
        "lower_threshold_v": round(vddq / 2 - THRESHOLD_OFFSET_V, 4),
        "upper_threshold_v": round(vddq / 2 + THRESHOLD_OFFSET_V, 4),
        "comparator_decision_ns": decision,
        "vref_v": [round(vddq * (0.58 + 0.34 * code / 63), 4) for code in range(64)],
        "eye_low_v": round(centre * vddq - half_eye, 4),
        "eye_high_v": round(centre * vddq + half_eye, 4),
        "strobe_t_ps": [round(value, 2) for value in strobe_t],
        "strobe_c_ps": [round(value + 6.0, 2) for value in strobe_t],
        "data_skew_ps": 5.0,
        "window_ps": window,
    }


def main():
    folder = os.path.dirname(os.path.abspath(__file__))
    for name in CORNERS:
        path = os.path.join(folder, f"corner_{name}.json")
        with open(path, "w") as handle:
            json.dump(corner(name), handle, indent=1)
            handle.write("\n")
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
