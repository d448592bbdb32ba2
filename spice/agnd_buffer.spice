.subckt agnd_buffer agnd ibias vdd vss
xdivider mid vdd vss agnd_divider
xamp mid agnd agnd ibias vdd vss agnd_amp
.ends agnd_buffer

* VDD/2 REFERENCE
* The filter is split between vdd and vss so that mid stays at half the
* supply at every frequency, and only the resistor noise is filtered.
.subckt agnd_divider mid vdd vss
xrtop1 vdd top1 vss sky130_fd_pr__res_high_po W=0.69 L=132  $ 8 x 63 kOhm a half for 1.8 uA, 0.69 um wide to match within 0.3%
xrtop2 top1 top2 vss sky130_fd_pr__res_high_po W=0.69 L=132
xrtop3 top2 top3 vss sky130_fd_pr__res_high_po W=0.69 L=132
xrtop4 top3 top4 vss sky130_fd_pr__res_high_po W=0.69 L=132
xrtop5 top4 top5 vss sky130_fd_pr__res_high_po W=0.69 L=132
xrtop6 top5 top6 vss sky130_fd_pr__res_high_po W=0.69 L=132
xrtop7 top6 top7 vss sky130_fd_pr__res_high_po W=0.69 L=132
xrtop8 top7 mid vss sky130_fd_pr__res_high_po W=0.69 L=132
xrbottom1 mid bottom1 vss sky130_fd_pr__res_high_po W=0.69 L=132
xrbottom2 bottom1 bottom2 vss sky130_fd_pr__res_high_po W=0.69 L=132
xrbottom3 bottom2 bottom3 vss sky130_fd_pr__res_high_po W=0.69 L=132
xrbottom4 bottom3 bottom4 vss sky130_fd_pr__res_high_po W=0.69 L=132
xrbottom5 bottom4 bottom5 vss sky130_fd_pr__res_high_po W=0.69 L=132
xrbottom6 bottom5 bottom6 vss sky130_fd_pr__res_high_po W=0.69 L=132
xrbottom7 bottom6 bottom7 vss sky130_fd_pr__res_high_po W=0.69 L=132
xrbottom8 bottom7 vss vss sky130_fd_pr__res_high_po W=0.69 L=132
xcup mid vdd sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=2  $ 5 pF in all against 250 kOhm, 1.25 us
xcdown mid vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=2
cwire_mid mid vss 10f  $ estimated wire load
.ends agnd_divider

* TWO-STAGE MILLER AMPLIFIER
.subckt agnd_amp inp inn out ibias vdd vss

* bias mirror
xmpb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 m=2 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ takes the 2 uA reference
xmpr nbias ibias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 m=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ half of it to the nfet reference
xmnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 m=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ W/L 1 keeps the copies in weak inversion
cwire_ibias ibias vss 5f  $ estimated wire load
cwire_nbias nbias vss 5f  $ estimated wire load

* input stage
xmtail tail nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 m=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ 1 uA, sets gm1 against Cc
xmin1 first inp tail vss sky130_fd_pr__nfet_01v8_lvt W=30 L=2 as=8.7 ad=8.7 ps=60.58 pd=60.58  $ lvt for headroom at 0.81 V common mode, 60 um2 for offset
xmin2 mirror inn tail vss sky130_fd_pr__nfet_01v8_lvt W=30 L=2 as=8.7 ad=8.7 ps=60.58 pd=60.58
xmld1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 W=30 L=2 as=8.7 ad=8.7 ps=60.58 pd=60.58  $ wide for a low Vsg at slow_cold, 60 um2 for offset
xmld2 first mirror vdd vdd sky130_fd_pr__pfet_01v8 W=30 L=2 as=8.7 ad=8.7 ps=60.58 pd=60.58
cwire_tail tail vss 3f  $ estimated wire load
cwire_mirror mirror vss 3f  $ estimated wire load
cwire_first first vss 5f  $ estimated wire load

* output stage
xmout out first vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 m=10 as=2.9 ad=2.9 ps=20.58 pd=20.58  $ gm2 sets the second pole with 50 pF
xmsink out nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 m=12 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ 12 uA sink beside the load
cwire_out out vss 20f  $ estimated wire load

* compensation
xrz first zero vss sky130_fd_pr__res_high_po W=0.35 L=6  $ 7 kOhm puts the zero in the left half plane
xcc zero out sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=5  $ 6.3 pF sets the unity-gain frequency near 300 kHz, bottom plate on the output
cwire_zero zero vss 3f  $ estimated wire load
cplate_cc out vss 40f  $ estimated bottom plate of xcc to substrate
.ends agnd_amp
