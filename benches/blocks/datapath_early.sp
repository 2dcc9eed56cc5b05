* datapath_early: four samplers + bbpd + deser on differential NRZ PRBS7 at 8 Gb/s, 4 GHz quadrature clocks.
* What: votes with the data a quarter UI early (clock late: up words must dominate).
* Data: PRBS7 (x^7 + x^6 + 1, seed 0x7F, skacq.prbs.prbs7), 72 bits written below as a PWL,
* 150 mVppd around a 0.47 V common mode, 30 ps transitions, behind 300 ohm per side. Bit i is centred
* on the rising edge of cki (i even) or ckib (i odd) at the pins, its transitions on ckq/ckqb, the
* whole pattern shifted by -0.25 UI (positive: data late).
* Clocks: cki, ckq (+62.5 ps), ckib, ckqb (+187.5 ps) at 4 GHz, each a pulse source with 15 ps edges behind
* 200 ohm into two bench inverters (4 and 12 fins); zero-volt sources at the block pins measure the
* clock charge of each block over one rising edge.
* Loads: each sampler feeds the bbpd (and d0, d1 the deser); deser outputs carry their wire loads.
* Prints: tck_dly_ps (clock source 50 % to cki pin 50 %), cclk_*_ff (charge into a clock pin over
* one rising edge / vdd), i*_ua (average supply current of each block after start-up).
* Operating point: .option rshunt=1e8 (100 Mohm from every node to ground) is needed for the dynamic
* C2MOS nodes of bbpd and deser, which float between off devices; it leaks under 7 nA a node
* (a held 0.3 fF node moves by 12 mV in 1 ns).
* Writes datapath.txt (wrdata: clocks, sampler outputs, votes, words, a few internal nodes) for
* the compare of the words with the sent bits, each word read 50 ps before each rising edge of
* clk_word; the first two words hold start-up states.
.option rshunt=1e8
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
Vip inp0 0 PWL( 0.00p 0.3950 854.25p 0.3950 884.25p 0.5450 979.25p 0.5450 1009.25p 0.3950 1604.25p 0.3950
+ 1634.25p 0.5450 1854.25p 0.5450 1884.25p 0.3950 2354.25p 0.3950 2384.25p 0.5450 2479.25p 0.5450
+ 2509.25p 0.3950 2604.25p 0.3950 2634.25p 0.5450 2729.25p 0.5450 2759.25p 0.3950 3104.25p 0.3950
+ 3134.25p 0.5450 3604.25p 0.5450 3634.25p 0.3950 3854.25p 0.3950 3884.25p 0.5450 3979.25p 0.5450
+ 4009.25p 0.3950 4354.25p 0.3950 4384.25p 0.5450 4479.25p 0.5450 4509.25p 0.3950 4604.25p 0.3950
+ 4634.25p 0.5450 4854.25p 0.5450 4884.25p 0.3950 5104.25p 0.3950 5134.25p 0.5450 5479.25p 0.5450
+ 5509.25p 0.3950 5604.25p 0.3950 5634.25p 0.5450 5729.25p 0.5450 5759.25p 0.3950 5854.25p 0.3950
+ 5884.25p 0.5450 5979.25p 0.5450 6009.25p 0.3950 6229.25p 0.3950 6259.25p 0.5450 6854.25p 0.5450
+ 6884.25p 0.3950 6979.25p 0.3950 7009.25p 0.5450 7104.25p 0.5450 7134.25p 0.3950 7604.25p 0.3950
+ 7634.25p 0.5450 7979.25p 0.5450 8009.25p 0.3950 8354.25p 0.3950 8384.25p 0.5450 8479.25p 0.5450
+ 8509.25p 0.3950 8729.25p 0.3950 8759.25p 0.5450 8854.25p 0.5450 8884.25p 0.3950)
Vin inn0 0 PWL( 0.00p 0.5450 854.25p 0.5450 884.25p 0.3950 979.25p 0.3950 1009.25p 0.5450 1604.25p 0.5450
+ 1634.25p 0.3950 1854.25p 0.3950 1884.25p 0.5450 2354.25p 0.5450 2384.25p 0.3950 2479.25p 0.3950
+ 2509.25p 0.5450 2604.25p 0.5450 2634.25p 0.3950 2729.25p 0.3950 2759.25p 0.5450 3104.25p 0.5450
+ 3134.25p 0.3950 3604.25p 0.3950 3634.25p 0.5450 3854.25p 0.5450 3884.25p 0.3950 3979.25p 0.3950
+ 4009.25p 0.5450 4354.25p 0.5450 4384.25p 0.3950 4479.25p 0.3950 4509.25p 0.5450 4604.25p 0.5450
+ 4634.25p 0.3950 4854.25p 0.3950 4884.25p 0.5450 5104.25p 0.5450 5134.25p 0.3950 5479.25p 0.3950
+ 5509.25p 0.5450 5604.25p 0.5450 5634.25p 0.3950 5729.25p 0.3950 5759.25p 0.5450 5854.25p 0.5450
+ 5884.25p 0.3950 5979.25p 0.3950 6009.25p 0.5450 6229.25p 0.5450 6259.25p 0.3950 6854.25p 0.3950
+ 6884.25p 0.5450 6979.25p 0.5450 7009.25p 0.3950 7104.25p 0.3950 7134.25p 0.5450 7604.25p 0.5450
+ 7634.25p 0.3950 7979.25p 0.3950 8009.25p 0.5450 8354.25p 0.5450 8384.25p 0.3950 8479.25p 0.3950
+ 8509.25p 0.5450 8729.25p 0.5450 8759.25p 0.3950 8854.25p 0.3950 8884.25p 0.5450)
Rip inp0 inp 300
Rin inn0 inn 300
XS0 inp inn cki_s0  d0 d0b vdds 0 sampler
XS1 inp inn ckib_s1 d1 d1b vdds 0 sampler
XS2 inp inn ckq_s2  e0 e0b vdds 0 sampler
XS3 inp inn ckqb_s3 e1 e1b vdds 0 sampler
XB d0 d1 e0 e1 cki_b ckib_b upe dne upo dno vddb 0 bbpd
XD d0 d1 upe dne upo dno cki_x ckib_x data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15 up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 clk_word vddx 0 deser
.tran 1p 8450p 0 1p
.control
set noaskquit
run
meas tran vdm find v(vdd) at=10p
let hv = vdm/2
meas tran tsrc when v(si)=$&hv rise=1 td=1000p
meas tran tpin when v(cki)=$&hv rise=1 td=1000p
meas tran q_s0 integ i(vp_s0) from=1190p to=1290p
meas tran q_bi integ i(vp_bi) from=1190p to=1290p
meas tran q_bib integ i(vp_bib) from=1315p to=1415p
meas tran q_xi integ i(vp_xi) from=1190p to=1290p
meas tran q_xib integ i(vp_xib) from=1315p to=1415p
meas tran is avg i(vds) from=2000p to=8350p
meas tran ib avg i(vdb) from=2000p to=8350p
meas tran ix avg i(vdx) from=2000p to=8350p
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
wrdata datapath.txt v(cki) v(ckib) v(ckq) v(ckqb) v(inp) v(inn) v(d0) v(d1) v(e0) v(e1) v(upe) v(dne) v(upo) v(dno) v(clk_word) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9) v(data10) v(data11) v(data12) v(data13) v(data14) v(data15) v(up0) v(up1) v(up2) v(up3) v(up4) v(up5) v(up6) v(up7) v(up8) v(up9) v(up10) v(up11) v(up12) v(up13) v(up14) v(up15) v(dn0) v(dn1) v(dn2) v(dn3) v(dn4) v(dn5) v(dn6) v(dn7) v(dn8) v(dn9) v(dn10) v(dn11) v(dn12) v(dn13) v(dn14) v(dn15) v(xb.a_d0) v(xb.a_e0) v(xb.a_d1) v(xb.a_e1) v(xb.b_d0) v(xd.d0n) v(xd.d1n) v(xd.d1f) v(xd.upen) v(xd.dnen) v(xd.upon) v(xd.dnon) v(xd.c_data0) v(xd.c_data2) v(xd.c_data3) v(xd.c_up2) v(xd.c_up3) v(xd.c1_data0) v(xd.c1b_data0) v(xd.jx0) v(xd.jx1) v(xd.jx2) v(xd.jx3) v(xd.w0) v(xd.wb0) v(xd.w1) v(xd.w6) v(xd.p) v(xd.pb)
rusage all
echo skacq_run_complete
.endc
.end
