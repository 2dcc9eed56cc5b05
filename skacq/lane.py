"""The lane bench: PRBS7 from the bench transmitter, through the channel, into the whole transistor slice.

`python3 -m skacq.lane` at the corner that $SIGNOFF_CORNER names (tt when unset), in $SIGNOFF_DIR
(build/lane/CORNER when unset). Steps, each a simulation of its own at that corner:

1. Clock: a brief search of the ring's two bands and DAC codes, on the clock path alone
   (bias_gen, idac, ring, four clk_buf), for the band and code nearest 4 GHz
   (skacq.ring.find_code). The logic that finds the code on the model comes later.
2. Phase: a short run of the clock path at that code gives the frequency f_ck and the phase of
   the rising edges of cki; a short run of the front end (transmitter, channel, rx_term, bias_gen,
   ctle, with the four samplers and the limiter as its load) gives the delay from a transmitter
   transition to the slicer-input crossing. The transmitter is then delayed so that the centre of
   the data eye at the slicer input meets the rising edges of cki and ckib, at the middle of the
   compared window (the clock runs open-loop at f_ck, so the phase drifts by
   (2 f_ck - 8 GHz) / 8 GHz UI per bit; the middle halves the worst drift).
3. Lane: the whole deck, rx_slice driven through the channel by the transmitter at exactly
   8 Gb/s. Every bit of every 16-bit word read 50 ps before each rising edge of clk_word after
   the settling time is compared with the bits sent (skacq.checker).

Prints, in the units of the specification:
  bit_errors, bits_compared          the PRBS check of the 16-bit words
  eye_height_mv, eye_width_ui        at the slicer input (CTLE output, differential), over the
                                     compared window (skacq.eye, interpolated crossings)
  latency_ui                         the centre of a word's first bit (data0, the one that waits
                                     longest) at padp/padn to the clk_word edge that presents it
  energy_pj_per_bit                  all supply current of the slice over the compared bits,
                                     times vdd, divided by the bits
and diagnostics (band, code, f_ck_ghz, tx_delay_ps, sample_phase_ui, cpu_s_per_bit).
Exits non-zero when a simulation fails or a measure finds nothing. Phase tracking and training
are not in this run: they belong to the link model.
"""
from __future__ import annotations

import argparse
import os
import resource
import sys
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
WORDS = 17
"""Words compared in the lane run: 17 x 16 = 272 bits, at least the 254 of the specification."""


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
    """The one reference current: 20 uA pushed into iref from a source with 1 Mohm of output resistance."""
    return "Iref 0 iref 20u\nRref iref 0 1meg\n"


LANE_VECTORS = ("v(xs.slp) v(xs.sln) v(padp) v(padn) v(xs.cki) v(clk_word) i(vdd) "
                + " ".join(f"v(data{i})" for i in range(16)))
"""What the lane run writes: slicer input, pads, cki, the word clock, supply current, the word."""
PHASE_VECTORS = "v(xs.cki) v(xs.ckib) v(xs.ckq) v(xs.ckqb)"
PHASE_STOP = 5e-9
"""Length of the phase run, s: the ring settles by ~1.5 ns, and the data reach the slicer input
only after the channel's delay (about 4.4 ns), so the clock of this run is that of the lane run."""


