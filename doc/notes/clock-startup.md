# clock: starting the ring in a transient

Runs: the clock-path deck of skacq.ring (bias_gen, idac, ring, four clk_buf with 15 fF each),
tt, band 0 code 128 and band 1 code 63, 4 to 10 ns.

- First try: `.ic v(xring.p1p)=... v(xring.p1n)=...`. ngspice ignored it ("IC on non-existent
  node - xring.p1p, ignored"): the ring's outputs are ports of `ring`, and ngspice names a port
  by the net of the instance above, so the node is plain `p1p` in the bench (and `xslice.p1p`
  inside an rx_slice instance `Xslice`). Only nets local to a subcircuit get the dotted name
  (`xring.x2.tail`). The ring still started, from the numerical asymmetry of the operating point,
  which no one should count on.
- Second try: `.ic v(p2p)=0.65 v(p2n)=0.45` with clk_buf's input coupling at 5 fF and 1 Mohm of
  self-bias. The operating point is solved with the kick held, so the held imbalance (amplified
  round the opened loop) is stored on clk_buf's coupling capacitors: cki's duty read 68.8 % at
  1.5 ns, 59.6 % at 3.1 ns, 54.3 % at 6.4 ns (tt, band 0 code 128). A 20 mV kick did the same.
- Kept: the self-bias resistor went to 150 kohm (a high-pass time constant of a few hundred ps,
  still far longer than the 250 ps period), and the kick is on stage 2, which no clk_buf loads. The frequency settles within
  ~1 ns to 0.03 % and the duty within ~2 ns (50.7 % at 1.7 ns, steady after; tt).
- Recipe: `.ic v(p2p)=V1 v(p2n)=V2` with V1 = vdd - 0.05 and V2 = vdd - 0.25 (numbers: 0.65 and
  0.45 at tt), on the bench's nets at the ring's p2p/p2n ports (v(xslice.p2p), v(xslice.p2n)
  for an rx_slice instance Xslice). skacq.ring measures after 1.5 ns.
- Checked: the ring wrapped in a subcircuit instance Xslice (as rx_slice holds it), kicked with
  `.ic v(xslice.p2p)=0.65 v(xslice.p2n)=0.45`: ngspice took the names (no warning; the initial
  solution lists xslice.p2p 0.65, xslice.p2n 0.45) and the ring ran at 3.993 GHz over 1-2 ns
  (tt, band 1 code 59).

## The kick at the new corners (ss at 0 C)

Runs: the clock-path deck, band 1 code 128, ss (0.665 V, 0 C), 5 ns, the rising crossings of cki
one by one.

- With stage 2 kicked alone, the frequency read 4.1951 GHz at 1.4 ns, 4.2169 at 2.1 ns, 4.2222 at
  3.0 ns and 4.2230 from 4 ns on: the bench's mean over 1.5-4 ns sat ~0.1 % low, a code. The same
  slow rise is in the first design at ss (3.5486 GHz at 1.0 ns to 3.6102 at 3.8 ns). Cause: held
  through the operating point, the kick on stage 2 switches stages 3, 4 and 1 as well, and each
  clk_buf's input capacitor charges to that unbalanced level; it settles through the 150 kohm
  self-bias, slower cold.
- Kept: stages 1 and 3 held at the ring's balanced common mode too (cm = v(p1p) of the
  operating point without a kick, a second short run; skacq.ring.start_ic): 4.2227 GHz at 1.6 ns,
  4.2233 at 2.1 ns, 4.2230 from 4 ns (ss). A kick of +-10 mV about cm with stages 1 and 3 held
  settled as fast.
- The lane starts its slice with stage 2 alone (skacq.lane.start_state takes START_IC), so its
  phase run, measured from 2 ns, still sees the slow part; start_ic(vdd, cm, "xs.") gives the
  held kick for an rx_slice instance Xs.
