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

## Results

RESULTS_TABLE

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
