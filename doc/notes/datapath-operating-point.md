# bbpd and deser: the operating point needs a shunt to ground on floating nodes

What was run: an `op` of `bbpd` and of `deser` alone with static clocks (cki = 0, ckib = vdd),
and the `benches/blocks/datapath_prbs.sp` deck, tt.

What failed: "Timestep too small" in the operating point ("trouble with node xb.xa0.n4",
"xd.xt1.n1"), then NaN on every node. `.option gmin=1e-10` and extra gmin/source steps did not help.

Cause: the C2MOS flip-flops of both blocks are dynamic. With a static clock, the middle node of a
stack between two off devices, and the output of the clocked inverter that is off, are held only
by the BSIM-CMG leakage; the Jacobian has next to nothing on those rows.

Fix (in the benches, not in the cells): `.option rshunt=1e9`, one gigaohm from every node to
ground. It leaks 0.7 nA at most from a node; a 0.4 fF dynamic node held for 1 ns moves by under
2 mV. Every deck that instantiates bbpd or deser (the lane too) needs it, or a .nodeset on the
dynamic nodes. No .ic is needed: every state of the flip-flops and of the divider is legal.
