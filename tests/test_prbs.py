# PRBS7 tests

import numpy as np
import pytest

from tacklane.prbs import PERIOD, is_prbs7_run, period_bits, prbs7


def test_first_bits_from_all_ones():
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1]
    bits = prbs7(len(expected), seed=0x7F)
    print("first bits", "".join(map(str, bits)))
    assert bits.tolist() == expected


def test_recurrence_holds():
    bits = prbs7(400, seed=0x35)
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])


def test_period_is_127():
    bits = prbs7(3 * PERIOD, seed=0x7F)
    assert np.array_equal(bits[:PERIOD], bits[PERIOD:2 * PERIOD])
    assert np.array_equal(bits[:PERIOD], bits[2 * PERIOD:])

    # rule out period 1, the only other divisor of the prime 127
    assert not np.array_equal(bits[:PERIOD], np.roll(bits[:PERIOD], 1))


def test_period_balance_and_states():
    bits = period_bits(0x7F)
    assert bits.sum() == 64

    # every non-zero 7-bit state appears exactly once
    extended = np.concatenate([bits, bits[:6]])
    states = {int("".join(map(str, extended[k:k + 7])), 2) for k in range(PERIOD)}
    assert len(states) == PERIOD and 0 not in states


@pytest.mark.parametrize("seed", [0, 0x80, -1])
def test_bad_seed_raises(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed)


def as_word(bits):
    return sum(int(bit) << k for k, bit in enumerate(bits))


def test_prbs7_runs_are_recognised_with_their_continuation():
    bits = prbs7(600, seed=0x35)
    first, second = as_word(bits[100:228]), as_word(bits[228:356])
    assert is_prbs7_run(first, 128)
    assert is_prbs7_run(second, 128, previous=first)

    # one flipped bit, a word that skips a bit, or two words in the wrong order
    assert not is_prbs7_run(first ^ 1 << 50, 128)
    assert not is_prbs7_run(as_word(bits[229:357]), 128, previous=first)
    assert not is_prbs7_run(first, 128, previous=second)
    assert not is_prbs7_run(0, 128)

    # each pair of the word in the other order
    swapped = bits[100:228].reshape(64, 2)[:, ::-1].ravel()
    assert not is_prbs7_run(as_word(swapped), 128)
    with pytest.raises(ValueError):
        is_prbs7_run(1 << 128, 128)
