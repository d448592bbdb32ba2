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
into a StrongARM latch with a 6-bit offset trim and a half-LSB cell. A two-stage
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
     - AGND +- 0.6 V, from a source of up to 1 kOhm
   * - vref
     - analog in
     - 0.6 V reference; the string and the trim unit draw about 4 uA
   * - agnd
     - analog out
     - VDD/2, for a load of up to 50 pF and 100 kOhm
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
   * - trim_ld, trim_in[5:0]
     - in
     - load this trim at reset and skip the calibration
   * - trim[5:0]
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
     - six trim bits from the MSB, each kept by the majority of 13 decisions, with the input still on AGND through the normal sampling path
   * - 102
     - half-LSB cell in, ``ready`` high (0.80 ms), frames start

With ``trim_ld`` high at reset the trim is taken from ``trim_in`` and ``ready``
rises after the 24 wait clocks.

Code table
----------

The decision levels are those of G.711 in units of 0.6 V / 8159 (73.5 uV). The
allowance is the tolerance of each decision level: 0.8 mV in segments 0 to 3 and
half a step above.

.. include:: code_table.rst
