# clock: band 0 did not reach 1.75 GHz at ss and 100 C; capacitors A and B larger, of nmos_slvt

## What failed

ring_low_third_band_hot (ring.fmin_ghz at most 1.75 GHz at ss with temp 100 C) missed on commit
3dd6bbe's ring: `make corners-cross` read band 0 at 1.9154-3.0882 GHz at ss 100 C, so fmin was
1.9154 GHz. ring_stage.sp's opening line said the ring went down to 1.75 GHz, which held at tt, ss
and ff only.

## Why

Band 0's bottom is where the ring carries most MOS capacitance (NC, A and B on: 207 fins a side on
3dd6bbe), and a MOS fin carries the least capacitance at ss: 0.053 fF at 0.5 V against 0.062 at tt
and 0.072 at ff for nmos_lvt (bench mos_cap, `python3 -m skacq.bench benches/blocks/mos_cap.sp
--corner C` on commit 68b4ed8). Hot, the ring itself runs faster (its swing falls), for every band
alike. So ss 100 C, the slow devices hot, is where band 0 comes down least: its bottom against
band 2's was 0.577 at ss 100 C, 0.566 at ss, 0.514 at tt, 0.454 at ff and 0.432 at ff 0 C (the
3dd6bbe runs). The earlier band plan (doc/notes/clock-three-bands.md) set band 0's bottom by ss at
0 C.

## The fix

Band 0 (and band 1 with it, for their overlap) brought down with band 2 kept, and band 0's bottom
at ss 100 C aimed at about 1.68 GHz to leave room for the seeded rows:

- NC 58 -> 48 fins of nmos_lvt; A 49 -> 70 and B 100 -> 115 fins, both now nmos_slvt; their
  switches at half their fins as before (NSA 24 -> 35, NSB 50 -> 58). Commit 243f74c.
- Why nmos_slvt for A and B: off, a fin loads the output by its gate's fringe to its own channel
  alone, 0.0211 / 0.0226 / 0.0240 fF at ss / tt / ff, the same for nmos_lvt and nmos_slvt (bench
  mos_cap); on, nmos_slvt holds 3 to 5 % more over the swing at ss (its lower threshold inverts the
  channel further at the swing's low levels). The flavour alone took band 0's bottom at ss 100 C
  down 2.5 % with band 2 the same to 0.01 % (attempts 7 and 8 below), so fewer fins need adding.
- Why NC had to lose fins, and why band 2 still moves a little: each fin of A or B off adds 0.21 %
  to band 2's period at both its ends, each fin of NC 0.65 % at its top (ss, wires doubled) and
  0.95 % at its bottom (ff); NC loses about a quarter of the fins that A and B gain. No one cut
  holds both ends, because the fringe moves less with the process than the channel (ratio ff to ss
  1.14 against 1.36 at 0.5 V): the added fins slow band 2 at ss more than the cut speeds it, and
  the cut speeds it at ff more than the added fins slow it. The split grows with the fins added.
- Kept: the cut (48, attempt 10) that leaves band 2's highest bottom where it was (3.318 GHz at ff,
  against 3.319 at ss 100 C before) and its top with doubled wires at ss 2.8 % over 4.5 GHz
  (4.687 -> 4.627 GHz).

Sensitivities (the four runs of attempts 1 to 3 against 3dd6bbe; period change a fin, %): at band
0 code 0, ss 100 C, 0.44 for a fin of NC, A or B alike (on); at band 1 code 0, ff with the passives
at 1.15, 0.68 for a fin of NC or A (on) and 0.15 for one of B (off); at band 2, 0.21 for a fin of A
or B (off), 0.65 (code 255, ss, wires doubled) and 0.95 (code 0, ff) for one of NC.

## Attempts

