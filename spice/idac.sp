* idac: the ring's 8-bit current DAC, drawn for matching. bias_gen sinks the DAC's reference from
* ib_dac (19.5 times the bench's external 20 uA, about 390 uA): idac's PMOS reference diode carries
* it, a PMOS array of the same density steers 156 + code LSB into vbn's stack, and vbn's stack and a
* replica half-stage make of that the ring's tail bias vbn and the loads' bias vbp. The ring's
* frequency rises with the code on every seed. Code width and ports as before (8 bits, ib_dac
* code0..code7 vbn vbp); the reference flows out of idac into bias_gen.
* Why: the earlier DAC was binary-weighted with its units at 0.47 uA a fin in weak inversion and its
* high nibble down to one fin; by the specification's mismatch law (delvtrand on every device,
* sigma_vt_fin / sqrt(fins), 25 mV a fin) one unit's current sigma was tens of per cent and its steps
* fell by tens of LSB at its carries (doc/notes/clock-idac-matching.md). The first DAC drawn for
* matching (vbn's stack at 32 ring tails, a 510 uA reference) drew 3.84 to 4.23 mA at tt, three
* quarters of the slice's supply; this one draws a third of that (doc/notes/clock-idac-third.md).
* Topology: a 4 + 4 segmented, current-steering array of degenerated pmos_lvt, every gate on ib_dac:
*   NPR      reference diode, 27584 fins over RR = R_U x 2048/27584, carrying bias_gen's reference
*   NB       base, 156 LSB (156 x 128 fins over R_U x 2048/19968), always into vbn (code 0)
*   NU1..15  unary units of 16 LSB (2048 fins over R_U = 5.07 kohm); unit k into vbn while code7..4
*            >= k, into the dump otherwise
*   NL0..3   the low nibble, 1, 2, 4 and 8 LSB at the units' density (128 to 1024 fins over 16, 8, 4, 2
*            R_U), each into vbn (NS0..3) while its bit is 1 and into the dump (NQ0..3) while it is 0
*   NK       the keeper, 12 LSB (1536 fins over R_U x 16/12), always into the dump
* Every PMOS of the array carries the same current a fin (14.1 nA at tt: 390 uA over 27584 fins) and drops the same V_R
* across its resistor, so its currents stand in fin and resistor ratios whatever res_scale is (the
* passives' 15 % spread is common to all): the steps and the base follow the reference, and the
* reference follows the external current (bias_gen). An LSB is 1.80 uA into vbn's stack, 0.22 uA
* of a ring tail.
* Selection without logic gates: each unit's drain reaches vbn through an NMOS network gated by the
* code bits (NW.., conducting iff code7..4 >= k) and the dump diode NDD through its dual, a PMOS
* network gated by the same bits (NP.., conducting iff code7..4 < k), so one of the two always
* conducts and a unit's current never stops. Every inner node of both networks is a unit's drain:
* units 9..15 hang on unit 8's node, which reaches vbn through code7; 5..7 on 4's, which reaches it
* through code6; and so down, so that no node floats between two off switches (such a node stalled
* ngspice's operating point at ss). Static gates (a thermometer decoder, and a row-and-column
* predecode of about 36 transistors) were drawn and dropped: their outputs, flipping between
* successive operating points, ended ngspice's op on a NaN iterate on about one seed in twenty
* (doc/notes/clock-idac-logic-op.md). Steering keeps each unit's source and drain where they are:
* with the units switched off instead, an off unit's drain rose to vdd, its channel came to strong
* inversion, and turning 15 units on pulled the gate line by 94 mV; the tail took 7.4 ns to settle
* from code 0 to 255 (doc/notes/clock-idac-settling.md).
* vbn's stack is the earlier one (NRX, the input device held on by vdd, over NDN, the tail) at 8
* times a ring tail (128 fins each): the ring's 16-fin tail carries 1/8 of the array's current into
* vbn. The replica (NRT on vbn, NRM held on, NRP a pmos_slvt diode of half a side's load) is the
* earlier half-stage at 4 times its size, two tails' current: vbp is the level at which one side of
* a stage carries the whole tail.
* Sizes, matching: under degeneration a copy's current sigma is sigma_vt / (V_R + n kT/q) in weak
* inversion (n kT/q about 26 / 24 / 33 mV at tt / ss / ff). V_R = 28.7 uA x 5.07 kohm = 0.146 V (0.17
* V at ss with res_scale 1.15, 0.124 V at ff with 0.85), about the earlier DAC's 0.14 V at a quarter
* of its current and four times R_U. One LSB of 128 fins: 25 mV / sqrt(128) = 2.21 mV, 2.21 / (146 +
* 26) = 1.28 % (1.15 % at ss, 1.41 % at ff; 1.33 / 1.20 / 1.46 % before); a 16-LSB carry, a unit
* against the low nibble's 15 LSB, has sqrt(16 + 15) of those: 0.071 / 0.064 / 0.078 LSB, and the
* worst of 50 seeds x 15 carries sits near 3.1 sigma of it, 0.22 / 0.20 / 0.24 LSB. The fins and V_R,
* not the current, set these: the same arithmetic as the earlier DAC's at 52 nA a fin. (At 96 fins an
* LSB the carries read 0.08 to 0.11
* LSB of sigma over 30 seeds, and 0.37 LSB at worst: doc/notes/clock-idac-matching.md.)
* Sizes, the current against the settling and band 0's spread. The array's current is (156 + 255)
* LSB at 128 fins an LSB whatever the reference, and the ring tail takes 1/S of it, S the stack's
* ratio: S = 32 needed 2.95 mA of array for a 90 uA tail, S = 8 needs 0.74 mA of array (idac_op's 0.76 mA at tt counts
* the keeper's 0.02 mA apart). The gate line's time constant is C/g: C its gates, c about 0.03 fF a fin over F_array +
* F_ref fins (54144 + F_ref;
* c read off the tail's decay on c4c683a, 1.3 ns at 2.4 mS over 85632 fins),
* g the reference diode's I_ref / (V_R + n kT/q); at one density rho = I_ref / F_ref that is
* tau = c (V_R + n kT/q) / rho x (1 + F_array / F_ref): about 0.37 ns x (1 + 54144 / F_ref) at S = 8
* (rho 14.1 nA a fin). A reference of 128 uA (F_ref 9143) gives about 2.5 ns; 390 uA (27584 fins,
* kept) about 1.1 ns (1.3 ns read off the tail's decay after 127 -> 0, idac_settle's deck at tt on
* c4c683a, 400 uA); 510 uA about 0.9 ns, but 510 uA with the replica at 2 tails would put idac over
* a third of the earlier DAC's current at code 0. vbn's stack costs matching: NDN at 128 fins (2.21
* mV) times the tail's gm/I (about 19 at code 0, tt) spreads the tail current by about 4.2 % (2.1 % at
* 512 fins),
* and the replica at 2 tails adds NRT's 4.4 mV (32 fins) at about 0.4 % of the ring a mV and NRP's
* 7.2 mV (12 fins) at about 0.13 % a mV: by the root of the sum of squares (the frequency taken as
* the tail current to the power 0.75, the band table's slope), band 0's frequency spread
* over seeds from about 5.5 % to about 6.4 %; band 0's bottom is drawn lower for it (the base at 156
* LSB in place of 191, ring_stage.sp's band plan). The array's bias_gen part stays at 0.5 %.
* Sizes, settling: what disturbs the gate line is its coupling to the array's drains, which move
* when a code step moves units between the dump and vbn, and when vbn itself moves with the code
* (0.29 to 0.35 V at tt); the gate line then returns with tau. The dump's level sets those moves: the
* dump diode NDD (nmos_rvt, 280 fins) holds the dumped drains at code 0 at about vbn's level at code
* 255 (0.347 against 0.350 V at tt on c4c683a, a design run of idac_op with the dump printed; 0.352 on
* 38889bf); the keeper NK holds the dump's level at code 255, where no unit is
* dumped (without it the node sank to 60 mV over 10 ns through the off switches' leakage, and 0 ->
* 255 took 2.8 ns; the keeper at 8 LSB gave 2.49 to 2.81 ns at ss); the PMOS dump switches, at 5/8 of
* their NMOS twins' fins a unit's current (a quarter before), keep the dumped drains close to the
* dump's level (the low nibble's NQ0..3 stay
* at about a quarter of NS0..3: 1, 2, 3 and 6 fins, one fin at least). nmos_lvt dump diodes of 88 to
* 144 fins traded 127 -> 0 against 0 -> 255, no one of them within 2 ns at all three corners
* (doc/notes/clock-idac-third.md).
* Sizes, headroom: at ss (0.665 V, 0 C, res_scale 1.15) vbn sits at 0.379 V at code 255 (idac_op on 38889bf) and unit 15's
* four series switches drop 28 mV, which leaves unit 15 0.091 V of Vsd (Vdsat 0.067 V); V_R is what
* that allows. The NMOS switches are nmos_slvt (Vgs = vdd less vbn, 0.29 V at ss) at 48 fins a
* unit's current (a switch carrying several units in proportion; those on unit 15's path, the
* deepest (NW15A, NW14A, NW12A, NW8A), at twice their current: code7's NW8A of units 8..15 at 16
* units, code6's NW12A of 12..15 at 8, code5's NW14A of 14..15 at 4; NW4B of 4..7, on unit 7's
* path, at 8 units as NW12A is at 12..15, so that the two halves drop alike), the low nibble's at 3 fins an LSB; the
* code7 bypasses of units 1..7 are weighted 3, 2, 1, 1, 2/3, 1/2 and 1/3 units, so that at code 128
* each of 1..7 drops about what it dropped through its own network at 127.
* Figures (38889bf; transistors, schematic; idac_op, idac_dnl and idac_settle at tt / ss / ff by
* python3 -m skacq.bench benches/blocks/DECK.sp --corner C):
*   Supply (idac_op): 1.368 / 1.325 / 1.470 mA at code 255 and 1.261 / 1.227 / 1.352 mA at code 0
*   (the earlier DAC's 4.23 / 4.08 / 4.53 and 3.84 / 3.73 / 4.11: 32 to 33 %); of it at tt the
*   reference 0.396 mA, the array about 0.76 mA, the keeper 0.02 mA and the replica 0.07 to 0.18 mA.
*   Nominal steps (idac_dnl, one 16-fin tail at 0.22 V): tail 35.63 to 92.20 uA at tt, 34.38 to
*   90.14 at ss, 39.42 to 100.53 at ff; steps 0.968 to 1.041 LSB (tt), 0.933 to 1.074 (ss), 0.964 to
*   1.039 (ff), the smallest into code 240.
*   Operating point (idac_op, codes 255 and 0): ib_dac 396 / 391 / 406 uA with the pin at 0.417 /
*   0.334 / 0.542 V; vbn 0.352 / 0.379 / 0.323 V and vbp 0.271 / 0.210 / 0.329 V at code 255; every
*   unit, low-nibble element and the base 111 / 24 / 172 mV or more over its Vdsat; the deepest path
*   (unit 15's) drops 14.1 / 28.1 / 11.0 mV, the low nibble's 5.6 / 10.3 / 4.4 mV; the off switches
*   pass 0.02 / 0.001 / 8.0 nA into vbn (an LSB is 1.80 uA there). code7's input is 81 / 67 / 98 fF
*   at code 255 and 66 / 60 / 73 fF at code 0 (287 / 232 / 351 and 164 / 151 / 179 before).
*   Settling (idac_settle: the ring's four tails and eight load halves on vbn and vbp, the code
*   through 1 kohm with 20 ps edges; within one LSB of the final tail current): 127 -> 128 in 1.30 /
*   1.11 / 1.51 ns, 128 -> 127 1.54 / 1.45 / 1.73, 127 -> 0 1.68 / 0.68 / 1.82, 0 -> 255 1.44 / 1.28
*   / 1.30, 255 -> 0 1.03 / 1.27 / 1.15 ns: every step within a 2 ns word (the earlier DAC: up to
*   2.34 ns).
*   On c4c683a (base 166 LSB, keeper 16, reference 20 x) the same benches read 1.364 / 1.321 / 1.469
*   and 1.262 / 1.227 / 1.355 mA, settling within 1.84 ns; its seeded band 2 top at ss read 4.4598 GHz
*   (seed 7, under the specification's 4.5), so the top was raised 3 % (doc/notes/clock-idac-third.md).
*   Steps over seeds and the ring: spice/ring_stage.sp's header and the datasheet's section "The
*   clock path over seeds".
* Cost: 100 transistors (99 before: the keeper NK added) and 22 resistors.
* the per-fin junction rule (a_fin, p_fin) that every device line reads: spice/junction.spice
.include junction.spice
.subckt idac ib_dac code0 code1 code2 code3 code4 code5 code6 code7 vbn vbp vdd vss
NPR ib_dac ib_dac sr vdd pmos_lvt nfin=27584 l=20n asej={27584*a_fin} adej={27584*a_fin} psej={27584*p_fin} pdej={27584*p_fin}   $ reference diode: bias_gen sinks the DAC's reference (19.5 x 20 uA, about 390 uA) from it
RR vdd sr {376.4*res_scale}   $ R_U x 2048 / 27584: every PMOS of the array drops the units' V_R
NB vbn ib_dac sb vdd pmos_lvt nfin=19968 l=20n asej={19968*a_fin} adej={19968*a_fin} psej={19968*p_fin} pdej={19968*p_fin}   $ base, always on: 156 LSB of 128 fins (code 0's current)
RB vdd sb {520.0*res_scale}   $ R_U x 2048 / 19968
NU1 u1 ib_dac s1 vdd pmos_lvt nfin=2048 l=20n asej={2048*a_fin} adej={2048*a_fin} psej={2048*p_fin} pdej={2048*p_fin}   $ unit 1: 16 LSB, 16 x 128 fins, into vbn from code 16
RU1 vdd s1 {5070*res_scale}   $ R_U: 0.146 V at the unit's 28.7 uA
NU2 u2 ib_dac s2 vdd pmos_lvt nfin=2048 l=20n asej={2048*a_fin} adej={2048*a_fin} psej={2048*p_fin} pdej={2048*p_fin}
RU2 vdd s2 {5070*res_scale}
NU3 u3 ib_dac s3 vdd pmos_lvt nfin=2048 l=20n asej={2048*a_fin} adej={2048*a_fin} psej={2048*p_fin} pdej={2048*p_fin}
RU3 vdd s3 {5070*res_scale}
NU4 u4 ib_dac s4 vdd pmos_lvt nfin=2048 l=20n asej={2048*a_fin} adej={2048*a_fin} psej={2048*p_fin} pdej={2048*p_fin}
RU4 vdd s4 {5070*res_scale}
NU5 u5 ib_dac s5 vdd pmos_lvt nfin=2048 l=20n asej={2048*a_fin} adej={2048*a_fin} psej={2048*p_fin} pdej={2048*p_fin}
RU5 vdd s5 {5070*res_scale}
NU6 u6 ib_dac s6 vdd pmos_lvt nfin=2048 l=20n asej={2048*a_fin} adej={2048*a_fin} psej={2048*p_fin} pdej={2048*p_fin}
RU6 vdd s6 {5070*res_scale}
NU7 u7 ib_dac s7 vdd pmos_lvt nfin=2048 l=20n asej={2048*a_fin} adej={2048*a_fin} psej={2048*p_fin} pdej={2048*p_fin}
RU7 vdd s7 {5070*res_scale}
NU8 u8 ib_dac s8 vdd pmos_lvt nfin=2048 l=20n asej={2048*a_fin} adej={2048*a_fin} psej={2048*p_fin} pdej={2048*p_fin}   $ unit 8: 16 LSB, 16 x 128 fins, into vbn from code 128
RU8 vdd s8 {5070*res_scale}
NU9 u9 ib_dac s9 vdd pmos_lvt nfin=2048 l=20n asej={2048*a_fin} adej={2048*a_fin} psej={2048*p_fin} pdej={2048*p_fin}
RU9 vdd s9 {5070*res_scale}
NU10 u10 ib_dac s10 vdd pmos_lvt nfin=2048 l=20n asej={2048*a_fin} adej={2048*a_fin} psej={2048*p_fin} pdej={2048*p_fin}
RU10 vdd s10 {5070*res_scale}
NU11 u11 ib_dac s11 vdd pmos_lvt nfin=2048 l=20n asej={2048*a_fin} adej={2048*a_fin} psej={2048*p_fin} pdej={2048*p_fin}
RU11 vdd s11 {5070*res_scale}
NU12 u12 ib_dac s12 vdd pmos_lvt nfin=2048 l=20n asej={2048*a_fin} adej={2048*a_fin} psej={2048*p_fin} pdej={2048*p_fin}
RU12 vdd s12 {5070*res_scale}
NU13 u13 ib_dac s13 vdd pmos_lvt nfin=2048 l=20n asej={2048*a_fin} adej={2048*a_fin} psej={2048*p_fin} pdej={2048*p_fin}
RU13 vdd s13 {5070*res_scale}
NU14 u14 ib_dac s14 vdd pmos_lvt nfin=2048 l=20n asej={2048*a_fin} adej={2048*a_fin} psej={2048*p_fin} pdej={2048*p_fin}
RU14 vdd s14 {5070*res_scale}
NU15 u15 ib_dac s15 vdd pmos_lvt nfin=2048 l=20n asej={2048*a_fin} adej={2048*a_fin} psej={2048*p_fin} pdej={2048*p_fin}   $ unit 15: 16 LSB, 16 x 128 fins, into vbn from code 240
RU15 vdd s15 {5070*res_scale}
NL0 l0 ib_dac sl0 vdd pmos_lvt nfin=128 l=20n asej={128*a_fin} adej={128*a_fin} psej={128*p_fin} pdej={128*p_fin}   $ low nibble, code0: 1 LSB at the units' density
RL0 vdd sl0 {81120*res_scale}   $ R_U x 16 / 1
NS0 l0 code0 vbn vss nmos_slvt nfin=3 l=20n asej={3*a_fin} adej={3*a_fin} psej={3*p_fin} pdej={3*p_fin}   $ to vbn while the bit is 1 (3 fins an LSB)
NQ0 l0 code0 dmp vdd pmos_slvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}   $ to the dump while the bit is 0
NL1 l1 ib_dac sl1 vdd pmos_lvt nfin=256 l=20n asej={256*a_fin} adej={256*a_fin} psej={256*p_fin} pdej={256*p_fin}   $ low nibble, code1: 2 LSB at the units' density
RL1 vdd sl1 {40560*res_scale}   $ R_U x 16 / 2
NS1 l1 code1 vbn vss nmos_slvt nfin=6 l=20n asej={6*a_fin} adej={6*a_fin} psej={6*p_fin} pdej={6*p_fin}
NQ1 l1 code1 dmp vdd pmos_slvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NL2 l2 ib_dac sl2 vdd pmos_lvt nfin=512 l=20n asej={512*a_fin} adej={512*a_fin} psej={512*p_fin} pdej={512*p_fin}   $ low nibble, code2: 4 LSB at the units' density
RL2 vdd sl2 {20280*res_scale}   $ R_U x 16 / 4
NS2 l2 code2 vbn vss nmos_slvt nfin=12 l=20n asej={12*a_fin} adej={12*a_fin} psej={12*p_fin} pdej={12*p_fin}
NQ2 l2 code2 dmp vdd pmos_slvt nfin=3 l=20n asej={3*a_fin} adej={3*a_fin} psej={3*p_fin} pdej={3*p_fin}
NL3 l3 ib_dac sl3 vdd pmos_lvt nfin=1024 l=20n asej={1024*a_fin} adej={1024*a_fin} psej={1024*p_fin} pdej={1024*p_fin}   $ low nibble, code3: 8 LSB at the units' density
RL3 vdd sl3 {10140*res_scale}   $ R_U x 16 / 8
NS3 l3 code3 vbn vss nmos_slvt nfin=24 l=20n asej={24*a_fin} adej={24*a_fin} psej={24*p_fin} pdej={24*p_fin}
NQ3 l3 code3 dmp vdd pmos_slvt nfin=6 l=20n asej={6*a_fin} adej={6*a_fin} psej={6*p_fin} pdej={6*p_fin}
* the units' NMOS network to vbn (gates on the code bits; on iff code7..4 >= k): units 1..7 each
* with a code7 bypass; 4 on code6, 5 to 7 behind 4; 1 to 3 on code6 or the code5..4 pair; units 8..15
* behind 8's code7 switch, as 1..7 are behind vbn
NW1A u1 code7 vbn vss nmos_slvt nfin=144 l=20n asej={144*a_fin} adej={144*a_fin} psej={144*p_fin} pdej={144*p_fin}   $ code7 bypasses of units 1..7, sized to drop at code 128 what 1..7 dropped at 127 (48 fins a unit's current, as every NMOS switch)
NW2A u2 code7 vbn vss nmos_slvt nfin=96 l=20n asej={96*a_fin} adej={96*a_fin} psej={96*p_fin} pdej={96*p_fin}
NW3A u3 code7 vbn vss nmos_slvt nfin=48 l=20n asej={48*a_fin} adej={48*a_fin} psej={48*p_fin} pdej={48*p_fin}
NW4A u4 code7 vbn vss nmos_slvt nfin=48 l=20n asej={48*a_fin} adej={48*a_fin} psej={48*p_fin} pdej={48*p_fin}
NW5A u5 code7 vbn vss nmos_slvt nfin=32 l=20n asej={32*a_fin} adej={32*a_fin} psej={32*p_fin} pdej={32*p_fin}
NW6A u6 code7 vbn vss nmos_slvt nfin=24 l=20n asej={24*a_fin} adej={24*a_fin} psej={24*p_fin} pdej={24*p_fin}
NW7A u7 code7 vbn vss nmos_slvt nfin=16 l=20n asej={16*a_fin} adej={16*a_fin} psej={16*p_fin} pdej={16*p_fin}
NW4B u4 code6 vbn vss nmos_slvt nfin=384 l=20n asej={384*a_fin} adej={384*a_fin} psej={384*p_fin} pdej={384*p_fin}   $ unit 4 on code6; 5..7 reach vbn through 4's node
NW6B u6 code5 u4 vss nmos_slvt nfin=96 l=20n asej={96*a_fin} adej={96*a_fin} psej={96*p_fin} pdej={96*p_fin}
NW7B u7 code4 u6 vss nmos_slvt nfin=48 l=20n asej={48*a_fin} adej={48*a_fin} psej={48*p_fin} pdej={48*p_fin}
NW5B u5 code5 u4 vss nmos_slvt nfin=48 l=20n asej={48*a_fin} adej={48*a_fin} psej={48*p_fin} pdej={48*p_fin}
NW5C u5 code4 u4 vss nmos_slvt nfin=48 l=20n asej={48*a_fin} adej={48*a_fin} psej={48*p_fin} pdej={48*p_fin}
NW1B u1 code6 vbn vss nmos_slvt nfin=48 l=20n asej={48*a_fin} adej={48*a_fin} psej={48*p_fin} pdej={48*p_fin}   $ units 1..3: code6 bypasses
NW2B u2 code6 vbn vss nmos_slvt nfin=96 l=20n asej={96*a_fin} adej={96*a_fin} psej={96*p_fin} pdej={96*p_fin}
NW3B u3 code6 vbn vss nmos_slvt nfin=48 l=20n asej={48*a_fin} adej={48*a_fin} psej={48*p_fin} pdej={48*p_fin}
NW2C u2 code5 vbn vss nmos_slvt nfin=96 l=20n asej={96*a_fin} adej={96*a_fin} psej={96*p_fin} pdej={96*p_fin}
NW3C u3 code4 u2 vss nmos_slvt nfin=48 l=20n asej={48*a_fin} adej={48*a_fin} psej={48*p_fin} pdej={48*p_fin}
NW1C u1 code5 vbn vss nmos_slvt nfin=48 l=20n asej={48*a_fin} adej={48*a_fin} psej={48*p_fin} pdej={48*p_fin}
NW1D u1 code4 vbn vss nmos_slvt nfin=48 l=20n asej={48*a_fin} adej={48*a_fin} psej={48*p_fin} pdej={48*p_fin}
NW8A u8 code7 vbn vss nmos_slvt nfin=768 l=20n asej={768*a_fin} adej={768*a_fin} psej={768*p_fin} pdej={768*p_fin}   $ units 8..15 behind code7 (16 units' size: twice its current, as each switch shared by unit 15's deep path)
NW12A u12 code6 u8 vss nmos_slvt nfin=384 l=20n asej={384*a_fin} adej={384*a_fin} psej={384*p_fin} pdej={384*p_fin}   $ units 12..15 behind code6 (8 units' size, twice its current)
NW14A u14 code5 u12 vss nmos_slvt nfin=192 l=20n asej={192*a_fin} adej={192*a_fin} psej={192*p_fin} pdej={192*p_fin}   $ units 14, 15 on unit 15's path (four switches deep): twice their current, as NW8A and NW12A
NW15A u15 code4 u14 vss nmos_slvt nfin=48 l=20n asej={48*a_fin} adej={48*a_fin} psej={48*p_fin} pdej={48*p_fin}
NW13A u13 code5 u12 vss nmos_slvt nfin=48 l=20n asej={48*a_fin} adej={48*a_fin} psej={48*p_fin} pdej={48*p_fin}
NW13B u13 code4 u12 vss nmos_slvt nfin=48 l=20n asej={48*a_fin} adej={48*a_fin} psej={48*p_fin} pdej={48*p_fin}
NW9A u9 code6 u8 vss nmos_slvt nfin=48 l=20n asej={48*a_fin} adej={48*a_fin} psej={48*p_fin} pdej={48*p_fin}   $ units 9..11: code6 into 8's node
NW10A u10 code6 u8 vss nmos_slvt nfin=96 l=20n asej={96*a_fin} adej={96*a_fin} psej={96*p_fin} pdej={96*p_fin}
NW11A u11 code6 u8 vss nmos_slvt nfin=48 l=20n asej={48*a_fin} adej={48*a_fin} psej={48*p_fin} pdej={48*p_fin}
NW10B u10 code5 u8 vss nmos_slvt nfin=96 l=20n asej={96*a_fin} adej={96*a_fin} psej={96*p_fin} pdej={96*p_fin}
NW11B u11 code4 u10 vss nmos_slvt nfin=48 l=20n asej={48*a_fin} adej={48*a_fin} psej={48*p_fin} pdej={48*p_fin}
NW9B u9 code5 u8 vss nmos_slvt nfin=48 l=20n asej={48*a_fin} adej={48*a_fin} psej={48*p_fin} pdej={48*p_fin}
NW9C u9 code4 u8 vss nmos_slvt nfin=48 l=20n asej={48*a_fin} adej={48*a_fin} psej={48*p_fin} pdej={48*p_fin}
* the units' PMOS network to the dump (the dual: on iff code7..4 < k), 5/8 of the NMOS twins' fins a unit's current
* (the paths with no NMOS twin, NP9A..NP15A and NP12B..NP15D, are the earlier DAC's dump network
* (7fbd7aa) scaled by the same 5/8 of a unit's current: 144 -> 90 fins for NP9A; not re-derived)
NP8A u8 code7 dmp vdd pmos_slvt nfin=240 l=20n asej={240*a_fin} adej={240*a_fin} psej={240*p_fin} pdej={240*p_fin}   $ units 1..8 dump behind 8's node on code7 = 0
NP4A u4 code6 u8 vdd pmos_slvt nfin=120 l=20n asej={120*a_fin} adej={120*a_fin} psej={120*p_fin} pdej={120*p_fin}
NP2A u2 code5 u4 vdd pmos_slvt nfin=60 l=20n asej={60*a_fin} adej={60*a_fin} psej={60*p_fin} pdej={60*p_fin}
NP1A u1 code4 u2 vdd pmos_slvt nfin=30 l=20n asej={30*a_fin} adej={30*a_fin} psej={30*p_fin} pdej={30*p_fin}
NP3A u3 code5 u4 vdd pmos_slvt nfin=30 l=20n asej={30*a_fin} adej={30*a_fin} psej={30*p_fin} pdej={30*p_fin}
NP3B u3 code4 u4 vdd pmos_slvt nfin=30 l=20n asej={30*a_fin} adej={30*a_fin} psej={30*p_fin} pdej={30*p_fin}
NP5A u5 code6 u8 vdd pmos_slvt nfin=60 l=20n asej={60*a_fin} adej={60*a_fin} psej={60*p_fin} pdej={60*p_fin}
NP6A u6 code6 u8 vdd pmos_slvt nfin=60 l=20n asej={60*a_fin} adej={60*a_fin} psej={60*p_fin} pdej={60*p_fin}
NP7A u7 code6 u8 vdd pmos_slvt nfin=30 l=20n asej={30*a_fin} adej={30*a_fin} psej={30*p_fin} pdej={30*p_fin}
NP6B u6 code5 u8 vdd pmos_slvt nfin=60 l=20n asej={60*a_fin} adej={60*a_fin} psej={60*p_fin} pdej={60*p_fin}
NP5B u5 code4 u6 vdd pmos_slvt nfin=30 l=20n asej={30*a_fin} adej={30*a_fin} psej={30*p_fin} pdej={30*p_fin}
NP7B u7 code5 u8 vdd pmos_slvt nfin=30 l=20n asej={30*a_fin} adej={30*a_fin} psej={30*p_fin} pdej={30*p_fin}
NP7C u7 code4 u8 vdd pmos_slvt nfin=30 l=20n asej={30*a_fin} adej={30*a_fin} psej={30*p_fin} pdej={30*p_fin}
NP9A u9 code7 dmp vdd pmos_slvt nfin=90 l=20n asej={90*a_fin} adej={90*a_fin} psej={90*p_fin} pdej={90*p_fin}   $ units 9..15: code7 = 0 bypasses to the dump
NP10A u10 code7 dmp vdd pmos_slvt nfin=60 l=20n asej={60*a_fin} adej={60*a_fin} psej={60*p_fin} pdej={60*p_fin}
NP11A u11 code7 dmp vdd pmos_slvt nfin=30 l=20n asej={30*a_fin} adej={30*a_fin} psej={30*p_fin} pdej={30*p_fin}
NP12A u12 code7 dmp vdd pmos_slvt nfin=120 l=20n asej={120*a_fin} adej={120*a_fin} psej={120*p_fin} pdej={120*p_fin}
NP13A u13 code7 dmp vdd pmos_slvt nfin=60 l=20n asej={60*a_fin} adej={60*a_fin} psej={60*p_fin} pdej={60*p_fin}
NP14A u14 code7 dmp vdd pmos_slvt nfin=60 l=20n asej={60*a_fin} adej={60*a_fin} psej={60*p_fin} pdej={60*p_fin}
NP15A u15 code7 dmp vdd pmos_slvt nfin=30 l=20n asej={30*a_fin} adej={30*a_fin} psej={30*p_fin} pdej={30*p_fin}
NP12B u12 code6 dmp vdd pmos_slvt nfin=120 l=20n asej={120*a_fin} adej={120*a_fin} psej={120*p_fin} pdej={120*p_fin}
NP10B u10 code5 u12 vdd pmos_slvt nfin=60 l=20n asej={60*a_fin} adej={60*a_fin} psej={60*p_fin} pdej={60*p_fin}
NP9B u9 code4 u10 vdd pmos_slvt nfin=30 l=20n asej={30*a_fin} adej={30*a_fin} psej={30*p_fin} pdej={30*p_fin}
NP11B u11 code5 u12 vdd pmos_slvt nfin=30 l=20n asej={30*a_fin} adej={30*a_fin} psej={30*p_fin} pdej={30*p_fin}
NP11C u11 code4 u12 vdd pmos_slvt nfin=30 l=20n asej={30*a_fin} adej={30*a_fin} psej={30*p_fin} pdej={30*p_fin}
NP13B u13 code6 dmp vdd pmos_slvt nfin=60 l=20n asej={60*a_fin} adej={60*a_fin} psej={60*p_fin} pdej={60*p_fin}
NP14B u14 code6 dmp vdd pmos_slvt nfin=60 l=20n asej={60*a_fin} adej={60*a_fin} psej={60*p_fin} pdej={60*p_fin}
NP15B u15 code6 dmp vdd pmos_slvt nfin=30 l=20n asej={30*a_fin} adej={30*a_fin} psej={30*p_fin} pdej={30*p_fin}
NP14C u14 code5 dmp vdd pmos_slvt nfin=60 l=20n asej={60*a_fin} adej={60*a_fin} psej={60*p_fin} pdej={60*p_fin}
NP13C u13 code4 u14 vdd pmos_slvt nfin=30 l=20n asej={30*a_fin} adej={30*a_fin} psej={30*p_fin} pdej={30*p_fin}
NP15C u15 code5 dmp vdd pmos_slvt nfin=30 l=20n asej={30*a_fin} adej={30*a_fin} psej={30*p_fin} pdej={30*p_fin}
NP15D u15 code4 dmp vdd pmos_slvt nfin=30 l=20n asej={30*a_fin} adej={30*a_fin} psej={30*p_fin} pdej={30*p_fin}
NK dmp ib_dac sk vdd pmos_lvt nfin=1536 l=20n asej={1536*a_fin} adej={1536*a_fin} psej={1536*p_fin} pdej={1536*p_fin}   $ keeper: 12 LSB always into the dump, so that it holds its level at code 255
RK vdd sk {6760*res_scale}   $ R_U x 16 / 12
Cw_sk sk vss {cwire*cap_scale}
NDD dmp dmp vss vss nmos_rvt nfin=280 l=20n asej={280*a_fin} adej={280*a_fin} psej={280*p_fin} pdej={280*p_fin}   $ dump diode (nmos_rvt): holds the dumped units' drains near vbn's level at every code (doc/notes/clock-idac-third.md)
NRX vbn vdd m vss nmos_lvt nfin=128 l=20n asej={128*a_fin} adej={128*a_fin} psej={128*p_fin} pdej={128*p_fin}   $ vbn's stack: NRX stands for a ring stage's input device (gate at vdd)
NDN m vbn vss vss nmos_lvt nfin=128 l=20n asej={128*a_fin} adej={128*a_fin} psej={128*p_fin} pdej={128*p_fin}   $ and NDN for its tail, at 8 x 16 fins: the tail carries 1/8 of the DAC's current
NRT rt vbn vss vss nmos_lvt nfin=32 l=20n asej={32*a_fin} adej={32*a_fin} psej={32*p_fin} pdej={32*p_fin}   $ replica tail on vbn, 4 x a ring tail's half (8 fins): two tails' current
NRM vbp vdd rt vss nmos_lvt nfin=32 l=20n asej={32*a_fin} adej={32*a_fin} psej={32*p_fin} pdej={32*p_fin}   $ replica input device, held on by vdd
NRP vbp vbp vdd vdd pmos_slvt nfin=12 l=20n asej={12*a_fin} adej={12*a_fin} psej={12*p_fin} pdej={12*p_fin}   $ replica of half of one side's load (3 + 3 fins): 4 x 3 fins of pmos_slvt
Cw_sr sr vss {cwire*cap_scale}                 $ wire load, every local net (ib_dac's is bias_gen's)
Cw_sb sb vss {cwire*cap_scale}
Cw_u1 u1 vss {cwire*cap_scale}
Cw_s1 s1 vss {cwire*cap_scale}
Cw_u2 u2 vss {cwire*cap_scale}
Cw_s2 s2 vss {cwire*cap_scale}
Cw_u3 u3 vss {cwire*cap_scale}
Cw_s3 s3 vss {cwire*cap_scale}
Cw_u4 u4 vss {cwire*cap_scale}
Cw_s4 s4 vss {cwire*cap_scale}
Cw_u5 u5 vss {cwire*cap_scale}
Cw_s5 s5 vss {cwire*cap_scale}
Cw_u6 u6 vss {cwire*cap_scale}
Cw_s6 s6 vss {cwire*cap_scale}
Cw_u7 u7 vss {cwire*cap_scale}
Cw_s7 s7 vss {cwire*cap_scale}
Cw_u8 u8 vss {cwire*cap_scale}
Cw_s8 s8 vss {cwire*cap_scale}
Cw_u9 u9 vss {cwire*cap_scale}
Cw_s9 s9 vss {cwire*cap_scale}
Cw_u10 u10 vss {cwire*cap_scale}
Cw_s10 s10 vss {cwire*cap_scale}
Cw_u11 u11 vss {cwire*cap_scale}
Cw_s11 s11 vss {cwire*cap_scale}
Cw_u12 u12 vss {cwire*cap_scale}
Cw_s12 s12 vss {cwire*cap_scale}
Cw_u13 u13 vss {cwire*cap_scale}
Cw_s13 s13 vss {cwire*cap_scale}
Cw_u14 u14 vss {cwire*cap_scale}
Cw_s14 s14 vss {cwire*cap_scale}
Cw_u15 u15 vss {cwire*cap_scale}
Cw_s15 s15 vss {cwire*cap_scale}
Cw_dmp dmp vss {cwire*cap_scale}
Cw_l0 l0 vss {cwire*cap_scale}
Cw_sl0 sl0 vss {cwire*cap_scale}
Cw_l1 l1 vss {cwire*cap_scale}
Cw_sl1 sl1 vss {cwire*cap_scale}
Cw_l2 l2 vss {cwire*cap_scale}
Cw_sl2 sl2 vss {cwire*cap_scale}
Cw_l3 l3 vss {cwire*cap_scale}
Cw_sl3 sl3 vss {cwire*cap_scale}
Cw_m m vss {cwire*cap_scale}
Cw_rt rt vss {cwire*cap_scale}
Cw_vbn vbn vss {cwire*cap_scale}
Cw_vbp vbp vss {cwire*cap_scale}
.ends idac
