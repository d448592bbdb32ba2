switch_terminal_v, attempt 3: changes aimed at the edge spikes
==============================================================

Row: worst terminal voltage of any transistor of the sampling switch, at most
1.98 V at fast_hot (switch bench, schematic).

Two further changes aimed at the 20 to 50 ps edge spikes made the spikes
larger, and were reverted.

Analysis: at fast_hot the limit equals the supply, 1.98 V. Any device that a
rail-to-rail edge drives sees the supply plus the edge's overshoot, and a
bootstrapped switch, which puts a boosted gate against a diffusion at the
opposite rail while it turns, adds its own charge sharing on top. An offline
read of the same switch run put the worst level held for 0.5 ns at 1.986 V.
The row stays open in ``signoff/pending`` with its best figure, 2.172 V.
