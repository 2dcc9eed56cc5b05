"""The clock path on transistors: bias_gen, idac, four-stage ring, four clk_buf and two clk_mix, their decks and measures.

`python3 -m skacq.ring` is the ring bench: it sweeps the three bands over a few DAC codes at the
corner that $SIGNOFF_CORNER names (tt when unset) and prints

    fmin_ghz     lowest ring frequency of the three bands (GHz), band 0 at code 0 in practice
    fmax_ghz     highest ring frequency of the three bands (GHz), band 2 at code 255 in practice
    overlap_pct  the smallest overlap of two neighbouring bands (bands ordered by frequency), as a
                 share (%) of the narrower of the two bands' ranges

Each frequency is measured on cki (clk_buf of ring stage 1) from interpolated rising crossings
of vdd/2 after the ring has settled (see measure_clock). The deck is clock_path_deck: the bench
reference current (20 uA with 1 Mohm output resistance; IREF_A times $SIGNOFF_IREF_SCALE, which
`--at iref_scale=X` sets, for a run at an end of its tolerance) into bias_gen's iref; idac; ring; four
clk_buf, each loaded with the slice's own load of that clock (CLOCK_LOADS_F), and the slice's two
clk_mix on the eight phases (MIX_LINES: every phase carries one of their inputs, as in rx_slice); the ring started
from its balanced operating point by a kick on stage 2 with stages 1 and 3 held balanced
(start_ic). Six runs a corner (three bands at CODES, T_RUN_BAND_S long), each after an operating
point for the kick, BENCH_WORKERS side by side.

The band is a two-bit code band1 band0 (band0 the LSB) on the ring's band0 and band1 ports:
band 0 the lowest (down to 1.75 GHz, for the continuous-rate mode), band 1 the middle, band 2
the top (4 GHz at 8 Gb/s). The logic never drives 3 (ring_stage.sp says what it does).

`table(corner, folder)` is the ring table that the link model takes: f(band, code) at every
code of the three bands, from runs at TABLE_CODES of each band interpolated by a monotone cubic, and
cki's duty, the I/Q delay and each clock's duty at the measured point nearest 4 GHz in the band
that holds 4 GHz. It keeps every code with whether its clock is regular (the spread of cki's
periods within PERIOD_SPREAD_MAX; a ring that does not oscillate has none): the model can't run at
a code with no regular clock (skacq.link.NoClock), and a band that does not rise with the code is
kept as it is (band_clock). A circuit that is bad but possible gives a table and a figure, not an
error: the ring bench leaves a code with no regular clock out of its band's range
(clocked_band_figures), and says on stderr what it saw.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import resource
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

import numpy as np

from . import ROOT, spice

IREF_A = 20e-6
"""Bench reference current (A), pushed into bias_gen's iref, 1 Mohm across the source: the nominal
value that the slice's user supplies (its tolerance, and the ring at both ends of it: make iref-ends)."""
IREF_SCALE_ENV = "SIGNOFF_IREF_SCALE"
"""The environment variable that scales the bench reference for a run: `signoff sim ... --at
iref_scale=0.95` sets it (signoff gives a command bench each parameter of its point as
SIGNOFF_<NAME>), and a run by hand may set it likewise. Unset: IREF_A."""
IREF_SCALE_RANGE = (0.5, 1.5)
"""Scales outside this range are refused: a reference off by more than a half is a slip (a value
given in per cent, or as a current), not a tolerance."""
IREF_ROUT_OHM = 1e6
"""Output resistance of the bench reference current source (ohm)."""
CLOCKS = ("cki", "ckib", "ckq", "ckqb")
CLOCK_LOADS_F = {"cki": 4.0e-15, "ckib": 2.9e-15, "ckq": 2.5e-15, "ckqb": 2.3e-15}
"""Load on each clock in the slice (F): the charge that each clock's loads draw per cycle, over
vdd, in the whole slice with PRBS7 at the samplers (`SIGNOFF_CORNER=tt python3 -m skacq.ring
--slice 2 104` on commit 77a5608, the three-band ring at 4.002 GHz: 3.98, 2.91, 2.50, 2.29 fF; on
the two-band ring, band 1 code 57: 4.04, 3.11, 2.27, 2.23 fF, doc/notes/clock-table.md; the loads
move by 0.1-0.2 fF with the data's phase against the clock). cki carries a sampler, the Alexander
flip-flops, the deserialiser and both detector halves; ckqb only a sampler and fd_faster. The
ring's frequency does not depend on them (clk_buf isolates it: 5, 15 and 30 fF on each clock read
the same frequency to 0.001 % on the two-band ring), its duty and I/Q delay do a little."""
MIX_LINES = ("Xbe p1n p4p p1p p4n ckeb vdd 0 clk_mix", "Xbqe p3n p2n p3p p2p ckqeb vdd 0 clk_mix")
"""The two clk_mix of rx_slice on the ring's eight phases, wired as there: ckeb (ckib pulled toward
p4p) and ckqeb (ckqb pulled toward p2n), which end fd_faster's windows. Every phase carries one
input: p1 and p3 a main one, p2 and p4 an earlier one; no dummies (stages 1 and 3 stay alike, and
2 and 4, so cki and ckq stay a quarter period apart; spice/clk_mix.sp)."""
MIX_LOAD_F = 0.35e-15
"""Load on ckeb and on ckqeb in the clock-path deck (F): fd_faster's end-chain inverter (1 + 2
fins of gate) and its wire, estimated (fd_faster is not in this deck)."""
T_SETTLE_S = 1.5e-9
"""Time (s) after which the ring is taken as settled: crossings before it are ignored."""
T_RUN_S = 4e-9
"""Default length (s) of a clock-path deck's transient (clock_path_deck)."""
T_RUN_BAND_S = (5.5e-9, 4e-9, 3.5e-9)
"""Length (s) of one bench run of the ring in each band: 1.5 ns of start-up, then 4, 2.5 and 2 ns
measured in bands 0, 1 and 2, 4.6 periods or more at the lowest frequency that each band reached
over the specification's range (1.16, 1.92 and 2.69 GHz at ff 0 C, code 0). The frequency has
settled by 1.5 ns: measured from 2.8 ns instead, it reads the same within 0.008 % (band 0 code 0
at tt, ss and ff 0 C, band 1 at ff, band 2 at ss 100 C and tt; doc/notes/clock-three-bands.md)."""
MAX_STEP_S = 1e-12
"""Largest transient time step (s)."""
CODES = (0, 255)
"""DAC codes swept in each band by the ring bench: its ends, which give the bench's three figures
(the middle code, run until commit 3dd6bbe, moved none of them and cost a third of the runs)."""
TABLE_CODES = (0, 100, 180, 255)
"""DAC codes run in each band for the ring table: the ends, and code 100, near which band 2 holds
4 GHz at tt, ss and ff, so that the duty and I/Q delay come from a run within a few per cent of
it. On the two-band ring a monotone cubic through four codes (0, 64, 160, 255) missed runs at 21
other codes of band 1 by at most 0.012 % (a tenth of a code) at tt (doc/notes/clock-table.md);
for the three bands: doc/notes/clock-three-bands.md."""
TABLE_T_RUN_S = (5e-9, 4e-9, 3e-9)
"""Length of each table run (s) in each band: 1.5 ns of start-up, then 3.5, 2.5 and 1.5 ns
measured (4 periods or more at each band's lowest frequency)."""
F_LANE_HZ = 4e9
"""The lane's clock (Hz): the table's duty and I/Q delay are taken at the measured point nearest it."""
BITS = 8
"""Width of the DAC code."""
BANDS = 3
"""Bands of the ring: 0 (lowest) to 2 (top), driven on band0 (LSB) and band1."""
BENCH_WORKERS = 2
"""Clock-path runs of the ring bench side by side (one ngspice process a core): two, so that the
bench fits a machine of two cores; its six runs go in three pairs of one band each (codes 0 and
255 of a band take about the same time), the same CPU seconds as three side by side."""
START_IC = ".ic v(p2p)={hi} v(p2n)={lo}"
"""Start-up kick on stage 2 alone (the bench nets p2p, p2n on the ring's ports) set 0.2 V apart,
as the lane starts its slice. The balanced operating point of a symmetric differential ring is an
equilibrium that ngspice (which has no device noise) would keep; the .ic unbalances it for the
first step only. Held through the operating point, it also switches stages 3, 4 and 1, whose
clk_buf input capacitors then charge to an unbalanced level and take ~3 ns to settle at ss (the
frequency 0.1 % low at 1.5 ns): the clock path uses start_ic, which holds stages 1 and 3."""
START_IC_HELD = START_IC + " v(p1p)={cm} v(p1n)={cm} v(p3p)={cm} v(p3n)={cm}"
"""Kick on stage 2 with stages 1 and 3 held at the balanced common mode cm, so that the four
clk_buf inputs start from the balanced operating point: the frequency settles to 0.01 % within
1.5 ns at ss (doc/notes/clock-startup.md)."""


