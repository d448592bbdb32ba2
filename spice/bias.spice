.subckt bias vref ntail itrim iamp vdd vss
xcore ntail iamp vdd vss bias_core
xamp vx vref ntail og vdd vss bias_trim_amp
xout og vx itrim vdd vss bias_trim_out
.ends bias

.subckt bias_core ntail iamp vdd vss

* CONSTANT-GM CORE
* xmn1 runs at the current density of a preamp input device, so the preamp gm is ten times its
* gm, and that is set by rs alone.
xmn1 vn vn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; a tenth of a preamp input device
xmn2a vp vn rs vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; K = 4 units of xmn1
xmn2b vp vn rs vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2c vp vn rs vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2d vp vn rs vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs1 rs rs1 vss sky130_fd_pr__res_high_po w=0.35 l=20 ; three 21 kOhm segments, the same as the trim resistor's
xrs2 rs1 rs2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrs3 rs2 vss vss sky130_fd_pr__res_high_po w=0.35 l=20
xmp1 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; wide, leaves 0.4 V for xmn2 at 1.62 V and -40 C
xmp2 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* START-UP
* su sits at vdd while vn is low, and xms3 then pulls current through both branches.
xms1a su1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 ; stack of four keeps the pull-up under 0.3 uA
xms1b su2 vss su1 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xms1c su3 vss su2 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xms1d su vss su3 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xms2 su vn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice xmn1, overpowers the pull-up once running
xms3 vp su vn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* TAIL AND BUFFER MIRRORS
xmp3 ntail vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn3 ntail ntail vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; tail unit, 0.9 uA
xmn5a iamp ntail vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two units for the ground buffer
xmn5b iamp ntail vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRE LOAD ESTIMATES
cwntail ntail vss 20f
cwiamp iamp vss 20f
.ends bias_core

* TRIM REFERENCE
* The loop holds vx at vref, so xmqa and xmqb carry vref over 29 core segments and xmqc half of
* that into the diode of the comparator's trim units. The unit current is a fixed fraction of
* vref over a resistor matched to rs.
* The amplifier and its output stage are separate subcircuits, so that the loop bench can open
* the loop at the gate of xma with the block's own devices.
.subckt bias_trim_amp vx vref ntail og vdd vss

* AMPLIFIER
xmn4 ot ntail vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma od vx ot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt keeps xmn4 out of triode with 0.6 V inputs
xmb og vref ot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp5 od od vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp6 og od vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOAD ESTIMATE
cwvref vref vss 10f
.ends bias_trim_amp

.subckt bias_trim_out og vx itrim vdd vss

* OUTPUT STAGE AND TRIM DIODE
xmqa vx og vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two units, 1 uA
xmqb vx og vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqc itrim og vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one unit, 0.5 uA
xmt itrim itrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=25 ; 25 trim units, one mismatch draw is only a gain error of the trim
xrt1 vx rt1 vss sky130_fd_pr__res_high_po w=0.35 l=20 ; 29 core segments, 0.6 V gives 1 uA
xrt2 rt1 rt2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrt3 rt2 rt3 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrt4 rt3 rt4 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrt5 rt4 rt5 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrt6 rt5 rt6 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrt7 rt6 rt7 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrt8 rt7 rt8 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrt9 rt8 rt9 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrt10 rt9 rt10 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrt11 rt10 rt11 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrt12 rt11 rt12 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrt13 rt12 rt13 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrt14 rt13 rt14 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrt15 rt14 rt15 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrt16 rt15 rt16 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrt17 rt16 rt17 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrt18 rt17 rt18 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrt19 rt18 rt19 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrt20 rt19 rt20 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrt21 rt20 rt21 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrt22 rt21 rt22 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrt23 rt22 rt23 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrt24 rt23 rt24 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrt25 rt24 rt25 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrt26 rt25 rt26 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrt27 rt26 rt27 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrt28 rt27 rt28 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrt29 rt28 vss vss sky130_fd_pr__res_high_po w=0.35 l=20

* MILLER COMPENSATION
* The zero resistor must stay above 1/gm of xmqa and xmqb together, 65 kOhm at tt and 76 kOhm
* at fast_hot, or the zero falls into the right half plane within a few unity-gain frequencies.
xrz1 og rz1 vss sky130_fd_pr__res_high_po w=0.35 l=20 ; four segments, 83 kOhm at tt
xrz2 rz1 rz2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrz3 rz2 rz3 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrz4 rz3 cz vss sky130_fd_pr__res_high_po w=0.35 l=20
xcc cz vx sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* WIRE LOAD ESTIMATE
cwitrim itrim vss 20f
.ends bias_trim_out
