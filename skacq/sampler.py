"""The sampler's input offset over seeded threshold offsets: the sampler bench (`python3 -m skacq.sampler`).

What it measures: the input offset of the StrongARM sampler (spice/sampler.sp) at the corner, for
SAMPLES fixed seeds of threshold mismatch, and prints

    offset_sigma_mv   the rms of the seeds' offsets about ZERO (mV): sqrt(mean(offset^2)), so a
                      systematic offset (one that every seed shares) counts in it
    samples           the number of seeds
    offset_mean_mv    the mean of the seeds' offsets (mV): the systematic part
    offset_std_mv     their standard deviation about the mean (mV, n - 1 in the denominator)
    offset_max_mv     the largest magnitude of a seed's offset (mV; its sign is the seed's)

Mismatch law: each transistor i of the sampler gets the instance parameter delvtrand_i = z_i *
sigma_vt_fin / sqrt(fins_i), z_i a standard normal draw and fins_i = nfin x nf x m of that
device, read from the sampler subcircuit's text (the netlist that the bench simulates); a device
whose nfin, nf or m can't be read as a whole number fails the bench. sigma_vt_fin is the corner
parameter (the header's `.param sigma_vt_fin`; $SIGNOFF_SIGMA_VT_FIN under signoff). Seed k draws
its z from numpy's default_rng([SEED, k]) (PCG64), one value a device in the order of the
subcircuit's device lines, so a seed's draw does not depend on how many seeds run. In ASAP7's
BSIM-CMG (the OSDI model) delvtrand is an instance parameter (`show` lists it), and a positive
value LOWERS the threshold's magnitude for either flavour: +50 mV on a 4-fin nmos_lvt moved vth
from 0.290 to 0.240 V, on a 4-fin pmos_lvt from -0.260 to -0.210 V (op at |Vgs| = |Vds| =
0.35 V, tt).

Offset: the differential DC input v(inp) - v(inn) at which the decision flips; q goes high for
an input above it (a positive offset asks for inp above inn). Found for every seed at once by
bisection from OFFSET_BOUNDS_V to RESOLUTION_V: one deck a step holds the seeds' samplers
(copies sampler_s<k> of the subcircuit, delvtrand on every device line), each with its own DC
input and its own clock driver, and the seeds are split over --jobs decks run side by side.
A seed whose offset lies outside the bounds (its decisions never flip inside them) fails the
bench.

As in the slice (spice/rx_slice.sp): each sampler's inputs are the DC levels cm +/- vd/2 behind
the ctle's output resistance, with the ctle's output capacitance on each input (ctle_output_deck:
an ac run of rx_term, bias_gen and the ctle with its other loads, din_buf and three samplers with
their clocks low; about 750 ohm and 24 fF at tt); cm is the slicer's common mode at the corner
(skacq.frontend.slicer_common_mode: the operating point of the front end behind the bench
transmitter and the channel; 0.482 / 0.442 / 0.520 V at tt / ss / ff). Each sampler's clock is its
own real clk_buf, driven as skacq.frontend drives the bench clocks (ring phase p1 as sines behind
1 kohm a side, 4 GHz), loaded by its sampler's clock pin and CLOCK_REST_F (the rest of cki's load
in the slice); every clk_buf starts in the state that a clk_buf reaches after WARM_PERIODS in the
same circuit (clock_start, .ic), so its edges are steady from the first. q drives two 1-fin
inverters (the bbpd flip-flop's and the deserialiser's inputs, as d0 does); qb drives nothing, as
in the slice. Not in the bench: the ctle's own offset (its devices get no delvtrand), the
clk_buf's mismatch, and the common mode's spread over a lock.

Decision (decide_from_wave): q read READ_S after each of the last N_READ rising vdd/2 crossings
of the sampler's own clock in a run of RUN_PERIODS clock periods. All N_READ reads high: 1; all
low: 0; resolved but not all equal: FLIP, the input sits on the threshold to within what still
moves it from cycle to cycle, and the bisection closes that seed's bracket on that input (its
offset) and prints it as flipped. That movement is under the resolution: one seed of the first
sampler (seed 39, tt) run for 10 clock edges at inputs 25 uV apart had its threshold between
3.100 and 3.125 mV on the 2nd edge, 3.075 to 3.100 mV on the 3rd and 4th, and 3.050 to 3.075 mV
from the 5th on; the first edge, from the operating point, decided otherwise up to 0.5 mV off. A
read within UNRESOLVED_FRACTION of vdd of vdd/2 fails the bench (the sampler did not regenerate
within READ_S).

Cost: 11 runs of 1 ns at a corner, each of three decks of 16 or 17 samplers side by side; 680 to
900 CPU s and 4.6 to 5.6 minutes on 3 cores at tt, ss and ff (the machine shared).

`python3 -m skacq.sampler --sensitivity DV` is the design run behind the sizes: the nominal
sampler and one copy a device with delvtrand = DV on that device alone; it prints each device's
offset per volt of its threshold shift and its share of the offset variance under the law above.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ROOT, frontend, ring, spice

SEED = 20261218
"""The bench's fixed seed: seed k draws from numpy.random.default_rng([SEED, k])."""
SAMPLES = 50
"""Seeds of the bench (the specification asks at least 50)."""
OFFSET_BOUNDS_V = (-0.100, 0.100)
"""Bisection bounds of the differential input (V)."""
RESOLUTION_V = 0.1e-3
"""Bisection stops when every seed's bracket is at most this wide (V): 11 steps from +/-100 mV."""
F_CK = 4e9
"""The sampler's clock (Hz): half rate of 8 Gb/s."""
RUN_PERIODS = 4
"""Clock periods of each bisection run (1 ns). The clocks start in their steady state
(clock_start), and the first decision comes from the operating point: 10 periods at inputs 0.5 mV
apart around two seeds' thresholds (tt) gave the same decision on every edge from the second on,
and on the first edge a decision 0.5 to 1 mV off the threshold of the others."""
N_READ = 3
"""Decisions read, one a clock period, over the last clock edges of a run (edges 2 to 4)."""
READ_S = 180e-12
"""q is read this long after its clock's rising vdd/2 crossing (s): the sampler's header claims
every decision resolved within 10 % of a rail by then."""
UNRESOLVED_FRACTION = 0.10
"""A read within this share of vdd of vdd/2 is unresolved, and fails the bench."""
RING_SWING_V = frontend.RING_SWING_V
RING_DROP_V = frontend.RING_DROP_V
RING_R_OHM = frontend.RING_R_OHM
"""The bench ring phase p1 that drives each clk_buf, as skacq.frontend.clock_lines makes it: sines
of RING_SWING_V a side about vdd - RING_DROP_V, behind RING_R_OHM a side."""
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


