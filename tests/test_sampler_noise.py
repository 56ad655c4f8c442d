# Sampler noise deck and log tests

from types import SimpleNamespace

import pytest

from tacklane import sampler_noise

CORNER = SimpleNamespace(header="/run/header.spice", netlist="/run/cells.spice", vcc=2.5, vdd=1.2)

LOG = """\
balance             =  4.013897e-02
threshold = 0.0802779
slave_split = 0.311138
track_offset = 2.30766E-06
latch_gain = 0.382741
track_gain = 1.03556
inoise_total = 2.823234e-03
onoise_total = 1.773923e-03
onoise_total_n.xs.xrpn.nr1 = 1.881359e-03
onoise_total_n.xs.xrpn.nr1_body thermal noise = 6.563451e-04
onoise_total_q.xs.xqmp.qnpn13g2 = 6.568180e-04
onoise_total_n.xmref.nsg13_hv_nmos_flicker = 0.000000e+00
"""


def test_deck_takes_the_corner_and_codes():
    lines = sampler_noise.deck(CORNER, tap_code=40, trim_code=-3)
    text = "\n".join(lines)
    assert lines[0].startswith("* ")
    assert ".include /run/header.spice" in lines and ".include /run/cells.spice" in lines
    assert "klu" not in text.lower()
    assert "set num_threads=1" in lines

    # tap 40 sets th3 and th5, the +h sign is low, trim -3 sets ofs0, ofs1 and the sign
    sampler = next(line for line in lines if line.startswith("xs "))
    print(sampler)
    nets = sampler.split()
    assert nets[7:14] == ["0", "0", "0", "vdd", "0", "vdd", "0"]
    assert nets[14] == "0"
    assert nets[15:21] == ["vdd", "vdd", "0", "0", "0", "vdd"]

    # the threshold search is centred on 40 * 2 mV - 3 * 2 mV, half of it on vdp
    sweep = next(line for line in lines if line.startswith("dc vdp"))
    start, stop = float(sweep.split()[2]), float(sweep.split()[3])
    assert (start + stop) / 2 == pytest.approx(0.037)
    assert any(line.startswith("noise v(xs.mp,xs.mn) vdp dec 20 1e+06 1e+11") for line in lines)


@pytest.mark.parametrize("tap_code, trim_code", [(-1, 0), (128, 0), (0, 32), (0, -32)])
def test_deck_refuses_codes_out_of_range(tap_code, trim_code):
    with pytest.raises(ValueError):
        sampler_noise.deck(CORNER, tap_code=tap_code, trim_code=trim_code)


def test_parse_refers_the_tracking_noise_to_the_input():
    result = sampler_noise.parse(LOG)
    print(result)
    assert result.gain == pytest.approx(0.382741)
    assert result.noise_rms == pytest.approx(1.773923e-03 / 1.03556)


@pytest.mark.parametrize("name", ["threshold", "slave_split", "track_offset", "latch_gain", "track_gain",
                                  "onoise_total = "])
def test_parse_fails_on_a_missing_value(name):
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith(name))
    with pytest.raises(ValueError, match="holds no"):
        sampler_noise.parse(text)


def test_parse_fails_without_device_shares():
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith("onoise_total_"))
    with pytest.raises(ValueError, match="device shares"):
        sampler_noise.parse(text)


@pytest.mark.parametrize("value", ["-6.563451e-04", "nan", "-nan"])
def test_parse_fails_on_a_negative_or_missing_share(value):
    text = LOG.replace("thermal noise = 6.563451e-04", f"thermal noise = {value}")
    with pytest.raises(ValueError, match="negative or not finite"):
        sampler_noise.parse(text)


def test_parse_fails_on_an_unreadable_value():
    with pytest.raises(ValueError, match="unreadable"):
        sampler_noise.parse(LOG.replace("latch_gain = 0.382741", "latch_gain = (0.38, 0.01)"))


def test_parse_fails_when_the_slave_is_not_latched():
    with pytest.raises(ValueError, match="not latched"):
        sampler_noise.parse(LOG.replace("slave_split = 0.311138", "slave_split = 0.002"))


def test_parse_fails_when_the_threshold_was_missed():
    with pytest.raises(ValueError, match="apart at the threshold"):
        sampler_noise.parse(LOG.replace("track_offset = 2.30766E-06", "track_offset = 0.004"))
