* fd_sw: the SW latch of the bidirectional frequency detector and its flag outputs for the
* 500 MHz logic (Tho, Son, Kang, "A 200Mb/s ~ 3.2Gb/s Referenceless Clock and Data Recovery
* Circuit With Bidirectional Frequency Detector", IEICE Electronics Express, 2017, section 2.1,
* Figs. 2, 5 and 6).
*
* Taken from Fig. 2 and its text: a D-FF with D = VDD, clocked by UP and reset while EN is low,
* gives SW; SW steers a multiplexer that passes DN while SW is low and GND once SW is high, so
* after the first UP the long-run DN of Fig. 5 can no longer pull the frequency down (Fig. 6).
* What changed for a 7 nm, 0.7 V, 8 Gb/s half-rate port, and why:
* - The paper's UP and DN drive a charge pump directly. Here the frequency loop is logic on
*   clk_word (500 MHz, 2 ns words), and up and dn are pulses of about 95 to 190 ps (fd_faster,
*   fd_slower). fd_up and fd_dn say "at least one up (dn) pulse in the word before", and each
*   pulse is read in exactly one word, wherever it falls against clk_word's edge.
* - Each flag has a request and an acknowledge (a two-phase handshake), so that the one decision
*   that can be slow (is this pulse in this word or the next) is made by a register with a
*   nanosecond to settle, never by a gate that must settle within the pulse:
*   - rq (request) is a D-FF clocked by the flag's rising edge with D = NOT s: a pulse toggles it
*     when no pulse of that flag is waiting (rq = s), and leaves it when one is (rq /= s).
*   - s (acknowledge) samples rq at each rising edge of clk_word: a waiting pulse is taken into
*     the word that ends at that edge, and rq = s again.
*   - so is s one edge before; the word's flag is s XOR so (an AOI22 on s, so and their
*     complements), registered at the falling edge of clk_word (fd_up, fd_dn): they change just
*     after each falling edge, half a word before the logic reads them, and hold for a word.
*   When a pulse toggles rq just as s samples it, s may resolve slowly either way; whichever way,
*   rq and s agree after it, so the pulse is read in one word, the one that ended at the edge or
*   the next. s has 1 ns, to the falling edge, to resolve.
* - Earlier designs and why they went: one catcher a flag, set by the flag's level and cleared
*   after each word edge, lost a pulse that straddled the clear and read a long one twice; two
*   catchers a flag chosen by a latch on the word parity at the pulse's rise lost a pulse when the
*   latch took longer to decide than the pulse lasted (a hole of about 0.065 ps at the boundary
*   once every device carried its junction areas): doc/notes/fd-sw-capture.md,
*   doc/notes/fd-sw-handshake.md.
* - A pulse that comes while another of its flag waits to be read adds nothing: a second pulse
*   that starts after the boundary but before the acknowledge has come back (the merge end,
*   below: 95 ps after the boundary at tt) is read with the waiting one, in the word before.
* - SW is a static latch with D = VDD (set by up, cleared while fd_en is low), and the
*   multiplexer is dn AND NOT sw (a NAND, dnmb, and an inverter) on dn's request clock. up's clock
*   goes through a NAND with fd_en as well, so that both flags reach their registers through the
*   same gates (their boundaries lay 4.5 ps apart at tt with two inverters for up; the four
*   boundaries lie within 1.5 ps now, below).
* - The registers' master gates close on ckw rising (PMOS) and ckbw falling (NMOS); ckbw is cb0
*   through an open pass gate, so that it falls close to ckw's rise (6 ps before it at tt): with
*   ckbw as ckw's inverse the NMOS closed 8 ps after the PMOS and a request that rose had to come 5.5 ps earlier than one that
*   fell (skacq.fdmeas's capture search at tt, before that change: doc/notes/fd-sw-handshake.md).
* - Added port fd_rst (output, active high) = NOT fd_en: the detector halves need an active-high
*   clear (their rst pins) and the slice's only control is fd_en. Wire fd_sw.fd_rst to both
*   fd_faster.rst and fd_slower.rst (as rx_slice does). While fd_en is low (before acquisition,
*   and once the phase loop has control) the halves, SW, the requests, the acknowledges and the
*   registers are held cleared (fd_up = fd_dn = 0): every acquisition starts from a known state.
*   The registers' clear acts on both latches (master NAND with fd_en, slave NOR with fd_rst), so
*   they leave the clear at 0 whatever clk_word is doing then.
* - One flag per word: the logic sees whether a word held a pulse, not how many or how long they
*   were. The paper's analysis of the detector (section 2.4) rests on the pulse count and width
*   (the charge that UP and DN pump); here that count is lost.
* Figures (schematic, transistors; skacq.fdmeas.windows, `python3 -m skacq.fdmeas --corner C` on
*   commit 4e9f95e; ss 100 C, ff 0 C and the doubled wires as the same command with $SIGNOFF_HEADER
*   set to the corner's header with its .temp or cwire changed). Boundary: a pulse that starts at
*   least this long after a rising clk_word edge (vdd/2 at the pins; negative: before it) is read in
*   the word that starts at that edge (read 50 ps before the edge two later), an earlier one in the
*   word before; for each flag with its request rising (0 to 1) and falling, and with no pulse of
*   the flag waiting. Merge end: with one waiting, a second pulse that starts before this is read
*   with it, in the word before. Shortest: the narrowest pulse still read.
*                    tt      ss      ff    ss 100 C  ff 0 C | cwire doubled: tt     ss     ff
*   up rise / fall  -37.8   -49.5   -31.4   -55.0    -28.0  |               -46.1  -62.4  -37.1
*                   -36.9   -48.0   -30.5   -51.8    -28.2  |               -44.2  -59.2  -35.5
*   dn rise / fall  -36.3   -47.7   -29.9   -52.3    -26.9  |               -44.7  -60.7  -35.6
*                   -36.9   -48.0   -30.5   -51.8    -28.1  |               -44.2  -59.2  -35.5
*   mean (the model's sw_capture)
*                   -36.9   -48.3   -30.6   -52.7    -27.8  |               -44.8  -60.4  -35.9
*   merge end up/dn  57.8    70.9    49.0    75.3     44.6  |                66.5   84.0   53.4
*                    57.7    70.9    48.9    75.2     44.6  |                62.1   84.0   53.3
*   shortest up/dn   22.0    25.2    19.8    30.7     18.7  |                24.2   30.7   20.9
*   (ps; boundaries from 80 ps pulses, the merge ends to 4.4 ps, the shortest to 1.1 ps). At
*   every corner and pairing the boundary search read each of its 64 pulses (16 a case over 14
*   rounds, the last bracket 0.0049 ps wide in each case) in exactly one word, the words in order
*   (no change back and forth), and the read check at 500 MHz (pulses 5 ps either side of the
*   boundaries, 80 and 250 ps long, and a dn after SW was set) read each as the boundaries say
*   (doc/notes/fd-sw-hole-search.md). The shortest flags of the halves (93 ps up and 94 ps dn, at
*   ss with the wires doubled; 99 and 109 ps with single wires) are at least 3 times what fd_sw
*   reads there. skacq.fdmeas.windows took
*   287 / 351 / 317 / 326 / 266 CPU s at tt / ss / ff / ss 100 C / ff 0 C (two runs side by side,
*   about 3 to 4 min), 145 CPU s with the earlier fd_sw and its coarse search.
* With the channel's data (skacq.fdmeas.flag_rates, `python3 -m skacq.fdmeas --corner C --rates` on
*   8117fb4: the front end, din_buf, both halves and this cell as in rx_slice; the clock swept once
*   over offsets from -10 to +15 % in 16 ns, 168 bits): no up at any corner (so SW stayed clear),
*   20 dn pulses at tt (19 ss, 22 ff), fd_dn read in each of the 6 words, fd_up in none, and every
*   read as the pulses say (0 words missed, 0 extra). Those are a sample, not rates: near the dead
*   zone an up comes a few hundredths of a pulse per ns (doc/notes/fd-rates-cost.md).
* Supply: 109 uA at tt (101 uA ss, 123 uA ff) for fd_faster, fd_slower and fd_sw together, with
*   the channel's data and the swept clock (flag_rates, on 8117fb4; 70 / 63 / 83 uA before the
*   junction areas and the handshake).
* Operating point: logic, rail to rail at 0.7 V, no static current.
* Sizes: nfin=2 almost everywhere (cwire plus two gates on each internal net, the logic's ~2 fF on
*   the outputs). Each register's slave NOR has 4-fin series PMOS, so that q rises about as fast
*   as it falls. The clock: clk_word sees one 4 + 4-fin inverter (cb0), which drives a 6-fin
*   inverter (ckw) and a 6 + 6-fin pass gate (ckbw) into the clock gates of six registers (48 fins
*   on each of ckw and ckbw).
* No .nodeset/.ic needed: fd_en low clears every latch; the benches start under fd_en low.
* Devices: 212 transistors (device lines of the flattened netlist).
* the per-fin junction rule (a_fin, p_fin) that every device line reads: spice/junction.spice
.include junction.spice
.subckt fd_sw up dn fd_en clk_word fd_up fd_dn fd_rst vdd vss

* inverter of nf fins a side
.subckt fd_sw_inv a y vdd vss nf=2
NP y a vdd vdd pmos_lvt nfin={nf} l=20n asej={nf*a_fin} adej={nf*a_fin} psej={nf*p_fin} pdej={nf*p_fin}
NN y a vss vss nmos_lvt nfin={nf} l=20n asej={nf*a_fin} adej={nf*a_fin} psej={nf*p_fin} pdej={nf*p_fin}
.ends fd_sw_inv

* NAND2: y = NOT(a AND b)
.subckt fd_sw_nand2 a b y vdd vss
NPA y a vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NPB y b vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NNA y a z vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NNB z b vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
Cw_z z vss {cwire*cap_scale}
.ends fd_sw_nand2

* AOI22: y = NOT(a AND b OR c AND d); with c = NOT a, d = NOT b it is a XOR b
.subckt fd_sw_aoi22 a b c d y vdd vss
NNA y a za vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NNB za b vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NNC y c zc vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NND zc d vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NPA w a vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NPB w b vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NPC y c w vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NPD y d w vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
Cw_za za vss {cwire*cap_scale}
Cw_zc zc vss {cwire*cap_scale}
Cw_w w vss {cwire*cap_scale}
.ends fd_sw_aoi22

* lat1: q = rn AND (s OR q), qb = NOT q
.subckt fd_sw_lat1 s rn q qb vdd vss
NN1 qb rn x vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}      $ reset (rn low) opens the pull-down
NN2 x s vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}      $ set
NN3 x q vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}      $ hold
NP1 qb rn vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}    $ reset pull-up, dominant
NP2 qb s y vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NP3 y q vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NPO q qb vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}     $ output inverter
NNO q qb vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
Cw_x x vss {cwire*cap_scale}
Cw_y y vss {cwire*cap_scale}
.ends fd_sw_lat1

