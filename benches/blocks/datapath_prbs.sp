* datapath_prbs: four samplers + bbpd + deser on differential NRZ PRBS7 at 8 Gb/s, 4 GHz quadrature clocks.
* What: the words recovered from PRBS7 with the data centred on cki/ckib; clock loads; currents.
* Data: PRBS7 (x^7 + x^6 + 1, seed 0x7F, skacq.prbs.prbs7), 168 bits written below as a PWL,
* 150 mVppd around a 0.47 V common mode, 30 ps transitions, behind 300 ohm per side. Bit i is centred
* on the rising edge of cki (i even) or ckib (i odd) at the pins, its transitions on ckq/ckqb, the
* whole pattern shifted by +0.00 UI (positive: data late).
* Clocks: cki, ckq (+62.5 ps), ckib, ckqb (+187.5 ps) at 4 GHz, each a pulse source with 15 ps edges behind
* 200 ohm into two bench inverters (4 and 12 fins); zero-volt sources at the block pins measure the
* clock charge of each block over one rising edge.
* Loads: each sampler feeds the bbpd (and d0, d1 the deser); deser outputs carry their wire loads.
* Prints: tck_dly_ps (clock source 50 % to cki pin 50 %), cclk_*_ff (charge into a clock pin over
* one rising edge / vdd), i*_ua (average supply current of each block after start-up).
* Start: `uic`, every node at 0 V, as at power-on (no operating point: with static clocks the
* dynamic C2MOS nodes of bbpd and deser and the deser's capture nodes float between off devices,
* and the operating point does not converge without a shunt to ground on every node:
* doc/notes/datapath-operating-point.md). No .option rshunt: the deser's outputs are static.
* Writes datapath.txt (wrdata: clocks, sampler outputs, votes, words, and of the deser its stream
* buffers d0s d1s upes dnes upos dnos, the d1 flip-flop d1f, retime inner nodes r_data0 r_data1
* r_data2 r_data15 r_up0 r_up2 r_up15 r_dn0 r_dn2 r_dn3 r_dn15, capture nodes c_data0..3, c_up0..3,
* c_dn0..2 (every slot-0 capture), the bit-0 latches c1_data0 / c1b_data0, c1_up0, c1_dn0, the
* flip-flops' C2MOS nodes (masters xf_d1.m, xcw.m, xj0.m..xj3.m; slave outputs d1f, cws, js0..js3),
* counter bits jx0..jx3, windows w0 wb0 w1 w6 and the retime pulse p pb).
* Rate: this deck is the 8 Gb/s bench. `python3 -m skacq.datapath --rate R` (4 to 8 Gb/s) runs the
* same deck with its four clock sources at R/2 (same edges and resistors, periods scaled), its two
* data sources at R (bit i centred 213 ps + i UI, as here), and its stop and averaging windows at
* the same cki periods after 200 ps (skacq.datapath.deck_at_rate); nothing else changes.
* `python3 -m skacq.datapath --corner CORNER` runs this deck and measures datapath.txt: the words
* (each read 50 ps before each rising edge of clk_word; the two read in the first 4.5 ns hold
* start states) against the bits sent, the held levels at the read instant, and the setup and
* hold slack of each path of the deser and the bbpd; those figures are the ones in the headers of
* spice/deser.sp and spice/bbpd.sp.
Vdd vdd 0 {vdd}
Vds vdds 0 {vdd}
Vdb vddb 0 {vdd}
Vdx vddx 0 {vdd}
.subckt bench_ckdrv a y vdd
Np1 x a vdd vdd pmos_lvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}
Nn1 x a 0 0 nmos_lvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}
Np2 y x vdd vdd pmos_lvt nfin=12 l=20n asej={12*a_fin} adej={12*a_fin} psej={12*p_fin} pdej={12*p_fin}
Nn2 y x 0 0 nmos_lvt nfin=12 l=20n asej={12*a_fin} adej={12*a_fin} psej={12*p_fin} pdej={12*p_fin}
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
Vip inp0 0 PWL( 0.00p 0.3950 885.50p 0.3950 915.50p 0.5450 1010.50p 0.5450 1040.50p 0.3950 1635.50p 0.3950
+ 1665.50p 0.5450 1885.50p 0.5450 1915.50p 0.3950 2385.50p 0.3950 2415.50p 0.5450 2510.50p 0.5450
+ 2540.50p 0.3950 2635.50p 0.3950 2665.50p 0.5450 2760.50p 0.5450 2790.50p 0.3950 3135.50p 0.3950
+ 3165.50p 0.5450 3635.50p 0.5450 3665.50p 0.3950 3885.50p 0.3950 3915.50p 0.5450 4010.50p 0.5450
+ 4040.50p 0.3950 4385.50p 0.3950 4415.50p 0.5450 4510.50p 0.5450 4540.50p 0.3950 4635.50p 0.3950
+ 4665.50p 0.5450 4885.50p 0.5450 4915.50p 0.3950 5135.50p 0.3950 5165.50p 0.5450 5510.50p 0.5450
+ 5540.50p 0.3950 5635.50p 0.3950 5665.50p 0.5450 5760.50p 0.5450 5790.50p 0.3950 5885.50p 0.3950
+ 5915.50p 0.5450 6010.50p 0.5450 6040.50p 0.3950 6260.50p 0.3950 6290.50p 0.5450 6885.50p 0.5450
+ 6915.50p 0.3950 7010.50p 0.3950 7040.50p 0.5450 7135.50p 0.5450 7165.50p 0.3950 7635.50p 0.3950
+ 7665.50p 0.5450 8010.50p 0.5450 8040.50p 0.3950 8385.50p 0.3950 8415.50p 0.5450 8510.50p 0.5450
+ 8540.50p 0.3950 8760.50p 0.3950 8790.50p 0.5450 8885.50p 0.5450 8915.50p 0.3950 9135.50p 0.3950
+ 9165.50p 0.5450 9385.50p 0.5450 9415.50p 0.3950 9510.50p 0.3950 9540.50p 0.5450 9760.50p 0.5450
+ 9790.50p 0.3950 9885.50p 0.3950 9915.50p 0.5450 10010.50p 0.5450 10040.50p 0.3950
+ 10135.50p 0.3950 10165.50p 0.5450 10385.50p 0.5450 10415.50p 0.3950 10510.50p 0.3950
+ 10540.50p 0.5450 11010.50p 0.5450 11040.50p 0.3950 11135.50p 0.3950 11165.50p 0.5450
+ 11385.50p 0.5450 11415.50p 0.3950 11760.50p 0.3950 11790.50p 0.5450 12010.50p 0.5450
+ 12040.50p 0.3950 12135.50p 0.3950 12165.50p 0.5450 12260.50p 0.5450 12290.50p 0.3950
+ 12510.50p 0.3950 12540.50p 0.5450 12635.50p 0.5450 12665.50p 0.3950 12760.50p 0.3950
+ 12790.50p 0.5450 13135.50p 0.5450 13165.50p 0.3950 13260.50p 0.3950 13290.50p 0.5450
+ 13635.50p 0.5450 13665.50p 0.3950 13885.50p 0.3950 13915.50p 0.5450 14135.50p 0.5450
+ 14165.50p 0.3950 14385.50p 0.3950 14415.50p 0.5450 14510.50p 0.5450 14540.50p 0.3950
+ 14635.50p 0.3950 14665.50p 0.5450 14760.50p 0.5450 14790.50p 0.3950 14885.50p 0.3950
+ 14915.50p 0.5450 15010.50p 0.5450 15040.50p 0.3950 15135.50p 0.3950 15165.50p 0.5450
+ 16010.50p 0.5450 16040.50p 0.3950 16760.50p 0.3950 16790.50p 0.5450 16885.50p 0.5450
+ 16915.50p 0.3950 17510.50p 0.3950 17540.50p 0.5450 17760.50p 0.5450 17790.50p 0.3950
+ 18260.50p 0.3950 18290.50p 0.5450 18385.50p 0.5450 18415.50p 0.3950 18510.50p 0.3950
+ 18540.50p 0.5450 18635.50p 0.5450 18665.50p 0.3950 19010.50p 0.3950 19040.50p 0.5450
+ 19510.50p 0.5450 19540.50p 0.3950 19760.50p 0.3950 19790.50p 0.5450 19885.50p 0.5450
+ 19915.50p 0.3950 20260.50p 0.3950 20290.50p 0.5450 20385.50p 0.5450 20415.50p 0.3950
+ 20510.50p 0.3950 20540.50p 0.5450 20760.50p 0.5450 20790.50p 0.3950 21010.50p 0.3950
+ 21040.50p 0.5450)
Vin inn0 0 PWL( 0.00p 0.5450 885.50p 0.5450 915.50p 0.3950 1010.50p 0.3950 1040.50p 0.5450 1635.50p 0.5450
+ 1665.50p 0.3950 1885.50p 0.3950 1915.50p 0.5450 2385.50p 0.5450 2415.50p 0.3950 2510.50p 0.3950
+ 2540.50p 0.5450 2635.50p 0.5450 2665.50p 0.3950 2760.50p 0.3950 2790.50p 0.5450 3135.50p 0.5450
+ 3165.50p 0.3950 3635.50p 0.3950 3665.50p 0.5450 3885.50p 0.5450 3915.50p 0.3950 4010.50p 0.3950
+ 4040.50p 0.5450 4385.50p 0.5450 4415.50p 0.3950 4510.50p 0.3950 4540.50p 0.5450 4635.50p 0.5450
+ 4665.50p 0.3950 4885.50p 0.3950 4915.50p 0.5450 5135.50p 0.5450 5165.50p 0.3950 5510.50p 0.3950
+ 5540.50p 0.5450 5635.50p 0.5450 5665.50p 0.3950 5760.50p 0.3950 5790.50p 0.5450 5885.50p 0.5450
+ 5915.50p 0.3950 6010.50p 0.3950 6040.50p 0.5450 6260.50p 0.5450 6290.50p 0.3950 6885.50p 0.3950
+ 6915.50p 0.5450 7010.50p 0.5450 7040.50p 0.3950 7135.50p 0.3950 7165.50p 0.5450 7635.50p 0.5450
+ 7665.50p 0.3950 8010.50p 0.3950 8040.50p 0.5450 8385.50p 0.5450 8415.50p 0.3950 8510.50p 0.3950
+ 8540.50p 0.5450 8760.50p 0.5450 8790.50p 0.3950 8885.50p 0.3950 8915.50p 0.5450 9135.50p 0.5450
+ 9165.50p 0.3950 9385.50p 0.3950 9415.50p 0.5450 9510.50p 0.5450 9540.50p 0.3950 9760.50p 0.3950
+ 9790.50p 0.5450 9885.50p 0.5450 9915.50p 0.3950 10010.50p 0.3950 10040.50p 0.5450
+ 10135.50p 0.5450 10165.50p 0.3950 10385.50p 0.3950 10415.50p 0.5450 10510.50p 0.5450
+ 10540.50p 0.3950 11010.50p 0.3950 11040.50p 0.5450 11135.50p 0.5450 11165.50p 0.3950
+ 11385.50p 0.3950 11415.50p 0.5450 11760.50p 0.5450 11790.50p 0.3950 12010.50p 0.3950
+ 12040.50p 0.5450 12135.50p 0.5450 12165.50p 0.3950 12260.50p 0.3950 12290.50p 0.5450
+ 12510.50p 0.5450 12540.50p 0.3950 12635.50p 0.3950 12665.50p 0.5450 12760.50p 0.5450
+ 12790.50p 0.3950 13135.50p 0.3950 13165.50p 0.5450 13260.50p 0.5450 13290.50p 0.3950
+ 13635.50p 0.3950 13665.50p 0.5450 13885.50p 0.5450 13915.50p 0.3950 14135.50p 0.3950
+ 14165.50p 0.5450 14385.50p 0.5450 14415.50p 0.3950 14510.50p 0.3950 14540.50p 0.5450
+ 14635.50p 0.5450 14665.50p 0.3950 14760.50p 0.3950 14790.50p 0.5450 14885.50p 0.5450
+ 14915.50p 0.3950 15010.50p 0.3950 15040.50p 0.5450 15135.50p 0.5450 15165.50p 0.3950
+ 16010.50p 0.3950 16040.50p 0.5450 16760.50p 0.5450 16790.50p 0.3950 16885.50p 0.3950
+ 16915.50p 0.5450 17510.50p 0.5450 17540.50p 0.3950 17760.50p 0.3950 17790.50p 0.5450
+ 18260.50p 0.5450 18290.50p 0.3950 18385.50p 0.3950 18415.50p 0.5450 18510.50p 0.5450
+ 18540.50p 0.3950 18635.50p 0.3950 18665.50p 0.5450 19010.50p 0.5450 19040.50p 0.3950
+ 19510.50p 0.3950 19540.50p 0.5450 19760.50p 0.5450 19790.50p 0.3950 19885.50p 0.3950
+ 19915.50p 0.5450 20260.50p 0.5450 20290.50p 0.3950 20385.50p 0.3950 20415.50p 0.5450
+ 20510.50p 0.5450 20540.50p 0.3950 20760.50p 0.3950 20790.50p 0.5450 21010.50p 0.5450
+ 21040.50p 0.3950)
Rip inp0 inp 300
Rin inn0 inn 300
XS0 inp inn cki_s0  d0 d0b vdds 0 sampler
XS1 inp inn ckib_s1 d1 d1b vdds 0 sampler
XS2 inp inn ckq_s2  e0 e0b vdds 0 sampler
XS3 inp inn ckqb_s3 e1 e1b vdds 0 sampler
XB d0 d1 e0 e1 cki_b ckib_b upe dne upo dno vddb 0 bbpd
XD d0 d1 upe dne upo dno cki_x ckib_x data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15 up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 clk_word vddx 0 deser
.tran 1p 20450p 0 1p uic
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
wrdata datapath.txt v(cki) v(ckib) v(ckq) v(ckqb) v(inp) v(inn) v(d0) v(d1) v(e0) v(e1) v(upe) v(dne) v(upo) v(dno) v(clk_word) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9) v(data10) v(data11) v(data12) v(data13) v(data14) v(data15) v(up0) v(up1) v(up2) v(up3) v(up4) v(up5) v(up6) v(up7) v(up8) v(up9) v(up10) v(up11) v(up12) v(up13) v(up14) v(up15) v(dn0) v(dn1) v(dn2) v(dn3) v(dn4) v(dn5) v(dn6) v(dn7) v(dn8) v(dn9) v(dn10) v(dn11) v(dn12) v(dn13) v(dn14) v(dn15) v(xb.a_d0) v(xb.a_e0) v(xb.a_d1) v(xb.a_e1) v(xb.b_d0) v(xd.d0s) v(xd.d1s) v(xd.d1f) v(xd.upes) v(xd.dnes) v(xd.upos) v(xd.dnos) v(xd.r_data0) v(xd.r_data2) v(xd.r_data15) v(xd.r_up2) v(xd.r_dn3) v(xd.c_data0) v(xd.c_data2) v(xd.c_data3) v(xd.c_up2) v(xd.c_up3) v(xd.c_data1) v(xd.c_up0) v(xd.c_up1) v(xd.c_dn0) v(xd.c_dn1) v(xd.c_dn2) v(xd.r_data1) v(xd.r_up0) v(xd.r_up15) v(xd.r_dn0) v(xd.r_dn2) v(xd.r_dn15) v(xd.c1_data0) v(xd.c1b_data0) v(xd.c1_up0) v(xd.c1_dn0) v(xd.xf_d1.m) v(xd.xcw.m) v(xd.cws) v(xd.xj0.m) v(xd.xj1.m) v(xd.xj2.m) v(xd.xj3.m) v(xd.js0) v(xd.js1) v(xd.js2) v(xd.js3) v(xd.jx0) v(xd.jx1) v(xd.jx2) v(xd.jx3) v(xd.w0) v(xd.wb0) v(xd.w1) v(xd.w6) v(xd.p) v(xd.pb)
rusage all
echo skacq_run_complete
.endc
.end
