* REFERENCE AND CLOCK
.param tclk=7.8125u
vrefsrc vref_s 0 {vref}
rref vref_s vref 100
vclk clk_s 0 pulse(0 {vdd} {tclk/2} 5n 5n {tclk/2-5n} {tclk})
rclk clk_s clk 50

* ANALOG GROUND LOAD AND INPUT SOURCE IMPEDANCE
cagnd agnd 0 50p
ragnd agnd 0 100k
rin vin_s vin 1k
