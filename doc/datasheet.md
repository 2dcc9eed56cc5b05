# skacq datasheet

8 Gb/s referenceless NRZ receiver slice, pad to 16-bit word, ASAP7 7 nm FinFET predictive
models, 0.7 V. Pre-layout: every figure below is from ngspice on the transistor netlists
(schematic), or from the channel's equations and its SPICE ladder, never from an extracted
layout, and none yet from the link model, which is not built. Each names the bench or run
that gave it. This edition covers the first whole lane at the
typical corner; the logic (cdr_ctrl), the link model and the signed other corners come next.

## Blocks, as built

Ports in the order of each `.subckt`; every cell also has `vdd vss` last. Transistors counted in
the flattened netlist.

| cell | what it does | ports | transistors |
|---|---|---|---|
| rx_term | 50 ohm from each pad to vcm; vcm from a divider, decoupled by 2 pF | inp inn vcm | 0 |
| bias_gen | mirrors of the 20 uA reference for the CTLE (40 uA), the limiter (20 uA) and the DAC (20 uA) | iref ib_ctle ib_lim ib_dac | 6 |
| ctle | one source-degenerated CML stage: 13.0 dB of boost from DC to 4 GHz at tt (bench ctle_ac, transistors) | inp inn outp outn ib | 5 |
| sampler | StrongARM latch and NOR SR latch: data on cki and ckib, edges on ckq and ckqb | inp inn clk q qb | 23 |
| bbpd | half-rate Alexander votes, retimed to cki: seven C2MOS flip-flops, four vote gates | d0 d1 e0 e1 cki ckib upe dne upo dno | 132 |
| deser | 1:16 of the data and of the four vote streams, word clock cki / 8 | d0 d1 upe dne upo dno cki ckib data0…15 up0…15 dn0…15 clk_word | 452 |
| din_buf | continuous-time limiter, CML to rail-to-rail din/dinb for the frequency detector | inp inn ib din dinb | 15 |
| fd_faster | flags data faster than the clock: a whole bit inside a window of cki or ckq | din dinb cki ckib ckq ckqb rst up | 122 |
| fd_slower | flags data slower than the clock: a whole clock pulse inside a data '1' | din dinb cki ckq rst dn | 86 |
| fd_sw | the SW latch (masks dn after the first up), flags for clk_word, and the clear of both halves | up dn fd_en clk_word fd_up fd_dn fd_rst | 78 |
| ring_stage | differential delay cell, PMOS loads on vbp, band switch of MOS load capacitors | inp inn outp outn vbn vbp band | 15 |
| idac | 8-bit current DAC to the ring's tail bias vbn; vbp from a replica half-stage | ib_dac code0…7 vbn vbp | 29 |
| clk_buf | one ring phase (CML) to a rail-to-rail clock, AC-coupled, self-biased, duty near 50 % | inp inn out | 14 |
| ring | four ring_stage, the last pair crossed | vbn vbp band p1p p1n p2p p2n p3p p3n p4p p4n | (4 x 15) |
| rx_slice | the whole slice: wiring of all the above | padp padn iref code0…7 band fd_en data0…15 up0…15 dn0…15 fd_up fd_dn clk_word | 1133 |

Where a port differs from the block list of the design: fd_sw has one more output, fd_rst,
the active-high clear of fd_faster and fd_slower (their `rst`) while fd_en is low. The block
list gives the halves a reset but no source for it; fd_sw, which already takes fd_en, makes it
with one inverter, so no device sits outside a leaf cell.

Inner nets that the benches probe: slp/sln (the slicer input, the CTLE's output), cki ckib ckq
ckqb, d0 d1 e0 e1 (sampler outputs), upe dne upo dno (votes), din dinb, fd_upr fd_dnr fd_rst.

Clock contract: data are sampled on the rising edges of cki (even bits) and ckib (odd bits),
edges on ckq and ckqb. A vote up means the clock is late. Words are read 50 ps before each
rising edge of clk_word; the vote word lags the data word by one cki period. The reference
current, 20 uA, is pushed into iref; bias currents flow out of bias_gen's ib_* into the
receiving blocks' diodes.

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
and pulse_response, run for this edition; tests/test_channel.py holds the two within 4 % and 3 ps).

![Channel insertion loss to 10 GHz, equations and SPICE ladder (make channel-plots)](plots/channel_loss.png)
![Pulse response of one 125 ps bit, equations and SPICE ladder (make channel-plots)](plots/channel_pulse.png)

