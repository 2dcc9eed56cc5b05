"""PRBS7 generator: x^7 + x^6 + 1, the bench transmitter's pattern.

The register holds seven bits s[6..0]; each step the new bit is s[6] xor s[5] (taps of x^7 and
x^6), shifted in at s[0], and the bit sent is that new bit. Seed 0x7F (all ones) unless stated.
The sequence repeats every 127 bits.
"""
from __future__ import annotations

import numpy as np

SEED = 0x7F
PERIOD = 127


def prbs7(n: int, seed: int = SEED, taps: tuple[int, int] = (7, 6)) -> np.ndarray:
    """n bits of the PRBS with feedback polynomial x^a + x^b + 1, as uint8 0/1.

    The default is PRBS7 (x^7 + x^6 + 1); other taps serve the checker's negative controls.
    """
    a, b = taps
    if not 0 < seed < (1 << a):
        raise ValueError(f"seed {seed:#x} must be a nonzero {a}-bit value")
    if n < 0:
        raise ValueError("n must not be negative")
    state = seed
    out = np.empty(n, dtype=np.uint8)
    for i in range(n):
        bit = ((state >> (a - 1)) ^ (state >> (b - 1))) & 1
        state = ((state << 1) | bit) & ((1 << a) - 1)
        out[i] = bit
    return out
