* rx_term: 50 ohm on-die termination of each pad to an on-chip common-mode node, and the
* receiver's common-mode bias.
* Topology: R1, R2 = 50 ohm from inp and inn to vcm match the 50 ohm channel. The link is
* AC-coupled at the transmitter, so the pads have no DC of their own: the divider RT/RB from vdd
* to vss sets vcm, and through R1/R2 the pads, at the CTLE's input common mode. CD decouples vcm
* so that the differential signal sees a quiet centre tap and common-mode noise is shunted.
* Corners as run: tt 0.70 V 25 C, ss 0.665 V 0 C, ff 0.735 V 100 C.
* Operating point (bench bias_gen_op: python3 -m skacq.bench benches/blocks/bias_gen_op.sp
* --corner C): vcm = 0.540 V at tt (0.513 V ss, 0.567 V ff); the divider draws 20.0 uA at tt
* (16.5 uA ss, 24.7 uA ff).
* Sizes: vcm = vdd * RB / (RT + RB) = 0.771 vdd puts the CTLE pair's sources at 0.216 V at tt
* (0.170 V ss, 0.269 V ff; bench ctle_ac: python3 -m skacq.bench benches/blocks/ctle_ac.sp
* --corner C, junction areas on every device, commit cf77f1c), the CTLE tails' headroom (see
* ctle.sp; 0.657 vdd left them under Vdsat at ss, then 100 C: doc/notes/frontend-ctle.md; with the
* junction areas 0.750 and 0.729 vdd raised the eye only by pushing the tails toward triode:
* doc/notes/frontend-ctle-junctions.md).
* 8k + 27k draws 20 uA: small next to the CTLE and stiff enough for the pair's gate leakage, 1.09
* / 1.05 / 1.45 pA into each of the ctle's 72-fin inputs at tt / ss / ff (1.5 / 1.5 / 2.0e-14 A a
* fin: gate tunnelling is on in these models; bench rx_term_load: python3 -m skacq.bench
* benches/blocks/rx_term_load.sp --corner C, with junction areas, commit 12cb587, the same as
* without them), which moves vcm by under 0.1 uV through the divider's
* 6.2 kohm; but not for a channel that conducts to ground at DC (an early version of
* benches/channel_line.sp did: doc/notes/frontend-benches.md). CD = 2 pF with the divider's
* 6.2 kohm gives a 12 ns settling; under the PRBS the lane at tt holds vcm to 0.009 mV peak to
* peak over its compared bits (vcm_span_mv of python3 -m skacq.lane at tt, on commit 9669112:
* doc/notes/lane-line-start.md); no lane figure at ss or ff is quoted here. In the front end's
* pulse run vcm holds 540.00 / 513.00 / 567.00 mV (pulse_vcm_mv of python3 -m skacq.frontend,
* commit 1f8440d), once the run starts from the receiver's own operating point: with the channel
* in the operating point ngspice left vcm 24 to 32 mV low in some decks, with 2 to 3 uA in each
* leg into a channel that has no DC path (doc/notes/frontend-pulse-vcm.md).
* Ports: inp inn (pads), vcm (the common-mode node, a port for observation and for an external
* decoupling capacitor; leave it open in the slice), vdd vss.
.subckt rx_term inp inn vcm vdd vss
R1 inp vcm {50*res_scale}          $ termination, p leg
R2 inn vcm {50*res_scale}          $ termination, n leg
RT vdd vcm {8e3*res_scale}        $ common-mode divider, top
RB vcm vss {27e3*res_scale}        $ common-mode divider, bottom
CD vcm vss {2e-12*cap_scale}       $ common-mode decoupling
Cw_vcm vcm vss {cwire*cap_scale}   $ wire load, every local net
.ends rx_term
