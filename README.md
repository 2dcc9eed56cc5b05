# skacq

skacq is an 8 Gb/s referenceless NRZ receiver slice for the host-side electrical input of an
optical module's retimer, pre-layout on the ASAP7 7 nm FinFET predictive kit at 0.7 V. It ports a
published 180 nm half-rate referenceless CDR with a bidirectional frequency detector: 50 ohm
termination, one CTLE stage, four StrongARM samplers in a half-rate Alexander detector, the
bidirectional frequency detector with its SW latch, a three-band four-stage ring with a current DAC,
and a 1:16 deserialiser, all as hand-written transistor netlists; band selection, the frequency
loop, the lock counter and a second-order phase loop in SystemVerilog on the 500 MHz word clock;
and a bit-by-bit link model in Python that closes the loop around the real logic (cocotb on
Icarus) for training and long runs.

```
 padp/padn ─ rx_term ─ ctle ─┬─ sampler ×4 (cki ckib: data; ckq ckqb: edges) ─ bbpd ─ deser 1:16 ─ data, up, dn words ─┐
   (channel,                 └─ din_buf ─ fd_faster ─┐                                            clk_word (500 MHz) │
    150 fF pads)                        fd_slower ───┴─ fd_sw (SW latch, flags) ─ fd_up fd_dn ─────────────────────────┤
 iref ─ bias_gen ─ idac ─ vbn vbp ─ ring (4 × ring_stage, bands) ─ clk_buf ×4 ─ cki ckib ckq ckqb                     │
                     ▲ code, band                                                                                     │
                     └─────────────── cdr_ctrl (rtl/, on clk_word): band select, frequency loop, sweep, ◄─────────────┘
                                      lock check, phase loop, fd_en, lock, cal_fail
```

How the slice trains: the band selector tries the bottom of each band, from the top band (band 2
code 0) down, for two up flags of the frequency detector, and keeps the first band that gives them;
the frequency loop steps the code on the flags until 32 words pass with none (the paper's
frequency lock); the detector's window is set narrower than the channel's lone bits at
lock, so it hands over with the clock 3 to 16 % slow, and the phase loop's integral then
sweeps up until the votes fight the sweep, sweeps again slowly, and checks that the phase holds
before it raises lock (a failed check, or a sweep that tops a band, starts the frequency loop
again from there; the restart after eight of them in one acquisition is a calibration failure).
When the data stop (64 words with no vote and no flag) lock falls and the logic waits for them,
then trains cold. The datasheet (doc/datasheet.md) has the states, the loop equations, every
block figure and the lane at each corner.

What stands in for what in the transistor lane: the lane runs the whole transistor slice
open-loop at the band and DAC code that the logic found on the link model at that corner, with
the bench transmitter's phase aligned to the clock (the stand-in for the phase loop, which is
closed only in the model). Training, tracking, jitter tolerance and long runs are the model's.

## Blocks and ports, as built

| cell (spice/) | ports (then vdd vss) |
|---|---|
| rx_term | inp inn vcm |
| bias_gen | iref ib_ctle ib_lim ib_dac |
| ctle | inp inn outp outn ib |
| sampler | inp inn clk q qb |
| bbpd | d0 d1 e0 e1 cki ckib upe dne upo dno |
| deser | d0 d1 upe dne upo dno cki ckib data0…15 up0…15 dn0…15 clk_word |
| din_buf | inp inn ib din dinb |
| fd_faster | din dinb cki ckib ckq ckqb ckeb ckqeb rst up (ckeb, ckqeb added: the clocks that end the cki and ckq windows, a share of the period before ckib and ckqb, so that the window follows the period) |
| fd_slower | din dinb cki ckq rst dn |
| fd_sw | up dn fd_en clk_word fd_up fd_dn fd_rst (fd_rst added: the clear of both halves while fd_en is low) |
| ring_stage | inp inn outp outn vbn vbp band0 band1 (the band, two bits: 0 the lowest, 1 the middle, 2 the top) |
| idac | ib_dac code0…7 vbn vbp |
| clk_buf | inp inn out |
| clk_mix | inp inpa inn inna out (added cell: clk_buf with half its coupling, split 0.75 / 0.25 between a tap and the tap 45 degrees earlier; two instances, ckeb and ckqeb for fd_faster, each ring tap carrying one input) |
| ring, rx_slice (levels above) | vbn vbp band0 band1 p1p…p4n; padp padn iref code0…7 band0 band1 fd_en data0…15 up0…15 dn0…15 fd_up fd_dn clk_word |
| cdr_ctrl (rtl/) | in: clk rst_n en data[15:0] up[15:0] dn[15:0] fd_up fd_dn, and warm init_band init_code[7:0] (added: an acquisition from a given band and code); out: code[7:0] band[1:0] fd_en lock cal_fail, and state[3:0] (added: the acquisition state) |

