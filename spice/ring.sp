* ring: the four-stage differential ring oscillator of the slice's half-rate 4 GHz clock
* (level above the leaf cells; wiring only, every device lives in ring_stage).
* Topology: four ring_stage in a loop, stage k driving stage k+1 outp->inp, outn->inn; the loop
* closes with one crossed pair (stage 4's outn into stage 1's inp, outp into inn), the single
* inversion that a differential ring of an even number of stages needs to oscillate. Each stage
* delays by an eighth of the period: the eight phases p1p p2p p3p p4p p1n p2n p3n p4n are 45 degrees
* apart, and stage 3 lags stage 1 by two stages, a quarter period.
* cki and ckib are taken (through clk_buf) from p1p/p1n, ckq and ckqb from p3p/p3n, 90 degrees
* later. vbn and vbp come from idac (the tail current and the loads' bias); band0 and band1 (the
* band's two bits, band0 the LSB: 0 the lowest band, 1 the middle, 2 the top) go to every stage,
* which decodes them itself (ring_stage.sp).
* Start-up: the balanced operating point of a symmetric differential ring is an equilibrium,
* and ngspice has no device noise to leave it: a transient needs an initial condition on one
* stage's outputs. The ring's outputs are its ports, so ngspice names them by the nets of the
* instance above: in a bench that instantiates `Xring ... p2p p2n ...`, use
* `.ic v(p2p)={vdd-0.05} v(p2n)={vdd-0.25}` (written as numbers); inside rx_slice, as
* `Xslice` in a lane deck, v(xslice.p2p) and v(xslice.p2n). Stage 2 is kicked because no clk_buf
* hangs on it. Held through the operating point, that kick also switches stages 3, 4 and 1, and
* clk_buf's input capacitors charge to the unbalanced level: the frequency then takes ~3 ns to
* settle to 0.01 % at ss (2.5 ns at tt). Holding stages 1 and 3 at the balanced common mode as
* well (`.ic ... v(p1p)=cm v(p1n)=cm v(p3p)=cm v(p3n)=cm`, cm = v(p1p) of the operating point
* without a kick; skacq.ring.start_ic) starts the buffers balanced: 0.01 % within 1.5 ns at ss
* (doc/notes/clock-startup.md).
.subckt ring vbn vbp band0 band1 p1p p1n p2p p2n p3p p3n p4p p4n vdd vss
X1 p4n p4p p1p p1n vbn vbp band0 band1 vdd vss ring_stage   $ stage 1 (cki phase), the crossed pair at its input
X2 p1p p1n p2p p2n vbn vbp band0 band1 vdd vss ring_stage   $ stage 2
X3 p2p p2n p3p p3n vbn vbp band0 band1 vdd vss ring_stage   $ stage 3 (ckq phase)
X4 p3p p3n p4p p4n vbn vbp band0 band1 vdd vss ring_stage   $ stage 4
.ends ring
