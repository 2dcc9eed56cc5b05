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

Each start (`skacq.acquire.default_starts`: warm_bB_cC_P at band B, code C and P ppm; cold_sS_P the
band selection with seed S), its lock time and its first hand-over (the clock's error against the
data in %, negative when slow, and the band and code handed over; `skacq.acquire.handovers`):

| start | dead zone about 2 % | about 5 % | about 9 % |
|---|---|---|---|
| warm_b0_c0_-300ppm | 1.440 us; -3.6 (band 2 code 104) | 1.396 us; -10.7 (band 2 code 48) | 1.743 us; -12.2 (band 1 code 248) |
| warm_b0_c255_-300ppm | 1.199 us; -4.7 (band 2 code 96) | 1.492 us; -10.7 (band 2 code 48) | 1.611 us; -11.7 (band 2 code 40) |
| warm_b1_c0_-300ppm | 1.256 us; -8.8 (band 2 code 64) | 1.355 us; -10.7 (band 2 code 48) | 1.564 us; -12.2 (band 1 code 248) |
| warm_b1_c255_-300ppm | 1.066 us; -5.7 (band 2 code 88) | 2.520 us; -15.3 (band 2 code 8), acquired twice | 3.201 us; -14.0 (band 1 code 235), acquired twice |
| warm_b2_c0_-300ppm | 1.045 us; -8.8 (band 2 code 64) | 1.090 us; -13.5 (band 2 code 24) | 1.264 us; -12.6 (band 2 code 32) |
| warm_b2_c255_-300ppm | 0.821 us; -3.2 (band 2 code 107) | 1.033 us; -8.4 (band 2 code 67) | 1.018 us; -9.4 (band 2 code 59) |
| cold_s0_-300ppm | 0.954 us; -4.7 (band 2 code 96) | 1.408 us; -6.8 (band 2 code 80) | 1.040 us; -13.5 (band 2 code 24) |
| cold_s1_-300ppm | 0.851 us; -4.7 (band 2 code 96) | 1.004 us; -9.7 (band 2 code 56) | 1.119 us; -12.6 (band 2 code 32) |
| cold_s2_-300ppm | 0.877 us; -3.6 (band 2 code 104) | 0.961 us; -6.8 (band 2 code 80) | 1.077 us; -12.6 (band 2 code 32) |
| warm_b0_c0_+0ppm | 1.398 us; -9.8 (band 2 code 56) | 2.644 us; -9.8 (band 2 code 56), acquired twice | 1.736 us; -11.7 (band 2 code 40) |
| warm_b0_c255_+0ppm | 1.212 us; -7.8 (band 2 code 72) | 1.265 us; -8.8 (band 2 code 64) | 1.692 us; -12.2 (band 1 code 248) |
| warm_b1_c0_+0ppm | 1.312 us; -6.8 (band 2 code 80) | 2.089 us; -11.7 (band 2 code 40) | 1.554 us; -11.7 (band 2 code 40) |
| warm_b1_c255_+0ppm | 1.060 us; -7.8 (band 2 code 72) | 1.466 us; -9.8 (band 2 code 56) | 1.315 us; -14.9 (band 1 code 229) |
| warm_b2_c0_+0ppm | 1.466 us; -9.8 (band 2 code 56) | 1.059 us; -9.8 (band 2 code 56) | 1.178 us; -12.6 (band 2 code 32) |
| warm_b2_c255_+0ppm | 2.126 us; -6.1 (band 2 code 85), acquired twice | 1.096 us; -6.7 (band 2 code 81) | 1.285 us; -11.3 (band 2 code 43) |
| cold_s0_+0ppm | 0.856 us; -3.7 (band 2 code 104) | 0.944 us; -6.8 (band 2 code 80) | 1.160 us; -9.8 (band 2 code 56) |
| cold_s1_+0ppm | 1.310 us; -3.7 (band 2 code 104) | 0.984 us; -10.7 (band 2 code 48) | 1.059 us; -11.7 (band 2 code 40) |
| cold_s2_+0ppm | 0.902 us; -4.7 (band 2 code 96) | 1.828 us; -7.8 (band 2 code 72), acquired twice | 2.723 us; -10.7 (band 2 code 48), acquired twice |
| warm_b0_c0_+300ppm | 1.494 us; -4.8 (band 2 code 96) | 1.628 us; -8.8 (band 2 code 64) | 2.460 us; -12.3 (band 1 code 248) |
| warm_b0_c255_+300ppm | 2.001 us; -9.8 (band 2 code 56) | 1.982 us; -9.8 (band 2 code 56) | 1.594 us; -12.3 (band 1 code 248) |
| warm_b1_c0_+300ppm | 1.178 us; -5.8 (band 2 code 88) | 1.502 us; -11.7 (band 2 code 40) | 1.731 us; -12.3 (band 1 code 248) |
| warm_b1_c255_+300ppm | 1.056 us; -9.8 (band 2 code 56) | 1.185 us; -9.8 (band 2 code 56) | 1.272 us; -13.0 (band 1 code 243) |
| warm_b2_c0_+300ppm | 0.961 us; -5.8 (band 2 code 88) | 1.188 us; -14.5 (band 2 code 16) | 1.199 us; -13.6 (band 2 code 24) |
| warm_b2_c255_+300ppm | 1.045 us; -7.2 (band 2 code 77) | 2.218 us; -6.9 (band 2 code 79), acquired twice | 2.552 us; -8.4 (band 2 code 67), acquired twice |
| cold_s0_+300ppm | 0.845 us; -5.8 (band 2 code 88) | 0.962 us; -9.8 (band 2 code 56) | 1.089 us; -10.8 (band 2 code 48) |
| cold_s1_+300ppm | 0.843 us; -6.8 (band 2 code 80) | 0.914 us; -6.8 (band 2 code 80) | 1.165 us; -12.7 (band 2 code 32) |
| cold_s2_+300ppm | 0.814 us; -3.7 (band 2 code 104) | 1.004 us; -8.8 (band 2 code 64) | 1.499 us; -11.7 (band 2 code 40) |
| warm_b0_c128_+0ppm | 1.077 us; -2.6 (band 2 code 112) | 1.174 us; -6.8 (band 2 code 80) | 1.419 us; -12.2 (band 1 code 248) |
| warm_b1_c128_+0ppm | 0.912 us; -4.7 (band 2 code 96) | 1.033 us; -6.8 (band 2 code 80) | 2.023 us; -13.6 (band 1 code 238) |
| warm_b2_c128_+0ppm | 0.602 us; -2.6 (band 2 code 112) | 0.855 us; -6.3 (band 2 code 84) | 1.684 us; -9.8 (band 2 code 56) |

