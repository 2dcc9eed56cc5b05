"""The host channel: the project's own RLGC model of a host trace and connector, and its SPICE form.

One leg of the differential pair is a 50 ohm single-ended line; the pair is two identical legs
with no coupling between them (a loosely coupled pair: the differential loss equals one leg's
loss, and no even/odd mode splitting is modelled). From the transmitter side (tp) to the
receiver pads (rp), one leg is

    C_pad (150 fF to ground)  |  host trace (stripline)  |  connector  |  C_pad (150 fF to ground)

Both sections obey the same telegrapher's equations, per unit length (SI units throughout):

    Z(f) = R_dc + R_s*sqrt(f)*(1 + j) + j*2*pi*f*L          series impedance, ohm/m
    Y(f) = G(f) + j*2*pi*f*C,   G(f) = 2*pi*f*C*tan_delta   shunt admittance, S/m

R_s*sqrt(f)*(1 + j) is the skin effect: the resistance R_s*sqrt(f) together with the internal
inductance of the same size (R_s*sqrt(f)/(2*pi*f) henry per metre), which makes it a causal
sqrt(j*omega) term. L is the external inductance, C the capacitance, tan_delta the laminate's
loss tangent, taken constant over the band. With these, gamma = sqrt(Z*Y) and Z_c = sqrt(Z/Y),
and a section of length ell has the ABCD matrix

    [[cosh(gamma*ell),       Z_c*sinh(gamma*ell)],
     [sinh(gamma*ell)/Z_c,   cosh(gamma*ell)    ]].

A pad is the shunt ABCD [[1, 0], [j*2*pi*f*C_pad, 1]]. Between ports of Z_0 = 50 ohm,
S21 = 2 / (A + B/Z_0 + C*Z_0 + D) of the cascade.

The SPICE form (fit_leg, spice_text) keeps the lossless part of each section in an ideal
lossless T line (z0 and the delay ell*sqrt(L*C)), and puts the loss of trace and connector into
five identical loss sections after the trace's T line: a series resistor for the DC resistance,
then a constant-resistance bridged T whose bridging arm is a chain of parallel R-L sections (the
skin-effect ladder) and whose shunt arm is its dual, series R-C branches to ground. A section
presents 50 ohm at every frequency and reflects (almost) nothing. Plain series R-L and shunt R-C
lumps between T lines were tried first and rippled by several dB: their reflections add up in
phase at the lumps' spacing (doc/notes/channel-lumped-loss.md). The arms follow the
minimum-phase (causal) form of the equations' loss; since a constant tan_delta with a constant C
is not causal, the phase of the equations can be met only on the average, and the trace's delay
is set so that the pulse response peaks at the same time as the equations'
(doc/notes/channel-causality.md). All elements are ideal R, L, C and T: a board model, so no
on-die corner parameter (res_scale, cap_scale) moves it.

Start under `uic`: an ideal T line ignores .ic there and would start with no charge, draining
the pads for its delay. host_channel's parameters vicp and vicn (V) give each leg's T lines
their initial state (both ends at that level, no current: a leg's DC state, since no DC current
flows in it); they act only under `uic` and default to 0 V, so a deck that starts a transient
with `uic` passes its pads' operating-point levels (skacq.lane.line_ic).

Run `python3 -m skacq.channel --write benches/channel_line.sp` to regenerate the SPICE file and
`python3 -m skacq.channel` to print the figures.
"""
from __future__ import annotations

import argparse
import functools
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

C0_LIGHT = 299_792_458.0
"""Speed of light in vacuum, m/s."""
MU0 = 4e-7 * math.pi
"""Permeability of vacuum (and of copper), H/m."""
SIGMA_CU = 5.8e7
"""Conductivity of annealed copper, S/m."""
Z0_PORT = 50.0
"""Port impedance, ohm (single-ended, one leg)."""
C_PAD = 150e-15
"""Pad and ESD capacitance to ground at each end of each leg, F (the specification's figure)."""
F_LOSS = 4e9
"""Frequency at which the loss is held to the specification, Hz (the Nyquist of 8 Gb/s)."""


