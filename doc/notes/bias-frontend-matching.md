# bias: the CTLE's and limiter's mirrors spread by 18 % over seeded mismatch; redrawn for matching

## What failed

bias_gen's CTLE and limiter path, NPD (4 fins), NPC (8) and NPL (4) of pmos_lvt at 5 uA a fin
with no degeneration, gave the CTLE's and din_buf's tails a current that spread by about a fifth
over seeds by the specification's mismatch law (delvtrand on every device, 25 mV a fin over
sqrt(fins)): 12.5 mV of threshold sigma on NPD and NPL and 8.8 mV on NPC, at a gm/I near 14. The
eye at ff had 21 % of room (177.9 mVppd against 140) and nothing seeded these mirrors; the rows
bias_ctle_seeds and bias_lim_seeds (at most 3 % sigma) were not printed.

Measured on the old cell with the mismatch bench as rebuilt here (`python3 -m skacq.mismatch
--corner tt --jobs 1` on e3f1c45 with spice/bias_gen.sp of 7fbd7aa; 50 DAC seeds, transistors,
schematic; the DAC part 299 CPU s): ib_ctle_sigma_pct 17.65 % (mean 41.23 uA, seed 18 furthest
from it), ib_lim_sigma_pct 18.30 % (mean 21.68 uA, seed 23); every DAC figure the same as the
start commit's (idac_dnl_min_lsb -0.2321, idac_dnl_max_lsb 0.1750). Linear sensitivities on that
cell (a scratch deck: 5 mV on one device at a time, each output into an 8-fin nmos_lvt diode,
reference 20 uA with 1 Mohm): 16.3 / 15.2 / 15.1 % on ib_ctle and 19.4 / 18.3 / 18.0 % on
ib_lim at tt / ss / ff, NPD 12.9 %, NPL 14.3 %, NPC 9.9 % of it at tt.

## Why

A copy's current sigma is sigma_vt x gm/I without degeneration and sigma_vt / (V_R + n kT/q)
with it. A few fins in strong inversion take both the largest sigma_vt and the largest gm/I
per volt of headroom. The bias rows count the reference's copy too (NR, NM1: 0.5 % each).

## Fix

NPD 256, NPC 512 and NPL 256 fins of pmos_lvt (78 nA a fin), each over its own source resistor
(RPD 7 kohm, RPC 3.5 kohm, RPL 7 kohm): 0.14 V at tt, 0.161 V at ss, 0.119 V at ff. By the law:
NPD and NPL 1.56 mV, NPC 1.10 mV, over 0.14 + 0.034 V: ib_ctle 1.1 % and ib_lim 1.3 % from the
PMOS copies, 1.3 % and 1.5 % with NR and NM1. The linear sensitivities (the scratch deck above):
1.22 / 1.13 / 1.22 % on ib_ctle, 1.36 / 1.27 / 1.37 % on ib_lim at tt / ss / ff.

Headroom (bench bias_gen_op on 8ece636, transistors, tt / ss / ff): the CTLE's and din_buf's
input diodes hold ib_ctle at 0.338 / 0.363 / 0.308 V and ib_lim at 0.298 / 0.321 / 0.265 V; NPC
keeps 0.220 / 0.145 / 0.297 V of source-drain voltage, NPL 0.259 / 0.186 / 0.339 V (over 4 kT/q,
0.094 V at 0 C); NPD's own 0.180 / 0.204 / 0.117 V (3.6 kT/q at 100 C); NM1's Vds 0.259 / 0.165
/ 0.387 V. Currents: ib_ctle 40.52 / 39.20 / 43.82 uA (39.99 / 37.64 / 43.97 before), ib_lim 20.41
/ 19.73 / 22.12 uA (20.43 / 19.28 / 22.48): within 2 % of before at tt and ff, 4.1 % (ib_ctle) and
2.3 % (ib_lim) over it at ss, where the undegenerated copies sat at a lower Vsd than their diode.
The CTLE's tails follow: its supply in bias_gen_op 0.530 mA at ss (0.511 before), its outputs'
common mode 0.433 V (0.442 before) against the samplers' 0.40 V floor. bias_gen's supply 89.4 /
84.4 / 100.2 uA (88.8 / 82.4 / 100.4 before). Not rerun on this cell: the front end's pulse and
eye, the model and lane benches (the eye at ss had 311 mVppd against 140).

