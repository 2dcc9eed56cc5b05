# clock: the two-band ring lost its reach with junction areas; three bands with margin

## What failed

With junction areas on every transistor (commit f14eb4b) the two-band ring bench read 2.901-4.162
GHz at tt, 2.813-4.011 at ss and 2.867-4.171 at ff: the specification's ring_high (fmax at least
4.5 GHz) missed at every corner (3.27-4.81 GHz without junctions). With the passives set against
the process the bands covered 4.208-6.037 GHz (ss, res_scale = cap_scale = 0.85: no band reached
down to 4 GHz) and 2.590-3.787 GHz (ff, 1.15); with the wire loads doubled the top was 4.396 GHz
at ss. At 8 Gb/s band 1's bottom sat inside the frequency detector's dead zone at tt and ss, so the
band selector's up flag from the top band's bottom never came. Those figures are the design
review's on commit f14eb4b, not rerun here.

## Why

doc/notes/clock-sensitivity.md (runs on commit 2b761d2): the ring's current was |Vgs| / RV, so
the on-die resistors moved it as much as the process did (+13.5 / -10.5 % at res_scale 0.85 /
1.15, +23.4 / -19.2 % with the passives against the process); the locked corners passed only
because they pair the passives with the process in the way that cancels. At one current the ring
itself ran 14 % faster at 100 C than at 25 C (its swing falls hot), moved +6 / -9 % with the
ss / ff process (its MOS capacitance), -4.4 % with doubled wires, and +-2 % with res_scale through
clk_buf's self-bias resistors. The junction capacitance (about 0.04 fF a fin a terminal) took the
rest of the top band's reach.

## The means, and the band plan

- The ring's current is a Vds-matched copy of the bench's external reference (bias_gen): no
  resistor in its path, so res_scale and cap_scale reach the ring only through clk_buf and the
  wire loads. Every capacitor of the ring is MOS (a fixed one and two switched ones), whose
  capacitance moves with the process and not with cap_scale.
- Without the |Vgs|/R current's temperature slope, the ring's own slope had to come down: the
  loads are 3-fin pmos_slvt halves at 7 to 15 uA a fin (tail 41 to 90 uA), nearer the density at
  which |Vgs| holds over temperature (about 15 uA a fin for pmos_slvt here) than the 8-fin
  pmos_lvt halves at 2.5 uA a fin.
- The stage is drawn at twice the earlier current and capacitance (16-fin pair and tail), which
  halves the share of one wire load and of clk_buf's input in each output's load.
- Three bands by switched MOS capacitance (ring_stage.sp), and idac's range widened to 2.33:1 in
  current (base 12 units in place of 36) so that band 2 alone spans 1.70:1 in frequency.
