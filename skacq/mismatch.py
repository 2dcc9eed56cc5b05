"""The clock path over seeded mismatch: the mismatch bench (`python3 -m skacq.mismatch`).

What it measures, at the corner that $SIGNOFF_CORNER names (tt by hand), with each seed's own copy
of bias_gen, of idac and of the ring's four ring_stage, and prints

    idac_dnl_min_lsb   the smallest DNL of the DAC over every code and DAC seed (LSB)
    idac_dnl_max_lsb   the largest (LSB)
    idac_seeds         the DAC seeds behind them (DAC_SEEDS, at least 50)
    ib_ctle_sigma_pct  the spread (sigma, n - 1) of bias_gen's ib_ctle over the DAC seeds, as % of its mean
    ib_lim_sigma_pct   the same of ib_lim
    ring_fmax_ghz      the lowest over the ring seeds of each seed's highest band end (band 2 code 255, GHz)
    ring_fmin_ghz      the highest over the ring seeds of each seed's lowest band end (band 0 code 0, GHz)
    ring_overlap_pct   the smallest over the ring seeds of each seed's smallest overlap of neighbouring
                       bands (skacq.ring.band_figures' definition, from all six runs, %)
    ring_seeds         the ring seeds behind them (RING_SEEDS, at least 10)
    din_skew_sigma_ps  the spread (sigma, n - 1) over DIN_SEEDS seeds of din_buf and its bias_gen of the
                       narrowest lone bit as fd_faster takes it (din's rise to dinb's rise for a lone
                       '1', dinb's rise to din's rise for a lone '0'), on the channel's slicer-input
                       waveform (ps; the din part, below)

and, for the designer, the worst seed and code of each DNL figure (idac_dnl_min_seed,
idac_dnl_min_code, idac_dnl_max_seed, idac_dnl_max_code), the seeds whose DAC has a falling step
(idac_falling_seeds: a DNL under -1 LSB) and that miss either DNL row (idac_failing_seeds), the
spread of the tail current over the DAC seeds at codes 0, 128 and 255 (idac_tail_cCODE_ua, the
mean, and idac_tail_cCODE_sigma_pct, its standard deviation as a share of it), the bias currents'
means (ib_ctle_mean_ua, ib_lim_mean_ua), the seed furthest from each mean (ib_ctle_worst_seed,
ib_lim_worst_seed) and the seeds behind them (bias_seeds), the worst ring seed of each ring figure
(ring_fmax_seed, ring_fmin_seed, ring_overlap_seed), each seed's DNL ends, bias currents and band
ends on stderr, and the CPU seconds of the DAC part, of the bias part and of the ring part. Stages go to
stderr. The cells are $SIGNOFF_NETLIST's under signoff, else spice/*.sp; the ring level is
spice/ring.sp; the corner is $SIGNOFF_HEADER / $SIGNOFF_CORNER (skacq.spice.header).

Mismatch law: the sampler bench's (skacq.seeds: delvtrand = z sigma_vt_fin / sqrt(nfin nf m) on
every transistor of a fixed-seed copy). Seed k copies bias_gen as bias_gen_s<k>, idac as idac_s<k>
and ring_stage once for each stage of the ring (ring_stage_s<k>_1 .. _4, each its own draw), and the
ring level as ring_s<k> with its four stages renamed to them (ring_copy). Each copy draws stream j
of seed k, default_rng([SEED, k, j]) with j = STREAMS[cell] (STAGE_STREAM + i for stage i), so a
seed's draws are reproducible, are independent between cells, and do not depend on how many seeds
run or on the other cells' devices. The DAC of ring seed k is DAC seed k's copy, the same draw.
clk_buf stays nominal: it takes the ring's phases after the frequency is set (its input is
AC-coupled and self-biased, spice/clk_buf.sp), so its mismatch moves duty and phase, not the band
ends that the rows hold; and the bench reference is the bench's, not the IP's. The loads of
ib_ctle and ib_lim are the slice's: the input diodes of ctle and din_buf (NB of each, picked out by
the port ib, load_lines), each with seed k's draw of its cell (streams 3 and 4), so that the pin
levels that the mirrors' outputs see move with the diodes' own mismatch as in the slice.

The bias rows (bias_ctle_seeds, bias_lim_seeds: "the spread (sigma) of each mirror's output
current over the DAC's seeds, as a share of the mean"): in each DAC deck the seed's bias_gen
sources ib_ctle and ib_lim through 0 V ammeters (Vmc_s<k>, Vml_s<k>) into those diodes; the
currents are read at code 0 of the DAC table (they share no node with the code lines; read_bias),
and ib_*_sigma_pct = 100 x std(n - 1) / mean over the seeds (bias_figures). Where a locked row
judges them and no DAC row does (bias_needed, dac_needed), the bias part runs alone: each seed's
DAC deck at code 0 only, one op a seed (run_bias), the cheapest run of the same operating points.
A seed whose op fails there, or whose current is not positive, gives BIAS_FAILED_PCT for the
figure and the bench says which seed on stderr; in the DAC part a seed whose codes no method
converges fails the whole bench (read_dac_table), as before. The ring level's instance of a stage
with a multiplier (m=) is refused (ring_copy), not split into copies: its parallel stages would
share one draw. A sigma_vt_fin that is not positive fails the bench (skacq.seeds refuses it: at 0
every copy would be the nominal cell).

The DAC's steps (dac_deck, over DAC_SEEDS seeds): "the DAC's output current into the ring's tails
at every code; an LSB is that seed's own mean step, (I(255) - I(0)) / 255" (the specification's
rows). DNL at code k = (I(k+1) - I(k)) / LSB - 1, for k = 0 .. 254 (the step from code k to k + 1);
idac_dnl_min_lsb and _max_lsb are the smallest and largest over every code and seed. The current
into the ring's tails is that of the seed's four tails alone, held at the ring's tail voltage: the
seed's bias_gen copy, fed the bench reference, sources ib_dac into its idac copy, whose vbn drives
the tail devices of the seed's four ring_stage copies (tail_lines: each with its own stage's draw,
the draw that the ring part's stage has), their drains held at TAIL_V by one source whose current
is the figure. Why the tails alone and not the four whole stages at DC (each input held so that
one side carries the tail, on a supply of their own): the stages draw no DC current into vbn or
vbp, so the DAC's operating point and each tail's current are the same either way but for the
tail's drain voltage, which a held stage sets by its input device (a nominal stage's tail node at
0.33 to 0.23 V from code 0 to 255 at tt, 0.27 to 0.16 V at ss, 0.40 to 0.29 V at ff) and TAIL_V
holds at 0.22 V; the DNL hardly moves with it (TAIL_V at 0.19 and 0.34 V moved each DNL end of five
seeds by under 0.6 %); and the 27 devices of each stage cost four times the CPU: one seed's 256
codes took 55 CPU s with its four stages, 13 CPU s with its four tails (tt;
doc/notes/mismatch-bench.md). The tails are picked out by the cell's ports, not
by name: every transistor of ring_stage with its gate on vbn, which must have its source and bulk
on vss (tail_lines refuses another tail, so a redesign that changes it fails the bench, it is not
measured wrong). bias_gen and idac are copied whole, whatever devices they hold.
The codes come from one `.dc` sweep a seed (dac_sweep_deck): a bench source Vcode swept 0 to 255
by 1, each code line a B source of the bench deck at 0 or vdd (bit i of the code, SWEEP_BIT) behind
R_CODE_OHM, with reltol 1e-5 (idac_dnl's note: ngspice's default 1e-3 accepts branch currents about
0.1 % off, about an LSB, and read steps of 0.61 to 1.39 LSB where 1e-5 read 0.81 to 1.01). Each
point starts from the solution of the code before and took about 13 Newton iterations (ss, seeds 0
and 40: 2951 for the 256 codes), where an op from nothing took about 100; at a point whose continuation fails (the large carries) ngspice falls back to its own
whole op procedure. Against one op a code (dac_deck: a `.control` loop with `alter` on the code
sources, as benches/blocks/idac_dnl.sp, each op trying OP_LADDER until one converges) the sweep
read every step of seeds 0, 1, 24 and 40 at ss and of seeds 0, 24, 25 and 40 at tt within 6e-4
LSB (the tail currents within 1.4e-6 of each other), each DNL end within 3.4e-4 LSB at the same
code, at 1.6 to 12.5 CPU s a seed against 12.5 to 25.7 (doc/notes/mismatch-bench.md, section 8).
A deck whose sweep fails (an ngspice error or a table short of codes) runs again one op a code
(run_dac), and the bench says so on stderr; --dac-method op takes the op loop throughout. Seeds may
sit side by side in one deck sharing the code sources (--seeds-per-deck), but one seed a deck
costs least and converges best (SEEDS_PER_DECK), and the decks run --jobs side by side. A code
that no method converges, or a current that is not finite, fails the bench (read_dac_table). A
seed whose current falls or is flat over the codes gives its failing DNL (dnl), not a crash. The
DAC part runs wherever a locked row judges one of its figures (dac_needed): at tt, ss and ff, not
at the point ss 100 C, where only band 0's bottom is judged.

The ring's band ends (over RING_SEEDS seeds): skacq.ring's clock-path deck (clock_path_deck with
the seed's copies in place of the cells, measure_clock, band_figures), run only at the codes and
bands that the locked rows judge at this run (figures_at and ring_points, from the locked rows
whose figure is mismatch.ring_*, at the corners they name and at their `at` point: figures_held):
ring_fmax_ghz (band 2 code 255) and ring_fmin_ghz (band 0 code 0) at ss, ring_overlap_pct (all six
runs) at ff, ring_fmin_ghz alone (band 0 code 0) in the run at ss with temp 100
(ring_low_third_band_seeds_hot); at tt no ring row is named, so the ring part does not run there
and its figures are not printed. A row with no `at` holds at its corners' own conditions only, one
with `at` only in the run that signoff makes at that point ($SIGNOFF_TEMP and the other
$SIGNOFF_<NAME>: run_conditions). signoff run judges each row at its own corners and points
(`signoff sim ... --corner C` is another matter: it holds every row of the bench at C, and at tt
it listed the four ring rows as not measured; doc/notes/mismatch-bench.md). --ring-runs
all runs all six at any corner. A run's length is t_run_s' (the code 0 runs as
skacq.ring.T_RUN_BAND_S, the code 255 runs shorter: T_RUN_TOP_S' note). A seed whose ring does not
oscillate at a point (skacq.ring.TooFewEdges after the longer runs), whose clock can't be measured
there, or whose band has no tuning range gives a figure that fails its row (seed_ring_figures: 0 GHz for its highest band end,
NO_LOW_END_GHZ for its lowest, 0 % overlap), and the bench says on stderr what it saw.

The din part (the row din_skew_seeds; --din-only runs it alone): the spread over seeds of din_buf and
of bias_gen's limiter mirror (the devices that set ib_lim) of the narrowest lone bit as fd_faster
takes it. First the front end's pulse run at the corner (skacq.frontend.pulse_deck: the bench
transmitter's PRBS7 through the channel, rx_term, bias_gen, the ctle loaded by its four clocked
samplers and a nominal din_buf, whose din and dinb carry the frequency detector's input gates,
fd_input_load, in place of the 2 fF that the front-end benches put there; slicer_wave). Its slicer
input, slp and sln, is replayed (pwl_points: straight segments within DIN_PWL_TOL_V of the run's own
points, from DIN_LEAD_S before the fitted window to its end) into each copy's din_buf through
DIN_SOURCE_R_OHM a side (the ctle's RL): the control (the cells themselves, din_buf on a supply of
its own, whose mean current over the window is din_supply_on_data_ua) and DIN_SEEDS seeds, seed k's
bias_gen and din_buf drawn from streams STREAMS['bias_gen'] and STREAMS['din_buf'] of seed k (the
draws that the bias part's seed k has), each copy with its own bench reference, ib_ctle into the
ctle's input diode (seed k's draw) and ib_dac into idac's reference diode, as the slice loads them,
and the detector's input gates on its din and dinb (fd_input_load: fd_faster's latch inputs and
fd_slower's data-side NOR, summed by port, model and rail). The copies run side by side, --jobs
decks (run_din_copies: each copy switches at the same instants, so a deck's time steps serve them
all). Each copy's lone bits (lone_bit_widths) are counted over the front-end run's window, its ends
moved to the middle of a gap between data edges (quiet_bounds) so that no copy's edge crosses them,
and each copy must show the front-end run's number of lone '1's and lone '0's: a copy with a missed
or merged edge, no lone bit or a failed run fails the bench (no figure). din_skew_figures: the
figure, the nominal (the control's) and front-end run's narrowest lone bit (din_lone_bit_nominal_ps,
din_lone_bit_frontend_ps: 0.01 / 0.04 / 0.09 ps apart at tt / ss / ff, 0.04 / 0.12 / 0.21 on the 128-fin
pair before, the replay's source resistor), the mean, the
narrowest seed (din_lone_bit_min_ps, din_skew_worst_seed, din_skew_worst_shift_ps), and the spread of
each kind's narrowest apart (din_lone_high_sigma_ps, din_lone_low_sigma_ps): the narrowest of the two
kinds folds a seed's skew (a lone '1' narrows as the lone '0's widen), so its spread is smaller than
each kind's. --din-sens runs the control and one copy a device of din_buf and of SENS_BIAS at +1
sigma in place of the seeds (sens_copies), and prints each device's shift of the three widths and
their root sum square (the shares in spice/din_buf.sp's header). The bench runs the din part at 8
Gb/s; slicer_wave and run_din also take another rate of the continuous-rate range (ui_s, and the
clocks' phase at that rate), which skacq.fdseeds --rate uses. Cost on the present cell, two
decks side by side (SKACQ_SPICE_JOBS=2): 172 / 171 / 174 CPU s at tt / ss / ff, the front-end run
34 / 34 / 37 of them, --din-sens 148 at tt (doc/notes/din-buf-matching.md); the 128-fin pair
before, 180 / 190 / 221; the first din_buf, 254 / 246 / 243.

Cost, the CPU seconds of ngspice, two decks side by side, on a shared machine (the runs on
1716a6a and bac342b, doc/notes/mismatch-bench.md, sections 8 and 9): at tt 422 (the DAC part alone,
3 min 37 s of wall time), at ss 642 (the DAC part 123, the ring part 519, 20 runs), at ss 100 C
423 to 450 (the ring part alone, 10 runs), at ff 1767 (the DAC part 259, the ring part 1508, 60
runs); on 59e1837, with one op a code, 1269 / 1832 / 2670 at tt / ss / ff.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import resource
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ROOT, measure, ring, spice, tx
from .seeds import (SEED, SeedError, cell_text, device_fins, devices, draw_delvtrand, seed_copy, sigma_vt_fin,
                    subckt_lines)

DAC_SEEDS = 50
"""DAC seeds of the bench (the specification's rows ask at least 50)."""
RING_SEEDS = 10
"""Ring seeds of the bench (at least 10): seeds 0 .. RING_SEEDS - 1, each with its DAC seed's copies."""
CELLS = ("bias_gen", "idac", "ring_stage")
"""The cells that get mismatch; clk_buf stays nominal (the module's docstring says why)."""
LOADS = {"ib_ctle": "ctle", "ib_lim": "din_buf"}
"""The cell that each of bias_gen's front-end outputs feeds in the slice, whose input diode (the
devices on its port LOAD_PORT: load_lines) loads that output in the DAC decks, with its own draw."""
LOAD_PORT = "ib"
"""The port of ctle and din_buf that takes its bias current."""
STREAMS = {"bias_gen": 1, "idac": 2, "ctle": 3, "din_buf": 4}
"""Stream j of seed k (default_rng([SEED, k, j])) that each cell's copy draws from (ctle and din_buf:
the draw of the whole cell, of which the bench takes the input diode's)."""
STAGE_STREAM = 10
"""Ring stage i (1 .. 4) of seed k draws stream STAGE_STREAM + i."""
BITS = ring.BITS
CODES = 2 ** BITS
TAIL_V = 0.22
"""The voltage (V) at which the DAC part holds the drains of each seed's four tails: the hold of
benches/blocks/idac_dnl.sp. In the ring the tail node sits at 0.26 / 0.19 / 0.34 V on average at
4 GHz (tt / ss / ff; spice/ring_stage.sp's header); the DNL, a ratio of steps of one current, moves
little with it (TAIL_V's check in doc/notes/mismatch-bench.md)."""
TAIL_GATE = "vbn"
"""The port of ring_stage that biases its tail: a transistor of ring_stage whose gate is on it,
source and bulk on vss, is a tail (tail_lines)."""
R_CODE_OHM = 1e3
"""Source resistance of each code line (ohm), as a logic output drives it."""
OP_LADDER = ("optran 0 0 1 0 0 0", "optran 0 1 0 0 0 0", "optran 1 1 1 100n 10u 0")
"""How each code's operating point is tried (ngspice's optran: direct iteration, gmin stepping,
source stepping on or off, then the transient op's step and length, 0 for none): source stepping
alone, gmin stepping alone, ngspice's whole procedure with a 10 us transient op. Each code tries
first the one of the first two that last converged in the deck, then the other, then the third.
On the present cells source stepping alone costs least (about 100 Newton iterations a code at tt,
a third of gmin stepping's), but at ss it failed at most codes of some seeds (a NaN iterate),
where gmin stepping converged: with the two always in that order, ss seed 0 failed source
stepping at 251 of 256 codes and its deck took about 200 CPU s; taking the last that converged
first, 3 codes took a second try (doc/notes/mismatch-bench.md). A code that no try converges
fails the bench (its ok stays 0)."""
OP_FAILED = re.compile(r"\s*(Error: The operating point could not be simulated successfully\.|"
                       r"Error: Transient op failed, timestep too small|doAnalyses: OP: .*|op simulation\(s\) aborted)\s*")
"""The log lines of an op that failed, which the DAC deck retries (OP_LADDER) and marks itself:
skacq.spice.run does not count them as errors."""
SEEDS_PER_DECK = 1
"""DAC seeds in one deck. Source stepping shares its steps over the whole deck, and each step must
converge for every seed in it: at tt, ten seeds in one deck took 275 Newton iterations an op
against 95 for one seed alone, about 3.3 times the CPU a seed, and five seeds with their four ring
stages each did not converge at code 0 at all (a NaN iterate, then no operating point:
doc/notes/mismatch-bench.md). One seed a deck costs least and converges; --seeds-per-deck sets
more."""
DC_OPTIONS = ".option reltol=1e-5 abstol=1e-15 itl1=400"
"""The DAC decks' options: reltol 1e-5 for the steps (the module's docstring, as idac_dnl). Which
methods each op tries is OP_LADDER's (optran sets them, over noopiter, gminsteps and srcsteps)."""
DC_SWEEP_OPTIONS = ".option reltol=1e-5 abstol=1e-15 itl1=400 noopiter"
"""The sweep deck's options: reltol 1e-5 as the op deck's (DC_OPTIONS); noopiter: where a point's
continuation fails (and at code 0), ngspice's op procedure starts with gmin stepping, not with up
to itl1 direct iterations from the last point that fail there first: at tt it halved the sweep's
Newton iterations (seed 0 15604 to 7038, seed 40 19910 to 9891; at ss, with one such point, 3352
to 2951), every step the same within 5e-6 LSB on those seeds and within 5e-5 LSB over the 50 seeds at
tt (doc/notes/mismatch-bench.md, section 8)."""
SWEEP_BIT = "(floor((v(vcode)+0.5)/{lo}) - 2*floor((v(vcode)+0.5)/{hi}))"
"""Bit i of the swept code as a B source's expression (lo = 2^i, hi = 2^(i+1)): 0 or 1, with the sweep's
value taken to the nearest whole code (the 0.5), so that a sweep value a rounding under a whole code
gives that code."""
T_RUN_TOP_S = (3.5e-9, 3e-9, 2.5e-9)
"""Length (s) of a code-255 run in each band: skacq.ring.T_SETTLE_S (1.5 ns) of start-up, then 2.0,
1.5 and 1.0 ns measured, 4.6 periods or more at the lowest code-255 frequency that each band
reached over the specification's range (2.49, 3.77 and 4.69 GHz: band 0 at ff 0 C, bands 1 and 2
at ss with the wires doubled; spice/ring_stage.sp's table) and a few per cent under it (mismatch
moves a band end by about 1 %). skacq.ring.T_RUN_BAND_S (5.5, 4 and 3.5 ns) is sized for each
band's code 0; the code 0 runs take it as it is."""
RING_FIGURES = {"ring_fmax_ghz": [(2, 255)], "ring_fmin_ghz": [(0, 0)],
                "ring_overlap_pct": [(b, c) for b in range(ring.BANDS) for c in (0, 2 ** BITS - 1)]}
"""The (band, code) runs that each ring figure needs."""
TAIL_CODES = (0, 128, 255)
"""Codes at which the bench prints the spread of the tail current over the DAC seeds."""
BIAS_FIGURES = {"ib_ctle_sigma_pct": "ictle", "ib_lim_sigma_pct": "ilim"}
"""The bias rows' figures and the DAC table's column (<column>_s<k>, A) that each is read from."""
BIAS_FAILED_PCT = 1000.0
"""The bias figure given when a seed's operating point failed or its current is not positive: far
over any row's limit and finite (signoff reads a figure that is not a finite number as no figure)."""


class MismatchError(ValueError):
    """A mismatch measurement that can't be made: a missing or garbled table or run."""


def _cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def stage(text: str) -> None:
    """A stage line on stderr."""
    print(f"# mismatch: {text}", file=sys.stderr, flush=True)


# ---------------------------------------------------------------------------------------------
# The netlist: each seed's copies of bias_gen, idac and the ring


def instance_cell(line: str) -> str:
    """The subcircuit an X line instantiates: its last word that is not a parameter."""
    words = [w for w in line.split() if "=" not in w]
    if len(words) < 2 or words[0][0] not in "xX":
        raise SeedError(f"not a subcircuit instance: {line!r}")
    return words[-1]


_MULT = re.compile(r"(?<![\w.])m\s*=", re.I)
"""An instance's multiplier, m= (any case, spaces allowed around =)."""


def ring_copy(body: list[str], new_name: str, stage_names: list[str], cell: str = "ring_stage") -> str:
    """The ring level (subckt_lines(..., instances=True) of spice/ring.sp) as new_name, its
    instances of `cell` renamed in their order to stage_names (one name an instance).

    Raises SeedError when the level holds another subcircuit instance or a transistor (either would
    escape the seed's draws), an instance with a multiplier m= (its m parallel stages would share one
    copy's draw where each needs its own: refused, not split into m copies), or when the number of
    stages is not len(stage_names)."""
    head = body[0].split()
    out = [" ".join([head[0], new_name] + head[2:])]
    names = list(stage_names)
    found = 0
    for line in body[1:-1]:
        c = line[0].upper()
        if c == "X":
            if _MULT.search(line):
                raise SeedError(f"a subcircuit instance with a multiplier, whose parallel copies would share one "
                                f"draw: {line!r}")
            sub = instance_cell(line)
            if sub.lower() != cell.lower():
                raise SeedError(f"the ring level instantiates {sub}, not only {cell}: {line!r}")
            if found >= len(names):
                raise SeedError(f"the ring level has more than {len(names)} {cell} instances")
            words = line.split()
            i = max(j for j, w in enumerate(words) if "=" not in w)
            words[i] = names[found]
            line = " ".join(words)
            found += 1
        elif c in "NM":
            raise SeedError(f"a transistor in the ring level, which its copy would not give a draw: {line!r}")
        out.append(line)
    if found != len(names):
        raise SeedError(f"the ring level has {found} {cell} instances, {len(names)} stage copies given")
    out.append(f".ends {new_name}")
    return "\n".join(out) + "\n"


def stage_count(body: list[str], cell: str = "ring_stage") -> int:
    """The number of `cell` instances in the ring level."""
    return sum(1 for l in body[1:-1] if l[0] in "xX" and instance_cell(l).lower() == cell.lower())


def read_bodies() -> dict[str, list[str]]:
    """The subcircuits that get mismatch, as subckt_lines: bias_gen, idac and ring_stage, and ctle
    and din_buf (whose input diodes load bias_gen's outputs: LOADS), from $SIGNOFF_NETLIST (else
    spice/CELL.sp), and the ring level (spice/ring.sp)."""
    out = {c: subckt_lines(cell_text(c), c) for c in (*CELLS, *LOADS.values())}
    path = ROOT / "spice" / "ring.sp"
    if not path.exists():
        raise SeedError(f"the ring level is missing: {path}")
    out["ring"] = subckt_lines(path.read_text(), "ring", instances=True)
    return out


@dataclass
class SeedCopy:
    """Seed k's copies: names {part: subcircuit} for bias_gen, idac and ring (skacq.ring's
    clock_path_deck takes them as its subckts), stages (the ring's stage copies in order), defs
    (the SPICE text of every copy) and draws ({subcircuit: {device: delvtrand, V}}; also ctle_s<k>
    and din_buf_s<k>, the draws of the cells whose input diodes the DAC decks take, where the bodies
    hold them)."""
    k: int
    names: dict
    stages: list
    defs: str
    draws: dict = field(default_factory=dict)


def seed_copies(k: int, bodies: dict[str, list[str]], sigma: float) -> SeedCopy:
    """Seed k's copies of bias_gen, idac, each ring stage and the ring level (module docstring)."""
    if not (isinstance(k, (int, np.integer)) and k >= 0):
        raise SeedError(f"seed {k!r} is not a whole number of at least 0")
    draws, defs = {}, []
    names = {"bias_gen": f"bias_gen_s{k}", "idac": f"idac_s{k}", "ring": f"ring_s{k}"}
    for cell in ("bias_gen", "idac"):
        d = draw_delvtrand(devices(bodies[cell]), sigma, (k, STREAMS[cell]))
        draws[names[cell]] = d
        defs.append(seed_copy(bodies[cell], names[cell], d))
    n = stage_count(bodies["ring"])
    if n < 1:
        raise SeedError("the ring level has no ring_stage instance")
    stages = [f"ring_stage_s{k}_{i}" for i in range(1, n + 1)]
    st_devs = devices(bodies["ring_stage"])
    for i, name in enumerate(stages, start=1):
        d = draw_delvtrand(st_devs, sigma, (k, STAGE_STREAM + i))
        draws[name] = d
        defs.append(seed_copy(bodies["ring_stage"], name, d))
    defs.append(ring_copy(bodies["ring"], names["ring"], stages))
    for cell in LOADS.values():
        if cell in bodies:
            draws[f"{cell}_s{k}"] = draw_delvtrand(devices(bodies[cell]), sigma, (k, STREAMS[cell]))
    return SeedCopy(k=k, names=names, stages=stages, defs="".join(defs), draws=draws)


# ---------------------------------------------------------------------------------------------
# The DAC part: the tail current at every code, its DNL


def tail_lines(body: list[str], draw: dict[str, float], suffix: str, drain: str, gate: str) -> list[str]:
    """The tails of one ring_stage copy as device lines of their own: each transistor of the cell
    (body, subckt_lines) whose gate is the TAIL_GATE port, renamed <name><suffix>, its drain on
    `drain`, its gate on `gate`, its source and bulk on ground (0), with its delvtrand from the
    copy's draw ({device: V}) and its other parameters as the cell has them.

    Raises SeedError when the cell has no such transistor, or one whose source or bulk is not the
    cell's vss port (a tail that is not a plain device to ground can't be held alone)."""
    ports = [w.lower() for w in body[0].split()[2:]]
    if TAIL_GATE not in ports or "vss" not in ports:
        raise SeedError(f"ring_stage has no {TAIL_GATE} or vss port: {body[0]!r}")
    out = []
    for line in body[1:-1]:
        w = line.split()
        if w[0][0] not in "NMnm" or len(w) < 6 or w[2].lower() != TAIL_GATE:
            continue
        if w[3].lower() != "vss" or w[4].lower() != "vss":
            raise SeedError(f"a tail of ring_stage whose source or bulk is not vss: {line!r}")
        if w[0] not in draw:
            raise SeedError(f"no draw for ring_stage's {w[0]}")
        out.append(" ".join([w[0] + suffix, drain, gate, "0", "0"] + w[5:]) + f" delvtrand={draw[w[0]]:.6e}")
    if not out:
        raise SeedError(f"ring_stage has no transistor with its gate on {TAIL_GATE}")
    return out


def load_lines(body: list[str], draw: dict[str, float], suffix: str, node: str, port: str = LOAD_PORT) -> list[str]:
    """The input diode of ctle or din_buf (body, subckt_lines) as device lines of its own: each
    transistor of the cell with its drain or source on `port`, which must be a diode (drain and gate
    on port) with source and bulk on the cell's vss, renamed <name><suffix>, its drain and gate on
    `node`, source and bulk on ground (0), with its delvtrand from the cell's draw ({device: V}).
    Devices with only their gate on port (the cell's own mirror outputs) draw no current from it
    and are left out.

    Raises SeedError when the cell has no such port or no device on it, or when a device on it is
    not a diode to vss (a load that the bench can't hold alone)."""
    ports = [w.lower() for w in body[0].split()[2:]]
    if port not in ports or "vss" not in ports:
        raise SeedError(f"{body[0].split()[1]} has no {port} or vss port: {body[0]!r}")
    out = []
    for line in body[1:-1]:
        w = line.split()
        if w[0][0] not in "NMnm" or len(w) < 6 or port not in (w[1].lower(), w[3].lower()):
            continue
        if w[1].lower() != port or w[2].lower() != port or w[3].lower() != "vss" or w[4].lower() != "vss":
            raise SeedError(f"a device on {port} that is not a diode to vss: {line!r}")
        if w[0] not in draw:
            raise SeedError(f"no draw for {w[0]}")
        out.append(" ".join([w[0] + suffix, node, node, "0", "0"] + w[5:]) + f" delvtrand={draw[w[0]]:.6e}")
    if not out:
        raise SeedError(f"{body[0].split()[1]} has no device on {port}")
    return out


def deck_head(name: str, what: str, corner: str | None, copies: list[SeedCopy], codes: int, tail_v: float,
              options: str) -> list[str]:
    """The first lines of a DAC deck (dac_deck, dac_sweep_deck): its title, the corner's header, the
    cells, each seed's copies, the deck's options and the supply. MismatchError (naming the deck)
    on no seed, a count of codes outside 1 .. CODES, or a tail voltage that is not positive."""
    if not copies or codes < 1 or codes > CODES:
        raise MismatchError(f"{name}: {len(copies)} seeds, {codes} codes")
    if not (math.isfinite(tail_v) and tail_v > 0):
        raise MismatchError(f"{name}: tail voltage {tail_v}")
    return [f"skacq mismatch: {what}, seeds " + " ".join(str(c.k) for c in copies)
            + f", {corner or spice.corner_name()}",
            spice.header(corner), spice.netlist_lines(CELLS), *[c.defs for c in copies], options, "Vdd vdd 0 {vdd}"]


def seed_lines(copies: list[SeedCopy], bodies: dict[str, list[str]], tail_v: float) -> list[str]:
    """The circuit of each seed in a DAC deck (dac_deck, dac_sweep_deck): its reference, its own
    bias_gen, whose ib_ctle and ib_lim feed the input diodes of ctle and din_buf (load_lines, each
    with that seed's draw of its cell, as in the slice; named <device>_ctle_s<k> and <device>_lim_s<k>,
    since both cells name theirs NB) through the ammeters Vmc_s<k> and Vml_s<k>
    (0 V: their currents are the bias rows' figures), its idac on the shared code lines, and its
    four ring-stage tails with drains held at tail_v by Vt_s<k>."""
    missing = [cell for cell in LOADS.values() if cell not in bodies]
    if missing:
        raise SeedError(f"the DAC decks need the input diodes of {', '.join(missing)}: no such cell read")
    lines = []
    code_pins = " ".join(f"code{i}" for i in range(BITS))
    for c in copies:
        s = f"s{c.k}"
        lines += [f"* seed {c.k}", *ring.reference_source(f"iref_{s}", f"_{s}"),
                  f"Xbias_{s} iref_{s} ibc_{s} ibl_{s} ibd_{s} vdd 0 {c.names['bias_gen']}",
                  f"Vmc_{s} ibc_{s} ibcd_{s} 0   $ ib_ctle into the ctle's input diode",
                  *load_lines(bodies[LOADS["ib_ctle"]], c.draws[f"{LOADS['ib_ctle']}_s{c.k}"], f"_ctle_{s}", f"ibcd_{s}"),
                  f"Vml_{s} ibl_{s} ibld_{s} 0   $ ib_lim into din_buf's input diode",
                  *load_lines(bodies[LOADS["ib_lim"]], c.draws[f"{LOADS['ib_lim']}_s{c.k}"], f"_lim_{s}", f"ibld_{s}"),
                  f"Xdac_{s} ibd_{s} {code_pins} vbn_{s} vbp_{s} vdd 0 {c.names['idac']}",
                  f"Vt_{s} tl_{s} 0 {tail_v:g}   $ the tails' drains, held at the ring's tail voltage"]
        for i, st in enumerate(c.stages, start=1):
            lines += tail_lines(bodies["ring_stage"], c.draws[st], f"_{s}_{i}", f"tl_{s}", f"vbn_{s}")
    return lines


def dac_deck(corner: str | None, copies: list[SeedCopy], bodies: dict[str, list[str]], codes: int = CODES,
             table: str = "dac.txt", tail_v: float = TAIL_V) -> str:
    """One DAC deck: the seeds' copies side by side, all sharing the code sources; `codes` codes
    (0 .. codes - 1; CODES for the bench) from DC operating points in a .control loop with alter,
    each op checked; writes code, ok (1 where the op converged) and itail_s<k> (A, into seed k's
    four tails), ictle_s<k> and ilim_s<k> (A, bias_gen_s<k>'s ib_ctle and ib_lim) to `table`; codes =
    1 (code 0 alone) is the bias part's deck (run_bias).

    Per seed: the bench reference (skacq.ring.reference_source) into bias_gen_s<k>'s iref; its
    CTLE and limiter mirrors into the input diodes of ctle and din_buf (seed_lines); ib_dac into idac_s<k>;
    vbn on the tails of the seed's ring stage copies (tail_lines, each stage's own draw), their
    drains held at tail_v by Vt_s<k>, whose current is the DAC's output into the ring's tails."""
    lines = [*deck_head("dac_deck", "the DAC's tail current at every code", corner, copies, codes, tail_v,
                        DC_OPTIONS),
             *(f"Vc{i} cs{i} 0 0\nRc{i} cs{i} code{i} {R_CODE_OHM:g}" for i in range(BITS))]
    lines += seed_lines(copies, bodies, tail_v)
    bits = []
    for i in range(BITS):
        bits += [f"  let b{i} = floor(c/{2 ** i}) - 2*floor(c/{2 ** (i + 1)})", f"  let v{i} = b{i}*vddv",
                 f"  alter vc{i} dc = $&v{i}"]
    keep = [x for c in copies for x in (f"        let {{$keep}}.itail_s{c.k}[{{$keep}}.c] = -i(vt_s{c.k})",
                                         f"        let {{$keep}}.ictle_s{c.k}[{{$keep}}.c] = i(vmc_s{c.k})",
                                         f"        let {{$keep}}.ilim_s{c.k}[{{$keep}}.c] = i(vml_s{c.k})")]
    vecs = " ".join(f"{v}_s{c.k}" for c in copies for v in ("itail", "ictle", "ilim"))
    lines += [f"Vlevel level 0 {{vdd}}   $ the code lines' high level, read by the loop",
              ".control",
              "* the results live in a plot of their own ($keep); each op's plot is dropped once read.",
              "* Each code tries OP_LADDER until one converges: the one of source stepping alone and gmin",
              "* stepping alone that last converged (m: 0 or 1), then the other, then ngspice's whole",
              "* procedure with its transient op; an op that fails sets sim_status, and a code that no try",
              "* converged keeps ok 0",
              "let vddv = @vlevel[dc]", "setplot new", "set keep = $curplot",
              f"let code = vector({codes})   $ the plot's scale: its first vector",
              f"let ok = vector({codes})*0", f"let tries = vector({codes})*0",
              *(f"let {v}_s{c.k} = vector({codes})*0" for c in copies for v in ("itail", "ictle", "ilim")),
              "let m = 0", "let c = 0", f"while c < {codes}", *bits,
              "  let t = 0", "  let done = 0", "  while t < 3", "    if done = 0",
              "      let g = t", "      if t < 2", "        let g = abs(t - m)", "      end",
              *[x for j, o in enumerate(OP_LADDER) for x in (f"      if g = {j}", f"        {o}", "      end")],
              "      op", "      set st = $sim_status", "      if $st = 0", *keep, "      end",
              "      set now = $curplot", "      setplot $keep", "      destroy $now",
              "      if $st = 0", "        let done = 1", "        let ok[c] = 1", "        let tries[c] = t + 1",
              "        if t = 1", "          let m = 1 - m", "        end", "      else",
              "        echo skacq_op_retry code $&c try $&t", "      end",
              "    end", "    let t = t + 1", "  end", "  let c = c + 1", "end",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {table} ok tries {vecs}",
              "echo skacq_run_complete", ".endc", ".end", ""]
    return "\n".join(lines)


def dac_sweep_deck(corner: str | None, copies: list[SeedCopy], bodies: dict[str, list[str]], codes: int = CODES,
                   table: str = "dac.txt", tail_v: float = TAIL_V) -> str:
    """One DAC deck as dac_deck's circuit, its codes 0 .. codes - 1 from one `.dc` sweep of a code
    source in place of one op a code: Vcode steps 0 .. codes - 1 by 1, and each code line is a B
    source of the bench at 0 or vdd, bit i of round(v(vcode)) (SWEEP_BIT), behind R_CODE_OHM as the op
    deck's. Each point starts from the last one's solution, so it needs about 13 Newton
    iterations where an op from nothing needs about 100 (ngspice falls back to its whole op procedure, gmin and
    source stepping, at a point whose continuation fails). Writes code, ok (1 for each point that the
    sweep reached), itail_s<k>, ictle_s<k> and ilim_s<k> to `table`; a sweep that stops short leaves fewer rows, which
    read_dac_table refuses. MismatchError on fewer than 2 codes (a sweep needs two points)."""
    if codes < 2:
        raise MismatchError(f"dac_sweep_deck: {codes} codes, a sweep needs 2 or more")
    lines = [*deck_head("dac_sweep_deck", "the DAC's tail current at every code by one dc sweep", corner, copies,
                        codes, tail_v, DC_SWEEP_OPTIONS),
             "Vcode vcode 0 0   $ the code, swept 0 .. 255; each bit a bench B source on its code line",
             *(f"Bc{i} cs{i} 0 V = {{vdd}}*{SWEEP_BIT.format(lo=2 ** i, hi=2 ** (i + 1))}\n"
               f"Rc{i} cs{i} code{i} {R_CODE_OHM:g}" for i in range(BITS))]
    lines += seed_lines(copies, bodies, tail_v)
    lines += [".control",
              f"dc vcode 0 {codes - 1} 1",
              "* the table: code (the sweep's value, rounded), ok 1 at each point that the sweep reached",
              "let code = floor(v(vcode) + 0.5)", "let ok = code*0 + 1",
              *(x for c in copies for x in (f"let itail_s{c.k} = -i(vt_s{c.k})", f"let ictle_s{c.k} = i(vmc_s{c.k})",
                                            f"let ilim_s{c.k} = i(vml_s{c.k})")),
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {table} code ok " + " ".join(f"{v}_s{c.k}" for c in copies for v in ("itail", "ictle", "ilim")),
              "echo skacq_run_complete", ".endc", ".end", ""]
    return "\n".join(lines)


def read_dac_table(path: Path, seeds: list[int], codes: int = CODES) -> tuple[dict[int, np.ndarray], int]:
    """({seed: tail current at each code (A)}, the number of codes whose op needed a second try or
    more) from dac_deck's table. Raises MismatchError unless the table has codes 0 .. codes - 1 in
    order, every op converged (ok 1 at every code) and every current of every seed is there and
    finite."""
    try:
        w = spice.read_wrdata(path)
    except spice.SpiceError as e:
        raise MismatchError(str(e)) from None
    t = dac_table(w, seeds, codes, str(path))
    tries = np.asarray(w.get("tries", np.ones(codes)), dtype=float)
    return t, int(np.sum(tries > 1))


def dac_table(w: dict, seeds: list[int], codes: int = CODES, what: str = "DAC table") -> dict[int, np.ndarray]:
    """dac_deck's table as read by spice.read_wrdata ({column: array}), checked (read_dac_table)."""
    for key in ["code", "ok"] + [f"itail_s{k}" for k in seeds]:
        if key not in w:
            raise MismatchError(f"{what}: no column {key}")
    code = np.asarray(w["code"], dtype=float)
    if code.shape != (codes,) or not np.array_equal(code, np.arange(codes)):
        raise MismatchError(f"{what}: codes are not 0 .. {codes - 1} in order (shape {code.shape})")
    ok = np.asarray(w["ok"], dtype=float)
    if ok.shape != (codes,) or not np.all(ok == 1):
        bad = np.flatnonzero(ok != 1) if ok.shape == (codes,) else []
        raise MismatchError(f"{what}: the operating point did not converge at codes {list(bad)[:10]}")
    out = {}
    for k in seeds:
        i = np.asarray(w[f"itail_s{k}"], dtype=float)
        if i.shape != (codes,) or not np.all(np.isfinite(i)):
            raise MismatchError(f"{what}: seed {k}'s currents are not {codes} finite values")
        out[k] = i
    return out


def read_bias(path: Path, seeds: list[int], codes: int = CODES) -> dict[int, dict | None]:
    """Each seed's bias currents from a DAC deck's table (dac_deck, dac_sweep_deck): {seed: {column:
    current at code 0 (A)} for the columns of BIAS_FIGURES (ictle, ilim)}, or None for a seed whose
    operating point at code 0 failed (ok 0 there: one seed a deck, so the deck's op). The bias
    currents do not move with the code (they share no node with the code lines); code 0 is the
    operating point of the bias part's deck (run_bias) too.

    Raises MismatchError when the table is missing or garbled, has not `codes` rows from code 0,
    lacks a seed's column, or holds a current that is not finite at a code whose op converged."""
    try:
        w = spice.read_wrdata(path)
    except spice.SpiceError as e:
        raise MismatchError(str(e)) from None
    cols = [f"{c}_s{k}" for k in seeds for c in BIAS_FIGURES.values()]
    for key in ["code", "ok", *cols]:
        if key not in w:
            raise MismatchError(f"{path}: no column {key}")
    code = np.asarray(w["code"], dtype=float)
    if code.shape != (codes,) or not np.array_equal(code, np.arange(codes)):
        raise MismatchError(f"{path}: codes are not 0 .. {codes - 1} in order (shape {code.shape})")
    if w["ok"][0] != 1:
        return {k: None for k in seeds}
    out = {}
    for k in seeds:
        out[k] = {}
        for c in BIAS_FIGURES.values():
            x = float(w[f"{c}_s{k}"][0])
            if not math.isfinite(x):
                raise MismatchError(f"{path}: seed {k}'s {c} at code 0 is {x}")
            out[k][c] = x
    return out


def bias_figures(bias: dict[int, dict | None]) -> tuple[dict, list[str]]:
    """The bias rows' figures over the DAC seeds {seed: {column: current (A)} (read_bias), or None
    for a seed whose operating point failed}: for each figure of BIAS_FIGURES (ib_ctle_sigma_pct from
    column ictle, ib_lim_sigma_pct from ilim) the standard deviation over the seeds (n - 1) as % of
    their mean, and for the designer ib_<name>_mean_ua and ib_<name>_worst_seed (the seed furthest
    from the mean; the first in order on a tie); bias_seeds, the seeds behind them. Returns the
    figures and what it saw (a line each).

    A seed with no operating point, or a current that is not positive (a mirror that is off or
    reversed), gives BIAS_FAILED_PCT for the figure (it fails its row; no mean or worst seed then).
    Raises MismatchError on fewer than 2 seeds, or a seed whose currents lack a column or are not
    finite numbers."""
    if len(bias) < 2:
        raise MismatchError(f"bias_figures: {len(bias)} seeds, need 2 or more")
    out, said = {}, []
    for fig, col in BIAS_FIGURES.items():
        stem = fig.rsplit("_sigma_pct", 1)[0]
        vals, bad = {}, []
        for k, d in bias.items():
            if d is None:
                bad.append(f"seed {k}: no operating point")
                continue
            if col not in d:
                raise MismatchError(f"bias_figures: seed {k} has no {col}")
            x = d[col]
            if isinstance(x, bool) or not isinstance(x, (int, float, np.floating)) or not math.isfinite(x):
                raise MismatchError(f"bias_figures: seed {k}'s {col} = {x!r}")
            if x <= 0:
                bad.append(f"seed {k}: {col} {x * 1e6:.4g} uA, not positive")
            vals[k] = float(x)
        if bad:
            out[fig] = BIAS_FAILED_PCT
            said += [f"{fig}: {b}" for b in bad]
            continue
        x = np.array(list(vals.values()))
        mean = float(x.mean())
        out[fig] = float(100 * x.std(ddof=1) / mean)
        out[f"{stem}_mean_ua"] = mean * 1e6
        dev = np.abs(x - mean)
        out[f"{stem}_worst_seed"] = list(vals)[int(np.argmax(dev))]
    out["bias_seeds"] = len(bias)
    return out, said


def dnl(i_a) -> tuple[np.ndarray, float]:
    """DNL at each code k = 0 .. n - 2 (LSB) of a DAC's currents i_a at codes 0 .. n - 1 (A), and
    its LSB, the mean step (I(n-1) - I(0)) / (n - 1) (A): DNL(k) = (I(k+1) - I(k)) / LSB - 1.

    A DAC whose mean step is not positive (its current falls or stays flat from the first code to
    the last) has no LSB to read its steps in: they are read in |LSB| (or, for a mean step of
    exactly 0, in its largest step; 0 for every step if none moves), so its smallest DNL is -1 or
    less (-2 or less for a falling DAC) and fails the -0.5 LSB row; its LSB is returned as it is.
    Raises MismatchError on fewer than 3 codes, a value that is not finite, or a non-finite LSB."""
    i = np.asarray(i_a, dtype=float)
    if i.ndim != 1 or i.size < 3:
        raise MismatchError(f"dnl: need the currents at 3 or more codes, got shape {i.shape}")
    if not np.all(np.isfinite(i)):
        raise MismatchError("dnl: a current is NaN or infinite")
    with np.errstate(over="ignore"):
        lsb = (i[-1] - i[0]) / (i.size - 1)
    if not math.isfinite(lsb):
        raise MismatchError(f"dnl: the LSB is not finite ({lsb})")
    step = np.diff(i)
    if lsb > 0:
        return step / lsb - 1.0, float(lsb)
    ref = abs(lsb) if lsb != 0 else float(np.max(np.abs(step)))
    if ref == 0:
        return np.full(step.size, -1.0), float(lsb)
    return step / ref - 1.0, float(lsb)


def dnl_figures(tables: dict[int, np.ndarray]) -> dict:
    """The DAC rows' figures over seeds {seed: currents at every code (A)}: idac_dnl_min_lsb (the
    smallest DNL of every code and seed) with its seed and code (idac_dnl_min_seed, _code: the step
    from that code to the next), idac_dnl_max_lsb with idac_dnl_max_seed and _code, idac_seeds,
    idac_falling_seeds (seeds with a DNL under -1: a step down) and idac_failing_seeds (seeds with a
    DNL under -0.5 or over 1, the rows' limits). The first seed in the table's order wins a tie.
    Raises MismatchError on no seeds or on a table that dnl refuses."""
    if not tables:
        raise MismatchError("dnl_figures: no seeds")
    lo = hi = None
    falling = failing = 0
    for k, i in tables.items():
        try:
            d, _ = dnl(i)
        except MismatchError as e:
            raise MismatchError(f"seed {k}: {e}") from None
        a, b = int(np.argmin(d)), int(np.argmax(d))
        if lo is None or d[a] < lo[0]:
            lo = (float(d[a]), k, a)
        if hi is None or d[b] > hi[0]:
            hi = (float(d[b]), k, b)
        falling += int(d[a] < -1)
        failing += int(d[a] < -0.5 or d[b] > 1.0)
    return {"idac_dnl_min_lsb": lo[0], "idac_dnl_max_lsb": hi[0], "idac_seeds": len(tables),
            "idac_dnl_min_seed": lo[1], "idac_dnl_min_code": lo[2],
            "idac_dnl_max_seed": hi[1], "idac_dnl_max_code": hi[2],
            "idac_falling_seeds": falling, "idac_failing_seeds": failing}


def tail_spread(tables: dict[int, np.ndarray], codes=TAIL_CODES) -> dict:
    """The tail current's spread over seeds at each of codes: idac_tail_c<code>_ua (the mean, uA)
    and idac_tail_c<code>_sigma_pct (the standard deviation over seeds, n - 1, as % of the mean).
    Raises MismatchError on fewer than 2 seeds."""
    if len(tables) < 2:
        raise MismatchError("tail_spread: need 2 seeds or more")
    out = {}
    for c in codes:
        x = np.array([i[c] for i in tables.values()], dtype=float)
        out[f"idac_tail_c{c}_ua"] = float(x.mean() * 1e6)
        out[f"idac_tail_c{c}_sigma_pct"] = float(100 * x.std(ddof=1) / abs(x.mean()))
    return out


DAC_METHODS = ("sweep", "op")
"""How the DAC decks solve the codes: one `.dc` sweep a deck (dac_sweep_deck, the bench's), or one op
a code (dac_deck)."""


def run_dac(corner: str | None, copies: list[SeedCopy], bodies: dict[str, list[str]], folder: Path, jobs: int,
            per_deck: int = SEEDS_PER_DECK, tail_v: float = TAIL_V, method: str = "sweep", with_bias: bool = False):
    """The DAC decks: per_deck seeds a deck (SEEDS_PER_DECK), `jobs` decks side by side, each in
    folder/g<j>. method "sweep": dac_sweep_deck, and a deck whose sweep fails or stops short (an
    ngspice error, a table with codes missing) runs again as dac_deck's op a code in folder/g<j>/op,
    which the bench says on stderr; "op": dac_deck alone. Returns {seed: tail current at every code
    (A)}, and with with_bias also {seed: read_bias' currents} from the same tables (the bias rows'
    operating points are the DAC's at code 0)."""
    if method not in DAC_METHODS:
        raise MismatchError(f"run_dac: method {method!r}, not one of {DAC_METHODS}")
    per_deck = max(1, per_deck)
    groups = [copies[j:j + per_deck] for j in range(0, len(copies), per_deck)]

    def tables(j, f, t):
        return (t, read_bias(f / "dac.txt", [c.k for c in groups[j]])) if with_bias else (t, {})

    def op(j, f):
        spice.run(dac_deck(corner, groups[j], bodies, tail_v=tail_v), f, "dac", tolerate=OP_FAILED)
        t, retried = read_dac_table(f / "dac.txt", [c.k for c in groups[j]])
        if retried:
            stage(f"DAC seeds {', '.join(str(c.k) for c in groups[j])}: {retried} of {CODES} codes took a second "
                  f"or third try of OP_LADDER ({f})")
        return tables(j, f, t)

    def one(j):
        f = Path(folder) / f"g{j}"
        if method == "op":
            return op(j, f)
        try:
            spice.run(dac_sweep_deck(corner, groups[j], bodies, tail_v=tail_v), f, "dac")
            t = read_dac_table(f / "dac.txt", [c.k for c in groups[j]])[0]
        except (spice.SpiceError, MismatchError) as e:
            stage(f"DAC seeds {', '.join(str(c.k) for c in groups[j])}: the dc sweep failed ({e}); "
                  f"one op a code in its place ({f / 'op'})")
            return op(j, f / "op")
        return tables(j, f, t)   # a garbled bias column of a good sweep is an error, not a reason to rerun
    out, bias = {}, {}
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(groups)))) as ex:
        for t, b in ex.map(one, range(len(groups))):
            out.update(t)
            bias.update(b)
    t = {c.k: out[c.k] for c in copies}
    return (t, {c.k: bias[c.k] for c in copies}) if with_bias else t


