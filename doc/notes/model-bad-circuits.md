# Benches on a circuit that is bad but possible: a failing figure, not a stop

What failed: the planted DAC-mirror slip (tests/faults/bias_dac_mirror.patch) was caught at tt
and ss, but at ff its model bench stopped with no figure, and the sign-off command counts a run
with no figure as not caught. With a third of the DAC's current at 100 C (the slip's earlier
form, NMD at one fin of three) cki toggled irregularly at band 0 code 0: rising edges 254 to 797
ps apart, their mean 1.956 GHz, against 0.896 GHz at code 100. skacq.ring.measure_clock took the
mean period and never looked at how regular the clock was, so the table did not rise with the
code; skacq.ring.band_table and skacq.link.check_ring_table refused it, and skacq.lane's main
printed only the error. The same held elsewhere: votes of the other sense (blocks.params_from),
a detector window that closes, a duty of 0 or 1, a pulse whose settled step is not positive
(LinkParams, FrontEnd), a detector half that never flags (fdmeas's bisections), a ring that does
not oscillate (ring.TooFewEdges), and a training that does not lock (the lane printed nothing).
And skacq.spice.run decided its finer-step retry on the error's message, which keeps only the
first five error lines: with five earlier "Error:" lines the stop dropped out and no retry ran.

Why: each check refused what it could not read and what it could read but did not like alike.
A run that could not be read (a missing file, an unparsed log, a simulator that crashed) must
stay an error; a circuit that ran and was read, however bad, must give the figure of its row.

The fix (what each bench now prints, and why that is the row's honest figure):
- Ring table: measure_clock gives each run's period spread, (longest - shortest) / mean of cki's
  periods after settling, and calls a clock regular within PERIOD_SPREAD_MAX = 1 %: a period 1 %
  off moves that period's samples by 0.02 UI at 4 GHz, which the model (one period a code) would
  not show; the healthy ring reads 0.0027 to 0.0101 % over the table's 12 runs at ff and 0.0040 to
  0.0239 % at ff 0 C (the model bench at ff on 8824225). A ring with too few edges after the
  longer runs is a run with no clock (run_clock's no_clock_ok, for the table and the ring bench).
  The table keeps every code with whether it has a regular clock (band_clock: a code is regular
  when it is a regular run's or lies between two regular runs) and takes a band that does not
  rise as it is. A table with no regular clock at any code is ring.NoRegularClock.
- The model: LinkParams.f_regular marks the codes; Link.word raises link.NoClock for a period at
  a code without a clock (or with a duty of 0 or 1: a clock that never toggles), and skacq.loop
  records the rest of that start with lock 0 and no data (the slice's logic is clocked by that
  ring: it stops there), so the start is judged unlocked, with no crash; the model bench names it
  on stderr. A start that can't reach the data's rate on a table that falls ends unlocked as any.
  Votes of the other sense are run so (vote_sign -1: the model swaps up and dn); a detector half
  that never flagged gives no pulse (up_flags, dn_flags 0); a window that closes catches no bit.
- No model at all (blocks.BadCircuit: no regular clock anywhere, or no NRZ eye): the model bench
  prints lock_starts = unlocked_starts = 30 and no lock time, false-lock count or jitter
  tolerance (not measured, and those rows fail as such). The lane bench, when its training did
  not lock (acquire.TrainingNoLock) or there is no model, runs no transistor slice and prints
  bit_errors = 256 (every bit asked for) and bits_compared = 0, both failing.
- spice.run searches the whole log for "Timestep too small" (stopped_on_step).

What was run: the unit tests (tests/test_ring.py, test_link.py, test_blocks.py, test_lane.py,
test_logic_loop.py, test_fdmeas.py, test_frontend.py, test_spice_retry.py) with such circuits'
figures (a table that falls, a code with no regular clock, a ring that does not oscillate, a
window that closes, a detector that never flags, votes of the other sense, an inverted pulse, a
training with no lock, a log with six "Error:" lines before the stop).

The slip's model bench: `signoff sim signoff/skacq.toml model --corner ff -j 1` and `--corner tt`
(SKACQ_SPICE_JOBS=3) in a copy of 88418eb with tests/faults/bias_dac_mirror.patch applied (model):
- ff (100 C): band 0 code 0 irregular (periods spread by 159.6 % of their mean, 1.688 GHz), codes
  0 to 99 of band 0 taken as codes with no clock; bands at most 3.545 GHz; unlocked_starts 30 of
  30, false_locks 0, no lock time, jtol_5mhz_uipp 0; the three warm starts at band 0 code 0 stop
  at word 2 (said on stderr); 1148 CPU s (block measurements 1097).
- ff 0 C: band 0 code 0 irregular (90.8 %), at most 2.810 GHz; unlocked_starts 30; 1667 CPU s.
- ff 100 C (the same point as ff): unlocked_starts 30; 1304 CPU s.
- tt, tt 0 C, tt 100 C: every code regular, tt's ring 0.529 to 3.023 GHz; unlocked_starts 30 at
  each; 1155 CPU s at tt.
Every row that the fault names (unlocked_starts, unlocked_starts_ff_cold, unlocked_starts_ss_hot)
printed a figure and missed it. ss was not run again (caught before).

Left as errors, not yet figures (each a circuit that could be bad but possible, not built here):
a pulse fit whose residual exceeds its share of the main cursor (a front end that the linear
model can't describe); votes that tell no direction (skacq.frontend.vote_direction); a detector
half that flagged in some tests but whose threshold lies outside its searched range (the search
can't bound it); a seed of the detector's mismatch bench that never flags (skacq.fdseeds); the
logic bench's cases on a table that does not rise (they are placed at each band's codes 0 and 255).

The un-faulted model bench at ff, before and after (`signoff sim signoff/skacq.toml model --corner
ff -j 1`, SKACQ_SPICE_JOBS=3, model): on a copy of 8824225 (before) and on 60156c8 (after, the
code of this change), every figure the same at ff and at ff 0 C, the block figures to their last
digit, and three lines more after (blk_fd_up_flags = 1, blk_fd_dn_flags = 1,
blk_ring_irregular_codes = 0): at ff lock_time_us 2.712, lock_starts 30, false_locks 0,
unlocked_starts 0, handover -14.42 / -4.31 %, jtol_5mhz_uipp 1.500; at ff 0 C 4.566, 30, 0, 0,
-11.09 / -4.46 %, 1.500. bench_cpu_s 786 / 938 at ff and 1041 / 1035 at ff 0 C (other runs beside
them on the machine; the first before run at ff, at 08:00 on a quieter machine, read 708).
