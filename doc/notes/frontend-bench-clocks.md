# Front-end decks: clocks held still before a start free-run, and the votes deck's operating point

## clk_buf free-runs when its input stands still

What was run: skacq.frontend.front_end_lines at tt with the bench ring phases (the sines that
stand in for the ring's p1 and p3 in front of the four clk_buf) held at their mid level for the
first 2 ns, to let the channel's 4.4 ns delay pass with the samplers idle; 3.5 ns, max step 1 ps.

What failed: cki, ckib, ckq and ckqb did not stand still. All four rose through vdd/2 together at
0.50, 1.05 and 1.60 ns (about 1.8 GHz) until the phases started, and the run cost 23.2 CPU s
against 20.4 s for 3 ns with the clocks running from t = 0: nothing was saved.

Cause, as far as it was followed: with both inputs of a clk_buf at the same static level, each
self-biased input inverter sits at its trip point (RF holds it there at DC), where the chain's
gain is highest, and the buffer oscillates on its own. Not followed further: in the slice the
ring drives clk_buf from its start-up on; a clk_buf with a stopped ring would toggle near
1.8 GHz.

Fix (in the bench): the bench phases run from t = 0, each sine starting at its mid level so that
the clk_buf coupling capacitors take no offset at the operating point; the duty settles within
about 1 ns (cki's rising edges 268, 247, 249, 250 ps apart, then 250.0 ps).

## The votes deck's operating point

What was run: `op` of skacq.frontend.vote_deck (four samplers on bench data, four clk_buf from
the bench phases, the bbpd, `.option rshunt=1e8`) at tt.

What failed: dynamic gmin, true gmin and source stepping all failed ("trouble with node slp").

Cause: the one that doc/notes/lane-operating-point.md records for the analog part with the bbpd:
the bbpd's C2MOS flip-flops with clocks from clk_buf; each alone passes.

Fix (in skacq.frontend.votes): the operating point of the deck without the bbpd and its loads
converges; its nodes become `.ic` lines and the transient runs under `uic`, the bbpd from 0 V.
Its first cki edges set it; the first three cki periods of each counted segment are skipped.

Since then: the deserialiser's outputs are static and the decks that hold the bbpd start it
under `uic` (doc/notes/datapath-rshunt.md), so vote_deck has no `.option rshunt` either, in its
operating point or in its transient. Run without it: `python3 -m skacq.frontend --corner C --jobs
1` at tt, ss and ff, one after the other (votes 40.5, 34.8 and 34.0 CPU s). The operating point of
the deck without the bbpd converged at each corner as it had with the shunt (tt and ff by dynamic
gmin stepping; at ss dynamic and true gmin stepping failed and source stepping passed, with the
shunt and without it); it differs from the one with the shunt most on the samplers' tail nodes
ts, which float while the clocks are low (0.455 against 0.515 V at tt), and these are reset at
the first clock edge. The counts are those of the runs with the shunt (569d4f9), at every
corner: dn on 4 of 4 covered transitions and no up with the data 24.07 / 24.25 / 23.96 ps after
the edge clocks (tt / ss / ff), up on 4 of 4 and no dn with them 26.04 / 25.84 / 26.11 ps before
(with the shunt: 24.10 / 24.29 / 23.99 and 26.00 / 25.79 / 26.08 ps). At the 40 reads of each run
the votes sit closer to the rails than with the shunt: lowest high 0.6992 / 0.6638 / 0.7341 V
against 0.6983 / 0.6627 / 0.7332 V, highest low 0.0005 / 0.0007 / 0.0005 V either way.
