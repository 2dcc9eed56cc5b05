# din_buf: the lone bit that fd_faster takes spread by 10 ps over seeds; redrawn for matching

## What failed

din_buf as first drawn (two mirror-image 5-transistor amplifiers on the CTLE's outputs, 4-fin
nmos_slvt pairs, 4-fin pmos_lvt mirrors, 16-fin tails, one 5 / 3-fin inverter each, about 112 uA at
tt with its inputs balanced) set din's edges with amplifier A and dinb's with amplifier B. fd_faster
takes a lone '1' from din's rise to dinb's rise and a lone '0' from dinb's rise to din's rise, so
every threshold offset in either amplifier moved one of the two edges against the other. Nothing
measured it: the row din_skew_seeds (the spread of the narrowest lone bit as fd_faster takes it, at
most 3 ps sigma, at tt, ss and ff) had no bench.

Measured with the mismatch bench's new din part (`python3 -m skacq.mismatch --corner C --din-only`,
SKACQ_SPICE_JOBS=2, 20 seeds of din_buf and bias_gen by the specification's law; transistors,
schematic; the first cell at tt on the tree before the redraw, at ss and ff through $SIGNOFF_NETLIST, a
copy of spice/*.sp with the first din_buf):

| corner | din_skew_sigma_ps | narrowest lone '1' sigma | narrowest lone '0' sigma | nominal | narrowest seed | CPU s |
|---|---|---|---|---|---|---|
| tt | 5.27 | 9.96 | 9.87 | 119.95 ps | 104.09 ps (seed 19) | 254 |
| ss | 4.39 | 8.23 | 8.18 | 119.71 ps | 105.99 ps (seed 19) | 245 |
| ff | 8.50 | 15.62 | 14.77 | 119.53 ps | 87.99 ps (seed 1) | 243 |

The row's figure is the spread of the narrowest lone bit, of either kind: a seed's skew narrows one
kind and widens the other, so the narrowest folds it, and its spread is about half of each kind's
(the mean of the narrowest fell by 6 to 12 ps). Linear shares at tt (`--din-sens`, +1 sigma on one
device at a time, the narrowest lone '1', ps): NA1 -3.93, NA2 +3.84, NB1 +3.87, NB2 -3.69 (the pairs,
12.5 mV each), NA4 -3.26, NB4 +3.18, NA3 +2.61, NB3 -2.55 (the mirrors), NTA +1.66, NTB -1.65 (the
tails), the inverters 0.3 to 0.7, NB and bias_gen's NR, NM1, NPD, NPL under 0.005: 9.97 ps root sum
square (9.95 for the lone '0').

## Why

- Two amplifiers, two offsets: a pair device's 12.5 mV moves its own output's edge by 12.5 mV over
  the slicer input's 3.4 mV/ps, 3.7 ps, and nothing moves the other output's with it.
- The 5-transistor amplifiers' outputs slew: at the crossing the output node is charged by the mirror
  and discharged by the tail, so each edge's time depends on those currents, and a mirror's or a
  tail's threshold offset (16 % to 25 % of its current in weak inversion) moves it by ps.
- The specification's law gives resistors no offset, and the input pair's offset per fin of load on
  the CTLE is fixed: for a shift of both edges (one differential pair) or of one edge each (two
  pairs) the spread from the pairs comes to about 22 ps / sqrt(fins of pair gate on each CTLE
  output) at 3.4 mV/ps, whatever the topology: 2.0 ps needs about 128 fins a side.

## Attempts (sensitivity runs at tt unless said; per-kind root sum square of the shares)

| cell | what | lone '1' RSS | result |
|---|---|---|---|
| first | two 5T amplifiers, 4-fin pairs | 9.97 ps | 5.27 / 4.39 / 8.50 ps over seeds (above) |
| A1 | a resistively loaded first stage (64 fins slvt, 2.5 kohm, 80 uA) into two 5T amplifiers (16-fin slvt pairs, 16-fin mirrors, 8-fin tails) | - | failed: at +1 sigma on NB din reached 0.53 V: the 5T outputs' low level is their tail node, 0.40 V behind the first stage's 0.6 V output, over the inverter's trip |
| A2 | A1 with rvt second pairs, 8-fin mirrors, 8 / 3 inverters | 9.01 ps | the second stage's tails: NTA, NTB 5.2 ps each (an 8-fin tail's 8.8 mV is 18 % of its current, and its amplifier slews) |
| A3 | A2 with resistor tails (14 kohm) and 16-fin mirrors, 4 kohm first loads | 4.82 ps | the first pair 2.1 ps a device, the mirrors 1.35 to 1.65, the inverters 1.0 |
| B1 | first stage 96 fins lvt, 5 kohm, 100 uA | 4.49 ps | the mirrors and inverters unchanged: they set the 5T's slew, not an offset that the first stage's gain divides |
| B2 | B1 with the mirrors degenerated (6 kohm) | 4.66 ps | no better: the rising edge is set by the output mirror device's on-current |
| C1 | two resistively loaded stages (96 lvt, 5 kohm; 16 slvt, 12.5 kohm, 40 uA), then two inverters a side | 3.30 ps | every load a resistor; the first pair 1.75 ps a device, the second 1.0, the first inverters' NMOS 1.1 |
| C2 | C1 with 128 / 32 fins and 8 / 4-fin first inverters | 3.18 ps | over 20 seeds at tt 2.42 ps (3.91 / 3.92 a kind); delay 60 / 50 ps |
| C3 | C2 faster: 4 kohm and 120 uA, 10 kohm and 50 uA | 2.94 ps | delay 53 / 44 ps at tt, and at ss the front end's pulse run refused it: din's crossing 68.5 ps after the slicer input's, over its UI/2 |
| D1 | one stage (128 fins lvt, 3 kohm, 150 uA) into two inverters a side, the first pmos_slvt 12 / nmos_rvt 4 | 2.98 ps | delay 32 / 37 ps at tt; over seeds 1.73 / 1.48 ps at tt / ss, but at ff seed 11 failed the bench: dinb stayed high through a weak lone bit while din made a 53 ps pulse |
| D2 | D1 with 16-fin first PMOS and 3.2 kohm loads | 2.96 ps | over seeds 1.77 / 1.62 / 2.45 ps at tt / ss / ff (2.90 / 2.77 / 4.00 ps for the lone '1'); but at ss 100 C din rose 60.4 ps after the slicer input (max 60.9), against the front end's UI/2 check of 62.5 ps |
| D3 | D2 with 24 / 6-fin first inverters | - | 60.8 ps at ss 100 C: the slow edge is o1's rise, not the inverter |
| D4 | din from o1n through three inverters (its rise from o1's fast fall) | - | the slow edge moved to din's fall: 68.5 ps at ss 100 C, refused by the front end's check |
| D5 | D2 with 2.5 kohm loads and a 190 uA tail (76 fins) | 2.85 ps | 54.6 ps at ss 100 C (max 55.2); over seeds 1.71 / 1.37 / 2.30 ps, but 205 / 184 / 266 uA on the data (the table under Fix) |
| E1 (kept) | D5's pair and tail scaled by k = 0.6: 77 fins a side, tail 46 fins (115 uA), RL 4.15 kohm | 3.23 ps | over seeds 1.94 / 1.60 / 2.55 ps, 130 / 115 / 179 uA on the data, 57.0 ps at ss 100 C (max); the last section |
| E2 | E1 with 12 / 3-fin first inverters (the same trip) | - | 1.98 / 2.69 ps over seeds at tt / ff, 127.7 / 168.6 uA on the data: 2.2 uA at tt for the row's whole room at ff, not taken |

D1's miss at ff: the first inverters' trip (a DC sweep of the inverter alone) sat 31 / 7 / 38 mV
under the stage's output common mode at tt / ss / ff, so at ff a weak lone bit had to pull o1n 38 mV
further before dinb's chain switched, and seed 11's offsets took the rest. With 16 PMOS fins the
common mode less the trip is +9 / -13 / +12 mV (D5).

The delay: o1 falls by the pair's current and rises by RL x C (about 13 ps in D5, 17 ps in D2; the
pair's 128-fin drain junctions most of C), so the edges of din and dinb that follow o1's rises are
slow, the more so at ss hot. fd_faster's rise-to-rise measure takes one slow edge on each side and
cancels their common delay, but skacq.frontend's din timing (the model's block measurements) refuses
a din crossing more than UI/2 after the slicer input's, so the slow edge must stay under 62.5 ps at
every point of the specification's range. The rise-to-rise measure cancels such a
common offset (both chains are delayed alike), but it costs swing margin, and a chain that misses a
lone bit while the other makes a narrow pulse would give fd_faster a false 'faster' flag: the bench
fails such a seed (each copy must show the front-end run's count of lone '1's and '0's).

## Fix (D5; scaled down for current in E1, the next section)

One resistively loaded NMOS pair (NI1, NI2: 128 fins of nmos_lvt a side, tail NT of 76 fins at 190
uA from the 8-fin diode NB on ib_lim, RL 2.5 kohm a side), then two inverters on each output (the
first pmos_slvt 16 / nmos_rvt 4 fins, trip near the outputs' common mode; the second the first
cell's 5 / 3 lvt): din = inv(inv(o1p)), dinb = inv(inv(o1n)). Every device with its junction areas,
every local net its wire load. Figures in spice/din_buf.sp's header; over 20 seeds (the mismatch
bench's din part, `python3 -m skacq.mismatch --corner C --din-only`, SKACQ_SPICE_JOBS=2):

| corner | din_skew_sigma_ps | lone '1' sigma | lone '0' sigma | nominal | narrowest seed | supply on data | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 1.71 (5.27 before) | 2.81 | 2.82 | 120.27 ps | 115.27 ps (seed 13) | 205.4 uA (82.9) | 180 |
| ss | 1.37 (4.39) | 2.53 | 2.60 | 119.24 ps | 115.14 ps (seed 13) | 184.5 uA (70.7) | 190 |
| ff | 2.30 (8.50) | 3.84 | 3.75 | 119.86 ps | 112.11 ps (seed 19) | 265.5 uA (110.0) | 221 |

The row's figure meets the specification's 3 ps at the three corners. Each kind's own spread (the
lone '1's alone) is at or under 3 ps at tt and ss and 3.8 ps at ff, where the pair's share grows
(2.1 ps a device: a lower gm/I at 100 C and the slicer input's smaller swing). Costs: 120 more fins
of gate on each CTLE output (the CTLE's peak 1.2 to 1.4 dB lower, the slicer-input eye 1 to 9 %
lower: spice/din_buf.sp's header), about 2.4 times the current on the data, and a slower edge at
ss (42.2 ps at ss, 54.6 ps at ss 100 C against 30 to 41 ps before).

## Scaled for current (E1, spice/din_buf.sp as it stands)

D5 met the row but drew 205.4 uA on the data at tt against the first cell's 82.9, and the slice's
energy at tt leaves about 114 uA of supply under the specification's power row: D5 took most of it.
E1 scales D5's pair and its current together: the pair's fins and the tail's fins times k = 0.6 (128
to 77 a side, 76 to 46: 190 to 115 uA) and RL over k (2.5 to 4.15 kohm). The current density, the
pair's sources, the tail's Vds, o1's drop (0.239 V at balance against 0.238) and its common mode stay
where they were, and the gain gm RL with them; the current falls by k, and the pair's offset share
rises by about 1 / sqrt(k) (by 1.22 as measured, 1.92 ps a device at tt against 1.57). o1's RL x C
rises somewhat, because the first inverters' gates and the wire do not scale with the pair's drain
junctions: din's latest rise at ss 100 C came 1.8 ps later. k was set by the row's room at ff, where
the pair's share is largest: from D5's shares there (the pair about 2.1 ps a device, the first
inverters' NMOS about 1.3, the either-kind figure about 0.62 of the lone-'1' root sum square) k = 0.6
was expected near 2.6 ps at ff, and read 2.55.

Measured (the mismatch bench's din part, `SKACQ_SPICE_JOBS=2 python3 -m skacq.mismatch --corner C
--din-only --jobs 2`, 20 seeds; transistors, schematic):

| corner | din_skew_sigma_ps | lone '1' sigma | lone '0' sigma | nominal | narrowest seed | supply on data | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 1.94 (D5 1.71) | 3.17 | 3.19 | 120.31 ps | 114.55 ps (seed 18) | 129.9 uA (D5 205.4; first cell 82.9) | 172 |
| ss | 1.60 (1.37) | 2.88 | 2.88 | 119.72 ps | 114.84 ps (seed 18) | 115.3 uA (184.5; 70.7) | 171 |
| ff | 2.55 (2.30) | 4.40 | 4.31 | 120.08 ps | 111.27 ps (seed 19) | 178.6 uA (265.5; 110.0) | 174 |

Every seed showed the front-end run's 15 lone '1's and 16 lone '0's at the three corners (no seed
missed a lone bit). Shares at tt (`--din-sens`, the narrowest lone '1', ps): NI1 +1.92, NI2 -1.91,
NA2 +1.11, NB2 -1.10, NA1 -0.47, NB1 +0.46, NA3 +0.26, NB3 -0.28, NA4 -0.05, NB4 +0.05, NB +0.15,
NT -0.01, bias_gen under 0.01: 3.23 ps root sum square (3.20 for the lone '0', 2.41 for either kind).

- Operating point (din_buf_op, `python3 -m skacq.bench benches/blocks/din_buf_op.sp --corner C`):
  the tail 115.4 / 105.3 / 132.9 uA with 135 / 65 / 205 mV over its Vdsat (the same over the DC
  sweep; D5 135 / 66 / 205); a pair device's least Vds over the sweep 0.050 / 0.028 / 0.069 V (D5
  0.050 / 0.028 / 0.070); o1's common mode 0.461 / 0.414 / 0.501 V; the supply with the inputs
  balanced 193.1 / 137.3 / 298.9 uA (D5 264.7 / 206.5 / 378.0).
- The first inverters (16 / 4 fins) trip at 0.453 / 0.428 / 0.490 V (a DC sweep of one alone): o1's
  common mode less the trip +7.5 / -14.7 / +10.7 mV (D5 +9 / -13 / +12). The inverters' share of the
  supply on the data (the first and the second) is the 14.5 uA over the tail at tt; E2's 12 / 3 fins (the same trip) saved 2.2 uA at tt
  and 10 uA at ff but read 2.69 ps at ff, the row's whole room: not taken.
- din's delay after the slicer input (the mismatch bench's front-end run, din_timing): rising /
  falling 35.3 / 32.3, 43.9 / 32.4, 31.8 / 31.5 ps at tt / ss / ff (D5 33.6 / 31.4, 42.2 / 31.6, 29.7
  / 30.3). At ss 100 C (skacq.frontend.pulse_response under $SIGNOFF_HEADER = the ss corner's header
  with .temp 100, SIGNOFF_CORNER=ss, SIGNOFF_VDD=0.665; 2 fF on din and dinb) 56.5 / 33.3 ps, the
  latest rise 57.0 ps against the front end's UI/2 check of 62.5 ps (D5 55.2), the narrowest lone
  bit as fd_faster takes it 117.44 ps (D5 116.97), 8.8 ps over fd_faster's window there (108.6 ps).
- The CTLE (ctle_ac, `python3 -m skacq.bench benches/blocks/ctle_ac.sp --corner C`, CL 18 fF): peak
  +3.42 / +3.79 / +2.23 dB at 6.45 / 5.26 / 7.90 GHz, boost from DC to 4 GHz 10.77 / 10.07 / 9.69 dB,
  bandwidth 16.9 / 14.1 / 20.6 GHz (D5 +2.79 / +3.19 / +1.63 dB, 10.32 / 9.57 / 9.36 dB, 16.8 / 14.0 /
  20.4 GHz): 51 fins less of gate a side win back 0.6 dB of peak and 0.3 to 0.5 dB of boost.
- The slicer-input eye (skacq.frontend.pulse_response and pulse_eye, 254 bits): 234.7 / 307.1 /
  176.6 mVppd and 0.922 / 0.930 / 0.923 UI, 266.6 mVppd and 0.932 UI at ss 100 C (D5 232.1 / 294.2 /
  176.5 mVppd, 0.923 / 0.931 / 0.923 UI).

Against the first cell, E1 adds 47.0 uA on the data at tt (D5 added 122.5).

## What was not run

- The lane and model benches, signoff, the pairings ff 0 C (the din part and the eye) and ss 100 C
  (the din part; its pulse run was made), the doubled wire loads: for D5 and again for E1.
- E1: `--din-sens` at ss and ff (the shares at those corners are D5's), E2 at ss and at ss 100 C,
  any k other than 0.6, and the datasheet's din_buf figures (they are the first
  cell's).
- fd_faster's windows and dead zone against the new lone bits (skacq.fdseeds, make fd-seeds): the
  narrowest lone bit as fd_faster takes it moved by +0.35 / -0.37 / +0.52 ps at tt / ss / ff on the
  mismatch bench's front-end run and by -2.4 ps at ss 100 C (116.97 ps against the 119.4 ps that
  the cell's earlier header gave there).
- The CTLE's CL was left at 18 fF (its header's figures are from before this cell).
- More than 20 seeds: a seed that misses a weak lone bit (as D1's seed 11 did at ff) fails the
  bench; 20 seeds at each corner show none on D5, which says nothing of the tail beyond them.
