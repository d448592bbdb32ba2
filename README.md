# dromu

dromu is a self-calibrating 8-bit G.711 mu-law coder macro for a microcontroller's
voice input, in SKY130 at 1.62 to 1.98 V and -40 to 125 C. It samples at 8 kS/s
with a full scale of +-0.6 V about analog ground (AGND, half the supply) and sends
the transmitted mu-law character. One G.711 unit is 0.6 V / 8159 = 73.5 uV.

The coder is a sign-magnitude successive-approximation converter. A single-ended
array of eight binary-weighted MIM capacitors and a half-unit bias capacitor both
samples the input and sets the segment end points from one 0.6 V reference, and a
16-resistor string gives the 16 steps inside a segment. The sign is decided while the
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
                         |                       |  6-bit trim, half-LSB cell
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

After `rst_n` rises the controller waits 24 clocks, then trims the comparator
with the input tied to AGND through the sampling switch's AGND leg: six trim bits
from the MSB, each kept by the majority of 13 decisions, then the half-LSB cell.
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
| trim_ld, trim_in[5:0] | in | load this trim and skip the calibration |
| trim[5:0] | out | trim in use |

## Results

Every figure below comes from simulating the schematic (hand-written SPICE with
junction areas and estimated wire loads; nothing is drawn yet) with ngspice and
the controller through d_cosim. Unless a row says otherwise it is the worst over
the typical, slow_cold (ss, 1.62 V, -40 C) and fast_hot (ff, 1.98 V, 125 C)
corners, from the `signoff run signoff/dromu.toml` of 2026-12-20 in a fresh clone
(CI). That run voided the coder bench on a deck error, so its rows come from the
fixed deck run alone at the three corners with `signoff sim` the same evening.

| row | limit | figure | where it comes from |
|---|---|---|---|
| offset after calibration | +-0.5 mV | -0.12 to +0.10 mV | cal bench, 8 mismatch seeds at each corner |
| offset after calibration, stretch | +-0.25 mV | met, as above | same runs |
| offset before trim | printed | not measured yet | the trim codes found, 25 to 43 of 64, are printed instead |
| offset with the 25 C trim held at -40 and 125 C | +-2 mV | -0.06 mV (0.13 mV bracket) | drift bench, no mismatch |
| decision levels, segments 4 to 7 | 0.5 step | 0.147 step | levels bench, schematic array, fast_hot |
| decision levels, segments 0 to 3 | 0.8 mV | 0.251 mV | levels bench, schematic array, fast_hot |
| full-scale gain | +-0.2 dB | -0.152 dB | levels bench, fast_hot |
| first level, code (0,1), from the sign boundary | 0.5 to 1.5 units | 0.96 to 0.99 units | levels records of the same run |
| tone at -10 dBm0, worst distance outside the code's interval | 1 allowance | 0.207 | tone bench, tt, whole coder |
| DC inputs in every segment, worst distance | 1 allowance | 0.60 (0.40 at tt and slow_cold) | coder bench, whole coder, fast_hot, run alone with `signoff sim` after the CI run |
| ready after reset | 1 ms | 0.80 ms | coder bench, same runs |
| supply current while converting | 150 uA at tt | 50.0 uA (37.2 at slow_cold, 73.8 at fast_hot) | coder bench, same runs |
| AGND loop phase margin | 60 deg | 71.9 deg | agnd_loop bench, 50 pF and 5 pF loads |
| AGND loop gain margin | 10 dB | 44.0 dB | agnd_loop bench |
| bias and AGND settled after a 20 us ramp | 200 us | 25.1 us | startup bench, slow_cold |
| sampling path resistance at slow_cold | 5 kOhm | 2.23 kOhm | sampling-switch bench |
| hold droop at fast_hot | 0.1 mV | 0.001 mV | sampling-switch bench |
| pedestal | 0.05 mV | 0.016 mV | sampling-switch bench |
| gain tracking, model rows, logic rows | | not built | listed in `signoff/pending` |

The tone run codes eight frames after calibration, with a zero crossing 0.2 us
after the sign strobe of the fifth frame. That frame codes the smallest negative
magnitude for an input of +2.25 units, which is 0.21 of the 0.8 mV allowance.

Rows not yet met or not yet built are listed, with their reasons, in
`signoff/pending`, which CI prints.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines
(`signoff help` is its manual). `signoff run signoff/dromu.toml` runs every bench at
the typical, slow_cold and fast_hot corners, with eight fixed mismatch seeds where the
limits ask for them, and holds each figure to the limits in `signoff/dromu.limits.toml`,
a copy of the locked file. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.

## Getting started

On a fresh machine of the project's kind, this builds the controller for d_cosim and
runs the whole coder on an 810 Hz tone at -10 dBm0 at the typical corner, printing
each frame's input, code and error, and the worst error:

    bash .ci/setup && make tone

This passes the tests, as CI does (set-up, build, unit tests, then `signoff run` on
every configuration):

    bash .ci/run

`make test` runs the unit tests of the measurement code alone.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one leaf block a file, and `dromu.spice`, the hierarchy with the controller through d_cosim |
| `rtl/` | the controller, and the wrapper that d_cosim loads |
| `benches/` | ngspice decks and their scripts; `harness.spice` holds the bench's supply, reference, clock and loads |
| `tools/` | the ideal G.711 coder and the decision-level extractor |
| `tests/` | unit tests; `tests/cases/` own inputs, `tests/faults/` planted faults |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | design review table, failure notes |
