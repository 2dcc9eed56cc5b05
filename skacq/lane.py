"""The lane and model benches: one script, two command benches, both on every leaf cell.

`python3 -m skacq.lane --bench lane` (the default) and `python3 -m skacq.lane --bench model`, at
the corner that signoff set ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_CORNER; tt by hand), in
$SIGNOFF_DIR (build/lane/CORNER or build/model/CORNER by hand). Both start with the block
measurements of the corner (skacq.blocks.measure: the front end's pulse response, noise and
aperture, the votes' sign, the frequency detector's windows and capture, the ring's f(band, code)
on the slice's own clock), made here, and fit the link model (skacq.link) with them. The model
bench also measures the slicer-input pulse at each rate of its continuous-rate run and at the
4 Gb/s jitter search, but 8 Gb/s (skacq.frontend.rate_pulse, a short run a rate beside the other
measurements), and runs every start at a rate on that rate's pulse (skacq.blocks.params_at_rate;
every other figure as measured once): the 8 Gb/s pulse's steps superposed at another rate missed
the transistors' slicer input by 14 to 28 mV rms at 6 Gb/s and put the 4 Gb/s lone bits 5.9 to
11 ps too wide (make rate-blocks on 48ecf07; doc/notes/model-rate-front-end.md). It prints each
rate's blk_pulse_RG_main_mv, blk_pulse_RG_residual_mv_rms and blk_pulse_RG_model_eye_mv (R the
rate: 4g, 4p5g, ...); a rate whose pulse can't be measured fails the bench, and one whose pulse
makes no NRZ eye has its starts (and the 4 Gb/s search) counted unlocked, not run, said on stderr.
It also measures fd_faster's dead zone at 4, 6 and 8 Gb/s on transistors (skacq.blocks.dead_zones:
the narrowest lone bit as fd_faster takes it less its widest window, over the UI, with the bench
clocks at each rate's half; at 4 and 6 Gb/s fdmeas.fd_faster_windows at that clock and the front
end's run with the channel's PRBS7 at that rate, frontend.slicer_run, beside the other
measurements; at 8 Gb/s the block measurements' own windows and pulse run) and prints
fd_dead_zone_min_pct (the smallest), fd_dead_zone_min_rate_gbps (where it lies) and at each rate
fd_dead_zone_RG_pct, _lone_bit_ps, _window_ps, _margin_ps, _tck_ps and _resolution_ps (R: 4g, 6g,
8g), with a comment line `# fd_dead_zone: smallest at R Gb/s, ...`; a rate whose window or lone bit
is missing fails the bench (exit 1, after the lines made so far), even on blocks that make no model.

model: the model with the real logic (cdr_ctrl in Icarus, driven word by word by cocotb:
skacq.loop, skacq.acquire) from every starting point at 8 Gb/s (skacq.acquire.default_starts, 72:
both band edges at -2000 to +2000 ppm in steps of 500, the cold start, the mid-band codes), the
jitter-tolerance search at 5 MHz at 8 Gb/s, the continuous-rate run (skacq.acquire.cr_starts: at
each rate of --cr-rates, 4.0 to 8.0 Gb/s in steps of 0.5 by default, both ends of every band and
the cold start, and at 4 and 8 Gb/s the warm starts at the harmonic clocks; 67 by default) and the
search at 4 Gb/s; all from one Icarus build, in skacq.acquire.loop_processes() cocotb processes
side by side ($SKACQ_SPICE_JOBS, else 3; skacq.acquire.model_runs). With --fd-rates (make fd-rates
and make model-plots, not CI: about 450 CPU s a corner), also the model's frequency detector
against the transistors' (skacq.fdmeas.flag_rates, with the channel's data). Prints
lock_time_us (the worst over the 8 Gb/s starts that lock; none printed when none locks),
lock_starts, false_locks, unlocked_starts, handover_slowest_pct and handover_fastest_pct,
jtol_5mhz_uipp with its assumptions jtol_rj_ui_rms, jtol_noise_mv_rms, jtol_kp_step_ppm; the
continuous-rate figures (cr_lines): cr_rates, cr_rate_min_gbps, cr_rate_max_gbps, cr_lock_starts,
cr_lock_words (the worst start's word clocks from its start to the one that presents lock, at any
rate; none printed when none locks), cr_lock_time_us (the worst lock time at any rate; likewise),
cr_false_locks, cr_unlocked_starts, and cr_jtol_5mhz_4g_uipp with its assumptions
cr_jtol_4g_rj_ui_rms, cr_jtol_4g_noise_mv_rms, cr_jtol_4g_kp_step_ppm; comment lines `# cr RATE
Gb/s: ...` with each rate's worst lock (words, us) and hand-over range; the block figures (blk_*)
and with --fd-rates the flag rates (fdr_*); and the cocotb runs' wall time as a comment. A start
whose logic sets a code where the ring gives no regular clock ends there, unlocked (skacq.loop),
and is named on stderr; blocks that make no model that can run (skacq.blocks.BadCircuit) give
unlocked_starts = lock_starts, cr_unlocked_starts = cr_lock_starts and no other lock figure
(no_model_lines). A --cr-rates list that is empty, garbled or holds a rate outside 4 to 8 Gb/s is
refused (exit 2) before anything runs.

lane: the logic trains on the model at the corner (skacq.acquire.train: a cold acquisition from
the band select); the transistor slice then runs open-loop at the band and code it found
(run_lane), each step a simulation of its own at that corner. `--rate GBPS` (4 to 8; 8 by
default) runs the whole lane at another rate of the continuous-rate mode, and the bench lane4g is
this script at 4.0: the block measurements add the slicer-input pulse at that rate, the logic
trains on the model at that rate (skacq.blocks.params_at_rate) with the transmitter at its UI, the
transistor slice runs with the transmitter at the rate, and the model's eye at that rate is set
against the transistors'. What follows the rate (lane_plan): the UI, the settling time and
pipeline (scaled with the UI), the runs side by side (SEGMENTS at 8 Gb/s, 4 at 4 Gb/s: a bit
costs about twice the time points at half the rate, and each run stays about as long as an
8 Gb/s one), their places in the pattern, and the phase run (16 cki periods of the rate after
PHASE_SETTLE). In the steps below 8 Gb/s, 4 GHz, 2 ns and two runs are the 8 Gb/s figures:
1. Delays: a short run of the front end (transmitter, channel, rx_term, bias_gen, ctle, with the
   four samplers and the limiter as its load) gives the delays from the transmitter to the slicer
   input and to the pads (data_path_delay), side by side with the block measurements.
2. Start: the operating point of the slice without its clocked logic gives the start state of
   every lane deck (start_state: the receiver's own operating point, the channel started at its
   pads' level; the whole slice's operating point does not converge), and a 6.5 ns phase run of
   the whole lane deck gives the phase and frequency of cki's edges from 2.5 ns on (PHASE_SETTLE:
   16 periods), once the clock has settled: the first and the second half of those edges agree
   within 0.02 % (settled_frequency), else the run is made once more, 4 ns longer, its edges
   counted from 6.5 ns (phase_edges), and that run's verdict stands.
3. Alignment: the transmitter is delayed so that the centre of the data eye at the slicer input
   meets the rising edges of cki and ckib at the middle of the compared window (the clock runs
   open-loop, so the phase drifts by (2 f_ck - 8 GHz) / 8 GHz UI a bit; the middle halves the
   worst drift). This stands in for the phase loop, which stays open in the transistor run.
4. Lane: the whole deck, rx_slice driven through the channel by the transmitter at exactly
   8 Gb/s, in SEGMENTS runs side by side from the same start state and clock, each sending PRBS7
   from its own place in the pattern. In each, every bit of every 16-bit word read 50 ps before
   each rising edge of clk_word after the settling time is compared with the bits it sent
   (skacq.checker); the counts are summed (lane_figures).
5. The model's slicer-input eye over the same bits (skacq.link.slicer_waveform from the same
   bits and transmitter delay, measured by skacq.eye over the same windows) against the
   transistors'.

Start: every lane deck starts from the operating point of the slice without its clocked logic,
every net of it held by `.ic` while ngspice solves the transient's own operating point, and every
net of the logic held there at 0 V (start_state): the logic starts from 0 V, as at power-on, and
every device's inner nodes start where its held terminals put them. (Under `uic` they started at
0 V: bias_gen's 25600-fin mirror then pulled its 20 uA reference line 0.17 V up at the first step,
and the ring ran 10 % fast, settling over 20 ns; doc/notes/lane-start-held.md.) No `.option
rshunt`: the deserialiser's outputs are static, and no operating point of the logic is solved.

The lane prints, in the units of the specification:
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
  eye_height_error_pct,              100 |model - transistors| / transistors, the model's eye
  eye_width_error_pct                over the same bits and windows
and diagnostics: rate_gbps, band, code (from the logic on the model), train_lock_time_us, f_model_ghz (the
model's ring table at that code), f_ck_ghz (cki's frequency in the lane runs, over the compared
bits' windows), tx_delay_ps, sample_phase_ui (cki's rising edges within the bits at the slicer
input, 0.5 = centre), vcm_mv and vcm_span_mv (rx_term's vcm: mean and peak to peak over the
compared bits' windows), model_eye_height_mv, model_eye_width_ui, segments, bits_simulated,
lane_cpu_s_per_bit, bench_cpu_s. When the logic finds no band and code (its training on the model
did not lock, or the blocks make no model) the transistor slice is not run, and the lane prints
bit_errors = every bit asked for, bits_compared = 0 (no_lane_lines), both failing their rows, and
says why on stderr. When a segment's words never align (over 10 % of its bits wrong at the
best alignment, as from a slice that samples at a wrong phase: skacq.checker's count_unaligned),
the lane prints bit_errors and bits_compared as counted at the best alignments, with band, code,
train_lock_time_us, f_model_ghz, f_phase_ghz, tx_delay_ps, segments, bits_simulated and
lane_cpu_s_per_bit, and says on stderr what each such segment gave; the eye, latency, energy and
the model's agreement are not printed (unaligned_lines). Exits non-zero when a simulation fails,
a run can't be read (garbled or missing words among them) or a measure finds nothing.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import matplotlib
import numpy as np

from . import ROOT, checker, eye, measure, prbs, ring, spice, tx
from .plot_eye import plot_eye_runs

matplotlib.use("Agg")  # imported here so that a missing plotting package fails before any run

UI = 125e-12
"""Bit time of the transmitter at the lane's default rate, s (exactly 8 Gb/s)."""
RATE_GBPS = 8.0
"""The lane's data rate unless --rate gives another of the continuous-rate mode's (4 to 8 Gb/s):
the specification's 8 Gb/s. The bench lane4g is this script at 4.0 (lane_plan says what follows
the rate)."""
SETTLE = 6e-9
"""Least settling time at 8 Gb/s, s: ring start-up (~1.5 ns) and the deserialiser's first words
(three words). At another rate it scales with the UI (lane_times): 12 ns at 4 Gb/s, where each of
the deserialiser's first words, which hold start states, lasts 4 ns."""
PIPELINE = 5e-9
"""Time from the first bit at the slicer input to the first word that is compared at 8 Gb/s, s: a
bit waits up to a word (2 ns) in the deserialiser and is presented a word later; the rest is
margin. At another rate it scales with the UI (40 UI, two and a half words): 10 ns at 4 Gb/s."""
READ_LEAD_UI = 8
"""Words are read from this many UI (half a word; 1 ns at 8 Gb/s) before the settling time
(lane_times), so that per + 1 words fit in a run whatever clk_word's phase."""
T_READ = 50e-12
"""A word is read this long before each rising edge of clk_word, s."""
WORD_SLOW = 0.005
"""The word clock may run this much slower than 16 UI a word, and each lane run still reads all
the words asked of it (lane_times): the ring runs open-loop at the trained code (0.02 % slow at
ff in the signoff run on 9a9f275)."""
MAX_DELAY = 6e-9
"""Longest delay from the transmitter to the slicer input that the delay searches consider, s."""
FRONT_END_SETTLE = 5.5e-9
"""Crossings of the front-end run before this time after the first bit are not used, s: the
channel delays the pattern by about 4.4 ns."""
SEGMENTS = 2
"""The compared words are split over this many lane runs side by side at 8 Gb/s, each from the
same start state and clock, each sending PRBS7 from its own place in the pattern (segment_bits).
At a lower rate a bit lasts longer and costs more time points, so the runs are more:
ceil(SEGMENTS x 8 Gb/s / rate), 4 at 4 Gb/s (lane_plan), each as long in time as an 8 Gb/s one
within its settling time, so that the lane's wall time stays about that of 8 Gb/s."""
SEGMENT_OFFSET = 64
"""Segment s sends PRBS7 from bit 64 s at 8 Gb/s: half the pattern's period (127) apart, so that
the two segments meet the clock's drift with other bits; with n segments, round(128 / n) apart
(32 with 4: lane_plan)."""
MAX_STEP = "1.5p"
"""Largest time step of the lane's transients. A larger one stops on "Timestep too small": a
Newton iterate turns NaN, and ngspice evaluates the OSDI transistors at that iterate again at
every shorter step (3 ps stopped 0.70 ns into the deck at ff, 2 ps 0.39 ns into the phase run at
ff on earlier cells; doc/notes/lane-step-nan.md). And the clocks move with the step: within 2 ns
at ff cki's crossings are up to 0.83 ps off a 1 ps run at 2 ps, 0.22 ps at 1.5 ps. 1.5 ps costs
1.44 times 2 ps, 1 ps 1.98 times (2 ns of the deck at ff; doc/notes/lane-cost.md). A deck that
still stops on "Timestep too small" is run once more at 1 ps (skacq.spice.run, as every deck)."""
WORDS = 16
"""Words asked for in all (16 x 16 = 256 bits, at least the 254 of the specification), 8 a
segment. Each segment compares every word read from t_first - 1 ns to its end, at least one word
more (lane_times): 9 words, 144 bits a segment, 288 in all (a tenth word at about one phase of
clk_word in 23)."""


