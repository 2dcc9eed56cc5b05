# fd_faster and din_buf over seeds, paired: the worst seed's window takes its own lone bit at ff

What was run: `make fd-seeds` (skacq.fdseeds) with each seed k a pair: fd_faster's seed-k widest
window (the cell flattened, delvtrand = z 25 mV / sqrt(fins) on its 130 transistors, z from
default_rng([20261218, k]), stream 0 of seed k; skacq.fdmeas.fd_faster_windows, 8 bisection steps,
to 0.2 ps) against din_buf's seed-k narrowest lone bit as fd_faster takes it (the mismatch bench's
din part called as it is, skacq.mismatch.run_din: din_buf from stream 4 of seed k, bias_gen's
limiter mirror from stream 1, the ctle's input diode from stream 3, on the replayed slicer input of
the front end's run with the detector's gates on din and dinb). Seeds 0 to 9 of both cells; the
control is the flat fd_faster and the din part's control copy, no offset on either. Transistors,
schematic, on e959269 with this change, SKACQ_SPICE_JOBS=2, one point at a time:

- ff 0 C: `python3 -m skacq.fdseeds --corner ff --at temp=0 --folder build/fd-seeds/ff_temp=0`
- tt, ss, ff: `make fd-seeds CORNER=tt`, `make fd-seeds CORNER=ss FD_SEEDS_AT=`, `make fd-seeds CORNER=ff FD_SEEDS_AT=`
- ss 100 C: `python3 -m skacq.fdseeds --corner ss --at temp=100 --folder build/fd-seeds/ss_temp=100`
- tt at 4 Gb/s: `make fd-seeds CORNER=tt FD_SEEDS_RATE=4` (the windows under a 2 GHz clock, the din
  part's front-end run at 4 Gb/s with its clocks at the rate's eye centres, skacq.blocks.rate_phase
  of the 8 Gb/s pulse run); ff 0 C at 4 Gb/s: `python3 -m skacq.fdseeds --corner ff --at temp=0
  --rate 4 --folder build/fd-seeds/ff_temp=0_4g`

| point | margin, no offset | worst seed's margin (seed) | seeds' lone bit, min (seed) / max | seeds' widest window (seed) | seeds overlapping / within the jitter | CPU s |
|---|---|---|---|---|---|---|
| ff 0 C | 5.76 | -2.50 (4) | 115.11 (4) / 120.63 | 117.61 (4) | 1 / 2 | 455 |
| tt | 7.89 | 1.78 (4) | 117.47 (4) / 120.97 | 115.84 (5) | 0 / 1 | 470 |
| ss | 9.87 | 1.95 (4) | 116.22 (4) / 119.94 | 115.00 (5) | 0 / 0 | 449 |
| ff | 6.04 | -2.93 (4) | 113.79 (4) / 119.86 | 116.71 (4) | 1 / 3 | 462 |
| ss 100 C | 9.42 | 0.21 (4) | 113.61 (4) / 118.22 | 113.90 (5) | 0 / 1 | 440 |
| tt, 4 Gb/s | 0.77 | -3.85 (2) | 235.06 (2) / 238.72 | 240.49 (4) | 5 / 10 | 768 |
| ff 0 C, 4 Gb/s | -0.24 | -5.72 (4) | 236.12 (2) / 240.47 | 242.42 (4) | 9 / 10 | 748 |

