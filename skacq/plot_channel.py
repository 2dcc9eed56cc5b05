"""Plots of the host channel: `python3 -m skacq.plot_channel OUTDIR`.

Writes OUTDIR/channel_loss.png (|S21| in dB to 10 GHz: the model equations of skacq/channel.py
and the ngspice ac sweep of benches/channel_line.sp, 4 GHz marked) and OUTDIR/channel_pulse.png
(the response to a 125 ps pulse with 20 ps edges: ngspice transient of the SPICE file against the
inverse FFT of the equations' S21). The simulations run in build/plot_channel/.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

from . import ROOT, channel as ch
from .spice import SpiceError

CAPTION = "made by python3 -m skacq.plot_channel; {what}"


def _figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    fig.subplots_adjust(left=0.12, right=0.97, top=0.91, bottom=0.22)
    return plt, fig, ax


def plot_loss(out: Path, run_dir: Path) -> Path:
    f_sp, db_sp = ch.run_ac(run_dir / "ac", points=400)
    f = np.linspace(10e6, 10e9, 1000)
    db_eq = 20 * np.log10(np.abs(ch.s21_channel(f)))
    l4_eq = float(ch.loss_db(ch.s21_channel(ch.F_LOSS)))
    l4_sp = -float(np.interp(ch.F_LOSS, f_sp, db_sp))
    plt, fig, ax = _figure()
    ax.plot(f / 1e9, db_eq, label="model equations (RLGC, ABCD)", lw=2)
    ax.plot(f_sp / 1e9, db_sp, "--", label="SPICE ladder, ngspice ac", lw=1.5)
    ax.axvline(4, color="grey", lw=0.8)
    ax.plot([4], [-l4_eq], "ko", ms=4)
    ax.annotate(f"4 GHz: {l4_eq:.2f} dB (equations), {l4_sp:.2f} dB (SPICE)", (4, -l4_eq),
                xytext=(4.3, -l4_eq + 6), fontsize=8)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("|S21| (dB), one leg, 50 ohm ports")
    ax.set_title("host channel: trace, connector and 150 fF pads", fontsize=10)
    ax.set_xlim(0, 10)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="lower left")
    fig.text(0.01, 0.02, CAPTION.format(what="model equations (skacq/channel.py) vs SPICE ladder\n"
             "(benches/channel_line.sp, ngspice ac, no device models)"), fontsize=7)
    path = out / "channel_loss.png"
    fig.savefig(path)
    plt.close(fig)
    return path


def plot_pulse(out: Path, run_dir: Path) -> Path:
    t_sp, v_sp = ch.run_pulse(run_dir / "pulse")
    t_eq, v_eq = ch.pulse_response(ch.s21_channel)
    pe, ps = ch.peak(t_eq, v_eq), (t_sp[np.argmax(v_sp)], v_sp.max())
    plt, fig, ax = _figure()
    ax.plot(t_eq * 1e9, v_eq * 1e3, label=f"IFFT of the model equations' S21 (peak {pe[1] * 1e3:.1f} mV at "
            f"{pe[0] * 1e9:.3f} ns)", lw=2)
    ax.plot(t_sp * 1e9, v_sp * 1e3, "--", label=f"SPICE ladder, ngspice tran (peak {ps[1] * 1e3:.1f} mV at "
            f"{ps[0] * 1e9:.3f} ns)", lw=1.5)
    ax.set_xlim(3.5, 6.5)
    ax.set_xlabel("time (ns); the pulse starts at 0.1 ns")
    ax.set_ylabel("load voltage (mV)")
    ax.set_title("pulse response: 1 V EMF, 125 ps, 20 ps edges, 50 ohm ports", fontsize=10)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="upper right")
    fig.text(0.01, 0.02, CAPTION.format(what="model equations (skacq/channel.py, inverse FFT) vs SPICE ladder\n"
             "(benches/channel_line.sp, ngspice tran, 0.5 ps steps)"), fontsize=7)
    path = out / "channel_pulse.png"
    fig.savefig(path)
    plt.close(fig)
    return path


def main(argv=None) -> int:
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("outdir", type=Path)
    a = p.parse_args(argv)
    a.outdir.mkdir(parents=True, exist_ok=True)
    run_dir = ROOT / "build" / "plot_channel"
    try:
        for path in (plot_loss(a.outdir, run_dir), plot_pulse(a.outdir, run_dir)):
            print(f"wrote {path}")
    except (SpiceError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
