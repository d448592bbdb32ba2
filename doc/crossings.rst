Crossings
=========

Each block's shortest bench was run once, outside CI, at the crossings of the
specification's ranges that the three sign-off corners leave out. The devices are
nominal (no mismatch), the array is simulated from its extraction, and the
solver settings are those of ``signoff/dromu.toml``. The runs are
``signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0`` of
2026-12-21, as ``make crossings`` makes them.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - res_high_po and MIM
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - typical
   * - ff_hot_low_supply
     - ff
     - 1.62 V
     - 125 C
     - typical
   * - ss_passives_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_passives_high
     - ff
     - 1.98 V
     - 125 C
     - high

Loops and start-up
------------------

.. list-table::
   :header-rows: 1

   * - figure (limit)
     - ss_cold
     - ff_hot_low_supply
     - ss_passives_low
     - ff_passives_high
   * - AGND loop phase margin (60 deg)
     - 64.1
     - 64.7
     - 61.6
     - 67.5
   * - AGND loop gain margin (10 dB)
     - 27.7
     - 32.0
     - 26.4
     - 49.0
   * - bias loop phase margin (60 deg)
     - 92.0
     - 79.7
     - 89.3
     - 81.6
   * - bias loop gain margin (10 dB)
     - 19.2
     - 17.0
     - 19.1
     - 17.0
   * - start-up settling (200 us)
     - 24.3
     - 20.6
     - 23.4
     - 21.1

Every loop and start-up row holds at the four crossings. The AGND loop's worst
case is 50 pF without its resistor, and its phase margin is closest to the limit
with ss devices and low passives (61.6 deg).

Sampling switch
---------------

.. list-table::
   :header-rows: 1

   * - figure (limit)
     - ss_cold
     - ff_hot_low_supply
     - ss_passives_low
     - ff_passives_high
   * - vin to top (5 kOhm)
     - 0.96
     - 1.01
     - 1.04
     - 0.73
   * - AGND to top after power-up (5 kOhm)
     - 1.24
     - 1.42
     - 1.29
     - 1.09
   * - pedestal (0.05 mV)
     - 0.026
     - 0.018
     - 0.036
     - 0.007
   * - droop over a hold (0.1 mV)
     - 0.0002
     - 0.012
     - 0.0002
     - 0.010
   * - opening delay after R7 (us)
     - 0.58
     - 0.69
     - 0.45
     - 0.88
   * - worst terminal voltage (1.98 V)
     - 2.170
     - 2.020
     - 2.142
     - 2.237
   * - worst gate to bulk while off (1.98 V)
     - 1.621
     - 1.620
     - 1.621
     - 1.980
   * - AGND error after power-up (0.1 mV)
     - 0
     - 0.0002
     - 0
     - 0.0001

The switch works at every crossing. Its opening delay is an RC of res_high_po
and MIM, so with both passives low it shrinks to 0.45 us. A rest move then has
less time to settle before the sample (94 uV left at the opening), and the
pedestal rises to 0.036 mV, the largest of any corner but inside its 0.05 mV
budget. The two device-voltage rows miss here as they do at fast_hot (see
``signoff/pending``). The gate-to-bulk figure equals the supply plus a fraction
of a millivolt wherever the supply is 1.98 V.

Comparator and calibration
--------------------------

The cal bench (nominal devices) at the crossings:

.. list-table::
   :header-rows: 1

   * - figure (limit)
     - ss_cold
     - ff_hot_low_supply
     - ss_passives_low
     - ff_passives_high
   * - trim code found
     - 31
     - 32
     - 32
     - 32
   * - offset after calibration (+-0.5 mV)
     - +0.056
     - -0.088
     - -0.088
     - -0.088
   * - offset at trim 32, half-LSB cell in (printed)
     - -0.096
     - -0.096
     - -0.096
     - -0.096

Array, bottom-plate switches and string
---------------------------------------

The levels bench, with the array extracted:

.. list-table::
   :header-rows: 1

   * - figure (limit)
     - ss_cold
     - ff_hot_low_supply
     - ss_passives_low
     - ff_passives_high
   * - levels, segments 4 to 7 (0.5 step)
     - 0.022
     - 0.076
     - 0.070
     - 0.089
   * - levels, segments 0 to 3 (0.8 mV)
     - 0.042
     - 0.156
     - 0.140
     - 0.164
   * - full-scale gain (+-0.2 dB)
     - -0.064
     - -0.067
     - -0.073
     - -0.060
   * - first step from the sign boundary (0.5 to 1.5 units)
     - 0.98
     - 0.97
     - 1.00
     - 0.97

Every block keeps working at the four crossings, and no row that holds at the
sign-off corners misses here. The runs that were made first with the same
command timed out on the switch and cal benches while CI held the machine; the
figures above are from their reruns on an otherwise idle machine.
