"""The sampler's input offset over seeded threshold offsets: the sampler bench (`python3 -m skacq.sampler`).

What it measures: the input offset of the StrongARM sampler (spice/sampler.sp) at the corner, for
SAMPLES fixed seeds of threshold mismatch, and prints

    offset_sigma_mv   the rms of the seeds' offsets about ZERO (mV): sqrt(mean(offset^2)), so a
                      systematic offset (one that every seed shares) counts in it
    samples           the number of seeds
    offset_mean_mv    the mean of the seeds' offsets (mV): the systematic part
    offset_std_mv     their standard deviation about the mean (mV, n - 1 in the denominator)
    offset_max_mv     the largest magnitude of a seed's offset (mV; its sign is the seed's)

Mismatch law (skacq.seeds, which the clock path's mismatch bench shares): each transistor i of
the sampler gets the instance parameter delvtrand_i = z_i * sigma_vt_fin / sqrt(fins_i), z_i a
standard normal draw and fins_i = nfin x nf x m of that device, read from the sampler
subcircuit's text (the netlist that the bench simulates); a device whose nfin, nf or m can't be
read as a whole number fails the bench. sigma_vt_fin is the corner
parameter (the header's `.param sigma_vt_fin`; $SIGNOFF_SIGMA_VT_FIN under signoff). Seed k draws
its z from numpy's default_rng([SEED, k]) (PCG64), one value a device in the order of the
subcircuit's device lines, so a seed's draw does not depend on how many seeds run. In ASAP7's
BSIM-CMG (the OSDI model) delvtrand is an instance parameter (`show` lists it), and a positive
value LOWERS the threshold's magnitude for either flavour: +50 mV on a 4-fin nmos_lvt moved vth
from 0.290 to 0.240 V, on a 4-fin pmos_lvt from -0.260 to -0.210 V (op at |Vgs| = |Vds| =
0.35 V, tt).

Offset: the differential DC input v(inp) - v(inn) at which the decision flips; q goes high for
an input above it (a positive offset asks for inp above inn). Found for every seed at once by
bisection from OFFSET_BOUNDS_V to RESOLUTION_V (11 steps from +/-128 mV to 0.125 mV): one deck a
step holds the seeds' samplers (copies sampler_s<k> of the subcircuit, delvtrand on every device
line), each with its own DC input and its own clock behind its own source resistance, and the
seeds are split over --jobs decks run side by side.
A seed whose offset lies outside the bounds (its decisions never flip inside them) fails the
bench.

As in the slice (spice/rx_slice.sp): each sampler's inputs are the DC levels cm +/- vd/2 behind
the ctle's output resistance, with the ctle's output capacitance on each input (ctle_output_deck:
an ac run of rx_term, bias_gen and the ctle with its other loads, din_buf and three samplers with
their clocks low; about 750 ohm and 24 fF at tt); cm is the slicer's common mode at the corner
(skacq.frontend.slicer_common_mode: the operating point of the front end behind the bench
transmitter and the channel; 0.482 / 0.442 / 0.520 V at tt / ss / ff). q drives two 1-fin
inverters (the bbpd flip-flop's and the deserialiser's inputs, as d0 does); qb drives nothing, as
in the slice.

Clock: each sampler's clock pin is driven as clk_buf drives cki in the slice, by a bench edge
source through a real source impedance: a 0 to vdd trapezoid at F_CK, 50 % duty at its vdd/2
crossings, with linear ramps of CLOCK_RAMP_S[corner] (0 to 100 %), behind CLOCK_R_OHM (one
resistor a sampler), loaded by the sampler's clock pin and CLOCK_REST_F (the rest of cki's load in
the slice). CLOCK_R_OHM is about the resistance of clk_buf's output inverter NB3 where the clock
settles, so that the sampler's kickback on its clock meets an impedance like the one it meets in
the slice, and the ramp stands for NB3's gate ramp. The sampler's offset follows the shape of the
edge, not only its 20-80 % time (CLOCK_R_OHM's note), so resistance and ramps are set to give the
pin the edges that a clk_buf gives it in the same circuit. The bench measures those first, in a
run of its own (clk_buf_edges: a real clk_buf from the bench ring phase, as skacq.frontend makes
the clocks, on one sampler's pin and CLOCK_REST_F), and checks every sampler's clock on its first
step against them (check_clock_edges: within CLOCK_EDGE_TOL, else the bench fails), so a change
of clk_buf or of the junction rule that the ramps no longer follow fails the bench.
Why not a clk_buf a sampler, as before: 14 transistors each (about 40 % of the deck), a run to
start their self-bias, and 680 to 900 CPU s a corner. Not in the bench: the ctle's own offset
(its devices get no delvtrand), clk_buf's mismatch and the jitter of a real clock, and the common
mode's spread over a lock.

Decision (decide_from_wave): q read READ_S after each of the last N_READ rising vdd/2 crossings
of the sampler's own clock in a run of RUN_EDGES rising clock edges (the first at
CLOCK_FIRST_EDGE_S, the run ending READ_S + RUN_TAIL_S after the last). All N_READ reads high: 1; all
low: 0; resolved but not all equal: FLIP, the input sits on the threshold to within what still
moves it from cycle to cycle, and the bisection closes that seed's bracket on that input (its
offset) and prints it as flipped. That movement is under the resolution: one seed of the first
sampler (seed 39, tt) run for 10 clock edges at inputs 25 uV apart had its threshold between
3.100 and 3.125 mV on the 2nd edge, 3.075 to 3.100 mV on the 3rd and 4th, and 3.050 to 3.075 mV
from the 5th on; the first edge, from the operating point, decided otherwise up to 0.5 mV off. A
read within UNRESOLVED_FRACTION of vdd of vdd/2 fails the bench (the sampler did not regenerate
within READ_S).

Cost: 10 runs of 0.71 ns at a corner, each of three decks of 16 or 17 samplers side by side, after
the ctle output and common-mode runs (about a CPU second each): 273 / 209 / 228 CPU s and 107 /
79 / 93 s of wall time on 3 cores at tt / ss / ff (the machine shared). With a clk_buf a sampler,
11 runs of 1 ns over four edges cost 680 to 900 CPU s a corner.

`python3 -m skacq.sampler --sensitivity DV` is the design run behind the sizes: the nominal
sampler and one copy a device with delvtrand = DV on that device alone; it prints each device's
offset per volt of its threshold shift and its share of the offset variance under the law above.
"""
from __future__ import annotations

