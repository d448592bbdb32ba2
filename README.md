# dromu

dromu is a self-calibrating 8-bit G.711 mu-law coder macro for a microcontroller's
voice input, in SKY130 at 1.62 to 1.98 V and -40 to 125 C. It samples at 8 kS/s
with a full scale of +-0.6 V about analog ground (AGND, half the supply) and sends
the transmitted mu-law character. One G.711 unit is 0.6 V / 8159 = 73.5 uV.

The coder is a sign-magnitude successive-approximation converter. A single-ended
array of eight binary-weighted MIM capacitors and a half-unit bias capacitor both
samples the input and sets the segment end points from one 0.6 V reference, and a
16-resistor string gives the 16 steps inside a segment. The array has 255 units of
7 x 7 um (26 pF) and is drawn common-centroid with a ring of dummies. The sign is decided while the
array still tracks the input, the array then rests on the side of that sign, and the
sample is taken at a fixed delay after the last tracking strobe. A trimmed comparator
and an analog-ground buffer complete the analog part. A SystemVerilog controller runs
the frame and, after reset, the start-up calibration of the comparator's offset.

```
 vin  --+
        [sample_switch]--+-- top ----------------+
 agnd --+                |                       |
                 [cap_array] 8 x 2^j Cu + Cu/2  [comparator]--> cmp
                  bottoms b0..b7, bb             |  lvt preamp, StrongARM latch,
                         |                       |  9-bit trim, half-LSB cell
                 [dac_switch] x9 <-- vref, vss,  agnd
                         ^           tap
   vref --[rstring] 16 x res_high_po, tap mux t1..t15
   vdd  --[agnd_buffer] divider + two-stage Miller follower --> agnd
   [bias] constant-gm on res_high_po --> preamp tail, buffer; vref/R --> trim unit
   clk  --[clock_buffer]--> comparator strobe, sampling delay, controller
   controller (rtl/dromu_ctrl.sv) <-- cmp, rst_n, ovr_*, trim_*
        --> switch selects, trk_vin, trk_agnd, arm, trim, half_lsb, code, valid, ready
```

## Operation

A frame is 16 clocks of the 128 kHz clock. The comparator strobes on rising
edges and the controller acts on falling edges.

| clocks | action |
|---|---|
| F15 | code out with `valid`; the sampling switch closes; bottom plates park on the string's mid tap |
| R0 to R7 | tracking strobes; from F0 on, the bottom plates rest on the side of the latest decision |
| R7 | the sign decision; the sampling switch opens about 0.6 us later, timed by its own delay cell |
| R8 | check strobe on the held sample; if it disagrees with the sign, the code is the smallest magnitude |
| F8 to F14 | seven trials, three segment bits then four step bits; the bias capacitor steps out at F8 |

While `rst_n` is low and for two clocks after it rises, both legs of the sampling
switch are off, which clears its open latch and charges the AGND leg's boost
capacitor. The controller waits 24 clocks in all, then trims the comparator with
the input tied to AGND through the sampling switch's AGND leg: nine trim bits from
the MSB, each kept by a majority vote, then the half-LSB cell. Each vote takes
two clocks. The AGND leg tracks and the switch opens after the strobe, as at R7,
and the next strobe decides on the held sample, as at R8, so the trim centres
the decision that sets the idle code, pedestal included. The five upper bits
take three votes, bits 3 and 2 five and bits 1 and 0 seven, 39 in all, because a
wrong upper bit needs an offset within the noise of its threshold and then costs
no more than the noise. A code is about 29 uV and the range about +-7.4 mV. The
sign is the tracking decision, so it carries the pedestal, within the offset row.
`ready` rises 102 clocks after reset (0.80 ms).

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vin | analog in | AGND +- 0.6 V |
| vref | analog in | 0.6 V referred to vss |
| agnd | analog out | VDD/2, for a load of up to 50 pF and 100 kOhm |
| clk | in | 128 kHz, 50% duty |
| rst_n | in | asynchronous reset, active low |
| code[7:0] | out | G.711 mu-law character, as transmitted |
| valid | out | high for one clock when a new code is out |
| ready | out | start-up calibration done |
| ovr_en, ovr_code[7:0] | in | forced code, for the levels bench |
| trim_ld, trim_in[8:0] | in | load this trim and skip the calibration |
| trim[8:0] | out | trim in use |

## Results

