"""The clock path on transistors: idac, four-stage ring and four clk_buf, their decks and measures.

`python3 -m skacq.ring` is the ring bench: it sweeps both bands over a few DAC codes at the
corner that $SIGNOFF_CORNER names (tt when unset) and prints

    fmin_ghz     lowest ring frequency of the two bands (GHz), band 0 at code 0 in practice
    fmax_ghz     highest ring frequency of the two bands (GHz), band 1 at code 255 in practice
    overlap_pct  overlap of the two bands' ranges, as a share (%) of the narrower band's range

Each frequency is measured on cki (clk_buf of ring stage 1) from interpolated rising crossings
of vdd/2 after the ring has settled (see measure_clock). The deck is clock_path_deck: the bench
reference current (20 uA with 1 Mohm output resistance) into bias_gen's iref when spice/bias_gen.sp
exists, else straight into idac's ib_dac; idac; ring; four clk_buf, each loaded with CLOCK_LOAD_F;
the ring started by START_IC. Six runs of 4 ns a corner.
"""
from __future__ import annotations

import os
import resource
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

import numpy as np

from . import ROOT, spice

IREF_A = 20e-6
"""Bench reference current (A), pushed into bias_gen's iref (or idac's ib_dac) through 1 Mohm."""
IREF_ROUT_OHM = 1e6
"""Output resistance of the bench reference current source (ohm)."""
CLOCK_LOAD_F = 15e-15
"""Load on each clock (F): an estimate of four StrongARM clock inputs, the Alexander
flip-flops, the deserialiser and the frequency detector, until their inputs are measured."""
T_SETTLE_S = 1.5e-9
"""Time (s) after which the ring is taken as settled: crossings before it are ignored."""
T_RUN_S = 4e-9
"""Length (s) of one bench run of the ring: 1.5 ns of start-up, then 2.5 ns measured (7 periods
or more down to 2.9 GHz). About 7 CPU seconds a run (tt)."""
MAX_STEP_S = 1e-12
"""Largest transient time step (s)."""
CODES = (0, 128, 255)
"""DAC codes swept in each band by the ring bench (the ends and the middle)."""
BITS = 8
"""Width of the DAC code."""
START_IC = ".ic v(p2p)={hi} v(p2n)={lo}"
"""Start-up kick: stage 2's outputs (the bench nets p2p, p2n on the ring's ports) set 0.2 V apart.
The balanced operating point of a symmetric differential ring is an equilibrium that ngspice
(which has no device noise) would keep; the .ic unbalances it for the first step only."""


def _corner_vdd(corner: str | None) -> float:
    return spice.corner_vdd(corner)


def reference_source(node: str) -> list[str]:
    """The bench's one reference current, as SPICE lines: IREF_A pushed into node from vdd, with
    IREF_ROUT_OHM across the source (its output resistance). Every bench that feeds bias_gen takes
    it from here, so that the clock-path search and the lane see the same current."""
    return [f"Iref vdd {node} {IREF_A:g}", f"Rref vdd {node} {IREF_ROUT_OHM:g}"]


