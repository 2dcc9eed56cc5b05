"""The lane bench: PRBS7 from the bench transmitter, through the channel, into the whole transistor slice.

`python3 -m skacq.lane` at the corner that $SIGNOFF_CORNER names (tt when unset), in $SIGNOFF_DIR
(build/lane/CORNER when unset). The lane itself is run_lane(band, code, corner, folder): it takes
the band and DAC code as given. Until the logic gives them from the link model, main() finds them
first, each step a simulation of its own at that corner:

1. Clock: a short search of the ring's two bands and DAC codes, on the clock path alone
   (bias_gen, idac, ring, four clk_buf with bench loads), for the band and code nearest 4 GHz
   (skacq.ring.find_code), side by side with a short run of the front end (transmitter, channel,
   rx_term, bias_gen, ctle, with the four samplers and the limiter as its load), which gives the
   delays from the transmitter to the slicer input and to the pads (data_path_delay).
2. Trim: the operating point of the slice without its clocked logic gives the start state of
   every lane deck (start_state: the whole slice's operating point does not converge). Phase
   runs of the whole lane deck, 4 ns each, measure the clock in the slice itself and trim the
   code until it is within 0.15 % of 4 GHz (trim_clock).
Then run_lane, with that band and code:
3. Alignment: the transmitter is delayed so that the centre of the data eye at the slicer input
   meets the rising edges of cki and ckib at the middle of the compared window (the clock runs
   open-loop, so the phase drifts by (2 f_ck - 8 GHz) / 8 GHz UI a bit; the middle halves the
   worst drift), from the cki edges of a phase run (the trim's last one, when main passes it).
   This stands in for the phase loop, which stays open in the transistor run.
4. Lane: the whole deck, rx_slice driven through the channel by the transmitter at exactly
   8 Gb/s, in SEGMENTS runs side by side from the same start state and clock, each sending PRBS7
   from its own place in the pattern. In each, every bit of every 16-bit word read 50 ps before
   each rising edge of clk_word after the settling time is compared with the bits it sent
   (skacq.checker); the counts are summed (lane_figures).

Start: every lane deck starts with `uic` from the operating point of the slice without its
clocked logic (the logic from 0 V). The channel's lossless T lines ignore `.ic` under `uic`; they
are started in their state by their own initial condition (the pads' level of that operating
point, host_channel's vicp and vicn), so that the pads and vcm hold from t = 0. No `.option
rshunt`: the deserialiser's outputs are static, and no operating point of the logic is solved.

Prints, in the units of the specification:
  bit_errors, bits_compared          the PRBS check of the 16-bit words, summed over the segments
  eye_height_mv, eye_width_ui        at the slicer input (CTLE output, differential), over the
                                     compared bits' own windows there (each segment from the start
                                     of its first compared bit to the end of its last), all segments
                                     together; the height classes each bit centre by the bit sent
                                     (skacq.eye, interpolated crossings)
  latency_ui                         from the centre of a word's first bit (data0, the one that
                                     waits longest) at padp/padn to the rising clk_word edge at
                                     which the logic reads that word (50 ps before that edge; the
                                     word was launched by the edge before it); the worst segment
  energy_pj_per_bit                  all supply current of the slice over the compared words'
                                     read window, times vdd, divided by the bits (all segments)
and diagnostics: band, code_search, code, f_ck_ghz (cki's frequency in the lane runs, over the
compared bits' windows), tx_delay_ps, sample_phase_ui (cki's rising edges within the bits at the
slicer input, 0.5 = centre), vcm_mv and vcm_span_mv (rx_term's vcm: mean and peak to peak over
the compared bits' windows), segments, bits_simulated, lane_cpu_s_per_bit, bench_cpu_s.
Exits non-zero when a simulation fails or a measure finds nothing. Phase tracking and training
are not in this run: they belong to the link model.
"""
from __future__ import annotations

import argparse
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib
import numpy as np

from . import ROOT, checker, eye, measure, prbs, ring, spice, tx
from .plot_eye import plot_eye_runs

matplotlib.use("Agg")  # imported here so that a missing plotting package fails before any run

