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
* (NC, 48 fins of nmos_lvt) and two switched MOS capacitors of nmos_slvt: A (NCA, 70 fins) on in
* bands 0 and 1, B (NCB, 115 fins) on in band 0 alone. A switched capacitor is on when its channel
* (can, cbn, ...) is pulled to vss by its NMOS switch (NSA, NSB: half its fins, 35 and 58; the 24-
* and 50-fin switches of the earlier 49- and 100-fin capacitors were 260 and 125 ohm on at ss, 0 C, against the
* capacitors' 13-18 kohm at 2-3 GHz), and off when its channel is tied to vdd by a one-fin PMOS
* (NTA, NTB): the gate then sits at or under its channel, no channel forms, and no node floats (its
* level would follow leakage). Off, an nmos_lvt fin still loads the output with about 0.023 fF,
* against about 0.06 fF on (an ac run of one 10-fin device at 4 GHz, tt, at the swing's levels):
* A's and B's 149 fins off add an estimated 3.4 fF to each output in band 2. The local inverter
* NIP/NIN makes b1b = not band1 (A's switches), the local NOR NQP1/NQP2/NQN1/NQN2 makes en0 = not
* (band0 or band1) (B's), so the cell needs only its two band ports:
*   band 0 (band1 band0 = 0 0): A and B on, the lowest band (down to 1.75 GHz);
*   band 1 (0 1): A on, the middle band;
*   band 2 (1 0): A and B off, the top band (4 GHz at 8 Gb/s);
*   band 3 (1 1), which the logic never drives: A and B off, the same capacitance as band 2, so
*   the ring runs as in band 2.
* Means (doc/notes/clock-three-bands.md, doc/notes/clock-sensitivity.md): every capacitor is MOS,
* and the current is a copy of the bench's external reference with no on-die resistor in its path
* (bias_gen), so the passives' 15 % spread reaches the ring only through the wire loads and
* clk_buf's coupling; the loads are pmos_slvt at 7 to 15 uA a fin (3 + 3 fins, tail 41 to 90 uA),
* nearer the density at which |Vgs| holds over temperature than the earlier 8-fin pmos_lvt loads,
* so the swing moves less between 0 and 100 C; the stage is drawn at twice the earlier current and
* capacitance, so one wire load and clk_buf's input are a smaller share of each output's load; and
* idac's range is 2.33:1 in current (1.70:1 in frequency in band 2).
* Band plan: band 2 must hold 4 GHz with room at every corner and pairing, its bottom at or under
* 3.45 GHz (the frequency detector's dead zone, taken as 10 %, and 3 % more under 4 GHz) and its
* top at or over 4.5 GHz (the specification's rows); its bottom is set by the fast conditions (ff,
* ss at 100 C), its top by the slow ones (ss with the wires doubled). Band 0 must reach 1.75 GHz at
* tt, ss and ff: its bottom is set by ss. Band 1 overlaps both by 30 % or more.
* Figures (the ring bench, codes 0 and 255 of each band, the slice's clock loads: `signoff sim
* signoff/skacq.toml ring -j 1 --corner tt,ss,ff`, which ran every row's point at the three corners,
* and `make corners-cross`, on commit 3dd6bbe, whose bench also ran code 128; transistors,
* schematic; band ends in GHz; limits: fmin at most 3.5 GHz and 1.75 GHz at tt, ss and ff, fmax at
* least 4.5 GHz, overlap at least 10 %):
*   condition                   band 0         band 1         band 2         fmin    fmax    overlap
*   tt 0.70 V 25 C              1.560-2.873    2.355-4.099    3.032-5.141    1.560   5.141   39.4 %
*   ss 0.665 V 0 C              1.686-2.952    2.395-4.031    2.978-4.888    1.686   4.888   44.0 %
*   ff 0.735 V 100 C            1.479-2.815    2.400-4.182    3.259-5.409    1.479   5.409   31.1 %
*   ss, passives 0.85           1.617-3.011    2.455-4.148    3.111-5.053    1.617   5.053   39.9 %
*   ff, passives 1.15           1.605-2.795    2.434-4.098    3.192-5.268    1.605   5.268   30.3 %
*   tt, wires 0.3 fF            1.543-2.823    2.303-3.995    2.939-4.975    1.543   4.975   40.7 %
*   ss, wires 0.3 fF            1.651-2.879    2.318-3.894    2.858-4.687    1.651   4.687   45.6 %
*   ff, wires 0.3 fF            1.474-2.784    2.371-4.106    3.191-5.279    1.474   5.279   31.5 %
*   ss 0.665 V 100 C            1.915-3.088    2.693-4.173    3.319-5.020    1.915   5.020   33.7 %
*   ff 0.735 V 0 C              1.161-2.492    1.921-3.767    2.687-4.940    1.161   4.940   42.9 %
* Margins: ring_low_third_band 3.7 % (ss: 1.686 against 1.75 GHz); ring_high 8.6 % (ss), with the
* wires doubled 4.2 % (ss, 4.687 GHz), with the passives against the process 17 % (ff, 1.15); the
* smallest overlap 30.3 % (ff, 1.15); the smallest is band 0's with band 1 at every condition, band
* 1's with band 2 is 51.8 % or more. At ss 100 C band 0 comes down only to 1.915 GHz (not a row there:
* 4 Gb/s at half rate, 2 GHz, is reached, the 1.75 GHz margin is not), and with the passives at
* 0.85 as well (a point no row names) band 2's bottom is 3.471 GHz, 13.2 % under 4 GHz.
* Where 4 GHz sits (band 2; the table's code nearest 4 GHz, `SIGNOFF_CORNER=C python3 -m skacq.ring
* --table` on commit 77a5608, at tt, ss and ff; elsewhere the bench's codes 0, 128 and 255 of band
* 2 interpolated by skacq.ring.pchip, within about a code; % under 4 GHz of band 2's bottom and
* over 4 GHz of its top; step a code near 4 GHz):
*   tt band 2 code 104 (4.0031 GHz), bottom 24.2 % under, top 28.5 % over, 0.213 % a code
*   ss code 117 (4.0030 GHz), 25.6 / 22.2 %, 0.192 % a code; ff code 76 (4.0037 GHz), 18.5 /
*   35.2 %, 0.229 % a code; ss passives 0.85 code 96, 22.2 / 26.3 %; ff passives 1.15 code 89,
*   20.2 / 31.7 %; wires doubled: tt code 119, 26.5 / 24.4 %; ss code 140, 28.5 / 17.2 %; ff code
*   87, 20.2 / 32.0 %; ss 100 C code 82, 17.0 / 25.5 %; ff 0 C code 136, 32.8 / 23.5 %.
* Operating point (idac_dnl's tail, one 16-fin tail at 0.22 V: 39.4-90.7 uA at tt, 38.5-89.4 ss,
* 42.3-96.0 ff, code 0 to 255, commit 77a5608). At 4 GHz (skacq.ring's clock-path deck with the
* ring's nodes written out, band 2 at the table's codes, from 1.5 to 3 ns, commit 77a5608): stage 1
* (clk_buf's inputs on it) swings
* 0.372-0.633 V (0.260 V peak to peak a side) at tt, 0.306-0.600 (0.294) at ss, 0.452-0.665
* (0.212) at ff; stage 2 0.306 / 0.338 / 0.254 V; vbp 0.324 / 0.258 / 0.400 V; the tail node 0.26 /
* 0.19 / 0.34 V on average. cki to ckq is 88.2 / 87.8 / 88.4 degrees (clk_buf hangs on stages 1
* and 3 only; the table's run at band 2 code 100).
* Sizes: pair and tail 16 fins: at 41-90 uA (2.6-5.6 uA a fin) the pair switches the whole tail
* and leaves the tail 0.14-0.36 V of Vds at 4 GHz; loads 3 + 3 fins of pmos_slvt (with 2 + 2 fins
* the swing at the top codes reached 0.51 V at ss and the tail lost its drain voltage; with 4 + 4
* at this size ss 100 C ran 8.5 % over tt at one current, with 3 + 3 6.2 %); NC 58 fins, A 49 and
* B 100, sized by the band plan above
* (doc/notes/clock-three-bands.md has the steps). Cost: the bench's six runs take 172 CPU s at tt
* (`SIGNOFF_CORNER=tt python3 -m skacq.ring` on commit 77a5608; its nine runs on 3dd6bbe 268-340
* CPU s a point).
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
NC1 vss outn vss vss nmos_lvt nfin=48 l=20n asej={48*a_fin} adej={48*a_fin} psej={48*p_fin} pdej={48*p_fin}   $ fixed MOS load capacitor
NC2 vss outp vss vss nmos_lvt nfin=48 l=20n asej={48*a_fin} adej={48*a_fin} psej={48*p_fin} pdej={48*p_fin}   $ fixed MOS load capacitor
NCA1 can outn can vss nmos_slvt nfin=70 l=20n asej={70*a_fin} adej={70*a_fin} psej={70*p_fin} pdej={70*p_fin}   $ capacitor A (bands 0 and 1): on with can at vss, off with can at vdd
NCA2 cap outp cap vss nmos_slvt nfin=70 l=20n asej={70*a_fin} adej={70*a_fin} psej={70*p_fin} pdej={70*p_fin}   $ capacitor A
NSA1 can b1b vss vss nmos_lvt nfin=35 l=20n asej={35*a_fin} adej={35*a_fin} psej={35*p_fin} pdej={35*p_fin}   $ A's switch to vss (band1 low)
NSA2 cap b1b vss vss nmos_lvt nfin=35 l=20n asej={35*a_fin} adej={35*a_fin} psej={35*p_fin} pdej={35*p_fin}   $ A's switch to vss
NTA1 can b1b vdd vdd pmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}   $ A's tie to vdd (band1 high): no floating node
NTA2 cap b1b vdd vdd pmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}   $ A's tie to vdd
NCB1 cbn outn cbn vss nmos_slvt nfin=115 l=20n asej={115*a_fin} adej={115*a_fin} psej={115*p_fin} pdej={115*p_fin}   $ capacitor B (band 0 alone)
NCB2 cbp outp cbp vss nmos_slvt nfin=115 l=20n asej={115*a_fin} adej={115*a_fin} psej={115*p_fin} pdej={115*p_fin}   $ capacitor B
NSB1 cbn en0 vss vss nmos_lvt nfin=58 l=20n asej={58*a_fin} adej={58*a_fin} psej={58*p_fin} pdej={58*p_fin}   $ B's switch to vss (band0 and band1 low)
NSB2 cbp en0 vss vss nmos_lvt nfin=58 l=20n asej={58*a_fin} adej={58*a_fin} psej={58*p_fin} pdej={58*p_fin}   $ B's switch to vss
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
