# Data path: the shunt drained the deser's held outputs; the outputs are static now

What was run: `benches/blocks/datapath_prbs.sp` (four samplers, bbpd, deser, 168 PRBS7 bits,
20.45 ns at a 1 ps maximum step), measured by `python3 -m skacq.datapath`, at tt, ss (0 C) and
ff (100 C), one thread each; and the first 8.45 ns of it at tt with `.option rshunt=1e8` added
(`--rshunt 1e8 --stop 8.45e-9`), both from `uic`.

What failed: with `.option rshunt=1e8` in the decks (doc/notes/datapath-operating-point.md), the
deser's 48 outputs were the retime latches' own nodes, held for a word by nothing but their
capacitance. 100 Mohm to ground on every node dropped held highs by 108 to 148 mV over the 1.9 ns
to the read instant, where device leakage alone drops them by 26 mV at most: the bench's load
was larger than the circuit's own.

Cause: a dynamic node held for 2 ns, and a shunt that was added for the operating point but acts
in the transient too.

Fix: each retime latch now drives an inner node r_<out>, and a 1-fin inverter drives the output
from it, so the 48 outputs are static (driven rail to rail at every instant). To keep the words
true, each of the six streams enters through two inverters instead of one (the captures hold the
bits true). 108 transistors more: the deser has 560, the slice 1241. A static retime latch with
clocked feedback (288 transistors more, 740 in the deser) was built first and dropped: a 8.45 ns
cut of this bench took 44 CPU s per simulated ns with it (beside other runs), and the lane's cost
goes with the transistor count (doc/notes/lane-cost.md). `.option rshunt` is gone from
datapath_prbs and from the lane: datapath_prbs starts with `uic` from 0 V, the lane from the
operating point of the slice without its clocked logic, so no operating point of the dynamic
nodes is solved.

Held levels at the read instant (50 ps before each rising clk_word edge, every word after the
two start states; V):

| run | outputs: lowest high / highest low | inner nodes r_*: lowest high / highest low | captures when p closes: lowest high / highest low |
|---|---|---|---|
| tt, no shunt, 20.45 ns | 0.7000 / 0.0000 | 0.739 / -0.006 | 0.686 / -0.007 |
| tt, rshunt 1e8, 8.45 ns | 0.6999 / 0.0000 | 0.601 / -0.007 | 0.559 / -0.002 |
| ss, no shunt | 0.6650 / 0.0000 | 0.699 / -0.006 | 0.654 / -0.008 |
| ff, no shunt | 0.73496 / 0.00002 | 0.743 / 0.028 | 0.681 / 0.035 |

So the shunt no longer changes what is read (the outputs are the same with it and without it);
it would still drain the dynamic nodes that remain (100 mV on the inner nodes, 127 mV on the
captures at tt), which is why it is not kept at any strength. Without it those nodes move by
device leakage only: the captures' highs by 14 mV (tt), 11 mV (ss) and 54 mV (ff, 100 C, where
leakage is highest), each still read by an inverter. The inner nodes go above vdd by up to 39 mV:
the edges of p couple onto them through the clocked inverter.

Every word right at every corner (0 errors in 128 bits each). Figures of these runs are in the
headers of spice/deser.sp and spice/bbpd.sp. Cost: 846 to 865 s for the 20.45 ns at each corner,
beside up to eight other runs on the machine (41 to 42 s per ns; the 452-transistor cell took 31
to 33 s per ns on a quieter host: doc/notes/datapath-deser-cost.md).