UI = 125e-12
"""Bit time of the transmitter, s (exactly 8 Gb/s)."""
SETTLE = 6e-9
"""Least settling time, s: ring start-up (~1.5 ns) and the deserialiser's first words."""
PIPELINE = 5e-9
"""Time from the first bit at the slicer input to the first word that is compared, s: a bit
waits up to a word (2 ns) in the deserialiser and is presented a word later; the rest is margin."""
T_READ = 50e-12
"""A word is read this long before each rising edge of clk_word, s."""
MAX_DELAY = 6e-9
"""Longest delay from the transmitter to the slicer input that the delay searches consider, s."""
FRONT_END_SETTLE = 5.5e-9
"""Crossings of the front-end run before this time after the first bit are not used, s: the
channel delays the pattern by about 4.4 ns."""
F_TARGET = 4e9
"""Clock frequency for exactly 8 Gb/s at half rate, Hz."""
TRIM_TOL = 1.5e-3
"""Largest relative clock error that the lane accepts after the trim: over the 17 ns from the
aligned middle of a segment to its end, 0.15 % drifts the sampling phase by 0.2 UI."""
TRIMS = 3
"""Phase runs that the trim may take."""
SEGMENTS = 2
"""The compared words are split over this many lane runs side by side, each from the same start
state and clock, each sending PRBS7 from its own place in the pattern (segment_bits)."""
SEGMENT_OFFSET = 64
"""Segment s sends PRBS7 from bit 64 s: half the pattern's period (127) apart, so that the two
segments meet the clock's drift with other bits."""
MAX_STEP = "1.5p"
"""Largest time step of the lane's transients. 2 ps failed at ff ("Timestep too small" 0.39 ns
into the phase run, whatever the cells left out); 1.5 ps passed, at 1.3 times the cost of 2 ps
(1 ps costs 1.6 times 2 ps); doc/notes/lane-cost.md."""
FALLBACK_STEP = "1p"
"""A lane deck that still stops on "Timestep too small" is run once more at this step."""
WORDS = 16
"""Words asked for in all (16 x 16 = 256 bits, at least the 254 of the specification), 8 a
segment. Each segment compares every word presented from t_first - 2 ns to its end, which is one
word more: 9 words, 144 bits a segment, 288 in all."""


def _child_cpu() -> float:
    """CPU seconds (user + system) of the simulations this process has run and waited for."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def _bus(name: str, n: int = 16) -> str:
    return " ".join(f"{name}{i}" for i in range(n))


def controls(band: int, code: int) -> str:
    """Bench sources for the static control inputs: rail-to-rail levels through 1 kohm."""
    lines = []
    for i in range(8):
        lvl = "{vdd}" if (code >> i) & 1 else "0"
        lines.append(f"Vc{i} c{i}_s 0 {lvl}\nRc{i} c{i}_s code{i} 1k")
    lines.append(f"Vband band_s 0 {'{vdd}' if band else '0'}\nRband band_s band 1k")
    lines.append("Vfden fden_s 0 0\nRfden fden_s fd_en 1k")
    return "\n".join(lines) + "\n"


def reference_current() -> str:
    """The one reference current: 20 uA pushed into iref from vdd, with 1 Mohm of output resistance
    across the source, as the clock-path search has it (skacq.ring), so that both see one current."""
    return "\n".join(ring.reference_source("iref")) + "\n"


LANE_VECTORS = ("v(xs.slp) v(xs.sln) v(padp) v(padn) v(xs.vcm) v(xs.cki) v(clk_word) i(vdd) "
                + " ".join(f"v(data{i})" for i in range(16)))
"""What the lane run writes: slicer input, pads, vcm, cki, the word clock, supply current, the word."""
PHASE_VECTORS = "v(xs.cki) v(xs.ckib) v(xs.ckq) v(xs.ckqb)"
PHASE_STOP = 4e-9
"""Length of the phase run, s: the ring settles by ~1.5 ns, and the data reach the slicer input
only after the channel's delay (about 4.4 ns), so the clock of this run is that of the lane run."""


LOGIC_CELLS = ("bbpd", "deser", "fd_faster", "fd_slower", "fd_sw")
"""The slice's clocked logic: left out of the operating point, started from 0 V (start_state)."""
LINE_IC = "vicp={ch_vicp} vicn={ch_vicn}"
"""The channel's T lines start at the pads' level of the operating point (ch_vicp, ch_vicn: the
.param line of start_state): under `uic` a T line ignores .ic and would start at 0 V."""