class SamplerError(ValueError):
    """A sampler measurement that can't be made: missing, garbled or out-of-bounds input."""


# ---------------------------------------------------------------------------------------------
# The netlist: the sampler subcircuit, its devices' sizes, per-seed copies


def _logical_lines(text: str) -> list[str]:
    """SPICE text as logical lines: continuations joined, comments ($ and whole-line *) dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise SamplerError("a continuation line with nothing before it")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def subckt_lines(text: str, name: str = "sampler") -> list[str]:
    """The logical lines of subcircuit `name` in a netlist text, from .subckt to .ends.

    Raises SamplerError when it is missing, appears twice, is not closed, or holds a subcircuit
    instance (its devices would escape the mismatch)."""
    lines = _logical_lines(text)
    starts = [i for i, l in enumerate(lines) if l.split()[:2] == [".subckt", name] or
              [w.lower() for w in l.split()[:2]] == [".subckt", name.lower()]]
    if len(starts) != 1:
        raise SamplerError(f"subcircuit {name}: found {len(starts)} times in the netlist")
    i = starts[0]
    for j in range(i + 1, len(lines)):
        w = lines[j].split()
        if w[0].lower() == ".subckt":
            raise SamplerError(f"subcircuit {name}: a nested subcircuit")
        if w[0].lower() == ".ends":
            body = lines[i:j + 1]
            if any(l[0] in "xX" for l in body[1:-1]):
                raise SamplerError(f"subcircuit {name}: holds a subcircuit instance")
            return body
    raise SamplerError(f"subcircuit {name}: no .ends")


_PARAM = re.compile(r"(\w+)\s*=\s*(\S+)")


def _whole(value: str, what: str) -> int:
    try:
        f = float(value)
    except ValueError:
        raise SamplerError(f"{what} = {value!r} is not a number") from None
    if not (math.isfinite(f) and f == int(f) and f >= 1):
        raise SamplerError(f"{what} = {value!r} is not a whole number of at least 1")
    return int(f)


def device_fins(line: str) -> tuple[str, int]:
    """(name, fins) of one transistor line: fins = nfin x nf x m (nf and m default to 1).

    Raises SamplerError when nfin is missing or any of nfin, nf, m is not a whole number."""
    head = line.split("=")[0].split()
    if len(head) < 6:
        raise SamplerError(f"transistor line too short: {line!r}")
    name = head[0]
    params = {k.lower(): v for k, v in _PARAM.findall(line)}
    if "nfin" not in params:
        raise SamplerError(f"{name}: no nfin")
    fins = _whole(params["nfin"], f"{name} nfin")
    for k in ("nf", "m"):
        if k in params:
            fins *= _whole(params[k], f"{name} {k}")
    return name, fins


def devices(body: list[str]) -> dict[str, int]:
    """Transistors of a subcircuit body (subckt_lines) in their order: {name: fins}.

    A transistor is a line whose name starts with N or M (ASAP7's BSIM-CMG instances start with N);
    R, C, L, V, I lines are passives and sources. Any other element fails."""
    out: dict[str, int] = {}
    for line in body[1:-1]:
        c = line[0].upper()
        if c in "NM":
            name, fins = device_fins(line)
            if name.lower() in (n.lower() for n in out):
                raise SamplerError(f"device {name} twice")
            out[name] = fins
        elif c not in "RCLVI":
            raise SamplerError(f"element the bench can't give mismatch to: {line!r}")
    if not out:
        raise SamplerError("no transistor in the subcircuit")
    return out


def inner_nodes(body: list[str]) -> list[str]:
    """The nets of a subcircuit body (subckt_lines) that are not its ports, in their first order:
    the nodes of its R, C and transistor lines (two and four nodes)."""
    ports = {w.lower() for w in body[0].split()[2:]}
    seen: list[str] = []
    for line in body[1:-1]:
        w = line.split()
        c = w[0][0].upper()
        nodes = w[1:3] if c in "RC" else w[1:5] if c in "NM" else []
        for n in nodes:
            if n.lower() not in ports and n != "0" and n.lower() not in (x.lower() for x in seen):
                seen.append(n)
    return seen


def seed_copy(body: list[str], new_name: str, delvt: dict[str, float]) -> str:
    """The subcircuit as `new_name`, with delvtrand=<V> on each transistor named in delvt.

    Every transistor must be given one, and none may carry delvtrand already."""
    devs = devices(body)
    if set(delvt) != set(devs):
        raise SamplerError(f"delvtrand for {sorted(delvt)} against devices {sorted(devs)}")
    head = body[0].split()
    out = [" ".join([head[0], new_name] + head[2:])]
    for line in body[1:-1]:
        name = line.split()[0]
        if name in delvt:
            if "delvtrand" in line.lower():
                raise SamplerError(f"{name} already carries delvtrand")
            v = float(delvt[name])
            if not math.isfinite(v):
                raise SamplerError(f"{name}: delvtrand {v}")
            line = f"{line} delvtrand={v:.6e}"
        out.append(line)
    out.append(f".ends {new_name}")
    return "\n".join(out) + "\n"


def draw_delvtrand(devs: dict[str, int], sigma_vt_fin: float, k: int, seed: int = SEED) -> dict[str, float]:
    """Seed k's threshold shifts (V): z_i sigma_vt_fin / sqrt(fins_i), z from default_rng([seed, k])
    in the order of devs."""
    if not (math.isfinite(sigma_vt_fin) and sigma_vt_fin >= 0):
        raise SamplerError(f"sigma_vt_fin = {sigma_vt_fin}")
    z = np.random.default_rng([seed, k]).standard_normal(len(devs))
    return {n: float(zi * sigma_vt_fin / math.sqrt(f)) for zi, (n, f) in zip(z, devs.items())}


def cell_text(cell: str = "sampler") -> str:
    """The text that holds a cell's subcircuit: $SIGNOFF_NETLIST under signoff, else spice/CELL.sp."""
    path = Path(os.environ["SIGNOFF_NETLIST"]) if os.environ.get("SIGNOFF_NETLIST") else ROOT / "spice" / f"{cell}.sp"
    if not path.exists():
        raise SamplerError(f"netlist missing: {path}")
    return path.read_text()


def sigma_vt_fin(corner: str | None) -> float:
    """The corner's sigma_vt_fin (V): $SIGNOFF_SIGMA_VT_FIN under signoff, else the header's .param."""
    if corner is None and os.environ.get("SIGNOFF_SIGMA_VT_FIN"):
        return float(os.environ["SIGNOFF_SIGMA_VT_FIN"])
    m = re.findall(r"^\s*\.param\s+sigma_vt_fin\s*=\s*([-+0-9.eE]+)\s*$", spice.header(corner), re.M | re.I)
    if len(m) != 1:
        raise SamplerError(f"the corner's header gives sigma_vt_fin {len(m)} times")
    return float(m[0])


# ---------------------------------------------------------------------------------------------
# Decisions and the bisection


def rising_edges(t: np.ndarray, v: np.ndarray, level: float) -> np.ndarray:
    """Times (s) of v's rising crossings of level, interpolated."""
    s = v - level
    i = np.flatnonzero((s[:-1] < 0) & (s[1:] >= 0))
    return t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])


