"""The CTLE's bias on a DAC code step, on transistors: how far ib_ctle and v(iref) move, and how soon they are back.

`python3 -m skacq.kick --corner C --folder F` runs the bias deck (kick_deck) once for each step of
STEPS and once with the code moving every word (DITHER), and prints

    kick_<a>_<b>_ib_pct       the peak deviation of ib_ctle after the step from code a to b (%,
                              signed: + when it rose), against its settled value after the step
    kick_<a>_<b>_iref_mv      the peak deviation of v(iref) after the step (mV, signed), likewise
    kick_<a>_<b>_recover_ns   the time from the step's start to the last sample at which ib_ctle
                              lies more than RECOVER_TOL (0.2 %) off that settled value (ns)
    kick_<a>_<b>_shift_pct    the settled ib_ctle after the step against before it (%): the static
                              move, which the recovery is not measured against
    kick_dither_ib_pct        with the code stepping a -> b -> a ... every WORD_S (the
                              sigma-delta's worst: a step each word, here 127 <-> 128, the
                              DAC's largest carry), the largest deviation of ib_ctle over the
                              dither's last DITHER_KEEP words from its static value before the
                              dither began (%, signed)
    kick_dither_mean_pct      the mean of ib_ctle over those words against the static value (%)
    kick_dither_iref_mv       the largest deviation of v(iref) there (mV, signed)
    kick_<..>_ripple_pct      ib_ctle's own ripple before the step (the ring's, through vbn, vbp
                              and the mirrors): its largest deviation from its mean over the
                              BASE_S before the step (%), the floor under the figures above

The deck: the bench reference (skacq.ring.reference_source, 20 uA, 1 Mohm) into bias_gen; bias_gen's
ib_ctle through a 0 V ammeter into the CTLE's ib pin, the CTLE's inputs at rx_term's common mode
(its pads open: the link is AC-coupled), its ib_lim into din_buf's ib pin on the CTLE's outputs;
its ib_dac from idac; idac's vbn, vbp on the ring (four ring_stage, its tails and loads, band 2,
started as the ring bench starts it and oscillating) with its four clk_buf and the slice's clock
loads. Every code bit is a bench source behind 1 kohm, as the lane's controls are, stepping
between 0 and vdd with a linear edge of EDGE_S (a flip-flop's edge on a short line). One supply.
The cells are read by their ports only. Each run starts from the deck's operating point at the
first code (the ring held by its kick, skacq.ring.start_ic) and steps at T_STEP_S.

A run that fails prints NaN for its figures, says so on stderr, and the command exits 1.
"""
from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from . import ROOT, ring, spice

BAND = 2
"""The band of the runs: the top one, where the lane runs at 8 Gb/s."""
STEPS = ((0, 255), (255, 0), (127, 128), (128, 127))
"""The code steps: the DAC's full scale both ways, and its largest carry (127 -> 128, every unit
and bit switching) both ways."""
DITHER = (127, 128)
"""The codes of the dither run, a step from one to the other every WORD_S."""
WORD_S = 2e-9
"""A word of the logic (16 UI at 8 Gb/s), s: the sigma-delta can move the code once a word."""
DITHER_STEPS = 8
"""Steps of the dither run."""
DITHER_KEEP = 4
"""The dither's figures are taken over its last this many words."""
T_STEP_S = 3e-9
"""The step's start, s: after the ring's start-up (1.5 ns) and BASE_S of baseline."""
BASE_S = 1e-9
"""The baseline (the static value and the ripple) is the BASE_S before T_STEP_S."""
T_AFTER_S = 6e-9
"""Length of a step run after the step, s; the settled value is the mean over its last SETTLED_S."""
SETTLED_S = 1e-9
EDGE_S = 20e-12
"""0-100 % time of each code bit's linear edge at the bench source (s), behind 1 kohm."""
R_CODE_OHM = 1e3
"""The code lines' source resistance (ohm), as skacq.lane.controls gives them."""
RECOVER_TOL = 2e-3
"""Recovered: ib_ctle back within this share of its settled value (0.2 %)."""
MAX_STEP_S = 1e-12


