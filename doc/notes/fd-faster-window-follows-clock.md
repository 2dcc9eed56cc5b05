# fd_faster: the window's end follows the clock period

This note records attempts at a redraw that did not go into the design: the cell in spice/ is the
fd_faster whose window is the high half period less a fixed deficit, and spice/ holds no clk_mix.
The attempts were drawn and run on a branch of the design after 023569f (attempt 4 as commit
4aa8c75, attempt 5 as 6854bfd on that branch, not merged); their topology and sizes are given
below so that the next redraw starts from them. The open row stands on signoff/pending
(fd_dead_zone_rates, fd-faster-4g).

What was run: `python3 -m skacq.rateblocks --corner C` at tt, ss and ff (SKACQ_SPICE_JOBS=2, one
corner at a time) on the working state after 023569f with the cell of each attempt below
(transistors, schematic, no mismatch): fd_faster's windows by 10-step bisection with the slice's
clocks at 2, 3 and 4 GHz, the narrowest lone bit as fd_faster takes it (din's rise to dinb's rise)
from the front end's runs with the channel's PRBS7 at 4, 6 and 8 Gb/s; scratch clock-path decks
(eight bench ring phases, four clk_buf, the end chains alone) for the sizing; the cell before the
redraw on the same window bench (a copy of it, taken from 023569f, searched in fd_faster's place by
fdmeas.fd_faster_windows with 10 steps, as skacq.fdseeds searches its copies); `signoff sim` of
the ring bench at tt and ss with clk_mix listed, and at tt on a copy of 023569f.

- Failure: at 4 Gb/s the widest window was wider than the narrowest lone bit with the clock at the
  data's rate: dead zone -0.17 / -1.29 / -1.28 % at tt / ss / ff on 48ecf07
  (doc/notes/fd-faster-4g-lone-bit.md), against the specification's locked row of at least 2 %
  over 4, 6 and 8 Gb/s (model.fd_dead_zone_min_pct).
- Why: the window was the clock's high half less a fixed deficit of gate delays (its start after
  cki's rise, its end on ckib delayed by two inverters and CEI), so it grew by half of every ps
  that the period grew, while the narrowest lone bit falls 4-6 ps short of its UI at 8 Gb/s and
  13-19 ps short at 4 Gb/s.
- Fix: the end is taken from a clock that runs ahead of ckib by a share of the period. clk_mix
  (spice/clk_mix.sp) is clk_buf with each 5 fF coupling capacitor split 0.75 / 0.25 between a ring
  tap and the tap 45 degrees earlier: the capacitive sum of the near-sinusoidal taps is a phase
  interpolation (10.8 degrees for pure sines). ckeb = clk_mix(p1n, p4p, p1p, p4n) and ckqeb =
  clk_mix(p3n, p2n, p3p, p2p) feed fd_faster's end chains (XDI1, XDQ1) in place of ckib and ckqb;
  the AOI21 arming rni = NOT(ckib AND dib OR rst) is kept, so the window opens on ckib's fall as
  before and ends on ckeb's delayed rise: T/2 - phi T - a fixed deficit. Two more clk_mix (dummies
  on stages 2 and 4, outputs open) give every ring tap one 3.75 fF and one 1.25 fF input, so the
  four stages stay alike and the phases 45 degrees apart. The end chain is XDI1 (1-fin PMOS, 2-fin
  NMOS), a MOS capacitor of 66 fins of nmos_lvt on dib1 (in place of CEI, 0.85 fF) and XDI2.
  (Attempt 4's cell; attempt 5, below, halves clk_mix's coupling, drops the dummies and takes
  56 fins.)
