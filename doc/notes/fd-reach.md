# fd reach: the up flags far below the rate, and the clock periods where they fall silent

What failed: the start at ss 100 C that took 4.266 us (doc/notes/lock-ss-hot-widened.md: warm from
band 1's code 0 at -1500 ppm) handed over with the clock 33 % slow after 32 words with no
fd_faster pulse. That note read it as the end of the detector's reach ("its up flags cease" at
about a third below the rate). They do not cease there: the model and the transistors flag more
the slower the clock, to 45 % slow (the slowest tried). What stopped them is the clock's period: at
code 48 it lay 152 ppm short of exactly 3 UI, so the data's edges stood still against the clock
for the whole 32 words, at a phase where no lone bit fits either window.

Runs (all on a work tree at 023569f, whose model and circuits are those of ffdbd28): scratch
drivers (not committed) calling skacq.link with the model bench's fits of `.ci/run` on a clean
clone of ffdbd28 (the params.json that the model bench hands to its cocotb runs, at ss 100 C, tt
and ss, and its 4 Gb/s rate model at ss 100 C), and skacq.fdmeas.flag_rates on transistors
(front end, din_buf, both halves and fd_sw, the channel's PRBS7), each run alone or two side by
side, one thread each: at ss 100 C by skacq.fdseeds.set_point("ss", {"temp": 100}) as
`python3 -m skacq.fdmeas --at temp=100` does, at tt as it is.

## 1. The start, replayed

The logic's recorded outputs of that start (code, band, fd_en of each word, from the run's
traces) replayed open-loop through skacq.link.Link with the case's transmitter and seed reproduce
the trace word for word (64 words: every pulse count, flag and clock equal). At code 48 of band 1
cki runs at 2.663070 GHz against data at 7.988 Gb/s: T = 375.506 ps = 2.99955 UI. The data's
edges then move by 3 UI - T = 0.057 ps a cki period against the clock, 14.6 ps over 32 words. Over
words 31 to 61 din's edges sat 97 to 108, 219 to 236 and 345 to 361 ps after each cki rising edge
(mod T). fd_faster's cki window there runs 26.7 to 197.8 ps after cki (the window law of LinkParams:
start 26.7 ps, end the clock's fall plus 10.2 ps), and its ckq window 91.5 ps later (iq 60.93 ps at
4 GHz, a share of the period). A lone bit of 120.5 to 130.8 ps (those of that stretch) fits the cki
window only if its first edge lies 26.7 to 67 - 77 ps after cki (by its width), and the ckq window
only from 118.2 to 158 - 169 ps: no edge of the three lattice points came into either span. At the drift seen
there (0.39 ps a word) the nearest (108 ps at word 61) would have reached 118 ps some 26 words later.

The same recorded codes with the transmitter changed (up pulses in words 30 to 61):

| transmitter | ups, words 0-29 | ups, words 30-61 |
|---|---|---|
| as run (PRBS31 from the all-ones seed, -1500 ppm) | 7 | 0 |
| PRBS31 seeds 0x2C3F5A17 / 0x5D1B9E63 / 0x13579BDF | 59 / 47 / 50 | 0 / 3 / 1 |
| -1000 / -2000 / -3000 / -4500 ppm | 6 / 6 / 7 / 9 | 19 / 20 / 25 / 15 |
| the code moved by +1 / -1 / +2 LSB from word 46 | - | 4 / 8 / 4 in words 46-61, the first 4 to 8 words after the move |

So the silence follows the frequency ratio, not the pattern: 500 ppm off the ratio the same codes
flag 15 to 25 times. One LSB at code 48 is 2726 ppm.

## 2. The silent clock periods

With the clock fixed at exactly T = 3 UI (the data 50 % faster; 8 Gb/s, ss 100 C fit, 32 words a
run, the first cki edge moved by T/48 from run to run): no up in 32 words at 14 of 48 phases with
PRBS7 and 13 of 48 with a PRBS31 whose pattern is random from its first bit (seed 0x2C3F5A17); 61
to 130 ups a run elsewhere. The lattice repeats every UI (T/3), so the silent span is about 0.3 of
a UI (some 37 ps of each 125).

