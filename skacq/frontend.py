"""The front end's and the samplers' block measurements for the link model, on transistors at a corner.

The front end is the path from the pads to the slicer input and to din: rx_term, bias_gen, ctle,
the four samplers (the ctle's load, with their kickback) and din_buf. front_end_lines gives its
SPICE lines, with the bench transmitter and the project's channel ahead of it and bench clocks
made as the slice makes them (four real clk_buf from bench ring phases), so that every deck
built on it sees the same front end.

Measurements, each simulating what it needs at the corner in its own folder (SI units):
  pulse_response(corner, folder) -> PulseResponse   slicer-input pulse response (least squares on
                                                    one PRBS7 run) and din's timing
  noise(corner, folder) -> dict                     input-referred noise at the slicer input:
                                                    front end (.noise) and sampler
  aperture(corner, folder) -> dict                  the sampler's effective sampling instant after
                                                    the clock's rising vdd/2 crossing, its width
  votes(corner, folder) -> dict                     Alexander votes with the clock early and late
  rate_pulse(corner, folder, ui_s, clock_phase_s)   the slicer-input pulse at another data rate, from
                    -> PulseResponse                a short run of its own (rate_pulse_plan: PRBS5
                                                    from the first bit, a 4 ns span), for the model
                                                    at that rate (skacq.blocks.measure's rates)
Each returns cpu_s, the CPU seconds of the simulations it waited for (getrusage of the process's
children: exact when the measurements of a process run one at a time, as main runs each in a
process of its own). `python3 -m skacq.frontend --corner tt` runs all four and prints
`name = number` lines (ps, mV, counts).
"""
from __future__ import annotations

import math
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ROOT, measure, ring, spice, tx

UI = tx.UI
"""Bit time, s (8 Gb/s)."""
F_CK = 4e9
"""Half-rate clock frequency, Hz."""
RING_PHASE_LEVELS = {"tt": (0.198, 0.130), "ss": (0.212, 0.147), "ff": (0.177, 0.106)}
"""The bench ring phases at each corner: (drop of the mid level under vdd, amplitude a side), V.
From the three-band ring in the clock-path deck with the slice's clock loads near 4 GHz (band 2 at
the table's code; spice/ring_stage.sp, commit 77a5608: stage 1, which clk_buf takes, swings
0.372-0.633 / 0.306-0.600 / 0.452-0.665 V at tt / ss / ff, 0.260 / 0.294 / 0.212 V peak to peak a
side), so that clk_buf sees the input that it sees in the slice."""
RING_R_OHM = 1e3
"""Source resistance of each bench ring phase (ohm), into the two clk_buf inputs it drives."""
SAMPLER_PIN_F = 1.5e-15
"""A sampler's clock input capacitance (F; spice/sampler.sp's header: 1.51 fF at tt)."""
CLOCK_EXTRA_F = {c: max(ring.CLOCK_LOADS_F[c] - SAMPLER_PIN_F, 0.0) for c in ring.CLOCKS}
"""Bench capacitor on each clock (F): the slice's own load on that clock (skacq.ring.CLOCK_LOADS_F,
measured in the whole slice) less the one sampler's clock pin that the front end puts on it; it
stands for the Alexander flip-flops, the deserialiser and the frequency detector."""


def ring_phase(corner: str | None = None) -> tuple[float, float]:
    """(mid level's drop under vdd, amplitude a side) of the bench ring phases at a corner (V);
    corner None: the one signoff set, else tt. ValueError for a corner not in the table."""
    name = corner or spice.corner_name()
    if name not in RING_PHASE_LEVELS:
        raise ValueError(f"no bench ring phase levels for corner {name!r}")
    return RING_PHASE_LEVELS[name]


DIN_LOAD_F = 2e-15
"""Bench capacitor on din and on dinb (F), about four flip-flop inputs, as the block benches load
din_buf; pass 0 when the frequency detector's cells are put on din and dinb."""
VCM_SHARE = 27.0 / 35.0
"""rx_term's common mode as a share of vdd: its divider RB / (RT + RB) = 27 k / (8 k + 27 k)."""


def vcm_nodeset(vdd: float) -> str:
    """A .nodeset of vcm and the pads at rx_term's divider (VCM_SHARE vdd), V.

    Why: with the channel behind the pads, the operating point is not always the circuit's. In the
    pulse-response deck at tt (ctle RS 6.8 kohm) gmin stepping ended with vcm at 0.5161 V and
    1.94 uA in each 50 ohm leg, into a channel that has no DC path (every node of a leg at
    0.51601 V), where the same deck with RS at 6.7 kohm, or with this .nodeset, or with gmin at
    1e-15, gave 0.5400 V and 1.09 pA (the ctle's gates): a spurious solution of the lines, not a
    current of the circuit. It moved the ctle's input common mode by 24 mV and the eye by 8 %
    (doc/notes/frontend-pulse-vcm.md). A .nodeset only starts the Newton iterations there; the
    solution is still the circuit's, and pulse_response checks vcm (VCM_TOL_V)."""
    v = VCM_SHARE * vdd
    return f".nodeset v(vcm)={v:.6g} v(padp)={v:.6g} v(padn)={v:.6g}"


VCM_TOL_V = 2e-3
"""pulse_response refuses a run whose vcm, over the fitted window, sits more than this (V) from
rx_term's divider: the operating point's spurious state (vcm_nodeset), or a DC current drawn from
vcm by the bench."""
CHANNEL = ROOT / "benches" / "channel_line.sp"


