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

Ports in the order of each `.subckt`; every cell also has `vdd vss` last. Transistors counted in
the flattened netlist.

| cell | what it does | ports | transistors |
|---|---|---|---|
| rx_term | 50 ohm from each pad to vcm; vcm from a divider, decoupled by 2 pF | inp inn vcm | 0 |
| bias_gen | mirrors of the 20 uA reference for the CTLE (40 uA) and the limiter (20 uA); the DAC's reference as a PMOS's \|Vgs\|/R, which rises cold and at ss (14.80 / 14.11 / 13.41 uA, tt / ss / ff, bench bias_gen_op) | iref ib_ctle ib_lim ib_dac | 8 (1 resistor) |
| ctle | one source-degenerated CML stage: 12.77 / 12.41 / 11.52 dB of boost from DC to 4 GHz (bench ctle_ac, its sampler dummies at 32 fins) | inp inn outp outn ib | 5 |
| sampler | StrongARM latch and NOR SR latch: data on cki and ckib, edges on ckq and ckqb | inp inn clk q qb | 23 |
| bbpd | half-rate Alexander votes, retimed to cki: seven C2MOS flip-flops, four vote gates | d0 d1 e0 e1 cki ckib upe dne upo dno | 132 |
| deser | 1:16 of the data and of the four vote streams, word clock cki / 8; every output driven statically | d0 d1 upe dne upo dno cki ckib data0…15 up0…15 dn0…15 clk_word | 560 |
| din_buf | continuous-time limiter, CML to rail-to-rail din/dinb for the frequency detector | inp inn ib din dinb | 15 |
| fd_faster | flags data faster than the clock: a whole lone bit inside a window of cki or ckq | din dinb cki ckib ckq ckqb rst up | 122 |
| fd_slower | flags data slower than the clock: a whole clock pulse inside a data '1' | din dinb cki ckq rst dn | 86 |
| fd_sw | the SW latch (masks dn after the first up), flags for clk_word counted once each, and the clear of both halves | up dn fd_en clk_word fd_up fd_dn fd_rst | 180 |
| ring_stage | differential delay cell, PMOS loads on vbp, all-MOS fixed load, band capacitor switched | inp inn outp outn vbn vbp band | 19 |
| idac | 8-bit current DAC to the ring's tail bias vbn, every mirror at matched drain voltage; vbp from a replica half-stage | ib_dac code0…7 vbn vbp | 47 |
| clk_buf | one ring phase (CML) to a rail-to-rail clock, AC-coupled, self-biased, duty near 50 % | inp inn out | 14 |
| ring | four ring_stage, the last pair crossed | vbn vbp band p1p p1n p2p p2n p3p p3n p4p p4n | (4 x 19) |
| rx_slice | the whole slice: wiring of all the above | padp padn iref code0…7 band fd_en data0…15 up0…15 dn0…15 fd_up fd_dn clk_word | 1379 |

| logic (rtl/, SystemVerilog, on clk_word) | what it does |
|---|---|
| cdr_ctrl | top: the acquisition's states, lock, its watch, calibration failure (below) |
| band_select | the paper's frequency band selector: band 1 code 0 first; an up flag keeps band 1, none takes band 0 at code 255; a saturated code with flags still pushing moves once to the other band or fails |
| freq_loop | integrates fd_up and fd_dn into the code while the detector has control |
| lock_detect | the paper's frequency lock (words with no flag), the sweep's catch, the lock check, the reversal watch and lost lock |
| phase_loop | second order: proportional step on the sign of the summed votes plus their integral, fractional bits and a first-order sigma-delta on the code's LSB, the sweeps |

Where a port differs from the block list of the design:
- fd_sw has one more output, fd_rst, the active-high clear of fd_faster and fd_slower (their
  `rst`) while fd_en is low. The block list gives the halves a reset but no source for it; fd_sw,
  which already takes fd_en, makes it with one inverter, so no device sits outside a leaf cell.