* positive-edge static master-slave D-FF with a clear: q = 0 while rst is high and rn (= NOT rst) low;
* the master is cleared too (m2 = 1, a stored 0), so q stays 0 when the clear ends with ck high
.subckt fd_sw_dffr d ck ckb rst rn q vdd vss
NTN1 m1 ckb d vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}    $ master input gate, open while ck is low
NTP1 m1 ck d vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NPM1 m2 m1 vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}   $ master: m2 = NAND(m1, rn); cleared to m2 = 1 (a stored 0)
NPM2 m2 rn vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NNM1 m2 m1 zm vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NNM2 zm rn vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NPF1 p1 m2 vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}   $ master keeper, on while ck is high
NPF2 m1 ckb p1 vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NNF2 m1 ck n1 vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NNF1 n1 m2 vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NTN2 s1 ck m2 vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}    $ slave input gate, open while ck is high
NTP2 s1 ckb m2 vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NPS1 xs s1 vdd vdd pmos_lvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}   $ slave: q = NOR(s1, rst), drives the output; 4-fin
NPS2 q rst xs vdd pmos_lvt nfin=4 l=20n asej={4*a_fin} adej={4*a_fin} psej={4*p_fin} pdej={4*p_fin}    $ series pull-up: q rises about as fast as it falls
NNS1 q s1 vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NNS2 q rst vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NPG1 p2 q vdd vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}    $ slave keeper, on while ck is low
NPG2 s1 ck p2 vdd pmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NNG2 s1 ckb n2 vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
NNG1 n2 q vss vss nmos_lvt nfin=2 l=20n asej={2*a_fin} adej={2*a_fin} psej={2*p_fin} pdej={2*p_fin}
Cw_m1 m1 vss {cwire*cap_scale}
Cw_m2 m2 vss {cwire*cap_scale}
Cw_zm zm vss {cwire*cap_scale}
Cw_s1 s1 vss {cwire*cap_scale}
Cw_xs xs vss {cwire*cap_scale}
Cw_p1 p1 vss {cwire*cap_scale}
Cw_n1 n1 vss {cwire*cap_scale}
Cw_p2 p2 vss {cwire*cap_scale}
Cw_n2 n2 vss {cwire*cap_scale}
.ends fd_sw_dffr

