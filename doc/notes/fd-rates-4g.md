# fd flag rates at 4 Gb/s: transistors and model at tt

What was run, at tt, on the uncommitted work tree on 870130d (skacq.fdmeas.flag_rates with its
new rate argument; transistors, schematic, no mismatch, each run in its own folder under
build/fd-rates-4g/, one ngspice thread a run, at most two runs at once):

- Transistors at 4 Gb/s: `SKACQ_SPICE_JOBS=1 python3 -m skacq.fdmeas --corner tt --rates --rate-gbps 4
  --folder build/fd-rates-4g/tr4`: fdmeas.windows under bench clocks of 500 ps, then
  flag_rates(rate_gbps=4.0): PRBS7 at exactly 4 Gb/s (250 ps UI) through the channel, the front end,
  din_buf, fd_faster, fd_slower and fd_sw, the clock (four clk_buf from swept bench ring phases)
  swept from 2 GHz / 0.90 to 2 GHz / 1.15 (offsets -10 to +15 %) over 128 bits (32 ns), clk_word
  at an eighth of the clock (250 MHz at lock).
- Transistors at 8 Gb/s: `SKACQ_SPICE_JOBS=1` and `skacq.fdmeas.flag_rates("tt", folder)` (the
  default rate) in build/fd-rates-4g/tr8, side by side with the run above: the same sweep around
  4 GHz over 128 bits (16 ns), the deck as before the change.
- Model: `skacq.blocks.measure("tt", "build/fd-rates-4g/blocks", rates=(4.0,))` with
  SKACQ_SPICE_JOBS=2 (every block figure at tt, and the slicer-input pulse at 4 Gb/s), then
  `blocks.params_at_rate(params, res["rate_pulses"], 4.0)`; `skacq.link.fd_flag_rates(p, [x],
  bits=8000, clock_hz=f / (1 + x / 100), phases=2)` at each offset x of the sweep, f = 4 GHz with the
  8 Gb/s parameters and 2 GHz with the 4 Gb/s ones (at 8 Gb/s as skacq.lane's fd_rate_lines takes
  it): 16,000 clock bit slots an offset, 1,000 words.
- The 8 Gb/s deck at tt written by rates_deck before and after the change: the same text, byte for
  byte (sha256 46d4b0d5...), and the 8 Gb/s run's deck is that text.

## Flag rates (tt)

Each transistor figure is one bin of one sweep, its pulses in brackets; the bins (their offset
ranges in the second column) span 3.67, 2.82, 2.13, 2.03, 2.43 and 2.92 ns at 8 Gb/s, twice that at
4 Gb/s, and hold about 29, 23, 17, 16, 19 and 23 bits of the sweep's 128 at both rates. Each model
figure is 16,000 bit slots of the clock (1,800 to 2,300 ns at 8 Gb/s, 3,600 to 4,600 ns at 4 Gb/s),
its pulse count in brackets. up: fd_faster's pulses, dn: fd_slower's (unmasked), per ns.

| rate | offset (bin) | up, transistors | up, model | dn, transistors | dn, model | dn, transistors / model - 1 |
|---|---|---|---|---|---|---|
| 8 Gb/s | -10 % (-10 to -7.5) | 0 (0) | 0 (0) | 0.817 (3) | 1.447 (2605) | -44 % |
| 8 Gb/s | -5 % (-7.5 to -2.5) | 0 (0) | 0 (0) | 1.774 (5) | 1.323 (2513) | +34 % |
| 8 Gb/s | 0 % (-2.5 to +2.5) | 0 (0) | 0 (0) | 0.937 (2) | 1.512 (3024) | -38 % |
| 8 Gb/s | +5 % (2.5 to 7.5) | 0 (0) | 0 (0) | 1.478 (3) | 1.145 (2404) | +29 % |
| 8 Gb/s | +10 % (7.5 to 12.5) | 0 (0) | 0.0045 (10) | 1.237 (3) | 1.075 (2364) | +15 % |
| 8 Gb/s | +15 % (12.5 to 15) | 0 (0) | 0.0474 (109) | 1.027 (3) | 1.027 (2361) | 0 % |
| 4 Gb/s | -10 % (-10 to -7.5) | 0 (0) | 0 (0) | 0.409 (3) | 0.756 (2723) | -46 % |
| 4 Gb/s | -5 % (-7.5 to -2.5) | 0 (0) | 0 (0) | 0.710 (4) | 0.698 (2654) | +2 % |
| 4 Gb/s | 0 % (-2.5 to +2.5) | 0 (0) | 0 (0) | 0.469 (2) | 0.805 (3221) | -42 % |
| 4 Gb/s | +5 % (2.5 to 7.5) | 0 (0) | 0.0093 (39) | 0.985 (4) | 0.920 (3863) | +7 % |
| 4 Gb/s | +10 % (7.5 to 12.5) | 0 (0) | 0.0609 (268) | 0.824 (4) | 0.861 (3790) | -4 % |
| 4 Gb/s | +15 % (12.5 to 15) | 0 (0) | 0.0917 (422) | 0.685 (4) | 0.802 (3687) | -15 % |

