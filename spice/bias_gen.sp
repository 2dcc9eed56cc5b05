* bias_gen: mirrors of the bench's 20 uA reference current for the CTLE and the limiter, and the
* ring DAC's reference, a degenerated copy of the same external current.
* Topology: the bench pushes iref into the diode-connected NR (1024 fins of nmos_rvt over RR, 6
* kohm); NM1, NR's copy at its density over an equal resistor, draws the pg branch's 20 uA out of
* the diode-connected PMOS NPD over RPD (7 kohm); its copies NPC (2x, over RPC) and NPL (1x, over
* RPL), degenerated as it is, source ib_ctle and ib_lim into the diode-connected NMOS of the CTLE
* and of din_buf (the CTLE's and limiter's path, its paragraph below). NMD, 19.5 times NR (19968 fins over 6
* kohm / 19.5), sinks the DAC's reference from idac's PMOS reference diode through ib_dac (the current
* now flows into bias_gen) under its cascode NCD, whose gate gx is set by a replica stack (NRR at
* NR's density over its own resistor, under NCDR at NCD's density, fed 9.2 uA at tt from vdd by RX)
* so that NMD's drain kd sits near v(iref), NR's drain, where the pin leaves NCD the room (within
* 0.02 V at tt and ss; 74 mV over it at ff, where RX's 14.7 uA runs NRR at 1.5 times NR's density): kd 0.314 /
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
* density at 9.2 uA, 0.58 uA a fin) leaves NMD its drain where the pin allows; NRR and NCDR at RX's 9.2 uA at tt, near NR's and NCD's
* densities; RX 22 kohm (9.2 uA at tt, gx at 0.50 V; 8.4 uA at 26 kohm before c4c683a).
* Operating point (bench bias_gen_op: python3 -m skacq.bench benches/blocks/bias_gen_op.sp --corner C,
* on 575201a, the present cell: ib_dac 388.5 / 385.2 / 396.4 uA, the pin 0.420 / 0.337 / 0.546 V,
* v(iref) 0.330 / 0.378 / 0.248 V, compliance 383.3 / 381.7 / 388.5 uA at 0.25 V and 388.5 / 385.7 /
* 396.0 uA at 0.45 V, bias_gen's supply 90.2 / 85.0 / 101.5 uA; the figures that follow, as first run: its reference 20 uA with 10 Mohm to ground; idac at code 0; tt / ss / ff; ib_ctle and
* ib_lim are the CTLE's and limiter's paragraph's, below): ib_dac (on 38889bf, the DAC's reference at 19.5 x) 388.5 / 385.2 /
* 396.4 uA sunk from idac, the pin at 0.420 / 0.337 / 0.546 V, v(iref) 0.330 / 0.378 / 0.248 V;
* compliance, the pin forced: 383.3 / 381.7 / 388.5 uA at 0.25 V and 388.5 / 385.7 / 396.0 uA at
* 0.45 V. Into idac from the ring bench's reference (20 uA with 1 Mohm across the source): 396 / 391
* / 406 uA (bench idac_op, 38889bf); before c4c683a, at 25 x: ib_dac 496.7 / 492.8 / 506.0 uA.
* bias_gen's own supply 89.6 / 82.9 / 101.8 uA on 38889bf (88.8 / 82.4 / 100.4 on bfb66d5, RX at 26
* kohm; the DAC's reference comes out of idac's supply; the CTLE's and limiter's mirrors degenerated
* as below add under 1 uA: 89.4 / 84.4 / 100.2 uA on 8ece636 with the DAC's reference at 25 x).
* The CTLE's and limiter's path, drawn for matching: NPD (256 fins of pmos_lvt, 78 nA a fin) over
* RPD, 7 kohm, NPC (512 fins) over RPC, 3.5 kohm, NPL (256) over RPL, 7 kohm, every source 0.14 V
* under vdd at tt (0.161 V at ss, res_scale 1.15; 0.119 V at ff): ib_ctle = 2 I(NM1), ib_lim =
* I(NM1), I(NM1) = I(NR) = 20 uA. By the specification's law (delvtrand, 25 mV a fin over
* sqrt(fins)) a degenerated copy's current sigma is sigma_vt / (V_R + n kT/q): NPD and NPL 1.56 mV,
* NPC 1.10 mV, over 0.14 + 0.034 V, so ib_ctle's PMOS part sqrt(1.56^2 + 1.10^2) / 174 = 1.1 % and
* ib_lim's sqrt(2) x 1.56 / 174 = 1.3 %; NR and NM1 (0.78 mV each over 0.12 + 0.034 V, 0.5 %
* each) add 0.7 % to both: about 1.3 % and 1.5 % in all, against the specification's 3 %. Before
* (4, 8 and 4 fins at 5 uA a fin, no degeneration, gm/I about 14) the same law gave about 16 % and
* 19 % (doc/notes/bias-frontend-matching.md). Linear sensitivities (a scratch deck, 5 mV on one
* device at a time, each output into an 8-fin nmos_lvt diode, reference 20 uA with 1 Mohm): 1.22 /
* 1.13 / 1.22 % on ib_ctle and 1.36 / 1.27 / 1.37 % on ib_lim at tt / ss / ff (NPD 0.82 %, NPL
* 0.87 %, NPC 0.61 %, NR and NM1 0.47 % each, at tt). Why these sizes: V_R is what the pins leave
* at ss, where the CTLE's and din_buf's input diodes hold ib_ctle at 0.363 V and ib_lim at 0.321
* V: NPC keeps 0.145 V of source-drain voltage there (npc_vsd_v), over 4 kT/q (0.094 V at 0 C), so
* that a copy is saturated in weak inversion; the fins (a density under 0.1 uA a fin, where gm/I
* is near 1 / (n kT/q)) bring each PMOS device's share near the 0.5 % of NR's and NM1's, at half
* the margin to 3 % (a quarter of the fins would double it); pmos_lvt, since NPD's Vsg (its own
* Vsd, 0.117 V at ff 100 C, 3.6 kT/q) sets pg, and NM1
* needs pg over its source at ss (0.165 V of Vds there); an rvt diode would take about 0.1 V of it.
* Operating point (bench bias_gen_op as above, on 8ece636 with the DAC's reference then at 25 x; the
* same ib_ctle, ib_lim, pg, Vsd and pin figures on 575201a to the digits given; tt / ss / ff): ib_ctle
* 40.52 / 39.20 / 43.82 uA (undegenerated, bfb66d5: 39.99 / 37.64 / 43.97) and ib_lim 20.41 / 19.73
* / 22.12 uA (20.43 / 19.28 / 22.48), within 1.3 and 2.1 % of 40 and 20 uA at tt and of the undegenerated
* figures at ff, 4.1 and 2.3 % over them at ss (the undegenerated PMOS copies sat at a smaller Vsd
* than their diode there); v(pg) 0.380 / 0.302 / 0.494 V; source-drain voltages NPD 0.180 / 0.204 /
* 0.117 V, NPC 0.220 / 0.145 / 0.297 V, NPL 0.259 / 0.186 / 0.339 V; NM1's Vds 0.259 / 0.165 / 0.387
* V; the pins 0.338 / 0.363 / 0.308 V (ib_ctle) and 0.298 / 0.321 / 0.265 V (ib_lim).
* Matching (linear sensitivities, 5 mV on one device at a time, code 0; a scratch deck on a candidate
* with NMD at 12.8 x NR, doc/notes/clock-idac-matching.md): the DAC's reference spreads by 0.48 % at ff
* and 0.45 % at ss, NR's 0.46 % most of it (NMD 0.14 %, the replica under 0.07 %). Not rerun at 19.5 x: NR's share,
* most of it, does not depend on NMD's ratio, and NMD's own share falls little (0.18 mV of sigma).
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
NPD pg pg spd vdd pmos_lvt nfin=256 l=20n asej={256*a_fin} adej={256*a_fin} psej={256*p_fin} pdej={256*p_fin}   $ PMOS diode, 20 uA at 78 nA a fin, over RPD
RPD vdd spd {7000*res_scale}   $ degeneration: 20 uA x 7 kohm = 0.14 V
NPC ib_ctle pg spc vdd pmos_lvt nfin=512 l=20n asej={512*a_fin} adej={512*a_fin} psej={512*p_fin} pdej={512*p_fin}   $ 2 x NPD: 40 uA to the CTLE
RPC vdd spc {3500*res_scale}   $ 7 kohm / 2: NPD's drop
NPL ib_lim pg spl vdd pmos_lvt nfin=256 l=20n asej={256*a_fin} adej={256*a_fin} psej={256*p_fin} pdej={256*p_fin}   $ 1 x NPD: 20 uA to din_buf
RPL vdd spl {7000*res_scale}   $ NPD's drop
NMD kd iref sd vss nmos_rvt nfin=19968 l=20n asej={19968*a_fin} adej={19968*a_fin} psej={19968*p_fin} pdej={19968*p_fin}   $ 19.5 x NR: the DAC's reference (about 390 uA), sunk from idac's diode
RD sd vss {307.7*res_scale}   $ 6000 / 19.5: NR's drop
NCD ib_dac gx kd vss nmos_slvt nfin=640 l=20n asej={640*a_fin} adej={640*a_fin} psej={640*p_fin} pdej={640*p_fin}   $ its cascode, near NCDR's density (0.61 against 0.58 uA a fin at tt): holds kd near v(iref) where the pin leaves room
RX vdd gx {22000*res_scale}   $ the replica's 9.2 uA from vdd at tt: a resistor, with no threshold to mismatch
NCDR gx gx r1 vss nmos_slvt nfin=16 l=20n asej={16*a_fin} adej={16*a_fin} psej={16*p_fin} pdej={16*p_fin}   $ NCD's replica at its density: gx = r1 + Vgs(NCD)
NRR r1 r1 sx vss nmos_rvt nfin=512 l=20n asej={512*a_fin} adej={512*a_fin} psej={512*p_fin} pdej={512*p_fin}   $ NR's replica near its density (9.2 uA at tt): r1 near v(iref)
RRR sx vss {12000*res_scale}
Cw_sr sr vss {cwire*cap_scale}                 $ wire load, every local net
Cw_pg pg vss {cwire*cap_scale}
Cw_sm sm vss {cwire*cap_scale}
Cw_spd spd vss {cwire*cap_scale}
Cw_spc spc vss {cwire*cap_scale}
Cw_spl spl vss {cwire*cap_scale}
Cw_iref iref vss {cwire*cap_scale}
Cw_kd kd vss {cwire*cap_scale}
Cw_sd sd vss {cwire*cap_scale}
Cw_gx gx vss {cwire*cap_scale}
Cw_r1 r1 vss {cwire*cap_scale}
Cw_sx sx vss {cwire*cap_scale}
Cw_ib_ctle ib_ctle vss {cwire*cap_scale}
Cw_ib_lim ib_lim vss {cwire*cap_scale}
Cw_ib_dac ib_dac vss {cwire*cap_scale}
.ends bias_gen
