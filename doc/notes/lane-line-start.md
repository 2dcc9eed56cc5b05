# Lane: the channel's T lines started at 0 V under uic, and vcm moved through the compared window

What was run: short lane starts of 6 ns at tt (band 1, code 58), ss (band 0, code 189) and ff
(band 1, code 40): `skacq.lane.start_state` (the operating point of the slice without its clocked
logic, no `.option rshunt`), then the lane deck from it under `uic` with the slice's vcm and the
pads written; one thread each. And the lane at tt of the signoff run on commit 929e7c6a9f9f
(its waveforms), for the failure.

What failed: every node of the slice and of the channel's loss sections starts from the
operating point through `.ic`, but the channel's ideal lossless T lines ignore `.ic` under `uic`:
they start with no charge and drain the pads and everything behind them for the line's delay
(4.1 ns), after which vcm recovers through rx_term's 12 ns (its 6.2 kohm divider and 2 pF).
In the lane of 929e7c6a9f9f vcm was 0.525 V at 8 ns and 0.539 V at 27 ns, so it still moved
during the compared window (about 10 to 28 ns at tt). With the lines' initial state given as
0 V (ic=0, 0, 0, 0, the start below without its fix) vcm fell to 31.6 mV between 1 and 4.5 ns at
tt and was back only to 0.510 V at 6 ns.

Fix: host_channel takes the initial state of its T lines (parameters vicp, vicn: both ends of
each leg's lines at that level, no current, which is a leg's DC state since no DC current flows
in it); start_state reads the pads' levels from the same operating point and the lane decks pass
them (`.param ch_vicp ch_vicn`, skacq.lane.line_ic). The parameters act only under `uic`; decks
that start from an operating point are not changed. tests/test_channel.py holds a channel
started this way at 0.54 V within 0.1 mV for 10 ns, and one started without it below 0.4 V.

Result, vcm (V) in the short starts with the fix:

| corner | 0 to 1 ns | 1 to 4.5 ns | 4.5 to 6 ns |
|---|---|---|---|
| tt | 0.54000 to 0.54047 | 0.54000 | 0.54000 |
| ss | 0.51300 to 0.51329 | 0.51300 | 0.51299 to 0.51300 |
| ff | 0.56700 to 0.56778 | 0.56700 | 0.56699 to 0.56701 |

(In the first nanosecond, while the ring starts and the logic leaves 0 V, vcm moves by under
0.8 mV.) The lane prints vcm_mv and vcm_span_mv (peak to peak) over the
compared bits' windows; in the whole lane at tt it printed vcm_mv = 540.00 and vcm_span_mv =
0.009 (over the whole runs, 0 to 27 ns: 0.53999 to 0.54047 V, the top in the first nanosecond). Without `.option rshunt` the operating point of the
logic-free slice converged at all three corners, and the 6 ns transients at the 1.5 ps step ran
through at tt, ss and ff (255, 257 and 287 CPU s).
