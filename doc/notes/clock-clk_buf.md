# clock: clk_buf's duty cycle and edges

Runs: the clock-path deck of skacq.ring (15 fF on each clock), tt, band 0 code 128 and band 1
code 63.

- First cut (input inverters 4P/2N, NB2 4P/2N, NB3 12P/6N): duty 52.8 to 53.0 % on all four
  clocks, 20-80 % edges 20 ps rising and 31 ps falling: the output's fall was slow, so its
  high time long.
- NB3's NMOS to 8 fins: duty 50.7 %, edges 20 / 24 ps (tt).
- The edges were then above the ~10-20 ps wanted and 30 / 32 ps at ss; NB2 to 6P/3N and NB3 to
  18P/12N (the dummy NDP/NDN on b1 follows NB2): 14 / 16 ps at tt, 21 / 22 ps at ss, duty 50.4 %
  (tt) and 50.7 % (ss) at ~4 GHz. The four buffers draw ~20 uA more.
- The load is an estimate (15 fF on each clock). Of the circuits on the clocks, only the
  sampler states its clock input (1.2 fF, in its header); the flip-flops of bbpd and deser and
  the frequency detector add theirs.

The 15 fF load was an estimate; the slice's own clock loads (2-4 fF) and the buffer's edges with
them are in doc/notes/clock-table.md and clk_buf.sp's header.
