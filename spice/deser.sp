* deser: 1:16 deserialiser of the data (d0, d1) and of the votes (upe/upo, dne/dno), with the
* divide-by-8 word clock clk_word (500 MHz).
* Topology: no shift registers. A 4-bit Johnson counter on ckib (self-correcting feedback) names
* the eight cki periods of a word (slots 0..7); its state changes 16 to 40 ps after cki falls, so
* each slot's window is its state gated with cki: w<k> is high in the high half of cki period k.
* Each bit is captured once, straight from its stream, by a transmission gate opened by its
* slot's window (42 captures, slots 0..6), and held there. In the high half of slot 7 the retime
* pulse p opens one clocked-inverter latch per output (48): every capture is closed and stable
* then (slot 0 reopens half a period after p closes), and the six bits of slot 7 pass straight
* from their streams through the retime latches. Each retime latch drives an inner node r_<out>,
* held for the rest of the word, and an inverter drives the output from it: the 48 outputs are
* static (driven rail to rail at every instant), not the held nodes themselves.
* Streams: d0, d1 and the four votes enter through a buffer of two inverters each (d0s, d1s,
* upes ...: the captures hold the bits true, the retime latch inverts, the output inverter
* restores); d1 then goes through one flip-flop on cki (d1 of period n is on the cki grid in
* period n+1). Bit 0 of each word (data0, up0, dn0) comes from slot 7 of the previous word: a
* clocked inverter on p holds it, an inverter and a capture in slot 1 (up0: 3, dn0: 5) bring it
* into this word.
* Word at a rising edge of clk_word (index grows with arrival time): data(2k) = d0 and
* data(2k+1) = d1 of the k-th cki period of the word; data0 is the d0 decided on the cki edge
* eight periods before the cki edge that raises clk_word, data15 the d1 decided on the ckib edge
* half a period before it. up(2k), dn(2k) are the even-edge votes (upe, dne) of period k, up(2k+1),
* dn(2k+1) its odd edge (upo, dno, which the bbpd gives one cki period after upe/dne). The vote
* word lags the data word by ONE cki period (the old shift-register cell: two).
* Word clock: bit x2 of the counter's next state on a flip-flop on cki, inverted: clk_word is high
* in slots 7, 0, 1, 2 (duty 0.50) and rises with the cki edge that starts slot 7, and
* p = cki and x3 and clk_word, so p can't open before clk_word rises. clk_word rises 22.0 / 28.0 /
* 18.7 ps after the rising vdd/2 crossing of cki (at this cell's pin) that raises it, and falls
* 23.2 / 30.7 / 19.1 ps after the one that lowers it (tt / ss / ff; skacq.datapath.clk_word_delay:
* python3 -m skacq.datapath --clk-word --corner C, this cell on two real clk_buf with the slice's
* other clock loads, clk_word loaded by the real fd_sw, commit d1df416; the link model's
* clk_word_delay_s); 17.3 ps rising at ff 0 C and 29.9 ps at ss 100 C (the same function with
* the header's temperature changed). About 80 to 115 CPU s a corner.
* Figures from here on: junction areas on every device, bench datapath_prbs (python3 -m
* skacq.datapath --corner C, commit e2f1323), tt / ss / ff, unless marked otherwise. The words
* change 42.5 to 52.4 ps after each rising edge of clk_word at tt (55.1 to 67.7 ss, 34.9 to 43.5
* ff) and hold rail to rail for the rest of the 2 ns word: at the read instant (50 ps before the
* next edge) highs are within 0.03 mV of vdd and lows within 0.02 mV of 0 V at every corner.
* Dynamic nodes that remain: the capture nodes (held up to 1.6 ns, from the slot-0 window to p),
* the retime latches' inner nodes r_<out> (held a word, each before one inverter) and the C2MOS
* nodes of the flip-flops (a half period). Held by device leakage alone, a capture's high sits at
* most 15 / 12 / 45 mV under vdd (leakage grows hot; a vote captured late in its window charges
* the node less) and its low at most -3 / -4 / +27 mV from 0 V when p closes on it; the inner
* nodes stay between -5 mV and 0.745 V, lows under 21 mV at ff (the edges of p couple onto
* them) (no shunt).
* Start-up: no reset port. The counter's feedback x0 <- not((x2 and not x0) or x3) equals
* not x3 on the 8-state cycle and brings each of the 8 other states into it within 5 cki periods,
* so clk_word starts by itself from any state; every capture and retime latch is rewritten once
* a word. No .ic and no `.option rshunt`: decks start it with `uic` from 0 V (its operating point
* with static clocks does not converge: doc/notes/datapath-operating-point.md). The two words read
* in the first 4.5 ns hold start states (bench datapath_prbs, every corner).
* Timing at 4 GHz, slack at the 50 % crossings (tt / ss / ff, ps):
*   captures (window closes on the cki fall) d0, upe, dne    setup  68 /  51 /  77, hold 152 / 161 / 148
*   captures of d1 (flip-flop), upo, dno                     setup  71 /  54 /  81, hold 118 / 116 / 119
*   d1 flip-flop on cki                                       setup  71 /  55 /  81, hold 170 / 184 / 162
*   retime on p, captured bits (slot 0 reopens after p)     hold 134 / 139 / 130 (setup > 1.5 ns)
*   retime on p, slot-7 bits straight from the streams      setup  90 /  78 /  96, hold 117 / 116 / 118
*   bit-0 latch on p (d0, upe, dne)                           setup  73 /  56 /  83, hold 153 / 161 / 148
*   counter state after the cki fall that closes a window      33 /  44 /  27, settled  91 /  80 /  97 before cki rises
* At ss 100 C (the header's temperature changed) the captures' setups read 44 / 45 ps and every
* output is at its rail at the read instant; at ss with every wire load doubled (cwire 0.3 fF, a
* copy of these cells, commit 940947f with the vote buffers of e2f1323) 34 / 35 ps, the bit-0
* latch 34 ps, every output at its rail, the lowest capture high 0.511 V. Without junction areas
* the captures' setups read 84 / 72 / 90 and 88 / 77 / 94 ps; with them and the stream buffers at 1
* fin, 60 / 40 / 72 and 64 / 43 / 75 ps, and a vote's capture at ss reached only 0.549 V (same
* bench, commit 2b761d2): the seven capture gates on each stream add their junctions to its
* buffer's load (doc/notes/datapath-junctions.md).
* The race between the counter and the falling cki edge can only open the next slot's window
* for an instant at the end of a window; that is harmless for captures (rewritten in their own
* slot) and is removed where it is not: the slot-0 window is also held shut by pb while p is
* high, and p needs clk_word, which rises only with the cki edge that starts slot 7.
* Sizes: transmission gates 1 fin: a capture node is one 1-fin gate pair and its wire (about
* 0.3 fF), charged within the 125 ps window from its stream. Stream buffers: for d0 and d1 a
* 1-fin first inverter, so the samplers see one 1-fin gate pair as before, then 2 fins for d0
* (it drives seven capture gates, whose junctions load it, and the bit-0 latch) and 1 fin for d1
* (its flip-flop only); for the four votes 2 fins, then 4 fins: a vote is launched by the rising
* cki edge and captured before the falling one, a half period, and with every wire load doubled
* at ss the 1- and 2-fin buffers delivered it after the window had closed
* (doc/notes/datapath-junctions.md), so the bbpd's vote gates see a 2-fin gate pair. The d1
* flip-flop's slave is 2 fins (d1f drives seven capture gates and a retime latch). Only one
* capture gate of a stream is open at a time. Retime latches 1 fin: each drives one 1-fin inverter; output inverters 1 fin:
* each drives its output wire and the consumer's gate. p and pb inverters 6 fins: 51 one-fin gates
* each (about 1.7 fF), so that p closes within about 20 ps of the cki fall; the p gate 2 fins
* drives them. Window gates and counter 1 fin: each drives at most seven 1-fin gates. clk_word
* inverter 4 fins for the slice's word-clock net and the p gate.
* Clock input capacitance on cki/ckib 1.09/0.42 fF tt, 0.96/0.37 fF ss, 1.28/0.48 fF ff (charge over one rising edge /
* vdd); supply current 24.2 uA tt, 22.3 uA ss, 28.0 uA ff (16.5 / 15.3 / 19.2 uA without junction
* areas). 560 transistors: 452 before the output inverters (96) and the stream buffers' second
* inverters (12).
* the per-fin junction rule (a_fin, p_fin) that every device line reads: spice/junction.spice
.include junction.spice
.subckt deser d0 d1 upe dne upo dno cki ckib
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15
+ up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 clk_word vdd vss
* inverter
.subckt deser_inv a y vdd vss nf=1
NP y a vdd vdd pmos_lvt nfin={nf} l=20n asej={nf*a_fin} adej={nf*a_fin} psej={nf*p_fin} pdej={nf*p_fin}   $ nf fins a side
NN y a vss vss nmos_lvt nfin={nf} l=20n asej={nf*a_fin} adej={nf*a_fin} psej={nf*p_fin} pdej={nf*p_fin}
.ends deser_inv
* clocked inverter (C2MOS latch stage): y = not a while en is high (enb low), held on y otherwise
.subckt deser_cinv a en enb y vdd vss nf=1
NP1 n1 a   vdd vdd pmos_lvt nfin={nf} l=20n asej={nf*a_fin} adej={nf*a_fin} psej={nf*p_fin} pdej={nf*p_fin}   $ data
NP2 y  enb n1  vdd pmos_lvt nfin={nf} l=20n asej={nf*a_fin} adej={nf*a_fin} psej={nf*p_fin} pdej={nf*p_fin}   $ clock, next to the output
NN2 y  en  n2  vss nmos_lvt nfin={nf} l=20n asej={nf*a_fin} adej={nf*a_fin} psej={nf*p_fin} pdej={nf*p_fin}   $ clock, next to the output
NN1 n2 a   vss vss nmos_lvt nfin={nf} l=20n asej={nf*a_fin} adej={nf*a_fin} psej={nf*p_fin} pdej={nf*p_fin}   $ data
Cw_n1 n1 vss {cwire*cap_scale}   $ wire load, every local net
Cw_n2 n2 vss {cwire*cap_scale}
.ends deser_cinv
* transmission gate: a and b joined while en is high (enb low)
.subckt deser_tg a b en enb vdd vss
NN a en  b vss nmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}
NP a enb b vdd pmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}
.ends deser_tg
* C2MOS master-slave D flip-flop, rising edge of ck (ckb its complement): master transparent
* while ck is low, slave while ck is high; s = d, driven while ck is high, held while ck is low.
.subckt deser_ff d ck ckb s vdd vss nf=1
NMP1 n1 d   vdd vdd pmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}   $ master, data
NMP2 m  ck  n1  vdd pmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}   $ master, clock
NMN2 m  ckb n2  vss nmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}   $ master, clock
NMN1 n2 d   vss vss nmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}   $ master, data
NSP1 n3 m   vdd vdd pmos_lvt nfin={nf} l=20n asej={nf*a_fin} adej={nf*a_fin} psej={nf*p_fin} pdej={nf*p_fin}   $ slave, data
NSP2 s  ckb n3  vdd pmos_lvt nfin={nf} l=20n asej={nf*a_fin} adej={nf*a_fin} psej={nf*p_fin} pdej={nf*p_fin}   $ slave, clock
NSN2 s  ck  n4  vss nmos_lvt nfin={nf} l=20n asej={nf*a_fin} adej={nf*a_fin} psej={nf*p_fin} pdej={nf*p_fin}   $ slave, clock
NSN1 n4 m   vss vss nmos_lvt nfin={nf} l=20n asej={nf*a_fin} adej={nf*a_fin} psej={nf*p_fin} pdej={nf*p_fin}   $ slave, data
Cw_n1 n1 vss {cwire*cap_scale}   $ wire load, every local net
Cw_n2 n2 vss {cwire*cap_scale}
Cw_m  m  vss {cwire*cap_scale}
Cw_n3 n3 vss {cwire*cap_scale}
Cw_n4 n4 vss {cwire*cap_scale}
.ends deser_ff
* window gate: yb = not (a and b and ck); ck on the NMOS next to the output, so that the window
* opens as soon as ck rises (a and b settled half a period before)
.subckt deser_nand3 a b ck yb vdd vss nf=1
NPA yb a  vdd vdd pmos_lvt nfin={nf} l=20n asej={nf*a_fin} adej={nf*a_fin} psej={nf*p_fin} pdej={nf*p_fin}
NPB yb b  vdd vdd pmos_lvt nfin={nf} l=20n asej={nf*a_fin} adej={nf*a_fin} psej={nf*p_fin} pdej={nf*p_fin}
NPC yb ck vdd vdd pmos_lvt nfin={nf} l=20n asej={nf*a_fin} adej={nf*a_fin} psej={nf*p_fin} pdej={nf*p_fin}   $ closes the window on the falling ck edge
NNC yb ck x1  vss nmos_lvt nfin={nf} l=20n asej={nf*a_fin} adej={nf*a_fin} psej={nf*p_fin} pdej={nf*p_fin}
NNB x1 b  x2  vss nmos_lvt nfin={nf} l=20n asej={nf*a_fin} adej={nf*a_fin} psej={nf*p_fin} pdej={nf*p_fin}
NNA x2 a  vss vss nmos_lvt nfin={nf} l=20n asej={nf*a_fin} adej={nf*a_fin} psej={nf*p_fin} pdej={nf*p_fin}
Cw_x1 x1 vss {cwire*cap_scale}   $ wire load, every local net
Cw_x2 x2 vss {cwire*cap_scale}
.ends deser_nand3
* slot-0 window gate: yb = not (a and b and m and ck); m = pb holds it shut while the retime
* latches are still open at the end of period 7, whatever the race between the counter and cki
.subckt deser_nand4 a b m ck yb vdd vss nf=1
NPA yb a  vdd vdd pmos_lvt nfin={nf} l=20n asej={nf*a_fin} adej={nf*a_fin} psej={nf*p_fin} pdej={nf*p_fin}
NPB yb b  vdd vdd pmos_lvt nfin={nf} l=20n asej={nf*a_fin} adej={nf*a_fin} psej={nf*p_fin} pdej={nf*p_fin}
NPM yb m  vdd vdd pmos_lvt nfin={nf} l=20n asej={nf*a_fin} adej={nf*a_fin} psej={nf*p_fin} pdej={nf*p_fin}
NPC yb ck vdd vdd pmos_lvt nfin={nf} l=20n asej={nf*a_fin} adej={nf*a_fin} psej={nf*p_fin} pdej={nf*p_fin}
NNC yb ck x1  vss nmos_lvt nfin={nf} l=20n asej={nf*a_fin} adej={nf*a_fin} psej={nf*p_fin} pdej={nf*p_fin}
NNM x1 m  x2  vss nmos_lvt nfin={nf} l=20n asej={nf*a_fin} adej={nf*a_fin} psej={nf*p_fin} pdej={nf*p_fin}
NNB x2 b  x3  vss nmos_lvt nfin={nf} l=20n asej={nf*a_fin} adej={nf*a_fin} psej={nf*p_fin} pdej={nf*p_fin}
NNA x3 a  vss vss nmos_lvt nfin={nf} l=20n asej={nf*a_fin} adej={nf*a_fin} psej={nf*p_fin} pdej={nf*p_fin}
Cw_x1 x1 vss {cwire*cap_scale}   $ wire load, every local net
Cw_x2 x2 vss {cwire*cap_scale}
Cw_x3 x3 vss {cwire*cap_scale}
.ends deser_nand4
* y = not ((a and b) or c): the counter's feedback, which folds every illegal state into the cycle
.subckt deser_aoi21 a b c y vdd vss
NPA xp a vdd vdd pmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}
NPB xp b vdd vdd pmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}
NPC y  c xp  vdd pmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}
NNA y  a xn  vss nmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}
NNB xn b vss vss nmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}
NNC y  c vss vss nmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}
Cw_xp xp vss {cwire*cap_scale}   $ wire load, every local net
Cw_xn xn vss {cwire*cap_scale}
.ends deser_aoi21
* word counter: 4-stage Johnson counter on ckib (state changes just after each falling cki edge),
* static true and complement of every bit; feedback d0 = not((x2 and not x0) or x3), equal to
* not x3 on the 8-state cycle, returns every one of the 8 illegal states to it within 5 periods.
XJF jx2 jxb0 jx3 jd0 vdd vss deser_aoi21
XJ0 jd0 ckib cki js0 vdd vss deser_ff        $ bit 0
XJI0 js0 jxb0 vdd vss deser_inv nf=1        $ static complement
XJB0 jxb0 jx0 vdd vss deser_inv nf=1        $ static true
XJ1 jx0 ckib cki js1 vdd vss deser_ff        $ bit 1
XJI1 js1 jxb1 vdd vss deser_inv nf=1        $ static complement
XJB1 jxb1 jx1 vdd vss deser_inv nf=1        $ static true
XJ2 jx1 ckib cki js2 vdd vss deser_ff        $ bit 2
XJI2 js2 jxb2 vdd vss deser_inv nf=1        $ static complement
XJB2 jxb2 jx2 vdd vss deser_inv nf=1        $ static true
XJ3 jx2 ckib cki js3 vdd vss deser_ff        $ bit 3
XJI3 js3 jxb3 vdd vss deser_inv nf=1        $ static complement
XJB3 jxb3 jx3 vdd vss deser_inv nf=1        $ static true
* capture windows: w<k> high during the high half of cki period k of the word (k = 0..6),
* wb<k> its complement; the state is settled half a period before cki rises, so no glitch.
XW0 jxb0 jxb3 pb cki wb0 vdd vss deser_nand4 nf=1   $ slot 0, shut while p is high
XWI0 wb0 w0 vdd vss deser_inv nf=1
XW1 jx0 jxb1 cki wb1 vdd vss deser_nand3 nf=1   $ slot 1
XWI1 wb1 w1 vdd vss deser_inv nf=1
XW2 jx1 jxb2 cki wb2 vdd vss deser_nand3 nf=1   $ slot 2
XWI2 wb2 w2 vdd vss deser_inv nf=1
XW3 jx2 jxb3 cki wb3 vdd vss deser_nand3 nf=1   $ slot 3
XWI3 wb3 w3 vdd vss deser_inv nf=1
XW4 jx0 jx3 cki wb4 vdd vss deser_nand3 nf=1   $ slot 4
XWI4 wb4 w4 vdd vss deser_inv nf=1
XW5 jxb0 jx1 cki wb5 vdd vss deser_nand3 nf=1   $ slot 5
XWI5 wb5 w5 vdd vss deser_inv nf=1
XW6 jxb1 jx2 cki wb6 vdd vss deser_nand3 nf=1   $ slot 6
XWI6 wb6 w6 vdd vss deser_inv nf=1
* retime pulse p: the high half of cki period 7 (x3 and clk_word both high only in slot 7; clk_word
* rises with cki, so p can't open early); every capture of the word is closed and holds, and the
* bits of period 7 pass straight through the retime latches
XP jx3 cki clk_word pwb vdd vss deser_nand3 nf=2
XPI pwb p vdd vss deser_inv nf=6          $ p drives 51 NMOS gates
XPB p pb vdd vss deser_inv nf=6           $ pb drives 51 PMOS gates
* word clock: x2 of the next state, on a flip-flop on cki (the counter changes half a period
* away from either cki edge), inverted: clk_word is high in slots 7, 0, 1, 2 and rises with cki
XCW jx2 cki ckib cws vdd vss deser_ff nf=1
XCWI cws clk_word vdd vss deser_inv nf=4   $ drives the slice's word-clock net and the p gate
* stream inputs: a buffer of two inverters each (the load on the sampler and bbpd outputs stays
* one 1-fin gate pair); the captures hold the bits true, the retime latches invert them onto
* their inner nodes r_<out>, and the output inverters give them back true.
XI_d0 d0 d0x vdd vss deser_inv nf=1
XI2_d0 d0x d0s vdd vss deser_inv nf=2   $ drives the stream's seven capture gates and its bit-0 latch
XI_d1 d1 d1x vdd vss deser_inv nf=1
XI2_d1 d1x d1s vdd vss deser_inv nf=1
XI_upe upe upex vdd vss deser_inv nf=2   $ the vote streams' buffers 2 and 4 fins: their captures close half a period after the votes' launch
XI2_upe upex upes vdd vss deser_inv nf=4   $ drives the stream's seven capture gates and its bit-0 latch
XI_dne dne dnex vdd vss deser_inv nf=2   $ the vote streams' buffers 2 and 4 fins: their captures close half a period after the votes' launch
XI2_dne dnex dnes vdd vss deser_inv nf=4   $ drives the stream's seven capture gates and its bit-0 latch
XI_upo upo upox vdd vss deser_inv nf=2   $ the vote streams' buffers 2 and 4 fins: their captures close half a period after the votes' launch
XI2_upo upox upos vdd vss deser_inv nf=4   $ drives the stream's seven capture gates and its slot-7 retime latch
XI_dno dno dnox vdd vss deser_inv nf=2   $ the vote streams' buffers 2 and 4 fins: their captures close half a period after the votes' launch
XI2_dno dnox dnos vdd vss deser_inv nf=4   $ drives the stream's seven capture gates and its slot-7 retime latch
* d1 moves to the cki grid: one flip-flop on cki (d1f = d1 of the previous period)
XF_d1 d1s cki ckib d1f vdd vss deser_ff nf=2   $ slave 2 fins: d1f drives seven capture gates and a retime latch
* word data: even bits from d0s, odd bits from d1f; retime latch onto r_dataK, inverter to dataK
XC1_data0 d0s p pb c1_data0 vdd vss deser_cinv nf=1   $ period 7 of the previous word
XC1I_data0 c1_data0 c1b_data0 vdd vss deser_inv nf=1
XT_data0 c1b_data0 c_data0 w1 wb1 vdd vss deser_tg       $ slot 1
XT_data2 d0s c_data2 w0 wb0 vdd vss deser_tg   $ slot 0
XT_data4 d0s c_data4 w1 wb1 vdd vss deser_tg   $ slot 1
XT_data6 d0s c_data6 w2 wb2 vdd vss deser_tg   $ slot 2
XT_data8 d0s c_data8 w3 wb3 vdd vss deser_tg   $ slot 3
XT_data10 d0s c_data10 w4 wb4 vdd vss deser_tg   $ slot 4
XT_data12 d0s c_data12 w5 wb5 vdd vss deser_tg   $ slot 5
XT_data14 d0s c_data14 w6 wb6 vdd vss deser_tg   $ slot 6
XT_data1 d1f c_data1 w0 wb0 vdd vss deser_tg   $ slot 0
XT_data3 d1f c_data3 w1 wb1 vdd vss deser_tg   $ slot 1
XT_data5 d1f c_data5 w2 wb2 vdd vss deser_tg   $ slot 2
XT_data7 d1f c_data7 w3 wb3 vdd vss deser_tg   $ slot 3
XT_data9 d1f c_data9 w4 wb4 vdd vss deser_tg   $ slot 4
XT_data11 d1f c_data11 w5 wb5 vdd vss deser_tg   $ slot 5
XT_data13 d1f c_data13 w6 wb6 vdd vss deser_tg   $ slot 6
XR_data0 c_data0 p pb r_data0 vdd vss deser_cinv nf=1
XO_data0 r_data0 data0 vdd vss deser_inv nf=1
XR_data1 c_data1 p pb r_data1 vdd vss deser_cinv nf=1
XO_data1 r_data1 data1 vdd vss deser_inv nf=1
XR_data2 c_data2 p pb r_data2 vdd vss deser_cinv nf=1
XO_data2 r_data2 data2 vdd vss deser_inv nf=1
XR_data3 c_data3 p pb r_data3 vdd vss deser_cinv nf=1
XO_data3 r_data3 data3 vdd vss deser_inv nf=1
XR_data4 c_data4 p pb r_data4 vdd vss deser_cinv nf=1
XO_data4 r_data4 data4 vdd vss deser_inv nf=1
XR_data5 c_data5 p pb r_data5 vdd vss deser_cinv nf=1
XO_data5 r_data5 data5 vdd vss deser_inv nf=1
XR_data6 c_data6 p pb r_data6 vdd vss deser_cinv nf=1
XO_data6 r_data6 data6 vdd vss deser_inv nf=1
XR_data7 c_data7 p pb r_data7 vdd vss deser_cinv nf=1
XO_data7 r_data7 data7 vdd vss deser_inv nf=1
XR_data8 c_data8 p pb r_data8 vdd vss deser_cinv nf=1
XO_data8 r_data8 data8 vdd vss deser_inv nf=1
XR_data9 c_data9 p pb r_data9 vdd vss deser_cinv nf=1
XO_data9 r_data9 data9 vdd vss deser_inv nf=1
XR_data10 c_data10 p pb r_data10 vdd vss deser_cinv nf=1
XO_data10 r_data10 data10 vdd vss deser_inv nf=1
XR_data11 c_data11 p pb r_data11 vdd vss deser_cinv nf=1
XO_data11 r_data11 data11 vdd vss deser_inv nf=1
XR_data12 c_data12 p pb r_data12 vdd vss deser_cinv nf=1
XO_data12 r_data12 data12 vdd vss deser_inv nf=1
XR_data13 c_data13 p pb r_data13 vdd vss deser_cinv nf=1
XO_data13 r_data13 data13 vdd vss deser_inv nf=1
XR_data14 c_data14 p pb r_data14 vdd vss deser_cinv nf=1
XO_data14 r_data14 data14 vdd vss deser_inv nf=1
XR_data15 d1f p pb r_data15 vdd vss deser_cinv nf=1
XO_data15 r_data15 data15 vdd vss deser_inv nf=1
* word up: even bits from upes, odd bits from upos
XC1_up0 upes p pb c1_up0 vdd vss deser_cinv nf=1   $ period 7 of the previous word
XC1I_up0 c1_up0 c1b_up0 vdd vss deser_inv nf=1
XT_up0 c1b_up0 c_up0 w3 wb3 vdd vss deser_tg       $ slot 3
XT_up2 upes c_up2 w0 wb0 vdd vss deser_tg   $ slot 0
XT_up4 upes c_up4 w1 wb1 vdd vss deser_tg   $ slot 1
XT_up6 upes c_up6 w2 wb2 vdd vss deser_tg   $ slot 2
XT_up8 upes c_up8 w3 wb3 vdd vss deser_tg   $ slot 3
XT_up10 upes c_up10 w4 wb4 vdd vss deser_tg   $ slot 4
XT_up12 upes c_up12 w5 wb5 vdd vss deser_tg   $ slot 5
XT_up14 upes c_up14 w6 wb6 vdd vss deser_tg   $ slot 6
XT_up1 upos c_up1 w0 wb0 vdd vss deser_tg   $ slot 0
XT_up3 upos c_up3 w1 wb1 vdd vss deser_tg   $ slot 1
XT_up5 upos c_up5 w2 wb2 vdd vss deser_tg   $ slot 2
XT_up7 upos c_up7 w3 wb3 vdd vss deser_tg   $ slot 3
XT_up9 upos c_up9 w4 wb4 vdd vss deser_tg   $ slot 4
XT_up11 upos c_up11 w5 wb5 vdd vss deser_tg   $ slot 5
XT_up13 upos c_up13 w6 wb6 vdd vss deser_tg   $ slot 6
XR_up0 c_up0 p pb r_up0 vdd vss deser_cinv nf=1
XO_up0 r_up0 up0 vdd vss deser_inv nf=1
XR_up1 c_up1 p pb r_up1 vdd vss deser_cinv nf=1
XO_up1 r_up1 up1 vdd vss deser_inv nf=1
XR_up2 c_up2 p pb r_up2 vdd vss deser_cinv nf=1
XO_up2 r_up2 up2 vdd vss deser_inv nf=1
XR_up3 c_up3 p pb r_up3 vdd vss deser_cinv nf=1
XO_up3 r_up3 up3 vdd vss deser_inv nf=1
XR_up4 c_up4 p pb r_up4 vdd vss deser_cinv nf=1
XO_up4 r_up4 up4 vdd vss deser_inv nf=1
XR_up5 c_up5 p pb r_up5 vdd vss deser_cinv nf=1
XO_up5 r_up5 up5 vdd vss deser_inv nf=1
XR_up6 c_up6 p pb r_up6 vdd vss deser_cinv nf=1
XO_up6 r_up6 up6 vdd vss deser_inv nf=1
XR_up7 c_up7 p pb r_up7 vdd vss deser_cinv nf=1
XO_up7 r_up7 up7 vdd vss deser_inv nf=1
XR_up8 c_up8 p pb r_up8 vdd vss deser_cinv nf=1
XO_up8 r_up8 up8 vdd vss deser_inv nf=1
XR_up9 c_up9 p pb r_up9 vdd vss deser_cinv nf=1
XO_up9 r_up9 up9 vdd vss deser_inv nf=1
XR_up10 c_up10 p pb r_up10 vdd vss deser_cinv nf=1
XO_up10 r_up10 up10 vdd vss deser_inv nf=1
XR_up11 c_up11 p pb r_up11 vdd vss deser_cinv nf=1
XO_up11 r_up11 up11 vdd vss deser_inv nf=1
XR_up12 c_up12 p pb r_up12 vdd vss deser_cinv nf=1
XO_up12 r_up12 up12 vdd vss deser_inv nf=1
XR_up13 c_up13 p pb r_up13 vdd vss deser_cinv nf=1
XO_up13 r_up13 up13 vdd vss deser_inv nf=1
XR_up14 c_up14 p pb r_up14 vdd vss deser_cinv nf=1
XO_up14 r_up14 up14 vdd vss deser_inv nf=1
XR_up15 upos p pb r_up15 vdd vss deser_cinv nf=1
XO_up15 r_up15 up15 vdd vss deser_inv nf=1
* word dn: even bits from dnes, odd bits from dnos
XC1_dn0 dnes p pb c1_dn0 vdd vss deser_cinv nf=1   $ period 7 of the previous word
XC1I_dn0 c1_dn0 c1b_dn0 vdd vss deser_inv nf=1
XT_dn0 c1b_dn0 c_dn0 w5 wb5 vdd vss deser_tg       $ slot 5
XT_dn2 dnes c_dn2 w0 wb0 vdd vss deser_tg   $ slot 0
XT_dn4 dnes c_dn4 w1 wb1 vdd vss deser_tg   $ slot 1
XT_dn6 dnes c_dn6 w2 wb2 vdd vss deser_tg   $ slot 2
XT_dn8 dnes c_dn8 w3 wb3 vdd vss deser_tg   $ slot 3
XT_dn10 dnes c_dn10 w4 wb4 vdd vss deser_tg   $ slot 4
XT_dn12 dnes c_dn12 w5 wb5 vdd vss deser_tg   $ slot 5
XT_dn14 dnes c_dn14 w6 wb6 vdd vss deser_tg   $ slot 6
XT_dn1 dnos c_dn1 w0 wb0 vdd vss deser_tg   $ slot 0
XT_dn3 dnos c_dn3 w1 wb1 vdd vss deser_tg   $ slot 1
XT_dn5 dnos c_dn5 w2 wb2 vdd vss deser_tg   $ slot 2
XT_dn7 dnos c_dn7 w3 wb3 vdd vss deser_tg   $ slot 3
XT_dn9 dnos c_dn9 w4 wb4 vdd vss deser_tg   $ slot 4
XT_dn11 dnos c_dn11 w5 wb5 vdd vss deser_tg   $ slot 5
XT_dn13 dnos c_dn13 w6 wb6 vdd vss deser_tg   $ slot 6
XR_dn0 c_dn0 p pb r_dn0 vdd vss deser_cinv nf=1
XO_dn0 r_dn0 dn0 vdd vss deser_inv nf=1
XR_dn1 c_dn1 p pb r_dn1 vdd vss deser_cinv nf=1
XO_dn1 r_dn1 dn1 vdd vss deser_inv nf=1
XR_dn2 c_dn2 p pb r_dn2 vdd vss deser_cinv nf=1
XO_dn2 r_dn2 dn2 vdd vss deser_inv nf=1
XR_dn3 c_dn3 p pb r_dn3 vdd vss deser_cinv nf=1
XO_dn3 r_dn3 dn3 vdd vss deser_inv nf=1
XR_dn4 c_dn4 p pb r_dn4 vdd vss deser_cinv nf=1
XO_dn4 r_dn4 dn4 vdd vss deser_inv nf=1
XR_dn5 c_dn5 p pb r_dn5 vdd vss deser_cinv nf=1
XO_dn5 r_dn5 dn5 vdd vss deser_inv nf=1
XR_dn6 c_dn6 p pb r_dn6 vdd vss deser_cinv nf=1
XO_dn6 r_dn6 dn6 vdd vss deser_inv nf=1
XR_dn7 c_dn7 p pb r_dn7 vdd vss deser_cinv nf=1
XO_dn7 r_dn7 dn7 vdd vss deser_inv nf=1
XR_dn8 c_dn8 p pb r_dn8 vdd vss deser_cinv nf=1
XO_dn8 r_dn8 dn8 vdd vss deser_inv nf=1
XR_dn9 c_dn9 p pb r_dn9 vdd vss deser_cinv nf=1
XO_dn9 r_dn9 dn9 vdd vss deser_inv nf=1
XR_dn10 c_dn10 p pb r_dn10 vdd vss deser_cinv nf=1
XO_dn10 r_dn10 dn10 vdd vss deser_inv nf=1
XR_dn11 c_dn11 p pb r_dn11 vdd vss deser_cinv nf=1
XO_dn11 r_dn11 dn11 vdd vss deser_inv nf=1
XR_dn12 c_dn12 p pb r_dn12 vdd vss deser_cinv nf=1
XO_dn12 r_dn12 dn12 vdd vss deser_inv nf=1
XR_dn13 c_dn13 p pb r_dn13 vdd vss deser_cinv nf=1
XO_dn13 r_dn13 dn13 vdd vss deser_inv nf=1
XR_dn14 c_dn14 p pb r_dn14 vdd vss deser_cinv nf=1
XO_dn14 r_dn14 dn14 vdd vss deser_inv nf=1
XR_dn15 dnos p pb r_dn15 vdd vss deser_cinv nf=1
XO_dn15 r_dn15 dn15 vdd vss deser_inv nf=1
* wire load, every local and output net
Cw_jd0 jd0 vss {cwire*cap_scale}
Cw_js0 js0 vss {cwire*cap_scale}
Cw_jxb0 jxb0 vss {cwire*cap_scale}
Cw_jx0 jx0 vss {cwire*cap_scale}
Cw_js1 js1 vss {cwire*cap_scale}
Cw_jxb1 jxb1 vss {cwire*cap_scale}
Cw_jx1 jx1 vss {cwire*cap_scale}
Cw_js2 js2 vss {cwire*cap_scale}
Cw_jxb2 jxb2 vss {cwire*cap_scale}
Cw_jx2 jx2 vss {cwire*cap_scale}
Cw_js3 js3 vss {cwire*cap_scale}
Cw_jxb3 jxb3 vss {cwire*cap_scale}
Cw_jx3 jx3 vss {cwire*cap_scale}
Cw_wb0 wb0 vss {cwire*cap_scale}
Cw_w0 w0 vss {cwire*cap_scale}
Cw_wb1 wb1 vss {cwire*cap_scale}
Cw_w1 w1 vss {cwire*cap_scale}
Cw_wb2 wb2 vss {cwire*cap_scale}
Cw_w2 w2 vss {cwire*cap_scale}
Cw_wb3 wb3 vss {cwire*cap_scale}
Cw_w3 w3 vss {cwire*cap_scale}
Cw_wb4 wb4 vss {cwire*cap_scale}
Cw_w4 w4 vss {cwire*cap_scale}
Cw_wb5 wb5 vss {cwire*cap_scale}
Cw_w5 w5 vss {cwire*cap_scale}
Cw_wb6 wb6 vss {cwire*cap_scale}
Cw_w6 w6 vss {cwire*cap_scale}
Cw_pwb pwb vss {cwire*cap_scale}
Cw_p p vss {cwire*cap_scale}
Cw_pb pb vss {cwire*cap_scale}
Cw_cws cws vss {cwire*cap_scale}
Cw_clk_word clk_word vss {cwire*cap_scale}
Cw_d0n d0s vss {cwire*cap_scale}
Cw_d1n d1s vss {cwire*cap_scale}
Cw_upen upes vss {cwire*cap_scale}
Cw_dnen dnes vss {cwire*cap_scale}
Cw_upon upos vss {cwire*cap_scale}
Cw_dnon dnos vss {cwire*cap_scale}
Cw_d1f d1f vss {cwire*cap_scale}
Cw_c1_data0 c1_data0 vss {cwire*cap_scale}
Cw_c1b_data0 c1b_data0 vss {cwire*cap_scale}
Cw_c_data0 c_data0 vss {cwire*cap_scale}
Cw_c_data2 c_data2 vss {cwire*cap_scale}
Cw_c_data4 c_data4 vss {cwire*cap_scale}
Cw_c_data6 c_data6 vss {cwire*cap_scale}
Cw_c_data8 c_data8 vss {cwire*cap_scale}
Cw_c_data10 c_data10 vss {cwire*cap_scale}
Cw_c_data12 c_data12 vss {cwire*cap_scale}
Cw_c_data14 c_data14 vss {cwire*cap_scale}
Cw_c_data1 c_data1 vss {cwire*cap_scale}
Cw_c_data3 c_data3 vss {cwire*cap_scale}
Cw_c_data5 c_data5 vss {cwire*cap_scale}
Cw_c_data7 c_data7 vss {cwire*cap_scale}
Cw_c_data9 c_data9 vss {cwire*cap_scale}
Cw_c_data11 c_data11 vss {cwire*cap_scale}
Cw_c_data13 c_data13 vss {cwire*cap_scale}
Cw_d0x d0x vss {cwire*cap_scale}
Cw_d1x d1x vss {cwire*cap_scale}
Cw_upex upex vss {cwire*cap_scale}
Cw_dnex dnex vss {cwire*cap_scale}
Cw_upox upox vss {cwire*cap_scale}
Cw_dnox dnox vss {cwire*cap_scale}
Cw_r_data0 r_data0 vss {cwire*cap_scale}
Cw_r_data1 r_data1 vss {cwire*cap_scale}
Cw_r_data2 r_data2 vss {cwire*cap_scale}
Cw_r_data3 r_data3 vss {cwire*cap_scale}
Cw_r_data4 r_data4 vss {cwire*cap_scale}
Cw_r_data5 r_data5 vss {cwire*cap_scale}
Cw_r_data6 r_data6 vss {cwire*cap_scale}
Cw_r_data7 r_data7 vss {cwire*cap_scale}
Cw_r_data8 r_data8 vss {cwire*cap_scale}
Cw_r_data9 r_data9 vss {cwire*cap_scale}
Cw_r_data10 r_data10 vss {cwire*cap_scale}
Cw_r_data11 r_data11 vss {cwire*cap_scale}
Cw_r_data12 r_data12 vss {cwire*cap_scale}
Cw_r_data13 r_data13 vss {cwire*cap_scale}
Cw_r_data14 r_data14 vss {cwire*cap_scale}
Cw_r_data15 r_data15 vss {cwire*cap_scale}
Cw_r_up0 r_up0 vss {cwire*cap_scale}
Cw_r_up1 r_up1 vss {cwire*cap_scale}
Cw_r_up2 r_up2 vss {cwire*cap_scale}
Cw_r_up3 r_up3 vss {cwire*cap_scale}
Cw_r_up4 r_up4 vss {cwire*cap_scale}
Cw_r_up5 r_up5 vss {cwire*cap_scale}
Cw_r_up6 r_up6 vss {cwire*cap_scale}
Cw_r_up7 r_up7 vss {cwire*cap_scale}
Cw_r_up8 r_up8 vss {cwire*cap_scale}
Cw_r_up9 r_up9 vss {cwire*cap_scale}
Cw_r_up10 r_up10 vss {cwire*cap_scale}
Cw_r_up11 r_up11 vss {cwire*cap_scale}
Cw_r_up12 r_up12 vss {cwire*cap_scale}
Cw_r_up13 r_up13 vss {cwire*cap_scale}
Cw_r_up14 r_up14 vss {cwire*cap_scale}
Cw_r_up15 r_up15 vss {cwire*cap_scale}
Cw_r_dn0 r_dn0 vss {cwire*cap_scale}
Cw_r_dn1 r_dn1 vss {cwire*cap_scale}
Cw_r_dn2 r_dn2 vss {cwire*cap_scale}
Cw_r_dn3 r_dn3 vss {cwire*cap_scale}
Cw_r_dn4 r_dn4 vss {cwire*cap_scale}
Cw_r_dn5 r_dn5 vss {cwire*cap_scale}
Cw_r_dn6 r_dn6 vss {cwire*cap_scale}
Cw_r_dn7 r_dn7 vss {cwire*cap_scale}
Cw_r_dn8 r_dn8 vss {cwire*cap_scale}
Cw_r_dn9 r_dn9 vss {cwire*cap_scale}
Cw_r_dn10 r_dn10 vss {cwire*cap_scale}
Cw_r_dn11 r_dn11 vss {cwire*cap_scale}
Cw_r_dn12 r_dn12 vss {cwire*cap_scale}
Cw_r_dn13 r_dn13 vss {cwire*cap_scale}
Cw_r_dn14 r_dn14 vss {cwire*cap_scale}
Cw_r_dn15 r_dn15 vss {cwire*cap_scale}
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
Cw_c1_up0 c1_up0 vss {cwire*cap_scale}
Cw_c1b_up0 c1b_up0 vss {cwire*cap_scale}
Cw_c_up0 c_up0 vss {cwire*cap_scale}
Cw_c_up2 c_up2 vss {cwire*cap_scale}
Cw_c_up4 c_up4 vss {cwire*cap_scale}
Cw_c_up6 c_up6 vss {cwire*cap_scale}
Cw_c_up8 c_up8 vss {cwire*cap_scale}
Cw_c_up10 c_up10 vss {cwire*cap_scale}
Cw_c_up12 c_up12 vss {cwire*cap_scale}
Cw_c_up14 c_up14 vss {cwire*cap_scale}
Cw_c_up1 c_up1 vss {cwire*cap_scale}
Cw_c_up3 c_up3 vss {cwire*cap_scale}
Cw_c_up5 c_up5 vss {cwire*cap_scale}
Cw_c_up7 c_up7 vss {cwire*cap_scale}
Cw_c_up9 c_up9 vss {cwire*cap_scale}
Cw_c_up11 c_up11 vss {cwire*cap_scale}
Cw_c_up13 c_up13 vss {cwire*cap_scale}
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
Cw_c1_dn0 c1_dn0 vss {cwire*cap_scale}
Cw_c1b_dn0 c1b_dn0 vss {cwire*cap_scale}
Cw_c_dn0 c_dn0 vss {cwire*cap_scale}
Cw_c_dn2 c_dn2 vss {cwire*cap_scale}
Cw_c_dn4 c_dn4 vss {cwire*cap_scale}
Cw_c_dn6 c_dn6 vss {cwire*cap_scale}
Cw_c_dn8 c_dn8 vss {cwire*cap_scale}
Cw_c_dn10 c_dn10 vss {cwire*cap_scale}
Cw_c_dn12 c_dn12 vss {cwire*cap_scale}
Cw_c_dn14 c_dn14 vss {cwire*cap_scale}
Cw_c_dn1 c_dn1 vss {cwire*cap_scale}
Cw_c_dn3 c_dn3 vss {cwire*cap_scale}
Cw_c_dn5 c_dn5 vss {cwire*cap_scale}
Cw_c_dn7 c_dn7 vss {cwire*cap_scale}
Cw_c_dn9 c_dn9 vss {cwire*cap_scale}
Cw_c_dn11 c_dn11 vss {cwire*cap_scale}
Cw_c_dn13 c_dn13 vss {cwire*cap_scale}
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
