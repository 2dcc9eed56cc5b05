# CI: `.ci/run` on 8 cores, against the 30 minutes that CI aims at and the CPU that a 2-core machine holds

## With the input buffer's seeds in the mismatch bench and the quiet clock's nudge (4427e21)

What was run: `.ci/run` on a clean clone of 4427e21 with an empty HOME and CI=true, under
`/usr/bin/time -v`, started 14:24 UTC, alone on the 8-core machine (nothing else ran beside it): 1 h
04 min 22 s and 26,711 CPU s (user 26,432, system 279), exit 0, SIGNOFF OPEN, the unit tests 1161
passed, the specification's benches 3046 s of wall time with 78 of 83 items passed (the 5 that
failed all on signoff/pending: four locked rows not yet built and fd_dead_zone_rates), the faults
4 of 4 in 719 s.

| bench, point | CPU s, 4427e21 | wall, 4427e21 | CPU s, ffdbd28 |
|---|---|---|---|
| lane, tt / ss / ff | 2143 / 2103 / 2158 | 42 / 41 / 42 min | 2136 / 2064 / 2155 |
| lane4g, tt | 4008 | 45 min | 4152 |
| model, tt / ss / ff / ff 0 C / ss 100 C | 1149 / 1143 / 1012 / 1105 / 999 | 14 / 14 / 13 / 14 / 12 min | 880 / 854 / 906 / 1032 / 995 |
| logic | 510 | 5 min | 633 |
| flow | 867 | 9 min | 819 |
| mismatch, tt / ss / ss 100 C / ff | not printed (the din part: 47 + 172 CPU s of ngspice at ff) | 5 / 14 / 3 / 32 min | not printed; 1 / 10 / 5 / 35 min |
| ring, nine points | not printed | 1 to 4 min each | not printed |
| sampler, tt / ss / ff | not printed | 1 min each | not printed |

The lanes 3.15 / 3.08 / 3.21 CPU s a simulated bit, lane4g 5.80. The model bench grew by the
dead zones at 4 and 6 Gb/s (about 205 CPU s a point: fd_faster's windows at each rate and each rate's
slicer-input run) and the mismatch bench by the din part at tt, ss and ff (the front end's run and
20 seeded copies of din_buf and bias_gen: 219 CPU s of ngspice at ff). Against ffdbd28's run with
a scan beside it, the whole run is 5 minutes shorter and 2,066 CPU s more: still over the 30
minutes that CI aims at and the about 14,000 CPU s that a 2-core machine holds in 120 minutes;
ci-time stays on signoff/pending. Not tried in this work: any cut of the benches' cost.

## With the lane at 4 Gb/s (lane4g) and the continuous-rate model in it (ffdbd28)

What was run: `.ci/run` on a clean clone of ffdbd28 with an empty HOME and CI=true, under
`/usr/bin/time -v`, started 06:53 UTC, on the 8-core machine with one sampling-phase scan beside it
(`python3 -m skacq.phase_scan`, two ngspice at nice 10, for its whole run): 1 h 09 min 37 s and 24,645 CPU s (user 24,395, system 250), exit 0, SIGNOFF OPEN, the unit tests 1021 passed, the specification's benches 3298 s, the faults 4 of 4 in 811 s. The
specification's benches took 3298 s (55 min) of wall time, 76 of 83 items passed and the 7 that
failed all stand on signoff/pending (six locked rows not yet built, and lock_time_ss_hot).

Each bench's CPU seconds as it prints them (bench_cpu_s: every simulation it ran and waited for,
the cocotb runs among them; flow_cpu_s for the flow), and its wall time from its command file to
the end of its log, in this run (load 18 to 25 on 8 cores for most of it), against the run on
2f81c1e (alone on the machine; the figures that its records keep):

| bench, point | CPU s, ffdbd28 | wall, ffdbd28 | CPU s, 2f81c1e |
|---|---|---|---|
| lane, tt / ss / ff | 2136 / 2064 / 2155 | 50 / 49 / 50 min | 1528 / 1487 / 1546 |
| lane4g, tt (new) | 4152 | 53 min | - |
| model, tt / ss / ff / ff 0 C / ss 100 C | 880 / 854 / 906 / 1032 / 995 | 12 / 14 / 16 / 16 / 14 min | 661 to 747 a point |
| logic | 633 | 9 min | 440 |
| flow | 819 | 13 min | not kept |
| mismatch, tt / ss / ss 100 C / ff | not printed | 1 / 10 / 5 / 35 min | not kept |
| ring, nine points | not printed | 1 to 4 min each | not kept |
| sampler, tt / ss / ff | not printed | 1 min each | not kept |