The transistor figures below come from ngspice with the controller through
d_cosim. The capacitor array is simulated from its extraction (Magic,
capacitance only); every other block is hand-written SPICE with junction areas
and estimated wire loads. The model rows come from the real-number model in
Icarus with parameters from block runs at the same corner, the logic rows from
Icarus, and the flow rows from the routed controller. Unless a row says
otherwise, a figure is the worst over the typical, slow_cold (ss, 1.62 V, -40 C)
and fast_hot (ff, 1.98 V, 125 C) corners, from `.ci/run` on a fresh clone of
commit 6e94d9e with an empty HOME, alone on 8 cores (2026-12-22, 02:21 to 03:43
UTC). It exited 0: `signoff run signoff/cap_array.toml` ended SIGNOFF PASS, and
`signoff run signoff/dromu.toml` SIGNOFF OPEN, with every row measured and the
two rows that it missed, on the sampling switch's device voltages, recorded as
out of reach and in `signoff/pending`. No CI has run on the commits after
6e94d9e, which change only the documents and one comment in
`spice/comparator.spice`. The datasheet (`doc/datasheet.rst`)
gives every row at each corner with its margin.

| row | limit | figure | where it comes from |
|---|---|---|---|
| offset after calibration | +-0.5 mV | +0.006 to +0.130 mV | cal bench, 8 mismatch seeds at each corner, extracted array; the sign carries the simulated held shift (below) |
| offset after calibration, stretch | +-0.25 mV | met, as above | same runs |
| offset before trim | printed | -2.08 to +3.94 mV | same runs, trim 256 loaded with the half-LSB cell in |
| offset with the 25 C trim held at -40 and 125 C | +-2 mV | +0.016 to +0.080 mV | drift bench, nominal devices, worst at slow_cold and -40 C |
| the same on the eight seeds at tt | +-2 mV | -0.144 to +0.272 mV, all 16 runs tracked | `make drift-seeds` (as `signoff sim`, -j 8; schematic blocks, extracted array) of 2026-12-22 on commit afe1f25, 01:03 to 01:24 UTC, beside a coder run |
| decision levels, segments 4 to 7 | 0.5 step | 0.036 step | levels bench, extracted array, slow_cold |
| decision levels, segments 0 to 3 | 0.8 mV | 0.061 mV | levels bench, extracted array, slow_cold |
| full-scale gain | +-0.2 dB | -0.071 dB | levels bench, extracted array, fast_hot |
| the levels on the eight seeds at tt | 0.5 step, 0.8 mV, +-0.2 dB | 0.053 step, 0.074 mV, -0.067 dB | the levels bench on the eight seeds at tt, as `make levels-seeds` but with -j 5 (`signoff sim signoff/dromu.toml levels --corner tt --samples 8 -j 5`; schematic blocks, extracted array) of 2026-12-22, 06:24 to 07:56 UTC, beside other runs, on the circuits of commit 4e27695 |
| each polarity's first level from zero input, eight seeds at tt | 0.6 to 1.4 units | 0.626 to 1.185 positive, 0.781 to 1.345 negative, seed 8 the closest | same sweep |
| first level, code (0,1), from the sign boundary | 0.5 to 1.5 units | 0.977 to 0.990 units | levels bench |
| each polarity's first level from zero input | 0.6 to 1.4 units | 0.65 to 1.07 positive, 0.91 to 1.30 negative (both worst at slow_cold) | levels bench |
| zero input coded zero, six frames on each of the eight seeds at tt | 0 frames | 0 of 30 on seeds 1, 3, 4, 5 and 6; held top 34.9 to 37.7 uV above the input. Seed 2's run ended after its operating point with no record (cause not found), and seeds 7 and 8 were stopped to free the machine for CI | the zero-input bench as `make idle-seeds` but with -j 3 (`signoff sim benches/idle_seeds.toml idle --corner tt --samples 8 -j 3`; schematic blocks, extracted array) of 2026-12-22, 06:24 to 07:43 UTC, beside other runs, on the circuits of commit 4e27695. On commit afe1f25, with the older comparator, all eight seeds coded zero (0 of 48) |
| tone at -10 dBm0, worst distance outside the code's interval | 1 allowance | 0.333 | tone bench, tt, whole coder |
| DC inputs in every segment and 1.7 % below the top of segments 4 to 7 | 1 allowance | 0.037 at every corner | coder bench, whole coder |
| zero input after the DC frames, four frames | 0 frames | 0 at every corner | coder bench |
| ready after reset | 1 ms | 0.80 ms | coder bench |
| supply current while converting | 150 uA at tt | 50.05 uA at tt; 37.2 at slow_cold, 75.9 at fast_hot | coder bench |
| AGND loop phase margin | 60 deg | 62.0 deg | agnd_loop bench, fed from the bias block, 50 pF alone at fast_hot |
| AGND loop gain margin | 10 dB | 29.0 dB | agnd_loop bench |
| bias trim loop phase margin | 60 deg | 76.2 deg | bias_loop bench, fast_hot |
| bias trim loop gain margin | 10 dB | 15.6 dB | bias_loop bench, fast_hot |
| bias and AGND settled after a 20 us ramp | 200 us | 25.1 us | startup bench, slow_cold |
| calibration after a supply ramp, latch tilted set | +-0.5 mV | -0.002 mV | power_up bench, slow_cold |
| calibration after a reset in a frame's hold | +-0.5 mV | +0.042 mV | reset bench, tt |
| sampling path resistance at slow_cold | 5 kOhm | 0.91 kOhm (AGND leg 1.20) | switch bench |
| hold droop at fast_hot | 0.1 mV | 0.013 mV | switch bench |
| pedestal | 0.05 mV | 0.021 mV | switch bench |
| AGND error one clock after power-up | 0.1 mV | 0.0001 mV | switch bench |
| worst terminal voltage in the sampling switch at fast_hot | 1.98 V | 2.172 V, missed | switch bench; edge spikes of 20 to 50 ps |
| worst gate to bulk of an off device at fast_hot | 1.98 V | 1.9805 V, missed | switch bench |
| parasitic of `top` in the drawn array | 120 fF | 38.3 fF | `signoff/cap_array.toml`, every corner |
| gain tracking, 810 Hz from +3 to -40 dBm0 | 0.1 dB | 0.036 dB (tt) | model bench, 2000 frames a level |
| SNDR shortfall against an ideal mu-law coder, +3 to -30 dBm0, stretch | 1 dB | 0.61 dB at tt, 0.58 at slow_cold, 0.80 at fast_hot, met | model bench |
| model against transistors, segments 4 to 7 | 0.5 step | 0.046 step (fast_hot) | levels bench, model against the extracted array |
| model against transistors, segments 0 to 3 | 0.3 mV | 0.038 mV (fast_hot) | levels bench |
| controller's testbench around the model, codes outside their allowance | 0 | 0 of 1866 | rtl_bench, model with `model/nominal.params` in Icarus |
| controller outputs unknown after reset | 0 | 0 | reset_x, the same |
| the controller through the stock flow | 0 violations, slack at least 0 | 0 violations; setup 5.96 ns slow, 8.62 ns fast; hold 0.54 ns slow, 0.13 ns fast | flow bench, routed layout (`doc/flow.rst`) |

