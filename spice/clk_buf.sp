* clk_buf: one ring phase (CML, ~0.3 V a side around ~0.53 V) to a rail-to-rail clock with a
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
* (doc/notes/clock-startup.md). First inverters 4P/2N (the PMOS
* ~2.4x weaker a fin at 0.7 V) put the trip point near vdd/2; NB2 6P/3N drives NB3; NB3 18P/12N
* was sized for an estimated 15 fF (14 / 16 ps rise / fall at tt). The slice's own clock loads
* are smaller (charge per cycle over vdd in the whole slice, skacq.ring.slice_clock, tt): cki
* 3.7 fF (a sampler, the Alexander flip-flops, the deserialiser, both detector halves), ckib 2.7,
* ckq 2.2, ckqb 1.9 fF. There cki's 20-80 % edges are 5.3 / 4.9 ps (tt), 5.8 / 5.3 ps (ss),
* 5.4 / 5.0 ps (ff), the duty of the four clocks 49.85-49.94 % and cki to ckq 87.3-87.8 degrees
* at 4.00 GHz (band 1, codes 57 / 74 / 62). The four buffers draw ~150 uA at 4 GHz at tt
* (python3 -m skacq.ring with the slice's loads), of which ~100 uA is the self-biased input
* inverters' standing current; NB3 could be smaller for these loads.
.subckt clk_buf inp inn out vdd vss
CC1 inp a1 {5e-15*cap_scale}                    $ AC coupling of inp
CC2 inn a2 {5e-15*cap_scale}                    $ AC coupling of inn
RF1 a1 b1 {150e3*res_scale}                     $ self-bias of NA1 at its trip point
RF2 a2 b2 {150e3*res_scale}                     $ self-bias of NA2 at its trip point
NA1P b1 a1 vdd vdd pmos_lvt nfin=4 l=20n        $ input inverter on inp
NA1N b1 a1 vss vss nmos_lvt nfin=2 l=20n
NA2P b2 a2 vdd vdd pmos_lvt nfin=4 l=20n        $ input inverter on inn
NA2N b2 a2 vss vss nmos_lvt nfin=2 l=20n
NX1P b2 b1 vdd vdd pmos_lvt nfin=1 l=20n        $ weak cross-coupling b1 -> b2
NX1N b2 b1 vss vss nmos_lvt nfin=1 l=20n
NX2P b1 b2 vdd vdd pmos_lvt nfin=1 l=20n        $ weak cross-coupling b2 -> b1
NX2N b1 b2 vss vss nmos_lvt nfin=1 l=20n
NB2P c b2 vdd vdd pmos_lvt nfin=6 l=20n         $ output driver, first stage
NB2N c b2 vss vss nmos_lvt nfin=3 l=20n
NB3P out c vdd vdd pmos_lvt nfin=18 l=20n       $ output driver into the clock load
NB3N out c vss vss nmos_lvt nfin=12 l=20n
NDP d b1 vdd vdd pmos_lvt nfin=6 l=20n          $ dummy of NB2 on b1 (equal loads)
NDN d b1 vss vss nmos_lvt nfin=3 l=20n
Cw_a1 a1 vss {cwire*cap_scale}                  $ wire load, every local net
Cw_a2 a2 vss {cwire*cap_scale}
Cw_b1 b1 vss {cwire*cap_scale}
Cw_b2 b2 vss {cwire*cap_scale}
Cw_c c vss {cwire*cap_scale}
Cw_d d vss {cwire*cap_scale}
Cw_out out vss {cwire*cap_scale}
.ends clk_buf
