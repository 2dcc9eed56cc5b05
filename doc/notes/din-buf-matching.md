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
| D5 (kept) | D2 with 2.5 kohm loads and a 190 uA tail (76 fins) | 2.85 ps | 54.6 ps at ss 100 C (max 55.2); the table below |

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

## Fix (spice/din_buf.sp, D2)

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

## What was not run

- The lane and model benches, signoff, the pairings ff 0 C (the din part and the eye) and ss 100 C
  (the din part; its pulse run was made), the doubled wire loads.
- fd_faster's windows and dead zone against the new lone bits (skacq.fdseeds, make fd-seeds): the
  narrowest lone bit as fd_faster takes it moved by +0.35 / -0.37 / +0.52 ps at tt / ss / ff on the
  mismatch bench's front-end run and by -2.4 ps at ss 100 C (116.97 ps against the 119.4 ps that
  the cell's earlier header gave there).
- The CTLE's CL was left at 18 fF (its header's figures are from before this cell).
- More than 20 seeds: a seed that misses a weak lone bit (as D1's seed 11 did at ff) fails the
  bench; 20 seeds at each corner show none on D5, which says nothing of the tail beyond them.
