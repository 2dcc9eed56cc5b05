# clock: the clock path's supply sensitivity, and why idac's supply can't be moved apart from the ring's

What was run: `make supply CORNER=tt` on 9963670 (`python3 -m skacq.supply --corner tt`; record
build/supply/run.txt; 818 CPU s, one ngspice process at a time). The deck is the ring bench's
clock path (the bench reference, 20 uA with 1 Mohm, into bias_gen; idac; the ring; four clk_buf
with the slice's clock loads) with each part on a supply of its own: bias_gen and the reference
(vdd), idac and its code levels (vdda), the ring and its band levels (vddr), clk_buf (vddb). Each
supply is at 0.700 V or moved by 1 % (7 mV). Transistors, schematic, tt.

| band, code | f, GHz | all supplies, ppm/mV | bias_gen alone (through ib_dac) | idac, ring, clk_buf together | bias_gen and idac, ring fixed | ring and clk_buf, bias_gen and idac fixed | cross term | one LSB, ppm | mV that move one LSB |
|---|---|---|---|---|---|---|---|---|---|
| 0, 128 | 1.99211 | -3.8 | +73.2 | -72.2 | -1109 | +1416 | +306 | 2211 | (-584: no first-order sensitivity) |
| 1, 128 | 2.98496 | +147.5 | +67.3 | +82.0 | -1119 | +1582 | +314 | 2034 | 13.8 |
| 2, 128 | 4.19905 | +295.8 | +63.3 | +231.8 | -1191 | +1797 | +311 | 1919 | 6.49 |
| 2, 104 | 4.00195 | +291.6 | +64.4 | +227.4 | -1202 | +1863 | +369 | 2092 | 7.17 |

"All supplies" is two-sided (0.693 to 0.707 V); the splits are one-sided (+7 mV). The lane's point
(band 2 code 104) reads 291.6 ppm/mV and 7.17 mV a LSB, as the design review had it (292 ppm/mV,
7 mV), on a deck of its own.

What failed: the review's split ("219 ppm/mV through the DAC, 121 through ib_dac"), taken as
"bias_gen and idac on a fixed supply while the ring's moves, or the reverse", gives figures ten
times the whole and of opposite signs (-1202 and +1863 ppm/mV at band 2 code 104), whose sum
misses the whole by +369 ppm/mV. Why: idac makes vbp, the gate bias of the ring's PMOS loads, as a
level under its own supply (its replica half-stage, by its header), so a step between idac's supply
and the ring's moves every load's Vsg by the step itself, which no supply step of the slice does:
the slice has one vdd. The split that means something holds idac, the ring and clk_buf on one
supply and moves bias_gen's alone: through ib_dac (bias_gen's DAC reference, which rose by 0.076 %,
506.438 to 506.822 uA, for +7 mV) 64 ppm/mV at band 2, the rest (idac's array into vbn and the
ring itself, with vbp tracking) 227 ppm/mV. The review's 121 ppm/mV through ib_dac is not
reproduced (64 here); how it was measured is not known. The bench prints both splits and the
cross term.

Attempt that did not work: the first version of the bench had only the review's split and no
reverse; at band 0 it read -1109 ppm/mV through "the DAC" against -3.8 for the whole, which is how
the cross term was found. That run was stopped and not kept.

Band 0 has no first-order sensitivity at code 128 (bias_gen's +73 and the rest's -72 cancel); its
two one-sided steps read +7 and +60 ppm (0.707 and 0.693 V), so that the frequency has a minimum
near 0.70 V there, and the figure is within what the measure resolves: the same deck's repeat
runs were not made; the ring bench's own settling check (T_RUN_BAND_S in skacq.ring) puts a
window's frequency within 0.008 %, 80 ppm, of a later window's, i.e. up to about 6 ppm/mV on the
two-sided figure and 11 ppm/mV on a one-sided one.

Then `make supply CORNER=ss` on 2ea4407 (834 CPU s) and `CORNER=ff` on bd0a0ee (763 CPU s), the
module the same: at band 2 code 128, 475 ppm/mV at ss (3.8 mV a LSB) and 215 at ff (8.5 mV);
through ib_dac 50 and 67 ppm/mV; the review's split again ten times the whole with cross terms of
+164 to +277 ppm/mV (the datasheet's section on supply sensitivity has every point). Not run: any
supply step other than 1 %, and the loops with the supply moving. Nothing here was changed in a cell: the sensitivity at the lane's
point stays 292 ppm/mV, about a DAC LSB for 7 mV of supply, which the phase loop must track.
