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
commit 580752b with an empty HOME (2026-12-21, 14:08 to 15:04 UTC; the run of
commit ebd339d, 08:38 to 09:32 UTC, gave the same table of rows), whose
`signoff run signoff/dromu.toml` ended SIGNOFF OPEN (33 of 35 rows met, faults
passed) and `signoff run signoff/cap_array.toml` SIGNOFF PASS. The datasheet
(`doc/datasheet.rst`) gives every row at each corner with its margin.

| row | limit | figure | where it comes from |
|---|---|---|---|
| offset after calibration | +-0.5 mV | -0.102 to +0.166 mV | cal bench, 8 mismatch seeds at each corner, extracted array |
| offset after calibration, stretch | +-0.25 mV | met, as above | same runs |
| offset before trim | printed | -1.06 to +2.08 mV | same runs, trim 32 loaded with the half-LSB cell in |
| offset with the 25 C trim held at -40 and 125 C | +-2 mV | -0.144 to +0.112 mV | drift bench, nominal devices |
| the same on the eight seeds at tt | +-2 mV | -0.208 to +0.176 mV on 15 of the 16 runs; seed 7 at 125 C failed, see below | `make drift-seeds` (as `signoff sim`, -j 4) of 2026-12-21 on commit ae89317, 09:34 to 09:59 UTC |
| decision levels, segments 4 to 7 | 0.5 step | 0.092 step | levels bench, extracted array, slow_cold |
| decision levels, segments 0 to 3 | 0.8 mV | 0.193 mV | levels bench, extracted array, slow_cold |
| full-scale gain | +-0.2 dB | -0.073 dB | levels bench, extracted array, fast_hot |
| the levels on the eight seeds at tt | 0.5 step, 0.8 mV, +-0.2 dB | 0.082 step, 0.159 mV, -0.067 dB | `make levels-seeds` (as `signoff sim`, -j 5) of 2026-12-21 on commit 641bb51, 03:55 to 04:34 UTC, with the six-frame search |
| first level, code (0,1), from the sign boundary | 0.5 to 1.5 units | 0.98 to 0.99 units | levels bench |
| tone at -10 dBm0, worst distance outside the code's interval | 1 allowance | 0.178 | tone bench, tt, whole coder |
| DC inputs in every segment and 1.7 % below the top of segments 4 to 7 | 1 allowance | 0.294 (tt), 0.074 (slow_cold), 0.037 (fast_hot) | coder bench, whole coder |
| ready after reset | 1 ms | 0.80 ms | coder bench |
| supply current while converting | 150 uA at tt | 50.0 uA (37.2 at slow_cold, 75.0 at fast_hot) | coder bench |
| AGND loop phase margin | 60 deg | 62.0 deg | agnd_loop bench, fed from the bias block, 50 pF alone at fast_hot |
| AGND loop gain margin | 10 dB | 29.0 dB | agnd_loop bench |
| bias trim loop phase margin | 60 deg | 76.2 deg | bias_loop bench, fast_hot |
| bias trim loop gain margin | 10 dB | 15.6 dB | bias_loop bench, fast_hot |
| bias and AGND settled after a 20 us ramp | 200 us | 25.0 us | startup bench, slow_cold |
| calibration after a supply ramp, latch tilted set | +-0.5 mV | +0.130 mV | power_up bench, slow_cold |
| calibration after a reset in a frame's hold | +-0.5 mV | -0.098 mV | reset bench, tt |
| sampling path resistance at slow_cold | 5 kOhm | 0.91 kOhm (AGND leg 1.20) | switch bench |
| hold droop at fast_hot | 0.1 mV | 0.012 mV | switch bench |
| pedestal | 0.05 mV | 0.021 mV | switch bench |
| AGND error one clock after power-up | 0.1 mV | 0.0001 mV | switch bench |
| worst terminal voltage in the sampling switch at fast_hot | 1.98 V | 2.171 V, missed | switch bench; edge spikes of 20 to 50 ps |
| worst gate to bulk of an off device at fast_hot | 1.98 V | 1.9805 V, missed | switch bench |
| parasitic of `top` in the drawn array | 120 fF | 38.3 fF | `signoff/cap_array.toml`, every corner |
| gain tracking, 810 Hz from +3 to -40 dBm0 | 0.1 dB | 0.037 dB (slow_cold) | model bench, 2000 frames a level |
| SNDR shortfall against an ideal mu-law coder, +3 to -30 dBm0, stretch | 1 dB | 1.95 dB at tt, 2.17 at slow_cold, 1.73 at fast_hot, missed | model bench, worst at -30 dBm0 |
| model against transistors, segments 4 to 7 | 0.5 step | 0.037 step (fast_hot) | levels bench, model against the extracted array |
| model against transistors, segments 0 to 3 | 0.3 mV | 0.067 mV (slow_cold) | levels bench |
| controller's testbench around the model, codes outside their allowance | 0 | 0 of 1866 | rtl_bench, model with `model/nominal.params` in Icarus |
| controller outputs unknown after reset | 0 | 0 | reset_x, the same |
| the controller through the stock flow | 0 violations, slack at least 0 | 0 violations; setup 6.11 ns slow, 8.59 ns fast; hold 0.31 ns slow, 0.12 ns fast | flow bench, routed layout (`doc/flow.rst`) |

