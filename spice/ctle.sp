* ctle: one source-degenerated CML stage between the termination and the samplers.
* Topology: NMOS pair NM1/NM2 on split tails NT1/NT2 (mirrored from the diode NB that takes
* ib_ctle); RS || CS between the sources sets a zero, the degeneration pole sits at
* (1 + gm RS/2) times the zero; resistive loads RL1/RL2 to vdd with the samplers' gates and the
* wires set the output pole. Load (in the benches): four samplers' input pairs of 12 fins a side,
* din_buf's two 4-fin pairs a side, and the wires.
* Operating point (bench ctle_ac): inputs at vcm = 0.460 V (rx_term), sources 0.143 V, outputs
* 0.489 V at tt (0.450 V ss, 0.537 V ff: inside the samplers' 0.40 to 0.55 V); tails 2 x 0.264 mA
* at tt (2 x 0.234 mA ss, 2 x 0.291 mA ff); 0.53 mA from vdd at tt.
* Response (bench ctle_ac, pads to outputs): DC +0.6 dB, +3.9 dB at 1 GHz, +8.8 dB at 4 GHz,
* maximum +9.5 dB at 9.5 GHz (peaking 8.9 dB over DC) at tt; ss: DC +1.1 dB, +8.0 dB at 4 GHz,
* maximum at 7.9 GHz (7.3 dB over DC). The boost from DC to 4 GHz is 8.2 dB (tt), 7.0 dB (ss).
* Eye (bench ctle_eye, 800 mVppd PRBS7 through benches/channel_line.sp, 14.2 dB at 4 GHz, 160
* bits after the channel's delay, skacq.eye): 480 mVppd, 0.91 UI at tt; 453 mVppd, 0.88 UI at ss;
* 417 mVppd, 0.91 UI at ff. The outputs limit near +-0.33 V: the eye is partly limited, not linear.
* With cwire doubled (0.3 fF): 479.5 mVppd, 0.912 UI at tt; 451.8 mVppd, 0.875 UI at ss.
* Gain at 0.7 V: the load drop I*RL is capped by the samplers' common-mode floor, 0.40 V at ss
* (vdd -5 %, R +15 %): 0.21 V at tt. The stage's high-frequency gain is gm*RL = (gm/ID)*(ID*RL),
* so the only lever left is gm/ID: the pair runs at gm/ID = 16.6 (tt; 13.9 at ss), 3.7 uA a fin,
* in moderate inversion; gm*RL = 3.5 (10.9 dB). One nmos_lvt fin at Vds 0.3 V gives gm/ID 19 at
* 2.7 uA and 12.8 at 5.9 uA (tt): going to gm/ID 19 would cost 1.4 x the fins for 1.2 dB, and more gate
* on the pads; more current at the same drop only lowers RL and raises the output pole.
* Headroom at tt: 0.21 V on RL, 0.35 V across the pair (Vdsat 0.12 V: room for the output's
* +-0.17 V a side in ctle_eye), 0.14 V across the tails (0.12 V at ss against a Vdsat of 0.14 V:
* the tails reach the edge of triode at ss, which costs current, 0.234 mA, but not the eye).
* Sizes: pair 72 fins a side for gm/ID ~ 16 at 0.26 mA (cgg 2.7 fF a side on the pad, small next
* to the 150 fF pad). Tails 60 fins, 7.5 x the 8-fin diode (5 uA a fin): 0.3 mA ideal, 0.26 mA
* as built, because the tails sit at Vds = 0.14 V against the diode's 0.34 V (L = 20 nm).
* RL = 800 ohm: 0.21 V of drop (0.75 kohm put ff at 0.551 V, over the samplers' 0.55 V).
* RS = 1.2 kohm: gm*RS/2 = 2.6, so DC is held 11 dB under the high-frequency gain; CS = 200 fF:
* zero at 0.66 GHz, degeneration pole ~2.4 GHz. Chosen on a stand-in channel of the same 14 dB
* (an LC ladder with R || L losses, steeper below 4 GHz): there (tt/ss, RL 750 ohm) 1 kohm/120 fF gave
* 306/313 mVppd, 0.71/0.67 UI; 1.2 kohm/200 fF 448/426 mVppd, 0.86/0.77 UI; 300 fF 0.78/0.68 UI.
* On the project's channel at ss: CS 150 fF 399 mVppd/0.82 UI, 300 fF 451/0.85, RS 1.5 kohm 455/0.91.
* No load capacitor: the output pole (at ~10 GHz) already follows the channel; 15 fF more per side
* moved the maximum to 6.5 GHz and cost 30 to 50 mV and 0.03 UI of eye (ctle_ac and ctle_eye with
* 1 kohm/120 fF, RL 750 ohm).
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
RS sa sb {8000*res_scale}                       $ degeneration
CS sa sb {50e-15*cap_scale}                    $ zero
Cw_outp outp vss {cwire*cap_scale}              $ wire load, every local net
Cw_outn outn vss {cwire*cap_scale}
Cw_sa sa vss {cwire*cap_scale}
Cw_sb sb vss {cwire*cap_scale}
.ends ctle