The bench transmitter (skacq.tx) sends PRBS7 (x^7 + x^6 + 1, seed 0x7F) at exactly 8 Gb/s: on
each leg a PWL EMF of 0.8 Vpp about 0 V behind 50 ohm (800 mVppd into a matched load), 20 ps
20-80 % edges, then 100 nF of bench AC coupling. The link is AC-coupled, as a module's host-side
input is: the receiver cannot rely on the host's common mode and sets its own (rx_term's vcm,
0.540 V at tt, bench bias_gen_op, transistors). The EMF starts at its mid level, so the coupling capacitors hold the pattern's
average from t = 0; their 10 us time constant droops by about 0.01 % over PRBS7's longest run.

## The lane at the typical corner

The lane bench (`python3 -m skacq.lane`, the `lane` bench of signoff; skacq/lane.py) drives the
whole transistor slice, rx_slice, through the channel from the bench transmitter at exactly
8 Gb/s. At each corner it:

1. searches the ring's bands and DAC codes on the clock path alone for the code nearest 4 GHz,
   and, side by side, runs the front end alone to find the delay from the transmitter to the
   slicer input (160 bits);
2. solves the operating point of the slice without its clocked logic (the whole slice's does
   not converge: doc/notes/lane-operating-point.md) and starts every lane deck from it, the logic
   at 0 V; trims the code on the lane deck's own clock, with 4 ns phase runs, to within 0.15 % of
   4 GHz (doc/notes/lane-clock-trim.md); delays the transmitter so that the eye centre at the
   slicer input meets the cki and ckib edges at the middle of the compared window;
3. runs the lane deck twice side by side, sending PRBS7 from bit 0 and from bit 64 of the
   pattern, and compares every bit of every 16-bit word read 50 ps before each rising edge of
   clk_word with the bits sent (skacq.checker: alignment search over word and bit offsets, then
   a count of every bit). Settling: the words presented from t_first - 2 ns on are compared,
   t_first = max(6 ns, 0.5 ns + the transmitter-to-slicer delay + 5 ns), about 10 ns at tt (the
   channel's delay is about 4.4 ns); each run compares 9 words, 144 bits.

It prints bit_errors and bits_compared (summed), eye_height_mv and eye_width_ui at the slicer
input (the CTLE output, differential, from interpolated crossings over both runs' compared
windows), latency_ui (the centre of data0's bit at the pads to the clk_word edge that presents
it), energy_pj_per_bit (all supply current of the slice over the compared bits, times vdd, over
the bits), and the diagnostics band, code, f_ck_ghz, tx_delay_ps, sample_phase_ui,
bits_simulated, lane_cpu_s_per_bit.

Figures of the lane, from `signoff run signoff/skacq.toml` on commit `929e7c6a9f9f` (finished
2026-12-19 01:08 UTC), transistors (schematic, pre-layout), each corner's bench log as printed:

| | tt | ss | ff |
|---|---|---|---|
| band; code from the search, after the trim | 1; 59, 58 | 0; 191, 189 | 1; 40, 40 |
| f_ck in the slice, GHz | 4.00172 | 4.00144 | 4.00570 |
| bit errors / bits compared | 0 / 288 | 0 / 288 | 0 / 288 |
| slicer-input eye, mVppd / UI | 215.0 / 0.912 | 271.1 / 0.899 | 165.0 / 0.930 |
| sampling phase in the eye, UI | 0.515 | 0.500 | 0.511 |
| latency, UI | 32.48 | 32.59 | 32.44 |
| energy, pJ/bit | 0.115 | 0.104 | 0.136 |
| bits simulated (two runs of 214) | 428 | 428 | 428 |
| lane CPU s per simulated bit | 4.61 | 4.11 | 4.68 |

The three corners ran side by side on an 8-core machine with the other benches; the spec check
took 1538 s. The eye is largest at ss because the CTLE's DC gain is highest there (ctle.sp).

![Slicer-input eye at tt, 288 bits over two lane runs, transistors, the run above (make eye-plot)](plots/eye_tt.png)

What the lane leaves out: phase tracking and frequency acquisition (the clock runs open-loop at
the trimmed code; fd_en is held low, so the frequency detector sits cleared, and its flags and
the votes are not read); the logic that will drive the code, band and fd_en (static bench
levels through 1 kohm here); training and long runs, which belong to the link model (not built);
random jitter, device noise and supply noise (no noise source, an ideal vdd, a transmitter
without jitter); sampler offsets (no mismatch). So 0 errors in a few hundred bits says that
the lane carries data at a trimmed clock, not that its error rate is low: the run is far too
short for that, and no error rate is claimed here.

Cost: the lane decks take 4.1 to 4.7 CPU s per simulated bit at 1.5 ps of maximum step (1133
transistors; doc/notes/lane-cost.md), against a budget of about one CPU second a bit (350 bits);
the excess stands in signoff/pending (lane-cpu-budget).


## What changed from the 180 nm paper, and why

The ported design is Tho, Son and Kang, "A 200Mb/s ~ 3.2Gb/s Referenceless Clock and Data
Recovery Circuit With Bidirectional Frequency Detector" (IEICE Electronics Express, 2017): a
half-rate CDR in 180 nm CMOS with a bidirectional frequency detector, a frequency band selector
for a two-band four-stage ring VCO, a frequency lock detector and two charge pumps into an
off-chip loop filter.

- Rate and supply: 8 Gb/s at 0.7 V in place of 0.2 to 3.2 Gb/s at 1.8 V. The clock is half rate
  (4 GHz), as in the paper; one rate, not a continuous range (a third band for 4 to 8 Gb/s is
  later work).
- Loop filter and charge pumps: the paper's two charge pumps and off-chip 1.5 nF filter become a
  second-order digital loop on the 500 MHz word clock (logic, not built yet) driving an 8-bit
  current DAC (idac) in place of a control voltage. A 7 nm chip has no room for nanofarads, and
  the digital loop's gains are exact at every corner.
- Frequency detector, faster half (section 2.1, Fig. 3): the paper's edge-clocked D-FFs with
  D = VDD are built as their function with static set/reset latches, because PRBS7's runs of up
  to 875 ps would have to be held on leaky dynamic nodes; '010' and '101' share the last stage;
  the UP pulse is held a quarter period longer (cleared by the quadrature phase) so that a reader
  on a 2 ns word clock can catch it; the window is 120 ps wide at every corner (bench fd_window, transistors), between an
  8.8 Gb/s bit and an 8 Gb/s bit, so that no bit fits at lock.
- Frequency detector, slower half (Fig. 4): the same latch style, for the same reason (a '1' can
  last 7 bits). DN is cleared by the quadrature phase, not by the data's fall (the paper's DN would
  last 0 to 14 ps here); the start side of the enclosed pulse sees the clock through a slower
  inverter pair, so that a '1' of 132 ps is flagged at tt (bench fd_slower_window, transistors), between an 8 Gb/s bit and a 7.19 Gb/s one.
