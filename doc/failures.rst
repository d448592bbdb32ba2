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
equal. The wrapper ``rtl/dromu_cosim.v`` now splits the outputs into words of
fewer than 32 bits (three since the trim has nine bits), named so that vlnggen
lists them in the order of the node list in ``spice/dromu.spice``.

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

Solver tolerance moved the calibrated offset
--------------------------------------------

The first run of the cal bench at the typical corner put the sign toggle at
-0.66 mV after calibration. The same deck with reltol tightened from ngspice's
default 1e-3 to 1e-4 gave -0.11 mV, and with 3e-4 -0.08 mV. At 1e-3 the Newton
iterations on ``top`` and the comparator's inputs stop within about 0.9 mV of a
node near VDD/2, which is six of the smallest steps. Every configuration now runs
with ``reltol=1e-4``. In the same change ``xtrtol=7`` undoes ngspice's cut of
trtol to 1 in any deck with XSPICE devices, which had made the whole-coder runs
2.5 times slower; the offset above was measured with it.

Whole-coder runs too slow for the sign-off
------------------------------------------

A whole coder on transistors with the controller ran at about 8 minutes per
simulated millisecond, so the 24 runs of the cal bench alone would have taken
over an hour on eight cores. The time goes into the hundred or so time points
that every clock edge costs across some 350 transistors. Three changes brought
it down: the offset benches (cal, drift and the offset part of levels) run a
core without the bottom-plate switches and string, whose moves come after the
sign decision they measure (``benches/cal_core.spice``); the toggle search moves
the input by halving steps from the deck's control section, so it needs 8 frames
where a ramp needed 16; and the comparator's 64 trim units became one instance a
bit, with the kit's ``mult`` scaling their mismatch as for averaged units.

With the 26 pF array and the revised sampling switch the whole CI still took
70 minutes. Profiling a cal run at tt showed 124 accepted and 41 rejected time
points a clock, five in six of them within 120 ns of a clock edge, and three
quarters of the time in device evaluation. A trtol of 20 halved the points but
wrecked the comparator's decisions (trim codes of 0 and 63, an offset at the
reset code of -7.8 mV), so it was dropped. The searches after calibration now
decide at the strobes of two frames instead of at six frames' sign bits: each
deciding strobe (R1, R3, R5 and R7) follows one at the same input, and both
frames' ``code7`` must agree with R7. On two seeds at each corner this gave the
same trim codes and offsets within 0.042 mV of the six-frame search, in 167 clocks
a cal run instead of 232. Device bypass took another quarter off, with the same
trim codes and offsets within 0.012 mV, but a whole CI run with it everywhere
showed what it costs elsewhere: the AGND loop bench's kick settled to 20 uV in
4.95 us instead of 1.50 us at fast_hot, and that run took 11 minutes instead of
10 seconds, and the model's pedestal run at slow_cold read 22.2 uV instead of
3.4 uV. Bypass skips a device whose terminals moved less than the
tolerances, some 0.27 mV on a node near VDD/2, which is too coarse for a
microvolt settling figure. It is now set in the cal and drift benches only.

