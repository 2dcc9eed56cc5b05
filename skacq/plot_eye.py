"""Eye diagram of a waveform folded on the transmitter's UI, with the measured opening marked."""
from __future__ import annotations

from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402  (imported with the module: a missing package fails early)


def plot_eye(t, v, ui, t_start, t_stop, result, path: Path, title: str) -> None:
    """Write a small PNG of v (volts) folded over two UI about the eye centre, in mV and UI.

    result is the skacq.eye result for the same window: its centre phase sets the fold, and its
    height and width are drawn as a box at the centre.
    """
    plot_eye_runs([(t, v, t_start, t_stop)], ui, result, path, title)


def plot_eye_runs(runs, ui, result, path: Path, title: str, beside=None) -> None:
    """plot_eye over several runs on one bit grid, runs = [skacq.eye.Window or (t, v, t_start,
    t_stop[, bits, t_bit0]), ...] (the result of skacq.eye.eye_of_runs for the same runs).
    beside = (runs, result, title) draws a second eye to the right on the same axes' scale (the
    lane bench: the link model's eye of the same bits beside the transistors')."""
    panels = [(runs, result, title)] + ([beside] if beside else [])
    fig, axes = plt.subplots(1, len(panels), figsize=(6 * len(panels), 4), dpi=100, squeeze=False,
                             sharey=True)
    for ax, (r, res, ttl) in zip(axes[0], panels):
        _draw(ax, r, ui, res, ttl)
    axes[0][0].set_ylabel("differential voltage (mV)")
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def _draw(ax, runs, ui, result, title: str) -> None:
    centre = result.centre_phase_s
    for t, v, t_start, t_stop, *_ in runs:
        t = np.asarray(t)
        v = np.asarray(v)
        k = np.ceil((t_start - centre) / ui)
        while centre + (k + 1) * ui <= t_stop:
            tc = centre + k * ui
            sel = (t >= tc - ui) & (t <= tc + ui)
            ax.plot((t[sel] - tc) / ui, v[sel] * 1e3, color="tab:blue", lw=0.5, alpha=0.5)
            k += 1
    h = result.height_v * 1e3
    w = result.width_ui
    if h > 0 and w > 0:
        ax.add_patch(plt.Rectangle((-w / 2, -h / 2), w, h, fill=False, ec="tab:red", lw=1.2))
    ax.set_xlim(-1, 1)
    ax.set_xlabel("time from eye centre (UI)")
    ax.set_title(title, fontsize=9)
    ax.text(0.02, 0.02, f"height {h:.0f} mVppd, width {w:.2f} UI", transform=ax.transAxes, fontsize=8)
    ax.grid(alpha=0.3)
