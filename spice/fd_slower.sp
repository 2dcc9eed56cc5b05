* fd_slower: the half of the bidirectional frequency detector that flags data SLOWER than the
* clock (Tho, Son, Kang, "A 200Mb/s ~ 3.2Gb/s Referenceless Clock and Data Recovery Circuit With
* Bidirectional Frequency Detector", IEICE Electronics Express, 2017, section 2.1, Fig. 4).
* dn goes high when a whole high half period of cki or of ckq lies inside a data '1'
* (a '010' or '011': the data encloses a clock pulse).
*
* Taken from Fig. 4(a)/(b): for each clock phase, D-FF1 (D = VDD) sets Q1 on a clock rising edge
* while the data is high and is reset while the data is low; D-FF2 passes Q1 to DN on the same
* clock pulse's falling edge, so DN says that the data stayed high over the whole pulse. Two
* phases, CKI and CKQ, as the paper uses (DN = DN1 OR DN2); data high only, as in Fig. 4.
* What changed for a 7 nm, 0.7 V, 8 Gb/s half-rate port, and why:
* - Each D-FF is built as its function with static set/reset latches (q = rn AND (set OR q),
*   reset dominant), as in fd_faster: c0 "the clock was seen low while the data was high", q1
*   "then the clock rose" (D-FF1's Q1), dn "then the clock fell while q1 held" (D-FF2). The data
*   can stay high for 7 bits at PRBS7, so no dynamic storage node is used.
* - DN is not cleared by the data falling (the paper's DN lasts from the clock's fall to the
*   data's fall: 0 to 14 ps at 7.2 Gb/s, too short for a 500 MHz reader) but by the next pulse
*   of the clock: dni (pulse of cki) is cleared while cki is high and ckq low, dnq (pulse of ckq)
*   while cki and ckq are high (AOI21 gates). Cleared at ckq's fall, a quarter period after the
*   set, the shortest dn came to 30 ps at tt once every device carried its junction areas (a '1'
*   that ends near cki's fall sets dni late; doc/notes/fd-slower-junctions.md).
* - Start and end of the enclosed pulse: the port list carries only cki and ckq, so the falling
*   edges come from local inverters (ckib_l, ckqb_l: fast, the end side). The start side (c0, q1)
*   sees the clock through a slower pair (ckib_s, cki_s, 2.4 fF on ckib_s), and the data-side reset
*   NOR has 4-fin PMOS: a first cut with the fast inverter on both sides and a 2-fin NOR needed the
*   data high 20 ps before the clock edge, so a '1' had to last 146 ps to be flagged, longer than a
*   7.2 Gb/s bit (doc/notes/fd-slower-enclosure.md); with 1.2 fF and junction areas din had to
*   rise 9.5 ps before cki at tt and a '1' last 139.4 ps at ss (doc/notes/fd-slower-junctions.md).
* Figures (schematic, transistors; skacq.fdmeas.windows, `python3 -m skacq.fdmeas --corner C` on
*   commit 4e9f95e; ss 100 C, ff 0 C and the doubled wires as the same command with $SIGNOFF_HEADER
*   set to the corner's header with its .temp or cwire changed; bisection to 0.6 ps). din must
*   rise at least its lead (fds_lead) before the clock's rising vdd/2 crossing and fall at least the lag after
*   its falling one; the shortest '1' flagged is half a period plus the smaller phase's lead + lag:
*                    tt      ss      ff    ss 100 C  ff 0 C | cwire doubled: tt     ss     ff
*   lead cki (ckq)  5.1     5.0     5.8     5.0      5.2    |               7.0    7.5    7.0
*                   (5.0)   (4.9)   (5.1)   (5.6)    (5.1)  |               (6.9)  (8.1)  (6.9)
*   lag cki (ckq)   2.4     3.7     1.7     4.4      1.7    |               4.3    5.6    3.6
*                   (5.0)   (6.3)   (4.3)   (6.9)    (3.7)  |               (6.9)  (8.2)  (6.2)
*   shortest '1'    132.5   133.8   132.5   134.4    131.9  |               136.3  138.1  135.7
*   dn, one phase   109-125 112-125 112-125 115-127  119-124 |              115-125 94-126 117-124
*   dn, both phases 186     187     186     187      185    |               185    187    185
*   (ps). The shortest '1' flagged lies between an 8 Gb/s bit (125 ps) and a 7.19 Gb/s bit (139 ps)
*   everywhere; the paper's analysis (section 2.4) takes Tck/2 = 125 ps. The shortest dn (a '1'
*   that ends near the clock's fall) is 84 to 101 ps longer than the shortest pulse that fd_sw
*   reads (sw_min_width_dn: 22.0 / 25.2 / 19.8 / 30.7 / 18.7 ps; 63 ps at ss with the wires
*   doubled, 94.1 against 30.7 ps), fd_sw.sp.
* - rst (active high) clears every stage (NOR gates on the resets; fd_sw's fd_rst drives it).
* - Only dinb reaches a device (the data-side reset); the din port stays for the slice's contract.
* Long runs: a '11' run (250 ps at 8 Gb/s) encloses a clock pulse at any rate near lock, so dn
*   fires at any offset (paper Fig. 5), with SW clear also at lock: 20 pulses in 16 ns at tt
*   (19 ss, 22 ff) with the channel's data and the clock swept from -10 to +15 %, 2 to 6 in each
*   of six bins, at lock as elsewhere (skacq.fdmeas.flag_rates, `python3 -m skacq.fdmeas --corner C
*   --rates` on 8117fb4). fd_sw's SW latch masks dn once up was seen.
* Operating point: logic, rail to rail at 0.7 V, no static current (supply: see fd_sw.sp).
* Sizes: nfin=2 everywhere but the data-side NOR's PMOS, for the reason given in fd_faster (cwire
*   plus two gates on each net, a few ps a stage through a three-high stack); that NOR drives four
*   latches and its release starts the enclosure, hence 4 fins. CSI, CSQ (2.4 fF) set the start
*   delay: 1.2 fF gave a lead of 9.5 ps at tt, 1.8 fF 7.0 ps, 2.4 fF 5.1 ps (fd_slower_enclosure
*   at tt, doc/notes/fd-slower-junctions.md). The clears' AOI21 gates add 2 + 2 fins of gate on
*   cki and on ckq.
* No .nodeset/.ic needed: every stage is static and rst holds them cleared until fd_en rises.
* Devices: 90 transistors, 2 capacitors.
* the per-fin junction rule (a_fin, p_fin) that every device line reads: spice/junction.spice
.include junction.spice
.subckt fd_slower din dinb cki ckq rst dn vdd vss

* inverter
.subckt fd_slower_inv a y vdd vss
NP y a vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NN y a vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
.ends fd_slower_inv

* NOR2: reset merging and output OR
.subckt fd_slower_nor2 a b y vdd vss
NPA ya a vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NPB y b ya vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NNA y a vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NNB y b vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
Cw_ya ya vss {cwire*cap_scale}
.ends fd_slower_nor2

* NOR2 with 4-fin PMOS: the data-side reset, whose release starts the enclosure
.subckt fd_slower_nor2f a b y vdd vss
NPA ya b vdd vdd pmos_lvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}     $ rst side, always on in use
NPB y a ya vdd pmos_lvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}       $ dinb side, next to the output
NNA y a vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NNB y b vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
Cw_ya ya vss {cwire*cap_scale}
.ends fd_slower_nor2f

* AOI21: y = NOT(a AND b OR c): the dn latches' clears
.subckt fd_slower_aoi21 a b c y vdd vss
NNA y a za vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NNB za b vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NNC y c vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NPC wc c vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NPA y a wc vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NPB y b wc vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
Cw_za za vss {cwire*cap_scale}
Cw_wc wc vss {cwire*cap_scale}
.ends fd_slower_aoi21

* lat1: q = rn AND (s OR q)
.subckt fd_slower_lat1 s rn q vdd vss
NN1 qb rn x vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}      $ reset (rn low) opens the pull-down
NN2 x s vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}      $ set
NN3 x q vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}      $ hold
NP1 qb rn vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}    $ reset pull-up, dominant
NP2 qb s y vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NP3 y q vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NPO q qb vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}     $ output inverter
NNO q qb vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
Cw_qb qb vss {cwire*cap_scale}
Cw_x x vss {cwire*cap_scale}
Cw_y y vss {cwire*cap_scale}
.ends fd_slower_lat1