The model takes its capacitors from the extracted array, its taps, offset, trim
step, half-LSB shift and pedestal from block runs of the schematics, and its
comparator noise (41 to 61 uV rms) from `.noise`, which is an estimate
(`doc/model_parameters.rst`). The SNDR shortfall is a stretch row and is printed
only. It is largest at the low levels, where the DC that the calibrated
comparator leaves (about one unit) counts in the residue.

The array is 151.8 x 170.2 um (25,836 um2) with its dummy ring and buses
(`doc/cap_array.png`), and the routed controller 97.4 x 97.4 um
(`doc/dromu_ctrl.png`). The array's worst binary ratio error on the extraction is 0.03 %.
On the eight seeds the first level, code (0,1), lies between -0.90 and +0.84
units (seed 8 and seed 5), where the nominal devices put it at 0.99. The
project's row on it holds only the nominal devices, and the seeds' levels in
segment 0 stay within 0.159 mV of their G.711 positions, so the 0.8 mV limit
holds there.
In the drift seeds, the run of seed 7 held at 125 C failed its tracking check:
`top` stayed at AGND through R0 to R7 of the first frame after the reset that
loads the trim, while the input moved by 2 to 3.8 mV. It fails again on commit
54dee5e. Its deck, rerun alone with signoff's ngspice settings and the latch's
nodes saved, shows the sampling switch's open latch jumping to its set state
between two time points 0.35 ns apart, 2.5 ns into a falling clock edge, while
both rails are ideal and its inputs stay within 1 mV of vdd: nothing in the
circuit drives it, so the jump is the solver's (`doc/failures.rst`). The full
deck tracks at reltol 1e-4 and with Gear integration; neither is adopted, as
each would lengthen a CI already over its time, and the case stays open in
`signoff/pending` (row drift_seed7_hot). The frame reader fails a run whose
`top` is stale before a sample, so this case stopped its run rather than
passing as a figure.
The worst coder figure at tt, 0.294, is an input of 147.8 units coded one step
low, 0.24 mV outside its code's ideal interval and within the 0.8 mV allowance. Both missed rows are project rows on the
sampling switch's device voltages, open in `signoff/pending` with their attempts.
The whole `.ci/run` took 56 minutes (3340 s) on 8 cores against the 30-minute
aim, 54 minutes on commit ebd339d (`signoff/pending`, row ci_time). At the
crossings of the ranges (ss at 1.62 V and -40 C, ff at 1.62 V and 125 C, and both
process corners with the passives crossed) every block keeps working and no row
that holds at the sign-off corners misses (`doc/crossings.rst`, nominal devices).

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
CI are make targets: `make drift-seeds` and `make levels-seeds` (the drift and
levels benches on the eight mismatch seeds at tt) and `make crossings` (each block's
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
