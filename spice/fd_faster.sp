* fd_faster: the half of the bidirectional frequency detector that flags data FASTER than the
* clock (Tho, Son, Kang, "A 200Mb/s ~ 3.2Gb/s Referenceless Clock and Data Recovery Circuit With
* Bidirectional Frequency Detector", IEICE Electronics Express, 2017, section 2.1, Fig. 3).
* up goes high when a whole bit ('010' or '101') lies inside one high half period of cki or of ckq.
*
* Taken from Fig. 3(a)/(b): for each of the two clock phases CKI and CKQ, a first element that is
* set by a data edge inside the clock's high half period and cleared by the clock's other half
* (D-FF3, D-FF5: D = VDD, clocked by Din, reset by the clock), a second element set by the next,
* opposite data edge while the first is set (D-FF4, D-FF6: UP1, UP2), and UP = UP1 OR UP2. As in
* the paper's text both patterns '010' and '101' are caught, on both phases (the factor 4 of its
* eq. (9)).
* What changed for a 7 nm, 0.7 V, 8 Gb/s half-rate port, and why:
* - Each edge-clocked D-FF with D = VDD is built as its function: a static set/reset latch that
*   is set when din is high after it has been low inside the window (a0 "saw 0", then rr "saw a
*   rise"), and likewise for the fall (a1, rf). The data edges that clock the paper's D-FFs come
*   with runs of up to 7 bits (875 ps) at PRBS7; a dynamic TSPC node would have to hold that long
*   on leaky 7 nm devices, and a static master-slave D-FF costs twice the devices. The latch
*   q = rn AND (set OR q) is one complex gate and an inverter (lat1: 8 devices, lat2: 10).
*   Reset dominates set, so that an edge during the cleared half cannot glitch a stage.
* - '010' and '101' share the final stage: both a rise and a fall inside one window means that a
*   whole bit lay in it, whatever the order, so UPi = rr AND rf (one lat2 per phase, not two).
* - UP1/UP2 are not cleared at the end of their own window (the paper's UP pulse lasts from the
*   second data edge to the window end: 0 to 11 ps at 8.8 Gb/s, too short for a 500 MHz reader)
*   but by the quadrature phase a quarter period later: upi (window cki high) is cleared while
*   ckqb is high, upq (window ckq high) while cki is high. The flag then lasts from the second
*   edge to 62.5 ps past the window end: 62 to 74 ps for 8 to 8.8 Gb/s. This reset is also held
*   during the first half of its own window, which is harmless while a bit is longer than
*   62.5 ps (any rate below 16 Gb/s).
* - The window is the high half period of the rail-to-rail cki (ckq), armed by rni = NOR(ckib, rst)
*   (rnq = NOR(ckqb, rst)). The NOR's release goes through its series PMOS pair and is slower than
*   its set through one NMOS, so the effective window is a few ps shorter than Tck/2 = 125 ps:
*   at lock (Tb = Tck/2, data edges on the ckq edges) no bit fits, and up stays rare.
* - rst (active high) clears every stage through the same NORs (fd_sw provides it from fd_en).
* Operating point: logic, rail to rail at 0.7 V; no static current (leakage only).
* Sizes: nfin=2 for every device: each net carries cwire (0.15 fF) plus at most two gates, and
* 2 fins charge it in a few ps through a three-high NMOS stack, well inside the 11 ps by which an
* 8.8 Gb/s bit is shorter than the window. Larger fins would only load din, dinb and the clocks.
* Devices: 110 transistors.
.subckt fd_faster din dinb cki ckib ckq ckqb rst up vdd vss

* inverter
.subckt fd_faster_inv a y vdd vss
NP y a vdd vdd pmos_lvt nfin=2 l=20n
NN y a vss vss nmos_lvt nfin=2 l=20n
.ends fd_faster_inv

* NOR2: window arming and output OR
.subckt fd_faster_nor2 a b y vdd vss
NPA ya a vdd vdd pmos_lvt nfin=2 l=20n     $ series pull-up: slow release of rn
NPB y b ya vdd pmos_lvt nfin=2 l=20n
NNA y a vss vss nmos_lvt nfin=2 l=20n
NNB y b vss vss nmos_lvt nfin=2 l=20n
Cw_ya ya vss {cwire*cap_scale}
.ends fd_faster_nor2

* AOI21: y = NOT(a AND b OR c); window arming with a late end
.subckt fd_faster_aoi21 a b c y vdd vss
NNA y a za vss nmos_lvt nfin=2 l=20n
NNB za b vss vss nmos_lvt nfin=2 l=20n
NNC y c vss vss nmos_lvt nfin=2 l=20n
NPC wc c vdd vdd pmos_lvt nfin=8 l=20n     $ rst side, always on in use
NPA y a wc vdd pmos_lvt nfin=8 l=20n       $ 8 fins: quick release of the window
NPB y b wc vdd pmos_lvt nfin=8 l=20n
Cw_za za vss {cwire*cap_scale}
Cw_wc wc vss {cwire*cap_scale}
.ends fd_faster_aoi21

* lat1: q = rn AND (s OR q); qb = NOT q
.subckt fd_faster_lat1 s rn q vdd vss
NN1 qb rn x vss nmos_lvt nfin=2 l=20n      $ reset (rn low) opens the pull-down
NN2 x s vss vss nmos_lvt nfin=2 l=20n      $ set
NN3 x q vss vss nmos_lvt nfin=2 l=20n      $ hold
NP1 qb rn vdd vdd pmos_lvt nfin=2 l=20n    $ reset pull-up, dominant
NP2 qb s y vdd pmos_lvt nfin=2 l=20n
NP3 y q vdd vdd pmos_lvt nfin=2 l=20n
NPO q qb vdd vdd pmos_lvt nfin=2 l=20n     $ output inverter
NNO q qb vss vss nmos_lvt nfin=2 l=20n
Cw_qb qb vss {cwire*cap_scale}
Cw_x x vss {cwire*cap_scale}
Cw_y y vss {cwire*cap_scale}
.ends fd_faster_lat1

* lat2: q = rn AND ((a AND b) OR q); qb = NOT q
.subckt fd_faster_lat2 a b rn q vdd vss
NN1 qb rn x vss nmos_lvt nfin=2 l=20n      $ reset (rn low) opens the pull-down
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
.ends fd_faster_lat2

* window arming: rni high while cki is high, rnq while ckq is high, rnu while cki is low
XDI1 ckib dib1 vdd vss fd_faster_inv       $ ckib delayed by two inverters: the window's late end
XDI2 dib1 dib vdd vss fd_faster_inv
XDQ1 ckqb dqb1 vdd vss fd_faster_inv
XDQ2 dqb1 dqb vdd vss fd_faster_inv
CDI dib1 vss {1.2e-15*cap_scale}              $ sets the end extension (see header)
CDQ dqb1 vss {1.2e-15*cap_scale}
XRNI ckib dib rst rni vdd vss fd_faster_aoi21 $ window of cki: from cki rising to ckib rising + delay
XRNQ ckqb dqb rst rnq vdd vss fd_faster_aoi21 $ window of ckq; also clears upi while ckqb is high
XRNU cki rst rnu vdd vss fd_faster_nor2    $ clears upq while cki is high

* phase CKI (paper D-FF3/D-FF4 -> UP1)
XA0I dinb rni a0i vdd vss fd_faster_lat1   $ din seen low in the window
XA1I din rni a1i vdd vss fd_faster_lat1    $ din seen high in the window
XRRI a0i din rni rri vdd vss fd_faster_lat2 $ a rise in the window
XRFI a1i dinb rni rfi vdd vss fd_faster_lat2 $ a fall in the window
XUPI rri rfi rnq upi vdd vss fd_faster_lat2  $ rise and fall: a whole bit; held to 62.5 ps past the window

* phase CKQ (paper D-FF5/D-FF6 -> UP2)
XA0Q dinb rnq a0q vdd vss fd_faster_lat1
XA1Q din rnq a1q vdd vss fd_faster_lat1
XRRQ a0q din rnq rrq vdd vss fd_faster_lat2
XRFQ a1q dinb rnq rfq vdd vss fd_faster_lat2
XUPQ rrq rfq rnu upq vdd vss fd_faster_lat2

* UP = UP1 OR UP2
XOR upi upq upn vdd vss fd_faster_nor2
XOUT upn up vdd vss fd_faster_inv

Cw_rni rni vss {cwire*cap_scale}
Cw_dib1 dib1 vss {cwire*cap_scale}
Cw_dib dib vss {cwire*cap_scale}
Cw_dqb1 dqb1 vss {cwire*cap_scale}
Cw_dqb dqb vss {cwire*cap_scale}
Cw_rnq rnq vss {cwire*cap_scale}
Cw_rnu rnu vss {cwire*cap_scale}
Cw_a0i a0i vss {cwire*cap_scale}
Cw_a1i a1i vss {cwire*cap_scale}
Cw_rri rri vss {cwire*cap_scale}
Cw_rfi rfi vss {cwire*cap_scale}
Cw_upi upi vss {cwire*cap_scale}
Cw_a0q a0q vss {cwire*cap_scale}
Cw_a1q a1q vss {cwire*cap_scale}
Cw_rrq rrq vss {cwire*cap_scale}
Cw_rfq rfq vss {cwire*cap_scale}
Cw_upq upq vss {cwire*cap_scale}
Cw_upn upn vss {cwire*cap_scale}
Cw_up up vss {cwire*cap_scale}
.ends fd_faster
