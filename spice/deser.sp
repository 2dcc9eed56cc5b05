* deser: 1:16 deserialiser of the data (d0, d1) and of the votes (upe/upo, dne/dno), with the
* divide-by-8 word clock clk_word (500 MHz at 8 Gb/s; 250 MHz at 4 Gb/s, cki 2 GHz, in the
* continuous-rate mode).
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
* p = cki and x3 and clk_word, so p can't open before clk_word rises. clk_word rises 22.83 / 28.88 /
* 19.47 ps after the rising vdd/2 crossing of cki (at this cell's pin) that raises it, and falls
* 23.76 / 31.25 / 19.72 ps after the one that lowers it (tt / ss / ff; skacq.datapath.clk_word_delay:
* python3 -m skacq.datapath --clk-word --corner C, this cell on two real clk_buf with the slice's
* other clock loads, clk_word loaded by the real fd_sw, uncommitted work tree on e035f78; the cell
* of 870130d, before the flavours below, gave the same to 0.001 ps; the link model's
* clk_word_delay_s); on d1df416 it read 22.0 / 28.0 / 18.7 ps rising, 17.3 ps at ff 0 C and 29.9 ps
* at ss 100 C (the same function with the header's temperature changed; not run since). About 25
* to 30 CPU s a corner.
* Figures from here on: junction areas on every device, bench datapath_prbs (python3 -m
* skacq.datapath --corner C, and --rate 4 for 4 Gb/s; uncommitted work tree on e035f78), tt / ss /
* ff, unless marked otherwise. The words change 49.9 to 54.8 ps after each rising edge of clk_word
* at tt (66.2 to 71.6 ss, 40.8 to 45.3 ff; the same to 0.2 ps at 4 Gb/s; 42.5 to 52.4 / 55.1 to
* 67.7 / 34.9 to 43.5 with every device lvt, commit e2f1323) and hold rail to rail for the rest of
* the word: at the read instant (50 ps before the next edge) highs are within 0.02 mV of vdd and
* lows within 0.01 mV of 0 V at every corner and both rates; every word read right at both rates
* (0 errors in 128 bits a run).
* Held levels. Dynamic nodes: the capture nodes (held seven cki periods, from the slot-0 window's
* close to p's: 1.75 ns at 8 Gb/s, 3.5 ns at 4 Gb/s), the p latches' nodes r_<out> and
* c1_<word>0 (from p's fall to its next rise: 1.875 / 3.75 ns) and the flip-flops' C2MOS nodes
* (half a cki period: 125 / 250 ps). Their readers, a 1-fin inverter or clocked inverter, switch
* at 0.338 / 0.324 / 0.354 V and 0.336 / 0.324 / 0.351 V (DC, input = output). Rule: a held level
* stays at least vdd/4 (184 mV at ff) from its reader's threshold at ff 100 C and 4 Gb/s, on a
* data pattern that holds each slot-0 capture against the opposite level of its stream for the
* whole hold, with the one device of its leak path at 4 sigma of the specification's mismatch law
* (1 fin: |Vt| 100 mV lower, its leak x11). vdd/4 holds the coupling that the kit's cards leave
* out (no overlap or fringe capacitance; the bench's own, up to 45 mV past the rails from the
* edges of p and the windows, is in the levels), 5 % of supply and the reader's own offset; 4
* sigma because 192 single 1-fin devices (90 in the 45 capture gates, 102 the clock devices of the
* 51 p latches) each decide a level: one part in four or five has one beyond 3 sigma, one in
* about 165 beyond 4.
* With every device lvt (the cell of 870130d) one 4-sigma device lost the bit: on that pattern at
* ff a capture's high fell to 0.301 V and a low rose to 0.722 V at 4 Gb/s; at 8 Gb/s a low rose
* to 0.453 V and an r_ low to 0.364 V (an lvt fin leaks 2.9 / 5.4 nA n / p at ff 100 C with vdd
* across it, and nothing else holds a 0.3 fF node). Hence the flavours: the data captures' gates
* (deser_tg) and the p latches' clock devices (deser_cinv) sram (0.035 / 0.21 nA), the vote
* captures' gates (deser_tgv) rvt (0.38 / 0.85 nA). On that pattern at 4 Gb/s ff with the 4-sigma
* devices the worst levels are 0.691 / 0.055 V for an sram capture, 0.729 / 0.047 V for r_, 0.718
* / 0.055 V for the flip-flops (a 4-sigma clock PMOS in two of them; they stay lvt, a half period
* being short): 296 mV or more from the threshold; 0.708 / 0.015, 0.728 / 0.025, 0.716 / 0.027 V
* at 8 Gb/s. An rvt capture gate there read 0.650 / 0.059 V with its NMOS at 4 sigma, and a low
* of 0.221 V with its PMOS at 4 sigma: the bit kept but 130 mV from the threshold, the rule met
* only to about 3.5 sigma. The votes take rvt for their timing: a vote reaches its stream late in
* its half-period window, and at ss with every wire load doubled the lowest vote capture reached
* 0.33 V through an sram gate (0.41 V rvt, 0.51 V lvt). These are scratch runs of this bench with
* that pattern in place of PRBS7 and delvtrand on the named devices (doc/notes/datapath-deser-4g.md).
* A keeper on every held node would have added 474 devices and loaded each node; this adds none.
* Held levels on PRBS7 (worst high / worst low, V; captures when p closes on them, r_ and c1_ over
* each word, flip-flops over each half period; tt / ss / ff, vdd 0.70 / 0.665 / 0.735 V):
*   captures    8 Gb/s  0.691 / -0.008   0.656 / -0.007   0.718 / -0.003
*               4 Gb/s  0.690 / -0.007   0.658 / -0.006   0.712 /  0.004
*   r_, c1_     8 Gb/s  0.693 /  0.006   0.655 /  0.014   0.728 /  0.005
*               4 Gb/s  0.694 /  0.003   0.659 /  0.004   0.729 /  0.005
*   flip-flops  8 Gb/s  0.687 /  0.019   0.641 /  0.022   0.719 /  0.024
*               4 Gb/s  0.688 /  0.019   0.654 /  0.017   0.718 /  0.024
* The lowest capture high is a vote's (rvt) at every corner and rate. The flip-flops' worst (the
* d1 flip-flop's master at tt and ss) is charge shared within the C2MOS stage, the same at both
* rates. With every device lvt (e2f1323, and 870130d at 4 Gb/s) the captures read 0.685 / 0.653 /
* 0.688 V high and -0.002 / -0.004 / 0.033 V low at 8 Gb/s, 0.668 / 0.061 V at 4 Gb/s ff (no shunt).
* Start-up: no reset port. The counter's feedback x0 <- not((x2 and not x0) or x3) equals
* not x3 on the 8-state cycle and brings each of the 8 other states into it within 5 cki periods,
* so clk_word starts by itself from any state; every capture and retime latch is rewritten once
* a word. No .ic and no `.option rshunt`: decks start it with `uic` from 0 V (its operating point
* with static clocks does not converge: doc/notes/datapath-operating-point.md). The two words read
* in the first 4.5 ns (9 ns at 4 Gb/s) hold start states (bench datapath_prbs, every corner).
* Timing at 4 GHz, slack at the 50 % crossings (tt / ss / ff, ps):
*   captures (window closes on the cki fall) d0, upe, dne    setup  68 /  51 /  77, hold 153 / 161 / 148
*   captures of d1 (flip-flop), upo, dno                     setup  71 /  54 /  80, hold 118 / 116 / 119
*   slot-0 capture nodes themselves (their gate's delay in)   setup  63 /  44 /  74 (65 / 47 / 75 lvt)
*   d1 flip-flop on cki                                       setup  71 /  55 /  81, hold 170 / 184 / 162
*   retime on p, captured bits (slot 0 reopens after p)     hold 139 / 146 / 134 (setup > 1.5 ns)
*   retime on p, slot-7 bits straight from the streams      setup  89 /  77 /  96, hold 118 / 117 / 118
*   bit-0 latch on p (d0, upe, dne)                           setup  73 /  56 /  83, hold 153 / 162 / 148
*   counter state after the cki fall that closes a window      33 /  44 /  27, settled  91 /  80 /  97 before cki rises
* At 2 GHz (4 Gb/s) each grows by about 125 ps (the half period is 125 ps longer): capture
* setups 193 / 176 / 202, the slot-0 capture nodes 188 / 170 / 199, counter settled 216 / 205 / 222.
* At ss with every wire load doubled (cwire 0.3 fF in the bench's header) the captures' setups
* read 34.0 / 34.2 ps, the slot-0 capture nodes 24.9 ps, the bit-0 latch 33.8 ps, every output is
* at its rail at the read instant and every word right, the lowest capture high 0.413 V (a vote's),
* the words change 83.7 to 99.2 ps after clk_word (34.4 / 34.6, 28.3, 34.4 ps, 0.511 V and 70.2 to
* 84.9 ps with every device lvt, the cell of 870130d). The figures below, to the end of this
* paragraph, are of the cell with every device lvt, not run again: at ss 100 C (the header's
* temperature changed) the captures' setups read 44 / 45 ps and every output is at its rail at
* the read instant; at ss with doubled wires on a copy of these cells (commit 940947f with the
* vote buffers of e2f1323) 34 / 35 ps, the bit-0 latch 34 ps, every output at its rail, the
* lowest capture high 0.511 V. Without junction areas
* the captures' setups read 84 / 72 / 90 and 88 / 77 / 94 ps; with them and the stream buffers at 1
* fin, 60 / 40 / 72 and 64 / 43 / 75 ps, and a vote's capture at ss reached only 0.549 V (same
* bench, commit 2b761d2): the seven capture gates on each stream add their junctions to its
* buffer's load (doc/notes/datapath-junctions.md).
* The race between the counter and the falling cki edge can only open the next slot's window
* for an instant at the end of a window; that is harmless for captures (rewritten in their own
* slot) and is removed where it is not: the slot-0 window is also held shut by pb while p is
* high, and p needs clk_word, which rises only with the cki edge that starts slot 7.
* Sizes: transmission gates 1 fin: a capture node is one 1-fin gate pair and its wire (about
* 0.3 fF), charged within the 125 ps window from its stream. Flavours: every device lvt but the
* data captures' gates and the p latches' clock devices, sram, and the vote captures' gates, rvt
* (held levels, above): an sram fin has 66 to 70 % of lvt's on current at ff and 55 to 63 % at
* ss, an rvt fin 80 to 85 %; the gates still settle their nodes within a few ps of their streams
* (slot-0 capture nodes' setup 44 ps at ss, above).
* Stream buffers: for d0 and d1 a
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
* vdd; at 4 Gb/s 0.03 to 0.06 fF more); supply current 23.5 uA tt, 21.5 uA ss, 27.1 uA ff at 8 Gb/s,
* 11.8 / 10.9 / 13.9 uA at 4 Gb/s (24.2 / 22.3 / 28.0 at 8 Gb/s with every device lvt; 16.5 / 15.3
* / 19.2 uA without junction areas). 560 transistors: 452 before the output inverters (96) and the
* stream buffers' second inverters (12); 132 of them sram, 60 rvt.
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
* clocked inverter (C2MOS latch stage): y = not a while en is high (enb low), held on y otherwise;
* the clock devices (the only off device between y and a rail while a's device is on) in the
* kit's sram flavour, its lowest-leakage one: y is held a word (header, 'Held levels')
.subckt deser_cinv a en enb y vdd vss nf=1
NP1 n1 a   vdd vdd pmos_lvt nfin={nf} l=20n asej={nf*a_fin} adej={nf*a_fin} psej={nf*p_fin} pdej={nf*p_fin}   $ data
NP2 y  enb n1  vdd pmos_sram nfin={nf} l=20n asej={nf*a_fin} adej={nf*a_fin} psej={nf*p_fin} pdej={nf*p_fin}   $ clock, next to the output; sram: y's hold leakage
NN2 y  en  n2  vss nmos_sram nfin={nf} l=20n asej={nf*a_fin} adej={nf*a_fin} psej={nf*p_fin} pdej={nf*p_fin}   $ clock, next to the output; sram: y's hold leakage
NN1 n2 a   vss vss nmos_lvt nfin={nf} l=20n asej={nf*a_fin} adej={nf*a_fin} psej={nf*p_fin} pdej={nf*p_fin}   $ data
Cw_n1 n1 vss {cwire*cap_scale}   $ wire load, every local net
Cw_n2 n2 vss {cwire*cap_scale}
.ends deser_cinv
* transmission gate of a data capture: a and b joined while en is high (enb low); both devices in
* the sram flavour, the kit's lowest-leakage one: the capture node b is held up to seven cki
* periods (header, 'Held levels')
.subckt deser_tg a b en enb vdd vss
NN a en  b vss nmos_sram nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}   $ sram: b's hold leakage
NP a enb b vdd pmos_sram nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}   $ sram: b's hold leakage
.ends deser_tg
* transmission gate of a vote capture: as deser_tg, both devices rvt: a vote reaches its stream
* late in its half-period window, and an sram gate was too slow for it at ss with every wire load
* doubled (header, 'Held levels')
.subckt deser_tgv a b en enb vdd vss
NN a en  b vss nmos_rvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}   $ rvt: b's hold leakage against the vote's timing
NP a enb b vdd pmos_rvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}   $ rvt: b's hold leakage against the vote's timing
.ends deser_tgv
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
XT_up0 c1b_up0 c_up0 w3 wb3 vdd vss deser_tgv       $ slot 3
XT_up2 upes c_up2 w0 wb0 vdd vss deser_tgv   $ slot 0
XT_up4 upes c_up4 w1 wb1 vdd vss deser_tgv   $ slot 1
XT_up6 upes c_up6 w2 wb2 vdd vss deser_tgv   $ slot 2
XT_up8 upes c_up8 w3 wb3 vdd vss deser_tgv   $ slot 3
XT_up10 upes c_up10 w4 wb4 vdd vss deser_tgv   $ slot 4
XT_up12 upes c_up12 w5 wb5 vdd vss deser_tgv   $ slot 5
XT_up14 upes c_up14 w6 wb6 vdd vss deser_tgv   $ slot 6
XT_up1 upos c_up1 w0 wb0 vdd vss deser_tgv   $ slot 0
XT_up3 upos c_up3 w1 wb1 vdd vss deser_tgv   $ slot 1
XT_up5 upos c_up5 w2 wb2 vdd vss deser_tgv   $ slot 2
XT_up7 upos c_up7 w3 wb3 vdd vss deser_tgv   $ slot 3
XT_up9 upos c_up9 w4 wb4 vdd vss deser_tgv   $ slot 4
XT_up11 upos c_up11 w5 wb5 vdd vss deser_tgv   $ slot 5
XT_up13 upos c_up13 w6 wb6 vdd vss deser_tgv   $ slot 6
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
XT_dn0 c1b_dn0 c_dn0 w5 wb5 vdd vss deser_tgv       $ slot 5
XT_dn2 dnes c_dn2 w0 wb0 vdd vss deser_tgv   $ slot 0
XT_dn4 dnes c_dn4 w1 wb1 vdd vss deser_tgv   $ slot 1
XT_dn6 dnes c_dn6 w2 wb2 vdd vss deser_tgv   $ slot 2
XT_dn8 dnes c_dn8 w3 wb3 vdd vss deser_tgv   $ slot 3
XT_dn10 dnes c_dn10 w4 wb4 vdd vss deser_tgv   $ slot 4
XT_dn12 dnes c_dn12 w5 wb5 vdd vss deser_tgv   $ slot 5
XT_dn14 dnes c_dn14 w6 wb6 vdd vss deser_tgv   $ slot 6
XT_dn1 dnos c_dn1 w0 wb0 vdd vss deser_tgv   $ slot 0
XT_dn3 dnos c_dn3 w1 wb1 vdd vss deser_tgv   $ slot 1
XT_dn5 dnos c_dn5 w2 wb2 vdd vss deser_tgv   $ slot 2
XT_dn7 dnos c_dn7 w3 wb3 vdd vss deser_tgv   $ slot 3
XT_dn9 dnos c_dn9 w4 wb4 vdd vss deser_tgv   $ slot 4
XT_dn11 dnos c_dn11 w5 wb5 vdd vss deser_tgv   $ slot 5
XT_dn13 dnos c_dn13 w6 wb6 vdd vss deser_tgv   $ slot 6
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
