# Front-end benches: two slips in the stimulus, the channel's DC path and its delay

Runs: ctle_ac, ctle_eye, ctle_eye_samplers and bias_gen_op at tt, ss and ff (ss then 0.665 V
100 C, ff 0.735 V 0 C; ctle_eye and ctle_eye_samplers have since been removed, and
skacq.frontend runs the front end through the channel).

- Reference source resistance. With 100 kohm across the iref source, 3.3 uA of the 20 uA went
  into the resistor (iref sat at 0.325 V), and every mirror came out 14 % low (ctle_ac:
  ib_ctle 34 uA). The benches now give the source 10 Mohm.
- AC-coupling caps charged at the operating point. The first eye deck started its PWL at the
  first bit's level, so the operating point charged the 100 nF caps to 0.8 V differential and the
  pads sat offset for the whole run (time constant 100 nF x 100 ohm = 10 us): the pads swung
  0 to -0.8 V and the CTLE clipped. Both legs now start at the mid level and the PRBS period
  begins at 100 ps (PWL r=100p).
- An early version of the project's channel (benches/channel_line.sp) shunted each leg to ground
  at DC: its constant-resistance sections had Zb = R0^2/Za, with a resistor of ~4 kohm to ground
  in each of the five sections. Through rx_term's 50 ohm this pulled vcm near 0 V and the CTLE off
  (ctle_eye, tt: output common mode 0.6995 V, CTLE current 1 uA). A real trace has no DC
  conductance to ground (G = 2 pi f C tan_delta). While it lasted, ctle_eye put 100 nF per leg
  between the channel and the pads. The current version's Zb branches are series R-C (no DC
  path: an operating point with 0.5 V on rp and rn draws no current), and ctle_eye connects the
  channel to the pads directly again, with the same eye to 0.1 mV.
- The channel's delay is ~4.4 ns (35 UI): the eye window starts at 6.5 ns, and the deck runs
  212 bits for 160 bit centres.
