"""The block measurements that feed the link model at one corner: the one module every bench calls.

`measure(corner, folder)` runs, side by side, each in its own subfolder of folder, the transistor
benches whose figures the model takes, and returns them as one skacq.link.LinkParams with the
figures each measurement printed:

    skacq.frontend.pulse_response   the slicer-input pulse response (least squares over one PRBS7
                                    run through the channel and front end) and din's timing
    skacq.frontend.noise            input-referred noise at the slicer input (.noise, KLU off)
    skacq.frontend.aperture         the sampler's aperture delay
    skacq.frontend.votes            the Alexander votes' sign with the clock early and late
    skacq.fdmeas.windows            fd_faster's windows, fd_slower's enclosure, the flag widths and
                                    fd_sw's capture
    skacq.ring.table                f(band, code) of the ring on the slice's own clock, I/Q, duty
    skacq.datapath.clk_word_delay   the word clock's delay after the cki edge that raises it
and, with fd_rates=True (the model bench), skacq.fdmeas.flag_rates: the transistors' flag rates
against frequency offset with the channel's data, for the check of the model's detector.

A circuit that is bad but possible is measured as it is: votes of the other sense, a detector half
that never flags, a window that closes and codes of the ring with no regular clock reach the model
(params_from), and blocks on which the model can't run at all raise BadCircuit, whose benches print
failing figures (skacq.lane); BlockError stays for a measurement that could not be read.

Every figure comes from a simulation at the corner (corner None: the one signoff set, with its
header and netlist), made by the bench that asks, in its own run folder: benches share no results
and nothing keeps them, so the lane, model and logic benches each make their own (what this costs:
doc/notes/ci-time.md).
"""
from __future__ import annotations

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import ROOT, datapath, fdmeas, frontend, link, ring, spice

FD_PERIOD_S = 250e-12
"""Clock period at which skacq.fdmeas.windows measures the detector's windows (4 GHz), s."""


class BlockError(RuntimeError):
    """A block measurement that failed or gave a figure the model can't take."""


class BadCircuit(BlockError):
    """Block measurements that ran and were read, of a circuit that is bad but possible, on which the
    link model can't run at all: no code of the ring gives a regular clock (skacq.ring.NoRegularClock),
    or the slicer input's settled step is not positive (no NRZ eye: a polarity slip, or no gain).
    reason says what was seen; results holds the measurements that were made. A bench that meets it
    prints the failing figures of its rows (skacq.lane) and says the reason on stderr."""

    def __init__(self, reason: str, results: dict | None = None):
        super().__init__(reason)
        self.reason, self.results = reason, dict(results or {})


def say(text: str) -> None:
    """One line on stderr: what a measurement saw of a circuit that is bad but possible."""
    print(f"# {text}", file=sys.stderr, flush=True)


def _child_cpu() -> float:
    return spice.child_cpu_s()


