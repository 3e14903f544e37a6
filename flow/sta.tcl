# worst slack of the routed block at one corner (SAR_CORNER), from the final database and its extracted parasitics
# run through the flow's own make target, which sets RESULTS_DIR, SDC_FILE and the corners' Liberty
set corner $::env(SAR_CORNER)
foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "sta $corner setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "sta $corner hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