The transistors' words: fd_dn read in each word and fd_up in none, at both rates (6 words of
2 ns at 8 Gb/s, 6 of 4 ns at 4 Gb/s), every read as the pulses say (no word missed or extra), SW
never set. The model's words with fd_up, SW working: 0.010 and 0.106 a word at +10 and +15 % at
8 Gb/s; 0.038, 0.254 and 0.379 at +5, +10 and +15 % at 4 Gb/s; none at 0 % or below at either rate.

## Agreement

- dn: the transistor bins hold 2 to 5 pulses, so one bin's rate has a Poisson spread of 45 to 70 %;
  no bin can check an agreement of a few per cent, and the per-bin differences (-46 to +34 %) are
  that spread. Against the count that the model's rate predicts in each bin's span, every bin lies
  within it (two-sided Poisson p 0.39 or more), and the sums agree: 19 pulses on transistors
  against 20.2 from the model at 8 Gb/s (-6 %), 21 against 25.5 at 4 Gb/s (-18 %, p 0.43).
  The datasheet gives the 8 Gb/s sweep's counts (20 dn pulses, no up at tt on 8117fb4; 19 here, the
  narrowest lone bit 120.7 ps there 120.0) but no per-offset agreement between the two.
- up: none on transistors at either rate. The model expects 0.15 up pulses in the 8 Gb/s sweep and
  0.87 in the 4 Gb/s one (0.04, 0.30 and 0.54 in the +5, +10 and +15 % bins): no up is what one
  sweep shows with probability 0.86 and 0.42, so the sweep neither confirms nor refutes the model's
  up curve at 4 Gb/s. As a check of the count (not a measurement), every lone bit of the 4 Gb/s
  sweep at din, taken against the 500 ps windows on the run's own cki and ckq, misses them: the best
  margin in a bin is -56, -24, -54, -14, -9.6 and -4.9 ps from -10 to +15 % (on this run's
  waveform: each lone bit's two edges, din's rise and dinb's rise, against [r + start, f + end -
  250 ps] of each cki and ckq pulse that rises at r and falls at f, start and end the 500 ps
  windows of its pattern; a bit fits when both edges lie inside).
- Where they disagree: nowhere beyond the counts' spread. What stays unchecked is the up rate at
  4 Gb/s, which rests on the model alone.

## Lone bits and windows at 4 Gb/s