The model takes its capacitors from the extracted array, its taps, offset, trim
step, half-LSB shift and pedestal from block runs of the schematics, and its
comparator noise (41 to 57 uV rms) from `.noise`, which is an estimate
(`doc/model_parameters.rst`). The SNDR shortfall is a stretch row and is printed
only. With the finer trim and the held votes it is now within its 1 dB at every
corner, where the 6-bit trim left it 1.7 to 2.2 dB short.

The array is 151.8 x 170.2 um (25,836 um2) with its dummy ring and buses
(`doc/cap_array.png`), and the routed controller 97.4 x 97.4 um
(`doc/dromu_ctrl.png`). The array's worst binary ratio error on the extraction is 0.03 %.
The calibration votes on held samples, so the trim centres the decision that
sets the idle code. In the whole-coder and cal-core benches the held sample sits
about 36 uV above the tracked input at every opening. That is the solver's: it
crosses the whole opening (the delay's output, the open latch, the series gate
and the pedestal compensation) in one time point 15 to 90 ns long, and the same
deck with 2000 forced time points 0.1 ns apart around one opening holds the top
at +1.4 uV (scratch decks of the whole coder at tt, schematic blocks with the
extracted array, 2026-12-22), within the switch bench's 3 to 5 uV (`doc/failures.rst`; pending row
opening_step, since forcing those points at every opening would cost far more
time than CI has). The sign is the tracking decision, so the offset after
calibration carries this simulated shift, which is why it sits at +0.006 to
+0.130 mV rather than about zero; the circuit's should sit about 35 uV lower.
With `make idle-seeds` (as `signoff sim`, -j 8, schematic blocks with the
extracted array, commit afe1f25, 2026-12-22,
00:38 to 01:03 UTC, beside a coder run), zero input coded zero in all six frames
of each of the eight seeds at tt, with the held top 34.9 to 39.0 uV above the
input.

