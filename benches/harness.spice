* SUPPLY, REFERENCE, CLOCK, RESET
.param tclk=7.8125u
vdd vdd 0 {vdd}
vrefsrc vref_s 0 {vref}
rref vref_s vref 100
vclk clk_s 0 pulse(0 {vdd} {tclk/2} 5n 5n {tclk/2-5n} {tclk})
rclk clk_s clk 50
vrst rst_s 0 pwl(0 {vdd} 0.1u {vdd} 0.105u 0 1u 0 1.005u {vdd})
rrst rst_s rst_n 1k

* ANALOG GROUND LOAD AND INPUT SOURCE IMPEDANCE
cagnd agnd 0 50p
ragnd agnd 0 100k
rin vin_s vin 1k

