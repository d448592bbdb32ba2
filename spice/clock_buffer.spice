.subckt clock_buffer clk ck vdd vss

* SCHMITT TRIGGER
* Hysteresis of 0.3 to 0.5 V over the corners, so noise on the slow pin edge
* cannot make a double edge.
xmn1 nstack clk vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ against xmnf, sets the upper threshold
xmn2 trig clk nstack vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmnf vdd trig nstack vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ minimum width keeps the hysteresis near 0.3 V at fast_hot
xmp1 pstack clk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ against xmpf, sets the lower threshold
xmp2 trig clk pstack vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmpf vss trig pstack vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26  $ twice xmnf for the weaker holes
cwire_clk clk vss 2f  $ estimated wire load
cwire_nstack nstack vss 1f  $ estimated wire load
cwire_pstack pstack vss 1f  $ estimated wire load
cwire_trig trig vss 2f  $ estimated wire load

* OUTPUT DRIVER
xmno ck trig vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 as=0.17 ad=0.17 ps=1.78 pd=1.78  $ edges near 1 ns into 100 fF
xmpo ck trig vdd vdd sky130_fd_pr__pfet_01v8 W=1.6 L=0.15 as=0.46 ad=0.46 ps=3.78 pd=3.78  $ 2.7 x xmno for equal edges
cwire_ck ck vss 5f  $ estimated wire load
.ends clock_buffer
