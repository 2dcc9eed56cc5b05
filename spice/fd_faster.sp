* fd_faster: the half of the bidirectional frequency detector that flags data FASTER than the
* clock (Tho, Son, Kang, "A 200Mb/s ~ 3.2Gb/s Referenceless Clock and Data Recovery Circuit With
* Bidirectional Frequency Detector", IEICE Electronics Express, 2017, section 2.1, Fig. 3).
* up goes high when a whole bit ('010' or '101') lies inside one high half period of cki or of ckq.
*
* Taken from Fig. 3(a)/(b): for each of the two clock phases CKI and CKQ, a first element that is
* set by a data edge inside the clock's high half period and cleared by the clock's other half
* (D-FF3, D-FF5: D = VDD, clocked by Din, reset by the clock), a second element set by the next,
* opposite data edge while the first is set (D-FF4, D-FF6: UP1, UP2), and UP = UP1 OR UP2. As the
* paper's text says, both '010' and '101' are caught, on both phases (the factor 4 of its eq. (9)).
* What changed for a 7 nm, 0.7 V, 8 Gb/s half-rate port, and why:
* - Each edge-clocked D-FF with D = VDD is built as its function: a static set/reset latch that is
*   set when din is high after it has been low inside the window (a0 "saw 0", then rr "saw a
*   rise"), and likewise for the fall (a1, rf). The data edges that clock the paper's D-FFs come
*   with runs of up to 7 bits (875 ps) at PRBS7: a dynamic TSPC node would have to hold that long
*   on leaky 7 nm devices, and a static master-slave D-FF costs about twice the devices. The latch
*   q = rn AND (set OR q) is one complex gate and an inverter (lat1: 8 devices, lat2: 10). Reset
*   dominates set, so an edge during the cleared half cannot glitch a stage.
* - '010' and '101' share the last stage: a rise and a fall inside one window mean that a whole
*   bit lay in it, whatever the order, so UP1 = rr AND rf (one lat2 a phase, not two).
* - UP1/UP2 are not cleared at the end of their own window (the paper's UP lasts from the second
*   data edge to the window end: 0 to 11 ps at 8.8 Gb/s, too short for a reader on a 500 MHz word
*   clock) but at the next pulse of the clock: upi (window of cki) while cki (dib1: ckib through one
*   inverter) is high and ckq low, upq (window of ckq) while both are high (AOI21 gates rnui, rnuq). Cleared
*   at ckqb's rise, a quarter period earlier, the shortest up came to 31 ps at tt once the window's
*   end had moved later (doc/notes/fd-faster-junctions.md). This clear spans the first quarter
*   period of the next window of its clock, harmless while a bit is longer than 62.5 ps (any rate
*   below 16 Gb/s).
* - The window: a bit is taken only after the arming has released and a0/a1 have set (the start),
*   and only if its second edge sets rf (rr) and the up latch before the arming falls and resets
*   rf (the end). The arming is an AOI21, rni = NOT(ckib AND dib OR rst): it releases on ckib
*   falling and falls only on dib, ckib delayed by an inverter (dib1), an RC (RDI 8 k, CEI 0.8 fF,
*   node dibr) and a second inverter. The same arming on ckqb (dqb1, RDQ, CEQ, dqbr) gives the ckq
*   window. The window is a high half period less the start delay plus the end delay, so it widens
*   as the clock slows (that is how it measures frequency). cki and ckq themselves reach no device:
*   the windows are armed from their complements (the same edges); the ports stay for the slice's
*   contract.
* - Why an RC, and why slvt (doc/notes/fd-faster-seeds-corners.md): the window must be narrower
*   than the narrowest lone bit by the window's jitter and mismatch at the fast corner (ff, ff 0 C)
*   and no narrower than the band plan's 10 % dead zone allows at ss. Every gate delay of the start
*   is about 1.45 times longer at ss than at ff, so a window whose end is gates too narrows at ss
*   by about 4 ps against ff. The end's RC (res_scale and cap_scale, 1.15 at ss and 0.85 at ff)
*   grows by 1.84 from ff to ss, which puts back at ss what the start takes. Over seeds of
*   threshold mismatch the widest of the four windows moved most by its end, the race of the 2-fin
*   rf/rr and up latches against the arming's fall (up to 4.5 ps at ss with lvt): the latches
*   (lat1, lat2: a0, a1, rr, rf, up) and the arming AOI21 are slvt, whose larger overdrive makes a threshold offset a
*   smaller share of each gate's current, at the same gate load on din and dinb. The delay
*   inverters stay lvt (slvt there narrowed ss by 4.3 ps against 2.1 at ff 0 C).
* Figures (schematic, transistors): make fd-seeds on ffaf814 (skacq.fdseeds: the flat cell with no
*   offset and 10 seeds of threshold offset by the sampler bench's law, each copy's four windows by
*   skacq.fdmeas.fd_faster_windows' bisections to 0.2 ps under bench quadrature clocks at 4 GHz: a
*   lone bit's first din edge at least the start after cki's (ckq's) rising vdd/2 crossing, its
*   second at most the end after it; the narrowest lone bit as this half takes it, din's rise to
*   dinb's rise, from the front end's pulse run at the same point, 128 UI of PRBS7); ss with the
*   wires doubled from `python3 -m skacq.fdseeds --corner ss --at cwire=3e-16 --seeds 2` on the same
*   commit (ps, %):
*                       tt      ss      ff   ss 100 C  ff 0 C | ss, wires 2x
*   cki window       18.6-   22.1-   16.8-   23.6-   15.6-   | 24.9-
*                    129.6   131.1   128.2   129.0   129.2   | 127.4
*   ckq window       18.8-   22.2-   16.9-   23.8-   15.7-   | 25.0-
*                    129.4   131.1   127.8   128.6   128.9   | 127.6
*   widest           111.01  109.05  111.40  105.32  113.60  | 102.52
*   lone bit         120.88  120.73  119.16  120.22  119.58  | 120.69
*   margin             9.87   11.68    7.76   14.91    5.97  |  18.17
*   dead zone, %       7.89    9.34    6.21   11.92    4.78  |  14.53
*   worst seed (k)   113.89  112.90  113.50  108.78  115.63  | (2 seeds)
*                       (4)     (4)     (4)     (4)     (5)  |
*   its margin         6.99    7.83    5.66   11.45    3.95  |
*   seeds' sigma       1.21    1.47    0.94    1.44    0.88  |
*   largest dead zone over the seeds, %: 8.45 / 9.75 / 6.65 / 12.72 / 5.17.
*   So no up comes at lock, and none until the data are (lone bit - widest window) / 125 ps fast:
*   the dead zone (skacq.fdmeas.dead_zone_edge_pct). The worst seed keeps 3 sigma of the window's
*   1.8 ps rms jitter (5.4 ps) at tt, ss, ff and ss 100 C but not at ff 0 C (3.95 ps, 2.2 sigma),
*   and the dead zone at ss 100 C is 11.9 %, over the 10 % that the band plan takes at tt, ss and
*   ff: the slvt gates move with temperature more than lvt did (ff 0 C 2.2 ps wider than ff, ss 100
*   C 3.7 ps narrower than ss). With CEI, CEQ 0.85 fF and lvt gates (bd8fd87, the same command)
*   the worst seeds kept 5.04 / 5.73 / 2.44 / 6.32 / 1.97 ps and the dead zones were 6.77 / 8.70 /
*   4.10 / 9.31 / 3.72 %; doc/notes/fd-faster-seeds-corners.md has both runs and every attempt.
*   up pulses (at fd_faster's output in the window tests, design runs of the same cell, nominal)
*   last 109 ps or more at ff, 102 at ss, 107 at ff 0 C; over seeds 4, 5, 0 and 2 down to 81 ps at
*   ss; fd_sw reads 22 to 31 ps.
* Flags with the channel's data (skacq.fdmeas.flag_rates) were not run on this cell; on 8117fb4,
*   with 1.0 fF and lvt gates, a sweep of the clock from -10 to +15 % gave no up at any corner.
* - rst (active high) clears every stage through the arming gates; fd_sw's fd_rst drives it.
* Operating point: logic, rail to rail at 0.7 V; no static current but the devices' leakage, more
*   with slvt (supply: see fd_sw.sp).
* Sizes: nfin=2 for the latches, the up clears and the output gates: each net carries cwire (0.15
*   fF) plus at most two gates, and 2 fins charge it in a few ps; more fins on the latches' set
*   inputs would load din and dinb (the front end's lone bits are measured with din_buf loaded by
*   2 fF). The arming drives 5 latches (20 fins of gates): its pull-up has 7 fins (sets the start)
*   and its pull-down stack 6 fins (the end: a fast fall leaves less of the end to the latches'
*   race). The delay inverters have 4 fins so that RDI/RDQ, not their on-resistance, set the delay;
*   ckib drives 21 fins of gates here and ckqb 25 (13 and 17 with the 2-fin delay inverters and
*   pull-down before). RDI/RDQ and CEI/CEQ (8 k, 0.8 fF) set the window's width at ff against ss
*   (doc/notes/fd-faster-seeds-corners.md has every value tried).
* No .nodeset/.ic needed: every stage is static and rst holds them cleared until fd_en rises.
* Devices: 130 transistors, 2 resistors, 2 capacitors.
* the per-fin junction rule (a_fin, p_fin) that every device line reads: spice/junction.spice
.include junction.spice
.subckt fd_faster din dinb cki ckib ckq ckqb rst up vdd vss

* inverter
.subckt fd_faster_inv a y vdd vss
NP y a vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NN y a vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
.ends fd_faster_inv

* delay inverter, 4 fins: RDI/RDQ, not its on-resistance, sets the delay (header: Sizes)
.subckt fd_faster_invd a y vdd vss
NP y a vdd vdd pmos_lvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}
NN y a vss vss nmos_lvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}
.ends fd_faster_invd

* NOR2: window arming and output OR
.subckt fd_faster_nor2 a b y vdd vss
NPA ya a vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}     $ series pull-up: slow release of rn
NPB y b ya vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NNA y a vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NNB y b vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
Cw_ya ya vss {cwire*cap_scale}
.ends fd_faster_nor2

* AOI21: y = NOT(a AND b OR c); window arming with a late end; slvt, pull-down 6 fins (header)
.subckt fd_faster_aoi21 a b c y vdd vss
NNA y a za vss nmos_slvt nfin=6 l=20n asej={6*a_fin} adej={6*a_fin} psej={6*p_fin} pdej={6*p_fin}
NNB za b vss vss nmos_slvt nfin=6 l=20n asej={6*a_fin} adej={6*a_fin} psej={6*p_fin} pdej={6*p_fin}
NNC y c vss vss nmos_slvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NPC wc c vdd vdd pmos_slvt nfin=7 l=20n asej={7*a_fin} adej={7*a_fin} psej={7*p_fin} pdej={7*p_fin}     $ rst side, always on in use
NPA y a wc vdd pmos_slvt nfin=7 l=20n asej={7*a_fin} adej={7*a_fin} psej={7*p_fin} pdej={7*p_fin}       $ 7 fins: sets the window's start (header)
NPB y b wc vdd pmos_slvt nfin=7 l=20n asej={7*a_fin} adej={7*a_fin} psej={7*p_fin} pdej={7*p_fin}
Cw_za za vss {cwire*cap_scale}
Cw_wc wc vss {cwire*cap_scale}
.ends fd_faster_aoi21

* AOI21 with 2-fin devices: the up latches' clears
.subckt fd_faster_aoi21s a b c y vdd vss
NNA y a za vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NNB za b vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NNC y c vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NPC wc c vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NPA y a wc vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NPB y b wc vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
Cw_za za vss {cwire*cap_scale}
Cw_wc wc vss {cwire*cap_scale}
.ends fd_faster_aoi21s

* lat1: q = rn AND (s OR q); qb = NOT q; slvt (header)
.subckt fd_faster_lat1 s rn q vdd vss
NN1 qb rn x vss nmos_slvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}      $ reset (rn low) opens the pull-down
NN2 x s vss vss nmos_slvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}      $ set
NN3 x q vss vss nmos_slvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}      $ hold
NP1 qb rn vdd vdd pmos_slvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}    $ reset pull-up, dominant
NP2 qb s y vdd pmos_slvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NP3 y q vdd vdd pmos_slvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NPO q qb vdd vdd pmos_slvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}     $ output inverter
NNO q qb vss vss nmos_slvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
Cw_qb qb vss {cwire*cap_scale}
Cw_x x vss {cwire*cap_scale}
Cw_y y vss {cwire*cap_scale}
.ends fd_faster_lat1

