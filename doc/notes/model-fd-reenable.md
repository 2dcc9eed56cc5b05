# model: no frequency-detector flags after fd_en fell and rose again

**What was run.** `tests/test_link.py::test_sw_masks_dn_after_the_first_up_until_fd_en_falls`:
a link 10 % fast, fd_en high for 120 words, low for 3, high for 10.

**Failure.** After fd_en rose again neither half gave a pulse for the 10 words (n_up_pulses and
n_dn_pulses 0), though the same data gave 2 to 4 dn pulses a word before.

**Cause.** din's edges are found in batches that reach far past the current word. When fd_en
rose, the model cleared the edges found and restarted the search at max(next transition not
yet sought, 1 ns before the period): the pointer already stood at the end of the last batch, so
the search restarted beyond the edges now needed, and the period saw no din edge at all.

**Fix.** On fd_en rising the search restarts at the first transition 1 ns before the period,
whatever was sought before. The test now also checks that SW is clear after the low words and
that up pulses and fd_up come back; a second test checks that with data 10 % slow SW stays
clear and fd_dn is read in at least 90 of 99 words.