def bias_slice() -> str:
    """rx_slice without its clocked logic, as the subcircuit rx_slice_bias, read from spice/rx_slice.sp.

    Every instance whose cell is in LOGIC_CELLS is dropped; the rest is the slice's own wiring.
    """
    lines = (ROOT / "spice" / "rx_slice.sp").read_text().splitlines()
    joined: list[str] = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    out, dropped = [], set()
    for line in joined:
        tok = line.split()
        if tok and tok[0][0] in "Xx" and tok[-1] in LOGIC_CELLS:
            dropped.add(tok[-1])
            continue
        if tok[:2] == [".subckt", "rx_slice"]:
            line = line.replace("rx_slice", "rx_slice_bias", 1)
        elif tok[:2] == [".ends", "rx_slice"]:
            line = ".ends rx_slice_bias"
        out.append(line)
    if dropped != set(LOGIC_CELLS):
        raise RuntimeError(f"rx_slice.sp: logic instances not found: {sorted(set(LOGIC_CELLS) - dropped)}")
    return "\n".join(out) + "\n"


def _bench(band: int, code: int, bits: np.ndarray, delay: float, corner: str | None, top: str,
           line_ic: bool = False) -> list[str]:
    """Sources, transmitter, channel and the slice instance (subcircuit top), shared by every lane deck.

    line_ic: start the channel's T lines at ch_vicp, ch_vicn (LINE_IC; a transient under `uic`)."""
    return ["Vdd vdd 0 {vdd}", reference_current(), controls(band, code),
            tx.netlist(bits, delay), "Xch tp tn padp padn host_channel" + (f" {LINE_IC}" if line_ic else ""),
            f"Xs padp padn iref {_bus('code', 8)} band fd_en {_bus('data')} {_bus('up')} {_bus('dn')}"
            f" fd_up fd_dn clk_word vdd 0 {top}"]


def _models(corner: str | None) -> list[str]:
    return [spice.header(corner), spice.netlist_lines(), spice.levels(),
            f".include {ROOT / 'benches' / 'channel_line.sp'}"]


_NODE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|-?nan)\s*$", re.M | re.I)


def start_state(band: int, code: int, corner: str | None, folder: Path) -> str:
    """The lane's start: .ic lines for every net of the slice's analog part, solved as one operating point.

    The operating point of the whole slice does not converge: with the bbpd and the deserialiser
    in, gmin and source stepping and ngspice's transient operating point all fail (every node
    NaN), with or without the clocks held at the rails, rshunt 1e7 or 1e8
    (doc/notes/lane-operating-point.md). So the analog part (rx_term, bias_gen, ctle, samplers,
    din_buf, idac, ring, clk_buf, with the transmitter at its mid level, the channel and the ring's
    start-up kick on stage 2) is solved alone, and the lane's transients start from that state
    with `uic`: the clocked logic starts from 0 V, as at power-on, and its first clock edges set
    it. Its first words are start states, which the settling time covers. The transmitter's EMF
    is 0 V at t = 0 whatever its delay, so one state serves every lane deck at a corner.

    The channel's T lines are not reached by .ic under `uic`: the returned text ends with the
    .param line of their initial state (line_ic), which the lane decks pass to host_channel.
    No `.option rshunt`: the analog part has no floating node.
    """
    vdd = spice.corner_vdd(corner)
    kick = ring.START_IC.replace("v(p2", "v(xs.p2").format(hi=f"{vdd - 0.05:.3f}", lo=f"{vdd - 0.25:.3f}")
    deck = [f"skacq lane operating point at {corner or spice.corner_name()}", *_models(corner), bias_slice(),
            *_bench(band, code, prbs.prbs7(16), 0.5e-9, corner, "rx_slice_bias"), kick,
            ".control", "op", "print all", "echo skacq_run_complete", ".endc", ".end", ""]
    log = spice.run("\n".join(deck), folder, "op")
    try:
        return ic_lines(log) + line_ic(log)
    except ValueError as err:
        raise spice.SpiceError(f"lane operating point, {folder / 'op.log'}: {err}") from err


