# PRBS7 source

import numpy as np

PERIOD = 127


def prbs7(count, seed=0x7F):
    """Return `count` bits of the x^7 + x^6 + 1 sequence, b[k] = b[k-6] ^ b[k-7].

    The seed is the register ahead of the first bit: bit 0 holds b[-1] and
    bit 6 holds b[-7].
    """
    if not 0 < seed <= 0x7F:
        raise ValueError(f"PRBS7 seed must be 1 to 0x7F, got {seed!r}")
    if count < 0:
        raise ValueError(f"bit count must not be negative, got {count}")

    state = seed
    bits = np.empty(count, dtype=int)
    for k in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[k] = bit
    return bits


def period_bits(seed=0x7F):
    """Return one whole period (127 bits) from the seed."""
    return prbs7(PERIOD, seed)
