# Word order tests: the lane model lays its words out as rx_datapath reads them

import shutil

import numpy as np
import pytest

from tacklane import lane_model, word_order

@pytest.fixture(scope="module")
def rtl(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("Icarus Verilog is not installed, so rx_datapath's word order cannot be read")
    return word_order.rtl_word_order(tmp_path_factory.mktemp("word_order"))


def test_lane_model_places_each_decision_where_rx_datapath_reads_it(rtl):
    data, _ = rtl
    p, t = lane_model.channel_pulse()
    lane = lane_model.Lane(p, t, lane_model.code_instants(p, t))
    for rotation in range(4):
        # the lane model puts time position p of the word on rx_data bit layout[p]
        assert data[rotation][lane.layout[rotation]].tolist() == list(range(64)), f"rotation {rotation}"


def test_lane_model_monitor_sits_where_rx_datapath_counts_it(rtl):
    data_order, monitor = rtl
    p, t = lane_model.channel_pulse()
    lane = lane_model.Lane(p, t, lane_model.code_instants(p, t), noise=0.0, jitter=0.0)
    packed = lane_model.pack_controls(code=20)
    lane.update(packed, 0.0)
    for rotation in range(4):
        lane.rotation = rotation
        lane.batch = []
        assert lane.update(packed, 1e-6)
        for _ in range(4):
            data, mon = lane.word(1e-6)
            ordered = np.empty(64, dtype=int)
            ordered[data_order[rotation]] = [(data >> n) & 1 for n in range(64)]
            # with the monitor level at zero on an open eye, the monitor decides its own bit
            assert [(mon >> j) & 1 for j in range(8)] == ordered[monitor[rotation]].tolist(), f"rotation {rotation}"


def test_each_pair_puts_the_odd_sample_first_and_the_monitor_on_even_line_3(rtl):
    data, monitor = rtl
    for rotation in range(4):
        for n in range(32):
            # even line l, bit j and its odd partner one UI earlier
            assert data[rotation][n + 32] + 1 == data[rotation][n]
        assert (data[rotation][24:32] == monitor[rotation]).all()


def test_probe_printout_that_is_not_read_fails():
    good = "".join(f"data {r} {n} {n}\n" for r in range(4) for n in range(64))
    good += "".join(f"monitor {r} {j} {8 * j}\n" for r in range(4) for j in range(8))
    data, monitor = word_order.parse(good + "done\n")
    assert data[2][5] == 5 and monitor[1][3] == 24
    for broken in (good, good + "stray\ndone\n", good + "data 0 0 1\ndone\n", good.replace("data 3 63 63\n", "") + "done\n"):
        with pytest.raises(word_order.OrderError):
            word_order.parse(broken)
