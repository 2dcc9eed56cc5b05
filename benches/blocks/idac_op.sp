idac_op: idac's units, switches and reference at their operating point, code 255 and code 0
* What: as idac_dnl (the bench reference, 20 uA with 1 Mohm across the source, into bias_gen; ib_dac
* between bias_gen's sink and idac's reference diode through Vmi; vbn drives one 16-fin ring tail held at
* 0.22 V, the tail node's level in the ring; the CTLE's and limiter's mirrors into bench diodes);
* code0..code7 from rail-to-rail sources; idac on its own supply Vddd. Two operating points and a
* small-signal run at each:
* code 255 (every unit into vbn, every switch to vbn carrying its whole current: the least headroom)
* and code 0 (every unit into the dump: what reaches vbn beyond the base is the switches' leakage).
* Prints, code 255: for each unit NUk (k = 1..15) idac_unit{k}_vsd_v (its source less its drain) and
* idac_unit{k}_vdsat_v (the model's Vdsat there), idac_path{k}_drop_mv (its drain less vbn: the drop of
* its switches); the same for the low nibble NL0..NL3 (idac_low{i}_vsd_v, _vdsat_v, _drop_mv), the base
* NB (idac_base_vsd_v, _vdsat_v) and the reference diode NPR (idac_ref_vsd_v, _vdsat_v: a diode's Vsd is
* its |Vgs|); the least margin idac_sink_margin_min_mv (Vsd less Vdsat over the units, the low nibble and
* the base, the mirror's outputs) and the largest drop
* idac_path_drop_max_mv; idac_vbn_v, idac_vbp_v, idac_tail_ua; idac_ib_dac_ua and idac_ib_dac_v (the
* reference current that bias_gen sinks and the pin's level); bias_gen's sink NMD and its cascode NCD
* (idac_nmd_vds_v, idac_nmd_vdsat_v, idac_ncd_vds_v); idac_vdd_ua (idac's supply current);
* idac_code{i}_cin_ff (i = 0..7: each code pin's input capacitance, from a 1 GHz small-signal run a
* pin, that pin's source alone driven: the load that the logic's output drives).
* idac_unit{k}_ua (each unit's current).
* Code 0: idac_unit{k}_dump_ua (each unit's current, now into the dump), idac_dump_ua (the dump
* diode's current), idac_leak_na (what the off switches to vbn pass, beyond the base),
* idac_tail_code0_ua, idac_vbn_code0_v, idac_vdd_code0_ua, idac_code{i}_cin_code0_ff.
.option reltol=1e-5 abstol=1e-15 itl1=400 gminsteps=0
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Iref vdd iref 20u
Rref vdd iref 1e6
Xbias iref ib_ctle ib_lim ib_dac_b vdd 0 bias_gen
Vmi ib_dac ib_dac_b 0
NDc ib_ctle ib_ctle 0 0 nmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}
NDl ib_lim ib_lim 0 0 nmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}
Vc0 code0 0 dc {vdd} ac 0
Vc1 code1 0 dc {vdd} ac 0
Vc2 code2 0 dc {vdd} ac 0
Vc3 code3 0 dc {vdd} ac 0
Vc4 code4 0 dc {vdd} ac 0
Vc5 code5 0 dc {vdd} ac 0
Vc6 code6 0 dc {vdd} ac 0
Vc7 code7 0 dc {vdd} ac 0
Xdac ib_dac code0 code1 code2 code3 code4 code5 code6 code7 vbn vbp vddd 0 idac
Vt tl 0 0.22
Vm tl2 tl 0
NTL tl2 vbn 0 0 nmos_lvt nfin=16 l=20n asej={16*a_fin} adej={16*a_fin} psej={16*p_fin} pdej={16*p_fin}
.control
op
let idac_tail_ua = -i(vm)*1e6
let idac_ib_dac_ua = i(vmi)*1e6
let idac_ib_dac_v = v(ib_dac)
let idac_vbn_v = v(vbn)
let idac_vbp_v = v(vbp)
let idac_vdd_ua = -i(vddd)*1e6
let idac_nmd_vds_v = v(xbias.kd) - v(xbias.sd)
let idac_nmd_vdsat_v = @n.xbias.nmd[vdssat]
let idac_ncd_vds_v = v(ib_dac) - v(xbias.kd)
echo "idac_tail_ua = $&idac_tail_ua"
echo "idac_ib_dac_ua = $&idac_ib_dac_ua"
echo "idac_ib_dac_v = $&idac_ib_dac_v"
echo "idac_vbn_v = $&idac_vbn_v"
echo "idac_vbp_v = $&idac_vbp_v"
echo "idac_vdd_ua = $&idac_vdd_ua"
echo "idac_nmd_vds_v = $&idac_nmd_vds_v"
echo "idac_nmd_vdsat_v = $&idac_nmd_vdsat_v"
echo "idac_ncd_vds_v = $&idac_ncd_vds_v"
let smin = 1
let dmax = -1
let idac_unit1_vsd_v = v(xdac.s1) - v(xdac.u1)
let idac_unit1_vdsat_v = @n.xdac.nu1[vdssat]
echo "idac_unit1_vsd_v = $&idac_unit1_vsd_v"
echo "idac_unit1_vdsat_v = $&idac_unit1_vdsat_v"
let m = idac_unit1_vsd_v - idac_unit1_vdsat_v
if m < smin
  let smin = m
end
let idac_path1_drop_mv = (v(xdac.u1) - v(vbn))*1e3
echo "idac_path1_drop_mv = $&idac_path1_drop_mv"
if idac_path1_drop_mv > dmax
  let dmax = idac_path1_drop_mv
end
let idac_unit2_vsd_v = v(xdac.s2) - v(xdac.u2)
let idac_unit2_vdsat_v = @n.xdac.nu2[vdssat]
echo "idac_unit2_vsd_v = $&idac_unit2_vsd_v"
echo "idac_unit2_vdsat_v = $&idac_unit2_vdsat_v"
let m = idac_unit2_vsd_v - idac_unit2_vdsat_v
if m < smin
  let smin = m
end
let idac_path2_drop_mv = (v(xdac.u2) - v(vbn))*1e3
echo "idac_path2_drop_mv = $&idac_path2_drop_mv"
if idac_path2_drop_mv > dmax
  let dmax = idac_path2_drop_mv
end
let idac_unit3_vsd_v = v(xdac.s3) - v(xdac.u3)
let idac_unit3_vdsat_v = @n.xdac.nu3[vdssat]
echo "idac_unit3_vsd_v = $&idac_unit3_vsd_v"
echo "idac_unit3_vdsat_v = $&idac_unit3_vdsat_v"
let m = idac_unit3_vsd_v - idac_unit3_vdsat_v
if m < smin
  let smin = m
end
let idac_path3_drop_mv = (v(xdac.u3) - v(vbn))*1e3
echo "idac_path3_drop_mv = $&idac_path3_drop_mv"
if idac_path3_drop_mv > dmax
  let dmax = idac_path3_drop_mv
end
let idac_unit4_vsd_v = v(xdac.s4) - v(xdac.u4)
let idac_unit4_vdsat_v = @n.xdac.nu4[vdssat]
echo "idac_unit4_vsd_v = $&idac_unit4_vsd_v"
echo "idac_unit4_vdsat_v = $&idac_unit4_vdsat_v"
let m = idac_unit4_vsd_v - idac_unit4_vdsat_v
if m < smin
  let smin = m
end
let idac_path4_drop_mv = (v(xdac.u4) - v(vbn))*1e3
echo "idac_path4_drop_mv = $&idac_path4_drop_mv"
if idac_path4_drop_mv > dmax
  let dmax = idac_path4_drop_mv
end
let idac_unit5_vsd_v = v(xdac.s5) - v(xdac.u5)
let idac_unit5_vdsat_v = @n.xdac.nu5[vdssat]
echo "idac_unit5_vsd_v = $&idac_unit5_vsd_v"
echo "idac_unit5_vdsat_v = $&idac_unit5_vdsat_v"
let m = idac_unit5_vsd_v - idac_unit5_vdsat_v
if m < smin
  let smin = m
end
let idac_path5_drop_mv = (v(xdac.u5) - v(vbn))*1e3
echo "idac_path5_drop_mv = $&idac_path5_drop_mv"
if idac_path5_drop_mv > dmax
  let dmax = idac_path5_drop_mv
end
let idac_unit6_vsd_v = v(xdac.s6) - v(xdac.u6)
let idac_unit6_vdsat_v = @n.xdac.nu6[vdssat]
echo "idac_unit6_vsd_v = $&idac_unit6_vsd_v"
echo "idac_unit6_vdsat_v = $&idac_unit6_vdsat_v"
let m = idac_unit6_vsd_v - idac_unit6_vdsat_v
if m < smin
  let smin = m
end
let idac_path6_drop_mv = (v(xdac.u6) - v(vbn))*1e3
echo "idac_path6_drop_mv = $&idac_path6_drop_mv"
if idac_path6_drop_mv > dmax
  let dmax = idac_path6_drop_mv
end
let idac_unit7_vsd_v = v(xdac.s7) - v(xdac.u7)
let idac_unit7_vdsat_v = @n.xdac.nu7[vdssat]
echo "idac_unit7_vsd_v = $&idac_unit7_vsd_v"
echo "idac_unit7_vdsat_v = $&idac_unit7_vdsat_v"
let m = idac_unit7_vsd_v - idac_unit7_vdsat_v
if m < smin
  let smin = m
end
let idac_path7_drop_mv = (v(xdac.u7) - v(vbn))*1e3
echo "idac_path7_drop_mv = $&idac_path7_drop_mv"
if idac_path7_drop_mv > dmax
  let dmax = idac_path7_drop_mv
end
let idac_unit8_vsd_v = v(xdac.s8) - v(xdac.u8)
let idac_unit8_vdsat_v = @n.xdac.nu8[vdssat]
echo "idac_unit8_vsd_v = $&idac_unit8_vsd_v"
echo "idac_unit8_vdsat_v = $&idac_unit8_vdsat_v"
let m = idac_unit8_vsd_v - idac_unit8_vdsat_v
if m < smin
  let smin = m
end
let idac_path8_drop_mv = (v(xdac.u8) - v(vbn))*1e3
echo "idac_path8_drop_mv = $&idac_path8_drop_mv"
if idac_path8_drop_mv > dmax
  let dmax = idac_path8_drop_mv
end
let idac_unit9_vsd_v = v(xdac.s9) - v(xdac.u9)
let idac_unit9_vdsat_v = @n.xdac.nu9[vdssat]
echo "idac_unit9_vsd_v = $&idac_unit9_vsd_v"
echo "idac_unit9_vdsat_v = $&idac_unit9_vdsat_v"
let m = idac_unit9_vsd_v - idac_unit9_vdsat_v
if m < smin
  let smin = m
end
let idac_path9_drop_mv = (v(xdac.u9) - v(vbn))*1e3
echo "idac_path9_drop_mv = $&idac_path9_drop_mv"
if idac_path9_drop_mv > dmax
  let dmax = idac_path9_drop_mv
end
let idac_unit10_vsd_v = v(xdac.s10) - v(xdac.u10)
let idac_unit10_vdsat_v = @n.xdac.nu10[vdssat]
echo "idac_unit10_vsd_v = $&idac_unit10_vsd_v"
echo "idac_unit10_vdsat_v = $&idac_unit10_vdsat_v"
let m = idac_unit10_vsd_v - idac_unit10_vdsat_v
if m < smin
  let smin = m
end
let idac_path10_drop_mv = (v(xdac.u10) - v(vbn))*1e3
echo "idac_path10_drop_mv = $&idac_path10_drop_mv"
if idac_path10_drop_mv > dmax
  let dmax = idac_path10_drop_mv
end
let idac_unit11_vsd_v = v(xdac.s11) - v(xdac.u11)
let idac_unit11_vdsat_v = @n.xdac.nu11[vdssat]
echo "idac_unit11_vsd_v = $&idac_unit11_vsd_v"
echo "idac_unit11_vdsat_v = $&idac_unit11_vdsat_v"
let m = idac_unit11_vsd_v - idac_unit11_vdsat_v
if m < smin
  let smin = m
end
let idac_path11_drop_mv = (v(xdac.u11) - v(vbn))*1e3
echo "idac_path11_drop_mv = $&idac_path11_drop_mv"
if idac_path11_drop_mv > dmax
  let dmax = idac_path11_drop_mv
end
let idac_unit12_vsd_v = v(xdac.s12) - v(xdac.u12)
let idac_unit12_vdsat_v = @n.xdac.nu12[vdssat]
echo "idac_unit12_vsd_v = $&idac_unit12_vsd_v"
echo "idac_unit12_vdsat_v = $&idac_unit12_vdsat_v"
let m = idac_unit12_vsd_v - idac_unit12_vdsat_v
if m < smin
  let smin = m
end
let idac_path12_drop_mv = (v(xdac.u12) - v(vbn))*1e3
echo "idac_path12_drop_mv = $&idac_path12_drop_mv"
if idac_path12_drop_mv > dmax
  let dmax = idac_path12_drop_mv
end
let idac_unit13_vsd_v = v(xdac.s13) - v(xdac.u13)
let idac_unit13_vdsat_v = @n.xdac.nu13[vdssat]
echo "idac_unit13_vsd_v = $&idac_unit13_vsd_v"
echo "idac_unit13_vdsat_v = $&idac_unit13_vdsat_v"
let m = idac_unit13_vsd_v - idac_unit13_vdsat_v
if m < smin
  let smin = m
end
let idac_path13_drop_mv = (v(xdac.u13) - v(vbn))*1e3
echo "idac_path13_drop_mv = $&idac_path13_drop_mv"
if idac_path13_drop_mv > dmax
  let dmax = idac_path13_drop_mv
end
let idac_unit14_vsd_v = v(xdac.s14) - v(xdac.u14)
let idac_unit14_vdsat_v = @n.xdac.nu14[vdssat]
echo "idac_unit14_vsd_v = $&idac_unit14_vsd_v"
echo "idac_unit14_vdsat_v = $&idac_unit14_vdsat_v"
let m = idac_unit14_vsd_v - idac_unit14_vdsat_v
if m < smin
  let smin = m
end
let idac_path14_drop_mv = (v(xdac.u14) - v(vbn))*1e3
echo "idac_path14_drop_mv = $&idac_path14_drop_mv"
if idac_path14_drop_mv > dmax
  let dmax = idac_path14_drop_mv
end
let idac_unit15_vsd_v = v(xdac.s15) - v(xdac.u15)
let idac_unit15_vdsat_v = @n.xdac.nu15[vdssat]
echo "idac_unit15_vsd_v = $&idac_unit15_vsd_v"
echo "idac_unit15_vdsat_v = $&idac_unit15_vdsat_v"
let m = idac_unit15_vsd_v - idac_unit15_vdsat_v
if m < smin
  let smin = m
end
let idac_path15_drop_mv = (v(xdac.u15) - v(vbn))*1e3
echo "idac_path15_drop_mv = $&idac_path15_drop_mv"
if idac_path15_drop_mv > dmax
  let dmax = idac_path15_drop_mv
end
let idac_low0_vsd_v = v(xdac.sl0) - v(xdac.l0)
let idac_low0_vdsat_v = @n.xdac.nl0[vdssat]
echo "idac_low0_vsd_v = $&idac_low0_vsd_v"
echo "idac_low0_vdsat_v = $&idac_low0_vdsat_v"
let m = idac_low0_vsd_v - idac_low0_vdsat_v
if m < smin
  let smin = m
end
let idac_low0_drop_mv = (v(xdac.l0) - v(vbn))*1e3
echo "idac_low0_drop_mv = $&idac_low0_drop_mv"
if idac_low0_drop_mv > dmax
  let dmax = idac_low0_drop_mv
end
let idac_low1_vsd_v = v(xdac.sl1) - v(xdac.l1)
let idac_low1_vdsat_v = @n.xdac.nl1[vdssat]
echo "idac_low1_vsd_v = $&idac_low1_vsd_v"
echo "idac_low1_vdsat_v = $&idac_low1_vdsat_v"
let m = idac_low1_vsd_v - idac_low1_vdsat_v
if m < smin
  let smin = m
end
let idac_low1_drop_mv = (v(xdac.l1) - v(vbn))*1e3
echo "idac_low1_drop_mv = $&idac_low1_drop_mv"
if idac_low1_drop_mv > dmax
  let dmax = idac_low1_drop_mv
end
let idac_low2_vsd_v = v(xdac.sl2) - v(xdac.l2)
let idac_low2_vdsat_v = @n.xdac.nl2[vdssat]
echo "idac_low2_vsd_v = $&idac_low2_vsd_v"
echo "idac_low2_vdsat_v = $&idac_low2_vdsat_v"
let m = idac_low2_vsd_v - idac_low2_vdsat_v
if m < smin
  let smin = m
end
let idac_low2_drop_mv = (v(xdac.l2) - v(vbn))*1e3
echo "idac_low2_drop_mv = $&idac_low2_drop_mv"
if idac_low2_drop_mv > dmax
  let dmax = idac_low2_drop_mv
end
let idac_low3_vsd_v = v(xdac.sl3) - v(xdac.l3)
let idac_low3_vdsat_v = @n.xdac.nl3[vdssat]
echo "idac_low3_vsd_v = $&idac_low3_vsd_v"
echo "idac_low3_vdsat_v = $&idac_low3_vdsat_v"
let m = idac_low3_vsd_v - idac_low3_vdsat_v
if m < smin
  let smin = m
end
let idac_low3_drop_mv = (v(xdac.l3) - v(vbn))*1e3
echo "idac_low3_drop_mv = $&idac_low3_drop_mv"
if idac_low3_drop_mv > dmax
  let dmax = idac_low3_drop_mv
end
let idac_unit1_ua = -@n.xdac.nu1[ids]*1e6
echo "idac_unit1_ua = $&idac_unit1_ua"
let idac_unit2_ua = -@n.xdac.nu2[ids]*1e6
echo "idac_unit2_ua = $&idac_unit2_ua"
let idac_unit3_ua = -@n.xdac.nu3[ids]*1e6
echo "idac_unit3_ua = $&idac_unit3_ua"
let idac_unit4_ua = -@n.xdac.nu4[ids]*1e6
echo "idac_unit4_ua = $&idac_unit4_ua"
let idac_unit5_ua = -@n.xdac.nu5[ids]*1e6
echo "idac_unit5_ua = $&idac_unit5_ua"
let idac_unit6_ua = -@n.xdac.nu6[ids]*1e6
echo "idac_unit6_ua = $&idac_unit6_ua"
let idac_unit7_ua = -@n.xdac.nu7[ids]*1e6
echo "idac_unit7_ua = $&idac_unit7_ua"
let idac_unit8_ua = -@n.xdac.nu8[ids]*1e6
echo "idac_unit8_ua = $&idac_unit8_ua"
let idac_unit9_ua = -@n.xdac.nu9[ids]*1e6
echo "idac_unit9_ua = $&idac_unit9_ua"
let idac_unit10_ua = -@n.xdac.nu10[ids]*1e6
echo "idac_unit10_ua = $&idac_unit10_ua"
let idac_unit11_ua = -@n.xdac.nu11[ids]*1e6
echo "idac_unit11_ua = $&idac_unit11_ua"
let idac_unit12_ua = -@n.xdac.nu12[ids]*1e6
echo "idac_unit12_ua = $&idac_unit12_ua"
let idac_unit13_ua = -@n.xdac.nu13[ids]*1e6
echo "idac_unit13_ua = $&idac_unit13_ua"
let idac_unit14_ua = -@n.xdac.nu14[ids]*1e6
echo "idac_unit14_ua = $&idac_unit14_ua"
let idac_unit15_ua = -@n.xdac.nu15[ids]*1e6
echo "idac_unit15_ua = $&idac_unit15_ua"
let idac_base_vsd_v = v(xdac.sb) - v(vbn)
let idac_base_vdsat_v = @n.xdac.nb[vdssat]
echo "idac_base_vsd_v = $&idac_base_vsd_v"
echo "idac_base_vdsat_v = $&idac_base_vdsat_v"
let m = idac_base_vsd_v - idac_base_vdsat_v
if m < smin
  let smin = m
end
let idac_ref_vsd_v = v(xdac.sr) - v(ib_dac)
let idac_ref_vdsat_v = @n.xdac.npr[vdssat]
echo "idac_ref_vsd_v = $&idac_ref_vsd_v"
echo "idac_ref_vdsat_v = $&idac_ref_vdsat_v"
let idac_sink_margin_min_mv = smin*1e3
let idac_path_drop_max_mv = dmax
echo "idac_sink_margin_min_mv = $&idac_sink_margin_min_mv"
echo "idac_path_drop_max_mv = $&idac_path_drop_max_mv"
alter @vc0[acmag] = 1
ac lin 1 1e9 1e9
let idac_code0_cin_ff = abs(imag(i(vc0)))/(2*pi*1e9)*1e15
echo "idac_code0_cin_ff = $&idac_code0_cin_ff"
alter @vc0[acmag] = 0
alter @vc1[acmag] = 1
ac lin 1 1e9 1e9
let idac_code1_cin_ff = abs(imag(i(vc1)))/(2*pi*1e9)*1e15
echo "idac_code1_cin_ff = $&idac_code1_cin_ff"
alter @vc1[acmag] = 0
alter @vc2[acmag] = 1
ac lin 1 1e9 1e9
let idac_code2_cin_ff = abs(imag(i(vc2)))/(2*pi*1e9)*1e15
echo "idac_code2_cin_ff = $&idac_code2_cin_ff"
alter @vc2[acmag] = 0
alter @vc3[acmag] = 1
ac lin 1 1e9 1e9
let idac_code3_cin_ff = abs(imag(i(vc3)))/(2*pi*1e9)*1e15
echo "idac_code3_cin_ff = $&idac_code3_cin_ff"
alter @vc3[acmag] = 0
alter @vc4[acmag] = 1
ac lin 1 1e9 1e9
let idac_code4_cin_ff = abs(imag(i(vc4)))/(2*pi*1e9)*1e15
echo "idac_code4_cin_ff = $&idac_code4_cin_ff"
alter @vc4[acmag] = 0
alter @vc5[acmag] = 1
ac lin 1 1e9 1e9
let idac_code5_cin_ff = abs(imag(i(vc5)))/(2*pi*1e9)*1e15
echo "idac_code5_cin_ff = $&idac_code5_cin_ff"
alter @vc5[acmag] = 0
alter @vc6[acmag] = 1
ac lin 1 1e9 1e9
let idac_code6_cin_ff = abs(imag(i(vc6)))/(2*pi*1e9)*1e15
echo "idac_code6_cin_ff = $&idac_code6_cin_ff"
alter @vc6[acmag] = 0
alter @vc7[acmag] = 1
ac lin 1 1e9 1e9
let idac_code7_cin_ff = abs(imag(i(vc7)))/(2*pi*1e9)*1e15
echo "idac_code7_cin_ff = $&idac_code7_cin_ff"
alter @vc7[acmag] = 0
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = 0
alter vc7 dc = 0
op
let idac_tail_code0_ua = -i(vm)*1e6
let idac_vbn_code0_v = v(vbn)
let idac_vdd_code0_ua = -i(vddd)*1e6
echo "idac_tail_code0_ua = $&idac_tail_code0_ua"
echo "idac_vbn_code0_v = $&idac_vbn_code0_v"
echo "idac_vdd_code0_ua = $&idac_vdd_code0_ua"
let idac_unit1_dump_ua = -@n.xdac.nu1[ids]*1e6
echo "idac_unit1_dump_ua = $&idac_unit1_dump_ua"
let idac_unit2_dump_ua = -@n.xdac.nu2[ids]*1e6
echo "idac_unit2_dump_ua = $&idac_unit2_dump_ua"
let idac_unit3_dump_ua = -@n.xdac.nu3[ids]*1e6
echo "idac_unit3_dump_ua = $&idac_unit3_dump_ua"
let idac_unit4_dump_ua = -@n.xdac.nu4[ids]*1e6
echo "idac_unit4_dump_ua = $&idac_unit4_dump_ua"
let idac_unit5_dump_ua = -@n.xdac.nu5[ids]*1e6
echo "idac_unit5_dump_ua = $&idac_unit5_dump_ua"
let idac_unit6_dump_ua = -@n.xdac.nu6[ids]*1e6
echo "idac_unit6_dump_ua = $&idac_unit6_dump_ua"
let idac_unit7_dump_ua = -@n.xdac.nu7[ids]*1e6
echo "idac_unit7_dump_ua = $&idac_unit7_dump_ua"
let idac_unit8_dump_ua = -@n.xdac.nu8[ids]*1e6
echo "idac_unit8_dump_ua = $&idac_unit8_dump_ua"
let idac_unit9_dump_ua = -@n.xdac.nu9[ids]*1e6
echo "idac_unit9_dump_ua = $&idac_unit9_dump_ua"
let idac_unit10_dump_ua = -@n.xdac.nu10[ids]*1e6
echo "idac_unit10_dump_ua = $&idac_unit10_dump_ua"
let idac_unit11_dump_ua = -@n.xdac.nu11[ids]*1e6
echo "idac_unit11_dump_ua = $&idac_unit11_dump_ua"
let idac_unit12_dump_ua = -@n.xdac.nu12[ids]*1e6
echo "idac_unit12_dump_ua = $&idac_unit12_dump_ua"
let idac_unit13_dump_ua = -@n.xdac.nu13[ids]*1e6
echo "idac_unit13_dump_ua = $&idac_unit13_dump_ua"
let idac_unit14_dump_ua = -@n.xdac.nu14[ids]*1e6
echo "idac_unit14_dump_ua = $&idac_unit14_dump_ua"
let idac_unit15_dump_ua = -@n.xdac.nu15[ids]*1e6
echo "idac_unit15_dump_ua = $&idac_unit15_dump_ua"
let idac_leak_na = (@n.xdac.nw1a[ids] + @n.xdac.nw2a[ids] + @n.xdac.nw3a[ids] + @n.xdac.nw4a[ids] + @n.xdac.nw5a[ids] + @n.xdac.nw6a[ids] + @n.xdac.nw7a[ids] + @n.xdac.nw4b[ids] + @n.xdac.nw1b[ids] + @n.xdac.nw2b[ids] + @n.xdac.nw3b[ids] + @n.xdac.nw2c[ids] + @n.xdac.nw1c[ids] + @n.xdac.nw1d[ids] + @n.xdac.nw8a[ids] + @n.xdac.ns0[ids] + @n.xdac.ns1[ids] + @n.xdac.ns2[ids] + @n.xdac.ns3[ids])*1e9
echo "idac_leak_na = $&idac_leak_na"
let idac_dump_ua = @n.xdac.ndd[ids]*1e6
echo "idac_dump_ua = $&idac_dump_ua"
alter @vc0[acmag] = 1
ac lin 1 1e9 1e9
let idac_code0_cin_code0_ff = abs(imag(i(vc0)))/(2*pi*1e9)*1e15
echo "idac_code0_cin_code0_ff = $&idac_code0_cin_code0_ff"
alter @vc0[acmag] = 0
alter @vc1[acmag] = 1
ac lin 1 1e9 1e9
let idac_code1_cin_code0_ff = abs(imag(i(vc1)))/(2*pi*1e9)*1e15
echo "idac_code1_cin_code0_ff = $&idac_code1_cin_code0_ff"
alter @vc1[acmag] = 0
alter @vc2[acmag] = 1
ac lin 1 1e9 1e9
let idac_code2_cin_code0_ff = abs(imag(i(vc2)))/(2*pi*1e9)*1e15
echo "idac_code2_cin_code0_ff = $&idac_code2_cin_code0_ff"
alter @vc2[acmag] = 0
alter @vc3[acmag] = 1
ac lin 1 1e9 1e9
let idac_code3_cin_code0_ff = abs(imag(i(vc3)))/(2*pi*1e9)*1e15
echo "idac_code3_cin_code0_ff = $&idac_code3_cin_code0_ff"
alter @vc3[acmag] = 0
alter @vc4[acmag] = 1
ac lin 1 1e9 1e9
let idac_code4_cin_code0_ff = abs(imag(i(vc4)))/(2*pi*1e9)*1e15
echo "idac_code4_cin_code0_ff = $&idac_code4_cin_code0_ff"
alter @vc4[acmag] = 0
alter @vc5[acmag] = 1
ac lin 1 1e9 1e9
let idac_code5_cin_code0_ff = abs(imag(i(vc5)))/(2*pi*1e9)*1e15
echo "idac_code5_cin_code0_ff = $&idac_code5_cin_code0_ff"
alter @vc5[acmag] = 0
alter @vc6[acmag] = 1
ac lin 1 1e9 1e9
let idac_code6_cin_code0_ff = abs(imag(i(vc6)))/(2*pi*1e9)*1e15
echo "idac_code6_cin_code0_ff = $&idac_code6_cin_code0_ff"
alter @vc6[acmag] = 0
alter @vc7[acmag] = 1
ac lin 1 1e9 1e9
let idac_code7_cin_code0_ff = abs(imag(i(vc7)))/(2*pi*1e9)*1e15
echo "idac_code7_cin_code0_ff = $&idac_code7_cin_code0_ff"
alter @vc7[acmag] = 0
echo skacq_run_complete
.endc
.end
