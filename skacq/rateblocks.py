"""Block figures at the continuous-rate mode's rates: the laws that carry the model's 8 Gb/s block
measurements to 4 and 6 Gb/s, checked on transistors (`make rate-blocks CORNER=tt`, not in CI).

The link model (skacq.link) runs at any rate from 4 to 8 Gb/s but takes its block figures from
skacq.blocks.measure, made with a 4 GHz clock and 8 Gb/s data. Where a figure depends on the rate
the model carries it by a law; this module measures each such figure at 4, 6 and 8 Gb/s (cki at
2, 3 and 4 GHz, the word clock at cki / 8) on transistors at one corner and sets it beside the
law's prediction from the 8 Gb/s measurement:

  fd_faster's windows     law: the start is fixed after the clock's rise, the end follows the
                          clock's fall less the share phi of the period by which ckeb leads ckib:
                          end(T) = end(T8) + (T - T8) (1/2 - phi) with the clocks' duty of 1/2
                          (skacq.link: c + (duty - phi) T + fdf_end - (duty - phi) fd_period,
                          phi = LinkParams.fdf_end_phase). Measured: skacq.fdmeas.fd_faster_windows
                          with the slice's clocks from bench ring phases of period T; beside it
                          ckeb's and ckqeb's measured leads over ckib and ckqb at each period.
  fd_slower's lead, lag   law: fixed. Measured: fdmeas.fd_slower_enclosure at T.
  fd_sw's capture         law: fixed after clk_word's rising edge. fd_sw sees no cki, and its
                          boundary and side searches' decks are the same at every rate (made once,
                          at 8 Gb/s, as the model bench makes them); the check at each rate is the
                          read check (fdmeas.read_check) at that rate's word clock, 8 T: pulses
                          5 ps plus the search's resolution either side of the 8 Gb/s boundaries,
                          each of which must be read in the word that boundary gives.
  the lone bits, the dead zone   no law: the narrowest lone bit at din (as fd_faster takes it) from
                          a run of the front end with the channel's data at each rate
                          (frontend.slicer_run), and the dead zone from it and the window measured
                          at that rate (fdmeas.dead_zone_edge_pct at T); beside them the model's
                          lone bit (its slicer waveform's crossings plus din's and dinb's delays
                          from the 8 Gb/s pulse run) and the dead zone that the model takes.
  din's and dinb's delays law: fixed after the slicer input's crossing (the model's din edges:
                          skacq.link.din_edges). Measured: frontend.din_timing on each rate's run.
  clk_word's delay        law: fixed after the cki edge that raises it. Measured:
                          datapath.clk_word_delay with cki at 2, 3 and 4 GHz.
  the front end           law: the slicer input at any rate is the superposition of the steps
                          s(tau) = sum_j 2 p(tau - j UI8) of the 8 Gb/s pulse at the transitions
                          (skacq.link.FrontEnd). Checked: the transistors' slicer input in the run
                          at each rate against skacq.link.slicer_waveform of the 8 Gb/s pulse at the
                          same bits and rate, over one PRBS7 period: rms and peak difference, and
                          the eye height of each (skacq.eye, centres classed by the bits sent).
At 8 Gb/s every deck is the model bench's own (the same decks as skacq.blocks.measure's windows,
pulse and word clock), so those figures are the model's.

Prints `name = number` lines, rbR_... for rate R in Gb/s (ps, mV, %), and the CPU seconds of its
simulations; exits 1 when a simulation fails or a measure finds nothing. A law that fails its check
is a figure (and a line on stderr), not a failure of the run. Cost: 796 / 732 / 776 CPU s of
ngspice at tt / ss / ff with the slice's clock path in fd_faster's window decks and two clk_mix
(about 12 minutes with two ngspice at once; 1047 / 928 / 840 with four clk_mix of twice the
coupling, 549 / 607 / 565 on 48ecf07 with bench PWL clocks); what its figures showed
is in the datasheet's section on the block figures at the continuous-rate mode's rates.
"""
from __future__ import annotations

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from . import ROOT, datapath, eye, fdmeas, frontend, link, measure, spice