@dataclass(frozen=True)
class Section:
    """One uniform section of line, from its physical figures.

    z0_ohm: characteristic impedance of the lossless line, ohm; eps_r: relative permittivity
    seen by the field (stripline: the laminate's own); tan_delta: loss tangent; w_m, t_m: width
    and thickness of the conductor, m; k_r: factor on the smooth-copper skin resistance for
    foil roughness and current crowding at the edges; length_m: length, m.
    """

    name: str
    z0_ohm: float
    eps_r: float
    tan_delta: float
    w_m: float
    t_m: float
    k_r: float
    length_m: float

    @property
    def L(self) -> float:
        """External inductance, H/m: L = Z_0*sqrt(eps_r)/c."""
        return self.z0_ohm * math.sqrt(self.eps_r) / C0_LIGHT

    @property
    def C(self) -> float:
        """Capacitance, F/m: C = sqrt(eps_r)/(c*Z_0)."""
        return math.sqrt(self.eps_r) / (C0_LIGHT * self.z0_ohm)

    @property
    def R_dc(self) -> float:
        """DC resistance, ohm/m: R_dc = 1/(sigma*w*t)."""
        return 1.0 / (SIGMA_CU * self.w_m * self.t_m)

    @property
    def R_s(self) -> float:
        """Skin-effect coefficient, ohm/(m*sqrt(Hz)).

        The surface resistance of copper is sqrt(pi*f*mu_0/sigma) per square; in a stripline the
        current flows on both broad faces (width 2*w), so R_s = k_r*sqrt(pi*mu_0/sigma)/(2*w).
        """
        return self.k_r * math.sqrt(math.pi * MU0 / SIGMA_CU) / (2.0 * self.w_m)

    @property
    def delay_s(self) -> float:
        """Lossless delay of the section, s: ell*sqrt(L*C)."""
        return self.length_m * math.sqrt(self.L * self.C)

    def with_length(self, length_m: float) -> "Section":
        return Section(self.name, self.z0_ohm, self.eps_r, self.tan_delta, self.w_m, self.t_m,
                       self.k_r, length_m)


# The host trace: a 50 ohm stripline of 5 mil (127 um) width in half-ounce copper (17.5 um) on
# a standard FR-4 class laminate (eps_r = 4.0, tan_delta = 0.02: the lossy, cheap board of a
# host), with k_r = 1.3 for the roughness of standard foil and the crowding at the strip's edges.
# Its length, 623.2 mm (a long host route), is what solve_length() gives for 14.25 dB at 4 GHz
# with the pads and the connector: about 8 dB/m of conductor and 14.6 dB/m of dielectric loss there.
TRACE = Section("trace", z0_ohm=50.0, eps_r=4.0, tan_delta=0.02, w_m=127e-6, t_m=17.5e-6,
                k_r=1.3, length_m=0.6232)
# The connector: 12 mm of 45 ohm path (pins a little low in impedance, as edge connectors are),
# in an LCP body (eps_r = 3.2, tan_delta = 0.004), with a 0.3 mm wide, 0.1 mm thick contact.
CONNECTOR = Section("connector", z0_ohm=45.0, eps_r=3.2, tan_delta=0.004, w_m=0.3e-3,
                    t_m=0.1e-3, k_r=1.0, length_m=12e-3)
LOSS_TARGET_DB = 14.25
"""The length is chosen for this loss at F_LOSS (the specification allows 14.0 to 14.5 dB)."""


def R(f, s: Section):
    """Series resistance per unit length, ohm/m, at f (Hz): R(f) = R_dc + R_s*sqrt(f)."""
    f = np.asarray(f, dtype=float)
    return s.R_dc + s.R_s * np.sqrt(f)


def L_int(f, s: Section):
    """Internal inductance per unit length, H/m, at f (Hz > 0): L_int(f) = R_s*sqrt(f)/(2*pi*f),
    so that the skin effect's reactance 2*pi*f*L_int equals its resistance R_s*sqrt(f)."""
    f = np.asarray(f, dtype=float)
    return s.R_s * np.sqrt(f) / (2 * np.pi * f)


def Z(f, s: Section):
    """Series impedance per unit length, ohm/m, at frequency f (Hz, array):
    Z(f) = R(f) + j*2*pi*f*(L_int(f) + L) = R_dc + R_s*sqrt(f)*(1 + j) + j*2*pi*f*L."""
    f = np.asarray(f, dtype=float)
    return s.R_dc + s.R_s * np.sqrt(f) * (1 + 1j) + 1j * 2 * np.pi * f * s.L


def G(f, s: Section):
    """Shunt conductance per unit length, S/m: G(f) = 2*pi*f*C*tan_delta."""
    f = np.asarray(f, dtype=float)
    return 2 * np.pi * f * s.C * s.tan_delta


def Y(f, s: Section):
    """Shunt admittance per unit length, S/m: Y(f) = G(f) + j*2*pi*f*C."""
    f = np.asarray(f, dtype=float)
    return G(f, s) + 1j * 2 * np.pi * f * s.C


def abcd_line(f, s: Section):
    """ABCD of a section (array of shape (len(f), 2, 2)); f in Hz, f > 0."""
    f = np.maximum(np.asarray(f, dtype=float), 1.0)
    z, y = Z(f, s), Y(f, s)
    gamma = np.sqrt(z * y)
    Z_c = np.sqrt(z / y)
    gl = gamma * s.length_m
    m = np.empty(f.shape + (2, 2), dtype=complex)
    m[..., 0, 0] = np.cosh(gl)
    m[..., 0, 1] = Z_c * np.sinh(gl)
    m[..., 1, 0] = np.sinh(gl) / Z_c
    m[..., 1, 1] = np.cosh(gl)
    return m


