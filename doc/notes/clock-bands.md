# clock: the ring's bands over the corners

Runs: ring-only decks (ideal vbn, then idac with a bench 20 uA), then `python3 -m skacq.ring`
at tt, ss and ff (codes 0, 128 and 255 in each band).

- The band capacitor did nothing at first (13.21 and 13.22 GHz for band 0 and 1): both band
  MOS capacitors shared one channel node, which when floating left them in series between outp
  and outn, a differential capacitor as large as the two to ground. Each output now has its own
  channel node and switch (cbn, cbp).
- With the whole load in MOS capacitors (64 fins a side), band 0 ran 3.26 to 4.04 GHz at tt (24
  fins of band capacitor) and, with 18 fins, 4.11 to 4.90 GHz at ss and 3.07 to 3.85 GHz at ff: a fin's gate capacitance falls at ss and
  rises at ff (0.052 / 0.045 / 0.062 fF at 0.35 V), the opposite of what cap_scale does to the
  ideal capacitors. A quarter to a third of the capacitance ideal, the rest MOS, cancels most of it; with 2 fF ideal
  + 43 fins a side, band 1 code 255 read 4.55 / 4.48 / 4.81 GHz (tt / ss / ff).
- Then 1.6 fF ideal, 22 fins of band capacitor and a DAC range of ~1.5:1 (idac base 26 fins
  against 16 fins of full scale). With 24 fins of band capacitor and a 1.4:1 range the bands
  did not overlap at ss and ff (overlap 0 %); the band ratio moves with the MOS capacitance
  (1.19 / 1.23 / 1.30 at ss / tt / ff for 24 fins).
- Result (python3 -m skacq.ring: codes 0, 128, 255 in each band; idac with the cascoded low
  nibble, clk_buf with the 18P/12N output; 15 fF on each clock):

  | corner | band 0 (GHz)  | band 1 (GHz)  | fmin_ghz | fmax_ghz | overlap_pct |
  |--------|---------------|---------------|----------|----------|-------------|
  | tt     | 3.038 - 4.073 | 3.692 - 4.902 | 3.038    | 4.902    | 36.9        |
  | ss     | 3.307 - 4.194 | 3.874 - 4.887 | 3.307    | 4.887    | 36.1        |
  | ff     | 2.949 - 4.086 | 3.764 - 5.108 | 2.949    | 5.108    | 28.3        |

  The tightest margin is ss's lowest frequency, 3.31 GHz against the specification's 3.5 GHz
  (5.5 %); ss's highest, 4.89 against 4.5 GHz, keeps 8.6 %.
- Nearest code to 4 GHz at tt (find_code, 13 runs): band 1 code 59, 3.9981 GHz (-0.047 %);
  codes 58 and 60 read 3.9935 and 4.0026 GHz, a step of 0.115 % a code there.
- With the wire load doubled (cwire 0.3 fF, same decks): tt 2.941 to 4.626 GHz (overlap 45 %),
  ss 3.165 to 4.562 GHz (overlap 46 %): the frequencies fall by 3 to 7 %, and ss's highest
  keeps 1.4 % over 4.5 GHz. ff not run.

At the corners as locked now (ss 0 C, ff 100 C) these bands missed the range; the redesign is in
doc/notes/clock-corners.md.

The two bands were replaced by three for the junction areas and the spread rows:
doc/notes/clock-three-bands.md.
