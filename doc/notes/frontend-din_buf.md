# din_buf: an AC-coupled, self-biased inverter chain had no defined state

First cut: one CML stage (tail 0.1 mA, 2.5 kohm loads), 50 fF into each inverter chain, the
chain's input held at a replica inverter's trip point through 100 kohm. Run: ctle_eye at tt and
din_buf_tran at tt, ss, ff (140 mVppd, 64-bit pattern).

- Failure: at the operating point every inverter sits at its trip point (the coupling cap carries
  no DC), so din = dinb = 0.34 V until the first edge, and after a lone '1' the outputs drifted
  back through the trip over the following zeros: din_buf_tran read a 296 ps '1' (tt) and
  nonsense for the complements.
- Cause: AC coupling keeps only the edges; the level of a run is lost, with nothing (no
  hysteresis) to hold it.
- Fix: DC-coupled. Two mirror-image 5-transistor amplifiers (NMOS pair, PMOS mirror) on the
  CTLE's outputs, each into one inverter. A balanced amplifier's output sits at vdd - Vsg of its
  mirror diode (0.347 V at tt), close to the inverter's trip, so no start-up state exists.
  din_buf_tran then gave 118.6 / 131.4 ps for a lone '1' / '0' at tt with 3/3-fin inverters,
  124.1 / 125.9 ps with PMOS 5 / NMOS 3 (126.4 / 123.6 ss, 122.6 / 127.4 ff).
- Also met: the first amplifier was wired with the output on the inp side, so din came out
  inverted (din_buf_tran: din high in the zeros); swapping the pair's gates fixed it.
