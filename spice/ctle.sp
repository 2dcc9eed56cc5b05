* ctle: one source-degenerated CML stage between the termination and the samplers.
* Topology: NMOS pair NM1/NM2 on split tails NT1/NT2 (mirrored from the diode NB that takes
* ib_ctle); RS || CS between the sources sets a zero, the degeneration pole sits at
* (1 + gm RS/2) times the zero; resistive loads RL1/RL2 to vdd, with CLP/CLN, the samplers'
* gates and the wires, set the output pole. Load (in the benches): four samplers' input pairs of
* 32 fins a side, din_buf's input pair of 128 fins a side (2 x 4 fins a side before din_buf was
* redrawn for matching; the figures below are from before it, but ctle_ac's on the redrawn cell
* are in spice/din_buf.sp's header), and the wires.
* Corners as run: tt 0.70 V 25 C, ss 0.665 V 0 C, ff 0.735 V 100 C; figures below are tt / ss / ff,
* transistors (schematic), every device with its junction areas (spice/junction.spice).
* Operating point (bench ctle_ac: python3 -m skacq.bench benches/blocks/ctle_ac.sp --corner C,
* commit cf77f1c): inputs at rx_term's vcm, 0.540 / 0.513 / 0.567 V; sources 0.216 / 0.170 /
* 0.269 V; outputs 0.482 / 0.442 / 0.520 V, inside the 0.40 to 0.55 V that the samplers are
* designed for; 0.575 / 0.509 / 0.666 mA from vdd into the loads, so tails of 2 x 0.287 / 0.255 /
* 0.333 mA.
* Response (bench ctle_ac as run above, pads to outputs, its four dummy sampler gates a side at 32
* fins): DC -8.21 / -6.94 / -8.95 dB; at 1 GHz -4.30 / -2.51 / -6.17 dB; at 4 GHz +3.13 / +4.21 /
* +1.12 dB; maximum +4.13 dB at 6.78 GHz / +4.57 dB at 5.47 GHz / +2.94 dB at 8.28 GHz, 12.34 /
* 11.51 / 11.90 dB over DC; bandwidth (3 dB under the maximum) 17.1 / 13.8 / 21.0 GHz. The boost
* from DC to 4 GHz is 11.33 / 11.15 / 10.08 dB, against the channel's 14.2 dB (the stage with
* RS 6.8 kohm and CS 55 fF read 12.87 / 12.40 / 11.72 dB with the junction areas and 12.77 /
* 12.41 / 11.52 dB without them). That bench's dummies are gates with their channel on, the
* samplers' largest capacitance, so it reads the load heavier than the clocked samplers are.
* At 4 Gb/s (the continuous-rate mode's lowest rate; the same bench on the work tree of 50b1fcb,
* bias_gen as it stands there): the boost from DC to 2 GHz, 4 Gb/s's Nyquist, is 7.76 / 7.88 / 6.31
* dB against the channel's 8.31 dB there (skacq.channel's equations, 50 ohm ports), as the 11.28 /
* 10.75 / 10.10 dB to 4 GHz (same run) stand against its 14.25: the stage is no stronger against
* the channel at 4 Gb/s's Nyquist than at 8 Gb/s's. What it gives the 4 Gb/s data beyond the
* channel is its boost above 2 GHz (the peak at 6.80 / 5.56 / 8.26 GHz), seen in the lane's eye at
* 4 Gb/s as an overshoot after each transition that does not reach the eye's centre: the lane4g
* bench at tt reads 230.8 mVppd and 0.938 UI at the slicer input (transistors; the model at 4 Gb/s
* on the same bits 238.0 mVppd, 0.951 UI). Not redrawn for the mode.
* Slicer input (skacq.frontend's pulse response: python3 -m skacq.frontend --corner C, commit
* 1f8440d; PRBS7 of 800 mVppd from the bench transmitter through the channel into the front end
* with its four clocked samplers, cki on the eye centres, and din_buf, a least-squares fit over
* 128 UI): main cursor 139.1 / 177.1 / 102.6 mV; precursor +1.6 / +5.0 / +3.6 mV; post-cursors 1,
* 2, 3: -4.7, -5.0, +0.3 / -0.8, -5.4, +0.4 / -2.8, -0.4, +1.4 mV; 2.8 / 5.7 / 1.5 mV rms of the
* waveform is not linear in the bits (the stage's compression, the samplers' kickback). The link
* model's eye from that pulse (skacq.frontend.pulse_eye, commit c46543f, on the same runs' pulses:
* the model as the lane bench fits it, over 254 bits): 239.5 / 316.9 / 181.9 mVppd and 0.919 /
* 0.925 / 0.922 UI, against the specification's 140 mVppd and 0.55 UI at every corner; the same
* runs' own transistor waveforms over the fitted 128 UI: 240.8 / 314.9 / 181.7 mVppd, 0.919 /
* 0.903 / 0.914 UI. At ff 0 C 193.0 mVppd, 0.925 UI, at ss 100 C 285.5 mVppd, 0.932 UI, and at ff
* with every wire load doubled (cwire 0.3 fF) 185.6 mVppd, 0.922 UI (the same runs with the
* header's temperature or cwire changed). With RS 6.8 kohm and CS 55 fF the junction areas had
* left 209.5 / 290.4 / 157.9 mVppd (doc/notes/frontend-ctle-junctions.md). Noise at the slicer
* input, 1 MHz to 50 GHz (skacq.frontend's noise run, same runs): 0.97 / 0.90 / 1.09 mV rms from the
* front end, of which the ctle 0.95 / 0.88 / 1.07 mV rms.
* Why the gain is spent so: the samplers are designed for 40 to 400 mVppd, and ss is the corner of
* most gain (R +15 %). The five cursors above set the slicer input's outer swing for the
* five-bit pattern that meets them all (PRBS7 holds every five-bit pattern), the tail beyond
* +3 UI not counted: 2 x (|p-1| + p0 + |p1| + |p2| + |p3|) = 301.2 / 377.3 / 221.6 mVppd; the five
* cursors' inner eye 2 x (p0 - |p-1| - |p1| - |p2| - |p3|) 255.1 / 331.0 / 188.8 mVppd (same runs).
* RS and CS were picked for the largest eye at ff, the corner of least gain, with the outer swing
* at ss under the 400 mVppd ceiling; the trials that set them are in
* doc/notes/frontend-ctle-junctions.md (with junction areas) and doc/notes/frontend-ctle.md
* (before them, on a bench since removed).
* Gain at 0.7 V: the load drop I*RL is capped by the samplers' common-mode floor, 0.40 V at ss
* (vdd -5 %, R +15 %), and by their 0.55 V ceiling at ff (R -15 %): 0.218 V at tt (vdd less the
* outputs above). The stage's high-frequency gain is gm*RL = (gm/ID)*(ID*RL), so the lever left
* is gm/ID: the pair runs at 4.0 uA a fin at tt (0.287 mA over 72 fins), in moderate inversion;
* a lower density for more gm/ID costs fins in proportion, and more gate on the pads.
* Headroom (ctle_ac): 0.218 / 0.223 / 0.215 V on RL, 0.266 / 0.272 / 0.251 V across the pair,
* 0.216 / 0.170 / 0.269 V across the tails. The input common mode (0.54 V at tt) is set high
* for the tails: a first cut at 0.46 V left them under their Vdsat at ss (then 100 C:
* doc/notes/frontend-ctle.md); a lower vcm raised the eye with the junction areas only by pushing
* the tails toward triode (doc/notes/frontend-ctle-junctions.md, not taken).
* Sizes: pair 72 fins a side for the density above (its gates small next to the 150 fF pad).
* Tails 60 fins, 7.5 x the 8-fin diode (5 uA a fin): 0.3 mA ideal, 0.287 mA as built at tt
* (ctle_ac: tails at Vds 0.216 V against the diode's 0.338 V, L = 20 nm).
* RL = 760 ohm: the drop above, which keeps the outputs at 0.442 V at ss and 0.520 V at ff.
* RS = 4.8 kohm sets the DC gain 12.3 dB under the maximum at tt; CS = 58 fF puts the zero at
* 1/(2 pi RS CS) = 0.57 GHz. With the junctions of the pair and tails (about 2.9 and 5.4 fF a
* side at zero bias) the stage as sized before them (6.8 kohm, 55 fF) over-equalised: every
* post-cursor negative, ff's eye 157.9 mVppd. CL = 18 fF a side, with the samplers' gates, the
* junctions and the wires, brings the maximum down to 6.8 GHz at tt (16 and 20 fF moved ff's eye
* by +1.5 and -2 mVppd: doc/notes/frontend-ctle-junctions.md). It was 20 fF for samplers with
* 12-fin pairs; their 32-fin pairs add about 0.45 fF to each output a sampler (the ac of the
* ctle's output with three samplers, clocks low, CL at 20 fF, skacq.sampler.ctle_output_deck,
* without junction areas: 24.74 -> 26.10 fF at tt, 27.49 -> 28.76 ss, 22.20 -> 23.64 ff), 1.8 fF
* for four, and CL gave up 2 fF. With the junction areas the sampler bench reads the ctle's output
* at 750.8 / 862.7 / 636.8 ohm and 26.65 / 28.96 / 24.51 fF a side (skacq.sampler, commit cf77f1c
* at tt, 1f8440d at ss and ff).
* Ports: inp inn from rx_term, outp outn to the samplers and din_buf, ib: ib_ctle (40 uA sourced
* by bias_gen into NB), vdd vss.
* the per-fin junction rule (a_fin, p_fin) that every device line reads: spice/junction.spice
.include junction.spice
.subckt ctle inp inn outp outn ib vdd vss
NB  ib ib vss vss nmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}         $ diode: ib_ctle = 40 uA, 5 uA a fin
NT1 sa ib vss vss nmos_lvt nfin=60 l=20n asej={60*a_fin} adej={60*a_fin} psej={60*p_fin} pdej={60*p_fin}        $ tail, 7.5 x 40 uA = 0.3 mA
NT2 sb ib vss vss nmos_lvt nfin=60 l=20n asej={60*a_fin} adej={60*a_fin} psej={60*p_fin} pdej={60*p_fin}        $ tail, 0.3 mA
NM1 outn inp sa vss nmos_lvt nfin=72 l=20n asej={72*a_fin} adej={72*a_fin} psej={72*p_fin} pdej={72*p_fin}      $ input pair
NM2 outp inn sb vss nmos_lvt nfin=72 l=20n asej={72*a_fin} adej={72*a_fin} psej={72*p_fin} pdej={72*p_fin}      $ input pair
RL1 vdd outn {760*res_scale}                    $ load
RL2 vdd outp {760*res_scale}                    $ load
RS sa sb {4800*res_scale}                       $ degeneration
CS sa sb {58e-15*cap_scale}                    $ zero
CLP outp vss {18e-15*cap_scale}                 $ output pole: trims the boost above 4 GHz
CLN outn vss {18e-15*cap_scale}
Cw_outp outp vss {cwire*cap_scale}              $ wire load, every local net
Cw_outn outn vss {cwire*cap_scale}
Cw_sa sa vss {cwire*cap_scale}
Cw_sb sb vss {cwire*cap_scale}
.ends ctle
