"""PRBS7 and PRBS31 generators and the self-synchronising checker (skacq.prbs).

The known first bits below were worked by hand from the recurrences, not by calling a generator:
PRBS7 (b_n = b_{n-6} xor b_{n-7}) from seed 0x7F, i.e. b_{-7} .. b_{-1} all ones:
  b_0 .. b_5 = 1 xor 1 = 0; b_6 = b_0 xor b_{-1} = 1; b_7 .. b_11 = 0; b_12 = b_6 xor b_5 = 1;
  b_13 = b_7 xor b_6 = 1; b_14 .. b_17 = 0; b_18 = b_12 xor b_11 = 1; b_19 = b_13 xor b_12 = 0;
  b_20 = b_14 xor b_13 = 1.
PRBS31 (b_n = b_{n-28} xor b_{n-31}) from seed 0x7FFFFFFF:
  b_0 .. b_27 = 1 xor 1 = 0; b_28, b_29, b_30 = b_{-3..-1} xor b_{0..2} = 1; b_31 .. b_55 = 0
  (both taps inside b_0 .. b_27); b_56 .. b_61 = 1 (one tap in b_28 .. b_33's ones); b_62 = b_31
  xor b_34 = 0.
"""
from __future__ import annotations

import numpy as np
import pytest

from skacq import prbs

PRBS7_FIRST = "000000100000110000101"
PRBS31_FIRST = "0" * 28 + "111" + "0" * 25 + "111111" + "0"


def _bits(s: str) -> np.ndarray:
    return np.array([int(c) for c in s], dtype=np.uint8)


def test_prbs7_from_0x7f_starts_with_the_bits_worked_by_hand():
    assert np.array_equal(prbs.prbs7(len(PRBS7_FIRST)), _bits(PRBS7_FIRST))


def test_prbs7_keeps_its_period_of_127_and_its_balance():
    b = prbs.prbs7(127 * 3)
    assert np.array_equal(b[:127], b[127:254]) and np.array_equal(b[:127], b[254:])
    assert all(not np.array_equal(b[:127], np.roll(b[:127], s)) for s in range(1, 127))
    assert int(b[:127].sum()) == 64


def test_prbs31_from_all_ones_starts_with_the_bits_worked_by_hand():
    assert np.array_equal(prbs.prbs31(len(PRBS31_FIRST)), _bits(PRBS31_FIRST))


def test_prbs31_equals_the_bit_by_bit_register_of_prbs7_with_taps_31_and_28():
    n = 5000
    assert np.array_equal(prbs.prbs31(n), prbs.prbs7(n, seed=prbs.PRBS31_SEED, taps=(31, 28)))
    assert np.array_equal(prbs.prbs31(n, seed=0x1234567), prbs.prbs7(n, seed=0x1234567, taps=(31, 28)))


def test_prbs31_obeys_its_recurrence_and_is_balanced():
    b = prbs.prbs31(200000)
    n = np.arange(31, b.size)
    assert np.array_equal(b[n], b[n - 28] ^ b[n - 31])
    assert b.mean() == pytest.approx(0.5, abs=0.005)


def test_a_zero_or_too_wide_seed_fails():
    with pytest.raises(ValueError):
        prbs.prbs31(10, seed=0)
    with pytest.raises(ValueError):
        prbs.prbs31(10, seed=1 << 31)


@pytest.mark.parametrize("gen,taps", [(prbs.prbs7, prbs.PRBS7_TAPS), (prbs.prbs31, prbs.PRBS31_TAPS)])
def test_a_clean_stream_checks_without_errors_at_any_alignment(gen, taps):
    b = gen(3000)
    for start in (0, 1, 57, 1000):
        r = prbs.self_sync_check(b[start:start + 1500], taps)
        assert r.errors == 0 and r.bits_checked == 1500 - taps[0]


@pytest.mark.parametrize("gen,taps", [(prbs.prbs7, prbs.PRBS7_TAPS), (prbs.prbs31, prbs.PRBS31_TAPS)])
def test_an_inverted_stream_fails_every_bit(gen, taps):
    b = 1 - gen(2000)
    r = prbs.self_sync_check(b, taps)
    assert r.errors >= r.bits_checked


def test_a_stuck_stream_fails_at_either_level():
    for taps in (prbs.PRBS7_TAPS, prbs.PRBS31_TAPS):
        zeros = prbs.self_sync_check(np.zeros(1000, dtype=np.uint8), taps)
        ones = prbs.self_sync_check(np.ones(1000, dtype=np.uint8), taps)
        assert zeros.errors == zeros.bits_checked and zeros.zero_run_errors == zeros.bits_checked
        assert ones.errors == ones.bits_checked


def test_one_flipped_bit_counts_three_errors_and_a_slipped_bit_a_short_burst():
    b = prbs.prbs7(1000)
    flipped = b.copy()
    flipped[500] ^= 1
    assert prbs.self_sync_check(flipped).errors == 3
    slipped = np.delete(b, 500)                            # one bit skipped
    e = prbs.self_sync_check(slipped).errors
    assert 1 <= e <= 2 * 7
    repeated = np.insert(b, 500, b[500])                   # one bit repeated
    assert 1 <= prbs.self_sync_check(repeated).errors <= 2 * 7


def test_a_wrong_polynomial_fails_about_half_the_bits():
    r = prbs.self_sync_check(prbs.prbs7(4000), prbs.PRBS31_TAPS)
    assert r.error_fraction == pytest.approx(0.5, abs=0.1)
    r = prbs.self_sync_check(prbs.prbs31(4000), prbs.PRBS7_TAPS)
    assert r.error_fraction == pytest.approx(0.5, abs=0.1)
    r = prbs.self_sync_check(prbs.prbs7(4000, taps=(7, 1)), prbs.PRBS7_TAPS)   # x^7 + x + 1
    assert r.error_fraction > 0.2


def test_a_garbled_or_short_stream_fails():
    with pytest.raises(ValueError):
        prbs.self_sync_check(np.array([0, 1, 2] * 10))
    with pytest.raises(ValueError):
        prbs.self_sync_check(np.array([0.0, np.nan] * 10))
    with pytest.raises(ValueError):
        prbs.self_sync_check(prbs.prbs7(7))
    with pytest.raises(ValueError):
        prbs.self_sync_check(prbs.prbs7(100).reshape(10, 10))