Four solver traps were found and mended in the circuit (`doc/failures.rst`).
The sampling switch's open latch set up to 0.25 us before its set input in every
frame, in every bench, because the solver stepped across the slow crossing in
the opening delay. It is now held clear from each rising clock edge until the
delay has run. Its nodes, and those of the comparator's output latch, carry
14 fF each, which kept seed 7 at 125 C tracking in the drift bench. The
comparator's output latch pulled both outputs low for a few ns near balance,
which moved the array's rest level in the coder's zero-input frames; each side
of it is now gated by the other. Last, in the CI of commit 7655338 the coder
bench at tt stopped at its first zero-input frame: the StrongARM, resolved and
held with the clock high, was found in its other state 0.42 us after R7 between
two time points, the rest level followed, and `top` was still 24 mV off at the
opening. Each StrongARM output now carries 14 fF too, and the coder bench at tt
coded all 20 frames (worst miss 0.037 allowance, zero input coded zero in all
four idle frames; `signoff sim` on commit afe1f25, 2026-12-22, schematic blocks with
the extracted array). `make
drift-seeds` on that commit tracked on all sixteen runs, -0.144 to +0.272 mV.

The two missed rows are project rows on the sampling switch's device voltages.
At fast_hot their limit equals the supply, so any device that a rail-to-rail
edge drives sees the supply plus the edge's overshoot; each carries its three
attempts as `out_of_reach` records (`doc/attempts/`) and stands in
`signoff/pending` with its best figure.
The whole `.ci/run` of commit 6e94d9e took 81 min 49 s of wall time and 571
CPU-minutes alone on 8 cores, against 30 minutes and 200 CPU-minutes
(`/usr/bin/time -v`: 34102 s user, 143 s system); commit 7655338 took 71
minutes and 499 CPU-minutes, and be3d3ca 32 minutes and 217. The held votes, the
finer trim and the latch fixes cost that time. A profile of the coder deck puts
four fifths of it in device evaluation, at about 16 ms a time point whatever the
solver setting (`doc/failures.rst`), and the row ci_time stays open in
`signoff/pending`.
At the crossings of the ranges (ss at 1.62 V and -40 C, ff at 1.62 V and 125 C,
and both process corners with the passives crossed) every block kept working
and no row that held at the sign-off corners missed (`doc/crossings.rst`,
nominal devices, with the 6-bit trim; not rerun on this design).

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines
(`signoff help` is its manual). Two configurations are signed off:

| configuration | kind | what it holds |
|---|---|---|
| `signoff/dromu.toml` | models | every row of the locked limits in `signoff/dromu.limits.toml` (a copy of the locked file) and the project's own rows, at the typical, slow_cold and fast_hot corners, with eight fixed mismatch seeds where the limits ask for them; the array is simulated from its extraction |
| `signoff/cap_array.toml` | analog | DRC, LVS and capacitance extraction of the drawn array, and the parasitic of `top` |

Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list, `signoff/pending`, which CI prints.

## Getting started

On a fresh machine of the project's kind, this builds the controller for d_cosim,
the model and the array's layout, runs the real-number model with its nominal
parameters on an 810 Hz tone from +3 to -40 dBm0 (gain and SNDR at each level and
the gain tracking, in about half a minute), and then the whole coder on
transistors on the same tone at -10 dBm0 at the typical corner, printing each
frame's input, code and error, and the worst error:

    bash .ci/setup && make tone

This passes the tests, as CI does (set-up, build, unit tests, then `signoff run` on
every configuration):

    bash .ci/run

`make test` runs the unit tests of the measurement code and the model alone.
`make rtl-bench` and `make reset-x` run the controller's own testbenches in
Icarus around the real-number model (`doc/model.rst`). Sweeps too long for
CI are make targets: `make drift-seeds`, `make levels-seeds` and `make idle-seeds`
(the drift, levels and zero-input benches on the eight mismatch seeds at tt) and
`make crossings` (each block's
shortest bench at the crossings of the ranges, see `doc/crossings.rst`).

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one leaf block a file, and `dromu.spice`, the hierarchy with the controller through d_cosim |
| `rtl/` | the controller, and the wrapper that d_cosim loads |
| `model/` | the real-number model around the controller, its tone and levels testbenches, and the nominal parameter file |
| `tb/` | the controller's self-checking testbench, its ideal-coder table and the reset test |
| `flow/` | the controller's configuration, constraints and scripts for OpenROAD-flow-scripts (`make flow`, see `doc/flow.rst`) |
| `layout/` | the klayout.db script that draws the array, and the script of its picture |
| `benches/` | ngspice decks and their scripts; `harness.spice` holds the bench's reference, clock and loads, `power_on.spice` its supply and power-on reset |
| `tools/` | the ideal G.711 coder, the decision-level extractor and comparison, the frame reader, the settling measurement, the gain and SNDR of a tone record, the reader of the flow's figures and the datasheet's row table |
| `tests/` | unit tests; `tests/cases/` own inputs, `tests/faults/` planted faults |
| `signoff/` | configurations, locked limits and the pending list |
| `doc/` | the datasheet with its generated row and code tables and plots (`doc/plots.py` draws them from a CI run's levels and model folders), design review table, failure notes, crossings, model, flow, and the array's and controller's pictures |
