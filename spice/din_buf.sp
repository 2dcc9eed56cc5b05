* din_buf: continuous-time limiter, CML to rail-to-rail data for the frequency detector.
* Topology: two mirror-image 5-transistor amplifiers on the CTLE's outputs (NMOS pair on a
* tail mirrored from the diode NB that takes ib_lim, PMOS current-mirror load), each followed by
* one CMOS inverter: amplifier A's output ya falls when inp > inn and its inverter gives din;
* amplifier B, inputs swapped, gives dinb, so din and dinb are complementary by construction.
* The chain is DC-coupled: a balanced amplifier's output sits at vdd - Vsg of its mirror diode,
* close to the output inverter's trip point (PMOS 5 : NMOS 3 fins, set for equal '1' and '0'
* pulses), so there is no start-up state and no droop on PRBS runs.
* Corners as run: tt 0.70 V 25 C, ss 0.665 V 0 C, ff 0.735 V 100 C; figures below are tt / ss / ff.
* Operating point (bench din_buf_op: python3 -m skacq.bench benches/blocks/din_buf_op.sp --corner C;
* rx_term, bias_gen, the ctle loaded by the four samplers and by this cell, pads balanced): inputs
* at 0.482 / 0.442 / 0.520 V; each tail 39.3 / 34.5 / 46.1 uA at Vds 0.199 / 0.143 / 0.260 V
* against its Vdsat of 0.095 / 0.095 / 0.107 V (104 / 48 / 153 mV of margin); each pair device
* at Vds 0.140 / 0.145 / 0.144 V against 0.116 / 0.115 / 0.128 V. The ctle's outputs fall in
* common mode as their difference grows (its compression): over din_buf_op's DC sweep of the
* slicer input to 67 / 103 / 49 mV the least tail margin is 81 / 20 / 136 mV. In the pulse run
* (below, its waveform written with the tail nodes as well) the tail node sits at 0.192 / 0.133 / 0.254 V or more at every zero crossing of the
* slicer input, so the tails are saturated wherever din switches; between crossings, at the full
* swing, it dips to 0.132 / 0.064 / 0.214 V (at ss the tails leave saturation there, with din and
* dinb already at their rails). The cell as first sized (lvt pairs, 8-fin tails at 5 uA a fin) sat
* at Vds 0.096 V against 0.116 V at ss, 29 uA a tail, and at 0.088 V at the crossings
* (doc/notes/frontend-din_buf.md). At balance din = dinb = 0.600 / 0.646 / 0.136 V (din_buf_op:
* the inverters in their high-gain region, off their trip by the amplifiers' own offset). 111.5 /
* 76.6 / 156.3 uA from vdd with the inputs held balanced (bench bias_gen_op: python3 -m
* skacq.bench benches/blocks/bias_gen_op.sp --corner C).
* Behaviour behind the CTLE (skacq.frontend's pulse-response run, skacq.frontend.pulse_response as
* python3 -m skacq.frontend --corner C runs it, on commit 8f987da with this cell; PRBS7 of 800
* mVppd from the bench transmitter through the channel and the front end, 2 fF on din and on
* dinb, over the fitted 128 UI): din crosses vdd/2 once for each zero crossing of the slicer input,
* in the same sense (the measurement fails otherwise). Delay from the slicer input's zero crossing
* to din's vdd/2 crossing, rising / falling: 29.8 / 27.3 ps at tt, 30.2 / 31.4 ps at ss, 34.0 /
* 22.5 ps at ff; dinb rising / falling 29.8 / 27.4, 30.2 / 31.5, 33.9 / 22.5 ps. Narrowest lone bit
* at din: 119.1 ps at tt (a '1'; the narrowest lone '0' 124.0 ps), 119.3 ps at ss (a '0'; '1'
* 121.6 ps), 109.6 ps at ff (a '1'; '0' 134.3 ps): at ff din rises 11.5 ps later than it falls,
* which narrows the ones and widens the zeros. The narrowest lone bit as fd_faster takes it (din's
* rise to dinb's rise and back) 121.5 / 120.3 / 120.8 ps. Against the first sizing in the same
* run: 29.4 / 28.0, 30.5 / 31.8, 32.2 / 24.4 ps; lone bits 120.2 / 119.1 / 112.9 ps, as fd_faster
* takes them 121.5 / 120.3 / 120.5 ps; the slicer input's main cursor is unchanged at tt and ss
* (130.3, 168.4 mV) and 93.9 mV at ff against 97.2 mV (the slvt pairs' larger gate charge at ff).
* Sizes: pairs 4 fins a side, nmos_slvt: each CTLE output sees two 4-fin gates next to the samplers'
* 48 fins; the slvt threshold puts the tail node ~60 mV higher than lvt pairs did (the tails' Vds).
* Tails 16 fins, twice the 8-fin diode: 40 uA ideal at 2.5 uA a fin, where Vdsat is ~0.095 V
* (0.12 V at 5 uA a fin); less than 40 uA as built, since the tails sit at a lower Vds than the
* diode. Mirrors 4 fins (5 uA a fin at the ideal current). Output inverters PMOS 5 / NMOS 3 fins,
* the ratio that gave equal lone '1' and '0' pulses at tt among those tried (on a bench since
* removed: doc/notes/frontend-din_buf.md). Each inverter drives its 2 fF load and the wire.
* With this sizing, in the signoff run on commit 848d4af (the lane bench's block measurements,
* transistors): din's delay 29.90 / 27.41, 30.22 / 31.46, 34.13 / 22.56 ps (rise / fall, tt / ss /
* ff), the narrowest lone bit as fd_faster takes it 121.4 / 120.2 / 120.8 ps, and the lane 0 errors
* in 288 bits at each corner. The detector's flag-rate sweep (make fd-rates) was not run with it.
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
