# fd rates: a transistor rate curve costs a hundred times its budget

What was run: the rates deck of `skacq.fdmeas` (front end with its four clk_buf, din_buf, both
halves, fd_sw) at tt, with the clock at one frequency (bench sines), with a PWL clock that steps
its frequency (points every 4 ps and every 25 ps), and with a frequency-modulated sine (SFFM);
the front end alone for the same 21.2 ns.

- Cost: 18.7 CPU s a simulated ns at tt with sine clocks (7.2 ns: 135 s), about 90 s for the front
  end alone over 21.2 ns: the detector's 394 transistors take three quarters. A stepped clock
  made of PWL points cost twice as much at 4 ps and still about twice at 25 ps: every PWL point
  is a breakpoint, and ngspice cuts its step at each. ngspice's SFFM source has no breakpoints:
  SFFM(VO VA FM MDI FC TD PHASEM PHASEC) in that order (the modulating frequency third, the
  carrier fifth; a short test deck showed it), and its carrier phase gives p3 a quarter of the
  instantaneous period behind p1 (0.2495 to 0.2503 of the period over a sweep from the data 10 %
  slow to 10 % fast).
- What a budget of 400 CPU s buys: one sweep of 16 ns after the channel's 5 ns of delay and
  settling, one period of PRBS7, about 2 ns an offset when seven are asked for. The up rate near
  the dead zone is a few hundredths to a tenth of a pulse per ns; a rate to 20 % needs some 25
  pulses, so thousands of ns an offset. So flag_rates gives counts (a few pulses and words a bin,
  printed with their counts), din's lone bits over the whole pattern (the figure that sets the
  dead zone), and the start time and sweep offset of every flag pulse, which the bit-level model
  can be checked against on the same stimulus; the curve itself comes from the model's detector,
  which takes windows() and the front end's din timing.
- Also met: a clock with its frequency offset visits every phase only if its ratio to the data
  is not a small fraction (doc/notes/fd-bench-rates.md); a swept clock does not have the problem.
