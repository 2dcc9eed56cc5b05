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
    skacq.frontend.rate_pulse       with rates (the model bench: the rates of its continuous-rate
                                    run and of the 4 Gb/s jitter search), the slicer-input pulse at
                                    each of them but 8 Gb/s, from a short run of its own at that rate
                                    (each after the 8 Gb/s pulse, which sets its clock phase)
and, with fd_rates=True (the model bench), skacq.fdmeas.flag_rates: the transistors' flag rates
against frequency offset with the channel's data, for the check of the model's detector.
params_at_rate gives the model's parameters at a rate: the 8 Gb/s ones with the pulse's fields
(dt_s, t0_s, v, dc_v, ui_s) replaced by that rate's pulse, every other figure as measured once.

A circuit that is bad but possible is measured as it is: votes of the other sense, a detector half
that never flags, a window that closes and codes of the ring with no regular clock reach the model
(params_from), and blocks on which the model can't run at all raise BadCircuit, whose benches print
failing figures (skacq.lane); BlockError stays for a measurement that could not be read.

Rate: every figure but the slicer-input pulse is measured with the 4 GHz clock and 8 Gb/s data
(FD_PERIOD_S), and the model (skacq.link) carries them to any rate of the continuous-rate mode, 4 to
8 Gb/s, as follows; the pulse is measured at each rate the model bench runs. Measured
once, with no law of the rate: the ring table (f at each band and code: the rate picks the code),
its I/Q and duty, the votes' sign, the sampler's aperture and the noise (not checked at other
rates). Carried by a law, each checked on transistors at 4, 6 and 8 Gb/s at tt, ss and ff by
`make rate-blocks` (skacq.rateblocks, on 48ecf07; the datasheet's section on the block figures at
the continuous-rate mode's rates has every figure):
    fd_faster's window     start fixed after the clock's rise, end following its fall less the
                           share phi = LinkParams.fdf_end_phase of the period by which ckeb leads ckib
                           (fdf_end_s - (duty - phi) fd_period_s + (duty - phi) T): with the ends on
                           ckeb, the eight starts and ends within 1.94 / 3.97 / 1.14 ps of the law
                           at tt / ss / ff over 4 and 6 Gb/s, the ends later (`python3 -m
                           skacq.rateblocks` on the working state after 023569f); with the cell
                           before (ends on ckib, phi = 0) up to 0.97 ps earlier at 4 Gb/s on 48ecf07.
    fd_slower's enclosure  fixed (fds_lead_s, fds_lag_s): the rise's margin before the clock's edge
                           within 0.08 ps; the fall's after it 0.23 to 0.94 ps longer at 6 and 4 Gb/s.
    fd_sw's capture        fixed after clk_word's rising edge (fd_sw sees no cki): held, the read check at
                           each rate's word clock read every pulse as the 8 Gb/s boundaries say.
    clk_word's delay       fixed after its cki edge: held within 0.009 ps at 2, 3 and 4 GHz.
    din's and dinb's delays  fixed after the slicer input's crossing: held within 0.35 ps.
    the front end          the superposition of the 8 Gb/s pulse's steps (link.FrontEnd): fails, 14 to
                           28 mV rms from the transistors at 6 Gb/s and 2.8 to 9.2 at 4 (1.4 to 6.1 at
                           8, the fit's residual), the narrowest lone bit at 4 Gb/s 5.9 to 11.0 ps too
                           wide; a pulse fitted at the rate's own run meets it to its residual. So
                           the model bench measures the pulse at each rate of its run (rate_pulse:
                           frontend.rate_pulse's short run, PRBS5 from the first bit, a 4 ns span;
                           at tt, ss and ff it predicts the full PRBS7 run's slicer input within 1.6
                           to 7.5 mV rms, the full fit's residual 1.1 to 5.6, and the model's lone bit
                           within 0.5 to 1.4 ps of the full fit's: doc/notes/model-rate-front-end.md)
                           and the model takes it (params_at_rate); 8 Gb/s keeps its pulse.
    din's lone bits and the dead zone are not carried (the model makes din from its own slicer
    input); on transistors the dead zone is negative at 4 Gb/s at every corner
    (doc/notes/fd-faster-4g-lone-bit.md).

Every figure comes from a simulation at the corner (corner None: the one signoff set, with its
header and netlist), made by the bench that asks, in its own run folder: benches share no results
and nothing keeps them, so the lane, model and logic benches each make their own (what this costs:
doc/notes/ci-time.md).
"""
from __future__ import annotations

import dataclasses
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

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


def rate_key(rate_gbps: float) -> float:
    """A data rate (Gb/s) as the key of the pulses measured at each rate (rounded to 1e-6 Gb/s)."""
    return round(float(rate_gbps), 6)


def pulse_rates(rates) -> list[float]:
    """The rates (Gb/s) whose own pulse the model needs: each rate of the list but 8 Gb/s (the
    pulse response's own rate, link.RATE_MAX_GBPS), once each, rising. ValueError on a rate
    outside the continuous-rate range (link.ui_of_rate)."""
    out = set()
    for r in rates:
        link.ui_of_rate(float(r))
        if abs(float(r) - link.RATE_MAX_GBPS) > 1e-9:
            out.add(rate_key(r))
    return sorted(out)


def rate_pulse(corner: str | None, folder, rate_gbps: float, pulse) -> frontend.PulseResponse:
    """The slicer-input pulse at a rate (Gb/s) from its own short run (frontend.rate_pulse), the
    clocks at that rate's eye centres as the 8 Gb/s pulse run puts them (frontend.rate_clock_phase
    of the 8 Gb/s pulse's step crossing). BlockError when the 8 Gb/s pulse gives no step crossing
    (no NRZ eye: measure then raises BadCircuit for it) or the run or its fit fails."""
    ui = link.ui_of_rate(rate_gbps)
    pr = pulse if isinstance(pulse, dict) else vars(pulse)
    ns = SimpleNamespace(dt_s=pr["dt_s"], t0_s=pr["t0_s"], v=np.asarray(pr["v"], dtype=float), dc_v=pr["dc_v"],
                         ui_s=link.UI_S)
    try:
        t_x = frontend.PR_DELAY_S + link.FrontEnd(ns).tau_x
    except link.LinkParamsError as e:
        raise BlockError(f"the pulse at {rate_gbps:g} Gb/s: the 8 Gb/s pulse gives no clock phase ({e})") from e
    try:
        return frontend.rate_pulse(corner, folder, ui, frontend.rate_clock_phase(ui, t_x))
    except (frontend.FrontEndError, spice.SpiceError) as e:
        raise BlockError(f"the pulse at {rate_gbps:g} Gb/s could not be measured: {e}") from e


PULSE_FIELDS = ("dt_s", "t0_s", "v", "dc_v", "ui_s")
"""The fields of LinkParams that a rate's own pulse replaces (params_at_rate)."""


def params_at_rate(params: link.LinkParams, rate_pulses: dict, rate_gbps: float) -> link.LinkParams:
    """The model's parameters at a data rate (Gb/s): at 8 Gb/s params itself; at any other rate a copy
    (dataclasses.replace) with the pulse's fields (PULSE_FIELDS) from that rate's own pulse,
    rate_pulses[rate_key(rate)] (a frontend.PulseResponse or its dict), and every other figure as
    measured once. BlockError when the rate has no pulse, or its pulse makes no LinkParams;
    link.LinkParamsError passes from a pulse that LinkParams takes but whose settled step is not
    positive only when the model is run on it (FrontEnd), as at 8 Gb/s."""
    link.ui_of_rate(float(rate_gbps))
    if abs(float(rate_gbps) - link.RATE_MAX_GBPS) <= 1e-9:
        return params
    key = rate_key(rate_gbps)
    if key not in rate_pulses:
        raise BlockError(f"no pulse was measured at {rate_gbps:g} Gb/s (measured at: "
                         f"{', '.join(f'{r:g}' for r in sorted(rate_pulses)) or 'none'})")
    pr = rate_pulses[key]
    pr = pr if isinstance(pr, dict) else vars(pr)
    try:
        new = {k: pr[k] for k in PULSE_FIELDS}
        new["v"] = np.asarray(new["v"], dtype=float)
        if abs(float(new["ui_s"]) - link.ui_of_rate(rate_gbps)) > 1e-9 * float(new["ui_s"]):
            raise BlockError(f"the pulse given for {rate_gbps:g} Gb/s was fitted at a UI of {new['ui_s']!r} s")
        return dataclasses.replace(params, **new)
    except KeyError as e:
        raise BlockError(f"the pulse at {rate_gbps:g} Gb/s lacks {e}") from e
    except (TypeError, ValueError) as e:
        raise BlockError(f"the pulse at {rate_gbps:g} Gb/s makes no model: {e}") from e


def rate_models(params: link.LinkParams, rate_pulses: dict) -> tuple[dict, dict]:
    """Each measured rate's parameters (params_at_rate) and, apart, the rates whose pulse gives no NRZ
    eye (link.FrontEnd refuses its settled step: LinkParamsError), with the reason, said on stderr:
    ({rate: LinkParams}, {rate: reason})."""
    good, bad = {}, {}
    for r in sorted(rate_pulses):
        p = params_at_rate(params, rate_pulses, r)
        try:
            link.FrontEnd(p)
        except link.LinkParamsError as e:
            bad[r] = str(e)
            say(f"front end at {r:g} Gb/s: {e}: that rate's starts are counted unlocked")
            continue
        good[r] = p
    return good, bad


def measure(corner: str | None, folder, fd_rates: bool = False, workers: int = 3,
            rates=()) -> tuple[link.LinkParams, dict]:
    """Every block measurement at the corner, `workers` side by side; returns (params, results).

    results holds each measurement's own dict under its name ('pulse', 'noise', 'aperture',
    'votes', 'windows', 'table' and, with fd_rates, 'rates'), 'rate_pulses' ({rate: the slicer-input
    pulse at that rate, rate_pulse}, for every rate of `rates` but 8 Gb/s: pulse_rates; each waits
    for the 8 Gb/s pulse, whose step crossing sets its clock phase), and 'cpu_s': the CPU seconds
    of all the simulations that made them. A rate whose pulse can't be measured raises BlockError.
    """
    folder = Path(folder)
    at_rates = pulse_rates(rates)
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
        # after every other job (so each that waits finds the 8 Gb/s pulse running or done)
        rfuts = {r: pool.submit(lambda r: rate_pulse(corner, folder / f"pulse_{r:g}g", r, futs["pulse"].result()),
                                r) for r in at_rates}
        res = {}
        for k, f in futs.items():
            try:
                res[k] = f.result()
            except ring.NoRegularClock as e:    # a ring with no regular clock at any code: no model
                no_clock = e
        try:
            res["rate_pulses"] = {r: f.result() for r, f in rfuts.items()}
        except BlockError:
            if not _pulse_has_step(res.get("pulse")):   # the 8 Gb/s pulse's own failure stands first
                res["rate_pulses"] = {}
            else:
                raise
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


def _pulse_has_step(pulse) -> bool:
    if pulse is None:
        return True
    pr = pulse if isinstance(pulse, dict) else vars(pulse)
    try:
        link.FrontEnd(SimpleNamespace(dt_s=pr["dt_s"], t0_s=pr["t0_s"], v=np.asarray(pr["v"], dtype=float),
                                      dc_v=pr["dc_v"], ui_s=link.UI_S))
    except link.LinkParamsError:
        return False
    return True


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


def rate_tag(rate_gbps: float) -> str:
    """A rate as part of a figure's name: 4 -> 4g, 4.5 -> 4p5g."""
    return f"{float(rate_gbps):g}".replace(".", "p") + "g"


def rate_pulse_lines(res: dict, bad: dict | None = None) -> list[str]:
    """The figures of the pulse measured at each rate (res['rate_pulses'], measure's): at each rate R,
    blk_pulse_RG_main_mv (the main cursor), blk_pulse_RG_residual_mv_rms (the fit's residual) and
    blk_pulse_RG_model_eye_mv (the model's slicer-input eye height at that rate from that pulse:
    frontend.pulse_eye, PRBS7, centres classed by the bits sent); a rate in bad (no NRZ eye) prints a
    comment in place of its eye. BlockError when a figure is not finite."""
    bad = bad or {}
    lines = []
    for r, pr in sorted(res.get("rate_pulses", {}).items()):
        d = pr if isinstance(pr, dict) else vars(pr)
        tag = rate_tag(r)
        lines += [f"blk_pulse_{tag}_main_mv = {1e3 * d['main_cursor_v']:.2f}",
                  f"blk_pulse_{tag}_residual_mv_rms = {1e3 * d['residual_v_rms']:.2f}"]
        if r in bad:
            lines.append(f"# blk_pulse_{tag}: no NRZ eye ({bad[r]}): the starts at {r:g} Gb/s are counted unlocked")
            continue
        try:
            e = frontend.pulse_eye(d)
        except frontend.FrontEndError as err:
            raise BlockError(f"the model's eye at {r:g} Gb/s: {err}") from err
        lines.append(f"blk_pulse_{tag}_model_eye_mv = {1e3 * e['height_v']:.1f}")
    for line in lines:
        if not line.startswith("#") and not math.isfinite(float(line.split("=")[1])):
            raise BlockError(f"a block figure is not finite: {line}")
    return lines
