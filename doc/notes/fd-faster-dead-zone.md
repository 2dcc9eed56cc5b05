# fd_faster: a window as wide as real lone bits at ff, and how narrow it can be

What was run: `skacq.fdmeas.flag_rates` (front end, din_buf, both halves and fd_sw; the clock swept
from data 10 % slow to 10 % fast over one PRBS7 period) for din's lone bits at tt, ss and ff; the front
end alone (`front_end_lines`, 21.2 ns, din loaded with 1 fF); `skacq.fdmeas` window searches of
fd_faster with the end capacitor and the arming PMOS varied, at tt, ss and ff; DC sweeps and a
lone-bit transient of din_buf alone (bench input of +-40 and +-80 mV, 40 ps edges).

- Failure: the window (1.2 fF on dib1, 8-fin arming PMOS) was 121 to 122 ps wide at tt (120 ps at
  ss and ff by the old 2 ps grid), as wide as the narrowest lone bit that fd_faster sees at ff
  (121.0 ps), so up could come at lock there; tt and ss had 120.6 and 119.6 ps.
- Which width counts: fd_faster takes a data rise where din rises (rr: "saw 0", then din high)
  and a data fall where dinb rises (rf), so a lone '1' lasts from din's rise to dinb's rise and a
  lone '0' from dinb's rise to din's rise (skacq.fdmeas.lone_bits with dinb). On din alone the
  narrowest lone '1' at ff was 112.8 ps and the narrowest lone '0' 130.3 ps: din_buf's inverters
  switch away from its amplifiers' balance (input-referred +3.8 mV at ff, -1.0 mV at tt, -2.8 mV
  at ss, DC sweep), which delays din's rise and dinb's rise alike, so the detector does not see
  it. A tracking stage in din_buf (a PMOS with the mirror diode's current density against an NMOS
  current source) brought the offsets to +0.75, -0.03 and -0.86 mV and din's own lone bits to
  119.3 to 120.4 ps at ff, but moved the detector's widths by at most a ps (119.9 to 122.9 at ff,
  120.3 at ss) for 70 uA more: it was not kept.
- Cause: the window is T/2 less the start delay (the arming's release and a latch after cki
  rises) plus the end delay (after ckib rises). With 1.2 fF the end delay was as long as the
  start delay and moved with it; every gate delay is shortest at ff, so a shorter end makes the
  window widest at ff (with no capacitor: 13.5 to 130.6 ps there, up to 117.1 ps wide, against
  114.2 at tt and 110.7 at ss).
- Fix: no end capacitor and 7-fin arming PMOS (at tt the start 0.7 ps later and the end 0.8 ps
  earlier). Windows (skacq.fdmeas.windows, the widest of cki and ckq, '010' and '101'): 112.7 ps
  at tt, 109.2 at ss, 116.3 at ff; narrowest lone bit at lock (flag_rates, a sweep of -10 to
  +15 %): 120.4, 119.6 and 120.6 ps, within 0.5 ps from one sweep to another (the samplers'
  kickback moves din). The margin at ff, the corner that binds, is 4.2 ps, for jitter: the
  model's clock jitter (0.01 UI rms on each edge) makes the window's width jitter by 1.8 ps rms;
  300 ppm of rate error moves a lone bit by 0.04 ps. 8-fin PMOS would leave 3.4 ps at ff.
- What is left: the dead zone (data fast by less than (narrowest lone bit - window) / 125 ps: no
  up at all): 6.1 % at tt, 8.4 % at ss, 3.4 % at ff (skacq.fdmeas.dead_zone_edge_pct), set at each
  corner by how much narrower than the data the window is there. With gate delays after each
  clock edge the window can't narrow at ff against tt and ss; with these knobs the best
  (start delay less end delay of about 11.6 ps at tt) still leaves about 6 % at tt and 8 % at ss.
  Over the 16 ns sweep no up came at any corner, up to 15 % fast: at the rates this gives
  (a few hundredths of a pulse per ns) the sweep shows that none comes at lock, not the curve.

Later: with junction areas on every device the window narrowed to 105.4 ps at tt and got an end
capacitor of 1.0 fF (doc/notes/fd-faster-junctions.md).
