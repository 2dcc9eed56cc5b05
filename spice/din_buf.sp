* din_buf: continuous-time limiter, CML to rail-to-rail data for the frequency detector.
* Topology: two mirror-image 5-transistor amplifiers on the CTLE's outputs (NMOS pair on a
* tail mirrored from the diode NB that takes ib_lim, PMOS current-mirror load), each followed by
* one CMOS inverter: amplifier A's output ya falls when inp > inn and its inverter gives din;
* amplifier B, inputs swapped, gives dinb, so din and dinb are complementary by construction.
* The chain is DC-coupled: a balanced amplifier's output sits at vdd - Vsg of its mirror diode
* (0.347 V at tt, bench ctle_ac), close to the output inverter's trip point (PMOS 5 : NMOS 3
* fins, set for equal '1' and '0' pulses), so there is no start-up state and no droop on PRBS runs.
* Operating point (bench ctle_ac): tails 2 x 36 uA from ib_lim = 20 uA at tt, sources 0.151 V with
* the inputs at the CTLE's 0.485 V; at ss the inputs sit at 0.436 V and the tails at 0.108 V, under
* their Vdsat of 0.136 V (2 x 30 uA): it still switches (below). Supply: 69 uA average on the
* din_buf_tran pattern at tt (64 ss, 73 ff); 108 uA with the inputs held balanced, the inverters
* then at their trip (bench bias_gen_op, tt).
* Behaviour (bench din_buf_tran, 140 mVppd at 0.44 V through 760 ohm a leg, 2 fF loads): outputs
* rail to rail (0.700 V / 0.00001 V at tt); the isolated '1' (125 ps) gives din a 124.6 ps pulse
* and dinb 125.4 ps at tt (126.5/123.5 ps ss, 123.1/126.9 ps ff); delay from the input crossing to
* din at vdd/2 28 ps tt, 33 ps ss, 26 ps ff. Behind the CTLE (bench ctle_eye, project channel,
* 160 bits after 6.5 ns) din crosses mid-rail 83 times, as often as the CTLE output crosses zero;
* its one-bit intervals are 120 to 137 ps at tt, 119 to 135 ps at ss, 115 to 138 ps at ff.
* Sizes: pairs 4 fins a side (4.5 uA a fin, gm/ID = 14.4 at tt): each CTLE output sees two 4-fin
* gates (cgg 0.16 fF each) next to the samplers' 48 fins. Tails 8 fins, twice the 4-fin diode: the
* 40 uA ideal comes out as 36 uA (tails at Vds 0.151 V against the diode's 0.34 V). Mirrors 4 fins
* (5 uA a fin, Vsg 0.35 V). Output inverters PMOS 5 / NMOS 3 fins: 3/3 gave a 118.6 ps '1'
* and 131.4 ps '0' (the trip below the amplifier's balance), 4/3 121.9/128.1 ps, 5/3 124.1/125.9
* ps (din_buf_tran, tt, at 0.46 V through 750 ohm). Each inverter drives its 2 fF load and the wire.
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
