* bbpd: half-rate Alexander (bang-bang) phase detector logic. Retimes the four sampler
* outputs d0 (sampled on cki), e0 (ckq), d1 (ckib) and e1 (ckqb) to cki and forms the early and
* late votes of the even edge (between d0(n) and d1(n)) and of the odd edge (between d1(n) and
* d0(n+1)), as the slice's contract defines them:
*   upe = d0(n) != d1(n) and e0(n) == d1(n)     (clock late on the even edge)
*   dne = d0(n) != d1(n) and e0(n) == d0(n)     (clock early on the even edge)
*   upo = d1(n) != d0(n+1) and e1(n) == d0(n+1) (clock late on the odd edge)
*   dno = d1(n) != d0(n+1) and e1(n) == d1(n)   (clock early on the odd edge)
* Topology: seven C2MOS master-slave flip-flops (bbpd_dff) clocked by the complementary pair
* cki/ckib, then four static complex gates (bbpd_vote). Each sampler output is first caught
* by the clock that lies in the middle of its held window (a sampler output is valid from its
* clock-to-q, about 35 ps, to one period plus that): d0 and e1 on ckib, e0 and d1 on cki; then
* d0 and e1 go on to cki, and d1 is delayed by one more cki period for the odd edge:
*   after cki edge n+1:  even edge n   from (b_d0 = d0(n),   a_e0 = e0(n),   a_d1 = d1(n))
*                        odd edge n-1  from (c_d1 = d1(n-1), b_e1 = e1(n-1), b_d0 = d0(n))
* The votes are combinational from cki flip-flops: they change 29.1 to 58.0 / 37.4 to 73.6 / 24.3
* to 49.1 ps after each rising cki edge (tt / ss / ff: every vdd/2 crossing of upe, dne, upo, dno
* after the latest rising vdd/2 crossing of cki in the waveform of bench datapath_prbs, commit
* e2f1323) and hold for the rest of the period. The deserialiser takes the votes on cki's FALL:
* each of its capture windows is a slot's state gated with cki, so it is open in the high half of
* a cki period and closes on cki's falling edge, half a period after the rising edge that
* launched the votes (spice/deser.sp; the bench
* measures that path as capture_d0_upe_dne and capture_d1_upo_dno, on the windows' falling edges,
* and the slot-7 votes on the retime pulse p, which also closes on cki's fall). upo/dno come out one
* cki period later than upe/dne of the same cki period; the deserialiser lines them up (deser.sp).
* Timing at 4 GHz, slack at the 50 % crossings, junction areas on every device (bench
* datapath_prbs, python3 -m skacq.datapath --corner C, commits 909ddb0 and e2f1323, the same for
* these paths; tt / ss / ff, ps; the
* samplers' clock to q 30.8 to 41.0 / 39.3 to 52.6 / 25.9 to 34.3 ps):
*   d0 on ckib      setup  83 /  71 /  90, hold 158 / 166 / 152
*   e0 on cki       setup 149 / 138 / 155, hold  92 / 100 /  87
*   d1 on cki       setup  85 /  73 /  91, hold 156 / 165 / 151
*   e1 on ckib      setup 148 / 137 / 154, hold  92 / 101 /  87
*   a_d0 on cki     setup  98 /  89 / 103, hold 147 / 154 / 143
*   a_e1 on cki     setup  98 /  89 / 103, hold 147 / 154 / 143
*   a_d1 on cki     setup 218 / 209 / 224, hold  28 /  36 /  24
*   votes into the deserialiser's captures (its header): setup 68 / 51 / 77 ps at the windows' close
*   Without junction areas the same bench read d0 on ckib setup 97 / 89 / 101 and a_d1 hold
*   23 / 29 / 20 ps.
*   (a_d1 to c_d1, XA1 and XC1 both on cki: with four clk_buf from bench ring phases in place of the
*   bench drivers, at the slice's clock loads, 29.5 ps at ss and 19.7 ps at ff against 29.2 / 19.6 ps
*   with the bench drivers over the same 10 ns, without junction areas: doc/notes/clock-clk_buf.md)
* Sizes: flip-flop stages 1 fin (they drive one gate pair of the next stage); the output
* inverters 2 fins, as each flip-flop output drives up to four vote gates; vote gates 2 fins for
* edges of about 15 ps through their three-high stacks.
* Outputs that reach no vote: a_d0b and a_e1b (the first catches of d0 and e1 feed only the
* second stage). They stay: in bbpd_dff qb is the first of the two output inverters and q is made
* from it (q = NOT qb), so a_d0b and a_e1b are the inner node of the non-inverting output, not an
* extra buffer, and carry no clock (the output inverters are not clocked). Dropping them would take
* an inverting flip-flop for XA0 and XAE1 (qb alone) with XB0 and XBE1 fed from qb and their outputs
* swapped: 4 transistors of 132 (2 inverters), and a_d0, a_e1, which skacq.datapath measures (the
* paths a_d0 and a_e1 on cki, from benches/blocks/datapath_prbs.sp's waveform), would become
* a_d0b, a_e1b. Not done; nothing else uses a_d0b or a_e1b (grep of the project).
* Clock input capacitance on cki/ckib 0.43/0.45 fF tt, 0.39/0.40 fF ss, 0.51/0.52 fF ff (charge over one rising
* edge / vdd); supply current 20.2 uA tt, 18.5 uA ss, 23.4 uA ff (bench datapath_prbs, commit
* e2f1323, its vote outputs on the deserialiser's 2-fin buffers; 15.1 / 13.8 / 17.7 uA without
* junction areas). 132 transistors.
* No .ic: every state of the flip-flops is legal and is overwritten within two cki periods. The
* C2MOS nodes are dynamic, but each is rewritten every cki period (held a half period at most),
* so device leakage alone holds them; no `.option rshunt` (decks start the logic with `uic`: its
* operating point with static clocks does not converge, doc/notes/datapath-operating-point.md).
* the per-fin junction rule (a_fin, p_fin) that every device line reads: spice/junction.spice
.include junction.spice
.subckt bbpd d0 d1 e0 e1 cki ckib upe dne upo dno vdd vss
* C2MOS master-slave D flip-flop, rising edge of ck (ckb its complement): master clocked
* inverter transparent while ck is low, slave while ck is high; q = d, qb = not d.
.subckt bbpd_dff d ck ckb q qb vdd vss
NMP1 n1 d   vdd vdd pmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}   $ master, data
NMP2 m  ck  n1  vdd pmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}   $ master, clock
NMN2 m  ckb n2  vss nmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}   $ master, clock
NMN1 n2 d   vss vss nmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}   $ master, data
NSP1 n3 m   vdd vdd pmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}   $ slave, data
NSP2 s  ckb n3  vdd pmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}   $ slave, clock
NSN2 s  ck  n4  vss nmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}   $ slave, clock
NSN1 n4 m   vss vss nmos_lvt nfin=1 l=20n asej={1*a_fin} adej={1*a_fin} psej={1*p_fin} pdej={1*p_fin}   $ slave, data
NOP1 qb s   vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}   $ output inverter
NON1 qb s   vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NOP2 q  qb  vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}   $ output inverter
NON2 q  qb  vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
Cw_n1 n1 vss {cwire*cap_scale}   $ wire load, every local net
Cw_n2 n2 vss {cwire*cap_scale}
Cw_m  m  vss {cwire*cap_scale}
Cw_n3 n3 vss {cwire*cap_scale}
Cw_n4 n4 vss {cwire*cap_scale}
Cw_s  s  vss {cwire*cap_scale}
.ends bbpd_dff
* vote gate: y = (f and not e and not s) or (not f and e and s), i.e. f != s and e == s
* (the edge sample equals the second bit: late). The early vote is the same gate with e and eb
* swapped. Static complex gate: two series 3-PMOS paths in parallel over two parallel 3-NMOS
* groups in series.
.subckt bbpd_vote f fb e eb s sb y vdd vss
NP1 y  fb pa1 vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}   $ path f=1 e=0 s=0
NP2 pa1 e pa2 vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NP3 pa2 s vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NP4 y  f  pb1 vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}   $ path f=0 e=1 s=1
NP5 pb1 eb pb2 vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NP6 pb2 sb vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NN1 y  fb nm vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}    $ pull-down: (fb or e or s) and (f or eb or sb)
NN2 y  e  nm vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NN3 y  s  nm vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NN4 nm f  vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NN5 nm eb vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NN6 nm sb vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
Cw_pa1 pa1 vss {cwire*cap_scale}   $ wire load, every local net
Cw_pa2 pa2 vss {cwire*cap_scale}
Cw_pb1 pb1 vss {cwire*cap_scale}
Cw_pb2 pb2 vss {cwire*cap_scale}
Cw_nm  nm  vss {cwire*cap_scale}
.ends bbpd_vote
* first catches, each in the middle of the sampler output's held window
XA0 d0   ckib cki  a_d0 a_d0b vdd vss bbpd_dff   $ d0 on ckib
XAE0 e0  cki  ckib a_e0 a_e0b vdd vss bbpd_dff   $ e0 on cki
XA1 d1   cki  ckib a_d1 a_d1b vdd vss bbpd_dff   $ d1 on cki
XAE1 e1  ckib cki  a_e1 a_e1b vdd vss bbpd_dff   $ e1 on ckib
* second stage, all on cki
XB0 a_d0 cki  ckib b_d0 b_d0b vdd vss bbpd_dff   $ d0(n) on cki
XBE1 a_e1 cki ckib b_e1 b_e1b vdd vss bbpd_dff   $ e1(n-1) on cki
XC1 a_d1 cki  ckib c_d1 c_d1b vdd vss bbpd_dff   $ d1(n-1) on cki
* votes
XUE b_d0 b_d0b a_e0 a_e0b a_d1 a_d1b upe vdd vss bbpd_vote   $ even edge, late
XDE b_d0 b_d0b a_e0b a_e0 a_d1 a_d1b dne vdd vss bbpd_vote   $ even edge, early
XUO c_d1 c_d1b b_e1 b_e1b b_d0 b_d0b upo vdd vss bbpd_vote   $ odd edge, late
XDO c_d1 c_d1b b_e1b b_e1 b_d0 b_d0b dno vdd vss bbpd_vote   $ odd edge, early
Cw_a_d0  a_d0  vss {cwire*cap_scale}   $ wire load, every local net
Cw_a_d0b a_d0b vss {cwire*cap_scale}
Cw_a_e0  a_e0  vss {cwire*cap_scale}
Cw_a_e0b a_e0b vss {cwire*cap_scale}
Cw_a_d1  a_d1  vss {cwire*cap_scale}
Cw_a_d1b a_d1b vss {cwire*cap_scale}
Cw_a_e1  a_e1  vss {cwire*cap_scale}
Cw_a_e1b a_e1b vss {cwire*cap_scale}
Cw_b_d0  b_d0  vss {cwire*cap_scale}
Cw_b_d0b b_d0b vss {cwire*cap_scale}
Cw_b_e1  b_e1  vss {cwire*cap_scale}
Cw_b_e1b b_e1b vss {cwire*cap_scale}
Cw_c_d1  c_d1  vss {cwire*cap_scale}
Cw_c_d1b c_d1b vss {cwire*cap_scale}
Cw_upe   upe   vss {cwire*cap_scale}
Cw_dne   dne   vss {cwire*cap_scale}
Cw_upo   upo   vss {cwire*cap_scale}
Cw_dno   dno   vss {cwire*cap_scale}
.ends bbpd
