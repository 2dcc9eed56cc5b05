# Sampler: the first sizes missed the offset row; pair, latch and precharge resized

Runs: the sampler bench (`python3 -m skacq.sampler --corner C`: 50 seeds of delvtrand = z
sigma_vt_fin / sqrt(fins) at sigma_vt_fin = 25 mV, each seed's offset bisected to 0.1 mV within
+/-100 mV at the slicer's common mode behind the ctle's output R and C, each sampler with its own
clk_buf at 4 GHz) and its sensitivity run (`--sensitivity 0.02`: the nominal sampler and one copy
a device with delvtrand = 20 mV on that device alone; each device's offset per volt of threshold
shift, its rms share sens x sigma_vt_fin / sqrt(fins), and the linear estimate of the rms,
sqrt(offset0^2 + sum of the shares squared)). Sizes below are tail NT / pair N1,N2 / latch NMOS
N3,N4 / latch PMOS NP3,NP4 / precharge NR1,NR2 on on-op and NR3,NR4 on xp-xn, in fins. The trial
sizes were run as copies of spice/sampler.sp with the other cells unchanged; the linear
estimates read within 0.5 mV of the 50-seed runs where both were made (14.60 against 14.14 mV for
the first sizes at tt; 7.73 / 7.52 / 8.57 against 7.06 / 6.91 / 8.05 mV for the final ones).

## What failed

