# deser at 4 Gb/s: the held nodes, hot and leaky; sram and rvt gates on the hold paths

The question: at 4 Gb/s the continuous-rate mode clocks the deserialiser at cki 2 GHz and clk_word
250 MHz, so each of its dynamic nodes is held twice as long as at 8 Gb/s: the capture nodes seven
cki periods (3.5 ns, from the slot-0 window's close to p's), the p latches' nodes r_<out> and
c1_<word>0 from p's fall to its next rise (3.75 ns), the flip-flops' C2MOS nodes half a period
(250 ps). Is any of them near the switching threshold of the gate that reads it, at ff 100 C?

## What was run

- Bench datapath_prbs with a rate argument (`python3 -m skacq.datapath --corner C --rate 4`): the
  same deck with its four clock sources at 2 GHz (same 15 ps edges behind the same 200 ohm and
  bench inverters), the PRBS7 data at 4 Gb/s (bit i centred 213 ps + i UI, as at 8 Gb/s), its
  stop and averaging windows at the same cki periods, and the start-up in cki periods (9 ns).
  At 8 Gb/s the committed deck runs as before: the cell before the change gave the deserialiser
  header's figures of e2f1323 to the printed digit (capture setups 68 / 51 / 77 ps at tt / ss /
  ff). The bench now also prints the worst held levels of the p latches' nodes over each word
  (word_held_*), of the flip-flops' nodes over each half period (ff_*), and the slot-0 capture
  nodes' own setup against the window's close (setup_capture_node_slot0_ps, the gate's delay
  in); its capture list holds every slot-0 capture of the six streams.
- Each reader's DC switching threshold (input = output) from a sweep of a 1-fin inverter and a
  1-fin clocked inverter (enabled): 0.338 / 0.324 / 0.354 V and 0.336 / 0.324 / 0.351 V at tt /
  ss / ff (unity-gain points 0.26 to 0.42 V).
- Off and on currents of a 1-fin device of each flavour (|Vds| = vdd, Vgs 0 and vdd), and an Id-Vg
  sweep of the sram flavour at tt, ss, ff (polarity right, monotonic down to the simulator's pA
  floor).
- A worst-case hold pattern (scratch runs at ff): the same bench with words alternating 1110...0
  and 0001...1 in place of PRBS7, so that each slot-0 data capture (data1 from the d1 flip-flop,
  data2 from d0) holds its bit while its stream carries the opposite level for the whole hold, a
  high in one word and a low in the next, and the r_ nodes of data1 and data2 likewise. With and
  without one device at 4 sigma of the specification's mismatch law on each hold path (1 fin:
  delvtrand 0.1 V, |Vt| 100 mV lower): the NMOS of data2's capture gate, the PMOS of data1's, the
  clock NMOS of r_data2's latch and the clock PMOS of r_data1's, and from the second round on the
  clock PMOS of the word counter's bit-0 slave and of the d1 flip-flop's master.
