sample switch on its real loads
.param vdd=1.8
.param agnd={vdd/2}
.param period=7.8125u
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/sample_switch.spice

* Pedestal and droop are tens of uV on 1 V, below the default tolerances. The
* default gmin also puts 1 pA per volt across every junction, which would
* swamp the leakage balance on top.
.option num_threads=1 reltol=1e-5 vntol=1e-10 abstol=1e-15 trtol=1 gmin=1e-15
.csparam vdd={vdd}

* SUPPLY AND SOURCES
vsupply vdd 0 {vdd}
vagnd agnd_source 0 {agnd}
ragnd agnd_source agnd 1k
cagnd agnd 0 50p

* input: a ramp over the range for the on-resistance, then three samples
vinput vin_source 0 pwl(0 {agnd-0.63} 10u {agnd-0.63} 40u {agnd+0.63} 41u {agnd+0.5}
+ 112u {agnd+0.5} 113u {agnd} 237u {agnd} 238u {agnd-0.5})
rinput vin_source vin 1k

* test current drawn from top during the ramp
itest top 0 pwl(0 0 8.5u 0 9.5u 5u 40.5u 5u 41.5u 0)

* clock, rising edges at (k + 1/2) periods
vclock ck_source 0 pulse(0 {vdd} {period/2-0.5n} 1n 1n {period/2-1n} {period})
rclock ck_source ck 50

* controls, 10 ns after the falling edges as from the controller's flops
vtrack trk_source 0 pwl(0 0 {1*period+10n} 0 {1*period+15n} {vdd}
+ {7*period+10n} {vdd} {7*period+15n} 0 {15*period+10n} 0 {15*period+15n} {vdd}
+ {23*period+10n} {vdd} {23*period+15n} 0 {31*period+10n} 0 {31*period+15n} {vdd}
+ {39*period+10n} {vdd} {39*period+15n} 0)
rtrack trk_source trk_vin 1k
varm arm_source 0 pwl(0 0 {6*period+10n} 0 {6*period+15n} {vdd} {7*period+10n} {vdd} {7*period+15n} 0
+ {22*period+10n} 0 {22*period+15n} {vdd} {23*period+10n} {vdd} {23*period+15n} 0
+ {38*period+10n} 0 {38*period+15n} {vdd} {39*period+10n} {vdd} {39*period+15n} 0)
rarm arm_source arm 1k
vtrack_agnd trk_agnd_source 0 0
rtrack_agnd trk_agnd_source trk_agnd 1k

* LOADS ON TOP
* array bottom plates at 0.6 V, moved by 0.6 V 20 ns after the first and third
* opening edges (down with vin high, up with vin low)
vbottom bottom_source 0 pwl(0 0.6 {6.5*period+20n} 0.6 {6.5*period+21n} 0
+ {38.5*period+20n} 0 {38.5*period+21n} 0.6)
rbottom bottom_source bottom 100
xarray top bottom sky130_fd_pr__cap_mim_m3_1 w=63.2 l=63.2
ccomparator top 0 50f

xdut vin agnd top trk_vin trk_agnd arm ck vdd 0 sample_switch

.control
set num_threads=1
save v(top) v(vin) v(vin_source) v(ck) v(xdut.series_off) v(xdut.xseries.gate) v(xdut.xvin.gate) i(vsupply)
tran 20n 361u
let half = vdd/2
let per = 7.8125u

* ON-RESISTANCE
* From the vin pin to top, with the current read on the input resistor. The
* current is zero outside the ramp, so the division is kept to the ramp.
let ramp = (time gt 10u) * (time lt 40u)
let pin_current = (v(vin_source) - v(vin)) / 1k + (1 - ramp)
let path_kohm = ramp * (v(vin) - v(top)) / pin_current / 1k
meas tran ron_kohm max path_kohm from=10.5u to=39.5u

* OPENING
* The switch counts as open when its gate is less than vdd/2 above top.
let gate_drive = v(xdut.xseries.gate) - v(top)
let edge1 = 6.5*per - 100n
let edge2 = 22.5*per - 100n
let edge3 = 38.5*per - 100n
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
let settles = vector(2)
let settles[0] = top_before1 - source1
let settles[1] = top_before3 - source3

* STRESS AND SUPPLY
meas tran gate_vin_max max v(xdut.xvin.gate)
meas tran gate_series_max max v(xdut.xseries.gate)
let gates = vector(2)
let gates[0] = gate_vin_max
let gates[1] = gate_series_max
let frame_start = 15*per
let frame_end = 31*per
meas tran idd avg i(vsupply) from=$&frame_start to=$&frame_end

* RESULTS
let pedestal_mv = vecmax(abs(pedestals)) * 1e3
let droop_mv = vecmax(abs(droops)) * 1e3
let open_delay_us = vecmax(delays) * 1e6
let settle_uv = vecmax(abs(settles)) * 1e6
let vgb_max_v = vecmax(gates)
let supply_ua = -idd * 1e6
let pedestal_each_uv = pedestals * 1e6
let droop_each_uv = droops * 1e6
let delay_each_us = delays * 1e6
echo "pedestals in uV at agnd+0.5 then agnd then agnd-0.5 are $&pedestal_each_uv"
echo "droops in uV at agnd+0.5 then agnd then agnd-0.5 are $&droop_each_uv"
echo "opening delays in us are $&delay_each_us"
echo "ron_kohm = $&ron_kohm"
echo "pedestal_mv = $&pedestal_mv"
echo "droop_mv = $&droop_mv"
echo "open_delay_us = $&open_delay_us"
echo "settle_uv = $&settle_uv"
echo "vgb_max_v = $&vgb_max_v"
echo "supply_ua = $&supply_ua"
.endc
.end
