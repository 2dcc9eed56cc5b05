* ctle: one source-degenerated CML stage between the termination and the samplers.
* Topology: NMOS pair NM1/NM2 on split tails NT1/NT2 (mirrored from the diode NB that takes
* ib_ctle); RS || CS between the sources sets a zero, the degeneration pole sits at
* (1 + gm RS/2) times the zero; resistive loads RL1/RL2 to vdd, with CLP/CLN, the samplers'
* gates and the wires, set the output pole. Load (in the benches): four samplers' input pairs of
* 12 fins a side, din_buf's two 4-fin pairs a side, and the wires.
* Operating point (bench ctle_ac): inputs at rx_term's vcm = 0.540 V, sources 0.217 V, outputs
* 0.485 V at tt (0.436 V ss, 0.537 V ff: inside the samplers' 0.40 to 0.55 V); tails 2 x 0.283 mA
* at tt (2 x 0.262 mA ss, 2 x 0.307 mA ff); 0.57 mA from vdd at tt.
* Response (bench ctle_ac, pads to outputs): DC -10.0 dB, -5.3 dB at 1 GHz, +3.0 dB at 4 GHz,
* maximum +4.5 dB at 7.7 GHz at tt (14.6 dB over DC); ss: DC -8.5 dB, +3.3 dB at 4 GHz, maximum
* +3.8 dB at 5.7 GHz; ff: DC -10.7 dB, +1.3 dB at 4 GHz, maximum at 10.5 GHz. The boost from DC to
* 4 GHz is 13.0 dB at tt and 11.8 dB at ss, against the channel's 14.2 dB.
* Eye (bench ctle_eye, 800 mVppd PRBS7 through benches/channel_line.sp, 160 bits after the
* channel's delay, skacq.eye): 207.0 mVppd, 0.906 UI at tt; 262.5 mVppd, 0.914 UI at ss;
* 162.4 mVppd, 0.925 UI at ff. Outer swing 325 mVppd at tt, 381 ss, 233 ff: under the samplers'
* 400 mVppd. With the four real samplers clocked at 4 GHz (a fixed phase to the data) in place of
* the dummy gates (bench ctle_eye_samplers): 224.5 mVppd, 0.918 UI at tt; 263.4 mVppd, 0.914 UI
* at ss.
* Why the gain is spent so: the inner eye comes out at 0.64 to 0.69 of the outer swing (ctle_eye,
* every RS/CS/CL tried), so the samplers' 400 mVppd ceiling at ss, the corner of most gain
* (R +15 %), caps the eye near 270 mVppd at ss; RS, CS and CL were picked to sit just under that
* ceiling.
* The first cut (RS 1.2 kohm, CS 200 fF, no CL, vcm 0.46 V) gave 480 mVppd / 0.91 UI at tt but
* swung 690 to 710 mVppd at tt and ss.
* Gain at 0.7 V: the load drop I*RL is capped by the samplers' common-mode floor, 0.40 V at ss
* (vdd -5 %, R +15 %) and by their 0.55 V ceiling at ff (R -15 %): 0.215 V at tt. The stage's
* high-frequency gain is gm*RL = (gm/ID)*(ID*RL), so the lever left is gm/ID: the pair runs at
* gm/ID = 15.9 (tt; 12.9 ss, 17.8 ff), 3.9 uA a fin, in moderate inversion; gm*RL = 3.4
* (10.7 dB). One nmos_lvt fin at Vds 0.3 V gives gm/ID 19 at 2.7 uA and 12.8 at 5.9 uA (tt):
* going to 19 would cost 1.4 x the fins for 1.5 dB, and more gate on the pads.
* Headroom at tt: 0.215 V on RL, 0.27 V across the pair (Vdsat 0.11 V), 0.22 V across the tails
* (Vdsat 0.11 V; at ss 0.19 V against 0.14 V). The input common mode (0.54 V) is set high for the
* tails: at 0.46 V they sat at 0.12 V, under their Vdsat, at ss.
* Sizes: pair 72 fins a side for gm/ID ~ 16 at 0.28 mA (cgg 2.8 fF a side on the pad, small next
* to the 150 fF pad). Tails 60 fins, 7.5 x the 8-fin diode (5 uA a fin): 0.3 mA ideal, 0.28 mA
* as built (tails at Vds 0.22 V against the diode's 0.34 V, L = 20 nm).
* RL = 760 ohm: 0.215 V of drop, which keeps ff at 0.537 V and ss at 0.436 V.
* RS = 6.8 kohm: gm*RS/2 = 15, which holds DC ~14 dB under the top; CS = 55 fF: zero at 0.43 GHz,
* degeneration pole ~7 GHz. CL = 20 fF a side (with ~3 fF of gates and wire): output pole ~9 GHz
* (RL x 23 fF), which brings the maximum down from 18 GHz (no CL, RS 8 kohm, CS 50 fF) to 7.7 GHz
* and, for the same outer swing, lets RS come down to 6.8 kohm for 8 to 13 mV more eye. Other
* points (ctle_eye, ss; eye mVppd / outer mVppd): RS 8 kohm, 50 fF, no CL: 255 / 382 (tt 194);
* RS 6 kohm, 60 fF, 20 fF: 274 / 402; RS 4 kohm, 80 fF, 20 fF: 309 / 471. With cwire doubled
* (0.3 fF): 207.0 mVppd, 0.905 UI at tt, 262.3 mVppd, 0.914 UI at ss (ctle_eye, cwire doubled).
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
