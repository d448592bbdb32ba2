sample switch on its real loads, from power-up
.param vdd=1.8
.param agnd={vdd/2}
.param period=7.8125u
.param start={10*period}
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/sample_switch.spice

* Pedestal and droop are tens of uV on 1 V, below the default tolerances. The
* default gmin also puts 1 pA per volt across every junction, which would
* swamp the leakage balance on top.
.option num_threads=1 reltol=1e-5 vntol=1e-10 abstol=1e-15 trtol=1 gmin=1e-15
.csparam vdd={vdd}
.csparam period={period}
.csparam start={start}
.csparam stop={start+361u}

* SUPPLY AND SOURCES
vsupply vdd 0 pwl(0 0 20u {vdd})
vagnd agnd_source 0 pwl(0 0 20u {agnd})
ragnd agnd_source agnd 1k
cagnd agnd 0 50p

* The latch is tilted to power up set. Both legs are then off for three
* clocks, as after reset, and the AGND leg tracks for three clocks.
ctilt vdd xdut.opened 10f

* input: a ramp over the range for the on-resistance, then three samples
vinput vin_source 0 pwl(0 0 20u {agnd-0.63} {start+10u} {agnd-0.63} {start+40u} {agnd+0.63}
+ {start+41u} {agnd+0.6} {start+112u} {agnd+0.6} {start+113u} {agnd} {start+237u} {agnd}
+ {start+238u} {agnd-0.6})
rinput vin_source vin 1k

* test current drawn from top on the AGND leg, then during the ramp
itest top 0 pwl(0 0 {7.5*period} 0 {7.5*period+1u} 5u {8.5*period} 5u {8.5*period+1u} 0
+ {start+8.5u} 0 {start+9.5u} 5u {start+40.5u} 5u {start+41.5u} 0)

* clock, rising edges at (k + 1/2) periods once the supply is up
vclock ck_source 0 pulse(0 {vdd} {3.5*period-0.5n} 1n 1n {period/2-1n} {period})
rclock ck_source ck 50

* controls, 10 ns after the falling edges as from the controller's flops
vtrack_agnd trk_agnd_source 0 pwl(0 0 {6*period+10n} 0 {6*period+15n} {vdd}
+ {9*period+10n} {vdd} {9*period+15n} 0)
rtrack_agnd trk_agnd_source trk_agnd 1k
vtrack trk_source 0 pwl(0 0 {start+1*period+10n} 0 {start+1*period+15n} {vdd}
+ {start+7*period+10n} {vdd} {start+7*period+15n} 0 {start+15*period+10n} 0 {start+15*period+15n} {vdd}
+ {start+23*period+10n} {vdd} {start+23*period+15n} 0 {start+31*period+10n} 0 {start+31*period+15n} {vdd}
+ {start+39*period+10n} {vdd} {start+39*period+15n} 0)
rtrack trk_source trk_vin 1k
varm arm_source 0 pwl(0 0 {start+6*period+10n} 0 {start+6*period+15n} {vdd} {start+7*period+10n} {vdd} {start+7*period+15n} 0
+ {start+22*period+10n} 0 {start+22*period+15n} {vdd} {start+23*period+10n} {vdd} {start+23*period+15n} 0
+ {start+38*period+10n} 0 {start+38*period+15n} {vdd} {start+39*period+10n} {vdd} {start+39*period+15n} 0)
rarm arm_source arm 1k

* LOADS ON TOP
* Array bottom plates park at the string's mid tap (0.3 V) and rest on the
* side of the sign 20 ns after the last tracking strobe: up at AGND + 0.6 V and
* down at AGND - 0.6 V, which takes top about 0.07 V past a rail at slow_cold.
* At AGND they toggle across the whole 0.6 V, the slowest move to settle.
vbottom bottom_source 0 pwl(0 0.3 {start+6.5*period+20n} 0.3 {start+6.5*period+21n} 0.6
+ {start+15*period+10n} 0.6 {start+15*period+11n} 0.3 {start+16.5*period+20n} 0.3 {start+16.5*period+21n} 0.6
+ {start+22.5*period+20n} 0.6 {start+22.5*period+21n} 0 {start+31*period+10n} 0 {start+31*period+11n} 0.3
+ {start+38.5*period+20n} 0.3 {start+38.5*period+21n} 0)
rbottom bottom_source bottom 100
xarray top bottom sky130_fd_pr__cap_mim_m3_1 w=114.2 l=114.2  $ 26.1 pF, the array of 7 x 7 um units
ccomparator top 0 50f

