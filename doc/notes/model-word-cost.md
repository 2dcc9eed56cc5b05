# model: the cost of one word of the link model

**What was run.** 2000 calls of `skacq.link.Link.word` on `placeholder_params()` (PRBS7, 4 GHz,
band 1 code 59), CPU time by `time.process_time`, on this project's 8-core build host, where a
plain Python `sum(range(1000))` takes 41 us and a numpy ufunc on 32 elements 1 to 10 us.

**Failure.** The first version took 1.33 ms a word with the frequency detector off and 3.05 ms
with it on, against a target of well under a millisecond (a 2000-word lock with cocotb in about a
second).

**Cause.** The work of a word is small (32 sampling instants, about 8 transitions), so the cost
was the number of numpy calls, not their size: about 100 of them a word, each 3 to 10 us here.
The din edge search alone made three evaluations of the front end a word (a bracket of 9
points a transition, then a regula-falsi step), and a slice `cols[:n]` of a (1, 81) array kept all
81 columns where 17 were needed.

**Fix.** din's edges do not depend on the clock, so they are found in batches of about 250
transitions (one bit buffer extension of 512 bits) by Newton's method from each transition's own
crossing delay, the bracketing search kept only for the crossings where Newton fails; the 32
instants of a word are evaluated as one matrix of the step response over the bits in reach
(`FrontEnd._group`, a matrix product in place of gathers); noise and clock jitter are drawn 256
words at a time (the same numbers in the same order); the votes and the words are formed with
bitwise operations on 8-bit integers; the column slice is `cols[:, :n]`.

**Result** (same host, shared with other runs at a load average of 5 to 7 on its 8 cores;
2000 words, PRBS7 and PRBS31, 100 ppm and 0.3 UIpp SJ, on the placeholder's 1 ps pulse grid, the
front end fit's grid (UI/32, 24 UI) and the pulse fitted at tt): 350 to 400 us a word with the
frequency detector off, 610 to 720 us with it on. A 2000-word lock with the detector on costs
about 1.3 CPU s of model here; the same code on a host where `sum(range(1000))` takes 15 us would
take about a third of that.
