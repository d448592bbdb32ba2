switch_gate_bulk_off, attempt 3: changes aimed at the edge spikes
=================================================================

Row: worst gate-to-bulk voltage of any transistor of the sampling switch while
its gate is not past either diffusion, at most 1.98 V at fast_hot (switch
bench, schematic).

The two changes aimed at the edge spikes (``switch_terminal_v``, attempt 3) left
the figure at the supply, and were reverted.

Analysis: with the limit equal to the supply, an nfet whose three terminals sit
at vdd meets it only if no edge overshoots the rail by even a fraction of a
millivolt. A CMOS gate that drives a real load with real edges does not manage
that, so the row stays open in ``signoff/pending`` with its best figure,
1.9805 V.
