# fd_sw: with junction areas a pulse at the word boundary was read in no word

What was run: `python3 -m skacq.fdmeas --corner tt` on 2b761d2 (every device with its junction
areas since f14eb4b; the parity-latch fd_sw of doc/notes/fd-sw-capture.md); then, on the
handshake design of spice/fd_sw.sp (the working state before 8117fb4), single fd_sw decks with
pulses placed around a clk_word edge (bench sources as skacq.fdmeas's capture decks: 20 ps ramps
behind 500 ohm) at tt and ss; then the capture search of skacq.fdmeas (boundary_search,
side_search, read_check) at every corner and pairing.

- Failure: the capture search stopped on a dn pulse that started 63.4 ps after clk_word's edge
  (where the word parity falls) and was read in neither word. A finer sweep (0.005 ps steps, a
  design review) found a window of about 0.065 ps there in which a 40 ps pulse was lost.
- Cause: the decision latch took the word parity p as the pulse rose and held it while the pulse
  was high; the catchers were set by the pulse (two inverters late) AND the latch's output. A
  pulse that rises as p changes leaves the latch between its states, and it resolves with a time
  that grows without bound as the pulse's start nears the balance point. Once it took longer than
  the pulse lasted, neither catcher was set. With junction areas every node is slower and the
  window grew from below what the old search could find to about 0.065 ps. No latch that must
  decide within the pulse can be free of such a window; its width is what can be made small.
- Fix: a request/acknowledge handshake a flag (spice/fd_sw.sp's header). The request rq is a
  register clocked by the flag with D = NOT s, the acknowledge s a register that samples rq at
  each rising edge of clk_word; the word's flag is s XOR so (so: s one edge before), registered
  at the falling edge. The one decision that can be slow, whether s took a toggle of rq at an
  edge, now has a nanosecond (to the falling edge) to resolve, and either way rq and s agree
  after it, so the pulse is read in one word. A pulse that comes while one of its flag waits
  adds nothing (it toggles nothing), which is how several pulses make one flag.
- Also met while sizing it:
  - The registers' clear left q = 1 when it ended with the register's clock high: the master's
    NOR with rst stored a 1 while the slave, transparent, passed it on (fd_up read high in the
    first words at tt). The master's gate is now NAND(m1, rn), rn = fd_en, which clears it to a
    stored 0.
  - up's register clock came through two inverters and dn's through the mask's NAND and an
    inverter: dn's boundary lay 4.5 ps before up's at tt. up's clock now goes through a NAND
    with fd_en too.
  - The master's pass gate opened on ckw (PMOS) and ckbw = NOT ckw (NMOS) closed it 8 ps later, so
    a request that rose had to come 5.5 ps before one that fell. ckbw is now cb0 through an open
    pass gate (it now falls 6 ps before ckw rises at tt, where it fell 8 ps after): the four boundaries
    lie within 1.5 ps at tt on 4e9f95e (spice/fd_sw.sp's header).
- What the handshake costs: 212 transistors (device lines of the flattened netlist) in place of 180; and a pulse that starts after the
  boundary while one of its flag from the word before still waits is read with that one (the
  acknowledge comes back about 58 ps after the edge at tt: sw_merge_end, 95 ps after the
  boundary), where a lone pulse at that time is read in the word from the edge.
- Result (skacq.fdmeas.windows on 4e9f95e at tt, ss, ff, ss 100 C, ff 0 C and with the wire loads
  doubled at tt, ss and ff; spice/fd_sw.sp's header): every pulse of the boundary search (64 a
  run, brackets down to 0.0049 ps) and of the read check at 500 MHz was read in exactly one word.
  The search as it stands came after three failures of the bench itself
  (doc/notes/fd-sw-hole-search.md).
