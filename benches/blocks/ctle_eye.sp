ctle_eye: PRBS7 through the channel into rx_term and the CTLE with its real load
* What: 800 mVppd PRBS7 (seed 0x7F, x^7+x^6+1) from the bench transmitter, 50 ohm + 100 nF per
* leg (0.8 Vpp EMF per leg, 20 ps 20-80 % linear edges, both legs at the mid level until the first
* bit at 100 ps, so that the operating point leaves the 100 nF caps uncharged), through
* the channel into rx_term; the CTLE drives four samplers' input pairs (12 fins a side,
* channel on)
* and din_buf (its outputs loaded by 2 fF). Bias from bias_gen, 20 uA into iref (10 Mohm);
* ib_dac into a 4-fin diode (a DAC reference diode). The transmitter lines are
* skacq.tx.netlist(skacq.tx.bits(212), 100e-12), written out: a plain deck can't call Python.
* Runs 212 bits. Prints the CTLE's output common mode, the CTLE's and din_buf's mean supply
* currents, ctle_out_pp_mv (peak-to-peak of v(outp)-v(outn) after 6.5 ns: the samplers take 40 to
* 400 mVppd), vcm_pp_mv (peak-to-peak of rx_term's vcm after 2 ns). Writes
* ctle_eye.txt (time, vod = v(outp)-v(outn), vid = v(padp)-v(padn), v(din), v(dinb)) and measures
* the eye from it with
* skacq.eye.eye(t, vod, 125e-12, 6.5e-9, t[-1]) (threshold 0; the window opens after the channel's
* ~4.4 ns delay and 16 bits, and holds 160 bit centres): ctle_eye_height_mv, ctle_eye_width_ui,
* ctle_eye_centres. .tran max step 1 ps.
* the project's channel (benches/channel_line.sp), included relative to the run folder
* build/bench/DECK/CORNER/
.include ../../../../benches/channel_line.sp
Vdd vdd 0 {vdd}
Iref 0 iref dc 20u
Rref 0 iref 1e7
Xbias iref ibc ibl ibd vdd 0 bias_gen
NDAC ibd ibd 0 0 nmos_lvt nfin=4 l=20n
* bench transmitter (skacq/tx.py): 212 bits, UI 125 ps, first bit at 100 ps,
* EMF 0.8 Vpp a leg behind 50 ohm (800 mVppd into 100 ohm), 20-80 % edges 20 ps, AC-coupled through 100 nF
Vtx_p txp_emf 0 pwl(
+ 0.000000000e+00 0 8.333333333e-11 0 1.166666667e-10 -0.4 8.333333333e-10 -0.4 8.666666667e-10 0.4 9.583333333e-10 0.4
+ 9.916666667e-10 -0.4 1.583333333e-09 -0.4 1.616666667e-09 0.4 1.833333333e-09 0.4 1.866666667e-09 -0.4 2.333333333e-09 -0.4
+ 2.366666667e-09 0.4 2.458333333e-09 0.4 2.491666667e-09 -0.4 2.583333333e-09 -0.4 2.616666667e-09 0.4 2.708333333e-09 0.4
+ 2.741666667e-09 -0.4 3.083333333e-09 -0.4 3.116666667e-09 0.4 3.583333333e-09 0.4 3.616666667e-09 -0.4 3.833333333e-09 -0.4
+ 3.866666667e-09 0.4 3.958333333e-09 0.4 3.991666667e-09 -0.4 4.333333333e-09 -0.4 4.366666667e-09 0.4 4.458333333e-09 0.4
+ 4.491666667e-09 -0.4 4.583333333e-09 -0.4 4.616666667e-09 0.4 4.833333333e-09 0.4 4.866666667e-09 -0.4 5.083333333e-09 -0.4
+ 5.116666667e-09 0.4 5.458333333e-09 0.4 5.491666667e-09 -0.4 5.583333333e-09 -0.4 5.616666667e-09 0.4 5.708333333e-09 0.4
+ 5.741666667e-09 -0.4 5.833333333e-09 -0.4 5.866666667e-09 0.4 5.958333333e-09 0.4 5.991666667e-09 -0.4 6.208333333e-09 -0.4
+ 6.241666667e-09 0.4 6.833333333e-09 0.4 6.866666667e-09 -0.4 6.958333333e-09 -0.4 6.991666667e-09 0.4 7.083333333e-09 0.4
+ 7.116666667e-09 -0.4 7.583333333e-09 -0.4 7.616666667e-09 0.4 7.958333333e-09 0.4 7.991666667e-09 -0.4 8.333333333e-09 -0.4
+ 8.366666667e-09 0.4 8.458333333e-09 0.4 8.491666667e-09 -0.4 8.708333333e-09 -0.4 8.741666667e-09 0.4 8.833333333e-09 0.4
+ 8.866666667e-09 -0.4 9.083333333e-09 -0.4 9.116666667e-09 0.4 9.333333333e-09 0.4 9.366666667e-09 -0.4 9.458333333e-09 -0.4
+ 9.491666667e-09 0.4 9.708333333e-09 0.4 9.741666667e-09 -0.4 9.833333333e-09 -0.4 9.866666667e-09 0.4 9.958333333e-09 0.4
+ 9.991666667e-09 -0.4 1.008333333e-08 -0.4 1.011666667e-08 0.4 1.033333333e-08 0.4 1.036666667e-08 -0.4 1.045833333e-08 -0.4
+ 1.049166667e-08 0.4 1.095833333e-08 0.4 1.099166667e-08 -0.4 1.108333333e-08 -0.4 1.111666667e-08 0.4 1.133333333e-08 0.4
+ 1.136666667e-08 -0.4 1.170833333e-08 -0.4 1.174166667e-08 0.4 1.195833333e-08 0.4 1.199166667e-08 -0.4 1.208333333e-08 -0.4
+ 1.211666667e-08 0.4 1.220833333e-08 0.4 1.224166667e-08 -0.4 1.245833333e-08 -0.4 1.249166667e-08 0.4 1.258333333e-08 0.4
+ 1.261666667e-08 -0.4 1.270833333e-08 -0.4 1.274166667e-08 0.4 1.308333333e-08 0.4 1.311666667e-08 -0.4 1.320833333e-08 -0.4
+ 1.324166667e-08 0.4 1.358333333e-08 0.4 1.361666667e-08 -0.4 1.383333333e-08 -0.4 1.386666667e-08 0.4 1.408333333e-08 0.4
+ 1.411666667e-08 -0.4 1.433333333e-08 -0.4 1.436666667e-08 0.4 1.445833333e-08 0.4 1.449166667e-08 -0.4 1.458333333e-08 -0.4
+ 1.461666667e-08 0.4 1.470833333e-08 0.4 1.474166667e-08 -0.4 1.483333333e-08 -0.4 1.486666667e-08 0.4 1.495833333e-08 0.4
+ 1.499166667e-08 -0.4 1.508333333e-08 -0.4 1.511666667e-08 0.4 1.595833333e-08 0.4 1.599166667e-08 -0.4 1.670833333e-08 -0.4
+ 1.674166667e-08 0.4 1.683333333e-08 0.4 1.686666667e-08 -0.4 1.745833333e-08 -0.4 1.749166667e-08 0.4 1.770833333e-08 0.4
+ 1.774166667e-08 -0.4 1.820833333e-08 -0.4 1.824166667e-08 0.4 1.833333333e-08 0.4 1.836666667e-08 -0.4 1.845833333e-08 -0.4
+ 1.849166667e-08 0.4 1.858333333e-08 0.4 1.861666667e-08 -0.4 1.895833333e-08 -0.4 1.899166667e-08 0.4 1.945833333e-08 0.4
+ 1.949166667e-08 -0.4 1.970833333e-08 -0.4 1.974166667e-08 0.4 1.983333333e-08 0.4 1.986666667e-08 -0.4 2.020833333e-08 -0.4
+ 2.024166667e-08 0.4 2.033333333e-08 0.4 2.036666667e-08 -0.4 2.045833333e-08 -0.4 2.049166667e-08 0.4 2.070833333e-08 0.4
+ 2.074166667e-08 -0.4 2.095833333e-08 -0.4 2.099166667e-08 0.4 2.133333333e-08 0.4 2.136666667e-08 -0.4 2.145833333e-08 -0.4
+ 2.149166667e-08 0.4 2.158333333e-08 0.4 2.161666667e-08 -0.4 2.170833333e-08 -0.4 2.174166667e-08 0.4 2.183333333e-08 0.4
+ 2.186666667e-08 -0.4 2.208333333e-08 -0.4 2.211666667e-08 0.4 2.270833333e-08 0.4 2.274166667e-08 -0.4 2.283333333e-08 -0.4
+ 2.286666667e-08 0.4 2.295833333e-08 0.4 2.299166667e-08 -0.4 2.345833333e-08 -0.4 2.349166667e-08 0.4 2.383333333e-08 0.4
+ 2.386666667e-08 -0.4 2.420833333e-08 -0.4 2.424166667e-08 0.4 2.433333333e-08 0.4 2.436666667e-08 -0.4 2.458333333e-08 -0.4
+ 2.461666667e-08 0.4 2.470833333e-08 0.4 2.474166667e-08 -0.4 2.495833333e-08 -0.4 2.499166667e-08 0.4 2.520833333e-08 0.4
+ 2.524166667e-08 -0.4 2.533333333e-08 -0.4 2.536666667e-08 0.4 2.558333333e-08 0.4 2.561666667e-08 -0.4 2.570833333e-08 -0.4
+ 2.574166667e-08 0.4 2.583333333e-08 0.4 2.586666667e-08 -0.4 2.595833333e-08 -0.4 2.599166667e-08 0.4 2.620833333e-08 0.4
+ 2.624166667e-08 -0.4 2.633333333e-08 -0.4 2.636666667e-08 0.4
+ )
Vtx_n txn_emf 0 pwl(
+ 0.000000000e+00 0 8.333333333e-11 0 1.166666667e-10 0.4 8.333333333e-10 0.4 8.666666667e-10 -0.4 9.583333333e-10 -0.4
+ 9.916666667e-10 0.4 1.583333333e-09 0.4 1.616666667e-09 -0.4 1.833333333e-09 -0.4 1.866666667e-09 0.4 2.333333333e-09 0.4
+ 2.366666667e-09 -0.4 2.458333333e-09 -0.4 2.491666667e-09 0.4 2.583333333e-09 0.4 2.616666667e-09 -0.4 2.708333333e-09 -0.4
+ 2.741666667e-09 0.4 3.083333333e-09 0.4 3.116666667e-09 -0.4 3.583333333e-09 -0.4 3.616666667e-09 0.4 3.833333333e-09 0.4
+ 3.866666667e-09 -0.4 3.958333333e-09 -0.4 3.991666667e-09 0.4 4.333333333e-09 0.4 4.366666667e-09 -0.4 4.458333333e-09 -0.4
+ 4.491666667e-09 0.4 4.583333333e-09 0.4 4.616666667e-09 -0.4 4.833333333e-09 -0.4 4.866666667e-09 0.4 5.083333333e-09 0.4
+ 5.116666667e-09 -0.4 5.458333333e-09 -0.4 5.491666667e-09 0.4 5.583333333e-09 0.4 5.616666667e-09 -0.4 5.708333333e-09 -0.4
+ 5.741666667e-09 0.4 5.833333333e-09 0.4 5.866666667e-09 -0.4 5.958333333e-09 -0.4 5.991666667e-09 0.4 6.208333333e-09 0.4
+ 6.241666667e-09 -0.4 6.833333333e-09 -0.4 6.866666667e-09 0.4 6.958333333e-09 0.4 6.991666667e-09 -0.4 7.083333333e-09 -0.4
+ 7.116666667e-09 0.4 7.583333333e-09 0.4 7.616666667e-09 -0.4 7.958333333e-09 -0.4 7.991666667e-09 0.4 8.333333333e-09 0.4
+ 8.366666667e-09 -0.4 8.458333333e-09 -0.4 8.491666667e-09 0.4 8.708333333e-09 0.4 8.741666667e-09 -0.4 8.833333333e-09 -0.4
+ 8.866666667e-09 0.4 9.083333333e-09 0.4 9.116666667e-09 -0.4 9.333333333e-09 -0.4 9.366666667e-09 0.4 9.458333333e-09 0.4
+ 9.491666667e-09 -0.4 9.708333333e-09 -0.4 9.741666667e-09 0.4 9.833333333e-09 0.4 9.866666667e-09 -0.4 9.958333333e-09 -0.4
+ 9.991666667e-09 0.4 1.008333333e-08 0.4 1.011666667e-08 -0.4 1.033333333e-08 -0.4 1.036666667e-08 0.4 1.045833333e-08 0.4
+ 1.049166667e-08 -0.4 1.095833333e-08 -0.4 1.099166667e-08 0.4 1.108333333e-08 0.4 1.111666667e-08 -0.4 1.133333333e-08 -0.4
+ 1.136666667e-08 0.4 1.170833333e-08 0.4 1.174166667e-08 -0.4 1.195833333e-08 -0.4 1.199166667e-08 0.4 1.208333333e-08 0.4
+ 1.211666667e-08 -0.4 1.220833333e-08 -0.4 1.224166667e-08 0.4 1.245833333e-08 0.4 1.249166667e-08 -0.4 1.258333333e-08 -0.4
+ 1.261666667e-08 0.4 1.270833333e-08 0.4 1.274166667e-08 -0.4 1.308333333e-08 -0.4 1.311666667e-08 0.4 1.320833333e-08 0.4
+ 1.324166667e-08 -0.4 1.358333333e-08 -0.4 1.361666667e-08 0.4 1.383333333e-08 0.4 1.386666667e-08 -0.4 1.408333333e-08 -0.4
+ 1.411666667e-08 0.4 1.433333333e-08 0.4 1.436666667e-08 -0.4 1.445833333e-08 -0.4 1.449166667e-08 0.4 1.458333333e-08 0.4
+ 1.461666667e-08 -0.4 1.470833333e-08 -0.4 1.474166667e-08 0.4 1.483333333e-08 0.4 1.486666667e-08 -0.4 1.495833333e-08 -0.4
+ 1.499166667e-08 0.4 1.508333333e-08 0.4 1.511666667e-08 -0.4 1.595833333e-08 -0.4 1.599166667e-08 0.4 1.670833333e-08 0.4
+ 1.674166667e-08 -0.4 1.683333333e-08 -0.4 1.686666667e-08 0.4 1.745833333e-08 0.4 1.749166667e-08 -0.4 1.770833333e-08 -0.4
+ 1.774166667e-08 0.4 1.820833333e-08 0.4 1.824166667e-08 -0.4 1.833333333e-08 -0.4 1.836666667e-08 0.4 1.845833333e-08 0.4
+ 1.849166667e-08 -0.4 1.858333333e-08 -0.4 1.861666667e-08 0.4 1.895833333e-08 0.4 1.899166667e-08 -0.4 1.945833333e-08 -0.4
+ 1.949166667e-08 0.4 1.970833333e-08 0.4 1.974166667e-08 -0.4 1.983333333e-08 -0.4 1.986666667e-08 0.4 2.020833333e-08 0.4
+ 2.024166667e-08 -0.4 2.033333333e-08 -0.4 2.036666667e-08 0.4 2.045833333e-08 0.4 2.049166667e-08 -0.4 2.070833333e-08 -0.4
+ 2.074166667e-08 0.4 2.095833333e-08 0.4 2.099166667e-08 -0.4 2.133333333e-08 -0.4 2.136666667e-08 0.4 2.145833333e-08 0.4
+ 2.149166667e-08 -0.4 2.158333333e-08 -0.4 2.161666667e-08 0.4 2.170833333e-08 0.4 2.174166667e-08 -0.4 2.183333333e-08 -0.4
+ 2.186666667e-08 0.4 2.208333333e-08 0.4 2.211666667e-08 -0.4 2.270833333e-08 -0.4 2.274166667e-08 0.4 2.283333333e-08 0.4
+ 2.286666667e-08 -0.4 2.295833333e-08 -0.4 2.299166667e-08 0.4 2.345833333e-08 0.4 2.349166667e-08 -0.4 2.383333333e-08 -0.4
+ 2.386666667e-08 0.4 2.420833333e-08 0.4 2.424166667e-08 -0.4 2.433333333e-08 -0.4 2.436666667e-08 0.4 2.458333333e-08 0.4
+ 2.461666667e-08 -0.4 2.470833333e-08 -0.4 2.474166667e-08 0.4 2.495833333e-08 0.4 2.499166667e-08 -0.4 2.520833333e-08 -0.4
+ 2.524166667e-08 0.4 2.533333333e-08 0.4 2.536666667e-08 -0.4 2.558333333e-08 -0.4 2.561666667e-08 0.4 2.570833333e-08 0.4
+ 2.574166667e-08 -0.4 2.583333333e-08 -0.4 2.586666667e-08 0.4 2.595833333e-08 0.4 2.599166667e-08 -0.4 2.620833333e-08 -0.4
+ 2.624166667e-08 0.4 2.633333333e-08 0.4 2.636666667e-08 -0.4
+ )
Rtx_p txp_emf txp 50
Rtx_n txn_emf txn 50
Ctx_p txp tp 1e-07
Ctx_n txn tn 1e-07
Xch tp tn padp padn host_channel
Xterm padp padn vcm vdd 0 rx_term
Vmd vdd vddc 0
Xctle padp padn outp outn ibc vddc 0 ctle
* four samplers' input pairs: 12 fins a side each, gate on the CTLE output, channel on
NSP1 0 outp 0 0 nmos_lvt nfin=12 l=20n
NSP2 0 outp 0 0 nmos_lvt nfin=12 l=20n
NSP3 0 outp 0 0 nmos_lvt nfin=12 l=20n
NSP4 0 outp 0 0 nmos_lvt nfin=12 l=20n
NSN1 0 outn 0 0 nmos_lvt nfin=12 l=20n
NSN2 0 outn 0 0 nmos_lvt nfin=12 l=20n
NSN3 0 outn 0 0 nmos_lvt nfin=12 l=20n
NSN4 0 outn 0 0 nmos_lvt nfin=12 l=20n
Cwl_p outp 0 {4*cwire*cap_scale}
Cwl_n outn 0 {4*cwire*cap_scale}
Vml vdd vddl 0
Xdin outp outn ibl din dinb vddl 0 din_buf
Cdl1 din 0 2f
Cdl2 dinb 0 2f
.control
tran 1p 26.5000n 0 1p
let vod = v(outp)-v(outn)
let vid = v(padp)-v(padn)
let ocm = mean((v(outp)+v(outn))/2)
let ictle = mean(i(vmd))*1000
let idin = mean(i(vml))*1000
echo "ctle_out_cm_v = $&ocm"
echo "ctle_current_ma = $&ictle"
echo "din_buf_current_ma = $&idin"
meas tran vod_pp pp vod from=6.5n
let ctle_out_pp_mv = vod_pp*1000
echo "ctle_out_pp_mv = $&ctle_out_pp_mv"
meas tran vcm_pp pp v(vcm) from=2n
let vcm_pp_mv = vcm_pp*1000
echo "vcm_pp_mv = $&vcm_pp_mv"
set wr_singlescale
set wr_vecnames
wrdata ctle_eye.txt vod vid v(din) v(dinb)
* the eye, by skacq.eye on the exact time points (prints ctle_eye_height_mv, ctle_eye_width_ui,
* ctle_eye_centres; an unreadable file or a closed eye prints an error line, which fails the run)
shell python3 -c "from skacq import spice, eye; w = spice.read_wrdata('ctle_eye.txt'); e = eye.eye(w['time'], w['vod'], 125e-12, 6.5e-9, w['time'][-1]); print('ctle_eye_height_mv = %.1f' % e.height_mv); print('ctle_eye_width_ui = %.3f' % e.width_ui); print('ctle_eye_centres = %d' % e.n_centres); e.open or print('error: ctle eye closed')" || echo "error: ctle eye not measured"
* din_buf behind the CTLE, same window: crossings of din at mid-rail and of vod at 0 (din_edges,
* ctle_edges), and the shortest and longest din interval that rounds to one bit (din_1bit_min_ps,
* din_1bit_max_ps: a 125 ps bit)
shell python3 -c "from skacq import spice; from skacq.eye import crossings; import numpy as np; w = spice.read_wrdata('ctle_eye.txt'); t = w['time']; m = t > 6.5e-9; d = w['v(din)']; x = crossings(t[m], d[m], 0.5*(d.max()+d.min())); y = crossings(t[m], w['vod'][m], 0.0); g = np.diff(x); s = g[np.round(g/125e-12) == 1]; print('din_edges = %d' % len(x)); print('ctle_edges = %d' % len(y)); print('din_1bit_min_ps = %.1f' % (s.min()*1e12)); print('din_1bit_max_ps = %.1f' % (s.max()*1e12))" || echo "error: din not measured"
echo skacq_run_complete
.endc
.end