class TooFewEdges(ValueError):
    """A clock run that ended with fewer edges than the measurement needs (a ring far slower than
    the run was sized for, or one that does not oscillate)."""


LONGER_RUNS = 2
"""A clock-path run with too few edges is run again this many times at most, each time with its
measured part (after T_SETTLE_S) LONGER_FACTOR times longer: a ring far below its bands (a slip in
its bias) is measured, not refused, and a ring that does not oscillate still fails."""
LONGER_FACTOR = 4
PERIOD_SPREAD_MAX = 0.01
"""A clock whose cki periods after settling spread by more than this share of their mean
((longest - shortest) / mean) is irregular (measure_clock's 'regular'). The link model gives each
(band, code) one period, so it can carry a regular clock only: a period 1 % off moves that period's
samples by 0.02 UI at 4 GHz (a period is 2 UI), and the model would not show it. A settled ring
in a simulation with no device noise is far inside it: 0.0027 to 0.0101 % over the table's 12 runs
at ff, 0.0040 to 0.0239 % at ff 0 C (the model bench at ff on 8824225, before this limit existed); the
bias slip of tests/faults/bias_dac_mirror.patch made cki toggle with periods of 254 to 797 ps at
band 0 code 0 at ff (over 100 %)."""


def _corner_vdd(corner: str | None) -> float:
    return spice.corner_vdd(corner)


def start_ic(vdd: float, cm: float | None = None, prefix: str = "") -> str:
    """The ring's start-up .ic line: stage 2 kicked to vdd - 0.05 / vdd - 0.25 V and, when cm (V)
    is given, stages 1 and 3 held at cm (START_IC_HELD), else stage 2 alone (START_IC). prefix is
    the instance path of the ring's ports (e.g. "xs." for an rx_slice instance Xs)."""
    text = (START_IC if cm is None else START_IC_HELD).replace("v(p", f"v({prefix}p")
    return text.format(hi=f"{vdd - 0.05:.3f}", lo=f"{vdd - 0.25:.3f}", cm=f"{cm:.4f}" if cm is not None else "")


def iref_scale() -> float:
    """The bench reference's scale for this run: $SIGNOFF_IREF_SCALE (IREF_SCALE_ENV) when set, else 1.
    Raises ValueError when it is not a number, or outside IREF_SCALE_RANGE."""
    text = os.environ.get(IREF_SCALE_ENV, "").strip()
    if not text:
        return 1.0
    try:
        x = float(text)
    except ValueError:
        raise ValueError(f"{IREF_SCALE_ENV} = {text!r} is not a number") from None
    lo, hi = IREF_SCALE_RANGE
    if not lo <= x <= hi:      # NaN fails here too
        raise ValueError(f"{IREF_SCALE_ENV} = {text!r}: the reference's scale must lie in [{lo:g}, {hi:g}]")
    return x


def iref_a() -> float:
    """The bench reference current of this run (A): IREF_A times iref_scale()."""
    return IREF_A * iref_scale()


def reference_source(node: str, suffix: str = "") -> list[str]:
    """The bench's one reference current, as SPICE lines: iref_a() (IREF_A, or IREF_A times
    $SIGNOFF_IREF_SCALE for a run at an end of its tolerance) pushed into node from vdd, with
    IREF_ROUT_OHM across the source (its output resistance), after a comment that gives it. Every
    bench that feeds bias_gen takes it from here, so that the clock-path search and the lane see the
    same current. suffix names the two elements apart (Iref<suffix>, Rref<suffix>) where a deck holds
    several bias_gen. ValueError on a garbled scale (iref_scale)."""
    i, x = iref_a(), iref_scale()
    return [f"* bench reference: {i * 1e6:.4g} uA (IREF_A x {x:g}) with {IREF_ROUT_OHM / 1e6:g} Mohm output "
            f"resistance into {node}", f"Iref{suffix} vdd {node} {i:.6g}", f"Rref{suffix} vdd {node} {IREF_ROUT_OHM:g}"]


