"""The data path's timing bench: benches/blocks/datapath_prbs.sp run and measured at a corner.

`python3 -m skacq.datapath --corner tt` composes the deck with the corner's header and the cells
(skacq.bench.compose), runs it in build/datapath/CORNER (or --folder), and prints, as `name =
number` lines:

  the deck's own prints     tck_dly_ps, cclk_*_ff (clock input capacitance), i*_ua (supply currents)
  words_bit_errors,         the 16-bit data words read 50 ps before each rising clk_word edge after
  words_bits_compared       T_STARTUP (the two before hold start states), against the PRBS7 sent
                            (skacq.checker)
  held_high_min_v,          the lowest high and the highest low of all 48 outputs (data, up, dn) at
  held_low_max_v            those read instants (skacq.measure.held_levels)
  inner_high_min_v,         the same for the dynamic inner nodes of the retime latches in INNER
  inner_low_max_v
  capture_high_min_v,       the capture nodes in CAPTURES at the instants p falls (the end of their
  capture_low_max_v         hold, up to 1.75 ns after their window closed at 8 Gb/s)
  word_held_high_min_v,     the clocked-inverter nodes held a word (WORD_HELD: retime latches' r_<out>,
  word_held_low_max_v       bit-0 latches' c1_<word>0), worst over each hold, from p's fall to its
                            next rise (held_extremes: coupling from p's edges and leakage both in)
  ff_high_min_v,            the flip-flops' C2MOS nodes in FF_NODES (masters m and slave outputs),
  ff_low_max_v              worst over each half period that they are held (held_extremes)
  word_change_min_ps,       the first and the last change of any output after each rising clk_word
  word_change_max_ps        edge (50 % crossings), over the compared words
  setup_<path>_ps,          the worst setup and hold slack of each path of PATHS (skacq.measure.
  hold_<path>_ps            setup_hold: data node's 50 % crossings around its clock's capturing
                            edges, after the start states); capture_node_slot0 times the slot-0
                            capture nodes themselves (their gate's delay included) against w0's fall
  counter_delay_ps,         the counter's last change after the cki fall that closes a window, and
  counter_settled_ps        how long before the next rising cki edge it is settled
  sampler_clk_to_q_min_ps,  each sampler output's change after the latest rising edge of its clock
  sampler_clk_to_q_max_ps   (d0 cki, d1 ckib, e0 ckq, e1 ckqb)

--rate R (Gb/s, 4 to 8; 8 unless given) runs the deck at another rate of the continuous-rate
mode: deck_at_rate writes the same bench with the data at R and the four clocks at R/2 (the same
sources, edges and source resistors, every period scaled), and figures takes its start-up in cki
periods; at 8 Gb/s the committed deck runs as it is. Options --rshunt R (adds `.option rshunt=R`)
and --stop T (a shorter transient, s) make the comparison runs of
doc/notes/datapath-operating-point.md. Exits non-zero when ngspice fails, a
waveform is missing or a measure finds nothing.

`clk_word_delay(corner, folder) -> dict` is the word clock's delay for the link model: clk_word's
rising vdd/2 crossing after the rising vdd/2 crossing of cki (at the deserialiser's pin) that
raises it, from a short deck of the deserialiser clocked as in the slice (clk_word_deck: cki and
ckib from two real clk_buf on the bench ring phase, with the slice's other loads on them; clk_word
loaded by the real fd_sw, as in rx_slice). `python3 -m skacq.datapath --clk-word --corner tt`
runs it alone and prints clk_word_delay_ps (mean), clk_word_delay_min_ps, clk_word_delay_max_ps,
clk_word_fall_delay_ps (clk_word's fall after the rising cki edge that lowers it), clk_word_edges and
clk_word_cpu_s.
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import ROOT, bench, checker, frontend, measure, prbs, ring, spice

DECK = ROOT / "benches" / "blocks" / "datapath_prbs.sp"
BITS = 168
"""PRBS7 bits in the deck's PWL."""
T_READ = 50e-12
"""A word is read this long before each rising clk_word edge, s."""
T_STARTUP = 4.5e-9
"""Start-up (s): the words read before it (two) hold start states, and no slack is taken from the
clock edges before it."""
OUTPUTS = [f"{w}{i}" for w in ("data", "up", "dn") for i in range(16)]
INNER = ["xd.r_data0", "xd.r_data2", "xd.r_data15", "xd.r_up2", "xd.r_dn3"]
"""Inner (dynamic) nodes of retime latches read at the read instants (inner_*): each held for a word."""
CAPTURES = ["xd.c_data0", "xd.c_data2", "xd.c_data3", "xd.c_up2", "xd.c_up3",
            "xd.c_data1", "xd.c_up0", "xd.c_up1", "xd.c_dn0", "xd.c_dn1", "xd.c_dn2"]
