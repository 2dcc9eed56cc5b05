# Front end: a spurious operating point put vcm 24 mV low in the pulse-response run

What failed: with junction areas on every device, a sweep of the ctle's RS on the pulse-response
run (skacq.frontend.pulse_response; the link model's eye from the fitted pulse, as
doc/notes/frontend-ctle-junctions.md computes it, with the clocks of
doc/notes/frontend-pulse-phase.md) gave eyes that did not move in one direction: at tt, RS 6.8
kohm read 229.5 mVppd, 6.7 kohm 210.6, 6.4 kohm 214.1, 6.2 kohm 216.6 and 5.6 kohm 224.8; at ff,
6.8 kohm 157.9, 6.7 kohm 159.0, 6.4 kohm 162.0, 6.2 kohm 175.7 and 5.6 kohm 170.6. The ctle's
small-signal response (bench ctle_ac) moved by under 0.5 dB between 6.8 and 6.2 kohm, alike at
both corners.

Why: the runs were in two states. The slicer input's common mode over the fitted window was
485.2 to 485.4 mV at tt and 521.3 mV at ff in the other runs, but 490.5 mV in the tt run at 6.8
kohm and 525.6 mV in the ff run at 6.2 kohm. The same deck at tt with vcm, the pads and the ctle's sources
written out (a copy of pulse_deck with more vectors) showed vcm at 516.21 mV in the first state
and 540.00 mV in the second, where rx_term's divider gives 0.7 V x 27 / 35 = 540.0 mV. In the
first state the operating point (dynamic gmin stepping, in both states) ends with 1.936 uA in each
50 ohm leg of rx_term, flowing into the channel, every node of which sits at 516.006 mV, though the
channel has no DC path (its bench coupling capacitors and the loss sections' R-C arms block it).
An operating point of the same deck with one change each (op of the deck at tt, RS 6.8 kohm):

| change | vcm | current in a leg |
|---|---|---|
| none | 516.10 mV | 1.94 uA |
| `.option sparse` (KLU off) | 516.10 mV | 1.94 uA |
| `.nodeset` of vcm, padp, padn at 540 mV | 540.00 mV | 1.09 pA |
| `.option gmin=1e-15` | 540.00 mV | 1.09 pA |
| 1 Gohm from each channel input to its pad | 540.00 mV | 1.09 pA |

1.09 pA is the ctle's gate current. So the first state is not the circuit's: it is a solution that
gmin stepping leaves in the lines, and a small change anywhere in the deck moves the operating
point in or out of it. It moved the ctle's input common mode by 24 mV, the tails' headroom from
216 to 194 mV at tt, and the model's eye at tt (RS 6.8 kohm) from 209.5 mVppd in the circuit's
state to 229.5 mVppd in the spurious one. The lane's own
operating point showed the same vcm (516.1 mV at tt) in the runs of doc/notes/lane-vcm-level.md,
whose cause this is likely to be; that deck (skacq.lane.start_state) was not changed here.

First fix, not enough: skacq.frontend.vcm_nodeset, a `.nodeset` of vcm and both pads at rx_term's
divider (VCM_SHARE vdd) in every deck of front_end_lines and in the noise deck. It brought the tt
deck to 540.00 mV, but the pulse run at ff 0 C (the kept ctle, `--at temp=0`) then read vcm at
534.86 mV with 3.08 uA a leg, and so did the same operating point with `.nodeset` on all 257 of
its nodes at the circuit's solution (537 mV, with no gmin stepping at all). Further variants,
each an operating point of the tt deck (RS 6.8 kohm) and of the ff 0 C deck, each with small
changes of the netlist beside it (a blank line, a comment, gmin, `noopiter`): 1 Gohm from each
channel input to its pad read the divider in all 10 decks tried; 10 Mohm there 474.6 mV in 1 of
10; 1 Gohm across each coupling capacitor 578.3 mV in 1 of 14; the lines' ic at the pads' level
534.7 mV in 3 of 12; gmin at 1e-13 or 1e-15, or `noopiter`, alone, the divider in some decks and
not in others. One blank line more in the netlist was enough to move a deck in or out of the
spurious state. So ngspice's DC solution of the lines is not to be trusted whatever the start,
and a shunt that happened to work in the decks tried is no proof.

Fix: the pulse run no longer solves the channel at DC. pulse_deck first solves the receiver
alone (rx_term, bias_gen, ctle, samplers, din_buf, clocks; the pads open), which the channel
would not change, since it carries no DC current; channel_start_lines then writes .ic lines for
that state, for every inner node of each leg and its transmitter end at the pads' level and for
the transmitter's side of the coupling capacitors at 0 V, and starts the legs' lines at the pads'
level (host_channel's vicp, vicn), and the transient runs under `uic`. slicer_common_mode takes
the receiver's operating point alone too. The noise deck must solve the channel (a .noise needs
the operating point): it prints vcm there and is run with gmin 1e-12 (as written), 1e-15, 1e-13
and `noopiter` in turn until vcm sits within 2 mV of the divider, else the measurement fails.
pulse_response writes vcm and refuses a run whose vcm lies more than 2 mV from the divider over
the fitted window (check_vcm); a test holds VCM_SHARE to rx_term.sp's RT and RB. With the fix the
pulse run reads vcm 540.00 / 513.00 / 567.00 mV at tt / ss / ff, 567.00 at ff 0 C and 513.00 at
ss 100 C, and the noise deck took its first variant at each (python3 -m skacq.frontend, commit
1f8440d); the ctle's sweep moves in one direction (doc/notes/frontend-ctle-junctions.md). At ff 0
C the model's eye read 198.2 mVppd in the spurious state and 193.0 mVppd in the circuit's.

Not changed here: the lane's own operating point (skacq.lane.start_state) solves the whole slice
with the channel, and the lane's vcm at ff read 534.86 mV in the signoff run of the datasheet, the
figure of the spurious state above; starting the lane the same way (the receiver's operating
point, the channel's nodes at the pads' level) would remove it.
