idac_dnl: the tail current that idac sets, over all 256 codes (monotonic check, DNL)
* What: bias_gen, fed the bench reference (20 uA pushed into iref, 1 Mohm across the source, as
* every bench has it), and idac, bias_gen sinking the DAC's reference from idac's ib_dac; the
* CTLE's and limiter's mirrors go into bench diodes. idac's vbn drives one ring tail (NMOS 16 fins,
* as in ring_stage) held at 0.22 V, the tail node's voltage in the ring. The codes come from one
* .dc sweep of the bench source Vcode from 0 to 255 by 1; each code line code0..code7 (code0 the
* LSB) is a bench B source at 0 or vdd, bit i of the code (the sweep's value taken to the nearest
* whole code), behind 1 kohm as a logic output drives it. Each point starts from the last one's
* solution (noopiter: where that fails, ngspice's op procedure starts with gmin stepping).
* Tolerance: one LSB is ~0.3 % of the mid-scale tail current, and ngspice's default reltol (1e-3)
* accepts an operating point whose branch currents are ~0.1 % off, a third of an LSB: with it an
* earlier DAC read steps of 0.61 to 1.39 LSB at tt where reltol 1e-5 read 0.81 to 1.01.
* Until 8824225 this deck took one op a code in a .control loop with alter (about 90 CPU s a
* corner); the sweep read the same steps (the mismatch bench's comparison of the two, doc/notes/
* mismatch-bench.md, section 8; this deck's own: doc/notes/ci-time.md).
* Prints: idac_tail_code0_ua and idac_tail_code255_ua (the tail current at the ends, uA),
* idac_lsb_pct (the mean step, as % of the mid-scale current), idac_min_step_lsb and
* idac_max_step_lsb (the smallest and largest of the 255 steps, in mean steps: the code is
* monotonic when the smallest is above 0), idac_min_step_code (the code the smallest step
* leads to), idac_points (the sweep's points: 256, or the sweep stopped short).
.option reltol=1e-5 abstol=1e-15 itl1=400 noopiter
Vdd vdd 0 {vdd}
Iref vdd iref 20u
Rref vdd iref 1e6
Xbias iref ib_ctle ib_lim ib_dac vdd 0 bias_gen
NDc ib_ctle ib_ctle 0 0 nmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}
NDl ib_lim ib_lim 0 0 nmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}
Vcode vcode 0 0
Bc0 cs0 0 V = {vdd}*(floor((v(vcode)+0.5)/1) - 2*floor((v(vcode)+0.5)/2))
Bc1 cs1 0 V = {vdd}*(floor((v(vcode)+0.5)/2) - 2*floor((v(vcode)+0.5)/4))
Bc2 cs2 0 V = {vdd}*(floor((v(vcode)+0.5)/4) - 2*floor((v(vcode)+0.5)/8))
Bc3 cs3 0 V = {vdd}*(floor((v(vcode)+0.5)/8) - 2*floor((v(vcode)+0.5)/16))
Bc4 cs4 0 V = {vdd}*(floor((v(vcode)+0.5)/16) - 2*floor((v(vcode)+0.5)/32))
Bc5 cs5 0 V = {vdd}*(floor((v(vcode)+0.5)/32) - 2*floor((v(vcode)+0.5)/64))
Bc6 cs6 0 V = {vdd}*(floor((v(vcode)+0.5)/64) - 2*floor((v(vcode)+0.5)/128))
Bc7 cs7 0 V = {vdd}*(floor((v(vcode)+0.5)/128) - 2*floor((v(vcode)+0.5)/256))
Rc0 cs0 code0 1000
Rc1 cs1 code1 1000
Rc2 cs2 code2 1000
Rc3 cs3 code3 1000
Rc4 cs4 code4 1000
Rc5 cs5 code5 1000
Rc6 cs6 code6 1000
Rc7 cs7 code7 1000
Xdac ib_dac code0 code1 code2 code3 code4 code5 code6 code7 vbn vbp vdd 0 idac
Vt tl 0 0.22
Vm tl2 tl 0
NTL tl2 vbn 0 0 nmos_lvt nfin=16 l=20n asej={16*a_fin} adej={16*a_fin} psej={16*p_fin} pdej={16*p_fin}
.control
dc vcode 0 255 1
let itail = -i(vm)
let idac_points = length(itail)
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
print idac_points idac_tail_code0_ua idac_tail_code255_ua idac_lsb_pct idac_min_step_lsb idac_max_step_lsb idac_min_step_code
echo skacq_run_complete
.endc
.end