- SW latch (Fig. 2): kept as the paper has it (set by UP, cleared while EN is low, masks DN once
  set); its outputs become flags caught over each word and handed to the logic on clk_word, in
  place of pulses into a charge pump.
- Lock detector and band selector (sections 2.2 and 2.3): become logic on clk_word (not built yet).
- VCO (section 2.2, Fig. 7): the same delay cell (NMOS pair, PMOS loads biased by a replica), with
  the band bit switching MOS load capacitors; the four phases go to four clock buffers that make
  rail-to-rail clocks for the StrongARM samplers and the CMOS logic, which the paper's CML-level
  clocks could drive directly at 1.8 V.
- Front end: the paper takes data at the chip's input; this slice has a 50 ohm termination and a
  CTLE against the host channel's 14 dB at 4 GHz, and StrongARM samplers in place of the paper's
  flip-flops, since at 0.7 V and 8 Gb/s a latch must regenerate from tens of millivolts.
- Deserialiser: 1:16 of the data and of the votes for the 500 MHz logic; the paper has none.

## Results

<!-- results:begin -->
From `signoff run signoff/skacq.toml` (signoff 1.1), finished 2026-12-19 01:08 UTC, on commit `929e7c6a9f9f`; its last line: **SIGNOFF OPEN**.

| Row | What | Limit | Value (worst) | Unit | Corner (worst; all run) | Source | Status |
|---|---|---|---|---|---|---|---|
| prbs_typical | PRBS7 bit errors at the word output, transistors, typical corner | at most 0 | 0 |  | tt | transistors | met on the schematic |
| prbs_typical_bits | bits compared with those sent, transistors, typical corner | at least 254 | 288 | bits | tt | transistors | met on the schematic |
| prbs_corners | PRBS7 bit errors at the word output, transistors, every corner | at most 0 | 0 |  | tt; tt, ss, ff | transistors | met on the schematic |
| prbs_corners_bits | bits compared with those sent, transistors, every corner | at least 254 | 288 | bits | tt; tt, ss, ff | transistors | met on the schematic |
| eye_height | slicer-input eye height, transistors | at least 140 | 271.1 | mVppd | ss | transistors | met on the schematic |
| eye_width | slicer-input eye width, transistors | at least 0.55 | 0.899 | UI | ss | transistors | met on the schematic |
| latency | pad-to-word latency, transistors | at most 48 | 32.59 | UI | ss; tt, ss, ff | transistors | met on the schematic |
| energy | energy per bit, pad to word, with ring, DAC and clock buffers, transistors | at most 1.5 | 0.115 | pJ/bit | tt | transistors | met on the schematic |
| agree_height | model against transistors: slicer-input eye height, at the same corner | at most 20 | - | % | - | model against transistors | not measured (pending) |
| agree_width | model against transistors: slicer-input eye width, at the same corner | at most 20 | - | % | - | model against transistors | not measured (pending) |
| ring_low | ring with its current DAC: lowest frequency of the two bands, transistors | at most 3.5 | 3.3066 | GHz | ss; tt, ss, ff | transistors | met on the schematic |
| ring_high | ring with its current DAC: highest frequency of the two bands, transistors | at least 4.5 | 4.8873 | GHz | ss; tt, ss, ff | transistors | met on the schematic |
| ring_overlap | overlap of the two bands, as a share of the narrower band's tuning range, transistors | at least 10 | 28.279 | % | ff; tt, ss, ff | transistors | met on the schematic |
| sampler_offset | StrongARM sampler input offset, untrimmed, sigma over seeded threshold offsets, transistors | at most 12 | - | mV | - | transistors | not measured (pending) |
| sampler_seeds | seeds behind sampler_offset | at least 50 | - |  | - | transistors | not measured (pending) |
| channel_loss | channel insertion loss at 4 GHz, 50 ohm ports, with 150 fF of pad and ESD capacitance at each end | 14.0 to 14.5 | 14.244 | dB | tt | RLGC ladder | met |
| lock_time | frequency lock, worst of every starting point, both band edges among them (model) | at most 4 | - | us | - | model | not measured (pending) |
| lock_time_stretch | frequency lock within 2 us (model, stretch) | at most 2 | - | us | - | model | not measured (stretch) |
| lock_starts | starting points run for lock_time and false_locks (model) | at least 20 | - |  | - | model | not measured (pending) |
| false_locks | starting points that end in a false or harmonic lock (model) | at most 0 | - |  | - | model | not measured (pending) |
| jtol_5mhz | jitter tolerance at 5 MHz, an estimate at a bit error rate of 1e-12 (model) | at least 0.3 | - | UIpp | - | model | not measured (pending) |
| jtol_assumed_rj | random jitter that jtol_5mhz assumes (model) | none (printed) | - | UI rms | - | model | not measured (stretch) |
| jtol_assumed_noise | input-referred noise that jtol_5mhz assumes, from .noise at the corner (model) | none (printed) | - | mV rms | - | model | not measured (stretch) |
| jtol_assumed_step | proportional-path frequency step that jtol_5mhz assumes (model) | none (printed) | - | ppm | - | model | not measured (stretch) |
| logic_failures | failed cases of the self-checking bench that closes the loops around the model | at most 0 | - |  | - | logic | not measured (pending) |
| logic_cases | cases run: lock from each band edge, a rate that calibration can't reach, long runs, tracking, reset | at least 6 | - |  | - | logic | not measured (pending) |
| logic_calibration_failure | the case where calibration can't succeed (a data rate outside both bands) ends with cal_fail raised and lock low | at least 1 | - |  | - | logic | not measured (pending) |
| logic_unknowns | outputs unknown after reset, in Icarus | at most 0 | - |  | - | logic | not measured (pending) |
| flow_violations | routing violations after the kit's stock OpenROAD flow | at most 0 | - |  | - | logic | not measured (pending) |
| flow_period | word clock period that the flow closes (500 MHz) | at most 2.0 | - | ns | - | logic | not measured (pending) |
| flow_derate | on-chip variation derate, early and late, in the flow's timing | at least 5 | - | % | - | logic | not measured (pending) |
| flow_setup_slow | worst setup slack at the kit's slow corner | at least 0 | - | ns | - | logic | not measured (pending) |
| flow_hold_slow | worst hold slack at the kit's slow corner | at least 0 | - | ns | - | logic | not measured (pending) |
| flow_setup_fast | worst setup slack at the kit's fast corner | at least 0 | - | ns | - | logic | not measured (pending) |
| flow_hold_fast | worst hold slack at the kit's fast corner | at least 0 | - | ns | - | logic | not measured (pending) |

Sources: transistors = ngspice on the cells' transistor netlists (schematic, pre-layout); RLGC ladder = ngspice on the channel's SPICE model; model = the link model; logic = the logic's bench or flow. Value is the worst over the corners listed.
<!-- results:end -->
