// cdr_ctrl: the slice's control logic on clk_word (500 MHz): band selection, the frequency loop
// on the bidirectional frequency detector's flags, the frequency lock, an upward sweep that
// brings the phase loop in, a check that the phase loop holds the data, the second-order phase
// loop on the Alexander votes, lock, its watch and calibration failure. It drives the ring's
// band and DAC code and the detector's fd_en.
//
// Acquisition, state by state (state output, 4 bits). Bands: 0 the lowest, 1 the middle, 2 the
// top (it holds 4 GHz at 8 Gb/s); band is a two-bit code and is never 3.
//   0 IDLE    en low: fd_en 0, lock 0, band and code held at the last starting point (band 2
//             code 0 after reset).
//   1 CLEAR   N_CLR words with fd_en low, at the starting point (band 2 code 0, or init_band and
//             init_code as read when en started a warm acquisition, or the band and code of a
//             warm restart below): the detector's SW latch and both halves are cleared, so every
//             acquisition starts from a known detector.
//   2 BAND    fd_en 1, the band selection (band_select, the paper's section 2.2 extended to three
//             bands): band 2 code 0; two up flags within N_BAND words keep band 2; fewer: band 1
//             code 0 and the same wait, two ups keep band 1; fewer again: band 0 code 0. A warm
//             start skips it.
//   3 FREQ    fd_en 1, freq_loop: +K_F,up a word with fd_up, -K_F,dn a word with fd_dn (which
//             the detector masks once an up has come). A code that saturates with the flags
//             still pushing (N_SAT_UP up pushes at a top, N_SAT_DN dn pushes at a bottom) moves
//             to the next band that way, or fails (band_select). lock_detect counts words with no
//             flag; at N_FLOCK (the paper's frequency lock, section 2.3) the code goes to the
//             phase loop (the hand-over), except at code 255 of band 0 or 1 with no move down
//             made, where a quiet top moves up to the next band's code 0 instead (the phase loop
//             would only sweep past that top). The nudge: after an up in this run (up_seen),
//             N_NUDGE = 16 quiet words show the code K_F,nudge = 2 LSB higher (lock_detect's
//             nudge, freq_loop's code; f, and so the hand-over's code, unchanged) and the count
//             goes on there to N_FLOCK: a clock parked at a silent period far below the rate (a
//             fixed clock meets the data's edges at a few phases only, and at some no lone bit
//             fits fd_faster's windows: at 3 UI, a third slow, and at 9/4 to 8/3 UI; 2 LSB, 1772
//             ppm or more, exceed the 1743 ppm that a clock quiet for 16 words must move at 3 UI
//             to leave its period for the 13 words that answer the nudge) flags within a few
//             words of the nudge and the frequency loop climbs on, while a clock within the dead
//             zone stays quiet and hands over after the same N_FLOCK words at the same code as
//             without the nudge (the equation and why: lock_detect's header). It was added for the
//             start at ss 100 C that handed over with the clock 33 % slow at band 1's code 48, 152
//             ppm short of 3 UI, and locked after 1773 words (doc/notes/fd-reach.md,
//             doc/notes/lock-quiet-nudge.md). fd_faster gives no up until the data are faster
//             than the clock by its dead zone, and its up flags come seldom and in bursts near
//             the dead zone, so the hand-over lands with the clock slow by about the dead zone
//             or more: on the link model with the ring's measured table, from every start of
//             skacq.acquire.default_starts, 6.9 to 14.4 % slow of the data rate at tt, 7.3 to
//             16.1 % at ss and 2.7 to 16.5 % at ff (the model bench of the signoff run on
//             4cbdd1a, handover_fastest_pct and handover_slowest_pct; with 16
//             words in place of 32, 2.6 to 32 % slow on the synthetic table:
//             doc/notes/logic-three-bands.md). The upward sweep acquires the rest, at about 50
//             words (100 ns) of lock time for each % of the hand-over's error. After an up flag in
//             this run of the frequency loop (up_seen) the phase loop starts K_F,up below the
//             frequency loop's code (at the code before its last up step): an up says that the
//             data were faster than the clock before that step, but the step itself (8 LSB, 3 to
//             6 % at a band's bottom, where the ring's code step is 0.4 to 0.7 %) can carry the
//             clock past the data where the detector's dead zone is smaller than a step (4 to 5
//             Gb/s: the model's up flags come from about 3 % slow at a 2 GHz cki), and the upward
//             sweep from a clock 1 to 3 % fast never met the rate (it topped the band, wrapped
//             and, in band 2, swept on to twice the data's rate: doc/notes/logic-any-rate.md).
//             Without an up (a descent on the dn flags alone) the clock is already below.
//             K_F,dn is 4 LSB (it was 2): until an up sets the detector's SW latch its dn flags
//             come in about 95 % of words at any clock error (skacq.link.fd_flag_rates on the tt
//             fit: 0.91 to 0.97 a word from -10 to +10 % at 2 and at 4 GHz), so the loop descends
//             by K_F,dn a word until the first up; at 2 LSB a descent from band 2's top to 4 or
//             4.5 Gb/s took 1300 to 1500 words at ff and ss 100 C.
//   4 SWEEP   fd_en 0 (the detector is cleared), phase loop with its integral swept
//             upwards by K_S a word (coarse). Once the clock passes the data rate the votes
//             fight the sweep (lock_detect.catch): the integral backs off by K_B -> FINE. At
//             the top of band 0 or 1 -> CLEAR and the frequency loop again from the next band's
//             code 0 (warm, from below: band_select's from_below): the detector's up flags take
//             that band's bottom to within its dead zone faster than a sweep from there, which
//             would also pass through the slips far below the data rate where a catch comes by
//             chance; with none (the data within the dead zone above that bottom) its dn pushes
//             at code 0 (N_SAT_DN, the data's long runs) or its frequency lock hand over there,
//             never a move back down (which went round between two bands that overlap by less
//             than the dead zone: doc/notes/logic-band-cycle.md); at the top of band 2, or after
//             SWEEP_MAX LSB without a catch -> CLEAR (acquisition again, cold);
//             a sweep that reaches the top of band 2 in N_TOPPED acquisitions in a row -> FAIL
//             (the data are faster than band 2's top by less than the detector's dead zone; one
//             coarse sweep in some tens on the model misses its catch, so two in a row are not
//             taken as a failure).
//   9 FINE    the same with the fine sweep K_S,fine, from K_B below the coarse catch: it meets
//             the data rate slowly enough for the loop to hold the phase at once -> SETTLE on
//             its catch, which reads the 32-word vote sum (lock_detect.catch_fine) in place
//             of the coarse catch's 8 words: near the data rate a loop that still slips gives
//             its votes in runs of a few words, which the 8-word average took for a hold (the
//             check failed and the restart cost about 400 words); FINE_MAX LSB without a catch
//             (the coarse catch came by chance below the data rate) -> SWEEP, on from there.
//             K_B is 4 LSB: the coarse catch comes some words after the sweep has passed the
//             data rate, and from 2 LSB below it the fine sweep could start above the rate.
//   5 SETTLE  phase loop alone for N_SETTLE words -> CHECK. N_SETTLE = 64 (it was 32): on the tt
//             fit of this design's block measurements (ckq's delay restated at 4 GHz, 61.4 ps
//             in place of 62.9) the logic bench's dead_input case failed its checks four times
//             in a row with the clock at the rate after the data returned: the -K_PR phase was
//             answered by 9 to 12 steps (T_CHECK 12) and the +K_PR phase by 28 to 32, the
//             integral still about 0.4 LSB above the rate after 32 words; with 64 the case
//             locks 1.25 us after the data's return (doc/notes/logic-any-rate.md).
//   6 CHECK   phase loop, and lock_detect's lock check: an offset of -K_PR and then
//             +K_PR on the code, each W_CHECK words, must each be answered by T_CHECK
//             proportional steps summed over it, against the offset.
//             The check also counts its words whose votes all sit at even or all at odd bit
//             positions of the word (one_side): with the clock at twice the data's rate each bit
//             is sampled twice and every transition, so every vote, falls at one parity, while at
//             the data's rate a PRBS word has votes at both in all but about 2 % of words; 2 T_HARM
//             such words of the check's 4 W_CHECK fail it (a harmonic lock holds the phase and
//             would pass the offsets' test: the model saw one at 4 Gb/s from band 1's bottom).
//             Passed -> LOCK; failed (the loop slips, a catch by chance) -> back-off by K_B
//             and FINE, N_RETRY times after a hand-over (none as set; one retry was tried for the
//             continuous-rate mode and left the worst start at ss 100 C at 8 Gb/s 280 words later,
//             a chance catch 33 % below the rate retried by fine sweeps in place of the detector's
//             up flags: doc/notes/logic-any-rate.md); the next failure -> CLEAR
//             and the frequency loop again from the band and the integral's code (a warm restart: a
//             catch by chance far below the data rate, where the votes of a slipping loop can
//             pull down for many words, is left by the detector's up flags, not by more fine
//             sweeps).
//   7 LOCK    lock 1, phase loop; the check again when the votes turn over T_REV times or
//             more in a block of W_REV words (and every N_CHECK words if N_CHECK > 0); lock
//             stays 1 during a check. lock_detect.lost (integral drift beyond M_LOST, votes
//             pushing one way for N_LOST words, T_HARM one-sided words in a block of W_REV words:
//             the data's rate halved under a held lock, or two failed checks in a row) -> CLEAR
//             (acquisition again, cold, lock 0); lock_detect.dead -> WAIT (lock 0).
//   8 FAIL    cal_fail 1, lock 0, fd_en 0, code and band held: no band reaches the data rate
//             (band_select.fail, the sweep topped band 2 N_TOPPED times, or N_RESTART restarts
//             of one acquisition, below); left only through en low or reset.
//  10 WAIT    the data have stopped (lock_detect.dead: N_DEAD words in a row with no vote bit
//             and no frequency flag, in any state from CLEAR to LOCK): lock 0, fd_en 0, band 2
//             code 0 (the cold start's point); the first word with a vote -> CLEAR and a cold
//             acquisition. The restart count is cleared: a dead input never walks the logic into
//             FAIL (every restart takes longer than N_DEAD words: the band selection alone waits
//             N_BAND words a band, and a sweep with no votes crosses a band in about 1000 words),
//             and with no votes the logic waits here rather than acquiring for ever.
// Any rate of the continuous-rate mode (4 to 8 Gb/s: cki 2 to 4 GHz, clk_word 250 to 500 MHz; every
// count below is in words of clk_word, so the same at any rate). The bands, on the five fits of the
// link model (tt, ss, ff, ff 0 C, ss 100 C): 2 GHz lies in band 0 (and within the detector's dead
// zone above band 1's bottom at tt, ss and ff), 2.25 to 3.5 GHz in band 1 (3 GHz also at band 2's
// bottom at tt, ss, ff 0 C), 4 GHz in band 2. A cold start tries band 2's bottom, then band 1's,
// then takes band 0: N_CLR + N_BAND = 50 words before the frequency loop runs at a rate in band
// 2, 98 at one in band 1 and 98 in band 0 (each band's window is N_BAND words, ended early by
// the second up). So trying band 2 first costs a rate in band 0 96 words of the 2000, under 5 %;
// the order is kept for the 8 Gb/s rows. Then the frequency loop climbs 8 LSB an up (ups come in
// bursts, every few words far below the rate) or descends 4 LSB a word on dn flags (about 95 % of
// words until the first up), with N_SAT_DN = 256 words at a band's bottom before a move down and
// 2 up pushes at a top before a move up; it hands over 0 to 35 % slow (up to 33 % at band 1's
// bottom at ss 100 C without the nudge, the clock parked at 3 UI; with it the model bench's 72
// starts at 8 Gb/s handed over 9.1 to 22.1 % slow at tt and 10.1 to 22.4 % at ss 100 C on 9b2ce8d,
// the slowest at a band's bottom), the coarse sweep climbs about 0.06 % a word (K_S
// at mid-band; the same in % at half K_S in the steep eighth), and the catch, the fine sweep (to
// FINE_MAX: 192 words), SETTLE (64) and CHECK (128) add 250 to 450 words; a failed check restarts
// the frequency loop warm (300 to 700 words). The worst start is therefore the one that needs the
// most band moves and the longest sweep: at 8 Gb/s a warm start below band 2 or at its bottom
// (ups through band 0 or 1, a hand-over deep below the rate, a sweep and a wrap to band 2, or a
// failed check's restart: 1001 / 1109 / 1855 / 734 / 1791 words at tt / ss / ff / ff 0 C / ss
// 100 C over the 72 starts at -2000 to +2000 ppm, from band 0's code 0 at tt and ff, band 1's
// code 255 at ss and code 0 at ss 100 C, band 2's code 0 at ff 0 C, before the nudge; with the
// nudge and the input buffer drawn for matching, on the model bench (signoff sim model at each
// point alone on 9b2ce8d's logic and cells): 2.942 / 2.783 / 3.065 / 1.982 / 2.850 us, from a cold
// start at -2000 ppm at tt, band 0's code 0 at +500 ppm at ss and at -500 ppm at ff and ff 0 C,
// band 0's code 255 at -1500 ppm at ss 100 C; doc/notes/lock-quiet-nudge.md), and at 4 to 4.5 Gb/s a warm
// start at band 2's top (a descent
// through two bands with a wait of N_SAT_DN at each bottom: 1100 to 1800 words). Over the 67 rate
// starts (4.0 to 8.0 Gb/s in steps of 0.5, warm from both ends of every band, cold, and at the
// harmonic and the subharmonic clock) the worst was 1353 / 1233 / 1413 / 942 / 1920 words, no
// harmonic lock, every start locked; at 6 Gb/s one start at ff 0 C and three at ss 100 C lock with
// the clock right and the model's data path giving 1 or 2 bit errors after lock (its eye at 6 Gb/s:
// false locks to the judge); the slowest at ss 100 C (warm at band 2's bottom at 6 Gb/s, the data
// 3.7 % under it: a single up there kept the clock in band 2 and its sweep topped it) needed 1920
// words (doc/notes/logic-any-rate.md: the scratch driver on scratch fits of the block
// measurements, the logic before the nudge). With the nudge, on the model bench with the first
// input buffer: 1756 words at tt (cr_8.00g_warm_b1_c0) and one start of 67 unlocked (4.5 Gb/s warm
// from band 1's code 255: its coarse sweep from 7 % slow in band 1's steep eighth passed the rate
// without a catch, topped band 1 and wrapped to band 2, whose bottom lies 26 % above the rate, and
// had not locked in 3000 words), 1238 words at ss 100 C with every start locked. With the nudge and
// the input buffer drawn for matching (the same runs as above, 9b2ce8d): 1254 / 1251 / 1184 / 980
// / 1822 words at tt / ss / ff / ff 0 C / ss 100 C (cr_8.00g_warm_b1_c255, cr_7.50g_warm_b0_c0,
// cr_4.00g_warm_b2_c255, cr_7.00g_warm_b1_c255, cr_7.50g_warm_b1_c0), no false lock, every start
// locked but one at ff 0 C (4 Gb/s warm from band 1's code 0: lock at word 2907, past the 2000).
// Such a miss and wrap comes without the nudge too (3 of 64 starts at 4 and 4.5 Gb/s with other
// seeds at ff 0 C, as with it): doc/notes/lock-quiet-nudge.md.
// Restarts: each wrap (SWEEP or FINE at the top of band 0 or 1), each sweep that tops band 2 or
// runs SWEEP_MAX LSB without a catch, and each failed check that restarts the frequency loop
// counts one; the restart after N_RESTART of them goes to FAIL instead. The count clears when
// lock rises (a lost lock starts a new acquisition with the count at 0), in WAIT, and with en low
// or reset. N_RESTART = 8: on the link model with the 30 starts of skacq.acquire.default_starts
// no start took more than 2 restarts before its lock (tt, ss, ff, ff 0 C and ss 100 C: scratch fits
// of the block measurements and lock runs on this design, doc/notes/logic-restarts.md), so 8 is
// four times the most seen; each restart costs about 100 to 1000 words (a full sweep of a band
// 1020), so 8 bound an acquisition that can't lock to under about 20 us before cal_fail, and a
// cycle that the logic has no other guard against ends there.
// en low in any state -> IDLE.
//
// Ports (all on the rising edge of clk = clk_word; inputs read at that edge):
//   data[15:0]  the data word (bit i = data{i}, data0 the oldest); not used by the loops, kept
//               for the slice's contract
//   up[15:0], dn[15:0]  Alexander votes of the word (one a transition; up = clock late)
//   fd_up, fd_dn  the frequency detector's flags (at least one pulse in the word before)
//   en     1 = acquire and track; 0 = idle
//   warm, init_band[1:0], init_code[7:0]  starting point of an acquisition that en starts: warm
//          0 = the band selection from band 2 code 0; warm 1 = the frequency loop from init_band
//          (0 .. 2; 3 is taken as 2) and init_code (LSB). Added to the block list's ports: the
//          bidirectional detector can acquire from any code, and the model's starting points
//          (both ends of each band) and a host that keeps the last lock's code use it. An
//          acquisition restarted after a lost lock or a failed sweep is cold; one restarted
//          after failed checks is warm (CHECK above).
//   rst_n  asynchronous reset, active low
//   code[7:0]  ring DAC code (LSB, about 0.2 % of the ring's frequency near 4 GHz)
//   band[1:0]  the ring's band (band[0] to the ring's band0, band[1] to band1): 0 the lowest,
//          1 the middle, 2 the top; never 3
//   fd_en  frequency detector enable (0 clears it)
//   lock   1 = the phase loop holds the data (state LOCK)
//   cal_fail  1 = no band reaches the data rate (state FAIL)
//   state[3:0]  the acquisition state above. Added to the block list's ports: the bench prints
//               it at a failing word, and a status register can read it.
//
// Loop equations (datasheet gains; FB fractional bits, 1 LSB = one DAC code):
//   frequency loop  f[n+1] = f[n] + K_F,up fd_up[n] - K_F,dn fd_dn[n] (1 - fd_up[n])
//                   code[n] = floor(f[n] + K_F,nudge nudge[n])   (held at 255)
//                   nudge[n] = up_seen[n] (q[n] >= N_NUDGE)   (q: flag-free words in a row)
//   phase loop      v[n] = sum(up[n]) - sum(dn[n])   (votes a word, -16 .. 16)
//                   i[n+1] = i[n] + K_I v[n] + K_S sweep[n]   (K_S,fine in FINE; K_I held in a check)
//                   y[n+1] = i[n+1] + K_P sign(v[n]) + K_PR probe[n]   (K_P,sweep in SWEEP)
//                   code[n+1] = sigma-delta(y[n+1])  (first order on clk_word, dithers the LSB)
// The code LSB (about 0.2 %) is far coarser than an integral path needs: the loops carry FB
// fractional bits and a first-order sigma-delta dithers the LSB, in place of a wider DAC (the
// idac cell stays 8 bits; a held code LSB for one 2 ns word moves the phase by about 0.03 UI).
// Latency: the votes of the word read at an edge set the code presented after that edge; in the
// slice (and the model) that code acts from the second period after the one whose votes it took.
// Parameters KF_UP, KF_DN, KF_NUDGE, KP, KP_SWEEP, KPR, KI, KS, KS_FINE, KB are in LSB * 2^FB (KI a
// vote, KS and KS_FINE a word). Range checks (elaboration errors, in freq_loop and lock_detect):
// KF_NUDGE 1 .. KF_UP; N_NUDGE 0 (no nudge) or 1 .. N_FLOCK - 4 (the nudged code reaches the ring
// two words after it is shown and its flags a word later, so at least one word must remain).
// Every output is decoded from registers only (no path from an input to an output).
// Gain schedule: with the integral's code under CODE_STEEP (32, the lowest eighth of a band) the
// phase loop runs at half of every gain and FINE_MAX is halved (phase_loop's steep). The ring's
// code step there is 0.4 to 0.7 % (0.2 to 0.3 % at mid-band, 0.1 to 0.2 % at the top; the five
// fits), so K_P,sweep of 2 LSB was about 1 % at band 1's bottom at ff: with the two words from a
// vote to the clock the coarse sweep ran a limit cycle of 4 to 5 LSB from word to word, its votes
// alternated +8 and -8, and it passed the data rate at 4.5 Gb/s without a catch. 64 was tried
// first: it held the same on the five fits but failed the logic bench's cycle_between_bands case,
// whose synthetic band 2 has an even code step (a check failed with the clock at the rate at code
// 52, at half gains: 3 of 8 seeds of that case over 4 us, against 1 of 8 at 32 and at the logic of
// 1f815e7; doc/notes/logic-any-rate.md).
// The phase loop's gains (K_P, K_P,sweep, K_PR, K_I, K_S, K_S,fine, K_B, with FINE_MAX and
// M_LOST in LSB) are half of what they were on the two-band ring: with the three-band ring's
// code step at ff (about 0.2 % a code near 4 GHz) a 4 LSB sweep step and its two words of
// latency made a limit cycle of about +-0.3 UI, the coarse sweep passed the data rate without a
// catch, and the votes of the loop slipping 1.3 to 2.5 % below the data rate averaged against the
// sweep (a catch by chance, inside the detector's dead zone, so that a warm restart came back
// to it): one start of thirty never locked at ff (doc/notes/logic-ff-false-catch.md). The
// fine sweep's own catch and K_B of 4 LSB followed, for the slow corner hot and doubled wires
// (doc/notes/logic-fine-catch.md).
// K_I is 1/128 LSB a vote (it was 1/64): with the DAC drawn for matching and the band plan that
// reaches 1.75 GHz hot, the model at ff saw the locked phase wander 0.070 UI rms, 0.32 UI from
// the eye's middle at worst, and one start of thirty took a bit error after lock (a false lock);
// at 1/128 the wander is 0.060 UI rms and 0.18 UI at worst, and every start locks at tt, ss and
// ff (doc/notes/logic-ki-wander.md).
// Parameters that depend on the ring's table (its code step in ppm, its bands' reach) are the
// gains above and N_BAND, N_SAT_UP, N_SAT_DN, N_FLOCK, N_NUDGE, KF_NUDGE, SWEEP_MAX, FINE_MAX,
// M_LOST; they were set on the synthetic three-band table (skacq.link.synthetic_ring_table: about
// 0.14 % a code near 4 GHz) and are retuned on the ring's measured one (N_NUDGE and KF_NUDGE were
// set on the measured one: the nudge must exceed a silent span, lock_detect's header).
// Reset values (rst_n low): state IDLE, code 0, band 2, fd_en 0, lock 0, cal_fail 0, topped 0,
// retries 0, restarts 0, warm_up 0, up_seen 0; every register of the submodules as stated in their headers.
module cdr_ctrl #(
    parameter int FB        = 8,     // fractional bits of the code registers
    parameter int KF_UP     = 2048,  // K_F,up: 8 LSB a word with fd_up
    parameter int KF_DN     = 1024,  // K_F,dn: 4 LSB a word with fd_dn
    parameter int KP        = 256,   // K_P: proportional step, 1 LSB
    parameter int KP_SWEEP  = 512,   // K_P,sweep: proportional step of the coarse sweep, 2 LSB
    parameter int KPR       = 192,   // K_PR: the lock check's offset, 0.75 LSB
    parameter int KI        = 2,     // K_I: integral gain, 1/128 LSB a vote
    parameter int KS        = 64,    // K_S: coarse sweep, 1/4 LSB a word
    parameter int KS_FINE   = 16,    // K_S,fine: fine sweep, 1/16 LSB a word
    parameter int KB        = 1024,  // K_B: back-off after the coarse catch, 4 LSB
    parameter int N_CLR     = 2,     // words of fd_en low before each acquisition
    parameter int N_BAND    = 48,    // words waited for an up flag at each band's bottom
    parameter int N_SAT_UP  = 2,     // up pushes at the top of a band before a band move or failure
    parameter int N_SAT_DN  = 256,   // dn pushes at the bottom of a band before a band move or failure
    parameter int N_FLOCK   = 32,    // flag-free words for frequency lock
    parameter int N_NUDGE   = 16,    // flag-free words after an up before the nudge (0: none)
    parameter int KF_NUDGE  = 512,   // K_F,nudge: the nudge, 2 LSB
    parameter int SWEEP_MAX = 255,   // LSB swept without a catch before acquiring again
    parameter int FINE_MAX  = 12,    // LSB of fine sweep without a catch before the coarse sweep again
    parameter int N_RETRY   = 0,     // failed checks after a hand-over that go back to the fine sweep
    parameter int N_TOPPED  = 3,     // acquisitions in a row whose sweep tops band 2 that are a failure
    parameter int N_RESTART = 8,     // restarts of one acquisition allowed; the next one is a failure
    parameter int N_DEAD    = 64,    // words with no vote and no flag that say the data have stopped
    parameter int LK        = 3,     // vote sum (a boxcar) over the last 2^LK words
    parameter int T_CATCH   = 3,     // votes a word against the sweep, on the 8-word mean, that are a catch
    parameter int LKF       = 5,     // the fine sweep's catch: vote sum over the last 2^LKF words ...
    parameter int T_CATCH_F = 3,     // ... and the votes a word against the sweep that are its catch
    parameter int N_SETTLE  = 64,    // words from the catch to the check
    parameter int W_CHECK   = 32,    // words of each phase of the lock check (a power of two)
    parameter int T_CHECK   = 12,    // proportional steps summed over a check's phase that answer it
    parameter int N_CHECK   = 0,     // words of lock between periodic checks (0: none)
    parameter int W_REV     = 64,    // words of a block of the reversal count (a power of two)
    parameter int T_REV     = 28,    // vote sign reversals in a block that start a check
    parameter int M_LOST    = 12,    // LSB of integral drift from the lock code that is lost lock
    parameter int T_LOST    = 6,     // votes a word, one way ...
    parameter int N_LOST    = 64,    // ... for this many words in a row, that is lost lock
    parameter int T_HARM    = 16,    // one-sided words in a block of W_REV (2 T_HARM in a check): a harmonic
    parameter int CODE_STEEP = 32    // integral codes under this run the phase loop at half its gains
) (
    input  logic        clk,
    input  logic        rst_n,
    /* verilator lint_off UNUSEDSIGNAL */  // the recovered word: kept on the port for the slice's contract; the loops read the votes and flags only
    input  logic [15:0] data,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic [15:0] up,
    input  logic [15:0] dn,
    input  logic        fd_up,
    input  logic        fd_dn,
    input  logic        en,
    input  logic        warm,
    input  logic [1:0]  init_band,
    input  logic [7:0]  init_code,
    output logic [7:0]  code,
    output logic [1:0]  band,
    output logic        fd_en,
    output logic        lock,
    output logic        cal_fail,
    output logic [3:0]  state
);
    localparam logic [3:0] S_IDLE = 4'd0, S_CLEAR = 4'd1, S_BAND = 4'd2, S_FREQ = 4'd3,
                           S_SWEEP = 4'd4, S_SETTLE = 4'd5, S_CHECK = 4'd6, S_LOCK = 4'd7,
                           S_FAIL = 4'd8, S_FINE = 4'd9, S_WAIT = 4'd10;
    localparam int CW = $clog2(N_CLR + 1);
    localparam int RW = $clog2(N_RESTART + 1);
    localparam logic [7:0] KB_CODE = 8'(KB >> FB);   // the back-off in whole LSB
    localparam logic [1:0] BAND_TOP = 2'd2;           // the top band (bands 0, 1, 2; never 3)

    logic [3:0]        st;
    logic [CW-1:0]     clr_count;
    logic [7:0]        sweep_start;  // integral code where the sweep began (or wrapped)
    logic              warm_go;      // this acquisition starts warm (latched when en starts it)
    logic              warm_up;      // ... from below, after a wrap (band_select's warm_above)
    logic [RW-1:0]     restarts;     // restarts of this acquisition (wraps, topped or long sweeps, checks)
    logic              restart_now;  // a restart is due this word ...
    logic              give_up;      // ... and it is one too many: FAIL
    logic              live;         // the word has a vote bit or a frequency flag
    logic              one_side;     // the word's votes all sit at even or all at odd bit positions
    logic [1:0]        warm_band;    // init_band and init_code, latched with warm_go
    logic [7:0]        warm_code;
    logic signed [5:0] v;
    logic [4:0]        n_up, n_dn;
    logic              wrap;         // the sweep goes on from the band above, code 0
    logic signed [9:0] swept;        // integral code above sweep_start (LSB)
    logic              steep;        // the integral's code is under CODE_STEEP: half gains (phase_loop)
    logic signed [9:0] fine_max;     // FINE_MAX, halved with the gains where steep

    // submodule wires
    logic       bs_start, bs_start_warm, bs_preset, bs_selecting, bs_fail, bs_can_rise;
    logic       top_move;     // a quiet top of a lower band: move up, no hand-over
    logic       handover;     // the frequency loop hands the code to the phase loop
    logic [1:0] bs_band;
    logic [7:0] bs_preset_code;
    logic       fl_active, fl_sat_up, fl_sat_dn;
    logic [7:0] fl_code;
    logic [8+FB-1:0] fl_f, pl_preset_f;
    logic       pl_preset, pl_active, pl_sweep, pl_fine, pl_back, pl_i_top;
    logic [1:0] topped;       // acquisitions in a row whose sweep reached the top of band 2
    logic [1:0] retries;      // failed checks since the frequency loop's last hand-over
    logic [7:0] pl_code, pl_i_code;
    logic       ld_flock, ld_catch, ld_catch_f, ld_settled, ld_lost, ld_dead, ld_check_go;
    logic       ld_nudge;     // the quiet clock's nudge: K_F,nudge on the frequency loop's code
    logic       bs_from_below;
    logic       up_seen;      // an up flag came in this run of the frequency loop (since its preset)
    logic [8+FB-1:0] ho_f;    // the hand-over's code: K_F,up under the frequency loop's after an up
    logic       catch_now;    // the catch of the present sweep: coarse (8 words) or fine (32)
    logic       ld_probe_dn, ld_probe_up, ld_check_busy, ld_check_done, ld_check_ok;

    // summed votes of the word: each count a balanced tree of adds (pairs, fours, eights, the
    // word), four adds deep in place of a chain of sixteen, so that the word's votes reach the
    // phase loop's registers within the 2 ns word at the slow corner (the flow's setup slack)
    function automatic logic [4:0] count16(input logic [15:0] x);
        logic [1:0] c2 [8];
        logic [2:0] c4 [4];
        logic [3:0] c8 [2];
        for (int j = 0; j < 8; j++) c2[j] = 2'(x[2*j]) + 2'(x[2*j+1]);
        for (int j = 0; j < 4; j++) c4[j] = 3'(c2[2*j]) + 3'(c2[2*j+1]);
        for (int j = 0; j < 2; j++) c8[j] = 4'(c4[2*j]) + 4'(c4[2*j+1]);
        return 5'(c8[0]) + 5'(c8[1]);
    endfunction

    always_comb begin
        n_up = count16(up);
        n_dn = count16(dn);
        v = $signed({1'b0, n_up}) - $signed({1'b0, n_dn});
    end

    assign catch_now     = (st == S_FINE) ? ld_catch_f : ld_catch;
    assign steep         = pl_i_code < 8'(CODE_STEEP);
    assign fine_max      = steep ? 10'(FINE_MAX / 2) : 10'(FINE_MAX);
    assign swept         = $signed({2'b00, pl_i_code}) - $signed({2'b00, sweep_start});
    assign wrap          = (st == S_SWEEP || st == S_FINE) && pl_i_top && !catch_now && bs_band != BAND_TOP;
    assign bs_start      = (st == S_CLEAR) && (clr_count == CW'(1)) && !warm_go;
    assign bs_start_warm = (st == S_CLEAR) && (clr_count == CW'(1)) && warm_go;
    assign fl_active     = (st == S_FREQ);
    assign live          = (up != 16'd0) || (dn != 16'd0) || fd_up || fd_dn;
    assign one_side      = (((up | dn) & 16'h5555) != 16'd0) != (((up | dn) & 16'hAAAA) != 16'd0);
    assign top_move      = (st == S_FREQ) && ld_flock && !bs_preset && fl_f[8+FB-1:FB] == 8'd255 && bs_can_rise;
    assign handover      = (st == S_FREQ) && (ld_flock || (fl_sat_dn && bs_from_below)) && !bs_preset &&
                           !top_move && !bs_fail;
    // the restarts that count (state machine below): a wrap, a sweep that tops band 2 or runs
    // SWEEP_MAX, a failed check that restarts the frequency loop
    assign restart_now   = ((st == S_SWEEP || st == S_FINE) && !catch_now &&
                            (wrap || (!((st == S_FINE) && !pl_i_top && swept >= fine_max) &&
                                      (pl_i_top || swept >= 10'(SWEEP_MAX))))) ||
                           ((st == S_CHECK) && ld_check_done && !ld_check_ok && retries == 2'(N_RETRY));
    assign give_up       = restart_now && restarts == RW'(N_RESTART);
    assign pl_preset     = handover || wrap;
    assign ho_f          = !up_seen ? fl_f : (fl_f > (8+FB)'(KF_UP)) ? fl_f - (8+FB)'(KF_UP) : '0;
    assign pl_preset_f   = wrap ? '0 : ho_f;
    assign pl_active     = (st == S_SWEEP) || (st == S_FINE) || (st == S_SETTLE) || (st == S_CHECK) ||
                           (st == S_LOCK);
    assign pl_sweep      = (st == S_SWEEP) && !catch_now;
    assign pl_fine       = (st == S_FINE) && !catch_now;
    assign pl_back       = ((st == S_SWEEP) && catch_now) || ((st == S_CHECK) && ld_check_done && !ld_check_ok);
    assign ld_check_go   = (st == S_SETTLE) && ld_settled;

    band_select #(.N_BAND(N_BAND), .BAND_TOP(int'(BAND_TOP))) u_band (
        .clk(clk), .rst_n(rst_n), .start(bs_start), .start_warm(bs_start_warm), .warm_above(warm_up),
        .warm_band(warm_band), .warm_code(warm_code), .fd_up(fd_up), .sat_up(fl_sat_up),
        .sat_dn(fl_sat_dn), .quiet_top(top_move), .wrap(wrap), .band(bs_band), .preset(bs_preset),
        .preset_code(bs_preset_code), .selecting(bs_selecting), .can_rise(bs_can_rise), .fail(bs_fail),
        .from_below(bs_from_below));

    freq_loop #(.FB(FB), .KF_UP(KF_UP), .KF_DN(KF_DN), .N_SAT_UP(N_SAT_UP), .N_SAT_DN(N_SAT_DN),
                .KF_NUDGE(KF_NUDGE)) u_freq (
        .clk(clk), .rst_n(rst_n), .preset(bs_preset), .preset_code(bs_preset_code),
        .active(fl_active), .fd_up(fd_up), .fd_dn(fd_dn), .nudge(ld_nudge), .code(fl_code), .f(fl_f),
        .sat_up(fl_sat_up), .sat_dn(fl_sat_dn));

    phase_loop #(.FB(FB), .KP(KP), .KP_SWEEP(KP_SWEEP), .KPR(KPR), .KI(KI), .KS(KS), .KS_FINE(KS_FINE),
                 .KB(KB)) u_phase (
        .clk(clk), .rst_n(rst_n), .preset(pl_preset), .preset_f(pl_preset_f),
        .active(pl_active), .sweep(pl_sweep), .fine(pl_fine), .coarse(st == S_SWEEP), .back(pl_back),
        .hold(ld_check_busy),
        .probe_dn(ld_probe_dn),
        .probe_up(ld_probe_up), .steep(steep), .v(v), .code(pl_code), .i_code(pl_i_code),
        .i_top(pl_i_top));

    lock_detect #(.N_FLOCK(N_FLOCK), .N_NUDGE(N_NUDGE), .LK(LK), .T_CATCH(T_CATCH), .LKF(LKF), .T_CATCH_F(T_CATCH_F), .N_DEAD(N_DEAD),
                  .N_SETTLE(N_SETTLE),
                  .W_CHECK(W_CHECK), .T_CHECK(T_CHECK), .N_CHECK(N_CHECK), .W_REV(W_REV),
                  .T_REV(T_REV), .M_LOST(M_LOST),
                  .T_LOST(T_LOST), .N_LOST(N_LOST), .T_HARM(T_HARM)) u_lock (
        .clk(clk), .rst_n(rst_n), .fd_run((st == S_FREQ) && !bs_preset), .fd_up(fd_up),
        .fd_dn(fd_dn), .armed(up_seen), .ph_run(pl_active), .v(v), .avg_clear(pl_back),
        .dead_run(st != S_IDLE && st != S_FAIL && st != S_WAIT), .live(live), .settle_run(st == S_SETTLE),
        .check_go(ld_check_go), .lock_run(st == S_LOCK), .i_code(pl_i_code), .one_side(one_side), .flock(ld_flock),
        .nudge(ld_nudge),
        .catch(ld_catch), .catch_fine(ld_catch_f), .settled(ld_settled), .lost(ld_lost), .dead(ld_dead),
        .probe_dn(ld_probe_dn), .probe_up(ld_probe_up), .check_busy(ld_check_busy),
        .check_done(ld_check_done), .check_ok(ld_check_ok));

    // state machine
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st          <= S_IDLE;
            clr_count   <= '0;
            sweep_start <= 8'd0;
            warm_go     <= 1'b0;
            warm_up     <= 1'b0;
            warm_band   <= BAND_TOP;
            warm_code   <= 8'd0;
            topped      <= 2'd0;
            retries     <= 2'd0;
            restarts    <= '0;
            up_seen     <= 1'b0;
        end else if (!en) begin
            st       <= S_IDLE;
            warm_go  <= 1'b0;
            warm_up  <= 1'b0;
            topped   <= 2'd0;
            restarts <= '0;
        end else if (ld_dead) begin           // the data have stopped: wait for them
            st        <= S_WAIT;
            warm_go   <= 1'b0;
            warm_up   <= 1'b0;
            warm_band <= BAND_TOP;
            warm_code <= 8'd0;
            topped    <= 2'd0;
            restarts  <= '0;
        end else if (give_up) begin           // one restart too many
            st <= S_FAIL;
        end else begin
            if (restart_now) restarts <= restarts + 1'b1;
            if (bs_preset)                     up_seen <= 1'b0;
            else if (st == S_FREQ && fd_up)    up_seen <= 1'b1;
            case (st)
                S_IDLE: begin
                    st        <= S_CLEAR;
                    clr_count <= CW'(N_CLR);
                    warm_go   <= warm;
                    warm_up   <= 1'b0;
                    warm_band <= (warm && init_band <= BAND_TOP) ? init_band : BAND_TOP;
                    warm_code <= warm ? init_code : 8'd0;
                end
                S_CLEAR: begin
                    if (clr_count == CW'(1)) st <= warm_go ? S_FREQ : S_BAND;
                    else clr_count <= clr_count - 1'b1;
                end
                S_BAND:
                    if (!bs_selecting && !bs_start) st <= S_FREQ;
                S_FREQ: begin
                    if (bs_fail) st <= S_FAIL;
                    else if (handover) begin
                        st          <= S_SWEEP;
                        sweep_start <= ho_f[8+FB-1:FB];
                        retries     <= 2'd0;
                    end
                end
                S_SWEEP, S_FINE: begin
                    if (catch_now) begin
                        st          <= (st == S_SWEEP) ? S_FINE : S_SETTLE;
                        sweep_start <= (st != S_SWEEP) ? sweep_start :
                                       (pl_i_code > KB_CODE) ? pl_i_code - KB_CODE : 8'd0;
                    end
                    else if (wrap) begin             // the frequency loop again, from the next band's code 0
                        st        <= S_CLEAR;
                        clr_count <= CW'(N_CLR);
                        warm_go   <= 1'b1;
                        warm_up   <= 1'b1;           // from below: no move back down
                        warm_band <= bs_band + 2'd1;
                        warm_code <= 8'd0;
                    end
                    else if ((st == S_FINE) && !pl_i_top && swept >= fine_max) st <= S_SWEEP;
                    else if (pl_i_top || swept >= 10'(SWEEP_MAX)) begin
                        topped    <= (pl_i_top && bs_band == BAND_TOP) ? topped + 2'd1 : 2'd0;
                        st        <= (pl_i_top && bs_band == BAND_TOP && topped == 2'(N_TOPPED - 1)) ?
                                     S_FAIL : S_CLEAR;
                        clr_count <= CW'(N_CLR);
                        warm_go   <= 1'b0;
                        warm_up   <= 1'b0;
                        warm_band <= BAND_TOP;
                        warm_code <= 8'd0;
                    end
                end
                S_SETTLE:
                    if (ld_settled) st <= S_CHECK;
                S_CHECK: begin
                    topped <= 2'd0;
                    if (ld_check_done && !ld_check_ok && retries == 2'(N_RETRY)) begin
                        st        <= S_CLEAR;        // the frequency loop again, from here (warm)
                        clr_count <= CW'(N_CLR);
                        warm_go   <= 1'b1;
                        warm_up   <= 1'b0;
                        warm_band <= bs_band;
                        warm_code <= pl_i_code;
                    end else if (ld_check_done) begin
                        st          <= ld_check_ok ? S_LOCK : S_FINE;
                        sweep_start <= (pl_i_code > KB_CODE) ? pl_i_code - KB_CODE : 8'd0;
                        retries     <= retries + 2'(!ld_check_ok);
                        if (ld_check_ok) restarts <= '0;   // lock: this acquisition is done
                    end
                end
                S_LOCK: begin
                    if (ld_lost) begin
                        st        <= S_CLEAR;
                        clr_count <= CW'(N_CLR);
                        warm_go   <= 1'b0;
                        warm_up   <= 1'b0;
                        warm_band <= BAND_TOP;
                        warm_code <= 8'd0;
                    end
                end
                S_WAIT:
                    if (live) begin               // the data are back: a cold acquisition
                        st        <= S_CLEAR;
                        clr_count <= CW'(N_CLR);
                    end
                default: ;                        // S_FAIL: until en low or reset
            endcase
        end
    end

    // outputs: decoded from registered state and registered submodule outputs
    always_comb begin
        state    = st;
        fd_en    = (st == S_BAND) || (st == S_FREQ);
        lock     = (st == S_LOCK);
        cal_fail = (st == S_FAIL);
        case (st)
            S_IDLE, S_CLEAR, S_WAIT: begin
                code = warm_code;
                band = warm_band;
            end
            S_BAND, S_FREQ, S_FAIL: begin
                code = bs_preset ? bs_preset_code : fl_code;   // band and code change together
                band = bs_band;
            end
            default: begin
                code = pl_code;
                band = bs_band;
            end
        endcase
    end
endmodule