_STAGE_LOCK = threading.Lock()


def stage(what: str) -> None:
    """One line on stderr as a stage of the bench starts or ends (the wall clock, UTC, and the CPU
    seconds of the simulations so far), so that a user of `make lane` sees where the run is. The
    line is written whole, under a lock: the lane's segments start and end in threads side by side
    (print's text and its newline are two writes, and two such lines ran together)."""
    import time
    line = f"[{time.strftime('%H:%M:%S', time.gmtime())} UTC, {_child_cpu():.0f} CPU s] {what}\n"
    with _STAGE_LOCK:
        sys.stderr.write(line)
        sys.stderr.flush()


def _child_cpu() -> float:
    """CPU seconds (user + system) of the simulations this process has run and waited for."""
    return spice.child_cpu_s()


def _bus(name: str, n: int = 16) -> str:
    return " ".join(f"{name}{i}" for i in range(n))


def controls(band: int, code: int) -> str:
    """Bench sources for the static control inputs: rail-to-rail levels through 1 kohm, the DAC
    code on code0..code7 and the band (0, 1 or 2) on band0 (its LSB) and band1."""
    if band not in (0, 1, 2) or not 0 <= code <= 255:
        raise ValueError(f"controls: band 0..2 and code 0..255, not band {band} code {code}")
    lines = []
    for i in range(8):
        lvl = "{vdd}" if (code >> i) & 1 else "0"
        lines.append(f"Vc{i} c{i}_s 0 {lvl}\nRc{i} c{i}_s code{i} 1k")
    for i in range(2):
        lvl = "{vdd}" if (band >> i) & 1 else "0"
        lines.append(f"Vband{i} band{i}_s 0 {lvl}\nRband{i} band{i}_s band{i} 1k")
    lines.append("Vfden fden_s 0 0\nRfden fden_s fd_en 1k")
    return "\n".join(lines) + "\n"


def reference_current() -> str:
    """The one reference current: 20 uA pushed into iref from vdd, with 1 Mohm of output resistance
    across the source, as the clock-path search has it (skacq.ring.reference_source, which also
    takes a run's scale of it), so that both see one current."""
    return "\n".join(ring.reference_source("iref")) + "\n"


LANE_VECTORS = ("v(xs.slp) v(xs.sln) v(padp) v(padn) v(xs.vcm) v(xs.cki) v(clk_word) i(vdd) "
                + " ".join(f"v(data{i})" for i in range(16)))
"""What the lane run writes: slicer input, pads, vcm, cki, the word clock, supply current, the word."""
PHASE_VECTORS = "v(xs.cki) v(xs.ckib) v(xs.ckq) v(xs.ckqb)"
PHASE_STOP = 6.5e-9
"""Length of the phase run, s: PHASE_SETTLE, then 4 ns (16 cki periods) measured."""
PHASE_SETTLE = 2.5e-9
"""cki's edges of the phase run count from this time, s. From the held start (start_state) the
slice clock at band 2 is within 0.06 % of its later figure from 1.5 ns on: 1 ns windows read
4.00199, 4.00188, 4.00104, 4.00103 GHz from 1.5 to 5.5 ns at tt (code 104), 3.99969 to 3.99742 at
ss (125), 4.00362 to 4.00388 at ff (66, up to 9.5 ns); the halves of the edges from 2.5 ns agree
within 0.011 % at all three (the signoff run on 42bd477, doc/notes/lane-start-held.md). The edges
were counted from 4.5 ns before (under the earlier start), where each half held 4 periods only, and
their cycle-to-cycle scatter, +-0.06 ps at ff (data-dependent), read as -0.020 % and -0.028 % at ff,
in both runs, on a settled clock; from 2.5 ns each half holds 8.
(Under `uic` the clock ran 1.6 % slow from 1 to 3 ns at tt, doc/notes/lane-phase-settle.md, and
taken from 2.5 ns it was 0.56 % slow: the alignment, which extrapolates it to the compared
window's middle, missed the eye centre by most of a UI.)"""
PHASE_SETTLED = 2e-4
"""The phase run's clock must have settled: the frequencies of the first and the second half of
its measured edges agree within this share, or the lane stops (settled_frequency)."""


PHASE_LONGER_S = 4e-9
"""A phase run whose clock has not settled is run once more, this much longer, with its edges
counted this much later (phase_edges): under the earlier start, at ss 100 C (band 2 code 82) the
6.5 ns run read 3.99997 GHz then 4.00112 GHz over its two halves (+0.029 %; the lane on 4cbdd1a)."""
PHASE_PERIODS = 16
"""cki periods of the rate that the phase run measures after PHASE_SETTLE, and that a run once
more adds: 4 ns (PHASE_STOP - PHASE_SETTLE, PHASE_LONGER_S) at 8 Gb/s, 8 ns at 4 Gb/s, so that
each half of the edges holds 8 periods at any rate and the data-dependent scatter of a period
weighs the same (lane_plan). The start's settling (PHASE_SETTLE) is the held start's, in time."""


class LanePlan(NamedTuple):
    """What follows the lane's data rate (lane_plan)."""
    rate_gbps: float
    ui: float            # s
    segments: int
    segment_offset: int  # bits of PRBS7 between segments
    phase_stop: float    # s
    phase_longer: float  # s