xdut vin agnd top trk_vin trk_agnd arm ck vdd 0 sample_switch

.control
set num_threads=1
save all
tran 20n $&stop uic
rusage all
let half = vdd/2
let per = period

* POWER-UP
let cleared_at = 6*per
let error_at = 7*per + 10n
let agnd_from = 7.5*per + 1.5u
let agnd_to = 8.5*per
meas tran powerup_opened_peak max v(xdut.opened) from=0 to=$&cleared_at
meas tran powerup_opened find v(xdut.opened) at=$&cleared_at
meas tran powerup_top find v(top) at=$&error_at
meas tran powerup_agnd find v(agnd) at=$&error_at
let agnd_kohm = (v(agnd) - v(top)) / 5u / 1k
meas tran agnd_ron_kohm max agnd_kohm from=$&agnd_from to=$&agnd_to

* ON-RESISTANCE
* From the vin pin to top, with the current read on the input resistor. The
* current is zero outside the ramp, so the division is kept to the ramp.
let ramp_from = start + 10u
let ramp_to = start + 40u
let ramp = (time gt ramp_from) * (time lt ramp_to)
let pin_current = (v(vin_source) - v(vin)) / 1k + (1 - ramp)
let path_kohm = ramp * (v(vin) - v(top)) / pin_current / 1k
let ron_from = start + 10.5u
let ron_to = start + 39.5u
meas tran ron_kohm max path_kohm from=$&ron_from to=$&ron_to

* OPENING
* The switch counts as open when its gate is less than vdd/2 above top.
let gate_drive = v(xdut.xseries.gate) - v(top)
let edge1 = start + 6.5*per - 100n
let edge2 = start + 22.5*per - 100n
let edge3 = start + 38.5*per - 100n
meas tran ck1 when v(ck)=half rise=1 td=$&edge1
meas tran ck2 when v(ck)=half rise=1 td=$&edge2
meas tran ck3 when v(ck)=half rise=1 td=$&edge3
meas tran command1 when v(xdut.series_off)=half rise=1 td=$&ck1
meas tran command2 when v(xdut.series_off)=half rise=1 td=$&ck2
meas tran command3 when v(xdut.series_off)=half rise=1 td=$&ck3
meas tran open1 when gate_drive=half fall=1 td=$&ck1
meas tran open2 when gate_drive=half fall=1 td=$&ck2
meas tran open3 when gate_drive=half fall=1 td=$&ck3
let delays = vector(3)
let delays[0] = open1 - ck1
let delays[1] = open2 - ck2
let delays[2] = open3 - ck3

* PEDESTAL, SETTLING AND DROOP
* top just before the command, 1 us after opening, and over 58.6 us of hold
let before1 = command1 - 20n
let before2 = command2 - 20n
let before3 = command3 - 20n
let after1 = open1 + 1u
let after2 = open2 + 1u
let after3 = open3 + 1u
let hold1 = open1 + 0.5u
let hold2 = open2 + 0.5u
let hold3 = open3 + 0.5u
let end1 = hold1 + 58.6u
let end2 = hold2 + 58.6u
let end3 = hold3 + 58.6u
meas tran top_before1 find v(top) at=$&before1
meas tran top_before2 find v(top) at=$&before2
meas tran top_before3 find v(top) at=$&before3
meas tran source1 find v(vin_source) at=$&before1
meas tran source2 find v(vin_source) at=$&before2
meas tran source3 find v(vin_source) at=$&before3
meas tran top_after1 find v(top) at=$&after1
meas tran top_after2 find v(top) at=$&after2
meas tran top_after3 find v(top) at=$&after3
meas tran top_hold1 find v(top) at=$&hold1
meas tran top_hold2 find v(top) at=$&hold2
meas tran top_hold3 find v(top) at=$&hold3
meas tran top_end1 find v(top) at=$&end1
meas tran top_end2 find v(top) at=$&end2
meas tran top_end3 find v(top) at=$&end3
let pedestals = vector(3)
let pedestals[0] = top_after1 - top_before1
let pedestals[1] = top_after2 - top_before2
let pedestals[2] = top_after3 - top_before3
let droops = vector(3)
let droops[0] = top_end1 - top_hold1
let droops[1] = top_end2 - top_hold2
let droops[2] = top_end3 - top_hold3
let settles = vector(3)
let settles[0] = top_before1 - source1
let settles[1] = top_before2 - source2
let settles[2] = top_before3 - source3

