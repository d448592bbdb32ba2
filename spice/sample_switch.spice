* LOGIC CELLS
.subckt sample_switch_inverter in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the nfet for a mid-supply threshold
cwire out vss 1f  $ estimated wire
.ends sample_switch_inverter

.subckt sample_switch_nand in1 in2 out vdd vss
xn1 out in1 stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xn2 stack in2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xp1 out in1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as the inverter
xp2 out in2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as the inverter
cwire out vss 1f  $ estimated wire
.ends sample_switch_nand

.subckt sample_switch_nand3 in1 in2 in3 out vdd vss
xn1 out in1 stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xn2 stack1 in2 stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xn3 stack2 in3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xp1 out in1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as the inverter
xp2 out in2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as the inverter
xp3 out in3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as the inverter
cwire out vss 1f  $ estimated wire
.ends sample_switch_nand3

.subckt sample_switch_nor in1 in2 out vdd vss
xn1 out in1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xn2 out in2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xp1 stack in1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as the inverter, slow rise is harmless here
xp2 out in2 stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as the inverter, slow rise is harmless here
cwire out vss 1f  $ estimated wire
.ends sample_switch_nor

* BOOTSTRAPPED NFET SWITCH
* The gate sits one charged capacitor above signal, so the gate-source voltage
* stays near 0.92 vdd over the whole input range. The boost pfets share one
* n-well tied to boost. Turn-on is slow and harmless. Turn-off must be fast and
* must not pull charge from signal, so the gate pulldown overpowers everything
* else in the cell, and the bottom plate is reset only by recharge.
.subckt sample_switch_bootstrap signal load on off recharge vdd vss width=1 drain_area=0.29 drain_perimeter=2.58 pull_length=0.15
xswitch load gate signal vss sky130_fd_pr__nfet_01v8 w={width} l=0.15 ad={drain_area} as={0.29*width} pd={drain_perimeter} ps={2*(width+0.29)}  $ width from the on-resistance budget

* boost capacitor, boost on the capm plate
xboost boost bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 200 fF, ten times the gate node
cbottom_plate bottom vss 4f  $ estimated met3 plate to substrate
cwell boost vss 6f  $ estimated n-well to substrate
cwire_gate gate vss 2f  $ estimated wire
cwire_control control vss 1f  $ estimated wire

* bottom plate
xfollow bottom gate signal vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, its channel charge lands on signal at turn-off
xreset bottom recharge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, the whole hold is there to reset

* boost node
xcharge vdd gate boost boost sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, low leakage while on
xconnect gate control boost boost sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, the pulldown wins at once
xrelease control gate boost boost sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, loses to xkick at turn-on
xhold control gate bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds control at bottom above vdd minus a threshold
xkick control on bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, far stronger than xrelease

* gate pulldown
xguard gate vdd guard vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeps xpull below vdd
xpull guard off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={pull_length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ short for the series switch, long elsewhere to cut leakage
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
* Set by armed with ck high for the delay, cleared only when tracking ends, so
* arm and trk_vin falling together at the clock edge cannot close the series
* switch for a moment.
xtracking vin_off agnd_off tracking vdd vss sample_switch_nand
xhold tracking hold vdd vss sample_switch_inverter
xset armed ck_late ck_buffered set_n vdd vss sample_switch_nand3
xlatch set_n opened_n opened vdd vss sample_switch_nand
xlatch_clear tracking opened opened_n vdd vss sample_switch_nand
xseries_on hold opened series_on vdd vss sample_switch_nor
xseries_off series_on series_off vdd vss sample_switch_inverter

* SWITCHES
xvin vin common vin_on vin_off vin_off vdd vss sample_switch_bootstrap width=4 drain_area=1.16 drain_perimeter=8.58 pull_length=0.5
xagnd agnd common agnd_on agnd_off agnd_off vdd vss sample_switch_bootstrap width=2 drain_area=0.58 drain_perimeter=4.58 pull_length=0.5
xseries common top series_on series_off hold vdd vss sample_switch_bootstrap width=0.7 drain_area=0.203 drain_perimeter=1.28
xshunt common hold agnd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ lvt to conduct at vdd/2 at slow_cold, weak is enough
cwire_common common vss 5f  $ estimated wire

* PEDESTAL COMPENSATION
* The dummy (channel on top) and the compensator (gate on top) give back the
* charge that the series switch leaves on top. Their slopes against vin are of
* opposite sign, which keeps the sum flat over the input range. They switch two
* gate delays after the series gate falls, so all of it stays on top.
xcompensate_delay series_off compensate_n vdd vss sample_switch_inverter
xcompensate_drive compensate_n compensate vdd vss sample_switch_inverter
xcompensate compensate top compensate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, sized with xdummy at three corners
xdummy top compensate top vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0 pd=1.78 ps=0  $ shares the series drain, sized with xcompensate

* LEAKAGE BALANCE
* At 125 C the n+ junctions on top (series drain, dummy) leak about 16 pA to the
* substrate. The p+ junctions of this device return the same from vdd.
xbalance top vdd top vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ matches the n+ leakage at fast_hot
cwire_top top vss 5f  $ estimated wire
.ends sample_switch
