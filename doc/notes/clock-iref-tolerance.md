# clock: the reference current's tolerance, and the ring rows at both ends of it

What was run: `make iref-ends JOBS=1` on c9c4507: `signoff sim signoff/skacq.toml ring --at
iref_scale=0.95` and `--at iref_scale=1.05` (the bench reference, skacq.ring.reference_source,
at 19 and 21 uA in place of 20 uA), which runs every ring row at its own points: tt, ss and ff,
ss at 100 C, the passives against the process (ss at 0.85, ff at 1.15) and the wire loads doubled
at tt, ss and ff. Record: build/iref-ends/run.txt. The ring's cells are those of the signoff run
on 6ead29d, whose figures at 20 uA stand beside them.

The ring follows the reference: bias_gen mirrors it into the DAC, whose current sets the ring's
tails, so every band moves with it, band 0's bottom as about I^0.69 and band 2's top as about
I^0.45 at ss (from the two ends below), and nothing in the slice trims it. Its tolerance had been
stated nowhere. Chosen: 20 uA +/- 5 %, what a reference from a bandgap across a precise resistor
gives with its mirror, supplied by the slice's user into iref (the datasheet's interface).

| row (limit) | point | 19 uA | 20 uA (6ead29d) | 21 uA |
|---|---|---|---|---|
| ring_low (at most 3.5 GHz) | ss | 1.6271 | 1.6862 | 1.7435 |
| ring_high (at least 4.5 GHz) | ss | 4.7728 | 4.8882 | 4.9955 |
| ring_overlap (at least 10 %) | ff | 31.68 | 31.09 | 30.66 |
| ring_low_third_band (at most 1.75 GHz) | ss | 1.6271 | 1.6862 | 1.7435 |
| ring_low_third_band_hot (at most 1.75 GHz) | ss 100 C | 1.8592 (missed) | 1.9154 (missed) | 1.9700 (missed) |
| ring_low_spread (at most 3.5 GHz) | ss, 0.85 | 1.5372 | 1.6169 | 1.6917 |
| ring_overlap_spread_ss (at least 10 %) | ss, 0.85 | 40.16 | 39.90 | 39.56 |
| ring_high_spread (at least 4.5 GHz) | ff, 1.15 | 5.1228 | 5.2683 | 5.4101 |
| ring_overlap_spread_ff (at least 10 %) | ff, 1.15 | 30.13 | 30.29 | 30.44 |
| ring_high_wires2x (at least 4.5 GHz) | ss, cwire 0.3 fF | 4.5767 | 4.687 | 4.7896 |
| ring_overlap_wires2x (at least 10 %) | ff, cwire 0.3 fF | 31.96 | 31.49 | 31.16 |

Every frequency in GHz, at the row's worst point (the same point at either end). At tt, ss and ff:
fmin 1.4945 / 1.6271 / 1.4117 GHz and fmax 4.9954 / 4.7728 / 5.2620 GHz at 19 uA; fmin 1.6219 /
1.7435 / 1.5439 GHz and fmax 5.2816 / 4.9955 / 5.5528 GHz at 21 uA.

- Every row met at 20 uA is met at both ends. The least room: ring_low_third_band at ss and 21 uA,
  1.7435 GHz against 1.75 GHz (0.4 %), and ring_high_wires2x at ss and 19 uA, 4.5767 GHz against
  4.5 GHz (1.7 %). So +/- 5 % is about the widest reference tolerance that the present band plan
  takes; a wider one (+/- 10 %: band 0's bottom about 1.80 GHz at ss) would miss
  ring_low_third_band.
- ring_low_third_band_hot (pending) misses at 20 uA and at either end.
- Not run at the ends: the lane, model, sampler and logic benches (the reference also feeds the
  CTLE's and the limiter's mirrors, so the eye and the detector's timing move with it too), and
  the DAC's steps over seeds. The band plan and the DAC are being changed, so this is to be rerun
  on the final design (`make iref-ends`, with the same tolerance, IREF_TOL_PCT).
