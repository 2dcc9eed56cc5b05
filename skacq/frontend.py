"""The front end's and the samplers' block measurements for the link model, on transistors at a corner.

The front end is the path from the pads to the slicer input and to din: rx_term, bias_gen, ctle,
the four samplers (the ctle's load, with their kickback) and din_buf. front_end_lines gives its
SPICE lines, with the bench transmitter and the project's channel ahead of it and bench clocks
made as the slice makes them, so that every deck built on it sees the same front end.
"""
from __future__ import annotations

import numpy as np

from . import ROOT, ring, spice, tx

UI = tx.UI
"""Bit time, s (8 Gb/s)."""
F_CK = 4e9
"""Half-rate clock frequency, Hz."""
RING_SWING_V = 0.15
"""Amplitude (V, each side) of the bench sources that stand in for the ring's phases: the ring's
outputs swing about 0.3 V a side from ~0.69 V down to vbp (spice/ring_stage.sp)."""
RING_DROP_V = 0.17
"""The bench ring phases' mid level sits this far under vdd (V): ~0.53 V at tt, as the ring's."""
RING_R_OHM = 1e3
"""Source resistance of each bench ring phase (ohm), into the two clk_buf inputs it drives."""
CLOCK_EXTRA_F = 13.8e-15
"""Bench capacitor on each clock (F): the rest of clk_buf's 15 fF load estimate
(skacq.ring.CLOCK_LOAD_F) beyond the one sampler clock pin (1.2 fF, bench sampler_res) that the
front end puts on each clock; it stands for the Alexander flip-flops, the deserialiser and the
frequency detector."""
DIN_LOAD_F = 2e-15
"""Bench capacitor on din and on dinb (F), about four flip-flop inputs, as the block benches load
din_buf; pass 0 when the frequency detector's cells are put on din and dinb."""
CHANNEL = ROOT / "benches" / "channel_line.sp"
SAMPLER_LOADS = ("gates", "bbpd", "open")
CLOCKS = ("cki", "ckib", "ckq", "ckqb")
SAMPLER_OUT = {"cki": "d0", "ckib": "d1", "ckq": "e0", "ckqb": "e1"}
"""Sampler output on each clock, as in rx_slice: data on cki and ckib, edges on ckq and ckqb."""


def clock_lines(vdd: float, phase_s: float = 0.0, f_hz: float = F_CK,
                extra_f: float = CLOCK_EXTRA_F) -> list[str]:
    """Bench clocks cki, ckib, ckq, ckqb made by four real clk_buf cells from bench ring phases.

    The ring's two phases that the slice buffers (p1 for cki/ckib, p3 for ckq/ckqb) are bench
    sines, each side vdd - RING_DROP_V +/- RING_SWING_V, behind RING_R_OHM; p3 lags p1 by a
    quarter period. The clk_buf cells are wired as in rx_slice: cki = clk_buf(p1p, p1n),
    ckib = clk_buf(p1n, p1p), ckq = clk_buf(p3p, p3n), ckqb = clk_buf(p3n, p3p). So the clocks
    have clk_buf's own edges, duty and drive, and the samplers' kickback into them is that of the
    slice. Each sine starts at its mid level (the clk_buf coupling capacitors take no offset at the
    operating point): p1p rises through its mid level at phase_s modulo 1/f_hz and every period
    after, p3p a quarter period later; p3 sits at its mid level for its first quarter period. cki
    rises through vdd/2 clk_buf's delay after p1p (about 40 ps at tt; measure it from the
    waveform), and the clocks' duty settles within about 1 ns. The clocks can't be held still
    before a start: a clk_buf whose inputs stand still free-runs near 1.8 GHz (its self-biased
    inverters and their cross-coupling; seen at tt), so they run from t = 0. extra_f: bench
    capacitor on each clock (F), see CLOCK_EXTRA_F.
    """
    if not f_hz > 0:
        raise ValueError("clock frequency must be positive")
    period = 1.0 / f_hz
    td1 = phase_s % period
    td3 = td1 + period / 4
    mid = vdd - RING_DROP_V
    a = RING_SWING_V
    out = [f"* bench clocks: ring phases p1, p3 as sines of {a:g} V a side about {mid:.3f} V behind "
           f"{RING_R_OHM:g} ohm, {f_hz / 1e9:g} GHz, p1p rising at {td1 * 1e12:.3f} ps, into four clk_buf"]
    for ph, td in (("p1", td1), ("p3", td3)):
        out += [f"Vs{ph}p {ph}p_s 0 sin({mid:.4f} {a:g} {f_hz:.9g} {td:.6e})",
                f"Vs{ph}n {ph}n_s 0 sin({mid:.4f} {-a:g} {f_hz:.9g} {td:.6e})",
                f"Rs{ph}p {ph}p_s {ph}p {RING_R_OHM:g}", f"Rs{ph}n {ph}n_s {ph}n {RING_R_OHM:g}"]
    out += ["Xbi p1p p1n cki vdd 0 clk_buf", "Xbib p1n p1p ckib vdd 0 clk_buf",
            "Xbq p3p p3n ckq vdd 0 clk_buf", "Xbqb p3n p3p ckqb vdd 0 clk_buf"]
    if extra_f > 0:
        out += [f"Cl_{c} {c} 0 {extra_f:g}" for c in CLOCKS]
    return out


