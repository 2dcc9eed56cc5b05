# fd_faster at 4 Gb/s: the window is wider than the narrowest lone bit at lock

What was run: `make rate-blocks CORNER=C` at tt, ss and ff on 48ecf07 (skacq.rateblocks:
fd_faster's windows by 10-step bisection under bench clocks of 500, 333 and 250 ps, fdmeas's
window decks; the narrowest lone bit as fd_faster takes it, din's rise to dinb's rise and back,
from the front end's run with the channel's PRBS7 at 4, 6 and 8 Gb/s, frontend.slicer_run and
pulse_response; transistors, schematic, no mismatch).

- Failure: at 4 Gb/s the widest window (237.08 / 234.36 / 238.79 ps at tt / ss / ff) is wider than
  the narrowest lone bit (236.66 / 231.12 / 235.60 ps) by 0.42 / 3.24 / 3.19 ps: dead zone
  -0.17 / -1.29 / -1.28 %, so fd_faster can flag up with the clock at the data's rate, at lock.
  At 6 Gb/s the margin is +7.08 / +6.01 / +2.42 ps (dead zone 4.25 / 3.61 / 1.45 %), at 8 Gb/s
  +8.42 / +10.96 / +5.08 ps (6.73 / 8.76 / 4.06 %). With the window's 1.8 ps rms width jitter and
  the seeds' 1.0 to 2.1 ps spread of the window (the datasheet's detector section, at 8 Gb/s) the
  6 Gb/s margin at ff is under 3 sigma too.
- Why: the window is half the clock period less a fixed deficit (its start 17.8 to 25.8 ps after
  the clock's rise, its end following the fall within 1.3 ps of the law at every corner), so it
  grows by half of every ps the period grows, while the narrowest lone bit at 4 Gb/s falls 13.3 /
  18.9 / 14.4 ps short of its 250 ps UI (at 8 Gb/s 4.2 / 4.1 / 5.8 ps short of 125). The lone bit
  at the lower rate does not carry less ISI; why it is shorter was not looked into (the CTLE's
  peaking, set for 8 Gb/s, acting on a lone bit after a long run is a guess, not a finding). The dead zone in per cent was expected to fall at lower
  rates; it falls through zero.
- Not fixed here. What would: a window whose deficit grows with the period (its end on a delay
  that scales with the clock, not a fixed one), or a CTLE setting for the lower rates. The model,
  with the 8 Gb/s pulse, gives +2.8 / +2.9 / +1.0 % at 4 Gb/s and does not see it
  (doc/notes/model-rate-front-end.md); with a pulse fitted at 4 Gb/s its lone bit comes within
  1.7 / 3.1 / 3.4 ps of the transistors' (238.38 / 234.26 / 238.99 ps).