def clock_path_deck(band: int, code: int, t_stop_s: float = T_RUN_S, corner: str | None = None,
                    wrdata: str = "clocks.dat", cm: float | None = None, loads: dict | None = None,
                    subckts: dict | None = None, defs: str = "") -> str:
    """The clock-path deck: reference, bias_gen, idac, ring, four clk_buf with the slice's loads.

    band: 0, 1 or 2 (band0 its LSB, band1 its MSB, each at vdd for a 1); code: DAC code 0..255
    (code0 the LSB);
    t_stop_s: transient length (s). corner: a corner name, or None for $SIGNOFF_CORNER/tt (and
    $SIGNOFF_HEADER/$SIGNOFF_NETLIST when signoff sets them). cm: the ring's balanced common mode
    (V, balanced_cm) that start_ic holds stages 1 and 3 at; None kicks stage 2 alone. loads: F on
    each clock (CLOCK_LOADS_F when None). t_stop_s = 0 gives the deck of the balanced operating
    point alone (no kick, `op`, v(p1p) printed).
    subckts: {part: subcircuit name} to instantiate in place of the cell of that part (the parts
    bias_gen, idac, ring, clk_buf; the others keep their cells' names), whose definitions defs
    (SPICE text) holds, after the cells and levels: the mismatch bench's seed copies
    (skacq.mismatch) run in this same deck.
    bias_gen, idac with the ring, and the four clk_buf each have their own supply (vdd, vddr,
    vddb), so the deck measures their currents apart: iavg (all), iring (idac and ring), ibuf
    (clk_buf), ibias (bias_gen, with the CTLE's and limiter's mirrors into bench diodes).
    The transient writes time, cki, ckib, ckq, ckqb (V) to `wrdata`; every control block ends
    with the run's end mark.
    """
    if band not in range(BANDS):
        raise ValueError(f"band must be one of 0..{BANDS - 1}, not {band}")
    if not 0 <= code < 2 ** BITS:
        raise ValueError(f"code must be in 0..{2 ** BITS - 1}, not {code}")
    loads = dict(CLOCK_LOADS_F if loads is None else loads)
    if set(loads) != set(CLOCKS) or not all(v >= 0 for v in loads.values()):
        raise ValueError(f"loads must give a load of at least 0 F for each of {CLOCKS}: {loads!r}")
    vdd = _corner_vdd(corner)
    cells = ["bias_gen", "idac", "ring_stage", "clk_buf", "clk_mix"]
    sub = {"bias_gen": "bias_gen", "idac": "idac", "ring": "ring", "clk_buf": "clk_buf"}
    if set(subckts or {}) - set(sub):
        raise ValueError(f"subckts: parts {sorted(set(subckts) - set(sub))} are none of {sorted(sub)}")
    sub.update(subckts or {})
    bits = [f"Vc{i} code{i} 0 {{{'vdd' if (code >> i) & 1 else 0}}}" for i in range(BITS)]
    lines = [
        f"clock path: bias_gen, idac, ring, four clk_buf and two clk_mix, band {band} code {code}"
        + ("" if sub["ring"] == "ring" else f" ({', '.join(sub.values())})"),
        spice.header(corner), spice.netlist_lines(cells), spice.levels(["ring"]), *([defs] if defs else []),
        "Vdd vdd 0 {vdd}", "Vddr vddr 0 {vdd}", "Vddb vddb 0 {vdd}",
        *reference_source("iref"),
        f"Xbias iref ib_ctle ib_lim ib_dac vdd 0 {sub['bias_gen']}",
        "* the CTLE and limiter mirrors go into bench diodes, as their blocks would take them",
        f"NDc ib_ctle ib_ctle 0 0 nmos_lvt nfin=8 l=20n {spice.junction(8)}", f"NDl ib_lim ib_lim 0 0 nmos_lvt nfin=8 l=20n {spice.junction(8)}",
        *bits, *(f"Vband{i} band{i} 0 {{{'vdd' if (band >> i) & 1 else 0}}}" for i in range(2)),
        f"Xdac ib_dac code0 code1 code2 code3 code4 code5 code6 code7 vbn vbp vddr 0 {sub['idac']}",
        f"Xring vbn vbp band0 band1 p1p p1n p2p p2n p3p p3n p4p p4n vddr 0 {sub['ring']}",
        f"Xbi p1p p1n cki vddb 0 {sub['clk_buf']}", f"Xbib p1n p1p ckib vddb 0 {sub['clk_buf']}",
        f"Xbq p3p p3n ckq vddb 0 {sub['clk_buf']}", f"Xbqb p3n p3p ckqb vddb 0 {sub['clk_buf']}",
        *(f"CL{n} {n} 0 {loads[n]:g}" for n in CLOCKS),
        "* the slice's two clk_mix on the eight phases (rx_slice: ckeb, ckqeb), ckeb and",
        "* ckqeb loaded with fd_faster's end-chain inverters (MIX_LOAD_F)",
        *(ln.replace(" vdd 0 clk_mix", " vddb 0 clk_mix") for ln in MIX_LINES),
        f"CLe ckeb 0 {MIX_LOAD_F:g}", f"CLqe ckqeb 0 {MIX_LOAD_F:g}"]
    if t_stop_s == 0:
        return "\n".join(lines + [".control", "op", "print v(p1p)", "echo skacq_run_complete",
                                  ".endc", ".end", ""])
    if t_stop_s <= T_SETTLE_S:
        raise ValueError(f"t_stop_s must exceed the settling time {T_SETTLE_S:g} s")
    lines += [
        "* start-up kick on stage 2, stages 1 and 3 held balanced (see start_ic and spice/ring.sp)",
        start_ic(vdd, cm),
        ".control",
        f"tran {MAX_STEP_S / 2:g} {t_stop_s:g} 0 {MAX_STEP_S:g}",
        f"meas tran iavg avg i(vdd) from={T_SETTLE_S:g} to={t_stop_s:g}",
        f"meas tran iring avg i(vddr) from={T_SETTLE_S:g} to={t_stop_s:g}",
        f"meas tran ibuf avg i(vddb) from={T_SETTLE_S:g} to={t_stop_s:g}",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {wrdata} v(cki) v(ckib) v(ckq) v(ckqb)",
        "echo skacq_run_complete",
        ".endc", ".end", ""]
    return "\n".join(lines)


_P1P = re.compile(r"^\s*v\(p1p\)\s*=\s*([-+0-9.eE]+)\s*$", re.M | re.I)


def balanced_cm(band: int, code: int, folder: Path, corner: str | None = None,
                subckts: dict | None = None, defs: str = "") -> float:
    """The ring's balanced common mode (V): v(p1p) at the operating point of the clock-path deck
    without a kick (the symmetric ring's equilibrium, where every output sits at one level).
    subckts, defs: as clock_path_deck's."""
    log = spice.run(clock_path_deck(band, code, 0, corner, subckts=subckts, defs=defs), Path(folder), "balanced_op")
    m = _P1P.search(log)
    if not m:
        raise spice.SpiceError(f"balanced operating point: v(p1p) not printed: {Path(folder) / 'balanced_op.log'}")
    cm = float(m.group(1))
    if not 0 < cm < _corner_vdd(corner):
        raise spice.SpiceError(f"balanced operating point: v(p1p) = {cm} V lies outside the rails")
    return cm


def _crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool) -> np.ndarray:
    """Times (s) where v crosses level, rising or falling, by linear interpolation."""
    s = v - level
    if rising:
        i = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        i = np.nonzero((s[:-1] >= 0) & (s[1:] < 0))[0]
    return t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])


def _edge_time(t, v, lo, hi, starts, rising):
    """Mean lo-to-hi transition time (s) of the edges that start after each time in starts."""
    a = _crossings(t, v, lo if rising else hi, rising)
    b = _crossings(t, v, hi if rising else lo, rising)
    out = []
    for t0 in starts:
        ka, kb = a[a >= t0 - 50e-12], None
        if ka.size:
            kb = b[b > ka[0]]
        if ka.size and kb.size:
            out.append(kb[0] - ka[0])
    return float(np.mean(out)) if out else float("nan")