Each a clock-path run of the ring bench's deck (skacq.ring.run_clock: bias_gen, idac, ring,
four clk_buf with the slice's clock loads) at one band and code, on a copy of ring_stage.sp with the
sizes changed, every other cell as on 34104e8, under the header that signoff writes for the point
(checked: at ss 100 C the kept sizes read 1.6741 and 3.2870 GHz at band 0 and band 2 code 0, the
same as the signoff run on 243f74c). Fins NC / A / B, nmos_lvt unless said; frequencies in GHz;
ff 1.15 is ff with res_scale and cap_scale 1.15, ss 2x ss with cwire 0.3 fF. The band 0 / band 1
overlap at ff 1.15 needs band 0's bottom there, which these runs did not make; the bench's own
figures for the kept sizes are in the result below.

| # | NC / A / B | b0 c0, ss 100 C | b0 c255, ff 1.15 | b1 c0, ff 1.15 | b2 c255, ss 2x | b2 c0, ff | b2 c0, ss 100 C |
|---|---|---|---|---|---|---|---|
| 0 | 58 / 49 / 100 (3dd6bbe) | 1.9154 | 2.7946 | 2.4341 | 4.6870 | 3.2589 | 3.3189 |
| 1 | 58 / 49 / 120 | 1.7598 | 2.5749 | 2.3645 | 4.4985 | 3.1281 | |
| 2 | 58 / 69 / 100 | 1.7601 | 2.5755 | 2.1436 | 4.5040 | 3.1252 | |
| 3 | 48 / 49 / 100 | 2.0042 | 2.9217 | 2.6119 | 5.0147 | 3.6000 | |
| 4 | 46 / 72 / 123 | 1.6620 | 2.4372 | 2.1925 | 4.5863 (-2.1 %) | 3.3087 (+1.5 %) | 3.2588 |
| 5 | 42 / 72 / 123 | 1.6889 | 2.4750 | 2.2488 | 4.7063 (+0.4 %) | 3.4416 (+5.6 %) | 3.3531 |
| 6 | 44 / 78 / 117 | 1.6754 | 2.4561 | 2.1573 | 4.6481 (-0.8 %) | 3.3766 (+3.6 %) | 3.3077 |
| 7 | 44 / 78 / 117, A and B nmos_slvt | 1.6331 | 2.3871 | 2.1284 | 4.6481 | 3.3764 | 3.3076 |
| 8 | 49 / 70 / 115, A and B nmos_slvt | 1.6674 | 2.4353 | 2.1762 | 4.5975 (-1.9 %) | 3.2857 (+0.8 %) | 3.2638 |
| 9 | 48 / 70 / 115, A and B nmos_slvt (kept) | 1.6741 | 2.4446 | 2.1899 | 4.6271 (-1.3 %) | 3.3178 (+1.8 %) | 3.2870 |

Attempts 1 to 3 also ran band 0 code 255 and band 1 code 0 at ff and band 1 code 255 at ss 100 C:
a fin on 0.45 % of period at band 0 code 255, ff; at band 1 code 0, ff, 0.78 to 0.80 % a fin on and
0.17 % a fin off; at band 1 code 255, ss 100 C, 0.53 to 0.55 % and 0.18 %. With nmos_lvt alone (attempts 4 to 6)
band 0 needed 46 fins more and band 2 split by 3.7 to 5.2 % between its top at ss 2x and its bottom
at ff; with A and B of nmos_slvt, 36 fins more and 2.7 to 3.1 %. The runs cost 16 to 55 CPU s each,
two side by side, the machine shared.

## Result

