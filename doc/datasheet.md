# skacq datasheet

8 Gb/s referenceless NRZ receiver slice, pad to 16-bit word, ASAP7 7 nm FinFET predictive
models, 0.7 V. Pre-layout: every figure below is from ngspice on the transistor netlists
(schematic) or from the channel's SPICE ladder, never from an extracted layout, and none yet
from the link model, which is not built. This edition covers the first whole lane at the
typical corner; the logic (cdr_ctrl), the link model and the signed other corners come next.

## Blocks, as built

Ports in the order of each `.subckt`; every cell also has `vdd vss` last. Transistors counted in
the flattened netlist.

| cell | what it does | ports | transistors |
|---|---|---|---|
| rx_term | 50 ohm from each pad to vcm; vcm from a divider, decoupled by 2 pF | inp inn vcm | 0 |
| bias_gen | mirrors of the 20 uA reference for the CTLE (40 uA), the limiter (20 uA) and the DAC (20 uA) | iref ib_ctle ib_lim ib_dac | 6 |
| ctle | one source-degenerated CML stage: 13.0 dB of boost from DC to 4 GHz at tt | inp inn outp outn ib | 5 |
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
The pulse response of the SPICE ladder peaks at 207.5 mV at 4.425 ns against 213.5 mV from an
inverse FFT of the equations' S21 (tests/test_channel.py holds the two together).

![Channel insertion loss to 10 GHz, equations and SPICE ladder (make channel-plots)](plots/channel_loss.png)
![Pulse response of one 125 ps bit, equations and SPICE ladder (make channel-plots)](plots/channel_pulse.png)

The bench transmitter (skacq.tx) sends PRBS7 (x^7 + x^6 + 1, seed 0x7F) at exactly 8 Gb/s: on
each leg a PWL EMF of 0.8 Vpp about 0 V behind 50 ohm (800 mVppd into a matched load), 20 ps
20-80 % edges, then 100 nF of bench AC coupling. The link is AC-coupled, as a module's host-side
input is: the receiver cannot rely on the host's common mode and sets its own (rx_term's vcm,
0.54 V at tt). The EMF starts at its mid level, so the coupling capacitors hold the pattern's
average from t = 0; their 10 us time constant droops by about 0.01 % over PRBS7's longest run.

## The lane at the typical corner

LANE_SECTION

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
  on a 2 ns word clock can catch it; the window is 120 ps wide at every corner, between an
  8.8 Gb/s bit and an 8 Gb/s bit, so that no bit fits at lock.
- Frequency detector, slower half (Fig. 4): the same latch style, for the same reason (a '1' can
  last 7 bits). DN is cleared by the quadrature phase, not by the data's fall (the paper's DN would
  last 0 to 14 ps here); the start side of the enclosed pulse sees the clock through a slower
  inverter pair, so that a '1' of 132 ps is flagged at tt, between an 8 Gb/s bit and a 7.19 Gb/s one.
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
(generated by `make results` from the specification table of a named `signoff run`)
<!-- results:end -->