import argparse
import math
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ROOT, frontend, measure, ring, spice
from .seeds import (SEED, SeedError, cell_text, device_fins, devices, draw_delvtrand,  # noqa: F401  (the law, shared)
                    seed_copy, sigma_vt_fin, subckt_lines)

SAMPLES = 50
"""Seeds of the bench (the specification asks at least 50)."""
OFFSET_BOUNDS_V = (-0.128, 0.128)
"""Bisection bounds of the differential input (V): the largest offset of the 50 seeds was 17.2 mV
(ff) with the kept sizes, but a sampler with a systematic offset must still be measured, not
refused (one side of the pair at 12 fins put 13 of 50 seeds beyond -64 mV at ff); a seed outside
the bounds fails the bench."""
RESOLUTION_V = 0.125e-3
"""Bisection stops when every seed's bracket is at most this wide (V): 11 steps from +/-128 mV."""
F_CK = 4e9
"""The sampler's clock (Hz): half rate of 8 Gb/s."""
RUN_EDGES = 3
"""Rising clock edges of each bisection run. The first decision comes from the operating point:
with the clk_buf clock, 10 periods at inputs 0.5 mV apart around two seeds' thresholds (tt) gave
the same decision on every edge from the second on, and on the first edge a decision 0.5 to 1 mV
off the threshold of the others; so the first edge is not read."""
N_READ = 2
"""Decisions read, one a clock period, over the last clock edges of a run (edges 2 and 3)."""
CLOCK_FIRST_EDGE_S = 20e-12
"""The first rising vdd/2 crossing of the bench clock (s); the clock is low (precharge) before."""
RUN_TAIL_S = 10e-12
"""A run ends this long after the last read (s)."""
READ_S = 180e-12
"""q is read this long after its clock's rising vdd/2 crossing (s): the sampler's header claims
every decision resolved within 10 % of a rail by then."""
UNRESOLVED_FRACTION = 0.10
"""A read within this share of vdd of vdd/2 is unresolved, and fails the bench."""
CLOCK_R_OHM = 300.0
"""Source resistance of each sampler's clock (ohm), one resistor a sampler. About the resistance of
clk_buf's output inverter NB3 (pmos_lvt 18 fins, nmos_lvt 12 fins) where the clock settles: NB3's
NMOS and PMOS read 452 and 409 ohm at |Vds| = 50 mV, 773 and 644 ohm at vdd/2, 1346 and 999 ohm
at vdd, with |Vgs| = vdd (op of the two devices alone, tt). Taken at the low end because the
sampler's offset follows the shape of its clock edge, not only its 20-80 % time: a fast ramp
behind NB3's mean resistance over the swing (941 ohm) gave the same 20-80 % edges at the pin as
clk_buf and moved 17 seeds' offsets by up to 1.8 mV (the rms over them 6.63 to 7.16 mV, tt); with
300 ohm and the ramps of CLOCK_RAMP_S (an edge nearer clk_buf's, whose own output current rises
with its gate's ramp) the same seeds moved by at most 0.22 mV (rms 0.13 mV; their rms 6.63 with clk_buf, 6.65 mV with
this clock, tt). Both runs: python3 -m skacq.sampler --corner tt --samples 17 --jobs 1, seeds 0 to
16, before and after the change."""
CLOCK_RAMP_S = {"tt": (10.7e-12, 10.6e-12), "ss": (12.9e-12, 12.8e-12), "ff": (9.8e-12, 9.65e-12)}
"""The clock source's rising and falling ramps, 0 to 100 % (s), at each corner: chosen with
CLOCK_R_OHM so that the pin's 20-80 % edges are clk_buf's (clk_buf_edges), by a sweep of one
nominal sampler's clock over the ramps at CLOCK_R_OHM at each corner. With junction areas on every
device clk_buf's edges at a sampler's pin read 6.55 / 6.38, 7.84 / 7.67 and 6.06 / 5.84 ps (rise /
fall at tt / ss / ff; 5.51 / 5.21, 6.49 / 6.18, 5.22 / 4.86 ps without them), and these ramps give
the pin 6.55 / 6.38, 7.83 / 7.67 and 6.07 / 5.85 ps (the ramps of the cells without junction
areas, 9.5 / 9.0, 10.9 / 10.4 and 8.5 / 8.2 ps, gave 5.84 / 5.46 ps at tt): doc/notes/sampler-offset.md."""
CLOCK_REF_S = 2e-9
"""Length of clk_buf_edges' run (s); its edges are taken after CLOCK_REF_SETTLE_S."""
CLOCK_REF_SETTLE_S = 1e-9
"""clk_buf's coupling and duty settle within about 1 ns of the bench phases' start (s)."""
CLOCK_EDGE_TOL = 0.15
"""check_clock_edges' bound: each pin's mean 20-80 % rise and fall within this share of clk_buf's
(clk_buf_edges, measured in the same bench run)."""
CLOCK_REST_F = 2.5e-15
"""Capacitor on each sampler's clock (F): cki's load in the slice apart from its sampler, the
Alexander flip-flops, the deserialiser and the frequency detector. At tt, cki's whole load
(skacq.ring.slice_clock) less the sampler's clock pin (datapath_prbs): 3.67 - 1.17 = 2.50 fF with
the samplers' 12-fin pairs, 4.04 - 1.51 = 2.53 fF with their 32-fin pairs."""
Q_LOAD_FINS = (1, 1)
"""q's load: 1-fin inverters, one for the bbpd flip-flop's input and one for the deserialiser's."""
MAX_STEP = "2p"
AC_F_R_HZ = 100e6
"""The ctle's output resistance is read at this frequency (Hz), where its capacitance is negligible."""
AC_F_C_HZ = 4e9
"""The ctle's output capacitance is read at this frequency (Hz)."""
FLIP = -1
"""decide_from_wave's value for reads that are resolved but not all equal."""


