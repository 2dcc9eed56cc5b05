# lane: vcm sits 24 mV below rx_term's divider in the whole slice's deck

What was run: the lane bench at tt (`signoff sim signoff/skacq.toml lane --corner tt`, commit
4890b7b and after), then its operating-point deck (start_state's op.sp) by hand, with one change
at a time; and an operating point of the channel with rx_term alone, and with rx_term, bias_gen
and ctle, at tt.

- What was seen: in the lane's operating point vcm = 0.5161 V at tt, against 0.5400 V from
  rx_term's divider (8 k over 27 k from 0.7 V); 1.94 uA flows from vcm through each 50 ohm leg
  into the pads, and every node of the channel, up to its bench AC coupling, sits at the pads'
  level (0.51601 V). The lane runs start from that state and hold it: vcm 516.21 mV over the
  compared bits' windows, 0.011 mV peak to peak. The lane's rows are met there (the slicer's
  common mode is the CTLE's output, not vcm), but the CTLE's input common mode is 24 mV low.
- Changes that bring vcm back to 0.5400 V (no current in the legs): the channel cut from the
  pads; the CTLE's inputs moved off the pads onto their own 50 ohm to vcm. Changes that don't:
  the channel's T-line initial conditions removed. The CTLE's input devices draw about 1 pA of
  gate current (igtot of BSIM-CMG). The channel with rx_term, bias_gen and ctle alone: 0.5400 V.
- Cause: not found. The current leaves through the channel (a network with no DC path to ground
  but its lossless lines' reference terminals) only when the whole slice is in the deck, which
  points at the lines' DC solution under gmin stepping (the op also reports a singular matrix at
  a ring node) rather than at a circuit.
- First fix: none. It has no row of its own (no lane row is missed by it); the datasheet listed it under its known limitations.
- Fix (6f8a1f4): the lane's start no longer solves the whole deck's DC. It solves the receiver
  alone with its pads open, starts the channel's lines at the pads' level through their own
  initial condition, and fails when vcm is more than 2 mV off rx_term's divider
  (skacq.frontend.channel_start_lines, doc/notes/frontend-pulse-vcm.md). With it the lane benches
  on b6fa3cf (`signoff sim signoff/skacq.toml lane --corner C`, schematic) read vcm 540.00 /
  513.00 / 567.00 mV over the compared bits at tt / ss / ff, the divider's own levels, with
  0.011 / 0.012 / 0.018 mV peak to peak.
