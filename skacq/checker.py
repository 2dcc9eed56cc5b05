"""PRBS checker: aligns the lane's 16-bit words with the bits sent and counts the errors.

A word is one row of 16 bits, column 0 = data0 = the earliest bit of the word (the deserialiser's
index grows with arrival time). Word j of the stream kept after settling is compared, bit b, with
sent[p + 16*j + b] for an alignment position p (in bits of `sent`). Every position p of `sent`
is tried; the one with the fewest errors is the alignment.

Rule for a stream that never aligns:
- the best alignment has more than 10 % of the bits compared in error (MAX_ERROR_FRACTION), or
- the best alignment is too close to tell from the next one: the fewest errors among alignments
  whose expected bit stream differs from the best one's must exceed the best's errors by at
  least 10 % of the bits compared (MIN_MARGIN_FRACTION). Positions whose expected streams are
  identical (the PRBS repeats every 127 bits) are one alignment, not a tie: they are listed in
  CheckResult.equivalent_positions and the earliest is CheckResult.position.
By default such a stream raises CheckError. With count_unaligned (the lane's words: a slice that
samples at a wrong phase, or whose outputs are stuck, is a lane that fails, not a run that can't be
read), a stream whose best alignment has more than 10 % of its bits in error is returned as a
CheckResult with aligned False and why set, its bit_errors the best alignment's errors (no
alignment has fewer) over bits_compared; the best alignment is then taken among the positions whose
window lies wholly within `sent`. A best alignment within 10 % that is too close to tell from the
next still raises CheckError either way: the bits sent can't tell their alignments apart, which a
bench's input, not the lane, must mend (with PRBS7 it can't happen: see below).
For PRBS7 two distinct alignments of a 32-bit stretch (two words) differ in at least 10 bits
(31 %), so an error-free stream of two words clears the margin by a wide amount, and a best
alignment within the margin of the next has over 10 % of its bits in error (31 % - 2 x best < 10 %
needs best > 10.5 %).
Garbled or missing words (no words, a shape other than (n, 16), values other than 0/1, NaN),
fewer than 2 kept words, and a kept word that runs past the end of `sent` at the best alignment
always raise CheckError: its bits can't be compared, so the caller must send enough bits.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

WORD_BITS = 16
MAX_ERROR_FRACTION = 0.10
"""The best alignment may have at most this fraction of the bits compared in error."""
MIN_MARGIN_FRACTION = 0.10
"""The second-best distinct alignment must have this fraction of the bits compared more errors."""
_CHUNK_CELLS = 4_000_000


class CheckError(ValueError):
    """Words that can't be checked: garbled, too few, or a stream that never aligns."""


@dataclass(frozen=True)
class CheckResult:
    """The checker's verdict at the best alignment.

    bit_errors: bits of the kept words that differ from the bits sent.
    bits_compared: 16 x the number of kept words (every bit of every kept word).
    position: p, the index in `sent` of bit 0 of the first kept word (the earliest of the
        equivalent positions; a lane's latency needs the causal one: skacq.measure.causal_position).
    word_errors: errors in each kept word (array, one entry per kept word).
    skip_words: words dropped at the start (settling) before the comparison.
    second_best_errors: errors of the best alignment with a different expected stream
        (None when there is no other alignment).
    equivalent_positions: every position whose expected stream equals the best one's.
    aligned: False for a stream that never aligns, counted (check's count_unaligned); its figures
        are those of its best alignment, and why says what was seen.
    why: None when aligned, else the rule that the stream broke, with its counts.
    """
    bit_errors: int
    bits_compared: int
    position: int
    word_errors: np.ndarray = field(repr=False)
    skip_words: int = 0
    second_best_errors: int | None = None
    equivalent_positions: tuple[int, ...] = ()
    aligned: bool = True
    why: str | None = None

    @property
    def error_rate(self) -> float:
        """bit_errors / bits_compared (a count over a short run, not a low-rate estimate)."""
        return self.bit_errors / self.bits_compared


def _bits(a, name: str, ndim: int) -> np.ndarray:
    """a as a uint8 0/1 array of the given rank; CheckError when it is anything else."""
    try:
        x = np.asarray(a, dtype=float)
    except (TypeError, ValueError) as e:
        raise CheckError(f"{name}: not a numeric array ({e})") from e
    if x.ndim != ndim:
        raise CheckError(f"{name}: expected a {ndim}-D array, got shape {x.shape}")
    if x.size == 0:
        raise CheckError(f"{name}: empty")
    if not np.all(np.isfinite(x)):
        raise CheckError(f"{name}: holds NaN or infinite values")
    if not np.all((x == 0) | (x == 1)):
        bad = np.unique(x[(x != 0) & (x != 1)])[:5]
        raise CheckError(f"{name}: values other than 0/1 ({bad.tolist()})")
    return x.astype(np.uint8)


