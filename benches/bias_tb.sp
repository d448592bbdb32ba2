dromu bias: start-up after a 20 us supply ramp, and the trim reference loop
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.spice
.include ../spice/comparator.spice
.temp 25
.param vdd=1.8 vref=0.6
.option num_threads=1

* SUPPLIES AND REFERENCE
* Every supply ramps from 0 in 20 us, and vref with it. The comparator and the ground buffer's
* diode have their own sources, so that their currents can be read.
vddbias vddbias 0 pwl(0 0 20u {vdd})
vddcomp vddcomp 0 pwl(0 0 20u {vdd})
vddbuf vddbuf 0 pwl(0 0 20u {vdd})
vddunit vddunit 0 pwl(0 0 20u {vdd})
vrefsrc vrefsrc 0 pwl(0 0 20u {vref} 150u {vref} 150.001u {vref+0.01})
rref vrefsrc vref 100

* BIAS AND ITS LOADS
* xunit copies one trim unit of the comparator, so its current is the trim unit current.
xbias vref ntail itrim iamp vddbias 0 bias
xbufdiode iamp iamp vddbuf vddbuf sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit vddunit itrim 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
vagnd agnd 0 pwl(0 0 20u {vdd/2})
ragnd agnd inn 1k
rin agnd inp 1k
carray inp 0 8p
xdut inp inn 0 out decided vddcomp 0 0 0 0 0 0 0 0 0 ntail itrim vddcomp 0 comparator
cout out 0 5f
cdecided decided 0 5f

.control
set num_threads=1
let settle_us = -999
let settle_tail_us = -999
let settle_trim_us = -999
let settle_iamp_us = -999
let itail_ua = -999
let itrim_unit_na = -999
let iamp_ua = -999
let loop_offset_uv = -999
let trim_step_ratio = -999
let loop_overshoot_pct = -999
let loop_settle_ns = -999

tran 20n 200u

* START-UP
* Each current counts as settled after the last time it lies outside 1% of its value at 149 us.
let itail = -i(vddcomp)
let iunit = -i(vddunit)
let ibuf = -i(vddbuf)
meas tran tailend find itail at=149u
meas tran unitend find iunit at=149u
meas tran bufend find ibuf at=149u
meas tran vxend find v(xbias.vx) at=149u
meas tran vrefend find v(vref) at=149u
let early = time lt 150u
let outside = abs(itail - tailend) gt 0.01*tailend
let settle_tail_us = vecmax(time*outside*early)*1e6
let outside = abs(iunit - unitend) gt 0.01*unitend
let settle_trim_us = vecmax(time*outside*early)*1e6
let outside = abs(ibuf - bufend) gt 0.01*bufend
let settle_iamp_us = vecmax(time*outside*early)*1e6
let settle_us = settle_tail_us
if settle_trim_us > settle_us
  let settle_us = settle_trim_us
end
if settle_iamp_us > settle_us
  let settle_us = settle_iamp_us
end
let itail_ua = tailend*1e6
let itrim_unit_na = unitend*1e9
let iamp_ua = bufend*1e6
let loop_offset_uv = (vxend - vrefend)*1e6

* TRIM REFERENCE LOOP
* A 10 mV step on vref must move the unit current by 1/60, and vx must follow without ringing.
meas tran unitstep find iunit at=199u
meas tran vxstep find v(xbias.vx) at=199u
meas tran vxpeak max v(xbias.vx) from=150u to=199u
meas tran vxsettle when v(xbias.vx)=vxend+0.0099 rise=1 from=150u
let trim_step_ratio = (unitstep - unitend)/unitend/(0.01/0.6)
let loop_overshoot_pct = (vxpeak - vxstep)/(vxstep - vxend)*100
let loop_settle_ns = (vxsettle - 150u)*1e9

print settle_us settle_tail_us settle_trim_us settle_iamp_us
print itail_ua itrim_unit_na iamp_ua loop_offset_uv trim_step_ratio loop_overshoot_pct loop_settle_ns
.endc
.end
