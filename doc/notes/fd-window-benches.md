# fd benches: the window and capture figures by bisection, and what they cost

What was run: `skacq.fdmeas.windows` at tt, ss and ff (fd_faster's eight window ends,
fd_slower's four enclosure margins, fd_sw's two capture boundaries and two shortest pulses, each
a bisection), with other step sizes, start-ups and slot layouts at tt and ss.

- The old decks swept each end on a 2 ps grid (94 tests for one phase of fd_faster, one deck) and
  printed figures that no row, model input or datasheet table held; they are gone. Each search
  now halves its bracket in each of six runs (0.6 to 0.8 ps at the end), every search of a cell
  in the same run, each test alone in its own cki cycle with din at rest around it. A search
  that never flags, or always does, fails: the threshold is not inside its range.
- Cost per corner at tt (CPU s, one thread a run, two runs side by side): fd_faster 41 to 61
  (six steps), fd_slower 30 (seven), fd_sw 68 to 78 (seven; its read check at 500 MHz about 29); windows() 145 CPU s
  in all, 81 s of wall time. The cost goes with the device count and the number of time points:
  fd_faster's clocks switch in every cycle, so a ns of it cost 0.028 CPU s a transistor, against
  0.015 for fd_sw between its pulses. Seven steps cost 15 % more for half the bracket; the
  ranges were narrowed instead so that six steps reach 0.8 ps.
- Time step: 2 ps at most (1.5 ps in the lane). On the first fd_sw's clear deck at tt, 2 ps
  moved the clear's and the capture's times by under 0.1 ps from 1 ps, 5 ps by up to 1 ps, and
  10 ps stopped with "Timestep too small"; the window searches were not rerun at 1 ps.
- Start: the fd_sw decks start with `uic` (every stage is held cleared by fd_en low for 100 ps);
  with an operating point found by gmin stepping, two fd_sw in one deck took 17 Newton steps a
  time point at ss (87 s, against 8 s with `uic`); the window decks start from their operating
  point.
- Slots: a ckq test and the cki test after it leave 17.5 ps between their edges at the ends of
  the first ranges (20 ps ramps): the ranges were narrowed so that every tested edge stays
  clear, and fd_slower's slots put the ckq test before the cki test.
