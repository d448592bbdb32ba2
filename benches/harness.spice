* REFERENCE AND CLOCK
.param tclk=7.8125u
vrefsrc vref_s 0 {vref}
rref vref_s vref 100
* 1 ns edges, as the clock of a microcontroller, cost 0.8 of the solver work of 5 ns ones
vclk clk_s 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk clk_s clk 50

* ANALOG GROUND LOAD AND INPUT SOURCE IMPEDANCE
cagnd agnd 0 50p
ragnd agnd 0 100k
rin vin_s vin 1k
