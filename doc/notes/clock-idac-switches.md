# clock: idac's high-nibble switches dropped up to 50 mV, and its sinks sat near their Vdsat

Runs: bench idac_op (new: idac as in idac_dnl, code 255 and code 0, each switch's drop, Vgs and
threshold, each sink's and cascode's Vds against Vdsat, the off switches' current), idac_dnl and
`SIGNOFF_CORNER=C python3 -m skacq.ring`, at tt, ss and ff, on commit 8f987da with din_buf's
repair (187a361).

- Failure: the bit switches NW4..NW7 were 2 fins each for 1, 2, 4 and 8 units (0.47 to 3.76 uA):
  at code 255 they dropped 7.3, 13.8, 25.2 and 44.3 mV at tt (44.9 mV at ss, 50.2 mV at ff for
  NW7), where the low nibble's one-fin switches drop 1.0 to 7.3 mV. Their Vgs (vdd less sum, 0.35
  to 0.38 V at tt, 0.30 to 0.34 V at ff) is at or under the rvt threshold (0.357 / 0.363 / 0.351
  V): they work in weak inversion, and the drop goes with the current a fin. The cascodes under
  them still had 107 mV or more over their Vdsat (ss), so the sinks did not see it, but the
  smallest DAC step was 0.81 / 0.97 / 0.35 LSB (tt / ss / ff) at code 128.
- The sinks (weak inversion, ~0.47 uA a fin for the units) had their drains 9-20 mV over the
  model's Vdsat at code 255, and ND0, the input diode that every sink copies, 1.9 mV at ff: its
  cascode NC0 is diode-connected at 0.099 V of Vds there (the pin at 0.188 V).
- Fix: switch fins in proportion to their current (NW4..NW7 2, 4, 8, 16 fins: 0.24 uA a fin, as
  NW3): every switch now drops at most 7.3 / 7.3 / 9.1 mV; off, NW7 leaks 4.9 nA at ff against a
  30 nA LSB. The cascodes on ib_dac (NC0, NCB0, NK4..NK7, NCL0) at a quarter of their sinks'
  density (four times the fins, was twice): those sinks' drains rise by ~20 mV to 0.104-0.118 V,
  30-35 mV over Vdsat (ND0 22 mV at ff). idac_dnl: monotonic, smallest step 0.99 / 0.99 / 0.52
  LSB (codes 240, 8, 32), largest 1.00 / 1.15 / 1.06. The ring bench: fmin 3.216 / 3.199 GHz,
  fmax 4.727 / 4.746 GHz, overlap 50.0 / 44.4 % at ss / ff (3.217 / 3.209, 4.728 / 4.757, 49.9 /
  44.3 % before).
- Left: the low nibble's sinks (NU0..NU3, NL3) stay 18-23 mV over Vdsat at tt and ss, 9-12 mV at
  ff. Their cascodes' gates are on gl, and four times the cascode fins would put ~60 more fins of
  gate on gl, lowering the gl pole that the y loop's compensation (CY, the follower's 1.9 uA)
  sits under; not tried. The switches' drop alone (first change, before the cascodes) gave
  smallest steps of 0.97 / 0.99 / 0.50 LSB.
- Not run with the new DAC: the ring at tt, ss 100 C and ff 0 C, the ring table, the lane.
