# Measurement tests

import numpy as np
import pytest

from tacklane import measure
from tacklane.prbs import prbs7

UI = 62.5e-12


# a word order as the logic might read it: any permutation of the 64 bits
ORDER = np.random.default_rng(3).permutation(64)


def capture(sent, first, count, positions=ORDER):
    return [sent[first + 64 * w + positions].tolist() for w in range(count)]


# Word comparison

def test_perfect_copy():
    sent = prbs7(800)
    errors, compared = measure.compare_words(sent, capture(sent, 37, 10), 37, ORDER)
    print("perfect copy", errors, "errors in", compared)
    assert (errors, compared) == (0, 640)


def test_one_flipped_bit():
    sent = prbs7(800)
    words = capture(sent, 5, 4)
    words[2][41] ^= 1
    assert measure.compare_words(sent, words, 5, ORDER) == (1, 256)


def test_shift_by_one_bit_gives_half_errors():
    sent = prbs7(1000)
    words = capture(sent, 20, 12)
    for first in (19, 21):
        errors, compared = measure.compare_words(sent, words, first, ORDER)
        print("first bit", first, "errors", errors, "of", compared)
        assert 0.35 * compared < errors < 0.65 * compared


def test_wrong_mapping_gives_errors():
    sent = prbs7(800)
    words = capture(sent, 0, 8, np.random.default_rng(4).permutation(64))
    errors, compared = measure.compare_words(sent, words, 0, ORDER)
    assert errors > 0.2 * compared


def test_order_that_is_not_a_permutation_raises():
    sent = prbs7(800)
    words = capture(sent, 0, 2)
    repeated = ORDER.copy()
    repeated[1] = repeated[0]
    with pytest.raises(ValueError):
        measure.compare_words(sent, words, 0, repeated)


def test_alignment_finds_known_offset():
    sent = prbs7(600)
    words = capture(sent, 83, 3)
    first, errors, second, compared = measure.align_words(sent, words, range(40, 167), ORDER)
    print(f"aligned at {first} with {errors} errors, second best {second} of {compared}")
    assert (first, errors, compared) == (83, 0, 192)
    assert second > 0.3 * compared


def test_alignment_keeps_flipped_bit_and_rejects_ties():
    sent = prbs7(600)
    words = capture(sent, 100, 2)
    words[1][7] ^= 1
    assert measure.align_words(sent, words, range(50, 177), ORDER)[:2] == (100, 1)

    # a stream of one value matches every offset equally
    flat = np.zeros(600, dtype=int)
    with pytest.raises(ValueError):
        measure.align_words(flat, capture(flat, 0, 2), range(0, 127), ORDER)
    with pytest.raises(ValueError):
        measure.align_words(sent, words, [100], ORDER)


def test_alignment_over_orders_finds_the_order_and_offset():
    sent = prbs7(600)
    orders = [np.random.default_rng(seed).permutation(64) for seed in (5, 6, 7)] + [ORDER]
    words = capture(sent, 90, 2)
    best, first, errors, second, compared = measure.align_orders(sent, words, range(40, 167), orders)
    assert (best, first, errors, compared) == (3, 90, 0, 128)
    assert second > 0.3 * compared

    # the same order twice is a tie, and the word boundary is then unknown
    with pytest.raises(ValueError):
        measure.align_orders(sent, words, range(40, 167), [ORDER, ORDER])


def test_garbled_or_short_input_raises():
    sent = prbs7(800)
    words = capture(sent, 0, 3)

    with pytest.raises(ValueError):
        measure.compare_words(sent, [words[0][:63]], 0, ORDER)
    with pytest.raises(ValueError):
        measure.compare_words(sent, [words[0] + [1]], 0, ORDER)
    garbled = [list(words[0])]
    garbled[0][10] = 2
    with pytest.raises(ValueError):
        measure.compare_words(sent, garbled, 0, ORDER)
    with pytest.raises(ValueError):
        measure.compare_words(sent, [["x"] * 64], 0, ORDER)
    with pytest.raises(ValueError):
        measure.compare_words(sent, [], 0, ORDER)
    with pytest.raises(ValueError):
        measure.compare_words(sent[:150], words, 0, ORDER)
    with pytest.raises(ValueError):
        measure.compare_words(sent, words, -1, ORDER)
    with pytest.raises(ValueError):
        measure.compare_words(sent, words, 1.0, ORDER)


# Eye height

def dfe_samples(amplitude, postcursor, count=300):
    bits = prbs7(count + 1)
    s = 2 * bits - 1
    v = amplitude * s[1:] + postcursor * s[:-1]
    return v, bits[1:], bits[:-1]


def test_height_known_case():
    v, bits, prev = dfe_samples(0.08, 0.03)
    assert measure.eye_height(v, bits, 0.03, prev) == pytest.approx(0.16, abs=1e-12)

    # use a hand-worked set with the threshold off the eye centre
    v = [0.20, 0.15, -0.05, 0.00, 0.08, 0.12, -0.20, -0.15]
    bits = [1, 1, 0, 0, 1, 1, 0, 0]
    prev = [1, 1, 1, 1, 0, 0, 0, 0]
    assert measure.eye_height(v, bits, 0.05, prev) == pytest.approx(0.10, abs=1e-12)


