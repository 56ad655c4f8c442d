#!/usr/bin/env python3
"""Build the logic on Icarus and run its cocotb cases, each in its own simulator."""

import argparse
import concurrent.futures
import json
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]

CASES = [
    "training_corner_idle_wake",
    "training_channel_idle_wake",
    "training_spec_pulse",
    "training_from_crossing",
    "cursors_known_answer",
    "timeout_every_state",
    "calibration_same_sign",
    "calibration_live_data",
    "calibration_beyond_range",
    "divider_never_starts",
    "bad_register_access",
    "reset_outputs",
]


def sources():
    return sorted((ROOT / "rtl").glob("*.sv")) + [HERE / "tb_logic.sv"]


def build(build_dir, always=True):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    Path(build_dir).mkdir(parents=True, exist_ok=True)
    runner.build(sources=sources(), hdl_toplevel="tb_logic", build_dir=build_dir,
                 build_args=["-g2012"], timescale=("1ps", "1ps"), always=always,
                 log_file=Path(build_dir) / "build.log")
    return runner


def run_case(name, build_dir, work_dir):
    """Run one case; returns (name, passed per results.xml or None if it left none)."""
    case_dir = Path(work_dir) / name
    case_dir.mkdir(parents=True, exist_ok=True)
    results = case_dir / "results.xml"
    results.unlink(missing_ok=True)
    try:
        # the build is up to date, so this only loads the runner's settings
        runner = build(build_dir, always=False)
        runner.test(test_module="test_logic", hdl_toplevel="tb_logic", testcase=name,
                    build_dir=build_dir, test_dir=case_dir, results_xml=str(results),
                    extra_env={"LOGIC_RESULTS": str(case_dir / "checks.jsonl")},
                    log_file=case_dir / "sim.log")
    except Exception as failure:  # a crashed simulator still leaves its log
        print(f"logic: case {name} did not finish: {failure}", flush=True)
    if not results.exists():
        return name, None
    tree = ElementTree.parse(results)
    cases = [case for case in tree.iter("testcase") if case.get("name") == name]
    if not cases:
        return name, None
    failed = any(case.find("failure") is not None or case.find("error") is not None for case in cases)
    return name, not failed


def run(build_dir, work_dir, cases, jobs):
    """Return {case: {"passed": bool|None, "checks": [...], "figures": {...}}}."""
    outcome = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_case, name, build_dir, work_dir) for name in cases]
        for future in concurrent.futures.as_completed(futures):
            name, passed = future.result()
            entry = {"passed": passed, "checks": [], "figures": {}}
            checks = Path(work_dir) / name / "checks.jsonl"
            if checks.exists():
                for line in checks.read_text().splitlines():
                    record = json.loads(line)
                    entry["checks"] += record["checks"]
                    entry["figures"].update(record["figures"])
            failed = sum(not check["passed"] for check in entry["checks"])
            print(f"logic: case {name} {'passed' if passed else 'FAILED'}, "
                  f"{len(entry['checks'])} checks, {failed} failed", flush=True)
            outcome[name] = entry
    return outcome


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default="build/logic", help="folder for the build and the case logs")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("cases", nargs="*", default=CASES)
    args = parser.parse_args()

    work = Path(args.work).resolve()
    # the simulator's Python takes its path from this process
    sys.path[:0] = [str(HERE), str(ROOT)]
    build(work / "sim_build")
    outcome = run(work / "sim_build", work, args.cases, args.jobs)
    failures = sum(sum(not c["passed"] for c in entry["checks"]) or (0 if entry["passed"] else 1)
                   for entry in outcome.values())
    print(f"failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