def code_source(i: int, levels: list[tuple[float, int]], vdd: float) -> list[str]:
    """Bench lines for code bit i: a PWL source at node c<i>_s behind R_CODE_OHM to code<i>.
    levels: [(t_s, code)], the code from each time on (the first at t = 0); the bit's edge starts
    at each time and lasts EDGE_S. ValueError on times that do not rise by more than EDGE_S."""
    if not levels or levels[0][0] != 0:
        raise ValueError("code_source: the first level must start at t = 0")
    pts = [(0.0, vdd if (levels[0][1] >> i) & 1 else 0.0)]
    for (t0, _), (t1, c) in zip(levels, levels[1:]):
        if t1 - t0 <= EDGE_S:
            raise ValueError(f"code_source: levels at {t0:g} s and {t1:g} s are closer than an edge")
        v = vdd if (c >> i) & 1 else 0.0
        pts += [(t1, pts[-1][1]), (t1 + EDGE_S, v)]
    pwl = " ".join(f"{t:.6g} {v:.6g}" for t, v in pts)
    return [f"Vc{i} c{i}_s 0 PWL({pwl})", f"Rc{i} c{i}_s code{i} {R_CODE_OHM:g}"]


def kick_deck(levels: list[tuple[float, int]], t_stop_s: float, corner: str | None, cm: float | None,
              wrdata: str = "kick.dat") -> str:
    """The bias deck (the module's docstring) with the code following levels ([(t_s, code)]).
    t_stop_s = 0: the ring's balanced operating point at the first code (op; v(p1p) printed);
    else the transient to t_stop_s, from the operating point with the ring's kick (start_ic at cm),
    writing i(vmctle) (ib_ctle, A), v(iref), v(vbn) and v(cki) to wrdata."""
    for _, c in levels:
        if not 0 <= c < 2 ** ring.BITS:
            raise ValueError(f"kick_deck: codes 0..255, not {c}")
    vdd = spice.corner_vdd(corner)
    loads = ring.CLOCK_LOADS_F
    lines = [f"CTLE bias on code steps: " + ", ".join(f"{c} from {t * 1e9:g} ns" for t, c in levels),
             spice.header(corner),
             spice.netlist_lines(["rx_term", "bias_gen", "ctle", "din_buf", "idac", "ring_stage", "clk_buf", "clk_mix"]),
             spice.levels(["ring"]), "Vdd vdd 0 {vdd}", *ring.reference_source("iref"),
             "Xbias iref ib_ctle ib_lim ib_dac vdd 0 bias_gen",
             "Vmctle ib_ctle ib_ctle_c 0 $ ammeter: ib_ctle, bias_gen into the CTLE's input diode",
             "Xterm padp padn vcm vdd 0 rx_term $ pads open: the link is AC-coupled",
             "Xctle padp padn slp sln ib_ctle_c vdd 0 ctle",
             "Xlim slp sln ib_lim din dinb vdd 0 din_buf",
             *[l for i in range(ring.BITS) for l in code_source(i, levels, vdd)],
             *(f"Vband{i} band{i} 0 {{{'vdd' if (BAND >> i) & 1 else 0}}}" for i in range(2)),
             "Xdac ib_dac code0 code1 code2 code3 code4 code5 code6 code7 vbn vbp vdd 0 idac",
             "Xring vbn vbp band0 band1 p1p p1n p2p p2n p3p p3n p4p p4n vdd 0 ring",
             "Xbi p1p p1n cki vdd 0 clk_buf", "Xbib p1n p1p ckib vdd 0 clk_buf",
             "Xbq p3p p3n ckq vdd 0 clk_buf", "Xbqb p3n p3p ckqb vdd 0 clk_buf",
             *(f"CL{n} {n} 0 {loads[n]:g}" for n in ring.CLOCKS),
             *ring.MIX_LINES, f"CLe ckeb 0 {ring.MIX_LOAD_F:g}", f"CLqe ckqeb 0 {ring.MIX_LOAD_F:g}"]
    if t_stop_s == 0:
        return "\n".join(lines + [".control", "op", "print v(p1p)", "echo skacq_run_complete", ".endc", ".end", ""])
    lines += ["* start-up kick on stage 2, stages 1 and 3 held balanced (skacq.ring.start_ic)",
              ring.start_ic(vdd, cm), ".control",
              f"tran {MAX_STEP_S / 2:g} {t_stop_s:g} 0 {MAX_STEP_S:g}",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {wrdata} i(vmctle) v(iref) v(vbn) v(cki)",
              "echo skacq_run_complete", ".endc", ".end", ""]
    return "\n".join(lines)