def lane_plan(rate_gbps: float = RATE_GBPS) -> LanePlan:
    """The lane's plan at a data rate (Gb/s, 4 to 8: skacq.link.ui_of_rate, ValueError otherwise):
    the UI (exactly UI at 8 Gb/s), the segments (ceil(SEGMENTS x UI_rate / UI), 2 at 8 Gb/s, 3 at 6,
    4 at 4), their offset in the pattern (round(2 SEGMENT_OFFSET / segments): 64, 43, 32), and the
    phase run's length and its once-more lengthening (PHASE_SETTLE + PHASE_PERIODS cki periods of
    the rate, PHASE_PERIODS periods: 6.5 and 4 ns at 8 Gb/s, 10.5 and 8 ns at 4 Gb/s)."""
    from . import link
    ui = link.ui_of_rate(rate_gbps)
    if abs(float(rate_gbps) - RATE_GBPS) < 1e-9:
        ui = UI
    segments = max(SEGMENTS, math.ceil(SEGMENTS * ui / UI - 1e-9))
    t_ck = 2 * ui
    return LanePlan(float(rate_gbps), ui, segments, int(round(2 * SEGMENT_OFFSET / segments)),
                    PHASE_SETTLE + PHASE_PERIODS * t_ck, PHASE_PERIODS * t_ck)


class NotSettledError(measure.MeasureError):
    """The clock's frequency still moves over the measured edges (settled_frequency)."""


def phase_edges(attempt, stop_s: float = PHASE_STOP, settle_s: float = PHASE_SETTLE,
                longer_s: float = PHASE_LONGER_S) -> tuple[float, np.ndarray, float]:
    """(frequency Hz, rising edges s, the run's length s) of the phase run's settled clock.

    attempt(t_stop, t_settle) runs the phase deck for t_stop and returns cki's rising edges from
    t_settle on. A clock that has not settled (NotSettledError from settled_frequency) is run once
    more, longer_s longer and counted longer_s later, and that run's verdict stands."""
    try:
        edges = np.asarray(attempt(stop_s, settle_s), dtype=float)
        return settled_frequency(edges), edges, stop_s
    except NotSettledError as e:
        stage(f"phase run: {e}; once more, {(stop_s + longer_s) * 1e9:g} ns simulated")
    edges = np.asarray(attempt(stop_s + longer_s, settle_s + longer_s), dtype=float)
    return settled_frequency(edges), edges, stop_s + longer_s


def settled_frequency(edges: np.ndarray, tol: float = PHASE_SETTLED) -> float:
    """The frequency (Hz) of rising edges (s) that hold one settled clock: 1 / their mean period,
    once the mean periods of the first and the second half of them agree within tol (a share).
    MeasureError with fewer than 5 edges, edges that do not rise in time, or halves that disagree
    (a clock still settling, whose extrapolation would misalign the transmitter)."""
    e = np.asarray(edges, dtype=float)
    if e.ndim != 1 or e.size < 5 or not np.all(np.isfinite(e)) or np.any(np.diff(e) <= 0):
        raise measure.MeasureError(f"settled_frequency needs at least 5 increasing edges, got {e.size}")
    half = e.size // 2
    p1, p2 = np.mean(np.diff(e[:half + 1])), np.mean(np.diff(e[half:]))
    if abs(p1 / p2 - 1.0) > tol:
        raise NotSettledError(f"the clock has not settled: {1e-9 / p1:.5f} GHz then {1e-9 / p2:.5f} GHz "
                                   f"({100 * (p1 / p2 - 1):+.3f} %) over the phase run's edges")
    return float(1.0 / np.mean(np.diff(e)))


LOGIC_CELLS = ("bbpd", "deser", "fd_faster", "fd_slower", "fd_sw")
"""The slice's clocked logic: left out of the operating point, started from 0 V (start_state)."""
SLICE_OUTPUTS = tuple(f"{w}{i}" for w in ("data", "up", "dn") for i in range(16)) + ("fd_up", "fd_dn", "clk_word")
"""The nets of the lane deck's top level that only the slice's logic drives: held at 0 V at the
start with the logic's own nets (logic_holds)."""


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
           ui: float = UI) -> list[str]:
    """Sources, transmitter (bit time ui, s), channel and the slice instance (subcircuit top),
    shared by every lane deck."""
    return ["Vdd vdd 0 {vdd}", reference_current(), controls(band, code),
            tx.netlist(bits, delay, ui), "Xch tp tn padp padn host_channel",
            f"Xs padp padn iref {_bus('code', 8)} band0 band1 fd_en {_bus('data')} {_bus('up')} {_bus('dn')}"
            f" fd_up fd_dn clk_word vdd 0 {top}"]


def _models(corner: str | None) -> list[str]:
    return [spice.header(corner), spice.netlist_lines(), spice.levels(),
            f".include {ROOT / 'benches' / 'channel_line.sp'}"]


_NODE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|-?nan)\s*$", re.M | re.I)


VCM_TOL_V = 2e-3
"""The start state's vcm must lie this close to rx_term's divider (V): the receiver's DC has one
solution, and a start elsewhere would be a solver's artefact (doc/notes/frontend-pulse-vcm.md)."""


def start_state(band: int, code: int, corner: str | None, folder: Path) -> str:
    """The lane's start: .ic lines for every net of the slice's analog part and of the channel at
    their operating point, and for every net of the slice's clocked logic at 0 V (logic_holds).

    The operating point of the whole slice does not converge: with the bbpd and the deserialiser
    in, gmin and source stepping and ngspice's transient operating point all fail (every node
    NaN), with or without the clocks held at the rails, rshunt 1e7 or 1e8
    (doc/notes/lane-operating-point.md). And ngspice's DC solution of the channel's lines is not
    reliable: in some decks it leaves vcm 24 to 32 mV off rx_term's divider with a few uA into a
    channel that has no DC path (doc/notes/frontend-pulse-vcm.md). So the receiver's analog part
    (rx_term, bias_gen, ctle, samplers, din_buf, idac, ring, clk_buf, with the ring's start-up kick
    on stage 2) is solved alone, its pads open (the link is AC-coupled), and the channel is given
    the pads' level (skacq.frontend.channel_start_lines: every inner node of each leg and its
    transmitter end at the pads' level, the transmitter's side of the coupling capacitors at the
    EMF's 0 V), as the front end's pulse run is. The lane's transients (lane_deck) hold every one
    of these nets, and every net of the clocked logic at 0 V, while ngspice solves their own
    operating point, which then has only the devices' inner nodes and the transmitter's sources
    left to solve; at t = 0 the holds let go. The clocked logic starts from 0 V, as at power-on,
    and its first clock edges set it; its first words are start states, which the settling time
    covers. The transmitter's EMF is 0 V at t = 0 whatever its delay, so one state serves every
    lane deck at a corner. No `.option rshunt`: the analog part has no floating node. SpiceError
    when vcm lies more than VCM_TOL_V from rx_term's divider.
    """
    from . import frontend
    vdd = spice.corner_vdd(corner)
    kick = ring.START_IC.replace("v(p2", "v(xs.p2").format(hi=f"{vdd - 0.05:.3f}", lo=f"{vdd - 0.25:.3f}")
    deck = [f"skacq lane operating point at {corner or spice.corner_name()}, the receiver alone",
            spice.header(corner), spice.netlist_lines(), spice.levels(), bias_slice(),
            "Vdd vdd 0 {vdd}", reference_current(), controls(band, code),
            f"Xs padp padn iref {_bus('code', 8)} band0 band1 fd_en {_bus('data')} {_bus('up')} {_bus('dn')}"
            " fd_up fd_dn clk_word vdd 0 rx_slice_bias", kick,
            ".control", "op", "print all", "echo skacq_run_complete", ".endc", ".end", ""]
    log = spice.run("\n".join(deck), folder, "op")
    try:
        vp, ics = frontend.channel_start_lines(log)
        nodes = {n.lower(): float(v) for n, v in _NODE.findall(log) if "#" not in n}
        vcm = nodes["xs.vcm"]
    except (frontend.FrontEndError, KeyError, ValueError) as err:
        raise spice.SpiceError(f"lane operating point, {folder / 'op.log'}: {err}") from err
    want = frontend.VCM_SHARE * vdd
    if abs(vcm - want) > VCM_TOL_V:
        raise spice.SpiceError(f"lane operating point, {folder / 'op.log'}: vcm {vcm:.6g} V, not at rx_term's "
                               f"divider {want:.6g} V")
    return ics + logic_holds(band, code, corner, folder / "nodes", ics)


_VOLTAGE = re.compile(r"^\s*(\S+)\s*:\s*voltage\b", re.M | re.I)
_IC_NODE = re.compile(r"v\(([^)]+)\)", re.I)


def held_nets(listing: str, given: str) -> list[str]:
    """The nets that logic_holds holds at 0 V: of the voltage vectors in ngspice's `display`
    listing, every one without '#' (a device's inner node) that is not in the .ic lines given and
    is either inside the slice (xs.*) or one of SLICE_OUTPUTS. SpiceError when the listing names no
    voltage, or no net of the slice that given leaves out (the logic would float)."""
    names = [n.lower() for n in _VOLTAGE.findall(listing)]
    if not names:
        raise spice.SpiceError("the lane's node listing names no voltage")
    have = {n.lower() for n in _IC_NODE.findall(given)}
    out = [n for n in dict.fromkeys(names) if "#" not in n and n not in have
           and (n.startswith("xs.") or n in SLICE_OUTPUTS)]
    if not out:
        raise spice.SpiceError("the lane's node listing has no net of the slice's logic")
    return out


