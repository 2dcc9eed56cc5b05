* fd_sw: the SW latch of the bidirectional frequency detector and its flag outputs for the
* 500 MHz logic (Tho, Son, Kang, "A 200Mb/s ~ 3.2Gb/s Referenceless Clock and Data Recovery
* Circuit With Bidirectional Frequency Detector", IEICE Electronics Express, 2017, section 2.1,
* Figs. 2, 5 and 6).
*
* Taken from Fig. 2 and its text: a D-FF with D = VDD, clocked by UP and reset while EN is low,
* gives SW; SW steers a multiplexer that passes DN while SW is low and GND once SW is high, so
* after the first UP the long-run DN of Fig. 5 can no longer pull the frequency down (Fig. 6).
* What changed for a 7 nm, 0.7 V, 8 Gb/s half-rate port, and why:
* - The paper's UP and DN drive a charge pump directly. Here the frequency loop is logic on
*   clk_word (500 MHz, 2 ns words), and up and dn are pulses of 42 to 121 ps (fd_faster,
*   fd_slower). fd_up and fd_dn say "at least one up (dn) pulse in the word before": each pulse
*   is counted in exactly one word. A catcher set by the flag's level and cleared after each
*   word edge lost a pulse that straddled the clear and counted one that outlasted it twice
*   (doc/notes/fd-sw-capture.md), so the word of a pulse is decided once, by a latch:
*   - p, the word parity, toggles just after each rising edge of clk_word (a D-FF on ckw with its
*     complement fed back; 0 while fd_en is low).
*   - Each flag has a decision latch (transparent while the flag is low, holding while it is
*     high: tu, td) that takes p as the pulse rises, and two catchers: A takes the pulses that
*     found p = 1, B those that found p = 0 (each set by the flag two inverters late, u2 or d2,
*     so that the decision has settled, AND the latch's output). A pulse sets one catcher only,
*     whatever its length.
*   - At the falling edge of clk_word a register takes the catcher that has stopped collecting
*     (A once p is 0, B once p is 1: mux mu, md), a nanosecond after its last pulse could come;
*     that catcher is then cleared until p changes back (rna, rnb, on ckbd, the falling edge a
*     little later), so it is empty when it collects again. fd_up and fd_dn change just after
*     each falling edge of clk_word and hold for a word.
*   Capture (skacq.fdmeas.windows: bisections to 0.8 ps on catchers A and B, then a read check at
*   500 MHz of short and long pulses either side of the boundary, each read in exactly one word):
*   a pulse that starts at least 49.8 ps after a rising clk_word edge (vdd/2 at the pins) in the
*   words where p rises, 46.6 ps where it falls, is read in the word that starts at that edge
*   (read 50 ps before the edge two later), an earlier one in the word before: at tt; 59.9 and
*   56.0 ps at ss, 44.4 and 42.7 ps at ff. The shortest pulse still caught: up 14.0 ps, dn
*   17.3 ps at tt (17.9 and 21.7 ps at ss, 12.4 and 15.7 ps at ff), against at least 42 ps
*   from the halves (fd_faster.sp, fd_slower.sp).
* - SW is a static latch with D = VDD (set by up, cleared while fd_en is low), and the
*   multiplexer is the AND of dn with SW's complement inside the dn catchers' set stacks.
* - Added port fd_rst (output, active high) = NOT fd_en: the detector halves need an active-high
*   clear (their rst pins) and the slice's only control is fd_en. Wire fd_sw.fd_rst to both
*   fd_faster.rst and fd_slower.rst (as rx_slice does). While fd_en is low (before acquisition,
*   and once the phase loop has control) the halves, p, the catchers and the registers are held
*   cleared (fd_up = fd_dn = 0): every acquisition starts from a known state.
* - One flag per word: the logic sees whether a word held a pulse, not how many or how long they
*   were. The paper's analysis of the detector (section 2.4) rests on the pulse count and width
*   (the charge that UP and DN pump); here that count is lost.
* With the channel's data (skacq.fdmeas.flag_rates: the front end, din_buf, both halves and this
*   cell as in rx_slice; the clock swept once over offsets from -10 to +15 % in 16 ns): no up at
*   any corner (so SW stayed clear), 24 dn pulses at tt (23 ss, 24 ff), fd_dn read in each of
*   the 6 words, fd_up in none, and every read as the pulses say (0 words missed, 0 extra).
*   Those are a sample, not rates: near the dead zone an up comes a few hundredths of a pulse per
*   ns (doc/notes/fd-rates-cost.md).
* Supply: 70 uA at tt (63 uA ss, 83 uA ff) for fd_faster, fd_slower and fd_sw together, with the
*   channel's data and the swept clock (flag_rates).
* Operating point: logic, rail to rail at 0.7 V, no static current.
* Sizes: nfin=2 almost everywhere (cwire plus two gates on each internal net, the logic's ~2 fF on
*   the outputs). The output NOR of each D-FF has 4-fin series PMOS: with 2 fins p rose 15 ps
*   later than it fell (49.8 against 35.1 ps after clk_word at tt), with 4 fins 38.8 ps both
*   ways. The decision latch's pass gate is PMOS 4 fins, NMOS 1 fin: its PMOS, on the flag
*   itself, closes an inverter before the NMOS, and with 2 + 2 fins the boundaries of the two
*   parities lay 7 ps apart at tt (3.2 ps now). 1 fF on ckd1 holds the clears past the
*   registers' capture.
* Outputs that reach no gate outside their latch: cua, cub, cda, cdb (the catchers' q; the
*   registers take cuab, cubb, cdab, cdbb through mu, md). They stay: in fd_sw_lat2/lat3 q is the
*   latch's own state, the output inverter NPO/NNO that feeds the hold devices (NN4/NP4, NN5/NP5),
*   not a buffer; without it a catcher would not hold. skacq.fdmeas's capture search writes and reads
*   them (x*.cua, x*.cub, x*.cda, x*.cdb in catch_search_deck).
* No .nodeset/.ic needed: fd_en low clears every latch; the benches start under fd_en low.
* Devices: 180 transistors, 1 capacitor (1 fF).
* the per-fin junction rule (a_fin, p_fin) that every device line reads: spice/junction.spice
.include junction.spice
.subckt fd_sw up dn fd_en clk_word fd_up fd_dn fd_rst vdd vss

