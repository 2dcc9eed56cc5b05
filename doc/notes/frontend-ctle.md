# ctle: the maximum of the response sits above 4 GHz

Runs: ctle_ac and ctle_eye at tt and ss (first cut RS 1 kohm, CS 120 fF, RL 750 ohm; stand-in
channel of 14 dB at 4 GHz).

- The output pole is high: the samplers' four 12-fin gates add under 2 fF a side (cgg of a fin
  ~0.04 fF in these models, which have no overlap capacitance), so the stage's response keeps
  rising past 4 GHz to a maximum at 13 GHz (ctle_ac, tt).
- Tried: a load capacitor to pull the maximum down to 4-6 GHz. 15 fF a side put it at 6.5 GHz,
  25 fF lower still; the eye fell from 306 to 276 to 245 mVppd at tt and from 0.71 to 0.68 to
  0.66 UI (ctle_eye, stand-in channel). Not kept.
- Kept: a lower zero and more degeneration instead (RS 1.2 kohm, CS 200 fF): the boost from DC to
  4 GHz rose to 8.2 dB at tt and the eye to 448 mVppd, 0.86 UI (stand-in), and on the project's
  channel to 480 mVppd, 0.91 UI at tt and 453 mVppd, 0.88 UI at ss (160 bits). The maximum is now
  at 9.5 GHz (tt), 7.9 GHz (ss).
- RL went from 750 to 800 ohm because the ff output common mode read 0.551 V (ctle_eye), above
  the samplers' 0.55 V; now 0.537 V at ff, 0.450 V at ss.
