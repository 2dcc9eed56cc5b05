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
