# measure: the lane's latency, eye and clock figures were taken from the wrong place

What was run: a review of `skacq/lane.py` against the lane of the signoff run on commit
929e7c6a9f9f at tt (its waveforms), recomputing each figure by hand from its definition.

What failed, and the cause of each:
- **latency_ui was 0.5 UI high** (32.48 UI where 31.98 is right at tt). `measure.cursor_delay`
  already gives the delay from a bit's centre at the transmitter to its centre at the pads; the
  lane took half a UI off it and then added the half UI back for the centre, so the centre of
  data0 at the pads came out half a UI early.
- **The eye was taken over the words' read window** (from 2 ns before the first compared word's
  read edge to the last one's), while each compared bit passed the slicer input 2 to 4 ns before
  the edge that reads it (a bit waits in the deserialiser and is presented a word later). Over
  the compared bits' own window the same tt waveforms give 216.2 mV / 0.865 UI, against the
  215.0 / 0.912 that were printed.
- **The eye height classed the bit centres by their sign** at the eye's centre phase, so a bit
  received on the wrong side of the threshold counted in the other class and left the eye open.
- **f_ck_ghz was the trim run's** (its 4 ns phase run), not the clock of the lane runs: 4.00121 GHz
  was measured on cki over the compared window of the tt lane.
- No test went through the code that combines the measurements: each measurement had its own
  known answers, but the arithmetic between them (which delay, which window, which edge) had none.

Fix:
- `data_path_delay` returns the pad delay centre to centre (d_pad_centre), and the lane puts the
  centre of sent bit k at the pads at delay + (k + 1/2) UI + d_pad_centre. The latency runs to the
  rising clk_word edge at which the logic reads the word (50 ps before that edge); the word was
  launched by the edge before it, 2 ns earlier.
- The eye of each segment runs over the compared bits' own window at the slicer input: from
  delay + d_slicer + p UI (p the checker's causal position) for as many UI as bits compared.
  Each window carries the bits sent (`skacq.eye.Window`), and the height classes each centre by
  the bit sent: min(ones) - max(zeros), negative (closed) when a bit lies beyond the other class.
  `run_lane` returns these windows, so that the link model's eye can be taken over the same bits.
- f_ck_ghz is measured on cki in the lane runs over the compared bits' window
  (`measure.frequency_hz`); the trim's figure is printed apart as f_trim_ghz.
- `lane.lane_figures` is the one function that combines the measurements of the lane runs;
  tests/test_lane.py runs it on synthetic lane waveforms with known answers (latency 31.98 UI,
  cki at 4.00121 GHz, a 200 mV eye, a known supply current), with small bits planted after the
  compared ones (must not count), a one planted below the threshold (must close the labelled
  eye), two segments in both orders (the worst latency and vcm span), and missing or garbled
  waveforms (must fail). Each fault above, put back in the code, fails one of these tests.

Result: the lane at tt after the fix (on commit 9669112, `SIGNOFF_CORNER=tt python3 -m
skacq.lane`, 288 bits over two runs of 214 bits) prints latency_ui = 31.90, eye 204.9 mV /
0.905 UI over the compared bits' windows (4.99 to 22.99 ns; the words' read window was 7.07 to
25.08 ns, over which the old definition gives 204.7 mV / 0.908 UI on the same waveforms), and
f_ck_ghz = 3.99720 against the trim run's 3.99760 (f_trim_ghz). No bit lay beyond the other
class there, so the labelled and the signed heights agree in this run (204.9 mV both).
