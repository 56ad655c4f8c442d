# Lane model tests

import numpy as np
import pytest

from tacklane import lane_model, model
from tacklane.prbs import PERIOD


def time_ordered(lane, data):
    # undo the demux line layout of one word
    bits = np.array([(data >> i) & 1 for i in range(lane_model.WORD_BITS)])
    return bits[lane.layout[lane.rotation]]


def run_words(lane, packed, words, start=1e-6):
    lane.update(packed, 0.0)
    out = []
    for k in range(words):
        now = start + 4e-9 * k
        assert lane.update(packed, now)
        out.append(lane.word(now))
    return out


def best_errors(decisions, bits):
    return min(np.count_nonzero(decisions != np.resize(np.roll(bits, shift), decisions.size))
               for shift in range(PERIOD))


def test_codes_round_trip():
    for code in range(lane_model.CODES):
        pi_sign, weight = lane_model.encode_code(code)
        assert lane_model.decode_code(pi_sign, weight) == code


def test_known_answer_no_errors_at_best_phase():
    p, t = lane_model.spec_pulse()
    t_code = lane_model.code_instants(p, t)
    eyes = lane_model.eye_by_code(p, t, t_code)
    code = int(np.argmax(eyes))
    peak = t[int(np.argmax(p))]
    instant = t_code[code] + lane_model.UI * round((peak - t_code[code]) / lane_model.UI)
    _, r = lane_model.training_eye(p, t, instant)
    tap = int(round(r[1] / lane_model.TAP_STEP))
    print(f"code {code}, E {1e3 * eyes[code]:.2f} mV, r1 {1e3 * r[1]:.2f} mV, tap code {tap}")

    lane = lane_model.Lane(p, t, t_code, noise=0.0, jitter=0.0, bias_settle=0.0)
    words = run_words(lane, lane_model.pack_controls(code=code, tap=tap), 16)
    decisions = np.concatenate([time_ordered(lane, data) for data, _ in words])
    assert decisions.size == 1024
    assert best_errors(decisions[:1016], lane.bits) == 0


def test_monitor_far_above_peak_gives_zeros():
    p, t = lane_model.spec_pulse()
    lane = lane_model.Lane(p, t, lane_model.code_instants(p, t), bias_settle=0.0)
    words = run_words(lane, lane_model.pack_controls(code=20, monitor=127), 16)
    assert all(mon == 0 for _, mon in words)


def test_monitor_far_below_gives_ones():
    p, t = lane_model.spec_pulse()
    lane = lane_model.Lane(p, t, lane_model.code_instants(p, t), bias_settle=0.0)
    words = run_words(lane, lane_model.pack_controls(code=20, monitor=-128), 16)
    assert all(mon == 0xFF for _, mon in words)


@pytest.mark.parametrize("field", ["pd", "div_rst"])
def test_clock_stops(field):
    p, t = lane_model.spec_pulse()
    lane = lane_model.Lane(p, t, lane_model.code_instants(p, t))
    assert lane.update(lane_model.pack_controls(), 0.0)
    assert not lane.update(lane_model.pack_controls(**{field: 1}), 4e-9)
    assert lane.update(lane_model.pack_controls(), 8e-9)


def test_bias_settle_after_pd():
    p, t = lane_model.spec_pulse()
    lane = lane_model.Lane(p, t, lane_model.code_instants(p, t), bias_settle=40e-9)
    lane.update(lane_model.pack_controls(pd=1), 0.0)
    lane.update(lane_model.pack_controls(), 100e-9)
    lane.word(104e-9)
    lane.word(148e-9)
    assert lane.log[0][1] == lane_model.WORD_BITS
    assert lane.log[1][1] < lane_model.WORD_BITS


def test_forced_select_shows_one_sampler():
    # with the input shorted, even +h at +20 mV reads ones and even -h at -20 mV zeros
    p, t = lane_model.spec_pulse()
    lane = lane_model.Lane(p, t, lane_model.code_instants(p, t), offsets=(20e-3, -20e-3, 0, 0, 0),
                           bias_settle=0.0)
    for value, expected in ((1, 32), (0, 0)):
        packed = lane_model.pack_controls(cal_short=1, sel_force=1, sel_value=value)
        words = run_words(lane, packed, 4)
        ones = [bin(data & 0xFFFFFFFF).count("1") for data, _ in words]
        assert ones == [expected] * 4, (value, ones)


def test_channel_loss_and_ctle_peaking():
    freq = np.array([1e6, 8e9])
    loss = -20 * np.log10(np.abs(lane_model.line_card_response(freq)))
    print(f"line card loss at 8 GHz {loss[1] - loss[0]:.2f} dB over DC")
    assert loss[1] - loss[0] == pytest.approx(14.0, abs=1.0)
    ctle = 20 * np.log10(np.abs(lane_model.ctle_response(freq)))
    assert ctle[1] - ctle[0] == pytest.approx(8.0, abs=0.01)


def test_channel_pulse_fits_monitor_range():
    p, t = lane_model.channel_pulse()
    instants = t[int(np.argmax(p))] + lane_model.UI * np.arange(-8, 120)
    total = np.sum(np.abs(np.interp(instants, t, p)))
    print(f"channel pulse peak {1e3 * p.max():.1f} mV, sum of cursors {1e3 * total:.1f} mV")
    assert total < 127 * lane_model.MONITOR_STEP
    assert model.cursors(p, t, t[int(np.argmax(p))], lane_model.UI, [0])[0] == pytest.approx(p.max())
