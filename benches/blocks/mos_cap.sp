mos_cap: capacitance a fin of the ring stage's MOS capacitors, on and off, nmos_lvt and nmos_slvt
* What: ring_stage's capacitors are NMOS devices whose gate is the stage's output; a switched one is
* on with its channel (drain and source) at vss and off with its channel tied to vdd. Here one 10-fin
* device of each flavour in each state, its gate at a DC level vg (0.3, 0.5 and 0.7 V: the stage's
* output swings between about 0.3 V and vdd) with a 1 V AC source on it, its channel at 0 V (on) or
* at vdd (off), bulk at 0 V. C = -Im(I) / (2 pi f) at 4 GHz, divided by the 10 fins. A 1 fF
* capacitor read the same way is the measure's own check (c_check_ff, 1 fF; tests/test_mos_cap.py).
* Prints (fF a fin): c_on_lvt_V, c_off_lvt_V, c_on_slvt_V, c_off_slvt_V for V = 0p3, 0p5, 0p7
* (the gate level in volts), and c_check_ff. python3 -m skacq.bench benches/blocks/mos_cap.sp --corner C
.param vg=0.5
Vgl gl 0 dc {vg} ac 1
Vgl2 gl2 0 dc {vg} ac 1
Vgs gs 0 dc {vg} ac 1
Vgs2 gs2 0 dc {vg} ac 1
Vhi hi 0 {vdd}
Vck ck 0 dc 0 ac 1
N1 0 gl 0 0 nmos_lvt nfin=10 l=20n asej={10*a_fin} adej={10*a_fin} psej={10*p_fin} pdej={10*p_fin}     $ nmos_lvt on: channel at vss
N2 hi gl2 hi 0 nmos_lvt nfin=10 l=20n asej={10*a_fin} adej={10*a_fin} psej={10*p_fin} pdej={10*p_fin}   $ nmos_lvt off: channel at vdd
N3 0 gs 0 0 nmos_slvt nfin=10 l=20n asej={10*a_fin} adej={10*a_fin} psej={10*p_fin} pdej={10*p_fin}    $ nmos_slvt on
N4 hi gs2 hi 0 nmos_slvt nfin=10 l=20n asej={10*a_fin} adej={10*a_fin} psej={10*p_fin} pdej={10*p_fin}  $ nmos_slvt off
Cck ck 0 1f                                                                                             $ the measure's check: 1 fF
.control
alterparam vg=0.3
reset
ac lin 1 4e9 4e9
let w = 2*pi*4e9
let c_on_lvt_0p3 = -1e15*imag(i(vgl))/w/10
echo "c_on_lvt_0p3 = $&c_on_lvt_0p3"
let c_off_lvt_0p3 = -1e15*imag(i(vgl2))/w/10
echo "c_off_lvt_0p3 = $&c_off_lvt_0p3"
let c_on_slvt_0p3 = -1e15*imag(i(vgs))/w/10
echo "c_on_slvt_0p3 = $&c_on_slvt_0p3"
let c_off_slvt_0p3 = -1e15*imag(i(vgs2))/w/10
echo "c_off_slvt_0p3 = $&c_off_slvt_0p3"
alterparam vg=0.5
reset
ac lin 1 4e9 4e9
let w = 2*pi*4e9
let c_on_lvt_0p5 = -1e15*imag(i(vgl))/w/10
echo "c_on_lvt_0p5 = $&c_on_lvt_0p5"
let c_off_lvt_0p5 = -1e15*imag(i(vgl2))/w/10
echo "c_off_lvt_0p5 = $&c_off_lvt_0p5"
let c_on_slvt_0p5 = -1e15*imag(i(vgs))/w/10
echo "c_on_slvt_0p5 = $&c_on_slvt_0p5"
let c_off_slvt_0p5 = -1e15*imag(i(vgs2))/w/10
echo "c_off_slvt_0p5 = $&c_off_slvt_0p5"
alterparam vg=0.7
reset
ac lin 1 4e9 4e9
let w = 2*pi*4e9
let c_on_lvt_0p7 = -1e15*imag(i(vgl))/w/10
echo "c_on_lvt_0p7 = $&c_on_lvt_0p7"
let c_off_lvt_0p7 = -1e15*imag(i(vgl2))/w/10
echo "c_off_lvt_0p7 = $&c_off_lvt_0p7"
let c_on_slvt_0p7 = -1e15*imag(i(vgs))/w/10
echo "c_on_slvt_0p7 = $&c_on_slvt_0p7"
let c_off_slvt_0p7 = -1e15*imag(i(vgs2))/w/10
echo "c_off_slvt_0p7 = $&c_off_slvt_0p7"
let c_check_ff = -1e15*imag(i(vck))/w
echo "c_check_ff = $&c_check_ff"
echo skacq_run_complete
.endc
.end
