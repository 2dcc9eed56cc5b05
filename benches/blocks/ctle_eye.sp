ctle_eye: PRBS7 through the channel into rx_term and the CTLE with its real load
* What: 800 mVppd PRBS7 (seed 0x7F, x^7+x^6+1, 127 bits repeated by the PWL's r=100p; both legs at
* the mid level at time 0, so that the operating point leaves the 100 nF caps uncharged) from a
* 50 ohm + 100 nF transmitter per leg (0.8 Vpp EMF per leg, 20 ps 20-80 % linear edges), through
* the channel into rx_term; the CTLE drives four samplers' input pairs (12 fins a side, channel
* on) and din_buf (its outputs loaded by 2 fF). Bias from bias_gen, 20 uA into iref (10 Mohm);
* ib_dac into a 4-fin diode (a DAC reference diode). The PWL is skacq.prbs.prbs7(127), 0.8 Vpp
* about 0.35 V per leg, written out: a plain deck can't call a Python transmitter.
* Runs 212 bits. Prints the CTLE's output common mode, the CTLE's and din_buf's mean supply
* currents, vcm_pp_mv (peak-to-peak of rx_term's vcm after 2 ns). Writes ctle_eye.txt (time, vod =
* v(outp)-v(outn), vid = v(padp)-v(padn), v(din), v(dinb)) and measures the eye from it with
* skacq.eye.eye(t, vod, 125e-12, 6.5e-9, t[-1]) (threshold 0; the window opens after the channel's
* ~4.4 ns delay and 16 bits, and holds 160 bit centres): ctle_eye_height_mv, ctle_eye_width_ui,
* ctle_eye_centres. .tran max step 1 ps.
* the project's channel (benches/channel_line.sp), included relative to the run folder
* build/bench/ctle_eye/CORNER/
.include ../../../../benches/channel_line.sp
Vdd vdd 0 {vdd}
Iref 0 iref dc 20u
Rref 0 iref 1e7
Xbias iref ibc ibl ibd vdd 0 bias_gen
NDAC ibd ibd 0 0 nmos_lvt nfin=4 l=20n
Vtp tp0 0 pwl(
+ 0.00p 0.350 100.00p 0.750 133.33p -0.050 850.00p -0.050 883.33p 0.750 975.00p 0.750 1008.33p -0.050 1600.00p -0.050
+ 1633.33p 0.750 1850.00p 0.750 1883.33p -0.050 2350.00p -0.050 2383.33p 0.750 2475.00p 0.750 2508.33p -0.050 2600.00p -0.050
+ 2633.33p 0.750 2725.00p 0.750 2758.33p -0.050 3100.00p -0.050 3133.33p 0.750 3600.00p 0.750 3633.33p -0.050 3850.00p -0.050
+ 3883.33p 0.750 3975.00p 0.750 4008.33p -0.050 4350.00p -0.050 4383.33p 0.750 4475.00p 0.750 4508.33p -0.050 4600.00p -0.050
+ 4633.33p 0.750 4850.00p 0.750 4883.33p -0.050 5100.00p -0.050 5133.33p 0.750 5475.00p 0.750 5508.33p -0.050 5600.00p -0.050
+ 5633.33p 0.750 5725.00p 0.750 5758.33p -0.050 5850.00p -0.050 5883.33p 0.750 5975.00p 0.750 6008.33p -0.050 6225.00p -0.050
+ 6258.33p 0.750 6850.00p 0.750 6883.33p -0.050 6975.00p -0.050 7008.33p 0.750 7100.00p 0.750 7133.33p -0.050 7600.00p -0.050
+ 7633.33p 0.750 7975.00p 0.750 8008.33p -0.050 8350.00p -0.050 8383.33p 0.750 8475.00p 0.750 8508.33p -0.050 8725.00p -0.050
+ 8758.33p 0.750 8850.00p 0.750 8883.33p -0.050 9100.00p -0.050 9133.33p 0.750 9350.00p 0.750 9383.33p -0.050 9475.00p -0.050
+ 9508.33p 0.750 9725.00p 0.750 9758.33p -0.050 9850.00p -0.050 9883.33p 0.750 9975.00p 0.750 10008.33p -0.050 10100.00p -0.050
+ 10133.33p 0.750 10350.00p 0.750 10383.33p -0.050 10475.00p -0.050 10508.33p 0.750 10975.00p 0.750 11008.33p -0.050 11100.00p -0.050
+ 11133.33p 0.750 11350.00p 0.750 11383.33p -0.050 11725.00p -0.050 11758.33p 0.750 11975.00p 0.750 12008.33p -0.050 12100.00p -0.050
+ 12133.33p 0.750 12225.00p 0.750 12258.33p -0.050 12475.00p -0.050 12508.33p 0.750 12600.00p 0.750 12633.33p -0.050 12725.00p -0.050
+ 12758.33p 0.750 13100.00p 0.750 13133.33p -0.050 13225.00p -0.050 13258.33p 0.750 13600.00p 0.750 13633.33p -0.050 13850.00p -0.050
+ 13883.33p 0.750 14100.00p 0.750 14133.33p -0.050 14350.00p -0.050 14383.33p 0.750 14475.00p 0.750 14508.33p -0.050 14600.00p -0.050
+ 14633.33p 0.750 14725.00p 0.750 14758.33p -0.050 14850.00p -0.050 14883.33p 0.750 14975.00p 0.750 15008.33p -0.050 15100.00p -0.050
+ 15133.33p 0.750 15975.00p 0.750) r=100p
Vtn tn0 0 pwl(
+ 0.00p 0.350 100.00p -0.050 133.33p 0.750 850.00p 0.750 883.33p -0.050 975.00p -0.050 1008.33p 0.750 1600.00p 0.750
+ 1633.33p -0.050 1850.00p -0.050 1883.33p 0.750 2350.00p 0.750 2383.33p -0.050 2475.00p -0.050 2508.33p 0.750 2600.00p 0.750
+ 2633.33p -0.050 2725.00p -0.050 2758.33p 0.750 3100.00p 0.750 3133.33p -0.050 3600.00p -0.050 3633.33p 0.750 3850.00p 0.750
+ 3883.33p -0.050 3975.00p -0.050 4008.33p 0.750 4350.00p 0.750 4383.33p -0.050 4475.00p -0.050 4508.33p 0.750 4600.00p 0.750
+ 4633.33p -0.050 4850.00p -0.050 4883.33p 0.750 5100.00p 0.750 5133.33p -0.050 5475.00p -0.050 5508.33p 0.750 5600.00p 0.750
+ 5633.33p -0.050 5725.00p -0.050 5758.33p 0.750 5850.00p 0.750 5883.33p -0.050 5975.00p -0.050 6008.33p 0.750 6225.00p 0.750
+ 6258.33p -0.050 6850.00p -0.050 6883.33p 0.750 6975.00p 0.750 7008.33p -0.050 7100.00p -0.050 7133.33p 0.750 7600.00p 0.750
+ 7633.33p -0.050 7975.00p -0.050 8008.33p 0.750 8350.00p 0.750 8383.33p -0.050 8475.00p -0.050 8508.33p 0.750 8725.00p 0.750
+ 8758.33p -0.050 8850.00p -0.050 8883.33p 0.750 9100.00p 0.750 9133.33p -0.050 9350.00p -0.050 9383.33p 0.750 9475.00p 0.750
+ 9508.33p -0.050 9725.00p -0.050 9758.33p 0.750 9850.00p 0.750 9883.33p -0.050 9975.00p -0.050 10008.33p 0.750 10100.00p 0.750
+ 10133.33p -0.050 10350.00p -0.050 10383.33p 0.750 10475.00p 0.750 10508.33p -0.050 10975.00p -0.050 11008.33p 0.750 11100.00p 0.750
+ 11133.33p -0.050 11350.00p -0.050 11383.33p 0.750 11725.00p 0.750 11758.33p -0.050 11975.00p -0.050 12008.33p 0.750 12100.00p 0.750
+ 12133.33p -0.050 12225.00p -0.050 12258.33p 0.750 12475.00p 0.750 12508.33p -0.050 12600.00p -0.050 12633.33p 0.750 12725.00p 0.750
+ 12758.33p -0.050 13100.00p -0.050 13133.33p 0.750 13225.00p 0.750 13258.33p -0.050 13600.00p -0.050 13633.33p 0.750 13850.00p 0.750
+ 13883.33p -0.050 14100.00p -0.050 14133.33p 0.750 14350.00p 0.750 14383.33p -0.050 14475.00p -0.050 14508.33p 0.750 14600.00p 0.750
+ 14633.33p -0.050 14725.00p -0.050 14758.33p 0.750 14850.00p 0.750 14883.33p -0.050 14975.00p -0.050 15008.33p 0.750 15100.00p 0.750
+ 15133.33p -0.050 15975.00p -0.050) r=100p
Rtp tp0 tp1 50
Rtn tn0 tn1 50
Ctp tp1 tp 100n
Ctn tn1 tn 100n
Xch tp tn rp rn host_channel
* The channel's constant-resistance sections shunt each leg to ground at DC (Zb = R0^2/Za:
* ~4 kohm a section): that would pull the pads off rx_term's common mode. 100 nF per leg at the
* receiver blocks that DC path (a bench part, as the transmitter's 100 nF).
Crp rp padp 100n
Crn rn padn 100n
Xterm padp padn vcm vdd 0 rx_term
Vmd vdd vddc 0
Xctle padp padn outp outn ibc vddc 0 ctle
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