"""Capture nodes that the deck writes: the six of slot 0 (c_data1, c_data2, c_up1, c_up2, c_dn1,
c_dn2: the longest held, from the slot-0 window's close to p's, seven cki periods), the three bit-0
captures (slots 1, 3, 5) and two of slot 1."""
WORD_HELD = INNER + ["xd.r_data1", "xd.r_up0", "xd.r_up15", "xd.r_dn0", "xd.r_dn2", "xd.r_dn15",
                     "xd.c1_data0", "xd.c1_up0", "xd.c1_dn0"]
"""Clocked-inverter outputs on p that the deck writes, each held from p's fall to its next rise (a
word less half a cki period): retime latches' inner nodes and the bit-0 latches' nodes."""
FF_NODES = {
    # node: (clock, edge of it that leaves the node floating; the other edge drives it again)
    "xd.xf_d1.m": ("cki", "rise"), "xd.d1f": ("cki", "fall"),
    "xd.xcw.m": ("cki", "rise"), "xd.cws": ("cki", "fall"),
    **{f"xd.xj{i}.m": ("ckib", "rise") for i in range(4)},
    **{f"xd.js{i}": ("ckib", "fall") for i in range(4)},
}
"""The deserialiser's flip-flops' C2MOS nodes that the deck writes: each master's m is held while
its clock is high, each slave's output while it is low (d1's flip-flop and the word clock's on
cki, the counter's four on ckib)."""

RATE_GBPS = 8.0
"""The committed deck's rate, Gb/s (cki at 4 GHz)."""
from .link import RATE_MAX_GBPS, RATE_MIN_GBPS  # noqa: E402  (the rates that --rate takes)
T_CK0_S = 200e-12
"""The clock sources' first edge starts here (PULSE delay), s; the deck's other instants are this
far in cki periods at every rate (deck_at_rate)."""
T_EDGE_CK_S = 15e-12
"""The clock sources' 0-100 % edges, s."""
T_BIT0_S = 213.0e-12
"""The centre of bit 0 at the data sources, s: the first rising cki source crossing (207.5 ps) and
5.5 ps, as the deck's 8 Gb/s PWL has it; bit i is centred T_BIT0_S + i UI at every rate."""
T_EDGE_DATA_S = 30e-12
"""The data sources' 0-100 % transitions, s, centred on the bit boundaries."""
V_DATA = (0.395, 0.545)
"""The data sources' low and high (V): 150 mVppd around 0.47 V; inp high for a 1, inn its complement."""

PATHS = {
    # name: (data nodes, clock node, capturing edge: 'rise' or 'fall')
    "capture_d0_upe_dne": (["xd.d0s", "xd.upes", "xd.dnes"], ["xd.w0", "xd.w1", "xd.w6"], "fall"),
    "capture_d1_upo_dno": (["xd.d1f", "xd.upos", "xd.dnos"], ["xd.w0", "xd.w1", "xd.w6"], "fall"),
    "capture_node_slot0": (["xd.c_data1", "xd.c_data2", "xd.c_up1", "xd.c_up2"], ["xd.w0"], "fall"),
    "deser_d1_ff": (["xd.d1s"], ["cki"], "rise"),
    "retime_captured": (["xd.c_data0", "xd.c_data2", "xd.c_data3", "xd.c_up2", "xd.c_up3"], ["xd.p"], "fall"),
    "retime_slot7": (["xd.d1f", "xd.upos", "xd.dnos"], ["xd.p"], "fall"),
    "bit0_latch": (["xd.d0s", "xd.upes", "xd.dnes"], ["xd.p"], "fall"),
    "bbpd_d0_on_ckib": (["d0"], ["ckib"], "rise"),
    "bbpd_e0_on_cki": (["e0"], ["cki"], "rise"),
    "bbpd_d1_on_cki": (["d1"], ["cki"], "rise"),
    "bbpd_e1_on_ckib": (["e1"], ["ckib"], "rise"),
    "bbpd_a_d0_on_cki": (["xb.a_d0"], ["cki"], "rise"),
    "bbpd_a_d1_on_cki": (["xb.a_d1"], ["cki"], "rise"),
    "bbpd_a_e1_on_cki": (["xb.a_e1"], ["cki"], "rise"),
}
"""Each path: the data nodes, the clock (or window) nodes whose edges capture them, and the edge."""


def check_rate(rate_gbps) -> float:
    """rate_gbps as a float; ValueError unless it is a rate of the continuous-rate mode, RATE_MIN_GBPS
    .. RATE_MAX_GBPS (skacq.link.ui_of_rate's check)."""
    from . import link
    link.ui_of_rate(rate_gbps)
    return float(rate_gbps)


def t_startup(rate_gbps: float = RATE_GBPS) -> float:
    """T_STARTUP at a rate (s): the same 18 cki periods (two words and two periods) at every rate."""
    return T_STARTUP * RATE_GBPS / check_rate(rate_gbps)


