# logic: vote averages exact in both signs

What failed: lock_detect's vote averages leaked by an arithmetic shift, a[n+1] = a[n] + v[n] -
(a[n] >>> LK), which rounds towards minus infinity. At a steady -3 votes a word a stalled at -17
(threshold -24) and af at -65 (threshold -96), so neither catch fired below 4 votes a word against
the sweep, while at +3 they would have reached their thresholds; the lost-lock test |a| >= T_LOST
2^LK was skewed the same way. The comments said "T_CATCH votes a word or more".

The fix: true boxcar sums of the last 2^LK = 8 and 2^LKF = 32 words' votes, from a shift register
of the last 32 words' v (6 bits each), cleared with the sums: "mean <= -T" is then exact, and the
lost-lock test symmetric. Known answers (tests/test_logic_rtl.py, lock_detect alone at its own
parameters): -4 a word catches at word 8, the fine catch at word 24; -3 never catches, the fine
catch at word 32; +3 and +4 never; +6 and -6 both lose the lock at word 73; +5 and -5 never.

Attempts on the link model (30 starts of skacq.acquire.default_starts, 3000 words each; scratch
fits of the block measurements of the working tree on 8824225's cells, saved once a point, and
skacq.acquire.lock_runs with cdr_ctrl's parameters overridden in the build):

1. Sums exact, T_CATCH 3, T_CATCH_F 3 (the stated levels unchanged): tt 4.023 us worst (cold_s1
   at +300 ppm: the fine catch came at the data rate and two checks in a row failed there, two
   restarts of about 800 words each), 15 of 30 starts with a restart; ff 0 C 2.679 us. Not held:
   the coarse catch at a mean of exactly -3 comes by chance on the way up, and the fine sweep from
   K_B below it starts too near the rate to settle before its check.
2. T_CATCH_F 4 (T_CATCH 3): tt 3.140 us. Not taken: 1 better, but the coarse catch as in 1.
3. T_CATCH 4, T_CATCH_F 3: tt 2.158 us, ss 3.183 us, ff 2.784 us, ff 0 C 1.988 us, ss 100 C 3.803 us, no false
   lock and no start unlocked at any. Taken: 4 is the level the leak's catch had at a steady
   pull (its stall at -4 a word was -25..-28, under -24).
4. T_CATCH 4, T_CATCH_F 4: tt (not read), ss 100 C 4.400 us. Not taken.

The model bench on ed7ea21 (attempt 3 as committed) gave the same figures: 2.158 / 3.183 /
2.784 / 1.988 / 3.803 us at tt / ss / ff / ff 0 C / ss 100 C and 3.972 us at ss with doubled
wires, every start locked, no false lock; jitter tolerance 1.5 / 1.2 / 1.5 / 1.5 / 1.2 / 1.2 UIpp
(the datasheet's model table).
