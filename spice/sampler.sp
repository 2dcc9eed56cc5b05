* sampler: the data and edge slicer of the half-rate Alexander detector; four instances
* (d0 on cki, d1 on ckib, e0 on ckq, e1 on ckqb).
* Topology: StrongARM latch (clocked NMOS tail NT, NMOS input pair N1/N2, cross-coupled
* inverters N3/N4 + NP3/NP4, precharge PMOS on the outputs on/op and on the internal nodes
* xp/xn), two 1-fin inverters (set s = not on, reset r = not op), then a NOR SR latch, so that
* q/qb hold rail to rail for the whole clock period.
* Evaluates on the RISING edge of clk: q -> vdd when inp > inn, else 0; qb the complement.
* on falls when inp > inn, op when inp < inn. While clk is low (precharge) on = op = vdd,
* s = r = 0 and the SR latch holds the last decision.
* Operating point: input common mode 0.40 to 0.55 V (from the ctle), 40 to 400 mVppd; no static
* current; 10.7 uA from vdd at 4 GHz (bench sampler_res, tt).
* Sizes:
*  - N1/N2 12 fins each, the most the ctle may see: the pair's own threshold offset is
*    sqrt(2)*sigma_vt_fin/sqrt(12) = 10 mV sigma, and a wide pair sets the initial imbalance
*    quickly before regeneration.
*  - NT 16 fins, wider than one side of the pair, so that the pair's sources fall fast and the
*    integration phase is short.
*  - cross-coupled N3/N4 6 fins, NP3/NP4 4 fins: regeneration gm over the output nodes; time
*    constant tau = 2.1 ps at tt (3.0 ss, 1.6 ff); a 10 mV input splits on/op by vdd/2 11.5 ps
*    after the clock edge (15.8 ss, 9.1 ff), far inside the 62 ps quarter period (bench sampler_res).
*  - precharge PMOS 2 fins on on/op and 1 fin on xp/xn: they recharge these nodes within the
*    125 ps low phase with margin; small to keep the clock load low.
*  - the on/op inverters 1 fin: equal, state-independent loads on on/op (a NAND SR latch on on/op
*    directly gave more than 10 mV of hysteresis: doc/notes/datapath-sampler-hysteresis.md).
*  - NOR latch: PMOS 2 fins (two in series), NMOS 1 fin; q drives the bbpd and deser
*    flip-flop inputs. Clock to q 36 ps rising / 26 ps falling for 10 mV, 32 ps rising for
*    200 mV at tt (50 / 34 / 45 ss, 28 / 21 / 25 ff; bench sampler_res).
* Common mode: with vcm of sampler_res set to 0.40 and to 0.55 V, every +/-10 and +/-1 mV input is
* resolved at tt, ss and ff; tres(10 mV) 9.3 to 16.2 ps, tau 1.6 to 3.1 ps, clock to q up to 50 ps (ss).
* Aperture: the decision instant lies a few ps after the clock's 50 % crossing: with the data
* transitions exactly on the ckq/ckqb pin crossings every transition votes up (clock late) at tt,
* ss and ff (bench datapath_prbs), so the phase loop settles with the clocks that much early.
* Clock input capacitance 1.2 fF (charge over one rising edge / vdd; benches sampler_res and
* datapath_prbs, tt). No .nodeset needed: the precharge sets the latch, the SR latch settles on
* the first evaluation.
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
* (a NAND latch on on/op directly gave a hysteresis of more than 10 mV: note datapath-sampler.md)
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
