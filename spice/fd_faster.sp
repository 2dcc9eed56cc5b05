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
*   clock) but at the next pulse of the clock: upi (window of cki) while cki, delayed (dib1), is
*   high and ckq low, upq (window of ckq) while both are high (AOI21 gates rnui, rnuq). Cleared
*   at ckqb's rise, a quarter period earlier, the shortest up came to 31 ps at tt once the window's
*   end had moved later (doc/notes/fd-faster-junctions.md). This clear spans the first quarter
*   period of the next window of its clock, harmless while a bit is longer than 62.5 ps (any rate
*   below 16 Gb/s).
* - The window: at 0.7 V a bit is taken only after the arming has released and a0/a1 have set
*   (2 gate delays), and only if its second edge sets rf and the up latch (4 gate delays) before
*   the arming falls: armed by a plain NOR(ckib, rst) with 2-fin PMOS the window came out 108 ps
*   wide (doc/notes/fd-faster-window.md). The arming is an AOI21, rni = NOT(ckib AND dib OR rst),
*   dib being ckib delayed by two inverters with 0.85 fF (CEI) on the node between them: it
*   releases on ckib falling through 7-fin PMOS and falls only on the delayed ckib. The window is
*   a high half period less the start delay plus the end delay, so it widens as the clock slows
*   (that is how it measures frequency). With junction areas on every device and no capacitor the
*   start came 4.9 ps later and the end 2.3 ps earlier than without them at tt (105.4 ps wide);
*   the capacitor's delay grows at ss (cap_scale 1.15, weaker gates) and shrinks at ff, against
*   the start's gate delays, so the windows now spread by 7 ps over the corners and pairings
*   (doc/notes/fd-faster-junctions.md). The same arming on ckqb (CEQ on dqb1) gives the ckq window.
*   So cki and ckq themselves reach no device here: the windows are armed from their complements
*   (the same edges); the ports stay for the slice's contract and cost the clock buffers no load.
* Figures with CEI and CEQ at 0.85 fF (schematic, transistors; skacq.fdmeas.windows, bisection to
*   0.8 ps; a lone bit's first din edge at least the start after cki's rising vdd/2 crossing, its
*   second at most the end after it; '010' and '101' within 0.9 ps of each other). tt, ss, ff: the
*   lane bench's block measurements in `.ci/run` on 48a6bbe (blk_fdf_* lines), the narrowest lone
*   bit that this half sees (din's rise to dinb's rise, fdf_lone_bit_min of
*   skacq.frontend.pulse_response, 128 UI of PRBS7 through the channel) from the same run, whose
*   pulse deck holds its start (doc/notes/lane-start-held.md); ss 100 C: the window from
*   `python3 -m skacq.fdseeds --corner ss --at temp=100 --seeds 1` on 42bd477 (nominal), its lone
*   bit not run:
*                    tt      ss      ff    ss 100 C
*   cki window, ps  21.1-   26.0-   17.7-   26.8-
*                   133.6   135.9   132.1   135.4
*   ckq window, ps  21.1-   26.0-   17.7-   27.0-
*                   132.8   135.1   131.3   134.8
*   widest, ps      112.5   109.9   114.4   108.6
*   lone bit, ps    120.9   120.7   119.2     -
*   margin, ps        8.4    10.9     4.8     -
*   dead zone, %      6.7     8.7     3.8     -
*   With 0.8 fF on c9c4507 (the earlier bias_gen; `python3 -m skacq.fdmeas --corner C --lone-bit
*   [--at temp=T | --at cwire=0.3e-15]`), for the points not run at 0.85 fF:
*                  ss 100 C  ff 0 C | cwire doubled: tt     ss     ff
*   widest, ps      108.4    115.1  |               107.2  102.4  110.7
*   lone bit, ps    120.1    119.5  |               121.3  120.6  118.8
*   margin, ps       11.7      4.4  |                14.1   18.1    8.2
*   dead zone, %      9.4      3.5  |                11.2   14.5    6.5
*   At 0.8 fF on c9c4507 tt / ss / ff read 111.7 / 109.1 / 113.7 ps, against lone bits of 120.9 /
*   120.6 / 119.1 ps: 0.85 fF widens the window by 0.7 to 0.8 ps.
*   (With 1.0 fF, on 4e9f95e against the lone bits of 8117fb4: widest 113.2 / 111.4 / 115.2 /
*   109.9 / 115.9 ps; the signoff run on 6ead29d read lone bits of 120.89 / 120.60 / 119.13 ps and
*   dead zones of 6.13 / 7.34 / 3.15 % at tt / ss / ff.) So no up comes at lock, and none until the
*   data are (lone bit - widest window) / 125 ps fast: the dead zone
*   (skacq.fdmeas.dead_zone_edge_pct). With the wire loads doubled the start comes 1.4 to 3.5 ps
*   later and the end 1.6 to 3.1 ps earlier. The start lies 17 to 27 ps after the clock's edge: at
*   lock, where the data's edges sit near ckq's and ckqb's, the windows are shifted against the
*   data, which changes no width.
*   Over 10 seeds of threshold mismatch (skacq.fdseeds: the cell flattened, delvtrand = z
*   sigma_vt_fin / sqrt(fins) on every device by the sampler bench's law and draws; each copy's
*   widest window by the same searches to 0.2 ps; make fd-seeds on c9c4507, with CEI and CEQ at 0.8 fF):
*                   seed 0     1     2     3     4     5     6     7     8     9 | none | lone bit
*   ff      widest  115.5 114.3 115.1 114.3 116.5 116.2 115.2 114.3 113.5 113.6 | 113.8 | 119.13
*           margin    3.6   4.9   4.0   4.8   2.6   2.9   4.0   4.8   5.7   5.5 |   5.3 |
*   ff 0 C  widest  116.2 115.0 116.2 115.0 117.2 117.0 116.3 115.0 114.6 114.6 | 114.7 | 119.54
*           margin    3.3   4.6   3.4   4.5   2.3   2.6   3.3   4.5   5.0   5.0 |   4.8 |
*   (ps). The seeds' widest windows spread by 1.03 / 0.98 ps (standard deviation) at ff / ff 0 C;
*   the worst, seed 4, leaves 2.61 / 2.32 ps at 0.8 fF (dead zone 2.09 / 1.85 %), more than the
*   window's 1.8 ps rms jitter. At the present 0.85 fF, make fd-seeds at tt, ss, ff, ss 100 C and
*   ff 0 C on bd8fd87 (this cell) gave worst seeds of 5.04 / 5.73 / 2.44 / 6.32 / 1.97 ps (seeds 5, 5,
*   4, 5, 4), under the 5.4 ps (3 sigma of the jitter) aimed at, at tt, ff and ff 0 C
*   (doc/notes/fd-faster-seeds-corners.md). With 1.0 fF seed 4 left 1.63 / 1.34 ps (make fd-seeds on d0b6b70).
*   up pulses (at fd_faster's output in the window tests) last 86 to 162 ps at tt, 104 to 163 at
*   ss, 108 to 161 at ff, 81 to 165 at ss 100 C, 110 to 161 at ff 0 C (94 to 162 ps with the wire
*   loads doubled): the shortest from a bit that ends at the window's end; the 86 ps at tt and 81
*   ps at ss 100 C from bits that end just inside it (0.4 ps at tt), whose up latch resolves slowly
*   (88 ps after that edge at tt; every other up pulse there lasted 109 ps or more), against the
*   22 to 31 ps that fd_sw reads.
* - rst (active high) clears every stage through the arming gates; fd_sw's fd_rst drives it.
* Flags with the channel's data (skacq.fdmeas.flag_rates: one sweep of the clock over offsets from
*   -10 to +15 % in 16 ns, 168 bits at din, on 8117fb4, with 1.0 fF and so a wider window): no up
*   at any corner; see fd_sw.sp; the counts are a few pulses a bin, not rates
*   (doc/notes/fd-rates-cost.md). The narrowest lone bit of that sweep was 120.0 / 118.7 / 120.5 ps
*   at tt / ss / ff (not run on c9c4507).
* Operating point: logic, rail to rail at 0.7 V, no static current (supply: see fd_sw.sp).
* Sizes: nfin=2 for every device but the arming's PMOS: each net carries cwire (0.15 fF) plus at
*   most two gates, and 2 fins charge it in a few ps through a three-high NMOS stack; more fins
*   would only load din, dinb and the clocks. Each arming line drives 4 latches (16 fins of gates: rni
*   the a0, a1 and the two reset latches, rnq the four of ckq), so its pull-up has 7 fins, which sets the window's start. CEI, CEQ set the end: with 1.0 / 1.2 /
*   1.4 fF the widest window at tt was 113.2 / 114.0 / 115.6 ps (4e9f95e), and 1.0 fF kept at
*   least 5.7 ps of margin at every corner and pairing against the lone bits of 8117fb4
*   (doc/notes/fd-faster-junctions.md). With threshold mismatch (the sampler bench's law, 10 fixed
*   seeds, skacq.fdseeds: make fd-seeds on d0b6b70) 1.0 fF let the widest window of seed 4 reach
*   118.20 ps at ff 0 C against a narrowest lone bit of 119.54 ps (1.34 ps, under the window's
*   1.8 ps rms jitter; seed 5: 1.78 ps; at ff 117.50 against 119.13 ps, 1.63 ps). Less capacitor
*   ends every window earlier, most at ss, where the capacitor's delay is longest, and a wider
*   dead zone at ss slows the model's lock there: with 0.8 fF seed 4 left 2.32 ps at ff 0 C, but
*   the ss window narrowed by 2.4 ps (dead zone 9.2 %) and the model bench's lock_time at ss came
*   to 4.801 us against 4 us (signoff sim model --corner ss on c9c4507); with 0.9 fF seed 4 left
*   1.73 ps at ff 0 C. 0.85 fF: seed 4 1.93 ps at ff 0 C and 2.42 ps at ff, the ss dead zone 8.6 %
*   and lock_time 3.334 us at ss (design runs on the working state after 4f7d08a);
*   doc/notes/fd-faster-seeds.md has every attempt.
* No .nodeset/.ic needed: every stage is static and rst holds them cleared until fd_en rises.
* Devices: 130 transistors, 2 capacitors.
* the per-fin junction rule (a_fin, p_fin) that every device line reads: spice/junction.spice
.include junction.spice
.subckt fd_faster din dinb cki ckib ckq ckqb rst up vdd vss

