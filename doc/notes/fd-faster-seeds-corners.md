# fd_faster: over seeds at every corner and pairing the window came within 3 sigma of its jitter of the lone bits

Taken back. The resized cell below (ffaf814: an RC on the window's end, slvt latches and arming) was
merged and then taken back: in `.ci/run` on a clean clone of 7fcc64c (that cell, with the DAC at a
third of its current) the logic bench's cycle_between_bands case, a synthetic band pair that
overlaps by 3 % with the data 5.5 % above band 2's bottom, inside the dead zone, locked after 7.51 us
against the 4 us of the lock row (logic_failures 1; 0 of 16 on 5ba2b67 with the earlier cell): the
resized cell's dead zone at tt (7.89 % nominal against 6.77 %) kept the frequency loop going round
the two bands longer. fd_faster is the cell of 7fbd7aa again (CEI/CEQ 0.85 fF), whose worst seed
keeps 5.04 / 5.73 / 2.44 / 6.32 / 1.97 ps at tt / ss / ff / ss 100 C / ff 0 C (make fd-seeds on
bd8fd87, the target's five points, since taken back with the cell); the attempts below stand as
the record of what was tried. The next attempt must hold the dead zone at tt where it is, or the
logic must hand over inside a wider one.


What was run: `make fd-seeds FD_SEEDS_JOBS=2` (skacq.fdseeds at tt, ss, ff, ss 100 C and ff 0 C:
fd_faster flattened, 10 fixed seeds of threshold offset by the sampler bench's law, each copy's
four windows by bisection to 0.2 ps, the narrowest lone bit as fd_faster takes it from the front
end's pulse run) on bd8fd87 (the cell with CEI, CEQ 0.85 fF: 'before') and on the final cell (the
table at the end). Between them, design runs of the nominal copy's windows (and a few seeds) at
ff, ff 0 C and ss with skacq.fdmeas.fd_faster_windows on candidate copies of the cell (bisection
to 0.4 ps; the lone bits from the 'before' run, which the cell does not move: the pulse run loads
din_buf with 2 fF of its own).

## The failure

The aim is a window at least 3 sigma of its rms jitter (3 x 1.8 ps = 5.4 ps) narrower than the
narrowest lone bit for the worst of the 10 seeds at every point, with the nominal dead zone under
the 10 % that the band plan takes at tt, ss and ff. Before (bd8fd87, 2,991 CPU s, 31 minutes):

| | tt | ss | ff | ss 100 C | ff 0 C |
|---|---|---|---|---|---|
| lone bit, ps | 120.88 | 120.73 | 119.16 | 120.22 | 119.58 |
| nominal widest window, ps | 112.42 | 109.85 | 114.03 | 108.59 | 114.93 |
| nominal margin, ps / dead zone, % | 8.46 / 6.77 | 10.87 / 8.70 | 5.12 / 4.10 | 11.64 / 9.31 | 4.65 / 3.72 |
| worst seed (k): widest, ps | 115.84 (5) | 115.00 (5) | 116.71 (4) | 113.90 (5) | 117.61 (4) |
| worst seed's margin, ps | 5.04 | 5.73 | 2.44 | 6.32 | 1.97 |
| seeds' sigma of the widest window, ps | 1.38 | 1.91 | 1.03 | 2.13 | 1.02 |

Three points of five missed 5.4 ps: tt, ff and ff 0 C.

## Why

- The corners: the window is a half period less the start delay plus the end delay. The start
  (the arming's release and a latch) is about 1.45 times longer at ss than at ff (25.9 against
  17.8 ps); the end after ckib's rise is the shorter delay and moved less (3.9 ps), so the window
  is 4.2 ps narrower at ss than at ff, and 6.3 ps narrower at ss 100 C than at ff 0 C. A nominal
  dead zone under 10 % at ss (at most 12.5 ps of margin) and 5.4 ps plus the worst seed's excess
  (2.7 ps) at ff and ff 0 C allow a spread of at most 12.5 - 5.4 - 2.7 - 1.6 (the lone bits' own
  difference, ss against ff) = 2.8 ps between ff and ss.
- The seeds: the worst seed's window lay 2.7 ps (ff, ff 0 C), 3.4 (tt) and 5.2 to 5.3 ps (ss, ss
  100 C) above the nominal one, and each time by its end (seed 5's ckq end 4.5 ps later at ss):
  the race of the 2-fin rf/rr latch and the up latch after the second edge against the arming's
  fall, a chain of 2-fin lvt gates whose currents at ss's low overdrive move most with a threshold
  offset.

## Attempts

1. RC in the end, lvt latches upsized (candidate c2a: the arming's pull-down 2 to 6 fins, the delay
   inverters 2 to 4, 6 k and 0.6 fF between them, every device of the rr, rf and up latches but
   the din-side input 4 fins): the window ended 118.2 ps after cki's rise at ff, 97.2 ps wide.
   The 2-fin din-side input now pulls a 4-fin latch's node: rf set 23 ps after the data edge and
   up 25 ps after that (a transient of the window deck with the inner nodes saved). Dropped.
2. RC in the end with the original latches (c1a: 6 fins, 4 fins, 6 k, 0.3 fF): 100.9 ps wide at
   ff (end 120.2 ps): the chain with 0.3 fF behind the resistor, in place of 0.85 fF on the first
   inverter's output, ends the window about 12 ps earlier than the old one. Not pursued: attempt 3 changes the latches first.
3. RC in the end, the latches (lat1, lat2) and the arming AOI21 slvt, the arming's pull-down 6
   fins, lvt delay inverters of 4 fins: 6 k / 0.7 fF read 108.9 ps at ff and 104.7 at ss (end
   only 1.0 ps later at ss than at ff); 10 k / 0.9 fF 114.0 and 114.1 ps (the RC's 5.1 ps more at
   ff came as 9.4 ps at ss: 1.84, res_scale times cap_scale); 8 k / 0.8 fF (kept) 111.2 ps at ff,
   113.6 ps at ff 0 C, 109.0 ps at ss. slvt also made the start less corner-bound (16.9 ps at ff,
   22.0 at ss, against 17.8 and 25.9) and the seeds' excess smaller (at ff 0 C seeds 4, 5, 0:
   115.53, 115.63, 114.70 ps, at most 2.0 ps over nominal; at ss seeds 5, 4, 0, 2 at most 3.9 ps
   over it, against 2.7 and 5.2 ps before), but it widens the window when cold (ff 0 C 2.4 ps
   wider than ff, against 0.9 ps before: the slvt start is 1.3 ps earlier cold and the end 1.1 ps
   later).
4. The delay inverters slvt too (c3e, 8 k / 0.8 fF): 111.5 ps at ff 0 C but 104.7 ps at ss (the ss
   window 4.3 ps narrower for 2.1 ps at ff 0 C). Dropped.
5. A MOS capacitor (6 fins of nmos_lvt) on each of a0 and a1, to start the window later by a delay
   that grows less than a gate's at ss (ASAP7's gate capacitance is lower at ss): the start moved
   by only 0.3 ps at ff 0 C and ss (113.4 and 109.1 ps), since the arming's release, not a0's set,
   sets it. Dropped.

