* bias_gen: mirrors of the bench's 20 uA reference current for the CTLE and the limiter, and the
* ring DAC's reference, a degenerated copy of the same external current.
* Topology: the bench pushes iref into the diode-connected NR (1024 fins of nmos_rvt over RR, 6
* kohm); NM1, NR's copy at its density over an equal resistor, draws the pg branch's 20 uA out of
* the diode-connected PMOS NPD; PMOS mirrors NPC and NPL source ib_ctle and ib_lim into the
* diode-connected NMOS of the CTLE and of din_buf, as before. NMD, 19.5 times NR (19968 fins over 6
* kohm / 19.5), sinks the DAC's reference from idac's PMOS reference diode through ib_dac (the current
* now flows into bias_gen) under its cascode NCD, whose gate gx is set by a replica stack (NRR at
* NR's density over its own resistor, under NCDR at NCD's density, fed about 10 uA from vdd by RX)
* so that NMD's drain kd sits near v(iref), NR's drain, where the pin leaves NCD the room: kd 0.314 /
* 0.290 / 0.326 V against v(iref) 0.333 / 0.381 / 0.252 V at tt / ss / ff (idac_op's deck at code
* 255 with the nodes printed, on 38889bf), RX carrying 9.2 / 6.3 / 14.7 uA (its resistor and gx
* follow the corner); at ss the pin (0.334 V) holds kd under v(iref).
* Why degenerated: a copy's current sigma is sigma_vt / (V_R + n kT/q) under degeneration against
* sigma_vt x gm/I without it. The earlier NR and NMD (4 and 3 fins at 5 uA a fin, gm/I about 14)
* gave the DAC's reference a sigma of about 27 % by the specification's law (delvtrand, 25 mV a fin
* over sqrt(fins)); the DAC and the ring follow the reference, so its sigma is theirs
* (doc/notes/clock-idac-matching.md). With V_R = 0.12 V and NR at 1024 fins (0.78 mV) the copy's
* sigma is about 0.78 / (120 + 26) = 0.5 %, NMD's 19968 fins adding 0.18 mV.
* Why nmos_rvt: NR, NM1, NMD and NRR run at 20 nA a fin, where an lvt device's Vgs (NR's own Vds)
* is 0.086 V at ff (100 C): under 3 kT/q, so that NMD's current followed its drain's level, and the
* replica's current (then a 1-fin PMOS copy of pg, 25 mV of sigma) moved the DAC by 1.6 % of sigma
* through kd; an rvt device's Vgs is 0.145 V there, and RX takes the replica's current from vdd with
* no threshold to mismatch.
* Why the DAC's reference is a sink: idac's reference diode is a PMOS, so that its array sources
* into vbn's stack with no second mirror; a PMOS copy of NMD's current in bias_gen (as before) would
* add a mirror, and its drain would leave NMD no room at ss.
* Sizes: NR, NM1 at 1024 fins and NMD at 19968 (19.5 x 20 uA = 0.39 mA, the current that idac's
* reference diode is sized for: its gate line's time constant against idac's supply, spice/idac.sp),
* each over 6 kohm / its ratio (0.12 V); NCD (nmos_slvt, 640 fins, 0.61 uA a fin, about NCDR's
* density at 10 uA) leaves NMD its drain where the pin allows; NRR and NCDR at 10 uA, NR's and NCD's
* densities; RX 22 kohm (9.2 uA at tt, gx at 0.50 V; 8.4 uA at 26 kohm before c4c683a).
* The CTLE's and limiter's path (NPD, NPC, NPL) is as before.
* Operating point (bench bias_gen_op: python3 -m skacq.bench benches/blocks/bias_gen_op.sp --corner C,
* on bfb66d5; its reference 20 uA with 10 Mohm to ground; idac at code 0; tt / ss / ff): ib_ctle 39.99
* / 37.64 / 43.97 uA (before, 77a5608: 39.96 / 36.97 / 44.41) and ib_lim 20.43 / 19.28 / 22.48 uA (20.41
* / 18.93 / 22.71): within 2 %; ib_dac (on 38889bf, the DAC's reference at 19.5 x) 388.5 / 385.2 /
* 396.4 uA sunk from idac, the pin at 0.420 / 0.337 / 0.546 V, v(iref) 0.330 / 0.378 / 0.248 V;
* compliance, the pin forced: 383.3 / 381.7 / 388.5 uA at 0.25 V and 388.5 / 385.7 / 396.0 uA at
* 0.45 V. Into idac from the ring bench's reference (20 uA with 1 Mohm across the source): 396 / 391
* / 406 uA (bench idac_op, 38889bf); before c4c683a, at 25 x: ib_dac 496.7 / 492.8 / 506.0 uA.
* bias_gen's own supply 89.6 / 82.9 / 101.8 uA on 38889bf (88.8 / 82.4 / 100.4 on bfb66d5, RX at 26
* kohm; the DAC's reference comes out of idac's supply).
* Matching (linear sensitivities, 5 mV on one device at a time, code 0; a scratch deck on a candidate
* with NMD at 12.8 x NR, doc/notes/clock-idac-matching.md): the DAC's reference spreads by 0.48 % at ff
* and 0.45 % at ss, NR's 0.46 % most of it (NMD 0.14 %, the replica under 0.07 %).
* Start-up: the reference line iref carries about 0.75 pF of gates (NR, NM1, NMD: 22016 fins), which
* only NR restores, at about 0.13 mS with its 6 kohm: a time constant of about 6 ns (0.9 pF and 7 ns
* with NMD at 25600 fins, when the kick below was seen). A transient
* under `uic` (the devices' inner nodes at 0 V) kicked it 0.17 V up at its first step, and the
* ring ran 10 % fast for 20 ns; the benches hold their start through the transient's own operating
* point instead (doc/notes/lane-start-held.md).
* the per-fin junction rule (a_fin, p_fin) that every device line reads: spice/junction.spice
.include junction.spice
.subckt bias_gen iref ib_ctle ib_lim ib_dac vdd vss
NR iref iref sr vss nmos_rvt nfin=1024 l=20n asej={1024*a_fin} adej={1024*a_fin} psej={1024*p_fin} pdej={1024*p_fin}   $ reference diode, 20 uA over 6 kohm (0.12 V)
RR sr vss {6000*res_scale}
NM1 pg iref sm vss nmos_rvt nfin=1024 l=20n asej={1024*a_fin} adej={1024*a_fin} psej={1024*p_fin} pdej={1024*p_fin}   $ 1:1 copy into the PMOS diode, degenerated as NR
RM1 sm vss {6000*res_scale}
NPD pg pg vdd vdd pmos_lvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}   $ PMOS diode, 20 uA
NPC ib_ctle pg vdd vdd pmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}   $ 2x: 40 uA to the CTLE
NPL ib_lim pg vdd vdd pmos_lvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}   $ 1x: 20 uA to din_buf
NMD kd iref sd vss nmos_rvt nfin=19968 l=20n asej={19968*a_fin} adej={19968*a_fin} psej={19968*p_fin} pdej={19968*p_fin}   $ 19.5 x NR: the DAC's reference (about 390 uA), sunk from idac's diode
RD sd vss {307.7*res_scale}   $ 6000 / 19.5: NR's drop
NCD ib_dac gx kd vss nmos_slvt nfin=640 l=20n asej={640*a_fin} adej={640*a_fin} psej={640*p_fin} pdej={640*p_fin}   $ its cascode, at NCDR's density (0.63 uA a fin): holds kd near v(iref) where the pin leaves room
RX vdd gx {22000*res_scale}   $ the replica's 10 uA from vdd (at tt): a resistor, with no threshold to mismatch
NCDR gx gx r1 vss nmos_slvt nfin=16 l=20n asej={16*a_fin} adej={16*a_fin} psej={16*p_fin} pdej={16*p_fin}   $ NCD's replica at its density: gx = r1 + Vgs(NCD)
NRR r1 r1 sx vss nmos_rvt nfin=512 l=20n asej={512*a_fin} adej={512*a_fin} psej={512*p_fin} pdej={512*p_fin}   $ NR's replica at its density (10 uA): r1 = v(iref)
RRR sx vss {12000*res_scale}
Cw_sr sr vss {cwire*cap_scale}                 $ wire load, every local net
Cw_pg pg vss {cwire*cap_scale}
Cw_sm sm vss {cwire*cap_scale}
Cw_kd kd vss {cwire*cap_scale}
Cw_sd sd vss {cwire*cap_scale}
Cw_gx gx vss {cwire*cap_scale}
Cw_r1 r1 vss {cwire*cap_scale}
Cw_sx sx vss {cwire*cap_scale}
Cw_ib_ctle ib_ctle vss {cwire*cap_scale}
Cw_ib_lim ib_lim vss {cwire*cap_scale}
Cw_ib_dac ib_dac vss {cwire*cap_scale}
.ends bias_gen