* inverter
.subckt fd_faster_inv a y vdd vss
NP y a vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NN y a vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
.ends fd_faster_inv

* NOR2: the output OR of the two windows' up flags (upn); the arming is the AOI21s
.subckt fd_faster_nor2 a b y vdd vss
NPA ya a vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}     $ series pull-up
NPB y b ya vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NNA y a vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NNB y b vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
Cw_ya ya vss {cwire*cap_scale}
.ends fd_faster_nor2

* AOI21: y = NOT(a AND b OR c); window arming with a late end
.subckt fd_faster_aoi21 a b c y vdd vss
NNA y a za vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NNB za b vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NNC y c vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NPC wc c vdd vdd pmos_lvt nfin=7 l=20n asej={7*a_fin} adej={7*a_fin} psej={7*p_fin} pdej={7*p_fin}     $ rst side, always on in use
NPA y a wc vdd pmos_lvt nfin=7 l=20n asej={7*a_fin} adej={7*a_fin} psej={7*p_fin} pdej={7*p_fin}       $ 7 fins: sets the window's start (header)
NPB y b wc vdd pmos_lvt nfin=7 l=20n asej={7*a_fin} adej={7*a_fin} psej={7*p_fin} pdej={7*p_fin}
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

* lat1: q = rn AND (s OR q); qb = NOT q
.subckt fd_faster_lat1 s rn q vdd vss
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
.ends fd_faster_lat1

