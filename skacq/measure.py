"""The lane bench's measurements: words from waveforms, energy per bit, latency, channel delay.

All times in seconds, voltages in volts, currents in amperes. Waveforms are ngspice's exact
(non-uniform) time points; crossings and reads interpolate linearly between them, never on
resampled data.

Rule for an unresolved bit (MeasureError): at the read instant a data line must be farther than
10 % of vdd from the threshold vdd/2 (UNRESOLVED_FRACTION), i.e. below 0.28 V or above 0.42 V at
0.7 V. A line between those levels is still moving (or metastable) and is not read as a bit.
"""
from __future__ import annotations

import numpy as np

from .checker import WORD_BITS

UNRESOLVED_FRACTION = 0.10
"""A data line within this fraction of vdd of vdd/2 at the read instant is an unresolved bit."""


class MeasureError(ValueError):
    """A measurement that can't be made: missing, garbled or out-of-window input."""


def _time(t) -> np.ndarray:
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasureError(f"time: need a 1-D array of at least 2 points, got shape {t.shape}")
    if not np.all(np.isfinite(t)):
        raise MeasureError("time: holds NaN or infinite values")
    if not np.all(np.diff(t) > 0):
        i = int(np.argmax(np.diff(t) <= 0))
        raise MeasureError(f"time is not increasing at index {i} ({t[i]:.6g} s, then {t[i + 1]:.6g} s)")
    return t


def _signal(x, n: int, name: str) -> np.ndarray:
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size != n:
        raise MeasureError(f"{name}: shape {x.shape} does not match the {n} time points")
    if not np.all(np.isfinite(x)):
        raise MeasureError(f"{name}: holds NaN or infinite values")
    return x


