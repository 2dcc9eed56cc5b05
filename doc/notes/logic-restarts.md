# logic: every retry path ends

What was open: in cdr_ctrl a wrap in band 0 or 1, a sweep of SWEEP_MAX LSB with no catch and a
failed check each started the frequency loop again with no count; only band_select's failure and
N_TOPPED sweeps that topped band 2 in a row ended in cal_fail, so the logic could run for ever with
neither lock nor cal_fail (a cycle between two bands, doc/notes/logic-band-cycle.md, was one way).

The fix: cdr_ctrl counts the restarts of one acquisition (each wrap, each sweep that tops band 2 or
runs SWEEP_MAX, each failed check that restarts the frequency loop); the restart after N_RESTART
of them goes to FAIL. The count clears when lock rises (a lost lock starts afresh), in WAIT (the
data stopped: a dead input must not count towards a failure) and with en low or reset.

How large: the restarts that the model's starts take before their lock (transitions into CLEAR from
SWEEP, FINE or CHECK before the lock word), over the 30 starts of skacq.acquire.default_starts,
on scratch fits of the block measurements (build/, saved once a point) with the logic of this
change (T_CATCH 4):

| point | worst lock time (us) | starts with a restart | most restarts of one start |
|---|---|---|---|
| tt | 2.158 | 14 | 1 |
| ss | 3.183 | 15 | 2 |
| ff | 2.784 | 16 | 2 |
| ff 0 C | 1.988 | 1 | 1 |
| ss 100 C | 3.803 | 18 | 2 |

N_RESTART = 8 is four times the most seen. The model bench's own runs on ed7ea21 gave the same
worst lock times at every point (the same block measurements), and their traces the same counts:
at most 1 restart at tt and ff 0 C, 2 at ss, ff, ss 100 C and at ss with doubled wires (3.972 us
there, 15 starts with a restart). The unit test (tests/test_logic_rtl.py, N_RESTART 3, SWEEP_MAX 16) checks that the
fourth restart is FAIL and that en low clears the count.
