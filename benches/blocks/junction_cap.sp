junction_cap: the junction rule of spice/junction.spice, checked on one device of each flavour
* What: an 8-fin nmos_lvt and an 8-fin pmos_lvt drawn by the rule (asej = adej = 8 a_fin, psej =
* pdej = 8 p_fin), each beside a control of the same size whose junction areas and perimeters are
* given as zero (asej = adej = psej = pdej = 0: the kit's card then gives no junction). Every
* terminal but the one measured is at 0 V, the device off (gate at its source), so the measured
* terminal's junction sits at zero bias. A 1 V AC source on the drain (then on the source) reads
* C = -Im(I) / (2 pi f) at 1 GHz; the rule's device less its control is the junction alone.
* Prints (fF): cd_n_ff, cs_n_ff, cd_p_ff (the rule's device less its control, drain, source and
* the pmos drain), and c_rule_ff = 8 (CJS a_fin + CJSWS p_fin) with the card's defaults CJS =
* 5e-4 F/m2 and CJSWS = 5e-10 F/m (tests/test_junction.py holds each within 1 % of it).
Vdn dn 0 dc 0 ac 1
Vdn0 dn0 0 dc 0 ac 1
Vsn sn 0 dc 0 ac 1
Vsn0 sn0 0 dc 0 ac 1
Vdp dp 0 dc 0 ac 1
Vdp0 dp0 0 dc 0 ac 1
Vq q 0 0
Vrule rule 0 {1e15*8*(5e-4*a_fin + 5e-10*p_fin)}   $ the rule's figure in fF, as a level that op reads
N1 dn 0 0 0 nmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}    $ the rule: drain measured
N0 dn0 0 0 0 nmos_lvt nfin=8 l=20n asej=0 adej=0 psej=0 pdej=0                                     $ its control: no junction
N2 q 0 sn 0 nmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}     $ the rule: source measured
N3 q 0 sn0 0 nmos_lvt nfin=8 l=20n asej=0 adej=0 psej=0 pdej=0                                     $ its control
N4 dp 0 0 0 pmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}    $ the rule, pmos: drain measured
N5 dp0 0 0 0 pmos_lvt nfin=8 l=20n asej=0 adej=0 psej=0 pdej=0                                     $ its control
* the rule's figure, read at the operating point
.control
op
let c_rule_ff = v(rule)
ac lin 1 1e9 1e9
let w = 2*pi*1e9
let cd_n_ff = 1e15*(imag(i(vdn0)) - imag(i(vdn)))/w
let cs_n_ff = 1e15*(imag(i(vsn0)) - imag(i(vsn)))/w
let cd_p_ff = 1e15*(imag(i(vdp0)) - imag(i(vdp)))/w
echo "cd_n_ff = $&cd_n_ff"
echo "cs_n_ff = $&cs_n_ff"
echo "cd_p_ff = $&cd_p_ff"
echo "c_rule_ff = $&op1.c_rule_ff"
echo skacq_run_complete
.endc
.end
