* bias_gen: mirrors of the bench's 20 uA reference current for the CTLE and the limiter, and the
* ring DAC's reference current, a Vds-matched copy of the same external current.
* Topology: the bench pushes iref into the diode-connected NMOS NR; NM1 copies it (1:1) out of
* the diode-connected PMOS NPD at node pg; PMOS mirrors NPC and NPL source ib_ctle and ib_lim into
* the diode-connected NMOS of the CTLE and of din_buf. The DAC's current is made apart from them:
* NMD copies three quarters of NR (15 uA) under its cascode NCD, whose gate gx is set by a replica
* stack (NRR, a one-fin copy of NR at its density, under NCDR, a copy of NCD at its density, fed 5 uA
* by NPX from pg), so that NMD's drain kd sits at v(iref), NR's drain: NMD and NR carry their
* currents at one Vds. NMD's current comes out of the pmos_slvt diode NPD2 (node xn), and NPA
* copies it 1:1 into ib_dac under the cascode NCPA, whose gate vcp is set by a second replica (NPR2,
* a diode at NPD2's density, over NCPR2, a diode at NCPA's density, both carrying the 5 uA of NMR
* under its own cascode NCM at NCD's density) so that NPA's drain xa sits at NPD2's (xn).
* Why no resistor: the ring's current used to be |Vgs(NP1)| / RV, which rose cold and at the slow
* process as the ring's delay does, but followed RV's res_scale: with the passives set against the
* process (ss with res_scale 0.85, ff with 1.15) the ring moved by +23 % and -19 % at one code, more
* than any band could hold (doc/notes/clock-sensitivity.md). The bench's reference current does
* not move with the on-die passives, so a copy of it makes the ring's current independent of them;
* ring_stage's loads are sized so that the ring's own temperature slope stays small without the
* |Vgs|/R slope (doc/notes/clock-three-bands.md).
* Why the replicas: a 20 nm fin in weak or moderate inversion carries several per cent more for
* 0.1 V more drain (doc/notes/clock-corners.md); a first cut with NMD uncascoded, its drain on a
* cascoded 3-fin pmos_lvt diode (about 0.28 V at ss and 0.42 V at ff; v(iref) 0.36 / 0.30 V),
* read ib_dac 15.24 / 14.59 / 16.15 uA at tt / ss / ff, -4.3 % and +6.0 % (clock-path deck's
* operating point; doc/notes/clock-three-bands.md). pmos_slvt at 0.31 uA a fin
* for NPD2 and NPA keeps xn 0.1 V or more above kd at ss (0.665 V, 0 C), where NCD needs its Vdsat.
* The two replicas' own currents (NPX's and NMR's 5 uA) set levels only: a few per cent on them
* moves kd and xa by a millivolt or two.
* Operating point (bench bias_gen_op: python3 -m skacq.bench benches/blocks/bias_gen_op.sp --corner
* C, on commit 77a5608; its reference 20 uA with 10 Mohm to ground; into idac at code 0; tt / ss /
* ff): ib_dac 14.95 / 14.78 / 15.37 uA (0.749 / 0.740 / 0.769 of iref's current), the pin at 0.236 /
* 0.260 / 0.191 V; compliance, the pin forced: 14.95 / 14.79 / 15.31 uA at 0.25 V and 14.81 / 14.55
* / 15.10 uA at 0.45 V. Into idac from the ring bench's reference (20 uA with 1 Mohm across the
* source, about 20.35 uA into iref): 15.25 / 15.03 / 15.71 uA (bench idac_op, same commit). What
* remains at ff (+2 % on the ratio) is NPA's drain, 10 mV under NPD2's there: NCPA's Vds (0.4 V)
* is not its replica's (its |Vgs|). ib_ctle 39.96 / 36.97 / 44.41 uA into the CTLE's 8-fin diode
* at 0.337 / 0.358 / 0.309 V and ib_lim 20.41 / 18.93 / 22.71 uA into din_buf's 8-fin diode at
* 0.298 / 0.319 / 0.266 V, as before this DAC branch (its devices do not touch pg's or iref's
* level: NPX is one more copy of NPD, NMD and NMR of NR).
* Sizes: NR, NM1, NPD, NPC, NPL at 5 uA a fin (Vgs ~ 0.34 V), the density of the CTLE's receiving
* diode, so the mirrors' ratios are fin ratios (din_buf's diode runs at 2.5 uA a fin, for its tails'
* headroom: din_buf.sp); NMD 3 fins of NR's 4 for 15 uA, the current that idac's 32-fin input diode
* (0.47 uA a fin) is sized for; NCD (nmos_slvt, 0.63 uA a fin) keeps 75 mV of drain over its Vdsat
* at ss; NPD2 and NPA 48 fins of pmos_slvt (|Vgs| about 0.2 V). NCM saturates at ff, where NMR's
* drain (vcp, 0.49 V) would otherwise sit 0.19 V over NR's; at tt and ss vcp (0.35 / 0.27 V) is
* under NCM's saturation and NCM is a switch: NMR then carries 5.03 / 4.87 / 5.12 uA at tt / ss / ff
* (an operating point of bias_gen alone into a 0.23 V pin), within 4 % of NR's quarter; it sets
* levels only (above).
* Total from vdd: 20 (pg branch) + 40 + 20.4 + 15 (NMD) + 5 (NPX) + 5 (NMR) + ib_dac (15) = 120
* uA at tt (bench bias_gen_op: 119.5 uA; 113.2 ss, 128.5 ff), and iref's 20 uA.
* the per-fin junction rule (a_fin, p_fin) that every device line reads: spice/junction.spice
.include junction.spice
.subckt bias_gen iref ib_ctle ib_lim ib_dac vdd vss
NR  iref iref vss vss nmos_lvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}    $ reference diode, 20 uA
NM1 pg iref vss vss nmos_lvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}      $ 1:1 copy into the PMOS diode
NPD pg pg vdd vdd pmos_lvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}        $ PMOS diode, 20 uA
NPC ib_ctle pg vdd vdd pmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}   $ 2x: 40 uA to the CTLE
NPL ib_lim pg vdd vdd pmos_lvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}    $ 1x: 20 uA to din_buf
NMD kd iref vss vss nmos_lvt nfin=3 l=20n asej={3*a_fin} adej={3*a_fin} psej={3*p_fin} pdej={3*p_fin}       $ 3/4 of NR: 15 uA for the DAC, its drain held at NR's (kd = v(iref))
NCD xn gx kd vss nmos_slvt nfin=24 l=20n asej={24*a_fin} adej={24*a_fin} psej={24*p_fin} pdej={24*p_fin}      $ its cascode, 0.63 uA a fin
NPX gx pg vdd vdd pmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}        $ 5 uA (a quarter of NPD) for the cascode's gate
NCDR gx gx r1 vss nmos_slvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}       $ NCD's replica at its density: gx = r1 + Vgs(NCD)
NRR r1 r1 vss vss nmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}        $ NR's replica at its density: r1 = v(iref)
NPD2 xn xn vdd vdd pmos_slvt nfin=48 l=20n asej={48*a_fin} adej={48*a_fin} psej={48*p_fin} pdej={48*p_fin}    $ PMOS diode of the DAC current, 0.31 uA a fin (|Vgs| ~0.2 V)
NPA xa xn vdd vdd pmos_slvt nfin=48 l=20n asej={48*a_fin} adej={48*a_fin} psej={48*p_fin} pdej={48*p_fin}     $ 1:1 copy: sources ib_dac
NCPA ib_dac vcp xa vdd pmos_slvt nfin=24 l=20n asej={24*a_fin} adej={24*a_fin} psej={24*p_fin} pdej={24*p_fin}    $ its cascode: holds NPA's drain xa at NPD2's (xn)
NPR2 r3 r3 vdd vdd pmos_slvt nfin=16 l=20n asej={16*a_fin} adej={16*a_fin} psej={16*p_fin} pdej={16*p_fin}    $ NPD2's replica, a diode at its density (5 uA): r3 = xn
NCPR2 vcp vcp r3 vdd pmos_slvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}    $ NCPA's replica at its density: vcp = r3 - |Vgs(NCPA)|
NMR km iref vss vss nmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}       $ the PMOS replicas' 5 uA, its drain held at NR's as NMD's
NCM vcp gx km vss nmos_slvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}        $ its cascode, at NCD's density
Cw_pg pg vss {cwire*cap_scale}                 $ wire load, every local net
Cw_ib_ctle ib_ctle vss {cwire*cap_scale}
Cw_ib_lim ib_lim vss {cwire*cap_scale}
Cw_ib_dac ib_dac vss {cwire*cap_scale}
Cw_xn xn vss {cwire*cap_scale}
Cw_kd kd vss {cwire*cap_scale}
Cw_gx gx vss {cwire*cap_scale}
Cw_r1 r1 vss {cwire*cap_scale}
Cw_xa xa vss {cwire*cap_scale}
Cw_vcp vcp vss {cwire*cap_scale}
Cw_r3 r3 vss {cwire*cap_scale}
Cw_km km vss {cwire*cap_scale}
.ends bias_gen