- cdr_ctrl has the inputs warm, init_band and init_code[7:0] (an acquisition from a given band and
  code, skipping the band selection: the model's starting points at both band edges, and a host
  that keeps the last lock's code, use it; in the slice warm is tied to 0) and the output
  state[3:0] (the acquisition state, which the logic bench prints at a failing word).
- Unused pins, kept for the slice's contract: fd_faster's cki and ckq reach no device (its windows
  are armed from ckib and ckqb, the same edges), nor does fd_slower's din (it uses dinb); cdr_ctrl
  does not use data[15:0].

Inner nets that the benches probe: slp/sln (the slicer input, the CTLE's output), cki ckib ckq
ckqb, d0 d1 e0 e1 (sampler outputs), upe dne upo dno (votes), din dinb, fd_upr fd_dnr fd_rst, vcm.

Clock contract: data are sampled on the rising edges of cki (even bits) and ckib (odd bits),
edges on ckq and ckqb. A vote up means the clock is late (measured on transistors at every corner:
skacq.frontend.votes, clock 24 ps early: 4 of 4 transitions dn, none up; 26 ps late: 4 of 4 up,
none dn). Words are read 50 ps before each rising edge of clk_word; the vote word lags the data
word by one cki period. fd_up and fd_dn change just after the falling edge of clk_word and mean
"at least one flag pulse in the word before". The reference current, 20 uA, is pushed into iref;
bias currents flow out of bias_gen's ib_* into the receiving blocks' diodes.

## Block figures that feed the link model

The benches that use the model (lane, model, logic) take these at their corner through
skacq.blocks.measure, on transistors. At a corner the first of them to ask makes the measurements
and the others wait for them and read the same results, kept by a hash of every text that they
depend on (the cells, the corner's header and settings, the code; skacq.blocks.shared_key), so
that the three benches' models stand on one set of measurements a corner and a planted fault or a
changed wire load gets measurements of its own.

<!-- blocks:begin -->
Block figures as the lane bench of the signoff run on commit `ce879a8` (the CI run of the results
table; the run on 848d4af printed the same figures) measured them at each
corner (its blk_* lines; transistors, schematic; the model and logic benches read the same
measurements), and the ring bench's figures of that run:

| figure | tt | ss | ff |
|---|---|---|---|
| main cursor at the slicer input, mV | 129.76 | 168.73 | 93.02 |
| fit residual, mV rms (the CTLE is not linear) | 2.86 | 6.01 | 1.29 |
| din delay after the slicer-input crossing, rising / falling, ps | 29.90 / 27.41 | 30.22 / 31.46 | 34.13 / 22.56 |
| dinb delay after a data fall (its rise) / a data rise (its fall), ps | 29.89 / 27.42 | 30.21 / 31.47 | 34.10 / 22.56 |
| narrowest lone bit, din's own / as fd_faster takes it, ps | 118.98 / 121.44 | 119.25 / 120.24 | 109.45 / 120.84 |
| input-referred noise at the slicer input, mV rms | 1.881 | 1.606 | 2.369 |
| sampler aperture after the clock's rising mid-rail crossing, ps | 2.44 | 4.07 | 0.78 |
| fd_faster window after cki rises / after ckq rises, ps (at 4 GHz) | 16.21 - 128.92 / 16.88 - 128.13 | 19.67 - 128.84 / 20.35 - 128.06 | 13.47 - 129.80 / 14.83 - 129.01 |
| widest window, ps | 112.71 | 109.17 | 116.32 |
| dead zone: no up while the data are faster than the clock by less than, % | 6.99 | 8.85 | 3.61 |
| fd_slower: din rises before / falls after the clock pulse by at least, ps | 5.64 / 2.61 | 6.83 / 3.27 | 5.72 / 1.31 |
| up / dn pulse width (shortest), ps | 49.69 / 54.94 | 41.89 / 47.71 | 47.72 / 53.50 |
| fd_sw's word boundary after the rising clk_word edge, ps | 48.21 | 57.95 | 43.55 |
| ring band 0, GHz (code 0 to 255) | 3.2695 - 4.2252 | 3.2156 - 4.1437 | 3.1995 - 4.1439 |
| ring band 1, GHz (code 0 to 255) | 3.7442 - 4.8120 | 3.6795 - 4.7274 | 3.7248 - 4.7457 |
| cki rising to ckq rising, ps | 60.81 | 61.60 | 61.41 |
| ring bench: fmin / fmax, GHz; overlap | 3.269 / 4.812; 50.3 % | 3.216 / 4.727; 50.0 % | 3.199 / 4.746; 44.4 % |
| band; code that the logic trained to for 8 Gb/s (lane bench) | 0; 192 | 0; 213 | 0; 213 |
<!-- blocks:end -->

The tables below hold more figures of each block, from the block benches' own runs named under
each; they were made on earlier commits, and where a figure differs from the table above (the
sampler's resize, din_buf's and idac's repairs and the front-end benches' clocks came after
them), the table above is the present design's. The tables give the
runs named under each (schematic, pre-layout).

Front end and samplers (`python3 -m skacq.frontend --corner C`, commit 302e941; the dinb rows from
the lane benches' block measurements of the signoff run below, commit 9a9f275; the pulse from a
least-squares fit of one 193-bit PRBS7 run through the channel, rx_term, ctle and the four
samplers clocked by four real clk_buf, with din_buf; the noise from `.noise` with KLU off,
1 MHz to 50 GHz; the aperture by bisection on a step through zero at the sampler's input):

| figure | tt | ss | ff |
|---|---|---|---|
| main cursor at the slicer input, mV (after the bit leaves the transmitter, ps) | 130.33 (4300.8) | 168.36 (4312.5) | 97.21 (4296.9) |
| cursors -1 / +1 / +2 / +3, mV | 1.81 / -13.00 / -6.11 / -0.44 | 5.47 / -9.02 / -6.13 / -0.01 | 1.15 / -4.94 / -0.91 / 1.17 |
| fit residual, mV rms (the CTLE is not linear) | 2.87 | 6.01 | 1.40 |
| din delay after the slicer-input crossing, rising / falling, ps | 29.37 / 28.04 | 30.48 / 31.82 | 32.21 / 24.41 |
| dinb delay after a data fall (its rise) / a data rise (its fall), ps | 29.36 / 28.05 | 30.46 / 31.83 | 32.19 / 24.42 |
| narrowest lone bit as fd_faster takes it (din's rise to dinb's rise), ps | 121.52 | 120.26 | 120.52 |
| input-referred noise at the slicer input, mV rms (front end; sampler) | 2.45 (1.01; 2.24) | 2.05 (0.92; 1.83) | 3.11 (1.15; 2.89) |
| sampler aperture after the clock's rising mid-rail crossing, +-10 mV, ps (10-90 % width) | 1.85 (9.06) | 3.69 (9.53) | 0.15 (8.57) |

The sampler's noise is an estimate: 8kT gamma over the integral of the input pair's gm over the
integration phase, gm from the devices' operating point in a transient of the real sampler and
gamma from `.noise` on one pair device; flicker noise, the tail, the cross-coupled devices and the
regeneration are left out. The samplers' offsets in the model are drawn from the specification's
limit, 12 mV sigma, with a fixed seed: more than the sampler bench measures (below).

Frequency detector (`python3 -m skacq.fdmeas --corner C`, commit 81feb50; windows by bisection
of isolated '010' and '101' bits under bench quadrature clocks, fd_sw under bench flag pulses):

| figure | tt | ss | ff |
|---|---|---|---|
| fd_faster window after cki rises, ps (at 4 GHz) | 16.2 - 128.9 | 19.7 - 128.8 | 13.5 - 129.8 |
| fd_faster window after ckq rises, ps | 16.9 - 128.1 | 20.4 - 128.1 | 14.8 - 129.0 |
| widest window, ps | 112.7 | 109.2 | 116.3 |
| narrowest lone bit that fd_faster sees at lock, ps (flag_rates) | 120.4 | 119.6 | 120.6 |
| margin at lock, ps | 7.7 | 10.4 | 4.2 |
| dead zone: no up while the data are faster than the clock by less than | 6.1 % | 8.4 % | 3.4 % |
| fd_slower: din rises before cki (ckq) rises by at least, ps | 5.6 (5.5) | 6.8 (6.1) | 5.7 (5.6) |
| fd_slower: din falls after cki (ckq) falls by at least, ps | 0.0 (2.6) | 1.3 (3.3) | -0.7 (1.3) |
| up pulse width, ps | 49.7 - 110 | 41.9 - 111 | 47.7 - 110 |
| dn pulse width, one phase (both phases in turn), ps | 55 - 65 (120) | 48 - 66 (118) | 54 - 65 (121) |
| fd_sw's word boundary after the rising clk_word edge, ps (words of rising / falling parity) | 49.8 / 46.6 | 59.9 / 56.0 | 44.4 / 42.7 |
| shortest flag pulse still caught, up / dn, ps | 14.0 / 17.3 | 17.9 / 21.7 | 12.4 / 15.7 |

- The window starts 13.5 to 20.4 ps after the clock's rising edge (the arming's release and a
  latch) and ends on ckib's (ckqb's) rise plus a gate delay, so at a clock of period T it is
  T/2 less a fixed deficit: it widens as the clock slows, which is how the detector measures
  frequency. The model takes it so.
- The benches print the dead zone from their own pulse run (blk_dead_zone_edge_pct: the widest
  window against the narrowest lone bit as fd_faster takes it in 128 UI of PRBS7): 7.05 / 8.87 /
  3.36 % in the signoff run below, against 6.1 / 8.4 / 3.4 % from the longer sweep of the table.
- The dead zone is set against real data: the window is narrower than the narrowest lone bit
  that the channel's data give at lock at every corner, so no up comes at lock (none came in any
  sweep, up to 15 % fast, whose counts are too few to show the rate: below), and the frequency
  detector always hands over with the clock slow, by less than the dead zone. The logic acquires
  the rest (below).
- dn comes at lock and at any rate, about 1 to 2 pulses a ns, from PRBS's '11' runs (fd_slower
  flags a whole clock pulse inside a '1'), until the first up sets SW: as in the paper's Fig. 5,
  dn means something only before the first up.
- fd_sw counts each flag pulse in exactly one word: a latch on each flag takes the word's parity
  as the pulse rises, two catchers a flag take turns, and a register reads the finished one at
  the falling edge of clk_word. Every pulse of every capture test, at every corner, was read in
  one word; a pulse of the old cell that started -10 to +2 ps from the clk_word edge at tt was
  lost (doc/notes/fd-sw-capture.md).
- One flag a word: the logic sees "at least one up (dn) in the word", not how many pulses nor how
  long they were. The paper's analysis of the detector (section 2.4) rests on the pulse count and
  width (the charge that DN and UP pump); here the frequency loop steps a fixed K_F a flagged
  word, so that analysis does not carry over, and the lock time comes from the model instead.

The frequency detector's flag rates against offset: on transistors (skacq.fdmeas.flag_rates, the
clock swept from 10 % fast to 15 % slow against the channel's data at 8 Gb/s in one 16 ns run,
about 2.7 ns an offset) the counts are a few pulses an offset, no up at all; the model's curve
(skacq.link.fd_flag_rates from the same windows) is printed beside it by `make fd-rates` (the
model bench with --rates, about 450 CPU s a corner, which CI does not run; fdr_* lines) and
plotted below. The transistor counts are samples, not rates: a rate
curve near the dead zone (a few hundredths of a pulse a ns) needs microseconds a point (known
limitations, at the end).