class SamplerError(SeedError):
    """A sampler measurement that can't be made: missing, garbled or out-of-bounds input."""


# ---------------------------------------------------------------------------------------------
# Decisions and the bisection


def rising_edges(t: np.ndarray, v: np.ndarray, level: float) -> np.ndarray:
    """Times (s) of v's rising crossings of level, interpolated."""
    s = v - level
    i = np.flatnonzero((s[:-1] < 0) & (s[1:] >= 0))
    return t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])


def _checked(t, v, name: str) -> tuple[np.ndarray, np.ndarray]:
    t, v = measure.waveform(t, v, name, SamplerError)
    if t.size < 3:
        raise SamplerError(f"{name}: need at least 3 time points, got {t.size}")
    return t, v


def decide_from_wave(t, ck, q, vdd: float, n_read: int = N_READ, read_s: float = READ_S) -> int:
    """One sampler's decision from its clock and q (V) against time (s): 1, 0 or FLIP.

    q is read read_s after each of the last n_read rising vdd/2 crossings of ck that leave room
    for the read. 1 when every read is above vdd/2, 0 when every read is below, FLIP when they are
    resolved but differ. Raises SamplerError on a garbled waveform, fewer than n_read edges, or a
    read within UNRESOLVED_FRACTION of vdd of vdd/2."""
    t, ck = _checked(t, ck, "clock")
    _, q = _checked(t, q, "q")
    if not vdd > 0:
        raise SamplerError(f"vdd = {vdd}")
    edges = rising_edges(t, ck, vdd / 2)
    edges = edges[edges + read_s <= t[-1]]
    if edges.size < n_read:
        raise SamplerError(f"{edges.size} clock edges with room for a read, {n_read} needed")
    x = np.interp(edges[-n_read:] + read_s, t, q)
    bad = np.abs(x - vdd / 2) < UNRESOLVED_FRACTION * vdd
    if bad.any():
        raise SamplerError(f"q unresolved ({x[np.argmax(bad)]:.3f} V) {read_s * 1e12:.0f} ps after a clock edge")
    hi = x > vdd / 2
    if hi.all():
        return 1
    if not hi.any():
        return 0
    return FLIP


@dataclass
class Bisection:
    """The result of bisect: offsets (V, the middle of each final bracket), the brackets lo, hi (V),
    flipped (bool a seed: its threshold taken where its decision flipped from cycle to cycle),
    steps (runs made) and flip_step (the step, from 0, at which each seed flipped; -1 for none)."""
    offsets: np.ndarray
    lo: np.ndarray
    hi: np.ndarray
    flipped: np.ndarray
    steps: int
    flip_step: np.ndarray | None = None


def steps_needed(bounds=OFFSET_BOUNDS_V, resolution: float = RESOLUTION_V) -> int:
    """Bisection steps that bring a bracket of the bounds' width down to the resolution."""
    lo, hi = bounds
    if not (hi > lo and resolution > 0):
        raise SamplerError(f"bounds {bounds}, resolution {resolution}")
    return max(0, math.ceil(math.log2((hi - lo) / resolution) - 1e-12))