def _series(t, x, name: str) -> tuple[np.ndarray, np.ndarray]:
    t, x = np.asarray(t, dtype=float), np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape or t.size < 3 or not np.all(np.isfinite(t)) \
            or not np.all(np.isfinite(x)) or np.any(np.diff(t) < 0):
        raise ValueError(f"{name}: time and values must be finite, equal-length, time ordered")
    return t, x


def window_mean(t, x, t0: float, t1: float) -> float:
    """Time average of x over [t0, t1] (trapezoids on the non-uniform grid, the ends interpolated).
    ValueError when the window does not lie inside the waveform or is empty."""
    t, x = _series(t, x, "window_mean")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"window_mean: window [{t0:g}, {t1:g}] s not inside [{t[0]:g}, {t[-1]:g}] s")
    keep = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[keep], [t1]])
    xx = np.concatenate([[np.interp(t0, t, x)], x[keep], [np.interp(t1, t, x)]])
    return float(np.sum(0.5 * (xx[1:] + xx[:-1]) * np.diff(tt)) / (t1 - t0))


def kick_figures(t, x, t_step: float, base_s: float = BASE_S, settled_s: float = SETTLED_S,
                 tol: float = RECOVER_TOL) -> dict[str, float]:
    """A kick's figures from a waveform x(t) (any unit; t in s) stepped at t_step:
      before     mean of x over the base_s before t_step
      after      mean of x over the last settled_s of the waveform
      peak       the signed deviation x - after of largest magnitude from t_step on (x's unit)
      peak_rel   peak / after
      t_peak     its time after t_step (s)
      recover_s  the time after t_step of the last sample with |x / after - 1| > tol, 0 if none, NaN if that sample lies in the settled window (no recovery seen)
      shift_rel  after / before - 1
      ripple_rel the largest |x / before - 1| over the base window
    ValueError on a malformed waveform, a step outside it, or windows that overlap the step."""
    t, x = _series(t, x, "kick_figures")
    if not (t[0] <= t_step - base_s and t_step < t[-1] - settled_s):
        raise ValueError(f"kick_figures: the step at {t_step:g} s leaves no base or settled window in "
                         f"[{t[0]:g}, {t[-1]:g}] s")
    before = window_mean(t, x, t_step - base_s, t_step)
    after = window_mean(t, x, t[-1] - settled_s, t[-1])
    if before == 0 or after == 0:
        raise ValueError("kick_figures: a zero baseline or settled value")
    post = t >= t_step
    d = x[post] - after
    k = int(np.argmax(np.abs(d)))
    out = {"before": before, "after": after, "peak": float(d[k]), "peak_rel": float(d[k] / after),
           "t_peak": float(t[post][k] - t_step), "shift_rel": after / before - 1}
    off = np.nonzero(np.abs(x[post] / after - 1) > tol)[0]
    out["recover_s"] = float(t[post][off[-1]] - t_step) if off.size else 0.0
    if off.size and t[post][off[-1]] >= t[-1] - settled_s:
        out["recover_s"] = float("nan")   # still off inside the settled window: no recovery measured
    base = (t >= t_step - base_s) & (t < t_step)
    out["ripple_rel"] = float(np.max(np.abs(x[base] / before - 1))) if base.any() else float("nan")
    return out


def dither_figures(t, x, t0: float, t1: float, static: float) -> dict[str, float]:
    """Over [t0, t1]: peak (the signed x - static of largest magnitude) and mean (the time average
    of x, window_mean) of a waveform against a static value. ValueError on a malformed waveform,
    a window outside it, or a zero static value."""
    t, x = _series(t, x, "dither_figures")
    if static == 0 or not math.isfinite(static):
        raise ValueError("dither_figures: a finite, non-zero static value needed")
    mean = window_mean(t, x, t0, t1)
    keep = (t >= t0) & (t <= t1)
    d = x[keep] - static
    k = int(np.argmax(np.abs(d)))
    return {"peak": float(d[k]), "mean": mean}