RATES_GBPS = (4.0, 6.0, 8.0)
"""The rates of the check, Gb/s: the continuous-rate range's ends and its middle."""
REF_RATE_GBPS = 8.0
"""The rate of the model's block measurements (cki at 4 GHz)."""
RATE_ITERATIONS = 10
"""Bisection steps of the window and enclosure searches at every rate of the check: brackets of
50 ps / 2**10 = 0.05 ps (fd_faster's ends) and 40 ps / 2**10 = 0.04 ps (fd_slower), where the
model bench's 6 steps leave 0.78 and 0.63 ps, as wide as the laws' errors to be seen. The first 6
steps at 8 Gb/s are the model bench's own decks."""
MODEL_STEP_S = 0.5e-12
"""Grid of the model's slicer waveform for its eye, s (skacq.eye interpolates the crossings)."""


class RateBlocksError(RuntimeError):
    """A check that can't be made: a garbled or missing figure or waveform."""


def tck_of_rate(rate_gbps: float) -> float:
    """cki's period (s) at a data rate (Gb/s): two UI (link.ui_of_rate; ValueError outside 4 to 8)."""
    return 2.0 * link.ui_of_rate(rate_gbps)


def rate_tag(rate_gbps: float) -> str:
    """The figure lines' prefix for a rate: rb4_, rb6_, rb8_ (rb6p5_ for 6.5 Gb/s)."""
    link.ui_of_rate(rate_gbps)
    return "rb" + f"{float(rate_gbps):g}".replace(".", "p") + "_"


# --------------------------------------------------------------------------------------------
# The laws and the comparisons (pure functions, tested on known answers)

WINDOW_KEYS = tuple(f"{pre}_{e}_{pat}_s" for pre, pat in fdmeas.FDF_WINDOWS for e in ("start", "end"))
"""fd_faster's eight window figures (fdmeas.window_figures' per-pattern, per-phase keys)."""


def _time(d: dict, k: str, what: str) -> float:
    if k not in d:
        raise RateBlocksError(f"{what} lacks {k}")
    try:
        v = float(d[k])
    except (TypeError, ValueError):
        raise RateBlocksError(f"{what}'s {k} is {d[k]!r}, not a time") from None
    if not math.isfinite(v):
        raise RateBlocksError(f"{what}'s {k} is {v!r}, not a finite time")
    return v


def window_law(ref: dict, tck_ref_s: float, tck_s: float, duty: float = 0.5,
               phase: float = link.LinkParams.fdf_end_phase) -> dict:
    """fd_faster's windows at a clock of period tck_s by the model's law from those measured at
    tck_ref_s (ref: window_figures' keys, WINDOW_KEYS): each start as measured; each end moved by
    (duty - phase) (tck_s - tck_ref_s): the clock's fall less the share `phase` of the period by
    which ckeb (ckqeb) leads ckib (ckqb) (skacq.link: c + (duty - phi) T + fdf_end -
    (duty - phi) fd_period, phi = LinkParams.fdf_end_phase unless given). RateBlocksError on a
    missing or garbled figure, period or share."""
    for x in (tck_ref_s, tck_s):
        if not (isinstance(x, (int, float)) and math.isfinite(x) and x > 0):
            raise RateBlocksError(f"clock periods must be positive and finite, got {tck_ref_s!r} and {tck_s!r}")
    if not 0 < duty < 1:
        raise RateBlocksError(f"duty must lie strictly between 0 and 1, got {duty!r}")
    if not (isinstance(phase, (int, float)) and math.isfinite(phase) and 0 <= phase < duty):
        raise RateBlocksError(f"the end's share of the period must lie from 0 to under the duty, got {phase!r}")
    out = {}
    for k in WINDOW_KEYS:
        v = _time(ref, k, "the reference windows")
        out[k] = v + ((duty - phase) * (tck_s - tck_ref_s) if "_end_" in k else 0.0)
    return out


def law_errors(measured: dict, predicted: dict, keys=WINDOW_KEYS) -> dict:
    """measured - predicted (s) for each key, and 'max_abs_s' (the largest magnitude, s) and
    'worst' (its key); RateBlocksError when a key is missing or not finite in either."""
    err = {k: _time(measured, k, "the measured figures") - _time(predicted, k, "the law's figures") for k in keys}
    if not err:
        raise RateBlocksError("no figure to compare")
    worst = max(err, key=lambda k: abs(err[k]))
    return {**err, "max_abs_s": abs(err[worst]), "worst": worst}