def lane_deck(band: int, code: int, bits: np.ndarray, delay: float, t_stop: float,
              corner: str | None, wave: str, vectors: str = LANE_VECTORS) -> str:
    """The whole transistor deck: transmitter, channel, rx_slice, supply, controls."""
    out = [f"skacq lane at {corner or spice.corner_name()}", spice.header(corner), spice.netlist_lines(),
           spice.levels(), f".include {ROOT / 'benches' / 'channel_line.sp'}",
           "Vdd vdd 0 {vdd}", reference_current(), controls(band, code),
           tx.netlist(bits, delay), "Xch tp tn padp padn host_channel",
           f"Xs padp padn iref {_bus('code', 8)} band fd_en {_bus('data')} {_bus('up')} {_bus('dn')}"
           " fd_up fd_dn clk_word vdd 0 rx_slice",
           ring.START_IC.replace("v(p2", "v(xs.p2").format(hi=f"{spice.corner_vdd(corner) - 0.05:.3f}",
                                                            lo=f"{spice.corner_vdd(corner) - 0.25:.3f}"),
           f".tran 0.5p {t_stop:.4g} 0 1p",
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


def main(argv=None) -> int:
    p = argparse.ArgumentParser(description="the lane bench: PRBS7 through the channel into the transistor slice")
    p.add_argument("--words", type=int, default=WORDS, help="16-bit words compared in the lane run")
    p.add_argument("--plot", type=Path, help="write the slicer-input eye to this PNG")
    a = p.parse_args(argv)
    corner = None if os.environ.get("SIGNOFF_HEADER") else spice.corner_name()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "lane" / spice.corner_name())
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.corner_vdd()
    try:
        band, code, f_found = ring.find_code(corner, 4e9, folder / "ring")
        d_slicer, d_pad = data_path_delay(folder / "front_end", corner)
        t_first = max(SETTLE, 0.5e-9 + d_slicer + PIPELINE)  # first compared word's edge
        t_stop = t_first + (a.words + 0.5) * 16 * UI
        sent = prbs.prbs7(int(t_stop / UI) + 16)
        ph = folder / "phase"
        spice.run(lane_deck(band, code, sent, 0.5e-9, PHASE_STOP, corner, "phase.txt", PHASE_VECTORS), ph, "phase")
        w = {k.replace("xs.", ""): v for k, v in spice.read_wrdata(ph / "phase.txt").items()}
        ck = ring.measure_clock(w, vdd=vdd, t_settle_s=2e-9)
        f_ck, edges = ck["f_hz"], ck["rise_s"]
        t_mid = 0.5 * (t_first - 16 * UI + t_stop)
        delay = align(edges, f_ck, d_slicer, t_mid)
        wave = folder / "lane.txt"
        cpu0 = _child_cpu()
        spice.run(lane_deck(band, code, sent, delay, t_stop, corner, wave.name), folder, "lane")
        lane_cpu = _child_cpu() - cpu0
        w = spice.read_wrdata(wave)
        t = w["time"]
        words, word_edges = measure.words_from_waveforms(
            t, [w[f"v(data{i})"] for i in range(16)], w["v(clk_word)"], vdd, T_READ, t_start=t_first - 1e-9)
        skip = int(np.searchsorted(word_edges, t_first - 16 * UI))
        res = checker.check(words, sent, skip_words=skip)
        kept = word_edges[skip:]
        t_w0, t_w1 = kept[0] - 16 * UI, kept[-1]  # the compared window
        v_sl = w["v(xs.slp)"] - w["v(xs.sln)"]
        e = eye.eye(t, v_sl, UI, t_w0, t_w1)
        t_bit0_pad = delay + 0.5 * UI + d_pad  # centre of sent bit 0 at the pads
        k0 = measure.causal_position(res.equivalent_positions, skip, word_edges, t_bit0_pad, UI)
        lat = measure.latency_ui(t_bit0_pad + k0 * UI, measure.present_edge(k0, skip, word_edges, k0), UI)
        # ngspice's i(vdd) is the current into the source's + node: negative while it delivers power.
        energy = measure.energy_pj_per_bit(t, -w["i(vdd)"], vdd, t_w0, t_w1, res.bits_compared)
        ck_lane = measure.crossings(t, w["v(xs.cki)"] - vdd / 2, 0.0, t_start=t_w0, rising=True)
        phase = measure.sample_phase_ui(ck_lane, delay + d_slicer, UI)
    except (spice.SpiceError, checker.CheckError, measure.MeasureError, eye.EyeError, RuntimeError,
            OSError, KeyError, ValueError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    print(f"band = {band}")
    print(f"code = {code}")
    print(f"f_ck_ghz = {f_ck / 1e9:.5f}")
    print(f"tx_delay_ps = {delay * 1e12:.2f}")
    print(f"sample_phase_ui = {phase:.3f}")
    print(f"bit_errors = {res.bit_errors}")
    print(f"bits_compared = {res.bits_compared}")
    print(f"eye_height_mv = {e.height_v * 1e3:.1f}")
    print(f"eye_width_ui = {e.width_ui:.3f}")
    print(f"latency_ui = {lat:.2f}")
    print(f"energy_pj_per_bit = {energy:.3f}")
    print(f"bits_simulated = {t_stop / UI:.0f}")
    print(f"lane_cpu_s_per_bit = {lane_cpu / (t_stop / UI):.2f}")
    print(f"bench_cpu_s = {_child_cpu():.0f}")
    if a.plot:
        from .plot_eye import plot_eye
        plot_eye(t, v_sl, UI, t_w0, t_w1, e, a.plot,
                 f"slicer-input eye, transistors, {spice.corner_name()}, {res.bits_compared} bits")
    return 0


if __name__ == "__main__":
    sys.exit(main())
