# channel: lumped losses between T lines rippled by several dB

What was run: the first SPICE form of the channel put the loss of 1/n of the line into a lump
(series R_dc plus parallel R-L skin sections, then shunt series R-C dielectric branches) between
lossless T lines of td/n, for n = 6, 8, 10, 12 and 16 lumps, evaluated by the exact ABCD of that
netlist in skacq/channel.py (numpy, no SPICE run).

What went wrong: the loss at 4 GHz came out 16.0, 15.8, 14.5, 16.1 and 15.7 dB against the
equations' 14.25 dB, and 39.3, 25.6, 27.7, 27.1 and 25.2 dB at 8 GHz against 25.55 dB.

Cause: each lump is a discontinuity (about 5 ohm of series R + jX and a few tenths of a pF of
frequency-dependent shunt C at 4 GHz, |Gamma| of 0.05 to 0.15), and with equal spacing the
reflections of all lumps add in phase at multiples of 1/(2*td/n): stop bands inside the band.
More lumps move the first stop band up only slowly; a plain RLGC ladder of L-C cells good to
10 GHz for a 4.2 ns line would need about 400 cells (over 800 elements a leg, estimated, not run).

Fix: the loss sits in constant-resistance bridged-T sections (bridging arm: parallel R-L
sections in series; shunt arm: its dual, series R-C branches), which present 50 ohm at every
frequency and reflect nothing, so their number and place no longer ripple the response.
