# The sampling-phase margin scan on transistors: what was run, and a scan voided by a changing netlist

What it is (`make phase-scan`, skacq.phase_scan): at one corner and rate, one set of block
measurements and one training on the model at the rate, one data-path delay run, start state and
phase run, then the transistor lane (skacq.lane.run_lane) at the band and code found with the
transmitter moved off the lane's alignment by an offset in UI, one lane run a point (8 words asked
at 8 Gb/s, 144 bits compared; 4 at 4 Gb/s). Each edge of the clean window (no bit error in a
point) is found by bisection to 0.025 UI from a bracket of 0 to 0.5 UI of offset (widened by
0.25 UI at a time, up to 1 UI, when the outer end has no error), the two edges side by side. Each
point's sampling phase is the one measured in its run (cki's rising edges in the bits at the
slicer input, the mean over the compared bits). The model's bathtub is its estimated error rate
against sampling phase (Gaussian, with the model's stated input-referred noise and random jitter,
sampler offsets 0), on the model at the rate; its window is where that estimate stays under one
error in the points' bits. The scan prints scan_* lines and a line a point; `--plot` draws
doc/plots/bathtub.png from the scans' printed lines.

## What failed: a scan over a netlist that changed under it

The first 8 Gb/s scan (03:56 to 05:38 UTC, in the work tree) ran while spice/deser.sp was being
redrawn in that tree (the sram flavour on the capture gates): every ngspice run reads the cells
anew, so its points before about 05:00 UTC ran the earlier deserialiser and those after it the new
one (the words changed 42.7 to 53.0 ps after clk_word's rise in the first, 50.6 to 55.5 in the
second). Its figures are not of one netlist and are not quoted. A second start was stopped, and a
third failed on the same cause (the vote captures redrawn at 06:02 UTC). Fix: the scan takes a
digest of the circuit's files (spice/*, benches/**/*.sp, their non-comment lines) before and after
every point and fails when it changes (skacq.phase_scan.circuit_digest), and the scans since ran
from a clone of one commit.

## The scan at 8 Gb/s, tt

`python3 -m skacq.phase_scan --corner tt --rate 8 --folder build/phase-scan/8g --words 8` on a
clone of e035f78 (the scan's module as committed later in 15f9871; the deserialiser's vote
captures there in the sram flavour, in the final cell rvt: no word of data passes them), circuit
digest f742b87295e7, SKACQ_SPICE_JOBS=2 at nice 10, 06:05 to 07:25 UTC beside other runs; band 2
code 110 from the training (1.505 us on the model); 13 points of 144 bits; 8,656 CPU s (8,118 in
the points' lane runs, about 625 a point); transistors, schematic:

| offset, UI | sampling phase, UI (measured) | errors / bits | model's estimate |
|---|---|---|---|
| +0.5000 | -0.0145 | 7 / 144 | 9.2e-3 |
| +0.4844 | 0.0011 | 3 / 144 | 2.6e-4 |
| +0.4688 | 0.0168 | 0 / 144 | 1.1e-6 |
| +0.4375 | 0.0482 | 0 / 144 | 9.5e-15 |
| +0.3750 | 0.1114 | 0 / 144 | 4.8e-45 |
| +0.2500 | 0.2350 | 0 / 144 | 6.0e-221 |
| 0 | 0.4852 | 0 / 144 | 0 |
| -0.2500 | 0.7352 | 0 / 144 | 1.8e-70 |
| -0.3750 | 0.8612 | 0 / 144 | 2.9e-6 |
| -0.3906 | 0.8768 | 0 / 144 | 4.1e-4 |
| -0.4062 | 0.8922 | 1 / 144 | 8.8e-3 |
| -0.4375 | 0.9229 | 7 / 144 | 0.14 |
| -0.5000 | 0.9854 | 10 / 144 | 9.3e-3 |

The clean window on transistors runs from 0.0168 to 0.8768 UI (0.860 UI; its edges within 0.016
UI of a point with errors), the model's from -0.013 to 0.891 UI (0.904 UI) with its noise of
1.320 mV rms and random jitter of 0.0100 UI rms. The lane's own phase, 0.485 UI, lies 0.47 UI
from the early edge and 0.39 UI from the late one. The clock runs open-loop 0.038 % slow (3.99849
GHz in the phase run), so a point's phase moves 0.054 UI over its 144 bits. The model's estimate
at -0.5000 UI offset (phase 0.985) is lower than at -0.4375 because its phase wraps towards the
next bit's early edge. The void run's figures, on its mixed netlists, were the same to 0.0002 UI.
144 bits a point prove no low error rate: a clean point is 0 errors in 144 bits; the model's
curve is an estimate with the noise and jitter it states.

An earlier scratch scan at ff found 0/288 errors from 0.122 to 0.773 UI of sampling phase, 1/288
at 0.073 and 17/288 at 0.922 (quoted as recorded; not rerun).

## Not run

The scan at 4 Gb/s (`--rate 4`, 4 words a point) was started on the same clone after the 8 Gb/s
one and had not finished when this was written; the bathtub holds 8 Gb/s alone. No scan at ss or
ff, and none over seeds.