def bisect(decide, n: int, bounds=OFFSET_BOUNDS_V, resolution: float = RESOLUTION_V) -> Bisection:
    """The input (V) at which each of n decisions flips, by bisection of all n at once.

    decide(vd) takes an array of n differential inputs (V) and returns n decisions: 1 (q high: the
    input is above the threshold), 0 (below) or FLIP (on it: the bracket closes on that input).
    Each step tries the middle of every open bracket. Raises SamplerError when decide returns
    the wrong count or a value other than 1, 0, FLIP, and when a seed's decisions never took both
    values (its threshold lies outside the bounds, or within the resolution of one of them)."""
    if n < 1:
        raise SamplerError("no seeds to bisect")
    lo_b, hi_b = (float(b) for b in bounds)
    steps = steps_needed(bounds, resolution)
    lo = np.full(n, lo_b)
    hi = np.full(n, hi_b)
    seen_hi = np.zeros(n, bool)
    seen_lo = np.zeros(n, bool)
    flipped = np.zeros(n, bool)
    flip_step = np.full(n, -1)
    for step in range(steps):
        mid = 0.5 * (lo + hi)
        d = np.asarray(decide(mid.copy()))
        if d.shape != (n,):
            raise SamplerError(f"decide returned {d.shape} decisions for {n} inputs")
        if not np.all(np.isin(d, (0, 1, FLIP))):
            raise SamplerError(f"decide returned values other than 0, 1, FLIP: {np.unique(d)}")
        d = np.where(flipped, FLIP, d)          # closed brackets stay where they closed
        up, down, fl = d == 1, d == 0, (d == FLIP) & ~flipped
        hi = np.where(up, mid, hi)
        lo = np.where(down, mid, lo)
        lo = np.where(fl, mid, lo)
        hi = np.where(fl, mid, hi)
        seen_hi |= up
        seen_lo |= down
        flipped |= fl
        flip_step[fl] = step
    ok = flipped | (seen_hi & seen_lo)
    if not ok.all():
        bad = np.flatnonzero(~ok)
        side = ["below" if seen_hi[i] else "above" for i in bad]
        raise SamplerError("offset outside the bounds "
                           f"[{lo_b * 1e3:.1f}, {hi_b * 1e3:.1f}] mV for seeds "
                           + ", ".join(f"{i} ({s})" for i, s in zip(bad, side)))
    return Bisection(offsets=0.5 * (lo + hi), lo=lo, hi=hi, flipped=flipped, steps=steps, flip_step=flip_step)


def offset_stats(offsets_v) -> dict:
    """Statistics of the seeds' offsets (V in, mV out): offset_sigma_mv (rms about zero),
    samples, offset_mean_mv, offset_std_mv (about the mean, n - 1), offset_max_mv (the offset of
    largest magnitude, with its sign). Raises SamplerError on fewer than 2 values or a NaN."""
    x = np.asarray(offsets_v, dtype=float)
    if x.ndim != 1 or x.size < 2:
        raise SamplerError(f"need at least 2 offsets, got shape {x.shape}")
    if not np.all(np.isfinite(x)):
        raise SamplerError("offsets hold NaN or infinite values")
    mv = x * 1e3
    return {"offset_sigma_mv": float(np.sqrt(np.mean(mv ** 2))), "samples": int(mv.size),
            "offset_mean_mv": float(mv.mean()), "offset_std_mv": float(mv.std(ddof=1)),
            "offset_max_mv": float(mv[np.argmax(np.abs(mv))])}


def sensitivity_shares(offset0_v: float, offsets_v: dict[str, float], dv: float, devs: dict[str, int],
                       sigma_vt_fin_v: float) -> dict[str, dict]:
    """Each device's share of the offset from a sensitivity run.

    offsets_v: {device: offset (V) with delvtrand = dv on that device alone}; offset0_v: the
    nominal sampler's. Per device: s = (offset - offset0) / dv (V of offset per V of delvtrand),
    sigma_i = |s| sigma_vt_fin / sqrt(fins) (V), share = sigma_i^2 / sum of sigma_j^2. The
    linear estimate of the offset's rms about zero is sqrt(offset0^2 + sum sigma_j^2)."""
    if not dv or not math.isfinite(dv):
        raise SamplerError(f"dv = {dv}")
    if set(offsets_v) != set(devs):
        raise SamplerError(f"offsets for {sorted(offsets_v)} against devices {sorted(devs)}")
    vals = [offset0_v, *offsets_v.values()]
    if not all(math.isfinite(v) for v in vals):
        raise SamplerError("an offset is NaN or infinite")
    out = {}
    for n, f in devs.items():
        s = (offsets_v[n] - offset0_v) / dv
        out[n] = {"fins": f, "sens": s, "sigma_v": abs(s) * sigma_vt_fin_v / math.sqrt(f)}
    tot = sum(d["sigma_v"] ** 2 for d in out.values())
    for d in out.values():
        d["share"] = d["sigma_v"] ** 2 / tot if tot > 0 else 0.0
    return out


# ---------------------------------------------------------------------------------------------
# Decks


@dataclass
class Load:
    """What each sampler's inputs see: the ctle's output resistance r_ohm and capacitance c_f,
    and the DC level cm_v (the slicer's common mode), at the corner."""
    r_ohm: float
    c_f: float
    cm_v: float


