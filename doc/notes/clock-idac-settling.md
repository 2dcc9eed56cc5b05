# clock: the redrawn DAC's tail took 7.4 ns to settle after a code step with its units switched off

What was run: benches/blocks/idac_settle.sp (new: bias_gen and idac from the bench reference, vbn on
the ring's four 16-fin tails at 0.22 V, vbp on the ring's eight biased load halves, the code through
1 kohm with 20 ps edges, 127 -> 128 -> 127 -> 0 -> 255 -> 0 every 10 ns; settled when the tail stays
within one LSB of its final value), `python3 -m skacq.bench benches/blocks/idac_settle.sp --corner
tt`, on candidates of the working tree descended from 34104e8; the earlier DAC run in a worktree of
34104e8 with the same deck.

| DAC | 127->128 | 128->127 | 127->0 | 0->255 | 255->0 (ns) |
|---|---|---|---|---|---|
| earlier (binary, 34104e8) | 0.66 | 0.96 | 0.65 | 0.54 | 0.70 |
| units switched off at their drains | 2.54 | 3.92 | 7.00 | 7.44 | 7.82 |
| steered to vss | 1.57 | 3.60 | 3.29 | 5.31 | 4.23 |
| steered to a dump diode (640 fins) | 1.64 | 3.07 | 0.55 | 3.45 | 3.30 |
| dump diode 384 fins, reference 510 uA (twice) | 1.63 | 2.27 | 1.35 | 2.52 | 1.72 |
| the same, dump switches at a quarter (kept) | 1.05 | 2.18 | 1.65 | 2.28 | 1.16 |

- Failure: with each unit switched off at its drain, an off unit's drain rose to vdd, its source
  to vdd (no current in its resistor), and its channel, at |Vgs| 0.31 V with no drain voltage, came
  to strong inversion. Turning 15 units on (0 -> 255) took that charge from the gate line ib_dac: it
  fell by 94 mV (0.393 to 0.299 V in 0.5 ns), the tail overshot to 178 uA, and the gate line came
  back with its own time constant, its 1.4 pF of gate over the reference diode's 1.5 mS, 0.9 ns,
  from 94 mV to an LSB (0.5 mV on the gate line): 7.4 ns.
- Steering (each unit into vbn or into a dump, never off) keeps each unit's source and drain
  nearly still. Steered straight to vss, a dumped drain sat at 0.18 to 0.25 V against 0.33 to 0.35
  V into vbn, and the gate line still moved by 38 mV at 0 -> 255; a dump diode (NDD) holds the dumped
  drains near vbn's level. Twice the reference current halves the gate line's time constant; four
  times (1 mA) gave 2.3 ns at 0 -> 255, against 2.5 ns at twice: not taken. Dump switches at a
  quarter of the NMOS switches' fins move the dump level up towards vbn and halve the cross-links
  that the dual network makes between units' drains (they moved the nominal steps at the carries:
  ss +0.077 / -0.064 LSB at full size, +0.051 / -0.036 at a quarter, idac_dnl's deck).
- Kept: steering into NDD (384 fins), the reference at 25 x the external 20 uA, dump switches at a
  quarter. 2.28 ns at tt is a little over one 2 ns word, against the earlier DAC's 0.54 to 0.96 ns;
  the figures of the committed cells at tt, ss and ff are in spice/idac.sp's header.
- Later (c4c683a, the DAC at a third of its current): every step within 1.84 ns at tt, ss and ff,
  with an nmos_rvt dump diode, a keeper on the dump and the reference at 20 x; the attempts that did
  not hold within 2 ns are in doc/notes/clock-idac-third.md.
