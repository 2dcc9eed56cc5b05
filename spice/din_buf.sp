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
* at 0.478 / 0.430 / 0.522 V; the tail 115.4 / 105.3 / 132.9 uA at Vds 0.231 / 0.161 / 0.311 V
* against its Vdsat of 0.095 / 0.096 / 0.106 V (135 / 65 / 205 mV of margin, the same over the DC
* sweep of the slicer input to 81 / 123 / 60 mV: the pair's sources follow the ctle's common mode);
* each pair device at Vds 0.230 / 0.252 / 0.189 V against 0.077 / 0.075 / 0.091 V at balance,
* falling to 0.050 / 0.028 / 0.069 V on the side that takes the whole tail at the sweep's end (that
* device in triode clamps its output's swing; at the zero crossings, where the edges are decided,
* the pair is near balance); o1p, o1n at 0.461 / 0.414 / 0.501 V. din_buf's own supply with the
* inputs held balanced 193.1 / 137.3 / 298.9 uA (dinbuf_supply_ua; the first inverters sit at their
* trip there) and on the data 129.9 / 115.3 / 178.6 uA (the mismatch bench's control copy,
* din_supply_on_data_ua, over the fitted window); the first cell drew 112.1 / 77.2 / 158.7 uA at
* balance and 82.9 / 70.7 / 110.0 uA on the data (the same bench on it), the 128-fin pair on a 190
* uA tail that this cell scales down (doc/notes/din-buf-matching.md, D5) 205.4 / 184.5 / 265.5 uA
* on the data. Of the 129.9 uA at tt the tail is 115.4; the rest is the inverters' switching.
* Behaviour behind the CTLE (the mismatch bench's front-end run: python3 -m skacq.mismatch --corner
* C --din-only; PRBS7 of 800 mVppd from the bench transmitter through the channel and the front end,
* din and dinb loaded by the frequency detector's input gates, skacq.mismatch.fd_input_load; the
* run's waveform read by skacq.frontend.din_timing over the fitted 128 UI): delay from the slicer
* input's zero crossing to din's vdd/2 crossing, rising / falling, 35.3 / 32.3 ps at tt, 43.9 / 32.4
* ps at ss, 31.8 / 31.5 ps at ff (D5: 33.6 / 31.4, 42.2 / 31.6, 29.7 / 30.3 ps; the first cell
* 30.3 / 26.9, 29.9 / 30.9, 35.0 / 22.0 ps); dinb's within 1 ps of din's opposite edges. The
* narrowest lone bit as fd_faster takes it (din's rise to dinb's rise and back) 120.30 / 119.76 /
* 120.17 ps (din_lone_bit_frontend_ps), the control copy's lone '1' / '0' apart 121.84 / 120.31,
* 120.68 / 119.72, 120.08 / 120.55 ps (the first cell: 119.96 / 119.72 / 119.55 ps, its lone '1' /
* '0' 122.27 / 119.96, 122.38 / 119.72, 121.20 / 119.55 ps). At ss 100 C (the pulse run of
* skacq.frontend.pulse_response, 2 fF on din and dinb, under $SIGNOFF_HEADER = the ss corner's
* header with .temp 100, SIGNOFF_CORNER=ss, SIGNOFF_VDD=0.665): delay 56.5 / 33.3 ps (the latest
* rise 57.0 ps, under that run's UI/2 check of 62.5 ps; D5 54.6 / 32.2, latest 55.2), narrowest lone
* bit as fd_faster takes it 117.44 ps (D5 116.97; 119.4 ps for the first cell: the slow rise of o1
* costs 2 ps there, and fd_faster's window at ss 100 C, 108.6 ps, keeps 8.8 ps of margin). The same
* pulse run at the corners' own temperatures: din's latest rise 38.7 / 48.4 / 34.4 ps at tt / ss /
* ff. At ff 0 C (the din part called by python3 -m skacq.fdseeds --corner ff --at temp=0 --seeds 20,
* on 9b2ce8d) the control's o1 sits 46.3 mV above the first inverters' trip, so a tail under 0.63 to
* 0.66 of the control's 122.7 uA leaves o1 above the trip on the lone bits: seed 11 of 20 (NB +18.4
* mV, NT -2.9 mV, its tail 74.7 uA) does not switch (doc/notes/din-buf-seed-ff-cold.md; open on
* signoff/pending, din-buf-seed-ff-cold: the tail mirror is not degenerated). The lane at tt, ss
* and ff runs this cell (the results table's run). Not run: the doubled wire loads.
* Matching (the mismatch bench's din part, 20 seeds of this cell and of bias_gen, each seed's own
* copy on the front-end run's replayed slicer input; python3 -m skacq.mismatch --corner C
* --din-only, SKACQ_SPICE_JOBS=2 --jobs 2): din_skew_sigma_ps 1.94 / 1.60 / 2.55 ps against the
* specification's 3 ps (D5: 1.71 / 1.37 / 2.30; the first cell: 5.27 / 4.39 / 8.50 ps); the
* narrowest lone '1' alone spreads by 3.17 / 2.88 / 4.40 ps and the narrowest '0' by 3.19 / 2.88 /
* 4.31 ps (D5 2.81 / 2.53 / 3.84 and 2.82 / 2.60 / 3.75; the first cell 9.96 / 8.23 / 15.62 and
* 9.87 / 8.18 / 14.77 ps); the narrowest seed 114.55 / 114.84 / 111.27 ps (seeds 18, 18, 19), 5.8 /
* 4.9 / 8.8 ps under the control; every seed showed the front-end run's 15 lone '1's and 16 lone
* '0's. Shares, +1 sigma on one device at a time (--din-sens, the narrowest lone '1', ps, tt): NI1
* +1.92, NI2 -1.91 (the pair, 2.85 mV each), NA2 +1.11, NB2 -1.10 (the first inverters' rvt NMOS,
* 12.5 mV), NA1 -0.47, NB1 +0.46 (their slvt PMOS), NA3 +0.26, NB3 -0.28, NA4 -0.05, NB4 +0.05 (the
* second inverters), NB +0.15, NT -0.01, bias_gen's NR, NM1, NPD, NPL under 0.01 each: 3.23 ps root
* sum square (3.20 for the lone '0'; 2.41 for the narrowest of either kind, where the shares add
* linearly); D5 gave the pair +1.57 / -1.56 and 2.85 ps root sum square. The pair's share rose by
* 1.22 for 128 / 77 fins (the square root of that ratio is 1.29). Not run: --din-sens at ss and ff
* on this cell (D5's: the pair 1.3 / 2.1 ps a device, the first inverters' NMOS 1.35 / 1.3; at ff
* 100 C a lower gm/I and the slicer input's smaller swing, 101.2 mV of main cursor against 135.5 at
* tt in this cell's pulse run).
* Sizes: the pair 77 fins a side of nmos_lvt, on a tail of 46 fins and loads of 4.15 kohm: D5's 128
* fins, 76 fins and 2.5 kohm scaled by k = 0.6 (fins and current times k, RL over k), which keeps,
* to first order, the current density (the pair's Vgs, its sources and the tail's Vds), the gain gm
* RL, o1's drop (0.239 V at balance against 0.238) and its common mode, and cuts the current by k;
* the pair's offset share rises by about 1 / sqrt(k). k was set by the row's room: 2.55 ps at ff
* against 2.7, where the pair's share is largest. o1's RL x C rises somewhat, since the first
* inverters' gates and the wire do not scale with the pair's junctions: the latest rise at ss 100 C
* went from 55.2 to 57.0 ps. lvt, not slvt: at ff (0.52 V in) an slvt pair's sources sat at 0.38 V
* and left it 0.10 V of Vds, an lvt pair keeps 0.18 V. Tail 46 fins, 5.75 x the 8-fin diode (2.5 uA
* a fin, Vdsat about 0.095 V): 115 uA, 0.75 uA a pair fin (moderate inversion, as before). The
* pair's 77 fins of gate on each CTLE output are 51 fewer than D5's (ctle_ac below). o1 falls by the
* pair's current but rises by RL x C, so the edges of din and dinb that follow o1's rises are the
* slow ones: at 3.2 kohm and 150 uA on 128 fins din rose 60.4 ps after the slicer input at ss 100 C
* (max 60.9), against the front end's UI/2 check (62.5 ps); taking din from o1n through three
* inverters moved the slow edge to din's fall (68.5 ps there, refused).
* First inverters pmos_slvt 16 fins over nmos_rvt 4: a trip (a DC sweep of one alone: 0.453 / 0.428
* / 0.490 V) within 8 / 15 / 11 mV of o1's common mode (o1 less the trip +7.5 / -14.7 / +10.7 mV;
* D5's +9 / -13 / +12); with 12 PMOS fins over 4 it lay 31 / 7 / 38 mV under it, and at ff seed 11
* missed a weak lone bit on dinb while din made a 53 ps pulse (the bench failed it; fd_faster would
* take such a pulse as a bit); 24 / 6 fins moved nothing at ss 100 C. 12 / 3 fins (the same trip,
* 0.453 / 0.428 / 0.490 V) drew 127.7 / 168.6 uA on the data at tt / ff against 129.9 / 178.6 and
* read 1.98 / 2.69 ps over the seeds against 1.94 / 2.55 (the NMOS's 14.4 mV): not taken, 2.2 uA at
* tt for the row's whole room at ff. Their offsets are the second share (the rvt NMOS's 12.5 mV most
* of it). Second inverters pmos_lvt 5 / nmos_lvt 3, the first cell's output inverters, rail to rail
* into the detector's gates (8 fins of latch inputs on din, 22 on dinb with fd_slower's NOR).
* CTLE load (bench ctle_ac: python3 -m skacq.bench benches/blocks/ctle_ac.sp --corner C, the CTLE as
* it stands, CL 18 fF): maximum +3.42 / +3.79 / +2.23 dB at 6.45 / 5.26 / 7.90 GHz, 11.57 / 10.32 /
* 11.21 dB over DC, boost from DC to 4 GHz 10.77 / 10.07 / 9.69 dB, bandwidth 16.9 / 14.1 / 20.6 GHz
* (D5: +2.79 / +3.19 / +1.63 dB at 6.17 / 4.97 / 7.55 GHz, 10.94 / 9.72 / 10.62 dB over DC, 10.32 /
* 9.57 / 9.36 dB, 16.8 / 14.0 / 20.4 GHz; the first cell, 8 fins of pair gate a side: +4.15 / +4.62
* / +2.93 dB at 6.80 / 5.56 / 8.26 GHz, 12.30 / 11.15 / 11.91 dB over DC, 11.28 / 10.75 / 10.10
* dB, 17.2 / 14.1 / 20.9 GHz): the 69 more fins of gate a side than the first cell take 0.7 to 0.8
* dB of the peaking and 0.4 to 0.7 dB of the boost. The CTLE's CL stays at 18 fF.
* The slicer-input eye (skacq.frontend.pulse_response and pulse_eye, 254 bits of the fitted pulse; 2
* fF on din and dinb as that run has them): 234.7 / 307.1 / 176.6 mVppd and 0.922 / 0.930 / 0.923 UI
* (266.6 mVppd, 0.932 UI at ss 100 C), against 232.1 / 294.2 / 176.5 mVppd and 0.923 / 0.931 / 0.923
* UI with D5 and 239.1 / 322.8 / 178.5 mVppd and 0.921 / 0.928 / 0.925 UI with the first cell, and
* the specification's 140 mVppd and 0.55 UI at the slow corner.
* Ports: inp inn from the CTLE outputs, ib: ib_lim (20 uA sourced by bias_gen into NB), din dinb to
* the frequency detector, vdd vss.
* the per-fin junction rule (a_fin, p_fin) that every device line reads: spice/junction.spice
.include junction.spice
.subckt din_buf inp inn ib din dinb vdd vss
NB ib ib vss vss nmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}   $ diode: ib_lim = 20 uA, 2.5 uA a fin
NT s1 ib vss vss nmos_lvt nfin=46 l=20n asej={46*a_fin} adej={46*a_fin} psej={46*p_fin} pdej={46*p_fin}   $ tail, 5.75 x ib_lim = 115 uA
NI1 o1n inp s1 vss nmos_lvt nfin=77 l=20n asej={77*a_fin} adej={77*a_fin} psej={77*p_fin} pdej={77*p_fin}   $ input pair, 77 fins: its offset is the shift both outputs take
NI2 o1p inn s1 vss nmos_lvt nfin=77 l=20n asej={77*a_fin} adej={77*a_fin} psej={77*p_fin} pdej={77*p_fin}
RL1 vdd o1n {4150*res_scale}   $ load: no threshold to mismatch
RL2 vdd o1p {4150*res_scale}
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