* inverter
.subckt fd_sw_inv a y vdd vss
NP y a vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NN y a vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
.ends fd_sw_inv

* AOI21: y = NOT(a AND b OR c)
.subckt fd_sw_aoi21 a b c y vdd vss
NNA y a za vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NNB za b vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NNC y c vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NPC wc c vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NPA y a wc vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NPB y b wc vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
Cw_za za vss {cwire*cap_scale}
Cw_wc wc vss {cwire*cap_scale}
.ends fd_sw_aoi21

* OAI22: y = NOT((a OR b) AND (c OR d))
.subckt fd_sw_oai22 a b c d y vdd vss
NNA y a zn vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NNB y b zn vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NNC zn c vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NND zn d vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NPA wa a vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NPB y b wa vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NPC wc c vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NPD y d wc vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
Cw_zn zn vss {cwire*cap_scale}
Cw_wa wa vss {cwire*cap_scale}
Cw_wc wc vss {cwire*cap_scale}
.ends fd_sw_oai22

* lat1: q = rn AND (s OR q), qb = NOT q
.subckt fd_sw_lat1 s rn q qb vdd vss
NN1 qb rn x vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}      $ reset (rn low) opens the pull-down
NN2 x s vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}      $ set
NN3 x q vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}      $ hold
NP1 qb rn vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}    $ reset pull-up, dominant
NP2 qb s y vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NP3 y q vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NPO q qb vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}     $ output inverter
NNO q qb vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
Cw_x x vss {cwire*cap_scale}
Cw_y y vss {cwire*cap_scale}
.ends fd_sw_lat1