def clock_path_deck(band: int, code: int, t_stop_s: float = T_RUN_S, corner: str | None = None,
                    wrdata: str = "clocks.dat") -> str:
    """The clock-path deck: reference, (bias_gen), idac, ring, four clk_buf with 15 fF loads.

    band: 0 (lower) or 1 (upper, band = vdd); code: DAC code 0..255 (code0 the LSB);
    t_stop_s: transient length (s). corner: a corner name, or None for $SIGNOFF_CORNER/tt (and
    $SIGNOFF_HEADER/$SIGNOFF_NETLIST when signoff sets them). The deck writes time, cki, ckib,
    ckq, ckqb (V) to `wrdata` and ends its control block with the run's end mark.
    """
    if band not in (0, 1):
        raise ValueError(f"band must be 0 or 1, not {band}")
    if not 0 <= code < 2 ** BITS:
        raise ValueError(f"code must be in 0..{2 ** BITS - 1}, not {code}")
    vdd = _corner_vdd(corner)
    has_bias_gen = (ROOT / "spice" / "bias_gen.sp").exists()
    cells = (["bias_gen"] if has_bias_gen else []) + ["idac", "ring_stage", "clk_buf"]
    bits = [f"Vc{i} code{i} 0 {{{'vdd' if (code >> i) & 1 else 0}}}" for i in range(BITS)]
    if has_bias_gen:
        ref = ["* bench reference: 20 uA with 1 Mohm output resistance into bias_gen's iref",
               *reference_source("iref"),
               "Xbias iref ib_ctle ib_lim ib_dac vdd 0 bias_gen",
               "* the CTLE and limiter mirrors go into bench diodes, as their blocks would take them",
               "NDc ib_ctle ib_ctle 0 0 nmos_lvt nfin=8 l=20n", "NDl ib_lim ib_lim 0 0 nmos_lvt nfin=8 l=20n"]
    else:
        ref = ["* bench reference in place of bias_gen: 20 uA sourced into ib_dac, 1 Mohm output resistance",
               *reference_source("ib_dac")]
    hi, lo = vdd - 0.05, vdd - 0.25
    lines = [
        f"clock path: idac, ring and four clk_buf, band {band} code {code}",
        spice.header(corner), spice.netlist_lines(cells), spice.levels(["ring"]),
        "Vdd vdd 0 {vdd}", *ref, *bits,
        f"Vband band 0 {{{'vdd' if band else 0}}}",
        "Xdac ib_dac code0 code1 code2 code3 code4 code5 code6 code7 vbn vbp vdd 0 idac",
        "Xring vbn vbp band p1p p1n p2p p2n p3p p3n p4p p4n vdd 0 ring",
        "Xbi p1p p1n cki vdd 0 clk_buf", "Xbib p1n p1p ckib vdd 0 clk_buf",
        "Xbq p3p p3n ckq vdd 0 clk_buf", "Xbqb p3n p3p ckqb vdd 0 clk_buf",
        *(f"CL{n} {n} 0 {CLOCK_LOAD_F:g}" for n in ("cki", "ckib", "ckq", "ckqb")),
        "* start-up kick on stage 2 (the balanced operating point would hold): see spice/ring.sp",
        START_IC.format(hi=f"{hi:.3f}", lo=f"{lo:.3f}"),
        ".control",
        f"tran {MAX_STEP_S / 2:g} {t_stop_s:g} 0 {MAX_STEP_S:g}",
        f"meas tran iavg avg i(vdd) from={T_SETTLE_S:g} to={t_stop_s:g}",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {wrdata} v(cki) v(ckib) v(ckq) v(ckqb)",
        "echo skacq_run_complete",
        ".endc", ".end", ""]
    return "\n".join(lines)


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
        raise ValueError(f"too few rising edges of cki after {t_settle_s:g} s: {rise.size} < {min_edges}")
    period = float(np.mean(np.diff(rise)))
    out = {"f_hz": 1.0 / period, "period_s": period, "rise_s": rise}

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
            raise ValueError(f"too few rising edges of {name}")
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
              t_stop_s: float = T_RUN_S) -> dict:
    """Simulate the clock path once in folder and measure it (measure_clock's dict, plus
    'idd_a': mean supply current after settling (A), 'cpu_s': ngspice's CPU time (s))."""
    folder = Path(folder)
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spice.run(clock_path_deck(band, code, t_stop_s, corner), folder, "clock_path")
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    m = measure_clock(spice.read_wrdata(folder / "clocks.dat"), vdd=_corner_vdd(corner))
    m["idd_a"] = -spice.measure(log, "iavg")["iavg"]
    m["cpu_s"] = (cpu1.ru_utime + cpu1.ru_stime) - (cpu0.ru_utime + cpu0.ru_stime)
    return m


def find_code(corner: str | None = None, f_target: float = 4e9, folder: Path | None = None,
              max_runs: int = 14, runner=None, seen: dict | None = None) -> tuple[int, int, float]:
    """Band and DAC code whose ring frequency is nearest f_target (Hz), and that frequency (Hz).

    A coarse sweep of codes 0, 128 and 255 in each band (6 runs, side by side), then, in the band
    whose range holds f_target (the one where it sits nearest the middle when both do), a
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
    points = [(b, c) for b in (0, 1) for c in (lo_c, mid_c, hi_c)]
    with ThreadPoolExecutor(len(points)) as pool:
        for bc, f in zip(points, pool.map(lambda bc: runner(*bc), points)):
            seen[bc] = float(f)
    coarse = {b: [seen[(b, c)] for c in (lo_c, mid_c, hi_c)] for b in (0, 1)}
    for b, (f0, f1, f2) in coarse.items():
        if not f0 < f1 < f2:
            raise RuntimeError(f"find_code: band {b} is not monotonic in the code: {f0:.4g} {f1:.4g} {f2:.4g} Hz")
    holding = [b for b in (0, 1) if coarse[b][0] <= f_target <= coarse[b][2]]
    if holding:
        band = min(holding, key=lambda b: abs(f_target - 0.5 * (coarse[b][0] + coarse[b][2])))
    else:
        band = min((0, 1), key=lambda b: min(abs(f_target - coarse[b][0]), abs(f_target - coarse[b][2])))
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

    overlap_pct = 100 * (overlap of the two bands' [min, max] ranges) / (narrower range);
    0 when they do not overlap.
    """
    r = {b: (min(f), max(f)) for b, f in freqs.items()}
    (a0, a1), (b0, b1) = r[0], r[1]
    overlap = max(0.0, min(a1, b1) - max(a0, b0))
    narrow = min(a1 - a0, b1 - b0)
    if narrow <= 0:
        raise ValueError("a band has no tuning range")
    return {"fmin_ghz": min(a0, b0) / 1e9, "fmax_ghz": max(a1, b1) / 1e9,
            "overlap_pct": 100.0 * overlap / narrow}


def main(argv=None) -> int:
    """Ring bench: both bands at CODES, at $SIGNOFF_CORNER (tt when unset)."""
    corner = None
    name = spice.corner_name()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ring" / name)
    freqs: dict[int, list[float]] = {0: [], 1: []}
    try:
        for band in (0, 1):
            for code in CODES:
                m = run_clock(band, code, folder / f"b{band}_c{code}", corner)
                freqs[band].append(m["f_hz"])
                print(f"# band {band} code {code:3d}: f = {m['f_hz'] / 1e9:.4f} GHz, "
                      f"duty = {100 * m['duty']:.2f} %, iq = {m.get('iq_deg', float('nan')):.1f} deg, "
                      f"idd = {1e3 * m['idd_a']:.3f} mA")
        figs = band_figures(freqs)
    except (spice.SpiceError, ValueError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
