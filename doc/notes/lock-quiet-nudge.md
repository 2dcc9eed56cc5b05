# The quiet clock's nudge: telling a parked clock from one in the dead zone

What failed: the row lock_time_ss_hot (the model bench at ss and 100 C, the worst lock over its 72
starts at most 4 us) was missed at 4.266 us, from the warm start at band 1's code 0 at -1500 ppm
(doc/notes/lock-ss-hot-widened.md). The frequency loop's up flags took the code to 48 and stopped;
32 words with no flag followed, and the frequency lock (lock_detect.sv, N_FLOCK = 32) handed over
with the clock 33 % slow, after which the sweep crossed band 1 (1773 words in all).

Why (doc/notes/fd-reach.md): at band 1's code 48 the cki period was 152 ppm short of exactly 3 UI,
so the data's edges stood still against the clock at a phase where no lone bit fits either of
fd_faster's windows; the circuit does the same on transistors. Such silent periods exist at several
ratios (9/4, 7/3, 12/5, 5/2, 8/3 and 3 UI), while a clock within the dead zone is quiet at every
phase. The hand-over rule, N_FLOCK flag-free words in a row, could not tell the two apart.

## The rule

In the frequency loop's run, once an up has come (cdr_ctrl's up_seen, cleared at every preset of the
frequency loop), N_NUDGE = 16 flag-free words in a row make the code shown to the ring K_F,nudge =
2 LSB higher, and the count goes on there to N_FLOCK = 32:

    nudge[n] = up_seen[n] (q[n] >= N_NUDGE)         (lock_detect; q the flag-free words in a row)
    code[n]  = floor(min(f[n] + K_F,nudge nudge[n], 256 - 2^-FB))   (freq_loop; f itself unchanged)

A flag ends the quiet run and the nudge with it; an up under the nudge steps f by K_F,up as any up
does. f is not touched, so a clock that stays quiet hands over after the same 32 words with the same
code as without the nudge (K_F,up under f after an up). The up direction: the last up said that the
data were faster than the clock.

Why it separates the two (lock_detect.sv's header has the same argument): with a fixed clock of
period T = (p/q) UI the data's edges fall against the clock's on a lattice of spacing UI/q. A clock
off such a period by a fraction d moves them by 8 d T a word (8 cki periods a word), so it stays
silent for N words only while |d| < s / (8 N T), s the silent part of the lattice's spacing (about
0.3 UI at 3 UI: +-400 ppm for 32 words). A clock that was quiet for N1 = 16 words lies within
s / (8 N1 T) of a silent period; after a nudge of D it stays silent for the N2 = 32 - 16 - 3 = 13
words that answer it (2 words of the loop's latency, 1 of the flags') only if it still lies within
s / (8 N2 T). So the nudge moves every parked clock off its period when

    D > (s / (8 T)) (1 / N1 + 1 / N2):   1743 ppm at 3 UI, 1460 at 5/2, 1260 at 9/4, 1140 at 7/3.

A clock within the dead zone takes no lone bit at any phase; the nudge takes it towards the rate
(deeper into the zone) or past it, where the dn flags stay masked by the SW latch: it stays quiet.
The rule reads no window: a redrawn window that widens the dead zone only makes a clock within it
quieter, and the silent part s enters only through the bound above (2 LSB hold it at 3 UI for s up
to 0.41 UI at the smallest step).