def ctle_output_deck(corner: str | None) -> str:
    """ac run of the ctle's output impedance, differential, with its loads other than one sampler.

    rx_term (pads on it alone), bias_gen from the bench reference, the ctle, din_buf (2 fF on each
    output) and three samplers with their clocks held at 0 V (the precharge phase) on slp/sln; an
    ac current of +1 A into slp and -1 A into sln. Prints the real and imaginary parts of v(slp) at
    AC_F_R_HZ and AC_F_C_HZ: Z of each half against the differential ground."""
    lines = [f"skacq ctle output impedance at {corner or spice.corner_name()}", spice.header(corner),
             spice.netlist_lines(("rx_term", "bias_gen", "ctle", "sampler", "din_buf")),
             "Vdd vdd 0 {vdd}", *ring.reference_source("iref"),
             "Xterm padp padn vcm vdd 0 rx_term", "Xbias iref ib_ctle ib_lim ib_dac vdd 0 bias_gen",
             *spice.idac_reference_diode("ib_dac"),
             "Xctle padp padn slp sln ib_ctle vdd 0 ctle",
             "Xlim slp sln ib_lim din dinb vdd 0 din_buf", "Cl_din din 0 2f", "Cl_dinb dinb 0 2f",
             *[f"Xs{k} slp sln ck{k} q{k} qb{k} vdd 0 sampler\nVck{k} ck{k} 0 0" for k in range(3)],
             "Iacp 0 slp dc 0 ac 1", "Iacn 0 sln dc 0 ac 1 180",
             ".control", f"ac lin 1 {AC_F_R_HZ:g} {AC_F_R_HZ:g}",
             "let zr_re = real(v(slp))", "let zr_im = imag(v(slp))", "print zr_re zr_im",
             f"ac lin 1 {AC_F_C_HZ:g} {AC_F_C_HZ:g}",
             "let zc_re = real(v(slp))", "let zc_im = imag(v(slp))", "print zc_re zc_im",
             "echo skacq_run_complete", ".endc", ".end", ""]
    return "\n".join(lines)


def load_from_log(log: str) -> tuple[float, float]:
    """(R ohm, C F) of the ctle's output from ctle_output_deck's log: R = 1 / Re(1/Z) at AC_F_R_HZ,
    C = Im(1/Z) / (2 pi AC_F_C_HZ). Raises SamplerError when a value is missing or not physical."""
    v = spice.values(log)
    need = ("zr_re", "zr_im", "zc_re", "zc_im")
    if not all(k in v for k in need):
        raise SamplerError(f"ctle output impedance: {[k for k in need if k not in v]} not printed")
    yr = 1 / complex(v["zr_re"], v["zr_im"])
    yc = 1 / complex(v["zc_re"], v["zc_im"])
    r, c = 1 / yr.real, yc.imag / (2 * math.pi * AC_F_C_HZ)
    if not (50 < r < 1e5 and 0 < c < 1e-12):
        raise SamplerError(f"ctle output impedance: R {r:.4g} ohm, C {c:.4g} F is not physical")
    return r, c


def corner_load(corner: str | None, folder: Path) -> Load:
    """The ctle's output resistance and capacitance (ctle_output_deck) and the slicer's common mode
    (skacq.frontend.slicer_common_mode) at the corner."""
    folder = Path(folder)
    r, c = load_from_log(spice.run(ctle_output_deck(corner), folder / "ctle_out", "ctle_out"))
    cm = frontend.slicer_common_mode(corner, folder / "cm")
    return Load(r_ohm=r, c_f=c, cm_v=cm)


def clock_corner(corner: str | None) -> str:
    """The corner whose clock figures apply: corner, else the one signoff set (tt by hand).
    Raises SamplerError for a corner with no clock figures."""
    name = corner or spice.corner_name()
    if name not in CLOCK_RAMP_S:
        raise SamplerError(f"no clock source figures for corner {name!r}")
    return name


def clock_pulse(vdd: float, ramps_s, f_hz: float = F_CK, first_edge_s: float = CLOCK_FIRST_EDGE_S) -> str:
    """The bench clock as an ngspice pulse: 0 to vdd at f_hz, linear rise and fall ramps (0 to 100 %,
    s), the first rising vdd/2 crossing at first_edge_s, and 50 % duty at the vdd/2 crossings
    (high from each rising to the next falling crossing for half a period).

    pulse(0 vdd TD TR TF PW PER): TD = first_edge_s - TR/2, PW = PER/2 - (TR + TF)/2. Raises
    SamplerError for ramps that don't fit in half a period or a first edge before half its ramp."""
    tr, tf = (float(x) for x in ramps_s)
    if not (vdd > 0 and f_hz > 0 and math.isfinite(vdd) and math.isfinite(f_hz)):
        raise SamplerError(f"clock: vdd {vdd}, f {f_hz}")
    per = 1 / f_hz
    if not (tr > 0 and tf > 0 and (tr + tf) / 2 < per / 2):
        raise SamplerError(f"clock ramps {tr:g}, {tf:g} s don't fit a period of {per:g} s")
    td = first_edge_s - tr / 2
    if not td >= 0:
        raise SamplerError(f"first clock edge at {first_edge_s:g} s, before half its ramp")
    pw = per / 2 - (tr + tf) / 2
    return f"pulse(0 {vdd:.6g} {td:.6g} {tr:.6g} {tf:.6g} {pw:.6g} {per:.9g})"


def _crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool) -> np.ndarray:
    s = v - level if rising else level - v
    i = np.flatnonzero((s[:-1] < 0) & (s[1:] >= 0))
    return t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])


def edge_times(t, v, vdd: float, lo: float = 0.2, hi: float = 0.8) -> tuple[float, float]:
    """Mean rise and fall times (s) of a clock from lo x vdd to hi x vdd (20-80 % by default), over
    every whole edge of the waveform: a rise from its lo crossing to the next rising hi crossing, a
    fall from its hi crossing to the next falling lo crossing. Raises SamplerError on a garbled
    waveform or one without a whole rising and a whole falling edge."""
    t, v = _checked(t, v, "clock")
    if not (vdd > 0 and 0 < lo < hi < 1):
        raise SamplerError(f"edge_times: vdd {vdd}, levels {lo}, {hi}")
    out = []
    for rising in (True, False):
        a = _crossings(t, v, (lo if rising else hi) * vdd, rising)
        b = _crossings(t, v, (hi if rising else lo) * vdd, rising)
        d = [float(b[np.searchsorted(b, x, side="right")] - x) for x in a if np.any(b > x)]
        if not d:
            raise SamplerError(f"clock: no whole {'rising' if rising else 'falling'} edge")
        out.append(float(np.mean(d)))
    return out[0], out[1]


