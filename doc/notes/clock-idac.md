# clock: the DAC was not monotonic at its nibble boundary

Runs: the clock-path deck, band 1, codes 15/16, 31/32, 63/64 and 127/128 at tt, ss and ff; then
a DC sweep of all 256 codes (idac with one 8-fin ring tail on vbn at 0.22 V as the load, the
tail's current per code) at tt, ss and ff.

- With the low-nibble reference diode NL3 at 16 fins (one high-nibble unit split in 16), the
  frequency fell from code 15 to 16 by 1.04 %, from 63 to 64 by 0.93 %, from 127 to 128 by
  0.81 % (tt): the low nibble's full scale was ~1.5 units, not 15/16. Its sinks run in weak
  inversion (~40 nA a fin) with ~0.2 V more drain voltage than NL3, and the drain-induced
  barrier lowering of 20 nm fins multiplies their current by ~1.6 (op: one LSB fin carried 41 nA
  where 25 nA is its share).
- NL3 at 26 fins: monotonic at tt (+0.18 % from 15 to 16) and ss, but not at ff (-0.07 % from 15
  to 16, -0.06 % from 127 to 128): at 0 C the excess is larger. NL3 at 28 fins was monotonic at
  the three corners, but the DC sweep showed the boundary steps moving with the corner: 2.2 LSB
  (tt), 2.8 (ss), 0.35 (ff).
- Kept: a cascode NCL (8 fins, gate on ib_dac) between the low nibble's switches and sum, which
  holds their drains at ~0.06-0.24 V instead of sum's ~0.37 V, NL3 at 19 fins for what remains
  (the NL0/NL2 mirror's own drain-voltage excess), and nmos_rvt bit switches (the lvt ones
  leaked enough at 100 C to shrink a 40 nA LSB step to 0.29 LSB). Every step of the DC sweep
  is positive: 0.84 to 1.80 LSB at tt, 0.42 to 1.90 at ss, 0.68 to 1.21 at ff; one LSB is
  0.157 % of the mid-scale tail current (tt).
- Tried and dropped: the cascode's gate on vbn (drains near NL3's 0.17 V): the nibble came out
  ~30 % too large with NL3 at 16-17 fins, with no smaller spread over the corners.
- Not tried: a Vds-matched PMOS mirror NL1/NL2, which would take the remaining calibration
  (19 fins in place of 16) out.

The DAC was rebuilt with every mirror Vds-matched for the corners as locked now (ss 0 C, ff 100 C):
doc/notes/clock-corners.md.
