# logic: noticing a lost lock

What was run: the loop of doc/notes/logic-acquisition.md (model copy with fd_faster's window
ending on ckib, placeholder figures), a lock at 0 ppm and then, at word 1500, a far end that
restarts at -10, -5, -2, -1, -0.5, -0.3, +0.3, +0.5, +1, +2, +5 and +10 % (skacq.loop's "tx"
event), 4500 words each; a lock at +300 ppm with 0.5 UIpp of 5 MHz jitter from word 1500.

Once the phase loop has the code, fd_en is low and the frequency detector is cleared: it can't see
the rate change. Up and dn votes alone say only which side of the eye's centre each edge lies on,
so a loop that slips through the data shows balanced votes, as a held lock does.

## Failures, causes and fixes

- A periodic lock check every 4096 words (an offset on the code that a held phase must answer)
  noticed the -2 % step 3250 words after it, with 1533 bit errors while lock was high. Cause: the
  wait for the next check.
- Vote-sign reversals: the sign of a word's summed votes turned over 0.20 to 0.25 times a word in
  a held lock (the bang-bang loop's own cycle; 0.19 with the 0.5 UIpp jitter) and 0.71 a word when
  slipping 2 % off. A block of 64 words with 32 reversals or more starting a check at once caught
  the steps of 1 % and more within 100 to 300 words, but not +5 %: a word then spans most of a
  rotation and the sign turns over about 0.45 times a word. With 24 (0.375 a word), every step of
  1 % or more was noticed.
- With 24, one block of a held lock (one of 23) reached 27 reversals, and the check, whose offset was
  half the proportional step and whose answer was the sum of the votes, failed: a false loss.
  In a noisier eye (the far end at +10 %) the locked votes are small and random and the sum of
  votes answered weakly too. Fixes: the check sums the sign of each word's votes (the
  proportional path acts on the sign, so a held phase must answer an offset of K_PR with a
  share (1 + K_PR/K_P)/2 of its steps against it, whatever the size of its votes); the integral
  is held during the check, so that the answer does not fade as the integral absorbs the offset;
  K_PR = 1.5 LSB against K_P = 2 LSB; two checks in a row must fail before a held lock is lost;
  no periodic check (it costs jitter tolerance: the offset adds to the slew that 5 MHz jitter
  asks of the proportional path).

## Result

Steps of -5, -2, -1, +1, +2, +5 and +10 %: lock fell 0.6 to 0.9 us after the step and rose again
0.8 to 1.8 us later, held to the end with no error. -10 %: lock fell 0.6 us after the step, and
the new acquisition ended in cal_fail (a rate less than the dead zone above band 0's bottom, see
doc/notes/logic-acquisition.md). -0.5, -0.3, +0.3 and +0.5 %: the loop pulled itself in (the
integral follows the bias that the proportional path gives the votes near lock), lock stayed
high, and 6 to 70 bits were in error while it did. The 23
starting points of the acquisition study still lock with no false lock (worst 2.08 us).

What stays open: a step of under 1 % is not noticed as a loss; the data are wrong for up to about
200 words while the loop pulls in.
