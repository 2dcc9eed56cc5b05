* din_buf: continuous-time limiter, CML to rail-to-rail data for the frequency detector.
* Topology: one resistively loaded NMOS pair NI1/NI2 on the CTLE's outputs (tail NT, mirrored from
* the diode NB that takes ib_lim; loads RL1/RL2), whose outputs o1p and o1n each drive two CMOS
* inverters in a row: din = inv(inv(o1p)), dinb = inv(inv(o1n)). o1p rises with the data, so din
* rises on a data rise and dinb on a data fall, the two edges that fd_faster takes (its lone bit
* runs from din's rise to dinb's rise). DC-coupled: no start-up state, no droop on runs.
* Why this topology (doc/notes/din-buf-matching.md): the cell as first drawn (two mirror-image
* 5-transistor amplifiers, 4-fin pairs, 4-fin PMOS mirrors, 16-fin tails, one inverter each) set
* each output edge by its own amplifier, so that every device's threshold offset moved din's edges
* against dinb's: by the specification's law (delvtrand, 25 mV a fin over sqrt(fins)), over 20
* seeds, the narrowest lone bit as fd_faster takes it spread by 5.27 / 4.39 / 8.50 ps at tt / ss /
* ff (din_skew_sigma_ps) and the narrowest lone '1' alone by 9.96 / 8.23 / 15.62 ps. Here the pair's
* offset is the one shift that reaches both outputs (it narrows the lone '1's and widens the '0's by
* 2 Vos / slope), the loads are resistors (the law gives passives no offset), the tail's current
* reaches both outputs alike, and the inverters' trip offsets count at o1's slope, several times the
* slicer input's. A common offset between o1 and the inverters' trips delays din's and dinb's rises
* alike, and fd_faster's rise-to-rise measure cancels it; only the two chains' difference counts.
* Corners as run: tt 0.70 V 25 C, ss 0.665 V 0 C, ff 0.735 V 100 C; figures are tt / ss / ff,
* schematic (transistors), every device with its junction areas and every local net its wire.
* Operating point (bench din_buf_op: python3 -m skacq.bench benches/blocks/din_buf_op.sp --corner C;
* rx_term, bias_gen, the ctle loaded by the four samplers and by this cell, pads balanced): inputs
* at 0.478 / 0.430 / 0.522 V; the tail 190.7 / 174.0 / 219.5 uA at Vds 0.231 / 0.162 / 0.312 V
* against its Vdsat of 0.095 / 0.096 / 0.106 V (135 / 66 / 205 mV of margin, the same over the DC
* sweep of the slicer input to 81 / 123 / 60 mV: the pair's sources follow the ctle's common mode);
* each pair device at Vds 0.231 / 0.253 / 0.190 V against 0.077 / 0.075 / 0.091 V at balance,
* falling to 0.050 / 0.028 / 0.070 V on the side that takes the whole tail at the sweep's end (that
* device in triode clamps its output's swing; at the zero crossings, where the edges are decided,
* the pair is near balance); o1p, o1n at 0.462 / 0.415 / 0.502 V. din_buf's own supply with the
* inputs held balanced 264.7 / 206.5 / 378.0 uA (dinbuf_supply_ua; the first inverters sit at their
* trip there) and on the data 205.4 / 184.5 / 265.5 uA (the mismatch bench's control copy,
* din_supply_on_data_ua, over the fitted window); the first cell drew 112.1 / 77.2 / 158.7 uA at
* balance and 82.9 / 70.7 / 110.0 uA on the data (the same bench on it): the pair's one tail is 190
* uA where the first cell's two took 79 uA.
* Behaviour behind the CTLE (the mismatch bench's front-end run: python3 -m skacq.mismatch --corner
* C --din-only; PRBS7 of 800 mVppd from the bench transmitter through the channel and the front end,
* din and dinb loaded by the frequency detector's input gates, skacq.mismatch.fd_input_load; the
* run's waveform read by skacq.frontend.din_timing over the fitted 128 UI): delay from the slicer
* input's zero crossing to din's vdd/2 crossing, rising / falling, 33.6 / 31.4 ps at tt, 42.2 / 31.6
* ps at ss, 29.7 / 30.3 ps at ff (the first cell on the same bench: 30.3 / 26.9, 29.9 / 30.9, 35.0 /
* 22.0 ps); dinb's within 1 ps of din's opposite edges. The narrowest lone bit as fd_faster takes it
* (din's rise to dinb's rise and back) 120.31 / 119.35 / 120.07 ps, the lone '1' / '0' apart 121.94
* / 120.31, 120.03 / 119.35, 120.07 / 120.43 ps (the first cell: 119.96 / 119.72 / 119.55 ps, its
* lone '1' / '0' 122.27 / 119.96, 122.38 / 119.72, 121.20 / 119.55 ps). At ss 100 C (the pulse run
* of skacq.frontend.pulse_response, 2 fF on din and dinb, the corner's header at 100 C): delay 54.6
* / 32.2 ps (the latest rise 55.2 ps, under that run's UI/2 check), narrowest lone bit 116.97 ps
* (119.4 ps for the first cell in this header before: the slow rise of o1 costs 2.4 ps there, and
* fd_faster's window at ss 100 C, 108.6 ps, keeps 8.4 ps of margin). Not run: ff 0 C, the doubled
* wire loads, the lane.
* Matching (the mismatch bench's din part, 20 seeds of this cell and of bias_gen, each seed's own
* copy on the front-end run's replayed slicer input; python3 -m skacq.mismatch --corner C
* --din-only): din_skew_sigma_ps 1.71 / 1.37 / 2.30 ps against the specification's 3 ps (the first
* cell: 5.27 / 4.39 / 8.50 ps); the narrowest lone '1' alone spreads by 2.81 / 2.53 / 3.84 ps and
* the narrowest '0' by 2.82 / 2.60 / 3.75 ps (9.96 / 8.23 / 15.62 and 9.87 / 8.18 / 14.77 ps
* before); the narrowest seed 115.27 / 115.14 / 112.11 ps (seeds 13, 13, 19), 5.0 / 4.1 / 7.7 ps
* under the control. Shares, +1 sigma on one device at a time (--din-sens, the narrowest lone '1',
* ps, tt): NI1 +1.57, NI2 -1.56 (the pair, 2.21 mV each), NA2 +1.16, NB2 -1.13 (the first inverters'
* rvt NMOS, 12.5 mV), NA1 -0.46, NB1 +0.45 (their slvt PMOS), NA3 +0.26, NB3 -0.27, NA4 -0.05, NB4
* +0.05 (the second inverters), NB +0.14, NT -0.02, bias_gen's NR, NM1, NPD, NPL under 0.012 each:
* 2.85 ps root sum square (2.82 for the lone '0'; 2.11 for the narrowest of either kind, where the
* shares add linearly); 2.81 / 3.69 ps root sum square at ss / ff (the pair 1.3 / 2.1 ps a device,
* the first inverters' NMOS 1.35 / 1.3: at ff 100 C a lower gm/I and the slicer input's smaller
* swing, 102.6 mV of main cursor against 139.1 at tt).
* Sizes: the pair 128 fins a side of nmos_lvt: its two devices' offsets set most of the spread (2 x
* 25 mV / sqrt(128) over 3.4 mV/ps at the crossing, about 1.3 ps a device, 1.6 as measured through
* the stage's bandwidth), and 128 fins is the four samplers' load again on each CTLE output (spice/
* ctle.sp; the first cell put 8 there: ctle_ac below); lvt, not slvt: at ff (0.52 V in) an slvt
* pair's sources sat at 0.38 V and left it 0.10 V of Vds, an lvt pair keeps 0.18 V. Tail 76 fins,
* 9.5 x the 8-fin diode (2.5 uA a fin, Vdsat about 0.095 V): 190 uA, 0.74 uA a pair fin (moderate
* inversion). RL 2.5 kohm: 0.24 V of drop at balance, a gain of about 5 at the crossing, and about
* 13 ps of RL x C on o1 (the pair's 128-fin drain junctions most of it). o1 falls by the pair's
* current but rises by RL x C, so the edges of din and dinb that follow o1's rises are the slow
* ones: at 3.2 kohm and 150 uA din rose 60.4 ps after the slicer input at ss 100 C (max 60.9),
* against the front end's UI/2 check (62.5 ps); taking din from o1n through three inverters moved
* the slow edge to din's fall (68.5 ps there, refused); 2.5 kohm and 190 uA read 54.6 ps (max 55.2).
* First inverters pmos_slvt 16 fins over nmos_rvt 4: a trip (a DC sweep of one alone: 0.453 / 0.428
* / 0.490 V) within 9 / 13 / 12 mV of o1's common mode; with 12 PMOS fins it lay 31 / 7 / 38 mV
* under it, and at ff seed 11 missed a weak lone bit on dinb while din made a 53 ps pulse (the bench
* failed it; fd_faster would take such a pulse as a bit); 24 / 6 fins moved nothing at ss 100 C.
* Their offsets are the second share (the rvt NMOS's 12.5 mV most of it). Second inverters pmos_lvt
* 5 / nmos_lvt 3, the first cell's output inverters, rail to rail into the detector's gates (8 fins
* of latch inputs on din, 22 on dinb with fd_slower's NOR).
* CTLE load (bench ctle_ac: python3 -m skacq.bench benches/blocks/ctle_ac.sp --corner C, the CTLE as
* it stands, CL 18 fF): maximum +2.79 / +3.19 / +1.63 dB at 6.17 / 4.97 / 7.55 GHz, 10.94 / 9.72 /
* 10.62 dB over DC, boost from DC to 4 GHz 10.32 / 9.57 / 9.36 dB, bandwidth 16.8 / 14.0 / 20.4 GHz;
* with the first cell +4.15 / +4.62 / +2.93 dB at 6.80 / 5.56 / 8.26 GHz, 12.30 / 11.15 / 11.91 dB
* over DC, 11.28 / 10.75 / 10.10 dB, 17.2 / 14.1 / 20.9 GHz: the 120 more fins of gate a side take
* 1.2 to 1.4 dB of the peaking and 0.7 to 1.2 dB of the boost. A CL of 12 fF in place of 18
* (spice/ctle.sp) won back about 0.7 dB of peak and 0.4 dB of boost on a candidate with the same
* pair (not taken here: the ctle is its own cell, and the eye holds).
* The slicer-input eye (skacq.frontend.pulse_response and pulse_eye, 254 bits of the fitted pulse; 2
* fF on din and dinb as that run has them): 232.1 / 294.2 / 176.5 mVppd and 0.923 / 0.931 / 0.923 UI
* (256.7 mVppd, 0.931 UI at ss 100 C), against 239.1 / 322.8 / 178.5 mVppd and 0.921 / 0.928 / 0.925
* UI with the first cell (the same run on the same tree), and the specification's 140 mVppd and 0.55
* UI at the slow corner.
* Ports: inp inn from the CTLE outputs, ib: ib_lim (20 uA sourced by bias_gen into NB), din dinb to
* the frequency detector, vdd vss.
* the per-fin junction rule (a_fin, p_fin) that every device line reads: spice/junction.spice
.include junction.spice
.subckt din_buf inp inn ib din dinb vdd vss
NB ib ib vss vss nmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}   $ diode: ib_lim = 20 uA, 2.5 uA a fin
NT s1 ib vss vss nmos_lvt nfin=76 l=20n asej={76*a_fin} adej={76*a_fin} psej={76*p_fin} pdej={76*p_fin}   $ tail, 9.5 x ib_lim = 190 uA
NI1 o1n inp s1 vss nmos_lvt nfin=128 l=20n asej={128*a_fin} adej={128*a_fin} psej={128*p_fin} pdej={128*p_fin}   $ input pair, 128 fins: its offset is the shift both outputs take
NI2 o1p inn s1 vss nmos_lvt nfin=128 l=20n asej={128*a_fin} adej={128*a_fin} psej={128*p_fin} pdej={128*p_fin}
RL1 vdd o1n {2500*res_scale}   $ load: no threshold to mismatch
RL2 vdd o1p {2500*res_scale}
NA1 ma o1p vdd vdd pmos_slvt nfin=16 l=20n asej={16*a_fin} adej={16*a_fin} psej={16*p_fin} pdej={16*p_fin}   $ first inverter, trip near o1's common mode
NA2 ma o1p vss vss nmos_rvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}
NA3 din ma vdd vdd pmos_lvt nfin=5 l=20n asej={5*a_fin} adej={5*a_fin} psej={5*p_fin} pdej={5*p_fin}   $ second inverter: din, rail to rail
NA4 din ma vss vss nmos_lvt nfin=3 l=20n asej={3*a_fin} adej={3*a_fin} psej={3*p_fin} pdej={3*p_fin}
NB1 mb o1n vdd vdd pmos_slvt nfin=16 l=20n asej={16*a_fin} adej={16*a_fin} psej={16*p_fin} pdej={16*p_fin}   $ the same on o1n: dinb
NB2 mb o1n vss vss nmos_rvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}
NB3 dinb mb vdd vdd pmos_lvt nfin=5 l=20n asej={5*a_fin} adej={5*a_fin} psej={5*p_fin} pdej={5*p_fin}
NB4 dinb mb vss vss nmos_lvt nfin=3 l=20n asej={3*a_fin} adej={3*a_fin} psej={3*p_fin} pdej={3*p_fin}
Cw_s1 s1 vss {cwire*cap_scale}   $ wire load, every local net
Cw_o1p o1p vss {cwire*cap_scale}
Cw_o1n o1n vss {cwire*cap_scale}
Cw_ma ma vss {cwire*cap_scale}
Cw_mb mb vss {cwire*cap_scale}
Cw_din din vss {cwire*cap_scale}
Cw_dinb dinb vss {cwire*cap_scale}
.ends din_buf