def channel_leg_nodes(text: str | None = None) -> list[str]:
    """The inner nodes of the channel's leg (host_channel_leg in benches/channel_line.sp): every
    node of its element lines but its ports and ground, in order of appearance. FrontEndError
    when the leg is not found or has no inner node."""
    text = CHANNEL.read_text() if text is None else text
    m = re.search(r"^\.subckt\s+host_channel_leg\s+(\S+)\s+(\S+)[^\n]*\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise FrontEndError("no subcircuit host_channel_leg in the channel's netlist")
    ports = {m.group(1).lower(), m.group(2).lower(), "0"}
    nodes: list[str] = []
    for line in m.group(3).splitlines():
        w = line.split()
        if not w or w[0][0] in "*.+":
            continue
        k = {"r": 2, "l": 2, "c": 2, "t": 4}.get(w[0][0].lower())
        if k is None:
            raise FrontEndError(f"channel leg: element {w[0]} of a kind the start does not know")
        nodes += [n.lower() for n in w[1:1 + k] if n.lower() not in ports and n.lower() not in nodes]
    if not nodes:
        raise FrontEndError("the channel's leg has no inner node")
    return nodes


def channel_start_lines(log: str) -> tuple[float, str]:
    """(pads' level V, .ic lines) for a transient that starts from the receiver's own operating point
    (held by the .ic lines through the transient's operating point: pulse_deck, skacq.lane).

    log: the `print all` of an operating point of front_end_lines(channel='none'): the receiver
    with its pads open. The channel carries no DC current (the transmitter's coupling capacitors
    and its loss sections' R-C arms block it), so in the whole circuit's operating point every node
    of a leg, both ends of its lines among them, sits at its pad's level, and the transmitter's
    side of each coupling capacitor at the EMF's 0 V: .ic lines for the receiver's nodes
    (ic_lines), for every inner node of each leg and its transmitter end (tp, tn) at the pads'
    level, and for txp, txn at 0 V. (host_channel's vicp and vicn, front_end_lines' channel, give
    the legs' lines that level too; they act only in a transient under `uic`, where an ideal line
    ignores .ic.) Why not the operating point of the whole deck alone: ngspice's solution of the
    lines' DC is not reliable here (doc/notes/frontend-pulse-vcm.md). FrontEndError when the pads differ (the
    receiver is symmetric at DC) or are missing."""
    ics = ic_lines(log)
    vals = {n.lower(): float(v) for n, v in _NODE.findall(log) if "#" not in n}
    if "padp" not in vals or "padn" not in vals:
        raise FrontEndError("the receiver's operating point has no pads")
    vp, vn = vals["padp"], vals["padn"]
    if abs(vp - vn) > 1e-6:
        raise FrontEndError(f"the pads' levels differ at the operating point: {vp:.6g} and {vn:.6g} V")
    ch = [f"v(xch.x{leg}.{n})={vp:.6g}" for leg in ("p", "n") for n in channel_leg_nodes()]
    ch += [f"v(tp)={vp:.6g}", f"v(tn)={vp:.6g}", "v(txp)=0", "v(txn)=0"]
    return vp, ics + "".join(".ic " + " ".join(ch[i:i + 8]) + "\n" for i in range(0, len(ch), 8))
FRONT_END_CELLS = ("rx_term", "bias_gen", "ctle", "sampler", "din_buf", "clk_buf")
"""The leaf cells that front_end_lines instantiates (and bbpd with sampler_load='bbpd'). A deck
includes only the cells it uses (under signoff, $SIGNOFF_NETLIST holds them all)."""
SAMPLER_LOADS = ("gates", "bbpd", "open")
CLOCKS = ("cki", "ckib", "ckq", "ckqb")
SAMPLER_OUT = {"cki": "d0", "ckib": "d1", "ckq": "e0", "ckqb": "e1"}
"""Sampler output on each clock, as in rx_slice: data on cki and ckib, edges on ckq and ckqb."""


MIX_LINES = ring.MIX_LINES
"""The two clk_mix of rx_slice (skacq.ring.MIX_LINES)."""


def clock_lines(vdd: float, phase_s: float = 0.0, f_hz: float = F_CK,
                extra_f: float | dict | None = None, clocks=CLOCKS, corner: str | None = None,
                mix: bool = False) -> list[str]:
    """Bench clocks cki, ckib, ckq, ckqb made by four real clk_buf cells from bench ring phases.

    The ring's two phases that the slice buffers (p1 for cki/ckib, p3 for ckq/ckqb) are bench
    sines at the corner's ring_phase levels (vdd less the drop, plus or minus the amplitude),
    behind RING_R_OHM; p3 lags p1 by a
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
    capacitor on each clock (F: the same on each, or a dict by clock; None: CLOCK_EXTRA_F).
    clocks: the clocks to make (a subset of CLOCKS; the phase sources that they need only).
    mix: also the ring's other two phases p2 and p4 (sines an eighth and three eighths of a period
    behind p1, at the same levels and source resistance) and the two clk_mix of rx_slice on the
    eight phases (MIX_LINES: ckeb and ckqeb, which fd_faster's window ends take), with every clock
    of CLOCKS; ckeb and ckqeb carry no bench capacitor (fd_faster's end
    chains, in the deck, are their only load).
    """
    if mix and set(clocks) != set(CLOCKS):
        raise ValueError("mix takes every clock of CLOCKS: the clk_mix cells sit on all eight ring phases")
    if not set(clocks) <= set(CLOCKS) or not clocks:
        raise ValueError(f"clocks must be a subset of {CLOCKS}")
    if not f_hz > 0:
        raise ValueError("clock frequency must be positive")
    if extra_f is None:
        extra_f = CLOCK_EXTRA_F
    extra = extra_f if isinstance(extra_f, dict) else {c: float(extra_f) for c in CLOCKS}
    if not set(clocks) <= set(extra) or any(not extra[c] >= 0 for c in clocks):
        raise ValueError(f"extra_f must give a load of at least 0 F for each clock: {extra_f!r}")
    period = 1.0 / f_hz
    td1 = phase_s % period
    td3 = td1 + period / 4
    drop, a = ring_phase(corner)
    mid = vdd - drop
    out = [f"* bench clocks: ring phases p1, p3 as sines of {a:g} V a side about {mid:.3f} V behind "
           f"{RING_R_OHM:g} ohm, {f_hz / 1e9:g} GHz, p1p rising at {td1 * 1e12:.3f} ps, into clk_buf"]
    phases = [ph for ph, cks in (("p1", ("cki", "ckib")), ("p3", ("ckq", "ckqb")))
              if set(cks) & set(clocks)] + (["p2", "p4"] if mix else [])
    tds = (("p1", td1), ("p3", td3)) + ((("p2", td1 + period / 8), ("p4", td1 + 3 * period / 8)) if mix else ())
    for ph, td in tds:
        if ph not in phases:
            continue
        out += [f"Vs{ph}p {ph}p_s 0 sin({mid:.4f} {a:g} {f_hz:.9g} {td:.6e})",
                f"Vs{ph}n {ph}n_s 0 sin({mid:.4f} {-a:g} {f_hz:.9g} {td:.6e})",
                f"Rs{ph}p {ph}p_s {ph}p {RING_R_OHM:g}", f"Rs{ph}n {ph}n_s {ph}n {RING_R_OHM:g}"]
    buffers = {"cki": "Xbi p1p p1n cki vdd 0 clk_buf", "ckib": "Xbib p1n p1p ckib vdd 0 clk_buf",
               "ckq": "Xbq p3p p3n ckq vdd 0 clk_buf", "ckqb": "Xbqb p3n p3p ckqb vdd 0 clk_buf"}
    out += [buffers[c] for c in CLOCKS if c in clocks]
    out += [f"Cl_{c} {c} 0 {extra[c]:g}" for c in CLOCKS if c in clocks and extra[c] > 0]
    if mix:
        out += ["* the slice's two clk_mix on the eight ring phases (ckeb, ckqeb)", *MIX_LINES]
    return out


def _inverter(name: str, inp: str, n: int = 1) -> list[str]:
    return [f"N{name}p {name} {inp} vdd vdd pmos_lvt nfin={n} l=20n {spice.junction(n)}",
            f"N{name}n {name} {inp} 0 0 nmos_lvt nfin={n} l=20n {spice.junction(n)}"]


def sampler_load_lines(kind: str = "gates") -> list[str]:
    """The samplers' next stage. gates: the slice's input gates as bench 1-fin inverters (d0 and
    d1 each drive a bbpd flip-flop input and a deserialiser input inverter, e0 and e1 a bbpd
    flip-flop input); bbpd: the real bbpd on cki/ckib, with inverters for the deserialiser's
    inputs, 1 fin on d0 and d1 and 2 fins on the four votes (spice/deser.sp's stream buffers);
    open: nothing (the caller loads d0 d1 e0 e1)."""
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
            out += _inverter(f"ldes_{v}", v, 2)      # the deserialiser's 2-fin vote buffers
    return out


def front_end_lines(bits, delay_s: float, corner: str | None, *, clock_phase_s: float = 0.0,
                    f_ck_hz: float = F_CK, sampler_load: str = "gates", din_load_f: float = DIN_LOAD_F,
                    clock_extra_f: float | dict | None = None, models: bool = True, cells=(),
                    rj_rms_s: float = 0.0, seed: int = 1, channel: str = "op", ui_s: float = UI,
                    mix: bool = False) -> list[str]:
    """SPICE lines of the front end behind the bench transmitter and the channel, clocked as in the slice.

    channel: 'op' (the transmitter and the channel in the deck, solved by its operating point, with
    vcm_nodeset), 'none' (neither: the receiver alone, for the operating point that
    channel_start_lines takes) or a float, the pads' level (V): the channel's lines start there
    (host_channel's vicp and vicn, for a transient under `uic` from channel_start_lines).

    What is in (nets as in rx_slice, at the top level of the deck):
      - models=True: the corner's header (spice.header(corner)), the leaf cells that it uses
        (FRONT_END_CELLS, bbpd for sampler_load='bbpd') and those named in cells (a deck that adds
        the frequency detector passes its cells), by spice.netlist_lines, and the channel
        (benches/channel_line.sp); models=False leaves them to the caller.
      - Vdd vdd 0 {vdd}; the bench reference current into iref (skacq.ring.reference_source).
      - the bench transmitter skacq.tx.netlist(bits, delay_s, ui_s): bit k starts at delay_s + k ui_s
        at the EMF (ui_s: 125 ps, 8 Gb/s, unless given); 800 mVppd, 20 ps edges, 50 ohm a leg, 100 nF of bench coupling; then
        `Xch tp tn padp padn host_channel`.
      - rx_term (vcm, with vcm_nodeset for the operating point), bias_gen (ib_ctle, ib_lim; ib_dac sunk by idac's own reference diode and resistor, read from the cell by spice.idac_reference_diode, as the DAC's
        reference diode would give it), ctle (slp sln, the slicer input), four samplers
        (d0 on cki, d1 on ckib, e0 on ckq, e1 on ckqb; complements d0b d1b e0b e1b), and din_buf
        (din dinb) with din_load_f on each output.
      - the clocks from clock_lines(vdd, clock_phase_s, f_ck_hz, clock_extra_f): four real
        clk_buf cells driven by bench sines in place of the ring's phases (so the samplers'
        kickback on slp/sln and on the clocks is as in the lane), free-running at f_ck_hz.
      - the samplers' next stage, sampler_load_lines(sampler_load): gates, bbpd or open.
      - mix=True: the ring's other phases p2, p4 and the slice's two clk_mix (clock_lines' mix;
        ckeb, ckqeb for a deck that adds fd_faster; the caller passes clk_mix in cells).
    What is left out: the ring, idac and the code (the clock is open-loop, its phase fixed by
    clock_phase_s), the deserialiser (its input gates only, as inverters), the frequency
    detector (din_load_f in its place), and the analysis: the caller adds `.tran` and a
    `.control` block that ends with `echo skacq_run_complete`.
    Start: run the transient WITHOUT uic. The operating point then holds the channel's T line in
    its state (an ideal T line ignores .ic under uic), the coupling capacitors at the pattern's
    mid level (the EMF is 0 V until the first bit) and vcm at its value, so nothing settles in
    the run but clk_buf's coupling (under a ns). With sampler_load='bbpd' the operating point of
    the whole deck does not converge (the bbpd's dynamic C2MOS nodes): solve it without the bbpd
    and start the transient from it under uic, as votes does (vote_deck); no `.option rshunt`
    (doc/notes/datapath-rshunt.md).
    """
    vdd = spice.corner_vdd(corner)
    out: list[str] = []
    if not set(cells) <= set(spice.LEAF_CELLS):
        raise ValueError(f"not leaf cells: {sorted(set(cells) - set(spice.LEAF_CELLS))}")
    if models:
        need = set(FRONT_END_CELLS) | set(cells) | ({"bbpd"} if sampler_load == "bbpd" else set())
        out += [spice.header(corner), spice.netlist_lines([c for c in spice.LEAF_CELLS if c in need]),
                f".include {CHANNEL}"]
    if channel == "op":
        link = [tx.netlist(bits, delay_s, ui_s, rj_rms_s=rj_rms_s, seed=seed).rstrip("\n"),
                "Xch tp tn padp padn host_channel"]
    elif channel == "none":
        link = []
    elif isinstance(channel, float) and np.isfinite(channel):
        link = [tx.netlist(bits, delay_s, ui_s, rj_rms_s=rj_rms_s, seed=seed).rstrip("\n"),
                f"Xch tp tn padp padn host_channel vicp={channel:.6g} vicn={channel:.6g}"]
    else:
        raise ValueError(f"channel must be 'op', 'none' or the pads' level in V, not {channel!r}")
    out += ["Vdd vdd 0 {vdd}", *ring.reference_source("iref"), *link,
            "Xterm padp padn vcm vdd 0 rx_term", *([vcm_nodeset(vdd)] if channel == "op" else []),
            "Xbias iref ib_ctle ib_lim ib_dac vdd 0 bias_gen",
            *spice.idac_reference_diode("ib_dac"),
            "Xctle padp padn slp sln ib_ctle vdd 0 ctle",
            *[f"Xs_{SAMPLER_OUT[c]} slp sln {c} {SAMPLER_OUT[c]} {SAMPLER_OUT[c]}b vdd 0 sampler"
              for c in CLOCKS],
            "Xlim slp sln ib_lim din dinb vdd 0 din_buf"]
    if din_load_f > 0:
        out += [f"Cl_din din 0 {din_load_f:g}", f"Cl_dinb dinb 0 {din_load_f:g}"]
    out += clock_lines(vdd, clock_phase_s, f_ck_hz, clock_extra_f, corner=corner, mix=mix)
    out += sampler_load_lines(sampler_load)
    return out


# ---------------------------------------------------------------------------------------------
# Pulse response and din timing: one transistor run of PRBS7 through the channel and front end

PULSE_T0_S = 31 * UI
"""Start of the fitted pulse response, s after the start of the bit at the transmitter EMF:
3.875 ns, under the channel's T-line delay (4.08 ns) and about 4.4 UI before the main cursor
(the channel's pulse peaks 4.425 ns after the bit starts, benches/channel_line.sp)."""
PULSE_SPAN_UI = 32
"""Length of the fitted pulse response, UI: to about 28 UI after the main cursor. The tail is
still 0.2 to 0.7 mV from 15 to 28 UI at tt; a 24 UI span left 3.02 mV rms of residual against
2.85 mV for 32 UI (the same tt waveform, a 120 UI window)."""
OVERSAMPLE = 32
"""Points of the pulse response a UI (dt = UI/32 = 3.906 ps)."""
PR_DELAY_S = 0.2e-9
"""First bit at the transmitter EMF, s."""
PR_WINDOW_UI = 128
"""Fitted window, UI: one PRBS7 period (127 bits) and one more, starting once every cursor of the
fitted span sees a bit that was sent (PR_DELAY_S + PULSE_T0_S + PULSE_SPAN_UI UI)."""
PR_MAX_STEP = "2p"
"""Largest time step of the pulse-response run (skacq.spice.run runs it once more at a finer step
if ngspice's step control gives up)."""
PR_VECTORS = "v(slp) v(sln) v(din) v(dinb) v(cki) v(vcm)"
PR_CLOCK_PHASE_S = 83e-12
"""Phase of the pulse-response run's bench clocks (clock_lines' phase_s), s: puts cki's and ckib's
rising vdd/2 crossings on the slicer input's eye centres, where the lane (skacq.lane.align) and a
locked phase loop put them, and ckq's and ckqb's on its crossings. With phase 0 cki rose 40.2 to
44.4 ps after the eye centre (pulse runs at tt, ss, ff, ff 0 C and ss 100 C: the clk_buf delay and
the front end's move together), so the data samplers decided about 12 ps before the next
crossing, where a small change of the circuit flips a marginal decision and with it the kickback
that the fit takes into the pulse (doc/notes/frontend-pulse-phase.md); -42 ps, taken here modulo
a UI (cki then on the odd bits, ckib on the even ones), so that the sines start within a third of
a period."""


def pulse_window(delay_s: float = PR_DELAY_S, ui_s: float = UI) -> tuple[float, float]:
    """The fitted window [t_a, t_b] of the pulse-response run, s: from once every cursor of the
    fitted span (PULSE_T0_S and PULSE_SPAN_UI of the 8 Gb/s UI: a time, the front end's own
    settling) sees a sent bit, PR_WINDOW_UI bits of ui_s long (the run at another rate,
    slicer_run: one PRBS7 period and one bit at that rate)."""
    t_a = delay_s + PULSE_T0_S + PULSE_SPAN_UI * UI
    return t_a, t_a + PR_WINDOW_UI * ui_s


def pulse_run_bits(delay_s: float = PR_DELAY_S, ui_s: float = UI) -> int:
    """Bits the pulse-response run sends: every bit that starts before the window ends."""
    return int(np.ceil((pulse_window(delay_s, ui_s)[1] - delay_s) / ui_s)) + 1


def check_ui(ui_s: float) -> float:
    """ui_s as a float; FrontEndError unless it is the UI of a rate of the continuous-rate range
    (4 to 8 Gb/s: skacq.link.ui_of_rate)."""
    from . import link
    try:
        u = float(ui_s)
        link.ui_of_rate(1e-9 / u)
    except (TypeError, ValueError, ZeroDivisionError) as e:
        raise FrontEndError(f"not a UI of the continuous-rate range: {ui_s!r} ({e})") from None
    return u


def pulse_deck(corner: str | None, wave: str, max_step: str = PR_MAX_STEP, start: tuple | None = None,
               ui_s: float = UI, clock_phase_s: float = PR_CLOCK_PHASE_S, plan: dict | None = None) -> str:
    """The pulse-response deck: front_end_lines with PRBS7 from PR_DELAY_S and the clocks at
    PR_CLOCK_PHASE_S, to the window's end. ui_s, clock_phase_s: the data's UI and the clocks' phase
    (the defaults: 8 Gb/s, the pulse response's run; slicer_run gives another rate, cki at half
    of it, and the phase of that rate's eye centres).

    start None: the operating point of the receiver alone (channel 'none'), `print all` for
    channel_start_lines. start (pads' level V, .ic lines) from it: the transient, with no `uic`:
    the .ic lines hold every net while ngspice solves the transient's own operating point, so that
    every device's inner nodes start where their terminals are. (Under `uic` those nodes started at
    0 V, and bias_gen's 25600-fin mirror pulled its reference line 83 mV up at the first step: the
    CTLE's bias and output level moved over the whole pulse window, doc/notes/lane-start-held.md.)
    plan: rate_pulse_plan's dict (the short run of the pulse at a rate of the continuous-rate run:
    its bits, stop time, output step and vectors, with a `.save` of those vectors alone; its largest
    step is max_step's, which rate_pulse sets from the plan); None, the
    pulse run's own (PRBS7 to the window's end, a 0.5 ps output step, PR_VECTORS)."""
    ui_s = check_ui(ui_s)
    if plan is None:
        bits = tx.bits(pulse_run_bits(ui_s=ui_s))
        t_stop, tstep, vectors, save = pulse_window(ui_s=ui_s)[1] + 10e-12, "0.5p", PR_VECTORS, []
    else:
        if abs(float(plan["ui_s"]) - ui_s) > 1e-9 * ui_s:
            raise FrontEndError(f"the plan is for a UI of {plan['ui_s']!r} s, not {ui_s!r}")
        bits, t_stop, tstep, vectors = plan["bits"], plan["t_stop_s"], plan["tstep"], plan["vectors"]
        save = [f".save {vectors}"]
    tag = "" if ui_s == UI else f", {1e-9 / ui_s:.4g} Gb/s"
    what = "pulse response" if plan is None else f"pulse at a rate (PRBS{plan['taps'][0]}, short run)"
    name = f"skacq front-end {what} at {corner or spice.corner_name()}{tag}"
    kw = {} if ui_s == UI else {"f_ck_hz": 0.5 / ui_s, "ui_s": ui_s}
    if start is None:
        lines = front_end_lines(bits, PR_DELAY_S, corner, clock_phase_s=clock_phase_s, channel="none", **kw)
        return "\n".join([name, *lines, ".control", "op", "print all", "echo skacq_run_complete", ".endc",
                          ".end", ""])
    v_pad, ics = start
    lines = front_end_lines(bits, PR_DELAY_S, corner, clock_phase_s=clock_phase_s, channel=float(v_pad), **kw)
    return "\n".join([name, *lines, ics.rstrip("\n"), *save, f".tran {tstep} {t_stop:.5g} 0 {max_step}",
                      ".control", "set wr_singlescale", "set wr_vecnames", "run", f"wrdata {wave} {vectors}",
                      "echo skacq_run_complete", ".endc", ".end", ""])


class FrontEndError(ValueError):
    """A front-end measurement that can't be made: missing, garbled or out-of-window input."""


@dataclass
class PulseResponse:
    """The slicer-input pulse response and din's timing, at one corner (SI units: s, V).

    v(t) = dc_v + sum_k a_k p(t - k UI), a_k = +1 for a one and -1 for a zero, t from the start of
    bit 0 at the transmitter EMF; p is sampled as v[j] = p(t0_s + j dt_s). Fields may also be read
    as items (pr['dt_s']).
    dt_s, t0_s: grid step and the time of v[0] after the start of the bit at the EMF (s).
    v: p on the grid (V, differential, ctle outp - outn). dc_v: the fitted mean (V).
    residual_v_rms: rms of the waveform minus the fit over the fitted window (V).
    main_index, main_cursor_v, main_s: the largest sample of p, its value (V) and its time (s after
    the bit's start at the EMF). cursors_v: p at the main cursor's phase, n UI away, n = -1..+3.
    din_delay_rise_s, din_delay_fall_s: mean delay from a slicer-input zero crossing (rising,
    falling) to din's vdd/2 crossing of the same sense; _min/_max their extremes.
    din_lone_bit_min_s: narrowest interval between din crossings that rounds to one UI (a lone
    bit, '010' or '101'); din_lone_high_min_s, din_lone_low_min_s: the same for din high / low.
    dinb_delay_rise_s: mean delay from a falling slicer-input zero crossing (a data fall) to
    dinb's rising vdd/2 crossing; dinb_delay_fall_s: from a rising one (a data rise) to dinb's
    fall. fd_faster takes a data rise on din's rise and a data fall on dinb's rise; fd_slower
    takes both on dinb (its din pin reaches no device).
    fdf_lone_bit_min_s: the narrowest lone bit as fd_faster takes it (din's rise to dinb's rise,
    dinb's rise to din's rise: measure.lone_bits with dinb).
    vcm_v: rx_term's common mode over the fitted window (V; check_vcm).
    cpu_s: CPU seconds of the simulations.
    ui_s: the UI of the data the pulse was fitted at (s; 125 ps, 8 Gb/s, but for rate_pulse's).
    """
    dt_s: float
    t0_s: float
    v: np.ndarray
    dc_v: float
    residual_v_rms: float
    main_index: int = 0
    main_cursor_v: float = 0.0
    main_s: float = 0.0
    cursors_v: dict = field(default_factory=dict)
    din_delay_rise_s: float = float("nan")
    din_delay_fall_s: float = float("nan")
    din_delay_rise_min_s: float = float("nan")
    din_delay_rise_max_s: float = float("nan")
    din_delay_fall_min_s: float = float("nan")
    din_delay_fall_max_s: float = float("nan")
    din_lone_bit_min_s: float = float("nan")
    din_lone_high_min_s: float = float("nan")
    din_lone_low_min_s: float = float("nan")
    dinb_delay_rise_s: float = float("nan")
    dinb_delay_fall_s: float = float("nan")
    fdf_lone_bit_min_s: float = float("nan")
    vcm_v: float = float("nan")
    cpu_s: float = 0.0
    ui_s: float = UI

    def __getitem__(self, key: str):
        return getattr(self, key)


MAX_RESIDUAL_FRACTION = 0.25
"""A fit whose residual rms exceeds this share of its main cursor did not describe the waveform
(wrong bits, wrong timing or a garbled waveform) and is refused."""


def _finite_time(t, v, name: str) -> tuple[np.ndarray, np.ndarray]:
    return measure.waveform(t, v, name, FrontEndError)


def fit_pulse(t, v, bits, delay_s: float, t_a: float, t_b: float, ui_s: float = UI,
              t0_s: float = PULSE_T0_S, span_ui: int = PULSE_SPAN_UI,
              oversample: int = OVERSAMPLE) -> PulseResponse:
    """Least-squares pulse response of a waveform driven by known bits.

    Model: v(t) = dc + sum_k a_k p(t - delay_s - k ui_s), a_k = 2 b_k - 1 for the bits sent
    (k = 0 .. n-1), a_k = 0 before the first bit (the transmitter's EMF sits at its mid level),
    a_k = a_{n-1} after the last (the EMF holds its last level). p is unknown on the grid
    tau_j = t0_s + j dt, dt = ui_s / oversample, j = 0 .. span_ui*oversample - 1, and zero
    outside it. The waveform is read (linear interpolation between its own time points) at
    t_i = delay_s + t0_s + i dt within [t_a, t_b); each row holds the a_k that meet the grid
    there, and dc and p come from one linear least-squares solve.
    Raises FrontEndError on a garbled waveform, a window that the waveform does not cover, a
    rank-deficient system (too few bits) or a fit whose residual exceeds MAX_RESIDUAL_FRACTION of
    its main cursor. The main cursor is the sample of largest magnitude: a fit whose main cursor is
    negative (a polarity slip: a circuit that is bad but possible) is returned as it is and said on
    stderr; the link model refuses its settled step (skacq.blocks.BadCircuit).
    """
    t, v = _finite_time(t, v, "pulse fit")
    b = np.asarray(bits)
    if b.ndim != 1 or b.size == 0 or not np.isin(b, (0, 1)).all():
        raise FrontEndError("bits must be a non-empty sequence of 0 and 1")
    if not (t[0] <= t_a < t_b <= t[-1]):
        raise FrontEndError(f"window [{t_a:.4g}, {t_b:.4g}] s is not inside the waveform "
                            f"[{t[0]:.4g}, {t[-1]:.4g}] s")
    dt = ui_s / oversample
    m = span_ui * oversample
    i0 = int(np.ceil((t_a - delay_s - t0_s) / dt - 1e-9))
    i1 = int(np.floor((t_b - delay_s - t0_s) / dt - 1e-9))
    rows = np.arange(i0, i1 + 1)
    a = 2.0 * b - 1.0
    if rows.size <= m + 1:
        raise FrontEndError(f"{rows.size} samples for {m + 1} unknowns: the window is too short")
    # Row i meets p only at j = i - k*oversample: the rows of one phase (i mod oversample) hold
    # the columns of that phase alone, and the phases share dc. Per phase: A_r p_r = y_r - dc;
    # dc from the parts of y_r and of the ones that no A_r explains (exact least squares).
    p = np.zeros(m)
    blocks = []
    for r in range(oversample):
        ri = rows[(rows - r) % oversample == 0]
        jr = np.arange(r, m, oversample)
        k = (ri[:, None] - jr[None, :]) // oversample
        ar = np.where(k < 0, 0.0, a[np.clip(k, 0, b.size - 1)])
        yr = np.interp(delay_s + t0_s + ri * dt, t, v)
        q, rr = np.linalg.qr(ar)
        if ar.shape[0] <= ar.shape[1] or np.min(np.abs(np.diag(rr))) < 1e-9 * np.max(np.abs(np.diag(rr))):
            raise FrontEndError(f"the fit is not well posed at phase {r}: too few bits in the window")
        blocks.append((jr, q, rr, yr, ar))
    num = den = 0.0
    for jr, q, rr, yr, ar in blocks:
        ones = np.ones(yr.size)
        e1 = ones - q @ (q.T @ ones)
        ey = yr - q @ (q.T @ yr)
        num += e1 @ ey
        den += e1 @ e1
    if den < 1e-9 * rows.size:
        raise FrontEndError("the fit is not well posed: the mean can't be told from the pulse")
    dc = float(num / den)
    sq = 0.0
    for jr, q, rr, yr, ar in blocks:
        pr = np.linalg.solve(rr, q.T @ (yr - dc))
        p[jr] = pr
        sq += float(np.sum((ar @ pr + dc - yr) ** 2))
    resid = float(np.sqrt(sq / rows.size))
    jm = int(np.argmax(np.abs(p)))
    if p[jm] < 0:                          # an inverted front end: a circuit, kept as it was measured
        print(f"# pulse fit: the pulse's largest sample is negative ({p[jm] * 1e3:.2f} mV): the slicer input is "
              "inverted against the data (a sign or polarity slip); kept as measured", file=sys.stderr, flush=True)
    if resid > MAX_RESIDUAL_FRACTION * abs(p[jm]):
        raise FrontEndError(f"the fit does not describe the waveform: residual {resid * 1e3:.2f} mV rms "
                            f"against a main cursor of {p[jm] * 1e3:.2f} mV")
    curs = {n: float(p[jm + n * oversample]) for n in range(-1, 4) if 0 <= jm + n * oversample < m}
    return PulseResponse(dt_s=dt, t0_s=t0_s, v=p, dc_v=dc, residual_v_rms=resid, main_index=jm,
                         main_cursor_v=float(p[jm]), main_s=t0_s + jm * dt, cursors_v=curs)


def din_timing(t, v_slicer, din, vdd: float, t_a: float, t_b: float, ui_s: float = UI,
               max_delay_s: float | None = None) -> dict:
    """din's timing against the slicer input, within [t_a, t_b] (s).

    Crossings: v_slicer (V, differential) through 0, din through vdd/2, by linear interpolation.
    Each slicer crossing in [t_a, t_b - max_delay_s] is paired with din's first crossing after it,
    which must have the same sense (din rises when the slicer input does) and come within
    max_delay_s (UI/2 unless given); the count of din crossings over those pairs must equal the
    slicer's (no extra or missing din edges). Returns (s): delay_rise_s, delay_fall_s (means),
    delay_rise_min_s, delay_rise_max_s, delay_fall_min_s, delay_fall_max_s; lone_bit_min_s: the
    narrowest interval between consecutive din crossings that rounds to one UI, and
    lone_high_min_s / lone_low_min_s for din high / low; n_rise, n_fall, n_lone.
    Raises FrontEndError when a crossing has no partner of its sense in time, or on garbled input.
    """
    t, vs = _finite_time(t, v_slicer, "slicer input")
    _, d = _finite_time(t, din, "din")
    if max_delay_s is None:
        max_delay_s = ui_s / 2
    tc = measure.crossings(t, vs, 0.0, t_start=t_a, t_stop=t_b - max_delay_s)
    td = measure.crossings(t, d, vdd / 2, t_start=t_a, t_stop=t_b)
    if tc.size < 2:
        raise FrontEndError(f"{tc.size} slicer-input crossings in the window")
    s_up = np.interp(tc + 1e-15, t, vs) > 0
    d_up = np.interp(td + 1e-15, t, d) > vdd / 2
    idx = np.searchsorted(td, tc, side="right")
    if idx[-1] >= td.size:
        raise FrontEndError("the last slicer-input crossing has no din crossing after it")
    delay = td[idx] - tc
    bad = (d_up[idx] != s_up) | (delay > max_delay_s)
    if bad.any():
        i = int(np.argmax(bad))
        raise FrontEndError(f"slicer crossing at {tc[i] * 1e9:.4f} ns ({'rising' if s_up[i] else 'falling'}): "
                            f"din's next crossing is {'rising' if d_up[idx[i]] else 'falling'}, "
                            f"{delay[i] * 1e12:.1f} ps later (limit {max_delay_s * 1e12:.1f} ps)")
    inside = td[(td > tc[0]) & (td <= td[idx[-1]])]
    if inside.size != tc.size or np.unique(idx).size != idx.size:
        raise FrontEndError(f"{inside.size} din crossings against {tc.size} slicer-input crossings")
    gaps = np.diff(td)
    lone = np.round(gaps / ui_s) == 1
    if not lone.any():
        raise FrontEndError("no lone bit at din in the window")
    high = lone & d_up[:-1]
    low = lone & ~d_up[:-1]
    rise, fall = delay[s_up], delay[~s_up]
    if rise.size == 0 or fall.size == 0:
        raise FrontEndError("the window holds edges of one sense only")
    return {"delay_rise_s": float(rise.mean()), "delay_fall_s": float(fall.mean()),
            "delay_rise_min_s": float(rise.min()), "delay_rise_max_s": float(rise.max()),
            "delay_fall_min_s": float(fall.min()), "delay_fall_max_s": float(fall.max()),
            "lone_bit_min_s": float(gaps[lone].min()),
            "lone_high_min_s": float(gaps[high].min()) if high.any() else float("nan"),
            "lone_low_min_s": float(gaps[low].min()) if low.any() else float("nan"),
            "n_rise": int(rise.size), "n_fall": int(fall.size), "n_lone": int(lone.sum())}


# ---------------------------------------------------------------------------------------------
# Aperture: the instant after the clock's rising vdd/2 crossing at which a sampler samples

SAMPLER_R_OHM = 760.0
"""Source resistance of the bench inputs of a sampler (ohm): the ctle's load resistor RL, its
output impedance at low frequency."""
APERTURE_SERIES = (("small_rise", -0.010, 0.010), ("small_fall", 0.010, -0.010),
                   ("large_rise", -0.100, 0.100), ("large_fall", 0.100, -0.100),
                   ("w10", -0.018, 0.002), ("w90", -0.002, 0.018))
"""Aperture series: name, differential input before the step L0 and after it L1 (V). The
sampler decides as sign(L0 F(delta) + L1 (1 - F(delta))), F the share of its sampling weight
(its impulse sensitivity) that lies before the step: the decision flips where
F(delta) = L1 / (L1 - L0), 0.5 for the symmetric steps; w10 and w90 (-18 to +2 mV and -2 to
+18 mV) flip at F = 0.1 and 0.9, and their distance is the aperture's 10-90 % width."""
AP_WARM = 4
"""Clock periods before the first trial (the clocks' duty settles within about 1 ns)."""
AP_TRIALS = 13
"""Trials a series a round (one a clock period)."""
AP_ROUNDS = 2
"""Rounds: 80 ps / 12 = 6.7 ps between trials, then 0.48 ps: the flip is known to +/-0.24 ps.
Three rounds of 15 trials (to 0.03 ps) cost 64 CPU s at tt, two rounds of 15 (0.36 ps) 43 s; the
flips agreed (1.62 and 1.80 ps)."""
AP_BRACKET_S = (-40e-12, 40e-12)
"""First bracket of the step's time against the clock's rising vdd/2 crossing, s."""
AP_T_RAMP_S = 10e-12
"""0-100 % ramp of the bench input steps, s."""
AP_READ_S = 180e-12
"""A decision is read this long after its clock edge (q holds until the next evaluation), s."""
CLK_BUF_DELAY_S = 40e-12
"""Nominal delay from a bench ring phase's rising mid-level crossing to cki's vdd/2 crossing, s
(about 40 ps at tt): used only to place the first round's steps; every offset is measured."""


def bisect_flips(decide, brackets: dict, n: int = AP_TRIALS, rounds: int = AP_ROUNDS) -> dict:
    """Find, for each series, the offset at which a decision flips, by an n-ary bisection.

    decide(trials) takes {name: array of requested offsets (s)} and returns {name: (offsets (s)
    as applied, decisions)}, a decision True when the sampler took the level after the step
    (the step came before the sampling instant, i.e. at a small offset). Round 1 tries n offsets
    from lo to hi inclusive, later rounds n offsets inside the last bracket; each round keeps the
    pair of neighbours either side of the first False. Returns {name: dict(flip_s, lo_s, hi_s,
    monotonic)}, flip_s the middle of the last bracket. Raises FrontEndError when the first
    round's ends do not differ (True at lo, False at hi: no flip inside the bracket).
    """
    if n < 2 or rounds < 1:
        raise ValueError("need at least 2 trials a round and 1 round")
    br = {k: (float(lo), float(hi)) for k, (lo, hi) in brackets.items()}
    mono = {k: True for k in br}
    for r in range(rounds):
        req = {}
        for k, (lo, hi) in br.items():
            req[k] = np.linspace(lo, hi, n) if r == 0 else lo + (hi - lo) * np.arange(1, n + 1) / (n + 1)
        got = decide(req)
        for k in br:
            offs, dec = (np.asarray(x) for x in got[k])
            order = np.argsort(offs)
            offs, dec = offs[order].astype(float), dec[order].astype(bool)
            lo, hi = br[k]
            if r == 0 and not (dec[0] and not dec[-1]):
                raise FrontEndError(f"{k}: no flip between {lo * 1e12:.1f} and {hi * 1e12:.1f} ps "
                                    f"(decisions {dec[0]} at the start, {dec[-1]} at the end)")
            if not dec.all():
                i = int(np.argmax(~dec))
                if dec[i:].any():
                    mono[k] = False
                new_lo = offs[i - 1] if i > 0 else lo
                new_hi = offs[i]
            else:
                new_lo, new_hi = offs[-1], hi
            br[k] = (float(new_lo), float(new_hi))
    return {k: {"flip_s": 0.5 * (lo + hi), "lo_s": lo, "hi_s": hi, "monotonic": mono[k]}
            for k, (lo, hi) in br.items()}


def _pwl(name: str, node: str, pts) -> list[str]:
    txt = [f"{t:.6e} {v:.6g}" for t, v in pts]
    return [f"{name} {node} 0 pwl("] + ["+ " + " ".join(txt[i:i + 6]) for i in range(0, len(txt), 6)] + ["+ )"]


def step_points(edges, offsets, l0: float, l1: float, t_ramp: float = AP_T_RAMP_S, period: float = 1 / F_CK):
    """Corner points (t, v) of a differential input that takes l0 from 110 ps before each clock
    edge, steps to l1 at the edge plus its offset (the ramp's middle), and returns to l0 at
    110 ps before the next edge. edges: clock edges (s) of the trials, one a period; offsets (s)
    within +/-(110 ps - t_ramp)."""
    pts = [(0.0, l0)]
    half = t_ramp / 2
    for e, o in zip(edges, offsets):
        if not abs(o) < 0.11e-9 - t_ramp:
            raise ValueError(f"offset {o * 1e12:.1f} ps is outside the trial window")
        pts += [(e + o - half, l0), (e + o + half, l1), (e + period - 0.11e-9 - half, l1),
                (e + period - 0.11e-9 + half, l0)]
    return pts


def read_wave(path: Path) -> dict:
    """spice.read_wrdata, less any time point that does not come after the one before it (ngspice
    writes a point twice, to the 10 digits it prints, at some breakpoints): the time is then
    strictly increasing, as the crossing measures need."""
    w = spice.read_wrdata(path)
    t = w["time"]
    keep = np.concatenate([[True], np.diff(t) > 0])
    if keep.all():
        return w
    t_kept = t[keep]
    if not np.all(np.diff(t_kept) > 0):
        raise FrontEndError(f"time goes backwards in {path}")
    return {k: v[keep] for k, v in w.items()}


def _child_cpu() -> float:
    """CPU seconds (user + system) of the simulations this process has run and waited for."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def slicer_common_mode(corner: str | None, folder: Path) -> float:
    """Common mode of the slicer input (V): (slp + sln) / 2 at the operating point of the receiver
    (front_end_lines with channel 'none': the channel carries no DC current, and ngspice's solution
    of its lines at DC is not reliable, doc/notes/frontend-pulse-vcm.md)."""
    deck = "\n".join([f"skacq slicer common mode at {corner or spice.corner_name()}",
                      *front_end_lines(tx.bits(8), 1e-9, corner, channel="none"), ".control", "op",
                      "let slicer_cm_v = (v(slp) + v(sln)) / 2", "print slicer_cm_v",
                      "echo skacq_run_complete", ".endc", ".end", ""])
    vals = spice.values(spice.run(deck, folder, "slicer_cm"))
    if "slicer_cm_v" not in vals:
        raise FrontEndError(f"slicer common mode not printed: {Path(folder) / 'slicer_cm.log'}")
    return vals["slicer_cm_v"]


def sampler_bench_lines(vdd: float, cm: float, inputs: dict, clock_extra_f: float | None = None,
                        corner: str | None = None) -> list[str]:
    """Samplers on one bench clock cki (one real clk_buf from the bench ring phase p1), each with
    its own differential input, loaded as in the slice.

    inputs: {name: corner points [(t, v_diff), ...]}: each input is cm +/- v_diff/2 behind
    SAMPLER_R_OHM a leg (nets inp_NAME, inn_NAME); sampler Xap_NAME decides into q_NAME, which
    drives two 1-fin inverters (a bbpd flip-flop input and a deserialiser input, as d0 does).
    The clock carries the samplers' pins and a bench capacitor that makes up cki's load in the
    slice (skacq.ring.CLOCK_LOADS_F; none when the pins alone exceed it) unless clock_extra_f (F)
    is given.
    """
    if clock_extra_f is None:
        clock_extra_f = max(ring.CLOCK_LOADS_F["cki"] - len(inputs) * SAMPLER_PIN_F, 0.0)
    out = ["Vdd vdd 0 {vdd}", *clock_lines(vdd, 0.0, clocks=("cki",), extra_f=clock_extra_f, corner=corner)]
    for k, pts in inputs.items():
        out += _pwl(f"Vp_{k}", f"inp_{k}_s", [(t, cm + v / 2) for t, v in pts])
        out += _pwl(f"Vn_{k}", f"inn_{k}_s", [(t, cm - v / 2) for t, v in pts])
        out += [f"Rp_{k} inp_{k}_s inp_{k} {SAMPLER_R_OHM:g}", f"Rn_{k} inn_{k}_s inn_{k} {SAMPLER_R_OHM:g}",
                f"Xap_{k} inp_{k} inn_{k} cki q_{k} qb_{k} vdd 0 sampler",
                *_inverter(f"lpd_{k}", f"q_{k}"), *_inverter(f"ldes_{k}", f"q_{k}")]
    return out


def _decisions(t, q, edges, vdd: float, read_s: float = AP_READ_S) -> np.ndarray:
    """q read read_s after each edge: True when high; an unresolved level raises FrontEndError."""
    v = np.interp(np.asarray(edges) + read_s, t, q)
    if np.any(np.abs(v - vdd / 2) < 0.4 * vdd):
        i = int(np.argmax(np.abs(v - vdd / 2) < 0.4 * vdd))
        raise FrontEndError(f"sampler output unresolved ({v[i]:.3f} V) {read_s * 1e12:.0f} ps after "
                            f"the clock edge at {edges[i] * 1e9:.4f} ns")
    return v > vdd / 2


def match_edges(measured, nominal, tol_s: float = 60e-12) -> np.ndarray:
    """The measured clock edge (s) nearest each nominal one; FrontEndError when none within tol_s."""
    measured = np.asarray(measured, dtype=float)
    if measured.size == 0:
        raise FrontEndError("no clock edges in the waveform")
    i = np.clip(np.searchsorted(measured, nominal), 1, measured.size - 1)
    left, right = measured[i - 1], measured[i]
    pick = np.where(np.abs(nominal - left) <= np.abs(right - nominal), left, right)
    if np.any(np.abs(pick - nominal) > tol_s):
        j = int(np.argmax(np.abs(pick - nominal) > tol_s))
        raise FrontEndError(f"no clock edge within {tol_s * 1e12:.0f} ps of {nominal[j] * 1e9:.4f} ns")
    return pick


def aperture(corner: str | None, folder: Path) -> dict:
    """The sampler's aperture: the instant after the clock's rising vdd/2 crossing at which it samples.

    Deck (sampler_bench_lines): six samplers on one clock cki from a real clk_buf (bench ring
    phase p1 at 4 GHz, as front_end_lines makes it), each loaded by two 1-fin inverters (its bbpd
    and deserialiser inputs), each input from a bench source behind 760 ohm a leg (the ctle's
    output resistance) at the slicer's common mode (slicer_common_mode, an operating point of the
    front end at the corner). Each clock period after AP_WARM is a trial: the input sits at L0
    from 110 ps before the edge and steps (10 ps ramp) to L1 at the edge plus an offset; the
    sampler's q, read 180 ps after the edge, tells which level it took. The offset is that of
    the step's zero crossing at the bench source (the ramp's middle) after cki's measured rising
    vdd/2 crossing of that period; the 760 ohm and the pins delay the pins' crossing by a ps or
    two more. bisect_flips finds where each decision flips: AP_ROUNDS runs of AP_TRIALS trials,
    the series of APERTURE_SERIES side by side in each run, to +/-0.24 ps. A
    decision does not depend on the one before (tt: the same flips, to 1 ps, after a preset period
    at either level).
    Returns (s): aperture_s, the mean of the +/-10 mV rising and falling flips (the figure the
    link model uses: the effective sampling instant after cki's rising vdd/2 crossing);
    aperture_small_rise_s, aperture_small_fall_s, aperture_large_rise_s, aperture_large_fall_s,
    aperture_large_s (mean of the +/-100 mV ones); aperture_width_s, the 10-90 % width of the
    sampling weight (flip of w90 minus flip of w10, -18/+2 and -2/+18 mV steps), and
    aperture_w10_s, aperture_w90_s; monotonic (1.0 when every series flipped once); cpu_s.
    """
    folder = Path(folder)
    cpu0 = _child_cpu()
    vdd = spice.corner_vdd(corner)
    cm = slicer_common_mode(corner, folder)
    period = 1 / F_CK
    nominal = np.arange(AP_WARM, AP_WARM + AP_TRIALS) * period + CLK_BUF_DELAY_S
    state = {"edges": nominal, "round": 0}
    levels = {k: (l0, l1) for k, l0, l1 in APERTURE_SERIES}

    def decide(req: dict) -> dict:
        edges = state["edges"]
        inputs = {k: step_points(edges, req[k], *levels[k]) for k in req}
        t_stop = edges[-1] + period
        name = f"aperture_{state['round']}"
        deck = "\n".join([f"skacq sampler aperture at {corner or spice.corner_name()}, round {state['round']}",
                          spice.header(corner), spice.netlist_lines(("sampler", "clk_buf")),
                          *sampler_bench_lines(vdd, cm, inputs, corner=corner),
                          f".tran 0.5p {t_stop:.5g} 0 2p", ".control", "set wr_singlescale", "set wr_vecnames",
                          "run", f"wrdata {name}.txt v(cki) " + " ".join(f"v(q_{k})" for k in req),
                          "echo skacq_run_complete", ".endc", ".end", ""])
        spice.run(deck, folder, name)
        w = read_wave(folder / f"{name}.txt")
        meas = match_edges(measure.rising_crossings(w["time"], w["v(cki)"], vdd / 2), edges)
        state["edges"], state["round"] = meas, state["round"] + 1
        out = {}
        for k in req:
            took_l1 = _decisions(w["time"], w[f"v(q_{k})"], meas, vdd) == (levels[k][1] > 0)
            out[k] = (edges + np.asarray(req[k]) - meas, took_l1)
        return out

    flips = bisect_flips(decide, {k: AP_BRACKET_S for k in levels})
    f = {k: v["flip_s"] for k, v in flips.items()}
    return {"aperture_s": 0.5 * (f["small_rise"] + f["small_fall"]),
            "aperture_small_rise_s": f["small_rise"], "aperture_small_fall_s": f["small_fall"],
            "aperture_large_rise_s": f["large_rise"], "aperture_large_fall_s": f["large_fall"],
            "aperture_large_s": 0.5 * (f["large_rise"] + f["large_fall"]),
            "aperture_w10_s": f["w10"], "aperture_w90_s": f["w90"],
            "aperture_width_s": f["w90"] - f["w10"],
            "monotonic": float(all(v["monotonic"] for v in flips.values())),
            "slicer_cm_v": cm, "cpu_s": _child_cpu() - cpu0}


# ---------------------------------------------------------------------------------------------
# Noise: the front end's output noise at the slicer input (.noise) and the sampler's own

K_BOLTZMANN = 1.380649e-23
"""J/K."""
NOISE_F_START_HZ = 1e6
NOISE_F_STOP_HZ = 50e9
"""Band of the front end's noise integral, Hz: from 1 MHz (slower wander is the offset's, and
below the loop's reach over a lock) to 50 GHz (the ctle's output pole is near 9 GHz: above it
the density falls; the sampler's own aperture, ~9 ps wide, passes far more than that)."""
NOISE_POINTS = 20
"""Points a decade of the .noise sweep."""
GAMMA_F_HZ = 1e9
"""Frequency (Hz) at which the input pair's channel noise is read for its noise factor gamma:
above the flicker corner."""
_NOISE_GROUPS = (("ctle", ("xctle",)), ("rx_term", ("xterm",)), ("channel", ("xch",)),
                 ("source", ("rtx_",)), ("din_buf", ("xlim",)), ("samplers", ("xs_",)),
                 ("bias", ("xbias", "rref", "nddac")))
"""Blocks of the front end, by the instance names in their noise sources' names."""


def _temperature(corner: str | None) -> float:
    """Temperature of the corner in C, read from its header's .temp line."""
    m = re.search(r"^\s*\.temp\s+([-+0-9.eE]+)", spice.header(corner), re.M | re.I)
    if not m:
        raise FrontEndError("the corner's header has no .temp line")
    return float(m.group(1))


def noise_parts(log: str) -> dict:
    """The integrated output noise of an ngspice .noise run, and its parts by block (V rms).

    Reads onoise_total and every onoise_total_SOURCE of the integrated-noise plot (printed by
    `print all` of noise2); a source is a leaf when no other name extends it by '_...'. The
    leaves' squares must add up to onoise_total's square within 1 %. Parts: _NOISE_GROUPS, and
    'other' for any leaf that none names. Raises FrontEndError when the total or the leaves are
    missing or do not add up.
    """
    m = re.search(r"^onoise_total\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    pairs = re.findall(r"^onoise_total_(\S+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    if not m or not pairs:
        raise FrontEndError("integrated output noise not found in the log")
    total = float(m.group(1))
    names = {k for k, _ in pairs}
    leaves = [(k, float(v)) for k, v in pairs if not any(n.startswith(k + "_") for n in names)]
    sq = sum(v * v for _, v in leaves)
    if not total > 0 or abs(sq - total ** 2) > 0.01 * total ** 2:
        raise FrontEndError(f"noise parts ({np.sqrt(sq):.4g} V) do not add up to the total ({total:.4g} V)")
    parts = {g: 0.0 for g, _ in _NOISE_GROUPS}
    parts["other"] = 0.0
    for k, v in leaves:
        g = next((g for g, keys in _NOISE_GROUPS if any(s in k for s in keys)), "other")
        parts[g] += v * v
    return {"total_v_rms": total, **{g: float(np.sqrt(v)) for g, v in parts.items()}}


NOISE_OP_VARIANTS = ("", ".option gmin=1e-15", ".option gmin=1e-13", ".option noopiter")
"""The noise deck's operating point holds the channel (a .noise needs it), whose DC ngspice does not
solve reliably (doc/notes/frontend-pulse-vcm.md): the deck prints vcm at its operating point, and
noise runs it with each of these options in turn until vcm sits within VCM_TOL_V of rx_term's
divider (none of them moves the circuit: gmin is a conductance to ground on every node, 1e-12 S
by default)."""


def front_end_noise_deck(corner: str | None, option: str = "") -> str:
    """.noise of the front end at the slicer input v(slp, sln), KLU off (.option sparse).

    The transmitter as a small-signal source (each leg's EMF 0 V DC, 0.5 V AC, opposite phases,
    behind its 50 ohm and 100 nF), the channel, rx_term, bias_gen (from the bench reference),
    ctle, and its loads: four samplers with their clocks held at 0 V (the precharge phase, tails
    off) and din_buf with 2 fF on each output. Every resistor and transistor is a noise source
    (the channel's resistors too: a lossy line at its temperature is one). NOISE_POINTS a decade
    from NOISE_F_START_HZ to NOISE_F_STOP_HZ.
    """
    lines = [f"skacq front-end noise at {corner or spice.corner_name()}", spice.header(corner),
             spice.netlist_lines(("rx_term", "bias_gen", "ctle", "sampler", "din_buf")),
             f".include {CHANNEL}", ".option sparse",
             "Vdd vdd 0 {vdd}", *ring.reference_source("iref"),
             "Vtx_p txp_emf 0 dc 0 ac 0.5", "Vtx_n txn_emf 0 dc 0 ac 0.5 180",
             f"Rtx_p txp_emf txp {tx.R_S:g}", f"Rtx_n txn_emf txn {tx.R_S:g}",
             f"Ctx_p txp tp {tx.C_AC:g}", f"Ctx_n txn tn {tx.C_AC:g}",
             "Xch tp tn padp padn host_channel", "Xterm padp padn vcm vdd 0 rx_term",
             vcm_nodeset(spice.corner_vdd(corner)), *([option] if option else []),
             "Xbias iref ib_ctle ib_lim ib_dac vdd 0 bias_gen", *spice.idac_reference_diode("ib_dac"),
             "Xctle padp padn slp sln ib_ctle vdd 0 ctle",
             *[f"Xs_{q} slp sln {c} {q} {q}b vdd 0 sampler" for c, q in SAMPLER_OUT.items()],
             *[f"Vck_{c} {c} 0 0" for c in CLOCKS],
             "Xlim slp sln ib_lim din dinb vdd 0 din_buf",
             f"Cl_din din 0 {DIN_LOAD_F:g}", f"Cl_dinb dinb 0 {DIN_LOAD_F:g}",
             ".control", "op", "let noise_vcm_v = v(vcm)", "print noise_vcm_v",
             f"noise v(slp,sln) vtx_p dec {NOISE_POINTS} {NOISE_F_START_HZ:g} {NOISE_F_STOP_HZ:g} 1",
             "setplot noise2", "print all", "echo skacq_run_complete", ".endc", ".end", ""]
    return "\n".join(lines)


def gamma_deck(corner: str | None, vg: float) -> str:
    """One input-pair device of the sampler (nmos_lvt, 32 fins, as spice/sampler.sp's N1) at Vgs = vg, Vds = vdd/2, source
    at 0: .noise at GAMMA_F_HZ at its drain, which a 1 H choke biases and a 1 F capacitor ties to
    1 ohm (a short for its channel noise at 1 GHz), KLU off. Prints gm (its op variable)."""
    return "\n".join([
        f"skacq sampler pair gamma at {corner or spice.corner_name()}", spice.header(corner), ".option sparse",
        "Vdd vdd 0 {vdd}", f"Vg g 0 dc {vg:.6g} ac 1", "Vd dd 0 {vdd/2}", "Lch dd d 1", "Cm d m 1",
        "Rm m 0 1", f"Npair d g 0 0 nmos_lvt nfin=32 l=20n {spice.junction(32)}",
        ".control", "op", "let pair_gm = @npair[gm]", "print pair_gm",
        f"noise v(d) vg lin 1 {GAMMA_F_HZ:g} {GAMMA_F_HZ:g} 1", "setplot noise1", "print all",
        "echo skacq_run_complete", ".endc", ".end", ""])


def gamma_from_log(log: str, temp_c: float) -> tuple[float, float]:
    """The pair device's channel-noise factor gamma = S_id / (4 k T gm) and gm (S) from gamma_deck's log.

    S_id / gm^2 is the device's own drain-noise contribution referred to its gate:
    (onoise of its 'id' sources / gain)^2, the gain being onoise_spectrum / inoise_spectrum.
    """
    gm = spice.values(log).get("pair_gm")
    on = re.search(r"^onoise_spectrum\s*=\s*([-+0-9.eE]+)", log, re.M)
    inn = re.search(r"^inoise_spectrum\s*=\s*([-+0-9.eE]+)", log, re.M)
    ids = [float(v) for v in re.findall(r"^onoise_npair_id\s*=\s*([-+0-9.eE]+)", log, re.M)]
    if not gm or not on or not inn or not ids:
        raise FrontEndError("gamma deck: gm, the spectra or the device's drain noise not found")
    gain = float(on.group(1)) / float(inn.group(1))
    s_vin = sum(v * v for v in ids) / gain ** 2
    return s_vin * gm / (4 * K_BOLTZMANN * (temp_c + 273.15)), gm


def integrated_gm(t, gm_sum, cm_out, vth_p, vdd: float, edge: float, period: float = 1 / F_CK) -> tuple[float, float]:
    """G = integral of gm1 + gm2 (S s = C/V) over the sampler's integration phase, and its end (s).

    From a quarter period before the clock edge (the tail is off until the clock nears its
    threshold) to the first instant after the edge at which the outputs' common mode cm_out
    ((on + op)/2, V) falls to vdd - |vth_p| (the cross-coupled PMOS turn on and regeneration
    takes over). Trapezoids on the waveform's own points. Raises FrontEndError when the common
    mode never gets there within half a period.
    """
    t, g = _finite_time(t, gm_sum, "gm")
    _, c = _finite_time(t, cm_out, "output common mode")
    _, vp = _finite_time(t, vth_p, "vth")
    after = (t > edge) & (t < edge + period / 2)
    below = after & (c < vdd - np.abs(vp))
    if not below.any():
        raise FrontEndError("the sampler's outputs never reach the PMOS threshold after the edge")
    i = int(np.argmax(below))
    t_end = t[i - 1] + (t[i] - t[i - 1]) * ((vdd - abs(vp[i])) - c[i - 1]) / (c[i] - c[i - 1])
    t_start = edge - period / 4
    m = (t >= t_start) & (t <= t_end)
    tt = np.concatenate([[t_start], t[m], [t_end]])
    gg = np.interp(tt, t, g)
    return float(np.sum(0.5 * (gg[1:] + gg[:-1]) * np.diff(tt))), float(t_end)


def sampler_noise_v_rms(g_cs: float, gamma: float, temp_c: float) -> float:
    """Input-referred rms noise (V) of a sampler's input pair over its integration phase.

    The pair's drain noise currents (one-sided density 4 k T gamma gm each) are integrated with the
    signal current (gm1 + gm2)/2 * vin over the same window: the differential charge's noise
    variance is 2 k T gamma G, its signal vin G / 2, G = integral of (gm1 + gm2) dt, so
    sigma_vin^2 = 8 k T gamma / G (4 k T gamma / (gm T) for a constant gm over a time T).
    """
    if not (g_cs > 0 and gamma > 0):
        raise FrontEndError("G and gamma must be positive")
    return float(np.sqrt(8 * K_BOLTZMANN * (temp_c + 273.15) * gamma / g_cs))


GM_INPUT_V = -0.010
"""Static differential input of the sampler in the integration-phase run (V): small, as near a
decision threshold, and large enough that the latch leaves its balance on every edge."""
GM_PERIODS = 5
"""Clock periods of the integration-phase run; the fourth rising edge is measured."""


def integration_deck(corner: str | None, cm: float) -> str:
    """One sampler (as in sampler_bench_lines) at a static GM_INPUT_V, saving its pair's gm, its
    outputs on/op and the threshold of its cross-coupled PMOS NP3."""
    vdd = spice.corner_vdd(corner)
    vec = "v(cki) v(xap_g.on) v(xap_g.op) @n.xap_g.n1[gm] @n.xap_g.n2[gm] @n.xap_g.np3[vth]"
    return "\n".join([f"skacq sampler integration phase at {corner or spice.corner_name()}",
                      spice.header(corner), spice.netlist_lines(("sampler", "clk_buf")),
                      *sampler_bench_lines(vdd, cm, {"g": [(0.0, GM_INPUT_V)]}, corner=corner),
                      f".save {vec}", f".tran 0.5p {GM_PERIODS / F_CK:.5g} 0 1p", ".control",
                      "set wr_singlescale", "set wr_vecnames", "run", f"wrdata integration.txt {vec}",
                      "echo skacq_run_complete", ".endc", ".end", ""])


def _run_all(jobs: dict, workers: int = 2) -> dict:
    """Run {name: (deck, folder)} side by side (one ngspice process each, own folder); logs by name."""
    with ThreadPoolExecutor(max_workers=workers) as ex:
        futs = {k: ex.submit(spice.run, deck, fold, k) for k, (deck, fold) in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


def noise(corner: str | None, folder: Path) -> dict:
    """Input-referred noise at the slicer input (V rms): the front end's output noise and the sampler's own.

    Front end: ngspice .noise of front_end_noise_deck (KLU off), the output noise of v(slp, sln)
    integrated from NOISE_F_START_HZ to NOISE_F_STOP_HZ, with its parts by block (noise_parts):
    the ctle, rx_term, the channel's resistors, the 50 ohm source, din_buf, the samplers' loads,
    bias_gen. Sampler: the thermal noise of its input pair over its integration phase,
    sigma^2 = 8 k T gamma / G (sampler_noise_v_rms), where G = integral of gm1 + gm2 over the
    phase (integrated_gm), read from a transient of one sampler as the slice clocks and loads it
    (integration_deck: gm is the devices' op variable at each time point), and gamma is the pair
    device's channel-noise factor from .noise at Vgs = the slicer's common mode, Vds = vdd/2
    (gamma_deck). Left out: the flicker noise of the pair (a slow offset, not a decision's noise),
    the noise of the tail (common mode) and of the cross-coupled devices and the regeneration
    phase (divided by the gain that the pair has built by then), and any time-varying shaping
    of the front end's noise by the sampler (its 9 ps aperture passes the whole band).
    noise_v_rms = sqrt(front end^2 + sampler^2). Also: front_end_v_rms, fe_<block>_v_rms,
    sampler_v_rms, sampler_gamma, sampler_g_cs (C/V), sampler_t_int_s (edge to the end of the
    integration phase), slicer_cm_v, cpu_s.
    """
    folder = Path(folder)
    cpu0 = _child_cpu()
    vdd = spice.corner_vdd(corner)
    temp = _temperature(corner)
    cm = slicer_common_mode(corner, folder / "cm")
    logs = _run_all({"gamma": (gamma_deck(corner, cm), folder / "gamma"),
                     "integration": (integration_deck(corner, cm), folder / "integration")})
    fe_log, variant = noise_run(corner, folder / "fe")
    fe = noise_parts(fe_log)
    gamma, _ = gamma_from_log(logs["gamma"], temp)
    w = read_wave(folder / "integration" / "integration.txt")
    t = w["time"]
    edges = measure.rising_crossings(t, w["v(cki)"], vdd / 2)
    if edges.size < GM_PERIODS - 1:
        raise FrontEndError(f"integration run: {edges.size} clock edges")
    edge = edges[3]
    g_cs, t_end = integrated_gm(t, w["@n.xap_g.n1[gm]"] + w["@n.xap_g.n2[gm]"],
                                0.5 * (w["v(xap_g.on)"] + w["v(xap_g.op)"]), w["@n.xap_g.np3[vth]"], vdd, edge)
    s = sampler_noise_v_rms(g_cs, gamma, temp)
    out = {"noise_v_rms": float(np.hypot(fe["total_v_rms"], s)), "front_end_v_rms": fe["total_v_rms"]}
    out.update({f"fe_{k}_v_rms": v for k, v in fe.items() if k != "total_v_rms"})
    out.update({"sampler_v_rms": s, "sampler_gamma": gamma, "sampler_g_cs": g_cs,
                "sampler_t_int_s": t_end - edge, "slicer_cm_v": cm, "noise_op_variant": variant,
                "cpu_s": _child_cpu() - cpu0})
    return out


def noise_run(corner: str | None, folder: Path) -> tuple[str, int]:
    """The front end's .noise (front_end_noise_deck), run with each of NOISE_OP_VARIANTS in turn
    until its operating point's vcm sits within VCM_TOL_V of rx_term's divider; (log, the variant's
    index). FrontEndError when vcm is not printed or no variant gets there."""
    want = VCM_SHARE * spice.corner_vdd(corner)
    seen = []
    for k, option in enumerate(NOISE_OP_VARIANTS):
        log = spice.run(front_end_noise_deck(corner, option), Path(folder) / f"op{k}", "noise_fe")
        v = spice.values(log).get("noise_vcm_v")
        if v is None:
            raise FrontEndError(f"the noise deck did not print vcm: {Path(folder) / f'op{k}'}")
        if abs(v - want) <= VCM_TOL_V:
            return log, k
        seen.append(f"{option or 'as written'}: {v * 1e3:.2f} mV")
    raise FrontEndError(f"the noise deck's vcm never came to rx_term's divider ({want * 1e3:.2f} mV): "
                        + "; ".join(seen))


# ---------------------------------------------------------------------------------------------
# Votes: the four samplers and the bbpd on data whose edges sit early and late against the clock

VOTE_AMPLITUDE_V = 0.100
"""Differential data at the slicer input, +/- this (V): about the eye's half height."""
VOTE_T_RAMP_S = 30e-12
"""0-100 % ramp of the bench data's edges, s."""
VOTE_SHIFT_S = 25e-12
"""Data edges sit this far (s) after the edge clocks' rising vdd/2 crossings (the clock early)
in the first segment and this far before them (the clock late) in the second."""
VOTE_WARM = 4
"""cki periods before the first data bit."""
VOTE_PERIODS = 8
"""cki periods (16 bits) of each segment: 12 cost 64 CPU s at tt for the run, 10 cost 50 s."""
VOTE_C_F = 24e-15
"""Capacitor on slp and on sln (F): the ctle's output capacitance with its other loads, 24.1 fF
at tt (its CLP/CLN of 18 fF, din_buf, the wires and the ctle's own drains; the ac run of
skacq.sampler's ctle_output)."""
VOTE_RC_S = SAMPLER_R_OHM * VOTE_C_F
"""The bench data's edges are placed this much (s) early at the source, so that they reach the
samplers' pins about on time (760 ohm into 24 fF and the pins)."""
VOTE_SKIP = 3
"""cki periods at the start of each segment whose votes are not counted: the bbpd's votes
after cki edge m concern the even edge of period m - 1 and the odd edge of period m - 2."""
VOTE_READ_S = 150e-12
"""Votes are read this long after each rising cki crossing (they settle within ~30 ps and hold
for the rest of the period), s."""
VOTES = ("upe", "dne", "upo", "dno")


CLOCK_RUN_PERIODS = 6
"""Length of the clock-phase run, cki periods; the last three are measured."""


def clock_phase_deck(corner: str | None) -> str:
    """The bench clocks alone (clock_lines), each loaded by its bench capacitor and a capacitor for
    its sampler's pin (SAMPLER_PIN_F): the slice's own load on each clock, for CLOCK_RUN_PERIODS
    periods."""
    vdd = spice.corner_vdd(corner)
    return "\n".join([f"skacq bench clock phases at {corner or spice.corner_name()}", spice.header(corner),
                      spice.netlist_lines(("clk_buf",)), "Vdd vdd 0 {vdd}",
                      *clock_lines(vdd, 0.0, extra_f={c: CLOCK_EXTRA_F[c] + SAMPLER_PIN_F for c in CLOCKS},
                                   corner=corner),
                      f".tran 0.5p {CLOCK_RUN_PERIODS / F_CK:.5g} 0 2p", ".control", "set wr_singlescale",
                      "set wr_vecnames", "run", "wrdata clocks.txt v(cki) v(ckq) v(ckqb)",
                      "echo skacq_run_complete", ".endc", ".end", ""])


def clock_phases(t, waves: dict, vdd: float, t_from: float, period: float = 1 / F_CK) -> dict:
    """Phase (s, in [0, period)) of each clock's rising vdd/2 crossings after t_from: the circular
    mean of the crossings modulo the period. FrontEndError when a clock has fewer than 2."""
    out = {}
    for name, v in waves.items():
        x = measure.rising_crossings(t, v, vdd / 2)
        x = x[x > t_from]
        if x.size < 2:
            raise FrontEndError(f"{name}: {x.size} rising crossings after {t_from * 1e9:.3f} ns")
        ang = np.angle(np.mean(np.exp(2j * np.pi * x / period)))
        out[name] = float((ang / (2 * np.pi) * period) % period)
    return out


def vote_bits(ckq_s: float = CLK_BUF_DELAY_S + UI / 2,
              ckqb_s: float = CLK_BUF_DELAY_S + 1.5 * UI) -> tuple[np.ndarray, np.ndarray, float, float]:
    """Bits of the votes run and their boundaries (s): PRBS7, 2 VOTE_PERIODS bits a segment.

    ckq_s, ckqb_s: phases (s, within a cki period from t = 0) of ckq's and ckqb's rising vdd/2
    crossings (clock_phases of the bench clocks; nominal values by default). Boundary k (the start
    of bit k) sits on an edge clock of cki period VOTE_WARM + k // 2, ckq for even k and ckqb for
    odd k, plus VOTE_SHIFT_S in the first segment and minus it in the second, less VOTE_RC_S.
    Returns bits, boundaries, the time at which the second segment begins, and the end of the data.
    """
    n = 4 * VOTE_PERIODS
    bits = tx.bits(n)
    k = np.arange(n)
    edge = np.where(k % 2 == 0, ckq_s, ckqb_s) + (VOTE_WARM + k // 2) / F_CK
    shift = np.where(k < n // 2, VOTE_SHIFT_S, -VOTE_SHIFT_S)
    bounds = edge + shift - VOTE_RC_S
    return bits, bounds, float(bounds[n // 2]), float(bounds[-1] + UI)


def data_points(bits, bounds, amp: float = VOTE_AMPLITUDE_V, t_ramp: float = VOTE_T_RAMP_S):
    """Corner points (t, v) of NRZ data: -amp before the first boundary, then +amp for a one and -amp
    for a zero from each boundary (ramps centred on the boundaries, only where the level changes)."""
    pts, prev = [(0.0, -amp)], -amp
    for b, tb in zip(bits, bounds):
        lv = amp if b else -amp
        if lv != prev:
            pts += [(tb - t_ramp / 2, prev), (tb + t_ramp / 2, lv)]
            prev = lv
    return pts


def vote_deck(corner: str | None, cm: float, start: str | None = None, phases: tuple = ()) -> str:
    """The four samplers on slp/sln (bench data behind 760 ohm a leg with the ctle's 20 fF a side),
    clocked by four real clk_buf (clock_lines), into the real bbpd (votes loaded by the
    deserialiser's input inverters, d0/d1 also by theirs): sampler_load_lines('bbpd').

    start None: the deck's operating point without the bbpd and its loads (the whole deck's does
    not converge: gmin and source stepping fail on slp), printed for ic_lines. start (.ic lines):
    the transient from that state under uic, the bbpd's nodes from 0 V as at power-on; its first
    cki edges set them, and the first VOTE_SKIP periods of each segment are not counted. No
    `.option rshunt` in either: no operating point of the bbpd's dynamic nodes is solved, and in
    the transient each of them is rewritten every cki period (doc/notes/frontend-bench-clocks.md).
    phases: (ckq_s, ckqb_s) for vote_bits."""
    vdd = spice.corner_vdd(corner)
    bits, bounds, _, t_end = vote_bits(*phases)
    pts = data_points(bits, bounds)
    t_stop = t_end + (VOTE_SKIP + 1) / F_CK
    vec = "v(slp) v(sln) v(cki) v(ckq) v(ckqb) " + " ".join(f"v({v})" for v in VOTES)
    loads = sampler_load_lines("bbpd")
    if start is None:
        loads = [ln for ln in loads if not ln.startswith(("Xpd", "Nldes_"))]
    lines = [f"skacq votes at {corner or spice.corner_name()}", spice.header(corner),
             spice.netlist_lines(("sampler", "bbpd", "clk_buf")), "Vdd vdd 0 {vdd}",
             *_pwl("Vdp", "slp_s", [(t, cm + v / 2) for t, v in pts]),
             *_pwl("Vdn", "sln_s", [(t, cm - v / 2) for t, v in pts]),
             f"Rdp slp_s slp {SAMPLER_R_OHM:g}", f"Rdn sln_s sln {SAMPLER_R_OHM:g}",
             f"Cdp slp 0 {VOTE_C_F:g}", f"Cdn sln 0 {VOTE_C_F:g}",
             *[f"Xs_{SAMPLER_OUT[c]} slp sln {c} {SAMPLER_OUT[c]} {SAMPLER_OUT[c]}b vdd 0 sampler"
               for c in CLOCKS],
             *clock_lines(vdd, 0.0, corner=corner), *loads]
    if start is None:
        lines += [".control", "op", "print all"]
    else:
        lines += [start, f".tran 0.5p {t_stop:.5g} 0 2p uic", ".control", "set wr_singlescale",
                  "set wr_vecnames", "run", f"wrdata votes.txt {vec}"]
    return "\n".join(lines + ["echo skacq_run_complete", ".endc", ".end", ""])


_NODE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|-?nan)\s*$", re.M | re.I)


def ic_lines(log: str) -> str:
    """.ic lines for every node of an operating point printed by `print all` (branch currents and
    devices' internal nodes left out); FrontEndError when none is found or any is NaN."""
    nodes = [(n, v) for n, v in _NODE.findall(log) if "#" not in n and not n.lower().startswith("n.")]
    if not nodes:
        raise FrontEndError("no node voltages in the operating point's log")
    if any(v.lower().endswith("nan") for _, v in nodes):
        raise FrontEndError("the operating point has NaN nodes")
    ics = [f"v({n})={float(v):.6g}" for n, v in nodes]
    return "".join(".ic " + " ".join(ics[i:i + 8]) + "\n" for i in range(0, len(ics), 8))


def count_votes(t, votes: dict, read_times, vdd: float) -> dict:
    """Votes high at each read instant (s), by stream: {name: count}; levels read by interpolation.

    A level within 10 % of vdd of vdd/2 at a read raises FrontEndError (a vote still moving).
    """
    out = {}
    for name, v in votes.items():
        t, v = _finite_time(t, v, name)
        x = np.interp(np.asarray(read_times, dtype=float), t, v)
        if np.any(np.abs(x - vdd / 2) < 0.1 * vdd):
            raise FrontEndError(f"{name} unresolved at a read ({x[np.argmin(np.abs(x - vdd / 2))]:.3f} V)")
        out[name] = int(np.sum(x > vdd / 2))
    return out


def vote_direction(up_early: int, dn_early: int, up_late: int, dn_late: int) -> bool:
    """True when up votes mean 'clock late': more up than dn with the clock late and more dn than
    up with it early; False for the reverse. Raises FrontEndError when the counts don't tell."""
    if up_late > dn_late and dn_early > up_early:
        return True
    if dn_late > up_late and up_early > dn_early:
        return False
    raise FrontEndError(f"votes don't tell the direction: early up {up_early} dn {dn_early}, "
                        f"late up {up_late} dn {dn_late}")


def votes(corner: str | None, folder: Path) -> dict:
    """Alexander votes on transistors with the clock early and with it late by a known amount.

    Deck (vote_deck): the four samplers and the bbpd clocked by four real clk_buf at 4 GHz, data
    PRBS7 at 8 Gb/s (+/-100 mV, 30 ps ramps) on slp/sln from bench sources behind 760 ohm and the
    ctle's 20 fF a side, at the slicer's common mode; the first 16 bits' edges sit VOTE_SHIFT_S
    after the edge clocks' nominal crossings (clock early), the next 16 bits' before them (clock
    late), placed on the phases of ckq and ckqb measured in a run of the bench clocks alone
    (clock_phase_deck, clock_phases). upe, dne, upo, dno are read once a cki period, VOTE_READ_S after each rising vdd/2
    crossing of cki, skipping VOTE_SKIP periods at the start of each segment. The offsets as
    applied are measured: each slicer-input zero crossing against the nearest rising vdd/2
    crossing of ckq or ckqb (positive: the data after the clock, i.e. the clock early). The
    transient starts from the operating point of the deck without the bbpd (vote_deck).
    Returns: upe_early, dne_early, upo_early, dno_early (and _late), up_early = upe + upo,
    dn_early = dne + dno (and _late), transitions_early / _late (data edges whose edge-clock
    crossing the counted reads cover: the most votes there can be), offset_early_s /
    offset_late_s (mean), up_means_late (bool, vote_direction), cpu_s.
    """
    folder = Path(folder)
    cpu0 = _child_cpu()
    vdd = spice.corner_vdd(corner)
    cm = slicer_common_mode(corner, folder / "cm")
    spice.run(clock_phase_deck(corner), folder / "clocks", "clocks")
    wc = read_wave(folder / "clocks" / "clocks.txt")
    ph = clock_phases(wc["time"], {"ckq": wc["v(ckq)"], "ckqb": wc["v(ckqb)"]}, vdd,
                      (CLOCK_RUN_PERIODS - 3) / F_CK)
    phases = (ph["ckq"], ph["ckqb"])
    start = ic_lines(spice.run(vote_deck(corner, cm, phases=phases), folder, "votes_op"))
    spice.run(vote_deck(corner, cm, start, phases), folder, "votes")
    w = read_wave(folder / "votes.txt")
    t = w["time"]
    bits, bounds, t_switch, t_end = vote_bits(*phases)
    cki = measure.rising_crossings(t, w["v(cki)"], vdd / 2)
    ckq = measure.rising_crossings(t, w["v(ckq)"], vdd / 2)
    ckqb = measure.rising_crossings(t, w["v(ckqb)"], vdd / 2)
    eck = np.sort(np.concatenate([ckq, ckqb]))
    x = measure.crossings(t, w["v(slp)"] - w["v(sln)"], 0.0, t_start=bounds[0] - UI / 2)
    if x.size < 4 or eck.size < 4:
        raise FrontEndError(f"votes run: {x.size} data crossings, {eck.size} edge-clock crossings")
    off = x - match_edges(eck, x, tol_s=UI / 2)
    out = {}
    for seg, t0, t1 in (("early", bounds[0], t_switch), ("late", t_switch, t_end)):
        reads = cki[(cki > t0 + VOTE_SKIP / F_CK) & (cki <= t1 + UI)] + VOTE_READ_S
        if reads.size < 4:
            raise FrontEndError(f"votes run: {reads.size} reads in the {seg} segment")
        c = count_votes(t, {v: w[f"v({v})"] for v in VOTES}, reads, vdd)
        out.update({f"{v}_{seg}": c[v] for v in VOTES})
        out[f"up_{seg}"] = c["upe"] + c["upo"]
        out[f"dn_{seg}"] = c["dne"] + c["dno"]
        # read at cki edge T_m: the even edge of period m-1 (a ckq crossing in (T_m - 250 ps, T_m))
        # and the odd edge of period m-2 (a ckqb crossing in (T_m - 500 ps, T_m - 250 ps))
        edge_m = reads - VOTE_READ_S
        covered = np.concatenate([ckq[(ckq > e - 1 / F_CK) & (ckq < e)] for e in edge_m]
                                 + [ckqb[(ckqb > e - 2 / F_CK) & (ckqb < e - 1 / F_CK)] for e in edge_m])
        out[f"transitions_{seg}"] = int(np.isin(match_edges(eck, x, tol_s=UI / 2), np.unique(covered)).sum())
        out[f"offset_{seg}_s"] = float(off[(x > t0) & (x < t1)].mean())
    out["up_means_late"] = vote_direction(out["up_early"], out["dn_early"], out["up_late"], out["dn_late"])
    out["slicer_cm_v"] = cm
    out["cpu_s"] = _child_cpu() - cpu0
    return out


def pulse_response(corner: str | None, folder: Path) -> PulseResponse:
    """The slicer-input pulse response and din's timing at a corner, from one transistor run.

    Deck (pulse_deck): front_end_lines with PRBS7 (seed 0x7F) from the bench transmitter (800
    mVppd, 20 ps edges, 50 ohm) from PR_DELAY_S, through the channel, the front end with its four
    samplers clocked at 4 GHz (free-running, fixed phase) and din_buf; no uic, so the operating
    point holds the T line and vcm in their state and the EMF's mid level until the first bit.
    Max step PR_MAX_STEP (a finer one if ngspice's step control gives up: skacq.spice.run): 2 ps moved p by at
    most 0.23 mV and the narrowest lone din bit by 0.1 ps from 1 ps at tt (a run to 23.1 ns, 24
    UI span: 90 CPU s against 131); 3 ps stopped on "Timestep too small" 77 ps into the run.
    Fit (fit_pulse): v = slp - sln over pulse_window(), 128 UI that start once every cursor of the
    32 UI span sees a sent bit; p on a UI/32 grid from PULSE_T0_S. residual_v_rms holds what is
    not linear in the bits (the ctle's compression, the samplers' kickback at the clock rate).
    din timing (din_timing): the same window, din at vdd/2 against the slicer input's zero.
    vcm over the window must sit at rx_term's divider (check_vcm).
    """
    folder = Path(folder)
    cpu0 = _child_cpu()
    vdd = spice.corner_vdd(corner)
    start = channel_start_lines(spice.run(pulse_deck(corner, "pulse.txt"), folder, "pulse_op"))
    spice.run(pulse_deck(corner, "pulse.txt", start=start), folder, "pulse")
    w = read_wave(folder / "pulse.txt")
    t, v = w["time"], w["v(slp)"] - w["v(sln)"]
    t_a, t_b = pulse_window()
    pr = fit_pulse(t, v, tx.bits(pulse_run_bits()), PR_DELAY_S, t_a, t_b)
    d = din_timing(t, v, w["v(din)"], vdd, t_a, t_b)
    pr.din_delay_rise_s, pr.din_delay_fall_s = d["delay_rise_s"], d["delay_fall_s"]
    pr.din_delay_rise_min_s, pr.din_delay_rise_max_s = d["delay_rise_min_s"], d["delay_rise_max_s"]
    pr.din_delay_fall_min_s, pr.din_delay_fall_max_s = d["delay_fall_min_s"], d["delay_fall_max_s"]
    pr.din_lone_bit_min_s = d["lone_bit_min_s"]
    pr.din_lone_high_min_s, pr.din_lone_low_min_s = d["lone_high_min_s"], d["lone_low_min_s"]
    # dinb against the inverted slicer input: its rise follows a data fall, its fall a data rise
    db = din_timing(t, -v, w["v(dinb)"], vdd, t_a, t_b)
    pr.dinb_delay_rise_s, pr.dinb_delay_fall_s = db["delay_rise_s"], db["delay_fall_s"]
    hi, lo = measure.lone_bits(t, w["v(din)"], vdd / 2, UI, t_a, w["v(dinb)"], FrontEndError)
    if hi.size + lo.size == 0:
        raise FrontEndError("no lone bit as fd_faster takes the data edges")
    pr.fdf_lone_bit_min_s = float(np.concatenate([hi, lo]).min())
    pr.vcm_v = check_vcm(t, w["v(vcm)"], vdd, t_a, t_b)
    pr.cpu_s = _child_cpu() - cpu0
    return pr


def check_vcm(t, vcm, vdd: float, t_a: float, t_b: float) -> float:
    """vcm's mean over [t_a, t_b] (V); FrontEndError when any of it lies more than VCM_TOL_V from
    rx_term's divider, VCM_SHARE vdd (a spurious operating point: vcm_nodeset), or it is garbled."""
    t, v = _finite_time(t, vcm, "vcm")
    m = (t >= t_a) & (t <= t_b)
    if not m.any():
        raise FrontEndError("vcm: no point in the window")
    want = VCM_SHARE * vdd
    dev = float(np.max(np.abs(v[m] - want)))
    if dev > VCM_TOL_V:
        raise FrontEndError(f"vcm is {dev * 1e3:.2f} mV from rx_term's divider ({want * 1e3:.2f} mV): "
                            "the operating point is not the circuit's, or the bench draws current from vcm")
    return float(np.mean(v[m]))


def rate_clock_phase(ui_s: float, t_cross_s: float) -> float:
    """The bench clocks' phase (clock_lines' phase_s, s, in [0, ui_s)) that puts cki's and ckib's
    rising crossings where PR_CLOCK_PHASE_S puts them at 8 Gb/s, on the slicer input's eye
    centres, at a data rate of UI ui_s: bit k's transition reaches the slicer at t_cross_s + k ui_s
    (t_cross_s: bit 0's, the pulse run's PR_DELAY_S plus its step's crossing, skacq.link.FrontEnd's
    tau_x, from the 8 Gb/s pulse) and its centre half a UI later; cki rises d after p1p, d taken
    from the 8 Gb/s placement, d = (t_cross_s + UI / 2 - PR_CLOCK_PHASE_S) mod UI (clk_buf's delay
    and the sampler's aperture, modulo a UI). So rate_clock_phase(UI, t) = PR_CLOCK_PHASE_S, and at
    ui_s the phase is (t_cross_s + ui_s / 2 - d) mod ui_s (modulo a UI: cki then on one parity of
    the bits, ckib on the other, as PR_CLOCK_PHASE_S is taken)."""
    ui_s = check_ui(ui_s)
    if not (isinstance(t_cross_s, (int, float)) and math.isfinite(t_cross_s)):
        raise FrontEndError(f"need a finite crossing time, got {t_cross_s!r}")
    d = (t_cross_s + UI / 2 - PR_CLOCK_PHASE_S) % UI
    return float((t_cross_s + 0.5 * ui_s - d) % ui_s)


def slicer_run(corner: str | None, folder: Path, ui_s: float, clock_phase_s: float) -> dict:
    """The pulse run's deck at another rate (pulse_deck with ui_s, cki at half the rate, the clocks
    at clock_phase_s: rate_clock_phase): PRBS7 through the channel and the front end, on
    transistors. Returns t (s), v (V, slp - sln), din, dinb (V), bits (the bits sent), t_a, t_b
    (the window: pulse_window at ui_s, one PRBS7 period and one bit), ui_s, vcm_v (check_vcm), and
    the lone bits at din within the window (measure.lone_bits at ui_s): din_lone_bit_min_s (din's
    own crossings), fdf_lone_bit_min_s (as fd_faster takes them: din's rise to dinb's rise and back),
    fdf_lone_bits (how many), cpu_s. FrontEndError on a failed run, a garbled waveform or no lone
    bit."""
    folder = Path(folder)
    ui_s = check_ui(ui_s)
    cpu0 = _child_cpu()
    vdd = spice.corner_vdd(corner)
    start = channel_start_lines(spice.run(pulse_deck(corner, "slicer.txt", ui_s=ui_s, clock_phase_s=clock_phase_s),
                                          folder, "slicer_op"))
    spice.run(pulse_deck(corner, "slicer.txt", start=start, ui_s=ui_s, clock_phase_s=clock_phase_s), folder, "slicer")
    w = read_wave(folder / "slicer.txt")
    for k in ("v(slp)", "v(sln)", "v(din)", "v(dinb)", "v(vcm)"):
        if k not in w:
            raise FrontEndError(f"the slicer run did not write {k}: {folder}")
    t, v = _finite_time(w["time"], w["v(slp)"] - w["v(sln)"], "slicer input")
    t_a, t_b = pulse_window(ui_s=ui_s)
    if not t[0] <= t_a < t_b <= t[-1]:
        raise FrontEndError(f"the slicer run's waveform [{t[0]:.4g}, {t[-1]:.4g}] s does not hold its window")
    hi, lo = measure.lone_bits(t, w["v(din)"], vdd / 2, ui_s, t_a, w["v(dinb)"], FrontEndError)
    dh, dl = measure.lone_bits(t, w["v(din)"], vdd / 2, ui_s, t_a, None, FrontEndError)
    if hi.size + lo.size == 0 or dh.size + dl.size == 0:
        raise FrontEndError(f"no lone bit at din in the slicer run at {1e-9 / ui_s:.4g} Gb/s")
    return {"t": t, "v": v, "din": w["v(din)"], "dinb": w["v(dinb)"], "bits": tx.bits(pulse_run_bits(ui_s=ui_s)),
            "t_a": t_a, "t_b": t_b, "ui_s": ui_s, "vcm_v": check_vcm(t, w["v(vcm)"], vdd, t_a, t_b),
            "din_lone_bit_min_s": float(np.concatenate([dh, dl]).min()),
            "fdf_lone_bit_min_s": float(np.concatenate([hi, lo]).min()), "fdf_lone_bits": int(hi.size + lo.size),
            "cpu_s": _child_cpu() - cpu0}


# ---------------------------------------------------------------------------------------------
# The pulse at a rate of the continuous-rate run: a short run and its fit (skacq.blocks.measure)

RATE_PULSE_TAPS = (5, 3)
"""The short run's pattern: PRBS5, x^5 + x^3 + 1 (skacq.prbs.prbs7 with these taps), seed 0x1F.
Its period, 31 bits, spans the fitted pulse at every rate of the range (RATE_PULSE_SPAN_S: 16 UI at
4 Gb/s, 30 at 7.5), and the window begins with the first bit (rate_pulse_plan), so every phase's
columns are independent whatever the pattern (its rows begin as a triangle of the first bits)."""
RATE_PULSE_SEED = 0x1F
RATE_PULSE_SPAN_S = PULSE_SPAN_UI * UI
"""The fitted pulse's length at any rate, s: the 8 Gb/s pulse's 32 UI (4 ns; its tail is 0.2 to
0.7 mV from 15 to 28 UI at tt), as a whole number of UI of the rate, rounded up."""
RATE_PULSE_EXTRA_UI = 32
"""Bits of the window past the pulse's span: the rows each phase of the fit has beyond its columns
(the window is span + RATE_PULSE_EXTRA_UI UI long)."""
RATE_PULSE_TSTEP = "2p"
"""The short run's output step (.tran's first argument; the largest step stays PR_MAX_STEP)."""
RATE_PULSE_MAX_STEP = "4p"
"""The short run's largest time step: 4 ps gave the same pulse as 2 ps (PR_MAX_STEP) to 0.01 mV rms
of its prediction and 0.03 ps of the model's lone bit at tt 4 and 6 Gb/s and ss 4 and 6 Gb/s, for
13.4 against 21.6 CPU s at tt 4 Gb/s; it ran with no retry at tt, ss, ff, ff 0 C and ss 100 C at
4 Gb/s; 6 ps stopped on "Timestep too small" at tt 4 Gb/s (skacq.spice.run then runs it once more at
a finer step). A scratch study of rate_pulse's run (doc/notes/model-rate-front-end.md)."""
RATE_PULSE_VECTORS = "v(slp) v(sln) v(vcm)"
"""What the short run saves and writes: the slicer input the fit reads and vcm (check_vcm)."""


def rate_pulse_plan(ui_s: float, taps: tuple = RATE_PULSE_TAPS, extra_ui: int = RATE_PULSE_EXTRA_UI,
                    span_s: float = RATE_PULSE_SPAN_S, tstep: str = RATE_PULSE_TSTEP,
                    vectors: str = RATE_PULSE_VECTORS, max_step: str = RATE_PULSE_MAX_STEP) -> dict:
    """The short run of the pulse at a data rate of UI ui_s (s), and its fit's window:
        span_ui      ceil(span_s / ui_s): the pulse's length in UI of the rate (from PULSE_T0_S)
        t_a, t_b     the fitted window, s: from PR_DELAY_S + PULSE_T0_S (the pulse's first grid
                     point after the first bit's start: the rows before every cursor sees a bit hold
                     the bits not yet sent at 0, the transmitter's mid level, as fit_pulse's model
                     says), span_ui + extra_ui UI of the rate long
        bits         the bits sent: PRBS of `taps` from RATE_PULSE_SEED, every bit that starts
                     before t_b, and one more
        t_stop_s     t_b + 10 ps, the transient's stop time
        taps, ui_s, tstep, vectors, max_step   as given
    FrontEndError on a UI outside the continuous-rate range, a PRBS whose period is shorter than the
    span, or extra_ui < 1."""
    ui_s = check_ui(ui_s)
    from . import prbs
    try:
        a, b = (int(x) for x in taps)
    except (TypeError, ValueError):
        raise FrontEndError(f"taps must be two whole numbers, not {taps!r}") from None
    if not 0 < b < a:
        raise FrontEndError(f"taps {taps!r}: need a > b > 0")
    span_ui = int(math.ceil(span_s / ui_s - 1e-9))
    if (1 << a) - 1 < span_ui:
        raise FrontEndError(f"PRBS{a}'s period ({(1 << a) - 1} bits) is shorter than the pulse's span ({span_ui} UI)")
    if not (isinstance(extra_ui, int) and extra_ui >= 1):
        raise FrontEndError(f"extra_ui must be a whole number of at least 1, not {extra_ui!r}")
    t_a = PR_DELAY_S + PULSE_T0_S
    t_b = t_a + (span_ui + extra_ui) * ui_s
    n = int(np.ceil((t_b - PR_DELAY_S) / ui_s)) + 1
    return {"ui_s": ui_s, "span_ui": span_ui, "t_a": t_a, "t_b": t_b, "t_stop_s": t_b + 10e-12,
            "bits": prbs.prbs7(n, seed=RATE_PULSE_SEED & ((1 << a) - 1), taps=(a, b)), "taps": (a, b),
            "tstep": str(tstep), "vectors": str(vectors), "max_step": str(max_step)}


def rate_pulse(corner: str | None, folder: Path, ui_s: float, clock_phase_s: float, plan: dict | None = None
               ) -> PulseResponse:
    """The slicer-input pulse at a data rate of UI ui_s, from its own short transistor run: the pulse
    run's deck (pulse_deck: the operating point of the receiver alone, then the transient from it,
    cki at half the rate, the clocks at clock_phase_s, rate_clock_phase) with the bits, stop time,
    output step, largest step and vectors of rate_pulse_plan(ui_s) (or plan), and fit_pulse at ui_s over the plan's
    window with its span (the grid UI / OVERSAMPLE, from PULSE_T0_S). Returns the PulseResponse
    (dt_s, t0_s, v, dc_v, residual, cursors; ui_s; vcm_v by check_vcm; cpu_s); its din fields stay
    NaN (din's delays are the 8 Gb/s run's: skacq.blocks' header). FrontEndError on a failed run, a
    missing or garbled output or a fit that does not describe the waveform."""
    folder = Path(folder)
    ui_s = check_ui(ui_s)
    plan = rate_pulse_plan(ui_s) if plan is None else plan
    cpu0 = _child_cpu()
    vdd = spice.corner_vdd(corner)
    deck = dict(ui_s=ui_s, clock_phase_s=clock_phase_s, plan=plan, max_step=plan["max_step"])
    start = channel_start_lines(spice.run(pulse_deck(corner, "rate_pulse.txt", **deck), folder, "rate_pulse_op"))
    spice.run(pulse_deck(corner, "rate_pulse.txt", start=start, **deck), folder, "rate_pulse")
    pr = rate_pulse_fit(read_wave(folder / "rate_pulse.txt"), plan, vdd)
    pr.cpu_s = _child_cpu() - cpu0
    return pr


def rate_pulse_fit(w: dict, plan: dict, vdd: float) -> PulseResponse:
    """rate_pulse's fit of a run's waveforms w (read_wave's dict: time, v(slp), v(sln), v(vcm)) by
    its plan. FrontEndError when a vector is missing, garbled or does not hold the window."""
    for k in ("time", "v(slp)", "v(sln)", "v(vcm)"):
        if k not in w:
            raise FrontEndError(f"the pulse run at {1e-9 / plan['ui_s']:.4g} Gb/s did not write {k}")
    t, v = _finite_time(w["time"], np.asarray(w["v(slp)"]) - np.asarray(w["v(sln)"]), "slicer input")
    if not t[0] <= plan["t_a"] < plan["t_b"] <= t[-1]:
        raise FrontEndError(f"the pulse run's waveform [{t[0]:.4g}, {t[-1]:.4g}] s does not hold its window "
                            f"[{plan['t_a']:.4g}, {plan['t_b']:.4g}] s")
    pr = fit_pulse(t, v, plan["bits"], PR_DELAY_S, plan["t_a"], plan["t_b"], ui_s=plan["ui_s"],
                   span_ui=plan["span_ui"])
    pr.ui_s = plan["ui_s"]
    pr.vcm_v = check_vcm(t, w["v(vcm)"], vdd, plan["t_a"], plan["t_b"])
    return pr


def _job(name: str, corner: str | None, folder: str):
    """One measurement by name, for a worker process (its CPU count then holds its own runs only)."""
    fn = {"pulse": pulse_response, "noise": noise, "aperture": aperture, "votes": votes}[name]
    return fn(corner, Path(folder) / name)


EYE_BITS = 254
"""Bits of PRBS7 over which pulse_eye takes the model's eye: two periods, every pattern of the
pattern's length twice."""
EYE_SETTLE_UI = 40
"""Bits sent before pulse_eye's window opens (more than the fitted pulse's span)."""
EYE_STEP_S = 0.5e-12
"""pulse_eye's time step, s (skacq.eye interpolates the crossings)."""


def pulse_eye(pr, bits: int = EYE_BITS) -> dict:
    """The link model's slicer-input eye from a pulse response, at the rate the pulse was fitted at
    (its ui_s; 8 Gb/s for a pulse without one), as the lane bench takes the model's:
    skacq.link.slicer_waveform of the pulse (its front end alone: dt_s, t0_s, v, dc_v) over PRBS7
    from the transmitter (seed 0x7F), measured by skacq.eye over `bits` bits after EYE_SETTLE_UI,
    at the centre of the crossings, each centre classed by the bit sent (bit k at the slicer from
    half a UI before its main cursor, the pulse's largest sample), as the lane classes them.
    Returns height_v (V; negative when a bit lands on the wrong side) and width_ui (0 for a closed
    eye). Raises FrontEndError on a pulse the model can't take or an eye that can't be measured."""
    from types import SimpleNamespace
    from . import eye, link
    pd = pr if isinstance(pr, dict) else vars(pr)
    try:
        v = np.asarray(pd["v"], dtype=float)
        ui = float(pd.get("ui_s", UI))
        fe = SimpleNamespace(dt_s=float(pd["dt_s"]), t0_s=float(pd["t0_s"]), v=v, dc_v=float(pd["dc_v"]), ui_s=ui)
    except (KeyError, TypeError, ValueError) as e:
        raise FrontEndError(f"pulse_eye: not a pulse response ({e})") from None
    if v.ndim != 1 or v.size < 4 or not np.all(np.isfinite(v)) or not fe.dt_s > 0 or not ui > 0:
        raise FrontEndError("pulse_eye: the pulse must be a finite 1-D array on a positive step, at a positive UI")
    n = EYE_SETTLE_UI + bits + 8
    b = tx.bits(n)
    t_a = EYE_SETTLE_UI * ui + fe.t0_s
    t_b = t_a + bits * ui
    t = np.arange(t_a - 2 * ui, t_b + 2 * ui, EYE_STEP_S)
    try:
        w = link.slicer_waveform(fe, b, 0.0, t)
        t_main = fe.t0_s + fe.dt_s * int(np.argmax(v))
        e = eye.eye(t, w, ui, t_a, t_b, bits=b, t_bit0=t_main - ui / 2)
    except (ValueError, eye.EyeError) as err:
        raise FrontEndError(f"pulse_eye: {err}") from None
    if not e.open:
        return {"height_v": float(e.height_v), "width_ui": 0.0}
    return {"height_v": float(e.height_v), "width_ui": float(e.width_ui)}


def report_lines(pr: PulseResponse, nz: dict, ap: dict, vt: dict) -> list[str]:
    """`name = number` lines of the four measurements, in ps, mV and counts; the model's eye from
    the pulse (pulse_eye)."""
    pe = pulse_eye(pr)
    out = [f"pulse_main_cursor_mv = {pr.main_cursor_v * 1e3:.3f}",
           f"pulse_main_ps = {pr.main_s * 1e12:.2f}",
           *[f"pulse_cursor_{'m' if n < 0 else 'p'}{abs(n)}_mv = {v * 1e3:.3f}"
             for n, v in sorted(pr.cursors_v.items()) if n != 0],
           f"pulse_dc_mv = {pr.dc_v * 1e3:.3f}", f"pulse_residual_mv_rms = {pr.residual_v_rms * 1e3:.3f}",
           f"din_delay_rise_ps = {pr.din_delay_rise_s * 1e12:.2f}",
           f"din_delay_fall_ps = {pr.din_delay_fall_s * 1e12:.2f}",
           f"din_lone_bit_min_ps = {pr.din_lone_bit_min_s * 1e12:.2f}",
           f"din_lone_high_min_ps = {pr.din_lone_high_min_s * 1e12:.2f}",
           f"din_lone_low_min_ps = {pr.din_lone_low_min_s * 1e12:.2f}",
           f"dinb_delay_rise_ps = {pr.dinb_delay_rise_s * 1e12:.2f}",
           f"dinb_delay_fall_ps = {pr.dinb_delay_fall_s * 1e12:.2f}",
           f"fdf_lone_bit_min_ps = {pr.fdf_lone_bit_min_s * 1e12:.2f}",
           f"pulse_vcm_mv = {pr.vcm_v * 1e3:.2f}",
           *[f"pulse_model_eye_{k} = {v:.{n}f}" for k, v, n in
             (("height_mv", pe["height_v"] * 1e3, 1), ("width_ui", pe["width_ui"], 3))],
           f"pulse_cpu_s = {pr.cpu_s:.1f}"]
    out += [f"{k.replace('_v_rms', '_mv_rms')} = {v * 1e3:.4f}" for k, v in nz.items() if k.endswith("_v_rms")]
    out += [f"sampler_gamma = {nz['sampler_gamma']:.3f}", f"sampler_t_int_ps = {nz['sampler_t_int_s'] * 1e12:.2f}",
            *([f"noise_op_variant = {nz['noise_op_variant']}"] if "noise_op_variant" in nz else []),
            f"noise_cpu_s = {nz['cpu_s']:.1f}"]
    out += [f"{k[:-2]}_ps = {v * 1e12:.3f}" for k, v in ap.items() if k.startswith("aperture")]
    out += [f"aperture_monotonic = {ap['monotonic']:.0f}", f"aperture_cpu_s = {ap['cpu_s']:.1f}"]
    out += [f"votes_{k} = {v}" for k, v in vt.items() if isinstance(v, int) and not isinstance(v, bool)]
    out += [f"votes_offset_early_ps = {vt['offset_early_s'] * 1e12:.2f}",
            f"votes_offset_late_ps = {vt['offset_late_s'] * 1e12:.2f}",
            f"votes_up_means_late = {int(vt['up_means_late'])}", f"votes_cpu_s = {vt['cpu_s']:.1f}"]
    return out


def main(argv=None) -> int:
    """`python3 -m skacq.frontend --corner tt`: the four measurements at a corner, `name = number` lines."""
    import argparse
    import os
    import sys
    from concurrent.futures import ProcessPoolExecutor
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None, help="corner name (default: the one signoff set, else tt)")
    ap.add_argument("--folder", default=None, help="run folder (default $SIGNOFF_DIR or build/frontend/CORNER)")
    ap.add_argument("--jobs", type=int, default=2, help="measurements side by side (one process each)")
    a = ap.parse_args(argv)
    name = a.corner or spice.corner_name()
    folder = Path(a.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "frontend" / name)
    names = ("pulse", "noise", "aperture", "votes")
    try:
        with ProcessPoolExecutor(max_workers=max(1, a.jobs)) as ex:
            futs = {n: ex.submit(_job, n, a.corner, str(folder)) for n in names}
            res = {n: f.result() for n, f in futs.items()}
    except (spice.SpiceError, FrontEndError, measure.MeasureError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    print(f"# skacq front end and samplers at {name}, runs in {folder}")
    for line in report_lines(res["pulse"], res["noise"], res["aperture"], res["votes"]):
        print(line)
    print(f"frontend_cpu_s = {sum(r['cpu_s'] for r in res.values()):.1f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
