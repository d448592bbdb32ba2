dromu datasheet
===============

dromu is a self-calibrating 8-bit G.711 mu-law coder macro for a microcontroller's
voice input, in SKY130. It samples at 8 kS/s with a full scale of +-0.6 V about
analog ground (AGND, half the supply) and puts out the transmitted mu-law
character once a frame. It works from 1.62 to 1.98 V and from -40 to 125 C.

The converter is a sign-magnitude successive approximation on one array. Eight
binary-weighted MIM capacitors of 7 x 7 um units (255 units, 26 pF) and a
half-unit bias capacitor sample the input on their common top plate and set the
segment end points from the 0.6 V reference. A 16-resistor res_high_po string
gives the 16 steps inside a segment. The comparator is an nfet_01v8_lvt preamp
into a StrongARM latch with a 9-bit offset trim and a half-LSB cell. A two-stage
Miller buffer holds AGND, and a constant-gm block biases both. The controller is
synthesisable SystemVerilog (``rtl/dromu_ctrl.sv``).

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - vin
     - analog in
     - AGND +- 0.6 V, from a source of up to 1 kOhm that returns its current to vss, not through agnd
   * - vref
     - analog in
     - 0.6 V reference; the string and the trim unit draw about 4 uA
   * - agnd
     - analog out
     - VDD/2, for a load of up to 50 pF and 100 kOhm to vss
   * - clk
     - in
     - 128 kHz, 50 % duty
   * - rst_n
     - in
     - asynchronous reset, active low
   * - code[7:0]
     - out
     - mu-law character as transmitted (sign bit 1 for a positive input, magnitude inverted)
   * - valid
     - out
     - high for one clock when a new code is out
   * - ready
     - out
     - start-up calibration done
   * - ovr_en, ovr_code[7:0]
     - in
     - forced code: the frame runs with this code, so a bench can read any level on ``top``
   * - trim_ld, trim_in[8:0]
     - in
     - load this trim at reset and skip the calibration
   * - trim[8:0]
     - out
     - trim in use

Frame
-----

A frame is 16 clocks (125 us). The comparator strobes on rising edges (R) and
the controller acts on falling edges (F).

.. list-table::
   :header-rows: 1

   * - clocks
     - action
   * - F15
     - code out with ``valid``; the sampling switch closes and the bottom plates park on the string's mid tap
   * - R0 to R7
     - tracking strobes; from F0 on, the bottom plates rest on the side of the latest decision
   * - R7
     - sign decision; the sampling switch opens about 0.6 us later, timed by its own delay cell
   * - R8
     - check strobe on the held sample; a disagreement with the sign gives the smallest magnitude
   * - F8 to F14, R9 to R15
     - seven trials (three segment bits, then four step bits); the bias capacitor steps out at F8

Start-up calibration
--------------------

.. list-table::
   :header-rows: 1

   * - clocks after ``rst_n`` rises
     - action
   * - 0 to 2
     - reset synchronizer; both sampling legs stay off, which clears the switch's open latch and charges the AGND leg's boost capacitor
   * - 2 to 24
     - wait for the bias and AGND with the input tied to AGND through the AGND leg
   * - 24 to 102
     - nine trim bits from the MSB, each kept by a majority of 3, 3, 3, 3, 3, 5, 5, 7 and 7 decisions, each on a held sample: the AGND leg tracks for one clock and the switch opens after its strobe, as at R7, and the next strobe decides on the held sample, as at R8
   * - 102
     - half-LSB cell in, ``ready`` high (0.80 ms), frames start

With ``trim_ld`` high at reset the trim is taken from ``trim_in`` and ``ready``
rises after the 24 wait clocks.

The trim holds the offset of the temperature at which it was found. With the
trim of 25 C held, the drift bench moved the toggle input by up to 0.272 mV at
125 C on the eight mismatch seeds at tt (``make drift-seeds`` on commit afe1f25,
whose comparator differs from this one only in its filter capacitors), which is
2.7 uV/K at worst, enough to put a first level on zero input after some 27 K. The
system should reset the coder, which recalibrates in 0.80 ms, whenever the die
temperature has moved by more than 10 C since the last calibration. That keeps
each first level within 0.4 units (29 uV) of where the calibration put it.

Code table
----------

The decision levels are those of G.711 in units of 0.6 V / 8159 (73.5 uV). The
allowance is the tolerance of each decision level: 0.8 mV in segments 0 to 3 and
half a step above.

.. include:: code_table.rst

Area
----

.. list-table::
   :header-rows: 1

   * - part
     - size
     - from
   * - capacitor array with its dummy ring and buses
     - 151.8 x 170.2 um (25,836 um2)
     - ``layout/cap_array.py``, DRC and LVS clean in ``signoff/cap_array.toml``
   * - controller, placed and routed in sky130_fd_sc_hd
     - 97.4 x 97.4 um (9,488 um2, 4,706 um2 of cells)
     - the ``flow`` bench (``doc/flow.rst``)

