# Logic: acquisition over the three-band ring, on a synthetic table

What was run: cdr_ctrl in Icarus under cocotb, closed around the link model: the 30 starts of
`skacq.acquire.default_starts()` through `skacq.acquire.lock_runs` (3000 words each) and
`skacq.acquire.jtol`, and the logic bench on a parameter file (`python3 -m skacq.logic_bench
--params FILE`). The parameters are synthetic, not the slice's: the pulse of
`skacq.link.placeholder_params()`; the detector's, sampler's and clock's figures of the
datasheet's block table at tt (fd_faster's windows, fd_slower's lead and lag, the flag widths,
fd_sw's boundary, din's delays, noise 1.881 mV rms, aperture 2.44 ps, I/Q 60.81 ps); the ring
table of `skacq.link.synthetic_ring_table()` (bands 1.60-2.50, 2.35-3.55 and 3.35-4.75 GHz, about
0.14 % a code near 4 GHz against 0.105 % on the two-band ring). fd_faster's window ends were moved
by 0, -4 and -9 ps, which put the first up flags at about 2, 5 and 9 % fast
(`skacq.link.fd_flag_rates` at a fixed 4 GHz clock, 16,000 bit slots, two clock phases): the
dead zone of a few per cent to about 10 % that the detector's resizing is to give. Not run: the
new ring's and detector's measured figures (not built yet), ss and ff.

## Failures, causes and fixes, in the order met

1. A hand-over 32 % slow (warm start at band 1 code 0, -300 ppm, dead zone 2 %; 16 flag-free
   words for the frequency lock). The up flags do not thin out evenly as the clock nears the
   data: they come in bursts. At a fixed clock, the longest run of words without an up pulse in
   2 x 1000 words of PRBS31 (two clock phases) was 73 words at 8 % slow, 46 at 12 %, 34 at 16 %,
   20 to 30 from 22 to 28 %, 29 at 34 %, 37 at 50 % (4 bits a clock period), and at 20 % slow (2.5
   bits a period) one phase gave no up at all in 1000 words: the lattice of lone-bit positions
   stands still against the windows. A gap of 17 words passed the count of 16. Fix: N_FLOCK 32.
   With it alone the slowest hand-over of the 30 starts was 11.3 % (worst lock 2.92 us).
2. An endless catch and check far below the rate (the same start): from the hand-over at 32 %
   slow the coarse sweep caught by chance (a slipping loop's votes pull one way for many words),
   every check failed, and each failure backed the integral off by K_B into a new fine catch,
   down to code 0 for the rest of the run: no lock. Fix: after N_RETRY = 1 failed check the fine
   sweep again, after the next one a warm restart of the frequency loop from the band and the
   integral's code (CLEAR, FREQ): the detector's up flags see how far slow the clock is. That
   start then locked in 2.81 us.
3. A hand-over at the top of band 1, 11 % under 4 GHz: at a lower band's top the up flags come
   seldom, and 8 up pushes (N_SAT_UP) took longer than the quiet count, so the loop handed over
   there and the phase loop wrapped to band 2 code 0 and swept from 16 % slow (about 260 words).
   Fixes: N_SAT_UP 2, and a quiet top of band 0 or 1 with no move down made moves up to the next
   band's code 0 in place of a hand-over (band_select's quiet_top).
4. A false cal_fail at 8 Gb/s (logic bench, case track: cold start at +300 ppm, dead zone 2 %):
   the coarse sweep passed the data rate without its catch, reached band 2's top and acquired
   again; the second sweep missed too, and two tops in a row were a failure. In the first miss
   the loop held the phase above the rate for about six words while the 8-word vote average
   reached -2.88 votes a word (the catch is at -3), then slipped. Fix: N_TOPPED = 3 tops in a
   row; the case then locked after 3.51 us.

## Attempts not kept

On the 30 starts at the 2 % dead zone (with fix 2 in place; figures: worst lock, starts under
2 us):
- K_S 3/8 LSB and K_P,sweep 3 LSB, the two-band design's gains scaled to the synthetic table's
  step: 3.57 us, 25 of 30.
- K_P,sweep 5 LSB: 3.41 us, one start unlocked.
- N_FLOCK 24 with N_SAT_UP 2: 4.04 us.
On 40 to 60 warm starts in band 2 below the rate (1200 words each; coarse catches, first checks
passed, locks): the design as kept 59 / 45 / 58 of 60 (dead zone 2 %) and 40 / 36 / 38 of 40 (9 %);
T_CATCH 2: 40 / 3 / 6 of 40; LK 2: no lock; K_S 3/8: 40 / 27 / 36 of 40; K_B 6 or 8 LSB: 59 / 47 /
58 and 59 / 42 / 58 of 60; a coarse sweep that pauses in words whose votes pull down, at 1 or 3/4
LSB a word: 52 / 33 / 53 and 59 / 41 / 55 of 60.

## Result (the design as committed, synthetic parameters)

| dead zone (first up) | about 2 % | about 5 % | about 9 % |
|---|---|---|---|
| starts locked / false locks / unlocked | 30 / 0 / 0 | 30 / 0 / 0 | 30 / 0 / 0 |
| lock time, worst (start) | 2.126 us (band 2 code 255, 0 ppm) | 2.644 us (band 0 code 0, 0 ppm) | 3.201 us (band 1 code 255, -300 ppm) |
| starts within 2 us | 28 | 26 | 25 |
| first hand-over, clock slow of the data by | 2.6 to 9.8 % | 6.3 to 15.3 % | 8.4 to 14.9 % |
| starts with a second acquisition | 1 | 4 | 3 |
| jitter tolerance at 5 MHz, estimate at 1e-12 (RJ 0.01 UI rms, noise 1.881 mV rms, K_P 2760 ppm) | 2.0 UIpp | 2.0 UIpp | 2.0 UIpp |
| logic bench: failures / cases / cal_fail flagged / unknown outputs | 0 / 13 / 2 / 0 | 0 / 13 / 2 / 0 | 0 / 13 / 2 / 0 |

The jitter tolerance is the largest amplitude of the search (2.0 UIpp), which every amplitude
passed; the placeholder pulse's eye (241 mVppd) is larger than the slice's, so the estimate is
not the slice's. With the vote-sign fault applied to a copy, the logic bench (5 % dead zone) gave
10 failures of 13.

What the hand-over costs: over the starts with one hand-over, the words from the hand-over to lock
fit 190 to 205 words plus 23 to 27 words for each % of the hand-over's error, so a hand-over 15 %
slow costs about 0.8 us of the lock time (the coarse sweep at 1/2 LSB a word). The worst starts
are those that acquire twice (two failed checks, or a coarse sweep that missed its catch).

What stays open: a coarse sweep misses its catch about once in some tens, which costs an
acquisition; the 2 us of the stretch row is missed by the worst start at every dead zone; every
gain is in LSB, so on the ring's measured table (its step in ppm) the gains, N_FLOCK, N_SAT_UP
and the hand-over figures are to be measured and retuned again.
