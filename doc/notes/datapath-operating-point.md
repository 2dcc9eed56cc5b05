# bbpd and deser: the operating point needs a shunt to ground on floating nodes

What was run: an `op` of `bbpd` and of `deser` alone with static clocks (cki = 0, ckib = vdd),
and the `benches/blocks/datapath_prbs.sp` deck, at tt and ss.

What failed: "Timestep too small" in the operating point ("trouble with node xb.xa0.n4",
"xd.xt1.n1"), then NaN on every node. `.option gmin=1e-10` and more gmin and source steps did
not help. `.option rshunt=1e9` fixed tt and ff, but the deser still failed at ss.

Cause: the C2MOS flip-flops of both blocks are dynamic. With a static clock, the middle node of a
stack between two off devices, and the output of the clocked inverter that is off, are held only
by the BSIM-CMG leakage; the Jacobian has next to nothing on those rows.

Fix (in the benches, not in the cells): `.option rshunt=1e8`, 100 Mohm from every node to
ground, passes the operating point at tt, ss and ff (op of each block alone at ss; the data-path
bench at each corner). It leaks at most 7 nA from a node; the longest-held dynamic node (a load
flip-flop's slave, 1 ns) of about 0.3 fF moves by about 12 mV. Every deck that instantiates bbpd
or deser (the lane too) needs it, or a .nodeset on the dynamic nodes. No .ic is needed: every
state of the flip-flops and of the divider is legal.

Since then: the shunt drained the deser's held outputs by over 100 mV a word, and it is gone
(doc/notes/datapath-rshunt.md). The deser's outputs are static; the decks start the data path
with `uic` from 0 V (datapath_prbs) or from the operating point of the slice without its clocked
logic (the lane), so no operating point of the dynamic nodes is solved. An op of datapath_prbs
at ss without the shunt, and with rshunt 1e10, still did not converge (gmin and source stepping
failed; stopped after 220 s in the transient operating point).
