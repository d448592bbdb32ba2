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
| vin | analog in | AGND +- 0.6 V, from a source of up to 1 kOhm that returns its current to vss, not through agnd |
| vref | analog in | 0.6 V referred to vss |
| agnd | analog out | VDD/2, for a load of up to 50 pF and 100 kOhm to vss |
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
commit a0bf1cc with an empty HOME, alone on 8 cores (2026-12-22, 22:46 to 23:28
UTC). It exited 0: `signoff run signoff/cap_array.toml` ended SIGNOFF PASS, and
`signoff run signoff/dromu.toml` SIGNOFF OPEN, with every row measured, 39 of
42 met, all three planted faults caught, and the three missed rows in
`signoff/pending`. The commits after a0bf1cc change only the documents, the
pending list, comments in `model/dromu_model.sv` and `benches/model_params.py`,
one error message in `benches/model_params.py` and one line of
`tools/datasheet_rows.py`, which now counts the held bench among those on the
extracted array, so the figures here are those of a0bf1cc's CI. The datasheet (`doc/datasheet.rst`) gives every row at each corner with its margin.

| row | limit | figure | where it comes from |
|---|---|---|---|
| offset after calibration | +-0.5 mV | -0.018 to +0.066 mV | cal bench, 8 mismatch seeds at each corner, extracted array |
| offset after calibration, stretch | +-0.25 mV | met, as above | same runs |
| offset before trim | printed | -2.08 to +3.87 mV | same runs, trim 256 loaded with the half-LSB cell in |
| offset with the 25 C trim held at -40 and 125 C | +-2 mV | +0.016 to +0.048 mV | drift bench, nominal devices |
| the same on the eight seeds at tt | +-2 mV | -0.144 to +0.272 mV, all 16 runs tracked | `make drift-seeds` of 2026-12-22 on commit afe1f25, whose comparator differs from this one in its filter capacitors; not rerun since |
| decision levels, segments 4 to 7 | 0.5 step | 0.031 step | levels bench, extracted array, fast_hot |
| decision levels, segments 0 to 3 | 0.8 mV | 0.038 mV | levels bench, extracted array, fast_hot |
| full-scale gain | +-0.2 dB | -0.072 dB | levels bench, extracted array, fast_hot |
| first level, code (0,1), from the sign boundary | 0.5 to 1.5 units | 0.960 to 0.988 units | levels bench |
| each polarity's first level from zero input | 0.6 to 1.4 units | 0.78 to 1.07 positive (0.78 at fast_hot), 0.89 to 1.15 negative | levels bench |
| zero input coded zero, two frames after the trim is loaded | 0 frames | 0 at every corner | held bench |
| zero input coded zero, six frames after calibration on each of the eight seeds at each corner | 0 frames | 0 of 144 | `make idle-seeds` on commit a0bf1cc (below) |
| held top at zero input, against AGND | 10 uV | 0.19 uV (tt), 2.38 (slow_cold), 4.92 (fast_hot) | held bench, Gear with stepped openings |
| held shift after a tracking decision that flips at R7 | 10 uV | 44.5 uV (tt), 35.1 (slow_cold), 52.0 (fast_hot), missed | held bench; to the positive side, the negative side within 10 uV (below) |
| a -10 dBm0 tone crossing zero 20 ns after R7 | 1 allowance | 0.60 (slow_cold) | held bench, rising and falling |
| tone at -10 dBm0, crossing 20 ns after R7 | 1 allowance | 0.486 | tone bench, tt, whole coder |
| DC inputs in every segment and 1.7 % below the top of segments 4 to 7 | 1 allowance | 0.037 at every corner | coder bench, whole coder |
| ready after reset | 1 ms | 0.80 ms | coder bench |
| supply current while converting | 150 uA at tt | 50.07 uA at tt; 37.2 at slow_cold, 75.8 at fast_hot | coder bench |
| AGND loop phase margin | 60 deg | 62.0 deg | agnd_loop bench, fed from the bias block, 50 pF alone at fast_hot |
| AGND loop gain margin | 10 dB | 29.0 dB | agnd_loop bench |
| bias trim loop phase margin | 60 deg | 76.2 deg | bias_loop bench, fast_hot |
| bias trim loop gain margin | 10 dB | 15.6 dB | bias_loop bench, fast_hot |
| bias and AGND settled after a 20 us ramp | 200 us | 25.2 us | startup bench, slow_cold |
| calibration after a supply ramp, latch tilted set | +-0.5 mV | +0.054 mV | power_up bench, slow_cold |
| calibration after a reset in a frame's hold | +-0.5 mV | +0.042 mV | reset bench, tt |
| sampling path resistance at slow_cold | 5 kOhm | 0.91 kOhm (AGND leg 1.20) | switch bench |
| hold droop at fast_hot | 0.1 mV | 0.013 mV | switch bench |
| pedestal | 0.05 mV | 0.021 mV | switch bench |
| AGND error one clock after power-up | 0.1 mV | 0.0001 mV | switch bench |
| worst terminal voltage in the sampling switch at fast_hot | 1.98 V | 2.172 V, missed | switch bench; edge spikes of 20 to 50 ps |
| worst gate to bulk of an off device at fast_hot | 1.98 V | 1.9805 V, missed | switch bench |
| parasitic of `top` in the drawn array | 120 fF | 38.3 fF | `signoff/cap_array.toml`, every corner |
| gain tracking, 810 Hz from +3 to -40 dBm0 | 0.1 dB | 0.036 dB | model bench, 2000 frames a level |
| SNDR shortfall against an ideal mu-law coder at +3, 0 and -5 to -30 dBm0 in 5 dB steps, stretch | 1 dB | 0.47 dB at tt, 0.49 at slow_cold, 0.45 at fast_hot at those levels; missed near -9 dBm0, where the coder's gain moves the tone's peak across the lower end point of segment 6 (pending row `sndr_stretch_between_levels`) | model bench |
| C-message idle channel noise after calibration, input at AGND | 12 dBrnC0 | 8.92 (tt), 5.71 (slow_cold), 11.06 (fast_hot) | model bench; comparator noise and kT/C alone; the AGND noise that reaches the decisions is not included |
| model against transistors, segments 4 to 7 | 0.5 step | 0.044 step (tt) | levels bench, model against the extracted array |
| model against transistors, segments 0 to 3 | 0.3 mV | 0.051 mV (fast_hot) | levels bench |
| controller's testbench around the model, codes outside their allowance | 0 | 0 of 1866 | rtl_bench, model with `model/nominal.params` in Icarus |
| controller outputs unknown after reset | 0 | 0 | reset_x, the same |
| the controller through the stock flow | 0 violations, slack at least 0 | 0 violations; setup 5.96 ns slow, 8.62 ns fast; hold 0.54 ns slow, 0.13 ns fast | flow bench, routed layout (`doc/flow.rst`) |