def _windows(padded: np.ndarray, n: int, n_pos: int):
    """Yield (p0, windows) with windows[i] = padded[p0 + i : p0 + i + n], in chunks."""
    view = np.lib.stride_tricks.sliding_window_view(padded, n)[:n_pos]
    step = max(1, _CHUNK_CELLS // n)
    for p0 in range(0, n_pos, step):
        yield p0, view[p0:p0 + step]


def check(words, sent, skip_words: int = 0, count_unaligned: bool = False) -> CheckResult:
    """Compare the lane's words with the bits sent, at the best alignment.

    words: (n_words, 16) array of 0/1, one row a word, column 0 = data0 = earliest bit.
    sent: 1-D array of the transmitted bits (0/1), in order of transmission.
    skip_words: words dropped at the start (settling) before the comparison.
    count_unaligned: a stream that never aligns with over 10 % of its bits in error is returned,
        counted (aligned False, why set), in place of raising (module doc).
    Returns CheckResult (counts in bits, position in bits of `sent`). Raises CheckError on no
    words, a shape other than (n, 16), values other than 0/1 (NaN included), fewer than 2 kept
    words, `sent` too short for the best alignment, and a stream that never aligns (module doc;
    with count_unaligned, only one whose best alignment is within 10 % but too close to the next).
    """
    w = _bits(words, "words", 2)
    if w.shape[1] != WORD_BITS:
        raise CheckError(f"words: each word must hold {WORD_BITS} bits, got shape {w.shape}")
    s = _bits(sent, "sent", 1)
    if int(skip_words) != skip_words or skip_words < 0:
        raise CheckError(f"skip_words must be a non-negative integer, got {skip_words!r}")
    skip_words = int(skip_words)
    kept = w[skip_words:]
    if kept.shape[0] < 2:
        raise CheckError(f"only {kept.shape[0]} word(s) left after skipping {skip_words}: "
                         "at least 2 are needed to align")
    stream = kept.reshape(-1)            # stream[16*j + b] = word j, bit b
    n = stream.size
    n_pos = s.size
    # Bits past the end of `sent` are padded with 2, which never matches a 0/1 bit: an alignment
    # running past the end is charged one error per missing bit and can't win against a full one.
    padded = np.concatenate([s, np.full(n, 2, dtype=np.uint8)])
    errors = np.empty(n_pos, dtype=np.int64)
    for p0, win in _windows(padded, n, n_pos):
        errors[p0:p0 + len(win)] = np.count_nonzero(win != stream, axis=1)
    p = int(np.argmin(errors))
    best = int(errors[p])
    full = s.size - n + 1                # positions whose window lies wholly within `sent`
    if p + n > s.size and count_unaligned and best > MAX_ERROR_FRACTION * n and full > 0:
        p = int(np.argmin(errors[:full]))   # never aligns either way: count it where it can be compared
        best = int(errors[p])
    if p + n > s.size:
        raise CheckError(f"sent holds {s.size} bits but the best alignment (position {p}) needs "
                         f"{p + n}: send more bits")
    ref = padded[p:p + n]
    same = np.empty(n_pos, dtype=bool)
    for p0, win in _windows(padded, n, n_pos):
        # The same stream, where it lies within `sent` (a repeat running past the end included).
        same[p0:p0 + len(win)] = np.all((win == ref) | (win == 2), axis=1)
    others = errors[~same]
    second = int(others.min()) if others.size else None
    why = None
    if best > MAX_ERROR_FRACTION * n:
        why = (f"stream never aligns: best alignment (position {p}) has {best} errors in "
               f"{n} bits, more than {MAX_ERROR_FRACTION:.0%}")
        if not count_unaligned:
            raise CheckError(why)
    elif second is not None and second - best < MIN_MARGIN_FRACTION * n:
        raise CheckError(f"stream never aligns: best alignment (position {p}, {best} errors) and the "
                         f"next distinct one ({second} errors) are within {MIN_MARGIN_FRACTION:.0%} "
                         f"of the {n} bits compared")
    word_errors = np.count_nonzero(kept != ref.reshape(-1, WORD_BITS), axis=1)
    return CheckResult(bit_errors=best, bits_compared=n, position=p, word_errors=word_errors,
                       skip_words=skip_words, second_best_errors=second,
                       equivalent_positions=tuple(int(q) for q in np.flatnonzero(same[:full])),
                       aligned=why is None, why=why)
