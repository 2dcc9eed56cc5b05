# Flow: the post-CTS hold repair stopped on a full-adder cell

What failed: `python3 -m skacq.flow --cores 2` on ed7ea21 (the logic with the dead-input wait, the
exact vote sums and the restart count; 2435 generic cells of synthesis against 1765 before)
stopped in the clock-tree step, in the stock repair_timing that flow/post_cts.tcl calls: 526
endpoints with hold violations at the start, and after 270 iterations

    [ERROR ODB-1200] InsertBufferBeforeLoads: Load pin '_4222_/SN' is not connected to net '_2397_'.

_4222_ was an FAx1_ASAP7_75t_L of the vote count (dn[9] + dn[12], its CON output on net _2397_),
put there by the platform's adder map (ADDER_MAP_FILE, yosys extract_fa and techmap). The same
message, on the same cell's SN pin, is an open fault of OpenROAD's resizer in its hold repair
(an unbuffer move leaves a load pin that a later buffer insertion reads); the new logic holds a
32-word register of the word's votes, fed from the count's adders with little logic between, and
the hold repair now buffers inside the count.

Fix: flow/config.mk sets ADDER_MAP_FILE empty, so synthesis leaves the adders to its generic
mapping (no FAx1 cell in the netlist); every other step is the stock flow's. With it,
`python3 -m skacq.flow --cores 2` on ed7ea21 with this change (the logic of ed7ea21): routed with
0 violations; worst setup slack +0.3618 / +0.6081 ns and hold slack +0.03489 / +0.007287 ns at
slow / fast with the 5 % derate (on 6ead29d, with the adder cells and the earlier logic: +0.1149 /
+0.707 and +0.02993 / +0.00987 ns); 3723 cells, 440.1 um2, 46.95 % of the core (1303 CPU s).