def _edges(t, v, vdd, direction, t_start=T_STARTUP):
    """Rising or falling 50 % crossings (s) of v after t_start (T_STARTUP unless given)."""
    if direction == "rise":
        return measure.crossings(t, v, vdd / 2, t_start=t_start, rising=True)
    return measure.crossings(t, -v, -vdd / 2, t_start=t_start, rising=True)


def held_extremes(t, v, t_close, t_open, vdd: float, name: str = "node") -> tuple[float, float]:
    """(lowest high, highest low), V, of a dynamic node v (V, on the time points t, s) over its holds.

    A hold runs from a closing instant (t_close, s: the edge that leaves the node floating) to the
    first opening instant after it (t_open, s: the edge that drives it again); a hold that the
    waveform does not hold whole is left out. A hold whose level at its closing instant is above
    vdd/2 is a high, and its extreme is the lowest value within it (both ends interpolated);
    else a low, and the highest. Either is NaN when no hold was of that sense. Raises
    measure.MeasureError on garbled input, a non-positive vdd, or no whole hold in the waveform."""
    t, v = measure.waveform(t, v, name)
    if vdd is None or not np.isfinite(vdd) or vdd <= 0:
        raise measure.MeasureError(f"vdd must be a positive voltage, got {vdd!r}")
    c = np.asarray(t_close, dtype=float)
    o = np.sort(np.asarray(t_open, dtype=float))
    for nm, x in (("t_close", c), ("t_open", o)):
        if x.ndim != 1 or not np.all(np.isfinite(x)):
            raise measure.MeasureError(f"{name}: {nm} must be a finite 1-D array")
    highs, lows = [], []
    for c0 in c:
        j = np.searchsorted(o, c0, side="right")
        if c0 < t[0] or j >= o.size or o[j] > t[-1]:
            continue
        o0 = o[j]
        inside = (t > c0) & (t < o0)
        ends = np.interp([c0, o0], t, v)
        vals = np.concatenate([ends, v[inside]])
        (highs if ends[0] > vdd / 2 else lows).append(vals.min() if ends[0] > vdd / 2 else vals.max())
    if not highs and not lows:
        raise measure.MeasureError(f"{name}: no whole hold (a closing instant and the opening after it) "
                                   f"inside the waveform")
    return (float(min(highs)) if highs else float("nan"), float(max(lows)) if lows else float("nan"))


def _worst(pairs) -> tuple[float, float]:
    """(lowest high, highest low) of (high, low) pairs, NaN kept only where every one is NaN."""
    pairs = list(pairs)
    hi = [h for h, _ in pairs if not math.isnan(h)]
    lo = [l for _, l in pairs if not math.isnan(l)]
    return (min(hi) if hi else float("nan"), max(lo) if lo else float("nan"))


