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
*   clk_word (500 MHz, 2 ns words), and up and dn are pulses of 52 to 119 ps (fd_faster,
*   fd_slower). Each is caught by a latch (cu, cd: q = rn AND (set OR q)) that is cleared by a
*   short pulse just after each rising edge of clk_word, once a positive-edge static master-slave
*   D-FF has copied it to fd_up / fd_dn. Bench fd_sw_clear (from the clk_word edge at vdd/2): the
*   registers' clock ckw rises at 14.8 ps, clrn is low from 23.4 to 48.6 ps (25 ps) at tt; 18.2
*   and 31.0 to 70.5 ps (39 ps) at ss; 12.8 and 18.7 to 35.3 ps (17 ps) at ff.
*   fd_up and fd_dn are levels that change just after a rising edge of clk_word and hold for the
*   whole word: the logic, reading them 50 ps before the next rising edge, sees "at least one up
*   (dn) pulse in the word before". A pulse that starts inside the clear is caught after it
*   (every pulse, 52 ps or more, outlasts the clear) and counts in the next word, so none is lost
*   (fd_sw_clear: a 60 ps pulse starting 25 ps after the edge is read in the next word).
* - SW is the same static latch with D = VDD (set by up, cleared while fd_en is low), and the
*   multiplexer is the AND of dn with SW's complement inside the dn catcher's set stack.
* - Added port fd_rst (output, active high) = NOT fd_en: the detector halves need an active-high
*   clear (their rst pins) and the slice's only control is fd_en. Wire fd_sw.fd_rst to both
*   fd_faster.rst and fd_slower.rst (as rx_slice does). While fd_en is low (before acquisition,
*   and once the phase loop has control) the halves are held cleared: every acquisition starts
*   from a known state, and no flag reaches the catchers.
* Figures (tt, 2 fF on each output): fd_rate_fast (8.79 Gb/s, 508 bits): the first up came 0.99 ns
*   after fd_en rose and set SW; the 63 dn pulses after it gave no fd_dn word, and the 25 words
*   read gave fd_up in 6 words, each with an up pulse in the word before (no word missed, none
*   extra). fd_rate_slow, fd_rate_lock, fd_rate_lock_skew: no up, so SW stayed low and fd_dn was
*   read in 14 of 14, 11 of 12 and 12 of 12 words, each with a dn pulse in the word before.
*   So, as in the paper's Fig. 6, fd_dn means something only until the first up: the logic should
*   start each acquisition from a slow clock (data faster), or expect dn at lock.
* Operating point: logic, rail to rail at 0.7 V, no static current: 3.4 to 3.9 uA (fd_rate_*, tt).
* Sizes: nfin=2 everywhere (cwire plus two gates on each internal net, the logic's ~2 fF on the
*   outputs: fd_up changes 30 to 34 ps after the clk_word edge, fd_rate_fast waveform, tt). The
*   clear's width comes from 1 fF on each of k3 and k4 of the delay chain; 1 fF on k1 delays the
*   clear past the registers' capture (8.6 ps margin at tt, 5.9 ps at ff, fd_sw_clear), and the
*   width stays under the shortest flag pulse (52 ps) at ss.
* No .nodeset/.ic needed: static latches and D-FFs; the registers settle within the first word.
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
