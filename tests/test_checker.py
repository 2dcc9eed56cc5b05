"""Known answers and negative controls for the PRBS checker."""
import numpy as np
import pytest

from skacq.checker import CheckError, check
from skacq.prbs import prbs7

SENT = prbs7(600)


def cut(bits, offset, n_words):
    """n_words 16-bit words of bits from offset, column 0 the earliest bit."""
    return np.array(bits[offset:offset + 16 * n_words], dtype=np.uint8).reshape(n_words, 16)


def test_exact_prbs_cut_at_an_arbitrary_offset_has_no_errors_at_that_position():
    r = check(cut(SENT, 37, 20), SENT)
    assert r.bit_errors == 0
    assert r.bits_compared == 20 * 16
    assert r.position == 37
    assert np.all(r.word_errors == 0) and r.word_errors.size == 20


def test_position_is_the_earliest_of_the_prbs_period_repeats():
    # 37 + 127 holds the same bits as 37: one alignment, reported at the earliest position.
    r = check(cut(SENT, 37 + 127, 10), SENT)
    assert r.position == 37
    assert r.equivalent_positions[:3] == (37, 164, 291)


def test_skipped_settling_words_are_not_compared_and_position_is_of_the_first_kept_word():
    w = cut(SENT, 50, 12)
    w[:3] = 1 - w[:3]                      # garbage while settling
    r = check(w, SENT, skip_words=3)
    assert (r.bit_errors, r.bits_compared, r.position) == (0, 9 * 16, 50 + 3 * 16)


def test_three_planted_errors_are_counted_exactly_in_their_words():
    w = cut(SENT, 11, 20)
    for j, b in ((2, 0), (7, 15), (7, 3)):
        w[j, b] ^= 1
    r = check(w, SENT)
    assert r.bit_errors == 3
    assert r.position == 11
    assert r.word_errors[2] == 1 and r.word_errors[7] == 2 and r.word_errors.sum() == 3


def test_one_bit_per_word_in_error_still_counts_every_error():
    w = cut(SENT, 5, 20)
    w[:, 9] ^= 1                           # 1/16 = 6 % errors: under the 10 % limit
    r = check(w, SENT)
    assert r.bit_errors == 20 and r.position == 5


@pytest.mark.parametrize("taps", [(7, 1), (7, 3), (6, 5)])
def test_a_wrong_polynomial_never_aligns(taps):
    other = prbs7(16 * 20, seed=0x3F, taps=taps)
    with pytest.raises(CheckError, match="never aligns"):
        check(other.reshape(20, 16), SENT)


def test_a_wrong_polynomial_of_two_words_never_aligns():
    with pytest.raises(CheckError, match="never aligns"):
        check(prbs7(32, taps=(7, 1)).reshape(2, 16), SENT)


def test_a_stream_shifted_by_one_bit_aligns_at_the_shifted_position():
    r0 = check(cut(SENT, 40, 16), SENT)
    r1 = check(cut(SENT, 41, 16), SENT)
    assert r0.bit_errors == r1.bit_errors == 0
    assert r1.position == r0.position + 1 == 41


def test_bit_reversed_words_never_align():
    w = cut(SENT, 23, 20)[:, ::-1]          # data0 taken as the last bit
    with pytest.raises(CheckError, match="never aligns"):
        check(w, SENT)


def test_random_words_never_align():
    rng = np.random.default_rng(7)
    with pytest.raises(CheckError, match="never aligns"):
        check(rng.integers(0, 2, (20, 16)), SENT)


def test_too_many_errors_never_align():
    w = cut(SENT, 3, 20)
    w[:, :2] ^= 1                          # 12.5 % errors
    with pytest.raises(CheckError, match="more than 10%"):
        check(w, SENT)


def test_sent_too_short_for_the_words_fails():
    with pytest.raises(CheckError, match="send more bits"):
        check(cut(SENT, 100, 10), SENT[:100 + 16 * 9])