def test_height_scales_with_v():
    v, bits, prev = dfe_samples(0.08, 0.03)
    single = measure.eye_height(v, bits, 0.03, prev)
    assert measure.eye_height(2 * v, bits, 0.06, prev) == pytest.approx(2 * single)
    assert measure.eye_height(2 * v, bits, 0.0, prev) == pytest.approx(
        2 * measure.eye_height(v, bits, 0.0, prev))


def test_height_swapped_sign_is_negative():
    v, bits, prev = dfe_samples(0.08, 0.03)
    assert measure.eye_height(-v, bits, 0.03, prev) < 0
    assert measure.eye_height(v, 1 - bits, 0.03, 1 - prev) < 0


def test_height_threshold_outside_eye_is_negative():
    v, bits, prev = dfe_samples(0.08, 0.03)
    assert measure.eye_height(v, bits, 0.03 + 0.12, prev) == pytest.approx(-0.08)


def test_height_picks_smaller_group_in_both_orders():
    bits = [1, 0, 1, 0]
    prev = [0, 0, 1, 1]
    h = 0.1
    for after_zero, after_one in ((0.04, 0.10), (0.10, 0.04)):
        v = [-h + after_zero / 2, -h - after_zero / 2, h + after_one / 2, h - after_one / 2]
        assert measure.eye_height(v, bits, h, prev) == pytest.approx(0.04)


def test_height_bad_input_raises():
    with pytest.raises(ValueError):
        measure.eye_height([], [], 0.0, [])
    with pytest.raises(ValueError):
        measure.eye_height([0.1, -0.1], [1, 0, 1], 0.0, [0, 1])
    with pytest.raises(ValueError):
        measure.eye_height([0.1, -0.1, 0.1, -0.1], [1, 0, 1, 2], 0.0, [0, 0, 1, 1])
    with pytest.raises(ValueError):
        measure.eye_height([0.1, -0.1, 0.1, np.nan], [1, 0, 1, 0], 0.0, [0, 0, 1, 1])
    with pytest.raises(ValueError):
        measure.eye_height([0.1, -0.1, 0.1, -0.1], [1, 0, 1, 0], -0.01, [0, 0, 1, 1])

    # refuse a group that cannot be measured
    with pytest.raises(ValueError):
        measure.eye_height([0.1, 0.1, 0.1, -0.1], [1, 1, 1, 0], 0.0, [0, 0, 1, 1])


# Eye width

def trapezoid_waveform(bits, amplitude, rise, skew=0.0, step=0.1e-12):
    # Delay rising edges and advance falling edges by skew / 2 each.
    levels = amplitude * (2 * np.asarray(bits) - 1)
    knots, values = [0.0], [levels[0]]
    for k in range(1, len(bits)):
        centre = k * UI + np.sign(levels[k] - levels[k - 1]) * skew / 2
        knots += [centre - rise / 2, centre + rise / 2]
        values += [levels[k - 1], levels[k]]
    knots.append(len(bits) * UI)
    values.append(levels[-1])
    times = np.arange(0.0, len(bits) * UI, step)
    return times, np.interp(times, knots, values)


def trapezoid_case(skew, h=0.0, rise=20e-12, amplitude=0.2, shift=0.0):
    bits = prbs7(200)
    times, waveform = trapezoid_waveform(bits, amplitude, rise, skew)
    index = np.arange(3, 197)
    sample_times = (index + 0.5) * UI + shift
    return measure.eye_width(times, waveform, sample_times, bits[index], bits[index - 1], h, UI)


def test_width_trapezoid_known_answer():
    for skew in (0.0, 5e-12, 10e-12):
        width = trapezoid_case(skew)
        expected = 1 - skew / UI
        print(f"trapezoid width with {skew * 1e12:.0f} ps skew: {width:.4f} UI, "
              f"expected {expected:.4f}")
        assert width == pytest.approx(expected, abs=2e-3)


def test_width_independent_of_edge_time():
    assert trapezoid_case(5e-12, rise=40e-12) == pytest.approx(1 - 5e-12 / UI, abs=2e-3)


def test_width_with_tap_threshold():
    # The DFE threshold moves both groups early by rise / 2 * h / amplitude, so the width holds.
    assert trapezoid_case(5e-12, h=0.05) == pytest.approx(1 - 5e-12 / UI, abs=2e-3)
    assert trapezoid_case(5e-12, h=0.05, shift=-2.5e-12) == pytest.approx(1 - 5e-12 / UI,
                                                                         abs=2e-3)

    # close the eye with a threshold beyond the levels
    assert trapezoid_case(5e-12, h=0.25) == 0.0


