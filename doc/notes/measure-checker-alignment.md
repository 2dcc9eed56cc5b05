# measure: the PRBS checker's alignment search

**What was run.** `python3 -m pytest tests/test_checker.py` on the first version of
`skacq/checker.py`.

**Failure.** An error-free stream of 20 words cut from a 600-bit PRBS7 raised "never aligns": the
best alignment had 0 errors, the "next distinct one" 11.

**Cause.** Bits past the end of `sent` are scored as errors, so a PRBS repeat of the true alignment
(127 bits later) that ran 11 bits past the end scored 11 errors, and its padded window compared as
a different stream. The margin rule (second best at least 10 % of the bits compared worse) then
refused the clean stream.

**Fix.** Two windows are the same stream when they agree wherever both lie inside `sent`; repeats
are listed in `CheckResult.equivalent_positions` and never count as the second best. Test:
`test_exact_prbs_cut_at_an_arbitrary_offset_has_no_errors_at_that_position`.

**Consequence for latency.** The earliest repeat is reported as `position`. When the words start more
than one PRBS period into `sent`, that position over-states the latency by 127 UI;
`skacq.measure.causal_position` picks the latest repeat whose first kept word reached the pads before
its edge (test: `test_causal_position_picks_the_prbs_repeat_that_the_lane_can_have`).