* lat2: q = rn AND ((a AND b) OR q)
.subckt fd_slower_lat2 a b rn q vdd vss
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
Cw_qb qb vss {cwire*cap_scale}
Cw_x x vss {cwire*cap_scale}
Cw_y y vss {cwire*cap_scale}
Cw_z z vss {cwire*cap_scale}
.ends fd_slower_lat2

XCKIB cki ckib_l vdd vss fd_slower_inv     $ falling edge of cki (end side, fast)
XCKQB ckq ckqb_l vdd vss fd_slower_inv     $ falling edge of ckq (end side, fast)
XSIB cki ckib_s vdd vss fd_slower_inv      $ start side: cki delayed (cap on ckib_s), see header
XSI ckib_s cki_s vdd vss fd_slower_inv
XSQB ckq ckqb_s vdd vss fd_slower_inv
XSQ ckqb_s ckq_s vdd vss fd_slower_inv
CSI ckib_s vss {2.4e-15*cap_scale}            $ sets the start delay
CSQ ckqb_s vss {2.4e-15*cap_scale}
XRND dinb rst rnd vdd vss fd_slower_nor2f  $ data-side reset: din low or rst
XRNI cki ckqb_l rst rndi vdd vss fd_slower_aoi21 $ clears dni while cki is high and ckq low
XRNQ cki ckq rst rndq vdd vss fd_slower_aoi21   $ clears dnq while cki and ckq are high