@pytest.mark.parametrize("words, why", [
    (np.zeros((0, 16)), "empty"),
    ([], "2-D"),
    (np.zeros((5, 15)), "16 bits"),
    (np.zeros(16), "2-D"),
    (np.full((5, 16), 2), "other than 0/1"),
    (np.full((5, 16), np.nan), "NaN"),
    (np.full((5, 16), 0.5), "other than 0/1"),
    ([[0, 1] * 8, [0, 1] * 7], "numeric|2-D|shape|sequence"),
])
def test_garbled_words_fail(words, why):
    with pytest.raises(CheckError, match=why):
        check(words, SENT)


def test_truncated_last_word_fails():
    rows = [list(r) for r in cut(SENT, 10, 5)]
    rows[-1] = rows[-1][:13]               # the last word lost its last 3 bits
    with pytest.raises(CheckError):
        check(rows, SENT)


def test_fewer_than_two_kept_words_fail():
    with pytest.raises(CheckError, match="at least 2"):
        check(cut(SENT, 0, 1), SENT)
    with pytest.raises(CheckError, match="at least 2"):
        check(cut(SENT, 0, 4), SENT, skip_words=3)


@pytest.mark.parametrize("sent", [np.array([]), np.array([0, 1, 2]), np.array([0.0, np.nan]),
                                  np.zeros((4, 4))])
def test_garbled_sent_bits_fail(sent):
    with pytest.raises(CheckError):
        check(cut(SENT, 0, 4), sent)


def test_negative_skip_fails():
    with pytest.raises(CheckError, match="skip_words"):
        check(cut(SENT, 0, 4), SENT, skip_words=-1)


def test_alignments_too_close_to_tell_never_align():
    # Against a stream of zeros with one 1, all-zero words fit many distinct alignments that
    # differ by a single bit: the margin rule must refuse to choose.
    sent = np.zeros(400, dtype=np.uint8)
    sent[200] = 1
    with pytest.raises(CheckError, match="within 10%"):
        check(np.zeros((3, 16)), sent)


def test_an_inverted_stream_never_aligns():
    # the complement of PRBS7 is not a shift of it (63 ones a period against 64): every
    # alignment is wrong in about half its bits
    with pytest.raises(CheckError, match="never aligns"):
        check(1 - cut(SENT, 29, 20), SENT)


@pytest.mark.parametrize("level", [0, 1])
def test_a_stuck_stream_never_aligns(level):
    with pytest.raises(CheckError, match="never aligns"):
        check(np.full((20, 16), level, dtype=np.uint8), SENT)


@pytest.mark.parametrize("level", [0, 1])
def test_one_stuck_data_line_counts_exactly_the_bits_it_gets_wrong(level):
    good = cut(SENT, 61, 20)
    w = good.copy()
    w[:, 6] = level                        # data6 stuck
    r = check(w, SENT)
    assert r.position == 61
    assert r.bit_errors == int(np.count_nonzero(good[:, 6] != level)) > 0


# ---- a stream that never aligns, counted (count_unaligned: the lane's words) -----------------

def _late(offset, n_words, take_next):
    """Words sampled at the boundary after each bit: bit i of the stream is sent[offset + i], except
    at the transitions (sent[offset + i] != sent[offset + i + 1]) that take_next(j) picks by their
    order j, where the sample already holds the next bit. Returns (words, errors at offset, errors
    at offset + 1), both counted from the construction."""
    n = 16 * n_words
    s = SENT[offset:offset + n + 1].astype(np.uint8)
    stream = s[:n].copy()
    trans = np.flatnonzero(s[:n] != s[1:n + 1])
    taken = np.array([take_next(j) for j in range(trans.size)], dtype=bool)
    stream[trans[taken]] = s[trans[taken] + 1]
    # at offset the taken transitions are wrong; at offset + 1 the ones not taken are
    return stream.reshape(n_words, 16), int(taken.sum()), int((~taken).sum())


def _fewest(words, sent):
    """The fewest errors over every position whose window lies within sent, by a plain loop."""
    x = np.asarray(words).reshape(-1)
    return min(int(np.count_nonzero(sent[q:q + x.size] != x)) for q in range(sent.size - x.size + 1))


