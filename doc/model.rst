Real-number model
=================

The model (``model/dromu_model.sv``) is the coder's analog part written as
real-valued SystemVerilog around the controller, ``rtl/dromu_ctrl.sv``, which it
instantiates unchanged. It runs in Icarus (``iverilog -g2012``). It reads its
block parameters from the file named by ``+params=FILE`` and draws its comparator
noise from the seed given by ``+seed=S`` (1 if none is given). All voltages on
``top`` and at the input are taken against AGND, and the bottom plates against
``vss``.

Equations
---------

Each bottom plate ``b_i`` (``i`` = 0 to 7 for the binary capacitors, 8 for the
bias capacitor) takes the voltage of the leg that the controller selects:

.. list-table::
   :header-rows: 1

   * - select
     - plate voltage
   * - ``sel_vref[i]`` high
     - ``vref``
   * - ``sel_vss_n[i]`` low (a lone nfet)
     - 0
   * - ``sel_tap[i]`` high
     - the tap bus, ``vref * tap_k`` for the one ``tap_sel_n[k]`` that is low (lone nfets)

A plate or the tap bus with no select keeps its last voltage. Two selects on one
plate, two taps on the bus or both sampling legs on at a strobe are counted in
``conflicts``, which the testbenches report, and so is an opening with the
binary plates neither all on ``vref``, all on ``vss`` nor all on the tap bus.

The sampling switch conducts while ``trk_vin`` or ``trk_agnd`` is high and its
open latch is clear. It then holds ``top`` at ``vin`` (input leg) or at 0 (AGND
leg). The latch is set ``open_delay`` after a rising clock edge with ``arm``
high, which is R7, and cleared when both legs are off. When the switch opens, the
charge on ``top`` is fixed with the pedestal of the plates' rest, the flip shift
and a kT/C draw added:

    q = C (v_held + p + f + ktc * m) - sum_i c_i b_i,   C = c0 + ... + c7 + c_bias + c_top

