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
*   the arming falls (doc/notes/fd-faster-window.md). The arming is an AOI21,
*   rni = NOT(ckib AND dib OR rst): it releases on ckib falling (cki's rise) through 7-fin PMOS,
*   and falls on dib rising, dib being ckeb delayed by two inverters with a MOS capacitor on the
*   node between them. ckeb (port, from clk_mix in rx_slice) is ckib interpolated from the ring's
*   taps p1n and p4p, so it leads ckib by a share phi of the period plus a fixed part (clk_mix's
*   smaller output pair): the window is T/2 - phi T - (a fixed deficit) wide, and its deficit grows
*   with the period. Before this, dib was ckib itself delayed, and the window, T/2 less a fixed
*   deficit, grew by half of every ps that the period grew: at 4 Gb/s it was wider than the
*   narrowest lone bit, whose shortfall from its UI grows from 4-6 ps at 8 Gb/s to 13-19 ps at
*   4 Gb/s (doc/notes/fd-faster-4g-lone-bit.md, doc/notes/fd-faster-window-follows-clock.md). The
*   same arming on ckqb with ckqeb (clk_mix of p3n and p2n) gives the ckq window. cki and ckq
*   reach no device: the windows are armed from their complements.
*   The AOI's condition: dib must rise after ckib rises (else the end is held at ckib's rise and no
*   longer follows ckeb) and fall after ckib falls (else the window opens on dib's fall, before
*   cki's rise); the lead grows with the period, so both are tightest at 4 Gb/s. The end chain's
*   first inverter has a 1-fin PMOS, so dib1 rises slowly into the MOS capacitor and dib falls
*   12 ps or more after ckib at every corner and rate (with 66 fins; the 56-fin runs print only the
*   smallest of rise and fall); the rise is set by the NMOS side and the capacitor. The smallest of the four margins (table below): 15.3 / 19.5 / 12.2 ps at 8 Gb/s and
*   6.8 / 11.9 / 3.4 ps at 4 Gb/s at tt / ss / ff: at ff 4 Gb/s the end is 3.4 ps from saturating. These are on bench ring phases 45 degrees apart;
*   on the ring's own phases ckeb leads by 2 to 6 ps less (spice/clk_mix.sp), so dib rises later
*   after ckib and the windows end later by as much (not run).
*   The clears rnui, rnuq take dib1 and dqb1 as before (upi while dib1 and ckqb are high, the
*   first quarter period of the next cki window; upq while dib1 and dqb1 are high): dib1 now rises
*   at ckeb's fall plus the slow inverter, near cki's rise, so they clear as before.
* Figures (schematic, transistors; skacq.fdmeas.fd_faster_windows under the slice's clocks: eight
*   bench ring phases as sines at the corner's levels behind 1 kohm into four clk_buf loaded with
*   the slice's clock loads and the slice's two clk_mix, 10-step bisections to 0.05 ps, run by
*   `python3 -m skacq.rateblocks --corner C` (SKACQ_SPICE_JOBS=2) on the working state after
*   023569f with this cell; the narrowest lone bit as this half takes it, din's rise to dinb's rise,
*   from the same command's front-end runs with the channel's PRBS7 at each rate, which this
*   change does not touch; dead zone = (lone bit - widest window) / (T / 2),
*   skacq.fdmeas.dead_zone_edge_pct):
*                   tt: 8      6      4 | ss: 8      6      4 | ff: 8      6      4  Gb/s
*   cki start, ps     17.5   17.6   17.7 |   22.5   22.6   22.7 |   14.9   15.0   15.1
*   cki end, ps      127.4  166.9  244.1 |  128.0  168.3  245.8 |  126.6  165.8  243.0
*   ckq start, ps     18.2   18.2   18.3 |   23.3   23.3   23.4 |   15.5   15.6   15.7
*   ckq end, ps      128.4  167.4  244.3 |  129.6  169.1  246.3 |  127.3  166.3  243.2
*   widest, ps       110.3  149.2  226.4 |  106.3  145.7  223.1 |  111.8  150.8  227.8
*   lone bit, ps     120.8  161.2  236.7 |  120.9  157.6  231.1 |  119.2  158.2  235.6
*   margin, ps       10.53  11.98  10.28 |  14.67  11.83   8.03 |   7.36   7.39   7.76
*   dead zone, %      8.42   7.19   4.11 |  11.73   7.10   3.21 |   5.89   4.44   3.10
*   ckeb lead, ps     14.1   17.1   23.1 |   13.9   16.7   22.4 |   14.9   18.0   24.5
*   arming, ps       15.29  13.07   6.76 |  19.52  17.87  11.90 |  12.25   9.78   3.38
*   law error, ps     0.00   1.75   2.58 |   0.00   2.58   3.83 |   0.00   1.43   2.25
*   (start and end: the earlier start and the later end of the '010' and '101' windows, after the
*   clock's rising vdd/2 crossing; widest: the widest of the four windows; ckeb lead: ckeb's rising
*   crossing before ckib's, ckqeb's before ckqb's within 0.4 ps of it; arming: the smallest of dib
*   after ckib and dqb after ckqb, rising and falling, in the clock run; law error: the largest
*   difference of the eight starts and ends from end(T) = end(T8) + (T - T8) (1/2 - 0.043) and a
*   fixed start, the share the model took when these runs were made; with the model's present
*   0.036, tt's slope, the law's ends move later by 0.58 ps at 6 Gb/s and 1.75 ps at 4 Gb/s, and
*   the errors of the later ends above (cki, ckq) come to 0.82, 0.28 ps at 6 Gb/s and 0.72, -0.11
*   at 4 Gb/s at tt, 1.60, 0.85 and 1.79, 0.70 at ss, 0.50, 0.28 and 0.35, -0.17 at ff: worked
*   from the printed figures; the largest over the eight windows with 0.036 is not run.) The
*   smallest dead zone over the three rates: 4.11 / 3.21 / 3.10 % at tt / ss / ff, all at 4 Gb/s,
*   against the specification's at least 2 %; at 8 Gb/s 8.42 / 11.73 / 5.89 % (6.7 / 8.7 / 3.8 %
*   with the cell before, under bench PWL clocks: on this bench the clocks' own edges, about 6 to
*   8 ps from 20 to 80 %, move the start earlier). ss's 8 Gb/s dead zone is over the 10 % aimed at;
*   its effect on the model's lock at ss is not yet run. On the ring's own phases, whose taps are
*   37 to 41 degrees apart, ckeb's lead near 2 GHz is 4.7 to 5.7 ps shorter (spice/clk_mix.sp): the
*   4 Gb/s dead zone would be about 2.0 / 1.4 / 0.8 % (estimated from the leads; the windows were
*   not run on those phases), under the 2 % at ss and ff.
*   Not run with this cell: ss 100 C, ff 0 C, the wire loads doubled, the seeds of threshold
*   mismatch (skacq.fdseeds, make fd-seeds), the flag rates with the channel's data
*   (skacq.fdmeas.flag_rates) and the model bench; the figures below them in earlier versions of this
*   header were the cell before (ckib's end chain, CEI/CEQ 0.85 fF) under bench PWL clocks of 20 ps
*   ramps, and are in doc/notes/fd-faster-seeds-corners.md and doc/notes/fd-faster-junctions.md.
*   The window's spread over 10 threshold seeds was about 1 ps (standard deviation) at ff on that
*   cell: ss's margin at 4 Gb/s over the 2 % (8.03 ps against 5.00) holds about 3 sigma of it, and
*   ff's arming margin at 4 Gb/s (3.4 ps) about 3.4 sigma; neither has been run over seeds.
* - rst (active high) clears every stage through the arming gates; fd_sw's fd_rst drives it.
* - Ports ckeb, ckqeb (added to the slice's contract): the window ends' clocks from clk_mix.
* Flags with the channel's data, with the cell before (skacq.fdmeas.flag_rates: one sweep of the clock over offsets from
*   -10 to +15 % in 16 ns, 168 bits at din, on 8117fb4, with 1.0 fF and so a wider window): no up
*   at any corner; see fd_sw.sp; the counts are a few pulses a bin, not rates
*   (doc/notes/fd-rates-cost.md). The narrowest lone bit of that sweep was 120.0 / 118.7 / 120.5 ps
*   at tt / ss / ff (not run on c9c4507).
* Operating point: logic, rail to rail at 0.7 V, no static current (supply: see fd_sw.sp).
* Sizes: nfin=2 for every device but the arming's PMOS and the end chains: each net carries cwire
*   (0.15 fF) plus at most two gates, and 2 fins charge it in a few ps through a three-high NMOS
*   stack; more fins would only load din, dinb and the clocks. Each arming line drives 4 latches
*   (16 fins of gates: rni the a0, a1 and the two reset latches, rnq the four of ckq), so its
*   pull-up has 7 fins, which sets the window's start. The end chains (XDI1/XDQ1 1P/2N, XDI2/XDQ2
*   2P/2N, NCEI/NCEQ 56-fin nmos_lvt MOS capacitors on dib1/dqb1) set the end: the delay from
*   ckeb's rise to dib's rise is the lead at 8 Gb/s plus what the cell before had from ckib
*   (14.7 to 24.4 ps over the corners), so the 8 Gb/s dead zone stays near where it was. A MOS
*   capacitor, not a fixed one: its capacitance falls at ss (slow, cold) and rises at ff, against
*   the inverter's drive, so the chain's delay spreads less over the corners (ss / ff about 1.3
*   against 1.7 for gates or a fixed capacitor, scratch chain runs at 2 and 4 GHz), and the corner
*   spread of a longer chain is what sets ss's 4 Gb/s margin against ff's arming condition
*   (doc/notes/fd-faster-window-follows-clock.md: 60 fins left ff's arming at 0.2 ps at 4 Gb/s;
*   66 fins traded about 2 ps of ss's 4 Gb/s margin for about 2 ps there). With clk_mix's coupling
*   halved (spice/clk_mix.sp) the lead is 1.3 ps shorter at 8 Gb/s and 3.0 ps at 4 Gb/s (tt), and
*   its slope 0.036 in place of 0.043; 56 fins shorten the chain so that the ends stay within 1 ps
*   of the 66-fin cell's at 8 Gb/s (127.4 against 128.3 ps at tt) and 2 ps at 4 Gb/s, and ff's
*   arming margin at 4 Gb/s rises from 1.4 to 3.4 ps (table above; 66 fins on the halved clk_mix
*   not run). The 1-fin PMOS of
*   XDI1/XDQ1 keeps dib's fall behind ckib's (the AOI's condition above); it does not fully charge
*   the capacitor within a half period at 8 Gb/s, so the end chain's delay grows a little with the
*   period (the law's error below).
*   The history of the end's size (CEI/CEQ of 0.8 to 1.4 fF on ckib's chain, their seeds and the
*   model's lock at ss) is in doc/notes/fd-faster-junctions.md and doc/notes/fd-faster-seeds.md.
* No .nodeset/.ic needed: every stage is static and rst holds them cleared until fd_en rises.
* Devices: 132 transistors (two of them MOS capacitors), no capacitor.
* the per-fin junction rule (a_fin, p_fin) that every device line reads: spice/junction.spice
.include junction.spice
.subckt fd_faster din dinb cki ckib ckq ckqb ckeb ckqeb rst up vdd vss

* inverter
.subckt fd_faster_inv a y vdd vss
NP y a vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NN y a vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
.ends fd_faster_inv

* the end chain's first inverter: a 1-fin PMOS, so that dib1 rises slowly into its MOS capacitor
* and dib falls late (after ckib's fall at 4 Gb/s: header)
.subckt fd_faster_invd a y vdd vss
NP y a vdd vdd pmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}
NN y a vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
.ends fd_faster_invd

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
XDI1 ckeb dib1 vdd vss fd_faster_invd      $ ckeb (ckib, earlier by a share of the period) delayed: the window's end
XDI2 dib1 dib vdd vss fd_faster_inv
XDQ1 ckqeb dqb1 vdd vss fd_faster_invd     $ ckqeb (ckqb, earlier by the same share) delayed
XDQ2 dqb1 dqb vdd vss fd_faster_inv
XRNI ckib dib rst rni vdd vss fd_faster_aoi21 $ window of cki: from cki rising to ckib rising + delay
XRNQ ckqb dqb rst rnq vdd vss fd_faster_aoi21 $ window of ckq (upi is cleared by rnui, below)
XRNUI dib1 ckqb rst rnui vdd vss fd_faster_aoi21s $ clears upi while cki (delayed, dib1) is high and ckq low
XRNUQ dib1 dqb1 rst rnuq vdd vss fd_faster_aoi21s $ clears upq while cki and ckq (delayed) are high
NCEI vss dib1 vss vss nmos_lvt nfin=56 l=20n asej={56*a_fin} adej={56*a_fin} psej={56*p_fin} pdej={56*p_fin}   $ MOS capacitor: the end delay of the cki window (header)
NCEQ vss dqb1 vss vss nmos_lvt nfin=56 l=20n asej={56*a_fin} adej={56*a_fin} psej={56*p_fin} pdej={56*p_fin}   $ and of the ckq window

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