def line_ic(log: str) -> str:
    """The .param line of the channel's initial state from an operating point's `print all`:
    ch_vicp = v(padp), ch_vicn = v(padn) (V). At the operating point no DC current flows in the
    channel (the transmitter's coupling capacitors and the loss sections' R-C arms block it), so
    every node of a leg, both ends of its T lines among them, sits at its pad's level.
    Raises ValueError when a pad is missing or NaN."""
    nodes = {n.lower(): v for n, v in _NODE.findall(log)}
    out = []
    for pad, name in (("padp", "ch_vicp"), ("padn", "ch_vicn")):
        v = nodes.get(pad)
        if v is None or v.lower().endswith("nan"):
            raise ValueError(f"{pad} is {'NaN' if v else 'missing'} in the operating point")
        out.append(f"{name}={float(v):.6g}")
    return ".param " + " ".join(out) + "\n"


def ic_lines(log: str) -> str:
    """.ic lines, eight nodes a line, from the `print all` of an operating point in an ngspice log.

    Every `name = value` line whose name is a node is taken: branch currents (name#branch) and the
    devices' internal nodes (n.DEVICE#..., which .ic can't reach) are left out. Raises ValueError
    when no node is found or any node is NaN (an operating point that failed).
    """
    nodes = [(n, v) for n, v in _NODE.findall(log) if "#" not in n and not n.startswith("n.")]
    if not nodes:
        raise ValueError("no node voltages in the log")
    bad = [n for n, v in nodes if v.lower().endswith("nan")]
    if bad:
        raise ValueError(f"no solution: {len(bad)} nodes are NaN ({', '.join(bad[:3])}, ...)")
    ics = [f"v({n})={float(v):.6g}" for n, v in nodes]
    return "".join(".ic " + " ".join(ics[i:i + 8]) + "\n" for i in range(0, len(ics), 8))


def run_lane_deck(folder: Path, name: str, **deck) -> str:
    """Run lane_deck(**deck) in folder; once more at FALLBACK_STEP if ngspice's step control gives up."""
    try:
        return spice.run(lane_deck(**deck), folder, name)
    except spice.SpiceError as err:
        if "Timestep too small" not in str(err):
            raise
        print(f"# {name}: timestep too small at {MAX_STEP}; run again at {FALLBACK_STEP}", file=sys.stderr)
        return spice.run(lane_deck(**deck, max_step=FALLBACK_STEP), folder, name)


def lane_deck(band: int, code: int, bits: np.ndarray, delay: float, t_stop: float,
              corner: str | None, wave: str, start: str, vectors: str = LANE_VECTORS,
              max_step: str = MAX_STEP) -> str:
    """The whole transistor deck: transmitter, channel, rx_slice, supply, controls, from start
    (start_state's .ic and .param lines), under `uic`."""
    out = [f"skacq lane at {corner or spice.corner_name()}", *_models(corner),
           *_bench(band, code, bits, delay, corner, "rx_slice", line_ic=True), start,
           f".tran 0.5p {t_stop:.4g} 0 {max_step} uic",
           ".control", "set wr_singlescale", "set wr_vecnames", "run",
           f"wrdata {wave} {vectors}",
           "echo skacq_run_complete", ".endc", ".end", ""]
    return "\n".join(out)


def front_end_deck(bits: np.ndarray, delay: float, t_stop: float, corner: str | None, wave: str) -> str:
    """The front end alone, for the data-path delay: tx, channel, rx_term, bias_gen, ctle and its load."""
    cells = ["rx_term", "bias_gen", "ctle", "sampler", "din_buf"]
    out = [f"skacq front end at {corner or spice.corner_name()}", spice.header(corner),
           spice.netlist_lines(cells), f".include {ROOT / 'benches' / 'channel_line.sp'}",
           "Vdd vdd 0 {vdd}", reference_current(), tx.netlist(bits, delay),
           "Xch tp tn padp padn host_channel",
           "Xterm padp padn vcm vdd 0 rx_term", "Xbias iref ib_ctle ib_lim ib_dac vdd 0 bias_gen",
           "Rdac ib_dac 0 15k", "Xctle padp padn slp sln ib_ctle vdd 0 ctle",
           *[f"Xs{k} slp sln 0 q{k} qb{k} vdd 0 sampler" for k in range(4)],
           "Xlim slp sln ib_lim din dinb vdd 0 din_buf",
           f".tran 0.5p {t_stop:.4g} 0 1p", ".control", "set wr_singlescale", "set wr_vecnames", "run",
           f"wrdata {wave} v(slp) v(sln) v(padp) v(padn)", "echo skacq_run_complete", ".endc", ".end", ""]
    return "\n".join(out)