def run_bias(corner: str | None, copies: list[SeedCopy], bodies: dict[str, list[str]], folder: Path, jobs: int,
             tail_v: float = TAIL_V) -> dict[int, dict | None]:
    """The bias part alone, where the bias rows are judged and no DAC row is: each seed's DAC deck at
    code 0 alone (dac_deck with codes = 1: one op, tried by OP_LADDER), one seed a deck in
    folder/s<k>, `jobs` side by side. Returns read_bias' {seed: currents, or None}: a seed whose op
    failed, or whose simulation failed (SpiceError, said on stderr), is None, which bias_figures
    turns into a failing figure."""
    def one(c):
        f = Path(folder) / f"s{c.k}"
        try:
            spice.run(dac_deck(corner, [c], bodies, codes=1, tail_v=tail_v), f, "bias", tolerate=OP_FAILED)
            return read_bias(f / "dac.txt", [c.k], codes=1)
        except spice.SpiceError as e:
            stage(f"bias seed {c.k}: the simulation failed ({e})")
            return {c.k: None}
    out = {}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        for r in ex.map(one, copies):
            out.update(r)
    return out


# ---------------------------------------------------------------------------------------------
# The ring part: each seed's band ends


def run_conditions(corner: str, names=("temp", "vdd"), env=None) -> dict[str, float]:
    """The conditions of this run at `corner`, {name: value} for temp (C), vdd (V) and each corner
    parameter in names: $SIGNOFF_<NAME> where signoff set it (a row's `at` point sets temp or a
    parameter there), else the corner's own value (the corner table of the locked rows). A name that
    neither gives is left out. Raises MismatchError on a value that is not a number."""
    env = os.environ if env is None else env
    c = spice.corners()[corner]
    own = {"temp": c.get("temp"), "vdd": c.get("vdd"), **c.get("params", {})}
    out = {}
    for n in names:
        text = env.get(f"SIGNOFF_{n.upper()}")
        if text is None or str(text).strip() == "":
            if own.get(n) is not None:
                out[n] = float(own[n])
            continue
        try:
            out[n] = float(text)
        except ValueError:
            raise MismatchError(f"SIGNOFF_{n.upper()} = {text!r} is not a number") from None
    return out