On transistors (ss 100 C, flag_rates with the clock swept from +49.99 to +50.01 %, 16 ns, 168
bits; the transmitter delayed 200, 231.25, 262.5 and 293.75 ps, a quarter UI apart): 10, 0, 10
and 16 up pulses. The circuit has the same silent phase; the arming, din_buf and the window take
lone bits at a 2.67 GHz clock at the other three phases (187 / 186 / 143 / 144 CPU s).

Around T = 3 UI (model, ss 100 C, 24 phases a point, PRBS31 seed 0x2C3F5A17), the share of 32-word
runs with no up: 0.29 at 0 ppm, 0.25 at +-100 and +-150 ppm, 0.25 / 0.125 at +200 / -200 ppm, 0.125
at +-300 ppm, none from +-500 ppm on. A hand-over far from the rate can so come from a clock within
about 400 ppm of such a period.

The periods that are small fractions of the UI (T = p/q UI; the data's edges then meet p clock
phases T/p apart), from the dead zone down (model, fixed clock, 48 phases, PRBS31 seed 0x2C3F5A17;
"silent" is the share of phases with no up in 32 words, the rate is the mean over the 48):

| T | clock error | 8 Gb/s: silent, up a ns | 4 Gb/s: silent, up a ns |
|---|---|---|---|
| 9/4 UI | -11.1 % | 31 of 48, 0.011 | 16 of 48, 0.062 |
| 7/3 UI | -14.3 % | 22 of 48, 0.053 | 10 of 48, 0.096 |
| 12/5 UI | -16.7 % | 19 of 48, 0.104 | 0 of 48, 0.122 |
| 5/2 UI | -20.0 % | 20 of 48, 0.185 | 11 of 48, 0.162 |
| 8/3 UI | -25.0 % | 8 of 48, 0.302 | 0 of 48, 0.218 |
| 11/4, 14/5 UI | -27.3, -28.6 % | 0 of 48 | 0 of 48 |
| 3 UI | -33.3 % | 13 of 48, 0.517 | 9 of 48, 0.306 |
| 16/5, 13/4, 10/3, 7/2 UI | -37.5 to -42.9 % | 0 of 48 | 0 of 48 |

Below a third slow the window (about T/2 - 17 ps at ss 100 C) less a lone bit spans more than the
lattice's spacing at every ratio tried, so none is silent; the next would be T = 4 UI, 50 % slow.
On a sweep of the clock from 5 to 45 % slow in steps of 0.25 % (8 phases a point, PRBS31 seed
0x2C3F5A17) the only point past the dead zone's edge (where 32 words of a fixed phase can carry no
up: to 14.25 % slow at 8 Gb/s, 6 % at 4 Gb/s) that had silent phases was -20.00 % (4 of 8 at
8 Gb/s, 2 of 8 at 4 Gb/s): the grid misses the other ratios by more than their few hundred ppm.

## 3. The up rate against the clock's error

8 Gb/s, ss 100 C. Model: fd_flag_rates at a fixed clock, PRBS7, over the phases that
skacq.lane.fd_rate_phases gives (5 or more, off the data's lattice), 8000 bit slots each;
fd_up a word with the SW latch working. Transistors: two swept runs (clock from 10 to 30 % slow and
from 30 to 45 % slow, 64 ns each, 552 bits, 473 and 471 CPU s), up pulses counted in each bin, the
model's expected count over the same bin (its rate on a 1 % grid integrated over the sweep's time
in the bin) beside it. Every read of fd_up and fd_dn agreed with the pulses (0 missed, 0 extra).

| clock error | data faster by | model: up a ns | model: words with fd_up | model: dn a ns |
|---|---|---|---|---|
| -5 % | +5.3 % | 0.000 | 0.000 | 1.119 |
| -8 % | +8.7 % | 0.000 | 0.000 | 1.076 |
| -10 % | +11.1 % | 0.001 | 0.003 | 1.048 |
| -12 % | +13.6 % | 0.012 | 0.026 | 1.017 |
| -15 % | +17.6 % | 0.065 | 0.147 | 0.972 |
| -20 % | +25.0 % | 0.161 | 0.294 | 0.902 |
| -25 % | +33.3 % | 0.297 | 0.506 | 0.811 |
| -30 % | +42.9 % | 0.411 | 0.747 | 0.712 |
| -33 % | +49.3 % | 0.482 | 0.651 | 0.656 |
| -35 % | +53.8 % | 0.524 | 0.851 | 0.616 |
| -40 % | +66.7 % | 0.640 | 0.930 | 0.520 |
| -42 % | +72.4 % | 0.685 | 0.973 | 0.483 |
| -45 % | +81.8 % | 0.755 | 0.972 | 0.426 |