- The advance measured (ckeb's rising vdd/2 crossing before ckib's, fd_faster's window decks):
  15.40 / 18.88 / 26.09 ps at 8 / 6 / 4 Gb/s at tt, 15.07 / 18.27 / 24.84 at ss, 16.70 / 20.64 /
  29.07 at ff.
  Its slope between 4 and 2 GHz is 0.043 of the period at tt (0.039 at ss, 0.049 at ff), which was
  (0.036 with attempt 5's clk_mix) the law's phi in the model (skacq.link.LinkParams.fdf_end_phase) and in skacq.rateblocks:
  end(T) = end(T8) + (T - T8) (1/2 - phi). The rest of the advance is fixed: clk_mix's output pair
  is smaller and lighter loaded than clk_buf's.
- The bench: fd_faster's window decks now take the slice's clock path (skacq.fdmeas.fdf_clock_lines:
  eight bench ring phases as sines at the corner's levels behind 1 kohm into four clk_buf, each
  loaded with the slice's load of its clock, and the four clk_mix), placed by a first clock-only
  run so that cki rises at the tests' nominal times; the PWL clocks of 20 ps ramps before could
  not give ckeb. The cell before, on this bench (its copy searched in fd_faster's place, 10 steps):
  widest window 113.57 / 111.27 / 114.82 ps at 8 Gb/s and 238.15 / 235.66 / 239.41 ps at 4 Gb/s
  at tt / ss / ff, dead zones 5.78 / 7.74 / 3.47 % and -0.59 / -1.81 / -1.52 % against the same
  lone bits: the failure stands on the honest bench, and the bench's own clock edges (6 to 8 ps,
  20 to 80 %, against the PWL's 16) bring every start 3 to 4 ps earlier than the PWL clocks did.

## Attempts

1. The first design, with plain delays after ckeb (scratch end chains at 2 and 4 GHz, tt / ss /
   ff; margins projected from the 48ecf07 windows): two inverters and 3.0 fF, four and 1.2 fF, or
   six and 0.4 fF. The delay from ckeb to dib must be the advance at 8 Gb/s plus what ckib's chain
   had (so the 8 Gb/s end stays), and a chain of gates or a fixed capacitor that long spreads
   1.7 : 1 between ss and ff, while the advance is larger at ff: with any of them either ss's 4 Gb/s
   dead zone came out between -0.1 and +1.8 %, or ff's dib rose before ckib at 4 Gb/s (by up to
   3.9 ps: the end saturated at ckib's rise). Missed.
2. A MOS capacitor on dib1 (its capacitance lower at ss and higher at ff, against the drive):
   the chain spreads about 1.3 : 1. With 60 fins and the 2-fin inverters, dib fell 1.5 to 1.9 ps
   before ckib at ff 4 Gb/s (scratch runs), so the window would open on dib's fall. Missed.
3. 60 fins with a 1-fin PMOS in XDI1/XDQ1 (dib falls late): rateblocks at tt / ss / ff, dead
   zone 8.73 / 7.64 / 4.80 % (tt, 8 / 6 / 4 Gb/s), 11.95 / 7.27 / 3.63 % (ss), 6.65 / 5.41 /
   4.05 % (ff): the 2 % met, but ff's dib rose only 0.2 ps after ckib at 4 Gb/s (dqb 0.4 ps before
   ckqb: at the edge of saturation) and ss's 8 Gb/s dead zone over the 10 % aimed at. Missed on the
   arming's condition.
4. 66 fins (committed in 4aa8c75): the smallest dead zone over 4, 6 and 8 Gb/s 4.04 / 2.76 /
   3.63 % at tt / ss / ff (all at 4 Gb/s), the arming's smallest margin at 4 Gb/s 5.26 / 12.53 /
   1.40 ps; at 8 Gb/s 7.70 / 10.86 / 5.57 %. Met the 2 % at every corner; ss's 8 Gb/s dead zone
   0.9 points over the 10 % aimed at, ff's arming margin thin, and band 2's top at ss under
   4.5 GHz with clk_mix's tap loads (below). Missed on the ring.
5. clk_mix with half the coupling (1.875 / 0.625 fF, 300 kohm), no dummies, 56 fins, and
   ring_stage's fixed capacitor at 43 fins (6854bfd on that branch; section "Attempt 5"
   below): dead zone 4.11 / 3.21 / 3.10 % at 4 Gb/s on the window bench, every ring row at tt, ss
   and ff met, clk_mix 54 uA at tt (0.0047 pJ/bit); but on the ring itself ckeb runs ahead of ckib by
   2.2 ps less at 4 GHz and 4.7 to 5.7 ps less at 2 GHz than on the bench's phases, which would
   take about that much off the 4 Gb/s margins (an estimate: the windows were not run on the
   ring's phases). Met on the bench; not yet shown on the slice's phases.

## Figures of attempt 4 (66 fins, four clk_mix of 5 fF; commit 4aa8c75)

`python3 -m skacq.rateblocks --corner C`, one corner at a time, SKACQ_SPICE_JOBS=2, on the working
state after 023569f (attempt 4, committed as 4aa8c75), transistors, schematic:

```
                    tt: 8      6      4 | ss: 8      6      4 | ff: 8      6      4  Gb/s
    cki start, ps     17.5   17.6   17.7 |   22.5   22.6   22.7 |   14.9   15.0   15.1
    cki end, ps      128.3  167.9  244.3 |  128.8  169.8  246.9 |  126.8  165.8  241.6
    ckq start, ps     18.2   18.2   18.3 |   23.2   23.3   23.4 |   15.5   15.6   15.7
    ckq end, ps      129.4  168.5  244.6 |  130.6  170.7  247.4 |  127.7  166.3  241.9
    widest, ps       111.2  150.3  226.6 |  107.4  147.4  224.2 |  112.2  150.8  226.5
    lone bit, ps     120.8  161.2  236.7 |  120.9  157.6  231.1 |  119.2  158.2  235.6
    margin, ps        9.62  10.94  10.09 |  13.58  10.18   6.91 |   6.97   7.39   9.08
    dead zone, %      7.70   6.57   4.04 |  10.86   6.11   2.76 |   5.57   4.43   3.63
    ckeb advance, ps  15.4   18.9   26.1 |   15.1   18.3   24.8 |   16.7   20.6   29.1
    arming, ps       16.16  14.06   5.26 |  20.39  19.22  12.53 |  12.51   9.84   1.40
    law error, ps     0.00   1.89   1.94 |   0.00   3.06   3.97 |   0.00   1.14   0.70
```

(times after the clock's rising vdd/2 crossing; widest: of the four windows; arming: the smallest of
dib after ckib and dqb after ckqb, rising and falling, in the clock run; law error: the largest
difference of the eight starts and ends from end(T) = end(T8) + (T - T8) (1/2 - 0.043).) The lone
bits are the front end's and did not move. The falls of dib stay 12.2 ps or more behind ckib's at
every corner and rate: the rise is the tight side. 1047 / 928 / 840 CPU s of simulation at tt / ss /
ff (549 / 607 / 565 on 48ecf07: the clock path in every window deck of fd_faster).

The ring bench with the clk_mix loads (`signoff sim build/signoff-fd/skacq-clkmix.toml ring
--corner tt -j 1`, a copy of the project's configuration with clk_mix listed as a cell and in the
ring bench's cells; the project's own configuration does not list it yet; `--corner ss` likewise):
at tt band 0 1.094-2.510, band 1 2.034-3.633,
band 2 3.019-4.907 GHz, overlap 33.6 % (the same command on a copy of 023569f without clk_mix:
1.213-2.530, 1.949-3.730, 2.845-5.181 GHz, 44.1 %); at ss 1.393-2.507, 2.091-3.462,
2.811-4.473 GHz, overlap 37.3 % (on 38889bf, the ring stage's header: 2.752-4.841 GHz at ss). Band
2's top falls by 5.3 % at tt and 7.6 % at ss, and the specification's ring_high (at least 4.5 GHz)
is missed at ss: 4.473 GHz, with the wires doubled 4.247 GHz (ring_high_wires2x, 4.644 before);
every other ring row at tt and ss is met (ss 100 C's band 0 bottom 1.659 GHz against 1.75). Each
stage's output tap now couples to its input tap through a clk_mix's a1 (3.75 fF in series with
1.25 fF), on top of the input loads: a slow stage (code 0) is sped up, a fast one slowed. Not
mended here: the ring's top band needs its capacitance trimmed for the taps' new load (ring_stage's
fixed capacitor), or clk_mix a smaller coupling (half the capacitors and input inverters, about
half the load, the same phase); either moves the advance and the windows, which would be run again.

## Attempt 5: half the coupling, no dummies, 56 fins; the ring's fixed capacitor trimmed

What was changed (on 4aa8c75, committed after the runs as 6854bfd on the same branch):

- spice/clk_mix.sp: the coupling capacitors halved, 1.875 / 0.625 fF (2.5 fF a side in place of
  clk_buf's 5), the self-bias resistors doubled to 300 kohm (the input's high-pass time constant
  stays clk_buf's); input inverters and output pair as before. The header now says what is drawn
  and why each size, and gives the figures below.
- spice/rx_slice.sp: the two dummy clk_mix (ckd2, ckd4) removed. Each ring tap carries one
  clk_mix input: p1 and p3 a main one (1.875 fF), p2 and p4 an earlier one (0.625 fF); stages 1
  and 3 stay alike and so do 2 and 4 (clk_buf already sits on p1 and p3 alone), so cki and ckq
  stay a quarter period apart (iq 87.6 to 89.3 degrees in the ring bench's runs). In all, a
  quarter of attempt 4's coupling on the ring.
- spice/fd_faster.sp: NCEI, NCEQ at 56 fins (66 before), header table and sizes.
- spice/ring_stage.sp: NC1, NC2 (the fixed MOS capacitor) at 43 fins (48 before): the one further
  change, made after the ring bench at ss missed ring_high_wires2x with NC 48 (below).
- The clock-path decks: skacq.ring.MIX_LINES (the two instances; clock_path_deck, supply.py,
  kick.py and frontend.clock_lines all take them, so fdmeas.fdf_clock_lines, the ring bench and
  rx_slice instantiate the same clk_mix set), docstrings of fdmeas, fdseeds, frontend, ring,
  supply; skacq.link.LinkParams.fdf_end_phase 0.036 (tt's new slope, 0.043 before);
  skacq.rateblocks' cost line; tests (test_blockcurrent: 21 instances; test_fdmeas: two clk_mix
  and no dummies in the window and rates decks; test_fdseeds: the 56-fin capacitors); README and
  the datasheet's cell rows (clk_mix, fd_faster, ring_stage, rx_slice: 1538 devices, 45 resistors,
  22 capacitors). 356 + 369 unit tests of the touched modules pass (pytest, no simulation).

The windows (`SKACQ_SPICE_JOBS=2 python3 -m skacq.rateblocks --corner C`, tt, ss, ff one at a time,
on this working state; 796 / 732 / 776 CPU s; transistors, schematic; the same bench as attempt 4:
bench ring phases as sines exactly 45 degrees apart into four clk_buf and the two clk_mix):

```
                    tt: 8      6      4 | ss: 8      6      4 | ff: 8      6      4  Gb/s
    cki start, ps     17.5   17.6   17.7 |   22.5   22.6   22.7 |   14.9   15.0   15.1
    cki end, ps      127.4  166.9  244.1 |  128.0  168.3  245.8 |  126.6  165.8  243.0
    ckq start, ps     18.2   18.2   18.3 |   23.3   23.3   23.4 |   15.5   15.6   15.7
    ckq end, ps      128.4  167.4  244.3 |  129.6  169.1  246.3 |  127.3  166.3  243.2
    widest, ps       110.3  149.2  226.4 |  106.3  145.7  223.1 |  111.8  150.8  227.8
    lone bit, ps     120.8  161.2  236.7 |  120.9  157.6  231.1 |  119.2  158.2  235.6
    margin, ps       10.53  11.98  10.28 |  14.67  11.83   8.03 |   7.36   7.39   7.76
    dead zone, %      8.42   7.19   4.11 |  11.73   7.10   3.21 |   5.89   4.44   3.10
    ckeb advance, ps  14.1   17.1   23.1 |   13.9   16.7   22.4 |   14.9   18.0   24.5
    arming, ps       15.29  13.07   6.76 |  19.52  17.87  11.90 |  12.25   9.78   3.38
    law error, ps     0.00   1.75   2.58 |   0.00   2.58   3.83 |   0.00   1.43   2.25
```

(as in attempt 4's table; the law error with phi = 0.043, the model's share when the runs were
made.) The advance's slope between 4 and 2 GHz fell to 0.0361 of the period at tt (0.0341 at ss,
0.0384 at ff; 0.043 / 0.039 / 0.049 in attempt 4): the smaller coupled sum at a1 moves less of the
phase. skacq.link.LinkParams.fdf_end_phase is now 0.036, which rateblocks' window_law takes as its
default. With 0.036 the law's ends move later by 0.58 ps at 6 Gb/s and 1.75 ps at 4 Gb/s, so the
errors of the printed later ends (cki, ckq) become 0.82, 0.28 and 0.72, -0.11 ps at tt, 1.60,
0.85 and 1.79, 0.70 at ss, 0.50, 0.28 and 0.35, -0.17 at ff (6 and 4 Gb/s): worked from the
printed figures; rateblocks was not run again with 0.036, so the largest over all eight window
figures is not known. The lone bits are the front end's and did not move.

- Met on this bench: the smallest dead zone over 4, 6 and 8 Gb/s 4.11 / 3.21 / 3.10 % at tt / ss /
  ff (all at 4 Gb/s) against at least 2 %; ff's arming margin at 4 Gb/s 3.38 ps (1.40 in attempt
  4), every arming margin 3.4 ps or more.
- Missed: ss's 8 Gb/s dead zone 11.73 %, 1.7 points over the 10 % aimed at (10.86 % in attempt
  4): the window is 1 ps narrower at ss 8 Gb/s. Its effect on the model's lock at ss is not run.

The ring bench with clk_mix's loads (`signoff sim build/signoff-fd/skacq-clkmix.toml ring --corner
C -j 1`, a copy of signoff/skacq.toml made again under build/signoff-fd/ with a [[cell]] for
clk_mix and clk_mix among the ring bench's cells; the NC 43 runs on an identical copy,
skacq-clkmix-nc43.toml, so that each kept its own run folder; each corner with its rows' points;
about 540 CPU s a corner):

| ring_stage NC | corner | band 0 | band 1 | band 2 | overlap | rows |
|---|---|---|---|---|---|---|
| 48 (as drawn) | tt | 1.178-2.505 | 1.927-3.671 | 2.825-5.056 | 43.5 % | all met (wires doubled: band 2's top 4.876) |
| 48 | ss | 1.337-2.530 | 1.991-3.557 | 2.724-4.694 | 45.2 % | ring_high met (4.694); ring_high_wires2x missed, 4.483 GHz; every other row met (ss 100 C band 0 bottom 1.562) |
| 43 | tt | 1.208-2.553 | 1.995-3.773 | 2.951-5.248 | 41.5 % | all met (wires doubled 5.054) |
| 43 | ss | 1.367-2.576 | 2.049-3.647 | 2.828-4.850 | 43.6 % | all met: ring_high 4.850, ring_high_wires2x 4.626, ss 100 C band 0 bottom 1.595, passives at 0.85 down to 1.183 |
| 43 | ff | fmin 1.146 | | fmax 5.737, bottom 3.304 | 32.8 % | all met (passives 1.15: 5.421, 33.6 %; wires doubled 5.577) |

(GHz; "all met" is every ring row that the bench prints; idac_carry_kick is not yet built and
stays not measured, as on signoff/pending. The ff run's band-by-band lines were overwritten by the
next run: its band 2 bottom is from the scratch run below, the same deck.) With NC 48 band 2's top
at ss came back from attempt 4's 4.473 to 4.694 GHz (4.841 without clk_mix on 38889bf), but with
the wires doubled it stayed under 4.5 (4.483; 4.644 without clk_mix). The one further change,
NC 48 -> 43 (about 0.65 % of band 2's period a fin at ss, ring_stage's header), brought ss's top to
4.850 and 4.626 GHz with the wires doubled, at a cost at the fast end: band 2's bottom at ff 3.304
GHz (3.163 on 38889bf; the band plan wants it at or under 3.45), ss 100 C's band 0 bottom 1.595 GHz
(1.566 on 38889bf, against 1.75), the smallest overlap 32.8 % at ff (37.7 %).

clk_mix's current and the advance on the ring itself: scratch runs of the ring bench's clock-path deck
(`PYTHONPATH=. python3 build/signoff-fd/mixrun.py DIR CORNER BAND,CODE ...`: skacq.ring.run_clock
with the two clk_mix moved to a supply of their own, vddm, measured as ibuf is, and ckeb, ckqeb and
the eight taps written out; NC 43; tt unless said):

| point | f, GHz | clk_mix, uA (two) | pJ/bit at 8 Gb/s | p4p before p1n, ps (degrees) | ckeb advance, ps (bench phases) |
|---|---|---|---|---|---|
| band 2 code 100 | 3.993 | 54.2 | 0.0047 | 27.95 (40.2) | 11.9 (14.1) |
| band 2 code 255 | 5.248 | 56.7 | 0.0050 | | 10.1 |
| band 2 code 0 | 2.951 | 54.0 | 0.0047 | | 14.1 (17.1 at 3 GHz) |
| band 0 code 170 | 2.194 | 40.2 | | 51.8 (40.9) | 16.8 |
| band 1 code 0 | 1.995 | 47.9 | | 51.5 (37.0) | 17.8 (23.1 at 2 GHz) |
| ss band 1 code 0 | 2.049 | 26.5 | | 50.9 (37.6) | 17.7 (22.4) |
| ff band 1 code 0 | 2.008 | 103.6 | | 55.5 (40.1) | 18.8 (24.5) |
| ff band 2 code 0 | 3.304 | 110.9 | | 31.5 (37.4) | 13.7 |

(pJ/bit = 0.7 V x I / 8e9; p2n before p3n the same as p4p before p1n to 0.01 ps, and ckqeb's advance
0.4 to 0.6 ps under ckeb's.) clk_mix draws 54 uA at tt near 4 GHz, 0.0047 pJ/bit at 8 Gb/s,
half of attempt 4's four instances (98 to 124 uA): on a slice at 0.2437 pJ/bit at tt without
clk_mix that makes 0.2484 against the energy_stretch row's at most 0.25 (the lane's energy with
clk_mix was not run: skacq.blockcurrent, the lane bench). At ff it is about twice tt's.

What the table shows: the ring's taps are not 45 degrees apart (37 to 41 degrees from p4p to p1n:
stage 1, which carries clk_buf's inputs and clk_mix's main input and its output-to-input
coupling, runs faster than an eighth of the period), so ckeb's advance over ckib on the ring is
2.2 ps under the bench's at 4 GHz and 4.7 to 5.7 ps under it near 2 GHz (tt, ss, ff), a slope of
about 0.024 of the period at tt in place of 0.036. fd_faster's window decks take bench phases
exactly 45 degrees apart (skacq.fdmeas.fdf_clock_lines), so in the slice each window end comes
about that much later: the 4 Gb/s margins of 10.28 / 8.03 / 7.76 ps would fall to about 5 / 3.4 /
2.1 ps, dead zones of about 2.0 / 1.4 / 0.8 %, under the 2 % at ss and ff, and the arming margins
would grow by as much. This is an estimate from the advances alone (the end chain's delay from
ckeb's rise taken as on the bench), not a run of the windows on the ring's phases. The same holds
for attempt 4, whose bench was the same; not run on its cell.

So attempt 5 meets the dead-zone row on the window bench, the ring rows at tt, ss and ff, the
arming condition and the energy budget at tt, and does not yet show the dead zone on the phases
that the slice's ring makes. Not run: ss 100 C and ff 0 C (rateblocks and ring), the wire loads
doubled on the windows, the seeds (make fd-seeds, the mismatch bench's ring seeds and
ring_high_seeds), the flag rates (make fd-rates), the model, lane and logic benches, and
rateblocks with phi = 0.036.

## What is left

- The windows on the ring's own phases. fd_faster's window decks drive clk_buf and clk_mix from
  bench sines exactly 45 degrees apart, while the ring's p4p runs ahead of p1n by 37 to 41 degrees (attempt
  5's scratch runs), so ckeb's advance in the slice is 2.2 ps (4 GHz) to about 5 ps (2 GHz) shorter
  than on the bench and the 4 Gb/s dead zone would be about 2.0 / 1.4 / 0.8 % at tt / ss / ff, not
  4.11 / 3.21 / 3.10 % (estimated from the advances, not run). The window bench must take the phases
  that the ring makes (the ring's tap delays at each period, or the clock-path deck's taps), and
  the end chain be sized again on it; a larger interpolation weight (alpha over 0.25) could buy
  the advance back (not tried). Until then the dead-zone row stands on the bench's
  ideal phases alone.
- ss's 8 Gb/s dead zone, 11.73 % on the bench (10 % aimed at): its effect on the model's lock at ss
  (the lock_time row at ss) is not run; the law's phi is now 0.036 (tt's slope; ss 0.034, ff
  0.038 on the bench phases; about 0.024 on the ring's own at tt).
- The end chain's delay still grows with the period (the law's error up to 1.8 ps at 4 Gb/s at ss
  with 0.036 on the printed ends): a chain that settles within the half period (the arming gated
  with ckib OR ckeb, and a 2-fin PMOS) would give it back. ff's arming margin at 4 Gb/s is 3.38 ps
  on the bench (about 3 sigma of the 1 ps seed spread), larger on the ring's phases.
- The ring with NC 43: the mismatch bench's ring seeds (ring_high_seeds at ss: 4.5168 GHz at worst
  on 38889bf, 0.4 % over, with 4.841 nominal against 4.850 now; ring_low_third_band_seeds_hot) and
  ff 0 C are not run; band 2's bottom at ff rose to 3.304 GHz (band plan: at or under 3.45) and
  the smallest overlap fell to 32.8 %. ring_stage's table is still 38889bf's (NC 48, no clk_mix).
- Not run on attempt 5: ss 100 C and ff 0 C, the wire loads doubled on the windows, make fd-seeds,
  make fd-rates, the model, lane, lane4g and logic benches (the lane's energy with clk_mix), and
  rateblocks with phi = 0.036.
- signoff's configuration (signoff/skacq.toml) does not list clk_mix: the lane, lane4g, model,
  logic, ring and mismatch benches need it among their cells, and a [[cell]] entry for it; until
  then those benches' netlists lack the cell that rx_slice, the clock-path deck and fd_faster's
  window decks instantiate. The copy under build/signoff-fd/ (skacq-clkmix.toml) adds it to the
  ring bench alone.
