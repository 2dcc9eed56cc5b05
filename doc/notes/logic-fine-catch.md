# The fine sweep's catch: a slipping loop near the data rate taken for a hold

What failed: the model bench at ss 100 C (signoff sim ... model --corner ss --at temp=100, on
4cbdd1a) read lock_time 5.609 us and one false lock: warm_b0_c0_+0ppm raised lock with the clock
1222 ppm fast of the data on average after it. With every wire load doubled (cwire 0.3 fF) the
model at ss left 3 of 30 starts unlocked and took 6.102 us for the worst that locked, and the
lane bench at ss stopped when its training did not lock. tt, ss and ff met both rows.

Why (the traces of those starts, read state by state and, in the fine sweeps, word by word):
- The coarse sweep caught, backed off and the fine sweep caught again with the clock 0.4 to 1 %
  slow, where the phase loop (K_P = 1 LSB, about 0.12 to 0.18 % of the clock there) still
  slips: the phase runs through the unit interval in 6 to 20 words, the votes come in runs of a
  few words each way, and a run against the sweep brought the 8-word vote average to the catch's
  -3 votes a word. The check then failed (correctly), the warm restart put the frequency loop
  inside the detector's dead zone, where its dn flags (40 to 59 in those rounds) took the clock
  down to 8 to 14 % slow before the up flags came, and the sweep came up again: about 400 words a
  round, three to five rounds in the starts that missed.
