* LOGIC CELLS
.subckt sample_switch_inverter in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the nfet for a mid-supply threshold
cwire out vss 1f  $ estimated wire
.ends sample_switch_inverter

* A stack node left floating at a rail is kicked past it by the channel charge
* of the next device to turn off, and then sits there for microseconds with
* more than the supply across the device above. A minimum device ties the
* node to the far rail whenever the device below it is off.
.subckt sample_switch_nand in1 in2 out vdd vss
xn1 out in1 stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xn2 stack in2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xfill stack in2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds the stack at vdd while xn2 is off
xp1 out in1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as the inverter
xp2 out in2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as the inverter
cwire out vss 1f  $ estimated wire
.ends sample_switch_nand

.subckt sample_switch_nor in1 in2 out vdd vss
xn1 out in1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xn2 out in2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xp1 stack in1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as the inverter, slow rise is harmless here
xp2 out in2 stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as the inverter, slow rise is harmless here
xdrain stack in1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds the stack at vss while xp1 is off
cwire out vss 1f  $ estimated wire
.ends sample_switch_nor

* BOOTSTRAPPED NFET SWITCH
* The gate sits one charged capacitor above signal. The capacitor is sized for
* about 0.8 vdd, which leaves room for a rest move across the switch and lets
* xguard carry the pulldown within the supply. The boost pfets share one
* n-well tied to boost. At turn-off the pulldown drags boost and the bottom
* plate down with the gate until xcharge catches boost at vdd, so no device
* sees more than the supply. The bottom plate is reset only once the gate is
* down, and it is held at turn-on until control has been pulled down, because
* the charge that control dumps into a floating plate lifts boost above the
* supply while the gate is still low.
.subckt sample_switch_bootstrap signal load on vdd vss width=1 drain_area=0.29 drain_perimeter=2.58 boost_side=6
xswitch load gate signal vss sky130_fd_pr__nfet_01v8 w={width} l=0.15 ad={drain_area} as={0.29*width} pd={drain_perimeter} ps={2*(width+0.29)}  $ width from the on-resistance budget

* boost capacitor, boost on the capm plate
xboost boost bottom sky130_fd_pr__cap_mim_m3_1 w={boost_side} l={boost_side}  $ sets the boost to about 0.8 vdd
cbottom_plate bottom vss 4f  $ estimated met3 plate to substrate
cwell boost vss 6f  $ estimated n-well to substrate
cwire_gate gate vss 2f  $ estimated wire
cwire_control control vss 1f  $ estimated wire

* bottom plate
xfollow bottom gate signal vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, its channel charge lands on signal at turn-off
xreset bottom recharge vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ holds the plate at vss while control is kicked down
xrecharge_delay on on_n vdd vss sample_switch_inverter
xrecharge_delay2 on_n on_late vdd vss sample_switch_inverter
xrecharge_drive on_late recharge vdd vss sample_switch_inverter
xrecharge_load recharge vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5  $ 14 fF, delays the reset until the gate is down

* boost node
xcharge vdd gate boost boost sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ strong enough to stop boost at vdd when the pulldown drags it
xconnect gate control boost boost sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, the pulldown wins at once
xrelease control gate boost boost sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, loses to xkick at turn-on
xhold control gate bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds control at bottom above vdd minus a threshold
xkick control on bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, far stronger than xrelease

* gate pulldown
* pull rises with the first falling edge of on and falls only once on_late has
* risen, so the pulldown lets go of the gate after control is down.
xpull_drive on on_late pull vdd vss sample_switch_nand
* The keeper holds guard at vdd while the switch is on. Left floating, guard
* leaks down at 125 C and xguard then carries the whole boosted gate.
xguard gate vdd guard vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ wide, so that guard stays near vdd minus a threshold
xpull guard pull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, limits the current that xguard has to carry
xkeep guard pull vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, little channel charge to kick guard with
cwire_guard guard vss 1f  $ estimated wire
.ends sample_switch_bootstrap

.subckt sample_switch vin agnd top trk_vin trk_agnd arm ck vdd vss

* INPUT INVERTERS
xinput_vin trk_vin vin_off vdd vss sample_switch_inverter
xinput_agnd trk_agnd agnd_off vdd vss sample_switch_inverter
xinput_arm arm arm_n vdd vss sample_switch_inverter
xinput_ck ck ck_n vdd vss sample_switch_inverter
xbuffer_vin vin_off vin_on vdd vss sample_switch_inverter
xbuffer_agnd agnd_off agnd_on vdd vss sample_switch_inverter
xbuffer_arm arm_n armed vdd vss sample_switch_inverter
xbuffer_ck ck_n ck_buffered vdd vss sample_switch_inverter

