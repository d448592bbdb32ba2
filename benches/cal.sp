dromu cal: start-up calibration, then a search for the input where code7 toggles
.include spice/dromu.spice
.include benches/cal_core.spice
.include benches/harness.spice
.include benches/power_on.spice
.include benches/pins_idle.spice
xdut vin vref agnd clk rst_n ovr_en oc7 oc6 oc5 oc4 oc3 oc2 oc1 oc0 trim_ld ti5 ti4 ti3 ti2
+ ti1 ti0 code7 code6 code5 code4 code3 code2 code1 code0 valid ready t5 t4 t3 t2 t1 t0
+ vdd 0 dromu_cal

vlevel level 0 dc 0
bsig vin_s 0 v=v(agnd)+v(level)

.control
set num_threads=1
save xdut.xsample.series_off xdut.top vin_s agnd code7 code6 code5 code4 code3 code2 code1 code0 valid ready t5 t4 t3 t2 t1 t0

* SEARCH: after each frame's code the input moves half as far as before, toward the
* sign boundary, from 0.256 mV, so it spans +-0.5 mV in 6 frames; frames start at
* the 102nd falling edge
let tclk = 7.8125e-6
let frame = 0
while frame < 5
  let when = (102 + 16 * (frame + 1) + 0.5) * tclk
  stop when time = $&when
  let frame = frame + 1
end
tran 20n 1.56m 0 1u
let level = 0
let move = 0.256e-3
let frame = 0
while frame < 5
  let sign = v(code7)[length(v(code7)) - 1]
  if sign > 0.9
    let level = level - move
  else
    let level = level + move
  end
  alter vlevel dc = $&level
  let move = move / 2
  let frame = frame + 1
  resume
end

set wr_singlescale
set wr_vecnames
wrdata cal.dat v(xdut.xsample.series_off) v(xdut.top) v(vin_s) v(agnd) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(ready) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
.endc
.end
