"""Plots of the model bench: a training trace, the jitter-tolerance search, the detector's flag
rates, and the continuous-rate run's lock time against the data rate.

The first three are small PNGs written by `python3 -m skacq.lane --bench model --plots DIR` (make
model-plots), from the run it plots; the caption names the corner and says that it is the model.
The lock time against rate (cr_lock_plot) is drawn from the model bench's printed lines at tt, ss
and ff (its `# cr R Gb/s: ...` comment lines, skacq.lane.cr_lines, read back by cr_rate_lines):
`python3 -m skacq.plot_model --cr tt=LOG ss=LOG ff=LOG --out OUT.png` (make cr-plot), each LOG a model
bench's output (its stdout, or a log that holds it).
"""
from __future__ import annotations

import argparse
import re
import sys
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


CR_LINE = re.compile(r"^# cr (?P<rate>\d+(?:\.\d+)?) Gb/s: (?:worst lock (?P<words>\d+) words, "
                     r"(?P<us>\d+(?:\.\d+)?) us \([^)]*\)|(?P<none>no start locked)); .*; "
                     r"(?P<starts>\d+) starts, (?P<locked>\d+) locked, \d+ false, \d+ unlocked$")
"""A per-rate comment line of the model bench (skacq.lane.cr_lines)."""


class CrLinesError(ValueError):
    """A model bench's output with no per-rate line, a garbled one, or a rate given twice."""


def cr_rate_lines(text: str) -> list[tuple[float, int | None, float | None, int, int]]:
    """(rate Gb/s, worst lock in words, worst lock in us, starts, starts locked) of each `# cr R
    Gb/s: ...` line of a model bench's output, in rising rate; words and us None where no start
    locked at that rate.
    CrLinesError when the text holds no such line, a line that starts `# cr ` followed by a rate and
    `Gb/s:` does not parse, or a rate comes twice."""
    out = {}
    for line in text.splitlines():
        if not re.match(r"^# cr \d+(?:\.\d+)? Gb/s:", line):
            continue
        m = CR_LINE.match(line)
        if m is None:
            raise CrLinesError(f"a per-rate line that does not parse: {line!r}")
        r = float(m["rate"])
        if r in out:
            raise CrLinesError(f"rate {r:g} Gb/s given twice")
        lock = (None, None) if m["none"] else (int(m["words"]), float(m["us"]))
        out[r] = (*lock, int(m["starts"]), int(m["locked"]))
    if not out:
        raise CrLinesError("no per-rate line (# cr R Gb/s: ...) in the model bench's output")
    return [(r, *out[r]) for r in sorted(out)]


def cr_lock_plot(per_corner: dict, path: Path, caption: str, words_limit: int = 2000) -> None:
    """The worst lock against the data rate at each corner (model): words (left) and us (right).

    per_corner: {corner: [(rate Gb/s, words or None, us or None, starts, locked), ...]}
    (cr_rate_lines). A filled marker: every start at that rate locked; an open one: the worst of
    those that locked, some did not; an x at the foot of the axes: none locked. words_limit is drawn
    as the specification's line (cr_lock_words). ValueError when per_corner is empty."""
    if not per_corner:
        raise ValueError("cr_lock_plot: no corner to draw")
    fig, (ax_w, ax_u) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    for corner, rows in per_corner.items():
        r = np.asarray([x[0] for x in rows], dtype=float)
        w = np.asarray([np.nan if x[1] is None else x[1] for x in rows], dtype=float)
        u = np.asarray([np.nan if x[2] is None else x[2] for x in rows], dtype=float)
        every = np.asarray([x[4] == x[3] for x in rows], dtype=bool)
        line, = ax_w.plot(r, w, "-", lw=0.8, label=corner)
        col = line.get_color()
        ax_u.plot(r, u, "-", lw=0.8, color=col, label=corner)
        miss = np.isnan(w)
        for ax, y in ((ax_w, w), (ax_u, u)):
            ax.plot(r[every], y[every], "o", ms=4, color=col)
            ax.plot(r[~every & ~miss], y[~every & ~miss], "o", ms=4, mfc="none", color=col)
            if miss.any():           # an empty line on the axis transform upsets tight_layout
                ax.plot(r[miss], np.zeros(miss.sum()), "x", color=col, transform=ax.get_xaxis_transform(),
                        clip_on=False)
    ax_w.axhline(words_limit, color="k", lw=0.5, ls=":")
    ax_w.set_ylabel("worst lock (words)")
    ax_u.set_ylabel("worst lock (us)")
    for ax in (ax_w, ax_u):
        ax.set_xlabel("data rate (Gb/s)")
        ax.set_ylim(bottom=0)
        ax.legend(fontsize=7)
    fig.suptitle(caption, fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None) -> int:
    p = argparse.ArgumentParser(description="plots of the model bench from its printed output")
    p.add_argument("--cr", nargs="+", metavar="CORNER=LOG", required=True,
                   help="the model bench's output at each corner")
    p.add_argument("--out", type=Path, required=True, help="the PNG to write")
    p.add_argument("--caption", default="continuous-rate run, worst lock against the data rate, model "
                   "(filled: every start locked; open: some did not; x: none locked)")
    a = p.parse_args(argv)
    per = {}
    try:
        for item in a.cr:
            corner, sep, log = item.partition("=")
            if not sep or not corner or not log:
                raise CrLinesError(f"{item!r}: give CORNER=LOG")
            per[corner] = cr_rate_lines(Path(log).read_text())
    except (OSError, CrLinesError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    cr_lock_plot(per, a.out, a.caption)
    return 0


if __name__ == "__main__":
    sys.exit(main())
