din_buf_op: din_buf's tails and pairs at their operating point, in the front end's context
* What: the bench reference (20 uA pushed into iref from vdd, 1 Mohm across the source) into
* bias_gen; rx_term with its pads open behind 150 fF of pad each (the link is AC-coupled), the
* ctle on the pads, loaded by the four samplers (real cells, clocks held low: precharge, their
* input pairs' gates on slp/sln) and by din_buf; din_buf's outputs into 2 fF each (the
* detector's gates; no DC current). ib_dac sunk by idac itself
* (code 0; its vbn and vbp load only its own stack and replica).
* Operating point with the pads balanced, then a DC sweep of a differential current Ipad
* (0 to 2 mA) pushed from padn into padp through the termination's 100 ohm: the slicer input's
* differential voltage from 0 to the limiter's full switch. The worst headroom of the tail is where
* its Vds - Vdsat is least over the sweep; the pair is symmetric, so the sweep's one sign serves both
* sides (the pair device whose drain falls is the one nearest triode: the lesser of o1p and o1n).
* Prints (op): dinbuf_in_cm_v (slp, sln mean), dinbuf_tail_vds_v / _vdsat_v / _ua (NT),
* dinbuf_tail_margin_v (its Vds - Vdsat), dinbuf_pair_vds_v (NI2's), dinbuf_pair_vdsat_v,
* dinbuf_out_cm_v (the stage's outputs o1p, o1n at balance, mean), din_v, dinb_v,
* dinbuf_supply_ua (din_buf's own supply, inputs balanced: the first inverters sit at their trip
* there, so this is more than on data); (DC sweep) dinbuf_tail_margin_min_v (the least
* Vds - Vdsat of NT over the sweep), dinbuf_pair_vds_min_v (the least drain-source voltage of a
* pair device over the sweep), dinbuf_sweep_vd_max_mv (the slicer input's differential at the
* sweep's end).
Vdd vdd 0 {vdd}
Iref vdd iref 20u
Rref vdd iref 1e6
Xbias iref ibc ibl ibd vdd 0 bias_gen
Xdac ibd 0 0 0 0 0 0 0 0 dvbn dvbp vdd 0 idac
Cpp padp 0 150f
Cpn padn 0 150f
Ipad padn padp dc 0
Xterm padp padn vcm vdd 0 rx_term
Xctle padp padn slp sln ibc vdd 0 ctle
Vck ck 0 0
Xs0 slp sln ck d0 d0b vdd 0 sampler
Xs1 slp sln ck d1 d1b vdd 0 sampler
Xs2 slp sln ck e0 e0b vdd 0 sampler
Xs3 slp sln ck e1 e1b vdd 0 sampler
Vdl vddl 0 {vdd}                   $ din_buf's own supply, for its current
Xlim slp sln ibl din dinb vddl 0 din_buf
Cdl1 din 0 2f
Cdl2 dinb 0 2f
.control
op
let dinbuf_in_cm_v = (v(slp)+v(sln))/2
let dinbuf_tail_vds_v = v(xlim.s1)
let dinbuf_tail_vdsat_v = @n.xlim.nt[vdssat]
let dinbuf_tail_ua = @n.xlim.nt[ids]*1e6
let dinbuf_tail_margin_v = dinbuf_tail_vds_v - dinbuf_tail_vdsat_v
let dinbuf_pair_vds_v = v(xlim.o1p) - v(xlim.s1)
let dinbuf_pair_vdsat_v = @n.xlim.ni2[vdssat]
let dinbuf_out_cm_v = (v(xlim.o1p)+v(xlim.o1n))/2
let din_v = v(din)
let dinb_v = v(dinb)
let dinbuf_supply_ua = -i(vdl)*1e6
echo "dinbuf_in_cm_v = $&dinbuf_in_cm_v"
echo "dinbuf_tail_vds_v = $&dinbuf_tail_vds_v"
echo "dinbuf_tail_vdsat_v = $&dinbuf_tail_vdsat_v"
echo "dinbuf_tail_ua = $&dinbuf_tail_ua"
echo "dinbuf_tail_margin_v = $&dinbuf_tail_margin_v"
echo "dinbuf_pair_vds_v = $&dinbuf_pair_vds_v"
echo "dinbuf_pair_vdsat_v = $&dinbuf_pair_vdsat_v"
echo "dinbuf_out_cm_v = $&dinbuf_out_cm_v"
echo "din_v = $&din_v"
echo "dinb_v = $&dinb_v"
echo "dinbuf_supply_ua = $&dinbuf_supply_ua"
save all @n.xlim.nt[vdssat]
dc Ipad 0 2m 50u
let m = v(xlim.s1) - @n.xlim.nt[vdssat]
let dinbuf_tail_margin_min_v = vecmin(m)
let pn = v(xlim.o1n) - v(xlim.s1)
let pp = v(xlim.o1p) - v(xlim.s1)
let dinbuf_pair_vds_min_v = vecmin(pn)
if vecmin(pp) < dinbuf_pair_vds_min_v
  let dinbuf_pair_vds_min_v = vecmin(pp)
end
let vd = v(slp) - v(sln)
let dinbuf_sweep_vd_max_mv = vd[length(vd)-1]*1e3
echo "dinbuf_tail_margin_min_v = $&dinbuf_tail_margin_min_v"
echo "dinbuf_pair_vds_min_v = $&dinbuf_pair_vds_min_v"
echo "dinbuf_sweep_vd_max_mv = $&dinbuf_sweep_vd_max_mv"
echo skacq_run_complete
.endc
.end