* lat2: q = rn AND ((a AND b) OR q); qb = NOT q; slvt (header)
.subckt fd_faster_lat2 a b rn q vdd vss
NN1 qb rn x vss nmos_slvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}      $ reset (rn low) opens the pull-down
NN2 x a z vss nmos_slvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}        $ set: a AND b
NN3 z b vss vss nmos_slvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NN4 x q vss vss nmos_slvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}      $ hold
NP1 qb rn vdd vdd pmos_slvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}    $ reset pull-up, dominant
NP2 qb a y vdd pmos_slvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NP3 qb b y vdd pmos_slvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NP4 y q vdd vdd pmos_slvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NPO q qb vdd vdd pmos_slvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}     $ output inverter
NNO q qb vss vss nmos_slvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
Cw_qb qb vss {cwire*cap_scale}
Cw_x x vss {cwire*cap_scale}
Cw_y y vss {cwire*cap_scale}
Cw_z z vss {cwire*cap_scale}
.ends fd_faster_lat2

* window arming: rni high while cki is high, rnq while ckq is high; the up latches' clears rnui, rnuq
XDI1 ckib dib1 vdd vss fd_faster_invd       $ ckib delayed by two inverters: the window's late end
RDI dib1 dibr {8000*res_scale}             $ the end's RC with CEI: 1.84 times longer at ss than at ff (header)
XDI2 dibr dib vdd vss fd_faster_invd
XDQ1 ckqb dqb1 vdd vss fd_faster_invd
RDQ dqb1 dqbr {8000*res_scale}             $ and with CEQ
XDQ2 dqbr dqb vdd vss fd_faster_invd
XRNI ckib dib rst rni vdd vss fd_faster_aoi21 $ window of cki: from cki rising to ckib rising + delay
XRNQ ckqb dqb rst rnq vdd vss fd_faster_aoi21 $ window of ckq; also clears upi while ckqb is high
XRNUI dib1 ckqb rst rnui vdd vss fd_faster_aoi21s $ clears upi while cki (delayed, dib1) is high and ckq low
XRNUQ dib1 dqb1 rst rnuq vdd vss fd_faster_aoi21s $ clears upq while cki and ckq (delayed) are high
CEI dibr vss {0.8e-15*cap_scale}           $ the end delay of the cki window (header)
CEQ dqbr vss {0.8e-15*cap_scale}           $ and of the ckq window

