.subckt dac_switch out vref tap s_vref s_vss_n s_tap vdd vss weight=1
* The rest legs of the upper plates are widened with the plate, so that a rest
* move at R7 settles on top before the sampling switch opens.
xref out vref s_vref vdd vss dac_switch_gate width={2*weight}
xtap out tap s_tap vdd vss dac_switch_gate
xgnd out s_vss_n vdd vss dac_switch_ground width={2*weight}
* estimated wire load of the plate strap
cout_wire out vss 4f
.ends dac_switch

* TRANSMISSION-GATE LEG
* Gates turn off through the strong devices and on through the long ones,
* so a leg releases the plate before its neighbour takes it.
.subckt dac_switch_gate out in sel vdd vss width=2
* enb falls slowly (long pull-down), rises fast
xp1 enb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn1 enb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* en rises slowly (long pull-up), falls fast
xp2 en enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn2 en enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* 0 to 0.6 V: the nfet carries it, 2 um gives about 1.5 kOhm at 0.6 V and slow_cold;
* the pfet only helps near 0.6 V at fast corners
xn3 out en in vss sky130_fd_pr__nfet_01v8 w={width} l=0.15 as={0.29*width} ad={0.29*width} ps={2*width+0.58} pd={2*width+0.58}
xp3 out enb in vdd sky130_fd_pr__pfet_01v8 w={width} l=0.15 as={0.29*width} ad={0.29*width} ps={2*width+0.58} pd={2*width+0.58}
cen_wire en vss 1f
cenb_wire enb vss 1f
.ends dac_switch_gate

* GROUND LEG
* A pfet cannot pass vss, so this leg is a lone nfet; its select is active low.
.subckt dac_switch_ground out sel_n vdd vss width=2
* en rises slowly (long pull-up), falls fast
xp1 en sel_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn1 en sel_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* full 1.62 V of gate drive at slow_cold, about 400 Ohm for 2 um
xn2 out en vss vss sky130_fd_pr__nfet_01v8 w={width} l=0.15 as={0.29*width} ad={0.29*width} ps={2*width+0.58} pd={2*width+0.58}
cen_wire en vss 1f
.ends dac_switch_ground