![Flag rates against offset, transistors (one sweep) and model, tt (make model-plots)](plots/fd_rates.png)

Clock (`python3 -m skacq.ring`, commit 4890b7b; six runs of 4 ns a corner; the ring table for the
model from codes 0, 64, 160 and 255 of each band by a monotone cubic, skacq.ring.table):

| condition | band 0, GHz | band 1, GHz | fmin (margin to 3.5) | fmax (margin to 4.5) | overlap | code for 4 GHz | step a code at 4 GHz |
|---|---|---|---|---|---|---|---|
| tt | 3.274 - 4.229 | 3.749 - 4.816 | 3.274 (6.5 %) | 4.816 (7.0 %) | 50.3 % | band 1, 57 | 0.108 % |
| ss (0 C) | 3.217 - 4.144 | 3.681 - 4.728 | 3.217 (8.1 %) | 4.728 (5.1 %) | 49.9 % | band 1, 74 | 0.105 % |
| ff (100 C) | 3.209 - 4.154 | 3.735 - 4.757 | 3.209 (8.3 %) | 4.757 (5.7 %) | 44.3 % | band 1, 62 | 0.104 % |
| ss at 100 C (make corners-cross) | 3.336 - 4.139 | 3.823 - 4.725 | 3.336 (4.7 %) | 4.725 (5.0 %) | 39.4 % | | |
| ff at 0 C (make corners-cross) | 3.146 - 4.179 | 3.634 - 4.775 | 3.146 (10.1 %) | 4.775 (6.1 %) | 52.8 % | | |

- The two pairings that the corners leave out (ss hot, ff cold) are run by `make corners-cross`,
  which CI does not run; the ss 100 C row is from `signoff sim signoff/skacq.toml ring --corner ss
  --at temp=100`, the ff 0 C row from the same bench with the header's temperature at 0 C.
- The table against the slice's own clock (skacq.ring.slice_clock, the whole slice at the table's
  code for 4 GHz): -0.024 % (tt), -0.028 % (ss), +0.033 % (ff), within a third of a code, so the
  model's ring table is made on the clock path alone (doc/notes/clock-table.md). The clock loads
  in the slice, measured as charge a cycle over vdd: cki 3.7 fF, ckib 2.8, ckq 2.1, ckqb 2.1 (tt);
  cki duty 49.8 to 49.9 %, cki to ckq 87 to 89 degrees.
- The DAC is monotonic at every condition (bench idac_dnl, all 256 codes, reltol 1e-5): smallest
  step 0.81 / 0.97 / 0.35 LSB (tt / ss / ff), 0.56 at ss 100 C, 0.82 at ff 0 C.
