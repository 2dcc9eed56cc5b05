# Data path: the votes' half-period path to the deserialiser, with junction areas

What failed: with the junction rule on every device, bench datapath_prbs (python3 -m
skacq.datapath --corner C, transistors) on the cells as sized before it (commit 2b761d2) read
the capture setup of d0, upe and dne at 60.2 / 40.1 / 71.8 ps at tt / ss / ff (84 / 72 / 90 ps
without junction areas), and at ss one vote's capture node reached only 0.549 V of 0.665 V when
p closed on it. A vote is launched by the rising cki edge (the bbpd's flip-flops and vote gates)
and must be in its capture node before the falling one (spice/deser.sp): a half-period path. At
ss the bbpd's flip-flops gave their outputs 45 ps after cki's rise, the vote gates 72 ps, and the
deserialiser's two-inverter stream buffers 103 ps (a reading of the same run's waveform): the
buffers, 1 and 1 fin, drove seven capture gates whose junctions now load each stream.

Attempt 1 (commit 909ddb0): the buffers' second inverters of d0 and the four votes, and the d1
flip-flop's slave, at 2 fins. Captures' setup 64.7 / 46.4 / 75.1 ps, the lowest capture high at
ss 0.641 V (same bench, tt / ss / ff). But with every wire load doubled (cwire 0.3 fF) at ss the
votes reached their streams 128 ps after cki's rise, past the window's close: five vote outputs
held 0.13 to 0.57 V at the read instant (up3, up4, up6, up7, up13), a retime latch's inner node
0.344 V, a capture 0.350 V (the bench at ss with the header's cwire doubled, commit 940947f). No
data output was hit; the data words had no error.

Attempt 2 (commit e2f1323): the vote streams' buffers at 2 and 4 fins (the bbpd's vote gates then
drive a 2-fin gate pair). At ss with doubled wires every output is at its rail at the read
instant (highs 0.665 V, lows 0.1 uV), the captures' setup 34.4 ps, the lowest capture high 0.511
V. A copy that also took the bbpd's vote gates from 2 to 3 fins read 33.8 / 39.5 ps on the two
capture paths and a lowest capture high of 0.498 V: no better, so the vote gates stay at 2 fins.
Figures of the kept sizes at tt, ss, ff and ss 100 C: spice/deser.sp's header.

What remains: the votes' path is the data path's tightest (a half period by the deserialiser's
design, where the data's captures have the bits for longer), so it is the first to go with more
wire than the doubled estimate. Not run: the doubled wires at tt and ff, and ff 0 C.