def figures(w: dict, vdd: float, rate_gbps: float = RATE_GBPS) -> dict:
    """The bench's figures (module doc) from the deck's wrdata waveforms w (read_wrdata's dict), the
    deck run at rate_gbps (its start-up: t_startup)."""
    t0 = t_startup(rate_gbps)
    t = w["time"]
    v = {k[2:-1] if k.startswith("v(") else k: x for k, x in w.items()}
    # the words read from the start-up on: the two before it hold start states
    words, edges = measure.words_from_waveforms(t, [v[f"data{i}"] for i in range(16)], v["clk_word"], vdd,
                                                T_READ, t_start=t0)
    res = checker.check(words, prbs.prbs7(BITS))
    reads = edges - T_READ
    hi, lo = measure.held_levels(t, [v[o] for o in OUTPUTS], reads, vdd)
    out = {"words_bit_errors": res.bit_errors, "words_bits_compared": res.bits_compared,
           "held_high_min_v": hi, "held_low_max_v": lo}
    # the dynamic nodes that remain: the retime latches' inner nodes at the same read instants,
    # and the capture nodes when p closes on them (the end of their hold)
    out["inner_high_min_v"], out["inner_low_max_v"] = measure.held_levels(t, [v[n] for n in INNER], reads, vdd)
    p_fall = _edges(t, v["xd.p"], vdd, "fall", t0)
    out["capture_high_min_v"], out["capture_low_max_v"] = measure.held_levels(
        t, [v[n] for n in CAPTURES], p_fall, vdd)
    # the nodes held a word (p's fall to its next rise) and the flip-flops' (half a cki period),
    # worst over each hold
    p_rise = _edges(t, v["xd.p"], vdd, "rise", t0)
    out["word_held_high_min_v"], out["word_held_low_max_v"] = _worst(
        held_extremes(t, v[n], p_fall, p_rise, vdd, n) for n in WORD_HELD)
    clk = {(c, e): _edges(t, v[c], vdd, e, t0) for c in ("cki", "ckib") for e in ("rise", "fall")}
    out["ff_high_min_v"], out["ff_low_max_v"] = _worst(
        held_extremes(t, v[n], clk[c, e], clk[c, "fall" if e == "rise" else "rise"], vdd, n)
        for n, (c, e) in FF_NODES.items())
    changes = np.sort(np.concatenate([measure.crossings(t, v[o], vdd / 2) for o in OUTPUTS]))
    after = []
    for e0, e1 in zip(edges[:-1], edges[1:]):
        c = changes[(changes > e0) & (changes < e1 - T_READ)]
        if c.size:
            after.append((c[0] - e0, c[-1] - e0))
    if not after:
        raise measure.MeasureError("no output changed after any clk_word edge")
    out["word_change_min_ps"] = 1e12 * min(a for a, _ in after)
    out["word_change_max_ps"] = 1e12 * max(b for _, b in after)
    for name, (data, clocks, direction) in PATHS.items():
        ck = np.sort(np.concatenate([_edges(t, v[c], vdd, direction, t0) for c in clocks]))
        su, ho = zip(*(measure.setup_hold(ck, measure.crossings(t, v[d], vdd / 2)) for d in data))
        if np.all(np.isnan(su)) or np.all(np.isnan(ho)):
            raise measure.MeasureError(f"path {name}: no data change around its clock edges")
        out[f"setup_{name}_ps"] = 1e12 * float(np.nanmin(su))
        out[f"hold_{name}_ps"] = 1e12 * float(np.nanmin(ho))
    cq = []
    for q, ck in (("d0", "cki"), ("d1", "ckib"), ("e0", "ckq"), ("e1", "ckqb")):
        edges_q = _edges(t, v[ck], vdd, "rise", t0)
        ch = measure.crossings(t, v[q], vdd / 2, t_start=t0)
        i = np.searchsorted(edges_q, ch) - 1
        cq.append(ch[i >= 0] - edges_q[i[i >= 0]])
    cq = np.concatenate(cq)
    if cq.size == 0:
        raise measure.MeasureError("no sampler output changed after a clock edge")
    out["sampler_clk_to_q_min_ps"] = 1e12 * float(cq.min())
    out["sampler_clk_to_q_max_ps"] = 1e12 * float(cq.max())
    cki_fall = _edges(t, v["cki"], vdd, "fall", t0)
    cki_rise = _edges(t, v["cki"], vdd, "rise", t0)
    jx = np.sort(np.concatenate([measure.crossings(t, v[f"xd.jx{i}"], vdd / 2, t_start=t0)
                                 for i in range(4)]))
    delay, settled = [], []
    for f in cki_fall:
        nxt = cki_rise[cki_rise > f]
        c = jx[(jx > f) & (jx < (nxt[0] if nxt.size else np.inf))]
        if c.size and nxt.size:
            delay.append(c[-1] - f)
            settled.append(nxt[0] - c[-1])
    if not delay:
        raise measure.MeasureError("the word counter never changed after a cki fall")
    out["counter_delay_ps"] = 1e12 * max(delay)
    out["counter_settled_ps"] = 1e12 * min(settled)
    return out


# ---------------------------------------------------------------------------------------------
# The word clock's delay after cki, for the link model

DESER_CLOCK_PIN_F = {"cki": 1.09e-15, "ckib": 0.42e-15}
"""The deserialiser's own clock pins (F): charge over one rising edge over vdd in bench
datapath_prbs (spice/deser.sp's header: 1.09 / 0.42 fF at tt). clk_word_deck puts the rest of the
slice's load on each clock (skacq.ring.CLOCK_LOADS_F less these) as a bench capacitor."""
CW_T_START_S = 1.0e-9
"""clk_word_deck: edges are measured from this time on (s). The clocks' duty settles within
about 1 ns (skacq.frontend.clock_lines), the word counter folds any start state into its cycle
within 5 cki periods (spice/deser.sp). In runs from 0 to 6.6 ns at tt, ss and ff (on 8824225)
every rising clk_word edge from 0.8 ns on came within 0.02 ps of the last one's delay (the
model's figure), every falling one from 1.0 ns on within 0.1 ps (doc/notes/ci-time.md); 2.5 ns
until then."""
CW_HALF_WORDS = 2
"""Half words (one clk_word edge each, 4 cki periods apart) that clk_word_deck's run holds after
CW_T_START_S: a rising and a falling edge whatever the counter's phase, so one word in all."""
CW_T_STOP_S = CW_T_START_S + CW_HALF_WORDS * 4 / frontend.F_CK + 0.1e-9
"""End of clk_word_deck's transient (s): 3.1 ns (6.6 ns, two whole words after 2.5 ns, until
8824225)."""
CW_F_MIN_HZ, CW_F_MAX_HZ = 1.9e9, 4.1e9
"""The cki frequencies that clk_word_deck takes, Hz: the continuous-rate mode's 2 GHz (4 Gb/s) to
4 GHz (8 Gb/s), a little either side."""