def check_clock_edges(rise_s: float, fall_s: float, want_s, what: str = "clock") -> None:
    """Raises SamplerError unless a pin's 20-80 % rise and fall (s) are each within CLOCK_EDGE_TOL
    of want_s = (rise, fall) of a clk_buf's (clk_buf_edges)."""
    w_r, w_f = (float(x) for x in want_s)
    if not (w_r > 0 and w_f > 0):
        raise SamplerError(f"{what}: clk_buf's edges {want_s!r} are not positive times")
    for got, w, name in ((rise_s, w_r, "rise"), (fall_s, w_f, "fall")):
        if not (math.isfinite(got) and abs(got - w) <= CLOCK_EDGE_TOL * w):
            raise SamplerError(f"{what}: 20-80 % {name} {got * 1e12:.2f} ps against a clk_buf's "
                               f"{w * 1e12:.2f} ps +/- {100 * CLOCK_EDGE_TOL:g} %")


def clk_buf_edge_deck(corner: str | None, load: "Load") -> str:
    """A real clk_buf driving one sampler's clock pin as in the slice: the bench ring phase p1 into
    clk_buf (skacq.frontend.clock_lines, cki alone), CLOCK_REST_F beside the pin, the sampler (the
    cell itself) at load.cm_v +/- 5 mV behind load.r_ohm with load.c_f on each input, q loaded by
    Q_LOAD_FINS; CLOCK_REF_S of transient, cki written to clk_buf.txt."""
    vdd = spice.corner_vdd(corner)
    lines = [f"skacq sampler bench: clk_buf's edges at a sampler's pin, {corner or spice.corner_name()}",
             spice.header(corner), spice.netlist_lines(("sampler", "clk_buf")), "Vdd vdd 0 {vdd}",
             *frontend.clock_lines(vdd, 0.0, clocks=("cki",), extra_f=CLOCK_REST_F, corner=corner),
             f"Vip inp_s 0 {load.cm_v + 0.0025:.9f}", f"Vin inn_s 0 {load.cm_v - 0.0025:.9f}",
             f"Rip inp_s inp {load.r_ohm:.6g}", f"Rin inn_s inn {load.r_ohm:.6g}",
             f"Cip inp 0 {load.c_f:.6g}", f"Cin inn 0 {load.c_f:.6g}",
             "Xs inp inn cki q qb vdd 0 sampler"]
    for j, nf in enumerate(Q_LOAD_FINS):
        lines += [f"Nl{j}p ql{j} q vdd vdd pmos_lvt nfin={nf} l=20n {spice.junction(nf)}",
                  f"Nl{j}n ql{j} q 0 0 nmos_lvt nfin={nf} l=20n {spice.junction(nf)}"]
    lines += [f".tran 0.25p {CLOCK_REF_S:.6g} 0 0.5p", ".control", "set wr_singlescale", "set wr_vecnames",
              "run", "wrdata clk_buf.txt v(cki)", "echo skacq_run_complete", ".endc", ".end", ""]
    return "\n".join(lines)


def clk_buf_edges(corner: str | None, folder: Path, load: "Load") -> tuple[float, float]:
    """clk_buf's 20-80 % rise and fall (s) at a sampler's clock pin (clk_buf_edge_deck), over the
    edges after CLOCK_REF_SETTLE_S: the edges that the bench's clock must give each pin."""
    folder = Path(folder)
    spice.run(clk_buf_edge_deck(corner, load), folder, "clk_buf")
    w = spice.read_wrdata(folder / "clk_buf.txt")
    if "v(cki)" not in w:
        raise SamplerError(f"the clk_buf run did not write cki: {folder}")
    m = w["time"] > CLOCK_REF_SETTLE_S
    return edge_times(w["time"][m], w["v(cki)"][m], spice.corner_vdd(corner))


def run_stop_s(edges: int = RUN_EDGES) -> float:
    """A run's length (s): the last rising edge's read READ_S after it, and RUN_TAIL_S more."""
    if edges < N_READ + 1:
        raise SamplerError(f"{edges} clock edges: the first is not read, {N_READ} are")
    return CLOCK_FIRST_EDGE_S + (edges - 1) / F_CK + READ_S + RUN_TAIL_S


