Simulation
==========

Every transistor figure of the coder comes from ngspice 45, started by
``signoff`` with one thread a run and fixed mismatch seeds. The controller runs
inside ngspice through d_cosim, compiled by Verilator, and meets the analog
netlist at XSPICE bridges, each of whose lines ends on a transistor inverter in
the block it drives. Two netlists carry the controller:

- the whole coder (``spice/dromu.spice``), in the coder, tone, zero-input and
  held benches and the forced-code deck of the levels bench;
- the cal core (``benches/cal_core.spice``), the coder without its bottom-plate
  switches and string, with every bottom plate on vss, in the cal, drift,
  power_up and reset benches, the offset deck of the levels bench and the
  calibration deck of the held bench.

The model and levels benches also run block decks that give the real-number
model its parameters, and the model then runs in Icarus.

Settings by bench
-----------------

The coder's configuration gives every deck ``xtrtol=7 reltol=3e-4`` and
``set num_threads=1``. A deck's own ``.option`` line follows signoff's and
overrides it. No deck sets chgtol, so every run keeps ngspice's 1e-14 C.

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 8 12 12 10

   * - Bench
     - Circuit
     - Tolerances
     - Bypass
     - Integration
     - Clock source
     - Bridges
   * - coder, tone, idle
     - whole coder
     - reltol 3e-4, xtrtol 7
     - no
     - trapezoidal
     - 1 ns edges, 50 Ohm
     - 0.2 ns in, 0.5 ns d_cosim, 1 ns out
   * - cal
     - cal core
     - reltol 3e-4, xtrtol 7
     - yes
     - trapezoidal
     - 1 ns edges, 50 Ohm
     - as the coder
   * - drift
     - cal core, calibration at 25 C and trim held at the corner
     - reltol 3e-4, xtrtol 7
     - yes, both decks
     - trapezoidal
     - 1 ns edges, 50 Ohm
     - as the coder
   * - power_up, reset
     - cal core; power_up from a 20 us supply ramp with ``uic``
     - reltol 3e-4, xtrtol 7
     - no
     - trapezoidal
     - 1 ns edges, 50 Ohm
     - as the coder
   * - levels
     - forced codes on the whole coder, offset on the cal core, then the model's
       block runs
     - reltol 3e-4, xtrtol 7; block runs as in model
     - no
     - trapezoidal, every opening of both decks stepped (below)
     - 1 ns edges, 50 Ohm
     - as the coder
   * - held
     - calibration on the cal core, then two held decks on the whole coder
     - reltol 3e-4, xtrtol 7
     - calibration only
     - trapezoidal for the calibration, Gear with every opening stepped for
       the held decks
     - 1 ns edges, 50 Ohm
     - 0.2 ns in, and 0.3 ns in the second held deck
   * - model
     - block runs (array, loads and noise, string, comparator toggle
       searches, pedestals, flip at R7), then Icarus
     - reltol 3e-4, xtrtol 7; toggle searches reltol 3e-5; pedestal runs
       reltol 1e-5, vntol 1e-10, abstol 1e-15
     - no
     - trapezoidal; Gear with every opening stepped in the flip run, at
       reltol 1e-4 and vntol 1 nV
     - 1 ns edges, 50 Ohm; 5 ns edges in the toggle searches
     - none; selects from sources with 1 ns edges (flip) or 5 ns (pedestals)
   * - switch
     - sampling switch on its loads, from a supply ramp with ``uic``
     - reltol 1e-5, vntol 1e-10, abstol 1e-15, trtol 1, gmin 1e-15
     - no
     - trapezoidal
     - 1 ns edges, 50 Ohm; controls with 5 ns edges through 1 kOhm
     - none
   * - startup
     - bias, AGND buffer and comparator from a 20 us supply ramp with ``uic``
     - reltol 3e-4, xtrtol 7
     - no
     - trapezoidal
     - none (pin held low)
     - none
   * - agnd_loop
     - operating point, loop gain, and a 12 us kick with 5 ns edges
     - reltol 3e-4, xtrtol 7
     - no
     - trapezoidal
     - none
     - none
   * - bias_loop
     - operating point and loop gain
     - reltol 3e-4, xtrtol 7
     - no
     - \-
     - none
     - none
   * - cap_array (the array's own configuration)
     - extracted array, AC at 1 MHz
     - ngspice defaults
     - no
     - \-
     - none
     - none
   * - ``comparator_tb.sp``, outside sign-off
     - comparator and bias block
     - reltol 3e-5
     - no
     - trapezoidal
     - 1 ns edges, 300 Ohm
     - none
   * - ``bias_tb.sp``, outside sign-off
     - bias block start-up and loop
     - ngspice defaults
     - no
     - trapezoidal
     - none
     - none

The bridges are the controller's: analog-to-logic bridges with 0.2 ns rise and
fall delays, the d_cosim instance with 0.5 ns, and logic-to-analog bridges with
1 ns edges and 1 fF of input load. rtl_bench and reset_x run in Icarus and the
flow bench in OpenROAD, with no ngspice.

The reasons for each setting:

- ``xtrtol=7`` undoes ngspice's cut of trtol to 1 in any deck with XSPICE
  devices, which had made the whole-coder runs 2.5 times slower. 7 is the usual
  analog value.
- ``reltol=3e-4`` because ngspice's default of 1e-3 moved the calibrated offset
  by 0.55 mV (below). Against 1e-4, 3e-4 kept every trim code and moved the
  calibrated offset by at most 0.032 mV (cal, two seeds at each corner), and
  left the levels figures at fast_hot within 0.001 dB, 0.001 step and
  0.001 mV, in half the time.
- Decks that read microvolts or a comparator's threshold are tighter still.
  The switch bench's pedestal and droop are tens of uV on 1 V, below the
  default tolerances, and the default gmin would put 1 pA per volt across every
  junction and swamp the leakage balance on ``top``. The model's pedestal runs
  take the switch bench's tolerances. The comparator bench and the model's
  toggle searches run at reltol 3e-5, because the default tolerances move the
  comparator's threshold by up to 1 mV.
- Device bypass skips a device whose terminal voltages moved less than the
  tolerances since the last iteration. It is set only in the decks that search
  for an offset or calibrate (cal, drift, and the held bench's calibration). In
  the cal bench it kept the trim codes and moved the calibrated offset by at
  most 0.012 mV (two seeds at each corner, two-frame search) in three quarters
  of the time. It is kept out of every deck whose figure is a code or a
  microvolt: it changed a code of the coder bench twice (below), and on the
  held deck at slow_cold it moved the two flip shifts from -5.38 and +19.9 uV
  to -9.15 and +25.3 uV (released-filter comparator of 7f1b374, measured
  against the input).
- The trapezoidal rule is ngspice's default and is kept in the long decks. The
  held decks and the model's flip run integrate by Gear, because the
  trapezoidal rule rings on the floating top plate after the opening (below).
- Every opening of a deck whose figures are microvolts on the held sample, or
  are combined with another deck's, is stepped: a source of breakpoints every
  10 ns from 0.2 to 1.2 us after each R7 strobe (``opening_steps`` in
  ``benches/decks.py``, 100 breakpoints an opening). The held bench, both decks
  of the levels bench (the forced codes' R7 strobes and every vote and search
  strobe of the offset deck) and the model's flip run use it, and each checks
  that every opening fell inside its stepped window. The levels bench refuses
  to combine its two decks unless they carry the same solver setting.
- The harness's clock has 1 ns edges through 50 Ohm, as a microcontroller's
  clock has, and costs 0.80 of the Newton iterations of the 5 ns edges used
  before (below).
- XSPICE bridges default to 1 ns delays, so the controller's bridges set their
  own. The held bench reruns with the analog-to-logic delays at 0.3 ns to show
  how far the solver alone moves its figures.
- chgtol stays at its default. 1e-13 moved the comparator's decisions, and
  1e-15 and 1e-16 kept some latches in place but cost more time (below), so
  the latches carry capacitors instead (*Design failures*, "The open latch set outside its
  opening").

Traps
-----

Controller outputs wider than 32 bits alias through d_cosim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first controller wrapper had one 62-bit output vector. In the whole coder
the array selects read back as a shifted copy of the low word, so the array
never followed the code. The shim that ngspice's vlnggen compiles tests each
output bit with ``1 << i`` on a 32-bit int, so bits 32 to 61 alias bits 0 to 29.
A 4-bit counter and an echo test had passed only because the aliased bits were
equal. The wrapper ``rtl/dromu_cosim.v`` now splits the outputs into words of
fewer than 32 bits (three since the trim has nine bits), named so that vlnggen
lists them in the order of the node list in ``spice/dromu.spice``.

Verilator misses a reset held low from time zero
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``rst_n`` low from the start of the transient, the Verilated controller
saw no falling edge of reset, so its asynchronous reset never fired and it ran
from its power-up register values. Icarus, which sees x to 0 as an edge, hid
this. The benches now give a power-on reset pulse (``rst_n`` high, low from
0.1 us to 1 us, then high), as a microcontroller's reset does.

A second co-simulation library crashes the run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first offset search was a small Verilog instrument in the bench, loaded by a
second d_cosim instance beside the controller. ngspice crashed at the start of
the transient, first with two Verilated libraries and then with Icarus beside
Verilator, while each works alone. Both libraries export the same entry points,
and the first one loaded serves both instances. The search now runs in the
deck's control section instead. It stops the transient after each frame's code,
moves the input source with ``alter`` and resumes.

The default tolerance moved the calibrated offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first run of the cal bench at the typical corner put the sign toggle at
-0.66 mV after calibration. The same deck with reltol tightened from ngspice's
default of 1e-3 to 1e-4 gave -0.11 mV, and with 3e-4 -0.08 mV. At 1e-3 the
Newton iterations on ``top`` and the comparator's inputs stop within about
0.9 mV of a node near VDD/2, which is six of the smallest steps. The
configuration then ran at 1e-4, and now runs at 3e-4 (settings above). The
offsets above were measured with ``xtrtol=7``, set in the same change.

Device bypass bends microvolt settling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Bypass took a quarter off the cal runs with the same trim codes and offsets
within 0.012 mV, but a whole CI run with it in every bench showed what it
costs elsewhere. The AGND loop bench's kick settled to 20 uV in 4.95 us instead
of 1.50 us at fast_hot, and that run took 11 minutes instead of 10 seconds. The
model's pedestal run at slow_cold read 22.2 uV instead of 3.4 uV. Bypass skips
a device whose terminals moved less than the tolerances, some 0.27 mV on a node
near VDD/2, which is too coarse for a microvolt settling figure. In the round of
2026-12-21, bypass in the coder bench changed one of its 16 codes at tt. Bypass
is therefore set only in the cal and drift benches and the held bench's
calibration.

A comparison read as a redirect
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first array bench took the larger of two ratio errors with ``>`` inside a
``let`` in the control section. ngspice read it as an output redirection, wrote
a file named ``worst`` and printed 0.008 % instead of 0.027 %. The bench now
takes the larger value as ``(a + b + |a - b|) / 2``.

The open latch set between two time points
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drift bench on the eight seeds (``make drift-seeds``, 2026-12-21) failed on
seed 7 held at 125 C at tt. ``top`` stayed at AGND through the first frame after
the reset that loads the trim. The sampling switch's open latch flipped set
2.5 ns into the clock input's falling edge five clocks after the reset's
release, with its set input, its clear input and ``arm`` all steady, and kept
the series switch open until both legs went off at the end of that frame.

The run was repeated on commit 54dee5e (``signoff sim`` of the drift bench at tt,
125 C, eight seeds), and seed 7 failed again, frame 3's ``top`` 2.135 mV from
its input. Its held deck was rerun alone with signoff's ngspice settings and
the latch's nodes saved. Between two accepted time points 0.35 ns apart,
``opened`` goes from 0.000 to 1.394 V and ``opened_n`` from 1.800 to 0.385 V,
and the next points ring about the new state (1.892, 1.781, 1.801 V), while
both supplies are ideal sources and the latch's inputs stay within 1 mV of
vdd. With steady inputs and ideal rails nothing in the circuit can drive a
cross-coupled latch across its threshold, so the jump is the solver's. Most
likely the Newton solution of that time point lands on the latch's other
stable state, and because the latch's nodes carry only a few fF, the step's
charge stays under the truncation-error floor (chgtol) and is accepted. A node
of 2 fF that swings 1.8 V moves 3.6e-15 C, against the default chgtol of
1e-14 C.

- Without device bypass the deck does the same one clock later (46.88 us
  instead of 39.07 us, the same values at the same offsets from the edge).
- The full deck tracks, with only the two frames' real openings, at reltol 1e-4
  and with Gear integration at reltol 3e-4. The option ``newtrunc`` changed
  nothing (the same 7316 time points).
- chgtol at 1e-16 kept the latch in place on every seed of the drift bench at
  tt and 125 C (2026-12-21), at roughly 1.3 to 1.5 times the run time.
- The same bench with Gear in signoff's options (a study copy, tt, 125 C,
  eight seeds) tracked on every seed, with the same trim codes as the
  trapezoidal runs and offsets within 0.032 mV of them. Gear took 1.37 times as
  long on the first 0.25 ms of the coder deck at tt (211 s against 154 s) and
  reltol 1e-4 twice as long (the reltol study of the cal bench), against a CI
  already over its time, so neither was adopted.

The benches' frame reader fails a run whose ``top`` is stale before a sample,
so this case stopped its run rather than passing as a figure. A flip at another
moment, for instance during the trim votes, would not be caught that way. The
fix, 14 fF on each latch node, is in *Design failures*, "The open latch set
outside its opening".

The open latch set early across the opening delay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The latch capacitors did not stop a second flip, found while looking for the
held shift of the opening (below). A deck of the cal core at tt with the trim
loaded and the input at AGND, with the latch's nodes saved, showed the open
latch set 0.1 to 0.25 us after R7 in every frame, while ``set_n`` stayed high
until 0.6 us. The solver stepped 40 to 64 ns at once across the slow crossing
in the opening delay, and with ``armed`` high the latch ended that step set.
The same deck on commit be3d3ca did the same, so every frame of every bench had
sampled early by up to 0.25 us. Gear integration, reltol 1e-4, reltol 1e-5 and
chgtol 1e-16 each still set it early. chgtol 1e-15 did not, at 1.39 times the
time. The fix, a clear held from each rising clock edge until the delay has
run, is in *Design failures*, "The open latch set outside its opening".

The resolved StrongARM found in its other state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the ``.ci/run`` of commit 7655338 the coder bench at tt stopped at frame 16,
the first zero-input frame after the -0.571 V frame. ``top`` tracked the input
through R7, was kicked by about 500 mV some 0.42 us after R7 with the switch
still closed, and was still 24 mV off when the switch opened, so the frame
reader refused the frame. Two decks of the whole coder with the reset trim code
(256) loaded did not show it, because that code leaves the comparator 2 mV from
balance. With the code that the coder's own calibration found at tt (254, from
a run of the coder deck to 0.81 ms), the same deck, a -0.571 V frame and then
0 V, showed the kick in every zero-input frame (``signoff sim`` of a scratch
deck at tt, schematic blocks with the extracted array, 2026-12-22).

At each R7 the StrongARM resolved negative within 5 ns, as at R1 to R6, and
held with ``ck`` high. Between two time points 378.6 and 424.1 ns after the
edge it was then found in the other state, with its inputs steady (``pre_n`` -
``pre_p`` at +0.40 mV). ``q`` and ``out`` followed, the rest level moved, and
the array put 497 mV on ``top`` 0.17 us before the opening. A resolved latch
with ``ck`` high has no path to change state, so the jump is the solver's. A
real decision cannot come that late either. At 0.40 mV between the preamp's
outputs the latch resolved in about 5 ns, and its outputs parted with a time
constant of about 0.6 ns, so a decision 0.4 us late would need a start some
650 time constants closer to balance, a factor of e^-650.

The same deck was clean with chgtol at 1e-15 (1.9 times the time points) and
with reltol at 1e-4 (1.7 times). The fix, 14 fF on each StrongARM output, is in
*Design failures*, "The coder at tt was kicked after R7 in its zero-input
frames".

The solver steps across the opening (open)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The levels bench at tt put the positive first level at 0.47 units and the
negative one at 1.50, a shift of about 37 uV common to both polarities on the
held sample against the tracking decision that the calibration then trimmed.
The cal-core deck of the previous trap shows the same step on ``top``, +36.7 uV
at the opening, in every frame and at reltol 3e-4, 1e-4 and 1e-5 alike. The
switch bench, which holds the sampling switch alone on a capacitor, puts its
pedestal at AGND at 3 to 5 uV at the three corners.

In the whole coder at tt with the trim loaded (schematic blocks with the
extracted array, 14 fF on the StrongARM outputs, 2026-12-22), the time point
before each opening lay 15 to 90 ns before it. ``ck_late``, the open latch, the
series gate's fall and the pedestal compensation all happened inside one step,
and the held top sat 36.1 to 36.7 uV above zero input. With chgtol at 1e-15 or
reltol at 1e-4 the step across was still 18 to 54 ns, and the held top
36.3 uV. The same deck with a source of 2000 breakpoints 0.1 ns apart around
one opening, which forces that many time points, held the top at +1.39 uV,
within the switch bench's few uV. The logic nodes of the opening carry less
charge than the time-step control resolves, so it never sees them switch. The
breakpoints cost some 8800 time points for one opening (15289 up to 380 us
against 6452 without them), far more than CI can spend at every opening.

Every whole-coder and cal-core bench therefore puts about 35 uV more pedestal
at AGND on each held sample than the circuit gives. The calibration votes on
held samples, so in simulation and in the circuit alike the trim centres the
decision that sets the idle code, with whatever pedestal there is. The tracked
offset in the cal rows carries the simulated 35 uV, so the circuit's offset
after calibration should sit about 35 uV lower than those figures. The row
``opening_step`` in ``signoff/pending`` keeps this open. Gear also brings the
held top within a few uV of the switch bench (next trap), and no run has yet
separated the two causes.

The trapezoidal rule rings on the floating top plate (open)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the sampling switch opens, ``top`` floats on 26 pF, and with steps of 0.2
to 0.5 us the trapezoidal rule can ring on it. In the zero-input bench at
slow_cold (seed 6, commit d70ebec, 2026-12-22, schematic blocks with the
extracted array) ``top`` zig-zagged between -20 and -100 uV for 3 us after the
opening of a frame whose decision flipped at R7. In the zero-input runs of that
commit at the three corners, the steady held top sat +21, +36 and +60 uV above
zero input at slow_cold, tt and fast_hot, against 3 to 5 uV in the switch
bench. The offset rows carry that error, 60 uV (0.8 units) at fast_hot.

The same slow_cold deck was rerun with the input stepped so that the decision
flips at R7:

- The trapezoidal rule held the flip frame 17 uV above the others, which sat at
  +21 uV.
- ``xmu=0.45``, which damps the trapezoidal rule, held it 9 uV below them, for
  2 % more time points.
- Gear held the others at +1.0 to +1.6 uV, as the switch bench does, and the
  flip frame at +47.7 uV, for 1.6 times the time points.

Part of the 46 uV or so between Gear's flip frame and the others is the
circuit's (*Design failures*, "The held top moved after a flip at R7").

The held bench (whole coder, trim loaded, eight frames) was then run with each
setting at slow_cold and, where noted, at the other corners (2026-12-22,
circuits of commits d70ebec to 7f1b374, schematic blocks with the extracted
array):

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Setting
     - Held top at zero input, and what else it showed
   * - trapezoidal, openings not stepped
     - +21 to +60 uV over the corners, as in the zero-input bench
   * - Gear, openings not stepped
     - -180 to +7 uV from frame to frame: Gear alone does not resolve the
       opening either
   * - trapezoidal, openings stepped
     - +23 uV at slow_cold and +36 uV at tt: the ringing starts once the steps
       grow again after the stepped window; erratic at fast_hot, where the
       bridge-delay rerun moved a figure by 28.7 uV and two zero-input frames
       coded the first step
   * - Gear, openings stepped
     - +2.0 to +3.2 uV at slow_cold, within the switch bench's 3 to 5 uV;
       over the three corners +0.2 to +4.9 uV, and the bridge-delay rerun
       moved no figure by more than 0.33 uV against AGND (``make
       held-scatter`` on the circuits of commit 0b270ca)

The held bench therefore integrates by Gear with every opening stepped, which
cost about 560 CPU-s for its eight frames at slow_cold, and the model's flip
run does the same. The long decks keep the trapezoidal rule, which costs less
(see Run time), and the levels bench steps its openings but keeps the
trapezoidal rule in both of its decks, so that the two carry the same setting.
The offset rows of the cal and drift benches still carry the ringing, so the
case stays open.

Device bypass in the coder bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Bypass changed one of the coder bench's 16 codes at tt on 2026-12-21 and was
taken out. On the coder deck of commit d70ebec at tt it took 0.64 of the time
with the same time points (table under Run time), and on the coder bench of
commit 7f1b374 (released-filter comparator) at tt it kept every code in 455
CPU-s against 776 s, so the coder, tone and zero-input benches took it again.
In the ``.ci/run`` of commit 6066a4d (fixed filter again, 2026-12-22) the
coder bench at tt then coded frame 2, +75.8 units, as 0x00, -8159 units: the
switch opened with ``top`` 5.57 mV above AGND as it should, and ``top`` then
sat 591 mV below AGND, the rest having moved to the negative side after the
opening. slow_cold and fast_hot coded every frame within 0.037 allowance.
Whether a code is right under bypass depends on the circuit around the latch,
so bypass is out of every deck that reads a code.

Bridge delays move the held top
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the coder deck of commit d70ebec at tt with the trim loaded, run to 0.5 ms
(2026-12-22, schematic blocks with the extracted array), ``top`` at settled
instants moved by up to 11 uV when only the bridges' delay changed from 0.2 ns
to 1 ps. That is the scatter of a single instant in these benches, against
held-sample rows of 10 uV. The held bench therefore averages over a window and
over two frames of each kind, and reruns its decks with the analog-to-logic
delays at 0.3 ns. Row ``held_scatter`` holds the change of each held figure
under 2 uV.

Run time (open)
~~~~~~~~~~~~~~~

A whole coder on transistors with the controller ran at about 8 minutes per
simulated millisecond at first, so the 24 runs of the cal bench alone would
have taken over an hour on eight cores. The time goes into the hundred or so
time points that every clock edge costs across some 350 transistors. Three
changes brought it down:

- The offset benches (cal, drift and the offset part of levels) run the cal
  core, because the bottom-plate switches and string move only after the sign
  decision that those benches measure.
- The toggle search moves the input by halving steps from the deck's control
  section, so it needs 8 frames where a ramp needed 16.
- The comparator's 64 trim units became one instance a bit, with the kit's
  ``mult`` scaling their mismatch as for averaged units.

With the 26 pF array and the revised sampling switch the whole CI still took 70
minutes. Profiling a cal run at tt showed 124 accepted and 41 rejected time
points a clock, five in six of them within 120 ns of a clock edge, and three
quarters of the time in device evaluation. A trtol of 20 halved the points but
wrecked the comparator's decisions (trim codes of 0 and 63, an offset at the
reset code of -7.8 mV), so it was dropped. The searches after calibration now
decide at the strobes of two frames instead of at six frames' sign bits. Each
deciding strobe (R1, R3, R5 and R7) follows one at the same input, and both
frames' ``code7`` must agree with R7. On two seeds at each corner this gave the
same trim codes and offsets within 0.042 mV of the six-frame search, in 167
clocks a cal run instead of 232. Bypass in the offset benches took another
quarter off.