The comparator, sampling switch, string, AGND buffer, bias and clock buffer are
not drawn yet, so the macro's total area is not known. The array and the
controller take 0.035 mm2 of the 0.1 mm2 planned for the whole macro.

.. image:: cap_array.png
   :width: 300

.. image:: dromu_ctrl.png
   :width: 300

Supply current
--------------

The mean current from ``vdd`` while converting, after ``ready``, in the coder
bench of the CI run named below (schematic blocks with the extracted array, the
bench's 100 kOhm and 50 pF on AGND included):

.. list-table::
   :header-rows: 1

   * - corner
     - current
   * - tt
     - 50.07 uA (limit 150 uA)
   * - slow_cold
     - 37.2 uA
   * - fast_hot
     - 75.8 uA

The string and the trim unit draw about 4 uA from ``vref``. The controller's own
logic power is not in these figures, since it runs through d_cosim.

Performance
-----------

Every row of the specification and every row the project added is listed below
with its worst figure at each corner and its margin to the nearer limit. The
corners are typical (tt, 1.8 V, 25 C), slow_cold (ss, 1.62 V, -40 C) and
fast_hot (ff, 1.98 V, 125 C); rows with mismatch take the worst of eight fixed
seeds, and the drift row the worse of -40 and 125 C. The source column says
whether a figure comes from the schematic blocks with the extracted array, from
the schematic blocks alone, from the real-number model, from the controller's
logic in Icarus, or from the routed controller. A row that is not met stays in
``signoff/pending`` with its reason. The logic and flow rows run once and are
shown under tt; the flow times the controller at the kit's own slow
(ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners (``doc/flow.rst``).

The figures come from ``.ci/run`` on a fresh clone of commit a0bf1cc on
2026-12-22 (22:46 to 23:28 UTC, alone on 8 cores, with an empty HOME), which
ended SIGNOFF PASS for ``signoff/cap_array.toml`` and SIGNOFF OPEN for
``signoff/dromu.toml``: every row was measured, and the three rows it missed
stand in ``signoff/pending``. Two are on the sampling switch's device voltages
and are recorded as out of reach with their attempts (``doc/attempts/``). The
third, ``held_flip_shift``, is the shift of the held sample after a tracking
decision that flips to the positive side at R7, 35 to 52 uV against 10 uV
(*Design failures*, "The held top moved after a flip at R7"). The commits after
a0bf1cc change only the documents, the pending list, comments in
``model/dromu_model.sv`` and ``benches/model_params.py``, one error message in
``benches/model_params.py`` and one line of ``tools/datasheet_rows.py`` (the
held bench's rows are labelled as on the extracted array).

.. include:: rows.rst

The decision-level error of each level after removing the common gain, in units
of its allowance, at fast_hot (transistors with the extracted array, and the
model with parameters from block runs at the same corner):

.. image:: levels_error.png

Model
-----

The real-number model (``doc/model.rst``) runs the controller itself around the
analog part's equations, with capacitors from the extracted array and taps,
comparator offset, trim step, half-LSB shift and pedestal from block runs at the
corner (``doc/model_parameters.rst``), and the opening delay and the held shift
after a rest move at R7 in each direction from a block run whose selects step
there. Its comparator noise (13.4 to 19.9 uV rms over the corners) comes from
``.noise`` and is an estimate. It agrees with the transistors within 0.044 step
above segment 3 and 0.051 mV below. On an 810 Hz tone of 2000 frames a level it
gives the gain tracking, the SNDR and the C-message-weighted S/D that are too
long to run on transistors:

.. image:: gain_tracking.png

.. image:: sndr.png

.. image:: sd_cmessage.png

At the levels measured (+3, 0 and -5 to -30 dBm0 in 5 dB steps) the SNDR falls
short of the ideal coder's on the same samples by at most 0.49 dB (slow_cold;
0.47 dB at tt), within the stretch goal of 1 dB, and the C-message S/D by at
most 0.34 dB (fast_hot). The stretch row is missed near -9 dBm0. There the
tone's peak (2010 units) lies 5 units below the lower end point of segment 6
(2015 units), and the coder's levels lie 0.06 to 0.07 dB below those of G.711
(the full-scale gain of the levels bench in the CI run above, extracted
array), so the samples near the peak are coded in segment 6
while the ideal coder keeps them in segment 5. The row stays open in
``signoff/pending`` as ``sndr_stretch_between_levels``.

The idle channel noise after the coder's own calibration, input at AGND, is 8.9
dBrnC0 at tt, 5.7 at slow_cold and 11.1 at fast_hot (limit 12), with the held
shifts after a flip at R7 from the model's block runs (+54 uV to the positive
side at tt, +66 uV at fast_hot). These figures hold the comparator noise and
kT/C alone; the AGND noise that reaches the decisions is not included. The plots are drawn by ``doc/plots.py`` from the levels run at fast_hot
and the model run at tt of the CI run above.
