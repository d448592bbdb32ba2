Model parameters
================

The real-number model takes its parameters from block runs at the same corner,
which ``benches/model_params.py`` makes and writes to ``model.params`` in the run
folder. The ``model`` bench and the ``levels`` bench both start it. Every run
includes the kit and the cells through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``, so the array is its extraction and the other blocks are
their schematics, with the corner's mismatch seed where there is one. Each run is
one ngspice process on one thread and takes a few minutes.

Extraction
----------

.. list-table::
   :header-rows: 1

   * - parameter
     - run
     - how it is taken
   * - ``c0`` to ``c7``, ``c_bias``
     - the extracted array alone, AC at 1 MHz
     - each bottom net driven alone with ``top`` held at AC ground, so every
       capacitor between ``top`` and that net counts, wire coupling included
   * - ``c_top``
     - the same, plus the sampling switch and the comparator with bias, AGND
       buffer and clock buffer
     - ``top`` driven alone gives all of the array on it, and what the bottoms do
       not account for is its own parasitic. The switch (both legs off) and the
       comparator (clock low, trim 256) are then driven through 1 kOhm without
       the array, and their capacitance is added
   * - ``vref``, ``tap1`` to ``tap15``
     - operating point of the string with the nine bottom-plate switches on
       ``vref`` and the tap bus, the mid tap selected
     - ``vref`` is the node after the bench's 100 Ohm, and each tap is the
       string's own node over ``vref``
   * - ``offset``, ``trim_step``, ``half_lsb``
     - toggle searches of the comparator on the array, with its bias, AGND
       buffer, clock buffer and the sampling switch tracking the input through
       1 kOhm
     - each probe is one decision from rest, the strobe 8 us after the vin leg
       turns on so that the preamp's filter has settled, bisected to 0.25 uV. The offset is
       the toggle at trim 256 with the half-LSB cell out (window +-16 mV). Trim
       240 and 272 and the half-LSB cell in are searched +-1 mV about it, and
       ``trim_step`` is the change from 240 to 272 over 32, the mean step, since
       a carry into the unit bits is only 0.6 of it
   * - ``noise``
     - ``.noise`` of the preamp in the run of ``c_top``
     - output noise of the preamp from 100 Hz to 10 GHz over its gain at 1 kHz,
       counting the comparator's own devices only
   * - ``pedestal``, ``pedestal_pos``, ``pedestal_neg``
     - the sampling switch on the array with the comparator, the nine
       bottom-plate switches and the string, tracking AGND; armed, then opened
       after the third strobe. ``pedestal`` is a calibration vote (AGND leg,
       plates parked on the mid tap), ``pedestal_pos`` and ``pedestal_neg`` an
       opening at R7 (input leg, binary plates on ``vref`` and the bias
       capacitor on t15, or on ``vss`` and t1)
     - ``top`` 0.1 us before the next falling edge less ``top`` 20 ns before the
       open command, both against AGND
   * - ``ktc``
     - none
     - sqrt(kT/C) with C all of ``top`` (the capacitors above and ``c_top``) and
       T the corner's temperature, computed
   * - ``open_delay``
     - the flip run below
     - from the clock pin crossing half the supply at R7 to ``series_off`` doing
       the same, the mean of its two frames
   * - ``flip_shift_negative``, ``flip_shift_positive``
     - four frames of the sampling switch, the comparator, the array, the nine
       bottom-plate switches and the string, their selects driven by sources,
       the input 4 units below AGND and riding on it, Gear integration at
       reltol 1e-4 and vntol 1 nV, each opening stepped as in the whole-coder
       decks. Two frames move the rest 30 ns after R7, one to each side, and
       two rest on the side that a move reaches from F1 on. Each frame runs
       from F0 to F8 only, since no trial follows
     - ``top`` less the input, averaged from 1 to 3 us after the opening, in
       each flip frame less its steady frame

The noise is an estimate. ngspice has no noise analysis of a clocked circuit, so
the run takes the preamp at rest with the clock low and refers the noise that the
latch would sample to its input. The AGND buffer and the bias block put their own
noise on AGND, which reaches the comparator's other input. That share is written
in the parameter file's header and left out of ``noise``, so the model does not
carry it. It still differs between the sample and the trials and reaches every
decision, because AGND's noise runs above the divider's filter corner (250 kOhm
against 5 pF) up to the follower's bandwidth, while the trials follow the sample
by about one to eight clocks.

The flip run integrates by Gear, because the trapezoidal rule rings on the
floating top plate after the opening, and steps every opening as the
whole-coder decks do. With the header's tolerances its flip frame held ``top``
36 uV away from where tighter tolerances and a finer step put it, so the run
sets its own. Its selects step as the controller's would when the comparator's
output changes at R7, and the run fails unless ``top`` is kicked by more than
0.1 V toward the new rest in each flip frame and by less than 50 mV in each
steady frame, every opening falls inside its stepped window, all four open
within 10 ns of each other, and each window ends before F7.

