* fd_sw: the SW latch of the bidirectional frequency detector and its flag outputs for the
* 500 MHz logic (Tho, Son, Kang, "A 200Mb/s ~ 3.2Gb/s Referenceless Clock and Data Recovery
* Circuit With Bidirectional Frequency Detector", IEICE Electronics Express, 2017, section 2.1,
* Figs. 2, 5 and 6).
*
* Taken from Fig. 2 and its text: a D-FF with D = VDD, clocked by UP and reset while EN is low,
* gives SW; SW steers a multiplexer that passes DN while SW is low and passes GND once SW is high.
* So after the first UP the long-run DN of Fig. 5 can no longer pull the frequency down (Fig. 6).
* What changed for a 7 nm, 0.7 V, 8 Gb/s half-rate port, and why:
* - The paper's UP and DN drive a charge pump directly. Here the frequency loop is logic on
*   clk_word (500 MHz, 2 ns words), and up and dn are pulses of about 62 ps (fd_faster,
*   fd_slower). Each is caught by a latch (cu, cd: set by the pulse, q = rn AND (set OR q)) that is
*   cleared by a short pulse (clrn low for about 20 ps) just after each rising edge of clk_word,
*   after a positive-edge static master-slave D-FF has copied it to fd_up / fd_dn. fd_up and
*   fd_dn are then levels that change just after a rising edge of clk_word and hold for the whole
*   word: the logic, which reads them 50 ps before the next rising edge, sees "at least one up (dn)
*   pulse in the word before". A pulse that overlaps the clear is caught after it (a pulse is
*   three times longer), so none is lost; it counts in the next word.
* - SW is the same static latch with D = VDD as its function (set by up, cleared while fd_en is
*   low), and the multiplexer is the AND of dn with SW's complement inside the dn catcher's set
*   stack (no separate gate).
* - Added port fd_rst (output, active high) = NOT fd_en: the detector halves need an active-high
*   clear (their rst pins) and the slice's only control is fd_en. In rx_slice wire fd_sw.fd_rst
*   to both fd_faster.rst and fd_slower.rst. While fd_en is low (before acquisition, and after
*   lock when the phase loop has control) the halves are then held cleared: they start every
*   acquisition from a known state and do not toggle their latches when they are not used.
* Operating point: logic, rail to rail at 0.7 V; no static current (leakage only).
* Sizes: nfin=2 everywhere (cwire plus two gates on each internal net, the logic's ~2 fF on the
*   outputs: 2 fins drive 2 fF in about 10 ps, nothing at 500 MHz). The clear pulse's width
*   comes from 1 fF on each of k1, k3 and k4 of the delay chain (about 6 to 8 ps a stage); k1 also
*   delays the clear past the D-FFs' capture (their master closes one inverter after clk_word).
* Devices: 78 transistors, 3 capacitors (1 fF each).
.subckt fd_sw up dn fd_en clk_word fd_up fd_dn fd_rst vdd vss

* inverter
.subckt fd_sw_inv a y vdd vss
NP y a vdd vdd pmos_lvt nfin=2 l=20n
NN y a vss vss nmos_lvt nfin=2 l=20n
.ends fd_sw_inv

* NAND2: clear pulse
.subckt fd_sw_nand2 a b y vdd vss
NPA y a vdd vdd pmos_lvt nfin=2 l=20n
NPB y b vdd vdd pmos_lvt nfin=2 l=20n
NNA y a za vss nmos_lvt nfin=2 l=20n
NNB za b vss vss nmos_lvt nfin=2 l=20n
Cw_za za vss {cwire*cap_scale}
.ends fd_sw_nand2

* lat1: q = rn AND (s OR q), qb = NOT q
.subckt fd_sw_lat1 s rn q qb vdd vss
NN1 qb rn x vss nmos_lvt nfin=2 l=20n      $ reset (rn low) opens the pull-down
NN2 x s vss vss nmos_lvt nfin=2 l=20n      $ set
NN3 x q vss vss nmos_lvt nfin=2 l=20n      $ hold
NP1 qb rn vdd vdd pmos_lvt nfin=2 l=20n    $ reset pull-up, dominant
NP2 qb s y vdd pmos_lvt nfin=2 l=20n
NP3 y q vdd vdd pmos_lvt nfin=2 l=20n
NPO q qb vdd vdd pmos_lvt nfin=2 l=20n     $ output inverter
NNO q qb vss vss nmos_lvt nfin=2 l=20n
Cw_x x vss {cwire*cap_scale}
Cw_y y vss {cwire*cap_scale}
.ends fd_sw_lat1

* lat2: q = rn AND ((a AND b) OR q)
.subckt fd_sw_lat2 a b rn q vdd vss
NN1 qb rn x vss nmos_lvt nfin=2 l=20n
NN2 x a z vss nmos_lvt nfin=2 l=20n        $ set: a AND b
NN3 z b vss vss nmos_lvt nfin=2 l=20n
NN4 x q vss vss nmos_lvt nfin=2 l=20n      $ hold
NP1 qb rn vdd vdd pmos_lvt nfin=2 l=20n    $ reset pull-up, dominant
NP2 qb a y vdd pmos_lvt nfin=2 l=20n
NP3 qb b y vdd pmos_lvt nfin=2 l=20n
NP4 y q vdd vdd pmos_lvt nfin=2 l=20n
NPO q qb vdd vdd pmos_lvt nfin=2 l=20n     $ output inverter
NNO q qb vss vss nmos_lvt nfin=2 l=20n
Cw_qb qb vss {cwire*cap_scale}
Cw_x x vss {cwire*cap_scale}
Cw_y y vss {cwire*cap_scale}
Cw_z z vss {cwire*cap_scale}
.ends fd_sw_lat2