def _same(a: float, b: float) -> bool:
    return abs(float(a) - float(b)) <= 1e-9 * max(1.0, abs(float(a)), abs(float(b)))


def row_holds(row: dict, corner: str, all_corners, conditions: dict, own: dict) -> bool:
    """Whether a locked row is judged at this run: `corner` among the row's corners (all_corners when
    it names none) and each condition of the run (conditions, {name: value}) at the row's point: a
    value of the row's `at` for a name it sets, the corner's own value (own) for the others."""
    if corner not in row.get("corners", all_corners):
        return False
    at = {k.lower(): (v if isinstance(v, list) else [v]) for k, v in row.get("at", {}).items()}
    for n, x in conditions.items():
        want = at.get(n, [own[n]] if n in own else None)
        if want is None or not any(_same(x, w) for w in want):
            return False
    return all(n in conditions for n in at)


def figures_held(corner: str, limits: Path = spice.LIMITS, env=None) -> list[str]:
    """The figures of this bench (mismatch.<name>) that the locked rows judge at this run: at `corner`
    and at the run's conditions (run_conditions: a row with `at = { temp = 100 }` holds only in the
    run that signoff makes at that point, a row with no `at` only at the corner's own conditions)."""
    t = tomllib.loads(Path(limits).read_text())
    all_corners = [c["name"] for c in t.get("corner", [])]
    rows = [r for r in t.get("spec", []) if r.get("figure", "").partition(".")[0] == "mismatch"]
    names = ["temp", "vdd", *sorted({k.lower() for r in rows for k in r.get("at", {})} - {"temp", "vdd"})]
    cond = run_conditions(corner, names, env)
    own = run_conditions(corner, names, env={})
    out = []
    for r in rows:
        name = r["figure"].partition(".")[2]
        if name not in out and row_holds(r, corner, all_corners, cond, own):
            out.append(name)
    return out