def superposition(t, v_tr, v_model, t_a: float, t_b: float) -> dict:
    """The transistors' waveform v_tr against the model's v_model on the same time points t (s),
    within [t_a, t_b]: rms_v and peak_v (the largest |v_tr - v_model|, V), mean_v (the mean
    difference, V), t_peak_s (where the peak is), points. Each point weighs the time it stands for
    (trapezoids), so ngspice's uneven steps do not weigh where it stepped finely. RateBlocksError on
    garbled input or a window with fewer than 2 points."""
    t, a = measure.waveform(t, v_tr, "transistors' waveform", RateBlocksError)
    _, b = measure.waveform(t, v_model, "model's waveform", RateBlocksError)
    if not (math.isfinite(t_a) and math.isfinite(t_b) and t_b > t_a):
        raise RateBlocksError(f"window [{t_a!r}, {t_b!r}] is empty or not finite")
    m = (t >= t_a) & (t <= t_b)
    if m.sum() < 2:
        raise RateBlocksError(f"{int(m.sum())} points in the window [{t_a:.4g}, {t_b:.4g}] s")
    tt, d = t[m], (a - b)[m]
    span = tt[-1] - tt[0]
    rms = math.sqrt(float(np.trapezoid(d * d, tt)) / span)
    k = int(np.argmax(np.abs(d)))
    return {"rms_v": rms, "peak_v": float(abs(d[k])), "mean_v": float(np.trapezoid(d, tt) / span),
            "t_peak_s": float(tt[k]), "points": int(m.sum())}


def pulse_model(pr) -> SimpleNamespace:
    """The front end of the link model from a pulse response (frontend.PulseResponse or its dict):
    what link.slicer_waveform and link.FrontEnd take (dt_s, t0_s, v, dc_v; ui_s the 8 Gb/s UI)."""
    d = pr if isinstance(pr, dict) else vars(pr)
    try:
        ns = SimpleNamespace(dt_s=float(d["dt_s"]), t0_s=float(d["t0_s"]), v=np.asarray(d["v"], dtype=float),
                             dc_v=float(d["dc_v"]), ui_s=link.UI_S)
    except (KeyError, TypeError, ValueError) as e:
        raise RateBlocksError(f"not a pulse response ({e})") from None
    if ns.v.ndim != 1 or ns.v.size < 4 or not np.all(np.isfinite(ns.v)) or not ns.dt_s > 0:
        raise RateBlocksError("the pulse must be a finite 1-D array on a positive step")
    return ns


def step_crossing(pr) -> float:
    """tau (s after a bit's start at the transmitter's EMF) at which one transition reaches half its
    settled step at the slicer input (link.FrontEnd's tau_x of the pulse)."""
    try:
        return float(link.FrontEnd(pulse_model(pr)).tau_x)
    except link.LinkParamsError as e:
        raise RateBlocksError(f"the pulse gives no step: {e}") from None


