* ring_stage: differential delay cell of the four-stage ring oscillator that makes the half-rate
* clock (4 GHz at 8 Gb/s, down to 1.75 GHz for the later continuous-rate mode, at every corner and
* pairing, ss at 100 C among them). After the delay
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
* (NC, 43 fins of nmos_lvt) and two switched MOS capacitors of nmos_slvt: A (NCA, 70 fins) on in
* bands 0 and 1, B (NCB, 115 fins) on in band 0 alone. A switched capacitor is on when its channel
* (can, cbn, ...) is pulled to vss by its NMOS switch (NSA, NSB: half its fins, 35 and 58; about
* 180 and 110 ohm on at ss, 0 C, scaled by the fins from the 260 and 125 ohm of the earlier 24- and
* 50-fin switches, against the capacitors' 14 and 11 kohm at 2.5 and 2 GHz, tt, by bench mos_cap's
* capacitance below), and off when its channel is
* tied to vdd by a one-fin PMOS (NTA, NTB): the gate then sits at or under its channel, no channel
* forms, and no node floats (its level would follow leakage). Off, a fin still loads the output
* with its gate's fringe to its own channel: 0.0211 / 0.0226 / 0.0240 fF at ss / tt / ff, the same
* for nmos_lvt and nmos_slvt and at every gate level, against 0.053 / 0.062 / 0.072 fF on at 0.5 V
* for nmos_lvt and 0.055 / 0.064 / 0.075 fF for nmos_slvt (bench mos_cap, `python3 -m skacq.bench
* benches/blocks/mos_cap.sp --corner C` on commit 68b4ed8: one 10-fin device at 4 GHz): A's and
* B's 185 fins off add an estimated 4.2 fF to each output in band 2. The local inverter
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
* clk_buf's coupling; the loads are pmos_slvt at 6 to 15 uA a fin (3 + 3 fins, tail 36 to 92 uA at tt, idac_dnl on 38889bf),
* nearer the density at which |Vgs| holds over temperature than the earlier 8-fin pmos_lvt loads,
* so the swing moves less between 0 and 100 C; the stage is drawn at twice the earlier current and
* capacitance, so one wire load and clk_buf's input are a smaller share of each output's load; and
* idac's range is 2.59:1 in tail current at tt (1.82:1 in frequency in band 2; 2.33:1 and 1.70:1
* before c4c683a lowered the DAC's base and 38889bf raised its top).
* Band plan: band 2 must hold 4 GHz with room at every corner and pairing, its bottom at or under
* 3.45 GHz (the frequency detector's dead zone, taken as 10 %, and 3 % more under 4 GHz) and its
* top at or over 4.5 GHz (the specification's rows); its bottom is set by the fast conditions (ff,
* ss at 100 C), its top by the slow ones (ss with the wires doubled). Band 0 must reach 1.75 GHz at
* every corner and pairing: its bottom is set by ss at 100 C (the slow devices hot, where the MOS
* capacitance a fin is small and the ring runs fast), held at about 1.57 GHz there so that every
* seed of the mismatch bench stays under 1.75 GHz (band 0's spread there about 5.6 % over ten
* seeds): by idac's base (code 0's current), which moves every band's bottom and no band's top,
* not by band 0's capacitor B, which would move band 0's top down against band 1's bottom (the
* smallest overlaps are band 0's with band 1) and band 2 with B's fringe off. Band 1 overlaps both
* by 36 % or more at every condition of the table.
* Figures (the ring bench, codes 0 and 255 of each band, the slice's clock loads: `signoff sim
* signoff/skacq.toml ring --corner C -j 1` on 38889bf, with idac at a third of its earlier current,
* its base at 156 LSB and its top 3 % over c4c683a's, run at tt, ss and ff, each with every ring
* row's point (ss with temp = 100 among them); ff at 0 C, which no row names, from `make
* corners-cross` on 243f74c, the earlier DAC, not run again; transistors, schematic; band ends in GHz;
* limits: fmin at most 3.5 GHz, and 1.75 GHz
* at tt, ss, ff and ss 100 C, fmax at least 4.5 GHz, overlap at least 10 %):
*   condition                   band 0         band 1         band 2         fmin    fmax    overlap
*   tt 0.70 V 25 C              1.213-2.530    1.949-3.730    2.845-5.181    1.213   5.181   44.1 %
*   ss 0.665 V 0 C              1.346-2.564    1.999-3.634    2.752-4.841    1.346   4.841   46.4 %
*   ff 0.735 V 100 C            1.174-2.526    1.990-3.875    3.163-5.616    1.174   5.616   37.7 %
*   ss, passives 0.85           1.211-2.623    2.013-3.757    2.901-5.032    1.211   5.032   43.2 %
*   ff, passives 1.15           1.281-2.464    2.036-3.728    3.035-5.363    1.281   5.363   36.2 %
*   tt, wires 0.3 fF            1.206-2.493    1.915-3.644    2.758-5.014    1.206   5.014   44.9 %
*   ss, wires 0.3 fF            1.325-2.509    1.942-3.523    2.643-4.644    1.325   4.644   47.9 %
*   ff, wires 0.3 fF            1.172-2.503    1.975-3.812    3.098-5.479    1.172   5.479   38.9 %
*   ss 0.665 V 100 C            1.566-2.710    2.294-3.791    3.111-4.972    1.566   4.972   36.4 %
*   ff 0.735 V 0 C (243f74c)    0.993-2.161    1.680-3.385    2.744-5.019    0.993   5.019   37.6 %
* Margins: ring_low_third_band_hot 10.5 % (ss 100 C: 1.5661 against 1.75 GHz; over the mismatch
* bench's ten seeds there 1.3816 to 1.6657 GHz, 4.8 % at worst, seed 9, on 38889bf);
* ring_low_third_band 23.1 % (ss, 1.3460 GHz); ring_high 7.6 % (ss, 4.8407 GHz), with the wires
* doubled 3.2 % (ss, 4.6439 GHz), with the passives against the process 19.2 % (ff, 1.15, 5.3628
* GHz); over the seeds at ss band 2's top 4.5168 GHz at worst (seed 7, 0.4 %); the smallest overlap
* 36.2 % (ff, 1.15, band 0's with band 1); ring_low and ring_low_spread over 50 %. Band 2's bottom
* is at most 3.163 GHz (ff, 20.9 % under 4 GHz) in the table. The same runs at a point no row names,
* on 38889bf: tt 100 C 1.427-2.714, 2.238-3.955, 3.210-5.419 GHz (overlap 37.0 %); on c4c683a (its
* top 3 % lower), ss 100 C with the passives at 0.85, band 0 down to 1.503 GHz, overlap 30.2 %,
* band 2's bottom 3.330 GHz (16.7 % under 4 GHz); ss 100 C with the wires doubled 1.556 GHz and 35.3
* %. On c4c683a the table's rows read fmin 1.232 / 1.362 / 1.197 GHz at tt / ss / ff and 1.584 at
* ss 100 C, fmax 5.117 / 4.790 / 5.558 (ss with the wires doubled 4.596), the smallest overlap
* 32.8 % (ff, 1.15). Before c4c683a (the DAC at 32 ring tails, its base at 191 LSB; the signoff run on
* 42bd477): tt 1.333-2.497, 2.102-3.684, 3.038-5.121; ss 1.454-2.538, 2.141-3.600, 2.937-4.799; ff
* 1.274-2.465, 2.138-3.788, 3.339-5.500; ss 100 C 1.659-2.673, 2.414-3.744, 3.262-4.916 GHz; band 0's
* bottom at ss 100 C over the ten seeds 1.5669 to 1.7682 GHz, seed 9 over 1.75 GHz.
* Where 4 GHz sits (before c4c683a, not run again on its DAC, whose lower bottoms move 4 GHz to
* higher codes: the code that the model's training locked to in
* the lane bench of the signoff run on 42bd477: band 2 code 104 at tt, 125 at ss, 66 at ff. Before,
* on 243f74c: band 2; the table's code nearest 4 GHz, `SIGNOFF_CORNER=C python3 -m skacq.ring
* --table` on commit 243f74c, at tt, ss and ff; elsewhere the bench's codes 0 and 255 of band 2 and
* a clock-path run at code 128 (skacq.ring.run_clock, same commit) interpolated by
* skacq.ring.pchip, within about a code; % under 4 GHz of band 2's bottom and over 4 GHz of its
* top; step a code near 4 GHz):
*   tt band 2 code 103 (4.0017 GHz), bottom 23.9 % under, top 28.3 % over, 0.212 % a code
*   ss code 122 (4.0010 GHz), 26.1 / 20.6 %, 0.185 % a code; ff code 69 (4.0003 GHz), 17.1 /
*   36.7 %, 0.232 % a code; ss passives 0.85 code 101, 22.8 / 24.6 %; ff passives 1.15 code 82,
*   18.9 / 33.1 %; wires doubled: tt code 119, 26.2 / 24.2 %; ss code 146, 29.0 / 15.7 %; ff code
*   80, 18.9 / 33.4 %; ss 100 C code 88, 17.8 / 23.5 %; ff 0 C code 127, 31.4 / 25.5 %; and at
*   the extremes of the pairings with the passives: ss 100 C, 0.85, code 67 (14.1 / 27.5 %); ff
*   0 C, 1.15, code 141 (32.0 / 22.1 %). 4 GHz lies at codes 67 to 146 over these conditions (61
*   to 149 with the earlier capacitors).
* Operating point (idac_dnl's tail, one 16-fin tail at 0.22 V: 35.63-92.20 uA at tt, 34.38-90.14 ss,
* 39.42-100.53 ff, code 0 to 255, commit 38889bf; 36.2-90.2, 34.9-88.1 and 40.2-98.7 on c4c683a; 39.4-90.7, 38.5-89.4 and 42.3-96.0 on 77a5608). At 4
* GHz (skacq.ring's clock-path deck with the ring's nodes written out, band 2 at the table's codes,
* from 1.5 to 3 ns, commit 77a5608, with the
* earlier capacitors, NC 58 and A and B 49 and 100 fins of nmos_lvt, whose band 2 load the present
* ones match within 2 % of frequency; not run again): stage 1 (clk_buf's inputs on it) swings
* 0.372-0.633 V (0.260 V peak to peak a side) at tt, 0.306-0.600 (0.294) at ss, 0.452-0.665
* (0.212) at ff; stage 2 0.306 / 0.338 / 0.254 V; vbp 0.324 / 0.258 / 0.400 V; the tail node 0.26 /
* 0.19 / 0.34 V on average. cki to ckq is 88.4 / 88.1 / 88.6 degrees (clk_buf hangs on stages 1
* and 3 only; the table's run at band 2 code 100 on commit 243f74c: 61.76 / 63.84 / 57.49 ps at
* 3.976 / 3.834 / 4.280 GHz).
* Sizes: pair and tail 16 fins: at 36-92 uA (2.2-5.8 uA a fin; 41-90 before c4c683a) the pair switches
* the whole tail and leaves the tail 0.14-0.36 V of Vds at 4 GHz (77a5608, the earlier DAC's 39-91 uA;
* not run again); loads 3 + 3 fins of pmos_slvt (with
* 2 + 2 fins
* the swing at the top codes reached 0.51 V at ss and the tail lost its drain voltage; with 4 + 4
* at this size ss 100 C ran 8.5 % over tt at one current, with 3 + 3 6.2 %). The capacitors
* (doc/notes/clock-band0-hot.md has the runs; clock-path runs at one band and code, every other
* cell as on 34104e8):
*   - band 0's bottom at ss 100 C had to come from 1.915 to about 1.68 GHz: 14 % more period. There
*     each fin on (NC, A or B alike) adds 0.44 % of period to band 0, so about 32 fins more on;
*   - each fin of A or B adds 0.21 % of period to band 2 off, each fin of NC 0.65 % (band 2's top,
*     ss, wires doubled) to 0.95 % (its bottom, ff): NC loses about a quarter of the fins that A
*     and B gain. No one cut holds band 2 at both ends, since the fringe moves less with the
*     process than the channel (0.0211 to 0.0240 fF against 0.053 to 0.072 fF): with 46 fins added
*     and NC 12 fewer (all nmos_lvt) band 2's top fell 2.2 % at ss with doubled wires and its bottom
*     rose 1.5 % at ff, and that split grows with the fins added;
*   - so A and B are nmos_slvt: the same fringe off, and on 3 to 5 % more capacitance over the
*     swing at ss 100 C (its lower threshold inverts the channel further at the swing's low
*     levels): 2.5 % off band 0's bottom there at no cost in band 2 (1.6754 against 1.6331 GHz,
*     band 2 the same to 0.01 %), which takes 36 added fins in place of 46;
*   - A 70 (+21) and B 115 (+15): A, on in band 1 too, brings band 1 down with band 0, so that
*     their overlap stayed at 24 % or more (ff, passives 1.15), while band 1's overlap with band 2
*     stayed at 27 % or more (ff) (the ring bench on 34104e8, the earlier DAC; on 38889bf the
*     smallest overlap is 36.2 %, the table above);
*   - NC 48 (-10): with 49, band 2's top at ss with doubled wires fell 1.9 % and its bottom at ff
*     rose 0.8 %; with 48, 1.3 % and 1.8 %: band 2's highest bottom stayed where it was (3.318 GHz
*     at ff, against 3.319 at ss 100 C before) and its top with the wires doubled kept 2.8 % over
*     4.5 GHz (34104e8; on 38889bf 3.163 GHz and 3.2 %, the table above).
*   - NC 43 (-5), for clk_mix's tap loads (spice/clk_mix.sp: 1.875 fF on p1 and p3, 0.625 fF on
*     p2 and p4, and stages 1 and 3 coupled from output to input through its a1): with NC 48 and
*     clk_mix, band 2's top at ss was 4.694 GHz and with the wires doubled 4.483 GHz, under 4.5;
*     with 43, 4.850 and 4.626 GHz, band 2's bottom at ff 3.304 GHz, band 0's bottom at ss 100 C
*     1.595 GHz (1.562 with 48), the smallest overlap 32.8 % (ff); tt 1.208-2.553, 1.995-3.773,
*     2.951-5.248 GHz (the ring bench with clk_mix among its cells, `signoff sim` at tt, ss and ff
*     on a copy of the configuration, on the working state after 023569f). The table above and the
*     margins are 38889bf's (NC 48, no clk_mix); not run with 43: ss 100 C's band 0 bottom and band
*     2's top at ss over the mismatch bench's seeds (ring_low_third_band_seeds_hot, ring_high_seeds,
*     at worst 4.5168 GHz on 38889bf, 0.4 % over), ff 0 C.
* Cost: the bench's six runs take 171 / 150 / 180 CPU s of ngspice at tt / ss / ff and 110 to 177
* at the other points (the signoff sim runs on c4c683a, each corner with its rows' points: 656 / 666
* / 820 CPU s, 344 / 344 / 423 s of wall time; ss 100 C with its points 653 CPU s); on 243f74c 231 /
* 230 / 241 CPU s; the ring table 366 / 357 / 348 CPU s (243f74c).
* the per-fin junction rule (a_fin, p_fin) that every device line reads: spice/junction.spice
.include junction.spice
.subckt ring_stage inp inn outp outn vbn vbp band0 band1 vdd vss
NT1 tail vbn vss vss nmos_lvt nfin=16 l=20n asej={16*a_fin} adej={16*a_fin} psej={16*p_fin} pdej={16*p_fin}   $ tail current source: idac's vbn stack (NDN, 128 fins) is 8 of it
NM1 outn inp tail vss nmos_lvt nfin=16 l=20n asej={16*a_fin} adej={16*a_fin} psej={16*p_fin} pdej={16*p_fin}   $ input pair
NM2 outp inn tail vss nmos_lvt nfin=16 l=20n asej={16*a_fin} adej={16*a_fin} psej={16*p_fin} pdej={16*p_fin}   $ input pair
NPD1 outn outn vdd vdd pmos_slvt nfin=3 l=20n asej={3*a_fin} adej={3*a_fin} psej={3*p_fin} pdej={3*p_fin}   $ symmetric load: diode half
NPB1 outn vbp vdd vdd pmos_slvt nfin=3 l=20n asej={3*a_fin} adej={3*a_fin} psej={3*p_fin} pdej={3*p_fin}   $ symmetric load: biased half
NPD2 outp outp vdd vdd pmos_slvt nfin=3 l=20n asej={3*a_fin} adej={3*a_fin} psej={3*p_fin} pdej={3*p_fin}   $ symmetric load: diode half
NPB2 outp vbp vdd vdd pmos_slvt nfin=3 l=20n asej={3*a_fin} adej={3*a_fin} psej={3*p_fin} pdej={3*p_fin}   $ symmetric load: biased half
NC1 vss outn vss vss nmos_lvt nfin=43 l=20n asej={43*a_fin} adej={43*a_fin} psej={43*p_fin} pdej={43*p_fin}   $ fixed MOS load capacitor
NC2 vss outp vss vss nmos_lvt nfin=43 l=20n asej={43*a_fin} adej={43*a_fin} psej={43*p_fin} pdej={43*p_fin}   $ fixed MOS load capacitor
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
