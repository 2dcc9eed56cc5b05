# fd_faster: with threshold mismatch the window came within its jitter of the lone bits at ff

What was run: `make fd-seeds` (skacq.fdseeds: fd_faster flattened, 10 fixed seeds of threshold
offset by the sampler bench's law, delvtrand = z 25 mV / sqrt(fins) on each of its 130
transistors, z from default_rng([20261218, k]); each copy's four windows by
skacq.fdmeas.fd_faster_windows' bisections, 8 steps, to 0.2 ps; the narrowest lone bit as
fd_faster takes it from the front end's pulse run, skacq.frontend.pulse_response) at ff and at ff
0 C (the ff header with `.temp 0`, as signoff's `--at temp=0`), on d0b6b70 (CEI, CEQ 1.0 fF) and on
c9c4507 (0.8 fF); between them the window searches of the control and seeds 4 and 5 at ff 0 C with
0.8 fF on the working state. Records: build/fd-seeds/run.txt of each run.

- Failure: the window's delay devices had never run with mismatch. At ff, where the margin is
  least, the signoff run on 6ead29d read a lone bit of 119.13 ps against a widest window of
  115.20 ps (3.9 ps, about 2.2 sigma of the window's 1.8 ps rms jitter: doc/notes/fd-faster-dead-zone.md).
  Over the seeds with 1.0 fF the widest window of seed 4 reached 117.50 ps at ff (margin 1.63 ps)
  and 118.20 ps at ff 0 C against a lone bit of 119.54 ps (1.34 ps; seed 5 1.78 ps): two seeds
  within the window's jitter of a lone bit at lock, where up would then come now and then.
- Cause: each window is the worst of four (cki and ckq, '010' and '101'), each end set by a few
  gates of 2-fin devices, whose thresholds spread by 25 / sqrt(2) = 17.7 mV. Over the seeds the
  widest window spread by 1.04 ps (standard deviation, ff) and its mean lay 0.96 ps above the cell
  without mismatch (115.78 against 114.82 ps), since the widest of four windows that move apart
  is wider than any one of them. The flattened cell with no offset (the control) gave the cell's own
  windows: at ff with the 6-step searches both read 17.70 - 132.89 ps (cki) and 17.65 -
  132.11 ps (ckq), 115.20 ps wide.
- Fix: CEI and CEQ from 1.0 to 0.8 fF, which ends every window about 1 ps earlier. At ff the
  worst seed (4) is 116.52 ps wide, 2.61 ps under the lone bit (dead zone 2.09 %); at ff 0 C 117.22
  ps, 2.32 ps under it (1.85 %). No seed is within the jitter at either point. The price is the
  dead zone of the cell without mismatch: its widest window narrowed by 1.56 / 2.35 / 1.52 ps at
  tt / ss / ff (113.23 / 111.43 / 115.20 ps in the signoff run on 6ead29d, 111.67 / 109.08 /
  113.68 ps now), so the dead zone went from 6.13 / 7.34 / 3.15 % to 7.38 / 9.21 / 4.36 % against
  the same lone bits (120.89 / 120.60 / 119.13 ps; `python3 -m skacq.fdmeas --corner C --lone-bit`
  on c9c4507, the table in spice/fd_faster.sp's header). The capacitor's delay is longest at ss
  (cap_scale 1.15 and the weakest gates), so taking some of it away narrows ss the most, where
  the margin was already the widest: every knob of this window (the capacitor, the delay
  inverters, the arming's fins) is slower at ss than at ff. The model bench, whose hand-over
  lands by the dead zone's amount slow, was not rerun on c9c4507 but at ss (below).
- Attempts: 1.0 fF (d0b6b70, above); 0.8 fF (kept). 0.8 fF was the step that cleared the jitter
  at both points with the fewest picoseconds of dead zone; 0.6 or 0.7 fF would leave seed 4 more
  room at ff 0 C (about 0.4 ps a 0.1 fF, from the 1.0 -> 0.8 fF step) for 0.3 % more dead zone
  each, and were not run.
- What is left: ten seeds are a short run of the specification's kind, not a yield: the worst of
  ten lies near 1.5 sigma of the seeds' spread. At 3 sigma (the seeds' mean 115.70 ps plus 3 x
  0.98 ps, 118.64 ps at ff 0 C) the window would come within 0.9 ps of the lone bit, inside the
  jitter: a yield of that kind needs a larger window deficit than the dead zone now allows, or
  larger devices on the window's ends. The front end, din_buf and the clock
  buffers carry no mismatch here, and the lone bits are the pulse run's (at lock the samplers'
  kickback moves them by up to 0.5 ps).