A fifth round (2026-12-21) found no solver setting that keeps the figures.
Raising chgtol to 1e-13 took 0.61 of the time of a whole-coder run, but on the
cal bench at two seeds a corner it moved the offset at the reset code by up to
3.6 mV and the trim by up to 20 codes, so the comparator's decision depends on the
truncation error of its small nodes, which chgtol sets. Gear integration took 1.37
times as long on the same coder deck, a limit on Newton iterations (itl4) changed no time point, bypass
in the coder bench changed one of its 16 codes at tt, and two segments in one
hold of the levels bench moved the first level by 0.16 units. Running the
levels bench's forced frames in two decks and the model bench's block runs side
by side made the CI slower, 65 minutes: signoff already keeps eight runs going,
so the extra processes only slowed the whole-coder runs that end it, to about
40 minutes. With the second levels deck taken out again the CI took 56 minutes,
of which the planted faults took 3 instead of 7. The rows need some 350 CPU-minutes of ngspice
(an estimate from the runs' times), so only a faster clock of simulation can
bring the CI to 30 minutes; the row stays open in ``signoff/pending``.

A sixth look (2026-12-22) profiled the first 60 us of the coder deck at tt on
the design with the nine-bit trim and the held votes (``rusage all``, one run
alone): 1368 time points, of them 349 rejected, 9449 Newton iterations, and
17.3 of 21.9 s in loading the matrix, that is in device evaluation. A limit of
20 or 40 Newton iterations a point (itl4) gave the very same 9449 iterations, so
no point fails to converge; abstol at 1e-10 took 4 % fewer. Gear and chgtol at
1e-15 took more points. Bypass took 28 % off the time, with the cost to
microvolt settling recorded above. With 3024 equations and 498 transistors
(145 in the sampling switch, 135 in the nine DAC switches, 129 in the comparator,
45 in the string's tap mux, 44 in the rest; counted from the run's netlist)
a point costs about 16 ms whatever the setting, and the rows need some
450 CPU-minutes of it (the .ci/run of commit 7655338), so the row stays missed.

Input read at the pin instead of the source
-------------------------------------------

The first cal runs at slow_cold put the calibrated offset of two seeds at -0.57
and -0.50 mV, and their sign looked non-monotonic (an input of -0.99 mV coded
positive). The benches read the input as the pin voltage at the instant the
sampling switch opens, and at that instant the switch's own turn-off charge
moves the pin by up to 1 mV through the 1 kOhm source. The sample on ``top`` is
not affected. The benches now read the input at the source behind the 1 kOhm,
which is the signal the coder is asked to convert; the same runs then give
-0.12 to +0.10 mV at slow_cold, monotonic.

First-level row read the offset as a DAC error
----------------------------------------------

The project row on the first decision level, added for the design review's
bias-capacitor finding, first read code (0,1) as the specification defines a
level, the DAC output plus the calibrated offset, on its own polarity. The CI
run of 2026-12-20 gave -0.92 units at tt, against a window of 0.5 to 1.5 units,
because a calibrated offset of -0.10 mV (1.4 units) sits inside the window's
half-unit width. The specification's own rows cover the level with the offset
(``levels_low``, 0.25 mV there). The review's case is the DAC's first step, which
a bias capacitor moving with the trial puts at 3 units on both polarities. The
bench now prints that step, measured from the sign boundary and averaged over
the two polarities, so that a shift common to both drops out: 0.985 units at tt
from the records of the same run.

Sampling path left open through the calibration after power-up or a reset
-------------------------------------------------------------------------

The open latch of the sampling switch clears only while both of its legs are
off, and the controller held the AGND leg on from reset until ready. A run of
the power-up bench at slow_cold with that controller (20 us supply ramp with
``uic``, the latch tilted set by 50 fF on one of its nodes, nominal devices)
kept the latch set through all 78 votes. The top plate stayed 1 mV above vss,
every vote went one way, and the trim ended at 63, where the comparator bench
puts the offset at -7.1 mV. The reset bench at tt (trim loaded, input 0.3 V
above AGND, reset 0.8 us after the second frame's opening) ended at trim 0 for
the same reason. Both runs still printed a toggle within 0.01 mV, because the
first frame after ready was coded from the stale top plate and the halving
search took it for the sign boundary.

The controller now keeps both legs off while reset is asserted and for two wait
clocks after it, which clears the latch and charges the AGND leg's boost
capacitor, and only then turns the AGND leg on. The frame reader fails any frame
whose top plate was more than 1 mV from the input just before the sample, so a
stale top can no longer pass as a toggle. With the new controller the same two
runs calibrate to trim 32 (nominal devices), and the rows ``cal_from_power_up``
and ``cal_after_reset`` keep both cases.

Trim reference loop short of margin at fast_hot
-----------------------------------------------

The first loop bench of the bias block's trim reference (schematic) gave 54.0 deg and 7.0 dB
at fast_hot (67.1 deg and 11.3 dB at tt). The zero resistor was two segments
(42 kOhm), below 1/gm of the output pair at every corner (57 kOhm at slow_cold,
65 kOhm at tt, 76 kOhm at fast_hot), which left a right-half-plane zero near
8 MHz, about twice the 3.6 MHz unity-gain frequency. Four segments keep the
resistor above 1/gm at every corner and move the zero into the left half plane
without changing the DC current. The loop now has 76.2 deg and 15.6 dB at
fast_hot.

Top-plate wiring of the drawn array
-----------------------------------

The first drawing joined the top plates by a met4 bar along each row and one line
over the middle column gap. The units beside that line (C0, C1, the bias
capacitor and half of C3) took 2.0 to 2.35 fF each from the top wiring against
1.8 fF for the others, which left C7 0.45 % short of 128 C0 on the extraction. A
met4 line along every column gives each unit the same top wiring (1.59 to
1.63 fF), and the worst ratio error fell to 0.03 %. A full met4 mesh (rows and
columns) then raised the parasitic of top to 61.4 fF, because the row bars lie
over 240 more gaps where they see the substrate. The column lines are now joined
along the north row only, which gives 38.3 fF.

Comparison read as a redirect in a bench
----------------------------------------

The first array bench took the larger of two ratio errors with ``>`` inside a
``let`` in the control section. ngspice read it as an output redirection, wrote a
file named ``worst`` and printed 0.008 % instead of 0.027 %. The bench now takes
the larger value as ``(a + b + |a - b|) / 2``.

Device voltages in the bootstrapped sampling switch
---------------------------------------------------

The switch bench was given a table of every transistor of the cell and now prints
the worst terminal voltage and the worst gate to bulk of an off device, from a
supply ramp through tracking, opening and hold at AGND +- 0.6 V on the 26 pF
array (schematic, ``signoff sim`` at each corner). The first cut reached 2.43 V
at fast_hot. These causes were found and mended in turn:

- The node between the gate pulldown's two nfets floated while the switch was
  on and leaked to about 0.9 V at 125 C, so at turn-off the guard nfet carried
  2.43 V. A pfet keeper now holds it at vdd while the switch is on, and a wider
  guard with a longer pulldown keep it near vdd less a threshold while the gate
  falls.
- At turn-on the charge of the control node went through xkick into a bottom
  plate that had already been released, which lifted boost above vdd while the
  gate was still at vss (2.2 V across the boost pfets). The plate reset now
  follows the leg's enable through three inverters and a 14 fF load, so it holds
  the plate through the kick.
- A plate reset that started with the gate pulldown pulled 90 mV out of the
  common node through the follower while the series switch was still on, a
  pedestal of -0.28 mV. The reset and the compensation drive now wait on
  MIM-loaded inverters.
- A NAND stack node left floating at vss was kicked to -0.45 V by the next
  channel to turn off and stayed there for microseconds, which put 2.43 V on the
  device above it. A minimum device now ties each stack node to the far rail
  while the lower device is off.
- Long-channel delay inverters threw their outputs 0.6 V past the rail on a fast
  input edge through their large gate-drain capacitance. The delays are minimum
  inverters with a small MIM load.
- With the boost at 0.92 vdd, a 0.6 V rest move put 2.1 V from gate to drain on
  the series switch. The boost capacitors are now sized for about 0.8 vdd.
- On the 26 pF array a 0.6 V rest move 20 ns after the last strobe left 0.39 to
  0.54 mV unsettled at the opening, read as a 0.12 mV pedestal. The input leg
  went from 4 to 10 um and the series switch from 0.7 to 1.75 um, which brings
  the error under 7 uV.

The worst terminal voltage is now 2.171 V at fast_hot, set by edge spikes of 20
to 50 ps, and the worst gate to bulk of an off device is 1.9805 V, the supply
plus 0.5 mV of overshoot. Both rows stay open in ``signoff/pending`` with the
attempts that did not help.

The open latch flips set at a clock edge (a solver artifact)
------------------------------------------------------------

The drift bench on the eight seeds (``make drift-seeds``, 2026-12-21) failed on
seed 7 held at 125 C at tt: ``top`` stayed at AGND through the first frame after
the reset that loads the trim. The sampling switch's open latch flips set 2.5 ns
into the clock input's falling edge five clocks after the reset's release, with
its set input, its clear input and ``arm`` all steady, and it keeps the series
switch open until both legs go off at the end of that frame.

The run was repeated on commit 54dee5e (``signoff sim`` of the drift bench at tt,
125 C, eight seeds; seed 7 failed again, frame 3's ``top`` 2.135 mV from its
input), and its held deck was rerun alone with signoff's ngspice settings and
the latch's nodes saved. Between two accepted time points 0.35 ns apart,
``opened`` goes from 0.000 to 1.394 V and ``opened_n`` from 1.800 to 0.385 V,
and the next points ring about the new state (1.892, 1.781, 1.801 V), while
both supplies are ideal sources and the latch's inputs stay within 1 mV of
vdd. With steady inputs and ideal rails nothing in the circuit can drive a
cross-coupled latch across its threshold, so the jump is the solver's: most
likely the Newton solution of that time point lands on the latch's other
stable state, and since the latch's nodes carry only a few fF, the step's
charge stays under the truncation-error floor (chgtol) and is accepted. Without
device bypass the deck does the same one clock later (46.88 us instead of
39.07 us, the same values at the same offsets from the edge). The full deck
tracks, with only the two frames' real openings, at reltol 1e-4 and with
Gear integration at reltol 3e-4; the option ``newtrunc`` changed nothing
(the same 7316 time points). The benches' frame reader fails a run whose
``top`` is stale before a sample, so this case stopped its run rather than
passing as a figure; a flip at another moment, for instance during the trim
votes, would not be caught that way. The same bench with Gear in signoff's
options (a study copy, tt, 125 C, eight seeds) tracked on every seed, with the
same trim codes as the trapezoidal runs and offsets within 0.032 mV of them.
Gear took 1.37 times as long on the first 0.25 ms of the coder deck at tt (211 s
against 154 s) and reltol 1e-4 twice as long (the reltol study of the cal
bench), against a CI already over its time, so neither was adopted.

The fix is in the circuit, in two parts.

- Each node of the open latch and of the comparator's SR latch carries a 14 fF
  MIM capacitor, about ten times its own capacitance, so that a flip moves more
  charge than the truncation-error floor. With the open latch's capacitors
  alone, the drift bench at tt and 125 C on the eight seeds (``signoff sim``,
  -j 4, on a study copy of commit be3d3ca) tracked on every seed, seed 7 at
  +0.048 mV. With both latches' capacitors, the cal bench at tt on three seeds
  gave the same trim codes at the default chgtol and at 1e-16 within three
  codes, and calibrated offsets within 0.02 mV of each other, while chgtol
  1e-16 took about twice as long.
- The capacitors did not stop a second flip, found while looking for the held
  shift of the next note. A deck of the cal core at tt with the trim loaded and
  the input at AGND, with the latch's nodes saved, showed the open latch set
  0.1 to 0.25 us after R7 in every frame, while ``set_n`` stayed high until
  0.6 us. The solver stepped 40 to 64 ns at once across the slow crossing in
  the opening delay, and with ``armed`` high the latch ended that step set. The
  same deck on commit be3d3ca did the same, so every frame of every bench had
  sampled early by up to 0.25 us. Gear integration, reltol 1e-4, reltol 1e-5
  and chgtol 1e-16 each still set it early; chgtol 1e-15 did not, at 1.39 times
  the time. The latch is now held clear from each rising edge of ``ck`` until
  ``ck_late``, so that its set state is no solution of the circuit before the
  delay has run. The same deck then opens with ``set_n`` at the default
  settings, at reltol 1e-4 and at chgtol 1e-16. A 14 fF load on the delay's
  slow node also kept the latch in place at the default settings, but not at
  reltol 1e-4, and cost 22 % more time points on the coder deck, so it was
  dropped. With the clear, the first 0.25 ms of the coder deck at tt took
  4457 time points against 3962 on commit be3d3ca (rusage, run side by side).

The nine-bit trim was not monotonic at its major carries
--------------------------------------------------------

The first cut of the finer trim kept the six unit bits and added three bits of
two, four and eight units in series. The comparator bench at tt
(``benches/comparator_tb.sp``, 2026-12-21) put its balance points 0.57 LSB the
wrong way at the carry from code 255 to 256, and only 0.08 LSB apart at the
carries into bits 7 and 6. The unit currents of the upper bits came out low by
up to 1.1 %, because one minimum switch carried all 32 units of the MSB, so its
unit drains sat 0.14 V below those of the lower bits and lost current to channel
length modulation. The stacks themselves give 4 to 9 % more than their share.
Each unit bit now has one switch a unit (``m`` equal to its weight), which
leaves every major carry at 0.60 LSB and the LSB at 29 uV over a range of
+-7.4 mV (balance points of the preamp from DC sweeps, tt, nominal devices).

The held sample sits 37 uV above the tracked input: the solver's step across the opening
----------------------------------------------------------------------------------------

The levels bench at tt put the positive first level at 0.47 units and the
negative one at 1.50, a shift of about 37 uV common to both polarities on the
held sample against the tracking decision that the calibration then trimmed.
The deck of the cal core above shows the same step on ``top``, +36.7 uV at the
opening, in every frame and at reltol 3e-4, 1e-4 and 1e-5 alike. The switch
bench, which holds the sampling switch alone on a capacitor, puts its pedestal
at AGND at 3 to 5 uV at the three corners.

The cause is the solver (2026-12-22). In the whole coder at tt with the trim
loaded (schematic blocks with the extracted array) (the deck of the zero-input kick below, 14 fF on the StrongARM outputs),
the time point before each opening lay 15 to 90 ns before it: ``ck_late``, the
open latch, the series gate's fall and the pedestal compensation all happened
inside one step, and the held top sat 36.1 to 36.7 uV above zero input. With
chgtol at 1e-15 or reltol at 1e-4 the step across was still 18 to 54 ns, and
the held top 36.3 uV. The same deck with a source of 2000 breakpoints 0.1 ns
apart around one opening, which forces that many time points, held the top at
+1.39 uV, within the switch bench's few uV. The logic nodes of the opening
carry less charge than the time-step control resolves, so it never sees them
switch. Every whole-coder and cal-core bench therefore puts about 35 uV more
pedestal at AGND on each held sample than the circuit gives. The calibration
votes on held samples, so in simulation and in the circuit alike the trim
centres the decision that sets the idle code, with whatever pedestal there is.
The tracked offset in the cal rows carries the simulated 35 uV, so the circuit's
offset after calibration should sit about 35 uV lower than those figures. The
breakpoints cost some 8800 time points for one opening (15289 up to 380 us
against 6452 without them), far more than CI can spend at every opening, so the
benches keep the default steps and the figures name this (``signoff/pending``,
row ``opening_step``).

The comparator's output latch glitched near balance
---------------------------------------------------

In the whole coder at tt, zero input after the DC frames coded the negative
first step in two of four frames (coder bench on commit 57a3172). ``top`` was
11 mV off 50 ns after R7 and still 70 to 110 uV off when the switch opened, so
the held samples spread from -81 to +177 uV about the input. A deck of the
whole coder with the trim loaded showed why: at each strobe both StrongARM nodes
dip before one recovers, both inverters behind them fire, and the NOR latch
pulled ``q`` and ``qb`` low together for a few ns. With a negative decision that
is a glitch on ``out``, and the controller's rest level follows ``out`` during
tracking. Each side of the latch is now gated by the other (a NOR of its own
latch node and the other side's inverter), so a common dip holds the latch. At
-50 uV the same deck then kept ``out`` low through every strobe and ``top``
within 1.3 uV at R7, and the idle bench coded zero in all six frames on each of
the eight seeds at tt (``make idle-seeds`` on commit 5a4b8a2).

The coder at tt was kicked after R7 in its zero-input frames
------------------------------------------------------------

In the ``.ci/run`` of commit 7655338 the coder bench at tt stopped at frame 16,
the first zero-input frame after the -0.571 V frame. ``top`` tracked the input
through R7, was kicked by about 500 mV some 0.42 us after R7 with the switch
still closed, and was still 24 mV off when the switch opened, so the frame
reader refused the frame. Two decks of the whole coder with the reset trim code
(256) loaded did not show it; that code leaves the comparator 2 mV from balance.
With the code that the coder's own calibration found at tt (254; a run of the
coder deck to 0.81 ms), the same deck, a -0.571 V frame and then 0 V, showed the
kick in every zero-input frame (``signoff sim`` of a scratch deck at tt,
schematic blocks with the extracted array, 2026-12-22). At each R7 the StrongARM resolved negative within 5 ns, as at R1
to R6, and held with ``ck`` high. Between two time points 378.6 and 424.1 ns
after the edge it was then found in the other state, with its inputs steady
(``pre_n`` - ``pre_p`` at +0.40 mV). ``q`` and ``out`` followed, the rest level
moved, and the array put 497 mV on ``top`` 0.17 us before the opening. A
resolved latch with ``ck`` high has no path to change state, so the jump is the
solver's, as with the other latches above.

The same deck was clean with chgtol at 1e-15 (1.9 times the time points) and
with reltol at 1e-4 (1.7 times). The fix is in the circuit: 14 fF on each
StrongARM output, a third more than its own capacitance. The deck was then clean
in every frame, with 12253 accepted time points against 12257. The decision
came 0.3 ns later, and the held top plate moved by 0.4 uV at R8 instead of 2 uV.
A real decision cannot come that late. At 0.40 mV between the preamp's outputs
the latch resolved in about 5 ns, and its outputs parted with a time constant of
about 0.6 ns, so a decision 0.4 us late would need a start some 650 time
constants closer to balance, a factor of e^-650.

Seed 7's first levels lie outside 0.6 to 1.4 units (open)
---------------------------------------------------------

``make levels-seeds`` on commit afe1f25 (2026-12-22; schematic blocks with the
extracted array) put each polarity's first
level from zero input at 0.73 to 1.24 units on seven seeds at tt, and at 1.416
positive and 0.558 negative on seed 7. The two add up to 1.97 units, as on the
other seeds, so seed 7's held decision sits about 0.43 units (31 uV) off zero
input rather than its first step being short. Its tracked offset after
calibration was +0.066 mV. Less the simulated held shift of the opening (about
36 uV, above), its held decision lies some 30 uV, one trim code, from zero input,
where the other seven seeds left -18 to +14 uV. The calibration is a binary
search by majority votes and assumes that every trim code moves the decision by
about one step. Where the upper bits' mismatch spreads the step at one of the
trim's major carries, the search can end a code away; that is the suspect, and it
was not isolated. The row stands in ``signoff/pending`` with the sweep's figures.

A model block run stopped on a limit in seconds
-----------------------------------------------

The same sweep's nominal run stopped because one of the model's block runs,
sharing 8 cores with eight other levels runs and their own block runs, took
over the 300 s that ``benches/model_params.py`` allowed it. A limit in seconds
depends on the machine's load, so it is gone, as is the 600 s limit of the
Icarus steps; signoff's time-out of each bench still stops a run that hangs.

The model's comparator probes struck before the preamp had settled
------------------------------------------------------------------

With the preamp's filter capacitors at 6.1 pF for noise, the model bench at tt
found a raw offset of 8.79 mV, outside the trim range, and the model's SNDR fell
12.6 dB short of the ideal coder's. The comparator bench put the same offset at
7.6 uV. Each probe of the model's toggle searches switched the vin leg on at
50 ns and strobed at 1 us, which had been 20 time constants of the sampling
path but is only two and a half of the new preamp pole (0.4 to 0.5 MHz), so the
latch read the preamp still recovering from the jump in ``top``. The probes now
strobe at 8 us.

Seed 7's first levels, after the quieter comparator
---------------------------------------------------

With the preamp's filter capacitors at 6.1 pF, the levels bench on the eight
seeds at tt (``signoff sim signoff/dromu.toml levels --corner tt --samples 8
-j 5``, schematic blocks with the extracted array, on the circuits of commit
4e27695, 2026-12-22, 06:24 to 07:56 UTC, beside other runs) put seed 7's first
levels at 0.819 positive and 1.156 negative, and its tracked offset after
calibration at +0.022 mV instead of +0.066 mV. Every seed's first levels now lie
within 0.6 to 1.4 units (0.626 to 1.185 positive, 0.781 to 1.345 negative).
Seed 8 is the closest, at 0.626 and 1.345. The transient has no device noise,
so the change came from the capacitors' dynamics: the latch's kickback, a tenth
of what it was in the comparator bench, or the slower preamp between votes.
Which of the two moved seed 7 was not isolated.
