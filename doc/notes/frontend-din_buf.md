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

## The tails sat in triode at ss (0.665 V, 0 C)

Runs: bench din_buf_op (rx_term, bias_gen, the ctle loaded by four samplers and din_buf; the
operating point with the pads balanced and a DC sweep of a differential current into the pads)
and skacq.frontend.pulse_response (the pulse run of `python3 -m skacq.frontend`) with the tail
nodes written, at tt, ss and ff, on commit 8f987da.

- Failure: with lvt pairs of 4 fins and 8-fin tails mirrored at 5 uA a fin, the tails sat at
  Vds 0.147 / 0.096 / 0.209 V (tt / ss / ff) against a Vdsat of 0.115 / 0.116 / 0.125 V: at ss
  in triode, 29.1 uA a tail against 40 uA. In the pulse run the tail node was at 0.088 V at the
  slicer input's zero crossings at ss (0.141 V at tt), and the ctle's compression pulls it lower
  between crossings (0.085 V at tt, 0.034 V at ss).
- Cause: the tail's Vds is the ctle's output common mode (0.442 V at ss) less the pair's Vgs;
  the ss input common mode sits 40 mV under tt, the lvt pair's Vgs does not fall with it, and at
  5 uA a fin the tail's Vdsat is ~0.12 V.
- Fix: pairs in nmos_slvt (4 fins, the same fin count on the ctle), which lifts the tail node,
  and tails at 2.5 uA a fin (16 fins on an 8-fin diode), which lowers their Vdsat to ~0.095 V.
  Tails now at Vds 0.199 / 0.143 / 0.260 V against 0.095 / 0.095 / 0.107 V (39.3 / 34.5 /
  46.1 uA), and at 0.192 / 0.133 / 0.254 V or more at every crossing of the pulse run. The
  timing figures moved little (din delay rising / falling 29.8 / 27.3, 30.2 / 31.4, 34.0 / 22.5
  ps against 29.4 / 28.0, 30.5 / 31.8, 32.2 / 24.4 ps; fd_faster's narrowest lone bit 121.5 /
  120.3 / 120.8 ps against 121.5 / 120.3 / 120.5 ps). At ff din's rise-fall skew grew from 7.8 to
  11.5 ps and the slicer input's main cursor fell from 97.2 to 93.9 mV (the slvt gates' larger
  charge at ff); tt and ss main cursors are unchanged.
- Not run: either change alone. One nmos_lvt fin at ss read a Vdsat of 0.120 V at 5 uA and
  0.097 V at 2.5 uA (a diode-connected device, op), so the tails' density alone would leave them
  at the edge of saturation at ss; an slvt fin's Vgs read 61 mV under lvt's at 5 uA.
