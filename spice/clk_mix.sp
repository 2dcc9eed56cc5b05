* clk_mix: a rail-to-rail clock at a phase between two neighbouring ring taps, for fd_faster's
* window ends. Two instances (rx_slice): ckeb = clk_mix(p1n, p4p, p1p, p4n), ckib pulled toward
* p4p, and ckqeb = clk_mix(p3n, p2n, p3p, p2p), ckqb pulled toward p2n.
* Why: fd_faster's window was the clock's high half less a fixed deficit, so it grew by half of
* every ps that the period grew, while the narrowest lone bit at 4 Gb/s falls 13 to 19 ps short of
* its UI (doc/notes/fd-faster-4g-lone-bit.md). A clock that leads ckib by a share of the period,
* taken from the ring's own taps, ends the window earlier by that share at every rate
* (doc/notes/fd-faster-window-follows-clock.md).
* Topology: clk_buf's (spice/clk_buf.sp), with its coupling halved and split between the main tap
* (inp, inn: CC1, CC2, 1.875 fF, weight 1 - alpha = 0.75) and the tap 45 degrees earlier (inpa,
* inna: CC1A, CC2A, 0.625 fF, alpha = 0.25). The capacitors sum the two near-sinusoidal taps at a1
* (a2): a phase interpolation, atan(alpha sin 45 / (1 - alpha + alpha cos 45)) = 10.8 degrees
* earlier than the main tap for pure sines. Then clk_buf's self-biased inverters NA1/NA2 (RF1/RF2,
* 300 kohm), its weak cross-coupling NX1/NX2 (the two halves cross together: duty near 50 %) and
* an output pair, b2 (in phase with the inp sum) driving NB2 then NB3; NDP/NDN a dummy of NB2 on b1.
* Sizes:
* - Coupling 2.5 fF a side (half of clk_buf's 5 fF): each coupling capacitor is a load on a ring
*   tap and, through a1, a capacitor from a stage's output tap to its input tap. With clk_buf's 5 fF
*   (3.75 / 1.25 fF) and two dummy instances on stages 2 and 4, band 2's top at ss fell from 4.841
*   to 4.473 GHz (under the specification's 4.5 GHz; doc/notes/fd-faster-window-follows-clock.md,
*   attempt 4). Half the capacitors and no dummies carry a quarter of that coupling in all.
* - RF 300 kohm (twice clk_buf's 150): the input's high-pass time constant, RF / (1 + A) x CC, stays
*   clk_buf's with half the CC, so the start-up offset decays as in clk_buf and the corner stays far
*   below 2 GHz.
* - The input inverters NA 4P/2N and NX 1/1 are clk_buf's, so the trip point and the input's
*   delay are clk_buf's; with half the CC a1 takes about 82 % of the tap's swing in place of about
*   90 % (2.5 fF against the inverter's ~0.4 fF of gate and the wire; estimated, not measured).
* - The output pair is small: it drives fd_faster's end-chain inverter alone (1 + 2 fins of gate
*   and a wire, about 0.35 fF), so NB2 2P/1N and NB3 4P/2N (clk_buf's 6P/3N and 18P/12N drive 2.3
*   to 4 fF).
* No dummies: every ring tap carries one clk_mix input (p1p, p1n: ckeb's main, 1.875 fF; p4p, p4n:
*   ckeb's earlier, 0.625 fF; p3p, p3n: ckqeb's main; p2p, p2n: ckqeb's earlier), and stages 1 and
*   3 each couple their output tap to their input tap through a1 (1.875 fF in series with 0.625 fF,
*   0.47 fF). Stages 1 and 3 are alike and stages 2 and 4 are alike (clk_buf's inputs, two 5 fF,
*   already sit on p1 and p3 alone), so cki and ckq stay a quarter period apart (the ring bench's
*   iq, 87.6 to 89.3 degrees at tt and ss); the taps are not exactly 45 degrees apart in
*   the ring, while fd_faster's window decks take bench phases exactly 45 degrees apart (the lead
*   on the ring itself: below).
* The lead of ckeb's rising vdd/2 crossing over ckib's, with the slice's clock loads on the
* clk_buf (fd_faster's window decks, skacq.fdmeas.fd_faster_windows: fdf_end_lead_i; bench ring
* phases as sines at the corner's ring-phase levels behind 1 kohm):
*   corner   4 GHz (8 Gb/s)   3 GHz            2 GHz (4 Gb/s)   slope, 4 to 2 GHz
*   tt       14.11 ps 5.64 %  17.08 ps 5.12 %  23.13 ps 4.63 %  0.0361 of the period
*   ss       13.92 ps 5.57 %  16.73 ps 5.02 %  22.44 ps 4.49 %  0.0341
*   ff       14.85 ps 5.94 %  17.99 ps 5.40 %  24.46 ps 4.89 %  0.0384
*   (`python3 -m skacq.rateblocks --corner C`, SKACQ_SPICE_JOBS=2, on the working state after
*   023569f; ckqeb's lead over ckqb within 0.4 ps of these). The slope is the share phi of the
*   period that the window's end loses (0.036 in the model, skacq.link.LinkParams.fdf_end_phase);
*   the rest, about 5 ps, is fixed. With 5 fF (3.75 / 1.25) the leads were 15.4 / 18.9 / 26.1 ps at
*   tt and the slope 0.043: the smaller sum at a1 moves less of the phase.
* On the ring itself (scratch clock-path runs: the ring bench's deck, skacq.ring.run_clock, with the
*   two clk_mix on their own supply and ckeb written out, ring_stage's NC at 43 fins) the taps are
*   not 45 degrees apart: p4p's zero crossing leads p1n's by 27.95 ps at 3.993 GHz (40.2 degrees,
*   tt, band 2 code 100), 51.5 ps at 1.995 GHz (37.0 degrees, band 1 code 0), 50.9 ps at ss at
*   2.049 GHz (37.6 degrees), 55.5 ps at ff at 2.008 GHz (40.1 degrees); ckeb's lead over ckib
*   there is 11.9 ps at 4 GHz and 17.8 ps at 2 GHz at tt (16.8 ps at 2.19 GHz in band 0 code 170),
*   17.7 ps at ss and 18.8 ps at ff at about 2 GHz: 2.2 ps (4 GHz) and 4.7 to 5.7 ps (2 GHz) under
*   the bench phases' figures above, a slope of 0.024 of the period at tt. fd_faster's window
*   decks do not yet take these phases (doc/notes/fd-faster-window-follows-clock.md, attempt 5).
* Current (the same scratch runs, clk_mix's supply alone, both instances): 54.2 uA at 3.993 GHz,
*   56.7 uA at 5.248 GHz, 47.9 uA at 1.995 GHz at tt (0.0047 pJ a bit at 8 Gb/s: 0.7 V x 54.2 uA
*   / 8e9); 26.5 uA at ss (2.049 GHz), 103.6 to 110.9 uA at ff (2.008 and 3.304 GHz); most of it
*   the self-biased inverters' standing current. The four instances of 5 fF drew 98 to 124 uA at tt.
* The ring with these loads (the ring bench, `signoff sim` of a copy of signoff/skacq.toml with
*   clk_mix listed as a cell and among the ring bench's cells, -j 1, each corner with its rows'
*   points): with ring_stage's NC at 48 fins, tt 1.178-2.505, 1.927-3.671, 2.825-5.056 GHz
*   (overlap 43.5 %), ss 1.337-2.530, 1.991-3.557, 2.724-4.694 GHz (45.2 %), ss with the wires
*   doubled band 2's top 4.483 GHz (ring_high_wires2x missed); with NC at 43 fins (ring_stage.sp),
*   tt 1.208-2.553, 1.995-3.773, 2.951-5.248 GHz (41.5 %), ss 1.367-2.576, 2.049-3.647,
*   2.828-4.850 GHz (43.6 %), ss with the wires doubled 4.626 GHz, ff 1.146 to 5.737 GHz (32.8 %,
*   band 2's bottom 3.304 GHz): every ring row of the ring bench at tt, ss and ff met but
*   idac_carry_kick (not yet built). With the 5 fF cell and its two dummies band 2's top at ss was
*   4.473 GHz; without clk_mix 4.841 GHz (38889bf). Not run: the mismatch bench's ring seeds
*   (ring_high_seeds) and ff 0 C with these loads.
* the per-fin junction rule (a_fin, p_fin) that every device line reads: spice/junction.spice
.include junction.spice
.subckt clk_mix inp inpa inn inna out vdd vss
CC1 inp a1 {1.875e-15*cap_scale}                $ main tap into a1, weight 1 - alpha = 0.75 (half of clk_buf's 5 fF in all: header)
CC1A inpa a1 {0.625e-15*cap_scale}              $ the tap 45 degrees earlier into a1, weight alpha = 0.25
CC2 inn a2 {1.875e-15*cap_scale}                $ main tap into a2
CC2A inna a2 {0.625e-15*cap_scale}              $ the earlier tap into a2
RF1 a1 b1 {300e3*res_scale}                     $ self-bias of NA1 at its trip point (300 kohm: clk_buf's time constant with half the CC)
RF2 a2 b2 {300e3*res_scale}                     $ self-bias of NA2 at its trip point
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