def measure_clock(wave: dict, vdd: float | None = None, t_settle_s: float = T_SETTLE_S,
                  min_edges: int = 4) -> dict:
    """Frequency, duty cycle and I/Q delay of the four clocks from a wrdata waveform.

    wave: dict of arrays with 'time' (s) and 'v(cki)' (V), optionally 'v(ckib)', 'v(ckq)',
    'v(ckqb)' (V). vdd: supply (V); the threshold is vdd/2 (default: the corner's supply).
    Only crossings after t_settle_s (s) count. Returns:
      f_hz            1 / mean period of cki's rising crossings (Hz)
      period_s        that mean period (s)
      period_spread   (longest - shortest period) / mean period of cki (a share)
      regular         period_spread <= PERIOD_SPREAD_MAX: a clock that the link model can carry
      duty            cki's high time / period (fraction), averaged over whole periods
      rise_s          cki's rising crossing times (s), an array
      delay_iq_s      mean delay from each cki rising crossing to the next ckq rising one (s)
      iq_deg          that delay in degrees of the period (90 when ckq lags by a quarter)
      duty_<name>     the duty of each other clock present (fraction)
      edge_20_80_s    mean 20-80 % rise and fall time of cki (s), as rise_20_80_s, fall_20_80_s
      vmin, vmax      cki's extremes after settling (V)
    Raises ValueError when fewer than min_edges rising edges of cki (or, when ckq is given,
    no ckq edge after a cki edge) are found, or when the waveform is malformed.
    """
    if vdd is None:
        vdd = _corner_vdd(None)
    try:
        t = np.asarray(wave["time"], dtype=float)
        v = np.asarray(wave["v(cki)"], dtype=float)
    except (KeyError, TypeError) as e:
        raise ValueError(f"waveform lacks time or v(cki): {e}") from e
    if t.ndim != 1 or t.shape != v.shape or t.size < 3 or not np.all(np.isfinite(t)) \
            or not np.all(np.isfinite(v)) or np.any(np.diff(t) < 0):
        raise ValueError("waveform malformed: time and v(cki) must be finite, equal-length, time ordered")
    level = vdd / 2
    keep = t >= t_settle_s
    rise = _crossings(t, v, level, True)
    rise = rise[rise >= t_settle_s]
    fall = _crossings(t, v, level, False)
    if rise.size < min_edges:
        raise TooFewEdges(f"too few rising edges of cki after {t_settle_s:g} s: {rise.size} < {min_edges}")
    periods = np.diff(rise)
    period = float(np.mean(periods))
    spread = float((periods.max() - periods.min()) / period)
    out = {"f_hz": 1.0 / period, "period_s": period, "rise_s": rise, "period_spread": spread,
           "regular": bool(spread <= PERIOD_SPREAD_MAX)}

    def duty_of(r, f):
        highs = []
        for k in range(r.size - 1):
            nxt = f[(f > r[k]) & (f < r[k + 1])]
            if nxt.size:
                highs.append(nxt[0] - r[k])
        if not highs:
            raise ValueError("no falling edge between rising edges")
        return float(np.mean(highs)) / period

    out["duty"] = duty_of(rise, fall)
    vs = v[keep]
    out["vmin"], out["vmax"] = float(vs.min()), float(vs.max())
    out["rise_20_80_s"] = _edge_time(t, v, 0.2 * vdd, 0.8 * vdd, rise, True)
    out["fall_20_80_s"] = _edge_time(t, v, 0.2 * vdd, 0.8 * vdd, fall[fall >= t_settle_s], False)
    for name in ("ckib", "ckq", "ckqb"):
        key = f"v({name})"
        if key not in wave:
            continue
        w = np.asarray(wave[key], dtype=float)
        if w.shape != t.shape:
            raise ValueError(f"waveform malformed: {key} has another length")
        r = _crossings(t, w, level, True)
        r = r[r >= t_settle_s]
        if r.size < 2:
            raise TooFewEdges(f"too few rising edges of {name}")
        out[f"duty_{name}"] = duty_of(r, _crossings(t, w, level, False))
        if name == "ckq":
            d = []
            for t0 in rise:
                nxt = r[r > t0]
                if nxt.size:
                    d.append(nxt[0] - t0)
            if not d:
                raise ValueError("no ckq rising edge after a cki rising edge")
            out["delay_iq_s"] = float(np.mean(d))
            out["iq_deg"] = 360.0 * out["delay_iq_s"] / period
    return out


def run_clock(band: int, code: int, folder: Path, corner: str | None = None,
              t_stop_s: float | None = None, loads: dict | None = None,
              subckts: dict | None = None, defs: str = "", no_clock_ok: bool = False) -> dict:
    """Simulate the clock path once in folder (the balanced operating point, then the transient)
    and measure it: measure_clock's dict, plus 'idd_a' (mean supply current of the deck after
    settling, bias_gen's CTLE and limiter mirrors included), 'idd_ring_a' (idac and ring),
    'idd_buf_a' (the four clk_buf), in A, and 'cpu_s' (the CPU time of the ngspice runs that
    ended while it ran, s: its own two runs when nothing else runs beside it).
    t_stop_s: the transient's length (s); None takes the band's bench length (T_RUN_BAND_S). A run
    with too few edges is run again longer, LONGER_RUNS times at most (LONGER_FACTOR). subckts,
    defs: the subcircuits that stand in for the cells (clock_path_deck), e.g. a seed's copies.
    no_clock_ok: a ring that still has too few edges after the longer runs (one that does not
    oscillate: a circuit that is bad but possible) gives no_clock_run's dict (f_hz NaN, regular
    False, 'no_clock' the reason) and says so on stderr, in place of raising TooFewEdges (the
    ring table and the ring bench take it so; a caller that needs a frequency keeps the error)."""
    folder = Path(folder)
    if t_stop_s is None:
        if band not in range(BANDS):
            raise ValueError(f"band must be one of 0..{BANDS - 1}, not {band}")
        t_stop_s = T_RUN_BAND_S[band]
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cm = balanced_cm(band, code, folder, corner, subckts, defs)
    for attempt in range(LONGER_RUNS + 1):
        log = spice.run(clock_path_deck(band, code, t_stop_s, corner, cm=cm, loads=loads, subckts=subckts, defs=defs),
                        folder, "clock_path")
        try:
            m = measure_clock(spice.read_wrdata(folder / "clocks.dat"), vdd=_corner_vdd(corner))
            break
        except TooFewEdges as err:
            if attempt == LONGER_RUNS:
                if not no_clock_ok:
                    raise
                print(f"# clock path band {band} code {code}: {err} in a run of {t_stop_s * 1e9:g} ns, the "
                      f"longest: no clock at this code", file=sys.stderr, flush=True)
                m = no_clock_run(str(err))
                break
            longer = T_SETTLE_S + LONGER_FACTOR * (t_stop_s - T_SETTLE_S)
            print(f"# clock path band {band} code {code}: {err} in a run of {t_stop_s * 1e9:g} ns; run again "
                  f"for {longer * 1e9:g} ns", file=sys.stderr, flush=True)
            t_stop_s = longer
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    i = spice.measure(log, "iavg", "iring", "ibuf")
    m["idd_ring_a"], m["idd_buf_a"] = -i["iring"], -i["ibuf"]
    m["idd_a"] = -(i["iavg"] + i["iring"] + i["ibuf"])
    m["cm_v"] = cm
    m["cpu_s"] = (cpu1.ru_utime + cpu1.ru_stime) - (cpu0.ru_utime + cpu0.ru_stime)
    return m


def no_clock_run(reason: str) -> dict:
    """The measure of a clock-path run whose ring gave too few edges (run_clock with no_clock_ok):
    f_hz and period_spread NaN, regular False, no_clock the reason."""
    return {"f_hz": float("nan"), "period_s": float("nan"), "period_spread": float("nan"),
            "regular": False, "no_clock": reason}


def find_code(corner: str | None = None, f_target: float = 4e9, folder: Path | None = None,
              max_runs: int = 17, runner=None, seen: dict | None = None) -> tuple[int, int, float]:
    """Band and DAC code whose ring frequency is nearest f_target (Hz), and that frequency (Hz).

    A coarse sweep of codes 0, 128 and 255 in each of the three bands (9 runs, BENCH_WORKERS side
    by side), then, in the band whose range holds f_target (the one where it sits nearest the
    middle when more than one does), a
    search on the code inside the bracketing half: each step runs the code that a straight line
    through the bracket's ends puts at f_target (the frequency rises with the code), and a plain
    halving when that step left more than half the bracket. At most max_runs runs in all.
    runner(band, code) -> f (Hz) stands in for the clock-path run (run_clock, each in its own
    subfolder of folder) in tests. seen, when given, is filled with every {(band, code): f} run.
    """
    folder = Path(folder) if folder else ROOT / "build" / "ring" / (corner or spice.corner_name()) / "find_code"
    if runner is None:
        def runner(band, code):
            return run_clock(band, code, folder / f"b{band}_c{code}", corner)["f_hz"]
    seen = {} if seen is None else seen
    seen.clear()

    def f_of(band, code):
        if (band, code) not in seen:
            if len(seen) >= max_runs:
                raise RuntimeError("find_code: run budget spent")
            seen[(band, code)] = float(runner(band, code))
        return seen[(band, code)]

    lo_c, mid_c, hi_c = 0, 2 ** (BITS - 1), 2 ** BITS - 1
    points = [(b, c) for b in range(BANDS) for c in (lo_c, mid_c, hi_c)]
    with ThreadPoolExecutor(BENCH_WORKERS) as pool:
        for bc, f in zip(points, pool.map(lambda bc: runner(*bc), points)):
            seen[bc] = float(f)
    coarse = {b: [seen[(b, c)] for c in (lo_c, mid_c, hi_c)] for b in range(BANDS)}
    for b, (f0, f1, f2) in coarse.items():
        if not f0 < f1 < f2:
            raise RuntimeError(f"find_code: band {b} is not monotonic in the code: {f0:.4g} {f1:.4g} {f2:.4g} Hz")
    holding = [b for b in range(BANDS) if coarse[b][0] <= f_target <= coarse[b][2]]
    if holding:
        band = min(holding, key=lambda b: abs(f_target - 0.5 * (coarse[b][0] + coarse[b][2])))
    else:
        band = min(range(BANDS), key=lambda b: min(abs(f_target - coarse[b][0]), abs(f_target - coarse[b][2])))
    lo, hi = (lo_c, mid_c) if f_target <= coarse[band][1] else (mid_c, hi_c)
    while hi - lo > 1 and seen[(band, lo)] < f_target < seen[(band, hi)] and len(seen) < max_runs:
        f_lo, f_hi = seen[(band, lo)], seen[(band, hi)]
        guess = lo + round((f_target - f_lo) / (f_hi - f_lo) * (hi - lo))
        guess = min(max(guess, lo + 1), hi - 1)
        width = hi - lo
        if f_of(band, guess) <= f_target:
            lo = guess
        else:
            hi = guess
        if hi - lo > width // 2 and hi - lo > 1 and len(seen) < max_runs:
            mid = (lo + hi) // 2
            if f_of(band, mid) <= f_target:
                lo = mid
            else:
                hi = mid
    cands = {c: f for (b, c), f in seen.items() if b == band}
    code = min(cands, key=lambda c: abs(cands[c] - f_target))
    return band, code, cands[code]


