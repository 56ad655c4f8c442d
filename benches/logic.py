#!/usr/bin/env python3
"""Synthesise rx_logic for sg13g2_stdcell, then run its cocotb cases against the lane model on Icarus."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "tests" / "logic"), str(ROOT)]

# output bits of the testbench top, all counted unknown when the reset case cannot run
OUTPUT_BITS = 32 + 78 + 128 + 1
# wake figures of every wake case, the first two bound by rows
WAKE_FIGURES = ["wake_words", "wake_retrains", "wake_words_plus", "wake_words_minus",
                "wake_unsettled_words", "wake_stopped_words", "wake_wrong_words", "wake_rx_word_words"]


def liberty():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    found = sorted((pdk / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib").glob("*typ_1p20V*.lib"))
    if not found:
        raise RuntimeError("no typical sg13g2_stdcell Liberty under $PDK_ROOT")
    return found[0]


def synthesise(work):
    """Read and synthesise the RTL; returns (cells, area) or raises on any error."""
    lib = liberty()
    sources = " ".join(str(path) for path in sorted((ROOT / "rtl").glob("*.sv")))
    script = (f"read_liberty -lib {lib}; read_slang {sources} --top rx_logic; "
              f"synth -top rx_logic -flatten; dfflibmap -liberty {lib}; abc -liberty {lib}; "
              f"opt_clean; check -assert; stat -liberty {lib}")
    log = work / "synth.log"
    print(f"logic: synthesising {len(sources.split())} files for sg13g2_stdcell", flush=True)
    env = dict(os.environ, TMPDIR="/tmp")
    result = subprocess.run(["yosys", "-l", str(log), "-p", script], cwd=work, env=env,
                            capture_output=True, text=True)
    text = log.read_text() if log.exists() else result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^ERROR", text, re.MULTILINE):
        raise RuntimeError(f"yosys failed (exit {result.returncode}), see {log}")

    # the last statistics must hold kit cells only
    report = text[text.rindex("Printing statistics"):]
    unmapped = re.findall(r"^\s+\d+\s+.*\$_\w+", report, re.MULTILINE)
    if unmapped:
        raise RuntimeError(f"{len(unmapped)} cell types left unmapped, see {log}")
    cells = re.search(r"^\s+(\d+)\s+\S+\s+cells$", report, re.MULTILINE)
    area = re.search(r"Chip area for module '\\rx_logic': ([0-9.]+)", report)
    if not cells or not area:
        raise RuntimeError(f"no cell count or area in {log}")
    return int(cells.group(1)), float(area.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="folder for the build and logs (default $SIGNOFF_DIR or build/logic)")
    parser.add_argument("--jobs", type=int, default=4, help="cases run side by side")
    args = parser.parse_args()
    work = Path(args.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    started = time.time()

    import run_logic

    missing = [tool for tool in ("yosys", "iverilog", "vvp") if shutil.which(tool) is None]
    try:
        import cocotb  # noqa: F401
    except ImportError:
        missing.append("cocotb")
    if missing:
        print(f"logic: missing {', '.join(missing)}", file=sys.stderr)
        print(f"failures = {len(run_logic.CASES) + 1}")
        return 1

    # synthesis
    try:
        cells, area = synthesise(work)
    except RuntimeError as failure:
        print(f"logic: {failure}", file=sys.stderr)
        print(f"failures = {len(run_logic.CASES) + 1}")
        return 1
    print(f"synth_cells = {cells}")
    print(f"synth_area_um2 = {area:.0f}")

    # cases on Icarus
    print(f"logic: building the testbench and running {len(run_logic.CASES)} cases, {args.jobs} at a time",
          flush=True)
    try:
        run_logic.build(work / "sim_build")
    except Exception as failure:  # a build that fails leaves every case unrun
        print(f"logic: Icarus build failed: {failure}", file=sys.stderr)
        print(f"failures = {len(run_logic.CASES)}")
        return 1
    outcome = run_logic.run(work / "sim_build", work, run_logic.CASES, args.jobs)

    failures = 0
    figures = {}
    for name in run_logic.CASES:
        entry = outcome.get(name, {"passed": None, "checks": [], "figures": {}})
        failed = sum(not check["passed"] for check in entry["checks"])
        if failed == 0 and not entry["passed"]:
            failed = 1
        failures += failed

        # The worst wake of every wake case sets each wake figure, and a wake
        # case that left none sets them beyond any limit.
        found = dict(entry["figures"])
        if name.endswith("idle_wake"):
            for figure in WAKE_FIGURES:
                found.setdefault(figure, 10 ** 6)
        for figure, value in found.items():
            if figure == "wake_retrains":
                figures[figure] = figures.get(figure, 0) + value
            elif figure in WAKE_FIGURES:
                figures[figure] = max(figures.get(figure, value), value)
            else:
                figures[figure] = value
        for check in entry["checks"]:
            if not check["passed"]:
                print(f"logic: {name}: failed {check['name']} {check['detail']}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime

    print(f"failures = {failures}")
    print(f"cal_exhausted_flagged = {int(figures.get('cal_exhausted_flagged', 0))}")
    print(f"reset_unknown_bits = {int(figures.get('reset_unknown_bits', OUTPUT_BITS))}")
    for figure in WAKE_FIGURES:
        value = figures.get(figure, 10 ** 6)
        print(f"{figure} = {int(value) if float(value).is_integer() else round(value, 1)}")
    print(f"cursor_error_mv = {figures.get('cursor_error_mv', 1e3):.3f}")
    print(f"cpu_s = {cpu:.0f}")
    print(f"wall_s = {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
