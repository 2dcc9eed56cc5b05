# logic: the link model's fd_faster window does not widen as the clock slows

What was run: `skacq.link.Link(placeholder_params(), Tx('prbs31'), clock_hz=f)` for 150 to 200
words at cki 12, 10, 8, 7, 6, 5, 4, 3, 2 and 1 % slow of 4 GHz, at 0 and at 2 % fast, with
fd_faster windows 120, 110, 105 and 100 ps wide; the up pulses counted (Word.n_up_pulses).

What failed: with the window placed as the model places it (fdf_start_s to fdf_end_s after each
cki rising edge, and the same after ckq), the up rate did not grow as the clock slowed: 0.040 a
word at lock, 0.005 to 0.030 from 12 % slow to 2 fast (120 ps); none at any offset for 110,
105 and 100 ps.

Cause: spice/fd_faster.sp arms its window on ckib falling and ends it on the delayed ckib, that
is on cki's fall: the window is the clock's high half period less a fixed deficit (120 ps at
4 GHz, tt), and widens as the clock slows. That is how the detector measures frequency. Fixed
times after the rising edge keep the width of the 4 GHz measurement at every clock, so in the
model an up flag says only that a lone din bit came out narrower than 120 ps, whatever the
frequency error.

Effect on the logic: the band decision and the frequency loop follow up flags that do not depend
on the frequency. On the model as it is, the starts still locked (the up flags, at a few percent
of the words, set SW and let the frequency lock count), but by chance, not by the detector.

Fix (in the model, not in the logic): the window's end taken from the clock's falling edge,
end = t(ckib rising) + (fdf_end_s - T0/2), T0 the period at which it was measured (and from
ckqb for the ckq window). The acquisition study of doc/notes/logic-acquisition.md ran on a copy
of the model with that change.
