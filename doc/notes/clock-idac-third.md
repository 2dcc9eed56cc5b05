# clock: the DAC and its reference drew three quarters of the slice's supply; redrawn at a third

## What failed

A design review on 59e1837 found idac drawing 3.84 to 4.23 mA at tt (3.73-4.08 ss, 4.11-4.53 ff;
bench idac_op), against 0.24 mA in the ring's four tails that it biases: about three quarters of
the slice's supply (the lane's energy 0.475 pJ/bit at tt). Its settling after a code step took up
to 2.34 ns (idac_settle: 128 -> 127 2.18 / 2.08 / 2.28 ns, 0 -> 255 2.28 / 2.29 / 2.34 at tt / ss
/ ff), over one 2 ns word. And band 0's bottom at ss 100 C over the mismatch bench's seeds read
1.5669 to 1.7682 GHz: seed 9 over the specification's 1.75 GHz (ring_low_third_band_seeds_hot).

## Why

- vbn's stack sat at 32 ring tails (NRX and NDN 512 fins), so the array carried 32 tails' current
  (an LSB 32 x 0.2 uA); the steps' sigma depends on the fins an LSB and V_R, not on that current.
- Band 0's nominal bottom at ss 100 C (1.659 GHz) sat 5.2 % under 1.75 GHz, less than the seeds'
  spread there.

## Fix (c4c683a)

- vbn's stack at 8 ring tails (NRX, NDN 128 fins), R_U x 4 (5.07 kohm: the same V_R, 0.14 V, at a
  quarter of the current and the same 128 fins an LSB), the NMOS switches at a quarter, the replica
  at 2 tails (NRT, NRM 32 fins, NRP 12).
- The reference at 20 x the bench's 20 uA (bias_gen's NMD 20480 fins over 300 ohm; NPR 29696 fins).
- The base at 166 LSB in place of 191 (code 0's tail 8 % lower, code 255's within 0.2 %): band 0's
  bottom at ss 100 C lower with the other bands' bottoms, the tops where they were.
- A keeper (NK, 16 LSB) always into the dump; the dump diode NDD in nmos_rvt at 280 fins; the
  PMOS dump switches at 5/8 of their NMOS twins' fins a unit's current (a quarter before; the commit message of c4c683a says 2.5 times: it is 2.5 times the earlier ratio).
