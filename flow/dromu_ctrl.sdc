current_design dromu_ctrl

# CLOCK
# 128 kHz. The registers take falling edges, and the comparator is strobed on
# the rising edge, to which every port delay below refers.
create_clock -name clk -period 7812.5 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT GROUPS
set host_inputs [get_ports {rst_n ovr_en ovr_code[*] trim_ld trim_in[*]}]
set host_outputs [get_ports {code[*] valid ready}]
set analog_controls [get_ports {trim[*] half_lsb trk_vin trk_agnd arm sel_vref[*] sel_vss_n[*] sel_tap[*] tap_sel_n[*]}]
set rest_selects [get_ports {sel_vref[*] sel_vss_n[*] tap_sel_n[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# INPUTS
# cmp moves only once the latch has decided, within 10 ns of the strobe.
set decision_ns 10
set_input_delay -clock clk -max $decision_ns [get_ports cmp]
set_input_delay -clock clk -min 0 [get_ports cmp]
# The host's lines change within 1 us of a rising edge.
set_input_delay -clock clk -max 1000 $host_inputs
set_input_delay -clock clk -min 0 $host_inputs

# OUTPUTS
# A bottom-plate move must settle to 20 uV on top, 10.3 time constants of at
# most 0.35 us, before the next strobe.
set settle_ns 3600
set_output_delay -clock clk -max $settle_ns $analog_controls
set_output_delay -clock clk -min 0 $analog_controls
# The host reads code, valid and ready from 1 us before a rising edge.
set_output_delay -clock clk -max 1000 $host_outputs
set_output_delay -clock clk -min 0 $host_outputs

# REST LEVEL EXCEPTION
# While the array tracks, cmp reaches the selects through logic with no
# register, so the rest level follows each decision at once. After the last
# tracking strobe the sample is taken 0.6 us past the edge, and the sampling
# switch is sized for a rest move that starts 20 ns after the strobe. The
# default check would allow the whole clock up to the next strobe, so this
# bound replaces it. It counts the selects' output delay, hence the sum.
set rest_move_ns 20
set_max_delay [expr {$settle_ns + $rest_move_ns}] -from [get_ports cmp] -to $rest_selects