def relative_slope(seen: dict, band: int, code: int) -> float:
    """Relative frequency step per DAC LSB near code in band, 1/LSB, from runs {(band, code): f}.

    From the nearest run below code and the nearest above it (code itself counts on one side
    when the other side has none): (f_above - f_below) / (code_above - code_below) / f(code).
    """
    codes = sorted(c for b, c in seen if b == band)
    below = [c for c in codes if c < code] or [c for c in codes if c <= code]
    above = [c for c in codes if c > code] or [c for c in codes if c >= code]
    if not below or not above or below[-1] == above[0] or (band, code) not in seen:
        raise ValueError(f"no runs either side of code {code} in band {band}")
    lo, hi = below[-1], above[0]
    return (seen[(band, hi)] - seen[(band, lo)]) / (hi - lo) / seen[(band, code)]


def band_figures(freqs: dict[int, list[float]]) -> dict[str, float]:
    """fmin_ghz, fmax_ghz and overlap_pct from each band's frequencies (Hz) over its codes.

    freqs: {band: frequencies at its codes} for the bands 0..BANDS-1, each with at least two
    finite, positive frequencies. The bands are ordered by frequency (by the middle of each
    band's [min, max] range), and each neighbouring pair's overlap is
    100 * (overlap of their [min, max] ranges) / (the narrower of their two ranges), 0 when they
    do not overlap; overlap_pct is the smallest of them. Raises ValueError when a band is missing
    or extra, a frequency is not a positive number, or a band has no tuning range.
    """
    if not isinstance(freqs, dict) or sorted(freqs) != list(range(BANDS)):
        raise ValueError(f"band_figures: frequencies of bands 0..{BANDS - 1} needed, got "
                         f"{sorted(freqs) if isinstance(freqs, dict) else type(freqs).__name__}")
    r = {}
    for b, f in freqs.items():
        a = np.asarray(f, dtype=float)
        if a.ndim != 1 or a.size < 2 or not np.all(np.isfinite(a)) or np.any(a <= 0):
            raise ValueError(f"band_figures: band {b} needs two or more positive frequencies, got {f!r}")
        r[b] = (float(a.min()), float(a.max()))
        if r[b][1] <= r[b][0]:
            raise ValueError(f"band_figures: band {b} has no tuning range")
    order = sorted(r, key=lambda b: 0.5 * (r[b][0] + r[b][1]))
    overlaps = []
    for lo_b, hi_b in zip(order, order[1:]):
        (a0, a1), (b0, b1) = r[lo_b], r[hi_b]
        overlap = max(0.0, min(a1, b1) - max(a0, b0))
        overlaps.append(100.0 * overlap / min(a1 - a0, b1 - b0))
    return {"fmin_ghz": min(v[0] for v in r.values()) / 1e9,
            "fmax_ghz": max(v[1] for v in r.values()) / 1e9,
            "overlap_pct": min(overlaps)}


def clocked_band_figures(freqs: dict[int, list[float]]) -> dict[str, float]:
    """The ring bench's figures from the regular clocks of each band (Hz), some bands with fewer
    than two (a code with no regular clock is left out of its band: main): band_figures when every
    band has two or more; otherwise fmin_ghz and fmax_ghz over the clocks there are, and overlap_pct
    0 (a band with one clock or none has no tuning range to overlap), each band with no clock at
    all said on stderr; with no regular clock at any code, fmax_ghz 0 and no fmin_ghz (its row
    fails as not measured: a ring with no clock reaches no frequency, and 0 would pass its limit)."""
    if all(len(freqs.get(b, ())) >= 2 for b in range(BANDS)):
        return band_figures(freqs)
    every = [float(f) for b in range(BANDS) for f in freqs.get(b, ())]
    if any(not math.isfinite(f) or f <= 0 for f in every):
        raise ValueError(f"band_figures: a frequency is not a positive number: {every}")
    for b in range(BANDS):
        if len(freqs.get(b, ())) < 2:
            print(f"# band {b}: {len(freqs.get(b, ()))} regular clock(s) at its codes: no tuning range, "
                  f"so overlap_pct = 0", file=sys.stderr, flush=True)
    if not every:
        return {"fmax_ghz": 0.0, "overlap_pct": 0.0}
    return {"fmin_ghz": min(every) / 1e9, "fmax_ghz": max(every) / 1e9, "overlap_pct": 0.0}