def run(levels, t_stop_s: float, folder: Path, corner: str | None) -> dict:
    """One run: the operating point at the first code, then the transient; the waveform's dict."""
    folder = Path(folder)
    vdd = spice.corner_vdd(corner)
    log = spice.run(kick_deck(levels, 0, corner, None), folder, "balanced_op")
    m = ring._P1P.search(log)
    if not m or not 0 < float(m.group(1)) < vdd:
        raise spice.SpiceError(f"kick: the ring's balanced operating point not found: {folder / 'balanced_op.log'}")
    spice.run(kick_deck(levels, t_stop_s, corner, float(m.group(1))), folder, "kick")
    w = spice.read_wrdata(folder / "kick.dat")
    key = next((k for k in w if k.lower() in ("i(vmctle)", "vmctle#branch")), None)
    if key is None or "v(iref)" not in w:
        raise spice.SpiceError(f"kick: i(vmctle) or v(iref) not written: {folder / 'kick.dat'}")
    return {"time": w["time"], "ib": w[key], "iref": w["v(iref)"]}


def bench(corner: str, folder: Path) -> tuple[list[str], bool]:
    """Every step run and the dither run at corner, in folder, one ngspice process at a time."""
    lines, ok, nan = [], True, float("nan")
    for a, b in STEPS:
        tag = f"kick_{a}_{b}"
        try:
            w = run([(0.0, a), (T_STEP_S, b)], T_STEP_S + T_AFTER_S, folder / tag, corner)
            ib = kick_figures(w["time"], w["ib"], T_STEP_S)
            vr = kick_figures(w["time"], w["iref"], T_STEP_S)
            fig = {"ib_pct": 100 * ib["peak_rel"], "iref_mv": 1e3 * vr["peak"], "recover_ns": 1e9 * ib["recover_s"],
                   "shift_pct": 100 * ib["shift_rel"], "ripple_pct": 100 * ib["ripple_rel"]}
            lines.append(f"# {tag}: ib_ctle {1e6 * ib['before']:.4f} uA before, {1e6 * ib['after']:.4f} uA after, "
                         f"peak at {1e9 * ib['t_peak']:.3f} ns; v(iref) {1e3 * vr['before']:.3f} mV before, "
                         f"{1e3 * vr['after']:.3f} mV after, peak at {1e9 * vr['t_peak']:.3f} ns")
        except (spice.SpiceError, ValueError) as err:
            ok = False
            fig = dict.fromkeys(("ib_pct", "iref_mv", "recover_ns", "shift_pct", "ripple_pct"), nan)
            print(f"# {tag}: no figure: {err}", file=sys.stderr, flush=True)
        lines += [f"{tag}_{k} = {v:.6g}" for k, v in fig.items()]
    a, b = DITHER
    levels = [(0.0, a)] + [(T_STEP_S + k * WORD_S, (b, a)[k % 2]) for k in range(DITHER_STEPS)]
    t_end = T_STEP_S + DITHER_STEPS * WORD_S
    t0 = t_end - DITHER_KEEP * WORD_S
    try:
        w = run(levels, t_end, folder / "kick_dither", corner)
        st_ib = window_mean(w["time"], w["ib"], T_STEP_S - BASE_S, T_STEP_S)
        st_vr = window_mean(w["time"], w["iref"], T_STEP_S - BASE_S, T_STEP_S)
        di = dither_figures(w["time"], w["ib"], t0, t_end, st_ib)
        dv = dither_figures(w["time"], w["iref"], t0, t_end, st_vr)
        fig = {"ib_pct": 100 * di["peak"] / st_ib, "mean_pct": 100 * (di["mean"] / st_ib - 1), "iref_mv": 1e3 * dv["peak"]}
    except (spice.SpiceError, ValueError) as err:
        ok = False
        fig = dict.fromkeys(("ib_pct", "mean_pct", "iref_mv"), nan)
        print(f"# kick_dither: no figure: {err}", file=sys.stderr, flush=True)
    lines += [f"kick_dither_{k} = {v:.6g}" for k, v in fig.items()]
    return lines, ok


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=spice.corner_name())
    ap.add_argument("--folder", type=Path, default=None)
    a = ap.parse_args(argv)
    if a.corner not in spice.corners():
        print(f"unknown corner {a.corner!r}", file=sys.stderr)
        return 2
    lines, ok = bench(a.corner, a.folder or ROOT / "build" / "kick" / a.corner)
    lines.append(spice.cpu_line(a.corner))
    print("\n".join(lines), flush=True)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