def data_path_delay(folder: Path, corner: str | None) -> tuple[float, float]:
    """(d_slicer, d_pad_centre): delays from the transmitter to the slicer input and to the pads, s.

    d_slicer: from the slicer input's zero crossings, whose eye is open (measure.transition_delay:
    boundary to boundary, so bit k occupies [delay + k UI + d_slicer, delay + (k+1) UI + d_slicer)
    there). d_pad_centre: the channel closes the eye at the pads, so the main cursor of the
    pattern is taken (measure.cursor_delay: centre to centre, so bit k's centre is at the pads at
    delay + (k + 1/2) UI + d_pad_centre). Both from one run of the front end, 160 bits.
    """
    n = 160
    bits = prbs.prbs7(n)
    delay = 0.2e-9
    wave = folder / "front_end.txt"
    spice.run(front_end_deck(bits, delay, delay + n * UI, corner, wave.name), folder, "front_end")
    w = spice.read_wrdata(wave)
    t = w["time"]
    after = delay + FRONT_END_SETTLE
    slicer = measure.crossings(t, w["v(slp)"] - w["v(sln)"], 0.0, t_start=after)
    d_slicer = measure.transition_delay(bits, delay, UI, slicer, MAX_DELAY)
    d_pad_centre = measure.cursor_delay(t, w["v(padp)"] - w["v(padn)"], bits, delay, UI, after, MAX_DELAY)
    return d_slicer, d_pad_centre


def align(edges: np.ndarray, f_ck: float, d_slicer: float, t_mid: float) -> float:
    """Transmitter delay, s, that puts the slicer-input eye centre on a cki rising edge near t_mid.

    Bit k starts at delay + k UI and is at the slicer input from delay + k UI + d_slicer, so its
    centre is there at delay + (k + 1/2) UI + d_slicer; a cki rising edge nearest t_mid, extrapolated
    at f_ck from the measured edges, must meet it.
    """
    t_ck = edges[-1] + round((t_mid - edges[-1]) * f_ck) / f_ck
    return float((t_ck - 0.5 * UI - d_slicer) % UI + UI)


def trim_step(f_ck: float, slope: float, f_target: float = F_TARGET) -> int:
    """DAC code step that moves a ring at f_ck (Hz) to f_target, given its relative slope (1/LSB).

    The nearest whole step; at least one LSB towards f_target, so that a trim always moves.
    """
    if not (f_ck > 0 and slope > 0):
        raise ValueError(f"need a positive frequency and slope, got {f_ck!r} Hz and {slope!r} per LSB")
    err = f_ck / f_target - 1.0
    step = -round(err / slope)
    return step if step else (-1 if err > 0 else 1)


def trim_clock(band: int, code: int, slope: float, bits: np.ndarray, corner: str | None,
               folder: Path) -> tuple[int, str, float, np.ndarray]:
    """Trim the DAC code on the lane deck's own clock; return (code, start, f_ck, cki rising edges).

    The clock-path search (ring.find_code) runs the ring with bench loads; in the whole slice its
    frequency comes out up to about 2 % away (doc/notes/lane-clock-trim.md), while the open-loop
    lane can afford only about 0.15 %: an error e drifts the sampling phase by 2 e UI a bit. So
    each phase run (the lane deck to PHASE_STOP, from start_state) measures f_ck, and the code
    steps by trim_step until |f_ck / F_TARGET - 1| <= TRIM_TOL, in at most TRIMS runs.
    """
    vdd = spice.corner_vdd(corner)
    for _ in range(TRIMS):
        start = start_state(band, code, corner, folder / f"op_c{code}")
        ph = folder / f"phase_c{code}"
        run_lane_deck(ph, "phase", band=band, code=code, bits=bits, delay=0.5e-9, t_stop=PHASE_STOP,
                      corner=corner, wave="phase.txt", start=start, vectors=PHASE_VECTORS)
        w = {k.replace("xs.", ""): v for k, v in spice.read_wrdata(ph / "phase.txt").items()}
        ck = ring.measure_clock(w, vdd=vdd, t_settle_s=2e-9)
        if abs(ck["f_hz"] / F_TARGET - 1) <= TRIM_TOL:
            return code, start, ck["f_hz"], ck["rise_s"]
        code = min(max(code + trim_step(ck["f_hz"], slope), 0), 2 ** ring.BITS - 1)
    raise RuntimeError(f"clock not within {TRIM_TOL:.2%} of {F_TARGET / 1e9:g} GHz after {TRIMS} phase runs "
                       f"(last {ck['f_hz'] / 1e9:.5f} GHz)")


