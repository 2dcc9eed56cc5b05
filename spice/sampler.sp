* sampler: the data and edge slicer of the half-rate Alexander detector; four instances
* (d0 on cki, d1 on ckib, e0 on ckq, e1 on ckqb).
* Topology: StrongARM latch (clocked NMOS tail NT, NMOS input pair N1/N2, cross-coupled
* inverters N3/N4 + NP3/NP4, precharge PMOS on the outputs on/op and on the internal nodes
* xp/xn), two 1-fin inverters (set s = not on, reset r = not op), then a NOR SR latch, so that
* q/qb hold rail to rail for the whole clock period.
* Evaluates on the RISING edge of clk: q -> vdd when inp > inn, else 0; qb the complement.
* on falls when inp > inn, op when inp < inn. While clk is low (precharge) on = op = vdd,
* s = r = 0 and the SR latch holds the last decision.
* Corners as run: tt 0.70 V 25 C, ss 0.665 V 0 C, ff 0.735 V 100 C; figures below are tt / ss / ff,
* transistors (schematic), every device with its junction areas (spice/junction.spice), unless
* marked as without them (the runs before the junction rule, on the same sizes) or as the first sizes.
* Operating point: designed for an input common mode of 0.40 to 0.55 V and 40 to 400 mVppd; run
* at the ctle's output common mode, 0.482 / 0.442 / 0.520 V (bench ctle_ac; skacq.frontend's
* runs; the sampler bench), and at 0.47 V (bench datapath_prbs). No static current; the four
* samplers draw 123.2 / 113.0 / 138.4 uA from vdd at 4 GHz on 150 mVppd PRBS7, 30.8 / 28.2 / 34.6 uA
* each (bench datapath_prbs: python3 -m skacq.datapath --corner C, commit 909ddb0; 54.1 / 47.7 /
* 64.8 uA without junction areas: the junctions of ts, xp/xn and on/op, about 3.2, 1.9 and 1.0 fF a
* node at zero bias, are charged every cycle).
* Offset (the sampler bench, python3 -m skacq.sampler --corner C --jobs 2, commit cf77f1c at tt and
* 1f8440d at ss and ff: 50 seeds of delvtrand = z sigma_vt_fin / sqrt(fins), sigma_vt_fin = 25 mV,
* each offset bisected from +/-128 mV to 0.125 mV at the slicer's common mode behind the ctle's
* output R and C, clocked at 4 GHz by a pulse with clk_buf's edges behind 300 ohm, checked against
* a real clk_buf's in the same run): offset_sigma_mv (rms about zero) 6.08 / 5.85 / 6.60 mV,
* against the specification's 12 mV; mean -0.34 / -0.32 / -0.40 mV, std 6.14 / 5.90 / 6.65 mV,
* largest -12.6 / -11.9 / -13.8 mV. Without junction areas (signoff run on commit 848d4af) 7.13 /
* 6.59 / 7.94 mV; with a real clk_buf for each seed's clock, then, 7.06 / 6.91 / 8.05 mV. The first
* sizes (pair 12, N latch 6, P latch 4, precharge 2 / 1 fins, the ctle's CL at 20 fF) gave 14.14 /
* 10.65 / 16.43 mV on the clk_buf version of the bench (doc/notes/sampler-offset.md).
* Each device's share (python3 -m skacq.sampler --corner C --sensitivity 0.02, without junction
* areas: the nominal sampler and one copy a device with delvtrand = 20 mV on that device alone,
* each offset bisected as above; offset per volt of threshold shift, times sigma_vt_fin /
* sqrt(fins), squared, over the sum): the pair N1/N2 -1.00 V/V, 4.41 mV a device, 65 / 69 / 53 %
* of the variance; the latch NMOS N3/N4 0.42 / 0.39 / 0.53 V/V, 3.07 / 2.84 / 3.82 mV a device,
* 31 / 28 / 40 %; the latch PMOS NP3/NP4 0.11 / 0.09 / 0.17 V/V, 3 / 2 / 6 %; the precharge PMOS
* 0.02 to 0.03 V/V and the on/op inverters 0.01 V/V, under 1 % together; NT and the SR latch 0.
* Linear estimate of the rms 7.73 / 7.52 / 8.57 mV. The first sizes: pair 49 / 75 / 37 %, N latch
* 0.69 / 0.40 / 0.86 V/V and 47 / 24 / 55 %, P latch 4 / 2 / 8 %, estimate 14.60 / 11.80 / 16.83 mV:
* ff, hot with the highest common mode, is the worst corner, and the latch NMOS nearly half of it.
* The sensitivity run was not repeated with junction areas.
* Sizes (kept as they were before the junction rule: its capacitance slowed the sampler, and the
* offset, the eye's margin and the data path's slacks still hold):
*  - N1/N2 32 fins each: the pair's own share is sigma_vt_fin / sqrt(32) = 4.4 mV a device, 6.25
*    mV for the two; sized with the latch below for about 8 mV at ff. Their gates add about 0.45 fF
*    to each ctle output a sampler over the 12-fin pair (ac of the ctle's output with three
*    samplers, clocks low: skacq.sampler.ctle_output_deck), which the ctle's CL gave up.
*  - NT 16 fins, as before, now half a side of the pair: the tail sets the pair's current and so
*    its density; at the same tail the 32-fin pair runs at a lower density, builds more of the
*    difference on xp/xn before N3/N4 conduct, and the latch NMOS's share falls (0.65 V/V at ff
*    with a 24-fin latch, against 0.99 with a 32-fin tail and 1.09 with a 48-fin tail; sensitivity
*    runs at ff, doc/notes/sampler-offset.md). The cost is time: the integration phase ends (the
*    outputs' common mode down to vdd - |Vth| of NP3) 15.95 / 23.36 / 11.36 ps after the clock's
*    rising vdd/2 crossing (skacq.frontend's noise run: python3 -m skacq.frontend --corner C,
*    commit 1f8440d; 7.00 / 10.64 / 4.76 ps without junction areas, 5.74 / 9.26 / 3.55 ps for the
*    first sizes), and the pair's noise falls with the longer integration.
*  - cross-coupled N3/N4 12 fins, NP3/NP4 8 fins, twice the first sizes: the latch NMOS's share
*    a device falls with sqrt(fins) while its sensitivity moves little (0.53 V/V at 12 fins, 0.56
*    at 16, 0.65 at 24, ff), and the PMOS keep the regeneration gm in proportion to the heavier
*    on/op nodes. Every trial of the aperture run (below) was resolved to within 10 % of a rail
*    180 ps after its clock edge, the trials next to each flip (where the input the latch takes is
*    near zero) among them, and every read of the sampler bench (its final inputs within 0.1 mV of
*    each seed's offset) was too.
*  - precharge PMOS 4 fins on on/op and 2 fins on xp/xn, twice the first sizes for the nodes they
*    recharge within the 125 ps low phase (on/op carry the doubled latch, xp/xn the 32-fin pair's
*    drains). Their own shares are under 1 %, but their drive moves the latch NMOS's: with 2 / 1
*    fins these sizes read N3/N4 at 0.76 V/V and an estimate of 10.61 mV at ff, against 0.53 V/V
*    and 8.57 mV (sensitivity runs at ff, without junction areas). Why was not isolated; they turn
*    off while the tail turns on, so a stronger precharge may hold xp/xn up longer while the pair
*    integrates. The clock pin grows from 22 to 28 fins of gate.
*  - the on/op inverters 1 fin: equal, state-independent loads on on/op (a NAND SR latch on on/op
*    directly gave more than 10 mV of hysteresis: doc/notes/datapath-sampler-hysteresis.md).
*  - NOR latch: PMOS 2 fins (two in series), NMOS 1 fin; q drives the bbpd and deser
*    flip-flop inputs. Clock to q (the clock's rising vdd/2 crossing to each change of d0, d1,
*    e0, e1 at vdd/2, 150 mVppd PRBS7): 30.8 to 41.0 / 39.3 to 52.6 / 25.9 to 34.3 ps (bench
*    datapath_prbs, commit 909ddb0; 20.4 to 28.4 / 25.9 to 36.3 / 17.3 to 23.9 ps without
*    junction areas); the bbpd's tightest setup, d0 on ckib, 82.9 / 71.2 / 89.7 ps (same runs).
* Aperture (skacq.frontend's aperture run, python3 -m skacq.frontend --corner C, commit 1f8440d:
* input steps from bench sources behind 760 ohm, each step's middle at the source timed against
* the rising vdd/2 crossing of cki from a real clk_buf at the slice's clock loads): the sampler
* takes its input 7.04 / 10.05 / 4.92 ps after that crossing for +/-10 mV steps, rising and
* falling alike (7.50 / 10.53 / 4.92 ps for +/-100 mV); the 10-90 % width of its sampling weight
* is 11.36 / 13.81 / 10.89 ps. At ff 0 C 4.46 ps and at ss 100 C 10.29 ps (the same run with the
* header's temperature changed). Without junction areas, in the signoff run on commit 848d4af,
* 2.44 / 4.07 / 0.78 ps. A loop that puts the edge samplers' instants on the data edges so holds
* the clock crossings that much early.
* Votes (skacq.frontend's votes run, same runs: four samplers and the bbpd on bench data): with
* the data edges 24.6 to 24.9 ps after the edge clocks' crossings 4 of 4 covered transitions vote dn
* (clock early) and none up, with them 25.4 to 25.5 ps before it 4 of 4 vote up and none dn, at tt, ss
* and ff.
* Noise (skacq.frontend's noise run, same runs): the input pair over its integration phase, 0.90 /
* 0.73 / 1.20 mV rms referred to the input (noise factor gamma 1.24 / 1.02 / 1.45, read on a
* 32-fin pair device); with the front end's 0.97 / 0.90 / 1.09 mV rms, 1.32 / 1.16 / 1.62 mV rms
* at the slicer input (1.88 / 1.61 / 2.37 mV rms without junction areas, signoff run on 848d4af).
* Clock input capacitance (charge over one rising edge / vdd, bench datapath_prbs, commit
* 909ddb0): 1.50 / 1.29 / 1.80 fF (the gates: the junction rule leaves it as it was, 1.51 / 1.30 /
* 1.81 fF); in the slice cki's whole load is 4.04 fF (skacq.ring.slice_clock, tt, without junction
* areas). No .nodeset needed: the precharge sets the latch, the SR latch settles on the first
* evaluation.
* the per-fin junction rule (a_fin, p_fin) that every device line reads: spice/junction.spice
.include junction.spice
.subckt sampler inp inn clk q qb vdd vss
NT  ts  clk vss vss nmos_lvt nfin=16 l=20n asej={16*a_fin} adej={16*a_fin} psej={16*p_fin} pdej={16*p_fin}   $ clocked tail
N1  xp  inp ts  vss nmos_lvt nfin=32 l=20n asej={32*a_fin} adej={32*a_fin} psej={32*p_fin} pdej={32*p_fin}   $ input pair, inp side
N2  xn  inn ts  vss nmos_lvt nfin=32 l=20n asej={32*a_fin} adej={32*a_fin} psej={32*p_fin} pdej={32*p_fin}   $ input pair, inn side
N3  on  op  xp  vss nmos_lvt nfin=12 l=20n asej={12*a_fin} adej={12*a_fin} psej={12*p_fin} pdej={12*p_fin}    $ cross-coupled NMOS
N4  op  on  xn  vss nmos_lvt nfin=12 l=20n asej={12*a_fin} adej={12*a_fin} psej={12*p_fin} pdej={12*p_fin}    $ cross-coupled NMOS
NP3 on  op  vdd vdd pmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}    $ cross-coupled PMOS
NP4 op  on  vdd vdd pmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}    $ cross-coupled PMOS
NR1 on  clk vdd vdd pmos_lvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}    $ precharge of the outputs
NR2 op  clk vdd vdd pmos_lvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}    $ precharge of the outputs
NR3 xp  clk vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}    $ precharge of the internal nodes
NR4 xn  clk vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}    $ precharge of the internal nodes
* on/op buffered by inverters so that the SR latch's state does not load on and op unequally
* (a NAND latch on on/op directly gave a hysteresis of more than 10 mV:
* doc/notes/datapath-sampler-hysteresis.md)
NIP1 s  on  vdd vdd pmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}    $ set = not on
NIN1 s  on  vss vss nmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}
NIP2 r  op  vdd vdd pmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}    $ reset = not op
NIN2 r  op  vss vss nmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}
* NOR SR latch: q = nor(r, qb), qb = nor(s, q)
NSP1 sq r   vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}    $ nor q: reset input
NSP2 q  qb  sq  vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}    $ nor q: feedback
NSN1 q  r   vss vss nmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}    $ nor q: reset input
NSN2 q  qb  vss vss nmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}    $ nor q: feedback
NSP3 sqb s  vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}    $ nor qb: set input
NSP4 qb q   sqb vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}    $ nor qb: feedback
NSN3 qb s   vss vss nmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}    $ nor qb: set input
NSN4 qb q   vss vss nmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}    $ nor qb: feedback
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