def figures_at(corner: str, limits: Path = spice.LIMITS, env=None) -> list[str]:
    """The ring figures (RING_FIGURES' keys, in that order) that the locked rows judge at this run
    (figures_held)."""
    held = figures_held(corner, limits, env)
    return [n for n in RING_FIGURES if n in held]


def dac_needed(corner: str, limits: Path = spice.LIMITS, env=None) -> bool:
    """Whether a locked row judges a figure of the DAC's steps at this run: any figure of this bench
    that is neither the ring part's (RING_FIGURES and ring_seeds) nor the bias part's (BIAS_FIGURES
    and bias_seeds) nor the din part's (DIN_FIGURES). At ss 100 C only band 0's bottom is judged (ring_low_third_band_seeds_hot), so
    the DAC part does not run there."""
    return any(n not in RING_FIGURES and n != "ring_seeds" and n not in BIAS_FIGURES and n != "bias_seeds"
               and n not in DIN_FIGURES for n in figures_held(corner, limits, env))


def bias_needed(corner: str, limits: Path = spice.LIMITS, env=None) -> bool:
    """Whether a locked row judges a bias figure (BIAS_FIGURES) at this run. Where the DAC part runs,
    its tables give them (the same operating points, code 0); where it does not, the bias part
    (run_bias, one op a seed) runs for them alone."""
    return any(n in BIAS_FIGURES for n in figures_held(corner, limits, env))