def segment_bits(segment: int, n: int) -> np.ndarray:
    """The n bits that segment sends: PRBS7 from bit SEGMENT_OFFSET * segment of the pattern."""
    return prbs.prbs7(n + SEGMENT_OFFSET * segment)[SEGMENT_OFFSET * segment:]


def _segment_figures(sent: np.ndarray, w: dict, delay: float, d_slicer: float, d_pad_centre: float,
                     vdd: float, t_first: float) -> dict:
    """The figures of one lane run (lane_figures), from its waveforms w (read_wrdata's dict)."""
    t = w["time"]
    words, word_edges = measure.words_from_waveforms(
        t, [w[f"v(data{i})"] for i in range(16)], w["v(clk_word)"], vdd, T_READ, t_start=t_first - 1e-9)
    skip = int(np.searchsorted(word_edges, t_first - 16 * UI))
    res = checker.check(words, sent, skip_words=skip)
    kept = word_edges[skip:]
    t_r0, t_r1 = kept[0] - 16 * UI, kept[-1]          # the compared words' read window
    t_bit0_pad = delay + 0.5 * UI + d_pad_centre       # centre of sent bit 0 at the pads
    p = measure.causal_position(res.equivalent_positions, skip, word_edges, t_bit0_pad, UI)
    n = res.bits_compared
    lat = measure.latency_ui(t_bit0_pad + p * UI, measure.present_edge(p, skip, word_edges, p), UI)
    # the compared bits' own window at the slicer input: bit p starts there at t_b0
    t_b0 = delay + d_slicer + p * UI
    t_b1 = t_b0 + n * UI
    if t_b1 > t[-1]:
        raise measure.MeasureError(f"the compared bits pass the slicer until {t_b1:.6g} s, after the run's "
                                   f"end {t[-1]:.6g} s")
    window = eye.Window(t, w["v(xs.slp)"] - w["v(xs.sln)"], t_b0, t_b1, np.asarray(sent[p:p + n]), t_b0)
    ck = measure.crossings(t, w["v(xs.cki)"], vdd / 2, t_start=t_b0, t_stop=t_b1, rising=True)
    vcm = w["v(xs.vcm)"][(t >= t_b0) & (t <= t_b1)]
    if vcm.size < 2:
        raise measure.MeasureError("no vcm points in the compared bits' window")
    # ngspice's i(vdd) is the current into the source's + node: negative while it delivers power.
    e = measure.energy_pj_per_bit(t, -w["i(vdd)"], vdd, t_r0, t_r1, n)
    return {"bit_errors": res.bit_errors, "bits_compared": n, "latency_ui": lat, "window": window,
            "cki_edges": ck, "f_ck_hz": measure.frequency_hz(ck), "energy_pj": e * n,
            "vcm_mean_v": float(np.mean(vcm)), "vcm_span_v": float(np.ptp(vcm)), "position": p}


