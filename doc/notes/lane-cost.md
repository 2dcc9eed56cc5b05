# Lane: the whole transistor deck costs more than its budget

What was run: the lane deck from its start state (skacq.lane.start_state, `uic`), 1.5 to 2 ns
of transient at tt, one thread, with parts of rx_slice left out, and with other step and solver
settings; runs side by side on the 8-core machine, so each figure is within about 30 %.

| deck (1.5 ns) | CPU s | CPU s per ns |
|---|---|---|
| whole slice, 2 ps maximum step | 44 | 29 |
| without deser | 16.7 | 11 |
| without fd_faster, fd_slower, fd_sw | 36 | 24 |
| without bbpd, deser and the fd (analog part and samplers) | 5.5 | 3.7 |

- Maximum step: 1 ps cost 1.6 times 2 ps (2 ns: 136 s against 82 s), and moved the cki edges by
  under 0.2 ps; 3 ps and 4 ps failed at 24 ps with "Timestep too small" (trouble at iref).
- 2 ps then failed at ff: the phase run stopped 0.39 ns in with "Timestep too small", trouble
  reported at iref, with every clocked block left out in turn, with 100 fF on iref, with
  itl4=100, gmin=1e-10, rshunt 1e9 or none, and with method=gear. 1.5 ps and 1 ps passed. So the
  lane uses 1.5 ps (1.3 times the cost of 2 ps), and a deck that still stops on the step is run
  once more at 1 ps (skacq.lane.run_lane_deck). The cause was not found: the uic start leaves the
  devices' internal nodes at 0 V (vbp read 0.95 V at the first point of a 1 ps run at ff and
  settled by 0.1 ns), and a state taken from a running transient and set back with `.ic` without
  `uic` failed at once (0.19 ps), so a cleaner start was not found either.
- `.option reltol=2e-3` and `method=gear` were no faster; KLU was 10 % faster side by side (not
  taken: within the spread of these runs); `bypass=1` did not help (the BSIM-CMG devices are
  OSDI models).
- Cause: the cost goes with the device count (about 1.9 CPU s per ns per 100 transistors);
  the deserialiser's 958 of the slice's 1639 transistors take about 60 % of it. The lane needs
  about 42 ns (channel delay, start-up, 16 words), so about 21 minutes at tt on one thread,
  against the specification's budget of about 350 bits at a CPU second a bit.
- Fix: the ring search and the front-end run go side by side; the coarse ring sweep runs its six
  points side by side; the lane compares 16 words (256 bits), and the phase run is 4 ns. The
  deserialiser was redesigned with 452 transistors in place of 958 (doc/notes/datapath-deser-cost.md),
  which leaves 1133 in the slice; and the 16 words are split over two lane runs side by side
  (skacq.lane.SEGMENTS), each from the same start state and clock.

Since then: the deser's outputs became static (doc/notes/datapath-rshunt.md: 108 transistors
more, 1241 in the slice) and `.option rshunt` left the lane decks. The whole lane at tt
(`SIGNOFF_CORNER=tt python3 -m skacq.lane`, band 1 code 59, its processes held to two cores with
taskset beside other runs on the machine) cost 4.59 CPU s per simulated bit (two runs of 214 bits),
against 4.61 for 1133 transistors with the shunt in the signoff run on 929e7c6a9f9f: no measurable
change at this spread (about 30 %, above). The bench took 2429 CPU s in all and 1350 s of wall
time. The budget of about one CPU second a bit is still not met (signoff/pending, lane-cpu-budget).

## Three attempts at one CPU second a bit (1379 transistors)

The signoff run on 9a9f275 at ff: 4.88 CPU s per simulated bit (two runs of 214 bits, about 2089
CPU s), 0 errors in 288 bits. Short decks: the lane deck from skacq.lane.start_state at ff (band 0
code 210, the code that the logic trained to there), transmitter delay 0.5 ns, 2 ns, one thread,
from a copy of the project at 8f987da (the circuits of 9a9f275; cells were being changed on the
working tree at the same time), up to three runs side by side beside other work; counts from
ngspice's `rusage all`.

