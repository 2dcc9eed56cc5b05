# Model: the 8 Gb/s pulse's steps do not make the slicer input at 6 Gb/s (fixed: a pulse at each rate)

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
- Fix, made: the model bench measures the pulse at each rate of its continuous-rate run and of the
  4 Gb/s jitter search but 8 Gb/s (skacq.blocks.measure with rates, skacq.frontend.rate_pulse), and
  every start at a rate runs on that rate's pulse (skacq.blocks.params_at_rate: the pulse's fields
  dt_s, t0_s, v, dc_v and ui_s replaced, every other figure as measured once); 8 Gb/s keeps its
  pulse. The full run above costs 41 to 54 s a rate, eight rates about 400 CPU s a corner, more than
  the bench's bound leaves (about 140 CPU s over 697), so each rate has a short run of its own
  (frontend.rate_pulse_plan): PRBS5 (x^5 + x^3 + 1, 31 bits, which spans the pulse at every rate of
  the range), the window from the pulse grid's start after the first bit (PR_DELAY_S + PULSE_T0_S:
  no settling beyond the channel's delay; the rows before every cursor sees a bit hold the unsent
  bits at 0, the mid level at which the operating point starts the transmitter), a span of 4 ns (16
  UI at 4 Gb/s, 24 at 6: the 8 Gb/s pulse's 32 UI), 32 rows a phase past the span, a 2 ps output
  step, a largest step of 4 ps (2 ps in the full run) and only slp, sln and vcm saved (`.save`):
  16.1 ns of transient at 4 Gb/s against 40.1, 13.4 at 6 against 29.4.
- The short run against the full one (a scratch study in build/, not committed: the full runs are
  frontend.slicer_run as rateblocks runs it, the short ones frontend.rate_pulse of c841810 (and its deck at a largest step of 4 ps), each with
  the clock phase from the 8 Gb/s pulse and din's delays of a corner's model fitted by an earlier
  model bench and saved to a scratch file; transistors, schematic). "Predicts": the model's slicer
  input from the short run's pulse at the full run's PRBS7 bits against the full run's transistor
  waveform, over its window, time-weighted rms; the lone bit is the model's, as rateblocks takes it:

  | figure | tt 4 | tt 6 | ss 4 | ss 6 | ff 4 |
  |---|---|---|---|---|---|
  | full run's own fit: residual / rms against its run, mV | 2.37 / 2.38 | 2.78 / 2.79 | 4.36 / 4.37 | 5.60 / 5.60 | 1.08 / 1.11 |
  | short run's fit: residual, mV | 2.03 | 2.17 | 3.92 | 4.58 | 0.95 |
  | short run's pulse against the full run: rms / peak, mV | 3.09 / 13.1 | 3.72 / 17.1 | 5.42 / 20.4 | 7.46 / 29.7 | 1.59 / 7.2 |
  | the 8 Gb/s pulse against the full run (above): rms, mV | 5.1 | 19.0 | 9.2 | 28.4 | 2.8 |
  | eye height: transistors / full fit / short fit, mVppd | 229.1 / 235.1 / 237.7 | 240.1 / 241.2 / 246.6 | 323.5 / 333.8 / 341.2 | 331.7 / 337.6 / 346.0 | 180.8 / 182.2 / 182.3 |
  | model's narrowest lone bit: full fit / short fit (less), ps | 238.37 / 239.80 (+1.43) | 161.31 / 161.83 (+0.52) | 234.27 / 235.67 (+1.40) | 159.92 / 160.74 (+0.82) | 238.99 / 240.22 (+1.22) |
  | transistors' lone bit; the 8 Gb/s pulse's model, ps | 236.66; 244.42 | 161.22; 158.59 | 231.12; 242.13 | 157.58; 153.37 | 235.60; 241.54 |
  | CPU of the short run, op and transient, one ngspice alone, largest step 2 ps / 4 ps, s | 21.6 / 13.4 | 18.9 / 12.9 | 21.2 / 17.3 | 18.3 / 11.2 | - / 12.6 |
  | the same with a largest step of 4 ps: rms against the full run, mV; lone bit, ps | 3.09; 239.81 | 3.72; 161.85 | 5.42; 235.64 | 7.45; 160.74 | 1.60; 240.20 |

  The short run's pulse meets the full run within 0.5 to 1.9 mV rms of the full fit's own residual
  (a few mV), not within it, and puts the lone bit 0.5 to 1.4 ps wider than the full fit does, where
  the 8 Gb/s pulse put it 2.6 to 11 ps off; its eye is 0.1 to 8.4 mVppd over the full fit's. The
  short run's largest step is 4 ps (frontend.RATE_PULSE_MAX_STEP): the same figures as 2 ps to
  0.01 mV and 0.03 ps, for two thirds of the CPU or less; it also ran with no retry at ff 0 C and
  ss 100 C at 4 Gb/s (12.7 to 13.4 CPU s) and at tt 7.5 Gb/s (10.7 s); 3 ps gave 16.7 / 15.8 s at tt
  4 / 6 Gb/s, and 6 ps stopped on "Timestep too small" at tt 4 Gb/s (run again at 4 ps, 17.4 s in
  all).
- Attempts of the study (the same waveforms, sub-windows of one short run of 64 rows past the span,
  and fits of the full runs): more rows do not help: 16 / 24 / 32 / 48 / 64 rows a phase past the
  span predict the full run at tt 4 Gb/s within 3.72 / 3.05 / 3.09 / 3.07 / 3.08 mV rms, lone bits
  +1.32 / +1.87 / +1.43 / +1.30 / +1.34 ps (tt 6: 6.15 / 3.88 / 3.72 / 3.81 / 3.72 mV, +2.73 /
  +0.61 / +0.52 / +1.01 / +0.92 ps), so 16 rows are too few and 32 hold. A longer span does not
  help the short run (5, 6, 7 ns: 3.13, 3.50, 3.56 mV rms at tt 4; lone bits +1.06 / +0.73 / +1.02
  ps); on the full run a 4 ns span itself moves the lone bit by +0.8 ps at tt 4 and -0.9 at tt 6
  against the 32-UI span's, so about 1 ps is what the span alone moves. PRBS7 from the first bit
  with 32 rows past the span did worse than PRBS5 (4.23 mV rms at tt 4, 5.69 at tt 6; with 64 rows
  3.06 and 3.39), as 48 to 56 bits of PRBS7 are not a period of it.
- Cost on the bench: the first bench run of the short runs (on c841810, a largest step of 2 ps) took
  17.8 to 21.1 s of one ngspice a rate, about 160 CPU s for the eight at tt, over the 140 CPU s the
  bench's bound leaves; with 4 ps (1f8e8df, `signoff sim signoff/skacq.toml model --corner tt --at
  temp=25 -j 1`, SKACQ_SPICE_JOBS=3) 10.5 to 12.4 s a pulse, about 95 CPU s for the eight, within
  it: bench_cpu_s 663 (blk_cpu_s 489), 1.18 times the bench's 560 CPU s before the continuous-rate
  run; the datasheet's continuous-rate section has the run's lock figures.
- The clock phase of those runs: rate_clock_phase puts cki where PR_CLOCK_PHASE_S puts it at
  8 Gb/s, on the eye centres (20.5 ps at 4 Gb/s, 145.5 ps at 6 Gb/s, at every corner).
- A first run of the check (6-step window searches, on a commit before 26fd2d7) found the window
  law's errors exactly 0 or one bracket (0.78 ps): the searches at every rate run 10 steps since.
