# Data path: simulation cost against the lane's budget

What was run: `benches/blocks/datapath_prbs.sp` (four samplers, bbpd, deser; 168 PRBS7 bits,
20.45 ns of transient at a 1 ps maximum step), tt, one thread.

Figures: 405 CPU s for 20.45 ns alone on the machine, 460 CPU s beside another run, so 20 to
22 CPU s per simulated ns (2.5 to 2.8 s a bit) at tt; 513 s (ss) and 515 s (ff) beside another
run. The steps sit at the 1 ps maximum: a 1.7 ns cut of the same bench took 1855 time points,
3.3 iterations each, 86 % of the time in device load. The same cut without the deser costs
3.2 s/ns: the deser's 958 transistors are about 80 % of the 1182 of the data path (sampler
23 x 4, bbpd 132).

What does not meet: the lane is to run about 350 bits in about 350 CPU s (8 s/ns) with every
block; the data path alone is 2.5 times that.

Where more can come from, not done in this first cut:
- load stage as a C2MOS latch plus inverter (6 devices) opened by one narrow pulse a word
  inside the cki low phase, in place of the 10-device load flip-flop: about 190 devices less;
- load latches without the output inverter (dynamic outputs held 2 ns): about 100 less again;
- a larger maximum step in the lane deck where no edge is near (the deck's choice, not the cells').

Since then: the deserialiser was redesigned with 452 transistors (doc/notes/datapath-deser-cost.md).
