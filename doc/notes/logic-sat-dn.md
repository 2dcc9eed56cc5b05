# Logic: no lock from band 0's bottom at ff, -300 ppm: the first up came too late

What failed: the model bench at ff (`signoff sim signoff/skacq.toml lane model --corner ff`, on
the cells after the sampler's resize, the din_buf and idac repairs, and the front-end benches'
clocks at the slice's loads; commit 71629af) gave lock_time 7.50 us, one start of 23 unlocked:
the warm start at band 0 code 0 with the data at -300 ppm. Its trace: 303 dn pulses and no up
pulse in the first 220 words; the frequency loop pushed the code against 0 for 96 words
(N_SAT_DN) and band_select failed (cal_fail). The same start at 0 and +300 ppm locked, each after
one or two up pulses.

Cause: band 0's bottom at ff is 3.1995 GHz, so the data give 8e9 / 3.1995e9 = 2.5004 bits a
clock period: five bits in two periods, to 0.04 %. fd_faster flags up when a lone bit falls
inside a window armed by cki or ckq; at this ratio the bits keep almost the same place against
the windows from period to period, and drift past them by 1 UI in about 2,800 periods (about 400
words). The model's flag rate at this offset averaged over phase is 0.40 up a ns
(skacq.link.fd_flag_rates at +25 %), but a start whose phase puts no lone bit in a window sees
none for hundreds of words. fd_slower flags dn on '11' runs meanwhile (its meaning waits for SW,
which only an up sets), so the code sits at 0 with dn pushing. The ring's bottom moved onto this
ratio with the new cells (it was 3.209 GHz at ff before). The model's clock has no accumulating
phase noise (its random jitter is independent from edge to edge), which a free-running ring has
and which would stir the phase; that is not modelled, so the model sees the worst of it.

Fix: N_SAT_DN from 96 to 512 words (rtl/cdr_ctrl.sv, rtl/freq_loop.sv), enough for the drift to
cover more than a UI at this ratio. The same start then locked in 3.62 us (model bench at ff,
signoff sim, on the same block measurements). The cost: a data rate that no band reaches from
below fails later (the logic bench's no_band case: cal_fail from word 720). A start at an exact
simple ratio would still wait for the first up as long as the phase stands still.
