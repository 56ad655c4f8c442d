# PRBS7 tests

import numpy as np
import pytest

from tacklane.prbs import PERIOD, period_bits, prbs7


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
