# The mismatch bench: how its DC part was made to converge and to cost little

The mismatch bench (skacq/mismatch.py) measures the ring DAC's DNL over 50 seeds at all 256 codes
from DC operating points, and the ring's band ends over 10 seeds, each seed with its own copy of
bias_gen, idac and the four ring stages. What failed on the way, why, and what was kept. Every
figure below is from ngspice runs on the cells of commit 34104e8 (the DAC and its bias as they
were before their redesign), by experiment decks built from the bench's own deck writer under
build/, at tt unless said.

## 1. ngspice's direct Newton iteration failed at every code

idac_dnl's deck (one tail, nominal cells) spent its 400 direct iterations (itl1) at every op
before source stepping found the point: 17 codes took 1562 iterations and 3.99 CPU s with the
direct iteration first, 1.41 CPU s with it skipped (noopiter), the same currents to 1e-10
relative. The bench skips it (OP_LADDER).

## 2. Seeds side by side in one deck cost more, and stopped converging

The first cut put many seeds in one deck sharing the code sources, as the bench was first planned:
source stepping shares its steps over the whole deck and each step must converge for
every seed, so the iterations of an op grow with the seeds: with the four tails of each seed, one
seed took 95 Newton iterations an op, five seeds 234, ten seeds 275, about 3.3 times the CPU a
seed at ten. With each seed's four whole ring stages, five seeds (0 to 4) did not converge at code
0 at all: a NaN iterate, source stepping failed, then ngspice's transient op stopped on a singular
matrix (the thermal node of a MOS capacitor, n.xst1_s1.nc2#t); each of the five alone, and any
three of them, converged. Kept: one seed a deck (SEEDS_PER_DECK), --jobs decks side by side.

## 3. A DC sweep in place of one op a code: not taken

A `dc` sweep continues from the point before, so a sweep of one source that sets the code (bench
B sources on the code lines, each bit a ramp between two codes) would need a few iterations a code
in place of about 100. It did not hold: with one step a code the continuation failed at most
codes and fell back to a whole op (3657 iterations for 8 codes of two seeds, against 1369 for
the op loop); with 8 steps a code it took 462 for 8 codes but failed at the carry from code 15 to
16 of a 32-code sweep; a Gray-code sweep of seed 0 (one bit a step, 4 steps a code) was stopped
after 13 CPU minutes. The bench keeps the op loop with alter (as benches/blocks/idac_dnl.sp).

## 4. The four whole stages against the four tails alone

At DC the stages draw no current into vbn or vbp, so the DAC's point and each tail's current are
the same either way but for the tail's drain voltage. One seed's 256 codes took 55 CPU s with
its four stages (181 devices; 112 Newton iterations an op) and 13 CPU s with its four tails
alone (69 devices). Kept: the tails alone, picked out of ring_stage by its ports (a transistor
with its gate on vbn, source and bulk on vss), each with its own stage copy's draw.

Their hold (TAIL_V, 0.22 V as idac_dnl) against a held stage: a nominal ring_stage with inp at vdd
and inn at vss on the nominal DAC has its tail node at 0.334 / 0.228 V (code 0 / 255) at tt,
0.275 / 0.164 V at ss, 0.397 / 0.288 V at ff; the ring's tail node averages 0.26 / 0.19 / 0.34 V at
4 GHz (spice/ring_stage.sp's header). Five seeds at tt held at 0.19, 0.22 and 0.34 V: each seed's
smallest and largest DNL moved by under 0.6 % (seed 1: -50.176, -50.003, -49.842 LSB; seed 3:
-86.932, -86.653, -86.451 LSB), while the currents moved by about 6 %.

Nominal check: with sigma_vt_fin at 0 the bench's deck reads 157.76 to 362.88 uA over the four
tails (4 x idac_dnl's 39.44 to 90.72 uA) and DNL -0.018 LSB at code 191 to +0.007 LSB, as
idac_dnl's smallest step 0.982 LSB into code 192 and largest 1.007 LSB.

## 5. Source stepping failed at ss on some seeds

At ss seed 0 found no operating point at code 0 with source stepping alone (a NaN iterate; the
transient op then stopped too), and with the transient op left in, each failed op took about 18
CPU s. Dynamic gmin stepping converged there (5 codes in 1.85 s), but costs about three times
the iterations where source stepping works (tt seed 0, 16 codes: 5701 against 1533). Kept: each
code tries source stepping alone, then gmin stepping alone, then ngspice's whole procedure with a
10 us transient op, and the deck starts each code with the method that last converged
(OP_LADDER). With the two always in that order, ss seed 0 retried 251 of its 256 codes and its
deck took about 200 CPU s; with the last that converged first, 3 codes took a second try and the
two seeds' DAC part 108 CPU s. A transient op cut short to make it fail fast is not a fix: 1 ps of
it "finished successfully" at 4.47 mA, 28 times the seed's current; the bench's third try runs
ngspice's 10 us. A failed op no longer leaves an empty plot to be read as a result: the deck
reads sim_status after each op, and marks each code that converged.

Also tried: `.option rshunt` (1e9 ohm moved the step from code 0 to 1 of seed 0 by 18 %, 1e10 by
2 %: it loads the low nibble's nodes, which carry tens of nA; not taken); KLU (1033 iterations
for 953 and no less CPU: not taken).

## 6. What signoff asks at each corner

The ring rows name their corners (the top and band 0's bottom at ss, the overlap at ff, the seed
count at both); the DAC rows name none, so they hold at tt, ss and ff. `signoff sim
signoff/skacq.toml mismatch --corner tt` with the bench at two seeds (its command edited for the
run, not committed) judged the three DAC rows and listed the four ring rows as not measured at
tt: signoff's sim sets every row of the bench to the corners asked, while signoff run judges each
row at its own corners. So the bench runs at each corner only what that corner's rows need: the
DAC part everywhere, the ring's band 2 code 255 and band 0 code 0 at ss, all six runs at ff.

## 7. Results on the present cells, and the bench's cost

Commit 25cceb9, cells of 34104e8; `python3 -m skacq.mismatch --corner tt --ring-runs all` (the
ring's six runs at tt too, which no row asks there) and `signoff sim signoff/skacq.toml mismatch
--corner ss` and `--corner ff`; 50 DAC seeds, 10 ring seeds; transistors, schematic. Every DAC row
is missed and every ring row but the seed counts, as the pending list had it expected:

| corner | DNL min (seed, code) | DNL max (seed, code) | falling seeds | tail sigma at code 0 / 128 / 255 | ring fmax (seed) | ring fmin (seed) | overlap (seed) |
|---|---|---|---|---|---|---|---|
| tt | -145.36 LSB (46, 127) | +95.98 LSB (31, 127) | 48 of 50 | 44.7 / 39.6 / 37.0 % | 3.293 GHz (7) | 2.728 GHz (4) | 0 % (4) |
| ss | -150.62 LSB (46, 127) | +100.44 LSB (31, 127) | 48 of 50 | 44.6 / 39.5 / 36.7 % | 3.249 GHz (7) | 2.743 GHz (4) | not run |
| ff | -124.18 LSB (46, 127) | +79.87 LSB (31, 127) | 48 of 50 | 39.3 / 34.9 / 32.7 % | not run | not run | 0 % (4) |

Limits: DNL at least -0.5 and at most 1 LSB at every corner; fmax at least 4.5 GHz and fmin at
most 1.75 GHz at ss; overlap at least 10 % at ff. The mean tail current over the four tails is
177 / 172 / 186 uA at code 0 and 399 / 392 / 413 uA at code 255 (nominal 158 and 363 uA at tt).
The ring follows the DAC's current: seed 7 (84 to 185 uA at tt) runs 0.96 to 3.25 GHz at ss, seed
4 (348 to 569 uA, a range of 1.6:1 against 2.3:1) leaves a gap between bands 0 and 1 (2.607-3.708
and 3.886-5.373 GHz at ff). No ring stopped oscillating; the slow seeds' runs were run again
longer (5 at tt, 1 at ss, 2 at ff). Seeds that needed a second method at some code (OP_LADDER):
9 at tt, 34 at ss, 2 at ff.

CPU seconds of ngspice (the bench's own count), two decks side by side, on a machine shared with
other runs: the DAC part 1109 / 1992 / 859 at tt / ss / ff; the ring part none at tt, 721 at ss
(20 runs), 1920 at ff (60 runs); 1109 / 2713 / 2779 CPU s a corner, 6601 over the three. The
design run's six ring runs at tt took 2010 CPU s. Wall time: 23 min 21 s at ss, 24 min 38 s at ff
(signoff sim), 26 min 34 s at tt with the ring's six runs, of which the DAC part about 11 minutes.

## 8. One `.dc` sweep a seed in place of one op a code: taken

What was run (on 8824225 with the change, transistors, schematic): the DAC deck of each seed as one
`.dc` sweep of a bench source Vcode from 0 to 255 by 1, each code line a bench B source at 0 or vdd
(bit i of the code: floor((v(vcode) + 0.5) / 2^i) - 2 floor((v(vcode) + 0.5) / 2^(i+1))) behind
the same 1 kohm, reltol 1e-5 as before (skacq.mismatch.dac_sweep_deck), against the op loop
(dac_deck) on the same seeds, one deck at a time, from a scratch script under build/. Unlike the
sweep of section 3 (ramps between codes on the code lines), each point here is a whole code, and
the sweep starts each point from the last one's solution.

| corner, seed | op loop: CPU s | sweep: CPU s | DNL min, op / sweep (code) | DNL max, op / sweep (code) | largest difference of any step |
|---|---|---|---|---|---|
| ss, 0 | 12.7 | 1.8 | -0.09044 / -0.09046 (3) | +0.13630 / +0.13607 (223) | 5.9e-4 LSB (code 227) |
| ss, 1 | 15.5 | 1.9 | -0.11354 / -0.11347 (207) | +0.11708 / +0.11674 (223) | 3.8e-4 LSB (178) |
| ss, 24 | 18.9 | 1.7 | -0.22687 / -0.22686 (111) | +0.06690 / +0.06676 (143) | 4.9e-4 LSB (232) |
| ss, 40 | 25.7 | 1.6 | -0.05287 / -0.05287 (3) | +0.18040 / +0.18020 (191) | 5.5e-4 LSB (233) |
| tt, 0 | 17.3 | 10.6 | -0.08649 / -0.08648 (3) | +0.15085 / +0.15078 (175) | 4.2e-4 LSB (223) |
| tt, 24 | 16.9 | 7.4 | -0.23207 / -0.23207 (111) | +0.07508 / +0.07508 (143) | 1.8e-4 LSB (203) |
| tt, 25 | 15.9 | 10.4 | -0.08845 / -0.08846 (247) | +0.17500 / +0.17500 (63) | 3.6e-4 LSB (223) |
| tt, 40 | 12.5 | 12.5 | -0.04980 / -0.04994 (251) | +0.16246 / +0.16246 (191) | 2.1e-4 LSB (183) |

The tail currents agreed within 1.4e-6 of each other at every code, the LSBs within 1.2e-6, every
worst code was the same. The stated tolerance is 1e-3 LSB on every step: both methods stop at
reltol 1e-5 of a current of 150 to 360 uA, a few hundredths of a nA against an LSB of about 0.8
uA, so either reads a step that far from the other. At tt the sweep falls back to ngspice's whole
op procedure (dynamic gmin stepping) at 22 to 25 of its points (the large carries), hence its 7 to
13 CPU s a seed; at ss at none. More iterations a point do not avoid that: itl2 50, 200 and 1000
took 22 and 25 fallbacks on seeds 0 and 40 at tt alike (6.0 to 29.2 CPU s); with gmin stepping
off (`gminsteps=0`) seed 40's sweep failed at code 236 (source stepping, "Timestep too small" in the
transient op on node code0). A deck whose sweep fails runs again one op a code (run_dac), and the
bench says so on stderr; no seed of the runs below needed it.

Then `noopiter` on the sweep deck (skacq.mismatch.DC_SWEEP_OPTIONS): at a point whose continuation
fails ngspice's op procedure first ran up to itl1 (400) direct iterations from the last point,
which fail there, before gmin stepping; with noopiter it goes to gmin stepping at once. Newton
iterations of the whole sweep (ngspice's `rusage all`): tt seed 0 15604 to 7038, seed 40 19910 to
9891; ss seeds 0 and 40 3352 to 2951 and 3339 to 2938 (one such point, code 0's op); every step
within 5e-6 LSB of the sweep without it on those seeds, within 5e-5 LSB over the 50 seeds at tt.
Also tried: itl2 (the sweep's own iteration limit) 200 and 1000, the same fallbacks and more
iterations; the sweep from 255 down to 0 (17 and 23 fallbacks on seeds 0 and 40 at tt, no less
CPU); the codes in Gray order (one code line a point; 13 fallbacks each, no less CPU). Dropped.

The whole bench at tt after the change (`python3 -m skacq.mismatch --corner tt`, two decks side by
side, 50 seeds; the sweep without noopiter, then with it): idac_dnl_min_lsb -0.2321 (seed 24, code 111), idac_dnl_max_lsb +0.1750 (seed 25,
code 63), the same as the op loop's in the signoff run on 42bd477 (steps 0.768 and 1.175 LSB at
the same seeds and codes); the tails 155.14 / 256.97 / 357.55 uA at codes 0 / 128 / 255, sigma
7.61 / 6.00 / 4.97 %. Its DAC part took 490 CPU s and 4 min 19 s of wall time without noopiter,
422 CPU s and 3 min 37 s with it (the same figures; every step within 5e-5 LSB), against 1269 CPU
s for the bench at tt on 59e1837 and 1604 in the signoff run on 42bd477. The DAC part alone at ss
and ff (`--dac-only`): DNL -0.2269 / +0.1802 LSB at ss and -0.2376 / +0.1847 LSB at ff, the op
loop's figures of the runs on 42bd477 and 44bc3dc (steps 0.773 / 1.180 and 0.762 / 1.185 LSB);
182 and 487 CPU s without noopiter, 157 and 318 with it (1557 and 1342 by the op loop in those
runs). The machine was shared with other runs (a load of 5 to 8 on its 8 cores), under which the same
deck's CPU seconds moved by up to twice from run to run (seed 0's sweep at tt: 6.0 and 12.3 CPU s
in two runs of the same deck): the iteration counts above are the fair comparison.

## 9. The point ss 100 C: band 0's bottom alone

The row ring_low_third_band_seeds_hot holds band 0's bottom over the ring's seeds at ss with the
temperature at 100 C (`at = { temp = 100 }`); signoff run judges it only in the run that it makes at
that point, and judges no other row of the bench there (a row with no `at` holds at its corners'
own conditions). The bench now reads both from the locked rows ($SIGNOFF_TEMP against the
corner's own temperature: skacq.mismatch.figures_held): at ss 100 C it runs band 0 code 0 over the
10 ring seeds and no DAC part; at ss 0 C, as before, the DAC part and band 0 code 0 and band 2
code 255.

Run once: `SKACQ_SPICE_JOBS=2 signoff sim signoff/skacq.toml mismatch --corner ss --at temp=100
-j 1 --out build/...` on 8824225 with the change (transistors, schematic): ring_fmin_ghz 1.7682
GHz, the worst seed 9, against the row's 1.75 GHz: **missed**. Seeds 0 to 9: 1.6583, 1.5973,
1.5669, 1.6848, 1.6764, 1.5815, 1.6786, 1.6031, 1.6328, 1.7682 GHz (mean 1.6448). 423 CPU s (the
ring part alone, 10 runs of 5.5 ns), 3 min 37 s of wall time. (signoff sim holds every row of the
bench at the point it is given, so it also listed the DAC and other ring rows there as not
measured; signoff run does not judge them there.) Seed 9 is also the worst at ss 0 C (1.5941 GHz)
and at ff (the overlap): its band 0 bottom sits 6.6 % over the seeds' mean at 100 C, and the
nominal bottom there, 1.659 GHz, leaves 5.2 % under the limit. The design is not changed here: the
row stays open with this figure.

Both points once more, through `SKACQ_SPICE_JOBS=2 signoff sim signoff/skacq.toml mismatch
--corner ss -j 1` (after the noopiter commit, 1716a6a; transistors, schematic), which ran the bench
at ss and at ss 100 C and judged each row at its own point: at ss idac_dnl_min_lsb -0.2269 (seed
24, code 111), idac_dnl_max_lsb +0.1802 (seed 40, code 191), ring_fmax_ghz 4.6127 GHz (seed 2),
ring_fmin_ghz 1.5941 GHz (seed 9), the figures of the op loop's run on 42bd477, every ss row met;
at ss 100 C ring_fmin_ghz 1.7682 GHz (seed 9) again, ring_low_third_band_seeds_hot missed. CPU s:
at ss the DAC part 123 and the ring part 519 (642 in all, against 1832 for the bench at ss on
59e1837), at ss 100 C 450; 9 min 17 s of wall time for both.

And at ff, `SKACQ_SPICE_JOBS=2 signoff sim signoff/skacq.toml mismatch --corner ff -j 1` (on
bac342b; transistors, schematic): idac_dnl_min_lsb -0.2376 (seed 24, code 111), idac_dnl_max_lsb
+0.1847 (seed 25, code 63), ring_overlap_pct 20.4639 % (seed 9: band 0 1.3767-2.5862 GHz, band 1
2.3338-3.9720 GHz), the figures of the runs on 44bc3dc and 48a6bbe, every ff row met; the DAC part
259 CPU s, the ring part 1508 (60 runs), 1767 in all against 2670 for the bench at ff on 59e1837.
A trap of `signoff sim --corner C`: it holds every row at C, the hot row's `at = { temp = 100 }`
too, so at ff it also ran the bench at ff with temp 100, which is ff's own temperature, and the
bench, seeing ff's own conditions, ran the whole ff bench a second time; that second run was
stopped. signoff run gives that row its own corner, ss, and makes no such run.

## 10. The bias rows, and three repairs

The rows bias_ctle_seeds and bias_lim_seeds hold "the spread (sigma) of each mirror's output
current over the DAC's seeds, as a share of the mean". They come from the DAC decks: each seed's
bias_gen now feeds the input diodes of ctle and din_buf (NB of each, picked out by the port ib,
drawn from streams 3 and 4 of the seed) through 0 V ammeters, and the currents at code 0 give
ib_ctle_sigma_pct and ib_lim_sigma_pct (n - 1 over the 50 seeds); the deck was first written with
both diodes as NB_s<k>, which ngspice refused ('incomplete or empty netlist'), now NB_ctle_s<k>
and NB_lim_s<k>. The currents cost nothing more: tt 340 CPU s for the DAC part on 8ece636
against 324 on the start commit (7fbd7aa), the same DAC figures. Where bias rows hold and no DAC
row does (no such corner in the locked table today; a test holds it with a table of its own), the
bench runs one op a seed at code 0 (run_bias) in place of the 256-code sweep. A seed whose op
fails there gives 1000 % (BIAS_FAILED_PCT), which fails the row.

Repairs: a sigma_vt_fin of zero or less (or not a number) fails the bench with its reason on
stderr (skacq.seeds.sigma_vt_fin and draw_delvtrand refuse it; at 0 every copy is the nominal cell
and the DNL rows would be held on nominal copies); the ring level's instance of a stage with a
multiplier (m=) is refused, since its parallel stages would share one draw; dac_deck's codes and
the op table's retries have known-answer tests.
