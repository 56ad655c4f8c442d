# Lane model tests

from pathlib import Path

import numpy as np
import pytest

from tacklane import lane_model, model
from tacklane.prbs import PERIOD

IP = Path(__file__).resolve().parent.parent / "ip"
DACS = ["xdac_even_plus", "xdac_even_minus", "xdac_odd_plus", "xdac_odd_minus"]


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


def subcircuit(name):
    """Ports and instances {name: (nodes, model, parameters)} of ip/<name>.sp."""
    lines = []
    for raw in (IP / f"{name}.sp").read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    ports, devices = None, {}
    for line in lines:
        tokens = line.split()
        if tokens[0] == ".subckt" and tokens[1] == name:
            ports = [token for token in tokens[2:] if "=" not in token]
        elif tokens[0].startswith("x") and ports is not None:
            nets = [token for token in tokens[1:] if "=" not in token]
            parameters = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
            devices[tokens[0]] = (nets[:-1], nets[-1], parameters)
    assert ports, f"no subcircuit {name} in {IP}"
    return ports, devices


def switched_from(devices, gate):
    """Nets that the mos cells switched by `gate` draw their current from, and their multipliers."""
    mos = [device for device in devices.values() if "mos" in device[1]]
    ends, sizes = set(), []
    for nets, _, parameters in mos:
        if nets[1] != gate:
            continue
        net, climbed = nets[0], 0
        while True:
            upper = [other for other in mos if other[0][2] == net]
            if not upper:
                break
            net, climbed = upper[0][0][0], climbed + 1
        if climbed:
            ends.add(net)
            sizes.append(int(parameters.get("m", 1)))
    return ends, sizes


def threshold_shift(devices, gate):
    """+1 if the DAC cells switched on by `gate` raise the sampler's threshold, -1 if they lower it.

    The cells draw their current from a preamplifier collector. Taken from the
    collector of the dp transistor, it moves the output as a higher dp would,
    which lowers the threshold.
    """
    ends, _ = switched_from(devices, gate)
    bases = {nets[1] for nets, model_name, _ in devices.values() if model_name == "npn13G2" and nets[0] in ends}
    assert len(ends) == 1 and len(bases) == 1, (gate, ends, bases)
    return {"dp": -1, "dn": 1}[bases.pop()]


def inverted(devices, net):
    # output of the inverter whose pmos gate is `net`
    outputs = {nets[0] for nets, model_name, _ in devices.values()
               if model_name.endswith("pmos") and nets[1] == net and nets[2] == "vdd"}
    assert len(outputs) == 1, (net, outputs)
    return outputs.pop()


def test_lane_wires_the_control_pins_to_the_blocks():
    dac_ports = subcircuit("sampler_dac")[0]
    sampler_ports = subcircuit("sampler")[0]
    core_ports = subcircuit("dfe_core")[0]
    interp_ports = subcircuit("interp")[0]
    lane = subcircuit("lane")[1]
    for index, name in enumerate(DACS):
        nets, model_name, _ = lane[name]
        wiring = dict(zip(dac_ports, nets))
        assert model_name == "sampler_dac"
        assert [wiring[f"ofs{bit}"] for bit in range(5)] + [wiring["ofsneg"]] == [f"ofs{index}_{bit}" for bit in range(6)]

        # each DAC feeds its own sampler of the stream's core, plus to a and minus to b
        stream, side = name.split("_")[1:]
        core = dict(zip(core_ports, lane[f"x{stream}"][0]))
        sampler = "a" if side == "plus" else "b"
        assert (wiring["sum_p"], wiring["sum_n"]) == (core[f"sum_{sampler}p"], core[f"sum_{sampler}n"])
        assert wiring["thneg"] == ("VSS" if side == "plus" else "VDD")
    monitor = dict(zip(sampler_ports, lane["xmonitor"][0]))
    assert lane["xmonitor"][1] == "sampler"
    assert [monitor[f"ofs{bit}"] for bit in range(5)] + [monitor["ofsneg"]] == [f"ofs4_{bit}" for bit in range(6)]
    assert [monitor[f"th{bit}"] for bit in range(7)] + [monitor["thneg"]] == [f"mon_th{bit}" for bit in range(8)]
    interp = dict(zip(interp_ports, lane["xinterp"][0]))
    assert (interp["signi"], interp["signq"]) == ("pi_sign0", "pi_sign1")
    assert [interp[f"w{cell}"] for cell in range(16)] == [f"pi_weight{cell}" for cell in range(16)]


