# fd_faster: the window's end follows the clock period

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
- Fix: the end is taken from a clock that leads ckib by a share of the period. clk_mix
  (spice/clk_mix.sp) is clk_buf with each 5 fF coupling capacitor split 0.75 / 0.25 between a ring
  tap and the tap 45 degrees earlier: the capacitive sum of the near-sinusoidal taps is a phase
  interpolation (10.8 degrees for pure sines). ckeb = clk_mix(p1n, p4p, p1p, p4n) and ckqeb =
  clk_mix(p3n, p2n, p3p, p2p) feed fd_faster's end chains (XDI1, XDQ1) in place of ckib and ckqb;
  the AOI21 arming rni = NOT(ckib AND dib OR rst) is kept, so the window opens on ckib's fall as
  before and ends on ckeb's delayed rise: T/2 - phi T - a fixed deficit. Two more clk_mix (dummies
  on stages 2 and 4, outputs open) give every ring tap one 3.75 fF and one 1.25 fF input, so the
  four stages stay alike and the phases 45 degrees apart. The end chain is XDI1 (1-fin PMOS, 2-fin
  NMOS), a MOS capacitor of 66 fins of nmos_lvt on dib1 (in place of CEI, 0.85 fF) and XDI2.
- The lead measured (ckeb's rising vdd/2 crossing before ckib's, fd_faster's window decks):
  15.40 / 18.88 / 26.09 ps at 8 / 6 / 4 Gb/s at tt, 15.07 / 18.27 / 24.84 at ss, 16.70 / 20.64 /
  29.07 at ff.
  Its slope between 4 and 2 GHz is 0.043 of the period at tt (0.039 at ss, 0.049 at ff), which is
  the law's phi in the model (skacq.link.LinkParams.fdf_end_phase) and in skacq.rateblocks:
  end(T) = end(T8) + (T - T8) (1/2 - phi). The rest of the lead is fixed: clk_mix's output pair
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
   six and 0.4 fF. The delay from ckeb to dib must be the lead at 8 Gb/s plus what ckib's chain
   had (so the 8 Gb/s end stays), and a chain of gates or a fixed capacitor that long spreads
   1.7 : 1 between ss and ff, while the lead is larger at ff: with any of them either ss's 4 Gb/s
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
4. 66 fins (kept): the smallest dead zone over 4, 6 and 8 Gb/s 4.04 / 2.76 / 3.63 % at tt / ss /
   ff (all at 4 Gb/s), the arming's smallest margin at 4 Gb/s 5.26 / 12.53 / 1.40 ps; at 8 Gb/s
   7.70 / 10.86 / 5.57 %. Met the 2 % at every corner; ss's 8 Gb/s dead zone 0.9 points over the
   10 % aimed at, and ff's arming margin thin (below).

## Figures of the kept cell

`python3 -m skacq.rateblocks --corner C`, one corner at a time, SKACQ_SPICE_JOBS=2, on the working
state after 023569f (this change, not committed), transistors, schematic:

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
    ckeb lead, ps     15.4   18.9   26.1 |   15.1   18.3   24.8 |   16.7   20.6   29.1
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
half the load, the same phase); either moves the lead and the windows, which would be run again.

## What is left

- ff's arming at 4 Gb/s: dqb rises 1.40 ps after ckqb (dib 2.01 ps after ckib), about 1.4 sigma of
  the seeds' 1 ps spread: a seed or a rate a little under 4 Gb/s holds the end at ckqb's rise, so
  the window there stops shrinking with the period (it follows T/2 again). A MOS capacitor of more
  fins buys that back at ss's 4 Gb/s margin (about 1.1 ps there for each ps at ff). What would end
  the condition: gate the arming's AND with ckib OR ckeb in place of ckib (rni = NOT((ckib OR
  ckeb) AND dib OR rst)), which rises with ckeb, before dib at every rate, and falls with ckib: the
  end is then dib's rise whatever its distance to ckib, and only dib's fall (12 ps or more behind
  ckib's) is left to hold. Not drawn or run.
- The end chain's delay grows with the period: the 1-fin PMOS does not fully charge the MOS
  capacitor within a half period at 8 Gb/s, so the ends come later than the law at 4 and 6 Gb/s by
  up to 1.9 / 4.0 / 1.1 ps at tt / ss / ff, which costs ss's 4 Gb/s margin most. A chain that settles
  within the half period (the arming gated as above, and a 2-fin PMOS) would give it back.
- ss's 8 Gb/s dead zone, 10.86 % (7.74 % with the cell before on this bench): its effect on the
  model's lock at ss (the lock_time row at ss) is not run. The model takes phi = 0.043 (tt's slope;
  ss's 0.039, ff's 0.049): the law's error above is the model's at ss and ff.
- The ring: band 2's top at ss is 4.473 GHz with the clk_mix loads, under the specification's
  4.5 GHz (ring_high missed at ss, and ring_high_wires2x; above). This must be mended before the
  change lands: the ring's capacitance or clk_mix's coupling, and the windows run again.
- Not run: ss 100 C and ff 0 C, the wire loads doubled, the seeds of threshold mismatch (make
  fd-seeds), the flag rates with the channel's data (make fd-rates), the model and lane benches, the
  ring bench at ff and the mismatch bench's ring seeds with the added tap loads.
- signoff's configuration (signoff/skacq.toml) does not list clk_mix: the lane, lane4g, model,
  logic, ring and mismatch benches need it among their cells, and a [[cell]] entry for it; until
  then those benches' netlists lack the cell that rx_slice, the clock-path deck and fd_faster's
  window decks instantiate.
