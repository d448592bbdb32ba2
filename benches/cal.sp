dromu cal: offset at the reset trim code, then start-up calibration and a search for the input where the sign decision toggles
.include spice/dromu.spice
.include benches/cal_core.spice
.include benches/harness.spice
.include benches/pins_idle.spice
xdut vin vref agnd clk rst_n ovr_en oc7 oc6 oc5 oc4 oc3 oc2 oc1 oc0 trim_ld ti8 ti7 ti6 ti5
+ ti4 ti3 ti2 ti1 ti0 code7 code6 code5 code4 code3 code2 code1 code0 valid ready t8 t7 t6 t5 t4 t3 t2 t1 t0
+ vdd 0 dromu_cal

* SUPPLY AND RESETS
* The first reset loads trim code 256 for the search at the reset code (trim_ld
* also switches the half-LSB cell in), the second one, after that search, starts
* the calibration.
.param second_reset={32.25*tclk}
vdd vdd 0 {vdd}
vrst rst_s 0 pwl(0 {vdd} 0.1u {vdd} 0.105u 0 1u 0 1.005u {vdd} {second_reset} {vdd}
+ {second_reset+5n} 0 {second_reset+1u} 0 {second_reset+1.005u} {vdd})
rrst rst_s rst_n 1k
vtld trim_ld 0 pwl(0 {vdd} {second_reset} {vdd} {second_reset+5n} 0)
vti8 ti8 0 {vdd}

vlevel level 0 dc 0
bsig vin_s 0 v=v(agnd)+v(level)

* Device bypass keeps the trim codes and the calibrated offset (within 0.012 mV)
* in three quarters of the time; signoff/dromu.toml has the study.
.options bypass=1

.control
set num_threads=1
save xdut.xsample.series_off xdut.top xdut.cmp vin_s agnd code7 code6 code5 code4 code3 code2 code1 code0 valid ready t8 t7 t6 t5 t4 t3 t2 t1 t0
let tclk = 7.8125e-6

* STOPS
* At the reset code the input moves after each tracking strobe of the frame from
* the 24th falling edge. After calibration, in the two frames from the 134th, it
* moves after R1, R3, R5 and R7 of each, so that every deciding strobe follows
* one at the same input, as R7 follows R6 when the input is steady; the second
* frame's code ends the run.
let step = 1
while step < 9
  let when = (24 + step + 0.1) * tclk
  stop when time = $&when
  let step = step + 1
end
foreach strobe 1 3 5 7 17 19 21
  let when = (134 + $strobe + 1.1) * tclk
  stop when time = $&when
end
tran 20n 1.305m 0 1u

* SEARCH AT THE RESET CODE
* half as far as before each time, from 4.096 mV, so it spans +-8.1 mV in 8 strobes;
* each strobe decides at a new input, which is close enough for a printed figure
let level = 0
let move = 4.096e-3
let step = 1
while step < 9
  let decision = v(xdut.cmp)[length(v(xdut.cmp)) - 1]
  if step < 8
    if decision > 0.8
      let level = level - move
    else
      let level = level + move
    end
    let move = move / 2
  else
    let level = 0
  end
  alter vlevel dc = $&level
  let step = step + 1
  resume
end

* SEARCH AFTER CALIBRATION
* from 0.256 mV, so it spans +-0.5 mV in eight decisions; R7 of each frame is its
* sign bit
let move = 0.256e-3
let step = 1
while step < 8
  let decision = v(xdut.cmp)[length(v(xdut.cmp)) - 1]
  if decision > 0.8
    let level = level - move
  else
    let level = level + move
  end
  alter vlevel dc = $&level
  let move = move / 2
  let step = step + 1
  resume
end

* ngspice's counters run on through every resume, so one report after the
* last covers the whole run.
rusage all

set wr_singlescale
set wr_vecnames
wrdata cal.dat v(xdut.xsample.series_off) v(xdut.top) v(xdut.cmp) v(vin_s) v(agnd) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(ready) v(t8) v(t7) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
.endc
.end
