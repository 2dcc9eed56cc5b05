# clock: the ring missed its range at the cold slow and hot fast corners

Runs: `python3 -m skacq.ring` (codes 0, 128 and 255 in each band) at ss (0.665 V, 0 C) and ff
(0.735 V, 100 C) on the clock path of commit 0e9623b; then the clock-path deck at band 0 code 128
under one change at a time (temperature, supply, process, res_scale and cap_scale); operating
points of the clock path with each mirror's current printed; design attempts on the same decks
at tt, ss, ff and the cross pairings ss 100 C and ff 0 C ("ss100", "ff0"), each at the band ends.

## What failed

| corner | band 0 (GHz)  | band 1 (GHz)  | fmin_ghz | fmax_ghz | overlap_pct |
|--------|---------------|---------------|----------|----------|-------------|
| ss 0 C | 2.607 - 3.477 | 3.070 - 4.070 | 2.607    | 4.070 (limit 4.5) | 46.8 |
| ff 100 C | 3.909 - 5.127 | 4.905 - 6.350 | 3.909 (limit 3.5) | 6.350 | 18.2 |

At one code the frequency moved by 1.48x between ss 0 C and ff 100 C (band 0 code 128: 3.074
and 4.557 GHz, 3.590 at tt).

## Cause

One change at a time from tt (band 0 code 128, 3.590 GHz): 0 C -5.5 %, 100 C +18.9 %; 0.665 V
-4.3 %, 0.735 V +4.3 %; ss process +-0 %, ff process -3.1 % (at 25 C, 0.7 V); res_scale and
cap_scale 1.15 -4.8 %, 0.85 +5.1 %. The five add up to the corners' -14.4 % and +26.9 %.

Most of it was the tail current, not the ring: with the same 20 uA into idac the tail carried
45.8 uA at tt, 37.2 uA at ss and 60.5 uA at ff (operating point). Each of the four mirrors from
the reference to the tail had its two devices at different drain voltages, and a 20 nm fin in
weak or moderate inversion carries several per cent more for 0.1 V more drain (drain-induced
barrier lowering), by an amount that moves with the supply and the temperature:

| mirror | tt | ss | ff |
|---|---|---|---|
| bias_gen NPA against NPD (drain at idac's 0.24 V diode against pg, 0.34 V) | +4.9 % | +0.6 % | +12.0 % |
| idac sinks against ND0 (drains at sum, vdd - 0.33 V, against 0.24 V) | +7.3 % | +2.8 % | +14.2 % |
| NPM against NPS | +1.3 % | -2.5 % | +7.0 % |
| ring tail against NDN (tail node 0.15-0.28 V against vbn, 0.35 V) | -7.2 % | -11.6 % | -2.4 % |

With the tail current held at tt's 45.1 uA (from a sweep of idac's input current), the ring itself
ran 1.4 % slow at ss and 5.2 % fast at ff, but 12 % fast at ss 100 C and 12 % slow at ff 0 C: at
a fixed current it runs faster hot (the loads' |Vgs|, which is the swing, falls: 0.280 V at 0 C,
0.229 V at 100 C at ss) and at the slow process (its MOS load capacitance falls).

## Fix, and the attempts on the way

1. idac's mirrors Vds-matched (low-voltage cascodes on the input diode, on the sinks (one shared) and
   on the sum's PMOS pair; vbn from a stack that copies a ring stage's on side, so that its diode works at the
   tail's drain voltage), and ib_dac made by bias_gen as |Vgs|/R of a PMOS at 1 uA a fin (it rises
   cold and at ss, as the ring's delay does), old ring load (1.6 fF ideal + 43 fins): band 0
   code 128 at -8.4 % (ss), +8.0 % (ff), -3.0 % (ss100), +2.3 % (ff0) from tt. The tail now followed
   its ideal 2 x 34/32 of ib_dac within -3.3 .. +7 % (tt +0.2 %, ss -3.3 %, ff +7 %, transient).