def params_from(pulse, noise: dict, aperture: dict, votes: dict, windows: dict, table: dict,
                clk_word: dict) -> link.LinkParams:
    """LinkParams from the measurements' results (each as its function returns it; clk_word is
    skacq.datapath.clk_word_delay's, the word clock's delay after the cki edge that raises it).

    The circuit as measured, bad or good: votes whose up means "clock early" (up_means_late False)
    give vote_sign -1, and the model swaps up and dn as the transistors do (the logic, built for
    "up = clock late", then steers the phase the wrong way, and the model bench's lock rows show
    it); a detector half that never flagged (windows' up_flags or dn_flags 0, skacq.fdmeas.windows)
    gives the model no pulse from that half (its window figures, absent, are taken as 0 and not
    used); the ring's codes with no regular clock (table's 'regular') are codes the model can't run
    at. Each is said on stderr. iq_s: the table's quadrature delay (cki rising to ckq rising) at its
    point (band, code), restated at a cki of skacq.link.IQ_AT_HZ: delay * f_hz[point] / IQ_AT_HZ.
    Raises BlockError when a figure is missing or not finite, or up_means_late is not a bool
    (LinkParams checks the rest).
    """
    if not isinstance(votes.get("up_means_late"), (bool, np.bool_)):
        raise BlockError(f"the votes' measurement lacks up_means_late: {votes!r}")
    vote_sign = 1.0 if votes["up_means_late"] else -1.0
    if vote_sign < 0:
        say(f"votes: the transistors' up votes mean 'clock early' (clock late: up {votes.get('up_late')} dn "
            f"{votes.get('dn_late')}; early: up {votes.get('up_early')} dn {votes.get('dn_early')}), against the "
            "logic's 'up = clock late': the model runs them so")
    flags = {k: windows.get(k, 1) for k in ("up_flags", "dn_flags")}
    if any(v not in (0, 1) for v in flags.values()):
        raise BlockError(f"the windows' up_flags and dn_flags must be 0 or 1: {flags!r}")
    fields = ({"up": ("fdf_start_s", "fdf_end_s", "fdfq_start_s", "fdfq_end_s", "up_width_s"),
               "dn": ("fds_lead_s", "fds_lag_s", "dn_width_s")})
    windows = dict(windows)
    for half, keys in fields.items():
        if not flags[f"{half}_flags"]:
            say(f"frequency detector: {'fd_faster' if half == 'up' else 'fd_slower'} never flagged in its window "
                f"tests: the model gives it no {half} pulse")
            windows.update({k: 0.0 for k in keys})
    table = dict(table)
    regular = table.get("regular")
    if regular is not None and not np.all(regular):
        r = np.asarray(regular, dtype=bool)
        say("ring: codes with no regular clock, which the model can't run at: "
            + ", ".join(f"band {b} {int((~r[b]).sum())} of {r.shape[1]}" for b in range(r.shape[0]) if not r[b].all()))
    pr = pulse if isinstance(pulse, dict) else vars(pulse)
    # the ring's quadrature delay at the table's point (the run nearest 4 GHz), stated at IQ_AT_HZ
    # (skacq.link: a share of the period)
    try:
        b_iq, c_iq = table["point"]
        iq_at_4g = float(table["iq_s"]) * float(np.asarray(table["f_hz"], dtype=float)[b_iq, c_iq]) / link.IQ_AT_HZ
    except (KeyError, TypeError, ValueError, IndexError) as e:
        raise BlockError(f"the ring table lacks its quadrature point or delay: {e!r}") from e
    try:
        p = link.LinkParams(
            dt_s=pr["dt_s"], t0_s=pr["t0_s"], v=np.asarray(pr["v"], dtype=float), dc_v=pr["dc_v"],
            noise_v_rms=noise["noise_v_rms"], aperture_s=aperture["aperture_s"],
            din_delay_rise_s=pr["din_delay_rise_s"], dinb_delay_rise_s=pr["dinb_delay_rise_s"],
            dinb_delay_fall_s=pr["dinb_delay_fall_s"],
            fdf_start_s=windows["fdf_start_s"], fdf_end_s=windows["fdf_end_s"],
            fdfq_start_s=windows["fdfq_start_s"], fdfq_end_s=windows["fdfq_end_s"],
            fds_lead_s=windows["fds_lead_s"], fds_lag_s=windows["fds_lag_s"],
            up_width_s=windows["up_width_s"], dn_width_s=windows["dn_width_s"],
            sw_capture=dict(windows["sw_capture"],
                            merge_end_s=max(windows["sw_merge_end_up_s"], windows["sw_merge_end_dn_s"])),
            f_hz=np.asarray(table["f_hz"], dtype=float), iq_s=iq_at_4g,
            duty=float(np.mean(list(table["duty"].values()))) if isinstance(table["duty"], dict) else table["duty"],
            clk_word_delay_s=clk_word["clk_word_delay_s"], fd_period_s=FD_PERIOD_S,
            f_regular=regular, vote_sign=vote_sign, up_flags=float(flags["up_flags"]),
            dn_flags=float(flags["dn_flags"]))
    except KeyError as e:
        raise BlockError(f"a block measurement lacks the figure {e}") from e
    except link.LinkParamsError as e:
        raise BlockError(f"the block figures make no valid model: {e}") from e
    return p


def measure(corner: str | None, folder, fd_rates: bool = False, workers: int = 3) -> tuple[link.LinkParams, dict]:
    """Every block measurement at the corner, `workers` side by side; returns (params, results).

    results holds each measurement's own dict under its name ('pulse', 'noise', 'aperture',
    'votes', 'windows', 'table' and, with fd_rates, 'rates'), and 'cpu_s': the CPU seconds of all
    the simulations that made them.
    """
    folder = Path(folder)
    cpu0 = _child_cpu()
    jobs = {"table": (ring.table, folder / "ring"),
            "clk_word": (datapath.clk_word_delay, folder / "clk_word"),
            "pulse": (frontend.pulse_response, folder / "pulse"),
            "windows": (fdmeas.windows, folder / "fd_windows"),
            "aperture": (frontend.aperture, folder / "aperture"),
            "votes": (frontend.votes, folder / "votes"),
            "noise": (frontend.noise, folder / "noise")}
    if fd_rates:
        jobs["rates"] = (fdmeas.flag_rates, folder / "fd_rates")
    no_clock = None
    with ThreadPoolExecutor(max(1, workers)) as pool:
        futs = {k: pool.submit(fn, corner, sub) for k, (fn, sub) in jobs.items()}
        res = {}
        for k, f in futs.items():
            try:
                res[k] = f.result()
            except ring.NoRegularClock as e:    # a ring with no regular clock at any code: no model
                no_clock = e
    res["cpu_s"] = _child_cpu() - cpu0
    if no_clock is not None:
        raise BadCircuit(f"ring: no code gives a regular clock, so the link model has none to run ({no_clock})", res)
    params = params_from(res["pulse"], res["noise"], res["aperture"], res["votes"], res["windows"], res["table"],
                         res["clk_word"])
    try:
        link.FrontEnd(params)
    except link.LinkParamsError as e:       # the pulse's settled step is not positive: no NRZ eye
        raise BadCircuit(f"front end: {e} (main cursor {1e3 * _pulse(res)['main_cursor_v']:.2f} mV)", res) from e
    return params, res


