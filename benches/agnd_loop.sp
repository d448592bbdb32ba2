agnd buffer loop gain at its worst load
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/agnd_buffer.spice
.param vdd=1.8
.option num_threads=1

* BUFFER AS BUILT
* The bias block is stood in for by 2 uA with 10 MOhm across it.
vsupply vdd 0 {vdd}
ibias ibias 0 2u
rbias ibias 0 10meg
xbuffer agnd ibias vdd 0 agnd_buffer
cload agnd 0 50p
rload agnd 0 100k

* calibration kick, 1 pF moved by 0.3 V through the switch
vkick kick 0 pulse(0 0.3 2u 5n 5n 5u 20u)
rkick kick kickr 2k
ckick kickr agnd 1p

* BROKEN LOOP, 50 PF AND 100 KOHM
* The inductor closes the loop at DC, so the operating point is that of the
* buffer, and opens it at AC, where vtest drives the inverting input through
* the capacitor. That input is a gate, so the output sees no extra load.
* Each copy repeats the wiring of agnd_buffer from its two halves, and must
* follow any change there.
vsupply50 vdd50 0 {vdd}
ibias50 ibias50 0 2u
rbias50 ibias50 0 10meg
xdivider50 mid50 vdd50 0 agnd_divider
xamp50 mid50 fb50 out50 ibias50 vdd50 0 agnd_amp
lbreak50 out50 fb50 1g
cbreak50 fb50 test50 1
vtest50 test50 0 dc 0 ac 1
cload50 out50 0 50p
rload50 out50 0 100k

* BROKEN LOOP, 5 PF ALONE
vsupply5 vdd5 0 {vdd}
ibias5 ibias5 0 2u
rbias5 ibias5 0 10meg
xdivider5 mid5 vdd5 0 agnd_divider
xamp5 mid5 fb5 out5 ibias5 vdd5 0 agnd_amp
lbreak5 out5 fb5 1g
cbreak5 fb5 test5 1
vtest5 test5 0 dc 0 ac 1
cload5 out5 0 5p

.control
set num_threads=1
save agnd vdd out50 fb50 out5 fb5 vsupply#branch

* DC
op
let agnd_error_mv = 1000 * (v(agnd) - v(vdd) / 2)
let idd_ua = -1e6 * i(vsupply)
print agnd_error_mv idd_ua

* LOOP GAIN
ac dec 50 1 1g
let loop50 = -v(out50) / v(fb50)
let gain50 = db(loop50)
let phase50 = 180 / pi * cph(loop50)
let loop5 = -v(out5) / v(fb5)
let gain5 = db(loop5)
let phase5 = 180 / pi * cph(loop5)
meas ac unity50 when gain50=0
meas ac phase_unity50 find phase50 at=unity50
meas ac turn50 when phase50=-180
meas ac gain_turn50 find gain50 at=turn50
meas ac unity5 when gain5=0
meas ac phase_unity5 find phase5 at=unity5
meas ac turn5 when phase5=-180
meas ac gain_turn5 find gain5 at=turn5
let margin50 = 180 + phase_unity50
let margin5 = 180 + phase_unity5
let phase_margin_deg = margin50
let ugf_khz = unity50 / 1000
if margin5 < margin50
  let phase_margin_deg = margin5
  let ugf_khz = unity5 / 1000
end
let gain_margin_db = -gain_turn50
if gain_turn5 > gain_turn50
  let gain_margin_db = -gain_turn5
end
let dc_gain_db = gain50[0]
print phase_margin_deg gain_margin_db ugf_khz dc_gain_db

* KICK RECOVERY
* The broken copies are closed again first, because open loops wander in a
* transient and slow it down.
alter lbreak50 = 1n
alter lbreak5 = 1n
alter cbreak50 = 1f
alter cbreak5 = 1f
tran 2n 12u
meas tran agnd_rest avg v(agnd) from=1u to=2u
let deviation = abs(v(agnd) - agnd_rest)
meas tran kick_up max deviation from=2u to=7u
meas tran kick_down max deviation from=7u to=12u
meas tran settled_up when deviation=20e-6 cross=last from=2u to=7u
meas tran settled_down when deviation=20e-6 cross=last from=7u to=12u
let kick_mv = 1000 * max(kick_up, kick_down)
let kick_settle_us = 1e6 * max(settled_up - 2u, settled_down - 7u)
print kick_mv kick_settle_us
.endc
.end
