# channel: the pulse test matched the peak by construction

What was run: `tests/test_channel.py` against `benches/channel_line.sp`, and the cursors of the
same pulse responses (125 ps pulse, 20 ps edges, 1 V EMF, 50 ohm ports) taken at whole UIs from
the main cursor (numpy on the ngspice transient and on inverse FFTs).

What failed: the test held the SPICE ladder's pulse peak within 4 % and 3 ps of the inverse FFT
of the equations' S21, and passed; but the trace's T-line delay is set by `fit_leg` so that the
two peaks fall together, so the time check could not fail, and the shape was not checked at
all. The pre-cursor of the ladder is 21.7 mV against the equations' 50.4 mV (the equations'
constant tan_delta is not causal: doc/notes/channel-causality.md), and the test did not see it.

Fix: the SPICE transient is held to what it must equal, the inverse FFT of the netlist's own S21
(`skacq.channel.s21_netlist`, the exact ABCD of the elements written to the file), at the main
cursor and cursors -1 to +3, each within 0.5 mV; they agree to 0.06 mV (ngspice 45, 0.5 ps steps).
The same check fails with a sixth loss section, with four, with the netlist's response moved by
5 ps either way, and with the equations' response. The equations enter where the fit approximates
them, in frequency: the ladder's |S21| from an ngspice ac sweep is held within 0.4 dB of the
equations from 50 MHz to 10 GHz (the largest difference is 0.35 dB near 9.7 GHz) and within 0.01
dB of its own ABCD (5e-5 dB seen); 5 % more line, or twice the loss, fails it.
