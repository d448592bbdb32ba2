Design failures
===============

Each failure met while building the coder, with its cause and the fix.

Controller words wider than 32 bits read back wrong through d_cosim
-------------------------------------------------------------------

The first controller wrapper had one 62-bit output vector. In the whole coder
the array selects read back as a shifted copy of the low word, so the array
never followed the code. The shim that ngspice's vlnggen compiles tests each
output bit with ``1 << i`` on a 32-bit int, so bits 32 to 61 alias bits 0 to 29.
A 4-bit counter and an echo test had passed only because the aliased bits were
equal. The wrapper ``rtl/dromu_cosim.v`` now splits the outputs into two words
of at most 32 bits (``out_hi``, ``out_lo``); vlnggen lists them in that order,
so the node list in ``spice/dromu.spice`` kept its order.

Controller not reset in Verilator when reset is low from time zero
------------------------------------------------------------------

With ``rst_n`` low from the start of the transient, the Verilated controller
saw no falling edge of reset, so its asynchronous reset never fired and it ran
from its power-up register values. Icarus, which sees x to 0 as an edge, hid
this. The benches now give a power-on reset pulse (``rst_n`` high, low from
0.1 us to 1 us, then high), as a microcontroller's reset does.

A second co-simulation library crashes the run
----------------------------------------------

The first offset search was a small Verilog instrument in the bench, loaded by a
second d_cosim instance beside the controller. ngspice crashed at the start of the
transient, first with two Verilated libraries and then with Icarus beside
Verilator; each works alone. Both libraries export the same entry points, and the
first one loaded serves both instances. The search now runs in the deck's control
section instead: it stops the transient after each frame's code, moves the input
source with ``alter`` and resumes.
