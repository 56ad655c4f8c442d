# Logic training helpers

import numpy as np
import pytest

from tacklane import lane_model, logic_train

# interpolator sign inputs per quadrant of the lane bench's codes, high for the positive pair
LANE_SIGNS = {0: (1, 1), 1: (0, 1), 2: (0, 0), 3: (1, 0)}


def lane_pins(code):
    quadrant, step = divmod(code, 16)
    return LANE_SIGNS[quadrant], step if quadrant % 2 == 0 else 16 - step


def test_logic_codes_drive_the_lane_bench_pins_of_the_same_code():
    for code in range(lane_model.CODES):
        pi_sign, weight = lane_model.encode_code(code)
        signs, to_q = lane_pins(code)
        assert signs == (pi_sign & 1, pi_sign >> 1 & 1)
        assert to_q == weight


def test_logic_instants_are_the_lane_instants():
    p, t = lane_model.spec_pulse()
    instants = lane_model.code_instants(p, t)
    assert np.array_equal(logic_train.code_instants(instants), instants)


def test_logic_instants_reject_wrapped_input():
    instants = lane_model.code_instants(*lane_model.spec_pulse())
    with pytest.raises(ValueError):
        logic_train.code_instants(np.roll(instants, 5))


def clean_result():
    return {"state": "DONE", "timeouts": 0,
            "status": {"state": 10, "trained": 1, "lock": 1, "no_eye": 0, "exhausted": 0, "trains": 1}}


def test_clean_result_passes():
    logic_train._check_result(clean_result(), "sim.log")


@pytest.mark.parametrize("change, message", [
    ({"timeouts": 1 << 5}, "timed out in SWEEP"),
    ({"status": {"trained": 0, "no_eye": 1, "exhausted": 0}, "state": "FAIL"}, "no open eye"),
    ({"status": {"trained": 1, "no_eye": 0, "exhausted": 0b01000}}, "odd -h"),
    ({"state": "SWEEP", "status": {"trained": 0, "no_eye": 0, "exhausted": 0}}, "stopped in SWEEP"),
    ({"state": None}, "stopped in None"),
])
def test_bad_result_raises(change, message):
    result = clean_result()
    result.update(change)
    with pytest.raises(logic_train.TrainingError, match=message):
        logic_train._check_result(result, "sim.log")


def test_missing_model_file_raises(tmp_path):
    with pytest.raises(logic_train.TrainingError, match="no model file"):
        logic_train.train_with_logic(tmp_path / "absent.npz", tmp_path, 2e-3)


def test_tap_step_scales_the_tap_code():
    p, t = lane_model.spec_pulse()
    instants = lane_model.code_instants(p, t)
    words = []
    for step, tap in ((lane_model.TAP_STEP, 50), (2 * lane_model.TAP_STEP, 25)):
        lane = lane_model.Lane(p, t, instants, seed=3, tap_step=step)
        packed = lane_model.pack_controls(code=4, tap=tap)
        lane.update(packed, 0.0)
        words.append([lane.word(1e-6 + 4e-9 * k) for k in range(40)])
    assert words[0] == words[1]