def ring_points(names) -> list[tuple[int, int]]:
    """The (band, code) runs that the ring figures `names` need, in band and code order."""
    pts = {p for n in names for p in RING_FIGURES[n]}
    return sorted(pts)


def t_run_s(band: int, code: int) -> float:
    """Length (s) of the run of (band, code): T_RUN_TOP_S at code 255, skacq.ring.T_RUN_BAND_S else."""
    return T_RUN_TOP_S[band] if code == 2 ** BITS - 1 else ring.T_RUN_BAND_S[band]


def seed_ring_figures(freqs: dict, names) -> tuple[dict, list[str]]:
    """One seed's ring figures from its runs {(band, code): f (Hz), or None where the ring did not
    oscillate}, for the figures `names`: ring_fmax_ghz = f(2, 255), ring_fmin_ghz = f(0, 0), both in
    GHz, and ring_overlap_pct = skacq.ring.band_figures' overlap_pct of all six runs. Returns the
    figures and what it saw (a line each).

    A figure whose runs are missing (the ring did not oscillate) or do not give it fails its row:
    0 GHz for the highest band end, NO_LOW_END_GHZ for the lowest, 0 % overlap (also for a band with
    no tuning range, one frequency at both codes, which band_figures refuses). Raises MismatchError on a name it does not
    know or a frequency that is not a positive number."""
    out, said = {}, []
    for n in names:
        if n not in RING_FIGURES:
            raise MismatchError(f"no ring figure {n!r}")
    for bc, f in freqs.items():
        if f is not None and not (isinstance(f, (int, float)) and math.isfinite(f) and f > 0):
            raise MismatchError(f"run {bc}: frequency {f!r} is not a positive number")
    missing = [bc for bc in ring_points(names) if freqs.get(bc) is None]
    for bc in missing:
        said.append(f"band {bc[0]} code {bc[1]}: no oscillation" if bc in freqs else f"band {bc[0]} code {bc[1]}: not run")
    if "ring_fmax_ghz" in names:
        f = freqs.get((2, 255))
        out["ring_fmax_ghz"] = 0.0 if f is None else f / 1e9
    if "ring_fmin_ghz" in names:
        f = freqs.get((0, 0))
        out["ring_fmin_ghz"] = NO_LOW_END_GHZ if f is None else f / 1e9
    if "ring_overlap_pct" in names:
        pts = RING_FIGURES["ring_overlap_pct"]
        if any(freqs.get(bc) is None for bc in pts):
            out["ring_overlap_pct"] = 0.0
        else:
            try:
                out["ring_overlap_pct"] = ring.band_figures(
                    {b: [freqs[(b, c)] for (bb, c) in pts if bb == b] for b in range(ring.BANDS)})["overlap_pct"]
            except ValueError as e:
                out["ring_overlap_pct"] = 0.0
                said.append(f"no overlap: {e}")
    return out, said


NO_LOW_END_GHZ = 1000.0
"""The lowest band end (GHz) given to a seed whose ring reached none (it did not oscillate at band 0
code 0): above any row's limit, so that it fails ring_low_third_band_seeds' max, and finite, since
signoff reads a figure that is not a finite number as no figure at all (0 GHz would pass a max)."""
WORST = {"ring_fmax_ghz": min, "ring_fmin_ghz": max, "ring_overlap_pct": min}
"""How each ring figure's worst is picked over seeds: the lowest top, the highest bottom, the
smallest overlap."""


def worst_ring(per_seed: dict[int, dict]) -> dict:
    """The ring rows' figures over seeds {seed: seed_ring_figures' figures}: for each figure the
    worst seed's value (WORST) and ring_<figure's stem>_seed, and ring_seeds. The first seed in
    order wins a tie. Raises MismatchError on no seeds or seeds with unequal figures."""
    if not per_seed:
        raise MismatchError("worst_ring: no seeds")
    names = set(next(iter(per_seed.values())))
    if any(set(v) != names for v in per_seed.values()):
        raise MismatchError("worst_ring: the seeds do not all have the same figures")
    out = {}
    for n in RING_FIGURES:
        if n not in names:
            continue
        vals = {k: v[n] for k, v in per_seed.items()}
        for k, x in vals.items():
            if not isinstance(x, (int, float)) or math.isnan(x):
                raise MismatchError(f"seed {k}: {n} = {x!r}")
        best = WORST[n](vals.values())
        k = next(k for k, x in vals.items() if x == best)
        out[n] = float(best)
        out[n.rsplit("_", 1)[0] + "_seed"] = k
    out["ring_seeds"] = len(per_seed)
    return out


def run_ring_seed(corner: str | None, copy: SeedCopy, points, folder: Path) -> dict:
    """Seed `copy`'s clock path at each (band, code) of points: {(band, code): f (Hz), or None where
    the ring did not oscillate after skacq.ring's longer runs (TooFewEdges) or its clock could not be
    measured (measure_clock's ValueError)}, each run in folder/b<band>_c<code>. A simulation that
    fails (SpiceError) fails the bench."""
    out = {}
    for b, c in points:
        try:
            out[(b, c)] = ring.run_clock(b, c, Path(folder) / f"b{b}_c{c}", corner, t_stop_s=t_run_s(b, c),
                                         subckts=copy.names, defs=copy.defs)["f_hz"]
        except ring.TooFewEdges as e:
            stage(f"ring seed {copy.k} band {b} code {c}: no oscillation ({e})")
            out[(b, c)] = None
        except ValueError as e:
            stage(f"ring seed {copy.k} band {b} code {c}: no band end, the clock could not be measured ({e})")
            out[(b, c)] = None
    return out


def run_ring(corner: str | None, copies: list[SeedCopy], points, folder: Path, jobs: int) -> dict[int, dict]:
    """run_ring_seed for each seed, `jobs` seeds side by side (one ngspice process each)."""
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        got = list(ex.map(lambda c: run_ring_seed(corner, c, points, Path(folder) / f"s{c.k}"), copies))
    return {c.k: g for c, g in zip(copies, got)}


# ---------------------------------------------------------------------------------------------
# The din part: din_buf's lone bit over seeds of din_buf and its bias, on the slicer-input waveform


