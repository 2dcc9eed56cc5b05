din_buf_tran: din_buf's rail-to-rail outputs from a 140 mVppd CML input, isolated bits at 8 Gb/s
* What: a 64-bit pattern (isolated '1' at bit 8, '11', runs of 6 to 8, isolated '0' at bit 32,
* 0101 at 8 Gb/s from bit 48), bit k from 100 ps + k * 125 ps, 33 ps linear edges (20 ps 20-80 %),
* 140 mVppd differential (the slicer-input eye's lower limit) at a common mode of vic = 0.44 V (the
* CTLE's output common mode at ss, the lowest; bench ctle_ac), through 760 ohm per leg (the
* CTLE's load resistance, its output impedance). Bias: 20 uA from a source of 10 Mohm into ib
* (bias_gen's ib_lim). Loads: 2 fF on din and dinb (about four flip-flop inputs).
* Prints (threshold vdd/2 on the outputs, input crossing = the differential zero):
*   din_pulse1_ps: width of din's pulse for the isolated '1' (ideal 125)
*   dinb_pulse1_ps: width of dinb's (low) pulse for the same bit
*   din_pulse0_ps: width of din's low pulse for the isolated '0' at bit 32
*   din_delay_ps: input rising crossing of bit 8 to din rising at vdd/2
*   din_high_v, din_low_v: din at the middle of the run of 8 ones and of the run of 6 zeros
*   din_buf_current_ua: mean supply current over the pattern
* .tran max step 1 ps.
.param vic=0.44
Vdd vdd 0 {vdd}
Iib 0 ib dc 20u
Rib 0 ib 1e7
Vp sp 0 pwl(
+ 0.00p {vic-0.035} 1100.00p {vic-0.035} 1133.33p {vic+0.035} 1225.00p {vic+0.035}
+ 1258.33p {vic-0.035} 2100.00p {vic-0.035} 2133.33p {vic+0.035} 2350.00p {vic+0.035}
+ 2383.33p {vic-0.035} 3100.00p {vic-0.035} 3133.33p {vic+0.035} 4100.00p {vic+0.035}
+ 4133.33p {vic-0.035} 4225.00p {vic-0.035} 4258.33p {vic+0.035} 5100.00p {vic+0.035}
+ 5133.33p {vic-0.035} 5350.00p {vic-0.035} 5383.33p {vic+0.035} 6100.00p {vic+0.035}
+ 6133.33p {vic-0.035} 6225.00p {vic-0.035} 6258.33p {vic+0.035} 6350.00p {vic+0.035}
+ 6383.33p {vic-0.035} 6475.00p {vic-0.035} 6508.33p {vic+0.035} 6600.00p {vic+0.035}
+ 6633.33p {vic-0.035} 6725.00p {vic-0.035} 6758.33p {vic+0.035} 6850.00p {vic+0.035}
+ 6883.33p {vic-0.035} 6975.00p {vic-0.035} 7008.33p {vic+0.035} 7100.00p {vic+0.035}
+ 7133.33p {vic-0.035} 7225.00p {vic-0.035} 7258.33p {vic+0.035} 7350.00p {vic+0.035}
+ 7383.33p {vic-0.035} 7475.00p {vic-0.035} 7508.33p {vic+0.035} 7600.00p {vic+0.035}
+ 7633.33p {vic-0.035})
Vn sn 0 pwl(
+ 0.00p {vic+0.035} 1100.00p {vic+0.035} 1133.33p {vic-0.035} 1225.00p {vic-0.035}
+ 1258.33p {vic+0.035} 2100.00p {vic+0.035} 2133.33p {vic-0.035} 2350.00p {vic-0.035}
+ 2383.33p {vic+0.035} 3100.00p {vic+0.035} 3133.33p {vic-0.035} 4100.00p {vic-0.035}
+ 4133.33p {vic+0.035} 4225.00p {vic+0.035} 4258.33p {vic-0.035} 5100.00p {vic-0.035}
+ 5133.33p {vic+0.035} 5350.00p {vic+0.035} 5383.33p {vic-0.035} 6100.00p {vic-0.035}
+ 6133.33p {vic+0.035} 6225.00p {vic+0.035} 6258.33p {vic-0.035} 6350.00p {vic-0.035}
+ 6383.33p {vic+0.035} 6475.00p {vic+0.035} 6508.33p {vic-0.035} 6600.00p {vic-0.035}
+ 6633.33p {vic+0.035} 6725.00p {vic+0.035} 6758.33p {vic-0.035} 6850.00p {vic-0.035}
+ 6883.33p {vic+0.035} 6975.00p {vic+0.035} 7008.33p {vic-0.035} 7100.00p {vic-0.035}
+ 7133.33p {vic+0.035} 7225.00p {vic+0.035} 7258.33p {vic-0.035} 7350.00p {vic-0.035}
+ 7383.33p {vic+0.035} 7475.00p {vic+0.035} 7508.33p {vic-0.035} 7600.00p {vic-0.035}
+ 7633.33p {vic+0.035})
Rsp sp inp 760
Rsn sn inn 760
Vml vdd vddl 0
Xdin inp inn ib din dinb vddl 0 din_buf
Cl1 din 0 2f
Cl2 dinb 0 2f
.control
tran 1p 8.2n 0 1p
let vid = v(inp)-v(inn)
let vh = vdd/2
meas tran tin when vid=0 rise=1 from=1050p
meas tran t1r when v(din)=vh rise=1 from=1050p
meas tran t1f when v(din)=vh fall=1 from=1050p
meas tran tb1f when v(dinb)=vh fall=1 from=1050p
meas tran tb1r when v(dinb)=vh rise=1 from=1050p
meas tran t0f when v(din)=vh fall=1 from=4050p
meas tran t0r when v(din)=vh rise=1 from=4050p
meas tran din_high_v find v(din) at=3600p
meas tran din_low_v find v(din) at=2700p
meas tran ivdd avg i(vml) from=100p to=8100p
let din_pulse1_ps = (t1f-t1r)*1e12
let dinb_pulse1_ps = (tb1r-tb1f)*1e12
let din_pulse0_ps = (t0r-t0f)*1e12
let din_delay_ps = (t1r-tin)*1e12
let din_buf_current_ua = ivdd*1e6
echo "din_pulse1_ps = $&din_pulse1_ps"
echo "dinb_pulse1_ps = $&dinb_pulse1_ps"
echo "din_pulse0_ps = $&din_pulse0_ps"
echo "din_delay_ps = $&din_delay_ps"
echo "din_buf_current_ua = $&din_buf_current_ua"
set wr_singlescale
set wr_vecnames
wrdata din_buf_tran.txt vid v(din) v(dinb)
echo skacq_run_complete
.endc
.end
