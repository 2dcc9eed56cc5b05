# fd_sw's capture search: finding a hole of hundredths of a ps, and the holes that the bench made

What was run: skacq.fdmeas's capture search on the handshake fd_sw (spice/fd_sw.sp) in the forms
below, at tt, ss, ff, and at ss 100 C and ss with the wire loads doubled (the corner's header
with its temperature or cwire changed, given to `python3 -m skacq.fdmeas` as $SIGNOFF_HEADER);
single fd_sw decks at ss 100 C with pulses of 40, 60, 80 and 250 ps placed around an edge.

- Why a search to 0.005 ps: the hole of the parity-latch fd_sw was about 0.065 ps wide and sat
  where the word of a pulse changes (doc/notes/fd-sw-handshake.md); the old bisection stopped at
  0.8 ps and landed in it by chance. A hole of a decision sits at that change, between the pulses
  read in the word before and those read in the word from the edge, so a search that keeps a
  bracket with one of each and halves it lands inside every hole wider than twice its last step.
  The search reads fd_up and fd_dn themselves and fails on any pulse read in no word or in two,
  on a read high where no pulse can be, and on words that change back and forth over more than
  0.1 ps.
- Found on the way (several fd_sw a round, each with its pulses at another offset, 300 ps words,
  tt, on the working state before 8117fb4): at 0.02 ps spacing the words did change back and
  forth (a pulse read in the word from the edge between two read in the word before, each read
  once): at the balance point ngspice's steps decide which way a slow decision goes. That is no
  hole (each pulse read in one word, either word being right there), so the check allows it
  within 0.1 ps (CAP_MIXED_S) and prints the span (sw_mixed). Three fd_sw a round cost about as
  much a round as they saved in rounds, and more in all; the search puts one a round.
- Failure 1 (250 ps words, 125 ps high, ss, same state): an up pulse 50.0 ps before the edge was
  read in no word. s's master sat between its states for about 30 ps, s rose 70 to 90 ps after
  the edge and the XOR 100 to 140 ps after it, while the bench word's falling edge, which
  registers it, came 125 ps after the edge. The slice gives that decision 1 ns; the short bench
  word made a hole that the slice does not have. Fix: clk_word stays high for 300 ps after each
  tested edge (CAP_HOLD_S; about 200 ps more than the decision takes at ss when it is not slow).
- Failure 2 (8117fb4, ss 100 C and ss with doubled wires): a flag read at mid-rail. At ss 100 C
  ckw rose 27.6 ps after clk_word, s 57 ps, the XOR 100 ps, the register's clock 148 ps and fd_up
  200 ps after it, the read being 50 ps before the next edge, 200 ps after. Fix (642f427): 175 ps
  high, 125 ps low, and the search decks read 60 ps after each edge, where the register still
  holds the word it took at the falling edge before (the read check at 500 MHz reads 50 ps before
  the edge, as the logic does).
- Failure 3 (642f427, ss 100 C): the read check at 500 MHz read a 250 ps dn that started 5 ps
  after the dn boundary found (request falling) in the word before. With 40 ps pulses the request
  register's clock (the flag) fell before its slave had switched, and its output crossed
  mid-rail on time but then fell slowly (0.33 V at the edge, 0.24 V 10 ps later, against 0.16 V
  with a 250 ps pulse): the acknowledge caught a request 5 ps later with long pulses than with
  short ones. Single decks at ss 100 C put a pulse starting 55 to 61 ps before the edge into the
  word before with widths of 60, 80 and 250 ps alike. Fix (4e9f95e): boundary pulses of 80 ps,
  shorter than the halves' shortest flag (99 ps), and 60 ps pulses in the merge searches. The
  shortest pulse that fd_sw reads at all is a separate search (sw_min_width, 20 to 30 ps); a
  pulse between that and about 60 ps is read in one word, with a boundary up to 5 ps earlier.
- Cost: see spice/fd_sw.sp's header (cpu_s of skacq.fdmeas.windows at each corner).
