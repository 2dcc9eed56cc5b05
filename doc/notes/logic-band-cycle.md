# logic: a cycle between two bands that overlap by less than the dead zone

What failed: a data rate above band b-1's top and within the frequency detector's dead zone above
band b's bottom went round for ever, with neither lock nor cal_fail. Band b-1's frequency loop
hands over about the dead zone below the data; the sweep tops band b-1 with no catch (the data
are above its top); the wrap restarted the frequency loop warm at band b code 0, with the
detector cleared; no up comes there (the data inside the dead zone above the bottom), but dn
flags do (fd_slower fires on the data's long runs until an up sets SW), so N_SAT_DN dn pushes at
the bottom moved the code down to band b-1's top, whose up flags and sweep topped the band again.
It needs two bands whose overlap (f_top(b-1) / f_bot(b) - 1) is under the dead zone: the
datasheet's tables have 14.7 % at their smallest, and the dead zone reaches 12.6 % with doubled
wires, so no corner of the slice showed it, but the logic had no guard.

The case: the logic bench's cycle_between_bands, a cold start at 8 Gb/s on a ring table of its own
(skacq.logic_bench.band_cycle_table: band 0 as measured, band 1 from 2.9 GHz to 3.905 GHz, band 2
from 3.791 GHz to 5.0 GHz: an overlap of 3 %, the data 5.5 % above band 2's bottom and 2.4 % above
band 1's top; the model's up flags start between 6 and 7 % slow at tt, skacq.link.fd_flag_rates on
the tt fit). On the model fitted at tt (a scratch fit of the block measurements on the working
tree of 8824225), with the logic of 8824225: states CLEAR, BAND, FREQ, SWEEP, then CLEAR, FREQ,
SWEEP again and again (the frequency loop's band 2 bottom, the move down to band 1's top, the
sweep, the wrap), no lock in 4000 words.

The fix: a warm start that follows a wrap is marked from below (band_select's warm_above and
from_below): the data are faster than the band below's top, so than this band's bottom. There
sat_dn makes no move down and no failure; cdr_ctrl hands over to the phase loop at code 0 on it
(as on the frequency lock), and the sweep from band b's bottom meets the data. With it the same
case locked in 3.49 us (states CLEAR, BAND, FREQ, SWEEP, CLEAR, FREQ, SWEEP, FINE, SWEEP, FINE,
SETTLE, CHECK, LOCK), on the same fit.

Beside it, every restart of an acquisition now counts (cdr_ctrl's N_RESTART, doc/notes/
logic-restarts.md), so any other cycle would end in cal_fail within a bounded count.