- Band 2 (the top) must hold 4 GHz with room everywhere: its bottom at or under 3.45 GHz (the
  detector's dead zone, taken as 10 %, plus 3 % under 4 GHz) at tt, ss, ff and the cross
  pairings, and its top at or over 4.5 GHz. Its bottom is set by the fast conditions (ff and ss
  100 C), its top by the slow ones (ss with doubled wires). Band 0 must reach 1.75 GHz at tt, ss
  and ff: its bottom is set by ss. Band 1 sits between with wide overlaps on both sides.

## Attempts on the way (clock-path deck of skacq.ring on candidate cells)

Ring candidates at a fixed input current (an ideal 14.84 uA into idac's input, as in the
sensitivity note, on commit 2b761d2's idac with its replica and vbn stack sized to each stage; a
fixed MOS capacitor only, no band capacitors; code 128; 3 ns runs; f in GHz at tt and its change
in % at the other conditions):

| candidate | tt | ss | ff | ss 100 C | ff 0 C | ss, 0.85 | ff, 1.15 | tt, wires 2x |
|---|---|---|---|---|---|---|---|---|
| A: as before (8+8-fin pmos_lvt loads, 8-fin pair and tail, 58 fins of MOS) | 4.019 | +0.6 | +6.3 | +16.3 | -13.5 | +5.3 | +2.9 | -4.2 |
| B: 4+4-fin pmos_lvt loads | 4.047 | +1.4 | +2.8 | +13.2 | -13.4 | +6.9 | -1.0 | -4.6 |
| C: 4+4-fin pmos_slvt loads | 4.866 | +0.5 | +4.9 | +11.8 | -12.2 | +6.4 | -0.1 | -4.7 |
| D: 2+2-fin pmos_slvt loads | 4.592 | +0.7 | +0.3 | +6.6 | -11.2 | +7.4 | -4.4 | -5.0 |
| E: D at twice the current and size | 4.435 | +2.4 | -0.7 | +8.5 | -12.0 | +5.6 | -2.8 | -2.7 |
| F: 1+1-fin pmos_slvt loads | 4.196 | -1.2 | -2.7 | -0.5 | -9.1 | +5.9 | -7.2 | -5.3 |
| G: 2+2-fin pmos_lvt loads | 3.922 | +0.9 | +0.1 | +8.5 | -12.6 | +7.1 | -3.9 | -5.0 |
| H: F at twice the current and size | 4.012 | +1.1 | -2.9 | +2.7 | -10.5 | +4.6 | -5.1 | -2.9 |
| I: 3+3-fin pmos_slvt loads at twice the size | 4.268 | +2.1 | -1.8 | +6.2 | -11.4 | +5.5 | -3.9 | -2.8 |

(The ring's frequency follows I / (C x swing) to a per cent here: at ss 100 C against ss, D's
tail rose 5 % and its swing fell 5 %. The loads' swing over temperature flattens as their
density nears the zero-temperature-coefficient point; F and H reach it, but their swing, 0.47 V
at tt and 0.50 V at ss on the replica, leaves the tail no drain voltage at ss at the top codes.)

Then with the bias and the band capacitors, at codes 0 and 255 of each band (f in GHz):

1. H's stage (2+2-fin pmos_slvt loads), 28 fins fixed, A 90 fins, B 126 fins, bias_gen's first
   cut (NMD uncascoded): band 2 3.208-5.139, band 1 1.979-3.429, band 0 1.221-2.321 at tt; the
   bands 1.62 apart, too far (band 1 to band 2 overlap 15 %).
2. 57 / 49 / 68 fins: band 2 3.128-5.157, band 0 1.758-3.132 at tt (band 0 too high). 62 / 49 / 80:
   at ss band 2's top 4.425 GHz (-8.2 % from tt): at the top codes the 20-25 uA a fin of the 2-fin
   loads made a swing of 0.51 V at ss, and the tail, under the pair's on side at vbp - 80 mV,
   lost its drain voltage (tail 76 uA at ss against 88 at tt in oscillation).
3. 3+3-fin loads (candidate I): ss top 4.911, ss 100 C bottom 3.335 and ff 0 C bottom 2.748 GHz;
   ib_dac from the first-cut bias 15.24 / 14.59 / 16.15 uA at tt / ss / ff (its NMD at 0.28 V
   of drain at ss and 0.42 V at ff against NR's 0.36 / 0.30 V): bias_gen got its replica-set
   cascodes (first 14.95 / 14.75 / 15.48 uA into idac at code 0, bench bias_gen_op; with NCD and
   NCDR doubled and NMR cascoded, 14.95 / 14.78 / 15.37 uA, as committed).
4. With the new bias: band 0's bottom 1.816 GHz at ss (over 1.75). B to 100 fins: band 0 1.656 at
   ss, but band 2's top at ss 4.759 GHz with single wires (about 4.56 GHz expected with doubled
   ones): 20 more fins of B off in band 2 had slowed it by 4.3 %. Kept: B 100 fins with the fixed
   capacitor at 58 fins (from 62), ring_stage.sp as committed in 3dd6bbe.

Every run length was checked at the slowest points: measured from 2.8 ns in place of 1.5 ns, the
frequency read the same within 0.008 % (band 0 code 0 at tt, ss and ff 0 C, band 1 code 0 at
ff, band 2 code 0 at ss 100 C, band 2 code 255 at tt; 5 ns runs): skacq.ring.T_RUN_BAND_S.

## Result

The ring bench on commit 3dd6bbe: `signoff sim signoff/skacq.toml ring -j 1 --corner tt,ss,ff`
(which ran every row's point at each of the three corners: the passives at 0.85 and 1.15 and the
wires doubled) and `make corners-cross` (ss 100 C, ff 0 C, each with the rows' points too; its ss
100 C point exits 1 because ring_low_third_band, a row of tt, ss and ff only, is held there too).
Codes 0, 128 and 255 of each band; the bands' ends in GHz, then fmin, fmax, the smallest
neighbouring overlap (band 0's with band 1 at every condition) and the CPU seconds of the point's
nine runs (three side by side, the machine shared). From commit 77a5608 the bench runs codes 0 and
255 alone: six runs, 172 CPU s at tt, the same figures (`SIGNOFF_CORNER=tt python3 -m skacq.ring`).

| condition | band 0 | band 1 | band 2 | fmin | fmax | overlap % | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 1.5595-2.8732 | 2.3552-4.0992 | 3.0321-5.1412 | 1.5595 | 5.1412 | 39.4 | 325 |
| ss | 1.6862-2.9520 | 2.3953-4.0305 | 2.9776-4.8882 | 1.6862 | 4.8882 | 44.0 | 277 |
| ff | 1.4789-2.8148 | 2.3995-4.1818 | 3.2589-5.4094 | 1.4789 | 5.4094 | 31.1 | 268 |
| ss, passives 0.85 (spread row) | 1.6169-3.0114 | 2.4550-4.1481 | 3.1106-5.0532 | 1.6169 | 5.0532 | 39.9 | 313 |
| ff, passives 1.15 (spread row) | 1.6045-2.7946 | 2.4341-4.0976 | 3.1916-5.2683 | 1.6045 | 5.2683 | 30.3 | 335 |
| tt, wires 2x | 1.5431-2.8232 | 2.3025-3.9945 | 2.9388-4.9754 | 1.5431 | 4.9754 | 40.7 | 318 |
| ss, wires 2x | 1.6505-2.8790 | 2.3184-3.8941 | 2.8581-4.6870 | 1.6505 | 4.6870 | 45.6 | 340 |
| ff, wires 2x | 1.4739-2.7838 | 2.3713-4.1060 | 3.1909-5.2787 | 1.4739 | 5.2787 | 31.5 | 329 |
| ss 100 C | 1.9154-3.0882 | 2.6934-4.1732 | 3.3189-5.0198 | 1.9154 | 5.0198 | 33.7 | 315 |
| ff 0 C | 1.1605-2.4920 | 1.9205-3.7666 | 2.6872-4.9399 | 1.1605 | 4.9399 | 42.9 | 322 |
| tt, passives 0.85 | 1.4652-2.8907 | 2.3336-4.1544 | 3.0722-5.2263 | 1.4652 | 5.2263 | 39.1 | 326 |
| tt, passives 1.15 | 1.5868-2.8493 | 2.3349-4.0489 | 2.9791-5.0680 | 1.5868 | 5.0680 | 40.7 | 305 |
| ff, passives 0.85 (= ff) | 1.4789-2.8148 | 2.3995-4.1818 | 3.2589-5.4094 | 1.4789 | 5.4094 | 31.1 | 270 |
| ss, passives 1.15 (= ss) | 1.6862-2.9520 | 2.3953-4.0305 | 2.9776-4.8882 | 1.6862 | 4.8882 | 44.0 | 321 |
| ss 100 C, passives 0.85 | 1.8693-3.1470 | 2.7683-4.2910 | 3.4710-5.1843 | 1.8693 | 5.1843 | 29.6 | 318 |
| ss 100 C, wires 2x | 1.8738-3.0105 | 2.6049-4.0304 | 3.1820-4.8122 | 1.8738 | 4.8122 | 35.7 | 318 |
| ff 0 C, passives 1.15 | 1.3015-2.4835 | 2.0122-3.6910 | 2.6706-4.8075 | 1.3015 | 4.8075 | 39.9 | 328 |
| ff 0 C, wires 2x | 1.1568-2.4671 | 1.9041-3.7006 | 2.6384-4.8232 | 1.1568 | 4.8232 | 43.0 | 326 |

4 GHz in band 2 at each condition: the code nearest it, from the bench's codes 0, 128 and 255 of
band 2 interpolated by skacq.ring.pchip (within about a code; at tt, ss and ff the ring table's
runs on commit 77a5608 give 104, 117 and 76, where three codes give 104, 116, 76), band 2's bottom
under 4 GHz and its top
over it (%), and the step a code there (%):

| condition | band 2 bottom (GHz) | top (GHz) | code at 4 GHz | step % | bottom under 4 GHz % | top over % |
|---|---|---|---|---|---|---|
| tt | 3.0321 | 5.1412 | 104 | 0.214 | 24.2 | 28.5 |
| ss | 2.9776 | 4.8882 | 116 | 0.190 | 25.6 | 22.2 |
| ff | 3.2589 | 5.4094 | 76 | 0.229 | 18.5 | 35.2 |
| ss, passives 0.85 | 3.1106 | 5.0532 | 96 | 0.205 | 22.2 | 26.3 |
| ff, passives 1.15 | 3.1916 | 5.2683 | 89 | 0.214 | 20.2 | 31.7 |
| tt, wires 2x | 2.9388 | 4.9754 | 119 | 0.201 | 26.5 | 24.4 |
| ss, wires 2x | 2.8581 | 4.6870 | 140 | 0.171 | 28.5 | 17.2 |
| ff, wires 2x | 3.1909 | 5.2787 | 87 | 0.218 | 20.2 | 32.0 |
| ss 100 C | 3.3189 | 5.0198 | 82 | 0.188 | 17.0 | 25.5 |
| ff 0 C | 2.6872 | 4.9399 | 136 | 0.216 | 32.8 | 23.5 |
| tt, passives 0.85 | 3.0722 | 5.2263 | 96 | 0.223 | 23.2 | 30.7 |
| tt, passives 1.15 | 2.9791 | 5.0680 | 112 | 0.209 | 25.5 | 26.7 |
| ss 100 C, passives 0.85 | 3.4710 | 5.1843 | 61 | 0.202 | 13.2 | 29.6 |
| ss 100 C, wires 2x | 3.1820 | 4.8122 | 105 | 0.168 | 20.5 | 20.3 |
| ff 0 C, passives 1.15 | 2.6706 | 4.8075 | 149 | 0.204 | 33.2 | 20.2 |
| ff 0 C, wires 2x | 2.6384 | 4.8232 | 147 | 0.207 | 34.0 | 20.6 |

Margins against the rows: ring_low_third_band 3.7 % (ss, 1.686 against 1.75 GHz); ring_high
8.6 % (ss), ring_high_wires2x 4.2 % (ss, 4.687 GHz), ring_high_spread 17 % (ff, 1.15); the
smallest overlap 30.3 % (ff, 1.15); ring_low and ring_low_spread over 50 %. Band 2's bottom is at
or under 3.45 GHz at tt, ss, ff, the cross pairings, the spread rows and with the wires doubled
(its highest 3.319 GHz, ss 100 C, 17 % under 4 GHz).

Not met, and not rows: at ss 100 C band 0 comes down to 1.915 GHz only (2 GHz, 4 Gb/s at half
rate, is reached; the 12.5 % margin to 1.75 GHz is not), and at ss 100 C with the passives at
0.85 (a point no row or pairing names) band 2's bottom is 3.471 GHz, 13.2 % under 4 GHz, just over
3.45 GHz. Band 0 could be taken lower only by more of capacitor B, whose off fins slow band 2,
and band 2's top with the wires doubled at ss keeps 4.2 % now. (Later a locked row, ring_low_third_band_hot, held band 0 at
ss 100 C too: doc/notes/clock-band0-hot.md has the failure and the capacitors that meet it.)

## The ring table for the link model

`SIGNOFF_CORNER=C python3 -m skacq.ring --table` on commit 77a5608 (codes 0, 100, 180 and 255 of
each band, 3 to 5 ns runs, two side by side): 308 / 380 / 350 CPU s at tt / ss / ff. The code
nearest 4 GHz: band 2 code 104 (4.0031 GHz, 0.213 % a code) at tt, code 117 (4.0030 GHz, 0.192 %)
at ss, code 76 (4.0037 GHz, 0.229 %) at ff; cki to ckq 61.72 / 63.03 / 58.21 ps and cki's duty
49.88 / 49.94 / 49.88 % at band 2 code 100 (3.969 / 3.870 / 4.218 GHz). The step a code is about
twice the two-band ring's (0.104-0.108 %), from idac's wider range.

Interpolation: band 2 at tt run at eight more codes (3 ns runs, commit 77a5608) against the
table's monotone cubic: -0.099 % at code 20, -0.100 % at 50, -0.039 % at 80, +0.006 % at 104,
+0.021 % at 130, +0.012 % at 150, +0.004 % at 210, +0.006 % at 235: within half a code everywhere,
a thirtieth of a code at the lane's code. Through codes 0, 50, 130 and 255 the same runs would be
met within 0.028 %, but the table's duty and I/Q delay want a run near 4 GHz; five codes (0, 50,
100, 180, 255) would give 0.026 % for a quarter more runs (not taken).

The slice's own clock at band 2 code 104, tt (`SIGNOFF_CORNER=tt python3 -m skacq.ring --slice 2
104`, commit 77a5608, 244 CPU s): 4.00223 GHz against the clock path's 4.00287 GHz (-0.016 %, a
thirteenth of a code); duty 49.86 %, cki to ckq 60.95 ps; the clock loads cki 3.98, ckib 2.91, ckq
2.50, ckqb 2.29 fF (skacq.ring.CLOCK_LOADS_F).

## The planted bias fault

bias_gen's RV is gone, so tests/faults/bias_dac_mirror.patch (before, bias_dac_resistor.patch) now draws NMD (the DAC current's
copy of NR) at one fin in place of three: ib_dac 5.48 uA against 14.95 (bench bias_gen_op at tt
with the patch), and the clock-path deck at tt with the patch (9 ns runs) read band 0 0.518-1.353,
band 1 0.685-2.101 and band 2 0.958-2.732 GHz: no band reaches 4 GHz. The ring bench at tt with the
patch stops on too few cki edges at code 0 and exits 1. The model bench with the patch (the row
the fault names, lock_time) was not run here.