## The cell kept, and what is left

Kept: attempt 3 at 8 k / 0.8 fF (ffaf814). `make fd-seeds FD_SEEDS_JOBS=2` on ffaf814 (3,091 CPU s:
623 / 602 / 606 / 580 / 680 at tt / ss / ff / ss 100 C / ff 0 C, 31 minutes), and the ss column with
the wires doubled from `python3 -m skacq.fdseeds --corner ss --at cwire=3e-16 --seeds 2` on the
same commit (256 CPU s; the control and two seeds only):

| figure | tt | ss | ff | ss 100 C | ff 0 C | ss, wires 2x |
|---|---|---|---|---|---|---|
| nominal window after cki rises | 18.6-129.6 | 22.1-131.1 | 16.8-128.2 | 23.6-129.0 | 15.6-129.2 | 24.9-127.4 |
| nominal window after ckq rises | 18.8-129.4 | 22.2-131.1 | 16.9-127.8 | 23.8-128.6 | 15.7-128.9 | 25.0-127.6 |
| nominal widest window | 111.01 | 109.05 | 111.40 | 105.32 | 113.60 | 102.52 |
| narrowest lone bit as fd_faster takes it | 120.88 | 120.73 | 119.16 | 120.22 | 119.58 | 120.69 |
| nominal margin at lock | 9.87 | 11.68 | 7.76 | 14.91 | 5.97 | 18.17 |
| nominal dead zone, % | 7.89 | 9.34 | 6.21 | 11.92 | 4.78 | 14.53 |
| worst seed's widest window (seed) | 113.89 (4) | 112.90 (4) | 113.50 (4) | 108.78 (4) | 115.63 (5) | 105.50 (0) |
| worst seed's margin at lock | 6.99 | 7.83 | 5.66 | 11.45 | 3.95 | 15.19 |
| worst seed's dead zone, % | 5.59 | 6.26 | 4.53 | 9.16 | 3.16 | 12.15 |
| largest dead zone over the seeds, % | 8.45 | 9.75 | 6.65 | 12.72 | 5.17 | 14.63 |
| seeds' mean / sigma of the widest window | 111.91 / 1.21 | 110.42 / 1.47 | 111.97 / 0.94 | 106.43 / 1.44 | 114.26 / 0.88 | 103.95 / 2.19 |
| seeds | 10 | 10 | 10 | 10 | 10 | 2 |