The model takes its capacitors from the extracted array, its taps, offset, trim
step, half-LSB shift, pedestals, opening delay and held shifts after a flip at
R7 from block runs of the schematics, and its comparator noise (13.4 to 19.9 uV
rms) from `.noise`, which is an estimate (`doc/model_parameters.rst`).

### The held sample

A tracking decision that flips at R7 moves the array's rest about 0.6 us
before the sampling switch opens. The held bench (`benches/held.py`) runs the
whole coder with the trim loaded through eight frames: two at zero input, a
flip to each side with a frame at the same input and no flip beside it, and an
810 Hz tone at -10 dBm0 crossing zero 20 ns after R7 in each direction. It
integrates by Gear and steps every opening with a breakpoint every 10 ns, which
resolves the opening where the trapezoidal rule rang on the floating top plate
(`doc/simulation.rst`), and it measures the held top as `top` - AGND averaged
from 1 to 3 us after the opening, less the input (`vin` - AGND) at the
opening, since the comparator weighs `top` against AGND at the trials. In the
CI above zero input held within 0.19 to 4.92 uV of the input and coded zero
at every corner, and the crossing cases stayed within 0.60 allowance. After a
flip to the positive side the held top moved by +44.5 uV at tt, +35.1 at
slow_cold and +52.0 at fast_hot, and to the negative side by -4.7 to -9.6 uV
(`make held-scatter` on the same circuits, 2026-12-22). In those traces the
rest move kicks AGND by -0.45 mV on its 50 pF, then +0.2 mV, and +22 to +25 uV
is still there at the opening, which the held sample keeps. The likely path is
the gate charge of the comparator's AGND-side input device as its tail follows
the lifted `top`; no run has isolated it yet. Four attempts are recorded in `doc/failures.rst` ("The held top
moved after a flip at R7"), and row `held_flip_shift` stays in
`signoff/pending`. `make held-scatter` reran the held bench with the bridges'
delays moved from 0.2 to 0.3 ns, which the circuit does not see: no held figure
moved by more than 0.33 uV against AGND (2026-12-22, on the circuits of commit
0b270ca, which a0bf1cc keeps).

The long whole-coder and cal-core decks (coder, tone, cal, drift, power_up,
reset) keep the trapezoidal rule and step across each opening in one time
point, so their held samples carry a solver shift of some +21 to +60 uV, and
the offset rows carry it too (pending row `opening_step`). The levels bench
steps every opening of both of its decks with one setting, and refuses to
combine decks run with different ones.

`make idle-seeds` (the zero-input bench, whole coder after its own calibration,
six frames at AGND, on the eight mismatch seeds at each of the three corners;
`signoff sim benches/idle_seeds.toml idle --corner tt,slow_cold,fast_hot
--samples 8 -j 8` on commit a0bf1cc, 2026-12-22 23:30 to 2026-12-23 00:10 UTC,
beside a levels run until 23:54 UTC; schematic blocks, extracted array) coded zero in all
144 frames. That deck keeps the trapezoidal rule, and its held top sat +35.0 to
+37.8 uV above the input at tt, +10.4 to +65.4 at slow_cold and +58.0 to +61.0
at fast_hot, the solver shift of the pending row `opening_step`.

`make levels-seeds` was not run whole on this design. The levels bench on the
eight seeds at slow_cold alone (`signoff sim signoff/dromu.toml levels --corner
slow_cold --samples 8 -j 8` on commit a0bf1cc, 2026-12-23 00:12 to 00:48 UTC;
schematic blocks, extracted array) put each polarity's first level from zero
input within 0.6 to 1.4 units for the nominal devices and five seeds. Seed 6
put them at 1.86 and 0.09 units, seed 8 the positive one at 1.62 and seed 3 the
negative one at 0.54, with calibrated offsets of +0.066, +0.042 and +0.034 mV in
that bench against -0.014 to +0.006 mV on the others. Whether the calibration's
held votes or the solver left that offset was not isolated; the zero-input
bench coded zero on all three. Every other levels figure stayed within its row.
The row `levels_seeds` in `signoff/pending` holds the figures; tt was not run.

### Run time

The `.ci/run` above took 41 min 40 s of wall time and 274.3 CPU-minutes
(`/usr/bin/time -v`: 16384 s user, 74 s system). The reference deck
(the switch bench of commit d70ebec at tt, as signoff wrote it, timed alone on
the same machine on 2026-12-22 at 21:38 to 21:41 UTC) took 61.6, 61.1 and 50.0 CPU-s, median 61.1 s, so the CI cost
269 reference units against a budget of 120. The same CI with bypass in the
coder and tone decks (commit 6066a4d, 21:41 to 22:30 UTC) cost 288 units and
failed a coder code under bypass (`doc/simulation.rst`, "Device bypass in the
coder bench"). `.ci/run` prints the work of every ngspice run by bench from
its `rusage` report (`tools/sim_work.py`); for a0bf1cc:

| bench | runs | accepted points | rejected | Newton iterations |
|---|---|---|---|---|
| cal | 24 | 600,820 | 198,275 | 4,098,114 |
| levels | 39 | 625,753 | 101,518 | 2,613,506 |
| model | 33 | 340,064 | 38,314 | 1,129,456 |
| model, planted fault rstring_top_on_vdd | 33 | 340,262 | 38,320 | 1,131,850 |
| coder | 3 | 164,282 | 51,329 | 1,067,421 |
| drift | 12 | 148,338 | 46,433 | 1,027,822 |
| held | 6 | 160,733 | 52,163 | 995,609 |
| switch | 3 | 155,297 | 34,590 | 649,891 |
| tone | 1 | 35,442 | 11,150 | 244,662 |
| reset, power_up | 2 | 50,034 | 16,104 | 346,736 |
| agnd_loop (with its fault), startup, bias_loop | 12 | 38,714 | 94 | 80,580 |
| total | 168 | 2,659,739 | 588,290 | 13,385,647 |

By the runs' own elapsed times, levels took 38 % of the simulation, the coder
15 %, the model 14 % (and 6 % more under its planted fault), cal 12 %, held
4 %, drift and tone 4 % each. The levels bench repeats every block run of the
model bench, the flip run included (500 to 650 s of elapsed time in each
levels run), and its forced deck simulates 16 frames of the whole coder. The row
`ci_time` stays open in `signoff/pending` (`doc/simulation.rst`, "Run time").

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
CI are make targets: `make drift-seeds` (the drift bench on the eight mismatch
seeds at tt), `make levels-seeds` (the levels bench on the eight seeds at tt and
slow_cold), `make idle-seeds` (the zero-input bench on the eight seeds at the
three corners), `make held-scatter` (the held bench at the three corners, rerun
with the bridges' delays moved) and `make crossings` (each block's shortest bench
at the crossings of the ranges, see `doc/crossings.rst`).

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
| `tools/` | the ideal G.711 coder, the decision-level extractor and comparison, the frame reader, the settling measurement, the gain and SNDR of a tone record, the C-message weighting, the reader of the flow's figures, the datasheet's row table and the table of simulation work that CI prints |
| `tests/` | unit tests; `tests/cases/` own inputs, `tests/faults/` planted faults |
| `signoff/` | configurations, locked limits and the pending list |
| `doc/` | the datasheet with its generated row and code tables and plots (`doc/plots.py` draws them from a CI run's levels and model folders), design review table, the circuit's failure notes (`doc/failures.rst`), the simulator's settings and traps (`doc/simulation.rst`), crossings, model, flow, and the array's and controller's pictures |