- The bench at ss with every wire load doubled (cwire 0.3 fF in its header), on the cell before,
  on the trial cells and on the final one; the word clock's delay (`python3 -m skacq.datapath
  --clk-word --corner C`) before and after.

## The rule

A held level must stay at least a quarter of vdd (175 / 166 / 184 mV at tt / ss / ff) from its
reader's threshold at ff 100 C and 4 Gb/s (the leakiest corner, the longest holds), on the
worst-case hold pattern, with the one device of its leak path at 4 sigma. A quarter of vdd: the
bench's own coupling onto the held nodes (up to 45 mV past either rail, from the edges of p and
the windows) is already in the levels, but the kit's cards carry no overlap or fringe
capacitance, so a layout couples more; the supply moves 5 %; the reader has its own threshold
offset (a 1-fin pair). 4 sigma: 192 single 1-fin devices each decide a held level (90 in the 45
capture gates, 102 the clock devices of the 51 p latches); one part in four or five has one of
them beyond 3 sigma, about one part in 165 beyond 4. A leaking device in weak inversion moves
its current by dI/I = dVt / (n kT/q), n about 1.3: at 100 C a 4-sigma device leaks 11 times its
nominal.

## Figures

Held levels, PRBS bench, worst high / worst low (V): captures at the instant p closes on them,
r_ and c1_ nodes over each word, flip-flop nodes over each half period; before (every device lvt,
the cell of 870130d) and after (the data captures' gates and the p latches' clock devices sram,
the vote captures' gates rvt; uncommitted work tree on e035f78). Every word read right (0 errors
in 128 bits) in every run; at the read instant every output within 0.02 mV of its rail.

| nodes | rate | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|---|
| captures | 8 Gb/s | 0.685 / -0.002 | 0.691 / -0.008 | 0.653 / -0.004 | 0.656 / -0.007 | 0.688 / 0.033 | 0.718 / -0.003 |
| captures | 4 Gb/s | 0.682 / 0.000 | 0.690 / -0.007 | 0.653 / -0.003 | 0.658 / -0.006 | 0.668 / 0.061 | 0.712 / 0.004 |
| r_, c1_ | 8 Gb/s | 0.693 / 0.009 | 0.693 / 0.006 | 0.657 / 0.010 | 0.655 / 0.014 | 0.702 / 0.036 | 0.728 / 0.005 |
| r_, c1_ | 4 Gb/s | 0.694 / 0.010 | 0.694 / 0.003 | 0.659 / 0.006 | 0.659 / 0.004 | 0.689 / 0.056 | 0.729 / 0.005 |
| flip-flops | 8 Gb/s | 0.687 / 0.019 | 0.687 / 0.019 | 0.641 / 0.022 | 0.641 / 0.022 | 0.719 / 0.024 | 0.719 / 0.024 |
| flip-flops | 4 Gb/s | 0.688 / 0.019 | 0.688 / 0.019 | 0.654 / 0.017 | 0.654 / 0.017 | 0.718 / 0.024 | 0.718 / 0.024 |

vdd is 0.70 / 0.665 / 0.735 V. The lowest capture high after the change is a vote's (rvt) at
every corner and rate. The flip-flops' worst (the d1 flip-flop's master at tt and ss) is charge
shared within the C2MOS stage, not leakage: the same at both rates and in both cells.

Worst-case hold pattern at ff 100 C (data captures; r_; flip-flops):

| cell | devices | 8 Gb/s | 4 Gb/s |
|---|---|---|---|
| before (lvt) | nominal | not run | 0.658 / 0.091; 0.700 / 0.043; 0.719 / 0.023 |
| before (lvt) | 4 sigma | a capture's low rose to 0.453 V, its high fell to 0.483 V; r_ 0.412 / 0.364; the read of data1 found 0.39 V, unresolved | a capture's high fell to 0.301 V and a low rose to 0.722 V (capture gates at 4 sigma only): data1 and data2 read wrong |
| all rvt hold paths | 4 sigma | not run | 0.650 / 0.221 (the PMOS case 130 mV from the threshold); 0.646 / 0.163; 0.719 / 0.023 |
| after (sram data gates and latch clocks) | 4 sigma | 0.708 / 0.015; 0.728 / 0.025; 0.716 / 0.027 | 0.691 / 0.055; 0.729 / 0.047; 0.718 / 0.055 |

The sram and rvt rows were run on trial cells whose data captures and p latches are those of the
final cell; the rvt row's capture gates are the final cell's vote gates (the vote streams can't
be steered by the data pattern, so the rvt gate was tried on the data captures' nodes).

Currents of a 1-fin device at ff 100 C, vdd across it: off 2.9 / 5.4 nA (n / p) lvt, 0.38 /
0.85 nA rvt, 0.035 / 0.21 nA sram; on 57 / 52 uA lvt, 48 / 44 uA rvt, 37 / 37 uA sram (at ss
32 / 28, 25 / 22, 18 / 18 uA).

At ss with every wire load doubled, 8 Gb/s, lowest capture high at p's close (a vote's, the
vote arriving late in its half-period window), the words' latest change after clk_word:

| cell | lowest capture high | word change |
|---|---|---|
| before (lvt) | 0.511 V | 70.2 to 84.9 ps |
| every capture gate and latch clock sram (the cell of e035f78) | 0.325 V (at the reader's threshold) | 71.9 to 105.5 ps |
| the same, capture gates 2 fins | 0.338 V | 75.0 to 96.7 ps |
| vote gates nmos_rvt with pmos_sram | 0.373 V, an output at 0.48 V at the read | 69.9 to 122.7 ps |
| after (vote gates rvt) | 0.413 V | 83.7 to 99.2 ps |

## Decision

With nominal devices the cell as it was met the rule at 4 Gb/s (0.658 / 0.091 V worst, 260 mV
from the threshold), but one 4-sigma device on a hold path lost the bit, at 4 Gb/s and at 8
Gb/s too: a design failure, not of the continuous-rate mode alone. Cause: a 1-fin lvt device
leaks 3 to 5 nA at ff 100 C with vdd across it, and a capture node (about 0.3 fF) or an r_ node
has nothing else holding it; at 4 sigma that is 30 to 60 nA, a few hundred mV in a 3.5 ns hold.

Fix, no device added: the data captures' gates (both devices) and the p latches' clock devices
(the only off device between the held node and a rail while the data device is on) in the sram
flavour, the kit's lowest-leakage one, 25 to 80 times less leaky than lvt: with the 4-sigma
devices the worst level is 296 mV from its reader's threshold at 4 Gb/s ff (rule: 184 mV).

A second failure, of the first fix (the cell of e035f78, every capture gate sram): it met the
rule everywhere, but the sram gate (55 to 63 % of lvt's on current at ss) was too slow for the
votes' half-period path at ss with every wire load doubled: a vote launched by cki's rise
reaches its stream late in its window, and its capture reached only 0.325 V, at the reader's
threshold (0.511 V with lvt). Two-fin sram gates load each stream with twice the junction and
did no better (0.338 V), nor did an rvt NMOS with an sram PMOS (0.373 V, an output at 0.48 V
at the read). Fix: the vote captures' gates rvt, 6 to 8 times less leaky than lvt and 80 to 85
% of its on current: 0.413 V there, every output at its rail. An rvt vote gate keeps its bit at
4 sigma (130 mV from the threshold) and meets the rule to about 3.5 sigma; a vote is one of the
32 of its word in the loop's sums, not a data bit. The flip-flops stay lvt (0.718 / 0.055 V
with a 4-sigma clock PMOS: a half period is short).

Not a keeper: a static capture (an inverter and a clocked feedback inverter on each of the 45
capture nodes) and a clocked feedback on each of the 51 p latches would have added 474 devices
(85 % of the cell's 560, a third of the 1379-transistor slice, so the lane's 2.2 CPU s a
simulated bit would have gone to about 3), 51 more gates on each of p and pb, and the
keepers' gate and junctions on every capture node, which the late votes could not afford
either. The flavours add no device: 560 transistors; the runs' CPU moved within this machine's
spread (8 Gb/s 477 to 511 CPU s before, 393 to 429 after; 4 Gb/s 846 to 925 before, 632 to
725 after, with other simulations running beside them).

## What it costs in timing

The slower gates: the slot-0 capture nodes' own setup at 8 Gb/s went from 65 / 47 / 75 ps to 63
/ 44 / 74 ps (tt / ss / ff); the streams' setups moved by under 1 ps. The p latches write later:
the words change 49.9 to 54.8 ps after clk_word's rise at tt (42.5 to 52.4 before), 66.2 to 71.6
at ss (55.1 to 67.7), 40.8 to 45.3 at ff (34.9 to 43.5), the same at 4 Gb/s. The retime hold grew
by 4 to 8 ps. clk_word's delay is the same to 0.001 ps: 22.83 / 28.88 / 19.47 ps rising, 23.76 /
31.25 / 19.72 ps falling (tt / ss / ff). At ss with every wire load doubled the words' latest
change moves from 84.9 to 99.2 ps after clk_word.

## Not run

The worst-case pattern at tt and ss (their leakage is 10 to 100 times lower); the 4-sigma latch
devices of the cell before at 4 Gb/s (its capture gates alone already lost the bit); a vote
capture of the final cell with a 4-sigma device in place (the pattern can't steer the votes:
the rvt gate was tried on a data node instead); ss 100 C and ff 0 C after the change; doubled
wires at tt and ff; a seeded mismatch run of the whole cell. The worst-case pattern and the
4-sigma devices are scratch variants of the bench and the cell, not committed options.