- Supply of the clock path at 4 GHz, tt: about 0.42 mA (idac and ring 224 to 271 uA over the
  codes of band 1, four clk_buf about 150 uA, bias_gen's DAC branch about 20 uA).

## The sampler's offset

The sampler bench (`python3 -m skacq.sampler`, the signoff bench `sampler`, at tt, ss and ff)
gives each of the sampler's 23 transistors a threshold offset delvtrand = z sigma_vt_fin /
sqrt(fins), z a standard normal draw and fins = nfin x nf x m of that device, with sigma_vt_fin =
25 mV (the specification's stated mismatch) and 50 fixed seeds (numpy's default_rng([20261218,
k]) for seed k). In these models a positive delvtrand lowers the threshold's magnitude. Each
seed's input offset is found by bisection of a differential DC input, from +/-128 mV to 0.125 mV,
at the slicer's common mode of the corner, behind the ctle's output resistance and capacitance,
with q loaded as in the slice. The 4 GHz clock is a pulse with clk_buf's edges in the slice behind
300 ohm; the bench checks its edges at the pin against a real clk_buf's in the same deck.
offset_sigma_mv is the rms of the 50 offsets about zero, so a systematic offset counts in it.

| sampler bench, transistors (the signoff run of the results table, commit ce879a8) | tt | ss | ff |
|---|---|---|---|
| offset_sigma_mv, rms about zero (limit 12) | 7.13 | 6.59 | 7.94 |
| mean / std / largest, mV | -0.48 / 7.19 / -14.19 | -0.42 / 6.64 / -13.19 | -0.62 / 8.00 / -17.19 |
| samples (seeds) | 50 | 50 | 50 |

- The first sizes (pair 12 fins, latch 6 and 4, precharge 2 and 1) gave 14.14 / 10.65 / 16.43 mV
  on the same bench with a real clk_buf for each seed's clock: tt and ff over the limit. Each
  device's share, from a run that shifts one device's threshold by 20 mV at a time
  (`--sensitivity 0.02`): the pair 49 / 75 / 37 % of the variance, the latch NMOS 47 / 24 / 55 %
  (0.69 / 0.40 / 0.86 mV of offset a mV of threshold), the latch PMOS 4 / 2 / 8 %.
- The kept sizes: pair 32 fins, latch NMOS 12 and PMOS 8, precharge 4 and 2, the tail left at 16
  fins, so that the pair runs at a lower density and builds more of the difference before the
  latch takes it: the pair's share is now 65 / 69 / 53 %, the latch NMOS's 31 / 28 / 40 % (0.42 /
  0.39 / 0.53 mV a mV). Three attempts (13 sizes) are in doc/notes/sampler-offset.md. What it
  cost: clock to q 20.4 - 28.4 / 25.9 - 36.3 / 17.3 - 23.9 ps (0.7 to 1.3 ps longer), the four
  samplers' supply 54.1 / 47.7 / 64.8 uA at 4 GHz (from 33.3 / 30.2 / 39.0), the clock pin 1.51 /
  1.30 / 1.81 fF (bench datapath_prbs); the ctle's ideal output capacitors went from 20 to 18 fF a
  side, the 1.8 fF that the larger pairs' gates add.
- The bench clock in place of a real clk_buf a seed cut the bench from 680 - 900 to 219 - 289 CPU
  s a corner (the signoff run); against the clk_buf version the figures moved by +0.07 / -0.32 / -0.11 mV (at ss
  single seeds by up to 1.3 mV; the cause was not found: doc/notes/sampler-offset.md).
- The link model draws its samplers' offsets from the specification's 12 mV, not from these
  figures: its error-rate estimates assume more offset than the bench measures.

## The logic

cdr_ctrl (rtl/cdr_ctrl.sv and its four modules) runs on clk_word (500 MHz); 1 LSB is one DAC code,
about 0.1 % of the ring's frequency near 4 GHz; the code registers carry 8 fractional bits.
Synthesis (`make logic-synth`: yosys with read_slang, synth) passes with no latch and no multiple
driver, 1638 generic cells (run on commit ce879a8).

States (the state output):

```
 reset / en low ─► IDLE ─en─► CLEAR (fd_en 0, 2 words) ─► BAND (band 1 code 0, 48 words: up? keep band 1 : band 0 code 255)
                                 ▲                            │ (a warm start skips BAND)
                                 │                            ▼
                                 │                          FREQ (fd_en 1: +K_F,up a word with fd_up, -K_F,dn with fd_dn)
                                 │      saturated, flags still pushing: the other band once, else ─► FAIL (cal_fail 1)
                                 │                            │ 16 words with no flag (the paper's frequency lock)
                                 │                            ▼
                                 ├── no catch ◄──────────── SWEEP (fd_en 0; integral swept up K_S a word, K_P,sweep)
                                 │   (top of band 1 twice ─► FAIL)   │ votes fight the sweep (catch): back off K_B
                                 │                            ▼
                                 │                          FINE (sweep K_S,fine a word) ─ no catch in 24 LSB ─► SWEEP
                                 │                            │ catch
                                 │                            ▼
                                 │                          SETTLE (64 words) ─► CHECK (offsets -K_PR, +K_PR, integral held)
                                 │                                                 │ answered        │ not answered: back off, FINE
                                 │                                                 ▼
                                 └──── lost lock (integral drift > 24 LSB, ──── LOCK (lock 1; a check when the votes'
                                        votes one way 64 words, 2 failed checks)      sign turns over 28 times in 64 words)
```

Loop equations (gains as the parameters of rtl/cdr_ctrl.sv):

| loop | equation | gains |
|---|---|---|
| frequency | f[n+1] = f[n] + K_F,up fd_up[n] - K_F,dn fd_dn[n] (1 - fd_up[n]) | K_F,up = 8 LSB, K_F,dn = 2 LSB |
| phase, votes | v[n] = sum(up[n]) - sum(dn[n]) (-16 to 16 a word) | |
| phase, integral | i[n+1] = i[n] + K_I v[n] + K_S s[n] (the sweep s only in SWEEP and FINE; held in CHECK) | K_I = 1/32 LSB a vote; K_S = 1/2 LSB (coarse), 1/8 LSB (fine) a word |
| phase, output | y[n+1] = i[n+1] + K_P sign(v[n]) + K_PR probe[n] | K_P = 2 LSB (4 LSB in the coarse sweep), K_PR = 1.5 LSB |
| code | code[n+1] = first-order sigma-delta of y[n+1] on clk_word (dithers the LSB) | 8 fractional bits |

- Fractional bits and a sigma-delta, not a wider DAC: the idac stays 8 bits (its monotonic steps
  were hard enough to hold over the corners), and the dither moves the phase by about 0.016 UI a
  word a code, far inside the eye.
- Latency: the votes of the word read at a clk_word edge set the code presented after that edge,
  which acts from the second cki period after the one whose votes it took: two words from a
  vote to its effect on the clock (the model has the same).
- Bandwidth: a bang-bang loop has no linear bandwidth. Its proportional step, 2 LSB, is about
  0.2 % (1815 ppm at the lock code at tt, the model bench's jtol_kp_step_ppm), which slews the
  phase by about 0.03 UI a word, 1.6e7 UI/s: enough alone to follow 1 UIpp of sinusoidal jitter
  up to about 5 MHz; the integral adds to it.
- The detector's dead zone is acquired by the upward sweep: the frequency detector hands over
  with the clock slow by up to the dead zone; the integral then sweeps up, 1/2 LSB a word, until
  the votes fight the sweep (the clock has passed the data rate and the phase loop holds it);
  it backs off 4 LSB and sweeps again at 1/8 LSB a word, slowly enough for the loop to hold the
  phase at once; after 64 words a check offsets the code by -1.5 and +1.5 LSB with the integral
  held, and a held phase answers each with its proportional steps against it. Only then is lock
  raised, so lock means that the phase loop holds the data.
- Lost lock: with fd_en low the detector is cleared and can't see the rate, and balanced votes
  look alike in a held lock and in a slip, so the logic watches the votes' sign: a held loop turns
  it over 0.2 to 0.35 times a word, a slipping one 0.45 to 0.7; 28 turns in 64 words start a check,
  and two failed checks in a row, an integral 24 LSB from the lock code, or votes one way for 64
  words restart the acquisition (28 turns in 64 words since commit 848d4af: with 24, on the
  present sampler and front end, a held lock from band 0 code 0 at tt started checks that failed
  twice and dropped it; doc/notes/logic-lock-check-reversals.md). A step of the far end's rate under about 1 % is not noticed: the
  loop pulls itself in, with up to about 200 words of errors while lock stays high (on
  the known limitations at the end).
- Calibration failure: a code saturated with the flags still pushing (8 up pushes at a top, 512 dn
  pushes at a bottom: dn before the first up means little, and near a simple ratio of clock to
  data the first up comes late: band 0's bottom at ff is 3.1995 GHz, 2.5004 bits a clock period,
  where the lone bits drift past the windows by 1 UI in about 400 words; with 96 the model found
  no up there in time and failed at -300 ppm: doc/notes/logic-sat-dn.md) moves once to the other
  band or fails;
  a sweep that tops band 1 in two acquisitions in a row fails. FAIL holds cal_fail 1 and lock 0
  until en falls or reset. A data rate less than the dead zone above band 0's bottom gets no up
  even at band 0 code 0 and also ends in FAIL; at 8 Gb/s the clock is 22 % or more above band 0's
  bottom at every corner.

### The logic through the stock flow

The flow bench (`python3 -m skacq.flow`, the `flow` bench of signoff; `make flow`) takes cdr_ctrl
through OpenROAD-flow-scripts' stock asap7 platform by one configuration (flow/config.mk,
flow/constraint.sdc, flow/post_cts.tcl): synthesis with Yosys's slang front end at the SS
Liberty, then floorplan, placement, clock tree, repair of setup and hold at both corners,
global and detailed routing and fill. Then flow/sta_corner.tcl reads the final database and the
parasitics that the flow extracted from the routed wires. It runs once with only the slow (SS)
Liberty loaded and once with only the fast (FF) one. The bench reads every figure from the
flow's own reports; a missing report or an unparsed line fails.

Choices, and why:
- clk_word at 2000 ps (the SDC is in ps and fF), 20 ps of uncertainty, derates 0.95 early and
  1.05 late on cells and nets.
- Inputs: the deserialiser's words change 28 to 53 ps after clk_word's rise at its pins (the
  deserialiser's header, ff to ss), so -min 25 and -max 60 ps. The detector's flags (fd_sw)
  change at clk_word's fall: the same from the falling edge. The host's controls and the reset's
  release come from registers on clk_word: 0 to 400 ps.
- Outputs: code, band and fd_en go to the ring's DAC and the detector, which must settle within
  the word, so they get half the word (1000 ps). lock, cal_fail and state go to the host: 400 ps.
  Each input is driven by a 2x buffer, and each output carries 2 fF.
- Cells: the low-threshold cells, with the super-low ones for repair_timing's swaps. With the
  regular ones, the word's votes through the phase loop take 2.7 ns at SS before any wire
  (doc/notes/flow-vote-sum-timing.md).
- Die: a square core at 40 % utilisation (about 25 by 25 um), which leaves room for the tree
  and the hold buffers. Hold is repaired with a 10 ps margin after the tree, with the SDC read
  again once the tree is built.

<!-- flow:begin -->
From the flow bench of `signoff run signoff/skacq.toml` on a clean clone of commit `ce879a8`
(the CI run of the results table), as its log printed them:

| figure | value | row (limit) |
|---|---|---|
| routing violations after detailed routing | 0 | flow_violations (at most 0) |
| clk_word's period as the timer read it | 2.000 ns (500 MHz) | flow_period (at most 2.0 ns) |
| derate, early and late, cells and nets | 5 % (0.95 / 1.05) | flow_derate (at least 5 %) |
| worst setup slack, slow corner (SS Liberty alone) | +0.1226 ns (dn[1] to u_phase.code[4]: the votes through the phase loop) | flow_setup_slow (at least 0) |
| worst hold slack, slow corner | +0.0376 ns | flow_hold_slow (at least 0) |
| worst setup slack, fast corner (FF Liberty alone) | +0.7184 ns | flow_setup_fast (at least 0) |
| worst hold slack, fast corner | +0.0099 ns (u_lock.pushing[3] to itself; the hold repair aimed at 10 ps) | flow_hold_fast (at least 0) |
| standard cells (fill aside) / their area | 2115 / 238.4 um2 | |
| die / the cells' share of the core | 620.1 um2 (about 24.9 um square) / 46.0 % | |
| power at 500 MHz, slow / fast corner | 1.31 / 1.91 mW | |
| the flow's CPU time / wall time (2 threads, beside the other benches) | 1158 CPU s / 805 s | |

The power is the flow's own report_power. It is vectorless: the timer's default activity on
every input, not the votes and words of a locked lane. So it is an upper estimate for the logic.
It is not part of the energy row, which counts the transistor slice from pad to word
(0.118 pJ/bit at tt). At 8 Gb/s, 1.31 to 1.91 mW would add 0.16 to 0.24 pJ/bit.
<!-- flow:end -->

![The routed cdr_ctrl, metals M1 (grey) to M7, from the flow's 6_final.gds of the CI run on ce879a8 (make layout-plot)](plots/layout.png)

## The link model

skacq/link.py, bit by bit, one clk_word period a call, in the order of the signal path (each
equation in its function's docstring):

| block | equation |
|---|---|
| transmitter | bit k's edge at t_k = (k + phase) UI / (1 + ppm 1e-6) + (A/2) UI sin(2 pi f_sj t_k); PRBS7 or PRBS31 |
| front end | v(t) = dc + sum_k (a_k - a_k-1)/2 s(t - t_k), a_k = +-1, s the step response made of the measured pulse, s(t) = sum_j>=0 2 p(t - j UI): each jittered or offset edge moves only its own transition |
| samplers | d = sign(v(t_clk + t_ap) + n - o_i), n ~ N(0, sigma_n) seeded, o_i ~ N(0, 12 mV) once a run, seeded |
| votes | upe = d0(n) != d1(n) and e0(n) == d1(n), ..., as bbpd.sp; up = clock late |
| detector | the data edges at the slicer-input zero crossings plus the limiter's delays, as each half takes them (fd_faster: a data rise on din's rise, a fall on dinb's rise; fd_slower: both on dinb); up when both edges of a lone bit lie in [c + t_fs, c + T/2 + t_fe - T0/2]; dn when din is high from t_lead before a clock's rise to t_lag after its fall; SW set by the first up masks dn; fd_en low clears both |
| fd_sw | a pulse counts in the word whose boundary window holds its start |
| deserialiser | data(2j) = d0, data(2j+1) = d1 of cki period j of the word; the vote word one cki period behind |
| ring | a phase accumulator at f(band, code) from the ring table, each edge with random jitter sigma_t = 0.01 UI rms (stated, independent from edge to edge); ckq from cki by the measured I/Q delay; a new code acts from the clk_word edge at which the logic presents it |
| error-rate estimate | P = Q(\|v_det - o\| / sqrt(sigma_n^2 + (dv/dt sigma_t)^2)) a data sample, the run's estimate the mean of P |

The cocotb driver (skacq/loop.py, cocotb 2.1 on Icarus 13) applies each word to cdr_ctrl, clocks
it once, and gives its band, code and fd_en to the next word. A word of the model costs about
0.4 to 0.7 ms of CPU (doc/notes/model-word-cost.md). The stated assumptions: the clock's random
jitter (0.01 UI rms an edge), the samplers' offset sigma (the specification's 12 mV), the
input-referred noise (from `.noise` at the corner), and the noiseless transistor runs behind the
pulse; an error rate from the model is an estimate at those.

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

## The lane and the model at each corner

The lane bench (`python3 -m skacq.lane --bench lane`, the `lane` bench of signoff; skacq/lane.py)
measures the blocks at its corner, fits the link model, lets the logic train on it (a cold
acquisition from the band selection, PRBS31 at 8 Gb/s; skacq.acquire.train), and runs the whole
transistor slice, rx_slice, at the band and the code the logic found (the mean of the last
256 locked words, rounded: the DAC pins are static in the transistor run):

1. the front end alone gives the delays from the transmitter to the slicer input and to the pads
   (160 bits), side by side with the block measurements;
2. the operating point of the slice without its clocked logic gives the start state of every
   lane deck (the whole slice's operating point does not converge: doc/notes/lane-operating-point.md),
   the channel's lines start at the pads' level of that state, and no `.option rshunt` is used
   (the deserialiser's outputs are static: doc/notes/datapath-rshunt.md); a 4 ns phase run gives
   the phase of cki's edges;
3. the transmitter is delayed so that the eye centre at the slicer input meets cki's and ckib's
   edges at the middle of the compared window: the stand-in for the phase loop, which is closed
   only in the model; the clock runs open-loop at the trained code;
4. two lane runs side by side send PRBS7 from bit 0 and from bit 64, and every bit of every
   16-bit word read 50 ps before each rising clk_word edge is compared with the bits sent
   (skacq.checker); each run compares 9 words, 144 bits;
5. the model's slicer-input eye is taken over the same bits and windows and compared with the
   transistors'.

It prints bit_errors and bits_compared (summed), eye_height_mv and eye_width_ui at the slicer
input over the compared bits' own windows (each centre classed by the bit sent), latency_ui (the
centre of data0's bit at the pads to the rising clk_word edge at which the logic reads its word),
energy_pj_per_bit (all supply current of the slice over the compared words, times vdd, over the
bits), eye_height_error_pct and eye_width_error_pct (model against transistors), and the block
figures (blk_*).

The model bench (`python3 -m skacq.lane --bench model`) takes the same block measurements (made
once a corner for the lane, model and logic benches), then runs the model with the real logic from 23 starting points (codes 0
and 255 of each band and two mid-band codes as warm starts, and the paper's cold start with three
seeds, at -300, 0 and +300 ppm; 3000 words each, PRBS31) and the jitter-tolerance search (after a
lock, 5 MHz sinusoidal jitter stepped 0.2 to 2.0 UIpp, 500 words each; an amplitude passes when
lock holds, no bit is wrong or slips, and the estimated error rate stays at or below 1e-12).

Figures of the lane and the model, from `signoff run signoff/skacq.toml` on a clean clone of
commit `ce879a8` (`.ci/run`, finished 2026-12-19 16:42 UTC, the run of the results table below;
every figure but the CPU times is the same as in the run on 848d4af), each corner's bench log as
printed; the lane and the eyes on transistors (schematic, pre-layout), the training, lock and
jitter tolerance on the model with the real logic:

| | tt | ss | ff |
|---|---|---|---|
| band; code that the logic trained to on the model (its lock time, model) | 0; 192 (1.70 us) | 0; 213 (1.67 us) | 0; 213 (1.50 us) |
| the model's ring table at that code / cki in the lane runs, GHz | 4.00014 / 3.99919 | 3.99923 / 3.99883 | 4.00159 / 4.00024 |
| bit errors / bits compared (transistors) | 0 / 288 | 0 / 288 | 0 / 288 |
| slicer-input eye, transistors, mVppd / UI | 205.5 / 0.903 | 287.4 / 0.895 | 158.4 / 0.917 |
| the same bits' eye, model, mVppd / UI | 208.3 / 0.906 | 289.5 / 0.914 | 157.2 / 0.917 |
| model against transistors, height / width | 1.36 % / 0.25 % | 0.72 % / 2.16 % | 0.78 % / 0.02 % |
| sampling phase in the eye, UI | 0.505 | 0.500 | 0.498 |
| latency, UI | 31.93 | 32.03 | 31.88 |
| energy, pJ/bit | 0.118 | 0.098 | 0.149 |
| vcm over the compared bits, mV (doc/notes/lane-vcm-level.md) | 540.00 | 513.00 | 534.86 |
| bits simulated (two runs) / lane CPU s per simulated bit | 429 / 4.84 | 429 / 5.22 | 429 / 4.91 |
| lock from 23 starting points, worst (start), model | 3.226 us (band 1 code 255, +300 ppm) | 2.892 us (band 1 code 255, +300 ppm) | 3.623 us (band 0 code 0, -300 ppm) |
| false locks / starts that did not lock, model | 0 / 0 | 0 / 0 | 0 / 0 |
| jitter tolerance at 5 MHz, estimate at 1e-12, model | 1.5 UIpp | 1.5 UIpp | 2.0 UIpp |
| its assumptions: clock RJ / input-referred noise / proportional step | 0.0100 UI rms / 1.88 mV rms / 1815 ppm | 0.0100 UI rms / 1.61 mV rms / 1740 ppm | 0.0100 UI rms / 2.37 mV rms / 2081 ppm |
| block measurements' CPU s (made by the lane bench, read by the model bench) | 480 (read: lane 0, model 1) | 504 (read: lane 0, model 1) | 485 (read: lane 0, model 1) |
| bench CPU s, lane / model | 2729 / 83 | 3146 / 88 | 2750 / 83 |

- The jitter tolerance is the largest amplitude of the search that passed with every smaller
  one: 1.5 UIpp at tt and ss (2.0 UIpp failed there), and at ff every amplitude of the search
  passed, up to its largest, 2.0 UIpp. No amplitude between them was run.
- The eye is largest at ss, where the CTLE's gain is highest (main cursor 168.7 mV against 129.8
  at tt and 93.0 at ff).
- The logic bench (no corner, around the model fitted at tt by its own block measurements): 10
  cases, 0 failures, cal_fail raised and lock low in the case of a rate below both bands, no X or
  Z output after reset in Icarus (33 CPU s of its own: it reads the lane bench's block
  measurements at tt). The planted vote-sign slip turned its failures row to a fail (the run's
  faults check: 8 failures).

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

The plots of the model come from `make model-plots` (the model bench at tt, commit 7237af3), the
eye from the signoff run of the table.

Cost: the lane decks take 4.8 to 5.2 CPU s per simulated bit at 1.5 ps of maximum step (1379
transistors; doc/notes/lane-cost.md), against a budget of about one CPU second a bit; the excess
stands in signoff/pending (lane-cpu-budget).

## Margins with the wire loads doubled

On ASAP7 no analog block is drawn, so a layout's effect is estimated by doubling the wire load
that every local net of every block carries, from the specification's 0.15 fF to 0.3 fF (the
parameter cwire), and rerunning every transistor bench and the model fitted to them at tt, ss
and ff (`make wires2x`, which CI does not run; then `make margins`). The table gives each row's
figure at 1x, from the signoff run of the results table, and at 2x, from that run; the margin is
a share of the limit (for a limit of 0, in the row's unit), and the move is 2x less 1x.

<!-- wires2x:begin -->
1x: From `signoff run signoff/skacq.toml` (signoff 1.4), finished 2026-12-19 13:04 UTC, on commit `d49d6b9ba42d`; its last line: **SIGNOFF FAIL**.

2x: `signoff sim signoff/skacq.toml lane ring sampler model --at cwire=0.3e-15 -j 8` (make wires2x), started 2026-12-19 12:52 UTC on commit `d49d6b9ba42d`
Finished 2026-12-19 13:33 UTC; signoff sim exited 1.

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
| eye_height | ss | at least 140 mVppd | 287.4 mVppd | 288.3 mVppd | +105.3 % | +105.9 % | +0.9 mVppd; margin +0.6 % |
| eye_width | ss | at least 0.55 UI | 0.895 UI | 0.897 UI | +62.7 % | +63.1 % | +0.002 UI; margin +0.4 % |
| latency | tt | at most 48 UI | 31.93 UI | 31.99 UI | +33.5 % | +33.4 % | +0.06 UI; margin -0.1 % |
| latency | ss | at most 48 UI | 32.03 UI | 32.11 UI | +33.3 % | +33.1 % | +0.08 UI; margin -0.2 % |
| latency | ff | at most 48 UI | 31.88 UI | 31.86 UI | +33.6 % | +33.6 % | -0.02 UI; margin +0.0 % |
| energy | tt | at most 1.5 pJ/bit | 0.118 pJ/bit | 0.123 pJ/bit | +92.1 % | +91.8 % | +0.005 pJ/bit; margin -0.3 % |
| agree_height | tt | at most 20 % | 1.36 % | 0.08 % | +93.2 % | +99.6 % | -1.28 %; margin +6.4 % |
| agree_height | ss | at most 20 % | 0.72 % | 0.52 % | +96.4 % | +97.4 % | -0.2 %; margin +1.0 % |
| agree_height | ff | at most 20 % | 0.78 % | 4.74 % | +96.1 % | +76.3 % | +3.96 %; margin -19.8 % |
| agree_width | tt | at most 20 % | 0.25 % | 0.11 % | +98.8 % | +99.5 % | -0.14 %; margin +0.7 % |
| agree_width | ss | at most 20 % | 2.16 % | 2.22 % | +89.2 % | +88.9 % | +0.06 %; margin -0.3 % |
| agree_width | ff | at most 20 % | 0.02 % | 0.43 % | +99.9 % | +97.9 % | +0.41 %; margin -2.0 % |
| ring_low | tt | at most 3.5 GHz | 3.269 GHz | 3.147 GHz | +6.6 % | +10.1 % | -0.1223 GHz; margin +3.5 % |
| ring_low | ss | at most 3.5 GHz | 3.216 GHz | 3.051 GHz | +8.1 % | +12.8 % | -0.1647 GHz; margin +4.7 % |
| ring_low | ff | at most 3.5 GHz | 3.199 GHz | 3.131 GHz | +8.6 % | +10.5 % | -0.0684 GHz; margin +2.0 % |
| ring_high | tt | at least 4.5 GHz | 4.812 GHz | 4.556 GHz | +6.9 % | +1.2 % | -0.2558 GHz; margin -5.7 % |
| ring_high | ss | at least 4.5 GHz | 4.727 GHz | 4.396 GHz | +5.1 % | -2.3 % (missed) | -0.3313 GHz; margin -7.4 % |
| ring_high | ff | at least 4.5 GHz | 4.746 GHz | 4.568 GHz | +5.5 % | +1.5 % | -0.1773 GHz; margin -3.9 % |
| ring_overlap | tt | at least 10 % | 50.34 % | 55.83 % | +403.4 % | +458.3 % | +5.489 %; margin +54.9 % |
| ring_overlap | ss | at least 10 % | 50.02 % | 57.21 % | +400.2 % | +472.1 % | +7.189 %; margin +71.9 % |
| ring_overlap | ff | at least 10 % | 44.38 % | 48.48 % | +343.8 % | +384.8 % | +4.096 %; margin +41.0 % |
| sampler_offset | tt | at most 12 mV | 7.129 mV | 6.733 mV | +40.6 % | +43.9 % | -0.396 mV; margin +3.3 % |
| sampler_offset | ss | at most 12 mV | 6.586 mV | 6.267 mV | +45.1 % | +47.8 % | -0.3187 mV; margin +2.7 % |
| sampler_offset | ff | at most 12 mV | 7.939 mV | 7.395 mV | +33.8 % | +38.4 % | -0.5447 mV; margin +4.5 % |
| sampler_seeds | tt | at least 50 | 50 | 50 | +0.0 % | +0.0 % | +0; margin +0.0 % |
| sampler_seeds | ss | at least 50 | 50 | 50 | +0.0 % | +0.0 % | +0; margin +0.0 % |
| sampler_seeds | ff | at least 50 | 50 | 50 | +0.0 % | +0.0 % | +0; margin +0.0 % |
| lock_time | tt | at most 4 us | 6.116 us | 3.962 us | -52.9 % | +0.9 % | -2.154 us; margin +53.8 % |
| lock_time | ss | at most 4 us | 2.892 us | 4.661 us | +27.7 % | -16.5 % (missed) | +1.769 us; margin -44.2 % |
| lock_time | ff | at most 4 us | 3.623 us | 3.063 us | +9.4 % | +23.4 % | -0.56 us; margin +14.0 % |
| lock_time_stretch (stretch) | tt | at most 2 us | 6.116 us | 3.962 us | -205.8 % | -98.1 % (missed) | -2.154 us; margin +107.7 % |
| lock_time_stretch (stretch) | ss | at most 2 us | 2.892 us | 4.661 us | -44.6 % | -133.0 % (missed) | +1.769 us; margin -88.4 % |
| lock_time_stretch (stretch) | ff | at most 2 us | 3.623 us | 3.063 us | -81.2 % | -53.2 % (missed) | -0.56 us; margin +28.0 % |
| lock_starts | tt | at least 20 | 23 | 23 | +15.0 % | +15.0 % | +0; margin +0.0 % |
| lock_starts | ss | at least 20 | 23 | 23 | +15.0 % | +15.0 % | +0; margin +0.0 % |
| lock_starts | ff | at least 20 | 23 | 23 | +15.0 % | +15.0 % | +0; margin +0.0 % |
| false_locks | tt | at most 0 | 0 | 0 | +0 | +0 | +0; margin +0 |
| false_locks | ss | at most 0 | 0 | 0 | +0 | +0 | +0; margin +0 |
| false_locks | ff | at most 0 | 0 | 0 | +0 | +0 | +0; margin +0 |
| jtol_5mhz | tt | at least 0.3 UIpp | 1.5 UIpp | 2 UIpp | +400.0 % | +566.7 % | +0.5 UIpp; margin +166.7 % |
| jtol_5mhz | ss | at least 0.3 UIpp | 1.5 UIpp | 2 UIpp | +400.0 % | +566.7 % | +0.5 UIpp; margin +166.7 % |
| jtol_5mhz | ff | at least 0.3 UIpp | 2 UIpp | 2 UIpp | +566.7 % | +566.7 % | +0 UIpp; margin +0.0 % |

Margins as a share of the limit (a limit of 0: in the row's unit); negative is a miss; the move is the 2x figure less the 1x figure, and the margin's change. Figures from ngspice on the cells' transistor netlists (schematic, pre-layout) and from the link model fitted to block simulations at the same wire load (model rows).
<!-- wires2x:end -->

Both runs are on commit d49d6b9, so that the move is the wire load's alone; the 1x run is the
clean-clone CI run of that commit, whose verdict was FAIL for lock_time at tt (a held lock that
dropped) and for two faults that this caused or that the sampler bench's narrower bounds of that
commit refused. The logic's lock check changed after it (848d4af: T_REV 28 in place of 24,
doc/notes/logic-lock-check-reversals.md); the model rows at 2x were not rerun with it, and the
results table below is the run of that later commit at 1x.

- Two rows miss at 2x: ring_high at ss, 4.396 GHz against 4.5 (the ring's top falls 5 to 7 % with
  the wires, the loads on its own nodes), and lock_time at ss, 4.66 us against 4 (model, with the
  lock check of d49d6b9). A layout would need the ring's top back, by about 2.3 % at ss.
- The eye, latency, energy, sampler offset and jitter tolerance barely move; the ring's bottom
  and the overlap gain; agree_height at ff moves from 0.78 to 4.74 %, still well inside 20 %.

![Each row's margin at 1x and 2x wire load, worst corner, as a share of its limit (make margins)](plots/margins.png)

## Planted faults

Four slips that a designer could make are planted by `signoff run` (its faults check), each a
patch under tests/faults/ applied to a copy of the project; each must turn a row that passes into
a fail. In the signoff run of the results table (a clean clone of commit ce879a8; faults check
4 of 4 caught, 713 s):

| fault | the slip | row it must fail | result |
|---|---|---|---|
| logic_vote_sign | the phase loop's summed votes with the wrong sign (rtl/cdr_ctrl.sv) | logic_failures (logic bench) | caught: 8 failures |
| bias_dac_resistor | bias_gen's RV at half its value (7.6 in place of 15.2 kohm): ib_dac doubles, the ring runs far above its bands (5.11 to 7.07 GHz at ss, ring bench with the slip), and no band and code reaches 4 GHz | lock_time (model) | caught: lock_time 4.566 to 4.716 us over tt, ss and ff (every start unlocked) |
| sampler_pair_side | one side of the sampler's input pair (N2) left at 12 fins when the pair went to 32 | sampler_offset (sampler bench) | caught: offset_sigma_mv 40.5 to 57.5 mV over tt, ss and ff |
| flow_hold_repair | the flow's hold repair dropped to save run time: the repair after the clock tree limited to setup (flow/post_cts.tcl) and the global route's incremental repair skipped (flow/config.mk) | flow_hold_fast (flow bench) | caught: hold slack -0.0692 ns at the fast corner (-0.0934 ns at the slow one; 2006 cells, about 110 fewer, with no hold buffer) |

The bias fault was not caught in the signoff run on 848d4af: its model bench stopped with an
error when no start locked (the jitter-tolerance search refused to run) and gave no figure.
Since f3f3098 a search with no lock before the jitter passes no amplitude, and the bench prints
its figures.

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
  second-order digital loop on the 500 MHz word clock (cdr_ctrl) driving an 8-bit current DAC
  (idac) in place of a control voltage, with fractional bits and a sigma-delta on the LSB. A 7 nm
  chip has no room for nanofarads, and the digital loop's gains are exact at every corner.
- Frequency detector, faster half (section 2.1, Fig. 3): the paper's edge-clocked D-FFs with
  D = VDD are built as their function with static set/reset latches, because PRBS7's runs of up
  to 875 ps would have to be held on leaky dynamic nodes; '010' and '101' share the last stage;
  the UP pulse is held a quarter period longer (cleared by the quadrature phase) so that a reader
  on a 2 ns word clock can catch it. The window is set against the channel's data: narrower than
  the narrowest lone bit at lock at every corner (109 to 116 ps at 4 GHz against 120 ps), so no up
  comes at lock; the price is a dead zone of 3.4 to 8.4 % that the logic's sweep acquires. The
  paper's window is the whole half period; at 8 Gb/s after 14 dB of channel a lone bit at din is
  5 to 10 ps narrower than a bit, and that window would flag at lock.
- Frequency detector, slower half (Fig. 4): the same latch style, for the same reason (a '1' can
  last 7 bits). DN is cleared by the quadrature phase, not by the data's fall (the paper's DN would
  last 0 to 14 ps here); the start side of the enclosed pulse sees the clock through a slower
  inverter pair, so that the enclosure needs only 5.5 to 6.8 ps of lead (skacq.fdmeas.windows).
- SW latch (Fig. 2): kept as the paper has it (set by UP, cleared while EN is low, masks DN once
  set); its outputs become flags, each pulse counted in exactly one word, handed to the logic on
  clk_word, in place of pulses into a charge pump. One flag a word loses the pulse count and
  width on which the paper's acquisition analysis (section 2.4) rests.
- Band selector and lock detector (sections 2.2 and 2.3): logic on clk_word, as the paper draws
  them (band 2 first, kept on up; the lock counter reset by any flag), plus what the digital loop
  and the dead zone need: the sweep and its catch, the lock check, the lost-lock watch and
  calibration failure.
- VCO (section 2.2, Fig. 7): the same delay cell (NMOS pair, PMOS loads biased by a replica), with
  the band bit switching load capacitance; the tail current is a |Vgs|/R reference that rises
  cold and at the slow process, through mirrors at matched drain voltages, so that the bands
  cover 3.5 to 4.5 GHz over the corners; the four phases go to four clock buffers that make
  rail-to-rail clocks for the StrongARM samplers and the CMOS logic, which the paper's CML-level
  clocks could drive directly at 1.8 V.
- Front end: the paper takes data at the chip's input; this slice has a 50 ohm termination and a
  CTLE against the host channel's 14 dB at 4 GHz, and StrongARM samplers in place of the paper's
  flip-flops, since at 0.7 V and 8 Gb/s a latch must regenerate from tens of millivolts.
- Deserialiser: 1:16 of the data and of the votes for the 500 MHz logic; the paper has none.

## Known limitations and open questions

These have no row of the specification and no limit, so they are not on signoff/pending (which
holds figures that miss their limits), but a user of the slice needs them:

- A step of the far end's rate under about 1 % is not seen as a lost lock: the phase loop pulls
  itself in, with up to about 200 words of wrong data while lock stays high. The logic bench's
  lost_lock case steps the rate far enough to be caught (doc/notes/logic-lost-lock.md).
- In the lane's deck the channel draws about 2 uA a leg from rx_term's vcm. Over the compared
  bits vcm read 540.00 / 513.00 / 534.86 mV at tt / ss / ff in the signoff run on 848d4af,
  against the divider's 540 / 513 / 567 mV (bench bias_gen_op). The same channel with rx_term
  and ctle alone does not draw it, and no cause was found (doc/notes/lane-vcm-level.md). The
  slicers' common mode is the CTLE's output, so no lane row moves with it.
- The frequency detector's flag rates on transistors are one 16 ns sweep a corner: a few pulses
  an offset, and no up at all below +15 %. That is too few for a rate curve. The model's curve
  stands on the measured windows and din's lone bits, and is checked against the transistors by
  these counts only, in `make fd-rates` and `make model-plots`, not in CI
  (doc/notes/fd-rates-cost.md).

## Results

<!-- results:begin -->
From `signoff run signoff/skacq.toml` (signoff 1.4), finished 2026-12-19 16:42 UTC, on commit `ce879a863b6e`; its last line: **SIGNOFF PASS**.

| Row | What | Limit | Value (worst) | Unit | Corner (worst; all run) | Source | Status |
|---|---|---|---|---|---|---|---|
| prbs_typical | PRBS7 bit errors at the word output, transistors, typical corner | at most 0 | 0 |  | tt | transistors | met on the schematic |
| prbs_typical_bits | bits compared with those sent, transistors, typical corner | at least 254 | 288 | bits | tt | transistors | met on the schematic |
| prbs_corners | PRBS7 bit errors at the word output, transistors, every corner | at most 0 | 0 |  | tt; tt, ss, ff | transistors | met on the schematic |
| prbs_corners_bits | bits compared with those sent, transistors, every corner | at least 254 | 288 | bits | tt; tt, ss, ff | transistors | met on the schematic |
| eye_height | slicer-input eye height, transistors | at least 140 | 287.4 | mVppd | ss | transistors | met on the schematic |
| eye_width | slicer-input eye width, transistors | at least 0.55 | 0.895 | UI | ss | transistors | met on the schematic |
| latency | pad-to-word latency, transistors | at most 48 | 32.03 | UI | ss; tt, ss, ff | transistors | met on the schematic |
| energy | energy per bit, pad to word, with ring, DAC and clock buffers, transistors | at most 1.5 | 0.118 | pJ/bit | tt | transistors | met on the schematic |
| agree_height | model against transistors: slicer-input eye height, at the same corner | at most 20 | 1.36 | % | tt; tt, ss, ff | model against transistors | met on the schematic |
| agree_width | model against transistors: slicer-input eye width, at the same corner | at most 20 | 2.16 | % | ss; tt, ss, ff | model against transistors | met on the schematic |
| ring_low | ring with its current DAC: lowest frequency of the two bands, transistors | at most 3.5 | 3.2693 | GHz | tt; tt, ss, ff | transistors | met on the schematic |
| ring_high | ring with its current DAC: highest frequency of the two bands, transistors | at least 4.5 | 4.7274 | GHz | ss; tt, ss, ff | transistors | met on the schematic |
| ring_overlap | overlap of the two bands, as a share of the narrower band's tuning range, transistors | at least 10 | 44.381 | % | ff; tt, ss, ff | transistors | met on the schematic |
| sampler_offset | StrongARM sampler input offset, untrimmed, sigma over seeded threshold offsets, transistors | at most 12 | 7.9395 | mV | ff; tt, ss, ff | transistors | met on the schematic |
| sampler_seeds | seeds behind sampler_offset | at least 50 | 50 |  | tt; tt, ss, ff | transistors | met on the schematic |
| channel_loss | channel insertion loss at 4 GHz, 50 ohm ports, with 150 fF of pad and ESD capacitance at each end | 14.0 to 14.5 | 14.244 | dB | tt | RLGC ladder | met |
| lock_time | frequency lock, worst of every starting point, both band edges among them (model) | at most 4 | 3.623 | us | ff; tt, ss, ff | model | met on the schematic |
| lock_time_stretch | frequency lock within 2 us (model, stretch) | at most 2 | 3.623 | us | ff; tt, ss, ff | model | missed on the schematic (stretch) |
| lock_starts | starting points run for lock_time and false_locks (model) | at least 20 | 23 |  | tt; tt, ss, ff | model | met on the schematic |
| false_locks | starting points that end in a false or harmonic lock (model) | at most 0 | 0 |  | tt; tt, ss, ff | model | met on the schematic |
| jtol_5mhz | jitter tolerance at 5 MHz, an estimate at a bit error rate of 1e-12 (model) | at least 0.3 | 1.5 | UIpp | tt; tt, ss, ff | model | met on the schematic |
| jtol_assumed_rj | random jitter that jtol_5mhz assumes (model) | none (printed) | 0.01 | UI rms | tt; tt, ss, ff | model | measured on the schematic (stretch) |
| jtol_assumed_noise | input-referred noise that jtol_5mhz assumes, from .noise at the corner (model) | none (printed) | 1.881 | mV rms | tt; tt, ss, ff | model | measured on the schematic (stretch) |
| jtol_assumed_step | proportional-path frequency step that jtol_5mhz assumes (model) | none (printed) | 1815 | ppm | tt; tt, ss, ff | model | measured on the schematic (stretch) |
| logic_failures | failed cases of the self-checking bench that closes the loops around the model | at most 0 | 0 |  | tt | logic | met on the schematic |
| logic_cases | cases run: lock from each band edge, a rate that calibration can't reach, long runs, tracking, reset | at least 6 | 10 |  | tt | logic | met on the schematic |
| logic_calibration_failure | the case where calibration can't succeed (a data rate outside both bands) ends with cal_fail raised and lock low | at least 1 | 1 |  | tt | logic | met on the schematic |
| logic_unknowns | outputs unknown after reset, in Icarus | at most 0 | 0 |  | tt | logic | met on the schematic |
| flow_violations | routing violations after the kit's stock OpenROAD flow | at most 0 | 0 |  | tt | logic | met |
| flow_period | word clock period that the flow closes (500 MHz) | at most 2.0 | 2 | ns | tt | logic | met |
| flow_derate | on-chip variation derate, early and late, in the flow's timing | at least 5 | 5 | % | tt | logic | met |
| flow_setup_slow | worst setup slack at the kit's slow corner | at least 0 | 0.1226 | ns | tt | logic | met |
| flow_hold_slow | worst hold slack at the kit's slow corner | at least 0 | 0.03763 | ns | tt | logic | met |
| flow_setup_fast | worst setup slack at the kit's fast corner | at least 0 | 0.7184 | ns | tt | logic | met |
| flow_hold_fast | worst hold slack at the kit's fast corner | at least 0 | 0.009912 | ns | tt | logic | met |

Sources: transistors = ngspice on the cells' transistor netlists (schematic, pre-layout); RLGC ladder = ngspice on the channel's SPICE model; model = the link model; logic = the logic's bench or flow. Value is the worst over the corners listed.
<!-- results:end -->
