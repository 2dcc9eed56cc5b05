# Lane: with the three-band ring the transmitter's alignment missed the eye: the phase run's clock had not settled

What was run: the lane bench at tt (`SIGNOFF_CORNER=tt python3 -m skacq.lane --bench lane`) on
commit e67c212, the first with the three-band ring, the re-sized detector and the three-band
logic. Training on the model locked in 1.848 us at band 2 code 104 (4.0031 GHz in the ring table).

What failed: "stream never aligns: best alignment (position 4) has 16 errors in 144 bits". The
phase run (4 ns of the whole lane deck) gave cki at 3.97963 GHz, 0.59 % under the table. Read from
the runs' own waveforms (interpolated rising crossings of vdd/2), cki ran at:

| span | phase run | lane segment 0 |
|---|---|---|
| 1-2 ns | 3.936 GHz | |
| 2-3 ns (4 ns in the lane) | 3.939 GHz | 3.967 GHz (2-4 ns) |
| 3-4 ns | 3.995 GHz | 4.0022 GHz (4-6 ns) |
| 6-26 ns | | 4.0022-4.0025 GHz |

So the slice's clock is right (4.0022 GHz against the table's 4.0031, -0.02 %) once it has settled,
about 4 ns after the uic start, but the phase run measured it from 2.5 ns, where the earlier ring
had settled. The alignment extrapolates the phase run's edges at its frequency to the middle of
the compared window, about 15 ns later: 0.56 % of 15 ns is 84 ps, two thirds of a UI, and the
samples sat near the data's edges.

Why the new ring settles later: it starts as the lane starts it, stage 2 kicked alone under uic,
and clk_buf's AC coupling (5 fF, 150 kohm self-bias) charges to the unbalanced level of the first
cycles; the three-band ring's stage 1 swings 0.26 V at tt where the old one swung 0.24 V, around a
lower mid level (spice/ring_stage.sp), so the offset that the coupling has to shed is larger.

Fix: the phase run lasts 6.5 ns and its edges count from 4.5 ns (skacq.lane.PHASE_STOP,
PHASE_SETTLE), and its frequency is taken only once it has settled: the first and the second half
of its edges must agree within 0.02 % (skacq.lane.settled_frequency), else the lane stops with the
two figures, rather than aligning on a clock that is still moving. The phase run costs about 60 %
more (one 6.5 ns run in place of 4 ns, about 100 CPU s at tt).

## Then: at ss 100 C the clock had not settled by 6.5 ns

What failed: the lane bench at ss 100 C (`signoff sim signoff/skacq.toml lane --corner ss --at
temp=100` on 4cbdd1a, band 2 code 82) stopped in its phase run: "the clock has not settled:
3.99997 GHz then 4.00112 GHz (+0.029 %)" over the edges from 4.5 to 6.5 ns, against the 0.02 %
that settled_frequency allows. tt, ss and ff settle within it in the same run.

Why: the hot slow corner's bias and ring settle more slowly from the uic start; the check did its
job (the alignment would have extrapolated a clock still moving).

Fix: a phase run whose clock has not settled runs once more, 4 ns longer, counted from 8.5 ns
(skacq.lane.phase_edges; PHASE_LONGER_S), at the cost of one more phase run at such a point
only; the settled corners are run as before.
