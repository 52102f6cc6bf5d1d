#!/usr/bin/env python3
"""Logic bench"""

import argparse
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TB = os.path.join(ROOT, "tb")
RTL = sorted(os.path.join(ROOT, "rtl", name) for name in os.listdir(os.path.join(ROOT, "rtl"))
             if name.endswith(".sv"))


def build_dir():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(folder, exist_ok=True)
    return folder


def run_cases(folder, testcase=None, module="test_logic", extra_env=None):
    """Run cocotb cases on Icarus, return {case: passed}."""
    from cocotb_tools.runner import get_runner

    folder = os.path.abspath(folder)
    runner = get_runner("icarus")
    cocotb_build = os.path.join(folder, "cocotb")
    runner.build(sources=RTL + [os.path.join(TB, "dq_logic_tb.sv")], hdl_toplevel="dq_logic_tb",
                 build_dir=cocotb_build, timescale=("1ps", "1ps"), always=True)
    results = os.path.join(folder, f"{module}_results.xml")
    if os.path.exists(results):
        os.remove(results)
    env = dict(extra_env or {})
    env["PYTHONPATH"] = os.pathsep.join([TB, ROOT, os.environ.get("PYTHONPATH", "")])
    runner.test(test_module=module, hdl_toplevel="dq_logic_tb", build_dir=cocotb_build,
                test_dir=TB, results_xml=results, testcase=testcase, seed=1, extra_env=env)
    return read_results(results)


def read_results(path):
    outcome = {}
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        failed = any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))
        outcome[case.get("name")] = not failed
    if not outcome:
        raise RuntimeError(f"{path} lists no case")
    return outcome


def defined_cases(module="test_logic"):
    with open(os.path.join(TB, f"{module}.py")) as handle:
        return re.findall(r"^@cocotb\.test\(\)\nasync def (\w+)", handle.read(), re.MULTILINE)


def reset_test(folder):
    """Icarus reset test, return the count of unknown outputs."""
    binary = os.path.join(folder, "reset_test.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", binary, *RTL, os.path.join(TB, "reset_test.sv")], check=True)
    run = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True, check=True)
    print(run.stdout, end="")
    return unknown_count(run.stdout)


def unknown_count(text):
    found = re.findall(r"^unknown_outputs_after_reset = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise RuntimeError(f"reset test printed {len(found)} counts, not one")
    return int(found[0])


def main():
    parser = argparse.ArgumentParser(description="Logic bench: reset test and cocotb cases on Icarus")
    parser.add_argument("case", nargs="?", help="run this case alone")
    parser.add_argument("--corners", help="folder of corner parameter files in place of tb/corners")
    args = parser.parse_args()
    started = time.process_time()
    folder = build_dir()
    testcase = args.case
    extra_env = {}
    if args.corners:
        corners = os.path.abspath(args.corners)
        if not os.path.isdir(corners):
            sys.exit(f"logic bench: no corner folder {corners}")
        extra_env["CEDOVA_CORNERS"] = corners
        print(f"logic bench: corner files from {corners}", flush=True)

    print("logic bench: reset test", flush=True)
    unknown = reset_test(folder)

    # A case that did not run counts as failed
    expected = [testcase] if testcase else defined_cases()
    print(f"logic bench: {len(expected)} cocotb cases on Icarus", flush=True)
    outcome = run_cases(folder, testcase, extra_env=extra_env)
    for name in expected:
        outcome.setdefault(name, False)
    failed = [name for name, passed in outcome.items() if not passed]
    for name, passed in outcome.items():
        print(f"  {name:32s} {'pass' if passed else 'FAIL'}")

    children = os.times()
    cpu = time.process_time() - started + children.children_user + children.children_system
    print(f"cpu_seconds = {cpu:.1f}")
    print(f"failures = {len(failed)}")
    print(f"cases = {len(outcome)}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
