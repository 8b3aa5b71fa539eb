"""PRBS7 pattern source."""

import numpy as np

PERIOD = 127


def prbs7(count, seed=0x7F):
    """Return `count` bits of the PRBS7 sequence x^7 + x^6 + 1.

    The register holds the last seven bits, newest in bit 0. Each step
    outputs bit 6 xor bit 5, which is also shifted into bit 0, so
    b[n] = b[n-6] ^ b[n-7]. The seed is the register before the first
    step. From the default seed 0x7F the sequence opens with six zeros
    and a one.
    """
    count = int(count)
    if count < 0:
        raise ValueError(f"bit count must not be negative, got {count}")
    if not 0 < seed <= 0x7F:
        raise ValueError(f"seed must be a nonzero 7-bit value, got {seed!r}")

    state = int(seed)
    bits = np.empty(count, dtype=np.uint8)
    for n in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[n] = bit
    return bits
