dromu coder: DC inputs in every segment of both polarities after calibration
.include spice/dromu.spice
.include benches/harness.spice
.include benches/power_on.spice
xdut vin vref agnd clk rst_n ovr_en oc7 oc6 oc5 oc4 oc3 oc2 oc1 oc0 trim_ld ti8 ti7 ti6 ti5
+ ti4 ti3 ti2 ti1 ti0 code7 code6 code5 code4 code3 code2 code1 code0 valid ready t8 t7 t6 t5 t4 t3 t2 t1 t0
+ vdd 0 dromu
.include benches/pins_idle.spice

* one input a frame, changed just after each sample is held; from the ninth
* frame on, 1.7 % below the top decision level of segments 4 to 7, where the
* top plate's attenuation shows first
vlevel level 0 pwl(
+ 0 0.000485354 {(110.5+16*0)*tclk} 0.000485354
+ {(110.5+16*0)*tclk+1u} -0.000691261 {(110.5+16*1)*tclk} -0.000691261
+ {(110.5+16*1)*tclk+1u} 0.00557421 {(110.5+16*2)*tclk} 0.00557421
+ {(110.5+16*2)*tclk+1u} -0.00607427 {(110.5+16*3)*tclk} -0.00607427
+ {(110.5+16*3)*tclk+1u} 0.010869 {(110.5+16*4)*tclk} 0.010869
+ {(110.5+16*4)*tclk+1u} -0.0125162 {(110.5+16*5)*tclk} -0.0125162
+ {(110.5+16*5)*tclk+1u} 0.0332247 {(110.5+16*6)*tclk} 0.0332247
+ {(110.5+16*6)*tclk+1u} -0.0183993 {(110.5+16*7)*tclk} -0.0183993
+ {(110.5+16*7)*tclk+1u} 0.0693244 {(110.5+16*8)*tclk} 0.0693244
+ {(110.5+16*8)*tclk+1u} -0.0693244 {(110.5+16*9)*tclk} -0.0693244
+ {(110.5+16*9)*tclk+1u} 0.141034 {(110.5+16*10)*tclk} 0.141034
+ {(110.5+16*10)*tclk+1u} -0.141034 {(110.5+16*11)*tclk} -0.141034
+ {(110.5+16*11)*tclk+1u} 0.284454 {(110.5+16*12)*tclk} 0.284454
+ {(110.5+16*12)*tclk+1u} -0.284454 {(110.5+16*13)*tclk} -0.284454
+ {(110.5+16*13)*tclk+1u} 0.571294 {(110.5+16*14)*tclk} 0.571294
+ {(110.5+16*14)*tclk+1u} -0.571294 {(110.5+16*15)*tclk} -0.571294
+ {(110.5+16*15)*tclk+1u} 0)
bsig vin_s 0 v=v(agnd)+v(level)

* No device bypass: in the coder bench at tt it coded a +75.8 unit input as
* -8159 units, from a sign decision that moved the rest after the opening
* (doc/simulation.rst, "Device bypass in the coder bench").

.control
set num_threads=1
save xdut.xsample.series_off xdut.top vin_s agnd code7 code6 code5 code4 code3 code2 code1 code0 valid ready vdd#branch
tran 20n 2.81m 0 1u
rusage all
meas tran idd avg vdd#branch from=0.85m to=2.75m
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
set wr_singlescale
set wr_vecnames
wrdata coder.dat v(xdut.xsample.series_off) v(xdut.top) v(vin_s) v(agnd) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(ready)
.endc
.end