def test_a_stream_half_a_ui_late_is_counted_at_its_best_alignment():
    # every other transition sampled past its boundary: about a quarter of the bits wrong
    w, at_p, at_p1 = _late(39, 20, lambda j: j % 2 == 0)
    assert (at_p, at_p1) == (83, 82)                           # 165 transitions in the 321 bits from 39
    r = check(w, SENT, count_unaligned=True)
    assert not r.aligned and "never aligns" in r.why and "82 errors in 320 bits" in r.why
    assert (r.bit_errors, r.bits_compared, r.position) == (82, 320, 40)
    assert r.word_errors.sum() == r.bit_errors and r.word_errors.size == 20
    with pytest.raises(CheckError, match="never aligns"):      # strict, as every other caller has it
        check(w, SENT)


@pytest.mark.parametrize("third, position", [(True, 37), (False, 38)])
def test_the_best_of_two_near_alignments_is_picked_in_either_order(third, position):
    # a third of the transitions late: offset 37 has a third of them wrong, 38 two thirds; and the
    # other way round
    w, at_p, at_p1 = _late(37, 20, (lambda j: j % 3 == 0) if third else (lambda j: j % 3 != 0))
    r = check(w, SENT, count_unaligned=True)
    assert r.position == position and r.bit_errors == min(at_p, at_p1) == _fewest(w, SENT)
    assert r.bit_errors > 0.1 * 320 and not r.aligned


def test_an_inverted_stream_is_counted_with_its_fewest_errors():
    w = 1 - cut(SENT, 29, 20)                                  # 320 errors at 29 itself
    r = check(w, SENT, count_unaligned=True)
    assert not r.aligned and r.bits_compared == 320
    assert r.bit_errors == _fewest(w, SENT) and 0.3 * 320 < r.bit_errors < 320
    assert r.position != 29


@pytest.mark.parametrize("level", [0, 1])
def test_a_stuck_stream_is_counted_with_the_fewest_bits_it_gets_wrong(level):
    w = np.full((20, 16), level, dtype=np.uint8)
    r = check(w, SENT, count_unaligned=True)
    assert not r.aligned and r.bit_errors == _fewest(w, SENT) and r.bits_compared == 320
    # PRBS7 has 64 ones and 63 zeros a period: 320 bits hold about 160 of each
    assert 140 < r.bit_errors < 170


def test_a_random_stream_is_counted_and_its_best_lies_within_sent():
    w = np.random.default_rng(7).integers(0, 2, (20, 16))
    r = check(w, SENT, count_unaligned=True)
    assert not r.aligned and r.position + 320 <= SENT.size and r.bit_errors == _fewest(w, SENT)


def test_a_stream_that_aligns_is_the_same_either_way():
    w = cut(SENT, 11, 20)
    w[7, 3] ^= 1
    a, b = check(w, SENT), check(w, SENT, count_unaligned=True)
    assert (a.bit_errors, a.position, a.aligned, a.why) == (b.bit_errors, b.position, True, None) == (1, 11, True, None)


def test_alignments_too_close_to_tell_still_fail_when_counted():
    sent = np.zeros(400, dtype=np.uint8)
    sent[200] = 1
    with pytest.raises(CheckError, match="within 10%"):        # 0 errors: a pass it can't vouch for
        check(np.zeros((3, 16)), sent, count_unaligned=True)


@pytest.mark.parametrize("words, why", [
    (np.zeros((0, 16)), "empty"),
    (np.zeros((5, 15)), "16 bits"),
    (np.full((5, 16), np.nan), "NaN"),
    (np.full((5, 16), 2), "other than 0/1"),
    (np.zeros((1, 16)), "at least 2"),
])
def test_garbled_words_still_fail_when_counted(words, why):
    with pytest.raises(CheckError, match=why):
        check(words, SENT, count_unaligned=True)


def test_sent_shorter_than_the_words_fails_when_counted():
    with pytest.raises(CheckError, match="send more bits"):
        check(np.ones((20, 16)), SENT[:300], count_unaligned=True)
