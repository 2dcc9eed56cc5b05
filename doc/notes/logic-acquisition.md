# logic: acquisition from the frequency detector's dead zone to a phase lock

What was run: cdr_ctrl in Icarus under cocotb (skacq.loop), closed around the link model with
`skacq.link.placeholder_params()` (the model's typed-in figures, for tests only), 23 starting
points of `skacq.acquire.default_starts()` (codes 0 and 255 of each band as warm starts, cold
starts, at -300, 0 and +300 ppm) of 3000 words each. The model's fd_faster window ends a fixed
time after cki rises; the transistor cell's window ends on the delayed ckib, so it widens as the
clock slows (spice/fd_faster.sp). For this study the model was run from a copy under build/ whose
window ends on ckib (and on ckqb) instead, 105 ps wide at 4 GHz (narrower than the narrowest lone
din bit of the placeholder's pulse at lock, which 110 ps already clears and 120 ps does not). Not
run: measured block figures (skacq.blocks.measure did not exist yet), ss and ff.

## What the detector gives the logic

Up flags of that window, counted over 150 words at a fixed clock (`Link(clock_hz=...)`): none
from the clock 7 % slow to 0; 0.013 a word at 10 % slow; dn flags in most words at any rate while
SW is clear (PRBS31's '11' runs, fd_slower.sp). So the dead zone came out near 10 %, not 3 to 5 %,
and its edge is soft: near it the up flags come once in 50 to 100 words.

## Failures, causes and fixes, in the order met

- One slow sweep of the integral from the hand-over (1/8 LSB a word): locked, but a sweep of 10 %
  in band 0 (0.083 % a code) took 960 words, and the paper's frequency lock (64 flag-free words
  after the last up) came only after 230 words of sparse up flags: 2.3 us in all. Fix: the
  hand-over after 16 flag-free words (N_FLOCK), up steps of 8 LSB (K_F,up): an up can only come
  with the clock slower than the dead zone, far more than 8 LSB.
- A faster sweep (1/2 LSB a word) with a larger proportional step while settling (4 LSB): the
  code rang by +-4 LSB with the loop's two words of latency, the clock averaged -0.9 % with the
  votes balanced, and the catch came early. Fix: the proportional step of 4 LSB only in the
  coarse sweep (K_P,sweep), 2 LSB elsewhere.
- A one-word glitch at band 0 code 0 when the band selector moved to band 0 (band changed one
  word before the code) gave an up flag 17 % slow; SW was set and the detector handed over with
  the clock 4 % fast, from where an upward sweep can't catch. Fix: cdr_ctrl shows the preset
  code in the same word as the new band.
- A catch at the end of the coarse sweep lands up to 0.5 % past the data rate (the catch
  detector averages over 8 words); with 0.17 % steps in band 0 the loop then slipped, and a lock
  check passed by chance on a loop slipping at +0.3 %, whose votes come in runs of six words: a
  false lock (45 words with errors after lock). Fix: two stages. The coarse catch backs the
  integral off by 4 LSB (K_B); a fine sweep of 1/8 LSB a word (K_S,fine) meets the data rate
  slowly enough for the loop to hold the phase at once. With K_I = 1/64 LSB a vote the integral
  could follow the fine sweep only with 8 votes a word, more than a word has: K_I = 1/32.
- Warm starts at band 0 code 0 (17 % slow) and band 1 code 0 ended in cal_fail: with SW clear,
  dn comes in every word and carried the code to band 0's bottom before a single up came, and 8
  dn pushes there were taken as "no band". Fix: 96 dn pushes at a bottom (N_SAT_DN), 8 up pushes
  at a top (N_SAT_UP): up flags mean what they say, dn flags before the first up do not.
- A coarse catch by chance at -1 % sent the fine sweep off 4 LSB below, which then ran out of
  its 16 LSB and restarted the acquisition (2.5 us lost). Fix: the fine sweep returns to the
  coarse sweep when it runs out (FINE_MAX 24 LSB); a settling exit on votes pushing up again
  fired in true locks and was removed (the check decides).

## Result of the study

All 23 starts lock, no false lock (no bit error or slip while lock is high, mean clock error
within 8 ppm of the data), worst lock time 2.08 us (cold start at +300 ppm), all but two under
2 us (the specification's stretch row). The hand-over lands 7 to 13 % slow; the coarse sweep
takes 200 to 300 words of the total. Lock checks, catches and band moves of every start are in
its trace (state output).

Limit that follows from the dead zone: a data rate less than the dead zone above band 0's lowest
frequency gets no up flag even at band 0 code 0, and is reported as cal_fail (a 7.2 Gb/s far end,
7.5 % above the placeholder's band 0 bottom). At 8 Gb/s the ring's band 0 bottom is 21 % or more
below the data at every corner (doc/notes/clock-bands.md).
