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

Every figure comes from a simulation at the corner (corner None: the one signoff set, with its
header and netlist), made by the bench that asks, in its own run folder: benches share no results
and nothing keeps them, so the lane, model and logic benches each make their own (what this costs:
doc/notes/ci-time.md).
"""
from __future__ import annotations

import math
import resource
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import ROOT, datapath, fdmeas, frontend, link, ring, spice

FD_PERIOD_S = 250e-12
"""Clock period at which skacq.fdmeas.windows measures the detector's windows (4 GHz), s."""


class BlockError(RuntimeError):
    """A block measurement that failed or gave a figure the model can't take."""


def _child_cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def params_from(pulse, noise: dict, aperture: dict, votes: dict, windows: dict, table: dict,
                clk_word: dict) -> link.LinkParams:
    """LinkParams from the measurements' results (each as its function returns it; clk_word is
    skacq.datapath.clk_word_delay's, the word clock's delay after the cki edge that raises it).

    Raises BlockError when the votes say that up does not mean "clock late" (the model's and the
    logic's convention), or when a figure is missing or not finite (LinkParams checks the rest).
    """
    if not bool(votes.get("up_means_late")):
        raise BlockError(f"the transistors' votes do not say 'up = clock late': {votes!r}")
    pr = pulse if isinstance(pulse, dict) else vars(pulse)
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
            f_hz=np.asarray(table["f_hz"], dtype=float), iq_s=table["iq_s"],
            duty=float(np.mean(list(table["duty"].values()))) if isinstance(table["duty"], dict) else table["duty"],
            clk_word_delay_s=clk_word["clk_word_delay_s"], fd_period_s=FD_PERIOD_S)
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
    with ThreadPoolExecutor(max(1, workers)) as pool:
        futs = {k: pool.submit(fn, corner, sub) for k, (fn, sub) in jobs.items()}
        res = {k: f.result() for k, f in futs.items()}
    params = params_from(res["pulse"], res["noise"], res["aperture"], res["votes"], res["windows"], res["table"],
                         res["clk_word"])
    res["cpu_s"] = _child_cpu() - cpu0
    return params, res


def figure_lines(params: link.LinkParams, res: dict) -> list[str]:
    """The block figures that the model takes, as `name = number` lines in the datasheet's units."""
    pr = res["pulse"] if isinstance(res["pulse"], dict) else vars(res["pulse"])
    w, a, n, v = res["windows"], res["aperture"], res["noise"], res["votes"]
    f = params.f_hz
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
        f"blk_fdf_start_ps = {1e12 * params.fdf_start_s:.2f}",
        f"blk_fdf_end_ps = {1e12 * params.fdf_end_s:.2f}",
        f"blk_fdfq_start_ps = {1e12 * params.fdfq_start_s:.2f}",
        f"blk_fdfq_end_ps = {1e12 * params.fdfq_end_s:.2f}",
        f"blk_fdf_width_max_ps = {1e12 * w['fdf_width_s']:.2f}",
        f"blk_fds_lead_ps = {1e12 * params.fds_lead_s:.2f}",
        f"blk_fds_lag_ps = {1e12 * params.fds_lag_s:.2f}",
        f"blk_up_width_ps = {1e12 * params.up_width_s:.2f}",
        f"blk_dn_width_ps = {1e12 * params.dn_width_s:.2f}",
        f"blk_sw_capture_ps = {1e12 * params.sw_capture['capture_s']:.2f}",
        f"blk_sw_merge_end_ps = {1e12 * params.sw_capture['merge_end_s']:.2f}",
        f"blk_dead_zone_edge_pct = {fdmeas.dead_zone_edge_pct(pr['fdf_lone_bit_min_s'], w['fdf_width_s']):.2f}",
        *(f"blk_ring_band{b}_ghz_{end} = {f[b, k] / 1e9:.4f}"
          for b in range(f.shape[0]) for end, k in (("lo", 0), ("hi", -1))),
        f"blk_iq_ps = {1e12 * params.iq_s:.2f}",
        f"blk_clk_word_delay_ps = {1e12 * params.clk_word_delay_s:.2f}",
        f"blk_cpu_s = {res['cpu_s']:.0f}",
    ]
    for line in lines:
        if not math.isfinite(float(line.split("=")[1])):
            raise BlockError(f"a block figure is not finite: {line}")
    return lines