where ``p`` follows the selects of ``b0`` to ``b7`` at that moment:
``pedestal_pos`` with all of them on ``vref`` (a positive decision at R7),
``pedestal_neg`` with all on ``vss`` (a negative one) and ``pedestal`` with all
on the tap bus (parked, as at every vote of the calibration). The calibration's
votes therefore centre the toggle input on ``pedestal``, and a frame's held
sample carries the pedestal of its sign. ``f`` is ``flip_shift_negative`` when
the binary plates moved from ``vref`` to ``vss`` at the last strobe (the
decision at R7 differs from the one at R6), ``flip_shift_positive`` for a move
from ``vss`` to ``vref``, and 0 otherwise. The two are measured apart, since a
move to the positive side lifts ``top`` and kicks AGND, and a move to the
negative side far less (*Design failures*, "The held top moved after a flip at
R7"). A zero crossing between R7 and the opening is held with the new sign and
coded as zero of the old one by the check at R8.

and while it stays open

    top = (q + sum_i c_i b_i) / C

so each plate move shifts ``top`` by ``c_i * delta_b_i / C`` and ``c_top`` only
attenuates. The comparator decides on each rising edge

    cmp = top > offset + trim_step * (trim - 256) + half_lsb * h + noise * n

where ``h`` is 1 with the half-LSB cell in and ``n`` is a fresh unit Gaussian
draw (Box-Muller on ``$random``). ``m`` is drawn the same way at each opening,
from a stream of its own, so that the comparator's draws for a seed do not
depend on ``ktc``. The decision is held until the next edge.

The model reads the input only at the strobes and at the opening. The
testbenches therefore set ``vin`` 1 ns before each rising edge and before each
possible opening to its value at that instant, and the sample that a frame codes
is ``held_input``, the input at the opening. Settling, hold droop, kickback and
switch resistance are not modelled beyond the pedestals and the flip shift, each
of which is one constant.

Parameters
----------

The file holds one ``name = value`` a line in SI units, ``#`` starts a comment,
and every name must appear exactly once. A missing, repeated, unknown or
unreadable name stops the run with a non-zero exit (``tests/test_model.py``).

.. list-table::
   :header-rows: 1

   * - name
     - meaning
     - nominal (``model/nominal.params``)
   * - ``vref``
     - reference on the string and the array (V)
     - 0.5996, the bench's 0.6 V through 100 Ohm with about 4 uA drawn
   * - ``c0`` to ``c7``
     - binary capacitors, ``c7`` the largest (F)
     - 2^j x 102.245 fF, the 7 x 7 um unit on the kit's typical MIM model (area capacitance only, sides grown by 0.15 um)
   * - ``c_bias``
     - bias capacitor (F)
     - 51.12 fF, 7 x 3.425 um
   * - ``c_top``
     - the rest of ``top`` to fixed potentials (F)
     - 130 fF, an estimate: 38.3 fF of extracted array, comparator input and sampling switch
   * - ``tap1`` to ``tap15``
     - string taps as fractions of ``vref``
     - k/16
   * - ``offset``
     - input at which the decision toggles, trim 256, half-LSB cell out (V)
     - 0
   * - ``trim_step``
     - change of that input for one trim code up (V, signed)
     - -0.029 mV, from the comparator bench at tt
   * - ``half_lsb``
     - change of that input with the half-LSB cell in (V, signed)
     - -0.016 mV, from the comparator bench at tt
   * - ``noise``
     - comparator input noise, rms (V), an estimate from ``.noise``
     - 16 uV, from the comparator bench at tt
   * - ``pedestal``
     - held ``top`` minus tracked ``top`` at a calibration vote: AGND leg, plates
       parked on the mid tap (V)
     - +10.5 uV, from the model bench's block runs at tt (schematic blocks, extracted array)
   * - ``pedestal_pos``
     - the same at R7 after a positive decision: input leg, ``b0`` to ``b7`` on
       ``vref``, bias capacitor on t15 (V)
     - +1.43 uV, from the same runs
   * - ``pedestal_neg``
     - the same at R7 after a negative decision: input leg, ``b0`` to ``b7`` on
       ``vss``, bias capacitor on t1 (V)
     - +0.61 uV, from the same runs
   * - ``ktc``
     - kT/C of the held sample, rms (V), sqrt(kT/C) on all of ``top`` at the
       corner's temperature, computed from the extracted capacitances
     - 12.5 uV at 25 C
   * - ``open_delay``
     - from the rising clock edge to the sampling switch's opening (s), inside
       the clock's high half
     - 0.599 us, from the model bench's flip run at tt (``signoff sim`` of the
       model bench on commit 0b270ca's circuits, 2026-12-22; schematic blocks,
       extracted array)
   * - ``flip_shift_negative``
     - held ``top`` after a move of the rest from the positive to the negative
       side at R7, less that of a frame resting on the negative side throughout,
       both against the input (V)
     - -9.71 uV, from the same run
   * - ``flip_shift_positive``
     - the same for a move from the negative to the positive side (V)
     - +54.2 uV, from the same run

A trim code up steers current to the preamp output on the side of ``top``, which
lowers the toggle input, so ``trim_step`` is negative and the search converges.
``half_lsb`` has the same sign and half the size.

Testbenches
-----------

.. list-table::
   :header-rows: 1

   * - testbench
     - command
     - output
   * - ``model/tone_tb.sv``
     - ``vvp build/model/tone_tb.vvp +params=FILE +level_dbm0=L +freq_hz=810 +frames=N +seed=S +out=FILE``
     - one line a frame after ``ready``: the held input in G.711 units and the character in hex (``-1234.56 5A``)
   * - ``model/idle_tb.sv``
     - ``vvp build/model/idle_tb.vvp +params=FILE +offset_shift=V +frames=N +seed=S +out=FILE``
     - as the tone testbench, at zero input, with ``offset_shift`` added to ``offset`` before calibration
   * - ``model/levels_tb.sv``
     - ``vvp build/model/levels_tb.vvp +params=FILE +out=FILE``
     - the record of ``tools/levels.py``, one ``polarity segment step level_mv`` a level
   * - ``tb/rtl_bench.sv``
     - ``make rtl-bench``
     - ``failures`` and ``checked_codes``
   * - ``tb/reset_x.sv``
     - ``make reset-x``
     - ``unknown_outputs``

The tone testbench uses a sine of amplitude 0.6 V x 10^((L - 3.17)/20) on a
128 kHz clock, after reset and calibration. The levels testbench calibrates, then
forces every code of every segment and polarity with ``ovr_en`` and ``ovr_code``
in the frame timing of the transistor levels bench (one frame a segment and
polarity, 16 codes stepped through the hold from F8, each read 50 ns before its
slot ends). Each level is AGND minus ``top`` at that code plus the calibrated
toggle input, as on transistors.

