# Lane: the whole transistor deck costs more than its budget

What was run: the lane deck from its start state (skacq.lane.start_state, `uic`), 1.5 to 2 ns
of transient at tt, one thread, with parts of rx_slice left out, and with other step and solver
settings; runs side by side on the 8-core machine, so each figure is within about 30 %.

| deck (1.5 ns) | CPU s | CPU s per ns |
|---|---|---|
| whole slice, 2 ps maximum step | 44 | 29 |
| without deser | 16.7 | 11 |
| without fd_faster, fd_slower, fd_sw | 36 | 24 |
| without bbpd, deser and the fd (analog part and samplers) | 5.5 | 3.7 |

- Maximum step: 1 ps cost 1.6 times 2 ps (2 ns: 136 s against 82 s), and moved the cki edges by
  under 0.2 ps; 3 ps and 4 ps failed at 24 ps with "Timestep too small" (trouble at iref).
- 2 ps then failed at ff: the phase run stopped 0.39 ns in with "Timestep too small", trouble
  reported at iref, with every clocked block left out in turn, with 100 fF on iref, with
  itl4=100, gmin=1e-10, rshunt 1e9 or none, and with method=gear. 1.5 ps and 1 ps passed. So the
  lane uses 1.5 ps (1.3 times the cost of 2 ps), and a deck that still stops on the step is run
  once more at 1 ps (skacq.lane.run_lane_deck). The cause was not found: the uic start leaves the
  devices' internal nodes at 0 V (vbp read 0.95 V at the first point of a 1 ps run at ff and
  settled by 0.1 ns), and a state taken from a running transient and set back with `.ic` without
  `uic` failed at once (0.19 ps), so a cleaner start was not found either.
- `.option reltol=2e-3` and `method=gear` were no faster; KLU was 10 % faster side by side (not
  taken: within the spread of these runs); `bypass=1` did not help (the BSIM-CMG devices are
  OSDI models).
- Cause: the cost goes with the device count (about 1.9 CPU s per ns per 100 transistors);
  the deserialiser's 958 of the slice's 1639 transistors take about 60 % of it. The lane needs
  about 42 ns (channel delay, start-up, 16 words), so about 21 minutes at tt on one thread,
  against the specification's budget of about 350 bits at a CPU second a bit.
- Fix: the ring search and the front-end run go side by side; the coarse ring sweep runs its six
  points side by side; the lane compares 16 words (256 bits), and the phase run is 4 ns. The
  deserialiser was redesigned with 452 transistors in place of 958 (doc/notes/datapath-deser-cost.md),
  which leaves 1133 in the slice; and the 16 words are split over two lane runs side by side
  (skacq.lane.SEGMENTS), each from the same start state and clock.

Since then: the deser's outputs became static (doc/notes/datapath-rshunt.md: 108 transistors
more, 1241 in the slice) and `.option rshunt` left the lane decks. The whole lane at tt
(`SIGNOFF_CORNER=tt python3 -m skacq.lane`, band 1 code 59, its processes held to two cores with
taskset beside other runs on the machine) cost 4.59 CPU s per simulated bit (two runs of 214 bits),
against 4.61 for 1133 transistors with the shunt in the signoff run on 929e7c6a9f9f: no measurable
change at this spread (about 30 %, above). The bench took 2429 CPU s in all and 1350 s of wall
time. The budget of about one CPU second a bit is still not met (signoff/pending, lane-cpu-budget).