* phase CKI (paper D-FF1/D-FF2 -> DN1)
XC0I ckib_s rnd c0i vdd vss fd_slower_lat1    $ cki seen low while din high
XQ1I c0i cki_s rnd q1i vdd vss fd_slower_lat2 $ Q1: cki rose while din high
XDNI q1i ckib_l rndi dni vdd vss fd_slower_lat2 $ DN1: the same pulse ended with din still high

* phase CKQ (paper D-FF1/D-FF2 on CKQ -> DN2)
XC0Q ckqb_s rnd c0q vdd vss fd_slower_lat1
XQ1Q c0q ckq_s rnd q1q vdd vss fd_slower_lat2
XDNQ q1q ckqb_l rndq dnq vdd vss fd_slower_lat2

* DN = DN1 OR DN2
XOR dni dnq dnn vdd vss fd_slower_nor2
XOUT dnn dn vdd vss fd_slower_inv

Cw_ckib_l ckib_l vss {cwire*cap_scale}
Cw_ckqb_l ckqb_l vss {cwire*cap_scale}
Cw_ckib_s ckib_s vss {cwire*cap_scale}
Cw_cki_s cki_s vss {cwire*cap_scale}
Cw_ckqb_s ckqb_s vss {cwire*cap_scale}
Cw_ckq_s ckq_s vss {cwire*cap_scale}
Cw_rnd rnd vss {cwire*cap_scale}
Cw_rndi rndi vss {cwire*cap_scale}
Cw_rndq rndq vss {cwire*cap_scale}
Cw_c0i c0i vss {cwire*cap_scale}
Cw_q1i q1i vss {cwire*cap_scale}
Cw_dni dni vss {cwire*cap_scale}
Cw_c0q c0q vss {cwire*cap_scale}
Cw_q1q q1q vss {cwire*cap_scale}
Cw_dnq dnq vss {cwire*cap_scale}
Cw_dnn dnn vss {cwire*cap_scale}
Cw_dn dn vss {cwire*cap_scale}
.ends fd_slower