At the 9 % dead zone eleven starts hand over in band 1 at codes 229 to 248, 12 to 15 % slow
(band 1's top is 11.3 % under 4 GHz, within the soft edge of this dead zone); seven of them at
code 248, where the next up step (8 LSB) would saturate the top. The phase loop then sweeps past
the top into band 2 from its code 0 (16 % slow). Moving up from code 248 as from a quiet code 255
would save part of that sweep; not tried.

What the hand-over costs: over the starts with one hand-over, the words from the hand-over to lock
fit 190 to 205 words plus 23 to 27 words for each % of the hand-over's error, so a hand-over 15 %
slow costs about 0.8 us of the lock time (the coarse sweep at 1/2 LSB a word). The worst starts
are those that acquire twice (two failed checks, or a coarse sweep that missed its catch).

What stays open: a coarse sweep misses its catch about once in some tens, which costs an
acquisition; the 2 us of the stretch row is missed by the worst start at every dead zone; every
gain is in LSB, so on the ring's measured table (its step in ppm) the gains, N_FLOCK, N_SAT_UP
and the hand-over figures are to be measured and retuned again.

## The three-band logic through the flow

`python3 -m skacq.flow --cores 2` on commit 0f6f86d (band[1:0] and init_band[1:0] in the SDC,
OpenSTA's check_setup in each corner's report): 0 routing violations, clk_word 2.000 ns, derate
5 %, setup / hold slack +0.1232 / +0.0337 ns at the slow corner (dn[1] to u_phase.code[2]; rst_n
to u_band.count[2]) and +0.7154 / +0.0083 ns at the fast one, nothing unconstrained at either;
2,240 cells, 251.3 um2, die 651.9 um2 (46.1 %), 1474 CPU s and 1017 s of wall time. With the
hold-repair fault (tests/faults/flow_hold_repair.patch) applied to a copy of commit 2bd0abb: hold
slack -0.0714 ns fast and -0.0970 ns slow, 2,129 cells, 1450 CPU s: caught.
