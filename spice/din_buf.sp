* din_buf: continuous-time limiter, CML to rail-to-rail data for the frequency detector.
* Topology: two mirror-image 5-transistor amplifiers on the CTLE's outputs (NMOS pair on a
* tail mirrored from the diode NB that takes ib_lim, PMOS current-mirror load), each followed by
* one CMOS inverter: amplifier A's output ya falls when inp > inn and its inverter gives din;
* amplifier B, inputs swapped, gives dinb, so din and dinb are complementary by construction.
* The chain is DC-coupled: a balanced amplifier's output sits at vdd - Vsg of its mirror diode,
* close to the output inverter's trip point (PMOS 5 : NMOS 3 fins, set for equal '1' and '0'
* pulses), so there is no start-up state and no droop on PRBS runs.
* Corners as run: tt 0.70 V 25 C, ss 0.665 V 0 C, ff 0.735 V 100 C; figures below are tt / ss / ff.
* Operating point: inputs at the CTLE's outputs, 0.482 / 0.442 / 0.520 V (bench ctle_ac:
* python3 -m skacq.bench benches/blocks/ctle_ac.sp --corner C); 107.8 / 69.3 / 146.0 uA from vdd
* with the inputs held balanced, the inverters then at their trip (bench bias_gen_op: python3 -m
* skacq.bench benches/blocks/bias_gen_op.sp --corner C). No bench prints the tails' current or
* headroom now; at ss, where the inputs sit lowest, din still follows every crossing (below).
* Behaviour behind the CTLE (skacq.frontend's pulse-response run: python3 -m skacq.frontend
* --corner C; PRBS7 of 800 mVppd from the bench transmitter through the channel and the front
* end, 2 fF on din and on dinb, over the fitted 128 UI): din crosses vdd/2 once for each zero
* crossing of the slicer input, in the same sense (the measurement fails otherwise). Delay from
* the slicer input's zero crossing to din's vdd/2 crossing, rising / falling: 29.4 / 28.0 ps at
* tt, 30.5 / 31.8 ps at ss, 32.2 / 24.4 ps at ff. Narrowest lone bit at din: 120.2 ps at tt (a
* '1'; the narrowest lone '0' 122.9 ps), 119.1 ps at ss (a '0'; '1' 121.7 ps), 112.9 ps at ff
* (a '1'; '0' 130.8 ps): at ff din rises 7.8 ps later than it falls, which narrows the ones and
* widens the zeros.
* Sizes: pairs 4 fins a side: each CTLE output sees two 4-fin gates next to the samplers' 48
* fins. Tails 8 fins, twice the 4-fin diode: 40 uA ideal, less as built, since the tails sit at
* a lower Vds than the diode. Mirrors 4 fins (5 uA a fin at the ideal current). Output inverters
* PMOS 5 / NMOS 3 fins, the ratio that gave equal lone '1' and '0' pulses at tt among those
* tried (on a bench since removed: doc/notes/frontend-din_buf.md). Each inverter drives its 2 fF
* load and the wire.
* Ports: inp inn from the CTLE outputs, ib: ib_lim (20 uA sourced by bias_gen into NB), din dinb
* to the frequency detector, vdd vss.
.subckt din_buf inp inn ib din dinb vdd vss
NB  ib ib vss vss nmos_lvt nfin=4 l=20n         $ diode: ib_lim = 20 uA, 5 uA a fin
* amplifier A (for din): out ya falls when inp > inn
NTA sta ib vss vss nmos_lvt nfin=8 l=20n        $ tail, 2 x 20 uA
NA1 ma inn sta vss nmos_lvt nfin=4 l=20n        $ input pair, small: it loads the CTLE
NA2 ya inp sta vss nmos_lvt nfin=4 l=20n
NA3 ma ma vdd vdd pmos_lvt nfin=4 l=20n         $ mirror load, diode
NA4 ya ma vdd vdd pmos_lvt nfin=4 l=20n         $ mirror load, output
NA5 din ya vdd vdd pmos_lvt nfin=5 l=20n        $ output inverter
NA6 din ya vss vss nmos_lvt nfin=3 l=20n
* amplifier B (for dinb): the mirror image, out yb falls when inn > inp
NTB stb ib vss vss nmos_lvt nfin=8 l=20n        $ tail, 2 x 20 uA
NB1 mb inp stb vss nmos_lvt nfin=4 l=20n        $ input pair
NB2 yb inn stb vss nmos_lvt nfin=4 l=20n
NB3 mb mb vdd vdd pmos_lvt nfin=4 l=20n         $ mirror load, diode
NB4 yb mb vdd vdd pmos_lvt nfin=4 l=20n         $ mirror load, output
NB5 dinb yb vdd vdd pmos_lvt nfin=5 l=20n       $ output inverter
NB6 dinb yb vss vss nmos_lvt nfin=3 l=20n
Cw_sta sta vss {cwire*cap_scale}                $ wire load, every local net
Cw_ma ma vss {cwire*cap_scale}
Cw_ya ya vss {cwire*cap_scale}
Cw_stb stb vss {cwire*cap_scale}
Cw_mb mb vss {cwire*cap_scale}
Cw_yb yb vss {cwire*cap_scale}
Cw_din din vss {cwire*cap_scale}
Cw_dinb dinb vss {cwire*cap_scale}
.ends din_buf
