# clock: the ring's DAC fell by tens of LSB at its carries over seeded mismatch; redrawn for matching

## What failed

By the specification's mismatch law (delvtrand on every device, sigma_vt_fin / sqrt(fins), 25 mV a
fin) the earlier DAC (34104e8) was not monotonic on any seed: the mismatch bench on its cells read
DNL -145.36 / -150.62 / -124.18 to +95.98 / +100.44 / +79.87 LSB at tt / ss / ff over 50 seeds
(python3 -m skacq.mismatch on 25cceb9, doc/notes/mismatch-bench.md). A scratch deck of idac_dnl's
circuit with seeded copies of idac and bias_gen (the sampler bench's seed functions, 46 codes, one
nominal 16-fin tail; not in the project) read -137 to +65 LSB over 21 seeds at tt, and the tail's
current at code 0 spread by 49.7 % (sigma).

## Why

- The units were binary-weighted at 0.47 uA a fin in weak inversion, the high nibble down to one fin
  (NU4 carried 16 LSB on one fin): one fin's current sigma is 25 mV / (n kT/q, 26 mV), about 100 %.
- Every mirror of the chain was undegenerated with few fins: bias_gen's NR (4 fins) and NMD (3),
  about 27 % at gm/I 14; the DAC's input diode against its base, the summing PMOS pair, vbn's 8-fin
  stack against the ring's tail, and the replica (NRT 8 fins, NRP 3).

## Fix

- A 4 + 4 segmented array of degenerated pmos_lvt on one gate line: 15 unary units of 16 LSB, a
  binary low nibble at the units' density, a base of 191 LSB, a reference diode; every device at
  one current density over a resistor that drops V_R = 0.14 V. In weak inversion a copy's sigma is
  sigma_vt / (V_R + n kT/q): an LSB of 128 fins is 2.21 mV / 0.166 V = 1.33 % at tt, and a 16-LSB
  carry (a unit against the low nibble's 15 LSB) sqrt(31) x 1.33 % = 0.074 LSB.
- The array sources straight into vbn's stack (no summing mirror), so bias_gen now sinks the DAC's
  reference from idac's PMOS reference diode: one mirror less, and room for V_R at ss.
- bias_gen's NR, NM1 and NMD degenerated (0.12 V, NR 1024 fins: 0.5 %), in nmos_rvt.
- vbn's stack at 32 ring tails (NDN 512 fins, 1.1 mV), the replica at 16 times its size.
- The units steered into vbn or a dump, never switched off (doc/notes/clock-idac-settling.md), by
  switch networks with no logic gates (doc/notes/clock-idac-logic-op.md).

## Attempts (scratch seeded decks as above, 46 codes: 0..16 and both sides of every 16-LSB carry;
## tail spread with a nominal tail; all on the working tree descended from 34104e8)

| candidate | corner, seeds | DNL min / max (LSB) | tail sigma at code 0 / 128 / 255 |
|---|---|---|---|
| f1 96 fins an LSB, V_R 0.13 V, units switched off, pass network, NPX 1 fin | tt, 30 | -0.277 / +0.373 | 2.22 / 1.86 / 1.67 % |
| f1 128, V_R 0.14 | tt, 30 | -0.232 / +0.310 | 2.21 / 1.84 / 1.65 % |
| same | ss, 30 | -0.232 / +0.298 | 2.06 / 1.62 / 1.36 % |
| same | ff, 30 | -0.243 / +0.322 | 3.21 / 3.07 / 3.01 % |
| steered into the dump diode, bias_gen in rvt with RX (kept) | ss, 30 | -0.213 / +0.230 | 1.94 / 1.51 / 1.23 % |

- The carries' sigma over 30 seeds at tt was 0.065 to 0.093 LSB with f1 = 128 (0.079 to 0.114 with
  96), over the 0.074 of the estimate: the array runs at 52 nA a fin, where gm/I is about 35 (not 38),
  and the networks' drops add a nominal pattern (+0.045 LSB at code 128, -0.037 at 240 at tt); the
  code7 bypasses of units 1..7 were then sized to drop at 128 what the units dropped at 127, and
  the shared switches of units 8..15 doubled: nominal steps within -0.011 / +0.015 LSB at tt.
