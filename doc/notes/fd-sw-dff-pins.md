# fd_sw: word registers stuck high

What was run: `benches/blocks/fd_rate_fast.sp`, tt, first cut.

- fd_up and fd_dn sat at vdd for the whole run (11 of 11 words flagged, with no up pulse at all).
- Cause: the four transmission-gate devices of fd_sw_dff were written with their pins in the order
  (input, output, gate) instead of ASAP7's d g s b: the gate was on the data net, so the master and
  slave never opened.
- Fix: NTN1/NTP1 and NTN2/NTP2 rewritten as (output, clock, input, bulk). The next run gave
  fd_dn_words = 11 of 11 with 29 dn pulses and fd_up_words = 0 with no up pulse, and the later
  runs read no word wrongly (up_words_missed = up_words_extra = 0).

Later: fd_sw was redesigned (doc/notes/fd-sw-capture.md); its D-FFs keep the pin order found here.