def abcd_shunt(y):
    """ABCD of a shunt admittance y (S, array)."""
    y = np.asarray(y, dtype=complex)
    m = np.zeros(y.shape + (2, 2), dtype=complex)
    m[..., 0, 0] = m[..., 1, 1] = 1.0
    m[..., 1, 0] = y
    return m


def abcd_series(z):
    """ABCD of a series impedance z (ohm, array)."""
    z = np.asarray(z, dtype=complex)
    m = np.zeros(z.shape + (2, 2), dtype=complex)
    m[..., 0, 0] = m[..., 1, 1] = 1.0
    m[..., 0, 1] = z
    return m


def abcd_channel(f, trace: Section = TRACE, connector: Section = CONNECTOR, c_pad: float = C_PAD):
    """ABCD of one leg: pad, trace, connector, pad (tp to rp); f in Hz."""
    f = np.maximum(np.asarray(f, dtype=float), 1.0)
    pad = abcd_shunt(1j * 2 * np.pi * f * c_pad)
    return pad @ abcd_line(f, trace) @ abcd_line(f, connector) @ pad


def s21(m, z0: float = Z0_PORT):
    """S21 of an ABCD (array (..., 2, 2)) between ports of z0 ohm: 2/(A + B/Z_0 + C*Z_0 + D)."""
    A, B, C, D = m[..., 0, 0], m[..., 0, 1], m[..., 1, 0], m[..., 1, 1]
    return 2.0 / (A + B / z0 + C * z0 + D)


def s21_channel(f, trace: Section = TRACE, connector: Section = CONNECTOR):
    """S21 of one leg (the equations), 50 ohm ports, f in Hz."""
    return s21(abcd_channel(f, trace, connector))


def loss_db(h):
    """Insertion loss in positive dB: -20*log10(|S21|)."""
    return -20 * np.log10(np.abs(h))


def solve_length(target_db: float = LOSS_TARGET_DB, f: float = F_LOSS,
                 trace: Section = TRACE, connector: Section = CONNECTOR) -> float:
    """Trace length (m) that gives target_db of loss at f with pads and connector (bisection)."""
    lo, hi = 0.01, 2.0
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if loss_db(s21_channel(f, trace.with_length(mid), connector)) < target_db:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


# ---------------------------------------------------------------- the SPICE form

def _nnls(A, b, iters: int = 500):
    """Non-negative least squares min |A x - b|, x >= 0 (Lawson-Hanson active set)."""
    m, n = A.shape
    x = np.zeros(n)
    P = np.zeros(n, dtype=bool)
    w = A.T @ (b - A @ x)
    for _ in range(iters):
        if P.all() or w[~P].max() <= 1e-12 * max(1.0, np.abs(w).max()):
            break
        j = np.argmax(np.where(P, -np.inf, w))
        P[j] = True
        while True:
            z = np.zeros(n)
            z[P] = np.linalg.lstsq(A[:, P], b, rcond=None)[0]
            if (z[P] > 0).all():
                x = z
                break
            neg = P & (z <= 0)
            alpha = np.min(x[neg] / (x[neg] - z[neg]))
            x = x + alpha * (z - x)
            P &= x > 1e-300
        w = A.T @ (b - A @ x)
    return x



N_SECTION = 5
"""Loss sections in one leg: each carries a fifth of the loss (about 2.8 dB at 4 GHz), little
enough for eight R-L sections to follow it within a few hundredths of a dB."""
FIT_BAND = (1e6, 15e9)
"""Band over which the loss sections are fitted, Hz: the 10 GHz sweep and the pulse's spectrum
(its first null is at 8 GHz) lie within."""
CORNERS = (30e6, 60e9)
"""Span of the corner frequencies R_k/(2*pi*L_k) of a section's R-L sections, Hz, log-spaced:
a little wider than the band that matters, so that the fit does not sag at its edges, and no
time constant shorter than 2.7 ps."""
N_BRANCH = 8
"""R-L sections offered to the fit of one loss section (three per decade of CORNERS); the fit
drops those it does not need."""
F_SAT = 50e9
"""Frequency above which the dielectric loss is taken to stop growing, Hz, for the causal
(minimum-phase) partner of the loss: a laminate's relaxation spreads over a finite band."""
W_PHASE = 0.3
"""Weight of the phase error (rad) against the loss error (Np) in the fit: the equations'
constant tan_delta is not causal, so their excess phase can't be met exactly; the loss is."""


def abcd_tline(f, z0: float, td: float):
    """ABCD of a lossless line of impedance z0 (ohm) and delay td (s) at f (Hz)."""
    bl = 2 * np.pi * np.asarray(f, dtype=float) * td
    m = np.empty(bl.shape + (2, 2), dtype=complex)
    m[..., 0, 0] = m[..., 1, 1] = np.cos(bl)
    m[..., 0, 1] = 1j * z0 * np.sin(bl)
    m[..., 1, 0] = 1j * np.sin(bl) / z0
    return m


