# din_buf seed 11 at ff 0 C: the tail mirror's offset starves the limiter (diagnosis, no change)

At ff 0 C, `python3 -m skacq.fdseeds --corner ff --at temp=0 --seeds 20 --folder
build/fd-seeds/ff_temp=0_20seeds` stopped with 'copy s11: din: too few edges, or two data edges of
one sense in a row'. Every seed switches at tt, ss and ff (100 C). This note finds the cause on the
run's own decks. The design is unchanged (9b2ce8d, the paired fd-seeds).

## What failed
Seed 11's copy of din_buf (with its own bias_gen) ran on the replayed slicer input of the ff 0 C
front-end run. On that input its dinb never crosses vdd/2 in 16.5 ns (it stays between 0.685 and
0.736 V), and din crosses 15 times where the control crosses 64. din keeps only the long runs.

## Why: the tail current, not the pair or the inverters
The pair works as a limiter. The side that is off sits at vdd. The side that is on falls to about
vdd - f RL I_tail, where f is the share of the tail that a bit steers. Each first inverter's trip
has to lie between the two levels. The trip is measured as o1 where ma or mb crosses vdd/2, in a DC
sweep of the slicer input about its mean common mode of 0.538 V.

Control, ff 0 C (RL = 4150 x 0.85 = 3527.5 ohm):
- The tail is 122.7 uA at balance and 123.1 uA on the data.
- o1's common mode is 0.5185 V and the trip is 0.4722 V, so the common mode sits 46.3 mV above the
  trip. The header gives +10.7 mV at ff 100 C.
- An inverter therefore switches only once (vdd - trip) / (RL I) = 0.263 / 0.434 = 0.61 of the tail
  is steered.
- The weakest lone bit peaks at 98.4 mV differential at the slicer input. It steers 0.89 to 0.90 of
  the tail, and o1 falls to 0.3437 / 0.3466 V: margins of 128.5 / 125.6 mV below the trips.
- Input-referred, din trips at -15.9 mV and dinb at +15.9 mV. That is a common shift, which
  fd_faster's rise-to-rise measure cancels.

Seed 11:
- The tail is 74.7 uA at balance and 75.4 uA on the data: 39 % below the control.
- o1's common mode is 0.603 V, 125 / 142 mV above the trips (0.4714 / 0.4679 V).
- The input-referred thresholds are -111.5 / +137.1 mV. The slicer input reaches at most -126 /
  +125 mV, and its lone bits reach 98.4 to 111.7 mV.
- Even with the tail steered almost whole (f = 0.95 to 0.97), o1n's lowest point over the run is
  0.4674 V against a trip of 0.4679 V. On the lone '1's it gets no lower than 0.4825 V, 14.6 mV
  short. o1p misses the weakest lone '0' by 4.7 mV.

The seed's largest draws (|z|, with z = delvtrand / (25 mV / sqrt(fins))):