Why 2 LSB, not 1: one LSB is 886 to 3940 ppm at ss 100 C and 886 to 7154 ppm over the five points
(the ring tables of the model bench at tt, ss, ff, ff 0 C and ss 100 C in `.ci/run` on ffdbd28,
the same tables as the benches below give; the smallest step at code 254 of each band), under the
bound in the upper part of each band; two LSB are 1772 ppm or more everywhere. The silent periods lie
2.9 % apart or more and 2 LSB are at most 1.43 % (band 0's bottom at ff 0 C), so a nudge does not
land on the next one. On the model at ss 100 C, one LSB left partly silent clocks at 5/2 and 7/3 UI
parked (below). N_NUDGE = 16: 1 / N1 + 1 / N2 is least with N1 and N2 equal. Range checks
(elaboration errors in Icarus, Verilator and yosys): K_F,nudge 1 .. K_F,up; N_NUDGE 0 (no nudge) or
1 .. N_FLOCK - 4; N_FLOCK at least 1.

## Figures

All on the work tree of branch h-logic at 548b28e with the changes of this note not committed
(rtl/freq_loop.sv, rtl/lock_detect.sv, rtl/cdr_ctrl.sv; tests), K_F,nudge = 2 LSB unless said.

The model bench at ss and 100 C, `SKACQ_SPICE_JOBS=2 signoff sim signoff/skacq.toml model --corner
ss --at temp=100 -j 1 --out build/model-ss100` (the block measurements at ss 100 C on transistors,
the fits, the logic on the model; every block figure equal to ffdbd28's):

| row | limit | before (ffdbd28, `.ci/run`) | 1 LSB | 2 LSB (as written) |
|---|---|---|---|---|
| lock_time_ss_hot | at most 4 us | 4.266 (warm_b1_c0_-1500ppm) | 2.979 (warm_b1_c255_-500ppm) | 2.969 (warm_b1_c255_+1000ppm) |
| unlocked_starts_ss_hot | 0 | 0 | 0 | 0 |
| false_locks_ss_hot | 0 | 0 | 0 | 0 |
| lock_starts | at least 20 | 72 | 72 | 72 |
| lock_time_stretch (stretch) | at most 2 us | 4.266 | 2.979 | 2.969 (missed, a stretch row) |
| handover slowest / fastest | - | -34.79 / -10.14 % | -18.34 / -10.55 % | -22.08 / -8.73 % |
| cr_lock_words | at most 2000 | 1315 | 1469 (cr_8.00g_warm_b1_c255) | 1238 (cr_4.50g_warm_b2_c0) |
| cr_lock_time_stretch (stretch) | at most 4 us | 4.108 | 4.235 | 4.251 (cr_4.00g_harm_b2_c97; missed, a stretch row) |
| cr_lock_starts / cr_rates | at least 45 / 9 | 67 / 9 | 67 / 9 | 67 / 9 |
| cr_false_locks / cr_unlocked_starts | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| cr_jtol_5mhz_4g | at least 0.3 UIpp | 0.7 | 0.7 | 0.7 |
| jtol_5mhz | at least 0.3 UIpp | 1.2 | 1.2 | 1.2 |
| bench CPU s (bench_cpu_s; time's user) | - | 995 | 998 (1001) | 903 (905); 7 min 41 s of wall time |

fd_dead_zone_rates was missed in the same run (-0.957 % at 4 Gb/s against at least 2 %: the
detector's window at 4 Gb/s, signoff/pending's fd-faster-4g; not the logic's).

The slowest hand-over of the 2 LSB run (-22.08 %, warm_b2_c0_-2000ppm) is band 2's code 0 itself,
where that start's frequency loop never moved. The worst start (warm_b1_c255_+1000ppm, 2.969 us) and
the next ones hand over in band 1 at 12 to 20 % slow with the rate above band 1's top at this point,
and the coarse sweep then crosses the rest of band 1 and wraps to band 2 (the second open item of
doc/notes/lock-ss-hot-widened.md, not mended here).

The logic bench, `SKACQ_SPICE_JOBS=2 python3 -m skacq.logic_bench --folder build/logic_bench`
(block measurements at tt on transistors, 25 cases): 0 failures, 25 cases, cal_fail_flagged 2,
dead_input_relocks 1, rate_cases 7, rate_step_relocks 2, unknown_outputs 0; bench_cpu_s 455, 4 min
17 s (with 1 LSB: also 25 of 25, 593 CPU s). Its slowest lock, band0_bottom, 3.71 us (1676 words;
2.10 us with 1 LSB, 2.40 us on ffdbd28): a catch above the rate and a failed check restarted the
frequency loop; the hand-overs themselves lay 13 % slow, as before.

The model bench at tt, `SKACQ_SPICE_JOBS=2 signoff sim signoff/skacq.toml model --corner tt -j 1
--out build/model-tt` (2 LSB; the tt point's figures, its block figures equal to ffdbd28's; the
command went on to tt at 0 C and at 100 C, which no row judges: at tt 0 C lock_time 2.444 us, every
start locked at 8 Gb/s and over the continuous-rate run, cr_lock_words 1050, bench_cpu_s 824; the
command was stopped during tt 100 C; 1700 CPU s of user time and 15 min 51 s in all):

| row | limit | before (ffdbd28, `.ci/run`) | 2 LSB (as written) |
|---|---|---|---|
| lock_time | at most 4 us | 2.529 | 2.456 (warm_b1_c255_+1000ppm, 1107 words) |
| lock_starts / false_locks / unlocked_starts | 20 / 0 / 0 | 72 / 0 / 0 | 72 / 0 / 0 |
| lock_time_stretch (stretch) | at most 2 us | 2.529 | 2.456 (missed, a stretch row) |
| handover slowest / fastest | - | -22.20 / -7.26 % | -22.93 / -8.76 % |
| cr_lock_words | at most 2000 | 1520 | 1756 (cr_8.00g_warm_b1_c0) |
| cr_lock_time_stretch (stretch) | at most 4 us | 5.080 | 4.204 (cr_4.00g_harm_b2_c110; missed, a stretch row) |
| cr_lock_starts / cr_rates | 45 / 9 | 67 / 9 | 67 / 9 |
| cr_false_locks | 0 | 0 | 0 |
| cr_unlocked_starts | at most 0 | 0 | **1: missed** (cr_4.50g_warm_b1_c255) |
| jtol_5mhz / cr_jtol_5mhz_4g | at least 0.3 UIpp | 1.5 / 0.7 | 1.5 / 0.7 |
| bench CPU s (bench_cpu_s) | - | 880 | 873 |

The start that did not lock, cr_4.50g_warm_b1_c255 (4.5 Gb/s, warm from band 1's code 255): its
dn flags took the code down band 1 to 24, an up came, the nudge showed 26 for 16 words, and it
handed over at word 149 to the phase loop at code 16 (7.1 % slow): the same word and code as on
ffdbd28, where the coarse sweep caught at word 297 and locked at 545. Here the sweep passed the rate
(code 35) without a catch (its votes, read every 6th word about the pass, ran +6, +6, +7, -8, -7,
-5, -1, -9: no 8 words summed to -24), climbed the rest of band 1 (1000 words), wrapped to band
2's code 0, 26 % above the rate, handed over there on dn pushes (a warm start from below), swept band
2 to the harmonic near twice the rate, whose check failed, and had not locked by word 3000. Only the
clock's phase at the hand-over differed (the trace's phase_ui 0.49 against 0.46 at that word, from
the 16 words at the nudged code); the bang-bang loop's path then diverges, and where the pass of the rate falls
against the data's phase decides the catch, which in band 1's steep eighth at 4 to 4.5 Gb/s holds
the phase for only about K_P,sweep / K_S = 8 words.

The same start with 16 Link seeds (the case's seed + 1000 j; scratch driver on ffdbd28's tt fits and
rate models): 0 of 16 unlocked with the nudge off, 2 of 16 with it (seeds 0 and 3; 15 of the 16
seeds handed over at the same word and code with and without the nudge, the two failures among
them). The 16 starts at 4 and 4.5 Gb/s with 4 seeds
each (64 cases): at tt 0 unlocked with the nudge off, 2 with it (worst lock 1519 and 1996 words); at
ff 0 C 3 unlocked with the nudge off (cr_4.00g_cold twice, cr_4.50g_cold), 3 with 1 LSB, 3 with 2
LSB, each time other starts. So the miss and the wrap that follows it are the coarse sweep's, with or
without the nudge (a few per cent of the starts at 4 and 4.5 Gb/s), and the nudge moves which starts
meet them: on the model bench's fixed draw at tt it put one on a judged row. The row cr_unlocked_starts
is therefore missed at tt with this change, where ffdbd28 met it. What would mend it is the sweep's:
a coarse sweep that tops band 0 or 1 without a catch after a hand-over in that band takes the rate
to lie above the band's top and wraps, and at 4 to 4.5 Gb/s a missed catch there ends in band 2
above the rate with no way back short of a cold restart (the second open item of
doc/notes/lock-ss-hot-widened.md, a sweep that crosses a band, is the same path); not built here.

## Scratch replays on the same fits

The model bench's lock runs (skacq.acquire.model_runs: the 72 starts at 8 Gb/s, the 67 starts of
the continuous-rate run, the two jitter searches), run by a scratch driver (not committed) on the
fits and rate models that the model bench wrote in `.ci/run` on ffdbd28, one cocotb process, with the
logic built here and its parameters overridden. With the nudge off (N_NUDGE = 0) they reproduce that
run exactly (4.266 us, cr_lock_words 1315, cr 4.108 us); at ss 100 C the 1 LSB and 2 LSB replays gave
the model bench's figures above exactly.

Lock words over the starts at ss 100 C (8 Gb/s: 72 starts; cr: 67):

| logic | 8 Gb/s mean / 90th percentile / worst | cr mean / 90th / worst | hand-overs under -15 % / -25 % (of 186 or 187) |
|---|---|---|---|
| no nudge | 953 / 1197 / 1773 | 841 / 1170 / 1314 | 19 / 1 |
| 1 LSB | 929 / 1180 / 1361 | 846 / 1165 / 1468 | 21 / 0 |
| 2 LSB | 936 / 1198 / 1353 | 836 / 1116 / 1237 | 15 / 0 |

Every start's lock word moved (the nudge changes the clock's phase at the hand-over, and the sweep's
catch falls elsewhere: signoff/pending's lock-time-sensitivity), by -630 to +392 words with 1 LSB and
-564 to +559 with 2 LSB; the mean is unchanged within the spread, the tail of 1773 words is gone.
With 1 LSB two starts showed a nudge left unanswered at a partly silent period: cr_8.00g_warm_b1_c255 nudged at band 1's codes 136 and
144 (-19 %, near 5/2 UI) and handed over at -19.4 %, then nudged at band 2's code 33 (-14 %, near 7/3
UI) and handed over at -16.2 %, 1468 words; cr_6.00g_warm_b0_c255 handed over at band 0's code 203
(-15 %, near 7/3 UI at 6 Gb/s, 1346 ppm a code) where without the nudge its ups had taken it to the
band's top. With 2 LSB the first climbed to -12 % in band 1 and locked in 1013 words.

The same replay at ff and 0 C, 2 LSB: lock_time 2.718 us over the 72 starts (2.462 on ffdbd28), all
locked, none false; the continuous-rate run 1007 words worst (1187) but one start unlocked:
cr_4.00g_warm_b2_c255 (4 Gb/s, from band 2's top) descended into band 1, handed over twice at 5 to
7 % slow, and its second coarse sweep passed the rate without a catch, topped band 1 and wrapped to
band 2, whose bottom lies 27 % above the rate: no lock in 3000 words. Its hand-overs' codes are those
that the rule without the nudge gives (K_F,up under f); the missed catch is the coarse sweep's (one
in some tens, cdr_ctrl's header), met here at a phase that the nudge moved. At ff 0 C only the 8 Gb/s
starts are judged (lock_time_ff_cold, unlocked_starts_ff_cold, false_locks_ff_cold); the
continuous-rate rows sit at tt, ss and ff. At ff, 2 LSB: 2.521 us (2.602), cr 1194 words (1299), cr
4.112 us, all locked, none false.
At ss, 2 LSB: lock_time 3.416 us (2.661 on ffdbd28; warm_b1_c0_+1500ppm, whose check failed with the
clock 0.13 % under the rate and whose warm restart handed over again at 12 % slow), cr 1210 words
(1250), 4.297 us, all locked, none false. These scratch figures are not the benches'.

## Tests

`python3 -m pytest -q tests/test_logic_rtl.py tests/test_logic_loop.py tests/test_logic_lint.py
tests/test_logic_synth.py tests/test_logic_bench.py tests/test_logic_fault.py tests/test_acquire.py`:
all pass. New: freq_loop shows floor(f + K_F,nudge), f untouched, held at 255; lock_detect's nudge
at N_NUDGE quiet words once armed, not at N_NUDGE - 1, dropped by a flag, by armed 0 and by fd_run
0, and at the design's 16 of 32 (the flock at 32, not 31); cdr_ctrl with N_FLOCK 8 and N_NUDGE 4: a
quiet clock after an up is shown K_F,nudge higher from the 4th quiet word and hands over after the
8th at 100 (K_F,up under f, as with the nudge off, also tested), a parked clock answers its nudge
and the frequency loop climbs on, a flag as the 4th quiet word moves the nudge 4 words later, no up
in the run gives no nudge; the range checks stop the build at N_NUDGE = N_FLOCK - 3, -1,
K_F,nudge 0 and K_F,up + 1 and pass at the bounds; on the model (test_logic_loop), a ring table with
band 1's code 48 at exactly 3 UI: the design as written parks there, is nudged after 16 quiet words,
flags within 8 words and climbs past 56, while with N_NUDGE = 0 it hands over at 48 after 32 quiet
words (the phase loop at 40).

## Not run

- The model bench at ss, ff and ff 0 C (the scratch replays above stand in, on ffdbd28's fits); a
  whole `signoff run`; `.ci/run`.
- The flow (OpenROAD) on the changed logic: the nudge adds a 17-bit add and compare before the code
  output of the frequency loop; its slack is not measured.
- Transistors at the nudged codes; the rule with the redrawn fd_faster window (the bound above says
  how wide a silent part 2 LSB cover).
- A mend for the coarse sweep's missed catch at 4 to 4.5 Gb/s, and its wrap into band 2 above the
  rate: not built; cr_unlocked_starts stays missed at tt with this change.
- The datasheet's and the README's tables (from a recorded signoff run) and signoff/pending are as
  they were: lock_time_ss_hot stands there at 4.266 us until a whole run records the figure above.
