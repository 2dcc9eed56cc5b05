* idac: the ring's 8-bit current DAC. It takes the current that bias_gen sources into ib_dac
* (14.8 uA at tt), adds binary-weighted copies of it under code0..code7 (code0 the LSB) to a fixed
* base, and makes of the sum the ring's tail bias vbn and, from a replica half-stage, the loads'
* bias vbp. The ring's frequency rises monotonically with the code.
* Why every mirror is Vds-matched: a 20 nm fin in weak or moderate inversion carries several per
* cent more for 0.1 V more drain, by an amount that moves with supply and temperature. The first
* DAC mirrored with drains 0.1-0.2 V apart at each of its stages, and its tail current ran 19 %
* low at ss (0 C) and 32 % high at ff (100 C) against tt for the same input, most of the ring's
* spread over the corners (doc/notes/clock-corners.md). Then the sum was the input's copy to 0.1 LSB
* rms of the code's straight line (bench idac_dnl), and at code 0 the ring's tail carried 2.29 (tt),
* 2.21 (ss) and 2.48 (ff) times ib_dac against 2 x 36/32 = 2.25 (clock-path deck): what remains is
* the ring's tail node (0.15-0.3 V in oscillation), which moves with the corner more than the
* replica's. Both figures are from before the switches and cascodes were resized (below) and were
* not remeasured; idac_dnl's tail at code 0 moved by -0.2 % (tt), -0.1 % (ss), -0.4 % (ff) with it.
* Topology: ND0 receives ib_dac under its cascode NC0 (gate and drain on ib_dac: a low-voltage
* cascode), which holds ND0's drain at k0 ~ 0.10 V. Every sink (the base NB0, 36 units; the high
* nibble NU4..NU7, 1 to 8 units; NL0, one unit for the low nibble) has its own cascode on ib_dac at
* NC0's density, so each sink's drain sits at k0's voltage (within 5 mV at tt, 11 mV at ff, bench
* idac_op) whatever its switch drops; the bit switches NW4..NW7 sit above the cascodes and meet at
* sum. The low nibble NU0..NU3 (1 to 8 fins,
* one LSB a fin) hangs on a divided reference gl: NL0's unit through the cascoded PMOS 1:1 mirror
* NL1/NL2 into the diode NL3 (16 fins), whose cascode NCL3 has its drain y held at gl + Vgs(NF) by
* the follower NF, near where the NK0..NK3 drains sit (sum): with NCL3's drain at its own gate, the
* low nibble's cascodes had their sources 24 mV apart from NCL3's at ff (their own barrier
* lowering) and the DAC was not monotonic at ff and at ss 100 C. CY compensates the loop y-NF-gl
* (its unity gain near 1.1 GHz, below the gl pole that NFB's 1.9 uA sets near 1.7 GHz): with 5 fF
* and a 0.47 uA follower, the lane's start (uic, every device's inner nodes at 0 V) knocked gl
* to 0.02 V and it took 3 ns to slew back; now 2 ns.
* The sum's PMOS diode NPS and its 2x copy NPM are cascoded alike (NCPS, NCPM, gates on sum), so
* their drains match whatever vbn and sum are. vbn's diode is a stack that copies a ring stage's
* on side: NDN (the tail) under NRX (the input device, gate at vdd), so that NDN carries the
* current at the tail's Vds (0.15-0.3 V), not at its own Vgs (0.35 V).
* Replica: NRT (the tail, 8 fins on vbn), NRM (an input device held on by vdd) and NRP, a 16-fin
* PMOS diode that stands for one side's symmetric load (diode half + biased half, both with the
* gate at vbp). vbp is thus the voltage at which one side of a ring stage carries the whole
* tail: the low level of the ring's swing.
* Steps (bench idac_dnl: python3 -m skacq.bench benches/blocks/idac_dnl.sp --corner C; all 256
* codes, the tail current): monotonic at tt, ss and ff; smallest step 0.99 LSB (tt, code 240),
* 0.99 (ss, code 8), 0.52 (ff, code 32: the low nibble's full scale against one unit), largest
* 1.00 / 1.15 / 1.06; one LSB is 0.14 % of the mid-scale tail current. Tail 32.6 uA at code 0 to
* 46.7 uA at code 255 (tt; one ring tail at 0.22 V as the load), 30.9-44.5 (ss), 30.7-43.7 (ff).
* With 2-fin high-nibble switches and cascodes at half their sinks' density the smallest steps
* were 0.81 / 0.97 / 0.35 LSB, all at code 128, and at ss 100 C and ff 0 C 0.56 / 0.82 (those two
* conditions not rerun since).
* Operating point (bench idac_op: python3 -m skacq.bench benches/blocks/idac_op.sp --corner C;
* as idac_dnl, at code 255 and at code 0; tt / ss / ff): ib_dac 14.84 / 14.14 / 13.48 uA with the
* pin at 0.236 / 0.259 / 0.186 V; sum at 0.361 / 0.304 / 0.448 V. The sinks are in weak inversion,
* where the model's Vdsat is a few kT/q: at code 255 the high nibble's, the base's and NL0's drains
* sit 30-35 / 32-34 / 31-34 mV over their Vdsat (0.107 / 0.104 / 0.118 V against 0.074 / 0.072 /
* 0.087 V), ND0's 30 / 31 / 22 mV; the low nibble's sinks and NL3 18-20 / 20-23 / 9-12 mV (0.086
* / 0.083 / 0.094 V against 0.068 / 0.063 / 0.082 V). The bit cascodes keep 178 / 129 / 240 mV
* or more over their Vdsat. Each bit switch, on at code 255, drops 1.0, 1.9, 3.7, 7.3 mV (NW0..NW3)
* and 7.3 mV (each of NW4..NW7) at tt, at most 7.3 mV at ss and 9.1 mV at ff; their Vgs (0.34-0.35
* / 0.36-0.37 / 0.29-0.30 V) is at or under the rvt threshold (0.357 / 0.363 / 0.351 V): they work
* in weak inversion, so the drop goes with each switch's current a fin, and the cascodes under them
* take it. Off (code 0) each leaks 0.008 / 0.001 / 0.30 nA a fin: at ff 4.9 nA for NW7's 16 fins,
* against a 30 nA LSB.
* Sizes: one unit 0.47 uA (ND0 32 fins for 15 uA), the base of 36 units against 15.94 units of
* full-scale code gives a tail range of 1.44:1, the 1.28:1 frequency range that each band needs
* to cover 3.5 to 4.5 GHz with the other band and a margin of about 5 % at every corner. Cascodes
* in nmos_slvt, whose lower threshold leaves the sinks their drain voltage: those on ib_dac (NC0,
* NCB0, NK4..NK7, NCL0) at a quarter of their sinks' density (four times their fins), ~0.10-0.12 V
* of drain (at half, 0.086-0.098 V, and ND0 then 1.9 mV over its Vdsat at ff); the low nibble's
* (NK0..NK3, NCL3, gates on gl) at half (twice the fins), since more gate on gl would lower the gl
* pole that the y loop's compensation sits under (not tried). The cascodes on ib_dac add 168 fins
* of gate there; the lane with them (signoff run on commit 848d4af, transistors) ran 0 errors in
* 288 bits at tt, ss and ff, and the ring bench read 3.269 - 4.812 / 3.216 - 4.727 / 3.199 - 4.746
* GHz. Bit switches nmos_rvt, whose leakage
* at 100 C is small against a 30 nA LSB, with fins in proportion to their current from NW3 up (NW4
* 2 fins for one unit, NW5 4, NW6 8, NW7 16: 0.24 uA a fin, as NW3's 8 LSB on one fin): with 2
* fins each NW4..NW7 dropped 7.3, 13.8, 25.2 and 44.3 mV at tt and NW7 50.2 mV at ff (idac_op).
* Draws ib_dac + the sum (17-24 uA, code 0 to 255) + 2 x sum (vbn) + the replica's tail + 3 uA
* (the low nibble's reference and the follower): about 0.10 to 0.14 mA at tt, from vdd and
* bias_gen's ib_dac.
* the per-fin junction rule (a_fin, p_fin) that every device line reads: spice/junction.spice
.include junction.spice
.subckt idac ib_dac code0 code1 code2 code3 code4 code5 code6 code7 vbn vbp vdd vss
NC0 ib_dac ib_dac k0 vss nmos_slvt nfin=128 l=20n asej={128*a_fin} adej={128*a_fin} psej={128*p_fin} pdej={128*p_fin}   $ input cascode, 4x ND0's fins: holds ND0's drain at k0 (~0.10 V), as every sink's
ND0 k0 ib_dac vss vss nmos_lvt nfin=32 l=20n asej={32*a_fin} adej={32*a_fin} psej={32*p_fin} pdej={32*p_fin}        $ receiving diode for bias_gen's 15 uA (0.47 uA a fin)
NB0 kb ib_dac vss vss nmos_lvt nfin=36 l=20n asej={36*a_fin} adej={36*a_fin} psej={36*p_fin} pdej={36*p_fin}        $ fixed base of the sum (code 0): 36 units
NCB0 sum ib_dac kb vss nmos_slvt nfin=144 l=20n asej={144*a_fin} adej={144*a_fin} psej={144*p_fin} pdej={144*p_fin}     $ its cascode, at NC0's density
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
NPM xm sum vdd vdd pmos_lvt nfin=16 l=20n asej={16*a_fin} adej={16*a_fin} psej={16*p_fin} pdej={16*p_fin}           $ 2x copy of the sum, cascoded as NPS, into vbn
NCPM vbn sum xm vdd pmos_slvt nfin=56 l=20n asej={56*a_fin} adej={56*a_fin} psej={56*p_fin} pdej={56*p_fin}
NRX vbn vdd m vss nmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}             $ vbn's diode is a stack that copies a ring stage's on side: NRX stands for the input device
NDN m vbn vss vss nmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}             $ and NDN for the tail, so NDN works at the tail's Vds
NRT rt vbn vss vss nmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}            $ replica tail
NRM vbp vdd rt vss nmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}            $ replica input device, fully on
NRP vbp vbp vdd vdd pmos_lvt nfin=16 l=20n asej={16*a_fin} adej={16*a_fin} psej={16*p_fin} pdej={16*p_fin}          $ replica of one side's load (8 + 8 fins)
Cw_ib_dac ib_dac vss {cwire*cap_scale}              $ wire load, every local net
Cw_k0 k0 vss {cwire*cap_scale}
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
