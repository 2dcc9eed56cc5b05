# lane: the front-end run loaded ib_dac with a resistor

**What failed.** The lane bench's front-end run (skacq.lane.front_end_deck, the data-path delays)
stood a 1.2 kohm resistor from vdd in for idac on bias_gen's ib_dac, where every other deck loads
ib_dac with idac's PMOS reference diode: a stand-in for a block inside the slice, and one that no
longer follows idac when its reference current is redrawn.

**Fix.** The deck instantiates the cell idac itself on ib_dac at a static code 0
(skacq.lane.FRONT_END_DAC_CODE, each code pin tied to a rail; vbn and vbp carry idac's own stack and
replica, no ring): the reference that the diode draws does not depend on the code, and the run
starts beside the block measurements, before the logic has a code. The diode is not copied by size,
so the deck follows the cell.

**Run.** lane.data_path_delay at tt by a scratch script on the code of 58fc603 (transistors, one
ngspice run each): with idac, d_slicer 4239.455 ps and d_pad_centre 4261.750 ps in 67.5 CPU s;
with the resistor put back, the same two delays to the printed digit, in 34.5 CPU s. The resistor
had not moved the delays (ib_dac is a branch of its own in bias_gen); the run costs 33 CPU s more
a lane bench. Not run: ss and ff, and the whole lane bench.
