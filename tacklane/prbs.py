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


def is_prbs7_run(word, width, previous=None):
    """True if the width bits of word, oldest in bit 0, are a run of this sequence.

    Every bit from the eighth on must be b[k] = b[k-6] ^ b[k-7]. With the word
    before it, of the same width, the first seven bits must continue that word
    too. The all-zero word satisfies the recursion but is no run of PRBS7.
    """
    if width < 8 or not 0 <= word < 1 << width:
        raise ValueError(f"expected a word of {width} bits, got {word!r}")
    if word == 0:
        return False
    mask = (1 << width) - 1
    syndrome = (word ^ (word << 6) ^ (word << 7)) & mask & ~0x7F
    if previous is not None:
        joined = (word << 7) | (previous >> (width - 7))
        syndrome |= (joined ^ (joined << 6) ^ (joined << 7)) & 0x3F80
    return syndrome == 0