def model_lone_bits(t, v_model, bits, t_tx_s: float, ui_s: float, tau_x_s: float, t_a: float, t_b: float,
                    din_rise_s: float, dinb_rise_s: float) -> dict:
    """The model's narrowest lone bit as fd_faster takes it, as skacq.link's din_edges makes din:
    each transition of the bits sent (bit m from t_tx_s + m ui_s at the transmitter) crosses zero
    at the slicer at the crossing of its own direction nearest t_m + tau_x_s within half a UI (one
    crossing a transition, however the waveform wanders near zero), a rising one delayed by
    din_rise_s (din's rise: where fd_faster takes a data rise), a falling one by dinb_rise_s
    (dinb's rise: a data fall); a lone bit is an interval between consecutive edges that rounds to
    one UI, between transitions whose crossings lie within [t_a, t_b]. Returns lone_bit_min_s and
    lone_bits (how many). RateBlocksError on garbled input, a transition with no crossing in its
    half UI (an eye closed at the crossing) or no lone bit."""
    t, v = measure.waveform(t, v_model, "model's waveform", RateBlocksError)
    for x in (t_tx_s, ui_s, tau_x_s, din_rise_s, dinb_rise_s):
        if not (isinstance(x, (int, float)) and math.isfinite(x)):
            raise RateBlocksError(f"need finite times, got {(t_tx_s, ui_s, tau_x_s, din_rise_s, dinb_rise_s)!r}")
    if not ui_s > 0:
        raise RateBlocksError(f"ui_s must be positive, got {ui_s!r}")
    b = np.asarray(bits)
    if b.ndim != 1 or b.size < 3 or not np.isin(b, (0, 1)).all():
        raise RateBlocksError("bits must be a sequence of 0 and 1, at least three")
    rises = measure.crossings(t, v, 0.0, rising=True)
    falls = measure.crossings(t, -v, 0.0, rising=True)
    m = np.flatnonzero(np.diff(b)) + 1                      # bits that start a transition
    x0 = t_tx_s + m * ui_s + tau_x_s
    keep = (x0 >= t_a) & (x0 <= t_b)
    m, x0 = m[keep], x0[keep]
    if m.size < 3:
        raise RateBlocksError(f"{m.size} transitions in the window")
    edges, up = [], b[m] == 1
    for xm, u in zip(x0, up):
        c = rises if u else falls
        c = c[np.abs(c - xm) <= ui_s / 2]
        if c.size == 0:
            raise RateBlocksError(f"the transition expected at {xm * 1e9:.4f} ns has no crossing within half a UI")
        edges.append(float(c[np.argmin(np.abs(c - xm))]) + (din_rise_s if u else dinb_rise_s))
    e = np.array(edges)
    gaps = np.diff(e)
    lone = (np.round(gaps / ui_s) == 1) & (np.diff(m) == 1)
    if not lone.any():
        raise RateBlocksError("no lone bit in the model's waveform")
    return {"lone_bit_min_s": float(gaps[lone].min()), "lone_bits": int(lone.sum())}


def eye_height(t, v, ui_s: float, t_a: float, t_b: float, bits, t_bit0_s: float) -> float:
    """Eye height (V, negative when a centre lies on the wrong side) of v within [t_a, t_b], the
    centres classed by the bits sent (bit k at the slicer from t_bit0_s + k ui_s): skacq.eye."""
    try:
        return float(eye.eye(t, v, ui_s, t_a, t_b, bits=np.asarray(bits), t_bit0=t_bit0_s).height_v)
    except eye.EyeError as e:
        raise RateBlocksError(f"eye: {e}") from None


def front_end_check(pr, run: dict) -> dict:
    """The superposition check of one slicer run (frontend.slicer_run) against the model's waveform
    from the pulse pr: superposition's figures, the eye height of each (eye_tr_v, eye_model_v), and
    the model's lone bit (model_lone_bits, with pr's din_delay_rise_s and dinb_delay_rise_s)."""
    fe = pulse_model(pr)
    d = pr if isinstance(pr, dict) else vars(pr)
    try:
        t, v, bits, t_a, t_b, ui = run["t"], run["v"], run["bits"], run["t_a"], run["t_b"], float(run["ui_s"])
    except KeyError as e:
        raise RateBlocksError(f"the slicer run lacks {e}") from None
    t_x = frontend.PR_DELAY_S + step_crossing(pr)
    vm = link.slicer_waveform(fe, bits, frontend.PR_DELAY_S, np.asarray(t, dtype=float), ui_s=ui)
    out = superposition(t, v, vm, t_a, t_b)
    tg = np.arange(t_a - ui, t_b + ui, MODEL_STEP_S)
    vg = link.slicer_waveform(fe, bits, frontend.PR_DELAY_S, tg, ui_s=ui)
    out["eye_tr_v"] = eye_height(t, v, ui, t_a, t_b, bits, t_x)
    out["eye_model_v"] = eye_height(tg, vg, ui, t_a, t_b, bits, t_x)
    ml = model_lone_bits(tg, vg, bits, frontend.PR_DELAY_S, ui, t_x - frontend.PR_DELAY_S, t_a, t_b,
                         _time(d, "din_delay_rise_s", "the pulse"), _time(d, "dinb_delay_rise_s", "the pulse"))
    out["model_fdf_lone_bit_min_s"] = ml["lone_bit_min_s"]
    return out