## Attempts (the scratch deck above; pmos_lvt, V_R 0.14 V at tt)

| NPD / NPC / NPL fins | ib_ctle sigma, tt / ss / ff | ib_lim sigma | ib_ctle uA (1 Mohm reference) |
|---|---|---|---|
| 4 / 8 / 4, no resistor (before) | 16.3 / 15.2 / 15.1 % | 19.4 / 18.3 / 18.0 % | 40.70 / 38.18 / 44.92 |
| 64 / 128 / 64 | 2.11 / 1.94 / 2.15 % | 2.43 / 2.24 / 2.47 % | 40.72 / 39.32 / 43.79 |
| 256 / 512 / 256 (kept) | 1.22 / 1.13 / 1.22 % | 1.36 / 1.27 / 1.37 % | 41.25 / 39.79 / 44.75 |

64 fins a diode would have met 3 % by the estimate with 20 % of room; 256 leaves half of it, for
the 50-seed sample (its sigma is itself uncertain by about 10 %) and the pins' own shifts.
pmos_rvt was not tried: its Vsg, about 0.1 V more, would come out of NM1's 0.165 V at ss.

## What the mirrors feed, not changed here

The CTLE's own input mirror (spice/ctle.sp: NB, 8 fins of nmos_lvt at 5 uA a fin, into tails
NT1 and NT2 of 60 fins) and din_buf's (NB, 8 fins, into NTA and NTB of 16) are undegenerated. A
scratch deck (5 mV on one device at a time, 40 and 20 uA from an ideal bench source, inputs at
vdd/2 + 0.15 V; tt / ss / ff): each CTLE tail spreads by about 12.1 / 10.4 / 11.9 % sigma, NB's
share 11.3 / 9.8 / 11.1 % and a tail's own 4.3 / 3.6 / 4.3 %; din_buf's supply (its tails and its
inverters) by at least 8.0 / 13.5 / 17.2 %, NB's share 6.4 / 10.6 / 13.7 %. These are larger than
what bias_gen now adds; no row holds them.

## After, over seeds

`signoff sim signoff/skacq.toml mismatch --corner tt -j 1 --out build/mm-tt` and `--corner ff`
on 8ece636, SKACQ_SPICE_JOBS=1 (50 DAC seeds, transistors, schematic): ib_ctle_sigma_pct 1.2757 /
1.2757 % (mean 41.25 / 44.75 uA, seed 8 furthest from it) and ib_lim_sigma_pct 1.4197 / 1.4329 %
(mean 20.80 / 22.62 uA, seed 49) at tt / ff, against the specification's 3 %; at tt 100 C (the
point that `signoff sim --corner tt` adds) 1.1688 and 1.3096 %. The bench reference is the ring
bench's (20 uA with 1 Mohm across it from vdd, about 20.4 uA into iref), hence the means over
bias_gen_op's. Each seed's ib_ctle and ib_lim stayed within 3.3e-8 of their code-0 value over the
256 codes (seeds 0, 7 and 33 at tt). Every DAC figure, and the ring overlap at ff (20.4639 %, seed
9), as before. At ss (`--corner ss`, same commit): 1.1851 and 1.3192 % (means 39.78 and 20.05
uA), the DAC and ring figures as before (ring_low_third_band_seeds_hot 1.7682 GHz at ss 100 C,
still missed; not this change's).

## The bench

The mismatch bench prints ib_ctle_sigma_pct and ib_lim_sigma_pct from its DAC decks at code 0,
each seed's bias_gen into the drawn input diodes of ctle and din_buf (skacq/mismatch.py). Its
first run stopped on a repeated element name: both cells call their diode NB, and the deck named
both NB_s<k>; they are NB_ctle_s<k> and NB_lim_s<k> now, and a test checks that each DAC deck
names every element once.
