# clock: static gates inside idac stopped ngspice's operating point on some seeds

What was run: scratch decks of idac_dnl's circuit (bias_gen from the bench reference, idac, one
16-fin tail at 0.22 V) with seeded copies of idac and bias_gen (delvtrand by the specification's
law, drawn as the sampler bench draws it), one `op` a code with `alter` between codes, reltol 1e-5;
candidates of the redrawn DAC on the working tree descended from 34104e8 (not committed).

- Failure 1, a floating stack node: a row-and-column predecode (OR, AND and a buffer for each of
  the pairs code7..6 and code5..4: NOR2 or NAND2 and an inverter, 32 transistors) stopped at ss
  (0 C) at every seed: "trouble with node ho", the node between the NOR's two series PMOS, which
  floats between two off devices when both inputs are 1 (the gates alone, 16 codes: failed at ss,
  converged at tt). At 0 C the off devices' leakage is too small to set it, and the OSDI devices
  add no gmin of their own.
- Failure 2, flipping gates: with a device tying each stack node to its gate's output while its
  upper device is off (36 transistors), every node was defined, but the ops still ended on a NaN
  Newton iterate: the gates alone (20 seeds, 16 codes each) failed in 11 of 60 decks; four plain
  inverters (1 and 2 fins) failed in 2 of 30 decks at ss, four inverter pairs in 5 of 30; the whole
  DAC with that predecode failed 3 of 180 first ops (tt, ss, ff, codes 0 and 191, 30 seeds) and 4 of
  21 seeds at tt somewhere in the 46 codes of a sweep. The failing op changes with any change of
  the deck (a seed, a size, an option: reltol 1e-4 or vntol 1e-6 converged where 1e-5 did not). A
  gate whose output must flip from one op to the next is the case that fails: a saturated device
  with little gds carries the node, and a Newton step from the last point (OSDI devices have no
  voltage limiting) lands far outside the rails.
- The same sweeps with the predecode's outputs driven by sources in place of the gates: 0 of 270
  ops failed.
- Fix: no gates in idac. The units are steered by switch networks gated by the code bits themselves
  (an NMOS network to vbn, its dual PMOS network to the dump), and every inner node of both networks
  is a unit's drain, which its own PMOS holds: 0 of 360 first ops failed (tt, ss, ff, 30 seeds, codes
  0, 127, 128, 255), and every seeded sweep of the final cells converged.
- What it cost: the code pins drive switch gates directly (code7 about 0.29 pF at code 255, tt,
  bench idac_op), and unit 15 sits behind four switches in series (code4..code7).