* lat2: q = rn AND ((a AND b) OR q); qb = NOT q
.subckt fd_faster_lat2 a b rn q vdd vss
NN1 qb rn x vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}      $ reset (rn low) opens the pull-down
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
.ends fd_faster_lat2

* window arming: rni high while cki is high, rnq while ckq is high; the up latches' clears rnui, rnuq
XDI1 ckib dib1 vdd vss fd_faster_inv       $ ckib delayed by two inverters: the window's late end
XDI2 dib1 dib vdd vss fd_faster_inv
XDQ1 ckqb dqb1 vdd vss fd_faster_inv
XDQ2 dqb1 dqb vdd vss fd_faster_inv
XRNI ckib dib rst rni vdd vss fd_faster_aoi21 $ window of cki: from cki rising to ckib rising + delay
XRNQ ckqb dqb rst rnq vdd vss fd_faster_aoi21 $ window of ckq (upi is cleared by rnui, below)
XRNUI dib1 ckqb rst rnui vdd vss fd_faster_aoi21s $ clears upi while cki (delayed, dib1) is high and ckq low
XRNUQ dib1 dqb1 rst rnuq vdd vss fd_faster_aoi21s $ clears upq while cki and ckq (delayed) are high
CEI dib1 vss {0.85e-15*cap_scale}           $ the end delay of the cki window (header)
CEQ dqb1 vss {0.85e-15*cap_scale}           $ and of the ckq window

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
