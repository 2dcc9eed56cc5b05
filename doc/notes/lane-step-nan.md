# Lane: a step above 1.5 ps stops on "Timestep too small": a NaN iterate that ngspice never leaves

What was run: the lane deck (skacq.lane.lane_deck) from skacq.lane.start_state at ff (0.735 V,
100 C), band 0 code 210 (the code that the logic trained to at ff in the signoff run on
9a9f275), 2 ns of transient under `uic`, one thread, with other maximum steps and options and
with parts of rx_slice left out; `set ngdebug` in the control block for the NaN messages. The
runs of the tables are from a copy of the project at 8f987da (whose circuits are those of
9a9f275), so that the cells that were being changed on the working tree at the same time did not
enter; the part-slice runs are from the working tree of that hour (din_buf changed), where the
whole deck failed as on the copy.

What failed: with a maximum step of 3 ps the deck stopped 0.695 ns in, just after a falling
edge of ckq; with 5 ps at 32 ps; with no forced step (20 ps, the step left to the truncation
error) at 13.8 ps, and with `method=gear` there at 11.3 ps; each time with "Timestep too small ...
trouble with node iref". `.option trtol=1` at 3 ps stopped at the same instant (it took the same
3 ps steps: the truncation error did not hold them back). The instant moves with any change of
the deck: the same 3 ps deck run to 0.8 ns in place of 2 ns, with ngdebug, stopped at 0.355 ns.
2 ps passed the 2 ns, as did 1.5 ps and 1 ps; the note of the lane's cost records 2 ps failing
at ff 0.39 ns into the phase run on the cells of that time.

Cause: every retry is a NaN, not a slow convergence.
- With `set ngdebug`, ngspice prints "non-convergence, node iref is nan" at the step that stops:
  the Newton iterate is NaN.
- iref is not where it starts. ngspice's convergence test returns on a NaN node without naming
  it, so "trouble with node" is the name left from an earlier, ordinary non-convergence. 100 fF
  added on iref and `.option itl4=100` left the stop at the same instant (13.8 ps, 20 ps step,
  on the working tree of that hour); one sampler alone (below) stops the same way and names its
  clock node.
- Why it never recovers (as ngspice's source reads): in its transient loop a failed Newton cuts
  the step by 8 and tries again from the last iterate (the solution vector is not set back to the
  last accepted point), and its OSDI load evaluates every OSDI device at that vector (no predicted
  start as the built-in devices have). Every ASAP7 transistor is an OSDI BSIM-CMG instance, so
  once an iterate is NaN, every shorter step is evaluated at the NaN again until the step reaches
  its minimum (2.5e-23 s in the log). One NaN iterate ends the run whatever the step; a smaller
  maximum step only makes it rarer (the first iterate of each step starts nearer the solution).
- The whole slice's operating point also ended with NaN on every node
  (doc/notes/lane-operating-point.md); whether it is the same thing was not followed.

Where the first NaN comes from was not found:
- Not a transistor at a wild bias by itself: one nmos_lvt and one pmos_lvt (4 fins, ff) gave
  finite currents at 1500 random terminal voltages each (drain, gate, source and bulk drawn
  within +-3 V, +-30 V and about the operating levels), in DC sweeps of drain and gate to
  +-300 V, and in transients that stepped all four terminals to random levels within +-1.5 V,
  +-10 V and +-100 V every picosecond (no NaN message under ngdebug; the pmos run at +-100 V
  stopped on a source's branch current, not on a NaN).
- It comes with the clocked samplers, as far as these cuts go (60 ps each, 20 ps step, working
  tree): the lane deck without the bbpd, deser and fd stopped at 30 ps, without din_buf as well
  at 27 ps; with the samplers also left out it ran the 60 ps, and with the clk_buf left out (so
  that the samplers do not clock) too. One sampler alone, from its operating point at
  ff (clock through 200 ohm with 15 ps edges, +-40 mV at 0.52 V on its inputs), went NaN at
  0.67 ns with a 20 ps step, 0.28 ns with 5 ps, 31 ps with 3 ps, and ran 3 ns at 2 ps.
  (Its operating point itself passes through NaN iterates before gmin stepping finds it, and
  adding `.option method=gear`, `klu`, `gmin=1e-9`, `rshunt=1e9` or `cshunt` lines all moved its
  20 ps stop to the same 27 ps, so that reduced deck is a witness, not a measure.)

Fix: none in the deck. The lane keeps a 1.5 ps maximum step and runs a deck that still stops
once more at 1 ps (skacq.lane.MAX_STEP, FALLBACK_STEP). A larger step would be wrong anyway:
at 2 ps cki's crossings move by up to 0.83 ps from a 1 ps run within 2 ns (1.5 ps: 0.22 ps),
and the truncation error does not see it (above). What would fix the stop is in ngspice (start
a retry from the last accepted point, or the OSDI devices from a predicted one), not in the
project.
