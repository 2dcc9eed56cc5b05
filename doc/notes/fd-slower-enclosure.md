# fd_slower: a data '1' had to outlast a clock pulse by 21 ps

What was run: `benches/blocks/fd_slower_window.sp` (isolated data '1's swept around a cki pulse), tt.

- First cut (one fast inverter for both clock edges, data-side reset NOR with 2-fin PMOS): the
  data had to rise 20 ps before the cki rising edge and fall at least 1 ps after its falling edge:
  a '1' had to last 146 ps to be flagged, longer than a 7.2 Gb/s bit (138.9 ps). Only '11' runs
  could fire dn, at any rate.
- Cause: "cki seen low while din high" (c0) can set only once din has released the data-side
  reset (the NOR's series PMOS) and the latch has flipped (2 gate delays), and it must do so
  before the clock's rise reaches q1 through one inverter.
- Fix: the start side (c0, q1) sees cki through a slower pair (ckib_s with 1.2 fF, cki_s), the
  end side (dn) still through the fast inverter, and the NOR has 4-fin PMOS. With 0.8 fF the data
  had to rise 8 ps before the edge (a '1' of 134 ps flagged), with 1.2 fF 6 ps: a '1' of 132 ps is
  flagged, between an 8 Gb/s bit and a 7.19 Gb/s bit (136 ps at ss, 132 ps at ff). Cost: the
  supply current of fd_slower rose from 20 to 21 uA to 31 to 33 uA (fd_rate_*, tt).
- What stays: dn per ns hardly moves with the rate (1.30 at 7.19 Gb/s, 1.00 to 1.07 at 8 Gb/s,
  1.21 at 8.79 Gb/s: fd_rate_*, tt): near lock the '11' runs dominate, as the paper's Fig. 5 says.

Later: fd_slower_window and the rate decks were replaced by `skacq.fdmeas` (windows and
flag_rates), which measure the same margins by bisection at every corner.