DIN_SEEDS = 20
"""din_buf seeds of the bench (the locked row's comment asks at least 20): seeds 0 .. DIN_SEEDS - 1,
each din_buf copy drawn from stream STREAMS['din_buf'] of its seed and its bias_gen from
STREAMS['bias_gen'], the draws of the bias part's seed of the same number."""
DIN_FIGURES = ("din_skew_sigma_ps",)
"""The din part's figures that a locked row judges (din_needed)."""
DIN_SOURCE_R_OHM = 760.0
"""Source resistance (ohm) of each copy's input from the replayed slicer-input waveform: the ctle's
load resistor RL (spice/ctle.sp), its output resistance, as skacq.frontend's sampler benches take it
(SAMPLER_R_OHM). The waveform is the ctle's output as loaded in the slice (nominal din_buf and all),
so the resistor adds each copy's own input charge once more: a delay of about R x C_in, under a ps,
common to din and dinb (the control copy's lone bit against the front-end run's shows it)."""
DIN_PWL_TOL_V = 0.1e-3
"""Largest error (V) of the replayed waveform's straight segments against the front-end run's own
points (pwl_points): 0.03 ps at the channel's 3.4 mV/ps slope at a crossing."""
DIN_LEAD_S = 0.5e-9
"""The replay starts this long (s) before the front-end run's fitted window (frontend.pulse_window),
so that each copy has settled from its operating point before the first counted edge."""
DIN_MAX_STEP = "2p"
"""Largest time step of the seeds' decks: the pulse run's (frontend.PR_MAX_STEP)."""
FD_LOAD_CELLS = ("fd_faster", "fd_slower")
"""The cells whose gates din and dinb drive in the slice (rx_slice): fd_faster's latches (four set
inputs a net, 2-fin NMOS and PMOS each) and fd_slower's data-side NOR on dinb; fd_input_load stands
their gates on each copy's outputs."""
DIN_STREAMS = ("bias_gen", "din_buf", "ctle")
"""The cells of a din seed's copy that draw: bias_gen (its limiter mirror sets ib_lim), din_buf, and
the ctle, whose input diode loads ib_ctle as in the bias part (the seed's draw of it)."""


@dataclass
class DinCopy:
    """One copy in a seeds' deck: tag (s<k>, the seed; nom, the control; d<j>, a sensitivity copy),
    the names of its bias_gen and din_buf subcircuits, the SPICE text that defines them (empty for the
    control, which takes the cells), the delvtrand of the ctle's input diode ({device: V}), and
    own_supply: din_buf on a supply source of its own (Vdl_<tag>), whose current the deck writes (the
    control's: din_buf's supply on the data)."""
    tag: str
    bias: str
    lim: str
    defs: str = ""
    ctle_draw: dict = field(default_factory=dict)
    own_supply: bool = False


def din_copy(k: int, bodies: dict[str, list[str]], sigma: float) -> DinCopy:
    """Seed k's copy for the din part: bias_gen and din_buf as bias_gen_s<k> and din_buf_s<k>, drawn
    from stream STREAMS[cell] of seed k (the draws that seed_copies gives seed k), and the ctle's
    draw for its input diode."""
    if not (isinstance(k, (int, np.integer)) and k >= 0):
        raise SeedError(f"seed {k!r} is not a whole number of at least 0")
    d = {c: draw_delvtrand(devices(bodies[c]), sigma, (k, STREAMS[c])) for c in DIN_STREAMS}
    bias, lim = f"bias_gen_s{k}", f"din_buf_s{k}"
    defs = seed_copy(bodies["bias_gen"], bias, d["bias_gen"]) + seed_copy(bodies["din_buf"], lim, d["din_buf"])
    return DinCopy(tag=f"s{k}", bias=bias, lim=lim, defs=defs, ctle_draw=d["ctle"])


def nominal_copy(bodies: dict[str, list[str]]) -> DinCopy:
    """The control: the cells bias_gen and din_buf themselves, no draw."""
    return DinCopy(tag="nom", bias="bias_gen", lim="din_buf", defs="",
                   ctle_draw={n: 0.0 for n in devices(bodies["ctle"])}, own_supply=True)


SENS_BIAS = ("NR", "NM1", "NPD", "NPL")
"""bias_gen's devices that set ib_lim (the reference's copy, the PMOS diode and the limiter's copy),
shifted one at a time by the sensitivity run (sens_copies)."""


def sens_copies(bodies: dict[str, list[str]], sigma: float, z: float = 1.0) -> list[tuple[str, DinCopy]]:
    """The sensitivity run's copies: one a device of din_buf and of SENS_BIAS, that device at z sigma
    (delvtrand = z sigma_vt_fin / sqrt(fins): a positive value lowers its threshold's magnitude),
    every other device nominal. Returns [(device, copy)], devices named 'din_buf.X' or 'bias_gen.X'."""
    out = []
    lim_devs, bias_devs = devices(bodies["din_buf"]), devices(bodies["bias_gen"])
    zero_ctle = {n: 0.0 for n in devices(bodies["ctle"])}
    missing = [n for n in SENS_BIAS if n not in bias_devs]
    if missing:
        raise SeedError(f"bias_gen has no {', '.join(missing)}")
    j = 0
    for cell, devs, pick in (("din_buf", lim_devs, list(lim_devs)), ("bias_gen", bias_devs, list(SENS_BIAS))):
        for name in pick:
            lim_d = {n: 0.0 for n in lim_devs}
            bias_d = {n: 0.0 for n in bias_devs}
            (lim_d if cell == "din_buf" else bias_d)[name] = z * sigma / math.sqrt(devs[name])
            tag = f"d{j}"
            defs = seed_copy(bodies["bias_gen"], f"bias_gen_{tag}", bias_d) + seed_copy(bodies["din_buf"], f"din_buf_{tag}", lim_d)
            out.append((f"{cell}.{name}", DinCopy(tag=tag, bias=f"bias_gen_{tag}", lim=f"din_buf_{tag}", defs=defs,
                                                  ctle_draw=zero_ctle)))
            j += 1
    return out


def fd_input_load(texts: dict[str, str], nodes: dict[str, str], tag: str) -> list[str]:
    """The gates that din and dinb drive in the slice, as device lines on nodes {port: net} ('din',
    'dinb' -> this copy's nets): every transistor of the cells of FD_LOAD_CELLS (texts: {cell: netlist
    text that holds it}, flattened by skacq.fdseeds.flatten) whose gate is the cell's din or dinb
    port, summed by port, model and rail into one device of that many fins, with its drain, source and
    bulk on its bulk's rail (vdd, or ground for vss): the gate's own capacitance to the channel, on
    or off as the gate's level sets it, with the junction rule's areas. Named NL<tag>_<port>_<i>.

    Why one device a port and model: the gate charge depends on the fins and the gate's level, not
    on how the fins are split; in the cells the drains sit on the latches' inner nodes, here on the
    rail (no Miller charge from them: those nodes move after the latch decides). Raises SeedError
    when a cell is missing, has no din or dinb port, or no device on either, or a device on one is
    not of the form N<name> d g s b model ... with bulk on vdd or vss."""
    from .fdseeds import FdSeedsError, flatten
    groups: dict[tuple, int] = {}
    for cell in FD_LOAD_CELLS:
        if cell not in texts:
            raise SeedError(f"fd_input_load: no netlist for {cell}")
        try:
            flat = flatten(texts[cell], cell)
        except FdSeedsError as e:
            raise SeedError(f"fd_input_load: {e}") from None
        ports = [w.lower() for w in flat[0].split()[2:]]
        for p in nodes:
            if p not in ports:
                raise SeedError(f"fd_input_load: {cell} has no port {p}")
        for line in flat[1:-1]:
            w = line.split()
            if w[0][0] not in "NMnm" or w[2].lower() not in nodes:
                continue
            name, fins = device_fins(line)
            bulk = w[4].lower()
            if bulk not in ("vdd", "vss"):
                raise SeedError(f"fd_input_load: {cell}'s {name} has its bulk on {w[4]}, not a rail")
            params = {k.lower(): v for k, v in re.findall(r"(\w+)\s*=\s*(\S+)", line)}
            key = (w[2].lower(), w[5], bulk, params.get("l", "20n"))
            groups[key] = groups.get(key, 0) + fins
    for p in nodes:
        if not any(k[0] == p for k in groups):
            raise SeedError(f"fd_input_load: no gate on {p} in {', '.join(FD_LOAD_CELLS)}")
    out = []
    for i, ((port, model, bulk, l), fins) in enumerate(sorted(groups.items())):
        rail = "vdd" if bulk == "vdd" else "0"
        out.append(f"NL{tag}_{port}_{i} {rail} {nodes[port]} {rail} {rail} {model} nfin={fins} l={l} "
                   f"{spice.junction(fins)}")
    return out


def fd_texts() -> dict[str, str]:
    """The netlist text that holds each cell of FD_LOAD_CELLS (skacq.seeds.cell_text)."""
    return {c: cell_text(c) for c in FD_LOAD_CELLS}


def pwl_points(t, v, t0: float, t1: float, tol_v: float = DIN_PWL_TOL_V) -> tuple[np.ndarray, np.ndarray]:
    """The corners (s, V) of a piecewise-linear waveform through the waveform's own points (t, v)
    within [t0, t1] that stays within tol_v of every one of them: greedy, each segment as long as the
    points it spans lie within tol_v of its chord; the first and last corners are v at t0 and t1 (by
    linear interpolation). Raises MismatchError on garbled input, a window the waveform does not
    cover, or a tolerance that is not positive."""
    t, v = measure.waveform(t, v, "pwl waveform", MismatchError)
    if not (math.isfinite(tol_v) and tol_v > 0):
        raise MismatchError(f"pwl_points: tolerance {tol_v!r}")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MismatchError(f"pwl_points: window [{t0:.4g}, {t1:.4g}] s is not inside the waveform "
                            f"[{t[0]:.4g}, {t[-1]:.4g}] s")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inside], [t1]])
    vv = np.concatenate([[np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]])
    n = tt.size

    def fits(i: int, j: int) -> bool:
        """Whether every point strictly between i and j lies within tol_v of the chord i-j."""
        if j - i < 2:
            return True
        s = slice(i + 1, j)
        chord = vv[i] + (vv[j] - vv[i]) * (tt[s] - tt[i]) / (tt[j] - tt[i])
        return bool(np.max(np.abs(vv[s] - chord)) <= tol_v)

    keep, i = [0], 0
    while i < n - 1:
        # the segment's end: doubling steps while it fits, then halving back to the last that fits
        j, step = i + 1, 1
        while j + step < n and fits(i, j + step):
            j += step
            step *= 2
        while step > 1:
            step //= 2
            if j + step < n and fits(i, j + step):
                j += step
        keep.append(j)
        i = j
    k = np.array(keep)
    return tt[k], vv[k]


def pwl_source(name: str, node: str, t, v, shift_s: float = 0.0) -> str:
    """An ngspice PWL voltage source from node to ground through the corners (t - shift_s, v), a few
    corners a continuation line."""
    t = np.asarray(t, dtype=float) - shift_s
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or not np.all(np.diff(t) > 0) or t[0] < 0:
        raise MismatchError(f"pwl_source {name}: corners not increasing from 0 s")
    pts = [f"{a:.6e} {b:.6e}" for a, b in zip(t, v)]
    lines = [f"V{name} {node} 0 PWL("]
    lines += ["+ " + " ".join(pts[i:i + 6]) for i in range(0, len(pts), 6)]
    lines.append("+ )")
    return "\n".join(lines)


def din_copy_lines(c: DinCopy, bodies: dict[str, list[str]], texts: dict[str, str]) -> list[str]:
    """One copy in a seeds' deck: its bench reference into its bias_gen, ib_ctle into the ctle's
    input diode (load_lines, the copy's draw) and ib_dac into idac's reference diode (as the slice
    loads them), ib_lim into its din_buf, whose inputs take the replayed slicer input (nodes slp,
    sln) through DIN_SOURCE_R_OHM each, and whose din and dinb carry the detector's gates
    (fd_input_load). Nets: din_<tag>, dinb_<tag>."""
    s = c.tag
    supply = f"vdl_{s}" if c.own_supply else "vdd"
    return [f"* copy {s}", *ring.reference_source(f"iref_{s}", f"_{s}"),
            *([f"Vdl_{s} vdl_{s} 0 {{vdd}}   $ din_buf's own supply, for its current on the data"] if c.own_supply else []),
            f"Xbias_{s} iref_{s} ibc_{s} ibl_{s} ibd_{s} vdd 0 {c.bias}",
            *load_lines(bodies["ctle"], c.ctle_draw, f"_ctle_{s}", f"ibc_{s}"),
            *spice.idac_reference_diode(f"ibd_{s}", f"dac_{s}"),
            f"Rinp_{s} slp inp_{s} {DIN_SOURCE_R_OHM:g}", f"Rinn_{s} sln inn_{s} {DIN_SOURCE_R_OHM:g}",
            f"Xlim_{s} inp_{s} inn_{s} ibl_{s} din_{s} dinb_{s} {supply} 0 {c.lim}",
            *fd_input_load(texts, {"din": f"din_{s}", "dinb": f"dinb_{s}"}, s)]


