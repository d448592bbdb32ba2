dromu bias: trim reference loop gain with the coder's loads
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.spice
.include ../spice/agnd_buffer.spice
.include ../spice/comparator.spice
.param vdd=1.8 vref=0.6
.option num_threads=1

* SUPPLY, REFERENCE AND CONTROL PINS
vsupply vdd 0 {vdd}
vrefsrc vref_s 0 {vref}
rref vref_s vref 100
vtrim8 trim_hi 0 {vdd}
rtrim8 trim_hi trim8 1k
rtrim7 trim7 0 1k
rtrim6 trim6 0 1k
rtrim5 trim5 0 1k
rtrim4 trim4 0 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
rhalf half 0 1k
rck ck 0 1k

* BIAS AS BUILT
* The comparator and the ground buffer are the only blocks on ntail, itrim and iamp.
xbias vref ntail itrim iamp vdd 0 bias
xagnd agnd iamp vdd 0 agnd_buffer
cagnd agnd 0 50p
ragnd agnd 0 100k
xcmp top agnd ck cmp decided trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 half ntail itrim vdd 0
+ comparator
rtop top agnd 10k

* BROKEN LOOP
* The copy is wired from the three subcircuits of the bias block as that block wires them, and
* must follow any change there. The inductor closes the loop at DC, so the operating point is
* that of the block, and opens it at AC, where vtest drives the gate of xma through the
* capacitor.
xcore_b ntail_b iamp_b vdd 0 bias_core
xamp_b fb_b vref ntail_b og_b vdd 0 bias_trim_amp
xout_b og_b vx_b itrim_b vdd 0 bias_trim_out
lbreak vx_b fb_b 1g
cbreak fb_b test 1
vtest test 0 dc 0 ac 1
xagnd_b agnd_b iamp_b vdd 0 agnd_buffer
cagnd_b agnd_b 0 50p
ragnd_b agnd_b 0 100k
xcmp_b top_b agnd_b ck cmp_b decided_b trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 half ntail_b
+ itrim_b vdd 0 comparator
rtop_b top_b agnd_b 10k

.control
set num_threads=1
save vref xbias.vx xbias.og itrim vx_b fb_b og_b itrim_b

* DC
op
let loop_offset_uv = 1e6 * (v(xbias.vx) - v(vref))
let break_offset_uv = 1e6 * (v(vx_b) - v(xbias.vx))
let og_v = v(xbias.og)
let itrim_v = v(itrim)
print loop_offset_uv break_offset_uv og_v itrim_v

* LOOP GAIN
ac dec 100 1 1g
rusage all
let loop = -v(vx_b) / v(fb_b)
let gain = db(loop)
let phase = 180 / pi * cph(loop)
meas ac unity when gain=0
meas ac phase_unity find phase at=unity
let phase_margin_deg = 180 + phase_unity
let ugf_khz = unity / 1000
let dc_gain_db = gain[0]

* The margin is read where the phase first falls through -180 deg, or at a later point past
* -180 deg with more gain. A loop whose phase stays above -180 deg up to 1 GHz is given its
* loss at 1 GHz, which is a lower bound while the gain keeps falling.
let past = phase le -180
let gain_past = vecmax(gain * past - 1000 * (1 - past))
let phase_crossed = 0
let gain_margin_db = -gain[length(gain) - 1]
if gain_past > -1000
  let phase_crossed = 1
  meas ac turn when phase=-180
  meas ac gain_turn find gain at=turn
  let gain_margin_db = -max(gain_turn, gain_past)
end
print phase_margin_deg gain_margin_db ugf_khz dc_gain_db phase_crossed
.endc
.end