def cw_times(f_ck_hz: float = frontend.F_CK) -> tuple[float, float]:
    """(t_start, t_stop) of clk_word_deck's measure and run with cki at f_ck_hz, s: CW_T_START_S and
    CW_T_STOP_S at 4 GHz; at a lower clock the start scales with the cki period (the word counter
    folds its start state into its cycle in cki periods), and the run holds CW_HALF_WORDS half words
    (4 cki periods each) after it, and 0.1 ns. ValueError for a clock outside CW_F_MIN_HZ ..
    CW_F_MAX_HZ."""
    f = float(f_ck_hz)
    if not (math.isfinite(f) and CW_F_MIN_HZ <= f <= CW_F_MAX_HZ):
        raise ValueError(f"cki at {f_ck_hz!r} Hz is outside {CW_F_MIN_HZ / 1e9:g} to {CW_F_MAX_HZ / 1e9:g} GHz")
    if f == frontend.F_CK:
        return CW_T_START_S, CW_T_STOP_S
    t0 = CW_T_START_S * frontend.F_CK / f
    return t0, t0 + CW_HALF_WORDS * 4 / f + 0.1e-9


CW_PERIOD_TOL = 0.01
"""clk_word_from_wave: each interval between clk_word edges of one sense must be 8 cki periods to
this share (and each between a rise and the next fall, or a fall and the next rise, 4 periods to
within half a period)."""


def clk_word_deck(corner: str | None, start: str | None = None, f_ck_hz: float = frontend.F_CK) -> str:
    """The deserialiser on cki and ckib from two real clk_buf (skacq.frontend.clock_lines: the bench
    ring phase p1 behind its resistors, at f_ck_hz, 4 GHz unless given, as the slice's ring drives
    them; cw_times gives the run's length), each clock with
    the rest of the slice's load (CLOCK_LOADS_F less DESER_CLOCK_PIN_F); its data and vote inputs
    held low (their streams do not reach the counter and the word clock); clk_word loaded by the
    real fd_sw (fd_en low, no flag: its clk_word pin is gates only) and its wire, as in rx_slice.

    start None: the operating point of the clocks alone (the deserialiser's and fd_sw's dynamic
    nodes have none: doc/notes/datapath-operating-point.md), `print all` for
    skacq.frontend.ic_lines. start (.ic lines): the transient to CW_T_STOP_S under `uic`, the
    logic from 0 V as at power-on; writes clk_word.txt (cki, ckib, clk_word)."""
    vdd = spice.corner_vdd(corner)
    _, t_stop = cw_times(f_ck_hz)
    extra = {c: max(ring.CLOCK_LOADS_F[c] - DESER_CLOCK_PIN_F[c], 0.0) for c in ("cki", "ckib")}
    tag = "" if f_ck_hz == frontend.F_CK else f", cki at {f_ck_hz / 1e9:.4g} GHz"
    lines = [f"skacq word clock delay at {corner or spice.corner_name()}{tag}", spice.header(corner),
             spice.netlist_lines(("deser", "fd_sw", "clk_buf")), "Vdd vdd 0 {vdd}",
             *frontend.clock_lines(vdd, 0.0, f_ck_hz, clocks=("cki", "ckib"), extra_f=extra, corner=corner)]
    if start is None:
        return "\n".join(lines + [".control", "op", "print all", "echo skacq_run_complete", ".endc",
                                   ".end", ""])
    outs = " ".join(f"{w}{i}" for w in ("data", "up", "dn") for i in range(16))
    lines += ["* data and votes held low",
              f"Xd 0 0 0 0 0 0 cki ckib {outs} clk_word vdd 0 deser",
              "* clk_word's load in the slice: fd_sw (fd_en low, no flag)",
              "Xfsw 0 0 0 clk_word fd_up fd_dn fd_rst vdd 0 fd_sw",
              start.rstrip("\n"),
              f".tran 0.5p {t_stop:.6g} 0 2p uic", ".control", "set wr_singlescale", "set wr_vecnames",
              "run", "wrdata clk_word.txt v(cki) v(ckib) v(clk_word)", "echo skacq_run_complete",
              ".endc", ".end", ""]
    return "\n".join(lines)


