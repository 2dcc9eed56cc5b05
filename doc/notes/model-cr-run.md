# model: the continuous-rate run and the widened 8 Gb/s starts

**What was built.** The model bench runs, besides its 8 Gb/s starts (now 72: both band edges at
nine offsets from -2000 to +2000 ppm, 15 cold starts, 3 mid-band) and the 8 Gb/s jitter search,
the continuous-rate run (skacq.acquire.cr_starts: 67 starts over 4.0 to 8.0 Gb/s in steps of 0.5,
the harmonic clocks at 4 and 8 Gb/s among them) and the jitter search at 4 Gb/s: 141 cases of
3000 to 8000 words, where the bench ran 31 before.

**Cost, and the split.** In one cocotb process the 30 starts took about 2.5 minutes of wall time;
141 cases in one process would take about 10. skacq.acquire.model_runs builds cdr_ctrl once and
deals the cases by words to $SKACQ_SPICE_JOBS cocotb processes (else 3), each in its own run
folder; bench_cpu_s counts them (they are the bench's waited-for children). A scratch run of
model_runs on the tt model fitted by .ci/run on e1e68fa (the code of 370e503, 2 processes; not a
bench run) took 113 s of wall time and 221 CPU s for the 141 cases, about 0.5 ms of CPU a word.

**Not taken: stopping a case once its lock is judged.** A case could stop after JUDGE_WORDS + 1
words of lock, but judge_lock's verdict on the whole run also asks that lock hold to the end and
that no bit be in error or slip after it: a lock that falls or errs later (the logic's lost-lock
and restart paths) would be judged locked on the shortened trace. No rule gives the whole run's
verdict on every trace, so every case runs its 3000 words; the split keeps the wall time down.

**The present logic at other rates (the failure the run shows, not tuned here).** `signoff sim
signoff/skacq.toml model --corner tt --at temp=25 -j 1` with SKACQ_SPICE_JOBS=2, on 041ce21 (the
model, fitted by the bench's own block measurements; the same figures from the same command on
370e503's code): every 8 Gb/s start locked (lock_time_us 2.675, warm_b0_c255_+2000ppm; no false
lock; jtol_5mhz_uipp 1.5); of the 67 continuous-rate starts 35 locked and 32 did not (lock never
raised), none falsely: at 4.0, 4.5 and 5.0 Gb/s one start of 9, 7 and 7 locked, at 5.5 Gb/s none,
at 6.0 two of 7, and from 6.5 to 8.0 Gb/s all (the harmonic starts at 8 Gb/s among them).
cr_lock_words 2475 (cr_6.50g_cold, 6.276 us) against 2000, cr_lock_time_us 7.223
(cr_4.00g_warm_b0_c255, 1740 words of 4 ns), cr_unlocked_starts 32, cr_jtol_5mhz_4g_uipp 0 (no
lock at 4 Gb/s before the jitter). bench_cpu_s 697 (the block measurements 517), the lock runs 93 s
of wall time and 176 CPU s in the cases, the whole bench 6 minutes. The logic's sweeps and its
frequency detector's windows are set for a cki near 4 GHz; the logic is being redrawn to train at
every rate, and the run's rows fail until it is.

**On each rate's own pulse.** The same command with SKACQ_SPICE_JOBS=3 on 1f8e8df, where each
start at a rate runs on the slicer-input pulse measured at that rate (skacq.blocks.params_at_rate;
doc/notes/model-rate-front-end.md): the 8 Gb/s figures unchanged (lock_time_us 2.675, jtol 1.5); of
the 67 continuous-rate starts 34 locked, 27 did not, 6 locked falsely, all six at 4.0 Gb/s (1 to 16
bits in error after lock, two with slips too; one start there locked, two never raised lock), where
on the 8 Gb/s pulse one of the nine locked and none falsely; 4.5, 5.0 and 5.5 Gb/s lock none of 7
(one each at 4.5 and 5.0 before), 6.0 three, 6.5 to 8.0 all. cr_lock_words 2251
(cr_6.50g_warm_b0_c0, 5.929 us), cr_lock_time_us 6.798, cr_false_locks 6, cr_unlocked_starts 27,
cr_jtol_5mhz_4g_uipp 0. bench_cpu_s 663 (blk_cpu_s 489, of which about 95 the eight pulses), the
lock runs 59 s of wall time, 170 CPU s in the cases. A first run on c841810 (the pulses' runs at a
largest step of 2 ps, the same pulses to their last digits or so) gave 33 locked, 29 unlocked, 5
false, cr_lock_words 2743: the counts move by a few starts with the block figures' last digits. Not
tuned: the logic is being redrawn to train at every rate.
