"""PRBS generators (PRBS7: x^7 + x^6 + 1, the bench transmitter's pattern; PRBS31: x^31 + x^28 + 1)
and a self-synchronising checker of a recovered stream.

The register holds seven bits s[6..0]; each step the new bit is s[6] xor s[5] (taps of x^7 and
x^6), shifted in at s[0], and the bit sent is that new bit. Seed 0x7F (all ones) unless stated.
The sequence repeats every 127 bits.
"""
from __future__ import annotations

from dataclasses import dataclass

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


PRBS31_SEED = 0x7FFFFFFF
"""Default seed of PRBS31 (all ones)."""
PRBS31_TAPS = (31, 28)
"""PRBS31: x^31 + x^28 + 1, i.e. b_n = b_{n-28} xor b_{n-31}."""
PRBS7_TAPS = (7, 6)
"""PRBS7: x^7 + x^6 + 1, i.e. b_n = b_{n-6} xor b_{n-7}."""


def seed_history(seed: int, a: int) -> np.ndarray:
    """The a bits that precede bit 0, b_{-a} .. b_{-1}, as uint8, from an a-bit register seed.

    The register's bit s[i] is b_{-1-i}: s[0] the last bit sent, s[a-1] the oldest (prbs7's
    convention: the new bit is shifted in at s[0]).
    """
    if not 0 < seed < (1 << a):
        raise ValueError(f"seed {seed:#x} must be a nonzero {a}-bit value")
    return np.array([(seed >> (a - 1 - i)) & 1 for i in range(a)], dtype=np.uint8)


def lfsr_continue(history: np.ndarray, n: int, taps: tuple[int, int]) -> np.ndarray:
    """n more bits of b_n = b_{n-a} xor b_{n-b} after `history` (its last a bits: b_{-a}..b_{-1}).

    Vectorised in chunks of b bits: for a > b, the bits b_n .. b_{n+b-1} depend only on bits
    before b_n, so each chunk is one xor of two slices.
    """
    a, b = taps
    if not a > b > 0:
        raise ValueError(f"taps {taps} must be (a, b) with a > b > 0")
    if n < 0:
        raise ValueError("n must not be negative")
    h = np.asarray(history, dtype=np.uint8)
    if h.ndim != 1 or h.size < a:
        raise ValueError(f"history must hold at least {a} bits")
    out = np.empty(a + n, dtype=np.uint8)
    out[:a] = h[-a:]
    for p in range(a, a + n, b):          # out[p] = b_{p-a}
        q = min(p + b, a + n)
        out[p:q] = out[p - a:q - a] ^ out[p - b:q - b]
    return out[a:]


def prbs31(n: int, seed: int = PRBS31_SEED) -> np.ndarray:
    """n bits of PRBS31 (x^31 + x^28 + 1: b_n = b_{n-28} xor b_{n-31}), uint8 0/1.

    Same register convention as prbs7: 31 bits s[30..0], the new bit s[30] xor s[27] shifted in
    at s[0] and sent. Seed 0x7FFFFFFF (all ones) unless stated; period 2^31 - 1 bits.
    """
    return lfsr_continue(seed_history(seed, 31), n, PRBS31_TAPS)


@dataclass(frozen=True)
class SelfSyncResult:
    """A self-synchronising PRBS check of a recovered stream.

    errors: bits n >= a where r_n != r_{n-a} xor r_{n-b} (one bit error of the stream shows as up
        to three: in itself and where it enters each tap), plus every bit that extends a run of
        zeros to a bits or more (no PRBS of this polynomial has one: the all-zero state is the
        register's lock-up, which the recurrence alone would pass).
    bits_checked: len(stream) - a (the first a bits load the checker).
    zero_run_errors: the part of `errors` from zero runs of a bits or more.
    taps: (a, b) of the polynomial checked.
    """
    errors: int
    bits_checked: int
    zero_run_errors: int
    taps: tuple[int, int]

    @property
    def error_fraction(self) -> float:
        """errors / bits_checked (about 0.5 for a wrong polynomial, 1.0 for an inverted PRBS7 or
        PRBS31 stream, whose recurrence has two taps)."""
        return self.errors / self.bits_checked


def self_sync_check(stream, taps: tuple[int, int] = PRBS7_TAPS) -> SelfSyncResult:
    """Check a recovered bit stream against b_n = b_{n-a} xor b_{n-b} without knowing its alignment.

    stream: 1-D array of 0/1 (the recovered bits in order). taps: (7, 6) for PRBS7, (31, 28) for
    PRBS31. The checker predicts each bit from the stream's own earlier bits, so it needs no
    alignment and no copy of the bits sent. Raises ValueError on a stream that is not 0/1, not
    1-D, holds NaN, or is not longer than a bits.
    """
    a, b = taps
    if not a > b > 0:
        raise ValueError(f"taps {taps} must be (a, b) with a > b > 0")
    x = np.asarray(stream, dtype=float)
    if x.ndim != 1:
        raise ValueError(f"stream must be 1-D, got shape {x.shape}")
    if x.size <= a:
        raise ValueError(f"stream of {x.size} bits is too short to check with taps {taps}")
    if not np.all(np.isfinite(x)) or not np.all((x == 0) | (x == 1)):
        raise ValueError("stream must hold only 0 and 1")
    r = x.astype(np.uint8)
    predicted = r[:-a] ^ r[a - b:-b]          # r_{n-a} xor r_{n-b}, n = a .. N-1
    mismatches = np.count_nonzero(r[a:] != predicted)
    # zero runs: bit n closes a run of a zeros r_{n-a+1} .. r_n
    zeros = np.convolve((r == 0).astype(np.int64), np.ones(a, dtype=np.int64), mode="valid") == a
    run_err = int(np.count_nonzero(zeros[1:]))   # windows ending at n = a .. N-1
    return SelfSyncResult(errors=int(mismatches) + run_err, bits_checked=int(r.size - a),
                          zero_run_errors=run_err, taps=(a, b))
