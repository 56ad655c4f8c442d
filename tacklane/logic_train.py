# Lane codes from the training logic

import importlib.util
import json
import resource
import shutil
import sys
import time
from pathlib import Path

import numpy as np

from tacklane import lane_model

ROOT = Path(__file__).resolve().parent.parent
LOGIC_TESTS = ROOT / "tests" / "logic"
CODES = lane_model.CODES
CASE = "lane_training"
STATE_NAMES = ["IDLE", "BIAS", "DIVRST", "CLKCHK", "CAL", "COARSE", "SWEEP", "WALK", "ALIGN", "WAKE",
               "DONE", "SLEEP", "FAIL"]
SAMPLERS = ["even +h", "even -h", "odd +h", "odd -h", "monitor"]


class TrainingError(RuntimeError):
    """The logic did not train the lane."""


def code_instants(instants, ui=lane_model.UI):
    """The lane bench's rising instant of each code, checked to be unwrapped and in code order.

    The logic drives the interpolator pins as the lane bench does, so a code of
    the logic is the lane bench's code of the same number.
    """
    instants = np.asarray(instants, dtype=float)
    if instants.shape != (CODES,) or not np.all(np.diff(instants) > -0.25 * ui):
        raise ValueError(f"expected {CODES} unwrapped instants in code order")
    return instants


def _cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def _check_result(result, log):
    """Raise on a training that did not end in DONE with clean status bits."""
    state = result.get("state")
    status = result.get("status", {})
    timeouts = int(result.get("timeouts", 0))
    expired = [STATE_NAMES[bit + 1] for bit in range(9) if timeouts >> bit & 1]
    if expired:
        raise TrainingError(f"the logic timed out in {', '.join(expired)} (state {state}), see {log}")
    if status.get("no_eye"):
        raise TrainingError(f"the coarse scan found no open eye at any code, see {log}")
    exhausted = [SAMPLERS[bit] for bit in range(5) if int(status.get("exhausted", 0)) >> bit & 1]
    if exhausted:
        raise TrainingError(f"the offset trim ran out of range on {', '.join(exhausted)}, see {log}")
    if state != "DONE" or not status.get("trained"):
        raise TrainingError(f"the training did not finish: it stopped in {state}, see {log}")


def train_with_logic(npz_path, work_dir, tap_step, offset=0.0, seed=1, monitor_step=None, noise=None):
    """Train the lane model of one corner with rx_logic on Icarus.

    npz_path is the model bench's model.npz (t16, p16, instants, ui). tap_step
    is the lane's tap DAC step (V) and offset the static offset of every
    sampler (V, added to the input, so minus the threshold at trim code 0).
    monitor_step is the monitor's threshold step (V), 2.5 mV unless given,
    and noise the rms noise at the sampler input (V), 2 mV unless given.
    The logic is built once in work_dir and each call runs the cocotb case
    lane_training there. Returns a dict of the trained codes, E and run time,
    or raises TrainingError. code and lane_code hold the same interpolator
    code, and trims are in 2 mV steps added to each sampler's input (-31 to 31),
    as the TRIM register reads them.
    """
    started_wall, started_cpu = time.time(), _cpu_seconds()
    npz_path = Path(npz_path).resolve()
    work = Path(work_dir).resolve()
    case_dir = work / CASE
    log = case_dir / "sim.log"
    if not npz_path.is_file():
        raise TrainingError(f"no model file {npz_path}")
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if importlib.util.find_spec("cocotb_tools") is None:
        missing.append("cocotb")
    if missing:
        raise TrainingError(f"cannot run the logic: {', '.join(missing)} missing")

    # the simulator's Python takes its path from this process
    for folder in (str(ROOT), str(LOGIC_TESTS)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    import run_logic

    # build once, then only after a source changes
    build_dir = work / "sim_build"
    print(f"logic training: rx_logic build in {build_dir}", flush=True)
    try:
        runner = run_logic.build(build_dir, always=False)
    except (Exception, SystemExit) as failure:
        raise TrainingError(f"the Icarus build failed: {failure}, see {build_dir / 'build.log'}") from None

    # one training in its own simulator
    case_dir.mkdir(parents=True, exist_ok=True)
    result_path = case_dir / "result.json"
    result_path.unlink(missing_ok=True)
    environment = {"LANE_TRAINING_NPZ": str(npz_path), "LANE_TRAINING_TAP_STEP": repr(float(tap_step)),
                   "LANE_TRAINING_OFFSET": repr(float(offset)), "LANE_TRAINING_SEED": str(int(seed)),
                   "LANE_TRAINING_RESULT": str(result_path)}
    if monitor_step is not None:
        environment["LANE_TRAINING_MONITOR_STEP"] = repr(float(monitor_step))
    if noise is not None:
        environment["LANE_TRAINING_NOISE"] = repr(float(noise))
    print(f"logic training: {npz_path}, tap step {1e3 * tap_step:.3f} mV, offset {1e3 * offset:.3f} mV, "
          f"seed {seed}", flush=True)
    try:
        runner.test(test_module="test_lane_training", hdl_toplevel="tb_logic", testcase=CASE,
                    build_dir=build_dir, test_dir=case_dir, results_xml=str(case_dir / "results.xml"),
                    extra_env=environment, seed=seed, log_file=log)
    except (Exception, SystemExit) as failure:
        raise TrainingError(f"the logic simulator did not run to its end ({failure}), see {log}") from None
    if not result_path.exists():
        raise TrainingError(f"the logic simulation left no result, see {log}")
    result = json.loads(result_path.read_text())
    _check_result(result, log)

    # The logic counts E and the cursors in steps it takes to be 2.5 mV.
    scale = 1.0 if monitor_step is None else monitor_step / lane_model.MONITOR_STEP
    status = result["status"]
    trained = {
        "code": int(result["code"]),
        "lane_code": int(result["code"]),
        "coarse_code": int(result["coarse"]),
        "tap_code": int(result["tap"]),
        "tap_volts": int(result["tap"]) * float(tap_step),
        "trims": [int(trim) for trim in result["trims"]],
        "eye": scale * float(result["eye"]),
        "model_eye": float(result["model_eye"]),
        "cursors": {int(lag): scale * float(value) for lag, value in result["cursors"].items()},
        "status": {"trained": int(status["trained"]), "lock": int(result["lock"]),
                   "no_eye": int(status["no_eye"]), "exhausted": int(status["exhausted"]),
                   "timeouts": int(result["timeouts"]), "trains": int(status["trains"])},
        "checker_errors": int(result["errors"]),
        "monitor_words": 16 * int(result["monitor_counts"]),
        "lane_words": int(result["lane_words"]),
        "sim_us": float(result["sim_us"]),
        "wall_s": time.time() - started_wall,
        "cpu_s": _cpu_seconds() - started_cpu,
    }
    print(f"logic training: code {trained['code']}, tap code {trained['tap_code']}, trims {trained['trims']}, "
          f"E {1e3 * trained['eye']:.2f} mV, {trained['cpu_s']:.0f} CPU-s", flush=True)
    return trained
