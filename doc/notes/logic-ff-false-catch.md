# The phase loop's gains halved: at ff one start of thirty never locked

What failed: the model bench at ff with the three-band ring (block measurements at ff on commit
e67c212, the logic as on ebcd84d) locked 29 of 30 starts: cold_s0_+0ppm never raised lock
(unlocked_starts 1), and warm_b0_c128_+0ppm took 5.196 us (lock_time 4 us missed). tt and ss
locked every start (worst 3.717 and 2.230 us).

Why (read from the failing start's trace, word by word): the frequency loop handed over with
the clock 6.5 % slow; the coarse sweep then passed the data rate twice without a catch and
topped band 2 (two cold restarts). Its proportional step, K_P,sweep = 4 LSB, is about 0.9 % of
the clock at ff's code step (about 0.2 % a code near 4 GHz, the largest of the corners), and
with the two words from a vote to its effect on the clock the code swung by 8 LSB from word to
word: a limit cycle of about +-0.3 UI, in which the votes never stayed against the sweep for
the catch's 8-word average. On the third pass the loop, slipping with the clock 1.3 to 2.5 %
slow, had the slips' half-period (about 1.8 words) near the loop's latency, so its proportional
steps came late and its votes averaged against the sweep: a catch by chance. Every lock check
after it failed, and the warm restart that follows failed checks started the frequency loop
inside the detector's dead zone (3.15 % at ff), where no flag comes: the frequency lock fired
at once and the sweep came back to the same false catch, for the rest of the run.

The fix: every gain of the phase loop halved (K_P 1 LSB, K_P,sweep 2 LSB, K_PR 0.75 LSB, K_I
1/64 LSB a vote, K_S 1/4 LSB and K_S,fine 1/16 LSB a word, K_B 2 LSB, FINE_MAX 12 LSB,
M_LOST 12 LSB), so that the sweep's steps, its rate and the integral's answer to the votes keep
their ratios, and the limit cycle is half as wide.

Runs (skacq.acquire.lock_runs and skacq.acquire.jtol on the link model, cdr_ctrl in Icarus
built with the parameters below as overrides; the block measurements of the model bench at each
corner on e67c212; every start of skacq.acquire.default_starts, 30 a corner):

| attempt | gains | tt | ss | ff |
|---|---|---|---|---|
| as was | K_P 2, K_P,sweep 4, K_S 1/2 LSB ... | 30 lock, 3.717 us | 30 lock, 2.230 us | 29 lock, 5.196 us |
| 1 | only K_P,sweep and K_B halved | 7 unlocked, 5.436 us, jtol 0 | 9 unlocked, jtol 0 | 4 unlocked, 4.631 us |
| 2 | all halved but K_S (1/2 LSB) | 7 unlocked, 4.583 us | 15 unlocked, 4.545 us | 7 unlocked, 5.529 us |
| 3 | all halved, K_S 3/8 LSB | 2 unlocked, 5.811 us | 2 unlocked, 5.664 us | 1 unlocked, 5.149 us |
| taken | all halved (K_S 1/4 LSB) | 30 lock, 2.694 us, jtol 1.5 UIpp | 30 lock, 3.245 us, jtol 2.0 | 30 lock, 3.817 us, jtol 2.0 |

The first hand-over's error over the starts in the taken runs (skacq.acquire.handover_range):
the clock 5.1 to 16.3 % slow of the data rate at tt, 7.3 to 16.1 % at ss and 2.7 to 16.5 % at ff
(the same in every attempt: the frequency loop did not change).

With a halved K_S the sweep's answer to the hand-over's error costs about 50 words (100 ns) a %
in place of 25; the worst start at ff, cold_s2_-300ppm at 3.817 us, is one whose first sweep
missed its catch. The figures of the design as committed are the model bench's, in the
datasheet.
