# Sampler: its resolution time and common-mode range are no longer measured

What was run: sampler_res (one sampler on a bench clock, steps of +/-1, +/-10 and +/-200 mV,
the input common mode set to 0.40 and 0.55 V), a block bench since removed, at the corners of
that time (tt 0.70 V 25 C as now, ss 0.665 V 100 C, ff 0.735 V 0 C). The cell's first header gave
from it: a regeneration time constant of 2.1 ps at tt (3.0 ss, 1.6 ff); a 10 mV input splitting
on/op by vdd/2 11.5 ps after the clock edge (15.8 ss, 9.1 ff); clock to q 36 ps rising and 26 ps
falling for 10 mV, 32 ps rising for 200 mV at tt (50 / 34 / 45 ss, 28 / 21 / 25 ff); every
+/-10 and +/-1 mV input resolved at tt, ss and ff with the common mode at 0.40 V and at 0.55 V
(resolution 9.3 to 16.2 ps for 10 mV, tau 1.6 to 3.1 ps, clock to q up to 50 ps at ss); 10.7 uA
from vdd at 4 GHz at tt; a clock input capacitance of 1.2 fF.

What failed: nothing in the circuit. The bench went with the front-end measurements
(skacq.frontend), and no run in the project measures these figures any more, at the present
corners or at any other: the regeneration time constant, the time to resolve a given input, and
the resolution of small inputs at the ends of the 0.40 to 0.55 V common-mode range that the
sampler is designed for.

What gives the cell's figures now (spice/sampler.sp's header, tt / ss / ff at the present
corners): skacq.frontend's aperture run (1.85 / 3.69 / 0.15 ps after cki's rising vdd/2
crossing, 10-90 % width 9.06 / 9.53 / 8.57 ps; every trial, those next to each flip included,
resolved to within 10 % of a rail 180 ps after its edge), its noise run (the integration phase
ends 5.74 / 9.26 / 3.54 ps after the edge; the pair's noise 2.24 / 1.83 / 2.89 mV rms) and its
votes run, all at the ctle's output common mode (0.482 / 0.442 / 0.520 V, ctle_ac); and
datapath_prbs (`python3 -m skacq.datapath`, 150 mVppd PRBS7 at 0.47 V: clock to q 19.4 to 27.2 /
24.8 to 35.0 / 16.4 to 23.2 ps, four samplers 33.3 / 30.2 / 39.0 uA, clock input 1.17 / 1.01 /
1.41 fF). So the sampler is run between 0.442 and 0.520 V only; whether it resolves small inputs
at 0.40 and 0.55 V at the present ss (0 C) and ff (100 C) is not known.

Fix: none yet. A sampler bench that sets the common mode is due with the sampler's offset bench
(the sampler row of the specification, which loops seeds): the same deck at 0.40 and 0.55 V.