def _pulse(res: dict) -> dict:
    pr = res["pulse"]
    return pr if isinstance(pr, dict) else vars(pr)


def figure_lines(params: link.LinkParams, res: dict) -> list[str]:
    """The block figures that the model takes, as `name = number` lines in the datasheet's units.
    The ring's band ends (blk_ring_band*_ghz_lo, _hi) are the lowest and highest frequency over the
    band's codes with a regular clock (codes 0 and 255 of a band that rises with the code), and a
    band with none has none; blk_ring_irregular_codes counts the codes with no regular clock. A
    detector half that never flagged (blk_fd_up_flags, blk_fd_dn_flags 0) has no window figures."""
    pr = res["pulse"] if isinstance(res["pulse"], dict) else vars(res["pulse"])
    w, a, n, v = res["windows"], res["aperture"], res["noise"], res["votes"]
    f, ok = params.f_hz, params.f_regular
    up, dn = bool(params.up_flags), bool(params.dn_flags)
    lines = [
        f"blk_pulse_main_mv = {1e3 * pr['main_cursor_v']:.2f}",
        f"blk_pulse_residual_mv_rms = {1e3 * pr['residual_v_rms']:.2f}",
        f"blk_din_delay_rise_ps = {1e12 * params.din_delay_rise_s:.2f}",
        f"blk_din_delay_fall_ps = {1e12 * pr['din_delay_fall_s']:.2f}",
        f"blk_dinb_delay_rise_ps = {1e12 * params.dinb_delay_rise_s:.2f}",
        f"blk_dinb_delay_fall_ps = {1e12 * params.dinb_delay_fall_s:.2f}",
        f"blk_din_lone_bit_min_ps = {1e12 * pr['din_lone_bit_min_s']:.2f}",
        f"blk_fdf_lone_bit_min_ps = {1e12 * pr['fdf_lone_bit_min_s']:.2f}",
        f"blk_noise_mv_rms = {1e3 * n['noise_v_rms']:.3f}",
        f"blk_aperture_ps = {1e12 * a['aperture_s']:.2f}",
        f"blk_votes_up_when_late = {int(v['up_late'])}",
        f"blk_votes_dn_when_late = {int(v['dn_late'])}",
        f"blk_votes_up_when_early = {int(v['up_early'])}",
        f"blk_votes_dn_when_early = {int(v['dn_early'])}",
        f"blk_fd_up_flags = {int(up)}",
        f"blk_fd_dn_flags = {int(dn)}",
        *([f"blk_fdf_start_ps = {1e12 * params.fdf_start_s:.2f}",
           f"blk_fdf_end_ps = {1e12 * params.fdf_end_s:.2f}",
           f"blk_fdfq_start_ps = {1e12 * params.fdfq_start_s:.2f}",
           f"blk_fdfq_end_ps = {1e12 * params.fdfq_end_s:.2f}",
           f"blk_fdf_width_max_ps = {1e12 * w['fdf_width_s']:.2f}"] if up else []),
        *([f"blk_fds_lead_ps = {1e12 * params.fds_lead_s:.2f}",
           f"blk_fds_lag_ps = {1e12 * params.fds_lag_s:.2f}"] if dn else []),
        *([f"blk_up_width_ps = {1e12 * params.up_width_s:.2f}"] if up else []),
        *([f"blk_dn_width_ps = {1e12 * params.dn_width_s:.2f}"] if dn else []),
        f"blk_sw_capture_ps = {1e12 * params.sw_capture['capture_s']:.2f}",
        f"blk_sw_merge_end_ps = {1e12 * params.sw_capture['merge_end_s']:.2f}",
        *([f"blk_dead_zone_edge_pct = {fdmeas.dead_zone_edge_pct(pr['fdf_lone_bit_min_s'], w['fdf_width_s']):.2f}"]
          if up and w["fdf_width_s"] > 0 else []),
        *(f"blk_ring_band{b}_ghz_{end} = {fn(f[b][ok[b]]) / 1e9:.4f}"
          for b in range(f.shape[0]) if ok[b].any() for end, fn in (("lo", np.min), ("hi", np.max))),
        f"blk_ring_irregular_codes = {int((~ok).sum())}",
        f"blk_iq_ps = {1e12 * params.iq_s:.2f}",
        f"blk_clk_word_delay_ps = {1e12 * params.clk_word_delay_s:.2f}",
        f"blk_cpu_s = {res['cpu_s']:.0f}",
    ]
    for line in lines:
        if not math.isfinite(float(line.split("=")[1])):
            raise BlockError(f"a block figure is not finite: {line}")
    return lines
