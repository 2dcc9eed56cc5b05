* datapath_prbs: four samplers + bbpd + deser on differential NRZ PRBS7 at 8 Gb/s, 4 GHz quadrature clocks, tt.
* What: the words recovered from PRBS7 with the data centred on cki/ckib; clock loads; currents.
* Data: PRBS7 (x^7 + x^6 + 1, seed 0x7F, skacq.prbs.prbs7), 168 bits written below as a PWL,
* 150 mVppd around a 0.47 V common mode, 30 ps transitions, behind 300 ohm per side. Bit i is centred
* on the rising edge of cki (i even) or ckib (i odd) at the pins, its transitions on ckq/ckqb, the
* whole pattern shifted by +0.00 UI (positive: data late).
* Clocks: cki, ckq (+62.5 ps), ckib, ckqb (+187.5 ps) at 4 GHz, each a 15 ps edge PWL pulse behind
* 200 ohm into two bench inverters (4 and 12 fins); zero-volt sources at the block pins measure the
* clock charge of each block over one rising edge.
* Loads: each sampler feeds the bbpd (and d0, d1 the deser); deser outputs carry their wire loads.
* Prints: tck_dly_ps (clock source 50 % to cki pin 50 %), cclk_*_ff (charge into a clock pin over
* one rising edge / vdd), i*_ua (average supply current of each block after start-up).
* Operating point: .option rshunt=1e9 (1 Gohm from every node to ground) is needed for the dynamic
* C2MOS nodes of bbpd and deser, which float between off devices; it leaks under 1 nA a node.
* Writes datapath.txt (wrdata: clocks, sampler outputs, votes, words) for the word and vote checks
* (the check script reads each word 50 ps before each rising edge of clk_word).
.option rshunt=1e9
Vdd vdd 0 {vdd}
Vds vdds 0 {vdd}
Vdb vddb 0 {vdd}
Vdx vddx 0 {vdd}
.subckt bench_ckdrv a y vdd
Np1 x a vdd vdd pmos_lvt nfin=4 l=20n
Nn1 x a 0 0 nmos_lvt nfin=4 l=20n
Np2 y x vdd vdd pmos_lvt nfin=12 l=20n
Nn2 y x 0 0 nmos_lvt nfin=12 l=20n
.ends bench_ckdrv
Vcki  si  0 PULSE(0 {vdd} 200.00p 15p 15p 110p 250p)
Vckib sib 0 PULSE({vdd} 0 200.00p 15p 15p 110p 250p)
Vckq  sq  0 PULSE(0 {vdd} 262.50p 15p 15p 110p 250p)
Vckqb sqb 0 PULSE({vdd} 0 262.50p 15p 15p 110p 250p)
Rcki  si  gi  200
Rckib sib gib 200
Rckq  sq  gq  200
Rckqb sqb gqb 200
XKI  gi  cki  vdd bench_ckdrv
XKIB gib ckib vdd bench_ckdrv
XKQ  gq  ckq  vdd bench_ckdrv
XKQB gqb ckqb vdd bench_ckdrv
* pin sources: clock current into each block
Vp_s0 cki  cki_s0 0
Vp_s1 ckib ckib_s1 0
Vp_s2 ckq  ckq_s2 0
Vp_s3 ckqb ckqb_s3 0
Vp_bi cki  cki_b 0
Vp_bib ckib ckib_b 0
Vp_xi cki  cki_x 0
Vp_xib ckib ckib_x 0
Vip inp0 0 PWL( 0.00p 0.3950 890.00p 0.3950 920.00p 0.5450 1015.00p 0.5450 1045.00p 0.3950 1640.00p 0.3950
+ 1670.00p 0.5450 1890.00p 0.5450 1920.00p 0.3950 2390.00p 0.3950 2420.00p 0.5450 2515.00p 0.5450
+ 2545.00p 0.3950 2640.00p 0.3950 2670.00p 0.5450 2765.00p 0.5450 2795.00p 0.3950 3140.00p 0.3950
+ 3170.00p 0.5450 3640.00p 0.5450 3670.00p 0.3950 3890.00p 0.3950 3920.00p 0.5450 4015.00p 0.5450
+ 4045.00p 0.3950 4390.00p 0.3950 4420.00p 0.5450 4515.00p 0.5450 4545.00p 0.3950 4640.00p 0.3950
+ 4670.00p 0.5450 4890.00p 0.5450 4920.00p 0.3950 5140.00p 0.3950 5170.00p 0.5450 5515.00p 0.5450
+ 5545.00p 0.3950 5640.00p 0.3950 5670.00p 0.5450 5765.00p 0.5450 5795.00p 0.3950 5890.00p 0.3950
+ 5920.00p 0.5450 6015.00p 0.5450 6045.00p 0.3950 6265.00p 0.3950 6295.00p 0.5450 6890.00p 0.5450
+ 6920.00p 0.3950 7015.00p 0.3950 7045.00p 0.5450 7140.00p 0.5450 7170.00p 0.3950 7640.00p 0.3950
+ 7670.00p 0.5450 8015.00p 0.5450 8045.00p 0.3950 8390.00p 0.3950 8420.00p 0.5450 8515.00p 0.5450
+ 8545.00p 0.3950 8765.00p 0.3950 8795.00p 0.5450 8890.00p 0.5450 8920.00p 0.3950 9140.00p 0.3950
+ 9170.00p 0.5450 9390.00p 0.5450 9420.00p 0.3950 9515.00p 0.3950 9545.00p 0.5450 9765.00p 0.5450
+ 9795.00p 0.3950 9890.00p 0.3950 9920.00p 0.5450 10015.00p 0.5450 10045.00p 0.3950
+ 10140.00p 0.3950 10170.00p 0.5450 10390.00p 0.5450 10420.00p 0.3950 10515.00p 0.3950
+ 10545.00p 0.5450 11015.00p 0.5450 11045.00p 0.3950 11140.00p 0.3950 11170.00p 0.5450
+ 11390.00p 0.5450 11420.00p 0.3950 11765.00p 0.3950 11795.00p 0.5450 12015.00p 0.5450
+ 12045.00p 0.3950 12140.00p 0.3950 12170.00p 0.5450 12265.00p 0.5450 12295.00p 0.3950
+ 12515.00p 0.3950 12545.00p 0.5450 12640.00p 0.5450 12670.00p 0.3950 12765.00p 0.3950
+ 12795.00p 0.5450 13140.00p 0.5450 13170.00p 0.3950 13265.00p 0.3950 13295.00p 0.5450
+ 13640.00p 0.5450 13670.00p 0.3950 13890.00p 0.3950 13920.00p 0.5450 14140.00p 0.5450
+ 14170.00p 0.3950 14390.00p 0.3950 14420.00p 0.5450 14515.00p 0.5450 14545.00p 0.3950
+ 14640.00p 0.3950 14670.00p 0.5450 14765.00p 0.5450 14795.00p 0.3950 14890.00p 0.3950
+ 14920.00p 0.5450 15015.00p 0.5450 15045.00p 0.3950 15140.00p 0.3950 15170.00p 0.5450
+ 16015.00p 0.5450 16045.00p 0.3950 16765.00p 0.3950 16795.00p 0.5450 16890.00p 0.5450
+ 16920.00p 0.3950 17515.00p 0.3950 17545.00p 0.5450 17765.00p 0.5450 17795.00p 0.3950
+ 18265.00p 0.3950 18295.00p 0.5450 18390.00p 0.5450 18420.00p 0.3950 18515.00p 0.3950
+ 18545.00p 0.5450 18640.00p 0.5450 18670.00p 0.3950 19015.00p 0.3950 19045.00p 0.5450
+ 19515.00p 0.5450 19545.00p 0.3950 19765.00p 0.3950 19795.00p 0.5450 19890.00p 0.5450
+ 19920.00p 0.3950 20265.00p 0.3950 20295.00p 0.5450 20390.00p 0.5450 20420.00p 0.3950
+ 20515.00p 0.3950 20545.00p 0.5450 20765.00p 0.5450 20795.00p 0.3950 21015.00p 0.3950
+ 21045.00p 0.5450)
Vin inn0 0 PWL( 0.00p 0.5450 890.00p 0.5450 920.00p 0.3950 1015.00p 0.3950 1045.00p 0.5450 1640.00p 0.5450
+ 1670.00p 0.3950 1890.00p 0.3950 1920.00p 0.5450 2390.00p 0.5450 2420.00p 0.3950 2515.00p 0.3950
+ 2545.00p 0.5450 2640.00p 0.5450 2670.00p 0.3950 2765.00p 0.3950 2795.00p 0.5450 3140.00p 0.5450
+ 3170.00p 0.3950 3640.00p 0.3950 3670.00p 0.5450 3890.00p 0.5450 3920.00p 0.3950 4015.00p 0.3950
+ 4045.00p 0.5450 4390.00p 0.5450 4420.00p 0.3950 4515.00p 0.3950 4545.00p 0.5450 4640.00p 0.5450
+ 4670.00p 0.3950 4890.00p 0.3950 4920.00p 0.5450 5140.00p 0.5450 5170.00p 0.3950 5515.00p 0.3950
+ 5545.00p 0.5450 5640.00p 0.5450 5670.00p 0.3950 5765.00p 0.3950 5795.00p 0.5450 5890.00p 0.5450
+ 5920.00p 0.3950 6015.00p 0.3950 6045.00p 0.5450 6265.00p 0.5450 6295.00p 0.3950 6890.00p 0.3950
+ 6920.00p 0.5450 7015.00p 0.5450 7045.00p 0.3950 7140.00p 0.3950 7170.00p 0.5450 7640.00p 0.5450
+ 7670.00p 0.3950 8015.00p 0.3950 8045.00p 0.5450 8390.00p 0.5450 8420.00p 0.3950 8515.00p 0.3950
+ 8545.00p 0.5450 8765.00p 0.5450 8795.00p 0.3950 8890.00p 0.3950 8920.00p 0.5450 9140.00p 0.5450
+ 9170.00p 0.3950 9390.00p 0.3950 9420.00p 0.5450 9515.00p 0.5450 9545.00p 0.3950 9765.00p 0.3950
+ 9795.00p 0.5450 9890.00p 0.5450 9920.00p 0.3950 10015.00p 0.3950 10045.00p 0.5450
+ 10140.00p 0.5450 10170.00p 0.3950 10390.00p 0.3950 10420.00p 0.5450 10515.00p 0.5450
+ 10545.00p 0.3950 11015.00p 0.3950 11045.00p 0.5450 11140.00p 0.5450 11170.00p 0.3950
+ 11390.00p 0.3950 11420.00p 0.5450 11765.00p 0.5450 11795.00p 0.3950 12015.00p 0.3950
+ 12045.00p 0.5450 12140.00p 0.5450 12170.00p 0.3950 12265.00p 0.3950 12295.00p 0.5450
+ 12515.00p 0.5450 12545.00p 0.3950 12640.00p 0.3950 12670.00p 0.5450 12765.00p 0.5450
+ 12795.00p 0.3950 13140.00p 0.3950 13170.00p 0.5450 13265.00p 0.5450 13295.00p 0.3950
+ 13640.00p 0.3950 13670.00p 0.5450 13890.00p 0.5450 13920.00p 0.3950 14140.00p 0.3950
+ 14170.00p 0.5450 14390.00p 0.5450 14420.00p 0.3950 14515.00p 0.3950 14545.00p 0.5450
+ 14640.00p 0.5450 14670.00p 0.3950 14765.00p 0.3950 14795.00p 0.5450 14890.00p 0.5450
+ 14920.00p 0.3950 15015.00p 0.3950 15045.00p 0.5450 15140.00p 0.5450 15170.00p 0.3950
+ 16015.00p 0.3950 16045.00p 0.5450 16765.00p 0.5450 16795.00p 0.3950 16890.00p 0.3950
+ 16920.00p 0.5450 17515.00p 0.5450 17545.00p 0.3950 17765.00p 0.3950 17795.00p 0.5450
+ 18265.00p 0.5450 18295.00p 0.3950 18390.00p 0.3950 18420.00p 0.5450 18515.00p 0.5450
+ 18545.00p 0.3950 18640.00p 0.3950 18670.00p 0.5450 19015.00p 0.5450 19045.00p 0.3950
+ 19515.00p 0.3950 19545.00p 0.5450 19765.00p 0.5450 19795.00p 0.3950 19890.00p 0.3950
+ 19920.00p 0.5450 20265.00p 0.5450 20295.00p 0.3950 20390.00p 0.3950 20420.00p 0.5450
+ 20515.00p 0.5450 20545.00p 0.3950 20765.00p 0.3950 20795.00p 0.5450 21015.00p 0.5450
+ 21045.00p 0.3950)
Rip inp0 inp 300
Rin inn0 inn 300
XS0 inp inn cki_s0  d0 d0b vdds 0 sampler
XS1 inp inn ckib_s1 d1 d1b vdds 0 sampler
XS2 inp inn ckq_s2  e0 e0b vdds 0 sampler
XS3 inp inn ckqb_s3 e1 e1b vdds 0 sampler
XB d0 d1 e0 e1 cki_b ckib_b upe dne upo dno vddb 0 bbpd
XD d0 d1 upe dne upo dno cki_x ckib_x data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15 up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 clk_word vddx 0 deser
.tran 1p 20450p 0 1p
.control
set noaskquit
run
meas tran tsrc when v(si)=0.35 rise=1 td=1000p
meas tran tpin when v(cki)=0.35 rise=1 td=1000p
meas tran q_s0 integ i(vp_s0) from=1190p to=1290p
meas tran q_bi integ i(vp_bi) from=1190p to=1290p
meas tran q_bib integ i(vp_bib) from=1315p to=1415p
meas tran q_xi integ i(vp_xi) from=1190p to=1290p
meas tran q_xib integ i(vp_xib) from=1315p to=1415p
meas tran vdm find v(vdd) at=10p
meas tran is avg i(vds) from=2000p to=20350p
meas tran ib avg i(vdb) from=2000p to=20350p
meas tran ix avg i(vdx) from=2000p to=20350p
let tck_dly_ps = (tpin - tsrc)*1e12 - 7.5
let cclk_sampler_ff = q_s0/vdm*1e15
let cclk_bbpd_cki_ff = q_bi/vdm*1e15
let cclk_bbpd_ckib_ff = q_bib/vdm*1e15
let cclk_deser_cki_ff = q_xi/vdm*1e15
let cclk_deser_ckib_ff = q_xib/vdm*1e15
let isamplers_ua = -is*1e6
let ibbpd_ua = -ib*1e6
let ideser_ua = -ix*1e6
print tck_dly_ps cclk_sampler_ff cclk_bbpd_cki_ff cclk_bbpd_ckib_ff cclk_deser_cki_ff cclk_deser_ckib_ff isamplers_ua ibbpd_ua ideser_ua
set wr_singlescale
set wr_vecnames
wrdata datapath.txt v(cki) v(ckib) v(ckq) v(ckqb) v(inp) v(inn) v(d0) v(d1) v(e0) v(e1) v(upe) v(dne) v(upo) v(dno) v(clk_word) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9) v(data10) v(data11) v(data12) v(data13) v(data14) v(data15) v(up0) v(up1) v(up2) v(up3) v(up4) v(up5) v(up6) v(up7) v(up8) v(up9) v(up10) v(up11) v(up12) v(up13) v(up14) v(up15) v(dn0) v(dn1) v(dn2) v(dn3) v(dn4) v(dn5) v(dn6) v(dn7) v(dn8) v(dn9) v(dn10) v(dn11) v(dn12) v(dn13) v(dn14) v(dn15) v(xb.a_d0) v(xb.a_e0) v(xb.a_d1) v(xb.a_e1) v(xb.b_d0) v(xd.d0r) v(xd.d0_i) v(xd.d1_i) v(xd.upe_i) v(xd.upo_i) v(xd.d0_s0) v(xd.d1_s6) v(xd.d1_s7) v(xd.upe_s8) v(xd.q3) v(xd.r1) v(xd.r2) v(xd.ldb)
rusage totaltime
echo skacq_run_complete
.endc
.end