@dataclass(frozen=True)
class LossSection:
    """A series resistor r and a constant-resistance bridged T: 1/N_SECTION of the line's loss.

    r carries the DC resistance of ell/N_SECTION of trace and connector in series (it reflects
    r/(2*R_0 + r), about 1 %). The bridged T: two resistors R_0 in series from a to b through the
    middle node m; the arm Z_a bridges a to b; the arm Z_b runs from m to ground. With
    Z_a*Z_b = R_0**2 it presents R_0 at both ports at every frequency (it reflects nothing into
    the 50 ohm line around it) and passes H(f) = R_0/(R_0 + Z_a(f)).

    Z_a(f) = sum_k R_k*s*L_k/(R_k + s*L_k), s = j*2*pi*f: parallel R_k || L_k sections in series
    (ohm, H), the skin-effect ladder, fitted to the line's loss above DC (the skin effect's
    sqrt(f) and the dielectric's f together). Its dual Z_b = R_0**2/Z_a is a set of series R-C
    branches to ground, R = R_0**2/R_k and C = L_k/R_0**2, the dielectric-like branches: they
    block DC, so the section draws no current from the receiver's common mode.
    """
    R0: float
    r: float
    R: np.ndarray
    L: np.ndarray

    def z_a(self, f):
        """Impedance of the bridging arm, ohm."""
        s = 1j * 2 * np.pi * np.asarray(f, dtype=float)[..., None]
        return np.sum(self.R * s * self.L / (self.R + s * self.L), axis=-1)

    def y_b(self, f):
        """Admittance of the shunt arm, S, from its own elements."""
        s = 1j * 2 * np.pi * np.asarray(f, dtype=float)[..., None]
        Rb, Cb = self.R0 ** 2 / self.R, self.L / self.R0 ** 2
        return np.sum(s * Cb / (1 + s * Rb * Cb), axis=-1)

    def abcd(self, f):
        """ABCD of r and the bridged T (nodes a, b, m; m eliminated)."""
        f = np.maximum(np.asarray(f, dtype=float), 1.0)
        ya, yb, g = 1 / self.z_a(f), self.y_b(f), 1 / self.R0
        Ymm = 2 * g + yb
        y11 = ya + g - g * g / Ymm
        y12 = -ya - g * g / Ymm
        m = np.empty(f.shape + (2, 2), dtype=complex)
        m[..., 0, 0] = m[..., 1, 1] = -y11 / y12
        m[..., 0, 1] = -1 / y12
        m[..., 1, 0] = -(y11 * y11 - y12 * y12) / y12
        return abcd_series(np.full(f.shape, self.r)) @ m

    def elements(self) -> int:
        """R, L and C elements of the section."""
        return 3 + 4 * len(self.R)


@dataclass(frozen=True)
class SpiceLeg:
    """One leg as the SPICE file builds it, tp to rp:

    C_pad | T(z0_t, td_t) | LS_1 ... LS_n | T(z0_c, td_c) | C_pad

    the trace's lossless T line, the n loss sections LS (the loss of trace and connector; the
    connector's is about 0.1 dB at 4 GHz), the connector's lossless T line. Where the sections sit
    along the line does not change S21: they reflect (almost) nothing, so every path through the
    leg, reflected ones included, crosses all of them alike. One T line a section of line keeps
    ngspice's transmission-line cost (history and breakpoints) low."""
    z0_t: float
    td_t: float
    z0_c: float
    td_c: float
    c_pad: float
    sections: tuple

    def abcd(self, f):
        """ABCD of the leg at f (Hz)."""
        f = np.maximum(np.asarray(f, dtype=float), 1.0)
        pad = abcd_shunt(1j * 2 * np.pi * f * self.c_pad)
        m = pad @ abcd_tline(f, self.z0_t, self.td_t)
        for s in self.sections:
            m = m @ s.abcd(f)
        return m @ abcd_tline(f, self.z0_c, self.td_c) @ pad

    def s21(self, f):
        """S21 of the leg between 50 ohm ports."""
        return s21(self.abcd(f))

    def with_td(self, td_t: float) -> "SpiceLeg":
        return SpiceLeg(self.z0_t, td_t, self.z0_c, self.td_c, self.c_pad, self.sections)

    def elements(self) -> int:
        """Elements of one leg: two T lines, two pads, the loss sections."""
        return 4 + sum(s.elements() for s in self.sections)


def alpha_matched(f, sections=(TRACE, CONNECTOR)):
    """Loss of the sections between matched ends, Np, at f (Hz):
    alpha*ell = sum ell*[(R_dc + R_s*sqrt(f))/(2*Z_0) + G(f)*Z_0/2] (the low-loss form, which
    also gives the DC loss R_dc*ell/(2*Z_0) of a matched line)."""
    f = np.asarray(f, dtype=float)
    return sum(s.length_m * ((s.R_dc + s.R_s * np.sqrt(f)) / (2 * s.z0_ohm) + G(f, s) * s.z0_ohm / 2)
               for s in sections)


