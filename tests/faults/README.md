# tests/faults

Planted bugs: each a patch that signoff's faults check applies to a copy of the project (`patch
-p1`), never a switch in the product; its first lines say that it is a deliberate test bug. Each is
listed as a `[[fault]]` of signoff/skacq.toml with the row that must turn from pass to fail; the
figures that each slip gave are in its own first lines, with the run that gave them.

| patch | part | the slip | what must fail |
|---|---|---|---|
| logic_vote_sign.patch | rtl/cdr_ctrl.sv (logic) | the summed votes of a word taken as dn minus up | the logic bench's failures row (logic_failures): the phase loop settles with the data samplers on the data's edges and raises lock while data errors go on |
| bias_dac_mirror.patch | spice/bias_gen.sp (circuit, carried by the model) | the degenerated mirror that copies the reference into the DAC's current (NMD) drawn with three times its resistor (923.1 ohm in place of 307.7), the value of a copy at a third of its size | the model's unlocked starts (unlocked_starts): the ring runs far below its bands, so that the logic finds no lock from any start |
| sampler_pair_side.patch | spice/sampler.sp (circuit) | one side of the sampler's input pair left at the 12 fins of an earlier sizing while the other has 32 | the sampler bench's offset (sampler_offset) |
| flow_hold_repair.patch | flow/config.mk, flow/post_cts.tcl (layout) | the hold repair dropped from the flow to save run time | the flow bench's hold slack at the fast corner (flow_hold_fast) |

Whether each is caught is the faults check of a whole `signoff run signoff/skacq.toml`: the
datasheet's section on planted faults gives each slip's figures in the run of the results table.