def clk_word_from_wave(t, cki, clk_word, vdd: float, t_start: float = CW_T_START_S,
                       f_ck: float = frontend.F_CK) -> dict:
    """clk_word's delays after cki (s), from waveforms on the time points t (s).

    Every rising vdd/2 crossing of clk_word after t_start is paired with the last rising vdd/2
    crossing of cki before it (the edge that raises it), and every falling one likewise (clk_word
    is a flip-flop on cki's rising edge: it falls after a rising cki edge too). Returns delay_s
    (mean of the rising pairs), delay_min_s, delay_max_s, fall_delay_s (mean of the falling
    pairs), edges (rising clk_word edges). Raises measure.MeasureError on a garbled waveform, no
    rising or no falling clk_word edge after t_start, edges of one sense twice in a row, an
    interval between consecutive edges (a rise and the next fall, a fall and the next rise) that
    is not 4 cki periods to within half a cki period (each edge comes less than half a period
    after its cki edge), an interval between edges of one sense that is not 8 cki periods
    (CW_PERIOD_TOL; so a word of 4 or 16 cki periods fails however few edges the run holds), or a
    clk_word edge that comes half a cki period or more after its cki edge (or before any)."""
    t, ck = measure.waveform(t, cki, "cki", measure.MeasureError)
    _, cw = measure.waveform(t, clk_word, "clk_word", measure.MeasureError)
    if not (vdd > 0 and f_ck > 0):
        raise measure.MeasureError(f"clk_word delay: vdd {vdd}, f_ck {f_ck}")
    half = 0.5 / f_ck
    c_ck = measure.crossings(t, ck, vdd / 2, rising=True)
    found = {}
    for sense, rising in (("rise", True), ("fall", False)):
        s = 1.0 if rising else -1.0
        found[sense] = measure.crossings(t, s * cw, s * vdd / 2, t_start=t_start, rising=True)
        if found[sense].size < 1:
            raise measure.MeasureError(f"clk_word: 0 {'rising' if rising else 'falling'} edges after "
                                       f"{t_start * 1e9:.3g} ns")
    both = np.sort(np.concatenate([found["rise"], found["fall"]]))
    is_rise = np.isin(both, found["rise"])
    halves = np.diff(both) * f_ck
    words = np.concatenate([np.diff(found["rise"]), np.diff(found["fall"])]) * f_ck
    if np.any(is_rise[1:] == is_rise[:-1]) or np.any(np.abs(halves - 4) >= 0.5) \
            or np.any(np.abs(words / 8 - 1) > CW_PERIOD_TOL):
        span = np.concatenate([halves * 2, words])
        raise measure.MeasureError(f"clk_word's edges are not a word of 8 cki periods ({8e12 / f_ck:.1f} ps) "
                                   f"with its rise and fall 4 periods apart: words and twice the half words "
                                   f"{span.min() / f_ck * 1e12:.1f} to {span.max() / f_ck * 1e12:.1f} ps")
    out = {}
    for sense, rising in (("rise", True), ("fall", False)):
        c_cw = found[sense]
        i = np.searchsorted(c_ck, c_cw) - 1
        if np.any(i < 0):
            raise measure.MeasureError("a clk_word edge before any cki edge")
        d = c_cw - c_ck[i]
        if np.any(d >= half):
            raise measure.MeasureError(f"clk_word {sense}s {d.max() * 1e12:.1f} ps after its cki edge: "
                                       f"half a cki period or more")
        if rising:
            out.update(delay_s=float(d.mean()), delay_min_s=float(d.min()), delay_max_s=float(d.max()),
                       edges=int(d.size))
        else:
            out["fall_delay_s"] = float(d.mean())
    return out


def _child_cpu() -> float:
    import resource
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def clk_word_delay(corner: str | None, folder, f_ck_hz: float = frontend.F_CK) -> dict:
    """The word clock's delay after the cki edge that raises it, on transistors at the corner (the
    link model's clk_word_delay_s), with cki at f_ck_hz (4 GHz, the model's figure, unless given):
    clk_word_deck's operating point, then its transient, measured by clk_word_from_wave from
    cw_times' start. Returns clk_word_delay_s (mean), clk_word_delay_min_s,
    clk_word_delay_max_s, clk_word_fall_delay_s, clk_word_edges, cpu_s (the CPU seconds of the two
    runs, as the process's children; exact when nothing else runs in the process)."""
    folder = Path(folder)
    cpu0 = _child_cpu()
    t_start, _ = cw_times(f_ck_hz)
    start = frontend.ic_lines(spice.run(clk_word_deck(corner, f_ck_hz=f_ck_hz), folder, "clk_word_op"))
    spice.run(clk_word_deck(corner, start, f_ck_hz), folder, "clk_word")
    w = frontend.read_wave(folder / "clk_word.txt")
    for k in ("v(cki)", "v(clk_word)"):
        if k not in w:
            raise measure.MeasureError(f"the word clock run did not write {k}: {folder}")
    d = clk_word_from_wave(w["time"], w["v(cki)"], w["v(clk_word)"], spice.corner_vdd(corner), t_start, f_ck_hz)
    return {"clk_word_delay_s": d["delay_s"], "clk_word_delay_min_s": d["delay_min_s"],
            "clk_word_delay_max_s": d["delay_max_s"], "clk_word_fall_delay_s": d["fall_delay_s"],
            "clk_word_edges": d["edges"], "cpu_s": _child_cpu() - cpu0}


T_STOP_S = 20450e-12
"""The committed deck's transient stop, s (deck_at_rate keeps it in cki periods after T_CK0_S)."""
_TRAN_LINE = re.compile(r"^\.tran 1p (\d+)p 0 1p uic$", re.M)


