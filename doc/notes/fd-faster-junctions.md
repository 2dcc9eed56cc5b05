# fd_faster: with junction areas the window narrowed and the dead zone doubled

What was run: skacq.fdmeas's window searches of fd_faster (`fd_faster_windows`, as
`python3 -m skacq.fdmeas` runs them) on the working state before 8117fb4, at tt with an end
capacitor of 1.0 fF on dib1 and dqb1, at tt, ss and ff with 1.4 fF, at tt, ss and ff with 1.2 fF
and the up latches' new clears, and at ss 100 C and ff 0 C with 1.2 fF (the corner's header with
its temperature changed, as $SIGNOFF_HEADER); skacq.frontend.pulse_response (the pulse run of
`python3 -m skacq.frontend`) at the same points for the narrowest lone bit that fd_faster takes
(fdf_lone_bit_min); then `python3 -m skacq.fdmeas` at every corner and pairing on 4e9f95e.

- Failure: with every device carrying its junction areas (f14eb4b) the widest window was 105.4 ps
  at tt (21.13 to 126.55 ps after cki's rise), against 112.7 ps before, while the narrowest lone
  bit stayed at 121.3 ps: the dead zone went from 6.99 % to 12.26 % (blk_dead_zone_edge_pct, a
  design review).
- Cause: the window is a half period less the start delay (the arming's release, then a0 or a1)
  plus the end delay (the delayed ckib, less the second edge's latches). The junctions slowed the
  start side (the arming drives 20 fins of latch inputs and their drains) more than the end side:
  the start came 4.9 ps later and the end 2.3 ps earlier at tt.
- Fix: a capacitor on dib1 and dqb1, the middle node of the two-inverter delays that end each
  window. With 1.0 fF the end came 7.0 ps later at tt (112.5 ps wide), with 1.4 fF 9.4 ps later:
  114.8 / 114.6 / 116.0 ps wide at tt / ss / ff, against lone bits of 121.3 / 119.4 / 121.1 ps.
  A capacitor's delay grows at ss (cap_scale 1.15, weaker drive) and shrinks at ff, against the
  gates of the start side, so the windows spread by 1.5 ps over the corners in place of 7 ps.
  With the new clears (below) and 1.2 fF: 114.0 / 113.0 / 116.0 ps, and 112.3 / 116.7 ps at ss
  100 C / ff 0 C, whose lone bits are 119.4 / 121.6 ps: 4.95 ps of margin at ff 0 C. Kept: 1.0 fF,
  113.2 / 111.4 / 115.2 / 109.9 / 115.9 ps at tt / ss / ff / ss 100 C / ff 0 C (4e9f95e), at least
  5.7 ps narrower than the lone bits, dead zones 4.6 to 7.6 %; the table is in spice/fd_faster.sp's
  header.
- Also met: with the end later, the shortest up pulse (a bit that ends at the window's end) fell
  to 31 ps with 1.0 fF at tt (its clear, ckqb rising, had not moved), against 22 ps that fd_sw
  reads. upi is now cleared while cki (delayed, dib1) is high and ckq low, upq while both are
  high: the next cki pulse, a quarter period later than before; up pulses last 106 to 163 ps at
  tt. The clear still ends before any bit of the next window can complete (it spans the first
  quarter period of that window).
- What is left: with the wire loads doubled the start comes 1.4 to 3.5 ps later and the end 2.4 to
  3.1 ps earlier, and the dead zone grows to 10.0 / 11.6 / 7.7 % at tt / ss / ff (4e9f95e). The
  specification's rows hold with single wire loads; the datasheet reports this margin.
