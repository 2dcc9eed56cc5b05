# ctle: where the response peaks, and a first cut that overdrove the samplers

Runs: ctle_ac and ctle_eye at tt, ss and ff; first on a stand-in channel of 14 dB at 4 GHz (an
LC ladder with R || L losses), then on benches/channel_line.sp.

## The maximum of the response sits above 4 GHz
- The output pole is high: the samplers' four 12-fin gates add under 2 fF a side (cgg of a fin
  ~0.04 fF in these models, which have no overlap capacitance), so the first cut's response (RS
  1 kohm, CS 120 fF, RL 750 ohm) kept rising past 4 GHz to a maximum at 13 GHz (ctle_ac, tt).
- Tried on that cut: a load capacitor to pull the maximum down. 15 fF a side put it at 6.5 GHz,
  25 fF lower still; the eye fell from 306 to 276 to 245 mVppd at tt and from 0.71 to 0.68 to
  0.66 UI (ctle_eye, stand-in channel). Not kept then: RS 1.2 kohm, CS 200 fF instead, which gave
  480 mVppd, 0.91 UI at tt and 453 mVppd, 0.88 UI at ss on the project's channel.

## That cut swung 690 to 710 mVppd into samplers made for 40 to 400 mVppd
- ctle_eye's peak-to-peak of v(outp)-v(outn): 689 mVppd at tt, 708 at ss, 591 at ff. The eye was
  large because the stage ran near limiting, not because it equalised better.
- Cause: gain. The inner eye came out at 0.64 to 0.69 of the outer swing for every RS, CS and CL
  tried, so the samplers' 400 mVppd bounds the eye to ~270 mVppd at ss, the corner of most gain.
  More RS alone did not bring the swing down (RS 6 kohm, CS 60 fF: 462 mVppd at ss); fewer pair
  fins did not either (36 fins: 608; 24 fins with RS 6 kohm: 453), since the pair's headroom
  rose with its Vgs.
- Fix: input common mode up from 0.46 to 0.54 V (rx_term 8k/27k: the tails gained headroom, 0.19 V
  at ss against a Vdsat of 0.14 V, where they had been under it), RL 760 ohm, RS 6.8 kohm, CS
  55 fF, and 20 fF per output, which moves the maximum to 7.7 GHz (tt) and lets RS be lower for
  the same swing. Now 325 / 381 / 233 mVppd outer swing and 207 / 263 / 163 mVppd, 0.91 / 0.91 /
  0.93 UI eye at tt / ss / ff (ctle_eye, 160 bits).
- The cost is at ff (163 mVppd, 233 mVppd outer): the corner of least gain swings 1.7 x under the samplers' ceiling.
  A tail current that tracks the load resistor (a bias from a resistor rather than from iref)
  would narrow that spread; not done.