def step_ripple(pr) -> float:
    """The settled step's spread over the phases of a UI (V): s(tau) = sum_j 2 p(tau - j UI) past the
    pulse's span is 2 sum_j p at each of the pulse's phases (its samples a UI apart); a linear front
    end's settled step is flat, so the spread (max - min over the phases) is what the fit left in
    the pulse's areas phase by phase. RateBlocksError unless the pulse's grid divides the 8 Gb/s UI."""
    fe = pulse_model(pr)
    n = int(round(link.UI_S / fe.dt_s))
    if n < 1 or abs(n * fe.dt_s - link.UI_S) > 1e-6 * link.UI_S or fe.v.size % n:
        raise RateBlocksError(f"the pulse's grid ({fe.dt_s!r} s, {fe.v.size} points) is not whole UIs")
    sums = 2.0 * fe.v.reshape(-1, n).sum(axis=0)
    return float(np.ptp(sums))


def rate_fit_check(run: dict, pr) -> dict:
    """The remedy's figures at a rate: a pulse fitted to that rate's own slicer run (frontend.fit_pulse
    with its UI, the 8 Gb/s fit's span and grid in UI of that rate), and the superposition of its
    steps against the same run: residual_v (the fit's rms residual), rms_v, peak_v, eye_model_v, and
    the model's lone bit from it (model_fdf_lone_bit_min_s, din's and dinb's delays from pr, the
    8 Gb/s pulse run)."""
    try:
        t, v, bits, t_a, t_b, ui = run["t"], run["v"], run["bits"], run["t_a"], run["t_b"], float(run["ui_s"])
    except KeyError as e:
        raise RateBlocksError(f"the slicer run lacks {e}") from None
    try:
        f = frontend.fit_pulse(t, v, bits, frontend.PR_DELAY_S, t_a, t_b, ui_s=ui)
    except frontend.FrontEndError as e:
        raise RateBlocksError(f"the fit at {1e-9 / ui:.4g} Gb/s: {e}") from None
    fe = SimpleNamespace(dt_s=f.dt_s, t0_s=f.t0_s, v=f.v, dc_v=f.dc_v, ui_s=ui)
    out = superposition(t, v, link.slicer_waveform(fe, bits, frontend.PR_DELAY_S, np.asarray(t, float), ui_s=ui),
                        t_a, t_b)
    tg = np.arange(t_a - ui, t_b + ui, MODEL_STEP_S)
    t_x = frontend.PR_DELAY_S + float(link.FrontEnd(fe).tau_x)
    out["eye_model_v"] = eye_height(tg, link.slicer_waveform(fe, bits, frontend.PR_DELAY_S, tg, ui_s=ui), ui,
                                    t_a, t_b, bits, t_x)
    out["residual_v"] = float(f.residual_v_rms)
    d = pr if isinstance(pr, dict) else vars(pr)
    out["model_fdf_lone_bit_min_s"] = model_lone_bits(
        tg, link.slicer_waveform(fe, bits, frontend.PR_DELAY_S, tg, ui_s=ui), bits, frontend.PR_DELAY_S, ui,
        t_x - frontend.PR_DELAY_S, t_a, t_b, _time(d, "din_delay_rise_s", "the pulse"),
        _time(d, "dinb_delay_rise_s", "the pulse"))["lone_bit_min_s"]
    return out


def din_delays(run: dict, vdd: float) -> dict:
    """din's rise after a rising slicer-input zero crossing and dinb's rise after a falling one, the
    edges that fd_faster takes (frontend.din_timing over the run's window; means, s): rise_s,
    dinb_rise_s. RateBlocksError when the run lacks a waveform or din_timing fails."""
    try:
        t, v, din, dinb = run["t"], run["v"], run["din"], run["dinb"]
        d = frontend.din_timing(t, v, din, vdd, run["t_a"], run["t_b"], ui_s=float(run["ui_s"]))
        db = frontend.din_timing(t, -np.asarray(v), dinb, vdd, run["t_a"], run["t_b"], ui_s=float(run["ui_s"]))
    except KeyError as e:
        raise RateBlocksError(f"the slicer run lacks {e}") from None
    except (frontend.FrontEndError, measure.MeasureError) as e:
        raise RateBlocksError(f"din's timing: {e}") from None
    return {"rise_s": d["delay_rise_s"], "dinb_rise_s": db["delay_rise_s"]}


def read_check_at(corner, folder, bound: dict, tw_s: float) -> dict:
    """fdmeas.read_check of the 8 Gb/s boundaries at the word period tw_s: {'ok': 1, 'faults': ''}
    when every pulse was read in the word its boundary gives, {'ok': 0, 'faults': what was read}
    when not (the law fails: a figure, said on stderr). Any other failure raises."""
    try:
        fdmeas.read_check(corner, folder, bound, tw_s=tw_s)
    except fdmeas.FdMeasError as e:
        if not str(e).startswith("fd_sw read check: "):
            raise
        print(f"# fd_sw at a word of {tw_s * 1e9:.4g} ns: {e}", file=sys.stderr, flush=True)
        return {"ok": 0, "faults": str(e)}
    return {"ok": 1, "faults": ""}


