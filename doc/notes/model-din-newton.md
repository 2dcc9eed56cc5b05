# model: din's edge search left its bits on a nearly flat waveform

**What was run.** `skacq.link.fd_flag_rates` with the slicer-input pulse that
`skacq.frontend.pulse_response` fitted at tt (one PRBS7 transistor run, UI/32 grid, 24 UI) and
the detector's windows from the cells' headers, at -10.125 % (7.19 Gb/s), 16000 bit slots.

**Failure.** `ValueError: the bits given end before the latest instant` from the front end inside
`din_edges`.

**Cause.** Each din edge is sought by Newton's method from the transition's start plus a lone
step's crossing delay (t_m + tau_x). At 7.19 Gb/s some transitions start from a level that ISI
has left at about -19 mV where the waveform is nearly flat or falls (2307 transitions in 300
words, 72 of them so), so the first step jumped far outside the +-UI/2 bracket; the estimate was
marked lost but kept its position, and the next evaluation asked the front end for an instant
past the bits in the buffer.

**Fix.** A lost estimate is put back at its start and left to the bracketing search (9 points
across +-UI/2, the sign change of the transition's sense nearest the middle, one regula-falsi
step). Test: `test_a_din_edge_where_newton_would_leave_its_bracket_is_found_by_the_bracket`
(a stub front end that refuses instants outside the bracket; the test fails without the fix).
The run then gave, at -10.125 %, 1.31 dn pulses per ns and no up.
