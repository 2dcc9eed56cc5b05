# skacq datasheet

8 Gb/s referenceless NRZ receiver slice, pad to 16-bit word, ASAP7 7 nm FinFET predictive
models, 0.7 V. Pre-layout: every figure below is from ngspice on the transistor netlists
(schematic), from the channel's equations and its SPICE ladder, or from the bit-by-bit link model
(model) with the real logic in Icarus; none of the analog slice is from an extracted layout. The
one layout is the logic's: cdr_ctrl routed by the stock OpenROAD flow, timed on the parasitics
that the flow extracted from its wires with the kit's SS and FF cell libraries (section "The logic
through the stock flow"). Each figure names the bench or run that gave it. Corners: tt (0.70 V, 25 C), ss (0.665 V, 0 C), ff (0.735 V, 100 C): at 0.7 V
these FinFET models are slower cold than hot, so the slow corner is cold and the fast one hot.

## Blocks, as built

Ports in the order of each `.subckt` line of spice/; every cell also has `vdd vss` last.
Transistors: the device lines whose name begins with N (every transistor, the ring stage's six
MOS capacitors among them) in the flattened netlist of each cell, counted on commit 42bd477 by a
short script that expands each subcircuit, its nested subcircuits and the cells it instantiates;
resistors and capacitors beside them, the wire loads (one Cw_ capacitor a local net) left out.
Figures are tt / ss / ff on transistors (schematic), each with its run; the sections below give
the rest and the conditions.

