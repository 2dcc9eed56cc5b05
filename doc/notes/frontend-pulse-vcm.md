# Front end: a spurious operating point put vcm 24 mV low in the pulse-response run

What failed: with junction areas on every device, a sweep of the ctle's RS on the pulse-response
run (skacq.frontend.pulse_response; the link model's eye from the fitted pulse, as
doc/notes/frontend-ctle-junctions.md computes it) gave eyes that did not move in one direction:
at tt, RS 6.8 kohm read 232.8 mVppd, 6.7 kohm 210.6 and 6.2 kohm 219.7; at ff, 6.8 kohm 159.3,
6.4 kohm 162.0, 6.2 kohm 177.7 and 5.6 kohm 172.7. The ctle's small-signal response (bench
ctle_ac) moved by under 0.5 dB over the same steps, alike at both corners.

Why: the runs were in two states. The slicer input's common mode over the fitted window was
485.3 mV at tt and 521.3 mV at ff in most runs, but 490.5 mV in the tt run at 6.8 kohm and 525.6
mV in the ff run at 6.2 kohm. The same deck at tt with vcm, the pads and the ctle's sources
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
216 to 194 mV at tt, and the model's eye at tt from about 211 to 230 mVppd. The lane's own
operating point showed the same vcm (516.1 mV at tt) in the runs of doc/notes/lane-vcm-level.md,
whose cause this is likely to be; that deck (skacq.lane.start_state) was not changed here.

Fix: skacq.frontend.vcm_nodeset puts a `.nodeset` of vcm and both pads at rx_term's divider
(VCM_SHARE vdd) in every deck of front_end_lines and in the front end's noise deck. A nodeset only
starts Newton's iterations there; the solution is still the circuit's. pulse_response now writes
vcm and refuses a run whose vcm lies more than 2 mV from the divider over the fitted window
(check_vcm), so a spurious state fails the measurement instead of moving the model; a test holds
VCM_SHARE to rx_term.sp's RT and RB. With the fix the same sweep moves in one direction (the note
on the ctle's re-size).