def test_width_sampled_off_centre_still_measures_the_eye():
    assert trapezoid_case(5e-12, shift=0.2 * UI) == pytest.approx(trapezoid_case(5e-12), abs=2e-3)


def test_width_sampled_at_the_crossing_is_zero():
    assert trapezoid_case(5e-12, shift=0.5 * UI) == 0.0


def test_width_bad_input_raises():
    bits = prbs7(20)
    times, waveform = trapezoid_waveform(bits, 0.2, 20e-12)
    index = np.arange(1, 20)
    with pytest.raises(ValueError):
        measure.eye_width(times, waveform, (index + 0.5) * UI, bits[index], bits[index - 1],
                          0.0, UI)
    with pytest.raises(ValueError):
        measure.eye_width(times[::-1], waveform, (index[2:-2] + 0.5) * UI, bits[index[2:-2]],
                          bits[index[2:-2] - 1], 0.0, UI)
    with pytest.raises(ValueError):
        measure.eye_width(times, waveform[:-1], (index[2:-2] + 0.5) * UI, bits[index[2:-2]],
                          bits[index[2:-2] - 1], 0.0, UI)


def test_positive_span():
    offsets = np.linspace(-1.0, 1.0, 21)
    assert measure.positive_span(offsets, 0.5 - np.abs(offsets)) == pytest.approx(1.0)
    assert measure.positive_span(offsets, 0.3 - np.abs(offsets - 0.2)) == pytest.approx(0.6)
    assert measure.positive_span(offsets, np.abs(offsets) - 0.5) == 0.0
    assert measure.positive_span(offsets, np.ones(21)) == pytest.approx(2.0)


# Energy

def test_energy_known_answer():
    energy = measure.energy_pj_per_bit({"vcc": 55.9e-3, "vdd": 8.2e-3},
                                       {"vcc": 2.5, "vdd": 1.2}, 16e9)
    print(f"energy {energy:.3f} pJ/bit")
    assert energy == pytest.approx(9.35, abs=0.005)


def test_energy_rate_factor_of_two():
    currents, voltages = {"vcc": 55.9e-3, "vdd": 8.2e-3}, {"vcc": 2.5, "vdd": 1.2}
    full = measure.energy_pj_per_bit(currents, voltages, 16e9)
    assert measure.energy_pj_per_bit(currents, voltages, 8e9) == pytest.approx(2 * full)


def test_energy_bad_input_raises():
    voltages = {"vcc": 2.5, "vdd": 1.2}
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit({"vcc": -55.9e-3, "vdd": 8.2e-3}, voltages, 16e9)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit({"vcc": 55.9e-3}, {"vcc": 2.5}, 16e9)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit({"vcc": 55.9e-3, "vdd": 8.2e-3}, {"vcc": 2.5}, 16e9)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit({"vcc": 55.9e-3, "vdd": float("nan")}, voltages, 16e9)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit({"vcc": 55.9e-3, "vdd": 8.2e-3}, voltages, 0.0)


# Worst picks

def test_worst_in_both_orders():
    assert measure.worst_low({"ss_hot": 61.0, "ss_cold": 58.0}) == ("ss_cold", 58.0)
    assert measure.worst_low({"ss_cold": 58.0, "ss_hot": 61.0}) == ("ss_cold", 58.0)
    assert measure.worst_high([3.0, 7.5]) == (1, 7.5)
    assert measure.worst_high([7.5, 3.0]) == (0, 7.5)


def test_worst_bad_input_raises():
    with pytest.raises(ValueError):
        measure.worst_low([])
    with pytest.raises(ValueError):
        measure.worst_high([1.0, float("nan")])


# Simulator log

LOG = """
Circuit: sampler bench
tdelay              =  2.345000e-11 targ=  1.034500e-09 trig=  1.011000e-09
offset_raw_mv = 4.25
No. of Data Rows : 2048
lane.bit_errors = 0
"""


def test_parse_figures():
    figures = measure.parse_figures(LOG, ["tdelay", "offset_raw_mv", "LANE.BIT_ERRORS"])
    assert figures == {"tdelay": 2.345e-11, "offset_raw_mv": 4.25, "LANE.BIT_ERRORS": 0.0}


def test_parse_missing_raises():
    with pytest.raises(ValueError, match="missing"):
        measure.parse_figures(LOG, ["tdelay", "vbc_margin"])


def test_parse_duplicate_raises():
    assert measure.parse_figures(LOG + "tdelay = 2.345e-11\n", ["tdelay"])["tdelay"] == 2.345e-11
    with pytest.raises(ValueError, match="twice"):
        measure.parse_figures(LOG + "tdelay = 2.5e-11\n", ["tdelay"])


@pytest.mark.parametrize("token", ["failed", "1.2.3", "nan", "4mV"])
def test_parse_unparsable_raises(token):
    with pytest.raises(ValueError):
        measure.parse_figures(LOG + f"vbc_margin = {token}\n", ["vbc_margin"])
