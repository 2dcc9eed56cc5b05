# measure: a lane whose words never align stopped the bench with no figure

**What was run.** A scratch run of the lane bench at ff with the transmitter 0.45 UI late of the
bench's alignment (the sampling phase at 0.973 UI of the bit at the slicer input).

**Failure.** skacq.checker raised CheckError, 'stream never aligns: best alignment (position 6) has
33 errors in 144 bits', the lane bench caught it as a run that can't be read, and printed no
figure: its PRBS rows failed as not measured, where a lane that samples at a wrong phase is a lane
that fails, with a count.

**Cause.** The checker had one rule for a stream that never aligns (more than 10 % of the bits
wrong at the best alignment, or a best too close to the next): an error, whether the words were
garbled or merely wrong.

**Fix.** `check(..., count_unaligned=True)`, which the lane uses: a stream over 10 % wrong at its
best alignment is returned counted (`aligned` False, `why` the rule and its counts; the best taken
among the positions wholly inside the bits sent), and the lane prints bit_errors and bits_compared
from the best alignments with a line on stderr for each such segment, and no eye, latency, energy
or agreement (they are taken where the compared bits lie, which such words do not tell). Garbled
or missing words, fewer than two words, a sent too short, and a best within 10 % that is too close
to the next (the bits sent can't tell their alignments apart; with PRBS7 a best within the margin
has over 10.5 % wrong, so it can't happen there) still raise. Other callers keep the strict rule.
Tests: tests/test_checker.py (a stream half a UI late: 82 errors in 320 bits at position 40; the
nearer of two alignments in either order; inverted, stuck and random streams; garbled input) and
tests/test_lane.py (stuck outputs, a segment half a UI late in either order, the bench's printing).

**Runs after the fix** (transistors, schematic; skacq.lane.run_lane at ff, band 2 code 66, the
trained code of the lane table, 8 words asked, SKACQ_SPICE_JOBS=1, by a scratch script on the code
of 4e35ca5 that shifts the bench's alignment; not the lane bench, whose training was not run):
- the transmitter 0.45 UI early of the alignment (tx_delay 157.3 ps; the sampling phase, not measured
  when the words do not align, about 0.97 UI by the shift): both segments never align, 'best alignment (position 6) has 13 errors in 80
  bits' and '19 errors in 80 bits', each said on stderr; the lane's figures bit_errors = 32,
  bits_compared = 160, and no eye, latency or energy; 1494 CPU s;
- the transmitter 0.45 UI late (tx_delay 269.8 ps, the sampling phase 0.073 UI): 0 errors in 160
  bits, aligned, eye 184.8 mVppd; 1490 CPU s. The slice samples error-free 0.07 UI into the bit
  and not about 0.03 UI before its end; why the two ends differ was not looked into.
The lane bench itself (with its training) was not rerun at a wrong phase.