2. The fixed load all MOS (74 fins, no ideal capacitor): 0.0 %, -1.5 %, +6.3 %, -6.9 %: with a
   current that goes as 1/res_scale, MOS capacitance (lower at ss) balances ss against ff;
   still faster hot.
3. The reference PMOS at 0.5 uA a fin (a steeper temperature slope): +0.8 %, -5.0 %, +3.0 %, -5.8 %.
4. Sized for the bands (fixed load 47 fins + 0.47 fF, band capacitor 9 fins + 0.4 fF, idac base
   36 units, 15 uA): every corner moved by -5.8 % (ss) and +3 to +5 % (ff): at 3.5-5 GHz the
   devices' own speed counts for more, and the ss process lost its advantage. All-MOS again (55 and
   15 fins), the reference at 0.42 uA a fin: within -3.5 % .. 0 at ss and ff, -5.3 .. +3.7 % with
   the cross corners.
5. Band capacitor 22 fins of MOS for a wider band ratio: band 0 ran 4-5 % slow at ff (its MOS
   share was larger than band 1's). 12 fins + 0.33 fF ideal (switched with its bottom plate,
   which floats in band 1) balances band 0: every corner and code within -3.9 % .. +2.0 % of tt.

The band capacitor's channel now goes to vdd in band 1 (a PMOS switch) where it used to float:
its level then depended on leakage and on a shunt resistance that one bench added and another did not.

The ring's figures of the final design are in ring_stage.sp's header (python3 -m skacq.ring at
tt, ss, ff, ss100, ff0).

## The DAC on the way (bench idac_dnl, the tail current at all 256 codes)

- One shared cascode under the switches: the low nibble came out 7.5 % large and the code part
  12 % small against the base (bit switches in series with sinks at ~0.09 V of drain: a few mV of
  switch drop moved a sink in weak inversion), and both moved with temperature.
- A cascode for each sink, the switch above it: linear to 0.1 LSB rms, but the low nibble's
  reference read 15.5 to 17.6 sixteenths of a unit (ss to ff): not monotonic at ff (-1.72 LSB at
  code 128) or ss100 (-0.81). Two causes: the low nibble's cascodes had their drains at sum
  (0.3-0.47 V) and the divided-reference diode's cascode at its gate (0.1-0.16 V), so their
  sources differed by 24 mV at ff (the cascodes' own barrier lowering), and the PMOS 1:1 mirror
  of the unit worked at 0.07 V of drain, where a weak-inversion device's current still depends
  on it.
- The PMOS mirror saturated (one fin each, cascodes of 8 fins): -1.06 LSB at ff.
- Kept: the divided-reference diode's cascode drain held near sum by a source follower (NF);
  every step positive at all five conditions (min 0.74 LSB tt, 0.87 ss, 0.24 ff, 0.47 ss100,
  0.75 ff0; reltol 1e-5); with the follower's current raised to 1.9 uA (below), which lifts y by
  its larger Vgs: 0.81, 0.97, 0.35, 0.56 and 0.82 LSB, all at code 128 (bench idac_dnl).
- The bench's own tolerance: at ngspice's default reltol an operating point may stop with its
  currents 0.1 % off, an LSB: the bench read -4.2 and +6.5 LSB at codes 5 and 6 at tt, where
  reltol 1e-5 reads 1.0 and 1.0 (on the final DAC: 0.61 to 1.39 LSB at the default, 0.81 to 1.01
  at 1e-5). idac_dnl now runs at reltol 1e-5 (about a minute a corner).
- The divided reference's loop was first compensated with 5 fF on y and a 0.47 uA follower:
  started as the lane starts its slice (operating point, then `uic`, every device's internal
  nodes at 0 V), gl was knocked to 0.02 V and took 3 ns to slew back, so the low nibble and the
  clock sat 1 % low until 4 ns (tt, band 1 code 57). With 1 fF and a 1.9 uA follower it is back
  by 2 ns (ss: 1.8 ns) and the frequency within 0.01 % by 2.5 ns.

With junction areas on every transistor the two bands lost their reach; the ring now has three
bands (doc/notes/clock-three-bands.md).
