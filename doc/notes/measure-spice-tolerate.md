# spice: a deck's tolerated line could decide the retry at a finer step

**What failed.** skacq.spice.run retries a deck once at a finer step when its log says "Timestep
too small" (stopped_on_step, which reads the whole log). A deck that handles some failed lines
itself passes them as tolerate (the mismatch bench's DAC deck: OP_FAILED, which includes "Error:
Transient op failed, timestep too small"); those lines were not errors, but they still counted for
the retry, so such a deck failing for another reason would have been run once more at a finer step
for a stop it had handled. A tolerate given as a string failed only inside the first run, as an
AttributeError. Neither _error_lines nor tolerate had a unit test, and the SKACQ_SPICE_JOBS test
leant on a 50 ms sleep.

**Fix.** stopped_on_step takes tolerate and reads the log's error lines less the tolerated ones;
run passes its tolerate to it, and refuses a tolerate that is no compiled pattern (TypeError) before
any run. Tests (tests/test_spice_retry.py, a fake ngspice that returns its log at once): the error
lines of a known log in their order; a line tolerated only when the pattern matches it whole; a run
whose only errors are tolerated passes and fails without tolerate; tolerate excuses no other error,
no missing end mark and no failing exit code; a tolerated timestep line asks for no retry, and a
real stop retries with the same tolerance; the jobs limit seen with every run held at a gate, no
clock.
