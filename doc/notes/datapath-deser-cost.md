# deser: the same words from 452 transistors instead of 958

What the old cell cost: `spice/deser.sp` was eight- and nine-stage C2MOS shift registers on
cki for the six streams, 48 ten-device load flip-flops on clk_word and a ripple divide-by-8:
958 transistors, about 80 % of the 1182 of the data path. `benches/blocks/datapath_prbs.sp` took
20 to 22 CPU s per simulated ns with it (doc/notes/datapath-cost.md), and the lane about 30, of
which the deser was about 60 %. The steps sit at the 1 ps maximum, so the cost goes with the
device count.

The new cell: a self-correcting 4-bit Johnson counter on ckib names the eight cki periods of a
word; each bit is captured once, straight from its stream, by a 1-fin transmission gate opened
by its slot's window (its counter state gated with cki, the high half of that period); in the
high half of period 7 one clocked-inverter latch per output (48) retimes every capture at once,
and the six bits of period 7 pass straight through. No shift register, no load flip-flop, no
output inverter: 452 transistors (the cell's header has the topology, timing and sizes).

Cost, bench datapath_prbs at tt, one thread, on the same host at the same time:
- a 3 ns cut of the bench: 170 s of transient with the old cell, 100 s with the new one (0.59),
  with the same 3304 time points and about 10 900 iterations: the cost went down with the
  device count (1182 to 676 in the data path);
- the whole bench (20.45 ns) with the new cell: 645 CPU s at tt, 633 at ss, 671 at ff, 31 to
  33 s/ns on this host, which is slower than the one of datapath-cost.md: the old cell ran 57 s/ns
  here. Scaled by the 0.59, the data path costs about 12 to 13 s/ns where the old cell took 20
  to 22.

What failed on the way, cause, fix:
- One set of one-period windows and a retime pulse does not close: the last window of a word
  closes as the first of the next opens, so there is no instant when every capture is stable.
  Fix: windows of half a period (the counter state gated with cki, so d0 and the votes are caught
  in the middle of their valid time), and the bits of the last period go straight through the
  retime latches, which are open in its high half; slot 0 reopens half a period after they close.
- A word spans nine cki periods, not eight: d1 of period n is on the cki grid only in period n+1
  (through the d1 flip-flop), and the bbpd gives upo/dno one period after upe/dne. Fix: bit 0 of
  each word (data0, up0, dn0) is taken in slot 7 of the previous word by a clocked inverter on
  the retime pulse and brought into the word by an inverter and a capture in slot 1, 3 or 5
  (8 transistors a bit, against 16 to 28 for delaying whole streams). The vote word now lags the
  data word by one cki period, not two.
- The first netlist (446 transistors) got every word and vote right at tt, ss and ff, but the
  counter state changes only 16 ps (ff) to 31 ps (ss) after the cki fall that closes a window. A
  window opened for an instant by that race is rewritten later for a capture, but not for the
  retime pulse at the end of period 6 (it would load a half-finished word 130 ps before the
  read) nor for slot 0 at the end of the retime pulse (it would overwrite a bit being loaded).
  Fix: clk_word comes from a flip-flop on cki (the counter changes half a period from both its
  edges) and the retime pulse is cki and x3 and clk_word, so it can't open before the cki edge
  that starts period 7; the slot-0 window is held shut by pb while the pulse is high. Six
  transistors more; the words change 24 to 34 ps after the clk_word edge at tt (32 to 47 ss) in
  place of 8 to 29, still more than 1.9 ns before the read instant.

Checked: bench datapath_prbs at tt, ss and ff, every word after the first two (start states)
right against the sent bits (skacq.checker: 0 errors in 128 bits) and every data, up and dn bit
against the sampler outputs and the bbpd's votes read in the middle of their valid times, with a
negative control (the same reads one cki period early or late differ in every word). In that
bench every vote is up; the dn path was checked with ones in it on datapath_late at tt (data a
quarter UI late, its probe list changed to the new cell's nodes): both words after the start
states right, data and dn (15 ones) against the streams, data 0 errors against the sent bits.
