idac_op: idac's switches, sinks and cascodes at their operating point, code 255 and code 0
* What: as idac_dnl (the bench reference into bias_gen, ib_dac into idac; vbn drives one 16-fin
* ring tail held at 0.22 V, the tail node's level in the ring; the CTLE's and limiter's mirrors
* into bench diodes); code0..code7 from rail-to-rail sources. Two operating points: code 255
* (every bit switch on, each carrying its whole weight: the largest drops) and code 0 (every
* switch off: what flows is the switches' leakage).
* Prints, code 255: for each bit switch NWk (k = 0..7) idac_sw{k}_drop_mv (sum minus its source
* dk), idac_sw{k}_vgs_v and idac_sw{k}_vth_v (the model's threshold at that bias); for each sink
* (NU0..NU7, the base NB0, the input diode ND0, the low nibble's reference NL3 and unit NL0)
* idac_sink_X_vds_v and idac_sink_X_vdsat_v; for each bit cascode NKk idac_casc{k}_vds_v and
* idac_casc{k}_vdsat_v; idac_sum_v, idac_k0_v, idac_tail_ua; idac_ib_dac_ua and idac_ib_dac_v (bias_gen's
* current into idac and the pin's level); the least margins (Vds - Vdsat)
* idac_sink_margin_min_mv, idac_casc_margin_min_mv, and idac_sw_drop_max_mv.
* Code 0: idac_sw{k}_off_na (the current of NWk off), idac_tail_code0_ua.
.option reltol=1e-5 abstol=1e-15 itl1=400 gminsteps=0
Vdd vdd 0 {vdd}
Iref vdd iref 20u
Rref vdd iref 1e6
Xbias iref ib_ctle ib_lim ib_dac vdd 0 bias_gen
NDc ib_ctle ib_ctle 0 0 nmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}
NDl ib_lim ib_lim 0 0 nmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}
Vc0 code0 0 {vdd}
Vc1 code1 0 {vdd}
Vc2 code2 0 {vdd}
Vc3 code3 0 {vdd}
Vc4 code4 0 {vdd}
Vc5 code5 0 {vdd}
Vc6 code6 0 {vdd}
Vc7 code7 0 {vdd}
Xdac ib_dac code0 code1 code2 code3 code4 code5 code6 code7 vbn vbp vdd 0 idac
Vt tl 0 0.22
Vm tl2 tl 0
NTL tl2 vbn 0 0 nmos_lvt nfin=16 l=20n asej={16*a_fin} adej={16*a_fin} psej={16*p_fin} pdej={16*p_fin}
.control
op
let idac_sum_v = v(xdac.sum)
let idac_k0_v = v(xdac.k0)
let idac_tail_ua = -i(vm)*1e6
let idac_ib_dac_ua = -@n.xbias.npa[ids]*1e6
let idac_ib_dac_v = v(ib_dac)
echo "idac_ib_dac_ua = $&idac_ib_dac_ua"
echo "idac_ib_dac_v = $&idac_ib_dac_v"
echo "idac_sum_v = $&idac_sum_v"
echo "idac_k0_v = $&idac_k0_v"
echo "idac_tail_ua = $&idac_tail_ua"
let dmax = -1
let smin = 1
let cmin = 1
let idac_sw0_drop_mv = (v(xdac.sum) - v(xdac.d0))*1e3
let idac_sw0_vgs_v = v(vdd) - v(xdac.d0)
let idac_sw0_vth_v = @n.xdac.nw0[vth]
echo "idac_sw0_drop_mv = $&idac_sw0_drop_mv"
echo "idac_sw0_vgs_v = $&idac_sw0_vgs_v"
echo "idac_sw0_vth_v = $&idac_sw0_vth_v"
if idac_sw0_drop_mv > dmax
  let dmax = idac_sw0_drop_mv
end
let idac_casc0_vds_v = v(xdac.d0) - v(xdac.k0l)
let idac_casc0_vdsat_v = @n.xdac.nk0[vdssat]
echo "idac_casc0_vds_v = $&idac_casc0_vds_v"
echo "idac_casc0_vdsat_v = $&idac_casc0_vdsat_v"
let m = idac_casc0_vds_v - idac_casc0_vdsat_v
if m < cmin
  let cmin = m
end
let idac_sw1_drop_mv = (v(xdac.sum) - v(xdac.d1))*1e3
let idac_sw1_vgs_v = v(vdd) - v(xdac.d1)
let idac_sw1_vth_v = @n.xdac.nw1[vth]
echo "idac_sw1_drop_mv = $&idac_sw1_drop_mv"
echo "idac_sw1_vgs_v = $&idac_sw1_vgs_v"
echo "idac_sw1_vth_v = $&idac_sw1_vth_v"
if idac_sw1_drop_mv > dmax
  let dmax = idac_sw1_drop_mv
end
let idac_casc1_vds_v = v(xdac.d1) - v(xdac.k1l)
let idac_casc1_vdsat_v = @n.xdac.nk1[vdssat]
echo "idac_casc1_vds_v = $&idac_casc1_vds_v"
echo "idac_casc1_vdsat_v = $&idac_casc1_vdsat_v"
let m = idac_casc1_vds_v - idac_casc1_vdsat_v
if m < cmin
  let cmin = m
end
let idac_sw2_drop_mv = (v(xdac.sum) - v(xdac.d2))*1e3
let idac_sw2_vgs_v = v(vdd) - v(xdac.d2)
let idac_sw2_vth_v = @n.xdac.nw2[vth]
echo "idac_sw2_drop_mv = $&idac_sw2_drop_mv"
echo "idac_sw2_vgs_v = $&idac_sw2_vgs_v"
echo "idac_sw2_vth_v = $&idac_sw2_vth_v"
if idac_sw2_drop_mv > dmax
  let dmax = idac_sw2_drop_mv
end
let idac_casc2_vds_v = v(xdac.d2) - v(xdac.k2l)
let idac_casc2_vdsat_v = @n.xdac.nk2[vdssat]
echo "idac_casc2_vds_v = $&idac_casc2_vds_v"
echo "idac_casc2_vdsat_v = $&idac_casc2_vdsat_v"
let m = idac_casc2_vds_v - idac_casc2_vdsat_v
if m < cmin
  let cmin = m
end
let idac_sw3_drop_mv = (v(xdac.sum) - v(xdac.d3))*1e3
let idac_sw3_vgs_v = v(vdd) - v(xdac.d3)
let idac_sw3_vth_v = @n.xdac.nw3[vth]
echo "idac_sw3_drop_mv = $&idac_sw3_drop_mv"
echo "idac_sw3_vgs_v = $&idac_sw3_vgs_v"
echo "idac_sw3_vth_v = $&idac_sw3_vth_v"
if idac_sw3_drop_mv > dmax
  let dmax = idac_sw3_drop_mv
end
let idac_casc3_vds_v = v(xdac.d3) - v(xdac.k3l)
let idac_casc3_vdsat_v = @n.xdac.nk3[vdssat]
echo "idac_casc3_vds_v = $&idac_casc3_vds_v"
echo "idac_casc3_vdsat_v = $&idac_casc3_vdsat_v"
let m = idac_casc3_vds_v - idac_casc3_vdsat_v
if m < cmin
  let cmin = m
end
let idac_sw4_drop_mv = (v(xdac.sum) - v(xdac.d4))*1e3
let idac_sw4_vgs_v = v(vdd) - v(xdac.d4)
let idac_sw4_vth_v = @n.xdac.nw4[vth]
echo "idac_sw4_drop_mv = $&idac_sw4_drop_mv"
echo "idac_sw4_vgs_v = $&idac_sw4_vgs_v"
echo "idac_sw4_vth_v = $&idac_sw4_vth_v"
if idac_sw4_drop_mv > dmax
  let dmax = idac_sw4_drop_mv
end
let idac_casc4_vds_v = v(xdac.d4) - v(xdac.k4)
let idac_casc4_vdsat_v = @n.xdac.nk4[vdssat]
echo "idac_casc4_vds_v = $&idac_casc4_vds_v"
echo "idac_casc4_vdsat_v = $&idac_casc4_vdsat_v"
let m = idac_casc4_vds_v - idac_casc4_vdsat_v
if m < cmin
  let cmin = m
end
let idac_sw5_drop_mv = (v(xdac.sum) - v(xdac.d5))*1e3
let idac_sw5_vgs_v = v(vdd) - v(xdac.d5)
let idac_sw5_vth_v = @n.xdac.nw5[vth]
echo "idac_sw5_drop_mv = $&idac_sw5_drop_mv"
echo "idac_sw5_vgs_v = $&idac_sw5_vgs_v"
echo "idac_sw5_vth_v = $&idac_sw5_vth_v"
if idac_sw5_drop_mv > dmax
  let dmax = idac_sw5_drop_mv
end
let idac_casc5_vds_v = v(xdac.d5) - v(xdac.k5)
let idac_casc5_vdsat_v = @n.xdac.nk5[vdssat]
echo "idac_casc5_vds_v = $&idac_casc5_vds_v"
echo "idac_casc5_vdsat_v = $&idac_casc5_vdsat_v"
let m = idac_casc5_vds_v - idac_casc5_vdsat_v
if m < cmin
  let cmin = m
end
let idac_sw6_drop_mv = (v(xdac.sum) - v(xdac.d6))*1e3
let idac_sw6_vgs_v = v(vdd) - v(xdac.d6)
let idac_sw6_vth_v = @n.xdac.nw6[vth]
echo "idac_sw6_drop_mv = $&idac_sw6_drop_mv"
echo "idac_sw6_vgs_v = $&idac_sw6_vgs_v"
echo "idac_sw6_vth_v = $&idac_sw6_vth_v"
if idac_sw6_drop_mv > dmax
  let dmax = idac_sw6_drop_mv
end
let idac_casc6_vds_v = v(xdac.d6) - v(xdac.k6)
let idac_casc6_vdsat_v = @n.xdac.nk6[vdssat]
echo "idac_casc6_vds_v = $&idac_casc6_vds_v"
echo "idac_casc6_vdsat_v = $&idac_casc6_vdsat_v"
let m = idac_casc6_vds_v - idac_casc6_vdsat_v
if m < cmin
  let cmin = m
end
let idac_sw7_drop_mv = (v(xdac.sum) - v(xdac.d7))*1e3
let idac_sw7_vgs_v = v(vdd) - v(xdac.d7)
let idac_sw7_vth_v = @n.xdac.nw7[vth]
echo "idac_sw7_drop_mv = $&idac_sw7_drop_mv"
echo "idac_sw7_vgs_v = $&idac_sw7_vgs_v"
echo "idac_sw7_vth_v = $&idac_sw7_vth_v"
if idac_sw7_drop_mv > dmax
  let dmax = idac_sw7_drop_mv
end
let idac_casc7_vds_v = v(xdac.d7) - v(xdac.k7)
let idac_casc7_vdsat_v = @n.xdac.nk7[vdssat]
echo "idac_casc7_vds_v = $&idac_casc7_vds_v"
echo "idac_casc7_vdsat_v = $&idac_casc7_vdsat_v"
let m = idac_casc7_vds_v - idac_casc7_vdsat_v
if m < cmin
  let cmin = m
end
let idac_sink_u0_vds_v = v(xdac.k0l)
let idac_sink_u0_vdsat_v = @n.xdac.nu0[vdssat]
echo "idac_sink_u0_vds_v = $&idac_sink_u0_vds_v"
echo "idac_sink_u0_vdsat_v = $&idac_sink_u0_vdsat_v"
let m = idac_sink_u0_vds_v - idac_sink_u0_vdsat_v
if m < smin
  let smin = m
end
let idac_sink_u1_vds_v = v(xdac.k1l)
let idac_sink_u1_vdsat_v = @n.xdac.nu1[vdssat]
echo "idac_sink_u1_vds_v = $&idac_sink_u1_vds_v"
echo "idac_sink_u1_vdsat_v = $&idac_sink_u1_vdsat_v"
let m = idac_sink_u1_vds_v - idac_sink_u1_vdsat_v
if m < smin
  let smin = m
end
let idac_sink_u2_vds_v = v(xdac.k2l)
let idac_sink_u2_vdsat_v = @n.xdac.nu2[vdssat]
echo "idac_sink_u2_vds_v = $&idac_sink_u2_vds_v"
echo "idac_sink_u2_vdsat_v = $&idac_sink_u2_vdsat_v"
let m = idac_sink_u2_vds_v - idac_sink_u2_vdsat_v
if m < smin
  let smin = m
end
let idac_sink_u3_vds_v = v(xdac.k3l)
let idac_sink_u3_vdsat_v = @n.xdac.nu3[vdssat]
echo "idac_sink_u3_vds_v = $&idac_sink_u3_vds_v"
echo "idac_sink_u3_vdsat_v = $&idac_sink_u3_vdsat_v"
let m = idac_sink_u3_vds_v - idac_sink_u3_vdsat_v
if m < smin
  let smin = m
end
let idac_sink_u4_vds_v = v(xdac.k4)
let idac_sink_u4_vdsat_v = @n.xdac.nu4[vdssat]
echo "idac_sink_u4_vds_v = $&idac_sink_u4_vds_v"
echo "idac_sink_u4_vdsat_v = $&idac_sink_u4_vdsat_v"
let m = idac_sink_u4_vds_v - idac_sink_u4_vdsat_v
if m < smin
  let smin = m
end
let idac_sink_u5_vds_v = v(xdac.k5)
let idac_sink_u5_vdsat_v = @n.xdac.nu5[vdssat]
echo "idac_sink_u5_vds_v = $&idac_sink_u5_vds_v"
echo "idac_sink_u5_vdsat_v = $&idac_sink_u5_vdsat_v"
let m = idac_sink_u5_vds_v - idac_sink_u5_vdsat_v
if m < smin
  let smin = m
end
let idac_sink_u6_vds_v = v(xdac.k6)
let idac_sink_u6_vdsat_v = @n.xdac.nu6[vdssat]
echo "idac_sink_u6_vds_v = $&idac_sink_u6_vds_v"
echo "idac_sink_u6_vdsat_v = $&idac_sink_u6_vdsat_v"
let m = idac_sink_u6_vds_v - idac_sink_u6_vdsat_v
if m < smin
  let smin = m
end
let idac_sink_u7_vds_v = v(xdac.k7)
let idac_sink_u7_vdsat_v = @n.xdac.nu7[vdssat]
echo "idac_sink_u7_vds_v = $&idac_sink_u7_vds_v"
echo "idac_sink_u7_vdsat_v = $&idac_sink_u7_vdsat_v"
let m = idac_sink_u7_vds_v - idac_sink_u7_vdsat_v
if m < smin
  let smin = m
end
let idac_sink_b0_vds_v = v(xdac.kb)
let idac_sink_b0_vdsat_v = @n.xdac.nb0[vdssat]
echo "idac_sink_b0_vds_v = $&idac_sink_b0_vds_v"
echo "idac_sink_b0_vdsat_v = $&idac_sink_b0_vdsat_v"
let m = idac_sink_b0_vds_v - idac_sink_b0_vdsat_v
if m < smin
  let smin = m
end
let idac_sink_d0_vds_v = v(xdac.k0)
let idac_sink_d0_vdsat_v = @n.xdac.nd0[vdssat]
echo "idac_sink_d0_vds_v = $&idac_sink_d0_vds_v"
echo "idac_sink_d0_vdsat_v = $&idac_sink_d0_vdsat_v"
let m = idac_sink_d0_vds_v - idac_sink_d0_vdsat_v
if m < smin
  let smin = m
end
let idac_sink_l3_vds_v = v(xdac.kg)
let idac_sink_l3_vdsat_v = @n.xdac.nl3[vdssat]
echo "idac_sink_l3_vds_v = $&idac_sink_l3_vds_v"
echo "idac_sink_l3_vdsat_v = $&idac_sink_l3_vdsat_v"
let m = idac_sink_l3_vds_v - idac_sink_l3_vdsat_v
if m < smin
  let smin = m
end
let idac_sink_l0_vds_v = v(xdac.kl)
let idac_sink_l0_vdsat_v = @n.xdac.nl0[vdssat]
echo "idac_sink_l0_vds_v = $&idac_sink_l0_vds_v"
echo "idac_sink_l0_vdsat_v = $&idac_sink_l0_vdsat_v"
let m = idac_sink_l0_vds_v - idac_sink_l0_vdsat_v
if m < smin
  let smin = m
end
let idac_sw_drop_max_mv = dmax
let idac_sink_margin_min_mv = smin*1e3
let idac_casc_margin_min_mv = cmin*1e3
echo "idac_sw_drop_max_mv = $&idac_sw_drop_max_mv"
echo "idac_sink_margin_min_mv = $&idac_sink_margin_min_mv"
echo "idac_casc_margin_min_mv = $&idac_casc_margin_min_mv"
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = 0
alter vc7 dc = 0
op
let idac_sw0_off_na = @n.xdac.nw0[ids]*1e9
echo "idac_sw0_off_na = $&idac_sw0_off_na"
let idac_sw1_off_na = @n.xdac.nw1[ids]*1e9
echo "idac_sw1_off_na = $&idac_sw1_off_na"
let idac_sw2_off_na = @n.xdac.nw2[ids]*1e9
echo "idac_sw2_off_na = $&idac_sw2_off_na"
let idac_sw3_off_na = @n.xdac.nw3[ids]*1e9
echo "idac_sw3_off_na = $&idac_sw3_off_na"
let idac_sw4_off_na = @n.xdac.nw4[ids]*1e9
echo "idac_sw4_off_na = $&idac_sw4_off_na"
let idac_sw5_off_na = @n.xdac.nw5[ids]*1e9
echo "idac_sw5_off_na = $&idac_sw5_off_na"
let idac_sw6_off_na = @n.xdac.nw6[ids]*1e9
echo "idac_sw6_off_na = $&idac_sw6_off_na"
let idac_sw7_off_na = @n.xdac.nw7[ids]*1e9
echo "idac_sw7_off_na = $&idac_sw7_off_na"
let idac_tail_code0_ua = -i(vm)*1e6
echo "idac_tail_code0_ua = $&idac_tail_code0_ua"
echo skacq_run_complete
.endc
.end