def logic_holds(band: int, code: int, corner: str | None, folder: Path, given: str) -> str:
    """.ic lines at 0 V for every net of the slice's clocked logic (held_nets): ngspice lists the
    whole lane deck's nets after a one-step transient (`display`), in folder."""
    deck = [f"skacq lane: its nets at {corner or spice.corner_name()}", *_models(corner),
            *_bench(band, code, segment_bits(0, 16), 0.5e-9, corner, "rx_slice"), given,
            ".control", "tran 0.5p 1p 0 0.5p uic", "display", "echo skacq_run_complete", ".endc", ".end", ""]
    nets = held_nets(spice.run("\n".join(deck), folder, "nodes"), given)
    return "".join(".ic " + " ".join(f"v({n})=0" for n in nets[i:i + 8]) + "\n" for i in range(0, len(nets), 8))


def run_lane_deck(folder: Path, name: str, **deck) -> str:
    """Run lane_deck(**deck) in folder (skacq.spice.run: once more at a finer step if ngspice's
    step control gives up)."""
    return spice.run(lane_deck(**deck), folder, name)


def lane_deck(band: int, code: int, bits: np.ndarray, delay: float, t_stop: float,
              corner: str | None, wave: str, start: str, vectors: str = LANE_VECTORS,
              max_step: str = MAX_STEP, ui: float = UI) -> str:
    """The whole transistor deck: transmitter (bit time ui, s), channel, rx_slice, supply, controls,
    from start (start_state's .ic lines, which hold their nets while ngspice solves the transient's
    operating point; no `uic`)."""
    out = [f"skacq lane at {corner or spice.corner_name()}", *_models(corner),
           *_bench(band, code, bits, delay, corner, "rx_slice", ui), start,
           f".tran 0.5p {t_stop:.4g} 0 {max_step}",
           ".control", "set wr_singlescale", "set wr_vecnames", "run",
           f"wrdata {wave} {vectors}",
           "echo skacq_run_complete", ".endc", ".end", ""]
    return "\n".join(out)


FRONT_END_DAC_CODE = 0
"""The static code of the idac instance that loads bias_gen's ib_dac in the front-end run: the
reference that idac's PMOS diode draws from ib_dac does not depend on the code (the code only steers
the array's current between vbn and the dump), and the run starts beside the block measurements,
before the logic has found a code."""


def front_end_deck(bits: np.ndarray, delay: float, t_stop: float, corner: str | None, wave: str,
                   ui: float = UI) -> str:
    """The front end alone, for the data-path delay: tx, channel, rx_term, bias_gen, ctle and its load
    (four samplers and din_buf). bias_gen's ib_dac is loaded by the cell idac itself (its reference
    diode, at the static code FRONT_END_DAC_CODE, each code pin tied to a rail; vbn and vbp carry
    idac's own stack and replica, no ring), as in the lane, so that bias_gen's mirrors sit at the
    slice's operating point whatever idac's reference current is drawn to be."""
    cells = ["rx_term", "bias_gen", "ctle", "sampler", "din_buf", "idac"]
    code_pins = " ".join("vdd" if (FRONT_END_DAC_CODE >> i) & 1 else "0" for i in range(8))
    out = [f"skacq front end at {corner or spice.corner_name()}", spice.header(corner),
           spice.netlist_lines(cells), f".include {ROOT / 'benches' / 'channel_line.sp'}",
           "Vdd vdd 0 {vdd}", reference_current(), tx.netlist(bits, delay, ui),
           "Xch tp tn padp padn host_channel",
           "Xterm padp padn vcm vdd 0 rx_term", "Xbias iref ib_ctle ib_lim ib_dac vdd 0 bias_gen",
           f"Xdac ib_dac {code_pins} vbn vbp vdd 0 idac", "Xctle padp padn slp sln ib_ctle vdd 0 ctle",
           *[f"Xs{k} slp sln 0 q{k} qb{k} vdd 0 sampler" for k in range(4)],
           "Xlim slp sln ib_lim din dinb vdd 0 din_buf",
           f".tran 0.5p {t_stop:.4g} 0 1p", ".control", "set wr_singlescale", "set wr_vecnames", "run",
           f"wrdata {wave} v(slp) v(sln) v(padp) v(padn)", "echo skacq_run_complete", ".endc", ".end", ""]
    return "\n".join(out)


def data_path_delay(folder: Path, corner: str | None, ui: float = UI) -> tuple[float, float]:
    """(d_slicer, d_pad_centre): delays from the transmitter to the slicer input and to the pads, s.

    d_slicer: from the slicer input's zero crossings, whose eye is open (measure.transition_delay:
    boundary to boundary, so bit k occupies [delay + k UI + d_slicer, delay + (k+1) UI + d_slicer)
    there). d_pad_centre: the channel closes the eye at the pads, so the main cursor of the
    pattern is taken (measure.cursor_delay: centre to centre, so bit k's centre is at the pads at
    delay + (k + 1/2) UI + d_pad_centre). Both from one run of the front end, 160 bits of the
    transmitter's bit time ui (s).
    """
    n = 160
    bits = prbs.prbs7(n)
    delay = 0.2e-9
    wave = folder / "front_end.txt"
    spice.run(front_end_deck(bits, delay, delay + n * ui, corner, wave.name, ui), folder, "front_end")
    w = spice.read_wrdata(wave)
    t = w["time"]
    after = delay + FRONT_END_SETTLE
    slicer = measure.crossings(t, w["v(slp)"] - w["v(sln)"], 0.0, t_start=after)
    d_slicer = measure.transition_delay(bits, delay, ui, slicer, MAX_DELAY)
    d_pad_centre = measure.cursor_delay(t, w["v(padp)"] - w["v(padn)"], bits, delay, ui, after, MAX_DELAY)
    return d_slicer, d_pad_centre


def align(edges: np.ndarray, f_ck: float, d_slicer: float, t_mid: float, ui: float = UI) -> float:
    """Transmitter delay, s, that puts the slicer-input eye centre on a cki rising edge near t_mid.

    Bit k starts at delay + k UI and is at the slicer input from delay + k UI + d_slicer, so its
    centre is there at delay + (k + 1/2) UI + d_slicer; a cki rising edge nearest t_mid, extrapolated
    at f_ck from the measured edges, must meet it. ui: the bit time (s); the delay is in [ui, 2 ui).
    """
    t_ck = edges[-1] + round((t_mid - edges[-1]) * f_ck) / f_ck
    return float((t_ck - 0.5 * ui - d_slicer) % ui + ui)


def segment_bits(segment: int, n: int, offset: int = SEGMENT_OFFSET) -> np.ndarray:
    """The n bits that segment sends: PRBS7 from bit offset * segment of the pattern."""
    return prbs.prbs7(n + offset * segment)[offset * segment:]


def _segment_figures(sent: np.ndarray, w: dict, delay: float, d_slicer: float, d_pad_centre: float,
                     vdd: float, t_first: float, ui: float = UI) -> dict:
    """The figures of one lane run (lane_figures), from its waveforms w (read_wrdata's dict); ui: the
    bit time (s)."""
    t = w["time"]
    words, word_edges = measure.words_from_waveforms(
        t, [w[f"v(data{i})"] for i in range(16)], w["v(clk_word)"], vdd, T_READ,
        t_start=t_first - READ_LEAD_UI * ui)
    skip = int(np.searchsorted(word_edges, t_first - 16 * ui))
    res = checker.check(words, sent, skip_words=skip, count_unaligned=True)
    if not res.aligned:    # a lane that fails: its count stands, the figures taken at the alignment are not made
        return {"bit_errors": res.bit_errors, "bits_compared": res.bits_compared, "aligned": False,
                "why": res.why, "position": res.position}
    kept = word_edges[skip:]
    t_r0, t_r1 = kept[0] - 16 * ui, kept[-1]          # the compared words' read window
    t_bit0_pad = delay + 0.5 * ui + d_pad_centre       # centre of sent bit 0 at the pads
    p = measure.causal_position(res.equivalent_positions, skip, word_edges, t_bit0_pad, ui)
    n = res.bits_compared
    lat = measure.latency_ui(t_bit0_pad + p * ui, measure.present_edge(p, skip, word_edges, p), ui)
    # the compared bits' own window at the slicer input: bit p starts there at t_b0
    t_b0 = delay + d_slicer + p * ui
    t_b1 = t_b0 + n * ui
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
            "vcm_mean_v": float(np.mean(vcm)), "vcm_span_v": float(np.ptp(vcm)), "position": p, "aligned": True}