- Slipping or not, the votes of the loop lean down when the clock is slow: over all the starts'
  sweeps and checks the summed votes averaged 0.5 to 1.4 votes a word down at ss with the clock
  3 to 20 % slow, 1.1 to 1.6 at ss 100 C, 1.1 to 1.5 at ff and 1.3 to 2.1 with doubled wires (of
  about 7.5 votes a word), and 1.4 to 2.0 votes a word down within 0.75 to 1.5 % slow (averages
  over the words of each band of the clock's error, read from the traces). Why they lean down was
  not traced; near the rate, where the proportional step comes two words after its votes, the
  loop's own steps may be part of it. So the fine sweep rose at about half its rate and a catch by
  chance needed only a short run down.
- With the fine catch right, the fine sweep could still start above the data rate: the coarse
  catch comes some words after the sweep has passed the rate, and with K_B = 2 LSB (0.36 % there)
  one start with doubled wires began its fine sweep 0.3 % fast and swept away from the rate.
- The false lock at ss 100 C was not a slipping loop, as the open-items list had said: that
  start went through four rounds of the above and raised lock at word 2998 of its 3000, holding
  the phase (no slip, the sampling phase within 0.07 UI of the eye's centre). skacq.acquire's
  judge took the mean frequency error over the two words left, +1222 ppm: the sigma-delta's
  dither of one code (about 0.19 %), which the 500 ppm tolerance does not allow over so short a
  span. A lock raised in the last words of a run is judged on those words alone; that is strict
  (a late lock fails, it never passes), and lock_time over 4 us fails that start anyway.

The fix: the fine sweep catches on its own vote average over 32 words (lock_detect's af, LKF 5,
T_CATCH_F 3 votes a word), and K_B is 4 LSB. A hold against the fine sweep must pull the
integral down by K_S,fine / K_I = 4 votes a word for as long as it lasts; the runs of a slipping
loop average to 1 to 2 votes a word over 32 words. The coarse catch keeps its 8-word average:
the coarse sweep holds for only about 16 words as it passes the rate.

Runs: skacq.acquire.lock_runs on the link model from the 30 starts of
skacq.acquire.default_starts, cdr_ctrl in Icarus built from the sources of each attempt (the
parameter overrides below for design runs only); block measurements made on this machine with
skacq.blocks.measure from the cells of 9a082bd at each point (the corner's header, with the
temperature or cwire changed for the last three columns). Worst lock time over the starts that
locked; U = starts never locked, F = false locks; every other start locked. The first row
reproduces the signoff runs' figures at tt, ss, ff, ff 0 C and ss 100 C.

| attempt | change | tt | ss | ff | ff 0 C | ss 100 C | ss, wires 2x |
|---|---|---|---|---|---|---|---|
| as on 9a082bd | | 3.075 | 2.896 | 3.343 | 3.530 | 5.609, 1 F | 6.102, 3 U |
| 1 | LK 4, T_CATCH 4 (a 16-word average for both catches) | 5.442, 13 U | 5.993, 9 U | 5.336, 6 U | 4.212, 15 U | 5.408, 13 U | 5.878, 14 U |
| 2 | LK 4 | 3.956, 2 U | 5.692, 3 U | 4.149 | 4.237, 4 U | 4.752, 6 U | 6.032, 5 U |
| 3 | the fine catch on a 32-word average | 4.115 | 4.498 | 2.963 | 4.539 | 3.209 | 5.778, 1 U |
| 4 | the same on 64 words | 2.968 | 2.992 | 3.115 | 4.809 | 3.584 | 5.894 |
| 5 | 64 words, K_B 4 LSB | 3.124 | 3.631 | 3.956 | 3.826 | 4.010 | 5.994 |
| taken | 32 words, K_B 4 LSB | 2.845 | 2.323 | 2.776 | 3.632 | 3.471 | 5.626 |
| 6 | taken, T_CATCH 4 | 2.929 | 2.593 | 2.652 | 4.651, 1 U | 2.876 | 4.720 |
| 7 | taken, FINE_MAX 8 | 3.213 | 3.575 | 3.882 | 3.632 | 3.309 | 5.097 |
| 8 | 6, K_S 3/16 LSB a word | 4.318 | 4.044 | 1.958 | 2.579 | 3.486 | 5.077 |
| 9 | 6, K_P,sweep 3 LSB | 4.365 | 4.070 | 4.093 | 5.095, 6 U | 3.225 | 4.163 |
| 10 | taken, FINE_MAX 10 | 2.845 | 2.323 | 2.776 | 3.632 | 3.309 | 4.974, 1 U |
| 11 | taken, K_S,fine 3/32 LSB a word | 5.456 | 2.822 | 2.593 | 4.435 | 3.477 | 5.101 |

With the change taken, on the same block measurements: jitter tolerance 2.0 UIpp (the search's
largest) at tt, ss, ff, ff 0 C and ss 100 C and 1.5 UIpp with doubled wires; no false lock
anywhere; the lane's training (skacq.acquire.train, a cold start) locks at every one of the six
points, with doubled wires at ss in 1.765 us (band 2 code 139, -601 ppm); the logic bench 0
failures of 13 cases.

Still missed: with doubled wires at ss the worst start takes 5.626 us (warm_b1_c0_-300ppm), 6 of
30 starts over 4 us. Its trace: the detector's dead zone there is 12.6 % (7.3 % at ss), so the
hand-over lands 16 to 20 % slow; the coarse sweep then caught by chance at 18, 15 and 12 % slow
(the votes lean down by about 2 a word there), and each such catch cost its fine sweep about 350
words before it gave up. T_CATCH 4 (attempt 6) stops those catches but misses real ones at ff
0 C, where the code step is largest; the next thing to try is a coarse catch that asks more of
the votes the slower the clock is known to be (the hand-over's band and code), or a narrower dead
zone with doubled wires (fd_faster's window).

The benches on the committed change (6ead29d): the model bench of `signoff run` (`.ci/run` on a
clean clone) gave the taken row's figures at tt, ss and ff (2.845 / 2.323 / 2.776 us, every start
locked, 2.0 UIpp), `signoff sim ... lane model --corner ff --at temp=0` and `--corner ss --at
temp=100` gave 3.632 and 3.471 us with no false lock, and `make wires2x` gave 2.779 / 5.626 /
2.671 us with every start locked, its lane at ss now trained and carried data (0 errors in 288
bits, 304.6 mVppd).