* OPENING DELAY
* ck_late rises about 0.6 us after ck and falls with it. A plain slow inverter
* is used, because the open latch takes only the first edge.
xdelay_resistor ck_buffered ramp vss sky130_fd_pr__res_high_po w=0.35 l=580  $ 580 kOhm, sets 0.6 us with the capacitor
xdelay_capacitor ramp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2 pF, can sit over the resistor
xdelay_reset ramp ck_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ empties the ramp within 20 ns of ck falling
cwire_ramp ramp vss 3f  $ estimated wire
xslow_n ramp_n ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, limits the crowbar current on the slow ramp
xslow_p ramp_n ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ long, limits the crowbar current on the slow ramp
cwire_slow ramp_n vss 1f  $ estimated wire
xsharpen ramp_n ck_late vdd vss sample_switch_inverter

* OPEN LATCH
* Set by armed with ck high for the delay, cleared when tracking ends, so arm and
* trk_vin falling together at the clock edge cannot close the series switch for
* a moment. It is also held clear from each rising edge of ck until ck_late.
* Stepping across the slow crossing in the delay, the solver otherwise found the
* latch set 0.1 to 0.25 us early, with set_n high throughout.
xtracking vin_off agnd_off tracking vdd vss sample_switch_nand
xhold tracking hold vdd vss sample_switch_inverter
xwindow ck_late ck_buffered window_n vdd vss sample_switch_nand
xwindow_drive window_n window vdd vss sample_switch_inverter
xset armed window set_n vdd vss sample_switch_nand
xlate_invert ck_late ck_late_n vdd vss sample_switch_inverter
xearly ck_buffered ck_late_n early_n vdd vss sample_switch_nand
xkeep_gate tracking early_n keep_n vdd vss sample_switch_nand
xkeep_drive keep_n keep vdd vss sample_switch_inverter
xlatch opened_n set_n opened vdd vss sample_switch_nand
xlatch_clear opened keep opened_n vdd vss sample_switch_nand
* Each latch node carries 14 fF, about ten times its own. A few fF holds less
* charge than the solver's charge tolerance, and the latch was seen to jump
* state between two time points with its inputs steady.
xhold_opened opened vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5  $ 14 fF, over the latch
xhold_opened_n opened_n vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5  $ 14 fF, over the latch
xseries_on opened hold series_on vdd vss sample_switch_nor
xseries_off series_on series_off vdd vss sample_switch_inverter

* SWITCHES
xvin vin common vin_on vdd vss sample_switch_bootstrap width=10 drain_area=2.9 drain_perimeter=20.58 boost_side=8  $ with xseries, settles a 0.6 V rest move on the array within the opening delay
xagnd agnd common agnd_on vdd vss sample_switch_bootstrap width=2 drain_area=0.58 drain_perimeter=4.58  $ tracks a fixed level, small
xseries common top series_on vdd vss sample_switch_bootstrap width=1.75 drain_area=0.5075 drain_perimeter=2.33  $ settling against pedestal and leakage on top
xshunt common hold agnd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ lvt to conduct at vdd/2 at slow_cold, weak is enough
cwire_common common vss 5f  $ estimated wire

* PEDESTAL COMPENSATION
* The dummy (channel on top) and the compensator (gate on top) give back the
* charge that the series switch leaves on top. Their slopes against vin are of
* opposite sign, which keeps the sum flat over the input range. They switch
* once the series gate is down, so all of it stays on top.
xcompensate_delay series_off compensate_n vdd vss sample_switch_inverter
xcompensate_load compensate_n vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5  $ 14 fF, waits for the slower gate pulldown
xcompensate_drive compensate_n compensate vdd vss sample_switch_inverter
xcompensate compensate top compensate vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68  $ sized with xdummy at three corners
xdummy top compensate top vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0 pd=3.58 ps=0  $ shares the series drain, sized with xcompensate

* LEAKAGE BALANCE
* At 125 C the n+ junctions on top (series drain, dummy) leak to the substrate.
* The p+ junctions of this device return about the same from vdd.
xbalance top vdd top vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08  $ matches the n+ leakage at fast_hot
cwire_top top vss 5f  $ estimated wire
.ends sample_switch
