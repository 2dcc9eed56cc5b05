* deser: 1:16 deserialiser of the data (d0, d1) and of the votes (upe/upo, dne/dno), with the
* divide-by-8 word clock clk_word (500 MHz).
* Topology: one shift register per stream on cki (8 stages; 9 for upe and dne), loaded in
* parallel into 48 load flip-flops on clk_word; all flip-flops are C2MOS master-slave on the
* complementary pair cki/ckib (no local clock inverters). clk_word is a ripple divide-by-8 of cki
* (three toggle flip-flops) retimed to cki and then to ckib, so that the load takes the shift
* registers half a cki period after they shift. Each stream enters through one inverter, so that
* the registers hold the complement and the load flip-flops' output inverters give it back true.
* Word: data(2k) = d0, data(2k+1) = d1 of the k-th cki period of the word (index grows with
* arrival time); up(2k), dn(2k) the even-edge votes of period k, up(2k+1), dn(2k+1) its odd edge
* (upe/dne go one stage deeper, as the bbpd gives upo/dno one cki period after upe/dne).
* The vote word lags the data word by two cki periods (the bbpd's retiming). The words change
* at most 27 ps after each rising edge of clk_word and hold for the rest of its 2 ns period
* (bench datapath_prbs, tt).
* Start-up: no reset port. The divider's toggle flip-flops have every state in their cycle, so
* the word clock starts by itself from any operating point; the word alignment is searched
* downstream. No .ic needed; the operating point of its dynamic nodes needs `.option rshunt`
* in the deck (doc/notes/datapath-operating-point.md). The first three words after start-up
* hold the registers' start states.
* Timing at 4 GHz, tt (slack at the 50 % crossings, bench datapath_prbs; the flip-flop needs
* 9 ps of setup and no hold, 12 ps at ss, 6 ps at ff):
*   d0 on ckib             setup  98 ps, hold 144 ps
*   d1 on cki (stage 0)    setup  91 ps, hold 153 ps
*   upe/upo on cki         setup 201 ps, hold  28 ps (the bbpd's clock to vote)
*   shift stages cki->cki  setup 236 ps, hold   9 ps (the C2MOS slave's own clock to output)
*   load on clk_word       setup 147 ps, hold 102 ps
*   divider to R1 (cki)    setup 187 ps, hold  61 ps; R1 to R2 (ckib) setup 114 ps, hold 132 ps
* At ss and ff the same bench gets every word right; the smallest slack is the shift stages'
* hold, 12 ps at ss and 7 ps at ff (the flip-flop's hold need is below -5 ps at every corner).
* Sizes: all flip-flop devices 1 fin, as each node drives one or two 1-fin gate pairs (the
* shift register's outputs are dynamic: driven while cki is high, held on the next gates while it
* is low); the toggle flip-flops' output inverters 2 fins, as they clock the next stage; the word
* clock buffer 6 fins for the 96 gate fins on each of clk_word and its complement.
* Clock input capacitance 3.4 fF on cki, 3.8 fF on ckib (charge over one rising edge / vdd);
* supply current 52 uA at tt (bench datapath_prbs). 958 transistors.
.subckt deser d0 d1 upe dne upo dno cki ckib
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15
+ up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 clk_word vdd vss
* C2MOS master-slave D flip-flop, rising edge of ck (ckb its complement); s = d, driven while
* ck is high and held on its node while ck is low (it drives one or two gate pairs only).
.subckt deser_ff d ck ckb s vdd vss
NMP1 n1 d   vdd vdd pmos_lvt nfin=1 l=20n   $ master, data
NMP2 m  ck  n1  vdd pmos_lvt nfin=1 l=20n   $ master, clock
NMN2 m  ckb n2  vss nmos_lvt nfin=1 l=20n   $ master, clock
NMN1 n2 d   vss vss nmos_lvt nfin=1 l=20n   $ master, data
NSP1 n3 m   vdd vdd pmos_lvt nfin=1 l=20n   $ slave, data
NSP2 s  ckb n3  vdd pmos_lvt nfin=1 l=20n   $ slave, clock
NSN2 s  ck  n4  vss nmos_lvt nfin=1 l=20n   $ slave, clock
NSN1 n4 m   vss vss nmos_lvt nfin=1 l=20n   $ slave, data
Cw_n1 n1 vss {cwire*cap_scale}   $ wire load, every local net
Cw_n2 n2 vss {cwire*cap_scale}
Cw_m  m  vss {cwire*cap_scale}
Cw_n3 n3 vss {cwire*cap_scale}
Cw_n4 n4 vss {cwire*cap_scale}
.ends deser_ff
* the same flip-flop with a static output inverter: qb = not d, held rail to rail all word long
.subckt deser_ffo d ck ckb qb vdd vss
NMP1 n1 d   vdd vdd pmos_lvt nfin=1 l=20n   $ master, data
NMP2 m  ck  n1  vdd pmos_lvt nfin=1 l=20n   $ master, clock
NMN2 m  ckb n2  vss nmos_lvt nfin=1 l=20n   $ master, clock
NMN1 n2 d   vss vss nmos_lvt nfin=1 l=20n   $ master, data
NSP1 n3 m   vdd vdd pmos_lvt nfin=1 l=20n   $ slave, data
NSP2 s  ckb n3  vdd pmos_lvt nfin=1 l=20n   $ slave, clock
NSN2 s  ck  n4  vss nmos_lvt nfin=1 l=20n   $ slave, clock
NSN1 n4 m   vss vss nmos_lvt nfin=1 l=20n   $ slave, data
NOP  qb s   vdd vdd pmos_lvt nfin=1 l=20n   $ output inverter
NON  qb s   vss vss nmos_lvt nfin=1 l=20n
Cw_n1 n1 vss {cwire*cap_scale}   $ wire load, every local net
Cw_n2 n2 vss {cwire*cap_scale}
Cw_m  m  vss {cwire*cap_scale}
Cw_n3 n3 vss {cwire*cap_scale}
Cw_n4 n4 vss {cwire*cap_scale}
Cw_s  s  vss {cwire*cap_scale}
.ends deser_ffo
* toggle flip-flop (divide by two): the C2MOS flip-flop with d = qb; every state is in the
* cycle, so the divider needs no reset.
.subckt deser_tff ck ckb q qb vdd vss
NMP1 n1 qb  vdd vdd pmos_lvt nfin=1 l=20n   $ master, data
NMP2 m  ck  n1  vdd pmos_lvt nfin=1 l=20n   $ master, clock
NMN2 m  ckb n2  vss nmos_lvt nfin=1 l=20n   $ master, clock
NMN1 n2 qb  vss vss nmos_lvt nfin=1 l=20n   $ master, data
NSP1 n3 m   vdd vdd pmos_lvt nfin=1 l=20n   $ slave, data
NSP2 s  ckb n3  vdd pmos_lvt nfin=1 l=20n   $ slave, clock
NSN2 s  ck  n4  vss nmos_lvt nfin=1 l=20n   $ slave, clock
NSN1 n4 m   vss vss nmos_lvt nfin=1 l=20n   $ slave, data
NOP1 qb s   vdd vdd pmos_lvt nfin=2 l=20n   $ output inverter (clocks the next stage)
NON1 qb s   vss vss nmos_lvt nfin=2 l=20n
NOP2 q  qb  vdd vdd pmos_lvt nfin=2 l=20n   $ output inverter
NON2 q  qb  vss vss nmos_lvt nfin=2 l=20n
Cw_n1 n1 vss {cwire*cap_scale}   $ wire load, every local net
Cw_n2 n2 vss {cwire*cap_scale}
Cw_m  m  vss {cwire*cap_scale}
Cw_n3 n3 vss {cwire*cap_scale}
Cw_n4 n4 vss {cwire*cap_scale}
Cw_s  s  vss {cwire*cap_scale}
.ends deser_tff
* inverter
.subckt deser_inv a y vdd vss nf=1
NP y a vdd vdd pmos_lvt nfin={nf} l=20n   $ inverter, nf fins a side
NN y a vss vss nmos_lvt nfin={nf} l=20n
.ends deser_inv
* word clock: ripple divide-by-8 of cki (three toggle flip-flops), retimed to cki (R1), then to
* ckib (R2), so that the parallel load falls in the middle of the cki period, half a period away
* from the shift registers' changes; clk_word = ld, buffered for the 48 load flip-flops.
XT1 cki ckib q1 q1b vdd vss deser_tff     $ 2 GHz
XT2 q1 q1b q2 q2b vdd vss deser_tff       $ 1 GHz
XT3 q2 q2b q3 q3b vdd vss deser_tff       $ 500 MHz, phase anywhere among the 8 cki periods
XR1 q3 cki ckib r1 vdd vss deser_ff       $ retimed to cki: the ripple delay is taken out
XR2 r1 ckib cki r2 vdd vss deser_ff       $ retimed to ckib: ld rises half a period after the shifts
XB1 r2 ldb0 vdd vss deser_inv nf=2        $ load clock buffer
XB2 ldb0 clk_word vdd vss deser_inv nf=6  $ ld = clk_word drives 48 load flip-flops (96 gate fins)
XB3 clk_word ldb vdd vss deser_inv nf=6   $ complement, one inverter later (C2MOS tolerates the overlap)
* d0 is caught on ckib first (middle of the sampler's held window), d1 and the votes on cki
XD0R d0 ckib cki d0r vdd vss deser_ff      $ d0 on ckib
* stream d0: inverter, 8-stage shift register on cki (holds the complement)
XI_d0 d0r d0_i vdd vss deser_inv nf=1   $ stream input, complement
XS_d0_0 d0_i cki ckib d0_s0 vdd vss deser_ff
XS_d0_1 d0_s0 cki ckib d0_s1 vdd vss deser_ff
XS_d0_2 d0_s1 cki ckib d0_s2 vdd vss deser_ff
XS_d0_3 d0_s2 cki ckib d0_s3 vdd vss deser_ff
XS_d0_4 d0_s3 cki ckib d0_s4 vdd vss deser_ff
XS_d0_5 d0_s4 cki ckib d0_s5 vdd vss deser_ff
XS_d0_6 d0_s5 cki ckib d0_s6 vdd vss deser_ff
XS_d0_7 d0_s6 cki ckib d0_s7 vdd vss deser_ff
* stream d1: inverter, 8-stage shift register on cki (holds the complement)
XI_d1 d1 d1_i vdd vss deser_inv nf=1   $ stream input, complement
XS_d1_0 d1_i cki ckib d1_s0 vdd vss deser_ff
XS_d1_1 d1_s0 cki ckib d1_s1 vdd vss deser_ff
XS_d1_2 d1_s1 cki ckib d1_s2 vdd vss deser_ff
XS_d1_3 d1_s2 cki ckib d1_s3 vdd vss deser_ff
XS_d1_4 d1_s3 cki ckib d1_s4 vdd vss deser_ff
XS_d1_5 d1_s4 cki ckib d1_s5 vdd vss deser_ff
XS_d1_6 d1_s5 cki ckib d1_s6 vdd vss deser_ff
XS_d1_7 d1_s6 cki ckib d1_s7 vdd vss deser_ff
* stream upe: inverter, 9-stage shift register on cki (holds the complement)
XI_upe upe upe_i vdd vss deser_inv nf=1   $ stream input, complement
XS_upe_0 upe_i cki ckib upe_s0 vdd vss deser_ff
XS_upe_1 upe_s0 cki ckib upe_s1 vdd vss deser_ff
XS_upe_2 upe_s1 cki ckib upe_s2 vdd vss deser_ff
XS_upe_3 upe_s2 cki ckib upe_s3 vdd vss deser_ff
XS_upe_4 upe_s3 cki ckib upe_s4 vdd vss deser_ff
XS_upe_5 upe_s4 cki ckib upe_s5 vdd vss deser_ff
XS_upe_6 upe_s5 cki ckib upe_s6 vdd vss deser_ff
XS_upe_7 upe_s6 cki ckib upe_s7 vdd vss deser_ff
XS_upe_8 upe_s7 cki ckib upe_s8 vdd vss deser_ff
* stream dne: inverter, 9-stage shift register on cki (holds the complement)
XI_dne dne dne_i vdd vss deser_inv nf=1   $ stream input, complement
XS_dne_0 dne_i cki ckib dne_s0 vdd vss deser_ff
XS_dne_1 dne_s0 cki ckib dne_s1 vdd vss deser_ff
XS_dne_2 dne_s1 cki ckib dne_s2 vdd vss deser_ff
XS_dne_3 dne_s2 cki ckib dne_s3 vdd vss deser_ff
XS_dne_4 dne_s3 cki ckib dne_s4 vdd vss deser_ff
XS_dne_5 dne_s4 cki ckib dne_s5 vdd vss deser_ff
XS_dne_6 dne_s5 cki ckib dne_s6 vdd vss deser_ff
XS_dne_7 dne_s6 cki ckib dne_s7 vdd vss deser_ff
XS_dne_8 dne_s7 cki ckib dne_s8 vdd vss deser_ff
* stream upo: inverter, 8-stage shift register on cki (holds the complement)
XI_upo upo upo_i vdd vss deser_inv nf=1   $ stream input, complement
XS_upo_0 upo_i cki ckib upo_s0 vdd vss deser_ff
XS_upo_1 upo_s0 cki ckib upo_s1 vdd vss deser_ff
XS_upo_2 upo_s1 cki ckib upo_s2 vdd vss deser_ff
XS_upo_3 upo_s2 cki ckib upo_s3 vdd vss deser_ff
XS_upo_4 upo_s3 cki ckib upo_s4 vdd vss deser_ff
XS_upo_5 upo_s4 cki ckib upo_s5 vdd vss deser_ff
XS_upo_6 upo_s5 cki ckib upo_s6 vdd vss deser_ff
XS_upo_7 upo_s6 cki ckib upo_s7 vdd vss deser_ff
* stream dno: inverter, 8-stage shift register on cki (holds the complement)
XI_dno dno dno_i vdd vss deser_inv nf=1   $ stream input, complement
XS_dno_0 dno_i cki ckib dno_s0 vdd vss deser_ff
XS_dno_1 dno_s0 cki ckib dno_s1 vdd vss deser_ff
XS_dno_2 dno_s1 cki ckib dno_s2 vdd vss deser_ff
XS_dno_3 dno_s2 cki ckib dno_s3 vdd vss deser_ff
XS_dno_4 dno_s3 cki ckib dno_s4 vdd vss deser_ff
XS_dno_5 dno_s4 cki ckib dno_s5 vdd vss deser_ff
XS_dno_6 dno_s5 cki ckib dno_s6 vdd vss deser_ff
XS_dno_7 dno_s6 cki ckib dno_s7 vdd vss deser_ff
* parallel load on clk_word: index grows with arrival time (the oldest bit is word bit 0).
* data(2k) = d0 and data(2k+1) = d1 of period k; up/dn(2k) from the even edge and (2k+1) from
* the odd edge of the same period: upe/dne are taken one stage deeper, as the bbpd gives
* upo/dno one cki period after upe/dne.
XL_data0 d0_s7 clk_word ldb data0 vdd vss deser_ffo
XL_data1 d1_s7 clk_word ldb data1 vdd vss deser_ffo
XL_data2 d0_s6 clk_word ldb data2 vdd vss deser_ffo
XL_data3 d1_s6 clk_word ldb data3 vdd vss deser_ffo
XL_data4 d0_s5 clk_word ldb data4 vdd vss deser_ffo
XL_data5 d1_s5 clk_word ldb data5 vdd vss deser_ffo
XL_data6 d0_s4 clk_word ldb data6 vdd vss deser_ffo
XL_data7 d1_s4 clk_word ldb data7 vdd vss deser_ffo
XL_data8 d0_s3 clk_word ldb data8 vdd vss deser_ffo
XL_data9 d1_s3 clk_word ldb data9 vdd vss deser_ffo
XL_data10 d0_s2 clk_word ldb data10 vdd vss deser_ffo
XL_data11 d1_s2 clk_word ldb data11 vdd vss deser_ffo
XL_data12 d0_s1 clk_word ldb data12 vdd vss deser_ffo
XL_data13 d1_s1 clk_word ldb data13 vdd vss deser_ffo
XL_data14 d0_s0 clk_word ldb data14 vdd vss deser_ffo
XL_data15 d1_s0 clk_word ldb data15 vdd vss deser_ffo
XL_up0 upe_s8 clk_word ldb up0 vdd vss deser_ffo
XL_up1 upo_s7 clk_word ldb up1 vdd vss deser_ffo
XL_up2 upe_s7 clk_word ldb up2 vdd vss deser_ffo
XL_up3 upo_s6 clk_word ldb up3 vdd vss deser_ffo
XL_up4 upe_s6 clk_word ldb up4 vdd vss deser_ffo
XL_up5 upo_s5 clk_word ldb up5 vdd vss deser_ffo
XL_up6 upe_s5 clk_word ldb up6 vdd vss deser_ffo
XL_up7 upo_s4 clk_word ldb up7 vdd vss deser_ffo
XL_up8 upe_s4 clk_word ldb up8 vdd vss deser_ffo
XL_up9 upo_s3 clk_word ldb up9 vdd vss deser_ffo
XL_up10 upe_s3 clk_word ldb up10 vdd vss deser_ffo
XL_up11 upo_s2 clk_word ldb up11 vdd vss deser_ffo
XL_up12 upe_s2 clk_word ldb up12 vdd vss deser_ffo
XL_up13 upo_s1 clk_word ldb up13 vdd vss deser_ffo
XL_up14 upe_s1 clk_word ldb up14 vdd vss deser_ffo
XL_up15 upo_s0 clk_word ldb up15 vdd vss deser_ffo
XL_dn0 dne_s8 clk_word ldb dn0 vdd vss deser_ffo
XL_dn1 dno_s7 clk_word ldb dn1 vdd vss deser_ffo
XL_dn2 dne_s7 clk_word ldb dn2 vdd vss deser_ffo
XL_dn3 dno_s6 clk_word ldb dn3 vdd vss deser_ffo
XL_dn4 dne_s6 clk_word ldb dn4 vdd vss deser_ffo
XL_dn5 dno_s5 clk_word ldb dn5 vdd vss deser_ffo
XL_dn6 dne_s5 clk_word ldb dn6 vdd vss deser_ffo
XL_dn7 dno_s4 clk_word ldb dn7 vdd vss deser_ffo
XL_dn8 dne_s4 clk_word ldb dn8 vdd vss deser_ffo
XL_dn9 dno_s3 clk_word ldb dn9 vdd vss deser_ffo
XL_dn10 dne_s3 clk_word ldb dn10 vdd vss deser_ffo
XL_dn11 dno_s2 clk_word ldb dn11 vdd vss deser_ffo
XL_dn12 dne_s2 clk_word ldb dn12 vdd vss deser_ffo
XL_dn13 dno_s1 clk_word ldb dn13 vdd vss deser_ffo
XL_dn14 dne_s1 clk_word ldb dn14 vdd vss deser_ffo
XL_dn15 dno_s0 clk_word ldb dn15 vdd vss deser_ffo
* wire load, every local and output net
Cw_q1 q1 vss {cwire*cap_scale}
Cw_q1b q1b vss {cwire*cap_scale}
Cw_q2 q2 vss {cwire*cap_scale}
Cw_q2b q2b vss {cwire*cap_scale}
Cw_q3 q3 vss {cwire*cap_scale}
Cw_q3b q3b vss {cwire*cap_scale}
Cw_r1 r1 vss {cwire*cap_scale}
Cw_r2 r2 vss {cwire*cap_scale}
Cw_ldb0 ldb0 vss {cwire*cap_scale}
Cw_ldb ldb vss {cwire*cap_scale}
Cw_d0r d0r vss {cwire*cap_scale}
Cw_d0_i d0_i vss {cwire*cap_scale}
Cw_d0_s0 d0_s0 vss {cwire*cap_scale}
Cw_d0_s1 d0_s1 vss {cwire*cap_scale}
Cw_d0_s2 d0_s2 vss {cwire*cap_scale}
Cw_d0_s3 d0_s3 vss {cwire*cap_scale}
Cw_d0_s4 d0_s4 vss {cwire*cap_scale}
Cw_d0_s5 d0_s5 vss {cwire*cap_scale}
Cw_d0_s6 d0_s6 vss {cwire*cap_scale}
Cw_d0_s7 d0_s7 vss {cwire*cap_scale}
Cw_d1_i d1_i vss {cwire*cap_scale}
Cw_d1_s0 d1_s0 vss {cwire*cap_scale}
Cw_d1_s1 d1_s1 vss {cwire*cap_scale}
Cw_d1_s2 d1_s2 vss {cwire*cap_scale}
Cw_d1_s3 d1_s3 vss {cwire*cap_scale}
Cw_d1_s4 d1_s4 vss {cwire*cap_scale}
Cw_d1_s5 d1_s5 vss {cwire*cap_scale}
Cw_d1_s6 d1_s6 vss {cwire*cap_scale}
Cw_d1_s7 d1_s7 vss {cwire*cap_scale}
Cw_upe_i upe_i vss {cwire*cap_scale}
Cw_upe_s0 upe_s0 vss {cwire*cap_scale}
Cw_upe_s1 upe_s1 vss {cwire*cap_scale}
Cw_upe_s2 upe_s2 vss {cwire*cap_scale}
Cw_upe_s3 upe_s3 vss {cwire*cap_scale}
Cw_upe_s4 upe_s4 vss {cwire*cap_scale}
Cw_upe_s5 upe_s5 vss {cwire*cap_scale}
Cw_upe_s6 upe_s6 vss {cwire*cap_scale}
Cw_upe_s7 upe_s7 vss {cwire*cap_scale}
Cw_upe_s8 upe_s8 vss {cwire*cap_scale}
Cw_dne_i dne_i vss {cwire*cap_scale}
Cw_dne_s0 dne_s0 vss {cwire*cap_scale}
Cw_dne_s1 dne_s1 vss {cwire*cap_scale}
Cw_dne_s2 dne_s2 vss {cwire*cap_scale}
Cw_dne_s3 dne_s3 vss {cwire*cap_scale}
Cw_dne_s4 dne_s4 vss {cwire*cap_scale}
Cw_dne_s5 dne_s5 vss {cwire*cap_scale}
Cw_dne_s6 dne_s6 vss {cwire*cap_scale}
Cw_dne_s7 dne_s7 vss {cwire*cap_scale}
Cw_dne_s8 dne_s8 vss {cwire*cap_scale}
Cw_upo_i upo_i vss {cwire*cap_scale}
Cw_upo_s0 upo_s0 vss {cwire*cap_scale}
Cw_upo_s1 upo_s1 vss {cwire*cap_scale}
Cw_upo_s2 upo_s2 vss {cwire*cap_scale}
Cw_upo_s3 upo_s3 vss {cwire*cap_scale}
Cw_upo_s4 upo_s4 vss {cwire*cap_scale}
Cw_upo_s5 upo_s5 vss {cwire*cap_scale}
Cw_upo_s6 upo_s6 vss {cwire*cap_scale}
Cw_upo_s7 upo_s7 vss {cwire*cap_scale}
Cw_dno_i dno_i vss {cwire*cap_scale}
Cw_dno_s0 dno_s0 vss {cwire*cap_scale}
Cw_dno_s1 dno_s1 vss {cwire*cap_scale}
Cw_dno_s2 dno_s2 vss {cwire*cap_scale}
Cw_dno_s3 dno_s3 vss {cwire*cap_scale}
Cw_dno_s4 dno_s4 vss {cwire*cap_scale}
Cw_dno_s5 dno_s5 vss {cwire*cap_scale}
Cw_dno_s6 dno_s6 vss {cwire*cap_scale}
Cw_dno_s7 dno_s7 vss {cwire*cap_scale}
Cw_clk_word clk_word vss {cwire*cap_scale}
Cw_data0 data0 vss {cwire*cap_scale}
Cw_data1 data1 vss {cwire*cap_scale}
Cw_data2 data2 vss {cwire*cap_scale}
Cw_data3 data3 vss {cwire*cap_scale}
Cw_data4 data4 vss {cwire*cap_scale}
Cw_data5 data5 vss {cwire*cap_scale}
Cw_data6 data6 vss {cwire*cap_scale}
Cw_data7 data7 vss {cwire*cap_scale}
Cw_data8 data8 vss {cwire*cap_scale}
Cw_data9 data9 vss {cwire*cap_scale}
Cw_data10 data10 vss {cwire*cap_scale}
Cw_data11 data11 vss {cwire*cap_scale}
Cw_data12 data12 vss {cwire*cap_scale}
Cw_data13 data13 vss {cwire*cap_scale}
Cw_data14 data14 vss {cwire*cap_scale}
Cw_data15 data15 vss {cwire*cap_scale}
Cw_up0 up0 vss {cwire*cap_scale}
Cw_up1 up1 vss {cwire*cap_scale}
Cw_up2 up2 vss {cwire*cap_scale}
Cw_up3 up3 vss {cwire*cap_scale}
Cw_up4 up4 vss {cwire*cap_scale}
Cw_up5 up5 vss {cwire*cap_scale}
Cw_up6 up6 vss {cwire*cap_scale}
Cw_up7 up7 vss {cwire*cap_scale}
Cw_up8 up8 vss {cwire*cap_scale}
Cw_up9 up9 vss {cwire*cap_scale}
Cw_up10 up10 vss {cwire*cap_scale}
Cw_up11 up11 vss {cwire*cap_scale}
Cw_up12 up12 vss {cwire*cap_scale}
Cw_up13 up13 vss {cwire*cap_scale}
Cw_up14 up14 vss {cwire*cap_scale}
Cw_up15 up15 vss {cwire*cap_scale}
Cw_dn0 dn0 vss {cwire*cap_scale}
Cw_dn1 dn1 vss {cwire*cap_scale}
Cw_dn2 dn2 vss {cwire*cap_scale}
Cw_dn3 dn3 vss {cwire*cap_scale}
Cw_dn4 dn4 vss {cwire*cap_scale}
Cw_dn5 dn5 vss {cwire*cap_scale}
Cw_dn6 dn6 vss {cwire*cap_scale}
Cw_dn7 dn7 vss {cwire*cap_scale}
Cw_dn8 dn8 vss {cwire*cap_scale}
Cw_dn9 dn9 vss {cwire*cap_scale}
Cw_dn10 dn10 vss {cwire*cap_scale}
Cw_dn11 dn11 vss {cwire*cap_scale}
Cw_dn12 dn12 vss {cwire*cap_scale}
Cw_dn13 dn13 vss {cwire*cap_scale}
Cw_dn14 dn14 vss {cwire*cap_scale}
Cw_dn15 dn15 vss {cwire*cap_scale}
.ends deser
