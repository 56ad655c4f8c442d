# Lane training against a characterised pulse

import json
import os

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import ReadOnly, Timer

from tacklane import lane_model, logic_train
from test_logic import (CURSOR, CURSOR_UNIT, EYE, ERRORS, SELECT, STATE,
                        STATES, TIMEOUTS, Bench, signed)

OP_COUNT = 4
TRAINING_LIMIT_US = 3000


class TrainingBench(Bench):
    """The logic bench, also counting the monitor counts that the training asks for."""

    async def count_commands(self):
        # every toggle of the request is one data path command
        sequencer = self.dut.u_logic.u_sequencer
        self.counts = 0
        while True:
            await sequencer.cmd_req.value_change
            await ReadOnly()
            if int(sequencer.cmd_op.value) == OP_COUNT:
                self.counts += 1


def lane_from_environment():
    npz = np.load(os.environ["LANE_TRAINING_NPZ"])
    instants = logic_train.code_instants(npz["instants"])
    offset = float(os.environ["LANE_TRAINING_OFFSET"])
    monitor_step = float(os.environ.get("LANE_TRAINING_MONITOR_STEP", lane_model.MONITOR_STEP))
    return lane_model.Lane(npz["p16"], npz["t16"], instants, ui=float(npz["ui"]), offsets=(offset,) * 5,
                           noise=float(os.environ.get("LANE_TRAINING_NOISE", lane_model.NOISE)), jitter=lane_model.JITTER,
                           seed=int(os.environ["LANE_TRAINING_SEED"]),
                           tap_step=float(os.environ["LANE_TRAINING_TAP_STEP"]), monitor_step=monitor_step)


@cocotb.test()
async def lane_training(dut):
    lane = lane_from_environment()
    bench = TrainingBench(dut, lane, "lane_training")
    bench.log(f"training on {os.environ['LANE_TRAINING_NPZ']}")
    await bench.start()
    cocotb.start_soon(bench.count_commands())

    # train from reset with the registers as reset left them
    state = await bench.train(TRAINING_LIMIT_US)
    status = await bench.status()
    result = {"state": STATES[state] if state is not None else None,
              "status": status, "timeouts": await bench.read(TIMEOUTS),
              "trims": await bench.trims(), "lane_words": bench.words, "monitor_counts": bench.counts,
              "sim_us": get_sim_time("us")}

    # codes, E and cursors of the kept code
    if state == STATE["DONE"]:
        result.update(await bench.result())
        result["eye"] = signed(await bench.read(EYE)) * CURSOR_UNIT
        cursors = {}
        for index, lag in enumerate(lane_model.TRAINING_CURSORS):
            await bench.write(SELECT, index)
            cursors[lag] = signed(await bench.read(CURSOR)) * CURSOR_UNIT
        result["cursors"] = cursors
        eyes = lane_model.eye_by_code(lane.p, lane.t, lane.t_code, lane.ui)
        result["model_eye"] = float(eyes[result["code"]])

        # let the checker count on the trained lane
        await Timer(2000, unit="ns")
        result["errors"] = await bench.read(ERRORS)
        result["lock"] = (await bench.status())["lock"]
        bench.log(f"code {result['code']}, tap code {result['tap']}, trims {result['trims']}, "
                  f"E {1e3 * result['eye']:.2f} mV, {result['errors']} checker errors")

    with open(os.environ["LANE_TRAINING_RESULT"], "w") as handle:
        json.dump(result, handle, indent=1)
    assert state == STATE["DONE"], f"training ended in {result['state']}"
