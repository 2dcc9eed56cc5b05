* clk_mix: a rail-to-rail clock at a phase between two neighbouring ring taps, for fd_faster's
* window ends. Two of them end the windows: ckeb = clk_mix(p1n, p4p, p1p, p4n), ckib pulled toward
* p4p, and ckqeb = clk_mix(p3n, p2n, p3p, p2p), ckqb pulled toward p2n; two more (rx_slice: ckd2 on
* stage 2, ckd4 on stage 4, outputs open) are dummies that give every tap the same load.
* Why: fd_faster's window was the clock's high half less a fixed deficit, so it grew by half of
* every ps that the period grew, while the narrowest lone bit at 4 Gb/s falls 13 to 19 ps short of
* its UI (doc/notes/fd-faster-4g-lone-bit.md). A clock that leads ckib by a share of the period,
* taken from the ring's own taps, ends the window earlier by that share at every rate
* (doc/notes/fd-faster-window-follows-clock.md).
* Topology: clk_buf's (spice/clk_buf.sp), with each 5 fF coupling capacitor split between the main
* tap (inp, inn: CC1, CC2, 3.75 fF, weight 1 - alpha = 0.75) and the tap 45 degrees earlier (inpa,
* inna: CC1A, CC2A, 1.25 fF, alpha = 0.25). The capacitors sum the two near-sinusoidal taps at a1
* (a2): a phase interpolation, atan(alpha sin 45 / (1 - alpha + alpha cos 45)) = 10.8 degrees
* earlier than the main tap for pure sines (11.9 / 11.7 / 12.8 degrees measured at a1 against
* clk_buf's a1 at 4 GHz, tt / ss / ff; 12.7 / 11.9 / 14.2 at 2 GHz: the self-bias resistor feeds
* back the inverter's square output, a little more against the 7 % smaller sum), at 0.95 of the
* main tap's amplitude. Then clk_buf's self-biased inverters NA1/NA2 (RF1/RF2, 150 kohm), its weak
* cross-coupling NX1/NX2 (the two halves cross together: duty near 50 %) and an output pair, b2
* (in phase with the inp sum) driving NB2 then NB3; NDP/NDN a dummy of NB2 on b1.
* Sizes: the input half (capacitors' sum 5 fF, NA 4P/2N, NX 1/1, RF 150 kohm) is clk_buf's, so
* that its tap load, its high-pass and its input delay are clk_buf's, and so the interpolated
* phase, not a difference of two buffers' inputs, sets the lead. The output pair is small: it
* drives fd_faster's end-chain inverter alone (1 + 2 fins of gate and a wire, about 0.35 fF), so
* NB2 2P/1N and NB3 4P/2N (clk_buf's 6P/3N and 18P/12N drive 2.3 to 4 fF). From a1 to its output
* it is 6.1 ps faster than clk_buf at tt at 4 GHz and 7.4 ps at 2 GHz (scratch clock runs, 0.3 fF
* on ckeb): a nearly fixed part of the lead, which fd_faster's end chain takes up.
* The lead of ckeb's rising vdd/2 crossing over ckib's, with the slice's clock loads on the
* clk_buf (fd_faster's window decks, skacq.fdmeas.fd_faster_windows: fdf_end_lead_i; bench ring
* phases as sines at the corner's ring-phase levels behind 1 kohm):
*   corner   4 GHz (8 Gb/s)   3 GHz            2 GHz (4 Gb/s)   slope, 4 to 2 GHz
*   tt       15.40 ps 6.16 %  18.88 ps 5.66 %  26.09 ps 5.22 %  0.0428 of the period
*   ss       15.07 ps 6.03 %  18.27 ps 5.48 %  24.84 ps 4.97 %  0.0391
*   ff       16.70 ps 6.68 %  20.64 ps 6.19 %  29.07 ps 5.81 %  0.0495
*   (`python3 -m skacq.rateblocks --corner C`, fdf_end_lead_i, on the working state after 023569f;
*   ckqeb's lead over ckqb within 0.4 ps of these). The slope is the share phi of the period that
*   the window's end loses (0.043 in the model, skacq.link.LinkParams.fdf_end_phase); the rest,
*   4.3 to 5.3 ps, is fixed, and moves with ckeb's load (scratch runs at tt, 4 GHz, with 0.3 fF in
*   place of fd_faster: 14.3 ps; with four end chains on it: 13.6 ps).
* Tap loads: each of the eight taps carries one coupling capacitor of 3.75 fF (as a main tap) and
* one of 1.25 fF (as the earlier tap of the next stage's cell), through the four instances:
*   p1p, p1n: ckeb's main (inn, inp), ckd2's earlier (inna, inpa)
*   p2p, p2n: ckd2's main, ckqeb's earlier
*   p3p, p3n: ckqeb's main, ckd4's earlier
*   p4p, p4n: ckd4's main, ckeb's earlier
* so the four stages carry the same load and the same coupling from their input to their output
* (3.75 fF in series with 1.25 fF, 0.94 fF, between a stage's output tap and its input tap, through
* the a1 node), and the eight phases stay 45 degrees apart. clk_buf's inputs (two 5 fF on each of
* p1p, p1n, p3p, p3n, none on p2 and p4) are as before.
* Current: the four clk_mix draw about 100 to 125 uA at tt (the ring bench's clock-path runs, the
*   buffers' supply with and without them: 98 uA at 1.09 GHz, 124 uA at 3.02 GHz, 101 uA at 4.91
*   GHz; `signoff sim` of the ring bench at tt with clk_mix among its cells, against the same on
*   023569f without it), about 0.01 pJ a bit at 8 Gb/s, most of it the self-biased inverters'
*   standing current.
* The ring with these loads (the same runs): at tt band 0 1.094-2.510, band 1 2.034-3.633, band 2
*   3.019-4.907 GHz, overlap 33.6 %, against 1.213-2.530, 1.949-3.730, 2.845-5.181 GHz and 44.1 %
*   without them: band 2's top 5.3 % lower, the bottoms of bands 1 and 2 higher (the coupling from
*   each stage's input tap to its output tap through a1 speeds a slow stage and loads a fast one).
*   At ss (`--corner ss`): 1.393-2.507, 2.091-3.462, 2.811-4.473 GHz, against 2.752-4.841 GHz for band
*   2 on 38889bf: band 2's top under the specification's 4.5 GHz (4.247 GHz with the wires
*   doubled). These loads are not yet paid for in the ring: its top band's capacitance, or half
*   these capacitors and input inverters, is the open choice (doc/notes/fd-faster-window-follows-clock.md).
* the per-fin junction rule (a_fin, p_fin) that every device line reads: spice/junction.spice
.include junction.spice
.subckt clk_mix inp inpa inn inna out vdd vss
CC1 inp a1 {3.75e-15*cap_scale}                 $ main tap into a1, weight 1 - alpha = 0.75
CC1A inpa a1 {1.25e-15*cap_scale}               $ the tap 45 degrees earlier into a1, weight alpha = 0.25
CC2 inn a2 {3.75e-15*cap_scale}                 $ main tap into a2
CC2A inna a2 {1.25e-15*cap_scale}               $ the earlier tap into a2
RF1 a1 b1 {150e3*res_scale}                     $ self-bias of NA1 at its trip point
RF2 a2 b2 {150e3*res_scale}                     $ self-bias of NA2 at its trip point
NA1P b1 a1 vdd vdd pmos_lvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}        $ input inverter on the inp sum
NA1N b1 a1 vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NA2P b2 a2 vdd vdd pmos_lvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}        $ input inverter on the inn sum
NA2N b2 a2 vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NX1P b2 b1 vdd vdd pmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}        $ weak cross-coupling b1 -> b2
NX1N b2 b1 vss vss nmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}
NX2P b1 b2 vdd vdd pmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}        $ weak cross-coupling b2 -> b1
NX2N b1 b2 vss vss nmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}
NB2P c b2 vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}         $ output driver, first stage
NB2N c b2 vss vss nmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}
NB3P out c vdd vdd pmos_lvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}        $ output driver into fd_faster's end chain
NB3N out c vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NDP d b1 vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}          $ dummy of NB2 on b1 (equal loads)
NDN d b1 vss vss nmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}
Cw_a1 a1 vss {cwire*cap_scale}                  $ wire load, every local net
Cw_a2 a2 vss {cwire*cap_scale}
Cw_b1 b1 vss {cwire*cap_scale}
Cw_b2 b2 vss {cwire*cap_scale}
Cw_c c vss {cwire*cap_scale}
Cw_d d vss {cwire*cap_scale}
Cw_out out vss {cwire*cap_scale}
.ends clk_mix
