# Sampler: SR latch straight on the StrongARM outputs gave hysteresis

What was run: `benches/blocks/sampler_res.sp` at tt, first version of `spice/sampler.sp` with a
NAND SR latch driven directly by the StrongARM outputs on/op.

What failed: after a +200 mV decision, a -10 mV input (and a -1 mV one) was resolved as a 1;
the sampler kept its previous decision for inputs under about 10 mV.

Cause: the NAND latch loads on and op with different capacitance depending on its state. With
q = 1, the NMOS of the other NAND sits on a conducting series device, so its gate sees the
channel to ground, while the gate on the q side floats on an off device. The output that had
fallen last was the lighter one and fell first again: a state-dependent offset.

Fix: one 1-fin inverter on each of on and op (their load no longer depends on the latch state,
both are in the same state during precharge), then a NOR SR latch on the active-high set/reset.
After the fix the same bench resolves +/-10 mV and +/-1 mV in both directions
(sampler_res: tres 11.5 ps for 10 mV, tau 2.1 ps, tt).