def pchip(x, y, xi) -> np.ndarray:
    """Monotone piecewise-cubic interpolation (Fritsch and Carlson) of y(x) at xi.

    x: strictly increasing points; y: their values. Between two points the curve stays within
    their values, so a rising y gives a rising curve; the slope at an inner point is the weighted
    harmonic mean of its two secants (0 where they differ in sign), at an end point the
    three-point estimate limited to keep that. xi outside [x[0], x[-1]] raises ValueError.
    """
    x, y, xi = (np.asarray(v, dtype=float) for v in (x, y, xi))
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise ValueError("pchip needs x and y of one length, at least 2 points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y)) and np.all(np.isfinite(xi))):
        raise ValueError("pchip: a point is not finite")
    h = np.diff(x)
    if np.any(h <= 0):
        raise ValueError("pchip: x must be strictly increasing")
    if np.any(xi < x[0]) or np.any(xi > x[-1]):
        raise ValueError("pchip: a point to interpolate lies outside the data")
    d = np.diff(y) / h
    m = np.zeros_like(x)
    if x.size == 2:
        m[:] = d[0]
    else:
        for k in range(1, x.size - 1):
            if d[k - 1] * d[k] > 0:
                w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
                m[k] = (w1 + w2) / (w1 / d[k - 1] + w2 / d[k])

        def end(h0, h1, d0, d1):
            e = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
            if np.sign(e) != np.sign(d0):
                return 0.0
            if np.sign(d0) != np.sign(d1) and abs(e) > abs(3 * d0):
                return 3 * d0
            return e
        m[0] = end(h[0], h[1], d[0], d[1])
        m[-1] = end(h[-1], h[-2], d[-1], d[-2])
    k = np.clip(np.searchsorted(x, xi, side="right") - 1, 0, x.size - 2)
    t = (xi - x[k]) / h[k]
    return ((2 * t ** 3 - 3 * t ** 2 + 1) * y[k] + (t ** 3 - 2 * t ** 2 + t) * h[k] * m[k]
            + (-2 * t ** 3 + 3 * t ** 2) * y[k + 1] + (t ** 3 - t ** 2) * h[k] * m[k + 1])


def band_table(codes, f_hz, regular=None) -> np.ndarray:
    """f (Hz) at every code 0..255 of one band: band_clock's table, without the mask."""
    return band_clock(codes, f_hz, regular)[0]


def band_clock(codes, f_hz, regular=None) -> tuple[np.ndarray, np.ndarray]:
    """One band of the ring table from runs at `codes` (which must hold 0 and 255): (f, ok), f (Hz)
    and ok (whether the code has a regular clock) at every code 0..255.

    f_hz: each run's mean frequency (Hz), NaN for a run that had no clock (no_clock_run);
    regular: whether each run's clock was regular (measure_clock; default: every run regular).
    ok: a code is regular when it is a regular run's code or lies between two neighbouring runs that
    are both regular; every other code is taken as one with no regular clock (the runs do not tell
    where between a regular and an irregular run the clock stops being regular).
    f: a monotone cubic (pchip) through the runs that had a clock, regular or not (an irregular
    run's mean is what it measured), held flat beyond the first and the last of them; 0 at every
    code of a band with no clock at any run. The table is taken as the runs give it: a frequency
    that falls with the code (a DAC that is not monotonic) stays in it, for the model to run on.
    Raises ValueError when the codes are not distinct whole codes from 0 to 255, a run has neither
    a positive frequency nor NaN, or a regular run has no positive frequency."""
    codes = np.asarray(codes)
    f = np.asarray(f_hz, dtype=float)
    reg = np.ones(f.shape, dtype=bool) if regular is None else np.asarray(regular)
    if codes.ndim != 1 or codes.shape != f.shape or reg.shape != f.shape or codes.size < 2:
        raise ValueError("band_table: one frequency and one regularity for each code")
    if reg.dtype != bool:
        raise ValueError(f"band_table: regularity must be booleans, got {reg!r}")
    clocked = np.isfinite(f)
    if np.any(np.isinf(f)) or np.any(f[clocked] <= 0) or np.any(reg & ~clocked):
        raise ValueError(f"band_table: a frequency is neither a positive number nor a run with no clock: "
                         f"{f} (regular {reg})")
    order = np.argsort(codes)
    codes, f, reg, clocked = codes[order], f[order], reg[order], clocked[order]
    if codes[0] != 0 or codes[-1] != 2 ** BITS - 1 or np.any(np.diff(codes) <= 0) \
            or np.any(codes != np.round(codes)):
        raise ValueError(f"band_table: codes must be distinct whole codes from 0 to {2 ** BITS - 1}: {codes}")
    every = np.arange(2 ** BITS)
    ok = np.zeros(every.size, dtype=bool)
    ok[codes[reg].astype(int)] = True
    for a, b, ra, rb in zip(codes[:-1], codes[1:], reg[:-1], reg[1:]):
        if ra and rb:
            ok[int(a):int(b) + 1] = True
    cx, cf = codes[clocked], f[clocked]
    if cx.size == 0:
        tab = np.zeros(every.size)
    elif cx.size == 1:
        tab = np.full(every.size, float(cf[0]))
    else:
        tab = pchip(cx, cf, np.clip(every, cx[0], cx[-1]))
    return tab, ok


class NoRegularClock(ValueError):
    """A ring table in which no run gave a regular clock: there is no point to take the duty and
    the I/Q delay from, and the link model has no code to run at."""


def table_from_runs(runs: dict, f_lane_hz: float = F_LANE_HZ) -> dict:
    """The ring table from clock-path runs {(band, code): run_clock's dict}.

    Returns 'f_hz' (BANDS, 256) and 'regular' (BANDS, 256) (band_clock of each band: the frequency,
    and whether the code has a regular clock), 'codes' (the codes run in each band, as a tuple),
    'f_meas_hz' (BANDS, n; NaN for a run with no clock), 'regular_meas' (BANDS, n), 'spread'
    (BANDS, n; each run's period_spread), and from the regular run nearest f_lane_hz in the band
    that holds it (code_near's band, over the regular codes): 'iq_s' (cki rising to the next ckq
    rising, s), 'duty' ({clock: share of the period high}), 'point' ((band, code)).
    Raises ValueError unless every band 0..BANDS-1 was run, all at the same codes, and
    NoRegularClock when no run gave a regular clock.
    """
    bands = sorted({b for b, _ in runs})
    if bands != list(range(BANDS)):
        raise ValueError(f"table: runs of bands 0..{BANDS - 1} needed, got bands {bands}")
    codes = [sorted(c for b, c in runs if b == band) for band in range(BANDS)]
    if any(c != codes[0] for c in codes):
        raise ValueError(f"table: the bands were run at different codes: {codes}")
    try:
        f_meas = np.array([[runs[(b, c)]["f_hz"] for c in codes[0]] for b in range(BANDS)], dtype=float)
        reg_meas = np.array([[bool(runs[(b, c)].get("regular", True)) for c in codes[0]] for b in range(BANDS)])
        spread = np.array([[runs[(b, c)].get("period_spread", float("nan")) for c in codes[0]]
                           for b in range(BANDS)], dtype=float)
    except (KeyError, TypeError, ValueError) as e:
        raise ValueError(f"table: a run lacks its frequency: {e}") from e
    fits = [band_clock(codes[0], f_meas[b], reg_meas[b]) for b in range(BANDS)]
    f_tab = np.vstack([f for f, _ in fits])
    ok = np.vstack([k for _, k in fits])
    if not reg_meas.any():
        raise NoRegularClock(f"table: no run gave a regular clock (spreads {spread.tolist()}, "
                             f"frequencies {f_meas.tolist()} Hz)")
    lane_band = code_near(f_tab, f_lane_hz, ok)[0]
    point = min((bc for bc in runs if bc[0] == lane_band and runs[bc].get("regular", True)),
                key=lambda bc: abs(runs[bc]["f_hz"] - f_lane_hz))
    r = runs[point]
    try:
        duty = {"cki": r["duty"], **{n: r[f"duty_{n}"] for n in CLOCKS[1:]}}
        iq = r["delay_iq_s"]
    except KeyError as e:
        raise ValueError(f"table: the run at {point} lacks {e}") from e
    return {"f_hz": f_tab, "regular": ok, "codes": tuple(codes[0]), "f_meas_hz": f_meas,
            "regular_meas": reg_meas, "spread": spread, "iq_s": float(iq),
            "duty": {k: float(v) for k, v in duty.items()}, "point": point}


def table(corner: str | None, folder, workers: int = 2, codes=TABLE_CODES, runner=None) -> dict:
    """The ring table for the link model at a corner, from clock-path runs made here.

    Runs run_clock at `codes` of every band (12 runs of TABLE_T_RUN_S, `workers` side by side, each in its own
    subfolder of folder) and returns table_from_runs' dict with 'cpu_s' (the CPU seconds of
    those runs) and 'idd_a' ({(band, code): the deck's supply current, A}). The clock-path deck
    has the slice's own clock loads; its frequency agreed with the whole slice's within a third
    of a code at tt, ss and ff on the two-band ring (doc/notes/clock-table.md) and within 0.016 %
    at tt on the three bands (band 2 code 104; doc/notes/clock-three-bands.md; ss and ff not run),
    so the runs are not recalibrated.
    runner(band, code) -> run_clock's dict stands in for the runs in tests.
    A run whose ring does not oscillate, or whose periods spread by more than PERIOD_SPREAD_MAX,
    stays in the table as a run with no regular clock (table_from_runs), and a band whose
    frequency does not rise with the code is taken as it is; each is said on stderr.
    """
    folder = Path(folder)
    points = [(b, c) for b in range(BANDS) for c in codes]
    if runner is None:
        def runner(band, code):
            return run_clock(band, code, folder / f"b{band}_c{code}", corner, t_stop_s=TABLE_T_RUN_S[band],
                             no_clock_ok=True)
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max(1, workers)) as pool:
        got = list(pool.map(lambda bc: runner(*bc), points))
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    runs = dict(zip(points, got))
    out = table_from_runs(runs)
    out["cpu_s"] = (cpu1.ru_utime + cpu1.ru_stime) - (cpu0.ru_utime + cpu0.ru_stime)
    out["idd_a"] = {bc: r.get("idd_a", float("nan")) for bc, r in runs.items()}
    for (b, c), r in sorted(runs.items()):
        if not r.get("regular", True):
            what = r.get("no_clock") or (f"periods spread by {100 * r['period_spread']:.1f} % of their mean "
                                         f"({r['f_hz'] / 1e9:.4g} GHz mean), more than {100 * PERIOD_SPREAD_MAX:g} %")
            print(f"# ring table: band {b} code {c} has no regular clock: {what}", file=sys.stderr, flush=True)
    falls = [b for b in range(BANDS) if np.any(np.diff(out["f_meas_hz"][b][out["regular_meas"][b]]) <= 0)]
    for b in falls:
        print(f"# ring table: band {b} does not rise with the code over its regular runs: "
              + ", ".join(f"code {c} {f / 1e9:.4f} GHz" for c, f in zip(out["codes"], out["f_meas_hz"][b])),
              file=sys.stderr, flush=True)
    return out


