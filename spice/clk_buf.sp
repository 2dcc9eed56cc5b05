* clk_buf: one ring phase (CML, 0.26 V a side around ~0.50 V at 4 GHz, tt) to a rail-to-rail clock with a
* duty cycle near 50 %, for the samplers, the Alexander flip-flops, the deserialiser and the
* frequency detector. Four instances: cki = clk_buf(p1p, p1n), ckib = clk_buf(p1n, p1p),
* ckq = clk_buf(p3p, p3n), ckqb = clk_buf(p3n, p3p); out is in phase with inp.
* Topology: each input is AC-coupled (CC1/CC2, 5 fF) into a self-biased inverter (NA1, NA2: RF1/RF2
* of 150 kohm from output to input hold each input at its own trip point, ~0.36 V at tt), so the
* ring's common mode and the inverter's trip point need not agree. The weak cross-coupled
* inverters NX1/NX2 tie b1 and b2 into complements, so the two halves cross together and the
* crossing, not one inverter's asymmetry, sets the edge time: the duty stays near 50 %.
* b2 (in phase with inp) drives the output inverters NB2 and NB3; NDP/NDN is a dummy of NB2 on
* b1 so that both halves see the same load.
* Operating point (op of the clock-path deck, tt): a1, b1, b2 at 0.357 V; NA1N carries 13 uA at
* the trip point (the self-biased stage's standing current), the output stages little.
* Sizes: CC 5 fF against the inverter's ~0.4 fF of gate passes ~90 % of the swing. RF sets the
* input's high-pass time constant (RF / (1 + A) x CC, A the inverter's gain): the offset that the
* ring's start-up kick leaves on CC decays in ~1 ns with 150 kohm (clock-path deck, tt), a time
* constant of a few hundred ps and a corner well below 4 GHz; 1 Mohm took ~6 ns
* (doc/notes/clock-startup.md). First inverters 4P/2N (the PMOS ~2.4x weaker a fin at 0.7 V) put
* the trip point near vdd/2; NB2 6P/3N drives NB3.
* NB3 (18P/12N) was sized for an estimated 15 fF on each clock; its load in the slice is 2 to 4 fF
* (skacq.ring.CLOCK_LOADS_F: 4.0, 2.9, 2.5, 2.3 fF on cki, ckib, ckq, ckqb, from the whole slice at
* tt), so it is oversized about fourfold. It stays: the samplers' aperture and offset and bbpd's
* hold race were measured with these edges, the four buffers draw 136-300 uA (below), 0.016-0.028
* pJ a bit at 8 Gb/s against the specification's 1.5 for the slice, and the ring's frequency does
* not see them.
* Clocks (the ring table's run nearest 4 GHz: `SIGNOFF_CORNER=C python3 -m skacq.ring --table`,
* band 2 code 100, 3.969 / 3.870 / 4.218 GHz at tt / ss / ff, 1.5 ns after settling, with the
* slice's clock loads, on commit 77a5608; skew: each clock's rising vdd/2 crossing against its
* place a quarter, a half and three quarters of a period after cki's):
*   corner   cki edges 20-80 %   duty, four clocks   skew ckib / ckq / ckqb   four buffers
*   tt       6.6 / 6.6 ps        49.82-49.88 %       -0.6 / -1.3 / -1.4 ps    181 uA
*   ss       8.2 / 8.2 ps        49.83-49.94 %       -0.8 / -1.6 / -1.7 ps    136 uA
*   ff       5.9 / 5.8 ps        49.83-49.88 %       -0.5 / -1.1 / -1.1 ps    300 uA
* (rise / fall). cki, the heaviest, comes last: ckq and ckqb lead their places by 1.1-1.7 ps and
* cki to ckq is 88.2 / 87.8 / 88.4 degrees. The ring phases feeding these runs swing 0.260 / 0.294
* / 0.212 V a side at 4 GHz (ring_stage.sp). On the two-band ring (commit 8e9e3a7, band 1 near
* 4 GHz, loads 3.7, 2.8, 2.1, 2.1 fF) cki's edges were 5.3 / 5.2 ps at tt with the slice's loads
* and 14.1 / 16.0 ps with 15 fF on each clock (duty 50.36-50.37 %, 294 uA for the four buffers).
* Of the four buffers' supply at tt about 100 uA is the self-biased input inverters' standing
* current (13 uA in NA1N at the trip point, op of the clock-path deck at tt, an earlier run); the
* rest goes with the load, the frequency and NB3's own capacitance.
* bbpd's a_d1 to c_d1 shift (the one hold race of the cki flip-flops) with these clocks:
* doc/notes/clock-clk_buf.md.
* the per-fin junction rule (a_fin, p_fin) that every device line reads: spice/junction.spice
.include junction.spice
.subckt clk_buf inp inn out vdd vss
CC1 inp a1 {5e-15*cap_scale}                    $ AC coupling of inp
CC2 inn a2 {5e-15*cap_scale}                    $ AC coupling of inn
RF1 a1 b1 {150e3*res_scale}                     $ self-bias of NA1 at its trip point
RF2 a2 b2 {150e3*res_scale}                     $ self-bias of NA2 at its trip point
NA1P b1 a1 vdd vdd pmos_lvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}        $ input inverter on inp
NA1N b1 a1 vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NA2P b2 a2 vdd vdd pmos_lvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}        $ input inverter on inn
NA2N b2 a2 vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NX1P b2 b1 vdd vdd pmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}        $ weak cross-coupling b1 -> b2
NX1N b2 b1 vss vss nmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}
NX2P b1 b2 vdd vdd pmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}        $ weak cross-coupling b2 -> b1
NX2N b1 b2 vss vss nmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}
NB2P c b2 vdd vdd pmos_lvt nfin=6 l=20n asej={6*a_fin} adej={6*a_fin} psej={6*p_fin} pdej={6*p_fin}         $ output driver, first stage
NB2N c b2 vss vss nmos_lvt nfin=3 l=20n asej={3*a_fin} adej={3*a_fin} psej={3*p_fin} pdej={3*p_fin}
NB3P out c vdd vdd pmos_lvt nfin=18 l=20n asej={18*a_fin} adej={18*a_fin} psej={18*p_fin} pdej={18*p_fin}       $ output driver into the clock load
NB3N out c vss vss nmos_lvt nfin=12 l=20n asej={12*a_fin} adej={12*a_fin} psej={12*p_fin} pdej={12*p_fin}
NDP d b1 vdd vdd pmos_lvt nfin=6 l=20n asej={6*a_fin} adej={6*a_fin} psej={6*p_fin} pdej={6*p_fin}          $ dummy of NB2 on b1 (equal loads)
NDN d b1 vss vss nmos_lvt nfin=3 l=20n asej={3*a_fin} adej={3*a_fin} psej={3*p_fin} pdej={3*p_fin}
Cw_a1 a1 vss {cwire*cap_scale}                  $ wire load, every local net
Cw_a2 a2 vss {cwire*cap_scale}
Cw_b1 b1 vss {cwire*cap_scale}
Cw_b2 b2 vss {cwire*cap_scale}
Cw_c c vss {cwire*cap_scale}
Cw_d d vss {cwire*cap_scale}
Cw_out out vss {cwire*cap_scale}
.ends clk_buf
