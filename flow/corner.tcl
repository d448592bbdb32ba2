read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CORNER_RCX)
write_spef $::env(CORNER_SPEF)
read_spef $::env(CORNER_SPEF)

# REPORT
set report $::env(CORNER_REPORT)
set file [open $report w]
puts $file "corner $::env(CORNER)"
puts $file "check_setup begin"
close $file
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks >> $report
set file [open $report a]
puts $file "check_setup end"
close $file
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
report_checks -path_delay max -format full_clock_expanded -digits 4 >> $report
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $report
set file [open $report a]
puts $file "report end"
close $file