XRST fd_en fd_rst vdd vss fd_sw_inv        $ active-high clear for fd_faster, fd_slower and here

* SW (paper Fig. 2): set by up, cleared while fd_en is low
XSW up fd_en sw swb vdd vss fd_sw_lat1

* word clock: ckw follows clk_word (its rising edge samples the requests), ckbw is its complement
XCK0 clk_word cb0 vdd vss fd_sw_inv nf=4     $ clk_word's only load here: 4 + 4 fins
XCKW cb0 ckw vdd vss fd_sw_inv nf=6          $ drives 6 registers' clock gates
NCTN ckbw vdd cb0 vss nmos_lvt nfin=6 l=20n asej={6*a_fin} adej={6*a_fin} psej={6*p_fin} pdej={6*p_fin}   $ ckbw = cb0 through an open pass gate: it falls as ckw rises
NCTP ckbw vss cb0 vdd pmos_lvt nfin=6 l=20n asej={6*a_fin} adej={6*a_fin} psej={6*p_fin} pdej={6*p_fin}

* up: a request register clocked by the flag's rising edge toggles (rq = NOT s) when no request
* is pending; s, the acknowledge, samples rq at each rising edge of clk_word; the word's flag is
* s XOR so (so: s one edge before), registered at the falling edge of clk_word
XUB up fd_en upb vdd vss fd_sw_nand2           $ up's clock, through the same NAND as dn's
XUC upb upc vdd vss fd_sw_inv
XRQU sub upc upb fd_rst fd_en rqu vdd vss fd_sw_dffr   $ request: rq = NOT s at each up
XSU rqu ckw ckbw fd_rst fd_en su vdd vss fd_sw_dffr    $ acknowledge: s = rq at each clk_word edge
XSUB su sub vdd vss fd_sw_inv
XOU su ckw ckbw fd_rst fd_en sou vdd vss fd_sw_dffr    $ s one edge before
XOUB sou soub vdd vss fd_sw_inv
XXU su sou sub soub xu vdd vss fd_sw_aoi22      $ xu = s XOR so: a pulse taken at the last edge
XFU xu ckbw ckw fd_rst fd_en fd_up vdd vss fd_sw_dffr  $ the flag, at clk_word's falling edge

