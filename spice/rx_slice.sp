* rx_slice: the whole skacq receiver slice, pad to 16-bit word (level above the leaf cells).
* Wiring only; every device lives in a leaf cell. Signal flow:
*   padp/padn -> rx_term (50 ohm each to vcm, which it also biases: the link is AC-coupled)
*             -> ctle -> slp/sln (the slicer input) -> four samplers: d0 on cki, d1 on ckib
*                (data), e0 on ckq, e1 on ckqb (edges) -> bbpd (Alexander votes, retimed to cki)
*                -> deser 1:16 -> data, up, dn words and clk_word (cki / 8, 500 MHz)
*             -> din_buf (limiter to rail-to-rail din/dinb) -> fd_faster (up) and fd_slower (dn)
*                -> fd_sw (SW latch, masks dn after up; flags for clk_word) -> fd_up, fd_dn
*   iref -> bias_gen -> ib_ctle, ib_lim, ib_dac -> idac (code0..7) -> vbn, vbp
*        -> ring (four ring_stage, three bands on band0 band1) -> p1 (cki phase), p3 (ckq phase)
*        -> four clk_buf -> cki ckib ckq ckqb
*        -> two clk_mix on the eight phases -> ckeb, ckqeb (fd_faster's window ends)
* The control inputs code0..7, band0 band1 (the band, band0 its LSB) and fd_en are static levels
* in the first lane; the logic (cdr_ctrl on clk_word) drives them later.
* Inner nets named here are probed by the lane bench: slp sln (slicer input), cki ckib ckq ckqb.
.subckt rx_slice padp padn iref code0 code1 code2 code3 code4 code5 code6 code7 band0 band1 fd_en
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15
+ up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15
+ fd_up fd_dn clk_word vdd vss
Xterm padp padn vcm vdd vss rx_term
Xbias iref ib_ctle ib_lim ib_dac vdd vss bias_gen
Xctle padp padn slp sln ib_ctle vdd vss ctle
Xsd0 slp sln cki d0 d0b vdd vss sampler
Xsd1 slp sln ckib d1 d1b vdd vss sampler
Xse0 slp sln ckq e0 e0b vdd vss sampler
Xse1 slp sln ckqb e1 e1b vdd vss sampler
Xpd d0 d1 e0 e1 cki ckib upe dne upo dno vdd vss bbpd
Xdes d0 d1 upe dne upo dno cki ckib
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15
+ up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15
+ clk_word vdd vss deser
Xlim slp sln ib_lim din dinb vdd vss din_buf
Xfdf din dinb cki ckib ckq ckqb ckeb ckqeb fd_rst fd_upr vdd vss fd_faster
Xfds din dinb cki ckq fd_rst fd_dnr vdd vss fd_slower
Xfsw fd_upr fd_dnr fd_en clk_word fd_up fd_dn fd_rst vdd vss fd_sw
Xdac ib_dac code0 code1 code2 code3 code4 code5 code6 code7 vbn vbp vdd vss idac
Xring vbn vbp band0 band1 p1p p1n p2p p2n p3p p3n p4p p4n vdd vss ring
Xbi p1p p1n cki vdd vss clk_buf
Xbib p1n p1p ckib vdd vss clk_buf
Xbq p3p p3n ckq vdd vss clk_buf
Xbqb p3n p3p ckqb vdd vss clk_buf
* clk_mix: ckeb = ckib pulled toward p4p and ckqeb = ckqb pulled toward p2n (fd_faster's window
* ends). Every ring tap carries one clk_mix input: p1 and p3 a main one (weight 0.75), p2 and p4
* an earlier one (weight 0.25); no dummies: stages 1 and 3 stay alike, and 2 and 4, so cki and
* ckq stay a quarter period apart (spice/clk_mix.sp)
Xbe p1n p4p p1p p4n ckeb vdd vss clk_mix
Xbqe p3n p2n p3p p2p ckqeb vdd vss clk_mix
.ends rx_slice
