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
* Corners: at 0.7 V these models are slower cold, and at one tail current the ring runs faster
* hot (the loads' |Vgs|, the swing, falls) and at the slow process (its MOS capacitance falls).
* The frequency at a code holds over the corners because idac's tail current follows its input
* within a few per cent (Vds-matched mirrors) and bias_gen makes that input a |Vgs|/R current,
* which rises cold and at the slow process as this delay does; the fixed load is all MOS, whose
* capacitance falls at ss as the reference's 1/res_scale does (doc/notes/clock-corners.md).
* Band: band 0 (band low): NS1/NS2 ground the channel of the MOS capacitors NCB1/NCB2 and NSI1/NSI2
* the bottom plate of the ideal capacitors CFB1/CFB2. Band 1 (band = vdd): NSP1/NSP2 tie NCB's
* channel to vdd, which turns the MOS capacitor off (no floating node, whose level would follow
* leakage or a bench's shunt), and CFB floats in series with the off NSI (a linear capacitor: its
* level does not matter). The inverter NIP/NIN makes band's complement, so the cell keeps one band port.
* The band capacitor is 12 fins of MOS and 0.33 fF ideal: all MOS (22 fins), band 0 ran 4-5 %
* slower at ff than at ss while band 1 held; the ideal share balances it.
* Figures (SIGNOFF_CORNER=C python3 -m skacq.ring, codes 0, 128, 255 in each band, the slice's
* clock loads; limits: fmin at most 3.5 GHz, fmax at least 4.5 GHz, overlap at least 10 %; the
* first three rows on commit 8e9e3a7, idac's present switches and cascodes):
*   corner           band 0 (GHz)   band 1 (GHz)   fmin (margin)    fmax (margin)    overlap
*   tt 0.70 V 25 C   3.269-4.225    3.744-4.812    3.269 (6.6 %)    4.812 (6.9 %)    50.3 %
*   ss 0.665 V 0 C   3.216-4.144    3.679-4.727    3.216 (8.1 %)    4.727 (5.1 %)    50.0 %
*   ff 0.735 V 100 C 3.199-4.144    3.725-4.746    3.199 (8.6 %)    4.746 (5.5 %)    44.4 %
*   ss 0.665 V 100 C 3.336-4.139    3.823-4.725    3.336 (4.7 %)    4.725 (5.0 %)    39.4 %
*   ff 0.735 V 0 C   3.146-4.179    3.634-4.775    3.146 (10.1 %)   4.775 (6.1 %)    52.8 %
*   (margins: 3.5 GHz over fmin, fmax over 4.5 GHz; the last two rows are the cross pairings, run
*   with idac's earlier switches and cascodes and not since: at tt, ss and ff the change moved
*   the band ends by -0.3 % to 0.0 %).
* 4 GHz sits in band 1, 6.7-8.7 % above its bottom and 18-20 % below its top at tt, ss and ff
* (4.6 % above the bottom at ss 100 C), at code 57 (tt), 74 (ss), 62 (ff), 0.104-0.108 % a code
* there (skacq.ring.table, with idac's earlier switches and cascodes; with the present ones those
* codes read 3.994 / 3.997 / 3.993 GHz in the clock-path deck, 1.2 / 0.5 / 2 codes lower).
* Operating point (clock-path deck, the ring on a supply of its own): tail 33.9 uA at code 0 to
* 48.0 uA at code 255 (tt), 31.2-44.1 (ss), 33.3-46.9 (ff) (with idac's earlier switches and
* cascodes). Swing near 4 GHz (clock-path deck with the slice's clock loads, band 1, codes 57 / 74
* / 62 at tt / ss / ff, 2.5 ns after settling, peak to peak of each output, on commit 8e9e3a7):
* 0.240 / 0.267 / 0.175 V a side on stages 1 and 3 (clk_buf's inputs load them), 0.293 / 0.317 /
* 0.225 V on stages 2 and 4; the outputs run from ~vdd - 0.03 V (0.673 / 0.642 / 0.698 V, the
* mean top of the eight) down to ~0.02 V over vbp (0.407 / 0.350 / 0.498 V against vbp at 0.390 /
* 0.334 / 0.473 V).
* Sizes: pair and tail 8 fins: at 31-59 uA (4-7 uA a fin) the pair switches the whole tail
* with the swing and leaves the tail ~0.15-0.3 V of Vds; loads 8 fins each so that the
* replica's 16-fin diode at the tail current sits at |Vgs| ~ 0.23-0.29 V (the swing).
* Capacitance per output, band 1, at tt (from frequency against added fins): ~0.84 fF of the
* devices' own and wiring, 58 fins of NC (~0.062 fF a fin in oscillation, 3.6 fF), 12 fins of
* NCB off (~0.018 fF a fin), clk_buf's input on stages 1 and 3; band 0 adds ~0.049 fF a fin of
* NCB on and CFB, a band ratio of 1.145 at code 0 and 1.139 at code 255 (tt).
* The ring's four stages see unequal loads (clk_buf hangs on stages 1 and 3 only); cki to ckq is
* 87-89 degrees (skacq.ring.table: the slice's clock loads, cki the heaviest).
* the per-fin junction rule (a_fin, p_fin) that every device line reads: spice/junction.spice
.include junction.spice
.subckt ring_stage inp inn outp outn vbn vbp band vdd vss
NT1 tail vbn vss vss nmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}        $ tail current source, 2x idac's sum
NM1 outn inp tail vss nmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}       $ input pair
NM2 outp inn tail vss nmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}       $ input pair
NPD1 outn outn vdd vdd pmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}      $ symmetric load: diode half
NPB1 outn vbp vdd vdd pmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}       $ symmetric load: biased half
NPD2 outp outp vdd vdd pmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}      $ symmetric load: diode half
NPB2 outp vbp vdd vdd pmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}       $ symmetric load: biased half
NC1 vss outn vss vss nmos_lvt nfin=58 l=20n asej={58*a_fin} adej={58*a_fin} psej={58*p_fin} pdej={58*p_fin}       $ MOS load capacitor (the fixed load, all MOS)
NC2 vss outp vss vss nmos_lvt nfin=58 l=20n asej={58*a_fin} adej={58*a_fin} psej={58*p_fin} pdej={58*p_fin}       $ MOS load capacitor
NCB1 cbn outn cbn vss nmos_lvt nfin=12 l=20n asej={12*a_fin} adej={12*a_fin} psej={12*p_fin} pdej={12*p_fin}      $ band-0 MOS capacitor: on with cbn at vss, off with cbn at vdd
NCB2 cbp outp cbp vss nmos_lvt nfin=12 l=20n asej={12*a_fin} adej={12*a_fin} psej={12*p_fin} pdej={12*p_fin}      $ band-0 MOS capacitor
NS1 cbn bandb vss vss nmos_lvt nfin=12 l=20n asej={12*a_fin} adej={12*a_fin} psej={12*p_fin} pdej={12*p_fin}      $ band 0: grounds NCB's channel (a few hundred ohm
NS2 cbp bandb vss vss nmos_lvt nfin=12 l=20n asej={12*a_fin} adej={12*a_fin} psej={12*p_fin} pdej={12*p_fin}      $ against the capacitor's ~60 kohm at 4 GHz)
NSP1 cbn bandb vdd vdd pmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}      $ band 1: ties NCB's channel to vdd (no floating node)
NSP2 cbp bandb vdd vdd pmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}      $ band 1: ties NCB's channel to vdd
CFB1 outn fbn {0.33e-15*cap_scale}                $ band-0 ideal capacitor (corner balance of band 0)
CFB2 outp fbp {0.33e-15*cap_scale}                $ band-0 ideal capacitor
NSI1 fbn bandb vss vss nmos_lvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}      $ band 0: grounds CFB; band 1: CFB floats in series
NSI2 fbp bandb vss vss nmos_lvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}      $ with the off switch
NIP bandb band vdd vdd pmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}      $ local inverter: band's complement for the switches
NIN bandb band vss vss nmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}      $ local inverter
Cw_tail tail vss {cwire*cap_scale}                $ wire load, every local net
Cw_outp outp vss {cwire*cap_scale}
Cw_outn outn vss {cwire*cap_scale}
Cw_cbn cbn vss {cwire*cap_scale}
Cw_cbp cbp vss {cwire*cap_scale}
Cw_fbn fbn vss {cwire*cap_scale}
Cw_fbp fbp vss {cwire*cap_scale}
Cw_bandb bandb vss {cwire*cap_scale}
.ends ring_stage