* phase CKI (paper D-FF3/D-FF4 -> UP1)
XA0I dinb rni a0i vdd vss fd_faster_lat1   $ din seen low in the window
XA1I din rni a1i vdd vss fd_faster_lat1    $ din seen high in the window
XRRI a0i din rni rri vdd vss fd_faster_lat2 $ a rise in the window
XRFI a1i dinb rni rfi vdd vss fd_faster_lat2 $ a fall in the window
XUPI rri rfi rnui upi vdd vss fd_faster_lat2 $ rise and fall: a whole bit; held until the next cki pulse

* phase CKQ (paper D-FF5/D-FF6 -> UP2)
XA0Q dinb rnq a0q vdd vss fd_faster_lat1
XA1Q din rnq a1q vdd vss fd_faster_lat1
XRRQ a0q din rnq rrq vdd vss fd_faster_lat2
XRFQ a1q dinb rnq rfq vdd vss fd_faster_lat2
XUPQ rrq rfq rnuq upq vdd vss fd_faster_lat2

* UP = UP1 OR UP2
XOR upi upq upn vdd vss fd_faster_nor2
XOUT upn up vdd vss fd_faster_inv

Cw_rni rni vss {cwire*cap_scale}
Cw_dib1 dib1 vss {cwire*cap_scale}
Cw_dibr dibr vss {cwire*cap_scale}
Cw_dqbr dqbr vss {cwire*cap_scale}
Cw_dib dib vss {cwire*cap_scale}
Cw_dqb1 dqb1 vss {cwire*cap_scale}
Cw_dqb dqb vss {cwire*cap_scale}
Cw_rnq rnq vss {cwire*cap_scale}
Cw_rnui rnui vss {cwire*cap_scale}
Cw_rnuq rnuq vss {cwire*cap_scale}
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
