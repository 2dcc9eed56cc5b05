# tests/faults

Planted bugs: each a patch that a test applies to a copy of the project (`patch -p1`), never a
switch in the product; its first lines say that it is a deliberate test bug.

| patch | part | the slip | what must fail |
|---|---|---|---|
| logic_vote_sign.patch | rtl/cdr_ctrl.sv | the summed votes of a word taken as dn minus up | the logic bench's failures row (logic_failures): the phase loop settles with the data samplers on the data's edges and raises lock while data errors go on |

Run on the link model with the fd_faster window ending on the clock's fall (the model study of
doc/notes/logic-acquisition.md, placeholder figures): eight of the nine loop cases fail with the
patch (every case that locks), none without it.
