# logic: lock at any rate of the continuous-rate mode (4 to 8 Gb/s)

What failed: the logic, tuned at 8 Gb/s, on the link model at other rates (the model ready for
them at 1f815e7: skacq.link.ui_of_rate, the transmitter's ui_s). From the starts listed below, at
tt, ss, ff, ff 0 C and ss 100 C, with the logic of 1f815e7: at 4.0 to 5.5 Gb/s no start but one
locked at tt and ss (63 of 67 rate starts at a point unlocked or late in all); at 6 Gb/s three of
seven unlocked at tt; from 6.5 Gb/s up every start locked. A cold start at 4 Gb/s caught 8 to 30
words after each hand-over with the clock still 3 to 5 % slow, the fine sweep caught at once, the
check failed, a warm restart, over and over.

Why (the traces, state by state, and the votes averaged over the words of the frequency loop,
where the phase loop does not act): a slipping loop's votes leaned down, more the lower the rate:
0.5 to 0.8 votes a word at 8 Gb/s with the clock 5 to 15 % slow, 2.2 at 6, 3.2 at 5 and 4.0 (of
about 7.5 transitions a word) at 4 Gb/s, at every clock error from -30 % to -1 %. That is the
share by which the edge samples sat off the middle between two data samples: the model put ckq a
fixed iq_s (63 ps, measured at the ring's run nearest 4 GHz) after cki at any clock, so at a
2 GHz clock the edge samplers sampled 0.25 UI after the data samplers in place of 0.5 UI. The
ring's ckq is two of its eight stage delays after cki, a quarter period at any code. With the
lean at 4 votes a word, the coarse catch (8-word mean at -4) and the fine catch (32-word mean at
-3) fired on a slipping loop anywhere below the rate.

The fixes:
1. The model (skacq.link.Ring): ckq lies iq_s * 4 GHz * T after cki (iq_s stated at a 4 GHz
   cki; skacq.blocks restates the table's delay from the frequency of its point). With it alone
   (the logic of 1f815e7 unchanged) most rate starts locked; left: hand-overs 1 to 3 % fast at
   4 to 5 Gb/s (at band 1's bottom the up step of 8 LSB is 3.7 %, more than the detector's dead
   zone there, so the last up carried the clock past the data; the upward sweep went away from
   the rate, topped the band, wrapped to band 2 and swept on to twice the data's rate, where one
   start at tt locked: a harmonic lock that the lock check passed), a coarse sweep that passed the
   rate without a catch at 5 Gb/s (the pass holds the phase for about K_P,sweep / K_S = 8 words,
   over which the votes average about 3.5 down, under the catch's 4), and lock at 8 Gb/s in 2084
   words at tt (warm from band 0's top at +1500 ppm).
2. cdr_ctrl: after an up flag in the frequency loop's run the phase loop starts K_F,up under the
   frequency loop's code (the code before the last up step, which the up says was slow). Then
   (attempts below) K_F,dn 4 LSB, N_SAT_DN 256, a gain schedule (every phase-loop gain and
   FINE_MAX halved with the integral's code under 64, where the ring's code step is about twice the
   mid-band's), and two up flags to keep a band in the band selection.
3. T_CATCH 3 in place of 4: the lean that made 3 catch by chance (doc/notes/logic-vote-sums.md)
   was the model's fixed quadrature delay.
4. A harmonic guard (lock_detect): a word whose votes all sit at even or all at odd bit
   positions is one-sided; at twice the data's rate every word is, at the rate about 2 %. 32 of
   a check's 128 words fail the check, 16 of a 64-word block of lock lose the lock.

Runs: a scratch driver (not committed) ran skacq.acquire.judge_lock on skacq.loop.run_cases
traces of 3000 words a start, the logic built from the sources of each attempt (parameter
overrides for design runs only), on scratch fits of the block measurements at each point (the
model bench's fits from .ci/run on e1e68fa, the same circuits). Starts at each point: at 8 Gb/s,
warm from codes 0 and 255 of each band at -2000 to +2000 ppm in steps of 500 (54), cold with
three PRBS31 seeds at -2000, 0 and +2000 ppm and one at the other six (15), mid-band code 128 of
each band at 0 ppm, PRBS7 (3); at each rate of 4.0 to 8.0 Gb/s in steps of 0.5, warm from both
ends of every band and cold, 0 ppm (7), and at 4 Gb/s warm from the codes of bands 2 and 1
nearest 4 GHz, at 8 Gb/s from those of bands 0 and 1 nearest 2 GHz. Figures: the worst lock word
(lock presented at word N + 1 counted from the start) over the starts that locked; U unlocked
(never, too late to judge, or fell), F false (bit errors, slips or the frequency test).

| attempt | 8 Gb/s, 72 starts: tt / ss / ff / ff 0 C / ss 100 C | 4 to 8 Gb/s, 67 starts: the same |
|---|---|---|
| 1f815e7 as it was | 1168 / 1787 / 2093 / 1648 / 1648 | 2251, 32 U, 1 F / 2190, 32 U, 1 F / 2444, 33 U, 2 F / 2156, 24 U / 2135, 33 U, 2 F |
| 1: the model's quadrature, the logic unchanged | 2084 / 1288 / 1792 / 1166 / 1807 | 1676, 2 U, 1 F / 2489 / 1852, 1 U, 1 F / 1424, 7 U / 2497, 2 F |
| 2: 1 + the back-off and T_CATCH 3 | 1562 / 1497 / 1571 / 1129 / 2052 | 1771, 1 F / 1873, 1 F / 2168 / 1287 / 2055, 2 F |
| 3: 2 + the harmonic guard | the same as 2, start for start | the same as 2, start for start |
| 4: 3 + K_F,dn 4 LSB, N_RETRY 1 | 1210 / - / 1319 / - / 1759 | 1735 / - / 1711, 1 U / - / 2128, 1 F |
| 5: 4 + N_SAT_DN 256 | - / 1684 / 1319 / - / 1759 | - / 1201 / 1399, 1 U / - / 1829, 2 F |
| 6: 5 with N_RETRY 0 | - / 1529 / 1365 / - / 1869 | - / 1274 / 1380, 1 U, 1 F / - / 1829, 2 F |
| 7: 5 + the gain schedule (half gains under code 64) | 1086 / 1684 / 1973 / 857 / 2322 | 1229 / 1201 / 1399 / 1345 / 2105, 1 U, 4 F |
| 8: 7 + FINE_MAX halved under code 64 | - / - / 1625 / 857 / 2237 | - / - / 1399 / 1345 / 2105, 1 U, 4 F |
| 9: 8 with N_RETRY 0 | 1451 / 1529 / 1935 / 1607 / 1957 | 1684 / 1274 / 1380, 1 F / 1345 / 2105, 1 U, 4 F |
| 10: 9 + two ups keep a band | 1451 / 1529 / 1935 / 1607 / 1957 | 1684 / 1274 / 1380, 1 F / 1345 / 2105, 5 F |
| 11: 10 with the gain schedule from code 32 | 1718 / 1529 / 1605 / 1607 / 1869 | 1684 / 1274 / 1525, 1 F / 1652 / 1888, 3 F |
| taken: 11 with N_SETTLE 64 | 1001 / 1109 / 1855 / 734 / 1791 | 1353 / 1233 / 1413 / 942, 1 F / 1920, 3 F |

What each attempt showed (the traces of the worst and the failing starts):
- 1: see above. 2: the hand-overs that overshot start below the rate again; left a harmonic and
  slow descents (a warm start at band 2's top at 4 to 4.5 Gb/s: 1300 to 1500 words of dn steps at
  2 LSB a word through two bands, each bottom waiting 512 words).
- 4: faster descents; one start at ff (4.5 Gb/s, warm at band 1's top) handed over at band 1's
  bottom and its coarse sweep passed the rate without a catch (one pass in about 1100 sweeps over
  the three points), wrapped to band 2 and swept to twice the rate, where both of its checks
  failed; the word-by-word trace showed the code swinging 4 to 5 LSB from word to word (K_P,sweep
  2 LSB at 0.5 % a code, with the two words of latency) and the votes alternating +8 and -8.
- 6: N_RETRY 0 was no better than 1 at those points; 7 (the gain schedule) mended the missed pass
  and cleared tt, ss, ff and ff 0 C of every failure but the 6 Gb/s bit errors, but at ss 100 C a
  warm start at band 1's bottom at 8 Gb/s (-1500 ppm; the data over band 1's top there) took 2322
  words: a hand-over 33 % slow, a chance catch there (the votes of a loop slipping 20 to 33 % slow
  lean down by 1 to 2.7 votes a word at any rate, not from the quadrature), and fine sweeps of
  FINE_MAX at half K_S,fine (384 words each). 8 halved FINE_MAX there (2237); 9 sent the failed
  check at 33 % slow back to the frequency loop, whose ups lift the clock (1957).
- 10: at ss 100 C the cold start at 6 Gb/s kept band 2 on a single up with the data 3.7 %
  under band 2's bottom and its sweep topped band 2 twice (1300 words each); with two ups it
  takes band 1 and locks (with a bit error after lock, as the other 6 Gb/s starts there). A warm
  start at band 2's code 0 at 6 Gb/s (no band selection) still takes that path once: 2105 words.
- 10 failed the logic bench at tt on its own block measurements (python3 -m skacq.logic_bench on
  d1eb4b1: 1 failure of 25, cycle_between_bands locked after 8.08 us): with bands 1 and 2 of that
  case synthetic, with an even code step, the half gains under code 64 made a check fail with the
  clock at the rate (code 52), and the restart cost 2000 words. Over 8 seeds and phases of that
  case on the scratch fit at tt: 3 over 4 us with CODE_STEEP 64, 1 with 32, 1 with no schedule, 1
  with the logic of 1f815e7 (and 4 with no schedule and one up keeping a band). 32 also gave the
  best figures at ff and ss 100 C (every start locked within 2000 words at every point).
- 11 failed the logic bench at tt on its own block measurements (23c97ff: 1 failure of 25,
  dead_input: after the data's return four checks in a row failed with the clock at the rate,
  their -K_PR phase answered by 9 to 12 sign steps against T_CHECK 12 and the +K_PR phase by 28
  to 32: the integral about 0.4 LSB above the rate after SETTLE's 32 words). That fit differs from
  the scratch one only in ckq's delay (61.4 ps restated at 4 GHz from the ring's point at about
  3.9 GHz, in place of 62.9 ps taken as it was measured). Taken: N_SETTLE 64; the bench's 25
  cases on that fit (saved once as a scratch file) then gave 0 failures, rate_cases 7 and
  rate_step_relocks 2.

Left, not mended (figures of the taken design above):
- The 6 Gb/s starts that lock with bit errors (1 of 7 at ff 0 C, 3 of 7 at ss 100 C; 1 or 2 errors
  each): the model's data path at 6 Gb/s (below); the specification's cr_false_locks counts them.
- The worst lock at ss 100 C over the rates is 1920 words (warm at band 2's code 0 at 6 Gb/s) and
  at 8 Gb/s 1791, at ff 1855: within the 2000 by 4 to 10 %, by the starts' draw as much as by the
  design (the worst lock moves by hundreds of words between neighbouring designs, as the table
  shows).
- A coarse sweep that passes the rate without a catch, then wraps and sweeps band 2 to twice the
  rate, was seen once in about 1100 sweeps before the gain schedule; the harmonic guard refuses the
  lock there, but the start then takes over 2000 words.
- What the harmonic guard was seen to do: with the logic of d1eb4b1 less the hand-over's back-off
  (so that the 4 Gb/s warm start at band 1's code 0 takes the path of attempt 1 again), at tt
  the sweep reached twice the rate and both checks there failed (no lock in 4000 words), where
  attempt 1 had locked at word 2752 at +100 %; in the taken design no start reached a harmonic,
  and with the guard made inert (T_HARM 63) the bench's harmonic and rate-step cases on the tt
  fit still passed, the step from 8 to 4 Gb/s losing lock 189 words after the step in place of 61.
- Not measured: how often the harmonic guard fails a check at the data's rate (its expected share
  of one-sided words there is about 2 %, against the 25 % that fail a check).

The false locks at 6 Gb/s (r60) are bit errors after a correct lock (the clock within 0.6 % of
the data and the phase within 0.05 UI rms of the eye's middle): the model's data path estimates
an error rate of 1e-5 to 1e-4 at 6 Gb/s at ss 100 C and 1e-6 to 1e-5 at tt, ss and ff, against
under 1e-11 at 4 and 8 Gb/s (the estimated error probabilities summed over the locked words of
every start at that rate). The logic holds the phase; the eye at 6 Gb/s is the model's (the
pulse response is measured at 8 Gb/s), and no change of the logic was tried for it.

The benches on the commit of N_SETTLE 64 (1c61d68), run once each:
- `python3 -m skacq.logic_bench` (the block measurements at tt, SKACQ_SPICE_JOBS=1): failures 0 of
  25 cases, cal_fail_flagged 2, dead_input_relocks 1, rate_cases 7 (cold at 4, 5, 6, 7, 8 Gb/s in
  535 / 515 / 631 / 708 / 611 words, the harmonic start at 4 Gb/s in 1209, the subharmonic at
  8 Gb/s in 941), rate_step_relocks 2 (8 to 4 Gb/s: lock fell 61 words after the step and rose 703
  words after it; 4 to 8: 533 and 1139), unknown_outputs 0, cycle_between_bands 1754 words
  (3.73 us); 430 CPU s, 429 s.
- `python3 -m skacq.flow --cores 2`: routed with 0 violations; worst setup / hold slack +0.3033 /
  +0.0366 ns at the slow corner and +0.5931 / +0.0091 ns at the fast, with the 5 % derate; 3969
  cells, 471.1 um2; 685 CPU s of the flow's tools, 443 s.
- The planted fault (tests/faults/logic_vote_sign.patch) on a copy, around a scratch fit of the
  same block measurements: 22 failures of 25.

On the model bench itself (the logic as written, each rate on its own pulse measured by the bench:
`.ci/run` on a clean clone of 897fe6c, the model bench at its five points): the 8 Gb/s worst lock
over the 72 starts 2.529 / 2.661 / 2.602 / 2.462 / 4.266 us at tt / ss / ff / ff 0 C / ss 100 C,
the last over the 4 us row (warm from band 1's code 0 at -1500 ppm, 1773 words:
doc/notes/lock-ss-hot-widened.md); over the 67 rate starts 1520 / 1250 / 1299 / 1187 / 1315 words,
every start locked and none falsely: the bit errors after lock at 6 Gb/s that the scratch fits gave
(above, and in cdr_ctrl's header) came from the 8 Gb/s pulse's eye at 6 Gb/s
(doc/notes/model-rate-front-end.md) and are gone on each rate's own pulse.