* dn: the same, clocked by dn AND NOT sw (the multiplexer of the paper: dn passes only while SW is low)
XDM dn swb dnmb vdd vss fd_sw_nand2             $ the paper's multiplexer: dn while SW is low
XDC dnmb dnm vdd vss fd_sw_inv
XRQD sdb dnm dnmb fd_rst fd_en rqd vdd vss fd_sw_dffr
XSD rqd ckw ckbw fd_rst fd_en sd vdd vss fd_sw_dffr
XSDB sd sdb vdd vss fd_sw_inv
XOD sd ckw ckbw fd_rst fd_en sod vdd vss fd_sw_dffr
XODB sod sodb vdd vss fd_sw_inv
XXD sd sod sdb sodb xd vdd vss fd_sw_aoi22
XFD xd ckbw ckw fd_rst fd_en fd_dn vdd vss fd_sw_dffr

Cw_fd_rst fd_rst vss {cwire*cap_scale}                $ wire load, every local net
Cw_sw sw vss {cwire*cap_scale}
Cw_swb swb vss {cwire*cap_scale}
Cw_cb0 cb0 vss {cwire*cap_scale}
Cw_ckw ckw vss {cwire*cap_scale}
Cw_ckbw ckbw vss {cwire*cap_scale}
Cw_upb upb vss {cwire*cap_scale}
Cw_upc upc vss {cwire*cap_scale}
Cw_rqu rqu vss {cwire*cap_scale}
Cw_su su vss {cwire*cap_scale}
Cw_sub sub vss {cwire*cap_scale}
Cw_sou sou vss {cwire*cap_scale}
Cw_soub soub vss {cwire*cap_scale}
Cw_xu xu vss {cwire*cap_scale}
Cw_dnmb dnmb vss {cwire*cap_scale}
Cw_dnm dnm vss {cwire*cap_scale}
Cw_rqd rqd vss {cwire*cap_scale}
Cw_sd sd vss {cwire*cap_scale}
Cw_sdb sdb vss {cwire*cap_scale}
Cw_sod sod vss {cwire*cap_scale}
Cw_sodb sodb vss {cwire*cap_scale}
Cw_xd xd vss {cwire*cap_scale}
Cw_fd_up fd_up vss {cwire*cap_scale}
Cw_fd_dn fd_dn vss {cwire*cap_scale}
.ends fd_sw
