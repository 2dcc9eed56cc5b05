eye_rc_prbs7: one PRBS7 period of NRZ (+-0.2 V, 20 ps edges, 8 Gb/s) through 100 ohm into 0.5 pF
* A small waveform on ngspice's own adaptive time points for the eye's tests. The source is ideal
* (a test input, not a circuit); tau = R*C = 50 ps closes the eye by inter-symbol interference.
* The PRBS7 is x^7 + x^6 + 1 from seed 0x7F (skacq.prbs), bit k between k*125 ps and (k+1)*125 ps.
* tests/test_eye.py runs it with `ngspice -b` (ngspice 45) in a temporary folder and reads the
* wrdata output; no waveform is kept.
Vs in 0 PWL(0.0p -0.2 740.0p -0.2 760.0p 0.2 865.0p 0.2 885.0p -0.2 1490.0p -0.2 1510.0p 0.2 1740.0p 0.2 1760.0p -0.2 2240.0p -0.2 2260.0p 0.2 2365.0p 0.2 2385.0p -0.2 2490.0p -0.2 2510.0p 0.2 2615.0p 0.2 2635.0p -0.2 2990.0p -0.2 3010.0p 0.2 3490.0p 0.2 3510.0p -0.2 3740.0p -0.2 3760.0p 0.2 3865.0p 0.2 3885.0p -0.2 4240.0p -0.2 4260.0p 0.2 4365.0p 0.2 4385.0p -0.2 4490.0p -0.2 4510.0p 0.2 4740.0p 0.2 4760.0p -0.2 4990.0p -0.2 5010.0p 0.2 5365.0p 0.2 5385.0p -0.2 5490.0p -0.2 5510.0p 0.2 5615.0p 0.2 5635.0p -0.2 5740.0p -0.2 5760.0p 0.2 5865.0p 0.2 5885.0p -0.2 6115.0p -0.2 6135.0p 0.2 6740.0p 0.2 6760.0p -0.2 6865.0p -0.2 6885.0p 0.2 6990.0p 0.2 7010.0p -0.2 7490.0p -0.2 7510.0p 0.2 7865.0p 0.2 7885.0p -0.2 8240.0p -0.2 8260.0p 0.2 8365.0p 0.2 8385.0p -0.2 8615.0p -0.2 8635.0p 0.2 8740.0p 0.2 8760.0p -0.2 8990.0p -0.2 9010.0p 0.2 9240.0p 0.2 9260.0p -0.2 9365.0p -0.2 9385.0p 0.2 9615.0p 0.2 9635.0p -0.2 9740.0p -0.2 9760.0p 0.2 9865.0p 0.2 9885.0p -0.2 9990.0p -0.2 10010.0p 0.2 10240.0p 0.2 10260.0p -0.2 10365.0p -0.2 10385.0p 0.2 10865.0p 0.2 10885.0p -0.2 10990.0p -0.2 11010.0p 0.2 11240.0p 0.2 11260.0p -0.2 11615.0p -0.2 11635.0p 0.2 11865.0p 0.2 11885.0p -0.2 11990.0p -0.2 12010.0p 0.2 12115.0p 0.2 12135.0p -0.2 12365.0p -0.2 12385.0p 0.2 12490.0p 0.2 12510.0p -0.2 12615.0p -0.2 12635.0p 0.2 12990.0p 0.2 13010.0p -0.2 13115.0p -0.2 13135.0p 0.2 13490.0p 0.2 13510.0p -0.2 13740.0p -0.2 13760.0p 0.2 13990.0p 0.2 14010.0p -0.2 14240.0p -0.2 14260.0p 0.2 14365.0p 0.2 14385.0p -0.2 14490.0p -0.2 14510.0p 0.2 14615.0p 0.2 14635.0p -0.2 14740.0p -0.2 14760.0p 0.2 14865.0p 0.2 14885.0p -0.2 14990.0p -0.2 15010.0p 0.2 15875.0p 0.2)
R1 in out 100
C1 out 0 0.5p
.tran 1p 15.875n 0 10p
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata eye_rc_prbs7.txt v(out)
echo skacq_run_complete
.endc
.end