The first sizes, 16 / 12 / 6 / 4 / 2 / 1 (the ctle's CL at 20 fF): offset_sigma_mv 14.14 /
10.65 / 16.43 mV at tt / ss / ff over 50 seeds (mean -0.90 / -0.66 / -1.26, std 14.26 / 10.74 /
16.55, largest +27.7 / -21.7 / +35.4 mV), against the specification's 12 mV at every corner.
Linear estimates 14.60 / 11.80 / 16.83 mV: ff, hot with the highest common mode (0.520 V), is
the worst corner.

## Cause

Shares of the first sizes (sensitivity runs, tt / ss / ff):

| device | V of offset per V of threshold | mV rms a device | share of the variance |
|---|---|---|---|
| pair N1/N2, 12 fins | 1.00 / 1.00 / 1.00 | 7.21 | 49 / 75 / 37 % |
| latch NMOS N3/N4, 6 fins | 0.69 / 0.40 / 0.86 | 7.05 / 4.06 / 8.80 | 47 / 24 / 55 % |
| latch PMOS NP3/NP4, 4 fins | 0.17 / 0.09 / 0.26 | 2.17 / 1.07 / 3.27 | 4 / 2 / 8 % |
| precharge, on/op inverters | under 0.05 | under 0.8 | under 1 % |
| NT, the SR latch | 0 | 0 | 0 |

The pair alone is sqrt(2) x 7.21 = 10.2 mV, and the latch NMOS add as much again at tt and more
at ff. A threshold shift in N3/N4 acts against the difference that the pair has built on xp/xn
by the time N3/N4 conduct; its sensitivity is that difference's inverse gain, and it grows hot
and at the higher common mode (the pair runs at a higher current density, lower gm/ID).

## Attempts (linear estimates at ff, the worst corner, unless marked)

1. Pair 24 fins with the rest unchanged (16 / 24 / 6 / 4 / 2 / 1): 15.10 mV; the tail with it
   (24 / 24 / 6 / 4 / 2 / 1): 14.95; the latch doubled too (16 / 24 / 12 / 8 / 2 / 1): 12.55.
   Failed: the latch NMOS's sensitivity stayed at 0.86 to 0.90 V/V, so the pair's share fell
   and the latch's did not.
2. Everything scaled, precharge doubled: 32 / 32 / 24 / 8 / 4 / 2: 10.75 mV; 24 / 24 / 24 / 8 /
   4 / 2: 11.12; 32 / 32 / 32 / 8 / 4 / 2: 10.82; 48 / 32 / 24 / 8 / 4 / 2: 11.57. Failed (over
   the 10 mV aimed at): with the tail scaled the pair keeps its density, and the latch NMOS's
   sensitivity rose with the latch and the tail (0.93 to 1.09 V/V), the PMOS's to 0.38 to 0.44.
3. The tail kept at 16 fins with the 32-fin pair: 16 / 32 / 24 / 8 / 4 / 2: 8.43 mV (latch NMOS
   0.65 V/V); 12 / 32 / 24 / 8 / 4 / 2: 8.52; 16 / 32 / 24 / 6 / 4 / 2: 8.58; 16 / 32 / 16 / 8 /
   4 / 2: 8.37 (tt 7.72, ss 7.47); 16 / 32 / 12 / 8 / 4 / 2: 8.59 (0.53 V/V). Met with margin.
   Kept: 16 / 32 / 12 / 8 / 4 / 2, the smallest latch of these (its on/op nodes the lightest,
   its clock to q the shortest at ss of the two run: 30.8 against 31.2 ps for +/-75 mV inputs,
   a speed probe of one sampler on a bench clk_buf).

Checks on the kept sizes at ff: the precharge back at 2 / 1 fins (16 / 32 / 12 / 8 / 2 / 1) reads
the latch NMOS at 0.76 V/V and 10.61 mV, so the doubled precharge is part of the fix (why was not
isolated); the pair of 24 with the doubled precharge (16 / 24 / 6 / 4 / 4 / 2) reads 0.68 V/V and
12.54 mV, against 0.88 and 15.10 with the first precharge.

## Fix

spice/sampler.sp: pair 32 fins, latch NMOS 12, latch PMOS 8, precharge 4 and 2, tail 16 as
before. The ctle's CL from 20 to 18 fF a side: the four 32-fin pairs add about 1.8 fF to each
output (spice/ctle.sp's header). skacq.ring.CLOCK_LOADS_F from the slice run at tt (cki 4.04 fF,
was 3.67).

| | tt | ss | ff |
|---|---|---|---|
| offset_sigma_mv, first sizes (50 seeds) | 14.14 | 10.65 | 16.43 |
| offset_sigma_mv, kept sizes (50 seeds) | 7.06 | 6.91 | 8.05 |
| mean / std / largest, kept (mV) | -0.47 / 7.11 / -14.2 | -0.42 / 6.96 / -13.5 | -0.61 / 8.11 / -17.2 |
| linear estimate, first / kept (mV) | 14.60 / 7.73 | 11.80 / 7.52 | 16.83 / 8.57 |
| clock to q, datapath_prbs (ps), kept | 20.4-28.4 | 25.9-36.3 | 17.3-23.9 |
| integration phase (ps), first / kept, skacq.frontend | 5.74 / 7.00 | 9.26 / 10.64 | 3.55 / 4.76 |
| clock pin (fF), datapath_prbs, kept | 1.51 | 1.30 | 1.81 |

What it cost: clock to q 0.7 to 1.3 ps longer than the first sizes' header gave from the same
bench; the integration phase 1.2 to 1.4 ps longer, the aperture 0.2 to 1.0 ps later and its
10-90 % width 0.4 to 1.0 ps wider; the four samplers draw 54 / 48 / 65 uA against 33 / 30 / 39;
each clock pin carries 0.3 to 0.4 fF more. The ring bench at ss and ff with the new clock loads:
fmin 3.216 / 3.199 GHz, fmax 4.727 / 4.746 GHz, overlap 50.0 / 44.4 %.

## A bench clock in place of clk_buf: the first one moved the offsets by up to 1.8 mV

The sampler bench gave each seed's sampler its own clk_buf (14 transistors, about 40 % of the
deck) and cost 680 to 900 CPU s a corner. Each clk_buf was replaced by a bench edge source (0 to
vdd, 4 GHz, 50 % duty, linear ramps) behind a resistor of its own into the sampler's clock pin and
the 2.5 fF of the rest of cki's load.