def waveform(t, v, name: str = "signal", error: type[Exception] = MeasureError) -> tuple[np.ndarray, np.ndarray]:
    """(t, v) as float arrays, checked: equal 1-D arrays of at least 2 points, finite, t strictly
    increasing (s). Raises `error` (MeasureError unless a module gives its own) naming `name`."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.size < 2 or v.shape != t.shape:
        raise error(f"{name}: need equal 1-D time and value arrays, got {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise error(f"{name}: holds NaN or infinite values")
    if not np.all(np.diff(t) > 0):
        raise error(f"{name}: time is not strictly increasing")
    return t, v


def lone_bits(t, din, level: float, ui_s: float, t_start: float | None = None, dinb=None,
              error: type[Exception] = MeasureError) -> tuple[np.ndarray, np.ndarray]:
    """Widths (s) of the lone bits after t_start: (lone highs '010', lone lows '101'), each an
    interval between consecutive data edges that rounds to one UI (ui_s). Without dinb the edges
    are din's crossings of level both ways; with dinb they are the edges that fd_faster's latches
    take: a data rise where din rises through level, a data fall where dinb does, so a lone '1'
    runs from din's rise to dinb's rise and a lone '0' from dinb's rise to din's rise. Raises
    `error` on too few edges or two data edges of one sense in a row."""
    t, din = waveform(t, din, "din", error)
    if dinb is not None:
        _, dinb = waveform(t, dinb, "dinb", error)
    below = din < level
    i_r = np.flatnonzero(below[:-1] & ~below[1:])
    r = t[i_r] + (level - din[i_r]) * (t[i_r + 1] - t[i_r]) / (din[i_r + 1] - din[i_r])
    g = din if dinb is None else dinb
    gb = g < level
    i_f = np.flatnonzero(~gb[:-1] & gb[1:]) if dinb is None else np.flatnonzero(gb[:-1] & ~gb[1:])
    f = t[i_f] + (level - g[i_f]) * (t[i_f + 1] - t[i_f]) / (g[i_f + 1] - g[i_f])
    c = np.concatenate([r, f])
    up = np.concatenate([np.ones(r.size, bool), np.zeros(f.size, bool)])
    o = np.argsort(c)
    c, up = c[o], up[o]
    if t_start is not None:
        keep = c >= t_start
        c, up = c[keep], up[keep]
    if c.size < 3 or np.any(up[1:] == up[:-1]):
        raise error("din: too few edges, or two data edges of one sense in a row")
    gaps = np.diff(c)
    lone = np.round(gaps / ui_s) == 1
    return gaps[lone & up[:-1]], gaps[lone & ~up[:-1]]


def rising_crossings(t: np.ndarray, x: np.ndarray, level: float) -> np.ndarray:
    """Times (s) where x rises through level, by linear interpolation between the exact points.

    A rising crossing is a step from x < level to x >= level.
    """
    below = x < level
    i = np.flatnonzero(below[:-1] & ~below[1:])
    return t[i] + (level - x[i]) * (t[i + 1] - t[i]) / (x[i + 1] - x[i])


def crossings(t, x, level: float = 0.0, t_start: float | None = None, t_stop: float | None = None,
              rising: bool = False) -> np.ndarray:
    """Times (s) where x passes through level (same unit as x), by linear interpolation.

    t: time points (s), strictly increasing; x: the signal on t. Both directions unless rising
    (then only steps from x < level to x >= level). Only crossings within [t_start, t_stop] (s)
    are returned (either bound None: open). Raises MeasureError on garbled input; an empty
    result is returned as an empty array (the caller decides whether that is an error).
    """
    t = _time(t)
    x = _signal(x, t.size, "signal")
    if not np.isfinite(level):
        raise MeasureError(f"level must be finite, got {level!r}")
    if rising:
        tc = rising_crossings(t, x, level)
    else:
        above = x >= level
        i = np.flatnonzero(above[:-1] != above[1:])
        tc = t[i] + (level - x[i]) * (t[i + 1] - t[i]) / (x[i + 1] - x[i])
    if t_start is not None:
        tc = tc[tc >= t_start]
    if t_stop is not None:
        tc = tc[tc <= t_stop]
    return tc


def frequency_hz(t_edges) -> float:
    """Frequency (Hz) of a clock from its rising edges (s): (n - 1) / (last - first).

    Raises MeasureError on fewer than 3 edges, non-finite edges or edges not increasing.
    """
    e = np.asarray(t_edges, dtype=float)
    if e.ndim != 1 or e.size < 3 or not np.all(np.isfinite(e)):
        raise MeasureError(f"need at least 3 finite edges for a frequency, got shape {e.shape}")
    if not np.all(np.diff(e) > 0):
        raise MeasureError("clock edges are not increasing")
    return float((e.size - 1) / (e[-1] - e[0]))


def sample_phase_ui(t_clock_edges, t_bit0_start: float, ui: float) -> float:
    """Phase (UI, in [0, 1)) of sampling-clock edges within the bits: 0.5 is the bit centre.

    t_clock_edges: sampling edges (s) at the point where the bits are sampled. t_bit0_start:
    time (s) bit 0 starts at that same point; bit k starts at t_bit0_start + k*ui. ui: unit
    interval (s). The phase is the circular mean of ((edge - t_bit0_start) mod ui) / ui.
    Raises MeasureError on no edges, non-finite input or ui <= 0.
    """
    e = np.asarray(t_clock_edges, dtype=float)
    if e.ndim != 1 or e.size == 0 or not np.all(np.isfinite(e)):
        raise MeasureError(f"t_clock_edges: need a non-empty finite 1-D array, got shape {e.shape}")
    if not (np.isfinite(t_bit0_start) and np.isfinite(ui) and ui > 0):
        raise MeasureError(f"t_bit0_start and ui must be finite, ui > 0 (got {t_bit0_start!r}, {ui!r})")
    theta = 2 * np.pi * (e - t_bit0_start) / ui
    return float(np.mod(np.arctan2(np.mean(np.sin(theta)), np.mean(np.cos(theta))) / (2 * np.pi), 1.0))


def words_from_waveforms(t, data, clk_word, vdd: float, t_read_before: float = 50e-12,
                         t_start: float = 0.0):
    """Read the lane's words at each rising edge of clk_word, as the consumer does.

    t: time points (s), strictly increasing. data: list of 16 arrays (V), data0 first, each on t.
    clk_word: the word clock (V) on t. vdd: supply (V); the threshold is vdd/2.
    t_read_before: a word is read this long (s) before its clk_word rising edge (the contract's
    50 ps: the word of the previous edge, stable until the next one). t_start: edges before this
    time (s) are ignored.
    Returns (words, edge_times): words an (n_edges, 16) uint8 array, row i read at
    edge_times[i] - t_read_before, column 0 = data0; edge_times the rising crossings of vdd/2 (s).
    Raises MeasureError on empty or mismatched arrays, time not increasing, no edge after
    t_start, a read instant outside the waveform, and an unresolved bit (module doc).
    """
    t = _time(t)
    if vdd is None or not np.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"vdd must be a positive voltage, got {vdd!r}")
    if data is None or len(data) != WORD_BITS:
        raise MeasureError(f"data: need {WORD_BITS} arrays (data0 first), got "
                           f"{None if data is None else len(data)}")
    d = np.stack([_signal(x, t.size, f"data{i}") for i, x in enumerate(data)])
    c = _signal(clk_word, t.size, "clk_word")
    vth = vdd / 2
    edges = rising_crossings(t, c, vth)
    edges = edges[edges >= t_start]
    if edges.size == 0:
        raise MeasureError(f"clk_word has no rising crossing of {vth:.3g} V after t_start = {t_start:.6g} s")
    t_read = edges - t_read_before
    out = (t_read < t[0]) | (t_read > t[-1])
    if np.any(out):
        k = int(np.argmax(out))
        raise MeasureError(f"read instant {t_read[k]:.6g} s of edge {k} ({edges[k]:.6g} s) is outside "
                           f"the waveform [{t[0]:.6g}, {t[-1]:.6g}] s: raise t_start")
    v = np.stack([np.interp(t_read, t, x) for x in d], axis=1)   # (n_edges, 16)
    margin = UNRESOLVED_FRACTION * vdd
    unresolved = np.abs(v - vth) < margin
    if np.any(unresolved):
        k, b = (int(i) for i in np.argwhere(unresolved)[0])
        raise MeasureError(f"unresolved bit: data{b} = {v[k, b]:.4g} V at {t_read[k]:.6g} s (edge {k}) is "
                           f"within {margin:.3g} V of the threshold {vth:.3g} V")
    return (v > vth).astype(np.uint8), edges


def energy_pj_per_bit(t, i_supply, vdd: float, t0: float, t1: float, bits: int) -> float:
    """Supply energy per bit (pJ) over [t0, t1]: integral of vdd * i_supply dt / bits.

    t: time points (s). i_supply: supply current (A) on t, POSITIVE for current drawn from the
    supply by the circuit. ngspice's i(Vdd) of `Vdd vdd 0 {vdd}` is negative while the source
    delivers power: pass -i(Vdd). vdd: supply (V). t0, t1: window (s) inside the waveform; the
    ends are interpolated and the integral is a trapezoid on the exact points between them.
    bits: bits carried in the window (e.g. (t1 - t0) / UI).
    Raises MeasureError on empty or mismatched input, t1 <= t0, a window outside the waveform,
    bits <= 0, and a negative energy (the sign of ngspice's source current not reversed).
    """
    t = _time(t)
    i = _signal(i_supply, t.size, "i_supply")
    if vdd is None or not np.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"vdd must be a positive voltage, got {vdd!r}")
    if not (np.isfinite(t0) and np.isfinite(t1)) or t1 <= t0:
        raise MeasureError(f"window [{t0!r}, {t1!r}] s is empty or reversed")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window [{t0:.6g}, {t1:.6g}] s is outside the waveform "
                           f"[{t[0]:.6g}, {t[-1]:.6g}] s")
    if not bits or bits <= 0 or not np.isfinite(bits):
        raise MeasureError(f"bits must be positive, got {bits!r}")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate([[t0], t[inside], [t1]])
    iw = np.concatenate([[np.interp(t0, t, i)], i[inside], [np.interp(t1, t, i)]])
    energy_j = vdd * float(np.sum(0.5 * (iw[1:] + iw[:-1]) * np.diff(tw)))
    if energy_j < 0:
        raise MeasureError(f"negative supply energy ({energy_j:.4g} J): i_supply must be positive "
                           "when drawn from the supply (pass -i(Vdd) from ngspice)")
    return energy_j / bits * 1e12


def latency_ui(t_bit_pad: float, t_edge: float, ui: float) -> float:
    """Pad-to-word latency in UI: (t_edge - t_bit_pad) / ui.

    t_bit_pad: time (s) the bit's centre is at the pads. t_edge: time (s) of the clk_word rising
    edge that presents the word holding the bit (the first edge at which it is read; see
    present_edge). ui: unit interval (s). Raises MeasureError on non-finite input, ui <= 0, or
    an edge not after the bit (a word can't hold a bit that hasn't arrived).
    """
    if not all(np.isfinite(x) for x in (t_bit_pad, t_edge, ui)):
        raise MeasureError(f"latency: non-finite input ({t_bit_pad!r}, {t_edge!r}, {ui!r})")
    if ui <= 0:
        raise MeasureError(f"ui must be positive, got {ui!r}")
    if t_edge <= t_bit_pad:
        raise MeasureError(f"edge at {t_edge:.6g} s is not after the bit at the pads ({t_bit_pad:.6g} s)")
    return float((t_edge - t_bit_pad) / ui)


def transition_delay(bits, t_bit0_start: float, ui: float, t_crossings, max_delay: float) -> float:
    """Delay (s) from the transmitter's transitions to the crossings seen downstream, whole UIs included.

    bits: the bits sent (0/1); bit k starts at t_bit0_start + k*ui (s), so a transition sits at
    the boundary t_bit0_start + k*ui wherever bits[k] != bits[k-1]. t_crossings: threshold
    crossings (s) of the received waveform (pads or slicer input). The fractional part comes from
    the circular mean of the crossings' phase within the UI; the whole UIs n (0 <= n*ui <=
    max_delay) from the pattern: with the right n, every crossing falls on a boundary where the
    pattern has a transition. The result is the median of (crossing - its boundary).
    Raises MeasureError on garbled input, fewer than 8 crossings, or a pattern that matches at no
    n (under 90 % of the crossings on a transition) or at two n alike (second best over 75 %).
    """
    b = np.asarray(bits)
    c = np.asarray(t_crossings, dtype=float)
    if b.ndim != 1 or b.size < 2 or not np.all((b == 0) | (b == 1)):
        raise MeasureError("bits: need a 1-D array of 0/1 with at least two bits")
    if c.ndim != 1 or not np.all(np.isfinite(c)):
        raise MeasureError("t_crossings: need a finite 1-D array")
    if c.size < 8:
        raise MeasureError(f"only {c.size} crossings: too few to find the delay")
    if not (np.isfinite(t_bit0_start) and np.isfinite(ui) and ui > 0 and np.isfinite(max_delay) and max_delay >= 0):
        raise MeasureError("t_bit0_start, ui and max_delay must be finite, ui > 0, max_delay >= 0")
    theta = 2 * np.pi * (c - t_bit0_start) / ui
    frac = np.mod(np.arctan2(np.mean(np.sin(theta)), np.mean(np.cos(theta))) / (2 * np.pi), 1.0) * ui
    edge = np.concatenate([[False], b[1:] != b[:-1]])
    scores = []
    for n in range(int(np.floor((max_delay - frac) / ui)) + 1):
        k = np.round((c - t_bit0_start - frac - n * ui) / ui).astype(int)
        inside = (k >= 1) & (k < b.size)
        hit = np.zeros(c.size, bool)
        hit[inside] = edge[k[inside]]
        scores.append((hit.mean(), n, k, hit))
    if not scores:
        raise MeasureError(f"max_delay {max_delay!r} s is below the crossings' phase {frac!r} s")
    scores.sort(key=lambda s: -s[0])
    best, n, k, hit = scores[0]
    if best < 0.9:
        raise MeasureError(f"the crossings match the pattern at no delay (best {best:.0%} at {n} UI)")
    if len(scores) > 1 and scores[1][0] > 0.75:
        raise MeasureError(f"the crossings match the pattern at {n} and {scores[1][1]} UI alike")
    return float(np.median(c[hit] - (t_bit0_start + k[hit] * ui)))


def cursor_delay(t, x, bits, t_bit0_start: float, ui: float, t_start: float, max_delay: float,
                 step: float = 1e-12) -> float:
    """Delay (s) of the main cursor: where a bit's centre is in a received waveform, even a closed one.

    bits: the bits sent (0/1); bit k's centre leaves the transmitter at t_bit0_start + (k + 1/2)*ui.
    x: the received waveform (V) on t (s), e.g. the differential pad voltage behind a lossy channel.
    For each trial delay d in [0, max_delay] (steps of `step`, then refined to step/8) the mean of
    x(t_bit0_start + (k + 1/2)*ui + d) * (2*bits[k] - 1), over every bit whose instant lies in
    [t_start, t[-1]], is formed (x by linear interpolation at the exact instants); the delay is
    the d that maximises it, i.e. the peak of the pulse response for a random pattern.
    Raises MeasureError on garbled input, fewer than 32 bits in the window at every delay, or a
    peak that is not positive or is smaller than the deepest negative value (a swapped polarity).
    """
    t = _time(t)
    x = _signal(x, t.size, "x")
    b = np.asarray(bits)
    if b.ndim != 1 or b.size < 32 or not np.all((b == 0) | (b == 1)):
        raise MeasureError("bits: need a 1-D array of at least 32 bits of 0/1")
    if not all(np.isfinite(v) for v in (t_bit0_start, ui, t_start, max_delay, step)) or ui <= 0 \
            or max_delay < 0 or step <= 0:
        raise MeasureError("t_bit0_start, ui, t_start, max_delay and step must be finite; ui, step > 0")
    sign = 2.0 * b - 1.0
    centre = t_bit0_start + (np.arange(b.size) + 0.5) * ui

    def corr(d):
        tk = centre + d
        ok = (tk >= max(t_start, t[0])) & (tk <= t[-1])
        if ok.sum() < 32:
            return -np.inf, int(ok.sum())
        return float(np.mean(np.interp(tk[ok], t, x) * sign[ok])), int(ok.sum())

    grid = np.arange(0.0, max_delay + step / 2, step)
    vals = np.array([corr(d)[0] for d in grid])
    if not np.any(np.isfinite(vals)):
        raise MeasureError("fewer than 32 bits fall in the window at every trial delay")
    d0 = grid[int(np.argmax(vals))]
    fine = np.arange(d0 - step, d0 + step + step / 16, step / 8)
    fvals = np.array([corr(d)[0] for d in fine])
    best = int(np.argmax(fvals))
    trough = -np.min(vals[np.isfinite(vals)])
    if not fvals[best] > 0 or fvals[best] < trough:
        raise MeasureError(f"the cursor ({fvals[best]:.3g}) is not positive or is smaller than the deepest "
                           f"negative correlation ({-trough:.3g}): swapped polarity or no signal")
    return float(fine[best])


def word_index_of_bit(k: int, position: int) -> int:
    """Index j (among the kept words) of the word holding sent bit k: p + 16 j <= k < p + 16 (j+1).

    position: the checker's alignment p (CheckResult.position), in bits of `sent`.
    Raises MeasureError when k is before the first kept word.
    """
    if int(k) != k or int(position) != position:
        raise MeasureError(f"bit index and position must be integers, got {k!r}, {position!r}")
    if k < position:
        raise MeasureError(f"bit {k} is before the first kept word (position {position})")
    return (int(k) - int(position)) // WORD_BITS


def present_edge(position: int, skip_words: int, edge_times, k: int) -> float:
    """Time (s) of the clk_word edge that presents sent bit k.

    position, skip_words: the checker's alignment (CheckResult.position, CheckResult.skip_words).
    edge_times: the edge of every word (words_from_waveforms), word i read at edge_times[i].
    The kept word j = word_index_of_bit(k, position) is word j + skip_words of the stream, read
    at edge_times[j + skip_words]. With a PRBS that repeats within `sent`, pass the causal
    position (causal_position), not necessarily CheckResult.position.
    Raises MeasureError when k is outside the words read.
    """
    e = np.asarray(edge_times, dtype=float)
    if e.ndim != 1 or e.size == 0 or not np.all(np.isfinite(e)):
        raise MeasureError(f"edge_times: need a non-empty finite 1-D array, got shape {e.shape}")
    if int(skip_words) != skip_words or skip_words < 0:
        raise MeasureError(f"skip_words must be a non-negative integer, got {skip_words!r}")
    j = word_index_of_bit(k, position) + int(skip_words)
    if j >= e.size:
        raise MeasureError(f"bit {k} would be in word {j}, but only {e.size} words were read")
    return float(e[j])


def causal_position(equivalent_positions, skip_words: int, edge_times, t_bit0_pad: float,
                    ui: float) -> int:
    """The alignment that a physical lane can have among the checker's equivalent positions.

    A PRBS repeats (PRBS7 every 127 bits), so a long `sent` gives several positions with the
    same expected stream (CheckResult.equivalent_positions); the checker reports the earliest,
    which over-states the latency by a whole period when the words start more than a period
    into `sent`. The lane's position is the LATEST one at which the last bit of the first kept
    word has reached the pads before the edge that presents it (latency positive and under one
    period). equivalent_positions: candidate positions (bits). skip_words: the checker's.
    edge_times: every word's edge (s). t_bit0_pad: time (s) the centre of sent bit 0 is at the
    pads; bit k's centre is there at t_bit0_pad + k*ui. ui: unit interval (s).
    Raises MeasureError when no candidate is causal or the inputs are garbled.
    """
    cand = np.asarray(equivalent_positions, dtype=float)
    e = np.asarray(edge_times, dtype=float)
    if cand.ndim != 1 or cand.size == 0 or not np.all(np.isfinite(cand)) or np.any(cand != np.round(cand)):
        raise MeasureError(f"equivalent_positions: need integer positions, got {equivalent_positions!r}")
    if e.ndim != 1 or e.size == 0 or not np.all(np.isfinite(e)):
        raise MeasureError(f"edge_times: need a non-empty finite 1-D array, got shape {e.shape}")
    if int(skip_words) != skip_words or not 0 <= skip_words < e.size:
        raise MeasureError(f"skip_words {skip_words!r} does not index the {e.size} edges")
    if not (np.isfinite(t_bit0_pad) and np.isfinite(ui) and ui > 0):
        raise MeasureError(f"t_bit0_pad and ui must be finite, ui > 0 (got {t_bit0_pad!r}, {ui!r})")
    t_last = t_bit0_pad + (cand + WORD_BITS - 1) * ui     # last bit of the first kept word
    ok = t_last < e[int(skip_words)]
    if not np.any(ok):
        raise MeasureError("no equivalent position has its first kept word at the pads before its edge")
    return int(cand[ok].max())


def levels_at(t, lines, t_read) -> np.ndarray:
    """Values (V) of each line at each read instant, by linear interpolation on the exact points.

    t: time points (s), strictly increasing. lines: list of arrays (V) on t. t_read: instants (s)
    inside [t[0], t[-1]]. Returns an array of shape (len(t_read), len(lines)).
    Raises MeasureError on garbled input or a read instant outside the waveform.
    """
    t = _time(t)
    if lines is None or len(lines) == 0:
        raise MeasureError("no lines to read")
    x = np.stack([_signal(v, t.size, f"line {i}") for i, v in enumerate(lines)])
    r = np.asarray(t_read, dtype=float)
    if r.ndim != 1 or r.size == 0 or not np.all(np.isfinite(r)):
        raise MeasureError("t_read: need a non-empty finite 1-D array")
    if r.min() < t[0] or r.max() > t[-1]:
        raise MeasureError(f"a read instant lies outside the waveform [{t[0]:.6g}, {t[-1]:.6g}] s")
    return np.stack([np.interp(r, t, v) for v in x], axis=1)


def held_levels(t, lines, t_read, vdd: float) -> tuple[float, float]:
    """(lowest high, highest low), V, of the lines at the read instants (levels_at).

    A value above vdd/2 is a high, below it a low. Either is NaN when no value fell on its side.
    Raises MeasureError as levels_at does, and on a non-positive vdd.
    """
    if vdd is None or not np.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"vdd must be a positive voltage, got {vdd!r}")
    v = levels_at(t, lines, t_read)
    hi, lo = v[v > vdd / 2], v[v <= vdd / 2]
    return (float(hi.min()) if hi.size else float("nan"), float(lo.max()) if lo.size else float("nan"))


def setup_hold(t_edges, t_changes) -> tuple[float, float]:
    """Worst setup and hold slack (s) of a data node's changes around a clock's capturing edges.

    t_edges: the instants (s) at which the data are taken (a flip-flop's clock edge, the closing
    edge of a latch or a window), each at its 50 % crossing. t_changes: the data's 50 % crossings
    (s), either way. Setup of an edge = edge - the last change before it; hold = the first change
    after it - edge. Edges with no change before them (or after them) give no setup (or hold).
    Returns (min setup, min hold); either is NaN when no edge had a change on that side.
    Raises MeasureError on no edges or non-finite input.
    """
    e = np.asarray(t_edges, dtype=float)
    c = np.sort(np.asarray(t_changes, dtype=float))
    if e.ndim != 1 or e.size == 0 or not np.all(np.isfinite(e)):
        raise MeasureError(f"t_edges: need a non-empty finite 1-D array, got shape {e.shape}")
    if c.ndim != 1 or not np.all(np.isfinite(c)):
        raise MeasureError("t_changes: need a finite 1-D array")
    i = np.searchsorted(c, e, side="left")          # c[i-1] < e <= c[i]
    before = i > 0
    after = i < c.size
    setup = e[before] - c[i[before] - 1]
    hold = c[i[after]] - e[after]
    return (float(setup.min()) if setup.size else float("nan"),
            float(hold.min()) if hold.size else float("nan"))