# --------------------------------------------------------------------------------------------
# The runs


def measure_rates(corner: str | None, folder, rates=RATES_GBPS) -> dict:
    """Every run of the check at the corner (see the module's doc), in subfolders of folder, three
    chains side by side (each waits for its ngspice runs; $SKACQ_SPICE_JOBS caps them): the
    front end (the 8 Gb/s pulse run, then the slicer runs at the other rates, whose clock phase
    comes from it), fd_sw (the boundary search, then the read checks at each rate, then the word
    clock's runs), and the halves (fd_faster's and fd_slower's searches at each rate, fd_sw's side
    search). Returns the measurements by name and rate, and cpu_s."""
    folder = Path(folder)
    rates = sorted({float(r) for r in rates} | {REF_RATE_GBPS}, reverse=True)
    for r in rates:
        link.ui_of_rate(r)
    cpu0 = spice.child_cpu_s()
    tck = {r: tck_of_rate(r) for r in rates}
    tck[REF_RATE_GBPS] = fdmeas.TCK_S
    sub = {r: folder / rate_tag(r).rstrip("_") for r in rates}

    def front_end():
        pr = frontend.pulse_response(corner, sub[REF_RATE_GBPS] / "pulse")
        t_x = frontend.PR_DELAY_S + step_crossing(pr)
        runs = {}
        for r in rates:
            if r != REF_RATE_GBPS:
                ui = link.ui_of_rate(r)
                ph = frontend.rate_clock_phase(ui, t_x)
                runs[r] = frontend.slicer_run(corner, sub[r] / "slicer", ui, ph)
                runs[r]["clock_phase_s"] = ph
        return pr, runs

    def sw_and_word_clock():
        bound = fdmeas.boundary_search(corner, sub[REF_RATE_GBPS] / "fd_sw")
        reads = {}
        for r in rates:
            tw = fdmeas.TW_S if r == REF_RATE_GBPS else fdmeas.CKI_PER_WORD * tck[r]
            reads[r] = read_check_at(corner, sub[r] / "fd_sw" / "reads", bound, tw)
        cw = {r: datapath.clk_word_delay(corner, sub[r] / "clk_word",
                                         **({} if r == REF_RATE_GBPS else {"f_ck_hz": 1.0 / tck[r]}))
              for r in rates}
        return bound, reads, cw

    def halves():
        out = {}
        for r in rates:
            kw = {"iterations": RATE_ITERATIONS, **({} if r == REF_RATE_GBPS else {"tck_s": tck[r]})}
            out[r] = {**fdmeas.fd_faster_windows(corner, sub[r] / "fd_faster", **kw),
                      **fdmeas.fd_slower_enclosure(corner, sub[r] / "fd_slower", **kw)}
            if r == REF_RATE_GBPS:
                side = fdmeas.side_search(corner, sub[r] / "fd_sw" / "side")
        return out, side

    with ThreadPoolExecutor(3) as pool:
        jf, js, jh = pool.submit(front_end), pool.submit(sw_and_word_clock), pool.submit(halves)
        (pr, runs), (bound, reads, cw), (hv, side) = jf.result(), js.result(), jh.result()
    for r in rates:
        for k in ("up_flags", "dn_flags"):
            if not hv[r].get(k, 0):
                raise fdmeas.FdMeasError(f"at {r:g} Gb/s a detector half never flagged ({k} 0): no window to check")
    sw = fdmeas.capture_figures(bound, side, {"_table": []})
    win = {r: fdmeas.combine_windows(hv[r]) for r in rates}
    return {"rates": rates, "tck": tck, "pulse": pr, "runs": runs, "bound": bound, "sw": sw, "reads": reads,
            "cw": cw, "windows": win, "vdd": spice.corner_vdd(corner), "cpu_s": spice.child_cpu_s() - cpu0}


