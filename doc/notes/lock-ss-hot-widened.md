# Lock at ss 100 C with the widened 8 Gb/s starts: one start of 72 over 4 us

What failed: the model bench at ss with the temperature at 100 C (`signoff sim signoff/skacq.toml
model --corner ss --at temp=100 -j 1`, SKACQ_SPICE_JOBS=2, model), with the 8 Gb/s starts widened
to every band edge at -2000 to +2000 ppm in steps of 500 ppm (72 starts): every start locked, none
falsely, but one, warm from band 1's code 0 at -1500 ppm, presented lock after 1773 words, 4.266 us
(on the logic of 1c61d68 with the pulse at each rate, merged as 8afca37); the row lock_time_ss_hot
holds 4 us. The next slowest 8 Gb/s start there took under 3.31 us. On the logic of d1eb4b1 (the
same merge without the gain schedule's move to code 32 and N_SETTLE 64) the same point gave
4.202 us. On the scratch fits of the block measurements (the model bench's fits of .ci/run on
e1e68fa, before ckq was made a share of the period) the logic's attempts gave 1807, 2052, 1759 and
1791 words at ss 100 C (doc/notes/logic-any-rate.md, its table): the worst start moves by some
hundreds of words between neighbouring designs and fits.

Why (the start's trace, state by state, from the run's traces): band 1's code 0 lies 42 % below
the data's rate there. The frequency loop's up flags took the code to 48 in 30 words (the clock
33 % slow), and then stopped: from there fd_faster gave no pulse in 32 words while fd_slower gave
two to five a word (masked by the SW latch, which the first up had set), so the frequency lock's
32 flag-free words handed over at 33 % slow. The coarse sweep caught by chance 34 words later
(the clock still 34 % slow), the fine sweep ran its 12 LSB (192 words) without a catch, and the
coarse sweep then climbed the rest of band 1 (810 words) to its top without a catch (the rate lies
above band 1's top at this point), wrapped to band 2's code 0, whose frequency loop handed over
at 12 % slow; the sweep caught at 1.7 % slow, and the check passed at word 1773. Each word of the
first 1100 runs on a clock a third slow, so the 1773 words last 4.27 us where 2000 words of the
data's own word clock would last 4 us (the word-counted row cr_lock_words counts 1773 as within its
2000).

So the detector's reach ends at about a third below the rate (its up flags cease; the paper's
detector is drawn for offsets within its dead zone's few per cent to some tens of per cent), and
the logic then crosses a band on the sweep, at about 0.06 % a word.

Not mended: the items open are (1) a hand-over that tells a detector that has gone quiet far from
the rate (the dn pulses that SW masks, which the logic never sees) from one at the rate, and (2) a
sweep that crosses a band in fewer words without passing its catch. The row stays open with this
figure (signoff/pending).

Later finding (doc/notes/fd-reach.md): the paragraph above on the detector's reach is wrong. The up
flags did not cease because the clock was a third slow: the detector flags from its dead zone to
45 % slow on the model and on transistors at ss 100 C. At code 48 the cki period lay 152 ppm short
of exactly 3 UI, so the data's edges stood still against the clock at a phase where no lone bit
fits either window of fd_faster; the 32 quiet words were a parked clock, not the dead zone.
