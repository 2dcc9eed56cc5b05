"""The frequency detector's block measurements for the link model, on transistors at a corner.

Two functions, each running its own ngspice decks in subfolders of the folder it is given:

    windows(corner, folder[, tck_s])         fd_faster's windows, fd_slower's enclosure, the flag
                                             pulse widths and fd_sw's capture of a flag into a word,
                                             with a search of its word boundary to 0.005 ps that
                                             reads every pulse it puts (32 decks, about 270 CPU s
                                             at tt alone, two runs side by side, about 3 min;
                                             doc/notes/ci-time.md); tck_s, the bench clocks' period
                                             (TCK_S, 4 GHz, the model's, unless given: the
                                             continuous-rate mode's checks, skacq.rateblocks)
    flag_rates(corner, folder, offsets_pct[, sweep_s, rate_gbps])
                                             flag counts over a sweep of the clock's frequency with
                                             the channel's data (front end, din_buf, both halves,
                                             fd_sw), and din's lone bits (214 CPU s at tt at
                                             8 Gb/s, 402 at 4 Gb/s: doc/notes/fd-rates-4g.md);
                                             rate_gbps, the data rate (8 Gb/s unless given, 4 to
                                             8: the continuous-rate mode's), the clock swept
                                             around its half

and dead_zone_edge_pct(lone_bit_min_s, window_s), the offset below which fd_faster can flag no up.
`python3 -m skacq.fdmeas --corner tt [--rates] [--rate-gbps R] [--lone-bit] [--at temp=0]` prints
their figures as `name = number` lines (seconds as ps, rates per ns), at the corner that signoff set
when --corner is not given; --rate-gbps runs the windows under the clock of that rate (half the rate)
and the rates run with the data at that rate (8 Gb/s unless given); --lone-bit adds the front end's
pulse run (the narrowest lone bit that fd_faster takes, skacq.frontend.pulse_response, at 8 Gb/s
only) and the dead zone against it; --at sets a point of the corner as signoff's --at does
(skacq.fdseeds.set_point: the corner's header with its .temp or .param changed).

Conventions (spice/fd_faster.sp, fd_slower.sp, fd_sw.sp): every time is taken at vdd/2 at the
cells' pins and interpolated between ngspice's points. An offset x (%) means the data faster than
the clock by x: the clock at 4 GHz / (1 + x / 100), the data at 8 Gb/s (at another rate R of the
rates run: the clock at R / 2 / (1 + x / 100), the data at R). fd_faster's window decks take the
slice's clock path: the eight ring phases as bench sines 45 degrees apart behind
frontend.RING_R_OHM into the four clk_buf and the two clk_mix of rx_slice (fdf_clock_lines), each
clk_buf clock loaded with the slice's load of it, placed by a first clock-only run
(fdf_clock_delay) so that cki rises through vdd/2 at FDF_T0_S + k T; fd_faster's ends take ckeb
and ckqeb, which no bench source can stand for. In fd_slower's window decks and the capture decks
every clock, din, dinb, clk_word, fd_en and bench flag is a PWL or PULSE source
with linear 20 ps (0-100 %) edges behind R_SRC_OHM (5 ps for the shortest-pulse searches), the halves' rst is held low, their outputs are
loaded with fd_sw's input gates (sw_input_load) and fd_up, fd_dn with LOGIC_LOAD_F each (the
logic's input); din and dinb are PWL sources in both window decks. In the rates run the clocks
come from four clk_buf and two clk_mix on eight bench ring phases (frontend.front_end_lines with
mix) and din, dinb from din_buf.
"""
from __future__ import annotations

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ROOT, measure, spice

TCK_S = 250e-12
"""Period of the 4 GHz half-rate clock, s."""
UI_S = 125e-12
"""Bit time at 8 Gb/s, s."""
TW_S = 2e-9
"""Period of clk_word (cki / 8, 500 MHz), s."""
CKI_PER_WORD = 8
"""cki periods a word: clk_word is cki / 8 at every rate."""
R_SRC_OHM = 500.0
"""Source resistance of every bench source (clocks, din, dinb, clk_word, fd_en, bench flags), ohm."""
T_RAMP_S = 20e-12
"""0-100 % ramp of every bench edge (16 ps 10-90 %), s."""
LOGIC_LOAD_F = 2e-15
"""Load on fd_up and on fd_dn (the logic's input), F."""
MAX_STEP_S = 2e-12
"""Largest time step of the window and capture decks, s (doc/notes/fd-window-benches.md)."""
T_READ_S = 50e-12
"""The logic reads fd_up and fd_dn this long before each rising edge of clk_word, s."""
ITERATIONS = 6
"""Bisection steps of every search in windows(): the bracket shrinks by 2**6 = 64."""
MAX_WORKERS = 2
"""ngspice runs side by side at most (one thread each)."""


class FdMeasError(RuntimeError):
    """A measurement that can't be made: a failed run, a missing or garbled waveform, a search
    whose threshold is not inside its range, a flag lost or counted twice."""


def _cpu() -> float:
    """CPU seconds (user + system) of the simulations this process has waited for."""
    return spice.child_cpu_s()


# --------------------------------------------------------------------------------------------
# Waveform measurements (pure functions, tested on synthetic waveforms)


def _wave(t, v, name: str = "signal") -> tuple[np.ndarray, np.ndarray]:
    return measure.waveform(t, v, name, FdMeasError)


def edges(t, v, level: float, rising: bool) -> np.ndarray:
    """Times (s) where v crosses level rising (a step from below to at or above) or falling (from at
    or above to below), by linear interpolation; FdMeasError on garbled input."""
    t, v = _wave(t, v)
    if not np.isfinite(level):
        raise FdMeasError(f"level must be finite, got {level!r}")
    x, lv = (v, level) if rising else (-v, -level)
    below = x < lv if rising else x <= lv
    i = np.flatnonzero(below[:-1] & ~below[1:])
    return t[i] + (lv - x[i]) * (t[i + 1] - t[i]) / (x[i + 1] - x[i])


def pulses(t, v, level: float, t_start: float | None = None, t_stop: float | None = None):
    """High pulses of v through level: (rises, falls) arrays (s) of the pulses that rise inside
    [t_start, t_stop) and fall before the waveform ends (a pulse still high at the end is left
    out; one already high at t_start is left out too)."""
    t, v = _wave(t, v)
    r = edges(t, v, level, True)
    f = edges(t, v, level, False)
    lo = t[0] if t_start is None else t_start
    hi = t[-1] if t_stop is None else t_stop
    rises, falls = [], []
    for tr in r[(r >= lo) & (r < hi)]:
        nxt = f[f > tr]
        if nxt.size:
            rises.append(tr)
            falls.append(nxt[0])
    return np.array(rises), np.array(falls)


def first_rise(t, v, level: float, t0: float, t1: float) -> float | None:
    """The first rising crossing (s) of level inside [t0, t1), or None."""
    r = edges(t, v, level, True)
    r = r[(r >= t0) & (r < t1)]
    return float(r[0]) if r.size else None


def high_within(t, v, level: float, t0: float, t1: float) -> bool:
    """True when v rises through level inside [t0, t1) or is above it at t0."""
    t, v = _wave(t, v)
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise FdMeasError(f"span [{t0:.6g}, {t1:.6g}] s is empty or outside the waveform")
    return bool(np.interp(t0, t, v) > level or first_rise(t, v, level, t0, t1) is not None)


def reads(t, v, clk, level: float, t_read_s: float = T_READ_S, t_start: float = 0.0):
    """Levels of v (1 above level, else 0) read t_read_s before each rising crossing of clk after
    t_start (after it when t_read_s < 0): (bits, edge_times). A read outside the waveform or within
    20 % of level of it fails."""
    t, v = _wave(t, v, "flag")
    _, c = _wave(t, clk, "clk_word")
    e = edges(t, c, level, True)
    e = e[e >= t_start]
    if e.size == 0:
        raise FdMeasError("clk_word has no rising edge")
    tr = e - t_read_s
    if tr[0] < t[0] or tr[-1] > t[-1]:
        raise FdMeasError("a read instant lies outside the waveform")
    x = np.interp(tr, t, v)
    bad = np.abs(x - level) < 0.2 * level
    if np.any(bad):
        k = int(np.argmax(bad))
        raise FdMeasError(f"flag unresolved at the read {tr[k]:.6g} s ({x[k]:.3g} V)")
    return (x > level).astype(int), e


# --------------------------------------------------------------------------------------------
# Bisection


@dataclass
class Bisection:
    """Search for the threshold of a test that flags at one end of a range and not at the other.

    flags_at: a value where the test is expected to flag; quiet_at: one where it is expected not
    to. Each step tests the middle (next()) and record(x, flagged) moves the matching end there.
    threshold() is the middle of the last bracket; it fails when one kind of result was never
    seen (the threshold lies outside the range, or the circuit never or always flags), so a
    search never returns an untested end.
    """
    name: str
    flags_at: float
    quiet_at: float
    seen_flag: bool = False
    seen_quiet: bool = False
    steps: int = 0

    def next(self) -> float:
        return 0.5 * (self.flags_at + self.quiet_at)

    def record(self, x: float, flagged: bool) -> None:
        lo, hi = sorted((self.flags_at, self.quiet_at))
        if not lo < x < hi:
            raise FdMeasError(f"{self.name}: {x!r} is outside the bracket [{lo!r}, {hi!r}]")
        if flagged:
            self.flags_at, self.seen_flag = x, True
        else:
            self.quiet_at, self.seen_quiet = x, True
        self.steps += 1

    def threshold(self) -> float:
        if not (self.seen_flag and self.seen_quiet):
            what = "never flagged" if not self.seen_flag else "always flagged"
            raise FdMeasError(f"{self.name}: {what} in {self.steps} steps: the threshold is not inside "
                              f"the searched range")
        return 0.5 * (self.flags_at + self.quiet_at)

    def resolution(self) -> float:
        return abs(self.flags_at - self.quiet_at)


# --------------------------------------------------------------------------------------------
# Bench sources


def pwl_source(name: str, node: str, level0: int, changes, r_ohm: float = R_SRC_OHM,
               ramp_s: float = T_RAMP_S) -> list[str]:
    """A bench PWL source behind r_ohm: level0 (0 or 1, times {vdd}) at t = 0, then a linear ramp of
    ramp_s centred on each (t_mid, level) of changes (times in s, increasing)."""
    pts = [(0.0, level0)]
    lv = level0
    last = 0.0
    for tm, new in changes:
        if new == lv:
            continue
        a, b = tm - ramp_s / 2, tm + ramp_s / 2
        if a <= last:
            raise FdMeasError(f"{name}: edges at {tm:.6g} s overlap the one before")
        pts += [(a, lv), (b, new)]
        lv, last = new, b
    words = [f"{t * 1e12:.4f}p {'{vdd}' if v else '0'}" for t, v in pts]
    out, line = [], f"V{name} s_{name} 0 pwl("
    for w in words:
        if len(line) > 100:
            out.append(line)
            line = "+ "
        line += w + " "
    out.append(line.rstrip() + ")")
    out.append(f"R{name} s_{name} {node} {r_ohm:g}")
    return out


def pulse_source(name: str, node: str, t_rise: float, period: float, high: float,
                 r_ohm: float = R_SRC_OHM) -> list[str]:
    """A bench clock: 0 at t = 0, rising through {vdd}/2 at t_rise + k period, high for `high` between
    the 50 % points, linear T_RAMP_S edges, behind r_ohm."""
    td = t_rise - T_RAMP_S / 2
    if td < 0:
        raise FdMeasError(f"{name}: first edge at {t_rise:.6g} s is too early for its ramp")
    return [f"V{name} s_{name} 0 pulse(0 {{vdd}} {td * 1e12:.4f}p {T_RAMP_S * 1e12:g}p {T_RAMP_S * 1e12:g}p "
            f"{(high - T_RAMP_S) * 1e12:.4f}p {period * 1e12:.4f}p)",
            f"R{name} s_{name} {node} {r_ohm:g}"]


def clock_sources(t_cki: float, suffix: str = "", tck_s: float = TCK_S) -> list[str]:
    """Bench quadrature clocks of period tck_s (TCK_S: 4 GHz): cki rising at t_cki + k tck_s, ckq a
    quarter period later, ckib and ckqb their complements (rising half a period later), each high
    for half the period; nets cki{suffix} ... ."""
    tck_s = check_period(tck_s)
    out = []
    for nm, dt in (("cki", 0.0), ("ckq", tck_s / 4), ("ckib", tck_s / 2), ("ckqb", 3 * tck_s / 4)):
        out += pulse_source(f"{nm}{suffix}", f"{nm}{suffix}", t_cki + dt, tck_s, tck_s / 2)
    return out


TCK_MIN_S, TCK_MAX_S = 240e-12, 520e-12
"""The clock periods that the window decks take, s: the continuous-rate mode's 250 ps (8 Gb/s) to
500 ps (4 Gb/s), a little either side."""


def check_period(tck_s: float) -> float:
    """tck_s as a float; FdMeasError unless it is a finite period within TCK_MIN_S .. TCK_MAX_S."""
    try:
        t = float(tck_s)
    except (TypeError, ValueError):
        raise FdMeasError(f"the clock period must be a number of seconds, got {tck_s!r}") from None
    if not (math.isfinite(t) and TCK_MIN_S <= t <= TCK_MAX_S):
        raise FdMeasError(f"clock period {tck_s!r} s is outside {TCK_MIN_S * 1e12:g} to {TCK_MAX_S * 1e12:g} ps")
    return t