| bin, data faster by | clock error | ns | up: transistors (count) / model expected | dn: transistors / model expected |
|---|---|---|---|---|
| +11.1 to +14.4 % | -10.0 to -12.6 % | 14.9 | 0 / 0.08 | 15 / 15.5 |
| +14.4 to +21.3 % | -12.6 to -17.6 % | 12.1 | 0 / 0.81 | 13 / 11.8 |
| +21.3 to +29.2 % | -17.6 to -22.6 % | 10.3 | 3 / 1.82 | 10 / 9.3 |
| +29.2 to +38.1 % | -22.6 to -27.6 % | 12.2 | 1 / 3.69 | 12 / 9.8 |
| +38.1 to +42.9 % | -27.6 to -30.0 % | 14.5 | 10 / 5.67 | 7 / 10.5 |
| +42.9 to +46.1 % | -30.0 to -31.5 % | 13.3 | 2 / 5.58 | 6 / 9.3 |
| +46.1 to +51.6 % | -31.5 to -34.0 % | 8.9 | 2 / 4.19 | 6 / 5.9 |
| +51.6 to +60.3 % | -34.0 to -37.6 % | 10.1 | 4 / 5.48 | 6 / 6.1 |
| +60.3 to +69.5 % | -37.6 to -41.0 % | 9.7 | 6 / 6.04 | 3 / 5.2 |
| +69.5 to +77.1 % | -41.0 to -43.5 % | 9.1 | 3 / 6.32 | 5 / 4.3 |
| +77.1 to +81.8 % | -43.5 to -45.0 % | 12.9 | 11 / 9.59 | 7 / 5.6 |
| both sweeps | -10 to -45 % | 128 | 42 / 49.3 | 90 / 93.3 |

4 Gb/s, ss 100 C: the model at 4 Gb/s (its own pulse; the window figures as measured at the 4 GHz
bench clock, the end following the clock's fall), and one transistor sweep with the data at 4 Gb/s
(clock from 10 to 45 % slow of 2 GHz, 96 ns, 404 bits, 585 CPU s):

| clock error | -5 % | -8 % | -10 % | -12 % | -15 % | -20 % | -25 % | -30 % | -33 % | -35 % | -40 % | -42 % | -45 % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| model: up a ns | 0.009 | 0.031 | 0.050 | 0.070 | 0.104 | 0.159 | 0.210 | 0.259 | 0.290 | 0.312 | 0.357 | 0.381 | 0.411 |
| model: words with fd_up | 0.038 | 0.133 | 0.205 | 0.289 | 0.437 | 0.480 | 0.734 | 0.815 | 0.724 | 0.889 | 0.947 | 0.973 | 0.979 |

| bin, data faster by | +11 to +14 % | +14 to +21 % | +21 to +29 % | +29 to +38 % | +38 to +48 % | +48 to +60 % | +60 to +74 % | +74 to +82 % | all |
|---|---|---|---|---|---|---|---|---|---|
| ns | 16.8 | 12.8 | 9.7 | 8.9 | 8.9 | 9.8 | 13.0 | 16.2 | 96 |
| up: transistors / model expected | 1 / 0.99 | 1 / 1.30 | 1 / 1.52 | 2 / 1.84 | 1 / 2.31 | 0 / 3.06 | 4 / 4.74 | 7 / 6.50 | 17 / 22.2 |
| dn: transistors / model expected | 7 / 13.7 | 8 / 9.7 | 4 / 6.6 | 4 / 5.4 | 5 / 4.7 | 3 / 4.4 | 4 / 4.9 | 6 / 5.2 | 41 / 54.6 |

The transistors' counts are one sweep each, a few pulses a bin. Taking each count as a Poisson
draw of the model's expected count, no 8 Gb/s bin lies in a tail under 6 % (the least: 10 ups
against 5.67 at -27.6 to -30.0 %, 2 against 5.58 at -30.0 to -31.5 %); at 4 Gb/s two bins do
(0 ups against 3.06 at +48 to +60 %, 4.7 %; 7 dn against 13.7 at +11 to +14 %, 3.7 %), and the
whole 4 Gb/s sweep's dn count (41 against 54.6, 3.4 %) says the transistors' dn there lie some
25 % under the model's. The whole sweeps gave 0.85 (8 Gb/s) and 0.77 (4 Gb/s) of the model's
expected ups (tails 17 and 16 %). Nothing on either side ends the reach at a third slow.