Where the time goes: at 1.5 ps the 2 ns took 94.2 CPU s, 1369 time points and 4791 Newton
iterations (3.5 a point; the first 2 ns cost more than the lane's 40.6 CPU s a ns on average,
below); in a 0.4 ns cut (working tree) 85 % of the analysis time is the devices' load (15.9 of
18.8 s), 7 % the LU factor and 2 % the solve, about 13 us a transistor an iteration (every ASAP7
transistor is an OSDI BSIM-CMG instance, evaluated at every iteration whether it switches or not).
So the cost is transistors x iterations a point x points a bit (83 at 1.5 ps), and one CPU second
a bit needs about a fifth of that product. The slice's transistors by block: deser 560, fd_sw 180,
bbpd 132, fd_faster 122, sampler 92 (four), fd_slower 86, ring 76, clk_buf 56 (four), idac 47,
din_buf 15, bias_gen 8, ctle 5: the clocked logic is 1080 (78 %).

### a) The maximum step

| maximum step (2 ns at ff) | CPU s | CPU s per ns | time points | iterations | cki / ckq crossings against 1 ps, worst |
|---|---|---|---|---|---|
| 1 ps | 129.6 | 64.8 | 2037 | 6482 | - |
| 1.5 ps (the lane's) | 94.2 | 47.1 | 1369 | 4791 | 0.22 / 0.17 ps |
| 1.5 ps, KLU | 94.3 | 47.2 | 1373 | 4901 | 0.22 / 0.17 ps |
| 2 ps | 65.4 | 32.7 | 1038 | 3807 | 0.83 / 0.89 ps |
| 3 ps | stopped 0.695 ns in ("Timestep too small") | | | | |
| 3 ps, `.option trtol=1` | stopped at the same instant, on the same 3 ps steps | | | | |
| 5 ps; 20 ps (no forced step) | stopped 32 ps and 13.8 ps in | | | | |

- The stop is a NaN Newton iterate from which ngspice does not come back with OSDI devices (it
  retries from the NaN at every shorter step); iref, which the message names, is not its cause
  (doc/notes/lane-step-nan.md). Where the first NaN comes from was not found. The deck gives no
  lever on it: trtol=1, `method=gear` (20 ps: 11.3 ps in), and on the working tree of that hour
  itl4=100 and 100 fF on iref left it, as gmin, rshunt and gear did above.
- Even without the stop a larger step is not allowed: at 2 ps cki's crossings move by 0.83 ps
  from a 1 ps run within 2 ns (against about 0.2 ps allowed; 1.5 ps gives 0.22 ps),
  and the truncation error does not see it (trtol=1 kept the 3 ps steps).
- A step that follows the need: not run. There is no quiet window to take a longer step in:
  the four clock phases put an edge every 31 ps, the ring's CML nodes move at every instant, and
  ngspice has one step for the whole deck, so the deser's idle gates are evaluated at the ring's
  step whatever the schedule.
- KLU: 94.3 against 94.2 CPU s side by side (an earlier pair on the working tree: 88.9 against
  95.2); factor and solve are 9 % of the time, so it can't give more. Not taken.
- `.option vntol=1e-5 abstol=1e-10` (on the working tree of that hour, against 1.5 ps beside it):
  4 % fewer iterations, 4 % less CPU, and cki's crossings moved 0.40 ps. Not taken.

So the step stays at 1.5 ps (skacq.lane.MAX_STEP), 4.7 to 4.9 CPU s a simulated bit.

### b) Fewer settling bits

What a lane run simulates before its first compared word is what the pipeline needs, with under
two bits to spare: at ff (d_slicer 4.230 ns, so t_first = 0.5 ns + d_slicer + PIPELINE =
9.730 ns) the first word read is at the first clk_word edge from t_first - 1 ns (8.730 ns; the
words are read from that time on, lane_figures), its data0 passed the pads 31.87 UI (3.984 ns)
before, at 4.746 ns or later, and the first bit sent reaches the pads' centre at delay + UI/2 +
d_pad_centre, at most 4.574 ns (the alignment keeps delay under 2 UI): 0.17 ns of margin. The
end: t_stop - (t_first - 1 ns) is the 9 word periods that hold the 9 read edges (one word more
than asked), with nothing over (below). So within two runs nothing is left to cut: each
simulates 70 bits that it does not compare (214 - 144), and one run less is the only way to
fewer settling bits.

Measured: skacq.lane.run_lane at ff, band 0 code 210, both configurations from the same
data-path delays, start state and phase run (4 ns, 178 CPU s), side by side, from the copy at
8f987da:

| lane runs (SEGMENTS) | words asked | bits simulated | errors / bits compared | lane CPU s | a simulated bit | a compared bit | wall time of the runs | eye, mVppd / UI | latency, UI | sampling phase, UI |
|---|---|---|---|---|---|---|---|---|---|---|
| 2 (the lane's) | 16 | 427.7 | 0 / 288 | 2170 | 5.07 | 7.53 | 1141 s | 154.3 / 0.918 | 31.87 | 0.504 |
| 1 | 17 | 357.8 | 0 / 288 | 1731 | 4.84 | 6.01 | 1781 s | 154.3 / 0.918 | 31.86 | 0.510 |

The two-run figures are those of the signoff run on 9a9f275 at ff (0 / 288, 154.3 / 0.918,
31.87 UI), at 5.07 CPU s a bit beside other work against 4.88 there. One run takes 20 % less
CPU (16 % fewer bits; the cost a bit is within this machine's spread) and 56 % more wall time:
the lane's runs are the bench's longest step, so the bench at each corner would take about 11
minutes more, against the CI's aim of 30 minutes (signoff/pending, ci-time); the cost a
simulated bit, the figure of this budget, does not move. Not taken (SEGMENTS stays 2): it trades
the CI's CPU seconds, which a 2-core machine would feel, against its time on 8 cores.

Found on the way: each run ended exactly 9 word periods of 2 ns after t_first - 1 ns, and the
word clock runs 0.014 % slow at ff (2.00028 ns in these runs), so at about one phase of
clk_word in 800 a run would have read 8 words (128 bits, 272 in all). skacq.lane.lane_times now
ends each run (per + 1) x 16 UI x 0.5 % later (WORD_SLOW: 90 ps, 0.7 bits a run), so that every
run reads at least per + 1 words for a word clock up to 0.5 % slow (tests/test_lane.py, with the
case it fixes).

The whole lane bench at ff with lane_times (`SIGNOFF_CORNER=ff python3 -m skacq.lane --bench
lane`, from the copy at 8f987da with this change of lane.py, at most three ngspice runs at a
time): band 0 code 210, 0 errors in 288 bits, eye 154.3 mVppd / 0.918 UI, the model's 170.0 /
0.919 (10.15 % / 0.02 %), latency 31.87 UI, 0.146 pJ/bit, 429 bits simulated (26.82 ns a run,
against 26.73), 5.74 CPU s a simulated bit, bench_cpu_s 3175, 28 min 6 s of wall time: every
figure as in the signoff run on 9a9f275 but the cost, which the machine's load moved (5.07 an hour
before on the same deck, 4.88 in the signoff run).

### c) The deserialiser's device count

Not changed, so skacq.datapath was not rerun. Its bound: the cost goes with the transistors
(above), and the deser is 560 of 1379 (41 %): with no deser at all the lane would still take
about 0.59 x 4.8 = 2.8 CPU s a simulated bit; without any of the clocked logic (1080
transistors) about 1.0. The cell was already cut from 958 to 452 transistors (no shift register
or load flip-flop: doc/notes/datapath-deser-cost.md), and the 108 added since make its outputs
static (doc/notes/datapath-rshunt.md); a further cut would take a few percent of the cost, not
the factor of five.

### What follows

One CPU second a simulated bit is out of reach for this deck in ngspice: it is about the cost of
the slice's 299 transistors without its clocked logic at this step. The step is held at 1.5 ps
by the clocks' accuracy and by the NaN stop, the settling is what the pipeline needs, and the
deser's share caps what its size can give. What would reach it lies outside the deck: a
simulator that skips the idle transistors (ngspice evaluates every OSDI instance at every
iteration). A retry from the last accepted point would remove the stop, not the clocks' error at
a longer step. The budget stays unmet (signoff/pending, lane-cpu-budget).
