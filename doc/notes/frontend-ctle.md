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

## The trials behind RS, CS and CL, and where the cell's figures come from now

The runs above and below were made with ctle_eye (the front end on the project's channel, the
samplers as dummy gates, 160 bits after 6.5 ns, skacq.eye) and ctle_eye_samplers (the same with
the four real samplers clocked at 4 GHz at a fixed phase), two block benches since removed, at the
corners of that time: tt 0.70 V 25 C as now, ss 0.665 V 100 C and ff 0.735 V 0 C (now ss is 0 C
and ff 100 C). So their ss and ff figures are not those of the present corners. The cell's
first header gave these, and they set the sizes:

- The inner eye came out at 0.64 to 0.69 of the outer swing for every RS, CS and CL tried, so the
  samplers' 400 mVppd ceiling at ss capped the eye near 270 mVppd there.
- Points at ss (eye mVppd / outer swing mVppd): RS 8 kohm, CS 50 fF, no CL: 255 / 382 (tt 194);
  RS 6 kohm, 60 fF, 20 fF: 274 / 402; RS 4 kohm, 80 fF, 20 fF: 309 / 471; the cell (RS 6.8 kohm,
  55 fF, 20 fF): 262.5 / 381. CL of 20 fF a side moved the maximum of the response from 18 GHz
  (no CL, RS 8 kohm, CS 50 fF) to 7.7 GHz (ctle_ac, tt) and let RS come down to 6.8 kohm for
  8 to 13 mV more eye at the same outer swing.
- The cell: 207.0 mVppd / 0.906 UI at tt, 262.5 / 0.914 at ss, 162.4 / 0.925 at ff (ctle_eye),
  224.5 / 0.918 at tt and 263.4 / 0.914 at ss with the real samplers (ctle_eye_samplers); with
  cwire doubled (0.3 fF) 207.0 / 0.905 at tt and 262.3 / 0.914 at ss.
- The same header also gave, naming no run: the pair at gm/ID 15.9 (tt; 12.9 ss, 17.8 ff),
  3.9 uA a fin, gm*RL = 3.4; one nmos_lvt fin at Vds 0.3 V at gm/ID 19 for 2.7 uA and 12.8 for
  5.9 uA (tt); Vdsat 0.11 V for the pair and the tails at tt, 0.14 V for the tails at ss (100 C);
  the pair's cgg 2.8 fF a side.

Since the benches went, the header of spice/ctle.sp takes its figures from ctle_ac (operating
point, response, boost) and from skacq.frontend's pulse response and noise runs (`python3 -m
skacq.frontend --corner C`, at the present corners), and quotes the eye at tt only, from the lane
on commit 9669112. What no run gives now, and the header no longer states: the eye and the outer
swing at the present ss and ff (the header gives the five printed cursors' sum instead: 378
mVppd at ss, under the 400 mVppd ceiling, the tail beyond +3 UI not counted), the eye with cwire
doubled, the pair's gm/ID and the tails' Vdsat (the tails sit at 0.170 V at ss, 0 C, in ctle_ac,
against 0.19 V at the ss of that time).
