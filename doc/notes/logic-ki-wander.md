# A bit error after lock at ff: the integral gain halved

What failed: with the DAC drawn for matching (idac, bias_gen), the band plan that reaches 1.75 GHz
at ss 100 C (ring_stage) and the detector's arming capacitors at 0.8 fF, the model bench at ff
(`signoff sim signoff/skacq.toml model --corner tt,ss,ff` on a working tree of those three
changes) gave false_locks = 1: start cold_s1_-300ppm raised lock at word 543 and took one bit
error at word 2940, 2400 words later, with the sampling phase 0.816 UI (0.32 UI from the locked
mean, where the model's error probability was 0.48). The same start with the arming capacitors at
0.85 fF (`signoff sim ... model --corner ff` on 7f3e213) gave the same figure.

Why: the locked phase wanders, the bang-bang loop's own limit cycle on a code LSB of 0.23 % at ff
(a held LSB moves the phase by about 0.037 UI a word) plus the integral path's wander: 0.070 UI rms
at ff over the thirty starts, 0.054 at tt. The new ring table moved the code of 4 GHz at ff from
76 to 66, which changed each start's trajectory (how near the earlier cells' runs came to the eye's
edge was not looked at: their traces were not kept); one excursion of 4.5 sigma in 30 x 2400
locked words met the edge of the model's eye at ff.

Attempts (the lock runs of the model bench, skacq.acquire's thirty starts of 3000 words, on the
parameters that the model bench measured at each corner on the working trees above, cdr_ctrl
built with one parameter changed; lock time the worst of the starts that locked; wander the
largest of the starts' rms and the extremes of the locked phase):

| parameters | ff: lock time, false or no lock, wander | ss | tt |
|---|---|---|---|
| as written (K_I 1/64 LSB a vote, K_P 1 LSB) | 3.587 us, 1 false (cold_s1_-300ppm), 0.070 UI rms, 0.320-0.817 | 2.734 us, none, 0.051, 0.297-0.580 | 2.751 us, none, 0.056, 0.306-0.632 |
| K_P 0.75 LSB | 3.914 us, none, 0.057, 0.339-0.720 | not run | not run |
| K_I 3/256 LSB a vote | 2.508 us, none, 0.061, 0.310-0.707 | 2.626 us, none, 0.047 | 3.637 us, none, 0.053 |
| K_I 1/128 LSB a vote | 1.750 us, none, 0.060, 0.311-0.684 | 2.703 us, none, 0.044 | 3.390 us, none, 0.050 |

The fix: K_I = 1/128 LSB a vote (KI 2 in cdr_ctrl and phase_loop's default). K_P at 0.75 LSB
held the phase as well but took the worst lock to 3.9 us at ff. The lock times move by chance from
one table to the next (the sweep's catch), so the table's figures are those of these runs only; the
model bench's own run at each corner on the committed design is the datasheet's. A halved K_I also
halves the integral's tracking of a frequency offset: the model's jitter tolerance at 5 MHz and the
logic bench's tracking cases are the check.