def lane_figures(runs, delay: float, d_slicer: float, d_pad_centre: float, vdd: float,
                 t_first: float, ui: float = UI) -> dict:
    """The lane's figures from its runs: runs = [(sent bits, waveforms), ...], one a segment.

    waveforms: read_wrdata's dict of a lane deck (LANE_VECTORS). delay: the transmitter's delay
    (s): sent bit k starts at the EMF at delay + k UI. d_slicer, d_pad_centre: data_path_delay's
    (s). vdd (V). t_first (s): the words presented by clk_word edges from t_first - 16 UI on are
    compared. ui: the bit time (s), UI at 8 Gb/s. For each segment: the words read 50 ps before each rising clk_word edge, the
    checker's alignment and count; latency from the centre of data0 of the first compared word at
    the pads (delay + (p + 1/2) UI + d_pad_centre, p the causal position) to the clk_word edge
    at which that word is read; the eye window of the compared bits at the slicer input, from
    delay + d_slicer + p UI for as many UI as bits compared, labelled by the bits sent; cki's
    rising edges and vcm over that window; the supply energy over the compared words' read window.
    Returns: bit_errors, bits_compared (sums), eye (EyeResult), eye_height_mv, eye_width_ui,
    latency_ui (the worst segment), energy_pj_per_bit (over all compared bits), f_ck_hz (the
    segments' mean), sample_phase_ui (all segments' edges), vcm_mv (mean), vcm_span_mv (the worst
    segment), windows (the eye's eye.Window of each segment, for the model's eye over the same
    bits), unaligned (an empty list).
    A segment whose words never align (the checker's count_unaligned: over 10 % of the bits wrong at
    the best alignment, as from a slice sampling at a wrong phase, or stuck outputs) is a lane that
    fails, not a run that can't be read: then only bit_errors and bits_compared are returned (summed
    over the segments, the unaligned ones with their best alignment's errors and bits compared) with
    unaligned, the list of (segment, the checker's why) of those segments, each said on stderr; the
    eye, latency, energy, clock and vcm are taken where the compared bits lie, which such words do
    not tell, so they are not made. Raises checker.CheckError (garbled or missing words),
    measure.MeasureError or eye.EyeError when a figure can't be made.
    """
    if not runs:
        raise measure.MeasureError("no lane run to measure")
    segs = [_segment_figures(np.asarray(sent), w, delay, d_slicer, d_pad_centre, vdd, t_first, ui)
            for sent, w in runs]
    counts = {"bit_errors": sum(g["bit_errors"] for g in segs),
              "bits_compared": sum(g["bits_compared"] for g in segs)}
    unaligned = [(k, g["why"]) for k, g in enumerate(segs) if not g["aligned"]]
    if unaligned:
        for k, why in unaligned:
            print(f"# lane: segment {k}: {why}; counted as {segs[k]['bit_errors']} bit errors in "
                  f"{segs[k]['bits_compared']} bits compared", file=sys.stderr, flush=True)
        print(f"# lane: {len(unaligned)} of {len(segs)} segments never align: bit_errors = {counts['bit_errors']}, "
              f"bits_compared = {counts['bits_compared']}; the eye, latency, energy and the model's agreement "
              "are not measured", file=sys.stderr, flush=True)
        return dict(counts, unaligned=unaligned)
    windows = [g["window"] for g in segs]
    e = eye.eye_of_runs(windows, ui)
    compared = sum(g["bits_compared"] for g in segs)
    return {
        **counts,
        "unaligned": [],
        "eye": e,
        "eye_height_mv": e.height_v * 1e3,
        "eye_width_ui": e.width_ui,
        "latency_ui": max(g["latency_ui"] for g in segs),
        "energy_pj_per_bit": sum(g["energy_pj"] for g in segs) / compared,
        "f_ck_hz": float(np.mean([g["f_ck_hz"] for g in segs])),
        "sample_phase_ui": measure.sample_phase_ui(np.concatenate([g["cki_edges"] for g in segs]),
                                                   delay + d_slicer, ui),
        "vcm_mv": 1e3 * float(np.mean([g["vcm_mean_v"] for g in segs])),
        "vcm_span_mv": 1e3 * max(g["vcm_span_v"] for g in segs),
        "windows": windows,
    }


