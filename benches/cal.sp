dromu cal: start-up calibration, then a sign-toggle search on code7
.include spice/dromu.spice
.include benches/harness.spice
.include benches/pins_idle.spice

* -0.75 to +0.75 mV in 0.1 mV steps, one a frame, changed just after each sample
vlevel level 0 pwl(
+ 0 -0.00075 {(110.5+16*0)*tclk} -0.00075
+ {(110.5+16*0)*tclk+1u} -0.00065 {(110.5+16*1)*tclk} -0.00065
+ {(110.5+16*1)*tclk+1u} -0.00055 {(110.5+16*2)*tclk} -0.00055
+ {(110.5+16*2)*tclk+1u} -0.00045 {(110.5+16*3)*tclk} -0.00045
+ {(110.5+16*3)*tclk+1u} -0.00035 {(110.5+16*4)*tclk} -0.00035
+ {(110.5+16*4)*tclk+1u} -0.00025 {(110.5+16*5)*tclk} -0.00025
+ {(110.5+16*5)*tclk+1u} -0.00015 {(110.5+16*6)*tclk} -0.00015
+ {(110.5+16*6)*tclk+1u} -5e-05 {(110.5+16*7)*tclk} -5e-05
+ {(110.5+16*7)*tclk+1u} 5e-05 {(110.5+16*8)*tclk} 5e-05
+ {(110.5+16*8)*tclk+1u} 0.00015 {(110.5+16*9)*tclk} 0.00015
+ {(110.5+16*9)*tclk+1u} 0.00025 {(110.5+16*10)*tclk} 0.00025
+ {(110.5+16*10)*tclk+1u} 0.00035 {(110.5+16*11)*tclk} 0.00035
+ {(110.5+16*11)*tclk+1u} 0.00045 {(110.5+16*12)*tclk} 0.00045
+ {(110.5+16*12)*tclk+1u} 0.00055 {(110.5+16*13)*tclk} 0.00055
+ {(110.5+16*13)*tclk+1u} 0.00065 {(110.5+16*14)*tclk} 0.00065
+ {(110.5+16*14)*tclk+1u} 0.00075)
bsig vin_s 0 v=v(agnd)+v(level)

.control
set num_threads=1
save vin agnd code7 code6 code5 code4 code3 code2 code1 code0 valid ready t5 t4 t3 t2 t1 t0
tran 20n 2.81m 0 200n
set wr_singlescale
set wr_vecnames
wrdata cal.dat v(vin) v(agnd) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(ready) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
.endc
.end
