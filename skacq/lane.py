"""The lane bench: PRBS7 from the bench transmitter, through the channel, into the whole transistor slice.

`python3 -m skacq.lane` at the corner that $SIGNOFF_CORNER names (tt when unset), in $SIGNOFF_DIR
(build/lane/CORNER when unset). Steps, each a simulation of its own at that corner:

1. Clock: a short search of the ring's two bands and DAC codes, on the clock path alone
   (bias_gen, idac, ring, four clk_buf with bench loads), for the band and code nearest 4 GHz
   (skacq.ring.find_code), side by side with a short run of the front end (transmitter, channel,
   rx_term, bias_gen, ctle, with the four samplers and the limiter as its load), which gives the
   delay from a transmitter transition to the slicer-input crossing. The logic that finds the
   code on the model comes later.
2. Start and trim: the operating point of the slice without its clocked logic gives the start
   state of every lane deck (start_state: the whole slice's operating point does not converge).
   Phase runs of the whole lane deck, 4 ns each, measure the clock in the slice itself and trim
   the code until it is within 0.15 % of 4 GHz (trim_clock); the last one gives the phase of
   cki's rising edges. The transmitter is then delayed so that the centre of the data eye at the
   slicer input meets the rising edges of cki and ckib at the middle of the compared window (the
   clock runs open-loop, so the phase drifts by (2 f_ck - 8 GHz) / 8 GHz UI a bit; the middle
   halves the worst drift).
3. Lane: the whole deck, rx_slice driven through the channel by the transmitter at exactly
   8 Gb/s, in SEGMENTS runs side by side from the same start state and clock, each sending PRBS7
   from its own place in the pattern. In each, every bit of every 16-bit word read 50 ps before
   each rising edge of clk_word after the settling time is compared with the bits it sent
   (skacq.checker); the counts are summed.

Prints, in the units of the specification:
  bit_errors, bits_compared          the PRBS check of the 16-bit words, summed over the segments
  eye_height_mv, eye_width_ui        at the slicer input (CTLE output, differential), over the
                                     compared windows of all segments together (skacq.eye,
                                     interpolated crossings)
  latency_ui                         the centre of a word's first bit (data0, the one that waits
                                     longest) at padp/padn to the clk_word edge that presents it
  energy_pj_per_bit                  all supply current of the slice over the compared bits,
                                     times vdd, divided by the bits (all segments)
and diagnostics (band, code_search, code, f_ck_ghz, tx_delay_ps, sample_phase_ui, segments,
bits_simulated, lane_cpu_s_per_bit, bench_cpu_s).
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

import numpy as np

from . import ROOT, checker, eye, measure, prbs, ring, spice, tx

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


LANE_VECTORS = ("v(xs.slp) v(xs.sln) v(padp) v(padn) v(xs.cki) v(clk_word) i(vdd) "
                + " ".join(f"v(data{i})" for i in range(16)))
"""What the lane run writes: slicer input, pads, cki, the word clock, supply current, the word."""
PHASE_VECTORS = "v(xs.cki) v(xs.ckib) v(xs.ckq) v(xs.ckqb)"
PHASE_STOP = 4e-9
"""Length of the phase run, s: the ring settles by ~1.5 ns, and the data reach the slicer input
only after the channel's delay (about 4.4 ns), so the clock of this run is that of the lane run."""


LOGIC_CELLS = ("bbpd", "deser", "fd_faster", "fd_slower", "fd_sw")
"""The slice's clocked logic: left out of the operating point, started from 0 V (start_state)."""
RSHUNT = ".option rshunt=1e8"
"""100 Mohm from every node to ground: holds the dynamic nodes of bbpd and deser in the
transient as in their block benches (doc/notes/datapath-operating-point.md)."""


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


