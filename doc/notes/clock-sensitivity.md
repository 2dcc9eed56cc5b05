# clock: what moves the two-band ring, and how much of it comes through bias_gen

Runs: the clock-path deck of skacq.ring (skacq.ring.run_clock: bias_gen fed the bench reference,
idac, the ring, four clk_buf with the slice's clock loads; 3 ns, measured after 1.5 ns) at band 1
code 128, on the cells of commit 2b761d2 (the two-band ring with junction areas, before the
three-band redesign). One condition at a time: a corner entry made for the run with the process
model, supply, temperature, res_scale, cap_scale and cwire listed (the others at tt's: 0.70 V,
25 C, 1.0, 1.0, 0.15 fF), then the specification's corners and pairings. Each condition twice:

- real: bias_gen's ib_dac into idac, as in the slice;
- fixed: bias_gen's ib_dac into a 0.25 V bench source and an ideal 14.84 uA (tt's ib_dac) into
  idac's input, so that what moves is idac and the ring alone (a measurement only; no such source
  is in a cell).

Columns: f (GHz) and its change from tt; ib_dac (uA, bias_gen's output in the real run); the
ring's tail current at the operating point (uA, one stage's NT1, balanced); in the fixed run also
f over the tail current against tt's (the ring's own change at one current) and the replica's
swing vdd - vbp (V).

| condition | real f | real vs tt % | ib_dac | tail | fixed f | fixed vs tt % | tail | f/I vs tt % | swing |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.7184 | +0.0 | 14.84 | 39.5 | 3.7178 | +0.0 | 39.5 | +0.0 | 0.316 |
| ss process (25 C, 0.70 V, passives 1.0) | 4.0454 | +8.8 | 15.41 | 40.0 | 3.9469 | +6.2 | 38.7 | +8.5 | 0.331 |
| ff process (25 C, 0.70 V, passives 1.0) | 3.2892 | -11.5 | 14.34 | 39.0 | 3.3700 | -9.4 | 40.3 | -11.0 | 0.303 |
| tt at 0 C | 3.7157 | -0.1 | 15.75 | 41.2 | 3.5634 | -4.2 | 39.0 | -2.9 | 0.325 |
| tt at 100 C | 3.7402 | +0.6 | 11.99 | 33.9 | 4.2512 | +14.3 | 41.3 | +9.5 | 0.288 |
| tt at 0.665 V | 3.7140 | -0.1 | 14.80 | 38.6 | 3.7212 | +0.1 | 38.7 | +2.3 | 0.315 |
| tt at 0.735 V | 3.7273 | +0.2 | 14.88 | 40.4 | 3.7197 | +0.1 | 40.3 | -1.8 | 0.317 |
| res_scale 0.85 | 4.2216 | +13.5 | 17.44 | 45.9 | 3.7901 | +1.9 | 39.5 | +1.9 | 0.316 |
| res_scale 1.15 | 3.3291 | -10.5 | 12.92 | 34.7 | 3.6631 | -1.5 | 39.5 | -1.5 | 0.316 |
| cap_scale 0.85 | 3.7320 | +0.4 | 14.84 | 39.5 | 3.7314 | +0.4 | 39.5 | +0.4 | 0.316 |
| cap_scale 1.15 | 3.6991 | -0.5 | 14.84 | 39.5 | 3.6985 | -0.5 | 39.5 | -0.5 | 0.316 |
| both 0.85 | 4.2376 | +14.0 | 17.44 | 45.9 | 3.7954 | +2.1 | 39.5 | +2.1 | 0.316 |
| both 1.15 | 3.3121 | -10.9 | 12.92 | 34.7 | 3.6408 | -2.1 | 39.5 | -2.1 | 0.316 |
| cwire 0.3 fF | 3.5555 | -4.4 | 14.84 | 39.5 | 3.5549 | -4.4 | 39.5 | -4.4 | 0.316 |
| ss (0.665 V, 0 C, 1.15) | 3.5890 | -3.5 | 14.14 | 35.7 | 3.7085 | -0.2 | 37.3 | +5.7 | 0.338 |
| ff (0.735 V, 100 C, 0.85) | 3.7419 | +0.6 | 13.48 | 39.3 | 3.9845 | +7.2 | 43.0 | -1.4 | 0.274 |
| ss at 100 C | 3.6107 | -2.9 | 10.97 | 29.9 | 4.3001 | +15.7 | 39.3 | +16.4 | 0.305 |
| ff at 0 C | 3.7414 | +0.6 | 17.99 | 48.5 | 3.2358 | -13.0 | 40.4 | -14.9 | 0.313 |
| ss, passives 0.85 | 4.5870 | +23.4 | 19.07 | 46.5 | 3.8983 | +4.9 | 37.3 | +11.1 | 0.338 |
| ff, passives 1.15 | 3.0062 | -19.2 | 10.00 | 29.8 | 3.8506 | +3.6 | 43.0 | -4.7 | 0.274 |
| ss, cwire 0.3 fF | 3.3846 | -9.0 | 14.14 | 35.7 | 3.4969 | -5.9 | 37.3 | -0.3 | 0.338 |
| ff, cwire 0.3 fF | 3.6272 | -2.5 | 13.48 | 39.3 | 3.8601 | +3.8 | 43.0 | -4.5 | 0.274 |

