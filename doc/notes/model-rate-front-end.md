# Model: the 8 Gb/s pulse's steps do not make the slicer input at 6 Gb/s

What was run: `make rate-blocks CORNER=C` at tt, ss and ff on 48ecf07 (skacq.rateblocks: the
front end's pulse run at 8 Gb/s, skacq.frontend.pulse_response, and the same deck at 6 and 4 Gb/s
with cki at half the rate, frontend.slicer_run: PRBS7 through the channel, one PRBS7 period and one
bit fitted or compared; transistors, schematic, junction areas on every device). The model's slicer
input at each rate is skacq.link.slicer_waveform of the 8 Gb/s pulse at the same bits and rate, the
superposition of the steps s(tau) = sum_j 2 p(tau - j UI) at the transitions (link.FrontEnd).

- Failure: at 6 Gb/s the model's slicer input lies 19.0 / 28.4 / 14.0 mV rms from the transistors'
  at tt / ss / ff (peaks 94 / 124 / 68 mV), and its eye is 13 / 64 / 15 mVppd under theirs (226.9
  against 240.1 at tt, 268.0 against 331.7 at ss, 166.3 against 181.3 at ff). At 4 Gb/s it lies
  5.1 / 9.2 / 2.8 mV rms off (eyes within 2 to 8 mV), but it puts the narrowest lone bit as
  fd_faster takes it 7.8 / 11.0 / 5.9 ps wider than the transistors do (244.4 against 236.7 ps at
  tt), so the model's dead zone at 4 Gb/s is +2.8 / +2.9 / +1.0 % where the transistors' is
  -0.2 / -1.3 / -1.3 % (doc/notes/fd-faster-4g-lone-bit.md). At 8 Gb/s the same comparison gives
  2.9 / 6.1 / 1.4 mV rms, the fit's own residual. The law is exact for a linear front end, so the
  error is the fitted pulse's, not the CTLE's: a pulse fitted to the 6 and 4 Gb/s runs themselves
  (frontend.fit_pulse at that UI) meets them within 2.4 to 5.6 mV rms, its residual.
- Cause: the fit (frontend.fit_pulse) solves each of the pulse's 32 phases of a UI on its own (the
  rows of one phase meet that phase's columns only) with one mean shared by all. PRBS7's bits
  average 1/127, so a phase's area (the sum of its samples, the settled step at that phase) is
  told from the mean by that imbalance alone, and each phase takes its own share of the waveform's
  part that is not linear in the bits (the samplers' kickback, the CTLE's compression). The
  settled step then spreads by 23.4 / 27.1 / 20.0 mV over the phases of a UI (a linear front end's
  is flat). At 8 Gb/s every transition meets the same phases, so the spread cancels; at 4 Gb/s
  (two 8 Gb/s UI a bit) it nearly does; at 6 Gb/s the transitions fall a third of a UI apart in
  phase, each step settles to its own level, and the errors add up over the bits that are still
  summed one by one (FrontEnd sums the bits before the last settled one at that bit's phase, which
  keeps the error from growing without end: summing every step one by one gave 42 mV rms at tt).
- Attempts (scratch analyses of the same decks' waveforms at tt, from a first run of the check, not
  committed code): (1) equal areas,
  each phase's excess taken evenly off its 32 samples: 9.0 mV rms at 6 Gb/s, 5.1 at 4, 2.9 at 8
  (eyes 243.8 / 238.9 / 237.6 against 240.1 / 229.1 / 239.1); (2) the excess taken off the last 8
  UI of each phase: 16.6 / 5.3 / 3.0 mV rms. Neither meets the few mV of the fit's residual.
- Fix, proposed and not made: the model bench measures the pulse at each rate it runs (one slicer
  run and its fit: 42 / 46 / 41 s at 6 Gb/s and 52 / 54 / 53 s at 4 Gb/s of one ngspice, operating
  point and transient, at tt / ss / ff in these runs: about 100 CPU s a corner), and the model takes a rate's own pulse.
  Until then the model bench keeps the 8 Gb/s pulse, and the model's slicer input at another rate
  is an estimate with the errors above.
- The clock phase of those runs: rate_clock_phase puts cki where PR_CLOCK_PHASE_S puts it at
  8 Gb/s, on the eye centres (20.5 ps at 4 Gb/s, 145.5 ps at 6 Gb/s, at every corner).
- A first run of the check (6-step window searches, on a commit before 26fd2d7) found the window
  law's errors exactly 0 or one bracket (0.78 ps): the searches at every rate run 10 steps since.