def code_near(f_tab: np.ndarray, f_target: float = F_LANE_HZ, regular=None) -> tuple[int, int, float]:
    """(band, code, relative step per code there) of the table entry nearest f_target (Hz), in the
    band where f_target sits farthest inside the band's range (relative distance to the nearer end
    of [lowest, highest] frequency), of the BANDS bands, over the codes that regular (BANDS, 256)
    marks (default: every code). The step is (f[code + 1] - f[code - 1]) / 2 / f[code] (one side at
    the ends). Raises ValueError on a table of another shape, with a value at a regular code that is
    not a positive number, or with no regular code."""
    f_tab = np.asarray(f_tab, dtype=float)
    if f_tab.shape != (BANDS, 2 ** BITS):
        raise ValueError(f"code_near: a table of shape ({BANDS}, {2 ** BITS}), not {f_tab.shape}")
    ok = np.ones(f_tab.shape, dtype=bool) if regular is None else np.asarray(regular, dtype=bool)
    if ok.shape != f_tab.shape:
        raise ValueError(f"code_near: regular must have the table's shape, not {ok.shape}")
    if not np.all(np.isfinite(f_tab[ok])) or np.any(f_tab[ok] <= 0):
        raise ValueError("code_near: a table value is not a positive number")
    if not ok.any():
        raise ValueError("code_near: no code has a regular clock")

    def room(b):
        if not ok[b].any():
            return -math.inf
        lo, hi = f_tab[b][ok[b]].min(), f_tab[b][ok[b]].max()
        return min(f_target / lo - 1, 1 - f_target / hi)
    band = max(range(BANDS), key=room)
    err = np.where(ok[band], np.abs(f_tab[band] - f_target), np.inf)
    code = int(np.argmin(err))
    a, b = max(code - 1, 0), min(code + 1, 2 ** BITS - 1)
    return band, code, float((f_tab[band, b] - f_tab[band, a]) / (b - a) / f_tab[band, code])


SLICE_T_STOP_S = 7e-9
"""Length of the slice run of slice_clock (s): the channel delays the data by ~4.4 ns, so the
last 2 ns carry data through the samplers and the logic whose clock loads are measured."""
SLICE_T_CLOCK_S = 3.5e-9
"""The slice's clock is measured after this time (s): started as the lane starts it (stage 2
kicked alone), its frequency settles to 0.01 % by ~3.5 ns at ss."""
SLICE_T_LOAD_S = 5e-9
"""The clock loads are measured after this time (s), when the data have reached the samplers."""
SENSED = "_drv"
"""Suffix of the net between a clk_buf and its clock in rx_slice_sense (sense_slice)."""


def sense_slice(text: str) -> str:
    """rx_slice (spice/rx_slice.sp's text) as rx_slice_sense: each of the four clk_buf drives its
    clock (cki ckib ckq ckqb) through a 0 V source Vs_<clock>, whose current is the charge that the
    clock's loads draw. Everything else is the slice's own wiring. Raises ValueError unless the
    subcircuit and one clk_buf instance for each clock are found."""
    joined: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    out, found, named = [], set(), False
    for line in joined:
        tok = line.split()
        if tok[:2] == [".subckt", "rx_slice"]:
            line, named = line.replace("rx_slice", "rx_slice_sense", 1), True
        elif tok[:2] == [".ends", "rx_slice"]:
            line = ".ends rx_slice_sense"
        elif tok and tok[0][0] in "Xx" and tok[-1] == "clk_buf" and len(tok) == 7 and tok[3] in CLOCKS:
            ck = tok[3]
            if ck in found:
                raise ValueError(f"rx_slice: two clk_buf drive {ck}")
            found.add(ck)
            tok[3] = ck + SENSED
            line = " ".join(tok) + f"\nVs_{ck} {ck}{SENSED} {ck} 0"
        out.append(line)
    if not named or found != set(CLOCKS):
        raise ValueError(f"rx_slice: subcircuit or clk_buf instances not found (clocks found: {sorted(found)})")
    return "\n".join(out) + "\n"


def charge_per_cycle(t: np.ndarray, i: np.ndarray, edges: np.ndarray) -> float:
    """Mean charge (C) that a current i (A, into the load) delivers per cycle while positive:
    the integral of max(i, 0) from each edge to the next, averaged over the cycles. A capacitor C
    charged from 0 to vdd once a cycle gives C vdd. Raises ValueError on a malformed waveform or
    fewer than two edges inside it."""
    t, i, edges = (np.asarray(v, dtype=float) for v in (t, i, edges))
    if t.ndim != 1 or t.shape != i.shape or t.size < 3 or np.any(np.diff(t) < 0) \
            or not np.all(np.isfinite(t)) or not np.all(np.isfinite(i)):
        raise ValueError("charge_per_cycle: time and current must be finite, equal-length, time ordered")
    edges = edges[(edges >= t[0]) & (edges <= t[-1])]
    if edges.size < 2:
        raise ValueError("charge_per_cycle: fewer than two edges inside the waveform")
    # cumulative integral of the positive part (trapezoids, split where i changes sign)
    ip = np.maximum(i, 0.0)
    dt = np.diff(t)
    seg = 0.5 * (ip[:-1] + ip[1:]) * dt
    cross = (i[:-1] > 0) != (i[1:] > 0)
    if np.any(cross):
        a, b = i[:-1][cross], i[1:][cross]
        frac = a / (a - b)   # share of the step before the zero
        pos = np.where(a > 0, a * frac, b * (1 - frac))
        seg[cross] = 0.5 * pos * dt[cross]
    q = np.concatenate([[0.0], np.cumsum(seg)])
    qe = np.interp(edges, t, q)
    return float(np.mean(np.diff(qe)))