The controller's testbench checks every code against the ideal coder of
``tools/g711.py`` within the specification's allowances (half a step of the
code's segment in segments 4 to 7, 0.8 mV below), as ``g711.miss`` has it. Its
table, ``tb/g711_table.svh``, is generated by ``tb/g711_table.py`` from
``tools/g711.py``. The testbench runs:

- a power-up reset and calibration, then an input at the middle of every
  character and at each decision level plus and minus 0.6 allowances, and
  810 Hz sines at +3 and -40 dBm0;
- calibrations against an offset of +4.1 mV (reset in a frame's hold) and
  -5.3 mV (reset in tracking), each followed by a sine;
- every forced code with the input at AGND, checking the code out and the level
  on ``top`` against the ideal level within its allowance;
- a loaded trim of 180 (``trim_ld``), with the offset set so that this trim
  centres it, which must give ``ready`` at 24 clocks and then correct codes.

It also checks ``ready`` at 102 clocks after each release, the half-LSB cell and
a calibrated toggle input within +-0.5 mV, ``valid`` every 16 clocks, and the
model's ``conflicts``. The reset test asserts reset at power-up, 40 clocks into a
calibration and in a frame's hold, and counts every controller output bit that
is ever X or Z from the first assertion on.

Results
-------

All figures below come from the model with ``model/nominal.params`` in Icarus
13.0, run on 2026-12-21 on commit b4be1e1, which adds the model. The nominal
capacitors were then set to the kit's area-only MIM model (102.245 fF a unit
instead of 102.60 fF); ``make rtl-bench`` and ``make reset-x`` rerun on that file
gave the same figures, and the tone and levels figures were not rerun. All of
these runs had the 6-bit trim of 0.2 mV a code. With the 9-bit trim and its
step and half-LSB shift from the comparator bench at tt, ``make rtl-bench`` gave
failures = 0, checked_codes = 1866 and 254 forced levels, and ``make reset-x``
gave unknown_outputs = 0. The tone and levels testbenches were not run with it.

- ``tone_tb`` at 810 Hz, 2000 frames, seed 1, 4.7 s a run. Read offline with
  ``g711.miss`` and ``g711.decode``, not as bench figures:

  .. list-table::
     :header-rows: 1

     * - level
       - worst distance outside the code's interval (allowances)
       - decoded rms over input rms
       - SNDR against the held input
     * - +3 dBm0
       - 0.49
       - +0.068 dB
       - 37.6 dB
     * - -10 dBm0
       - 0.54
       - +0.065 dB
       - 37.2 dB
     * - -30 dBm0
       - 0.41
       - +0.070 dB
       - 33.4 dB
     * - -40 dBm0
       - 0.34
       - +0.075 dB
       - 25.8 dB

- ``levels_tb`` through ``tools/levels.py``: high_error_step = 0.052,
  low_error_mv = 0.122, fs_gain_db = -0.069, first_level_units = -0.65. The first
  level sits low because the calibration of a zero offset ends at the edge of
  its half-LSB residue, -0.1 mV.
- ``make rtl-bench``: failures = 0, checked_codes = 1866 and 254 forced levels,
  in 5 s.
- ``make reset-x``: unknown_outputs = 0.
- The planted fault ``tests/faults/ctrl_tap_index.patch`` gives failures = 164.

With ``tests/cases/ideal.params`` (no parasitic, ``vref`` scaled so that one
unit capacitor is exactly 32 units, no offset, noise or pedestal) every level
lies within 5 nV of its G.711 position and every tone code equals
``g711.encode`` of its input (``tests/test_model.py``).

The same tests step the input of one frame near R7 on that file. A step from
+20 to -20 units 1 us after R7 codes as zero of the positive sign with
``open_delay`` at 3 us and as +20 units at 20 ns. A step between R6 and R7 codes
the held input plus ``flip_shift_negative`` after a move to the negative side
and plus ``flip_shift_positive`` after a move to the positive side, each with
its own value (0.6 mV and -0.3 mV in the test), and the held input alone in a
frame that rests on one side throughout.
