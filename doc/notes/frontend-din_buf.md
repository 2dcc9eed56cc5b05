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

## The runs behind the sizes, and where the cell's figures come from now

The runs above were of din_buf_tran (din_buf alone on a 64-bit pattern of 140 mVppd behind
760 ohm a leg, 2 fF loads) and ctle_eye, block benches since removed, at the corners of that
time: tt 0.70 V 25 C as now, ss 0.665 V 100 C and ff 0.735 V 0 C (now ss is 0 C and ff 100 C).
The cell's first header gave, from them: the output inverters' ratios at tt, 3/3 fins 118.6 ps
for a lone '1' and 131.4 ps for a lone '0', 4/3 121.9 / 128.1 ps, 5/3 124.1 / 125.9 ps
(din_buf_tran at 0.46 V through 750 ohm); outputs rail to rail (0.700 V / 0.00001 V at tt); a
lone '1' of 124.6 ps at din and 125.4 ps at dinb at tt (126.5 / 123.5 ss, 123.1 / 126.9 ff);
28 / 33 / 26 ps from the input crossing to din at vdd/2 (tt / ss / ff); 69 / 64 / 73 uA of
supply on that pattern; behind the CTLE (ctle_eye, 160 bits) 83 crossings of din, as many as the
CTLE output's, one-bit intervals 120 to 137 ps at tt, 119 to 135 ps at ss, 115 to 138 ps at ff.
It gave also, attributed to ctle_ac (whose prints never held them): tails 2 x 36 uA at tt, their
sources at 0.151 V, and at ss the tails at 0.108 V under a Vdsat of 0.136 V (2 x 30 uA); a
balanced amplifier's output at 0.347 V at tt; pairs at gm/ID 14.4.

Since the benches went, the header of spice/din_buf.sp takes din's timing behind the CTLE from
skacq.frontend's pulse-response run (`python3 -m skacq.frontend --corner C`: delay rising and
falling, the narrowest lone '1' and '0'), its inputs' common mode from ctle_ac and its supply
with the inputs balanced from bias_gen_op, at the present corners. What no run gives now, and
the header no longer states: din's levels, the tails' current and headroom (the ss of that time
had them under Vdsat), the amplifiers' output level at balance, and the supply on a pattern.
At ff (100 C) din rises 7.8 ps later than it falls behind the CTLE (32.2 against 24.4 ps), and
the narrowest lone '1' is 112.9 ps against 130.8 ps for the narrowest lone '0'.
