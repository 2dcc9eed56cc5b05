# channel: the first netlist was slow in transient and loaded the receiver's common mode

What was run: 100 PRBS7 bits from skacq/tx.py through the AC coupling and host_channel into 50
ohm a leg to 0.45 V, ngspice tran to 13 ns with a 1 ps maximum step, single thread. The first
netlist had seven T lines a leg (loss sections between them) and a DC shunt resistor
R0^2/R_a (about 4 kohm, five a leg) in every section's shunt arm.

What went wrong: 9.4 s and 28,835 time points, 16,041 of them in the first 0.5 ns (a run to
0.5 ns alone took 8.5 s). The operating point put padp at 0.4236 V instead of 0.45 V: the shunt
resistors drew about 0.5 mA a leg from the termination. With the common mode at 0 V, or with the
coupling capacitors shorted, the same 0.5 ns took 515 points.

Fix: the DC resistance is a plain series resistor in each section and the shunt arms are series
R-C only (no DC path to ground); the sections sit together after one T line for the trace, with
one more for the connector. The same 100-bit run: 0.58 s and 13,309 points (the 1 ps limit), and
the new netlist with an 800 ohm leak added at both ends also starts in 515 points, so the T-line
arrangement was the larger part of the cost (not isolated further).