- At ff the tail spread was 3.2 %, bias_gen's part alone 2.4 % (12 seeds): in lvt, NR, NMD and the
  replica's NRR ran at a Vgs of 0.086 V (their own Vds, under 3 kT/q), so NMD's current followed its
  drain, which followed the replica's current, a 1-fin PMOS copy of pg. Linear sensitivities (5 mV
  on one device at a time, code 0, ff): NPX 1.65 %, NPD 0.87 %, NR 0.44 % of the tail a sigma, 1.95
  % in all. In nmos_rvt (Vgs 0.145 V at ff) with NPX at 2 fins: 0.92 %; with the replica fed from
  vdd by a resistor (RX) in place of NPX: 0.48 % at ff, 0.45 % at ss, NR's 1024 fins the most of it.
- Switches at 384 fins a unit's current: code7's input 0.64 pF at ff (code 255, idac_op's deck);
  at 192 (kept) 0.33 pF, with the nominal carries at +/-0.035 LSB in place of +/-0.02.

## What the ring's band ends see (the clock-path deck of skacq.ring at ss, band 0 code 0, on
## 34104e8; one device's threshold moved by a few mV at a time)

Frequency per mV of threshold lowered: vbn's diode NDN -1.34 %, the replica's NRT +0.39 %, NRP
-0.13 %, NRM 0, the ring's four tails together +1.13 % (one stage's about 0.28 %), the eight biased
load halves +0.19 %, the eight diode halves +0.30 %. With NDN at 512 fins (1.10 mV) the DAC's part
of the frequency's sigma there is about 1.5 %, the replica's about 1.0 %; ring_stage's own 16-fin
tails (6.25 mV each) give about 3.5 % and its 3-fin loads about 1.8 %, against ring_low_third_band's
3.7 % of room at ss. The tail current's spread at a fixed code is NDN's 1.10 mV times the tail's
gm/I (about 19 at code 0, tt): about 2 %; 1.5 % would take NDN about 1000 fins, 64 tails' current
(5.8 mA at code 255 in place of 2.9).

## Result (the cells of bfb66d5)

The mismatch bench (python3 -m skacq.mismatch --corner C --dac-only --seeds 50, all 256 codes):
DNL -0.232 / +0.175 LSB at tt, -0.227 / +0.180 at ss, -0.238 / +0.185 at ff, no seed falling (the
locked rows: at least -0.5 and at most +1.0); 1340 / 1381 / 1198 CPU s. idac_dnl (nominal): tail
39.31-90.34 / 38.02-88.45 / 42.74-96.95 uA, steps 0.964 to 1.051 LSB. The ring at tt: 1.5550 to
5.1287 GHz, overlap 39.36 %, within 0.3 % of 3dd6bbe's band ends. The cost: 99 transistors in idac
and 9 in bias_gen (64 before: +44 on the slice's 1464), and idac's 3.8 to 4.2 mA at tt (about 0.3
mA before), most of it vbn's stack at 32 tails (2.95 mA steered) for the gain's spread.

The ring rows over seeds (python3 -m skacq.mismatch --corner C --seeds 2 --ring-seeds 10, the ring
part at the rows' corners; 874 / 1929 CPU s at ss / ff): ring_high_seeds 4.6730 GHz at ss (seed 2;
the ten band-2 tops spread by 2.4 %), met; ring_overlap_seeds 24.82 % at ff (seed 9), met;
ring_low_third_band_seeds 1.8347 GHz at ss (seed 9; seed 4 1.7608, the other eight 1.5589 to
1.7023), missed: band 0's bottom spreads by 5.5 % over the ten seeds against the 3.7 % of room
at its nominal 1.686 GHz, most of it ring_stage's own tails and loads (above).