The lanes' block measurements 509 / 507 / 502 CPU s (458 / 456 / 452 on 2f81c1e), lane4g's 569;
the lanes 3.42 / 3.26 / 3.47 CPU s a simulated bit (2.21 / 2.12 / 2.26), lane4g 6.35 over its 525
bits in four runs. The same decks cost about half as much again as on 2f81c1e: the machine ran
three times its cores for most of the run (the lanes' eight and lane4g's four runs side by side,
beside the model, mismatch and ring benches and the scan), as the earlier runs here showed (the
same benches' CPU seconds move by up to a half with the load). The ring, sampler and mismatch
benches print no CPU figure, so only their wall time is recorded.

lane4g's wall time, 53 minutes, against the 8 Gb/s lanes' 49 to 50 in the same run: its four runs
of 32.8 ns side by side (skacq.lane.lane_plan), in place of two of 49 ns, keep it within about
7 % of them; its phase run is 10.5 ns (16 cki periods of 2 GHz after the held start's 2.5 ns),
about 300 CPU s on one thread before its four runs start. The 8 Gb/s phase run stays 6.5 ns: its
2.5 ns of settling is the held start's (the clock within 0.06 % from 1.5 ns on) and its 16
periods are what the settled test needs against the period's data-dependent scatter
(doc/notes/lane-start-held.md); it was not shortened.

Against the budget: 24,645 CPU s is under the 26,937 of fecfd32 with lane4g and the
continuous-rate model in it (the run on 2f81c1e, without lane4g: 15,608), but 1 h 09 min 37 s is
over the hour on 8 cores (with the scan beside it; the run was not repeated alone), over the 30
minutes that CI aims at, and over the about 14,000 CPU s that a 2-core machine holds in its 120
minutes: ci-time stays on signoff/pending. lane4g adds 4152 CPU s and, with four runs side by side
in a machine already running three times its cores, lengthens every bench beside it: the 8 Gb/s
lanes took 50 minutes here against 24 on 2f81c1e.

Not done in this work: the block measurements shorter, coarser or in fewer decks (the ring
table's runs moved the lock rows when they were made cheaper: lock-time-sensitivity on
signoff/pending); the DAC's steps were already one `.dc` sweep a seed (below). So CI's CPU
is the earlier run's plus lane4g's, at this machine's load.

## Before (fecfd32 and earlier)

What was run: `.ci/run` on a clean clone with an empty HOME, on the 8-core machine, under
`/usr/bin/time -v`; each bench's time from its run folder (its command file to the end of its
log).

Latest (fecfd32: the design of 6ead29d, with docs after it), alone on the machine: 1 h 06 min
08 s and 26,937 CPU s (user 26,720, system 217), SIGNOFF OPEN with the same figures: the
specification's benches 41 of 41 in 46 min 24 s (2784 s; the lane at tt 46 min 05 s, at 5.42 to
5.53 CPU s a simulated bit), the faults 3 of 4 in 17 min 49 s (1069 s).

