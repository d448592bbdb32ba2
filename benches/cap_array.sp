capacitor array alone: parasitic on top and the binary ratios
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/cap_array.spice
.option num_threads=1

* ARRAY
* Every bottom plate is held at 0 V through its own ammeter, so the current out
* of top that none of them carries is what reaches vss and the substrate.
vtop source 0 dc 0 ac 1
rtop source top 1
xarray top b0 b1 b2 b3 b4 b5 b6 b7 bb 0 cap_array
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vb6 b6 0 0
vb7 b7 0 0
vbb bb 0 0

.control
set num_threads=1
ac lin 1 1meg 1meg
rusage all
let omega = 2 * pi * 1e6
let scale = 1e15 / omega
let c0 = scale * imag(i(vb0) / v(top))
let c1 = scale * imag(i(vb1) / v(top))
let c2 = scale * imag(i(vb2) / v(top))
let c3 = scale * imag(i(vb3) / v(top))
let c4 = scale * imag(i(vb4) / v(top))
let c5 = scale * imag(i(vb5) / v(top))
let c6 = scale * imag(i(vb6) / v(top))
let c7 = scale * imag(i(vb7) / v(top))
let cbias = scale * imag(i(vbb) / v(top))
let ctotal = -scale * imag(i(vtop) / v(top))
let bits = c0 + c1 + c2 + c3 + c4 + c5 + c6 + c7 + cbias

* ratio of each C_j to 2^j times C_0, in percent
let error1 = 100 * (c1 / (2 * c0) - 1)
let error2 = 100 * (c2 / (4 * c0) - 1)
let error3 = 100 * (c3 / (8 * c0) - 1)
let error4 = 100 * (c4 / (16 * c0) - 1)
let error5 = 100 * (c5 / (32 * c0) - 1)
let error6 = 100 * (c6 / (64 * c0) - 1)
let error7 = 100 * (c7 / (128 * c0) - 1)
let bias_error = 100 * (cbias / (0.5 * c0) - 1)
* larger of two as (a + b + |a - b|) / 2
let worst = abs(error1)
foreach error error2 error3 error4 error5 error6 error7
  let worst = (worst + abs($error) + abs(worst - abs($error))) / 2
end

let top_parasitic_ff = ctotal - bits
let unit_ff = c0
let worst_ratio_error_pct = worst
print top_parasitic_ff worst_ratio_error_pct unit_ff
print error1 error2 error3 error4 error5 error6 error7 bias_error
.endc
.end
