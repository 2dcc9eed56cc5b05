# model: the lone-bit up rate at exactly 10 % fast

**What was run.** `skacq.link.fd_flag_rates` on a clean front end (a 10 ps ramp, flat for one UI:
din's bits are exactly the transmitter's) at -10, 0 and +10 %, 32000 bit slots, against the
ideal rate of fd_faster: 32 lone bits in every 127 of PRBS7, each of width w fitting in a window
of W = 120 ps over a share 2 (W - w) / 250 ps of clock phases (two windows a cki period, cki and
ckq), i.e. 0.113 per ns at 8.8 Gb/s (the same estimate as fd_faster's header).

**Failure.** The model gave 0.201 per ns at +10 %, 1.8 times the ideal rate.

**Cause.** Not the detector: at exactly 10 % fast, 127 bits last 635/11 cki periods, so PRBS7's
lone bits meet the windows at 11 clock phases only, 22.7 ps apart, and which of them fall inside
the two 6.4 ps intervals that fit decides the rate (here one phase in 11 per interval, not
12.8 / 250 of them). A single run at a rate that is a ratio of small integers to the clock
samples a lattice of phases, in the model as on transistors.

**Fix.** The rate test runs at 10.37 % (0.120 per ns ideal; the model is within 15 %), and
`fd_flag_rates(..., phases=N)` sums N runs whose first cki edge moves by 1/N of a cki period:
at exactly 10 % eight phases give the ideal rate within 15 %
(`test_clock_phases_average_out_a_commensurate_offset`). A comparison with the transistors'
flag rates must use the transistor bench's exact rate and either its clock phase or several.
