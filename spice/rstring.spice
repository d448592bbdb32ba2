.subckt rstring vref tap s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 vdd vss
* selects s1..s15 are active low
* 0.69 x 19 um, about 9.5 kOhm a segment, 150 kOhm and 4 uA from vref in all;
* the mid tap then has 38 kOhm behind it, tau under 0.2 us on C7
xr16 vref t15 vss sky130_fd_pr__res_high_po w=0.69 l=19
xr15 t15 t14 vss sky130_fd_pr__res_high_po w=0.69 l=19
xr14 t14 t13 vss sky130_fd_pr__res_high_po w=0.69 l=19
xr13 t13 t12 vss sky130_fd_pr__res_high_po w=0.69 l=19
xr12 t12 t11 vss sky130_fd_pr__res_high_po w=0.69 l=19
xr11 t11 t10 vss sky130_fd_pr__res_high_po w=0.69 l=19
xr10 t10 t9 vss sky130_fd_pr__res_high_po w=0.69 l=19
xr9 t9 t8 vss sky130_fd_pr__res_high_po w=0.69 l=19
xr8 t8 t7 vss sky130_fd_pr__res_high_po w=0.69 l=19
xr7 t7 t6 vss sky130_fd_pr__res_high_po w=0.69 l=19
xr6 t6 t5 vss sky130_fd_pr__res_high_po w=0.69 l=19
xr5 t5 t4 vss sky130_fd_pr__res_high_po w=0.69 l=19
xr4 t4 t3 vss sky130_fd_pr__res_high_po w=0.69 l=19
xr3 t3 t2 vss sky130_fd_pr__res_high_po w=0.69 l=19
xr2 t2 t1 vss sky130_fd_pr__res_high_po w=0.69 l=19
xr1 t1 vss vss sky130_fd_pr__res_high_po w=0.69 l=19

* TAP MUX
xm1 tap t1 s1 vdd vss rstring_tap
xm2 tap t2 s2 vdd vss rstring_tap
xm3 tap t3 s3 vdd vss rstring_tap
xm4 tap t4 s4 vdd vss rstring_tap
xm5 tap t5 s5 vdd vss rstring_tap
xm6 tap t6 s6 vdd vss rstring_tap
xm7 tap t7 s7 vdd vss rstring_tap
xm8 tap t8 s8 vdd vss rstring_tap
xm9 tap t9 s9 vdd vss rstring_tap
xm10 tap t10 s10 vdd vss rstring_tap
xm11 tap t11 s11 vdd vss rstring_tap
xm12 tap t12 s12 vdd vss rstring_tap
xm13 tap t13 s13 vdd vss rstring_tap
xm14 tap t14 s14 vdd vss rstring_tap
xm15 tap t15 s15 vdd vss rstring_tap

* estimated wire loads: the tap bus runs past all 15 legs
ctap_wire tap vss 20f
.ends rstring

.subckt rstring_tap out in sel_n vdd vss
* en rises slowly (long pull-up), falls fast, so one tap lets go before the next takes over
xp1 en sel_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn1 en sel_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* taps stay below 0.6 V, where an lvt nfet alone passes them: about 5 kOhm at
* t15 and slow_cold, small beside the 38 kOhm of string behind the middle taps
xn2 out en in vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
cen_wire en vss 1f
.ends rstring_tap