## Results

<!-- results:begin -->
From `signoff run signoff/skacq.toml` (signoff 1.4), finished 2026-12-22 08:04 UTC, on commit `ffdbd2830c06`; its last line: **SIGNOFF OPEN**.

| Row | What | Limit | Value (worst) | Unit | Corner (worst; all run) | Source | Status |
|---|---|---|---|---|---|---|---|
| prbs_typical | PRBS7 bit errors at the word output, transistors, typical corner | at most 0 | 0 |  | tt | transistors | met on the schematic |
| prbs_typical_bits | bits compared with those sent, transistors, typical corner | at least 254 | 288 | bits | tt | transistors | met on the schematic |
| prbs_corners | PRBS7 bit errors at the word output, transistors, every corner | at most 0 | 0 |  | tt; tt, ss, ff | transistors | met on the schematic |
| prbs_corners_bits | bits compared with those sent, transistors, every corner | at least 254 | 288 | bits | tt; tt, ss, ff | transistors | met on the schematic |
| eye_height | slicer-input eye height, transistors | at least 140 | 316.9 | mVppd | ss | transistors | met on the schematic |
| eye_width | slicer-input eye width, transistors | at least 0.55 | 0.872 | UI | ss | transistors | met on the schematic |
| eye_height_corners | slicer-input eye height, transistors, every corner (the smallest eye need not be at the slow corner) | at least 140 | 179.1 | mVppd | ff; tt, ss, ff | transistors | met on the schematic |
| eye_width_corners | slicer-input eye width, transistors, every corner | at least 0.55 | 0.872 | UI | ss; tt, ss, ff | transistors | met on the schematic |
| latency | pad-to-word latency, transistors | at most 48 | 32.13 | UI | ss; tt, ss, ff | transistors | met on the schematic |
| energy | energy per bit, pad to word, with ring, DAC and clock buffers, transistors | at most 1.5 | 0.24 | pJ/bit | tt | transistors | met on the schematic |
| energy_stretch | energy per bit within 0.25 pJ/bit at the typical corner, transistors (stretch) | at most 0.25 | 0.24 | pJ/bit | tt | transistors | met on the schematic (stretch) |
| agree_height | model against transistors: slicer-input eye height, at the same corner | at most 20 | 1.64 | % | tt; tt, ss, ff | model against transistors | met on the schematic |
| agree_width | model against transistors: slicer-input eye width, at the same corner | at most 20 | 5.65 | % | ss; tt, ss, ff | model against transistors | met on the schematic |
| prbs_4g | PRBS7 bit errors at the word output at 4 Gb/s, transistors | at most 0 | 0 |  | tt | lane4g | met on the schematic |
| prbs_4g_bits | bits compared with those sent at 4 Gb/s, transistors | at least 254 | 320 | bits | tt | lane4g | met on the schematic |
| eye_height_4g | slicer-input eye height at 4 Gb/s, transistors | at least 140 | 230.8 | mVppd | tt | lane4g | met on the schematic |
| eye_width_4g | slicer-input eye width at 4 Gb/s, transistors | at least 0.55 | 0.938 | UI | tt | lane4g | met on the schematic |
| latency_4g | pad-to-word latency at 4 Gb/s, transistors | at most 48 | 31.77 | UI | tt | lane4g | met on the schematic |
| energy_4g | energy per bit at 4 Gb/s, pad to word, with ring, DAC and clock buffers, transistors | at most 1.5 | 0.453 | pJ/bit | tt | lane4g | met on the schematic |
| agree_height_4g | model against transistors at 4 Gb/s: slicer-input eye height | at most 20 | 3.14 | % | tt | model against transistors | met on the schematic |
| agree_width_4g | model against transistors at 4 Gb/s: slicer-input eye width | at most 20 | 1.32 | % | tt | model against transistors | met on the schematic |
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
| sampler_offset | StrongARM sampler input offset, untrimmed, sigma over seeded threshold offsets, transistors | at most 12 | 6.6251 | mV | ff; tt, ss, ff | transistors | met on the schematic |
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
| din_skew_seeds | frequency detector's input buffer: spread (sigma) of the narrowest lone bit as fd_faster takes it (din's rise to dinb's rise) over seeds of din_buf and its bias, on the channel's slicer-input waveform, transistors | at most 3 | - | ps | - | mismatch | not measured (pending) |
| channel_loss | channel insertion loss at 4 GHz, 50 ohm ports, with 150 fF of pad and ESD capacitance at each end | 14.0 to 14.5 | 14.244 | dB | tt | RLGC ladder | met |
| lock_time | frequency lock, worst of every starting point, both band edges among them (model) | at most 4 | 2.661 | us | ss; tt, ss, ff | model | met on the schematic |
| lock_time_stretch | frequency lock within 2 us (model, stretch) | at most 2 | 2.661 | us | ss; tt, ss, ff | model | missed on the schematic (stretch) |
| lock_starts | starting points run for lock_time and false_locks (model) | at least 20 | 72 |  | tt; tt, ss, ff | model | met on the schematic |
| false_locks | starting points that end in a false or harmonic lock (model) | at most 0 | 0 |  | tt; tt, ss, ff | model | met on the schematic |
| unlocked_starts | starting points that end the run with no lock at all; lock_time holds only over starts that lock (model) | at most 0 | 0 |  | tt; tt, ss, ff | model | met on the schematic |
| lock_time_ff_cold | frequency lock at ff and 0 C, worst of every starting point (model) | at most 4 | 2.462 | us | ff temp=0 | model | met on the schematic |
| unlocked_starts_ff_cold | starting points with no lock at ff and 0 C (model) | at most 0 | 0 |  | ff temp=0 | model | met on the schematic |
| false_locks_ff_cold | starting points that end in a false or harmonic lock at ff and 0 C (model) | at most 0 | 0 |  | ff temp=0 | model | met on the schematic |
| lock_time_ss_hot | frequency lock at ss and 100 C, worst of every starting point (model) | at most 4 | 4.266 | us | ss temp=100 | model | missed on the schematic (pending) |
| unlocked_starts_ss_hot | starting points with no lock at ss and 100 C (model) | at most 0 | 0 |  | ss temp=100 | model | met on the schematic |
| false_locks_ss_hot | starting points that end in a false or harmonic lock at ss and 100 C (model) | at most 0 | 0 |  | ss temp=100 | model | met on the schematic |
| fd_dead_zone_rates | frequency detector: the smallest dead zone of its faster half (the narrowest lone bit less the widest window, as a share of the UI) over 4, 6 and 8 Gb/s with the clock at each rate's half, transistors | at least 2 | - | % | - | model | not measured (pending) |
| jtol_5mhz | jitter tolerance at 5 MHz, an estimate at a bit error rate of 1e-12 (model) | at least 0.3 | 1.5 | UIpp | tt; tt, ss, ff | model | met on the schematic |
| jtol_assumed_rj | random jitter that jtol_5mhz assumes (model) | none (printed) | 0.01 | UI rms | tt; tt, ss, ff | model (assumed) | measured on the schematic (stretch) |
| jtol_assumed_noise | input-referred noise that jtol_5mhz assumes, from .noise at the corner (model) | none (printed) | 1.32 | mV rms | tt; tt, ss, ff | model | measured on the schematic (stretch) |
| jtol_assumed_step | proportional-path frequency step that jtol_5mhz assumes (model) | none (printed) | 2338 | ppm | tt; tt, ss, ff | model | measured on the schematic (stretch) |
| cr_rates | data rates of the continuous-rate run, 4.0 to 8.0 Gb/s in steps of 0.5 Gb/s or finer (model) | at least 9 | 9 |  | tt; tt, ss, ff | model | met on the schematic |
| cr_rate_min | lowest data rate of the continuous-rate run (model) | at most 4.0 | 4 | Gb/s | tt; tt, ss, ff | model | met on the schematic |
| cr_rate_max | highest data rate of the continuous-rate run (model) | at least 8.0 | 8 | Gb/s | tt; tt, ss, ff | model | met on the schematic |
| cr_lock_starts | starting points over every rate of the continuous-rate run (model) | at least 45 | 67 |  | tt; tt, ss, ff | model | met on the schematic |
| cr_lock_words | word clocks from the start to lock at any rate from 4 to 8 Gb/s, worst start (2000 words: 4 us at 8 Gb/s, 8 us at 4 Gb/s; model) | at most 2000 | 1520 | words | tt; tt, ss, ff | model | met on the schematic |
| cr_lock_time_stretch | lock within 4 us at every rate from 4 to 8 Gb/s (model, stretch) | at most 4 | 5.08 | us | tt; tt, ss, ff | model | missed on the schematic (stretch) |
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
| flow_setup_slow | worst setup slack at the kit's slow corner | at least 0 | 0.3033 | ns | the kit's slow and fast (the flow's own) | layout (flow) | met |
| flow_hold_slow | worst hold slack at the kit's slow corner | at least 0 | 0.03662 | ns | the kit's slow and fast (the flow's own) | layout (flow) | met |
| flow_setup_fast | worst setup slack at the kit's fast corner | at least 0 | 0.5931 | ns | the kit's slow and fast (the flow's own) | layout (flow) | met |
| flow_hold_fast | worst hold slack at the kit's fast corner | at least 0 | 0.009076 | ns | the kit's slow and fast (the flow's own) | layout (flow) | met |

Sources: transistors = ngspice on the cells' transistor netlists (schematic, pre-layout); RLGC ladder = ngspice on the channel's SPICE model; model = the link model; model (assumed) = an assumption that the model states, not a measurement; logic = the logic's own bench on the model fitted at tt; layout (flow) = cdr_ctrl routed by the stock OpenROAD flow, timed on its extracted parasitics at the kit's slow and fast corners. Value is the worst over the corners listed.
<!-- results:end -->

## Sign-off

The project needs the sign-off command `signoff` (installed on the project's machines; `signoff
help`). `signoff run signoff/skacq.toml` runs every bench of the specification at the typical,
slow and fast corners (lane, model, ring, sampler, mismatch; channel at tt; the logic bench and the flow once) and holds
each figure to its row; its last line is the verdict. Only **SIGNOFF PASS** is signed off. SIGNOFF
OPEN means that everything that failed is on the list of open items, `signoff/pending`, which CI
prints. The run of the results table (`.ci/run` on a clean clone of ffdbd28, an empty HOME, on the
8-core machine with one scan beside it) ended SIGNOFF OPEN: 76 of the specification's 83 items
passed, and the 7 that failed all stand on signoff/pending: six rows of the locked file not yet
built (the DAC's carry kick on the clock, the CTLE's common mode and din_buf's skew over seeds,
fd_faster's dead zone over 4, 6 and 8 Gb/s in the model bench, and the logic bench's rate steps of
other ratios) and lock_time_ss_hot, 4.266 us against at most 4 us at ss and 100 C, one of the
model bench's 72 starts at 8 Gb/s (warm from band 1's code 0 at -1500 ppm), missed. Every other row
of the lane, lane4g, ring, sampler, mismatch, model, logic and flow benches was met: the lane at
4 Gb/s at tt among them (0 errors in 320 bits, eye 230.8 mVppd and 0.938 UI, latency 31.77 UI,
0.453 pJ/bit, the model within 3.14 % and 1.32 %), and the continuous-rate rows of the model (9
rates from 4 to 8 Gb/s, 67 starts, every one locked, none falsely, within 1520 word clocks; jitter
tolerance 0.7 UIpp at 4 Gb/s) and of the logic bench; the stretch rows lock_time_stretch and
cr_lock_time_stretch are missed and printed, energy_stretch met. The faults check passed 4 of 4: each planted slip turned its row from pass to fail at every corner it runs. The rest of
signoff/pending is the project's own: the lane's cost per simulated bit, CI's time, the ring
table's fit between its codes, the lock time's sensitivity to the table, fd_faster over seeds,
the CTLE's own mirrors, fd_faster's window at 4 Gb/s, the deserialiser's vote captures' hold
margin, and the flow's input delay with doubled wires, each with its figure. The configuration also plants four
slips, each a patch under tests/faults/ applied to a copy, each of which must turn a row from pass
to fail: the phase loop's votes with the wrong sign (the logic bench's failures row), the
mirror that gives the DAC its reference drawn with three times its resistor (the model's unlocked_starts), one side of the sampler's input pair left at its
earlier 12 fins (the sampler bench's offset row), and the flow's hold repair dropped (the flow
bench's hold slack at the fast corner).

## Set-up on a fresh machine

Two commands, from a clone:

```
make lane      # installs the package, runs the lane bench at tt (blocks, training on the model, the transistor lane)
make test      # installs the package, runs the unit tests, then signoff run whole, then prints signoff/pending
```

What each needs (the versions on the project's machines; `.ci/run` checks for each and installs the
Python packages):

| | make lane | make test |
|---|---|---|
| Python 3.11 or later, with numpy, matplotlib and cocotb 2.1.0 (installed by both from pyproject.toml) | yes | yes |
| ngspice 45 (KLU built in) | yes | yes |
| the ASAP7 kit under `$PDK_ROOT`: the BSIM-CMG OSDI (`asap7/models/osdi/bsimcmg.osdi`) and the model cards (`asap7/models/ngspice/7nm_TT.pm`, `_SS`, `_FF`) | yes | yes |
| Icarus Verilog 13 (cocotb's simulator for the logic) | yes | yes |
| Verilator 5.046 (the logic's lint, `verilator --lint-only -Wall`, a unit test) | | yes |
| pytest | | yes |
| `signoff` 1.4 (the project's sign-off command), Yosys 0.69 (with read_slang), OpenROAD-flow-scripts under `$FLOW_HOME` with its OpenROAD | | yes |

Where the results go: every bench runs in a folder of its own under `build/` (by hand
`build/BENCH/CORNER/`, under signoff `build/signoff/skacq/spec/BENCH/CORNER/`), one subfolder a
simulation. A bench prints its figures as `name = number` lines on stdout and its stages on
stderr; each simulation leaves its deck (`NAME.sp`), its log (`NAME.log`) and its waveforms as
ngspice `wrdata` text tables (`*.txt` or `*.dat`: a header line of vector names, then one row a
time point, time first, in seconds and volts or amperes). `make lane` writes the lane's eye plot to
`build/lane/tt/eye.png`; nothing is written into the tree (`make eyes` copies the eyes of the last
signoff run into doc/plots). `signoff run` leaves `build/signoff/skacq/report.json` and its
table in `spec/table.md`.

`make lane` runs the lane bench at tt: under `signoff run` on ffdbd28, beside every other bench
and one scan, that bench took 50 minutes and 2136 CPU s (block measurements 509 CPU s, two lane
runs of 215 simulated bits at 3.42 CPU s a bit; on 2f81c1e, with less beside it, 24 min 15 s and
1528 CPU s at 2.21 CPU s a bit), and lane4g (`make lane RATE=4`) 53 minutes and 4152 CPU s (four
runs of 131 bits at 6.35 CPU s a bit). `make lane` itself was not timed on the final commit: it
runs the same command as that bench. `make test` runs the unit tests, then every bench at tt, ss
and ff side by side with the points that rows name, lane4g at tt, the logic bench and the flow
once, then the four planted faults. On a clean clone of ffdbd28 with an empty HOME, on the 8-core
machine with a two-process scan beside it at nice 10, `.ci/run` took 1 h 09 min 37 s and 24,645 CPU s
(user 24,395, system 250), exit 0: the specification's benches 3298 s, the faults 811 s. On 2f81c1e, without lane4g and alone on the machine, 37 min 11 s
and 15,608 CPU s; on e1e68fa 1 h 00 min 58 s and 26,295 CPU s with one single-thread run beside
it: the same benches' CPU seconds move by up to a half between runs on this machine with what
else runs on it. All are over the 30 minutes that CI aims at and over the about 14,000 CPU s that
a 2-core machine holds in 120 minutes (signoff/pending: ci-time; doc/notes/ci-time.md).
`.ci/run` installs what the project uses and runs `make test`. `make` alone lists every
target (the model and logic benches, the block measurements, the plots, `make corners-cross` for
the ring at ss 100 C and ff 0 C, `make wires2x` for every transistor bench with the wire loads
doubled and `make margins` for its datasheet table and plot, `make fd-rates` for the detector's
flag rates on transistors against the model's, `make cr-plot` for the continuous-rate run's
worst lock against the data rate at tt, ss and ff from the model benches' logs, `make fd-seeds` for fd_faster's windows over 10
seeds of threshold mismatch against the narrowest lone bit at ff and ff 0 C, `make iref-ends` for
the ring rows with the reference current at both ends of its tolerance (20 uA +/- 5 %), `make
flow` for the logic's flow alone and `make layout-plot` for its picture, `make supply` for the
clock path's ppm/mV of supply and its split, `make kick` for the CTLE bias's kick on a DAC code
step, `make current-by-block` for the slice's current by block and the energy a bit from it and
`make rate-blocks` for the block figures at 4, 6 and 8 Gb/s against the model's laws, each at
CORNER; `make lane RATE=4` for the lane at another rate of the continuous-rate mode (the bench
lane4g is the lane at 4.0 Gb/s), `make lane-rates` for the lane at 4 Gb/s at ss and ff and at
6 Gb/s at tt, `make phase-scan` for the sampling-phase margin scan on transistors at 8 and 4 Gb/s
with the model's bathtub beside it (doc/plots/bathtub.png), and `make fd-rates FD_RATE=4` for the
detector's flag rates at 4 Gb/s; each of corners-cross, fd-seeds, iref-ends, supply, kick,
current-by-block, rate-blocks, lane-rates and phase-scan records its run, commit and figures
under build/); `make results` writes
the results table above
from the last `signoff run`.

## Repository

| path | what |
|---|---|
| `spice/` | the IP: one leaf cell a file (rx_term, bias_gen, ctle, sampler, bbpd, deser, din_buf, fd_faster, fd_slower, fd_sw, ring_stage, idac, clk_buf, clk_mix), and the levels above (ring, rx_slice) |
| `rtl/` | the logic: cdr_ctrl, band_select, freq_loop, lock_detect, phase_loop (SystemVerilog, one module a file) and the synthesis check `synth.ys` |
| `flow/` | the logic's flow: `config.mk`, `constraint.sdc` and `post_cts.tcl` for OpenROAD-flow-scripts' stock asap7 platform, `sta_corner.tcl` (the timing at one corner loaded alone), `plot_layout.py` (the layout plot) |
| `benches/` | the channel (`channel_line.sp`, generated by `python3 -m skacq.channel`), the channel deck, and block decks under `benches/blocks/` (ctle_ac, bias_gen_op, din_buf_op, idac_dnl, idac_op, idac_settle, rx_term_load, datapath_prbs) |
| `skacq/` | the Python package: channel equations, transmitter, PRBS and its checkers, eye, latency and energy measurements; the block measurements (frontend, fdmeas, ring, datapath, gathered by blocks, which each of the lane, model and logic benches runs at its corner in its own run folder); the sampler's offset bench (sampler); the clock path's mismatch bench, the DAC's steps and the ring's band ends over seeds (mismatch), with the mismatch law that both share (seeds); the margins with doubled wire loads (margins); the block figures at the continuous-rate mode's rates against the model's laws (rateblocks); the link model (link); the cocotb loop (loop), the lock and jitter-tolerance judgement (acquire); the lane and model benches (lane), the logic bench (logic_bench), the flow bench (flow); plots and the results table |
| `tests/` | pytest: `tests/cases/` inputs written here, `tests/fixtures/` inputs taken from elsewhere, `tests/faults/` planted bugs |
| `signoff/` | `skacq.toml` (cells, benches, the planted faults), `skacq.limits.toml` (the locked rows, copied unchanged), `pending` (open items) |
| `doc/` | `datasheet.md`, `notes/` (design failures: what failed, why, the fix), `plots/` |
