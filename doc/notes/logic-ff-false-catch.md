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

## Then: lock_time at tt, 4.107 us, with the halved gains

What failed: the model bench of the signoff run on b82c1e6 (the halved gains, block measurements
made by the bench at each corner) read lock_time 4.107 / 3.245 / 3.817 us at tt / ss / ff: tt
over the 4 us row (worst start warm_b1_c0_-300ppm; every start locked). The design runs above
had used tt's block measurements of e67c212, before the word clock's delay was measured at the
corner (22.8 ps in place of 17) and the bench ring phases moved to the three-band ring's levels.

Why (that start's trace, read state by state): the frequency loop handed over in band 1 with the
clock 10.4 % slow; the coarse sweep passed the data rate near band 1's top (code 237 of 255)
without a catch: the votes fought the sweep for 15 words, but the vote average had been charged
the other way by the words before the crossing and did not reach the catch before the loop
slipped. The sweep went on from band 2's code 0, 24 % slow, and caught by chance 20 % slow; the
check failed, the fine sweep again and its check failed, and the warm restart then locked at
4.107 us. At ff the worst start (cold_s2_-300ppm, 3.817 us) caught by chance 1 % slow twice over,
each time a catch, a failed check, a fine sweep again and a failed check before the warm
restart: about 620 words a round.

Fix: a sweep that tops band 0 or 1 restarts the frequency loop warm from the next band's code 0
(the detector's up flags bring that band's bottom within the dead zone in about 150 words, where
a sweep from it takes about 460 and passes through the slips far below the data rate), a failed
check restarts the frequency loop warm at once (N_RETRY 0 in place of 1), and the check comes 32
words after the catch in place of 64 (N_SETTLE).

Runs (as above, on the block measurements of the model bench of the signoff run on b82c1e6 at
each corner, read from its run folders; worst start over the 30, every start locked unless said):

| attempt | change | tt | ss | ff |
|---|---|---|---|---|
| as on b82c1e6 | | 4.107 us | 3.245 us | 3.817 us |
| 1 | K_S 1/8 LSB a word | 3.334 us | 3.527 us | 4.590 us, 2 unlocked |
| 2 | T_CATCH 2 | 5.459 us, 15 unlocked | 6.418 us, 8 unlocked | 28 unlocked |
| 3 | LK 2 (a 4-word average) | 29 unlocked | 28 unlocked | 29 unlocked |
| 4 | N_RETRY 0 | 3.654 us | 4.240 us | 3.630 us |
| 5 | N_RETRY 0, N_SETTLE 32 | 3.590 us | 2.896 us | 3.883 us |
| 6 | the warm restart at a band's top | 3.150 us | 2.292 us | 3.817 us |
| 7 | 6 and N_RETRY 0 | 3.551 us | 4.240 us | 3.630 us |
| 8 | 6 and N_SETTLE 32 | 2.538 us | 4.165 us | 4.656 us |
| taken | 6, N_RETRY 0 and N_SETTLE 32 | 3.075 us | 2.896 us | 3.343 us |

Jitter tolerance with the change taken: 2.0 UIpp at every corner (the search's largest), no false
lock. The lock times move by a microsecond between neighbouring designs: the worst start is
always one whose first catch came by chance or was missed, and the sweep's catch (an 8-word
average of the votes against a 3-vote threshold) is the part that decides it. A catch that reads
the votes' run against the sweep, not their average, is the next thing to try if the row is
missed again.
