switch_terminal_v, attempt 2: a weaker gate pulldown
====================================================

Row: worst terminal voltage of any transistor of the sampling switch, at most
1.98 V at fast_hot (switch bench, schematic).

A weaker pulldown of the boosted gate, to slow the turn-off edge that spikes the
guard device, gave 2.11 V at slow_cold but 2.39 V at fast_hot, and the slower
opening broke the pedestal. It was reverted.