def sw_input_load(node: str, fins: int, tag: str) -> list[str]:
    """fd_sw's input gates on a halves' output, as bench inverters of 1 + 1 fins each: `fins` fins of
    gate in all (up: 8 fins, the SW latch's set pair and the input inverter; dn: 4, one input of
    the mask's NAND)."""
    out = [f"* fd_sw's input gates on {node}: {fins} fins"]
    for k in range(fins // 2):
        out += [f"NL{tag}{k}p ld{tag}{k} {node} vdd vdd pmos_lvt nfin=1 l=20n {spice.junction(1)}",
                f"NL{tag}{k}n ld{tag}{k} {node} 0 0 nmos_lvt nfin=1 l=20n {spice.junction(1)}",
                f"Cw_ld{tag}{k} ld{tag}{k} 0 {{cwire*cap_scale}}"]
    return out


UP_LOAD_FINS = 8
DN_LOAD_FINS = 4


def _deck(title: str, corner: str | None, cells, body: list[str], t_stop: float, wave: str,
          vectors: list[str], uic: bool = False) -> str:
    return "\n".join([title, spice.header(corner), spice.netlist_lines(cells),
                      "Vdd vdd 0 {vdd}", *body, ".control", "set wr_singlescale", "set wr_vecnames",
                      f"tran {MAX_STEP_S / 4 * 1e12:g}p {t_stop * 1e12:.3f}p 0 {MAX_STEP_S * 1e12:g}p"
                      + (" uic" if uic else ""),
                      f"wrdata {wave} " + " ".join(f"v({v})" for v in vectors),
                      "echo skacq_run_complete", ".endc", ".end", ""])


def _run(deck: str, folder: Path, name: str, wave: str) -> dict[str, np.ndarray]:
    try:
        spice.run(deck, folder, name)
        return spice.read_wrdata(Path(folder) / wave)
    except spice.SpiceError as e:
        raise FdMeasError(str(e)) from e


def _v(w: dict, node: str) -> np.ndarray:
    key = f"v({node})"
    if key not in w:
        raise FdMeasError(f"waveform lacks {key}")
    return w[key]


# --------------------------------------------------------------------------------------------
# fd_sw: how a flag pulse is read into a word

CAP_EN_S = 100e-12
"""fd_en rises here in the capture decks, s (every fd_sw starts cleared: requests, acknowledges,
registers 0)."""
CAP_E0_S = 350e-12
"""First rising edge of clk_word in the search decks (50 % point of the bench source), s."""
CAP_HIGH_S = 175e-12
"""clk_word's high time in the search decks, s, but after the edges that a boundary test's pulse
sits at (CAP_HOLD_S)."""
CAP_LOW_S = 125e-12
"""clk_word's low time in the search decks, s."""
CAP_WORD_S = CAP_HIGH_S + CAP_LOW_S
"""clk_word's period in the search decks but after a boundary test's edge, s. Shorter than the
slice's 2 ns words; what the slice has and a short word would not is the time that a slow
decision of fd_sw (whether a request was sampled at an edge) has to resolve before the falling
edge registers it: 1 ns in the slice, CAP_HOLD_S here, against about 100 ps that the decision
takes at ss 100 C when it is not slow (doc/notes/fd-sw-hole-search.md)."""
CAP_HOLD_S = 300e-12
"""High time of clk_word after the edges of the boundary tests (CAP_TESTS), s."""
CAP_READ_S = -60e-12
"""The search decks read fd_up and fd_dn 60 ps after each rising edge of clk_word (reads with
t_read_s = CAP_READ_S), where they hold the word registered at the falling edge before: the short
words leave fd_sw's registers too little time to settle by 50 ps before the edge at ss 100 C
(the read check at 500 MHz reads, as the logic does, 50 ps before it)."""
CAP_EDGES = 9
"""Rising edges of clk_word in a boundary deck (E0 .. E8)."""
SIDE_EDGES = 10
"""Rising edges of clk_word in a side deck (E0 .. E9)."""
CAP_TESTS = (("dn", "rise", 0), ("dn", "fall", 2), ("up", "rise", 4), ("up", "fall", 6))
"""The boundary tests of each search instance: (flag, the request's change, edge m of the pulse).
A pulse at E_m + tau is read at E_m+1 (the word before the edge, -1) or at E_m+2 (the word from
the edge, 0), CAP_READ_S after those edges. dn first: up sets SW, which masks dn from then on."""
CAP_CASES = tuple((f, d) for f, d, _ in CAP_TESTS)
CAP_RANGE_S = (-75e-12, 5e-12)
"""Start of the boundary searches: (a tau read in the word before, one read in the word from
the edge), pulse start after the clk_word edge, s."""
CAP_STEP_S = 0.005e-12
"""The searches stop once each case's bracket (a tau read in the word before to one read in the
word from the edge) is no wider than this, s: the finest step of the search."""
CAP_MAX_ROUNDS = 16
CAP_PULSE_S = 80e-12
"""Width of the boundary tests' pulses (50 % to 50 %), s: shorter than any flag of the halves
(99 ps, up at ss), and long enough that the request register's slave has switched before the flag
falls; with 40 ps pulses at ss 100 C the request fell slowly and the boundary came 5 ps earlier
than with 60, 80 or 250 ps pulses (doc/notes/fd-sw-hole-search.md)."""
MERGE_PULSE_S = 60e-12
"""Width of the merge searches' two pulses, s (the first ends 40 ps before the edge)."""
LONG_PULSE_S = 250e-12
"""Width of the long bench flag pulses of the read check, s: longer than any flag of the halves."""
WIDTH_AT_S = 100e-12
"""The shortest-pulse searches put their pulse this long after a clk_word edge (word 0), s."""
WIDTH_RANGE_S = (40e-12, 5e-12)
"""Search range of the shortest flag pulse that is caught: (flags_at, quiet_at), s."""
WIDTH_RAMP_S = 5e-12
"""0-100 % ramp of the width searches' pulses, s (short pulses need short ramps)."""
MERGE_FIRST_S = -100e-12
"""The merge searches' first pulse starts this long after (before) the clk_word edge, s: it is
waiting to be read at that edge."""
MERGE_RANGE_S = (-10e-12, 130e-12)
"""Search range of the merge boundary: (merged into the word before, read in the word from the
edge), the second pulse's start after the edge, s."""
MERGE_TESTS = (("dn", "merge", 1), ("dn", "width", 3), ("up", "merge", 5), ("up", "width", 7))
"""The tests of the search decks' last instance: (flag, kind, edge m)."""
SW_ITERATIONS = 5
"""Bisection steps of the shortest-pulse and merge searches (the brackets shrink by 2**5 = 32)."""
READ_E0_S = 300e-12
"""First rising edge of clk_word in the read check, s."""
READ_SIDE_S = 5e-12
"""The read check puts its pulses this far either side of the boundaries found, s."""


def _sw_instance(k: str, up_changes, dn_changes, clk, tw_s: float = TW_S) -> list[str]:
    """One fd_sw with its own bench sources: fd_en (rising at CAP_EN_S), clk_word (clk: a float e0 for
    rising edges at e0 + n tw_s, high for half of it, or a list of (t, level) changes), up, dn
    (lists of (t, level), or (list, ramp) for a ramp other than T_RAMP_S)."""
    out = [f"* fd_sw instance {k}"]
    out += pwl_source(f"en_{k}", f"en_{k}", 0, [(CAP_EN_S, 1)])
    if isinstance(clk, (int, float)):
        out += pulse_source(f"ck_{k}", f"ck_{k}", clk, tw_s, tw_s / 2)
    else:
        out += pwl_source(f"ck_{k}", f"ck_{k}", 0, clk)
    for pin, ch in (("up", up_changes), ("dn", dn_changes)):
        if isinstance(ch, tuple):
            out += pwl_source(f"{pin}_{k}", f"{pin}_{k}", 0, ch[0], ramp_s=ch[1])
        else:
            out += pwl_source(f"{pin}_{k}", f"{pin}_{k}", 0, ch)
    out += [f"X{k} up_{k} dn_{k} en_{k} ck_{k} fu_{k} fdn_{k} rst_{k} vdd 0 fd_sw",
            f"Cfu_{k} fu_{k} 0 {{{LOGIC_LOAD_F:g}*cap_scale}}", f"Cfd_{k} fdn_{k} 0 {{{LOGIC_LOAD_F:g}*cap_scale}}",
            f"Crst_{k} rst_{k} 0 {{{LOGIC_LOAD_F:g}*cap_scale}}   $ the halves' rst gates (static here)"]
    return out


def _pulse(t0: float, w: float):
    return [(t0, 1), (t0 + w, 0)]


def cap_edges(hold=(), n_edges: int = CAP_EDGES) -> list[float]:
    """Rising edges E_0 .. E_(n_edges-1) of clk_word in a search deck (50 % points of the bench
    source), s: from CAP_E0_S, each a high time (CAP_HOLD_S after an edge in hold, CAP_HIGH_S after
    the others) and CAP_LOW_S after the one before."""
    e = [CAP_E0_S]
    for n in range(n_edges - 1):
        e.append(e[-1] + (CAP_HOLD_S if n in hold else CAP_HIGH_S) + CAP_LOW_S)
    return e


def cap_clock(hold=(), n_edges: int = CAP_EDGES) -> list[tuple[float, int]]:
    """clk_word's changes in a search deck: rising at cap_edges(hold, n_edges), high for CAP_HOLD_S
    after an edge in hold and for CAP_HIGH_S after the others."""
    return [c for n, e in enumerate(cap_edges(hold, n_edges))
            for c in ((e, 1), (e + (CAP_HOLD_S if n in hold else CAP_HIGH_S), 0))]


BOUNDARY_HOLD = tuple(m for _, _, m in CAP_TESTS)
"""The edges of the boundary decks that stay high for CAP_HOLD_S."""


def search_deck(corner: str | None, rows, extra: dict | None = None) -> str:
    """A deck of the capture searches. With rows (boundary_search): an fd_sw for each row (a dict of
    tau (s) for each case of CAP_CASES: a CAP_PULSE_S pulse at E_m + tau, m as CAP_TESTS gives),
    clk_word as cap_clock(BOUNDARY_HOLD). With extra and no rows (side_search: a dict of MERGE_TESTS'
    values, a width (s) for 'width', the second pulse's tau (s) for 'merge'): one fd_sw 'w' with
    the shortest-pulse and merge tests, clk_word as cap_clock()."""
    if bool(rows) == (extra is not None):
        raise FdMeasError("a search deck takes rows (the boundary tests) or extra (the side tests)")
    body = []
    hold, n_edges = (BOUNDARY_HOLD, CAP_EDGES) if rows else ((), SIDE_EDGES)
    e = cap_edges(hold, n_edges)
    for j, taus in enumerate(rows):
        ch = {"up": [], "dn": []}
        for flag, d, m in CAP_TESTS:
            ch[flag] += _pulse(e[m] + taus[(flag, d)], CAP_PULSE_S)
        body += _sw_instance(f"c{j}", ch["up"], ch["dn"], cap_clock(hold, n_edges))
    if extra is not None:
        ch = {"up": [], "dn": []}
        for flag, kind, m in MERGE_TESTS:
            if kind == "width":
                ch[flag] += _pulse(e[m] + WIDTH_AT_S, extra[(flag, kind)])
            else:
                ch[flag] += _pulse(e[m] + MERGE_FIRST_S, MERGE_PULSE_S) + _pulse(e[m] + extra[(flag, kind)], MERGE_PULSE_S)
        body += _sw_instance("w", (ch["up"], WIDTH_RAMP_S), (ch["dn"], WIDTH_RAMP_S), cap_clock((), n_edges))
    names = [f"c{j}" for j in range(len(rows))] + (["w"] if extra is not None else [])
    vec = [f"{v}_{k}" for k in names for v in ("ck", "up", "dn", "fu", "fdn")]
    stop = e[-1] - CAP_READ_S + 20e-12
    return _deck(f"fd_sw capture search at {corner or spice.corner_name()}", corner, ["fd_sw"], body, stop,
                 "search.dat", vec, uic=True)


def word_of_reads(r_before: int, r_from: int) -> int | None:
    """The word a flag pulse was read in, from the reads of the word before the edge and of the
    word from it (a pulse at E_m + tau: the reads at E_m+1 and at E_m+2 in a search deck, before
    them at 500 MHz): -1 (the word before the edge), 0 (the word from it), None (in neither: lost)
    or 2 (in both)."""
    return {(1, 0): -1, (0, 1): 0, (0, 0): None, (1, 1): 2}[(int(r_before), int(r_from))]


def instance_reads(w: dict, k: str, vdd: float, tests, n_edges: int = CAP_EDGES) -> list[tuple[str, str, float, float, int | None]]:
    """Instance k of a search deck: for each (flag, kind, m) of tests, (flag, kind, start of its last
    pulse after E_m (s, vdd/2 at the pins), width (s), word_of_reads). Every read of fd_up (fd_dn)
    that no test of that flag explains must be 0, and the flag's pulses must be those the tests put
    there; FdMeasError otherwise."""
    t = w["time"]
    lv = vdd / 2
    ck = edges(t, _v(w, f"ck_{k}"), lv, True)
    if ck.size != n_edges:
        raise FdMeasError(f"instance {k}: {ck.size} clk_word edges, not {n_edges}")
    out = []
    for flag, pin in (("up", "fu"), ("dn", "fdn")):
        bits, _ = reads(t, _v(w, f"{pin}_{k}"), _v(w, f"ck_{k}"), lv, t_read_s=CAP_READ_S, t_start=ck[0] - 1e-12)
        mine = [(kind, m) for f, kind, m in tests if f == flag]
        r, f = pulses(t, _v(w, f"{flag}_{k}"), lv)
        want = sum(2 if kind == "merge" else 1 for kind, _ in mine)
        if r.size != want:
            raise FdMeasError(f"instance {k}: {r.size} {flag} pulses, not {want}")
        explained = set()
        for kind, m in mine:
            after = r[(r > ck[m] - 0.5 * CAP_WORD_S) & (r < ck[m] + 0.5 * CAP_WORD_S)]
            if after.size == 0:
                raise FdMeasError(f"instance {k}: no {flag} pulse near edge {m}")
            i = int(np.flatnonzero(r == after[-1])[0])
            out.append((flag, kind, float(r[i] - ck[m]), float(f[i] - r[i]), word_of_reads(bits[m + 1], bits[m + 2])))
            explained |= {m + 1, m + 2}
        stray = [n for n, b in enumerate(bits) if b and n not in explained]
        if stray:
            raise FdMeasError(f"instance {k}: fd_{flag} read high before edge(s) {stray}, where no pulse can be")
    return out


CAP_MIXED_S = 0.1e-12
"""Pulses this close to each other may be read in either order of the two words (a -1 after a 0):
ngspice's time steps move the point at which a decision resolves either way by a few hundredths of
a ps. A word that changes more than once over a longer span fails, s."""


def refine(name: str, points, mixed_s: float = CAP_MIXED_S) -> tuple[float, float]:
    """The span over which the word changes, from every (tau, word) tested so far (any order):
    (the earliest tau read in the word from the edge, the latest read in the word before), so
    lo > hi when the words are in order. Fails (FdMeasError) when a pulse was read in no word or in
    two, when one of the two words never came, or when the word changes back and forth over more
    than mixed_s (a word from the edge before one read in the word before, further apart)."""
    pts = sorted((float(x), w) for x, w in points)
    for x, w in pts:
        if w is None:
            raise FdMeasError(f"{name}: a pulse {x * 1e12:.4f} ps after the edge was read in no word")
        if w == 2:
            raise FdMeasError(f"{name}: a pulse {x * 1e12:.4f} ps after the edge was read in two words")
        if w not in (-1, 0):
            raise FdMeasError(f"{name}: word {w!r} for the pulse at {x * 1e12:.4f} ps")
    before = [x for x, w in pts if w == -1]
    after = [x for x, w in pts if w == 0]
    if not before or not after:
        raise FdMeasError(f"{name}: every pulse was read in the word {'from' if not before else 'before'} "
                          f"the edge: the boundary is not inside the searched range")
    first0, last1 = min(after), max(before)
    if last1 - first0 > mixed_s:
        raise FdMeasError(f"{name}: the word changes back and forth over {(last1 - first0) * 1e12:.4f} ps "
                          f"(from {first0 * 1e12:.4f} to {last1 * 1e12:.4f} ps), more than {mixed_s * 1e12:g} ps")
    return first0, last1


def boundary_search(corner: str | None, folder: Path) -> dict:
    """fd_sw's word boundary for each case of CAP_CASES, by a search that reads every pulse it puts
    (see windows() for the figures): one fd_sw a round, each case's pulse at the middle of its
    bracket, from CAP_RANGE_S (its ends taken as read in the word before and in the word from the
    edge) until every bracket is CAP_STEP_S or less. Every pulse of every round must be read in
    exactly one word, and the words must change once (refine); at the end each case must have had
    pulses read in both words, so a boundary outside CAP_RANGE_S fails. (Until 8824225 the first
    round put three pulses a case over the range, each in its own fd_sw, its ends among
    them: three fd_sw cost about 3.5 rounds of one and gave the bracket that the first middle pulse
    gives; doc/notes/ci-time.md.)"""
    folder = Path(folder)
    vdd = spice.corner_vdd(corner)
    names = {c: f"sw boundary, {c[0]}, request {c[1]}" for c in CAP_CASES}
    lo_hi = {c: list(CAP_RANGE_S) for c in CAP_CASES}           # (a tau read -1, a tau read 0)
    seen = {c: [] for c in CAP_CASES}
    corr = {c: [] for c in CAP_CASES}
    table, rounds = [], 0
    while True:
        offs = {c: 0.5 * (lo_hi[c][0] + lo_hi[c][1]) for c in CAP_CASES}
        step = max(0.5 * abs(lo_hi[c][1] - lo_hi[c][0]) for c in CAP_CASES)
        rows = [dict(offs)]
        w = _run(search_deck(corner, rows), folder / f"round{rounds}", "search", "search.dat")
        for flag, d, tau, _, word in instance_reads(w, "c0", vdd, CAP_TESTS):
            c = (flag, d)
            seen[c].append((offs[c], word))
            corr[c].append(tau - offs[c])
            table.append((flag, d, tau, word))
        for c in CAP_CASES:
            # the range's ends stand in for the word before and the word from the edge until a
            # pulse of each has been read
            refine(names[c], seen[c] + [(CAP_RANGE_S[0], -1), (CAP_RANGE_S[1], 0)])
            x, wd = seen[c][-1]
            lo_hi[c][0 if wd == -1 else 1] = x
        rounds += 1
        if all(abs(lo_hi[c][1] - lo_hi[c][0]) <= CAP_STEP_S for c in CAP_CASES):
            break
        if rounds >= CAP_MAX_ROUNDS:
            raise FdMeasError(f"sw boundary: not within {CAP_STEP_S * 1e12:g} ps after {rounds} rounds")
    bnd = {c: 0.5 * (lo_hi[c][0] + lo_hi[c][1]) + float(np.mean(corr[c])) for c in CAP_CASES}
    out = {f"sw_boundary_{f}_{d}_s": bnd[(f, d)] for f, d in CAP_CASES}
    out["sw_boundary_rise_s"] = 0.5 * (bnd[("up", "rise")] + bnd[("dn", "rise")])
    out["sw_boundary_fall_s"] = 0.5 * (bnd[("up", "fall")] + bnd[("dn", "fall")])
    out["sw_resolution_s"] = max(abs(lo_hi[c][1] - lo_hi[c][0]) for c in CAP_CASES)
    out["sw_finest_step_s"] = step
    spans = [refine(names[c], seen[c]) for c in CAP_CASES]
    out["sw_mixed_s"] = max(max(0.0, last1 - first0) for first0, last1 in spans)
    out["sw_search_pulses"] = int(sum(len(v) for v in seen.values()))
    out["sw_search_rounds"] = rounds
    out["_table"] = table
    return out


def side_search(corner: str | None, folder: Path, iterations: int = SW_ITERATIONS) -> dict:
    """The shortest up and dn pulses that fd_sw reads, and the merge boundaries (see windows()): four
    bisections of `iterations` steps, one fd_sw a step (MERGE_TESTS)."""
    folder = Path(folder)
    vdd = spice.corner_vdd(corner)
    ex = {("dn", "width"): Bisection("sw shortest dn", *WIDTH_RANGE_S),
          ("up", "width"): Bisection("sw shortest up", *WIDTH_RANGE_S),
          ("dn", "merge"): Bisection("sw merge boundary, dn", *MERGE_RANGE_S),
          ("up", "merge"): Bisection("sw merge boundary, up", *MERGE_RANGE_S)}
    corr, table = {}, []
    for it in range(iterations):
        x = {k: b.next() for k, b in ex.items()}
        w = _run(search_deck(corner, [], x), folder / f"step{it}", "search", "search.dat")
        for flag, kind, tau, wid, word in instance_reads(w, "w", vdd, MERGE_TESTS, SIDE_EDGES):
            b = ex[(flag, kind)]
            what = f"{b.name}: a {flag} pulse {tau * 1e12:.2f} ps after the edge, {wid * 1e12:.1f} ps wide,"
            if kind == "width":
                if word in (-1, 2):
                    raise FdMeasError(f"{what} was read in {'two words' if word == 2 else 'the word before'}")
                corr[(flag, kind)] = wid - x[(flag, kind)]
                b.record(x[(flag, kind)], word == 0)
            else:
                if word in (None, 0):
                    raise FdMeasError(f"{what} after one waiting to be read: the first was lost")
                corr[(flag, kind)] = tau - x[(flag, kind)]
                b.record(x[(flag, kind)], word == -1)        # -1: merged; 2: read in the word from the edge
                table.append((flag, "merge", tau, -1 if word == -1 else 0))
    out = {f"sw_min_width_{f}_s": ex[(f, "width")].threshold() + corr[(f, "width")] for f in ("up", "dn")}
    out.update({f"sw_merge_end_{f}_s": ex[(f, "merge")].threshold() + corr[(f, "merge")] for f in ("up", "dn")})
    out["sw_side_resolution_s"] = max(b.resolution() for b in ex.values())
    out["_table"] = table
    return out


def capture_figures(bound: dict, side: dict, reads: dict) -> dict:
    """capture()'s figures from the results of boundary_search, side_search and read_check: the
    tables joined and sorted, and sw_capture = the mean of the four boundaries."""
    out = {k: v for k, v in {**bound, **side}.items() if k != "_table"}
    out["sw_table"] = sorted(bound["_table"] + side["_table"] + reads["_table"])
    b = float(np.mean([bound[f"sw_boundary_{f}_{d}_s"] for f, d in CAP_CASES]))
    out["sw_capture"] = {"capture_s": b, "clear_end_s": b}
    return out


def capture(corner: str | None, folder: Path) -> dict:
    """fd_sw's capture figures at a corner (see windows() for their definitions): boundary_search,
    side_search, then read_check of the boundaries found, one after the other."""
    folder = Path(folder)
    bound = boundary_search(corner, folder)
    side = side_search(corner, folder / "side")
    return capture_figures(bound, side, read_check(corner, folder / "reads", bound))


TW_MIN_S, TW_MAX_S = 1.9e-9, 4.1e-9
"""The word periods that the read check takes, s: the continuous-rate mode's 2 ns (8 Gb/s) to
4 ns (4 Gb/s), a little either side."""


def check_word(tw_s: float) -> float:
    """tw_s as a float; FdMeasError unless it is a finite word period within TW_MIN_S .. TW_MAX_S."""
    try:
        t = float(tw_s)
    except (TypeError, ValueError):
        raise FdMeasError(f"the word period must be a number of seconds, got {tw_s!r}") from None
    if not (math.isfinite(t) and TW_MIN_S <= t <= TW_MAX_S):
        raise FdMeasError(f"word period {tw_s!r} s is outside {TW_MIN_S * 1e9:g} to {TW_MAX_S * 1e9:g} ns")
    return t


def read_check_deck(corner: str | None, pulses_up, pulses_dn, last_edge: int, tw_s: float = TW_S) -> str:
    """fd_sw read at the word clock of period tw_s (TW_S: 500 MHz, the word clock at 8 Gb/s): one
    fd_sw, clk_word rising at READ_E0_S + n tw_s and high for half of it; pulses_* are lists
    of (m, tau, width): a pulse starting tau after the m-th rising edge (m >= 1). The run ends just
    after edge last_edge, which must lie past every word that a pulse can be read in."""
    tw_s = check_word(tw_s)
    m_max = max(m for m, _, _ in list(pulses_up) + list(pulses_dn))
    if last_edge <= m_max:
        raise FdMeasError(f"read check: the run ends at edge {last_edge}, before the reads of edge {m_max}")
    t_stop = READ_E0_S + last_edge * tw_s + 20e-12

    def changes(slots):
        ch = []
        for m, tau, wd in sorted(slots):
            ch += _pulse(READ_E0_S + m * tw_s + tau, wd)
        return ch
    body = _sw_instance("v", changes(pulses_up), changes(pulses_dn), READ_E0_S, tw_s)
    vec = ["ck_v", "up_v", "dn_v", "fu_v", "fdn_v"]
    tag = "" if tw_s == TW_S else f", word period {tw_s * 1e9:.4f} ns"
    return _deck(f"fd_sw read check at {corner or spice.corner_name()}{tag}", corner, ["fd_sw"], body, t_stop,
                 "reads.dat", vec, uic=True)


def word_of_pulse(tau: float, boundary: float, tw_s: float = TW_S) -> int:
    """The word in which fd_sw counts a flag pulse starting tau (s) after a rising clk_word edge E_m:
    0 (the word from E_m + boundary to E_m+1 + boundary, read 50 ps before E_m+2) when tau >= boundary,
    -1 (the word before, read before E_m+1) when tau < boundary. |tau| under half a word (tw_s)."""
    if not abs(tau) < tw_s / 2 or not math.isfinite(boundary):
        raise FdMeasError(f"tau {tau!r} s is not within half a word of the edge, or the boundary is not finite")
    return 0 if tau >= boundary else -1


def check_reads(bits, pulse_slots, tw_s: float = TW_S) -> list[str]:
    """Faults in a read check: bits[n-1] is the flag read before the n-th rising clk_word edge
    (n = 1, 2, ...); pulse_slots the (m, tau, boundary) of the pulses that must be counted (a pulse
    starting tau after edge m, s). Each must be read exactly once, in the word that word_of_pulse
    gives, and no other read may show a flag. Returns the faults (empty when each was read once)."""
    want = np.zeros(len(bits), dtype=int)
    for m, tau, boundary in pulse_slots:
        n = m + 2 + word_of_pulse(tau, boundary, tw_s)    # read before E_n
        if not 1 <= n <= len(bits):
            raise FdMeasError(f"pulse at edge {m} is read before edge {n}, outside the {len(bits)} reads")
        want[n - 1] += 1
    faults = []
    for n, (got, exp) in enumerate(zip(bits, want), start=1):
        if exp > 1:
            raise FdMeasError(f"two pulses fall in the word read before edge {n}: the slots are too close")
        if got != exp:
            faults.append(f"read before edge {n}: {got}, expected {exp}")
    return faults


def read_check(corner: str | None, folder: Path, found: dict, tw_s: float = TW_S) -> dict:
    """The boundaries that the searches found (found: capture()'s sw_boundary_* figures), read with
    a word clock of period tw_s (TW_S: 500 MHz) on one fd_sw: dn pulses READ_SIDE_S (plus the searches' resolution) before the boundary
    at edge 1 (the request rising; read before edge 2) and after it at edge 2 (falling, 250 ps long;
    before edge 4); up pulses before the boundary at edge 3 (rising; before edge 4) and at edge 4
    (falling, 250 ps; before edge 5); a 250 ps dn mid-word after edge 3, SW being set by then
    (masked: never read; it would be read before edge 5). Each pulse must be read in exactly one word, the one the boundary gives.
    Returns {'_table': the (flag, change, tau, word) of each pulse read}; FdMeasError on a fault."""
    side = READ_SIDE_S + found["sw_resolution_s"]
    b = {(f, d): found[f"sw_boundary_{f}_{d}_s"] for f, d in CAP_CASES}
    p_dn = [(1, b[("dn", "rise")] - side, CAP_PULSE_S), (2, b[("dn", "fall")] + side, LONG_PULSE_S),
            (3, 500e-12, LONG_PULSE_S)]
    p_up = [(3, b[("up", "rise")] - side, CAP_PULSE_S), (4, b[("up", "fall")] - side, LONG_PULSE_S)]
    bnd = {("dn", 1): b[("dn", "rise")], ("dn", 2): b[("dn", "fall")],
           ("up", 3): b[("up", "rise")], ("up", 4): b[("up", "fall")]}
    change = {("dn", 1): "rise", ("dn", 2): "fall", ("up", 3): "rise", ("up", 4): "fall"}
    w = _run(read_check_deck(corner, p_up, p_dn, 5, tw_s), folder, "reads", "reads.dat")
    t = w["time"]
    lv = spice.corner_vdd(corner) / 2
    ck = edges(t, _v(w, "ck_v"), lv, True)
    r_up, _ = pulses(t, _v(w, "up_v"), lv)
    if r_up.size != len(p_up):
        raise FdMeasError(f"read check: {r_up.size} up pulses, not {len(p_up)}")
    faults, table = [], []
    for flag, out_pin, plist in (("up", "fu_v", p_up), ("dn", "fdn_v", p_dn)):
        r, _ = pulses(t, _v(w, f"{flag}_v"), lv)
        if r.size != len(plist):
            raise FdMeasError(f"read check: {r.size} {flag} pulses, not {len(plist)}")
        counted = []
        for (m, _, _), tr in zip(sorted(plist), r):
            tau = float(tr - ck[m])
            if flag == "dn" and tr > r_up[0]:
                continue                           # SW is set: masked, must not be read
            counted.append((m, tau, bnd[(flag, m)]))
            table.append((flag, change[(flag, m)], tau, word_of_pulse(tau, bnd[(flag, m)], tw_s)))
        bits, _ = reads(t, _v(w, out_pin), _v(w, "ck_v"), lv, t_start=ck[0] + 1e-12)
        faults += [f"{flag}: {f}" for f in check_reads(bits, counted, tw_s)]
    if faults:
        raise FdMeasError("fd_sw read check: " + "; ".join(faults))
    return {"_table": table}


# --------------------------------------------------------------------------------------------
# fd_faster's windows and fd_slower's enclosure

WIN_T0_S = 100e-12
"""First cki rising edge (50 % point) of the window decks, s; test slot j starts at the cki edge
WIN_T0_S + (2 + 2 j) TCK_S and lasts two cki periods (a cki test in the first, a ckq test in the
second), so that every test stands alone with din at rest around it."""
FDF_START_RANGE_S = (45e-12, 0.0)
"""fd_faster start search: the lone bit's first edge after the clock's rise, (flags_at, quiet_at), s."""
FDF_END_RANGE_S = (100e-12, 150e-12)
"""fd_faster end search: its second edge after the clock's rise, (flags_at, quiet_at), s."""
FDF_FIRST_IN_S = 35e-12
"""First edge of the end searches' bits, after the clock's rise (inside every window), s."""
FDF_SECOND_IN_S = 85e-12
"""Second edge of the start searches' bits, after the clock's rise (inside every window), s."""
FDS_RANGE_S = (20e-12, -20e-12)
"""fd_slower searches: how long din rises before the clock's rise (lead) or falls after its fall
(lag), (flags_at, quiet_at), s; the other side is held at the flags_at end."""
FDF_SEARCHES = (  # name, clock phase, pattern, which end, slot, cycle of the slot
    ("fdf_start_010", "i", "010", "start", 0, 0), ("fdfq_start_010", "q", "010", "start", 0, 1),
    ("fdf_end_010", "i", "010", "end", 1, 0), ("fdfq_end_010", "q", "010", "end", 1, 1),
    ("fdf_start_101", "i", "101", "start", 3, 0), ("fdfq_start_101", "q", "101", "start", 3, 1),
    ("fdf_end_101", "i", "101", "end", 4, 0), ("fdfq_end_101", "q", "101", "end", 4, 1))
FDF_TRANSITION_SLOT = 2
"""Slot in which din goes from its '010' rest level (0) to its '101' rest level (1)."""
FDS_SEARCHES = (  # name, clock phase, which side, slot, cycle of the slot
    ("fds_lead_q", "q", "lead", 0, 0), ("fds_lead_i", "i", "lead", 0, 1),
    ("fds_lag_q", "q", "lag", 1, 0), ("fds_lag_i", "i", "lag", 1, 1))
FDS_LONG_SLOT = 2
"""Slot of the extra long '1' (over a cki and a ckq pulse) of fd_slower's last step: both phases'
dn in turn, for the longest dn pulse."""


FDF_T0_S = 1.1e-9
"""First nominal cki rising edge (vdd/2) of fd_faster's window decks, s: their clocks come from the
slice's clock buffers (fdf_clock_lines), whose coupling and duty settle within about 1 ns of the
bench ring phases' start, so the tests start two periods after this (slot j at FDF_T0_S +
(2 + 2 j) T)."""
FDF_CKI_DELAY_S = 40e-12
"""cki's rising vdd/2 crossing after p1p's rising mid crossing, s, where no clock run has measured
it (fdf_deck's default; clk_buf's delay at tt, about 40 ps at 4 GHz): fd_faster_windows measures it
first at the corner and period (fdf_clock_delay) and places the clocks by it."""


def _slot_edge(j: int, tck_s: float = TCK_S, t0: float = WIN_T0_S) -> float:
    return t0 + (2 + 2 * j) * tck_s


def _ref(j: int, cycle: int, phase: str, tck_s: float = TCK_S, t0: float = WIN_T0_S) -> float:
    """Nominal rising edge (s) of the tested clock (cki, or ckq a quarter period later) in a slot's
    cycle, with a clock of period tck_s and the first cki edge at t0 (WIN_T0_S: the bench pulse
    clocks of fd_slower's decks; FDF_T0_S: fd_faster's)."""
    return _slot_edge(j, tck_s, t0) + cycle * tck_s + (tck_s / 4 if phase == "q" else 0.0)


def fdf_end_range(tck_s: float = TCK_S) -> tuple[float, float]:
    """fd_faster's end search range with a clock of period tck_s: FDF_END_RANGE_S moved by the
    window's law (its end follows the clock's fall less the share phi of the period by which ckeb
    leads ckib: (1/2 - phi) (tck_s - TCK_S), phi = skacq.link.LinkParams.fdf_end_phase), so that
    the search has the same resolution at every period and a law that fails by more than half the
    range (25 ps) fails the search."""
    from . import link
    d = (0.5 - link.LinkParams.fdf_end_phase) * (check_period(tck_s) - TCK_S)
    return FDF_END_RANGE_S[0] + d, FDF_END_RANGE_S[1] + d


def fdf_clock_lines(corner: str | None, tck_s: float, p1p_rise_s: float) -> list[str]:
    """fd_faster's bench clocks as the slice makes them: the eight ring phases as bench sines 45
    degrees apart at the corner's ring-phase levels behind skacq.frontend.RING_R_OHM (p1p rising
    through its mid level at p1p_rise_s modulo tck_s), into the four clk_buf (cki, ckib, ckq, ckqb)
    and the two clk_mix of rx_slice (ckeb, ckqeb): frontend.clock_lines with
    mix. Each clk_buf clock carries the slice's whole load of that clock (skacq.ring.CLOCK_LOADS_F,
    as a bench capacitor: fd_faster's own pins, in the deck, are counted in it twice, a few tenths
    of a fF); ckeb and ckqeb carry fd_faster's end chains alone, as in the slice."""
    from . import frontend, ring
    return frontend.clock_lines(spice.corner_vdd(corner), p1p_rise_s, 1.0 / check_period(tck_s),
                                extra_f=dict(ring.CLOCK_LOADS_F), corner=corner, mix=True)


def _win_body(din_level0: int, din_changes, cell: str, stop: float, subckt: str = "fd_faster",
              tck_s: float = TCK_S, corner: str | None = None, cki_delay_s: float = FDF_CKI_DELAY_S) -> list[str]:
    if cell == "fd_faster":
        body = fdf_clock_lines(corner, tck_s, (FDF_T0_S - cki_delay_s) % tck_s)
    else:
        body = clock_sources(WIN_T0_S, tck_s=tck_s)
    body += pwl_source("din", "din", din_level0, din_changes)
    body += pwl_source("dinb", "dinb", 1 - din_level0, [(t, 1 - v) for t, v in din_changes])
    body += ["Vrst s_rst 0 0", f"Rrst s_rst rst {R_SRC_OHM:g}"]
    if cell == "fd_faster":
        body += [f"XF din dinb cki ckib ckq ckqb ckeb ckqeb rst up vdd 0 {subckt}", *sw_input_load("up", UP_LOAD_FINS, "u")]
    else:
        body += ["XS din dinb cki ckq rst dn vdd 0 fd_slower", *sw_input_load("dn", DN_LOAD_FINS, "d")]
    return body


def copy_name(cell: str) -> str:
    """The name of the subcircuit that a text defines on its first line (`.subckt NAME ...`);
    FdMeasError when the first line is not a .subckt line."""
    head = cell.lstrip().split("\n", 1)[0].split()
    if len(head) < 2 or head[0].lower() != ".subckt":
        raise FdMeasError(f"a copy of fd_faster must start with its .subckt line, not {head[:2]!r}")
    return head[1]


def fdf_deck(corner: str | None, x: dict, cell: str | None = None, tck_s: float = TCK_S,
             cki_delay_s: float = FDF_CKI_DELAY_S, din_changes: bool = True) -> tuple[str, dict]:
    """One step of fd_faster's eight window searches (FDF_SEARCHES), x the tested value of each,
    under the slice's clocks of period tck_s (TCK_S: the model's 4 GHz) from bench ring phases
    (fdf_clock_lines), placed so that cki rises through vdd/2 at FDF_T0_S + k tck_s when its delay
    after p1p is cki_delay_s (fdf_clock_delay measures it; FDF_CKI_DELAY_S unless given). Each
    test's data edges are placed after the nominal clock edge; fd_faster_windows measures each
    against the clock's own crossing in the run.
    cell: the text of a subcircuit with fd_faster's ports (a copy of it, say with threshold
    offsets: skacq.fdseeds), defined in the deck and tested in fd_faster's place; None: fd_faster.
    din_changes False: din and dinb at rest throughout (the clock run of fdf_clock_delay).
    Returns the deck and, for each search, its nominal (first edge, second edge) times (s)."""
    tck_s = check_period(tck_s)
    if not (isinstance(cki_delay_s, (int, float)) and math.isfinite(cki_delay_s) and abs(cki_delay_s) < tck_s):
        raise FdMeasError(f"cki's delay after p1p must be a time within a period, got {cki_delay_s!r}")
    tests, changes = {}, []
    for name, ph, pat, which, j, c in FDF_SEARCHES:
        ref = _ref(j, c, ph, tck_s, FDF_T0_S)
        a, b = (ref + x[name], ref + FDF_SECOND_IN_S) if which == "start" else (ref + FDF_FIRST_IN_S, ref + x[name])
        lone = 1 if pat == "010" else 0
        tests[name] = (a, b)
        changes.append((j, c, [(a, lone), (b, 1 - lone)]))
    changes.append((FDF_TRANSITION_SLOT, 0, [(_slot_edge(FDF_TRANSITION_SLOT, tck_s, FDF_T0_S) + 100e-12, 1)]))
    ch = [e for _, _, evs in sorted(changes, key=lambda z: (z[0], z[1])) for e in evs] if din_changes else []
    stop = _slot_edge(max(j for *_, j, _ in FDF_SEARCHES) + 1, tck_s, FDF_T0_S) + 40e-12
    if not din_changes:
        stop = FDF_T0_S + 4 * tck_s
    body = _win_body(0, ch, "fd_faster", stop, "fd_faster" if cell is None else copy_name(cell), tck_s,
                     corner, cki_delay_s)
    if cell is not None:
        body = [cell.rstrip("\n"), *body]
    vec = ["cki", "ckq", "din", "up", "xf.upi", "xf.upq", "ckib", "ckqb", "ckeb", "ckqeb", "p1p", "xf.dib", "xf.dqb"]
    return _deck(f"fd_faster windows at {corner or spice.corner_name()}{_period_tag(tck_s)}", corner,
                 ["fd_faster", "clk_buf", "clk_mix"], body, stop, "win.dat", vec), tests


def clock_leads(t, w: dict, lv: float, tck_s: float, t_from: float) -> dict:
    """The end clocks' leads in a window run (s): ckeb's rising vdd/2 crossings before ckib's and
    ckqeb's before ckqb's, each paired with the nearest within a quarter period, after t_from:
    end_lead_i_s, end_lead_q_s (means), and end_lead_i_fall_s, end_lead_q_fall_s (the falling
    crossings'). FdMeasError when a clock has no edge to pair."""
    out = {}
    for ph, ref, early in (("i", "ckib", "ckeb"), ("q", "ckqb", "ckqeb")):
        for rising, tag in ((True, ""), (False, "_fall")):
            a = edges(t, _v(w, ref), lv, rising)
            b = edges(t, _v(w, early), lv, rising)
            a = a[a >= t_from]
            d = [float(x - b[np.argmin(np.abs(b - x))]) for x in a if b.size and np.min(np.abs(b - x)) < tck_s / 4]
            if not d:
                raise FdMeasError(f"no {early} edge within a quarter period of a {ref} edge after {t_from * 1e12:.1f} ps")
            out[f"end_lead_{ph}{tag}_s"] = float(np.mean(d))
    return out


def arming_margins(t, w: dict, lv: float, tck_s: float, t_from: float) -> dict:
    """How far each window's end chain stays behind its arming clock (s), the condition of fd_faster's
    AOI21 arming rni = NOT(ckib AND dib OR rst): dib (ckeb delayed) must rise after ckib rises, or
    the window's end saturates at ckib's rise, and fall after ckib falls, or the window opens on
    dib's fall before cki's rise. From a run's vdd/2 crossings after t_from, each dib edge paired
    with the nearest ckib edge of its direction within a quarter period: arm_rise_i_s, arm_fall_i_s
    (the smallest dib - ckib over the run; positive: the condition holds), and arm_rise_q_s,
    arm_fall_q_s for dqb against ckqb. FdMeasError when an edge has no partner."""
    out = {}
    for ph, ref, late in (("i", "ckib", "xf.dib"), ("q", "ckqb", "xf.dqb")):
        for rising, tag in ((True, "rise"), (False, "fall")):
            a = edges(t, _v(w, ref), lv, rising)
            b = edges(t, _v(w, late), lv, rising)
            a = a[a >= t_from]
            d = [float(b[np.argmin(np.abs(b - x))] - x) for x in a if b.size and np.min(np.abs(b - x)) < tck_s / 4]
            if not d:
                raise FdMeasError(f"no {late} edge within a quarter period of a {ref} edge after {t_from * 1e12:.1f} ps")
            out[f"arm_{tag}_{ph}_s"] = float(min(d))
    return out


def fdf_clock_delay(corner: str | None, folder: Path, tck_s: float = TCK_S, cell: str | None = None) -> dict:
    """cki's rising vdd/2 crossing after p1p's rising mid crossing (s) with fd_faster's bench clocks
    (fdf_clock_lines) at period tck_s: one run of fdf_deck with din at rest and the clocks placed
    for FDF_CKI_DELAY_S, cki's crossings after FDF_T0_S - half a period taken against the sine's own
    mid crossings (p1p at the source); with the end clocks' leads (clock_leads) of that run.
    Returns cki_delay_s (mean, modulo the period), cki_delay_spread_s (max - min), clock_leads' and
    arming_margins' keys. FdMeasError when the run fails or cki has no edge."""
    tck_s = check_period(tck_s)
    x = {n: (FDF_START_RANGE_S[0] if w == "start" else fdf_end_range(tck_s)[0]) for n, _, _, w, _, _ in FDF_SEARCHES}
    deck, _ = fdf_deck(corner, x, cell, tck_s, din_changes=False)
    w = _run(deck, folder, "clock", "win.dat")
    t = w["time"]
    lv = spice.corner_vdd(corner) / 2
    t_from = FDF_T0_S - tck_s / 2          # the clocks have settled (their first ns is start-up)
    r = edges(t, _v(w, "cki"), lv, True)
    r = r[r >= t_from]
    if r.size < 2:
        raise FdMeasError(f"cki: {r.size} rising edges after {t_from * 1e12:.1f} ps in the clock run")
    p1 = (FDF_T0_S - FDF_CKI_DELAY_S) % tck_s
    d = (r - p1 + tck_s / 2) % tck_s - tck_s / 2      # within half a period either side of p1p's crossing
    out = {"cki_delay_s": float(np.mean(d)), "cki_delay_spread_s": float(np.ptp(d))}
    out.update(clock_leads(t, w, lv, tck_s, t_from))
    out.update(arming_margins(t, w, lv, tck_s, t_from))
    return out


def fds_deck(corner: str | None, x: dict, long_one: bool = False, tck_s: float = TCK_S) -> tuple[str, dict]:
    """One step of fd_slower's four enclosure searches (FDS_SEARCHES), x the tested value of each,
    under bench clocks of period tck_s; long_one adds a '1' over a cki and the next ckq pulse
    (FDS_LONG_SLOT). Returns the deck and, for each search, its nominal (din rise, din fall, clock
    rise) times (s)."""
    tck_s = check_period(tck_s)
    tests, changes = {}, []
    safe = FDS_RANGE_S[0]
    for name, ph, which, j, c in FDS_SEARCHES:
        ref = _ref(j, c, ph, tck_s)
        lead, lag = (x[name], safe) if which == "lead" else (safe, x[name])
        r, f = ref - lead, ref + tck_s / 2 + lag
        tests[name] = (r, f, ref)
        changes.append((j, c, [(r, 1), (f, 0)]))
    last = max(j for *_, j, _ in FDS_SEARCHES)
    if long_one:
        t = _slot_edge(FDS_LONG_SLOT, tck_s)
        changes.append((FDS_LONG_SLOT, 0, [(t - 40e-12, 1), (t + tck_s / 4 + tck_s / 2 + 40e-12, 0)]))
        last = FDS_LONG_SLOT
    ch = [e for _, _, evs in sorted(changes, key=lambda z: (z[0], z[1])) for e in evs]
    stop = _slot_edge(last + 1, tck_s) + 40e-12
    body = _win_body(0, ch, "fd_slower", stop, tck_s=tck_s)
    vec = ["cki", "ckq", "din", "dn", "xs.dni", "xs.dnq"]
    return _deck(f"fd_slower enclosure at {corner or spice.corner_name()}{_period_tag(tck_s)}", corner, ["fd_slower"], body, stop,
                 "win.dat", vec), tests


def _period_tag(tck_s: float) -> str:
    """The decks' title names a clock other than TCK_S (at TCK_S the title is as it always was)."""
    return "" if tck_s == TCK_S else f", clock period {tck_s * 1e12:.3f} ps"


def _near(times: np.ndarray, t: float, what: str, tol: float = 15e-12) -> float:
    k = times[np.abs(times - t) < tol]
    if k.size != 1:
        raise FdMeasError(f"{what}: {k.size} crossings within {tol * 1e12:g} ps of {t * 1e12:.2f} ps, not one")
    return float(k[0])


def fd_faster_windows(corner: str | None, folder: Path, iterations: int = ITERATIONS, cell: str | None = None,
                      tck_s: float = TCK_S) -> dict:
    """fd_faster's windows (see windows()): the searches' results, keys fdf_start_010 ... (s, no
    _s: window_figures names them), fdf_resolution_s, up_width_s, up_width_max_s; and of the clocks:
    fdf_cki_delay_s (cki after p1p, fdf_clock_delay's run), fdf_end_lead_i_s, fdf_end_lead_q_s
    (ckeb's rising crossing before ckib's, ckqeb's before ckqb's: the end clocks' lead, means over
    the search steps' runs, clock_leads) and fdf_end_lead_i_fall_s, fdf_end_lead_q_fall_s (the
    falling crossings'); fdf_arm_rise_i_s, fdf_arm_fall_i_s, fdf_arm_rise_q_s, fdf_arm_fall_q_s
    (the clock run's arming_margins: positive while the arming's condition holds). cell: a copy of fd_faster to search in its place (fdf_deck; the clock run
    takes it too). tck_s: the clocks' period (TCK_S, the model's 4 GHz, unless given); the end
    searches' range follows it (fdf_end_range). One clock run, then `iterations` search runs."""
    folder = Path(folder)
    tck_s = check_period(tck_s)
    lv = spice.corner_vdd(corner) / 2
    clk = fdf_clock_delay(corner, folder / "clock", tck_s, cell)
    s = {n: Bisection(n, *(FDF_START_RANGE_S if w == "start" else fdf_end_range(tck_s)))
         for n, _, _, w, _, _ in FDF_SEARCHES}
    corr, widths, leads = {}, [], []
    for it in range(iterations):
        x = {n: b.next() for n, b in s.items()}
        deck, tests = fdf_deck(corner, x, cell, tck_s, cki_delay_s=clk["cki_delay_s"])
        w = _run(deck, folder / f"step{it}", "win", "win.dat")
        t = w["time"]
        leads.append(clock_leads(t, w, lv, tck_s, FDF_T0_S))
        din_r, din_f = edges(t, _v(w, "din"), lv, True), edges(t, _v(w, "din"), lv, False)
        ck = {p: edges(t, _v(w, "cki" if p == "i" else "ckq"), lv, True) for p in "iq"}
        for name, ph, pat, which, j, c in FDF_SEARCHES:
            a, b = tests[name]
            ref = _ref(j, c, ph, tck_s, FDF_T0_S)
            t_ck = _near(ck[ph], ref, f"{name}: clock")
            first = _near(din_r if pat == "010" else din_f, a, f"{name}: first din edge")
            second = _near(din_f if pat == "010" else din_r, b, f"{name}: second din edge")
            t0 = _slot_edge(j, tck_s, FDF_T0_S) + c * tck_s
            hit = first_rise(t, _v(w, "xf.up" + ph), lv, t0, t0 + tck_s + 40e-12) is not None
            tested = (first if which == "start" else second) - t_ck
            corr[name] = tested - x[name]
            s[name].record(x[name], hit)
            if hit:
                r, f = pulses(t, _v(w, "up"), lv, t0, t0 + tck_s + 40e-12)
                widths += list(f - r)
    if not widths:                        # a half that never flags: a circuit, not an unread run
        print(f"# fd_faster: no up pulse at its output in any of the {iterations} x {len(s)} window tests: "
              "up_flags = 0", file=sys.stderr, flush=True)
        return {"up_flags": 0}
    out = {n: b.threshold() + corr[n] for n, b in s.items()}
    out["fdf_resolution_s"] = max(b.resolution() for b in s.values())
    out["up_width_s"], out["up_width_max_s"] = float(min(widths)), float(max(widths))
    out["up_flags"] = 1
    out["fdf_cki_delay_s"] = clk["cki_delay_s"]
    for k in ("arm_rise_i_s", "arm_fall_i_s", "arm_rise_q_s", "arm_fall_q_s"):
        if k in clk:
            out[f"fdf_{k}"] = clk[k]
    for k in ("end_lead_i_s", "end_lead_q_s", "end_lead_i_fall_s", "end_lead_q_fall_s"):
        out[f"fdf_{k}"] = float(np.mean([d[k] for d in leads]))
    return out


def fd_slower_enclosure(corner: str | None, folder: Path, iterations: int = ITERATIONS, tck_s: float = TCK_S) -> dict:
    """fd_slower's enclosure margins (see windows()), under bench clocks of period tck_s."""
    folder = Path(folder)
    tck_s = check_period(tck_s)
    lv = spice.corner_vdd(corner) / 2
    s = {n: Bisection(n, *FDS_RANGE_S) for n, *_ in FDS_SEARCHES}
    corr, widths, long_w = {}, [], None
    for it in range(iterations):
        last = it == iterations - 1
        x = {n: b.next() for n, b in s.items()}
        deck, tests = fds_deck(corner, x, long_one=last, tck_s=tck_s)
        w = _run(deck, folder / f"step{it}", "win", "win.dat")
        t = w["time"]
        din_r, din_f = edges(t, _v(w, "din"), lv, True), edges(t, _v(w, "din"), lv, False)
        ckr = {p: edges(t, _v(w, "cki" if p == "i" else "ckq"), lv, True) for p in "iq"}
        ckf = {p: edges(t, _v(w, "cki" if p == "i" else "ckq"), lv, False) for p in "iq"}
        for name, ph, which, j, c in FDS_SEARCHES:
            r_nom, f_nom, ref = tests[name]
            rise = _near(din_r, r_nom, f"{name}: din rise")
            fall = _near(din_f, f_nom, f"{name}: din fall")
            c_r = _near(ckr[ph], ref, f"{name}: clock rise")
            c_f = _near(ckf[ph], ref + tck_s / 2, f"{name}: clock fall")
            t0 = _slot_edge(j, tck_s) + c * tck_s
            hit = first_rise(t, _v(w, "xs.dn" + ph), lv, t0, t0 + tck_s + 40e-12) is not None
            tested = (c_r - rise) if which == "lead" else (fall - c_f)
            corr[name] = tested - x[name]
            s[name].record(x[name], hit)
            if hit:
                r, f = pulses(t, _v(w, "dn"), lv, t0, t0 + tck_s + 40e-12)
                widths += list(f - r)
        if last:
            t0 = _slot_edge(FDS_LONG_SLOT, tck_s)
            r, f = pulses(t, _v(w, "dn"), lv, t0, t0 + 2 * tck_s)
            if r.size:
                long_w, n_long = float(np.max(f - r)), int(r.size)
    if not widths and long_w is None:     # a half that never flags: a circuit, not an unread run
        print(f"# fd_slower: no dn pulse at its output in any of the {iterations} x {len(s)} enclosure tests "
              "nor from the long '1': dn_flags = 0", file=sys.stderr, flush=True)
        return {"dn_flags": 0}
    if long_w is None:
        raise FdMeasError("fd_slower: no dn pulse from a '1' over a cki and a ckq pulse")
    out = {n: b.threshold() + corr[n] for n, b in s.items()}
    out["fds_resolution_s"] = max(b.resolution() for b in s.values())
    if not widths:
        raise FdMeasError("fd_slower: no dn pulse at its output in any test")
    out["dn_flags"] = 1
    out["dn_width_s"], out["dn_width_one_max_s"] = float(min(widths)), float(max(widths))
    out["dn_width_max_s"], out["dn_long_pulses"] = long_w, n_long
    return out


# --------------------------------------------------------------------------------------------
# Flag rates with the channel's data

RATE_OFFSETS_PCT = (-10.0, -5.0, 0.0, 5.0, 10.0, 15.0)
"""Default offsets (%): the data faster than the clock by this much (clock frequency
4 GHz / (1 + offset / 100), the data at exactly 8 Gb/s; at another rate R the clock at
R / 2 / (1 + offset / 100), the data at exactly R). The sweep ends at 15 % so that it shows
up flags beyond the dead zone (3.9 to 8.3 % at 8 Gb/s) and SW set."""
RATE_GBPS = 8.0
"""The rates run's data rate unless given, Gb/s (the model's, UI_S and TCK_S)."""
RATE_TX_DELAY_S = 0.2e-9
"""First bit at the transmitter's EMF, s."""
RATE_T_START_S = 5.2e-9
"""The counted sweep starts here, s: the channel's delay is about 4.4 ns, din carries data from
about 4.7 ns, and the bench clocks have settled; fd_en rises RATE_EN_LEAD_S before."""
RATE_SWEEP_BITS = 128
"""Length of the counted sweep unless given, in bits of the data rate: one period of PRBS7 (127
bits) and one more, so that din shows every lone bit of the pattern once."""
RATE_SWEEP_S = RATE_SWEEP_BITS * UI_S
"""That length at 8 Gb/s, s: 16 ns (32 ns at 4 Gb/s)."""
RATE_EN_LEAD_S = 0.1e-9
RATE_MAX_STEP = "1.5p"
"""Largest time step of the rates run (the lane's: doc/notes/lane-cost.md)."""
CLK_WORD_LAG_S = 57e-12
"""The bench clk_word rises this long after a rising mid crossing of p1p (about clk_buf's 40 ps and
the divider's 17 ps, deser.sp), every eighth period."""
AMBIGUOUS_S = 25e-12
"""A flag pulse starting within this of the nominal capture boundary NOMINAL_BOUNDARY_S (or of the
merge end NOMINAL_MERGE_END_S) may be read in either word when the reads are checked against the
pulses, s: the boundaries move with the corner by up to about 15 ps (fd_sw's header)."""
NOMINAL_BOUNDARY_S = -37e-12
"""fd_sw's word boundary at tt (skacq.fdmeas.windows: sw_capture), s."""
NOMINAL_MERGE_END_S = 58e-12
"""fd_sw's merge end at tt (windows: sw_merge_end_*), s: a pulse that starts between the boundary
and this after an edge, while one of its flag from the word before waits to be read, is read with
that one."""


def rate_timing(rate_gbps: float = RATE_GBPS) -> tuple[float, float]:
    """(ui_s, f_ck_hz) of a data rate in Gb/s: its bit time (s, skacq.link.ui_of_rate) and the
    half-rate clock's frequency at lock (Hz, rate / 2: 4 GHz at 8 Gb/s, 2 GHz at 4). ValueError for
    a rate that is not a finite number within the continuous-rate mode's 4 to 8 Gb/s."""
    from . import link
    if isinstance(rate_gbps, bool):
        raise ValueError(f"a data rate must be a number of Gb/s, got {rate_gbps!r}")
    ui = link.ui_of_rate(rate_gbps)           # ValueError outside 4 .. 8 Gb/s
    r = float(rate_gbps)
    if r == RATE_GBPS:
        return UI_S, 4e9                        # the model's, to the last bit
    return ui, 0.5e9 * r


def clock_freqs(offsets_pct, f_ck_hz: float = 4e9) -> np.ndarray:
    """The clock frequency (Hz) of each offset: f_ck_hz / (1 + offset / 100), f_ck_hz the clock at
    lock (half the data rate: 4 GHz at 8 Gb/s)."""
    x = np.asarray(offsets_pct, dtype=float)
    if x.ndim != 1 or x.size == 0 or not np.all(np.isfinite(x)) or np.any(x <= -50) or np.any(x >= 100):
        raise FdMeasError(f"offsets must be a list of finite percentages in (-50, 100), got {offsets_pct!r}")
    if not (math.isfinite(f_ck_hz) and f_ck_hz > 0):
        raise FdMeasError(f"the clock at lock must be a positive frequency, got {f_ck_hz!r} Hz")
    return f_ck_hz / (1 + x / 100)


@dataclass
class Sweep:
    """The rates run's clock: a frequency-modulated sine (ngspice SFFM), its frequency
    f(t) = fc + dev cos(2 pi fm t + theta), falling from f_first at t_a to f_last at t_end
    (fm = 1 / (2 (t_end - t_a)), theta = -2 pi fm t_a), and rising towards f_first before t_a.
    Its phase in cycles: fc t + dev / (2 pi fm) (sin(2 pi fm t + theta) - sin(theta)), 0 at t = 0.
    f_lock: the clock at lock, Hz (half the data rate: 4 GHz at 8 Gb/s); the offset at t is
    100 (f_lock / f(t) - 1) %."""
    f_first: float
    f_last: float
    t_a: float
    t_end: float
    f_lock: float = 4e9

    def __post_init__(self):
        if not (self.f_first > self.f_last > 0 and self.t_end > self.t_a > 0 and self.f_lock > 0):
            raise FdMeasError(f"sweep must fall in frequency over a positive span: {self!r}")
        self.fm = 1.0 / (2 * (self.t_end - self.t_a))
        self.theta = -2 * np.pi * self.fm * self.t_a
        self.fc = 0.5 * (self.f_first + self.f_last)
        self.dev = 0.5 * (self.f_first - self.f_last)
        self.mdi = self.dev / self.fm

    def freq(self, t):
        return self.fc + self.dev * np.cos(2 * np.pi * self.fm * np.asarray(t, dtype=float) + self.theta)

    def cycles(self, t):
        t = np.asarray(t, dtype=float)
        return self.fc * t + self.mdi / (2 * np.pi) * (np.sin(2 * np.pi * self.fm * t + self.theta) - np.sin(self.theta))

    def offset_pct(self, t):
        return 100.0 * (self.f_lock / self.freq(t) - 1.0)

    def time_of_offset(self, x_pct: float) -> float:
        """When (s, within [t_a, t_end]) the sweep passes the offset x_pct."""
        f = self.f_lock / (1 + x_pct / 100)
        c = (f - self.fc) / self.dev
        if not -1 - 1e-12 <= c <= 1 + 1e-12:
            raise FdMeasError(f"offset {x_pct} % is outside the sweep")
        return self.t_a + float(np.arccos(np.clip(c, -1, 1))) / (2 * np.pi * self.fm)

    def source(self, name: str, node: str, mid: float, amp: float, quarter_late: bool | float) -> str:
        """The SFFM line: ngspice's SFFM(VO VA FM MDI FC TD PHASEM PHASEC), phases in degrees; the
        carrier phase starts p1 at its mid level, and p3 (quarter_late True) a quarter cycle
        behind; a float is the lag in cycles (p2 1/8, p4 3/8)."""
        lag = (0.25 if quarter_late else 0.0) if isinstance(quarter_late, bool) else float(quarter_late)
        pc = -np.degrees(self.mdi * np.sin(self.theta)) - 360.0 * lag
        return (f"{name} {node} 0 sffm({mid:.5f} {amp:g} {self.fm:.9g} {self.mdi:.9g} {self.fc:.9g} 0 "
                f"{np.degrees(self.theta):.9g} {pc:.9g})")


def swept_clock_lines(lines: list[str], vdd: float, sweep: Sweep, corner: str | None = None) -> list[str]:
    """front_end_lines with its four bench ring phase sources (Vsp1p Vsp1n Vsp3p Vsp3n, sines)
    replaced by the sweep's SFFM sources, at the levels of frontend.clock_lines (p3 a quarter of
    the instantaneous period behind p1). Fails unless exactly those four sources are found."""
    from . import frontend
    drop, a = frontend.ring_phase(corner)
    mid = vdd - drop
    want = {"Vsp1p": (a, 0.0), "Vsp1n": (-a, 0.0), "Vsp3p": (a, 0.25), "Vsp3n": (-a, 0.25)}
    if any(ln.split()[:1] == ["Vsp2p"] for ln in lines):      # the slice's clk_mix on all eight phases
        want.update({"Vsp2p": (a, 0.125), "Vsp2n": (-a, 0.125), "Vsp4p": (a, 0.375), "Vsp4n": (-a, 0.375)})
    out, found = [], set()
    for line in lines:
        tok = line.split()
        if tok and tok[0] in want and "sin(" in line:
            node = tok[0][2:] + "_s"
            if tok[1] != node:
                raise FdMeasError(f"front end: {tok[0]} drives {tok[1]}, not {node}")
            out.append(sweep.source(tok[0], node, mid, *want[tok[0]]))
            found.add(tok[0])
        else:
            out.append(line)
    if found != set(want):
        raise FdMeasError(f"front end: the bench ring phase sources were not found (found {sorted(found)})")
    return out


def word_clock_changes(t_stop: float, cycles) -> list[tuple[float, int]]:
    """Rising and falling times of the bench clk_word: rising CLK_WORD_LAG_S after every eighth
    rising mid crossing of p1p (cycles(t) = 8 n + 1), falling four periods later; cycles is the
    clock's phase in cycles, increasing."""
    t = np.arange(0.0, t_stop + 1e-12, 0.25e-12)
    ph = cycles(t)
    out = []
    for k in range(1, int(ph[-1]) + 1, 4):
        tm = float(np.interp(k, ph, t)) + CLK_WORD_LAG_S
        if tm >= t_stop - 60e-12:
            break
        out.append((tm, 1 if (k - 1) % 8 == 0 else 0))
    return out


def rates_deck(corner: str | None, offsets_pct, sweep_s: float | None = None,
               rate_gbps: float = RATE_GBPS) -> tuple[str, dict]:
    """The rates run: front end (frontend.front_end_lines: transmitter, channel, rx_term, bias_gen,
    ctle, four samplers, din_buf, four clk_buf from bench ring phases) with fd_faster, fd_slower and
    fd_sw wired as in rx_slice, fd_up and fd_dn loaded with LOGIC_LOAD_F. The data at exactly
    rate_gbps (8 Gb/s unless given; 4 to 8, else ValueError: rate_timing), the transmitter at that
    rate's UI; the clock's frequency sweeps (Sweep) around half the rate, from the first offset of
    offsets_pct at RATE_T_START_S to the last at RATE_T_START_S + sweep_s (None: RATE_SWEEP_BITS
    bits of the rate, 16 ns at 8 Gb/s and 32 ns at 4); clk_word rises every eighth clock period
    (500 MHz at 8 Gb/s, 250 MHz at 4). At 8 Gb/s the deck is the one this function wrote before it
    took a rate, text for text. Returns the deck and its timing."""
    from . import frontend
    from .prbs import prbs7
    ui, f_lock = rate_timing(rate_gbps)
    if sweep_s is None:
        sweep_s = RATE_SWEEP_BITS * ui
    if not (math.isfinite(sweep_s) and sweep_s > 0):
        raise FdMeasError(f"the sweep must last a positive time, got {sweep_s!r} s")
    x = np.asarray(offsets_pct, dtype=float)
    if x.size < 2 or np.any(np.diff(x) <= 0):
        raise FdMeasError(f"offsets must rise, at least two: {offsets_pct!r}")
    f = clock_freqs(x, f_lock)
    t_end = RATE_T_START_S + sweep_s
    sw = Sweep(float(f[0]), float(f[-1]), RATE_T_START_S, t_end, f_lock)
    vdd = spice.corner_vdd(corner)
    nbits = int(math.ceil((t_end - RATE_TX_DELAY_S) / ui)) + 2
    lines = frontend.front_end_lines(prbs7(nbits), RATE_TX_DELAY_S, corner, f_ck_hz=f_lock, ui_s=ui,
                                     din_load_f=0.0, cells=("fd_faster", "fd_slower", "fd_sw", "clk_mix"), mix=True)
    lines = swept_clock_lines(lines, vdd, sw, corner)
    t_en = RATE_T_START_S - RATE_EN_LEAD_S
    lines += ["* the frequency detector, wired as in rx_slice",
              "Vddfd vddfd 0 {vdd}   $ the detector's own supply, for its current",
              "Xfdf din dinb cki ckib ckq ckqb ckeb ckqeb fd_rst fd_upr vddfd 0 fd_faster",
              "Xfds din dinb cki ckq fd_rst fd_dnr vddfd 0 fd_slower",
              "Xfsw fd_upr fd_dnr fd_en clk_word fd_up fd_dn fd_rst vddfd 0 fd_sw",
              f"Cfu fd_up 0 {{{LOGIC_LOAD_F:g}*cap_scale}}", f"Cfd fd_dn 0 {{{LOGIC_LOAD_F:g}*cap_scale}}",
              *pwl_source("en", "fd_en", 0, [(t_en, 1)]),
              *pwl_source("clkw", "clk_word", 0, word_clock_changes(t_end, sw.cycles))]
    vec = "v(din) v(dinb) v(cki) v(ckq) v(clk_word) v(fd_upr) v(fd_dnr) v(fd_up) v(fd_dn) v(xfsw.sw) i(vddfd)"
    title = f"fd flag rates at {corner or spice.corner_name()}: clock swept over {list(map(float, x))} %"
    if ui != UI_S:                              # the 8 Gb/s title as it always was
        title += f", data at {float(rate_gbps):g} Gb/s"
    deck = "\n".join([title, *lines, ".control", "set wr_singlescale", "set wr_vecnames",
                      f"tran 0.5p {t_end * 1e12:.1f}p 0 {RATE_MAX_STEP}",
                      f"wrdata rates.dat {vec}", "echo skacq_run_complete", ".endc", ".end", ""])
    edges_pct = np.concatenate([[x[0]], 0.5 * (x[1:] + x[:-1]), [x[-1]]])
    bins_t = np.array([sw.time_of_offset(e) for e in edges_pct])
    return deck, {"sweep": sw, "bin_edges_pct": edges_pct, "seg_starts_s": bins_t[:-1],
                  "seg_ends_s": bins_t[1:], "t_en_s": t_en, "offsets_pct": x, "rate_gbps": float(rate_gbps),
                  "ui_s": ui, "f_lock_hz": f_lock, "tw_s": CKI_PER_WORD / f_lock, "sweep_s": float(sweep_s)}


def lone_bits(t, din, level: float, ui_s: float = UI_S, t_start: float | None = None, dinb=None):
    """measure.lone_bits with this module's error: (lone highs, lone lows) widths (s); with dinb,
    as fd_faster's latches take the data edges (din's rise, dinb's rise)."""
    return measure.lone_bits(t, din, level, ui_s, t_start, dinb, FdMeasError)


def segment_counts(t, w: dict, timing: dict, vdd: float) -> list[dict]:
    """Per bin of the rates run (timing["seg_starts_s"], ["seg_ends_s"]): flag pulses at the
    halves' outputs and words read (see flag_rates for each figure); timing["tw_s"], the word
    period (TW_S, 8 Gb/s's, when absent)."""
    lv = vdd / 2
    tw_s = timing.get("tw_s", TW_S)
    up_r = edges(t, _v(w, "fd_upr"), lv, True)
    dn_r = edges(t, _v(w, "fd_dnr"), lv, True)
    sw = _v(w, "xfsw.sw")
    sw_set = edges(t, sw, lv, True)
    t_sw = float(sw_set[0]) if sw_set.size else math.inf
    fu, ek = reads(t, _v(w, "fd_up"), _v(w, "clk_word"), lv, t_start=timing["t_en_s"])
    fdd, _ = reads(t, _v(w, "fd_dn"), _v(w, "clk_word"), lv, t_start=timing["t_en_s"])
    out = []
    for k, (a, b) in enumerate(zip(timing["seg_starts_s"], timing["seg_ends_s"])):
        a0 = a
        span = b - a0
        n_up = int(np.sum((up_r >= a0) & (up_r < b)))
        n_dn = int(np.sum((dn_r >= a0) & (dn_r < b)))
        # the read before edge n reports the word [e(n-2) + boundary, e(n-1) + boundary)
        words = up_words = dn_words = 0
        up_missed = up_extra = dn_missed = dn_extra = 0
        for n in range(2, ek.size):
            w0, w1 = ek[n - 2], ek[n - 1]
            if not a0 <= 0.5 * (w0 + w1) < b:           # a word belongs to the bin of its middle
                continue
            words += 1
            up_words += fu[n]
            dn_words += fdd[n]
            wp = ek[n - 3] if n >= 3 else -math.inf
            lo_sure, hi_sure = w0 + NOMINAL_BOUNDARY_S + AMBIGUOUS_S, w1 + NOMINAL_BOUNDARY_S - AMBIGUOUS_S
            lo_may, hi_may = w0 + NOMINAL_BOUNDARY_S - AMBIGUOUS_S, w1 + NOMINAL_BOUNDARY_S + AMBIGUOUS_S
            for pulses_r, got, masked in ((up_r, fu[n], False), (dn_r, fdd[n], True)):
                live = (pulses_r < t_sw) | (not masked)
                in_sure = (pulses_r >= lo_sure) & (pulses_r < hi_sure) & live
                # a pulse of the word before waiting at w0 takes those up to the merge end with it
                if np.any((pulses_r >= wp + NOMINAL_BOUNDARY_S - AMBIGUOUS_S)
                          & (pulses_r < w0 + NOMINAL_BOUNDARY_S + AMBIGUOUS_S) & live):
                    in_sure &= pulses_r >= w0 + NOMINAL_MERGE_END_S + AMBIGUOUS_S
                sure = np.sum(in_sure)
                may = np.sum((pulses_r >= lo_may) & (pulses_r < hi_may) & live)
                if masked and w0 > t_sw + 2 * tw_s:
                    sure = may = 0                      # SW set: every dn masked
                if got and not may:
                    if masked:
                        dn_extra += 1
                    else:
                        up_extra += 1
                if not got and sure:
                    if masked:
                        dn_missed += 1
                    else:
                        up_missed += 1
        out.append({"offset_pct": None, "offset_lo_pct": float(timing["bin_edges_pct"][k]),
                    "offset_hi_pct": float(timing["bin_edges_pct"][k + 1]), "span_s": span,
                    "up_pulses": n_up, "dn_pulses": n_dn, "up_per_ns": n_up / span * 1e-9,
                    "dn_per_ns": n_dn / span * 1e-9, "words": words, "fd_up_words": int(up_words),
                    "fd_dn_words": int(dn_words),
                    "fd_up_per_word": up_words / words if words else math.nan,
                    "fd_dn_per_word": dn_words / words if words else math.nan,
                    "sw_set": bool(t_sw < a0), "up_words_missed": up_missed, "up_words_extra": up_extra,
                    "dn_words_missed": dn_missed, "dn_words_extra": dn_extra})
    return out


# --------------------------------------------------------------------------------------------
# The two functions the link model's block measurements call


def windows(corner: str | None, folder, tck_s: float = TCK_S) -> dict:
    """fd_faster's windows, fd_slower's enclosure, the flag widths and fd_sw's capture, at a corner,
    with the halves under bench clocks of period tck_s (TCK_S, 4 GHz: the model's figures) and the
    read check at the word clock of that clock, 8 tck_s (fd_sw's searches hold no cki: their decks
    are the same at every period).

    Decks (two runs side by side): fd_faster alone (its up loaded with fd_sw's input gates) under
    the slice's clock path from eight bench ring phases (fdf_clock_lines: four clk_buf, four
    clk_mix for ckeb and ckqeb, after one clock-only run that places them) and bench din/dinb,
    and fd_slower alone under bench quadrature clocks (dn loaded), each a
    bisection of ITERATIONS steps, then fd_sw's side searches (shortest pulses, merge boundaries:
    side_search); beside them fd_sw's boundary search (boundary_search); then fd_sw's read check at
    500 MHz of the boundaries found (read_check).
    Figures (s; every time at vdd/2 at the cells' pins):
      fdf_start_s, fdf_end_s    fd_faster's window of cki: a lone bit whose first din edge comes at
                                least fdf_start_s after cki's rising edge and whose second comes at
                                most fdf_end_s after it flags up (xf.upi). The earlier start and the
                                later end of the '010' and '101' windows, which are also given as
                                fdf_start_010_s, fdf_end_010_s, fdf_start_101_s, fdf_end_101_s.
      fdfq_start_s, fdfq_end_s  the same for the window of ckq, after ckq's rising edge (xf.upq).
      fdf_width_s               the widest of the four windows (end - start): at the 4 GHz clock no
                                lone bit longer than this flags; fdf_width_min_s the narrowest.
      fds_lead_s, fds_lag_s     fd_slower flags dn when din rises at least fds_lead_s before a
                                clock's rising edge and falls at least fds_lag_s after its falling
                                edge; the larger of the cki (xs.dni) and ckq (xs.dnq) margins, also
                                given as fds_lead_i_s, fds_lead_q_s, fds_lag_i_s, fds_lag_q_s.
      up_width_s, up_width_max_s   shortest and longest up pulse at fd_faster's output in the window
                                tests (the shortest comes from a bit that ends at the window's end).
      dn_width_s, dn_width_one_max_s  shortest and longest dn pulse from one clock phase;
      dn_width_max_s            the dn pulse of a '1' that encloses a cki and the next ckq pulse
                                (both phases in turn: the longest dn).
      sw_capture                {'capture_s': b, 'clear_end_s': b}: a flag pulse that starts at least
                                b after a rising clk_word edge is read in the word that starts at
                                that edge (read 50 ps before the edge two later), an earlier one in
                                the word before; b is the mean of the four boundaries below. (A
                                pulse that starts after b but before sw_merge_end_*_s, while one of
                                its flag from the word before is still waiting to be read, is read
                                with that one, in the word before.)
      sw_boundary_up_rise_s, sw_boundary_up_fall_s, sw_boundary_dn_rise_s, sw_boundary_dn_fall_s
                                that boundary for each flag, where the pulse turns its request
                                register from 0 to 1 (rise) and from 1 to 0 (fall), with no pulse of
                                that flag waiting; sw_boundary_rise_s, sw_boundary_fall_s the means
                                of up's and dn's.
      sw_resolution_s           the widest of the four brackets at the end (a pulse read in the word
                                before to one read in the word from the edge); sw_finest_step_s the
                                step of the last round; sw_search_pulses, sw_search_rounds the
                                pulses read and the rounds of the search; sw_mixed_s the widest span
                                over which the word changed back and forth (0 when in order).
      sw_merge_end_up_s, sw_merge_end_dn_s  with a pulse of the flag waiting to be read at an edge, a
                                second pulse that starts before this after the edge is read with it,
                                in the word before; a later one in the word from the edge.
      sw_min_width_up_s, sw_min_width_dn_s  the shortest flag pulse that fd_sw still reads;
                                sw_side_resolution_s the bracket of those and the merge searches.
      sw_table                  every capture test: (flag, rise/fall/merge, start after the edge (s),
                                word 0 or -1), from the searches and the read check.
      up_flags, dn_flags        1 when fd_faster (fd_slower) gave a pulse in its tests; 0 when it
                                gave none in any (a detector half that never flags: a circuit that
                                is bad but possible, said on stderr), and that half's figures above
                                are then absent (the model gives it no pulse: skacq.blocks).
      cpu_s                     CPU seconds of the simulations.
    A window that ends before it starts is a figure too (window_figures: a window that closes).
    Fails (FdMeasError) when a run fails, a waveform is missing or garbled, a threshold lies outside
    its search range (in a half that flagged in some tests), or a flag pulse is lost or read in two
    words.
    """
    folder = Path(folder)
    tck_s = check_period(tck_s)
    cpu0 = _cpu()

    def halves_then_side():
        r = {**fd_faster_windows(corner, folder / "fd_faster", tck_s=tck_s),
             **fd_slower_enclosure(corner, folder / "fd_slower", tck_s=tck_s)}
        return r, side_search(corner, folder / "fd_sw" / "side")

    with ThreadPoolExecutor(MAX_WORKERS) as pool:
        j1 = pool.submit(halves_then_side)
        j2 = pool.submit(boundary_search, corner, folder / "fd_sw")
        (halves, side), bound = j1.result(), j2.result()
    sw = capture_figures(bound, side, read_check(corner, folder / "fd_sw" / "reads", bound,
                                                 tw_s=TW_S if tck_s == TCK_S else CKI_PER_WORD * tck_s))
    out = combine_windows({**halves, **sw})
    out["cpu_s"] = _cpu() - cpu0
    return out


def combine_windows(r: dict) -> dict:
    """windows()' figures from the searches' results r (keys fdf_start_010, ..., fds_lead_i, ...,
    in s): per-pattern and per-phase values get an _s, and the interface's values are the widest
    window (the earlier start and the later end of '010' and '101'), the widest and narrowest of
    the four windows, and the larger of the cki and ckq enclosure margins."""
    out = window_figures(r) if r.get("up_flags", 1) else dict(r)
    if not r.get("dn_flags", 1):
        return out
    for side in ("lead", "lag"):
        for ph in "iq":
            out[f"fds_{side}_{ph}_s"] = out.pop(f"fds_{side}_{ph}")
        out[f"fds_{side}_s"] = max(out[f"fds_{side}_i_s"], out[f"fds_{side}_q_s"])
    return out


FDF_WINDOWS = tuple((pre, pat) for pre in ("fdf", "fdfq") for pat in ("010", "101"))
"""fd_faster's four windows: (the cki window 'fdf' or the ckq window 'fdfq', the pattern)."""


def window_figures(r: dict) -> dict:
    """fd_faster's window figures from its searches' results r (fd_faster_windows: keys fdf_start_010,
    fdf_end_010, ..., fdfq_end_101, in s; other keys are kept as they are): each start and end with
    an _s; fdf_start_s, fdf_end_s (and fdfq_...) the earlier start and the later end of '010' and
    '101'; fdf_width_s and fdf_width_min_s the widest and narrowest of the four windows (end -
    start of one pattern on one phase; one of 0 or less is a window that closes, said on stderr).
    FdMeasError when a start or end is missing or not finite."""
    out = dict(r)
    for pre, pat in FDF_WINDOWS:
        for e in ("start", "end"):
            key = f"{pre}_{e}_{pat}"
            if key not in out:
                raise FdMeasError(f"fd_faster's searches lack {key}")
            v = out.pop(key)
            if not isinstance(v, (int, float)) or not math.isfinite(v):
                raise FdMeasError(f"fd_faster's {key} is {v!r}, not a finite time")
            out[f"{key}_s"] = float(v)
    for pre in ("fdf", "fdfq"):
        out[f"{pre}_start_s"] = min(out[f"{pre}_start_010_s"], out[f"{pre}_start_101_s"])
        out[f"{pre}_end_s"] = max(out[f"{pre}_end_010_s"], out[f"{pre}_end_101_s"])
    widths = [out[f"{p}_end_{pat}_s"] - out[f"{p}_start_{pat}_s"] for p, pat in FDF_WINDOWS]
    if min(widths) <= 0:                  # a window that closes at the bench's clock: a figure too
        print(f"# fd_faster: a window ends before it starts ({min(widths) * 1e12:.2f} ps): it catches no lone "
              "bit at the 4 GHz clock", file=sys.stderr, flush=True)
    out["fdf_width_s"], out["fdf_width_min_s"] = max(widths), min(widths)
    return out


def dead_zone_edge_pct(lone_bit_min_s: float, window_s: float, tck_s: float = TCK_S) -> float:
    """Offset (%, data faster than the clock) below which fd_faster can flag no up.

    fd_faster's window is a clock's high half period less the start delay plus the end delay, so at
    a clock period T = tck_s (1 + x) it is window_s + (T - tck_s) / 2 wide (window_s measured at
    tck_s); with the data at their own rate, the narrowest lone bit at din stays lone_bit_min_s. A
    bit fits only if it is no wider than the window: x >= (lone_bit_min_s - window_s) / (tck_s / 2).
    Negative: the window takes the narrowest lone bit at lock, so up can come at lock."""
    if not (math.isfinite(lone_bit_min_s) and math.isfinite(window_s) and lone_bit_min_s > 0
            and window_s > 0 and tck_s > 0):
        raise FdMeasError(f"need positive finite widths, got {lone_bit_min_s!r} and {window_s!r}")
    return 100.0 * (lone_bit_min_s - window_s) / (tck_s / 2)


def flag_rates(corner: str | None, folder, offsets_pct=RATE_OFFSETS_PCT, sweep_s: float | None = None,
               rate_gbps: float = RATE_GBPS) -> dict:
    """Flag rates against frequency offset on transistors, with the channel's data, at a corner.

    One run (rates_deck): the bench transmitter's PRBS7 at exactly rate_gbps (8 Gb/s unless given;
    4 to 8 Gb/s, the continuous-rate mode's, else ValueError before any run) through the channel
    and the front end (frontend.front_end_lines) into din_buf, fd_faster, fd_slower and fd_sw wired
    as in rx_slice, fd_en rising just before the sweep. The clock (the bench ring phases, then four
    clk_buf) sweeps in frequency, smoothly (Sweep), around half the rate (4 GHz at 8 Gb/s, 2 GHz
    at 4), from the first offset of offsets_pct (rising, the data slower than the clock first: SW,
    once set by the first up, stays set, as in an acquisition from a fast clock) to the last, over
    sweep_s (None: RATE_SWEEP_BITS = 128 bits of the rate, one PRBS7 period and one bit: 16 ns at
    8 Gb/s, 32 ns at 4 Gb/s, so at 4 Gb/s the run is twice as long in time and costs about twice
    the CPU). clk_word is an eighth of the clock (500 MHz at 8 Gb/s, 250 MHz at 4), so a bin holds
    as many words at every rate. The clock is offset, not the data: in acquisition the data rate is
    fixed and the ring is off, so the channel's ISI and din's lone bits are those of the rate at
    every offset. The sweep is split into bins around each offset (edges half-way between them);
    each bin's figures hold over its span. What does not scale with the rate is a time of the
    circuit or of the channel: the sweep's start RATE_T_START_S (the channel's delay), fd_en's lead,
    clk_word's lag after p1p, the logic's read 50 ps before clk_word's edge, fd_sw's nominal
    boundary and merge end (fd_sw sees no cki), the edges and the time step.
    Figures, each an array over offsets_pct:
      offsets_pct, offset_lo_pct, offset_hi_pct, span_s   the bin: its offset, its range, its time
      up_pulses, up_per_ns             rising crossings of fd_faster's up (net fd_upr) at vdd/2
      dn_pulses, dn_per_ns             of fd_slower's dn (fd_dnr): unmasked (SW acts in fd_sw)
      words, fd_up_words, fd_dn_words, fd_up_per_word, fd_dn_per_word   words whose middle lies in
                                       the bin, and those read with fd_up (fd_dn) high 50 ps
                                       before the clk_word edge (dn masked once SW is set)
      sw_set                           SW was set before the bin
      up_words_missed, up_words_extra, dn_words_missed, dn_words_extra   reads that disagree with
                                       the pulses (a pulse within AMBIGUOUS_S of the nominal capture
                                       boundary may go to either word, and one before the merge end
                                       goes with a pulse that waits from the word before): 0
                                       expected
    and, over the whole sweep: din_lone_high_min_s, din_lone_low_min_s, din_lone_bit_min_s
    (narrowest lone '1', '0' and either, with the edges that fd_faster takes: din's and dinb's rising
    crossings of vdd/2, lone_bits), din_lone_bits (how many), up_times_s and
    dn_times_s (every flag pulse's start) with up_offset_pct and dn_offset_pct (the sweep's offset
    then), t_first_up_s (inf if none), bits (simulated, at the rate's UI), i_fd_a (mean supply
    current of fd_faster, fd_slower and fd_sw over the sweep, A), rate_gbps, sweep_s (s), cpu_s.
    The counts are those of one sweep of 128 bits (16 ns at 8 Gb/s), a few words a bin: at the
    rates of this detector (tenths of a pulse per ns near the dead zone) they are samples, not
    rates, and say so with their counts; the bit-level model takes its curve from windows() and
    din's lone bits.
    """
    folder = Path(folder)
    cpu0 = _cpu()
    deck, timing = rates_deck(corner, offsets_pct, sweep_s, rate_gbps)
    ui = timing["ui_s"]
    w = _run(deck, folder, "rates", "rates.dat")
    vdd = spice.corner_vdd(corner)
    t = w["time"]
    segs = segment_counts(t, w, timing, vdd)
    out = {"offsets_pct": np.array(timing["offsets_pct"])}
    for key in segs[0]:
        if key != "offset_pct":
            out[key] = np.array([s[key] for s in segs])
    t_a, t_b = timing["seg_starts_s"][0], timing["seg_ends_s"][-1]
    hi, lo = lone_bits(t, _v(w, "din"), vdd / 2, ui_s=ui, t_start=t_a, dinb=_v(w, "dinb"))
    if hi.size == 0 or lo.size == 0:
        raise FdMeasError("din: no lone '1' or no lone '0' in the sweep")
    out["din_lone_high_min_s"], out["din_lone_low_min_s"] = float(hi.min()), float(lo.min())
    out["din_lone_bit_min_s"] = min(out["din_lone_high_min_s"], out["din_lone_low_min_s"])
    out["din_lone_bits"] = int(hi.size + lo.size)
    sw = timing["sweep"]
    for flag, node in (("up", "fd_upr"), ("dn", "fd_dnr")):
        r = edges(t, _v(w, node), vdd / 2, True)
        r = r[(r >= t_a) & (r < t_b)]
        out[f"{flag}_times_s"], out[f"{flag}_offset_pct"] = r, sw.offset_pct(r)
    ups = edges(t, _v(w, "fd_upr"), vdd / 2, True)
    ups = ups[ups >= timing["t_en_s"]]
    out["t_first_up_s"] = float(ups[0]) if ups.size else math.inf
    out["bits"] = int(round((t_b - RATE_TX_DELAY_S) / ui))
    if "i(vddfd)" not in w:
        raise FdMeasError("waveform lacks i(vddfd)")
    keep = (t >= t_a) & (t <= t_b)
    out["i_fd_a"] = float(-np.trapezoid(w["i(vddfd)"][keep], t[keep]) / (t[keep][-1] - t[keep][0]))
    out["rate_gbps"], out["sweep_s"] = timing["rate_gbps"], timing["sweep_s"]
    out["cpu_s"] = _cpu() - cpu0
    return out


# --------------------------------------------------------------------------------------------
# Command line


def _print(out: dict, prefix: str = "") -> None:
    for k, v in out.items():
        if k == "sw_table":
            for flag, kind, tau, word in v:
                print(f"# sw capture: {flag} pulse {tau * 1e12:9.4f} ps after a clk_word edge ({kind}): word {word:+d}")
        elif k == "sw_capture":
            print(f"{prefix}sw_capture_ps = {v['capture_s'] * 1e12:.3f}")
        elif isinstance(v, np.ndarray):
            continue
        elif k.endswith("_s") and k != "cpu_s":
            print(f"{prefix}{k[:-2]}_ps = {v * 1e12:.{4 if k.startswith('sw_') else 3}f}")
        elif isinstance(v, (bool, np.bool_)):
            print(f"{prefix}{k} = {int(v)}")
        else:
            print(f"{prefix}{k} = {v:.6g}")


def main(argv=None) -> int:
    p = argparse.ArgumentParser(description="The frequency detector's block measurements at a corner.")
    p.add_argument("--corner", default=None, choices=sorted(spice.corners()),
                   help="a corner by name (default: the one that signoff set, else tt)")
    p.add_argument("--rates", action="store_true",
                   help="also run flag_rates (about 210 CPU s at 8 Gb/s at tt, 400 at 4 Gb/s)")
    p.add_argument("--rate-gbps", type=float, default=RATE_GBPS, metavar="R",
                   help="the data rate, 4 to 8 Gb/s (default 8): the windows under a clock of R / 2 and the "
                        "rates run's data at R, the clock swept around R / 2")
    p.add_argument("--lone-bit", action="store_true",
                   help="also the front end's pulse run (skacq.frontend.pulse_response, about 150 CPU s): the narrowest "
                        "lone bit that fd_faster takes, the margin and the dead zone of the widest window against it")
    p.add_argument("--at", action="append", default=[], metavar="NAME=VALUE",
                   help="with --corner: temp, vdd or a corner parameter at this value, as signoff sim --at "
                        "(skacq.fdseeds.header_at), any number of times")
    p.add_argument("--folder", type=Path, default=None)
    a = p.parse_args(argv)
    name = a.corner or spice.corner_name()
    corner = a.corner
    try:
        ui, _ = rate_timing(a.rate_gbps)
        tck = 2 * ui                            # TCK_S at 8 Gb/s
        at_rate = {} if ui == UI_S else {"tck_s": tck}
        if at_rate:
            name += f"_{a.rate_gbps:g}g"
            if a.lone_bit:
                raise ValueError("--lone-bit takes the front end's pulse run at 8 Gb/s only; the rates run "
                                 "gives the lone bits at its own rate")
        if a.at:
            from . import fdseeds
            at = fdseeds.parse_at(a.at)
            name = fdseeds.point_label(name, at).replace(" ", "_")
        folder = a.folder or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "fd" / name)
        if a.at:
            fdseeds.set_point(a.corner or spice.corner_name(), at, folder)
            corner = None
    except (ValueError, OSError, spice.SpiceError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    try:
        win = windows(corner, folder / "windows", **at_rate)
        _print(win)
        if a.lone_bit:
            from . import frontend
            lone = frontend.pulse_response(corner, folder / "pulse").fdf_lone_bit_min_s
            print(f"fdf_lone_bit_min_ps = {lone * 1e12:.2f}")
            print(f"lone_bit_margin_ps = {(lone - win['fdf_width_s']) * 1e12:.2f}")
            print(f"dead_zone_pulse_pct = {dead_zone_edge_pct(lone, win['fdf_width_s']):.3f}")
        if a.rates:
            # corner, not a.corner: with --at it is None, the point's header (set_point), as for windows
            r = flag_rates(corner, folder / "rates", **({} if not at_rate else {"rate_gbps": a.rate_gbps}))
            for k, off in enumerate(r["offsets_pct"]):
                tag = f"{'m' if off < 0 else 'p'}{abs(off):g}".replace(".", "_")
                for key in ("up_per_ns", "dn_per_ns", "fd_up_per_word", "fd_dn_per_word", "up_pulses",
                            "dn_pulses", "words", "up_words_missed", "up_words_extra", "dn_words_missed",
                            "dn_words_extra"):
                    print(f"{key}_{tag} = {r[key][k]:.6g}")
            _print({k: v for k, v in r.items() if not isinstance(v, np.ndarray)}, "rates_")
            for key, wnd in (("dead_zone_edge_pct", win["fdf_width_s"]),):
                print(f"{key} = {dead_zone_edge_pct(r['din_lone_bit_min_s'], wnd, tck):.3f}")
    except (FdMeasError, spice.SpiceError, OSError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