(ps; the jitter is the window's 1.8 ps rms width jitter at 8 Gb/s, 3.6 ps at 4 Gb/s; CPU s of
ngspice, the windows' runs 326 to 352 of each 8 Gb/s point, 557 and 563 at 4 Gb/s.)

- Failure: at ff and ff 0 C seed 4's window is wider than seed 4's narrowest lone bit (-2.93 and
  -2.50 ps, dead zone -2.34 and -2.00 %): with both cells' offsets that slice's fd_faster can flag up
  at lock. At tt, ss and ss 100 C seed 4 keeps 1.78, 1.95 and 0.21 ps, within 1.1 sigma of the
  window's jitter at every point. Seed 4's din_buf gives the narrowest lone bit of the ten seeds at
  every 8 Gb/s point (2.84 / 3.50 / 6.29 / 4.39 / 5.58 ps under its control at tt / ss / ff / ss 100 C /
  ff 0 C), and its fd_faster the widest window at ff and ff 0 C (the second widest at the others).
- What the pairing adds: fd_faster's seeds alone, against the front end's one lone bit without
  mismatch (window_margin_min_ps), keep 3.16 / 4.46 / 4.76 / 3.45 / 3.90 ps at ff 0 C / tt / ss / ff /
  ss 100 C; the pairing takes 2.7 to 6.4 ps more (2.68 / 2.81 / 6.38 / 3.69 / 5.66 ps at tt / ss / ff /
  ss 100 C / ff 0 C). The seeds' narrowest lone bit
  spreads by 1.79 / 1.46 / 1.40 / 1.98 / 1.68 ps (n - 1, ten seeds; ff 0 C / tt / ss / ff / ss 100 C)
  against the windows' 1.02 / 1.38 / 1.91 / 1.03 / 2.13 ps, so at the fast corners the input buffer's spread is the larger share.
- The control reproduces both parts: fd_faster's windows without offset are the datasheet's (112.42
  / 109.85 / 114.03 / 108.59 / 114.93 ps at tt / ss / ff / ss 100 C / ff 0 C), din_buf's control lone
  bits the din part's (120.31 / 119.72 / 120.08 ps at tt / ss / ff, doc/notes/din-buf-matching.md).
  The front end's lone bit here is the din part's run, with the detector's gates on din and dinb
  (120.30 / 119.76 / 120.17 / 117.80 / 120.77 ps), not the pulse run's with 2 fF that the datasheet's
  fd-seeds table used (120.88 / 120.73 / 119.16 / 120.22 / 119.58 ps on the earlier din_buf).
- At 4 Gb/s the margin without offset is 0.77 ps at tt and -0.24 ps at ff 0 C
  (doc/notes/fd-faster-4g-lone-bit.md: the window outgrows the lone bit at the lower rates), and five
  and nine of the ten pairs overlap; the worst pair is -3.85 ps (seed 2) at tt and -5.72 ps (seed 4)
  at ff 0 C. din_buf's narrowest seed at 4 Gb/s is seed 2, not 4: the narrowest lone bit at 4 Gb/s
  lies at another place in the pattern, where other devices' offsets set it.
- Over 20 seeds (`python3 -m skacq.fdseeds --corner C [--at temp=100] --seeds 20 --folder
  build/fd-seeds/C_20seeds`), the din part's own seed count, seeds 0 to 9 as in the 10-seed runs to
  0.02 ps, the din spread the din part's (din_lone_bit_sigma_ps 1.94 / 1.60 / 2.55 ps at tt / ss /
  ff, narrowest seeds 18, 18, 19 at 114.55 / 114.84 / 111.27 ps, as doc/notes/din-buf-matching.md):

  | point | margin, no offset | worst seed's margin (seed) | seeds' lone bit, min (seed) / max | seeds' widest window (seed) | overlapping / within the jitter | CPU s |
  |---|---|---|---|---|---|---|
  | tt | 7.89 | 0.68 (18) | 114.55 (18) / 120.98 | 115.84 (5) | 0 / 2 | 833 |
  | ss | 9.87 | 1.95 (4) | 114.84 (18) / 120.15 | 115.00 (5) | 0 / 0 | 859 |
  | ff | 6.04 | -2.93 (4) | 111.27 (19) / 119.98 | 116.71 (4) | 4 / 7 | 849 |
  | ss 100 C | 9.41 | 0.22 (4) | 111.68 (19) / 118.40 | 113.90 (5) | 0 / 2 | 823 |

  At ff four pairs overlap: seeds 4 (-2.93 ps), 18 (-2.48), 19 (-2.01) and 13 (-1.64).
- ff 0 C over 20 seeds (`python3 -m skacq.fdseeds --corner ff --at temp=0 --seeds 20 --folder
  build/fd-seeds/ff_temp=0_20seeds`) failed, as the din part fails: din_buf seed 11 does not switch
  ('copy s11: din: too few edges, or two data edges of one sense in a row'). Its dinb stays above
  0.68 V throughout and its din rises 8 times where the control's rises 32 times. From the outputs
  alone (the inner nodes were not saved): ma and mb low, so o1p and o1n sit above the first
  inverters' trip points together, most likely the inverters' trip against the first stage's
  common mode at the cold fast point rather than a skew; not looked into further. The din part had not run at
  ff 0 C before (doc/notes/din-buf-matching.md, what was not run); at tt, ss and ff its 20 seeds all
  switched. The other pairs of that run, read from its saved waveforms with skacq.mismatch's
  lone_bit_widths over the din part's counting window (by hand, not a bench figure): seeds 0 to 9 as
  the 10-seed run to 0.01 ps, and seed 18 -1.33 ps (lone bit 114.80, window 116.13), seed 19 -0.24
  ps (113.95, 114.19), seed 13 0.04 ps, seed 10 0.54 ps: of the 19 that switch, three overlap (seeds 4,
  18, 19) and seven lie within the 1.8 ps jitter (with seeds 0, 10, 13 and 16).
- Not fixed here: the detector and the input buffer are as they were. Twenty seeds of each are a
  small sample of both tails: the worst pair moved from seed 4 to seed 18 at tt between ten and twenty.
- Not run: ss, ff, ss 100 C at 4 Gb/s; ff 0 C over 20 seeds to its end (seed 11 stops it); the wires
  doubled.