def din_deck(corner: str | None, copies: list[DinCopy], bodies: dict[str, list[str]], texts: dict[str, str],
             sources: list[str], t_stop_s: float, wave: str = "din.txt", max_step: str = DIN_MAX_STEP) -> str:
    """A seeds' deck: the copies side by side on one replayed slicer input (sources: the PWL lines of
    slp and sln), a transient to t_stop_s from its operating point, writing din and dinb of each
    copy (din_<tag>, dinb_<tag>), and the supply current of each copy with its own (i(vdl_<tag>)), to
    `wave`."""
    if not copies:
        raise MismatchError("din_deck: no copy")
    tags = [c.tag for c in copies]
    if len(set(tags)) != len(tags):
        raise MismatchError(f"din_deck: copies named twice: {tags}")
    vecs = " ".join(f"v(din_{c.tag}) v(dinb_{c.tag})" for c in copies)
    vecs += "".join(f" i(vdl_{c.tag})" for c in copies if c.own_supply)
    lines = [f"skacq mismatch: din_buf's lone bits on the replayed slicer input, copies {' '.join(tags)}, "
             f"{corner or spice.corner_name()}",
             spice.header(corner), spice.netlist_lines(("bias_gen", "din_buf")), *[c.defs for c in copies if c.defs],
             "Vdd vdd 0 {vdd}", *sources]
    for c in copies:
        lines += din_copy_lines(c, bodies, texts)
    lines += [f".save {vecs}", f".tran 0.5p {t_stop_s:.6g} 0 {max_step}", ".control", "set wr_singlescale",
              "set wr_vecnames", "run", f"wrdata {wave} {vecs}", "echo skacq_run_complete", ".endc", ".end", ""]
    return "\n".join(lines)


def lone_bit_widths(t, din, dinb, level: float, ui_s: float, t_start: float, t_stop: float) -> dict:
    """The lone bits as fd_faster takes them (skacq.measure.lone_bits with dinb: a lone '1' from din's
    rise through level to dinb's rise, a lone '0' from dinb's rise to din's rise) whose first edge lies
    in [t_start, t_stop] and whose second edge comes by t_stop (s): min_s, the narrowest of either kind,
    high_min_s and low_min_s (NaN where there is none of a kind), n_high, n_low.

    Raises MismatchError on garbled input (unequal, non-finite, time not increasing), a window that
    the waveform does not cover, two data edges of one sense in a row (a missed or extra edge: a
    swapped or dead output), or no lone bit."""
    t, d = measure.waveform(t, din, "din", MismatchError)
    _, db = measure.waveform(t, dinb, "dinb", MismatchError)
    if not (math.isfinite(level) and math.isfinite(ui_s) and ui_s > 0):
        raise MismatchError(f"lone_bit_widths: level {level!r}, UI {ui_s!r}")
    if not (t[0] <= t_start < t_stop <= t[-1]):
        raise MismatchError(f"lone_bit_widths: window [{t_start:.4g}, {t_stop:.4g}] s is not inside the "
                            f"waveform [{t[0]:.4g}, {t[-1]:.4g}] s")
    m = t <= t_stop
    hi, lo = measure.lone_bits(t[m], d[m], level, ui_s, t_start, db[m], MismatchError)
    if hi.size + lo.size == 0:
        raise MismatchError("no lone bit in the window")
    return {"min_s": float(np.concatenate([hi, lo]).min()),
            "high_min_s": float(hi.min()) if hi.size else float("nan"),
            "low_min_s": float(lo.min()) if lo.size else float("nan"),
            "n_high": int(hi.size), "n_low": int(lo.size)}


def quiet_bounds(edges, t_a: float, t_b: float) -> tuple[float, float]:
    """A window for counting lone bits that no copy's edge can straddle: from the midpoint of the
    first gap between consecutive data edges (s, sorted) that starts at or after t_a, to the midpoint
    of the last gap that ends at or before t_b. Each bound then lies half a gap (62 ps or more at 8
    Gb/s) from the nearest nominal edge, where a seed's few ps of skew can't move an edge across it.
    Raises MismatchError on fewer than 4 edges in [t_a, t_b]."""
    e = np.sort(np.asarray(edges, dtype=float))
    e = e[(e >= t_a) & (e <= t_b)]
    if e.size < 4 or not np.all(np.isfinite(e)):
        raise MismatchError(f"quiet_bounds: {e.size} edges in the window")
    return float(0.5 * (e[0] + e[1])), float(0.5 * (e[-2] + e[-1]))


def data_edges(t, din, dinb, level: float) -> np.ndarray:
    """The data edges as fd_faster takes them (s, sorted): din's rises and dinb's rises through level."""
    r = measure.crossings(t, din, level, rising=True)
    f = measure.crossings(t, dinb, level, rising=True)
    return np.sort(np.concatenate([r, f]))


def din_skew_figures(per_seed: dict, nominal: dict) -> dict:
    """The din part's figures from each seed's lone bits {seed: lone_bit_widths' dict} and the
    control's (nominal, the same dict): din_skew_sigma_ps, the standard deviation over the seeds
    (n - 1) of each seed's narrowest lone bit (min_s) in ps; din_skew_seeds; din_lone_bit_nominal_ps
    (the control's narrowest), din_lone_bit_mean_ps, din_lone_bit_min_ps (the narrowest over the
    seeds) and din_skew_worst_seed (its seed; the first in order on a tie), din_skew_worst_shift_ps
    (its narrowest less the control's); din_lone_high_sigma_ps and din_lone_low_sigma_ps (the spread
    of each kind's narrowest, lone '1's and lone '0's apart), din_lone_high_nominal_ps,
    din_lone_low_nominal_ps. Raises MismatchError on fewer than 2 seeds or a value that is not a
    finite positive number."""
    if len(per_seed) < 2:
        raise MismatchError(f"din_skew_figures: {len(per_seed)} seeds, need 2 or more")
    for k, d in [*per_seed.items(), ("nominal", nominal)]:
        x = d.get("min_s") if isinstance(d, dict) else None
        if isinstance(x, bool) or not isinstance(x, (int, float, np.floating)) or not (math.isfinite(x) and x > 0):
            raise MismatchError(f"din_skew_figures: seed {k}'s narrowest lone bit is {x!r}")
    mins = {k: float(d["min_s"]) for k, d in per_seed.items()}
    x = np.array(list(mins.values()))
    worst = min(mins.values())
    k_worst = next(k for k, v in mins.items() if v == worst)
    out = {"din_skew_sigma_ps": float(x.std(ddof=1) * 1e12), "din_skew_seeds": len(per_seed),
           "din_lone_bit_nominal_ps": float(nominal["min_s"] * 1e12), "din_lone_bit_mean_ps": float(x.mean() * 1e12),
           "din_lone_bit_min_ps": worst * 1e12, "din_skew_worst_seed": k_worst,
           "din_skew_worst_shift_ps": (worst - float(nominal["min_s"])) * 1e12}
    for kind in ("high", "low"):
        v = np.array([d[f"{kind}_min_s"] for d in per_seed.values()], dtype=float)
        out[f"din_lone_{kind}_sigma_ps"] = float(v.std(ddof=1) * 1e12) if np.all(np.isfinite(v)) else float("nan")
        out[f"din_lone_{kind}_nominal_ps"] = float(nominal[f"{kind}_min_s"] * 1e12)
    return out


@dataclass
class SlicerWave:
    """The front-end run's slicer input for the replay: t (s), slp, sln (V), the fitted window
    [t_a, t_b] (s), its own din_buf's lone bits (lone_bit_widths' dict, nominal cells), the counting
    window [t_start, t_stop] (quiet_bounds, s), cpu_s, and ui_s, the data's UI (s; 8 Gb/s unless the
    run was made at another rate)."""
    t: np.ndarray
    slp: np.ndarray
    sln: np.ndarray
    t_a: float
    t_b: float
    lone: dict
    t_start: float
    t_stop: float
    cpu_s: float = 0.0
    ui_s: float = tx.UI


def slicer_wave(corner: str | None, folder: Path, texts: dict[str, str], ui_s: float = tx.UI,
                clock_phase_s: float | None = None) -> SlicerWave:
    """The front end's pulse run (skacq.frontend.pulse_deck: PRBS7 of the bench transmitter through
    the channel, rx_term, bias_gen, the ctle loaded by the four clocked samplers and a nominal din_buf,
    whose din and dinb carry the detector's gates, fd_input_load, in place of the 2 fF), its
    operating point first (channel_start_lines), in folder. Returns the slicer input over the run and
    the lone bits of its own din_buf. ui_s, clock_phase_s: the data's UI (8 Gb/s unless given; the
    continuous-rate range, frontend.check_ui) and the bench clocks' phase (None: the pulse run's
    PR_CLOCK_PHASE_S; at another rate give that rate's, skacq.blocks.rate_phase), cki at half the
    rate, as frontend.slicer_run runs it; the window is pulse_window's at ui_s. MismatchError (or
    FrontEndError, SpiceError) on a failed run, a garbled waveform, vcm off its divider or no lone
    bit."""
    from . import frontend as fe
    folder = Path(folder)
    ui_s = fe.check_ui(ui_s)
    cpu0 = _cpu()
    vdd = spice.corner_vdd(corner)
    load = fd_input_load(texts, {"din": "din", "dinb": "dinb"}, "fe")
    kw = {"din_load_f": 0.0, "din_load": tuple(load), "ui_s": ui_s}
    if clock_phase_s is not None:
        kw["clock_phase_s"] = clock_phase_s
    start = fe.channel_start_lines(spice.run(fe.pulse_deck(corner, "fe.txt", **kw), folder, "fe_op"))
    spice.run(fe.pulse_deck(corner, "fe.txt", start=start, **kw), folder, "fe")
    w = fe.read_wave(folder / "fe.txt")
    for key in ("v(slp)", "v(sln)", "v(din)", "v(dinb)", "v(vcm)"):
        if key not in w:
            raise MismatchError(f"the front-end run did not write {key}: {folder}")
    t = w["time"]
    t_a, t_b = fe.pulse_window(ui_s=ui_s)
    fe.check_vcm(t, w["v(vcm)"], vdd, t_a, t_b)
    t_start, t_stop = quiet_bounds(data_edges(t, w["v(din)"], w["v(dinb)"], vdd / 2), t_a, t_b)
    lone = lone_bit_widths(t, w["v(din)"], w["v(dinb)"], vdd / 2, ui_s, t_start, t_stop)
    return SlicerWave(t=t, slp=w["v(slp)"], sln=w["v(sln)"], t_a=t_a, t_b=t_b, lone=lone, t_start=t_start,
                      t_stop=t_stop, cpu_s=_cpu() - cpu0, ui_s=ui_s)


def replay_sources(sw: SlicerWave) -> tuple[list[str], float, float]:
    """The PWL sources of slp and sln for the seeds' decks (pwl_points over [t_a - DIN_LEAD_S, t_b],
    the times shifted to start at 0) and the shift and stop time (s) of the replay."""
    t0 = sw.t_a - DIN_LEAD_S
    ta, va = pwl_points(sw.t, sw.slp, t0, sw.t_b)
    tb, vb = pwl_points(sw.t, sw.sln, t0, sw.t_b)
    return [pwl_source("slp", "slp", ta, va, t0), pwl_source("sln", "sln", tb, vb, t0)], t0, sw.t_b - t0


def run_din_copies(corner: str | None, copies: list[DinCopy], bodies: dict[str, list[str]], texts: dict[str, str],
                   sw: SlicerWave, folder: Path, jobs: int) -> dict[str, dict]:
    """The copies on the replayed slicer input, in `jobs` decks side by side (folder/g<j>, the copies
    dealt in turn), and each copy's lone bits over the front-end run's counting window: {tag:
    lone_bit_widths' dict}. Raises MismatchError (SpiceError) when a deck fails, a copy's waveform is
    missing or garbled, a copy has no lone bit or not the front-end run's count of each kind (a lone
    bit it can't be found in: a missed or merged edge)."""
    from . import frontend as fe
    sources, shift, t_stop = replay_sources(sw)
    vdd = spice.corner_vdd(corner)
    n = max(1, min(jobs, len(copies)))
    groups = [copies[j::n] for j in range(n)]

    def one(j):
        f = Path(folder) / f"g{j}"
        spice.run(din_deck(corner, groups[j], bodies, texts, sources, t_stop), f, "din")
        w = fe.read_wave(f / "din.txt")
        out = {}
        for c in groups[j]:
            keys = (f"v(din_{c.tag})", f"v(dinb_{c.tag})")
            if any(k not in w for k in keys):
                raise MismatchError(f"copy {c.tag}: no waveform in {f / 'din.txt'}")
            try:
                d = lone_bit_widths(w["time"], w[keys[0]], w[keys[1]], vdd / 2, sw.ui_s, sw.t_start - shift,
                                    sw.t_stop - shift)
            except MismatchError as e:
                raise MismatchError(f"copy {c.tag}: {e}") from None
            if c.own_supply:
                d["supply_a"] = mean_supply(w["time"], w.get(f"i(vdl_{c.tag})"), sw.t_start - shift, sw.t_stop - shift)
            if (d["n_high"], d["n_low"]) != (sw.lone["n_high"], sw.lone["n_low"]):
                raise MismatchError(f"copy {c.tag}: {d['n_high']} lone '1's and {d['n_low']} lone '0's against the "
                                    f"front-end run's {sw.lone['n_high']} and {sw.lone['n_low']}")
            out[c.tag] = d
        return out
    res = {}
    with ThreadPoolExecutor(max_workers=n) as ex:
        for r in ex.map(one, range(n)):
            res.update(r)
    return res