On 6ead29d, the fine sweep's own catch: 1 h 18 min 05 s and 25,636 CPU s (user 25,428,
system 208), SIGNOFF OPEN: the specification's benches 41 of 41 in 59 min 18 s (3558 s), the
faults 3 of 4 in 17 min 14 s (1034 s; the DAC mirror's slip at ff is on signoff/pending), the
unit tests about 2 minutes. Not alone on the machine either: `make wires2x` ran beside it for its
first 13 minutes and was then stopped, the command of `make model-plots` ran at nice 5 from its
3rd to its 58th minute, and the lane and model benches at ff 0 C and ss 100 C at nice 5 from its
40th minute to its end. The lane at tt took 57 min 57 s and 3602 CPU s (block measurements
1255 CPU s; two lane runs of 215 simulated bits at 4.86 CPU s a bit), the model 1072 to 1115
CPU s a corner.

Before it (4cbdd1a, junction areas on every device, the three-band ring, no shared block store):
1 h 24 min 46 s and 27,202 CPU s (user 26,985, system 217), SIGNOFF FAIL on the faults check (the
DAC mirror's slip not caught at ff: signoff/pending). Not alone on the machine: the lane and
model benches at ff 0 C and ss 100 C ran beside it at nice 5, and `make wires2x` at nice 19
until the specification's benches ended (55 min), then at nice 0. So this is an upper bound of
CI's time on 8 cores; the CPU seconds are CI's own.
- unit tests about 2 minutes;
- the specification's benches 55 min 46 s, all started together: the lane 55 min 32 s at tt
  (its block measurements 24 min of it, against about 12 alone; two lane runs of 215 simulated
  bits at 5.1 to 5.7 CPU s a bit, 23 min), the flow 21 min 41 s, the model 19 to 20 min a
  corner, the logic bench 16 min 28 s, the sampler 8 min, the ring 6 min a point (eight points);
- the faults 26 min 48 s, after the specification's benches: the DAC mirror's slip, whose model
  benches measure a ring that runs far below its bands in runs three times as long, the longest.

What removing the shared block store cost (the store let the model and logic benches read the
lane bench's block measurements at a corner): the model bench took 83 to 88 CPU s a corner on
ce879a8 and 1041 to 1064 on 4cbdd1a, of which its block measurements 920 to 953; the logic
bench 33 CPU s then and 972 now; the planted vote-sign slip's logic bench measures the blocks
too. In all about 4,800 CPU s more a CI run, about 37 % of the 4cbdd1a run's growth over
ce879a8 (12,978 CPU s; the rest: the junction areas, about 1.2 times the lane's CPU a simulated
bit, and the ring's three bands and eight points). In wall time the model benches' measurements run beside
the lanes' and slow them: the lane's own block measurements took 24 minutes in place of 12.

Before it: 4cbdd1a's predecessor b82c1e6 ran `.ci/run` for 58 min 32 s (14,295 CPU s) with
design runs of the logic beside it, until it was stopped in its faults check: its lane benches
had not finished after their 50-minute time-out (3000 s of specification benches), so the
lane's time-out went to 120 minutes (signoff/skacq.toml).

Earlier runs (before the junction areas):

Best figure: 44 min 7 s on a clean clone of commit ce879a8 (SIGNOFF PASS), 14,224 CPU s
(user 14,083, system 141), so about 1 h 59 min on 2 cores from the CPU seconds alone. The same
run on f65f7a8 (the same benches; only docs and the layout plot's script changed) took 51 min
31 s and 15,944 CPU s, also SIGNOFF PASS with the same figures: the lane at ss 34 min 16 s, the
faulted flow 15 min 58 s. So the times here move by about 15 % from run to run. Before:
49 min 59 s on 848d4af (with `make wires2x` beside it for 28 minutes), 42 min 48 s on b5ed42b
(three faults, no flow).

Where the time goes (ce879a8):
- unit tests 59 s;
- the specification's benches 30 min 53 s, all started together: the lane at ss 30 min 52 s
  (tt 25 min 22 s, ff 25 min 21 s), the flow 13 min 25 s, the ring 5 min 16 s a corner, the
  sampler 2 to 5 min, the model 1 min 36 s to 1 min 40 s a corner, the logic 40 s;
- the faults 11 min 53 s, which the sign-off command runs after the specification's benches:
  the flow with its hold repair dropped 11 min 52 s, the others 1 to 4 min.
So CI is the lane at ss plus the faulted flow: at least 42 minutes with nothing else.

Three attempts:
1. Block measurements shared by the lane, model and logic benches at a corner (skacq.blocks,
   shared=True): the model and logic benches read the lane bench's (blk_read_shared = 1), 480
   to 504 CPU s a corner made once in place of three times. The model bench now takes about
   85 CPU s a corner and the logic bench 33 CPU s; about 2,000 CPU s less in all. The wall
   time hardly moved, since the lane, which makes them, is the longest path. Since removed:
   benches share no results, and nothing writes a cache (above, for what that cost).
2. The lane's bits in one run in place of two side by side (doc/notes/lane-cost.md, attempt 2):
   4.84 CPU s a simulated bit at ff, 20 % less CPU but 56 % more wall time. Not taken: the lane
   is CI's longest path.
3. A larger step in the lane's decks (doc/notes/lane-cost.md, attempt 1; lane-step-nan.md): at
   2 ps cki's edges moved 0.83 ps against a 1 ps run, and 3 ps and more stop on a NaN Newton
   iterate. Not taken.

The lane's cost per simulated bit, 4.8 to 5.2 CPU s, is the lever left (signoff/pending,
lane-cpu-budget): at ss its two runs of 214 bits side by side take about 19 of its 31 minutes.
At one CPU second a bit they would take about 4, the lane about 16 minutes, and CI about 30
(the lane or the flow, then the faulted flow's 12 minutes).

The mismatch bench (skacq/mismatch.py, added on 25cceb9; not in any `.ci/run` above): run alone
at each corner on 25cceb9 with two decks side by side (`python3 -m skacq.mismatch --corner tt
--ring-runs all`, `signoff sim signoff/skacq.toml mismatch --corner ss` and `--corner ff`), its
ngspice took 1109 CPU s at tt (the DAC part alone: no row names a ring figure there), 2713 at ss
(DAC part 1992, the ring's band 2 code 255 and band 0 code 0 over 10 seeds 721) and 2779 at ff (DAC
part 859, the ring's six runs over 10 seeds 1920): 6601 CPU s over the three corners, about a
quarter more on CI's 26,937, and 23 to 25 minutes of wall time each at ss and ff on two cores
(doc/notes/mismatch-bench.md). `.ci/run` was not run with it.

With the DAC drawn for matching (1508 transistors) and the lane's held start: `.ci/run` on a
clean clone of 48a6bbe, with an empty HOME, ran with `make wires2x` (at nice 10 for most of it)
and the detector's seed runs (nice 19) beside it on the same 8 cores. Its unit tests took 7 min 50
s (657 tests); the specification's benches 5350 s of wall time (1 h 29 min): the lane at tt, ss
and ff 4499 / 4404 / 4496 CPU s each, 6.2 to 6.4 CPU s a simulated bit, every figure met; the
mismatch bench at ff had not finished after its 60 minutes (its DAC part took 1489 CPU s, the
ring's six band ends over 10 seeds were still running), so that run gave no value for the DAC's
and the ring's rows at ff. The run was stopped in the faults. The mismatch bench's time-out is
now 120 minutes, as the lane's. No CI time on this design is recorded alone on the machine.

## CI's CPU seconds on a machine of two cores: the mismatch bench and the block measurements

Why: a later machine may have 2 cores, where CI's 120 minutes hold about 14,000 CPU s; the whole
run's CPU must come down to 26,937 CPU s (fecfd32's, above) or less. On 59e1837 `.ci/run` took
28,520 CPU s (user 28,252, system 268; 1 h 08 min on 8 cores): the lanes 3,217 to 3,260 CPU s
each (their block measurements about 1,030), the mismatch bench 1,269 / 1,832 / 2,670 at tt / ss
/ ff, the model 1,040 to 1,066 a corner, the logic bench 969, the sampler about 230 a corner. The
locked rows now add three runs: the model bench at ff 0 C and at ss 100 C (about 1,050 CPU s
each) and the mismatch bench at ss 100 C (ring_low_third_band_seeds_hot). The block measurements
(skacq.blocks.measure) are made about 13 times a CI run.

What was run (8824225 and the commits after it on the same design; transistors, schematic), on a
machine shared with other runs, a load of 5 to 9 on its 8 cores: under it the same deck's CPU
seconds moved by up to twice from run to run, so each before and after below ran side by side in
the same minutes (the tree of dda513e against the work tree, one ngspice each, SKACQ_SPICE_JOBS=1),
or is compared by Newton iterations.

### Kept

1. The mismatch bench's DAC part as one `.dc` sweep a seed (bench B sources on the code lines,
   reltol 1e-5, noopiter), the op loop only where a sweep fails: every step within 6e-4 LSB of one
   op a code on eight seed-corners (doc/notes/mismatch-bench.md, section 8). `python3 -m
   skacq.mismatch --corner tt`: DNL -0.2321 (seed 24, code 111) to +0.1750 LSB (seed 25, code 63),
   as the op loop read; DAC part 422 CPU s against 1,269 on 59e1837. `--dac-only` at ss and ff:
   157 and 318 CPU s (1,557 and 1,342 by the op loop in the runs on 42bd477 and 44bc3dc).
2. The mismatch bench runs at each point only what the rows judge there: at ss 100 C band 0 code 0
   over the 10 ring seeds and no DAC part. `SKACQ_SPICE_JOBS=2 signoff sim signoff/skacq.toml
   mismatch --corner ss --at temp=100 -j 1`: 423 CPU s, 3 min 37 s (with the DAC part by the op
   loop and band 2 code 255 as well, as the bench read the rows before: an estimated 1,800 or
   more); ring_fmin_ghz 1.7682 GHz (seed 9): the row is missed (doc/notes/mismatch-bench.md,
   section 9).
3. The word clock's delay (skacq.datapath.clk_word_delay): the transient to 3.1 ns in place of 6.6,
   its edges from 1.0 ns in place of 2.5 and one word of them (a rise and a fall, checked half a
   word apart) in place of two. In the 6.6 ns runs at tt, ss and ff every rising clk_word edge from
   0.8 ns on lay within 0.02 ps of the settled delay, every falling one from 1.0 ns on within 0.1
   ps (ss's at 1.83 ns: 31.248 against 31.345 ps). At tt, side by side: 97.7 CPU s before, 46.1
   after (alone: 79.8 before, 37.5 after); clk_word_delay 22.8274 ps before, 22.8275 after
   (blk_clk_word_delay_ps 22.83 both); the fall delay, which the model does not take, 23.7947 and
   23.7555 ps.
4. fd_sw's boundary search (skacq.fdmeas.boundary_search, in windows): one fd_sw a round from the
   first, each case's pulse at the middle of CAP_RANGE_S, in place of a first round of three fd_sw
   (the range's ends and its middle). The three cost 34 to 41 s of wall time against 9 to 10 for
   one, and the ends gave nothing that the bracket needs: the search still reaches 0.005 ps in 14
   rounds, a boundary outside the range still fails (now at the end of the search: no pulse read
   in one of the words), and every pulse is still read and checked. windows() at tt, side by side:
   317.2 CPU s before, 296.2 after (alone: 269.4 before); 32 decks each. Every figure the same
   but the four boundaries, which moved by 0.0001 to 0.0003 ps (the mean of the pulses' measured
   offsets, now over 14 pulses a case in place of 16): blk_sw_capture_ps -36.94 both; every other
   blk_ figure from windows() equal to its last digit.
5. benches/blocks/idac_dnl.sp (not in CI) as one `.dc` sweep: 6.3 CPU s against 114 at tt side by
   side; steps 0.977473 to 1.0303 LSB against 0.977475 to 1.03029, tails 39.3109 to 90.3414 uA
   both.

Tolerances stated for the block figures: blk_clk_word_delay_ps within 0.02 ps, the boundaries
within their search's 0.005 ps; the figures that feed a margin (fd_faster's windows against the
lone bit, the dead zone) are untouched: the same decks, steps and bisections.

### Tried and dropped

- The pulse run's window from the first bit in place of 32 UI after it (the bits before the first
  as the EMF's mid level, a_k = 0, which the fit already takes), fitted on the tt waveform of
  skacq.frontend.pulse_response: 8 UI earlier kept every din figure and moved the pulse by at most
  0.085 mV (a 1 ns shorter run, 4 %); 16 UI earlier moved din's narrowest lone bit from 117.160 to
  115.938 ps and fd_faster's from 120.880 to 119.659 ps (a lone bit seen while the front end still
  carries the start, which the steady PRBS never shows), and 24 UI did too; 32 UI failed din's
  pairing (a slicer crossing at 4.09 ns with no din edge of its sense). The lone bit feeds the dead
  zone: the pulse run is unchanged (56 CPU s at tt alone).
- A shorter start in the detector's decks: one cki cycle of warm-up in place of two before the
  window decks' first slot, and fd_sw's first clk_word edge at 250 ps in place of 350 (100 ps after
  fd_en in place of 250), in a scratch run of windows() at tt beside the work tree's (one ngspice
  each): 267.0 CPU s against 286.6 (-7 %), but the figures moved: the dn-rise boundary by +0.156
  ps (the case right after the start; the others by 0.04 to 0.07 ps), the shortest dn pulse by
  +0.44 ps, the longest up pulse by +1.0 ps, fd_faster's '010' start by -0.03 ps. The start is
  not settled sooner: dropped.
- The DAC sweep's fallbacks at tt and ff (ngspice's whole op procedure at 22 to 25 of the 256
  points): itl2 200 and 1000, the sweep downwards, the codes in Gray order; none took fewer
  (doc/notes/mismatch-bench.md, section 8). Kept: noopiter, which halves what each fallback costs.
- Not tried, for what they would give against what they risk: a coarser step in fd_sw's decks
  (every round is step-limited, 1,800 points in 3.3 ns at 2 ps, but 5 ps moved fd_sw's capture
  times by up to 1 ps: doc/notes/fd-window-benches.md); a coarser last step of the boundary search
  (a hole of 0.065 ps was found at 0.005 ps: doc/notes/fd-sw-hole-search.md); shorter ring runs
  of the mismatch bench sized for its own corners (code 0 of bands 1 and 2 at ff, band 0 at ss:
  about 130 CPU s a CI run, each seed that came out slower run again longer).

### The whole CI run: an estimate from the parts, not a run

The mismatch bench after the change, each point once through `signoff sim` (section 9 of
doc/notes/mismatch-bench.md): tt 422 CPU s (`python3 -m skacq.mismatch --corner tt`, the DAC part
alone), ss 642 (DAC part 123, ring part 519), ss 100 C 423 and 450 in two runs, ff 1767 (DAC part
259, ring part 1508): about 3,280 in all, where 59e1837's three corners took 5,771 and the new
point would have added an estimated 1,800 or more.

59e1837's 28,520 CPU s, less its mismatch bench (5,771), plus the mismatch bench now (about
3,280 with ss 100 C) and the model bench at ff 0 C and ss 100 C (about 2 x 1,050): 28,130. Less
the block measurements' saving: 42 (the word clock) + 18 (the detector windows) CPU s a
measurement at tt (about 48 + 18 at ss and ff, where the word clock's run took 90 CPU s alone),
times about 13 measurements: about 800. Estimate: about 27,300 CPU s, about 400 over the 26,937.
What would close it lies outside these parts: the ring table in every block measurement (the
biggest piece of them left, with fd_sw's fourteen search rounds), the mismatch bench's ring runs
(1508 CPU s at ff, 519 at ss, 450 at ss 100 C: each run 1.5 ns of start-up, skacq.ring.T_SETTLE_S,
then at least four periods), and the lanes' 4.5 CPU s a simulated bit (signoff/pending,
lane-cpu-budget). The run itself, `.ci/run` on these commits, was not made here.

## The ring table's runs (skacq.ring.table, every block measurement)

What was run: the ring table alone (a scratch script calling skacq.ring.table with three runs side
by side, SKACQ_SPICE_JOBS=3) at ff 0 C (the corner's header and cells from the model bench at ff
on 8824225) and at tt, on the code of 88418eb and on that of 8680a52; frequencies, duty and I/Q
from the runs, CPU seconds of ngspice (other engineers' runs beside it on the machine: a load of 4 to 6 on 8 cores; the same table twice at tt read 340 and
339 CPU s, the changed one 383 and 329, so the CPU seconds move by about 10 % from run to run).
Tolerance asked of a change: every frequency of the table within 0.005 % (a fortieth of a code
step of about 0.2 %), duty within 0.01 percentage points, I/Q within 0.05 ps, the same point.

Before: 12 runs of 5 / 4 / 3 ns in bands 0 / 1 / 2, 48 ns in all; at ff 0 C band 0 code 0 (1.004
GHz) had 3 rising edges after 1.5 ns and was run again 4 times longer (15.5 ns): 416 CPU s there.
The faulted slice of tests/faults/bias_dac_mirror.patch ran 7 of 12 runs again so (its model
bench's block measurements 1097 to 1613 CPU s against 563 to 737 un-faulted).

Tried on commit 8680a52 and taken back: each run sized to its code (4.6 periods of 0.9 times
the lowest frequency met at that code, ff 0 C's; 45.1 ns in all), and a run with too few edges run
again just long enough from the period its edges showed (5.5 periods; 7 ns in place of 15.5 for a
1 GHz clock). The ring table alone at ff 0 C: 281 CPU s against 416, no run repeated; frequencies
within 0.0021 %, duty 0.0014 percentage points, I/Q 0.0015 ps. At tt: no saving that shows (383
and 329 CPU s against 340 and 339; band 0 code 0 runs 6.6 ns in place of 5), frequencies within
0.0033 %, duty 0.0026 percentage points, I/Q 0.0009 ps. But the model bench on 8680a52
(`signoff sim signoff/skacq.toml model --corner ff -j 1`) moved its lock figures against the same
bench on 8824225 while its block figures stayed within one in their last digit (the band ends at
ff 0 C by 0.0001 GHz; at ff none moved): lock_time_us
2.712 -> 3.292 at ff (handover_slowest_pct -14.42 -> -13.53) and 4.566 -> 3.243 at ff 0 C (-11.09
-> -12.09), every start locked, no false lock, jitter tolerance 1.5 UIpp in both. The worst lock
time over the 30 starts moves by 0.6 to 1.3 us with table changes of 0.002 %, far below any
tolerance a ring table can be held to, so a cheaper table can't be shown to keep the lock rows:
at ff 0 C it would have turned lock_time_ff_cold (4 us; signoff/pending at 4.566) from a miss to a
pass by chance. Not taken until the lock time's spread over such perturbations is known (the
starts' phases and seeds, or the table's last digits); the runs stay as they were.

Tried and not taken:
1. A largest step of 1.5 ps in place of 1 ps (with the sized runs, ff 0 C): 246 CPU s against
   281, but every frequency lower, by up to 0.0177 % (band 2 code 255), more than the tolerance.
2. A settling time of 1.0 ns in place of 1.5 (from the runs of the model bench at ff and ff 0 C
   on 8824225, the crossings after 1.0 ns of the same waveforms): frequencies up to 0.0107 % off
   (band 0 code 0 at ff, three periods measured), more than the tolerance. Not run as decks.
3. Three codes a band in place of four (from the same runs: a monotone cubic through the other
   three at the code left out): 0.15 to 1.0 % off at code 100 or 180, several codes. Not run.
Found on the way, not changed: the table's fit itself misses runs at codes between its four by up
to 0.46 % at ff 0 C (band 1 code 50, -0.46 %; band 2 code 50, -0.29 %; codes 140 and 220 within
0.06 %; runs at codes 50, 140 and 220 of each band on 88418eb), about two codes, where the note on
the two-band ring read 0.012 %: the four codes no longer follow the segmented DAC's curve below
code 100.

## `.ci/run` on f2e9e48 (the logic with the dead-input wait, the mismatch bench's sweep)

What was run: `.ci/run` on a clean clone of f2e9e48 with an empty HOME, alone on the 8-core
machine, under `/usr/bin/time -v`: 1 h 04 min 26 s and 28,100 CPU s (user 27,848, system 252;
726 % of a core), exit 0, SIGNOFF OPEN (56 of 77 specification items passed, the 21 others on
signoff/pending; faults 4 of 4). The unit tests 65 s (720 tests); the specification's benches
2871 s, the lane the longest path (tt 46 min 26 s, 3129 CPU s: block measurements 834, two runs
of 215 simulated bits at 4.79 CPU s a bit; ss 3037 and ff 3167 CPU s at 4.54 and 4.90 CPU s a
bit); the model's block measurements 791 to 974 CPU s at its five points; the mismatch bench's DAC
part 383 CPU s at tt. The faults 915 s. So the estimate from the parts above (about 27,300 CPU s)
was 800 CPU s short of the run; the run is 1,163 CPU s over the 26,937 of fecfd32, with the model
at ff 0 C and ss 100 C and the mismatch bench at ss 100 C that the rows now add (about 2,550 CPU s
of this run). Still over: signoff/pending, ci-time.

The same `.ci/run` on a clean clone of fbbbcf9 (f2e9e48 with two functions of the mismatch bench
and a test's stub shared; every bench's figures the same, line for line, but for its CPU seconds),
alone on the machine again: 53 min 33 s and 22,696 CPU s (user 22,467, system 228), SIGNOFF
OPEN with the same 21 open items, faults 4 of 4 in 866 s; the lanes 3.52 to 3.72 CPU s a simulated
bit (4.54 to 4.90 on f2e9e48), the block measurements 639 to 763 CPU s (791 to 974). So the CPU
seconds of the same work moved by a fifth between two runs an hour apart on this machine: a CPU
figure here holds to about 20 %, and a saving smaller than that shows only by counting what was
simulated (steps, decks, codes), not by two runs' CPU seconds.
