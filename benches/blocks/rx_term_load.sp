rx_term_load: the DC current that rx_term's common-mode node feeds, the ctle pair's gate current
* What: the bench reference (20 uA pushed into iref from vdd, 1 Mohm across the source) into
* bias_gen; rx_term with its pads open (the link is AC-coupled), and the ctle's inputs on the pads
* through zero-volt sources that measure each input's gate current; the ctle's outputs open (their
* load does not reach its gates at DC), the limiter's mirror into a bench diode, ib_dac sunk by idac itself (code 0).
* Prints (op): ig_p_a, ig_n_a (A into the ctle's inp and inn: the 72-fin pair's gate leakage),
* ig_fin_a (A a fin), vcm_v.
Vdd vdd 0 {vdd}
Iref vdd iref 20u
Rref vdd iref 1e6
Xbias iref ibc ibl ibd vdd 0 bias_gen
Xdac ibd 0 0 0 0 0 0 0 0 dvbn dvbp vdd 0 idac
NDL ibl ibl 0 0 nmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}
Xterm padp padn vcm vdd 0 rx_term
Vgp padp gp 0
Vgn padn gn 0
Xctle gp gn outp outn ibc vdd 0 ctle
.control
op
let ig_p_a = i(vgp)
let ig_n_a = i(vgn)
let ig_fin_a = i(vgp)/72
let vcm_v = v(vcm)
echo "ig_p_a = $&ig_p_a"
echo "ig_n_a = $&ig_n_a"
echo "ig_fin_a = $&ig_fin_a"
echo "vcm_v = $&vcm_v"
echo skacq_run_complete
.endc
.end
