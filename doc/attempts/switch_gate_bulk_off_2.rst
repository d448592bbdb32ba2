switch_gate_bulk_off, attempt 2: a weaker gate pulldown
=======================================================

Row: worst gate-to-bulk voltage of any transistor of the sampling switch while
its gate is not past either diffusion, at most 1.98 V at fast_hot (switch
bench, schematic).

The weaker pulldown of the boosted gate (``switch_terminal_v``, attempt 2) left
the figure at the supply, and it was reverted.
