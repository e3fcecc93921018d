# Routed logic timed at one corner

# Load one corner alone, so that no generated clock mixes the latencies of two.
# The kit's own lists are read, not the flow's, so the check does not follow a
# slip in the flow's corners.
set corner $::env(TIMING_CORNER)
set lists {slow WC_NLDM_LIB_FILES fast BC_NLDM_LIB_FILES}
foreach lib $::env([dict get $lists $corner]) {
    read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(LOGIC_FLOW_DIR)/rx_logic.sdc
set_propagated_clock [all_clocks]

# write the corner's report
set report $::env(REPORTS_DIR)/timing_$corner.rpt
set stream [open $report w]
puts $stream "corner $corner"
close $stream
sta::redirect_file_append_begin $report
report_units
sta::redirect_file_end
report_worst_slack -max -digits 3 >> $report
report_worst_slack -min -digits 3 >> $report
set stream [open $report a]
puts $stream "setup violations [sta::endpoint_violation_count max]"
puts $stream "hold violations [sta::endpoint_violation_count min]"
puts $stream "antenna violations [check_antennas]"

# Read back the derates that OpenSTA applied, as write_sdc gives them, so that a
# derate mistyped or dropped in the SDC shows in the report.
set applied $::env(REPORTS_DIR)/timing_$corner.sdc
write_sdc -no_timestamp $applied
set sdc [open $applied]
set derates [lsearch -all -inline -regexp [split [string map [list "\\\n" " "] [read $sdc]] "\n"] {^set_timing_derate\s}]
close $sdc
puts $stream "applied derates [llength $derates]"
foreach line $derates {
    puts $stream "applied $line"
}
close $stream
report_checks -path_delay max -format full_clock_expanded -digits 3 >> $report
report_checks -path_delay min -format full_clock_expanded -digits 3 >> $report
check_setup -verbose >> $report

# the edge word: from the eq pins to ck2g_e, and from ck2g_e to ck2g_d
report_checks -path_delay min_max -from [get_ports {eq[*]}] -format full_clock_expanded -digits 3 >> $report
report_checks -path_delay min_max -from [get_clocks ck2g_e] -to [get_clocks ck2g_d] -format full_clock_expanded -digits 3 >> $report
