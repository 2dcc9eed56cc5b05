* ring_stage: differential delay cell of the four-stage ring oscillator that makes the half-rate
* clock (4 GHz at 8 Gb/s, down to 1.75 GHz for the later continuous-rate mode). After the delay
* cell of the ported paper (Nguyen Huu Tho, Kyung-Sub Son, Jin-Ku Kang, "A 200Mb/s ~ 3.2Gb/s
* Referenceless Clock and Data Recovery Circuit With Bidirectional Frequency Detector", IEICE
* Electronics Express, 2017, section 2.2, Fig. 7): an NMOS pair on a tail biased by vbn, PMOS
* loads biased by vbp, and band bits (the paper's D0) that here switch load capacitance.
* Topology: NT1 is the tail (gate vbn, from idac); NM1/NM2 the input pair. Each output has a
* symmetric load: a diode-connected PMOS (NPD) in parallel with an equal PMOS biased by vbp (NPB).
* idac's replica half-stage sets vbp to the voltage at which one side's load carries the whole tail
* current, so the low level of each output is vbp and the swing vdd - vbp tracks the current: the
* delay goes as C * swing / I and the frequency rises with the tail current.
* Bands: a two-bit code band1 band0 (band0 the LSB). Each output carries a fixed MOS capacitor
* (NC) and two switched MOS capacitors: A (NCA, 49 fins) on in bands 0 and 1, B (NCB, 100 fins) on
* in band 0 alone. A switched capacitor is on when its channel (can, cbn, ...) is pulled to vss by
* its NMOS switch (NSA, NSB), and off when its channel is tied to vdd by a one-fin PMOS (NTA, NTB):
* the channel is then under the gate's level, so no channel forms, and no node floats (its level
* would follow leakage). The local inverter NIP/NIN makes b1b = not band1 (A's switches) and the
* local NOR NQP1/NQP2/NQN1/NQN2 makes en0 = not (band0 or band1) (B's switches), so the cell needs
* only its two band ports:
*   band 0 (band1 band0 = 0 0): A and B on, the lowest band (down to 1.75 GHz);
*   band 1 (0 1): A on, the middle band;
*   band 2 (1 0): A and B off, the top band (4 GHz at 8 Gb/s);
*   band 3 (1 1), which the logic never drives: A and B off, the same capacitance as band 2, so
*   the ring runs in band 2.
* Means (doc/notes/clock-three-bands.md): every capacitor is MOS, and the current comes from the
* bench's external reference with no on-die resistor in its path (bias_gen), so the on-die
* passives' 15 % spread moves the ring only through the wire loads and clk_buf's coupling; the
* loads are pmos_slvt at 7 to 15 uA a fin (3 fins, tail 41 to 90 uA), nearer the density at which
* |Vgs| holds over temperature than the earlier 8-fin pmos_lvt loads, so the swing (the delay's
* voltage) moves less between 0 and 100 C; the stage is drawn at twice the earlier current and
* capacitance so that one wire load (cwire on each output) is a smaller share of the load; and
* idac's range is 2.3:1 in current (1.70:1 in frequency in band 2) so that band 2 alone spans
* 3.45 to 4.5 GHz at every corner and pairing with margin.
* the per-fin junction rule (a_fin, p_fin) that every device line reads: spice/junction.spice
.include junction.spice
.subckt ring_stage inp inn outp outn vbn vbp band0 band1 vdd vss
NT1 tail vbn vss vss nmos_lvt nfin=16 l=20n asej={16*a_fin} adej={16*a_fin} psej={16*p_fin} pdej={16*p_fin}   $ tail current source, 2x idac's vbn stack (NDN, 8 fins)
NM1 outn inp tail vss nmos_lvt nfin=16 l=20n asej={16*a_fin} adej={16*a_fin} psej={16*p_fin} pdej={16*p_fin}   $ input pair
NM2 outp inn tail vss nmos_lvt nfin=16 l=20n asej={16*a_fin} adej={16*a_fin} psej={16*p_fin} pdej={16*p_fin}   $ input pair
NPD1 outn outn vdd vdd pmos_slvt nfin=3 l=20n asej={3*a_fin} adej={3*a_fin} psej={3*p_fin} pdej={3*p_fin}   $ symmetric load: diode half
NPB1 outn vbp vdd vdd pmos_slvt nfin=3 l=20n asej={3*a_fin} adej={3*a_fin} psej={3*p_fin} pdej={3*p_fin}   $ symmetric load: biased half
NPD2 outp outp vdd vdd pmos_slvt nfin=3 l=20n asej={3*a_fin} adej={3*a_fin} psej={3*p_fin} pdej={3*p_fin}   $ symmetric load: diode half
NPB2 outp vbp vdd vdd pmos_slvt nfin=3 l=20n asej={3*a_fin} adej={3*a_fin} psej={3*p_fin} pdej={3*p_fin}   $ symmetric load: biased half
NC1 vss outn vss vss nmos_lvt nfin=58 l=20n asej={58*a_fin} adej={58*a_fin} psej={58*p_fin} pdej={58*p_fin}   $ fixed MOS load capacitor
NC2 vss outp vss vss nmos_lvt nfin=58 l=20n asej={58*a_fin} adej={58*a_fin} psej={58*p_fin} pdej={58*p_fin}   $ fixed MOS load capacitor
NCA1 can outn can vss nmos_lvt nfin=49 l=20n asej={49*a_fin} adej={49*a_fin} psej={49*p_fin} pdej={49*p_fin}   $ capacitor A (bands 0 and 1): on with can at vss, off with can at vdd
NCA2 cap outp cap vss nmos_lvt nfin=49 l=20n asej={49*a_fin} adej={49*a_fin} psej={49*p_fin} pdej={49*p_fin}   $ capacitor A
NSA1 can b1b vss vss nmos_lvt nfin=24 l=20n asej={24*a_fin} adej={24*a_fin} psej={24*p_fin} pdej={24*p_fin}   $ A's switch to vss (band1 low)
NSA2 cap b1b vss vss nmos_lvt nfin=24 l=20n asej={24*a_fin} adej={24*a_fin} psej={24*p_fin} pdej={24*p_fin}   $ A's switch to vss
NTA1 can b1b vdd vdd pmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}   $ A's tie to vdd (band1 high): no floating node
NTA2 cap b1b vdd vdd pmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}   $ A's tie to vdd
NCB1 cbn outn cbn vss nmos_lvt nfin=100 l=20n asej={100*a_fin} adej={100*a_fin} psej={100*p_fin} pdej={100*p_fin}   $ capacitor B (band 0 alone)
NCB2 cbp outp cbp vss nmos_lvt nfin=100 l=20n asej={100*a_fin} adej={100*a_fin} psej={100*p_fin} pdej={100*p_fin}   $ capacitor B
NSB1 cbn en0 vss vss nmos_lvt nfin=50 l=20n asej={50*a_fin} adej={50*a_fin} psej={50*p_fin} pdej={50*p_fin}   $ B's switch to vss (band0 and band1 low)
NSB2 cbp en0 vss vss nmos_lvt nfin=50 l=20n asej={50*a_fin} adej={50*a_fin} psej={50*p_fin} pdej={50*p_fin}   $ B's switch to vss
NTB1 cbn en0 vdd vdd pmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}   $ B's tie to vdd (band0 or band1 high)
NTB2 cbp en0 vdd vdd pmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}   $ B's tie to vdd
NIP b1b band1 vdd vdd pmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}   $ local inverter: b1b = not band1
NIN b1b band1 vss vss nmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}   $ local inverter
NQP1 q band0 vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}   $ local NOR: en0 = not (band0 or band1)
NQP2 en0 band1 q vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}   $ local NOR, series PMOS
NQN1 en0 band0 vss vss nmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}   $ local NOR, parallel NMOS
NQN2 en0 band1 vss vss nmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}   $ local NOR, parallel NMOS
Cw_tail tail vss {cwire*cap_scale}                $ wire load, every local net
Cw_outp outp vss {cwire*cap_scale}
Cw_outn outn vss {cwire*cap_scale}
Cw_can can vss {cwire*cap_scale}
Cw_cap cap vss {cwire*cap_scale}
Cw_cbn cbn vss {cwire*cap_scale}
Cw_cbp cbp vss {cwire*cap_scale}
Cw_b1b b1b vss {cwire*cap_scale}
Cw_en0 en0 vss {cwire*cap_scale}
Cw_q q vss {cwire*cap_scale}
.ends ring_stage
