# fd_sw: a flag at the word edge was lost, and a long one was read in two words

What was run: the first fd_sw (one catcher a flag, cleared by a short pulse after each rising
edge of clk_word, a register clocked 15 ps after the edge) under bench flag pulses started at
several times around the clk_word edge, tt and ss (a sweep of the last design review; bench
fd_sw_clear, removed since); then the new fd_sw under `skacq.fdmeas.capture` at tt, ss and ff.

- Failure: an up pulse starting -10 to +2 ps from the clk_word edge at tt (-14 to +26 ps at ss)
  was read in no word, and a 119 ps dn (both of fd_slower's phases in turn) was read in two.
- Cause: the catcher was set by the flag's level. A pulse that rose just before the register's
  clock had not set the catcher in time, and the clear that came next (25 ps at tt, 39 ps at ss)
  wiped it while it was still high; a pulse that outlasted the clear set the catcher again after
  it. One level-set catcher with a clear can't count a pulse once: the clear must happen at some
  time, and a pulse can always straddle it.
- Fix: the decision of which word a pulse belongs to is made once, by a latch: a D-latch on the
  flag takes the word parity p (a toggle on clk_word) while the flag is low and holds it while
  the flag is high, so the whole pulse belongs to one word. Two catchers per flag take turns: A
  collects while p = 1, B while p = 0, each set by the flag (two inverters late, after the
  decision latch has closed) and the latch's output. The register samples the catcher that has
  stopped collecting at the falling edge of clk_word, a nanosecond after the decision, and the
  catcher is cleared from then until p changes again; fd_up and fd_dn change just after each
  falling edge of clk_word, half a word before the logic reads them.
- Result (skacq.fdmeas.capture: bisections of 6 steps, 0.8 ps; a read check at 500 MHz): every
  pulse was read in exactly one word in every test at every corner. A pulse belongs to the word
  that starts at an edge when it starts at least 49.8 ps after it at tt in the words where p
  rises, 46.6 ps where p falls (59.9 and 56.0 ps at ss, 44.4 and 42.7 ps at ff), and to the word
  before when it starts earlier. The shortest pulse still caught: 14.0 ps (up) and 17.3 ps (dn)
  at tt, 17.9 and 21.7 ps at ss, 12.4 and 15.7 ps at ff, against at least 42 ps from the halves.
- Also met: with both capture instances in one deck, the ss run took 17 Newton iterations a
  time point after an operating point found by gmin stepping (87 s against 4 s for each
  instance alone); started with `uic` (every stage is held by fd_en low until 100 ps) it took 3,
  and gave the same boundaries to 0.01 ps at tt. The first decision latch (2-fin pass gates)
  put the boundaries of the two parities 7 ps apart at tt: its PMOS, on the flag itself, closes
  an inverter before its NMOS, so a rising p had less time to pass. A 4-fin PMOS and a 1-fin
  NMOS brought it to 3 ps; p's output NOR with 2-fin series PMOS rose 15 ps later than it fell
  (49.8 against 35.1 ps after clk_word), 4-fin PMOS made it 38.8 ps both ways.
- Cost: 180 transistors in place of 78 (two catchers, a decision latch and a register per flag,
  the parity toggle); about 9 % more devices in the slice.

Later: with junction areas on every device this latch's slow decision lost a pulse at the
boundary, and fd_sw became a request/acknowledge handshake (doc/notes/fd-sw-handshake.md).
