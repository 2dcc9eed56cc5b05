# channel: the equations' constant tan_delta is not causal

What was run: the bridged-T loss sections were first fitted (non-negative least squares on the
bridging arm) to the equations' own S21 divided by the lossless T lines' S21, with 2 to 6
sections and the T lines' delay shortened by 0 to 300 ps (numpy, exact ABCD of the netlist).

What went wrong: no fit came close: with 4 sections and the delay shortened by 0 to 100 ps, the
loss came out 12.3 to 13.2 dB at 4 GHz (equations 14.25 dB) and 18.9 to 28.6 dB at 8 GHz
(25.55 dB). A first minimum-phase target that left the whole causal delay in the sections asked
for a negative resistance above 8 GHz (R0*(1/H - 1) with a negative real part).

Cause: G(f) = 2*pi*f*C*tan_delta with a constant C has no dispersion: its phase breaks
Kramers-Kronig, so R0*(1/H - 1) is not the impedance of any R-L network. A causal dielectric
must lose about (2/pi)*tan_delta*C of capacitance per neper of frequency.

Fix: the sections follow the minimum-phase partner of the equations' loss between matched ends
(Hilbert transform by folded cepstrum, dielectric loss held above 50 GHz), a bulk delay that a
section can't make goes to the T lines, and the trace's T line is set so that the pulse response
peaks when the equations' does. The loss then agrees: 14.24 dB at 4 GHz against 14.25 dB.

What stays different (numpy, the netlist's exact ABCD against the inverse FFT of the equations,
125 ps pulse, 20 ps edges, 1 V EMF, cursors at 125 ps spacing from the peak, mV):

| cursor | -2 | -1 | 0 | +1 | +2 | +3 |
|---|---|---|---|---|---|---|
| equations | 11.1 | 50.4 | 213.5 | 71.6 | 27.2 | 14.7 |
| SPICE netlist | 0.1 | 21.7 | 207.6 | 93.1 | 40.5 | 21.2 |

The equations' response starts before the time of flight (a non-causal pre-cursor); the causal
netlist moves that energy into the post-cursors. A link model that must agree with the
transistor lane should take its channel from `skacq.channel.s21_netlist` (the netlist's own S21),
not from `s21_channel`.