def _bench(band: int, code: int, bits: np.ndarray, delay: float, corner: str | None, top: str) -> list[str]:
    """Sources, transmitter, channel and the slice instance (subcircuit top), shared by every lane deck."""
    return ["Vdd vdd 0 {vdd}", reference_current(), controls(band, code),
            tx.netlist(bits, delay), "Xch tp tn padp padn host_channel",
            f"Xs padp padn iref {_bus('code', 8)} band fd_en {_bus('data')} {_bus('up')} {_bus('dn')}"
            f" fd_up fd_dn clk_word vdd 0 {top}", RSHUNT]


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
    """
    vdd = spice.corner_vdd(corner)
    kick = ring.START_IC.replace("v(p2", "v(xs.p2").format(hi=f"{vdd - 0.05:.3f}", lo=f"{vdd - 0.25:.3f}")
    deck = [f"skacq lane operating point at {corner or spice.corner_name()}", *_models(corner), bias_slice(),
            *_bench(band, code, prbs.prbs7(16), 0.5e-9, corner, "rx_slice_bias"), kick,
            ".control", "op", "print all", "echo skacq_run_complete", ".endc", ".end", ""]
    log = spice.run("\n".join(deck), folder, "op")
    try:
        return ic_lines(log)
    except ValueError as err:
        raise spice.SpiceError(f"lane operating point, {folder / 'op.log'}: {err}") from err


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
    """The whole transistor deck: transmitter, channel, rx_slice, supply, controls, from start (start_state)."""
    out = [f"skacq lane at {corner or spice.corner_name()}", *_models(corner),
           *_bench(band, code, bits, delay, corner, "rx_slice"), start,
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
    """Delays from the transmitter to the slicer input and to the pads, s.

    To the slicer input: from its zero crossings, whose eye is open (measure.transition_delay:
    the boundary between two bits, so a bit's centre is half a UI later). To the pads: the
    channel closes the eye there, so the main cursor of the pattern is taken (measure.cursor_delay:
    where a bit's centre is). Both from one run of the front end, 160 bits.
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
    return d_slicer, d_pad_centre - 0.5 * UI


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


def main(argv=None) -> int:
    p = argparse.ArgumentParser(description="the lane bench: PRBS7 through the channel into the transistor slice")
    p.add_argument("--words", type=int, default=WORDS, help="16-bit words compared in all, over the segments")
    p.add_argument("--plot", type=Path, help="also write the slicer-input eye to this PNG (it always goes to eye.png in the run's folder)")
    a = p.parse_args(argv)
    corner = None if os.environ.get("SIGNOFF_HEADER") else spice.corner_name()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "lane" / spice.corner_name())
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.corner_vdd()
    try:
        # The clock search and the front-end run are independent: each its own folder and thread.
        seen: dict = {}
        with ThreadPoolExecutor(2) as pool:
            found = pool.submit(ring.find_code, corner, F_TARGET, folder / "ring", seen=seen)
            delays = pool.submit(data_path_delay, folder / "front_end", corner)
            band, code0, f_found = found.result()
            d_slicer, d_pad = delays.result()
        slope = ring.relative_slope(seen, band, code0)
        # Settling: words presented by clk_word edges from t_first - 2 ns on are compared.
        t_first = max(SETTLE, 0.5e-9 + d_slicer + PIPELINE)
        per = -(-a.words // SEGMENTS)  # words a segment compares
        t_stop = t_first + (per + 0.5) * 16 * UI
        n_bits = int(t_stop / UI) + 16
        code, start, f_ck, edges = trim_clock(band, code0, slope, segment_bits(0, n_bits), corner, folder / "trim")
        t_mid = 0.5 * (t_first - 16 * UI + t_stop)
        delay = align(edges, f_ck, d_slicer, t_mid)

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
        errors = compared = 0
        energy_pj = 0.0
        windows = []
        for seg, (sent, w) in enumerate(runs):
            t = w["time"]
            words, word_edges = measure.words_from_waveforms(
                t, [w[f"v(data{i})"] for i in range(16)], w["v(clk_word)"], vdd, T_READ, t_start=t_first - 1e-9)
            skip = int(np.searchsorted(word_edges, t_first - 16 * UI))
            res = checker.check(words, sent, skip_words=skip)
            errors += res.bit_errors
            compared += res.bits_compared
            kept = word_edges[skip:]
            t_w0, t_w1 = kept[0] - 16 * UI, kept[-1]  # the compared window
            windows.append((t, w["v(xs.slp)"] - w["v(xs.sln)"], t_w0, t_w1))
            # ngspice's i(vdd) is the current into the source's + node: negative while it delivers power.
            energy_pj += res.bits_compared * measure.energy_pj_per_bit(
                t, -w["i(vdd)"], vdd, t_w0, t_w1, res.bits_compared)
            if seg == 0:
                t_bit0_pad = delay + 0.5 * UI + d_pad  # centre of sent bit 0 at the pads
                k0 = measure.causal_position(res.equivalent_positions, skip, word_edges, t_bit0_pad, UI)
                lat = measure.latency_ui(t_bit0_pad + k0 * UI, measure.present_edge(k0, skip, word_edges, k0), UI)
                ck_lane = measure.crossings(t, w["v(xs.cki)"] - vdd / 2, 0.0, t_start=t_w0, rising=True)
                phase = measure.sample_phase_ui(ck_lane, delay + d_slicer, UI)
        e = eye.eye_of_runs(windows, UI)
        energy = energy_pj / compared
    except (spice.SpiceError, checker.CheckError, measure.MeasureError, eye.EyeError, RuntimeError,
            OSError, KeyError, ValueError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    simulated = SEGMENTS * t_stop / UI
    print(f"band = {band}")
    print(f"code_search = {code0}")
    print(f"code = {code}")
    print(f"f_ck_ghz = {f_ck / 1e9:.5f}")
    print(f"tx_delay_ps = {delay * 1e12:.2f}")
    print(f"sample_phase_ui = {phase:.3f}")
    print(f"bit_errors = {errors}")
    print(f"bits_compared = {compared}")
    print(f"eye_height_mv = {e.height_v * 1e3:.1f}")
    print(f"eye_width_ui = {e.width_ui:.3f}")
    print(f"latency_ui = {lat:.2f}")
    print(f"energy_pj_per_bit = {energy:.3f}")
    print(f"segments = {SEGMENTS}")
    print(f"bits_simulated = {simulated:.0f}")
    print(f"lane_cpu_s_per_bit = {lane_cpu / simulated:.2f}")
    print(f"bench_cpu_s = {_child_cpu():.0f}")
    from .plot_eye import plot_eye_runs
    for png in [folder / "eye.png"] + ([a.plot] if a.plot else []):
        plot_eye_runs(windows, UI, e, png, f"slicer-input eye, transistors, {spice.corner_name()}, "
                      f"{compared} bits, {SEGMENTS} lane runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
