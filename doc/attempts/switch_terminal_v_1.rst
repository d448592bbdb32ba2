switch_terminal_v, attempt 1: keeper, plate reset, boost and filled stacks
==========================================================================

Row: worst terminal voltage of any transistor of the sampling switch, at most
1.98 V at fast_hot (switch bench, schematic).

The first cut reached 2.43 V. A pfet keeper on the gate pulldown's guard node,
the bottom plate's reset moved after the gate is down, the boost capacitors
sized for about 0.8 vdd, a minimum device on each logic stack node and
delay inverters of minimum size with a MIM load (commit 6a21b5c; causes in
``doc/failures.rst``, "Device voltages in the bootstrapped sampling switch")
brought it to 2.171 V, set by edge spikes of 20 to 50 ps on the input leg's
guard device, on xconnect at turn-on and on gate outputs overshooting to 2.10 V.
This is the best figure (2.172 V in the ``.ci/run`` of commit 7655338).
