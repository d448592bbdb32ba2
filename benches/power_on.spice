* SUPPLY AND POWER-ON RESET
vdd vdd 0 {vdd}
vrst rst_s 0 pwl(0 {vdd} 0.1u {vdd} 0.105u 0 1u 0 1.005u {vdd})
rrst rst_s rst_n 1k