| cell | what it does | ports | transistors |
|---|---|---|---|
| rx_term | 50 ohm from each pad to vcm; vcm from an 8 k / 27 k divider (0.771 vdd: 540.00 / 513.00 / 567.00 mV in the front end's pulse run, `python3 -m skacq.frontend` on 1f8440d), decoupled by 2 pF | inp inn vcm | 0 (4 resistors, 1 capacitor) |
| bias_gen | mirrors of the 20 uA reference for the CTLE (40.52 / 39.20 / 43.82 uA) and the limiter (20.41 / 19.73 / 22.12 uA), drawn for matching: NPD, NPC and NPL of 256, 512 and 256 fins of pmos_lvt over 7, 3.5 and 7 kohm (0.14 V at tt; bench bias_gen_op on 8ece636, transistors; sigma about 1.3 and 1.5 % by the specification's law, the mismatch bench's figures in "The clock path over seeds"; before, 4, 8 and 4 fins undegenerated: 39.99 / 37.64 / 43.97 and 20.43 / 19.28 / 22.48 uA on 42bd477, 17.7 and 18.3 % over 50 seeds at tt); the DAC's reference a degenerated copy of 19.5 times it (NMD, 19968 fins of nmos_rvt over 307.7 ohm, under a cascode held near v(iref) by a replica), 388.5 / 385.2 / 396.4 uA sunk from idac's reference diode (bench bias_gen_op on 38889bf, before the CTLE's and limiter's mirrors were merged beside it; at 25 times, 496.7 / 492.8 / 506.0 uA on 42bd477; sigma of the copy about 0.5 % by the specification's law, spice/bias_gen.sp) | iref ib_ctle ib_lim ib_dac | 9 (8 resistors) |
| ctle | one source-degenerated CML stage, RS 4.8 kohm in parallel with CS 58 fF (zero at 0.57 GHz): 11.33 / 11.15 / 10.08 dB of boost from DC to 4 GHz, bandwidth 17.1 / 13.8 / 21.0 GHz (bench ctle_ac on cf77f1c) | inp inn outp outn ib | 5 (3 resistors, 3 capacitors) |
| sampler | StrongARM latch (32-fin input pair) and NOR SR latch, deciding on clk's rise: aperture 7.04 / 10.05 / 4.92 ps after the clock's mid-rail crossing (1f8440d), clock to q 30.8-41.0 / 39.3-52.6 / 25.9-34.3 ps (bench datapath_prbs on 909ddb0), offset 6.08 / 5.85 / 6.60 mV rms (the sampler bench, below) | inp inn clk q qb | 23 |
| bbpd | half-rate Alexander votes retimed to cki: seven C2MOS flip-flops, four vote gates; the votes change 29.1-58.0 / 37.4-73.6 / 24.3-49.1 ps after cki rises (bench datapath_prbs on e2f1323) | d0 d1 e0 e1 cki ckib upe dne upo dno | 132 |
| deser | 1:16 of the data and of the four vote streams: each bit captured once by a gate opened in its slot of a Johnson counter, retimed once a word; word clock cki / 8; every output driven statically; the data captures' gates and the p latches' clock devices in the sram flavour, the vote captures' in rvt (held levels at 4 Gb/s, ff 100 C: the section on the lane at other rates); clk_word rises 22.83 / 28.88 / 19.47 ps after cki (skacq.datapath.clk_word_delay on the cell as built); tightest setup at 8 Gb/s the slot-0 capture nodes' own, 63 / 44 / 74 ps (datapath_prbs; doc/notes/datapath-deser-4g.md) | d0 d1 upe dne upo dno cki ckib data0…15 up0…15 dn0…15 clk_word | 560 |
| din_buf | continuous-time limiter, CML to rail-to-rail din/dinb for the frequency detector, drawn for matching (one resistor-loaded pair): din 35.3 / 32.3, 43.9 / 32.4, 31.8 / 31.5 ps (rising / falling) after the slicer input's zero crossing at tt / ss / ff (the mismatch bench's front-end run on ea6b9a3) | inp inn ib din dinb | 12 |
| fd_faster | flags data faster than the clock: a whole lone bit inside a window of cki or ckq; widest window 112.45 / 109.86 / 114.41 ps at 4 GHz against lone bits of 120.88 / 120.73 / 119.16 ps, dead zone 6.74 / 8.69 / 3.79 % (the lane bench in `.ci/run` on 48a6bbe; CEI, CEQ 0.85 fF) | din dinb cki ckib ckq ckqb rst up | 130 (2 capacitors) |
| fd_slower | flags data slower than the clock: a whole clock pulse inside a data '1'; the shortest '1' flagged 132.5 / 133.8 / 132.5 ps (4e9f95e) | din dinb cki ckq rst dn | 90 (2 capacitors) |
| fd_sw | the SW latch (masks dn after the first up); each flag pulse read in exactly one word through a request/acknowledge handshake, the flags registered at clk_word's fall; the clear of both halves (fd_rst). A pulse that starts later than 36.9 / 48.3 / 30.6 ps before a rising clk_word edge is read in the word from that edge; the shortest pulse read 22.0 / 25.2 / 19.8 ps (4e9f95e) | up dn fd_en clk_word fd_up fd_dn fd_rst | 212 |
| ring_stage | differential delay cell: NMOS pair on a 16-fin tail (vbn), symmetric 3 + 3-fin pmos_slvt loads (vbp), a fixed MOS capacitor (48 fins of nmos_lvt) and two switched ones (70 and 115 fins of nmos_slvt), decoded from band0 band1 in the cell (three bands; band 3 runs as band 2) | inp inn outp outn vbn vbp band0 band1 | 27 (6 of them MOS capacitors) |
| idac | 8-bit current DAC drawn for matching: a 4 + 4 segmented current-steering array of degenerated pmos_lvt on ib_dac (15 unary units of 16 LSB at 2048 fins over 5.07 kohm, a binary low nibble of 1 to 8 LSB at the units' density, a base of 156 LSB), each element steered into vbn's stack or a dump (an nmos_rvt diode, held by a 12-LSB keeper) by code-gated switch networks with no logic gates; vbn's stack at 8 ring tails, vbp from a replica half-stage at 4 times its size (two tails). Nominal ring tail 35.63-92.20 / 34.38-90.14 / 39.42-100.53 uA from code 0 to 255 (bench idac_dnl on 38889bf), steps 0.968-1.041 / 0.933-1.074 / 0.964-1.039 LSB; over 50 seeds: section "The clock path over seeds"; 1.261-1.368 / 1.227-1.325 / 1.352-1.470 mA from vdd (idac_op), a third of the earlier DAC's 3.84-4.23 / 3.73-4.08 / 4.11-4.53 mA; every code step of idac_settle within 1.82 ns | ib_dac code0…7 vbn vbp | 100 (22 resistors) |
| clk_buf | one ring phase (CML) to a rail-to-rail clock, AC-coupled (5 fF) into self-biased inverters (150 kohm); cki's 20-80 % edges 6.6 / 8.2 / 5.9 ps, duty 49.82-49.94 % over the four clocks (the ring table's runs on 77a5608) | inp inn out | 14 (2 resistors, 2 capacitors) |
| ring (level above) | four ring_stage in a loop, the last pair crossed; three bands, 1.213-2.530, 1.949-3.730 and 2.845-5.181 GHz at tt (the ring bench, signoff sim on 38889bf) | vbn vbp band0 band1 p1p p1n p2p p2n p3p p3n p4p p4n | 108 (4 x 27) |
| rx_slice (level above) | the whole slice: wiring of all the above, four samplers and four clk_buf | padp padn iref code0…7 band0 band1 fd_en data0…15 up0…15 dn0…15 fd_up fd_dn clk_word | 1508 (41 resistors, 16 capacitors) |

| logic (rtl/, SystemVerilog, on clk_word) | what it does |
|---|---|
| cdr_ctrl | top: the acquisition's states (below), the hand-over from the frequency loop to the phase loop, lock, its watch and calibration failure; drives band[1:0], code[7:0] and fd_en |
| band_select | the paper's frequency band selector extended to three bands: each band's bottom tested from the top down (band 2 code 0 first; an up flag within N_BAND words keeps the band, none takes band 1 code 0 and the same wait, none again band 0 code 0); a code saturated with the flags still pushing moves to the facing end of the next band that way (up: band b+1 code 0; down: band b-1 code 255), one way only in an acquisition; saturation at an outer end, or a move back, fails; a quiet code 255 of band 0 or 1 moves up |
| freq_loop | steps the code by +K_F,up for a word with fd_up and -K_F,dn for a word with fd_dn alone while the detector has control, and counts the pushes against either end |
| lock_detect | the paper's frequency lock (N_FLOCK words with no flag), the sweep's catch (a vote average against the sweep), the lock check, the reversal watch and lost lock |
| phase_loop | second order: a proportional step on the sign of the summed votes plus their integral, the two sweeps and the back-off, 8 fractional bits and a first-order sigma-delta on the code's LSB |

Where a port differs from the block list of the design:
- fd_sw has one more output, fd_rst, the active-high clear of fd_faster and fd_slower (their
  `rst`) while fd_en is low. The block list gives the halves a reset but no source for it; fd_sw,
  which already takes fd_en, makes it with one inverter, so no device sits outside a leaf cell.
- cdr_ctrl has the inputs warm, init_band[1:0] and init_code[7:0] (an acquisition from a given
  band and code, skipping the band selection; init_band 3 is taken as 2: the model's starting
  points at both ends of each band, and a host that keeps the last lock's code, use it) and the
  output state[3:0] (the acquisition state, which the logic bench prints at a failing word).
- Unused pins, kept for the slice's contract (a script listed the devices on each pin): fd_faster's
  cki and ckq reach no device (its windows are armed from ckib and ckqb, the same edges), nor does
  fd_slower's din (it uses dinb); cdr_ctrl does not use data[15:0].

Inner nets of rx_slice that the lane bench probes: slp/sln (the slicer input, the CTLE's output),
vcm, cki ckib ckq ckqb, and the ring's p2p/p2n, which its start kicks by an initial condition. The
block benches (skacq.frontend, skacq.fdmeas, skacq.datapath) build their decks with the nets of
rx_slice at their top level under the same names: d0 d1 e0 e1 (sampler outputs), upe dne upo dno
(votes), din dinb, fd_upr fd_dnr fd_rst, clk_word.

Clock contract (each line from the cells and the run named):
- Data are sampled on the rising edges of cki (d0, even bits) and ckib (d1, odd bits), edges on
  ckq (e0) and ckqb (e1) (rx_slice's instances; the sampler decides on its clock's rise). cki =
  clk_buf(p1p, p1n), ckib = clk_buf(p1n, p1p), ckq = clk_buf(p3p, p3n), ckqb = clk_buf(p3n,
  p3p): ckq lags cki by two stages, 61.72 / 63.03 / 58.21 ps at band 2 code 100 (3.969 / 3.870 /
  4.218 GHz; 88.2 / 87.8 / 88.4 degrees), cki's duty 49.88 / 49.94 / 49.88 % (the ring table on
  77a5608).
- A vote up means the clock is late: with the data edges 24.6 to 24.9 ps after the edge clocks'
  crossings (clock early) 4 of 4 covered transitions vote dn and none up, with them 25.4 to
  25.5 ps before (clock late) 4 of 4 vote up and none dn, at tt, ss and ff (skacq.frontend's
  votes run on 1f8440d; at tt with the deserialiser's 2-fin vote buffers as the load, 24.6 and
  25.5 ps, e639773).
- band0 band1: the band as a binary code, band0 its LSB; 0 the lowest band, 2 the top (it holds
  4 GHz); 3, which the logic never drives, runs as band 2. code0…7: code0 the LSB; the frequency
  rises with the code in each band.
- clk_word is cki / 8, high in slots 7, 0, 1 and 2 (duty 0.50), and rises 22.0 / 28.0 / 18.7 ps
  after the rising mid-rail crossing of cki that raises it (d1df416). The words change 42.5-52.4 /
  55.1-67.7 / 34.9-43.5 ps after clk_word rises and are at their rails when read, 50 ps before
  the next rising edge (datapath_prbs on e2f1323); data0 is the oldest bit; the vote word lags the
  data word by one cki period.
- fd_up and fd_dn are registered at the falling edge of clk_word, change just after it and hold
  for a word: "at least one flag pulse in the word that ended at the rising edge before". While
  fd_en is low, fd_rst holds both halves, SW, the requests and the registers cleared (fd_up = fd_dn
  = 0).
- The reference current, 20 uA, is pushed into iref (by a bench source); bias currents flow out of
  bias_gen's ib_ctle and ib_lim into the receiving blocks' diodes (the CTLE's and din_buf's NB), and the DAC's reference out of idac's reference diode NPR into bias_gen's ib_dac.

## Block figures that feed the link model

No results are shared between benches: the lane and model benches (at their corner) and the
logic bench (at tt) each measure, on transistors, the block figures that the link model needs,
in their own run folder, through skacq.blocks.measure: the front end's pulse response with din's
and dinb's delays and lone bits (skacq.frontend.pulse_response), its input-referred noise, the
sampler's aperture and the votes' sign (skacq.frontend), the detector's windows, enclosure, flag
widths and fd_sw's capture (skacq.fdmeas.windows), the ring table (skacq.ring.table) and the word
clock's delay after cki (skacq.datapath.clk_word_delay); the model bench with --fd-rates also runs
the detector's flag rates. A planted fault or a changed wire load is so measured in the run that
has it. The lane and model benches print the figures as blk_* lines (skacq.blocks.figure_lines):
blk_pulse_main_mv, blk_pulse_residual_mv_rms, blk_din_delay_rise_ps, blk_din_delay_fall_ps,
blk_dinb_delay_rise_ps, blk_dinb_delay_fall_ps, blk_din_lone_bit_min_ps, blk_fdf_lone_bit_min_ps,
blk_noise_mv_rms, blk_aperture_ps, blk_votes_up_when_late, blk_votes_dn_when_late,
blk_votes_up_when_early, blk_votes_dn_when_early, blk_fdf_start_ps, blk_fdf_end_ps,
blk_fdfq_start_ps, blk_fdfq_end_ps, blk_fdf_width_max_ps, blk_fds_lead_ps, blk_fds_lag_ps,
blk_up_width_ps, blk_dn_width_ps, blk_sw_capture_ps, blk_sw_merge_end_ps, blk_dead_zone_edge_pct,
blk_ring_band0_ghz_lo and _hi (and band1, band2), blk_iq_ps, blk_clk_word_delay_ps and blk_cpu_s.
The model bench also measures the slicer-input pulse at each rate of its continuous-rate run but
8 Gb/s (skacq.frontend.rate_pulse, one short run a rate: the section on the block figures at the
continuous-rate mode's rates) and prints, at each rate R (4g, 4p5g, ... 7p5g),
blk_pulse_R_main_mv, blk_pulse_R_residual_mv_rms and blk_pulse_R_model_eye_mv (the model's
slicer-input eye at that rate from that pulse, PRBS7); blk_cpu_s counts those runs too.
The table between the markers below is from the signoff run of the results table; the model and
logic benches of that run measured the same blocks again in their own folders, with the same
figures at the same corner (the model bench's blk_* lines). The tables after it are each cell's
own benches'.

<!-- blocks:begin -->
Block figures as the lane bench of `signoff run signoff/skacq.toml` on a clean clone of commit
`48a6bbe` (`.ci/run`, the run of the results table) measured them at each corner, in its own run
folder (its blk_* lines; transistors, schematic, junction areas on every device), and the ring
bench's figures of that run. fd_sw's capture: a flag pulse that starts no later than this after a
rising clk_word edge belongs to the word before it (negative: before the edge); one that starts
up to the merge end after it, while the word before was flagged by that flag, joins that word
(skacq.link, LinkParams.sw_capture).

| figure | tt | ss | ff |
|---|---|---|---|
| main cursor at the slicer input, mV | 138.68 | 177.20 | 102.84 |
| fit residual, mV rms (the CTLE is not linear) | 2.79 | 5.81 | 1.46 |
| din delay after the slicer-input crossing, rising / falling, ps | 35.98 / 32.24 | 36.66 / 37.48 | 39.93 / 26.49 |
| dinb delay after a data fall (its rise) / a data rise (its fall), ps | 35.97 / 32.26 | 36.66 / 37.49 | 39.90 / 26.49 |
| narrowest lone bit, din's own / as fd_faster takes it, ps | 117.16 / 120.88 | 119.85 / 120.73 | 105.85 / 119.16 |
| input-referred noise at the slicer input, mV rms | 1.323 | 1.153 | 1.626 |
| sampler aperture after the clock's rising mid-rail crossing, ps | 6.92 | 10.08 | 4.69 |
| votes: clock late, up / dn of 4 transitions; clock early, up / dn | 4 / 0; 0 / 4 | 4 / 0; 0 / 4 | 4 / 0; 0 / 4 |
| fd_faster window after cki rises / after ckq rises, ps (at 4 GHz) | 21.13 - 133.58 / 21.11 - 132.81 | 26.00 - 135.86 / 25.98 - 135.08 | 17.70 - 132.11 / 17.65 - 131.33 |
| widest window, ps | 112.45 | 109.86 | 114.41 |
| dead zone: no up while the data are faster than the clock by less than, % | 6.74 | 8.69 | 3.79 |
| fd_slower: din rises before / falls after the clock pulse by at least, ps | 5.08 / 5.00 | 5.02 / 6.31 | 5.79 / 4.31 |
| up / dn pulse width (shortest), ps | 105.43 / 109.34 | 100.96 / 112.08 | 105.98 / 111.76 |
| fd_sw: capture / merge end after the rising clk_word edge, ps | -36.94 / 57.77 | -48.31 / 70.90 | -30.55 / 49.00 |
| ring band 0, GHz (code 0 to 255) | 1.3328 - 2.4968 | 1.4541 - 2.5376 | 1.2740 - 2.4646 |
| ring band 1, GHz (code 0 to 255) | 2.1022 - 3.6839 | 2.1408 - 3.5996 | 2.1378 - 3.7882 |
| ring band 2, GHz (code 0 to 255) | 3.0383 - 5.1207 | 2.9367 - 4.7985 | 3.3391 - 5.4997 |
| cki rising to ckq rising, ps | 61.89 | 64.24 | 57.10 |
| word clock's delay after cki, ps | 22.83 | 28.88 | 19.47 |
| ring bench: fmin / fmax, GHz; smallest overlap | 1.333 / 5.121; 33.9 % | 1.454 / 4.799; 36.6 % | 1.274 / 5.500; 27.2 % |
| band; code that the logic trained to for 8 Gb/s (lane bench) | 2; 104 | 2; 125 | 2; 66 |
| block measurements' CPU s (lane bench) | 1390 | 1413 | 1384 |
<!-- blocks:end -->

The tables below are the present cells' (every transistor with its junction areas; transistors,
schematic, pre-layout), from the runs named under each, tt / ss / ff unless marked. The
pairings ss 100 C and ff 0 C are the same command with the corner's header at that temperature,
and "wires 2x" the same with every wire load doubled (cwire 0.3 fF), given to the command as
$SIGNOFF_HEADER. The front-end, detector and data-path runs were made before the three-band ring
joined them: their benches clocked the cells from bench ring phases at the two-band ring's levels
(the front-end benches take the three-band ring's levels since 31b7a60). The clock's runs are on
the three-band ring.

Front end (ctle_ac: `python3 -m skacq.bench benches/blocks/ctle_ac.sp --corner C` on cf77f1c, its
four dummy sampler gates a side at 32 fins; the pulse, noise and votes runs of `python3 -m
skacq.frontend --corner C` on 1f8440d: PRBS7 of 800 mVppd from the bench transmitter through the
channel into rx_term, ctle, four clocked samplers and din_buf, a least-squares fit over 128 UI,
and `.noise` from 1 MHz to 50 GHz; the model's eye from that pulse by skacq.frontend.pulse_eye on
c46543f, over 254 bits of PRBS7; din's timing from the same pulse run on 8117fb4, 2 fF on din and
dinb; din_buf_op on 4e9f95e; bias_gen_op on 77a5608):

| figure | tt | ss | ff |
|---|---|---|---|
| ctle: input / output common mode, V | 0.540 / 0.482 | 0.513 / 0.442 | 0.567 / 0.520 |
| ctle: supply into the loads, mA (tails 2 x) | 0.575 (0.287) | 0.509 (0.255) | 0.666 (0.333) |
| ctle: gain at DC / 1 GHz / 4 GHz, dB | -8.21 / -4.30 / +3.13 | -6.94 / -2.51 / +4.21 | -8.95 / -6.17 / +1.12 |
| ctle: boost from DC to 4 GHz, dB | 11.33 | 11.15 | 10.08 |
| ctle: maximum over DC, dB (at GHz) | 12.34 (6.78) | 11.51 (5.47) | 11.90 (8.28) |
| ctle: bandwidth, 3 dB under the maximum, GHz | 17.1 | 13.8 | 21.0 |
| main cursor at the slicer input, mV | 139.1 | 177.1 | 102.6 |
| cursors -1 / +1 / +2 / +3, mV | +1.6 / -4.7 / -5.0 / +0.3 | +5.0 / -0.8 / -5.4 / +0.4 | +3.6 / -2.8 / -0.4 / +1.4 |
| waveform not linear in the bits, mV rms (the stage's compression, the samplers' kickback) | 2.8 | 5.7 | 1.5 |
| outer swing / inner eye of the five cursors, mVppd | 301.2 / 255.1 | 377.3 / 331.0 | 221.6 / 188.8 |
| the model's eye from the pulse, mVppd / UI | 239.5 / 0.919 | 316.9 / 0.925 | 181.9 / 0.922 |
| the same runs' transistor waveform over its 128 UI, mVppd / UI | 240.8 / 0.919 | 314.9 / 0.903 | 181.7 / 0.914 |
| vcm in the pulse run, mV | 540.00 | 513.00 | 567.00 |
| noise at the slicer input: front end / sampler pair / both, mV rms | 0.97 / 0.90 / 1.32 | 0.90 / 0.73 / 1.16 | 1.09 / 1.20 / 1.62 |
| din after the slicer-input crossing, rising / falling, ps (dinb within 0.05 ps of din's opposite edge) | 36.0 / 32.2 | 37.0 / 37.6 | 39.7 / 26.4 |
| narrowest lone bit, at din / as fd_faster takes it (din's rise to dinb's rise), ps | 117.6 / 121.3 | 119.3 / 119.4 | 108.0 / 121.1 |
| din_buf: tails' margin over Vdsat at balance / least over its DC sweep, mV | 104 / 81 | 48 / 20 | 153 / 136 |
| din_buf: supply with the inputs balanced, uA | 112.1 | 77.2 | 158.7 |
| bias_gen: ib_ctle / ib_lim / ib_dac, uA (all from vdd, uA) | 39.96 / 20.41 / 14.95 (119.5) | 36.97 / 18.93 / 14.78 (113.2) | 44.41 / 22.71 / 15.37 (128.5) |

The table's ctle, din and din_buf rows are the first din_buf's (two mirror-image 5-transistor
amplifiers on 4-fin pairs). din_buf is now redrawn for matching (spice/din_buf.sp on ea6b9a3: one
resistor-loaded nmos_lvt pair of 77 fins a side on a 115 uA tail, 4.15 kohm loads, two inverters a
side; doc/notes/din-buf-matching.md has the ten attempts). Its figures, from the mismatch bench's
din part (`python3 -m skacq.mismatch --corner C --din-only`: the front end's own run with the
channel's PRBS7, its slicer input replayed into 20 seeded copies of din_buf and bias_gen, din and
dinb loaded by the detector's input gates), ctle_ac and the pulse run (skacq.frontend.pulse_response
and pulse_eye), all on ea6b9a3's cell, transistors, schematic:

| figure | tt | ss | ff |
|---|---|---|---|
| din_skew_sigma_ps: narrowest lone bit as fd_faster takes it over 20 seeds, sigma, ps (first cell) | 1.94 (5.27) | 1.60 (4.39) | 2.55 (8.50) |
| lone '1' / lone '0' alone over the seeds, sigma, ps | 3.17 / 3.19 | 2.88 / 2.88 | 4.40 / 4.31 |
| narrowest seed, ps | 114.55 | 114.84 | 111.27 |
| din after the slicer-input crossing, rising / falling, ps | 35.3 / 32.3 | 43.9 / 32.4 | 31.8 / 31.5 |
| din_buf's supply on data, uA (first cell) | 129.9 (82.9) | 115.3 (70.7) | 178.6 (110.0) |
| ctle: peak over DC, dB (at GHz) | +3.42 (6.45) | +3.79 (5.26) | +2.23 (7.90) |
| ctle: boost from DC to 4 GHz, dB | 10.77 | 10.07 | 9.69 |
| the model's eye from the pulse, mVppd / UI | 234.7 / 0.922 | 307.1 / 0.930 | 176.6 / 0.923 |

At ss 100 C din's latest rise comes 57.0 ps after the slicer input's crossing (the front end's
UI/2 check is 62.5 ps) and the narrowest lone bit as fd_faster takes it is 117.44 ps. The pair
loads each CTLE output with 77 fins next to the four samplers' 128. Not run on this cell: ff 0 C,
the wires doubled, the din part at ss 100 C; the lanes, the model and the results table come from
the run that the results table names.

At the pairings and with the wires doubled (same commands): the model's eye 285.5 mVppd and
0.932 UI at ss 100 C, 193.0 mVppd and 0.925 UI at ff 0 C, 185.6 mVppd and 0.922 UI at ff with the
wires doubled (1f8440d); din's delays 39.3 / 40.8 ps at ss 100 C, 36.5 / 26.6 ps at ff 0 C, and
39.0 / 34.6, 40.9 / 41.2, 42.0 / 28.0 ps at tt / ss / ff with the wires doubled; the narrowest lone
bit as fd_faster takes it 119.4 ps at ss 100 C, 121.6 ps at ff 0 C, and 121.3 / 119.3 / 121.1 ps
with the wires doubled (8117fb4); din_buf's tails 34 mV over Vdsat at balance at ss 100 C and 9 mV
at the least over the DC sweep (171 / 152 mV at ff 0 C; 4e9f95e).

Samplers (the aperture, noise and votes runs of `python3 -m skacq.frontend --corner C` on
1f8440d: the aperture by input steps from bench sources behind 760 ohm timed against the rising
mid-rail crossing of cki from a real clk_buf at the slice's clock loads; bench datapath_prbs,
`python3 -m skacq.datapath --corner C` on 909ddb0, 150 mVppd PRBS7 at 4 GHz; the offset from the
sampler bench, below):

| figure | tt | ss | ff |
|---|---|---|---|
| aperture after the clock's rising mid-rail crossing, +-10 mV / +-100 mV steps, ps | 7.04 / 7.50 | 10.05 / 10.53 | 4.92 / 4.92 |
| 10-90 % width of the sampling weight, ps | 11.36 | 13.81 | 10.89 |
| integration phase ends after the clock's crossing, ps | 15.95 | 23.36 | 11.36 |
| input pair's noise referred to the input, mV rms (gamma) | 0.90 (1.24) | 0.73 (1.02) | 1.20 (1.45) |
| clock to q, ps | 30.8-41.0 | 39.3-52.6 | 25.9-34.3 |
| four samplers' supply at 4 GHz, uA | 123.2 | 113.0 | 138.4 |
| clock pin, fF (charge over one rising edge / vdd) | 1.50 | 1.29 | 1.80 |
| offset_sigma_mv, 50 seeds (sampler bench: cf77f1c at tt, 1f8440d at ss and ff) | 6.08 | 5.85 | 6.60 |

The aperture at ff 0 C is 4.46 ps and at ss 100 C 10.29 ps (1f8440d). The sampler's noise is an
estimate: 8kT gamma over the integral of the input pair's gm over the integration phase, gm from
the devices' operating point in a transient of the real sampler and gamma from `.noise` on one
32-fin pair device; flicker noise, the tail, the cross-coupled devices and the regeneration are
left out. The model draws its samplers' offsets from the specification's limit, 12 mV sigma, with
a fixed seed: about twice what the sampler bench measures.

Frequency detector (skacq.fdmeas.windows, `python3 -m skacq.fdmeas --corner C` on 4e9f95e, the
pairings and the doubled wires as above; fd_faster's windows by bisection to 0.8 ps of lone '010'
and '101' bits under bench quadrature clocks at 4 GHz: a lone bit's first din edge at least the
start after cki's (ckq's) rising mid-rail crossing and its second at most the end after it, the
two patterns within 0.9 ps of each other; fd_slower's enclosure by bisection to 0.6 ps: din rises
at least its lead (fds_lead) before the clock's rising crossing and falls at least the lag after its falling
one; fd_sw under bench flag pulses, its boundaries with 80 ps pulses, the merge ends to 4.4 ps,
the shortest pulse to 1.1 ps; the narrowest lone bit from the front end's pulse run on 8117fb4;
all in ps unless marked):

These are of fd_faster with CEI and CEQ at 1.0 fF (4e9f95e); at 0.85 fF, the present value, the
windows, lone bits, margins and dead zones at tt, ss and ff are the block table's above, and every
point of this table is in spice/fd_faster.sp's header (0.85 fF where run, 0.8 fF on c9c4507 where not).

| figure | tt | ss | ff | ss 100 C | ff 0 C | tt, wires 2x | ss, wires 2x | ff, wires 2x |
|---|---|---|---|---|---|---|---|---|
| fd_faster window after cki rises | 21.1-134.4 | 26.0-137.4 | 17.7-132.9 | 26.7-136.7 | 17.0-132.9 | 23.2-132.0 | 29.5-134.3 | 19.1-130.5 |
| fd_faster window after ckq rises | 21.1-133.6 | 26.0-136.6 | 17.7-132.1 | 26.7-136.6 | 17.0-132.1 | 23.2-131.3 | 29.5-133.5 | 19.8-129.8 |
| widest window | 113.2 | 111.4 | 115.2 | 109.9 | 115.9 | 108.8 | 104.8 | 111.4 |
| narrowest lone bit as fd_faster takes it | 121.3 | 119.4 | 121.1 | 119.4 | 121.6 | 121.3 | 119.3 | 121.1 |
| margin at lock | 8.1 | 8.0 | 5.9 | 9.5 | 5.7 | 12.5 | 14.5 | 9.6 |
| dead zone: no up while the data are faster than the clock by less than, % | 6.5 | 6.4 | 4.7 | 7.6 | 4.6 | 10.0 | 11.6 | 7.7 |
| up pulse width | 106-163 | 99-165 | 101-162 | 104-167 | 109-162 | 93-164 over the three | | |
| fd_slower lead, cki (ckq) | 5.1 (5.0) | 5.0 (4.9) | 5.8 (5.1) | 5.0 (5.6) | 5.2 (5.1) | 7.0 (6.9) | 7.5 (8.1) | 7.0 (6.9) |
| fd_slower lag, cki (ckq) | 2.4 (5.0) | 3.7 (6.3) | 1.7 (4.3) | 4.4 (6.9) | 1.7 (3.7) | 4.3 (6.9) | 5.6 (8.2) | 3.6 (6.2) |
| the shortest '1' that fd_slower flags | 132.5 | 133.8 | 132.5 | 134.4 | 131.9 | 136.3 | 138.1 | 135.7 |
| dn pulse width, one phase (both phases in turn) | 109-125 (186) | 112-125 (187) | 112-125 (186) | 115-127 (187) | 119-124 (185) | 115-125 (185) | 94-126 (187) | 117-124 (185) |
| fd_sw boundary after a rising clk_word edge, up with its request rising / falling | -37.8 / -36.9 | -49.5 / -48.0 | -31.4 / -30.5 | -55.0 / -51.8 | -28.0 / -28.2 | -46.1 / -44.2 | -62.4 / -59.2 | -37.1 / -35.5 |
| the same, dn | -36.3 / -36.9 | -47.7 / -48.0 | -29.9 / -30.5 | -52.3 / -51.8 | -26.9 / -28.1 | -44.7 / -44.2 | -60.7 / -59.2 | -35.6 / -35.5 |
| mean of the four (the model's sw_capture) | -36.9 | -48.3 | -30.6 | -52.7 | -27.8 | -44.8 | -60.4 | -35.9 |
| merge end, up / dn | 57.8 / 57.7 | 70.9 / 70.9 | 49.0 / 48.9 | 75.3 / 75.2 | 44.6 / 44.6 | 66.5 / 62.1 | 84.0 / 84.0 | 53.4 / 53.3 |
| shortest flag pulse that fd_sw reads | 22.0 | 25.2 | 19.8 | 30.7 | 18.7 | 24.2 | 30.7 | 20.9 |

The present cell (CEI and CEQ at 0.85 fF) over 10 seeds of threshold mismatch at every corner and
pairing (`make fd-seeds` with its five points on bd8fd87, the cell of this datasheet's final
sign-off run, 2,991 CPU s; skacq.fdseeds: the cell flattened, delvtrand = z 25 mV / sqrt(fins) on
every device, z from numpy's default_rng([20261218, k]); windows by bisection to 0.2 ps; the
narrowest lone bit from the front end's pulse run without mismatch; transistors, schematic):

| figure, ps unless marked | tt | ss | ff | ss 100 C | ff 0 C |
|---|---|---|---|---|---|
| widest window, no mismatch | 112.42 | 109.85 | 114.03 | 108.59 | 114.93 |
| narrowest lone bit as fd_faster takes it | 120.88 | 120.73 | 119.16 | 120.22 | 119.58 |
| margin at lock, no mismatch | 8.46 | 10.88 | 5.13 | 11.63 | 4.65 |
| dead zone, no mismatch, % | 6.77 | 8.70 | 4.10 | 9.31 | 3.72 |
| widest window over the seeds (seed) | 115.84 (5) | 115.00 (5) | 116.71 (4) | 113.90 (5) | 117.61 (4) |
| the worst seed's margin (3 sigma of the 1.8 ps rms window jitter: 5.4 ps) | 5.04 | 5.73 | 2.44 | 6.32 | 1.97 |
| the seeds' windows, standard deviation | 1.38 | 1.91 | 1.03 | 2.13 | 1.02 |

The worst seed keeps 3 sigma of the window's jitter at ss and ss 100 C only; at ff 0 C seed 4's
window comes within 1.97 ps (1.1 sigma) of the narrowest lone bit (signoff/pending: fd-faster-seeds,
with the attempts; a resize that met it at four points of five widened the dead zone at tt and was
taken back). With every wire load doubled the present cell's dead zone has no finished run: `python3 -m
skacq.fdseeds --corner ss --at cwire=3e-16 --seeds 2` on ad886db was started beside the sign-off run
at the lowest priority and had not finished when this was written (its nominal widest window 103.42
ps, against about 120 ps of lone bit: near 14 %); the 1.0 fF table above reads 11.6 % there (4e9f95e).

The same cell with its input buffer seeded too (`make fd-seeds` pairs seed k of fd_faster with seed k
of din_buf and bias_gen's limiter mirror, the narrowest lone bit of each seed's own din_buf on the
channel's replayed slicer input, the mismatch bench's din part; 10 seeds, on e959269 with the pairing,
transistors, schematic; doc/notes/fd-seeds-paired.md has the commands and the 20-seed runs):

| figure, ps | tt | ss | ff | ss 100 C | ff 0 C | tt, 4 Gb/s | ff 0 C, 4 Gb/s |
|---|---|---|---|---|---|---|---|
| margin, no offset on either | 7.89 | 9.87 | 6.04 | 9.42 | 5.76 | 0.77 | -0.24 |
| the worst pair's margin (seed) | 1.78 (4) | 1.95 (4) | -2.93 (4) | 0.21 (4) | -2.50 (4) | -3.85 (2) | -5.72 (4) |
| the seeds' narrowest lone bit, min / max | 117.47 / 120.97 | 116.22 / 119.94 | 113.79 / 119.86 | 113.61 / 118.22 | 115.11 / 120.63 | 235.06 / 238.72 | 236.12 / 240.47 |
| pairs overlapping (margin at or under 0) | 0 | 0 | 1 | 0 | 1 | 5 | 9 |

With both cells' offsets, a slice can flag up at lock at ff and ff 0 C and, more often, at 4 Gb/s;
over 20 seeds four pairs overlap at ff. At ff 0 C one din_buf seed of 20 (seed 11) does not switch
(signoff/pending: fd-faster-seeds, din-buf-seed-ff-cold).

- The window starts 17 to 27 ps after the clock's rising edge (the arming's release and a latch)
  and ends on the delayed ckib (ckqb) rise, so at a clock of period T it is T/2 less a fixed
  deficit: it widens as the clock slows, which is how the detector measures frequency. The model
  takes it so.
- The dead zone is set against real data: at 8 Gb/s the widest window is narrower than the
  narrowest lone bit that the channel's data give at lock, by 4.65 ps or more at every corner and
  pairing with no mismatch (the present cell's table above; 1.97 ps for the worst of 10 seeds at ff 0 C), so no
  up comes at lock, and the detector hands over with the clock slow by more than the dead zone
  (its up flags come seldom and in bursts near it; the logic's hand-over, below). With the wires
  doubled the dead zone at ss is near 14 % (the table's note; no finished run on this cell), against the 10 % that the band plan
  takes (below); band 2's bottom lay 26.5 / 28.5 / 20.2 % under 4 GHz there on 6ead29d.
  At 4 Gb/s it is not: the window is the high half period less a fixed deficit, so it grows with
  the period, while the narrowest lone bit falls 13 to 19 ps short of its 250 ps UI; the model
  bench's fd_dead_zone_min_pct (the smallest over 4, 6 and 8 Gb/s, transistors) lies at 4 Gb/s:
  0.057 / -1.283 / -1.082 % at tt / ss / ff in the results table's run on 4427e21 (-0.537 % at ff
  0 C, -1.183 % at ss 100 C; signoff/pending fd_dead_zone_rates and fd-faster-4g), so an up can
  come at lock there. A redraw whose window follows the period is an attempt recorded in
  doc/notes/fd-faster-window-follows-clock.md, not in this cell.
- dn comes at any rate, at lock too, from PRBS's '11' runs (fd_slower flags a whole clock pulse
  inside a '1'), until the first up sets SW: as in the paper's Fig. 5, dn means something only
  before the first up. fd_slower's shortest dn is 84 to 101 ps longer than the shortest pulse
  that fd_sw reads; fd_faster's and fd_slower's shortest flags (93 ps up and 94 ps dn at ss with
  the wires doubled, 99 and 109 ps with single wires) are at least three times what fd_sw reads
  there.
- fd_sw reads each flag pulse in exactly one word: a request register toggled by the flag, an
  acknowledge register that takes it at each rising clk_word edge, and the word's flag, the
  acknowledge's change, registered at the falling edge; the one decision that can be slow has a
  nanosecond. At every corner and pairing the boundary search read each of its 64 pulses in
  exactly one word, its last bracket 0.0049 ps wide, the words in order, and the read check at
  500 MHz (pulses 5 ps either side of the boundaries, 80 and 250 ps long, and a dn after SW was
  set) read each as the boundaries say (doc/notes/fd-sw-handshake.md,
  doc/notes/fd-sw-hole-search.md). A pulse that starts after the boundary while a pulse of its
  flag from the word before still waits for its acknowledge, up to the merge end, is read with
  it in the word before; the model takes the mean of the four boundaries and the later of the
  two merge ends.
- One flag a word: the logic sees "at least one up (dn) in the word", not how many pulses nor how
  long they were. The paper's analysis of the detector (section 2.4) rests on the pulse count and
  width (the charge that DN and UP pump); here the frequency loop steps a fixed K_F a flagged
  word, so that analysis does not carry over, and the lock time comes from the model instead.
- skacq.fdmeas.windows took 287 / 351 / 317 / 326 / 266 CPU s at tt / ss / ff / ss 100 C / ff 0 C.

The frequency detector's flag rates against offset: on transistors (skacq.fdmeas.flag_rates,
`python3 -m skacq.fdmeas --corner C --rates` on 8117fb4: the front end, din_buf, both halves and
fd_sw as in rx_slice, the clock swept once from 10 % fast to 15 % slow against the channel's data
at 8 Gb/s in one 16 ns run, 168 bits at din) no up came at any corner, so SW stayed clear; 20 dn
pulses at tt (19 ss, 22 ff), fd_dn read in each of the 6 words and fd_up in none, every read as
the pulses say. The narrowest lone bit of that sweep was 120.0 / 118.7 / 120.5 ps (dead zones
5.4 / 5.8 / 4.2 %), and fd_faster, fd_slower and fd_sw drew 109 / 101 / 123 uA together. The
model's curve (skacq.link.fd_flag_rates from the measured windows) is printed beside the
transistors' by `make fd-rates` (the model bench with --fd-rates, about 450 CPU s a corner, which CI
does not run; fdr_* lines) and plotted below. The transistor counts are samples, not rates: a rate
curve near the dead zone (a few hundredths of a pulse a ns) needs microseconds a point (known
limitations, at the end).

![Flag rates against offset, transistors (one sweep) and model, tt (make model-plots on 6ead29d)](plots/fd_rates.png)

Clock (the ring bench, `signoff sim signoff/skacq.toml ring --corner C -j 1` on 38889bf, with idac
at a third of its earlier current, its base at 156 LSB and its top 3 % over c4c683a's, at tt, ss and
ff, each with every ring row's point (ss with temp = 100 among them); codes 0 and 255 of each band, the slice's clock loads. ff at 0 C,
which no row names, from `make corners-cross` on 243f74c, with the earlier DAC, not run again. Band ends in GHz; "passives" sets res_scale and cap_scale together;
the last column is band 2's bottom under and its top over 4 GHz; transistors, schematic):

| condition | band 0 | band 1 | band 2 | fmin / fmax | overlap | band 2's bottom under / top over 4 GHz |
|---|---|---|---|---|---|---|
| tt | 1.2126-2.5304 | 1.9491-3.7303 | 2.8452-5.1812 | 1.2126 / 5.1812 | 44.1 % | 28.9 / 29.5 % |
| ss | 1.3460-2.5641 | 1.9991-3.6341 | 2.7525-4.8407 | 1.3460 / 4.8407 | 46.4 % | 31.2 / 21.0 % |
| ff | 1.1743-2.5263 | 1.9897-3.8751 | 3.1635-5.6163 | 1.1743 / 5.6163 | 37.7 % | 20.9 / 40.4 % |
| ss, passives 0.85 | 1.2109-2.6225 | 2.0128-3.7568 | 2.9010-5.0324 | 1.2109 / 5.0324 | 43.2 % | 27.5 / 25.8 % |
| ff, passives 1.15 | 1.2814-2.4641 | 2.0361-3.7276 | 3.0350-5.3628 | 1.2814 / 5.3628 | 36.2 % | 24.1 / 34.1 % |
| tt, wires 2x | 1.2058-2.4926 | 1.9150-3.6441 | 2.7578-5.0142 | 1.2058 / 5.0142 | 44.9 % | 31.1 / 25.4 % |
| ss, wires 2x | 1.3251-2.5092 | 1.9424-3.5230 | 2.6426-4.6439 | 1.3251 / 4.6439 | 47.9 % | 33.9 / 16.1 % |
| ff, wires 2x | 1.1719-2.5027 | 1.9753-3.8120 | 3.0975-5.4786 | 1.1719 / 5.4786 | 38.9 % | 22.6 / 37.0 % |
| ss 100 C | 1.5661-2.7099 | 2.2936-3.7907 | 3.1108-4.9718 | 1.5661 / 4.9718 | 36.4 % | 22.2 / 24.3 % |
| ff 0 C (243f74c) | 0.993-2.161 | 1.680-3.385 | 2.744-5.019 | 0.993 / 5.019 | 37.6 % | 31.4 / 25.5 % |

- fmin is band 0's bottom and fmax band 2's top; the overlap is the smallest of two neighbouring
  bands', as a share of the narrower band's range: band 0's with band 1 at every condition.
  Against the rows: ring_low_third_band (at most 1.75 GHz at tt, ss and ff) 23.1 % of margin (ss,
  1.3460 GHz); ring_low_third_band_hot (ss 100 C) 10.5 % (1.5661 GHz); ring_high (at least 4.5 GHz)
  7.6 % (ss), ring_high_wires2x 3.2 % (ss, 4.6439 GHz), ring_high_spread 19.2 % (ff, passives
  1.15); the smallest overlap 36.2 % (ff, passives 1.15) against 10 %; ring_low and
  ring_low_spread over 50 %. On c4c683a (the top 3 % lower): fmin 1.2321 / 1.3623 / 1.1973 GHz,
  ss 100 C 1.5835; fmax 5.1168 / 4.7902 / 5.5579, ss with the wires doubled 4.5956; the smallest
  overlap 32.8 %. Over seeds of mismatch: section "The clock path over seeds".
- Before c4c683a (the DAC at 32 ring tails with its base at 191 LSB; the signoff run on 42bd477):
  tt 1.3328-2.4968, 2.1022-3.6839, 3.0383-5.1207 GHz (overlap 33.9 %); ss 1.4541-2.5376,
  2.1408-3.5996, 2.9367-4.7986 (36.6 %); ff 1.2740-2.4646, 2.1378-3.7882, 3.3391-5.4997 (27.2 %); ss
  100 C 1.6591-2.6729, 2.4137-3.7435, 3.2624-4.9162 (25.6 %). On 38889bf every band's bottom sits
  4.6 to 9.0 % under those and every top 0.9 to 2.5 % over them.
- The codes of 4 GHz (before c4c683a, not run again on its DAC, whose lower bottoms move 4 GHz to
  higher codes): the model's training in the lane bench of the signoff run on 42bd477 locked at band 2 code
  104 at tt, 125 at ss and 66 at ff (the ring table of that run, codes 0, 100, 180 and 255 of each
  band, a monotone cubic between them).
- The band plan (spice/ring_stage.sp, doc/notes/clock-three-bands.md): band 2 must hold 4 GHz
  with room at every corner and pairing, its bottom at or under 3.45 GHz (the detector's dead
  zone, taken as 10 %, and 3 % more under 4 GHz, so that band_select's up flag comes from band 2's
  bottom) and its top at or over 4.5 GHz (the specification's rows); its bottom is set by the fast
  conditions (ff, ss 100 C), its top by the slow ones (ss with the wires doubled). Band 0 must
  reach 1.75 GHz at tt, ss, ff and ss 100 C (4 Gb/s at half rate with 12.5 % to spare, for the
  later continuous-rate mode): its bottom is set by ss 100 C, and drawn there at about 1.58 GHz
  by idac's base, so that every seed of the mismatch bench stays under 1.75 GHz. Band 1 overlaps
  both by 36 % or more. Band 2's bottom is at most 3.163 GHz (ff, 20.9 % under 4 GHz) at every
  condition of the table.
- Why it moves so little with the passives: the ring's current is a copy of the bench's
  external reference with no on-die resistor in its path (bias_gen), and every capacitor of the
  ring is MOS, so res_scale and cap_scale reach the ring only through the wire loads and
  clk_buf's coupling. The two-band ring's current was |Vgs|/R and moved by +23 % and -19 % with
  the passives against the process (doc/notes/clock-sensitivity.md).
- The ring table against runs at other codes: band 2 at tt at eight more codes (3 ns runs on
  77a5608) lies within 0.100 % of the table's cubic, half a code, and within 0.006 % at the code
  for 4 GHz. The slice's own clock at band 2 code 104, tt (`SIGNOFF_CORNER=tt python3 -m skacq.ring
  --slice 2 104` on 77a5608): 4.00223 GHz against the clock path's 4.00287 GHz (-0.016 %, a
  thirteenth of a code), duty 49.86 %, cki to ckq 60.95 ps; the clock loads cki 3.98, ckib 2.91,
  ckq 2.50, ckqb 2.29 fF.
- The DAC: its nominal steps (bench idac_dnl, all 256 codes, one 16-fin ring tail held at 0.22 V,
  on 38889bf) 0.968 to 1.041 LSB at tt, 0.933 to 1.074 at ss, 0.964 to 1.039 at ff; the tail
  35.63-92.20 / 34.38-90.14 / 39.42-100.53 uA from code 0 to 255 (39.31-90.34 / 38.02-88.45 /
  42.74-96.95 on bfb66d5, before); idac's supply 1.261-1.368 / 1.227-1.325 / 1.352-1.470 mA
  (idac_op), 32 to 33 % of the earlier 3.84-4.23 / 3.73-4.08 / 4.11-4.53 mA; every step of
  idac_settle within 1.03-1.68 / 0.68-1.45 / 1.15-1.82 ns (2.34 ns at worst before). Over seeds:
  section "The clock path over seeds".
- The ring's phases at 4 GHz (band 2 at the table's codes, 77a5608): stage 1, which the clock
  buffers take, swings 0.260 / 0.294 / 0.212 V a side; vbp 0.324 / 0.258 / 0.400 V. The four
  clk_buf draw 181 / 136 / 300 uA, their cki edges 6.6 / 8.2 / 5.9 ps (20-80 %); ckq and ckqb lead
  their places by 1.1 to 1.7 ps. No supply figure of the whole clock path at 4 GHz is recorded for
  the three-band ring.
- Cost: the bench's six runs took 171 / 150 / 180 CPU s of ngspice at tt / ss / ff on c4c683a (the
  whole bench with its rows' points 656 / 666 / 820 CPU s; 599 / 674 / 790 on 38889bf); 268 / 278 / 272 in the signoff run on
  42bd477; the ring table 308 / 380 / 350 CPU s (77a5608).

## Block figures at the continuous-rate mode's rates

The link model runs at any rate from 4 to 8 Gb/s (skacq.link.ui_of_rate) and takes every block
figure but the slicer-input pulse from the block measurements above, made with a 4 GHz clock and
8 Gb/s data; the pulse it takes at each rate of the model bench's run is measured at that rate
(below). What it does with each at another rate (skacq.blocks' header says the same):

| figure | at another rate the model takes | the check (`make rate-blocks`) | held? |
|---|---|---|---|
| ring table, I/Q, duty | measured once: the rate picks a code | none needed | - |
| votes' sign, aperture, noise | measured once | not checked | - |
| fd_faster's window | start fixed after the clock's rise, end following its fall: fdf_end - duty fd_period + duty T | windows at 500, 333, 250 ps | within 0.29 to 1.31 ps (the ends come earlier than the law, the most at 4 Gb/s and ss), against a bracket of 0.05 ps: fails by more than the search's spread, by at most 1.3 ps |
| fd_slower's lead and lag | fixed | the same decks' enclosure | lead within 0.08 ps; lag 0.23 to 0.94 ps longer at 6 and 4 Gb/s |
| fd_sw's capture and merge end | fixed after clk_word's rising edge (fd_sw sees no cki: its searches' decks are the same at every rate) | the read check at each rate's word clock (4, 2.667, 2 ns) of the 8 Gb/s boundaries, pulses 5 ps and the search's resolution either side | held at every rate and corner |
| clk_word's delay after its cki edge | fixed | cki at 2, 3, 4 GHz | within 0.009 ps |
| the slicer input (the front end) | was the superposition of the 8 Gb/s pulse's steps (link.FrontEnd); now the superposition of the steps of a pulse measured at that rate (skacq.frontend.rate_pulse, skacq.blocks.params_at_rate) | the front end's run at 4 and 6 Gb/s against the model at the same bits | the 8 Gb/s pulse fails: 14 to 28 mV rms at 6 Gb/s, 2.8 to 9.2 at 4 (8 Gb/s: 1.4 to 6.1, the fit's residual); the model's lone bit at 4 Gb/s 5.9 to 11.0 ps too wide. The rate's own short-run pulse: 1.6 to 7.5 mV rms, lone bits within 0.5 to 1.4 ps of a full-run fit's (tt and ss at 4 and 6 Gb/s, ff at 4; below) |
| din's and dinb's delays | fixed (from the 8 Gb/s pulse run) | frontend.din_timing on each rate's run | within 0.35 ps |
| the narrowest lone bit, the dead zone | not carried: the model makes din from its own slicer input | measured at each rate on transistors | the dead zone is negative at 4 Gb/s at every corner |

Detector, word clock and lone bits against rate (`make rate-blocks CORNER=C` at tt, ss and ff on
commit `48ecf07`, transistors, schematic, junction areas on every device; 549 / 607 / 565 CPU s of
ngspice at tt / ss / ff, 4 min 01 s / 4 min 28 s / 4 min 27 s with three ngspice at once; its lines
in build/rate-blocks/C/; the same figures to the last digit as a run on 26fd2d7, which took 781 /
702 / 619 CPU s on a busier machine). The windows by 10-step bisection (brackets 0.05 ps for fd_faster,
0.04 ps for fd_slower: the model bench's 6 steps leave 0.78 and 0.63 ps) under bench quadrature
clocks of the rate's cki period (their duty 1/2), as skacq.fdmeas.windows makes them at 250 ps;
the law's figures from the 8 Gb/s column; the lone bits from the front end's run with the
channel's PRBS7 at each rate (one PRBS7 period and one bit, cki at half the rate on the eye
centres); the dead zone by skacq.fdmeas.dead_zone_edge_pct with the rate's cki period; the model's
lone bit from link.slicer_waveform of the 8 Gb/s pulse, a crossing a transition plus din's and
dinb's 8 Gb/s delays, and its dead zone against the law's widest window; ps unless marked:

| figure | tt 4 | tt 6 | tt 8 | ss 4 | ss 6 | ss 8 | ff 4 | ff 6 | ff 8 |
|---|---|---|---|---|---|---|---|---|---|
| cki period, ps | 500.0 | 333.3 | 250.0 | 500.0 | 333.3 | 250.0 | 500.0 | 333.3 | 250.0 |
| window after cki rises, ps | 20.89-257.98 | 20.89-175.03 | 20.89-133.27 | 25.84-260.20 | 25.84-177.41 | 25.84-135.84 | 17.76-256.55 | 17.76-173.51 | 17.76-131.84 |
| window after ckq rises, ps | 21.00-257.15 | 21.00-174.21 | 21.04-132.88 | 25.91-259.18 | 25.91-176.34 | 25.91-135.15 | 17.85-255.92 | 17.85-172.88 | 17.89-131.45 |
| the law's ends (cki / ckq), ps | 258.27 / 257.88 | 174.93 / 174.54 | 133.27 / 132.88 | 260.84 / 260.15 | 177.50 / 176.82 | 135.84 / 135.15 | 256.84 / 256.45 | 173.51 / 173.12 | 131.84 / 131.45 |
| ends less the law (cki / ckq), ps | -0.29 / -0.73 | +0.10 / -0.34 | +0.00 / +0.00 | -0.63 / -0.97 | -0.10 / -0.48 | +0.00 / +0.00 | -0.29 / -0.54 | +0.00 / -0.24 | +0.00 / +0.00 |
| largest error of the eight starts and ends, ps | 0.88 | 0.39 | 0.00 | 1.31 | 0.67 | 0.00 | 0.68 | 0.29 | 0.00 |
| widest window (the law's), ps | 237.08 (237.37) | 154.14 (154.04) | 112.37 (112.37) | 234.36 (234.99) | 151.56 (151.66) | 109.99 (109.99) | 238.79 (239.08) | 155.75 (155.75) | 114.08 (114.08) |
| fd_slower lead / lag, ps | 4.98 / 5.38 | 4.98 / 5.06 | 4.90 / 4.75 | 4.96 / 6.95 | 4.92 / 6.44 | 4.88 / 6.01 | 5.54 / 4.53 | 5.54 / 4.29 | 5.54 / 4.06 |
| the same less 8 Gb/s's, ps | +0.08 / +0.62 | +0.08 / +0.31 | +0.00 / +0.00 | +0.08 / +0.94 | +0.04 / +0.43 | +0.00 / +0.00 | +0.00 / +0.47 | -0.00 / +0.23 | +0.00 / +0.00 |
| fd_sw: word, ns; read check of the 8 Gb/s capture | 4.000; held | 2.667; held | 2.000; held | 4.000; held | 2.667; held | 2.000; held | 4.000; held | 2.667; held | 2.000; held |
| narrowest lone bit, as fd_faster takes it / at din, ps | 236.66 / 233.12 | 161.22 / 157.61 | 120.79 / 117.16 | 231.12 / 232.12 | 157.58 / 157.05 | 120.95 / 119.75 | 235.60 / 221.95 | 158.17 / 144.53 | 119.16 / 105.39 |
| margin: that lone bit less the widest window, ps | -0.42 | +7.08 | +8.42 | -3.24 | +6.01 | +10.96 | -3.19 | +2.42 | +5.08 |
| dead zone, % | -0.17 | +4.25 | +6.73 | -1.29 | +3.61 | +8.76 | -1.28 | +1.45 | +4.06 |
| the model's narrowest lone bit (8 Gb/s pulse), ps | 244.42 | 158.59 | 120.81 | 242.13 | 153.37 | 120.00 | 241.54 | 152.74 | 119.12 |
| the model's dead zone (its lone bit, the law's window), % | +2.82 | +2.73 | +6.75 | +2.85 | +1.02 | +8.00 | +0.98 | -1.81 | +4.03 |
| the model's lone bit from a pulse fitted at the rate, ps | 238.38 | 161.31 | - | 234.26 | 159.92 | - | 238.99 | 159.77 | - |
| clk_word after its cki edge, ps (less 4 GHz's) | 22.834 (+0.006) | 22.826 (-0.001) | 22.827 (+0.000) | 28.870 (-0.007) | 28.874 (-0.003) | 28.877 (+0.000) | 19.468 (+0.002) | 19.458 (-0.009) | 19.466 (+0.000) |
| din's rise after a rising crossing / dinb's after a falling one, ps | 35.65 / 35.65 | 35.76 / 35.74 | 35.88 / 35.86 | 36.08 / 36.06 | 36.13 / 36.13 | 36.23 / 36.22 | 40.28 / 40.26 | 39.90 / 39.89 | 40.25 / 40.23 |

- The window's law holds to a ps, not to the search's 0.05 ps: at 4 Gb/s the ends come 0.29 to
  0.97 ps before the law (the largest error of the eight starts and ends 1.31 ps, at ss), at
  6 Gb/s within 0.48 ps (of the eight, 0.67 ps). The law's widest window is 0.29 to 0.63 ps wider
  than the transistors' at 4 Gb/s, so the model would see more up flags near the dead zone there,
  not fewer, and within 0.10 ps of it at 6 Gb/s.
- At 4 Gb/s the widest window is wider than the narrowest lone bit at every corner (margins
  -0.42 / -3.24 / -3.19 ps), so fd_faster can flag up at lock there; at 6 Gb/s the margin at ff is
  2.42 ps, under 3 sigma of the window's jitter (doc/notes/fd-faster-4g-lone-bit.md). Not fixed.
- The model with the 8 Gb/s pulse misplaces those lone bits: +7.8 / +11.0 / +5.9 ps at 4 Gb/s and
  -2.6 / -4.2 / -5.4 ps at 6 Gb/s, so its dead zone at 4 Gb/s is +2.8 / +2.9 / +1.0 % where the
  transistors' is -0.2 / -1.3 / -1.3 %.

The front end's superposition (the same runs): the model's slicer input from the 8 Gb/s pulse at
the bits and rate of each run against the transistors' over the run's window, time-weighted rms
and peak of the difference; the eye height of each (skacq.eye, the centres classed by the bits
sent from the step's crossing); beside them a pulse fitted to the rate's own run (the remedy
proposed, doc/notes/model-rate-front-end.md); at 8 Gb/s the run is the pulse run itself:

| figure | tt 4 | tt 6 | tt 8 | ss 4 | ss 6 | ss 8 | ff 4 | ff 6 | ff 8 |
|---|---|---|---|---|---|---|---|---|---|
| model (8 Gb/s pulse) less transistors: rms / peak, mV | 5.1 / 25.0 | 19.0 / 94.1 | 2.9 / 13.3 | 9.2 / 41.7 | 28.4 / 123.6 | 6.1 / 24.5 | 2.8 / 12.3 | 14.0 / 68.3 | 1.4 / 7.0 |
| eye height, transistors / model, mVppd | 229.1 / 237.0 | 240.1 / 226.9 | 239.1 / 239.2 | 323.5 / 325.7 | 331.7 / 268.0 | 315.3 / 322.8 | 180.8 / 173.8 | 181.3 / 166.3 | 178.3 / 178.6 |
| a pulse fitted at the rate: residual / rms against the run, mV | 2.37 / 2.38 | 2.78 / 2.79 | - | 4.36 / 4.37 | 5.60 / 5.60 | - | 1.08 / 1.11 | 1.32 / 1.35 | - |
| its model eye, mVppd | 235.1 | 241.2 | - | 333.8 | 337.6 | - | 182.2 | 180.7 | - |
| the 8 Gb/s pulse's settled step, spread over a UI's phases, mV | - | - | 23.4 | - | - | 27.1 | - | - | 20.0 |
| bench clocks' phase (p1p), ps | 20.5 | 145.5 | 83.0 | 20.5 | 145.5 | 83.0 | 20.5 | 145.5 | 83.0 |

- The law fails at 6 Gb/s by far more than the few mV of the fit's residual (the model's eye
  64 mVppd under the transistors' at ss), and at 4 Gb/s by a few mV but with the lone bits above.
  The cause is the fitted pulse, not the CTLE: its phases are fitted on their own, and its settled
  step spreads by 20 to 27 mV over a UI's phases, which a step at another spacing of phases does
  not cancel; a pulse fitted at the rate meets its run to its residual (2.4 / 4.4 / 1.1 mV rms at
  4 Gb/s, 2.8 / 5.6 / 1.3 at 6 Gb/s).
- Made: the model bench measures the pulse at each rate it runs but 8 Gb/s, each rate from a short
  run of its own and the model at that rate takes it (next paragraph). The window's law also fails by more than its
  search's spread (0.3 to 1.3 ps at 4 Gb/s); measuring fd_faster's and fd_slower's searches at 4
  and 6 Gb/s with the model bench's 6 steps would cost 47 to 62 s a rate more (the first 6 steps
  of these runs), about 100 to 110 CPU s a corner, which with the pulses' 100 s and the lock runs'
  350 s just tops the half (522 s) that the bench may grow by; the capture, the word clock and
  din's delays keep their laws. The lone bits and the dead zone at 4 Gb/s are the detector's to fix.

The pulse at each rate (skacq.frontend.rate_pulse_plan and rate_pulse, called by skacq.blocks.measure
with the model bench's rates, beside the other block measurements and after the 8 Gb/s pulse, whose
step crossing sets the rate's clock phase by frontend.rate_clock_phase): the pulse run's deck at the
rate, cki at half of it on the eye centres, with PRBS5 (31 bits, longer than the pulse at every rate
of the range) from the first bit, the window from the pulse grid's start (no settling beyond the
channel's delay; the bits not yet sent are the mid level at which the run starts), a span of 4 ns
(16 UI at 4 Gb/s, 24 at 6), 32 rows a phase past the span, a 2 ps output step, a largest step of
4 ps and slp, sln and vcm alone saved: 16.1 ns of transient at 4 Gb/s, 13.4 at 6 and 12.4 at 7.5,
against 40.1 and 29.4 for the full run. A scratch study at tt, ss and ff (doc/notes/model-rate-front-end.md
has its method and attempts; transistors) set it beside the full run above:

| figure | tt 4 | tt 6 | ss 4 | ss 6 | ff 4 |
|---|---|---|---|---|---|
| full run's fit: residual, mV rms | 2.37 | 2.78 | 4.36 | 5.60 | 1.08 |
| short run's pulse against the full run's slicer input: rms / peak, mV | 3.09 / 13.0 | 3.72 / 16.9 | 5.42 / 20.1 | 7.45 / 29.5 | 1.60 / 6.9 |
| model's lone bit from the short / the full fit's pulse, ps | 239.81 / 238.37 | 161.85 / 161.31 | 235.64 / 234.27 | 160.74 / 159.92 | 240.20 / 238.99 |
| CPU of the short run alone (largest step 4 ps; 2 ps), s | 13.4 (21.6) | 12.9 (18.9) | 17.3 (21.2) | 11.2 (18.3) | 12.6 (-) |

- The short run's pulse meets the full run within 0.5 to 1.9 mV rms of the full fit's own residual
  (not within it) and puts the model's lone bit 0.5 to 1.4 ps wider than the full fit's, where the
  8 Gb/s pulse missed by 2.8 to 28 mV rms and 2.6 to 11 ps; more rows (48, 64) or a longer span (5
  to 7 ns) did not bring it closer, so the shortest that holds is taken. A largest step of 4 ps
  gives the 2 ps run's pulse to 0.01 mV and 0.03 ps (6 ps stopped on "Timestep too small").
- Its cost on the bench: the continuous-rate section has the bench's own figures.
- A rate whose pulse can't be measured (a failed run, a garbled output, a fit that does not
  describe its waveform) fails the model bench; a pulse that makes no NRZ eye (its settled step not
  positive) gives that rate's starts, and the 4 Gb/s search if it is that rate, unlocked, not run,
  said on stderr.

### The detector's reach and the paper's equations

Up flags against the clock's error with the clock below the rate, data at 8 and 4 Gb/s, ss 100 C
(on 023569f, with the first din_buf: the model is skacq.link.fd_flag_rates at a fixed clock over 5
or more phases off the data's lattice (skacq.lane.fd_rate_phases), PRBS7, on the fits of `.ci/run`
on ffdbd28; the transistors are skacq.fdmeas.flag_rates with the clock swept, one run a range,
schematic; doc/notes/fd-reach.md has the method and every bin):

| clock error | -10 % | -15 % | -20 % | -25 % | -30 % | -33 % | -40 % | -42 % |
|---|---|---|---|---|---|---|---|---|
| up a ns, 8 Gb/s, model | 0.001 | 0.065 | 0.161 | 0.297 | 0.411 | 0.482 | 0.640 | 0.685 |
| up a ns, 4 Gb/s, model | 0.050 | 0.104 | 0.159 | 0.210 | 0.259 | 0.290 | 0.357 | 0.381 |

On transistors, at 8 Gb/s: 42 up pulses from 10 to 45 % slow (128 ns, two sweeps) against the
model's 49.3 over the same sweeps (14 from 10 to 30 % against 12.1); at 4 Gb/s: 17 from 10 to 45 %
(96 ns) against 22.2. At tt and 8 Gb/s, data faster: 0.146 a ns at +18 to +22 % (7 pulses in
48 ns; model 0.126) and 0.229 at +28 to +32 % (11; model 0.271). The reach runs to 45 % slow on
both: nothing in the detector ends it at a third slow. What stopped the frequency loop at ss 100 C
in the run that missed lock_time_ss_hot was a clock parked near a period of 3 UI (152 ppm from it),
where the data's edges stand still against the clock at a phase where no lone bit fits either
window: the share of clock phases with no up in 32 words (model, 48 phases) is 27 % at 3 UI, 17 %
at 8/3 UI, 42 % at 5/2 UI and 65 % at 9/4 UI at 8 Gb/s, and falls to none about 500 ppm away from
each such period (transistors at 3 UI: one of four data phases gave no pulse in 16 ns). The logic's
frequency loop nudges the code after its quiet words so that a parked clock moves off such a
period before the hand-over (rtl/cdr_ctrl.sv; doc/notes/lock-quiet-nudge.md).

Against the analysis of Tho, Son, Kang, "A 200Mb/s ~ 3.2Gb/s Referenceless Clock and Data Recovery
Circuit With Bidirectional Frequency Detector" (IEICE Electronics Express, 2017), section 2.4, at tt
and 8 Gb/s (T = 250 ps (1 + x) for data faster by x; W the port's window at T by the model's law;
transistors: one sweep from -30 to +30 % and two narrower ones at +20 and +30 %; model at the offset
itself; on 023569f, per ns):

| data faster by | -30 % | -20 % | -10 % | 0 % | +10 % | +20 % | +30 % |
|---|---|---|---|---|---|---|---|
| W, ps | 75.1 | 87.5 | 100.0 | 112.4 | 124.9 | 137.4 | 149.8 |
| up: transistors (pulses) | 0 (0) | 0 (0) | 0 (0) | 0 (0) | 0 (0) | 0.146 (7) | 0.229 (11) |
| up: model | 0 | 0 | 0 | 0 | 0.004 | 0.126 | 0.271 |
| up: eq. (7) x 4 as printed (T/2) | 0 | 0 | 0 | 0 | 0.364 | 0.667 | 0.923 |
| up: eq. (7) x 4 with W for T/2 | 0 | 0 | 0 | 0 | 0 | 0.360 | 0.663 |
| up: 4 (W - Tb)/T | 0 | 0 | 0 | 0 | 0 | 0.165 | 0.306 |
| dn: transistors (pulses) | 2.140 (34) | 1.951 (22) | 1.557 (12) | 1.382 (9) | 1.431 (9) | 0.958 (46) | 0.875 (42) |
| dn: model | 2.242 | 1.805 | 1.467 | 1.220 | 1.084 | 0.973 | 0.877 |
| dn: eq. (2), one phase | 1.650 | 1.600 | 1.550 | 1.500 | 1.450 | 1.400 | 1.350 |

- Up: a lone bit's first edge lands anywhere in the clock's period, so it fits one phase's window
  of width W with a probability of (W - Tb)/T, not (W - Tb)/W; with the port's window that form
  gives 1.13 and 1.34 times the transistors' rate at +20 and +30 %, eq. (7) x 4 (eq. (9)'s factor)
  with W in place of T/2 2.5 and 2.9 times, and as printed 4.6 and 4.0 times. The paper's form has
  no dead zone past lock (0.364 a ns at +10 %, where the port's 124.9 ps window takes no bit of
  125 ps). Eq. (9)'s factor 4 holds: two patterns, and two phases whose spans of fit do not overlap
  while W - Tb is under T/4.
- Dn: eq. (2) is nearly flat in the clock, while the port's dn count rises with the clock's
  frequency (each dn is cleared by the next pulse of its clock, so a long run gives one dn for each
  clock pulse that it encloses). Eq. (2) lies within 30 % of the transistors from -30 to +10 %
  and of the model from -30 to 0 %, where the data are slower than the clock and it applies; at
  +20 and +30 % it lies 44 to 54 % above both. Twice eq. (2), as eq. (4) counts two phases, is 1.5
  to 3.1 times the port: the two phases' pulses merge into one at the OR when they follow each
  other.

The hand-over's error at each rate (the continuous-rate section's lock-against-rate table) is that of
the present cell: fd_faster was not redrawn (the redraw whose window follows the period is an attempt
recorded in doc/notes/fd-faster-window-follows-clock.md, not in this design).

## The sampler's offset

The sampler bench (`python3 -m skacq.sampler`, the signoff bench `sampler`, at tt, ss and ff)
gives each of the sampler's 23 transistors a threshold offset delvtrand = z sigma_vt_fin /
sqrt(fins), z a standard normal draw and fins = nfin x nf x m of that device, with sigma_vt_fin =
25 mV (the specification's stated mismatch) and 50 fixed seeds (numpy's default_rng([20261218,
k]) for seed k). In these models a positive delvtrand lowers the threshold's magnitude. Each
seed's input offset is found by bisection of a differential DC input, from +/-128 mV to 0.125 mV
in 11 steps, at the slicer's common mode of the corner (0.482 / 0.442 / 0.520 V), behind the
ctle's output resistance and capacitance (750.8 / 862.7 / 636.8 ohm and 26.65 / 28.96 / 24.51 fF
a side with junction areas, from an ac run of the front end in the same bench), with q loaded by
two 1-fin inverters as in the slice. The 4 GHz clock is a bench trapezoid behind 300 ohm with
2.5 fF of the rest of cki's load, its ramps set so that the pin gets a real clk_buf's edges; the
bench measures those edges in the same run (a clk_buf from the bench ring phase on one sampler's
pin: 6.55 / 6.38, 7.84 / 7.67 and 6.06 / 5.84 ps rising / falling, 20-80 %, at tt / ss / ff with
junction areas) and fails when a pin's edges are more than 15 % off them. offset_sigma_mv is the
rms of the 50 offsets about zero, so a systematic offset counts in it.

| sampler bench, transistors (`python3 -m skacq.sampler --corner C --jobs 2`, every device with its junction areas: commit cf77f1c at tt, 1f8440d at ss and ff) | tt | ss | ff |
|---|---|---|---|
| offset_sigma_mv, rms about zero (limit 12) | 6.08 | 5.85 | 6.60 |
| mean / std / largest, mV | -0.34 / 6.14 / -12.6 | -0.32 / 5.90 / -11.9 | -0.40 / 6.65 / -13.8 |
| samples (seeds) | 50 | 50 | 50 |

No signoff run of the sampler bench with junction areas is recorded yet: the results table's
sampler rows (7.13 / 6.59 / 7.94 mV, commit ce879a8, the same figures as the run on 848d4af) are
from the cells without them. The offset fell with the junctions, not with the bench's clock: with
the ramps of the cells without junctions and the junction areas on, tt read 6.10 mV (2b761d2).

- The first sizes (pair 12 fins, latch 6 and 4, precharge 2 and 1) gave 14.14 / 10.65 / 16.43 mV
  on the same bench with a real clk_buf for each seed's clock (without junction areas): tt and ff
  over the limit. Each device's share, from a run that shifts one device's threshold by 20 mV at a
  time (`--sensitivity 0.02`): the pair 49 / 75 / 37 % of the variance, the latch NMOS 47 / 24 /
  55 % (0.69 / 0.40 / 0.86 mV of offset a mV of threshold), the latch PMOS 4 / 2 / 8 %.
- The kept sizes: pair 32 fins, latch NMOS 12 and PMOS 8, precharge 4 and 2, the tail left at 16
  fins, so that the pair runs at a lower density and builds more of the difference before the
  latch takes it: the pair's share 65 / 69 / 53 %, the latch NMOS's 31 / 28 / 40 % (0.42 / 0.39 /
  0.53 mV a mV), without junction areas; the sensitivity run was not repeated with them. Three
  attempts (13 sizes) are in doc/notes/sampler-offset.md. The sizes were kept for the junction
  areas: the offset, the eye's margin and the data path's slacks still hold.
- What the sizes and the junctions cost (bench datapath_prbs on 909ddb0): clock to q 30.8-41.0 /
  39.3-52.6 / 25.9-34.3 ps (20.4-28.4 / 25.9-36.3 / 17.3-23.9 ps without junction areas); the four
  samplers' supply 123.2 / 113.0 / 138.4 uA at 4 GHz (54.1 / 47.7 / 64.8 uA without them: the
  junctions of the tail node, xp/xn and on/op are charged every cycle); the clock pin 1.50 / 1.29
  / 1.80 fF, as before (gates). The ctle's output capacitors went from 20 to 18 fF a side, the
  1.8 fF that the larger pairs' gates add.
- The bench clock in place of a real clk_buf for each seed cut the bench from 680-900 to 209-273
  CPU s a corner (without junction areas). Against the clk_buf version, seeds 0 to 16 moved by
  -0.19 to +0.22 mV at tt, and by -1.28 to +0.52 mV at ss, where positive offsets came out lower
  and negative ones higher (a gain of about 0.96); the cause was not found, and ff was not
  compared seed by seed (doc/notes/sampler-offset.md).
- The link model draws its samplers' offsets from the specification's 12 mV, not from these
  figures: its error-rate estimates assume about twice the offset that the bench measures.

## The clock path over seeds

The mismatch bench (`python3 -m skacq.mismatch`, the signoff bench `mismatch`, `make mismatch`)
gives every transistor of bias_gen, idac and the ring's four ring_stage a threshold offset
delvtrand = z sigma_vt_fin / sqrt(fins) by the sampler bench's law (sigma_vt_fin = 25 mV, z from
numpy's default_rng([20261218, k, j]) for seed k and device j); clk_buf is nominal. Each seed
has its own copy of bias_gen, idac and the ring, and its own draw of the CTLE's and din_buf's input
diodes, which its bias_gen's ib_ctle and ib_lim feed as in the slice. The DAC's steps come from DC operating points
at all 256 codes, the four seeded ring tails held at 0.22 V, one LSB each seed's own (I(255) -
I(0)) / 255 of the four tails; the ring's band ends from short transients of the clock path at
the codes and bands that each row needs (band 0 code 0 and band 2 code 255 at ss, all six band
ends at ff). Transistors, schematic.

| mismatch bench (38889bf) | tt | ss | ff |
|---|---|---|---|
| DAC: seeds, codes | 50, 256 | 50, 256 | 50, 256 |
| smallest step, LSB (idac_dnl_min: DNL at least -0.5) | 0.777 (seed 24, into code 111) | 0.779 (seed 24, code 111) | 0.775 (seed 24, code 111) |
| largest step, LSB (idac_dnl_max: DNL at most 1) | 1.167 (seed 25, code 63) | 1.189 (seed 40, code 191) | 1.177 (seed 16, code 15) |
| each seed's smallest step: median / largest | 0.907 / 0.973 | 0.902 / 0.963 | 0.907 / 0.965 |
| seeds with a falling step | 0 | 0 | 0 |
| the four tails' current at code 0 / 128 / 255, uA, and its spread (sigma) over seeds | 140.5 / 253.3 / 364.6; 8.6 / 6.6 / 5.4 % | 135.5 / 246.1 / 356.6; 8.5 / 6.3 / 5.0 % | 155.6 / 278.2 / 397.9; 7.7 / 6.1 / 5.0 % |
| bias_gen's ib_ctle into the CTLE's diode: mean, uA, and its spread (sigma) over the 50 DAC seeds (bias_ctle_seeds: at most 3 %) | 41.25; 1.28 % (seed 8 furthest from the mean) | 39.78; 1.19 % (seed 8) | 44.75; 1.28 % (seed 8) |
| bias_gen's ib_lim into din_buf's diode: mean, uA, and its spread (bias_lim_seeds: at most 3 %) | 20.80; 1.42 % (seed 49) | 20.05; 1.32 % (seed 49) | 22.62; 1.43 % (seed 49) |
| ring: seeds | not run (no row) | 10 | 10 |
| band 0's bottom, GHz: worst (ring_low_third_band_seeds: at most 1.75) / mean / sigma | | 1.4615 (seed 4) / 1.3246 / 8.1 % | |
| band 0's bottom at ss 100 C, GHz: worst (ring_low_third_band_seeds_hot: at most 1.75) / mean / sigma | | 1.6657 (seed 9) / 1.5493 / 5.6 % | |
| band 2's top, GHz: worst (ring_high_seeds: at least 4.5) / mean / sigma | | 4.5168 (seed 7) / 4.8087 / 3.2 % | |
| smallest band overlap (ring_overlap_seeds: at least 10 %) | | | 31.59 % (seed 9) |
| CPU s (DAC part, ring part) | 132, 0 | 107, 344; ss 100 C 0, 262 | 72, 1033 |

Runs: `signoff sim signoff/skacq.toml mismatch --corner C --at temp=T -j 1` (T the corner's own
temperature, so that the run makes the corner's point alone; ss also at temp = 100) with
SKACQ_SPICE_JOBS=3, on 38889bf at tt, ss, ss 100 C and ff (ff at temp = 100, its own point). On c4c683a the same bench read at ss DNL -0.2275 /
+0.1893 LSB, band 0's bottom 1.4766 GHz and band 2's top 4.4598 GHz (seed 7: under the
specification's 4.5 GHz, the failure that 38889bf mends, doc/notes/clock-idac-third.md); at ss 100
C 1.3995 to 1.6828 GHz; at tt DNL -0.2305 / +0.1723; at ff DNL -0.2324 / +0.1819 and the smallest overlap 28.43 %. The ring at ff on c4c683a: band 0's bottom
0.9921 to 1.3221 GHz over the ten seeds, band 2's bottom 2.7640 to 3.4799 GHz, the smallest
overlap seed 9's (band 0 1.2686-2.5991 GHz against band 1 2.1879-3.9931 GHz). Before c4c683a (the
DAC at 32 ring tails; tt and ss in the signoff run on 42bd477, ff in `.ci/run` on 44bc3dc): steps
0.768 to 1.185 LSB, band 0's bottom at ss 1.5941 GHz at worst, band 2's top 4.6127 GHz at worst,
the smallest overlap 20.46 %, band 0's bottom at ss 100 C 1.5669 to 1.7682 GHz. A step is DNL + 1
LSB; the worst steps sit at the carries into the unary units (code 111 = 0110 1111 into 0111 0000
for seed 24) and at the low nibble's carries (15, 63, 191). The bias rows: `signoff sim signoff/skacq.toml mismatch --corner tt
-j 1`, `--corner ss` and `--corner ff` on 8ece636 with SKACQ_SPICE_JOBS=1 (transistors, schematic),
read from the DAC decks' operating points at code 0 (with the DAC before c4c683a: the same DAC figures at every corner, and the
same ring figures at ss, ss 100 C and ff, as on 42bd477 and 44bc3dc; CPU s at tt: DAC part 340; at
ss: DAC part 126, ring part 439, and 323 at ss 100 C; at ff: DAC part 249, ring part 1225); the bench reference there is 20 uA with 1 Mohm across it from vdd, about 20.4 uA
into iref, hence means over bias_gen_op's; at tt 100 C, the
point that `signoff sim --corner tt` adds, 1.17 and 1.31 %. Before the mirrors were drawn for
matching (4, 8 and 4 fins, undegenerated; the same bench at tt on e3f1c45): 17.65 and 18.30 %.

- How the sizes set the spread (spice/idac.sp, spice/bias_gen.sp): under degeneration a copy's
  current sigma is sigma_vt / (V_R + n kT/q); an LSB of 128 fins (2.21 mV) over V_R = 0.146 V
  gives 1.28 % at tt, and a carry of a 16-LSB unit against the low nibble's 15 LSB sqrt(31) of
  those, 0.071 LSB of sigma; the worst of 50 seeds x 15 carries near 3.1 sigma of it, 0.22 LSB,
  as run (-0.2229 at tt).
- The tails' spread, 5 to 9 %, is mostly ring_stage's own 16-fin tails (25 mV / 4 over a gm/I of
  about 19); the DAC's vbn stack (128 fins since c4c683a, 512 before: about 4 % in place of 2 %)
  and its replica at 2 tails add to it. It moves band 0's bottom at ss by 8.1 % (sigma) over the
  ten seeds, against 23 % of room at its nominal 1.3460 GHz (38889bf); band 2's top by 3.2 %
  against 7.6 % (4.8407 GHz): seed 7 keeps 0.4 % over 4.5 GHz.
- bias_gen's CTLE and limiter mirrors (spice/bias_gen.sp): NPD, NPC and NPL at 256, 512 and 256
  fins over 0.14 V of degeneration, 1.56, 1.10 and 1.56 mV of threshold sigma over 0.174 V: 1.1
  and 1.3 % from the PMOS copies, 1.3 and 1.5 % with the reference's copy (NR and NM1, 0.5 % each),
  as the bench reads them at tt. The CTLE's and din_buf's own input mirrors (an 8-fin diode each,
  undegenerated) spread their tails by more than that, about 12 % for each CTLE tail by a scratch
  deck's linear sensitivities; no row holds them (doc/notes/bias-frontend-matching.md).
- Not run over seeds: the ring at ff 0 C, the DAC's steps at ss 100 C and ff 0 C, and the
  slice's own loop (the model takes the nominal ring table).

## The logic

cdr_ctrl (rtl/cdr_ctrl.sv and its four modules) runs on clk_word (500 MHz); 1 LSB is one DAC
code, which near 4 GHz in band 2 is 0.213 / 0.192 / 0.229 % of the ring's frequency at tt / ss /
ff (the ring table's step at the code nearest 4 GHz, spice/ring_stage.sp's header: `SIGNOFF_CORNER=C
python3 -m skacq.ring --table` on 77a5608; 0.171 to 0.218 % with the wires doubled, ring bench on
3dd6bbe); the code registers carry 8 fractional bits. Synthesis (`make logic-synth`: yosys 0.69
with read_slang, `check -assert` before and after `synth`) passes with no latch and no multiple
driver, 2435 generic cells (run on commit 8053cf5; 1765 on b6fa3cf, before the vote sums' 32-word
register and the dead-input and restart counts). `verilator --lint-only -Wall` on rtl/ (cdr_ctrl
the top) gives no warning (`make logic-lint`, and a unit test of make test); its two waivers
(cdr_ctrl's unread data port, phase_loop's saturated top bits) give their reasons in the source.

States (the state output), as rtl/cdr_ctrl.sv's header gives them:

```
 reset / en low ─► IDLE (0) ─en─► CLEAR (1; fd_en 0 for N_CLR = 2 words, at band 2 code 0 or a warm start's band and code)
                                      │
                                      ▼
 BAND (2; fd_en 1): band 2 code 0, N_BAND = 48 words ── two ups? keep band 2 : band 1 code 0, 48 words ── two ups? keep band 1 : band 0 code 0
                                      │ (a warm start skips BAND)
                                      ▼
 FREQ (3): +K_F,up a word with fd_up, -K_F,dn with fd_dn alone. A code saturated with the flags still pushing
           (N_SAT_UP = 2 up pushes at a top, N_SAT_DN = 256 dn pushes at a bottom) moves to the next band that way,
           one way only, or ─► FAIL; a quiet code 255 of band 0 or 1 (no move down made) moves up to the next band's code 0
                                      │ N_FLOCK = 32 words with no flag (the paper's frequency lock): the hand-over,
                                      │ K_F,up under the frequency loop's code if an up came in this run (the code before its last up step)
                                      ▼
 SWEEP (4; fd_en 0): integral swept up K_S a word, proportional step K_P,sweep; at the top of band 0 or 1 ─► CLEAR and
           FREQ again from the next band's code 0 (warm, from below: its dn pushes at code 0 hand over there, no move
           back down); at band 2's top, or SWEEP_MAX = 255 LSB with no catch ─► CLEAR (cold);
           N_TOPPED = 3 such acquisitions in a row ─► FAIL
                                      │ catch (the sum of the last 8 words' votes is -8 T_CATCH or less, T_CATCH = 3 votes a word): back off K_B
                                      ▼
 FINE (9): sweep K_S,fine a word ── FINE_MAX = 12 LSB with no catch ─► SWEEP
                                      │ fine catch (the sum of the last 32 words' votes is -32 T_CATCH_F or less, T_CATCH_F = 3)
                                      ▼
 SETTLE (5): N_SETTLE = 64 words ─► CHECK (6): offsets -K_PR, then +K_PR, W_CHECK = 32 words each, integral held;
           passed when each is answered by T_CHECK = 12 proportional steps against it and fewer than 2 T_HARM = 32
           of its 128 words have their votes at one parity of bit positions only (a harmonic). Failed ─► CLEAR, a
           warm restart of the frequency loop from the band and the integral's code (N_RETRY = 0: no fine sweep
           again first)
                                      │ passed
                                      ▼
 LOCK (7): lock 1; a check again when the votes' sign turns over T_REV = 28 times in W_REV = 64 words.
           Lost (the integral M_LOST = 12 LSB from the lock code, the votes' 8-word mean T_LOST = 6 a word either way
           for N_LOST = 64 words, T_HARM = 16 one-sided words in a block of 64, or two failed checks in a row)
           ─► CLEAR (cold, lock 0)

 any state from CLEAR to LOCK: N_DEAD = 64 words with no vote bit and no flag (the data have stopped) ─► WAIT (10):
           lock 0, fd_en 0, band 2 code 0, the restart count cleared; the first word with a vote ─► CLEAR (cold)
 restarts (each wrap, each sweep that tops band 2 or runs SWEEP_MAX, each failed check's restart): the one after
           N_RESTART = 8 of them ─► FAIL; the count clears when lock rises, in WAIT, and with en low or reset
 FAIL (8): cal_fail 1, lock 0, fd_en 0, band and code held; left only through en low or reset.
```

Loop equations (gains as the parameters of rtl/cdr_ctrl.sv, in LSB x 2^8 there):

| loop | equation | gains |
|---|---|---|
| frequency | f[n+1] = sat(f[n] + K_F,up fd_up[n] - K_F,dn fd_dn[n] (1 - fd_up[n])) | K_F,up = 8 LSB (KF_UP 2048), K_F,dn = 4 LSB (KF_DN 1024) |
| phase, votes | v[n] = sum(up[n]) - sum(dn[n]) (-16 to 16 a word) | |
| phase, integral | i[n+1] = sat(i[n] + K_I v[n] + K_S s[n] + K_S,fine s_fine[n] - K_B b[n]) (s in SWEEP, s_fine in FINE, b once on a catch or a failed check; the K_I term held in CHECK) | K_I = 1/128 LSB a vote (KI 2); K_S = 1/4 LSB a word (KS 64); K_S,fine = 1/16 LSB a word (KS_FINE 16); K_B = 4 LSB (KB 1024) |
| phase, output | y[n+1] = i[n+1] + K_P sign(v[n]) + K_PR probe[n] (probe -1, 0, +1 in CHECK) | K_P = 1 LSB (KP 256), K_P,sweep = 2 LSB in SWEEP (KP_SWEEP 512); K_PR = 0.75 LSB (KPR 192) |
| code | code[n+1] = sat(floor(y[n+1] + e[n])), e[n+1] = frac(y[n+1] + e[n]): a first-order sigma-delta on clk_word that dithers the LSB | 8 fractional bits (FB) |
| gain schedule | with the integral's code under CODE_STEEP every phase-loop gain above and FINE_MAX are halved (the ring's code step in a band's lowest eighth is about twice the mid-band's) | CODE_STEEP = 32 |
| limits | the fine sweep gives up after FINE_MAX, the lock is lost at an integral drift of M_LOST, the coarse sweep gives up after SWEEP_MAX | FINE_MAX = 12 LSB, M_LOST = 12 LSB, SWEEP_MAX = 255 LSB |

- The data stop: lock_detect counts words with no vote bit (no up and no dn in the word) and no
  frequency flag; 64 in a row (128 ns) say the line is quiet, in any state, and the logic waits
  (WAIT) with lock low until a word brings a vote, then acquires cold. With data on the line every
  transition gives a vote whatever the clock does, and the longest vote-free stretch is set by the
  longest run of equal bits: PRBS7's 7 bits is under half a word, PRBS31's 31 bits at most two
  whole words with the clock 25 % fast, so at most three words in a row; 64 is over 20 times that.
  A dead input while acquiring never walks the logic into FAIL: the wait comes long before a
  restart (the band selection alone waits 48 words a band), and WAIT clears the restart count.
  The model carries such a gap (skacq.link.Tx's gap_s: the bits inside it sent as zeros, a constant
  low on the line). Not run: a line that goes idle at zero differential (a transmitter squelched to
  its common mode), where the samplers' own noise and offset could toggle them and give votes that
  hold the count off; neither the model nor the transistors have been run so.
- The vote averages are true sums of the last 8 and 32 words' votes (a boxcar from a 32-word
  register of v), so "the mean is -T or less" is exact in both signs; the earlier leak a - a >>> 3
  rounded towards minus infinity and stalled at -17 for a steady -3 a word (threshold -24), so its
  catches fired at 4 a word against the sweep and would have at 3 the other way, and the lost-lock
  test was skewed the same way. With the sums exact, T_CATCH 3 caught by chance and the worst
  start at tt came to 4.02 us; T_CATCH 4 (the leak's effective level) gave 2.158 / 3.183 / 2.784 /
  1.988 / 3.803 us at tt / ss / ff / ff 0 C / ss 100 C (scratch fits of the blocks with the lock runs,
  four attempts in doc/notes/logic-vote-sums.md). Those chance catches came from the model's
  quadrature, a fixed 63 ps from cki to ckq at any clock, which leaned a slipping loop's votes
  down; with ckq a quarter period after cki (the ring's own) T_CATCH is 3 again, for the
  continuous-rate mode (doc/notes/logic-any-rate.md).
- Every retry ends: each restart of an acquisition (a wrap, a sweep that tops band 2 or runs
  SWEEP_MAX, a failed check's restart) counts, and the one after N_RESTART = 8 is FAIL. The most
  that a start of the model took before its lock was 2 (doc/notes/logic-restarts.md).
- A cycle between two bands: with a data rate above band b-1's top and within the detector's dead
  zone above band b's bottom (possible only where the two overlap by less than the dead zone; the
  tables' smallest overlap is 14.7 % against a dead zone near 14 % at ss with doubled wires, the
  detector's table), band
  b-1's sweep topped, the frequency loop at band b's bottom saw no up but dn flags from the long
  runs, moved down to band b-1's top, and went round for ever. A warm start after a wrap is now
  from below: no move down, and its dn pushes at code 0 hand over to the sweep there. The logic
  bench's cycle_between_bands case holds it (doc/notes/logic-band-cycle.md).
- K_I was halved again, 1/64 to 1/128 LSB a vote, when the DAC drawn for matching and the new band
  plan moved the code of 4 GHz at ff: one start on the model took a bit error after lock from the
  locked phase's wander (doc/notes/logic-ki-wander.md, four attempts).
- The phase loop's gains were halved on b6fa3cf (K_P 2 to 1 LSB, K_P,sweep 4 to 2, K_PR 1.5 to
  0.75, K_I 1/32 to 1/64, K_S 1/2 to 1/4, K_S,fine 1/8 to 1/16, K_B 4 to 2, FINE_MAX and M_LOST
  24 to 12 LSB), so that their ratios hold: with the three-band ring's code step at ff (about 0.2 %
  a code) a 4 LSB sweep step and the loop's two words of latency made a limit cycle of about
  +-0.3 UI, the coarse sweep passed the data rate without a catch, and one start of thirty never
  locked at ff. On the link model with the model bench's block measurements on e67c212 and every
  start of skacq.acquire.default_starts: 30, 30 and 29 of 30 starts locked at tt, ss and ff
  (worst 3.717 / 2.230 / 5.196 us) with the earlier gains, and 30 of 30 at each corner with the
  halved ones (worst 2.694 / 3.245 / 3.817 us; jitter tolerance 1.5 / 2.0 / 2.0 UIpp), with three
  other attempts in doc/notes/logic-ff-false-catch.md.
- The fine sweep's catch reads its own vote average over 32 words (LKF 5) in place of the coarse
  catch's 8, and K_B went back from 2 to 4 LSB (on the commit after 9a082bd): near the data rate a
  loop that still slips gives its votes in runs of a few words each way, which the 8-word average
  took for a hold, and the restart after the failed check cost about 400 words. On the link model
  with block measurements made at each point from the cells of 9a082bd, the worst start over 30
  went from 3.075 / 2.896 / 3.343 us to 2.845 / 2.323 / 2.776 us at tt / ss / ff, from 3.530 to
  3.632 us at ff 0 C, from 5.609 us with one false lock to 3.471 us at ss 100 C, and with doubled
  wires at ss from 6.102 us with 3 starts unlocked to 5.626 us with all 30 locked (still over the
  4 us row then; 3.972 us with the logic of ed7ea21); eleven attempts in
  doc/notes/logic-fine-catch.md. The model bench's own figures are in the results table and, for
  ed7ea21, in the model table of the lane and model section.
- Fractional bits and a sigma-delta, not a wider DAC: the idac stays 8 bits (its monotonic steps
  were hard enough to hold over the corners). One code held for a word moves the phase by 16 UI x
  0.213 % = 0.034 UI at tt (0.031 at ss, 0.037 at ff), inside the eye; the dither's phase error
  stays under that.
- Latency: the votes of the word read at a clk_word edge set the code presented after that edge,
  which acts from the second cki period after the one whose votes it took: two words from a vote
  to its effect on the clock (the model has the same).
- Bandwidth: a bang-bang loop has no linear bandwidth. Its proportional step, K_P = 1 LSB, is
  0.213 % of the clock at tt near 4 GHz (2130 ppm; 1920 at ss, 2290 at ff, from the ring table's
  step above). A word is 16 UI, so the step slews the phase by 2130e-6 x 16 = 0.034 UI a word, and
  over the 2 ns word by 0.034 / 2e-9 = 1.7e7 UI/s. Sinusoidal jitter of A UIpp at f asks for at
  most pi A f UI/s, so the step alone follows 1 UIpp up to f = 1.7e7 / pi = 5.4 MHz at tt (4.9 MHz
  at ss, 5.8 MHz at ff); the integral adds to it. The model bench prints the step at its own lock
  code (jtol_kp_step_ppm, the table's local slope there).
- The hand-over: fd_faster gives no up until the data are faster than the clock by its dead zone,
  and its up flags come seldom and in bursts near the dead zone, so the frequency loop hands over
  with the clock slow by about the dead zone or more: on the link model with the ring's measured table,
  from every start of skacq.acquire.default_starts, 6.9 to 14.4 % slow of the data rate at tt,
  7.3 to 16.1 % at ss and 2.7 to 16.5 % at ff (the model bench of the signoff run of the results
  table, on 6ead29d, the same as on 4cbdd1a; with 16 flag-free words in
  place of 32, 2.6 to 32 % slow on the synthetic table: doc/notes/logic-three-bands.md). The
  upward sweep acquires the rest, at about 50 words (100 ns) of lock time for each % of the
  hand-over's error. The model bench prints the slowest and the fastest first hand-over
  (handover_slowest_pct, handover_fastest_pct).
- The sweep and the check: the integral sweeps up 1/4 LSB a word until the votes fight the sweep
  (the clock has passed the data rate and the phase loop holds it: the votes' 8-word average);
  it backs off 4 LSB and sweeps again at 1/16 LSB a word, slowly enough for the loop to hold the
  phase at once, until the votes' 32-word average fights it; 32 words after that catch a check offsets the code by -0.75 and then +0.75 LSB for 32 words each with the
  integral held, and a held phase answers each with at least 12 proportional steps against it.
  Only then is lock raised, so lock means that the phase loop holds the data. A check that fails
  restarts the frequency loop warm from the band and the integral's code (a catch by chance below
  the data rate is left by the detector's up flags and a new sweep, not by more fine sweeps), and
  a sweep that reaches the top of band 0 or 1 restarts it warm from the next band's code 0 (the
  flags bring that band's bottom within the dead zone faster than a sweep, which would also pass
  through the slips far below the data rate where catches by chance come): both from
  doc/notes/logic-ff-false-catch.md, whose runs gave the worst start 4.107 us at tt with a fine
  sweep again after a failed check and the sweep going on into the next band, 3.075 us without.
- Lost lock: with fd_en low the detector is cleared and can't see the rate, and balanced votes
  look alike in a held lock and in a slip, so the logic watches the votes' sign: a held loop on the
  model turned it over 0.22 to 0.35 times a word, a slipping one 0.45 to 0.7 (the two-band design
  with the earlier gains: doc/notes/logic-lock-check-reversals.md, doc/notes/logic-lost-lock.md);
  28 turns in 64 words start a check, and two failed checks in a row, an integral 12 LSB from the
  lock code, or votes averaging 6 a word one way for 64 words restart the acquisition. A step of
  the far end's rate under about 1 % was not noticed there: the loop pulled itself in, with up to
  about 200 words of errors while lock stayed high (known limitations, at the end).
- Calibration failure: a code saturated with the flags still pushing (2 up pushes at a top, 512 dn
  pushes at a bottom) moves to the facing end of the next band that way (at most two moves in an
  acquisition, all one way), or fails at an outer end (band 2's top, band 0's bottom). dn before the
  first up means little, and near a simple ratio of clock to data the first up comes late: the
  two-band ring's band 0 bottom at ff was 3.1995 GHz, 2.5004 bits a clock period, where the lone
  bits drift past the windows by 1 UI in about 400 words, and with 96 pushes the model found no up
  there in time (doc/notes/logic-sat-dn.md). Up flags mean that the data are faster by the dead
  zone or more, so two at a top suffice (with 8 the loop handed over at band 1's top, 11 % under
  the data, on the synthetic table: doc/notes/logic-three-bands.md). A move against the way of an
  earlier move of the same acquisition fails (no band holds the rate), and so does a sweep that
  tops band 2 in three acquisitions in a row (one coarse sweep in some tens on the model misses
  its catch, so two in a row are not taken as a failure). FAIL holds cal_fail 1 and lock 0 until
  en falls or reset.
- The parameters that depend on the ring's table (the gains, N_BAND, N_SAT_UP, N_SAT_DN,
  N_FLOCK, SWEEP_MAX, FINE_MAX, M_LOST) were set on a synthetic three-band table
  (skacq.link.synthetic_ring_table, about 0.14 % a code near 4 GHz); the halved gains were then
  set on the measured blocks of e67c212, as above.

The logic bench (`python3 -m skacq.logic_bench`, the `logic` bench of signoff, no corner) measures
the model's parameters at tt itself (skacq.blocks.measure in its own run folder,
build/logic_bench/ by hand), builds the logic once in Icarus, runs the Icarus reset test (every
output sampled while rst_n is low with the other inputs undriven, and for 200 words after its
release with fixed-seed random inputs, init_band 3 among them, must be 0 or 1, and band never
3), then twelve cases in one cocotb run, each judged on its trace, all PRBS31: band0_bottom, band0_top, band1_bottom, band1_top, band2_bottom and band2_top (warm starts at
codes 0 and 255 of each band at -300, 0, +300, 0, -300 and +300 ppm: lock within 4 us, held to the
end, no false lock; from bands 0 and 1 the logic must walk up to band 2); long_runs (warm start
at band 0 code 0, 0 ppm: once the first up has set SW the code never steps down within a band
while the detector has control, although fd_slower fires on the long runs); no_band_low and
no_band_high (cold starts with the data at 0.85 of band 0's lowest and 1.15 of band 2's highest
frequency: cal_fail 1 and lock 0 at the end, lock never raised); track (cold start at +300 ppm,
0.3 UIpp of 5 MHz jitter from word 2500: lock held, no bit error or slip); lost_lock (at word
2000 the far end restarts at -2 %: lock must fall within 1 us and rise again within 4 us); and
reset (rst_n low for 4 words at word 1800: lock low in the reset and again within 4 us of its
release); dead_input (cold start at 0 ppm; the transmitter's data stop at 5 us for 1 us, a
constant low on the line: lock must fall within 1 us, stay low with no cal_fail while the line is
quiet, and rise again within 4 us of the data's return, held); dead_while_acquiring (the data stop
0.6 us after a cold start at +300 ppm, for 4 us: no lock and no cal_fail meanwhile, then lock
within 4 us of their return); and cycle_between_bands (a cold start on a ring table of its own,
bands 1 and 2 overlapping by 3 %, the data 5.5 % above band 2's bottom and 2.4 % above band 1's
top, both inside the dead zone of about 7 % at tt: lock within 4 us, held; it went round between
the bands for ever before the fix). A lock raised in the last 256 words of a judged span is too
late to judge and counts as no lock (skacq.acquire.JUDGE_WORDS, in the model bench's starts too).
It prints failures, cases (16 with the reset test), cal_fail_flagged, dead_input_relocks (the
dead_input cases that pass) and unknown_outputs, and a failing case's reason with the logic's
outputs at the word where it failed.
Recorded runs: on the synthetic three-band table at dead zones of about 2, 5 and 9 %, with the
earlier gains, 0 failures of 13 cases, cal_fail flagged 2, 0 unknown outputs at each, and 10
failures of 13 with the planted vote-sign slip at the 5 % dead zone
(doc/notes/logic-three-bands.md); on ed7ea21, 16 cases and 0 failures (the lane and model section).
On commit 5ba2b67, with the logic as written, its integral gain K_I = 1/128 LSB a vote (KI 2,
the default of cdr_ctrl and phase_loop, which the logic's unit tests now take as well), and the
model fitted at tt by the bench's own block measurements (`signoff sim signoff/skacq.toml logic -j
1 --out build/logic`, SKACQ_SPICE_JOBS=1; bench_cpu_s 609, 611 s of wall time; the model with the
real logic in Icarus, block figures from ngspice on the cells' transistors, schematic): failures
0, cases 16 (the reset test among them), cal_fail_flagged 2, dead_input_relocks 1,
unknown_outputs 0. Each case as it printed: band0_bottom locked after 2.10 us, band0_top 1.79,
band1_bottom 2.62, band1_top 1.55, band2_bottom 1.43, band2_top 1.29, track 1.14 and
cycle_between_bands 3.30 us; long_runs masked 357 dn pulses after the first up and never stepped
the code down; no_band_low raised cal_fail from word 644, no_band_high from word 169; lost_lock:
lock fell 0.93 us after the rate's change and rose again 1.05 us later; reset: locked again 2.00
us after the reset; dead_input: lock fell 0.176 us after the data stopped and rose 1.07 us after
they returned; dead_while_acquiring: no lock and no cal_fail while the data were stopped, lock
0.97 us after they returned. The rows logic_rate_cases and logic_rate_step were not measured (the
continuous-rate cases are not built).

### The logic through the stock flow

The flow bench (`python3 -m skacq.flow`, the `flow` bench of signoff; `make flow`) takes cdr_ctrl
through OpenROAD-flow-scripts' stock asap7 platform by one configuration (flow/config.mk,
flow/constraint.sdc, flow/post_cts.tcl): synthesis with Yosys's slang front end at the SS
Liberty, then floorplan, placement, clock tree, repair of setup and hold at both corners,
global and detailed routing and fill. Then flow/sta_corner.tcl reads the final database and the
parasitics that the flow extracted from the routed wires. It runs once with only the slow (SS)
Liberty loaded and once with only the fast (FF) one. The bench reads every figure from the
flow's own reports; a missing report or an unparsed line fails, and so does an input without its
delay or an endpoint left unconstrained at either corner (OpenSTA's check_setup in each corner's
report).

Choices, and why:
- clk_word at 2000 ps (the SDC is in ps and fF), 20 ps of uncertainty, derates 0.95 early and
  1.05 late on cells and nets.
- Inputs: the deserialiser's words change 34.9 ps (ff) to 67.7 ps (ss) after clk_word's rise at
  its pins with junction areas (its header, bench datapath_prbs on e2f1323); the SDC takes -min 25
  and -max 80 ps, about 12 ps over the latest for the cross pairings and the doubled wires, which
  that bench has not run. The detector's flags (fd_sw) change at clk_word's fall: -min 25 and
  -max 60 ps from the falling edge. The host's controls and the reset's release come from
  registers on clk_word: 0 to 400 ps.
- Outputs: code, band[1:0] and fd_en go to the ring's DAC and band switches and to the detector,
  which must settle within the word, so they get half the word (1000 ps). lock, cal_fail and
  state go to the host: 400 ps. Each input is driven by a 2x buffer, and each output carries 2 fF.
- Cells: the low-threshold cells, with the super-low ones for repair_timing's swaps. With the
  regular ones, the word's votes through the phase loop take 2.7 ns at SS before any wire
  (doc/notes/flow-vote-sum-timing.md).
- Die: a square core at 40 % utilisation (about 25 by 25 um), which leaves room for the tree
  and the hold buffers. Hold is repaired with a 10 ps margin after the tree, with the SDC read
  again once the tree is built.
- No full-adder cells (ADDER_MAP_FILE empty): with the platform's adder map, the stock hold
  repair after the tree stopped on an FAx1's SN pin (ODB-1200, a known fault of the resizer)
  once the logic held a 32-word register of the votes (doc/notes/flow-adder-cells.md).

<!-- flow:begin -->
The flow bench of `signoff run signoff/skacq.toml` in `.ci/run` on a clean clone of commit f2e9e48
(the same figures on fbbbcf9, the run of the results table, in 926 CPU s and 719 s; the logic as committed, with the dead-input wait, the exact vote
sums and no adder cells, routed and extracted at the kit's slow and fast corners), beside 6ead29d's:

| figure | f2e9e48 | 6ead29d | row (limit) |
|---|---|---|---|
| routing violations after detailed routing | 0 | 0 | flow_violations (at most 0) |
| clk_word's period as the timer read it | 2.000 ns (500 MHz) | 2.000 ns | flow_period (at most 2.0 ns) |
| derate, early and late, cells and nets | 5 % (0.95 / 1.05) | 5 % | flow_derate (at least 5 %) |
| worst setup slack, slow corner (SS Liberty alone) | +0.3618 ns | +0.1149 ns | flow_setup_slow (at least 0) |
| worst hold slack, slow corner | +0.0349 ns | +0.0299 ns | flow_hold_slow (at least 0) |
| worst setup slack, fast corner (FF Liberty alone) | +0.6081 ns | +0.7070 ns | flow_setup_fast (at least 0) |
| worst hold slack, fast corner | +0.0073 ns (the hold repair aims at 10 ps) | +0.0099 ns | flow_hold_fast (at least 0) |
| standard cells (fill aside) / their area | 3,723 / 440.1 um2 | 2,426 / 270.5 um2 | |
| die / the cells' share of the core | 1073 um2 / 46.95 % | 702.6 um2 / 45.5 % | |
| power at 500 MHz, slow / fast corner | 1.78 / 2.58 mW | 1.71 / 2.59 mW | |
| the flow's CPU time / wall time | 1205 CPU s / 996 s (beside the other benches) | 1190 CPU s / 1348 s | |

The power is the flow's own report_power. It is vectorless: the timer's default activity on every
input, not the votes and words of a locked lane. So it is an upper estimate for the logic. It is
not part of the energy row, which counts the transistor slice from pad to word (0.475 pJ/bit at tt
in the same run). At 8 Gb/s, 1.78 to 2.58 mW would add 0.22 to 0.32 pJ/bit. The logic of f2e9e48
has 1,297 cells more than that of 6ead29d: the 32-word register of the votes for the exact sums,
the dead-input and restart counts, and the adders mapped to generic cells.
<!-- flow:end -->

The logic of ed7ea21 (the dead-input wait, the exact vote sums with their 32-word register, the
restart count) with no adder cells, `python3 -m skacq.flow --cores 2` on ed7ea21 with the flow
configuration of the next commit: routed with 0 violations, 2.000 ns, 5 % derate; worst setup
slack +0.3618 / +0.6081 ns and hold slack +0.0349 / +0.0073 ns at slow / fast; 3,723 cells,
440.1 um2, a die of 1073 um2 at 46.95 % of the core; 1.78 / 2.58 mW; 1303 CPU s, 1073 s (2
threads, beside a model bench). The same figures came from the flow bench of the CI run on f2e9e48 (the table above).

![The routed cdr_ctrl, metals M1 (grey) to M7, from the flow's 6_final.gds of the CI run on 6ead29d (make layout-plot)](plots/layout.png)

## The link model

skacq/link.py, bit by bit, one clk_word period a call, in the order of the signal path (each
equation in its function's docstring). Every figure it takes is a field of LinkParams, measured at
the bench's corner by skacq.blocks.measure (above), except the stated assumptions below.

| block | equation |
|---|---|
| transmitter | bit k starts at the EMF at t_k = t0_k + (A/2) UI sin(2 pi f_sj t0_k), t0_k = (k + phase) UI / (1 + ppm 1e-6); PRBS7 (x^7 + x^6 + 1, seed 0x7F) or PRBS31 (x^31 + x^28 + 1, seed 0x7FFFFFFF); the EMF at its mid level before bit 0 |
| front end | v(t) = dc + sum_m (a_m - a_m-1)/2 s(t - t_m), a_m = +-1, s the step response made of the measured pulse, s(tau) = sum_j>=0 2 p(tau - j UI): each jittered or offset edge moves only its own transition |
| samplers | d = sign(v(t_clk + t_ap) + n - o_i) on the jittered edges of cki, ckib (data), ckq, ckqb (edges); n ~ N(0, sigma_n) a decision, seeded; o_i ~ N(0, 12 mV) for each of the four, drawn once a run, seeded |
| votes | upe = d0(n) != d1(n) and e0(n) == d1(n), ..., as bbpd.sp; up = clock late |
| detector | din's edges at the slicer-input zero crossings plus the limiter's measured delays, as each half takes them (fd_faster: a data rise on din's rise, a fall on dinb's rise; fd_slower: both on dinb); up when both edges of a lone bit lie in [c + t_fs, c + duty T + t_fe - duty T0] (c a rising cki or ckq edge, T the clock's period, T0 = 250 ps the period of the measurement), the pulse from the second edge; dn when din rose at least t_lead before a clock's rise and does not fall before t_lag after its fall, the pulse from the fall; pulses of one flag less than 12.5 ps apart make one; SW, set by the first up, masks the dn pulses that start after it; while fd_en is low no pulse is made, SW is clear and fd_sw's merge starts afresh, and din's edges are sought again from 1 ns before the period in which fd_en rises |
| fd_sw | a pulse starting at ts is read in the word presented at the clk_word edge E_k+1 when E_k + t_b < ts <= E_k+1 + t_b (t_b the mean measured boundary, blk_sw_capture_ps); when the word before was flagged by the same flag, a pulse with E_k + t_b < ts <= E_k + t_merge goes with that word and flags nothing (t_merge the later of the up and dn merge ends, blk_sw_merge_end_ps) |
| deserialiser | data(2j) = d0, data(2j+1) = d1 of cki period j of the word; up(2j) = upe, up(2j+1) = upo (dn alike) of periods 8k-1 .. 8k+6: the vote word one cki period behind |
| ring | a phase accumulator at f(band, code) from the (3, 256) ring table (skacq.ring.table at the corner, band 0 the lowest); each edge of cki, ckib, ckq and ckqb with its own Gaussian draw of 0.01 UI rms (stated, independent from edge to edge and clock to clock); ckib half a period after cki, ckq the measured I/Q delay after it, cki and ckq high for the measured duty |
| timing | the word stands from E_k+1 = c_8k+8 + clk_word_delay_s (c the cki edge that raises clk_word; clk_word_delay_s measured at the corner by skacq.datapath.clk_word_delay, blk_clk_word_delay_ps: 22.0 / 28.0 / 18.7 ps at tt / ss / ff on d1df416) and is read 50 ps before E_k+2; the band, code and fd_en that the logic presents after registering word k-1 at E_k+1 change the ring from the cki edge c_8k+8 that raised E_k+1 (on the slice the DAC takes them just after E_k+1; the model lets the DAC and the ring settle at once), so the samples of period k act on the clock from period k+2, as on the slice |
| error-rate estimate | P = Q(m / sqrt(sigma_n^2 + (dv/dt sigma_t)^2)) a data sample, m = (v_det - o)(2 b - 1) the margin signed by the bit b sent (a sample whose noise-free decision is wrong counts near 1); the run's estimate is the mean of P over the samples compared |

The cocotb driver (skacq/loop.py, cocotb 2.1 on Icarus 13) applies each word to cdr_ctrl after
the clock's falling edge, clocks it once, and gives its band, code and fd_en to the next word. A
word of the model costs about 0.35 to 0.72 ms of CPU (doc/notes/model-word-cost.md, on the
placeholder parameters). The stated assumptions: the clock's random jitter (0.01 UI rms an edge),
the samplers' offset sigma (the specification's 12 mV), the input-referred noise (from `.noise`
at the corner), and the noiseless transistor runs behind the pulse; an error rate from the model
is an estimate at those.

The model bench's figures (skacq.acquire, on the traces of skacq.loop):
- Starting points (skacq.acquire.default_starts), 72, each run for 3000 words (6 us) with its own
  Link seed and transmitter phase: at each of -2000, -1500, ..., +2000 ppm (nine offsets), warm
  starts at codes 0 and 255 of bands 0, 1 and 2 with PRBS31 (54 in all) and the cold start (the
  band selection from band 2 code 0) with PRBS31, three seeds of the transmitter at -2000, 0 and
  +2000 ppm and one at each other offset (15); and warm starts at code 128 of each band at 0 ppm
  with PRBS7, the lane's pattern (3). (Before 370e503: 30 starts, at -300, 0 and +300 ppm.)
- lock_time_us: the worst lock time over the starts that lock (from the logic's first word to the
  clk_word edge that presents lock 1); when none locks no lock time is printed and its row fails.
  lock_starts: the starts judged. false_locks: the starts whose lock was raised while a data bit
  was in error or slipped in a word with lock 1, or while the clock's mean frequency over the
  locked words was more than 500 ppm from the data's. unlocked_starts: the starts that end with no
  lock (lock never raised, or raised and not held to the end).
- handover_slowest_pct and handover_fastest_pct: each start's first hand-over from the frequency
  loop to the phase loop (the state going from FREQ to SWEEP), as the ring table's frequency at
  the band and code handed over against the cki frequency that the data ask for, in % (negative:
  the clock slow), the slowest and the fastest over the starts that handed over
  (skacq.acquire.handover_range).
- jtol_5mhz_uipp: after 2500 words at 0 ppm (PRBS31), 5 MHz sinusoidal jitter is switched on at a
  zero of the sine and stepped through 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0, 1.2, 1.5 and 2.0
  UIpp, 500 words each; an amplitude passes when lock stays 1, no bit is in error or slips and the
  estimated error rate stays at or below 1e-12 over its words from the tenth on; the tolerance is
  the largest amplitude that passed with every smaller one passing (0 when the run did not lock
  first). jtol_rj_ui_rms and jtol_noise_mv_rms are the model's assumptions, jtol_kp_step_ppm the
  proportional step K_P in ppm at the lock code (the table's slope over the codes within 2 of the
  mean code of the 200 words before the jitter). The search runs the logic as written: its
  integral gain is the design's K_I = 1/128 LSB a vote (KI 2), and the tolerance is an estimate
  of the model at that gain, with the random jitter, noise and step that it prints.

## Channel and transmitter

The channel is the project's own RLGC model (skacq.channel): one leg of a loosely coupled pair is
a 623.2 mm, 50 ohm stripline on an FR-4 class laminate (eps_r 4.0, tan_delta 0.02, 127 um wide
half-ounce copper, roughness factor 1.3) and a 12 mm, 45 ohm connector, with 150 fF of pad and
ESD capacitance at each end. The per-unit-length R (DC plus skin effect), L, G (dielectric loss)
and C are written as equations; the SPICE form (benches/channel_line.sp, generated) is a
lossless T line for the delay and five constant-resistance bridged-T loss sections with
skin-effect and dielectric branches, 139 elements a leg.

| loss, dB | 1 GHz | 2 GHz | 4 GHz | 8 GHz | 10 GHz |
|---|---|---|---|---|---|
| equations | 5.01 | 8.31 | 14.25 | 25.55 | 31.03 |
| SPICE ladder | 5.00 | 8.39 | 14.24 | 25.81 | 31.34 |

(`python3 -m skacq.channel`; the channel bench prints 14.24 dB at 4 GHz between 50 ohm ports.)
The pulse response of the SPICE ladder (one 125 ps bit of 1 V) peaks at 207.5 mV at 4.425 ns,
against 213.5 mV at 4.425 ns from an inverse FFT of the equations' S21 (skacq.channel.run_pulse
and pulse_response). The ladder's pre-cursor is 21.7 mV against the equations' 50.4 mV: the
ladder is a fit of the line's loss, not of its phase. tests/test_channel.py holds the ladder's
transient to an inverse FFT of the netlist's own S21 at cursors -1 to +3 (0.06 mV apart; the
test allows 0.5 mV) and |S21| of the ladder to the equations' within 0.4 dB up to 10 GHz (0.35 dB
apart), with negative controls (a loss section more or fewer, a 5 ps shift, twice the loss).

![Channel insertion loss to 10 GHz, equations and SPICE ladder (make channel-plots)](plots/channel_loss.png)
![Pulse response of one 125 ps bit, equations and SPICE ladder (make channel-plots)](plots/channel_pulse.png)

The bench transmitter (skacq.tx) sends PRBS7 (x^7 + x^6 + 1, seed 0x7F) at exactly 8 Gb/s: on
each leg a PWL EMF of 0.8 Vpp about 0 V behind 50 ohm (800 mVppd into a matched load), 20 ps
20-80 % edges, then 100 nF of bench AC coupling. The link is AC-coupled, as a module's host-side
input is: the receiver cannot rely on the host's common mode and sets its own (rx_term's vcm,
0.540 V at tt, bench bias_gen_op, transistors). The EMF starts at its mid level, so the coupling capacitors hold the pattern's
average from t = 0; their 10 us time constant droops by about 0.01 % over PRBS7's longest run.

## The continuous-rate run, 4 to 8 Gb/s (model)

In the continuous-rate mode the data may come at any rate from 4 to 8 Gb/s: cki at half the rate
(2 to 4 GHz), the word clock at the rate over 16. The model bench trains the real logic on the
model at each rate of a list (`--cr-rates START:STOP:STEP` or a comma list, in Gb/s; default
4.0 to 8.0 in steps of 0.5, nine rates; a rate outside 4 to 8 Gb/s, an empty or a garbled list is
refused before anything runs), the transmitter at that rate's UI (skacq.link.ui_of_rate), PRBS31 at
0 ppm, 3000 words a start. The starts (skacq.acquire.cr_starts, 67 by default):
- at every rate, warm starts at codes 0 and 255 of bands 0, 1 and 2 (6) and the cold start (1);
- at 4 Gb/s, warm starts at the harmonic clock, twice the rate's half: the code of band 2 and the
  code of band 1 whose frequency in the corner's ring table is nearest 4 GHz (2);
- at 8 Gb/s, warm starts at the clock near half the rate's half: the code of band 0 and of band 1
  nearest 2 GHz (2).
Each start has its own Link seed, transmitter phase and (cold) PRBS31 seed, and runs on the model
at its rate: the corner's block figures with the slicer-input pulse measured at that rate
(skacq.blocks.params_at_rate; 8 Gb/s on the 8 Gb/s pulse), since the 8 Gb/s pulse's steps missed
the transistors' slicer input at 6 Gb/s by 14 to 28 mV rms and put the 4 Gb/s lone bits 5.9 to
11 ps too wide (make rate-blocks on 48ecf07: the section on the block figures at the continuous-rate
mode's rates); the jitter search at 4 Gb/s runs on the 4 Gb/s pulse. A rate whose pulse makes no
NRZ eye has its starts counted unlocked without a run. Each is judged by
skacq.acquire.judge_lock, as the 8 Gb/s starts are: a lock whose clock averages more than 500 ppm
off the rate's half over the locked words (a harmonic among them), or with a bit in error or a
slip after it, is a false lock; a lock raised in the last 256 words, or not held to the end, is
no lock. The figures (skacq.acquire.cr_figures):
- cr_rates, cr_rate_min_gbps, cr_rate_max_gbps: the rates run, the lowest and the highest;
- cr_lock_starts: the starts judged; cr_false_locks, cr_unlocked_starts: those judged a false lock
  and those that end with no lock;
- cr_lock_words: the worst start's word clocks from its first word to the clk_word edge that
  presents lock 1, at any rate (judge_lock's lock word plus one, as lock_time counts it; a word is
  16 UI, 2 ns at 8 Gb/s and 4 ns at 4 Gb/s); cr_lock_time_us: the worst lock time in us at any
  rate (often another start: at 4 Gb/s a word takes twice as long); neither is printed when no
  start locks, so their rows fail;
- cr_jtol_5mhz_4g_uipp: the jitter-tolerance search above at 4 Gb/s, with the same stated random
  jitter in UI of the data's rate (the model scales it so), the corner's noise, and the
  proportional step at its lock code, printed beside it (cr_jtol_4g_rj_ui_rms,
  cr_jtol_4g_noise_mv_rms, cr_jtol_4g_kp_step_ppm).
For the designer the bench prints comment lines: the worst start's rate, band, code and kind with
its lock time in words and us (`# cr worst lock words: ...`, `# cr worst lock time: ...`), and at
each rate its worst lock in words and us, its first hand-overs' slowest and fastest error against
that rate's half (skacq.acquire.handovers) and its counts (`# cr R Gb/s: ...`), and a line a start.
`make cr-plot` draws doc/plots/cr_lock.png, the worst lock in words and us against the rate at tt,
ss and ff (a filled marker where every start at that rate locked, an open one where some did not, an
x where none did), from those lines of the model bench's output at each corner (skacq.plot_model; by
default the model benches' logs of the last signoff run, or CR_LOGS="tt=LOG ss=LOG ff=LOG").
These figures are from the model: a lock time is the model's, with the noise and the clock jitter
that it states.

Lock time against rate, on the logic that trains at every rate (`signoff sim signoff/skacq.toml
model --corner C --at temp=T -j 1`, SKACQ_SPICE_JOBS=2, at tt 25 C, ss 0 C and ff 100 C on 8afca37;
model, fitted by each run's own block measurements on transistors, each rate on its own pulse;
every start locked, none falsely, at every rate and corner). Each cell: the worst start's word
clocks to lock / its lock time in us; the slowest and the fastest first hand-over of the rate's
starts against the rate's half (%):

| rate, Gb/s | tt | ss | ff | hand-over tt | hand-over ss | hand-over ff |
|---|---|---|---|---|---|---|
| 4.0 | 1182 / 4.303 | 1250 / 4.468 | 1299 / 4.533 | -7.38 to -2.55 | -8.59 to -3.19 | -7.43 to -2.22 |
| 4.5 | 1520 / 5.080 | 962 / 3.220 | 1003 / 3.123 | -10.20 to -4.00 | -8.79 to -5.20 | -8.02 to -4.35 |
| 5.0 | 836 / 2.452 | 853 / 2.568 | 830 / 2.340 | -9.86 to -4.57 | -9.50 to -5.53 | -7.96 to -2.45 |
| 5.5 | 837 / 2.359 | 922 / 2.635 | 794 / 2.205 | -10.88 to -6.32 | -10.94 to -6.62 | -10.99 to -2.50 |
| 6.0 | 839 / 2.237 | 821 / 2.212 | 901 / 2.306 | -19.13 to -5.16 | -10.81 to -8.25 | -10.62 to -4.98 |
| 6.5 | 721 / 1.916 | 852 / 2.241 | 887 / 2.167 | -12.54 to -6.82 | -20.31 to -9.22 | -10.40 to -5.05 |
| 7.0 | 761 / 1.948 | 863 / 2.092 | 882 / 2.244 | -13.47 to -8.39 | -15.71 to -8.79 | -10.46 to -6.80 |
| 7.5 | 1394 / 3.430 | 1065 / 2.449 | 866 / 1.989 | -34.21 to -8.90 | -13.82 to -10.20 | -13.41 to -5.37 |
| 8.0 | 1003 / 2.287 | 1091 / 2.449 | 998 / 2.168 | -15.52 to -8.80 | -17.96 to -10.80 | -17.04 to -6.70 |

The worst start in words: at tt cr_4.50g_warm_b2_c255 (1520 words, 5.080 us), at ss
cr_4.00g_warm_b2_c255 (1250, 4.468 us), at ff cr_4.00g_warm_b2_c255 (1299, 4.533 us), against the
specification's 2000 words (cr_lock_words, met at each corner); the stretch row of 4 us at every
rate (cr_lock_time_stretch) is missed at 4.0 and 4.5 Gb/s, where a word lasts 3.6 to 4 ns (a clock
slow by the hand-over's error runs the word clock slower still). The plot (make cr-plot from the
model benches' logs of the results table's run, `.ci/run` on 4427e21: the table after it):

![lock time against rate](plots/cr_lock.png)

The same after the quiet clock's nudge in the frequency loop and the input buffer drawn for matching
(`signoff sim signoff/skacq.toml model --corner C -j 1`, SKACQ_SPICE_JOBS=2, at each corner alone on
e959269, whose logic and cells are 9b2ce8d's, and the same to the last digit in the results table's
run, `.ci/run` on 4427e21; model, fitted by each run's own block measurements on transistors; every start locked, none falsely, at every rate at tt, ss and ff); the table above is the
hand-over's error before, this one after:

| rate, Gb/s | tt | ss | ff | hand-over tt | hand-over ss | hand-over ff |
|---|---|---|---|---|---|---|
| 4.00 | 874 / 3.043 | 1232 / 4.401 | 1184 / 4.158 | -8.72 to -2.55 | -7.28 to -0.05 | -7.43 to +26.32 |
| 4.50 | 869 / 2.844 | 1035 / 3.496 | 925 / 2.938 | -13.37 to -1.35 | -11.15 to -2.30 | -8.02 to -4.52 |
| 5.00 | 851 / 2.574 | 817 / 2.778 | 777 / 2.164 | -13.60 to -5.88 | -12.07 to -5.53 | -9.85 to -3.90 |
| 5.50 | 922 / 2.606 | 960 / 2.760 | 970 / 2.751 | -12.07 to -7.45 | -10.94 to -8.76 | -11.66 to -5.88 |
| 6.00 | 1043 / 2.819 | 771 / 2.064 | 904 / 2.388 | -12.85 to -8.12 | -9.88 to -8.25 | -9.24 to -4.20 |
| 6.50 | 783 / 2.014 | 782 / 2.068 | 932 / 2.290 | -12.54 to -6.82 | -15.11 to -9.93 | -8.56 to -6.78 |
| 7.00 | 809 / 1.990 | 825 / 2.012 | 726 / 1.777 | -13.47 to -8.39 | -16.36 to -9.18 | -11.83 to -6.66 |
| 7.50 | 1178 / 2.804 | 1251 / 3.030 | 838 / 1.917 | -14.14 to -9.88 | -20.15 to -10.18 | -12.02 to -7.88 |
| 8.00 | 1254 / 2.726 | 993 / 2.220 | 980 / 2.150 | -22.05 to -9.27 | -16.77 to -10.85 | -16.03 to -8.31 |

The worst start in words: at tt cr_8.00g_warm_b1_c255 (1254 words), at ss cr_7.50g_warm_b0_c0 (1251),
at ff cr_4.00g_warm_b2_c255 (1184), against 2000 (cr_lock_words); at ss 100 C cr_7.50g_warm_b1_c0
(1822 words, 4.100 us) and at ff 0 C cr_7.00g_warm_b1_c255 (980), with one start at ff 0 C locking
only at word 2907 (cr_4.00g_warm_b1_c0: signoff/pending cr-lock-ff-cold). At ff and 4 Gb/s the
fastest first hand-over, +26.32 %, is the start at the harmonic clock (cr_4.00g_harm_b1_c255), which
then locked at the rate. cr_lock_time_stretch (4 us) is missed at 4 Gb/s at ss and ff (4.401 and
4.158 us) and met at tt (3.043 us).

Jitter tolerance at 5 MHz at 8 and 4 Gb/s, the same runs (model; an estimate at an error rate of
1e-12 with the random jitter of 0.01 UI rms of the data's rate, that is 1.25 ps at 8 Gb/s and
2.5 ps at 4 Gb/s, the corner's input-referred noise, and the proportional step K_P at the lock
code, which the bench prints):

| | tt | ss | ff |
|---|---|---|---|
| jtol_5mhz_uipp, 8 Gb/s | 1.5 | 1.5 | 1.5 |
| cr_jtol_5mhz_4g_uipp, 4 Gb/s | 0.7 | 0.7 | 0.7 |
| noise, mV rms | 1.320 | 1.145 | 1.627 |
| K_P step at 8 / 4 Gb/s, ppm | 2338 / 2417 | 2034 / 2413 | 2676 / 2464 |

At 4 Gb/s the loop runs on a word clock of half the frequency, so the same 5 MHz of jitter is
twice the share of the loop's bandwidth, and its tolerance falls to 0.7 UIpp (the specification's
0.3). The point at ss 100 C and ff 0 C of the same design (signoff sim model at those points on
the sources of 8afca37 but a comment of lock_detect's header: the logic of 1c61d68): every continuous-rate start locked, none falsely,
cr_lock_words 1315 / 1187, cr_jtol_5mhz_4g 0.7 / 1.0 UIpp.

With the pulse at each rate (`signoff sim signoff/skacq.toml model --corner tt --at temp=25 -j 1`,
SKACQ_SPICE_JOBS=3, on 1f8e8df, the logic before it was redrawn for the mode (that of 1f815e7); model, fitted by the bench's own block
measurements on transistors): the 8 Gb/s figures as before (lock_time_us 2.675, 72 starts, none
unlocked or false, jtol_5mhz_uipp 1.5); of the 67 continuous-rate starts 34 locked, 27 did not and
6 locked falsely: at 4.0 Gb/s one of 9 locked (6 locked with 1 to 16 bits in error after lock, two
of them with slips too; 2 never raised lock), at 4.5, 5.0 and 5.5 none of 7, at 6.0 three, and from
6.5 to 8.0 Gb/s all; cr_lock_words 2251 (cr_6.50g_warm_b0_c0, 5.929 us), cr_lock_time_us 6.798
(cr_4.00g_warm_b0_c0, 1624 words of 4 ns), cr_false_locks 6, cr_unlocked_starts 27,
cr_jtol_5mhz_4g_uipp 0 (no lock at 4 Gb/s before the jitter). On the 8 Gb/s pulse (041ce21, the
same command) they were 35 locked, 32 unlocked, none false, cr_lock_words 2475: on the 4 Gb/s
pulse that logic's misses at 4 Gb/s are false locks where they were no lock (why is not
examined: doc/notes/model-cr-run.md). The eight pulses took 10.5 to 12.4 s each of one ngspice
(their runs' wall times; about 95 CPU s), blk_cpu_s 489, bench_cpu_s 663 against 697 without them
on 041ce21 (the other block measurements ran cheaper on this run's machine), 1.18 times the bench's
560 CPU s before the continuous-rate run (the bound is 1.5); the lock runs 59 s of wall time, 170
CPU s in the cases, the whole bench 3 min 48 s. A first run on c841810, the short runs at a largest
step of 2 ps, took 17.8 to 21.1 s a pulse (about 160 CPU s), bench_cpu_s 730, and its lock figures
differ from these by the pulses' last digits (cr_lock_words 2743, cr_false_locks 5,
cr_unlocked_starts 29): the lock figures move by that much with the block figures' last digits, as
at 8 Gb/s (the open item on the lock time's sensitivity). The rate's pulse figures of the 1f8e8df
run: main cursor 148.4 / 148.1 / 147.5 / 147.0 / 145.9 / 144.7 / 143.0 / 140.8 mV at 4.0 / 4.5 /
... / 7.5 Gb/s (8 Gb/s: 138.9), fit residual 2.03 to 1.38 mV rms, the model's eye 238.1 / 238.6 /
242.0 / 245.7 / 247.0 / 241.2 / 241.5 / 239.7 mVppd.

## The lane and the model at each corner

The lane bench (`python3 -m skacq.lane --bench lane`, the `lane` bench of signoff; skacq/lane.py)
measures the blocks at its corner, fits the link model, lets the logic train on it (a cold
acquisition from the band selection, PRBS31 at 8 Gb/s; skacq.acquire.train), and runs the whole
transistor slice, rx_slice, at the band and the code the logic found (the mean of the last
256 locked words, rounded: the DAC pins are static in the transistor run):

1. the front end alone gives the delays from the transmitter to the slicer input and to the pads
   (160 bits), side by side with the block measurements; bias_gen's ib_dac is loaded there by the
   cell idac itself at a static code 0 (its reference diode; no resistor stands in for it: the
   delays at tt came out the same as with the 1.2 kohm resistor that it replaced, 4239.455 and
   4261.750 ps, in 67.5 CPU s against 34.5; data_path_delay by a scratch script on the code of
   58fc603, transistors, doc/notes/lane-front-end-dac-load.md);
2. the operating point of the receiver alone (its pads open) gives the start state of every
   lane deck (the whole slice's operating point does not converge: doc/notes/lane-operating-point.md,
   frontend-pulse-vcm.md); the channel's lines start at the pads' level of that state, the bench
   fails when vcm is more than 2 mV off rx_term's divider, and no `.option rshunt` is used (the
   deserialiser's outputs are static: doc/notes/datapath-rshunt.md); a 6.5 ns phase run gives the
   phase and frequency of cki's edges from 2.5 ns on (16 periods; skacq.lane.PHASE_STOP and
   PHASE_SETTLE), and its clock must have settled: the first and second half of those edges agree
   within 0.02 %, else the phase run is made once more, 4 ns longer, with its edges counted from
   6.5 ns, and the bench stops unless that run's halves agree (from the held start the clock is
   within 0.06 % of its later figure from 1.5 ns on, and the halves from 2.5 ns agreed within
   0.011 % at tt, ss and ff on 42bd477: doc/notes/lane-start-held.md; under the earlier `uic` start
   the clock settled about 4 ns in, and the edges were counted from 4.5 ns:
   doc/notes/lane-phase-settle.md);
3. the transmitter is delayed so that the eye centre at the slicer input meets cki's and ckib's
   edges at the middle of the compared window: the stand-in for the phase loop, which is closed
   only in the model; the clock runs open-loop at the trained code;
4. two lane runs side by side send PRBS7 from bit 0 and from bit 64, and every bit of every
   16-bit word read 50 ps before each rising clk_word edge is compared with the bits sent
   (skacq.checker); each run compares 9 words, 144 bits; a run whose words never align (over
   10 % of its bits wrong at the best alignment, as a slice sampling at a wrong phase gives) is a
   failing count, not a crash: the lane prints bit_errors and bits_compared from the best
   alignments, says on stderr what each such run gave, and prints no eye, latency, energy or
   agreement (their rows fail as not measured); garbled or missing words still stop the bench;
5. the model's slicer-input eye is taken over the same bits and windows and compared with the
   transistors'.

It prints bit_errors and bits_compared (summed), eye_height_mv and eye_width_ui at the slicer
input over the compared bits' own windows (each centre classed by the bit sent), latency_ui (the
centre of data0's bit at the pads to the rising clk_word edge at which the logic reads its word),
energy_pj_per_bit (all supply current of the slice over the compared words, times vdd, over the
bits), eye_height_error_pct and eye_width_error_pct (model against transistors), and the block
figures (blk_*).

The model bench (`python3 -m skacq.lane --bench model`) makes the same block measurements at its
corner in its own run folder (no bench reads another's), then runs the model with the real logic
from 72 starting points at 8 Gb/s (skacq.acquire.default_starts: warm starts at codes 0 and 255 of
each of the three bands at nine offsets from -2000 to +2000 ppm and the paper's cold start from
band 2 code 0 at the same offsets, all sending PRBS31; and a warm start at code 128 of each band at
0 ppm sending PRBS7, the lane's pattern; 3000 words each). It prints lock_time_us, the worst over
the starts that lock (none when none locks), unlocked_starts, false_locks and the first
hand-over's error (handover_slowest_pct, handover_fastest_pct), then the jitter-tolerance search
(after a lock, 5 MHz sinusoidal jitter stepped 0.2 to 2.0 UIpp, 500 words each; an amplitude
passes when lock holds, no bit is wrong or slips, and the estimated error rate stays at or below
1e-12), then the continuous-rate run and its search at 4 Gb/s (the continuous-rate run, above). Every case of
these runs is played from one Icarus build in a few cocotb processes side by side
(skacq.acquire.model_runs: $SKACQ_SPICE_JOBS of them when it is set, else 3; the cases dealt to
them by words, each process in its own run folder), and their CPU seconds count in bench_cpu_s.
Each case resets the logic and has its own seeds, so a case's trace does not depend on which
process plays it (tests/test_logic_loop.py holds the split run to the one run's traces). Every
case runs its whole 3000 words: a case stopped once its lock had been held for JUDGE_WORDS + 1
words would not always get judge_lock's verdict on the whole run (a lock that falls, or a bit in
error, later in the run makes it unlocked or false), so no case is cut short.

The lane at tt, ss and ff from `signoff run signoff/skacq.toml` in `.ci/run` on a clean clone of
commit 4427e21 (finished 2026-12-22 15:32 UTC; the results table's run, alone on the machine; the
input buffer drawn for matching, whose 77-fin pair loads each CTLE output beside the samplers, and
the frequency loop's nudge; the lane on transistors, schematic, pre-layout, junction areas on every
device; the training on the model with the real logic; each bench log as printed):

| | tt | ss | ff |
|---|---|---|---|
| band; code that the logic trained to on the model (its lock time, model) | 2; 110 (1.469 us) | 2; 130 (1.420 us) | 2; 72 (1.319 us) |
| cki in the lane runs, GHz | 3.99871 | 4.00073 | 4.00212 |
| bit errors / bits compared (transistors) | 0 / 288 | 0 / 288 | 0 / 288 |
| slicer-input eye, transistors, mVppd / UI | 235.3 / 0.912 | 301.0 / 0.871 | 176.5 / 0.905 |
| the same bits' eye, model, mVppd / UI | 234.4 / 0.917 | 304.3 / 0.923 | 175.5 / 0.916 |
| model against transistors, height / width | 0.38 % / 0.51 % | 1.09 % / 5.96 % | 0.56 % / 1.17 % |
| latency, UI | 32.00 | 32.13 | 31.99 |
| energy, pJ/bit | 0.244 | 0.216 | 0.290 |
| vcm over the compared bits, mV | 540.00 | 513.00 | 567.00 |
| bits simulated (two runs) / lane CPU s per simulated bit | 429 / 3.15 | 429 / 3.08 | 429 / 3.21 |
| bench CPU s | 2143 | 2103 | 2158 |

Against ffdbd28 (below): the same band and code at each corner; the eye at ss 15.9 mVppd lower
(301.0 against 316.9) and at ff 2.6 lower, at tt 0.3 higher, from the input buffer's load on the CTLE;
energy 0.244 / 0.216 / 0.290 pJ/bit against 0.240 / 0.213 / 0.284, the buffer's larger current.

The lane at tt, ss and ff from `signoff run signoff/skacq.toml` in `.ci/run` on a clean clone of
commit ffdbd28 (finished 2026-12-22 08:04 UTC; the results table's run; the deserialiser redrawn with
its data captures and latch clocks in the sram flavour and its vote captures in rvt, with lane4g and
a two-process scan beside it): the same band, code and transistor figures as on 897fe6c and
e1e68fa (below) to the last digit, the training's lock times as on 897fe6c; block measurements
509 / 507 / 502 CPU s, bench 2136 / 2064 / 2155 CPU s, 3.42 / 3.26 / 3.47 CPU s a simulated bit on a
machine at a load of 18 to 25 (doc/notes/ci-time.md).

The lane at tt, ss and ff from `signoff run signoff/skacq.toml` in `.ci/run` on a clean clone of
commit 897fe6c (finished 2026-12-21 23:09 UTC; the logic redrawn for the continuous-rate mode, the
circuits as on e1e68fa; each bench log as printed; the lane on transistors, schematic, pre-layout,
junction areas on every device; the training on the model with the real logic): the same band,
code and transistor figures as on e1e68fa (below), the training's lock time on the model
1.505 / 1.571 / 1.074 us at tt / ss / ff (the redrawn logic), and the CPU on a machine with nothing
else beside it: block measurements 521 / 514 / 508 CPU s, bench 1671 / 1638 / 1710 CPU s, the lane
2.38 / 2.32 / 2.49 CPU s a simulated bit (429 bits in two runs a corner); on 2f81c1e (the results
table's run) the same figures, in 458 / 456 / 452, 1528 / 1487 / 1546 CPU s and 2.21 / 2.12 / 2.26
CPU s a bit.

The same from `.ci/run` on a clean clone of
commit e1e68fa (finished 2026-12-21 18:57 UTC; the DAC at a third of its current; each bench log as
printed; the lane on transistors, schematic, pre-layout, junction areas on every device; the
training on the model with the real logic):

| | tt | ss | ff |
|---|---|---|---|
| band; code that the logic trained to on the model (its lock time, model) | 2; 110 (1.190 us) | 2; 130 (2.220 us) | 2; 72 (1.052 us) |
| cki in the lane runs, GHz | 3.99871 | 4.00074 | 4.00212 |
| bit errors / bits compared (transistors) | 0 / 288 | 0 / 288 | 0 / 288 |
| slicer-input eye, transistors, mVppd / UI | 235.0 / 0.912 | 316.9 / 0.872 | 179.1 / 0.906 |
| the same bits' eye, model, mVppd / UI | 238.8 / 0.916 | 320.0 / 0.922 | 177.6 / 0.918 |
| model against transistors, height / width | 1.64 % / 0.39 % | 0.97 % / 5.65 % | 0.84 % / 1.28 % |
| latency, UI | 31.98 | 32.13 | 31.97 |
| energy, pJ/bit | 0.240 | 0.213 | 0.284 |
| vcm over the compared bits, mV | 540.00 | 513.00 | 567.00 |
| bits simulated (two runs) / lane CPU s per simulated bit | 429 / 4.21 | 429 / 4.07 | 429 / 4.26 |
| block measurements' CPU s / bench CPU s | 946 / 3013 | 945 / 2937 | 934 / 3015 |

The earlier table, of the DAC before it was redrawn:

The lane at tt, ss and ff from `signoff run signoff/skacq.toml` in `.ci/run` on a clean clone of
commit f2e9e48 (finished 2026-12-21 11:53 UTC; the run on fbbbcf9, the run of the results table,
printed the same figures but for the CPU seconds, given beside them; each bench log as
printed; the lane on transistors, schematic, pre-layout, junction areas on every device; the
training on the model with the real logic; the lanes at ff 0 C and ss 100 C were not run on this
design):

| | tt | ss | ff |
|---|---|---|---|
| band; code that the logic trained to on the model (its lock time, model) | 2; 104 (1.252 us) | 2; 125 (1.321 us) | 2; 66 (1.023 us) |
| the model's ring table at that code / cki in the lane runs, GHz | 4.00224 / 4.00146 | 3.99862 / 3.99803 | 3.99888 / 4.00367 |
| bit errors / bits compared (transistors) | 0 / 288 | 0 / 288 | 0 / 288 |
| slicer-input eye, transistors, mVppd / UI | 240.3 / 0.912 | 311.1 / 0.884 | 177.9 / 0.906 |
| the same bits' eye, model, mVppd / UI | 237.7 / 0.916 | 317.8 / 0.921 | 177.7 / 0.918 |
| model against transistors, height / width | 1.08 % / 0.42 % | 2.15 % / 4.24 % | 0.14 % / 1.26 % |
| sampling phase in the eye, UI | 0.504 | 0.492 | 0.523 |
| latency, UI | 32.02 | 32.08 | 32.00 |
| energy, pJ/bit | 0.475 | 0.431 | 0.545 |
| vcm over the compared bits, mV | 540.00 | 513.00 | 567.00 |
| bits simulated (two runs) / lane CPU s per simulated bit, f2e9e48; fbbbcf9 | 429 / 4.79; 3.66 | 429 / 4.54; 3.52 | 429 / 4.90; 3.72 |
| block measurements' CPU s / bench CPU s, lane, f2e9e48; fbbbcf9 | 834 / 3129; 719 / 2500 | 852 / 3037; 715 / 2434 | 814 / 3167; 706 / 2516 |

The model bench's figures of the same run are in the results table and the model table below
(the same figures as its runs on ed7ea21). The table that follows is of the earlier design
(6ead29d: the DAC before it was drawn for matching, 0.133 pJ/bit at tt, and the logic before the
dead-input wait and the exact vote sums):

Figures of the lane and the model at tt, ss and ff from `signoff run signoff/skacq.toml` on a
clean clone of commit `6ead29d` (`.ci/run`, finished 2026-12-20 10:57 UTC, the run of the results
table of that commit), and at the two pairings that the corners leave out, ff at 0 C and ss at 100 C, from
`signoff sim signoff/skacq.toml lane model --corner ff --at temp=0` (and `--corner ss --at
temp=100`) on a clean clone of the same commit, at nice 5 beside that run and `make wires2x`;
each bench log as printed; the lane and the eyes on transistors (schematic, pre-layout, junction
areas on every device), the training, lock and jitter tolerance on the model with the real logic:

| | tt | ss | ff | ff 0 C | ss 100 C |
|---|---|---|---|---|---|
| band; code that the logic trained to on the model (its lock time, model) | 2; 104 (1.426 us) | 2; 117 (1.384 us) | 2; 76 (1.067 us) | 2; 136 (1.070 us) | 2; 82 (1.521 us) |
| the model's ring table at that code / cki in the lane runs, GHz | 4.00310 / 4.00235 | 4.00299 / 4.00262 | 4.00369 / 4.00924 | 4.00417 / 4.00190 | 4.00114 / 4.00067 |
| bit errors / bits compared (transistors) | 0 / 288 | 0 / 288 | 0 / 288 | 0 / 288 | 0 / 288 |
| slicer-input eye, transistors, mVppd / UI | 238.9 / 0.912 | 314.6 / 0.890 | 183.2 / 0.904 | 187.8 / 0.916 | 279.5 / 0.901 |
| the same bits' eye, model, mVppd / UI | 237.6 / 0.916 | 315.8 / 0.920 | 177.7 / 0.918 | 187.1 / 0.918 | 280.7 / 0.927 |
| model against transistors, height / width | 0.52 % / 0.42 % | 0.36 % / 3.35 % | 2.98 % / 1.49 % | 0.40 % / 0.19 % | 0.44 % / 2.93 % |
| sampling phase in the eye, UI | 0.505 | 0.513 | 0.557 | 0.505 | 0.501 |
| latency, UI | 32.03 | 32.15 | 32.09 | 31.93 | 32.15 |
| energy, pJ/bit | 0.133 | 0.113 | 0.166 | 0.158 | 0.116 |
| vcm over the compared bits, mV | 540.00 | 513.00 | 567.00 | 567.00 | 513.00 |
| bits simulated (two runs) / lane CPU s per simulated bit | 429 / 4.86 | 429 / 4.94 | 429 / 5.10 | 429 / 5.89 | 429 / 5.36 |
| lock from 30 starting points, worst (start), model | 2.845 us (warm_b0_c0_+0ppm) | 2.323 us (warm_b1_c255_-300ppm) | 2.776 us (warm_b1_c0_+0ppm) | 3.632 us (warm_b2_c0_-300ppm) | 3.471 us (warm_b0_c128_+0ppm) |
| false locks / starts that did not lock, model | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| first hand-over, the clock slow of the data rate by, model | 6.93 to 14.40 % | 7.31 to 16.10 % | 2.71 to 16.48 % | 5.05 to 14.13 % | 8.54 to 15.25 % |
| jitter tolerance at 5 MHz, estimate at 1e-12, model | 2.0 UIpp | 2.0 UIpp | 2.0 UIpp | 2.0 UIpp | 2.0 UIpp |
| its assumptions: clock RJ / input-referred noise / proportional step | 0.0100 UI rms / 1.324 mV rms / 2140 ppm | 0.0100 UI rms / 1.157 mV rms / 1925 ppm | 0.0100 UI rms / 1.624 mV rms / 2292 ppm | 0.0100 UI rms / 1.366 mV rms / 2113 ppm | 0.0100 UI rms / 1.383 mV rms / 1882 ppm |
| block measurements' CPU s, lane / model | 1255 / 1007 | 1251 / 1001 | 1240 / 963 | 1087 / 1022 | 1065 / 992 |
| bench CPU s, lane / model | 3602 / 1115 | 3630 / 1109 | 3689 / 1072 | 3881 / 1127 | 4012 / 1092 |

- At ss 100 C the model met the lock rows that are asked at tt, ss and ff (3.471 us, no false
  lock), which it had missed with the logic before the fine sweep's own catch (5.609 us and one
  false lock on 4cbdd1a: doc/notes/logic-fine-catch.md). The trained codes, and so every lane
  figure, are those of the run on 4cbdd1a at every point; the training's lock times moved.
  (Those lock rows were of the run on 6ead29d; a later run at the same points on 59e1837 gave
  4.566 us at ff 0 C and 4.579 us at ss 100 C, against 4 us.)

The model bench on commit ed7ea21 (the logic with the dead-input wait, the exact vote sums with
T_CATCH 4, the restart count and the wrap from below), one run a point, alone at its corner:
`signoff sim signoff/skacq.toml model --corner tt` (its tt point), and `python3 -m skacq.lane
--bench model` with SIGNOFF_CORNER and a header of signoff's form ($SIGNOFF_HEADER: the corner's
model card, temperature, vdd and parameters) at ss, ff, ff 0 C, ss 100 C and ss with every wire
load doubled (cwire 0.3 fF); the lane was not rerun:

| | tt | ss | ff | ff 0 C | ss 100 C | ss, wires doubled |
|---|---|---|---|---|---|---|
| lock from 30 starting points, worst (start), model | 2.158 us (warm_b0_c0_-300ppm) | 3.183 us (warm_b0_c0_+0ppm) | 2.784 us (warm_b1_c0_+300ppm) | 1.988 us (warm_b2_c0_+300ppm) | 3.803 us (warm_b0_c0_+0ppm) | 3.972 us (warm_b0_c255_+300ppm) |
| starts / false locks / starts that did not lock, model | 30 / 0 / 0 | 30 / 0 / 0 | 30 / 0 / 0 | 30 / 0 / 0 | 30 / 0 / 0 | 30 / 0 / 0 |
| first hand-over, the clock slow of the data rate by, model | 6.91 to 16.28 % | 8.71 to 19.06 % | 4.31 to 14.42 % | 4.46 to 11.09 % | 9.92 to 25.65 % | 12.42 to 20.70 % |
| jitter tolerance at 5 MHz, estimate at 1e-12, model | 1.5 UIpp | 1.2 UIpp | 1.5 UIpp | 1.5 UIpp | 1.2 UIpp | 1.2 UIpp |
| its assumptions: clock RJ / input-referred noise / proportional step | 0.0100 UI rms / 1.323 mV rms / 2115 ppm | 0.0100 UI rms / 1.153 mV rms / 1833 ppm | 0.0100 UI rms / 1.626 mV rms / 2353 ppm | 0.0100 UI rms / 1.368 mV rms / 2181 ppm | 0.0100 UI rms / 1.379 mV rms / 1777 ppm | 0.0100 UI rms / 1.135 mV rms / 1655 ppm |
| block measurements' CPU s / bench CPU s | 916 / 992 | 1003 / 1075 | 972 / 1036 | 1023 / 1082 | 714 / 782 | 897 / 962 |

- Every lock row is met at every point, the two pairings that the corners leave out among them
  (lock_time_ff_cold 1.988 us, lock_time_ss_hot 3.803 us), and with the wires doubled at ss
  (3.972 us against 4 us: a margin of 0.7 %; 5.626 us on 6ead29d). `signoff sim
  signoff/skacq.toml model --corner ff --at temp=0` (and `--corner ss --at temp=100`, and the ss
  point of `--corner ss --at cwire=0.3e-15`) on 02c5b83, the same logic, gave the same figures
  and held lock_time_ff_cold, lock_time_ss_hot and their false-lock and unlocked rows met. No start of any point took
  more than 2 restarts before its lock (doc/notes/logic-restarts.md).
- The jitter tolerance is 1.5 UIpp at tt, ff and ff 0 C and 1.2 UIpp at ss, ss 100 C and ss
  with doubled wires: the search's 2.0 UIpp, which passed on 6ead29d, now slips (37 slips and 71
  bit errors in its 500 words at tt, lock held). The proportional step alone slews about 1 UIpp
  at 5.4 MHz at tt (the bandwidth bullet of the logic's section); at 2.0 UIpp the loop leans on
  its integral, and the step at the lock code is a little smaller than on 6ead29d (2115 against
  2140 ppm at tt, 1833 against 1925 at ss). These figures, and the results table's, are at the
  logic's K_I = 1/128 LSB a vote (KI 2, from eb562e8 on); 6ead29d's 2.0 UIpp was at K_I = 1/64.
  Between the two the integral gain was halved, and the DAC, the band plan and the logic's
  acquisition changed too; which of these moved the figure was not run apart, and why 2.0
  passed before and not now was not looked into further.
- The jitter tolerance is the largest amplitude of the search that passed with every smaller
  one: in the run of the table every amplitude passed at every point, up to the search's largest,
  2.0 UIpp, so the figure was a floor. No amplitude above it was run.
- The eye is largest at ss, where the CTLE's gain is highest (main cursor 176.7 mV against 138.7
  at tt and 102.9 at ff), and smallest at ff: 183.2 mVppd, 31 % over the 140 mVppd of
  eye_height_corners.
- The logic bench (no corner, around the model fitted at tt by its own block measurements, 1002
  CPU s in the same run): 13 cases, 0 failures, cal_fail raised and lock low in the two cases of
  a rate outside the bands, no X or Z output after reset in Icarus. The planted vote-sign slip
  turned its failures row to a fail (that run's faults check: 10 failures; 13 in the faults check of
  `.ci/run` on f2e9e48). On ed7ea21 (`signoff
  sim signoff/skacq.toml logic --corner tt`, 868 CPU s): 16 cases, 0 failures, cal_fail_flagged
  2, dead_input_relocks 1 (lock fell 0.176 us after the data stopped and rose 1.07 us after they
  returned), unknown_outputs 0; cycle_between_bands locked in 3.30 us; the rows logic_rate_cases
  and logic_rate_step are not measured (the continuous-rate cases are not built).

So 0 errors in a few hundred bits says that the lane carries data at the trained code, not that
its error rate is low: the run is far too short for that, and no error rate is claimed from the
transistors. The transistor lane has no noise (ngspice's devices are silent in a transient), no
supply noise, no sampler offsets and no transmitter jitter; the model's error-rate estimate
states its noise and jitter.

![Slicer-input eye at tt, 288 bits over two lane runs: transistors, and the link model beside them on the same bits (make eye-plot)](plots/eye_tt.png)
![The same at ss](plots/eye_ss.png)
![The same at ff](plots/eye_ff.png)
![Training from both band edges and a cold start: the ring's frequency at the band and code, and lock, model, tt (make model-plots)](plots/training.png)
![Jitter tolerance at 5 MHz: the estimated error rate at each amplitude, model, tt (make model-plots)](plots/jtol.png)

The eyes come from the signoff run of the table (`make eyes`). The plots of the model, and the
flag-rate plot of the detector's section, come from the command of `make model-plots`
(`SIGNOFF_CORNER=tt python3 -m skacq.lane --bench model --plots doc/plots`) run on a clean clone
of commit 6ead29d, the logic of the table (its lock figures at tt as the table's: 2.845 us,
every start locked, 2.0 UIpp).

Cost: the lane decks take 4.9 to 5.1 CPU s per simulated bit at 1.5 ps of maximum step (1464
transistors with junction areas, in the run of the table with other benches beside them;
doc/notes/lane-cost.md), against a budget of about one CPU second a bit; the excess stands in
signoff/pending (lane-cpu-budget).

## The lane at 4 Gb/s and at other rates (transistors)

The bench lane4g is the lane's script at 4.0 Gb/s (`python3 -m skacq.lane --bench lane --rate
4.0`; `make lane RATE=4` by hand), the continuous-rate mode's lowest rate: the block measurements
at the corner with the slicer-input pulse measured at 4 Gb/s beside them (skacq.blocks.measure's
rates), the logic trained on the model at 4 Gb/s (skacq.blocks.params_at_rate: that pulse, every
other figure as measured once; PRBS31 with the transmitter at 250 ps a bit, a cold acquisition from
the band selection), and the whole transistor slice at the band and code it found, the
transmitter at 4 Gb/s through the channel, PRBS7, the words compared with the bits sent; the
model's eye at 4 Gb/s is set against the transistors' on the same bits. What follows the rate
(skacq.lane.lane_plan), and why:
- the settling time and the pipeline before the first compared word scale with the UI (12 ns and
  10 ns at 4 Gb/s, 6 and 5 at 8): a word lasts 4 ns, and the deserialiser's first words hold start
  states;
- the compared words run in four runs side by side, each from the same start state and clock, each
  sending PRBS7 from its own place (bits 0, 32, 64 and 96 of the pattern): a bit at half the rate
  costs about twice the time points (the largest step stays 1.5 ps), so four runs of 32.8 ns in
  place of two of 49 keep the lane's wall time near the 8 Gb/s lane's (two runs of 27.2 ns); each
  run reads at least 5 words, 320 bits in all against the specification's 254;
- the phase run measures 16 cki periods of the rate after the held start's 2.5 ns (10.5 ns at
  4 Gb/s, 6.5 at 8), so that each half of its edges holds 8 periods at any rate; a clock that has
  not settled is run 16 periods longer.
The rows of lane4g sit at tt; the slow and fast corners at 4 Gb/s and the lane at 6 Gb/s are the
make target `make lane-rates` (below).

The lane at 4 Gb/s at tt from `signoff run signoff/skacq.toml` in `.ci/run` on a clean clone of
ffdbd28 (the results table's run, with a sampling-phase scan at nice 10 beside it on the machine);
transistors, schematic, pre-layout, junction areas on every device; the training on the model with
the real logic. `signoff sim signoff/skacq.toml lane4g --corner tt -j 1` on the work tree of
50b1fcb (every deserialiser device lvt) printed the same figures to the last digit:

| | 4 Gb/s, tt |
|---|---|
| band; code that the logic trained to on the model at 4 Gb/s (its lock time, model) | 0; 133 (2.219 us) |
| the model's ring table at that code / cki in the lane runs, GHz | 1.99895 / 1.99716 |
| bit errors / bits compared (transistors) | 0 / 320 |
| slicer-input eye, transistors, mVppd / UI | 230.8 / 0.938 |
| the same bits' eye, model at 4 Gb/s, mVppd / UI | 238.0 / 0.951 |
| model against transistors, height / width | 3.14 % / 1.32 % |
| sampling phase in the eye, UI | 0.464 |
| latency, UI | 31.77 |
| energy, pJ/bit | 0.453 |
| vcm over the compared bits, mV | 540.00 |
| the 4 Gb/s pulse's main cursor / the model's eye from it (blk_pulse_4g_*) | 148.37 mV / 238.1 mVppd |

Every row of lane4g is met at tt. The four runs took 32.8 ns each (131 bits), 525 bits simulated
in all, 6.35 CPU s a simulated bit in that CI run (the 8 Gb/s lanes beside it 3.26 to 3.47, 429
bits each in two runs), its block measurements 569 CPU s, the bench 4152 (the 8 Gb/s lanes 2064 to
2155). On 50b1fcb under signoff sim, with SKACQ_SPICE_JOBS=3 and three other runs on the machine:
7.41 CPU s a bit, blocks 674, the phase run about 300, the bench 4873.

The CTLE at 4 Gb/s (bench ctle_ac, `python3 -m skacq.bench benches/blocks/ctle_ac.sp --corner C`
on the work tree of 50b1fcb, transistors; the channel from skacq.channel's equations, 50 ohm ports):

| | tt | ss | ff | channel's loss |
|---|---|---|---|---|
| boost over DC at 2 GHz, 4 Gb/s's Nyquist, dB | 7.76 | 7.88 | 6.31 | 8.31 |
| boost over DC at 4 GHz, 8 Gb/s's Nyquist, dB | 11.28 | 10.75 | 10.10 | 14.25 |
| peak, GHz | 6.80 | 5.56 | 8.26 | |
| the model's slicer-input eye at 4 Gb/s from the 4 Gb/s pulse (blk_pulse_4g_model_eye_mv, the model benches of the results table's run; 308.7 at ss 100 C, 191.6 at ff 0 C) , mVppd | 238.1 | 340.5 | 182.4 | |
| the lane's eye at 4 Gb/s, transistors, mVppd / UI (tt: lane4g; ss, ff: make lane-rates, below) | 230.8 / 0.938 | 319.8 / 0.914 | 172.2 / 0.936 | |

The stage is no stronger against the channel at 2 GHz than at 4 GHz: it falls 0.4 to 2.0 dB short of
the channel's loss at 4 Gb/s's Nyquist, as it falls 3.0 to 4.2 dB short at 8 Gb/s's. What it
gives the 4 Gb/s data beyond the channel is its boost above 2 GHz, up to its peak, which the
transistor eye at tt shows as an overshoot after each transition (doc/plots/eye_4g_tt.png) that
does not reach the eye's centre; the eyes at 4 Gb/s are as large as at 8 (the 8 Gb/s lane's:
235.0 / 316.9 / 179.1 mVppd at tt / ss / ff) and wider. The CTLE was not redrawn for the mode.

![Slicer-input eye at 4 Gb/s, tt, 320 bits over four lane runs: transistors, and the link model at 4 Gb/s beside them on the same bits (make eye-plot)](plots/eye_4g_tt.png)

The lane at the other rates and corners (`make lane-rates`: the lane's script with `--rate`, each
point by the command of `make lane`, SIGNOFF_CORNER at its corner; run as three make runs side by
side, one point each, with SKACQ_SPICE_JOBS=3 and nice 5, on a clean work tree of e035f78 (the
deserialiser's data captures and latch clocks in the sram flavour, its vote captures too: the
cell of the results table has its vote captures in rvt, the data path as here), started 05:42 UTC
and ended 06:15 to 06:30 UTC, beside other runs on the machine; each log as printed in
build/lane-rates/run.txt; transistors, schematic, pre-layout; the training on the model with the
real logic at each rate). The same three on 50b1fcb (every deserialiser device lvt; SKACQ_SPICE_JOBS=2,
04:17 to 05:19 UTC) printed the same figures to the last digit but the energy at ff (0.546 pJ/bit)
and the CPU:

| | 4 Gb/s, ss | 4 Gb/s, ff | 6 Gb/s, tt |
|---|---|---|---|
| band; code from the logic on the model at the rate (its lock time, model) | 0; 117 (2.063 us) | 0; 136 (2.448 us) | 1; 134 (1.832 us) |
| the model's ring table at that code / cki in the lane runs, GHz | 1.99992 / 1.99908 | 2.00031 / 1.99921 | 3.00031 / 2.99852 |
| bit errors / bits compared (transistors) | 0 / 320 | 0 / 320 | 0 / 336 |
| slicer-input eye, transistors, mVppd / UI | 319.8 / 0.914 | 172.2 / 0.936 | 234.9 / 0.919 |
| the same bits' eye, model at the rate, mVppd / UI | 340.6 / 0.932 | 182.3 / 0.954 | 247.0 / 0.944 |
| model against transistors, height / width | 6.50 % / 1.88 % | 5.84 % / 1.96 % | 5.16 % / 2.73 % |
| sampling phase in the eye, UI | 0.489 | 0.493 | 0.490 |
| latency, UI | 31.88 | 31.78 | 31.89 |
| energy, pJ/bit | 0.395 | 0.545 | 0.312 |
| runs side by side; bits simulated / lane CPU s a simulated bit (loaded machine) | 4; 526 / 6.13 | 4; 525 / 6.19 | 3; 519 / 4.32 |
| bench CPU s (on 50b1fcb) | 4152 (4938) | 4150 (4998) | 3062 (3661) |

At every point the rows that lane4g holds at tt would be met (these points gate nothing). The
eye at ff 4 Gb/s is the smallest, 172.2 mVppd, 23 % over 140 mVppd. As at 8 Gb/s, 0 errors in a
few hundred bits says that the lane carries data at the trained code, not that its error rate is
low; the transistor lane has no noise, offsets or jitter.

The sampling-phase margin scan (`make phase-scan`, skacq.phase_scan): one set of block measurements
and one training on the model at the rate, one data-path delay run, start state and phase run, then
the transistor lane at the band and code found with the transmitter moved off the lane's alignment
by an offset, one lane run a point (8 words asked, 144 bits compared at 8 Gb/s); each edge of the
clean window (no bit error) found by bisection to 0.025 UI from a bracket of 0 to 0.5 UI of offset,
the two edges side by side; each point's sampling phase is the one measured in its run (cki's
rising edges in the bits at the slicer input, their mean over the compared bits). The model's
bathtub beside it is its estimated error rate against sampling phase (Gaussian, with its stated
noise of 1.320 mV rms and random jitter of 0.0100 UI rms, sampler offsets 0), on the model at the
rate. At 8 Gb/s at tt (`python3 -m skacq.phase_scan --corner tt --rate 8`, on a clone of e035f78,
whose deserialiser differs from the results table's only in its vote captures' flavour, which no
word of data passes; 06:05 to 07:25 UTC, SKACQ_SPICE_JOBS=2 at nice 10 beside other runs; 13
points, 8,656 CPU s, 8,118 of them in the points' lane runs):

| | early edge | late edge | window |
|---|---|---|---|
| transistors (schematic), last clean point's sampling phase, UI (144 bits a point) | 0.0168 (0.0011: 3 errors in 144) | 0.8768 (0.8922: 1 in 144) | 0.860 UI |
| model, where its estimate stays under one error in 144 bits, UI | -0.013 | 0.891 | 0.904 UI |

The lane's own sampling phase is 0.485 UI (the scan's offset 0), 0.47 UI from the early edge and
0.39 from the late one; the clock runs open-loop 0.038 % slow, so the sampling phase moves by
0.054 UI over a point's 144 bits. 144 bits a point proves no low error rate; the model's curve is
an estimate with its stated noise and jitter. The scan at 4 Gb/s was started on the same clone and
not finished in this run of the work (a scan costs 13 points of about 600 to 800 CPU s); the
bathtub holds 8 Gb/s alone:

![Sampling-phase bathtub at 8 Gb/s, tt: transistor lane points (0 errors drawn at the floor; errors / 144 bits) and the model's estimated error rate (make phase-scan)](plots/bathtub.png)

The detector's flag rates at 4 Gb/s: `make fd-rates FD_RATE=4` at tt on a clean work tree of
50b1fcb (the model bench with the transistors' flag rates, the data at 4 Gb/s and the clock swept
around 2 GHz over 128 bits, 32 ns; the model's at 4 Gb/s beside it, 16,000 clock bit slots an
offset; bench 1511 CPU s, the model bench's every figure as in CI's): per ns, transistors / model,

| offset (data faster by) | -10 % | -5 % | 0 % | +5 % | +10 % | +15 % |
|---|---|---|---|---|---|---|
| up, transistors / model | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0.0093 | 0 / 0.0609 | 0 / 0.0917 |
| dn, transistors / model | 0.409 / 0.756 | 0.710 / 0.698 | 0.469 / 0.805 | 0.985 / 0.920 | 0.824 / 0.861 | 0.685 / 0.802 |

The transistor figures are counts of one sweep (2 to 5 dn pulses a bin, none up), so a bin's rate
spreads by 45 to 70 %: every bin lies within the count that the model's rate predicts (21 dn
pulses over the sweep against 25.5), and the model expects 0.87 up pulses in the whole sweep, so
none is what one sweep shows with probability 0.42: the up rate at 4 Gb/s rests on the model
alone. On this run the narrowest lone bit (237.30 ps) clears the widest window at a 500 ps clock
(236.67 ps) by 0.63 ps, under the window's jitter and its spread over seeds; make rate-blocks on
48ecf07 had found it 0.42 ps inside (signoff/pending: fd-faster-4g). doc/notes/fd-rates-4g.md has
the 8 Gb/s sweep beside it and the counts.

Energy a bit against rate at tt (transistors: all supply current of the slice over the compared
words, times vdd, over the bits; the 8 Gb/s figure from the lane of the results table, 4 Gb/s from
lane4g above, 6 Gb/s from make lane-rates; 5 and 7 Gb/s are not run: their power is the straight
line through the three points, 1.81 mW at 4 Gb/s to 1.92 at 8, over the rate):

| rate, Gb/s | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|
| energy, pJ/bit | 0.453 | 0.368 (line) | 0.312 | 0.270 (line) | 0.240 |
| the slice's power, mW | 1.81 | 1.84 (line) | 1.87 | 1.89 (line) | 1.92 |

The slice's power hardly moves with the rate (6 % from 4 to 8 Gb/s): most of it is static (the
DAC, the CTLE and limiter tails, the ring's CML stages: the section on the current by block), so
at half the rate a bit costs nearly twice the energy, 0.453 pJ/bit at 4 Gb/s against the
specification's 1.5.

What changed in each block for the continuous-rate mode, and why (the circuits as in the results
table's run; each block's header has its figures):

| block | change for the mode | why |
|---|---|---|
| ring_stage | a third band: a second switched MOS capacitor, band 0 down to 1.21 / 1.35 / 1.17 GHz at tt / ss / ff (the ring bench) | cki at half of 4 Gb/s is 2 GHz; band 0 reaches 1.75 GHz with 12.5 % to spare (rows ring_low_third_band and its seeded and hot rows); at 4 Gb/s the logic trains to band 0 (codes 117 to 136 at ss, tt, ff), at 6 Gb/s to band 1 |
| idac, bias_gen | no change for the mode (the DAC at a third of its former current, for the energy a bit at any rate) | the DAC's static 1.26 to 1.37 mA costs twice the energy a bit at half the rate |
| deser | the data capture gates' two devices and the p latches' clock devices in the sram flavour, the vote capture gates' in rvt, no device added | at 4 Gb/s each dynamic node is held twice as long (the captures 3.5 ns, the p latches 3.75 ns); with every device lvt the held levels met a quarter-vdd margin at ff 100 C with nominal devices (0.658 / 0.091 V worst on a worst-case hold pattern), but one 4-sigma device of a hold path lost the bit, at 4 Gb/s and at 8 Gb/s too; the sram flavour leaks 25 to 80 times less, keeping 296 mV from the reader's threshold there (doc/notes/datapath-deser-4g.md, bench datapath_prbs --rate 4); the vote captures in sram were too slow at ss with the wire loads doubled (a capture reached 0.325 V against 0.511 with lvt), so they are rvt (0.413 V there), which keeps a 4-sigma bit 130 mV from the threshold, under the quarter-vdd rule (signoff/pending: deser-vote-hold); the slot-0 captures' own setup at 8 Gb/s went from 65 / 47 / 75 to 63 / 44 / 74 ps |
| ctle | none | its boost falls short of the channel's loss at 2 GHz by as much as at 4 GHz (the table above); the eye at 4 Gb/s is as large as at 8 and wider |
| sampler, bbpd, din_buf, clk_buf, rx_term | none | their timing has more room at a longer UI; din's delays hold within 0.35 ps from 4 to 8 Gb/s (make rate-blocks) |
| fd_faster, fd_slower, fd_sw | none | fd_faster's window grows with the clock's period while the narrowest lone bit at 4 Gb/s falls 13 to 19 ps short of its UI, so its dead zone at 4 Gb/s is about zero on transistors (+0.63 ps on this run, -0.42 ps on make rate-blocks at tt): not redrawn, signoff/pending fd-faster-4g |
| cdr_ctrl (logic) | trains at any rate (the section on the logic): the hand-over under the last up, the harmonic guard, the gain schedule, two ups keep a band | the model bench's continuous-rate run over 4 to 8 Gb/s |
| link model | the slicer-input pulse measured at each rate; ckq a share of the period | the 8 Gb/s pulse superposed at 4 Gb/s misplaced the lone bits by 6 to 11 ps; a fixed ckq delay put the edge samplers a quarter UI off at 4 Gb/s |

The deserialiser's held levels at ff 100 C, before (every device lvt, the cell of 870130d) and
after (the sram capture gates and latch clocks), worst high / worst low in V (vdd 0.735 V; the
readers switch at 0.354 V): bench datapath_prbs (`python3 -m skacq.datapath --corner ff [--rate 4]`,
PRBS7, 128 bits a run, every word read right in every run) and, for the last two rows, scratch runs
of the same bench with a worst-case hold pattern and one device of each hold path at 4 sigma of the
specification's mismatch law (doc/notes/datapath-deser-4g.md; transistors, schematic):

| nodes, run | 8 Gb/s before | 8 Gb/s after | 4 Gb/s before | 4 Gb/s after |
|---|---|---|---|---|
| captures, when p closes on them, PRBS7 | 0.688 / 0.033 | 0.725 / -0.007 | 0.668 / 0.061 | 0.722 / -0.005 |
| p latches (r_, c1_), over each word, PRBS7 | 0.702 / 0.036 | 0.728 / 0.005 | 0.689 / 0.056 | 0.729 / 0.005 |
| flip-flops' C2MOS nodes, over each half period, PRBS7 | 0.719 / 0.024 | 0.719 / 0.024 | 0.718 / 0.024 | 0.718 / 0.024 |
| captures, worst-case pattern, nominal devices | not run | not run | 0.658 / 0.091 | not run |
| captures, worst-case pattern, a 4-sigma device | 0.483 / 0.453 (a bit unresolved) | 0.708 / 0.015 | 0.301 / 0.722 (bits read wrong) | 0.691 / 0.055 |

## Margins with the wire loads doubled

On ASAP7 no analog block is drawn, so a layout's effect is estimated by doubling the wire load
that every local net of every block carries, from the specification's 0.15 fF to 0.3 fF (the
parameter cwire), and rerunning every transistor bench and the model fitted to them at tt, ss
and ff (`make wires2x`, which CI does not run; then `make margins`). The table gives each row's
figure at 1x, from the signoff run of the results table, and at 2x, from that run; the margin is
a share of the limit (for a limit of 0, in the row's unit), and the move is 2x less 1x.

<!-- wires2x:begin -->
1x: From `signoff run signoff/skacq.toml` (signoff 1.4), finished 2026-12-20 10:57 UTC, on commit `6ead29d81bff`; its last line: **SIGNOFF OPEN**.

2x: `signoff sim signoff/skacq.toml lane ring sampler model --at cwire=0.3e-15 -j 8` (make wires2x), started 2026-12-20 11:03 UTC on commit `6ead29d81bff`
Finished 2026-12-20 11:55 UTC; signoff sim exited 1.

| row | corner | limit | 1x (0.15 fF) | 2x (0.3 fF) | margin 1x | margin 2x | move |
|---|---|---|---|---|---|---|---|
| prbs_typical | tt | at most 0 | 0 | 0 | +0 | +0 | +0; margin +0 |
| prbs_typical_bits | tt | at least 254 bits | 288 bits | 288 bits | +13.4 % | +13.4 % | +0 bits; margin +0.0 % |
| prbs_corners | tt | at most 0 | 0 | 0 | +0 | +0 | +0; margin +0 |
| prbs_corners | ss | at most 0 | 0 | 0 | +0 | +0 | +0; margin +0 |
| prbs_corners | ff | at most 0 | 0 | 0 | +0 | +0 | +0; margin +0 |
| prbs_corners_bits | tt | at least 254 bits | 288 bits | 288 bits | +13.4 % | +13.4 % | +0 bits; margin +0.0 % |
| prbs_corners_bits | ss | at least 254 bits | 288 bits | 288 bits | +13.4 % | +13.4 % | +0 bits; margin +0.0 % |
| prbs_corners_bits | ff | at least 254 bits | 288 bits | 288 bits | +13.4 % | +13.4 % | +0 bits; margin +0.0 % |
| eye_height | ss | at least 140 mVppd | 314.6 mVppd | 304.6 mVppd | +124.7 % | +117.6 % | -10 mVppd; margin -7.1 % |
| eye_width | ss | at least 0.55 UI | 0.89 UI | 0.896 UI | +61.8 % | +62.9 % | +0.006 UI; margin +1.1 % |
| eye_height_corners | tt | at least 140 mVppd | 238.9 mVppd | 230.8 mVppd | +70.6 % | +64.9 % | -8.1 mVppd; margin -5.8 % |
| eye_height_corners | ss | at least 140 mVppd | 314.6 mVppd | 304.6 mVppd | +124.7 % | +117.6 % | -10 mVppd; margin -7.1 % |
| eye_height_corners | ff | at least 140 mVppd | 183.2 mVppd | 181.5 mVppd | +30.9 % | +29.6 % | -1.7 mVppd; margin -1.2 % |
| eye_width_corners | tt | at least 0.55 UI | 0.912 UI | 0.912 UI | +65.8 % | +65.8 % | +0 UI; margin +0.0 % |
| eye_width_corners | ss | at least 0.55 UI | 0.89 UI | 0.896 UI | +61.8 % | +62.9 % | +0.006 UI; margin +1.1 % |
| eye_width_corners | ff | at least 0.55 UI | 0.904 UI | 0.904 UI | +64.4 % | +64.4 % | +0 UI; margin +0.0 % |
| latency | tt | at most 48 UI | 32.03 UI | 31.98 UI | +33.3 % | +33.4 % | -0.05 UI; margin +0.1 % |
| latency | ss | at most 48 UI | 32.15 UI | 32.12 UI | +33.0 % | +33.1 % | -0.03 UI; margin +0.1 % |
| latency | ff | at most 48 UI | 32.09 UI | 31.99 UI | +33.1 % | +33.4 % | -0.1 UI; margin +0.2 % |
| energy | tt | at most 1.5 pJ/bit | 0.133 pJ/bit | 0.138 pJ/bit | +91.1 % | +90.8 % | +0.005 pJ/bit; margin -0.3 % |
| agree_height | tt | at most 20 % | 0.52 % | 4.47 % | +97.4 % | +77.7 % | +3.95 %; margin -19.7 % |
| agree_height | ss | at most 20 % | 0.36 % | 4.03 % | +98.2 % | +79.8 % | +3.67 %; margin -18.4 % |
| agree_height | ff | at most 20 % | 2.98 % | 0.13 % | +85.1 % | +99.4 % | -2.85 %; margin +14.3 % |
| agree_width | tt | at most 20 % | 0.42 % | 0.21 % | +97.9 % | +98.9 % | -0.21 %; margin +1.1 % |
| agree_width | ss | at most 20 % | 3.35 % | 2.71 % | +83.2 % | +86.4 % | -0.64 %; margin +3.2 % |
| agree_width | ff | at most 20 % | 1.49 % | 1.25 % | +92.6 % | +93.8 % | -0.24 %; margin +1.2 % |
| ring_low | tt | at most 3.5 GHz | 1.56 GHz | 1.543 GHz | +55.4 % | +55.9 % | -0.0164 GHz; margin +0.5 % |
| ring_low | ss | at most 3.5 GHz | 1.686 GHz | 1.651 GHz | +51.8 % | +52.8 % | -0.0357 GHz; margin +1.0 % |
| ring_low | ff | at most 3.5 GHz | 1.479 GHz | 1.474 GHz | +57.7 % | +57.9 % | -0.005 GHz; margin +0.1 % |
| ring_high | tt | at least 4.5 GHz | 5.141 GHz | 4.975 GHz | +14.2 % | +10.6 % | -0.1658 GHz; margin -3.7 % |
| ring_high | ss | at least 4.5 GHz | 4.888 GHz | 4.687 GHz | +8.6 % | +4.2 % | -0.2012 GHz; margin -4.5 % |
| ring_high | ff | at least 4.5 GHz | 5.409 GHz | 5.279 GHz | +20.2 % | +17.3 % | -0.1307 GHz; margin -2.9 % |
| ring_overlap | tt | at least 10 % | 39.43 % | 40.68 % | +294.3 % | +306.8 % | +1.243 %; margin +12.4 % |
| ring_overlap | ss | at least 10 % | 43.98 % | 45.64 % | +339.8 % | +356.4 % | +1.653 %; margin +16.5 % |
| ring_overlap | ff | at least 10 % | 31.09 % | 31.49 % | +210.9 % | +214.9 % | +0.4013 %; margin +4.0 % |
| ring_low_third_band | tt | at most 1.75 GHz | 1.56 GHz | 1.543 GHz | +10.9 % | +11.8 % | -0.0164 GHz; margin +0.9 % |
| ring_low_third_band | ss | at most 1.75 GHz | 1.686 GHz | 1.651 GHz | +3.6 % | +5.7 % | -0.0357 GHz; margin +2.0 % |
| ring_low_third_band | ff | at most 1.75 GHz | 1.479 GHz | 1.474 GHz | +15.5 % | +15.8 % | -0.005 GHz; margin +0.3 % |
| ring_low_spread | ss | at most 3.5 GHz | 1.617 GHz | 1.607 GHz | +53.8 % | +54.1 % | -0.0102 GHz; margin +0.3 % |
| ring_overlap_spread_ss | ss | at least 10 % | 39.9 % | 41.1 % | +299.0 % | +311.0 % | +1.2 %; margin +12.0 % |
| ring_high_spread | ff | at least 4.5 GHz | 5.268 GHz | 5.099 GHz | +17.1 % | +13.3 % | -0.1689 GHz; margin -3.8 % |
| ring_overlap_spread_ff | ff | at least 10 % | 30.29 % | 31.74 % | +202.9 % | +217.4 % | +1.445 %; margin +14.5 % |
| ring_high_wires2x | tt | at least 4.5 GHz | 4.975 GHz | 4.975 GHz | +10.6 % | +10.6 % | +0 GHz; margin +0.0 % |
| ring_high_wires2x | ss | at least 4.5 GHz | 4.687 GHz | 4.687 GHz | +4.2 % | +4.2 % | +0 GHz; margin +0.0 % |
| ring_high_wires2x | ff | at least 4.5 GHz | 5.279 GHz | 5.279 GHz | +17.3 % | +17.3 % | +0 GHz; margin +0.0 % |
| ring_overlap_wires2x | tt | at least 10 % | 40.68 % | 40.68 % | +306.8 % | +306.8 % | +0 %; margin +0.0 % |
| ring_overlap_wires2x | ss | at least 10 % | 45.64 % | 45.64 % | +356.4 % | +356.4 % | +0 %; margin +0.0 % |
| ring_overlap_wires2x | ff | at least 10 % | 31.49 % | 31.49 % | +214.9 % | +214.9 % | +0 %; margin +0.0 % |
| sampler_offset | tt | at most 12 mV | 6.083 mV | 6.064 mV | +49.3 % | +49.5 % | -0.0191 mV; margin +0.2 % |
| sampler_offset | ss | at most 12 mV | 5.851 mV | 5.843 mV | +51.2 % | +51.3 % | -0.0087 mV; margin +0.1 % |
| sampler_offset | ff | at most 12 mV | 6.598 mV | 6.558 mV | +45.0 % | +45.3 % | -0.0398 mV; margin +0.3 % |
| sampler_seeds | tt | at least 50 | 50 | 50 | +0.0 % | +0.0 % | +0; margin +0.0 % |
| sampler_seeds | ss | at least 50 | 50 | 50 | +0.0 % | +0.0 % | +0; margin +0.0 % |
| sampler_seeds | ff | at least 50 | 50 | 50 | +0.0 % | +0.0 % | +0; margin +0.0 % |
| lock_time | tt | at most 4 us | 2.845 us | 2.779 us | +28.9 % | +30.5 % | -0.066 us; margin +1.7 % |
| lock_time | ss | at most 4 us | 2.323 us | 5.626 us | +41.9 % | -40.7 % (missed) | +3.303 us; margin -82.6 % |
| lock_time | ff | at most 4 us | 2.776 us | 2.671 us | +30.6 % | +33.2 % | -0.105 us; margin +2.6 % |
| lock_time_stretch (stretch) | tt | at most 2 us | 2.845 us | 2.779 us | -42.3 % | -38.9 % (missed) | -0.066 us; margin +3.3 % |
| lock_time_stretch (stretch) | ss | at most 2 us | 2.323 us | 5.626 us | -16.1 % | -181.3 % (missed) | +3.303 us; margin -165.2 % |
| lock_time_stretch (stretch) | ff | at most 2 us | 2.776 us | 2.671 us | -38.8 % | -33.5 % (missed) | -0.105 us; margin +5.2 % |
| lock_starts | tt | at least 20 | 30 | 30 | +50.0 % | +50.0 % | +0; margin +0.0 % |
| lock_starts | ss | at least 20 | 30 | 30 | +50.0 % | +50.0 % | +0; margin +0.0 % |
| lock_starts | ff | at least 20 | 30 | 30 | +50.0 % | +50.0 % | +0; margin +0.0 % |
| false_locks | tt | at most 0 | 0 | 0 | +0 | +0 | +0; margin +0 |
| false_locks | ss | at most 0 | 0 | 0 | +0 | +0 | +0; margin +0 |
| false_locks | ff | at most 0 | 0 | 0 | +0 | +0 | +0; margin +0 |
| unlocked_starts | tt | at most 0 | 0 | 0 | +0 | +0 | +0; margin +0 |
| unlocked_starts | ss | at most 0 | 0 | 0 | +0 | +0 | +0; margin +0 |
| unlocked_starts | ff | at most 0 | 0 | 0 | +0 | +0 | +0; margin +0 |
| jtol_5mhz | tt | at least 0.3 UIpp | 2 UIpp | 2 UIpp | +566.7 % | +566.7 % | +0 UIpp; margin +0.0 % |
| jtol_5mhz | ss | at least 0.3 UIpp | 2 UIpp | 1.5 UIpp | +566.7 % | +400.0 % | -0.5 UIpp; margin -166.7 % |
| jtol_5mhz | ff | at least 0.3 UIpp | 2 UIpp | 2 UIpp | +566.7 % | +566.7 % | +0 UIpp; margin +0.0 % |

Margins as a share of the limit (a limit of 0: in the row's unit); negative is a miss; the move is the 2x figure less the 1x figure, and the margin's change. Figures from ngspice on the cells' transistor netlists (schematic, pre-layout) and from the link model fitted to block simulations at the same wire load (model rows).
<!-- wires2x:end -->

The 2x run (`make wires2x` on a clean clone of 6ead29d, the commit of the results table) ran
in 52 minutes, its first 35 beside the lane benches at ff 0 C and ss 100 C (nice 5), then alone; every bench gave its figures (schematic, with the wire
loads doubled; each from its own log):
- every lane row holds at every corner: 0 errors in 288 bits at tt, ss and ff; eye 230.8 / 304.6
  / 181.5 mVppd (238.9 / 314.6 / 183.2 at 1x) and 0.912 / 0.896 / 0.904 UI; the logic trained to
  band 2 codes 119 / 139 / 86 (104 / 117 / 76 at 1x) in 1.381 / 1.765 / 1.181 us on the model;
  0.138 / 0.118 / 0.171 pJ/bit. The lane at ss, whose training had not locked with the logic
  before the fine sweep's own catch (on 4cbdd1a), carries data;
- every ring row holds at 2x: the top falls 2 to 4 % with the wires, the least margin is
  ring_high at ss, 4.687 GHz, 4.2 % over 4.5 GHz, and band 0's bottom stays under 1.75 GHz;
- sampler_offset 6.06 / 5.84 / 6.56 mV at tt / ss / ff (6.08 / 5.85 / 6.60 at 1x), 50 seeds;
- the model: lock_time 2.779 / 5.626 / 2.671 us at tt / ss / ff, every start locked at every
  corner, no false lock, jitter tolerance 2.0 / 1.5 / 2.0 UIpp. At ss the worst start
  (warm_b1_c0_-300ppm) misses the 4 us row, with 6 of 30 starts over 4 us: the detector's dead
  zone there is 12.63 % (7.34 % at 1x), the hand-over lands 16 to 20 % slow, and the coarse sweep
  catches by chance on its way up (doc/notes/logic-fine-catch.md; signoff/pending:
  wires2x-ss-training). signoff sim exited 1 for that row and the stretch row alone. With the
  logic of ed7ea21 the model at ss with doubled wires met it: 3.972 us, every start locked, no
  false lock, 1.2 UIpp (the model bench at that point alone, in the model section above; the
  table above is still the run on 6ead29d, and make wires2x was not rerun).

![Each row's margin at 1x and 2x wire load, worst corner, as a share of its limit (make margins)](plots/margins.png)

## Planted faults

Four slips that a designer could make are planted by `signoff run` (its faults check), each a
patch under tests/faults/ applied to a copy of the project; each must turn a row that passes into
a fail. In the signoff run of the results table (`.ci/run` on a clean clone of commit f2e9e48;
faults check 4 of 4 caught, 915 s; the same on fbbbcf9, 866 s):

| fault | the slip | row it must fail | result |
|---|---|---|---|
| logic_vote_sign | the phase loop's summed votes with the wrong sign (rtl/cdr_ctrl.sv) | logic_failures (logic bench) | caught: 13 failures |
| bias_dac_mirror | bias_gen's NMD, the degenerated copy of the reference that makes the DAC's current, drawn with three times its resistor: ib_dac about 0.40 of nominal, and no band and code reaches 4 GHz | unlocked_starts (model) | caught at tt, ss and ff: unlocked_starts 30 of 30 at each |
| sampler_pair_side | one side of the sampler's input pair (N2) left at 12 fins when the pair went to 32 | sampler_offset (sampler bench) | caught: offset_sigma_mv 36.8 to 53.6 mV over tt, ss and ff |
| flow_hold_repair | the flow's hold repair dropped to save run time: the repair after the clock tree limited to setup (flow/post_cts.tcl) and the global route's incremental repair skipped (flow/config.mk) | flow_hold_fast (flow bench) | caught: hold slack -0.0836 ns at the fast corner |

The DAC mirror's slip at ff: in the faults check of the signoff run on 4cbdd1a (the slip's
earlier form, NMD at one fin of three) cki at band 0 code 0 toggled irregularly at ff (rising edges
254 to 797 ps apart, their mean 1.956 GHz, against 0.896 GHz at code 100); the ring table did not
rise with the code, the link model refused it, and the bench stopped with no figure, which the
sign-off command counts as not caught. The ring table now keeps every code with whether its clock
is regular (cki's periods within 1 % of each other; the healthy ring reads 0.0027 to 0.0101 % at
ff), and the model's starts that need a code with no regular clock end there, unlocked
(doc/notes/model-bad-circuits.md). With the slip as it is now (NMD's resistor at three times its
value), `signoff sim signoff/skacq.toml model --corner ff -j 1` on a patched copy of 88418eb
(model): band 0 code 0 irregular at ff (periods spread by 160 % of their mean, 1.688 GHz) and at
ff 0 C (91 %), codes 0 to 99 of band 0 taken as codes with no clock, the faulted ring at most
3.545 GHz at ff and 2.810 GHz at ff 0 C, and unlocked_starts 30 of 30 at both (the three warm
starts at band 0 code 0 stop at word 2; no false lock; jitter tolerance 0). The same at tt
(`--corner tt`, the same copy): every code regular, the faulted ring 0.529 to 3.023 GHz at tt,
unlocked_starts 30 of 30 at tt, tt 0 C and tt 100 C.

## What changed from the 180 nm paper, and why

The ported design is Tho, Son and Kang, "A 200Mb/s ~ 3.2Gb/s Referenceless Clock and Data
Recovery Circuit With Bidirectional Frequency Detector" (IEICE Electronics Express, 2017): a
half-rate CDR in 180 nm CMOS with a bidirectional frequency detector, a frequency band selector
for a two-band four-stage ring VCO, a frequency lock detector and two charge pumps into an
off-chip loop filter.

- Rate and supply: 8 Gb/s at 0.7 V in place of 0.2 to 3.2 Gb/s at 1.8 V. The clock is half rate
  (4 GHz), as in the paper. The continuous-rate mode takes any rate from 4 to 8 Gb/s on the same
  slice (the paper's range is wide too, 16:1 over its two bands; this one is 2:1 over three): the
  ring's third band reaches 1.75 GHz at tt, ss and ff (4 Gb/s at half rate with 12.5 % to spare),
  the logic trains at any rate, and the lane runs on transistors at 4 Gb/s (the section on the
  lane at other rates); what changed in each block for the mode is in that section.
- Junction areas: the paper's circuits are silicon; this kit's models give a transistor no
  junction capacitance unless its areas and perimeters are given, and the kit gives none. Every
  transistor here carries them from one per-fin rule (spice/junction.spice: the fin 6.5 nm wide,
  34 nm of diffusion each side of a 20 nm gate at a 54 nm pitch, every diffusion unshared: 2.21e-16
  m2 and 81 nm a fin a terminal, 0.0406 fF a fin at zero bias; bench junction_cap,
  tests/test_junction.py). The cells were re-sized for it: the ctle's RS and CS, fd_faster's window
  end, fd_slower's start side and both halves' clears, fd_sw's capture (a handshake), the
  deserialiser's stream buffers and the ring (three bands).
- Loop filter and charge pumps: the paper's two charge pumps and off-chip 1.5 nF filter become a
  second-order digital loop on the 500 MHz word clock (cdr_ctrl) driving an 8-bit current DAC
  (idac) in place of a control voltage, with fractional bits and a sigma-delta on the LSB. A 7 nm
  chip has no room for nanofarads, and the digital loop's gains are exact at every corner. The
  phase loop's gains were halved for the three-band ring, whose code step (about 0.2 % of the
  clock near 4 GHz) is about twice the two-band ring's: K_P is now 1 LSB.
- Frequency detector, faster half (section 2.1, Fig. 3): the paper's edge-clocked D-FFs with
  D = VDD are built as their function with static set/reset latches, because PRBS7's runs of up
  to 875 ps would have to be held on leaky dynamic nodes; '010' and '101' share the last stage;
  the UP pulse is held until the next pulse of its clock (106 to 163 ps at tt) so that a reader
  on a 2 ns word clock can catch it. The window is set against the channel's data: at 8 Gb/s
  narrower than the narrowest lone bit at lock at every corner and pairing (109.9 to 115.9 ps at
  4 GHz against 119.4 to 121.6 ps), so no up comes at lock there (at 4 Gb/s not: the window grows
  with the period, the lone bit falls 13 to 19 ps short of the UI; signoff/pending fd-faster-4g);
  the price is a dead zone of 4.6 to 7.6 % (near 14 % at ss
  with the wires doubled, no finished run on this cell) that the logic's sweep acquires. The paper's window
  is the whole half period; at 8 Gb/s after 14 dB of channel a lone bit as this half takes it is
  3.4 to 5.6 ps narrower than a bit, and that window would flag at lock.
- Frequency detector, slower half (Fig. 4): the same latch style, for the same reason (a '1' can
  last 7 bits). DN is cleared by the next pulse of the clock, not by the data's fall (the paper's
  DN would last 0 to 14 ps here); the start side of the enclosed pulse sees the clock through a
  slower inverter pair with 2.4 fF, so that the enclosure needs only 5.0 to 5.8 ps of lead
  (skacq.fdmeas.windows on 4e9f95e).
- SW latch (Fig. 2): kept as the paper has it (set by UP, cleared while EN is low, masks DN once
  set); its outputs become flags for clk_word in place of pulses into a charge pump, each pulse
  read in exactly one word through a request/acknowledge handshake (a latch that had to decide
  the word within the pulse lost pulses once the junctions slowed it). One flag a word loses the
  pulse count and width on which the paper's acquisition analysis (section 2.4) rests.
- Band selector and lock detector (sections 2.2 and 2.3): logic on clk_word. The paper's test of
  the upper band's bottom (kept on UP, else the lower band) is made on each of three bands from
  the top down (band 2 code 0 first), with moves to the next band when the code saturates; the
  lock counter is reset by any flag, as in the paper, and counts 32 words. Added for the digital
  loop and the dead zone: the sweep and its catch, the lock check, the lost-lock watch and
  calibration failure.
- VCO (section 2.2, Fig. 7): the same delay cell (NMOS pair, PMOS loads biased by a replica),
  with three bands from two bits that switch MOS load capacitance (the paper's one bit, two
  bands). The tail current is a Vds-matched copy of the external reference through mirrors at
  matched drain voltages, with no on-die resistor in its path: an earlier |Vgs|/R current moved
  the ring with the on-die resistors' spread by more than a band could hold. The four phases go
  to four clock buffers that make rail-to-rail clocks for the StrongARM samplers and the CMOS
  logic, which the paper's CML-level clocks could drive directly at 1.8 V.
- Front end: the paper takes data at the chip's input; this slice has a 50 ohm termination and a
  CTLE against the host channel's 14 dB at 4 GHz, and StrongARM samplers in place of the paper's
  flip-flops, since at 0.7 V and 8 Gb/s a latch must regenerate from tens of millivolts.
- Deserialiser: 1:16 of the data and of the votes for the 500 MHz logic; the paper has none.

## Supply sensitivity, the CTLE bias on a code step, and the current by block

Three measurements on transistors (schematic, pre-layout, junction areas on every device) that no
row of the specification holds, made by commands outside CI, each run recorded in its folder's
run.txt with the commit it ran on. They read the cells by their ports only, so that they run
unchanged on a redrawn cell: rerun them after a cell changes.

### The clock path's supply sensitivity

`make supply CORNER=C` (`python3 -m skacq.supply`, record build/supply/run.txt): the ring bench's
clock path (the bench reference, 20 uA with 1 Mohm, into bias_gen; idac; the ring; four clk_buf
with the slice's clock loads) with bias_gen (and the reference), idac (and its code levels), the
ring (and its band levels) and clk_buf each on a supply of its own, at vdd and at vdd +/- 1 %; cki's
frequency as the ring bench measures it. ppm/mV is (f(+1 %) - f(-1 %)) / f / 2 % of vdd for all
supplies together (the slice's one vdd), and one-sided (+1 %) for the splits. One LSB is the
local DAC gain ((f(code + 8) - f(code - 8)) / 16 / f). At tt on 9963670 (818 CPU s):

| band, code | f, GHz | all supplies, ppm/mV | through ib_dac (bias_gen's supply alone) | idac, ring and clk_buf together | one LSB, ppm | mV of supply for one LSB |
|---|---|---|---|---|---|---|
| 0, 128 | 1.99211 | -3.8 | +73.2 | -72.2 | 2211 | none (no first-order sensitivity) |
| 1, 128 | 2.98496 | +147.5 | +67.3 | +82.0 | 2034 | 13.8 |
| 2, 128 | 4.19905 | +295.8 | +63.3 | +231.8 | 1919 | 6.5 |
| 2, 104 (the lane's code at tt) | 4.00195 | +291.6 | +64.4 | +227.4 | 2092 | 7.2 |

At ss (0.665 V, 1 % = 6.65 mV) on 2ea4407 (834 CPU s) and ff (0.735 V, 7.35 mV) on bd0a0ee (763 CPU s;
skacq.supply the same as on 9963670), at the same codes (the lanes' codes there are 125 and 66):

| band, code | f, GHz, ss / ff | all supplies, ppm/mV | through ib_dac | idac, ring and clk_buf together | one LSB, ppm | mV of supply for one LSB |
|---|---|---|---|---|---|---|
| 0, 128 | 2.07218 / 1.95499 | +112.2 / -54.7 | +55.9 / +84.2 | +52.1 / -132.6 | 2030 / 2295 | 18.1 / 42.0 (falling with vdd) |
| 1, 128 | 2.97792 / 3.07681 | +292.6 / +67.4 | +52.7 / +73.9 | +231.8 / -2.7 | 1915 / 2013 | 6.5 / 29.8 |
| 2, 128 | 4.02047 / 4.54511 | +475.0 / +215.0 | +49.8 / +66.7 | +412.6 / +149.8 | 1812 / 1818 | 3.8 / 8.5 |
| 2, 104 | 3.84081 / 4.34302 | +431.5 / +216.2 | +51.3 / +67.1 | +370.8 / +150.8 | 2001 / 1978 | 4.6 / 9.1 |

The slow corner is the most sensitive: 475 ppm/mV at band 2 code 128 (3 LSB from the lane's 125 at ss),
3.8 mV of supply for one LSB; ff the least, 215 ppm/mV and 8.5 mV. At each corner 50 to 84 ppm/mV
come through ib_dac; the rest moves with the corner. The review's split (bias_gen and idac against the
ring) reads -1173 to -1528 and +1309 to +2159 ppm/mV at ss and ff, with cross terms of +164 to +277.

At the lane's point the ring moves 292 ppm a mV of supply: 7.2 mV move it one DAC LSB, and the
specification's supply tolerance (5 % either way, 35 mV) about 1 % by the linear figure (not run
at +/- 5 %; the model bench's ring table is at the corner's vdd alone, and no bench here has run
the loops with the supply moving: a slow supply step is a frequency error like a code error, and a
ripple is a phase error). The split by
supply is as the slice has it only when idac and the ring share a supply: idac makes vbp, the ring
loads' gate bias, under its own supply, so a step between the two moves every load's Vsg by the
step (with bias_gen and idac 1 % up and the ring fixed, -1202 ppm/mV at band 2 code 104; the
reverse +1863; their sum misses the whole by +369 ppm/mV; the bench prints these too:
doc/notes/clock-supply.md). Through bias_gen's DAC reference (ib_dac, +0.076 % for +7 mV) comes
about a fifth of it at band 2, the rest from idac's array and the ring with vbp tracking.

On the DAC at a third of its current (`make supply CORNER=tt ARGS="--points 0:128,1:128,2:128,2:111"`
on ec01631, the final sign-off run's cells but for fd_faster, which this deck does not hold; 4.0 GHz now falls near band 2 code
111 at tt; transistors, schematic), the figures above hold within the bench's resolution:

| band, code | f, GHz | all supplies, ppm/mV | through ib_dac | idac, ring and clk_buf together | one LSB, ppm | mV of supply for one LSB |
|---|---|---|---|---|---|---|
| 0, 128 | 1.97284 | -9.1 | +75.0 | -79.1 | 2497 | none (no first-order sensitivity) |
| 1, 128 | 2.95841 | +143.2 | +68.3 | +76.8 | 2294 | 16.0 |
| 2, 128 | 4.16382 | +291.2 | +64.1 | +226.6 | 2163 | 7.4 |
| 2, 111 (near the lane's code at tt) | 4.00849 | +288.0 | +64.7 | +223.3 | 2311 | 8.0 |

The DAC's current does not set the supply sensitivity: the array's and the ring's Vsg and swing
do, and those kept their levels. ss and ff were not rerun on the redrawn DAC (their table above is
the earlier DAC's).

### The CTLE's bias on a code step

`make kick CORNER=C` (`python3 -m skacq.kick`, record build/kick/run.txt): bias_gen from the bench
reference, its ib_ctle through a 0 V ammeter into the CTLE's input diode (the CTLE's inputs at
rx_term's common mode, the pads open) and its ib_lim into din_buf's; idac on ib_dac with the
oscillating ring (band 2) and its four clk_buf on vbn and vbp; one supply. Each code bit is a bench
source behind 1 kohm (as the lane's controls) with a 20 ps linear edge, stepped at 3 ns. The peak
is the signed deviation of largest magnitude from the settled value after the step (the mean of
the run's last 1 ns); recovered is the last instant more than 0.2 % off it; the shift is the
settled value after the step against before it. The dither steps the code 127 -> 128 -> 127 ...
every 2 ns (a word: the sigma-delta's fastest) for 8 words, its figures over the last 4 against
the static value before it. At tt on 9963670 (294 CPU s), ss on d3ee450 (281 CPU s) and ff on
2ce3a98 (308 CPU s; skacq.kick the same on the three); before the steps ib_ctle is 40.700 / 38.176
/ 44.923 uA and v(iref) 333.36 / 380.97 / 251.75 mV at tt / ss / ff, and their ripple from the
ring under 3e-6 %:

| step | ib_ctle peak, tt / ss / ff | v(iref) peak, mV | back within 0.2 %, ns | settled shift, % |
|---|---|---|---|---|
| 0 -> 255 | +1.21 % / +2.30 % / +0.81 % | +2.35 / +4.63 / +1.75 | 1.28 / 1.85 / 1.16 | -0.0014 / -0.0179 / +0.0001 |
| 255 -> 0 | -0.50 % / -0.69 % / -0.48 % | -1.05 / -1.52 / -1.06 | 0.35 / 0.85 / 0.39 | +0.0038 / +0.0326 / +0.0003 |
| 127 -> 128 | +0.32 % / +0.65 % / +0.24 % | +0.65 / +1.41 / +0.50 | 0.52 / 0.60 / 0.55 | -0.0016 / -0.0115 / -0.0001 |
| 128 -> 127 | +0.69 % / +1.22 % / +0.44 % | +1.34 / +2.60 / +0.86 | 1.04 / 1.42 / 1.01 | +0.0034 / +0.0193 / +0.0006 |
| 127 <-> 128 every 2 ns (the dither's last 4 words) | +0.68 % / +1.23 % / +0.43 % | +1.33 / +2.62 / +0.85 | (a kick each word) | mean -0.0004 / -0.0035 / -0.0000 |

By its signs the kick follows the code lines' edges, not the DAC's current: the settled ib_ctle
moves by under 0.04 % between codes, and a step whose bits mostly rise kicks it up (0 -> 255,
128 -> 127: seven bits rise), one whose bits mostly fall kicks it down (255 -> 0). With the code
moving every word (127 <-> 128) the CTLE's bias takes a kick of up to 0.68 / 1.23 / 0.43 % each
word (the 128 -> 127 step's, which is back within 0.2 % by 1.42 ns at ss), and its mean stays within 0.004 % of the static
value. The slow corner is the worst: 2.30 % and 4.63 mV from 0 to 255, back within 0.2 % by 1.85
ns, and 1.22 % from 128 to 127, the design review's figures (2.3 %, 4.6 mV, 1.9 ns; 1.2 %). What a kick of 0.4 to 1.2 % a word in the CTLE's tails does to the
eye was not run: the lane runs static codes.

On the DAC at a third of its current (`make kick CORNER=C` on ec01631 at tt, ss and ff, the final cells but for fd_faster, which the deck
does not hold; 309 CPU s at
tt; transistors, schematic) the kick is a fifth to a tenth of the above: bias_gen's DAC reference
is 19.5 in place of 25 times the reference, and idac's gate line and switches carry a quarter of
their earlier current and charge:

| step | ib_ctle peak, tt / ss / ff | v(iref) peak, mV | back within 0.2 %, ns | settled shift, % |
|---|---|---|---|---|
| 0 -> 255 | +0.146 % / +0.309 % / +0.128 % | +0.65 / +1.24 / +0.58 | never out / 0.92 / never out | -0.0040 / -0.0335 / -0.0014 |
| 255 -> 0 | -0.130 % / -0.288 % / -0.120 % | -0.56 / -1.10 / -0.54 | never out / 0.95 / never out | +0.0047 / +0.0358 / +0.0016 |
| 127 -> 128 | -0.024 % / +0.042 % / -0.027 % | -0.15 / -0.20 / -0.17 | never out | -0.0021 / -0.0067 / -0.0011 |
| 128 -> 127 | +0.040 % / +0.061 % / +0.037 % | +0.23 / +0.36 / +0.21 | never out | +0.0023 / +0.0071 / +0.0013 |
| 127 <-> 128 every 2 ns (the dither's last 4 words) | +0.045 % / +0.084 % / +0.038 % | +0.22 / +0.39 / +0.21 | (a kick each word) | mean -0.0001 / -0.0009 / -0.0000 |

("never out": the bench's recovery time is 0, ib_ctle never left 0.2 % of its settled value.)

### The slice's current by block

`make current-by-block CORNER=C` (`python3 -m skacq.blockcurrent`, record
build/current-by-block/run.txt): the lane bench's own start and deck (skacq.lane.start_state and
lane_deck: the transmitter sending PRBS7 through the channel to the pads, the whole rx_slice at the
lane's band and code, one vdd, the bench reference), with each block instance's vdd pin through a
0 V source of its own (a probe; the slice's wiring otherwise as drawn), averaged over whole words
of clk_word from its first rising edge after 6 ns (a run of 12.5 ns since be4592d, 11.5 before); the blocks and the reference add up to the
deck's whole vdd current within 1e-3 or the bench fails. At tt (band 2 code 104) on d3ee450 (396
CPU s), ss (band 2 code 125) on 2ce3a98 (353 CPU s) and ff (band 2 code 66) on 2ea4407 (380 CPU s;
skacq.blockcurrent the same on the three), the lane's points; energy = current x the corner's vdd
over the rate:

| block | tt, mA | share at tt | ss, mA | ff, mA | pJ/bit at 8 Gb/s, tt | pJ/bit at 4 Gb/s, estimated, tt / ss / ff |
|---|---|---|---|---|---|---|
| DAC (idac; the DAC's reference, which bias_gen sinks, comes out of idac's supply) | 4.0177 | 73.9 % | 3.9229 | 4.2327 | 0.3515 | 0.7031 / 0.6522 / 0.7778 |
| ring (four ring_stage) | 0.2466 | 4.5 % | 0.2461 | 0.2450 | 0.0216 | 0.0431 / 0.0409 / 0.0450 |
| clock buffers (four clk_buf) | 0.1790 | 3.3 % | 0.1331 | 0.2996 | 0.0157 | 0.0313 / 0.0221 / 0.0550 |
| front end (rx_term, ctle, din_buf, bias_gen) | 0.7630 | 14.0 % | 0.6632 | 0.8957 | 0.0668 | 0.1335 / 0.1103 / 0.1646 |
| samplers (four) | 0.1243 | 2.3 % | 0.1122 | 0.1433 | 0.0109 | 0.0218 / 0.0187 / 0.0263 |
| bbpd | 0.0204 | 0.4 % | 0.0172 | 0.0243 | 0.0018 | 0.0036 / 0.0029 / 0.0045 |
| fd_faster | 0.0132 | 0.2 % | 0.0129 | 0.0142 | 0.0012 | 0.0023 / 0.0021 / 0.0026 |
| fd_slower | 0.0254 | 0.5 % | 0.0253 | 0.0263 | 0.0022 | 0.0044 / 0.0042 / 0.0048 |
| fd_sw | 0.0026 | 0.05 % | 0.0022 | 0.0034 | 0.0002 | 0.0004 / 0.0004 / 0.0006 |
| deser | 0.0242 | 0.4 % | 0.0221 | 0.0289 | 0.0021 | 0.0042 / 0.0037 / 0.0053 |
| bench reference (20 uA and its 1 Mohm) | 0.0204 | 0.4 % | 0.0203 | 0.0205 | 0.0018 | 0.0036 / 0.0034 / 0.0038 |
| total (the deck's vdd) | 5.4367 | 100.0 % | 5.1775 | 5.9340 | 0.4757 | 0.9514 / 0.8608 / 1.0904 |

The split adds up to the total to 2e-11 at each corner; the totals, 0.4757 / 0.4304 / 0.5452 pJ/bit
at 8 Gb/s, are the lane's energy row's (0.475 / 0.431 / 0.545 pJ/bit on f2e9e48, over its own
compared words). The first run at tt, on 9963670, averaged one word (7.08 to 9.08 ns): 5.4334 mA,
the DAC 4.0177 mA.

The energy at 4 Gb/s is an estimate: this current (at 8 Gb/s, band 2) times vdd over 4 Gb/s,
until the lane runs at 4 Gb/s; at 4 Gb/s the ring runs in another band at half the frequency,
and the clocked blocks' and the clock buffers' currents fall with the rate, so the estimate is an
upper one. The DAC draws three quarters of the slice's current: idac's reference diode and its
array (bias_gen sinks the DAC's reference from idac's supply), against 0.25 mA for the ring's
four stages.

On the DAC at a third of its current (`make current-by-block CORNER=C ARGS="--band 2 --code K"` on
ec01631, K near the code that 4.0 GHz takes in the model bench's ring table there: 111 at tt, 132
at ss; transistors, schematic; 313 CPU s at tt):

| block | tt, mA | share at tt | ss, mA | pJ/bit at 8 Gb/s, tt / ss | pJ/bit at 4 Gb/s, estimated, tt / ss |
|---|---|---|---|---|---|
| DAC (idac, with the DAC's reference) | 1.3116 | 47.7 % | 1.2825 | 0.1148 / 0.1066 | 0.2295 / 0.2132 |
| ring (four ring_stage) | 0.2472 | 9.0 % | 0.2479 | 0.0216 / 0.0206 | 0.0433 / 0.0412 |
| clock buffers (four clk_buf) | 0.1816 | 6.6 % | 0.1356 | 0.0159 / 0.0113 | 0.0318 / 0.0225 |
| front end (rx_term, ctle, din_buf, bias_gen) | 0.7713 | 28.1 % | 0.6921 | 0.0675 / 0.0575 | 0.1350 / 0.1151 |
| samplers (four) | 0.1242 | 4.5 % | 0.1111 | 0.0109 / 0.0092 | 0.0217 / 0.0185 |
| bbpd | 0.0204 | 0.7 % | 0.0195 | 0.0018 / 0.0016 | 0.0036 / 0.0032 |
| fd_faster | 0.0195 | 0.7 % | 0.0181 | 0.0017 / 0.0015 | 0.0034 / 0.0030 |
| fd_slower | 0.0254 | 0.9 % | 0.0255 | 0.0022 / 0.0021 | 0.0044 / 0.0042 |
| fd_sw | 0.0026 | 0.1 % | 0.0022 | 0.0002 / 0.0002 | 0.0004 / 0.0004 |
| deser | 0.0242 | 0.9 % | 0.0223 | 0.0021 / 0.0018 | 0.0042 / 0.0037 |
| bench reference | 0.0204 | 0.7 % | 0.0203 | 0.0018 / 0.0017 | 0.0036 / 0.0034 |
| total | 2.7484 | 100.0 % | 2.5770 | 0.2405 / 0.2142 | 0.4810 / 0.4284 |

The DAC now draws under half of the slice's current (1.31 mA at tt against 4.02 before), and the
slice 2.75 mA against 5.44: 0.240 pJ/bit at 8 Gb/s at tt by this operating point (the lane bench's
own energy, over its compared words, in `.ci/run` on a clean clone of e1e68fa: 0.240 / 0.213 / 0.284
pJ/bit at tt / ss / ff, 0 errors in 288 bits at each, against 0.475 / 0.431 / 0.545 on fbbbcf9; the
specification's 1.5 pJ/bit met, and its stretch of 0.25 pJ/bit at tt met). ec01631 carried a resized fd_faster (slvt latches) that was
taken back after it: it draws 0.0195 mA there against 0.0132 mA for the present cell. The run at ff
there (band 2 code 75) failed: it found its first clk_word edge too late for two whole words in
11.5 ns and printed nan (exit 1); the run is now 12.5 ns long, two words at any phase of the word
clock.

On the present cells (`make current-by-block` on be4592d, at the lane's trained codes of `.ci/run`
on e1e68fa: band 2 code 110 at tt, 72 at ff; 346 CPU s at ff; transistors, schematic):

| block | tt, mA | ff, mA |
|---|---|---|
| DAC (idac, with the DAC's reference) | 1.3112 | 1.3892 |
| ring (four ring_stage) | 0.2463 | 0.2449 |
| clock buffers (four clk_buf) | 0.1789 | 0.2995 |
| front end (rx_term, ctle, din_buf, bias_gen) | 0.7712 | 0.8932 |
| samplers (four) | 0.1240 | 0.1433 |
| bbpd | 0.0204 | 0.0243 |
| fd_faster | 0.0132 | 0.0142 |
| fd_slower | 0.0254 | 0.0263 |
| fd_sw | 0.0026 | 0.0034 |
| deser | 0.0241 | 0.0289 |
| bench reference | 0.0204 | 0.0205 |
| total | 2.7376 | 3.0879 |
| energy at 8 Gb/s / at 4 Gb/s estimated, pJ/bit | 0.2395 / 0.4791 | 0.2837 / 0.5674 |

The totals agree with the lane bench's own energy in that CI run (0.240 and 0.284 pJ/bit).

## Known limitations and open questions

These have no row of the specification and no limit, so they are not on signoff/pending (which
holds figures that miss their limits), but a user of the slice needs them:

- The transistor lane has run at 4, 6 and 8 Gb/s only (4 Gb/s at tt in CI and at ss and ff by
  make lane-rates, 6 Gb/s at tt); 5 and 7 Gb/s rest on the model, and their energy a bit on a line
  through the measured powers. The lane runs open-loop at the trained code at every rate.
- The sampling-phase margin on transistors is measured at 8 Gb/s, tt, only (0.860 UI clean over
  144 bits a point); at 4 Gb/s and at the other corners it is not measured.
- A step of the far end's rate under about 1 % is not seen as a lost lock: the phase loop pulls
  itself in, with up to about 200 words of wrong data while lock stays high. That is from the
  two-band design with the earlier gains (doc/notes/logic-lost-lock.md) and was not rerun on the
  three-band ring with the halved gains; the logic bench's lost_lock case steps the rate by 2 %.
- The vote-reversal watch has a small margin: a held loop turned its votes over 0.22 to 0.35
  times a word on the model, a slipping one 0.45 to 0.7, and the check starts at 0.44 (the
  two-band design; why checks in a held lock had failed was not found:
  doc/notes/logic-lock-check-reversals.md).
- The worst lock time is decided by the sweeps' catches, vote sums against a threshold (the mean
  of the last 8 words at -4 votes a word for the coarse sweep, of the last 32 at -3 for the fine
  one; exact sums since 8053cf5, leaky averages before), which a sweep can pass without a
  catch and which can fire by chance below the data rate, where the votes of a slipping loop lean
  down by 0.5 to 2.4 votes a word: the worst start is always one of those, and the worst lock
  time moved by about a microsecond between neighbouring designs of the logic
  (doc/notes/logic-ff-false-catch.md, doc/notes/logic-fine-catch.md). With doubled wires at ss it
  missed the 4 us row on 6ead29d (5.626 us); on ed7ea21 it meets it by 0.7 % (3.972 us, the
  model bench at ss with cwire 0.3 fF). A catch that reads the votes' run against the sweep, not
  their mean, was not tried.
- The frequency detector's flag rates on transistors are one 16 ns sweep a corner: a few pulses
  an offset, and no up at all below +15 %. That is too few for a rate curve. The model's curve
  stands on the measured windows and din's lone bits, and is checked against the transistors by
  these counts only, in `make fd-rates` and `make model-plots`, not in CI
  (doc/notes/fd-rates-cost.md).
- With the wires doubled the detector's dead zone at ss reaches near 14 % (the detector's table; no finished run on this cell),
  against the 10 % that the band plan takes; band 2's bottom still lies 26.5 / 28.5 / 20.2 % under
  4 GHz there.
- The ring at ss 100 C now reaches 1.5661 GHz (ring_low_third_band_hot, 38889bf; 1.5835 on c4c683a); with the passives
  at 0.85 as well, a point that no row names, band 2's bottom is 3.330 GHz (the ring bench's run at
  ss 100 C with its rows' points, c4c683a; 3.436 GHz on 243f74c), under the 3.45 GHz of the band
  plan. The DAC's steps over seeds
  were run at tt, ss and ff, not at ss 100 C or ff 0 C; ff 0 C's band ends are from 243f74c.
- The DAC drawn for matching costs power and pin load: idac draws 1.26 to 1.37 mA at tt on 38889bf
  (3.84 to 4.23 mA before it, about 0.3 mA before the DAC was drawn for matching), still the
  largest block's current, and code7's input is 81 / 67 / 98 fF at code 255 (tt / ss / ff, bench
  idac_op; 287 / 232 / 351 fF before c4c683a), which cdr_ctrl's code outputs drive through the
  flow's set_load (flow/constraint.sdc). The lane's energy and supply were not run on it.
- din_buf's tails keep 34 mV over their Vdsat at balance at ss 100 C and 9 mV at the least over
  its DC sweep of the slicer input (bench din_buf_op on 4e9f95e): the tails were not re-sized for
  the junction areas, since the lone bits as the detector takes them moved by under a ps. That was
  the first din_buf; the present one's tail keeps 65 mV over its Vdsat at ss 0 C (its header's
  din_buf_op figures).
- The votes' half-period path into the deserialiser is the data path's tightest: 34 ps of setup
  at ss with the wires doubled (datapath_prbs on e2f1323); the doubled wires at tt and ff, and ff
  0 C, were not run (doc/notes/datapath-junctions.md).
- The sampler: each device's share of its offset was not measured again with junction areas,
  the bench clock moves single seeds at ss by up to 1.3 mV against a real clk_buf for a cause not
  found, and no run measures the resolution of small inputs at the ends of the 0.40 to 0.55 V
  common-mode range that it is designed for (doc/notes/frontend-sampler-figures.md).
- The flow's input delays: the words' latest change is taken as 80 ps after clk_word's rise
  (the deserialiser's 34.9 to 67.7 ps over tt, ss and ff with junction areas, and about 12 ps for
  the cross pairings and the doubled wires, which the deserialiser's bench has not run).

## Results

<!-- results:begin -->
From `signoff run signoff/skacq.toml` (signoff 1.4), finished 2026-12-22 15:32 UTC, on commit `4427e21a807f`; its last line: **SIGNOFF OPEN**.

| Row | What | Limit | Value (worst) | Unit | Corner (worst; all run) | Source | Status |
|---|---|---|---|---|---|---|---|
| prbs_typical | PRBS7 bit errors at the word output, transistors, typical corner | at most 0 | 0 |  | tt | transistors | met on the schematic |
| prbs_typical_bits | bits compared with those sent, transistors, typical corner | at least 254 | 288 | bits | tt | transistors | met on the schematic |
| prbs_corners | PRBS7 bit errors at the word output, transistors, every corner | at most 0 | 0 |  | tt; tt, ss, ff | transistors | met on the schematic |
| prbs_corners_bits | bits compared with those sent, transistors, every corner | at least 254 | 288 | bits | tt; tt, ss, ff | transistors | met on the schematic |
| eye_height | slicer-input eye height, transistors | at least 140 | 301 | mVppd | ss | transistors | met on the schematic |
| eye_width | slicer-input eye width, transistors | at least 0.55 | 0.871 | UI | ss | transistors | met on the schematic |
| eye_height_corners | slicer-input eye height, transistors, every corner (the smallest eye need not be at the slow corner) | at least 140 | 176.5 | mVppd | ff; tt, ss, ff | transistors | met on the schematic |
| eye_width_corners | slicer-input eye width, transistors, every corner | at least 0.55 | 0.871 | UI | ss; tt, ss, ff | transistors | met on the schematic |
| latency | pad-to-word latency, transistors | at most 48 | 32.13 | UI | ss; tt, ss, ff | transistors | met on the schematic |
| energy | energy per bit, pad to word, with ring, DAC and clock buffers, transistors | at most 1.5 | 0.244 | pJ/bit | tt | transistors | met on the schematic |
| energy_stretch | energy per bit within 0.25 pJ/bit at the typical corner, transistors (stretch) | at most 0.25 | 0.244 | pJ/bit | tt | transistors | met on the schematic (stretch) |
| agree_height | model against transistors: slicer-input eye height, at the same corner | at most 20 | 1.09 | % | ss; tt, ss, ff | model against transistors | met on the schematic |
| agree_width | model against transistors: slicer-input eye width, at the same corner | at most 20 | 5.96 | % | ss; tt, ss, ff | model against transistors | met on the schematic |
| prbs_4g | PRBS7 bit errors at the word output at 4 Gb/s, transistors | at most 0 | 0 |  | tt | lane4g | met on the schematic |
| prbs_4g_bits | bits compared with those sent at 4 Gb/s, transistors | at least 254 | 320 | bits | tt | lane4g | met on the schematic |
| eye_height_4g | slicer-input eye height at 4 Gb/s, transistors | at least 140 | 230.1 | mVppd | tt | lane4g | met on the schematic |
| eye_width_4g | slicer-input eye width at 4 Gb/s, transistors | at least 0.55 | 0.939 | UI | tt | lane4g | met on the schematic |
| latency_4g | pad-to-word latency at 4 Gb/s, transistors | at most 48 | 31.78 | UI | tt | lane4g | met on the schematic |
| energy_4g | energy per bit at 4 Gb/s, pad to word, with ring, DAC and clock buffers, transistors | at most 1.5 | 0.46 | pJ/bit | tt | lane4g | met on the schematic |
| agree_height_4g | model against transistors at 4 Gb/s: slicer-input eye height | at most 20 | 4.57 | % | tt | model against transistors | met on the schematic |
| agree_width_4g | model against transistors at 4 Gb/s: slicer-input eye width | at most 20 | 1.23 | % | tt | model against transistors | met on the schematic |
| ring_low | ring with its current DAC: lowest frequency of its bands, transistors | at most 3.5 | 1.346 | GHz | ss; tt, ss, ff | transistors | met on the schematic |
| ring_high | ring with its current DAC: highest frequency of its bands, transistors | at least 4.5 | 4.8407 | GHz | ss; tt, ss, ff | transistors | met on the schematic |
| ring_overlap | smallest overlap of two neighbouring bands, as a share of the narrower band's tuning range, transistors | at least 10 | 37.739 | % | ff; tt, ss, ff | transistors | met on the schematic |
| ring_low_third_band | ring with its current DAC: lowest frequency of its bands, reaching 4 Gb/s at half rate with 12.5 % to spare, transistors | at most 1.75 | 1.346 | GHz | ss; tt, ss, ff | transistors | met on the schematic |
| ring_low_third_band_hot | lowest frequency of the bands at ss and 100 C, reaching 4 Gb/s at half rate with 12.5 % to spare, transistors | at most 1.75 | 1.5661 | GHz | ss temp=100 | transistors | met on the schematic |
| ring_low_spread | lowest frequency with the passives against the process (ss, res_scale and cap_scale 0.85), transistors | at most 3.5 | 1.2109 | GHz | ss cap_scale=0.85 res_scale=0.85 | transistors | met on the schematic |
| ring_overlap_spread_ss | smallest band overlap with the passives against the process (ss, 0.85), transistors | at least 10 | 43.19 | % | ss cap_scale=0.85 res_scale=0.85 | transistors | met on the schematic |
| ring_high_spread | highest frequency with the passives against the process (ff, res_scale and cap_scale 1.15), transistors | at least 4.5 | 5.3628 | GHz | ff cap_scale=1.15 res_scale=1.15 | transistors | met on the schematic |
| ring_overlap_spread_ff | smallest band overlap with the passives against the process (ff, 1.15), transistors | at least 10 | 36.188 | % | ff cap_scale=1.15 res_scale=1.15 | transistors | met on the schematic |
| ring_high_wires2x | highest frequency with every wire load doubled (0.3 fF), which stands in for layout, transistors | at least 4.5 | 4.6439 | GHz | ss cwire=3e-16; tt cwire=3e-16, ss cwire=3e-16, ff cwire=3e-16 | transistors | met on the schematic |
| ring_overlap_wires2x | smallest band overlap with every wire load doubled (0.3 fF), transistors | at least 10 | 38.9 | % | ff cwire=3e-16; tt cwire=3e-16, ss cwire=3e-16, ff cwire=3e-16 | transistors | met on the schematic |
| idac_carry_kick | ring DAC: the clock's excess phase after a one-LSB code step across the DAC's largest carry and the two unit carries beside it, in both directions, against an ideal step of the same size, band 2, the largest over those steps, transistors | at most 5 | - | ps | - | transistors | not measured (pending) |
| sampler_offset | StrongARM sampler input offset, untrimmed, sigma over seeded threshold offsets, transistors | at most 12 | 6.6252 | mV | ff; tt, ss, ff | transistors | met on the schematic |
| sampler_seeds | seeds behind sampler_offset | at least 50 | 50 |  | tt; tt, ss, ff | transistors | met on the schematic |
| idac_dnl_min | ring DAC: smallest step from one code to the next less one mean step, over every code and seed (so every step is at least half an LSB), transistors | at least -0.5 | -0.2255 | LSB | ff; tt, ss, ff | mismatch | met on the schematic |
| idac_dnl_max | ring DAC: largest step from one code to the next less one mean step, over every code and seed (no step above two LSB), transistors | at most 1.0 | 0.1894 | LSB | ss; tt, ss, ff | mismatch | met on the schematic |
| idac_seeds | seeds behind idac_dnl_min and idac_dnl_max | at least 50 | 50 |  | tt; tt, ss, ff | mismatch | met on the schematic |
| ring_high_seeds | ring with its DAC: highest frequency of its bands, the lowest over seeded mismatch, transistors | at least 4.5 | 4.5168 | GHz | ss | mismatch | met on the schematic |
| ring_low_third_band_seeds | ring with its DAC: lowest frequency of its bands, the highest over seeded mismatch, transistors | at most 1.75 | 1.4615 | GHz | ss | mismatch | met on the schematic |
| ring_overlap_seeds | smallest overlap of two neighbouring bands over seeded mismatch, transistors | at least 10 | 31.593 | % | ff | mismatch | met on the schematic |
| ring_seeds | seeds behind the ring's seeded rows | at least 10 | 10 |  | ss; ss, ff | mismatch | met on the schematic |
| ring_low_third_band_seeds_hot | ring with its DAC: lowest frequency of its bands at ss and 100 C, the highest over seeded mismatch, transistors | at most 1.75 | 1.6657 | GHz | ss temp=100 | mismatch | met on the schematic |
| bias_ctle_seeds | bias mirror of the CTLE: spread (sigma) of its output current over the DAC's seeds, as a share of the mean, transistors | at most 3 | 1.2757 | % | tt; tt, ss, ff | mismatch | met on the schematic |
| bias_lim_seeds | bias mirror of the limiter: spread (sigma) of its output current over the DAC's seeds, as a share of the mean, transistors | at most 3 | 1.4329 | % | ff; tt, ss, ff | mismatch | met on the schematic |
| ctle_vcm_seeds | CTLE: spread (sigma) of its output common mode over seeds of its own bias mirror and tails and of bias_gen's, transistors | at most 8 | - | mV | - | mismatch | not measured (pending) |
| din_skew_seeds | frequency detector's input buffer: spread (sigma) of the narrowest lone bit as fd_faster takes it (din's rise to dinb's rise) over seeds of din_buf and its bias, on the channel's slicer-input waveform, transistors | at most 3 | 2.5547 | ps | ff; tt, ss, ff | mismatch | met on the schematic |
| channel_loss | channel insertion loss at 4 GHz, 50 ohm ports, with 150 fF of pad and ESD capacitance at each end | 14.0 to 14.5 | 14.244 | dB | tt | RLGC ladder | met |
| lock_time | frequency lock, worst of every starting point, both band edges among them (model) | at most 4 | 3.065 | us | ff; tt, ss, ff | model | met on the schematic |
| lock_time_stretch | frequency lock within 2 us (model, stretch) | at most 2 | 3.065 | us | ff; tt, ss, ff | model | missed on the schematic (stretch) |
| lock_starts | starting points run for lock_time and false_locks (model) | at least 20 | 72 |  | tt; tt, ss, ff | model | met on the schematic |
| false_locks | starting points that end in a false or harmonic lock (model) | at most 0 | 0 |  | tt; tt, ss, ff | model | met on the schematic |
| unlocked_starts | starting points that end the run with no lock at all; lock_time holds only over starts that lock (model) | at most 0 | 0 |  | tt; tt, ss, ff | model | met on the schematic |
| lock_time_ff_cold | frequency lock at ff and 0 C, worst of every starting point (model) | at most 4 | 1.982 | us | ff temp=0 | model | met on the schematic |
| unlocked_starts_ff_cold | starting points with no lock at ff and 0 C (model) | at most 0 | 0 |  | ff temp=0 | model | met on the schematic |
| false_locks_ff_cold | starting points that end in a false or harmonic lock at ff and 0 C (model) | at most 0 | 0 |  | ff temp=0 | model | met on the schematic |
| lock_time_ss_hot | frequency lock at ss and 100 C, worst of every starting point (model) | at most 4 | 2.85 | us | ss temp=100 | model | met on the schematic |
| unlocked_starts_ss_hot | starting points with no lock at ss and 100 C (model) | at most 0 | 0 |  | ss temp=100 | model | met on the schematic |
| false_locks_ss_hot | starting points that end in a false or harmonic lock at ss and 100 C (model) | at most 0 | 0 |  | ss temp=100 | model | met on the schematic |
| fd_dead_zone_rates | frequency detector: the smallest dead zone of its faster half (the narrowest lone bit less the widest window, as a share of the UI) over 4, 6 and 8 Gb/s with the clock at each rate's half, transistors | at least 2 | -1.283 | % | ss; tt, ss, ff | model | missed on the schematic (pending) |
| jtol_5mhz | jitter tolerance at 5 MHz, an estimate at a bit error rate of 1e-12 (model) | at least 0.3 | 1.5 | UIpp | tt; tt, ss, ff | model | met on the schematic |
| jtol_assumed_rj | random jitter that jtol_5mhz assumes (model) | none (printed) | 0.01 | UI rms | tt; tt, ss, ff | model (assumed) | measured on the schematic (stretch) |
| jtol_assumed_noise | input-referred noise that jtol_5mhz assumes, from .noise at the corner (model) | none (printed) | 1.271 | mV rms | tt; tt, ss, ff | model | measured on the schematic (stretch) |
| jtol_assumed_step | proportional-path frequency step that jtol_5mhz assumes (model) | none (printed) | 2338 | ppm | tt; tt, ss, ff | model | measured on the schematic (stretch) |
| cr_rates | data rates of the continuous-rate run, 4.0 to 8.0 Gb/s in steps of 0.5 Gb/s or finer (model) | at least 9 | 9 |  | tt; tt, ss, ff | model | met on the schematic |
| cr_rate_min | lowest data rate of the continuous-rate run (model) | at most 4.0 | 4 | Gb/s | tt; tt, ss, ff | model | met on the schematic |
| cr_rate_max | highest data rate of the continuous-rate run (model) | at least 8.0 | 8 | Gb/s | tt; tt, ss, ff | model | met on the schematic |
| cr_lock_starts | starting points over every rate of the continuous-rate run (model) | at least 45 | 67 |  | tt; tt, ss, ff | model | met on the schematic |
| cr_lock_words | word clocks from the start to lock at any rate from 4 to 8 Gb/s, worst start (2000 words: 4 us at 8 Gb/s, 8 us at 4 Gb/s; model) | at most 2000 | 1254 | words | tt; tt, ss, ff | model | met on the schematic |
| cr_lock_time_stretch | lock within 4 us at every rate from 4 to 8 Gb/s (model, stretch) | at most 4 | 4.401 | us | ss; tt, ss, ff | model | missed on the schematic (stretch) |
| cr_false_locks | starts at any rate that end in a false or harmonic lock (model) | at most 0 | 0 |  | tt; tt, ss, ff | model | met on the schematic |
| cr_unlocked_starts | starts at any rate that end the run with no lock (model) | at most 0 | 0 |  | tt; tt, ss, ff | model | met on the schematic |
| cr_jtol_5mhz_4g | jitter tolerance at 5 MHz at 4 Gb/s, an estimate at 1e-12 with the random jitter, noise and proportional step that jtol_5mhz states (model) | at least 0.3 | 0.7 | UIpp | tt; tt, ss, ff | model | met on the schematic |
| logic_failures | failed cases of the self-checking bench that closes the loops around the model | at most 0 | 0 |  | tt | logic | met on the schematic |
| logic_cases | cases run: lock from each band edge, a rate that calibration can't reach, long runs, tracking, reset | at least 6 | 25 |  | tt | logic | met on the schematic |
| logic_calibration_failure | the cases where calibration can't succeed (a data rate under the lowest band and one over the highest) end with cal_fail raised and lock low | at least 2 | 2 |  | tt | logic | met on the schematic |
| logic_dead_input | cases where the data stop while locked: lock falls, and when the data return the slice trains and locks again | at least 1 | 1 |  | tt | logic | met on the schematic |
| logic_rate_cases | cases that train around the model at different data rates of the continuous-rate mode, 4, 6 and 8 Gb/s among them | at least 3 | 7 |  | tt | logic | met on the schematic |
| logic_rate_step | cases where the data rate steps between 8 and 4 Gb/s while locked: lock falls, and the slice trains and locks at the new rate | at least 1 | 2 |  | tt | logic | met on the schematic |
| logic_rate_step_drop | word clocks that lock stays high after a step of the data rate while locked, the most over the bench's rate steps (ratios other than 2:1 among them) | at most 256 | - | words | - | logic | not measured (pending) |
| logic_rate_step_misses | rate steps after which lock does not fall within 256 words or the slice does not lock again at the new rate within 2000 words of the step | at most 0 | - |  | - | logic | not measured (pending) |
| logic_unknowns | outputs unknown after reset, in Icarus | at most 0 | 0 |  | tt | logic | met on the schematic |
| flow_violations | routing violations after the kit's stock OpenROAD flow | at most 0 | 0 |  | the kit's slow and fast (the flow's own) | layout (flow) | met |
| flow_period | word clock period that the flow closes (500 MHz) | at most 2.0 | 2 | ns | the kit's slow and fast (the flow's own) | layout (flow) | met |
| flow_derate | on-chip variation derate, early and late, in the flow's timing | at least 5 | 5 | % | the kit's slow and fast (the flow's own) | layout (flow) | met |
| flow_setup_slow | worst setup slack at the kit's slow corner | at least 0 | 0.3568 | ns | the kit's slow and fast (the flow's own) | layout (flow) | met |
| flow_hold_slow | worst hold slack at the kit's slow corner | at least 0 | 0.03498 | ns | the kit's slow and fast (the flow's own) | layout (flow) | met |
| flow_setup_fast | worst setup slack at the kit's fast corner | at least 0 | 0.6093 | ns | the kit's slow and fast (the flow's own) | layout (flow) | met |
| flow_hold_fast | worst hold slack at the kit's fast corner | at least 0 | 0.007735 | ns | the kit's slow and fast (the flow's own) | layout (flow) | met |

Sources: transistors = ngspice on the cells' transistor netlists (schematic, pre-layout); RLGC ladder = ngspice on the channel's SPICE model; model = the link model; model (assumed) = an assumption that the model states, not a measurement; logic = the logic's own bench on the model fitted at tt; layout (flow) = cdr_ctrl routed by the stock OpenROAD flow, timed on its extracted parasitics at the kit's slow and fast corners. Value is the worst over the corners listed.
<!-- results:end -->