def offset_deck(corner: str | None, defs: list[str], cells: dict[str, str], vd: dict[str, float], load: Load,
                wave: str, edges: int = RUN_EDGES, extra: tuple = ()) -> str:
    """One bisection run: a sampler for each key of cells (cells[key]: the name of its subcircuit,
    one of those defined in defs, the subcircuits' texts) with its own DC input vd[key] (V,
    differential), clock and loads, for `edges` rising clock edges (run_stop_s).

    Per key: inputs cm +/- vd/2 behind load.r_ohm with load.c_f on each input; the clock from the
    shared bench edge source (clock_pulse, CLOCK_RAMP_S[corner]) behind its own CLOCK_R_OHM, CLOCK_REST_F on the
    sampler's clock pin; the sampler; two 1-fin inverters on q. Writes time, ck_<key>, q_<key> and
    the vectors in extra to `wave`."""
    if set(cells) != set(vd) or not cells:
        raise SamplerError("offset_deck: one input for each sampler")
    vdd = spice.corner_vdd(corner)
    r_ck = CLOCK_R_OHM
    ramps = CLOCK_RAMP_S[clock_corner(corner)]
    lines = [f"skacq sampler offset at {corner or spice.corner_name()}", spice.header(corner),
             spice.netlist_lines(("sampler",)), *defs, "Vdd vdd 0 {vdd}",
             f"* bench clock: 0 to vdd at {F_CK / 1e9:g} GHz, ramps {ramps[0] * 1e12:g} / "
             f"{ramps[1] * 1e12:g} ps, behind {r_ck:g} ohm a sampler (clk_buf's output stage)",
             f"Vclk ck_s 0 {clock_pulse(vdd, ramps)}"]
    vecs = []
    for key, sub in cells.items():
        v = float(vd[key])
        if not math.isfinite(v):
            raise SamplerError(f"input of {key}: {v}")
        lines += [f"Rck_{key} ck_s ck_{key} {r_ck:g}", f"Cck_{key} ck_{key} 0 {CLOCK_REST_F:g}",
                  f"Vip_{key} inp_{key}_s 0 {load.cm_v + v / 2:.9f}", f"Vin_{key} inn_{key}_s 0 {load.cm_v - v / 2:.9f}",
                  f"Rip_{key} inp_{key}_s inp_{key} {load.r_ohm:.6g}", f"Rin_{key} inn_{key}_s inn_{key} {load.r_ohm:.6g}",
                  f"Cip_{key} inp_{key} 0 {load.c_f:.6g}", f"Cin_{key} inn_{key} 0 {load.c_f:.6g}",
                  f"Xs_{key} inp_{key} inn_{key} ck_{key} q_{key} qb_{key} vdd 0 {sub}"]
        for j, nf in enumerate(Q_LOAD_FINS):
            lines += [f"Nl{j}p_{key} ql{j}_{key} q_{key} vdd vdd pmos_lvt nfin={nf} l=20n {spice.junction(nf)}",
                      f"Nl{j}n_{key} ql{j}_{key} q_{key} 0 0 nmos_lvt nfin={nf} l=20n {spice.junction(nf)}"]
        vecs += [f"v(ck_{key})", f"v(q_{key})"]
    vecs += list(extra)
    t_stop = run_stop_s(edges)
    lines += [f".save {' '.join(vecs)}", f".tran 0.5p {t_stop:.6g} 0 {MAX_STEP}", ".control", "set wr_singlescale",
              "set wr_vecnames", "run", f"wrdata {wave} {' '.join(vecs)}", "echo skacq_run_complete", ".endc",
              ".end", ""]
    return "\n".join(lines)


def _child_cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


class OffsetRunner:
    """Runs the bisection's decks: the seeds' copies split over `jobs` decks side by side, one
    step at a time, each in folder/step<N>/g<j>. On the first step every clock pin's 20-80 % edges
    are measured (edges: {key: (rise, fall) s}) and checked against clk_buf's (check_clock_edges)."""

    def __init__(self, corner: str | None, folder: Path, copies: dict[str, str], load: Load, jobs: int = 3,
                 clk_buf_s: tuple[float, float] | None = None):
        self.corner, self.folder, self.copies, self.load = corner, Path(folder), copies, load
        if clk_buf_s is None:
            raise SamplerError("the offset runs need clk_buf's edges to check their clocks against")
        self.clk_buf_s = clk_buf_s
        self.edges: dict[str, tuple[float, float]] = {}
        self.keys = list(copies)
        self.groups = [self.keys[j::max(1, jobs)] for j in range(max(1, jobs))]
        self.groups = [g for g in self.groups if g]
        self.step = 0
        self.vdd = spice.corner_vdd(corner)

    def _one(self, j: int, vd: dict[str, float]) -> dict[str, int]:
        keys = self.groups[j]
        folder = self.folder / f"step{self.step}" / f"g{j}"
        deck = offset_deck(self.corner, [self.copies[k] for k in keys],
                           {k: self.copies[k].split()[1] for k in keys}, {k: vd[k] for k in keys},
                           self.load, "offset.txt")
        spice.run(deck, folder, "offset")
        w = spice.read_wrdata(folder / "offset.txt")
        out = {}
        for k in keys:
            if f"v(ck_{k})" not in w or f"v(q_{k})" not in w:
                raise SamplerError(f"the run did not write ck_{k} and q_{k}: {folder}")
            if self.step == 0:      # every clock pin's edges against clk_buf's, once
                self.edges[k] = edge_times(w["time"], w[f"v(ck_{k})"], self.vdd)
                check_clock_edges(*self.edges[k], self.clk_buf_s, f"clock of {k} ({folder})")
            try:
                out[k] = decide_from_wave(w["time"], w[f"v(ck_{k})"], w[f"v(q_{k})"], self.vdd)
            except SamplerError as e:
                raise SamplerError(f"{k} at {vd[k] * 1e3:+.4f} mV ({folder}): {e}") from None
        return out

    def __call__(self, vd: np.ndarray) -> np.ndarray:
        vdk = dict(zip(self.keys, (float(x) for x in vd)))
        with ThreadPoolExecutor(max_workers=len(self.groups)) as ex:
            res = {}
            for r in ex.map(lambda j: self._one(j, vdk), range(len(self.groups))):
                res.update(r)
        self.step += 1
        return np.array([res[k] for k in self.keys])