def _checked(t, v, name: str) -> tuple[np.ndarray, np.ndarray]:
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.size < 3 or v.shape != t.shape:
        raise SamplerError(f"{name}: need equal 1-D time and value arrays, got {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise SamplerError(f"{name}: holds NaN or infinite values")
    if not np.all(np.diff(t) > 0):
        raise SamplerError(f"{name}: time is not strictly increasing")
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
             "NDdac ib_dac ib_dac 0 0 nmos_lvt nfin=4 l=20n",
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


def offset_deck(corner: str | None, defs: list[str], cells: dict[str, str], vd: dict[str, float], load: Load,
                wave: str, periods: int = RUN_PERIODS, clock_ic: dict[str, float] | None = None,
                extra: tuple = ()) -> str:
    """One bisection run: a sampler for each key of cells (cells[key]: the name of its subcircuit,
    one of those defined in defs, the subcircuits' texts) with its own DC input vd[key] (V,
    differential), clk_buf and loads, for `periods` clock periods.

    Per key: inputs cm +/- vd/2 behind load.r_ohm with load.c_f on each input; clk_buf from the
    shared bench ring phase p1 behind its own RING_R_OHM a side, CLOCK_REST_F on its output; the
    sampler; two 1-fin inverters on q. Writes time, ck_<key>, q_<key> and the vectors in extra to
    `wave`. clock_ic ({net: V}, nets as clock_start names them: p1p, p1n, ck and clk_buf's inner
    nets) starts every clk_buf in that state (.ic: held through the operating point, then free)."""
    if set(cells) != set(vd) or not cells:
        raise SamplerError("offset_deck: one input for each sampler")
    vdd = spice.corner_vdd(corner)
    mid = vdd - RING_DROP_V
    lines = [f"skacq sampler offset at {corner or spice.corner_name()}", spice.header(corner),
             spice.netlist_lines(("sampler", "clk_buf")), *defs, "Vdd vdd 0 {vdd}",
             f"* bench ring phase p1: sines of {RING_SWING_V:g} V a side about {mid:.3f} V, {F_CK / 1e9:g} GHz",
             f"Vs1p p1p_s 0 sin({mid:.4f} {RING_SWING_V:g} {F_CK:.9g} 0)",
             f"Vs1n p1n_s 0 sin({mid:.4f} {-RING_SWING_V:g} {F_CK:.9g} 0)"]
    vecs = []
    for key, sub in cells.items():
        v = float(vd[key])
        if not math.isfinite(v):
            raise SamplerError(f"input of {key}: {v}")
        lines += [f"Rckp_{key} p1p_s p1p_{key} {RING_R_OHM:g}", f"Rckn_{key} p1n_s p1n_{key} {RING_R_OHM:g}",
                  f"Xck_{key} p1p_{key} p1n_{key} ck_{key} vdd 0 clk_buf", f"Cck_{key} ck_{key} 0 {CLOCK_REST_F:g}",
                  f"Vip_{key} inp_{key}_s 0 {load.cm_v + v / 2:.9f}", f"Vin_{key} inn_{key}_s 0 {load.cm_v - v / 2:.9f}",
                  f"Rip_{key} inp_{key}_s inp_{key} {load.r_ohm:.6g}", f"Rin_{key} inn_{key}_s inn_{key} {load.r_ohm:.6g}",
                  f"Cip_{key} inp_{key} 0 {load.c_f:.6g}", f"Cin_{key} inn_{key} 0 {load.c_f:.6g}",
                  f"Xs_{key} inp_{key} inn_{key} ck_{key} q_{key} qb_{key} vdd 0 {sub}"]
        for j, nf in enumerate(Q_LOAD_FINS):
            lines += [f"Nl{j}p_{key} ql{j}_{key} q_{key} vdd vdd pmos_lvt nfin={nf} l=20n",
                      f"Nl{j}n_{key} ql{j}_{key} q_{key} 0 0 nmos_lvt nfin={nf} l=20n"]
        vecs += [f"v(ck_{key})", f"v(q_{key})"]
        if clock_ic:
            ics = [f"v({_clock_net(n, key)})={v:.6g}" for n, v in clock_ic.items()]
            lines += [".ic " + " ".join(ics[i:i + 6]) for i in range(0, len(ics), 6)]
    vecs += list(extra)
    t_stop = periods / F_CK
    lines += [f".save {' '.join(vecs)}", f".tran 0.5p {t_stop:.6g} 0 {MAX_STEP}", ".control", "set wr_singlescale",
              "set wr_vecnames", "run", f"wrdata {wave} {' '.join(vecs)}", "echo skacq_run_complete", ".endc",
              ".end", ""]
    return "\n".join(lines)


WARM_PERIODS = 8
"""Clock periods of the clock-start run (clock_start): clk_buf's coupling and self-bias settle
within about 1 ns (skacq.frontend's bench clocks)."""
PORT_NETS = ("p1p", "p1n", "ck")
"""clk_buf's nets at the deck's top level, by their name in offset_deck: <net>_<key>."""


def _clock_net(net: str, key: str) -> str:
    return f"{net}_{key}" if net in PORT_NETS else f"xck_{key}.{net}"


def clock_start(corner: str | None, folder: Path, load: Load, sampler_sub: str) -> dict[str, float]:
    """The state of a clk_buf in its steady run, for offset_deck's clock_ic: {net: V}.

    One sampler (sampler_sub, its text) at 0 V input with its clk_buf, as offset_deck wires them,
    run for WARM_PERIODS periods from the operating point; the clk_buf's input pins (p1p, p1n),
    output (ck) and inner nets at the run's end, WARM_PERIODS whole periods of the bench ring
    phase, where it starts again at its mid level, rising. Started so, every clock of a bisection
    run is in its steady state from its first edge, and the operating point does not have to find
    the self-biased clk_buf's balance (50 of them in one deck failed to converge)."""
    inner = inner_nodes(subckt_lines(cell_text("clk_buf"), "clk_buf"))
    nets = list(PORT_NETS) + inner
    vecs = [f"v({_clock_net(n, 'w')})" for n in nets]
    deck = offset_deck(corner, [sampler_sub], {"w": sampler_sub.split()[1]}, {"w": 0.0}, load, "warm.txt",
                       periods=WARM_PERIODS, extra=tuple(v for v in vecs if v != "v(ck_w)"))
    spice.run(deck, Path(folder), "warm")
    w = spice.read_wrdata(Path(folder) / "warm.txt")
    t_end = WARM_PERIODS / F_CK
    if abs(w["time"][-1] - t_end) > 1e-15:
        raise SamplerError(f"clock-start run ended at {w['time'][-1]:.6g} s, not {t_end:.6g} s")
    out = {}
    for n, v in zip(nets, vecs):
        if v not in w:
            raise SamplerError(f"clock-start run: {v} not written")
        out[n] = float(w[v][-1])
    return out


def _child_cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


class OffsetRunner:
    """Runs the bisection's decks: the seeds' copies split over `jobs` decks side by side, one
    step at a time, each in folder/step<N>/g<j>."""

    def __init__(self, corner: str | None, folder: Path, copies: dict[str, str], load: Load, jobs: int = 3,
                 clock_ic: dict[str, float] | None = None):
        self.corner, self.folder, self.copies, self.load = corner, Path(folder), copies, load
        self.clock_ic = clock_ic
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
                           self.load, "offset.txt", clock_ic=self.clock_ic)
        spice.run(deck, folder, "offset")
        w = spice.read_wrdata(folder / "offset.txt")
        out = {}
        for k in keys:
            if f"v(ck_{k})" not in w or f"v(q_{k})" not in w:
                raise SamplerError(f"the run did not write ck_{k} and q_{k}: {folder}")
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
        body = subckt_lines(cell_text())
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
        nominal = seed_copy(body, "sampler_nom", {n: 0.0 for n in devs})
        clock_ic = clock_start(a.corner, folder / "clock", load, nominal)
        run = OffsetRunner(a.corner, folder / "runs", copies, load, a.jobs, clock_ic)
        res = bisect(run, len(copies))
    except (spice.SpiceError, SamplerError, OSError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    off = dict(zip(copies, res.offsets))
    print(f"# skacq sampler offset at {name}, runs in {folder}")
    print(f"# law: delvtrand = z sigma_vt_fin / sqrt(nfin nf m), sigma_vt_fin = {sigma * 1e3:g} mV, "
          f"z from numpy default_rng([{SEED}, k]); devices " + ", ".join(f"{n} {f}" for n, f in devs.items()))
    print(f"# inputs: cm {load.cm_v:.4f} V (slicer common mode), behind {load.r_ohm:.1f} ohm with "
          f"{load.c_f * 1e15:.2f} fF a side (ctle output); bisection {OFFSET_BOUNDS_V[0] * 1e3:g} to "
          f"{OFFSET_BOUNDS_V[1] * 1e3:g} mV in {res.steps} steps to {RESOLUTION_V * 1e3:g} mV")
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
