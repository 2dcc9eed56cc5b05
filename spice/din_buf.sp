* din_buf: continuous-time limiter, CML to rail-to-rail data for the frequency detector.
* Topology: two mirror-image 5-transistor amplifiers on the CTLE's outputs (NMOS pair on a
* tail mirrored from the diode NB that takes ib_lim, PMOS current-mirror load), each followed by
* one CMOS inverter: amplifier A's output ya falls when inp > inn and its inverter gives din;
* amplifier B, inputs swapped, gives dinb, so din and dinb are complementary by construction.
* The chain is DC-coupled: a balanced amplifier's output sits at vdd - Vsg of its mirror diode,
* close to the output inverter's trip point (PMOS 5 : NMOS 3 fins, set for equal '1' and '0'
* pulses), so there is no start-up state and no droop on PRBS runs.
* Corners as run: tt 0.70 V 25 C, ss 0.665 V 0 C, ff 0.735 V 100 C, and the pairings ss 100 C and
* ff 0 C; figures below are tt / ss / ff (ss 100 C / ff 0 C), schematic (transistors).
* Operating point (bench din_buf_op: python3 -m skacq.bench benches/blocks/din_buf_op.sp --corner C
* on commit 4e9f95e, the pairings by skacq.bench.compose of the same deck with the corner's header
* with its .temp changed; rx_term, bias_gen, the ctle loaded by the four samplers and by this
* cell, pads balanced): inputs at 0.482 / 0.442 / 0.520 V (0.433 / 0.533 V); each tail 39.3 /
* 34.5 / 46.1 uA (35.9 / 43.3) at Vds 0.199 / 0.143 / 0.260 V (0.148 / 0.258) against its Vdsat
* of 0.095 / 0.095 / 0.107 V (0.114 / 0.087): 104 / 48 / 153 mV of margin (34 / 171); each pair
* device at Vds 0.140 / 0.145 / 0.144 V against 0.116 / 0.115 / 0.128 V (0.161 against 0.135,
* 0.121 against 0.107). The ctle's outputs fall in common mode as their difference grows (its
* compression): over din_buf_op's DC sweep of the slicer input to 67 / 103 / 49 mV (97 / 50) the
* least tail margin is 81 / 20 / 136 mV (9 / 152). At balance din = dinb = 0.600 / 0.646 /
* 0.136 V (0.604 / 0.209: the inverters in their high-gain region, off their trip by the
* amplifiers' own offset). din_buf draws 112.1 / 77.2 / 158.7 uA (91.6 / 146.0) from its own
* supply with the inputs held balanced (dinbuf_supply_ua; the tails take 78.7 / 69.0 / 92.3 uA of
* it, the rest is the inverters' at balance), less on data, where the inverters sit at their rails. In a pulse run on 8f987da, before
* the junction areas (its waveform written with the tail nodes as well; not rerun since), the tail
* node sat at 0.192 / 0.133 / 0.254 V or more at every zero crossing of the slicer input, so the
* tails were saturated wherever din switches; between crossings, at the full swing, it dipped to
* 0.132 / 0.064 / 0.214 V (at ss the tails leave saturation there, with din and dinb already at
* their rails). The cell as first sized (lvt pairs, 8-fin tails at 5 uA a fin) sat at Vds
* 0.096 V against 0.116 V at ss, 29 uA a tail, and at 0.088 V at the crossings
* (doc/notes/frontend-din_buf.md).
* Behaviour behind the CTLE (skacq.frontend.pulse_response, the pulse run of python3 -m
* skacq.frontend --corner C, on commit 8117fb4, the pairings and the doubled wires with the
* corner's header with its .temp or cwire changed as $SIGNOFF_HEADER; PRBS7 of 800 mVppd from the
* bench transmitter through the channel and the front end, 2 fF on din and on dinb, over the
* fitted 128 UI): din crosses vdd/2 once for each zero crossing of the slicer input, in the same
* sense (the measurement fails otherwise). Delay from the slicer input's zero crossing to din's
* vdd/2 crossing, rising / falling: 36.0 / 32.2 ps at tt, 37.0 / 37.6 ps at ss, 39.7 / 26.4 ps at
* ff, 39.3 / 40.8 ps at ss 100 C, 36.5 / 26.6 ps at ff 0 C; dinb rising / falling within 0.05 ps of
* din's falling / rising. Narrowest lone bit at din: 117.6 ps at tt (a '1'; the narrowest lone
* '0' 125.2 ps), 119.3 ps at ss (a '0'; '1' 120.1 ps), 108.0 ps at ff (a '1'; '0' 135.7 ps),
* 118.2 ps at ss 100 C (a '0'; '1' 121.0), 111.8 ps at ff 0 C (a '1'; '0' 132.4): at ff din rises
* 13.3 ps later than it falls, which narrows the ones and widens the zeros. The narrowest lone bit
* as fd_faster takes it (din's rise to dinb's rise and back) 121.3 / 119.4 / 121.1 ps (119.4 /
* 121.6), which sets the frequency detector's dead zone (fd_faster.sp). With the wire loads
* doubled: delays 39.0 / 34.6, 40.9 / 41.2, 42.0 / 28.0 ps; as fd_faster takes it 121.3 / 119.3 /
* 121.1 ps. The junction areas added 4 to 7 ps to each delay (29.9 / 27.4, 30.2 / 31.5, 34.1 /
* 22.6 ps in the signoff run on 848d4af, before them) and moved the lone bits as fd_faster takes
* them by at most 0.8 ps (121.4 / 120.2 / 120.8 ps then).
* Sizes: pairs 4 fins a side, nmos_slvt: each CTLE output sees two 4-fin gates here next to the
* four samplers' input gates, 32 fins each (128 fins: spice/sampler.sp); the slvt threshold puts
* the tail node ~60 mV higher than lvt pairs did (the tails' Vds). Tails 16 fins, twice the
* 8-fin diode: 40 uA ideal at 2.5 uA a fin, where Vdsat is ~0.095 V (0.12 V at 5 uA a fin); less
* than 40 uA as built, since the tails sit at a lower Vds than the diode. Mirrors 4 fins (5 uA a
* fin at the ideal current). Output inverters PMOS 5 / NMOS 3 fins, the ratio that gave equal lone
* '1' and '0' pulses at tt among those tried (on a bench since removed:
* doc/notes/frontend-din_buf.md). Each inverter drives its 2 fF load and the wire. Not resized for
* the junction areas: the lone bits as the detector takes them moved by under a ps.
* Ports: inp inn from the CTLE outputs, ib: ib_lim (20 uA sourced by bias_gen into NB), din dinb
* to the frequency detector, vdd vss.
* the per-fin junction rule (a_fin, p_fin) that every device line reads: spice/junction.spice
.include junction.spice
.subckt din_buf inp inn ib din dinb vdd vss
NB  ib ib vss vss nmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}         $ diode: ib_lim = 20 uA, 2.5 uA a fin
* amplifier A (for din): out ya falls when inp > inn
NTA sta ib vss vss nmos_lvt nfin=16 l=20n asej={16*a_fin} adej={16*a_fin} psej={16*p_fin} pdej={16*p_fin}       $ tail, 2 x 20 uA at 2.5 uA a fin (low Vdsat)
NA1 ma inn sta vss nmos_slvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}       $ input pair, small: it loads the CTLE; slvt: tail headroom
NA2 ya inp sta vss nmos_slvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}
NA3 ma ma vdd vdd pmos_lvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}         $ mirror load, diode
NA4 ya ma vdd vdd pmos_lvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}         $ mirror load, output
NA5 din ya vdd vdd pmos_lvt nfin=5 l=20n asej={5*a_fin} adej={5*a_fin} psej={5*p_fin} pdej={5*p_fin}        $ output inverter
NA6 din ya vss vss nmos_lvt nfin=3 l=20n asej={3*a_fin} adej={3*a_fin} psej={3*p_fin} pdej={3*p_fin}
* amplifier B (for dinb): the mirror image, out yb falls when inn > inp
NTB stb ib vss vss nmos_lvt nfin=16 l=20n asej={16*a_fin} adej={16*a_fin} psej={16*p_fin} pdej={16*p_fin}       $ tail, 2 x 20 uA
NB1 mb inp stb vss nmos_slvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}       $ input pair
NB2 yb inn stb vss nmos_slvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}
NB3 mb mb vdd vdd pmos_lvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}         $ mirror load, diode
NB4 yb mb vdd vdd pmos_lvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}         $ mirror load, output
NB5 dinb yb vdd vdd pmos_lvt nfin=5 l=20n asej={5*a_fin} adej={5*a_fin} psej={5*p_fin} pdej={5*p_fin}       $ output inverter
NB6 dinb yb vss vss nmos_lvt nfin=3 l=20n asej={3*a_fin} adej={3*a_fin} psej={3*p_fin} pdej={3*p_fin}
Cw_sta sta vss {cwire*cap_scale}                $ wire load, every local net
Cw_ma ma vss {cwire*cap_scale}
Cw_ya ya vss {cwire*cap_scale}
Cw_stb stb vss {cwire*cap_scale}
Cw_mb mb vss {cwire*cap_scale}
Cw_yb yb vss {cwire*cap_scale}
Cw_din din vss {cwire*cap_scale}
Cw_dinb dinb vss {cwire*cap_scale}
.ends din_buf
