dromu coder: DC inputs in every segment of both polarities after calibration
.include spice/dromu.spice
.include benches/harness.spice
xdut vin vref agnd clk rst_n ovr_en oc7 oc6 oc5 oc4 oc3 oc2 oc1 oc0 trim_ld ti5 ti4 ti3 ti2
+ ti1 ti0 code7 code6 code5 code4 code3 code2 code1 code0 valid ready t5 t4 t3 t2 t1 t0
+ vdd 0 dromu
.include benches/pins_idle.spice

* one input a frame, changed just after each sample is held
vlevel level 0 pwl(
+ 0 0.000485354 {(110.5+16*0)*tclk} 0.000485354
+ {(110.5+16*0)*tclk+1u} -0.000691261 {(110.5+16*1)*tclk} -0.000691261
+ {(110.5+16*1)*tclk+1u} 0.00557421 {(110.5+16*2)*tclk} 0.00557421
+ {(110.5+16*2)*tclk+1u} -0.00607427 {(110.5+16*3)*tclk} -0.00607427
+ {(110.5+16*3)*tclk+1u} 0.010869 {(110.5+16*4)*tclk} 0.010869
+ {(110.5+16*4)*tclk+1u} -0.0125162 {(110.5+16*5)*tclk} -0.0125162
+ {(110.5+16*5)*tclk+1u} 0.0332247 {(110.5+16*6)*tclk} 0.0332247
+ {(110.5+16*6)*tclk+1u} -0.0183993 {(110.5+16*7)*tclk} -0.0183993
+ {(110.5+16*7)*tclk+1u} 0.0392254 {(110.5+16*8)*tclk} 0.0392254
+ {(110.5+16*8)*tclk+1u} -0.0688761 {(110.5+16*9)*tclk} -0.0688761
+ {(110.5+16*9)*tclk+1u} 0.117117 {(110.5+16*10)*tclk} 0.117117
+ {(110.5+16*10)*tclk+1u} -0.103939 {(110.5+16*11)*tclk} -0.103939
+ {(110.5+16*11)*tclk+1u} 0.269607 {(110.5+16*12)*tclk} 0.269607
+ {(110.5+16*12)*tclk+1u} -0.253605 {(110.5+16*13)*tclk} -0.253605
+ {(110.5+16*13)*tclk+1u} 0.396681 {(110.5+16*14)*tclk} 0.396681
+ {(110.5+16*14)*tclk+1u} -0.370325)
bsig vin_s 0 v=v(agnd)+v(level)

.control
set num_threads=1
save xdut.xsample.series_off vin_s agnd code7 code6 code5 code4 code3 code2 code1 code0 valid ready vdd#branch
tran 20n 2.81m 0 1u
meas tran idd avg vdd#branch from=0.85m to=2.8m
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
set wr_singlescale
set wr_vecnames
wrdata coder.dat v(xdut.xsample.series_off) v(vin_s) v(agnd) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(ready)
.endc
.end
