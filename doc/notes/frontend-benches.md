# Front-end benches: two slips in the stimulus, the channel's DC path and its delay

Runs: ctle_ac (tt, ss, ff), ctle_eye (tt, ss, ff), bias_gen_op (tt, ss, ff).

- Reference source resistance. With 100 kohm across the iref source, 3.3 uA of the 20 uA went
  into the resistor (iref sat at 0.325 V), and every mirror came out 14 % low (ctle_ac:
  ib_ctle 34 uA). The benches now give the source 10 Mohm.
- AC-coupling caps charged at the operating point. The first eye deck started its PWL at the
  first bit's level, so the operating point charged the 100 nF caps to 0.8 V differential and the
  pads sat offset for the whole run (time constant 100 nF x 100 ohm = 10 us): the pads swung
  0 to -0.8 V and the CTLE clipped. Both legs now start at the mid level and the PRBS period
  begins at 100 ps (PWL r=100p).
- The project's channel (benches/channel_line.sp) shunts each leg to ground at DC: its
  constant-resistance sections have Zb = R0^2/Za, a resistor of ~4 kohm to ground in each of the
  five sections. Through rx_term's 50 ohm this pulled vcm to ~0 V and the CTLE off (ctle_eye,
  tt: output common mode 0.6995 V, CTLE current 1 uA). A real trace has no DC conductance to
  ground (G = 2 pi f C tan_delta). ctle_eye now puts 100 nF per leg between the channel and the
  pads, which makes the result independent of the channel's DC; the lane's benches will need the
  same, or a channel without the DC shunt.
- The channel's delay is ~4.4 ns (35 UI): the eye window starts at 6.5 ns, and the deck runs
  212 bits for 160 bit centres.
