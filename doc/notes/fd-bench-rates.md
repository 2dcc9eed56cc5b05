# fd benches: exactly 8.8 Gb/s against 4 GHz visits only 11 phases

What was run: `benches/blocks/fd_rate_fast.sp` at 8.8 Gb/s, 254 bits, and an offline count of the
PRBS7 bits that a window of given start and end would enclose.

- With the 120 ps window the transistor run gave no up pulse, and the offline count agreed: 0 bits
  fit [16, 136] ps, while a 125 ps window at [0, 125] ps would have taken 6.
- Cause: 8.8 Gb/s is exactly 11/10 of twice the clock, so the data edges land on only 11 clock
  phases, 22.7 ps apart; whether any of them falls in the 6 ps span where a bit fits is decided by
  the first edge's phase alone. 7.2 Gb/s (9/10) visits 9 phases, 27.8 ps apart.
- Fix: the off-lock benches run at 8.79 and 7.19 Gb/s (about 10 % off, 0.1 % from the exact ratio):
  the edges then walk about 32 ps over 254 bits and visit every phase, as a real frequency error
  does. fd_rate_fast runs 508 bits for statistics (about 0.02 fits per bit are expected).
- Also met: ngspice's `compose NAME values` reads a list with negative numbers such as `-10 -8` as
  subtractions (85 values came back from 94); the window decks store positions offset by +100 ps.

Later: the rate decks were removed; `skacq.fdmeas.flag_rates` sweeps the clock's frequency instead
(doc/notes/fd-rates-cost.md), which visits every phase.
