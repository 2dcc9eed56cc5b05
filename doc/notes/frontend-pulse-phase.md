# Front end: the pulse-response run's clocks sampled next to the crossings

What was seen: in the pulse-response run (skacq.frontend.pulse_response) the bench clocks ran at
phase 0 (p1p rising through its mid level at 0 modulo 250 ps). Measured on the runs' own
waveforms (eye centre from the crossings of the slicer input, skacq.eye; cki's rising vdd/2
crossings), cki rose 41.9 / 44.4 / 41.6 ps after the eye centre at tt / ss / ff, 43.4 ps at ff 0 C
and 40.2 ps at ss 100 C (the runs `python3 -m skacq.frontend --corner C`, junction areas on every
device): the clk_buf delay and the front end's delay move together over the corners. With the
aperture (4.5 to 10 ps) the data samplers decided 45 to 55 ps after the centre, about 10 ps before
the next crossing, and the edge samplers 20 ps before the centre.

Why it matters: a StrongARM sampler kicks charge back into the ctle's output as it regenerates,
and the kick's sign follows its decision. The fit takes the part of the kickback that follows the
bits into the pulse, at the lag where the samplers fire. In the lane (skacq.lane.align) and under
a locked phase loop the data samplers fire at the eye centres and the edge samplers at the
crossings, so the model's pulse should carry their kicks there.

Fix: PR_CLOCK_PHASE_S = 83 ps (-42 ps modulo a UI: cki on the odd bits' centres, ckib on the even
ones). On the same design (ctle RS 6.8 kohm, before the re-size) and the same corners, cki then
rose 0.1 ps (tt) and -0.3 ps (ff) from the eye centre, and the model's eye from the fitted pulse
moved from 232.8 to 229.5 mVppd at tt and from 159.3 to 157.9 mVppd at ff (both runs in the
spurious operating point at tt, the circuit's at ff: doc/notes/frontend-pulse-vcm.md), the
residual of the fit from 3.59 to 3.60 mV rms at tt and from 1.29 to 1.31 mV rms at ff. The move is
small, but the model now stands on the samplers' kicks where the slice has them.
