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
  capture_low_max_v         hold, up to 1.6 ns after their window closed)
  word_change_min_ps,       the first and the last change of any output after each rising clk_word
  word_change_max_ps        edge (50 % crossings), over the compared words
  setup_<path>_ps,          the worst setup and hold slack of each path of PATHS (skacq.measure.
  hold_<path>_ps            setup_hold: data node's 50 % crossings around its clock's capturing
                            edges, after the start states)
  counter_delay_ps,         the counter's last change after the cki fall that closes a window, and
  counter_settled_ps        how long before the next rising cki edge it is settled
  sampler_clk_to_q_min_ps,  each sampler output's change after the latest rising edge of its clock
  sampler_clk_to_q_max_ps   (d0 cki, d1 ckib, e0 ckq, e1 ckqb)

Options --rshunt R (adds `.option rshunt=R`) and --stop T (a shorter transient, s) make the
comparison runs of doc/notes/datapath-operating-point.md. Exits non-zero when ngspice fails, a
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
"""Inner (dynamic) nodes of retime latches that the deck writes: each held for a word."""
CAPTURES = ["xd.c_data0", "xd.c_data2", "xd.c_data3", "xd.c_up2", "xd.c_up3"]
"""Capture nodes that the deck writes (c_data2, c_up2 in slot 0: the longest held, 1.6 ns)."""

PATHS = {
    # name: (data nodes, clock node, capturing edge: 'rise' or 'fall')
    "capture_d0_upe_dne": (["xd.d0s", "xd.upes", "xd.dnes"], ["xd.w0", "xd.w1", "xd.w6"], "fall"),
    "capture_d1_upo_dno": (["xd.d1f", "xd.upos", "xd.dnos"], ["xd.w0", "xd.w1", "xd.w6"], "fall"),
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


def _edges(t, v, vdd, direction):
    """Rising or falling 50 % crossings (s) of v after T_STARTUP."""
    if direction == "rise":
        return measure.crossings(t, v, vdd / 2, t_start=T_STARTUP, rising=True)
    return measure.crossings(t, -v, -vdd / 2, t_start=T_STARTUP, rising=True)


def figures(w: dict, vdd: float) -> dict:
    """The bench's figures (module doc) from the deck's wrdata waveforms w (read_wrdata's dict)."""
    t = w["time"]
    v = {k[2:-1] if k.startswith("v(") else k: x for k, x in w.items()}
    # the words read from T_STARTUP on: the two before it hold start states
    words, edges = measure.words_from_waveforms(t, [v[f"data{i}"] for i in range(16)], v["clk_word"], vdd,
                                                T_READ, t_start=T_STARTUP)
    res = checker.check(words, prbs.prbs7(BITS))
    reads = edges - T_READ
    hi, lo = measure.held_levels(t, [v[o] for o in OUTPUTS], reads, vdd)
    out = {"words_bit_errors": res.bit_errors, "words_bits_compared": res.bits_compared,
           "held_high_min_v": hi, "held_low_max_v": lo}
    # the dynamic nodes that remain: the retime latches' inner nodes at the same read instants,
    # and the capture nodes when p closes on them (the end of their hold)
    out["inner_high_min_v"], out["inner_low_max_v"] = measure.held_levels(t, [v[n] for n in INNER], reads, vdd)
    p_fall = _edges(t, v["xd.p"], vdd, "fall")
    out["capture_high_min_v"], out["capture_low_max_v"] = measure.held_levels(
        t, [v[n] for n in CAPTURES], p_fall, vdd)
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
        ck = np.sort(np.concatenate([_edges(t, v[c], vdd, direction) for c in clocks]))
        su, ho = zip(*(measure.setup_hold(ck, measure.crossings(t, v[d], vdd / 2)) for d in data))
        if np.all(np.isnan(su)) or np.all(np.isnan(ho)):
            raise measure.MeasureError(f"path {name}: no data change around its clock edges")
        out[f"setup_{name}_ps"] = 1e12 * float(np.nanmin(su))
        out[f"hold_{name}_ps"] = 1e12 * float(np.nanmin(ho))
    cq = []
    for q, ck in (("d0", "cki"), ("d1", "ckib"), ("e0", "ckq"), ("e1", "ckqb")):
        edges_q = _edges(t, v[ck], vdd, "rise")
        ch = measure.crossings(t, v[q], vdd / 2, t_start=T_STARTUP)
        i = np.searchsorted(edges_q, ch) - 1
        cq.append(ch[i >= 0] - edges_q[i[i >= 0]])
    cq = np.concatenate(cq)
    if cq.size == 0:
        raise measure.MeasureError("no sampler output changed after a clock edge")
    out["sampler_clk_to_q_min_ps"] = 1e12 * float(cq.min())
    out["sampler_clk_to_q_max_ps"] = 1e12 * float(cq.max())
    cki_fall = _edges(t, v["cki"], vdd, "fall")
    cki_rise = _edges(t, v["cki"], vdd, "rise")
    jx = np.sort(np.concatenate([measure.crossings(t, v[f"xd.jx{i}"], vdd / 2, t_start=T_STARTUP)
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


def deck(corner: str, rshunt: float | None = None, stop_s: float | None = None) -> str:
    """The composed deck at corner; with `.option rshunt` and a shorter stop when asked."""
    text = DECK.read_text()
    if rshunt is not None:
        text = text.replace("\nVdd vdd 0 {vdd}\n", f"\n.option rshunt={rshunt:g}\nVdd vdd 0 {{vdd}}\n", 1)
    if stop_s is not None:
        old = ".tran 1p 20450p 0 1p uic"
        if old not in text:
            raise spice.SpiceError(f"{DECK}: no line '{old}' to shorten")
        text = text.replace(old, f".tran 1p {stop_s * 1e12:.0f}p 0 1p uic")
    return bench.compose(text, corner)


def main(argv=None) -> int:
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    p.add_argument("--rshunt", type=float, help="add .option rshunt=R (ohm) for a comparison run")
    p.add_argument("--stop", type=float, help="stop the transient at this time (s)")
    p.add_argument("--folder", type=Path)
    p.add_argument("--clk-word", action="store_true", help="measure the word clock's delay alone")
    a = p.parse_args(argv)
    folder = a.folder or ROOT / "build" / "datapath" / a.corner
    if a.clk_word:
        try:
            r = clk_word_delay(a.corner, folder / "clk_word")
        except (spice.SpiceError, measure.MeasureError, frontend.FrontEndError, OSError, KeyError) as err:
            print(f"error: {err}", file=sys.stderr)
            return 1
        for k in ("clk_word_delay", "clk_word_delay_min", "clk_word_delay_max", "clk_word_fall_delay"):
            print(f"{k}_ps = {r[k + '_s'] * 1e12:.3f}")
        print(f"clk_word_edges = {r['clk_word_edges']}")
        print(f"clk_word_cpu_s = {r['cpu_s']:.1f}")
        return 0
    try:
        log = spice.run(deck(a.corner, a.rshunt, a.stop), folder, "datapath_prbs")
        vals = spice.values(log)
        fig = figures(spice.read_wrdata(folder / "datapath.txt"), spice.corner_vdd(a.corner))
    except (spice.SpiceError, checker.CheckError, measure.MeasureError, OSError, KeyError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    for k, x in {**vals, **fig}.items():
        print(f"{k} = {x:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