The ring bench on commit 243f74c, its six runs two side by side (skacq.ring.BENCH_WORKERS, from 3 to
2 in the same commit): `signoff sim signoff/skacq.toml ring -j 1 --corner tt,ss,ff`, which ran every
row's point at each of the three corners (the passives at 0.85 and 1.15, the wires doubled, 100 C),
and `signoff sim signoff/skacq.toml ring -j 1 --corner ss --at temp=100` and `--corner ff --at
temp=0` (the pairings of `make corners-cross`, each with the rows' points); every ring row met at
every point, each command exited 0. Band ends in GHz, the smallest neighbouring overlap (%, with the
pair), the CPU s of the point's six runs:

| condition | band 0 | band 1 | band 2 | fmin | fmax | overlap % | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 1.3370-2.5037 | 2.1075-3.6933 | 3.0450-5.1330 | 1.3370 | 5.1330 | 34.0 (0-1) | 231 |
| ss | 1.4663-2.5530 | 2.1570-3.6197 | 2.9578-4.8231 | 1.4663 | 4.8231 | 36.4 (0-1) | 230 |
| ff | 1.2618-2.4478 | 2.1201-3.7646 | 3.3178-5.4680 | 1.2618 | 5.4680 | 27.2 (1-2) | 241 |
| ss, passives 0.85 (spread rows) | 1.3545-2.5915 | 2.1791-3.7172 | 3.0890-4.9846 | 1.3545 | 4.9846 | 33.3 (0-1) | 188 |
| ff, passives 1.15 (spread rows) | 1.3935-2.4446 | 2.1899-3.6994 | 3.2435-5.3243 | 1.3935 | 5.3243 | 24.2 (0-1) | 256 |
| tt, wires 2x | 1.3272-2.4664 | 2.0674-3.6081 | 2.9501-4.9676 | 1.3272 | 4.9676 | 35.0 (0-1) | 238 |
| ss, wires 2x | 1.4412-2.4984 | 2.0947-3.5091 | 2.8393-4.6271 | 1.4412 | 4.6271 | 38.2 (0-1) | 260 |
| ff, wires 2x | 1.2587-2.4255 | 2.1014-3.7038 | 3.2459-5.3341 | 1.2587 | 5.3341 | 27.8 (0-1) | 239 |
| ss 100 C (ring_low_third_band_hot) | 1.6741-2.6887 | 2.4332-3.7637 | 3.2870-4.9400 | 1.6741 | 4.9400 | 25.2 (0-1) | 169 |
| ff 0 C | 0.9934-2.1609 | 1.6802-3.3846 | 2.7435-5.0187 | 0.9934 | 5.0187 | 37.6 (1-2) | 216 |
| tt 100 C | 1.5365-2.6687 | 2.3755-3.8942 | 3.3811-5.3413 | 1.5365 | 5.3413 | 25.9 (0-1) | 202 |
| tt, passives 0.85 | 1.2386-2.5088 | 2.0582-3.7370 | 3.0862-5.2178 | 1.2386 | 5.2178 | 35.5 (0-1) | 210 |
| tt, passives 1.15 | 1.3775-2.4878 | 2.1014-3.6514 | 2.9911-5.0601 | 1.3775 | 5.0601 | 34.8 (0-1) | 201 |
| ss 100 C, passives 0.85 | 1.5876-2.7271 | 2.4710-3.8610 | 3.4355-5.1001 | 1.5876 | 5.1001 | 22.5 (0-1) | 248 |
| ss 100 C, wires 2x | 1.6439-2.6300 | 2.3612-3.6469 | 3.1526-4.7389 | 1.6439 | 4.7389 | 27.3 (0-1) | 181 |
| ff 0 C, passives 1.15 | 1.1233-2.1702 | 1.8031-3.3281 | 2.7198-4.8824 | 1.1233 | 4.8824 | 35.1 (0-1) | 192 |
| ff 0 C, wires 2x | 0.9909-2.1435 | 1.6697-3.3323 | 2.6910-4.8977 | 0.9909 | 4.8977 | 38.6 (1-2) | 202 |

(ss with the passives at 1.15 is ss, ff at 0.85 and at 100 C is ff: the same figures.)

Against the rows: ring_low_third_band_hot 1.6741 GHz, 4.3 % under 1.75 (the aim, about 1.68, met);
ring_low_third_band 1.4663 GHz at ss, 16.2 % under (3.7 % before); ring_high 4.8231 GHz at ss, 7.2 %
over 4.5 (8.6 % before); ring_high_wires2x 4.6271 GHz at ss, 2.8 % (4.2 % before);
ring_high_spread 5.3243 GHz, 18.3 %; the smallest overlap 24.2 % (ff, passives 1.15; 30.3 % before),
every overlap at every condition above 20 % (the lowest 22.5 %, ss 100 C with the passives at 0.85,
a point no row names). Band 1's overlap with band 2 is now the smaller one at ff and ff 0 C (27.2 %
and 37.6 %; 51.8 % or more before). Band 2's bottom is at most 3.318 GHz (ff) at the conditions of
the datasheet's table, and 3.381 GHz at tt 100 C and 3.436 GHz at ss 100 C with the passives at 0.85,
under 3.45 GHz everywhere (3.471 GHz at that last point before).

