Design failures
===============

Each failure of the circuit, the controller or a bench met while building the
coder, with its cause and the fix. The simulator's own traps, and the settings
chosen against them, are in *Simulation*.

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

The open latch set outside its opening
--------------------------------------

The sampling switch's open latch was twice found set where the circuit cannot
set it. In the drift bench on the eight seeds (``make drift-seeds``,
2026-12-21) it flipped set between two time points on seed 7 held at 125 C at
tt, and held the series switch open for a frame. A deck of the cal core at tt
then showed it set 0.1 to 0.25 us after R7 in every frame, before ``set_n``
fell at 0.6 us, so every frame of every bench had sampled early by up to
0.25 us. Both flips are the solver's (*Simulation*, "The open latch set between
two time points" and "The open latch set early across the opening delay").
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
- The latch is now held clear from each rising edge of ``ck`` until
  ``ck_late``, so that its set state is no solution of the circuit before the
  delay has run. The cal-core deck then opens with ``set_n`` at the default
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
its first zero-input frame, because ``top`` was still 24 mV off when the switch
opened. The StrongARM, resolved and held with ``ck`` high, had been found in
its other state between two time points 378.6 and 424.1 ns after R7, and the
rest level had followed. That jump is the solver's (*Simulation*, "The
resolved StrongARM found in its other state"). Each StrongARM output now
carries 14 fF, a third more than its own capacitance. The scratch deck of the
whole coder at tt with the trim that the coder's own calibration finds there
(254, schematic blocks with the extracted array, 2026-12-22) was then clean in
every frame, with 12253 accepted time points against 12257. The decision came
0.3 ns later, and the held top plate moved by 0.4 uV at R8 instead of 2 uV.

Seed 7's first levels lay outside 0.6 to 1.4 units
--------------------------------------------------

``make levels-seeds`` on commit afe1f25 (2026-12-22; schematic blocks with the
extracted array) put each polarity's first
level from zero input at 0.73 to 1.24 units on seven seeds at tt, and at 1.416
positive and 0.558 negative on seed 7. The two add up to 1.97 units, as on the
other seeds, so seed 7's held decision sits about 0.43 units (31 uV) off zero
input rather than its first step being short. Its tracked offset after
calibration was +0.066 mV. Less the simulated held shift of the opening (about
36 uV, see *Simulation*, "The solver steps across the opening"), its held
decision lies some 30 uV, one trim code, from zero input, where the other seven
seeds left -18 to +14 uV. The calibration is a binary
search by majority votes and assumes that every trim code moves the decision by
about one step. Where the upper bits' mismatch spreads the step at one of the
trim's major carries, the search can end a code away; that is the suspect, and it
was not isolated. The sweep after the quieter comparator (below) put every
seed within 0.6 to 1.4 units.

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

The held top moved after a flip at R7 (open)
--------------------------------------------

The zero-input bench on the eight seeds at the three corners (commit d70ebec,
2026-12-22, schematic blocks with the extracted array) coded the first step in
2 of 48 frames at slow_cold, on seeds 6 and 8, with the held top at +136 and
+142 uV. In a frame whose tracking decision flips at R7, the rest move kicks
``top`` by 0.2 to 0.5 V some 0.6 us before the opening. With the input stepped
so that the decision flips at R7, the same slow_cold deck integrated by Gear
held the top at +47.7 uV against +1.0 to +1.6 uV in the frames without a flip.
A later opening is no cure, because a zero crossing between R7 and the opening
is coded as zero of the old sign. Row ``held_flip_shift`` (held bench, 10 uV,
every corner) measures it. Four attempts, all on 2026-12-22 with schematic
blocks and the extracted array:

1. The preamp's filter capacitors were switched out while the output latch
   held a decision (5.6 pF through pfet switches from ``set_only`` or
   ``rst_only`` until ``ck`` fell, 0.5 pF fixed; commit 7f1b374). A first
   version switched nfets in their bottom plates from ``resolved``, which rises
   while both StrongARM nodes still dip, and the latch flipped. The second
   left the preamp within 0.2 mV of rest at the opening, yet the held top
   against AGND moved by +44.1, +54.4 and +54.6 uV after a flip to the
   positive side (slow_cold, tt, fast_hot) and -13.0, -15.8 and -20.1 uV to the
   negative side, and one of two zero-input frames at fast_hot coded the first
   negative step (``make held-scatter`` on 7f1b374, recomputed against AGND
   from its traces). The comparator went back to the fixed 6.1 pF filter
   (commit 0b270ca).
2. The rest legs of the upper plates were widened with the plate (``weight``
   2 to 16 in ``spice/dac_switch.spice``), so that the bottom plates, and
   ``top`` with them, settle before the opening. On the released-filter
   comparator at slow_cold the held top against the input after a flip to the
   positive side went from +85 uV with equal legs to +20 uV with these. Kept.
3. The series switch was doubled (0.91 to 0.45 kOhm at slow_cold), to restore
   ``top`` faster. The pedestal at fast_hot went to -52 to -65 uV against the
   50 uV row, and the droop to -33 uV; not kept.
4. The held bench had compared ``top`` with the input at the opening, and the
   input rides on AGND, so it could not see AGND move. Against AGND, the fixed
   filter with the wider legs held +35.1, +44.5 and +52.0 uV after a flip to
   the positive side (slow_cold, tt, fast_hot) and -4.7, -5.3 and -9.6 uV to
   the negative side. A move to the positive side lifts ``top`` and kicks
   AGND: -0.45 mV on its 50 pF, then +0.2 mV as ``top`` returns, and +22 to
   +25 uV still there at the opening, which the held sample keeps. The likely
   path is the gate charge of the comparator's AGND-side input device, which
   turns off as the pair's tail follows the lifted ``top``; no run has
   isolated it yet. Doubling the AGND amplifier's
   currents (tail 2 uA, sink 24 uA; phase margin 65.4 deg at fast_hot) gave
   shifts of 2.1, 3.1 and 4.1 uV, but only because AGND's overshoot now
   crosses the opening at -21 to -40 uV and cancels ``top``'s own +26 to
   +36 uV; one zero-input frame at fast_hot coded the first negative step.
   Four times the currents gave -78 uV at slow_cold. Not kept.

The held bench now weighs ``top`` - AGND after the opening against
``vin`` - AGND at the opening. The kick has to be isolated and removed at its
source, or ``top`` and AGND
both have to settle before the opening without a later one. Row
``held_flip_shift`` stays in ``signoff/pending`` with these figures.

Seeds 6, 8 and 3 put a first level outside 0.6 to 1.4 units at slow_cold (open)
--------------------------------------------------------------------------------

The levels bench on the eight mismatch seeds at slow_cold (commit a0bf1cc,
2026-12-23, schematic blocks with the extracted array) put seed 6's first
levels from zero input at 1.86 units positive and 0.09 negative, seed 8's
positive one at 1.62 and seed 3's negative one at 0.54. Their calibrated
offsets in that bench, +0.066, +0.042 and +0.034 mV, are more than a trim step
(29 uV) from zero, where the other six runs sit within -0.014 to +0.006 mV, and
each first level moves by about the offset, as a tracking decision left off
centre moves them. The calibration trims the decision on held votes, and the
offset is read at the tracking decision, so a held shift at the votes that
differs on these seeds would leave this much. The cal-core deck keeps the
trapezoidal rule with its openings stepped, which still rang after the stepped
window in the held deck (*Simulation*), so the circuit and the solver have not
been told apart. The zero-input bench coded zero on all three seeds at
slow_cold. Pending row ``levels_seeds``.
