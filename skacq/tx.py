"""The bench transmitter: PRBS7 at 800 mVppd with 20 ps edges from a 50 ohm source, AC-coupled.

Each leg is an ideal PWL EMF in series with R_S = 50 ohm (node txp or txn after the resistor),
then an ideal bench coupling capacitor C_AC = 100 nF to the channel's transmitter side (tp, tn):

    Vtx_p txp_emf 0 PWL(...) ; Rtx_p txp_emf txp 50 ; Ctx_p txp tp 100n     (and the n leg)

The caller connects `Xch tp tn padp padn host_channel` (benches/channel_line.sp).

Levels: the EMF of each leg swings 0.8 Vpp about 0 V (+0.4 V for a one on the p leg, -0.4 V on
the n leg, and the reverse for a zero), so a matched 100 ohm differential load (50 ohm a leg)
sees 0.4 Vpp a leg, 800 mVppd.

Pattern: PRBS7, x^7 + x^6 + 1, seed 0x7F (skacq.prbs.prbs7), first bit first.

Timing: bit k occupies [delay + k*UI, delay + (k+1)*UI) (bit_start_times). Each edge is a linear
ramp of T_RAMP = 20 ps / 0.6 = 33.3 ps (0 to 100 %), so 20 ps from 20 % to 80 %, centred on the
bit boundary: a change between bit k-1 and bit k ramps over delay + k*UI -/+ T_RAMP/2. The EMF
sits at its mid level (0 V) from t = 0 until the first bit, whose edge (half a swing, same ramp
time) is centred on delay; delay must be at least T_RAMP/2.

Why the mid level first and why AC coupling: the link is AC-coupled, as host-side inputs of a
module are, so the receiver can't rely on the host's common mode and sets its own through its
termination. The coupling capacitor takes its charge at the operating point at t = 0; starting
the EMF at its mid level makes that the pattern's average (PRBS7 is balanced to one bit in 127),
so there is no baseline offset. C_AC*(2*R_S) = 10 us against 875 ps for PRBS7's longest run
(7 bits): the coupling droops by about 0.01 % over a run of equal bits.

Optional random jitter (rj_rms_s) moves each edge by a Gaussian draw from a seeded generator
(numpy default_rng(seed)), for benches that want it; the default is none. No trnoise: it can't
be seeded.
"""
from __future__ import annotations

import numpy as np

from .prbs import SEED, prbs7

UI = 125e-12
"""Unit interval at 8 Gb/s, s."""
T_EDGE_2080 = 20e-12
"""Edge time from 20 % to 80 %, s."""
T_RAMP = T_EDGE_2080 / 0.6
"""0 to 100 % time of the linear ramp whose 20-80 % time is T_EDGE_2080, s."""
EMF_PP = 0.8
"""EMF swing of one leg, V peak to peak (0.4 Vpp a leg, 800 mVppd, into a matched load)."""
R_S = 50.0
"""Source resistance of each leg, ohm."""
C_AC = 100e-9
"""Bench AC-coupling capacitor of each leg, F."""


def bits(n: int, seed: int = SEED) -> np.ndarray:
    """n bits of PRBS7 (x^7 + x^6 + 1) from seed (0x7F unless stated), uint8 0/1."""
    return prbs7(n, seed=seed)


def bit_start_times(n: int, delay_s: float, ui_s: float = UI) -> np.ndarray:
    """Start of each of n bits, s: bit k occupies [delay + k*UI, delay + (k+1)*UI)."""
    return delay_s + ui_s * np.arange(n)


def pwl_points(bit_seq, delay_s: float, ui_s: float = UI, sign: int = +1, emf_pp: float = EMF_PP,
               t_ramp_s: float = T_RAMP, rj_rms_s: float = 0.0, seed: int = 1):
    """Corner points (t in s, v in V) of one leg's EMF: +emf_pp/2 for a one when sign = +1 (the p
    leg), -emf_pp/2 for a one when sign = -1 (the n leg); mid level 0 V before the first bit.

    Only changes of level make points: two per edge, at the ramp's start and end. With rj_rms_s > 0
    each edge centre moves by a N(0, rj_rms_s) draw of numpy's default_rng(seed); the p and n legs
    take the same draws when given the same seed.
    """
    b = np.asarray(bit_seq, dtype=int)
    if b.ndim != 1 or b.size == 0 or not np.isin(b, (0, 1)).all():
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    if sign not in (1, -1):
        raise ValueError("sign must be +1 (p leg) or -1 (n leg)")
    if delay_s < t_ramp_s / 2:
        raise ValueError(f"delay {delay_s:g} s is shorter than half a ramp ({t_ramp_s / 2:g} s)")
    if not 0 < t_ramp_s < ui_s:
        raise ValueError("the ramp must be shorter than a UI")
    jit = np.random.default_rng(seed).normal(0.0, rj_rms_s, b.size) if rj_rms_s > 0 else np.zeros(b.size)
    if np.abs(jit).max() >= (ui_s - t_ramp_s) / 2:
        raise ValueError("jitter this large would make edges overlap")
    level = sign * emf_pp / 2 * (2 * b - 1)
    t, v = [0.0], [0.0]
    prev = 0.0
    for k, lv in enumerate(level):
        if lv != prev:
            tc = delay_s + k * ui_s + jit[k]
            t += [tc - t_ramp_s / 2, tc + t_ramp_s / 2]
            v += [prev, lv]
            prev = lv
    return np.array(t), np.array(v)


def _pwl_source(name: str, node: str, t, v) -> str:
    pts = [f"{ti:.9e} {vi:.6g}" for ti, vi in zip(t, v)]
    lines = [f"{name} {node} 0 pwl("]
    for i in range(0, len(pts), 6):
        lines.append("+ " + " ".join(pts[i:i + 6]))
    lines.append("+ )")
    return "\n".join(lines)


def netlist(bits_seq, delay_s: float, ui_s: float = UI, rj_rms_s: float = 0.0, seed: int = 1) -> str:
    """SPICE lines of the transmitter: two PWL EMFs, 50 ohm each to txp and txn, and 100 nF from
    txp to tp and txn to tn. The caller adds `Xch tp tn padp padn host_channel` and the receiver.

    bits_seq: the bits to send (0/1), first bit first; bit k occupies
    [delay_s + k*ui_s, delay_s + (k+1)*ui_s); delay_s and ui_s in s.
    """
    tp_, vp = pwl_points(bits_seq, delay_s, ui_s, +1, rj_rms_s=rj_rms_s, seed=seed)
    tn_, vn = pwl_points(bits_seq, delay_s, ui_s, -1, rj_rms_s=rj_rms_s, seed=seed)
    n = len(np.asarray(bits_seq))
    out = [
        f"* bench transmitter (skacq/tx.py): {n} bits, UI {ui_s * 1e12:g} ps, first bit at {delay_s * 1e12:g} ps,",
        f"* EMF {EMF_PP:g} Vpp a leg behind {R_S:g} ohm (800 mVppd into 100 ohm), 20-80 % edges "
        f"{T_EDGE_2080 * 1e12:g} ps, AC-coupled through {C_AC * 1e9:g} nF",
        _pwl_source("Vtx_p", "txp_emf", tp_, vp),
        _pwl_source("Vtx_n", "txn_emf", tn_, vn),
        f"Rtx_p txp_emf txp {R_S:g}",
        f"Rtx_n txn_emf txn {R_S:g}",
        f"Ctx_p txp tp {C_AC:g}",
        f"Ctx_n txn tn {C_AC:g}",
    ]
    return "\n".join(out) + "\n"