def lane_times(d_slicer: float, words: int, segments: int | None = None, ui: float = UI) -> tuple[float, float, int]:
    """(t_first, t_stop, per): the settling time and the end of each lane run (s), and the words
    asked of each of the `segments` runs (SEGMENTS when None), per = ceil(words / segments).

    t_first = max(SETTLE, 0.5 ns + d_slicer + PIPELINE), SETTLE and PIPELINE scaled by ui / UI,
    d_slicer (s) the delay from the transmitter to the
    slicer input (data_path_delay), ui the bit time (s; UI at 8 Gb/s): lane_figures reads the words
    at the clk_word edges from t_first - READ_LEAD_UI UI (half a word) to the run's end. t_stop =
    t_first + (per + 1/2) 16 UI + (per + 1) 16 UI WORD_SLOW, so that per + 1 word periods of a word
    clock up to WORD_SLOW slow fit between t_first - 8 UI and t_stop: each run reads at least
    per + 1 words (16 (per + 1) bits) whatever clk_word's phase. Without the WORD_SLOW term a clock
    0.02 % slow left one phase in 600 with a word fewer. Raises ValueError on a d_slicer that is
    not a finite positive time, words or segments under 1, or a ui that is not a positive time.
    """
    n_seg = SEGMENTS if segments is None else segments
    if not (np.isfinite(d_slicer) and 0 < d_slicer < MAX_DELAY):
        raise ValueError(f"d_slicer must be a delay in (0, {MAX_DELAY:g}) s, got {d_slicer!r}")
    if int(words) != words or int(n_seg) != n_seg or words < 1 or n_seg < 1:
        raise ValueError(f"words and segments must be whole numbers of at least 1, got {words!r}, {n_seg!r}")
    if not (np.isfinite(ui) and 0 < ui < 1e-9):
        raise ValueError(f"ui must be a bit time in (0, 1 ns), got {ui!r}")
    t_first = max(SETTLE * ui / UI, 0.5e-9 + d_slicer + PIPELINE * ui / UI)
    per = -(-int(words) // int(n_seg))
    t_stop = t_first + (per + 0.5) * 16 * ui + (per + 1) * 16 * ui * WORD_SLOW
    return t_first, t_stop, per


def run_lane(band: int, code: int, corner: str | None, folder: Path, *, words: int = WORDS,
             delays: tuple[float, float] | None = None, start: str | None = None,
             phase: tuple[float, np.ndarray] | None = None, plan: LanePlan | None = None,
             segments: int | None = None, tx_offset_ui: float = 0.0) -> dict:
    """The lane at a given band and DAC code: alignment, the plan's lane runs, their figures.

    band (0, 1 or 2) and code (0..255): the static control inputs, as given (by the logic on the
    link model). corner: a corner name, or None for the one signoff set. folder: where every
    simulation of the lane runs, each in its own subfolder. words: 16-bit words asked for in all.
    plan: the rate's (lane_plan; 8 Gb/s when None): the transmitter's bit time, the segments and
    the phase run's length. segments: the runs side by side, the plan's unless given (a margin
    scan runs one). tx_offset_ui: the transmitter is delayed this many UI past the alignment (the
    sampling phase moves that much earlier in the bits; 0 for the lane). The rest is what this lane
    would otherwise simulate itself, passed when the caller has just made it at the same corner,
    rate and code: delays (data_path_delay), start (start_state) and phase (f_ck in Hz and cki's
    rising edges in s, of a phase run from that start). Returns lane_figures' dict plus band, code,
    rate_gbps, ui_s, tx_delay_s, f_phase_hz (the phase run's clock, which sets the alignment only),
    segments, sent (each segment's bits, from bit 0 at tx_delay_s), bits_simulated, lane_cpu_s (the
    CPU seconds of the lane runs), and delays, start and phase as used (for a caller that runs the
    same lane again). f_ck_hz is the lane runs' own clock.
    """
    folder = Path(folder)
    plan = lane_plan() if plan is None else plan
    ui = plan.ui
    n_seg = plan.segments if segments is None else int(segments)
    vdd = spice.corner_vdd(corner)
    if delays is None:
        delays = data_path_delay(folder / "front_end", corner, ui)
    d_slicer, d_pad_centre = delays
    t_first, t_stop, per = lane_times(d_slicer, words, n_seg, ui)
    n_bits = int(t_stop / ui) + 16
    if start is None:
        stage("the lane's start state (operating point of the slice's analog part): start")
        start = start_state(band, code, corner, folder / "op")
        stage("the lane's start state: end")
    if phase is None:
        stage(f"phase run of the whole slice, {plan.phase_stop * 1e9:g} ns simulated: start")
        def attempt(t_stop: float, t_settle: float) -> np.ndarray:
            ph = folder / ("phase" if t_stop == plan.phase_stop else "phase_longer")
            run_lane_deck(ph, "phase", band=band, code=code, bits=segment_bits(0, n_bits), delay=0.5e-9,
                          t_stop=t_stop, corner=corner, wave="phase.txt", start=start, vectors=PHASE_VECTORS,
                          ui=ui)
            w = {k.replace("xs.", ""): v for k, v in spice.read_wrdata(ph / "phase.txt").items()}
            return ring.measure_clock(w, vdd=vdd, t_settle_s=t_settle)["rise_s"]
        f_ck, rise, _ = phase_edges(attempt, plan.phase_stop, PHASE_SETTLE, plan.phase_longer)
        phase = (f_ck, rise)
        stage(f"phase run: end, cki at {f_ck / 1e9:.5f} GHz")
    f_phase, edges = phase
    t_mid = 0.5 * (t_first - 16 * ui + t_stop)
    delay = align(np.asarray(edges), f_phase, d_slicer, t_mid, ui) + float(tx_offset_ui) * ui

    def lane_run(seg: int):
        sent = segment_bits(seg, n_bits, plan.segment_offset)
        sub = folder / f"segment{seg}"
        stage(f"lane segment {seg} of {n_seg}, {t_stop * 1e9:.3f} ns simulated ({t_stop / ui:.0f} bits): start")
        run_lane_deck(sub, "lane", band=band, code=code, bits=sent, delay=delay, t_stop=t_stop,
                      corner=corner, wave="lane.txt", start=start, ui=ui)
        stage(f"lane segment {seg}: end")
        return sent, spice.read_wrdata(sub / "lane.txt")

    cpu0 = _child_cpu()
    with ThreadPoolExecutor(n_seg) as pool:
        runs = list(pool.map(lane_run, range(n_seg)))
    lane_cpu = _child_cpu() - cpu0
    fig = lane_figures(runs, delay, d_slicer, d_pad_centre, vdd, t_first, ui)
    fig.update(band=band, code=code, rate_gbps=plan.rate_gbps, ui_s=ui, tx_delay_s=delay, f_phase_hz=f_phase,
               segments=n_seg, sent=[r[0] for r in runs], bits_simulated=n_seg * t_stop / ui,
               lane_cpu_s=lane_cpu, delays=delays, start=start, phase=phase)
    return fig


MODEL_EYE_STEP_S = 0.5e-12
"""Time step of the model's slicer-input waveform for its eye, s (the eye interpolates crossings)."""


def model_windows(params, sent, delay: float, windows, ui: float = UI) -> list:
    """The model's slicer-input waveform over each lane window, as eye.Window with the same bits.

    sent[i]: the bits of segment i from bit 0, which starts at the transmitter's EMF at delay (s);
    windows[i]: the lane's eye.Window of that segment. The model's waveform
    (link.slicer_waveform, with params at the lane's rate: their pulse's own bit time) is taken on
    a uniform grid of MODEL_EYE_STEP_S over the window and 2 ui (the bit time, s) either side.
    """
    from . import link
    if len(sent) != len(windows) or not windows:
        raise eye.EyeError(f"model eye: {len(sent)} segments of bits against {len(windows)} windows")
    out = []
    for bits, w in zip(sent, windows):
        t = np.arange(w.t_start - 2 * ui, w.t_stop + 2 * ui, MODEL_EYE_STEP_S)
        v = link.slicer_waveform(params, np.asarray(bits), delay, t, ui_s=ui)
        out.append(eye.Window(t, v, w.t_start, w.t_stop, w.bits, w.t_bit0))
    return out


def error_pct(model: float, transistors: float) -> float:
    """100 |model - transistors| / transistors (%); transistors must be positive."""
    if not (np.isfinite(model) and np.isfinite(transistors)) or transistors <= 0:
        raise ValueError(f"error_pct needs a positive transistor figure, got {transistors!r} (model {model!r})")
    return 100.0 * abs(model - transistors) / transistors


def lane_bench(corner: str | None, folder: Path, words: int = WORDS, plot: Path | None = None,
               rate_gbps: float = RATE_GBPS) -> list[str]:
    """The lane bench (module docstring) at a data rate (Gb/s): its `name = number` lines.

    At a rate other than 8 Gb/s (the bench lane4g: 4.0) the block measurements add the slicer-input
    pulse at that rate (skacq.blocks.measure's rates), and the model at that rate
    (skacq.blocks.params_at_rate: that pulse, every other figure as measured once) is the one the
    logic trains on, with the transmitter at the rate, and the one whose eye is set against the
    transistors'; the transistor lane runs at the rate's plan (lane_plan)."""
    from . import acquire, blocks
    plan = lane_plan(rate_gbps)
    at_rate = abs(plan.rate_gbps - RATE_GBPS) > 1e-9
    stage(f"block measurements and the data-path delay at {plan.rate_gbps:g} Gb/s: start (in {folder})")
    with ThreadPoolExecutor(2) as pool:
        # at 8 Gb/s the calls of before, argument for argument
        meas = (pool.submit(blocks.measure, corner, folder / "blocks", rates=(plan.rate_gbps,)) if at_rate
                else pool.submit(blocks.measure, corner, folder / "blocks"))
        delays = (pool.submit(data_path_delay, folder / "front_end", corner, plan.ui) if at_rate
                  else pool.submit(data_path_delay, folder / "front_end", corner))
        try:
            params, res = meas.result()
        except blocks.BadCircuit as bad:
            delays.result()
            return no_lane_lines(words, f"no model to train on: {bad.reason}")
        d_slicer, d_pad_centre = delays.result()
    stage("block measurements and the data-path delay: end")
    blk = blocks.figure_lines(params, res)
    if at_rate:
        rate_params, bad_rates = blocks.rate_models(params, res.get("rate_pulses", {}))
        blk += blocks.rate_pulse_lines(res, bad_rates)
        if blocks.rate_key(plan.rate_gbps) in bad_rates:
            return blk + no_lane_lines(words, f"no model to train on at {plan.rate_gbps:g} Gb/s: "
                                       f"{bad_rates[blocks.rate_key(plan.rate_gbps)]}")
        params_r = rate_params[blocks.rate_key(plan.rate_gbps)]
    else:
        params_r = params
    stage(f"training on the model at {plan.rate_gbps:g} Gb/s (cdr_ctrl in Icarus): start")
    try:
        tr = (acquire.train(params_r, folder / "train", rate_gbps=plan.rate_gbps) if at_rate
              else acquire.train(params_r, folder / "train"))
    except acquire.TrainingNoLock as e:
        return blk + no_lane_lines(words, str(e))
    band, code = int(tr["band"]), int(tr["code"])
    stage(f"training on the model: end, lock in {tr['lock_time_us']:.3f} us at band {band} code {code}")
    fig = run_lane(band, code, corner, folder, words=words, delays=(d_slicer, d_pad_centre), plan=plan)
    if fig["unaligned"]:
        return blk + [f"rate_gbps = {plan.rate_gbps:g}"] + unaligned_lines(band, code, tr, params, fig)
    m_windows = model_windows(params_r, fig["sent"], fig["tx_delay_s"], fig["windows"], plan.ui)
    model_eye = eye.eye_of_runs(m_windows, plan.ui)
    lines = blk + [
        f"rate_gbps = {plan.rate_gbps:g}",
        f"band = {band}", f"code = {code}", f"train_lock_time_us = {tr['lock_time_us']:.3f}",
        f"f_model_ghz = {params.f_hz[band, code] / 1e9:.5f}",
        f"f_ck_ghz = {fig['f_ck_hz'] / 1e9:.5f}",
        f"f_phase_ghz = {fig['f_phase_hz'] / 1e9:.5f}",
        f"tx_delay_ps = {fig['tx_delay_s'] * 1e12:.2f}",
        f"sample_phase_ui = {fig['sample_phase_ui']:.3f}",
        f"bit_errors = {fig['bit_errors']}",
        f"bits_compared = {fig['bits_compared']}",
        f"eye_height_mv = {fig['eye_height_mv']:.1f}",
        f"eye_width_ui = {fig['eye_width_ui']:.3f}",
        f"model_eye_height_mv = {model_eye.height_v * 1e3:.1f}",
        f"model_eye_width_ui = {model_eye.width_ui:.3f}",
        f"eye_height_error_pct = {error_pct(model_eye.height_v * 1e3, fig['eye_height_mv']):.2f}",
        f"eye_width_error_pct = {error_pct(model_eye.width_ui, fig['eye_width_ui']):.2f}",
        f"latency_ui = {fig['latency_ui']:.2f}",
        f"energy_pj_per_bit = {fig['energy_pj_per_bit']:.3f}",
        f"vcm_mv = {fig['vcm_mv']:.2f}",
        f"vcm_span_mv = {fig['vcm_span_mv']:.3f}",
        f"segments = {fig['segments']}",
        f"bits_simulated = {fig['bits_simulated']:.0f}",
        f"lane_cpu_s_per_bit = {fig['lane_cpu_s'] / fig['bits_simulated']:.2f}",
    ]
    name = spice.corner_name()
    for png in [folder / "eye.png"] + ([plot] if plot else []):
        plot_eye_runs(fig["windows"], plan.ui, fig["eye"], png, f"slicer-input eye, transistors, {name}, "
                      f"{plan.rate_gbps:g} Gb/s, {fig['bits_compared']} bits, {fig['segments']} lane runs",
                      beside=(m_windows, model_eye, f"the link model at {name}, {plan.rate_gbps:g} Gb/s, the same bits"))
    return lines


def unaligned_lines(band: int, code: int, tr: dict, params, fig: dict) -> list[str]:
    """The lane's figures when the words of a segment never align (lane_figures' unaligned): the
    bit counts (bit_errors: the best alignments' errors, bits_compared: the bits they compared;
    bit_errors over 10 % of them fails its row), the run's diagnostics that need no alignment, and
    a line for each such segment; the eye, latency, energy and the model's agreement are not
    printed (their rows fail as not measured). lane_figures has said on stderr what it saw."""
    return [f"band = {band}", f"code = {code}", f"train_lock_time_us = {tr['lock_time_us']:.3f}",
            f"f_model_ghz = {params.f_hz[band, code] / 1e9:.5f}",
            f"f_phase_ghz = {fig['f_phase_hz'] / 1e9:.5f}",
            f"tx_delay_ps = {fig['tx_delay_s'] * 1e12:.2f}",
            *[f"# lane: segment {k}: {why}" for k, why in fig["unaligned"]],
            "# eye, latency, energy and the model's agreement: not measured (words that never align)",
            f"bit_errors = {fig['bit_errors']}", f"bits_compared = {fig['bits_compared']}",
            f"segments = {fig['segments']}", f"bits_simulated = {fig['bits_simulated']:.0f}",
            f"lane_cpu_s_per_bit = {fig['lane_cpu_s'] / fig['bits_simulated']:.2f}"]


def no_lane_lines(words: int, why: str) -> list[str]:
    """The lane's figures when the logic found no band and code to run the transistor slice at (the
    model's training did not lock, or the blocks make no model to train on): the slice receives no
    word, so every bit that the lane asks for (words x 16) is counted an error and none is compared
    (bit_errors = 16 words, bits_compared = 0: both rows fail); the eye, latency, energy and the
    model's agreement are not measured (no transistor run), and their rows fail as not measured. why
    goes to stderr."""
    print(f"# lane: {why}; the transistor slice is not run: bit_errors counts every one of the "
          f"{16 * words} bits asked for, bits_compared = 0", file=sys.stderr, flush=True)
    return [f"# lane: {why}", f"bit_errors = {16 * words}", "bits_compared = 0"]


def no_model_lines(why: str, cr_rates=None) -> list[str]:
    """The model bench's figures when the blocks make no model that can run (skacq.blocks.BadCircuit:
    no code of the ring gives a regular clock, or the slicer input has no NRZ eye): no start can be
    run, so each of the 8 Gb/s starts (skacq.acquire.default_starts) and of the continuous-rate
    starts (skacq.acquire.cr_starts at cr_rates) is counted unlocked (lock_starts = unlocked_starts,
    cr_lock_starts = cr_unlocked_starts; their rows fail), no lock time, lock words and no jitter
    tolerance are printed (their rows fail as not measured), and neither false_locks, cr_false_locks
    nor the rates run are printed (nothing ran; their rows fail as not measured too). why goes to
    stderr."""
    from . import acquire
    n = len(acquire.default_starts())
    n_cr = acquire.cr_start_count(acquire.CR_RATES_GBPS if cr_rates is None else cr_rates)
    print(f"# model: {why}; no start is run: all {n} (and the {n_cr} of the continuous-rate run) are "
          "counted unlocked", file=sys.stderr, flush=True)
    return [f"# model: {why}", f"lock_starts = {n}", f"unlocked_starts = {n}",
            f"cr_lock_starts = {n_cr}", f"cr_unlocked_starts = {n_cr}",
            "# lock_time_us, false_locks, jtol_5mhz_uipp, cr_*: not measured (no model to run)"]


def cr_lines(cr: dict, jt: dict) -> list[str]:
    """The continuous-rate run's lines from skacq.acquire.cr_figures (cr) and judge_jtol at 4 Gb/s
    (jt): the figures, with no cr_lock_words or cr_lock_time_us when no start locked (their rows
    fail), the worst starts, and a comment line for each rate:
    `# cr R Gb/s: worst lock W words, T us (START); hand-over LO % (START) to HI % (START); S starts,
    L locked, F false, U unlocked` (`no start locked` in place of the lock when none did, `no
    hand-over` when none handed over), which plot_model.cr_rate_lines reads back."""
    lines = [f"cr_rates = {cr['cr_rates']}", f"cr_rate_min_gbps = {cr['cr_rate_min_gbps']:.2f}",
             f"cr_rate_max_gbps = {cr['cr_rate_max_gbps']:.2f}", f"cr_lock_starts = {cr['cr_lock_starts']}"]
    if cr["cr_lock_words"] is None:
        lines.append("# cr_lock_words, cr_lock_time_us: no start locked at any rate, so no lock figure")
    else:
        lines += [f"cr_lock_words = {cr['cr_lock_words']}", f"cr_lock_time_us = {cr['cr_lock_time_us']:.3f}"]
    lines += [f"cr_false_locks = {cr['cr_false_locks']}", f"cr_unlocked_starts = {cr['cr_unlocked_starts']}"]
    by_name = {s["name"]: s for s in cr.get("starts", ())}
    for key, what in (("worst_words", "lock words"), ("worst_us", "lock time")):
        n = cr[key]
        if n is None:
            continue
        s, v = by_name.get(n, {}), cr["verdicts"][n]
        where = (f"band {s['init_band']} code {s['init_code']}" if s.get("warm") else "cold (band select)") if s else "?"
        lines.append(f"# cr worst {what}: {n} ({s.get('rate_gbps', float('nan')):.2f} Gb/s, {where}, "
                     f"{s.get('kind', '?')}): {v.lock_word + 1} words, {v.lock_time_s * 1e6:.3f} us")
    for r, d in cr["per_rate"].items():
        lock = ("no start locked" if d["words"] is None
                else f"worst lock {d['words']} words, {d['us']:.3f} us ({d['worst']})")
        h = d["handover"]
        ho = ("no hand-over" if h is None else
              f"hand-over {h['slowest_pct']:+.2f} % ({h['slowest']}) to {h['fastest_pct']:+.2f} % ({h['fastest']})")
        lines.append(f"# cr {r:.2f} Gb/s: {lock}; {ho}; {d['starts']} starts, {d['locked']} locked, "
                     f"{d['false']} false, {d['unlocked']} unlocked")
    lines += [f"cr_jtol_5mhz_4g_uipp = {jt['jtol_5mhz_uipp']:.3f}",
              f"cr_jtol_4g_rj_ui_rms = {jt['jtol_rj_ui_rms']:.4f}",
              f"cr_jtol_4g_noise_mv_rms = {jt['jtol_noise_mv_rms']:.3f}"]
    if jt.get("not_run"):                      # no model at 4 Gb/s: no lock code, so no K_P step
        lines.append(f"# cr jtol at 4 Gb/s: {jt['not_run']}; no amplitude passed")
    else:
        lines.append(f"cr_jtol_4g_kp_step_ppm = {jt['jtol_kp_step_ppm']:.0f}")
    if not jt["locked_before"]:
        lines.append("# cr jtol at 4 Gb/s: no lock before the jitter, so no amplitude passed")
    for A, ok, ber in zip(jt["amplitudes"], jt["passed"], jt["rates"]):
        lines.append(f"# cr jtol 4 Gb/s {A:.2f} UIpp: {'pass' if ok else 'fail'}, estimated error rate {ber:.3g}")
    return lines


def start_lines(verdicts: dict, traces: dict) -> list[str]:
    """A comment line for each start (lock or NO LOCK, its lock time, the verdict's reason, where the
    model's clock stopped), and the stall said on stderr."""
    from . import acquire
    lines = []
    for name, v in verdicts.items():
        stall = acquire.stall_of(traces[name])
        where = "" if stall is None else f"; no clock from word {stall[0]} (band {stall[1]} code {stall[2]})"
        if stall is not None:
            print(f"# model: start {name}: the logic set band {stall[1]} code {stall[2]} (word {stall[0]}), where "
                  "the ring gives no regular clock: the start ends there, unlocked", file=sys.stderr, flush=True)
        lines.append(f"# start {name}: {'lock' if v.locked else 'NO LOCK'} "
                     f"{v.lock_time_s * 1e6 if v.lock_time_s is not None else float('nan'):.3f} us; {v.reason}{where}")
    return lines


def _tag(x: float) -> str:
    """An offset in % as part of a figure's name: -10 -> m10, 3.5 -> p3p5."""
    s = f"{abs(x):g}".replace(".", "p")
    return ("m" if x < 0 else "p") + s


FD_RATE_PHASES_MIN = 5
"""Fewest clock phases of each model flag rate (fd_rate_lines, fd_rate_phases)."""
FD_RATE_BITS = 8000
"""Bit slots of each phase's run in fd_rate_lines (500 words: 0.7 to 1.3 us at -30 to +30 %)."""


def fd_rate_phases(offset_pct: float, n_min: int = FD_RATE_PHASES_MIN) -> int:
    """The clock phases over which fd_rate_lines runs the model at an offset x (%): the smallest
    n >= n_min that shares no factor with a, where the clock's period in UI is

        T / UI = 2 (1 + x / 100) = a / b   (lowest terms; x taken to 1e-6 %).

    The data's edges lie on whole UI, so against a fixed clock they meet a phases of it only,
    T / a apart (PRBS7 at exactly +20 %: T = 12/5 UI, 12 phases 25 ps apart at 8 Gb/s). n runs,
    the first cki edge of run k moved by k T / n (skacq.link.fd_flag_rates' phases), meet a n / d
    phases, d = gcd(a, n): two runs (or half a period) at +20 % stay on the 12 (d = 2), where one
    lattice point more or less inside a window's few ps decides the rate (0.0008 up flags a ns
    against 0.110 over 47 phases on the ss fit of `.ci/run` on ffdbd28); with d = 1 the n lattices
    interleave, T / (a n) apart (5 ps at +20 %). ValueError for an offset that is not finite or
    not above -100 %, or n_min below 1."""
    from fractions import Fraction
    x = float(offset_pct)
    if not math.isfinite(x) or x <= -100:
        raise ValueError(f"an offset must be a finite percentage above -100, got {offset_pct!r}")
    if isinstance(n_min, bool) or int(n_min) != n_min or n_min < 1:
        raise ValueError(f"n_min must be a positive integer, got {n_min!r}")
    a = (2 * (1 + Fraction(x).limit_denominator(10 ** 6) / 100)).numerator
    n = int(n_min)
    while math.gcd(a, n) != 1:
        n += 1
    return n


def fd_rate_lines(params, rates: dict, rate_gbps: float = RATE_GBPS) -> list[str]:
    """The frequency detector's flag rates against offset: transistors (skacq.fdmeas.flag_rates,
    the clock swept with the data at rate_gbps, 8 Gb/s unless given) and the model
    (skacq.link.fd_flag_rates with params, which must be the model at that rate, the clock at
    rate / 2 / (1 + x) against the data, as on the transistors). The transistors' clock sweeps, so
    it meets the data at every phase; the model's clock is fixed at each offset, so each offset
    runs over fd_rate_phases(x) phases of it (FD_RATE_BITS bit slots each) chosen off the lattice
    of phases that the data's edges meet at that offset."""
    from . import link
    lines = []
    f_half = float(rate_gbps) * 1e9 / 2
    for i, x in enumerate(np.asarray(rates["offsets_pct"], dtype=float)):
        f_ck = f_half / (1 + x / 100)
        m = link.fd_flag_rates(params, [x], bits=FD_RATE_BITS, clock_hz=f_ck, phases=fd_rate_phases(x))
        lines += [f"fdr_up_per_ns_tr_{_tag(x)} = {float(rates['up_per_ns'][i]):.4f}",
                  f"fdr_up_per_ns_model_{_tag(x)} = {float(m['up_per_ns'][0]):.4f}",
                  f"fdr_dn_per_ns_tr_{_tag(x)} = {float(rates['dn_per_ns'][i]):.4f}",
                  f"fdr_dn_per_ns_model_{_tag(x)} = {float(m['dn_per_ns'][0]):.4f}"]
    return lines


def dead_zone_lines(res: dict, lines: list[str]) -> list[str]:
    """fd_faster's dead zone at 4, 6 and 8 Gb/s from the block measurements' results (skacq.blocks:
    dead_zones at DEAD_ZONE_RATES_GBPS, dead_zone_lines): fd_dead_zone_min_pct, the rate where it
    lies, and each rate's lone bit, window and dead zone. When a rate's window or lone bit is missing
    (a run not made, a half that never flagged, a window that closes) the check can't run: the
    lines made so far are printed (they stand) and the BlockError passes, so the bench fails."""
    from . import blocks
    try:
        return blocks.dead_zone_lines(blocks.dead_zones(res, blocks.DEAD_ZONE_RATES_GBPS))
    except blocks.BlockError:
        print("\n".join(lines), flush=True)
        raise


def model_bench(corner: str | None, folder: Path, plots: Path | None = None, rates: bool = False,
                cr_rates=None, fd_rate_gbps: float = RATE_GBPS) -> list[str]:
    """The model bench (module docstring): its `name = number` lines. rates: also the detector's
    flag rates on transistors against the model's (fd_rate_lines; about 450 CPU s a corner, so a
    make target's, not CI's); plots needs them. cr_rates: the continuous-rate run's rates (Gb/s;
    skacq.acquire.CR_RATES_GBPS by default). fd_rate_gbps: the data rate of the flag rates (8 Gb/s
    unless given: make fd-rates FD_RATE=4), the model's at that rate (its own pulse, measured with the
    continuous-rate run's) beside the transistors'; the plots stay 8 Gb/s's."""
    from . import acquire, blocks, fdmeas
    cr_rates = acquire.CR_RATES_GBPS if cr_rates is None else cr_rates
    rates = rates or plots is not None
    stage(f"block measurements{' and the flag rates on transistors' if rates else ''}: start (in {folder})")
    at_fd = rates and abs(float(fd_rate_gbps) - RATE_GBPS) > 1e-9
    if plots is not None and at_fd:
        raise ValueError("the model bench's plots are 8 Gb/s's: no --plots with --fd-rate")
    pulse_at = tuple(cr_rates) + (acquire.CR_JTOL_RATE_GBPS,) + ((float(fd_rate_gbps),) if at_fd else ())
    with ThreadPoolExecutor(2) as pool:
        meas = pool.submit(blocks.measure, corner, folder / "blocks", rates=pulse_at,
                           dead_zone_rates=blocks.DEAD_ZONE_RATES_GBPS)
        fdr = (None if not rates else
               pool.submit(fdmeas.flag_rates, corner, folder / "fd_rates", rate_gbps=float(fd_rate_gbps)) if at_fd
               else pool.submit(fdmeas.flag_rates, corner, folder / "fd_rates"))
        try:
            params, res = meas.result()
        except blocks.BadCircuit as bad:
            if fdr is not None:
                fdr.result()
            lines = no_model_lines(bad.reason, cr_rates)
            return lines + dead_zone_lines(bad.results, lines)
        if fdr is not None:
            res = dict(res, rates=fdr.result())
    stage("block measurements: end")
    rate_params, bad_rates = blocks.rate_models(params, res.get("rate_pulses", {}))
    lines = (blocks.figure_lines(params, res) + blocks.rate_pulse_lines(res, bad_rates)
             + ([] if not rates else
                fd_rate_lines(rate_params[blocks.rate_key(fd_rate_gbps)], res["rates"], fd_rate_gbps) if at_fd
                else fd_rate_lines(params, res["rates"])))
    lines += dead_zone_lines(res, lines)
    n_proc = acquire.loop_processes()
    stage(f"lock from every starting point at 8 Gb/s and at every rate, jitter tolerance at 8 and 4 Gb/s, "
          f"on the model in {n_proc} cocotb processes: start")
    try:
        runs = acquire.model_runs(params, folder / "lock", cr_rates, n_proc, rate_params=rate_params,
                                  bad_rates=bad_rates)
    except acquire.JudgeError:
        print("\n".join(lines), flush=True)   # the block figures stand; the bench still fails
        raise
    stage("lock runs: end")
    lk, jt = runs["lock"], runs["jtol"]
    # lock_time_us holds over the starts that locked; with none, no lock time is printed (its row fails)
    lines += ([f"lock_time_us = {lk['lock_time_us']:.3f}"] if lk["lock_time_us"] is not None
              else ["# lock_time_us: no start locked, so no lock time"])
    lines += [f"lock_starts = {lk['lock_starts']}", f"false_locks = {lk['false_locks']}",
              f"unlocked_starts = {lk['unlocked_starts']}", f"# worst start: {lk['worst_start']}"]
    if lk["handover"] is not None:                   # the first hand-over of each start: clock against data
        h = lk["handover"]
        lines += [f"handover_slowest_pct = {h['slowest_pct']:.2f}", f"handover_fastest_pct = {h['fastest_pct']:.2f}",
                  f"# hand-over: slowest at {h['slowest']}, fastest at {h['fastest']}"]
    lines += start_lines(lk["verdicts"], lk["traces"])
    lines += [f"jtol_5mhz_uipp = {jt['jtol_5mhz_uipp']:.3f}",
              f"jtol_rj_ui_rms = {jt['jtol_rj_ui_rms']:.4f}",
              f"jtol_noise_mv_rms = {jt['jtol_noise_mv_rms']:.3f}",
              f"jtol_kp_step_ppm = {jt['jtol_kp_step_ppm']:.0f}"]
    if not jt["locked_before"]:
        lines.append("# jtol: no lock before the jitter, so no amplitude passed")
    for A, ok, ber in zip(jt["amplitudes"], jt["passed"], jt["rates"]):
        lines.append(f"# jtol {A:.2f} UIpp: {'pass' if ok else 'fail'}, estimated error rate {ber:.3g}")
    lines += cr_lines(runs["cr"], runs["cr_jtol"])
    lines += start_lines(runs["cr"]["verdicts"], runs["cr"]["traces"])
    lines.append(f"# lock runs: {runs['cases']} cases in {runs['processes']} cocotb processes side by side, "
                 f"{runs['wall_s']:.0f} s of wall time, {runs['cpu_s']:.0f} CPU s in the cases")
    if plots is not None:
        from . import plot_model
        plot_model.training_trace(lk["traces"], params, plots / "training.png", spice.corner_name())
        plot_model.jtol_curve(jt, plots / "jtol.png", spice.corner_name())
        plot_model.flag_rates(res["rates"], params, plots / "fd_rates.png", spice.corner_name())
    return lines


def main(argv=None) -> int:
    p = argparse.ArgumentParser(description="the lane and model benches of the slice")
    p.add_argument("--bench", choices=("lane", "model"), default="lane")
    p.add_argument("--words", type=int, default=WORDS, help="lane: 16-bit words compared in all, over the segments")
    p.add_argument("--rate", default=None, metavar="GBPS",
                   help="lane: the data rate in Gb/s, 4 to 8 (default 8; the bench lane4g runs 4.0)")
    p.add_argument("--plot", type=Path, help="lane: also write the slicer-input eye to this PNG (always eye.png in the run's folder)")
    p.add_argument("--plots", type=Path, help="model: write the training trace, jitter tolerance and flag-rate plots into this folder")
    p.add_argument("--fd-rates", action="store_true", help="model: also the detector's flag rates on transistors against the model's")
    p.add_argument("--fd-rate", default=None, metavar="GBPS",
                   help="model: the data rate of --fd-rates, 4 to 8 Gb/s (default 8)")
    p.add_argument("--cr-rates", default=None, metavar="START:STOP:STEP or R1,R2,...",
                   help="model: the continuous-rate run's data rates in Gb/s, within 4 to 8 (default 4:8:0.5)")
    a = p.parse_args(argv)
    from . import acquire
    try:
        cr_rates = acquire.CR_RATES_GBPS if a.cr_rates is None else acquire.parse_rates(a.cr_rates)
        if a.bench == "model":
            acquire.loop_processes()                 # a garbled $SKACQ_SPICE_JOBS fails before any run
        rate = RATE_GBPS if a.rate is None else lane_plan(float(a.rate)).rate_gbps
        fd_rate = RATE_GBPS if a.fd_rate is None else lane_plan(float(a.fd_rate)).rate_gbps
        if a.fd_rate is not None and not (a.bench == "model" and a.fd_rates):
            raise ValueError("--fd-rate is the model bench's, with --fd-rates")
        if a.plots is not None and abs(fd_rate - RATE_GBPS) > 1e-9:
            raise ValueError("the model bench's plots are 8 Gb/s's: no --plots with --fd-rate")
    except ValueError as err:
        print(f"error: --cr-rates {a.cr_rates!r}: {err}" if isinstance(err, acquire.RateListError)
              else f"error: {err}", file=sys.stderr)
        return 2
    if a.rate is not None and a.bench != "lane":
        print("error: --rate is the lane's (the model bench runs every rate of --cr-rates)", file=sys.stderr)
        return 2
    corner = None if os.environ.get("SIGNOFF_HEADER") else spice.corner_name()
    sub = a.bench if abs(rate - RATE_GBPS) < 1e-9 else f"{a.bench}{rate:g}g".replace(".", "p")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / sub / spice.corner_name())
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if a.bench == "lane":
            lines = lane_bench(corner, folder, a.words, a.plot, rate)
        else:
            lines = (model_bench(corner, folder, a.plots, a.fd_rates, cr_rates, fd_rate) if a.fd_rate is not None
                     else model_bench(corner, folder, a.plots, a.fd_rates, cr_rates))
    except Exception as err:  # a check that can't run fails: nothing is printed as a figure
        print(f"error: {type(err).__name__}: {err}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    print(f"bench_cpu_s = {_child_cpu():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
