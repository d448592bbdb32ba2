switch_gate_bulk_off, attempt 1: keeper, plate reset, boost and filled stacks
=============================================================================

Row: worst gate-to-bulk voltage of any transistor of the sampling switch while
its gate is not past either diffusion, at most 1.98 V at fast_hot (switch
bench, schematic).

The changes of commit 6a21b5c (keeper on the guard node, plate reset after the
gate, boost at about 0.8 vdd, filled logic stacks) left the figure at 1.9805 V:
an off nfet of the set gate (xset.xn1) with its gate and both diffusions at
vdd carries the supply plus 0.5 mV of edge overshoot to its bulk. No boosted
gate is involved. This is the best figure (the ``.ci/run`` of commit 7655338).
