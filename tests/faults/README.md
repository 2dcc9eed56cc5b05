# tests/faults

Planted bugs: each a patch that a test applies to a copy of the project, never a switch in the
product; its first lines say that it is a deliberate test bug. None yet: the four faults of the
specification stand in signoff/pending (fault-circuit-1, fault-circuit-2, fault-logic,
fault-layout).
