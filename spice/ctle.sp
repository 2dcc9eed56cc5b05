* ctle: one source-degenerated CML stage between the termination and the samplers.
* Topology: NMOS pair NM1/NM2 on split tails NT1/NT2 (mirrored from the diode NB that takes
* ib_ctle); RS || CS between the sources sets a zero, the degeneration pole sits at
* (1 + gm RS/2) times the zero; resistive loads RL1/RL2 to vdd, with CLP/CLN, the samplers'
* gates and the wires, set the output pole. Load (in the benches): four samplers' input pairs of
* 12 fins a side, din_buf's two 4-fin pairs a side, and the wires.
* Corners as run: tt 0.70 V 25 C, ss 0.665 V 0 C, ff 0.735 V 100 C; figures below are tt / ss / ff.
* Operating point (bench ctle_ac: python3 -m skacq.bench benches/blocks/ctle_ac.sp --corner C):
* inputs at rx_term's vcm, 0.540 / 0.513 / 0.567 V; sources 0.216 / 0.170 / 0.269 V; outputs
* 0.482 / 0.442 / 0.520 V, inside the 0.40 to 0.55 V that the samplers are designed for;
* 0.575 / 0.509 / 0.666 mA from vdd into the loads, so tails of 2 x 0.287 / 0.255 / 0.333 mA.
* Response (bench ctle_ac, pads to outputs): DC -9.96 / -8.38 / -10.84 dB; at 1 GHz -5.27 /
* -3.31 / -7.36 dB; at 4 GHz +2.99 / +4.14 / +0.86 dB; maximum +4.57 dB at 7.8 GHz / +4.82 dB at
* 6.1 GHz / +3.59 dB at 9.9 GHz, 14.5 / 13.2 / 14.4 dB over DC. The boost from DC to 4 GHz is
* 12.95 / 12.52 / 11.70 dB, against the channel's 14.2 dB.
* Slicer input (skacq.frontend's pulse response: python3 -m skacq.frontend --corner C; PRBS7 of
* 800 mVppd from the bench transmitter through the channel into the front end with its four
* clocked samplers and din_buf, a least-squares fit over 128 UI): main cursor 130.3 / 168.4 /
* 97.2 mV; precursor +1.8 / +5.5 / +1.1 mV; post-cursors 1, 2, 3: -13.0, -6.1, -0.4 / -9.0,
* -6.1, 0.0 / -4.9, -0.9, +1.2 mV; 2.9 / 6.0 / 1.4 mV rms of the waveform is not linear in the
* bits (the stage's compression, the samplers' kickback). Noise at the slicer input, 1 MHz to
* 50 GHz (skacq.frontend's noise run): 1.01 / 0.92 / 1.15 mV rms from the front end, of which
* the ctle 0.99 / 0.90 / 1.13 mV rms. Eye at tt in the lane: 204.9 mVppd, 0.905 UI over 288
* compared bits (python3 -m skacq.lane at tt, on commit 9669112: doc/notes/measure-lane-figures.md);
* no lane figure at ss or ff is quoted here.
* Why the gain is spent so: the samplers are designed for 40 to 400 mVppd, and ss is the corner of
* most gain (R +15 %). The five cursors above set the slicer input's outer swing for the
* five-bit pattern that meets them all (PRBS7 holds every five-bit pattern), the tail beyond
* +3 UI not counted: 2 x (|p-1| + p0 + |p1| + |p2| + |p3|) = 303 / 378 / 211 mVppd. RS, CS and
* CL were picked to sit just under the 400 mVppd ceiling at the corner of most gain; the trials
* that set them, on a bench since removed and at the corners of that time, are in
* doc/notes/frontend-ctle.md.
* Gain at 0.7 V: the load drop I*RL is capped by the samplers' common-mode floor, 0.40 V at ss
* (vdd -5 %, R +15 %), and by their 0.55 V ceiling at ff (R -15 %): 0.218 V at tt (vdd less the
* outputs above). The stage's high-frequency gain is gm*RL = (gm/ID)*(ID*RL), so the lever left
* is gm/ID: the pair runs at 4.0 uA a fin at tt (0.287 mA over 72 fins), in moderate inversion;
* a lower density for more gm/ID costs fins in proportion, and more gate on the pads.
* Headroom (ctle_ac): 0.218 / 0.223 / 0.215 V on RL, 0.266 / 0.272 / 0.251 V across the pair,
* 0.216 / 0.170 / 0.269 V across the tails. The input common mode (0.54 V at tt) is set high
* for the tails: a first cut at 0.46 V left them under their Vdsat at ss (then 100 C:
* doc/notes/frontend-ctle.md).
* Sizes: pair 72 fins a side for the density above (its gates small next to the 150 fF pad).
* Tails 60 fins, 7.5 x the 8-fin diode (5 uA a fin): 0.3 mA ideal, 0.287 mA as built at tt
* (ctle_ac: tails at Vds 0.216 V against the diode's 0.338 V, L = 20 nm).
* RL = 760 ohm: the drop above, which keeps the outputs at 0.442 V at ss and 0.520 V at ff.
* RS = 6.8 kohm holds the DC gain 14.5 dB under the maximum at tt (ctle_ac); CS = 55 fF puts the
* zero at 1/(2 pi RS CS) = 0.43 GHz. CL = 20 fF a side brings the maximum down to 7.8 GHz at tt
* and, for the same outer swing, lets RS be lower for more eye (doc/notes/frontend-ctle.md).
* Ports: inp inn from rx_term, outp outn to the samplers and din_buf, ib: ib_ctle (40 uA sourced
* by bias_gen into NB), vdd vss.
.subckt ctle inp inn outp outn ib vdd vss
NB  ib ib vss vss nmos_lvt nfin=8 l=20n         $ diode: ib_ctle = 40 uA, 5 uA a fin
NT1 sa ib vss vss nmos_lvt nfin=60 l=20n        $ tail, 7.5 x 40 uA = 0.3 mA
NT2 sb ib vss vss nmos_lvt nfin=60 l=20n        $ tail, 0.3 mA
NM1 outn inp sa vss nmos_lvt nfin=72 l=20n      $ input pair
NM2 outp inn sb vss nmos_lvt nfin=72 l=20n      $ input pair
RL1 vdd outn {760*res_scale}                    $ load
RL2 vdd outp {760*res_scale}                    $ load
RS sa sb {6800*res_scale}                       $ degeneration
CS sa sb {55e-15*cap_scale}                    $ zero
CLP outp vss {20e-15*cap_scale}                 $ output pole: trims the boost above 4 GHz
CLN outn vss {20e-15*cap_scale}
Cw_outp outp vss {cwire*cap_scale}              $ wire load, every local net
Cw_outn outn vss {cwire*cap_scale}
Cw_sa sa vss {cwire*cap_scale}
Cw_sb sb vss {cwire*cap_scale}
.ends ctle