def seed_copies(body: list[str], n: int, sigma: float) -> tuple[dict[str, str], dict[str, dict]]:
    """Subcircuit copies sampler_s0 .. sampler_s<n-1> with their draws: ({key: text}, {key: delvt})."""
    devs = devices(body)
    draws = {f"s{k}": draw_delvtrand(devs, sigma, k) for k in range(n)}
    return {k: seed_copy(body, f"sampler_{k}", d) for k, d in draws.items()}, draws


def main(argv=None) -> int:
    """The sampler bench at a corner: `name = number` lines; non-zero exit when a run fails."""
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--corner", default=None, help="corner name (default: the one signoff set, else tt)")
    p.add_argument("--folder", default=None, help="run folder (default $SIGNOFF_DIR or build/sampler/CORNER)")
    p.add_argument("--jobs", type=int, default=3, help="decks side by side (one ngspice process each)")
    p.add_argument("--samples", type=int, default=SAMPLES, help="seeds")
    p.add_argument("--sensitivity", type=float, default=None, metavar="DV",
                   help="design run: delvtrand = DV (V) on one device at a time, each device's share")
    a = p.parse_args(argv)
    name = a.corner or spice.corner_name()
    folder = Path(a.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sampler" / name)
    cpu0 = _child_cpu()
    try:
        body = subckt_lines(cell_text("sampler"), "sampler")
        devs = devices(body)
        sigma = sigma_vt_fin(a.corner)
        load = corner_load(a.corner, folder)
        if a.sensitivity is not None:
            dv = a.sensitivity
            copies = {"nom": seed_copy(body, "sampler_nom", {n: 0.0 for n in devs})}
            for i, n in enumerate(devs):
                copies[f"d{i}"] = seed_copy(body, f"sampler_d{i}", {m: (dv if m == n else 0.0) for m in devs})
        else:
            if a.samples < 2:
                raise SamplerError("at least 2 seeds")
            copies, _ = seed_copies(body, a.samples, sigma)
        ck_name = clock_corner(a.corner)
        want = clk_buf_edges(a.corner, folder / "clk_buf", load)
        run = OffsetRunner(a.corner, folder / "runs", copies, load, a.jobs, want)
        res = bisect(run, len(copies))
    except (spice.SpiceError, SeedError, OSError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    off = dict(zip(copies, res.offsets))
    print(f"# skacq sampler offset at {name}, runs in {folder}")
    print(f"# law: delvtrand = z sigma_vt_fin / sqrt(nfin nf m), sigma_vt_fin = {sigma * 1e3:g} mV, "
          f"z from numpy default_rng([{SEED}, k]); devices " + ", ".join(f"{n} {f}" for n, f in devs.items()))
    print(f"# inputs: cm {load.cm_v:.4f} V (slicer common mode), behind {load.r_ohm:.1f} ohm with "
          f"{load.c_f * 1e15:.2f} fF a side (ctle output); bisection {OFFSET_BOUNDS_V[0] * 1e3:g} to "
          f"{OFFSET_BOUNDS_V[1] * 1e3:g} mV in {res.steps} steps to {RESOLUTION_V * 1e3:g} mV")
    er = np.array(list(run.edges.values())) * 1e12
    print(f"# clock: 0 to vdd at {F_CK / 1e9:g} GHz, ramps {CLOCK_RAMP_S[ck_name][0] * 1e12:g} / "
          f"{CLOCK_RAMP_S[ck_name][1] * 1e12:g} ps behind {CLOCK_R_OHM:g} ohm, {CLOCK_REST_F * 1e15:g} fF besides the pin; pins' 20-80 % rise "
          f"{er[:, 0].min():.2f}-{er[:, 0].max():.2f} ps, fall {er[:, 1].min():.2f}-{er[:, 1].max():.2f} ps "
          f"(clk_buf's {want[0] * 1e12:.2f} / {want[1] * 1e12:.2f} ps, measured in {folder / 'clk_buf'})")
    print(f"# {int(res.flipped.sum())} of {len(copies)} samplers flipped from cycle to cycle at a step's "
          "input, which was then taken as the offset")
    if a.sensitivity is not None:
        off0 = off.pop("nom")
        sh = sensitivity_shares(off0, {n: off[f"d{i}"] for i, n in enumerate(devs)}, a.sensitivity, devs, sigma)
        for n, d in sh.items():
            print(f"# {n:5s} {d['fins']:3d} fins: {d['sens']:+.4f} V/V, {d['sigma_v'] * 1e3:6.3f} mV rms, "
                  f"{100 * d['share']:5.1f} % of the variance")
        est = math.sqrt(off0 ** 2 + sum(d["sigma_v"] ** 2 for d in sh.values()))
        print(f"# nominal sampler's offset {off0 * 1e3:+.4f} mV; linear estimate of offset_sigma_mv "
              f"{est * 1e3:.4f} mV")
    else:
        for i, (k, v) in enumerate(off.items()):
            fl = f" (flipped at step {res.flip_step[i]})" if res.flipped[i] else ""
            print(f"# {k}: {v * 1e3:+.3f} mV{fl}")
        for k, v in offset_stats(res.offsets).items():
            print(f"{k} = {v:.4f}" if isinstance(v, float) else f"{k} = {v}")
    print(f"# {_child_cpu() - cpu0:.1f} CPU s of simulation")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