def lane_figures(runs, delay: float, d_slicer: float, d_pad_centre: float, vdd: float,
                 t_first: float) -> dict:
    """The lane's figures from its runs: runs = [(sent bits, waveforms), ...], one a segment.

    waveforms: read_wrdata's dict of a lane deck (LANE_VECTORS). delay: the transmitter's delay
    (s): sent bit k starts at the EMF at delay + k UI. d_slicer, d_pad_centre: data_path_delay's
    (s). vdd (V). t_first (s): the words presented by clk_word edges from t_first - 2 ns on are
    compared. For each segment: the words read 50 ps before each rising clk_word edge, the
    checker's alignment and count; latency from the centre of data0 of the first compared word at
    the pads (delay + (p + 1/2) UI + d_pad_centre, p the causal position) to the clk_word edge
    at which that word is read; the eye window of the compared bits at the slicer input, from
    delay + d_slicer + p UI for as many UI as bits compared, labelled by the bits sent; cki's
    rising edges and vcm over that window; the supply energy over the compared words' read window.
    Returns: bit_errors, bits_compared (sums), eye (EyeResult), eye_height_mv, eye_width_ui,
    latency_ui (the worst segment), energy_pj_per_bit (over all compared bits), f_ck_hz (the
    segments' mean), sample_phase_ui (all segments' edges), vcm_mv (mean), vcm_span_mv (the worst
    segment), windows (the eye's eye.Window of each segment, for the model's eye over the same
    bits). Raises checker.CheckError, measure.MeasureError or eye.EyeError when a figure can't be made.
    """
    if not runs:
        raise measure.MeasureError("no lane run to measure")
    segs = [_segment_figures(np.asarray(sent), w, delay, d_slicer, d_pad_centre, vdd, t_first)
            for sent, w in runs]
    windows = [g["window"] for g in segs]
    e = eye.eye_of_runs(windows, UI)
    compared = sum(g["bits_compared"] for g in segs)
    return {
        "bit_errors": sum(g["bit_errors"] for g in segs),
        "bits_compared": compared,
        "eye": e,
        "eye_height_mv": e.height_v * 1e3,
        "eye_width_ui": e.width_ui,
        "latency_ui": max(g["latency_ui"] for g in segs),
        "energy_pj_per_bit": sum(g["energy_pj"] for g in segs) / compared,
        "f_ck_hz": float(np.mean([g["f_ck_hz"] for g in segs])),
        "sample_phase_ui": measure.sample_phase_ui(np.concatenate([g["cki_edges"] for g in segs]),
                                                   delay + d_slicer, UI),
        "vcm_mv": 1e3 * float(np.mean([g["vcm_mean_v"] for g in segs])),
        "vcm_span_mv": 1e3 * max(g["vcm_span_v"] for g in segs),
        "windows": windows,
    }


