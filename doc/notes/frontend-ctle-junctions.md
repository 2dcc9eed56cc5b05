# ctle: re-sized for junction areas (RS 6.8 to 4.8 kohm, CS 55 to 58 fF)

What failed: with the junction rule on every device (spice/junction.spice), the ctle as sized
without it left the smallest slicer-input eye, at ff, at 157.9 mVppd on the link model, 12.8 %
over the specification's 140 mVppd (the rows eye_height_corners and eye_height), where the eye
at the other corners has room to spare (tt 209.5, ss 290.4 mVppd). The pulse response's
post-cursors had all turned negative (ff: -8.8, -2.7 mV at +1 and +2 UI; tt: -11.7, -7.6 mV): the
stage now over-equalises. The drains and sources of the 72-fin pair and 60-fin tails add about
2.9 and 5.4 fF a side at zero bias, which moved the zero and the poles, and the samplers' heavier
nodes changed their kickback.

How it was judged: the link model's eye from the pulse response, as the lane bench fits the model
(skacq.frontend.pulse_response's fit into skacq.link.slicer_waveform over 254 bits of PRBS7,
measured by skacq.eye at the eye centre of the crossings), with the pulse-response run's fixes of
doc/notes/frontend-pulse-vcm.md (the operating point at rx_term's divider) and
doc/notes/frontend-pulse-phase.md (cki on the eye centres). The transistor waveform's own eye over
the same run's 128 UI agreed with the model's within 2.5 % in every run below. Outer swing: the
five cursors' 2 x (|p-1| + p0 + |p1| + |p2| + |p3|) at ss, the corner of most gain, against the
samplers' 400 mVppd design ceiling (spice/ctle.sp's header). Each run: the pulse-response
measurement on a copy of the cells with the one change, at the corner (transistors, schematic,
commit 2b761d2 with the fixes above). Model eye height, mVppd:

| attempt | RS / CS / CL, rx_term's vcm | tt | ss | ff | ss outer swing | note |
|---|---|---|---|---|---|---|
| as built | 6.8 k / 55 f / 18 f, 0.771 vdd | 209.5 | 290.4 | 157.9 | 373.5 | |
| 1: less degeneration | 6.2 k | 216.6 | 296.0 | 164.0 | 368.4 | |
| | 5.6 k | 224.8 | 302.6 | 170.6 | 370.2 | |
| | 5.0 k | 234.3 | 310.7 | 177.1 | 365.6 | |
| | 4.4 k | 244.6 | 314.1 | 173.3 | 371.5 | ff post-cursors turn positive |
| | 3.8 k | 248.7 | 310.0 | 161.3 | 381.0 | ff under-equalised: +7.5 mV at +1 UI |
| 2: a lower input common mode | 6.8 k, vcm 0.750 vdd | 221.6 | 309.5 | 163.7 | 371.7 | |
| | 6.8 k, vcm 0.729 vdd | 235.0 | 317.8 | 169.6 | 380.6 | tails leave saturation: ctle current 0.494 mA at ss against 0.509 (ctle_ac) |
| 3: the zero and the pole at RS 5.0 k | CL 16 f | 235.5 | | 178.6 | | |
| | CL 20 f | 232.7 | | 175.1 | | |
| | CS 48 f | 228.5 | | 157.5 | | |
| | CS 62 f | 237.8 | 318.1 | 181.6 | 399.6 | at the ceiling |
| | CS 70 f | 241.6 | 321.6 | 184.7 | 438.1 | over the ceiling |
| | RS 4.6 k, CS 62 f | | 324.3 | 186.7 | 393.7 | |
| kept | RS 4.8 k, CS 58 f, CL 18 f | 239.5 | 316.9 | 181.9 | 377.3 | ff 0 C 198.2 (from a spurious operating point; 193.0 from the circuit's own: frontend-pulse-vcm.md), ss 100 C 285.5 |

- Attempt 2 works through the tails: a lower vcm puts them nearer their triode edge, where their
  output resistance falls, the degeneration falls with it and so does the boost; the same move
  as attempt 1, but set by the tails' headroom, which moves with process and temperature. Not
  taken; rx_term's divider stays at 27 k / 35 k.
- The kept sizes put the zero at 1 / (2 pi RS CS) = 0.57 GHz (0.43 GHz before), 22 % more margin
  at ff than as built, and leave 23 mVppd under the ceiling at ss. CL stays at 18 fF (16 and 20 fF
  moved ff by +1.5 and -2 mVppd).
- What it costs: the narrowest lone bit at din as fd_faster takes it fell at ff, 120.77 to 118.87
  ps (tt 120.86 to 121.23, ss 119.59 to 120.62 ps, same runs): the frequency detector's window is
  set against it (doc/notes/fd-faster-dead-zone.md).
