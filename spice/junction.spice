* junction: the slice's one rule for the source and drain junctions of every transistor, per fin.
* The kit's card has bulkmod = 1 and leaves BSIM-CMG's CJS (5e-4 F/m2) and CJSWS (5e-10 F/m) at
* their defaults, so a device drawn without asej, adej, psej and pdej has no junction capacitance
* at all. Every transistor line in spice/ and in every bench deck therefore carries, for nfin = N:
*     asej={N*a_fin} adej={N*a_fin} psej={N*p_fin} pdej={N*p_fin}
* The rule, from the kit's design rules (ASAP7 design rule manual, the FIN and GATE rules):
*   fin width      6.5 nm, the card's tfin (the manual draws the fin 7 nm wide, FIN.W.1; the card's
*                  electrical width is the one the model uses for the fin's other terms)
*   gate pitch     54 nm (GATE.S.1), gate length 20 nm (GATE.W.1; every device is drawn l = 20n)
*   diffusion      54 - 20 = 34 nm of fin between a gate and the next, on each side of the gate
*   a_fin          6.5 nm x 34 nm = 2.21e-16 m2 of junction area a fin, a terminal
*   p_fin          2 x (6.5 + 34) nm = 81 nm of junction perimeter a fin, a terminal
* Shared and unshared diffusion: every device here is drawn with one finger (nfin fins under one
* gate), and every source and drain is taken as unshared: it owns the whole 34 nm between its gate
* and the neighbouring (dummy or diffusion-break) gate. A layout that abuts a stack's devices would
* share a diffusion between two gates and give each half of it; taking the whole of it for each
* terminal is the pre-layout choice that a layout can only take capacitance away from.
* At zero junction bias the rule gives N x (CJS a_fin + CJSWS p_fin) = N x 0.0406 fF on each
* terminal: 0.325 fF for an 8-fin device, its perimeter 99.7 % of it (bench junction_cap:
* python3 -m skacq.bench benches/blocks/junction_cap.sp, and tests/test_junction.py).
.param a_fin=2.21e-16 p_fin=81e-9