A fifth round (2026-12-21) found no solver setting that keeps the figures.

- Raising chgtol to 1e-13 took 0.61 of the time of a whole-coder run, but on the
  cal bench at two seeds a corner it moved the offset at the reset code by up to
  3.6 mV and the trim by up to 20 codes. The comparator's decision depends on
  the truncation error of its small nodes, which chgtol sets.
- Gear integration took 1.37 times as long on the same coder deck, and a limit
  on Newton iterations (itl4) changed no time point.
- Bypass in the coder bench changed one of its 16 codes at tt, and two segments
  in one hold of the levels bench moved the first level by 0.16 units.
- Running the levels bench's forced frames in two decks and the model bench's
  block runs side by side made the CI slower, 65 minutes. signoff already keeps
  eight runs going, so the extra processes only slowed the whole-coder runs
  that end it, to about 40 minutes. With the second levels deck taken out again
  the CI took 56 minutes, of which the planted faults took 3 instead of 7.

The rows then needed some 350 CPU-minutes of ngspice (an estimate from the
runs' times).

A sixth look (2026-12-22) profiled the first 60 us of the coder deck at tt on
the design with the nine-bit trim and the held votes (``rusage all``, one run
alone). It took 1368 time points, of them 349 rejected, and 9449 Newton
iterations, with 17.3 of 21.9 s in loading the matrix, that is in device
evaluation. A limit of 20 or 40 Newton iterations a point (itl4) gave the very
same 9449 iterations, so no point fails to converge. abstol at 1e-10 took 4 %
fewer. Gear and chgtol at 1e-15 took more points, and bypass took 28 % off the
time. With 3024 equations and 498 transistors (145 in the sampling switch, 135
in the nine DAC switches, 129 in the comparator, 45 in the string's tap mux, 44
in the rest, counted from the run's netlist) a point costs about 16 ms whatever
the setting, and the rows needed some 450 CPU-minutes of it (the ``.ci/run`` of
commit 7655338).

The coder deck of commit d70ebec at tt with the trim loaded was then run to
0.5 ms with each setting, side by side on one machine (2026-12-22). It took
8778 accepted and 3077 rejected time points and 78867 Newton iterations (6.7 a
point) in 147 s. Of the 137 accepted points a clock, 110 fall within 40 ns
after the two clock edges.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Setting
     - Against the deck as it was
   * - device bypass
     - the same points, half the load time, 0.64 of the time
   * - clock source with 1 ns edges instead of 5 ns
     - 0.80 of the iterations
   * - both
     - 0.53 of the time
   * - Gear
     - 1.23 times the time, 1.5 times the accepted points
   * - Gear with bypass and 1 ns edges
     - 0.73 times the time, ``top`` at settled instants within 0.2 uV median
       and 36 uV at worst of Gear alone
   * - reltol 1e-3
     - half the points, and a different decision somewhere (70 mV on ``top``)

The harness's clock now has 1 ns edges, the coder deck lost its four trailing
zero-input frames (which the held bench's zero-input frames replace), and the
model's flip run stops each frame at F8. The ``.ci/run`` of commit a0bf1cc
(2026-12-22) still cost 269 reference units, more than the 206 or so of
d70ebec, because the held bench, the flip run and the stepped openings of the
levels bench add more than these save (next section). The same CI also
depends on the machine. The ``.ci/run`` of commit d70ebec took 30 min 51 s and 212
CPU-minutes alone on one 8-core machine on 2026-12-22, and that of commit
84f0324 94 min 54 s and 670 CPU-minutes alone on another of the same kind the
same day (08:19 to 09:53 UTC). The work is therefore counted by bench and the
CPU time given in reference units (next section). The row ``ci_time`` stays
open in ``signoff/pending``.

A limit in seconds stopped a block run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the levels sweep on the eight seeds of commit afe1f25 (``make
levels-seeds``, 2026-12-22) the nominal run stopped because one of the model's
block runs, sharing 8 cores with eight other levels runs and their own block
runs, took over the 300 s that ``benches/model_params.py`` allowed it. A limit
in seconds depends on the machine's load, so it is gone, as is the 600 s limit
of the Icarus steps. signoff's time-out of each bench still stops a run that
hangs.

Work and CPU time by bench
--------------------------

Every ``.ci/run`` ends with a table of the simulation work of each
configuration. For each bench it gives the number of ngspice runs and the sums
of their accepted time points, rejected time points and Newton iterations,
read from the ``rusage`` report that every deck prints after its last analysis
(``tools/sim_work.py``). ngspice counts on through every stop and resume, so a
deck prints exactly one report. These counts do not depend on the machine or
its load.

CPU time is given in reference units: the CPU-seconds of ``.ci/run`` over the
median of three timings of the project's reference deck (the switch bench of
commit d70ebec at tt, as signoff wrote it, which never changes with the
project), both taken by hand on the same machine with nothing else running. CI does not take the reference timing
itself.

On 2026-12-22 the reference deck took 61.6, 61.1 and 50.0 CPU-s alone on the
machine that then ran the ``.ci/run`` of commit a0bf1cc alone (22:46 to 23:28
UTC, fresh clone, empty HOME): 41 min 40 s of wall time and 16458 CPU-s
(``/usr/bin/time -v``), that is 269 units against the budget of 120. Its work
table:

.. list-table::
   :header-rows: 1
   :widths: 40 10 15 15 20

   * - bench
     - runs
     - accepted points
     - rejected points
     - Newton iterations
   * - cal (eight seeds at each corner)
     - 24
     - 600,820
     - 198,275
     - 4,098,114
   * - levels
     - 39
     - 625,753
     - 101,518
     - 2,613,506
   * - model
     - 33
     - 340,064
     - 38,314
     - 1,129,456
   * - model under the planted fault rstring_top_on_vdd
     - 33
     - 340,262
     - 38,320
     - 1,131,850
   * - coder
     - 3
     - 164,282
     - 51,329
     - 1,067,421
   * - drift
     - 12
     - 148,338
     - 46,433
     - 1,027,822
   * - held
     - 6
     - 160,733
     - 52,163
     - 995,609
   * - switch
     - 3
     - 155,297
     - 34,590
     - 649,891
   * - tone
     - 1
     - 35,442
     - 11,150
     - 244,662
   * - reset and power_up
     - 2
     - 50,034
     - 16,104
     - 346,736
   * - agnd_loop (with its fault), startup, bias_loop
     - 12
     - 38,714
     - 94
     - 80,580
   * - total
     - 168
     - 2,659,739
     - 588,290
     - 13,385,647

By the elapsed times that the runs report (eight runs shared the cores), the
levels bench took 38 % of the simulation, the coder 15 %, the model 14 % and
6 % more under its fault, cal 12 %, held 4 %, and drift and tone 4 % each. In
each levels run the forced deck took about 1100 s and the repeated flip run
500 to 650 s of elapsed time. The CI of commit 6066a4d, with bypass in the
coder and tone decks and the flip run's frames at 16 clocks, cost 288 units
(17617 CPU-s, 48 min 57 s) on the same machine.