| device | delvtrand | z |
|---|---|---|
| NB, the 8-fin diode of the tail mirror | +18.39 mV | +2.08 |
| NB2, the rvt NMOS of dinb's first inverter | +16.78 mV | +1.34 |
| NA3, din's second inverter | +13.86 mV | +1.24 |
| NB3, dinb's second inverter | -9.89 mV | -0.88 |
| bias_gen NRR | +0.90 mV | +0.81 |
| NA4, NA1, NT (the 46-fin tail) | | +0.80, -0.79, -0.78 |
| NI2, NI1 (the pair) | +2.07 / -1.24 mV | +0.73 / -0.43 |
| bias_gen NPL (ib_lim's mirror) | -0.06 mV | -0.04 |

A positive delvtrand makes the device stronger in these models. polarity.sp checks this: +18.4 mV
raises an 8-fin nmos_lvt's current at Vgs 0.29 V from 21.3 to 31.0 uA.

What the draws do:
- NB is stronger (ib falls from 0.2903 to 0.2721 V) and NT is weaker. The mirror's difference,
  dNT - dNB = -21.26 mV, is -2.22 sigma of its 9.58 mV sigma.
- Over the 20 seeds, ln(I_tail / I_control) = 20.6 /V x (dNT - dNB), with correlation 0.995 and
  0.020 residual. The diode runs at 2.5 uA a fin, near weak inversion when cold. Its sigma of ln
  I_tail is 0.197 (0.194 over the seeds): about a 20 % current sigma.
- The pair's offset is 3.3 mV input-referred. Its effect is o1p - o1n = -13.8 mV at balance,
  against o1's 85 mV common-mode rise.
- The trips move by -0.8 / -4.3 mV. Over the seeds the trips spread by 5.0 / 4.7 mV sigma.

Swaps on the same input (swap.sp) confirm the cause:
- Seed 11 with only NB's and NT's draws set to zero has a 122.1 uA tail and 64 / 64 crossings. Its
  o1 lows on the lone bits are 0.3439 / 0.3517 V.
- The control with only seed 11's NB and NT draws has a 76.2 uA tail and fails too: din crosses 35
  times and dinb 28, and lone bits are lost.

The cause is therefore the bias: the tail mirror's offset. The pair's offset and the inverters'
trips are not the cause. NB2's draw only picks dinb as the chain that dies first.

Why ff 0 C and not the other points: this is estimated from the header's figures and was not rerun
here.
- Going from ff 100 C to ff 0 C, the trip falls from 0.490 to 0.472 V. The tail falls from 132.9 to
  122.7 uA, which raises o1's common mode from 0.501 to 0.5185 V. The share of the tail that has to
  be steered grows from 0.52 to 0.61. The same share at tt and ss is 0.52 and 0.47.
- The mirror's current is most sensitive to its offset when cold, roughly in proportion to 1/T.

## How far the others are from failing (ff 0 C, the same input; all_g0.sp and all_g1.sp)
The margin is each first inverter's trip less the highest low of its o1 over the lone bits (mV, din's
chain / dinb's):

| copy | tail uA | margin | mirror dNT - dNB |
|---|---|---|---|
| control | 123.1 | 128.5 / 125.6 | 0 |
| s11 | 75.4 | -4.7 / -14.6 | -2.22 sigma |
| s16 | 87.6 | 27.5 / 17.1 | -1.66 sigma |
| s1 | 96.0 | 49.8 / 49.2 | -1.25 sigma |
| s4 | 102.1 | 82.9 / 62.0 | -1.05 sigma |
| s0 | 104.1 | 82.6 / 73.3 | -0.93 sigma |
| s19 (highest tail) | 171.0 | 194.5 / 181.0 | +1.97 sigma |

- Over the 19 seeds that switch, the worse chain's margin has a mean of 107.0 mV and a sigma of
  45.3 mV. Its smallest value is 17.1 mV, on seed 16.
- Both chains over the 20 seeds spread by 50.3 mV sigma. The control's 125.6 mV is 2.5 sigma of
  that spread, and a straight-line fit against the mirror's draw gives 2.3 to 2.4 sigma.
- Interpolating between seeds 16 and 11, the margin reaches zero at a tail of 77 to 81 uA. That is
  0.63 to 0.66 of the control's tail, or ln -0.42 to -0.47: 2.1 to 2.4 sigma of the tail's spread.
  In the mirror's draw it is -1.96 to -2.14 sigma.
- So the control sits about 2 sigma from failing at ff 0 C. A one-sided normal at 2.1 to 2.4 sigma
  gives 1 to 2 % of copies. At that rate, one failing seed in 20 is about a one-in-four draw.
- A high tail does not fail: o1's high level is near vdd on every seed. It only moves the edges,
  which the din_skew row covers.

## What would fix it (rough figures, ff 0 C; the mirror alone in mirror.sp, drain held at 0.29 V)
The limit is f RL I_tail > vdd - trip, so the lever is the tail's spread or its role.

1. **Degenerate the tail mirror**, as bias_gen's own mirrors are: resistors at 5.75 : 1 under NB
   and NT.
   - With 2.5 kohm / 434.8 ohm (42 mV at ff's res_scale), seed 11's draws cut the tail by a factor
     of 0.772 instead of 0.599. The sigma of ln I falls to about 0.100, and the failure point sits
     at about 4.2 sigma.
   - The whole copy run this way (deg.sp) has a 120.3 uA tail on the control and 93.7 uA on seed 11.
     Seed 11 then crosses 65 / 64 times, with margins of 46.1 / 33.5 mV (121.8 / 118.8 mV on the
     control).
   - With 5 kohm / 870 ohm (85 mV) the factor is 0.843, about 6.4 sigma. But the tail's Vds margin
     at ss 0 C is 65 mV (the header's din_buf_op), which allows about 40 to 50 mV of degeneration at
     most. ss 0 C has to be checked first.
2. **More fins in the mirror.**
   - NB 32 / NT 184 at the same 20 uA (a quarter of the density): the factor is 0.703, a sigma of
     about 0.136, about 3.1 sigma.
   - NB 32 / NT 46 on an 80 uA ib_lim (the same density, +60 uA from bias_gen): about 0.12, about
     3.6 sigma. This one is estimated, not simulated.
3. **Centre the first inverters' trip on o1's common mode at ff 0 C, or trim the tail against
   temperature** (about +21 %, to some 149 uA cold, which puts o1's common mode on the trip).
   - Either makes I_crit about 64 to 67 uA of 123, about 3.2 sigma with the mirror as drawn.
   - Either leaves the mismatch as it is, and one PMOS / NMOS ratio cannot centre ff 0 C (+46 mV)
     and ss 0 C (-14.7 mV) together.
4. **Take o1's common mode out of the decision.**
   - (a) Self-biased, AC-coupled first inverters: a feedback resistor round each, behind a series
     capacitor. The margin becomes half of o1's swing (about 190 mV on the control, 130 mV on seed 11) against the inverter's own
     trip offset (5 mV sigma here) and baseline wander. PRBS7's 7-UI runs (875 ps) need a time
     constant of 10 ns or more for under 10 % wander, e.g. 100 fF x 100 kohm. The cost is a
     start-up of several time constants and the droop on runs that DC coupling was chosen to avoid.
   - (b) Common-mode feedback: sense o1's common mode through two equal resistors and drive the
     tail's gate so that it equals a self-biased replica of the first inverter. The loop absorbs the
     mirror, the corner and the temperature. What is left is the replica's trip mismatch (about 5
     mV) and the amplifier's offset: over 10 sigma against a margin of about 120 mV. The cost is the
     replica's crowbar current (tens of uA at ff unless scaled down) and a loop to stabilise.
   - A differential-to-single-ended stage (a 5-transistor amplifier) would do the same for the
     common mode, but it brings back the mirror offsets that the first cell suffered from
     (doc/notes/din-buf-matching.md).
5. **A lower load resistance is not a fix.**
   - At the same tail it raises o1's low level: RL -10 % raises I_crit by about 11 %, about -0.5
     sigma.
   - A higher RL helps (+10 %, about +0.5 sigma), but it slows o1's rise where ss 100 C's latest
     rise has 5.5 ps left (57.0 of the 62.5 ps check).
   - In the linear region the tail error's input-referred shift is dI / gm, which does not depend
     on RL.

The cheapest change that reaches about 4 sigma is 1 (two resistors), after checking the tail's
headroom at ss 0 C. 1 with 3 gives about 6 sigma, and 4b removes the failure mode.

## What was run (in build/diag-s11; .spiceinit sets num_threads=1; at most two ngspice at once)
- `python3 make_decks.py` cuts the failed run's decks (build/fd-seeds/ff_temp=0_20seeds/din/seeds/
  g0 and g1, with their copies, draws and replayed PWL) down to two decks:
  - tran.sp: the control and s11, with o1p, o1n, ma, mb, s1, ib_lim, din and dinb saved;
  - dc.sp: the control and the 20 seeds in a DC sweep of the differential input, -150 to +150 mV in
    0.5 mV steps, about vcm = 0.53796 V (the PWL's mean, vcm.spice).
- `ngspice -b tran.sp`, `ngspice -b dc.sp`, then `python3 dc_read.py` and `python3 tran_read.py`.
- `ngspice -b polarity.sp`: the sign of delvtrand.
- `python3 make_swap.py; ngspice -b swap.sp; python3 tran_read.py swap.txt s11x,nomb`.
- `python3 make_all.py; ngspice -b all_g0.sp; ngspice -b all_g1.sp; python3 margins.py`: the 20
  seeds' inner nodes, run side by side.
- `ngspice -b mirror.sp`: the mirror redraws at seed 11's draws.
- `python3 make_deg.py; ngspice -b deg.sp; python3 tran_read.py deg.txt d11,d0`: the mirror
  degenerated by 42 mV in the whole copy.

## What was not run
- The other points (tt, ss, ff 100 C, ss 100 C) with these inner nodes. The per-point shares of the
  tail to be steered are taken from the header's figures.
- Any redraw in the mismatch bench or in fd-seeds, or its effect on din_skew_sigma_ps, the lone
  bits, the delay at ss 100 C or the tail's headroom at ss 0 C.
- More seeds than 20, and --din-sens at ff 0 C.
- Redraws 2 (80 uA), 3 and 4, which were not simulated.
- Nothing under spice/, skacq/, tests/ or signoff/ was changed.