def with_dac(cml, sum_p="sum_p", sum_n="sum_n"):
    """A sampler's CML devices with its DAC's, the DAC's summing nets renamed to the sampler's."""
    rename = {"sum_p": sum_p, "sum_n": sum_n}
    devices = dict(cml)
    for name, (nets, model_name, parameters) in subcircuit("sampler_dac")[1].items():
        devices[f"{name}_dac"] = ([rename.get(net, net) for net in nets], model_name, parameters)
    return devices


@pytest.mark.parametrize("sampler", ["monitor", "a", "b"])
def test_sampler_sign_pins_lower_the_threshold_when_high(sampler):
    if sampler == "monitor":
        devices = with_dac(subcircuit("sampler")[1])
    else:
        devices = with_dac(subcircuit("dfe_core")[1], f"sum_{sampler}p", f"sum_{sampler}n")
    for sign, magnitude in (("ofsneg", [f"ofs{bit}" for bit in range(5)]),
                            ("thneg", [f"th{bit}" for bit in range(7)])):
        assert threshold_shift(devices, sign) == -1
        assert threshold_shift(devices, inverted(devices, sign)) == 1
        unit = switched_from(devices, magnitude[0])[1][0]
        for bit, pin in enumerate(magnitude):
            assert switched_from(devices, pin)[1] == [unit * 2 ** bit] * 2, pin


def test_interpolator_sign_pins_select_the_positive_pairs_when_high():
    # a high pin pulls its level shifter's inverted side low, and the pmos gated there drives the output high
    _, interp = subcircuit("interp")
    for pin, high, low in (("signi", "pos_i", "neg_i"), ("signq", "pos_q", "neg_q"), ("w0", "to_q0", "to_i0")):
        pulled = {nets[0] for nets, model_name, _ in interp.values()
                  if model_name.endswith("nmos") and nets[1] == pin and nets[2] == "vss"}
        driven = {nets[0] for nets, model_name, _ in interp.values()
                  if model_name.endswith("pmos") and nets[1] in pulled}
        assert high in driven and low not in driven, (pin, driven)


def test_pin_codes_are_the_ip_codes():
    # ofs0 to ofs4 hold the magnitude, and ofsneg high lowers the threshold as a positive trim does
    assert lane_model.encode_trim(-1) == 0b000001
    assert lane_model.encode_trim(1) == 0b100001
    assert lane_model.encode_trim(-31) == 0b011111
    assert lane_model.encode_trim(31) == 0b111111
    assert lane_model.encode_trim(0) == 0
    for trim in (-32, 32):
        with pytest.raises(ValueError):
            lane_model.encode_trim(trim)

    # mon_th0 to mon_th6 hold the magnitude and mon_th7 high lowers the threshold
    assert lane_model.encode_monitor(3) == 0x03
    assert lane_model.encode_monitor(-3) == 0x83
    assert lane_model.encode_monitor(127) == 0x7F
    assert lane_model.encode_monitor(-127) == 0xFF
    with pytest.raises(ValueError):
        lane_model.encode_monitor(-128)

    # signi and signq high take the positive pairs, and pi_weight counts the cells on Q
    assert lane_model.encode_code(0) == (0b11, 0)
    assert lane_model.encode_code(8) == (0b11, 8)
    assert lane_model.encode_code(16) == (0b10, 16)
    assert lane_model.encode_code(32) == (0b00, 0)
    assert lane_model.encode_code(48) == (0b01, 16)
    assert lane_model.encode_code(63) == (0b01, 1)

    # the same pins read back through the testbench's packing
    trims = (-1, 2, 0, 31, -31)
    controls = lane_model.Controls(lane_model.pack_controls(code=40, monitor=-5, trims=trims))
    assert [(controls.ofs >> (6 * i)) & 0x3F for i in range(5)] == [0b000001, 0b100010, 0, 0b111111, 0b011111]
    assert controls.trims == list(trims)
    assert (controls.mon_th, controls.monitor) == (0x85, -5)
    assert (controls.pi_sign, controls.weight, controls.code) == (0b00, 8, 40)


def test_trim_of_minus_one_raises_the_threshold():
    # even +h 0.6 mV above its threshold with the input shorted, then one trim step higher
    p, t = lane_model.spec_pulse()
    lane = lane_model.Lane(p, t, lane_model.code_instants(p, t), offsets=(0.6e-3, 0, 0, 0, 0), noise=0.0,
                           jitter=0.0, residual=0.0, bias_settle=0.0)
    for trim, expected in ((0, 32), (-1, 0)):
        packed = lane_model.pack_controls(cal_short=1, sel_force=1, sel_value=1, trims=(trim, 0, 0, 0, 0))
        ones = [bin(data & 0xFFFFFFFF).count("1") for data, _ in run_words(lane, packed, 4)]
        assert ones == [expected] * 4, (trim, ones)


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
    words = run_words(lane, lane_model.pack_controls(code=20, monitor=-127), 16)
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