What failed: the first source, a 2 / 3.5 ps ramp behind 941 ohm (the mean of clk_buf's output
inverter NB3's NMOS and PMOS V/I at |Vds| = vdd and vdd/2, |Vgs| = vdd, tt), gave the pin the
20-80 % edges of cki in clk_buf's header (5.33-5.40 / 5.33-5.38 ps against 5.3 / 5.2 ps, tt), and
still moved seeds 0 to 16 by -1.81 to +1.47 mV against the clk_buf version (rms of the 17
offsets 6.63 mV with clk_buf, 7.16 mV with this clock; the 50 seeds 7.86 against 7.06 mV). Runs:
`python3 -m skacq.sampler --corner tt --samples 17 --jobs 1` on the clk_buf version and `--jobs 2`
on the new one, then `--jobs 3` on 50 seeds.

Cause: the offset follows the shape of the clock edge, not only its 20-80 % time. Against the
clk_buf pin, the fast ramp behind a large resistor rises steeply to mid-swing and then slowly
(an RC top), where clk_buf's edge is closer to a ramp (its output current grows as its gate
ramps). Six seeds (4, 7, 8, 10, 14, 16) at tt, offset moves against clk_buf (mV):

| source | pin 20-80 % rise / fall (ps) | moves (mV) |
|---|---|---|
| 941 ohm, ramps 2 / 3.5 ps | 5.36 / 5.36 | -1.81 to +1.47 over all 17 seeds |
| same, reading edges 2-4 in 4 (as before) instead of 2-3 in 3 | 5.36 / 5.36 | the six offsets identical to the line above's |
| 941 ohm, 5 / 5 ps | 5.95 / 5.61 | -1.31 to +1.04 |
| 600 ohm, 7 / 7 ps | 5.15 / 4.95 | -0.68 to +0.22 |
| 600 ohm, 8.8 / 8.4 ps | 6.04 / 5.61 | -0.67 to +2.20 |
| 300 ohm, 8 / 8 ps | 5.04 / 4.92 | -1.05 to +0.07 |
| 300 ohm, 9.5 / 9 ps | 5.89 / 5.47 | -0.19 to +0.22 |

The clk_buf itself gives this pin 5.85 / 5.50 ps (20-80 %) and 8.73 / 8.19 ps (10-90 %) at tt.
Fewer clock edges a run and reads did not move any offset (line 2).

Fix: 300 ohm (about NB3's resistance where the clock settles: 452 and 409 ohm for its NMOS and
PMOS at |Vds| = 50 mV, tt) and ramps set at each corner to give the pin clk_buf's edges in the
same circuit (clk_buf's clock-start runs: 5.85 / 5.50, 6.70 / 6.30, 5.40 / 5.07 ps at tt / ss /
ff; ramps 9.5 / 9.0, 10.9 / 10.4, 8.5 / 8.2 ps from a sweep of one nominal sampler's clock at
each corner). Seeds 0 to 16 at tt then moved by -0.185 to +0.224 mV (rms 0.126 mV), their rms
6.63 to 6.65 mV. The bench checks every pin's 20-80 % edges at its first step against those
clk_buf edges, within 15 % (they are within 13 % of cki's at the slice's loads in clk_buf's
header: 5.3 / 5.2, 6.5 / 6.3, 4.8 / 4.6 ps). With it, runs end 180 + 10 ps after the third clock edge (0.71 ns, was 1
ns over four edges), read edges 2 and 3, and bisect from +/-64 mV to 0.125 mV in 10 steps (was
+/-100 mV to 0.1 mV in 11; the largest offset of the 50 seeds was 17.2 mV).

The whole bench with this clock (`python3 -m skacq.sampler --corner C --jobs 3`, 50 seeds, one
corner at a time, the machine shared):

