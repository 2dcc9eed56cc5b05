idac_settle: how long the ring's tail current takes to settle after a code step, the code driven through real edges
* What: the bench reference (20 uA, 1 Mohm across the source) into bias_gen, ib_dac into idac, as
* idac_dnl has them; vbn drives the ring's four 16-fin tails (ring_stage's NT1, drains held at 0.22
* V, the tail node's level in the ring; the current of one, NTL1, is the figure) and vbp the ring's
* eight biased load halves (ring_stage's NPB, 3 fins of pmos_slvt, drains held at vdd - 0.2 V, the
* middle of a stage's swing), so that both bias nets carry the ring's gates. Each code bit comes
* from a bench source with 20 ps edges through 1 kohm, as the lane's control inputs do. The code
* changes once every 10 ns: 127, then 128 at 2 ns, 127 at 12 ns, 0 at 22 ns, 255 at 32 ns, 0 at 42
* ns, to the end at 52 ns.
* Settling: each step's final current is the mean over the last 1 ns before the next step; an LSB
* is (I(255) - I(0)) / 255 from those means; the settling time is the last time after the step at
* which the current lies more than one LSB from its final value (0 when it never leaves the band).
* Prints: idac_settle_127_128_ns, idac_settle_128_127_ns, idac_settle_127_0_ns,
* idac_settle_0_255_ns, idac_settle_255_0_ns; idac_settle_lsb_ua; idac_settle_i127_ua,
* idac_settle_i128_ua, idac_settle_i0_ua, idac_settle_i255_ua (the final currents).
.option reltol=1e-4
Vdd vdd 0 {vdd}
Iref vdd iref 20u
Rref vdd iref 1e6
Xbias iref ib_ctle ib_lim ib_dac vdd 0 bias_gen
NDc ib_ctle ib_ctle 0 0 nmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}
NDl ib_lim ib_lim 0 0 nmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}
* code bits: 127 -> 128 (2 ns) -> 127 (12 ns) -> 0 (22 ns) -> 255 (32 ns) -> 0 (42 ns); code0..code6
* are 1 in 127, code7 in 128; 20 ps edges, 1 kohm from each source
Vc0 c0s 0 pwl(0 {vdd} 2n {vdd} 2.02n 0 12n 0 12.02n {vdd} 22n {vdd} 22.02n 0 32n 0 32.02n {vdd} 42n {vdd} 42.02n 0)
Vc1 c1s 0 pwl(0 {vdd} 2n {vdd} 2.02n 0 12n 0 12.02n {vdd} 22n {vdd} 22.02n 0 32n 0 32.02n {vdd} 42n {vdd} 42.02n 0)
Vc2 c2s 0 pwl(0 {vdd} 2n {vdd} 2.02n 0 12n 0 12.02n {vdd} 22n {vdd} 22.02n 0 32n 0 32.02n {vdd} 42n {vdd} 42.02n 0)
Vc3 c3s 0 pwl(0 {vdd} 2n {vdd} 2.02n 0 12n 0 12.02n {vdd} 22n {vdd} 22.02n 0 32n 0 32.02n {vdd} 42n {vdd} 42.02n 0)
Vc4 c4s 0 pwl(0 {vdd} 2n {vdd} 2.02n 0 12n 0 12.02n {vdd} 22n {vdd} 22.02n 0 32n 0 32.02n {vdd} 42n {vdd} 42.02n 0)
Vc5 c5s 0 pwl(0 {vdd} 2n {vdd} 2.02n 0 12n 0 12.02n {vdd} 22n {vdd} 22.02n 0 32n 0 32.02n {vdd} 42n {vdd} 42.02n 0)
Vc6 c6s 0 pwl(0 {vdd} 2n {vdd} 2.02n 0 12n 0 12.02n {vdd} 22n {vdd} 22.02n 0 32n 0 32.02n {vdd} 42n {vdd} 42.02n 0)
Vc7 c7s 0 pwl(0 0 2n 0 2.02n {vdd} 12n {vdd} 12.02n 0 32n 0 32.02n {vdd} 42n {vdd} 42.02n 0)
Rc0 c0s code0 1k
Rc1 c1s code1 1k
Rc2 c2s code2 1k
Rc3 c3s code3 1k
Rc4 c4s code4 1k
Rc5 c5s code5 1k
Rc6 c6s code6 1k
Rc7 c7s code7 1k
Xdac ib_dac code0 code1 code2 code3 code4 code5 code6 code7 vbn vbp vdd 0 idac
* the ring's four tails (one measured) and eight biased load halves
Vt tl 0 0.22
Vm tl1 tl 0
NTL1 tl1 vbn 0 0 nmos_lvt nfin=16 l=20n asej={16*a_fin} adej={16*a_fin} psej={16*p_fin} pdej={16*p_fin}
NTL2 tl vbn 0 0 nmos_lvt nfin=16 l=20n asej={16*a_fin} adej={16*a_fin} psej={16*p_fin} pdej={16*p_fin}
NTL3 tl vbn 0 0 nmos_lvt nfin=16 l=20n asej={16*a_fin} adej={16*a_fin} psej={16*p_fin} pdej={16*p_fin}
NTL4 tl vbn 0 0 nmos_lvt nfin=16 l=20n asej={16*a_fin} adej={16*a_fin} psej={16*p_fin} pdej={16*p_fin}
Vo ol 0 {vdd-0.2}
NPB1 ol vbp vdd vdd pmos_slvt nfin=24 l=20n asej={24*a_fin} adej={24*a_fin} psej={24*p_fin} pdej={24*p_fin}
.control
tran 1p 52n 0 5p
let itl = -i(vm)
meas tran i127 avg itl from=1n to=2n
meas tran i128 avg itl from=11n to=12n
meas tran i127b avg itl from=21n to=22n
meas tran i0 avg itl from=31n to=32n
meas tran i255 avg itl from=41n to=42n
meas tran i0b avg itl from=51n to=52n
let lsb = (i255 - i0)/255
* the last sample after each step where the current lies more than an LSB from its final value
let w1 = (time gt 2n) * (time lt 12n) * (abs(itl - i128) gt lsb)
let w2 = (time gt 12n) * (time lt 22n) * (abs(itl - i127b) gt lsb)
let w3 = (time gt 22n) * (time lt 32n) * (abs(itl - i0) gt lsb)
let w4 = (time gt 32n) * (time lt 42n) * (abs(itl - i255) gt lsb)
let w5 = (time gt 42n) * (time lt 52n) * (abs(itl - i0b) gt lsb)
let idac_settle_127_128_ns = (vecmax(time*w1) gt 0) * (vecmax(time*w1) - 2n)*1e9
let idac_settle_128_127_ns = (vecmax(time*w2) gt 0) * (vecmax(time*w2) - 12n)*1e9
let idac_settle_127_0_ns = (vecmax(time*w3) gt 0) * (vecmax(time*w3) - 22n)*1e9
let idac_settle_0_255_ns = (vecmax(time*w4) gt 0) * (vecmax(time*w4) - 32n)*1e9
let idac_settle_255_0_ns = (vecmax(time*w5) gt 0) * (vecmax(time*w5) - 42n)*1e9
let idac_settle_lsb_ua = lsb*1e6
let idac_settle_i127_ua = i127*1e6
let idac_settle_i128_ua = i128*1e6
let idac_settle_i0_ua = i0*1e6
let idac_settle_i255_ua = i255*1e6
echo "idac_settle_127_128_ns = $&idac_settle_127_128_ns"
echo "idac_settle_128_127_ns = $&idac_settle_128_127_ns"
echo "idac_settle_127_0_ns = $&idac_settle_127_0_ns"
echo "idac_settle_0_255_ns = $&idac_settle_0_255_ns"
echo "idac_settle_255_0_ns = $&idac_settle_255_0_ns"
echo "idac_settle_lsb_ua = $&idac_settle_lsb_ua"
echo "idac_settle_i127_ua = $&idac_settle_i127_ua"
echo "idac_settle_i128_ua = $&idac_settle_i128_ua"
echo "idac_settle_i0_ua = $&idac_settle_i0_ua"
echo "idac_settle_i255_ua = $&idac_settle_i255_ua"
echo skacq_run_complete
.endc
.end