* SUPPLY
let frame_start = start + 15*per
let frame_end = start + 31*per
meas tran idd avg i(vsupply) from=$&frame_start to=$&frame_end

* DEVICE VOLTAGES
* Every transistor of spice/sample_switch.spice as name, polarity (1 for an
* nfet), gate, drain, source and bulk. The list must follow the cell. A channel
* counts as off while its gate is not past either diffusion, and only then is
* gate to bulk held to the supply.
let ground = 0 * time
set devices = ( )
set devices = ( $devices xinput_vin.xn 1 trk_vin xdut.vin_off ground ground )
set devices = ( $devices xinput_vin.xp -1 trk_vin xdut.vin_off vdd vdd )
set devices = ( $devices xinput_agnd.xn 1 trk_agnd xdut.agnd_off ground ground )
set devices = ( $devices xinput_agnd.xp -1 trk_agnd xdut.agnd_off vdd vdd )
set devices = ( $devices xinput_arm.xn 1 arm xdut.arm_n ground ground )
set devices = ( $devices xinput_arm.xp -1 arm xdut.arm_n vdd vdd )
set devices = ( $devices xinput_ck.xn 1 ck xdut.ck_n ground ground )
set devices = ( $devices xinput_ck.xp -1 ck xdut.ck_n vdd vdd )
set devices = ( $devices xbuffer_vin.xn 1 xdut.vin_off xdut.vin_on ground ground )
set devices = ( $devices xbuffer_vin.xp -1 xdut.vin_off xdut.vin_on vdd vdd )
set devices = ( $devices xbuffer_agnd.xn 1 xdut.agnd_off xdut.agnd_on ground ground )
set devices = ( $devices xbuffer_agnd.xp -1 xdut.agnd_off xdut.agnd_on vdd vdd )
set devices = ( $devices xbuffer_arm.xn 1 xdut.arm_n xdut.armed ground ground )
set devices = ( $devices xbuffer_arm.xp -1 xdut.arm_n xdut.armed vdd vdd )
set devices = ( $devices xbuffer_ck.xn 1 xdut.ck_n xdut.ck_buffered ground ground )
set devices = ( $devices xbuffer_ck.xp -1 xdut.ck_n xdut.ck_buffered vdd vdd )
set devices = ( $devices xdelay_reset 1 xdut.ck_n xdut.ramp ground ground )
set devices = ( $devices xslow_n 1 xdut.ramp xdut.ramp_n ground ground )
set devices = ( $devices xslow_p -1 xdut.ramp xdut.ramp_n vdd vdd )
set devices = ( $devices xsharpen.xn 1 xdut.ramp_n xdut.ck_late ground ground )
set devices = ( $devices xsharpen.xp -1 xdut.ramp_n xdut.ck_late vdd vdd )
set devices = ( $devices xtracking.xn1 1 xdut.vin_off xdut.tracking xdut.xtracking.stack ground )
set devices = ( $devices xtracking.xn2 1 xdut.agnd_off xdut.xtracking.stack ground ground )
set devices = ( $devices xtracking.xfill -1 xdut.agnd_off xdut.xtracking.stack vdd vdd )
set devices = ( $devices xtracking.xp1 -1 xdut.vin_off xdut.tracking vdd vdd )
set devices = ( $devices xtracking.xp2 -1 xdut.agnd_off xdut.tracking vdd vdd )
set devices = ( $devices xhold.xn 1 xdut.tracking xdut.hold ground ground )
set devices = ( $devices xhold.xp -1 xdut.tracking xdut.hold vdd vdd )
set devices = ( $devices xwindow.xn1 1 xdut.ck_late xdut.window_n xdut.xwindow.stack ground )
set devices = ( $devices xwindow.xn2 1 xdut.ck_buffered xdut.xwindow.stack ground ground )
set devices = ( $devices xwindow.xfill -1 xdut.ck_buffered xdut.xwindow.stack vdd vdd )
set devices = ( $devices xwindow.xp1 -1 xdut.ck_late xdut.window_n vdd vdd )
set devices = ( $devices xwindow.xp2 -1 xdut.ck_buffered xdut.window_n vdd vdd )
set devices = ( $devices xwindow_drive.xn 1 xdut.window_n xdut.window ground ground )
set devices = ( $devices xwindow_drive.xp -1 xdut.window_n xdut.window vdd vdd )
set devices = ( $devices xset.xn1 1 xdut.armed xdut.set_n xdut.xset.stack ground )
set devices = ( $devices xset.xn2 1 xdut.window xdut.xset.stack ground ground )
set devices = ( $devices xset.xfill -1 xdut.window xdut.xset.stack vdd vdd )
set devices = ( $devices xset.xp1 -1 xdut.armed xdut.set_n vdd vdd )
set devices = ( $devices xset.xp2 -1 xdut.window xdut.set_n vdd vdd )
set devices = ( $devices xlatch.xn1 1 xdut.opened_n xdut.opened xdut.xlatch.stack ground )
set devices = ( $devices xlatch.xn2 1 xdut.set_n xdut.xlatch.stack ground ground )
set devices = ( $devices xlatch.xfill -1 xdut.set_n xdut.xlatch.stack vdd vdd )
set devices = ( $devices xlatch.xp1 -1 xdut.opened_n xdut.opened vdd vdd )
set devices = ( $devices xlatch.xp2 -1 xdut.set_n xdut.opened vdd vdd )
set devices = ( $devices xlatch_clear.xn1 1 xdut.opened xdut.opened_n xdut.xlatch_clear.stack ground )
set devices = ( $devices xlatch_clear.xn2 1 xdut.tracking xdut.xlatch_clear.stack ground ground )
set devices = ( $devices xlatch_clear.xfill -1 xdut.tracking xdut.xlatch_clear.stack vdd vdd )
set devices = ( $devices xlatch_clear.xp1 -1 xdut.opened xdut.opened_n vdd vdd )
set devices = ( $devices xlatch_clear.xp2 -1 xdut.tracking xdut.opened_n vdd vdd )
set devices = ( $devices xseries_on.xn1 1 xdut.opened xdut.series_on ground ground )
set devices = ( $devices xseries_on.xn2 1 xdut.hold xdut.series_on ground ground )
set devices = ( $devices xseries_on.xp1 -1 xdut.opened xdut.xseries_on.stack vdd vdd )
set devices = ( $devices xseries_on.xp2 -1 xdut.hold xdut.series_on xdut.xseries_on.stack vdd )
set devices = ( $devices xseries_on.xdrain 1 xdut.opened xdut.xseries_on.stack ground ground )
set devices = ( $devices xseries_off.xn 1 xdut.series_on xdut.series_off ground ground )
set devices = ( $devices xseries_off.xp -1 xdut.series_on xdut.series_off vdd vdd )
set devices = ( $devices xvin.xswitch 1 xdut.xvin.gate xdut.common vin ground )
set devices = ( $devices xvin.xfollow 1 xdut.xvin.gate xdut.xvin.bottom vin ground )
set devices = ( $devices xvin.xreset 1 xdut.xvin.recharge xdut.xvin.bottom ground ground )
set devices = ( $devices xvin.xrecharge_delay.xn 1 xdut.vin_on xdut.xvin.on_n ground ground )
set devices = ( $devices xvin.xrecharge_delay.xp -1 xdut.vin_on xdut.xvin.on_n vdd vdd )
set devices = ( $devices xvin.xrecharge_delay2.xn 1 xdut.xvin.on_n xdut.xvin.on_late ground ground )
set devices = ( $devices xvin.xrecharge_delay2.xp -1 xdut.xvin.on_n xdut.xvin.on_late vdd vdd )
set devices = ( $devices xvin.xrecharge_drive.xn 1 xdut.xvin.on_late xdut.xvin.recharge ground ground )
set devices = ( $devices xvin.xrecharge_drive.xp -1 xdut.xvin.on_late xdut.xvin.recharge vdd vdd )
set devices = ( $devices xvin.xcharge -1 xdut.xvin.gate vdd xdut.xvin.boost xdut.xvin.boost )
set devices = ( $devices xvin.xconnect -1 xdut.xvin.control xdut.xvin.gate xdut.xvin.boost xdut.xvin.boost )
set devices = ( $devices xvin.xrelease -1 xdut.xvin.gate xdut.xvin.control xdut.xvin.boost xdut.xvin.boost )
set devices = ( $devices xvin.xhold 1 xdut.xvin.gate xdut.xvin.control xdut.xvin.bottom ground )
set devices = ( $devices xvin.xkick 1 xdut.vin_on xdut.xvin.control xdut.xvin.bottom ground )
set devices = ( $devices xvin.xpull_drive.xn1 1 xdut.vin_on xdut.xvin.pull xdut.xvin.xpull_drive.stack ground )
set devices = ( $devices xvin.xpull_drive.xn2 1 xdut.xvin.on_late xdut.xvin.xpull_drive.stack ground ground )
set devices = ( $devices xvin.xpull_drive.xfill -1 xdut.xvin.on_late xdut.xvin.xpull_drive.stack vdd vdd )
set devices = ( $devices xvin.xpull_drive.xp1 -1 xdut.vin_on xdut.xvin.pull vdd vdd )
set devices = ( $devices xvin.xpull_drive.xp2 -1 xdut.xvin.on_late xdut.xvin.pull vdd vdd )
set devices = ( $devices xvin.xguard 1 vdd xdut.xvin.gate xdut.xvin.guard ground )
set devices = ( $devices xvin.xpull 1 xdut.xvin.pull xdut.xvin.guard ground ground )
set devices = ( $devices xvin.xkeep -1 xdut.xvin.pull xdut.xvin.guard vdd vdd )
set devices = ( $devices xagnd.xswitch 1 xdut.xagnd.gate xdut.common agnd ground )
set devices = ( $devices xagnd.xfollow 1 xdut.xagnd.gate xdut.xagnd.bottom agnd ground )
set devices = ( $devices xagnd.xreset 1 xdut.xagnd.recharge xdut.xagnd.bottom ground ground )
set devices = ( $devices xagnd.xrecharge_delay.xn 1 xdut.agnd_on xdut.xagnd.on_n ground ground )
set devices = ( $devices xagnd.xrecharge_delay.xp -1 xdut.agnd_on xdut.xagnd.on_n vdd vdd )
set devices = ( $devices xagnd.xrecharge_delay2.xn 1 xdut.xagnd.on_n xdut.xagnd.on_late ground ground )
set devices = ( $devices xagnd.xrecharge_delay2.xp -1 xdut.xagnd.on_n xdut.xagnd.on_late vdd vdd )
set devices = ( $devices xagnd.xrecharge_drive.xn 1 xdut.xagnd.on_late xdut.xagnd.recharge ground ground )
set devices = ( $devices xagnd.xrecharge_drive.xp -1 xdut.xagnd.on_late xdut.xagnd.recharge vdd vdd )
set devices = ( $devices xagnd.xcharge -1 xdut.xagnd.gate vdd xdut.xagnd.boost xdut.xagnd.boost )
set devices = ( $devices xagnd.xconnect -1 xdut.xagnd.control xdut.xagnd.gate xdut.xagnd.boost xdut.xagnd.boost )
set devices = ( $devices xagnd.xrelease -1 xdut.xagnd.gate xdut.xagnd.control xdut.xagnd.boost xdut.xagnd.boost )
set devices = ( $devices xagnd.xhold 1 xdut.xagnd.gate xdut.xagnd.control xdut.xagnd.bottom ground )
set devices = ( $devices xagnd.xkick 1 xdut.agnd_on xdut.xagnd.control xdut.xagnd.bottom ground )
set devices = ( $devices xagnd.xpull_drive.xn1 1 xdut.agnd_on xdut.xagnd.pull xdut.xagnd.xpull_drive.stack ground )
set devices = ( $devices xagnd.xpull_drive.xn2 1 xdut.xagnd.on_late xdut.xagnd.xpull_drive.stack ground ground )
set devices = ( $devices xagnd.xpull_drive.xfill -1 xdut.xagnd.on_late xdut.xagnd.xpull_drive.stack vdd vdd )
set devices = ( $devices xagnd.xpull_drive.xp1 -1 xdut.agnd_on xdut.xagnd.pull vdd vdd )
set devices = ( $devices xagnd.xpull_drive.xp2 -1 xdut.xagnd.on_late xdut.xagnd.pull vdd vdd )
set devices = ( $devices xagnd.xguard 1 vdd xdut.xagnd.gate xdut.xagnd.guard ground )
set devices = ( $devices xagnd.xpull 1 xdut.xagnd.pull xdut.xagnd.guard ground ground )
set devices = ( $devices xagnd.xkeep -1 xdut.xagnd.pull xdut.xagnd.guard vdd vdd )
set devices = ( $devices xseries.xswitch 1 xdut.xseries.gate top xdut.common ground )
set devices = ( $devices xseries.xfollow 1 xdut.xseries.gate xdut.xseries.bottom xdut.common ground )
set devices = ( $devices xseries.xreset 1 xdut.xseries.recharge xdut.xseries.bottom ground ground )
set devices = ( $devices xseries.xrecharge_delay.xn 1 xdut.series_on xdut.xseries.on_n ground ground )
set devices = ( $devices xseries.xrecharge_delay.xp -1 xdut.series_on xdut.xseries.on_n vdd vdd )
set devices = ( $devices xseries.xrecharge_delay2.xn 1 xdut.xseries.on_n xdut.xseries.on_late ground ground )
set devices = ( $devices xseries.xrecharge_delay2.xp -1 xdut.xseries.on_n xdut.xseries.on_late vdd vdd )
set devices = ( $devices xseries.xrecharge_drive.xn 1 xdut.xseries.on_late xdut.xseries.recharge ground ground )
set devices = ( $devices xseries.xrecharge_drive.xp -1 xdut.xseries.on_late xdut.xseries.recharge vdd vdd )
set devices = ( $devices xseries.xcharge -1 xdut.xseries.gate vdd xdut.xseries.boost xdut.xseries.boost )
set devices = ( $devices xseries.xconnect -1 xdut.xseries.control xdut.xseries.gate xdut.xseries.boost xdut.xseries.boost )
set devices = ( $devices xseries.xrelease -1 xdut.xseries.gate xdut.xseries.control xdut.xseries.boost xdut.xseries.boost )
set devices = ( $devices xseries.xhold 1 xdut.xseries.gate xdut.xseries.control xdut.xseries.bottom ground )
set devices = ( $devices xseries.xkick 1 xdut.series_on xdut.xseries.control xdut.xseries.bottom ground )
set devices = ( $devices xseries.xpull_drive.xn1 1 xdut.series_on xdut.xseries.pull xdut.xseries.xpull_drive.stack ground )
set devices = ( $devices xseries.xpull_drive.xn2 1 xdut.xseries.on_late xdut.xseries.xpull_drive.stack ground ground )
set devices = ( $devices xseries.xpull_drive.xfill -1 xdut.xseries.on_late xdut.xseries.xpull_drive.stack vdd vdd )
set devices = ( $devices xseries.xpull_drive.xp1 -1 xdut.series_on xdut.xseries.pull vdd vdd )
set devices = ( $devices xseries.xpull_drive.xp2 -1 xdut.xseries.on_late xdut.xseries.pull vdd vdd )
set devices = ( $devices xseries.xguard 1 vdd xdut.xseries.gate xdut.xseries.guard ground )
set devices = ( $devices xseries.xpull 1 xdut.xseries.pull xdut.xseries.guard ground ground )
set devices = ( $devices xseries.xkeep -1 xdut.xseries.pull xdut.xseries.guard vdd vdd )
set devices = ( $devices xshunt 1 xdut.hold xdut.common agnd ground )
set devices = ( $devices xcompensate_delay.xn 1 xdut.series_off xdut.compensate_n ground ground )
set devices = ( $devices xcompensate_delay.xp -1 xdut.series_off xdut.compensate_n vdd vdd )
set devices = ( $devices xcompensate_drive.xn 1 xdut.compensate_n xdut.compensate ground ground )
set devices = ( $devices xcompensate_drive.xp -1 xdut.compensate_n xdut.compensate vdd vdd )
set devices = ( $devices xcompensate 1 top xdut.compensate xdut.compensate ground )
set devices = ( $devices xdummy 1 xdut.compensate top top ground )
set devices = ( $devices xbalance -1 vdd top top vdd )
let terminal_v = 0
let gate_bulk_off_v = 0
let count = $#devices / 6
let k = 0
while k < count
  let first = 6*k + 1
  let second = first + 1
  let third = first + 2
  let fourth = first + 3
  let fifth = first + 4
  let sixth = first + 5
  set device = $devices[$&first]
  let polarity = $devices[$&second]
  set gate_net = $devices[$&third]
  set drain_net = $devices[$&fourth]
  set source_net = $devices[$&fifth]
  set bulk_net = $devices[$&sixth]
  let gate_level = v($gate_net)
  let drain_level = v($drain_net)
  let source_level = v($source_net)
  let bulk_level = v($bulk_net)
  let gs = vecmax(abs(gate_level - source_level))
  let gd = vecmax(abs(gate_level - drain_level))
  let ds = vecmax(abs(drain_level - source_level))
  if gs > terminal_v
    let terminal_v = gs
    set terminal_at = "$device gate-source"
  end
  if gd > terminal_v
    let terminal_v = gd
    set terminal_at = "$device gate-drain"
  end
  if ds > terminal_v
    let terminal_v = ds
    set terminal_at = "$device drain-source"
  end
  let lower = (drain_level + source_level - abs(drain_level - source_level)) / 2
  let upper = (drain_level + source_level + abs(drain_level - source_level)) / 2
  let nearer = (polarity gt 0) * lower + (polarity lt 0) * upper
  let off = (polarity * (gate_level - nearer)) le 0
  let gb = vecmax(off * abs(gate_level - bulk_level))
  if gb > gate_bulk_off_v
    let gate_bulk_off_v = gb
    set gate_bulk_at = "$device"
  end
  let k = k + 1