## What comes through bias_gen, and what through the ring

- The passives: res_scale moved the ring by +13.5 / -10.5 % (0.85 / 1.15), of which +1.9 / -1.5 %
  with the current fixed: about 11.5 and 9 points came through ib_dac = |Vgs(NP1)| / RV (17.44 and
  12.92 uA against 14.84), the rest through clk_buf's self-bias resistors (RF, 150 kohm), whose
  conductance at the coupling node loads the ring's stages 1 and 3. cap_scale moved it by +0.4 /
  -0.5 %, all in the ring (its ideal band capacitor CFB and the wire loads). With the passives set
  against the process the ring moved by +23.4 % (ss, 0.85) and -19.2 % (ff, 1.15); with the
  current fixed, by +4.9 and +3.6 %.
- Temperature: with bias_gen's current the ring held within -0.1 / +0.6 % at 0 and 100 C (tt):
  the |Vgs|/R current falls hot (15.75 to 11.99 uA) as the ring's own delay does. At a fixed
  current the ring ran -4.2 % at 0 C and +14.3 % at 100 C: its swing (the loads' |Vgs| at the
  tail current, 8-fin pmos_lvt halves at 2.5 uA a fin) fell from 0.325 to 0.288 V, and idac's
  copy into the ring's tail rose (39.0 to 41.3 uA for the same input: the tail node's voltage
  in the balanced state against vbn's stack).
- Process, at 25 C and 0.70 V with the passives at 1.0: ss +8.8 % and ff -11.5 % with bias_gen's
  current, +6.2 / -9.4 % with it fixed. At one current the ring's own f/I moved +8.5 / -11.0 %:
  the MOS capacitance (the card's EOT is 1.25 nm at ss and 0.75 nm at ff against 1.0 nm) falls at
  ss and rises at ff more than the swing moves the other way.
- Supply: within 0.2 % for +-5 % at tt.
- Doubled wires: -4.4 % at tt, -5.7 % at ss and -3.1 % at ff (against each corner), the same with
  the current fixed: the wires load the ring itself.
- The locked corners pair ss with cold and res_scale 1.15, ff with hot and 0.85. With bias_gen's
  current those pairings cancel (ss -3.5 %, ff +0.6 %); with the current fixed the ring moves
  -0.2 % at ss and +7.2 % at ff, but the cross pairings ss 100 C and ff 0 C move by +15.7 % and
  -13.0 %.

## What follows for the redesign

A current that follows an on-die resistor can't hold the ring against the passives' spread when
that spread is independent of the process (the spread rows): the ring's current is now a copy of
the external reference (bias_gen). That leaves the ring's own temperature slope (faster hot, from
its swing), its process slope (the MOS capacitance against the swing), idac's copy into the tail,
clk_buf's RF and the wires. Those were then measured on ring candidates at a fixed input current
(doc/notes/clock-three-bands.md).