* lat2: q = rn AND ((a AND b) OR q), qb = NOT q
.subckt fd_sw_lat2 a b rn q qb vdd vss
NN1 qb rn x vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NN2 x a z vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}        $ set: a AND b
NN3 z b vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NN4 x q vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}      $ hold
NP1 qb rn vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}    $ reset pull-up, dominant
NP2 qb a y vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NP3 qb b y vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NP4 y q vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NPO q qb vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}     $ output inverter
NNO q qb vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
Cw_x x vss {cwire*cap_scale}
Cw_y y vss {cwire*cap_scale}
Cw_z z vss {cwire*cap_scale}
.ends fd_sw_lat2

* lat3: q = rn AND ((a AND b AND c) OR q), qb = NOT q
.subckt fd_sw_lat3 a b c rn q qb vdd vss
NN1 qb rn x vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NN2 x a z1 vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}       $ set: a AND b AND c
NN3 z1 b z2 vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NN4 z2 c vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NN5 x q vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}      $ hold
NP1 qb rn vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}    $ reset pull-up, dominant
NP2 qb a y vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NP3 qb b y vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NP4 qb c y vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NP5 y q vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NPO q qb vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}     $ output inverter
NNO q qb vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
Cw_x x vss {cwire*cap_scale}
Cw_y y vss {cwire*cap_scale}
Cw_z1 z1 vss {cwire*cap_scale}
Cw_z2 z2 vss {cwire*cap_scale}
.ends fd_sw_lat3

* D-latch, transparent while g is low: the decision of one flag pulse
.subckt fd_sw_dlat d g gb q qb vdd vss
NTN t1 gb d vss nmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}      $ input gate, open while g is low
NTP t1 g d vdd pmos_lvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}
NPI qb t1 vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}    $ qb = NOT t1
NNI qb t1 vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NPK1 pk qb vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}   $ keeper, on while g is high
NPK2 t1 gb pk vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NNK2 t1 g nk vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NNK1 nk qb vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NPO q qb vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}     $ q = t1, buffered
NNO q qb vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
Cw_t1 t1 vss {cwire*cap_scale}
Cw_pk pk vss {cwire*cap_scale}
Cw_nk nk vss {cwire*cap_scale}
.ends fd_sw_dlat

* positive-edge static master-slave D-FF with an active-high clear: q = 0 while rst is high
.subckt fd_sw_dffr d ck ckb rst q vdd vss
NTN1 m1 ckb d vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}    $ master input gate, open while ck is low
NTP1 m1 ck d vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NPM1 xm m1 vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}   $ master: m2 = NOR(m1, rst)
NPM2 m2 rst xm vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NNM1 m2 m1 vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NNM2 m2 rst vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NPF1 p1 m2 vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}   $ master keeper, on while ck is high
NPF2 m1 ckb p1 vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NNF2 m1 ck n1 vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NNF1 n1 m2 vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NTN2 s1 ck m2 vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}    $ slave input gate, open while ck is high
NTP2 s1 ckb m2 vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NPS1 xs s1 vdd vdd pmos_lvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}   $ slave: q = NOR(s1, rst), drives the output; 4-fin
NPS2 q rst xs vdd pmos_lvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}    $ series pull-up: q rises about as fast as it falls
NNS1 q s1 vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NNS2 q rst vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NPG1 p2 q vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}    $ slave keeper, on while ck is low
NPG2 s1 ck p2 vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NNG2 s1 ckb n2 vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NNG1 n2 q vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
Cw_m1 m1 vss {cwire*cap_scale}
Cw_m2 m2 vss {cwire*cap_scale}
Cw_xm xm vss {cwire*cap_scale}
Cw_s1 s1 vss {cwire*cap_scale}
Cw_xs xs vss {cwire*cap_scale}
Cw_p1 p1 vss {cwire*cap_scale}
Cw_n1 n1 vss {cwire*cap_scale}
Cw_p2 p2 vss {cwire*cap_scale}
Cw_n2 n2 vss {cwire*cap_scale}
.ends fd_sw_dffr

XRST fd_en fd_rst vdd vss fd_sw_inv        $ active-high clear for fd_faster, fd_slower and here

* SW (paper Fig. 2): set by up, cleared while fd_en is low
XSW up fd_en sw swb vdd vss fd_sw_lat1