def slice_clock(band: int, code: int, corner: str | None, folder, t_stop_s: float = SLICE_T_STOP_S) -> dict:
    """The whole slice's own clock and clock loads at (band, code), from one run of the lane's deck.

    The lane's start (skacq.lane.start_state: the analog part's operating point, the ring kicked
    as the lane kicks it) and the lane's deck (skacq.lane.lane_deck: transmitter, channel,
    rx_slice, controls) with rx_slice as rx_slice_sense (sense_slice), PRBS7 from bit 0, to
    t_stop_s. Returns measure_clock's dict of the slice's four clocks after SLICE_T_CLOCK_S,
    'load_f' ({clock: charge per cycle after SLICE_T_LOAD_S / vdd, F}) and 'cpu_s'.
    """
    from . import lane
    folder = Path(folder)
    vdd = _corner_vdd(corner)
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = lane.start_state(band, code, corner, folder / "op")
    extra = []
    for ck in CLOCKS:
        m = re.search(rf"v\(xs\.{ck}\)=([-+0-9.eE]+)", start)
        if not m:
            raise spice.SpiceError(f"slice_clock: the start state has no v(xs.{ck})")
        extra.append(f"v(xs.{ck}{SENSED})={m.group(1)}")
    start += ".ic " + " ".join(extra) + "\n"
    vectors = " ".join([f"v(xs.{ck})" for ck in CLOCKS] + [f"i(v.xs.vs_{ck})" for ck in CLOCKS])
    n_bits = int(t_stop_s / lane.UI) + 16
    deck = lane.lane_deck(band=band, code=code, bits=lane.segment_bits(0, n_bits), delay=0.5e-9,
                          t_stop=t_stop_s, corner=corner, wave="slice.txt", start=start, vectors=vectors)
    deck, n = re.subn(r"^(Xs .* )rx_slice$", r"\1rx_slice_sense", deck, flags=re.M)
    if n != 1:
        raise RuntimeError("slice_clock: the lane deck's slice instance (Xs ... rx_slice) not found once")
    sub = sense_slice((ROOT / "spice" / "rx_slice.sp").read_text())
    deck = deck.replace("\n.tran ", "\n" + sub + ".tran ", 1)
    spice.run(deck, folder / "slice", "slice")
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    w = {k.replace("xs.", ""): v for k, v in spice.read_wrdata(folder / "slice" / "slice.txt").items()}
    out = measure_clock(w, vdd=vdd, t_settle_s=SLICE_T_CLOCK_S)
    t = w["time"]
    keep = t >= SLICE_T_LOAD_S
    edges = out["rise_s"][out["rise_s"] >= SLICE_T_LOAD_S]
    out["load_f"] = {}
    for ck in CLOCKS:
        key = next((k for k in w if k.lower() in (f"i(v.vs_{ck})", f"v.vs_{ck}#branch")), None)
        if key is None:
            raise spice.SpiceError(f"slice_clock: the current of Vs_{ck} was not written")
        out["load_f"][ck] = charge_per_cycle(t[keep], w[key][keep], edges) / vdd
    out["cpu_s"] = (cpu1.ru_utime + cpu1.ru_stime) - (cpu0.ru_utime + cpu0.ru_stime)
    return out


def table_main(corner: str | None, folder: Path) -> int:
    """`python3 -m skacq.ring --table`: the ring table at the corner, its runs and its cost."""
    t = table(corner, folder)
    for b in range(BANDS):
        print(f"# band {b}: " + ", ".join(
            f"code {c} {f / 1e9:.5f} GHz (spread {100 * sp:.4f} %{'' if ok else ', no regular clock'})"
            for c, f, sp, ok in zip(t["codes"], t["f_meas_hz"][b], t["spread"][b], t["regular_meas"][b])))
    band, code, step = code_near(t["f_hz"], F_LANE_HZ, t["regular"])
    print(f"# nearest 4 GHz: band {band} code {code}, {t['f_hz'][band, code] / 1e9:.5f} GHz, "
          f"{100 * step:.4f} % a code; iq {1e12 * t['iq_s']:.2f} ps, duty "
          + ", ".join(f"{k} {100 * v:.2f} %" for k, v in t["duty"].items())
          + f" (at band {t['point'][0]} code {t['point'][1]}); {t['cpu_s']:.0f} CPU s")
    return 0


def slice_main(corner: str | None, folder: Path, band: int, code: int) -> int:
    """`python3 -m skacq.ring --slice BAND CODE`: the slice's own clock and clock loads at (band,
    code), beside the clock path's run at the same code (as the table runs it)."""
    s_ = slice_clock(band, code, corner, folder / "slice")
    c = run_clock(band, code, folder / "clock_path", corner, t_stop_s=TABLE_T_RUN_S[band])
    print(f"# slice: {s_['f_hz'] / 1e9:.5f} GHz, duty {100 * s_['duty']:.2f} %, iq {1e12 * s_['delay_iq_s']:.2f} ps, "
          "loads " + ", ".join(f"{k} {1e15 * v:.2f} fF" for k, v in s_["load_f"].items())
          + f", {s_['cpu_s']:.0f} CPU s")
    print(f"# clock path: {c['f_hz'] / 1e9:.5f} GHz, duty {100 * c['duty']:.2f} %, iq {1e12 * c['delay_iq_s']:.2f} ps")
    print(f"# slice against clock path: {100 * (s_['f_hz'] / c['f_hz'] - 1):+.4f} %")
    return 0


def main(argv=None) -> int:
    """Ring bench: the three bands at CODES, at $SIGNOFF_CORNER (tt when unset). With --table, the ring
    table (table_main); with --slice BAND CODE, the slice's own clock (slice_main)."""
    p = argparse.ArgumentParser(description="the ring bench; --table or --slice for the link model's ring table")
    p.add_argument("--table", action="store_true", help="the ring table at the corner")
    p.add_argument("--slice", nargs=2, type=int, metavar=("BAND", "CODE"),
                   help="the whole slice's own clock and clock loads at BAND, CODE against the clock path")
    a = p.parse_args(argv)
    corner = None
    name = spice.corner_name()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ring" / name)
    if a.table or a.slice:
        try:
            return table_main(corner, folder / "table") if a.table else slice_main(corner, folder, *a.slice)
        except (spice.SpiceError, ValueError, RuntimeError, OSError) as e:
            print(f"error: {e}", file=sys.stderr)
            return 1
    points = [(b, c) for b in range(BANDS) for c in CODES]
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with ThreadPoolExecutor(BENCH_WORKERS) as pool:
            got = list(pool.map(lambda bc: run_clock(*bc, folder / f"b{bc[0]}_c{bc[1]}", corner, no_clock_ok=True),
                                points))
        freqs: dict[int, list[float]] = {b: [] for b in range(BANDS)}
        for (band, code), m in zip(points, got):
            if not m["regular"]:
                what = m.get("no_clock") or f"periods spread by {100 * m['period_spread']:.1f} % of their mean"
                print(f"# band {band} code {code:3d}: no regular clock ({what}); left out of the band's range",
                      file=sys.stderr, flush=True)
                continue
            freqs[band].append(m["f_hz"])
            print(f"# band {band} code {code:3d}: f = {m['f_hz'] / 1e9:.4f} GHz, "
                  f"duty = {100 * m['duty']:.2f} %, iq = {m.get('iq_deg', float('nan')):.1f} deg, "
                  f"idd = {1e3 * m['idd_a']:.3f} mA (idac and ring {1e6 * m['idd_ring_a']:.0f} uA, "
                  f"clk_buf {1e6 * m['idd_buf_a']:.0f} uA)")
        figs = clocked_band_figures(freqs)
    except (spice.SpiceError, ValueError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    for band in range(BANDS):
        print(f"# band {band}: " + (f"{min(freqs[band]) / 1e9:.4f} - {max(freqs[band]) / 1e9:.4f} GHz"
                                   if freqs[band] else "no regular clock at its codes"))
    print(f"# {len(points)} runs ({BENCH_WORKERS} side by side): "
          f"{(cpu1.ru_utime + cpu1.ru_stime) - (cpu0.ru_utime + cpu0.ru_stime):.0f} CPU s of ngspice")
    for k, v in figs.items():
        print(f"{k} = {v:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
