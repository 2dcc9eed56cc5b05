# Logic: a held lock dropped at tt after checks started by the vote reversals

What failed: the signoff run on commit d49d6b9 (`.ci/run` on a clean clone) gave lock_time 6.12
us at tt: the warm start at band 0 code 0, 0 ppm, locked at 1.34 us and lost lock at word 1975
with no bit in error and no slip; the row takes a start whose lock does not hold as its whole
run.

Cause: in LOCK the logic starts a lock check when the votes' sign turns over T_REV = 24 times in
a block of 64 words. With the present sampler (less noise at the slicer, 1.88 against 2.45 mV
rms at tt) the held loop on the model turned over 0.22 to 0.35 times a word (14 to 22 a block),
so some blocks reached 24 and started checks, two of which failed in a row and dropped the lock.
With T_CHECK at 8 in place of 12 the lock still fell at the same word; with the reversal
threshold at 28 or 32 no check started and the start held (skacq.loop on that run's parameters).

Fix: T_REV = 28 in 64 words (rtl/cdr_ctrl.sv, rtl/lock_detect.sv), 0.44 a word, between the held
loop's 0.35 and a slipping loop's 0.45 to 0.7. On the parameters of that signoff run all 23
starts then lock and hold at tt, ss and ff (worst 3.23 / 2.89 / 3.62 us). Why the checks failed
in a held lock was not found; the margin between a held loop's reversals and a slipping one's is
now small (0.35 against 0.45 a word).
