* sampler_res: decision time, regeneration time constant, clock-to-q and clock load of one sampler, tt.
* What: one sampler at 4 GHz on a rail-to-rail clock (PWL with 15 ps edges behind 200 ohm into a
* two-inverter driver made of transistors), inputs at a 0.47 V common mode behind 300 ohm each,
* changed in the middle of each precharge phase. Sequence of differential inputs, one a period
* (rising clk edges at 100 + 250 k ps, k = 0..7): +200, -10, +10, -1, +1, -200, +200, -10 mV.
* q is loaded by two 2-fin inverters (a bbpd and a deser flip-flop input), qb by one.
* Figures (all at the 50 % crossings, 0.5 vdd of the corner):
*   sampler_tres_10mv_ps : clk rising -> op - on reaches +vdd/2 for a +10 mV input (k = 2)
*   sampler_tres_1mv_ps  : the same for +1 mV (k = 4)
*   sampler_tau_ps       : regeneration time constant, (tres_1mv - tres_10mv) / ln 10
*   sampler_tcq_10mv_ps  : clk rising -> q rising, +10 mV (k = 2)
*   sampler_tcq_200mv_ps : clk rising -> q rising, +200 mV (k = 6)
*   sampler_tcq_fall_ps  : clk rising -> q falling, -10 mV (k = 7)
*   sampler_q_10mv_ok    : 1 when q is high at the end of the +10 mV period (before the next edge)
*   sampler_q_m10mv_ok   : 1 when q is low at the end of the -10 mV period (k = 1)
*   sampler_cclk_ff      : charge into the clk pin over one rising edge / vdd (effective clock load)
*   sampler_idd_ua       : average supply current of the sampler over k = 1..7
.param vcm=0.47
Vdd vdd 0 {vdd}
Vds vdds 0 {vdd}
* clock source behind 200 ohm, two bench inverters (4 and 8 fins)
Vckr ckp2 0 PULSE(0 {vdd} 92.5p 15p 15p 110p 250p)
Rck ckp2 ck0 200
Nd1p ck1 ck0 vdd vdd pmos_lvt nfin=4 l=20n
Nd1n ck1 ck0 0 0 nmos_lvt nfin=4 l=20n
Nd2p ck2 ck1 vdd vdd pmos_lvt nfin=8 l=20n
Nd2n ck2 ck1 0 0 nmos_lvt nfin=8 l=20n
Vckm ck2 clk 0
* differential input, steps in the middle of the precharge phase (t = 250 k + 30 ps .. )
Vip inp0 0 PWL(0 {vcm+0.1} 280p {vcm+0.1} 290p {vcm-0.005} 530p {vcm-0.005} 540p {vcm+0.005}
+ 780p {vcm+0.005} 790p {vcm-0.0005} 1030p {vcm-0.0005} 1040p {vcm+0.0005} 1280p {vcm+0.0005}
+ 1290p {vcm-0.1} 1530p {vcm-0.1} 1540p {vcm+0.1} 1780p {vcm+0.1} 1790p {vcm-0.005})
Vin inn0 0 PWL(0 {vcm-0.1} 280p {vcm-0.1} 290p {vcm+0.005} 530p {vcm+0.005} 540p {vcm-0.005}
+ 780p {vcm-0.005} 790p {vcm+0.0005} 1030p {vcm+0.0005} 1040p {vcm-0.0005} 1280p {vcm-0.0005}
+ 1290p {vcm+0.1} 1530p {vcm+0.1} 1540p {vcm-0.1} 1780p {vcm-0.1} 1790p {vcm+0.005})
Rip inp0 inp 300
Rin inn0 inn 300
X1 inp inn clk q qb vdds 0 sampler
* next-stage loads
Nl1p l1 q vdd vdd pmos_lvt nfin=2 l=20n
Nl1n l1 q 0 0 nmos_lvt nfin=2 l=20n
Nl2p l2 q vdd vdd pmos_lvt nfin=2 l=20n
Nl2n l2 q 0 0 nmos_lvt nfin=2 l=20n
Nl3p l3 qb vdd vdd pmos_lvt nfin=2 l=20n
Nl3n l3 qb 0 0 nmos_lvt nfin=2 l=20n
.tran 0.2p 2200p 0 0.5p
.control
set noaskquit
run
let dv = v(x1.op) - v(x1.on)
meas tran vdm find v(vdd) at=10p
let hv = vdm/2
meas tran tc2 when v(clk)=$&hv rise=1 td=580p
meas tran tc4 when v(clk)=$&hv rise=1 td=1080p
meas tran tc6 when v(clk)=$&hv rise=1 td=1580p
meas tran tc7 when v(clk)=$&hv rise=1 td=1830p
meas tran tq2 when v(q)=$&hv rise=1 td=580p
meas tran tq6 when v(q)=$&hv rise=1 td=1580p
meas tran tq7 when v(q)=$&hv fall=1 td=1830p
meas tran vq1 find v(q) at=570p
meas tran vq2 find v(q) at=820p
meas tran qck integ i(vckm) from=560p to=660p
meas tran iavg avg i(vds) from=300p to=2050p
meas tran tr2 when dv=$&hv rise=1 td=580p
meas tran tr4 when dv=$&hv rise=1 td=1080p
let sampler_tres_10mv_ps = (tr2 - tc2)*1e12
let sampler_tres_1mv_ps = (tr4 - tc4)*1e12
let sampler_tau_ps = (tr4 - tc4 - tr2 + tc2)*1e12/2.302585
let sampler_tcq_10mv_ps = (tq2 - tc2)*1e12
let sampler_tcq_200mv_ps = (tq6 - tc6)*1e12
let sampler_tcq_fall_ps = (tq7 - tc7)*1e12
let sampler_q_10mv_ok = vq2 gt 0.5*vdm
let sampler_q_m10mv_ok = vq1 lt 0.5*vdm
let sampler_cclk_ff = qck/vdm*1e15
let sampler_idd_ua = -iavg*1e6
print sampler_tres_10mv_ps sampler_tres_1mv_ps sampler_tau_ps sampler_tcq_10mv_ps sampler_tcq_200mv_ps sampler_tcq_fall_ps sampler_q_10mv_ok sampler_q_m10mv_ok sampler_cclk_ff sampler_idd_ua
echo skacq_run_complete
.endc
.end
