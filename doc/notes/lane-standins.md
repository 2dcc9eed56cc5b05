# The lane bench, closed first on behavioural stand-ins

Before the transistor blocks existed, the lane bench (`python3 -m skacq.lane`) was run with
behavioural stand-ins of every leaf cell (B sources and XSPICE flip-flops, kept outside the
repository: none is in the product), so that the transmitter, the channel, the word reader, the
PRBS checker, the eye and the latency could be trusted before any transistor was in the loop.
What failed on the way:

- **Transmitter-to-pad delay taken modulo a UI.** The first delay estimate matched each crossing
  to the nearest earlier transmitter transition, which is right only for a delay under one UI;
  the channel delays the pattern by about 4.4 ns (35 UI). Fix: `measure.transition_delay`, which
  resolves the whole UIs by the transition pattern.
- **No clean crossings at the pads.** With 14 dB of loss the eye at the pads is closed, so the
  pad crossings fitted the pattern at no delay (70 % at best). Fix: the pads' delay is the main
  cursor of the pattern (`measure.cursor_delay`, the peak of the correlation of the pad voltage
  with the bits sent); crossings are used only at the slicer input, where the CTLE has opened the eye.
- **Words compared before the data had arrived.** A fixed settling time of 6 ns let the first
  compared words hold the transmitter's idle level (the channel alone takes 4.4 ns); the checker
  then aligned on a PRBS7 repeat 127 bits later and asked for more bits. Fix: the first compared
  word is presented at least 5 ns (a word in the deserialiser, a word of presentation, margin)
  after the first bit reaches the slicer input, from the measured delay.
- **A stand-in fault, not the bench's:** an XSPICE shift register whose first stage drove its own
  input net held every word unknown (0.35 V); the word reader rejected them as unresolved bits,
  as it should.

Result on the stand-ins (tt): 0 errors in 288 bits compared, sampling phase 0.51 UI (0.5 is the
bit centre), latency 32.5 UI. These figures are of the stand-ins only and are not the slice's.