def run_lane(band: int, code: int, corner: str | None, folder: Path, *, words: int = WORDS,
             delays: tuple[float, float] | None = None, start: str | None = None,
             phase: tuple[float, np.ndarray] | None = None) -> dict:
    """The lane at a given band and DAC code: alignment, SEGMENTS lane runs, their figures.

    band (0 or 1) and code (0..255): the static control inputs, as given (by the logic on the
    link model, or by main's search and trim). corner: a corner name, or None for the one signoff
    set. folder: where every simulation of the lane runs, each in its own subfolder. words: 16-bit
    words asked for in all. The rest is what this lane would otherwise simulate itself, passed
    when the caller has just made it at the same corner and code: delays (data_path_delay),
    start (start_state) and phase (f_ck in Hz and cki's rising edges in s, of a phase run from
    that start). Returns lane_figures' dict plus band, code, tx_delay_s, f_phase_hz (the phase
    run's clock, which sets the alignment only), segments, bits_simulated and lane_cpu_s (the
    CPU seconds of the lane runs). f_ck_hz is the lane runs' own clock.
    """
    folder = Path(folder)
    vdd = spice.corner_vdd(corner)
    if delays is None:
        delays = data_path_delay(folder / "front_end", corner)
    d_slicer, d_pad_centre = delays
    # Settling: words presented by clk_word edges from t_first - 2 ns on are compared.
    t_first = max(SETTLE, 0.5e-9 + d_slicer + PIPELINE)
    per = -(-words // SEGMENTS)  # words a segment compares
    t_stop = t_first + (per + 0.5) * 16 * UI
    n_bits = int(t_stop / UI) + 16
    if start is None:
        start = start_state(band, code, corner, folder / "op")
    if phase is None:
        ph = folder / "phase"
        run_lane_deck(ph, "phase", band=band, code=code, bits=segment_bits(0, n_bits), delay=0.5e-9,
                      t_stop=PHASE_STOP, corner=corner, wave="phase.txt", start=start, vectors=PHASE_VECTORS)
        w = {k.replace("xs.", ""): v for k, v in spice.read_wrdata(ph / "phase.txt").items()}
        ck = ring.measure_clock(w, vdd=vdd, t_settle_s=2e-9)
        phase = (ck["f_hz"], ck["rise_s"])
    f_phase, edges = phase
    t_mid = 0.5 * (t_first - 16 * UI + t_stop)
    delay = align(np.asarray(edges), f_phase, d_slicer, t_mid)

    def lane_run(seg: int):
        sent = segment_bits(seg, n_bits)
        sub = folder / f"segment{seg}"
        run_lane_deck(sub, "lane", band=band, code=code, bits=sent, delay=delay, t_stop=t_stop,
                      corner=corner, wave="lane.txt", start=start)
        return sent, spice.read_wrdata(sub / "lane.txt")

    cpu0 = _child_cpu()
    with ThreadPoolExecutor(SEGMENTS) as pool:
        runs = list(pool.map(lane_run, range(SEGMENTS)))
    lane_cpu = _child_cpu() - cpu0
    fig = lane_figures(runs, delay, d_slicer, d_pad_centre, vdd, t_first)
    fig.update(band=band, code=code, tx_delay_s=delay, f_phase_hz=f_phase, segments=SEGMENTS,
               bits_simulated=SEGMENTS * t_stop / UI, lane_cpu_s=lane_cpu)
    return fig


def main(argv=None) -> int:
    p = argparse.ArgumentParser(description="the lane bench: PRBS7 through the channel into the transistor slice")
    p.add_argument("--words", type=int, default=WORDS, help="16-bit words compared in all, over the segments")
    p.add_argument("--plot", type=Path, help="also write the slicer-input eye to this PNG (it always goes to eye.png in the run's folder)")
    a = p.parse_args(argv)
    corner = None if os.environ.get("SIGNOFF_HEADER") else spice.corner_name()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "lane" / spice.corner_name())
    folder.mkdir(parents=True, exist_ok=True)
    try:
        # The clock search and the front-end run are independent: each its own folder and thread.
        seen: dict = {}
        with ThreadPoolExecutor(2) as pool:
            found = pool.submit(ring.find_code, corner, F_TARGET, folder / "ring", seen=seen)
            delays = pool.submit(data_path_delay, folder / "front_end", corner)
            band, code0, f_found = found.result()
            d_slicer, d_pad_centre = delays.result()
        slope = ring.relative_slope(seen, band, code0)
        t_first = max(SETTLE, 0.5e-9 + d_slicer + PIPELINE)
        n_bits = int((t_first + (-(-a.words // SEGMENTS) + 0.5) * 16 * UI) / UI) + 16
        code, start, f_trim, edges = trim_clock(band, code0, slope, segment_bits(0, n_bits), corner, folder / "trim")
        fig = run_lane(band, code, corner, folder, words=a.words, delays=(d_slicer, d_pad_centre), start=start,
                       phase=(f_trim, edges))
    except (spice.SpiceError, checker.CheckError, measure.MeasureError, eye.EyeError, RuntimeError,
            OSError, KeyError, ValueError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    print(f"band = {band}")
    print(f"code_search = {code0}")
    print(f"code = {code}")
    print(f"f_ck_ghz = {fig['f_ck_hz'] / 1e9:.5f}")
    print(f"f_trim_ghz = {f_trim / 1e9:.5f}")
    print(f"tx_delay_ps = {fig['tx_delay_s'] * 1e12:.2f}")
    print(f"sample_phase_ui = {fig['sample_phase_ui']:.3f}")
    print(f"bit_errors = {fig['bit_errors']}")
    print(f"bits_compared = {fig['bits_compared']}")
    print(f"eye_height_mv = {fig['eye_height_mv']:.1f}")
    print(f"eye_width_ui = {fig['eye_width_ui']:.3f}")
    print(f"latency_ui = {fig['latency_ui']:.2f}")
    print(f"energy_pj_per_bit = {fig['energy_pj_per_bit']:.3f}")
    print(f"vcm_mv = {fig['vcm_mv']:.2f}")
    print(f"vcm_span_mv = {fig['vcm_span_mv']:.3f}")
    print(f"segments = {fig['segments']}")
    print(f"bits_simulated = {fig['bits_simulated']:.0f}")
    print(f"lane_cpu_s_per_bit = {fig['lane_cpu_s'] / fig['bits_simulated']:.2f}")
    print(f"bench_cpu_s = {_child_cpu():.0f}")
    try:
        for png in [folder / "eye.png"] + ([a.plot] if a.plot else []):
            plot_eye_runs(fig["windows"], UI, fig["eye"], png, f"slicer-input eye, transistors, "
                          f"{spice.corner_name()}, {fig['bits_compared']} bits, {fig['segments']} lane runs")
    except (OSError, ValueError) as err:
        print(f"error: eye plot: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