def clock_source_lines(rate_gbps: float = RATE_GBPS) -> list[str]:
    """The deck's four clock sources at a rate (cki at half of it): PULSE sources from T_CK0_S with
    T_EDGE_CK_S edges, high half a period at their 50 % points; ckq and ckqb a quarter period
    later, ckib and ckqb the complements. At 8 Gb/s these are the committed deck's lines."""
    tck = 2e-9 / check_rate(rate_gbps)
    pw = tck / 2 - T_EDGE_CK_S
    edge = f"{T_EDGE_CK_S * 1e12:g}p {T_EDGE_CK_S * 1e12:g}p {pw * 1e12:.6g}p {tck * 1e12:.6g}p"
    i0, q0 = f"{T_CK0_S * 1e12:.2f}p", f"{(T_CK0_S + tck / 4) * 1e12:.2f}p"
    return [f"Vcki  si  0 PULSE(0 {{vdd}} {i0} {edge})",
            f"Vckib sib 0 PULSE({{vdd}} 0 {i0} {edge})",
            f"Vckq  sq  0 PULSE(0 {{vdd}} {q0} {edge})",
            f"Vckqb sqb 0 PULSE({{vdd}} 0 {q0} {edge})"]


def data_points(bits, rate_gbps: float = RATE_GBPS, invert: bool = False) -> list[tuple[float, float]]:
    """The data source's PWL points (s, V): bit i centred at T_BIT0_S + i UI, V_DATA's high for a 1
    (its low when invert: the inn leg), a T_EDGE_DATA_S ramp centred on each boundary between
    unequal bits, the first bit's level from 0 s."""
    ui = 1e-9 / check_rate(rate_gbps)
    b = np.asarray(bits, dtype=int)
    if b.ndim != 1 or b.size < 2 or not np.all((b == 0) | (b == 1)):
        raise ValueError("bits: need a 1-D array of at least 2 bits of 0 and 1")
    lv = [V_DATA[int(x) ^ int(invert)] for x in b]
    pts = [(0.0, lv[0])]
    for i in range(1, b.size):
        if b[i] != b[i - 1]:
            tb = T_BIT0_S + (i - 0.5) * ui
            pts += [(tb - T_EDGE_DATA_S / 2, lv[i - 1]), (tb + T_EDGE_DATA_S / 2, lv[i])]
    return pts


def _pwl_lines(head: str, pts) -> list[str]:
    """A PWL source line and its continuations, about 90 characters each."""
    words = [f"{t * 1e12:.2f}p {x:.4f}" for t, x in pts]
    lines, cur = [], f"{head} PWL("
    for w in words:
        if len(cur) > 90:
            lines.append(cur)
            cur = "+"
        cur += " " + w
    return lines + [cur + ")"]


def data_source_lines(rate_gbps: float = RATE_GBPS) -> list[str]:
    """The deck's two data sources (Vip on inp0, Vin on inn0) at a rate: BITS of PRBS7 (data_points)."""
    bits = prbs.prbs7(BITS)
    return (_pwl_lines("Vip inp0 0", data_points(bits, rate_gbps))
            + _pwl_lines("Vin inn0 0", data_points(bits, rate_gbps, invert=True)))


def _at(t_s: float, rate_gbps: float) -> float:
    """An instant of the committed deck (s) at another rate: as many cki periods after T_CK0_S."""
    return T_CK0_S + (t_s - T_CK0_S) * RATE_GBPS / rate_gbps


