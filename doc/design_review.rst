Design review
=============

The plan was reviewed before design by readers who had no part in it and had only
the specification, the limits and the plan. They worked cases by hand and ran no
simulation. A second reading of the plan raised two more cases (11 and 12 below).
The first cut on transistors was then reviewed the same way from its netlists
(cases 13 to 20). For each of those the shortest simulation that would show the
case was run first, and the design was mended where it failed. The landings with
the extracted array, the model and the logic were reviewed with a CI run and
cases run on copies of the cal core and the model (cases 21 to 24). The plan's
idle channel was reviewed before design (cases 26 and 27).
The landings of 2026-12-22 (zero input at the three corners, the quieter
comparator and the idle noise) were reviewed from their netlists and waveforms
with a CI run of commit d70ebec, the zero-input bench on the eight seeds at the
three corners and decks of the coder run side by side (cases 28 to 30). The
plan of the work that followed was reviewed before design (cases 31 to 35).
The table keeps each finding with its failing case, its severity, the fix taken in
the design and the test or run that covers it. Where a row names a bench, the figure
comes from the schematic with estimated wire loads, except where it says that the
array was extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss, 1.62 V, -40 C a plain transmission gate is off near AGND, and three
       gates were in series, so small inputs sampled about 0.13 V off.
     - blocker
     - The input mux is folded into a T-switch with a vin leg and an AGND leg
       (two gates in series). The gates are specified to conduct over the whole
       range at slow_cold, under 5 kOhm.
     - Project row ``switch_ron_slow_cold``; ``coder_every_corner`` at slow_cold.
   * - 2
     - The bias capacitor moved with the trial, so every level sat 2 units high
       and code (0,1) at 3 units.
     - serious
     - The bias capacitor rests one string step inside (t15 or t1, through the tap
       mux) and steps out to vref or vss at the first trial, the forced-code path
       included.
     - ``levels_low``; project row ``first_level``, the DAC's first step from the
       sign boundary averaged over both polarities (0.96 to 0.99 units from the
       levels records of the CI run of 2026-12-20, schematic array).
   * - 3
     - A whole-coder row of one code was tighter than the specification in
       segment 0, where a code is 147 uV and the levels may move by 0.8 mV.
     - blocker
     - The rows measure how far an input lies outside its code's ideal interval,
       in units of the allowance at that level (``tools/g711.py``, ``miss``).
     - ``coder_every_corner``, ``coder_tone_tt``.
   * - 4
     - A zero crossing between the sign strobe and the sample left up to 2.6 mV of
       the new sign coded as zero of the old sign.
     - serious
     - The rest level follows every tracking strobe as soon as the latch has
       decided, the sample is taken at a fixed delay after the last strobe, and a
       check strobe at R8 forces the smallest magnitude when the held sample
       disagrees.
     - ``coder_tone_tt``, phased so that a zero crossing falls 0.2 us after R7.
   * - 5
     - A trim step taken from the tail current drifts with temperature, so a
       5 mV seed trimmed at 25 C missed by up to 2.3 mV at 125 C.
     - serious
     - Constant-gm preamp bias on res_high_po, and a trim unit current of vref
       across a matched res_high_po.
     - ``offset_drift`` at every corner without mismatch. The same bench on the
       eight calibration seeds is the make target ``drift-seeds``, outside CI for
       its run time. On commit afe1f25 (2026-12-22, schematic blocks with the
       extracted array) all sixteen runs tracked, at -0.144 to +0.272 mV.
   * - 6
     - The binary trim search leaves a one-sided residue of 0 to 1 LSB.
     - serious
     - A half-LSB cell is switched in at ready.
     - ``offset_cal`` and ``offset_cal_stretch`` over the seeds at every corner.
   * - 7
     - Junction leakage on top at 125 C droops the held sample by up to 0.59 mV.
     - serious
     - Junctions on top are balanced between n and p to a net under 5 pA.
     - Project row ``switch_droop_fast_hot``; ``levels_low`` at fast_hot.
   * - 8
     - One frame per forced code made the levels bench 254 frames long.
     - serious
     - The levels bench samples AGND once for each segment and polarity and steps
       that segment's 16 codes inside one hold.
     - The CI run time.
   * - 9
     - ``top`` passes a rail by about 0.1 V during a rest move at full scale.
     - minor
     - The sampling switch must withstand it.
     - The sampling switch's own bench, with ``top`` pushed 0.08 V above and
       0.07 V below the rails at slow_cold while it was designed (outside CI).
   * - 10
     - At fast_hot the full-scale gain holds only while the parasitic on ``top``
       stays under about 120 fF.
     - minor
     - The budget bounds the sampling switch and the preamp's input pair.
     - ``fs_gain`` at fast_hot.
   * - 11
     - The sign followed the held decision at R8, which includes a pedestal that
       calibration never trims, so the sign could toggle outside +-0.5 mV while
       every row passed.
     - serious
     - The sign bit is the trimmed tracking decision at R7; R8 only forces the
       smallest magnitude. The cal bench simulates the whole coder, array
       included, and searches for the toggle on ``code7``.
     - ``offset_cal``.
   * - 12
     - A sample after a zero crossing was held at F7, 3.9 us late, worth 2.6 mV at
       810 Hz and -10 dBm0.
     - serious
     - The switch opens at one fixed delay after R7 in every frame, timed by a
       local circuit in the sampling switch; the tone is compared with the input
       on that uniform grid.
     - ``coder_tone_tt``.
   * - 13
     - The sampling switch's open latch cleared only with both legs off, and the
       AGND leg stayed on from reset to ready. A latch that powered up set, or
       one set in a frame that a reset cut after the opening, held the path
       open for all 78 votes. Run with the old controller: trim 63 after a
       supply ramp at slow_cold, trim 0 after a reset in a hold at tt.
     - blocker
     - Both legs stay off through reset and two wait clocks, which clears the
       latch and charges the AGND leg's boost capacitor. Frames are read only
       where top tracked the input just before the sample.
     - Project rows ``cal_from_power_up`` (slow_cold, 20 us ramp with ``uic``,
       latch tilted set) and ``cal_after_reset`` (tt).
   * - 14
     - About 1.7 % of attenuation from the parasitic on top put an input 1.7 %
       below the top decision level of segment 7 one code high, a miss of 1.04
       allowances, and the coder bench had no input there.
     - serious
     - Unit capacitor of 7 x 7 um (26 pF in all), array drawn with a single
       met4 line a column on top (38.3 fF extracted). The coder bench has inputs
       1.7 % below the top level of segments 4 to 7, both polarities.
     - ``coder_every_corner`` and ``fs_gain`` on the extracted array;
       ``array_top_parasitic`` in the array's own configuration.
   * - 15
     - The bootstrapped gates reached 3.35 V above the substrate at fast_hot,
       with no check of the voltage across any device.
     - serious
     - A keeper on the pulldown guard, the plate reset after the gate, the boost
       at 0.8 vdd and filled logic stacks bring the worst terminal voltage from
       2.43 to 2.171 V at fast_hot. The rest is edge spikes of 20 to 50 ps, and the
       case stays open.
     - Project rows ``switch_terminal_v`` and ``switch_gate_bulk_off`` (fast_hot),
       both open in ``signoff/pending``.
   * - 16
     - The bias block's trim reference is a feedback amplifier with no
       stability row. Run: 54.0 deg and 7.0 dB at fast_hot.
     - serious
     - Zero resistor from two to four segments, above 1/gm of the output pair.
     - ``bias_loop_phase_margin``, ``bias_loop_gain_margin``.
   * - 17
     - The AGND loop bench ran on an ideal 2 uA bias and never without its
       100 kOhm load.
     - minor
     - The bench feeds the buffer from the bias block and adds 50 pF alone,
       which is the worst load (62.0 deg at fast_hot).
     - ``agnd_phase_margin``, ``agnd_gain_margin``.
   * - 18
     - The offset before trim was not printed.
     - minor
     - The cal bench searches the tracking decisions of one frame with trim 32
       loaded before it calibrates.
     - Stretch row ``offset_raw``.
   * - 19
     - The frame reader and the settling measurement had no tests.
     - minor
     - Both moved to ``tools/`` with tests.
     - ``tests/test_frames.py``, ``tests/test_settling.py``.
   * - 20
     - Four benches loaded the kit by an absolute path.
     - minor
     - ``$PDK_ROOT``.
     - Every bench.
   * - 21
     - Zero input coded the first step on two of the eight seeds at tt, and the
       first level, averaged over both polarities, lay -0.90 to +0.84 units from
       the sign boundary on the seeds. The trim step was 0.2 mV, and the
       calibration trimmed the tracking decision, while the idle code is decided
       on the held sample.
     - serious
     - A 9-bit trim of about 29 uV a code over +-7.4 mV. The calibration votes
       on held samples (two clocks a vote, 39 votes, ``ready`` still at 102
       clocks), so the trim centres the decision that sets the idle code. The
       held sample sits about 37 uV above the tracked input in the cal core
       (*Simulation*, "The solver steps across the opening").
     - Project rows ``idle_code_zero``, ``first_level_positive`` and
       ``first_level_negative``; ``make idle-seeds`` (0 of 48 frames non-zero)
       and ``make levels-seeds`` (first levels 0.56 to 1.42 units, seed 7
       outside 0.6 to 1.4), both on commit afe1f25 (2026-12-22;
       schematic blocks with the extracted array). With the quieter comparator
       of case 26 the same levels sweep put every seed within 0.6 to 1.4
       (0.626 to 1.345 units, circuits of commit 4e27695).
       The 37 uV held shift is the solver's step across the opening; with the
       opening resolved the held top sits at +1.4 uV (same section).
   * - 22
     - The sampling switch's open latch flipped between two time points on one
       drift seed. A deck of the cal core with the latch's nodes saved then
       showed it set up to 0.25 us early in every frame of every bench. The
       comparator's output latch pulled both its outputs low for a few ns near
       balance, and in the coder's zero-input frames ``top`` was 11 mV off 50 ns
       after R7 and still 70 to 110 uV off at the opening.
     - serious
     - 14 fF on each latch node, the open latch held clear from each rising
       edge until the opening delay has run, and each side of the comparator's
       output latch gated by the other.
     - ``make drift-seeds``, all sixteen runs tracked, -0.144 to +0.272 mV
       (commit afe1f25, 2026-12-22, schematic blocks with the extracted
       array); the cal core deck at three solver
       settings (*Simulation*, "The open latch set early across the opening
       delay").
   * - 23
     - The CI time had been measured beside other simulations.
     - minor
     - ``.ci/run`` is timed alone, as wall time and CPU time.
     - Pending row ``ci_time``.
   * - 24
     - The two rows on the sampling switch's device voltages had three recorded
       attempts and no analysis, and at fast_hot their limit equals the supply.
     - minor
     - Each row carries its three attempts as ``out_of_reach``, and the
       pending list its analysis and best figure.
     - ``switch_terminal_v``, ``switch_gate_bulk_off``.
   * - 25
     - The coder bench at tt stopped at its first zero-input frame in the CI of
       commit 7655338: ``top`` was kicked by about 500 mV 0.42 us after R7 and
       was still 24 mV off at the opening. A deck of the whole coder with the
       trim that its own calibration finds at tt (254) showed the StrongARM,
       resolved and held with ``ck`` high, found in its other state between two
       time points, with its inputs steady; the rest level followed.
     - serious
     - 14 fF on each StrongARM output (*Design failures*, "The coder at tt was
       kicked after R7 in its zero-input frames").
     - The coder bench's frame reader, which refuses a frame whose ``top`` is
       off before the sample; ``make idle-seeds``.
   * - 26
     - The model coded 13.7 to 15.2 dBrnC0 of C-message idle channel noise with
       nominal parameters. The comparator's noise estimate was 41 to 57 uV rms,
       against 25 uV in total at the (0,1) decision with the kT/C of ``top``
       (12.6 uV at 25 C, 14.5 uV at 125 C), and the model had no kT/C.
     - serious
     - The preamp's filter capacitors grow from 0.54 to 6.1 pF, with the same
       current: the noise the latch samples is set by the gain and those
       capacitors, and the pole (0.4 to 0.5 MHz) still settles ten time
       constants within a clock half period. Its estimate is 13 to 20 uV over
       the corners. The model adds a kT/C draw to each held sample and takes a
       pedestal for a calibration vote and for each rest side at R7.
     - Project row ``idle_channel_noise`` (model, C-message weighting in
       ``tools/cmessage.py``), the stretch row ``sndr_stretch`` and the
       model's C-message S/D at each level (``doc/datasheet.rst``).
   * - 27
     - The offset drift after start-up (up to 0.272 mV at 125 C on the seeds)
       moves the first levels by up to 3.7 units, so the idle figures hold only
       near the calibration temperature.
     - serious
     - The datasheet asks for a reset, which recalibrates, after a temperature
       change of more than 10 C, which keeps each first level within 0.4 units.
     - ``make drift-seeds`` (commit afe1f25); ``doc/datasheet.rst``.
   * - 28
     - A tracking decision that flips at R7 moves the rest level just before
       the opening and kicks ``top`` by about 0.5 V. The switch restores
       ``top``, but the preamp is still 70 mV off balance at the opening and
       pulls the floating ``top`` for 2 us after it. Integrated by Gear, the
       flip frame held the top at +47.7 uV against +1.0 to +1.6 uV without a
       flip, about 0.6 units. At slow_cold zero input coded the first step in 2
       of 48 frames (seeds 6 and 8, held top +136 and +142 uV). Zero-input bench
       at slow_cold, commit d70ebec, extracted array. The model's rest is
       instantaneous and cannot show it.
     - serious
     - Four attempts (*Design failures*, "The held top moved after a flip at
       R7"). Releasing the preamp's filter while the latch holds a decision
       settled the preamp by the opening but left the held top 44 to 55 uV
       off after a flip to the positive side and coded a zero-input frame at
       fast_hot, so it was taken out again. Widening the rest legs of the
       upper plates settled ``top`` against the input (kept). Measured against
       AGND, which the comparator sees at the trials, a flip to the positive
       side still shifts the held top by +35 to +52 uV: the rest move kicks
       AGND when ``top`` jumps (likely through the gate charge of the
       comparator's AGND-side input device, not yet isolated), and the AGND
       loop has not restored it by the opening. A doubled series switch failed the
       pedestal row, and faster AGND loops only moved the residue. The model
       takes the shift in each direction from a block run at each corner.
     - Project row ``held_flip_shift`` (held bench, every corner), missed at
       35 to 52 uV and in ``signoff/pending``; ``make idle-seeds`` at the
       three corners coded zero in all 144 frames (commit a0bf1cc,
       2026-12-23).
   * - 29
     - After the opening the trapezoidal rule rang on the floating ``top``
       (-20 to -100 uV on 0.2 to 0.5 us steps), and the steady held top sat
       +21, +36 and +60 uV above zero input at slow_cold, tt and fast_hot,
       against 3 to 5 uV in the switch bench. Gear held the same slow_cold deck
       at +1.0 to +1.6 uV, for 1.6 times the time points. The offset rows carry
       the error, 60 uV (0.8 units) at fast_hot. Zero-input bench, commit
       d70ebec, extracted array.
     - serious
     - The held figures come from the held bench, a short whole-coder deck
       integrated by Gear with every opening stepped, which holds the top at
       zero input within +0.2 to +4.9 uV over the corners (``make
       held-scatter``, 2026-12-22, extracted array; *Simulation*, "The
       trapezoidal rule rings on the floating top plate"). The long decks keep
       the trapezoidal rule, and the pending row ``opening_step`` stays until
       the held rows are all met.
     - Project rows ``held_top_zero`` and ``held_scatter`` (held bench, Gear
       integration in that deck).
   * - 30
     - The CI time depends on the machine. The same code took 31 minutes and
       212 CPU-minutes alone on one machine and 95 minutes and 670 CPU-minutes
       on another of the same kind, against the specification's 30 minutes.
       110 of the 137 accepted time points a clock fall within 40 ns after a
       clock edge, and bypass with 1 ns clock edges took 0.53 of the time on
       the coder deck.
     - serious
     - The work is counted by bench in time points and Newton iterations, and
       CPU time in reference units, with a budget of 120 units against about
       206 for commit d70ebec. The harness's clock has 1 ns edges, which cost
       0.80 of the iterations of 5 ns ones on the coder deck.
     - The work table that every ``.ci/run`` prints, and the CI's CPU time in
       reference units (*Simulation*, "Work and CPU time by bench"). The CI
       of commit a0bf1cc cost 269 units (41 min 40 s, 274 CPU-minutes, alone
       on 8 cores); row ``ci_time`` stays open in ``signoff/pending``.
   * - 31
     - A flip row on the cal core cannot see the kick, because the cal core
       ties every bottom plate to vss and a flip at R7 moves no plate. It would
       read about 1 uV where the whole coder shows 46 uV.
     - blocker
     - The row runs on the whole coder and compares frames whose decision
       flips at R7 with frames whose input sits on the post-step side from R0.
     - ``held_flip_shift`` on the whole coder (held bench), not the cal core.
   * - 32
     - The levels bench adds the cal core's calibrated offset, whose votes
       carry one opening artefact, to the whole coder's held levels, which
       carry another. They nearly cancel, and resolving only one would move
       each first level by 0.5 to 0.8 units, out of its row. On the eight seeds
       at slow_cold the first levels already spread over 0.49 to 1.45 units
       (levels bench, extracted array), while the zero-input bench coded zero
       on the same seeds.
     - serious
     - One integration setting for every opening of every deck whose figures
       are combined, the calibration votes included.
     - The levels bench, which refuses decks of mixed settings;
       ``make levels-seeds`` at tt and slow_cold, not run whole on this
       design: at slow_cold seeds 6, 8 and 3 put a first level outside 0.6
       to 1.4 units (0.09 negative, 1.62 positive, 0.54 negative), the others
       inside (pending row ``levels_seeds``).
   * - 33
     - The held-top rows read one instant, and a change of the bridges' delay
       alone moved ``top`` by up to 11 uV there (coder deck at tt, commit
       d70ebec, extracted array). Of the settings measured, only bypass with
       1 ns clock edges costs under 0.58 of the work, and it keeps the
       trapezoidal opening.
     - serious
     - The microvolt rows run on one short whole-coder deck with the setting
       that resolves the opening (Gear, every opening stepped). The long decks
       keep the trapezoidal rule. ``make held-scatter`` moved no held figure by
       more than 0.33 uV against AGND (2026-12-22, circuits of commit
       0b270ca).
     - The held bench, averaged over a window and over two frames of each
       kind, and rerun with the bridge delays at 0.3 ns instead of 0.2 ns;
       row ``held_scatter``, at most 2 uV.
   * - 34
     - CI cannot take reference units itself. The reference deck is not part
       of the project, its timing spreads by 7 % on one machine, and it runs
       alone while CI runs eight simulations at a time.
     - serious
     - ``.ci/run`` prints the accepted and rejected time points and Newton
       iterations of each bench from ngspice's ``rusage``, which no machine
       changes. Reference units are taken by hand, as the median of three
       reference runs on each machine that times CI.
     - The work table of every ``.ci/run``.
   * - 35
     - A later opening would break the zero-crossing allowance. A crossing
       just after R7 is coded as zero of the old sign, a miss of the input's
       slope times the gap to the opening. At -10 dBm0 the slope is
       0.67 mV/us, so a gap of 1.2 us takes the whole 0.8 mV. The delay cell
       gives 0.83 us at slow_cold (0.7 allowance at the worst phase), and only
       the tt tone, crossing 0.2 us after R7, was checked.
     - serious
     - The opening was not moved. A zero-crossing case runs at every corner,
       20 ns after R7, and the tone bench's crossing moved to the same phase;
       the model takes its opening delay from a block run at each corner.
       The held bench gave 0.42 to 0.60 allowance (``make held-scatter``,
       2026-12-22).
     - Project row ``crossing_miss`` (held bench, every corner, crossing 20 ns
       after R7, rising and falling); the model's opening delay per corner.
   * - 36
     - Pin tables allowed an input floating on agnd, which miscoded frames,
       and AGND's load to vdd, starving the buffer. Idle figures omit
       AGND's noise. The stretch row misses near -9 dBm0.
     - serious
     - Documents narrowed.
     - Pin tables; pending row ``sndr_stretch_between_levels``.