def min_phase_log(sections=(TRACE, CONNECTOR), df: float = 5e6, f_max: float = 400e9,
                  f_sat: float = F_SAT):
    """The causal (minimum-phase) transfer of the loss above DC: ln H(f) = -alpha'(f) + j*phi(f),
    alpha' = alpha_matched less its DC part R_dc*ell/(2*Z_0) (which the series resistors carry)
    and with the dielectric's growth held above f_sat, phi its Hilbert partner (folded real
    cepstrum on a grid of df up to f_max, Hz). Returns (f, lnH) on the grid."""
    f = np.arange(0.0, f_max + df / 2, df)
    fs = np.minimum(f, f_sat)
    lm = -sum(s.length_m * (s.R_s * np.sqrt(f) / (2 * s.z0_ohm) + G(fs, s) * s.z0_ohm / 2)
              for s in sections)
    N = 2 * (len(f) - 1)
    cep = np.fft.ifft(np.concatenate([lm, lm[-2:0:-1]])).real
    fold = np.zeros(N)
    fold[0], fold[N // 2] = cep[0], cep[N // 2]
    fold[1:N // 2] = 2 * cep[1:N // 2]
    return f, np.fft.fft(fold)[:len(f)]


def _fit_section(f, lnH1, R0: float, fc, w_phase: float, iters: int = 40):
    """Z_a = sum_k R_k*basis_k of one bridged T passing H_1 = exp(lnH1): non-negative least
    squares on R_0*(1/H_1 - 1), then damped Gauss-Newton on the log error ln(1 + Z_a/R_0) + lnH1
    (real part in Np, imaginary part in rad weighted by w_phase), elements kept non-negative.
    Returns (R_k, rms residual)."""
    sn = 1j * f[:, None] / fc[None, :]
    basis = sn / (1 + sn)
    za = R0 * (np.exp(-lnH1) - 1)
    wgt = 1 / np.abs(R0 + za)
    A = np.vstack([basis.real * wgt[:, None], w_phase * basis.imag * wgt[:, None]])
    b = np.concatenate([za.real * wgt, w_phase * za.imag * wgt])
    x = _nnls(A, b)

    def resid(x):
        e = np.log(1 + basis @ x / R0) + lnH1
        return np.concatenate([e.real, w_phase * e.imag])

    r = resid(x)
    lam = 1e-3
    for _ in range(iters):
        d = basis / (R0 + (basis @ x))[:, None]
        J = np.vstack([d.real, w_phase * d.imag])
        JtJ = J.T @ J
        step = np.linalg.solve(JtJ + lam * np.diag(np.diag(JtJ) + 1e-30), -J.T @ r)
        x_new = np.maximum(x + step, 0.0)
        r_new = resid(x_new)
        if r_new @ r_new < r @ r:
            x, r, lam = x_new, r_new, lam / 3
        else:
            lam *= 10
    return x, float(np.sqrt(r @ r / len(r)))


def fit_leg(trace: Section = TRACE, connector: Section = CONNECTOR, n: int = N_SECTION,
            n_branch: int = N_BRANCH, band=FIT_BAND, corners=CORNERS, c_pad: float = C_PAD,
            w_phase: float = W_PHASE) -> SpiceLeg:
    """Build the SPICE form of one leg from the equations.

    1. DC: each section's series r = (R_dc*ell of trace + connector)/n.
    2. Above DC: the loss between matched ends less its DC part, with its minimum-phase partner
       (min_phase_log): the causal transfer that the bridged Ts must make.
    3. Each of the n identical bridged Ts passes exp(lnH/n) times a bulk advance
       exp(j*omega*t_b/n) (the delay that a section can't make goes to the T lines); t_b is
       scanned for the best fit.
    4. The loss target is scaled (by well under 1 %) until the leg's loss at 4 GHz is the
       equations' within 0.005 dB.
    5. The T lines take z0 and the lossless delay ell*sqrt(L*C) of each section; the trace's
       delay is then shifted so that the pulse response peaks when the equations' does (the
       equations' constant tan_delta is not causal, so their phase is met only on the average).

    The causal target itself (step 2, with the T-line delay aligned) peaks 2.3 % below the
    equations' pulse response: that much of the SPICE form's difference from the equations is
    the equations' non-causal dielectric, not the fit.
    """
    fg, lnHg = min_phase_log((trace, connector))
    f = np.geomspace(band[0], band[1], 300)
    lnH = np.interp(f, fg, lnHg.real) + 1j * np.interp(f, fg, lnHg.imag)
    fc = np.geomspace(corners[0], corners[1], n_branch)
    R0 = trace.z0_ohm
    r = (trace.R_dc * trace.length_m + connector.R_dc * connector.length_m) / n
    loss_eq = float(loss_db(s21_channel(F_LOSS, trace, connector)))
    k_loss = 1.0
    for _ in range(3):
        best = None
        for t_b in np.arange(0.0, 80e-12, 5e-12):
            lnH1 = (k_loss * lnH + 1j * 2 * np.pi * f * t_b) / n
            Rk, res = _fit_section(f, lnH1, R0, fc, w_phase)
            if best is None or res < best[0]:
                best = (res, Rk)
        _, Rk = best
        keep = Rk > 1e-6 * Rk.max()
        sec = LossSection(R0=R0, r=r, R=Rk[keep], L=Rk[keep] / (2 * np.pi * fc[keep]))
        leg = SpiceLeg(trace.z0_ohm, trace.delay_s, connector.z0_ohm, connector.delay_s, c_pad, (sec,) * n)
        loss_sp = float(loss_db(leg.s21(F_LOSS)))
        if abs(loss_sp - loss_eq) < 0.005:
            break
        k_loss *= loss_eq / loss_sp       # step 4: the matched-line form and the fit leave a few
                                          # hundredths of a dB at 4 GHz; scale the target to close it
    t_eq, _ = peak(*pulse_response(lambda x: s21_channel(x, trace, connector)))
    for _ in range(3):
        t_sp, _ = peak(*pulse_response(leg.s21))
        leg = leg.with_td(leg.td_t - (t_sp - t_eq))
    return leg


@functools.lru_cache(maxsize=1)
def netlist_leg() -> SpiceLeg:
    """The leg that benches/channel_line.sp holds (fit_leg with the module's figures), cached."""
    return fit_leg()


def s21_netlist(f):
    """S21 of one leg of the SPICE netlist (its exact ABCD), 50 ohm ports, f in Hz: the causal
    channel that the transistor lane simulates. A link model that is to agree with the lane
    should use this, not s21_channel: the equations' constant tan_delta is not causal, and their
    pulse response has a pre-cursor about twice as large and a first post-cursor a fifth smaller
    (doc/notes/channel-causality.md)."""
    return netlist_leg().s21(f)


# ---------------------------------------------------------------- pulse response

T_RAMP = 20e-12 / 0.6
"""0-100 % time of a linear edge whose 20-80 % time is 20 ps, s."""


def trapezoid_spectrum(f, width_s: float, t_ramp_s: float, t_start_s: float, amplitude: float = 1.0):
    """Fourier transform (V*s) of a trapezoidal pulse: linear ramps of t_ramp_s (0 to 100 %),
    the rising ramp centred on t_start_s, the falling one on t_start_s + width_s (so width_s is
    the width at 50 %): amplitude*width*sinc(f*width)*sinc(f*t_ramp)*exp(-j*2*pi*f*t_mid)."""
    f = np.asarray(f, dtype=float)
    t_mid = t_start_s + width_s / 2
    return (amplitude * width_s * np.sinc(f * width_s) * np.sinc(f * t_ramp_s)
            * np.exp(-2j * np.pi * f * t_mid))


def pulse_response(h_of_f, dt_s: float = 0.5e-12, n: int = 1 << 15, width_s: float = 125e-12,
                   t_ramp_s: float = T_RAMP, t_start_s: float = 100e-12, emf_v: float = 1.0):
    """Load voltage (V) against time (s) when a trapezoidal EMF pulse of emf_v drives the
    channel through Z_0 into Z_0: V_load(f) = S21(f)*EMF(f)/2, by inverse FFT.

    h_of_f: S21 as a function of frequency (Hz); the grid is n points of dt_s (the default spans
    16.4 ns, well past the channel's delay and tail). Returns (t, v).
    """
    f = np.fft.rfftfreq(n, dt_s)
    H = np.asarray(h_of_f(np.maximum(f, 1.0)))
    V = H * trapezoid_spectrum(f, width_s, t_ramp_s, t_start_s, emf_v) / 2
    v = np.fft.irfft(V, n) / dt_s
    return np.arange(n) * dt_s, v


def peak(t, v):
    """Peak of a pulse: (time in s, value), refined by a parabola through the three top points."""
    i = int(np.argmax(v))
    if 0 < i < len(v) - 1:
        y0, y1, y2 = v[i - 1], v[i], v[i + 1]
        den = y0 - 2 * y1 + y2
        d = 0.5 * (y0 - y2) / den if den != 0 else 0.0
        return t[i] + d * (t[i + 1] - t[i]), y1 - 0.25 * (y0 - y2) * d
    return t[i], v[i]


# ---------------------------------------------------------------- the SPICE file

def _g(x: float) -> str:
    return f"{x:.6g}"


def spice_text(trace: Section = TRACE, connector: Section = CONNECTOR, leg: SpiceLeg | None = None,
               command: str = "python3 -m skacq.channel --write benches/channel_line.sp") -> str:
    """The subcircuit host_channel (tp tn rp rn) as SPICE text: two identical uncoupled legs."""
    leg = fit_leg(trace, connector) if leg is None else leg
    sec = leg.sections[0]
    n = len(leg.sections)
    f = np.array([1e9, 4e9, 8e9, 10e9])
    eq, sp = loss_db(s21_channel(f, trace, connector)), loss_db(leg.s21(f))
    t_eq, v_eq = peak(*pulse_response(lambda x: s21_channel(x, trace, connector)))
    t_sp, v_sp = peak(*pulse_response(leg.s21))
    R0 = sec.R0
    L = []
    a = L.append
    a("* host_channel: the project's RLGC model of a host trace and connector, both legs of the pair.")
    a("* GENERATED by skacq/channel.py; do not edit. Regenerate with:")
    a(f"*   {command}")
    a("* Each leg, tp to rp (tn to rn likewise; the legs are identical and uncoupled):")
    a(f"*   150 fF pad | {trace.length_m * 1e3:.1f} mm stripline trace | {connector.length_m * 1e3:.0f} mm connector | 150 fF pad")
    a(f"* Trace: Z0 {trace.z0_ohm:g} ohm, eps_r {trace.eps_r:g}, tan_delta {trace.tan_delta:g}, "
      f"w {trace.w_m * 1e6:g} um, t {trace.t_m * 1e6:g} um, k_r {trace.k_r:g}:")
    a(f"*   L {trace.L * 1e9:.2f} nH/m, C {trace.C * 1e12:.2f} pF/m, R_dc {trace.R_dc:.2f} ohm/m, "
      f"R_s {trace.R_s * 1e3:.4f} mohm/(m*sqrt(Hz)), G = 2*pi*f*C*tan_delta")
    a(f"* Connector: Z0 {connector.z0_ohm:g} ohm, eps_r {connector.eps_r:g}, tan_delta {connector.tan_delta:g}, "
      f"{connector.length_m * 1e3:g} mm.")
    a("* Realisation: a lossless T line for the trace, then the loss of trace and connector in")
    a(f"* {n} identical sections: a series resistor r = {sec.r:.4g} ohm (the DC resistance), then a")
    a(f"* constant-resistance bridged T (R0 = {R0:g} ohm): Za (bridging) a chain of parallel R-L sections,")
    a("* Zb (to ground) its dual R0^2/Za, series R-C branches that block DC. Za*Zb = R0^2, so a bridged T")
    a("* reflects nothing; then a lossless T line for the connector. Za follows the minimum-phase (causal)")
    a("* form of the equations' loss; the trace's T-line delay is set so that the pulse response peaks")
    a("* when the equations' does. Ideal R, L, C, T only: a board model, no corner moves it.")
    a(f"* Loss (dB) at 1, 4, 8, 10 GHz: equations {' '.join(f'{x:.2f}' for x in eq)}; this netlist (exact ABCD) "
      f"{' '.join(f'{x:.2f}' for x in sp)}")
    a(f"* 125 ps pulse, 20 ps edges, 1 V EMF, 50 ohm ports: peak {v_eq * 1e3:.1f} mV at {t_eq * 1e12:.1f} ps (equations), "
      f"{v_sp * 1e3:.1f} mV at {t_sp * 1e12:.1f} ps (this netlist), pulse start 100 ps.")
    a(f"* Elements: {leg.elements()} a leg.")
    a("* Start: a lossless T line ignores .ic under uic and would start at 0 V. vicp, vicn (V) set the")
    a("* initial state of each leg's T lines (both ends at that level, no current: the DC state of a")
    a("* leg, where no DC current flows); they act only under uic, and default to 0 V.")
    a(".subckt host_channel tp tn rp rn vicp=0 vicn=0")
    a(".subckt host_channel_leg a b vic=0")
    a(f"Cpad_a a 0 {_g(leg.c_pad)}")
    a(f"Tt a 0 s0 0 z0={_g(leg.z0_t)} td={_g(leg.td_t)} rel=10 ic={{vic}}, 0, {{vic}}, 0")
    for k, s in enumerate(leg.sections):
        i, o, m = f"s{k}", f"s{k + 1}", f"m{k}"
        a(f"* loss section {k + 1}: series DC resistance, then the bridged T")
        a(f"R{k}_dc {i} {i}_r {_g(s.r)}")
        a(f"R{k}_1 {i}_r {m} {_g(s.R0)}")
        a(f"R{k}_2 {m} {o} {_g(s.R0)}")
        za = f"{i}_r"
        for j, (Rj, Lj) in enumerate(zip(s.R, s.L)):
            nz = o if j == len(s.R) - 1 else f"{i}_z{j}"
            a(f"R{k}_z{j} {za} {nz} {_g(Rj)}")
            a(f"L{k}_z{j} {za} {nz} {_g(Lj)}")
            a(f"R{k}_y{j} {m} {m}_y{j} {_g(s.R0 ** 2 / Rj)}")
            a(f"C{k}_y{j} {m}_y{j} 0 {_g(Lj / s.R0 ** 2)}")
            za = nz
    a(f"Tc s{n} 0 b 0 z0={_g(leg.z0_c)} td={_g(leg.td_c)} rel=10 ic={{vic}}, 0, {{vic}}, 0")
    a(f"Cpad_b b 0 {_g(leg.c_pad)}")
    a(".ends host_channel_leg")
    a("Xp tp rp host_channel_leg vic={vicp}")
    a("Xn tn rn host_channel_leg vic={vicn}")
    a(".ends host_channel")
    return "\n".join(L) + "\n"


LINE_FILE = Path(__file__).resolve().parent.parent / "benches" / "channel_line.sp"
"""The generated SPICE file of the channel."""

_PORTS = """Rs src tp 50
Rsn tn 0 50
Xch tp tn rp rn host_channel
Rl rp 0 50
Rln rn 0 50
"""


def pulse_deck(line: Path, out: Path, width_s: float = 125e-12, t_ramp_s: float = T_RAMP,
               t_start_s: float = 100e-12, t_stop_s: float = 8e-9) -> str:
    """An ngspice deck (no device models) of leg p's pulse response: a 1 V EMF trapezoid behind
    50 ohm (ramps of t_ramp_s centred on t_start_s and t_start_s + width_s), a 50 ohm load at rp,
    leg n terminated; 0.5 ps steps; v(rp) written to out (wrdata)."""
    r = t_ramp_s / 2
    a, b, c, d = t_start_s - r, t_start_s + r, t_start_s + width_s - r, t_start_s + width_s + r
    return (f"channel pulse response, leg p, 50 ohm ports\n.include {line}\n"
            f"Vs src 0 pwl(0 0 {a:.9e} 0 {b:.9e} 1 {c:.9e} 1 {d:.9e} 0)\n" + _PORTS +
            f".control\ntran 0.5p {t_stop_s:.6g} 0 0.5p\nset wr_singlescale\nset wr_vecnames\n"
            f"wrdata {out} v(rp)\necho skacq_run_complete\n.endc\n.end\n")


def ac_deck(line: Path, out: Path, f_start: float = 10e6, f_stop: float = 10e9, points: int = 200) -> str:
    """An ngspice deck of leg p's S21 in dB between 50 ohm ports (2 V ac EMF, so S21 = V(rp)),
    a linear sweep written to out (wrdata: frequency, s21db)."""
    return (f"channel ac, leg p, 50 ohm ports\n.include {line}\nVs src 0 dc 0 ac 2\n" + _PORTS +
            f".control\nac lin {points} {f_start:.6g} {f_stop:.6g}\nlet s21db = vdb(rp)\n"
            f"set wr_singlescale\nset wr_vecnames\nwrdata {out} s21db\necho skacq_run_complete\n.endc\n.end\n")


def run_pulse(folder: Path, line: Path = LINE_FILE):
    """Simulate pulse_deck in folder (skacq.spice.run); returns (t in s, v(rp) in V)."""
    from . import spice
    folder = Path(folder).absolute()   # ngspice runs in folder: the output path must not be relative
    spice.run(pulse_deck(line, folder / "pulse.txt"), folder, "pulse")
    d = spice.read_wrdata(folder / "pulse.txt")
    return d["time"], d["v(rp)"]


def run_ac(folder: Path, line: Path = LINE_FILE, **kw):
    """Simulate ac_deck in folder; returns (f in Hz, S21 in dB)."""
    from . import spice
    folder = Path(folder).absolute()   # ngspice runs in folder: the output path must not be relative
    spice.run(ac_deck(line, folder / "ac.txt", **kw), folder, "ac")
    d = spice.read_wrdata(folder / "ac.txt")
    return d["frequency"], d["s21db"]


def main(argv=None) -> int:
    p = argparse.ArgumentParser(description="The host channel's figures, and its SPICE file.")
    p.add_argument("--write", type=Path, help="write the SPICE subcircuit to this file")
    a = p.parse_args(argv)
    leg = fit_leg()
    f = np.array([1e9, 2e9, 4e9, 8e9, 10e9])
    print(f"trace length = {TRACE.length_m * 1e3:.2f} mm (solved: {solve_length() * 1e3:.2f} mm)")
    print(f"connector length = {CONNECTOR.length_m * 1e3:.2f} mm")
    print("loss dB at 1 2 4 8 10 GHz, equations:", " ".join(f"{x:.3f}" for x in loss_db(s21_channel(f))))
    print("loss dB at 1 2 4 8 10 GHz, SPICE form:", " ".join(f"{x:.3f}" for x in loss_db(leg.s21(f))))
    print(f"elements per leg = {leg.elements()}")
    if a.write:
        cmd = f"python3 -m skacq.channel --write {a.write.as_posix()}"
        a.write.write_text(spice_text(leg=leg, command=cmd))
        print(f"wrote {a.write}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