- Met: the worst seed keeps at least 5.4 ps at tt (6.99), ss (7.83), ff (5.66) and ss 100 C
  (11.45), against 5.04 / 5.73 / 2.44 / 6.32 before; the nominal dead zone is under 10 % at tt,
  ss and ff (7.89 / 9.34 / 6.21 %).
- Missed: at ff 0 C the worst seed (5) keeps 3.95 ps (2.2 sigma of the jitter; 1.97 before). The
  nominal dead zone at ss 100 C is 11.92 % (9.31 before), over the band plan's 10 % (which the
  band plan states at tt, ss and ff), and the largest over the seeds there is 12.72 %; the band
  overlap that a dead zone must stay under to rule out a cycle between two bands is 14.7 % at
  least (the ring's tables). With the wires doubled the ss dead zone is 14.53 % (12.15 % for seed
  0 of two).
- Why it is left: the slvt gates that took the process spread and the mismatch down move with
  temperature more than lvt did: ff 0 C is 2.2 ps wider than ff (0.9 before) and ss 100 C 3.7 ps
  narrower than ss (1.3 before). The resistor and capacitor of the end do not move with
  temperature, so the RC that balances ff against ss can't balance ff 0 C against ss 100 C: 1.5 ps
  less at ff 0 C would cost ss about 2.7 ps (dead zone 11.5 %). What might: a start and end of the
  same flavour whose temperature terms cancel (the start is earlier cold by 1.3 ps, the end later
  by 1.1 ps: the end's latch race is the slvt term to move), or a latch race made shorter against
  the arming's fall; neither was run.
- The model bench at ss 100 C on this cell (`signoff sim signoff/skacq.toml model --corner ss --at
  temp=100 -j 1` on ffaf814, SKACQ_SPICE_JOBS=2, 671 CPU s): lock_time 3.959 us (the limit 4 us),
  30 starts, unlocked_starts 0, false_locks 0, jtol 1.200 UIpp; blk_fdf_start / end 23.92 /
  128.87 ps, blk_fdfq 23.89 / 128.87 ps, blk_fdf_width_max 104.98 ps, blk_fdf_lone_bit_min 120.22
  ps, blk_dead_zone_edge_pct 12.20, blk_up_width 103.70 ps. The cell was not tuned on it; a lock
  within 0.04 us of its limit is met by the starts' draw as much as by the design (the lock time's
  sensitivity to the ring table, an open item).
- The model bench at ss (its temp=0 point, ss's own; `signoff sim signoff/skacq.toml model --corner
  ss -j 1` on a05b776, stopped before its ss and ss 100 C points, which repeat or were run above)
  and at ff 0 C (`--corner ff --at temp=0`, same commit; the cell is ffaf814's): lock_time 2.615 /
  2.451 us, 30 starts, none unlocked, no false lock, jtol 1.200 / 1.500 UIpp, blk_fdf_width_max
  109.41 / 113.47 ps, blk_dead_zone_edge_pct 9.06 / 4.89 (649 / 706 CPU s). On 5e5a18b at tt
  (`--corner tt`, its tt point, stopped before tt at temp=0) and ff (`--corner ff --at
  temp=100`): 3.195 / 3.139 us, none unlocked, no false lock, 1.500 / 1.500 UIpp, 111.37 / 111.23
  ps, 7.61 / 6.34 % (656 / 666 CPU s).