| | tt | ss | ff |
|---|---|---|---|
| offset_sigma_mv, bench clock / clk_buf | 7.13 / 7.06 | 6.59 / 6.91 | 7.94 / 8.05 |
| mean / std / largest (mV), bench clock | -0.48 / 7.19 / -14.19 | -0.42 / 6.64 / -13.19 | -0.62 / 8.00 / -17.19 |
| samplers flipped at a step's input | 0 of 50 | 1 of 50 | 1 of 50 |
| pins' 20-80 % rise / fall (ps) | 5.89-5.90 / 5.47-5.48 | 6.68-6.70 / 6.25-6.27 | 5.37-5.39 / 5.04-5.06 |
| CPU s / wall s | 273 / 107 | 209 / 79 | 228 / 93 |

The clk_buf figures are the 50-seed runs of the sizes above (680 to 900 CPU s a corner).

Seeds 0 to 16 at ss against the clk_buf version (`--corner ss --samples 17 --jobs 3` before the
change, the 50-seed run after): moves -1.28 to +0.52 mV (rms 0.46 mV), their rms 6.48 with
clk_buf and 6.21 mV with the bench clock. The edge's shape is matched less well at ss than at tt
with the same 300 ohm; not yet fixed. Two attempts on seeds 4, 7, 8, 10, 14, 16 at ss (ramps set
for the same 20-80 % edges, 6.68-6.75 / 6.29-6.35 ps): 450 ohm with 10.6 / 10.2 ps moved them by
-1.28 to +0.31 mV against clk_buf (300 ohm: -1.28 to +0.52), 600 ohm with 10.3 / 9.95 ps by -1.78
to +0.65 mV. Positive offsets come out lower and negative ones higher with either source, a gain
of about 0.96 on the 17 seeds, and a larger resistor does not help; the cause was not found
(clk_buf's 10-90 % edges at ss, 10.19 / 9.39 ps, have longer tails than the bench clock's, 8.99 /
8.87 ps, but the 600 ohm source, nearer in its tails, moved the seeds more). ff was not compared
seed by seed.

## With junction areas: the bench clock follows clk_buf's slower edges

What failed: with the junction rule on every device, the clk_buf cells' own drains (NB3's 30 fins
on the clock) slowed the edges at a sampler's pin, while the bench clock's source still had the
ramps tuned to the cells without it. A real clk_buf from the bench ring phase on one sampler's pin
and 2.5 fF (the deck of skacq.sampler.clk_buf_edge_deck) read 20-80 % rise / fall 6.55 / 6.38,
7.84 / 7.67 and 6.06 / 5.84 ps at tt / ss / ff, against 5.51 / 5.21, 6.49 / 6.18 and 5.22 / 4.86
ps for the same deck on the cells without junction areas (commit b16597d); the bench's pins read
5.84 / 5.46 ps at tt, and at ss the fall would have been 18 % off a clk_buf's, outside the
bench's 15 %. The figures the bench checked against were typed in, so the check still passed.

Fix: the bench measures clk_buf's edges in its own run (clk_buf_edges, about 2 CPU s) and checks
every pin against them; the ramps go to 10.7 / 10.6, 12.9 / 12.8 and 9.8 / 9.65 ps (a sweep of
one nominal sampler's clock at 300 ohm at each corner), which give the pins 6.55 / 6.38, 7.82 to
7.84 / 7.66 to 7.67 and 6.06 to 6.08 / 5.84 to 5.85 ps (python3 -m skacq.sampler --corner C
--jobs 2, commit cf77f1c at tt, 1f8440d at ss and ff). A later change of clk_buf that the ramps
do not follow now fails the bench.

Offsets with junction areas, on those runs: offset_sigma_mv 6.08 / 5.85 / 6.60 mV (mean -0.34 /
-0.32 / -0.40, std 6.14 / 5.90 / 6.65, largest -12.6 / -11.9 / -13.8 mV), against 7.13 / 6.59 /
7.94 mV without them (signoff run on 848d4af). The sizes were kept. With the old ramps and the
junction areas the tt run read 6.10 mV (commit 2b761d2), so the offset's fall comes with the
junctions, not with the clock. The sensitivity run (--sensitivity) was not repeated.