| figure (tt) | transistors | model |
|---|---|---|
| widest window at 500 ps (fd_faster, four windows) | 236.67 ps (6-step search, 0.78 ps resolution; narrowest 235.86) | 237.06 ps (the 4 GHz windows by the law, end following the clock's fall) |
| narrowest lone bit, fd_faster's edges, in the sweep (32 lone bits) | 237.30 ps ('1' 237.30, '0' 237.45) | 237.80 ps (the 4 Gb/s pulse, the same bits) |
| margin, lone bit - window | +0.63 ps | +0.74 ps |
| dead zone (no up below it) | +0.253 % | +0.296 % |

At 8 Gb/s the same figures are 112.45 ps (the 4 GHz windows of the block run), 120.72 ps on
transistors and 119.86 in the model, dead zone 6.61 % and 5.93 %. doc/notes/fd-faster-4g-lone-bit.md
had, at 4 Gb/s at tt on 48ecf07 (no change to fd_faster, din_buf, ctle or clk_buf since), a window
of 237.08 ps (10-step search) and a narrowest lone bit of 236.66 ps from the front end's pulse run
(din loaded by 2 fF bench capacitors, the clock at a fixed frequency and phase): -0.42 ps, a
dead zone of -0.17 %. Here, with the detector's own cells on din and the clock swept, the lone bit
came 0.64 ps wider and the margin +0.63 ps.

Up flags near zero offset: none. On transistors 0 in the 0 % bin (17 bits, 3 lone bits, 4.27 ns)
and 0 in the whole sweep of 128 bits; in the model 0 at 0 % in 16,000 bit slots (4,000 ns), the
first at +5 % (39 pulses in 4,200 ns). The up flags that a window wider than the narrowest lone bit
would give at lock did not come at tt, nominal, because in this run the narrowest lone bit is
0.6 ps wider than the widest window, not narrower. The sign of that margin differs between the two
transistor runs, and its size is under the window's own width jitter (1.8 ps rms) and its spread
over mismatch seeds (1.0 to 2.1 ps), both measured at 8 Gb/s (the datasheet's detector section).

## CPU (tt)

| run | CPU s | bits | wall |
|---|---|---|---|
| windows at 500 ps (transistors) | 210.8 | | |
| flag_rates at 4 Gb/s (transistors, 37.2 ns simulated) | 402.0 | 128 in the sweep, 148 sent to its end | 10 min 14 s with the windows, one ngspice |
| flag_rates at 8 Gb/s (transistors, 21.2 ns simulated) | 214.3 | 128 in the sweep, 168 sent | 3 min 35 s |
| blocks.measure with the 4 Gb/s pulse | 628.8 | | 5 min 37 s, two ngspice |
| link.fd_flag_rates, 6 offsets at each rate (model) | 3.6 (8 Gb/s), 3.4 (4 Gb/s) | 16,000 bit slots an offset | |

The 4 Gb/s sweep costs 1.9 times the 8 Gb/s one (10.8 against 10.1 CPU s a simulated ns): twice
as long in time, the same 128 bits. fd_faster, fd_slower and fd_sw drew 54.8 uA together over the
sweep at 4 Gb/s, 107.4 uA at 8 Gb/s.

## What it means for the frequency loop at 4 Gb/s

- The loop (FREQ) steps the code up a word with fd_up and hands over after N_FLOCK = 32 words with
  no flag. At 4 Gb/s the dead zone at tt is about 0.3 % (both sources), against about 6 % at 8 Gb/s,
  and the model's up words come more often at each offset (0.254 a word at +10 % against 0.010 at
  8 Gb/s): the ups go on closer to the rate, and where the hand-over comes is set by how fast the up
  rate falls towards the dead zone (0.038 a word at +5 %: 32 words in a row without an up about a
  time in three), not by the dead zone edge.
- The margin that keeps up away from lock is under a picosecond at tt, of either sign depending on
  the run, and smaller than the window's jitter and seed spread; at ss and ff the pulse run gave
  -1.29 and -1.28 % (doc/notes/fd-faster-4g-lone-bit.md). Up flags with the clock at or past the
  data's rate at 4 Gb/s are therefore to be expected over seeds and corners even though this tt
  sweep showed none. What that does to the hand-over and to the sweep after it was not run here.
- dn comes at every offset at both rates on transistors and in the model (about one pulse every
  1 to 2.5 ns at 4 Gb/s, every word read with fd_dn while SW is clear); SW, set by the first up,
  masks it.

Not run: ss, ff, other temperatures, seeds, a longer sweep or more sweeps (the up rate at 4 Gb/s
needs hundreds of ns an offset on transistors: at 10.8 CPU s a ns, some thousands of CPU s a
point), and the model's lock at 4 Gb/s with these figures.
