* sampler: the data and edge slicer of the half-rate Alexander detector; four instances
* (d0 on cki, d1 on ckib, e0 on ckq, e1 on ckqb).
* Topology: StrongARM latch (clocked NMOS tail NT, NMOS input pair N1/N2, cross-coupled
* inverters N3/N4 + NP3/NP4, precharge PMOS on the outputs on/op and on the internal nodes
* xp/xn), two 1-fin inverters (set s = not on, reset r = not op), then a NOR SR latch, so that
* q/qb hold rail to rail for the whole clock period.
* Evaluates on the RISING edge of clk: q -> vdd when inp > inn, else 0; qb the complement.
* on falls when inp > inn, op when inp < inn. While clk is low (precharge) on = op = vdd,
* s = r = 0 and the SR latch holds the last decision.
* Corners as run: tt 0.70 V 25 C, ss 0.665 V 0 C, ff 0.735 V 100 C; figures below are tt / ss / ff.
* Operating point: designed for an input common mode of 0.40 to 0.55 V and 40 to 400 mVppd; run
* at the ctle's output common mode, 0.482 / 0.442 / 0.520 V (bench ctle_ac; skacq.frontend's
* runs), and at 0.47 V (bench datapath_prbs). No static current; the four samplers draw 33.3 /
* 30.2 / 39.0 uA from vdd at 4 GHz on 150 mVppd PRBS7, 8.3 / 7.5 / 9.8 uA each (bench
* datapath_prbs: python3 -m skacq.datapath --corner C).
* Sizes:
*  - N1/N2 12 fins each, the most the ctle may see: the pair's own threshold offset is
*    sqrt(2)*sigma_vt_fin/sqrt(12) = 10.2 mV sigma (sigma_vt_fin = 25 mV), and a wide pair sets
*    the initial imbalance quickly before regeneration.
*  - NT 16 fins, wider than one side of the pair, so that the pair's sources fall fast and the
*    integration phase is short: it ends (the outputs' common mode down to vdd - |Vth| of NP3)
*    5.7 / 9.3 / 3.5 ps after the clock's rising vdd/2 crossing (skacq.frontend's noise run:
*    python3 -m skacq.frontend --corner C).
*  - cross-coupled N3/N4 6 fins, NP3/NP4 4 fins: regeneration gm over the output nodes. Every
*    trial of the aperture run (below) was resolved to within 10 % of a rail 180 ps after its
*    clock edge, the trials next to each flip (where the input the latch takes is near zero)
*    among them.
*  - precharge PMOS 2 fins on on/op and 1 fin on xp/xn: they recharge these nodes within the
*    125 ps low phase; small to keep the clock load low.
*  - the on/op inverters 1 fin: equal, state-independent loads on on/op (a NAND SR latch on on/op
*    directly gave more than 10 mV of hysteresis: doc/notes/datapath-sampler-hysteresis.md).
*  - NOR latch: PMOS 2 fins (two in series), NMOS 1 fin; q drives the bbpd and deser
*    flip-flop inputs. Clock to q (the clock's rising vdd/2 crossing to each change of d0, d1,
*    e0, e1 at vdd/2, 150 mVppd PRBS7): 19.4 to 27.2 / 24.8 to 35.0 / 16.4 to 23.2 ps (bench
*    datapath_prbs).
* Aperture (skacq.frontend's aperture run: input steps from bench sources behind 760 ohm, each
* step's middle at the source timed against the rising vdd/2 crossing of cki from a real
* clk_buf): the sampler takes its input 1.85 / 3.69 / 0.15 ps after that crossing for +/-10 mV
* steps, rising and falling alike (1.85 / 4.17 / 0.15 ps for +/-100 mV); the 10-90 % width of
* its sampling weight is 9.06 / 9.53 / 8.57 ps. A loop that puts the edge samplers' instants on
* the data edges so holds the clock crossings that much early.
* Votes (skacq.frontend's votes run: four samplers and the bbpd on bench data): with the data
* edges 24 ps after the edge clocks' crossings every covered transition votes dn (clock early),
* with them 26 ps before it votes up, at tt, ss and ff.
* Noise (skacq.frontend's noise run): the input pair over its integration phase, 2.24 / 1.83 /
* 2.89 mV rms referred to the input; with the front end's 1.01 / 0.92 / 1.15 mV rms, 2.45 / 2.05
* / 3.11 mV rms at the slicer input.
* Clock input capacitance (charge over one rising edge / vdd, bench datapath_prbs): 1.17 / 1.01 /
* 1.41 fF. No .nodeset needed: the precharge sets the latch, the SR latch settles on the first
* evaluation.
.subckt sampler inp inn clk q qb vdd vss
NT  ts  clk vss vss nmos_lvt nfin=16 l=20n   $ clocked tail
N1  xp  inp ts  vss nmos_lvt nfin=12 l=20n   $ input pair, inp side
N2  xn  inn ts  vss nmos_lvt nfin=12 l=20n   $ input pair, inn side
N3  on  op  xp  vss nmos_lvt nfin=6 l=20n    $ cross-coupled NMOS
N4  op  on  xn  vss nmos_lvt nfin=6 l=20n    $ cross-coupled NMOS
NP3 on  op  vdd vdd pmos_lvt nfin=4 l=20n    $ cross-coupled PMOS
NP4 op  on  vdd vdd pmos_lvt nfin=4 l=20n    $ cross-coupled PMOS
NR1 on  clk vdd vdd pmos_lvt nfin=2 l=20n    $ precharge of the outputs
NR2 op  clk vdd vdd pmos_lvt nfin=2 l=20n    $ precharge of the outputs
NR3 xp  clk vdd vdd pmos_lvt nfin=1 l=20n    $ precharge of the internal nodes
NR4 xn  clk vdd vdd pmos_lvt nfin=1 l=20n    $ precharge of the internal nodes
* on/op buffered by inverters so that the SR latch's state does not load on and op unequally
* (a NAND latch on on/op directly gave a hysteresis of more than 10 mV:
* doc/notes/datapath-sampler-hysteresis.md)
NIP1 s  on  vdd vdd pmos_lvt nfin=1 l=20n    $ set = not on
NIN1 s  on  vss vss nmos_lvt nfin=1 l=20n
NIP2 r  op  vdd vdd pmos_lvt nfin=1 l=20n    $ reset = not op
NIN2 r  op  vss vss nmos_lvt nfin=1 l=20n
* NOR SR latch: q = nor(r, qb), qb = nor(s, q)
NSP1 sq r   vdd vdd pmos_lvt nfin=2 l=20n    $ nor q: reset input
NSP2 q  qb  sq  vdd pmos_lvt nfin=2 l=20n    $ nor q: feedback
NSN1 q  r   vss vss nmos_lvt nfin=1 l=20n    $ nor q: reset input
NSN2 q  qb  vss vss nmos_lvt nfin=1 l=20n    $ nor q: feedback
NSP3 sqb s  vdd vdd pmos_lvt nfin=2 l=20n    $ nor qb: set input
NSP4 qb q   sqb vdd pmos_lvt nfin=2 l=20n    $ nor qb: feedback
NSN3 qb s   vss vss nmos_lvt nfin=1 l=20n    $ nor qb: set input
NSN4 qb q   vss vss nmos_lvt nfin=1 l=20n    $ nor qb: feedback
Cw_ts  ts  vss {cwire*cap_scale}   $ wire load, every local net
Cw_xp  xp  vss {cwire*cap_scale}
Cw_xn  xn  vss {cwire*cap_scale}
Cw_on  on  vss {cwire*cap_scale}
Cw_op  op  vss {cwire*cap_scale}
Cw_q   q   vss {cwire*cap_scale}
Cw_qb  qb  vss {cwire*cap_scale}
Cw_sq  sq  vss {cwire*cap_scale}
Cw_sqb sqb vss {cwire*cap_scale}
Cw_s   s   vss {cwire*cap_scale}
Cw_r   r   vss {cwire*cap_scale}
.ends sampler