* local word clock: ckw follows clk_word, ckbw is its complement; ckbd = ckbw, later
XCKB clk_word ckbw vdd vss fd_sw_inv
XCKW ckbw ckw vdd vss fd_sw_inv
XCD1 ckbw ckd1 vdd vss fd_sw_inv
XCD2 ckd1 ckbd vdd vss fd_sw_inv
CCD ckd1 vss {1e-15*cap_scale}             $ holds the clears past the registers' capture

* word parity p: toggles at each rising edge of clk_word; 0 while fd_en is low
XP pb ckw ckbw fd_rst p vdd vss fd_sw_dffr
XPB p pb vdd vss fd_sw_inv

* catchers' clears: A (collects while p = 1) after the falling edge of clk_word that follows p = 0,
* until p rises; B likewise with p = 1
XRNA pb ckbd fd_rst rna vdd vss fd_sw_aoi21
XRNB p ckbd fd_rst rnb vdd vss fd_sw_aoi21

* up: the decision latch takes p as the pulse rises and holds it for the pulse; u2 (up, later)
* sets catcher A (decision 1) or B (decision 0)
XUB up upb vdd vss fd_sw_inv
XU2 upb u2 vdd vss fd_sw_inv
XTU p up upb tu tub vdd vss fd_sw_dlat
XCUA u2 tu rna cua cuab vdd vss fd_sw_lat2
XCUB u2 tub rnb cub cubb vdd vss fd_sw_lat2

* dn: the same, with the multiplexer of the paper (dn passes only while SW is low) in the set
XDB dn dnb vdd vss fd_sw_inv
XD2 dnb d2 vdd vss fd_sw_inv
XTD p dn dnb td tdb vdd vss fd_sw_dlat
XCDA d2 td swb rna cda cdab vdd vss fd_sw_lat3
XCDB d2 tdb swb rnb cdb cdbb vdd vss fd_sw_lat3

* registers: at the falling edge of clk_word, the catcher that has stopped collecting
* (A when p = 0, B when p = 1): d = p ? B : A
XMU p cuab pb cubb mu vdd vss fd_sw_oai22
XMD p cdab pb cdbb md vdd vss fd_sw_oai22
XFU mu ckbw ckw fd_rst fd_up vdd vss fd_sw_dffr
XFD md ckbw ckw fd_rst fd_dn vdd vss fd_sw_dffr

Cw_fd_rst fd_rst vss {cwire*cap_scale}
Cw_sw sw vss {cwire*cap_scale}
Cw_swb swb vss {cwire*cap_scale}
Cw_ckbw ckbw vss {cwire*cap_scale}
Cw_ckw ckw vss {cwire*cap_scale}
Cw_ckd1 ckd1 vss {cwire*cap_scale}
Cw_ckbd ckbd vss {cwire*cap_scale}
Cw_p p vss {cwire*cap_scale}
Cw_pb pb vss {cwire*cap_scale}
Cw_rna rna vss {cwire*cap_scale}
Cw_rnb rnb vss {cwire*cap_scale}
Cw_upb upb vss {cwire*cap_scale}
Cw_u2 u2 vss {cwire*cap_scale}
Cw_tu tu vss {cwire*cap_scale}
Cw_tub tub vss {cwire*cap_scale}
Cw_cua cua vss {cwire*cap_scale}
Cw_cuab cuab vss {cwire*cap_scale}
Cw_cub cub vss {cwire*cap_scale}
Cw_cubb cubb vss {cwire*cap_scale}
Cw_dnb dnb vss {cwire*cap_scale}
Cw_d2 d2 vss {cwire*cap_scale}
Cw_td td vss {cwire*cap_scale}
Cw_tdb tdb vss {cwire*cap_scale}
Cw_cda cda vss {cwire*cap_scale}
Cw_cdab cdab vss {cwire*cap_scale}
Cw_cdb cdb vss {cwire*cap_scale}
Cw_cdbb cdbb vss {cwire*cap_scale}
Cw_mu mu vss {cwire*cap_scale}
Cw_md md vss {cwire*cap_scale}
Cw_fd_up fd_up vss {cwire*cap_scale}
Cw_fd_dn fd_dn vss {cwire*cap_scale}
.ends fd_sw
