* bias_gen: mirrors of the 20 uA reference current for the CTLE and the limiter, and the ring
* DAC's reference current, a |Vgs|/R current that rises cold and at the slow process.
* Topology: the bench pushes iref into the diode-connected NMOS NR; NM1 copies it (1:1) out of
* the diode-connected PMOS NPD at node pg; PMOS mirrors NPC and NPL source ib_ctle and ib_lim into
* the diode-connected NMOS of the CTLE and of din_buf. The DAC's current is made apart from them:
* NMB copies a quarter of iref (5 uA) out of node vb; NP1 (PMOS, gate va) must carry it, so its
* |Vgs| at 0.42 uA a fin stands across RV (vdd to va); NP2 (PMOS, gate vb, source va) passes
* RV's current, |Vgs(NP1)| / RV, out of ib_dac into idac's input diode. The loop NP1-NP2 is a
* source follower around NP1's gate: if NP1 carries less than NMB takes, vb falls, NP2 opens
* and va falls until NP1's |Vgs| carries it. NMB forces a current, so there is no zero-current
* state and no start-up circuit.
* Why |Vgs|/R: at 0.7 V these models are slower cold (a fin's threshold rises), and the ring's
* delay C (vdd - vbp) / I grows cold as its loads' |Vgs| (the swing) grows. A current that
* follows a PMOS |Vgs| does the same, and rises at the slow process for the same reason; RV's
* res_scale (1.15 at ss) and the ring's MOS load capacitance (lower at ss) cancel between them.
* 0.42 uA a fin (12 fins at 5 uA) sets the temperature slope: with the reference PMOS at 1 uA a
* fin the ring ran 5.9 % faster at ss 100 C than at ss 0 C (band 0 code 128), at 0.5 uA a fin
* 2.2 %; at 0.42 uA a fin 3.7 % at code 0 and -0.1 % at code 255 (band 0, python3 -m skacq.ring;
* doc/notes/clock-corners.md).
* Operating point (bench bias_gen_op: python3 -m skacq.bench benches/blocks/bias_gen_op.sp --corner
* C, into idac at code 0, on commit 8e9e3a7): ib_dac 14.80 uA at tt, 14.11 uA at ss (0 C), 13.41 uA
* at ff (100 C), with the pin at 0.236 / 0.259 / 0.186 V; into idac at code 255 (bench idac_op)
* 14.84 / 14.14 / 13.48 uA at the same pin levels. Compliance, the pin forced: 14.80 uA at 0.25 V
* and 14.66 uA at 0.45 V at tt, 14.11 / 11.87 uA at ss, 13.40 / 13.36 uA at ff (at ss the current falls
* between 0.25 and 0.45 V; idac's pin sits at 0.26 V). ib_ctle 39.96 / 36.97 / 44.41 uA into the
* CTLE's 8-fin diode at 0.337 / 0.358 / 0.309 V; ib_lim 20.41 / 18.93 / 22.71 uA into din_buf's
* 8-fin diode at 0.298 / 0.319 / 0.266 V (bench bias_gen_op; before din_buf's diode went from 4 to
* 8 fins, 19.98 / 18.48 / 22.21 uA: the pin sits ~0.04 V lower, so NPL works at more drain
* voltage and carries ~2 % more).
* Sizes: NR, NM1, NPD, NPC, NPL at 5 uA a fin (Vgs ~ 0.34 V), the density of the CTLE's receiving
* diode, so the mirrors' ratios are fin ratios (din_buf's diode runs at 2.5 uA a fin, for its tails'
* headroom: din_buf.sp); NMB one fin of NR's four. NP2 is a pmos_slvt
* of 20 fins (0.74 uA a fin) so that vb = va - |Vgs(NP2)| leaves NMB 0.20 V of drain at ss
* (0.665 V, 0 C; clock-path deck); RV 15.2 kohm gives 14.8 uA at tt, the current that idac's 32-fin input diode
* (0.46 uA a fin) is sized for.
* Total from vdd: 20 (pg branch) + 40 + 20.4 + 5 (NMB) + ib_dac (14.8) = 100.0 uA at tt (bench
* bias_gen_op: 100.03 uA; 93.96 ss, 106.66 ff), and iref's 20 uA.
* the per-fin junction rule (a_fin, p_fin) that every device line reads: spice/junction.spice
.include junction.spice
.subckt bias_gen iref ib_ctle ib_lim ib_dac vdd vss
NR  iref iref vss vss nmos_lvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}    $ reference diode, 20 uA
NM1 pg iref vss vss nmos_lvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}      $ 1:1 copy into the PMOS diode
NPD pg pg vdd vdd pmos_lvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}        $ PMOS diode, 20 uA
NPC ib_ctle pg vdd vdd pmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}   $ 2x: 40 uA to the CTLE
NPL ib_lim pg vdd vdd pmos_lvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}    $ 1x: 20 uA to din_buf
NMB vb iref vss vss nmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}      $ 5 uA that NP1 must carry
NP1 vb va vdd vdd pmos_lvt nfin=12 l=20n asej={12*a_fin} adej={12*a_fin} psej={12*p_fin} pdej={12*p_fin}       $ its |Vgs| at 0.42 uA a fin is the reference voltage
RV vdd va {15.2e3*res_scale}                   $ |Vgs(NP1)| / RV = ib_dac
NP2 ib_dac vb va vdd pmos_slvt nfin=20 l=20n asej={20*a_fin} adej={20*a_fin} psej={20*p_fin} pdej={20*p_fin}   $ follower: passes RV's current to ib_dac
Cw_pg pg vss {cwire*cap_scale}                 $ wire load, every local net
Cw_ib_ctle ib_ctle vss {cwire*cap_scale}
Cw_ib_lim ib_lim vss {cwire*cap_scale}
Cw_ib_dac ib_dac vss {cwire*cap_scale}
Cw_va va vss {cwire*cap_scale}
Cw_vb vb vss {cwire*cap_scale}
.ends bias_gen
