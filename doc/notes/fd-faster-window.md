# fd_faster: the enclosure window came out too narrow

What was run: `benches/blocks/fd_rate_fast.sp` (then 254 bits at 8.8 Gb/s), a directed run with
one bit placed in the cki window, and `benches/blocks/fd_window.sp` (isolated '010' and '101' bits
swept across the cki window, 2 ps steps), all at tt.

- First cut: the window latches were armed (and cleared) by rni = NOR(ckib, rst), 2-fin devices.
  fd_rate_fast gave no up pulse at all; the directed run showed rni crossing mid-rail about 15 ps
  after the cki rising edge, so a bit starting 10 ps into the window was not taken.
- Cause: a bit is taken only after the arming has risen and the "saw 0" / "saw 1" latch has set
  (about 2 gate delays), and only when its second edge has set its latch and the up latch
  (4 gate delays) before the arming falls. Both ends lose gate delays, and the release went
  through a series PMOS pair driving 20 fins of latch inputs.
- Fix, in steps: the arming became an AOI21, rni = NOT(ckib AND dib OR rst), where dib is ckib
  delayed by two inverters with a capacitor on the middle node, so that the window ends on the
  delayed ckib. With 4-fin PMOS and 0.5 fF: window 28 to 136 ps (108 ps, narrower than an 8.8 Gb/s
  bit). With 8-fin PMOS: start 16 ps; end 130 ps with 0.5 fF, 134 ps with 1.0 fF, 136 ps with
  1.2 fF. Kept: 8 fins, 1.2 fF, window 16 to 136 ps, 120 ps wide (20 to 140 ps at ss, 14 to
  134 ps at ff): 6 ps wider than an 8.79 Gb/s bit and 5 ps narrower than an 8 Gb/s bit.
- The width, not the position, sets the rate at which bits fit; the 16 ps shift is harmless at lock,
  where the data edges sit on the ckq edges and one of them is always outside the shifted ckq window.

Later: this window was too wide for the channel's data at ff and was narrowed (no end capacitor,
6-fin arming PMOS: doc/notes/fd-faster-dead-zone.md); fd_window was replaced by the searches of
`skacq.fdmeas.windows`.