end

* RESULTS
let pedestal_mv = vecmax(abs(pedestals)) * 1e3
let droop_mv = vecmax(abs(droops)) * 1e3
let open_delay_us = vecmax(delays) * 1e6
let settle_uv = vecmax(abs(settles)) * 1e6
let supply_ua = -idd * 1e6
let powerup_agnd_error_mv = abs(powerup_top - powerup_agnd) * 1e3
let pedestal_each_uv = pedestals * 1e6
let droop_each_uv = droops * 1e6
let settle_each_uv = settles * 1e6
let delay_each_us = delays * 1e6
echo "pedestals in uV at agnd+0.6 then agnd then agnd-0.6 are $&pedestal_each_uv"
echo "droops in uV at agnd+0.6 then agnd then agnd-0.6 are $&droop_each_uv"
echo "settling errors in uV at agnd+0.6 then agnd then agnd-0.6 are $&settle_each_uv"
echo "opening delays in us are $&delay_each_us"
echo "largest terminal voltage on $terminal_at"
echo "largest gate to bulk with the channel off on $gate_bulk_at"
echo "open latch up to $&powerup_opened_peak V during the ramp and at $&powerup_opened V before the AGND leg closes"
echo "ron_kohm = $&ron_kohm"
echo "agnd_ron_kohm = $&agnd_ron_kohm"
echo "pedestal_mv = $&pedestal_mv"
echo "droop_mv = $&droop_mv"
echo "open_delay_us = $&open_delay_us"
echo "settle_uv = $&settle_uv"
echo "terminal_v = $&terminal_v"
echo "gate_bulk_off_v = $&gate_bulk_off_v"
echo "powerup_agnd_error_mv = $&powerup_agnd_error_mv"
echo "supply_ua = $&supply_ua"
.endc
.end
