# clock: the ring table for the link model, and how it agrees with the slice's own clock

Runs: skacq.ring.table at tt, ss and ff (the clock-path deck at codes 0, 64, 160 and 255 of
each band, 3 ns each, one at a time beside one other simulation); the clock-path deck of band 1 at
21 codes from 0 to 255 at tt; skacq.ring.slice_clock (the whole slice in the lane's deck, PRBS7
from the bench transmitter through the channel, 7 ns, the four clocks each through a 0 V
source) at band 1 and the table's code nearest 4 GHz at tt, ss and ff; the clock-path deck with
5, 15 and 30 fF on every clock at tt.

## What the lane needs

The lane runs the transistor slice open-loop at the code that the logic found on the model, so
the model's f at that code must be the slice's within about a code (0.1 %). The last lane found
its slice up to about 2 % away from the clock-path search; that came from the reference current,
which two benches fed differently, since given one source (doc/notes/lane-clock-trim.md). The
clock loads were the other suspect.

## Findings

- The ring's frequency does not depend on the clock loads: 5, 15 and 30 fF on each clock read
  3.32849, 3.32851 and 3.32852 GHz (tt, band 1 code 40): clk_buf isolates the ring. The loads set
  the clocks' edges, duty and I/Q delay.
- The slice's own loads, as charge per cycle over vdd after the data reach the samplers:
  cki 3.67 / 3.73 fF, ckib 2.76 / 2.71, ckq 2.07 / 2.25, ckqb 2.11 / 1.93 fF (tt, two runs; the
  loads move with the data's phase against the clock), 3.14 / 2.39 / 1.74 / 1.85 fF (ss),
  4.32 / 3.13 / 2.10 / 2.11 fF (ff); far below the 15 fF of the old estimate. The clock-path deck
  now carries 3.7, 2.8, 2.1 and 2.1 fF (skacq.ring.CLOCK_LOADS_F).
- Interpolation: a monotone cubic through the four codes run misses the 21 codes run at tt by
  at most 0.012 % (through 0, 128 and 255 alone, 0.031 %).
- Agreement, table against the slice (the slice's clock over 3.5-7 ns; its first 2.5 ns carry the
  lane's start, below):

  | corner | band, code | table (GHz) | slice (GHz) | slice - table | in codes |
  |--------|------------|-------------|-------------|---------------|----------|
  | tt     | 1, 57      | 3.99926     | 3.99831     | -0.024 %      | -0.22    |
  | ss     | 1, 74      | 3.99892     | 3.99779     | -0.028 %      | -0.27    |
  | ff     | 1, 62      | 4.00204     | 4.00337     | +0.033 %      | +0.32    |

  Within a third of a code at every corner, so the table is made on the clock path alone, not
  recalibrated on the slice. Cycle by cycle the slice's clock moves by about +-0.04 % with the
  data (the supply is ideal; the samplers' and flip-flops' loads change with the bits).
- Duty and I/Q delay: the table reads cki's duty 49.82 / 49.85 / 49.82 % and cki to ckq 60.8 /
  61.6 / 61.3 ps (tt / ss / ff, at its run nearest 4 GHz, band 1 code 64); the slice 49.85 /
  49.86 / 49.85 % and 60.9 / 60.7 / 60.9 ps. With 15 fF on every clock the clock path read
  50.4 % and 62.0 ps (90 degrees) at tt.
- The lane's start: the slice started as the lane starts it (the analog part's operating point,
  then `uic`, every device's inner nodes at 0 V) runs up to 0.8 % slow between 1.1 and 1.6 ns,
  fast by 0.2 % at 1.8 ns, and within 0.02 % of its final clock from 2.3 ns (tt) and 2.4 ns (ss).
  A phase run measured from 2 ns sees the end of it.
- Step near 4 GHz: 0.108 % a code (tt), 0.105 % (ss), 0.104 % (ff), from the table.

## Cost

Eight runs of 3 ns and eight operating points: 141 CPU s at tt, 146 at ss, 134 at ff, with the
machine shared (17-18 CPU s a run; a 4 ns run of the same deck took 14 CPU s with the machine
nearly idle, so about 11 for 3 ns). Two side by
side (table's default) finish in about half the time. Four codes a band keep the interpolation
within a tenth of a code; three (0, 128, 255) would cost a quarter less at 0.03 %.
A slice_clock run costs 250-300 CPU s (tt, ss, ff): it is the agreement check, not part of the
table.