* positive-edge static master-slave D-FF (transmission gates, clocked feedback inverters)
.subckt fd_sw_dff d ck ckb q vdd vss
NTN1 m1 ckb d vss nmos_lvt nfin=2 l=20n    $ master input gate, open while clk_word is low
NTP1 m1 ck d vdd pmos_lvt nfin=2 l=20n
NPM m2 m1 vdd vdd pmos_lvt nfin=2 l=20n    $ master inverter
NNM m2 m1 vss vss nmos_lvt nfin=2 l=20n
NPF1 p1 m2 vdd vdd pmos_lvt nfin=2 l=20n   $ master keeper, on while clk_word is high
NPF2 m1 ckb p1 vdd pmos_lvt nfin=2 l=20n
NNF2 m1 ck n1 vss nmos_lvt nfin=2 l=20n
NNF1 n1 m2 vss vss nmos_lvt nfin=2 l=20n
NTN2 s1 ck m2 vss nmos_lvt nfin=2 l=20n    $ slave input gate, open while clk_word is high
NTP2 s1 ckb m2 vdd pmos_lvt nfin=2 l=20n
NPS q s1 vdd vdd pmos_lvt nfin=2 l=20n     $ slave inverter, drives the output
NNS q s1 vss vss nmos_lvt nfin=2 l=20n
NPG1 p2 q vdd vdd pmos_lvt nfin=2 l=20n    $ slave keeper, on while clk_word is low
NPG2 s1 ck p2 vdd pmos_lvt nfin=2 l=20n
NNG2 s1 ckb n2 vss nmos_lvt nfin=2 l=20n
NNG1 n2 q vss vss nmos_lvt nfin=2 l=20n
Cw_m1 m1 vss {cwire*cap_scale}
Cw_m2 m2 vss {cwire*cap_scale}
Cw_s1 s1 vss {cwire*cap_scale}
Cw_p1 p1 vss {cwire*cap_scale}
Cw_n1 n1 vss {cwire*cap_scale}
Cw_p2 p2 vss {cwire*cap_scale}
Cw_n2 n2 vss {cwire*cap_scale}
.ends fd_sw_dff

XRST fd_en fd_rst vdd vss fd_sw_inv        $ active-high clear for fd_faster and fd_slower

* SW (paper Fig. 2): set by up, cleared while fd_en is low
XSW up fd_en sw swb vdd vss fd_sw_lat1

* catchers, cleared by clrn after each rising edge of clk_word
XCU up clrn cu cub vdd vss fd_sw_lat1      $ any up pulse in the word
XCD dn swb clrn cd vdd vss fd_sw_lat2      $ any dn pulse while SW is low (the multiplexer)

* clear pulse: clrn low from k2 rising to k5 falling
XK1 clk_word k1 vdd vss fd_sw_inv
XK2 k1 k2 vdd vss fd_sw_inv
XK3 k2 k3 vdd vss fd_sw_inv
XK4 k3 k4 vdd vss fd_sw_inv
XK5 k4 k5 vdd vss fd_sw_inv
XCLR k2 k5 clrn vdd vss fd_sw_nand2
CK1 k1 vss {1e-15*cap_scale}               $ delays the clear past the D-FFs' capture
CK3 k3 vss {1e-15*cap_scale}               $ sets the clear pulse's width
CK4 k4 vss {1e-15*cap_scale}

* word registers
XCKB clk_word ckbw vdd vss fd_sw_inv
XCKW ckbw ckw vdd vss fd_sw_inv
XFU cu ckw ckbw fd_up vdd vss fd_sw_dff
XFD cd ckw ckbw fd_dn vdd vss fd_sw_dff

Cw_fd_rst fd_rst vss {cwire*cap_scale}
Cw_sw sw vss {cwire*cap_scale}
Cw_swb swb vss {cwire*cap_scale}
Cw_cu cu vss {cwire*cap_scale}
Cw_cub cub vss {cwire*cap_scale}
Cw_cd cd vss {cwire*cap_scale}
Cw_k1 k1 vss {cwire*cap_scale}
Cw_k2 k2 vss {cwire*cap_scale}
Cw_k3 k3 vss {cwire*cap_scale}
Cw_k4 k4 vss {cwire*cap_scale}
Cw_k5 k5 vss {cwire*cap_scale}
Cw_clrn clrn vss {cwire*cap_scale}
Cw_ckbw ckbw vss {cwire*cap_scale}
Cw_ckw ckw vss {cwire*cap_scale}
Cw_fd_up fd_up vss {cwire*cap_scale}
Cw_fd_dn fd_dn vss {cwire*cap_scale}
.ends fd_sw