def deck_at_rate(text: str, rate_gbps: float) -> str:
    """The deck text (the committed datapath_prbs) with its data at rate_gbps and its clocks at half
    of it: the title line, the four clock sources (clock_source_lines), the two data sources
    (data_source_lines), the transient's stop and the currents' averaging window (_at: the same
    cki periods), and the clock-charge windows (around the first rising cki edge after 1 ns and
    the ckib edge half a period after it). The committed deck at 8 Gb/s. SpiceError when a line
    to rewrite is not found exactly once."""
    r = check_rate(rate_gbps)
    if r == RATE_GBPS:
        return text
    tck = 2e-9 / r
    lines = text.split("\n")
    out, found = [], {k: 0 for k in ("Vcki ", "Vckib ", "Vckq ", "Vckqb ", "Vip ", "Vin ")}
    clocks = dict(zip(("Vcki ", "Vckib ", "Vckq ", "Vckqb "), clock_source_lines(r)))
    data = data_source_lines(r)
    k_in = next(i for i, l in enumerate(data) if l.startswith("Vin "))
    data = {"Vip ": data[:k_in], "Vin ": data[k_in:]}
    skipping = False
    for i, line in enumerate(lines):
        if skipping and line.startswith("+"):
            continue
        skipping = False
        key = next((k for k in found if line.startswith(k)), None)
        if key is None:
            out.append(line)
            continue
        found[key] += 1
        if key in clocks:
            out.append(clocks[key])
        else:
            out += data[key]
            skipping = True
    bad = [k.strip() for k, n in found.items() if n != 1]
    if bad:
        raise spice.SpiceError(f"{DECK}: the sources {bad} are not each found once")
    text = "\n".join(out)
    title, _, body = text.partition("\n")
    text = (f"* datapath_prbs at {r:g} Gb/s, {r / 2:g} GHz quadrature clocks (skacq.datapath.deck_at_rate: "
            f"the 8 Gb/s deck's sources, stop and windows rewritten)\n{body}")
    t_ck = T_CK0_S + T_EDGE_CK_S / 2 + math.ceil(1e-9 / tck) * tck       # a rising cki edge after 1 ns
    swaps = [(".tran 1p 20450p 0 1p uic", f".tran 1p {_at(T_STOP_S, r) * 1e12:.0f}p 0 1p uic"),
             ("from=1190p to=1290p", f"from={(t_ck - 17.5e-12) * 1e12:.1f}p to={(t_ck + 82.5e-12) * 1e12:.1f}p"),
             ("from=1315p to=1415p", f"from={(t_ck + tck / 2 - 17.5e-12) * 1e12:.1f}p "
                                     f"to={(t_ck + tck / 2 + 82.5e-12) * 1e12:.1f}p"),
             ("from=2000p to=20350p", f"from={_at(2000e-12, r) * 1e12:.0f}p to={_at(20350e-12, r) * 1e12:.0f}p")]
    counts = {".tran 1p 20450p 0 1p uic": 1, "from=1190p to=1290p": 3, "from=1315p to=1415p": 2,
              "from=2000p to=20350p": 3}
    for old, new in swaps:
        if text.count(old) != counts[old]:
            raise spice.SpiceError(f"{DECK}: '{old}' found {text.count(old)} times, not {counts[old]}")
        text = text.replace(old, new)
    return text


def deck(corner: str, rshunt: float | None = None, stop_s: float | None = None,
         rate_gbps: float = RATE_GBPS) -> str:
    """The composed deck at corner and rate_gbps (deck_at_rate; the committed deck at 8 Gb/s); with
    `.option rshunt` and a shorter stop when asked."""
    text = deck_at_rate(DECK.read_text(), rate_gbps)
    if rshunt is not None:
        text = text.replace("\nVdd vdd 0 {vdd}\n", f"\n.option rshunt={rshunt:g}\nVdd vdd 0 {{vdd}}\n", 1)
    if stop_s is not None:
        if len(_TRAN_LINE.findall(text)) != 1:
            raise spice.SpiceError(f"{DECK}: no single line '.tran 1p ...p 0 1p uic' to shorten")
        text = _TRAN_LINE.sub(f".tran 1p {stop_s * 1e12:.0f}p 0 1p uic", text)
    return bench.compose(text, corner)


def main(argv=None) -> int:
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    p.add_argument("--rshunt", type=float, help="add .option rshunt=R (ohm) for a comparison run")
    p.add_argument("--stop", type=float, help="stop the transient at this time (s)")
    p.add_argument("--folder", type=Path)
    p.add_argument("--clk-word", action="store_true", help="measure the word clock's delay alone")
    p.add_argument("--rate", type=float, default=RATE_GBPS,
                   help=f"data rate, Gb/s ({RATE_MIN_GBPS:g} to {RATE_MAX_GBPS:g}; cki at half of it)")
    a = p.parse_args(argv)
    try:
        rate = check_rate(a.rate)
    except ValueError as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    tag = "" if rate == RATE_GBPS else f"_{rate:g}g"
    folder = a.folder or ROOT / "build" / "datapath" / (a.corner + tag)
    if a.clk_word:
        try:
            r = clk_word_delay(a.corner, folder / "clk_word", rate * 1e9 / 2)
        except (spice.SpiceError, measure.MeasureError, frontend.FrontEndError, OSError, KeyError) as err:
            print(f"error: {err}", file=sys.stderr)
            return 1
        for k in ("clk_word_delay", "clk_word_delay_min", "clk_word_delay_max", "clk_word_fall_delay"):
            print(f"{k}_ps = {r[k + '_s'] * 1e12:.3f}")
        print(f"clk_word_edges = {r['clk_word_edges']}")
        print(f"clk_word_cpu_s = {r['cpu_s']:.1f}")
        return 0
    try:
        log = spice.run(deck(a.corner, a.rshunt, a.stop, rate), folder, "datapath_prbs")
        vals = spice.values(log)
        fig = figures(spice.read_wrdata(folder / "datapath.txt"), spice.corner_vdd(a.corner), rate)
    except (spice.SpiceError, checker.CheckError, measure.MeasureError, OSError, KeyError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    for k, x in {"rate_gbps": rate, **vals, **fig}.items():
        print(f"{k} = {x:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
