bias_gen_op: bias_gen's output currents into the receiving blocks, and rx_term's common mode
* What: 20 uA pushed into iref from a source of 10 Mohm; ib_ctle into the CTLE, ib_lim into
* din_buf (their own diode-connected NMOS), ib_dac sunk from idac's reference diode (code 0, vbn
* and vbp unloaded). rx_term with its pads open (AC-coupled link).
* Prints (operating point): ib_ctle_ua, ib_lim_ua, ib_dac_ua, v_iref, v_ib_ctle, v_ib_lim,
* v_ib_dac (ib_dac_ua is the current that bias_gen sinks from idac, which idac's own supply carries),
* bias_gen_vdd_ua (bias_gen's own supply current), the headroom of the CTLE's and limiter's path
* (npd_vsd_v, npc_vsd_v and npl_vsd_v: each PMOS's source-drain voltage, its source the top of its
* degeneration resistor; nm1_vds_v: NM1's drain-source voltage, its drain the PMOS diode's gate pg),
* v_pg, rx_term_vcm_v, rx_term_vdd_ua,
* ctle_vdd_ma, din_buf_vdd_ua; then the compliance of ib_dac: ib_dac_at_0v25_ua and
* ib_dac_at_0v45_ua with the pin forced to 0.25 V and 0.45 V (the current sunk from the forcing source).
Vdd vdd 0 {vdd}
Iref 0 iref dc 20u
Rref 0 iref 1e7
Vmb vdd vddb 0
Xbias iref ibc ibl ibd vddb 0 bias_gen
Vmc ibc ibc2 0
Vml ibl ibl2 0
Vma ibd ibd2 0
Vmct vdd vddc 0
Xctle vcm vcm outp outn ibc2 vddc 0 ctle
Vmdl vdd vddl 0
Xdin outp outn ibl2 din dinb vddl 0 din_buf
Xdac ibd2 0 0 0 0 0 0 0 0 vbn vbp vdd 0 idac
Vmt vdd vddt 0
Xterm padp padn vcm vddt 0 rx_term
* a second copy for the compliance of ib_dac, its pin forced by Vfd
Iref2 0 iref2 dc 20u
Rref2 0 iref2 1e7
Xbias2 iref2 ibc_2 ibl_2 ibd_2 vdd 0 bias_gen
NDC2 ibc_2 ibc_2 0 0 nmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}
NDL2 ibl_2 ibl_2 0 0 nmos_lvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}
Vfd ibd_2 0 0.35
.control
op
let ib_ctle_ua = i(vmc)*1e6
let ib_lim_ua = i(vml)*1e6
let ib_dac_ua = -i(vma)*1e6
let bias_gen_vdd_ua = i(vmb)*1e6
let rx_term_vdd_ua = i(vmt)*1e6
let ctle_vdd_ma = i(vmct)*1e3
let din_buf_vdd_ua = i(vmdl)*1e6
let v_iref = v(iref)
let v_ib_ctle = v(ibc)
let v_ib_lim = v(ibl)
let v_ib_dac = v(ibd)
let v_pg = v(xbias.pg)
let npd_vsd_v = v(xbias.spd) - v(xbias.pg)
let npc_vsd_v = v(xbias.spc) - v(ibc)
let npl_vsd_v = v(xbias.spl) - v(ibl)
let nm1_vds_v = v(xbias.pg) - v(xbias.sm)
let rx_term_vcm_v = v(vcm)
let ctle_out_cm_v = (v(outp)+v(outn))/2
echo "ib_ctle_ua = $&ib_ctle_ua"
echo "ib_lim_ua = $&ib_lim_ua"
echo "ib_dac_ua = $&ib_dac_ua"
echo "bias_gen_vdd_ua = $&bias_gen_vdd_ua"
echo "v_iref = $&v_iref"
echo "v_ib_ctle = $&v_ib_ctle"
echo "v_ib_lim = $&v_ib_lim"
echo "v_ib_dac = $&v_ib_dac"
echo "v_pg = $&v_pg"
echo "npd_vsd_v = $&npd_vsd_v"
echo "npc_vsd_v = $&npc_vsd_v"
echo "npl_vsd_v = $&npl_vsd_v"
echo "nm1_vds_v = $&nm1_vds_v"
echo "rx_term_vcm_v = $&rx_term_vcm_v"
echo "rx_term_vdd_ua = $&rx_term_vdd_ua"
echo "ctle_vdd_ma = $&ctle_vdd_ma"
echo "ctle_out_cm_v = $&ctle_out_cm_v"
echo "din_buf_vdd_ua = $&din_buf_vdd_ua"
dc Vfd 0.25 0.45 0.2
let idac = -i(vfd)*1e6
let ib_dac_at_0v25_ua = idac[0]
let ib_dac_at_0v45_ua = idac[1]
echo "ib_dac_at_0v25_ua = $&ib_dac_at_0v25_ua"
echo "ib_dac_at_0v45_ua = $&ib_dac_at_0v45_ua"
echo skacq_run_complete
.endc
.end
