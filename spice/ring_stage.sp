* ring_stage: differential delay cell of the four-stage ring oscillator that makes the 4 GHz
* half-rate clock. After the delay cell of the ported paper (Nguyen Huu Tho, Kyung-Sub Son,
* Jin-Ku Kang, "A 200Mb/s ~ 3.2Gb/s Referenceless Clock and Data Recovery Circuit With
* Bidirectional Frequency Detector", IEICE Electronics Express, 2017, section 2.2, Fig. 7): an
* NMOS pair on a tail biased by vbn, PMOS loads biased by vbp, and a band bit (the paper's D0)
* that here switches load capacitance.
* Topology: NT1 is the tail (gate vbn, from idac); NM1/NM2 the input pair. Each output has a
* symmetric load: a diode-connected PMOS (NPD) in parallel with an equal PMOS biased by vbp (NPB).
* idac's replica half-stage sets vbp to the voltage at which one side's load carries the whole tail
* current, so the low level of each output is vbp and the swing vdd - vbp tracks the current: the
* delay goes as C * (vdd - vbp) / I and the frequency rises with the tail current.
* Band: NCB1/NCB2 are MOS capacitors (gate on the output) whose channel nodes cbn/cbp NS1/NS2
* ground while band is low (band 0, the lower band); band = vdd opens them and the floating
* channel takes the capacitance out (band 1, the upper band). The switch gate needs band's
* complement: the inverter NIP/NIN makes it locally, so the cell keeps the single band port.
* Load: NC1/NC2 (MOS capacitors) and CF1/CF2 (ideal capacitors): about a quarter of each
* output's capacitance is ideal (1.6 fF), the rest MOS (NC, NCB and the devices' own); the
* gate capacitance of a MOS capacitor falls at ss and rises at ff (0.052 / 0.045 / 0.062 fF
* a fin at 0.35 V, tt / ss / ff) while cap_scale moves the ideal one the other way (1.0 / 1.15 /
* 0.85), so the mix holds the band ends within about +-9 % over the corners (python3 -m
* skacq.ring: band 0 code 0 at 3.04 / 3.31 / 2.95 GHz, band 1 code 255 at 4.90 / 4.89 / 5.11 GHz,
* tt / ss / ff).
* Operating point (tt, op and transient of the clock-path deck): tail 2 x idac's sum, 37 uA at
* code 0 to 54 uA at code 255 (42.5 uA a stage at 4.0 GHz, band 1 code 59); outputs swing from
* ~0.69 V down to vbp ~ 0.36-0.39 V (about 0.3 V a side, 0.6 Vppd), midpoint ~0.53 V (the
* balanced operating point 0.50-0.51 V); the tail node sits at 0.19-0.22 V.
* Sizes: pair and tail 8 fins: at 37-54 uA (5-7 uA a fin) the pair switches the whole tail
* with the 0.3 V swing and leaves the tail ~0.2 V of Vds; loads 8 fins each so that the
* replica's 16-fin diode at the tail current sits at |Vgs| ~ 0.31-0.34 V (the swing).
* Capacitance per output, band 1: ~1.6 fF ideal + 43 fins of MOS (~2.5 fF) + the devices' own
* (~2 fF) + clk_buf's input on stages 1 and 3; band 0 adds 22 fins (~1.3 fF), a ratio of
* about 1.2 between the bands at one code (band ranges and overlap: doc/notes/clock-bands.md).
* The ring's four stages see unequal loads (clk_buf hangs on stages 1 and 3 only); the
* quarter-period delay from stage 1 to stage 3 is still one light and one heavy stage, so the
* cki-to-ckq phase stays 90 degrees (python3 -m skacq.ring: 90.0-90.5 deg).
.subckt ring_stage inp inn outp outn vbn vbp band vdd vss
NT1 tail vbn vss vss nmos_lvt nfin=8 l=20n        $ tail current source, 2x idac's sum
NM1 outn inp tail vss nmos_lvt nfin=8 l=20n       $ input pair
NM2 outp inn tail vss nmos_lvt nfin=8 l=20n       $ input pair
NPD1 outn outn vdd vdd pmos_lvt nfin=8 l=20n      $ symmetric load: diode half
NPB1 outn vbp vdd vdd pmos_lvt nfin=8 l=20n       $ symmetric load: biased half
NPD2 outp outp vdd vdd pmos_lvt nfin=8 l=20n      $ symmetric load: diode half
NPB2 outp vbp vdd vdd pmos_lvt nfin=8 l=20n       $ symmetric load: biased half
NC1 vss outn vss vss nmos_lvt nfin=43 l=20n       $ MOS load capacitor, ~2.5 fF at tt
NC2 vss outp vss vss nmos_lvt nfin=43 l=20n       $ MOS load capacitor, ~2.5 fF at tt
CF1 outn vss {1.6e-15*cap_scale}                  $ ideal load capacitor (corner balance with NC1)
CF2 outp vss {1.6e-15*cap_scale}                  $ ideal load capacitor (corner balance with NC2)
NCB1 cbn outn cbn vss nmos_lvt nfin=22 l=20n      $ band-0 MOS capacitor, ~1.3 fF when grounded
NCB2 cbp outp cbp vss nmos_lvt nfin=22 l=20n      $ band-0 MOS capacitor, ~1.3 fF when grounded
NS1 cbn bandb vss vss nmos_lvt nfin=12 l=20n      $ band switch: on in band 0; 12 fins keep its on-resistance
NS2 cbp bandb vss vss nmos_lvt nfin=12 l=20n      $ (a few hundred ohm) far below the capacitor's ~30 kohm at 4 GHz
NIP bandb band vdd vdd pmos_lvt nfin=1 l=20n      $ local inverter: band complement for NS1/NS2
NIN bandb band vss vss nmos_lvt nfin=1 l=20n      $ local inverter
Cw_tail tail vss {cwire*cap_scale}                $ wire load, every local net
Cw_outp outp vss {cwire*cap_scale}
Cw_outn outn vss {cwire*cap_scale}
Cw_cbn cbn vss {cwire*cap_scale}
Cw_cbp cbp vss {cwire*cap_scale}
Cw_bandb bandb vss {cwire*cap_scale}
.ends ring_stage
