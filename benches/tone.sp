dromu tone: 810 Hz at -10 dBm0 through the whole coder
.include spice/dromu.spice
.include benches/harness.spice
.include benches/power_on.spice
xdut vin vref agnd clk rst_n ovr_en oc7 oc6 oc5 oc4 oc3 oc2 oc1 oc0 trim_ld ti8 ti7 ti6 ti5
+ ti4 ti3 ti2 ti1 ti0 code7 code6 code5 code4 code3 code2 code1 code0 valid ready t8 t7 t6 t5 t4 t3 t2 t1 t0
+ vdd 0 dromu
.include benches/pins_idle.spice
.param amp={0.6*10**(-3.17/20)*10**(-10/20)}
.param fsig=810
* rising zero crossing 20 ns after the last tracking strobe of the fifth frame,
* where the sign is taken just before the crossing and the sample after it
.param tcross={(109.5+16*4)*tclk+20n}
bsig vin_s 0 v=v(agnd)+{amp}*sin(2*pi*{fsig}*(time-{tcross}))

* No device bypass: in the coder bench at tt it coded a +75.8 unit input as
* -8159 units, from a sign decision that moved the rest after the opening
* (doc/simulation.rst, "Device bypass in the coder bench").

.control
set num_threads=1
save xdut.xsample.series_off xdut.top vin_s agnd code7 code6 code5 code4 code3 code2 code1 code0 valid ready
tran 20n 1.81m 0 1u
rusage all
set wr_singlescale
set wr_vecnames
wrdata tone.dat v(xdut.xsample.series_off) v(xdut.top) v(vin_s) v(agnd) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(ready)
.endc
.end
