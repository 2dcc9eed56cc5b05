* idac: the ring's 8-bit current DAC. It takes the 20 uA that bias_gen sources into ib_dac, adds
* binary-weighted copies of it under code0..code7 (code0 the LSB) to a fixed base, and makes of
* the sum the ring's tail bias vbn and, from a replica half-stage, the loads' bias vbp. The ring's
* frequency rises monotonically with the code.
* Topology: ND0 is the diode that receives ib_dac (32 fins, ~0.63 uA a fin, v(ib_dac) ~ 0.24 V
* at tt). Sinks from its gate, each behind an NMOS switch driven by its code bit, pull from the
* summing node sum, a PMOS diode NPS: the base NB0 (26 fins, always on) and the high nibble
* NU4..NU7 (1, 2, 4, 8 fins: 16 to 128 LSB). The low nibble NU0..NU3 (1, 2, 4, 8 fins) hangs on
* a divided reference gl: NL0 (1 fin, one high-nibble unit) through the PMOS 1:1 mirror NL1/NL2
* into the diode NL3; its switches meet at suml, which the cascode NCL (gate on ib_dac) holds
* low and away from sum. Without NCL the low-nibble sinks, in weak inversion (~40 nA a fin), sat
* ~0.2 V above NL3's drain, and drain-induced barrier lowering made each carry ~1.6x its share,
* by an amount that moved with temperature (the nibble boundary was not monotonic at ff with
* NL3 sized to fit tt). With NCL, NL3 is 19 fins (not 16) for the remaining excess of the
* NL0/NL2 mirror, and every step of the tail current from code 0 to 255 is positive at tt, ss
* and ff (0.84-1.80 LSB tt, 0.42-1.90 ss, 0.68-1.21 ff; a DC sweep of all 256 codes, one ring
* tail as the load: doc/notes/clock-idac.md). The bit switches are nmos_rvt, whose leakage at
* 100 C is small against a 40 nA LSB.
* NPM mirrors the sum 2:1 (16 fins against 8) into the diode NDN, which makes vbn for the ring's
* 8-fin tails: each tail carries ~2x the sum, 37 uA at code 0 to 54 uA at code 255 (op, tt).
* Replica: NRT (the tail, 8 fins on vbn), NRM (an input device held on by vdd) and NRP, a 16-fin
* PMOS diode that stands for one side's symmetric load (diode half + biased half, both with the
* gate at vbp). vbp is thus the voltage at which one side of a ring stage carries the whole
* tail: the low level of the ring's swing (0.39 V at code 0, 0.36 V at code 255, op, tt).
* Operating point (op of the clock-path deck, tt): sum 0.39-0.36 V (the high-nibble sinks' Vds),
* gl 0.17 V, suml 0.06 V at code 255; base sink 18.8 uA, one high-nibble unit 0.71 uA, one LSB
* ~43 nA. Tail current step: 0.157 % of the mid-scale current per LSB (tt).
* Sizes: the base of 26 fins against 16 x 15.9 fins of full-scale code gives a tail range of
* ~1.5:1, the ~1.35:1 frequency range that each band needs to cover 3.5 to 4.5 GHz over the
* corners with the other band; switches 2 fins (4 and 8 for the two largest bits) keep their
* drop under 10 mV. Draws 20 uA (ND0) + the sum (19-28 uA) + 2x sum (vbn) + the replica's tail
* (about 0.11 to 0.16 mA in all, code 0 to 255, tt).
.subckt idac ib_dac code0 code1 code2 code3 code4 code5 code6 code7 vbn vbp vdd vss
ND0 ib_dac ib_dac vss vss nmos_lvt nfin=32 l=20n  $ receiving diode for bias_gen's 20 uA
NB0 sum ib_dac vss vss nmos_lvt nfin=26 l=20n     $ fixed base of the sum (code 0)
NL0 pl ib_dac vss vss nmos_lvt nfin=1 l=20n       $ one high-nibble unit for the divided reference
NL1 pl pl vdd vdd pmos_lvt nfin=2 l=20n           $ PMOS mirror of the unit
NL2 gl pl vdd vdd pmos_lvt nfin=2 l=20n           $ PMOS mirror of the unit
NL3 gl gl vss vss nmos_lvt nfin=19 l=20n          $ divided-reference diode (LSB per fin)
NU0 d0 gl vss vss nmos_lvt nfin=1 l=20n           $ code0: 1 LSB
NU1 d1 gl vss vss nmos_lvt nfin=2 l=20n           $ code1: 2 LSB
NU2 d2 gl vss vss nmos_lvt nfin=4 l=20n           $ code2: 4 LSB
NU3 d3 gl vss vss nmos_lvt nfin=8 l=20n           $ code3: 8 LSB
NU4 d4 ib_dac vss vss nmos_lvt nfin=1 l=20n       $ code4: 16 LSB
NU5 d5 ib_dac vss vss nmos_lvt nfin=2 l=20n       $ code5: 32 LSB
NU6 d6 ib_dac vss vss nmos_lvt nfin=4 l=20n       $ code6: 64 LSB
NU7 d7 ib_dac vss vss nmos_lvt nfin=8 l=20n       $ code7: 128 LSB
NW0 suml code0 d0 vss nmos_rvt nfin=2 l=20n        $ bit switches
NW1 suml code1 d1 vss nmos_rvt nfin=2 l=20n
NW2 suml code2 d2 vss nmos_rvt nfin=2 l=20n
NW3 suml code3 d3 vss nmos_rvt nfin=2 l=20n
NW4 sum code4 d4 vss nmos_rvt nfin=2 l=20n
NW5 sum code5 d5 vss nmos_rvt nfin=2 l=20n
NW6 sum code6 d6 vss nmos_rvt nfin=4 l=20n
NW7 sum code7 d7 vss nmos_rvt nfin=8 l=20n
NCL sum ib_dac suml vss nmos_lvt nfin=8 l=20n          $ low-nibble cascode
NPS sum sum vdd vdd pmos_lvt nfin=8 l=20n         $ summing PMOS diode
NPM vbn sum vdd vdd pmos_lvt nfin=16 l=20n        $ 2x copy of the sum into vbn's diode
NDN vbn vbn vss vss nmos_lvt nfin=8 l=20n         $ vbn diode, matched to the ring's 8-fin tails
NRT rt vbn vss vss nmos_lvt nfin=8 l=20n          $ replica tail
NRM vbp vdd rt vss nmos_lvt nfin=8 l=20n          $ replica input device, fully on
NRP vbp vbp vdd vdd pmos_lvt nfin=16 l=20n        $ replica of one side's load (8 + 8 fins)
Cw_ib_dac ib_dac vss {cwire*cap_scale}            $ wire load, every local net
Cw_sum sum vss {cwire*cap_scale}
Cw_pl pl vss {cwire*cap_scale}
Cw_gl gl vss {cwire*cap_scale}
Cw_suml suml vss {cwire*cap_scale}
Cw_d0 d0 vss {cwire*cap_scale}
Cw_d1 d1 vss {cwire*cap_scale}
Cw_d2 d2 vss {cwire*cap_scale}
Cw_d3 d3 vss {cwire*cap_scale}
Cw_d4 d4 vss {cwire*cap_scale}
Cw_d5 d5 vss {cwire*cap_scale}
Cw_d6 d6 vss {cwire*cap_scale}
Cw_d7 d7 vss {cwire*cap_scale}
Cw_vbn vbn vss {cwire*cap_scale}
Cw_vbp vbp vss {cwire*cap_scale}
Cw_rt rt vss {cwire*cap_scale}
.ends idac
