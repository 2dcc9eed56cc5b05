# fd_slower: with junction areas the shortest dn pulse came near what fd_sw reads

What was run: skacq.fdmeas's enclosure searches of fd_slower (`fd_slower_enclosure`, as
`python3 -m skacq.fdmeas` runs them) on the working state before 8117fb4, at tt and ss, with the
dn latches' clears and the start side's capacitors (CSI, CSQ) varied; then `python3 -m
skacq.fdmeas` at every corner and pairing on 4e9f95e.

- Failure: with every device carrying its junction areas (f14eb4b) the shortest dn pulse was
  30.0 ps at tt (54.9 ps before), against a shortest dn that fd_sw read of 26.6 ps (a design
  review); the longest from one phase was 65.0 ps.
- Cause: dni is set at cki's fall and was cleared at ckq's fall, 62.5 ps later. A '1' that ends
  near cki's fall (the enclosure's lag margin) sets dni late, as its latch decides between the
  data-side reset and the set; the junctions made that latch slower, and the late set left a
  short pulse before the fixed clear.
- Fix: dni is cleared while cki is high and ckq low, dnq while both are high (AOI21 gates in place
  of the NOR2s): the next pulse of the clock, a quarter period later than before. The shortest dn
  came to 117.2 ps at tt and the longest from one phase to 124.6 ps; a '1' over a cki and the next
  ckq pulse gives 185.6 ps.
- Also moved with the junctions: din had to rise 9.5 ps before the clock's rise (5.6 ps before),
  so that the shortest '1' flagged was 137.5 ps at tt and 139.4 ps at ss, longer than a 7.19 Gb/s
  bit (139 ps). The start side's capacitors (1.2 fF) were raised: 1.8 fF gave a lead of 7.0 ps at
  tt, 2.4 fF 5.1 ps at tt and 5.0 ps at ss (the shortest '1' flagged 132.5 and 133.8 ps). Kept:
  2.4 fF; the shortest '1' flagged is 131.9 to 134.4 ps over the corners and pairings, and the
  shortest dn 109 to 119 ps, 84 to 101 ps above what fd_sw reads (4e9f95e; spice/fd_slower.sp's
  header).
