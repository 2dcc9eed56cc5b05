# Lane: the first whole-transistor run never aligned: the slice's clock was 1.6 % slow

What was run: the lane at tt (band 1, code 59 from the clock-path search, 3.998 GHz there),
one lane deck to 42.7 ns from the start state, 16 words.

What failed: "stream never aligns: best alignment has 94 errors in 256 bits". The slicer-input
eye was open (209 mV, 0.91 UI over 12 to 40 ns) and the words held PRBS-like data, but cki ran at
3.934 GHz in the lane deck. The clock is open-loop in this bench, so a relative error e drifts
the sampling phase by 2e UI a bit: 1.65 % drifts 4.2 UI over 256 bits, and the transmitter's
alignment at the middle of the window holds only while the drift stays under 1 UI.

Cause: the two benches fed the reference current differently. The clock-path search pushes
20 uA into iref from vdd with 1 Mohm across the source (20.36 uA with iref at 0.337 V); the lane
had the source and its 1 Mohm to ground (19.66 uA). 3.5 % less current in every mirror gave
1.6 % less ring frequency. `.option rshunt=1e8`, which only the lane deck has, moved the
clock path by +0.2 % (3.998 to 4.007 GHz, band 1 code 59, tt): small, but it is another way
in which a search on other loads misses the lane's own clock.

Fix: one reference source for both (skacq.lane.reference_current takes the clock path's), and
the code is trimmed on the lane deck itself: 4 ns phase runs of the whole lane deck measure its
clock and step the code by the error over the DAC's local slope until it is within 0.15 % of
4 GHz (skacq.lane.trim_clock, at most three runs). 0.15 % drifts 0.2 UI over the 17 ns from a
segment's aligned middle to its end.
