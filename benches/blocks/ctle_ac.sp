ctle_ac: CTLE small-signal transfer and operating point, with its real load
* What: the differential gain v(outp,outn)/v(padp,padn) of the CTLE from the pads, driven
* through the transmitter's 50 ohm + 100 nF per leg onto rx_term with 150 fF of pad at each pad,
* and loaded by four samplers (dummy nmos_lvt gates of 32 fins a side, channel on: the samplers'
* input pairs, plus 4 x cwire a side) and by din_buf (2 fF on din and dinb). Bias from bias_gen
* with the project's one bench reference (skacq.ring.reference_source: 20 uA pushed into iref from
* vdd, 1 Mohm across the source); ib_dac sunk by idac itself
* (code 0; its vbn and vbp load only its own stack and replica).
* Prints (operating point): ctle_out_cm_v, ctle_in_cm_v, ctle_current_ma (from vdd into the
* CTLE's loads), bias_gen_ctle_ua; (AC, 40 points a decade) ctle_dc_gain_db (at 1 MHz),
* ctle_gain_1ghz_db, ctle_gain_2ghz_db (4 Gb/s's Nyquist), ctle_gain_4ghz_db, ctle_peak_db (the maximum from 0.1 to 40 GHz),
* ctle_peak_ghz (geometric middle of the two crossings 0.1 dB under the maximum, f_lo f_hi),
* ctle_peaking_db (maximum minus DC), ctle_boost_4ghz_db (gain at 4 GHz minus DC: the datasheet's
* block table), ctle_boost_2ghz_db (gain at 2 GHz minus DC: the continuous-rate mode's lowest
* rate, against the channel's loss there), ctle_bw_3db_ghz (where the gain falls 3 dB under its maximum, above the peak),
* pad_4ghz_db (pads from the 1 V EMF: -6 dB is the matched half).
Vdd vdd 0 {vdd}
Iref vdd iref 2e-05
Rref vdd iref 1e+06
Xbias iref ibc ibl ibd vdd 0 bias_gen
Vmc ibc ibc2 0
Xdac ibd 0 0 0 0 0 0 0 0 dvbn dvbp vdd 0 idac
* transmitter: 50 ohm + 100 nF per leg, differential AC of 1 V EMF (0.5 V a leg)
Vtp tp 0 dc 0 ac 0.5
Vtn tn 0 dc 0 ac 0.5 180
Rtp tp tp1 50
Rtn tn tn1 50
Ctp tp1 padp 100n
Ctn tn1 padn 100n
Cpp padp 0 150f
Cpn padn 0 150f
Xterm padp padn vcm vdd 0 rx_term
Vmd vdd vddc 0
Xctle padp padn outp outn ibc2 vddc 0 ctle
* four samplers' input pairs: 32 fins a side each (spice/sampler.sp N1, N2), gate on the CTLE output
NSP1 0 outp 0 0 nmos_lvt nfin=32 l=20n asej={32*a_fin} adej={32*a_fin} psej={32*p_fin} pdej={32*p_fin}
NSP2 0 outp 0 0 nmos_lvt nfin=32 l=20n asej={32*a_fin} adej={32*a_fin} psej={32*p_fin} pdej={32*p_fin}
NSP3 0 outp 0 0 nmos_lvt nfin=32 l=20n asej={32*a_fin} adej={32*a_fin} psej={32*p_fin} pdej={32*p_fin}
NSP4 0 outp 0 0 nmos_lvt nfin=32 l=20n asej={32*a_fin} adej={32*a_fin} psej={32*p_fin} pdej={32*p_fin}
NSN1 0 outn 0 0 nmos_lvt nfin=32 l=20n asej={32*a_fin} adej={32*a_fin} psej={32*p_fin} pdej={32*p_fin}
NSN2 0 outn 0 0 nmos_lvt nfin=32 l=20n asej={32*a_fin} adej={32*a_fin} psej={32*p_fin} pdej={32*p_fin}
NSN3 0 outn 0 0 nmos_lvt nfin=32 l=20n asej={32*a_fin} adej={32*a_fin} psej={32*p_fin} pdej={32*p_fin}
NSN4 0 outn 0 0 nmos_lvt nfin=32 l=20n asej={32*a_fin} adej={32*a_fin} psej={32*p_fin} pdej={32*p_fin}
Cwl_p outp 0 {4*cwire*cap_scale}
Cwl_n outn 0 {4*cwire*cap_scale}
Xdin outp outn ibl din dinb vdd 0 din_buf
Cdl1 din 0 2f
Cdl2 dinb 0 2f
.control
op
let ocm = (v(outp)+v(outn))/2
let icm = (v(padp)+v(padn))/2
let ictle = i(vmd)*1000
let ibc = i(vmc)*1e6
print v(vcm) v(xctle.sa) v(ibc2) v(iref) v(xbias.pg) v(ibl) v(ibd)
echo "ctle_out_cm_v = $&ocm"
echo "ctle_in_cm_v = $&icm"
echo "ctle_current_ma = $&ictle"
echo "bias_gen_ctle_ua = $&ibc"
ac dec 40 1e6 50e9
let h = (v(outp)-v(outn))/(v(padp)-v(padn))
let hdb = db(h)
meas ac ctle_dc_gain_db find hdb at=1e6
meas ac ctle_peak_gain_db max hdb from=1e8 to=40e9
meas ac ctle_gain_4ghz_db find hdb at=4e9
meas ac ctle_gain_1ghz_db find hdb at=1e9
meas ac ctle_gain_2ghz_db find hdb at=2e9
* the peak's frequency: midway (geometric) between the two crossings 0.1 dB below the peak
let kmax = ctle_peak_gain_db - 0.1
meas ac f_lo when hdb=kmax rise=1
meas ac f_hi when hdb=kmax fall=last
let peakghz = sqrt(f_lo*f_hi)/1e9
let peaking = ctle_peak_gain_db - ctle_dc_gain_db
let boost4 = ctle_gain_4ghz_db - ctle_dc_gain_db
echo "ctle_boost_4ghz_db = $&boost4"
let boost2 = ctle_gain_2ghz_db - ctle_dc_gain_db
echo "ctle_boost_2ghz_db = $&boost2"
let ctle_peak_db = ctle_peak_gain_db
echo "ctle_peak_db = $&ctle_peak_db"
echo "ctle_peak_ghz = $&peakghz"
echo "ctle_peaking_db = $&peaking"
* bandwidth: where the gain falls 3 dB under its maximum, above the peak (the last fall through it)
let k3 = ctle_peak_gain_db - 3
meas ac f_3db when hdb=k3 fall=last
let bw3 = f_3db/1e9
echo "ctle_bw_3db_ghz = $&bw3"
let ch = db((v(padp)-v(padn)))
meas ac pad_4ghz_db find ch at=4e9
set wr_singlescale
set wr_vecnames
wrdata ctle_ac.txt hdb
echo skacq_run_complete
.endc
.end
