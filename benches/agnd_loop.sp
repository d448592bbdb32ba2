agnd buffer loop gain at its worst load
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.spice
.include ../spice/agnd_buffer.spice
.param vdd=1.8 vref=0.6
.option num_threads=1

* BUFFER AS BUILT
* The bias block has a supply of its own, so that idd_ua is the buffer's alone.
vsupply vdd 0 {vdd}
vsupplybias vddbias 0 {vdd}
vrefsrc vref_s 0 {vref}
rref vref_s vref 100
xbias vref ntail itrim iamp vddbias 0 bias
xbuffer agnd iamp vdd 0 agnd_buffer
cload agnd 0 50p
rload agnd 0 100k

* calibration kick, 1 pF moved by 0.3 V through the switch
vkick kick 0 pulse(0 0.3 2u 5n 5n 5u 20u)
rkick kick kickr 2k
ckick kickr agnd 1p

* BROKEN LOOPS
* Each load case has a bias block of its own. The inductor closes the loop at DC, so the
* operating point is that of the buffer, and opens it at AC, where vtest drives the inverting
* input through the capacitor. That input is a gate, so the output sees no extra load.
* Each copy repeats the wiring of agnd_buffer from its two halves, and must follow any change
* there.
vsupplyopen vddopen 0 {vdd}

* 50 pF and 100 kOhm
xbias_rc vref ntail_rc itrim_rc iamp_rc vddopen 0 bias
xdivider_rc mid_rc vddopen 0 agnd_divider
xamp_rc mid_rc fb_rc out_rc iamp_rc vddopen 0 agnd_amp
lbreak_rc out_rc fb_rc 1g
cbreak_rc fb_rc test_rc 1
vtest_rc test_rc 0 dc 0 ac 1
cload_rc out_rc 0 50p
rload_rc out_rc 0 100k

* 50 pF alone
xbias_c50 vref ntail_c50 itrim_c50 iamp_c50 vddopen 0 bias
xdivider_c50 mid_c50 vddopen 0 agnd_divider
xamp_c50 mid_c50 fb_c50 out_c50 iamp_c50 vddopen 0 agnd_amp
lbreak_c50 out_c50 fb_c50 1g
cbreak_c50 fb_c50 test_c50 1
vtest_c50 test_c50 0 dc 0 ac 1
cload_c50 out_c50 0 50p

* 5 pF alone
xbias_c5 vref ntail_c5 itrim_c5 iamp_c5 vddopen 0 bias
xdivider_c5 mid_c5 vddopen 0 agnd_divider
xamp_c5 mid_c5 fb_c5 out_c5 iamp_c5 vddopen 0 agnd_amp
lbreak_c5 out_c5 fb_c5 1g
cbreak_c5 fb_c5 test_c5 1
vtest_c5 test_c5 0 dc 0 ac 1
cload_c5 out_c5 0 5p

.control
set num_threads=1
save agnd vdd iamp vsupply#branch out_rc fb_rc out_c50 fb_c50 out_c5 fb_c5

* DC
op
let agnd_error_mv = 1000 * (v(agnd) - v(vdd) / 2)
let idd_ua = -1e6 * i(vsupply)
let iamp_v = v(iamp)
print agnd_error_mv idd_ua iamp_v

* LOOP GAIN
* The gain margin of a case is read where its phase first falls through -180 deg, or at a
* later point past -180 deg with more gain. A case whose phase stays above -180 deg up to
* 1 GHz is given its loss at 1 GHz, which is a lower bound while the gain keeps falling.
ac dec 100 1 1g
let phase_margin_deg = 1000
let gain_margin_db = 1000
let ugf_khz = 0
let dc_gain_db = 1000
foreach case rc c50 c5
  let loop = -v(out_$case) / v(fb_$case)
  let gain = db(loop)
  let phase = 180 / pi * cph(loop)
  meas ac unity_$case when gain=0
  meas ac phase_unity_$case find phase at=unity_$case
  let margin_$case = 180 + phase_unity_$case
  let past = phase le -180
  let gain_past = vecmax(gain * past - 1000 * (1 - past))
  let gain_turn_$case = gain[length(gain) - 1]
  if gain_past > -1000
    meas ac turn_$case when phase=-180
    meas ac gain_at_turn_$case find gain at=turn_$case
    let gain_turn_$case = max(gain_at_turn_$case, gain_past)
  end
  if margin_$case < phase_margin_deg
    let phase_margin_deg = margin_$case
    let ugf_khz = unity_$case / 1000
  end
  if -gain_turn_$case < gain_margin_db
    let gain_margin_db = -gain_turn_$case
  end
  if gain[0] < dc_gain_db
    let dc_gain_db = gain[0]
  end
  print margin_$case gain_turn_$case
end
print phase_margin_deg gain_margin_db ugf_khz dc_gain_db

* KICK RECOVERY
* The broken copies are closed again first, because open loops wander in a
* transient and slow it down.
alter lbreak_rc = 1n
alter lbreak_c50 = 1n
alter lbreak_c5 = 1n
alter cbreak_rc = 1f
alter cbreak_c50 = 1f
alter cbreak_c5 = 1f
tran 2n 12u
rusage all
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
