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

## With the slice's own loads, and bbpd's a_d1 to c_d1 shift on real clocks

Runs (on commit 8e9e3a7): the clock-path deck of skacq.ring (skacq.ring.clock_path_deck with a
loads dict) at band 1, codes 57 / 74 / 62 (3.994 / 3.997 / 3.993 GHz at tt / ss / ff), once with
the slice's loads (skacq.ring.CLOCK_LOADS_F: 3.7, 2.8, 2.1, 2.1 fF) and once with 15 fF on each
clock; benches/blocks/datapath_prbs.sp as skacq.datapath runs it (bench clock drivers: a 15 ps
pulse behind 200 ohm into two inverters) and, at ss and ff, the same deck with those drivers
replaced by four clk_buf fed from bench sines that stand for ring phases 1 and 3 (0.267 / 0.175 V
a side peak to peak at ss / ff, the ring's swing on those stages at 4 GHz, behind 1 kohm, as
skacq.frontend.clock_lines wires them) and a capacitor on each clock for the share of the
slice's load that the deck lacks (the detector's halves: 1.06, 0.80, 0.93, 0.93 fF, the slice's
loads less the samplers', bbpd's and the deserialiser's pins at tt). Those two were cut at 10 ns
(48 bits compared; the ideal ss run went the whole 20.45 ns and was read over its first 10 ns
too). The datapath runs cost ~600 CPU s (20 ns) and ~270-400 CPU s (10 ns) each. All datapath runs
here use the sampler and ctle as committed at 8e9e3a7.

- clk_buf with the slice's loads: cki's 20-80 % edges 5.3 / 5.2 ps (tt), 6.5 / 6.3 (ss), 4.8 /
  4.6 (ff); duty of the four clocks 49.75-49.85 %; cki, the heaviest, comes last, so ckq and
  ckqb lead their places by 1.1-1.6 ps and ckib by 0.6-0.8 ps (cki to ckq 87.7-88.5 degrees).
  With 15 fF: edges 14.1 / 16.0 ps (tt), 17.9 / 20.1 (ss), 11.9 / 13.4 (ff), duty 50.25-50.54 %,
  no skew. The four buffers draw 154 / 111 / 280 uA with the slice's loads, 294 / 244 / 424 uA
  with 15 fF (ff, 100 C, the most).
- The datapath bench's clocks are not the complements they look: at each rising edge of cki,
  ckib falls 12.4 ps later (ss; the two bench inverters pull up and down at different speeds), so
  cki and ckib are both high for 12 ps. The clk_buf clocks cross within 2 ps (ckib falls 1.7 ps
  before cki rises at ss).
- bbpd's a_d1 to c_d1 shift (XA1 and XC1 both on cki; the slack is a_d1's change after the cki
  edge, XA1's clock to q): with the bench clocks 29.2 ps at ss and 19.6 ps at ff over the first
  10 ns (29.2 ps over the whole ss run); with the clk_buf clocks 29.5 ps at ss and 19.7 ps at ff.
  The real clocks change it by under 0.3 ps: it is XA1's own delay, not the clocks' overlap. The
  other bbpd slacks moved by under 1.2 ps; the words: 0 errors in 48 bits at ss and at ff. Not
  checked: c_d1 against d1 itself (the bench compares the data words, not the votes), the lane
  with the slice's own clocks, and tt.
