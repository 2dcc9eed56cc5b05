idac_dnl: the tail current that idac sets, over all 256 codes (monotonic check, DNL)
* What: bias_gen, fed the bench reference (20 uA pushed into iref, 1 Mohm across the source, as
* every bench has it), and idac, bias_gen sinking the DAC's reference from idac's ib_dac; the
* CTLE's and limiter's mirrors go into bench diodes. idac's vbn drives one ring tail (NMOS 16 fins,
* as in ring_stage) held at 0.22 V, the tail node's voltage in the ring. Each code is set on
* code0..code7 (code0 the LSB, rail-to-rail levels) and an operating point is solved.
* Tolerance: one LSB is ~0.3 % of the mid-scale tail current, and ngspice's default reltol (1e-3)
* accepts an operating point whose branch currents are ~0.1 % off, a third of an LSB: with it an
* earlier DAC read steps of 0.61 to 1.39 LSB at tt where reltol 1e-5 read 0.81 to 1.01. reltol
* 1e-5 costs about 90 CPU s a corner (python3 -m skacq.bench benches/blocks/idac_dnl.sp --corner tt).
* Prints: idac_tail_code0_ua and idac_tail_code255_ua (the tail current at the ends, uA),
* idac_lsb_pct (the mean step, as % of the mid-scale current), idac_min_step_lsb and
* idac_max_step_lsb (the smallest and largest of the 255 steps, in mean steps: the code is
* monotonic when the smallest is above 0), idac_min_step_code (the code the smallest step
* leads to).
.option reltol=1e-5 abstol=1e-15 itl1=400 gminsteps=0
Vdd vdd 0 {vdd}
Iref vdd iref 20u
Rref vdd iref 1e6
Xbias iref ib_ctle ib_lim ib_dac vdd 0 bias_gen
NDc ib_ctle ib_ctle 0 0 nmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}
NDl ib_lim ib_lim 0 0 nmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}
Vc0 code0 0 0
Vc1 code1 0 0
Vc2 code2 0 0
Vc3 code3 0 0
Vc4 code4 0 0
Vc5 code5 0 0
Vc6 code6 0 0
Vc7 code7 0 0
Xdac ib_dac code0 code1 code2 code3 code4 code5 code6 code7 vbn vbp vdd 0 idac
Vt tl 0 0.22
Vm tl2 tl 0
NTL tl2 vbn 0 0 nmos_lvt nfin=16 l=20n asej={16*a_fin} adej={16*a_fin} psej={16*p_fin} pdej={16*p_fin}
.control
* ngspice starts a new plot with each op: the results live in a plot of their own ($keep)
op
set p0 = $curplot
setplot new
set keep = $curplot
let vddv = {$p0}.v(vdd)
let itail = vector(256)
let c = 0
while c < 256
  let b0 = c - 2*floor(c/2)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b3 = floor(c/8) - 2*floor(c/16)
  let b4 = floor(c/16) - 2*floor(c/32)
  let b5 = floor(c/32) - 2*floor(c/64)
  let b6 = floor(c/64) - 2*floor(c/128)
  let b7 = floor(c/128)
  let v0 = b0*vddv
  let v1 = b1*vddv
  let v2 = b2*vddv
  let v3 = b3*vddv
  let v4 = b4*vddv
  let v5 = b5*vddv
  let v6 = b6*vddv
  let v7 = b7*vddv
  alter vc0 dc = $&v0
  alter vc1 dc = $&v1
  alter vc2 dc = $&v2
  alter vc3 dc = $&v3
  alter vc4 dc = $&v4
  alter vc5 dc = $&v5
  alter vc6 dc = $&v6
  alter vc7 dc = $&v7
  op
  let {$keep}.itail[{$keep}.c] = -i(vm)
  setplot $keep
  let c = c + 1
end
let lsb = (itail[255] - itail[0])/255
let k = 0
let smin = 1e9
let smax = -1e9
let kmin = 0
while k < 255
  let s = (itail[k+1] - itail[k])/lsb
  if s < smin
    let smin = s
    let kmin = k + 1
  end
  if s > smax
    let smax = s
  end
  let k = k + 1
end
let idac_tail_code0_ua = itail[0]*1e6
let idac_tail_code255_ua = itail[255]*1e6
let idac_lsb_pct = 100*lsb/itail[128]
let idac_min_step_lsb = smin
let idac_max_step_lsb = smax
let idac_min_step_code = kmin
print idac_tail_code0_ua idac_tail_code255_ua idac_lsb_pct idac_min_step_lsb idac_max_step_lsb idac_min_step_code
echo skacq_run_complete
.endc
.end
