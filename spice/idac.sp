* idac: the ring's 8-bit current DAC. It takes the current that bias_gen sources into ib_dac
* (15 uA, three quarters of the bench's external reference), adds binary-weighted copies of it
* under code0..code7 (code0 the LSB) to a fixed base, and makes of the sum the ring's tail bias vbn
* and, from a replica half-stage, the loads' bias vbp. The ring's frequency rises monotonically
* with the code. Code width and ports as before (8 bits, ib_dac code0..code7 vbn vbp).
* Why every mirror is Vds-matched: a 20 nm fin in weak or moderate inversion carries several per
* cent more for 0.1 V more drain, by an amount that moves with supply and temperature. The first
* DAC mirrored with drains 0.1-0.2 V apart at each of its stages, and its tail current ran 19 %
* low at ss (0 C) and 32 % high at ff (100 C) against tt for the same input, most of the ring's
* spread over the corners (doc/notes/clock-corners.md). What remains is the ring's tail node, which
* in oscillation sits lower than vbn's stack at ss and higher at ff (doc/notes/clock-three-bands.md).
* Topology: ND0 receives ib_dac under its cascode NC0 (gate and drain on ib_dac: a low-voltage
* cascode), which holds ND0's drain at k0 ~ 0.10 V. Every sink (the base NB0, 12 units; the high
* nibble NU4..NU7, 1 to 8 units; NL0, one unit for the low nibble) has its own cascode on ib_dac at
* NC0's density, so each sink's drain sits at k0's voltage whatever its switch drops; the bit
* switches NW4..NW7 sit above the cascodes and meet at sum. The low nibble NU0..NU3 (1 to 8 fins,
* one LSB a fin) hangs on a divided reference gl: NL0's unit through the cascoded PMOS 1:1 mirror
* NL1/NL2 into the diode NL3 (16 fins), whose cascode NCL3 has its drain y held at gl + Vgs(NF) by
* the follower NF, near where the NK0..NK3 drains sit (sum): with NCL3's drain at its own gate, the
* low nibble's cascodes had their sources 24 mV apart from NCL3's at ff (their own barrier
* lowering) and the DAC was not monotonic at ff and at ss 100 C. CY compensates the loop y-NF-gl
* (its unity gain near 1.1 GHz, below the gl pole that NFB's 1.9 uA sets near 1.7 GHz): with 5 fF
* and a 0.47 uA follower, the lane's start (uic, every device's inner nodes at 0 V) knocked gl
* to 0.02 V and it took 3 ns to slew back; with 1 fF and 1.9 uA, 2 ns (doc/notes/clock-corners.md).
* The sum's PMOS diode NPS and its 3.5x copy NPM are cascoded alike (NCPS, NCPM, gates on sum), so
* their drains match whatever vbn and sum are. vbn's diode is a stack that copies a ring stage's
* on side: NDN (8 fins, for the ring's 16-fin tail: the tail carries twice the stack's current)
* under NRX (the input device, gate at vdd), so that NDN carries the current near the tail's Vds,
* not at its own Vgs. The ring's tail current is thus 2 x 3.5 = 7 times the sum.
* Replica: NRT (the tail at half size, 8 fins on vbn), NRM (an input device at half size, held on
* by vdd) and NRP, a 3-fin pmos_slvt diode that stands for half of one side's symmetric load (diode
* half + biased half, 3 + 3 fins, both with the gate at vbp), all at the ring's densities: vbp is
* the voltage at which one side of a ring stage carries the whole tail, the low level of the swing.
* Sizes: one unit 0.47 uA (ND0 32 fins for 15 uA); the base of 12 units against 15.94 units of
* full-scale code gives a tail range of 2.33:1 (41 to 90 uA in the ring at tt), the 1.70:1
* frequency range that band 2 needs to span 3.45 to 4.5 GHz at every corner and pairing
* (ring_stage.sp). The width stays 8 bits: the bands need no more; one LSB is then 0.30 % of the
* mid-scale current, about 0.2 % of the frequency near 4 GHz (twice the earlier DAC's step). Cascodes
* in nmos_slvt, whose lower threshold leaves the sinks their drain voltage: those on ib_dac (NC0,
* NCB0, NK4..NK7, NCL0) at a quarter of their sinks' density (four times their fins); the low
* nibble's (NK0..NK3, NCL3, gates on gl) at half (twice the fins), since more gate on gl would
* lower the gl pole that the y loop's compensation sits under (not tried). Bit switches nmos_rvt,
* whose leakage at 100 C is small against a 30 nA LSB, with fins in proportion to their current
* from NW3 up (NW4 2 fins for one unit, NW5 4, NW6 8, NW7 16: 0.24 uA a fin, as NW3's 8 LSB on one
* fin): with 2 fins each NW4..NW7 dropped 7.3, 13.8, 25.2 and 44.3 mV at tt and NW7 50.2 mV at ff
* (bench idac_op, on the earlier DAC; doc/notes/clock-idac-switches.md).
* Steps (bench idac_dnl: python3 -m skacq.bench benches/blocks/idac_dnl.sp --corner C, on commit
* 77a5608; all 256 codes, the current of one 16-fin ring tail held at 0.22 V): monotonic at tt, ss
* and ff; smallest step 0.98 LSB (tt, code 192), 0.98 (ss, code 8), 0.56 (ff, code 240), largest
* 1.01 / 1.17 / 1.05 LSB; one LSB is 0.31 / 0.31 / 0.30 % of the mid-scale tail current. Tail
* 39.4 uA at code 0 to 90.7 uA at code 255 (tt), 38.5-89.4 (ss), 42.3-96.0 (ff). With the present
* switches the smallest step at ff is at code 240 (0.52 LSB at code 32 on the earlier DAC of 36 base
* units); ss 100 C and ff 0 C were not run.
* Operating point (bench idac_op: python3 -m skacq.bench benches/blocks/idac_op.sp --corner C, on
* commit 77a5608; as idac_dnl, at code 255 and at code 0; tt / ss / ff): ib_dac 15.25 / 15.03 /
* 15.71 uA with the pin at 0.236 / 0.261 / 0.192 V; sum at 0.399 / 0.341 / 0.481 V; tail 90.7 /
* 89.4 / 96.0 uA at code 255. The sinks are in weak inversion: at code 255 the high nibble's, the
* base's and NL0's drains sit 33-35 / 32-34 / 31-33 mV over their Vdsat (0.108 / 0.104 / 0.119 V),
* ND0's 30 / 31 / 23 mV; the low nibble's sinks and NL3 19-20 / 20-23 / 9-12 mV. The bit cascodes
* keep 208 / 158 / 262 mV or more over their Vdsat. Each bit switch, on at code 255, drops 2.2,
* 4.3, 8.2, 15.1 mV (NW0..NW3) and 15.1 mV (each of NW4..NW7) at tt, at most 15.2 mV at ss and
* 18.3 mV at ff (twice the drops of the earlier DAC: the smaller sum current puts sum higher, 0.40
* V at tt against 0.36, and the switches' Vgs lower, 0.30-0.32 V against the rvt threshold 0.357
* V); the cascodes under them take it. Off (code 0) each leaks 0.008 / 0.001 / 0.31 nA a fin: at ff
* 5.1 nA for NW7's 16 fins, against a 30 nA LSB.
* Draws ib_dac + the sum (5.7-13 uA, code 0 to 255) + 3.5 x sum (vbn) + the replica's half tail
* (20-45 uA) + 3 uA (the low nibble's reference and the follower), from vdd and bias_gen's ib_dac.
* the per-fin junction rule (a_fin, p_fin) that every device line reads: spice/junction.spice
.include junction.spice
.subckt idac ib_dac code0 code1 code2 code3 code4 code5 code6 code7 vbn vbp vdd vss
NC0 ib_dac ib_dac k0 vss nmos_slvt nfin=128 l=20n asej={128*a_fin} adej={128*a_fin} psej={128*p_fin} pdej={128*p_fin}   $ input cascode, 4x ND0's fins: holds ND0's drain at k0 (~0.10 V), as every sink's
ND0 k0 ib_dac vss vss nmos_lvt nfin=32 l=20n asej={32*a_fin} adej={32*a_fin} psej={32*p_fin} pdej={32*p_fin}        $ receiving diode for bias_gen's 15 uA (0.47 uA a fin)
NB0 kb ib_dac vss vss nmos_lvt nfin=12 l=20n asej={12*a_fin} adej={12*a_fin} psej={12*p_fin} pdej={12*p_fin}        $ fixed base of the sum (code 0): 12 units
NCB0 sum ib_dac kb vss nmos_slvt nfin=48 l=20n asej={48*a_fin} adej={48*a_fin} psej={48*p_fin} pdej={48*p_fin}     $ its cascode, at NC0's density
NU4 k4 ib_dac vss vss nmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}         $ code4: 1 unit (16 LSB)
NU5 k5 ib_dac vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}         $ code5: 2 units
NU6 k6 ib_dac vss vss nmos_lvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}         $ code6: 4 units
NU7 k7 ib_dac vss vss nmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}         $ code7: 8 units
NK4 d4 ib_dac k4 vss nmos_slvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}         $ bit cascodes at NC0's density: each sink's drain at k0's voltage,
NK5 d5 ib_dac k5 vss nmos_slvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}         $ whatever the switch above it drops
NK6 d6 ib_dac k6 vss nmos_slvt nfin=16 l=20n asej={16*a_fin} adej={16*a_fin} psej={16*p_fin} pdej={16*p_fin}
NK7 d7 ib_dac k7 vss nmos_slvt nfin=32 l=20n asej={32*a_fin} adej={32*a_fin} psej={32*p_fin} pdej={32*p_fin}
NW4 sum code4 d4 vss nmos_rvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}          $ bit switches above the cascodes (nmos_rvt: little leakage at 100 C), 0.24 uA a fin
NW5 sum code5 d5 vss nmos_rvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}
NW6 sum code6 d6 vss nmos_rvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}
NW7 sum code7 d7 vss nmos_rvt nfin=16 l=20n asej={16*a_fin} adej={16*a_fin} psej={16*p_fin} pdej={16*p_fin}
NL0 kl ib_dac vss vss nmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}         $ one unit for the low nibble's divided reference
NCL0 pl ib_dac kl vss nmos_slvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}        $ its cascode
NL1 xl1 pl vdd vdd pmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}            $ PMOS 1:1 mirror of the unit, both halves at 0.47 uA a fin
NCL1 pl pl xl1 vdd pmos_slvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}           $ and cascoded at 0.06 uA a fin (Vsd of NL1/NL2 ~0.15 V, saturated)
NL2 xl2 pl vdd vdd pmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}
NCL2 y pl xl2 vdd pmos_slvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}
NCL3 y gl kg vss nmos_slvt nfin=32 l=20n asej={32*a_fin} adej={32*a_fin} psej={32*p_fin} pdej={32*p_fin}            $ cascode of the divided-reference diode; its drain y is held near sum
NF vdd y gl vss nmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}               $ follower: y = gl + Vgs(NF), so NCL3's drain sits where the NK0..NK3 drains sit
NFB gl ib_dac vss vss nmos_lvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}         $ the follower's 1.9 uA (the gl pole near 1.7 GHz)
CY y vss {1e-15*cap_scale}                          $ compensation: the y loop crosses unity near 1.1 GHz, below the gl pole
NL3 kg gl vss vss nmos_lvt nfin=16 l=20n asej={16*a_fin} adej={16*a_fin} psej={16*p_fin} pdej={16*p_fin}            $ divided-reference diode: 16 fins, one unit over 16 (LSB per fin)
NU0 k0l gl vss vss nmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}            $ code0: 1 LSB
NU1 k1l gl vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}            $ code1: 2 LSB
NU2 k2l gl vss vss nmos_lvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}            $ code2: 4 LSB
NU3 k3l gl vss vss nmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}            $ code3: 8 LSB
NK0 d0 gl k0l vss nmos_slvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}            $ their cascodes, at NCL3's density
NK1 d1 gl k1l vss nmos_slvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}
NK2 d2 gl k2l vss nmos_slvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}
NK3 d3 gl k3l vss nmos_slvt nfin=16 l=20n asej={16*a_fin} adej={16*a_fin} psej={16*p_fin} pdej={16*p_fin}
NW0 sum code0 d0 vss nmos_rvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}          $ bit switches
NW1 sum code1 d1 vss nmos_rvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}
NW2 sum code2 d2 vss nmos_rvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}
NW3 sum code3 d3 vss nmos_rvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}
NPS xs sum vdd vdd pmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}            $ summing PMOS, low-voltage cascoded (NCPS, gate on sum: Sooch)
NCPS sum sum xs vdd pmos_slvt nfin=28 l=20n asej={28*a_fin} adej={28*a_fin} psej={28*p_fin} pdej={28*p_fin}
NPM xm sum vdd vdd pmos_lvt nfin=28 l=20n asej={28*a_fin} adej={28*a_fin} psej={28*p_fin} pdej={28*p_fin}           $ 3.5x copy of the sum, cascoded as NPS, into vbn
NCPM vbn sum xm vdd pmos_slvt nfin=98 l=20n asej={98*a_fin} adej={98*a_fin} psej={98*p_fin} pdej={98*p_fin}
NRX vbn vdd m vss nmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}             $ vbn's diode is a stack that copies a ring stage's on side: NRX stands for the input device
NDN m vbn vss vss nmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}             $ and NDN for the tail, so NDN works at the tail's Vds
NRT rt vbn vss vss nmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}            $ replica tail, half the ring's (8 of 16 fins)
NRM vbp vdd rt vss nmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}            $ replica input device, half the ring's, fully on
NRP vbp vbp vdd vdd pmos_slvt nfin=3 l=20n asej={3*a_fin} adej={3*a_fin} psej={3*p_fin} pdej={3*p_fin}          $ replica of half of one side's load (3 + 3 fins of pmos_slvt)
Cw_k0 k0 vss {cwire*cap_scale}                      $ wire load, every local net (ib_dac's is bias_gen's)
Cw_kb kb vss {cwire*cap_scale}
Cw_k4 k4 vss {cwire*cap_scale}
Cw_k5 k5 vss {cwire*cap_scale}
Cw_k6 k6 vss {cwire*cap_scale}
Cw_k7 k7 vss {cwire*cap_scale}
Cw_kl kl vss {cwire*cap_scale}
Cw_pl pl vss {cwire*cap_scale}
Cw_xl1 xl1 vss {cwire*cap_scale}
Cw_xl2 xl2 vss {cwire*cap_scale}
Cw_gl gl vss {cwire*cap_scale}
Cw_y y vss {cwire*cap_scale}
Cw_kg kg vss {cwire*cap_scale}
Cw_k0l k0l vss {cwire*cap_scale}
Cw_k1l k1l vss {cwire*cap_scale}
Cw_k2l k2l vss {cwire*cap_scale}
Cw_k3l k3l vss {cwire*cap_scale}
Cw_sum sum vss {cwire*cap_scale}
Cw_xs xs vss {cwire*cap_scale}
Cw_xm xm vss {cwire*cap_scale}
Cw_d0 d0 vss {cwire*cap_scale}
Cw_d1 d1 vss {cwire*cap_scale}
Cw_d2 d2 vss {cwire*cap_scale}
Cw_d3 d3 vss {cwire*cap_scale}
Cw_d4 d4 vss {cwire*cap_scale}
Cw_d5 d5 vss {cwire*cap_scale}
Cw_d6 d6 vss {cwire*cap_scale}
Cw_d7 d7 vss {cwire*cap_scale}
Cw_m m vss {cwire*cap_scale}
Cw_vbn vbn vss {cwire*cap_scale}
Cw_vbp vbp vss {cwire*cap_scale}
Cw_rt rt vss {cwire*cap_scale}
.ends idac
