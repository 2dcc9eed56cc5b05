# Flow: the word's votes through the phase loop took 3.2 ns at the slow corner

What failed: the first run of cdr_ctrl through the stock asap7 flow (flow/config.mk with the
kit's regular-threshold cells, 2.0 ns on clk_word) found a worst setup slack of -1078 ps at the
floorplan's repair, and OpenSTA on the synthesised netlist with the SS Liberty alone gave
-1258 ps before any wire: 3.2 ns from dn[12] to u_phase.code[5].

Cause: the path was the word's 16 up and 16 dn votes counted by a chain of sixteen adds (a for
loop of `n = n + bit`, which synthesis kept as about 1.0 ns of full adders in series), then the
phase loop's arithmetic in series: i + K_I v, + the sweep's, the fine sweep's and the back-off's
constants one after the other, saturation, + the proportional step, + the sigma-delta's residue,
saturation of the code. The asap7 SS Liberty's full adder takes 50 to 100 ps a stage.

Fix, in three parts:
- The counts as a balanced tree (pairs, fours, eights, the word: rtl/cdr_ctrl.sv, count16).
- The phase loop's arithmetic side by side (rtl/phase_loop.sv): the constants from the controls
  alone, the proportional step and the residue from v's sign and e alone, and y chosen among
  i + kv + c + pe, pe and I_MAX + pe by the integral's saturation, which are the same values as
  saturating first and adding after. Yosys proved the new logic equal to the old, register by
  register (equiv_make, equiv_simple, equiv_induct on both flattened designs: 551 of 551 $equiv
  cells proven); a copy with one constant changed (I_MAX + pe + 1) failed the same proof with 26
  unproven cells. The logic's unit tests pass unchanged.
- Low-threshold cells, with super-low ones for repair_timing's swaps (ASAP7_USE_VT = LVT SLVT).
  On the new netlist, OpenSTA at SS with no wire gave -769 ps with regular cells, -73 ps with low
  and +294 ps with super-low ones.