def _inverter(name: str, inp: str, n: int = 1) -> list[str]:
    return [f"N{name}p {name} {inp} vdd vdd pmos_lvt nfin={n} l=20n",
            f"N{name}n {name} {inp} 0 0 nmos_lvt nfin={n} l=20n"]


def sampler_load_lines(kind: str = "gates") -> list[str]:
    """The samplers' next stage. gates: the slice's input gates as bench 1-fin inverters (d0 and
    d1 each drive a bbpd flip-flop input and a deserialiser input inverter, e0 and e1 a bbpd
    flip-flop input); bbpd: the real bbpd on cki/ckib, with 1-fin inverters for the deserialiser's
    inputs on d0, d1 and the four votes; open: nothing (the caller loads d0 d1 e0 e1)."""
    if kind not in SAMPLER_LOADS:
        raise ValueError(f"sampler load must be one of {SAMPLER_LOADS}, not {kind!r}")
    if kind == "open":
        return []
    out = ["* the samplers' next stage"]
    out += _inverter("ldes0", "d0") + _inverter("ldes1", "d1")
    if kind == "gates":
        for q in ("d0", "d1", "e0", "e1"):
            out += _inverter(f"lpd_{q}", q)
    else:
        out.append("Xpd d0 d1 e0 e1 cki ckib upe dne upo dno vdd 0 bbpd")
        for v in ("upe", "dne", "upo", "dno"):
            out += _inverter(f"ldes_{v}", v)
    return out


def front_end_lines(bits, delay_s: float, corner: str | None, *, clock_phase_s: float = 0.0,
                    f_ck_hz: float = F_CK, sampler_load: str = "gates", din_load_f: float = DIN_LOAD_F,
                    clock_extra_f: float = CLOCK_EXTRA_F, models: bool = True,
                    rj_rms_s: float = 0.0, seed: int = 1) -> list[str]:
    """SPICE lines of the front end behind the bench transmitter and the channel, clocked as in the slice.

    What is in (nets as in rx_slice, at the top level of the deck):
      - models=True: the corner's header (spice.header(corner)), every leaf cell
        (spice.netlist_lines()) and the channel (benches/channel_line.sp); models=False leaves them
        to the caller.
      - Vdd vdd 0 {vdd}; the bench reference current into iref (skacq.ring.reference_source).
      - the bench transmitter skacq.tx.netlist(bits, delay_s): bit k starts at delay_s + k UI at the
        EMF; 800 mVppd, 20 ps edges, 50 ohm a leg, 100 nF of bench coupling; then
        `Xch tp tn padp padn host_channel`.
      - rx_term (vcm), bias_gen (ib_ctle, ib_lim; ib_dac into a 4-fin diode, as the DAC's input
        would take it), ctle (slp sln, the slicer input), four samplers
        (d0 on cki, d1 on ckib, e0 on ckq, e1 on ckqb; complements d0b d1b e0b e1b), and din_buf
        (din dinb) with din_load_f on each output.
      - the clocks from clock_lines(vdd, clock_phase_s, f_ck_hz, clock_extra_f): four real
        clk_buf cells driven by bench sines in place of the ring's phases (so the samplers'
        kickback on slp/sln and on the clocks is as in the lane), free-running at f_ck_hz.
      - the samplers' next stage, sampler_load_lines(sampler_load): gates, bbpd or open.
    What is left out: the ring, idac and the code (the clock is open-loop, its phase fixed by
    clock_phase_s), the deserialiser (its input gates only, as inverters), the frequency
    detector (din_load_f in its place), and the analysis: the caller adds `.tran` and a
    `.control` block that ends with `echo skacq_run_complete`.
    Start: run the transient WITHOUT uic. The operating point then holds the channel's T line in
    its state (an ideal T line ignores .ic under uic), the coupling capacitors at the pattern's
    mid level (the EMF is 0 V until the first bit) and vcm at its value, so nothing settles in
    the run but clk_buf's coupling (under a ns). With sampler_load='bbpd' the bbpd's dynamic nodes
    need `.option rshunt` or a .nodeset for the operating point (doc/notes/datapath-operating-point.md).
    """
    vdd = spice.corner_vdd(corner)
    out: list[str] = []
    if models:
        out += [spice.header(corner), spice.netlist_lines(), f".include {CHANNEL}"]
    out += ["Vdd vdd 0 {vdd}", *ring.reference_source("iref"),
            tx.netlist(bits, delay_s, rj_rms_s=rj_rms_s, seed=seed).rstrip("\n"),
            "Xch tp tn padp padn host_channel",
            "Xterm padp padn vcm vdd 0 rx_term",
            "Xbias iref ib_ctle ib_lim ib_dac vdd 0 bias_gen",
            "NDdac ib_dac ib_dac 0 0 nmos_lvt nfin=4 l=20n",
            "Xctle padp padn slp sln ib_ctle vdd 0 ctle",
            *[f"Xs_{SAMPLER_OUT[c]} slp sln {c} {SAMPLER_OUT[c]} {SAMPLER_OUT[c]}b vdd 0 sampler"
              for c in CLOCKS],
            "Xlim slp sln ib_lim din dinb vdd 0 din_buf"]
    if din_load_f > 0:
        out += [f"Cl_din din 0 {din_load_f:g}", f"Cl_dinb dinb 0 {din_load_f:g}"]
    out += clock_lines(vdd, clock_phase_s, f_ck_hz, clock_extra_f)
    out += sampler_load_lines(sampler_load)
    return out