The input rides on AGND, so ``top`` less the input in the window is what the
comparator sees at the trials. A move to the positive side lifts ``top`` by
about 0.2 V before the switch restores it and kicks AGND, which the AGND
buffer has not restored by the opening (likely through the gate charge of the
comparator's AGND-side input device as the pair's tail follows ``top``; not yet
isolated) (*Design failures*, "The held
top moved after a flip at R7"). That is why the two directions differ.

On 2026-12-22 the flip run of ``signoff sim signoff/dromu.toml model --corner
tt`` (circuits of commit 0b270ca, schematic blocks, extracted array) gave an
opening delay of 0.599 us, ``flip_shift_negative`` -9.71 uV and
``flip_shift_positive`` +54.2 uV, with the steady frames at -0.54 and +0.60 uV.
It took 387 s of CPU time, the longest of the block runs. Its frames then
stopped at F8 instead of running all 16 clocks, which gave -9.71 and +54.19 uV
at tt in 0.66 of the Newton iterations (``signoff sim`` of the model bench at
tt and fast_hot on the circuits of commit a0bf1cc; -15.34 and +65.77 uV at
fast_hot, with an opening delay of 0.522 us). Its kick window ends 20 ns before
the opening, because the series gate's fall steps ``top`` by tens of mV for a
few ns before the compensation returns the charge (52 mV at fast_hot in a
steady frame, in the ``.ci/run`` of commit 6066a4d, where the window still
reached the opening and the check stopped the run). On the held bench
(whole coder, same circuits, 2026-12-22) the same shifts were -5.3 and +44.5 uV
at tt. With these parameters the model's idle channel noise at tt was
8.92 dBrnC0.

The pedestals are taken at AGND, where the decision levels of the low segments
need them. The switch bench reads the input leg's opening at AGND +- 0.6 V as
well. The calibration trims the decision on its own held samples, so a frame's
held decision sits ``pedestal_pos`` or ``pedestal_neg`` less ``pedestal`` from
where the calibration put it.

Values at the typical corner
----------------------------

From ``signoff sim signoff/dromu.toml model --corner tt`` of 2026-12-21, extracted
array and schematic blocks, nominal devices, with the comparator's 6-bit trim of
0.2 mV a code:

.. list-table::
   :header-rows: 1

   * - parameter
     - value
   * - ``vref``
     - 0.59960 V
   * - ``c0`` (one unit)
     - 103.84 fF
   * - ``c7``
     - 13.291 pF
   * - ``c_bias``
     - 52.08 fF
   * - ``c_top``
     - 101.1 fF (38.3 fF array, 62.8 fF switch and comparator)
   * - taps
     - within 3e-7 of k/16
   * - ``offset``
     - +0.019 mV
   * - ``trim_step``
     - -0.214 mV
   * - ``half_lsb``
     - -0.117 mV
   * - ``noise``
     - 49.6 uV rms, estimate (AGND adds 85.9 uV rms, not counted)
   * - ``pedestal``
     - +1.1 uV

The ``model`` bench at tt then gave a gain tracking of 0.035 dB and an SNDR
shortfall of 1.95 dB, worst at -30 dBm0 (model, 2000 frames a level). The
``levels`` bench put the model's decision levels within 0.036 step of the
transistors' in segments 4 to 7 and within 0.044 mV below them.

Across the corners
------------------

The model and levels benches of ``.ci/run`` on commit ebd339d (2026-12-21),
nominal devices; the run on commit 580752b, whose model bench runs its block
runs side by side, gave the same figures:

.. list-table::
   :header-rows: 1

   * - corner
     - gain tracking
     - SNDR shortfall
     - model against transistors, segments 4 to 7
     - segments 0 to 3
     - noise (estimate)
     - pedestal
   * - tt
     - 0.035 dB
     - 1.95 dB
     - 0.036 step
     - 0.044 mV
     - 49.6 uV
     - +1.1 uV
   * - slow_cold
     - 0.037 dB
     - 2.17 dB
     - 0.036 step
     - 0.067 mV
     - 41.2 uV
     - +3.4 uV
   * - fast_hot
     - 0.035 dB
     - 1.73 dB
     - 0.037 step
     - 0.059 mV
     - 61.1 uV
     - -3.2 uV

Earlier runs of these benches with device bypass in every simulation put the
pedestal at slow_cold at +22.2 uV; bypass is now kept to the cal and drift
benches (``signoff/dromu.toml``).

With ``tests/faults/rstring_top_on_vdd.patch`` applied, which ties the string's
top resistor to vdd, the model bench at fast_hot gave a gain tracking of 3.56 dB.