def mean_supply(t, i_source, t0: float, t1: float) -> float:
    """The mean current (A) that a supply source delivers over [t0, t1] (s): minus the time average of
    ngspice's branch current i(V) (positive into the source's + node), by the trapezoid rule on the
    waveform's own points. MismatchError on a missing or garbled current or a window outside it."""
    if i_source is None:
        raise MismatchError("no supply current in the waveform")
    t, i = measure.waveform(t, i_source, "supply current", MismatchError)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MismatchError(f"mean_supply: window [{t0:.4g}, {t1:.4g}] s outside the waveform")
    m = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[m], [t1]])
    ii = np.concatenate([[np.interp(t0, t, i)], i[m], [np.interp(t1, t, i)]])
    return float(-np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt)) / (t1 - t0))


def din_needed(corner: str, limits: Path = spice.LIMITS, env=None) -> bool:
    """Whether a locked row judges a figure of the din part (DIN_FIGURES) at this run."""
    return any(n in DIN_FIGURES for n in figures_held(corner, limits, env))


def run_din(corner: str | None, bodies: dict[str, list[str]], sigma: float, seeds: int, folder: Path,
            jobs: int, sens: bool = False, ui_s: float = tx.UI, clock_phase_s: float | None = None
            ) -> tuple[dict, dict]:
    """The din part: the front-end run (slicer_wave, at the data's UI ui_s and the clocks' phase
    clock_phase_s: 8 Gb/s and the pulse run's phase unless given), then the control and `seeds` seeds
    (or, with sens, the control and one copy a device at +1 sigma: sens_copies) on its replayed
    slicer input. Returns (figures, {tag: lone bits}) with, besides din_skew_figures' figures (not
    with sens), din_lone_bit_frontend_ps (the front-end run's own din_buf), din_cpu_frontend_s and
    din_cpu_seeds_s."""
    texts = fd_texts()
    rate = "" if ui_s == tx.UI else f" at {1e-9 / ui_s:.4g} Gb/s"
    stage(f"din part: the front-end run at {corner or spice.corner_name()}{rate} (PRBS7 through the channel and "
          f"the front end, the detector's gates on din and dinb)")
    sw = slicer_wave(corner, Path(folder) / "frontend", texts, ui_s, clock_phase_s)
    stage(f"din part: front-end run done, {sw.cpu_s:.0f} CPU s; its narrowest lone bit "
          f"{sw.lone['min_s'] * 1e12:.3f} ps ({sw.lone['n_high']} lone '1's, {sw.lone['n_low']} lone '0's)")
    nom = nominal_copy(bodies)
    if sens:
        pairs = sens_copies(bodies, sigma)
        copies = [nom] + [c for _, c in pairs]
    else:
        copies = [nom] + [din_copy(k, bodies, sigma) for k in range(seeds)]
    cpu0 = _cpu()
    lone = run_din_copies(corner, copies, bodies, texts, sw, Path(folder) / ("sens" if sens else "seeds"), jobs)
    cpu_seeds = _cpu() - cpu0
    figs = {"din_lone_bit_frontend_ps": sw.lone["min_s"] * 1e12, "din_supply_on_data_ua": lone["nom"]["supply_a"] * 1e6}
    if sens:
        base = lone["nom"]
        for dev, c in pairs:
            d = lone[c.tag]
            figs[f"sens_{dev}"] = {k: (d[k] - base[k]) * 1e12 for k in ("min_s", "high_min_s", "low_min_s")}
        figs["din_lone_bit_nominal_ps"] = base["min_s"] * 1e12
    else:
        figs.update(din_skew_figures({int(c.tag[1:]): lone[c.tag] for c in copies[1:]}, lone["nom"]))
    figs["din_cpu_frontend_s"] = sw.cpu_s
    figs["din_cpu_seeds_s"] = cpu_seeds
    return figs, lone


# ---------------------------------------------------------------------------------------------
# The bench


def _fmt(v) -> str:
    return str(v) if isinstance(v, (int, np.integer)) else f"{v:.4f}"


def main(argv=None) -> int:
    """The mismatch bench at a corner: `name = number` lines; non-zero exit when a run fails."""
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--corner", default=None, help="corner name (default: the one signoff set, else tt)")
    p.add_argument("--folder", default=None, help="run folder (default $SIGNOFF_DIR or build/mismatch/CORNER)")
    p.add_argument("--jobs", type=int, default=2, help="decks side by side (one ngspice process each)")
    p.add_argument("--seeds", type=int, default=DAC_SEEDS, help="DAC seeds (0 .. N-1)")
    p.add_argument("--ring-seeds", type=int, default=RING_SEEDS, help="ring seeds (0 .. N-1)")
    p.add_argument("--dac-only", action="store_true", help="the DAC part alone (no ring runs)")
    p.add_argument("--ring-runs", choices=("rows", "all"), default="rows",
                   help="rows: the runs that the locked rows need at the corner; all: all six")
    p.add_argument("--seeds-per-deck", type=int, default=SEEDS_PER_DECK, help="DAC seeds in one deck")
    p.add_argument("--tail-v", type=float, default=TAIL_V, help="the DAC part's hold of the tails' drains (V)")
    p.add_argument("--dac-method", choices=DAC_METHODS, default="sweep",
                   help="sweep: one dc sweep of the codes a seed (op a code where it fails); op: one op a code")
    p.add_argument("--din-only", action="store_true", help="the din part alone (din_buf's lone bit over seeds)")
    p.add_argument("--din-seeds", type=int, default=DIN_SEEDS, help="din_buf seeds (0 .. N-1)")
    p.add_argument("--din-sens", action="store_true",
                   help="the din part's sensitivities alone: one copy a device at +1 sigma, in place of the seeds")
    a = p.parse_args(argv)
    name = a.corner or spice.corner_name()
    folder = Path(a.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "mismatch" / name)
    try:
        if a.seeds < 2 or a.ring_seeds < 1 or a.jobs < 1 or a.din_seeds < 2:
            raise MismatchError("at least 2 DAC seeds, 1 ring seed, 2 din seeds and 1 job")
        din_alone = a.din_only or a.din_sens
        if din_alone and a.dac_only:
            raise MismatchError("--dac-only and the din part alone (--din-only, --din-sens) exclude each other")
        bodies = read_bodies()
        sigma = sigma_vt_fin(a.corner)
        n_copies = 0 if din_alone else max(a.seeds, 0 if a.dac_only else a.ring_seeds)
        copies = [seed_copies(k, bodies, sigma) for k in range(n_copies)]
        stage(f"corner {name}, sigma_vt_fin {sigma * 1e3:g} mV, devices: "
              + ", ".join(f"{c} {len(devices(bodies[c]))}" for c in (*CELLS, "din_buf"))
              + (f"; {len(copies[0].stages)} ring stages a seed" if copies else "") + f"; runs in {folder}")
        ring_names = [] if a.dac_only or din_alone else (list(RING_FIGURES) if a.ring_runs == "all" else figures_at(name))
        want_bias = not din_alone and bias_needed(name)
        want_din = din_alone or (not a.dac_only and din_needed(name))
        run_dac_part = not din_alone and (a.dac_only or a.ring_runs == "all" or dac_needed(name)
                                          or not (ring_names or want_bias or want_din))
        dac, spread, cpu_dac, bias, cpu_bias = {}, {}, 0.0, None, 0.0
        if run_dac_part:
            stage(f"DAC part: {a.seeds} seeds, {CODES} codes, {a.seeds_per_deck} seeds a deck, {a.jobs} decks "
                  f"side by side, the tails held at {a.tail_v:g} V, by {a.dac_method}; the bias rows' currents "
                  f"from the same tables at code 0")
            cpu0 = _cpu()
            tables, bias = run_dac(a.corner, copies[:a.seeds], bodies, folder / "dac", a.jobs, a.seeds_per_deck,
                                   a.tail_v, a.dac_method, with_bias=True)
            cpu_dac = _cpu() - cpu0
            dac = dnl_figures(tables)
            spread = tail_spread(tables)
            for k, i in tables.items():
                d, lsb = dnl(i)
                print(f"# DAC seed {k}: tail {i[0] * 1e6:.3f} to {i[-1] * 1e6:.3f} uA, LSB {lsb * 1e9:.3f} nA, "
                      f"DNL {d.min():+.3f} (code {int(np.argmin(d))}) to {d.max():+.3f} LSB (code {int(np.argmax(d))})",
                      file=sys.stderr)
            stage(f"DAC part done: {cpu_dac:.0f} CPU s")
        else:
            stage(f"DAC part: no locked row judges a DAC figure of this bench at this run ({name}, "
                  f"{run_conditions(name)}); not run")
            if want_bias:
                stage(f"bias part: {a.seeds} seeds, one op a seed at code 0 (the DAC deck's circuit), "
                      f"{a.jobs} side by side")
                cpu0 = _cpu()
                bias = run_bias(a.corner, copies[:a.seeds], bodies, folder / "bias", a.jobs, a.tail_v)
                cpu_bias = _cpu() - cpu0
                stage(f"bias part done: {cpu_bias:.0f} CPU s")
        bfig = {}
        if bias is not None:
            bfig, said = bias_figures(bias)
            for k, d in bias.items():
                print(f"# bias seed {k}: " + ("no operating point" if d is None else
                      f"ib_ctle {d['ictle'] * 1e6:.3f} uA, ib_lim {d['ilim'] * 1e6:.3f} uA"), file=sys.stderr)
            for line in said:
                stage(f"bias: {line}")
        rfig, cpu_ring = {}, 0.0
        if ring_names:
            pts = ring_points(ring_names)
            stage(f"ring part: {', '.join(ring_names)} from band/code {pts}, {a.ring_seeds} seeds, "
                  f"{a.jobs} side by side")
            cpu0 = _cpu()
            freqs = run_ring(a.corner, copies[:a.ring_seeds], pts, folder / "ring", a.jobs)
            cpu_ring = _cpu() - cpu0
            per_seed = {}
            for k, fr in freqs.items():
                per_seed[k], said = seed_ring_figures(fr, ring_names)
                ends = ", ".join(f"b{b} c{c} " + ("none" if f is None else f"{f / 1e9:.4f}") for (b, c), f in fr.items())
                print(f"# ring seed {k}: {ends} GHz; " + ", ".join(f"{n} {v:.4f}" for n, v in per_seed[k].items())
                      + ("; " + "; ".join(said) if said else ""), file=sys.stderr)
            rfig = worst_ring(per_seed)
            stage(f"ring part done: {cpu_ring:.0f} CPU s")
        elif not a.dac_only and not din_alone:
            stage(f"ring part: no locked row judges a ring figure of this bench at this run ({name}); not run")
        dfig, cpu_din, sens = {}, 0.0, {}
        if want_din:
            what = "one copy a device at +1 sigma" if a.din_sens else f"{a.din_seeds} seeds"
            stage(f"din part: the control and {what} of din_buf and its bias_gen on the replayed slicer input, "
                  f"{a.jobs} decks side by side")
            cpu0 = _cpu()
            dfig, lone = run_din(a.corner, bodies, sigma, a.din_seeds, folder / "din", a.jobs, sens=a.din_sens)
            cpu_din = _cpu() - cpu0
            for tag, d in lone.items():
                print(f"# din copy {tag}: narrowest lone bit {d['min_s'] * 1e12:.3f} ps (lone '1' "
                      f"{d['high_min_s'] * 1e12:.3f}, lone '0' {d['low_min_s'] * 1e12:.3f} ps; {d['n_high']} and "
                      f"{d['n_low']})", file=sys.stderr)
            sens = {k: dfig.pop(k) for k in list(dfig) if k.startswith("sens_")}
            stage(f"din part done: {cpu_din:.0f} CPU s (front-end run {dfig['din_cpu_frontend_s']:.0f}, "
                  f"copies {dfig['din_cpu_seeds_s']:.0f})")
        elif not a.dac_only:
            stage(f"din part: no locked row judges a din figure of this bench at this run ({name}); not run")
    except (spice.SpiceError, SeedError, ValueError, OSError, KeyError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    print(f"# skacq mismatch bench at {name}, runs in {folder}")
    print(f"# law: delvtrand = z sigma_vt_fin / sqrt(nfin nf m), sigma_vt_fin = {sigma * 1e3:g} mV, z from "
          f"numpy default_rng([{SEED}, k, j]); clk_buf nominal")
    for k, v in {**dac, **spread, **bfig, **rfig, **dfig}.items():
        print(f"{k} = {_fmt(v)}")
    if sens:
        rss = {q: math.sqrt(sum(d[q] ** 2 for d in sens.values())) for q in ("min_s", "high_min_s", "low_min_s")}
        print("# din sensitivities, +1 sigma on one device (ps): narrowest lone bit, narrowest lone '1', lone '0'")
        for dev, d in sens.items():
            print(f"# {dev.removeprefix('sens_'):16s} {d['min_s']:+8.3f} {d['high_min_s']:+8.3f} {d['low_min_s']:+8.3f}")
        print(f"# {'root sum square':16s} {rss['min_s']:8.3f} {rss['high_min_s']:8.3f} {rss['low_min_s']:8.3f}")
    print(f"# CPU s of simulation: DAC part {cpu_dac:.0f}, bias part {cpu_bias:.0f}, ring part {cpu_ring:.0f}, "
          f"din part {cpu_din:.0f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
