"""Plots of the model bench: a training trace, the jitter-tolerance search, the detector's flag rates.

Each is a small PNG written by `python3 -m skacq.lane --bench model --plots DIR` (make
model-plots), from the run it plots; the caption names the corner and says that it is the model.
"""
from __future__ import annotations

from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402  (imported with the module: a missing package fails early)

TRACE_STARTS = ("warm_b0_c0_+0ppm", "warm_b2_c255_+0ppm", "cold_s0_+0ppm")
"""The starting points drawn in the training trace: the lowest and the highest end of the three
bands and a cold start."""


def training_trace(traces: dict, params, path: Path, corner: str) -> None:
    """Band, code (as the ring's frequency) and lock against time for TRACE_STARTS (model)."""
    missing = [n for n in TRACE_STARTS if n not in traces]
    if missing:
        raise ValueError(f"training trace: starts missing from the lock runs: {missing}")
    fig, (ax_f, ax_l) = plt.subplots(2, 1, figsize=(6.4, 4.6), dpi=100, sharex=True,
                                     gridspec_kw={"height_ratios": [3, 1]})
    for name in TRACE_STARTS:
        tr = traces[name]
        t = np.asarray(tr["t_s"], dtype=float) * 1e6
        band = np.asarray(tr["band"], dtype=int)
        code = np.clip(np.rint(np.asarray(tr["code"], dtype=float)).astype(int), 0, 255)
        f = params.f_hz[band, code] / 1e9
        ax_f.plot(t, f, lw=0.8, label=name.replace("_+0ppm", ""))
        ax_l.step(t, np.asarray(tr["lock"], dtype=float), lw=0.8, where="post")
    # f_data_hz: the cki frequency that the data's rate asks for (half the bit rate)
    ax_f.axhline(float(np.asarray(traces[TRACE_STARTS[0]]["f_data_hz"], dtype=float)[-1]) / 1e9,
                 color="k", lw=0.5, ls=":")
    ax_f.set_ylabel("ring at band, code (GHz)")
    ax_f.legend(fontsize=7, loc="lower right")
    ax_l.set_ylabel("lock")
    ax_l.set_xlabel("time (us)")
    ax_f.set_title(f"training from the band edges and a cold start, model, {corner}", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def jtol_curve(jt: dict, path: Path, corner: str) -> None:
    """The estimated error rate at each sinusoidal-jitter amplitude of the search at 5 MHz (model)."""
    a = np.asarray(jt["amplitudes"], dtype=float)
    ber = np.maximum(np.asarray(jt["rates"], dtype=float), 1e-30)   # drawn at 1e-30 when below
    ok = np.asarray(jt["passed"], dtype=bool)
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    ax.semilogy(a, ber, "-", color="0.6", lw=0.8)
    ax.semilogy(a[ok], ber[ok], "o", color="tab:green", label="passes")
    ax.semilogy(a[~ok], ber[~ok], "x", color="tab:red", label="fails")
    ax.axhline(1e-12, color="k", lw=0.5, ls=":")
    ax.axvline(0.3, color="k", lw=0.5, ls="--")
    ax.set_xlabel("sinusoidal jitter at 5 MHz (UIpp)")
    ax.set_ylabel("estimated error rate (floor 1e-30)")
    ax.set_title(f"jitter tolerance, model estimate, {corner}: {jt['jtol_5mhz_uipp']:.2f} UIpp "
                 f"(RJ {jt['jtol_rj_ui_rms']:.3f} UI rms, noise {jt['jtol_noise_mv_rms']:.2f} mV rms)", fontsize=8)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def flag_rates(rates: dict, params, path: Path, corner: str) -> None:
    """up and dn pulses per ns against the clock's offset: transistors (skacq.fdmeas.flag_rates)
    and the model (skacq.link.fd_flag_rates at the same offsets)."""
    from . import link
    x = np.asarray(rates["offsets_pct"], dtype=float)
    up_m, dn_m = [], []
    for off in x:
        m = link.fd_flag_rates(params, [off], bits=8000, clock_hz=4e9 / (1 + off / 100), phases=2)
        up_m.append(m["up_per_ns"][0])
        dn_m.append(m["dn_per_ns"][0])
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    ax.plot(x, rates["up_per_ns"], "o", color="tab:blue", label="up, transistors")
    ax.plot(x, up_m, "-", color="tab:blue", label="up, model")
    ax.plot(x, rates["dn_per_ns"], "s", color="tab:orange", label="dn, transistors")
    ax.plot(x, dn_m, "-", color="tab:orange", label="dn, model")
    ax.set_xlabel("data faster than the clock (%)")
    ax.set_ylabel("flag pulses per ns")
    ax.set_title(f"frequency detector flag rates, transistors and model, {corner}", fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