## 4. Where each candidate stands

- The window law (the end following the clock's fall): the window widens as T/2, and the up rate
  rises monotonically with the clock's error on both sides (section 3).
- The ring's duty at a slow code: the model takes the one duty measured (0.4996 at ss 100 C); the
  replay reproduces the silence with it and ends it 500 ppm away, so the duty is not the cause.
  The ring's duty at band 1's low codes was not measured.
- The group span, the up clear, fd_sw's capture on a slow word clock, the SW latch: the trace's
  n_up_pulses count fd_faster's pulses before fd_sw and before SW (which masks dn only), and they
  were 0; the transistors at T = 3 UI read every pulse in its word.
- On transistors, the arming at a slow clock's edges, din_buf and the window: they flag at three of
  four data phases at T = 3 UI and at 0.85 of the model's rate from 10 to 45 % slow.

So the cause is the detector's principle, in the circuit as in the model (a fixed clock meets the
data's edges on a lattice), met by the logic's hand-over rule: lock_detect's frequency lock
(flock once N_FLOCK = 32 words in a row carry no flag, with dn masked by SW after the first up)
cannot tell a clock parked at a silent period from one within the dead zone. No fix of the model
is needed.

What the logic could do, in lock_detect.sv and freq_loop.sv (not built or run here): in the
frequency loop's run, once up_seen and the quiet count reach N_FLOCK / 2, move the code by one LSB
(the ring's step is 1200 to 3200 ppm in bands 1 and 2, three to eight times a silent span's
+-400 ppm) and count the second half there; a clock within the dead zone stays quiet, a parked one
flags within a few words (the replay: 4 to 8 words after a +-1 LSB move, in the thinned pattern
below). Codes of the replay's table that lie within 800 ppm of a silent period at -1500 ppm, ss
100 C: band 1 codes 198 (9/4 UI, 15 ppm), 172 (7/3, 333 ppm), 130 (5/2, 527), 97 (8/3, 427), 48
(3 UI, 152), 154 (12/5, 751); band 0 code 240 (3 UI, 544); band 2 code 45 (9/4, 501), 8 (5/2, 799):
the frequency loop's 8 LSB steps from code 0 stop on multiples of 8, so which start meets one
depends on the start's code and the data's ppm.

## 5. Two things of the model bench met on the way (not mended here)

- The starts' transmitter phase does nothing: skacq.acquire.default_starts gives start i the phase
  0.37 i UI, but skacq.loop runs each start on skacq.link.Link with no first clock edge given, and
  Link puts it at the pattern's bit 0 (tx.edge_times(0), which carries the phase) plus a fixed
  settling time, so the clock moves with the data. The replay at phases 0 to 0.9 UI gave the same
  counts in every word range. The starts differ by their ppm, band, code and Link seed only.
- PRBS31 from the all-ones seed (the warm starts', the jitter search's and training's) holds 0.05,
  0.12, 0.12 and 0.20 lone bits a bit in its first four thousands of bits (0.228 from 16,000 to
  40,000) against 0.25 in a random pattern, and 0.17 to 0.35 transitions a bit in its first 2000:
  its first microseconds carry two to ten times fewer up flags (7 in the replay's words 0 to 29,
  against 47 to 59 with other seeds) and fewer votes. The cold starts' seeds (0x1000 + 7919 i) are
  random from their start (0.24 to 0.27 lone bits a bit).

## 6. The paper's section 2.4 against the port, -30 to +30 %

The analysis of Tho, Son, Kang, "A 200Mb/s ~ 3.2Gb/s Referenceless Clock and Data Recovery Circuit
With Bidirectional Frequency Detector" (IEICE Electronics Express, 2017), section 2.4: up events in
a time dt, one pattern ('010') and one phase,
eq. (7): (dt/Tb) (1/8) (T/2 - Tb)/(T/2), and four times that for two patterns and two phases
(eq. (9)); dn events, one phase, eq. (2): (dt/Tb) (1/4) (4Tb - T/2)/(4Tb), twice for two phases
(eq. (4)). Port: tt, 8 Gb/s (Tb = 125 ps), T = 250 ps (1 + x) for data faster by x. W is the port's
window at T by the model's law (measured at tt: start 21.1 ps, end 133.6 ps at a 250 ps clock).
Transistors: one sweep from -30 to +30 % (64 ns, 552 bits, 470 CPU s; bins around each offset,
7 to 34 dn pulses a bin) and, for the up rate, two narrower sweeps (+18 to +22 % and +28 to +32 %,
48 ns each); model: at the offset itself (16,000 bit slots over fd_rate_phases' phases).

| data faster by | T, ps | W, ps | up: transistors (pulses, ns) | up: model | eq. (7) x 4 | eq. (7) x 4, W for T/2 | (W - Tb)/T x 4 | dn: transistors (pulses) | dn: model | eq. (2) | eq. (2) x 2 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| -30 % | 175 | 75.1 | 0 (0, 15.9) | 0 | 0 | 0 | 0 | 2.140 (34) | 2.242 | 1.650 | 3.300 |
| -20 % | 200 | 87.5 | 0 (0, 11.3) | 0 | 0 | 0 | 0 | 1.951 (22) | 1.805 | 1.600 | 3.200 |
| -10 % | 225 | 100.0 | 0 (0, 7.7) | 0 | 0 | 0 | 0 | 1.557 (12) | 1.467 | 1.550 | 3.100 |
| 0 % | 250 | 112.4 | 0 (0, 6.5) | 0 | 0 | 0 | 0 | 1.382 (9) | 1.220 | 1.500 | 3.000 |
| +10 % | 275 | 124.9 | 0 (0, 6.3) | 0.004 | 0.364 | 0 | 0 | 1.431 (9) | 1.084 | 1.450 | 2.900 |
| +20 % | 300 | 137.4 | 0.146 (7, 48.0) | 0.126 | 0.667 | 0.360 | 0.165 | 0.958 (46) | 0.973 | 1.400 | 2.800 |
| +30 % | 325 | 149.8 | 0.229 (11, 48.0) | 0.271 | 0.923 | 0.663 | 0.306 | 0.875 (42) | 0.877 | 1.350 | 2.700 |

(per ns; the up and dn rates at +20 and +30 % from the two narrow sweeps (+18 to +22 %, 7 up and 46 dn
pulses against 6.0 and 46.7 that the model expects over the same sweep; +28 to +32 %, 11 and 42
against 13.0 and 42.0; 390 and 395 CPU s), the others from the wide one (103 dn pulses against the
model's 96.3, 1 up against 3.2; 0 reads missed or extra in each).)

Where they part:
- Up: a lone bit's first edge lands anywhere in the clock's period, so it fits one phase's window
  of width W with probability (W - Tb)/T, not (W - Tb)/W: the paper's enclosure factor, with
  W = T/2, is twice the geometric one. With the port's window for T/2 the geometric form x 4 gives
  0.165 and 0.306 a ns at +20 and +30 %, 1.13 and 1.34 times the transistors' 0.146 and 0.229 (1.3
  and 1.1 times the model; the lone bits at din are 118 to 131 ps, not Tb, and a wider one fits
  less often); eq. (7) x 4 with W in place of T/2 gives 0.360 and 0.663, 2.5 and 2.9 times the
  transistors, and as printed (T/2) 0.667 and 0.923, 4.6 and 4.0 times. The paper's form also has
  no dead zone past lock: at +10 % it gives 0.364 a ns where the port's window (124.9 ps) takes no bit of
  125 ps. The factor 4 of eq. (9) holds: two patterns, and two phases whose spans of fit do not
  overlap while W - Tb is under T/4.
- Dn: eq. (2) is nearly flat in the clock (1.65 to 1.35 a ns over -30 to +30 %), while the port's
  dn count rises with the clock's frequency (model 2.24 at -30 % to 0.88 at +30 %; transistors the
  same within their counts): each dn is cleared by the next pulse of its clock, so a long run
  gives one dn for each clock pulse it encloses, and a faster clock has more. Eq. (2) (one phase)
  lies within 30 % of the transistors from -30 to +10 % (-23, -18, 0, +9, +1 %) and of the model
  from -30 to 0 % (-26, -11, +6, +23 %), where the data are slower than the clock and eq. (2)
  applies; at +20 and +30 % it lies 44 to 54 % above both. Twice eq. (2), as eq. (4) counts two
  phases, is 1.5 to 3.1 times the port: the two phases' pulses merge into one at the OR when they
  follow each other.

## 7. For the datasheet's detector section

Frequency detector: up flags against the clock's error, data at 8 and 4 Gb/s, ss 100 C
(schematic; model: skacq.link.fd_flag_rates at a fixed clock over 5 or more phases off the data's
lattice, PRBS7; transistors: skacq.fdmeas.flag_rates, the clock swept, one run a range; on 023569f,
the model on the fits of `.ci/run` on ffdbd28; doc/notes/fd-reach.md):

| clock error | -10 % | -15 % | -20 % | -25 % | -30 % | -33 % | -40 % | -42 % |
|---|---|---|---|---|---|---|---|---|
| up a ns, 8 Gb/s, model | 0.001 | 0.065 | 0.161 | 0.297 | 0.411 | 0.482 | 0.640 | 0.685 |
| up a ns, 4 Gb/s, model | 0.050 | 0.104 | 0.159 | 0.210 | 0.259 | 0.290 | 0.357 | 0.381 |

Transistors, 8 Gb/s: 42 up pulses from 10 to 45 % slow (128 ns, two sweeps) against the model's
49.3 over the same sweeps, 14 from 10 to 30 % against 12.1; 4 Gb/s: 17 from 10 to 45 % (96 ns)
against 22.2. tt, 8 Gb/s: 0.146 a ns at +18 to +22 % (7 pulses in 48 ns; model 0.126) and 0.229 at
+28 to +32 % (11; model 0.271).

Silent clock periods: a fixed clock whose period is a small fraction of the UI meets the data's
edges at a few phases only, and at some of them no lone bit fits a window. Share of clock phases
with no up in 32 words (model, 48 phases; transistors at T = 3 UI, 8 Gb/s: one of four data phases
a quarter UI apart, 0 pulses in 16 ns against 10 to 16 at the others); the share falls to none
about 500 ppm away from the period (model, 8 Gb/s, at 3 UI):

| period T | 9/4 UI | 7/3 UI | 12/5 UI | 5/2 UI | 8/3 UI | 3 UI |
|---|---|---|---|---|---|---|
| clock error | -11.1 % | -14.3 % | -16.7 % | -20.0 % | -25.0 % | -33.3 % |
| 8 Gb/s | 65 % | 46 % | 40 % | 42 % | 17 % | 27 % |
| 4 Gb/s | 33 % | 21 % | 0 | 23 % | 0 | 19 % |

None from 27 to 43 % slow (11/4 to 7/2 UI).

## Not run

- The logic's probe (section 4): not written, not run on the model bench or the logic bench.
- The model bench itself was not rerun (its 4.266 us stands on signoff/pending as it was).
- Transistors at a fixed T = 3 UI at 4 Gb/s, or at the other silent periods, or at tt, ss and ff
  (ss 100 C at 8 Gb/s only); the silent span's width in ppm on transistors (the model's alone);
  threshold mismatch (seeds) of the lattice.
- The ring's duty at band 1's low codes (the model takes one duty).
- The distribution of lone-bit widths at din (the geometric estimate takes Tb).