- idac_op on c4c683a: 1.364 / 1.321 / 1.469 mA at code 255 and 1.262 / 1.227 / 1.355 mA at code 0
  (tt / ss / ff), 32 to 33 % of the earlier DAC's; idac_settle: every step within 1.84 ns at the
  three corners (spice/idac.sp's header has each). The seeded band 0 bottom at ss 100 C: 1.3995 to
  1.6828 GHz (`signoff sim signoff/skacq.toml mismatch --corner ss --at temp=100 -j 1` on c4c683a;
  the ring's rows and the seeded rows at the other corners: spice/ring_stage.sp's header).

## Attempts (idac_settle, python3 -m skacq.bench benches/blocks/idac_settle.sp --corner C, on
## candidates of the working tree descended from 7fbd7aa; steps 127->128, 128->127, 127->0, 0->255,
## 255->0 in ns; supply from idac_op at tt, code 255 / code 0 in mA)

| candidate | corner | settling (ns) | supply tt (mA) |
|---|---|---|---|
| stack 8, all at a quarter, reference 12 x (240 uA), replica 4 tails, NDD 96 lvt | tt | 2.92 2.89 3.44 1.21 1.25 | 1.346 / 1.140 |
| the same, a 60000-fin MOS capacitor on the gate line | tt | 2.14 1.99 2.86 3.71 1.20 | 1.346 / 1.140 |
| the same, NDD 384 | tt | 3.30 3.15 0.78 5.54 3.80 | 1.346 / 1.145 |
| reference 20 x, replica 2 tails, NDD 96 | tt | 2.15 2.14 2.60 1.42 1.07 | 1.329 / 1.227 |
| reference 25 x, replica 2 tails (over the supply) | tt | 1.88 1.89 2.29 1.50 1.02 | 1.428 / 1.326 |
| 20 x, the base at 4 x the density over a smaller resistor | tt | 2.25 2.24 3.18 2.64 1.95 | 1.329 / 1.228 |
| 20 x, PMOS dump switches at 1/2 of their NMOS twins (a quarter before) | tt | 1.67 1.81 2.02 2.84 1.54 | 1.329 / 1.228 |
| the same, a 16-LSB keeper into the dump | tt | 1.64 1.78 2.18 1.24 1.17 | 1.358 / 1.256 |
| the same, the reference diode at 4 x the density over 0.74 x its resistor | tt | 1.61 1.66 1.89 1.97 0.84 | 1.359 / 1.256 |
| the same | ff | 1.65 1.73 1.95 1.99 0.81 | (ff 1.522 / 1.401) |
| switches at 0.6 of their twins, keeper, NDD 96 lvt | ss | 1.45 1.62 1.81 3.00 1.50 | |
| the same | ff | 1.71 1.89 2.26 1.28 1.20 | |
| switches at 0.5 to 0.75 of their twins, keeper, NDD 88 to 104 lvt, with and without 8000 or 16000 fins of gate capacitor (a grid of 11) | tt, ss, ff | worst 2.37 to 3.53 | |
| switches at 0.6 of their twins, keeper, NDD rvt 192 / 256 / 288 / 320 / 384 | tt, ss, ff | worst 2.48 / 1.99 / 1.84 / 2.93 / 3.46 | |
| kept: switches at 5/8 of their twins, keeper, NDD rvt 280 (c4c683a) | tt / ss / ff | 1.34 1.57 1.71 1.49 1.07 / 1.18 1.49 0.71 1.30 1.34 / 1.54 1.75 1.84 1.35 1.18 | 1.364 / 1.262 |

- The gate line is the slow part: after each step the tail current follows the gate line's
  return, with a time constant of about 1.1 to 1.3 ns at a 400 uA reference (the tail's decay after
  127 -> 0 at tt). By tau = c (V_R + n kT/q) / rho x (1 + F_array / F_ref) (spice/idac.sp), at a
  quarter of the density the reference diode's share of the line's gates grows with its current,
  so a larger reference buys less than its ratio: 12 x, 20 x and 25 x gave 3.44, 2.60 and 2.29 ns
  at 127 -> 0 (tt).
- What moves the gate line is its coupling to the array's drains, which a code step moves between
  the dump's level and vbn's, and vbn's own move with the code (0.29 to 0.35 V at tt). A gate-line
  capacitor shrinks the kick but lengthens the return: the mid-scale steps came in, 0 -> 255 went
  to 3.7 ns. The dump diode's size set the dumped drains' level and traded 127 -> 0 against 0 ->
  255 (nmos_lvt 96 fins: 2.18 / 1.24 ns at tt; 144: 0.70 / 3.59): no nmos_lvt size held both at
  the three corners. An nmos_rvt diode of 280 fins holds the dumped drains at code 0 at vbn's level
  at code 255 (0.347 against 0.350 V, tt), so that 0 -> 255 and 255 -> 0 move them little, and its
  larger fins move its level less between 128 and 255 dumped LSB (127 -> 0).
- Without the keeper the dump node, empty at code 255, sank to 60 mV over 10 ns through the off
  switches' leakage, and the next step (255 -> 0) and the leakage's drift (0 -> 255: 2.84 ns) came
  slow. The keeper costs 27 uA at 16 LSB (2 % of idac's supply), 21.5 uA at 12 LSB (38889bf).
- The reference diode at four times the density (its resistor at 0.74 x, the same gate voltage at
  tt) lowered the line's time constant by about 40 % but made the array's current follow the
  temperature (n kT/q ln 4 moves 36 to 46 mV between 25 and 100 C): +7 % at ff 100 C (idac over a
  third of the earlier supply there) and the wrong way for band 0's bottom at ss 100 C. Dropped.
- The base at four times the density: slower at every step. Dropped.
- Not tried: cascodes on the units (no headroom at ss: unit 15 has 0.10 V of Vsd against 0.07 V
  of Vdsat), a buffer on the gate line, complementary code bits for an NMOS dump network (the
  static gates' operating-point trouble, doc/notes/clock-idac-logic-op.md).

## A second failure: band 2's top over seeds at ss (c4c683a)

- What failed: the mismatch bench at ss on c4c683a (`signoff sim signoff/skacq.toml mismatch
  --corner ss --at temp=0 -j 1`) read ring_high_seeds 4.4598 GHz (seed 7), under the
  specification's 4.5 GHz; on 42bd477 the worst seed read 4.6127 GHz (seed 2). The DNL rows held
  (-0.2275 / +0.1893 LSB at ss, -0.2324 / +0.1819 at ff over 50 seeds), and so did band 0's bottom
  (1.4766 GHz at ss, 1.6828 at ss 100 C) and the smallest overlap at ff (28.43 %, seed 9).
- Why: the seeds' spread grew with vbn's stack at 128 fins and the replica at 2 tails (the four
  seeded tails' current spread at code 255 at ss 5.07 %, against 4.6 % before), and seed 7's
  copies sit low (its four tails at code 255 at ss 312.7 uA against a mean of 348.6, -10 %); the
  nominal top at ss was 4.7902 GHz, 6.4 % over 4.5.
- Fix (38889bf): the top raised 3 % with code 0 kept: the reference diode at 27584 fins (the array's
  density up 5 %) and the base at 156 LSB (code 0's current within 0.3 %); the keeper at 12 LSB and
  bias_gen's ratio at 19.5 x (NMD 19968 fins) to keep idac's supply within a third (1.261 / 1.227 /
  1.352 mA at code 0, tt / ss / ff). Settling within 1.82 ns (idac_settle at tt, ss, ff on 38889bf).
  On 38889bf the mismatch bench at ss read band 2's top 4.5168 GHz at worst (seed 7, 0.4 % over
  4.5), DNL -0.2214 / +0.1894 LSB, band 0's bottom 1.4615 GHz; at ss 100 C 1.3816 to 1.6657 GHz;
  at tt DNL -0.2229 / +0.1669; the ring bench at tt, ss and ff with every row's point: fmin 1.2126
  / 1.3460 / 1.1743 GHz and 1.5661 at ss 100 C, fmax 5.1812 / 4.8407 / 5.6163 (4.6439 at ss with
  the wires doubled), the smallest overlap 36.2 % (ff, passives 1.15). The 0.4 % of seed 7 is thin:
  the top rose 1.3 % for seed 7 against 2.3 % expected.
- Tried first: the keeper at 8 LSB with the same top: 0 -> 255 at ss took 2.49 ns (2.81 with a dump
  diode of 294 fins); the keeper at 12 LSB at a 20 x reference read 1.276 / 1.241 / 1.367 mA at code
  0, within 0.2 to 0.3 % of a third. Not tried for lack of time: band 2's own capacitance (NC fewer
  fins, A more), which would raise band 2's bottom with its top (3.33 GHz at ss 100 C with the
  passives at 0.85, against the band plan's 3.45).

## Costs

- Band 0's frequency spread over seeds grows from about 5.5 % to about 6.4 % by the root of the
  sum of squares (NDN at 128 fins, the replica at 2 tails; spice/idac.sp); the seeds' band 0 bottom
  at ss 100 C read 1.3995 to 1.6828 GHz with the base at 166 LSB (c4c683a).
- The settling margin: 0.16 ns at worst (ff, 127 -> 0), and the dump diode's size is narrow: 256
  and 320 fins of nmos_rvt gave 1.99 and 2.93 ns at worst.
- The DAC's range is 2.63 : 1 in LSB (411 / 156; 2.33 : 1 before): the bands' bottoms moved down
  with code 0's current, their tops up by about 2 %.
