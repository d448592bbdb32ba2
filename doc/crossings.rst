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