def figure_lines(m: dict) -> list[str]:
    """The check's `name = number` lines from measure_rates' results."""
    ref = REF_RATE_GBPS
    w8, tck8 = m["windows"][ref], m["tck"][ref]
    pr = m["pulse"]
    prd = pr if isinstance(pr, dict) else vars(pr)
    lines = []
    for r in m["rates"]:
        p, tck, w = rate_tag(r), m["tck"][r], m["windows"][r]
        law = window_law(w8, tck8, tck)
        err = law_errors(w, law)
        lines += [f"{p}tck_ps = {tck * 1e12:.3f}"]
        for pre in ("fdf", "fdfq"):
            for e in ("start", "end"):
                k = f"{pre}_{e}_s"
                lk = [f"{pre}_{e}_{pat}_s" for pat in ("010", "101")]
                pred = (min if e == "start" else max)(law[x] for x in lk)
                lines += [f"{p}{pre}_{e}_ps = {w[k] * 1e12:.3f}", f"{p}{pre}_{e}_law_ps = {pred * 1e12:.3f}",
                          f"{p}{pre}_{e}_err_ps = {(w[k] - pred) * 1e12:.3f}"]
        for ph in "iq":
            k = f"fdf_end_lead_{ph}_s"
            if k in w:
                lines += [f"{p}end_lead_{ph}_ps = {w[k] * 1e12:.3f}",
                          f"{p}end_lead_{ph}_pct = {100 * w[k] / tck:.3f}"]
        arm = [w[f"fdf_arm_{e}_{ph}_s"] for e in ("rise", "fall") for ph in "iq" if f"fdf_arm_{e}_{ph}_s" in w]
        if arm:
            lines += [f"{p}arm_margin_min_ps = {min(arm) * 1e12:.3f}"]
        lines += [f"{p}window_law_err_max_ps = {err['max_abs_s'] * 1e12:.3f}",
                  f"{p}fdf_width_ps = {w['fdf_width_s'] * 1e12:.3f}",
                  f"{p}fdf_resolution_ps = {w['fdf_resolution_s'] * 1e12:.3f}"]
        for side in ("lead", "lag"):
            k = f"fds_{side}_s"
            lines += [f"{p}fds_{side}_ps = {w[k] * 1e12:.3f}", f"{p}fds_{side}_err_ps = {(w[k] - w8[k]) * 1e12:.3f}"]
        lines += [f"{p}sw_capture_ps = {m['sw']['sw_capture']['capture_s'] * 1e12:.3f}",
                  f"{p}sw_word_ns = {(fdmeas.TW_S if r == ref else fdmeas.CKI_PER_WORD * tck) * 1e9:.4f}",
                  f"{p}sw_read_check_ok = {m['reads'][r]['ok']}"]
        if r == ref:
            lone, din_lone = prd["fdf_lone_bit_min_s"], prd["din_lone_bit_min_s"]
            lines += [f"{p}sw_merge_end_ps = {max(m['sw']['sw_merge_end_up_s'], m['sw']['sw_merge_end_dn_s']) * 1e12:.3f}"]
        else:
            run = m["runs"][r]
            lone, din_lone = run["fdf_lone_bit_min_s"], run["din_lone_bit_min_s"]
        lines += [f"{p}fdf_lone_bit_min_ps = {lone * 1e12:.3f}", f"{p}din_lone_bit_min_ps = {din_lone * 1e12:.3f}",
                  f"{p}lone_bit_margin_ps = {(lone - w['fdf_width_s']) * 1e12:.3f}",
                  f"{p}dead_zone_pct = {fdmeas.dead_zone_edge_pct(lone, w['fdf_width_s'], tck):.3f}"]
        width_law = max(law[f"{pre}_end_{pat}_s"] - law[f"{pre}_start_{pat}_s"] for pre, pat in fdmeas.FDF_WINDOWS)
        lines += [f"{p}fdf_width_law_ps = {width_law * 1e12:.3f}"]
        cw = m["cw"][r]
        lines += [f"{p}clk_word_delay_ps = {cw['clk_word_delay_s'] * 1e12:.3f}",
                  f"{p}clk_word_delay_err_ps = {(cw['clk_word_delay_s'] - m['cw'][ref]['clk_word_delay_s']) * 1e12:.3f}",
                  f"{p}clk_word_delay_spread_ps = {(cw['clk_word_delay_max_s'] - cw['clk_word_delay_min_s']) * 1e12:.3f}"]
        if r == ref:
            lines += [f"{p}din_delay_rise_ps = {prd['din_delay_rise_s'] * 1e12:.3f}",
                      f"{p}dinb_delay_rise_ps = {prd['dinb_delay_rise_s'] * 1e12:.3f}"]
            run = _pulse_run_of(m)
        else:
            run = m["runs"][r]
            lines += [f"{p}clock_phase_ps = {run['clock_phase_s'] * 1e12:.3f}"]
        if run is not None:
            fe = front_end_check(pr, run)
            lines += [f"{p}fe_rms_mv = {fe['rms_v'] * 1e3:.3f}", f"{p}fe_peak_mv = {fe['peak_v'] * 1e3:.3f}",
                      f"{p}fe_mean_mv = {fe['mean_v'] * 1e3:.3f}",
                      f"{p}eye_tr_mv = {fe['eye_tr_v'] * 1e3:.2f}", f"{p}eye_model_mv = {fe['eye_model_v'] * 1e3:.2f}",
                      f"{p}model_fdf_lone_bit_min_ps = {fe['model_fdf_lone_bit_min_s'] * 1e12:.3f}",
                      f"{p}model_dead_zone_pct = "
                      f"{fdmeas.dead_zone_edge_pct(fe['model_fdf_lone_bit_min_s'], width_law, tck):.3f}"]
            if r == ref:
                lines += [f"{p}step_ripple_mv = {step_ripple(pr) * 1e3:.3f}"]
            else:
                dd = din_delays(run, m["vdd"])
                lines += [f"{p}din_delay_rise_ps = {dd['rise_s'] * 1e12:.3f}",
                          f"{p}din_delay_rise_err_ps = {(dd['rise_s'] - prd['din_delay_rise_s']) * 1e12:.3f}",
                          f"{p}dinb_delay_rise_ps = {dd['dinb_rise_s'] * 1e12:.3f}",
                          f"{p}dinb_delay_rise_err_ps = {(dd['dinb_rise_s'] - prd['dinb_delay_rise_s']) * 1e12:.3f}"]
                fit = rate_fit_check(run, pr)
                lines += [f"{p}fit_residual_mv = {fit['residual_v'] * 1e3:.3f}",
                          f"{p}fit_rms_mv = {fit['rms_v'] * 1e3:.3f}", f"{p}fit_peak_mv = {fit['peak_v'] * 1e3:.3f}",
                          f"{p}eye_fit_mv = {fit['eye_model_v'] * 1e3:.2f}",
                          f"{p}fit_fdf_lone_bit_min_ps = {fit['model_fdf_lone_bit_min_s'] * 1e12:.3f}"]
    lines.append(f"rb_cpu_s = {m['cpu_s']:.0f}")
    for line in lines:
        if not math.isfinite(float(line.split("=")[1])):
            raise RateBlocksError(f"a figure is not finite: {line}")
    return lines


