#!/usr/bin/env python3
"""Slice logic flow"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "flow")
WORK = os.path.join(ROOT, "build", "flow")
RESULTS = os.path.join(WORK, "results", "sky130hd", "dq_logic", "base")
LOGS = os.path.join(WORK, "logs", "sky130hd", "dq_logic", "base")
LIBRARY = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
CORNERS = {
    "slow": os.path.join(LIBRARY, "sky130_fd_sc_hd__ss_100C_1v60.lib"),
    "fast": os.path.join(LIBRARY, "sky130_fd_sc_hd__ff_n40C_1v95.lib"),
}
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


def one_value(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{what}: {len(found)} lines, not one")
    return float(found[0])


def read_timing(path):
    """Slacks, derates and antenna count of one corner's timing log."""
    with open(path) as log:
        text = log.read()
    return {
        "setup": one_value(rf"^worst slack max {NUMBER}$", text, "setup slack"),
        "hold": one_value(rf"^worst slack min {NUMBER}$", text, "hold slack"),
        "late": one_value(rf"^late_derate = {NUMBER}$", text, "late derate"),
        "early": one_value(rf"^early_derate = {NUMBER}$", text, "early derate"),
        "antenna_nets": int(one_value(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", text,
                                      "antenna nets")),
    }


def derate_pct(corners):
    """Smallest early or late derate of any corner, in percent."""
    if not corners:
        raise ValueError("no corner timed")
    return min(min(timing["late"] - 1.0, 1.0 - timing["early"]) * 100.0 for timing in corners)


def antenna_count(corners):
    """Most nets with antenna violations that any corner's check found."""
    if not corners:
        raise ValueError("no corner checked")
    return max(timing["antenna_nets"] for timing in corners)


def route_drc_count(path):
    """Violations left by the last iteration of the last detailed route in the log.

    Every iteration must end in a count that parses, so that a garbled or missing last count
    fails rather than leaving an earlier iteration's count in place."""
    with open(path) as log:
        lines = log.read().splitlines()
    count, counting, finished = None, False, False
    for number, line in enumerate(lines, start=1):
        line = line.rstrip()
        if "DRT-0194" in line:
            count, counting, finished = None, False, False
        elif "DRT-0195" in line:
            if counting:
                raise ValueError(f"{path}:{number}: an iteration starts before the last one gave its count")
            counting, finished = True, False
        elif "DRT-0199" in line or "number of violations" in line.lower():
            found = re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", line)
            if not found:
                raise ValueError(f"{path}:{number}: unread violation count '{line.strip()}'")
            if not counting:
                raise ValueError(f"{path}:{number}: a violation count outside an iteration")
            count, counting = int(found.group(1)), False
        elif "DRT-0198" in line:
            if counting:
                raise ValueError(f"{path}:{number}: detailed routing ends before its last iteration's count")
            finished = True
    if count is None:
        raise ValueError(f"{path}: the route log has no violation count")
    if not finished:
        raise ValueError(f"{path}: the route log has no end of detailed routing")
    return count


def run_logged(command, log_path, env=None, show=None):
    """Run a command into its log, echo the lines that match show, fail on a non-zero exit."""
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=WORK, env=env, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            if show and re.search(show, line):
                print("  " + line.rstrip(), flush=True)
        process.wait()
    if process.returncode != 0:
        with open(log_path) as log:
            tail = log.readlines()[-20:]
        print("".join(tail), end="")
        raise RuntimeError(f"{' '.join(command[:3])} exited with {process.returncode}, see {log_path}")


def run_flow(rtl):
    command = ["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
               f"DESIGN_CONFIG={os.path.join(FLOW, 'config.mk')}", f"WORK_HOME={WORK}",
               f"LOGIC_RTL={rtl}", "NUM_CORES=2", "finish"]
    run_logged(command, os.path.join(WORK, "flow.log"), show=r"^Running \S+\.tcl, stage")


def time_corner(corner):
    env = dict(os.environ)
    env.update(LOGIC_LIB=CORNERS[corner], LOGIC_ODB=os.path.join(RESULTS, "6_final.odb"),
               LOGIC_SPEF=os.path.join(RESULTS, "6_final.spef"),
               LOGIC_SDC_FILE=os.path.join(FLOW, "dq_logic.sdc"),
               LOGIC_PATHS=os.path.join(WORK, f"paths_{corner}.rpt"))
    for name in ("LOGIC_ODB", "LOGIC_SPEF"):
        if not os.path.isfile(env[name]):
            raise FileNotFoundError(env[name])
    log_path = os.path.join(WORK, f"timing_{corner}.log")
    run_logged(["openroad", "-no_init", "-exit", os.path.join(FLOW, "timing.tcl")], log_path, env=env)
    return read_timing(log_path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=os.path.join(ROOT, "rtl"), help="folder of the RTL sources")
    rtl = os.path.abspath(parser.parse_args().rtl)
    started = time.process_time()

    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    print(f"flow: ORFS on sky130hd from {rtl}, into {WORK}", flush=True)
    run_flow(rtl)

    print("flow: routed timing, one corner at a time", flush=True)
    timings = {}
    for corner in CORNERS:
        timing = timings[corner] = time_corner(corner)
        print(f"  {corner}: setup {timing['setup']:.4f} ns, hold {timing['hold']:.4f} ns, derates "
              f"{timing['late']:.6f} late and {timing['early']:.6f} early, "
              f"{timing['antenna_nets']} nets with antenna violations", flush=True)

    drc = route_drc_count(os.path.join(LOGS, "5_2_route.log"))
    antenna = antenna_count(list(timings.values()))
    print(f"flow: {drc} detailed-route violations, {antenna} nets with antenna violations", flush=True)

    children = os.times()
    cpu = time.process_time() - started + children.children_user + children.children_system
    for corner, timing in timings.items():
        print(f"setup_slack_{corner}_ns = {timing['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {timing['hold']:.4f}")
    print(f"derate_pct = {derate_pct(list(timings.values())):.3f}")
    print(f"route_violations = {drc + antenna}")
    print(f"cpu_seconds = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError) as error:
        print(f"flow: FAILED: {error}")
        sys.exit(1)
