# Lane: the operating point of the whole slice does not converge

What was run: `op` of the lane deck (transmitter at its mid level, channel, rx_slice, ring kick
on stage 2) at tt, band 1 code 59, each variant in its own folder, one thread:

| variant | result |
|---|---|
| whole slice, `.option rshunt=1e8` | dynamic gmin, true gmin and source stepping fail; transient op: "Timestep too small", NaN on every node (about 8 min) |
| the same, cki/ckq held at 0 V and ckib/ckqb at vdd by `.ic` | the same |
| whole slice, rshunt 1e7; and rshunt 1e7 with the clocks held | the same |
| no bbpd, deser or fd (analog part, samplers, clock path) | converges, 1.8 s |
| analog part + bbpd only | fails in 10 s |
| analog part + deser only | fails, 8 min |
| analog part + fd_faster, fd_slower, fd_sw only | converges, 6 s |

Cause, as far as it was followed: bbpd and deser are C2MOS flip-flops and a divider, and in the
slice their clocks come from clk_buf, whose AC-coupled, self-biased first stage puts cki and ckib
both near 0 V (1.75 mV) at the operating point; the samplers' outputs sit at their metastable
mid level (0.35 V). Each block alone passes with static, complementary clocks and rshunt
(doc/notes/datapath-operating-point.md); in the slice the stepping methods find no path. Holding
the clocks at complementary rails with `.ic` did not help, so the cause is not only the clocks;
it was not followed further.

Fix (in the lane bench, skacq.lane.start_state): the operating point is solved for the slice
without its clocked logic (rx_slice_bias, read from rx_slice.sp with the bbpd, deser and fd
instances dropped), which converges; every net of that solution becomes an `.ic` of the lane
deck, and the lane's transients run with `uic`. The logic starts from 0 V, as at power-on,
and its first clock edges set it; its DC load on the analog part is none (gate loads only), so
the analog nets start where they would settle. A 2 ns run from this start (tt) had the ring at
3.94 GHz after 1 ns and clk_word toggling by 1 ns. The device-internal nodes of BSIM-CMG (drain
and source prime, thermal) are not given: they start at 0 V and settle in the first steps.

Since then: the lane decks carry no `.option rshunt` (doc/notes/datapath-rshunt.md); the
operating point of the slice without its clocked logic converges without it at tt, ss (0 C) and
ff (100 C) (short lane starts, doc/notes/lane-line-start.md), and the channel's T lines take their
state from the same operating point.

Later: with bias_gen drawn for matching the inner nodes' jump no longer settles in the first
steps (its 25600-fin mirror kicks the reference line, about 7 ns to recover), and the lane decks
no longer run under `uic`: the same .ic lines, with the logic's nets at 0 V, hold through the
transient's own operating point (doc/notes/lane-start-held.md).
