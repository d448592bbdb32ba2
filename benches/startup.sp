dromu startup: bias and analog ground after a 20 us supply ramp
.include spice/bias.spice
.include spice/agnd_buffer.spice
.include spice/comparator.spice
.include spice/clock_buffer.spice

vdd vdd 0 pwl(0 0 20u {vdd})
vrefsrc vref_s 0 pwl(0 0 20u {vref})
rref vref_s vref 100

* the bias block's loads: comparator and analog-ground buffer
xbias vref ntail itrim iamp vdd 0 bias
xagnd agnd iamp vdd 0 agnd_buffer
cagnd agnd 0 50p
ragnd agnd 0 100k
xcmp top agnd ck cmp decided t8 t7 t6 t5 t4 t3 t2 t1 t0 half ntail itrim vdd 0 comparator
rtop top agnd 10k
xclk clk ck vdd 0 clock_buffer
rclk clk 0 1k
rt8 t8 0 1k
rt7 t7 0 1k
rt6 t6 0 1k
rt5 t5 0 1k
rt4 t4 0 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k
rhalf half 0 1k

.control
set num_threads=1
save agnd ntail itrim iamp vdd#branch
tran 50n 400u 0 0.5u uic
rusage all
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(agnd) v(ntail) v(itrim) v(iamp) i(vdd)
.endc
.end