Where 4 GHz sits in band 2: `SIGNOFF_CORNER=C python3 -m skacq.ring --table` on 243f74c (codes 0,
100, 180 and 255 of each band), at tt / ss / ff: code 103 (4.0017 GHz, 0.212 % a code) / 122
(4.0010 GHz, 0.185 %) / 69 (4.0003 GHz, 0.232 %), against 104 / 117 / 76 before; cki to ckq 61.76 /
63.84 / 57.49 ps at band 2 code 100 (3.976 / 3.834 / 4.280 GHz); cki's duty 49.88 / 49.94 / 49.88 %;
366 / 357 / 348 CPU s. Elsewhere from the bench's codes 0 and 255 of band 2 and a clock-path run at
code 128 (skacq.ring.run_clock on 243f74c), by skacq.ring.pchip (code 128 of band 2: 4.2032, 4.3850,
4.0726, 3.8818, 4.4052, 4.2694, 4.0065, 4.4308, 3.8933, 4.0958, 3.9123 GHz in the order below):

| condition | code for 4 GHz (before) | step a code | band 2's bottom under / top over 4 GHz |
|---|---|---|---|
| ss, passives 0.85 | 101 (96) | 0.198 % | 22.8 / 24.6 % |
| ff, passives 1.15 | 82 (89) | 0.218 % | 18.9 / 33.1 % |
| tt, wires 2x | 119 (119) | 0.199 % | 26.2 / 24.2 % |
| ss, wires 2x | 146 (140) | 0.165 % | 29.0 / 15.7 % |
| ff, wires 2x | 80 (87) | 0.221 % | 18.9 / 33.4 % |
| ss 100 C | 88 (82) | 0.180 % | 17.8 / 23.5 % |
| ff 0 C | 127 (136) | 0.221 % | 31.4 / 25.5 % |
| ss 100 C, passives 0.85 | 67 (61) | 0.194 % | 14.1 / 27.5 % |
| ff 0 C, passives 1.15 | 141 (149) | 0.207 % | 32.0 / 22.1 % |
| ss 100 C, wires 2x | 113 (105) | 0.159 % | 21.2 / 18.5 % |
| ff 0 C, wires 2x | 138 (147) | 0.211 % | 32.7 / 22.4 % |

4 GHz lies at codes 67 to 146 over every condition run (61 to 149 before): band 2 holds it where the
logic's band plan had it, its bottom 14 % or more under 4 GHz and its top 15.7 % or more over it.

## Not run here

The model and lane benches (the logic on the new ring table: lock_time, false locks, the lane's
codes), `make wires2x`, the slice's own clock against the clock path (`--slice`) and the ring's
operating point at 4 GHz on the new capacitors (ring_stage.sp quotes the one on 77a5608). The
seeded rows (ring_high_seeds, ring_low_third_band_seeds, ring_overlap_seeds) wait for the mismatch
bench: the margins they start from are 7.2 % at ss (top), 16.2 % at ss (band 0's bottom; 4.3 % at ss
100 C, which no seeded row names) and 27.2 % at ff (overlap).