def _pulse_run_of(m: dict) -> dict | None:
    """The 8 Gb/s pulse run's waveform as a slicer run (for its own superposition check), read back
    from its folder; None when m holds no folder (tests)."""
    f = m.get("pulse_folder")
    if f is None:
        return None
    w = frontend.read_wave(Path(f) / "pulse.txt")
    t_a, t_b = frontend.pulse_window()
    return {"t": w["time"], "v": w["v(slp)"] - w["v(sln)"], "bits": frontend.tx.bits(frontend.pulse_run_bits()),
            "t_a": t_a, "t_b": t_b, "ui_s": frontend.UI}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Block figures at 4, 6 and 8 Gb/s against the model's laws.")
    ap.add_argument("--corner", default=None, choices=sorted(spice.corners()),
                    help="a corner by name (default: the one that signoff set, else tt)")
    ap.add_argument("--folder", type=Path, default=None)
    a = ap.parse_args(argv)
    name = a.corner or spice.corner_name()
    folder = a.folder or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rate-blocks" / name)
    try:
        m = measure_rates(a.corner, folder)
        m["pulse_folder"] = folder / rate_tag(REF_RATE_GBPS).rstrip("_") / "pulse"
        for line in figure_lines(m):
            print(line, flush=True)
    except (RateBlocksError, fdmeas.FdMeasError, frontend.FrontEndError, measure.MeasureError, spice.SpiceError,
            OSError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print(spice.cpu_line(name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
